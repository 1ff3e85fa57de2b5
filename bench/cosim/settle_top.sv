`timescale 1ps/1fs
// Settling-run wrapper: atc_ctrl with the behavioural oscillator and divider in one simulation.

// Each analog-bound output feeds a dac_bridge and then a kit inverter, so it leaves here
// inverted. FDC_ON, CLAMP and the divider reset are probes and leave as they are.
module settle_top #(
  parameter int NINT = 20,
  parameter int ALPHA = 64,
  parameter int KP = 100,
  parameter int KI = 32,
  parameter int BAND = 32,
  parameter int FINE = 32,
  parameter int QNC = 1,
  parameter int START_CYCLES = 2,
  parameter int DIV_HIGH = 4,
  parameter int RELEASE_EXTRA = 6,
  parameter real OUTPUT_DELAY = 0.0
) (
  input  logic [20:0] din,
  output logic [11:0] dout
);

  logic clk_ref, rst_n;
  logic [18:0] therm;
  assign {clk_ref, rst_n, therm} = din;

  logic [4:0] base;
  logic [3:0] tail;
  logic div_rst_n, pre, fdc_on, clamp, div, ld, ckdco;
  logic [5:0] icp, cb;
  logic [63:0] ft;
  logic start;
  logic [3:0] ref_count;

  // START AFTER A FEW REFERENCE CYCLES
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_count <= '0;
    else if (ref_count != 4'hf) ref_count <= ref_count + 4'd1;
  assign start = ref_count >= START_CYCLES[3:0];

  atc_ctrl dut (
    .clk_ref, .rst_n, .start, .div_clk(div), .div_ld(ld), .therm,
    .nint(NINT[4:0]), .alpha(ALPHA[7:0]), .kp(KP[7:0]), .ki(KI[7:0]),
    .band(BAND[5:0]), .fine(FINE[6:0]), .qnc_en(QNC[0]),
    .base, .tail, .div_rst_n, .pre, .fdc_on, .clamp, .icp, .cb, .ft
  );

  dco_div_model #(.DIV_HIGH(DIV_HIGH), .RELEASE_EXTRA(RELEASE_EXTRA), .OUTPUT_DELAY(OUTPUT_DELAY)) standin (
    .rst_n(div_rst_n), .base, .tail, .ft, .div, .ld, .ckdco
  );

  // The band is preset and the oscillator fit holds that band alone.
  always @(cb)
    if (rst_n && cb !== BAND[5:0]) $fatal(1, "settle_top: band %0d, but the oscillator fit is for band %0d", cb, BAND);

  assign dout = {~pre, ~icp, ~div, ~ckdco, fdc_on, clamp, div_rst_n};
endmodule
