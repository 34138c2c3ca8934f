#!/usr/bin/env tclsh
# Routed controller bench

set root [file normalize [file join [file dirname [info script]] ..]]
set run sky130hd/sar_ctrl/base
set reports $root/build/flow/reports/$run
set logs $root/build/flow/logs/$run
set results $root/build/flow/results/$run
set kit_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

source $root/flow/clock_check.tcl

proc fail {message} {
    puts stderr "flow bench: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "can't read $path; run make flow first"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc number {value what} {
    if {![string is double -strict $value]} {
        fail "unreadable $what: $value"
    }
    return $value
}

# Check that the flow reached its final database
if {![file isfile $results/6_final.odb]} {
    fail "$results/6_final.odb is missing; run make flow first"
}

# Check that the results come from the current sources
if {![file isfile $root/build/flow/sources.md5]} {
    fail "build/flow/sources.md5 is missing; run make flow first"
}
cd $root
if {[catch {exec md5sum --check --quiet build/flow/sources.md5 2>@1} message]} {
    fail "the flow's results are older than its sources ($message); run make flow"
}
puts "flow bench: results match the sources in build/flow/sources.md5"

# Take the worst slack of every corner and check from the corner report
# Each block is a "corner NAME setup|hold" line, then a table of path groups.
puts "flow bench: reading $reports/6_corner_slack.rpt"
set corner_text [read_text $reports/6_corner_slack.rpt]
set worst [dict create]
set section ""
foreach line [split $corner_text \n] {
    if {[regexp {^corner\s+(\S+)\s+(setup|hold)\s*$} $line -> corner check]} {
        set section "$corner $check"
        dict set worst $section {}
    } elseif {$section ne "" && [regexp {^(\S+)\s+(\S+)\s*$} $line -> group slack] && $group ne "Group"} {
        dict lappend worst $section [number $slack "slack of group $group ($section)"]
    }
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists $worst "$corner $check"] || [llength [dict get $worst "$corner $check"]] == 0} {
            fail "no $check slack at the $corner corner in 6_corner_slack.rpt"
        }
        set slack [tcl::mathfunc::min {*}[dict get $worst "$corner $check"]]
        puts "flow bench: $corner $check worst slack $slack ns"
        lappend slacks($check) $slack
    }
}
set setup_slack [tcl::mathfunc::min {*}$slacks(setup)]
set hold_slack [tcl::mathfunc::min {*}$slacks(hold)]

# Compare with the flow's own final report, which takes both corners at once
puts "flow bench: reading $reports/6_finish.rpt"
set finish_text [read_text $reports/6_finish.rpt]
if {![regexp -line {^worst slack max\s+(\S+)} $finish_text -> finish_setup]} {
    fail "no 'worst slack max' line in 6_finish.rpt"
}
number $finish_setup "worst setup slack in 6_finish.rpt"
if {![regexp {finish report_checks -path_delay min\n-+\n(.*?)\n=+\n} $finish_text -> hold_section]} {
    fail "no 'report_checks -path_delay min' section in 6_finish.rpt"
}
set finish_holds [regexp -all -inline -line {^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)} $hold_section]
if {[llength $finish_holds] == 0} {
    fail "no hold slack in the 'report_checks -path_delay min' section of 6_finish.rpt"
}
set finish_hold [tcl::mathfunc::min {*}[dict values $finish_holds]]
if {abs($finish_setup - $setup_slack) > 0.011 || abs($finish_hold - $hold_slack) > 0.011} {
    fail "6_finish.rpt ($finish_setup, $finish_hold ns) disagrees with 6_corner_slack.rpt ($setup_slack, $hold_slack ns)"
}

# Count the electrical violations left
foreach {name label} {slew "max slew" capacitance "max cap" fanout "max fanout"} {
    if {![regexp -line "^$label violation count\\s+(\\d+)" $finish_text -> count($name)]} {
        fail "no '$label violation count' line in 6_finish.rpt"
    }
}

# Take the violations left after detailed routing
# The log gives the count of every iteration, and the last one stands. The DRC
# report lists what is left, so both must agree.
puts "flow bench: reading $logs/5_2_route.log"
set route_log [read_text $logs/5_2_route.log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} $route_log]
if {[llength $counts] == 0} {
    fail "no 'Number of violations' line in 5_2_route.log"
}
set route_violations [lindex $counts end]
set drc_text [read_text $reports/5_route_drc.rpt]
set drc_entries [regexp -all -nocase -line {^\s*violation type:} $drc_text]
if {$drc_entries != $route_violations} {
    fail "5_route_drc.rpt lists $drc_entries violations, 5_2_route.log counts $route_violations"
}
set antenna_counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations} $route_log]
if {[llength $antenna_counts] == 0} {
    fail "no antenna check in 5_2_route.log"
}
set antenna_nets [lindex $antenna_counts end]

# Check the free-running clock in the routed netlist
puts "flow bench: reading $results/6_final.v"
if {[catch {clock_check::run $results/6_final.v $kit_lef} clock]} {
    fail $clock
}
foreach problem [dict get $clock problems] {
    puts stderr "flow bench: $problem"
}
if {![dict get $clock ok]} {
    fail "the free-running clock drives more than the synchroniser and the clock gate"
}
set largest [dict get $clock largest]
set largest_strength [expr {$largest eq "none" ? 0 : [clock_check::buffer_strength $largest]}]

# Count the placed cells and the die
set cell_count [llength [clock_check::read_cells $results/6_final.v]]
set def_text [read_text $results/6_final.def]
if {![regexp -line {^UNITS DISTANCE MICRONS (\d+)} $def_text -> dbu]
    || ![regexp -line {^DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $def_text -> x0 y0 x1 y1]} {
    fail "no units or die area in 6_final.def"
}
set die_area [expr {($x1 - $x0) * ($y1 - $y0) / double($dbu * $dbu)}]

# Read the flow's run time
set time_text [read_text $root/build/flow/flow_time.txt]
if {![regexp -line {^flow_seconds = (\d+)$} $time_text -> flow_seconds]} {
    fail "no run time in build/flow/flow_time.txt"
}

# Print the figures
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "route_violations = $route_violations"
puts "antenna_nets = $antenna_nets"
puts "slew_violations = $count(slew)"
puts "capacitance_violations = $count(capacitance)"
puts "fanout_violations = $count(fanout)"
puts "clk_loads = [llength [dict get $clock loads]]"
puts "clk_buffers = [llength [dict get $clock buffers]]"
puts "clk_largest_buffer_drive = $largest_strength"
puts "cell_count = $cell_count"
puts "die_area_um2 = [format %.1f $die_area]"
puts "flow_seconds = $flow_seconds"
