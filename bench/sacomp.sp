sacomp: decision time, kickback and input capacitance of one atc_sacomp
.include ../ip/atc_sacomp.sp

* The corner parameters vdd, rfac, cfac and wfac come from the sign-off header.

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
* 250 MHz, CK high for 300 ps from 1 ns; the kit inverter inverts the source
VCLOCK clocksource 0 pulse({vdd} 0 0.98n 20p 20p 280p 4n)
RCLOCK clocksource clockin {200*rfac}
XCLOCK 0 vdd clockin ck INVx1_ASAP7_75t_R
CWCK ck 0 {1f*wfac}

* INPUTS
* Both inputs see a mid ladder tap: 2.5 kohm of ladder and the 20 kohm, 15.8 fF tap filter.
* 15.8 fF is also the comparator's share of the 300 fF on VC. VC itself has no resistive
* path, so its kick settles more slowly than a tap's; bench/adc.sp covers that case.
* INN steps 2 ns after each rising CK edge, once the precharge kick has settled, so that INP - INN runs
* -10 +10 -10 +1 -1 +1 -1 mV, and Q toggles every cycle from the second.
.param vmid=0.42 rin=22.5k cin=15.8f rtap=22.5k ctap=15.8f
VINP inpsource 0 {vmid}
RINP inpsource inp {rin*rfac}
CINP inp 0 {cin*cfac}
VINN innsource 0 pwl(0 {vmid+0.010} 3.0n {vmid+0.010} 3.01n {vmid-0.010} 7.0n {vmid-0.010} 7.01n {vmid+0.010}
+ 11.0n {vmid+0.010} 11.01n {vmid-0.001} 15.0n {vmid-0.001} 15.01n {vmid+0.001}
+ 19.0n {vmid+0.001} 19.01n {vmid-0.001} 23.0n {vmid-0.001} 23.01n {vmid+0.001})
RINN innsource inn {rtap*rfac}
CINN inn 0 {ctap*cfac}

* DEVICE UNDER TEST
XDUT vdd 0 ck inp inn q qb atc_sacomp
XLOADQ 0 vdd q qload INVx1_ASAP7_75t_R
XLOADQB 0 vdd qb qbload INVx1_ASAP7_75t_R
CWQL qload 0 {0.15f*wfac}
CWQBL qbload 0 {0.15f*wfac}

.option method=trap
.control
set num_threads=1
tran 0.5p 29n
let half = v(vdd)[length(v(vdd))-1]/2
let failed = 0
let worst1 = 0
let worst10 = 0
let kick = 0

* DECISION AND KICKBACK PER CYCLE
foreach cycle 2 3 4 5 6 7
  let tstart = (($cycle - 1)*4 + 0.5)*1e-9
  let tck = -1
  let tq = -1
  meas tran tck when v(ck)=$&half rise=1 td=$&tstart
  meas tran tq when v(q)=$&half cross=1 td=$&tstart
  if tck < 0 | tq < 0 | tq > tck + 1e-9
    echo sacomp: no decision in cycle $cycle
    let failed = 1
  else
    let delay = (tq - tck)*1e12
    if $cycle < 4
      if delay > worst10
        let worst10 = delay
      end
    else
      if delay > worst1
        let worst1 = delay
      end
    end
  end
  let tend = tck + 0.3e-9
  let vbefore = -1
  let vlow = -1
  let vhigh = -1
  meas tran vbefore find v(inp) at=$&tck
  meas tran vlow min v(inp) from=$&tck to=$&tend
  meas tran vhigh max v(inp) from=$&tck to=$&tend
  if vbefore < 0 | vlow < 0 | vhigh < 0
    let failed = 1
  end
  if (vbefore - vlow)*1e3 > kick
    let kick = (vbefore - vlow)*1e3
  end
  if (vhigh - vbefore)*1e3 > kick
    let kick = (vhigh - vbefore)*1e3
  end
end

* INPUT CAPACITANCE FROM THE 11 MV STEP OF INN AT 11 NS, CK LOW
let iin = (v(innsource) - v(inn))/@rinn[resistance]
let qin = -1
meas tran qin integ iin from=11.0e-9 to=12.95e-9
let vstart = -1
let vstop = -1
meas tran vstart find v(inn) at=10.99e-9
meas tran vstop find v(inn) at=12.95e-9
if qin = -1 | vstart < 0 | vstop < 0
  let failed = 1
end
let cshare = @cinn[capacitance]
let cinput = (qin/(vstop - vstart) - cshare)*1e15

if failed = 0
  echo "decision_ps = $&worst1"
  echo "decision10_ps = $&worst10"
  echo "kickback_mv = $&kick"
  echo "cin_ff = $&cinput"
else
  echo sacomp: measurement failed
end
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
