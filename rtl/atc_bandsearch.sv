// Calibration of PV, band, KDCO and the band step from a frequency count of the divider output.
`timescale 1ps/1fs

module atc_bandsearch #(
    parameter int K              = 14,         // count window of 2^K reference cycles
    parameter int K_COUNT        = 8,          // window of the count on RUN, 1.02 us
    parameter int D_SEARCH       = 16,         // divider modulus while searching
    parameter int FREF_KHZ       = 250000,
    parameter int N_LOW_256      = 16 * 256,   // 4.0 GHz in 1/256 of the reference
    parameter int N_HIGH_256     = 24 * 256,   // 6.0 GHz
    parameter int SETTLE_CYCLES  = 4,          // from a code change to the count window
    parameter int RESULT_TIMEOUT = 32          // reference cycles for a count to come back
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               div_clk,
    input  logic               start,
    input  logic               find_pv,
    input  logic        [4:0]  nint,
    input  logic signed [7:0]  alpha,
    input  logic        [1:0]  pv_in,
    output logic               busy,
    output logic               done,
    output logic        [2:0]  error,
    output logic        [1:0]  pv,
    output logic        [5:0]  band,
    output logic        [6:0]  fine,
    output logic        [15:0] kdco,       // kHz per fine LSB
    output logic        [6:0]  band_step,  // fine LSBs a band, at fine 16
    output logic               search,
    output logic        [5:0]  cb_search,
    output logic        [6:0]  ft_search,
    output logic        [1:0]  pv_search,

    // COUNT ON RUN
    input  logic               count_start,  // one count of 2^K_COUNT cycles at the codes on the DCO
    input  logic               abort,        // ends a search or a count at once, without done
    output logic               count_done,
    output logic               measuring,    // a window is armed, open or waiting for its count
    output logic               count_fail,
    output logic        [16:0] count_value   // saturates at 2^17 - 1
);

    localparam int BAND_PV_FAST = 4;    // must reach 6.0 GHz
    localparam int BAND_PV_SLOW = 59;   // must reach 4.0 GHz
    localparam int BAND_LAST    = 63;
    localparam int FINE_PRESET  = 32;
    localparam int FINE_FAST    = 16;
    localparam int FINE_SLOW    = 48;   // 2^5 units above FINE_FAST

    localparam logic [2:0] ERROR_NONE      = 3'd0;
    localparam logic [2:0] ERROR_ABOVE     = 3'd1;
    localparam logic [2:0] ERROR_BELOW     = 3'd2;
    localparam logic [2:0] ERROR_NO_EDGES  = 3'd3;
    localparam logic [2:0] ERROR_KDCO      = 3'd4;  // also a band step not positive or beyond 127

    // Counts up to 8 * 2^K, which is 32 GHz at the default modulus.
    localparam int CW = K + 3;
    localparam int EW = K + 20;

    localparam int WAIT_MAX = SETTLE_CYCLES > RESULT_TIMEOUT ? SETTLE_CYCLES : RESULT_TIMEOUT;
    localparam int TW       = K > $clog2(WAIT_MAX) ? K : $clog2(WAIT_MAX);

    // counts of 6.0 and 4.0 GHz in one window
    localparam longint COUNT_HIGH  = (longint'(N_HIGH_256) << K) / (256 * D_SEARCH);
    localparam longint COUNT_LOW   = (longint'(N_LOW_256) << K) / (256 * D_SEARCH);
    localparam longint COUNT_LIMIT = COUNT_HIGH * COUNT_LOW;

    // kdco = (count(16) - count(48)) * fref * D_SEARCH / (2^K * 32)
    localparam longint KDCO_SCALE = longint'(FREF_KHZ) * D_SEARCH;
    localparam int     KDCO_SHIFT = K + 5;
    localparam int     SW         = $clog2(KDCO_SCALE + 1);
    localparam int     MW         = CW > SW ? CW : SW;

    assign fine = 7'(FINE_PRESET);

    // COUNTER, DIVIDER CLOCK DOMAIN
    // rst_n is released while the divider is held, so div_clk is quiet then.
    logic          gate, arm;
    logic [1:0]    gate_sync, arm_sync;
    logic          gate_last;
    logic [CW-1:0] counter, count_held;
    logic          result_toggle;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync     <= '0;
            arm_sync      <= '0;
            gate_last     <= 1'b0;
            counter       <= '0;
            count_held    <= '0;
            result_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            arm_sync  <= {arm_sync[0], arm};
            gate_last <= gate_sync[1];
            if (gate_sync[1])
                counter <= &counter ? counter : counter + 1'b1;
            else
                counter <= '0;
            if (gate_last && !gate_sync[1]) begin
                count_held    <= counter;
                result_toggle <= ~result_toggle;
            end
        end
    end

    // COUNT WINDOW, REFERENCE CLOCK DOMAIN
    // The window opens only once arm has come back through the divider's
    // domain. That proves DIV was running and its flops saw the gate low, so a
    // divider that was held or had stopped cannot shorten or lengthen a count.
    // count_held changes only on a toggle and is read two reference edges
    // after the toggle arrives, and a toggle outside the wait for a result
    // (from a window that timed out) is dropped.
    typedef enum logic [2:0] {M_IDLE, M_SETTLE, M_ARM, M_GATE, M_WAIT} measure_state_t;

    measure_state_t measure_state;
    logic [TW-1:0]  timer;
    logic [1:0]     echo_sync;
    logic [1:0]     toggle_sync;
    logic           toggle_seen;
    logic           toggle_arrived;
    logic           measure_start, measure_done, measure_fail;
    logic [CW-1:0]  measure_count;
    logic           counting;       // the window under way is a count on RUN
    logic           search_idle;

    assign toggle_arrived = toggle_sync[1] != toggle_seen;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            measure_state <= M_IDLE;
            timer         <= '0;
            gate          <= 1'b0;
            arm           <= 1'b0;
            echo_sync     <= '0;
            toggle_sync   <= '0;
            toggle_seen   <= 1'b0;
            measure_done  <= 1'b0;
            measure_fail  <= 1'b0;
            measure_count <= '0;
            counting      <= 1'b0;
        end else begin
            echo_sync    <= {echo_sync[0], arm_sync[1]};
            toggle_sync  <= {toggle_sync[0], result_toggle};
            toggle_seen  <= toggle_sync[1];
            measure_done <= 1'b0;

            if (abort) begin
                measure_state <= M_IDLE;
                gate          <= 1'b0;
                counting      <= 1'b0;
            end else case (measure_state)
                M_IDLE:
                    if (measure_start || (count_start && search_idle)) begin
                        counting      <= !measure_start;
                        arm           <= ~arm;
                        timer         <= TW'(SETTLE_CYCLES - 1);
                        measure_state <= M_SETTLE;
                    end
                M_SETTLE:
                    if (timer == 0) begin
                        timer         <= TW'(RESULT_TIMEOUT - 1);
                        measure_state <= M_ARM;
                    end else
                        timer <= timer - 1'b1;
                M_ARM:
                    if (echo_sync[1] == arm) begin
                        gate          <= 1'b1;
                        timer         <= counting ? TW'((1 << K_COUNT) - 1) : TW'((1 << K) - 1);
                        measure_state <= M_GATE;
                    end else if (timer == 0) begin
                        measure_fail  <= 1'b1;
                        measure_done  <= 1'b1;
                        measure_state <= M_IDLE;
                    end else
                        timer <= timer - 1'b1;
                M_GATE:
                    if (timer == 0) begin
                        gate          <= 1'b0;
                        timer         <= TW'(RESULT_TIMEOUT - 1);
                        measure_state <= M_WAIT;
                    end else
                        timer <= timer - 1'b1;
                M_WAIT:
                    if (toggle_arrived) begin
                        measure_count <= count_held;
                        measure_fail  <= count_held == '0;
                        measure_done  <= 1'b1;
                        measure_state <= M_IDLE;
                    end else if (timer == 0) begin
                        measure_fail  <= 1'b1;
                        measure_done  <= 1'b1;
                        measure_state <= M_IDLE;
                    end else
                        timer <= timer - 1'b1;
                default:
                    measure_state <= M_IDLE;
            endcase
        end
    end

    // The probe codes have been on the DCO for SETTLE_CYCLES by the time a window arms.
    assign measuring = measure_state == M_ARM || measure_state == M_GATE || measure_state == M_WAIT;

    // COUNT ON RUN
    assign count_done  = measure_done && counting;
    assign count_fail  = measure_fail;
    assign count_value = CW > 17 && measure_count > CW'(17'h1ffff) ? 17'h1ffff : 17'(measure_count);

    // SEARCH SEQUENCE
    typedef enum logic [4:0] {
        S_IDLE,
        S_PV_FAST,      // band 4 of one PV
        S_PV_SLOW,      // band 59
        S_PV_LIMIT,     // which end limits this PV
        S_PV_MERIT,
        S_PV_CROSS,     // against the best PV so far
        S_PV_COMPARE,
        S_PV_DECIDE,
        S_BAND_TOP,     // band 0
        S_BAND_BOTTOM,  // band 63
        S_BAND_STEP,
        S_BAND_NEXT,
        S_FINE_FAST,    // fine 16
        S_FINE_SLOW,    // fine 48
        S_KDCO,
        S_KDCO_ROUND,
        S_STEP_COUNT,   // the next band at fine 16
        S_STEP_DIVIDE
    } state_t;

    state_t state;

    assign search_idle = state == S_IDLE;

    logic        [1:0]      pv_try;
    logic signed [EW-1:0]   target;       // N * 256 * 2^K, against count * 256 * D_SEARCH
    logic        [CW-1:0]   count_fast, count_slow;
    logic        [CW-1:0]   merit_num, merit_den, best_num, best_den;
    logic        [2*MW-1:0] cross_term;
    logic        [5:0]      band_fast, band_slow;
    logic signed [EW-1:0]   error_fast, error_slow;
    logic        [CW+5:0]   step_rest;    // 32 (count(band) - count(next)) + span / 2, less the spans taken
    logic        [6:0]      step_codes;

    // frequency error of the count against the target, >= 0 when at or above it
    logic signed [13:0]   n_256;
    logic signed [EW-1:0] count_error;

    assign n_256       = $signed({1'b0, nint, 8'd0}) + 14'(alpha);
    assign count_error = $signed(EW'(measure_count) * EW'(256 * D_SEARCH)) - target;

    // SHARED MULTIPLIER
    // Operands follow the state, and the product is registered, so a state
    // that uses it follows the state that chose the operands.
    logic [MW-1:0]   mul_a, mul_b;
    logic [2*MW-1:0] product, product_q;
    logic [CW-1:0]   count_span;

    assign count_span = count_fast - count_slow;

    always_comb begin
        case (state)
            S_PV_LIMIT: begin
                mul_a = MW'(count_fast);
                mul_b = MW'(count_slow);
            end
            S_PV_CROSS: begin
                mul_a = MW'(merit_num);
                mul_b = MW'(best_den);
            end
            S_PV_COMPARE: begin
                mul_a = MW'(best_num);
                mul_b = MW'(merit_den);
            end
            default: begin
                mul_a = MW'(count_span);
                mul_b = MW'(KDCO_SCALE);
            end
        endcase
    end

    assign product = mul_a * mul_b;

    // PV merit is min(f(band 4) / 6.0 GHz, 4.0 GHz / f(band 59)), kept as the
    // fraction merit_num / merit_den and compared by cross products.
    logic       pv_better;
    logic [1:0] pv_best;

    assign pv_better = pv_try == 2'd0 || cross_term > product_q;
    assign pv_best   = pv_better ? pv_try : pv;

    // KDCO, ROUNDED AND SATURATED
    logic [2*MW-1:0] kdco_wide;

    assign kdco_wide = (product_q + (2*MW)'(longint'(1) << (KDCO_SHIFT - 1))) >> KDCO_SHIFT;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_IDLE;
            busy          <= 1'b0;
            done          <= 1'b0;
            search        <= 1'b0;
            error         <= ERROR_NONE;
            pv            <= '0;
            band          <= '0;
            kdco          <= '0;
            cb_search     <= '0;
            ft_search     <= 7'(FINE_PRESET);
            pv_search     <= '0;
            measure_start <= 1'b0;
            pv_try        <= '0;
            target        <= '0;
            count_fast    <= '0;
            count_slow    <= '0;
            merit_num     <= '0;
            merit_den     <= '0;
            best_num      <= '0;
            best_den      <= '0;
            cross_term    <= '0;
            product_q     <= '0;
            band_fast     <= '0;
            band_slow     <= '0;
            error_fast    <= '0;
            error_slow    <= '0;
            step_rest     <= '0;
            step_codes    <= '0;
            band_step     <= '0;
        end else begin
            done          <= 1'b0;
            measure_start <= 1'b0;
            product_q     <= product;

            // a failed count ends the search in any measuring state
            if (abort) begin
                state     <= S_IDLE;
                busy      <= 1'b0;
                search    <= 1'b0;
                ft_search <= 7'(FINE_PRESET);
            end else if (measure_done && measure_fail && !counting) begin
                state     <= S_IDLE;
                busy      <= 1'b0;
                search    <= 1'b0;
                done      <= 1'b1;
                error     <= ERROR_NO_EDGES;
                ft_search <= 7'(FINE_PRESET);
            end else begin
                case (state)
                    S_IDLE:
                        if (start) begin
                            busy          <= 1'b1;
                            search        <= 1'b1;
                            error         <= ERROR_NONE;
                            target        <= EW'(n_256) <<< K;
                            pv_try        <= '0;
                            ft_search     <= 7'(FINE_PRESET);
                            measure_start <= 1'b1;
                            if (find_pv) begin
                                pv_search <= '0;
                                cb_search <= 6'(BAND_PV_FAST);
                                state     <= S_PV_FAST;
                            end else begin
                                pv        <= pv_in;
                                pv_search <= pv_in;
                                cb_search <= '0;
                                state     <= S_BAND_TOP;
                            end
                        end

                    // PV
                    S_PV_FAST:
                        if (measure_done) begin
                            count_fast    <= measure_count;
                            cb_search     <= 6'(BAND_PV_SLOW);
                            measure_start <= 1'b1;
                            state         <= S_PV_SLOW;
                        end
                    S_PV_SLOW:
                        if (measure_done) begin
                            count_slow <= measure_count;
                            state      <= S_PV_LIMIT;
                        end
                    S_PV_LIMIT:
                        state <= S_PV_MERIT;
                    S_PV_MERIT: begin
                        if (product_q <= (2*MW)'(COUNT_LIMIT)) begin
                            merit_num <= count_fast;
                            merit_den <= CW'(COUNT_HIGH);
                        end else begin
                            merit_num <= CW'(COUNT_LOW);
                            merit_den <= count_slow;
                        end
                        state <= S_PV_CROSS;
                    end
                    S_PV_CROSS:
                        state <= S_PV_COMPARE;
                    S_PV_COMPARE: begin
                        cross_term <= product_q;
                        state      <= S_PV_DECIDE;
                    end
                    S_PV_DECIDE: begin
                        if (pv_better) begin
                            best_num <= merit_num;
                            best_den <= merit_den;
                            pv       <= pv_try;
                        end
                        measure_start <= 1'b1;
                        if (pv_try == 2'd3) begin
                            pv_search <= pv_best;
                            cb_search <= '0;
                            state     <= S_BAND_TOP;
                        end else begin
                            pv_try    <= pv_try + 1'b1;
                            pv_search <= pv_try + 1'b1;
                            cb_search <= 6'(BAND_PV_FAST);
                            state     <= S_PV_FAST;
                        end
                    end

                    // BAND, BINARY SEARCH BETWEEN THE END BANDS
                    // error_fast >= 0 >= error_slow holds throughout.
                    S_BAND_TOP:
                        if (measure_done) begin
                            if (count_error < 0) begin
                                state  <= S_IDLE;
                                busy   <= 1'b0;
                                search <= 1'b0;
                                done   <= 1'b1;
                                error  <= ERROR_ABOVE;
                            end else begin
                                band_fast     <= '0;
                                error_fast    <= count_error;
                                cb_search     <= 6'(BAND_LAST);
                                measure_start <= 1'b1;
                                state         <= S_BAND_BOTTOM;
                            end
                        end
                    S_BAND_BOTTOM:
                        if (measure_done) begin
                            if (count_error > 0) begin
                                state  <= S_IDLE;
                                busy   <= 1'b0;
                                search <= 1'b0;
                                done   <= 1'b1;
                                error  <= ERROR_BELOW;
                            end else begin
                                band_slow  <= 6'(BAND_LAST);
                                error_slow <= count_error;
                                state      <= S_BAND_NEXT;
                            end
                        end
                    S_BAND_STEP:
                        if (measure_done) begin
                            if (count_error >= 0) begin
                                band_fast  <= cb_search;
                                error_fast <= count_error;
                            end else begin
                                band_slow  <= cb_search;
                                error_slow <= count_error;
                            end
                            state <= S_BAND_NEXT;
                        end
                    S_BAND_NEXT: begin
                        measure_start <= 1'b1;
                        if (band_slow - band_fast > 6'd1) begin
                            cb_search <= 6'((7'(band_fast) + 7'(band_slow)) >> 1);
                            state     <= S_BAND_STEP;
                        end else begin
                            if (error_fast <= -error_slow) begin
                                band      <= band_fast;
                                cb_search <= band_fast;
                            end else begin
                                band      <= band_slow;
                                cb_search <= band_slow;
                            end
                            ft_search <= 7'(FINE_FAST);
                            state     <= S_FINE_FAST;
                        end
                    end

                    // KDCO FROM FINE 16 AND 48
                    S_FINE_FAST:
                        if (measure_done) begin
                            count_fast    <= measure_count;
                            ft_search     <= 7'(FINE_SLOW);
                            measure_start <= 1'b1;
                            state         <= S_FINE_SLOW;
                        end
                    S_FINE_SLOW:
                        if (measure_done) begin
                            count_slow <= measure_count;
                            state      <= S_KDCO;
                        end
                    S_KDCO:
                        state <= S_KDCO_ROUND;
                    S_KDCO_ROUND: begin
                        if (count_fast <= count_slow || kdco_wide == '0) begin
                            state     <= S_IDLE;
                            busy      <= 1'b0;
                            search    <= 1'b0;
                            done      <= 1'b1;
                            ft_search <= 7'(FINE_PRESET);
                            error     <= ERROR_KDCO;
                            kdco      <= '0;
                        end else begin
                            kdco          <= kdco_wide > (2*MW)'(16'hffff) ? 16'hffff : kdco_wide[15:0];
                            cb_search     <= band == 6'(BAND_LAST) ? band - 6'd1 : band + 6'd1;
                            ft_search     <= 7'(FINE_FAST);
                            measure_start <= 1'b1;
                            state         <= S_STEP_COUNT;
                        end
                    end

                    // BAND STEP
                    // One band slows the oscillator by (count(band) - count(band + 1)) / span
                    // of the 32 fine codes between 16 and 48, rounded by repeated subtraction
                    // (at most 127 cycles, against a 2^K count window). Band 63 is measured
                    // against band 62.
                    S_STEP_COUNT:
                        if (measure_done) begin
                            step_codes <= '0;
                            if (band == 6'(BAND_LAST) ? measure_count <= count_fast : measure_count >= count_fast)
                                step_rest <= '0;
                            else
                                step_rest <= ((band == 6'(BAND_LAST) ? (CW+6)'(measure_count - count_fast)
                                                                     : (CW+6)'(count_fast - measure_count)) << 5)
                                             + (CW+6)'(count_span >> 1);
                            state <= S_STEP_DIVIDE;
                        end
                    S_STEP_DIVIDE:
                        if (step_rest >= (CW+6)'(count_span) && step_codes != 7'd127) begin
                            step_rest  <= step_rest - (CW+6)'(count_span);
                            step_codes <= step_codes + 7'd1;
                        end else begin
                            state     <= S_IDLE;
                            busy      <= 1'b0;
                            search    <= 1'b0;
                            done      <= 1'b1;
                            ft_search <= 7'(FINE_PRESET);
                            cb_search <= band;
                            if (step_codes == 7'd0 || step_codes == 7'd127) begin
                                error     <= ERROR_KDCO;
                                band_step <= '0;
                            end else
                                band_step <= step_codes;
                        end

                    default:
                        state <= S_IDLE;
                endcase
            end
        end
    end

endmodule
