# ENOB and DNL of a code record

set code_count 1024
set full_scale_amplitude [expr {$code_count / 2.0}]
# Fewest conversions a code, on average, that a histogram is judged from
set minimum_hits 8

proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh measure.tcl enob CODES_FILE BINS ?OUTPUT_FOLDER?"
    puts stderr "       tclsh measure.tcl dnl CODES_FILE ?OUTPUT_FOLDER?"
    exit 2
}

# Read one decimal code a line
proc read_codes {path} {
    global code_count
    if {![file isfile $path]} {
        fail "no codes file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set codes {}
    set number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr number
        set line [string trim $line]
        if {![regexp {^[0-9]+$} $line]} {
            fail "$path line $number is not a code: '$line'"
        }
        scan $line %d code
        if {$code >= $code_count} {
            fail "$path line $number: code $code outside 0 to [expr {$code_count - 1}]"
        }
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        fail "$path holds no codes"
    }
    return $codes
}

# Transform a real record in place (radix 2, decimation in time)
proc fft {values} {
    set size [llength $values]
    set real $values
    set imaginary [lrepeat $size 0.0]

    # Reorder by bit reversal
    set j 0
    for {set i 0} {$i < $size - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
        }
        set bit [expr {$size >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # Combine butterflies
    set pi [expr {acos(-1.0)}]
    for {set length 2} {$length <= $size} {set length [expr {$length * 2}]} {
        set half [expr {$length / 2}]
        set angle [expr {-2.0 * $pi / $length}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set start $k} {$start < $size} {incr start $length} {
                set other [expr {$start + $half}]
                set ar [lindex $real $start]
                set ai [lindex $imaginary $start]
                set br [lindex $real $other]
                set bi [lindex $imaginary $other]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset real $start [expr {$ar + $tr}]
                lset imaginary $start [expr {$ai + $ti}]
                lset real $other [expr {$ar - $tr}]
                lset imaginary $other [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

proc enob {path bins folder} {
    global full_scale_amplitude
    set codes [read_codes $path]
    set size [llength $codes]
    puts "measure: $size codes from $path, signal in bin $bins"

    # Check the record
    if {$size < 16 || ($size & ($size - 1)) != 0} {
        fail "$size codes is not a power of two of at least 16"
    }
    if {![string is integer -strict $bins] || $bins < 1 || 2 * $bins >= $size} {
        fail "signal bin '$bins' outside 1 to [expr {$size / 2 - 1}]"
    }

    # Power of each bin, one-sided
    lassign [fft $codes] real imaginary
    set half [expr {$size / 2}]
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        set value [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / double($size) ** 2}]
        if {$k != 0 && $k != $half} {
            set value [expr {2.0 * $value}]
        }
        lappend power $value
    }

    # Split signal from everything else except DC
    set signal [lindex $power $bins]
    set rest 0.0
    set largest 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k != $bins} {
            set rest [expr {$rest + [lindex $power $k]}]
        }
        if {$largest == 0 || [lindex $power $k] > [lindex $power $largest]} {
            set largest $k
        }
    }
    if {$signal <= 0.0} {
        fail "no power in bin $bins"
    }
    if {$largest != $bins} {
        fail "bin $largest carries more power than the signal bin $bins"
    }
    if {$rest <= 0.0} {
        fail "no power outside bin $bins, so the record cannot be a converted sine"
    }

    # SINAD and ENOB
    set sinad [expr {10.0 * log10($signal / $rest)}]
    set enob [expr {($sinad - 1.76) / 6.02}]
    set full_scale_power [expr {$full_scale_amplitude ** 2 / 2.0}]
    set signal_dbfs [expr {10.0 * log10($signal / $full_scale_power)}]

    # Write the spectrum
    if {$folder ne ""} {
        file mkdir $folder
        set channel [open [file join $folder spectrum.txt] w]
        puts $channel "# bin dbfs, from $path; bins without power read -300"
        for {set k 0} {$k <= $half} {incr k} {
            set value [lindex $power $k]
            set dbfs [expr {$value > 0.0 ? 10.0 * log10($value / $full_scale_power) : -300.0}]
            puts $channel [format "%d %.3f" $k $dbfs]
        }
        close $channel
        puts "measure: spectrum written to [file join $folder spectrum.txt]"
    }

    puts [format "signal_dbfs = %.3f" $signal_dbfs]
    puts [format "sinad_db = %.3f" $sinad]
    puts [format "enob_bits = %.4f" $enob]
}

proc dnl {path folder} {
    global code_count minimum_hits
    set codes [read_codes $path]
    puts "measure: [llength $codes] codes from $path"

    # Histogram
    set counts [lrepeat $code_count 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    set last [expr {$code_count - 2}]
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        fail "the record does not reach both code 0 and code [expr {$code_count - 1}], so the end codes cannot be judged"
    }
    set inner 0
    for {set code 1} {$code <= $last} {incr code} {
        incr inner [lindex $counts $code]
    }
    set mean [expr {double($inner) / $last}]
    if {$mean < $minimum_hits} {
        fail [format "%.2f hits a code on average, fewer than %d" $mean $minimum_hits]
    }

    # DNL of each inner code, INL at its upper edge
    set worst_dnl 0.0
    set worst_inl 0.0
    set missing 0
    set inl 0.0
    set rows {}
    for {set code 1} {$code <= $last} {incr code} {
        set count [lindex $counts $code]
        set value [expr {$count / $mean - 1.0}]
        set inl [expr {$inl + $value}]
        if {$count == 0} {
            incr missing
        }
        if {abs($value) > $worst_dnl} {
            set worst_dnl [expr {abs($value)}]
        }
        if {abs($inl) > $worst_inl} {
            set worst_inl [expr {abs($inl)}]
        }
        lappend rows [format "%d %.4f %.4f" $code $value $inl]
    }

    # Write DNL and INL
    if {$folder ne ""} {
        file mkdir $folder
        set channel [open [file join $folder dnl.txt] w]
        puts $channel "# code dnl_lsb inl_lsb, from $path; INL at each code's upper edge"
        puts $channel [join $rows "\n"]
        close $channel
        puts "measure: DNL and INL written to [file join $folder dnl.txt]"
    }

    puts [format "mean_hits = %.2f" $mean]
    puts "missing_codes = $missing"
    puts [format "dnl_lsb = %.4f" $worst_dnl]
    puts [format "inl_lsb = %.4f" $worst_inl]
}

set command [lindex $argv 0]
if {$command eq "enob" && ([llength $argv] == 3 || [llength $argv] == 4)} {
    enob [lindex $argv 1] [lindex $argv 2] [lindex $argv 3]
} elseif {$command eq "dnl" && ([llength $argv] == 2 || [llength $argv] == 3)} {
    dnl [lindex $argv 1] [lindex $argv 2]
} else {
    usage
}
