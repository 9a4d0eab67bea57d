// =============================================================================
// alrix_lock.sv            Lock and loss-of-lock detector
// =============================================================================

`timescale 1ns / 1ps

module alrix_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       late,
    input  logic [5:0] lock_limit,
    input  logic [1:0] loss_limit,
    output logic       lock,
    output logic       relock_request
);

    logic [5:0] inside_count;
    logic [1:0] outside_count;

    // late is already a clean level sampled on ref by lock_window, so no
    // synchroniser is placed here. A limit field holds the count minus one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_count   <= '0;
            outside_count  <= '0;
            lock           <= 1'b0;
            relock_request <= 1'b0;
        end else if (clear) begin
            inside_count   <= '0;
            outside_count  <= '0;
            lock           <= 1'b0;
            relock_request <= 1'b0;
        end else if (!lock) begin
            outside_count <= '0;
            if (late)
                inside_count <= '0;
            else if (inside_count == lock_limit)
                lock <= 1'b1;
            else
                inside_count <= inside_count + 6'd1;
        end else begin
            inside_count <= '0;
            if (!late)
                outside_count <= '0;
            else if (outside_count == loss_limit) begin
                outside_count  <= '0;
                lock           <= 1'b0;
                relock_request <= 1'b1;
            end else
                outside_count <= outside_count + 2'd1;
        end
    end

endmodule
