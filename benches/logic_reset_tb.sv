// Column control reset test
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int HALF_PERIOD = 20;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       trim_start;
    logic       trim_step;
    logic       gain_high;
    logic       code_load;
    logic [3:0] code_in;
    `include "column_ctrl_outputs.svh"

    int unknowns = 0;
    int samples = 0;

    column_ctrl dut (.*);

    // Count one output that is not wholly 0 or 1
    task automatic check_output(input string name, input logic [3:0] value, input int width,
                                input string when);
        logic known;
        known = 1'b1;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                known = 1'b0;
        if (!known) begin
            $display("unknown %s = %b %s", name, value, when);
            unknowns++;
        end
    endtask

    task automatic check_outputs(input string when);
        samples++;
        check_output("sel", {3'b000, sel}, 1, when);
        check_output("rst_pix", {3'b000, rst_pix}, 1, when);
        check_output("clr", {3'b000, clr}, 1, when);
        check_output("az", {3'b000, az}, 1, when);
        check_output("pre", {3'b000, pre}, 1, when);
        check_output("shs", {3'b000, shs}, 1, when);
        check_output("shr", {3'b000, shr}, 1, when);
        check_output("amp", {3'b000, amp}, 1, when);
        check_output("code", code, 4, when);
        check_output("busy", {3'b000, busy}, 1, when);
        check_output("trim_done", {3'b000, trim_done}, 1, when);
        check_output("trim_range", {3'b000, trim_range}, 1, when);
    endtask

    // Drive every input but the clock and reset to one level
    task automatic drive_inputs(input logic level);
        start      = level;
        trim_start = level;
        trim_step  = level;
        gain_high  = level;
        code_load  = level;
        code_in    = {4{level}};
    endtask

    // Run one clock and check the outputs in its second half
    task automatic clock_and_check(input string when);
        clk = 1'b1;
        #HALF_PERIOD;
        clk = 1'b0;
        #(HALF_PERIOD / 2);
        check_outputs(when);
        #(HALF_PERIOD / 2);
    endtask

    initial begin
        // Leave every input unknown before reset. The clock stays unknown too,
        // because Icarus takes the else branch of an unknown rst_n, which would
        // clear some registers that lack a reset.
        clk   = 1'bx;
        rst_n = 1'bx;
        drive_inputs(1'bx);
        $display("reset test: inputs unknown before reset");
        #(8 * HALF_PERIOD);

        // Assert reset between clock edges
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        check_outputs("at reset");

        // Clock through reset with unknown inputs
        $display("reset test: clocking in reset with unknown inputs");
        for (int i = 0; i < 6; i++)
            clock_and_check($sformatf("in reset, clock %0d", i));

        // Hold reset through unknown clock levels
        $display("reset test: unknown clock in reset");
        for (int i = 0; i < 4; i++) begin
            clk = 1'bx;
            #HALF_PERIOD;
            check_outputs($sformatf("in reset, unknown clock %0d", i));
            clk = 1'b0;
            #HALF_PERIOD;
            check_outputs($sformatf("in reset, low clock %0d", i));
        end

        // Release reset with idle inputs and check the idle clocks after it
        $display("reset test: release with idle inputs");
        drive_inputs(1'b0);
        #HALF_PERIOD;
        rst_n = 1'b1;
        for (int i = 0; i < 6; i++)
            clock_and_check($sformatf("after release, clock %0d", i));

        // Run one read and one trim search with known inputs
        $display("reset test: one read and one trim search");
        start = 1'b1;
        clock_and_check("at the start of a read");
        start = 1'b0;
        for (int i = 1; i < 54; i++)
            clock_and_check($sformatf("in the read, clock %0d", i));
        trim_start = 1'b1;
        clock_and_check("at the trim start");
        trim_start = 1'b0;
        gain_high = 1'b1;
        for (int i = 0; i < 8; i++) begin
            trim_step = ~trim_step;
            clock_and_check($sformatf("in the trim search, clock %0d", i));
        end

        $display("reset test: %0d samples of 12 outputs", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
