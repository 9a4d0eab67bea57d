// =============================================================================
// alrix_band.sv            Band search by counting the divider taps
// =============================================================================

`timescale 1ns / 1ps

module alrix_band #(
    parameter int SETTLE = 8
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               centre,
    input  logic               start,
    input  logic               cancel,
    input  logic               ready,
    input  logic               count_done,
    input  logic [11:0]        count,
    output logic [4:0]         code,
    output logic               done,
    output logic               out_of_range,
    output logic signed [12:0] distance,
    output logic               count_start,
    output logic               count_long
);

    // Counts of 1.6 GHz cycles at the target, 64 and 128 reference cycles
    localparam logic [11:0] TARGET_SHORT = 12'd1024;
    localparam logic [11:0] TARGET_LONG  = 12'd2048;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        COUNTING
    } phase_t;

    phase_t             phase;
    logic [5:0]         low, high;
    logic [2:0]         trial;
    logic [4:0]         wait_count;
    logic               fast;
    logic [4:0]         last_code;
    logic signed [12:0] last_distance, this_distance;
    logic [5:0]         span, neighbour;
    logic [4:0]         next_code;

    function automatic logic [12:0] magnitude(input logic signed [12:0] value);
        return value < 0 ? -value : value;
    endfunction

    // Distances in 1.6 GHz cycles over 128 reference cycles, positive when fast
    assign fast          = count > TARGET_SHORT;
    assign this_distance = trial == 3'd5 ? $signed({1'b0, count}) - $signed({1'b0, TARGET_LONG})
                                         : $signed({count, 1'b0}) - $signed({1'b0, TARGET_LONG});
    assign span          = fast ? {1'b0, code} + high + 6'd1 : low + {1'b0, code};
    assign next_code     = 5'(span >> 1);
    assign neighbour     = fast ? {1'b0, code} + 6'd1 : {1'b0, code} - 6'd1;

    // Five trials of 64 cycles, each keeping the half that holds the target,
    // then 128 cycles on the neighbour of the last band tried. The higher code
    // is the slower band.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            code          <= 5'd16;
            low           <= '0;
            high          <= 6'd31;
            trial         <= '0;
            wait_count    <= '0;
            done          <= 1'b0;
            out_of_range  <= 1'b0;
            distance      <= '0;
            last_code     <= 5'd16;
            last_distance <= '0;
            count_start   <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;

            if (centre) begin
                phase <= IDLE;
                code  <= 5'd16;
            end else if (cancel) begin
                phase <= IDLE;
            end else if (start) begin
                phase        <= SETTLING;
                code         <= 5'd16;
                low          <= '0;
                high         <= 6'd31;
                trial        <= '0;
                wait_count   <= '0;
                out_of_range <= 1'b0;
            end else begin
                case (phase)
                    SETTLING:
                        if (wait_count != 5'(SETTLE - 1))
                            wait_count <= wait_count + 5'd1;
                        else if (!ready) begin
                            phase        <= IDLE;
                            done         <= 1'b1;
                            out_of_range <= 1'b1;
                        end else begin
                            phase       <= COUNTING;
                            count_start <= 1'b1;
                        end

                    COUNTING:
                        if (count_done) begin
                            wait_count <= '0;
                            trial      <= trial + 3'd1;
                            if (trial == 3'd5) begin
                                // Neighbour counted: keep the nearer band
                                phase <= IDLE;
                                done  <= 1'b1;
                                if (magnitude(this_distance) < magnitude(last_distance))
                                    distance <= this_distance;
                                else begin
                                    code     <= last_code;
                                    distance <= last_distance;
                                end
                            end else begin
                                last_code     <= code;
                                last_distance <= this_distance;
                                if (fast) low  <= {1'b0, code};
                                else      high <= {1'b0, code} - 6'd1;
                                if (trial != 3'd4) begin
                                    phase <= SETTLING;
                                    code  <= next_code;
                                end else if (neighbour[5]) begin
                                    // No neighbour beyond either end
                                    phase    <= IDLE;
                                    done     <= 1'b1;
                                    distance <= this_distance;
                                end else begin
                                    phase <= SETTLING;
                                    code  <= neighbour[4:0];
                                end
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

    assign count_long = trial == 3'd5;

endmodule
