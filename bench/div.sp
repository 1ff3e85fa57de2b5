divider test
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_div23.sp
Vdd VDD 0 {vdd}
Vck ckraw 0 pulse(0 {vdd} 0 10p 10p 73p 166.67p)
Rck ckraw cka {100*rfac}
Xi1 0 VDD cka CKB INVx1_ASAP7_75t_R
Xi2 0 VDD CKB CK INVx1_ASAP7_75t_R
Xd VDD 0 CK VDD VDD CKO MODO atc_div23
Xl 0 VDD CKO ld INVx1_ASAP7_75t_R
.option method=trap
.tran 1p 3n
.control
run
meas tran tq trig v(CK) val=0.35 rise=5 targ v(CKO) val=0.35 rise=3
echo "div.test = $&tq"
.endc
.end
