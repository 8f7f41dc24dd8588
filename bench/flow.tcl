source [file join [file dirname [info script]] common.tcl]

# SETTINGS
set work [file join $bench::root build flow]
set variant ihp-sg13g2/zaptrel_cal/base
set results [file join $work results $variant]
set reports [file join $work reports $variant]
set logs [file join $work logs $variant]
set platform /opt/orfs/flow/platforms/ihp-sg13g2
set corners [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set sdc [file join $bench::root flow constraint.sdc]
set sources [list rtl/zaptrel_cal.sv rtl/zaptrel_cells.v flow/config.mk flow/constraint.sdc \
                 flow/make_tracks.tcl flow/fastroute.tcl]

set dir [bench::run_dir]
if {[auto_execok openroad] eq ""} { meas::Fail "openroad not found on PATH" }

proc read_text {path} {
    if {![file isfile $path]} { meas::Fail "$path not found (run make flow)" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc count_of {pattern text what} {
    if {![regexp -line $pattern $text -> value]} { meas::Fail "no $what" }
    return $value
}

# FINISHED FLOW
# The bench reads what make flow built and fails on results older than
# their sources.
set final [file join $results 6_final.odb]
foreach name {6_final.odb 6_final.spef 6_final.v 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        meas::Fail "[file join $results $name] not found (run make flow)"
    }
}
foreach source $sources {
    if {[file mtime [file join $bench::root $source]] > [file mtime $final]} {
        meas::Fail "$source is newer than the flow's results (run make flow)"
    }
}

# ROUTING DRC
set route_log [read_text [file join $logs 5_2_route.log]]
set route_counts [regexp -all -inline -line {Number of violations = (\d+)\.} $route_log]
if {![llength $route_counts]} { meas::Fail "no violation count in 5_2_route.log" }
set route_violations [lindex $route_counts end]
set route_report [read_text [file join $reports 5_route_drc.rpt]]
set reported [regexp -all -line {violation type:} $route_report]
if {$reported != $route_violations} {
    meas::Fail "5_route_drc.rpt lists $reported violations, the router's log $route_violations"
}

# KLAYOUT DRC
# Global density and coverage rules judge the whole chip with its fill, not
# a block inside the analog top, so they are counted apart.
set database [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<report-database>} $database] || ![regexp {</report-database>} $database]} {
    meas::Fail "6_drc.lyrdb is not a whole KLayout report"
}
set density_rules {}
foreach {- name description} [regexp -all -inline \
        {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $database] {
    if {[regexp -nocase {density|coverage} $description]} { lappend density_rules $name }
}
set drc_violations 0
set density_items 0
foreach {- category} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $database] {
    if {$category in $density_rules} { incr density_items } else { incr drc_violations }
}
set item_count [regexp -all {<item>} $database]
if {$item_count != $drc_violations + $density_items} { meas::Fail "6_drc.lyrdb items not parsed" }

# ANTENNAS AND TIMING
# One session for each corner, as sign-off times them, with the flow's
# extracted parasitics.
set antenna_script [file join $dir antenna.tcl]
set channel [open $antenna_script w]
puts $channel "read_db $final\ncheck_antennas -verbose\nputs ANTENNA_DONE"
close $channel
set antenna_log [file join $dir antenna.log]
if {[catch {exec openroad -exit -no_init $antenna_script >& $antenna_log}]} {
    meas::Fail "check_antennas failed, see $antenna_log"
}
set text [read_text $antenna_log]
if {![regexp -line {^ANTENNA_DONE$} $text]} { meas::Fail "check_antennas did not finish, see $antenna_log" }
set antenna_nets [count_of {Found (\d+) net violations} $text "antenna count in $antenna_log"]

set electrical 0
set setup {}
set hold {}
dict for {corner liberty} $corners {
    set script [file join $dir timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $liberty" \
        "read_db $final" \
        "read_spef [file join $results 6_final.spef]" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "check_setup -verbose" \
        "report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap fanout}" \
        "report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap fanout}" \
        "puts ELECTRICAL_BEGIN" \
        "report_check_types -max_slew -max_capacitance -max_fanout -violators" \
        "puts ELECTRICAL_END" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4" \
        "puts TIMING_DONE"] \n]
    close $channel
    set log [file join $dir timing_$corner.log]
    if {[catch {exec openroad -exit -no_init $script >& $log}]} {
        meas::Fail "timing at $corner failed, see $log"
    }
    set text [read_text $log]
    if {![regexp -line {^TIMING_DONE$} $text]} { meas::Fail "timing at $corner did not finish, see $log" }
    # sta::max_fanout_violation_count crashes here, so the violators are counted.
    if {![regexp {\nELECTRICAL_BEGIN\n(.*)ELECTRICAL_END\n} $text -> violators]} {
        meas::Fail "no slew, capacitance and fanout report in $log"
    }
    incr electrical [regexp -all -line {\(VIOLATED\)\s*$} $violators]
    set number {-?[0-9]+\.[0-9]+}
    dict set setup $corner [count_of "^worst slack max ($number)\$" $text "worst setup slack in $log"]
    dict set hold $corner [count_of "^worst slack min ($number)\$" $text "worst hold slack in $log"]
}

# FIGURES
set flow_time [read_text [file join $work flow_time.txt]]
puts "note: kit Liberty corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C), one each session,\
      5% derate, OpenRCX parasitics of the routed block"
puts "note: $density_items global density or coverage items of KLayout DRC left to the chip's fill"
meas::print route_drc $route_violations
meas::print klayout_drc $drc_violations
meas::print antenna_nets $antenna_nets
meas::print electrical_violations $electrical
dict for {corner value} $setup {
    meas::print setup_slack_${corner}_ns $value
    meas::print hold_slack_${corner}_ns [dict get $hold $corner]
}
meas::print violations [expr {$route_violations + $drc_violations + $antenna_nets + $electrical}]
meas::print setup_slack_ns [tcl::mathfunc::min {*}[dict values $setup]]
meas::print hold_slack_ns [tcl::mathfunc::min {*}[dict values $hold]]
foreach key {flow_cpu_s flow_peak_mb} {
    meas::print $key [count_of "^$key = (\[0-9.\]+)\$" $flow_time "$key in flow_time.txt"]
}
