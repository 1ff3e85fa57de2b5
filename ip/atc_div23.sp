.subckt atc_div23 VDD VSS CKI MODI P CKO MODO

* PRESCALER FLOP: Q1 <= !(Q1 | Q2), stored as Q1B
Nqa1 qa1 CKI VDD VDD pmos_rvt l=20n nfin=2 $ clocked pull-up, CKI edge sets speed
Nqa2 xa Q1B qa1 VDD pmos_rvt l=20n nfin=2 $ parallel pair of the stage-1 NAND
Nqa3 xa Q2B qa1 VDD pmos_rvt l=20n nfin=2 $ parallel pair of the stage-1 NAND
Nqa4 xa Q1B qa2 VSS nmos_rvt l=20n nfin=2 $ two in series, 2 fins each
Nqa5 qa2 Q2B VSS VSS nmos_rvt l=20n nfin=2 $ two in series, 2 fins each
Nqa6 ya CKI VDD VDD pmos_rvt l=20n nfin=2 $ precharge
Nqa7 ya xa qa3 VSS nmos_rvt l=20n nfin=3 $ fast evaluate keeps the stage-3 glitch small
Nqa8 qa3 CKI VSS VSS nmos_rvt l=20n nfin=3 $ fast evaluate keeps the stage-3 glitch small
Nqa9 Q1B ya VDD VDD pmos_rvt l=20n nfin=2 $ drives two inverters and wire
Nqa10 Q1B CKI qa4 VSS nmos_rvt l=20n nfin=2 $ output stack
Nqa11 qa4 ya VSS VSS nmos_rvt l=20n nfin=2 $ output stack

* SWALLOW FLOP: Q2 <= Q1 & M & P, stored as Q2B
Nqb1 qb1 CKI VDD VDD pmos_rvt l=20n nfin=2 $ clocked pull-up
Nqb2 xb Q1 qb1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqb3 xb M qb1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqb4 xb P qb1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqb5 xb Q1 qb2 VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqb6 qb2 M qb3 VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqb7 qb3 P VSS VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqb8 yb CKI VDD VDD pmos_rvt l=20n nfin=2 $ precharge
Nqb9 yb xb qb4 VSS nmos_rvt l=20n nfin=3 $ fast evaluate
Nqb10 qb4 CKI VSS VSS nmos_rvt l=20n nfin=3 $ fast evaluate
Nqb11 Q2B yb VDD VDD pmos_rvt l=20n nfin=2 $ output stack
Nqb12 Q2B CKI qb5 VSS nmos_rvt l=20n nfin=2 $ output stack
Nqb13 qb5 yb VSS VSS nmos_rvt l=20n nfin=2 $ output stack

* END-OF-CYCLE FLOP: M <= MODI & !Q1 & !Q2, stored as MB
Nqc1 qc1 CKI VDD VDD pmos_rvt l=20n nfin=2 $ clocked pull-up
Nqc2 xc MODI qc1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqc3 xc Q1B qc1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqc4 xc Q2B qc1 VDD pmos_rvt l=20n nfin=1 $ three-input NAND, light
Nqc5 xc MODI qc2 VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqc6 qc2 Q1B qc3 VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqc7 qc3 Q2B VSS VSS nmos_rvt l=20n nfin=3 $ three in series, wider
Nqc8 yc CKI VDD VDD pmos_rvt l=20n nfin=2 $ precharge
Nqc9 yc xc qc4 VSS nmos_rvt l=20n nfin=3 $ fast evaluate
Nqc10 qc4 CKI VSS VSS nmos_rvt l=20n nfin=3 $ fast evaluate
Nqc11 MB yc VDD VDD pmos_rvt l=20n nfin=2 $ output stack
Nqc12 MB CKI qc5 VSS nmos_rvt l=20n nfin=2 $ output stack
Nqc13 qc5 yc VSS VSS nmos_rvt l=20n nfin=2 $ output stack

* STATIC INVERTERS
Nia1 Q1 Q1B VDD VDD pmos_rvt l=20n nfin=1 $ internal Q1, one gate load
Nia2 Q1 Q1B VSS VSS nmos_rvt l=20n nfin=1 $ internal Q1, one gate load
Nib1 M MB VDD VDD pmos_rvt l=20n nfin=1 $ internal M, one gate load
Nib2 M MB VSS VSS nmos_rvt l=20n nfin=1 $ internal M, one gate load
Nio1 CKO Q1B VDD VDD pmos_rvt l=20n nfin=3 $ output clock into a buffer and wire
Nio2 CKO Q1B VSS VSS nmos_rvt l=20n nfin=2 $ output clock into a buffer and wire
Nim1 MODO MB VDD VDD pmos_rvt l=20n nfin=2 $ drives the next cell's MODI
Nim2 MODO MB VSS VSS nmos_rvt l=20n nfin=2 $ drives the next cell's MODI

* WIRE LOADS
Cw1 xa VSS {0.15f*wfac}
Cw2 ya VSS {0.15f*wfac}
Cw3 Q1B VSS {0.15f*wfac}
Cw4 xb VSS {0.15f*wfac}
Cw5 yb VSS {0.15f*wfac}
Cw6 Q2B VSS {0.15f*wfac}
Cw7 xc VSS {0.15f*wfac}
Cw8 yc VSS {0.15f*wfac}
Cw9 MB VSS {0.15f*wfac}
Cw10 Q1 VSS {0.15f*wfac}
Cw11 M VSS {0.15f*wfac}
Cw12 qa1 VSS {0.15f*wfac}
Cw13 qb1 VSS {0.15f*wfac}
Cw14 qc1 VSS {0.15f*wfac}
.ends atc_div23
