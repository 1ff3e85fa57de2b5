* Charge pump: one sourcing and one sinking path onto the integrating capacitor
.subckt atc_cp VDD VSS UP DN IBP IBN VCASN VCASP PRE VMID VC

* SOURCING PATH
* The cascode is the switch: its gate moves between VCASP and VDD, so no
* series switch eats the 0.165 V left above VC = 0.50 V at ss. XP sits about
* 110 mV below VDD while UP is high.
NSOURCE XP IBP VDD VDD pmos_lvt l=200n nfin=40 $ long for output resistance, matches the bias diode
NUPCAS VC UPG XP VDD pmos_slvt l=60n nfin=96 $ weak inversion, low saturation voltage
CWXP XP VSS {0.15f*wfac}

* SINKING PATH
NSINK XN IBN VSS VSS nmos_lvt l=200n nfin=40 $ long for output resistance, matches the bias diode
NDNCAS VC DNG XN VSS nmos_slvt l=60n nfin=96 $ weak inversion, low saturation voltage
CWXN XN VSS {0.15f*wfac}

* CASCODE BIAS
* VCASN and VCASP come from atc_bias, whose one generator also biases the
* bias block's copies of these paths. The local capacitors take the switch
* drivers' kicks.
CCASN VCASN VSS {200f*cfac}
CCASP VCASP VSS {200f*cfac}
CWIBP IBP VSS {1f*wfac}
CWIBN IBN VSS {1f*wfac}
CWVCASN VCASN VSS {1f*wfac}
CWVCASP VCASP VSS {1f*wfac}

* SWITCH DRIVERS
* UPG = NAND(UP, !PRE) between VDD and VCASP; DNG = AND(DN, !PRE) between
* VSS and VCASN. PRE keeps both paths off while VC is held.
NPREINVP PREB PRE VDD VDD pmos_rvt l=20n nfin=3 $ PRE inverse, drives the PREB gates
NPREINVN PREB PRE VSS VSS nmos_rvt l=20n nfin=3 $ PRE inverse, drives the PREB gates
NUPPULLA UPG UP VDD VDD pmos_slvt l=20n nfin=2 $ off edge, light
NUPPULLB UPG PREB VDD VDD pmos_slvt l=20n nfin=2 $ holds off under PRE
NUPDOWNA UPG UP UPMID VSS nmos_slvt l=20n nfin=6 $ only 0.3 V of drive above VCASP
NUPDOWNB UPMID PREB VCASP VSS nmos_slvt l=20n nfin=6 $ stack with NUPDOWNA
CWUPG UPG VSS {0.15f*wfac}
CWUPMID UPMID VSS {0.15f*wfac}
NDNGATEPA DNONB DN VDD VDD pmos_rvt l=20n nfin=2 $ NAND(DN, PREB), parallel pull-up
NDNGATEPB DNONB PREB VDD VDD pmos_rvt l=20n nfin=2 $ NAND(DN, PREB), parallel pull-up
NDNGATENA DNONB DN DNSTACK VSS nmos_rvt l=20n nfin=3 $ series pull-down, DN next to the output
NDNGATENB DNSTACK PREB VSS VSS nmos_rvt l=20n nfin=3 $ series pull-down, static PREB at the rail
NDNUP DNG DNONB VCASN VDD pmos_slvt l=20n nfin=6 $ only 0.3 V of drive from VCASN
NDNDOWN DNG DNONB VSS VSS nmos_slvt l=20n nfin=2 $ off edge, light
CWDNONB DNONB VSS {0.15f*wfac}
CWDNSTACK DNSTACK VSS {0.15f*wfac}
CWDNG DNG VSS {0.15f*wfac}
CWPREB PREB VSS {0.15f*wfac}

* PRECHARGE
NPRESETN VC PRE VMID VSS nmos_slvt l=20n nfin=4 $ holds VC at VMID under PRE
NPRESETP VC PREB VMID VDD pmos_slvt l=20n nfin=4 $ parallel to NPRESETN

* INTEGRATING CAPACITOR
CINT VC VSS {300f*cfac}
CWVC VC VSS {1f*wfac}

.ends atc_cp
