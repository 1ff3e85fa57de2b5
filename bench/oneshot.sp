oneshot: DN width in DCO periods, d1, d2 and CKADC width of atc_oneshot
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.param fdco=5.0625e9
.include ../ip/atc_oneshot.sp
.include ../ip/atc_pd.sp
.include ../ip/atc_refbuf.sp

* SUPPLY
VDD vdd 0 pwl(0 0 100p {vdd})

* DCO CLOCK
* source, kit inverter and an INVx4 standing in for the dcobuf tap
VCK cksource 0 pulse({vdd} 0 {0.5/fdco} 10p 10p {0.5/fdco-10p} {1/fdco})
RCK cksource ckdrive {200*rfac}
XCKDRV1 0 vdd ckdrive ckmid INVx1_ASAP7_75t_R
XCKDRV2 0 vdd ckmid ckdco INVx4_ASAP7_75t_R
CWCKMID ckmid 0 {0.15f*wfac}
CWCKDCO ckdco 0 {1f*wfac}

* DIVIDER
* A kit flip-flop on CKDCO retimes an 8-period pattern (the least modulus),
* as the divider's last stage does: DIV rises one clock-to-output delay after
* CKDCO edges 1 and 9 and stays high for two periods.
VPAT patsource 0 pulse({vdd} 0 {0.5/fdco} 10p 10p {2/fdco} {8/fdco})
RPAT patsource patdrive {200*rfac}
XPATDRV 0 vdd patdrive pattern INVx1_ASAP7_75t_R
XDIVFF 0 vdd ckdco pattern divn DFFHQNx1_ASAP7_75t_R
XDIVDRV 0 vdd divn div INVx2_ASAP7_75t_R
CWPAT pattern 0 {0.15f*wfac}
CWDIVN divn 0 {0.15f*wfac}
CWDIV div 0 {1f*wfac}

* REFERENCE AND PHASE DETECTOR
* REF edges come twice per divider period. The first, after DIV edge 1,
* clears whatever state the phase detector started in; the second leads DIV
* edge 2 by 0.4 ns, so UP is a real pulse ending on DIV.
VREF refsource 0 pulse({vdd} 0 {5/fdco-0.4n} 20p 20p {2/fdco} {4/fdco})
RREF refsource refdrive {200*rfac}
XREFDRV 0 vdd refdrive refin INVx1_ASAP7_75t_R
CWREFIN refin 0 {1f*wfac}
XREFBUF vdd 0 refin ref atc_refbuf
XPD vdd 0 ref div up atc_pd
XUPLOAD 0 vdd up upload INVx2_ASAP7_75t_R
CWUPLOAD upload 0 {0.15f*wfac}

* DEVICE UNDER TEST
XDUT vdd 0 div ckdco ckadc dn atc_oneshot

* LOADS
* CKADC: 19 comparator clock inputs of 1.9 fF (tail and precharge gates of
* atc_sacomp) and 5 fF of wire. DN: the pump's gating NAND.
CCKADC ckadc 0 {41f*cfac}
XDNLOAD 0 vdd dn vdd dnload NAND2xp5_ASAP7_75t_R
CWDNLOAD dnload 0 {0.15f*wfac}

.option method=trap
.control
set num_threads=1
let failed = 0
let tocworst = 6
let d1least = 1e9
let d1worst = 0
let widthleast = 1e9
let widthworst = 0
let marginleast = 1e9
let d2typical = 0

* FREQUENCIES
* 5.0625 GHz, then 6 GHz, where the token chain has the least slack
foreach frequency 5.0625e9 6e9
  alterparam fdco = $frequency
  reset
  let tstop = 16/$frequency + 0.2e-9
  tran 1p $&tstop
  let half = v(vdd)[length(v(vdd))-1]/2
  let period = 1/$frequency

  * SECOND DIVIDER EDGE
  let tstart = 8.5*period
  let tdiv = -1
  let tckr = -1
  let tckf = -1
  let tdnr = -1
  let tdnf = -1
  let tupf = -1
  meas tran tdiv when v(div)=$&half rise=1 td=$&tstart
  * the other edges are taken from that divider edge on: the pulses of the first one
  * may still be ending at tstart
  let tfrom = tstart
  if tdiv > 0
    let tfrom = tdiv
  end
  meas tran tckr when v(ckadc)=$&half rise=1 td=$&tfrom
  meas tran tckf when v(ckadc)=$&half fall=1 td=$&tfrom
  meas tran tdnr when v(dn)=$&half rise=1 td=$&tfrom
  meas tran tdnf when v(dn)=$&half fall=1 td=$&tfrom
  meas tran tupf when v(up)=$&half fall=1 td=$&tfrom
  if tdiv < 0 | tckr < tdiv | tckf < tckr | tdnr < tdiv | tdnf < tdnr | tupf < tdiv
    echo oneshot: missing edge at $frequency Hz
    let failed = 1
  else
    let toc = (tdnf - tdnr)/period
    let d1 = (tckr - tdiv)*1e12
    let d2 = (tdnr - tdiv)*1e12
    let width = (tckf - tckr)*1e12
    let margin = (tckr - tupf)*1e12
    echo at $frequency Hz: toc $&toc periods, d1 $&d1 ps, d2 $&d2 ps, CKADC width $&width ps, CKADC after UP $&margin ps
    if abs(toc - 6) > abs(tocworst - 6)
      let tocworst = toc
    end
    if d1 < d1least
      let d1least = d1
    end
    if d1 > d1worst
      let d1worst = d1
    end
    if width < widthleast
      let widthleast = width
    end
    if width > widthworst
      let widthworst = width
    end
    if margin < marginleast
      let marginleast = margin
    end
    if $frequency = 5.0625e9
      let d2typical = d2
    end
  end
end

if failed = 0
  echo toc_cycles = $&tocworst
  echo d1_ps = $&d1least
  echo d1_max_ps = $&d1worst
  echo d2_ps = $&d2typical
  echo ckadc_width_ps = $&widthleast
  echo ckadc_width_max_ps = $&widthworst
  echo ckadc_after_up_ps = $&marginleast
else
  echo oneshot: failed
end
.endc
.end
