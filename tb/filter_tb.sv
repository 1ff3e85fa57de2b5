// Unit bench of atc_filter and atc_qnc against a real-valued model of the PI filter and the fine code's ΔΣ.
`timescale 1ps/1fs

module filter_tb;

    localparam real PHASE_MAX = (2.0 ** 23 - 1.0) / 256.0;
    localparam real PHASE_MIN = -(2.0 ** 23) / 256.0;
    localparam real INTEG_LIMIT = 128.0;
    localparam int  FINE_FRAC = 8;   // fraction bits the fine code's ΔΣ keeps
    localparam real FINE_STEP = 1.0 / 2.0 ** FINE_FRAC;

    logic               clk_ref = 0;
    logic               rst_n;
    logic               run;
    logic               end_code, hold;
    logic               qnc_en;
    logic signed [2:0]  y, e_hat;
    logic signed [7:0]  alpha;
    logic        [7:0]  kp, ki;
    logic        [6:0]  fine_preset;
    logic        [5:0]  band_preset;
    logic               load;
    logic               recentre_enable, reload_enable;
    logic        [6:0]  band_step;
    logic        [6:0]  fine_base;
    logic signed [8:0]  integ_code, recentre_code;
    logic signed [23:0] phase_qnc;
    logic               recentre;
    logic signed [3:0]  qnc;
    logic        [63:0] ft;
    logic        [5:0]  cb;
    logic        [6:0]  code;
    logic               clamp, rail;

    int passed = 0;
    int failed = 0;

    // model state
    real phase_model, integ_model, e_prev_model;
    real level_model, error_model;   // PI output at FINE_FRAC bits, ΔΣ error
    real mean_model;                 // the integrator's one-pole mean
    int  code_model, base_model, band_model;
    bit  clamp_model, rail_model, recentre_model;

    always #2000 clk_ref = ~clk_ref;

    atc_qnc qnc_differentiator (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run && !hold && !end_code), .hold(hold), .qnc_en(qnc_en),
        .e_hat(e_hat), .correction(qnc)
    );

    atc_filter dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .end_code(end_code), .hold(hold),
        .y(y), .alpha(alpha), .qnc(qnc),
        .kp(kp), .ki(ki), .fine_preset(fine_preset), .band_preset(band_preset),
        .load(load), .recentre_enable(recentre_enable), .reload_enable(reload_enable), .band_step(band_step),
        .ft(ft), .cb(cb), .code(code), .clamp(clamp), .rail(rail), .fine_base(fine_base),
        .integ_code(integ_code), .phase_qnc(phase_qnc), .recentre(recentre),
        .recentre_code(recentre_code)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: code=%0d model=%0d clamp=%b phase=%0d/256 model=%f",
                     what, $time, code, code_model, clamp, dut.phase, phase_model);
        end
    endtask

    function automatic real limit(input real value, input real low, input real high);
        return value > high ? high : value < low ? low : value;
    endfunction

    // One reference edge of the model: the same sums in real numbers.
    // Re-centring moves the integrator's whole LSBs into the preset, less a band step.
    // An end code holds the phase and the integrator; hold clears the phase and keeps the
    // integrator, band and preset.
    // The PI output is rounded to FINE_FRAC bits and leaves through the ΔΣ: the code is
    // the rounded sum of the output and the last error, and the error what rounding left.
    task automatic model_edge();
        real p, u, q, shaped, moved;
        int  wanted, whole, level;
        bit  was_recentre, measuring, active;
        was_recentre   = recentre_model;
        recentre_model = 0;
        measuring      = run && !hold && !end_code;
        active         = run || hold;
        p              = 0.0;
        if (hold) begin
            phase_model  = 0.0;
            e_prev_model = e_hat / 4.0;
        end else if (measuring) begin
            phase_model  = limit(phase_model + y + alpha / 256.0, PHASE_MIN, PHASE_MAX);
            q            = qnc_en ? (e_prev_model - e_hat / 4.0) : 0.0;
            e_prev_model = e_hat / 4.0;
            p            = limit(phase_model + q, PHASE_MIN, PHASE_MAX);
        end else if (run)
            p = phase_model;
        if (active && !load) begin
            if (measuring)
                integ_model = limit(integ_model + ki / 64.0 * p, -INTEG_LIMIT, INTEG_LIMIT);
            whole        = int'($floor(integ_model + 0.5));
            level        = base_model - whole;
            if (run && !hold && recentre_enable && !was_recentre && band_step != 0) begin
                if (level > 60 && band_model != 63 && level - band_step >= 4) begin
                    recentre_model = 1;
                    band_model++;
                    base_model = level - band_step;
                    integ_model -= whole;
                end else if (level < 4 && band_model != 0 && level + band_step <= 60) begin
                    recentre_model = 1;
                    band_model--;
                    base_model = level + band_step;
                    integ_model -= whole;
                end
            end
            moved        = recentre_model ? mean_model - whole : mean_model;
            mean_model   = limit(moved + $floor((integ_model - moved) * 16384.0) / 262144.0,
                                 -INTEG_LIMIT, INTEG_LIMIT);
            u            = kp / 8.0 * p + integ_model;
            level_model  = $floor((base_model - u) / FINE_STEP + 0.5) * FINE_STEP;
            shaped       = level_model + error_model;
            wanted       = int'($floor(shaped + 0.5));
            error_model  = shaped - wanted;
        end else begin
            if (!active) phase_model = 0.0;
            integ_model = 0.0;
            mean_model  = 0.0;
            error_model = 0.0;
            level_model = fine_preset;
            wanted      = fine_preset;
            base_model  = fine_preset;
            band_model  = band_preset;
        end
        clamp_model = level_model < 0.0 || level_model > 64.0;
        rail_model  = level_model <= 0.0 || level_model >= 64.0;
        code_model  = wanted < 0 ? 0 : wanted > 64 ? 64 : wanted;
    endtask

    // Inputs change away from the edge, as the latches do.
    task automatic edge_and_check(input string what);
        @(posedge clk_ref);
        model_edge();
        #100;
        check(code == code_model && clamp == clamp_model && rail == rail_model, what);
        check(dut.shape_error == int'(error_model / FINE_STEP), {what, ", ΔΣ error"});
        check(integ_code == -int'($floor(mean_model + 0.5)), {what, ", integrator mean"});
        check(cb == band_model && fine_base == base_model && recentre == recentre_model, {what, ", band and preset"});
        check(ft == 64'((65'(1) << code) - 1), {what, ", thermometer"});
        @(negedge clk_ref);
    endtask

    // FINE CODE AT A FIXED PI OUTPUT
    // From a stop, the phase is steered to target/256 cycles in whole edges and then held
    // with y = alpha = 0 and ki = 0, so the PI output stays at preset - kp/8 * target/256.
    // Over the hold the code must stay on the two codes around the output, its running sum
    // within one code of the output's, and its mean within 2^-FINE_FRAC of the output.
    task automatic hold_output(input int preset, input int gain, input int target, input int edges);
        real    output_level, mean, worst;
        longint total;
        int     remaining, lowest, highest, visited;
        logic [64:0] seen;
        bit     top_without_rail, bottom_without_rail;

        run = 0; qnc_en = 0; load = 0; alpha = 0; y = 0; kp = 8'(gain); ki = 0;
        fine_preset = 7'(preset);
        edge_and_check("stop before a fixed output");
        check(dut.shape_error == 0, "stop clears the ΔΣ error");
        run = 1;
        remaining = target;
        while (remaining != 0) begin
            if (remaining >= 384 || remaining <= -384) begin
                y = remaining > 0 ? 3'sd1 : -3'sd1;
                if (remaining >= 640 || remaining <= -640) y = remaining > 0 ? 3'sd2 : -3'sd2;
                alpha = 0;
                remaining -= int'(y) * 256;
            end else if (remaining > 127 || remaining < -128) begin
                y = remaining > 0 ? 3'sd1 : -3'sd1;
                alpha = 8'(remaining - int'(y) * 256);
                remaining = 0;
            end else begin
                y = 0;
                alpha = 8'(remaining);
                remaining = 0;
            end
            edge_and_check("steering to a fixed output");
        end
        y = 0; alpha = 0;

        output_level = preset - gain / 8.0 * target / 256.0;
        total = 0; lowest = 64; highest = 0; worst = 0.0; seen = '0;
        top_without_rail = 0; bottom_without_rail = 0;
        for (int n = 1; n <= edges; n++) begin
            edge_and_check($sformatf("fixed output %f", output_level));
            total += code;
            lowest  = code < lowest ? code : lowest;
            highest = code > highest ? code : highest;
            seen[code] = 1'b1;
            if (code == 64 && !rail) top_without_rail = 1;
            if (code == 0 && !rail) bottom_without_rail = 1;
            if (output_level > 0.0 && output_level < 64.0)
                check(code == int'($floor(output_level)) || code == int'($ceil(output_level)),
                      "code on one of the two codes around the output");
            if ($abs(total - n * level_model) > worst) worst = $abs(total - n * level_model);
        end
        mean = real'(total) / edges;
        visited = $countones(seen);
        check(worst < 1.0, "running sum within one code of the output's");
        check($abs(mean - output_level) <= FINE_STEP, "mean code within 2^-FINE_FRAC of the PI output");
        if (output_level > 0.0 && output_level < 64.0)
            check(!clamp && !rail, "no clamp or rail inside the bank");
        if (output_level > 63.0 && output_level < 64.0)
            check(top_without_rail, "the shaped code touches 64 with the rail low");
        if (output_level > 0.0 && output_level < 1.0)
            check(bottom_without_rail, "the shaped code touches 0 with the rail low");
        $display("fixed PI output %9.5f: mean code %9.5f, error %+.2e LSB, codes %0d..%0d (%0d), running sum within %.3f",
                 output_level, mean, mean - output_level, lowest, highest, visited, worst);
    endtask

    initial begin
        int seed, target;
        longint phase_before;

        rst_n = 0; run = 0; end_code = 0; hold = 0; qnc_en = 0; load = 0; recentre_enable = 0; reload_enable = 0; band_step = 0;
        base_model = 0; band_model = 0; recentre_model = 0;
        y = 0; e_hat = 0; alpha = 0;
        kp = 8'd96;   // 12 LSB per cycle
        ki = 8'd26;   // 0.40625
        fine_preset = 7'd32;
        band_preset = 6'd41;
        phase_model = 0; integ_model = 0; e_prev_model = 0; level_model = 0; error_model = 0; mean_model = 0;
        #9000 rst_n = 1;
        @(negedge clk_ref);

        // STOPPED: PRESETS
        edge_and_check("preset while stopped");
        check(code == 32 && cb == 41 && !clamp, "codes at presets");
        fine_preset = 7'd100;
        edge_and_check("preset above the bank");
        check(code == 64 && clamp, "preset 100 clamps to 64");
        fine_preset = 7'd32;
        edge_and_check("preset back");

        // SIGN: A POSITIVE PHASE LOWERS THE CODE
        // One edge with y = 1: p = 1, integ = 0.40625, u = 12.40625, code = 32 - 12.
        run = 1; y = 1;
        edge_and_check("first edge, y = 1");
        check(code == 20, "code 20 after one cycle of phase");
        for (int n = 0; n < 10; n++) edge_and_check("positive phase");
        check(code == 0 && clamp, "positive phase clamps at 0");

        // and a negative one raises it
        run = 0;
        edge_and_check("stop");
        run = 1; y = -1;
        edge_and_check("first edge, y = -1");
        check(code == 44, "code 44 after one cycle of negative phase");
        for (int n = 0; n < 10; n++) edge_and_check("negative phase");
        check(code == 64 && clamp, "negative phase clamps at 64");

        // RANDOM, BIT EXACT
        // y is steered to keep the phase within a few cycles, so that the code
        // spends most of the run inside the bank.
        run = 0;
        edge_and_check("stop");
        seed = 5;
        void'($urandom(seed));
        run = 1;
        qnc_en = 1;
        for (int n = 0; n < 4000; n++) begin
            load = 0;
            if (n % 500 == 0) begin
                kp = 8'($urandom_range(200, 40));
                ki = 8'($urandom_range(60, 1));
                alpha = 8'($urandom_range(255, 0));
                fine_preset = 7'($urandom_range(64, 0));
                qnc_en = n % 1000 != 500;
                load = n != 0;
            end
            target = -int'($floor(phase_model + alpha / 256.0 + 0.5)) + int'($urandom_range(2, 0)) - 1;
            y = target > 2 ? 3'sd2 : target < -2 ? -3'sd2 : 3'(target);
            e_hat = 3'(int'($urandom_range(3, 0)) - 1);
            edge_and_check($sformatf("random n = %0d", n));
        end

        // PHASE SATURATES, NEVER WRAPS
        load = 0;
        y = 2; alpha = 8'sd127; kp = 8'd96; ki = 8'd26; fine_preset = 7'd32;
        phase_before = dut.phase;
        for (int n = 0; n < 14000; n++) begin
            edge_and_check("saturating");
            check(dut.phase >= phase_before, "phase never falls while driven up");
            phase_before = dut.phase;
        end
        check(dut.phase == 24'sh7fffff, "phase held at its maximum");
        check(code == 0 && clamp, "code held at 0");
        y = -2; alpha = -8'sd128;
        edge_and_check("leaving saturation");
        check(dut.phase == 24'sh7fffff - 24'sd640, "phase falls from its maximum");

        // RE-CENTRING
        // The phase is held near -3 cycles, so the integrator drives the code up by about
        // 1.5 LSB a period, then near +3 to bring it down. The model predicts every step.
        run = 0; alpha = 0; qnc_en = 0; kp = 8'd16; ki = 8'd32;
        fine_preset = 7'd32; band_preset = 6'd30; band_step = 7'd20; recentre_enable = 1;
        edge_and_check("stop before re-centring");
        run = 1;
        begin
            int steps_up, steps_down, band_before, target_phase;
            steps_up = 0; steps_down = 0;
            for (int n = 0; n < 400; n++) begin
                target_phase = n < 200 ? -3 : 3;
                target = target_phase - int'($floor(phase_model + 0.5));
                y = target > 2 ? 3'sd2 : target < -2 ? -3'sd2 : 3'(target);
                band_before = cb;
                recentre_enable = n < 350;
                edge_and_check($sformatf("re-centring n = %0d", n));
                if (cb == band_before + 1) begin
                    steps_up++;
                    check(recentre && recentre_code > 0, "step up moves a positive integrator code into the preset");
                end
                if (cb == band_before - 1) begin
                    steps_down++;
                    check(recentre && recentre_code < 0, "step down moves a negative integrator code into the preset");
                end
                if (n >= 351) check(cb == band_before, "no band step while re-centring is off");
                check(!recentre || code > 0 && code < 64, "code inside the bank after a band step");
            end
            $display("re-centring: %0d steps up, %0d down, band %0d", steps_up, steps_down, cb);
            check(steps_up >= 5 && steps_down >= 5, "band steps both ways");
        end
        run = 0; recentre_enable = 0; band_step = 0;
        edge_and_check("stop after re-centring");

        // FINE CODE ΔΣ
        // Named PI outputs: whole, quarter, half and three quarter codes, 1/256 above a code,
        // a fraction finer than FINE_FRAC bits (kp = 1), and a quarter from either rail.
        band_preset = 6'd30;
        hold_output(32,   8,    0, 4096);
        hold_output(32,   8,  -64, 4096);
        hold_output(32,   8, -128, 4096);
        hold_output(32,   8, -192, 4096);
        hold_output(32,   8,  179, 4096);
        hold_output(32,   8,   -1, 4096);
        hold_output(32,   1,  259, 4096);
        hold_output(60,   8, -960, 4096);
        hold_output(4,    8,  960, 4096);

        // a load clears the ΔΣ error with the integrator
        hold_output(32, 8, -64, 4097);
        check(dut.shape_error != 0, "ΔΣ error standing before the load");
        load = 1; fine_preset = 7'd40;
        edge_and_check("load during a fixed output");
        check(dut.shape_error == 0 && code == 40, "load clears the ΔΣ error and takes the preset");
        load = 0;

        // RAMP
        // ki = 64 and a phase of -1/256 cycle raise the PI output by 1/256 code an edge from
        // 0 to beyond 64. Every code must appear, in order and one step at a time.
        run = 0; kp = 0; ki = 8'd64; y = 0; alpha = 0; qnc_en = 0; fine_preset = 7'd0;
        edge_and_check("stop before the ramp");
        run = 1; alpha = -8'sd1;
        edge_and_check("ramp start");
        alpha = 0;
        begin
            logic [64:0] ramp_seen;
            int previous, jumps;
            previous = code; jumps = 0; ramp_seen = '0;
            for (int n = 0; n < 64 * 256 + 256; n++) begin
                edge_and_check("ramp");
                ramp_seen[code] = 1'b1;
                if (int'(code) > previous + 1 || int'(code) < previous - 1) jumps++;
                if (level_model > 0.0 && level_model < 64.0)
                    check(code == int'($floor(level_model)) || code == int'($ceil(level_model)),
                          "ramp code on one of the two codes around the output");
                previous = code;
            end
            check($countones(ramp_seen) == 65, "the ramp passes through every code 0..64");
            check(jumps == 0, "the ramp code moves one code at a time");
            check(clamp && rail && code == 64, "the ramp ends clamped at the upper rail");
            $display("ramp: %0d of 65 codes visited, %0d jumps", $countones(ramp_seen), jumps);
        end

        // RESTART FROM A RAIL
        // The restart takes the side from the PI output's rail and clears the ΔΣ error with
        // the integrator. The model has no restart, so this edge is checked by hand.
        band_step = 7'd20; reload_enable = 1;
        begin
            int band_before;
            band_before = cb;
            @(posedge clk_ref);
            #100;
            check(cb == band_before + 1 && recentre && recentre_code == 20, "restart steps the band up");
            check(code == fine_base && dut.integ == 0 && dut.shape_error == 0,
                  "restart clears the integrator and the ΔΣ error");
            @(negedge clk_ref);
        end
        reload_enable = 0; band_step = 0; run = 0;
        edge_and_check("stop after the restart");

        // END CODES AND THE FDC RESTART, BIT EXACT
        // Random samples with end codes one period in five and a restart (hold, with run
        // low after its first edge) every 300 periods; re-centring enabled throughout.
        run = 0; kp = 8'd96; ki = 8'd26; qnc_en = 1; fine_preset = 7'd32; band_preset = 6'd30;
        band_step = 7'd20; recentre_enable = 1;
        edge_and_check("stop before end codes");
        run = 1;
        begin
            int held_integ, held_band, held_base;
            for (int n = 0; n < 3000; n++) begin
                int phase_step;
                end_code = $urandom_range(4, 0) == 0;
                hold = n % 300 >= 280;
                run = !(n % 300 >= 282);
                alpha = 8'sd40;
                target = -int'($floor(phase_model + 0.5)) + int'($urandom_range(2, 0)) - 1;
                y = target > 2 ? 3'sd2 : target < -2 ? -3'sd2 : 3'(target);
                e_hat = 3'(int'($urandom_range(3, 0)) - 1);
                held_integ = dut.integ; held_band = cb; held_base = fine_base;
                phase_step = dut.phase;
                edge_and_check($sformatf("end codes and restarts n = %0d", n));
                if (end_code && !hold)
                    check(dut.phase == phase_step && dut.integ == held_integ, "an end code holds phase and integrator");
                if (hold)
                    check(dut.phase == 0 && dut.integ == held_integ && cb == held_band && fine_base == held_base,
                          "a restart clears the phase and keeps integrator, band and preset");
            end
        end
        end_code = 0; hold = 0; run = 0; recentre_enable = 0; band_step = 0;
        edge_and_check("stop after end codes");

        $display("filter_tb: re-centring reads the integrator, the drift term and the write-back its mean (integ_code)");
        $display("filter_tb: the clamp, the restart and the lock detector's rail read the PI output, not the shaped code");

        // RESET
        rst_n = 0;
        #10;
        check(code == 0 && ft == 0 && cb == 0 && !clamp, "reset clears the codes");

        $display("filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "filter_tb failed");
        $finish;
    end

endmodule
