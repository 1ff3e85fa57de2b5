.subckt atc_adc VDD VSS CK VIN VRH VRL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18

* CLOCK BUFFER
* Two stages keep the CK pin load small and give the 19 comparators a sharp edge.
NCKFIRST CKBAR CK VSS VSS nmos_lvt l=20n nfin=8 $ fan-out 6 into last stage
NPCKFIRST CKBAR CK VDD VDD pmos_lvt l=20n nfin=16 $ fan-out 6 into last stage
NCKLAST CKLOCAL CKBAR VSS VSS nmos_lvt l=20n nfin=48 $ fan-out 6 into 19 comparators
NPCKLAST CKLOCAL CKBAR VDD VDD pmos_lvt l=20n nfin=96 $ fan-out 6, rise starts the tails

* LADDER
XLADDER VSS VRH VRL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 atc_ladder

* COMPARATORS
* Q_j is high when VIN is above tap j.
XCOMPARATOR0 VDD VSS CK0 VIN T0 Q0 QB0 atc_sacomp
XCOMPARATOR1 VDD VSS CK1 VIN T1 Q1 QB1 atc_sacomp
XCOMPARATOR2 VDD VSS CK2 VIN T2 Q2 QB2 atc_sacomp
XCOMPARATOR3 VDD VSS CK3 VIN T3 Q3 QB3 atc_sacomp
XCOMPARATOR4 VDD VSS CK4 VIN T4 Q4 QB4 atc_sacomp
XCOMPARATOR5 VDD VSS CK5 VIN T5 Q5 QB5 atc_sacomp
XCOMPARATOR6 VDD VSS CK6 VIN T6 Q6 QB6 atc_sacomp
XCOMPARATOR7 VDD VSS CK7 VIN T7 Q7 QB7 atc_sacomp
XCOMPARATOR8 VDD VSS CK8 VIN T8 Q8 QB8 atc_sacomp
XCOMPARATOR9 VDD VSS CK9 VIN T9 Q9 QB9 atc_sacomp
XCOMPARATOR10 VDD VSS CK10 VIN T10 Q10 QB10 atc_sacomp
XCOMPARATOR11 VDD VSS CK11 VIN T11 Q11 QB11 atc_sacomp
XCOMPARATOR12 VDD VSS CK12 VIN T12 Q12 QB12 atc_sacomp
XCOMPARATOR13 VDD VSS CK13 VIN T13 Q13 QB13 atc_sacomp
XCOMPARATOR14 VDD VSS CK14 VIN T14 Q14 QB14 atc_sacomp
XCOMPARATOR15 VDD VSS CK15 VIN T15 Q15 QB15 atc_sacomp
XCOMPARATOR16 VDD VSS CK16 VIN T16 Q16 QB16 atc_sacomp
XCOMPARATOR17 VDD VSS CK17 VIN T17 Q17 QB17 atc_sacomp
XCOMPARATOR18 VDD VSS CK18 VIN T18 Q18 QB18 atc_sacomp

* CLOCK NET
* One wire branch from CKLOCAL to each comparator.
RWCK0 CKLOCAL CK0 {10*rfac}
CWCK0 CK0 VSS {1f*wfac}
RWCK1 CKLOCAL CK1 {10*rfac}
CWCK1 CK1 VSS {1f*wfac}
RWCK2 CKLOCAL CK2 {10*rfac}
CWCK2 CK2 VSS {1f*wfac}
RWCK3 CKLOCAL CK3 {10*rfac}
CWCK3 CK3 VSS {1f*wfac}
RWCK4 CKLOCAL CK4 {10*rfac}
CWCK4 CK4 VSS {1f*wfac}
RWCK5 CKLOCAL CK5 {10*rfac}
CWCK5 CK5 VSS {1f*wfac}
RWCK6 CKLOCAL CK6 {10*rfac}
CWCK6 CK6 VSS {1f*wfac}
RWCK7 CKLOCAL CK7 {10*rfac}
CWCK7 CK7 VSS {1f*wfac}
RWCK8 CKLOCAL CK8 {10*rfac}
CWCK8 CK8 VSS {1f*wfac}
RWCK9 CKLOCAL CK9 {10*rfac}
CWCK9 CK9 VSS {1f*wfac}
RWCK10 CKLOCAL CK10 {10*rfac}
CWCK10 CK10 VSS {1f*wfac}
RWCK11 CKLOCAL CK11 {10*rfac}
CWCK11 CK11 VSS {1f*wfac}
RWCK12 CKLOCAL CK12 {10*rfac}
CWCK12 CK12 VSS {1f*wfac}
RWCK13 CKLOCAL CK13 {10*rfac}
CWCK13 CK13 VSS {1f*wfac}
RWCK14 CKLOCAL CK14 {10*rfac}
CWCK14 CK14 VSS {1f*wfac}
RWCK15 CKLOCAL CK15 {10*rfac}
CWCK15 CK15 VSS {1f*wfac}
RWCK16 CKLOCAL CK16 {10*rfac}
CWCK16 CK16 VSS {1f*wfac}
RWCK17 CKLOCAL CK17 {10*rfac}
CWCK17 CK17 VSS {1f*wfac}
RWCK18 CKLOCAL CK18 {10*rfac}
CWCK18 CK18 VSS {1f*wfac}

* WIRE
CWCKIN CK VSS {1f*wfac}
CWCKBAR CKBAR VSS {0.15f*wfac}
CWCKLOCAL CKLOCAL VSS {1f*wfac}
CWVIN VIN VSS {1f*wfac}
CWQB0 QB0 VSS {0.15f*wfac}
CWQB1 QB1 VSS {0.15f*wfac}
CWQB2 QB2 VSS {0.15f*wfac}
CWQB3 QB3 VSS {0.15f*wfac}
CWQB4 QB4 VSS {0.15f*wfac}
CWQB5 QB5 VSS {0.15f*wfac}
CWQB6 QB6 VSS {0.15f*wfac}
CWQB7 QB7 VSS {0.15f*wfac}
CWQB8 QB8 VSS {0.15f*wfac}
CWQB9 QB9 VSS {0.15f*wfac}
CWQB10 QB10 VSS {0.15f*wfac}
CWQB11 QB11 VSS {0.15f*wfac}
CWQB12 QB12 VSS {0.15f*wfac}
CWQB13 QB13 VSS {0.15f*wfac}
CWQB14 QB14 VSS {0.15f*wfac}
CWQB15 QB15 VSS {0.15f*wfac}
CWQB16 QB16 VSS {0.15f*wfac}
CWQB17 QB17 VSS {0.15f*wfac}
CWQB18 QB18 VSS {0.15f*wfac}
.ends atc_adc
