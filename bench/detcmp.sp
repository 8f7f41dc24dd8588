* detcmp: calibration detector and StrongARM comparator, 27 GHz tone at rf
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/xschem/detector.spice
.include build/xschem/strongarm.spice

.param vsup=1.2
.options method=gear reltol=1e-4
.nodeset v(out)=0

* SUPPLIES
* vdd feeds the two cells under test only, vdl the bench buffers
vdd vdd 0 {vsup}
vdl vdl 0 {vsup}

* THRESHOLD REFERENCE
* 0.40 V through 200 ohm at every corner
vthrs vthrs 0 0.40
rthr vthrs vthr 200

* RUN SELECTION
* The transients set one of cal, stair, rep or settle to 1. The noise runs set
* nz to 1, which holds clk high and rst low and switches on the noiseless holds
* below.
vcal cal 0 1
vstair stair 0 0
vrep rep 0 0
vsettle settle 0 0
vnz nz 0 0
vascale ascale 0 1

* CLOCK AND RESET
* Slot s runs from 1 + 8s ns: rst high for 4 ns, then 4 ns of integration, and
* the decision on the clock edge at 9 + 8s ns. rst follows clk by 0.2 ns, the
* clock-to-output delay of the logic.
vclkp clkp 0 pulse(0 {vsup} 1n 50p 50p 1.95n 4n)
bclk clks 0 v = max(v(clkp), v(nz) * {vsup})
vrstp rstp 0 pulse({vsup} 0 5.2n 50p 50p 3.95n 8n)
brst rsts 0 v = v(rstp) * (1 - v(nz))
xbclk clk clks vdl 0 sg13g2_buf_1
xbrst rst rsts vdl 0 sg13g2_buf_1

* THRESHOLD CODE
* Code 32 unless a run sets another: vcb0 to vcb5 hold a static code, and the
* settling run adds vsp0 to vsp5, which step from 63, 0, 31, 16, 48 and 33 back
* to 32, each time 3.5 ns before a decision, and then hold 32 for three slots.
vcb0 cb0 0 0
vcb1 cb1 0 0
vcb2 cb2 0 0
vcb3 cb3 0 0
vcb4 cb4 0 0
vcb5 cb5 0 {vsup}
vsp0 sp0 0 pwl(0 0 5.5n 0 5.55n {vsup} 13.5n {vsup} 13.55n 0 37.5n 0 37.55n {vsup} 45.5n {vsup}
+ 45.55n 0 85.5n 0 85.55n {vsup} 93.5n {vsup} 93.55n 0)
vsp1 sp1 0 pwl(0 0 5.5n 0 5.55n {vsup} 13.5n {vsup} 13.55n 0 37.5n 0 37.55n {vsup} 45.5n {vsup}
+ 45.55n 0)
vsp4 sp4 0 pwl(0 0 5.5n 0 5.55n {vsup} 13.5n {vsup} 13.55n 0 37.5n 0 37.55n {vsup} 45.5n {vsup}
+ 45.55n 0 53.5n 0 53.55n {vsup} 61.5n {vsup} 61.55n 0 69.5n 0 69.55n {vsup} 77.5n {vsup} 77.55n 0)
vsp5 sp5 0 pwl(0 {vsup} 21.5n {vsup} 21.55n 0 29.5n 0 29.55n {vsup} 37.5n {vsup} 37.55n 0
+ 45.5n 0 45.55n {vsup} 53.5n {vsup} 53.55n 0 61.5n 0 61.55n {vsup})
bt0 ts0 0 v = v(cb0) + v(settle) * v(sp0)
bt1 ts1 0 v = v(cb1) + v(settle) * v(sp1)
bt2 ts2 0 v = v(cb2) + v(settle) * v(sp1)
bt3 ts3 0 v = v(cb3) + v(settle) * v(sp1)
bt4 ts4 0 v = v(cb4) + v(settle) * v(sp4)
bt5 ts5 0 v = v(cb5) + v(settle) * v(sp5)
xbt0 thr0 ts0 vdl 0 sg13g2_buf_1
xbt1 thr1 ts1 vdl 0 sg13g2_buf_1
xbt2 thr2 ts2 vdl 0 sg13g2_buf_1
xbt3 thr3 ts3 vdl 0 sg13g2_buf_1
xbt4 thr4 ts4 vdl 0 sg13g2_buf_1
xbt5 thr5 ts5 vdl 0 sg13g2_buf_1

* TONE
* Peak open-circuit amplitude behind 25 ohm, the filter output in parallel
* with the 50 ohm port. Levels change with rst, at 1.2 + 8s ns.
* cal: 55 mV for slots 0 and 1, then 75 mV
vacal acal 0 pwl(0 0.055 17.2n 0.055 17.25n 0.075)
* stair: step index -6.5 to 6.5, slot 0 repeats the first step; dstep sets
* the step, 0.0125 (0.25 dB of power) for the coarse run, 0.001 for the fine
vidx idx 0 pwl(0 -6.5 17.2n -6.5 17.25n -5.5 25.2n -5.5 25.25n -4.5 33.2n -4.5 33.25n -3.5
+ 41.2n -3.5 41.25n -2.5 49.2n -2.5 49.25n -1.5 57.2n -1.5 57.25n -0.5 65.2n -0.5 65.25n 0.5
+ 73.2n 0.5 73.25n 1.5 81.2n 1.5 81.25n 2.5 89.2n 2.5 89.25n 3.5 97.2n 3.5 97.25n 4.5
+ 105.2n 4.5 105.25n 5.5 113.2n 5.5 113.25n 6.5)
vdstep dstep 0 0.0125
* rep: slots repeat +4 dB, +1/3 step, -6 dB, +1/3 step, +4 dB, -1/3 step,
* -6 dB, -1/3 step; a DAC step is 0.145 dB of power
varep arep 0 pwl(0 1.58489 9.2n 1.58489 9.25n 1.005580 17.2n 1.005580 17.25n 0.50119
+ 25.2n 0.50119 25.25n 1.005580 33.2n 1.005580 33.25n 1.58489 41.2n 1.58489 41.25n 0.994451
+ 49.2n 0.994451 49.25n 0.50119 57.2n 0.50119 57.25n 0.994451 65.2n 0.994451 65.25n 1.58489
+ 73.2n 1.58489 73.25n 1.005580 81.2n 1.005580 81.25n 0.50119 89.2n 0.50119 89.25n 1.005580
+ 97.2n 1.005580 97.25n 1.58489 105.2n 1.58489 105.25n 0.994451 113.2n 0.994451 113.25n 0.50119
+ 121.2n 0.50119 121.25n 0.994451 129.2n 0.994451 129.25n 1.58489 137.2n 1.58489 137.25n 1.005580
+ 145.2n 1.005580 145.25n 0.50119 153.2n 0.50119 153.25n 1.005580 161.2n 1.005580 161.25n 1.58489
+ 169.2n 1.58489 169.25n 0.994451 177.2n 0.994451 177.25n 0.50119 185.2n 0.50119 185.25n 0.994451
+ 193.2n 0.994451 193.25n 1.58489 201.2n 1.58489 201.25n 1.005580 209.2n 1.005580 209.25n 0.50119
+ 217.2n 0.50119 217.25n 1.005580 225.2n 1.005580 225.25n 1.58489 233.2n 1.58489 233.25n 0.994451
+ 241.2n 0.994451 241.25n 0.50119 249.2n 0.50119 249.25n 0.994451)
btone tone 0 v = (v(cal) * v(acal) + (v(stair) * pow(10, v(idx) * v(dstep)) + v(rep) * v(arep)) * v(ascale))
+ * sin(2 * 3.14159265358979 * 27e9 * time)
rsrc tone rf 25

* CELLS UNDER TEST
xdet rf rst thr0 thr1 thr2 thr3 thr4 thr5 vthr vdet vtap vdd 0 detector
vcin vdet cinp dc 0 ac 1
xcmp cinp vtap clk out vdd 0 strongarm
xbout outb out vdl 0 sg13g2_buf_1

* NOISE-RUN HOLDS
* Behavioural sources are noiseless and carry no current while nz is 0.
* ghold holds vdet at vhold. inj raises the RF gate of the detector so that
* its mean current matches the one under the tone. The comparator's first
* stage is held in its integrating phase with both drains at 0.2 V.
vghold ghold 0 0
vvhold vhold 0 0.13
vinj inj 0 0
bhold vdet 0 i = v(nz) * v(ghold) * (v(vdet) - v(vhold))
binj xdet.nb xdet.grf i = v(nz) * v(inj)
bp1 xcmp.p1 0 i = v(nz) * 1e-2 * (v(xcmp.p1) - 0.2)
bp2 xcmp.p2 0 i = v(nz) * 1e-2 * (v(xcmp.p2) - 0.2)
iac 0 vdet dc 0 ac 1
iacrf 0 rf dc 0 ac 0
btemp tempc 0 v = temper

.control
set num_threads=1
setplot const
let failures = 0
let gsq = 0
let c0 = 0
let slope55 = 0
let slope75 = 0
let aest = 0
let atrip = 0
let vtref = 0
let tint = 0
let errplus = 0
let errminus = 0
let delaymax = 0
let settlemax = 0
let ivdd = 0
let cvdet = 0
let tk = 0
let sdet = 0
let scmp = 0
let tslot = 8e-9
let vhalf = 0.6
let stepratio = 10^0.0145 - 1
let levelscale = 1
let levelstep = 0
let injv = 1e-6
let icas = 1
let itarget = 0
let pass = 0
let vsupply = 0
let rfshunt = 0
let rfcap = 0
let stepmax = 0
let stepmin = 1
let span = 0
let ivthr = 0
let code = 0
let vprev = 0
let v0 = 0

* CALIBRATION RUN
* vdet and vtap just before the decisions of slot 1 (55 mV) and slot 3
* (75 mV), and the vdet slope over the first half of each integration.
tran 1.5p 36n 0 1.5p
let const.vsupply = vecmax(v(vdd))
let vd55 = 1e30
let vd75 = 1e30
let vt32 = 1e30
let sa = 1e30
let sb = 1e30
let sc = 1e30
let sd = 1e30
meas tran vd55 find v(vdet) at=16.98n
meas tran vd75 find v(vdet) at=32.98n
meas tran vt32 find v(vtap) at=32.98n
meas tran sa find v(vdet) at=13.7n
meas tran sb find v(vdet) at=14.9n
meas tran sc find v(vdet) at=29.7n
meas tran sd find v(vdet) at=30.9n
if vd55 > 1e29 | vd75 > 1e29 | vt32 > 1e29 | sa > 1e29 | sb > 1e29 | sc > 1e29 | sd > 1e29
  let const.failures = failures + 1
  echo "calibration: a measure found no value"
end
let const.gsq = (vd75 - vd55) / (0.075^2 - 0.055^2)
let const.c0 = vd55 - gsq * 0.055^2
let const.slope55 = (sb - sa) / 1.2e-9
let const.slope75 = (sd - sc) / 1.2e-9
let const.aest = sqrt((vt32 - c0) / gsq)

* STAIRCASE RUNS
* Fourteen decisions at code 32 across the estimate, in 0.25 dB steps of
* power and then in 0.02 dB steps across the coarse trip. The trip lies
* between the last 0 and the first 1.
alter vcal dc=0
alter vstair dc=1
let const.levelscale = aest
while pass < 2
  if pass = 0
    let const.levelstep = 0.0125
  else
    let const.levelstep = 0.001
  end
  alter vdstep dc=$&levelstep
  alter vascale dc=$&levelscale
  tran 1.5p 124n 0 1.5p
  let kfirst = -1
  let nonmono = 0
  let k = 0
  while k < 14
    let tk1 = 11n + tslot * (k + 1)
    let ok = 1e30
    meas tran ok find v(out) at=$&tk1
    if ok > 1e29
      let const.failures = failures + 1
    end
    if ok > vhalf
      if kfirst < 0
        let kfirst = k
      end
    else
      if kfirst >= 0
        let nonmono = nonmono + 1
      end
    end
    let k = k + 1
  end
  if kfirst < 1
    let const.failures = failures + 1
    echo "staircase: the trip is not inside the 14 steps"
  end
  if nonmono > 0
    let const.failures = failures + 1
    echo "staircase: decisions are not monotonic in the tone level"
  end
  let const.levelscale = levelscale * 10^(levelstep * (kfirst - 7))
  let const.pass = pass + 1
end
let const.atrip = levelscale
let vtr = 1e30
let tclk = 1e30
let tp1 = 1e30
meas tran vtr find v(vtap) at=112.98n
meas tran tclk when v(clk)=0.6 rise=28
meas tran tp1 when v(xcmp.p1)=0.3 rise=1 td=$&tclk
if vtr > 1e29 | tclk > 1e29 | tp1 > 1e29
  let const.failures = failures + 1
  echo "staircase: a measure found no value"
end
let const.vtref = vtr
let const.tint = tp1 - tclk

* REPEAT RUN
* Eight decisions at +1/3 step and eight at -1/3 step at code 32, each right
* after a large step of the tone. The output delay is taken where out moves,
* which is after the -6 dB slots.
alter vstair dc=0
alter vrep dc=1
alter vascale dc=$&atrip
tran 1.5p 260n 0 1.5p
let slots = vector(16)
compose slots values 1 3 9 11 17 19 25 27 5 7 13 15 21 23 29 31
let j = 0
while j < 16
  let tdec = 9n + tslot * slots[j]
  let tout = tdec + 2n
  let tvt = tdec - 0.02n
  let ok = 1e30
  meas tran ok find v(out) at=$&tout
  if ok > 1e29
    let const.failures = failures + 1
  end
  if j < 8
    if ok < vhalf
      let const.errplus = errplus + 1
    else
      let tc = 1e30
      let to = 1e30
      meas tran tc when v(clk)=0.6 rise=1 td=$&tvt
      meas tran to when v(out)=0.6 cross=1 td=$&tvt
      if tc > 1e29
        let const.failures = failures + 1
      end
      if to < tdec + 4n & to - tc > delaymax
        let const.delaymax = to - tc
      end
    end
  else
    if ok > vhalf
      let const.errminus = errminus + 1
    end
  end
  let j = j + 1
end
let iv = 1e30
meas tran iv avg i(vdd) from=9n to=259n
if iv > 1e29
  let const.failures = failures + 1
end
let const.ivdd = iv

* SETTLING RUN
* vtap 3.5 ns after each step back to code 32, against vtap after three
* slots at 32, both just before a decision.
alter vrep dc=0
alter vsettle dc=1
alter vcb5 dc=0
tran 1.5p 122n 0 1.5p
let vref = 1e30
meas tran vref find v(vtap) at=120.98n
if vref > 1e29
  let const.failures = failures + 1
end
let s = 1
while s < 12
  let tvt = 8.98n + tslot * s
  let vt = 1e30
  meas tran vt find v(vtap) at=$&tvt
  if vt > 1e29
    let const.failures = failures + 1
  end
  let dev = abs(vt - vref) / (vref * stepratio)
  if dev > settlemax
    let const.settlemax = dev
  end
  let s = s + 2
end
alter vsettle dc=0
alter vcb5 dc=$&vsupply

* RF LOAD
* Admittance of the rf pin at 27 GHz, the 25 ohm source taken out.
alter iac acmag=0
alter iacrf acmag=1
ac lin 1 27e9 27e9
let yrf = 1 / v(rf) - 1 / 25
let const.rfshunt = 1 / real(yrf)
let const.rfcap = imag(yrf) / (2 * pi * 27e9)
alter iacrf acmag=0
alter iac acmag=1

* NOISE RUNS
* ngspice's devices are silent in a transient, so the noise is estimated
* from .noise at a held operating point. The detector's charge noise is
* weighted by the 3.8 ns integration window, the comparator's input noise by
* the window of its first stage (tint, clk to p1 at 0.3 V). The reset switch
* leaves kT/C on vdet.
alter vnz dc=1
alter vvhold dc=$&vtref
alter vghold dc=1e-6
op
let const.tk = v(tempc) + 273.15
ac lin 1 1e9 1e9
let const.cvdet = 1 / (2 * pi * 1e9 * abs(v(vdet)))
let slopetrip = slope55 + (slope75 - slope55) * (atrip^2 - 0.055^2) / (0.075^2 - 0.055^2)
let const.itarget = cvdet * slopetrip
alter vghold dc=1e-2
repeat 8
  alter vinj dc=$&injv
  op
  let const.icas = 1e-2 * (v(vdet) - v(vhold))
  let const.injv = injv * (1 + 0.5 * (itarget / icas - 1))
end
if abs(icas / itarget - 1) > 0.02
  let const.failures = failures + 1
  echo "noise: the detector current did not reach its target"
end
noise v(vdet) vcin lin 4000 1e6 4e9
setplot previous
let win = (sin(pi * frequency * 3.8e-9) / (pi * frequency))^2
let const.sdet = sqrt(mean((onoise_spectrum * 1e-2)^2 * win) * (4e9 - 1e6)) / cvdet
noise v(xcmp.p1, xcmp.p2) vcin lin 4000 1e6 40e9
setplot previous
let win = (sin(pi * frequency * tint) / (pi * frequency * tint))^2
let const.scmp = sqrt(mean(inoise_spectrum^2 * win) * (40e9 - 1e6))

* DAC CHECK
* vtap for every code at the operating point, vthr current at code 32.
alter vnz dc=0
alter vcb5 dc=0
while code < 64
  let l0 = (code - 2 * floor(code / 2)) * vsupply
  let l1 = (floor(code / 2) - 2 * floor(code / 4)) * vsupply
  let l2 = (floor(code / 4) - 2 * floor(code / 8)) * vsupply
  let l3 = (floor(code / 8) - 2 * floor(code / 16)) * vsupply
  let l4 = (floor(code / 16) - 2 * floor(code / 32)) * vsupply
  let l5 = floor(code / 32) * vsupply
  alter vcb0 dc=$&l0
  alter vcb1 dc=$&l1
  alter vcb2 dc=$&l2
  alter vcb3 dc=$&l3
  alter vcb4 dc=$&l4
  alter vcb5 dc=$&l5
  op
  let vt = v(vtap)
  if code = 32
    let const.ivthr = -i(vthrs)
  end
  if code = 0
    let const.v0 = vt
  else
    let stepdb = 10 * log10(vt / vprev)
    if stepdb > stepmax
      let const.stepmax = stepdb
    end
    if stepdb < stepmin
      let const.stepmin = stepdb
    end
  end
  let const.vprev = vt
  let const.code = code + 1
end
let const.span = 10 * log10(vprev / v0)

* FIGURES
setplot const
let trip_amp_mv = atrip * 1e3
let trip_vtap_mv = vtref * 1e3
let det_gain_mv_per_db = gsq * atrip^2 * log(10) / 10 * 1e3
let rep_errors_plus = errplus
let rep_errors_minus = errminus
let rep_errors = errplus + errminus
let out_delay_max_ns = delaymax * 1e9
let dac_settle_lsb = settlemax
let ivdd_avg_ua = -ivdd * 1e6
let c_vdet_ff = cvdet * 1e15
let rf_shunt_kohm = rfshunt * 1e-3
let rf_load_ff = rfcap * 1e15
let dac_step_max_db = stepmax
let dac_step_min_db = stepmin
let dac_span_db = span
let ivthr_ua = ivthr * 1e6
let noise_det_est_mv = sdet * 1e3
let noise_cmp_est_mv = scmp * 1e3
let noise_reset_est_mv = sqrt(1.380649e-23 * tk / cvdet) * 1e3
let noise_total_est_mv = sqrt(noise_det_est_mv^2 + noise_cmp_est_mv^2 + noise_reset_est_mv^2)
let step_third_mv = vtref * stepratio / 3 * 1e3
if failures > 0
  echo "detcmp: $&failures measurement(s) failed, figures withheld"
else
  echo "estimates from .noise: noise_det_est_mv noise_cmp_est_mv noise_reset_est_mv noise_total_est_mv"
  print trip_amp_mv trip_vtap_mv det_gain_mv_per_db
  print rep_errors_plus rep_errors_minus rep_errors out_delay_max_ns dac_settle_lsb
  print ivdd_avg_ua ivthr_ua c_vdet_ff rf_shunt_kohm rf_load_ff
  print dac_step_max_db dac_step_min_db dac_span_db
  print noise_det_est_mv noise_cmp_est_mv noise_reset_est_mv noise_total_est_mv step_third_mv
end
.endc
.end
