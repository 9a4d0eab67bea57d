// =============================================================================
// alrix_ctrl.sv            PLL control logic, reference clock domain
// =============================================================================

`timescale 1ns / 1ps

module alrix_ctrl (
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

    // Pump code until the gain count sets it
    localparam logic [2:0] PUMP_NOMINAL = 3'd3;

    logic       enable, recalibrate, force_loop, pump_enable;
    logic [4:0] band_override, amp_override;
    logic [2:0] pump_override;
    logic [5:0] lock_limit;
    logic [1:0] loss_limit;
    logic [7:0] bias_age_limit;
    logic       relock_request, detector_clear, pump_ready;
    logic [2:0] state_code;
    logic       fail_amp, fail_band, fail_timeout;
    logic       amp_start, amp_done, amp_out_of_range;
    logic       band_start, band_done, band_out_of_range;
    logic [4:0] amp_found, band_found;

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

    alrix_seq seq (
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
        .bias_age_limit    (bias_age_limit),
        .state_code        (state_code),
        .bias_en           (bias_en),
        .prebias           (prebias),
        .preset            (preset),
        .pump_ready        (pump_ready),
        .detector_clear    (detector_clear),
        .amp_start         (amp_start),
        .band_start        (band_start),
        .fail_amp          (fail_amp),
        .fail_band         (fail_band),
        .fail_timeout      (fail_timeout)
    );

    alrix_amp amp_search (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (amp_start),
        .cmp          (cmp),
        .code         (amp_found),
        .done         (amp_done),
        .out_of_range (amp_out_of_range)
    );

    alrix_band band_search (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (band_start),
        .tap400       (tap400),
        .code         (band_found),
        .done         (band_done),
        .out_of_range (band_out_of_range)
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

    assign band     = force_loop ? band_override : band_found;
    assign amp      = force_loop ? amp_override  : amp_found;
    assign pump     = force_loop ? pump_override : PUMP_NOMINAL;
    assign cal_fail = fail_amp || fail_band || fail_timeout;

    // Preset taps for the gain counts, and the ÷16's first stage for the
    // count windows, until the gain setting uses them
    assign preset_low  = 1'b0;
    assign preset_high = 1'b0;
    /* verilator lint_off UNUSEDSIGNAL */
    logic tap800_unused;
    assign tap800_unused = tap800;
    /* verilator lint_on UNUSEDSIGNAL */

    // The detector is held in reset while cp_en is low. cp_en changes on the
    // falling edge, so the detector leaves reset mid-cycle and its first pair of
    // ref and fb edges is whole.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cp_en <= 1'b0;
        else        cp_en <= pump_ready && pump_enable;
    end

endmodule
