// =============================================================================
// alrix_amp.sv             Tail code search against the comparator
// =============================================================================

`timescale 1ns / 1ps

// The tank and tail settle within 30 ns of a code change and the comparator
// answers within two reference cycles at every corner, so a trial of 16
// cycles leaves a wide margin.
module alrix_amp #(
    parameter int SETTLE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       touch,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       out_of_range
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        TOUCH_UP,
        TOUCH_BACK
    } phase_t;

    phase_t     phase;
    logic [1:0] cmp_sync;
    logic [2:0] trial;
    logic [5:0] settle_count;
    logic       settled;

    // Comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_sync <= '0;
        else
            cmp_sync <= {cmp_sync[0], cmp};
    end

    assign settled = settle_count == 6'(SETTLE - 1);

    // Binary search, one bit per trial. The touch-up tries one code up and
    // keeps it unless the swing is above target there; it then returns to the
    // code in use, and goes one lower if the swing is above target there too,
    // so the code moves by at most one either way.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            code         <= 5'd16;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            trial        <= '0;
            settle_count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase        <= SEARCH;
                code         <= 5'b10000;
                trial        <= 3'd4;
                settle_count <= '0;
            end else if (touch) begin
                settle_count <= '0;
                if (code == 5'd31)
                    phase <= TOUCH_BACK;
                else begin
                    phase <= TOUCH_UP;
                    code  <= code + 5'd1;
                end
            end else if (phase != IDLE) begin
                settle_count <= settled ? '0 : settle_count + 6'd1;
                if (settled) begin
                    case (phase)
                        SEARCH: begin
                            if (cmp_sync[1])
                                code[trial] <= 1'b0;
                            if (trial == 3'd0) begin
                                phase        <= IDLE;
                                done         <= 1'b1;
                                // Code pinned at an end means the comparator never changed
                                out_of_range <= (cmp_sync[1] ? {code[4:1], 1'b0} : code) == 5'd0
                                             || (cmp_sync[1] ? {code[4:1], 1'b0} : code) == 5'd31;
                            end else begin
                                code[trial - 3'd1] <= 1'b1;
                                trial              <= trial - 3'd1;
                            end
                        end

                        TOUCH_UP:
                            if (cmp_sync[1]) begin
                                phase <= TOUCH_BACK;
                                code  <= code - 5'd1;
                            end else begin
                                phase <= IDLE;
                                done  <= 1'b1;
                            end

                        default: begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            if (cmp_sync[1] && code != 5'd0)
                                code <= code - 5'd1;
                        end
                    endcase
                end
            end
        end
    end

endmodule
