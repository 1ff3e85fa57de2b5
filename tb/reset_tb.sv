// Reset test of atc_ctrl: counts output bits left unknown after reset.
`timescale 1ps/1fs

module reset_tb;

    logic               clk_ref = 0;
    logic               rst_n, div_clk, div_ld, sel, we;
    logic        [18:0] therm;
    logic        [6:0]  addr;
    logic        [15:0] wdata, rdata;
    logic        [4:0]  base;
    logic        [3:0]  tail;
    logic               div_rst_n, pre, fdc_on, clamp, lock;
    logic        [5:0]  icp, cb;
    logic        [1:0]  pv;
    logic        [63:0] ft;

    always #2000 clk_ref = ~clk_ref;

    atc_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .div_clk(div_clk), .div_ld(div_ld), .therm(therm),
        .sel(sel), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
        .base(base), .tail(tail), .div_rst_n(div_rst_n), .pre(pre), .fdc_on(fdc_on),
        .clamp(clamp), .lock(lock), .icp(icp), .pv(pv), .cb(cb), .ft(ft)
    );

    function automatic int unknown_bits();
        logic [107:0] outputs;  // every output bit of atc_ctrl
        int n = 0;
        outputs = {rdata, base, tail, div_rst_n, pre, fdc_on, clamp, lock, icp, pv, cb, ft};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
        return n;
    endfunction

    initial begin
        int unknown;
        rst_n = 0; div_clk = 0; div_ld = 0; therm = 19'h003ff;
        sel = 1; we = 0; addr = 7'h06; wdata = 0;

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
