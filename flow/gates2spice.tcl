#!/usr/bin/env tclsh
# Gate netlist to SPICE

set usage "usage: gates2spice.tcl ?-subckt NAME? ?-spef FILE.spef? NETLIST.v KIT.spice OUT.spice"
set subckt sar_ctrl_gates
set spef_file ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -subckt { set subckt $value }
        -spef { set spef_file $value }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {$value eq ""} {
        puts stderr $usage
        exit 2
    }
}
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv netlist_file kit_file out_file

set port_order {
    vdd vss clk rst_n hi lo cmp quiet_exp0 quiet_exp1 quiet_exp2 quiet_exp3
    sample cmp_clk dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
    dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
    code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid awake
}
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

proc fail {message} {
    puts stderr "gates2spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Map a Verilog net to a SPICE node: dp[3] and \cycle[3] become dp3 and cycle3
proc node_name {net} {
    set net [string trim $net]
    switch -regexp -- $net {
        {^1'[bh]0$} { return vss }
        {^1'[bh]1$} { return vdd }
        {^1'[bh][xz]$} { fail "undriven constant $net" }
    }
    set net [string trimleft $net \\]
    regsub -all {\[(\d+)\]} $net {\1} net
    regsub -all {[^A-Za-z0-9_]} $net _ net
    return $net
}

# Read the kit's port order, and which cells hold devices
puts "gates2spice: reading kit cells from $kit_file"
set kit_text [string map [list "\n+" " "] [read_text $kit_file]]
set kit_cell ""
foreach line [split $kit_text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set kit_ports($name) [regexp -all -inline {\S+} $ports]
        set kit_devices($name) 0
        set kit_cell $name
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set kit_cell ""
    } elseif {$kit_cell ne "" && [regexp -nocase {^[mxrcd]} $line]} {
        incr kit_devices($kit_cell)
    }
}
puts "gates2spice: [array size kit_ports] kit cells"

# Read the gate netlist
puts "gates2spice: reading $netlist_file"
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
if {[regexp {\massign\M} $text]} {
    fail "$netlist_file holds assign statements; write it after splitnets and opt_clean -purge"
}

set cells {}
set flops 0
set empty_cells 0
foreach {whole type instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
    if {![info exists kit_ports($type)]} {
        fail "$type is not in the kit netlist"
    }

    # Leave out tap and fill cells, which hold no devices
    if {$kit_devices($type) == 0} {
        incr empty_cells
        continue
    }
    set pins [dict create]
    foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
        dict set pins $pin [node_name $net]
    }
    lappend cells [list $type [node_name $instance] $pins]
    if {[regexp {__(df|sdf|edf)} $type]} {
        incr flops
    }
}
if {[llength $cells] == 0} {
    fail "no kit cell instances in $netlist_file"
}

# Check that every port of the subcircuit is a net of the netlist
set used [dict create]
foreach cell $cells {
    foreach net [dict values [lindex $cell 2]] {
        dict set used $net 1
    }
}
foreach port [lrange $port_order 2 end] {
    if {![dict exists $used $port]} {
        fail "port $port is not connected to any cell"
    }
}

# Read each net's total wire capacitance
# SPEF escapes brackets and other characters with a backslash.
set wire_caps {}
if {$spef_file ne ""} {
    puts "gates2spice: reading $spef_file"
    set spef_text [read_text $spef_file]
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $spef_text -> cap_scale cap_unit]} {
        fail "$spef_file has no *C_UNIT line"
    }
    switch -- [string toupper $cap_unit] {
        PF { set to_ff [expr {$cap_scale * 1e3}] }
        FF { set to_ff $cap_scale }
        default { fail "unknown capacitance unit $cap_unit in $spef_file" }
    }
    set name_map [dict create]
    foreach {match index name} [regexp -all -line -inline {^\*(\d+)\s+(\S+)\s*$} $spef_text] {
        dict set name_map $index $name
    }
    foreach {match net total} [regexp -all -line -inline {^\*D_NET\s+(\S+)\s+(\S+)} $spef_text] {
        if {[regexp {^\*(\d+)$} $net -> index]} {
            if {![dict exists $name_map $index]} {
                fail "net $net of $spef_file is not in its name map"
            }
            set net [dict get $name_map $index]
        }
        set node [node_name [string map {\\ {}} $net]]
        if {![dict exists $used $node]} {
            fail "SPEF net $net is not a net of $netlist_file"
        }
        if {![string is double -strict $total]} {
            fail "unreadable capacitance $total of net $net in $spef_file"
        }
        lappend wire_caps $node [expr {$total * $to_ff}]
    }
    if {[llength $wire_caps] == 0} {
        fail "no *D_NET entries in $spef_file"
    }
}

# Write the subcircuit
set out [open $out_file w]
if {$spef_file eq ""} {
    puts $out "* SAR controller gates, from [file tail $netlist_file] by gates2spice.tcl"
} else {
    puts $out "* SAR controller as routed by flow/flow.sh, generated by flow/gates2spice.tcl"
    puts $out "* from [file tail $netlist_file] and [file tail $spef_file]"
}
puts $out ""
set header ".subckt $subckt"
set line $header
foreach port $port_order {
    if {[string length "$line $port"] > 100} {
        puts $out $line
        set line "+"
    }
    append line " $port"
}
puts $out $line
set open_pins 0
foreach cell $cells {
    lassign $cell type instance pins
    set nodes {}
    foreach port $kit_ports($type) {
        if {[dict exists $supplies $port]} {
            lappend nodes [dict get $supplies $port]
        } elseif {[dict exists $pins $port]} {
            lappend nodes [dict get $pins $port]
        } else {
            lappend nodes "open[incr open_pins]"
        }
    }
    puts $out "x$instance [join $nodes] $type"
}
if {[llength $wire_caps] > 0} {
    puts $out ""
    puts $out "* estimated wire loads"
    puts $out "* Each net's total wire capacitance from [file tail $spef_file] is lumped to vss."
    set index 0
    foreach {node cap_ff} $wire_caps {
        if {$cap_ff > 0} {
            puts $out [format "Cwire%d %s vss %.4ff" [incr index] $node $cap_ff]
        }
    }
}
puts $out ".ends $subckt"
close $out

puts "gates2spice: wrote $out_file with [llength $cells] cells, $flops flops and $open_pins open pins"
if {$empty_cells > 0} {
    puts "gates2spice: left out $empty_cells cells without devices"
}
if {$spef_file ne ""} {
    puts "gates2spice: [expr {[llength $wire_caps] / 2}] wire capacitances from [file tail $spef_file]"
}
