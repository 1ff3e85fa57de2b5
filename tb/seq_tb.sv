// Start-up bench of atc_ctrl: divider release on the reference, PRE released by the first divider edge.
`timescale 1ps/1fs

module seq_tb;

    localparam int  REF_PERIOD = 4000;
    localparam real DCO_PERIOD = 4000.0 / 20.25;
    localparam int  ADC_DELAY  = 75;

    logic               clk_ref = 0;
    logic               rst_n, start, div_clk, div_ld, qnc_en;
    logic        [18:0] therm;
    logic        [4:0]  nint;
    logic signed [7:0]  alpha;
    logic        [7:0]  kp, ki;
    logic        [5:0]  band;
    logic        [6:0]  fine;
    logic        [4:0]  base;
    logic        [3:0]  tail;
    logic               div_rst_n, pre, fdc_on, clamp;
    logic        [5:0]  icp, cb;
    logic        [63:0] ft;

    int passed = 0;
    int failed = 0;

    // divider model state
    int      tails_read[$];
    realtime div_edges[$];
    int      adc_y = 0;

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    atc_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .div_clk(div_clk), .div_ld(div_ld),
        .therm(therm), .nint(nint), .alpha(alpha), .kp(kp), .ki(ki), .band(band), .fine(fine),
        .qnc_en(qnc_en), .base(base), .tail(tail), .div_rst_n(div_rst_n), .pre(pre),
        .fdc_on(fdc_on), .clamp(clamp), .icp(icp), .cb(cb), .ft(ft)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: div_rst_n=%b pre=%b fdc_on=%b tail=%0d code=%0d",
                     what, $time, div_rst_n, pre, fdc_on, tail, dut.filter.code);
        end
    endtask

    // Late-binding divider: base count, tail read, LD, then DIV after the tail.
    // Held low while div_rst_n is low; after release its synchroniser adds six cycles.
    initial begin
        int tail_now;
        div_clk = 0;
        div_ld = 0;
        forever begin
            @(posedge div_rst_n);
            #(DCO_PERIOD * 6);
            while (div_rst_n) begin
                #(DCO_PERIOD * base);
                tail_now = tail;
                tails_read.push_back(tail_now);
                #(DCO_PERIOD / 2) div_ld = 1;
                #(DCO_PERIOD) div_ld = 0;
                #(DCO_PERIOD * (tail_now - 1.5));
                div_clk = 1;
                div_edges.push_back($realtime);
                #(DCO_PERIOD * 2) div_clk = 0;
            end
        end
    end

    // ADC latches: sampled after each divider edge
    always @(posedge div_clk) begin
        #(ADC_DELAY);
        therm = 19'((1 << (4 * (adc_y + 2) + 1)) - 1);
    end

    initial begin
        realtime t_release, t_first_div;
        rst_n = 0; start = 0;
        therm = 19'h3ff;        // level 10, latches before any sample
        nint = 5'd20; alpha = 8'sd64;
        kp = 8'd96; ki = 8'd26;
        band = 6'd37; fine = 7'd32;
        qnc_en = 1;

        // RESET AND PRESETS
        #10000 rst_n = 1;
        repeat (3) @(posedge clk_ref);
        #100;
        check(div_rst_n == 0 && pre == 1 && fdc_on == 0, "held after reset");
        check(tail == 9 && base == 11 && icp == 20, "modulus and pump code at start");
        check(cb == 37 && ft == 64'hffff_ffff && !clamp, "codes at presets");

        // a stray divider edge while held must not release PRE
        div_clk = 1; #100 div_clk = 0;
        check(pre == 1 && fdc_on == 0, "stray divider edge ignored while held");

        // START IS TAKEN ON THE REFERENCE EDGE
        @(negedge clk_ref);
        #300 start = 1;
        #100;
        check(div_rst_n == 0, "no release before the reference edge");
        @(posedge clk_ref);
        t_release = $realtime;
        #1;
        check(div_rst_n == 1, "release on the reference edge");
        start = 0;

        // PRE HOLDS UNTIL THE FIRST DIVIDER EDGE
        // The first divider edge trails the next reference edge by about M cycles.
        @(posedge clk_ref);
        #1;
        check(pre == 1 && fdc_on == 0, "PRE held across the reference edge before DIV");
        check(dut.filter.phase == 0 && ft == 64'hffff_ffff, "filter idle before FDC on");
        @(posedge div_clk);
        t_first_div = $realtime;
        check(pre == 1, "PRE high up to the divider edge");
        #1;
        check(pre == 0 && fdc_on == 1, "PRE released at the first divider edge");
        check(tails_read.size() == 1 && tails_read[0] == 9, "first period read tail 9");
        check(t_first_div - t_release > REF_PERIOD + 5.5 * DCO_PERIOD &&
              t_first_div - t_release < REF_PERIOD + 6.5 * DCO_PERIOD,
              "first divider edge trails its reference edge by about 6 cycles");

        // The ADC now reads y = 1. The filter takes it at the next reference edge only.
        adc_y = 1;
        #(ADC_DELAY + 10);
        check(ft == 64'hffff_ffff, "codes unchanged before the next reference edge");
        @(posedge clk_ref);
        #1;
        check(dut.filter.phase == 256 + 64, "phase = y + alpha after the first filter edge");
        check(dut.filter.code < 32, "positive phase lowers the fine code");

        // SECOND PERIOD: y[n-1] = 0
        @(posedge div_clk);
        check(tails_read.size() == 2 && tails_read[1] == 9 - 2, "second period tail 9 - 2 y[1]");
        adc_y = 0;
        @(posedge div_clk);
        check(tails_read.size() == 3 && tails_read[2] == 9 - 0 + 1, "third period tail 9 - (0 - 1)");
        check(pre == 0 && fdc_on == 1 && div_rst_n == 1, "running");

        $display("seq_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "seq_tb failed");
        $finish;
    end

endmodule
