// =============================================================================
// alrix_logic_tb.sv        Control logic closed around the plant
// =============================================================================

`timescale 1ns / 1fs

module alrix_logic_tb;

    import alrix_plant_pkg::*;

    // -------------------------------------------------------------------------
    // Limits and constants
    // -------------------------------------------------------------------------

    localparam real LOCK_LIMIT     = 20e-6;         // s, cold start to lock
    localparam real RUN_LIMIT      = 40e-6;         // s, longest wait of any step
    localparam real OUTPUT_DELAY   = 100e-12;       // s, logic outputs read after each reference edge
    localparam real TAP_SKEW       = 40e-12;        // s, tap400 after the rise of tap800, assumed
    localparam real LOCK_VOLTAGE   = 0.15;          // V, lock voltage from vdd/2
    localparam real LOOP_GAIN      = 1.461e4;       // A Hz/V, pump current times gain
    localparam real PUMP_UNIT      = 25e-6;         // A, nominal pump step
    localparam real TAP_SPAN       = 0.2;           // V, tap spacing that the gain thresholds take
    localparam real BAND_SLACK     = 4.7e6;         // Hz, 64-cycle and 128-cycle count resolution together
    localparam real COUNT_SLACK    = 2.0;           // 1.6 GHz cycles, two counts of the gain step
    localparam real REACH_MARGIN   = 80e6;          // Hz, target from the nearest band when out of reach
    localparam real END_MARGIN     = 10e6;          // Hz, target past the last band when still in reach
    localparam real REFERENCE_STEP = 1.005;         // reference frequency ratio of the step
    localparam int  CMP_LATENCY    = 3;             // reference cycles
    localparam int  BIAS_AGE       = 300;           // reference cycles, BIASCFG reset value
    localparam int  HOLD_CYCLES    = 500;           // watched in lock, the last 200 averaged
    localparam int  AVERAGED       = 200;
    localparam int  PHASE_STEPS    = 64;            // count window phases over a tap400 period
    localparam int  LOCK_STEPS     = 32;            // starting phases over an fb period
    localparam real NEVER          = 1.0;           // s, beyond every run
    localparam real HUGE           = 1e30;

    localparam logic [3:0] CTRL = 4'h0, BAND = 4'h1, AMP = 4'h2, PUMP = 4'h3, STATUS = 4'h8;
    localparam logic [2:0] AMP_SEARCH = 3'd2, LOCKED = 3'd6, FAILED = 3'd7;

    typedef enum int {TOGGLE, STAGE, RISE, FALL, SAMPLE} event_t;
    typedef enum int {RELEASED, LOCKED_UP, FAILED_UP, PUMP_ON, PRESET_ON, LOCK_DROPPED} probe_t;

    // -------------------------------------------------------------------------
    // Logic under test
    // -------------------------------------------------------------------------

    logic       clk = 1'b0, rst_n = 1'b0, late = 1'b0, cmp = 1'b0, tap400 = 1'b0, tap800 = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [4:0] band, amp;
    logic [2:0] pump;
    logic       preset, preset_low, preset_high, cp_en, bias_en, prebias, lock, cal_fail;
    logic [7:0] reg_rdata;

    alrix_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Plant state
    // -------------------------------------------------------------------------

    Plant   base, plant, restart_plant;
    real    node[3];                       // V: C1, cp_out, vctrl
    real    phase, next_edge;              // oscillator cycles; tap800 toggles every two
    logic   stage3 = 1'b0, fb = 1'b0;
    logic   up = 1'b0, down = 1'b0;
    real    pulse_start, completed_width;
    bit     completed, late_next, loaded;
    bit     restart_pending;
    real    restart_phase;
    logic [CMP_LATENCY-1:0] cmp_pipe;

    // Logic outputs as the plant last read them
    int     band_in, pump_in;
    bit     preset_in, low_in, high_in, pump_on;

    // Event times in seconds
    real    now_s, period, next_period, next_rise, next_fall, next_sample, next_toggle, next_stage;
    bit     sample_after_rise;
    int     cycle;

    // -------------------------------------------------------------------------
    // Scenario record
    // -------------------------------------------------------------------------

    string  scenario;
    int     failures, checks, scenarios, scenario_misses;
    real    release_time, lock_time, drop_time;
    int     bias_rise_cycle, pump_rise_cycle, preset_fall_cycle, fail_cycle;
    real    state_entry_us[8];             // from rst_n release, -1 if not entered
    logic [2:0] state_seen;
    bit     bias_before, pump_before, lock_before, fail_before, preset_before;
    bit     taps_wrong, pump_with_preset, codes_moved, early_pump, band_moved_in_trim, prebias_late;
    bit     taps_seen, searched;
    int     pump_before_code, band_before_code;
    bit     collect;
    real    edge_phase[8];                 // oscillator phase at the last reference rises
    real    window_phase_start, count_error, count_error_worst;
    int     windows;
    int     width_count;
    real    width_sum, width_worst;

    // -------------------------------------------------------------------------
    // Plant events
    // -------------------------------------------------------------------------

    function automatic real preset_level();
        return plant.vdd / 2 + (high_in ? plant.vdd / 12 : 0.0) - (low_in ? plant.vdd / 12 : 0.0);
    endfunction

    function automatic real pump_current();
        return pump_on ? plant.icp[pump_in] * (real'(up) - real'(down)) : 0.0;
    endfunction

    // The filter and the oscillator phase move together to time t. The pump
    // current is constant between events, so the charge is exact, and a step
    // is at most a tap800 half period (0.6 ns) against filter time constants
    // of 9 ns and more.
    function automatic void advance(real t);
        real step, start_frequency, level;
        step = t - now_s;
        if (step > 0) begin
            start_frequency = plant.frequency(band_in, node[2]);
            if (preset_in) begin
                level = preset_level();
                node  = '{level, level, level};
            end else
                filter_step(plant, step, pump_current(), node);
            phase += step * 0.5 * (start_frequency + plant.frequency(band_in, node[2]));
        end
        now_s = t;
    endfunction

    function automatic void end_pulse(real width);
        completed       = 1'b1;
        completed_width = width;
        if (collect) begin
            width_count++;
            width_sum += width;
            if ((width < 0 ? -width : width) > width_worst)
                width_worst = width < 0 ? -width : width;
        end
    endfunction

    // Tri-state detector, held in reset while cp_en is low
    function automatic void feedback_edge();
        if (!pump_on)
            return;
        if (up) begin
            up = 1'b0;
            end_pulse(now_s - pulse_start);
        end else if (!down) begin
            down        = 1'b1;
            pulse_start = now_s;
        end
    endfunction

    // The second stage moves on the rise of the first, a stage delay later
    function automatic void divider_toggle();
        tap800    = ~tap800;
        next_edge = next_edge + 2.0;
        if (tap800)
            next_stage = now_s + TAP_SKEW;
    endfunction

    function automatic void divider_stages();
        next_stage = NEVER;
        tap400     = ~tap400;
        if (tap400) begin
            stage3 = ~stage3;
            if (stage3) begin
                fb = ~fb;
                if (fb)
                    feedback_edge();
            end
        end
    endfunction

    // The divider starts in the state that the starting phase gives it, so a
    // phase sweep moves fb evenly
    function automatic void apply_restart();
        real level;
        int  toggles;
        plant       = restart_plant;
        level       = plant.vdd / 2;
        node        = '{level, level, level};
        toggles     = int'($floor(restart_phase / 2));
        phase       = restart_phase - 2.0 * toggles;
        next_edge   = 2.0;
        next_stage  = NEVER;
        {tap800, tap400, stage3, fb, up, down} = '0;
        repeat (toggles) begin
            tap800 = ~tap800;
            if (tap800) begin
                tap400 = ~tap400;
                if (tap400) begin
                    stage3 = ~stage3;
                    if (stage3)
                        fb = ~fb;
                end
            end
        end
        completed   = 1'b0;
        late_next   = 1'b0;
        cmp_pipe    = '0;
        pump_on     = 1'b0;
        next_period = 1.0 / plant.fref;
        restart_pending = 1'b0;
    endfunction

    function automatic void reference_rise();
        real worst, open_width;
        if (restart_pending)
            apply_restart();
        clk = 1'b1;
        cycle++;
        edge_phase[cycle % 8] = phase;

        if (pump_on) begin
            if (down) begin
                down = 1'b0;
                end_pulse(pulse_start - now_s);
            end else if (!up) begin
                up          = 1'b1;
                pulse_start = now_s;
            end
            // Static offset as a fixed charge each cycle, which fb lagging by
            // offset cancels
            node[1] -= plant.icp[pump_in] * plant.offset / plant.c2;
        end

        // Lock window verdict on the cycle just ended
        worst      = completed ? (completed_width < 0 ? -completed_width : completed_width) : 0.0;
        open_width = up || down ? now_s - pulse_start : 0.0;
        late_next  = (open_width > worst ? open_width : worst) > plant.window;
        completed  = 1'b0;

        period            = next_period;
        next_rise         = now_s + period;
        next_fall         = now_s + period / 2;
        next_sample       = now_s + OUTPUT_DELAY;
        sample_after_rise = 1'b1;
    endfunction

    function automatic void reference_fall();
        clk               = 1'b0;
        next_fall         = NEVER;
        next_sample       = now_s + OUTPUT_DELAY;
        sample_after_rise = 1'b0;
    endfunction

    function automatic void sample_outputs();
        band_in   = int'(band);
        pump_in   = int'(pump);
        preset_in = preset;
        low_in    = preset_low;
        high_in   = preset_high;
        if (!cp_en) begin
            up   = 1'b0;
            down = 1'b0;
        end
        pump_on = cp_en;
        if (sample_after_rise) begin
            late     = late_next;
            cmp      = cmp_pipe[CMP_LATENCY-1];
            cmp_pipe = {cmp_pipe[CMP_LATENCY-2:0], real'(amp) >= plant.amp_trip};
            monitor_rise();
        end else
            monitor_fall();
        next_sample = NEVER;
    endfunction

    initial begin : plant_loop
        real    t_next, delay;
        event_t kind;
        wait (loaded);
        now_s     = 0;
        next_rise = 1e-9;
        next_fall = NEVER;
        next_sample = NEVER;
        next_toggle = NEVER;
        next_stage  = NEVER;
        forever begin
            t_next = next_toggle;
            kind   = TOGGLE;
            if (next_stage < t_next) begin t_next = next_stage; kind = STAGE; end
            if (next_rise < t_next) begin t_next = next_rise;   kind = RISE;   end
            if (next_fall < t_next) begin t_next = next_fall;   kind = FALL;   end
            if (next_sample < t_next) begin t_next = next_sample; kind = SAMPLE; end
            delay = t_next * 1e9 - $realtime;
            if (delay > 0)
                #(delay);
            advance(t_next);
            case (kind)
                RISE:    reference_rise();
                FALL:    reference_fall();
                SAMPLE:  sample_outputs();
                STAGE:   divider_stages();
                default: divider_toggle();
            endcase
            next_toggle = now_s + (next_edge > phase ? next_edge - phase : 0.0)
                                  / plant.frequency(band_in, node[2]);
        end
    end

    // -------------------------------------------------------------------------
    // Monitor
    // -------------------------------------------------------------------------

    function automatic void monitor_rise();
        if (bias_en && !bias_before)
            bias_rise_cycle = cycle;
        if (!preset && preset_before)
            preset_fall_cycle = cycle;
        if (lock && !lock_before)
            lock_time = now_s - OUTPUT_DELAY;
        if (!lock && lock_before)
            drop_time = now_s - OUTPUT_DELAY;
        if (cal_fail && !fail_before)
            fail_cycle = cycle;
        if (dut.state_code != state_seen) begin
            state_entry_us[dut.state_code] = 1e6 * (now_s - release_time);
            state_seen = dut.state_code;
        end

        // A window's ends are the taps as sampled two edges before the edges
        // that open and close it, so its count is judged against the
        // oscillator's phase over that same span
        if (dut.tap_count.start)
            window_phase_start = edge_phase[(cycle - 1) % 8];
        if (dut.tap_count.done) begin
            count_error = real'(dut.tap_count.count) - (edge_phase[(cycle - 2) % 8] - window_phase_start) / 2;
            count_error = count_error < 0 ? -count_error : count_error;
            if (count_error > count_error_worst)
                count_error_worst = count_error;
            windows++;
        end

        if (preset_low && preset_high || (preset_low || preset_high) && !preset)
            taps_wrong = 1'b1;
        if (preset_low || preset_high)
            taps_seen = 1'b1;
        if (cp_en && preset)
            pump_with_preset = 1'b1;
        if (dut.state_code == AMP_SEARCH && band != 5'd16)
            band_moved_in_trim = 1'b1;
        if (dut.state_code >= 3'd2 && dut.state_code <= 3'd4)
            searched = 1'b1;
        if (cp_en && pump_before && (int'(pump) != pump_before_code || int'(band) != band_before_code))
            codes_moved = 1'b1;

        bias_before      = bias_en;
        preset_before    = preset;
        lock_before      = lock;
        fail_before      = cal_fail;
        pump_before_code = int'(pump);
        band_before_code = int'(band);
    endfunction

    // cp_en moves on the falling edge and counts with the rising edge before it
    function automatic void monitor_fall();
        if (cp_en && !pump_before) begin
            pump_rise_cycle = cycle;
            if (cycle - bias_rise_cycle < BIAS_AGE)
                early_pump = 1'b1;
            if (prebias)
                prebias_late = 1'b1;
        end
        pump_before = cp_en;
    endfunction

    function automatic void clear_record();
        {taps_wrong, pump_with_preset, codes_moved, early_pump, band_moved_in_trim, prebias_late} = '0;
        {taps_seen, searched, collect} = '0;
        {bias_before, pump_before, lock_before, fail_before} = '0;
        preset_before     = 1'b1;
        count_error_worst = 0;
        windows           = 0;
        bias_rise_cycle   = -1;
        pump_rise_cycle   = -1;
        preset_fall_cycle = -1;
        fail_cycle        = -1;
        lock_time         = -1;
        drop_time         = -1;
        state_seen        = '0;
        foreach (state_entry_us[code])
            state_entry_us[code] = -1;
    endfunction

    // -------------------------------------------------------------------------
    // Expected choices
    // -------------------------------------------------------------------------

    function automatic real target_frequency();
        return plant.divide / period;
    endfunction

    function automatic real middle(Plant variant, int code);
        return variant.frequency(code, variant.vdd / 2);
    endfunction

    // Every band the counts may keep: the nearest at vdd/2, and any other
    // within the counts' resolution of it
    function automatic bit band_allowed(Plant variant, real target, int code);
        real nearest, distance;
        nearest = HUGE;
        for (int index = 0; index < BANDS; index++) begin
            distance = middle(variant, index) - target;
            distance = distance < 0 ? -distance : distance;
            if (distance < nearest)
                nearest = distance;
        end
        distance = middle(variant, code) - target;
        distance = distance < 0 ? -distance : distance;
        return distance <= nearest + BAND_SLACK;
    endfunction

    function automatic int nearest_band(Plant variant, real target);
        int  best;
        real distance, nearest;
        best    = 0;
        nearest = HUGE;
        for (int index = 0; index < BANDS; index++) begin
            distance = middle(variant, index) - target;
            distance = distance < 0 ? -distance : distance;
            if (distance < nearest) begin
                nearest = distance;
                best    = index;
            end
        end
        return best;
    endfunction

    function automatic int ideal_pump(real gain);
        int  best;
        real ratio, nearest;
        best    = 0;
        nearest = HUGE;
        for (int code = 0; code < PUMP_CODES; code++) begin
            ratio = $ln(PUMP_UNIT * (code + 1) * gain / LOOP_GAIN);
            ratio = ratio < 0 ? -ratio : ratio;
            if (ratio < nearest) begin
                nearest = ratio;
                best    = code;
            end
        end
        return best;
    endfunction

    // Gain across the preset taps, and the codes that the step count allows
    // when each of its two counts is off by up to a 1.6 GHz cycle. The taps
    // are vdd/6 apart and the thresholds take 0.2 V, so away from 1.2 V the
    // gain is read high or low by the supply's ratio.
    function automatic bit pump_allowed(Plant variant, int band_code, int code, output int best);
        real span, gain, read, slack, lowest, highest;
        span    = variant.vdd / 6;
        gain    = (variant.frequency(band_code, variant.vdd / 2 + span / 2)
                 - variant.frequency(band_code, variant.vdd / 2 - span / 2)) / span;
        read    = gain * span / TAP_SPAN;
        slack   = COUNT_SLACK * 2.0 / (128 * period) / span;
        lowest  = (read < gain ? read : gain) - slack;
        highest = (read > gain ? read : gain) + slack;
        best    = ideal_pump(gain);
        return code <= ideal_pump(lowest) && code >= ideal_pump(highest);
    endfunction

    // -------------------------------------------------------------------------
    // Steps of a scenario
    // -------------------------------------------------------------------------

    function automatic void check(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            scenario_misses++;
            $display("miss %s: %s", scenario, what);
        end
    endfunction

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic bit probe(probe_t what);
        case (what)
            RELEASED:     return !preset;
            LOCKED_UP:    return lock;
            FAILED_UP:    return cal_fail;
            PUMP_ON:      return cp_en;
            PRESET_ON:    return preset;
            default:      return !lock;
        endcase
    endfunction

    // Waits for a flag, or for cal_fail, or for the limit; true if the flag rose
    task automatic wait_for(input probe_t what, input real limit, output bit reached);
        real deadline;
        deadline = now_s + limit;
        while (!probe(what) && !(cal_fail && what != FAILED_UP) && now_s < deadline)
            @(posedge clk);
        @(negedge clk);
        reached = probe(what);
    endtask

    // Restarts the plant from its preset state and the logic from reset
    task automatic cold_reset(Plant variant, real initial_phase);
        @(negedge clk);
        rst_n = 1'b0;
        restart_plant   = variant;
        restart_phase   = initial_phase;
        restart_pending = 1'b1;
        wait (!restart_pending);
        repeat (3) @(posedge clk);
        clear_record();
        @(negedge clk);
        rst_n        = 1'b1;
        release_time = now_s;
    endtask

    function automatic void check_invariants();
        check(!taps_wrong, "gain taps only one at a time and only under the preset");
        check(!pump_with_preset, "pump never enabled under the preset");
        check(!early_pump, $sformatf("pump enabled at least %0d cycles after the bias", BIAS_AGE));
        check(!prebias_late, "prebias released before the pump is enabled");
        check(!band_moved_in_trim, "amplitude trimmed at band 16");
        check(!codes_moved, "band and pump codes held while the pump is enabled");
        check(count_error_worst < 1, $sformatf("every count within a 1.6 GHz cycle of the oscillator, worst %.2f",
                                               count_error_worst));
    endfunction

    function automatic string lock_note(real lock_us);
        return lock_us < 1e6 * RUN_LIMIT ? $sformatf("lock %.2f us", lock_us)
                                         : $sformatf("no lock in %.0f us", 1e6 * RUN_LIMIT);
    endfunction

    task automatic begin_scenario(string name);
        scenario        = name;
        scenario_misses = 0;
        scenarios++;
    endtask

    task automatic end_scenario(string notes);
        if (scenario_misses == 0)
            $display("scenario %s: met%s", scenario, notes);
        else
            $display("scenario %s: missed%s", scenario, notes);
    endtask

    // Start-up to the preset release, then the choices made
    task automatic calibrate(Plant variant, real initial_phase, output bit released);
        int  best;
        bit  allowed;
        real target;
        cold_reset(variant, initial_phase);
        write_register(CTRL, 8'h09);
        wait_for(RELEASED, RUN_LIMIT, released);
        check(released && !cal_fail, "calibration ends with the preset released and no cal_fail");
        if (!released)
            return;
        target = target_frequency();
        check(band_allowed(plant, target, int'(band)),
              $sformatf("band %0d kept, %0d is nearest the target at vdd/2", band, nearest_band(plant, target)));
        allowed = pump_allowed(plant, int'(band), int'(pump), best);
        check(allowed, $sformatf("pump code %0d set, %0d gives the nominal loop gain", pump, best));
        if (plant.amp_trip >= 1 && plant.amp_trip <= 31)
            check(amp == 5'(int'(plant.amp_trip) - 1), $sformatf("tail code %0d, the highest below the trip", amp));
        check(taps_seen, "both gain taps used");
    endtask

    // Lock after the release, within the limit from rst_n release, and held
    task automatic lock_and_hold(input real limit, output real lock_us);
        bit         reached;
        logic [7:0] status;
        real        offset_error;
        wait_for(LOCKED_UP, RUN_LIMIT, reached);
        lock_us = reached ? 1e6 * (lock_time - release_time) : 1e6 * RUN_LIMIT;
        check(reached, "lock reached");
        if (!reached)
            return;
        check(lock_time - release_time <= limit,
              $sformatf("lock %.2f us after rst_n release, at most %.1f", lock_us, 1e6 * limit));

        // The R1-C1 tail is still settling when lock is declared, so only the
        // last cycles of the hold are averaged
        repeat (HOLD_CYCLES - AVERAGED) @(posedge clk);
        width_count = 0;
        width_sum   = 0;
        width_worst = 0;
        collect     = 1'b1;
        repeat (AVERAGED) @(posedge clk);
        collect = 1'b0;
        offset_error = width_count > 0 ? width_sum / width_count - plant.offset : NEVER;
        check(lock && drop_time < lock_time, "lock held");
        check(width_worst <= plant.window,
              $sformatf("largest phase error %.1f ps in lock, inside the window", 1e12 * width_worst));
        check((offset_error < 0 ? -offset_error : offset_error) < plant.window / 2,
              $sformatf("phase error settles to the offset (%.1f ps from it)", 1e12 * offset_error));
        check(node[2] - plant.vdd / 2 <= LOCK_VOLTAGE && plant.vdd / 2 - node[2] <= LOCK_VOLTAGE,
              $sformatf("lock voltage %.3f V within %.2f V of vdd/2", node[2], LOCK_VOLTAGE));
        read_register(STATUS, status);
        check(status == {LOCKED, 5'b00001}, $sformatf("STATUS %b in lock", status));
    endtask

    task automatic readback();
        logic [7:0] value;
        read_register(BAND, value);
        check(value == {3'd0, band}, "BAND reads the band in use");
        read_register(AMP, value);
        check(value == {3'd0, amp}, "AMP reads the tail code in use");
        read_register(PUMP, value);
        check(value == {5'd0, pump}, "PUMP reads the pump code in use");
    endtask

    // Calibration that cannot succeed: cal_fail with its cause, loop left open
    task automatic must_fail(Plant variant, logic [4:0] cause, output bit raised);
        logic [7:0] status;
        bit         reached;
        cold_reset(variant, 0.0);
        write_register(CTRL, 8'h09);
        wait_for(FAILED_UP, RUN_LIMIT, reached);
        raised = reached;
        check(reached, "cal_fail raised");
        read_register(STATUS, status);
        check(status == {FAILED, cause}, $sformatf("STATUS %b gives the cause %b", status, cause));
        repeat (4) @(posedge clk);
        check(preset && !cp_en && !lock, "loop left open with the preset applied");
        check_invariants();
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------

    real cold_lock_us;
    bit  cold_ran;
    int  impossible, raised_count;

    function automatic bit wanted(string name, string chosen);
        return chosen == "all" || chosen == name;
    endfunction

    // The feedback phase at the release is set by the whole start-up, so the
    // oscillator's starting phase is stepped over one fb period and the
    // slowest lock is the figure
    task automatic cold_start();
        bit             released;
        real            lock_us, fastest;
        bit [BANDS-1:0] bands_kept;
        bit [7:0]       codes_set;
        string          kept;
        real            slowest_entry_us[8];
        begin_scenario("cold_start");
        cold_lock_us = 0;
        fastest      = HUGE;
        bands_kept   = '0;
        codes_set    = '0;
        for (int step = 0; step < LOCK_STEPS; step++) begin
            calibrate(base.copy(), 0.37 + base.divide * step / LOCK_STEPS, released);
            if (released) begin
                check(pump_rise_cycle == preset_fall_cycle, "pump enabled at the release, the bias long aged");
                lock_and_hold(LOCK_LIMIT, lock_us);
            end else
                lock_us = 1e6 * RUN_LIMIT;
            if (lock_us >= cold_lock_us)
                slowest_entry_us = state_entry_us;
            cold_lock_us = lock_us > cold_lock_us ? lock_us : cold_lock_us;
            fastest      = lock_us < fastest ? lock_us : fastest;
            bands_kept[band] = 1'b1;
            codes_set[pump]  = 1'b1;
        end
        readback();
        check_invariants();
        cold_ran = 1'b1;
        kept = ", bands";
        foreach (bands_kept[code])
            if (bands_kept[code])
                kept = {kept, $sformatf(" %0d", code)};
        kept = {kept, ", pump codes"};
        foreach (codes_set[code])
            if (codes_set[code])
                kept = {kept, $sformatf(" %0d", code)};
        kept = {kept, $sformatf(", tail %0d, lock %.2f to %.2f us over %0d starting phases", amp, fastest,
                                cold_lock_us, LOCK_STEPS)};
        kept = {kept, ", slowest start entered the bias wait, amplitude, band, gain, lock wait and lock at"};
        for (int code = 1; code <= 6; code++)
            kept = {kept, $sformatf(" %.2f", slowest_entry_us[code])};
        end_scenario({kept, " us"});
    endtask

    // Target just past the fastest or the slowest band, still within reach
    task automatic band_end(string name, bit fastest);
        Plant variant;
        bit   released;
        real  lock_us, target;
        begin_scenario(name);
        lock_us = 1e6 * RUN_LIMIT;
        variant = base.copy();
        target  = variant.divide * variant.fref;
        if (fastest)
            variant.shift(target - END_MARGIN - middle(variant, 0));
        else
            variant.shift(target + END_MARGIN - middle(variant, BANDS - 1));
        calibrate(variant, 0.0, released);
        check(band == (fastest ? 5'd0 : 5'd31), $sformatf("band %0d at the end of the range", band));
        if (released)
            lock_and_hold(LOCK_LIMIT, lock_us);
        check_invariants();
        end_scenario($sformatf(", band %0d, pump %0d, %s", band, pump, lock_note(lock_us)));
    endtask

    // Target midway between two bands, a little nearer the slower one
    task automatic band_midway();
        Plant variant;
        bit   released;
        real  lock_us, target;
        begin_scenario("band_midway");
        lock_us = 1e6 * RUN_LIMIT;
        variant = base.copy();
        target = variant.divide * variant.fref;
        variant.shift(target - 0.5 * (middle(variant, 15) + middle(variant, 16)) + 0.5e6);
        calibrate(variant, 0.0, released);
        check(band == 5'd15 || band == 5'd16, $sformatf("band %0d, one of the two either side", band));
        if (released)
            lock_and_hold(LOCK_LIMIT, lock_us);
        check_invariants();
        end_scenario($sformatf(", band %0d, pump %0d, %s", band, pump, lock_note(lock_us)));
    endtask

    task automatic comparator_stuck(string name, real trip);
        Plant variant;
        bit   raised;
        begin_scenario(name);
        variant          = base.copy();
        variant.amp_trip = trip;
        must_fail(variant, 5'b00100, raised);
        check(amp == (trip > 31 ? 5'd31 : 5'd0), $sformatf("tail code %0d pinned at the end", amp));
        impossible++;
        raised_count += raised;
        end_scenario("");
    endtask

    task automatic band_out_of_reach(string name, bit too_fast);
        Plant variant;
        bit   raised;
        real  target;
        begin_scenario(name);
        variant = base.copy();
        target = variant.divide * variant.fref;
        if (too_fast)
            variant.shift(target + REACH_MARGIN - middle(variant, BANDS - 1));
        else
            variant.shift(target - REACH_MARGIN - middle(variant, 0));
        must_fail(variant, 5'b01000, raised);
        check(band == (too_fast ? 5'd31 : 5'd0), $sformatf("band %0d, the nearest end", band));
        impossible++;
        raised_count += raised;
        end_scenario("");
    endtask

    // The nearest band cannot reach the target inside the control window, but
    // its gain at vdd/2 says it can: a steeper middle and flatter ends, with
    // the target past the fastest band by more than half its range
    task automatic lock_time_out();
        Plant variant;
        bit   raised;
        real  target, span;
        begin_scenario("lock_time_out");
        variant = base.copy();
        target  = variant.divide * variant.fref;
        span    = variant.vdd - 2 * WINDOW_END;
        // 3 x^2 - 2 x^3 across the window, as a cubic in vctrl
        variant.shape = '{-2 / (span * span * span),
                          3 / (span * span) + 6 * WINDOW_END / (span * span * span),
                          -6 * WINDOW_END / (span * span) - 6 * WINDOW_END * WINDOW_END / (span * span * span),
                          3 * WINDOW_END * WINDOW_END / (span * span)
                          + 2 * WINDOW_END * WINDOW_END * WINDOW_END / (span * span * span)};
        variant.shift(target - middle(variant, 0) - 0.625 * (variant.band_high[0] - variant.band_low[0]));
        must_fail(variant, 5'b10000, raised);
        check(band == 5'd0, $sformatf("band %0d, the fastest", band));
        check(fail_cycle - preset_fall_cycle >= 999 && fail_cycle - preset_fall_cycle <= 1001,
              $sformatf("time-out %0d cycles after the release", fail_cycle - preset_fall_cycle));
        impossible++;
        raised_count += raised;
        end_scenario($sformatf(", time-out %0d cycles after the release", fail_cycle - preset_fall_cycle));
    endtask

    // Reference frequency step in lock: lock lost, recalibration, relock
    task automatic reference_step();
        bit         released, reached;
        real        lock_us, step_time, relock_us;
        logic [7:0] status;
        begin_scenario("reference_step");
        lock_us = 1e6 * RUN_LIMIT;
        calibrate(base.copy(), 0.0, released);
        if (released)
            lock_and_hold(LOCK_LIMIT, lock_us);
        if (!lock) begin
            check(1'b0, "locked before the step");
            end_scenario("");
            return;
        end

        @(negedge clk);
        next_period = period / REFERENCE_STEP;
        step_time   = now_s;
        wait_for(LOCK_DROPPED, 2e-6, reached);
        check(reached, "lock lost after the step");
        wait_for(PRESET_ON, 1e-6, reached);
        check(reached, "recalibration presets the filter");
        clear_record();
        wait_for(RELEASED, RUN_LIMIT, released);
        check(released && !cal_fail, "recalibration ends with the preset released and no cal_fail");
        check(band_allowed(plant, target_frequency(), int'(band)),
              $sformatf("band %0d kept for the new target, %0d is nearest", band,
                        nearest_band(plant, target_frequency())));
        wait_for(LOCKED_UP, RUN_LIMIT, reached);
        relock_us = reached ? 1e6 * (lock_time - step_time) : 1e6 * RUN_LIMIT;
        check(reached && lock_time - step_time <= LOCK_LIMIT,
              $sformatf("relock %.2f us after the step", relock_us));
        read_register(STATUS, status);
        check(status[1], "STATUS keeps the lost lock");
        check_invariants();
        end_scenario($sformatf(", %s, band %0d after the step, relock %.2f us after it", lock_note(lock_us), band,
                               relock_us));
    endtask

    // Force from a cold reset: overrides, preset released, pump after the bias age
    task automatic force_cold();
        Plant variant;
        int   code, best;
        bit   reached;
        real  lock_us;
        begin_scenario("force_cold");
        variant = base.copy();
        cold_reset(variant, 0.0);
        code    = nearest_band(plant, target_frequency());
        void'(pump_allowed(plant, code, 0, best));
        write_register(BAND, 8'(code));
        write_register(AMP, 8'd15);
        write_register(PUMP, 8'(best));
        write_register(CTRL, 8'h0C);
        @(negedge clk);
        check(!preset && !cp_en && bias_en, "force releases the preset and holds the pump");
        check(band == 5'(code) && amp == 5'd15 && pump == 3'(best), "force applies the overrides");
        wait_for(PUMP_ON, 2 * BIAS_AGE * period, reached);
        check(reached && pump_rise_cycle - bias_rise_cycle == BIAS_AGE,
              $sformatf("pump enabled %0d cycles after the bias, exactly %0d", pump_rise_cycle - bias_rise_cycle,
                        BIAS_AGE));
        lock_and_hold(LOCK_LIMIT, lock_us);
        check(!searched && !taps_seen, "no search under force");
        check_invariants();
        end_scenario($sformatf(", %s", lock_note(lock_us)));
    endtask

    // Count windows swept against the oscillator's edges over one tap400 period,
    // on the plant, with a band 1 MHz from the target, and with the gain step
    // 0.2 cycles above the threshold between pump codes 3 and 4
    task automatic window_phase();
        Plant  variant;
        bit    released;
        string bands, pumps;
        real   target, span;
        int    nearest;
        begin_scenario("window_phase");
        bands  = "";
        pumps  = "";
        target = base.divide * base.fref;
        span   = base.vdd / 6;
        for (int kind = 0; kind < 3; kind++) begin
            variant = base.copy();
            if (kind == 1)
                variant.shift(target + 1e6 - middle(variant, nearest_band(variant, target)));
            if (kind == 2) begin
                nearest = nearest_band(variant, target);
                variant.scale_gain(16.93 / ((variant.frequency(nearest, variant.vdd / 2 + span / 2)
                                   - variant.frequency(nearest, variant.vdd / 2 - span / 2)) * 64 / variant.fref));
            end
            bands = {bands, kind == 0 ? "" : ";"};
            pumps = {pumps, kind == 0 ? "" : ";"};
            for (int step = 0; step < PHASE_STEPS; step++) begin
                calibrate(variant, 8.0 * step / PHASE_STEPS, released);
                bands = {bands, $sformatf(" %0d", band)};
                pumps = {pumps, $sformatf(" %0d", pump)};
            end
        end
        check_invariants();
        end_scenario($sformatf(", bands%s, pump codes%s", bands, pumps));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin : run
        string path, chosen, problem;
        if (!$value$plusargs("plant=%s", path))
            $fatal(1, "no plant file: give +plant=PATH");
        if (!$value$plusargs("scenario=%s", chosen))
            chosen = "all";
        base    = new;
        problem = base.load(path);
        if (problem != "")
            $fatal(1, "plant file: %s", problem);
        plant  = base.copy();
        period = 1.0 / plant.fref;
        next_period = period;
        phase  = 0;
        next_edge = 2.0;
        node   = '{plant.vdd / 2, plant.vdd / 2, plant.vdd / 2};
        loaded = 1'b1;
        repeat (4) @(posedge clk);

        if (wanted("cold_start", chosen))       cold_start();
        if (wanted("band_fastest", chosen))     band_end("band_fastest", 1'b1);
        if (wanted("band_slowest", chosen))     band_end("band_slowest", 1'b0);
        if (wanted("band_midway", chosen))      band_midway();
        if (wanted("cmp_never_trips", chosen))  comparator_stuck("cmp_never_trips", 32);
        if (wanted("cmp_always_trips", chosen)) comparator_stuck("cmp_always_trips", 0);
        if (wanted("band_too_slow", chosen))    band_out_of_reach("band_too_slow", 1'b0);
        if (wanted("band_too_fast", chosen))    band_out_of_reach("band_too_fast", 1'b1);
        if (wanted("lock_time_out", chosen))    lock_time_out();
        if (wanted("reference_step", chosen))   reference_step();
        if (wanted("force_cold", chosen))       force_cold();
        if (wanted("window_phase", chosen))     window_phase();

        if (scenarios == 0)
            $fatal(1, "no scenario named %s", chosen);
        $display("failures = %0d", failures);
        $display("scenarios = %0d", scenarios);
        $display("checks = %0d", checks);
        $display("cal_fail_flag = %0d", impossible > 0 && raised_count == impossible);
        if (cold_ran)
            $display("lock_time_us = %.3f", cold_lock_us);
        $finish;
    end

endmodule
