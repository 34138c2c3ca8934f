#!/usr/bin/env tclsh
# Trip sensitivity of the detector to each device's mismatch

# usage: tclsh doc/sigma/sensitivity.tcl RUNFOLDER OUTFILE
# RUNFOLDER is a threshold run folder of signoff sim (run.sp and cells.spice),
# whose header sets the corner.
lassign $argv runfolder outfile
if {$runfolder eq "" || $outfile eq ""} {
    puts stderr "usage: sensitivity.tcl RUNFOLDER OUTFILE"
    exit 1
}

# Pelgrom coefficients of the kit's vth0 mismatch, mV um, and of res_xhigh_po, % um
array set pelgrom {
    sky130_fd_pr__nfet_01v8 3.356
    sky130_fd_pr__nfet_01v8_lvt 5.456
    sky130_fd_pr__pfet_01v8 5.856
    sky130_fd_pr__pfet_01v8_lvt 10.89
    sky130_fd_pr__res_xhigh_po_0p35 4.64
}
set shift_mv 2.0
set stretch_pct 2.0

# read the run's header and the cell
set f [open [file join $runfolder run.sp]]
set header {}
foreach line [split [read $f] \n] {
    if {[string match ".include cells.spice" $line]} break
    lappend header $line
}
close $f
set f [open [file join $runfolder cells.spice]]
set cells [split [read $f] \n]
close $f

# ramp deck: trip of the positive half on a 4 V/s ramp
proc write_deck {folder header} {
    set f [open [file join $folder ramp.sp] w]
    puts $f [join $header \n]
    puts $f {.include cells.spice
.option scale=1e-6 noinit method=gear reltol=1e-4 abstol=1e-15 noopiter klu rshunt=1e15
.csparam half={vdd/2}
vsupd vddd 0 {vdd}
vu0 u0s 0 {u0}
ru0 u0s u0 10k
vd vd 0 pwl(0 0 20u 0 21u 0.017 4271u 0.034)
vcm cm 0 0.6
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
rsp sp vinp 10k
rsn sn vinn 10k
xdet vddd 0 u0 vinp vinn hi lo detector
xbufh hi 0 0 vddd vddd hib sky130_fd_sc_hd__buf_1
xbufl lo 0 0 vddd vddd lob sky130_fd_sc_hd__buf_1
.control
save v(vd) v(hi)
tran 1u 4280u 0 5u
meas tran trip find v(vd) when v(hi)=half rise=1
if trip > 0
  let trip_mv = trip * 1e3
  echo "trip_mv = $&trip_mv"
end
.endc
.end}
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
}

proc run_trip {folder lines} {
    set f [open [file join $folder cells.spice] w]
    puts $f [join $lines \n]
    close $f
    set log [exec sh -c "cd $folder && ngspice -b ramp.sp 2>&1"]
    if {![regexp -line {^trip_mv = (\S+)} $log -> trip]} {
        error "no trip in $folder"
    }
    return $trip
}

# find the detector's devices
set devices {}
set inside 0
foreach line $cells {
    if {[string match ".subckt detector *" $line]} { set inside 1; continue }
    if {[string match ".ends detector*" $line]} { set inside 0 }
    if {!$inside || ![regexp {^x} $line]} continue
    foreach model [array names pelgrom] {
        if {[lsearch -exact $line $model] >= 0} { lappend devices [list [lindex $line 0] $model] }
    }
}

set work [file join [file dirname $outfile] work]
file mkdir $work
write_deck $work $header
puts "sensitivity: nominal run"
set nominal [run_trip $work $cells]
set out [open $outfile w]
puts $out "# device model w l sigma_unit sensitivity_mv_per_unit sigma_trip_mv"
set total 0.0
set failed 0
foreach device $devices {
    lassign $device name model
    set edited {}
    set inside 0
    foreach line $cells {
        if {[string match ".subckt detector *" $line]} { set inside 1 }
        if {[string match ".ends detector*" $line]} { set inside 0 }
        if {$inside && [lindex $line 0] eq $name} {
            regexp {w=(\S+)} $line -> w
            regexp {l=(\S+)} $line -> l
            if {[string match *res* $model]} {
                set w 0.35
                set line [regsub {l=\S+} $line "l=[expr {$l * (1 + $stretch_pct / 100.0)}]"]
                set unit $stretch_pct
                set sigma [expr {$pelgrom($model) / sqrt($w * $l)}]
            } else {
                set gate [lindex $line 2]
                set line [lreplace $line 2 2 ${name}_shifted]
                lappend edited "vshift_$name ${name}_shifted $gate dc [expr {$shift_mv / 1000.0}]"
                set unit $shift_mv
                set sigma [expr {$pelgrom($model) / sqrt($w * $l)}]
            }
        }
        lappend edited $line
    }
    puts "sensitivity: $name"
    if {[catch {run_trip $work $edited} trip]} {
        puts "sensitivity: $name gave no trip"
        puts $out [format "%-8s %-32s %6s %6s %7.3f %8s %7s" $name $model $w $l $sigma "no trip" "-"]
        incr failed
        continue
    }
    set per_unit [expr {($trip - $nominal) / $unit}]
    set part [expr {abs($per_unit) * $sigma}]
    set total [expr {$total + $part * $part}]
    puts $out [format "%-8s %-32s %6s %6s %7.3f %8.4f %7.3f" $name $model $w $l $sigma $per_unit $part]
}
puts $out [format "# nominal trip %.3f mV on the 4 V/s ramp, total sigma %.3f mV, %d runs without a trip" $nominal [expr {sqrt($total)}] $failed]
close $out
puts "sensitivity: total sigma [format %.3f [expr {sqrt($total)}]] mV"
