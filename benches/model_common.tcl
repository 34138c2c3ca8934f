# Block characterisation and model runs

# read a file whole
proc read_text {path} {
    if {[catch {open $path r} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# split a netlist into cards, continuation lines joined
proc netlist_cards {text} {
    set text [string map [list "\r" ""] $text]
    return [split [string map [list "\n+" " "] $text] "\n"]
}

# return the cards of one subcircuit, .subckt to .ends
proc subcircuit {cards name} {
    set first -1
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        if {$first < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set first $index
        } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
            return [lrange $cards $first $index]
        }
        incr index
    }
    fail "no subcircuit $name in $::env(SIGNOFF_NETLIST)"
}

# copy the comparator with its integrating nodes dp and dn as ports
proc integrating_comparator {cards} {
    set body [subcircuit $cards comparator]
    set ports [lrange [regexp -all -inline {\S+} [string tolower [lindex $body 0]]] 2 end]
    if {$ports ne {vdd vss inp inn clk outp outn}} {
        fail "comparator has ports {$ports}, not {vdd vss inp inn clk outp outn}"
    }
    foreach node {dp dn} {
        set found 0
        foreach card [lrange $body 1 end-1] {
            if {[lsearch -exact [regexp -all -inline {\S+} [string tolower $card]] $node] > 0} {
                set found 1
            }
        }
        if {!$found} {
            fail "the comparator has no node $node to hold"
        }
    }
    set copy [list ".subckt comparator_integrating vdd vss inp inn clk dp dn"]
    lappend copy {*}[lrange $body 1 end-1] ".ends comparator_integrating"
    return [join $copy "\n"]
}

# read one wire load of the top level, by its capacitor's name
proc top_level_load {root name} {
    set cards [netlist_cards [read_text [file join $root cells eggwake_analog.spice]]]
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        if {[lindex $words 0] eq [string tolower $name]} {
            return [lindex $words 3]
        }
    }
    fail "cells/eggwake_analog.spice has no $name"
}

# run a deck in its folder and fail on any ngspice error in its log
# Each caller adds the log patterns that void its own deck.
proc run_ngspice {folder deck log extra} {
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        fail "ngspice failed ($message); see $folder/$log"
    }
    set text [read_text [file join $folder $log]]
    set pattern {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|undefined parameter|unable to open}
    foreach line [split $text "\n"] {
        if {[regexp -nocase "$pattern|$extra" $line]} {
            fail "ngspice reported: [string trim $line]; see $folder/$log"
        }
    }
    return $text
}

# run the characterisation deck and return its figures as a dict
proc characterise {root folder} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; run this through signoff"
        }
    }
    set cards [netlist_cards [read_text $::env(SIGNOFF_NETLIST)]]
    foreach cell {sampler cdac drivers comparator} {
        subcircuit $cards $cell
    }

    # compose the deck
    set body [split [read_text [file join $root benches model_blocks.sp]] "\n"]
    set wire [top_level_load $root Ctop_p]
    set deck [list [lindex $body 0] \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        [integrating_comparator $cards] \
        "* top level's wire load on each characterised top plate" \
        "cwire_tp tp 0 $wire" \
        "cwire_inj inj_top 0 $wire" \
        "cwire_sample inj_sample 0 [top_level_load $root Csample]" \
        ".include \"[file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\""]
    lappend deck {*}[lrange $body 1 end]
    set handle [open [file join $folder blocks.sp] w]
    puts -nonewline $handle [join $deck "\n"]
    close $handle

    # run ngspice
    note "characterising the blocks in $folder"
    set log [run_ngspice $folder blocks.sp blocks.log \
        {not a valid .* line|too (few|many) parameters|no such vector|measure.*failed}]

    # collect the figures
    set figures [dict create]
    foreach line [split $log "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "param"} {
            continue
        }
        foreach word [lrange $words 2 end] {
            if {![string is double -strict $word]} {
                fail "unparsed figure: $line"
            }
        }
        dict lappend figures [lindex $words 1] [lrange $words 2 end]
    }
    foreach name {vdd vref unit_sigma ron c_bit c_top c_plate driver_ron injection comparator_offset
                  integration_12 integration_125 noise_12 noise_125} {
        if {![dict exists $figures $name]} {
            fail "the characterisation printed no $name; see $folder/blocks.log"
        }
    }
    foreach {name count} {ron 61 c_bit 9 driver_ron 9 injection 13} {
        if {[llength [dict get $figures $name]] != $count} {
            fail "the characterisation printed [llength [dict get $figures $name]] $name lines, not $count"
        }
    }
    return $figures
}

# write the model's parameter file from the figures
# The detector's figures are its design values (trip 0.5*U0*RZ/R0 with the
# cell's 10 and 40 resistor units, release 0.05*IZ*RZ inside it, and the delay
# budgets at ss). No figure of the model bench or the agreement bench depends on
# them, because every level and sine there lies far outside the window.
proc write_params {figures path} {
    set u0 0.2
    if {[info exists ::env(SIGNOFF_U0)]} {
        set u0 $::env(SIGNOFF_U0)
    }
    set temperature 27
    if {[info exists ::env(SIGNOFF_TEMP)]} {
        set temperature $::env(SIGNOFF_TEMP)
    }
    set noise [expr {max([lindex [dict get $figures noise_12] 0 0], [lindex [dict get $figures noise_125] 0 0])}]

    set handle [open $path w]
    puts $handle "# Model parameters, written by benches/model_common.tcl from the block simulations of this run"
    puts $handle "vdd [lindex [dict get $figures vdd] 0 0]"
    puts $handle "vref [lindex [dict get $figures vref] 0 0]"
    puts $handle "temp $temperature"
    foreach row [dict get $figures c_bit] {
        puts $handle "c_bit_p $row"
        puts $handle "c_bit_n $row"
    }
    puts $handle "c_top_p [lindex [dict get $figures c_top] 0 0]"
    puts $handle "c_top_n [lindex [dict get $figures c_top] 0 0]"
    puts $handle "unit_sigma [lindex [dict get $figures unit_sigma] 0 0]"
    foreach row [dict get $figures ron] {
        puts $handle "ron $row"
    }
    foreach row [dict get $figures injection] {
        puts $handle "injection $row"
    }
    foreach row [dict get $figures driver_ron] {
        puts $handle "driver_ron $row"
    }
    puts $handle "comparator_offset [lindex [dict get $figures comparator_offset] 0 0]"
    puts $handle "# .noise estimate at 1.2 V and 1.25 V common mode, the worse taken"
    puts $handle "comparator_noise $noise"
    puts $handle "# detector design values"
    puts $handle "trip [expr {0.5 * $u0 * 10.0 / 40.0}]"
    puts $handle "hysteresis [expr {0.05 * $u0 / 40.0 * 10.0}]"
    puts $handle "detector_tau 15e-6"
    puts $handle "detector_delay 8e-6"
    puts $handle "# sensor source resistance, the largest the pins allow"
    puts $handle "source_r 10e3"
    close $handle
}

# compile the model's testbench with the controller and the kit's cells
proc build_model {root folder} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v] \
        [file join $root rtl sar_ctrl.sv]]
    foreach name {eggwake_analog_model.sv eggwake_macro_model.sv model_tb.sv} {
        set path [file join $root model $name]
        if {![file exists $path]} {
            fail "$path is missing"
        }
        lappend sources $path
    }
    set image [file join $folder model.vvp]
    note "compiling the model"
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s model_tb -o $image {*}$sources \
            >& [file join $folder iverilog.log]} message]} {
        fail "iverilog failed ($message); see $folder/iverilog.log"
    }
    return $image
}

# run the model in one mode and return the codes it wrote
proc run_model {image folder params mode arguments} {
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    set codes [file join $folder codes_$mode.txt]
    set log [file join $folder model_$mode.log]
    note "running the model, mode $mode"
    if {[catch {exec vvp -n $image +params=$params +seed=$seed +mode=$mode +codes=$codes \
            {*}$arguments >& $log} message]} {
        fail "the model failed in mode $mode ($message); see $log"
    }
    if {![file exists $codes]} {
        fail "the model wrote no codes in mode $mode; see $log"
    }
    return $codes
}
