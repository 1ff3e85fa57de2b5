`timescale 1ps/1fs
// Behavioural oscillator, buffer tap and divider of the settling run, fitted at the corner.

// The oscillator runs inside the logic's simulation, so no 6 GHz node is ever analog.
// Its frequency follows the fine units switched in, interpolated between the points of
// the oscillator fit (FIT_FILE: "units hertz" a line). The divider counts its rising
// edges as atc_div does and raises DIV a delay after the edge that ends a period, the
// delay taken from the divider fit for that modulus (DELAY_FILE: "modulus ps" a line).
// EARLYB, the complement of DIV that the one-shot takes, moves EARLY_OFFSET from DIV.
// CKDCO leaves the model only for its first POWER_UP_EDGES edges and from
// WINDOW_BEFORE cycles ahead of each divider edge until WINDOW_AFTER edges after it.
// The window must cover the one-shot's count of six and outlast DIV's high time by two
// edges, so that the one-shot's base stages see EARLYB return. The oscillator's rising
// edges go to EDGE_FILE, in ps, as they leave the co-simulation.
module dco_div_model #(
  parameter int DIV_HIGH = 4,
  parameter int RELEASE_EXTRA = 6,
  parameter int WINDOW_BEFORE = 1,
  parameter int WINDOW_AFTER = DIV_HIGH + 2,
  parameter int POWER_UP_EDGES = 0,
  parameter string FIT_FILE = "standin_dco.txt",
  parameter string DELAY_FILE = "standin_div.txt",
  parameter string EDGE_FILE = "dco_edges.txt",
  parameter real EARLY_OFFSET = 0.0,  // ps, EARLYB's fall after DIV's rise
  parameter real OUTPUT_DELAY = 0.0  // ps, added by the co-simulation bridge to every output
) (
  input  logic        rst_n,
  input  logic [4:0]  base,
  input  logic [3:0]  tail,
  input  logic [63:0] ft,
  output logic        div = 1'b0,
  output logic        ld = 1'b0,
  output logic        earlyb = 1'b1,
  output logic        ckdco
);

  localparam int MAX_POINTS = 65;

  initial
    if (WINDOW_AFTER < DIV_HIGH + 2 || WINDOW_AFTER > 30)
      $fatal(1, "dco_div_model: a CKDCO window of %0d edges for DIV high %0d cycles", WINDOW_AFTER, DIV_HIGH);

  // FITS
  real fit_units [0:MAX_POINTS-1];
  real fit_hertz [0:MAX_POINTS-1];
  int  fit_count;
  real delay_ps [0:31];

  initial begin
    int fd, modulus, found;
    real units, hertz, ps;

    fd = $fopen(FIT_FILE, "r");
    if (fd == 0) $fatal(1, "dco_div_model: cannot open %s", FIT_FILE);
    fit_count = 0;
    while (fit_count < MAX_POINTS && $fscanf(fd, "%f %f\n", units, hertz) == 2) begin
      fit_units[fit_count] = units;
      fit_hertz[fit_count] = hertz;
      fit_count++;
    end
    $fclose(fd);
    if (fit_count < 2) $fatal(1, "dco_div_model: %s holds %0d points", FIT_FILE, fit_count);

    for (int d = 0; d < 32; d++) delay_ps[d] = -1.0;
    fd = $fopen(DELAY_FILE, "r");
    if (fd == 0) $fatal(1, "dco_div_model: cannot open %s", DELAY_FILE);
    found = 0;
    while ($fscanf(fd, "%d %f\n", modulus, ps) == 2) begin
      if (modulus < 0 || modulus > 31) $fatal(1, "dco_div_model: modulus %0d in %s", modulus, DELAY_FILE);
      delay_ps[modulus] = ps;
      found++;
    end
    $fclose(fd);
    if (found == 0) $fatal(1, "dco_div_model: %s is empty", DELAY_FILE);
  end

  // OSCILLATOR
  // A code change takes effect at the next half period. With one code step of
  // under 500 ppm a reference period, that misplaces an edge by under 0.05 ps.
  function automatic real frequency(input int units);
    int k;
    k = 0;
    while (k < fit_count - 2 && units > fit_units[k + 1]) k++;
    return fit_hertz[k] + (fit_hertz[k + 1] - fit_hertz[k]) * (units - fit_units[k])
           / (fit_units[k + 1] - fit_units[k]);
  endfunction

  logic dco = 1'b0;
  real  next_edge;
  int   edges_fd;

  initial begin
    edges_fd = $fopen(EDGE_FILE, "w");
    next_edge = 0.0;
    #1;
    forever begin
      next_edge = next_edge + 0.5e12 / frequency($countones(ft));
      #(next_edge - $realtime) dco = ~dco;
      if (dco) begin
        $fdisplay(edges_fd, "%.4f", $realtime + OUTPUT_DELAY);
        $fflush(edges_fd);
      end
    end
  end

  // DIVIDER
  // As atc_div: a base of B cycles, then T read and LD raised, then T cycles to
  // the edge. After release it first waits RELEASE_EXTRA cycles, as the
  // transistor divider's synchroniser does.
  logic       in_tail, div_early, ld_early;
  logic [4:0] count;
  logic [3:0] tail_held;
  logic [3:0] settle;
  logic [4:0] since_edge;
  logic [4:0] modulus;

  always_ff @(posedge dco or negedge rst_n)
    if (!rst_n) begin
      in_tail <= 1'b0;
      count <= 5'd1;
      tail_held <= 4'd0;
      settle <= 4'(RELEASE_EXTRA);
      div_early <= 1'b0;
      ld_early <= 1'b0;
      since_edge <= 5'd31;
      modulus <= 5'd0;
    end else if (settle != 4'd0) begin
      settle <= settle - 4'd1;
    end else if (!in_tail && count >= base) begin
      in_tail <= 1'b1;
      count <= 5'd1;
      tail_held <= tail;
      modulus <= base + 5'(tail);
      ld_early <= 1'b1;
      if (since_edge != 5'd31) since_edge <= since_edge + 5'd1;
      if (since_edge + 5'd1 >= 5'(DIV_HIGH)) div_early <= 1'b0;
    end else if (in_tail && count >= {1'b0, tail_held}) begin
      in_tail <= 1'b0;
      count <= 5'd1;
      div_early <= 1'b1;
      ld_early <= 1'b0;
      since_edge <= 5'd0;
    end else begin
      count <= count + 5'd1;
      if (since_edge != 5'd31) since_edge <= since_edge + 5'd1;
      if (since_edge + 5'd1 >= 5'(DIV_HIGH)) div_early <= 1'b0;
    end

  // OUTPUT DELAY
  real late, early_late;

  always @(div_early or ld_early) begin
    // Only the reset state has no modulus, and then nothing moves.
    late = modulus == 5'd0 ? 0.0 : delay_ps[modulus];
    if (late < 0.0) $fatal(1, "dco_div_model: no fitted delay for modulus %0d", modulus);
    div <= #(late) div_early;
    ld <= #(late) ld_early;
    early_late = late + EARLY_OFFSET < 0.0 ? 0.0 : late + EARLY_OFFSET;
    earlyb <= #(early_late) ~div_early;
  end

  // CKDCO WINDOW
  // The window changes only while the clock is low, so the one-shot never sees a
  // runt edge.
  logic near_edge;
  logic window = 1'b0;

  assign near_edge = (in_tail && {1'b0, tail_held} - count < 5'(WINDOW_BEFORE)) || since_edge < 5'(WINDOW_AFTER);

  always_ff @(negedge dco or negedge rst_n)
    if (!rst_n) window <= 1'b0;
    else window <= near_edge;

  // On the chip the one-shot is clocked long before the loop closes. CKDCO therefore
  // also passes for the first POWER_UP_EDGES edges, while PRE still holds VC, so that
  // the one-shot leaves its power-up state (CKADC or DN high) before the first FDC
  // edge instead of firing at it.
  int power_up_left = POWER_UP_EDGES;

  always @(negedge dco)
    if (power_up_left > 0) power_up_left <= power_up_left - 1;

  assign ckdco = dco & (window || power_up_left > 0);

endmodule

// Counter of the one-shot: base detect, FIRE and the count of six, fitted at the corner.
// FIRE and DNQ follow atc_oneshot's flops and gates edge for edge, clocked by the
// stand-in's CKDCO and sampling its EARLYB, and leave a fitted delay after the clock edge
// that moves them. The delays are chosen so that atc_oneshot_drive, fed through the
// bench's gate, puts CKADC and DN where the whole transistor one-shot does.
module oneshot_counter_model #(
  parameter real FIRE_RISE = 0.0,  // ps after E1
  parameter real FIRE_FALL = 0.0,  // ps after E2
  parameter real DNQ_RISE = 0.0,   // ps after E2
  parameter real DNQ_FALL = 0.0    // ps after E8
) (
  input  logic ckdco,
  input  logic earlyb,
  output logic fire = 1'b0,
  output logic dnq = 1'b0
);

  initial
    if (FIRE_RISE < 0.0 || FIRE_FALL < 0.0 || DNQ_RISE < 0.0 || DNQ_FALL < 0.0)
      $fatal(1, "oneshot_counter_model: a negative delay");

  // BASE DETECT
  logic base1 = 1'b0, base2 = 1'b0;
  logic fire_now;

  always @(posedge ckdco) begin
    base1 <= ~earlyb;
    base2 <= base1;
  end

  assign fire_now = base1 & ~base2;

  // COUNT OF SIX PERIODS
  // A three-bit Johnson count while DNQ is high; c and not b ends the pulse.
  logic dnq_now = 1'b0, a = 1'b0, b = 1'b0, c = 1'b0;

  always @(posedge ckdco) begin
    dnq_now <= (dnq_now & ~(c & ~b)) | fire_now;
    a <= dnq_now & ~c;
    b <= dnq_now & a;
    c <= dnq_now & b;
  end

  // OUTPUT DELAY
  always @(fire_now) fire <= #(fire_now ? FIRE_RISE : FIRE_FALL) fire_now;
  always @(dnq_now) dnq <= #(dnq_now ? DNQ_RISE : DNQ_FALL) dnq_now;

endmodule
