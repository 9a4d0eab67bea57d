// =============================================================================
// alrix_amp.sv             Tail code search against the comparator
// =============================================================================

`timescale 1ns / 1ps

module alrix_amp #(
    parameter int SETTLE = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       out_of_range
);

    logic [1:0] cmp_sync;
    logic       busy;
    logic [2:0] trial;
    logic [5:0] settle_count;

    // Comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= '0;
        else
            cmp_sync <= {cmp_sync[0], cmp};
    end

    // Binary search, one bit per trial
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= 5'd16;
            busy         <= 1'b0;
            done         <= 1'b0;
            trial        <= '0;
            settle_count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                code         <= 5'b10000;
                busy         <= 1'b1;
                trial        <= 3'd4;
                settle_count <= '0;
            end else if (busy) begin
                if (settle_count != 6'(SETTLE - 1))
                    settle_count <= settle_count + 6'd1;
                else begin
                    settle_count <= '0;
                    if (cmp_sync[1])
                        code[trial] <= 1'b0;
                    if (trial == 3'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        code[trial - 3'd1] <= 1'b1;
                        trial              <= trial - 3'd1;
                    end
                end
            end
        end
    end

    // Code pinned at an end means the comparator never changed
    assign out_of_range = (code == 5'd0) || (code == 5'd31);

endmodule
