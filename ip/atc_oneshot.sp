* Divider-fired one-shot: ADC clock and a pump-down pulse of six DCO periods
.subckt atc_oneshot VDD VSS DIV CKDCO CKADC DN

* ARMING
* Static edge cell, as in atc_pd: DIV rising sets ARM (ARMN low), DN state
* D clears it, and V holds X low until DIV falls, so the width of DIV never
* matters.
NPAR MXA D VDD VDD pmos_rvt l=20n nfin=1 $ X pull-up, series with either
NPAV MX MV MXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, V branch
NPAC MX DIV MXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, DIV-low branch
NNAR MX D VSS VSS nmos_rvt l=20n nfin=1 $ D pulls X low
NNAV MX MV MXB VSS nmos_rvt l=20n nfin=1 $ holds X low until DIV falls
NNAC MXB DIV VSS VSS nmos_rvt l=20n nfin=1 $ holds X low until DIV falls
NPAI MV MX VDD VDD pmos_rvt l=20n nfin=1 $ V = not X, one gate
NNAI MV MX VSS VSS nmos_rvt l=20n nfin=1 $ V = not X, one gate
NPAS ARMN MX VDD VDD pmos_rvt l=20n nfin=2 $ clears ARMN when X falls
NNAE ARMN DIV MXS VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NNAS MXS MX VSS VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NPAQ ARM ARMN VDD VDD pmos_rvt l=20n nfin=1 $ keeper and delay line
NNAQ ARM ARMN VSS VSS nmos_rvt l=20n nfin=1 $ keeper and delay line
NPAK ARMN ARM VDD VDD pmos_rvt l=60n nfin=1 $ weak keeper, loses to set stack
NNAK ARMN ARM VSS VSS nmos_rvt l=60n nfin=1 $ weak keeper, loses to X pull-up
CWMXA MXA VSS {0.15f*wfac}
CWMX MX VSS {0.15f*wfac}
CWMXB MXB VSS {0.15f*wfac}
CWMV MV VSS {0.15f*wfac}
CWMXS MXS VSS {0.15f*wfac}
CWARMN ARMN VSS {0.15f*wfac}
CWARM ARM VSS {0.15f*wfac}

* COUNTER
* Four TSPC flip-flops on CKDCO: D (the DN state) and a three-bit Johnson
* count A, B, C. Each stores the complex gate of its first stage, so
*   D <= ARM | D & (!C | B),  A <= D & !C,  B <= A,  C <= B.
* ARM sets D on edge 1; A, B, C run 100 110 111 011 001 000 on edges
* 1-6, and the state D & C & !B ends D on edge 7. At rest every first stage
* has its pull-down on, so no internal node toggles with CKDCO between
* pulses.

* D: pull-down ARMN & (DB | C & BB)
NDP0 DT CKDCO VDD VDD pmos_rvt l=20n nfin=2 $ clocked pull-up, 2 PMOS below
NDP1 DX ARMN DT VDD pmos_rvt l=20n nfin=2 $ ARM branch
NDP2 DU DB DT VDD pmos_rvt l=20n nfin=2 $ hold branch, series
NDP3 DX C DU VDD pmos_rvt l=20n nfin=2 $ hold branch, parallel pair
NDP4 DX BB DU VDD pmos_rvt l=20n nfin=2 $ hold branch, parallel pair
NDN1 DX ARMN DW VSS nmos_rvt l=20n nfin=1 $ pull-down, no clock
NDN2 DW DB VSS VSS nmos_rvt l=20n nfin=1 $ pull-down, parallel branch
NDN3 DW C DV VSS nmos_rvt l=20n nfin=1 $ pull-down, series pair
NDN4 DV BB VSS VSS nmos_rvt l=20n nfin=1 $ pull-down, series pair
NDY1 DY CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ precharge
NDY2 DY DX DYS VSS nmos_rvt l=20n nfin=2 $ fast evaluate keeps the glitch small
NDY3 DYS CKDCO VSS VSS nmos_rvt l=20n nfin=2 $ fast evaluate keeps the glitch small
NDYK DY D VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, Y high at DC
NDXK DX DY VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, X high at DC
NDZ1 D DY VDD VDD pmos_rvt l=20n nfin=2 $ drives DB, arm reset, wire
NDZ2 D CKDCO DZS VSS nmos_rvt l=20n nfin=1 $ light, limits the glitch
NDZ3 DZS DY VSS VSS nmos_rvt l=20n nfin=1 $ light, limits the glitch
CWDT DT VSS {0.15f*wfac}
CWDU DU VSS {0.15f*wfac}
CWDX DX VSS {0.15f*wfac}
CWDW DW VSS {0.15f*wfac}
CWDV DV VSS {0.15f*wfac}
CWDY DY VSS {0.15f*wfac}
CWDYS DYS VSS {0.15f*wfac}
CWDZS DZS VSS {0.15f*wfac}
CWD D VSS {0.15f*wfac}

* A: pull-down DB | C
NAP0 AT CKDCO VDD VDD pmos_rvt l=20n nfin=2 $ clocked pull-up, 2 in series
NAP1 AU DB AT VDD pmos_rvt l=20n nfin=2 $ series pull-up
NAP2 AX C AU VDD pmos_rvt l=20n nfin=2 $ series pull-up
NAN1 AX DB VSS VSS nmos_rvt l=20n nfin=1 $ parallel pull-down
NAN2 AX C VSS VSS nmos_rvt l=20n nfin=1 $ parallel pull-down
NAY1 AY CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ precharge
NAY2 AY AX AYS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NAY3 AYS CKDCO VSS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NAYK AY A VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, Y high at DC
NAXK AX AY VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, X high at DC
NAZ1 A AY VDD VDD pmos_rvt l=20n nfin=1 $ one inverter load
NAZ2 A CKDCO AZS VSS nmos_rvt l=20n nfin=1 $ output stack
NAZ3 AZS AY VSS VSS nmos_rvt l=20n nfin=1 $ output stack
CWAT AT VSS {0.15f*wfac}
CWAU AU VSS {0.15f*wfac}
CWAX AX VSS {0.15f*wfac}
CWAY AY VSS {0.15f*wfac}
CWAYS AYS VSS {0.15f*wfac}
CWAZS AZS VSS {0.15f*wfac}
CWA A VSS {0.15f*wfac}

* B: pull-down AB
NBP0 BT CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ clocked pull-up
NBP1 BX AB BT VDD pmos_rvt l=20n nfin=1 $ input pull-up
NBN1 BX AB VSS VSS nmos_rvt l=20n nfin=1 $ input pull-down
NBY1 BY CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ precharge
NBY2 BY BX BYS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NBY3 BYS CKDCO VSS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NBYK BY B VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, Y high at DC
NBXK BX BY VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, X high at DC
NBZ1 B BY VDD VDD pmos_rvt l=20n nfin=1 $ one inverter load
NBZ2 B CKDCO BZS VSS nmos_rvt l=20n nfin=1 $ output stack
NBZ3 BZS BY VSS VSS nmos_rvt l=20n nfin=1 $ output stack
CWBT BT VSS {0.15f*wfac}
CWBX BX VSS {0.15f*wfac}
CWBY BY VSS {0.15f*wfac}
CWBYS BYS VSS {0.15f*wfac}
CWBZS BZS VSS {0.15f*wfac}
CWB B VSS {0.15f*wfac}

* C: pull-down BB
NCP0 CT CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ clocked pull-up
NCP1 CX BB CT VDD pmos_rvt l=20n nfin=1 $ input pull-up
NCN1 CX BB VSS VSS nmos_rvt l=20n nfin=1 $ input pull-down
NCY1 CY CKDCO VDD VDD pmos_rvt l=20n nfin=1 $ precharge
NCY2 CY CX CYS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NCY3 CYS CKDCO VSS VSS nmos_rvt l=20n nfin=2 $ fast evaluate
NCYK CY C VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, Y high at DC
NCXK CX CY VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, X high at DC
NCZ1 C CY VDD VDD pmos_rvt l=20n nfin=1 $ three gate loads
NCZ2 C CKDCO CZS VSS nmos_rvt l=20n nfin=1 $ output stack
NCZ3 CZS CY VSS VSS nmos_rvt l=20n nfin=1 $ output stack
CWCT CT VSS {0.15f*wfac}
CWCX CX VSS {0.15f*wfac}
CWCY CY VSS {0.15f*wfac}
CWCYS CYS VSS {0.15f*wfac}
CWCZS CZS VSS {0.15f*wfac}
CWC C VSS {0.15f*wfac}
CWCKDCO CKDCO VSS {1f*wfac}

* COMPLEMENTS
NIAP AB A VDD VDD pmos_rvt l=20n nfin=1 $ two gate loads
NIAN AB A VSS VSS nmos_rvt l=20n nfin=1 $ two gate loads
NIBP BB B VDD VDD pmos_rvt l=20n nfin=1 $ four gate loads
NIBN BB B VSS VSS nmos_rvt l=20n nfin=1 $ four gate loads
NIDP DB D VDD VDD pmos_rvt l=20n nfin=3 $ fast rise speeds the DN end
NIDN DB D VSS VSS nmos_rvt l=20n nfin=2 $ four gates and the DN driver
* Weak keepers make A, B and D static while CKDCO is low (and at DC).
NKAP A AB VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
NKAN A AB VSS VSS nmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
NKBP B BB VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
NKBN B BB VSS VSS nmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
NKDP D DB VDD VDD pmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
NKDN D DB VSS VSS nmos_rvt l=100n nfin=1 $ weak keeper, loses to output stack
CWAB AB VSS {0.15f*wfac}
CWBB BB VSS {0.15f*wfac}
CWDB DB VSS {0.15f*wfac}

* DOWN PULSE
* D rises through two stages and falls through one; the driver's skew
* makes up the difference, so that DN is six periods at the port.
NDNP DN DB VDD VDD pmos_rvt l=20n nfin=2 $ slower rise, trims the pulse
NDNN DN DB VSS VSS nmos_rvt l=20n nfin=4 $ fast fall, trims the pulse
CWDN DN VSS {1f*wfac}

* ADC CLOCK
* CKADC follows ARM through a delay line: high from d1 after DIV until D
* has cleared ARM.
NL1P L1 ARM VDD VDD pmos_rvt l=20n nfin=1 $ delay stage
NL1N L1 ARM VSS VSS nmos_rvt l=20n nfin=1 $ delay stage
NL2P L2 L1 VDD VDD pmos_rvt l=20n nfin=1 $ delay stage
NL2N L2 L1 VSS VSS nmos_rvt l=20n nfin=1 $ delay stage
NCKPP CKADCN L2 VDD VDD pmos_rvt l=20n nfin=3 $ fanout 4 into the driver
NCKPN CKADCN L2 VSS VSS nmos_rvt l=20n nfin=3 $ fanout 4 into the driver
NCKDP CKADC CKADCN VDD VDD pmos_rvt l=20n nfin=12 $ 41 fF of comparator clocks
NCKDN CKADC CKADCN VSS VSS nmos_rvt l=20n nfin=10 $ 41 fF of comparator clocks
CWL1 L1 VSS {0.15f*wfac}
CWL2 L2 VSS {0.15f*wfac}
CWCKADCN CKADCN VSS {0.15f*wfac}
CWCKADC CKADC VSS {1f*wfac}

.ends atc_oneshot
