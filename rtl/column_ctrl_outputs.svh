// Outputs of column_ctrl, for a module that instantiates it with implicit ports
logic       sel;
logic       rst_pix;
logic       clr;
logic       az;
logic       pre;
logic       shs;
logic       shr;
logic       amp;
logic [3:0] code;
logic       busy;
logic       trim_done;
logic       trim_range;
