`timescale 1ps/1fs
// Loop testbench wrapper that runs atc_ctrl inside ngspice through d_cosim.

// Each output feeds a dac_bridge and then a kit inverter, so every analog-bound bit leaves
// here inverted. d_cosim maps ports by position, most significant bit first, and drops the
// bits above 31 of a wider port, so the outputs leave in three words.
module loop_top #(
  parameter int NINT = 20,
  parameter int ALPHA = 64,
  parameter int KP = 100,
  parameter int KI = 32,
  parameter int BAND = 32,
  parameter int FINE = 32,
  parameter int QNC = 1,
  parameter int START_CYCLES = 2
) (
  input  logic [22:0] din,
  output logic [31:0] dout_high,
  output logic [31:0] dout_middle,
  output logic [24:0] dout_low
);

  logic clk_ref, rst_n, div_clk, div_ld;
  logic [18:0] therm;
  assign {clk_ref, rst_n, div_clk, div_ld, therm} = din;

  logic [4:0] base;
  logic [3:0] tail;
  logic div_rst_n, pre, fdc_on, clamp;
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
    .clk_ref, .rst_n, .start, .div_clk, .div_ld, .therm,
    .nint(NINT[4:0]), .alpha(ALPHA[7:0]), .kp(KP[7:0]), .ki(KI[7:0]),
    .band(BAND[5:0]), .fine(FINE[6:0]), .qnc_en(QNC[0]),
    .base, .tail, .div_rst_n, .pre, .fdc_on, .clamp, .icp, .cb, .ft
  );

  assign {dout_high, dout_middle, dout_low} = {~base, ~tail, ~div_rst_n, ~pre, ~icp, ~cb, ~ft, fdc_on, clamp};
endmodule
