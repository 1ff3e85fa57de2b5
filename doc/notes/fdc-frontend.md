# FDC front end: reference buffer, phase detector, one-shot, pump and bias

The front end turns each reference period into a charge on the integrating capacitor,
as in "Quantization Noise Cancellation for FDC-Based Fractional-N PLLs", section II-A,
eq. (1). The reference edge sets UP and the divider edge ends it. The divider edge
also fires the one-shot, which clocks the ADC and then sinks Icp for six DCO periods.

## Blocks

| block | design |
|---|---|
| atc_refbuf | two inverters, 2 and 8 fins |
| atc_pd | two kit DFFASRHQNx1, reset through an OR and two inverters. UP = Q(up) and not Q(div), so the reset loop is not in the UP path |
| atc_oneshot | DIV sets an ARM flip-flop. A six-stage token chain on CKDCO clears ARM and ends DN, and DN comes from its own flip-flop. CKADC is ARM through two inverters and a buffer (INVx2, INVx6) |
| atc_cp | long sources (lvt, 200 nm, 40 fins) whose wide cascodes are the switches. Their gates move between a cascode bias and the rail. A PRE transmission gate to VMID, with PRE also keeping both paths off. 300 fF to VSS |
| atc_bias | VDD divider for VRH, VMID, VRL and VQUARTER. An amplifier and PMOS master set 8 units of 2.77 uA on RREF. A binary DAC (ICP[5:0]) feeds wide-swing cascode diodes that copy the pump's paths (IBN, IBP) |

## Figures at tt (schematic)

| figure | value | bench |
|---|---|---|
| REF 20-80 % rise | 11.3 ps | refbuf |
| PD reset delay (UP width less REF-to-DIV) | 8.5 ps | pd |
| UP falls after DIV | 90 ps | pd |
| DN width | 5.997 periods (5.0625 and 6 GHz) | oneshot |
| d1 (DIV to CKADC) | 149 ps | oneshot |
| CKADC after UP falls | 60 ps | oneshot |
| d2 (DIV to DN) | 200 ps at 5.0625 GHz, 169 ps at 6 GHz | oneshot |
| CKADC width | 186 ps at 5.0625 GHz, 155 ps at 6 GHz | oneshot |
| Icp up / down at VC = 0.32 V, 1 ns pulses | 53.8 / 51.9 uA | cp |
| Icp error over 0.14-0.50 V | 4.3 % (ss 14.1 %) | cp |
| up/down mismatch at the middle | 3.8 % | cp |
| device capacitance on VC (both paths off) | 2.2 fF | cp |
| Icp at ICP = 16 / 20 / 24 / 63 (DC, UP path) | 44.4 / 55.1 / 64.3 / 114.6 uA | bias |
| k at ICP = 20 | 0.944 (ss 0.750, ff 1.208) | bias |
| VRH / VMID / VRL, Delta | 0.50 / 0.42 / 0.34 V, 32.0 mV | bias |

The atc_pd row and the refbuf, pd and oneshot figures above were taken with kit
flip-flops in the phase detector and the one-shot. The phase detector is now built of
our own static gates (fdc-pd-op-reset-loop.md, fdc-pd-reset-pulse.md), and from its
transistor schematic the pd bench at tt gives a reset delay of 4.67 ps and UP falling
43.5 ps after DIV (6.94 and 61.8 ps at ss, 3.16 and 31.4 ps at ff). With it the oneshot
bench at tt places CKADC 96.9 ps after UP falls, and the refbuf bench gives a REF edge
of 11.47 ps at tt.

## Loads and assumptions
- The CKADC load is 41 fF. That is 19 comparator clock inputs of 1.9 fF each (the
  tail and four precharge gates of atc_sacomp, found by charging them in a
  transient) plus 5 fF of wire.
- In the oneshot bench, DIV comes from a kit DFFHQNx1 on CKDCO and an INVx2. The
  margin of CKADC ahead of DN at 6 GHz (19 ps) depends on that clock-to-DIV delay.
- The ladder is taken as 20 x 1 kohm between VRH and VRL.
- UP is loaded by an INVx2 in the pd bench. In the bias and cp benches the pump itself
  is the load.

## Open
- cp_err misses at tt and ss (fdc-cp-linearity.md).
- k_fdc misses at ss and ff until the switched-capacitor reference lands
  (fdc-bias-corners.md).
- toc misses at ss, where the oneshot bench finds no complete DN pulse.
