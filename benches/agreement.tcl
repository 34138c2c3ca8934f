#!/usr/bin/env tclsh
# Model against transistors at the eight levels

proc fail {message} {
    puts stderr "agreement: $message"
    exit 1
}

proc note {message} {
    puts "agreement: $message"
    flush stdout
}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_common.tcl]
foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
}
set folder $::env(SIGNOFF_DIR)
set cells {detector sampler cdac drivers comparator}

# inline a deck's includes, dropping the cells that the netlist holds
proc inline {path} {
    global root cells
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            set cell [file rootname [file tail $target]]
            if {[file dirname $target] eq [file join $root cells] && $cell in $cells} {
                continue
            }
            lappend lines "* from $name" {*}[inline $target]
            continue
        }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return $lines
}

# characterise the blocks and write the model's parameters
set figures [characterise $root $folder]
set params [file join $folder model.params]
write_params $figures $params

# run the levels deck on transistors
set deck [inline [file join $root benches levels.sp]]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set text [list [lindex $deck 0] \
    ".include \"$::env(SIGNOFF_HEADER)\"" \
    ".include \"$::env(SIGNOFF_NETLIST)\"" \
    ".include \"$kit\""]
lappend text {*}[lrange $deck 1 end]
set handle [open [file join $folder levels.sp] w]
puts -nonewline $handle [join $text "\n"]
close $handle
note "running the levels deck on transistors"
set log [run_ngspice $folder levels.sp levels.log {^check:}]
set transistor_codes {}
foreach line [split $log "\n"] {
    if {[regexp {^level (\d+): code (\S+), ideal (\S+)} $line -> index code ideal]} {
        lappend transistor_codes [expr {int($code)}]
    }
}
if {[llength $transistor_codes] != 8} {
    fail "the levels deck gave [llength $transistor_codes] codes, not 8; see $folder/levels.log"
}

# run the model at the same levels
set image [build_model $root $folder]
set codes_file [run_model $image $folder $params levels {}]
set model_codes {}
foreach line [split [string trim [read_text $codes_file]] "\n"] {
    set line [string trim $line]
    if {![string is integer -strict $line] || $line < 0 || $line > 1023} {
        fail "unparsed model code '$line' in $codes_file"
    }
    lappend model_codes $line
}
if {[llength $model_codes] != 8} {
    fail "the model gave [llength $model_codes] codes, not 8"
}

# compare code by code
set worst 0
foreach level {0.157 -0.157 0.471 -0.471 0.786 -0.786 1.1 -1.1} transistor $transistor_codes model $model_codes {
    set difference [expr {abs($transistor - $model)}]
    note "level $level V: transistors $transistor, model $model"
    set worst [expr {max($worst, $difference)}]
}
puts "error_lsb = $worst"
