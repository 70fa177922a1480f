// Column read sequencer
`timescale 1ns / 1ps

module column_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic sel,
    output logic az,
    output logic clr,
    output logic pre,
    output logic shs,
    output logic rst_pix,
    output logic shr,
    output logic amp,
    output logic busy
);

    localparam logic [5:0] LAST_CLOCK = 6'd51;

    logic [5:0] count;
    logic [5:0] count_next;
    logic       busy_next;

    function automatic logic active(input logic [5:0] clock, input logic [5:0] first,
                                    input logic [5:0] last);
        return (clock >= first) && (clock <= last);
    endfunction

    // Step through the read, or start the next one
    always_comb begin
        if (busy && count != LAST_CLOCK) begin
            busy_next  = 1'b1;
            count_next = count + 6'd1;
        end else begin
            busy_next  = start;
            count_next = 6'd0;
        end
    end

    // Register every phase from the next clock number. az opens a clock before
    // pre, so that the summing nodes are released before the Cf far plates.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            count   <= 6'd0;
            sel     <= 1'b0;
            az      <= 1'b0;
            clr     <= 1'b0;
            pre     <= 1'b0;
            shs     <= 1'b0;
            rst_pix <= 1'b0;
            shr     <= 1'b0;
            amp     <= 1'b0;
        end else begin
            busy    <= busy_next;
            count   <= count_next;
            sel     <= busy_next && active(count_next, 6'd0, 6'd50);
            az      <= busy_next && active(count_next, 6'd0, 6'd35);
            clr     <= busy_next && active(count_next, 6'd0, 6'd0);
            pre     <= busy_next && active(count_next, 6'd2, 6'd36);
            shs     <= busy_next && active(count_next, 6'd2, 6'd15);
            rst_pix <= busy_next && active(count_next, 6'd18, 6'd20);
            shr     <= busy_next && active(count_next, 6'd22, 6'd34);
            amp     <= busy_next && active(count_next, 6'd38, 6'd50);
        end
    end

endmodule
