// =============================================================================
// alrix_seq.sv             Start-up and recalibration sequencer
// =============================================================================

`timescale 1ns / 1ps

module alrix_seq #(
    parameter int BIAS_CYCLES   = 100,
    parameter int PRESET_SETTLE = 48,
    parameter int LOCK_TIMEOUT  = 1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       force_loop,
    input  logic       recalibrate,
    input  logic       lock,
    input  logic       relock_request,
    input  logic       amp_done,
    input  logic       amp_out_of_range,
    input  logic       band_done,
    input  logic       band_out_of_range,
    input  logic       gain_done,
    input  logic       gain_out_of_reach,
    input  logic [7:0] bias_age_limit,
    output logic [2:0] state_code,
    output logic       bias_en,
    output logic       prebias,
    output logic       preset,
    output logic       pump_ready,
    output logic       detector_clear,
    output logic       amp_start,
    output logic       amp_touch,
    output logic       band_start,
    output logic       gain_start,
    output logic       fail_amp,
    output logic       fail_band,
    output logic       fail_timeout
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE        = 3'd0,
        BIAS_WAIT   = 3'd1,
        AMP_SEARCH  = 3'd2,
        BAND_SEARCH = 3'd3,
        GAIN_SET    = 3'd4,
        WAIT_LOCK   = 3'd5,
        LOCKED      = 3'd6,
        FAILED      = 3'd7
    } state_t;

    state_t     state;
    logic [9:0] elapsed;
    logic       running;
    logic       searching;
    logic       retry;
    logic       loop_closed;
    logic       touching, touched;
    logic [9:0] bias_age, bias_age_next;
    logic       bias_aged;

    assign running   = enable | force_loop;
    assign searching = state == BIAS_WAIT || state == AMP_SEARCH
                    || state == BAND_SEARCH || state == GAIN_SET;

    // Software recalibration, or loss of lock once locked
    assign retry = ((state == WAIT_LOCK || state == LOCKED || state == FAILED) && recalibrate)
                 || (state == LOCKED && relock_request);

    // -------------------------------------------------------------------------
    // Transitions
    // -------------------------------------------------------------------------

    // The shared timer is cleared on entry to every wait that it times. Force
    // skips whatever is left of the start-up, and a retry under force goes
    // back to the lock wait.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            elapsed      <= '0;
            amp_start    <= 1'b0;
            amp_touch    <= 1'b0;
            band_start   <= 1'b0;
            gain_start   <= 1'b0;
            touching     <= 1'b0;
            touched      <= 1'b0;
            fail_amp     <= 1'b0;
            fail_band    <= 1'b0;
            fail_timeout <= 1'b0;
        end else begin
            elapsed    <= elapsed + 10'd1;
            amp_start  <= 1'b0;
            amp_touch  <= 1'b0;
            band_start <= 1'b0;
            gain_start <= 1'b0;

            if (!running) begin
                state   <= IDLE;
                elapsed <= '0;
            end else if (force_loop && searching) begin
                state   <= WAIT_LOCK;
                elapsed <= '0;
            end else if (retry) begin
                fail_amp     <= 1'b0;
                fail_band    <= 1'b0;
                fail_timeout <= 1'b0;
                elapsed      <= '0;
                if (force_loop)
                    state <= WAIT_LOCK;
                else begin
                    state     <= AMP_SEARCH;
                    amp_start <= 1'b1;
                end
            end else begin
                case (state)
                    IDLE: begin
                        fail_amp     <= 1'b0;
                        fail_band    <= 1'b0;
                        fail_timeout <= 1'b0;
                        elapsed      <= '0;
                        if (force_loop)
                            state <= WAIT_LOCK;
                        else
                            state <= BIAS_WAIT;
                    end

                    BIAS_WAIT:
                        if (elapsed == 10'(BIAS_CYCLES - 1)) begin
                            state     <= AMP_SEARCH;
                            amp_start <= 1'b1;
                        end

                    AMP_SEARCH:
                        if (amp_done && amp_out_of_range) begin
                            state    <= FAILED;
                            fail_amp <= 1'b1;
                        end else if (amp_done) begin
                            state      <= BAND_SEARCH;
                            band_start <= 1'b1;
                        end

                    BAND_SEARCH:
                        if (band_done && band_out_of_range) begin
                            state     <= FAILED;
                            fail_band <= 1'b1;
                        end else if (band_done) begin
                            state      <= GAIN_SET;
                            gain_start <= 1'b1;
                            touching   <= 1'b0;
                            touched    <= 1'b0;
                        end

                    // The touch-up runs while the filter returns from the last
                    // gain tap to vdd/2, and the preset is held for the longer
                    // of the two.
                    GAIN_SET:
                        if (gain_done && gain_out_of_reach) begin
                            state     <= FAILED;
                            fail_band <= 1'b1;
                        end else if (gain_done) begin
                            touching  <= 1'b1;
                            amp_touch <= 1'b1;
                            elapsed   <= '0;
                        end else if (touching) begin
                            if (amp_done)
                                touched <= 1'b1;
                            if ((touched || amp_done) && elapsed >= 10'(PRESET_SETTLE - 1)) begin
                                state    <= WAIT_LOCK;
                                elapsed  <= '0;
                                touching <= 1'b0;
                            end
                        end

                    WAIT_LOCK:
                        if (lock)
                            state <= LOCKED;
                        else if (elapsed == 10'(LOCK_TIMEOUT - 1)) begin
                            state        <= FAILED;
                            fail_timeout <= 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Bias age
    // -------------------------------------------------------------------------

    // The pump pulls the loop the wrong way until its matching loop has settled
    // from a cold bias, so the pump waits for this count on every path, force
    // included. The bias stays on through a retry, and only IDLE restarts it.
    // bias_en always follows running one edge later, so the flag is registered
    // from running and rises exactly 4 x bias_age_limit edges after bias_en.
    // The pump's prebias switch holds its servo at the diode for the first
    // quarter of the count and opens well before the pump is enabled.
    assign bias_age_next = !bias_en       ? 10'd0    :
                           bias_age == '1 ? bias_age : bias_age + 10'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_age  <= '0;
            bias_aged <= 1'b0;
            prebias   <= 1'b0;
        end else begin
            bias_age  <= bias_age_next;
            bias_aged <= running && bias_age_next >= {bias_age_limit, 2'b00};
            prebias   <= running && bias_age_next <  {2'b00, bias_age_limit};
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The detector stays clear while the pump is held, to avoid a lock
    // declared on an open loop.
    assign state_code     = state;
    assign bias_en        = state != IDLE;
    assign loop_closed    = state == WAIT_LOCK || state == LOCKED;
    assign preset         = !loop_closed;
    assign pump_ready     = loop_closed && bias_aged;
    assign detector_clear = !pump_ready || retry;

endmodule
