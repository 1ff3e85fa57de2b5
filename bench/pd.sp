pd: UP width against the REF-to-DIV delay of atc_pd
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_refbuf.sp
.include ../ip/atc_pd.sp

* SUPPLY
VDD vdd 0 pwl(0 0 100p {vdd})

* REFERENCE
* 250 MHz through a kit inverter and atc_refbuf, rising REF edges near 1, 5, 9, 13 ns
VREF refsource 0 pulse({vdd} 0 0.98n 20p 20p 1.98n 4n)
RREF refsource refdrive {200*rfac}
XREFDRV 0 vdd refdrive refin INVx1_ASAP7_75t_R
CWREFIN refin 0 {1f*wfac}
XREFBUF vdd 0 refin ref atc_refbuf

* DIVIDER EDGES
* A first DIV edge at 0.3 ns and the REF edge at 1 ns clear whatever state the
* flip-flops start in. Then DIV trails REF by 0.2, 0.5 and 1.5 ns in the next
* three periods, high for 1 ns.
VDIV divsource 0 pwl(0 {vdd} 0.28n {vdd} 0.3n 0 1.28n 0 1.3n {vdd}
+ 5.18n {vdd} 5.2n 0 6.18n 0 6.2n {vdd}
+ 9.48n {vdd} 9.5n 0 10.48n 0 10.5n {vdd}
+ 14.48n {vdd} 14.5n 0 15.48n 0 15.5n {vdd})
RDIV divsource divdrive {200*rfac}
XDIVDRV 0 vdd divdrive div INVx1_ASAP7_75t_R
CWDIV div 0 {1f*wfac}

* DEVICE UNDER TEST
XDUT vdd 0 ref div up atc_pd

* LOAD
* the pump's UP input, two driver gates of 4 fins
XUPLOAD 0 vdd up upload INVx2_ASAP7_75t_R
CWUPLOAD upload 0 {0.15f*wfac}

.option method=trap
.control
set num_threads=1
tran 1p 17n
let half = v(vdd)[length(v(vdd))-1]/2
let failed = 0
let worst = 0
let least = 1e9
let fallmin = 1e9

* EACH PERIOD
foreach period 2 3 4
  let tstart = (($period - 1)*4 + 0.5)*1e-9
  let tref = -1
  let tdiv = -1
  let tuprise = -1
  let tupfall = -1
  meas tran tref when v(ref)=$&half rise=1 td=$&tstart
  meas tran tdiv when v(div)=$&half rise=1 td=$&tstart
  meas tran tuprise when v(up)=$&half rise=1 td=$&tstart
  meas tran tupfall when v(up)=$&half fall=1 td=$&tstart
  if tref < 0 | tdiv < 0 | tuprise < 0 | tupfall < 0 | tupfall < tuprise
    echo pd: missing edge in period $period
    let failed = 1
  else
    let delay = ((tupfall - tuprise) - (tdiv - tref))*1e12
    let after = (tupfall - tdiv)*1e12
    echo period $period reset delay $&delay ps, UP falls $&after ps after DIV
    if delay > worst
      let worst = delay
    end
    if delay < least
      let least = delay
    end
    if after < fallmin
      let fallmin = after
    end
  end
end

if failed = 0
  echo reset_delay_ps = $&worst
  echo reset_delay_min_ps = $&least
  echo up_fall_after_div_ps = $&fallmin
else
  echo pd: failed
end
shell sh $ROOT/bench/ngspice_cpu.sh
.endc
.end
