adc: thresholds of atc_adc from a slow VIN ramp
.include ../ip/atc_sacomp.sp
.include ../ip/atc_ladder.sp
.include ../ip/atc_adc.sp

* The corner parameters vdd, rfac, cfac and wfac come from the sign-off header.
* SUPPLY
VDD vdd 0 {vdd}
VCKSUPPLY ckvdd 0 {vdd}

* CLOCK
* 250 MHz, CK high for 300 ps; the kit inverter inverts the source and has its own
* supply so that the charge it gives the CK pin can be measured.
VCLOCK clocksource 0 pulse({vdd} 0 0.98n 20p 20p 280p 4n)
RCLOCK clocksource clockin {200*rfac}
XCLOCK 0 ckvdd clockin ck INVx1_ASAP7_75t_R
CWCK ck 0 {1f*wfac}

* REFERENCES
.param vmid=0.42 cycles=82
VRH vrhsource 0 {vmid+0.080}
RVRH vrhsource vrh {100*rfac}
VRL vrlsource 0 {vmid-0.080}
RVRL vrlsource vrl {100*rfac}

* INPUT
* A linear ramp of 2 mV a cycle from VMID - 82 mV into the 300 fF of VC through 10 kohm.
* The ramp is read at each rising CK edge, so the RC lag does not enter.
VVIN vinsource 0 pwl(0 {vmid-0.082} {1n+cycles*4n} {vmid-0.082+cycles*0.002})
RVIN vinsource vin {10k*rfac}
CVIN vin 0 {300f*cfac}

* DEVICE UNDER TEST
XDUT vdd 0 ck vin vrh vrl q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 atc_adc
XLOAD0 0 vdd q0 qload0 INVx1_ASAP7_75t_R
XLOAD1 0 vdd q1 qload1 INVx1_ASAP7_75t_R
XLOAD2 0 vdd q2 qload2 INVx1_ASAP7_75t_R
XLOAD3 0 vdd q3 qload3 INVx1_ASAP7_75t_R
XLOAD4 0 vdd q4 qload4 INVx1_ASAP7_75t_R
XLOAD5 0 vdd q5 qload5 INVx1_ASAP7_75t_R
XLOAD6 0 vdd q6 qload6 INVx1_ASAP7_75t_R
XLOAD7 0 vdd q7 qload7 INVx1_ASAP7_75t_R
XLOAD8 0 vdd q8 qload8 INVx1_ASAP7_75t_R
XLOAD9 0 vdd q9 qload9 INVx1_ASAP7_75t_R
XLOAD10 0 vdd q10 qload10 INVx1_ASAP7_75t_R
XLOAD11 0 vdd q11 qload11 INVx1_ASAP7_75t_R
XLOAD12 0 vdd q12 qload12 INVx1_ASAP7_75t_R
XLOAD13 0 vdd q13 qload13 INVx1_ASAP7_75t_R
XLOAD14 0 vdd q14 qload14 INVx1_ASAP7_75t_R
XLOAD15 0 vdd q15 qload15 INVx1_ASAP7_75t_R
XLOAD16 0 vdd q16 qload16 INVx1_ASAP7_75t_R
XLOAD17 0 vdd q17 qload17 INVx1_ASAP7_75t_R
XLOAD18 0 vdd q18 qload18 INVx1_ASAP7_75t_R
CWQL0 qload0 0 {0.15f*wfac}
CWQL1 qload1 0 {0.15f*wfac}
CWQL2 qload2 0 {0.15f*wfac}
CWQL3 qload3 0 {0.15f*wfac}
CWQL4 qload4 0 {0.15f*wfac}
CWQL5 qload5 0 {0.15f*wfac}
CWQL6 qload6 0 {0.15f*wfac}
CWQL7 qload7 0 {0.15f*wfac}
CWQL8 qload8 0 {0.15f*wfac}
CWQL9 qload9 0 {0.15f*wfac}
CWQL10 qload10 0 {0.15f*wfac}
CWQL11 qload11 0 {0.15f*wfac}
CWQL12 qload12 0 {0.15f*wfac}
CWQL13 qload13 0 {0.15f*wfac}
CWQL14 qload14 0 {0.15f*wfac}
CWQL15 qload15 0 {0.15f*wfac}
CWQL16 qload16 0 {0.15f*wfac}
CWQL17 qload17 0 {0.15f*wfac}
CWQL18 qload18 0 {0.15f*wfac}

* STEP
* The clock stays at the loop's 250 MHz: at a 2 ns period a tap still holds 2.9 mV of
* kick at the next edge (tt). The time is saved by the step instead: at most 80 ps between
* edges, 50 steps a cycle, with reltol 3e-4. The run stops at the first clock edge with
* timestep too small on clockin at ff with reltol 5e-4, and at the default reltol with any
* largest step of 5 ps or more. Every threshold moves by under 3 uV from the run at
* reltol 1e-4 and 50 ps (tt).
.option method=trap reltol=3e-4 chgtol=1e-16
.control
set num_threads=1
tran 1p 329n 0 80p
let half = v(vdd)[length(v(vdd))-1]/2
let failed = 0
let finish = time[length(time)-1]
if finish < 328.9e-9
  echo adc: transient ended early
  let failed = 1
end
let missing = 0
let worst = 0
let previous = 0

* PINS
let vhigh = -1
let vlow = -1
meas tran vhigh find v(vrh) at=10n
meas tran vlow find v(vrl) at=10n
if vhigh < 0 | vlow < 0
  let failed = 1
end
let middle = (vhigh + vlow)/2
let segment = (vhigh - vlow)/20
let lowest = 1
let highest = -1

* THRESHOLDS
* Q_j first rises in the cycle after VIN passes threshold j; the threshold is taken
* halfway between VIN at that cycle's edge and at the edge before (within 1 mV).
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let trise = -1
  meas tran trise when v(q$j)=$&half rise=1 td=2n
  if trise < 0
    echo adc: threshold $j never crossed
    let missing = missing + 1
  else
    let tfall = -1
    meas tran tfall when v(q$j)=$&half fall=1 td=$&trise
    let edge = floor((trise - 0.98e-9)/4e-9)*4e-9 + 1e-9
    if tfall > 0 | edge <= previous
      echo adc: threshold $j out of order
      let missing = missing + 1
    end
    let previous = edge
    let before = edge - 4e-9
    let vafter = -1
    let vbefore = -1
    meas tran vafter find v(vin) at=$&edge
    meas tran vbefore find v(vin) at=$&before
    if vafter < 0 | vbefore < 0
      let failed = 1
    end
    let threshold = (vafter + vbefore)/2 - middle
    let error = abs(threshold - ($j - 9)*segment)
    let thmv = threshold*1e3
    let errmv = (threshold - ($j - 9)*segment)*1e3
    echo "adc: threshold $j at $&thmv mV, $&errmv mV from its tap"
    if error > worst
      let worst = error
    end
    if threshold < lowest
      let lowest = threshold
    end
    if threshold > highest
      let highest = threshold
    end
  end
end

* POWER AND CLOCK LOAD
let supply = -1
let clockcharge = -1
let ladder = -1
meas tran supply integ i(vdd) from=1n to=321n
meas tran clockcharge integ i(vcksupply) from=1n to=321n
meas tran ladder avg i(vrh) from=1n to=321n
if supply = -1 | clockcharge = -1 | ladder = -1
  let failed = 1
end
let vsupply = v(vdd)[0]
let power = (-supply/320e-9*vsupply - ladder*(vhigh - vlow))*1e6
let ckload = -clockcharge/80/vsupply*1e15
let thmin = lowest*1e3
let thmax = highest*1e3
let steperr = worst*1e3
if failed = 0
  echo "th_min_mv = $&thmin"
  echo "th_max_mv = $&thmax"
  echo "step_err_mv = $&steperr"
  echo "missing = $&missing"
  echo "power_uw = $&power"
  echo "ck_load_ff = $&ckload"
else
  echo adc: measurement failed
end
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
