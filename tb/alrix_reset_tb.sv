// =============================================================================
// alrix_reset_tb.sv        Known outputs of alrix_ctrl in and after reset
// =============================================================================

`timescale 1ns / 1ps

module alrix_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       late, cmp, tap400, tap800;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [4:0] band, amp;
    logic [2:0] pump;
    logic       preset, preset_low, preset_high, cp_en, bias_en, prebias, lock, cal_fail;
    logic [7:0] reg_rdata;
    logic [28:0] outputs;
    int         unknown = 0;
    int         checked = 0;

    alrix_ctrl dut (.*);

    assign outputs = {band, amp, pump, preset, preset_low, preset_high, cp_en, bias_en, prebias, lock, cal_fail,
                      reg_rdata};

    always #5 clk = ~clk;

    // Every output bit is read on both clock phases, each address of the read port in turn.
    task automatic sample();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            checked++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                if (unknown <= 5)
                    $display("unknown output bit %0d at %0.1f ns", bit_index, $realtime);
            end
        end
    endtask

    // Inputs start unknown, as after power-up, and are driven once reset is asserted.
    initial begin
        rst_n = 1'bx;
        #2 rst_n = 1'b0;
        {late, cmp, tap400, tap800, reg_we} = '0;
        reg_addr = 4'h0;
        reg_wdata = 8'h00;
        for (int cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk) sample();
            @(posedge clk) #1 sample();
        end

        @(negedge clk) rst_n = 1'b1;
        for (int cycle = 0; cycle < 16; cycle++) begin
            reg_addr = 4'(cycle);
            @(negedge clk) sample();
            @(posedge clk) #1 sample();
        end

        $display("unknown_bits = %0d", unknown);
        $display("checked_bits = %0d", checked);
        $finish;
    end

endmodule
