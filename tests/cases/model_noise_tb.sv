// Two noisy reads of one level through the column model
`timescale 1ns / 1ps

module model_noise_tb;

    logic       sel = 1'b0;
    logic       rst_pix = 1'b0;
    logic       clr = 1'b0;
    logic       az = 1'b0;
    logic       pre = 1'b0;
    logic       shs = 1'b0;
    logic       shr = 1'b0;
    logic       amp = 1'b0;
    logic [3:0] code = 4'd7;
    real        exposure = 0.5;
    /* verilator lint_off UNUSEDSIGNAL */
    real        col;
    /* verilator lint_on UNUSEDSIGNAL */
    real        vod;
    real        first;
    real        second;

    column_model column (.*);

    // Reset, sample the reset level, expose, sample the signal level, then amplify for 500 ns
    task automatic read_level(output real result);
        sel = 1'b1;
        rst_pix = 1'b1;
        #100 rst_pix = 1'b0;
        #100 shr = 1'b1;
        #100 shr = 1'b0;
        #20 shs = 1'b1;
        #100 shs = 1'b0;
        #20 az = 1'b1;
        #50 az = 1'b0;
        amp = 1'b1;
        #500 result = vod;
        amp = 1'b0;
        sel = 1'b0;
        #50;
    endtask

    // Read twice with the model's own parameters and seed
    // Nothing here sets a parameter, because a seed that only the draw writes is the one
    // that Verilator 5.046 turned into a local of the function that drew it.
    initial begin
        $display("model_noise_tb: two reads of %.3f V with kT/C noise", exposure);
        read_level(first);
        read_level(second);
        $display("first = %.9f", first);
        $display("second = %.9f", second);
        $finish;
    end

endmodule
