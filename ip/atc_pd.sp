* Set-reset phase detector with delayed reset

* EDGE FLIP-FLOP WITH ASYNCHRONOUS RESET
* Static master-slave cell with clocked-inverter keepers, so every node has a DC
* path. Both storage nodes (M, S) are 0 when cleared. An operating point search
* starts with every node at 0, which is then a consistent cleared state and not
* both cells set inside the reset loop.
.subckt atc_pd_edge VDD VSS CK R S SN
NCKBP CKB CK VDD VDD pmos_rvt l=20n nfin=2 $ local clock inverse
NCKBN CKB CK VSS VSS nmos_rvt l=20n nfin=2 $ local clock inverse
NRBP RB R VDD VDD pmos_rvt l=20n nfin=2 $ reset inverse
NRBN RB R VSS VSS nmos_rvt l=20n nfin=2 $ reset inverse
NARM M CK VDD VDD pmos_rvt l=20n nfin=2 $ arms the master while CK low
NMAP1 MB M VDD VDD pmos_rvt l=20n nfin=2 $ master NAND with RB
NMAP2 MB RB VDD VDD pmos_rvt l=20n nfin=2 $ reset forces MB high
NMAN1 MB M MAN VSS nmos_rvt l=20n nfin=2 $ master NAND stack
NMAN2 MAN RB VSS VSS nmos_rvt l=20n nfin=2 $ master NAND stack
NMKP1 MKP MB VDD VDD pmos_rvt l=20n nfin=2 $ master keeper, never fights the arming device
NMKP2 M CKB MKP VDD pmos_rvt l=20n nfin=2 $ keeper on while CK high
NMKN2 M CK MKN VSS nmos_rvt l=20n nfin=2 $ keeper on while CK high
NMKN1 MKN MB VSS VSS nmos_rvt l=20n nfin=2 $ clears M within the reset pulse
NMXP1 MXP MB VDD VDD pmos_rvt l=20n nfin=3 $ master output NOR with R
NMXP2 MX R MXP VDD pmos_rvt l=20n nfin=3 $ master output NOR stack
NMXN1 MX MB VSS VSS nmos_rvt l=20n nfin=2 $ master output NOR
NMXN2 MX R VSS VSS nmos_rvt l=20n nfin=2 $ reset forces MX low
NS1N MX CK S VSS nmos_rvt l=20n nfin=2 $ slave open while CK high
NS1P MX CKB S VDD pmos_rvt l=20n nfin=2 $ slave open while CK high
NSR S R VSS VSS nmos_rvt l=20n nfin=2 $ reset clears the slave, open or closed
NSNP SN S VDD VDD pmos_rvt l=20n nfin=2 $ slave inverter
NSNN SN S VSS VSS nmos_rvt l=20n nfin=2 $ slave inverter
NSKP1 SKP SN VDD VDD pmos_rvt l=20n nfin=1 $ slave keeper, minimum
NSKP2 S CK SKP VDD pmos_rvt l=20n nfin=1 $ keeper on while CK low
NSKN2 S CKB SKN VSS nmos_rvt l=20n nfin=1 $ keeper on while CK low
NSKN1 SKN SN VSS VSS nmos_rvt l=20n nfin=1 $ slave keeper, minimum
CWCKB CKB VSS {0.15f*wfac}
CWRB RB VSS {0.15f*wfac}
CWM M VSS {0.15f*wfac}
CWMB MB VSS {0.15f*wfac}
CWMAN MAN VSS {0.15f*wfac}
CWMKP MKP VSS {0.15f*wfac}
CWMKN MKN VSS {0.15f*wfac}
CWMXP MXP VSS {0.15f*wfac}
CWMX MX VSS {0.15f*wfac}
CWS S VSS {0.15f*wfac}
CWSN SN VSS {0.15f*wfac}
CWSKP SKP VSS {0.15f*wfac}
CWSKN SKN VSS {0.15f*wfac}
.ends atc_pd_edge

.subckt atc_pd VDD VSS REF DIV UP

* EDGE FLIP-FLOPS
XUPFF VDD VSS REF RESET UPQ UPQN atc_pd_edge
XDIVFF VDD VSS DIV RESET DIVQ DIVQN atc_pd_edge
CWUPQ UPQ VSS {0.15f*wfac}
CWUPQN UPQN VSS {0.15f*wfac}
CWDIVQ DIVQ VSS {0.15f*wfac}
CWDIVQN DIVQN VSS {0.15f*wfac}

* RESET PATH
* Both flip-flops set gives RESET. The slow middle stage stretches the pulse so
* that both masters have cleared before RESET is released.
XRESETNAND VDD VSS UPQ DIVQ RESETA atc_pd_nand2
XDELAY1 VDD VSS RESETA RESETB atc_pd_inv
XDELAY2 VDD VSS RESETB RESETC atc_pd_inv_slow
XDELAY3 VDD VSS RESETC RESET atc_pd_inv
CWRESETA RESETA VSS {0.15f*wfac}
CWRESETB RESETB VSS {0.15f*wfac}
CWRESETC RESETC VSS {0.15f*wfac}
CWRESET RESET VSS {0.15f*wfac}

* OUTPUT
* UP = Q(up) and not Q(div). The divider flip-flop ends UP directly, so the reset
* loop adds nothing to the UP pulse, and a divider edge ahead of the reference
* edge gives no UP pulse. Under reset Q(up) falls a stage before QN(div) rises,
* so UP does not glitch.
XUPNAND VDD VSS UPQ DIVQN UPB atc_pd_nand2
NUPP UP UPB VDD VDD pmos_rvt l=20n nfin=3 $ drives the pump's switch gates
NUPN UP UPB VSS VSS nmos_rvt l=20n nfin=3 $ drives the pump's switch gates
CWUPB UPB VSS {0.15f*wfac}
CWUP UP VSS {1f*wfac}

.ends atc_pd

* GATES
.subckt atc_pd_inv VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=20n nfin=2 $ local logic
NN Y A VSS VSS nmos_rvt l=20n nfin=2 $ local logic
.ends atc_pd_inv

.subckt atc_pd_inv_slow VDD VSS A Y
NP Y A VDD VDD pmos_rvt l=60n nfin=1 $ long channel, stretches the reset pulse
NN Y A VSS VSS nmos_rvt l=60n nfin=1 $ long channel, stretches the reset pulse
.ends atc_pd_inv_slow

.subckt atc_pd_nand2 VDD VSS A B Y
NPA Y A VDD VDD pmos_rvt l=20n nfin=2 $ parallel pull-up
NPB Y B VDD VDD pmos_rvt l=20n nfin=2 $ parallel pull-up
NNA Y A X VSS nmos_rvt l=20n nfin=2 $ series pull-down
NNB X B VSS VSS nmos_rvt l=20n nfin=2 $ series pull-down
CWX X VSS {0.15f*wfac}
.ends atc_pd_nand2
