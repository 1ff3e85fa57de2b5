* Pump bias, current DAC and ladder reference voltages
.subckt atc_bias VDD VSS CKREF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID

* REFERENCE DIVIDER
* 40 uA with the 20 kohm ladder across VRH-VRL: VRH 0.50, VMID 0.42 and
* VRL 0.34 V at 0.7 V. VMID is the middle of the upper pair and of the
* ladder; VRL also sets the reference current.
RTOP VDD VRH {5k*rfac}
RUPPER VRH VMID {2.5k*rfac}
RLOWER VMID VRL {2.5k*rfac}
RBOTTOM VRL VSS {8.5k*rfac}
CVRH VRH VSS {500f*cfac}
CVMID VMID VSS {500f*cfac}
CVRL VRL VSS {500f*cfac}

* CLOCK PHASES
* Non-overlapping SAMPLE (CKREF high) and DUMP (CKREF low) from one inverter
* on CKREF, so the reference clock sees a single small gate.
NCKINP CKB CKREF VDD VDD pmos_rvt l=20n nfin=1 $ one small gate on CKREF
NCKINN CKB CKREF VSS VSS nmos_rvt l=20n nfin=1 $ one small gate on CKREF
NCKP CK CKB VDD VDD pmos_rvt l=20n nfin=2 $ drives one phase gate
NCKN CK CKB VSS VSS nmos_rvt l=20n nfin=2 $ drives one phase gate
XSAMPLEGATE VDD VSS CKB DUMPLATE SAMPLE atc_bias_nor
XDUMPGATE VDD VSS CK SAMPLELATE DUMP atc_bias_nor
XSAMPLEDELAYA VDD VSS SAMPLE SAMPLEB atc_bias_inv
XSAMPLEDELAYB VDD VSS SAMPLEB SAMPLELATE atc_bias_inv
XDUMPDELAYA VDD VSS DUMP DUMPB atc_bias_inv
XDUMPDELAYB VDD VSS DUMPB DUMPLATE atc_bias_inv
CWCKB CKB VSS {0.15f*wfac}
CWCK CK VSS {0.15f*wfac}
CWSAMPLE SAMPLE VSS {0.15f*wfac}
CWDUMP DUMP VSS {0.15f*wfac}
CWSAMPLEB SAMPLEB VSS {0.15f*wfac}
CWDUMPB DUMPB VSS {0.15f*wfac}
CWSAMPLELATE SAMPLELATE VSS {0.15f*wfac}
CWDUMPLATE DUMPLATE VSS {0.15f*wfac}

* SWITCHED-CAPACITOR RESISTOR
* CS takes VRL x CS of charge from SREF every reference period, so the master
* current is VRL x CS x fref. Delta comes from the same divider, which makes k a
* capacitor ratio. SREF sits at VRL so that the master's drain-source voltage is
* near the DAC's. CSREF smooths SREF and sets the loop's second pole.
NSAMPLEN SREF SAMPLE CTOP VSS nmos_slvt l=20n nfin=16 $ 0.34 V of drive at ss, settles CS in 0.2 ns
NSAMPLEP SREF SAMPLEB CTOP VDD pmos_slvt l=20n nfin=16 $ completes the gate near mid-rail
NDUMP CTOP DUMP VSS VSS nmos_slvt l=20n nfin=8 $ empties CS to ground
CS CTOP VSS {131f*cfac} $ k = 0.95 at tt on C_int with the ADC at about 36 fF
CSREF SREF VSS {1p*cfac}
CWCTOP CTOP VSS {0.15f*wfac}

* REFERENCE CURRENT
* The amplifier drives the master's gate so that the average of SREF is VRL.
NTAIL TAIL VRL VDD VDD pmos_lvt l=100n nfin=4 $ a few uA, no start-up needed
NINSENSE OTAM SREF TAIL VDD pmos_slvt l=60n nfin=8 $ PMOS pair, tail near 0.52 V at ss
NINREF REFG VRL TAIL VDD pmos_slvt l=60n nfin=8 $ matches NINSENSE
NLOADM OTAM OTAM VSS VSS nmos_lvt l=100n nfin=4 $ mirror load
NLOADO REFG OTAM VSS VSS nmos_lvt l=100n nfin=4 $ matches NLOADM
RZERO REFG REFGZ {17k*rfac}
CREFG REFGZ VDD {2p*cfac}
CREFGRIPPLE REFG VDD {2p*cfac}
CWTAIL TAIL VSS {0.15f*wfac}
CWOTAM OTAM VSS {0.15f*wfac}
CWSREF SREF VSS {0.15f*wfac}
CWREFG REFG VSS {1f*wfac}
CWREFGZ REFGZ VSS {0.15f*wfac}

* CURRENT DAC
* Unit: 4 fins of the master's 16 at 2.5 uA; ICP = 20 gives 50 uA. Each bit
* switches its gate between REFG and VDD, so no switch sits in series with the
* drain. The drains share DACOUT, which the regulator below holds at VRL, where
* the master's drain sits, so every bit copies the master at its own VSD.
NMASTER SREF REFG VDD VDD pmos_lvt l=200n nfin=16 $ 4 units
NBIT0 DACOUT G0 VDD VDD pmos_lvt l=200n nfin=4 $ 1 unit
NBIT1 DACOUT G1 VDD VDD pmos_lvt l=200n nfin=8 $ 2 units
NBIT2 DACOUT G2 VDD VDD pmos_lvt l=200n nfin=16 $ 4 units
NBIT3 DACOUT G3 VDD VDD pmos_lvt l=200n nfin=32 $ 8 units
NBIT4 DACOUT G4 VDD VDD pmos_lvt l=200n nfin=64 $ 16 units
NBIT5 DACOUT G5 VDD VDD pmos_lvt l=200n nfin=128 $ 32 units
XINV0 VDD VSS ICP0 ICPN0 atc_bias_inv
XINV1 VDD VSS ICP1 ICPN1 atc_bias_inv
XINV2 VDD VSS ICP2 ICPN2 atc_bias_inv
XINV3 VDD VSS ICP3 ICPN3 atc_bias_inv
XINV4 VDD VSS ICP4 ICPN4 atc_bias_inv
XINV5 VDD VSS ICP5 ICPN5 atc_bias_inv
XSELECT0 VDD VSS ICP0 ICPN0 REFG G0 atc_bias_select
XSELECT1 VDD VSS ICP1 ICPN1 REFG G1 atc_bias_select
XSELECT2 VDD VSS ICP2 ICPN2 REFG G2 atc_bias_select
XSELECT3 VDD VSS ICP3 ICPN3 REFG G3 atc_bias_select
XSELECT4 VDD VSS ICP4 ICPN4 REFG G4 atc_bias_select
XSELECT5 VDD VSS ICP5 ICPN5 REFG G5 atc_bias_select
CWG0 G0 VSS {0.15f*wfac}
CWG1 G1 VSS {0.15f*wfac}
CWG2 G2 VSS {0.15f*wfac}
CWG3 G3 VSS {0.15f*wfac}
CWG4 G4 VSS {0.15f*wfac}
CWG5 G5 VSS {0.15f*wfac}
CWICPN0 ICPN0 VSS {0.15f*wfac}
CWICPN1 ICPN1 VSS {0.15f*wfac}
CWICPN2 ICPN2 VSS {0.15f*wfac}
CWICPN3 ICPN3 VSS {0.15f*wfac}
CWICPN4 ICPN4 VSS {0.15f*wfac}
CWICPN5 ICPN5 VSS {0.15f*wfac}

* SINK MIRROR
* A copy of the pump's sinking path, so NSINK in atc_cp sees the same drain
* voltage as NDIODEN here. NDIODEN is not diode-connected: the regulator sets
* IBN so that NDIODEN takes the DAC's current with DACOUT at VRL. As a diode,
* DACOUT sat at IBN, 0.18 V below VDD at ss and ICP = 24, and the DAC lost 12 %.
NDIODECASN DACOUT VCASN XN VSS nmos_slvt l=60n nfin=96 $ copy of NDNCAS, always on
NDIODEN XN IBN VSS VSS nmos_lvt l=200n nfin=40 $ copy of NSINK
CWXN XN VSS {0.15f*wfac}
CWDACOUT DACOUT VSS {1f*wfac}
CIBN IBN VSS {100f*cfac}

* DRAIN REGULATOR
* NMOS pair at VRL with a resistor tail, which needs no headroom at ff and -40 C.
* IBN reaches 0.53 V at ss and ICP = 24, so the wide load keeps its output
* device in saturation there. CCOMP splits the poles of the amplifier and the
* NDIODEN stage, and RCOMP moves the zero into the left half plane. A code step
* settles to 1 % in about 8 ns.
NREGSENSE REGM DACOUT REGTAIL VSS nmos_slvt l=60n nfin=8 $ low VGS leaves the tail 0.14 V
NREGREF IBN VRL REGTAIL VSS nmos_slvt l=60n nfin=8 $ matches NREGSENSE
NREGLOADM REGM REGM VDD VDD pmos_lvt l=100n nfin=16 $ mirror load
NREGLOADO IBN REGM VDD VDD pmos_lvt l=100n nfin=16 $ matches NREGLOADM
RREGTAIL REGTAIL VSS {10k*rfac} $ about 15 uA at ss
RCOMP IBN REGZ {5k*rfac}
CCOMP REGZ DACOUT {200f*cfac}
CWREGM REGM VSS {0.15f*wfac}
CWREGTAIL REGTAIL VSS {0.15f*wfac}
CWREGZ REGZ VSS {0.15f*wfac}

* SOURCE DIODE
NCOPYN XNC IBN VSS VSS nmos_lvt l=200n nfin=40 $ copy of NSINK
NCOPYCASN IBP VCASN XNC VSS nmos_slvt l=60n nfin=96 $ copy of NDNCAS
NDIODECASP IBP VCASP XP VDD pmos_slvt l=60n nfin=96 $ copy of NUPCAS, always on
NDIODEP XP IBP VDD VDD pmos_lvt l=200n nfin=40 $ copy of NSOURCE
CWXNC XNC VSS {0.15f*wfac}
CWXP XP VSS {0.15f*wfac}
CIBP IBP VDD {100f*cfac}

* CASCODE BIAS
* One generator for the pump and the bias's copies of it, so the cascode
* gates of both blocks are the same node. Each diode runs at 3x the current
* density of the 96-fin cascodes, which sets the sources' drain voltage:
* about 75 mV (sink) and 110 mV (source) at tt. The 1 Mohm leaks start the
* loop from all-off.
NCASNFEED VCASN IBP VDD VDD pmos_lvt l=200n nfin=40 $ copy of NDIODEP, one pump current
NCASNDIODE VCASN VCASN VSS VSS nmos_slvt l=60n nfin=32 $ 3x the density of NDNCAS, 32 fins for matching
RCASNLEAK VDD VCASN {1meg*rfac}
CCASN VCASN VSS {200f*cfac}
NCASPFEED VCASP IBN VSS VSS nmos_lvt l=200n nfin=40 $ copy of NDIODEN, one pump current
NCASPDIODE VCASP VCASP VDD VDD pmos_slvt l=60n nfin=32 $ 3x the density of NUPCAS, 32 fins for matching
RCASPLEAK VCASP VSS {1meg*rfac}
CCASP VCASP VSS {200f*cfac}

* WIRE
CWIBN IBN VSS {1f*wfac}
CWIBP IBP VSS {1f*wfac}
CWVRH VRH VSS {1f*wfac}
CWVRL VRL VSS {1f*wfac}
CWVMID VMID VSS {1f*wfac}
CWVCASN VCASN VSS {1f*wfac}
CWVCASP VCASP VSS {1f*wfac}

.ends atc_bias

* GATES
.subckt atc_bias_inv VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=20n nfin=2 $ code bit or phase delay, light load
NN Y A VSS VSS nmos_rvt l=20n nfin=2 $ code bit or phase delay, light load
.ends atc_bias_inv

.subckt atc_bias_nor VDD VSS A B Y
NPA MID A VDD VDD pmos_rvt l=20n nfin=2 $ series pair, rise near the fall
NPB Y B MID VDD pmos_rvt l=20n nfin=2 $ series pair, rise near the fall
NNA Y A VSS VSS nmos_rvt l=20n nfin=1 $ one switch gate and a delay inverter
NNB Y B VSS VSS nmos_rvt l=20n nfin=1 $ one switch gate and a delay inverter
CWMID MID VSS {0.15f*wfac}
.ends atc_bias_nor

.subckt atc_bias_select VDD VSS ON ONB LINE G
NPASSN LINE ON G VSS nmos_rvt l=20n nfin=1 $ static, carries no current
NPASSP LINE ONB G VDD pmos_rvt l=20n nfin=1 $ static, carries no current
NOFF G ON VDD VDD pmos_rvt l=20n nfin=1 $ holds an unused bit off
.ends atc_bias_select
