#!/usr/bin/env tclsh
# Gate netlist to SPICE

if {[llength $argv] != 3} {
    puts stderr "usage: gates2spice.tcl NETLIST.v KIT.spice OUT.spice"
    exit 2
}
lassign $argv netlist_file kit_file out_file

set subckt sar_ctrl_gates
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

# Read the kit's port order
puts "gates2spice: reading kit cells from $kit_file"
set kit_text [string map [list "\n+" " "] [read_text $kit_file]]
foreach line [split $kit_text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set kit_ports($name) [regexp -all -inline {\S+} $ports]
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
foreach {whole type instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
    if {![info exists kit_ports($type)]} {
        fail "$type is not in the kit netlist"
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

# Write the subcircuit
set out [open $out_file w]
puts $out "* SAR controller gates, from [file tail $netlist_file] by gates2spice.tcl"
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
puts $out ".ends $subckt"
close $out

puts "gates2spice: wrote $out_file with [llength $cells] cells, $flops flops and $open_pins open pins"
