.subckt atc_div VDD VSS CKIN RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD

* CLOCK INPUT
Xck1 VSS VDD CKIN ckn INVx2_ASAP7_75t_R $ light load on the oscillator buffer tap
Xck2 VSS VDD ckn cki INVx3_ASAP7_75t_R $ sharp edge into the six clocked gates of the cell

* PRESCALER
* Each sub-count (base, then tail) is k cycles of ck1 taken from floor(count/2);
* the first of them lasts 3 input cycles when the count is odd. The cell reads
* its P one input cycle after the ck1 edge that starts a sub-count.
Xpre VDD VSS cki term psw ck1o modo atc_div23
Xckb VSS VDD ck1o ck1 BUFx4_ASAP7_75t_R $ eight flip-flop clocks and wire

* RESET SYNCHRONISER
* Asserts at once and releases on a ck1 edge, so the counter leaves reset a
* whole ck1 period before the edge that starts the first base count.
Xrs VSS VDD ck1 VDD RSTN VDD rsq DFFASRHQNx1_ASAP7_75t_R
Xrsi VSS VDD rsq rsn INVx2_ASAP7_75t_R $ eight reset pins and wire

* COUNTER
* c counts ck1 cycles down to 1 (term); it resets to 1 in the tail phase, so
* the first ck1 edge after release starts a base count.
Xc0 VSS VDD ck1 n0 VDD rsn c0n DFFASRHQNx1_ASAP7_75t_R
Xc1 VSS VDD ck1 n1 rsn VDD c1n DFFASRHQNx1_ASAP7_75t_R
Xc2 VSS VDD ck1 n2 rsn VDD c2n DFFASRHQNx1_ASAP7_75t_R
Xc3 VSS VDD ck1 n3 rsn VDD c3n DFFASRHQNx1_ASAP7_75t_R
Xt1 VSS VDD c1n c2n c3n t123 NAND3xp33_ASAP7_75t_R
Xt2 VSS VDD c0n t123 term NOR2x1_ASAP7_75t_R $ fan-out of five with the cell's MODI

* count - 1
Xd1 VSS VDD c1n c0n d1 XNOR2xp5_ASAP7_75t_R
Xa01 VSS VDD c1n c0n a01 AND2x2_ASAP7_75t_R
Xd2 VSS VDD c2n a01 d2 XNOR2xp5_ASAP7_75t_R
Xa012 VSS VDD c2n c1n c0n a012 AND3x1_ASAP7_75t_R
Xd3 VSS VDD c3n a012 d3 XNOR2xp5_ASAP7_75t_R

* load: base half-count B[4:1] at the end of a tail, tail half-count T[3:1] at the end of a base
Xlb VSS VDD term ph lb AND2x2_ASAP7_75t_R
Xlt VSS VDD term phn lt AND2x2_ASAP7_75t_R
Xn0 VSS VDD lt T1 c0n lb B1 n0 AO221x1_ASAP7_75t_R
Xn1 VSS VDD lt T2 d1 lb B2 n1 AO221x1_ASAP7_75t_R
Xn2 VSS VDD lt T3 d2 lb B3 n2 AO221x1_ASAP7_75t_R
Xn3 VSS VDD lb B4 d3 n3 AO21x1_ASAP7_75t_R

* PHASE, SWALLOW BIT AND OUTPUTS
* ph is high in the tail. The swallow flop loads the bit of the phase that the
* next ck1 edge starts; only its value at a term edge reaches the cell.
Xph VSS VDD ck1 phd VDD rsn phn DFFASRHQNx1_ASAP7_75t_R
Xphi VSS VDD phn ph INVx2_ASAP7_75t_R
Xphd VSS VDD ph term phd XOR2xp5_ASAP7_75t_R
Xsw VSS VDD phn T0 B0 ph swd AOI22xp5_ASAP7_75t_R
Xswf VSS VDD ck1 swd VDD rsn psw DFFASRHQNx1_ASAP7_75t_R

* arm is set by the first base end after reset, so the first DIV edge closes a full period
Xarm VSS VDD ck1 armd rsn VDD armn DFFASRHQNx1_ASAP7_75t_R
Xarmi VSS VDD armn arm INVx1_ASAP7_75t_R
Xarmd VSS VDD lt arm armd OR2x2_ASAP7_75t_R
Xdiv VSS VDD arm phn DIV AND2x2_ASAP7_75t_R $ phase detector clock and logic
Xld VSS VDD arm ph LD AND2x2_ASAP7_75t_R $ rises a gate delay after the capture edge

* WIRE LOADS
Cw1 CKIN VSS {1f*wfac}
Cw2 ckn VSS {0.15f*wfac}
Cw3 cki VSS {1f*wfac}
Cw4 ck1o VSS {0.15f*wfac}
Cw5 ck1 VSS {1f*wfac}
Cw6 modo VSS {0.15f*wfac}
Cw7 term VSS {0.15f*wfac}
Cw8 psw VSS {0.15f*wfac}
Cw9 RSTN VSS {1f*wfac}
Cw10 rsq VSS {0.15f*wfac}
Cw11 rsn VSS {1f*wfac}
Cw12 c0n VSS {0.15f*wfac}
Cw13 c1n VSS {0.15f*wfac}
Cw14 c2n VSS {0.15f*wfac}
Cw15 c3n VSS {0.15f*wfac}
Cw16 n0 VSS {0.15f*wfac}
Cw17 n1 VSS {0.15f*wfac}
Cw18 n2 VSS {0.15f*wfac}
Cw19 n3 VSS {0.15f*wfac}
Cw20 t123 VSS {0.15f*wfac}
Cw21 d1 VSS {0.15f*wfac}
Cw22 d2 VSS {0.15f*wfac}
Cw23 d3 VSS {0.15f*wfac}
Cw24 a01 VSS {0.15f*wfac}
Cw25 a012 VSS {0.15f*wfac}
Cw26 lb VSS {0.15f*wfac}
Cw27 lt VSS {0.15f*wfac}
Cw28 phn VSS {0.15f*wfac}
Cw29 ph VSS {0.15f*wfac}
Cw30 phd VSS {0.15f*wfac}
Cw31 swd VSS {0.15f*wfac}
Cw32 armn VSS {0.15f*wfac}
Cw33 arm VSS {0.15f*wfac}
Cw34 armd VSS {0.15f*wfac}
Cw35 DIV VSS {1f*wfac}
Cw36 LD VSS {1f*wfac}
Cw37 B0 VSS {1f*wfac}
Cw38 B1 VSS {1f*wfac}
Cw39 B2 VSS {1f*wfac}
Cw40 B3 VSS {1f*wfac}
Cw41 B4 VSS {1f*wfac}
Cw42 T0 VSS {1f*wfac}
Cw43 T1 VSS {1f*wfac}
Cw44 T2 VSS {1f*wfac}
Cw45 T3 VSS {1f*wfac}
.ends atc_div
