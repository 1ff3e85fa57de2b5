// Reset test of atc_ctrl: counts output bits left unknown after reset.
`timescale 1ps/1fs

module reset_tb;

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

    always #2000 clk_ref = ~clk_ref;

    atc_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .div_clk(div_clk), .div_ld(div_ld),
        .therm(therm), .nint(nint), .alpha(alpha), .kp(kp), .ki(ki), .band(band), .fine(fine),
        .qnc_en(qnc_en), .base(base), .tail(tail), .div_rst_n(div_rst_n), .pre(pre),
        .fdc_on(fdc_on), .clamp(clamp), .icp(icp), .cb(cb), .ft(ft)
    );

    function automatic int unknown_bits();
        logic [88:0] outputs;  // every output bit of atc_ctrl
        int n = 0;
        outputs = {base, tail, div_rst_n, pre, fdc_on, clamp, icp, cb, ft};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
        return n;
    endfunction

    initial begin
        int unknown;
        rst_n = 0; start = 0; div_clk = 0; div_ld = 0; qnc_en = 1;
        therm = 19'h003ff; nint = 5'd20; alpha = 8'sd64;
        kp = 8'd96; ki = 8'd26; band = 6'd32; fine = 7'd32;

        repeat (4) @(posedge clk_ref);
        #500 rst_n = 1;
        repeat (4) @(posedge clk_ref);
        #500;

        unknown = unknown_bits();
        $display("unknown_outputs = %0d", unknown);
        if (unknown != 0) $fatal(1, "reset_tb: %0d output bits unknown", unknown);
        $finish;
    end

endmodule
