// Harness of atc_ctrl for the cocotb bench: the reference clock and the band-search divider clock.
`timescale 1ps/1fs

module logic_top;

    localparam real REF_HALF = 2000.0;  // ps, 250 MHz

    logic               clk_ref;
    logic               rst_n;              // from X, so that the first reset is an edge
    logic               div_clk;
    logic               div_ld = 1'b0;
    logic        [18:0] therm = 19'h003ff;
    logic               sel = 1'b0, we = 1'b0;
    logic        [6:0]  addr = '0;
    logic        [15:0] wdata = '0;
    logic        [15:0] rdata;
    logic        [4:0]  base;
    logic        [3:0]  tail;
    logic               div_rst_n, pre, fdc_on, clamp, lock;
    logic        [5:0]  icp, cb;
    logic        [1:0]  pv;
    logic        [63:0] ft;

    // DIVIDER OUTPUT
    // The plant drives each divider edge itself while the loop runs. While band search
    // counts, a free-running clock at the plant's period stands in, because a Python
    // event for every edge of a 2^14-cycle window costs minutes.
    logic div_plant = 1'b0;
    logic search_on = 1'b0;
    logic search_clk = 1'b0;
    real  search_half = 0.0;  // ps, set by the plant at every code change

    // The bench stops the reference with ref_on low after a falling edge; it rises again
    // half a period after ref_on does. A runt edge is made by inverting the reference with
    // ref_runt for a moment: low just before the runt while the reference is high, or a
    // short high pulse while it is low.
    logic ref_on = 1'b1;
    logic ref_grid = 1'b0;
    logic ref_runt = 1'b0;

    always begin
        #(REF_HALF) ref_grid = ref_on ? ~ref_grid : 1'b0;
        if (!ref_on) wait (ref_on);
    end

    assign clk_ref = ref_grid ^ ref_runt;

    always begin
        if (search_on && search_half > 0.0)
            #(search_half) search_clk = ~search_clk;
        else begin
            search_clk = 1'b0;
            #(REF_HALF);
        end
    end

    assign div_clk = search_on ? search_clk : div_plant;

    atc_ctrl ctrl (.*);

endmodule
