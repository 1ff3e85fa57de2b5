.subckt atc_dcobuf VDD VSS IN CKOUT CKDCO

* INPUT STAGE
NPIN FIRST IN VDD VDD pmos_rvt l=20n nfin=6 $ about 1 fF on the ring node
NNIN FIRST IN VSS VSS nmos_rvt l=20n nfin=6 $ matches pmos drive
CWFIRST FIRST VSS {0.15f*wfac}

* MAIN CHAIN
NPMID SECOND FIRST VDD VDD pmos_rvt l=20n nfin=18 $ fanout 3
NNMID SECOND FIRST VSS VSS nmos_rvt l=20n nfin=18 $ fanout 3
NPOUT CKOUT SECOND VDD VDD pmos_rvt l=20n nfin=54 $ 20 fF tile load, fanout 3.5
NNOUT CKOUT SECOND VSS VSS nmos_rvt l=20n nfin=54 $ 20 fF tile load, fanout 3.5
CWSECOND SECOND VSS {0.15f*wfac}
CWCKOUT CKOUT VSS {1f*wfac}

* DIVIDER TAP
NPTAP CKDCO SECOND VDD VDD pmos_rvt l=20n nfin=12 $ divider input and one-shot, about 3 fF
NNTAP CKDCO SECOND VSS VSS nmos_rvt l=20n nfin=12 $ divider input and one-shot, about 3 fF
CWCKDCO CKDCO VSS {1f*wfac}
.ends atc_dcobuf
