// Divider modulus from the FDC output through 2 - z^-1.
`timescale 1ps/1fs

module atc_modctl (
    input  logic               div_ld,     // divider load strobe, rises after the tail is taken
    input  logic               div_clk,    // divider output DIV
    input  logic               div_rst_n,  // divider reset, clears the registers
    input  logic signed [2:0]  y,          // live, from the comparator latches
    input  logic        [4:0]  nint,       // static from release, changes only while held
    input  logic signed [7:0]  alpha,
    input  logic               hop_toggle, // flips at the reference edge of a hop, low while held
    input  logic        [4:0]  nint_hop,   // set with the toggle
    input  logic signed [7:0]  alpha_hop,
    output logic        [4:0]  base,       // nint - 9
    output logic        [3:0]  tail,       // 9 - (2 y[n] - y[n-1]), 3..15
    output logic        [4:0]  nint_q,
    output logic signed [7:0]  alpha_q,
    output logic signed [7:0]  alpha_sample  // alpha of the period that y measures
);

    localparam int TAIL_CENTRE = 9;
    // The divider adds six cycles of its own after release (two synchroniser flops at half
    // rate and the prescaler phase), so a first tail of 9 gives a first period of Nint + M.
    localparam int TAIL_FIRST  = 9;

    logic              started;  // first load strobe seen
    logic signed [2:0] y_prev;
    logic        [4:0] nint_reg;

    // HOP, TAKEN AT THE FIRST DIVIDER EDGE AFTER THE CODES CHANGE
    // The hop values come from reference-clock flops that change with the DCO codes,
    // a trail (at least 150 ps) ahead of that divider edge. They must not reach the
    // load-strobe registers directly, because the strobe can fall on the reference
    // edge, so the strobe reads nint_live, which moves only on DIV. fresh selects the
    // new Nint for the base count of the period that the taking edge begins, since the
    // strobe that would have loaded it has already passed.
    logic              hop_seen, hopped, fresh, take;
    logic        [4:0] nint_div;
    logic signed [7:0] alpha_div;
    logic        [4:0] nint_live;
    logic signed [7:0] alpha_live;

    assign take = hop_toggle != hop_seen;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            hop_seen  <= 1'b0;
            hopped    <= 1'b0;
            fresh     <= 1'b0;
            nint_div  <= '0;
            alpha_div <= '0;
        end else begin
            hop_seen <= hop_toggle;
            fresh    <= take;
            if (take) begin
                hopped    <= 1'b1;
                nint_div  <= nint_hop;
                alpha_div <= alpha_hop;
            end
        end
    end

    assign nint_live  = hopped ? nint_div : nint;
    assign alpha_live = hopped ? alpha_div : alpha;

    // REGISTERS ON THE LOAD STROBE
    // The first strobe ends the period that began at release, before any ADC
    // sample, so y[n-1] starts from zero rather than from the stale latches.
    always_ff @(posedge div_ld or negedge div_rst_n) begin
        if (!div_rst_n) begin
            started  <= 1'b0;
            y_prev   <= '0;
            nint_reg <= '0;
            alpha_q  <= '0;
        end else begin
            started  <= 1'b1;
            y_prev   <= started ? y : 3'sd0;
            nint_reg <= nint_live;
            alpha_q  <= alpha_live;
        end
    end

    // Until the first strobe the divider runs on the live Nint.
    assign nint_q = fresh ? nint_div : started ? nint_reg : nint;
    assign base   = nint_q - 5'd9;

    // TAIL, COMBINATIONAL FROM THE LATCHES
    logic signed [5:0] tail_wide;

    assign tail_wide = 6'(TAIL_CENTRE) - 6'(2 * y) + 6'(y_prev);
    assign tail      = started ? tail_wide[3:0] : 4'(TAIL_FIRST);

    // ALPHA FOR THE FILTER
    // A Nint loaded on the strobe in period k sets the base of period k + 1,
    // which the sample at the end of period k + 1 is the first to see. Two
    // stages on DIV pair alpha with that sample, and change with the latches,
    // away from the reference edge. A strobe can fall on the reference edge, so
    // alpha_q itself must not reach the reference-clock flops.
    logic signed [7:0] alpha_stage1, alpha_stage2;
    logic              valid1, valid2;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            alpha_stage1 <= '0;
            alpha_stage2 <= '0;
            valid1       <= 1'b0;
            valid2       <= 1'b0;
        end else begin
            alpha_stage1 <= take ? alpha_hop : alpha_q;
            alpha_stage2 <= alpha_stage1;
            valid1       <= started;
            valid2       <= valid1;
        end
    end

    // Until then the divider has run on the alpha at the port.
    assign alpha_sample = valid2 ? alpha_stage2 : alpha;

endmodule
