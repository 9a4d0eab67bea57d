// =============================================================================
// alrix_tap.sv             Divider tap counter and count window
// =============================================================================

`timescale 1ns / 1ps

module alrix_tap (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tap400,
    input  logic        tap800,
    input  logic        request,
    input  logic        start,
    input  logic        long_window,
    output logic        ready,
    output logic        done,
    output logic [11:0] count
);

    logic [1:0]  tap_reset;
    logic        tap_rst_n;
    logic [1:0]  run_sync;
    logic [9:0]  rise_count, rise_next, rise_gray, fall_gray;
    logic        quarter_late, quarter_later;
    logic [1:0]  ready_sync;
    logic [21:0] sampled, held;
    logic [9:0]  edges;
    logic [11:0] position, first;
    logic [6:0]  remaining;
    logic        busy;

    function automatic logic [9:0] from_gray(input logic [9:0] gray);
        logic [9:0] value;
        value[9] = gray[9];
        for (int bit_index = 8; bit_index >= 0; bit_index--)
            value[bit_index] = value[bit_index + 1] ^ gray[bit_index];
        return value;
    endfunction

    // -------------------------------------------------------------------------
    // Tap domain
    // -------------------------------------------------------------------------

    // Reset release and counter enable, synchronised to tap400
    always_ff @(posedge tap400 or negedge rst_n) begin
        if (!rst_n) tap_reset <= '0;
        else        tap_reset <= {tap_reset[0], 1'b1};
    end

    assign tap_rst_n = tap_reset[1];

    always_ff @(posedge tap400 or negedge tap_rst_n) begin
        if (!tap_rst_n) run_sync <= '0;
        else            run_sync <= {run_sync[0], request};
    end

    // Rising edges of tap400, held in Gray code for the crossing
    assign rise_next = rise_count + 10'd1;

    always_ff @(posedge tap400 or negedge tap_rst_n) begin
        if (!tap_rst_n) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else if (run_sync[1]) begin
            rise_count <= rise_next;
            rise_gray  <= rise_next ^ (rise_next >> 1);
        end
    end

    // The fall of tap400 keeps a copy of the count, which holds still while the
    // count itself moves
    always_ff @(negedge tap400 or negedge tap_rst_n) begin
        if (!tap_rst_n) fall_gray <= '0;
        else            fall_gray <= rise_gray;
    end

    // tap400 moves a stage delay after the rise of tap800, so the two taps
    // read together can show the old tap400 with the new tap800, two 1.6 GHz
    // cycles off. The taps are read instead through two copies of tap400,
    // taken on the fall of tap800 and then on its rise. The copies form a Gray
    // count of 1.6 GHz cycles with equal quarters, so a sample taken while
    // either moves is off by one cycle at most, whatever the stage delay.
    // Both paths are half a tap800 period, so the copies run without enable.
    always_ff @(negedge tap800 or negedge tap_rst_n) begin
        if (!tap_rst_n) quarter_late <= 1'b0;
        else            quarter_late <= tap400;
    end

    always_ff @(posedge tap800 or negedge tap_rst_n) begin
        if (!tap_rst_n) quarter_later <= 1'b0;
        else            quarter_later <= quarter_late;
    end

    // -------------------------------------------------------------------------
    // Reference domain
    // -------------------------------------------------------------------------

    // Two-flop synchronisers for the handshake, both Gray counts and both
    // copies of tap400, every bit sampled on the same reference edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_sync <= '0;
            sampled    <= '0;
            held       <= '0;
        end else begin
            ready_sync <= {ready_sync[0], run_sync[1]};
            sampled    <= {rise_gray, fall_gray, quarter_late, quarter_later};
            held       <= sampled;
        end
    end

    assign ready = ready_sync[1];

    // Position in 1.6 GHz cycles: tap400 edges, then the quarter of the tap400
    // period, counted from the rise of the first copy. The count is stable
    // while that copy is high, and its copy from the fall of tap400 while it
    // is low.
    assign edges    = held[1] ? from_gray(held[21:12]) : from_gray(held[11:2]);
    assign position = {edges, ~held[1], held[1] ~^ held[0]};

    // Count window of 64 or 128 reference cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            remaining <= '0;
            first     <= '0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                remaining <= long_window ? 7'd127 : 7'd63;
                first     <= position;
            end else if (busy) begin
                if (remaining == '0) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= position - first;
                end else
                    remaining <= remaining - 7'd1;
            end
        end
    end

endmodule
