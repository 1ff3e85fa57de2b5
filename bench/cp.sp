cp: pump current over the VC trajectory, atc_cp with atc_bias at ICP = 20
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_bias.sp
.include ../ip/atc_cp.sp

* SUPPLY
VDD vdd 0 {vdd}

* ICP CODE 20 AND PRE LOW
* static levels through the logic's output inverters (sources inverted)
VBITHIGH bithighsource 0 0
VBITLOW bitlowsource 0 {vdd}
RBITHIGH bithighsource bithighdrive {200*rfac}
RBITLOW bitlowsource bitlowdrive {200*rfac}
XBITHIGH 0 vdd bithighdrive bithigh INVx1_ASAP7_75t_R
XBITLOW 0 vdd bitlowdrive bitlow INVx1_ASAP7_75t_R
CWBITHIGH bithigh 0 {1f*wfac}
CWBITLOW bitlow 0 {1f*wfac}
VCKREF ckref 0 0

* BIAS
XBIAS vdd 0 ckref bitlow bitlow bithigh bitlow bithigh bitlow ibp ibn vrh vrl vmid atc_bias
RLADDER vrh vrl {20k*rfac}

* PUMP INPUTS
* one 1 ns UP pulse and one 1 ns DN pulse in each 4 ns slot
VUP upsource 0 pulse({vdd} 0 0.5n 20p 20p 1n 4n)
RUP upsource updrive {200*rfac}
XUPDRV 0 vdd updrive up INVx2_ASAP7_75t_R
CWUP up 0 {1f*wfac}
VDN dnsource 0 pulse({vdd} 0 2.3n 20p 20p 1n 4n)
RDN dnsource dndrive {200*rfac}
XDNDRV 0 vdd dndrive dn INVx2_ASAP7_75t_R
CWDN dn 0 {1f*wfac}

* DEVICE UNDER TEST
XDUT vdd 0 up dn ibp ibn bitlow vmid vc atc_cp

* C_TOT EXPLICIT
* the pump's 300 fF, the ADC load and the VC wire, carried as a voltage so
* that the control block can read it
VCEXPLICIT cexplicit 0 {360f*cfac + 1f*wfac}

* VC HOLD AND ADC LOAD
* VC is held at seven levels over 0.14-0.50 V, one per slot, through 100 ohm;
* the charge that each pulse puts through VSET is the pump's.
CADC vc 0 {60f*cfac}
RSET vset vc {100*rfac}
VSET vset 0 pwl(0 0.14 4n 0.14 4.1n 0.20 8n 0.20 8.1n 0.26 12n 0.26 12.1n 0.32
+ 16n 0.32 16.1n 0.38 20n 0.38 20.1n 0.44 24n 0.44 24.1n 0.50)

.option method=trap
.control
set num_threads=1
tran 1p 28n
let half = v(vdd)[length(v(vdd))-1]/2
let failed = 0
let iset = i(VSET)
let qset = integ(iset)
let upmid = 0
let dnmid = 0
let upworst = 0
let dnworst = 0
let cdevice = 0
let index = 0
let levels = vector(7)
let upcurrent = vector(7)
let dncurrent = vector(7)

* EACH VC LEVEL
foreach slot 0 1 2 3 4 5 6
  let t0 = $slot*4e-9
  let tb0 = t0 + 0.25e-9
  let tb1 = t0 + 0.45e-9
  let tu1 = t0 + 2.25e-9
  let td1 = t0 + 3.95e-9
  let qb0 = -1
  let qb1 = -1
  let qu1 = -1
  let qd1 = -1
  let tupr = -1
  let tupf = -1
  let tdnr = -1
  let tdnf = -1
  let vlevel = -1
  meas tran qb0 find qset at=$&tb0
  meas tran qb1 find qset at=$&tb1
  meas tran qu1 find qset at=$&tu1
  meas tran qd1 find qset at=$&td1
  meas tran vlevel find v(vc) at=$&tb1
  meas tran tupr when v(up)=$&half rise=1 td=$&t0
  meas tran tupf when v(up)=$&half fall=1 td=$&t0
  meas tran tdnr when v(dn)=$&half rise=1 td=$&t0
  meas tran tdnf when v(dn)=$&half fall=1 td=$&t0
  if tupr < t0 | tupf < tupr | tdnr < tupf | tdnf < tdnr | vlevel < 0
    echo cp: missing edge in slot $slot
    let failed = 1
  else
    let base = (qb1 - qb0)/0.2e-9
    let iup = ((qu1 - qb1) - base*1.8e-9)/(tupf - tupr)*1e6
    let idn = -((qd1 - qu1) - base*1.7e-9)/(tdnf - tdnr)*1e6
    echo VC $&vlevel V: up $&iup uA, down $&idn uA
    let levels[index] = vlevel
    let upcurrent[index] = iup
    let dncurrent[index] = idn
  end
  let index = index + 1
end

* CAPACITANCE ON VC
* charge through VSET over the step from 0.26 to 0.32 V, less the two
* explicit capacitors and the VC wire
let qs0 = -1
let qs1 = -1
let cknown = -1
meas tran qs0 find qset at=11.9n
meas tran qs1 find qset at=12.45n
meas tran cknown find v(cexplicit) at=1n
let cdevice = (-(qs1 - qs0)/0.06 - cknown)*1e15

if failed = 0
  let upmid = upcurrent[3]
  let dnmid = dncurrent[3]
  let errors = vector(14)
  let errors[0] = 0
  let k = 0
  while k < 7
    let errors[k] = abs(upcurrent[k]/upmid - 1)*100
    let errors[k+7] = abs(dncurrent[k]/dnmid - 1)*100
    let k = k + 1
  end
  let worst = vecmax(errors)
  let mismatch = (upmid/dnmid - 1)*100
  echo icp_up_ua = $&upmid
  echo icp_dn_ua = $&dnmid
  echo icp_err_pct = $&worst
  echo mismatch_pct = $&mismatch
  echo vc_device_ff = $&cdevice
else
  echo cp: failed
end
.endc
.end
