#!/usr/bin/env tclsh
# Free-running clock check

# Set the allowed loads of clk
# Every cell on clk draws current in sleep, so only the two synchroniser flops
# and the clock gate may hang on it, behind buffers no larger than clkbuf_1.
namespace eval clock_check {
    variable small_buffers {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__buf_1}
    variable sinks {
        flag_meta {^sky130_fd_sc_hd__df} CLK
        flag_sync {^sky130_fd_sc_hd__df} CLK
        clock_gate {^sky130_fd_sc_hd__dlclkp_} CLK
    }
}

proc clock_check::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the output pins of every cell from the kit LEF
proc clock_check::read_outputs {lef_file} {
    set outputs [dict create]
    set macro ""
    set pin ""
    foreach line [split [read_text $lef_file] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            set pin ""
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*DIRECTION\s+OUTPUT} $line]} {
            dict lappend outputs $macro $pin
        }
    }
    if {[dict size $outputs] == 0} {
        error "no output pins in $lef_file"
    }
    return $outputs
}

# Read the cells of a flat gate netlist: type, instance and pin-to-net pairs
proc clock_check::read_cells {netlist_file} {
    set text [read_text $netlist_file]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text

    # Refuse what the walk below cannot follow
    # An assign can alias clk, and a cell of another library would be passed
    # over, so either could hide a load on the free-running clock.
    if {[regexp {(^|\n)\s*assign\s} $text]} {
        error "$netlist_file holds an assign, which the clock check cannot follow"
    }
    foreach {whole type} [regexp -all -inline {(?:^|;|\n)\s*([A-Za-z_\\][^\s(]*)\s+[^\s(;]+\s*\(} $text] {
        if {$type ni {module input output inout wire reg} && ![string match sky130_fd_sc_hd__* $type]} {
            error "$netlist_file instantiates $type, which is not a sky130_fd_sc_hd cell"
        }
    }

    set cells {}
    foreach {whole type instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set pins [dict create]
        foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set pins $pin [string trimleft $net \\]
        }
        lappend cells [list $type [string trimleft $instance \\] $pins]
    }
    if {[llength $cells] == 0} {
        error "no kit cells in $netlist_file"
    }
    return $cells
}

# Walk the clk net through buffers and judge every load
# Returns a dict: ok, loads (instance type pin), buffers, largest, problems.
proc clock_check::run {netlist_file lef_file {port clk}} {
    variable small_buffers
    variable sinks
    set outputs [read_outputs $lef_file]
    set cells [read_cells $netlist_file]

    set problems {}
    set loads {}
    set buffers {}
    set nets [list $port]
    set seen [dict create $port 1]
    while {[llength $nets] > 0} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        foreach cell $cells {
            lassign $cell type instance pins
            set cell_outputs [expr {[dict exists $outputs $type] ? [dict get $outputs $type] : {}}]
            dict for {pin pin_net} $pins {
                if {$pin_net ne $net || $pin in $cell_outputs} {
                    continue
                }
                lappend loads [list $instance $type $pin]
                if {[regexp {^sky130_fd_sc_hd__(clk)?buf_\d+$} $type]} {
                    lappend buffers $type
                    if {$type ni $small_buffers} {
                        lappend problems "buffer $instance ($type) on net $net is larger than clkbuf_1"
                    }
                    foreach out_pin $cell_outputs {
                        if {[dict exists $pins $out_pin]} {
                            set next [dict get $pins $out_pin]
                            if {![dict exists $seen $next]} {
                                dict set seen $next 1
                                lappend nets $next
                            }
                        }
                    }
                    continue
                }
                set matched 0
                foreach {prefix pattern sink_pin} $sinks {
                    if {[string match "${prefix}*" $instance] && [regexp $pattern $type] && $pin eq $sink_pin} {
                        set matched 1
                        set found($prefix) [expr {[info exists found($prefix)] ? $found($prefix) + 1 : 1}]
                    }
                }
                if {!$matched} {
                    lappend problems "$instance ($type) pin $pin is driven by the free-running clock (net $net)"
                }
            }
        }
    }

    # Check that each allowed sink is there exactly once
    foreach {prefix pattern sink_pin} $sinks {
        set count [expr {[info exists found($prefix)] ? $found($prefix) : 0}]
        if {$count != 1} {
            lappend problems "$count loads named $prefix on the free-running clock, expected 1"
        }
    }

    set largest none
    foreach type $buffers {
        if {$largest eq "none" || [buffer_strength $type] > [buffer_strength $largest]} {
            set largest $type
        }
    }
    return [dict create ok [expr {[llength $problems] == 0}] loads $loads \
        buffers $buffers largest $largest problems $problems]
}

proc clock_check::buffer_strength {type} {
    regexp {_(\d+)$} $type -> strength
    return $strength
}

# Run from the command line: clock_check.tcl NETLIST.v KIT.lef
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: clock_check.tcl NETLIST.v KIT.lef"
        exit 2
    }
    lassign $argv netlist_file lef_file
    puts "clock_check: reading $netlist_file"
    if {[catch {clock_check::run $netlist_file $lef_file} result]} {
        puts stderr "clock_check: $result"
        exit 1
    }
    foreach load [dict get $result loads] {
        puts "clock_check: clk drives [join $load { }]"
    }
    foreach problem [dict get $result problems] {
        puts stderr "clock_check: $problem"
    }
    if {![dict get $result ok]} {
        puts stderr "clock_check: FAIL"
        exit 1
    }
    puts "clock_check: pass, [llength [dict get $result loads]] loads, largest buffer [dict get $result largest]"
}
