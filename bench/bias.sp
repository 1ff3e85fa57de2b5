bias: pump current against the ICP code, k, Delta and VMID of atc_bias
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_bias.sp
.include ../ip/atc_cp.sp

* SUPPLY
VDD vdd 0 {vdd}

* ICP CODE
* static bits through the logic's output inverters (sources inverted)
VB0 b0source 0 {vdd}
VB1 b1source 0 {vdd}
VB2 b2source 0 0
VB3 b3source 0 {vdd}
VB4 b4source 0 0
VB5 b5source 0 {vdd}
RB0 b0source b0drive {200*rfac}
RB1 b1source b1drive {200*rfac}
RB2 b2source b2drive {200*rfac}
RB3 b3source b3drive {200*rfac}
RB4 b4source b4drive {200*rfac}
RB5 b5source b5drive {200*rfac}
XB0 0 vdd b0drive icp0 INVx1_ASAP7_75t_R
XB1 0 vdd b1drive icp1 INVx1_ASAP7_75t_R
XB2 0 vdd b2drive icp2 INVx1_ASAP7_75t_R
XB3 0 vdd b3drive icp3 INVx1_ASAP7_75t_R
XB4 0 vdd b4drive icp4 INVx1_ASAP7_75t_R
XB5 0 vdd b5drive icp5 INVx1_ASAP7_75t_R
VCKREF ckref 0 0

* DEVICE UNDER TEST
XDUT vdd 0 ckref icp0 icp1 icp2 icp3 icp4 icp5 ibp ibn vrh vrl vmid atc_bias

* LOADS
* the 20 kohm ladder, and the pump with VC held at 0.32 V, the middle of the
* trajectory: UP on from 0.5 to 6 ns, then DN on from 6.5 ns
RLADDER vrh vrl {20k*rfac}
VUP upsource 0 pulse({vdd} 0 0.5n 20p 20p 5.5n 20n)
RUP upsource updrive {200*rfac}
XUPDRV 0 vdd updrive up INVx1_ASAP7_75t_R
VDN dnsource 0 pulse({vdd} 0 6.5n 20p 20p 5.5n 20n)
RDN dnsource dndrive {200*rfac}
XDNDRV 0 vdd dndrive dn INVx1_ASAP7_75t_R
VPRE presource 0 {vdd}
RPRE presource predrive {200*rfac}
XPREDRV 0 vdd predrive pre INVx1_ASAP7_75t_R
XPUMP vdd 0 up dn ibp ibn pre vmid vc atc_cp
RSET vset vc {100*rfac}
VSET vset 0 0.32

* C_TOT
* 300 fF explicit (x cfac) and 60 fF of comparator inputs and wire, carried
* as a voltage so that the control block can read it
VCTOT ctot 0 {300f*cfac + 60f}

.option method=trap itl1=1000 itl6=1000 rshunt=1e12
.control
set num_threads=1

* The pump paths are switched on in a transient, not in an operating point:
* at ff the operating point with a path on does not always converge.
op
let supply = v(vdd)
set high = "$&supply"
let value = v(vrh)
set vrhv = "$&value"
let value = v(vrl)
set vrlv = "$&value"
let value = v(vmid)
set vmidv = "$&value"
let value = v(ctot)
set ctotv = "$&value"

* CODE 20, UP THEN DOWN
reset
alter VB0 dc = $high
alter VB1 dc = $high
alter VB2 dc = 0
alter VB3 dc = $high
alter VB4 dc = 0
alter VB5 dc = $high
tran 1p 12n
let value = -i(VSET)[length(i(VSET))-1]*1e6
set down20 = "$&value"
meas tran iupsettled find i(VSET) at=6n
let value = iupsettled*1e6
set up20 = "$&value"
echo code 20: up $up20 uA, down $down20 uA

* OTHER CODES, SOURCING PATH
* 16 (4.0 GHz), 24 (6.0 GHz) and 63. Code 1 is left out: at ff its
* operating point does not converge.
reset
alter VB0 dc = $high
alter VB1 dc = $high
alter VB2 dc = $high
alter VB3 dc = $high
alter VB4 dc = 0
alter VB5 dc = $high
tran 1p 6n
let value = i(VSET)[length(i(VSET))-1]*1e6
set up16 = "$&value"
reset
alter VB0 dc = $high
alter VB1 dc = $high
alter VB2 dc = $high
alter VB3 dc = 0
alter VB4 dc = 0
alter VB5 dc = $high
tran 1p 6n
let value = i(VSET)[length(i(VSET))-1]*1e6
set up24 = "$&value"
reset
alter VB0 dc = 0
alter VB1 dc = 0
alter VB2 dc = 0
alter VB3 dc = 0
alter VB4 dc = 0
alter VB5 dc = 0
tran 1p 6n
let value = i(VSET)[length(i(VSET))-1]*1e6
set up63 = "$&value"

* FIGURES
let icp20 = ($up20 + $down20)/2
let delta = ($vrhv - $vrlv)/5
let k = icp20*1e-6/($ctotv*delta*5.0625e9)
let dmv = delta*1000
if $up20 > 1 & $down20 > 1 & delta > 0.01
  echo icp_ua_code20 = $&icp20
  echo icp_up_ua_code20 = $up20
  echo icp_dn_ua_code20 = $down20
  echo icp_ua_code16 = $up16
  echo icp_ua_code24 = $up24
  echo icp_ua_code63 = $up63
  echo k = $&k
  echo delta_mv = $&dmv
  echo vmid_v = $vmidv
  echo vrh_v = $vrhv
  echo vrl_v = $vrlv
else
  echo bias: failed
end
.endc
.end
