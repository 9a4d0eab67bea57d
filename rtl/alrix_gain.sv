// =============================================================================
// alrix_gain.sv            Pump code from the measured oscillator gain
// =============================================================================

`timescale 1ns / 1ps

module alrix_gain #(
    parameter int PRESET_SETTLE = 48
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               cancel,
    input  logic               count_done,
    input  logic [11:0]        count,
    input  logic signed [12:0] distance,
    output logic [2:0]         code,
    output logic               done,
    output logic               out_of_reach,
    output logic               preset_low,
    output logic               preset_high,
    output logic               count_start
);

    localparam logic [2:0] PUMP_NOMINAL = 3'd3;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE_LOW,
        COUNT_LOW,
        SETTLE_HIGH,
        COUNT_HIGH
    } phase_t;

    phase_t             phase;
    logic [5:0]         wait_count;
    logic [11:0]        low_count;
    logic signed [12:0] step;
    logic [12:0]        reach;
    logic [2:0]         chosen;

    // Count difference between the taps at vdd/2 -+ vdd/12, in 1.6 GHz cycles
    // over 128 reference cycles. One cycle is 7.8125 MHz/V over the nominal
    // 0.2 V between the taps.
    assign step  = $signed({1'b0, count}) - $signed({1'b0, low_count});
    assign reach = distance < 0 ? 13'(-distance) : 13'(distance);

    // Thresholds on the step for the pump code whose nominal current,
    // 25 uA (code + 1), times the gain is nearest 1.461e4 A Hz/V in ratio:
    // code c is left below ceil(74.80 / sqrt((c + 1)(c + 2))) cycles
    always_comb begin
        if      (step >= 13'sd53) chosen = 3'd0;
        else if (step >= 13'sd31) chosen = 3'd1;
        else if (step >= 13'sd22) chosen = 3'd2;
        else if (step >= 13'sd17) chosen = 3'd3;
        else if (step >= 13'sd14) chosen = 3'd4;
        else if (step >= 13'sd12) chosen = 3'd5;
        else if (step >= 13'sd10) chosen = 3'd6;
        else                      chosen = 3'd7;
    end

    // Low tap, then high tap, each counted once its settling wait has run.
    // The band is out of reach when the gain cannot move the oscillator from
    // its preset frequency to the target within 0.3 V, 1.5 tap spans.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            wait_count   <= '0;
            low_count    <= '0;
            code         <= PUMP_NOMINAL;
            done         <= 1'b0;
            out_of_reach <= 1'b0;
            preset_low   <= 1'b0;
            preset_high  <= 1'b0;
            count_start  <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;

            if (cancel) begin
                phase       <= IDLE;
                preset_low  <= 1'b0;
                preset_high <= 1'b0;
            end else if (start) begin
                phase        <= SETTLE_LOW;
                wait_count   <= '0;
                out_of_reach <= 1'b0;
                preset_low   <= 1'b1;
                preset_high  <= 1'b0;
            end else begin
                case (phase)
                    SETTLE_LOW, SETTLE_HIGH:
                        if (wait_count != 6'(PRESET_SETTLE - 1))
                            wait_count <= wait_count + 6'd1;
                        else begin
                            if (phase == SETTLE_LOW) phase <= COUNT_LOW;
                            else                     phase <= COUNT_HIGH;
                            count_start <= 1'b1;
                        end

                    COUNT_LOW:
                        if (count_done) begin
                            phase       <= SETTLE_HIGH;
                            wait_count  <= '0;
                            low_count   <= count;
                            preset_low  <= 1'b0;
                            preset_high <= 1'b1;
                        end

                    COUNT_HIGH:
                        if (count_done) begin
                            phase        <= IDLE;
                            done         <= 1'b1;
                            preset_high  <= 1'b0;
                            code         <= chosen;
                            out_of_reach <= step <= 0
                                         || {reach, 1'b0} > 14'(3 * step);
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
