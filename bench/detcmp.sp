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
* vdd feeds the detector, vcomparator the comparator, vlogic the bench logic
vdd vdd 0 {vdd}
vcomparator vcomparator 0 {vdd}
vlogic vlogic 0 {vdd}

* THRESHOLD REFERENCE
vthr_source vthr_source 0 0.40
rthr vthr_source vthr 200

* RUN SELECTION
* Each transient sets one of settle, trip, stair or repeat to 1. The noise runs
* set noise_run to 1, which holds clk high and det_rst low and switches on the holds
* below.
vsettle settle 0 0
vtrip trip 0 0
vstair stair 0 0
vexponent_inverse exponent_inverse 0 0.5
vrepeat repeat 0 0
vnoise noise_run 0 0
vstep_log step_log 0 0.0145
vamplitude amplitude 0 0.063
vup up 0 1
vdown down 0 1

* CLOCK, CALIBRATION ENABLE AND DETECTOR RESET
* det_rst comes from a register on the rising clock edge, as in the logic:
* high for the settle clock, low for the decide clock. Decision k falls on
* the edge at 12.5 + 8k ns.
vclock_pulse clock_pulse 0 pulse(0 {vdd} 0.5n 30p 30p 1.97n 4n)
bclock clock_source 0 v = max(v(clock_pulse), v(noise_run) * {vdd})
xclock_buffer clk clock_source vlogic 0 sg13g2_buf_1
vcal_source cal_source 0 {vdd}
xcal_buffer cal_en cal_source vlogic 0 sg13g2_buf_1
vreset_pulse reset_pulse 0 pwl(0 0 1n 0 1.05n 1)
vreset_enable reset_enable 0 1
breset reset_n 0 v = v(reset_pulse) * v(reset_enable) * {vdd}
xreset_flop reset_q clk reset_d reset_n vlogic 0 sg13g2_dfrbpq_1
xreset_inverter reset_d reset_q vlogic 0 sg13g2_inv_1
breset_gate reset_source 0 v = v(reset_q) * (1 - v(noise_run))
xreset_buffer det_rst reset_source vlogic 0 sg13g2_buf_1

* THRESHOLD CODE
* vcode0 to vcode6 hold a static code. In the settling run, vstep0 to vstep6 step the
* code 0.2 ns after the falling edge that follows a decision, as the logic
* does: two decisions each at 64, 63, 64, 57, 64, 56 and 64.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vstep0 step0 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0)
vstep1 step1 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0)
vstep2 step2 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0)
vstep3 step3 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vstep4 step4 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vstep5 step5 0 pwl(0 0 22.7n 0 22.75n {vdd} 38.7n {vdd} 38.75n 0 54.7n 0 54.75n {vdd} 70.7n {vdd} 70.75n
+ 0 86.7n 0 86.75n {vdd} 102.7n {vdd} 102.75n 0)
vstep6 step6 0 pwl(0 {vdd} 22.7n {vdd} 22.75n 0 38.7n 0 38.75n {vdd} 54.7n {vdd} 54.75n 0 70.7n 0 70.75n
+ {vdd} 86.7n {vdd} 86.75n 0 102.7n 0 102.75n {vdd})
bthr0 thr_source0 0 v = v(code0) + v(settle) * v(step0)
bthr1 thr_source1 0 v = v(code1) + v(settle) * v(step1)
bthr2 thr_source2 0 v = v(code2) + v(settle) * v(step2)
bthr3 thr_source3 0 v = v(code3) + v(settle) * v(step3)
bthr4 thr_source4 0 v = v(code4) + v(settle) * v(step4)
bthr5 thr_source5 0 v = v(code5) + v(settle) * v(step5)
bthr6 thr_source6 0 v = v(code6) + v(settle) * v(step6)
xthr_buffer0 thr0 thr_source0 vlogic 0 sg13g2_buf_1
xthr_buffer1 thr1 thr_source1 vlogic 0 sg13g2_buf_1
xthr_buffer2 thr2 thr_source2 vlogic 0 sg13g2_buf_1
xthr_buffer3 thr3 thr_source3 vlogic 0 sg13g2_buf_1
xthr_buffer4 thr4 thr_source4 vlogic 0 sg13g2_buf_1
xthr_buffer5 thr5 thr_source5 vlogic 0 sg13g2_buf_1
xthr_buffer6 thr6 thr_source6 vlogic 0 sg13g2_buf_1

* TONE
* Peak open-circuit amplitude behind 25 ohm, the filter output in parallel
* with the 50 ohm port. Levels change in the settle clock, at 4.8 + 8k ns.
* trip: decisions 0 and 1 at amplitude, 2 at 1.1 amplitude
vtrip_amplitude trip_amplitude 0 pwl(0 1 20.8n 1 20.85n 1.1)
* stair: decisions 0 and 1 at -4/3 step of vtap, then up by a third of a
* step each; exponent_inverse is the inverse of the exponent of vdet against amplitude
vstair_step stair_step 0 pwl(0 -4 20.8n -4 20.85n -3 28.8n -3 28.85n -2 36.8n -2 36.85n -1 44.8n -1 44.85n 0
+ 52.8n 0 52.85n 1 60.8n 1 60.85n 2 68.8n 2 68.85n 3 76.8n 3 76.85n 4)
* repeat: +4 dB, +1/3 step, -6 dB, +1/3 step, +4 dB, -1/3 step, -6 dB, -1/3 step;
* up and down hold the +-1/3 step levels
vloud loud 0 pwl(0 1 12.8n 1 12.85n 0 36.8n 0 36.85n 1 44.8n 1 44.85n 0)
vquiet quiet 0 pwl(0 0 20.8n 0 20.85n 1 28.8n 1 28.85n 0 52.8n 0 52.85n 1 60.8n 1 60.85n 0)
vplus_third plus_third 0 pwl(0 0 12.8n 0 12.85n 1 20.8n 1 20.85n 0 28.8n 0 28.85n 1 36.8n 1 36.85n 0)
vminus_third minus_third 0 pwl(0 0 44.8n 0 44.85n 1 52.8n 1 52.85n 0 60.8n 0 60.85n 1)
btone tone 0 v = v(amplitude) * (v(trip) * v(trip_amplitude) + v(stair) * pow(10, v(step_log) * v(stair_step) * v(exponent_inverse) / 3)
+ + v(repeat) * (1.58489 * v(loud) + 0.50119 * v(quiet) + v(up) * v(plus_third) + v(down) * v(minus_third)))
+ * sin(2 * 3.14159265358979 * 27e9 * time)
rsource tone rf 25

* CELLS UNDER TEST
xdetector rf det_rst cal_en thr0 thr1 thr2 thr3 thr4 thr5 thr6 vthr vdet vtap vdd 0 detector
vinput_probe vdet comparator_input dc 0 ac 1
xcomparator comparator_input vtap clk det_rst cal_en det vcomparator 0 strongarm
* det loaded by a logic input
cdet det 0 3f

* NOISE-RUN HOLDS
* Behavioural sources are noiseless and carry no current while noise_run is 0.
* hold_gain holds vdet at hold_level. inject raises the RF gate of the detector so that
* its mean current matches the one under the tone. The comparator's first
* stage is held in its integrating phase with both drains at 0.2 V.
vhold_gain hold_gain 0 0
vhold_level hold_level 0 0.06
vinject inject 0 0
bhold vdet 0 i = v(noise_run) * v(hold_gain) * (v(vdet) - v(hold_level))
binject xdetector.nb xdetector.grf i = v(noise_run) * v(inject)
bclock_hold xcomparator.clkb 0 i = v(noise_run) * 1e-2 * v(xcomparator.clkb)
bhold_p1 xcomparator.p1 0 i = v(noise_run) * 1e-2 * (v(xcomparator.p1) - 0.2)
bhold_p2 xcomparator.p2 0 i = v(noise_run) * 1e-2 * (v(xcomparator.p2) - 0.2)
iac_vdet 0 vdet dc 0 ac 0
iac_rf 0 rf dc 0 ac 0
btemperature temperature_c 0 v = temper

.control
set num_threads=1
setplot const
let failures = 0
* ratio is the DAC step at the trip tap, set from the tap table in the trip run
let ratio = 1
compose settle_codes values 64 63 64 57 64 56 64
let vsupply = 0
let vhalf = 0
let step_max = 0
let step_min = 1
let vtap_bottom = 0
let vtap_previous = 0
let code = 0
let vthr_current = 0
let taps = vector(128)
let rf_loss = 0
let rf_shunt = 0
let rf_cap = 0
let leak_detector = 0
let leak_comparator = 0
let leak_vthr = 0
let det_leak = 0
let settle1 = 0
let settle7 = 0
let settle8 = 0
let kick_residue = 0
let trip_tap = 0
let vtrip = 0
let exponent = 0
let trip_amplitude = 0
let trip_slope = 0
let integration_time = 0
let comparator_window = 0
let errors_plus = 0
let errors_minus = 0
let delay_max = 0
let memory = 0
let detector_current = 0
let comparator_current = 0
let temperature_k = 0
let vdet_cap = 0
let noise_detector = 0
let noise_comparator = 0
let inject_level = 1e-6
let cascode_current = 1
let target_current = 0

* DAC CHECK
* vtap for every code at the operating point, vthr current at code 64
op
let const.vsupply = v(vlogic)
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
  let level0 = bits[0]
  let level1 = bits[1]
  let level2 = bits[2]
  let level3 = bits[3]
  let level4 = bits[4]
  let level5 = bits[5]
  let level6 = bits[6]
  alter vcode0 dc=$&level0
  alter vcode1 dc=$&level1
  alter vcode2 dc=$&level2
  alter vcode3 dc=$&level3
  alter vcode4 dc=$&level4
  alter vcode5 dc=$&level5
  alter vcode6 dc=$&level6
  op
  let vtap_code = v(vtap)
  let const.taps[const.code] = vtap_code
  if code = 64
    let const.vthr_current = -i(vthr_source)
  end
  if code = 0
    let const.vtap_bottom = vtap_code
  else
    let step_db = 10 * log10(vtap_code / const.vtap_previous)
    if step_db > const.step_max
      let const.step_max = step_db
    end
    if step_db < const.step_min
      let const.step_min = step_db
    end
  end
  let const.vtap_previous = vtap_code
  let const.code = code + 1
end

alter vcode0 dc=0
alter vcode1 dc=0
alter vcode2 dc=0
alter vcode3 dc=0
alter vcode4 dc=0
alter vcode5 dc=0
alter vcode6 dc=$&vsupply

* RF LOAD
* Admittance of the rf pin at 27 GHz with the 25 ohm source taken out, and
* the loss that this shunt costs on a 50 ohm line.
alter iac_rf acmag=1
ac lin 1 27e9 27e9
let yrf = 1 / v(rf) - 1 / 25
let const.rf_shunt = 1 / real(yrf)
let const.rf_cap = imag(yrf) / (2 * pi * 27e9)
let const.rf_loss = 20 * log10(abs(1 + 25 * yrf))
alter iac_rf acmag=0

* CAL_EN LOW
* Leakage at code 64, clk running, det_rst held low, no tone
alter vcal_source dc=0
alter vreset_enable dc=0
alter vamplitude dc=0
save i(vdd) i(vcomparator) i(vthr_source) v(det)
tran 10p 24n 0 10p
let detector_average = 1e30
let comparator_average = 1e30
let vthr_average = 1e30
let det_peak = 1e30
meas tran detector_average avg i(vdd) from=16n to=24n
meas tran comparator_average avg i(vcomparator) from=16n to=24n
meas tran vthr_average avg i(vthr_source) from=16n to=24n
meas tran det_peak max v(det) from=4n to=24n
if detector_average > 1e29 | comparator_average > 1e29 | vthr_average > 1e29 | det_peak > 1e29
  let const.failures = const.failures + 1
  echo "cal_en low: a measure found no value"
end
let const.leak_detector = -detector_average
let const.leak_comparator = -comparator_average
let const.leak_vthr = -vthr_average
let const.det_leak = det_peak
alter vcal_source dc=$&vsupply
alter vreset_enable dc=1

* SETTLING RUN
* No tone. vtap at the first decision after each code step against vtap
* at the next decision on the same code, in steps of that code. The DAC's
* steps vary with the code, so the step is the smaller of the two next to it
* in the tap table.
alter vcode6 dc=0
alter vsettle dc=1
save v(vtap) v(det)
tran 20p 117n 0 20p
let vtap_decisions = vector(14)
let k = 0
while k < 14
  let t_decision = 12.5n + 8n * k
  let vtap_now = 1e30
  meas tran vtap_now find v(vtap) at=$&t_decision
  if vtap_now > 1e29
    let const.failures = const.failures + 1
    echo "settling: no vtap at decision $&k"
  end
  let vtap_decisions[k] = vtap_now
  let k = k + 1
end
let residue = vector(6)
let j = 0
while j < 6
  let k_first = 2 + 2 * j
  let k_second = k_first + 1
  let code_index = j + 1
  let code_now = const.settle_codes[code_index]
  let code_above = code_now + 1
  let code_below = code_now - 1
  let step_above = const.taps[code_above] - const.taps[code_now]
  let step_below = const.taps[code_now] - const.taps[code_below]
  let residue[j] = abs(vtap_decisions[k_first] - vtap_decisions[k_second]) / min(step_above, step_below)
  let j = j + 1
end
let const.settle1 = max(residue[0], residue[1])
let const.settle7 = max(residue[2], residue[3])
let const.settle8 = max(residue[4], residue[5])
alter vsettle dc=0
alter vcode6 dc=$&vsupply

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
* of a step. The DAC steps vary with the code, so a step here is the
* smaller of the two next to the trip tap. The vdet slope in the middle of
* the integration at the aim serves the noise runs.
alter vtrip dc=1
alter vamplitude dc=0.063
save v(vdet) v(vtap) v(det_rst) v(clk)
tran 3p 29n 0 3p
let vdet_base = 1e30
let vdet_raised = 1e30
let vdet_early = 1e30
let vdet_late = 1e30
meas tran vdet_base find v(vdet) at=20.5n
meas tran vdet_raised find v(vdet) at=28.5n
meas tran vdet_early find v(vdet) at=17.5n
meas tran vdet_late find v(vdet) at=19.5n
if vdet_base > 1e29 | vdet_raised > 1e29 | vdet_early > 1e29 | vdet_late > 1e29
  let const.failures = const.failures + 1
  echo "trip: a measure found no value"
end
let const.exponent = log(vdet_raised / vdet_base) / log(1.1)
let k_best = 0
let d_best = 1e30
let k = 0
while k < 128
  let d_now = abs(log(const.taps[k] / vdet_base))
  if d_now < d_best
    let d_best = d_now
    let k_best = k
  end
  let k = k + 1
end
let const.trip_tap = k_best
let const.vtrip = const.taps[k_best]
let k_above = k_best + 1
let k_below = k_best - 1
let const.ratio = min(const.taps[k_above] / const.taps[k_best], const.taps[k_best] / const.taps[k_below])
let step_log_value = log10(const.ratio)
alter vstep_log dc=$&step_log_value
let vdet_aim = const.vtrip - (vdet_late - vdet_early) / 2n * 0.2n * const.vtrip / vdet_base
let const.trip_amplitude = 0.063 * (vdet_aim / vdet_base)^(1 / const.exponent)
let code_bits = vector(7)
let rest = const.trip_tap
let b = 0
while b < 7
  let code_bits[b] = (rest - 2 * floor(rest / 2)) * vsupply
  let rest = floor(rest / 2)
  let b = b + 1
end
let level0 = code_bits[0]
let level1 = code_bits[1]
let level2 = code_bits[2]
let level3 = code_bits[3]
let level4 = code_bits[4]
let level5 = code_bits[5]
let level6 = code_bits[6]
alter vcode0 dc=$&level0
alter vcode1 dc=$&level1
alter vcode2 dc=$&level2
alter vcode3 dc=$&level3
alter vcode4 dc=$&level4
alter vcode5 dc=$&level5
alter vcode6 dc=$&level6
let amplitude_set = const.trip_amplitude
let exponent_inverse_set = 1 / const.exponent
alter vamplitude dc=$&amplitude_set
alter vexponent_inverse dc=$&exponent_inverse_set
alter vtrip dc=0
alter vstair dc=1
tran 3p 86.5n 0 3p
let slope_start = 1e30
let slope_end = 1e30
let t_release = 1e30
meas tran slope_start find v(vdet) at=49.5n
meas tran slope_end find v(vdet) at=51.5n
meas tran t_release when v(det_rst)=$&vhalf fall=1 td=48n
if slope_start > 1e29 | slope_end > 1e29 | t_release > 1e29
  let const.failures = const.failures + 1
  echo "stair: a measure found no value"
end
let k_trip = 0
let nonmonotonic = 0
let vtap_decision = 0
let k = 1
while k < 10
  let t_decision = 12.5n + 8n * k
  let t_output = t_decision + 1.5n
  let t_vtap = t_decision
  let det_level = 1e30
  let vtap_code = 1e30
  meas tran det_level find v(det) at=$&t_output
  meas tran vtap_code find v(vtap) at=$&t_vtap
  if det_level > 1e29 | vtap_code > 1e29
    let const.failures = const.failures + 1
    echo "stair: a measure found no value at decision $&k"
  end
  if det_level > vhalf
    if k_trip = 0
      let k_trip = k
      let vtap_decision = vtap_code
    end
  else
    if k_trip > 0
      let nonmonotonic = nonmonotonic + 1
    end
  end
  let k = k + 1
end
if k_trip < 2 | nonmonotonic > 0
  let const.failures = const.failures + 1
  echo "stair: the trip is not inside 4/3 step of the aim, or not monotonic"
end
let trip_offset = k_trip - 5.5
let const.trip_amplitude = const.trip_amplitude * const.ratio^(trip_offset / (3 * const.exponent))
let const.vtrip = vtap_decision
let const.trip_slope = (slope_end - slope_start) / 2n
let const.integration_time = 52.5n - t_release
alter vstair dc=0

* REPEAT RUN
* Two decisions at +1/3 step and two at -1/3 step from the trip, each right
* after a tone step of +4 dB or -6 dB. A third of a step of vtap is
* ratio^(1/(3 exponent)) of amplitude.
let amplitude_up = ratio^(1 / (3 * const.exponent))
let amplitude_down = 1 / amplitude_up
let amplitude_set = const.trip_amplitude
alter vup dc=$&amplitude_up
alter vdown dc=$&amplitude_down
alter vamplitude dc=$&amplitude_set
alter vrepeat dc=1
save v(vdet) v(vtap) v(det) v(clk) v(xcomparator.p1) i(vdd) i(vcomparator)
tran 3p 70.5n 0 3p
compose pattern values 0 1 0 1 0 2 0 2
let vtap_low = 1e30
let vtap_high = -1e30
let right = vector(8)
let diff_min = vector(2)
let diff_max = vector(2)
let diff_min[0] = 1e30
let diff_min[1] = 1e30
let diff_max[0] = -1e30
let diff_max[1] = -1e30
let k = 0
while k < 8
  if pattern[k] <> 0
    let t_decision = 12.5n + 8n * k
    let t_output = t_decision + 1.5n
    let t_vtap = t_decision
    let vdet_decision = 1e30
    let vtap_decision = 1e30
    let det_level = 1e30
    meas tran vdet_decision find v(vdet) at=$&t_vtap
    meas tran vtap_decision find v(vtap) at=$&t_vtap
    meas tran det_level find v(det) at=$&t_output
    if vdet_decision > 1e29 | vtap_decision > 1e29 | det_level > 1e29
      let const.failures = const.failures + 1
      echo "repeat: a measure found no value at decision $&k"
    end
    if vtap_decision < vtap_low
      let vtap_low = vtap_decision
    end
    if vtap_decision > vtap_high
      let vtap_high = vtap_decision
    end
    let side = pattern[k] - 1
    let diff = vdet_decision - vtap_decision
    if diff < diff_min[side]
      let diff_min[side] = diff
    end
    if diff > diff_max[side]
      let diff_max[side] = diff
    end
    if pattern[k] = 1
      if det_level < vhalf
        let const.errors_plus = const.errors_plus + 1
      else
        let right[k] = 1
      end
    else
      if det_level > vhalf
        let const.errors_minus = const.errors_minus + 1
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
    let t_decision = 12.5n + 8n * k
    let t_before = t_decision - 0.2n
    let t_clock = 1e30
    let t_cross = 1e30
    meas tran t_clock when v(clk)=$&vhalf rise=1 td=$&t_before
    meas tran t_cross when v(det)=$&vhalf cross=1 td=$&t_before
    if t_clock > 1e29 | t_cross > 1e29
      let const.failures = const.failures + 1
      echo "repeat: det did not move at decision $&k"
    else
      if t_cross - t_clock > const.delay_max
        let const.delay_max = t_cross - t_clock
      end
    end
  end
  let k = k + 1
end
let const.memory = max(diff_max[0] - diff_min[0], diff_max[1] - diff_min[1])
let const.kick_residue = vtap_high - vtap_low
let t_clock_edge = 1e30
let t_p1 = 1e30
meas tran t_clock_edge when v(clk)=$&vhalf rise=1 td=20.3n
meas tran t_p1 when v(xcomparator.p1)=0.3 rise=1 td=20.3n
let detector_mean = 1e30
let comparator_mean = 1e30
meas tran detector_mean avg i(vdd) from=12.5n to=68.5n
meas tran comparator_mean avg i(vcomparator) from=12.5n to=68.5n
if t_clock_edge > 1e29 | t_p1 > 1e29 | detector_mean > 1e29 | comparator_mean > 1e29
  let const.failures = const.failures + 1
  echo "repeat: a measure found no value"
end
let const.comparator_window = t_p1 - t_clock_edge
let const.detector_current = -detector_mean
let const.comparator_current = -comparator_mean
alter vrepeat dc=0

* NOISE RUNS
* ngspice's devices are silent in a transient, so the noise is estimated
* from .noise at a held operating point. The detector's charge noise is
* weighted by its integration window (integration_time), the comparator's input noise,
* with the string's and the tree's, by the window of its first stage (comparator_window,
* clk to p1 at 0.3 V). The reset switch leaves kT/C on vdet.
delete all
alter vnoise dc=1
alter vhold_level dc=$&vtrip
alter vhold_gain dc=1e-6
alter iac_vdet acmag=1
op
let const.temperature_k = v(temperature_c) + 273.15
ac lin 1 1e9 1e9
let const.vdet_cap = 1 / (2 * pi * 1e9 * abs(v(vdet)))
let const.target_current = const.vdet_cap * const.trip_slope
alter vhold_gain dc=1e-2
repeat 8
  alter vinject dc=$&inject_level
  op
  let const.cascode_current = 1e-2 * (v(vdet) - v(hold_level))
  let const.inject_level = const.inject_level * (1 + 0.5 * (const.target_current / const.cascode_current - 1))
end
if abs(const.cascode_current / const.target_current - 1) > 0.02
  let const.failures = const.failures + 1
  echo "noise: the detector current did not reach its target"
end
alter iac_vdet acmag=0
noise v(vdet) vinput_probe lin 4000 1e6 4e9
setplot previous
let window = (sin(pi * frequency * const.integration_time) / (pi * frequency))^2
let const.noise_detector = sqrt(mean((onoise_spectrum * 1e-2)^2 * window) * (4e9 - 1e6)) / const.vdet_cap
noise v(xcomparator.p1, xcomparator.p2) vinput_probe lin 4000 1e6 40e9
setplot previous
let window = (sin(pi * frequency * const.comparator_window) / (pi * frequency * const.comparator_window))^2
let const.noise_comparator = sqrt(mean(inoise_spectrum^2 * window) * (40e9 - 1e6))

* FIGURES
setplot const
let dac_step_max_db = step_max
let dac_step_min_db = step_min
let dac_span_db = 10 * log10(vtap_previous / vtap_bottom)
let dac_top_mv = vtap_previous * 1e3
let dac_bottom_mv = vtap_bottom * 1e3
let ivthr_ua = vthr_current * 1e6
let rf_load_db = rf_loss
let rf_shunt_kohm = rf_shunt * 1e-3
let rf_load_ff = rf_cap * 1e15
let off_det_na = leak_detector * 1e9
let off_cmp_na = leak_comparator * 1e9
let off_vthr_na = leak_vthr * 1e9
let off_det_max_v = det_leak
let settle_1tap_lsb = settle1
let settle_7tap_lsb = settle7
let settle_8tap_lsb = settle8
let trip_code = trip_tap
let trip_vtap_mv = vtrip * 1e3
let trip_amp_mv = trip_amplitude * 1e3
let det_exponent = exponent
let rep_errors_plus = errors_plus
let rep_errors_minus = errors_minus
let rep_errors = errors_plus + errors_minus
let det_delay_max_ns = delay_max * 1e9
let ivdd_det_ua = detector_current * 1e6
let ivdd_cmp_ua = comparator_current * 1e6
let c_vdet_ff = vdet_cap * 1e15
let step_third_mv = vtrip * (ratio - 1) / 3 * 1e3
let memory_mv = memory * 1e3
let kick_residue_mv = kick_residue * 1e3
let settle_residue_mv = settle1 * vtrip * (ratio - 1) * 1e3
let noise_det_est_mv = noise_detector * 1e3
let noise_cmp_est_mv = noise_comparator * 1e3
let noise_reset_est_mv = sqrt(1.380649e-23 * temperature_k / vdet_cap) * 1e3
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
