// =============================================================================
// alrix_ctrl_tb.sv         Directed checks of the control logic
// =============================================================================

`timescale 1ns / 1fs

module alrix_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       late = 1'b0;
    logic       cmp = 1'b0;
    logic       tap400 = 1'b0;
    logic       tap800 = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [4:0] band, amp;
    logic [2:0] pump;
    logic       preset, preset_low, preset_high, cp_en, bias_en, prebias, lock, cal_fail;
    logic [7:0] reg_rdata;
    int         errors = 0;
    int         cycles;
    int         amp_target = 20;
    bit         cmp_model = 1'b1;
    logic [7:0] readback;
    int         cycle = 0;
    int         bias_rise, pump_rise, lock_rise, preset_fall, prebias_rise, prebias_fall;
    int         pump_falls = 0;
    logic       bias_before = 1'b0, pump_before = 1'b0, lock_before = 1'b0, preset_before = 1'b1;
    logic       prebias_before = 1'b0;

    localparam int LOCK = 0, FAIL = 1, PUMP_ON = 2;
    localparam int BIAS_AGE = 300;

    alrix_ctrl dut (.*);

    always #5 clk = ~clk;

    // Oscillator for the counts: band 16 is nearest 3.2 GHz, bands are 25 MHz
    // apart and the gain taps move it by -+15 MHz, which asks for pump code 3.
    // tap800 is fosc/4, and tap400 toggles on its rising edge.
    real osc_ghz;
    always begin
        if (^{band, preset_low, preset_high} === 1'bx)
            osc_ghz = 3.2;
        else
            osc_ghz = 3.203 + 0.025 * (16.0 - band) + 0.015 * (1.0 * preset_high - 1.0 * preset_low);
        #(2.0 / osc_ghz) tap800 = ~tap800;
    end
    always @(posedge tap800) tap400 = ~tap400;

    // Comparator model: swing above target once the tail code passes it
    always @(amp) if (cmp_model) cmp = amp > amp_target;

    // Outputs must be known whenever reset is driven. The reduction is used
    // because $isunknown on this concatenation misfires in Icarus 13.
    always @(negedge clk)
        if (rst_n !== 1'bx
            && ^{band, amp, pump, preset, cp_en, bias_en, prebias, lock, cal_fail, reg_rdata} === 1'bx) begin
            errors++;
            if (errors < 5)
                $display("FAIL at %0t: unknown output %b %b %b %b %b", $time,
                         band, amp, pump, {preset, cp_en, bias_en, lock, cal_fail}, reg_rdata);
        end

    // Edges of the controls, in reference cycles. They are taken before
    // wait_for samples, so a case can use them as soon as its wait ends.
    always @(posedge clk) begin
        #0.5;
        cycle++;
        if (bias_en === 1'b1 && !bias_before) bias_rise = cycle;
        if (lock === 1'b1 && !lock_before) lock_rise = cycle;
        if (preset === 1'b0 && preset_before) preset_fall = cycle;
        if (prebias === 1'b1 && !prebias_before) prebias_rise = cycle;
        if (prebias === 1'b0 && prebias_before) prebias_fall = cycle;
        bias_before   = bias_en === 1'b1;
        lock_before   = lock === 1'b1;
        preset_before = preset !== 1'b0;
        prebias_before = prebias === 1'b1;
    end

    // cp_en moves on the falling edge and counts with the rising edge before it
    always @(negedge clk) begin
        #0.5;
        if (cp_en === 1'b1 && !pump_before) pump_rise = cycle;
        if (cp_en === 1'b0 && pump_before) pump_falls++;
        pump_before = cp_en === 1'b1;
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t: %s (rdata %b)", $time, what, reg_rdata);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        reg_addr = address;
        #0.1;
        data = reg_rdata;
    endtask

    function automatic logic probe(input int which);
        case (which)
            LOCK:    return lock;
            FAIL:    return cal_fail;
            default: return cp_en;
        endcase
    endfunction

    // Cycles until a flag rises, bounded by limit
    task automatic wait_for(input int limit, input int which, output int count);
        count = 0;
        while (probe(which) !== 1'b1 && count < limit) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    task automatic restart();
        rst_n = 1'b0;
        late  = 1'b0;
        repeat (2) @(posedge clk);
        @(posedge clk);
        rst_n <= 1'b1;
        @(negedge clk);
    endtask

    // Four late cycles drop lock
    task automatic lose_lock();
        @(negedge clk) late = 1'b1;
        repeat (4) @(negedge clk);
        late = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        // Reset values
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        #1;
        check(^{band, amp, pump, preset, cp_en, bias_en, prebias, lock, cal_fail, reg_rdata} !== 1'bx,
              "unknown output in reset");
        check(band == 16 && amp == 16 && pump == 3, "reset codes");
        check(preset && !cp_en && !bias_en && !prebias && !lock && !cal_fail, "reset controls");
        restart();
        read(4'h4, readback);
        check(readback == 8'hFF, "LOCKCFG reset value");
        read(4'h5, readback);
        check(readback == 8'd75, "BIASCFG reset value");

        // Force closes the loop and locks after 64 quiet cycles. The bias is
        // taken as settled, so the pump follows bias_en at once.
        write(4'h5, 8'd0);
        write(4'h1, 8'd9);
        write(4'h2, 8'd21);
        write(4'h3, 8'd5);
        write(4'h0, 8'h0C);
        @(negedge clk);
        #1;
        check(!preset && cp_en && bias_en, "force closes the loop");
        check(pump_rise == bias_rise, "no bias-age wait at a count of 0");
        check(band == 9 && amp == 21 && pump == 5, "force applies overrides");
        read(4'h1, readback);
        check(readback == 8'd9, "BAND reads the code in use");
        wait_for(200, LOCK, cycles);
        $display("force: lock after %0d cycles", cycles);
        check(lock && cycles >= 62 && cycles <= 66, "lock after 64 cycles");
        repeat (2) @(negedge clk);
        read(4'h8, readback);
        check(readback == {3'd6, 5'b00001}, "STATUS locked");

        // Three late cycles keep lock, four drop it and retry
        @(negedge clk) late = 1'b1;
        repeat (3) @(negedge clk);
        check(lock, "lock held through three late cycles");
        @(negedge clk) late = 1'b0;
        repeat (2) @(negedge clk);
        late = 1'b1;
        repeat (4) @(negedge clk);
        late = 1'b0;
        check(!lock, "lock lost after four late cycles");
        read(4'h8, readback);
        check(readback == {3'd5, 5'b00010}, "STATUS lost lock, back to lock wait");
        wait_for(200, LOCK, cycles);
        check(lock, "relock under force");

        // Lock never comes: time-out after 1000 cycles
        restart();
        late = 1'b1;
        write(4'h0, 8'h0C);
        wait_for(1100, FAIL, cycles);
        $display("time-out after %0d cycles", cycles);
        check(cal_fail && cycles >= 998 && cycles <= 1002, "time-out at 1000 cycles");
        read(4'h8, readback);
        check(readback == {3'd7, 5'b10000}, "STATUS time-out cause");
        @(negedge clk);
        #1;
        check(preset && !cp_en, "failed state opens the loop");
        late = 1'b0;

        // Force after a cold reset: the pump waits for the full bias age
        restart();
        pump_falls = 0;
        write(4'h0, 8'h0C);
        @(negedge clk);
        check(bias_en && !preset && !cp_en, "force releases the preset, pump held");
        wait_for(BIAS_AGE + 100, PUMP_ON, cycles);
        $display("force from cold: pump on %0d cycles after bias_en", pump_rise - bias_rise);
        check(cp_en && pump_rise - bias_rise == BIAS_AGE, "pump held for exactly 300 cycles");
        $display("force from cold: prebias from %0d to %0d cycles after bias_en",
                 prebias_rise - bias_rise, prebias_fall - bias_rise);
        check(!prebias && prebias_rise == bias_rise && prebias_fall - bias_rise == BIAS_AGE / 4,
              "prebias for the first quarter of the bias age");
        check(!lock, "no lock while the pump is held");
        wait_for(200, LOCK, cycles);
        check(lock && lock_rise - pump_rise == 64, "lock 64 cycles after the pump is enabled");

        // Loss of lock under force: the bias stays on, so no new wait
        lose_lock();
        check(!lock && cp_en, "pump kept on through the retry");
        wait_for(200, LOCK, cycles);
        $display("relock under force after %0d cycles", cycles);
        check(lock && cycles <= 66 && pump_falls == 0, "relock without a new bias-age wait");

        // Switching the bias off restarts the count
        write(4'h0, 8'h08);
        @(negedge clk);
        #1;
        check(!bias_en && !cp_en, "bias off drops the pump");
        @(negedge clk);
        check(!lock, "bias off clears lock");
        write(4'h0, 8'h0C);
        wait_for(BIAS_AGE + 100, PUMP_ON, cycles);
        check(pump_rise - bias_rise == BIAS_AGE, "new wait after the bias was off");

        // Recalibration under force neither skips nor restarts the count
        restart();
        write(4'h0, 8'h0C);
        repeat (100) @(negedge clk);
        write(4'h0, 8'h0E);
        @(negedge clk);
        check(!cp_en, "recalibration keeps the pump held");
        wait_for(BIAS_AGE, PUMP_ON, cycles);
        check(cp_en && pump_rise - bias_rise == BIAS_AGE, "recalibration keeps the bias age");

        // Force during the bias wait of a normal start
        restart();
        write(4'h0, 8'h09);
        repeat (50) @(negedge clk);
        write(4'h0, 8'h0D);
        @(negedge clk);
        check(!preset && !cp_en, "force mid-start holds the pump");
        wait_for(BIAS_AGE, PUMP_ON, cycles);
        check(cp_en && pump_rise - bias_rise == BIAS_AGE, "force mid-start waits for the bias age");

        // Settled start as a loop bench sets it: count of 20, lock count of 48
        restart();
        write(4'h5, 8'd5);
        write(4'h4, 8'hEF);
        read(4'h5, readback);
        check(readback == 8'd5, "BIASCFG reads back");
        read(4'h4, readback);
        check(readback == 8'hEF, "LOCKCFG reads back");
        write(4'h0, 8'h0C);
        wait_for(100, PUMP_ON, cycles);
        $display("shortened count: pump on %0d cycles after bias_en", pump_rise - bias_rise);
        check(cp_en && pump_rise - bias_rise == 20, "shortened count of 20 cycles");
        check(!prebias && prebias_fall - bias_rise == 5, "shortened prebias of 5 cycles");
        wait_for(200, LOCK, cycles);
        $display("lock count 48: lock %0d cycles after the pump", lock_rise - pump_rise);
        check(lock && lock_rise - pump_rise == 48, "lock count follows LOCKCFG");

        // Normal start: bias wait, amplitude search, band search, gain counts
        restart();
        write(4'h0, 8'h09);
        @(negedge clk);
        check(bias_en && preset && !cp_en, "bias wait holds the preset");
        wait_for(2000, PUMP_ON, cycles);
        $display("start-up: loop closed after %0d cycles", cycles);
        check(cp_en && amp == 5'(amp_target) && band == 16 && pump == 3, "search result kept");
        wait_for(200, LOCK, cycles);
        check(lock && !cal_fail, "lock after start-up");
        check(pump_rise == preset_fall, "bias aged before the preset is released");

        // The searches outlast the longest count, and a relock keeps the age
        restart();
        write(4'h5, 8'd255);
        write(4'h0, 8'h09);
        wait_for(2000, PUMP_ON, cycles);
        $display("count of 1020: preset released %0d, pump on %0d cycles after bias_en",
                 preset_fall - bias_rise, pump_rise - bias_rise);
        check(preset_fall - bias_rise > 1020 && pump_rise == preset_fall,
              "pump on at the release, after the longest count");
        wait_for(200, LOCK, cycles);
        lose_lock();
        @(negedge clk);
        #1;
        check(!lock && preset && !cp_en, "loss of lock recalibrates");
        wait_for(2000, PUMP_ON, cycles);
        wait_for(200, LOCK, cycles);
        $display("recalibration: preset released at %0d, pump on at %0d", preset_fall, pump_rise);
        check(lock && pump_rise == preset_fall, "recalibration closes without a new wait");

        // Comparator stuck high ends the search at code 0
        restart();
        cmp_model = 1'b0;
        cmp = 1'b1;
        write(4'h0, 8'h09);
        wait_for(1000, FAIL, cycles);
        read(4'h8, readback);
        check(cal_fail && amp == 0 && readback == {3'd7, 5'b00100}, "amplitude cause");

        if (errors == 0)
            $display("PASS");
        else
            $display("FAILED with %0d errors", errors);
        $finish;
    end

endmodule
