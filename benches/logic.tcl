#!/usr/bin/env tclsh
# Controller logic bench

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc note {message} {
    puts "logic: $message"
    flush stdout
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set; run this through signoff"
}
set folder $::env(SIGNOFF_DIR)
file mkdir $folder
set root [file dirname [file dirname [file normalize [info script]]]]
set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [file join $kit sky130A libs.ref sky130_fd_sc_hd verilog]

# Check the inputs
set cells [list [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]]
set rtl [file join $root rtl sar_ctrl.sv]
set model [list [file join $root model eggwake_analog_model.sv] [file join $root model eggwake_macro_model.sv]]
set ideal [file join $root tests cases model_ideal.params]
set slow [file join $root tests cases logic_ss_detector.params]
foreach path [list {*}$cells $rtl {*}$model $ideal $slow \
                  [file join $root benches logic_tb.sv] [file join $root benches reset_tb.sv]] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Run a program, echo its lines under a label and return its output
# A line that Icarus prints for a runtime error fails the bench, because vvp
# still exits with 0 after one.
proc run {label log command} {
    note "$label: [join $command { }]"
    set handle [open "|[list {*}$command] 2>@1" r]
    set output ""
    set errors {}
    while {[gets $handle line] >= 0} {
        append output $line "\n"
        puts "\[$label\] $line"
        flush stdout
        if {[regexp {VVP ERROR|^\s*(ERROR|FATAL|Error|Fatal)\M|^\s*error:|: error:|Segmentation|Abort} $line]} {
            lappend errors $line
        }
    }
    set status [catch {close $handle} result]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {$status != 0} {
        fail "$label exited with an error ($result); see $log"
    }
    if {[llength $errors] > 0} {
        fail "$label printed: [lindex $errors 0]; see $log"
    }
    return $output
}

# Take one figure from a run's output
proc figure {label output name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $output]
    if {[llength $values] != 2} {
        fail "$label printed [expr {[llength $values] / 2}] lines '$name = N', expected one"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        fail "$label printed '$name = $value', not a count"
    }
    return $value
}

# Compile both testbenches
set flags [list -g2012 -DFUNCTIONAL -DUNIT_DELAY=]
set logic_image [file join $folder logic_tb.vvp]
set reset_image [file join $folder reset_tb.vvp]
file delete $logic_image $reset_image
run "compile logic_tb" [file join $folder compile_logic.log] \
    [list iverilog {*}$flags -s logic_tb -o $logic_image {*}$cells $rtl {*}$model [file join $root benches logic_tb.sv]]
run "compile reset_tb" [file join $folder compile_reset.log] \
    [list iverilog {*}$flags -s reset_tb -o $reset_image {*}$cells $rtl [file join $root benches reset_tb.sv]]
foreach image [list $logic_image $reset_image] {
    if {![file exists $image]} {
        fail "iverilog wrote no $image"
    }
}

# Run the controller bench on both parameter sets, then the reset test
set failures 0
foreach {suite params} [list ideal $ideal ss_detector $slow] {
    set output [run "logic_tb $suite" [file join $folder logic_$suite.log] \
                    [list vvp -n $logic_image +suite=$suite +params=$params +seed=1]]
    set count [figure "logic_tb $suite" $output failures]
    note "logic_tb $suite: $count failed checks"
    incr failures $count
}
set output [run "reset_tb" [file join $folder reset.log] [list vvp -n $reset_image]]
set unknowns [figure reset_tb $output reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
