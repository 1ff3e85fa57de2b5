// Pairing check: exactly one divider edge in each reference period while the loop is locked.
`timescale 1ps/1fs

module atc_pairing (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       div_held_n,  // the divider's reset as the divider sees it
    input  logic       fdc_on,      // divider domain
    input  logic       judge,       // reference domain: locked, divider running
    output logic       unpaired,    // the period this reference edge ends lacks its one divider edge
    output logic [2:0] edges        // divider edges in that period, modulo 8
);

    // DIVIDER EDGES, GRAY CODED
    // Three bits, so a gap of up to three reference edges returning up to a period late
    // (five divider edges) still reads as a count other than one. The count runs only with
    // the FDC on, since pairing is judged only in lock, and band search's fast divider
    // would otherwise toggle it for nothing.
    logic [2:0] div_gray;

    function automatic logic [2:0] to_binary(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    function automatic logic [2:0] to_gray(input logic [2:0] binary);
        return binary ^ (binary >> 1);
    endfunction

    always_ff @(posedge div_clk or negedge div_held_n) begin
        if (!div_held_n)
            div_gray <= '0;
        else if (fdc_on)
            div_gray <= to_gray(to_binary(div_gray) + 3'd1);
    end

    // COUNT AT EACH REFERENCE EDGE
    // The count is read at the reference edge with no synchroniser, as the comparator
    // latches are: in lock the divider edge falls at least one trail (150 ps) after a
    // reference edge and ends its flops about a nanosecond before the next, so the
    // decision is made at the very edge whose filter step it holds. Only a fault (a runt
    // or a returning edge) can meet the divider's flop in its transition, and either
    // value read then still flags that period or its neighbour.
    logic [2:0] div_last;
    logic       judged;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            div_last <= '0;
            judged   <= 1'b0;
        end else begin
            div_last <= div_gray;
            judged   <= judge;
        end
    end

    assign edges    = to_binary(div_gray) - to_binary(div_last);
    assign unpaired = judge && judged && edges != 3'd1;

endmodule
