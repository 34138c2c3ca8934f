#!/usr/bin/env tclsh
# Detector loop stability

proc fail {message} {
    puts stderr "stability: $message"
    exit 1
}

proc note {message} {
    puts "stability: $message"
    flush stdout
}

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
}
set folder $::env(SIGNOFF_DIR)
set deck [file join [file dirname [file normalize [info script]]] stability.sp]

# read the cells, one card a line
set handle [open $::env(SIGNOFF_NETLIST)]
set text [read $handle]
close $handle
set netlist [string map [list "\n+" " "] [string map [list "\r" ""] $text]]
set cards [split $netlist "\n"]

# find the detector
set first -1
set last -1
set index 0
foreach card $cards {
    set words [regexp -all -inline {\S+} [string tolower $card]]
    if {$first < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq "detector"} {
        set first $index
    } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
        set last $index
        break
    }
    incr index
}
if {$first < 0 || $last < 0} {
    fail "no subcircuit detector in $::env(SIGNOFF_NETLIST)"
}
set ports [lrange [regexp -all -inline {\S+} [string tolower [lindex $cards $first]]] 2 end]
if {$ports ne {vdd vss u0 vinp vinn hi lo}} {
    fail "detector has ports {$ports}, not {vdd vss u0 vinp vinn hi lo}"
}
set body [lrange $cards [expr {$first + 1}] [expr {$last - 1}]]

# list the nets and the transistors
set nets [dict create]
set body_cards {}
set transistors {}
foreach card $body {
    set words [regexp -all -inline {\S+} [string tolower $card]]
    if {$words eq "" || [string index $words 0] in {* $ ;}} {
        continue
    }
    lappend body_cards $words
    if {[string index $words 0] in {x m} && [llength $words] > 5
            && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        lappend transistors [llength $body_cards]
    }
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            dict set nets $word 1
        }
    }
}
# find each net of the breaks, or its one flattened name (x1/n becomes x1_n)
set names [dict create]
foreach net {gf s0 zp zn xp xn cp cn} {
    if {[dict exists $nets $net]} {
        dict set names $net $net
        continue
    }
    set matches [lsearch -all -inline -glob [dict keys $nets] *_$net]
    if {[llength $matches] != 1} {
        fail "net $net is missing from the detector (flattened names found: [llength $matches])"
    }
    dict set names $net [lindex $matches 0]
    note "net $net taken as [lindex $matches 0]"
}
foreach net {gf_gate zp_gates zn_gates} {
    if {[dict exists $nets $net]} {
        fail "net $net already exists in the detector"
    }
}

# move the gates of the chosen transistors onto a new net
# Each break is found by its nets, not by device names, so that it also
# holds on the flat extracted netlist.
proc cut {gate ends loop} {
    upvar body_cards body_cards transistors transistors names names
    set gate [dict get $names $gate]
    set moved {}
    foreach end $ends {
        set end [dict get $names $end]
        set found 0
        foreach position $transistors {
            set words [lindex $body_cards [expr {$position - 1}]]
            lassign [lrange $words 1 3] drain control source
            if {$control ne $gate || ($drain ne $end && $source ne $end)} {
                continue
            }
            lset body_cards [expr {$position - 1}] 2 $loop
            lappend moved [lindex $words 0]
            incr found
        }
        if {$found == 0} {
            fail "no transistor gated by $gate with a drain or source on $end"
        }
    }
    note "gates of [join $moved {, }] moved from $gate to $loop"
}
cut gf {s0} gf_gate
cut zp {xp cp} zp_gates
cut zn {xn cn} zn_gates

# write the opened detector after every cell
set handle [open [file join $folder detector_loops.spice] w]
puts $handle [string trimright $text]
puts $handle ""
puts $handle "* detector with its loops opened"
puts $handle ".subckt detector_loops $ports [dict get $names gf] gf_gate [dict get $names zp] zp_gates\
    [dict get $names zn] zn_gates [dict get $names xp] [dict get $names xn] [dict get $names s0]"
foreach words $body_cards {
    puts $handle [join $words " "]
}
puts $handle ".ends detector_loops"
close $handle

# estimate X's well and wiring on a schematic only
# An extracted detector carries capacitor cards of its own, and its X and well
# capacitance is then already in the netlist.
set extracted 0
foreach words $body_cards {
    if {[string match {c*} [string tolower [lindex $words 0]]]} {
        set extracted 1
        break
    }
}
set handle [open [file join $folder loads.spice] w]
if {$extracted} {
    note "extracted detector: no estimated load on X"
    puts $handle "* extracted detector: X's well and wiring are in its netlist"
} else {
    note "schematic detector: 100 fF of well and wiring on each X"
    puts $handle "cwellp xp 0 100f"
    puts $handle "cwelln xn 0 100f"
}
close $handle

# copy the deck with the corner's header
set handle [open $deck]
set lines [split [read $handle] "\n"]
close $handle
set position [lsearch -exact $lines ".include header.spice"]
if {$position < 0} {
    fail "$deck has no line .include header.spice"
}
lset lines $position ".include \"$::env(SIGNOFF_HEADER)\""
set handle [open [file join $folder stability.sp] w]
puts -nonewline $handle [join $lines "\n"]
close $handle

# run ngspice
note "running ngspice in $folder"
cd $folder
if {[catch {exec ngspice -b stability.sp >& ngspice.log} message]} {
    fail "ngspice failed ($message); see $folder/ngspice.log"
}
set handle [open ngspice.log]
set log [read $handle]
close $handle
foreach line [split $log "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|not a valid .* line|undefined parameter|unable to open|too (few|many) parameters} $line]} {
        fail "ngspice reported: [string trim $line]; see $folder/ngspice.log"
    }
}
if {![regexp -line {^supply\s+(\S+)} $log -> supply]} {
    fail "the supply was not echoed; see $folder/ngspice.log"
}

# read one table that wrdata wrote, as a list of rows
proc table {name} {
    if {![file exists $name]} {
        fail "$name was not written"
    }
    set handle [open $name]
    set rows [lrange [split [string trim [read $handle]] "\n"] 1 end]
    close $handle
    set table {}
    foreach row $rows {
        lappend table [regexp -all -inline {\S+} $row]
    }
    return $table
}

# read the operating point that print wrote, as a dict of name and value
proc operating_point {name} {
    if {![file exists $name]} {
        fail "$name was not written"
    }
    set handle [open $name]
    set point [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
            dict set point [string tolower $key] $value
        }
    }
    close $handle
    foreach key {u0 s0 hi lo} {
        if {![dict exists $point $key]} {
            fail "$name has no value of $key"
        }
    }
    return $point
}

# check the operating point behind every AC run
# A node outside the rails means a false solution of the poly resistor model.
set cases {0 25 -25}
set loops {bias p n}
set dead {}
foreach vd $cases {
    foreach loop $loops {
        foreach probe {v i} {
            set point [operating_point op_${loop}_${probe}_${vd}.txt]
            foreach key {u0 s0 hi lo} {
                set $key [dict get $point $key]
            }
            if {abs($s0 - $u0) > 0.05 * abs($u0) || $u0 <= 0} {
                lappend dead "s0 at [format %.4f $s0] V against u0 at [format %.4f $u0] V at $vd mV"
            }
            if {$vd <= 0 && $hi > $supply / 2} {
                lappend dead "hi high at $vd mV"
            }
            if {$vd >= 0 && $lo > $supply / 2} {
                lappend dead "lo high at $vd mV"
            }
            dict for {key value} $point {
                if {[string first # $key] < 0 && ($value < -0.2 || $value > $supply + 0.2)} {
                    lappend dead "node $key at [format %.4g $value] V at $vd mV"
                }
            }
        }
    }
}
if {[llength $dead] > 0} {
    foreach line [lsort -unique $dead] {
        note "not in its working state: $line"
    }
    note "no figures, because the detector is not in its working state"
    exit 0
}

# complex arithmetic on {re im}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc csqrt {a} {
    lassign $a re im
    set r [expr {sqrt(hypot($re, $im))}]
    set angle [expr {atan2($im, $re) / 2}]
    list [expr {$r * cos($angle)}] [expr {$r * sin($angle)}]
}
proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# invert a complex matrix, a list of rows, by Gauss-Jordan with pivoting
proc cinverse {matrix} {
    set n [llength $matrix]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {$i == $j ? {1 0} : {0 0}}]
        }
        lappend rows $row
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i $column} {$i < $n} {incr i} {
            if {[cabs [lindex $rows $i $column]] > [cabs [lindex $rows $pivot $column]]} {
                set pivot $i
            }
        }
        if {[cabs [lindex $rows $pivot $column]] == 0} {
            fail "singular matrix in the coupled-loop solution"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        set head [lindex $swap $column]
        set scaled {}
        foreach value $swap {
            lappend scaled [cdiv $value $head]
        }
        lset rows $column $scaled
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $rows $i $column]
            set row {}
            foreach value [lindex $rows $i] pivot_value $scaled {
                lappend row [csub $value [cmul $factor $pivot_value]]
            }
            lset rows $i $row
        }
    }
    set inverse {}
    foreach row $rows {
        lappend inverse [lrange $row $n end]
    }
    return $inverse
}

# multiply two complex matrices
proc cproduct {a b} {
    set product {}
    foreach row $a {
        set out {}
        for {set j 0} {$j < [llength [lindex $b 0]]} {incr j} {
            set sum {0 0}
            foreach value $row other $b {
                set sum [cadd $sum [cmul $value [lindex $other $j]]]
            }
            lappend out $sum
        }
        lappend product $out
    }
    return $product
}

# columns of the AC tables: frequency, then re and im of each vector
set columns {gf 1 gf_gate 3 zp 5 zp_gates 7 zn 9 zn_gates 11 bias 13 p 15 n 17}
set sides {bias {gf gf_gate} p {zp zp_gates} n {zn zn_gates}}
proc value {row name} {
    upvar columns columns
    set column [dict get $columns $name]
    lrange $row $column [expr {$column + 1}]
}

# phase margin of a loop gain given as rows {f T}: the worst over every
# unity-gain crossing, with the phase unwrapped from the lowest frequency
proc margin {where points} {
    set pi [expr {acos(-1)}]
    set curve {}
    set unwrap 0
    set last {}
    foreach point $points {
        lassign $point f t
        set phase [expr {atan2([lindex $t 1], [lindex $t 0]) * 180 / $pi}]
        if {$last ne ""} {
            while {$phase + $unwrap - $last > 180} {set unwrap [expr {$unwrap - 360}]}
            while {$phase + $unwrap - $last < -180} {set unwrap [expr {$unwrap + 360}]}
        }
        set phase [expr {$phase + $unwrap}]
        set last $phase
        lappend curve [list $f [cabs $t] $phase]
    }
    lassign [lindex $curve 0] f0 g0 p0
    if {$g0 <= 1} {
        fail "$where has a loop gain of [format %.3g $g0] at [format %.3g $f0] Hz"
    }
    if {abs($p0) > 120} {
        fail "$where starts at [format %.1f $p0] deg, so its feedback is not negative"
    }
    set worst {}
    for {set k 1} {$k < [llength $curve]} {incr k} {
        lassign [lindex $curve [expr {$k - 1}]] f1 g1 p1
        lassign [lindex $curve $k] f2 g2 p2
        if {($g1 - 1) * ($g2 - 1) > 0 || $g1 == $g2} {
            continue
        }
        set share [expr {log($g1) / (log($g1) - log($g2))}]
        set f [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
        set pm [expr {180 + $p1 + $share * ($p2 - $p1)}]
        if {$worst eq "" || $pm < [lindex $worst 0]} {
            set worst [list $pm $f]
        }
    }
    if {$worst eq ""} {
        fail "$where never crosses unity gain"
    }
    note "$where: margin [format %.2f [lindex $worst 0]] deg at [format %.3f [expr {[lindex $worst 1] / 1e3}]] kHz, [format %.1f [expr {20 * log10($g0)}]] dB at [format %.3g $f0] Hz"
    return $worst
}

# one break: T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -va/vb from the
# voltage run and Ti = ia/ib from the current run
proc single {loop vd} {
    upvar columns columns sides sides
    lassign [dict get $sides $loop] a b
    set voltage [table ac_${loop}_v_${vd}.txt]
    set current [table ac_${loop}_i_${vd}.txt]
    if {[llength $voltage] != [llength $current] || [llength $voltage] < 10} {
        fail "AC tables of $loop at $vd mV are short or unequal"
    }
    set points {}
    foreach rv $voltage ri $current {
        set tv [cdiv [cmul {-1 0} [value $rv $a]] [value $rv $b]]
        set is [value $ri $loop]
        set ti [cdiv $is [csub {1 0} $is]]
        set t [cdiv [csub [cmul $tv $ti] {1 0}] [cadd [cadd $tv $ti] {2 0}]]
        lappend points [list [lindex $rv 0] $t]
    }
    margin "$loop alone at $vd mV" $points
}

# Both halves opened at once: the four runs at the Z breaks give the
# admittances of the circuit seen from the breaks (Y = I V^-1, nodes in the
# order zp, zn, zp_gates, zn_gates). The loop matrix L = P^-1 A, with
# P = Yaa + Ybb + 2 Yba and A = Yab - Yba, reduces to the single-break loop
# gain for one loop; its two eigenvalues are the loop gains of the coupled
# halves (common and differential mode when the halves are alike).
proc coupled {vd} {
    upvar columns columns
    set runs {}
    foreach loop {p n} {
        foreach probe {v i} {
            lappend runs [list $loop $probe [table ac_${loop}_${probe}_${vd}.txt]]
        }
    }
    set count [llength [lindex $runs 0 2]]
    set loci {}
    for {set k 0} {$k < $count} {incr k} {
        set f [lindex $runs 0 2 $k 0]
        set voltages {}
        set currents {}
        foreach run $runs {
            lassign $run loop probe rows
            set row [lindex $rows $k]
            set injected_p [expr {$loop eq "p" && $probe eq "i" ? {1 0} : {0 0}}]
            set injected_n [expr {$loop eq "n" && $probe eq "i" ? {1 0} : {0 0}}]
            lappend voltages [list [value $row zp] [value $row zn] [value $row zp_gates] [value $row zn_gates]]
            lappend currents [list [value $row p] [value $row n] \
                [csub $injected_p [value $row p]] [csub $injected_n [value $row n]]]
        }

        # runs are columns
        set v {}
        set i {}
        for {set r 0} {$r < 4} {incr r} {
            set vrow {}
            set irow {}
            foreach column $voltages current $currents {
                lappend vrow [lindex $column $r]
                lappend irow [lindex $current $r]
            }
            lappend v $vrow
            lappend i $irow
        }
        set y [cproduct $i [cinverse $v]]
        set p {}
        set a {}
        foreach r {0 1} {
            set prow {}
            set arow {}
            foreach c {0 1} {
                set yaa [lindex $y $r $c]
                set yab [lindex $y $r [expr {$c + 2}]]
                set yba [lindex $y [expr {$r + 2}] $c]
                set ybb [lindex $y [expr {$r + 2}] [expr {$c + 2}]]
                lappend prow [cadd [cadd $yaa $ybb] [cmul {2 0} $yba]]
                lappend arow [csub $yab $yba]
            }
            lappend p $prow
            lappend a $arow
        }
        set l [cproduct [cinverse $p] $a]

        # eigenvalues, each kept on its own locus
        set half [cmul {0.5 0} [cadd [lindex $l 0 0] [lindex $l 1 1]]]
        set determinant [csub [cmul [lindex $l 0 0] [lindex $l 1 1]] [cmul [lindex $l 0 1] [lindex $l 1 0]]]
        set root [csqrt [csub [cmul $half $half] $determinant]]
        set one [cadd $half $root]
        set two [csub $half $root]
        if {$loci ne ""} {
            lassign [lindex $loci end] - last_one last_two
            if {[cabs [csub $one $last_one]] + [cabs [csub $two $last_two]] >
                [cabs [csub $one $last_two]] + [cabs [csub $two $last_one]]} {
                lassign [list $two $one] one two
            }
        }
        lappend loci [list $f $one $two]
    }
    set results {}
    foreach index {1 2} {
        set points {}
        foreach locus $loci {
            lappend points [list [lindex $locus 0] [lindex $locus $index]]
        }
        lappend results [margin "coupled halves, locus $index at $vd mV" $points]
    }
    return $results
}

# measure every loop at every input
set worst [dict create]
proc keep {kind result} {
    upvar worst worst
    if {![dict exists $worst $kind] || [lindex $result 0] < [lindex [dict get $worst $kind] 0]} {
        dict set worst $kind $result
    }
}
foreach vd $cases {
    keep bias [single bias $vd]
    keep half [single p $vd]
    keep half [single n $vd]
    foreach result [coupled $vd] {
        keep coupled $result
    }
}

# report each loop, the follower as the worst of its views
keep fvf [dict get $worst half]
keep fvf [dict get $worst coupled]
puts [format "fvf_half_pm_deg = %.3f" [lindex [dict get $worst half] 0]]
puts [format "fvf_coupled_pm_deg = %.3f" [lindex [dict get $worst coupled] 0]]
foreach kind {bias fvf} {
    lassign [dict get $worst $kind] pm f
    puts [format "%s_pm_deg = %.3f" $kind $pm]
    puts [format "%s_ugf_khz = %.4f" $kind [expr {$f / 1e3}]]
}
