* Pump bias, current DAC and ladder reference voltages
.subckt atc_bias VDD VSS CKREF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VRH VRL VMID

* CKREF is for the switched-capacitor reference; this resistor-referenced
* version leaves it unused.
CWCKREF CKREF VSS {1f*wfac}

* REFERENCE DIVIDER
* 40 uA with the 20 kohm ladder across VRH-VRL: VRH 0.50, VMID 0.42 and
* VRL 0.34 V at 0.7 V. VMID is the middle of the upper pair and of the
* ladder; VQUARTER (0.17 V) sets the reference current.
RTOP VDD VRH {5k*rfac}
RUPPER VRH VMID {2.5k*rfac}
RLOWER VMID VRL {2.5k*rfac}
RBOTTOMA VRL VQUARTER {4.25k*rfac}
RBOTTOMB VQUARTER VSS {4.25k*rfac}
CVQUARTER VQUARTER VSS {200f*cfac}
CWVQUARTER VQUARTER VSS {0.15f*wfac}
CVRH VRH VSS {500f*cfac}
CVMID VMID VSS {500f*cfac}
CVRL VRL VSS {500f*cfac}

* REFERENCE CURRENT
* The amplifier drives the master's gate so that RREF carries VQUARTER:
* 8 units of 2.77 uA. Both the current and Delta scale with VDD, so k does
* not. The DAC copies the master from the same gate line.
NTAIL TAIL VRL VDD VDD pmos_lvt l=100n nfin=4 $ a few uA, no start-up needed
NINSENSE OTAM SREF TAIL VDD pmos_slvt l=60n nfin=8 $ input near 0.17 V needs a PMOS pair
NINREF REFG VQUARTER TAIL VDD pmos_slvt l=60n nfin=8 $ matches NINSENSE
NLOADM OTAM OTAM VSS VSS nmos_lvt l=100n nfin=4 $ mirror load
NLOADO REFG OTAM VSS VSS nmos_lvt l=100n nfin=4 $ matches NLOADM
CREFG REFG VDD {200f*cfac}
RREF SREF VSS {7.49k*rfac}
CWTAIL TAIL VSS {0.15f*wfac}
CWOTAM OTAM VSS {0.15f*wfac}
CWSREF SREF VSS {0.15f*wfac}
CWREFG REFG VSS {1f*wfac}

* CURRENT DAC
* Unit: 4 fins of the master's 32 at 2.77 uA; ICP = 20 gives 55 uA.
NMASTER SREF REFG VDD VDD pmos_lvt l=200n nfin=32 $ 8 units
NBIT0 D0 REFG VDD VDD pmos_lvt l=200n nfin=4 $ 1 unit
NBIT1 D1 REFG VDD VDD pmos_lvt l=200n nfin=8 $ 2 units
NBIT2 D2 REFG VDD VDD pmos_lvt l=200n nfin=16 $ 4 units
NBIT3 D3 REFG VDD VDD pmos_lvt l=200n nfin=32 $ 8 units
NBIT4 D4 REFG VDD VDD pmos_lvt l=200n nfin=64 $ 16 units
NBIT5 D5 REFG VDD VDD pmos_lvt l=200n nfin=128 $ 32 units
XINV0 VDD VSS ICP0 ICPN0 atc_bias_inv
XINV1 VDD VSS ICP1 ICPN1 atc_bias_inv
XINV2 VDD VSS ICP2 ICPN2 atc_bias_inv
XINV3 VDD VSS ICP3 ICPN3 atc_bias_inv
XINV4 VDD VSS ICP4 ICPN4 atc_bias_inv
XINV5 VDD VSS ICP5 ICPN5 atc_bias_inv
NSWITCH0 IBN ICPN0 D0 VDD pmos_slvt l=20n nfin=1 $ drop under 10 mV
NSWITCH1 IBN ICPN1 D1 VDD pmos_slvt l=20n nfin=1 $ drop under 10 mV
NSWITCH2 IBN ICPN2 D2 VDD pmos_slvt l=20n nfin=2 $ scaled with the bit
NSWITCH3 IBN ICPN3 D3 VDD pmos_slvt l=20n nfin=4 $ scaled with the bit
NSWITCH4 IBN ICPN4 D4 VDD pmos_slvt l=20n nfin=8 $ scaled with the bit
NSWITCH5 IBN ICPN5 D5 VDD pmos_slvt l=20n nfin=16 $ scaled with the bit
CWD0 D0 VSS {0.15f*wfac}
CWD1 D1 VSS {0.15f*wfac}
CWD2 D2 VSS {0.15f*wfac}
CWD3 D3 VSS {0.15f*wfac}
CWD4 D4 VSS {0.15f*wfac}
CWD5 D5 VSS {0.15f*wfac}
CWICPN0 ICPN0 VSS {0.15f*wfac}
CWICPN1 ICPN1 VSS {0.15f*wfac}
CWICPN2 ICPN2 VSS {0.15f*wfac}
CWICPN3 ICPN3 VSS {0.15f*wfac}
CWICPN4 ICPN4 VSS {0.15f*wfac}
CWICPN5 ICPN5 VSS {0.15f*wfac}

* SINK DIODE
* Wide-swing cascode diode, a copy of the pump's sinking path, so NSINK in
* atc_cp sees the same drain voltage as NDIODEN here.
NDIODECASN IBN VCASN XN VSS nmos_slvt l=60n nfin=96 $ copy of NDNCAS, always on
NDIODEN XN IBN VSS VSS nmos_lvt l=200n nfin=40 $ copy of NSINK
CWXN XN VSS {0.15f*wfac}
CIBN IBN VSS {100f*cfac}

* SOURCE DIODE
NCOPYN XNC IBN VSS VSS nmos_lvt l=200n nfin=40 $ copy of NSINK
NCOPYCASN IBP VCASN XNC VSS nmos_slvt l=60n nfin=96 $ copy of NDNCAS
NDIODECASP IBP VCASP XP VDD pmos_slvt l=60n nfin=96 $ copy of NUPCAS, always on
NDIODEP XP IBP VDD VDD pmos_lvt l=200n nfin=40 $ copy of NSOURCE
CWXNC XNC VSS {0.15f*wfac}
CWXP XP VSS {0.15f*wfac}
CIBP IBP VDD {100f*cfac}

* CASCODE BIAS
* Same generators as in atc_cp, so both blocks put their sources at the
* same drain voltage.
NCASNFEED VCASN IBP VDD VDD pmos_lvt l=200n nfin=5 $ 1/8 of NDIODEP
NCASNDIODE VCASN VCASN VSS VSS nmos_slvt l=60n nfin=4 $ 3x the current density of NDIODECASN
RCASNLEAK VDD VCASN {1meg*rfac}
CCASN VCASN VSS {200f*cfac}
NCASPFEED VCASP IBN VSS VSS nmos_lvt l=200n nfin=5 $ 1/8 of NDIODEN
NCASPDIODE VCASP VCASP VDD VDD pmos_slvt l=60n nfin=4 $ 3x the current density of NDIODECASP
RCASPLEAK VCASP VSS {1meg*rfac}
CCASP VCASP VSS {200f*cfac}

* WIRE
CWIBN IBN VSS {1f*wfac}
CWIBP IBP VSS {1f*wfac}
CWVRH VRH VSS {1f*wfac}
CWVRL VRL VSS {1f*wfac}
CWVMID VMID VSS {1f*wfac}

.ends atc_bias

* GATES
.subckt atc_bias_inv VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=20n nfin=2 $ static code bit, drive not critical
NN Y A VSS VSS nmos_rvt l=20n nfin=2 $ static code bit, drive not critical
.ends atc_bias_inv
