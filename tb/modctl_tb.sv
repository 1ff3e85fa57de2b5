// Unit bench of atc_modctl: tail = 9 - (2 y[n] - y[n-1]) with registers on the load strobe.
`timescale 1ps/1fs

module modctl_tb;

    logic        [18:0] therm;
    logic               div_ld;
    logic               div_clk;
    logic               div_rst_n;
    logic        [4:0]  nint;
    logic signed [7:0]  alpha;
    logic        [4:0]  count;
    logic signed [2:0]  y, e_hat;
    logic        [4:0]  base, nint_q;
    logic        [3:0]  tail;
    logic signed [7:0]  alpha_q, alpha_sample;

    int passed = 0;
    int failed = 0;

    atc_decode decode (.therm(therm), .count(count), .y(y), .e_hat(e_hat));

    atc_modctl dut (
        .div_ld(div_ld), .div_clk(div_clk), .div_rst_n(div_rst_n), .y(y), .nint(nint), .alpha(alpha),
        .hop_toggle(1'b0), .nint_hop(5'd0), .alpha_hop(8'sd0), .base(base), .tail(tail), .nint_q(nint_q), .alpha_q(alpha_q),
        .alpha_sample(alpha_sample)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s: y=%0d tail=%0d base=%0d nint_q=%0d alpha_q=%0d",
                     what, y, tail, base, nint_q, alpha_q);
        end
    endtask

    // therm for a given y, at one of its four levels
    function automatic logic [18:0] therm_for(input int y_value, input int sub);
        int c = 4 * (y_value + 2) + sub;
        return 19'((1 << c) - 1);
    endfunction

    // One divider period from the base count's end: LD, then DIV after the tail.
    task automatic strobe();
        #200 div_ld = 1'b1;
        #300 div_ld = 1'b0;
        #200 div_clk = 1'b1;
        #300 div_clk = 1'b0;
        #200;
    endtask

    initial begin
        int y_prev_model, y_now, expected;
        int seed;
        logic [4:0] nint_old;
        seed = 17;
        void'($urandom(seed));

        div_ld = 0;
        div_clk = 0;
        div_rst_n = 0;
        nint = 5'd20;
        alpha = 8'sd64;
        therm = therm_for(0, 1);

        // HELD IN RESET
        #1000;
        check(tail == 9, "first tail while held");
        check(base == 11 && nint_q == 20, "base from live Nint while held");
        nint = 5'd24;
        #10;
        check(base == 15, "base follows Nint while held");
        therm = therm_for(-2, 0);
        #10;
        check(tail == 9, "first tail whatever the latches");

        // FIRST PERIOD AFTER RELEASE
        div_rst_n = 1;
        #500;
        check(tail == 9, "first tail in the first period");
        strobe();
        check(nint_q == 24 && base == 15 && alpha_q == 64, "registers loaded at the first strobe");
        // y[n-1] = 0 after the first strobe, whatever the latches held
        for (int v = -2; v <= 2; v++) begin
            therm = therm_for(v, 2);
            #10;
            check(tail == 9 - 2 * v, $sformatf("tail with y[n-1] = 0, y = %0d", v));
        end

        // RANDOM SEQUENCE
        // Between strobes the tail follows the latches with no clock; at each
        // strobe y[n-1] takes the y then present.
        y_prev_model = 0;
        for (int n = 0; n < 400; n++) begin
            y_now = int'($urandom_range(4, 0)) - 2;
            therm = therm_for(y_now, n % 4);
            #50;
            expected = 9 - (2 * y_now - y_prev_model);
            check(tail == expected, $sformatf("tail at n = %0d", n));
            check(tail >= 3 && tail <= 15, "tail range");
            if (n % 37 == 5) begin
                nint_old = nint_q;
                nint = 5'(16 + n % 9);
                alpha = 8'($urandom_range(255, 0));
                #10;
                check(nint_q == nint_old && base == nint_old - 5'd9, "Nint held until the strobe");
            end
            strobe();
            check(nint_q == nint && alpha_q == alpha && base == nint - 5'd9, "registers at the strobe");
            y_prev_model = y_now;
        end

        // ALPHA PAIRED WITH THE SAMPLE
        // alpha loaded at one strobe reaches the filter two divider edges later
        alpha = -8'sd100;
        #10;
        check(alpha_sample != -8'sd100, "alpha_sample holds before the strobe");
        strobe();
        check(alpha_q == -8'sd100 && alpha_sample != -8'sd100, "alpha_sample holds one period");
        alpha = 8'sd3;
        strobe();
        check(alpha_sample == -8'sd100, "alpha_sample two divider edges after the strobe");
        strobe();
        check(alpha_sample == 8'sd3, "alpha_sample follows a period later");

        // BOTH ENDS OF THE RANGE
        therm = therm_for(-2, 0);
        strobe();
        therm = therm_for(2, 3);
        #10;
        check(tail == 3, "tail 3 at y = 2 after y = -2");
        strobe();
        therm = therm_for(-2, 0);
        #10;
        check(tail == 15, "tail 15 at y = -2 after y = 2");

        // RESET AGAIN CLEARS y[n-1] AND FORCES THE FIRST TAIL
        div_rst_n = 0;
        alpha = 8'sd77;
        #10;
        check(tail == 9, "first tail after a second reset");
        check(alpha_sample == 8'sd77, "alpha from the port while held");
        div_rst_n = 1;
        strobe();
        check(alpha_sample == 8'sd77, "alpha from the port at the first sample");
        alpha = 8'sd90;
        #10;
        therm = therm_for(1, 0);
        #10;
        check(tail == 7, "y[n-1] = 0 after a second release");

        $display("modctl_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "modctl_tb failed");
        $finish;
    end

endmodule
