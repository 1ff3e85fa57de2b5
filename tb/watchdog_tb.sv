// Unit bench of atc_watchdog: a stopped reference, a stopped divider, wraps and the arming.
`timescale 1ps/1fs

module watchdog_tb;

    localparam int REF_PERIOD = 4000;

    logic clk_ref = 0, rst_n = 0, div_clk = 0;
    logic div_rst_n, fdc_on = 0, armed = 0;   // the divider reset from X, so that its fall is an edge
    logic counting = 0;
    logic ref_lost_div, ref_lost, div_stopped;
    logic div_held_n;

    int passed = 0;
    int failed = 0;

    bit   ref_running = 1;
    real  div_period = 4000.0;   // ps
    real  div_delay = 300.0;     // first divider edge after the reference edge
    bit   div_running = 0;
    int   div_edges = 0, ref_edges = 0, stopped_pulses = 0;

    assign div_held_n = div_rst_n && !ref_lost_div;

    atc_watchdog dut (
        .clk_ref, .rst_n, .div_clk, .div_rst_n, .div_held_n, .fdc_on, .armed, .counting,
        .ref_lost_div, .ref_lost, .div_stopped
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: ref_lost_div=%b ref_lost=%b div_stopped=%b", what, $time,
                     ref_lost_div, ref_lost, div_stopped);
        end
    endtask

    // REFERENCE
    always begin
        #(REF_PERIOD / 2);
        if (ref_running) begin
            clk_ref = 1;
            ref_edges++;
        end
        #(REF_PERIOD / 2) clk_ref = 0;
    end

    // DIVIDER: held while its reset is low, as the divider is
    initial forever begin
        wait (div_running && div_held_n);
        #(div_delay);
        while (div_running && div_held_n) begin
            div_clk = 1;
            div_edges++;
            #(div_period / 2) div_clk = 0;
            #(div_period / 2);
        end
    end

    always @(posedge clk_ref) if (div_stopped) stopped_pulses++;

    task automatic periods(input int count);
        repeat (count) #(REF_PERIOD);
    endtask

    // The loop's start: divider released, FDC on at its first edge, check armed.
    task automatic start(input real first_delay = 300.0);
        div_running = 0;
        div_rst_n = 0; fdc_on = 0; armed = 0;
        periods(3);
        @(posedge clk_ref) #1;
        div_rst_n = 1; armed = 1;
        div_delay = first_delay;
        div_running = 1;
        @(posedge div_clk) #1 fdc_on = 1;
    endtask

    task automatic stop();
        div_running = 0; div_rst_n = 0; fdc_on = 0; armed = 0; counting = 0;
        periods(3);
    endtask

    // Band search or the count on RUN: the divider released with the FDC off.
    task automatic start_count(input real period);
        stop();
        @(posedge clk_ref) #1;
        div_rst_n = 1; counting = 1;
        div_delay = 300.0; div_period = period;
        div_running = 1;
    endtask

    // The reference stops for `gap` periods: divider edges to the report, -1 if none before it returns.
    task automatic reference_gap(input int gap, output int edges);
        int edges_before;
        @(negedge clk_ref);
        ref_running = 0;
        edges_before = div_edges;
        edges = -1;
        repeat (gap) begin
            #(REF_PERIOD);
            if (edges < 0 && ref_lost_div) edges = div_edges - edges_before;
        end
        ref_running = 1;
    endtask

    initial begin
        #(100000 * REF_PERIOD);
        $fatal(1, "watchdog_tb: time-out");
    end

    initial begin
        int edges_before, lost_after, ref_before;

        #1 div_rst_n = 0;
        #9000 rst_n = 1;

        // IN LOCK: ONE DIVIDER EDGE A TRAIL AFTER EACH REFERENCE EDGE
        start();
        stopped_pulses = 0;
        periods(500);
        check(!ref_lost_div && !ref_lost && stopped_pulses == 0, "in lock: neither fires over 500 periods");

        // WRAPS: THE DIVIDER RUNS FAST (TWO EDGES IN SOME PERIODS) OR SLOW (NONE IN SOME)
        div_period = 2100.0;
        periods(300);
        check(!ref_lost_div && stopped_pulses == 0, "divider at 2.1 ns, two edges a period: no report");
        div_period = 1500.0;
        periods(300);
        check(!ref_lost_div && stopped_pulses == 0, "divider at 1.5 ns, shortest moduli: no report");
        div_period = 9000.0;
        periods(300);
        check(!ref_lost_div && stopped_pulses == 0, "divider at 9 ns, two periods without an edge: no report");
        div_period = 4000.0;
        periods(10);

        // REFERENCE STOPS: LOST WITHIN FOUR DIVIDER EDGES AFTER THE SYNCHRONISER
        @(negedge clk_ref);
        ref_running = 0;
        edges_before = div_edges;
        lost_after = -1;
        while (div_edges - edges_before < 20 && lost_after < 0) begin
            @(posedge div_clk) #1;
            if (ref_lost_div) lost_after = div_edges - edges_before;
        end
        check(lost_after >= 4 && lost_after <= 7, $sformatf("reference stopped: lost after %0d divider edges (4..7)", lost_after));
        periods(5);
        check(ref_lost_div && !div_held_n && div_edges - edges_before == lost_after,
              "lost holds the divider, no more divider edges");
        check(!ref_lost && stopped_pulses == 0, "nothing moves in the reference domain without a reference");

        // THE REFERENCE RETURNS: REPORTED ON ITS SECOND EDGE, NO DIVIDER REPORT
        ref_before = ref_edges;
        ref_running = 1;
        @(posedge clk_ref) #1;
        check(!ref_lost, "not yet on the first returning edge");
        @(posedge clk_ref) #1;
        check(ref_lost && ref_edges - ref_before == 2, "reported on the second returning edge");
        @(posedge clk_ref) #1;
        check(stopped_pulses == 0, "the divider check stays quiet while the reference watchdog reports");
        div_rst_n = 0; fdc_on = 0; armed = 0;
        #1 check(!ref_lost_div, "the sequencer's divider reset clears the report");
        repeat (2) @(posedge clk_ref);
        #1 check(!ref_lost, "and its synchronised copy two edges later");

        // RESTART, FIRST DIVIDER EDGE 1.6 REFERENCE PERIODS AFTER RELEASE: NO REPORT
        stop();
        start(6500.0);
        periods(200);
        check(!ref_lost_div && stopped_pulses == 0, "restart with a late first divider edge: no report");

        // DIVIDER STOPS: ONE PULSE WITHIN FOUR REFERENCE EDGES AFTER THE SYNCHRONISER
        @(negedge clk_ref);
        div_running = 0;
        ref_before = ref_edges;
        stopped_pulses = 0;
        while (stopped_pulses == 0 && ref_edges - ref_before < 20) @(posedge clk_ref) #1;
        check(stopped_pulses == 1 && ref_edges - ref_before >= 4 && ref_edges - ref_before <= 7,
              $sformatf("divider stopped: reported after %0d reference edges (4..7)", ref_edges - ref_before));
        check(!ref_lost_div, "a stopped divider is not a lost reference");
        armed = 0;
        periods(20);
        check(stopped_pulses == 1, "disarmed: no further report");

        // ARMED WITHOUT A DIVIDER EDGE EVER: REPORTED AFTER TWICE THE COUNT
        stop();
        @(posedge clk_ref) #1;
        div_rst_n = 1; armed = 1;
        ref_before = ref_edges;
        stopped_pulses = 0;
        while (!div_stopped && ref_edges - ref_before < 30) @(posedge clk_ref) #1;
        check(ref_edges - ref_before == 8, $sformatf("no first divider edge: reported after %0d edges (8)", ref_edges - ref_before));
        stop();

        // FDC OFF AND NOT COUNTED: A STOPPED REFERENCE IS NOT REPORTED
        div_rst_n = 1; div_delay = 300.0; div_period = 3000.0; div_running = 1;
        periods(5);
        ref_running = 0;
        periods(20);
        check(!ref_lost_div, "FDC off, divider not counted: the reference watchdog is not armed");
        ref_running = 1;
        stop();

        // COUNTED WITH THE FDC OFF: THE FASTEST PROBE, 15.68 GHZ AT D = 16, AND 20 GHZ
        begin
            int edges;
            stopped_pulses = 0;
            start_count(1020.0);
            periods(500);
            check(!ref_lost_div && !ref_lost, "counted at 1.02 ns, 3.9 edges a period: no report");
            div_period = 800.0;
            periods(300);
            check(!ref_lost_div, "counted at 0.8 ns, 5 edges a period: no report");

            // a probe at a quarter of the reference: every divider edge sees the count move four
            div_period = 16000.0;
            periods(300);
            check(!ref_lost_div, "counted at 16 ns, four reference edges a divider edge: no report");

            // a gap of ten periods at the slowest counted window (4.0 GHz at D = 16) and at the fastest
            div_period = 4000.0;
            periods(10);
            reference_gap(10, edges);
            check(edges >= 6 && edges <= 9, $sformatf("gap of 10 at 4 ns: lost after %0d divider edges (6..9)", edges));
            check(!div_held_n, "the report holds the divider");
            repeat (2) @(posedge clk_ref);
            #1 check(ref_lost, "reported on the second returning edge");
            start_count(1020.0);
            periods(20);
            reference_gap(10, edges);
            check(edges >= 6 && edges <= 9, $sformatf("gap of 10 at 1.02 ns: lost after %0d divider edges (6..9)", edges));
            check(stopped_pulses == 0, "the divider check is not armed while counting");
            stop();
        end

        $display("watchdog_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "watchdog_tb failed");
        $finish;
    end

endmodule
