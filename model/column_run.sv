// Column model reads from the command line
`timescale 1ns / 1ps

module column_run;

    localparam int  MAX_READS   = 64;
    localparam int  READ_CLOCKS = 52;
    localparam real VOD_VALID   = 500.0;
    localparam real MODEL_STEP  = 1.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       code_load;
    logic [3:0] code_in;
    // busy, trim_done and trim_range stay unread: the trim search is idle here
    /* verilator lint_off UNUSEDSIGNAL */
    `include "column_ctrl_outputs.svh"
    /* verilator lint_on UNUSEDSIGNAL */
    real        exposure;
    real        col;
    real        vod;

    real   levels[MAX_READS];
    string path;
    int    reads;
    int    code_value;

    // Hold the trim search idle, because the production procedure steps its own copy
    column_ctrl control (
        .trim_start (1'b0),
        .trim_step  (1'b0),
        .gain_high  (1'b0),
        .*
    );

    column_model column (.*);

    initial clk = 1'b0;
    always #20 clk = ~clk;

    // Stop a run whose reads never finish
    initial begin
        repeat ((MAX_READS + 2) * READ_CLOCKS) @(posedge clk);
        $fatal(1, "column_run: the reads did not finish within %0d clocks", (MAX_READS + 2) * READ_CLOCKS);
    end

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        code_load = 1'b0;
        code_in = 4'd0;
        exposure = 0.0;

        // Read the run from the command line: +parameters=FILE, +code=N, +reads=N and
        // +exposureN=V for each read
        if ($value$plusargs("parameters=%s", path)) begin
            $display("column_run: parameters from %s", path);
            column.load_parameters(path);
        end
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
            $fatal(1, "column_run: +code=N with N from 0 to 15 is required");
        if (!$value$plusargs("reads=%d", reads) || reads < 1 || reads > MAX_READS)
            $fatal(1, "column_run: +reads=N with N from 1 to %0d is required", MAX_READS);
        for (int read = 0; read < reads; read++) begin
            if (!$value$plusargs($sformatf("exposure%0d=%%f", read), levels[read]))
                $fatal(1, "column_run: +exposure%0d=V is missing", read);
        end
        code_in = 4'(code_value);
        exposure = levels[0];

        // Release the reset, load the code as fuses would, and read back to back
        #90;
        rst_n = 1'b1;
        start = 1'b1;
        code_load = 1'b1;
        #41;
        code_load = 1'b0;

        // Print the column line as each sample opens and Vod 500 ns into amp, as name = value
        for (int read = 0; read < reads; read++) begin
            if (read > 0) begin
                @(posedge sel);
                exposure = levels[read];
            end
            @(negedge shs);
            $display("vsig_%0d = %.9g", read, col);
            @(negedge shr);
            $display("vrst_%0d = %.9g", read, col);
            // Read half a model step late, after the model's own update at 500 ns
            @(posedge amp);
            #(VOD_VALID + MODEL_STEP / 2.0);
            $display("vod_%0d = %.9g", read, vod);
        end
        $display("held_code = %0d", code);
        $finish;
    end

endmodule
