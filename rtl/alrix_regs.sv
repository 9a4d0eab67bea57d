// =============================================================================
// alrix_regs.sv            Control and status registers
// =============================================================================

`timescale 1ns / 1ps

module alrix_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic [4:0] band_in_use,
    input  logic [4:0] amp_in_use,
    input  logic [2:0] pump_in_use,
    input  logic       lock,
    input  logic       relock_request,
    input  logic       fail_amp,
    input  logic       fail_band,
    input  logic       fail_timeout,
    input  logic [2:0] state_code,
    output logic       enable,
    output logic       recalibrate,
    output logic       force_loop,
    output logic       pump_enable,
    output logic [4:0] band_override,
    output logic [4:0] amp_override,
    output logic [2:0] pump_override,
    output logic [5:0] lock_limit,
    output logic [1:0] loss_limit,
    output logic [7:0] bias_age_limit,
    output logic [7:0] rdata
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------

    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] BAND    = 4'h1;
    localparam logic [3:0] AMP     = 4'h2;
    localparam logic [3:0] PUMP    = 4'h3;
    localparam logic [3:0] LOCKCFG = 4'h4;
    localparam logic [3:0] BIASCFG = 4'h5;
    localparam logic [3:0] STATUS  = 4'h8;

    logic lock_lost;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    // CTRL bit 1 is a strobe, so it never holds a value. BIASCFG counts in
    // steps of four reference cycles, so its reset value gives 300 cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b0;
            recalibrate    <= 1'b0;
            force_loop     <= 1'b0;
            pump_enable    <= 1'b1;
            band_override  <= 5'd16;
            amp_override   <= 5'd16;
            pump_override  <= 3'd3;
            lock_limit     <= 6'd63;
            loss_limit     <= 2'd3;
            bias_age_limit <= 8'd75;
        end else begin
            recalibrate <= 1'b0;
            if (we) begin
                case (addr)
                    CTRL: begin
                        enable      <= wdata[0];
                        recalibrate <= wdata[1];
                        force_loop  <= wdata[2];
                        pump_enable <= wdata[3];
                    end
                    BAND:    band_override <= wdata[4:0];
                    AMP:     amp_override  <= wdata[4:0];
                    PUMP:    pump_override <= wdata[2:0];
                    LOCKCFG: {loss_limit, lock_limit} <= wdata;
                    BIASCFG: bias_age_limit <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // Lost-lock flag, held until CTRL is written
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_lost <= 1'b0;
        else if (relock_request)
            lock_lost <= 1'b1;
        else if (we && addr == CTRL)
            lock_lost <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    always_comb begin
        case (addr)
            CTRL:    rdata = {4'd0, pump_enable, force_loop, 1'b0, enable};
            BAND:    rdata = {3'd0, band_in_use};
            AMP:     rdata = {3'd0, amp_in_use};
            PUMP:    rdata = {5'd0, pump_in_use};
            LOCKCFG: rdata = {loss_limit, lock_limit};
            BIASCFG: rdata = bias_age_limit;
            STATUS:  rdata = {state_code, fail_timeout, fail_band, fail_amp, lock_lost, lock};
            default: rdata = 8'd0;
        endcase
    end

endmodule
