# Design rules

These rules hold for every block of aritileclock. The ports below are fixed, because the
loop testbench and the logic connect to them by position.

## Circuits

- One block per file, `ip/<block>.sp`, as a hand-written `.subckt` with the ports below.
- Devices are ASAP7 BSIM-CMG instances whose names start with `N`:
  `Nname d g s b nmos_rvt l=20n nfin=2` (models `nmos_rvt`, `pmos_rvt`, `nmos_lvt`,
  `pmos_lvt`, `nmos_slvt`, `pmos_slvt`). The bulk goes to the matching rail.
- Each device carries a short comment at the end of its line (` $ reason`) giving the reason
  for its size.
- The global parameters `vdd`, `rfac`, `cfac` and `wfac` come from the corner. Every
  resistor is written `{R*rfac}` and every capacitor `{C*cfac}`. Device capacitance does not
  scale.
- Estimated wire loads go on every net as explicit capacitors to VSS: `{0.15f*wfac}` on
  local nets and `{1f*wfac}` on bias, clock and long control nets. Wire loads do not take
  `cfac`.
- Logic inside a block is built of our own transistor gates, with estimated wire loads
  like every other net. Each gate is a subcircuit in the block's file, named after the
  block (`atc_pd_nand2`), with the ports `VDD VSS` first.
- Kit standard cells are not used inside a block. Their netlists bring the kit's extracted
  RC into every loop run, and Newton fails at edges through them
  (doc/notes/loop-newton-kit-cells.md).

## Ports

| block | ports, in order |
|---|---|
| atc_refbuf | VDD VSS REFIN REF |
| atc_pd | VDD VSS REF DIV UP |
| atc_oneshot | VDD VSS EARLYB CKDCO CKADC DN |
| atc_cp | VDD VSS UP DN IBP IBN VCASN VCASP PRE VMID VC |
| atc_bias | VDD VSS CKREF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID |
| atc_sacomp | VDD VSS CK INP INN Q QB |
| atc_ladder | VSS VRH VRL T0 ... T18 |
| atc_adc | VDD VSS CK VIN VRH VRL Q0 ... Q18 |
| atc_div23 | VDD VSS CKI MODI P CKO MODO |
| atc_div | VDD VSS CKIN RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD EARLYB |
| atc_dco | VDD VSS PV0 PV1 CB0 ... CB5 FT0 ... FT63 OUT |
| atc_dcobuf | VDD VSS IN CKOUT CKDCO |

Bit 0 is the least significant. `Q0` is the comparator on the lowest ladder tap, so the
ADC output is a thermometer code that fills from `Q0` up as VIN rises.

## Signal conventions

| quantity | value |
|---|---|
| reference | 250 MHz, rising edges at t_n |
| loop test point | N = 20.125 (Nint = 20, alpha = 0.125), 5.03125 GHz |
| ADC step | Delta = 32 mV, fine step 8 mV, 19 thresholds at VMID + Delta(-2.25 + 0.25 j), j = 0..18 |
| ladder ends | VRL = VMID - 80 mV, VRH = VMID + 80 mV, VMID = 0.42 V at typical |
| pump | Icp = k C_int Delta f, k = 0.95, C_int about 340 fF (300 fF and the ADC's input while its clock is low), so about Nint x 2.6 uA |
| one-shot | EARLYB falls with the CKDCO edge E0 that launches DIV and is caught at E1; CKADC is high for a little over one CKDCO period from E1, and DN runs from E2 to E8 (M = 6 periods); CKADC rises d1 after DIV, at least 30 ps after UP falls |
| divider | modulus D = B + T. B (5..16) is static; T (3..15) is read when the base count of B cycles ends, and LD rises then. In the loop B = Nint - 9 and T = 9 - (2 y[n] - y[n-1]) |

## Testbenches

- One plain ngspice deck per bench, `bench/<name>.sp`, with a title line. The deck sets
  defaults for running by hand (`.param vdd=0.7 rfac=1 cfac=1 wfac=1`) and includes its
  blocks with `.include ../ip/<block>.sp`; the sign-off command replaces both with the
  corner's.
- Clocks and data enter through a real source impedance with real edges: a PWL or pulse
  source, a series resistor and an inverter. No ideal switch, delay or amplifier stands
  between blocks. Each block is loaded by its next stage, or by an inverter where the next
  stage is logic.
- Where the run is short, kit cells may serve as these drivers and loads
  (`INVx1_ASAP7_75t_R` and the like). Note that their port order is `VSS VDD ...`, the
  reverse of the blocks. The loop bench uses an inverter of its own (`loop_gate` in
  bench/loop.py) for the reason given under Circuits.
- Figures are printed as `name = number` (`.meas`, or `echo`/`print` in a `.control`
  block) in the unit that the row names.
- `.option` uses trap integration; a step of 1 ps or less. One thread (`set num_threads=1`).
- Run one bench at one corner while designing:
  `signoff sim signoff/pll.toml <bench> --corner tt`.
- A bench's cell, bench and rows stand in `signoff/parts/<block>.toml`, which
  `signoff/pll.toml` includes.
