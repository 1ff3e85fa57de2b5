* Set-reset phase detector with delayed reset
.subckt atc_pd VDD VSS REF DIV UP

* Each edge cell is static. X (armed) is 1 while its clock is low; RESET
* clears it, and V = not X holds it low until the clock falls, so the cell
* cannot set twice on one clock-high phase. The clock rising with X high
* pulls the inverted output low; a weak keeper holds it between events.

* REFERENCE CELL
NPUR UXA RESET VDD VDD pmos_rvt l=20n nfin=1 $ X pull-up, series with either
NPUV UX UV UXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, V branch
NPUC UX REF UXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, clock-low branch
NNUR UX RESET VSS VSS nmos_rvt l=20n nfin=1 $ reset pulls X low
NNUV UX UV UXB VSS nmos_rvt l=20n nfin=1 $ holds X low until clock falls
NNUC UXB REF VSS VSS nmos_rvt l=20n nfin=1 $ holds X low until clock falls
NPUI UV UX VDD VDD pmos_rvt l=20n nfin=1 $ V = not X, one gate
NNUI UV UX VSS VSS nmos_rvt l=20n nfin=1 $ V = not X, one gate
NPUS UPN UX VDD VDD pmos_rvt l=20n nfin=2 $ clears UPN when X falls
NNUE UPN REF US VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NNUS US UX VSS VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NPUQ UPQ UPN VDD VDD pmos_rvt l=20n nfin=1 $ keeper drive only
NNUQ UPQ UPN VSS VSS nmos_rvt l=20n nfin=1 $ keeper drive only
NPUK UPN UPQ VDD VDD pmos_rvt l=60n nfin=1 $ weak keeper, loses to set stack
NNUK UPN UPQ VSS VSS nmos_rvt l=60n nfin=1 $ weak keeper, loses to X pull-up
CWUXA UXA VSS {0.15f*wfac}
CWUX UX VSS {0.15f*wfac}
CWUXB UXB VSS {0.15f*wfac}
CWUV UV VSS {0.15f*wfac}
CWUS US VSS {0.15f*wfac}
CWUPN UPN VSS {0.15f*wfac}
CWUPQ UPQ VSS {0.15f*wfac}

* DIVIDER CELL
NPDR DXA RESET VDD VDD pmos_rvt l=20n nfin=1 $ X pull-up, series with either
NPDV DX DV DXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, V branch
NPDC DX DIV DXA VDD pmos_rvt l=20n nfin=1 $ X pull-up, clock-low branch
NNDR DX RESET VSS VSS nmos_rvt l=20n nfin=1 $ reset pulls X low
NNDV DX DV DXB VSS nmos_rvt l=20n nfin=1 $ holds X low until clock falls
NNDC DXB DIV VSS VSS nmos_rvt l=20n nfin=1 $ holds X low until clock falls
NPDI DV DX VDD VDD pmos_rvt l=20n nfin=1 $ V = not X, one gate
NNDI DV DX VSS VSS nmos_rvt l=20n nfin=1 $ V = not X, one gate
NPDS DIVN DX VDD VDD pmos_rvt l=20n nfin=2 $ clears DIVN when X falls
NNDE DIVN DIV DS VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NNDS DS DX VSS VSS nmos_rvt l=20n nfin=2 $ set stack, sets the edge
NPDQ DIVQ DIVN VDD VDD pmos_rvt l=20n nfin=2 $ also ends UP
NNDQ DIVQ DIVN VSS VSS nmos_rvt l=20n nfin=2 $ also ends UP
NPDK DIVN DIVQ VDD VDD pmos_rvt l=60n nfin=1 $ weak keeper, loses to set stack
NNDK DIVN DIVQ VSS VSS nmos_rvt l=60n nfin=1 $ weak keeper, loses to X pull-up
CWDXA DXA VSS {0.15f*wfac}
CWDX DX VSS {0.15f*wfac}
CWDXB DXB VSS {0.15f*wfac}
CWDV DV VSS {0.15f*wfac}
CWDS DS VSS {0.15f*wfac}
CWDIVN DIVN VSS {0.15f*wfac}
CWDIVQ DIVQ VSS {0.15f*wfac}

* RESET PATH
* RESET = NOR(UPN, DIVN) through two inverters. The loop (X, UPN or DIVN,
* NOR, two inverters) holds RESET for about five gate delays, long after
* both X nodes have latched low.
NRP1 RNA UPN VDD VDD pmos_rvt l=20n nfin=1 $ NOR series pair
NRP2 RNOR DIVN RNA VDD pmos_rvt l=20n nfin=1 $ NOR series pair
NRN1 RNOR UPN VSS VSS nmos_rvt l=20n nfin=1 $ NOR parallel pair
NRN2 RNOR DIVN VSS VSS nmos_rvt l=20n nfin=1 $ NOR parallel pair
NRD1P RESETB RNOR VDD VDD pmos_rvt l=20n nfin=1 $ delay stage
NRD1N RESETB RNOR VSS VSS nmos_rvt l=20n nfin=1 $ delay stage
NRD2P RESET RESETB VDD VDD pmos_rvt l=20n nfin=2 $ drives 6 gates and wire
NRD2N RESET RESETB VSS VSS nmos_rvt l=20n nfin=2 $ drives 6 gates and wire
CWRNA RNA VSS {0.15f*wfac}
CWRNOR RNOR VSS {0.15f*wfac}
CWRESETB RESETB VSS {0.15f*wfac}
CWRESET RESET VSS {0.15f*wfac}

* OUTPUT
* UP = NOR(UPN, DIVQ): the divider cell ends UP directly, so the reset
* loop adds nothing to the UP pulse, and a divider edge ahead of the
* reference edge gives no UP pulse. DIVQ falls one inverter after UPN
* rises, so the reset leaves no glitch.
NOP1 ONA UPN VDD VDD pmos_rvt l=20n nfin=3 $ series pair into the pump input
NOP2 UP DIVQ ONA VDD pmos_rvt l=20n nfin=3 $ series pair into the pump input
NON1 UP UPN VSS VSS nmos_rvt l=20n nfin=2 $ parallel pair
NON2 UP DIVQ VSS VSS nmos_rvt l=20n nfin=2 $ parallel pair, ends UP
CWONA ONA VSS {0.15f*wfac}
CWUP UP VSS {1f*wfac}

.ends atc_pd
