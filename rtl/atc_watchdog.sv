// Reference watchdog in the divider's domain and divider check in the reference domain.
`timescale 1ps/1fs

module atc_watchdog #(
    parameter int EDGES = 4   // edges of one clock without an edge of the other
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic div_clk,
    input  logic div_rst_n,     // the sequencer's divider reset, before the watchdog's own
    input  logic div_held_n,    // the divider's reset as the divider sees it
    input  logic fdc_on,        // divider domain
    input  logic armed,         // reference domain: loop closed and divider released
    output logic ref_lost_div,  // divider domain, held until the sequencer resets the divider
    output logic ref_lost,      // the same, synchronised to clk_ref
    output logic div_stopped    // reference domain, one clk_ref cycle
);

    localparam int CW = $clog2(EDGES + 1);

    // EDGE COUNTS, GRAY CODED
    // Each domain counts its own edges in two Gray bits, so the other domain's
    // synchroniser sees at most one bit move and never a false count.
    logic [1:0] ref_gray, div_gray;

    function automatic logic [1:0] gray_next(input logic [1:0] gray);
        return {gray[0], ~gray[1]};
    endfunction

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            ref_gray <= '0;
        else
            ref_gray <= gray_next(ref_gray);
    end

    always_ff @(posedge div_clk or negedge div_held_n) begin
        if (!div_held_n)
            div_gray <= '0;
        else
            div_gray <= gray_next(div_gray);
    end

    // REFERENCE WATCHDOG, DIVIDER DOMAIN
    // Armed only while the FDC is on, so band search and the divider's start never fire it.
    // A wrap with DIV ahead of REF takes at most two divider edges between reference edges,
    // and the shortest moduli in lock take longer than a reference period, so EDGES = 4 on
    // top of the two-flop synchroniser fires only on a reference that has stopped.
    logic [1:0]    ref_sync1, ref_sync2, ref_seen;
    logic [CW-1:0] div_count;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_sync1    <= '0;
            ref_sync2    <= '0;
            ref_seen     <= '0;
            div_count    <= '0;
            ref_lost_div <= 1'b0;
        end else begin
            ref_sync1 <= ref_gray;
            ref_sync2 <= ref_sync1;
            ref_seen  <= ref_sync2;
            if (!fdc_on || ref_sync2 != ref_seen)
                div_count <= '0;
            else if (div_count != CW'(EDGES))
                div_count <= div_count + 1'b1;
            if (fdc_on && ref_sync2 == ref_seen && div_count == CW'(EDGES - 1))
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
