* aritileclock settling run at tt
* behavioural oscillator, divider and one-shot counter (fitted at the corner); refbuf, PD, pump, bias, ladder, comparators and the one-shot's output stages transistors
.include "$HEADER"
.include "/cells.spice"
.include "$ROOT/ip/atc_adc.sp"
.include "$ROOT/ip/atc_div.sp"
.subckt loop_gate VDD VSS A Y fins=3
NP Y A VDD VDD pmos_rvt l=20n nfin={fins}
NN Y A VSS VSS nmos_rvt l=20n nfin={fins}
CY Y VSS {0.15f*wfac}
.ends loop_gate
.option method=trap chgtol=1e-16
Vdd vdd 0 0.7
* REFERENCE
Vref refsrc 0 pwl(0.000000e+00 0 9.900000e-10 0 1.010000e-09 0.7 2.990000e-09 0.7 3.010000e-09 0 4.990000e-09 0 5.010000e-09 0.7 6.990000e-09 0.7 7.010000e-09 0 9.090000e-09 0 9.110000e-09 0.7 1.109000e-08 0.7 1.111000e-08 0 1.309000e-08 0 1.311000e-08 0.7 1.509000e-08 0.7 1.511000e-08 0 1.709000e-08 0 1.711000e-08 0.7 1.909000e-08 0.7 1.911000e-08 0 2.109000e-08 0 2.111000e-08 0.7 2.309000e-08 0.7 2.311000e-08 0 2.509000e-08 0 2.511000e-08 0.7 2.709000e-08 0.7 2.711000e-08 0 2.909000e-08 0 2.911000e-08 0.7 3.109000e-08 0.7 3.111000e-08 0 3.309000e-08 0 3.311000e-08 0.7 3.509000e-08 0.7 3.511000e-08 0 3.709000e-08 0 3.711000e-08 0.7 3.909000e-08 0.7 3.911000e-08 0 4.109000e-08 0 4.111000e-08 0.7 4.309000e-08 0.7 4.311000e-08 0 4.509000e-08 0 4.511000e-08 0.7 4.709000e-08 0.7 4.711000e-08 0 4.909000e-08 0 4.911000e-08 0.7 5.109000e-08 0.7 5.111000e-08 0 5.309000e-08 0 5.311000e-08 0.7 5.509000e-08 0.7 5.511000e-08 0 5.709000e-08 0 5.711000e-08 0.7 5.909000e-08 0.7 5.911000e-08 0 6.109000e-08 0 6.111000e-08 0.7 6.309000e-08 0.7 6.311000e-08 0 6.509000e-08 0 6.511000e-08 0.7 6.709000e-08 0.7 6.711000e-08 0 6.909000e-08 0 6.911000e-08 0.7 7.109000e-08 0.7 7.111000e-08 0 7.309000e-08 0 7.311000e-08 0.7 7.509000e-08 0.7 7.511000e-08 0 7.709000e-08 0 7.711000e-08 0.7 7.909000e-08 0.7 7.911000e-08 0 8.109000e-08 0 8.111000e-08 0.7 8.309000e-08 0.7 8.311000e-08 0 8.509000e-08 0 8.511000e-08 0.7 8.709000e-08 0.7 8.711000e-08 0 8.909000e-08 0 8.911000e-08 0.7 9.109000e-08 0.7 9.111000e-08 0 9.309000e-08 0 9.311000e-08 0.7 9.509000e-08 0.7 9.511000e-08 0 9.709000e-08 0 9.711000e-08 0.7 9.909000e-08 0.7 9.911000e-08 0 1.010900e-07 0 1.011100e-07 0.7 1.030900e-07 0.7 1.031100e-07 0 1.050900e-07 0 1.051100e-07 0.7 1.070900e-07 0.7 1.071100e-07 0 1.090900e-07 0 1.091100e-07 0.7 1.110900e-07 0.7 1.111100e-07 0 1.130900e-07 0 1.131100e-07 0.7 1.150900e-07 0.7 1.151100e-07 0 1.170900e-07 0 1.171100e-07 0.7 1.190900e-07 0.7 1.191100e-07 0 1.210900e-07 0 1.211100e-07 0.7 1.230900e-07 0.7 1.231100e-07 0 1.250900e-07 0 1.251100e-07 0.7 1.270900e-07 0.7 1.271100e-07 0 1.290900e-07 0 1.291100e-07 0.7 1.310900e-07 0.7 1.311100e-07 0 1.330900e-07 0 1.331100e-07 0.7 1.350900e-07 0.7 1.351100e-07 0 1.370900e-07 0 1.371100e-07 0.7 1.390900e-07 0.7 1.391100e-07 0 1.410900e-07 0 1.411100e-07 0.7 1.430900e-07 0.7 1.431100e-07 0 1.450900e-07 0 1.451100e-07 0.7 1.470900e-07 0.7 1.471100e-07 0 1.490900e-07 0 1.491100e-07 0.7 1.510900e-07 0.7 1.511100e-07 0 1.530900e-07 0 1.531100e-07 0.7 1.550900e-07 0.7 1.551100e-07 0 1.570900e-07 0 1.571100e-07 0.7 1.590900e-07 0.7 1.591100e-07 0 1.610900e-07 0 1.611100e-07 0.7 1.630900e-07 0.7 1.631100e-07 0 1.650900e-07 0 1.651100e-07 0.7 1.670900e-07 0.7 1.671100e-07 0 1.690900e-07 0 1.691100e-07 0.7 1.710900e-07 0.7 1.711100e-07 0 1.730900e-07 0 1.731100e-07 0.7 1.750900e-07 0.7 1.751100e-07 0 1.770900e-07 0 1.771100e-07 0.7 1.790900e-07 0.7 1.791100e-07 0 1.810900e-07 0 1.811100e-07 0.7 1.830900e-07 0.7 1.831100e-07 0 1.850900e-07 0 1.851100e-07 0.7 1.870900e-07 0.7 1.871100e-07 0 1.890900e-07 0 1.891100e-07 0.7 1.910900e-07 0.7 1.911100e-07 0 1.930900e-07 0 1.931100e-07 0.7 1.950900e-07 0.7 1.951100e-07 0 1.970900e-07 0 1.971100e-07 0.7 1.990900e-07 0.7 1.991100e-07 0 2.010900e-07 0 2.011100e-07 0.7 2.030900e-07 0.7 2.031100e-07 0 2.050900e-07 0 2.051100e-07 0.7 2.070900e-07 0.7 2.071100e-07 0 2.090900e-07 0 2.091100e-07 0.7 2.110900e-07 0.7 2.111100e-07 0 2.130900e-07 0 2.131100e-07 0.7 2.150900e-07 0.7 2.151100e-07 0 2.170900e-07 0 2.171100e-07 0.7 2.190900e-07 0.7 2.191100e-07 0 2.210900e-07 0 2.211100e-07 0.7 2.230900e-07 0.7 2.231100e-07 0 2.250900e-07 0 2.251100e-07 0.7 2.270900e-07 0.7 2.271100e-07 0 2.290900e-07 0 2.291100e-07 0.7 2.310900e-07 0.7 2.311100e-07 0 2.330900e-07 0 2.331100e-07 0.7 2.350900e-07 0.7 2.351100e-07 0 2.370900e-07 0 2.371100e-07 0.7 2.390900e-07 0.7 2.391100e-07 0 2.410900e-07 0 2.411100e-07 0.7 2.430900e-07 0.7 2.431100e-07 0 2.450900e-07 0 2.451100e-07 0.7 2.470900e-07 0.7 2.471100e-07 0 2.490900e-07 0 2.491100e-07 0.7 2.510900e-07 0.7 2.511100e-07 0 2.530900e-07 0 2.531100e-07 0.7 2.550900e-07 0.7 2.551100e-07 0 2.570900e-07 0 2.571100e-07 0.7 2.590900e-07 0.7 2.591100e-07 0 2.610900e-07 0 2.611100e-07 0.7 2.630900e-07 0.7 2.631100e-07 0 2.650900e-07 0 2.651100e-07 0.7 2.670900e-07 0.7 2.671100e-07 0 2.690900e-07 0 2.691100e-07 0.7 2.710900e-07 0.7 2.711100e-07 0 2.730900e-07 0 2.731100e-07 0.7 2.750900e-07 0.7 2.751100e-07 0 2.770900e-07 0 2.771100e-07 0.7 2.790900e-07 0.7 2.791100e-07 0 2.810900e-07 0 2.811100e-07 0.7 2.830900e-07 0.7 2.831100e-07 0 2.850900e-07 0 2.851100e-07 0.7 2.870900e-07 0.7 2.871100e-07 0 2.890900e-07 0 2.891100e-07 0.7 2.910900e-07 0.7 2.911100e-07 0 2.930900e-07 0 2.931100e-07 0.7 2.950900e-07 0.7 2.951100e-07 0 2.970900e-07 0 2.971100e-07 0.7 2.990900e-07 0.7 2.991100e-07 0 3.010900e-07 0 3.011100e-07 0.7 3.030900e-07 0.7 3.031100e-07 0 3.050900e-07 0 3.051100e-07 0.7 3.070900e-07 0.7 3.071100e-07 0 3.090900e-07 0 3.091100e-07 0.7 3.110900e-07 0.7 3.111100e-07 0 3.130900e-07 0 3.131100e-07 0.7 3.150900e-07 0.7 3.151100e-07 0 3.170900e-07 0 3.171100e-07 0.7 3.190900e-07 0.7 3.191100e-07 0 3.210900e-07 0 3.211100e-07 0.7 3.230900e-07 0.7 3.231100e-07 0 3.250900e-07 0 3.251100e-07 0.7 3.270900e-07 0.7 3.271100e-07 0 3.290900e-07 0 3.291100e-07 0.7 3.310900e-07 0.7 3.311100e-07 0 3.330900e-07 0 3.331100e-07 0.7 3.350900e-07 0.7 3.351100e-07 0 3.370900e-07 0 3.371100e-07 0.7 3.390900e-07 0.7 3.391100e-07 0 3.410900e-07 0 3.411100e-07 0.7 3.430900e-07 0.7 3.431100e-07 0 3.450900e-07 0 3.451100e-07 0.7 3.470900e-07 0.7 3.471100e-07 0 3.490900e-07 0 3.491100e-07 0.7 3.510900e-07 0.7 3.511100e-07 0 3.530900e-07 0 3.531100e-07 0.7 3.550900e-07 0.7 3.551100e-07 0 3.570900e-07 0 3.571100e-07 0.7 3.590900e-07 0.7 3.591100e-07 0 3.610900e-07 0 3.611100e-07 0.7 3.630900e-07 0.7 3.631100e-07 0 3.650900e-07 0 3.651100e-07 0.7 3.670900e-07 0.7 3.671100e-07 0 3.690900e-07 0 3.691100e-07 0.7 3.710900e-07 0.7 3.711100e-07 0 3.730900e-07 0 3.731100e-07 0.7 3.750900e-07 0.7 3.751100e-07 0 3.770900e-07 0 3.771100e-07 0.7 3.790900e-07 0.7 3.791100e-07 0 3.810900e-07 0 3.811100e-07 0.7 3.830900e-07 0.7 3.831100e-07 0 3.850900e-07 0 3.851100e-07 0.7 3.870900e-07 0.7 3.871100e-07 0 3.890900e-07 0 3.891100e-07 0.7 3.910900e-07 0.7 3.911100e-07 0 3.930900e-07 0 3.931100e-07 0.7 3.950900e-07 0.7 3.951100e-07 0 3.970900e-07 0 3.971100e-07 0.7 3.990900e-07 0.7 3.991100e-07 0 4.010900e-07 0 4.011100e-07 0.7 4.030900e-07 0.7 4.031100e-07 0 4.050900e-07 0 4.051100e-07 0.7 4.070900e-07 0.7 4.071100e-07 0 4.090900e-07 0 4.091100e-07 0.7 4.110900e-07 0.7 4.111100e-07 0 4.130900e-07 0 4.131100e-07 0.7 4.150900e-07 0.7 4.151100e-07 0 4.170900e-07 0 4.171100e-07 0.7 4.190900e-07 0.7 4.191100e-07 0 4.210900e-07 0 4.211100e-07 0.7 4.230900e-07 0.7 4.231100e-07 0 4.250900e-07 0 4.251100e-07 0.7 4.270900e-07 0.7 4.271100e-07 0 4.290900e-07 0 4.291100e-07 0.7 4.310900e-07 0.7 4.311100e-07 0 4.330900e-07 0 4.331100e-07 0.7 4.350900e-07 0.7 4.351100e-07 0 4.370900e-07 0 4.371100e-07 0.7 4.390900e-07 0.7 4.391100e-07 0 4.410900e-07 0 4.411100e-07 0.7 4.430900e-07 0.7 4.431100e-07 0 4.450900e-07 0 4.451100e-07 0.7 4.470900e-07 0.7 4.471100e-07 0 4.490900e-07 0 4.491100e-07 0.7 4.510900e-07 0.7 4.511100e-07 0 4.530900e-07 0 4.531100e-07 0.7 4.550900e-07 0.7 4.551100e-07 0 4.570900e-07 0 4.571100e-07 0.7 4.590900e-07 0.7 4.591100e-07 0 4.610900e-07 0 4.611100e-07 0.7 4.630900e-07 0.7 4.631100e-07 0 4.650900e-07 0 4.651100e-07 0.7 4.670900e-07 0.7 4.671100e-07 0)
Rref refsrc refin 100
Xrefbuf vdd 0 refin REF atc_refbuf
* LOGIC
Vrst rstsrc 0 pwl(0 0 50p 0 70p 0.7 150p 0.7 170p 0 5.000e-10 0 5.200e-10 0.7)
Rrst rstsrc rstn_l 100
Crst rstn_l 0 1f
.model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12
abridge_in [REF rstn_l Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0] [d_ref d_rst d_Q18 d_Q17 d_Q16 d_Q15 d_Q14 d_Q13 d_Q12 d_Q11 d_Q10 d_Q9 d_Q8 d_Q7 d_Q6 d_Q5 d_Q4 d_Q3 d_Q2 d_Q1 d_Q0] bridge_in
alogic [d_ref d_rst d_Q18 d_Q17 d_Q16 d_Q15 d_Q14 d_Q13 d_Q12 d_Q11 d_Q10 d_Q9 d_Q8 d_Q7 d_Q6 d_Q5 d_Q4 d_Q3 d_Q2 d_Q1 d_Q0] [o_DNQ o_LOCK o_PRE o_ICP5 o_ICP4 o_ICP3 o_ICP2 o_ICP1 o_ICP0 o_DIV o_FIREB o_EARLY o_FDC_ON o_CLAMP o_RSTN] logic
.model logic d_cosim simulation="ivlng" sim_args=["settle_top.vvp"] delay=5.000e-11
abridge_out [o_DNQ o_LOCK o_PRE o_ICP5 o_ICP4 o_ICP3 o_ICP2 o_ICP1 o_ICP0 o_DIV o_FIREB o_EARLY o_FDC_ON o_CLAMP o_RSTN] [a_DNQ LOCK a_PRE a_ICP5 a_ICP4 a_ICP3 a_ICP2 a_ICP1 a_ICP0 a_DIV a_FIREB EARLY FDC_ON CLAMP RSTN] bridge_out
Xi_DNQ vdd 0 a_DNQ DNQ loop_gate
Xi_PRE vdd 0 a_PRE PRE loop_gate
Xi_ICP5 vdd 0 a_ICP5 ICP5 loop_gate
Xi_ICP4 vdd 0 a_ICP4 ICP4 loop_gate
Xi_ICP3 vdd 0 a_ICP3 ICP3 loop_gate
Xi_ICP2 vdd 0 a_ICP2 ICP2 loop_gate
Xi_ICP1 vdd 0 a_ICP1 ICP1 loop_gate
Xi_ICP0 vdd 0 a_ICP0 ICP0 loop_gate
Xi_DIV vdd 0 a_DIV DIV loop_gate
Xi_FIREB vdd 0 a_FIREB FIREB loop_gate
Rp_LOCK LOCK 0 100k
Rp_EARLY EARLY 0 100k
Rp_FDC_ON FDC_ON 0 100k
Rp_CLAMP CLAMP 0 100k
Rp_RSTN RSTN 0 100k
Cdivw DIV 0 {1f*wfac}
* FDC
Xbias vdd 0 REF ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 IBP IBN VCASN VCASP VRH VRL VMID atc_bias
Xpd vdd 0 REF DIV UP atc_pd
Xoneshot vdd 0 FIREB DNQ CKADC DN atc_oneshot_drive
Xcp vdd 0 UP DN IBP IBN VCASN VCASP PRE VMID VC atc_cp
Xadc vdd 0 CKADC VC VRH VRL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 atc_adc
Xl_Q0 vdd 0 Q0 Q0_load loop_gate
Xl_Q1 vdd 0 Q1 Q1_load loop_gate
Xl_Q2 vdd 0 Q2 Q2_load loop_gate
Xl_Q3 vdd 0 Q3 Q3_load loop_gate
Xl_Q4 vdd 0 Q4 Q4_load loop_gate
Xl_Q5 vdd 0 Q5 Q5_load loop_gate
Xl_Q6 vdd 0 Q6 Q6_load loop_gate
Xl_Q7 vdd 0 Q7 Q7_load loop_gate
Xl_Q8 vdd 0 Q8 Q8_load loop_gate
Xl_Q9 vdd 0 Q9 Q9_load loop_gate
Xl_Q10 vdd 0 Q10 Q10_load loop_gate
Xl_Q11 vdd 0 Q11 Q11_load loop_gate
Xl_Q12 vdd 0 Q12 Q12_load loop_gate
Xl_Q13 vdd 0 Q13 Q13_load loop_gate
Xl_Q14 vdd 0 Q14 Q14_load loop_gate
Xl_Q15 vdd 0 Q15 Q15_load loop_gate
Xl_Q16 vdd 0 Q16 Q16_load loop_gate
Xl_Q17 vdd 0 Q17 Q17_load loop_gate
Xl_Q18 vdd 0 Q18 Q18_load loop_gate
.ic v(vdd)=0.70000 v(xbias.n1)=0.31234 v(vmid)=0.35000 v(vc)=0.34200
.save v(REF) v(DIV) v(VC) v(CKADC) v(UP) v(DN) v(FDC_ON) v(RSTN) v(VRH) v(VRL) v(LOCK)
.tran 1p 4.615000e-07 0 2.000e-11 uic
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.txt v(REF) v(DIV) v(VC) v(CKADC) v(UP) v(DN) v(FDC_ON) v(RSTN) v(VRH) v(VRL) v(LOCK)
.endc
.end
