// Unit bench of atc_pairing: gaps of one to three reference edges, runt edges either side of DIV, long trails.
`timescale 1ps/1fs

module pairing_tb;

    localparam int REF_PERIOD = 4000;

    logic       clk_ref = 0, rst_n = 0, div_clk = 0, judge = 0;
    logic       div_held_n;   // from X, so that its fall is an edge
    logic       unpaired;
    logic [2:0] edges;

    int passed = 0;
    int failed = 0;

    logic fdc_on = 1;

    atc_pairing dut (.clk_ref, .rst_n, .div_clk, .div_held_n, .fdc_on, .judge, .unpaired, .edges);

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t: unpaired=%b edges=%0d", what, $time, unpaired, edges);
        end
    endtask

    // DIVIDER: one edge a trail after every grid point, whatever the reference does
    int trail = 1000;
    bit div_running = 0;

    initial forever begin
        #(REF_PERIOD);
        if (div_running && div_held_n)
            fork begin
                #(trail) div_clk = 1;
                #(REF_PERIOD / 4) div_clk = 0;
            end join_none
    end

    // REFERENCE
    // Each call is one grid period from its rising edge: missing leaves the edge out and a
    // runt adds one more rising edge `runt` ps after the normal one. The flag is read at the
    // edge itself, before the flops move, as the filter takes it. The rising edges are
    // non-blocking so that a change of judge made just before them has settled.
    int flagged;    // unpaired edges seen
    int flag_edge;  // the last one flagged: 0 a normal edge, 1 a runt
    int counted;    // divider edges read there
    int which;

    always @(posedge clk_ref)
        if (unpaired) begin
            flagged++;
            flag_edge = which;
            counted = edges;
        end

    task automatic grid(input bit missing = 0, input int runt = 0);
        if (missing) begin
            #(REF_PERIOD);
            return;
        end
        which = 0;
        clk_ref <= 1;
        if (runt > 0 && runt < REF_PERIOD / 2) begin
            #(runt - 250) clk_ref = 0;
            which = 1;
            #250 clk_ref <= 1;
            #(REF_PERIOD / 2 - runt) clk_ref = 0;
            #(REF_PERIOD / 2);
        end else if (runt > 0) begin
            #(REF_PERIOD / 2) clk_ref = 0;
            which = 1;
            #(runt - REF_PERIOD / 2) clk_ref <= 1;
            #250 clk_ref = 0;
            #(REF_PERIOD - runt - 250);
        end else begin
            #(REF_PERIOD / 2) clk_ref = 0;
            #(REF_PERIOD / 2);
        end
    endtask

    task automatic periods(input int count);
        flagged = 0;
        repeat (count) grid();
    endtask

    // Back on the divider's grid, judged again from the second edge.
    task automatic realign(input int late);
        judge = 0;
        #(REF_PERIOD - late);
        periods(2);
        judge = 1;
        periods(2);
    endtask

    initial begin
        div_held_n = 0;
        #(REF_PERIOD / 2);
        #100 rst_n = 1;
        #(REF_PERIOD / 2 - 100);

        // NOT JUDGED WITH THE DIVIDER HELD OR JUDGE LOW
        periods(4);
        check(flagged == 0, "divider held, judge low: nothing flagged");
        judge = 1;
        periods(4);
        check(flagged == 3 && counted == 0, "divider held while judged: every period from the second flagged with no edge");
        judge = 0;
        div_held_n = 1;
        div_running = 1;
        periods(8);
        check(flagged == 0, "judge low: nothing flagged");

        // LOCKED, ONE DIVIDER EDGE A PERIOD
        judge = 1;
        periods(1);
        check(flagged == 0, "first edge with judge high is not judged");
        for (int t = 150; t <= 3000; t += 950) begin
            trail = t;
            periods(16);
            check(flagged == 0, $sformatf("trail %0d ps: no flag in 16 periods", t));
        end

        // MISSING REFERENCE EDGES, BACK ON THE GRID AND 0.37 OR 0.87 OF A PERIOD LATE
        // The returning edge ends a period with gap + 1 divider edges, one more when it
        // comes back after the trail; the moved grid then pairs again. A two-bit count
        // would read a gap of three returning late as paired.
        for (int j = 0; j < 2; j++) begin
            trail = j == 0 ? 1000 : 3000;
            for (int gap = 1; gap <= 3; gap++)
                for (int k = 0; k < 3; k++) begin
                    int late, expected;
                    late = k == 0 ? 0 : k == 1 ? 1480 : 3480;
                    expected = (gap + 1 + (late > trail ? 1 : 0)) % 8;
                    periods(4);
                    check(flagged == 0, "paired before the gap");
                    flagged = 0;
                    repeat (gap) grid(1);
                    #(late);
                    grid();
                    check(flagged == 1 && flag_edge == 0 && counted == expected,
                          $sformatf("trail %0d, gap %0d, back %0d ps late: flagged at the return with %0d edges (%0d, %0d)",
                                    trail, gap, late, expected, flagged, counted));
                    periods(8);
                    check(flagged == 0, $sformatf("trail %0d, gap %0d, back %0d ps late: paired again on the moved grid",
                                                  trail, gap, late));
                    if (late > 0)
                        realign(late);
                end
        end

        // RUNT EDGES
        // Before DIV the runt itself ends a period with no divider edge; after DIV it pairs
        // with that edge and the next normal edge is the one flagged.
        trail = 1000;
        for (int k = 0; k < 5; k++) begin
            int runt;
            runt = k == 0 ? 500 : k == 1 ? 1050 : k == 2 ? 1500 : k == 3 ? 2500 : 3500;
            periods(4);
            flagged = 0;
            grid(0, runt);
            if (runt < trail)
                check(flagged == 1 && flag_edge == 1 && counted == 0,
                      $sformatf("runt %0d ps before DIV: flagged at the runt with no edge", runt));
            else begin
                check(flagged == 0, $sformatf("runt %0d ps after DIV: the runt pairs with DIV", runt));
                grid();
                check(flagged == 1 && flag_edge == 0 && counted == 0,
                      $sformatf("runt %0d ps after DIV: the next edge flagged with no divider edge", runt));
            end
            periods(4);
            check(flagged == 0, $sformatf("runt %0d ps: paired again", runt));
        end

        // DIVIDER RESET: THE COUNT STARTS AGAIN
        judge = 0;
        div_held_n = 0;
        periods(2);
        div_held_n = 1;
        periods(2);
        judge = 1;
        periods(8);
        check(flagged == 0, "after a divider reset, judged again from the second edge: no flag");

        // THE COUNT STOPS WITH THE FDC OFF
        fdc_on = 0;
        periods(4);
        check(flagged == 3 && counted == 0, "FDC off: no divider edge counted, every later period flagged");
        fdc_on = 1;
        periods(1);
        periods(8);
        check(flagged == 0, "FDC on again: paired");

        // RESET
        rst_n = 0;
        #10 check(!unpaired, "reset: nothing flagged");

        $display("pairing_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pairing_tb failed");
        $finish;
    end

endmodule
