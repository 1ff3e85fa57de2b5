// Phase accumulator and PI loop filter, driving the DCO fine bank and re-centring the band.
`timescale 1ps/1fs

module atc_filter #(
    parameter int PHASE_WIDTH = 24,   // 8 fraction bits, +-32768 cycles
    parameter int INTEG_LIMIT = 128,  // fine LSBs, twice the bank
    parameter int RAIL_MARGIN = 4     // fine LSBs from a rail that start a re-centring
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               run,          // accumulate from this edge on
    input  logic               end_code,     // the ADC read end codes twice running: accumulator and integrator hold
    input  logic               hold,         // FDC restarting: accumulator cleared, codes and integrator kept
    input  logic signed [2:0]  y,            // live, held across the reference edge
    input  logic signed [7:0]  alpha,        // 1/256 cycle
    input  logic signed [3:0]  qnc,          // quarters of a cycle
    input  logic        [7:0]  kp,           // fine LSB per cycle, 3 fraction bits
    input  logic        [7:0]  ki,           // fine LSB per cycle per period, 6 fraction bits
    input  logic        [6:0]  fine_preset,  // followed while stopped
    input  logic        [5:0]  band_preset,
    input  logic               load,         // take the presets while running, clear the integrator
    input  logic               recentre_enable,
    input  logic               reload_enable,
    input  logic        [6:0]  band_step,    // fine LSBs a band, 0 for none
    output logic        [63:0] ft,           // ft[i] = i < code
    output logic        [5:0]  cb,
    output logic        [6:0]  code,         // 0..64
    output logic               clamp,        // PI output beyond 0..64
    output logic               rail,         // PI output at or beyond 0 or 64
    output logic        [6:0]  fine_base,    // preset in use, moved by re-centring
    output logic signed [8:0]  integ_code,   // integrator mean, fine LSBs in code direction
    output logic signed [PHASE_WIDTH-1:0] phase_qnc,  // accumulated phase after QNC
    output logic               recentre,     // one cycle after a band step
    output logic signed [8:0]  recentre_code // integrator moved into the preset, code direction
);

    localparam int PHASE_FRAC = 8;
    localparam int KP_FRAC    = 3;
    localparam int KI_FRAC    = 6;
    localparam int SUM_FRAC   = PHASE_FRAC + KI_FRAC;
    localparam int PW         = PHASE_WIDTH;
    localparam int IW         = $clog2(INTEG_LIMIT) + SUM_FRAC + 2;
    localparam int UW         = PW + 12;
    localparam int FINE_MAX   = 64;
    localparam int FINE_FRAC  = 8;   // fraction bits the fine code's ΔΣ keeps

    // A positive phase means the output is behind and must speed up. Each fine
    // unit adds capacitance, so speeding up lowers the code.
    localparam int FINE_POLARITY = -1;

    localparam logic signed [PW-1:0] PHASE_MAX = {1'b0, {(PW-1){1'b1}}};
    localparam logic signed [PW-1:0] PHASE_MIN = {1'b1, {(PW-1){1'b0}}};
    localparam logic signed [IW-1:0] INTEG_MAX = IW'(INTEG_LIMIT) <<< SUM_FRAC;
    localparam logic signed [IW-1:0] INTEG_MIN = -INTEG_MAX;

    logic signed [PW-1:0] phase;
    logic signed [IW-1:0] integ;

    // PHASE: ACC += y + alpha, THEN ADD THE QNC TERM
    logic signed [PW+1:0] acc_sum, p_sum;
    logic signed [PW-1:0] acc_next, p;

    // End codes twice running say only that VC has left the ladder, so that period adds
    // nothing. A lone end code is still counted, because VC carries its excess into the
    // next sample. While the FDC restarts the phase is cleared and the proportional path
    // is off.
    logic measuring, active;

    assign active    = run || hold;
    assign measuring = run && !hold && !end_code;

    assign acc_sum  = (PW+2)'(phase) + ((PW+2)'(y) <<< PHASE_FRAC) + (PW+2)'(alpha);
    assign acc_next = hold       ? '0 :
                      !measuring ? phase :
                      acc_sum > (PW+2)'(PHASE_MAX) ? PHASE_MAX :
                      acc_sum < (PW+2)'(PHASE_MIN) ? PHASE_MIN : acc_sum[PW-1:0];

    assign p_sum = (PW+2)'(acc_next) + (measuring ? (PW+2)'(qnc) <<< (PHASE_FRAC - 2) : (PW+2)'(0));
    assign p     = p_sum > (PW+2)'(PHASE_MAX) ? PHASE_MAX :
                   p_sum < (PW+2)'(PHASE_MIN) ? PHASE_MIN : p_sum[PW-1:0];

    // PI, IN UNITS OF 2^-SUM_FRAC FINE LSB
    logic signed [PW+9:0] kp_term, ki_term;
    logic signed [UW-1:0] integ_sum, u;
    logic signed [IW-1:0] integ_next;

    assign kp_term = p * $signed({1'b0, kp});
    assign ki_term = p * $signed({1'b0, ki});

    assign integ_sum  = UW'(integ) + (measuring ? UW'(ki_term) : UW'(0));
    assign integ_next = integ_sum > UW'(INTEG_MAX) ? INTEG_MAX :
                        integ_sum < UW'(INTEG_MIN) ? INTEG_MIN : integ_sum[IW-1:0];

    // RE-CENTRING
    // When the preset plus the integrator comes within RAIL_MARGIN of a rail, the band
    // steps away from it and the integrator's whole LSBs move into the preset less one
    // band step, so the frequency does not jump. Only the integrator counts, because
    // the proportional term swings by several codes with the FDC's quantisation.
    logic signed [IW-1:0] integ_lsb, integ_kept;
    logic signed [9:0]    level, level_up, level_down;
    logic                 step_up, step_down;
    logic signed [9:0]    base_next;

    assign integ_lsb  = (integ_next + (IW'(1) <<< (SUM_FRAC - 1))) >>> SUM_FRAC;
    assign level      = 10'($signed({1'b0, fine_base})) + 10'(FINE_POLARITY) * 10'(integ_lsb);
    assign level_up   = level - 10'($signed({1'b0, band_step}));
    assign level_down = level + 10'($signed({1'b0, band_step}));

    assign step_up   = run && !hold && !load && recentre_enable && !recentre && band_step != 0 && cb != 6'd63
                       && level > 10'(FINE_MAX - RAIL_MARGIN) && level_up >= 10'(RAIL_MARGIN);
    assign step_down = run && !hold && !load && recentre_enable && !recentre && band_step != 0 && cb != 6'd0
                       && level < 10'(RAIL_MARGIN) && level_down <= 10'(FINE_MAX - RAIL_MARGIN);

    // Out of lock, a fine code held at a rail restarts the loop one band over, from the
    // fine base with the phase and the integrator cleared, as a hop would. The wound-up
    // integrator and phase would otherwise carry the loop across the next band as well.
    // The side is read from the PI output, because the shaped code touches a rail
    // whenever the output lies within one code of it.
    logic reload_up, reload_down, reload;
    logic rail_high, rail_low;

    assign reload_up   = run && !hold && !load && reload_enable && !recentre && band_step != 0 && cb != 6'd63
                         && rail_high;
    assign reload_down = run && !hold && !load && reload_enable && !recentre && band_step != 0 && cb != 6'd0
                         && rail_low;
    assign reload      = reload_up || reload_down;

    assign integ_kept = step_up || step_down ? integ_next - (integ_lsb <<< SUM_FRAC) : integ_next;
    assign base_next  = step_up ? level_up : step_down ? level_down : 10'($signed({1'b0, fine_base}));

    assign u = (UW'(kp_term) <<< (KI_FRAC - KP_FRAC)) + UW'(integ_kept);

    // FINE CODE
    // The PI output, rounded to FINE_FRAC fraction bits, leaves through a first-order
    // error-feedback ΔΣ: each edge adds the last edge's error and rounds, so the code
    // moves between the two codes around the output with the output as its mean. A plain
    // rounding settles into a limit cycle whenever the output lies between two codes.
    // The error register is cleared wherever the integrator is (stop, load, restart).
    localparam logic signed [UW-1:0] HALF_FRAC = UW'(1) <<< (FINE_FRAC - 1);
    localparam logic signed [UW-1:0] LEVEL_MAX = UW'(FINE_MAX) <<< FINE_FRAC;

    logic signed [FINE_FRAC-1:0] shape_error, shape_error_next;
    logic signed [UW-1:0] pi_level, fine_level, shaped, code_wide;
    logic                 shaping;
    logic        [6:0]    code_low, code_next;

    assign pi_level = ((UW'(base_next) <<< SUM_FRAC) + UW'(FINE_POLARITY) * u
                       + (UW'(1) <<< (SUM_FRAC - FINE_FRAC - 1))) >>> (SUM_FRAC - FINE_FRAC);

    assign shaping = active && !load && !reload;
    assign fine_level = !active || load ? UW'($signed({1'b0, fine_preset})) <<< FINE_FRAC :
                        reload       ? UW'($signed({1'b0, fine_base})) <<< FINE_FRAC
                                     : pi_level;

    assign shaped           = fine_level + (shaping ? UW'(shape_error) : UW'(0));
    assign code_wide        = (shaped + HALF_FRAC) >>> FINE_FRAC;
    assign shape_error_next = shaping ? FINE_FRAC'(shaped - (code_wide <<< FINE_FRAC)) : '0;
    assign code_low         = code_wide[6:0];

    always_comb begin
        if (code_wide < 0)
            code_next = 7'd0;
        else if (code_wide > UW'(FINE_MAX))
            code_next = 7'(FINE_MAX);
        else
            code_next = code_low;
    end

    // REGISTERS
    // The codes are registered as thermometer bits so that no decode glitch
    // reaches the DCO's switches.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= '0;
            integ         <= '0;
            code          <= '0;
            clamp         <= 1'b0;
            rail_high     <= 1'b0;
            rail_low      <= 1'b0;
            shape_error   <= '0;
            ft            <= '0;
            cb            <= '0;
            fine_base     <= '0;
            phase_qnc     <= '0;
            recentre      <= 1'b0;
            recentre_code <= '0;
        end else begin
            phase     <= active && !reload ? acc_next : '0;
            phase_qnc <= active && !reload ? p : '0;
            code        <= code_next;
            // The clamp, the rail and with them the restart and the lock detector's
            // rail read the PI output, not the shaped code.
            clamp       <= fine_level < 0 || fine_level > LEVEL_MAX;
            rail_high   <= fine_level >= LEVEL_MAX;
            rail_low    <= fine_level <= 0;
            shape_error <= shape_error_next;
            ft          <= code_next >= 7'(FINE_MAX) ? '1 : ~({64{1'b1}} << code_next);
            recentre <= step_up || step_down || reload;
            if (step_up || step_down)
                recentre_code <= 9'(FINE_POLARITY) * 9'(integ_lsb);
            else if (reload)
                recentre_code <= reload_up ? 9'(band_step) : -9'(band_step);
            if (!active || load) begin
                integ     <= '0;
                cb        <= band_preset;
                fine_base <= fine_preset;
            end else if (reload) begin
                integ <= '0;
                cb    <= reload_up ? cb + 6'd1 : cb - 6'd1;
            end else begin
                integ     <= integ_kept;
                cb        <= step_up ? cb + 6'd1 : step_down ? cb - 6'd1 : cb;
                fine_base <= base_next[6:0];
            end
        end
    end

    // INTEGRATOR MEAN IN WHOLE LSBS
    // The drift term and the write-back read a one-pole mean of the integrator over about
    // 16 periods, never the shaped code: the integrator itself ripples by a code with the
    // FDC's quantisation. A band step moves the mean with the integrator.
    localparam int MEAN_SHIFT = 4;
    localparam int MW         = IW + MEAN_SHIFT + 1;

    localparam logic signed [MW-1:0] MEAN_MAX = MW'(INTEG_MAX) <<< MEAN_SHIFT;
    localparam logic signed [MW-1:0] MEAN_MIN = -MEAN_MAX;

    logic signed [MW-1:0] integ_mean, mean_moved, mean_sum, mean_next;
    logic signed [IW-1:0] integ_whole;

    assign mean_moved = step_up || step_down ? integ_mean - (MW'(integ_lsb) <<< (SUM_FRAC + MEAN_SHIFT)) : integ_mean;
    assign mean_sum   = mean_moved + (((MW'(integ_kept) <<< MEAN_SHIFT) - mean_moved) >>> MEAN_SHIFT);
    assign mean_next  = mean_sum > MEAN_MAX ? MEAN_MAX : mean_sum < MEAN_MIN ? MEAN_MIN : mean_sum;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            integ_mean <= '0;
        else if (!active || load || reload)
            integ_mean <= '0;
        else
            integ_mean <= mean_next;
    end

    assign integ_whole = IW'((integ_mean + (MW'(1) <<< (SUM_FRAC + MEAN_SHIFT - 1))) >>> (SUM_FRAC + MEAN_SHIFT));
    assign integ_code  = 9'(FINE_POLARITY) * 9'(integ_whole);
    assign rail        = rail_high || rail_low;

endmodule
