// =============================================================================
// alrix_band.sv            Band search, timing shell
// =============================================================================

`timescale 1ns / 1ps

module alrix_band #(
    parameter int DURATION = 544
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic       tap400,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [4:0] code,
    output logic       done,
    output logic       out_of_range
);

    logic       busy;
    logic [9:0] elapsed;

    // The search is not built yet. The shell holds the middle band for the
    // budgeted 5.44 us (five trials and the neighbour count) so that the
    // start-up sequence keeps its real length. tap400 is not counted yet.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            done    <= 1'b0;
            elapsed <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy    <= 1'b1;
                elapsed <= '0;
            end else if (busy) begin
                if (elapsed == 10'(DURATION - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else
                    elapsed <= elapsed + 10'd1;
            end
        end
    end

    assign code         = 5'd16;
    assign out_of_range = 1'b0;

endmodule
