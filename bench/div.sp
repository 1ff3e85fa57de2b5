divider: counts over a late-bound tail, binding time, delays
.param vdd=0.7 rfac=1 cfac=1 wfac=1
.include ../ip/atc_div23.sp
.include ../ip/atc_div.sp

* SCHEDULE
* Periods 1..6 after the first DIV edge: (B,T) = (5,3) (5,15) (16,15) (16,3) (7,12) (7,3)
* with full = 1 (make div-sweep). The sign-off run stops after two periods, (5,3) and
* (16,15), which hold both range ends and the least binding time.
* T is set 0.2 ns after each DIV edge and replaced by its complement as LD rises,
* B changes in a tail. The first pass finds tdiv1 and dld; toff parks the schedule.
.param full=0
.csparam full={full}
.param tck=166.67p toff=1u tdiv1=3n dld=30p binit=5 tset=0.2n tjunk=-10p
.param base2={full > 0.5 ? 5 : 16}
.param tdiv2={tdiv1+8*tck} tdiv3={tdiv2+(base2+15)*tck} tdiv4={tdiv3+31*tck}
.param tdiv5={tdiv4+19*tck} tdiv6={tdiv5+19*tck} tdiv7={tdiv6+10*tck}
.param tld0={tdiv1-3*tck+dld+tjunk+toff} tld1={tdiv1+5*tck+dld+tjunk+toff}
.param tld2={tdiv2+base2*tck+dld+tjunk+toff} tld3={tdiv3+16*tck+dld+tjunk+toff}
.param tld4={tdiv4+16*tck+dld+tjunk+toff} tld5={tdiv5+7*tck+dld+tjunk+toff}
.param tld6={tdiv6+7*tck+dld+tjunk+toff}
.param ts1={tdiv1+tset+toff} ts2={tdiv2+tset+toff} ts3={tdiv3+tset+toff}
.param ts4={tdiv4+tset+toff} ts5={tdiv5+tset+toff} ts6={tdiv6+tset+toff}
.param trel=1.05n
.func lv(v,i) {vdd*(1-(floor(v/pow(2,i))-2*floor(v/pow(2,i+1))))}

* SUPPLY AND CLOCK
Vdd VDD 0 pwl(0 0 100p {vdd})
Vck ckr 0 pulse(0 {vdd} 200p 15p 15p {tck/2-15p} {tck})
Rck ckr cka {100*rfac}
Xick 0 VDD cka CK INVx1_ASAP7_75t_R

* RESET AND CODES, through kit inverters
Vrs rsr 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Xirs 0 VDD rsr RSTN INVx1_ASAP7_75t_R
Vt0 t0r 0 pwl(0 {lv(3,0)} {tld0} {lv(3,0)} {tld0+10p} {lv(12,0)} {ts1} {lv(12,0)} {ts1+10p} {lv(3,0)} {tld1} {lv(3,0)} {tld1+10p} {lv(12,0)} {ts2} {lv(12,0)} {ts2+10p} {lv(15,0)} {tld2} {lv(15,0)} {tld2+10p} {lv(0,0)} {ts3} {lv(0,0)} {ts3+10p} {lv(15,0)} {tld3} {lv(15,0)} {tld3+10p} {lv(0,0)} {ts4} {lv(0,0)} {ts4+10p} {lv(3,0)} {tld4} {lv(3,0)} {tld4+10p} {lv(12,0)} {ts5} {lv(12,0)} {ts5+10p} {lv(12,0)} {tld5} {lv(12,0)} {tld5+10p} {lv(3,0)} {ts6} {lv(3,0)} {ts6+10p} {lv(3,0)} {tld6} {lv(3,0)} {tld6+10p} {lv(12,0)})
Vt1 t1r 0 pwl(0 {lv(3,1)} {tld0} {lv(3,1)} {tld0+10p} {lv(12,1)} {ts1} {lv(12,1)} {ts1+10p} {lv(3,1)} {tld1} {lv(3,1)} {tld1+10p} {lv(12,1)} {ts2} {lv(12,1)} {ts2+10p} {lv(15,1)} {tld2} {lv(15,1)} {tld2+10p} {lv(0,1)} {ts3} {lv(0,1)} {ts3+10p} {lv(15,1)} {tld3} {lv(15,1)} {tld3+10p} {lv(0,1)} {ts4} {lv(0,1)} {ts4+10p} {lv(3,1)} {tld4} {lv(3,1)} {tld4+10p} {lv(12,1)} {ts5} {lv(12,1)} {ts5+10p} {lv(12,1)} {tld5} {lv(12,1)} {tld5+10p} {lv(3,1)} {ts6} {lv(3,1)} {ts6+10p} {lv(3,1)} {tld6} {lv(3,1)} {tld6+10p} {lv(12,1)})
Vt2 t2r 0 pwl(0 {lv(3,2)} {tld0} {lv(3,2)} {tld0+10p} {lv(12,2)} {ts1} {lv(12,2)} {ts1+10p} {lv(3,2)} {tld1} {lv(3,2)} {tld1+10p} {lv(12,2)} {ts2} {lv(12,2)} {ts2+10p} {lv(15,2)} {tld2} {lv(15,2)} {tld2+10p} {lv(0,2)} {ts3} {lv(0,2)} {ts3+10p} {lv(15,2)} {tld3} {lv(15,2)} {tld3+10p} {lv(0,2)} {ts4} {lv(0,2)} {ts4+10p} {lv(3,2)} {tld4} {lv(3,2)} {tld4+10p} {lv(12,2)} {ts5} {lv(12,2)} {ts5+10p} {lv(12,2)} {tld5} {lv(12,2)} {tld5+10p} {lv(3,2)} {ts6} {lv(3,2)} {ts6+10p} {lv(3,2)} {tld6} {lv(3,2)} {tld6+10p} {lv(12,2)})
Vt3 t3r 0 pwl(0 {lv(3,3)} {tld0} {lv(3,3)} {tld0+10p} {lv(12,3)} {ts1} {lv(12,3)} {ts1+10p} {lv(3,3)} {tld1} {lv(3,3)} {tld1+10p} {lv(12,3)} {ts2} {lv(12,3)} {ts2+10p} {lv(15,3)} {tld2} {lv(15,3)} {tld2+10p} {lv(0,3)} {ts3} {lv(0,3)} {ts3+10p} {lv(15,3)} {tld3} {lv(15,3)} {tld3+10p} {lv(0,3)} {ts4} {lv(0,3)} {ts4+10p} {lv(3,3)} {tld4} {lv(3,3)} {tld4+10p} {lv(12,3)} {ts5} {lv(12,3)} {ts5+10p} {lv(12,3)} {tld5} {lv(12,3)} {tld5+10p} {lv(3,3)} {ts6} {lv(3,3)} {ts6+10p} {lv(3,3)} {tld6} {lv(3,3)} {tld6+10p} {lv(12,3)})
Vb0 b0r 0 pwl(0 {lv(binit,0)} {tld1} {lv(binit,0)} {tld1+10p} {lv(base2,0)} {tld2} {lv(base2,0)} {tld2+10p} {lv(16,0)} {tld4} {lv(16,0)} {tld4+10p} {lv(7,0)})
Vb1 b1r 0 pwl(0 {lv(binit,1)} {tld1} {lv(binit,1)} {tld1+10p} {lv(base2,1)} {tld2} {lv(base2,1)} {tld2+10p} {lv(16,1)} {tld4} {lv(16,1)} {tld4+10p} {lv(7,1)})
Vb2 b2r 0 pwl(0 {lv(binit,2)} {tld1} {lv(binit,2)} {tld1+10p} {lv(base2,2)} {tld2} {lv(base2,2)} {tld2+10p} {lv(16,2)} {tld4} {lv(16,2)} {tld4+10p} {lv(7,2)})
Vb3 b3r 0 pwl(0 {lv(binit,3)} {tld1} {lv(binit,3)} {tld1+10p} {lv(base2,3)} {tld2} {lv(base2,3)} {tld2+10p} {lv(16,3)} {tld4} {lv(16,3)} {tld4+10p} {lv(7,3)})
Vb4 b4r 0 pwl(0 {lv(binit,4)} {tld1} {lv(binit,4)} {tld1+10p} {lv(base2,4)} {tld2} {lv(base2,4)} {tld2+10p} {lv(16,4)} {tld4} {lv(16,4)} {tld4+10p} {lv(7,4)})
Xit0 0 VDD t0r T0 INVx1_ASAP7_75t_R
Xit1 0 VDD t1r T1 INVx1_ASAP7_75t_R
Xit2 0 VDD t2r T2 INVx1_ASAP7_75t_R
Xit3 0 VDD t3r T3 INVx1_ASAP7_75t_R
Xib0 0 VDD b0r B0 INVx1_ASAP7_75t_R
Xib1 0 VDD b1r B1 INVx1_ASAP7_75t_R
Xib2 0 VDD b2r B2 INVx1_ASAP7_75t_R
Xib3 0 VDD b3r B3 INVx1_ASAP7_75t_R
Xib4 0 VDD b4r B4 INVx1_ASAP7_75t_R

* DIVIDER AND ITS LOADS
Xdut VDD 0 CK RSTN B0 B1 B2 B3 B4 T0 T1 T2 T3 DIV LD EARLYB atc_div
Xpd 0 VDD DIV VDD pdq DFFHQNx1_ASAP7_75t_R
Xdl 0 VDD DIV divl INVx1_ASAP7_75t_R
Xll 0 VDD LD ldl INVx1_ASAP7_75t_R
Cdw DIV 0 {1f*wfac}
Cld LD 0 {1f*wfac}
Xel 0 VDD EARLYB earlyl INVx1_ASAP7_75t_R

.option method=trap
.save v(CK) v(DIV) v(LD) v(RSTN) v(T0) v(xdut.ck1)
.tran 1p 1n
.control
let fail = 0

* PASS 1: first DIV and LD edges at 6 GHz, schedule parked
tran 1p 4n
let t1 = -1
let l0 = -1
let tr = -1
let c1 = -1
let c2 = -1
meas tran t1 when v(div)=0.35 rise=1
meas tran l0 when v(ld)=0.35 rise=1
meas tran tr when v(rstn)=0.35 rise=1
* input period from rises 5 to 21, clear of the supply ramp
meas tran c1 when v(ck)=0.35 rise=5
meas tran c2 when v(ck)=0.35 rise=21
if t1 < 0 or l0 < 0 or tr < 0 or c1 < 0 or c2 < 0
  let fail = 1
end
let per = (c2 - c1)/16
* CKIN rising edges from the release of RSTN up to the one that makes the first DIV edge, less B + T = 8
meas tran tf when v(ck)=0.35 rise=1 td=$&tr
meas tran tcx when v(xdut.ck1)=0.35 rise=last to=$&t1
meas tran tix when v(ck)=0.35 rise=last to=$&tcx
let rst_extra = floor((tix - tf)/per + 0.5) + 1 - 8
let dl = l0 - t1 + 3*per
* vectors belong to their run's plot, so results cross passes as variables
set perv = $&per
set failv = $&fail
set rstv = $&rst_extra
alterparam tdiv1 = $&t1
alterparam dld = $&dl
alterparam toff = 0
reset

* PASS 2: periods with late T, T complemented at LD, and B changes
if full > 0.5
  set wants = ( 8 20 31 19 19 10 )
  let tstop2 = t1 + 107*per + 0.3e-9
else
  set wants = ( 8 31 )
  let tstop2 = t1 + 39*per + 0.3e-9
end
tran 1p $&tstop2
let per = $perv
let fail = $failv
let count_err = 0
let d_min = 0
let d_max = 0
let tbind_ns = 1e3
set gotv = ""
set bindv = ""
let k = 0
foreach want $wants
  let k = k + 1
  let k1 = k + 1
  let ta = -1
  let tb2 = -1
  let tl = -1
  meas tran ta when v(div)=0.35 rise=$&k
  meas tran tb2 when v(div)=0.35 rise=$&k1
  meas tran tl when v(ld)=0.35 rise=$&k1
  if ta < 0 or tb2 < 0 or tl < 0
    let count_err = count_err + 1
    let fail = 1
  else
    let got = floor((tb2 - ta)/per + 0.5)
    set gotv = "$gotv $&got"
    if got ne $want
      let count_err = count_err + 1
    end
    if $want eq 8
      let d_min = got
    end
    if $want eq 31
      let d_max = got
    end
    let bind = (tl - ta)*1e9
    set bindv = "$bindv $&bind"
    if bind < tbind_ns
      let tbind_ns = bind
    end
  end
end

* delays from the CKIN edge that ends a count, through the prescaler edge
meas tran tdv when v(div)=0.35 rise=3
meas tran tc1 when v(xdut.ck1)=0.35 rise=last to=$&tdv
meas tran tin when v(ck)=0.35 rise=last to=$&tc1
let delay_ps = (tdv - tin)*1e12
meas tran tlv when v(ld)=0.35 rise=3
meas tran tc2 when v(xdut.ck1)=0.35 rise=last to=$&tlv
meas tran tin2 when v(ck)=0.35 rise=last to=$&tc2
let ld_delay_ps = (tlv - tin2)*1e12
* capture edge (ck1 at the flip-flops) minus LD; T still reaches them through two gates
let ld_hold_ps = (tc2 - tlv)*1e12
* T pin change after LD rises in this pass
meas tran tt0 when v(t0)=0.35 cross=1 from=$&tlv
let t_change_ps = (tt0 - tlv)*1e12
set dminv = $&d_min
set dmaxv = $&d_max
set errv = $&count_err
set tbv = $&tbind_ns
set delv = $&delay_ps
set lddv = $&ld_delay_ps
set holdv = $&ld_hold_ps
set chv = $&t_change_ps
set failv = $&fail

* PASS 3: binding time at B = 7 and 4.125 GHz, in the full sweep only
let fail = $failv
if full > 0.5
  alterparam tck = 242.42p
  alterparam binit = 7
  alterparam toff = 1u
  reset
  tran 1p 8.6n
  let ta = -1
  let tl = -1
  meas tran ta when v(div)=0.35 rise=1
  meas tran tl when v(ld)=0.35 rise=2
  let fail = $failv
  if ta < 0 or tl < 0
    let fail = 1
  end
  let tbind_min_ns = (tl - ta)*1e9
  echo "tbind_min_ns = $&tbind_min_ns"
end

echo "d_min = $dminv"
echo "d_max = $dmaxv"
echo "count_err = $errv"
echo "tbind_ns = $tbv"
echo "delay_ps = $delv"
echo "ld_delay_ps = $lddv"
echo "ld_hold_ps = $holdv"
echo "t_change_ps = $chv"
echo "rst_extra = $rstv"
echo "counts: $gotv"
echo "binding times (ns): $bindv"
shell sh $ROOT/bench/ngspice_cpu.sh
if fail > 0
  echo "a measurement failed"
  quit 1
end
.endc
.end
