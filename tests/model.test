# Tests of the macro model

package require tcltest 2.5
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set image [file join $root build model.vvp]
set measure [file join $root model measure.tcl]
set ideal [file join $root tests cases model_ideal.params]
set example [file join $root tests cases model_example.params]
set scratch [file join $root build model_test]

foreach path [list $image $measure $ideal $example] {
    if {![file isfile $path]} {
        puts "model.test: $path is missing (make build/model.vvp builds the image)"
        exit 1
    }
}
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {start pass error} -testdir [file dirname [info script]]

set lsb [expr {2.0 * 1.2 / 1024}]
set levels {0.157 -0.157 0.471 -0.471 0.786 -0.786 1.1 -1.1}

# Cases that may fail without failing the run, each with its reason
set known_misses {}

set failed {}

# Run one case and keep its name if it failed
proc check {name description args} {
    global failed
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list test $name $description {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend failed $name
    }
}

# Run a program, returning its exit status and output
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Run the model in one mode, returning its status, output and codes file
proc run_model {name params mode args} {
    global image scratch
    set codes [file join $scratch $name.txt]
    lassign [run vvp -n $image +params=$params +mode=$mode +codes=$codes {*}$args] status output
    set channel [open [file join $scratch $name.log] w]
    puts $channel $output
    close $channel
    return [list $status $output $codes]
}

proc read_codes {path} {
    set channel [open $path r]
    set codes [split [string trim [read $channel]] "\n"]
    close $channel
    return $codes
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# Copy a parameter file through a list of regsub edits
proc edit_params {source target edits} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "no line matches $pattern"
        }
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# Ideal code of a differential input
proc ideal_code {level} {
    global lsb
    set code [expr {int(floor($level / $lsb)) + 512}]
    return [expr {$code < 0 ? 0 : $code > 1023 ? 1023 : $code}]
}

puts "model.test: ideal converter"

check ideal-levels "The ideal set gives floor(vd/LSB) + 512 at the eight levels" -body {
    lassign [run_model ideal_levels $ideal levels] status output codes
    set expected {}
    foreach level $levels {
        lappend expected [ideal_code $level]
    }
    set read [read_codes $codes]
    puts "  codes $read"
    list $status [expr {$read eq $expected}]
} -result {0 1}

check ideal-sine "The ideal set's ENOB on a coherent sine is within 0.1 bit of quantisation alone" -body {
    lassign [run_model ideal_sine $ideal sine +points=256 +bins=127] status output codes
    lassign [run tclsh $measure enob $codes 127] measure_status result
    set enob [figure $result enob_bits]
    set expected [expr {(6.02 * 10 + 1.76 - 0.5 - 1.76) / 6.02}]
    puts "  enob_bits $enob, quantisation alone [format %.4f $expected]"
    list $status $measure_status [expr {abs($enob - $expected) < 0.1}]
} -result {0 0 1}

check ideal-ramp "The ideal set's ramp histogram is flat" -body {
    lassign [run_model ideal_ramp $ideal ramp +hits=8] status output codes
    lassign [run tclsh $measure dnl $codes] measure_status result
    puts "  dnl_lsb [figure $result dnl_lsb], inl_lsb [figure $result inl_lsb]"
    list $status $measure_status [expr {[figure $result dnl_lsb] < 0.01 && [figure $result inl_lsb] < 0.01}]
} -result {0 0 1}

puts "model.test: single effects on the ideal converter"

check offset-shift "A comparator offset of +10 LSB lowers every level's code by 10" -body {
    set params [edit_params $ideal [file join $scratch offset.params] \
        [list {^comparator_offset .*$} "comparator_offset [expr {10 * $lsb}]"]]
    lassign [run_model offset_levels $params levels] status output codes
    set shifts {}
    foreach level $levels code [read_codes $codes] {
        lappend shifts [expr {$code - [ideal_code $level]}]
    }
    list $status $shifts
} -result {0 {-10 -10 -10 -10 -10 -10 -10 -10}}

# Convert a sine in a bare binary search with Gaussian noise on every decision
# The noise of each decision counts only where the residue is near zero, so a
# SAR does better than the same noise added once at its input.
proc reference_sar {path size bins sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {512.0 * 10 ** (-0.5 / 20.0)}]
    set lines {}
    for {set n 0} {$n < $size} {incr n} {
        set residue [expr {$amplitude * sin(2.0 * $pi * $bins * $n / $size + 0.3 * $seed)}]
        set code 0
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            set noise [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
            set decision [expr {$residue + $noise > 0.0}]
            incr code [expr {$decision << $bit}]
            if {$bit > 0} {
                set step [expr {1 << ($bit - 1)}]
                set residue [expr {$decision ? $residue - $step : $residue + $step}]
            }
        }
        lappend lines $code
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

check comparator-noise "Comparator noise of 1 LSB rms gives the ENOB of a bare SAR with that noise, within 0.1 bit" -body {
    set params [edit_params $ideal [file join $scratch noise.params] \
        [list {^comparator_noise .*$} "comparator_noise $lsb"]]
    lassign [run_model noise_sine $params sine +points=512 +bins=255] status output codes
    lassign [run tclsh $measure enob $codes 255] measure_status result
    set enob [figure $result enob_bits]

    # Average the reference over eight draws
    set total 0.0
    for {set seed 1} {$seed <= 8} {incr seed} {
        set path [file join $scratch reference_$seed.txt]
        reference_sar $path 512 255 1.0 $seed
        lassign [run tclsh $measure enob $path 255] reference_status reference
        set total [expr {$total + [figure $reference enob_bits]}]
    }
    set expected [expr {$total / 8}]
    puts "  enob_bits $enob, reference SAR [format %.4f $expected]"
    list $status $measure_status [expr {abs($enob - $expected) < 0.1}]
} -result {0 0 1}

puts "model.test: example set"

check example-levels "The example set reads each level within the 8 LSB of the static limit" -body {
    lassign [run_model example_levels $example levels] status output codes
    set errors {}
    foreach level $levels code [read_codes $codes] {
        lappend errors [expr {$code - [ideal_code $level]}]
    }
    puts "  errors $errors"
    set worst 0
    foreach error $errors {
        set worst [expr {max($worst, abs($error))}]
    }
    list $status [expr {$worst <= 8}]
} -result {0 1}

check example-seeds "A seed repeats its codes exactly and another seed changes them" -body {
    set runs {}
    foreach {name seed} {seed_a 3 seed_b 3 seed_c 4} {
        lassign [run_model $name $example sine +points=64 +bins=31 +seed=$seed] status output codes
        lappend runs $status [read_codes $codes]
    }
    lassign $runs status_a codes_a status_b codes_b status_c codes_c
    list $status_a $status_b $status_c [expr {$codes_a eq $codes_b}] [expr {$codes_a ne $codes_c}]
} -result {0 0 0 1 1}

puts "model.test: bad parameter files and options"

foreach {name edits} {
    garbled-number {{^vdd 1.8$} {vdd 1.8x}}
    unknown-name {{^trip } {tripp }}
    missing-name {{^hysteresis .*$} {}}
    missing-bit {{^c_bit_n 4 .*$} {}}
    bit-range {{^c_bit_n 4 } {c_bit_n 9 }}
    second-value {{^vref 1.2$} "vref 1.2\nvref 1.2"}
    extra-field {{^ron 1.2 10$} {ron 1.2 10 5}}
    falling-curve {{^ron 1.2 10$} {ron 0.0 12}}
    hysteresis-beyond-trip {{^hysteresis .*$} {hysteresis 0.03}}
} {
    check params-$name "A parameter file with a $name stops the model" -body {
        set params [edit_params $ideal [file join $scratch $name.params] $edits]
        lassign [run_model $name $params levels] status output
        list [expr {$status != 0}] [regexp {eggwake_analog_model: } $output]
    } -result {1 1}
}

check params-missing-file "A missing parameter file stops the model" -body {
    lassign [run_model missing_file [file join $scratch no_such.params] levels] status output
    list [expr {$status != 0}] [regexp {cannot open} $output]
} -result {1 1}

foreach {name arguments} {
    unknown-mode {+mode=staircase}
    bad-seed {+mode=levels +seed=x1}
} {
    check option-$name "The option $arguments stops the testbench" -body {
        lassign [run vvp -n $image +params=$ideal +codes=[file join $scratch option.txt] {*}$arguments] status
        expr {$status != 0}
    } -result 1
}

check option-no-codes "No +codes stops the testbench" -body {
    lassign [run vvp -n $image +params=$ideal +mode=levels] status
    expr {$status != 0}
} -result 1

tcltest::cleanupTests

# Report the listed misses and fail on any other
set unexpected {}
foreach name $failed {
    if {[lsearch -exact $known_misses $name] >= 0} {
        puts "model.test: listed miss $name"
    } else {
        lappend unexpected $name
    }
}
if {[llength $unexpected] > 0} {
    puts "model.test: FAILED [join $unexpected {, }]"
    exit 1
}
puts "model.test: all cases passed or listed"
