GDS bytes read as text
======================

When the GDS reader of the rule scripts (layout/gds_region.tcl) moved to measure::read_file, the empty-file check compared the bytes with an empty string. That turned the whole layout into a text string, and every binary scan of a record afterwards converted it back, so `make rules` took 6 min 14 s in place of about a second, and the CI run on that commit took 27 min. The figures did not change. The check now tests a binary read by its length; `make rules` takes 1.1 s again.
