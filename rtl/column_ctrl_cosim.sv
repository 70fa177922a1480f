// Column control under ngspice d_cosim
`timescale 1ns / 1ps

// The ivlng shim maps the first node of each d_cosim port list to the MSB of
// the vector, so the deck lists din as clk rst_n start code_load code_in3..0
// and dout as sel rst_pix clr az pre shs shr amp code3..0.
module column_ctrl_cosim (
    input  logic [7:0]  din,
    output logic [11:0] dout
);

    `include "column_ctrl_outputs.svh"

    // Hold the trim search idle, because it runs in the stepper
    column_ctrl control (
        .clk        (din[7]),
        .rst_n      (din[6]),
        .start      (din[5]),
        .trim_start (1'b0),
        .trim_step  (1'b0),
        .gain_high  (1'b0),
        .code_load  (din[4]),
        .code_in    (din[3:0]),
        .*
    );

    assign dout = {sel, rst_pix, clr, az, pre, shs, shr, amp, code};

endmodule
