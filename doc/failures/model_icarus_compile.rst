Model refused by Icarus
=======================

Icarus Verilog 13 stopped on column_model with "inside expressions not supported yet", then on a conditional that chose between an empty string literal and a substring. With those rewritten it compiled, but set_parameter matched no name, because Icarus compares a string against the string literals of a case statement with a width mismatch at run time ("%cmp/u operand width mismatch"), so no parameter could be set. The parameter names are now compared with == in if and else chains and small functions, which both Verilator and Icarus run, and the comment is cut with substr alone. tests/model_noise.test compiles the model under both simulators with -Wall and reads it in each.
