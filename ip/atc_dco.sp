.subckt atc_dco VDD VSS PV0 PV1 CB0 CB1 CB2 CB3 CB4 CB5 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7
+ FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24
+ FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41
+ FT42 FT43 FT44 FT45 FT46 FT47 FT48 FT49 FT50 FT51 FT52 FT53 FT54 FT55 FT56 FT57 FT58
+ FT59 FT60 FT61 FT62 FT63 OUT

* SUPPLY
NHEAD VRING VSS VDD VDD pmos_rvt l=20n nfin=128 $ light starve; wide for PV 3's current
CWRING VRING VSS {1f*wfac}

* PVT BANK ENABLES
NPV0BP PV0B PV0 VDD VDD pmos_rvt l=20n nfin=2 $ nine small gates, static after calibration
NPV0BN PV0B PV0 VSS VSS nmos_rvt l=20n nfin=2
NPV1BP PV1B PV1 VDD VDD pmos_rvt l=20n nfin=2
NPV1BN PV1B PV1 VSS VSS nmos_rvt l=20n nfin=2
CWPV0 PV0 VSS {1f*wfac}
CWPV1 PV1 VSS {1f*wfac}
CWPV0B PV0B VSS {1f*wfac}
CWPV1B PV1B VSS {1f*wfac}

* RING
NPSTAGE1 OUT RING3 VRING VDD pmos_rvt l=40n nfin=21 $ 2x Lmin for flicker; alone at PV 0
NNSTAGE1 OUT RING3 VSS VSS nmos_rvt l=40n nfin=21 $ matches pmos drive
NPSTAGE2 RING2 OUT VRING VDD pmos_rvt l=40n nfin=21 $ 2x Lmin for flicker; alone at PV 0
NNSTAGE2 RING2 OUT VSS VSS nmos_rvt l=40n nfin=21 $ matches pmos drive
NPSTAGE3 RING3 RING2 VRING VDD pmos_rvt l=40n nfin=21 $ 2x Lmin for flicker; alone at PV 0
NNSTAGE3 RING3 RING2 VSS VSS nmos_rvt l=40n nfin=21 $ matches pmos drive
CWOUT OUT VSS {1f*wfac}
CWRING2 RING2 VSS {0.15f*wfac}
CWRING3 RING3 VSS {0.15f*wfac}

* PVT LEGS
* Each leg drives its ring node directly and is switched at its gates only: pass gates
* carry the stage input to the leg's gates, and the off devices hold them at the rails.
* The legs use Lmin because an enabled leg loads the stage before it, and at 2x Lmin
* that gate load cancelled most of the speed-up at PV 3.
NLEG0P1 OUT LEG0P1 VRING VDD pmos_rvt l=20n nfin=10 $ PV 1 and 3 step
NLEG0N1 OUT LEG0N1 VSS VSS nmos_rvt l=20n nfin=10 $ matches pmos drive
NPASS0PN1 LEG0P1 PV0 RING3 VSS nmos_rvt l=20n nfin=3 $ a quarter of the leg
NPASS0PP1 LEG0P1 PV0B RING3 VDD pmos_rvt l=20n nfin=3
NPASS0NN1 LEG0N1 PV0 RING3 VSS nmos_rvt l=20n nfin=3
NPASS0NP1 LEG0N1 PV0B RING3 VDD pmos_rvt l=20n nfin=3
NOFF0P1 LEG0P1 PV0 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF0N1 LEG0N1 PV0B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG0P1 LEG0P1 VSS {0.15f*wfac}
CWLEG0N1 LEG0N1 VSS {0.15f*wfac}
NLEG0P2 RING2 LEG0P2 VRING VDD pmos_rvt l=20n nfin=10 $ PV 1 and 3 step
NLEG0N2 RING2 LEG0N2 VSS VSS nmos_rvt l=20n nfin=10 $ matches pmos drive
NPASS0PN2 LEG0P2 PV0 OUT VSS nmos_rvt l=20n nfin=3 $ a quarter of the leg
NPASS0PP2 LEG0P2 PV0B OUT VDD pmos_rvt l=20n nfin=3
NPASS0NN2 LEG0N2 PV0 OUT VSS nmos_rvt l=20n nfin=3
NPASS0NP2 LEG0N2 PV0B OUT VDD pmos_rvt l=20n nfin=3
NOFF0P2 LEG0P2 PV0 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF0N2 LEG0N2 PV0B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG0P2 LEG0P2 VSS {0.15f*wfac}
CWLEG0N2 LEG0N2 VSS {0.15f*wfac}
NLEG0P3 RING3 LEG0P3 VRING VDD pmos_rvt l=20n nfin=10 $ PV 1 and 3 step
NLEG0N3 RING3 LEG0N3 VSS VSS nmos_rvt l=20n nfin=10 $ matches pmos drive
NPASS0PN3 LEG0P3 PV0 RING2 VSS nmos_rvt l=20n nfin=3 $ a quarter of the leg
NPASS0PP3 LEG0P3 PV0B RING2 VDD pmos_rvt l=20n nfin=3
NPASS0NN3 LEG0N3 PV0 RING2 VSS nmos_rvt l=20n nfin=3
NPASS0NP3 LEG0N3 PV0B RING2 VDD pmos_rvt l=20n nfin=3
NOFF0P3 LEG0P3 PV0 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF0N3 LEG0N3 PV0B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG0P3 LEG0P3 VSS {0.15f*wfac}
CWLEG0N3 LEG0N3 VSS {0.15f*wfac}
NLEG1P1 OUT LEG1P1 VRING VDD pmos_rvt l=20n nfin=25 $ PV 2 and 3 step
NLEG1N1 OUT LEG1N1 VSS VSS nmos_rvt l=20n nfin=25 $ matches pmos drive
NPASS1PN1 LEG1P1 PV1 RING3 VSS nmos_rvt l=20n nfin=6 $ a quarter of the leg
NPASS1PP1 LEG1P1 PV1B RING3 VDD pmos_rvt l=20n nfin=6
NPASS1NN1 LEG1N1 PV1 RING3 VSS nmos_rvt l=20n nfin=6
NPASS1NP1 LEG1N1 PV1B RING3 VDD pmos_rvt l=20n nfin=6
NOFF1P1 LEG1P1 PV1 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF1N1 LEG1N1 PV1B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG1P1 LEG1P1 VSS {0.15f*wfac}
CWLEG1N1 LEG1N1 VSS {0.15f*wfac}
NLEG1P2 RING2 LEG1P2 VRING VDD pmos_rvt l=20n nfin=25 $ PV 2 and 3 step
NLEG1N2 RING2 LEG1N2 VSS VSS nmos_rvt l=20n nfin=25 $ matches pmos drive
NPASS1PN2 LEG1P2 PV1 OUT VSS nmos_rvt l=20n nfin=6 $ a quarter of the leg
NPASS1PP2 LEG1P2 PV1B OUT VDD pmos_rvt l=20n nfin=6
NPASS1NN2 LEG1N2 PV1 OUT VSS nmos_rvt l=20n nfin=6
NPASS1NP2 LEG1N2 PV1B OUT VDD pmos_rvt l=20n nfin=6
NOFF1P2 LEG1P2 PV1 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF1N2 LEG1N2 PV1B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG1P2 LEG1P2 VSS {0.15f*wfac}
CWLEG1N2 LEG1N2 VSS {0.15f*wfac}
NLEG1P3 RING3 LEG1P3 VRING VDD pmos_rvt l=20n nfin=25 $ PV 2 and 3 step
NLEG1N3 RING3 LEG1N3 VSS VSS nmos_rvt l=20n nfin=25 $ matches pmos drive
NPASS1PN3 LEG1P3 PV1 RING2 VSS nmos_rvt l=20n nfin=6 $ a quarter of the leg
NPASS1PP3 LEG1P3 PV1B RING2 VDD pmos_rvt l=20n nfin=6
NPASS1NN3 LEG1N3 PV1 RING2 VSS nmos_rvt l=20n nfin=6
NPASS1NP3 LEG1N3 PV1B RING2 VDD pmos_rvt l=20n nfin=6
NOFF1P3 LEG1P3 PV1 VDD VDD pmos_rvt l=20n nfin=2 $ holds the leg off
NOFF1N3 LEG1N3 PV1B VSS VSS nmos_rvt l=20n nfin=2 $ holds the leg off
CWLEG1P3 LEG1P3 VSS {0.15f*wfac}
CWLEG1N3 LEG1N3 VSS {0.15f*wfac}

* COARSE BANK
* Bit b on each node stands for 2^b unit cells in parallel, so its switch, capacitor and
* wire load all scale by 2^b and the band steps stay binary when wire loads change.
CCB0N1 OUT CB0PLATE1 {1*0.93f*cfac}
NCB0N1 CB0PLATE1 CB0 VSS VSS nmos_rvt l=20n nfin=4 $ 1 x unit; Ron*C about 2 ps
CWCB0PLATE1 CB0PLATE1 VSS {0.15f*wfac}
CCB0N2 RING2 CB0PLATE2 {1*0.93f*cfac}
NCB0N2 CB0PLATE2 CB0 VSS VSS nmos_rvt l=20n nfin=4 $ 1 x unit; Ron*C about 2 ps
CWCB0PLATE2 CB0PLATE2 VSS {0.15f*wfac}
CCB0N3 RING3 CB0PLATE3 {1*0.93f*cfac}
NCB0N3 CB0PLATE3 CB0 VSS VSS nmos_rvt l=20n nfin=4 $ 1 x unit; Ron*C about 2 ps
CWCB0PLATE3 CB0PLATE3 VSS {0.15f*wfac}
CWCB0 CB0 VSS {1f*wfac}
CCB1N1 OUT CB1PLATE1 {2*0.93f*cfac}
NCB1N1 CB1PLATE1 CB1 VSS VSS nmos_rvt l=20n nfin=8 $ 2 x unit; Ron*C about 2 ps
CWCB1PLATE1 CB1PLATE1 VSS {0.3f*wfac}
CCB1N2 RING2 CB1PLATE2 {2*0.93f*cfac}
NCB1N2 CB1PLATE2 CB1 VSS VSS nmos_rvt l=20n nfin=8 $ 2 x unit; Ron*C about 2 ps
CWCB1PLATE2 CB1PLATE2 VSS {0.3f*wfac}
CCB1N3 RING3 CB1PLATE3 {2*0.93f*cfac}
NCB1N3 CB1PLATE3 CB1 VSS VSS nmos_rvt l=20n nfin=8 $ 2 x unit; Ron*C about 2 ps
CWCB1PLATE3 CB1PLATE3 VSS {0.3f*wfac}
CWCB1 CB1 VSS {1f*wfac}
CCB2N1 OUT CB2PLATE1 {4*0.93f*cfac}
NCB2N1 CB2PLATE1 CB2 VSS VSS nmos_rvt l=20n nfin=16 $ 4 x unit; Ron*C about 2 ps
CWCB2PLATE1 CB2PLATE1 VSS {0.6f*wfac}
CCB2N2 RING2 CB2PLATE2 {4*0.93f*cfac}
NCB2N2 CB2PLATE2 CB2 VSS VSS nmos_rvt l=20n nfin=16 $ 4 x unit; Ron*C about 2 ps
CWCB2PLATE2 CB2PLATE2 VSS {0.6f*wfac}
CCB2N3 RING3 CB2PLATE3 {4*0.93f*cfac}
NCB2N3 CB2PLATE3 CB2 VSS VSS nmos_rvt l=20n nfin=16 $ 4 x unit; Ron*C about 2 ps
CWCB2PLATE3 CB2PLATE3 VSS {0.6f*wfac}
CWCB2 CB2 VSS {1f*wfac}
CCB3N1 OUT CB3PLATE1 {8*0.93f*cfac}
NCB3N1 CB3PLATE1 CB3 VSS VSS nmos_rvt l=20n nfin=32 $ 8 x unit; Ron*C about 2 ps
CWCB3PLATE1 CB3PLATE1 VSS {1.2f*wfac}
CCB3N2 RING2 CB3PLATE2 {8*0.93f*cfac}
NCB3N2 CB3PLATE2 CB3 VSS VSS nmos_rvt l=20n nfin=32 $ 8 x unit; Ron*C about 2 ps
CWCB3PLATE2 CB3PLATE2 VSS {1.2f*wfac}
CCB3N3 RING3 CB3PLATE3 {8*0.93f*cfac}
NCB3N3 CB3PLATE3 CB3 VSS VSS nmos_rvt l=20n nfin=32 $ 8 x unit; Ron*C about 2 ps
CWCB3PLATE3 CB3PLATE3 VSS {1.2f*wfac}
CWCB3 CB3 VSS {1f*wfac}
CCB4N1 OUT CB4PLATE1 {16*0.93f*cfac}
NCB4N1 CB4PLATE1 CB4 VSS VSS nmos_rvt l=20n nfin=64 $ 16 x unit; Ron*C about 2 ps
CWCB4PLATE1 CB4PLATE1 VSS {2.4f*wfac}
CCB4N2 RING2 CB4PLATE2 {16*0.93f*cfac}
NCB4N2 CB4PLATE2 CB4 VSS VSS nmos_rvt l=20n nfin=64 $ 16 x unit; Ron*C about 2 ps
CWCB4PLATE2 CB4PLATE2 VSS {2.4f*wfac}
CCB4N3 RING3 CB4PLATE3 {16*0.93f*cfac}
NCB4N3 CB4PLATE3 CB4 VSS VSS nmos_rvt l=20n nfin=64 $ 16 x unit; Ron*C about 2 ps
CWCB4PLATE3 CB4PLATE3 VSS {2.4f*wfac}
CWCB4 CB4 VSS {1f*wfac}
CCB5N1 OUT CB5PLATE1 {32*0.93f*cfac}
NCB5N1 CB5PLATE1 CB5 VSS VSS nmos_rvt l=20n nfin=128 $ 32 x unit; Ron*C about 2 ps
CWCB5PLATE1 CB5PLATE1 VSS {4.8f*wfac}
CCB5N2 RING2 CB5PLATE2 {32*0.93f*cfac}
NCB5N2 CB5PLATE2 CB5 VSS VSS nmos_rvt l=20n nfin=128 $ 32 x unit; Ron*C about 2 ps
CWCB5PLATE2 CB5PLATE2 VSS {4.8f*wfac}
CCB5N3 RING3 CB5PLATE3 {32*0.93f*cfac}
NCB5N3 CB5PLATE3 CB5 VSS VSS nmos_rvt l=20n nfin=128 $ 32 x unit; Ron*C about 2 ps
CWCB5PLATE3 CB5PLATE3 VSS {4.8f*wfac}
CWCB5 CB5 VSS {1f*wfac}

* FINE BANK
* A fine cell is a coarse unit cell with its capacitor split: the top part couples to the
* ring, the rest shunts the plate. Plate totals are equal, so coarse and fine steps keep
* the ratio (Cu/Ctop)^2 over cfac, wfac and the switch's own capacitance.
CFT0 OUT FT0PLATE {218a*cfac}
CSFT0 FT0PLATE VSS {712a*cfac}
NFT0 FT0PLATE FT0 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT0PLATE FT0PLATE VSS {0.15f*wfac}
CWFT0 FT0 VSS {1f*wfac}
CFT1 RING2 FT1PLATE {218a*cfac}
CSFT1 FT1PLATE VSS {712a*cfac}
NFT1 FT1PLATE FT1 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT1PLATE FT1PLATE VSS {0.15f*wfac}
CWFT1 FT1 VSS {1f*wfac}
CFT2 RING3 FT2PLATE {218a*cfac}
CSFT2 FT2PLATE VSS {712a*cfac}
NFT2 FT2PLATE FT2 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT2PLATE FT2PLATE VSS {0.15f*wfac}
CWFT2 FT2 VSS {1f*wfac}
CFT3 OUT FT3PLATE {218a*cfac}
CSFT3 FT3PLATE VSS {712a*cfac}
NFT3 FT3PLATE FT3 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT3PLATE FT3PLATE VSS {0.15f*wfac}
CWFT3 FT3 VSS {1f*wfac}
CFT4 RING2 FT4PLATE {218a*cfac}
CSFT4 FT4PLATE VSS {712a*cfac}
NFT4 FT4PLATE FT4 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT4PLATE FT4PLATE VSS {0.15f*wfac}
CWFT4 FT4 VSS {1f*wfac}
CFT5 RING3 FT5PLATE {218a*cfac}
CSFT5 FT5PLATE VSS {712a*cfac}
NFT5 FT5PLATE FT5 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT5PLATE FT5PLATE VSS {0.15f*wfac}
CWFT5 FT5 VSS {1f*wfac}
CFT6 OUT FT6PLATE {218a*cfac}
CSFT6 FT6PLATE VSS {712a*cfac}
NFT6 FT6PLATE FT6 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT6PLATE FT6PLATE VSS {0.15f*wfac}
CWFT6 FT6 VSS {1f*wfac}
CFT7 RING2 FT7PLATE {218a*cfac}
CSFT7 FT7PLATE VSS {712a*cfac}
NFT7 FT7PLATE FT7 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT7PLATE FT7PLATE VSS {0.15f*wfac}
CWFT7 FT7 VSS {1f*wfac}
CFT8 RING3 FT8PLATE {218a*cfac}
CSFT8 FT8PLATE VSS {712a*cfac}
NFT8 FT8PLATE FT8 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT8PLATE FT8PLATE VSS {0.15f*wfac}
CWFT8 FT8 VSS {1f*wfac}
CFT9 OUT FT9PLATE {218a*cfac}
CSFT9 FT9PLATE VSS {712a*cfac}
NFT9 FT9PLATE FT9 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT9PLATE FT9PLATE VSS {0.15f*wfac}
CWFT9 FT9 VSS {1f*wfac}
CFT10 RING2 FT10PLATE {218a*cfac}
CSFT10 FT10PLATE VSS {712a*cfac}
NFT10 FT10PLATE FT10 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT10PLATE FT10PLATE VSS {0.15f*wfac}
CWFT10 FT10 VSS {1f*wfac}
CFT11 RING3 FT11PLATE {218a*cfac}
CSFT11 FT11PLATE VSS {712a*cfac}
NFT11 FT11PLATE FT11 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT11PLATE FT11PLATE VSS {0.15f*wfac}
CWFT11 FT11 VSS {1f*wfac}
CFT12 OUT FT12PLATE {218a*cfac}
CSFT12 FT12PLATE VSS {712a*cfac}
NFT12 FT12PLATE FT12 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT12PLATE FT12PLATE VSS {0.15f*wfac}
CWFT12 FT12 VSS {1f*wfac}
CFT13 RING2 FT13PLATE {218a*cfac}
CSFT13 FT13PLATE VSS {712a*cfac}
NFT13 FT13PLATE FT13 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT13PLATE FT13PLATE VSS {0.15f*wfac}
CWFT13 FT13 VSS {1f*wfac}
CFT14 RING3 FT14PLATE {218a*cfac}
CSFT14 FT14PLATE VSS {712a*cfac}
NFT14 FT14PLATE FT14 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT14PLATE FT14PLATE VSS {0.15f*wfac}
CWFT14 FT14 VSS {1f*wfac}
CFT15 OUT FT15PLATE {218a*cfac}
CSFT15 FT15PLATE VSS {712a*cfac}
NFT15 FT15PLATE FT15 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT15PLATE FT15PLATE VSS {0.15f*wfac}
CWFT15 FT15 VSS {1f*wfac}
CFT16 RING2 FT16PLATE {218a*cfac}
CSFT16 FT16PLATE VSS {712a*cfac}
NFT16 FT16PLATE FT16 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT16PLATE FT16PLATE VSS {0.15f*wfac}
CWFT16 FT16 VSS {1f*wfac}
CFT17 RING3 FT17PLATE {218a*cfac}
CSFT17 FT17PLATE VSS {712a*cfac}
NFT17 FT17PLATE FT17 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT17PLATE FT17PLATE VSS {0.15f*wfac}
CWFT17 FT17 VSS {1f*wfac}
CFT18 OUT FT18PLATE {218a*cfac}
CSFT18 FT18PLATE VSS {712a*cfac}
NFT18 FT18PLATE FT18 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT18PLATE FT18PLATE VSS {0.15f*wfac}
CWFT18 FT18 VSS {1f*wfac}
CFT19 RING2 FT19PLATE {218a*cfac}
CSFT19 FT19PLATE VSS {712a*cfac}
NFT19 FT19PLATE FT19 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT19PLATE FT19PLATE VSS {0.15f*wfac}
CWFT19 FT19 VSS {1f*wfac}
CFT20 RING3 FT20PLATE {218a*cfac}
CSFT20 FT20PLATE VSS {712a*cfac}
NFT20 FT20PLATE FT20 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT20PLATE FT20PLATE VSS {0.15f*wfac}
CWFT20 FT20 VSS {1f*wfac}
CFT21 OUT FT21PLATE {218a*cfac}
CSFT21 FT21PLATE VSS {712a*cfac}
NFT21 FT21PLATE FT21 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT21PLATE FT21PLATE VSS {0.15f*wfac}
CWFT21 FT21 VSS {1f*wfac}
CFT22 RING2 FT22PLATE {218a*cfac}
CSFT22 FT22PLATE VSS {712a*cfac}
NFT22 FT22PLATE FT22 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT22PLATE FT22PLATE VSS {0.15f*wfac}
CWFT22 FT22 VSS {1f*wfac}
CFT23 RING3 FT23PLATE {218a*cfac}
CSFT23 FT23PLATE VSS {712a*cfac}
NFT23 FT23PLATE FT23 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT23PLATE FT23PLATE VSS {0.15f*wfac}
CWFT23 FT23 VSS {1f*wfac}
CFT24 OUT FT24PLATE {218a*cfac}
CSFT24 FT24PLATE VSS {712a*cfac}
NFT24 FT24PLATE FT24 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT24PLATE FT24PLATE VSS {0.15f*wfac}
CWFT24 FT24 VSS {1f*wfac}
CFT25 RING2 FT25PLATE {218a*cfac}
CSFT25 FT25PLATE VSS {712a*cfac}
NFT25 FT25PLATE FT25 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT25PLATE FT25PLATE VSS {0.15f*wfac}
CWFT25 FT25 VSS {1f*wfac}
CFT26 RING3 FT26PLATE {218a*cfac}
CSFT26 FT26PLATE VSS {712a*cfac}
NFT26 FT26PLATE FT26 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT26PLATE FT26PLATE VSS {0.15f*wfac}
CWFT26 FT26 VSS {1f*wfac}
CFT27 OUT FT27PLATE {218a*cfac}
CSFT27 FT27PLATE VSS {712a*cfac}
NFT27 FT27PLATE FT27 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT27PLATE FT27PLATE VSS {0.15f*wfac}
CWFT27 FT27 VSS {1f*wfac}
CFT28 RING2 FT28PLATE {218a*cfac}
CSFT28 FT28PLATE VSS {712a*cfac}
NFT28 FT28PLATE FT28 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT28PLATE FT28PLATE VSS {0.15f*wfac}
CWFT28 FT28 VSS {1f*wfac}
CFT29 RING3 FT29PLATE {218a*cfac}
CSFT29 FT29PLATE VSS {712a*cfac}
NFT29 FT29PLATE FT29 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT29PLATE FT29PLATE VSS {0.15f*wfac}
CWFT29 FT29 VSS {1f*wfac}
CFT30 OUT FT30PLATE {218a*cfac}
CSFT30 FT30PLATE VSS {712a*cfac}
NFT30 FT30PLATE FT30 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT30PLATE FT30PLATE VSS {0.15f*wfac}
CWFT30 FT30 VSS {1f*wfac}
CFT31 RING2 FT31PLATE {218a*cfac}
CSFT31 FT31PLATE VSS {712a*cfac}
NFT31 FT31PLATE FT31 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT31PLATE FT31PLATE VSS {0.15f*wfac}
CWFT31 FT31 VSS {1f*wfac}
CFT32 RING3 FT32PLATE {218a*cfac}
CSFT32 FT32PLATE VSS {712a*cfac}
NFT32 FT32PLATE FT32 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT32PLATE FT32PLATE VSS {0.15f*wfac}
CWFT32 FT32 VSS {1f*wfac}
CFT33 OUT FT33PLATE {218a*cfac}
CSFT33 FT33PLATE VSS {712a*cfac}
NFT33 FT33PLATE FT33 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT33PLATE FT33PLATE VSS {0.15f*wfac}
CWFT33 FT33 VSS {1f*wfac}
CFT34 RING2 FT34PLATE {218a*cfac}
CSFT34 FT34PLATE VSS {712a*cfac}
NFT34 FT34PLATE FT34 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT34PLATE FT34PLATE VSS {0.15f*wfac}
CWFT34 FT34 VSS {1f*wfac}
CFT35 RING3 FT35PLATE {218a*cfac}
CSFT35 FT35PLATE VSS {712a*cfac}
NFT35 FT35PLATE FT35 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT35PLATE FT35PLATE VSS {0.15f*wfac}
CWFT35 FT35 VSS {1f*wfac}
CFT36 OUT FT36PLATE {218a*cfac}
CSFT36 FT36PLATE VSS {712a*cfac}
NFT36 FT36PLATE FT36 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT36PLATE FT36PLATE VSS {0.15f*wfac}
CWFT36 FT36 VSS {1f*wfac}
CFT37 RING2 FT37PLATE {218a*cfac}
CSFT37 FT37PLATE VSS {712a*cfac}
NFT37 FT37PLATE FT37 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT37PLATE FT37PLATE VSS {0.15f*wfac}
CWFT37 FT37 VSS {1f*wfac}
CFT38 RING3 FT38PLATE {218a*cfac}
CSFT38 FT38PLATE VSS {712a*cfac}
NFT38 FT38PLATE FT38 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT38PLATE FT38PLATE VSS {0.15f*wfac}
CWFT38 FT38 VSS {1f*wfac}
CFT39 OUT FT39PLATE {218a*cfac}
CSFT39 FT39PLATE VSS {712a*cfac}
NFT39 FT39PLATE FT39 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT39PLATE FT39PLATE VSS {0.15f*wfac}
CWFT39 FT39 VSS {1f*wfac}
CFT40 RING2 FT40PLATE {218a*cfac}
CSFT40 FT40PLATE VSS {712a*cfac}
NFT40 FT40PLATE FT40 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT40PLATE FT40PLATE VSS {0.15f*wfac}
CWFT40 FT40 VSS {1f*wfac}
CFT41 RING3 FT41PLATE {218a*cfac}
CSFT41 FT41PLATE VSS {712a*cfac}
NFT41 FT41PLATE FT41 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT41PLATE FT41PLATE VSS {0.15f*wfac}
CWFT41 FT41 VSS {1f*wfac}
CFT42 OUT FT42PLATE {218a*cfac}
CSFT42 FT42PLATE VSS {712a*cfac}
NFT42 FT42PLATE FT42 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT42PLATE FT42PLATE VSS {0.15f*wfac}
CWFT42 FT42 VSS {1f*wfac}
CFT43 RING2 FT43PLATE {218a*cfac}
CSFT43 FT43PLATE VSS {712a*cfac}
NFT43 FT43PLATE FT43 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT43PLATE FT43PLATE VSS {0.15f*wfac}
CWFT43 FT43 VSS {1f*wfac}
CFT44 RING3 FT44PLATE {218a*cfac}
CSFT44 FT44PLATE VSS {712a*cfac}
NFT44 FT44PLATE FT44 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT44PLATE FT44PLATE VSS {0.15f*wfac}
CWFT44 FT44 VSS {1f*wfac}
CFT45 OUT FT45PLATE {218a*cfac}
CSFT45 FT45PLATE VSS {712a*cfac}
NFT45 FT45PLATE FT45 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT45PLATE FT45PLATE VSS {0.15f*wfac}
CWFT45 FT45 VSS {1f*wfac}
CFT46 RING2 FT46PLATE {218a*cfac}
CSFT46 FT46PLATE VSS {712a*cfac}
NFT46 FT46PLATE FT46 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT46PLATE FT46PLATE VSS {0.15f*wfac}
CWFT46 FT46 VSS {1f*wfac}
CFT47 RING3 FT47PLATE {218a*cfac}
CSFT47 FT47PLATE VSS {712a*cfac}
NFT47 FT47PLATE FT47 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT47PLATE FT47PLATE VSS {0.15f*wfac}
CWFT47 FT47 VSS {1f*wfac}
CFT48 OUT FT48PLATE {218a*cfac}
CSFT48 FT48PLATE VSS {712a*cfac}
NFT48 FT48PLATE FT48 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT48PLATE FT48PLATE VSS {0.15f*wfac}
CWFT48 FT48 VSS {1f*wfac}
CFT49 RING2 FT49PLATE {218a*cfac}
CSFT49 FT49PLATE VSS {712a*cfac}
NFT49 FT49PLATE FT49 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT49PLATE FT49PLATE VSS {0.15f*wfac}
CWFT49 FT49 VSS {1f*wfac}
CFT50 RING3 FT50PLATE {218a*cfac}
CSFT50 FT50PLATE VSS {712a*cfac}
NFT50 FT50PLATE FT50 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT50PLATE FT50PLATE VSS {0.15f*wfac}
CWFT50 FT50 VSS {1f*wfac}
CFT51 OUT FT51PLATE {218a*cfac}
CSFT51 FT51PLATE VSS {712a*cfac}
NFT51 FT51PLATE FT51 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT51PLATE FT51PLATE VSS {0.15f*wfac}
CWFT51 FT51 VSS {1f*wfac}
CFT52 RING2 FT52PLATE {218a*cfac}
CSFT52 FT52PLATE VSS {712a*cfac}
NFT52 FT52PLATE FT52 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT52PLATE FT52PLATE VSS {0.15f*wfac}
CWFT52 FT52 VSS {1f*wfac}
CFT53 RING3 FT53PLATE {218a*cfac}
CSFT53 FT53PLATE VSS {712a*cfac}
NFT53 FT53PLATE FT53 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT53PLATE FT53PLATE VSS {0.15f*wfac}
CWFT53 FT53 VSS {1f*wfac}
CFT54 OUT FT54PLATE {218a*cfac}
CSFT54 FT54PLATE VSS {712a*cfac}
NFT54 FT54PLATE FT54 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT54PLATE FT54PLATE VSS {0.15f*wfac}
CWFT54 FT54 VSS {1f*wfac}
CFT55 RING2 FT55PLATE {218a*cfac}
CSFT55 FT55PLATE VSS {712a*cfac}
NFT55 FT55PLATE FT55 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT55PLATE FT55PLATE VSS {0.15f*wfac}
CWFT55 FT55 VSS {1f*wfac}
CFT56 RING3 FT56PLATE {218a*cfac}
CSFT56 FT56PLATE VSS {712a*cfac}
NFT56 FT56PLATE FT56 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT56PLATE FT56PLATE VSS {0.15f*wfac}
CWFT56 FT56 VSS {1f*wfac}
CFT57 OUT FT57PLATE {218a*cfac}
CSFT57 FT57PLATE VSS {712a*cfac}
NFT57 FT57PLATE FT57 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT57PLATE FT57PLATE VSS {0.15f*wfac}
CWFT57 FT57 VSS {1f*wfac}
CFT58 RING2 FT58PLATE {218a*cfac}
CSFT58 FT58PLATE VSS {712a*cfac}
NFT58 FT58PLATE FT58 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT58PLATE FT58PLATE VSS {0.15f*wfac}
CWFT58 FT58 VSS {1f*wfac}
CFT59 RING3 FT59PLATE {218a*cfac}
CSFT59 FT59PLATE VSS {712a*cfac}
NFT59 FT59PLATE FT59 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT59PLATE FT59PLATE VSS {0.15f*wfac}
CWFT59 FT59 VSS {1f*wfac}
CFT60 OUT FT60PLATE {218a*cfac}
CSFT60 FT60PLATE VSS {712a*cfac}
NFT60 FT60PLATE FT60 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT60PLATE FT60PLATE VSS {0.15f*wfac}
CWFT60 FT60 VSS {1f*wfac}
CFT61 RING2 FT61PLATE {218a*cfac}
CSFT61 FT61PLATE VSS {712a*cfac}
NFT61 FT61PLATE FT61 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT61PLATE FT61PLATE VSS {0.15f*wfac}
CWFT61 FT61 VSS {1f*wfac}
CFT62 RING3 FT62PLATE {218a*cfac}
CSFT62 FT62PLATE VSS {712a*cfac}
NFT62 FT62PLATE FT62 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT62PLATE FT62PLATE VSS {0.15f*wfac}
CWFT62 FT62 VSS {1f*wfac}
CFT63 OUT FT63PLATE {218a*cfac}
CSFT63 FT63PLATE VSS {712a*cfac}
NFT63 FT63PLATE FT63 VSS VSS nmos_rvt l=20n nfin=4 $ coarse unit switch, equal plate load
CWFT63PLATE FT63PLATE VSS {0.15f*wfac}
CWFT63 FT63 VSS {1f*wfac}
.ends atc_dco
