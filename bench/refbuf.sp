refbuf: REF edge of atc_refbuf into the phase detector and the logic clock
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_refbuf.sp
.include ../ip/atc_pd.sp

* SUPPLY
VDD vdd 0 pwl(0 0 100p {vdd})

* REFERENCE
VREF refsource 0 pulse({vdd} 0 0.48n 20p 20p 1.98n 4n)
RREF refsource refdrive {200*rfac}
XREFDRV 0 vdd refdrive refin INVx1_ASAP7_75t_R
CWREFIN refin 0 {1f*wfac}

* DEVICE UNDER TEST
XDUT vdd 0 refin ref atc_refbuf

* LOADS
* the phase detector, with DIV held low, and 3 fF for the logic's clock tree
XPD vdd 0 ref divlow up atc_pd
VDIV divsource 0 {vdd}
RDIV divsource divdrive {200*rfac}
XDIVDRV 0 vdd divdrive divlow INVx1_ASAP7_75t_R
CLOGIC ref 0 3f
XUPLOAD 0 vdd up upload INVx2_ASAP7_75t_R

.option method=trap
.control
set num_threads=1
tran 1p 5n
let supply = v(vdd)[length(v(vdd))-1]
let low = 0.2*supply
let high = 0.8*supply
let r20 = -1
let r80 = -1
let f80 = -1
let f20 = -1
meas tran r20 when v(ref)=$&low rise=1 td=0.3n
meas tran r80 when v(ref)=$&high rise=1 td=0.3n
meas tran f80 when v(ref)=$&high fall=1 td=0.3n
meas tran f20 when v(ref)=$&low fall=1 td=0.3n
if r20 > 0 & r80 > r20 & f80 > 0 & f20 > f80
  let rise = (r80 - r20)*1e12
  let fall = (f20 - f80)*1e12
  echo edge_ps = $&rise
  echo fall_ps = $&fall
else
  echo refbuf: failed
end
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
