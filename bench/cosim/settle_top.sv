`timescale 1ps/1fs
// Settling-run wrapper: atc_ctrl with the behavioural oscillator, divider and one-shot counter in one simulation.

// Each analog-bound output feeds a dac_bridge and then an own inverter, so it leaves here
// inverted: FIRE leaves as it is to become FIREB. LOCK, FDC_ON, CLAMP, the divider reset
// and EARLYB's complement are probes and leave as they are.
module settle_top #(
  parameter int NINT = 20,
  parameter int ALPHA = 64,
  parameter int BAND = 32,
  parameter int FINE = 32,
  parameter int QNC = 1,
  parameter int START_CYCLES = 2,
  parameter int KDCO = 1440,  // kHz per fine LSB, from the oscillator fit
  parameter int DIV_HIGH = 4,
  parameter int RELEASE_EXTRA = 6,
  parameter real EARLY_OFFSET = 0.0,
  parameter real OUTPUT_DELAY = 0.0,
  parameter int WINDOW_BEFORE = 1,
  parameter int WINDOW_AFTER = DIV_HIGH + 2,
  parameter real FIRE_RISE = 0.0,  // one-shot counter fit, ps
  parameter real FIRE_FALL = 0.0,
  parameter real DNQ_RISE = 0.0,
  parameter real DNQ_FALL = 0.0,
  parameter string GAINS_FILE = "logic_gains.txt"
) (
  input  logic [20:0] din,
  output logic [14:0] dout
);

  logic clk_ref_in, rst_n;
  logic [18:0] therm;
  assign {clk_ref_in, rst_n, therm} = din;

  logic [4:0] base;
  logic [3:0] tail;
  logic div_rst_n, pre, fdc_on, clamp, lock, div, ld, earlyb, ckdco, fire, dnq;
  logic [5:0] icp, cb;
  logic [1:0] pv;
  logic [63:0] ft;

  // REGISTER SET-UP BEFORE THE FIRST REFERENCE EDGE
  // The wrapper writes entry 0 and a run command on a bus clock of its own between
  // the reset's release and the first reference edge, and stops that clock once the
  // sequencer holds the preset. The next reference edge then releases the divider and
  // puts the codes on the oscillator, as a start input on that edge did before. No
  // output moves while the bus clock runs. Re-centring stays off (band step 0) because
  // the oscillator fit holds one band.
  logic boot = 1'b1;
  logic boot_clk = 1'b0;
  logic sel = 1'b0, we = 1'b0;
  logic [6:0] addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic clk_ref;

  assign clk_ref = boot ? boot_clk : clk_ref_in;

  // LOOP GAINS
  // atc_seq takes an entry's gains as stored, and only calibration runs them through
  // atc_ctrl's own atc_gainnorm. Band search needs the whole oscillator, which this run
  // does not have, so the wrapper runs a second atc_gainnorm on the entry's KDCO and
  // writes what it gives, as calibration does.
  logic gain_start = 1'b0, gain_done, gain_error;
  logic [7:0] gain_kp, gain_ki;

  atc_gainnorm gains (
    .clk_ref(boot_clk), .rst_n, .start(gain_start), .kdco(KDCO[15:0]),
    .busy(), .done(gain_done), .kp(gain_kp), .ki(gain_ki), .error(gain_error)
  );

  task automatic tick();
    #1 boot_clk = 1'b1;
    #1 boot_clk = 1'b0;
  endtask

  task automatic write(input logic [6:0] address, input logic [15:0] data);
    sel = 1'b1; we = 1'b1; addr = address; wdata = data;
    tick();
    sel = 1'b0; we = 1'b0;
  endtask

  // The gains the sequencer gives the filter go to GAINS_FILE.
  int gains_file;

  task automatic set_up();
    write(7'h01, {3'b0, NINT[4:0], ALPHA[7:0]});
    write(7'h02, {9'b0, 3'd0, 2'b0, QNC[0], 1'b0});
    write(7'h04, 16'd0);
    write(7'h40, {1'b1, 2'b0, NINT[4:0], ALPHA[7:0]});
    write(7'h41, {2'b0, BAND[5:0], 1'b0, FINE[6:0]});
    write(7'h42, KDCO[15:0]);
    gain_start = 1'b1;
    tick();
    gain_start = 1'b0;
    while (!gain_done) tick();
    if (gain_error) $fatal(1, "settle_top: gain normalisation failed for KDCO %0d kHz", KDCO);
    write(7'h43, {gain_kp, gain_ki});
    write(7'h00, 16'd2);
    sel = 1'b1; addr = 7'h06;
    while (rdata[3:0] != 4'd8) begin
      if (rdata[3:0] == 4'd15) $fatal(1, "settle_top: the sequencer stopped with error %0d", dut.error_code);
      tick();
    end
    sel = 1'b1; addr = 7'h43;
    #1 gains_file = $fopen(GAINS_FILE, "w");
    $fdisplay(gains_file, "settle_top: gains held kp %0d ki %0d, entry word 0x%04h, KDCO %0d kHz", dut.kp, dut.ki, rdata, KDCO);
    $fclose(gains_file);
    sel = 1'b0;
    boot = 1'b0;
  endtask

  // The set-up waits for the fall of the deck's power-on pulse, which resets the logic,
  // and starts again at every later release of the reset.
  initial begin
    @(negedge rst_n);
    forever begin
      @(posedge rst_n);
      boot = 1'b1;
      fork : setup
        set_up();
        @(negedge rst_n);
      join_any
      disable setup;
      sel = 1'b0;
      we = 1'b0;
    end
  end

  always @(posedge clk_ref_in)
    if (boot) $fatal(1, "settle_top: register set-up still running at the first reference edge");

  atc_ctrl #(.BIAS_CYCLES(0), .HOLD_CYCLES(START_CYCLES)) dut (
    .clk_ref, .rst_n, .div_clk(div), .div_ld(ld), .therm,
    .sel, .we, .addr, .wdata, .rdata,
    .base, .tail, .div_rst_n, .pre, .fdc_on, .clamp, .lock, .icp, .pv, .cb, .ft
  );

  dco_div_model #(.DIV_HIGH(DIV_HIGH), .RELEASE_EXTRA(RELEASE_EXTRA), .EARLY_OFFSET(EARLY_OFFSET),
                  .OUTPUT_DELAY(OUTPUT_DELAY),
                  .WINDOW_BEFORE(WINDOW_BEFORE), .WINDOW_AFTER(WINDOW_AFTER)) standin (
    .rst_n(div_rst_n), .base, .tail, .ft, .div, .ld, .earlyb, .ckdco
  );

  oneshot_counter_model #(.FIRE_RISE(FIRE_RISE), .FIRE_FALL(FIRE_FALL), .DNQ_RISE(DNQ_RISE),
                          .DNQ_FALL(DNQ_FALL)) counter (
    .ckdco, .earlyb, .fire, .dnq
  );

  // The band is preset and the oscillator fit holds that band alone.
  always @(cb)
    if (rst_n && cb !== BAND[5:0]) $fatal(1, "settle_top: band %0d, but the oscillator fit is for band %0d", cb, BAND);

  assign dout = {~dnq, lock, ~pre, ~icp, ~div, fire, ~earlyb, fdc_on, clamp, div_rst_n};
endmodule
