* Set-reset phase detector with delayed reset
.subckt atc_pd VDD VSS REF DIV UP

* EDGE FLIP-FLOPS
XUPFF VSS VDD REF VDD RESETN VDD UPN DFFASRHQNx1_ASAP7_75t_R
XDIVFF VSS VDD DIV VDD RESETN VDD DIVN DFFASRHQNx1_ASAP7_75t_R
CWUPN UPN VSS {0.15f*wfac}
CWDIVN DIVN VSS {0.15f*wfac}

* RESET PATH
* Both flip-flops set gives RESETN low. The two inverters stretch the reset
* pulse so that the slower flip-flop clears before RESETN is released.
XRESETOR VSS VDD DIVN UPN RESETA OR2x2_ASAP7_75t_R
XDELAY1 VSS VDD RESETA RESETB INVx1_ASAP7_75t_R
XDELAY2 VSS VDD RESETB RESETN INVx1_ASAP7_75t_R
CWRESETA RESETA VSS {0.15f*wfac}
CWRESETB RESETB VSS {0.15f*wfac}
CWRESETN RESETN VSS {0.15f*wfac}

* OUTPUT
* UP = Q(up) & !Q(div). The divider flip-flop ends UP directly, so the slow
* reset loop adds nothing to the UP pulse; a divider edge ahead of the
* reference edge gives no UP pulse at all.
XDIVINV VSS VDD DIVN DIVQ INVx1_ASAP7_75t_R
XUPGATE VSS VDD UPN DIVQ UP NOR2x1_ASAP7_75t_R
CWDIVQ DIVQ VSS {0.15f*wfac}
CWUP UP VSS {1f*wfac}

.ends atc_pd
