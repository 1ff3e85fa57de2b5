* Reference clock buffer
.subckt atc_refbuf VDD VSS REFIN REF

* FIRST STAGE
NP1 MID REFIN VDD VDD pmos_rvt l=20n nfin=2 $ light load on the source
NN1 MID REFIN VSS VSS nmos_rvt l=20n nfin=2 $ matches NP1
CWMID MID VSS {0.15f*wfac}

* OUTPUT STAGE
NP2 REF MID VDD VDD pmos_rvt l=20n nfin=8 $ fanout 4, edge under 20 ps into 5 fF
NN2 REF MID VSS VSS nmos_rvt l=20n nfin=8 $ matches NP2
CWREF REF VSS {1f*wfac}

.ends atc_refbuf
