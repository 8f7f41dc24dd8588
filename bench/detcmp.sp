* detcmp: calibration detector, threshold string and StrongARM comparator, 27 GHz tone at rf
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/xschem/detector.spice
.include build/xschem/strongarm.spice

.options method=gear reltol=1e-4

* SUPPLIES
* vdd feeds the detector, vdc the comparator, vdl the bench logic
vdd vdd 0 {vdd}
vdc vdc 0 {vdd}
vdl vdl 0 {vdd}

* THRESHOLD REFERENCE
vthrs vthrs 0 0.40
rthr vthrs vthr 200

* RUN SELECTION
* Each transient sets one of settle, trip, stair or rep to 1. The noise runs
* set nz to 1, which holds clk high and det_rst low and switches on the holds
* below.
vsettle settle 0 0
vtrip trip 0 0
vstair stair 0 0
veinv einv 0 0.5
vrep rep 0 0
vnz nz 0 0
vascale ascale 0 0.063
vup up 0 1
vdn dn 0 1

* CLOCK, CALIBRATION ENABLE AND DETECTOR RESET
* det_rst comes from a register on the rising clock edge, as in the logic:
* high for the settle clock, low for the decide clock. Decision k falls on
* the edge at 12.5 + 8k ns.
vclkp clkp 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)
bclk clks 0 v = max(v(clkp), v(nz) * {vdd})
xbclk clk clks vdl 0 sg13g2_buf_1
vcal cal 0 {vdd}
xbcal cal_en cal vdl 0 sg13g2_buf_1
vrbp rbp 0 pwl(0 0 1n 0 1.05n 1)
vrben rben 0 1
brb rstb 0 v = v(rbp) * v(rben) * {vdd}
xff rstq clk rstd rstb vdl 0 sg13g2_dfrbpq_1
xfinv rstd rstq vdl 0 sg13g2_inv_1
brs rsts 0 v = v(rstq) * (1 - v(nz))
xbrst det_rst rsts vdl 0 sg13g2_buf_1

* THRESHOLD CODE
* vcb0 to vcb6 hold a static code. In the settling run, vsp0 to vsp6 step the
* code 0.2 ns after the falling edge that follows a decision, as the logic
* does: two decisions each at 64, 63, 64, 57, 64, 56 and 64.
vcb0 cb0 0 0
vcb1 cb1 0 0
vcb2 cb2 0 0
vcb3 cb3 0 0
vcb4 cb4 0 0
vcb5 cb5 0 0
vcb6 cb6 0 0
vsp0 sp0 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0)
vsp1 sp1 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0)
vsp2 sp2 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0)
vsp3 sp3 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vsp4 sp4 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vsp5 sp5 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vsp6 sp6 0 pwl(0 {vdd} 22.7n {vdd} 22.75n 0 38.7n 0 38.75n {vdd} 54.7n {vdd} 54.75n 0 70.7n 0 70.75n
+ {vdd} 86.7n {vdd} 86.75n 0 102.7n 0 102.75n {vdd})
bt0 ts0 0 v = v(cb0) + v(settle) * v(sp0)
bt1 ts1 0 v = v(cb1) + v(settle) * v(sp1)
bt2 ts2 0 v = v(cb2) + v(settle) * v(sp2)
bt3 ts3 0 v = v(cb3) + v(settle) * v(sp3)
bt4 ts4 0 v = v(cb4) + v(settle) * v(sp4)
bt5 ts5 0 v = v(cb5) + v(settle) * v(sp5)
bt6 ts6 0 v = v(cb6) + v(settle) * v(sp6)
xbt0 thr0 ts0 vdl 0 sg13g2_buf_1
xbt1 thr1 ts1 vdl 0 sg13g2_buf_1
xbt2 thr2 ts2 vdl 0 sg13g2_buf_1
xbt3 thr3 ts3 vdl 0 sg13g2_buf_1
xbt4 thr4 ts4 vdl 0 sg13g2_buf_1
xbt5 thr5 ts5 vdl 0 sg13g2_buf_1
xbt6 thr6 ts6 vdl 0 sg13g2_buf_1

* TONE
* Peak open-circuit amplitude behind 25 ohm, the filter output in parallel
* with the 50 ohm port. Levels change in the settle clock, at 4.8 + 8k ns.
* trip: decisions 0 and 1 at ascale, 2 at 1.1 ascale
vatrip atrip 0 pwl(0 1 20.8n 1 20.85n 1.1)
* stair: decisions 0 and 1 at -4/3 step of vtap, then up by a third of a
* step each; einv is the inverse of the exponent of vdet against amplitude
vmstep mstep 0 pwl(0 -4 20.8n -4 20.85n -3 28.8n -3 28.85n -2 36.8n -2 36.85n -1 44.8n -1 44.85n 0
+ 52.8n 0 52.85n 1 60.8n 1 60.85n 2 68.8n 2 68.85n 3 76.8n 3 76.85n 4)
* rep: +4 dB, +1/3 step, -6 dB, +1/3 step, +4 dB, -1/3 step, -6 dB, -1/3 step;
* up and dn hold the +-1/3 step levels
vshi shi 0 pwl(0 1 12.8n 1 12.85n 0 36.8n 0 36.85n 1 44.8n 1 44.85n 0)
vslo slo 0 pwl(0 0 20.8n 0 20.85n 1 28.8n 1 28.85n 0 52.8n 0 52.85n 1 60.8n 1 60.85n 0)
vsplus splus 0 pwl(0 0 12.8n 0 12.85n 1 20.8n 1 20.85n 0 28.8n 0 28.85n 1 36.8n 1 36.85n 0)
vsminus sminus 0 pwl(0 0 44.8n 0 44.85n 1 52.8n 1 52.85n 0 60.8n 0 60.85n 1)
btone tone 0 v = v(ascale) * (v(trip) * v(atrip) + v(stair) * pow(10, 0.0145 * v(mstep) * v(einv) / 3)
+ + v(rep) * (1.58489 * v(shi) + 0.50119 * v(slo) + v(up) * v(splus) + v(dn) * v(sminus)))
+ * sin(2 * 3.14159265358979 * 27e9 * time)
rsrc tone rf 25

* CELLS UNDER TEST
xdet rf det_rst cal_en thr0 thr1 thr2 thr3 thr4 thr5 thr6 vthr vdet vtap vdd 0 detector
vcin vdet cinp dc 0 ac 1
xcmp cinp vtap clk det_rst cal_en det vdc 0 strongarm
* det loaded by a logic input
cdet det 0 3f

* NOISE-RUN HOLDS
* Behavioural sources are noiseless and carry no current while nz is 0.
* ghold holds vdet at vhold. inj raises the RF gate of the detector so that
* its mean current matches the one under the tone. The comparator's first
* stage is held in its integrating phase with both drains at 0.2 V.
vghold ghold 0 0
vvhold vhold 0 0.06
vinj inj 0 0
bhold vdet 0 i = v(nz) * v(ghold) * (v(vdet) - v(vhold))
binj xdet.nb xdet.grf i = v(nz) * v(inj)
bclkb xcmp.clkb 0 i = v(nz) * 1e-2 * v(xcmp.clkb)
bp1 xcmp.p1 0 i = v(nz) * 1e-2 * (v(xcmp.p1) - 0.2)
bp2 xcmp.p2 0 i = v(nz) * 1e-2 * (v(xcmp.p2) - 0.2)
iac 0 vdet dc 0 ac 0
iacrf 0 rf dc 0 ac 0
btemp tempc 0 v = temper

.control
set num_threads=1
setplot const
let failures = 0
let ratio = 10^0.0145
let vsupply = 0
let vhalf = 0
let stepmax = 0
let stepmin = 1
let vt0 = 0
let vprev = 0
let code = 0
let ivthr = 0
let taps = vector(128)
let rfloss = 0
let rfshunt = 0
let rfcap = 0
let ileak = 0
let ileakc = 0
let ileakthr = 0
let detleak = 0
let settle1 = 0
let settle7 = 0
let settle8 = 0
let kickres = 0
let tripcode = 0
let vtrip = 0
let expo = 0
let atrip = 0
let slopetrip = 0
let tint = 0
let tcmp = 0
let errplus = 0
let errminus = 0
let delaymax = 0
let memory = 0
let idet = 0
let icmp = 0
let tk = 0
let cvdet = 0
let sdet = 0
let scmp = 0
let injv = 1e-6
let icas = 1
let itarget = 0

* DAC CHECK
* vtap for every code at the operating point, vthr current at code 64
op
let const.vsupply = v(vdl)
let const.vhalf = vsupply / 2
while code < 128
  let bits = vector(7)
  let rest = code
  let b = 0
  while b < 7
    let bits[b] = (rest - 2 * floor(rest / 2)) * vsupply
    let rest = floor(rest / 2)
    let b = b + 1
  end
  let l0 = bits[0]
  let l1 = bits[1]
  let l2 = bits[2]
  let l3 = bits[3]
  let l4 = bits[4]
  let l5 = bits[5]
  let l6 = bits[6]
  alter vcb0 dc=$&l0
  alter vcb1 dc=$&l1
  alter vcb2 dc=$&l2
  alter vcb3 dc=$&l3
  alter vcb4 dc=$&l4
  alter vcb5 dc=$&l5
  alter vcb6 dc=$&l6
  op
  let vt = v(vtap)
  let const.taps[const.code] = vt
  if code = 64
    let const.ivthr = -i(vthrs)
  end
  if code = 0
    let const.vt0 = vt
  else
    let stepdb = 10 * log10(vt / const.vprev)
    if stepdb > const.stepmax
      let const.stepmax = stepdb
    end
    if stepdb < const.stepmin
      let const.stepmin = stepdb
    end
  end
  let const.vprev = vt
  let const.code = code + 1
end

alter vcb0 dc=0
alter vcb1 dc=0
alter vcb2 dc=0
alter vcb3 dc=0
alter vcb4 dc=0
alter vcb5 dc=0
alter vcb6 dc=$&vsupply

* RF LOAD
* Admittance of the rf pin at 27 GHz with the 25 ohm source taken out, and
* the loss that this shunt costs on a 50 ohm line.
alter iacrf acmag=1
ac lin 1 27e9 27e9
let yrf = 1 / v(rf) - 1 / 25
let const.rfshunt = 1 / real(yrf)
let const.rfcap = imag(yrf) / (2 * pi * 27e9)
let const.rfloss = 20 * log10(abs(1 + 25 * yrf))
alter iacrf acmag=0

* CAL_EN LOW
* Leakage at code 64, clk running, det_rst held low, no tone
alter vcal dc=0
alter vrben dc=0
alter vascale dc=0
save i(vdd) i(vdc) i(vthrs) v(det)
tran 10p 24n 0 10p
let il = 1e30
let ilc = 1e30
let ilt = 1e30
let dmax = 1e30
meas tran il avg i(vdd) from=16n to=24n
meas tran ilc avg i(vdc) from=16n to=24n
meas tran ilt avg i(vthrs) from=16n to=24n
meas tran dmax max v(det) from=4n to=24n
if il > 1e29 | ilc > 1e29 | ilt > 1e29 | dmax > 1e29
  let const.failures = const.failures + 1
  echo "cal_en low: a measure found no value"
end
let const.ileak = -il
let const.ileakc = -ilc
let const.ileakthr = -ilt
let const.detleak = dmax
alter vcal dc=$&vsupply
alter vrben dc=1

* SETTLING RUN
* No tone. vtap at the first decision after each code step against vtap
* at the next decision on the same code, in steps of that code.
alter vcb6 dc=0
alter vsettle dc=1
save v(vtap) v(det)
tran 20p 117n 0 20p
let vdec = vector(14)
let k = 0
while k < 14
  let td = 12.5n + 8n * k
  let vk = 1e30
  meas tran vk find v(vtap) at=$&td
  if vk > 1e29
    let const.failures = const.failures + 1
    echo "settling: no vtap at decision $&k"
  end
  let vdec[k] = vk
  let k = k + 1
end
let res = vector(6)
let j = 0
while j < 6
  let kf = 2 + 2 * j
  let kr = kf + 1
  let res[j] = abs(vdec[kf] - vdec[kr]) / (vdec[kr] * (ratio - 1))
  let j = j + 1
end
let const.settle1 = max(res[0], res[1])
let const.settle7 = max(res[2], res[3])
let const.settle8 = max(res[4], res[5])
alter vsettle dc=0
alter vcb6 dc=$&vsupply

* TRIP RUNS
* vdet and vtap are read at the clock edge, before the comparator's kick.
* First at code 64: decisions 0 and 1 at 63 mV, decision 2 at 1.1 times
* that, which gives the local exponent of vdet against amplitude. The code
* is the tap nearest vdet at 63 mV. vdet keeps rising until the comparator
* has decided, about 0.2 ns after the edge (p1 at 0.3 V), so the aim is vdet
* at the edge that rise below vtap. The kick and the input capacitance move
* the trip further, so a staircase at that code steps the tone from 4/3 step
* below the aim to 4/3 step above it, a third of a step at a time, and the
* trip is taken halfway between the last 0 and the first 1, within a sixth
* of a step. The vdet slope in the middle of the integration at the aim
* serves the noise runs.
alter vtrip dc=1
alter vascale dc=0.063
save v(vdet) v(vtap) v(det_rst) v(clk)
tran 3p 29n 0 3p
let v1 = 1e30
let v2 = 1e30
let s1 = 1e30
let s2 = 1e30
meas tran v1 find v(vdet) at=20.5n
meas tran v2 find v(vdet) at=28.5n
meas tran s1 find v(vdet) at=17.5n
meas tran s2 find v(vdet) at=19.5n
if v1 > 1e29 | v2 > 1e29 | s1 > 1e29 | s2 > 1e29
  let const.failures = const.failures + 1
  echo "trip: a measure found no value"
end
let const.expo = log(v2 / v1) / log(1.1)
let kbest = 0
let dbest = 1e30
let k = 0
while k < 128
  let dk = abs(log(const.taps[k] / v1))
  if dk < dbest
    let dbest = dk
    let kbest = k
  end
  let k = k + 1
end
let const.tripcode = kbest
let const.vtrip = const.taps[kbest]
let vaim = const.vtrip - (s2 - s1) / 2n * 0.2n * const.vtrip / v1
let const.atrip = 0.063 * (vaim / v1)^(1 / const.expo)
let cbits = vector(7)
let rest = const.tripcode
let b = 0
while b < 7
  let cbits[b] = (rest - 2 * floor(rest / 2)) * vsupply
  let rest = floor(rest / 2)
  let b = b + 1
end
let l0 = cbits[0]
let l1 = cbits[1]
let l2 = cbits[2]
let l3 = cbits[3]
let l4 = cbits[4]
let l5 = cbits[5]
let l6 = cbits[6]
alter vcb0 dc=$&l0
alter vcb1 dc=$&l1
alter vcb2 dc=$&l2
alter vcb3 dc=$&l3
alter vcb4 dc=$&l4
alter vcb5 dc=$&l5
alter vcb6 dc=$&l6
let as = const.atrip
let ei = 1 / const.expo
alter vascale dc=$&as
alter veinv dc=$&ei
alter vtrip dc=0
alter vstair dc=1
tran 3p 86.5n 0 3p
let sa = 1e30
let sb = 1e30
let trel = 1e30
meas tran sa find v(vdet) at=49.5n
meas tran sb find v(vdet) at=51.5n
meas tran trel when v(det_rst)=$&vhalf fall=1 td=48n
if sa > 1e29 | sb > 1e29 | trel > 1e29
  let const.failures = const.failures + 1
  echo "stair: a measure found no value"
end
let kfirst = 0
let nonmono = 0
let vtk = 0
let k = 1
while k < 10
  let td = 12.5n + 8n * k
  let tout = td + 1.5n
  let tv = td
  let ok = 1e30
  let vt = 1e30
  meas tran ok find v(det) at=$&tout
  meas tran vt find v(vtap) at=$&tv
  if ok > 1e29 | vt > 1e29
    let const.failures = const.failures + 1
    echo "stair: a measure found no value at decision $&k"
  end
  if ok > vhalf
    if kfirst = 0
      let kfirst = k
      let vtk = vt
    end
  else
    if kfirst > 0
      let nonmono = nonmono + 1
    end
  end
  let k = k + 1
end
if kfirst < 2 | nonmono > 0
  let const.failures = const.failures + 1
  echo "stair: the trip is not inside 4/3 step of the aim, or not monotonic"
end
let mtrip = kfirst - 5.5
let const.atrip = const.atrip * 10^(0.0145 * mtrip / (3 * const.expo))
let const.vtrip = vtk
let const.slopetrip = (sb - sa) / 2n
let const.tint = 52.5n - trel
alter vstair dc=0

* REPEAT RUN
* Two decisions at +1/3 step and two at -1/3 step from the trip, each right
* after a tone step of +4 dB or -6 dB. A third of a step of vtap is
* ratio^(1/(3 expo)) of amplitude.
let aup = ratio^(1 / (3 * const.expo))
let adn = 1 / aup
let as = const.atrip
alter vup dc=$&aup
alter vdn dc=$&adn
alter vascale dc=$&as
alter vrep dc=1
save v(vdet) v(vtap) v(det) v(clk) v(xcmp.p1) i(vdd) i(vdc)
tran 3p 70.5n 0 3p
compose pat values 0 1 0 1 0 2 0 2
let vtlo = 1e30
let vthi = -1e30
let right = vector(8)
let dmin = vector(2)
let dmax = vector(2)
let dmin[0] = 1e30
let dmin[1] = 1e30
let dmax[0] = -1e30
let dmax[1] = -1e30
let k = 0
while k < 8
  if pat[k] <> 0
    let td = 12.5n + 8n * k
    let tout = td + 1.5n
    let tv = td
    let vdk = 1e30
    let vtk = 1e30
    let ok = 1e30
    meas tran vdk find v(vdet) at=$&tv
    meas tran vtk find v(vtap) at=$&tv
    meas tran ok find v(det) at=$&tout
    if vdk > 1e29 | vtk > 1e29 | ok > 1e29
      let const.failures = const.failures + 1
      echo "repeat: a measure found no value at decision $&k"
    end
    if vtk < vtlo
      let vtlo = vtk
    end
    if vtk > vthi
      let vthi = vtk
    end
    let side = pat[k] - 1
    let diff = vdk - vtk
    if diff < dmin[side]
      let dmin[side] = diff
    end
    if diff > dmax[side]
      let dmax[side] = diff
    end
    if pat[k] = 1
      if ok < vhalf
        let const.errplus = const.errplus + 1
      else
        let right[k] = 1
      end
    else
      if ok > vhalf
        let const.errminus = const.errminus + 1
      else
        let right[k] = 1
      end
    end
  end
  let k = k + 1
end

* det falls at decision 2 (-6 dB) and rises at decision 3 (+1/3 step) where
* that decision is right
let right[2] = 1
let k = 2
while k < 4
  if right[k] > 0
    let td = 12.5n + 8n * k
    let tb = td - 0.2n
    let tc = 1e30
    let to = 1e30
    meas tran tc when v(clk)=$&vhalf rise=1 td=$&tb
    meas tran to when v(det)=$&vhalf cross=1 td=$&tb
    if tc > 1e29 | to > 1e29
      let const.failures = const.failures + 1
      echo "repeat: det did not move at decision $&k"
    else
      if to - tc > const.delaymax
        let const.delaymax = to - tc
      end
    end
  end
  let k = k + 1
end
let const.memory = max(dmax[0] - dmin[0], dmax[1] - dmin[1])
let const.kickres = vthi - vtlo
let tck = 1e30
let tp1 = 1e30
meas tran tck when v(clk)=$&vhalf rise=1 td=20.3n
meas tran tp1 when v(xcmp.p1)=0.3 rise=1 td=20.3n
let id = 1e30
let ic = 1e30
meas tran id avg i(vdd) from=12.5n to=68.5n
meas tran ic avg i(vdc) from=12.5n to=68.5n
if tck > 1e29 | tp1 > 1e29 | id > 1e29 | ic > 1e29
  let const.failures = const.failures + 1
  echo "repeat: a measure found no value"
end
let const.tcmp = tp1 - tck
let const.idet = -id
let const.icmp = -ic
alter vrep dc=0

* NOISE RUNS
* ngspice's devices are silent in a transient, so the noise is estimated
* from .noise at a held operating point. The detector's charge noise is
* weighted by its integration window (tint), the comparator's input noise,
* with the string's and the tree's, by the window of its first stage (tcmp,
* clk to p1 at 0.3 V). The reset switch leaves kT/C on vdet.
delete all
alter vnz dc=1
alter vvhold dc=$&vtrip
alter vghold dc=1e-6
alter iac acmag=1
op
let const.tk = v(tempc) + 273.15
ac lin 1 1e9 1e9
let const.cvdet = 1 / (2 * pi * 1e9 * abs(v(vdet)))
let const.itarget = const.cvdet * const.slopetrip
alter vghold dc=1e-2
repeat 8
  alter vinj dc=$&injv
  op
  let const.icas = 1e-2 * (v(vdet) - v(vhold))
  let const.injv = const.injv * (1 + 0.5 * (const.itarget / const.icas - 1))
end
if abs(const.icas / const.itarget - 1) > 0.02
  let const.failures = const.failures + 1
  echo "noise: the detector current did not reach its target"
end
alter iac acmag=0
noise v(vdet) vcin lin 4000 1e6 4e9
setplot previous
let win = (sin(pi * frequency * const.tint) / (pi * frequency))^2
let const.sdet = sqrt(mean((onoise_spectrum * 1e-2)^2 * win) * (4e9 - 1e6)) / const.cvdet
noise v(xcmp.p1, xcmp.p2) vcin lin 4000 1e6 40e9
setplot previous
let win = (sin(pi * frequency * const.tcmp) / (pi * frequency * const.tcmp))^2
let const.scmp = sqrt(mean(inoise_spectrum^2 * win) * (40e9 - 1e6))

* FIGURES
setplot const
let dac_step_max_db = stepmax
let dac_step_min_db = stepmin
let dac_span_db = 10 * log10(vprev / vt0)
let dac_top_mv = vprev * 1e3
let dac_bottom_mv = vt0 * 1e3
let ivthr_ua = ivthr * 1e6
let rf_load_db = rfloss
let rf_shunt_kohm = rfshunt * 1e-3
let rf_load_ff = rfcap * 1e15
let off_det_na = ileak * 1e9
let off_cmp_na = ileakc * 1e9
let off_vthr_na = ileakthr * 1e9
let off_det_max_v = detleak
let settle_1tap_lsb = settle1
let settle_7tap_lsb = settle7
let settle_8tap_lsb = settle8
let trip_code = tripcode
let trip_vtap_mv = vtrip * 1e3
let trip_amp_mv = atrip * 1e3
let det_exponent = expo
let rep_errors_plus = errplus
let rep_errors_minus = errminus
let rep_errors = errplus + errminus
let det_delay_max_ns = delaymax * 1e9
let ivdd_det_ua = idet * 1e6
let ivdd_cmp_ua = icmp * 1e6
let c_vdet_ff = cvdet * 1e15
let step_third_mv = vtrip * (ratio - 1) / 3 * 1e3
let memory_mv = memory * 1e3
let kick_residue_mv = kickres * 1e3
let settle_residue_mv = settle1 * vtrip * (ratio - 1) * 1e3
let noise_det_est_mv = sdet * 1e3
let noise_cmp_est_mv = scmp * 1e3
let noise_reset_est_mv = sqrt(1.380649e-23 * tk / cvdet) * 1e3
let noise_total_est_mv = sqrt(noise_det_est_mv^2 + noise_cmp_est_mv^2 + noise_reset_est_mv^2)
let repeat_budget_mv = noise_total_est_mv + memory_mv + settle_residue_mv
let repeat_budget_ratio = repeat_budget_mv / step_third_mv
if failures > 0
  echo "detcmp: $&failures measurement(s) failed, figures withheld"
else
  echo "estimates from .noise: noise_det_est_mv noise_cmp_est_mv noise_reset_est_mv noise_total_est_mv"
  print dac_step_max_db dac_step_min_db dac_span_db dac_top_mv dac_bottom_mv ivthr_ua
  print rf_load_db rf_shunt_kohm rf_load_ff
  print off_det_na off_cmp_na off_vthr_na off_det_max_v
  print settle_1tap_lsb settle_7tap_lsb settle_8tap_lsb
  print trip_code trip_vtap_mv trip_amp_mv det_exponent
  print rep_errors_plus rep_errors_minus rep_errors det_delay_max_ns ivdd_det_ua ivdd_cmp_ua c_vdet_ff
  print noise_det_est_mv noise_cmp_est_mv noise_reset_est_mv noise_total_est_mv
  print step_third_mv kick_residue_mv memory_mv settle_residue_mv repeat_budget_mv repeat_budget_ratio
end
.endc
.end
