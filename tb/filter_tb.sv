// Unit bench of atc_filter and atc_qnc against a real-valued model of the PI filter.
`timescale 1ps/1fs

module filter_tb;

    localparam real PHASE_MAX = (2.0 ** 23 - 1.0) / 256.0;
    localparam real PHASE_MIN = -(2.0 ** 23) / 256.0;
    localparam real INTEG_LIMIT = 128.0;

    logic               clk_ref = 0;
    logic               rst_n;
    logic               run;
    logic               qnc_en;
    logic signed [2:0]  y, e_hat;
    logic signed [7:0]  alpha;
    logic        [7:0]  kp, ki;
    logic        [6:0]  fine_preset;
    logic        [5:0]  band_preset;
    logic               load;
    logic               recentre_enable;
    logic        [6:0]  band_step;
    logic        [6:0]  fine_base;
    logic signed [8:0]  integ_code, recentre_code;
    logic signed [23:0] phase_qnc;
    logic               recentre;
    logic signed [3:0]  qnc;
    logic        [63:0] ft;
    logic        [5:0]  cb;
    logic        [6:0]  code;
    logic               clamp;

    int passed = 0;
    int failed = 0;

    // model state
    real phase_model, integ_model, e_prev_model;
    int  code_model, base_model, band_model;
    bit  clamp_model, recentre_model;

    always #2000 clk_ref = ~clk_ref;

    atc_qnc qnc_differentiator (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .qnc_en(qnc_en),
        .e_hat(e_hat), .correction(qnc)
    );

    atc_filter dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .run(run), .y(y), .alpha(alpha), .qnc(qnc),
        .kp(kp), .ki(ki), .fine_preset(fine_preset), .band_preset(band_preset),
        .load(load), .recentre_enable(recentre_enable), .reload_enable(1'b0), .band_step(band_step),
        .ft(ft), .cb(cb), .code(code), .clamp(clamp), .fine_base(fine_base),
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
    task automatic model_edge();
        real p, u, q;
        int  wanted, whole, level;
        bit  was_recentre;
        was_recentre   = recentre_model;
        recentre_model = 0;
        if (run) begin
            phase_model  = limit(phase_model + y + alpha / 256.0, PHASE_MIN, PHASE_MAX);
            q            = qnc_en ? (e_prev_model - e_hat / 4.0) : 0.0;
            e_prev_model = e_hat / 4.0;
            p            = limit(phase_model + q, PHASE_MIN, PHASE_MAX);
        end
        if (run && !load) begin
            integ_model  = limit(integ_model + ki / 64.0 * p, -INTEG_LIMIT, INTEG_LIMIT);
            whole        = int'($floor(integ_model + 0.5));
            level        = base_model - whole;
            if (recentre_enable && !was_recentre && band_step != 0) begin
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
            u            = kp / 8.0 * p + integ_model;
            wanted       = base_model - int'($floor(u + 0.5));
        end else begin
            if (!run) phase_model = 0.0;
            integ_model = 0.0;
            wanted      = fine_preset;
            base_model  = fine_preset;
            band_model  = band_preset;
        end
        clamp_model = wanted < 0 || wanted > 64;
        code_model  = wanted < 0 ? 0 : wanted > 64 ? 64 : wanted;
    endtask

    // Inputs change away from the edge, as the latches do.
    task automatic edge_and_check(input string what);
        @(posedge clk_ref);
        model_edge();
        #100;
        check(code == code_model && clamp == clamp_model, what);
        check(cb == band_model && fine_base == base_model && recentre == recentre_model, {what, ", band and preset"});
        check(ft == 64'((65'(1) << code) - 1), {what, ", thermometer"});
        @(negedge clk_ref);
    endtask

    initial begin
        int seed, target;
        longint phase_before;

        rst_n = 0; run = 0; qnc_en = 0; load = 0; recentre_enable = 0; band_step = 0;
        base_model = 0; band_model = 0; recentre_model = 0;
        y = 0; e_hat = 0; alpha = 0;
        kp = 8'd96;   // 12 LSB per cycle
        ki = 8'd26;   // 0.40625
        fine_preset = 7'd32;
        band_preset = 6'd41;
        phase_model = 0; integ_model = 0; e_prev_model = 0;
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

        // RESET
        rst_n = 0;
        #10;
        check(code == 0 && ft == 0 && cb == 0 && !clamp, "reset clears the codes");

        $display("filter_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "filter_tb failed");
        $finish;
    end

endmodule
