// Hop bench: calibrate cold, drift 4 % at 6 GHz, hop 6 -> 4 -> 6, 6 -> 4 -> 5 and 5 -> 5.5 GHz with the drift term in ppm.
`timescale 1ps/1fs

module hop_tb;

    localparam int  REF_PERIOD = 4000;
    localparam real F_REF      = 250.0e6;
    localparam int  TRAIL      = 300;   // divider edge after the reference edge
    localparam int  LD_DELAY   = 2700;  // load strobe after the divider edge

    // Ring DCO: f = A (1 + drift) / C, with C = C0 + 54 band + code in fine units, so
    // a band is exactly 54 fine LSBs and KDCO = f^2 / A.
    localparam real A_UNITS   = 1.8e13;
    localparam real C0        = 2752.0;
    localparam int  BAND_STEP = 54;

    logic               clk_ref = 0, rst_n, div_clk = 0, div_ld = 0;
    logic               sel, we;
    logic        [6:0]  addr;
    logic        [15:0] wdata, rdata;

    logic        [4:0]  n_nint;
    logic signed [7:0]  n_alpha;
    logic               n_open, n_write, point_we;
    logic        [4:0]  point_nint;
    logic signed [7:0]  point_alpha;
    logic               mode_hop, qnc_en;
    logic        [2:0]  active, cmd, cmd_entry, tbl_index, wr_index, entry, error_entry;
    logic        [7:0]  cal_mask;
    logic        [6:0]  band_step;
    logic               cmd_valid, cmd_take;
    logic               tbl_valid, tbl_settled, tbl_clear, tbl_we_n, tbl_we_codes, tbl_we_cal;
    logic        [4:0]  tbl_nint, wr_nint;
    logic signed [7:0]  tbl_alpha, wr_alpha;
    logic        [5:0]  tbl_band, wr_band;
    logic        [6:0]  tbl_fine, wr_fine;
    logic        [15:0] tbl_kdco, wr_kdco;
    logic        [7:0]  tbl_kp, tbl_ki, wr_kp, wr_ki;
    logic signed [23:0] tbl_stamp, wr_stamp, drift;
    logic               pv_we;
    logic        [1:0]  pv_value, pv;
    logic        [4:0]  state;
    logic        [3:0]  error_code;
    logic               refused;

    logic               bs_start, bs_find_pv, bs_done;
    logic        [2:0]  bs_error;
    logic        [1:0]  bs_pv;
    logic        [5:0]  bs_band;
    logic        [6:0]  bs_fine;
    logic        [15:0] bs_kdco;
    logic               gn_start, gn_done, gn_error;
    logic        [15:0] gn_kdco;
    logic        [7:0]  gn_kp, gn_ki;
    logic               lock, hold, band_step_we;
    logic        [5:0]  band, cb;
    logic        [6:0]  fine, fine_base, code;
    logic        [7:0]  kp, ki;
    logic               load, recentre_enable, reload_enable, recentre, clamp;
    logic signed [8:0]  recentre_code, integ_code;
    logic        [4:0]  nint, nint_hop, base, nint_q;
    logic signed [7:0]  alpha, alpha_hop, alpha_q, alpha_sample;
    logic        [3:0]  tail;
    logic               hop_toggle, div_rst_n, pre, fdc_on, search;
    logic signed [2:0]  y;
    logic        [63:0] ft;
    logic signed [23:0] phase_qnc;

    int passed = 0;
    int failed = 0;

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // LOGIC UNDER TEST
    atc_regs regs (
        .clk_ref, .rst_n, .sel, .we, .addr, .wdata, .rdata, .n_nint, .n_alpha, .n_open, .n_write,
        .point_we, .point_nint, .point_alpha, .mode_hop, .qnc_en,
        .active, .cal_mask, .band_step, .band_step_we, .band_step_measured(band_step), .cmd, .cmd_entry, .cmd_valid, .cmd_take, .tbl_index,
        .tbl_valid, .tbl_settled, .tbl_nint, .tbl_alpha, .tbl_band, .tbl_fine, .tbl_kdco, .tbl_kp, .tbl_ki,
        .tbl_stamp, .wr_index, .tbl_clear, .tbl_we_n, .tbl_we_codes, .tbl_we_cal, .wr_nint,
        .wr_alpha, .wr_band, .wr_fine, .wr_kdco, .wr_kp, .wr_ki, .wr_stamp, .pv_we, .pv_value, .pv,
        .state, .lock, .lost(1'b0), .cause(3'd0), .lost_clear(), .refused, .error_code, .error_entry, .drift,
        .band_now(cb), .fine_now(code), .entry_now(entry)
    );

    atc_seq #(.BIAS_CYCLES(4), .HOLD_CYCLES(2)) seq (
        .clk_ref, .rst_n, .div_clk, .cmd, .cmd_entry, .cmd_valid, .cmd_take, .mode_hop, .active,
        .cal_mask, .band_step, .n_nint, .n_alpha, .n_write, .n_open, .point_we, .point_nint, .point_alpha,
        .tbl_index, .tbl_valid, .tbl_settled, .tbl_nint, .tbl_alpha,
        .tbl_band, .tbl_fine, .tbl_kdco, .tbl_kp, .tbl_ki, .tbl_stamp, .wr_index, .tbl_clear,
        .tbl_we_n, .tbl_we_codes, .tbl_we_cal, .wr_nint, .wr_alpha, .wr_band, .wr_fine, .wr_kdco,
        .wr_kp, .wr_ki, .wr_stamp, .pv_we, .pv_value, .pv, .bs_start, .bs_find_pv, .bs_done,
        .bs_error, .bs_pv, .bs_band, .bs_fine, .bs_kdco, .bs_band_step(band_step), .band_step_we, .bs_abort(),
        .cnt_start(), .cnt_done(1'b0), .cnt_fail(1'b0), .cnt_value(17'd0), .gn_start, .gn_kdco, .gn_done, .gn_error,
        .gn_kp, .gn_ki, .lock, .end_code(1'b0), .ref_lost(1'b0), .div_stopped(1'b0), .loss(1'b0), .hold, .armed(), .clear_lost(),
        .band, .fine, .kp, .ki, .load, .recentre_enable, .reload_enable, .recentre, .clamp,
        .recentre_code, .integ_code, .band_now(cb), .fine_base, .nint, .alpha,
        .hop_toggle, .nint_hop, .alpha_hop, .div_rst_n, .pre, .fdc_on, .search, .counting(), .state,
        .error_code, .error_entry, .refused, .drift, .entry
    );

    atc_modctl modctl (
        .div_ld, .div_clk, .div_rst_n, .y, .nint, .alpha, .hop_toggle, .nint_hop, .alpha_hop,
        .base, .tail, .nint_q, .alpha_q, .alpha_sample
    );

    atc_filter filter (
        .clk_ref, .rst_n, .run(fdc_on), .end_code(1'b0), .hold, .y, .alpha(alpha_sample), .qnc(4'sd0), .kp, .ki,
        .fine_preset(fine), .band_preset(band), .load, .recentre_enable, .reload_enable, .band_step,
        .ft, .cb, .code, .clamp, .fine_base, .integ_code, .phase_qnc, .recentre, .recentre_code
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: state=%0d entry=%0d band=%0d code=%0d", what, $time, state, entry, cb, code);
        end
    endtask

    // OSCILLATOR
    real drift_now = 0.0;   // fractional, the oscillator's own

    function automatic real frequency(input int band_code, input int fine_code);
        return A_UNITS * (1.0 + drift_now) / (C0 + BAND_STEP * band_code + fine_code);
    endfunction

    function automatic real ideal_units(input real f);
        return A_UNITS * (1.0 + drift_now) / f - C0;
    endfunction

    // DIVIDER EDGES, ONE A REFERENCE PERIOD ONCE RELEASED
    always @(posedge clk_ref)
        if (div_rst_n) begin
            #(TRAIL) div_clk = 1;
            #(LD_DELAY) div_ld = 1;
            #(200) div_ld = 0;
            div_clk = 0;
        end

    // LOOP: THE FDC AS A QUANTISER OF THE TRUE PHASE
    // theta is the output's phase behind the reference in DCO cycles. y is chosen so that
    // the filter's accumulated y + alpha follows it, within half a cycle.
    // This quantiser has neither noise nor QNC, so the loop parks theta on one of its
    // thresholds, anywhere within half a cycle as the fraction left in the accumulator
    // sets it. A period is quiet when theta lies inside half a cycle and has moved less
    // than a quarter cycle over the last 64 periods.
    real theta = 0.0;
    real theta_past[64];
    int  quiet = 0;       // quiet periods running
    int  periods = 0;     // periods since the FDC came on
    bit  lock_model = 0;

    always @(posedge clk_ref) begin
        real target, moved;
        #(TRAIL + 100);
        if (fdc_on) begin
            theta  = theta + frequency(cb, code) / F_REF - (nint_q + alpha_sample / 256.0);
            target = -theta - filter.phase / 256.0 - alpha_sample / 256.0;
            y      = target > 2.0 ? 3'sd2 : target < -2.0 ? -3'sd2 : 3'(int'($floor(target + 0.5)));
            moved  = periods >= 64 ? theta - theta_past[periods % 64] : 1.0;
            quiet  = theta <= 0.5 && theta >= -0.5 && moved <= 0.25 && moved >= -0.25 ? quiet + 1 : 0;
            theta_past[periods % 64] = theta;
            periods++;
        end else begin
            theta   = 0.0;
            y       = 0;
            quiet   = 0;
            periods = 0;
        end
        lock_model = fdc_on && quiet >= 64;
    end

    assign lock = lock_model;

    // BAND SEARCH STAND-IN: the band nearest the target at fine 32, KDCO at the target
    always @(posedge clk_ref)
        if (bs_start)
            fork begin
                real f_target, units;
                int  best;
                f_target = (tbl_nint + tbl_alpha / 256.0) * F_REF;
                units    = ideal_units(f_target);
                best     = int'($floor((units - 32.0) / BAND_STEP + 0.5));
                repeat (30) @(posedge clk_ref);
                @(negedge clk_ref);
                bs_done = 1; bs_error = 0; bs_pv = 2'd1;
                bs_band = 6'(best); bs_fine = 7'd32;
                bs_kdco = 16'(int'(f_target * f_target / A_UNITS / 1000.0 + 0.5));
                @(negedge clk_ref) bs_done = 0;
            end join_none

    // GAIN STAND-IN, THE AGREED CONSTANTS
    always @(posedge clk_ref)
        if (gn_start)
            fork begin
                repeat (3) @(posedge clk_ref);
                @(negedge clk_ref);
                gn_done = 1; gn_error = 0;
                gn_kp = 8'((201062 + gn_kdco / 2) / gn_kdco);
                gn_ki = 8'((64341 + gn_kdco / 2) / gn_kdco);
                @(negedge clk_ref) gn_done = 0;
            end join_none

    // R2-1: NEW NINT AT THE FIRST DIVIDER EDGE AFTER THE CODES CHANGE
    int timing_checked = 0;

    always @(posedge clk_ref)
        if (load) begin
            logic [4:0]  base_before, base_after;
            logic signed [7:0] alpha_before;
            realtime t_codes, t_div;
            t_codes      = $realtime;
            base_before  = base;
            alpha_before = alpha_sample;
            base_after   = nint_hop - 5'd9;
            #(TRAIL - 50);
            check(cb == band && fine_base == fine, "codes changed at the hop's reference edge");
            check(base == base_before, "old Nint up to the first divider edge");
            @(posedge div_clk);
            t_div = $realtime;
            #50;
            check(base == base_after && nint_q == nint_hop, "new Nint from the first divider edge after the codes");
            check(t_div - t_codes < REF_PERIOD, "that divider edge is in the same reference period");
            check(alpha_sample == alpha_before, "filter keeps the old alpha for the period in flight");
            @(posedge div_clk) #50;
            check(alpha_sample == alpha_hop, "filter takes the new alpha with the first sample of the new Nint");
            timing_checked++;
        end

    // BUS
    `include "bus_tasks.svh"

    function automatic logic [6:0] word(input int entry_index, input int index);
        return 7'(64 + 8 * entry_index + index);
    endfunction

    task automatic command(input int code_value, input int entry_index = 0);
        write(7'h00, 16'((entry_index << 4) | code_value));
        while (cmd_valid) @(posedge clk_ref);
        #1;
    endtask

    task automatic wait_lock(input string what);
        int n = 0;
        while (!(state == 4'd10 && lock) && n < 20000) begin
            @(posedge clk_ref) #1;
            n++;
        end
        check(state == 4'd10 && lock, what);
        repeat (2) @(posedge clk_ref);
    endtask

    // PRESET ERROR OF A HOP
    // The preset is read at the edge where the filter takes it, against the code that
    // puts the oscillator on the new N at the present drift.
    real worst_error = 0.0;

    task automatic hop(input int to, input string what, output real error_codes);
        real f_new, error_mhz, kdco_new;
        command(3, to);
        while (!load) @(posedge clk_ref) #1;
        f_new       = (nint_hop + alpha_hop / 256.0) * F_REF;
        error_codes = (BAND_STEP * band + fine) - ideal_units(f_new);
        kdco_new    = f_new * f_new / A_UNITS;
        error_mhz   = error_codes * kdco_new / 1.0e6;
        $display("%s: preset error %0.2f codes, %0.1f MHz (allowed 62 MHz)", what, error_codes, error_mhz);
        check(error_mhz < 62.0 && error_mhz > -62.0, {what, ": preset within 62 MHz"});
        wait_lock({what, ": lock after the hop"});
    endtask

    // DRIFT RAMP AT THE PRESENT POINT, THE LOOP LOCKED
    task automatic heat(input real to, input int periods);
        real from;
        from = drift_now;
        for (int n = 1; n <= periods; n++) begin
            @(posedge clk_ref);
            drift_now = from + (to - from) * n / periods;
        end
    endtask

    initial begin
        logic [15:0] value, stamp_low, stamp_high;
        logic [1:0]  pv_calibrated;
        int          band_before;
        real         error_codes;

        rst_n = 0; sel = 0; we = 0; addr = 0; wdata = 0;
        bs_done = 0; bs_error = 0; bs_pv = 0; bs_band = 0; bs_fine = 0; bs_kdco = 0;
        gn_done = 0; gn_error = 0; gn_kp = 0; gn_ki = 0; y = 0;
        #10000 rst_n = 1;

        // CALIBRATE COLD: 5.98, 4.02 AND 5.03 GHZ
        write(word(0, 0), 16'h18f0);   // 24 - 16/256
        write(word(1, 0), 16'h1010);   // 16 + 16/256
        write(word(2, 0), 16'h1420);   // 20 + 32/256
        write(word(3, 0), 16'h1600);   // 22, 10 % above entry 2
        write(7'h03, 16'h000f);
        write(7'h04, 16'd54);
        write(7'h02, 16'h0001);        // hop mode, QNC off, entry 0
        command(1);
        wait_lock("locked at 6 GHz after calibration");
        read(7'h05, value); pv_calibrated = value[1:0];
        check(pv_calibrated == 2'd1, "PV from calibration");

        // FIRST VISITS WRITE SETTLED CODES BACK
        hop(1, "cold 6 -> 4 GHz", error_codes);
        hop(2, "cold 4 -> 5 GHz", error_codes);
        hop(3, "cold 5 -> 5.5 GHz", error_codes);
        hop(0, "cold 5.5 -> 6 GHz", error_codes);
        check(timing_checked == 4, "R2-1 timing checked at every hop");

        // HEAT 4 % AT 6 GHZ, LOCKED
        band_before = cb;
        heat(0.04, 60000);
        repeat (500) @(posedge clk_ref);
        #1 check(lock && state == 4'd10, "still locked after the drift");
        $display("after 4 %% drift at 6 GHz: band %0d -> %0d, code %0d, drift term at the last re-centring %0d ppm", band_before, cb, code, drift);
        check(cb >= band_before + 2, "re-centring stepped the band");

        // 6 -> 4 -> 6 GHZ AT THE SAME TEMPERATURE
        hop(1, "hot 6 -> 4 GHz", error_codes);
        $display("drift term at the hop: %0d ppm", drift);
        check(drift > 39000 && drift < 41000, "drift term within 1000 ppm of 40000 at the hop");
        check(error_codes < 1.5 && error_codes > -1.5, "6 -> 4 GHz preset within 1.5 codes");
        read(word(1, 4), stamp_low); read(word(1, 5), stamp_high);
        read(word(1, 0), value);
        $display("4 GHz entry written back with stamp %0d ppm", $signed({stamp_high, stamp_low}));
        check($signed({stamp_high[7:0], stamp_low}) == seq.ppm_now && value[14],
              "4 GHz entry written back with the drift term of that moment");
        check($signed({stamp_high, stamp_low}) > 39000 && $signed({stamp_high, stamp_low}) < 41000,
              "its stamp within 1000 ppm of 40000");
        hop(0, "hot 4 -> 6 GHz", error_codes);
        check(error_codes < 1.0 && error_codes > -1.0, "6 -> 4 -> 6 GHz returns within one code");

        // 6 -> 4 -> 5 GHZ
        hop(1, "hot 6 -> 4 GHz again", error_codes);
        hop(2, "hot 4 -> 5 GHz", error_codes);
        check(error_codes < 1.5 && error_codes > -1.5, "5 GHz entry, written cold, preset within 1.5 codes");

        // 10 % ACROSS BANDS, HOT
        band_before = cb;
        hop(3, "hot 5 -> 5.5 GHz", error_codes);
        check(error_codes < 1.5 && error_codes > -1.5, "10 % hop preset within 1.5 codes");
        check(cb != band_before, "the 10 % hop changes band");

        // PV NEVER CHANGES IN A HOP
        read(7'h05, value);
        check(value[1:0] == pv_calibrated && pv == pv_calibrated, "PV unchanged by the hops");
        check(timing_checked == 9, "R2-1 timing checked at every hop");

        $display("hop_tb: write-back and drift term read the filter's integrator mean, the oscillator the shaped code");
        $display("hop_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "hop_tb failed");
        $finish;
    end

endmodule
