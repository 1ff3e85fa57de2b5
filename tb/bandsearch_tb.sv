// Unit bench of atc_bandsearch against a behavioural ring oscillator and divider: PV, band, KDCO and band step.
`timescale 1ps/1fs

module bandsearch_tb;

    localparam int  REF_PERIOD = 4000;
    localparam real FREF       = 250.0e6;
    localparam int  D_SEARCH   = 16;
    localparam int  K_SMALL    = 10;
    localparam int  K_PRODUCT  = 14;

    // RING MODEL
    // The period grows linearly with the switched load: band units of A and
    // fine units of B, both relative to the fixed load. At x = 1 band 0 runs at
    // 7.7 GHz and band 63 at 3.05 GHz, about 2.5:1 as in the tt band plan,
    // adjacent bands overlap by about 15 % and the fine step is 1.9 MHz at 6 GHz.
    localparam real F_ZERO = 7.808e9;
    localparam real A_BAND = 0.02446;
    localparam real B_FINE = 4.38e-4;

    real speed     = 1.0;                        // 0.645 ss, 1.0 tt, 1.6 ff
    real drive [4] = '{0.72, 0.907, 1.143, 1.44};  // PV bank, 2:1
    real fine_sign = 1.0;                        // -1 plants a reversed fine bank

    function automatic real dco_hz(input int pv, input int band, input int fine);
        return F_ZERO * drive[pv] * speed / (1.0 + A_BAND * band + fine_sign * B_FINE * fine);
    endfunction

    function automatic real merit(input int pv);
        real upper, lower;
        upper = dco_hz(pv, 4, 32) / 6.0e9;
        lower = 4.0e9 / dco_hz(pv, 59, 32);
        return upper < lower ? upper : lower;
    endfunction

    function automatic int best_pv();
        int best;
        best = 0;
        for (int p = 1; p < 4; p++)
            if (merit(p) > merit(best)) best = p;
        return best;
    endfunction

    // SIGNALS
    logic              clk_ref = 0;
    logic              rst_n;
    logic              start_small, start_product;
    logic              find_pv;
    logic       [4:0]  nint;
    logic signed [7:0] alpha;
    logic       [1:0]  pv_in;
    logic              div_small = 0, div_product = 0;

    logic              busy_small, done_small, search_small;
    logic       [2:0]  error_small;
    logic       [1:0]  pv_small, pv_search_small;
    logic       [5:0]  band_small, cb_search_small;
    logic       [6:0]  fine_small, ft_search_small;
    logic       [15:0] kdco_small;
    logic       [6:0]  step_small;

    logic              count_start_small = 0, abort_small = 0, count_done_small, count_fail_small;
    logic       [16:0] count_value_small;

    logic              busy_product, done_product, search_product;
    logic       [2:0]  error_product;
    logic       [1:0]  pv_product, pv_search_product;
    logic       [5:0]  band_product, cb_search_product;
    logic       [6:0]  fine_product, ft_search_product;
    logic       [15:0] kdco_product;
    logic       [6:0]  step_product;

    int passed = 0;
    int failed = 0;

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    atc_bandsearch #(.K(K_SMALL)) dut_small (
        .clk_ref(clk_ref), .rst_n(rst_n), .div_clk(div_small), .start(start_small),
        .find_pv(find_pv), .nint(nint), .alpha(alpha), .pv_in(pv_in),
        .busy(busy_small), .done(done_small), .error(error_small), .pv(pv_small),
        .band(band_small), .fine(fine_small), .kdco(kdco_small), .band_step(step_small), .search(search_small),
        .cb_search(cb_search_small), .ft_search(ft_search_small), .pv_search(pv_search_small),
        .count_start(count_start_small), .abort(abort_small), .count_done(count_done_small), .measuring(),
        .count_fail(count_fail_small), .count_value(count_value_small)
    );

    atc_bandsearch dut_product (
        .clk_ref(clk_ref), .rst_n(rst_n), .div_clk(div_product), .start(start_product),
        .find_pv(find_pv), .nint(nint), .alpha(alpha), .pv_in(pv_in),
        .busy(busy_product), .done(done_product), .error(error_product), .pv(pv_product),
        .band(band_product), .fine(fine_product), .kdco(kdco_product), .band_step(step_product),
        .search(search_product),
        .cb_search(cb_search_product), .ft_search(ft_search_product), .pv_search(pv_search_product),
        .count_start(1'b0), .abort(1'b0), .count_done(), .measuring(), .count_fail(), .count_value()
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // DCO CODES, ONE REFERENCE REGISTER AS IN THE TOP
    logic [1:0] pv_applied_small, pv_applied_product;
    logic [5:0] cb_applied_small, cb_applied_product;
    logic [6:0] ft_applied_small, ft_applied_product;

    always @(posedge clk_ref) begin
        pv_applied_small   <= pv_search_small;
        cb_applied_small   <= cb_search_small;
        ft_applied_small   <= ft_search_small;
        pv_applied_product <= pv_search_product;
        cb_applied_product <= cb_search_product;
        ft_applied_product <= ft_search_product;
    end

    // DIVIDERS AT D_SEARCH
    // forced_period > 0 replaces the oscillator by a fixed DIV period (ps).
    bit  divider_running = 0;
    bit  divider_steady  = 1;
    bit  product_running = 0;
    real divider_phase   = 0.0;
    real forced_period   = 0.0;
    real jitter          = 0.0;    // each half period drawn from +-jitter of its own
    real half_small, half_product;

    function automatic real half_period(input int pv, input int band, input int fine);
        if (forced_period > 0.0) return forced_period / 2.0;
        return 0.5e12 * D_SEARCH / dco_hz(pv, band, fine);
    endfunction

    function automatic real jittered(input real half);
        return half * (1.0 + jitter * ($urandom_range(2000, 0) / 1000.0 - 1.0));
    endfunction

    // The model is evaluated only when a code or a setting changes.

    always @(pv_applied_small or cb_applied_small or ft_applied_small or speed or fine_sign or forced_period)
        half_small = half_period(pv_applied_small, cb_applied_small, ft_applied_small);

    always @(pv_applied_product or cb_applied_product or ft_applied_product or speed or fine_sign or forced_period)
        half_product = half_period(pv_applied_product, cb_applied_product, ft_applied_product);

    always begin : divider_small_model
        if (!divider_running) begin
            div_small = 0;
            wait (divider_running);
            #(divider_phase);
        end
        div_small = 1;
        #(jitter > 0.0 ? jittered(half_small) : half_small);
        div_small = 0;
        #(jitter > 0.0 ? jittered(half_small) : half_small);
    end

    always begin : divider_product_model
        if (!product_running) begin
            div_product = 0;
            wait (product_running);
            #(divider_phase * 0.37);
        end
        div_product = 1;
        #(half_product);
        div_product = 0;
        #(half_product);
    end

    // COUNT CHECKS ON EVERY WINDOW
    // The count must equal the DIV edges after the gate rose up to and including
    // the edge at which it fell, and the held count must not change within a
    // reference period of being read.
    count_window_check #(.K(K_SMALL)) check_small (
        .clk_ref(clk_ref), .div_clk(div_small), .div_period(2.0 * half_small),
        .steady(divider_steady), .gate(dut_small.gate),
        .measure_done(dut_small.measure_done), .measure_fail(dut_small.measure_fail),
        .measure_count(dut_small.measure_count), .count_held(dut_small.count_held)
    );

    count_window_check #(.K(K_PRODUCT)) check_product (
        .clk_ref(clk_ref), .div_clk(div_product), .div_period(2.0 * half_product),
        .steady(1'b1), .gate(dut_product.gate),
        .measure_done(dut_product.measure_done), .measure_fail(dut_product.measure_fail),
        .measure_count(dut_product.measure_count), .count_held(dut_product.count_held)
    );

    // CODES WHILE SEARCHING
    always @(posedge clk_ref) begin
        if (search_small && !(ft_search_small == 16 || ft_search_small == 32 || ft_search_small == 48))
            check(0, "fine code 16, 32 or 48 while searching");
        if (search_small != busy_small)
            check(0, "search with busy");
        if (done_small && (busy_small || search_small))
            check(0, "busy and search low with done");
    end

    // CALIBRATION
    int cycles_taken;

    task automatic calibrate_small(input bit with_pv, input int n_int, input int n_alpha, input int pv_keep);
        int limit;
        find_pv = with_pv; nint = 5'(n_int); alpha = 8'(n_alpha); pv_in = 2'(pv_keep);
        @(negedge clk_ref) start_small = 1;
        @(negedge clk_ref) start_small = 0;
        check(busy_small && search_small, "busy and search after start");
        limit = 20 * ((1 << K_SMALL) + 100);
        cycles_taken = 1;
        while (!done_small && cycles_taken < limit) begin
            @(negedge clk_ref);
            cycles_taken++;
            if (!with_pv && search_small && pv_search_small != pv_keep)
                check(0, "kept PV applied while searching");
        end
        check(done_small, "calibration ends within its count of cycles");
        @(negedge clk_ref);
        check(!done_small, "done lasts one cycle");
    endtask

    task automatic calibrate_product(input int n_int, input int n_alpha);
        calibrate_product_run(1, n_int, n_alpha, 0);
    endtask

    task automatic calibrate_product_kept(input int n_int, input int n_alpha, input int pv_keep);
        calibrate_product_run(0, n_int, n_alpha, pv_keep);
    endtask

    task automatic calibrate_product_run(input bit with_pv, input int n_int, input int n_alpha, input int pv_keep);
        int limit;
        find_pv = with_pv; nint = 5'(n_int); alpha = 8'(n_alpha); pv_in = 2'(pv_keep);
        @(negedge clk_ref) start_product = 1;
        @(negedge clk_ref) start_product = 0;
        limit = 20 * ((1 << K_PRODUCT) + 100);
        cycles_taken = 1;
        while (!done_product && cycles_taken < limit) begin
            @(negedge clk_ref);
            cycles_taken++;
        end
        check(done_product, "product calibration ends within its count of cycles");
    endtask

    // COUNT ON RUN: one window of 2^8 cycles at the codes on the DCO
    task automatic count_small(output int count, output bit fail, output int cycles);
        @(negedge clk_ref) count_start_small = 1;
        @(negedge clk_ref) count_start_small = 0;
        cycles = 1;
        while (!count_done_small && cycles < 400) begin
            @(negedge clk_ref);
            cycles++;
            if (done_small || busy_small || search_small)
                check(0, "a count is no search");
        end
        check(count_done_small, "count ends within 400 cycles");
        count = count_value_small;
        fail = count_fail_small;
        @(negedge clk_ref);
        check(!count_done_small, "count done lasts one cycle");
    endtask

    // NEAREST BAND
    // Either neighbour passes when their distances from the target differ by
    // less than two counts, the resolution of the window.
    function automatic bit band_acceptable(input int pv, input int band, input real target_hz, input int k);
        real resolution, distance, nearest;
        int  best;
        resolution = 2.0 * FREF * D_SEARCH / (2.0 ** k);
        best = 0;
        for (int b = 1; b < 64; b++)
            if ($abs(dco_hz(pv, b, 32) - target_hz) < $abs(dco_hz(pv, best, 32) - target_hz)) best = b;
        nearest  = $abs(dco_hz(pv, best, 32) - target_hz);
        distance = $abs(dco_hz(pv, band, 32) - target_hz);
        return band == best || distance - nearest < resolution;
    endfunction

    function automatic real model_kdco_khz(input int pv, input int band);
        return (dco_hz(pv, band, 16) - dco_hz(pv, band, 48)) / 32.0 / 1.0e3;
    endfunction

    // fine codes a band at fine 16, against the band above (band 63 against 62)
    function automatic real model_band_step(input int pv, input int band);
        int other;
        other = band == 63 ? 62 : band + 1;
        return $abs(dco_hz(pv, band, 16) - dco_hz(pv, other, 16)) / 1.0e3 / model_kdco_khz(pv, band);
    endfunction

    initial begin
        static real speeds [6] = '{0.645, 0.9, 1.0, 1.1, 1.2, 1.6};
        static int  alphas [5] = '{-128, -37, 0, 64, 127};
        bit  upper_limited_seen, lower_limited_seen, not_first_fit_seen, not_last_fit_seen;
        int  first_fit, last_fit, windows_before;
        real target_hz, kdco_error, second, span_counts;
        int  expected, window_cycles, pv_keep, seed;

        seed = 17;
        void'($urandom(seed));
        rst_n = 0; start_small = 0; start_product = 0;
        find_pv = 0; nint = 20; alpha = 0; pv_in = 0;
        #10000 rst_n = 1;
        #7000;

        // NO DIVIDER EDGES
        // The divider is held at first, as after reset.
        calibrate_small(1, 20, 0, 0);
        check(error_small == 3, "error 3 with the divider held");
        divider_phase = 1234.5;
        divider_running = 1;

        // PV BY CENTRING
        // With two fitting settings the first is not always the best (tt, 1.1),
        // and the best is limited at 6.0 GHz at some speeds and at 4.0 GHz at others.
        upper_limited_seen = 0;
        lower_limited_seen = 0;
        not_first_fit_seen = 0;
        not_last_fit_seen  = 0;
        foreach (speeds[s]) begin
            speed = speeds[s];
            expected = best_pv();
            first_fit = -1;
            last_fit  = -1;
            for (int p = 0; p < 4; p++)
                if (merit(p) >= 1.0) begin
                    if (first_fit < 0) first_fit = p;
                    last_fit = p;
                end
            if (first_fit != expected) not_first_fit_seen = 1;
            if (last_fit != expected) not_last_fit_seen = 1;
            second = 0.0;
            for (int p = 0; p < 4; p++)
                if (p != expected && merit(p) > second) second = merit(p);
            check(merit(expected) > second * 1.02, "bench: best PV stands clear of the others");
            if (dco_hz(expected, 4, 32) / 6.0e9 < 4.0e9 / dco_hz(expected, 59, 32))
                upper_limited_seen = 1;
            else
                lower_limited_seen = 1;
            calibrate_small(1, 20, 64, 0);
            check(error_small == 0, $sformatf("no error at speed %.3f", speed));
            check(pv_small == expected, $sformatf("PV %0d, expected %0d at speed %.3f", pv_small, expected, speed));
            check(pv_search_small == expected, "chosen PV applied for the band search");
            target_hz = (20.0 + 64.0 / 256.0) * FREF;
            check(band_acceptable(pv_small, band_small, target_hz, K_SMALL),
                  $sformatf("band %0d nearest at speed %.3f", band_small, speed));
            check(fine_small == 32, "fine preset 32");
            $display("speed %.3f: PV %0d (merit %.3f, next %.3f), band %0d", speed, pv_small,
                     merit(pv_small), second, band_small);
        end
        check(upper_limited_seen && lower_limited_seen, "bench: best PV limited at either end");
        check(not_first_fit_seen && not_last_fit_seen, "bench: best PV neither always the first nor the last that fits");

        // NEAREST BAND AND KDCO OVER THE RANGE, PV KEPT
        speed = 1.0;
        pv_keep = best_pv();
        for (int n = 16; n <= 24; n++) begin
            foreach (alphas[a]) begin
                if (n == 24 && alphas[a] > 0) continue;
                if (n == 16 && alphas[a] < 0) continue;
                calibrate_small(0, n, alphas[a], pv_keep);
                target_hz = (n + alphas[a] / 256.0) * FREF;
                check(error_small == 0, "no error inside 4.0 to 6.0 GHz");
                check(pv_small == pv_keep, "kept PV reported");
                check(band_acceptable(pv_keep, band_small, target_hz, K_SMALL),
                      $sformatf("band %0d nearest to %.4f GHz", band_small, target_hz / 1.0e9));
                kdco_error = kdco_small - model_kdco_khz(pv_keep, band_small);
                check($abs(kdco_error) < 2.5 * FREF * D_SEARCH / (2.0 ** K_SMALL * 32.0) / 1.0e3,
                      $sformatf("kdco %0d kHz against %.1f", kdco_small, model_kdco_khz(pv_keep, band_small)));
                // one count either way in each of the three counts, against the 32 codes' span in counts
                span_counts = model_kdco_khz(pv_keep, band_small) * 1.0e3 * 32.0 * 2.0 ** K_SMALL / (FREF * D_SEARCH);
                check($abs(step_small - model_band_step(pv_keep, band_small))
                      < (32.0 + 2.0 * model_band_step(pv_keep, band_small)) / span_counts + 1.0,
                      $sformatf("band step %0d codes against %.2f", step_small, model_band_step(pv_keep, band_small)));
            end
        end

        // ERROR 1 AND 2: TARGET BEYOND EVERY BAND
        speed = 0.645;
        calibrate_small(0, 24, 0, 0);
        check(error_small == 1, "error 1 at 6.0 GHz on the slowest PV at ss");
        speed = 1.6;
        calibrate_small(0, 16, 0, 3);
        check(error_small == 2, "error 2 at 4.0 GHz on the fastest PV at ff");
        speed = 1.0;
        calibrate_small(0, 20, 0, pv_keep);
        check(error_small == 0, "error cleared by the next calibration");

        // ERROR 4: FINE BANK REVERSED
        fine_sign = -1.0;
        calibrate_small(0, 20, 0, pv_keep);
        check(error_small == 4 && kdco_small == 0, "error 4 with the fine bank reversed");
        fine_sign = 1.0;

        // ERROR 3: DIVIDER STOPS INSIDE A WINDOW, THEN RECOVERY
        divider_steady = 0;
        fork
            calibrate_small(1, 20, 0, 0);
            begin
                wait (dut_small.gate);
                #((1 << K_SMALL) * REF_PERIOD / 3);
                divider_running = 0;
            end
        join
        check(error_small == 3, "error 3 when the divider stops inside a window");
        #(20 * REF_PERIOD);
        divider_phase = 777.7;
        divider_running = 1;
        #(5 * REF_PERIOD);
        divider_steady = 1;
        calibrate_small(1, 20, 0, 0);
        check(error_small == 0 && pv_small == best_pv(), "calibration after the divider restarts");

        // DIVIDER RELEASED AFTER THE START
        // Released within the wait for arm, the first window must still be whole;
        // released later, the search stops with error 3.
        divider_running = 0;
        #(5 * REF_PERIOD);
        fork
            calibrate_small(0, 20, 0, pv_keep);
            begin
                repeat (12) @(posedge clk_ref);
                divider_phase = 333.3;
                divider_running = 1;
            end
        join
        check(error_small == 0 && band_acceptable(pv_keep, band_small, 20.0 * FREF, K_SMALL),
              "divider released 12 cycles after the start");
        divider_running = 0;
        #(5 * REF_PERIOD);
        fork
            calibrate_small(0, 20, 0, pv_keep);
            begin
                repeat (200) @(posedge clk_ref);
                divider_running = 1;
            end
        join
        check(error_small == 3, "error 3 with the divider released 200 cycles after the start");
        #(5 * REF_PERIOD);

        // START WHILE BUSY IS IGNORED
        find_pv = 0; nint = 18; alpha = 0; pv_in = 2'(pv_keep);
        @(negedge clk_ref) start_small = 1;
        @(negedge clk_ref) start_small = 0;
        repeat (50) @(negedge clk_ref);
        nint = 22;
        start_small = 1;
        @(negedge clk_ref) start_small = 0;
        wait (done_small);
        check(band_acceptable(pv_keep, band_small, 18.0 * FREF, K_SMALL), "second start ignored");

        // CROSSING
        // DIV at exactly the reference rate with coincident edges, sliding
        // slowly past it, far faster, and slower; every window is checked.
        begin
            static real periods [5] = '{4000.0, 4000.3, 3999.7, 761.3, 17013.0};
            foreach (periods[i]) begin
                divider_running = 0;
                #(3 * REF_PERIOD);
                @(posedge clk_ref);
                divider_phase = 0.0;
                forced_period = periods[i];
                divider_running = 1;
                windows_before = check_small.windows;
                calibrate_small(1, 20, 0, 0);
                check(check_small.windows >= windows_before + 8, $sformatf("PV windows counted, DIV period %.1f ps", periods[i]));
            end

            // a DIV whose every half period moves by up to 30 %
            divider_steady = 0;
            forced_period = 3190.0;
            jitter = 0.3;
            windows_before = check_small.windows;
            calibrate_small(1, 20, 0, 0);
            check(check_small.windows >= windows_before + 8, "PV windows counted with a jittered DIV");
            jitter = 0.0;
            divider_steady = 1;
            forced_period = 0.0;
        end

        // COUNT ON RUN
        // 2^8 cycles whatever the search's window, a divider held gives a failed count,
        // and an abort ends a search or a count with no done.
        begin
            static real periods [3] = '{3190.0, 1020.0, 12871.0};
            int count, cycles;
            bit fail;
            divider_steady = 0;
            foreach (periods[i]) begin
                forced_period = periods[i];
                #(3 * REF_PERIOD);
                count_small(count, fail, cycles);
                check(!fail && $abs(count - 256.0 * REF_PERIOD / periods[i]) < 1.0 && cycles > 256 && cycles < 256 + 48,
                      $sformatf("count at DIV period %.0f ps: %0d in %0d cycles, expected %.2f in 2^8",
                                periods[i], count, cycles, 256.0 * REF_PERIOD / periods[i]));
            end
            divider_running = 0;
            #(3 * REF_PERIOD);
            count_small(count, fail, cycles);
            check(fail, "count with the divider held fails");
            divider_running = 1;
            #(3 * REF_PERIOD);

            // abort inside a window of the search, then inside a count
            find_pv = 1; nint = 20; alpha = 0;
            @(negedge clk_ref) start_small = 1;
            @(negedge clk_ref) start_small = 0;
            repeat (700) @(negedge clk_ref);
            abort_small = 1;
            @(negedge clk_ref) abort_small = 0;
            check(!busy_small && !search_small && ft_search_small == 32 && !dut_small.gate, "abort ends the search at once");
            repeat (2 * (1 << K_SMALL)) begin
                @(negedge clk_ref);
                if (done_small || count_done_small) check(0, "no done after an abort");
            end
            @(negedge clk_ref) count_start_small = 1;
            @(negedge clk_ref) count_start_small = 0;
            repeat (100) @(negedge clk_ref);
            abort_small = 1;
            @(negedge clk_ref) abort_small = 0;
            repeat (400) begin
                @(negedge clk_ref);
                if (count_done_small) check(0, "no count done after an abort");
            end
            forced_period = 0.0;
            divider_steady = 1;
            calibrate_small(1, 20, 0, 0);
            check(error_small == 0 && pv_small == best_pv(), "calibration after the aborts");
        end

        // PRODUCT WINDOW, PV KEPT
        window_cycles = 1 << K_PRODUCT;
        divider_running = 0;
        product_running = 1;
        speed = 1.0;
        calibrate_product_kept(20, 16, best_pv());
        $display("product K = %0d, PV kept: band %0d, kdco %0d kHz, %0d cycles (%.3f ms)",
                 K_PRODUCT, band_product, kdco_product, cycles_taken, cycles_taken * REF_PERIOD * 1.0e-9);
        check(error_product == 0 && pv_product == best_pv(), "product, PV kept: no error");
        check(cycles_taken > 11 * window_cycles && cycles_taken < 11 * (window_cycles + 40),
              "product, PV kept: 11 windows, the band step's included");

        // PRODUCT WINDOW AT THREE SPREADS
        // A target per spread: 6.0 GHz at ss, 5.0625 GHz at tt, 4.0 GHz at ff.
        begin
            static real spreads [3] = '{0.645, 1.0, 1.6};
            static int  nints   [3] = '{24, 20, 16};
            static int  fracs   [3] = '{0, 16, 0};
            foreach (spreads[c]) begin
                speed = spreads[c];
                calibrate_product(nints[c], fracs[c]);
                target_hz = (nints[c] + fracs[c] / 256.0) * FREF;
                kdco_error = (kdco_product - model_kdco_khz(pv_product, band_product))
                             / model_kdco_khz(pv_product, band_product);
                $display("product K = %0d at speed %.3f: PV %0d, band %0d, kdco %0d kHz (model %.1f, %+.2f %%), band step %0d (model %.2f), %0d cycles (%.3f ms)",
                         K_PRODUCT, speed, pv_product, band_product, kdco_product,
                         model_kdco_khz(pv_product, band_product), 100.0 * kdco_error,
                         step_product, model_band_step(pv_product, band_product),
                         cycles_taken, cycles_taken * REF_PERIOD * 1.0e-9);
                check(error_product == 0, "product: no error");
                check(pv_product == best_pv(), "product: PV");
                check(band_acceptable(pv_product, band_product, target_hz, K_PRODUCT), "product: nearest band");
                check($abs(kdco_error) < 0.02, "product: kdco within 2 % of the model");
                check(cycles_taken > 19 * window_cycles && cycles_taken < 19 * (window_cycles + 40),
                      "product: 19 windows with PV");
                check($abs(step_product - model_band_step(pv_product, band_product)) <= 1.0,
                      $sformatf("product: band step %0d codes against %.2f", step_product,
                                model_band_step(pv_product, band_product)));
            end
        end

        $display("count windows checked: %0d (K = %0d), %0d (K = %0d)",
                 check_small.windows, K_SMALL, check_product.windows, K_PRODUCT);
        passed += check_small.passed + check_product.passed;
        failed += check_small.failed + check_product.failed;
        $display("bandsearch_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "bandsearch_tb failed");
        $finish;
    end

endmodule

// Checks each count the band search takes against the DIV edges inside its window.
module count_window_check #(
    parameter int K = 10
) (
    input logic            clk_ref,
    input logic            div_clk,
    input real             div_period,    // ps, while steady
    input bit              steady,        // DIV ran throughout at div_period
    input logic            gate,
    input logic            measure_done,
    input logic            measure_fail,
    input logic [K+2:0]    measure_count,
    input logic [K+2:0]    count_held
);

    localparam real REF_PERIOD = 4000.0;
    localparam int  CW         = K + 3;

    int      windows = 0;
    int      passed  = 0;
    int      failed  = 0;
    int      edges   = 0;
    realtime held_change;

    // An edge at the same time as the gate's own change sees the old gate
    // here, as the flops do.
    always @(posedge div_clk) if (gate) edges++;

    always @(posedge gate) edges = 0;

    always @(count_held) held_change = $realtime;

    always @(posedge clk_ref) begin
        if (measure_done && !measure_fail) begin
            int expected;
            expected = edges;
            windows++;
            if (measure_count == CW'(expected) && $realtime - held_change > 2.0 * REF_PERIOD)
                passed++;
            else begin
                failed++;
                $display("FAIL count window at %0t: count %0d, DIV edges %0d, held count changed %0t before",
                         $time, measure_count, expected, $realtime - held_change);
            end

            // a window of exactly 2^K reference periods
            if (steady) begin
                if ($abs(measure_count - (2.0 ** K) * REF_PERIOD / div_period) < 1.0)
                    passed++;
                else begin
                    failed++;
                    $display("FAIL count window at %0t: count %0d against %.2f from the DIV period",
                             $time, measure_count, (2.0 ** K) * REF_PERIOD / div_period);
                end
            end
        end
    end

endmodule
