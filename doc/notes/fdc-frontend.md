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
| atc_bias | VDD divider for VRH, VMID, VRL and VQUARTER. An amplifier and PMOS master hold the average of SREF at VRL, where a 126 fF capacitor switched by CKREF (non-overlapping phases from own gates) draws VRL x CS x fref: 4 units of 2.5 uA. A binary DAC (ICP[5:0]) of gate-switched units feeds wide-swing cascode diodes that copy the pump's paths (IBN, IBP) |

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
| Icp up / down at VC = 0.32 V, 1 ns pulses | 49.6 / 50.0 uA | cp |
| Icp error over 0.14-0.50 V | 5.9 % (ss 17.3 %, ff 3.7 %) | cp |
| up/down mismatch at the middle | −0.8 % | cp |
| k from the DN drop at ICP = 16 / 20 / 24 | 0.970 / 0.956 / 0.933 | bias |
| k at ICP = 20 | 0.956 (ss 0.916, ff 0.952) | bias |
| VRH / VMID / VRL, Delta | 0.500 / 0.420 / 0.340 V, 32.00 mV | bias |
| bias block supply, and its part above the static current | 144 uW, 0.32 uW | bias |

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
- The bias and cp benches load VC with atc_adc and its ladder, clocked once a period
  between UP and DN, and drive CKREF through atc_refbuf as in the loop.
- UP is loaded by an INVx2 in the pd bench. In the bias and cp benches the pump itself
  is the load.

## Open
- cp_err misses at tt and ss (fdc-cp-linearity.md).
- k falls with the code, to 0.862 at ICP = 24 at ss (doc/attempts/k_fdc-1.md).
- toc misses at ss, where the oneshot bench finds no complete DN pulse.
