* Divider-fired one-shot: ADC clock and a pump-down pulse of six DCO periods
.subckt atc_oneshot VDD VSS DIV CKDCO CKADC DN

* ARMING
* ARM is set by the divider edge and cleared once the first CKDCO edge has
* taken it, so the width of DIV never matters.
XARMFF VSS VDD DIV VDD QN0 VDD ARMN DFFASRHQNx1_ASAP7_75t_R
XARMINV VSS VDD ARMN ARM INVx1_ASAP7_75t_R
CWARMN ARMN VSS {0.15f*wfac}
CWARM ARM VSS {0.15f*wfac}

* TOKEN CHAIN
* Each QN feeds the next D, so the token alternates in sign down the chain:
* QN0 = !T0, QN1 = T1, ..., QN5 = T5.
XT0 VSS VDD CKDCO ARM QN0 DFFHQNx1_ASAP7_75t_R
XT1 VSS VDD CKDCO QN0 QN1 DFFHQNx1_ASAP7_75t_R
XT2 VSS VDD CKDCO QN1 QN2 DFFHQNx1_ASAP7_75t_R
XT3 VSS VDD CKDCO QN2 QN3 DFFHQNx1_ASAP7_75t_R
XT4 VSS VDD CKDCO QN3 QN4 DFFHQNx1_ASAP7_75t_R
XT5 VSS VDD CKDCO QN4 QN5 DFFHQNx1_ASAP7_75t_R
CWQN0 QN0 VSS {0.15f*wfac}
CWQN1 QN1 VSS {0.15f*wfac}
CWQN2 QN2 VSS {0.15f*wfac}
CWQN3 QN3 VSS {0.15f*wfac}
CWQN4 QN4 VSS {0.15f*wfac}
CWQN5 QN5 VSS {0.15f*wfac}
CWCKDCO CKDCO VSS {1f*wfac}

* DOWN PULSE
* DN(next) = ARM | (DN & !T5): set by the first CKDCO edge after DIV,
* cleared by the sixth. DN comes straight from a flip-flop, so it has no glitch.
XDNLOGIC VSS VDD ARMN DNN QN5 DNNEXT OAI21x1_ASAP7_75t_R
XDNFF VSS VDD CKDCO DNNEXT DNN DFFHQNx1_ASAP7_75t_R
* Output inverter skewed (slow fall) to make up the flip-flop's faster
* QN rise, so that the DN pulse is six periods at the port.
NDNP DN DNN VDD VDD pmos_rvt l=20n nfin=4 $ fast rise
NDNN DN DNN VSS VSS nmos_rvt l=20n nfin=3 $ slower fall than rise
CWDNNEXT DNNEXT VSS {0.15f*wfac}
CWDNN DNN VSS {0.15f*wfac}
CWDN DN VSS {1f*wfac}

* ADC CLOCK
* CKADC follows ARM through a delay line: high from d1 after DIV until the
* first CKDCO edge has cleared ARM (150-300 ps over 4-6 GHz).
XDEL1 VSS VDD ARM DEL1 INVx1_ASAP7_75t_R
XDEL2 VSS VDD DEL1 DEL2 INVx1_ASAP7_75t_R
CWDEL1 DEL1 VSS {0.15f*wfac}
CWDEL2 DEL2 VSS {0.15f*wfac}
XCKPRE VSS VDD DEL2 CKADCN INVx2_ASAP7_75t_R
XCKDRV VSS VDD CKADCN CKADC INVx6_ASAP7_75t_R
CWCKADCN CKADCN VSS {0.15f*wfac}
CWCKADC CKADC VSS {1f*wfac}

.ends atc_oneshot
