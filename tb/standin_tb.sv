// Unit bench of the settling run's behavioural oscillator and divider.
`timescale 1ps/1fs

module standin_tb;

    logic        rst_n = 1'b0;
    logic [4:0]  base = 5'd11;
    logic [3:0]  tail = 4'd9;
    logic [63:0] ft = '0;
    logic        div, ld, earlyb, ckdco;

    int passed = 0;
    int failed = 0;

    dco_div_model #(
        .FIT_FILE("../tests/cases/standin_dco.txt"),
        .DELAY_FILE("../tests/cases/standin_div.txt"),
        .EDGE_FILE("../build/tb/standin_edges.txt"),
        .EARLY_OFFSET(-7.5),
        .DIV_HIGH(11)  // the transistor divider's, as in the settling run
    ) dut (.*);

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // EDGE RECORDS
    realtime dco_rise[$], div_rise[$], div_fall[$], ck_rise[$], early_fall[$], early_rise[$];
    int      ck_since_div[$];

    always @(posedge dut.dco) dco_rise.push_back($realtime);
    always @(posedge div) div_rise.push_back($realtime);
    always @(negedge div) div_fall.push_back($realtime);
    always @(negedge earlyb) early_fall.push_back($realtime);
    always @(posedge earlyb) early_rise.push_back($realtime);
    always @(posedge ckdco) ck_rise.push_back($realtime);

    function automatic int dco_index(input realtime t);
        int k;
        for (k = 0; k < dco_rise.size() && dco_rise[k] <= t; k++);
        return k;
    endfunction

    initial begin
        realtime period, expected;
        int first, last, nearest, d, n;

        // 32 units: 5.0 GHz; release after 1 ns
        ft = {32'd0, 32'hffff_ffff};
        #1000 rst_n = 1'b1;
        #20000;

        last = dco_rise.size() - 1;
        period = (dco_rise[last] - dco_rise[0]) / last;
        check(period > 199.99 && period < 200.01, "oscillator period at 32 units");

        // every divider period after the first counts base + tail = 20
        for (int k = 1; k < div_rise.size(); k++) begin
            first = dco_index(div_rise[k - 1] - 62.0);
            last = dco_index(div_rise[k] - 62.0);
            check(last - first == 20, $sformatf("divider count %0d in period %0d", last - first, k));
        end
        check(div_rise.size() >= 4, "divider edges");

        // DIV 62 ps after the oscillator edge that ends a period of 20
        for (int k = 0; k < div_rise.size(); k++) begin
            first = dco_index(div_rise[k]) - 1;
            check(div_rise[k] - dco_rise[first] > 61.99 && div_rise[k] - dco_rise[first] < 62.01,
                  "delay of modulus 20");
        end

        // EARLYB the complement of DIV, 7.5 ps sooner
        check(early_fall.size() == div_rise.size() && early_rise.size() == div_fall.size(), "one EARLYB edge a DIV edge");
        foreach (early_fall[k])
            if (k < div_rise.size())
                check(early_fall[k] - div_rise[k] > -7.51 && early_fall[k] - div_rise[k] < -7.49, "EARLYB fall before DIV rise");
        foreach (early_rise[k])
            if (k < div_fall.size())
                check(early_rise[k] - div_fall[k] > -7.51 && early_rise[k] - div_fall[k] < -7.49, "EARLYB rise before DIV fall");

        // CKDCO only near divider edges: none in the middle of a period
        foreach (ck_rise[k]) begin
            nearest = 1000;
            foreach (div_rise[j]) begin
                d = dco_index(ck_rise[k]) - dco_index(div_rise[j]);
                if (d < 0) d = -d;
                if (d < nearest) nearest = d;
            end
            check(nearest <= 13, $sformatf("CKDCO edge %0d at %0t far from any divider edge (%0d)", k, ck_rise[k], nearest));
        end
        // and every edge from the one that ends a period to DIV_HIGH + 2 after it, so the
        // window outlasts DIV's high time of 11 cycles
        for (int k = 1; k < div_rise.size() - 1; k++) begin
            n = 0;
            foreach (ck_rise[j])
                if (ck_rise[j] > div_rise[k] - period && ck_rise[j] < div_rise[k] + 13.0 * period) n++;
            check(n == 14, $sformatf("CKDCO edges around divider edge %0d: %0d", k, n));
        end
        foreach (div_fall[k])
            if (k < div_rise.size())
                check(div_fall[k] - div_rise[k] > 11.0 * period - 0.01 && div_fall[k] - div_rise[k] < 11.0 * period + 0.01,
                      $sformatf("DIV high for 11 cycles after edge %0d", k));

        // 64 units: 4.8 GHz
        ft = '1;
        #2000;
        last = dco_rise.size() - 1;
        period = (dco_rise[last] - dco_rise[last - 4]) / 4;
        expected = 1.0e12 / 4.8e9;
        check(period > expected - 0.01 && period < expected + 0.01, "oscillator period at 64 units");

        $display("standin_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "standin_tb failed");
        $finish;
    end

endmodule
