// Start of the settling-run wrapper with the stand-in: release, FDC on and the first divider counts.
`timescale 1ps/1fs

module settle_tb;

    localparam int REF_PERIOD = 4000;
    localparam int FIRST_EDGE = 1000;
    localparam int ADC_DELAY  = 75;
    localparam int PERIODS    = 12;

    // TIMES AND COUNTS OF THE WRAPPER THAT TOOK A START INPUT
    localparam real RELEASE_PS = 1000.0;
    localparam real FDC_ON_PS  = 6107.223;
    localparam real EARLY_OFFSET = -6.0;  // EARLYB falls this far from DIV's rise
    // From the third edge on the edges follow the loop gains: these are the wrapper's own
    // with the gains that atc_gainnorm gives for KDCO = 1440 kHz (kp 99, ki 16).
    real div_edge_ps[PERIODS] = '{6107.223, 10094.767, 13665.357, 17381.991, 21422.453, 25267.606,
                                  28727.145, 32381.991, 36422.453, 40267.606, 44113.760, 47573.299};
    int  counts[PERIODS] = '{20, 20, 18, 19, 21, 20, 18, 19, 21, 20, 20, 18};

    logic        clk_ref = 1'b0, rst_n = 1'b0;
    logic [18:0] therm = 19'h003ff;
    logic [20:0] din;
    logic [14:0] dout;

    int passed = 0;
    int failed = 0;

    assign din = {clk_ref, rst_n, therm};

    settle_top #(.NINT(20), .ALPHA(32), .BAND(32), .FINE(30), .QNC(1),
                 .START_CYCLES(0), .DIV_HIGH(4), .RELEASE_EXTRA(6), .EARLY_OFFSET(EARLY_OFFSET),
                 .OUTPUT_DELAY(0.0)) top (
        .din(din), .dout(dout)
    );

    defparam top.standin.FIT_FILE   = "../tests/cases/standin_dco.txt";
    defparam top.standin.DELAY_FILE = "../tests/cases/standin_div.txt";
    defparam top.standin.EDGE_FILE  = "../build/tb/settle_edges.txt";
    defparam top.GAINS_FILE         = "../build/tb/settle_gains.txt";

    // REFERENCE AND RESET AS IN THE DECK
    initial begin
        #70 rst_n = 1'b1;
        #80 rst_n = 1'b0;
        #350 rst_n = 1'b1;
        #(FIRST_EDGE - 500);
        forever begin
            clk_ref = 1'b1;
            #(REF_PERIOD / 2) clk_ref = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    // ADC: a fixed sequence of levels, one a divider edge
    int levels[PERIODS] = '{0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 0};
    int edge_count = 0;

    always @(posedge dout[5] === 1'b0) begin
        #(ADC_DELAY);
        if (edge_count < PERIODS)
            therm = 19'((1 << (4 * (levels[edge_count] + 2) + 2)) - 1);
        edge_count++;
    end

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic bit near(input real t, input real expected);
        return t > expected - 0.01 && t < expected + 0.01;
    endfunction

    // EVENTS
    realtime t_release = -1, t_fdc_on = -1, t_pre_low = -1;
    realtime div_rise[$];
    realtime early_fall[$];
    int      modulus[$];

    always @(posedge dout[0]) if (t_release < 0) t_release = $realtime;
    always @(posedge dout[2]) if (t_fdc_on < 0) t_fdc_on = $realtime;
    always @(posedge dout[12]) if (t_pre_low < 0 && rst_n) t_pre_low = $realtime;
    always @(posedge dout[3]) early_fall.push_back($realtime);
    always @(negedge dout[5]) begin
        div_rise.push_back($realtime);
        modulus.push_back(top.standin.modulus);
    end

    // every analog-bound output, for a comparison by hand
    int trace;

    initial trace = $fopen("../build/tb/settle_trace.txt", "w");
    always @(dout or top.ft or top.cb or top.base or top.tail)
        $fdisplay(trace, "%0.3f %h %h %0d %0d %0d", $realtime, dout, top.ft, top.cb, top.base, top.tail);

    initial begin
        #(FIRST_EDGE + (PERIODS + 1) * REF_PERIOD);
        $display("release_ps = %0.3f", t_release);
        $display("fdc_on_ps = %0.3f", t_fdc_on);
        $display("pre_low_ps = %0.3f", t_pre_low);
        for (int k = 0; k < div_rise.size() && k < PERIODS; k++)
            $display("div_edge_%0d_ps = %0.3f modulus %0d", k, div_rise[k], modulus[k]);

        check(near(t_release, RELEASE_PS), "divider released on the first reference edge");
        check(near(t_fdc_on, FDC_ON_PS) && near(t_pre_low, FDC_ON_PS), "FDC on and PRE low at the first divider edge");
        check(top.dut.kp == 8'd99 && top.dut.ki == 8'd16, "gains from KDCO through atc_gainnorm");
        check(div_rise.size() >= PERIODS, "divider edges");
        for (int k = 0; k < PERIODS && k < div_rise.size(); k++) begin
            check(near(div_rise[k], div_edge_ps[k]), $sformatf("divider edge %0d", k));
            check(modulus[k] == counts[k], $sformatf("count of period %0d", k));
        end
        check(early_fall.size() == div_rise.size(), "one EARLYB fall for each divider edge");
        for (int k = 0; k < early_fall.size() && k < div_rise.size(); k++)
            check(near(early_fall[k], div_rise[k] + EARLY_OFFSET), $sformatf("EARLYB fall %0d", k));
        $display("settle_tb: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "settle_tb failed");
        $finish;
    end

endmodule
