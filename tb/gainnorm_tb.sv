// Unit bench of atc_gainnorm against real-valued quotients.
`timescale 1ps/1fs

module gainnorm_tb;

    localparam int KP_NUM       = 142000;
    localparam int KI_NUM       = 23000;
    localparam int SMALL_KP_NUM = 1000;
    localparam int SMALL_KI_NUM = 10;

    logic        clk_ref = 0;
    logic        rst_n;
    logic        start, start_small;
    logic [15:0] kdco;
    logic        busy, done, error;
    logic [7:0]  kp, ki;
    logic        busy_small, done_small, error_small;
    logic [7:0]  kp_small, ki_small;

    int passed = 0;
    int failed = 0;
    int latency;

    always #2000 clk_ref = ~clk_ref;

    atc_gainnorm dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .kdco(kdco),
        .busy(busy), .done(done), .kp(kp), .ki(ki), .error(error)
    );

    atc_gainnorm #(.KP_NUM(SMALL_KP_NUM), .KI_NUM(SMALL_KI_NUM)) dut_small (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start_small), .kdco(kdco),
        .busy(busy_small), .done(done_small), .kp(kp_small), .ki(ki_small), .error(error_small)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: kdco=%0d kp=%0d ki=%0d error=%b",
                     what, $time, kdco, kp, ki, error);
        end
    endtask

    // round half up, saturated at 255; bad when beyond 255 or zero
    function automatic int expected_gain(input int numerator, input int divisor);
        int q;
        q = int'($floor(real'(numerator) / divisor + 0.5));
        return q > 255 ? 255 : q;
    endfunction

    function automatic bit expected_bad(input int numerator, input int divisor);
        int q;
        q = int'($floor(real'(numerator) / divisor + 0.5));
        return q > 255 || q == 0;
    endfunction

    task automatic normalise(input int value);
        kdco = 16'(value);
        @(negedge clk_ref) start = 1;
        @(negedge clk_ref) start = 0;
        latency = 1;
        while (!done && latency < 100) begin
            @(negedge clk_ref);
            latency++;
        end
        check(done, "done within 100 cycles");
        check(!busy, "not busy with done");
        @(negedge clk_ref);
        check(!done, "done lasts one cycle");
    endtask

    task automatic normalise_small(input int value);
        kdco = 16'(value);
        @(negedge clk_ref) start_small = 1;
        @(negedge clk_ref) start_small = 0;
        wait (done_small);
        @(negedge clk_ref);
    endtask

    task automatic check_gains(input int value);
        check(kp == 8'(expected_gain(KP_NUM, value)), $sformatf("kp %0d for kdco %0d", kp, value));
        check(ki == 8'(expected_gain(KI_NUM, value)), $sformatf("ki %0d for kdco %0d", ki, value));
        check(error == (expected_bad(KP_NUM, value) || expected_bad(KI_NUM, value)),
              $sformatf("error %b for kdco %0d", error, value));
    endtask

    initial begin
        int value, seed;

        rst_n = 0; start = 0; start_small = 0; kdco = 0;
        #9000 rst_n = 1;
        @(negedge clk_ref);
        check(kp == 0 && ki == 0 && !busy && !done && !error, "reset values");

        // KNOWN POINTS
        // 2.0 MHz: 142000 / 2000 = 71, 23000 / 2000 = 11.5 rounds up to 12
        normalise(2000);
        check(kp == 71 && ki == 12 && !error, "kdco 2000 kHz gives kp 71, ki 12");
        $display("latency %0d cycles from start to done", latency);

        // 1.0 MHz: 142 and 23
        normalise(1000);
        check(kp == 142 && ki == 23 && !error, "kdco 1000 kHz gives kp 142, ki 23");

        // largest kp: 142000 / 556 = 255.40, and 555 rounds to 256
        normalise(556);
        check(kp == 255 && ki == 41 && !error, "kdco 556 kHz, kp 255 unsaturated");
        normalise(555);
        check(kp == 255 && ki == 41 && error, "kdco 555 kHz saturates kp");

        // SATURATION AND ZERO
        normalise(1);
        check(kp == 255 && ki == 255 && error, "kdco 1 kHz saturates both");
        normalise(0);
        check(kp == 255 && ki == 255 && error, "kdco 0 is an error");
        normalise(2000);
        check(!error, "error cleared by the next result");
        normalise(65535);
        check(kp == 2 && ki == 0 && error, "kdco 65535 kHz gives kp 2 and ki 0, an error");

        // SWEEP
        for (value = 1; value < 3000; value++) begin
            normalise(value);
            check_gains(value);
        end
        seed = 11;
        void'($urandom(seed));
        for (int n = 0; n < 2000; n++) begin
            value = int'($urandom_range(65535, 3000));
            normalise(value);
            check_gains(value);
        end

        // SMALL NUMERATORS: TIES ROUND UP, A ZERO GAIN IS AN ERROR
        normalise_small(80);
        check(kp_small == 13 && ki_small == 0 && error_small, "1000 / 80 = 12.5 gives 13, 10 / 80 gives 0 and error");
        normalise_small(400);
        check(kp_small == 3 && error_small, "1000 / 400 = 2.5 gives 3");
        normalise_small(20);
        check(kp_small == 50 && ki_small == 1 && !error_small, "1000 / 20 and 10 / 20 = 0.5 gives 1");

        // START WHILE BUSY IS IGNORED
        kdco = 16'd2000;
        @(negedge clk_ref) start = 1;
        @(negedge clk_ref) start = 0;
        repeat (5) @(negedge clk_ref);
        kdco = 16'd1000;
        start = 1;
        @(negedge clk_ref) start = 0;
        wait (done);
        @(negedge clk_ref);
        check(kp == 71 && ki == 12, "second start and a kdco change while busy ignored");

        // RESET
        rst_n = 0;
        #10;
        check(kp == 0 && ki == 0 && !busy && !done && !error, "reset clears the gains");

        $display("gainnorm_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "gainnorm_tb failed");
        $finish;
    end

endmodule
