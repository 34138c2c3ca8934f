#!/usr/bin/env tclsh
# Model ENOB and DNL from the characterised blocks

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc note {message} {
    puts "model: $message"
    flush stdout
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_common.tcl]
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this through signoff"
}
set folder $::env(SIGNOFF_DIR)

# characterise the blocks and write the model's parameters
set figures [characterise $root $folder]
set params [file join $folder model.params]
write_params $figures $params
foreach name {noise_12 noise_125} label {comparator_noise_cm12_uv comparator_noise_cm125_uv} {
    puts "$label = [expr {1e6 * [lindex [dict get $figures $name] 0 0]}]"
}
puts "comparator_offset_uv = [expr {1e6 * [lindex [dict get $figures comparator_offset] 0 0]}]"
puts "top_plate_parasitic_ff = [expr {1e15 * [lindex [dict get $figures c_top] 0 0]}]"
set ron_values {}
foreach row [dict get $figures ron] {
    lappend ron_values [lindex $row 1]
}
puts "sampler_ron_spread_ohm = [expr {[tcl::mathfunc::max {*}$ron_values] - [tcl::mathfunc::min {*}$ron_values]}]"

# measure one figure with the project's measurement code
proc measure {root arguments names} {
    note "measuring: [lindex $arguments 0]"
    if {[catch {exec tclsh [file join $root model measure.tcl] {*}$arguments} output]} {
        fail "measure.tcl $arguments failed: $output"
    }
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            fail "measure.tcl printed no $name: $output"
        }
        puts "$name = $value"
    }
}

# run a near-Nyquist sine and a slow ramp
set image [build_model $root $folder]
set sine [run_model $image $folder $params sine {+points=1024 +bins=511 +amplitude_dbfs=-0.5}]
measure $root [list enob $sine 511 $folder] {enob_bits sinad_db}
# Sixty-four conversions a code keep the histogram's own spread near 0.1 LSB.
set ramp [run_model $image $folder $params ramp {+hits=64}]
measure $root [list dnl $ramp $folder] {dnl_lsb inl_lsb}
