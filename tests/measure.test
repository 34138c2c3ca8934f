# Tests of the ENOB and DNL code

package require tcltest 2.5
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set measure [file join $root model measure.tcl]
set scratch [file join $root build measure_test]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {start pass error} -testdir [file dirname [info script]]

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

# Run measure.tcl, returning its exit status and output
proc run_measure {args} {
    global measure
    set status 0
    if {[catch {exec [info nameofexecutable] $measure {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Read one "name = value" figure, or fail with the output
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    if {[llength $lines] > 0} {
        puts $channel ""
    }
    close $channel
}

# Draw a standard Gaussian (Box-Muller)
proc gaussian {} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    return [expr {$radius * cos(2.0 * acos(-1.0) * rand())}]
}

# Quantise a coherent sine with Gaussian noise of sigma LSB
# Codes are floor(512 + A sin + noise), so the quantisation error is uniform
# over one LSB and only moves DC.
proc write_sine {path size bins amplitude sigma seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set lines {}
    for {set n 0} {$n < $size} {incr n} {
        set value [expr {512.0 + $amplitude * sin(2.0 * $pi * $bins * $n / $size + 0.3) + $sigma * [gaussian]}]
        set code [expr {int(floor($value))}]
        lappend lines [expr {$code < 0 ? 0 : $code > 1023 ? 1023 : $code}]
    }
    write_lines $path $lines
}

# ENOB of a sine of amplitude A LSB in quantisation and Gaussian noise
proc closed_form_enob {amplitude sigma} {
    set sinad [expr {10.0 * log10(($amplitude ** 2 / 2.0) / (1.0 / 12.0 + $sigma ** 2))}]
    return [expr {($sinad - 1.76) / 6.02}]
}

# Write a ramp histogram for given code widths
# widths maps a code to its width in LSB, every other code is 1 LSB wide. The
# ramp takes hits samples an LSB from 4 LSB below the first transition to 4 LSB
# above the last, and widths in multiples of 1/hits give exact counts.
proc write_ramp {path widths hits} {
    set edges {}
    set position 0.0
    for {set code 1} {$code <= 1023} {incr code} {
        lappend edges $position
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 1.0}]
        set position [expr {$position + $width}]
    }
    set top [lindex $edges end]
    set lines {}
    set code 0
    set samples [expr {int(($top + 8.0) * $hits)}]
    for {set j 0} {$j < $samples} {incr j} {
        set x [expr {-4.0 + ($j + 0.5) / $hits}]
        while {$code < 1023 && $x >= [lindex $edges $code]} {
            incr code
        }
        lappend lines $code
    }
    write_lines $path $lines
}

# DNL that a histogram of these widths gives, normalised to codes 1 to 1022
proc expected_dnl {widths} {
    set total 0.0
    for {set code 1} {$code <= 1022} {incr code} {
        set total [expr {$total + ([dict exists $widths $code] ? [dict get $widths $code] : 1.0)}]
    }
    set mean [expr {$total / 1022}]
    set result {}
    set worst 0.0
    set worst_inl 0.0
    set inl 0.0
    for {set code 1} {$code <= 1022} {incr code} {
        set width [expr {[dict exists $widths $code] ? [dict get $widths $code] : 1.0}]
        set value [expr {$width / $mean - 1.0}]
        set inl [expr {$inl + $value}]
        dict set result $code $value
        set worst [expr {max($worst, abs($value))}]
        set worst_inl [expr {max($worst_inl, abs($inl))}]
    }
    return [list $result $worst $worst_inl]
}

proc read_table {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

puts "measure.test: ENOB of synthetic sines"

# Sine amplitude at -0.5 dBFS, in LSB
set amplitude [expr {512.0 * 10 ** (-0.5 / 20.0)}]
set enob_measured {}

foreach {sigma seed} {2.0 11 4.0 12 0.0 13} {
    set path [file join $scratch sine_sigma$sigma.txt]
    write_sine $path 1024 511 $amplitude $sigma $seed
    set expected [closed_form_enob $amplitude $sigma]
    check enob-sigma-$sigma "ENOB of a quantised sine with $sigma LSB rms noise, within 0.1 bit of closed form" -body {
        lassign [run_measure enob $path 511] status output
        set enob [figure $output enob_bits]
        dict set enob_measured $sigma $enob
        puts "  sigma $sigma LSB: enob_bits $enob, closed form [format %.4f $expected]"
        list $status [expr {abs($enob - $expected) < 0.1}]
    } -result {0 1}
}

check enob-doubling "Doubling the noise from 2 to 4 LSB moves ENOB by its closed-form step" -body {
    set step [expr {[dict get $enob_measured 2.0] - [dict get $enob_measured 4.0]}]
    set expected [expr {[closed_form_enob $amplitude 2.0] - [closed_form_enob $amplitude 4.0]}]
    puts "  step [format %.4f $step] bit, closed form [format %.4f $expected] bit"
    expr {abs($step - $expected) < 0.1 && $step > 0.85}
} -result 1

check enob-spectrum "The spectrum file holds every bin up to N/2, the signal near -0.5 dBFS" -body {
    set folder [file join $scratch spectrum]
    lassign [run_measure enob [file join $scratch sine_sigma2.0.txt] 511 $folder] status output
    set rows [read_table [file join $folder spectrum.txt]]
    set signal [lindex [lindex $rows 511] 1]
    list $status [llength $rows] [expr {abs($signal + 0.5) < 0.05}]
} -result {0 513 1}

check enob-other-bin "A sine in another bin than the one asked for fails" -body {
    set path [file join $scratch sine_bin101.txt]
    write_sine $path 1024 101 $amplitude 1.0 14
    lindex [run_measure enob $path 511] 0
} -result 1

check enob-dead "A constant record fails" -body {
    set path [file join $scratch constant.txt]
    write_lines $path [lrepeat 1024 512]
    lindex [run_measure enob $path 511] 0
} -result 1

check enob-length "A record that is not a power of two fails" -body {
    set path [file join $scratch sine_1000.txt]
    write_sine $path 1000 499 $amplitude 1.0 15
    lindex [run_measure enob $path 499] 0
} -result 1

check enob-bin-range "A signal bin at or beyond N/2 fails" -body {
    lindex [run_measure enob [file join $scratch sine_sigma2.0.txt] 512] 0
} -result 1

puts "measure.test: DNL of synthetic ramps"

set hits 64

check dnl-pattern "One code 1.5 LSB wide and one missing code read back per code" -body {
    set widths {300 1.5 700 0.0}
    set path [file join $scratch ramp_pattern.txt]
    set folder [file join $scratch pattern]
    write_ramp $path $widths $hits
    lassign [expected_dnl $widths] expected worst worst_inl
    lassign [run_measure dnl $path $folder] status output
    set largest_error 0.0
    foreach row [read_table [file join $folder dnl.txt]] {
        lassign $row code value
        set largest_error [expr {max($largest_error, abs($value - [dict get $expected $code]))}]
    }
    puts "  dnl_lsb [figure $output dnl_lsb], code 300 reads [format %.4f [dict get $expected 300]] expected"
    list $status [figure $output missing_codes] [expr {$largest_error < 0.01}] \
        [expr {abs([figure $output dnl_lsb] - $worst) < 0.01}] \
        [expr {abs([figure $output inl_lsb] - $worst_inl) < 0.01}]
} -result {0 1 1 1 1}

# Larger DNL of either sign, first or second along the ramp
foreach {name widths} {
    positive-first {200 1.75 800 0.5}
    negative-first {200 0.25 800 1.5}
    positive-second {200 0.5 800 1.75}
    negative-second {200 1.5 800 0.25}
} {
    check dnl-$name "Worst DNL is the larger magnitude, $name" -body {
        set path [file join $scratch ramp_$name.txt]
        write_ramp $path $widths $hits
        lassign [expected_dnl $widths] expected worst
        lassign [run_measure dnl $path] status output
        puts "  $name: dnl_lsb [figure $output dnl_lsb], expected [format %.4f $worst]"
        list $status [expr {abs([figure $output dnl_lsb] - $worst) < 0.01}] [expr {$worst > 0.7}]
    } -result {0 1 1}
}

# Larger INL of either sign, first or second along the ramp
foreach {name widths} {
    inl-positive-first {200 1.75 201 0.25 800 0.5 801 1.5}
    inl-negative-first {200 0.25 201 1.75 800 1.5 801 0.5}
} {
    check dnl-$name "Worst INL is the larger magnitude, $name" -body {
        set path [file join $scratch ramp_$name.txt]
        write_ramp $path $widths $hits
        lassign [expected_dnl $widths] expected worst worst_inl
        lassign [run_measure dnl $path] status output
        puts "  $name: inl_lsb [figure $output inl_lsb], expected [format %.4f $worst_inl]"
        list $status [expr {abs([figure $output inl_lsb] - $worst_inl) < 0.01}] [expr {$worst_inl > 0.7}]
    } -result {0 1 1}
}

check dnl-short "A ramp of 2 hits a code fails" -body {
    set path [file join $scratch ramp_short.txt]
    write_ramp $path {} 2
    lindex [run_measure dnl $path] 0
} -result 1

check dnl-partial "A ramp that stops short of code 1023 fails" -body {
    set path [file join $scratch ramp_partial.txt]
    write_ramp $path {} $hits
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 0 end-1000]
    close $channel
    write_lines $path $lines
    lindex [run_measure dnl $path] 0
} -result 1

check dnl-dead "A record of one code fails" -body {
    lindex [run_measure dnl [file join $scratch constant.txt]] 0
} -result 1

puts "measure.test: bad files"

foreach {name content} {
    garbled {512 513 5l4 515}
    negative {512 -3 514}
    too-large {512 1024 514}
    decimal {512 512.5 514}
} {
    foreach command {enob dnl} {
        check $command-$name "A $name code stops $command" -body {
            set path [file join $scratch bad_$name.txt]
            write_lines $path $content
            set arguments [expr {$command eq "enob" ? [list $path 1] : [list $path]}]
            lindex [run_measure $command {*}$arguments] 0
        } -result 1
    }
}

foreach command {enob dnl} {
    check $command-missing "A missing file stops $command" -body {
        set arguments [list [file join $scratch no_such_file.txt]]
        if {$command eq "enob"} {
            lappend arguments 511
        }
        lindex [run_measure $command {*}$arguments] 0
    } -result 1

    check $command-empty "An empty file stops $command" -body {
        set path [file join $scratch empty.txt]
        write_lines $path {}
        set arguments [expr {$command eq "enob" ? [list $path 511] : [list $path]}]
        lindex [run_measure $command {*}$arguments] 0
    } -result 1
}

check usage "An unknown command stops with a usage message" -body {
    expr {[lindex [run_measure spectrum x] 0] != 0}
} -result 1

tcltest::cleanupTests

# Report the listed misses and fail on any other
set unexpected {}
foreach name $failed {
    if {[lsearch -exact $known_misses $name] >= 0} {
        puts "measure.test: listed miss $name"
    } else {
        lappend unexpected $name
    }
}
if {[llength $unexpected] > 0} {
    puts "measure.test: FAILED [join $unexpected {, }]"
    exit 1
}
puts "measure.test: all cases passed or listed"
