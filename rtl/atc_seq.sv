// Start-up sequencer: preset, divider release on the reference, FDC on at the first divider edge.
`timescale 1ps/1fs

module atc_seq (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic start,      // sampled on clk_ref, held until reset
    input  logic div_clk,    // divider output DIV
    output logic div_rst_n,  // low holds the divider
    output logic pre,        // high holds VC at VMID
    output logic fdc_on
);

    // DIVIDER RELEASE, ALIGNED TO THE REFERENCE
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            div_rst_n <= 1'b0;
        else if (start)
            div_rst_n <= 1'b1;
    end

    // FDC ON AT THE FIRST DIVIDER EDGE
    // pre and fdc_on are flop outputs on div_clk with nothing after them: the
    // ADC samples 50 to 100 ps after this edge and VC must be released by then
    // without having moved. The reset comes from div_rst_n, which only changes
    // while the divider is held, so div_clk is quiet at its release.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            pre    <= 1'b1;
            fdc_on <= 1'b0;
        end else begin
            pre    <= 1'b0;
            fdc_on <= 1'b1;
        end
    end

endmodule
