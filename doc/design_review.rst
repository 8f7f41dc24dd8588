Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and a second reading of the plan found six more
cases. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. "Open" means that the cover is
not built yet and the case stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A flat passband changes the 27 GHz loss by only tenths of a dB between
       codes, and the curve can be lopsided, so its minimum can sit at an end
       code.
     - blocks cal_code
     - The loss row comes first and the filter is tuned flat. The threshold
       is a fine DAC searched up to the peak. In the first cut the
       27 GHz loss has a shallow minimum at code 1 to 2 at tt, because the
       bank's on switches add loss with every code while the wide passband
       retunes slowly (see doc/notes/bank-loss-slope.md).
     - calibrate.contrast_db and cal_code at every corner and in the tt
       mismatch samples
   * - R2
     - The detector's gain moves 3 to 5 dB over temperature and process, more
       than a coarse threshold ladder covers.
     - blocks cal_code
     - thr[6:0] selects equal-ratio taps of a resistor string from vthr.
     - cal_code at every corner with one vthr; make cal-tone (-13 and
       -7 dBm at tt); make model-cal-sweep (vthr within 10 %, model)
   * - R3
     - A window cut off at code 0 or 7 pulls its centre toward code 4.
     - blocks cal_code
     - The logic climbs the threshold to the peak, and the window holds only
       the codes that reach the peak tap (see C9).
     - Icarus test, best code at 0, 1, 6 and 7
   * - R4
     - Comparator kickback on a slowly settling detector node leaves a
       residue that depends on the last decision.
     - blocks cal_code
     - The detector integrates over the decide clock and is reset in the
       settle clock. Both comparator inputs carry equal capacitance.
     - bench detcmp, decisions one third of a step from the trip point
       after large steps
   * - R5
     - Bank drain resistors returned to the supply draw static current.
     - blocks cal_current
     - Each drain resistor returns to its bit's complement.
     - calibrate.cal_analog_ua at tt
   * - R6
     - The transmit bank toggles its hv gates during a calibration for no
       gain.
     - blocks cal_current
     - code_tx holds while busy and takes the new code when done rises.
     - Icarus test (code_tx constant while busy)
   * - R7
     - The logic's current is missing from cal_current.
     - a failing part could pass
     - calibrate adds an OpenSTA estimate from a Yosys mapping with the
       run's own VCD. It came out at 441 uA at tt, which misses the row (see
       doc/notes/cal-current.md).
     - calibrate.cal_logic_ua; cal_current open
   * - R8
     - The isolating transmit arm loads the junction more than planned.
     - margin on rx_il
     - The first transmit coupling capacitor is kept at 125 fF, so the on
       stack loads the junction by Ron times (w C01t) squared.
     - rx_il at every corner
   * - R9
     - A models configuration simulates schematics unless a cell has a layout
       key.
     - blocks rx_il, rx_iso
     - rx_cell and tx_cell have layout keys in signoff/zaptrel.toml, with
       the extraction that layout/merge_fingers.tcl writes.
     - the sign-off report names both cells as extracted in every run
   * - R10
     - Off hv devices exceed 3.63 V at 14 dBm and ff_cold.
     - damages devices
     - Off transmit gates rest at vdd instead of 0 V, so the off stack holds
       vddh minus vdd at DC.
     - hv_stress row (p1db.hv_stress_v at ff_cold, every terminal pair)
   * - R11
     - The first sweep starts before the receive arm has settled.
     - blocks cal_code
     - A 64 ns hold-off in the receive state.
     - Icarus test (hold-off length and restart); make cal-tx-fall (tx_en
       falling at 120 ns, code error 0)
   * - R12
     - vdd at 1.08 V against vddh at 3.63 V is in no corner.
     - margin on settle
     - The level shifter's pull-downs (8 um by 0.45 um) are far stronger
       than its pull-ups (0.5 um by 1 um), and pre-drivers keep the latch
       nodes light.
     - make crossings, corner ss_cold_split_supply (settle 40.0 ns; p1db
       does not start there, listed)
   * - R13
     - hv bank switches cannot give +/-12 % at Q 25.
     - transmit loss, no row
     - The transmit bank has its own budget of +/-9 % at Q 12.
     - model bench (transmit bank steps printed per corner); the model's
       transmit state is wrong and listed (model_transmit_state)
   * - R14
     - The longest run threatens the CI time.
     - CI time
     - Four mismatch samples, trapezoidal integration at a 3 ps step, and
       logic inputs driven through resistors rather than cells. The drawn
       cells' extraction has its fingers merged, without which the
       transients run several times slower
       (doc/notes/extraction-fingers.md). One calibrate run on the
       extracted core with the new detector still takes far longer than
       its budget (listed as calibrate_cpu).
     - CI log, README results; the CPU time is listed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The extracted core has no wire or via resistance, so a resonator's Q
       and the on resistance read high.
     - margin on rx_il, rx_iso
     - Each layout script prints the resistance of its RF, acg and ground
       wiring from its squares and vias, and the assembly carries those
       figures as series resistors at the cells' ports (0.17 to 0.50 ohm).
       They cost about 0.6 dB of receive loss at tt.
     - every calibrate run (rx_il, rx_iso on the extracted core)
   * - S2
     - Off transmit bank switches with drains at vddh exceed 3.63 V.
     - damages devices
     - Off bank drains are pulled to the 1.2 V complement of each bit.
     - p1db prints the bank switches' stress with the stack's
   * - S3
     - The threshold span leaves no room for offset, and a saturated
       detector gives a wrong code without err.
     - blocks cal_code
     - err is set when the top tap (127) is reached with det still 1. The
       7-bit string's span is sized for gain, loss, tone and offset
       together.
     - Icarus test (top tap reached); make cal-mismatch (every ss_hot seed
       and two ff_cold seeds calibrate, two ff_cold seeds gave no figure,
       listed)
   * - S4
     - The detector cannot tell the settle clock from the decide clock, and
       det is read a clock early.
     - blocks cal_code
     - zaptrel_cal drives det_rst, a port of the switch, high in every settle
       clock. Code n's det is read one clock after the code advances.
     - calibrate transient; Icarus test timing model
   * - S5
     - A failed recalibration throws away a good code.
     - degrades rx_il
     - Any failure restores the code held before start to both arms and sets
       err. Code 4 stands only if no calibration has succeeded since reset.
     - Icarus test (failed recalibration after a good one)
   * - S6
     - The logic's current leaves out its clock tree and wires.
     - blocks cal_current
     - The estimate adds the clock pins, a buffer per eight sinks and 2 fF
       of wire per sink, and a wire-load model on data nets. The routed
       netlist of the flow, read with its parasitics, gives 300.0 uA for the
       Icarus test's typical calibration against 112.0 uA from the mapping,
       almost all of it in a clock tree of 36 buffers
       (doc/notes/flow-sequencer-latency.md). calibrate still prints the
       mapping's figure.
     - meas/logic_current.tcl -routed (tests/logic_current.test);
       calibrate's use of it listed (routed_logic_current)

Review of the first cut
-----------------------

The first cut at tt was read as a design review, with short runs of single
blocks and of the receive sweep. Its findings changed the plan where stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The shunts and bank switches used the plain device cards, whose off
       state has no substrate network, so the receive arm's Q read about 20
       times too high and the least-loss code was off by two.
     - margin on rx_il; a failing part could pass cal_code
     - Every MOS device on an RF node is the kit's RF device with rfmode=1,
       kept through extraction. The receive loss is 3.40 dB at tt on the
       schematic, inside the 3.6 dB budget without retuning. The RF cards
       slowed the transmit arm's settling at ss_cold to 49 ns, which the
       level shifter's new output stage brought to 41 ns
       (doc/notes/lshift-drive-settle.md).
     - every calibrate, settle and p1db run; rx_cell and tx_cell LVS
   * - C2
     - The calibration drew 573 uA at tt against 120 uA, with the string's
       55.6 uA from vthr left out.
     - blocks cal_current
     - The plan's clocking (request latch, root and register clock gates,
       125 MHz sequencer), a search that changes the code 8 or 9 times per
       calibration, cal_en on the detector, the string and the comparator,
       a string of at most 4.9 uA, and vdd, vddh and vthr counted together.
       The logic was reworked a fourth time (latched divider, an OR root gate,
       split clock gates and counts), from 137.8 to 108.7 uA in the Icarus
       test's typical calibration. At tt the whole switch draws 164.6 uA,
       of which 118.3 uA is the logic's estimate. Still over the row after
       four recorded attempts, because the standard-cell sequencer alone is
       near 85 uA, and the routed netlist reads far higher
       (doc/notes/cal-current.md).
     - calibrate.cal_current_ua with its parts (cal_vdd_ua, cal_vddh_ua,
       cal_vthr_ua, cal_logic_ua) at tt; open in signoff/pending
   * - C3
     - The logic's clock, the comparator, the detector and the string ran
       outside a calibration, about 400 uA all the time.
     - no row; standby current
     - A request latch opens the logic's root clock gate only for a
       calibration, and cal_en (busy) powers the detector, the string and
       the comparator.
     - calibrate.idle_current_ua; Icarus test (no gated clock edge outside
       a calibration)
   * - C4
     - The comparator decided on every clock edge, so det changed 260 ps
       after the edge that sampled it at ff_cold.
     - a failing part could pass cal_code
     - The comparator decides once per dwell, on the edge that ends the
       decide clock, through its own clock gate, and holds det for the
       dwell. The logic samples det on the next falling edge.
     - Icarus path model (det delayed and held); detcmp bench
   * - C5
     - With det read a whole dwell late, each decision could follow from
       the one before only every second dwell.
     - calibration time and CPU time
     - det is sampled on the falling edge 2 ns after the decision, where
       thr and the code change, leaving the string 6 ns to settle. The
       segmented DAC settles a change of thr[2:0] to 0.05 to 0.43 of a step
       in that time, and a change of thr[6:3] only to 0.8 to 2 steps, so
       codes after the first climb in single steps
       (doc/notes/search-decision-noise.md). Over the repeatability budget
       (listed).
     - Icarus test (dwells of each calibration); calibrate.cal_time_ns
   * - C6
     - A search with many registers clocked every dwell cannot meet the
       logic's share of the current.
     - blocks cal_current
     - Only registers that change are clocked, behind clock gates, and the
       search visits each code once, climbing the threshold in steps of
       eight and then one. The estimate is 112.0 uA for the Icarus test's
       typical calibration, over the 65 uA share, and the routed netlist
       gives 300.0 uA. A transistor divider and root gate would remove at
       most 24.6 uA of the estimate.
     - calibrate.cal_logic_ua at tt; open in signoff/pending
   * - C7
     - An on transmit bank gate sat at vddh, 3.63 V at ff_cold, so the
       drain's swing below ground took it over the hv rating.
     - damages devices
     - The bank level shifters take their high level from a rail one hv
       PMOS diode below vddh (doc/notes/hv-bank-gate-stress.md).
     - hv_stress row (p1db.hv_stress_v at ff_cold); planted fault
       lshift_bank_rail
   * - C8
     - A 6-bit string could not hold the detected peak over the corners and
       a tone 3 dB above nominal, which failed with err.
     - blocks cal_code
     - A 7-bit segmented DAC: 16 geometric coarse taps selected by thr[6:3]
       and a top resistance set by thr[2:0] that scales every tap. Steps of
       0.119 to 0.147 dB over 16.7 dB at every corner, with 122 devices in
       the detector instead of 452, which halved the calibration
       transient's CPU time (doc/notes/detector-dac-settling.md).
     - calibrate.peak_tap at every corner (24 to 104 in the runs of
       2026-12-23); make cal-tone at -13 and -7 dBm (peak taps 48 and 96,
       code error 0)
   * - C9
     - A window one step below the peak marked four codes or more on a flat
       curve, which pulled the result two codes from a best code at 0 or 7.
     - blocks cal_code
     - The window holds the codes that reach the peak tap itself, and a
       code that climbs past it clears the window, so only codes at the
       peak are marked. The climbing code is marked by its own decision on
       the way up, so the comparator's noise cannot empty the window.
     - Icarus cases, best code 0, 1, 3, 6 and 7 within one code; calibrate
       at tt, in four tt mismatch samples and with the tone at -13 and
       -7 dBm (code error 0 or 1)
   * - C10
     - The p1db post script printed the top step when the compression
       measurement failed for any reason.
     - a failing part could pass tx_p1db
     - Only a gain that never drops passes, and then as tx_p1db_above_dbm.
       The sweep goes to 28 dBm, and the stress readout gives the input
       power at which the first hv device reaches 3.63 V.
     - tests/p1db.test (compression at low power, no compression, records
       cut at a row boundary)
   * - C11
     - A record cut at a row boundary read as whole.
     - a failing part could pass settle
     - Every reader of a wrdata file checks that it reaches the stop time of
       its deck.
     - tests/meas.test (wrdata cut at a row boundary, mid-row, mid-number)
   * - C12
     - A failed calibration could pass cal_code, and err was read at done's
       crossing.
     - a failing part could pass cal_code
     - calibrate reads err and the code 4 ns after done rises and fails with
       a plain message when err is set or done never rises.
     - tests/bench.test (err set, done missing, err read at the crossing)
   * - C13
     - One calibrate run held 2.6 to 2.8 GB, so eight at once nearly filled
       the machine.
     - CI can fail for memory
     - The decks save only the vectors that their measurements read.
     - peak memory of one calibrate run in the README
