* Divider-fired one-shot: ADC clock and a pump-down pulse of six DCO periods

* STATIC MASTER-SLAVE FLIP-FLOP
* Transmission-gate master and slave with clocked-inverter keepers. Every node has a
* DC path, so the block holds its state between divider edges at any corner.
.subckt atc_oneshot_dff VDD VSS D CK Q QB
NCKBP CKB CK VDD VDD pmos_rvt l=20n nfin=2 $ local clock inverse
NCKBN CKB CK VSS VSS nmos_rvt l=20n nfin=2 $ local clock inverse
NM1N D CKB M VSS nmos_rvt l=20n nfin=2 $ master open while CK low
NM1P D CK M VDD pmos_rvt l=20n nfin=2 $ master open while CK low
NMIP MB M VDD VDD pmos_rvt l=20n nfin=2 $ master inverter
NMIN MB M VSS VSS nmos_rvt l=20n nfin=2 $ master inverter
NMKP1 MKP MB VDD VDD pmos_rvt l=20n nfin=1 $ master keeper, minimum
NMKP2 M CKB MKP VDD pmos_rvt l=20n nfin=1 $ keeper on while CK high
NMKN2 M CK MKN VSS nmos_rvt l=20n nfin=1 $ keeper on while CK high
NMKN1 MKN MB VSS VSS nmos_rvt l=20n nfin=1 $ master keeper, minimum
NS1N MB CK QB VSS nmos_rvt l=20n nfin=2 $ slave open while CK high
NS1P MB CKB QB VDD pmos_rvt l=20n nfin=2 $ slave open while CK high
NSIP Q QB VDD VDD pmos_rvt l=20n nfin=2 $ output inverter
NSIN Q QB VSS VSS nmos_rvt l=20n nfin=2 $ output inverter
NSKP1 SKP Q VDD VDD pmos_rvt l=20n nfin=1 $ slave keeper, minimum
NSKP2 QB CK SKP VDD pmos_rvt l=20n nfin=1 $ keeper on while CK low
NSKN2 QB CKB SKN VSS nmos_rvt l=20n nfin=1 $ keeper on while CK low
NSKN1 SKN Q VSS VSS nmos_rvt l=20n nfin=1 $ slave keeper, minimum
CWCKB CKB VSS {0.15f*wfac}
CWM M VSS {0.15f*wfac}
CWMB MB VSS {0.15f*wfac}
CWQB QB VSS {0.15f*wfac}
CWQ Q VSS {0.15f*wfac}
CWMKP MKP VSS {0.15f*wfac}
CWMKN MKN VSS {0.15f*wfac}
CWSKP SKP VSS {0.15f*wfac}
CWSKN SKN VSS {0.15f*wfac}
.ends atc_oneshot_dff

.subckt atc_oneshot_drive VDD VSS FIREB DNQ CKADC DN

* DOWN PULSE
* DN starts a whole period after CKADC, so it needs no delay line. Two stages keep the
* rise and fall of the pulse within a picosecond of each other at every corner.
XDND VDD VSS DNQ DNB atc_oneshot_inv
NDNP DN DNB VDD VDD pmos_rvt l=20n nfin=4 $ drives the pump's sink switch
NDNN DN DNB VSS VSS nmos_rvt l=20n nfin=7 $ fall as fast as the rise, pulse 6.00 periods
CWDNB DNB VSS {0.15f*wfac}
CWDN DN VSS {1f*wfac}

* ADC CLOCK
* CKADC is FIREB inverted, high for a little over one CKDCO period from E1. The slow
* stage holds its rise until UP has been off for 30 ps at ss and 6 GHz.
XDEL VDD VSS FIREB DEL atc_oneshot_inv_slow
NCKPREP CKADCN DEL VDD VDD pmos_rvt l=20n nfin=2 $ predriver, fan-out of three
NCKPREN CKADCN DEL VSS VSS nmos_rvt l=20n nfin=2 $ predriver, fan-out of three
NCKDRP CKADC CKADCN VDD VDD pmos_rvt l=20n nfin=4 $ ADC clock buffer input and wire
NCKDRN CKADC CKADCN VSS VSS nmos_rvt l=20n nfin=2 $ slower fall keeps the pulse over one period
CWDEL DEL VSS {0.15f*wfac}
CWCKADCN CKADCN VSS {0.15f*wfac}
CWCKADC CKADC VSS {1f*wfac}
.ends atc_oneshot_drive

.subckt atc_oneshot VDD VSS EARLYB CKDCO CKADC DN

* BASE DETECT
* EARLYB falls one gate after the divider's phase flop enters the base count, launched
* by the CKDCO edge that ends the divider period (E0), and is caught at E1. That path
* from flop to flop is the one-shot's setup limit, so nothing stands in front of XS0.
* FIRE is high from E1 to E2, whatever the delay of DIV.
XS0 VDD VSS EARLYB CKDCO S0Q BASE1 atc_oneshot_dff
XS1 VDD VSS BASE1 CKDCO BASE2 BASE2B atc_oneshot_dff
XFIREB VDD VSS BASE1 BASE2B FIREB atc_oneshot_nand2
XFIRE VDD VSS FIREB FIRE atc_oneshot_inv
CWEARLYB EARLYB VSS {0.15f*wfac}
CWS0Q S0Q VSS {0.15f*wfac}
CWBASE1 BASE1 VSS {0.15f*wfac}
CWBASE2 BASE2 VSS {0.15f*wfac}
CWBASE2B BASE2B VSS {0.15f*wfac}
CWFIREB FIREB VSS {0.15f*wfac}
CWFIRE FIRE VSS {0.15f*wfac}

* COUNT OF SIX PERIODS
* DNQ rises at E2 and falls at E8. A three-bit Johnson count runs only while DNQ is
* high and is cleared otherwise; c and not b marks the sixth state, and also ends the
* two states outside the sequence.
XDNQB VDD VSS DNQ DNQB atc_oneshot_inv
XDN VDD VSS DNNEXT CKDCO DNQ DNQN atc_oneshot_dff
XA VDD VSS ANEXT CKDCO A AB atc_oneshot_dff
XB VDD VSS BNEXT CKDCO B BB atc_oneshot_dff
XC VDD VSS CNEXT CKDCO C CB atc_oneshot_dff
XANEXT VDD VSS DNQB C ANEXT atc_oneshot_nor2
XBNEXT VDD VSS DNQB AB BNEXT atc_oneshot_nor2
XCNEXT VDD VSS DNQB BB CNEXT atc_oneshot_nor2
XDONEB VDD VSS C BB DONEB atc_oneshot_nand2
XDNLOGIC VDD VSS DNQ DONEB FIRE DNNEXTB atc_oneshot_aoi21
XDNNEXT VDD VSS DNNEXTB DNNEXT atc_oneshot_inv
CWDNQB DNQB VSS {0.15f*wfac}
CWDNQN DNQN VSS {0.15f*wfac}
CWA A VSS {0.15f*wfac}
CWAB AB VSS {0.15f*wfac}
CWB B VSS {0.15f*wfac}
CWBB BB VSS {0.15f*wfac}
CWC C VSS {0.15f*wfac}
CWCB CB VSS {0.15f*wfac}
CWANEXT ANEXT VSS {0.15f*wfac}
CWBNEXT BNEXT VSS {0.15f*wfac}
CWCNEXT CNEXT VSS {0.15f*wfac}
CWDONEB DONEB VSS {0.15f*wfac}
CWDNNEXTB DNNEXTB VSS {0.15f*wfac}
CWDNNEXT DNNEXT VSS {0.15f*wfac}
CWDNQ DNQ VSS {0.15f*wfac}
CWCKDCO CKDCO VSS {1f*wfac}

* OUTPUT STAGES
XDRIVE VDD VSS FIREB DNQ CKADC DN atc_oneshot_drive
.ends atc_oneshot

* GATES
.subckt atc_oneshot_inv VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=20n nfin=2 $ local logic
NN Y A VSS VSS nmos_rvt l=20n nfin=2 $ local logic
.ends atc_oneshot_inv

.subckt atc_oneshot_inv_slow VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=60n nfin=1 $ long channel, about 20 ps a stage
NN Y A VSS VSS nmos_rvt l=60n nfin=1 $ long channel, about 20 ps a stage
.ends atc_oneshot_inv_slow

.subckt atc_oneshot_nor2 VDD VSS A B Y
NPA X A VDD VDD pmos_rvt l=20n nfin=2 $ series pull-up
NPB Y B X VDD pmos_rvt l=20n nfin=2 $ series pull-up
NNA Y A VSS VSS nmos_rvt l=20n nfin=1 $ parallel pull-down
NNB Y B VSS VSS nmos_rvt l=20n nfin=1 $ parallel pull-down
CWX X VSS {0.15f*wfac}
.ends atc_oneshot_nor2

.subckt atc_oneshot_nand2 VDD VSS A B Y
NPA Y A VDD VDD pmos_rvt l=20n nfin=1 $ parallel pull-up
NPB Y B VDD VDD pmos_rvt l=20n nfin=1 $ parallel pull-up
NNA Y A X VSS nmos_rvt l=20n nfin=2 $ series pull-down
NNB X B VSS VSS nmos_rvt l=20n nfin=2 $ series pull-down
CWX X VSS {0.15f*wfac}
.ends atc_oneshot_nand2

* Y = not (A B + C)
.subckt atc_oneshot_aoi21 VDD VSS A B C Y
NPA X A VDD VDD pmos_rvt l=20n nfin=2 $ A or B pull-up, then C
NPB X B VDD VDD pmos_rvt l=20n nfin=2 $ A or B pull-up, then C
NPC Y C X VDD pmos_rvt l=20n nfin=2 $ series with the pair
NNA Y A Z VSS nmos_rvt l=20n nfin=2 $ A B stack
NNB Z B VSS VSS nmos_rvt l=20n nfin=2 $ A B stack
NNC Y C VSS VSS nmos_rvt l=20n nfin=1 $ C alone
CWX X VSS {0.15f*wfac}
CWZ Z VSS {0.15f*wfac}
.ends atc_oneshot_aoi21
