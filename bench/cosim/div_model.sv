`timescale 1ps/1fs
// Behavioural stand-in for atc_div in the settling run, fitted to the divider testbench.

// Counts a base of B cycles, captures T and raises LD, then counts T cycles and raises DIV.
// After release it first waits RELEASE_EXTRA cycles, as the transistor divider's
// synchroniser does. Its output delay is the d_cosim instance's delay.
module div_model #(
  parameter int DIV_HIGH = 4,
  parameter int RELEASE_EXTRA = 6
) (
  input  logic [10:0] din,
  output logic [1:0] dout
);

  logic clk, rst_n;
  logic [4:0] base;
  logic [3:0] tail;
  assign {clk, rst_n, base, tail} = din;

  logic in_tail;
  logic [4:0] count;
  logic [3:0] tail_held;
  logic [3:0] settle;
  logic div, ld;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_tail <= 1'b0;
      count <= 5'd1;
      tail_held <= 4'd0;
      settle <= 4'(RELEASE_EXTRA);
      div <= 1'b0;
      ld <= 1'b0;
    end else if (settle != 4'd0) begin
      settle <= settle - 4'd1;
    end else if (!in_tail && count >= base) begin
      in_tail <= 1'b1;
      count <= 5'd1;
      tail_held <= tail;
      ld <= 1'b1;
      if (count >= 5'(DIV_HIGH)) div <= 1'b0;
    end else if (in_tail && count >= {1'b0, tail_held}) begin
      in_tail <= 1'b0;
      count <= 5'd1;
      div <= 1'b1;
      ld <= 1'b0;
    end else begin
      count <= count + 5'd1;
      if (!in_tail && count >= 5'(DIV_HIGH)) div <= 1'b0;
    end

  assign dout = {div, ld};
endmodule
