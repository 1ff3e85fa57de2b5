.subckt atc_sacomp VDD VSS CK INP INN Q QB

* INPUT PAIR AND TAIL
NINP DRAINP INP TAIL VSS nmos_lvt l=20n nfin=56 $ 15mV/sqrt(56): pair sigma 2.8 mV
NINN DRAINN INN TAIL VSS nmos_lvt l=20n nfin=56 $ matches NINP
NTAIL TAIL CK VSS VSS nmos_lvt l=20n nfin=16 $ precharge off before the pair draws, 50 ps decision at ss

* REGENERATIVE LATCH
NLATP LATP LATN DRAINP VSS nmos_lvt l=20n nfin=24 $ gain 0.32 to input: 1.0 mV of offset
NLATN LATN LATP DRAINN VSS nmos_lvt l=20n nfin=24 $ matches NLATP
NPLATP LATP LATN VDD VDD pmos_lvt l=20n nfin=6 $ restores high side to VDD
NPLATN LATN LATP VDD VDD pmos_lvt l=20n nfin=6 $ matches NPLATP

* PRECHARGE
* TAIL is precharged too. Left floating, it charges back to VIN - Vth for nanoseconds
* and returns the input pair's channel charge to VIN only partly by the next edge.
NPRELATP LATP CK VDD VDD pmos_lvt l=20n nfin=2 $ reset well inside the low phase, weak against the tail
NPRELATN LATN CK VDD VDD pmos_lvt l=20n nfin=2 $ matches NPRELATP
NPREDRAINP DRAINP CK VDD VDD pmos_lvt l=20n nfin=2 $ clears pair drains, no memory
NPREDRAINN DRAINN CK VDD VDD pmos_lvt l=20n nfin=2 $ matches NPREDRAINP
NPRETAIL TAIL CK VDD VDD pmos_lvt l=20n nfin=4 $ same tail state every cycle

* OUTPUT BUFFERS
* Equal inverters isolate LATP and LATN from the latch, whose input load depends on
* its state; fed directly, a NAND latch gave the comparator 1.6 mV of hysteresis.
NSET SET LATP VSS VSS nmos_lvt l=20n nfin=2 $ low in precharge
NPSET SET LATP VDD VDD pmos_lvt l=20n nfin=4 $ fast rise when LATP falls
NRESET RESET LATN VSS VSS nmos_lvt l=20n nfin=2 $ matches NSET
NPRESET RESET LATN VDD VDD pmos_lvt l=20n nfin=4 $ matches NPSET

* SET-RESET LATCH
NQBSET QB SET VSS VSS nmos_lvt l=20n nfin=3 $ pulls QB low on SET
NQBHOLD QB Q VSS VSS nmos_lvt l=20n nfin=2 $ holds QB low
NPQBSET QBMID SET VDD VDD pmos_lvt l=20n nfin=6 $ stacked pull-up, kit load
NPQBHOLD QB Q QBMID VDD pmos_lvt l=20n nfin=6 $ stacked pull-up, kit load
NQRESET Q RESET VSS VSS nmos_lvt l=20n nfin=3 $ matches NQBSET
NQHOLD Q QB VSS VSS nmos_lvt l=20n nfin=2 $ matches NQBHOLD
NPQRESET QMID RESET VDD VDD pmos_lvt l=20n nfin=6 $ matches NPQBSET
NPQHOLD Q QB QMID VDD pmos_lvt l=20n nfin=6 $ matches NPQBHOLD

* NEUTRALISATION
* Each input is coupled to the opposite drain by about the pair's gate-drain capacitance.
* Without it the winning side draws 0.15 fC more in the first 5 ps, and the 19 inputs on
* VC add this up with the code, so the thresholds spread 5 % wider than the ladder.
CNEUTP INP DRAINN {0.44f*cfac}
CNEUTN INN DRAINP {0.44f*cfac}

* WIRE
CWINP INP VSS {0.15f*wfac}
CWINN INN VSS {0.15f*wfac}
CWCK CK VSS {0.15f*wfac}
CWTAIL TAIL VSS {0.15f*wfac}
CWDP DRAINP VSS {0.15f*wfac}
CWDN DRAINN VSS {0.15f*wfac}
CWLP LATP VSS {0.15f*wfac}
CWLN LATN VSS {0.15f*wfac}
CWQ Q VSS {0.15f*wfac}
CWQB QB VSS {0.15f*wfac}
CWSET SET VSS {0.15f*wfac}
CWRESET RESET VSS {0.15f*wfac}
CWQM QMID VSS {0.15f*wfac}
CWQBM QBMID VSS {0.15f*wfac}
.ends atc_sacomp
