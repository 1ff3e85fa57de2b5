// Reference watchdog in the divider's domain and divider check in the reference domain.
`timescale 1ps/1fs

module atc_watchdog #(
    parameter int EDGES = 4,        // edges of one clock without an edge of the other
    parameter int COUNT_EDGES = 6   // divider edges without a reference edge while the divider is counted
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic div_clk,
    input  logic div_rst_n,     // the sequencer's divider reset, before the watchdog's own
    input  logic div_held_n,    // the divider's reset as the divider sees it
    input  logic fdc_on,        // divider domain
    input  logic armed,         // reference domain: loop closed and divider released
    input  logic counting,      // reference domain: a count window of band search or of the count on RUN
    output logic ref_lost_div,  // divider domain, held until the sequencer resets the divider
    output logic ref_lost,      // the same, synchronised to clk_ref
    output logic div_stopped    // reference domain, one clk_ref cycle
);

    localparam int CW = $clog2((EDGES > COUNT_EDGES ? EDGES : COUNT_EDGES) + 1);

    // EDGE COUNTS, GRAY CODED
    // Each domain counts its own edges in Gray code, so the other domain's
    // synchroniser sees at most one bit move and never a false count. The reference
    // count has three bits: a search probe near 1 GHz at D = 16 gives a divider edge
    // every fourth reference edge, where a two-bit count would read as standing still.
    logic [2:0] ref_gray;
    logic [1:0] div_gray;

    function automatic logic [1:0] gray_next(input logic [1:0] gray);
        return {gray[0], ~gray[1]};
    endfunction

    function automatic logic [2:0] gray3_next(input logic [2:0] gray);
        logic [2:0] binary;
        binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]} + 3'd1;
        return binary ^ (binary >> 1);
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= '0;
        else
            ref_gray <= gray3_next(ref_gray);
    end

    always_ff @(posedge div_clk or negedge div_held_n) begin
        if (!div_held_n)
            div_gray <= '0;
        else
            div_gray <= gray_next(div_gray);
    end

    // REFERENCE WATCHDOG, DIVIDER DOMAIN
    // Armed while the FDC is on. A wrap with DIV ahead of REF takes at most two divider
    // edges between reference edges, and the shortest moduli in lock take longer than a
    // reference period, so EDGES = 4 on top of the two-flop synchroniser fires only on a
    // reference that has stopped. While a count window is open with the FDC off (band
    // search, the count on RUN) it is armed with COUNT_EDGES instead: the fastest probe,
    // PV 3 at band 4 at ff, gives 3.9 divider edges a reference period at D = 16, and six
    // leave room for one edge of synchroniser slip up to 20 GHz. Between windows the
    // divider may run on codes that are no probe's, and a gap there spoils no count.
    logic [2:0]    ref_sync1, ref_sync2, ref_seen;
    logic [1:0]    counting_sync;
    logic          watching;
    logic [CW-1:0] div_count, div_limit;

    assign watching  = fdc_on || counting_sync[1];
    assign div_limit = fdc_on ? CW'(EDGES) : CW'(COUNT_EDGES);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_sync1     <= '0;
            ref_sync2     <= '0;
            ref_seen      <= '0;
            counting_sync <= '0;
            div_count     <= '0;
            ref_lost_div  <= 1'b0;
        end else begin
            ref_sync1     <= ref_gray;
            ref_sync2     <= ref_sync1;
            ref_seen      <= ref_sync2;
            counting_sync <= {counting_sync[0], counting};
            if (!watching || ref_sync2 != ref_seen)
                div_count <= '0;
            else if (div_count != div_limit)
                div_count <= div_count + 1'b1;
            if (watching && ref_sync2 == ref_seen && div_count == div_limit - 1'b1)
                ref_lost_div <= 1'b1;
        end
    end

    logic lost_sync1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lost_sync1 <= 1'b0;
            ref_lost   <= 1'b0;
        end else begin
            lost_sync1 <= ref_lost_div;
            ref_lost   <= lost_sync1;
        end
    end

    // DIVIDER CHECK, REFERENCE DOMAIN
    // In a closed loop the FDC keeps exactly one divider edge in each reference period.
    // A period without one is a wrap or a late synchroniser, so the check fires only after
    // EDGES reference edges in a row without a divider edge. The first edge after release
    // comes Nint + M oscillator cycles late and passes the synchroniser after that, so it
    // is given twice as long. The reference watchdog's report stops the count, since the
    // divider it has held reaches this domain no later.
    localparam int RW = $clog2(2 * EDGES + 1);

    logic [1:0]    div_sync1, div_sync2, div_seen;
    logic [RW-1:0] ref_count;
    logic          div_started;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            div_sync1   <= '0;
            div_sync2   <= '0;
            div_seen    <= '0;
            ref_count   <= '0;
            div_started <= 1'b0;
            div_stopped <= 1'b0;
        end else begin
            div_sync1   <= div_gray;
            div_sync2   <= div_sync1;
            div_seen    <= div_sync2;
            div_stopped <= 1'b0;
            if (!armed || ref_lost) begin
                ref_count   <= '0;
                div_started <= 1'b0;
            end else if (div_sync2 != div_seen) begin
                ref_count   <= '0;
                div_started <= 1'b1;
            end else if (ref_count == RW'(div_started ? EDGES - 1 : 2 * EDGES - 1)) begin
                ref_count   <= '0;
                div_stopped <= 1'b1;
            end else
                ref_count <= ref_count + 1'b1;
        end
    end

endmodule
