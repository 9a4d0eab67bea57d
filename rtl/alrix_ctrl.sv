// =============================================================================
// alrix_ctrl.sv            PLL control logic, reference clock domain
// =============================================================================

`timescale 1ns / 1ps

// The slowest preset tap change, at ss and -40 C, reaches 2 mV of its tap in
// 0.41 us, so the gain counts wait 48 reference cycles after each change.
module alrix_ctrl #(
    parameter int PRESET_SETTLE = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       late,
    input  logic       cmp,
    input  logic       tap400,
    input  logic       tap800,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [4:0] band,
    output logic [4:0] amp,
    output logic [2:0] pump,
    output logic       preset,
    output logic       preset_low,
    output logic       preset_high,
    output logic       cp_en,
    output logic       bias_en,
    output logic       prebias,
    output logic       lock,
    output logic       cal_fail,
    output logic [7:0] reg_rdata
);

    // State codes of the searches
    localparam logic [2:0] AMP_SEARCH  = 3'd2;
    localparam logic [2:0] BAND_SEARCH = 3'd3;
    localparam logic [2:0] GAIN_SET    = 3'd4;

    logic               enable, recalibrate, force_loop, pump_enable;
    logic [4:0]         band_override, amp_override;
    logic [2:0]         pump_override;
    logic [5:0]         lock_limit;
    logic [1:0]         loss_limit;
    logic [7:0]         bias_age_limit;
    logic               relock_request, detector_clear, pump_ready;
    logic [2:0]         state_code;
    logic               fail_amp, fail_band, fail_timeout;
    logic               amp_start, amp_touch, amp_done, amp_out_of_range;
    logic               band_start, band_done, band_out_of_range;
    logic               gain_start, gain_done, gain_out_of_reach;
    logic [4:0]         amp_found, band_found;
    logic [2:0]         pump_found;
    logic               gain_preset_low, gain_preset_high, preset_request;
    logic               count_request, count_ready, count_done, count_long;
    logic               band_count_start, band_count_long, gain_count_start;
    logic [11:0]        count;
    logic signed [12:0] band_distance;

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    alrix_regs regs (
        .clk            (clk),
        .rst_n          (rst_n),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .we             (reg_we),
        .band_in_use    (band),
        .amp_in_use     (amp),
        .pump_in_use    (pump),
        .lock           (lock),
        .relock_request (relock_request),
        .fail_amp       (fail_amp),
        .fail_band      (fail_band),
        .fail_timeout   (fail_timeout),
        .state_code     (state_code),
        .enable         (enable),
        .recalibrate    (recalibrate),
        .force_loop     (force_loop),
        .pump_enable    (pump_enable),
        .band_override  (band_override),
        .amp_override   (amp_override),
        .pump_override  (pump_override),
        .lock_limit     (lock_limit),
        .loss_limit     (loss_limit),
        .bias_age_limit (bias_age_limit),
        .rdata          (reg_rdata)
    );

    // -------------------------------------------------------------------------
    // Sequencer and searches
    // -------------------------------------------------------------------------

    alrix_seq #(
        .PRESET_SETTLE (PRESET_SETTLE)
    ) seq (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .force_loop        (force_loop),
        .recalibrate       (recalibrate),
        .lock              (lock),
        .relock_request    (relock_request),
        .amp_done          (amp_done),
        .amp_out_of_range  (amp_out_of_range),
        .band_done         (band_done),
        .band_out_of_range (band_out_of_range),
        .gain_done         (gain_done),
        .gain_out_of_reach (gain_out_of_reach),
        .bias_age_limit    (bias_age_limit),
        .state_code        (state_code),
        .bias_en           (bias_en),
        .prebias           (prebias),
        .preset            (preset_request),
        .pump_ready        (pump_ready),
        .detector_clear    (detector_clear),
        .amp_start         (amp_start),
        .amp_touch         (amp_touch),
        .band_start        (band_start),
        .gain_start        (gain_start),
        .fail_amp          (fail_amp),
        .fail_band         (fail_band),
        .fail_timeout      (fail_timeout)
    );

    alrix_amp amp_search (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (amp_start),
        .touch        (amp_touch),
        .cmp          (cmp),
        .code         (amp_found),
        .done         (amp_done),
        .out_of_range (amp_out_of_range)
    );

    alrix_band band_search (
        .clk          (clk),
        .rst_n        (rst_n),
        .centre       (amp_start),
        .start        (band_start),
        .cancel       (state_code != BAND_SEARCH),
        .ready        (count_ready),
        .count_done   (count_done),
        .count        (count),
        .code         (band_found),
        .done         (band_done),
        .out_of_range (band_out_of_range),
        .distance     (band_distance),
        .count_start  (band_count_start),
        .count_long   (band_count_long)
    );

    alrix_gain #(
        .PRESET_SETTLE (PRESET_SETTLE)
    ) gain_setting (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (gain_start),
        .cancel       (state_code != GAIN_SET),
        .count_done   (count_done),
        .count        (count),
        .distance     (band_distance),
        .code         (pump_found),
        .done         (gain_done),
        .out_of_reach (gain_out_of_reach),
        .preset_low   (gain_preset_low),
        .preset_high  (gain_preset_high),
        .count_start  (gain_count_start)
    );

    // -------------------------------------------------------------------------
    // Tap counter
    // -------------------------------------------------------------------------

    // The counter runs only through the band search and the gain counts
    assign count_request = state_code == BAND_SEARCH || state_code == GAIN_SET;
    assign count_long    = band_count_long || state_code == GAIN_SET;

    alrix_tap tap_count (
        .clk         (clk),
        .rst_n       (rst_n),
        .tap400      (tap400),
        .tap800      (tap800),
        .request     (count_request),
        .start       (band_count_start || gain_count_start),
        .long_window (count_long),
        .ready       (count_ready),
        .done        (count_done),
        .count       (count)
    );

    // -------------------------------------------------------------------------
    // Lock detector
    // -------------------------------------------------------------------------

    alrix_lock lock_detect (
        .clk            (clk),
        .rst_n          (rst_n),
        .clear          (detector_clear),
        .late           (late),
        .lock_limit     (lock_limit),
        .loss_limit     (loss_limit),
        .lock           (lock),
        .relock_request (relock_request)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The amplitude is trimmed at the middle band from the first cycle of the
    // search, a recalibration included
    assign band     = force_loop ? band_override : state_code == AMP_SEARCH ? 5'd16 : band_found;
    assign amp      = force_loop ? amp_override  : amp_found;
    assign pump     = force_loop ? pump_override : pump_found;
    assign cal_fail = fail_amp || fail_band || fail_timeout;

    // The preset waits until the pump has stopped, half a cycle after the loop
    // opens, to avoid the pump driving a filter that is being preset
    assign preset      = preset_request && !cp_en;
    assign preset_low  = gain_preset_low && preset;
    assign preset_high = gain_preset_high && preset;

    // The detector is held in reset while cp_en is low. cp_en changes on the
    // falling edge, so the detector leaves reset mid-cycle and its first pair of
    // ref and fb edges is whole.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cp_en <= 1'b0;
        else        cp_en <= pump_ready && pump_enable;
    end

endmodule
