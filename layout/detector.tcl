# Wake detector layout

# Run the body under a catch, because Magic exits with status 0 on a script error
if {![info exists detector_guard]} {
  set detector_guard 1
  if {[catch {source [info script]} message]} {
    puts stderr "detector: $message"
    exit 1
  }
  quit -noprompt
}

# Device table, one line a device: name, kit device, total w, l (um), nets.
# MOS nets are d g s b, a resistor's are its two ends, a MIM's top then bottom.
set devices {
  xmf    nfet_01v8       4     4     vp    gf    s0    vss
  xrref  res_xhigh_po_0p35 0.35 2716  vdd   sref
  xpref  pfet_01v8       4     16    vp    vp    sref  vdd
  xpt1   pfet_01v8       0.42  20    tail1 vp    vdd   vdd
  xpt2   pfet_01v8       0.42  20    tail2 vp    tail1 vdd
  xpt3   pfet_01v8       0.42  20    tail3 vp    tail2 vdd
  xpt4   pfet_01v8       0.42  20    tail  vp    tail3 vdd
  xpa    pfet_01v8       4     5     gf    s0    tail  tail
  xpb    pfet_01v8       4     5     db    u0    tail  tail
  xna    nfet_01v8       2     12    gf    db    vss   vss
  xnb    nfet_01v8       2     12    db    db    vss   vss
  xcc    cap_mim_m3_1    20    20    gf    vss
  xrep   pfet_01v8       0.42  8     sen   vp    vdd   vdd
  xlk    nfet_01v8_lvt   1     0.5   sen   vss   vss   vss
  xcsen  cap_mim_m3_1    10    10    sen   vss
  xsu    pfet_01v8       0.42  2     gf    sen   vdd   vdd
  xsui   pfet_01v8       0.42  2     iz    sen   vdd   vdd
  xriz   res_xhigh_po_0p35 0.35 2716  vdd   siz
  xpiz   pfet_01v8       4     16    iz    vp    siz   vdd
  xmcr   nfet_01v8       2     4     iz    vb3   yr    vss
  xmnr   nfet_01v8       20    20    yr    iz    vss   vss
  xrb    res_xhigh_po_0p35 0.35 2716  vdd   sb
  xpcb   pfet_01v8       2     8     vb3   vp    sb    vdd
  xmb1   nfet_01v8       2     4     vb3   vb3   q     vss
  xmb2   nfet_01v8_lvt   40    10    q     q     vss   vss
  xcvp   cap_mim_m3_1    22    22    vdd   vp
  xcvb   cap_mim_m3_1    22    22    vb3   vss
  xrwp   res_xhigh_po_0p35 0.35 543.2 xp    wp
  xm1p   pfet_01v8_lvt   24    20    yp    vinp  xp    wp
  xmskp  nfet_01v8       40    20    yp    iz    vss   vss
  xm3p   nfet_01v8       2     4     zp    vb3   yp    vss
  xrzsp  res_xhigh_po_0p35 0.35 2716  vdd   szp
  xpzp   pfet_01v8       4     16    zp    vp    szp   vdd
  xczp   pfet_01v8       4     1     vss   vp    zp    vdd
  xcyp   pfet_01v8_lvt   1     1     vss   q     yp    vdd
  xrs2p  res_xhigh_po_0p35 0.35 4074  vdd   s2p
  xm2p   pfet_01v8       2     3     xp    zp    s2p   vdd
  xrscp  res_xhigh_po_0p35 0.35 4074  vdd   scp
  xmcp   pfet_01v8       2     3     cp    zp    scp   vdd
  xmccp  nfet_01v8       1     2     cp    vb3   ycp   vss
  xccp   nfet_01v8       1     2     vdd   vb3   cp    vss
  xmscp  nfet_01v8       29    20    ycp   iz    vss   vss
  xmsp   nfet_01v8       1     0.5   ycp   ip    hp    vss
  xmhp   nfet_01v8       2.6   20    hp    iz    gp    vss
  xmgp   nfet_01v8       2.6   20    gp    iz    vss   vss
  xpap   pfet_01v8       0.42  20    pap   vp    pqp   vdd
  xpqp   pfet_01v8       0.42  20    pqp   vp    vdd   vdd
  xnap   nfet_01v8       4     1     nap   iz    vss   vss
  xpip   pfet_01v8       0.42  0.5   ip    cp    pap   vdd
  xnip   nfet_01v8_lvt   0.42  0.5   ip    cp    nap   vss
  xpbp   pfet_01v8       0.5   8     pbp   vp    vdd   vdd
  xnbp   nfet_01v8       4     1     nbp   iz    vss   vss
  xpop   pfet_01v8       1     1     hi    ip    pbp   vdd
  xnop   nfet_01v8       1     1     hi    ip    nbp   vss
  xrwn   res_xhigh_po_0p35 0.35 543.2 xn    wn
  xm1n   pfet_01v8_lvt   24    20    yn    vinn  xn    wn
  xmskn  nfet_01v8       40    20    yn    iz    vss   vss
  xm3n   nfet_01v8       2     4     zn    vb3   yn    vss
  xrzsn  res_xhigh_po_0p35 0.35 2716  vdd   szn
  xpzn   pfet_01v8       4     16    zn    vp    szn   vdd
  xczn   pfet_01v8       4     1     vss   vp    zn    vdd
  xcyn   pfet_01v8_lvt   1     1     vss   q     yn    vdd
  xrs2n  res_xhigh_po_0p35 0.35 4074  vdd   s2n
  xm2n   pfet_01v8       2     3     xn    zn    s2n   vdd
  xrscn  res_xhigh_po_0p35 0.35 4074  vdd   scn
  xmcn   pfet_01v8       2     3     cn    zn    scn   vdd
  xmccn  nfet_01v8       1     2     cn    vb3   ycn   vss
  xccn   nfet_01v8       1     2     vdd   vb3   cn    vss
  xmscn  nfet_01v8       29    20    ycn   iz    vss   vss
  xmsn   nfet_01v8       1     0.5   ycn   in    hn    vss
  xmhn   nfet_01v8       2.6   20    hn    iz    gn    vss
  xmgn   nfet_01v8       2.6   20    gn    iz    vss   vss
  xpan   pfet_01v8       0.42  20    pan   vp    pqn   vdd
  xpqn   pfet_01v8       0.42  20    pqn   vp    vdd   vdd
  xnan   nfet_01v8       4     1     nan   iz    vss   vss
  xpin   pfet_01v8       0.42  0.5   in    cn    pan   vdd
  xnin   nfet_01v8_lvt   0.42  0.5   in    cn    nan   vss
  xpbn   pfet_01v8       0.5   8     pbn   vp    vdd   vdd
  xnbn   nfet_01v8       4     1     nbn   iz    vss   vss
  xpon   pfet_01v8       1     1     lo    in    pbn   vdd
  xnon   nfet_01v8       1     1     lo    in    nbn   vss
}

# R0 and RZ units, one res_xhigh_po_0p35 of w 0.35 each, ends s0 to vss and xp to xn
set unit_l 135.8
set r0_units 40
set rz_units 10

# Serpentines take one finger per unit length. Magic extracts a kit serpentine
# 1.2 um longer than its fingers, plus 0.13 um for each bend, so the fingers are
# drawn that much shorter, on a 10 nm grid (a 5 nm step moves the extracted
# length unevenly).
set end_length 1.2
set bend_length 0.13

# Rows from the bottom up: name and fingers; NAME:a and NAME:b are the halves of NAME.
# Row 0 holds both comparison chains, the negative one the mirror image of the positive.
set rows {
  {xnbp 2 xnap 2 xnop 1 xpop 1 xmsp 1 xnip 1 xpip 1 xccp 1 xmccp 1 xmcp 1 xm3p 1 xczp 1 xm2p 1 xpzp 1
   xmcr 1 xmb1 1
   xpzn 1 xm2n 1 xczn 1 xm3n 1 xmcn 1 xmccn 1 xccn 1 xpin 1 xnin 1 xmsn 1 xpon 1 xnon 1 xnan 2 xnbn 2}
  {xmskn:a 1 xmskp:a 1 xmscn:a 1 xmscp:a 1 xmnr 1 xmscp:b 1 xmscn:b 1 xmskp:b 1 xmskn:b 1}
  {xpqp 1 xpap 1 xcyp 1 xm1p:a 1 xm1n:a 1 xm1n:b 1 xm1p:b 1 xcyn 1 xpan 1 xpqn 1}
  {xpbp 1 xmgp 1 xmhp 1 xpt1 1 xpt2 1 xpt3 1 xpt4 1 xmhn 1 xmgn 1 xpbn 1}
  {xrep 1 xsu 1 xsui 1 xlk 1 xmf 1 xpa 1 xpb 1 xna 1 xnb 1 xmb2 4 xpref 1 xpiz 1 xpcb 1}
}

# Space between the devices of each row (um); the comparison row is packed tighter
set row_gaps {1.3 1.6 1.6 1.6 1.6}

# Devices hung from the top of their row instead of standing on its base. At
# 4 um they are taller than the rest of row 0, and standing they would raise its
# channel and lengthen the stubs of cp and ip. Two 2 um fingers are no way out,
# because the kit's model shifts with finger width: the Z load would no longer
# copy the reference, and the extracted trip rose by 7 mV at tt.
set hanging {xczp xpzp xpzn xczn}

# Devices drawn flipped left to right. The right halves of the mirror row face
# their left halves, which keeps the tracks of ycp and ycn short.
set flipped {xmscp:b xmscn:b xmskp:b xmskn:b
  xccp xmccp xmcp xm3p xpzp
  xnbn xnan xnon xpon xmsn xnin xpin xczn xm2n xcyn xpan xpqn xpbn xmgn xmhn}

# Nets kept short and clear of neighbouring tracks, the most sensitive first
set critical {cp cn ip in zp zn ycp ycn hp hn}

# Comparator outputs, wired just above their own row instead of in the channel.
# A femtofarad on cp or ip costs the flag a few hundred nanoseconds at ss.
set local {cp cn ip in zp zn}

# Trunks of the slow high-impedance nets keep a wider space to their neighbours
set quiet {yp yn ycp ycn hp hn zp zn}

# MIM capacitors, in a row over the resistor block
set caps {xcsen xcc xcvp xcvb}

# Resistor row, left to right: serpentines mirrored about the R0 and RZ units.
# The well resistors sit next to the units, the nearest place to the input pair.
set resistor_row {xrref xrscp xrs2p xrzsp xrwp units xrwn xrzsn xrs2n xrscn xriz xrb}
set snakes [lsearch -all -inline -not $resistor_row units]

set ports {vdd vss u0 vinp vinn hi lo}

# Inner nets that benches probe, labelled so that a patched layout keeps them
set probes {s0 iz sen vp vb3 q xp xn yp yn zp zn cp cn}

# Internal units (5 nm) and spacings
proc um {value} {return [expr {int(round($value * 200.0))}]}
set gap [um 1.6]
set margin [um 1.0]
set track_pitch [um 0.8]
set trunk_pitch [um 0.8]
set quiet_pitch [um 4.0]
set local_clear [um 1.6]

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set scratch [file join $out gen]
file mkdir $scratch

foreach line [split [string trim $devices] \n] {
  set nets [lassign $line name device w l]
  set dev($name) [list $device $w $l]
  set con($name) $nets
}

# Start the cell
puts "detector: generating devices"
addpath $scratch
load detector
snap internal
box values 0 0 0 0

# Paint helpers
proc rect {layer x1 y1 x2 y2} {
  box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
      [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}
proc around {layer x y hx hy} {rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]}

# Cuts are painted last, over finished wires
set cuts {}
proc cut {layer x y h} {lappend ::cuts [list $layer $x $y $h]}

# Via1 landing on metal1 at x y
proc pad1 {x y} {
  around metal1 $x $y 32 32
  around metal2 $x $y 28 32
  cut via1 $x $y 26
}

# Read a generated cell back, in internal units
proc read_mag {path} {
  set f [open $path]
  set scale 2
  set layer ""
  set shapes [dict create]
  while {[gets $f line] >= 0} {
    if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} {
      set scale [expr {2 * $n / $d}]
    } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
    } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
      dict lappend shapes $layer [list [expr {$x1*$scale}] [expr {$y1*$scale}] \
          [expr {$x2*$scale}] [expr {$y2*$scale}]]
    }
  }
  close $f
  return $shapes
}

# Generate a kit device once for each parameter set
proc generate {device params} {
  global generated scratch
  set key "$device $params"
  if {[info exists generated($key)]} {return $generated($key)}
  box values 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$device scratch_instance {*}$params
  set def [instance list celldef scratch_instance]
  select cell scratch_instance
  delete
  load $def
  cd $scratch
  save $def
  cd $::root
  load detector
  set probe [getcell $def child 0 0 parent 0 0]
  select cell $probe
  set bbox [box values]
  delete
  set generated($key) [list $def $bbox [read_mag [file join $scratch $def.mag]]]
  return $generated($key)
}

# Place a generated cell with its lower left corner at x y; return its origin
proc place {name gen x y} {
  lassign $gen def bbox
  set ox [expr {$x - [lindex $bbox 0]}]
  set oy [expr {$y - [lindex $bbox 1]}]
  select cell [getcell $def child 0 0 parent $ox $oy]
  identify $name
  return [list $ox $oy]
}

proc shapes {gen layer} {
  set s [lindex $gen 2]
  if {[dict exists $s $layer]} {return [dict get $s $layer]}
  return {}
}

proc bounds {rects} {
  set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
  foreach r $rects {
    lassign $r a b c d
    set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
    set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
  }
  return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Record a terminal: a via1 landing whose metal2 stub runs to the channel
proc terminal {channel net x y} {
  lappend ::stubs($channel) [list $net $x $y]
}

proc instance_name {name part} {
  if {$part eq ""} {return $name}
  return ${name}_$part
}

# Generated cell of a MOS, or of one half of a split one
proc mos_gen {name part nf} {
  lassign $::dev($name) device w l
  set split [expr {$part eq "" ? 1 : 2}]
  set wf [expr {$w / double($split * $nf)}]
  return [generate $device [list w $wf l $l nf $nf guard 1 topc 1 botc 0 viagl 100 \
      viagt 0 viagr 0 viagb 0 viasrc 100 viadrn 100 viagate 100]]
}

# Draw a MOS and its landings; stubs run up into the channel above the row
proc draw_mos {name part nf x y channel} {
  global dev con flipped
  lassign $dev($name) device w l
  lassign $con($name) nd ng ns nb
  set gen [mos_gen $name $part $nf]
  set inst [instance_name $name $part]
  lassign [place $inst $gen $x $y] ox oy

  # mirror in place; landings then reflect about the middle of the cell
  set axis 0
  set dir 1
  if {$name in $flipped || "$name:$part" in $flipped} {
    select cell $inst
    sideways
    lassign [box values] bx1 by1 bx2 by2
    set axis [expr {$bx1 + $bx2}]
    set dir -1
  }
  set fx [list apply {{axis dir x} {expr {$dir > 0 ? $x : $axis - $x}}} $axis $dir]

  set diffc [expr {[string match p* $device] ? "pdiffc" : "ndiffc"}]
  set tap [expr {[string match p* $device] ? "nsubdiffcont" : "psubdiffcont"}]
  set ring [bounds [concat [shapes $gen $tap] \
      [shapes $gen [string map {cont ""} $tap]]]]

  # source and drain columns, alternating from the generator's left
  set k 0
  foreach r [lsort -real -index 0 [shapes $gen $diffc]] {
    lassign $r x1 y1 x2 y2
    set xc [{*}$fx [expr {$ox + ($x1 + $x2) / 2}]]
    set yt [expr {$oy + $y2 - 32}]
    pad1 $xc $yt
    terminal $channel [lindex [list $ns $nd] [expr {$k % 2}]] $xc $yt
    incr k
  }

  # gates; a short gate leaves its bar sideways to clear the columns
  foreach r [shapes $gen polycont] {
    lassign $r x1 y1 x2 y2
    set xg [{*}$fx [expr {$ox + ($x1 + $x2) / 2}]]
    set yg [expr {$oy + ($y1 + $y2) / 2}]
    if {$l < 0.9} {
      set xe [expr {[{*}$fx [expr {$ox + [lindex $ring 2]}]] + $dir * 60}]
      rect metal1 $xg [expr {$yg - 23}] $xe [expr {$yg + 23}]
      set xg $xe
    }
    pad1 $xg $yg
    terminal $channel $ng $xg $yg
  }

  # body: the outer side of the guard ring, landed in the gap
  set edge [{*}$fx [expr {$ox + [lindex $ring 0]}]]
  set xb [expr {$edge - $dir * 60}]
  set yb [expr {$oy + [lindex $ring 1] + 80}]
  rect metal1 [expr {$xb - $dir * 32}] [expr {$yb - 32}] [expr {$edge + $dir * 40}] [expr {$yb + 32}]
  pad1 $xb $yb
  terminal $channel $nb $xb $yb
}

# Generated cell of a MIM capacitor
proc dev_gen {name} {
  global dev
  lassign $dev($name) device w l
  return [generate $device [list w $w l $l]]
}

# Draw a MIM capacitor; both plates are brought below it for the channel
proc draw_cap {name x y channel} {
  global con
  lassign $con($name) top bottom
  set gen [dev_gen $name]
  lassign [place $name $gen $x $y] ox oy
  lassign [bounds [shapes $gen metal3]] px1 py1 px2 py2
  lassign [bounds [shapes $gen mimcapcontact]] cx1 cy1 cx2 cy2
  set ys [expr {$oy + $py1 - 300}]

  set xt [expr {$ox + $cx1 + ($cx2 - $cx1) / 4}]
  rect metal4 [expr {$xt - 40}] [expr {$oy + $cy1 + 100}] [expr {$xt + 40}] [expr {$ys - 40}]
  around metal3 $xt $ys 38 70
  around metal2 $xt $ys 28 37
  cut via3 $xt $ys 32
  cut via2 $xt $ys 28
  terminal $channel $top $xt $ys

  set xb [expr {$ox + $cx1 + 3 * ($cx2 - $cx1) / 4}]
  rect metal3 [expr {$xb - 40}] [expr {$oy + $py1 + 20}] [expr {$xb + 40}] [expr {$ys - 40}]
  around metal2 $xb $ys 28 37
  cut via2 $xb $ys 28
  terminal $channel $bottom $xb $ys
}

# Tracks of a channel. Pinned nets go first, then critical nets, nearest the row,
# which keep the tracks on either side clear along their length; then the rest,
# by left edge.
# Nets whose spans leave room between them share a track.
proc assign_tracks {channel spans {pinned {}}} {
  global critical track
  set clear 80
  set halo 200
  set used [dict create]
  set nets [dict keys $spans]
  set held {}
  set first_nets {}
  foreach {pattern index} $pinned {
    foreach net $nets {
      if {[string match $pattern $net] && $net ni $held} {lappend held $net}
    }
  }
  foreach net $critical {if {$net in $nets} {lappend first_nets $net}}
  set rest {}
  foreach net $nets {
    if {$net ni $held && $net ni $first_nets} {
      lappend rest [list $net [lindex [dict get $spans $net] 0]]
    }
  }
  set rest [lmap item [lsort -integer -index 1 $rest] {lindex $item 0}]
  set count 0
  foreach net [concat $held $first_nets $rest] {
    lassign [dict get $spans $net] x1 x2
    set isolated [expr {$net in $first_nets}]
    set t -1
    foreach {pattern index} $pinned {
      if {[string match $pattern $net]} {set t $index; break}
    }
    set fixed [expr {$t >= 0}]
    if {!$fixed} {set t 0}
    while 1 {
      set ok 1
      foreach {u kinds pad} [list $t {wire keep} $clear \
          [expr {$t - 1}] [expr {$isolated ? "wire" : ""}] $halo \
          [expr {$t + 1}] [expr {$isolated ? "wire" : ""}] $halo] {
        if {![dict exists $used $u]} continue
        foreach item [dict get $used $u] {
          lassign $item kind a b
          if {$kind ni $kinds} continue
          if {$a < $x2 + $pad && $b > $x1 - $pad} {set ok 0}
        }
      }
      if {$ok} break
      if {$fixed} {error "channel $channel: $net does not fit its track $t"}
      incr t
    }
    dict lappend used $t [list wire $x1 $x2]
    if {$isolated} {
      foreach u [list [expr {$t - 1}] [expr {$t + 1}]] {
        dict lappend used $u [list keep [expr {$x1 - $halo}] [expr {$x2 + $halo}]]
      }
    }
    set track($channel,$net) $t
    set count [expr {max($count, $t + 1)}]
  }
  return $count
}

# Span of each net along a channel, from its landings and any trunk
proc channel_spans {channel} {
  global stubs trunk_x extend local
  set xs [dict create]
  foreach s $stubs($channel) {
    if {[lindex $s 0] in $local} continue
    dict lappend xs [lindex $s 0] [lindex $s 1]
  }
  set spans [dict create]
  dict for {net list} $xs {
    if {[info exists trunk_x($net)]} {lappend list $trunk_x($net)}
    if {[info exists extend($channel,$net)]} {lappend list {*}$extend($channel,$net)}
    set x1 [expr {[tcl::mathfunc::min {*}$list] - 40}]
    set x2 [expr {[tcl::mathfunc::max {*}$list] + 40}]
    if {$x2 - $x1 < 160} {set x2 [expr {$x1 + 160}]}
    dict set spans $net [list $x1 $x2]
  }
  return $spans
}

# Wire each local net of a row on metal3 just above its highest landing, one
# level higher where it would meet a local net already drawn. The top returned
# keeps the first track of the channel 2.4 um clear of these wires, because
# ycp and ycn run there along the whole comparison chain.
proc route_local {channel} {
  global stubs local local_y
  set top 0
  set placed {}
  foreach net $local {
    set own [lsearch -all -inline -index 0 $stubs($channel) $net]
    if {$own eq ""} continue
    set xs [lmap item $own {lindex $item 1}]
    set ys [lmap item $own {lindex $item 2}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
    set y [expr {[tcl::mathfunc::max {*}$ys] + 80}]
    foreach item $placed {
      lassign $item a b level
      if {$a < $x2 + 80 && $b > $x1 - 80} {set y [expr {max($y, $level + 160)}]}
    }
    foreach item $own {
      lassign $item name x yl
      rect metal2 [expr {$x - 28}] $yl [expr {$x + 28}] [expr {$y + 37}]
      cut via2 $x $y 28
    }
    rect metal3 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
    lappend placed [list $x1 $x2 $y]
    set local_y($net) [list $channel [expr {$x1 + 40}] $y]
    set top [expr {max($top, $y + 40 + $::local_clear)}]
  }
  return $top
}

# Width of a row as drawn, from the generated cells
proc row_width {row gap} {
  set width 0
  foreach {entry nf} $row {
    lassign [split $entry :] name part
    lassign [lindex [mos_gen $name $part $nf] 1] x1 y1 x2 y2
    incr width [expr {$x2 - $x1 + $gap}]
  }
  return [expr {$width - $gap}]
}

# Every row is centred on one axis, so that the two halves mirror each other
set widths [lmap row $rows row_gap $row_gaps {row_width $row [um $row_gap]}]
set axis [expr {[um 1] + [tcl::mathfunc::max {*}$widths] / 2}]

# Rows and their channels, from the bottom up. A channel gets four spare tracks,
# because trunks placed later, and the wider space around quiet trunks, can
# stretch its spans.
set spare 4
set channels {}
set base [um 2]
set right 0
set ci 0
foreach row $rows width $widths row_gap $row_gaps {
  set row_gap [um $row_gap]
  set channel "c$ci"
  lappend channels $channel
  set stubs($channel) {}
  set x [expr {$axis - $width / 2}]
  set top $base
  set height 0
  foreach {entry nf} $row {
    if {$entry in $hanging} continue
    lassign [split $entry :] name part
    lassign [lindex [mos_gen $name $part $nf] 1] x1 y1 x2 y2
    set height [expr {max($height, $y2 - $y1)}]
  }
  foreach {entry nf} $row {
    lassign [split $entry :] name part
    set y $base
    if {$entry in $hanging} {
      lassign [lindex [mos_gen $name $part $nf] 1] x1 y1 x2 y2
      set y [expr {$base + $height - ($y2 - $y1)}]
    }
    draw_mos $name $part $nf $x $y $channel
    select cell [instance_name $name $part]
    lassign [box values] bx1 by1 bx2 by2
    set x [expr {$bx2 + $row_gap}]
    set top [expr {max($top, $by2)}]
  }
  foreach s $stubs($channel) {set top [expr {max($top, [lindex $s 2] + 40)}]}
  set top [expr {max($top, [route_local $channel])}]
  set right [expr {max($right, $x - $row_gap)}]
  set side($channel) up
  set first($channel) [expr {$top + $margin}]
  set tracks($channel) [expr {[assign_tracks $channel [channel_spans $channel]] + $spare}]
  set base [expr {$top + $margin + $tracks($channel) * $track_pitch + $margin}]
  puts "detector: row $ci placed, $tracks($channel) tracks, width [expr {$width / 200.0}] um"
  incr ci
}

# Check that every device of the table is drawn
set drawn [concat $snakes $caps [lmap {entry nf} [concat {*}$rows] {lindex [split $entry :] 0}]]
foreach name [array names dev] {
  if {$name ni $drawn} {error "$name is in the device table but in no row"}
}

# Resistor block: the serpentines, and the R0 and RZ units interleaved in one row
puts "detector: resistor block"
# Unit slots: a dummy at each end and on either side of every RZ unit, so that
# the heads of RZ, which swing with the inputs, do not couple into R0 and s0
set side_units [expr {$r0_units / $rz_units / 2}]
set slots dummy
for {set group 0} {$group < $rz_units} {incr group} {
  lappend slots {*}[lrepeat $side_units r0] dummy rz dummy {*}[lrepeat $side_units r0]
}
lappend slots dummy
set unit_gen [generate res_xhigh_po_0p35 [list w 0.35 l $unit_l nx [llength $slots] \
    snake 0 guard 0]]
foreach name $snakes {
  lassign $dev($name) device w l
  set fingers [expr {int(round($l / $unit_l))}]
  set finger_l [expr {($l - $end_length - ($fingers - 1) * $bend_length) / $fingers}]
  set snake_gen($name) [generate $device [list w $w l [format %.2f $finger_l] \
      nx $fingers snake 1 guard 0]]
}

# Centre the units on the axis
lassign [lindex $unit_gen 1] ux1 uy1 ux2 uy2
set x [expr {$axis - ($ux2 - $ux1) / 2}]
foreach name [lrange $resistor_row 0 [lsearch $resistor_row units]-1] {
  lassign [lindex $snake_gen($name) 1] sx1 sy1 sx2 sy2
  set x [expr {$x - ($sx2 - $sx1 + $gap)}]
}

# The block's own channel lies between it and the top row, with stubs running down
set resistor_tracks 12
set resistor_stubs {}
set top_stubs {}
set snake_cuts {}
set block_base [expr {$base + $margin + $resistor_tracks * $track_pitch + $margin}]
set block_top 0

foreach name $resistor_row {
  if {$name ne "units"} {
    lassign [place $name $snake_gen($name) $x $block_base] ox oy
    set ends [lsort -real -index 0 [shapes $snake_gen($name) xpolycontact]]
    foreach r $ends net $con($name) {
      lassign $r x1 y1 x2 y2
      set x1 [expr {$ox + $x1}]; set x2 [expr {$ox + $x2}]
      set y1 [expr {$oy + $y1}]; set y2 [expr {$oy + $y2}]
      # the serpentine's ends carry no metal of their own
      rect locali $x1 $y1 $x2 $y2
      rect metal1 [expr {$x1 + 10}] [expr {$y1 + 6}] [expr {$x2 - 10}] [expr {$y2 - 6}]
      lappend snake_cuts [list [expr {$x1 + 16}] [expr {$y1 + 18}] [expr {$x2 - 16}] [expr {$y2 - 18}]]
      set xc [expr {($x1 + $x2) / 2}]
      pad1 $xc [expr {$y1 + 38}]
      lappend resistor_stubs [list $net $xc [expr {$y1 + 38}]]
    }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set x [expr {$bx2 + $gap}]
    set block_top [expr {max($block_top, $by2)}]
    continue
  }

  lassign [place xrunits $unit_gen $x $block_base] ox oy
  set contacts [lsort -real -index 0 [lsort -real -index 1 [shapes $unit_gen xpolycontact]]]
  set r0 0
  set rz 0
  set position 0
  foreach kind $slots {
    lassign [lindex $contacts [expr {2 * $position}]] x1 y1 x2 y2
    lassign [lindex $contacts [expr {2 * $position + 1}]] u1 v1 u2 v2
    set xc [expr {$ox + ($x1 + $x2) / 2}]
    set yb [expr {$oy + $y1 + 38}]
    set yt [expr {$oy + $v2 - 38}]
    pad1 $xc $yb
    pad1 $xc $yt
    incr position
    if {$kind eq "dummy"} {
      # shorted to vss along its own length
      rect metal2 [expr {$xc - 28}] $yb [expr {$xc + 28}] $yt
      lappend resistor_stubs [list vss $xc $yb]
      continue
    }
    if {$kind eq "rz"} {
      incr rz
      set in rz_[expr {$rz - 1}]
      set outn rz_$rz
      if {$rz == 1} {set in xp}
      if {$rz == $rz_units} {set outn xn}
      set k $rz
    } else {
      incr r0
      set in r0_[expr {$r0 - 1}]
      set outn r0_$r0
      if {$r0 == 1} {set in s0}
      if {$r0 == $r0_units} {set outn vss}
      set k $r0
    }
    if {$k % 2} {
      lappend resistor_stubs [list $in $xc $yb]
      lappend top_stubs [list $outn $xc $yt]
    } else {
      lappend resistor_stubs [list $outn $xc $yb]
      lappend top_stubs [list $in $xc $yt]
    }
  }
  select cell xrunits
  lassign [box values] bx1 by1 bx2 by2
  set units_span [list $bx1 $bx2]
  set x [expr {$bx2 + $gap}]
  set block_top [expr {max($block_top, $by2)}]
}
set right [expr {max($right, $x - $gap)}]

# Unit links: R0 nearest the units, then a vss shield, then RZ, on both sides.
# Without the shield the links of RZ, which swing with the inputs, kick s0.
lappend channels res top
set stubs(res) $resistor_stubs
set side(res) down
set first(res) [expr {$block_base - $margin}]
set stubs(top) $top_stubs
set side(top) up
set first(top) [expr {$block_top + $margin}]
set extend(res,vss) $units_span
set extend(top,vss) $units_span
set pinned(res) {r0_* 0 s0 1 vss 2 rz_* 3}
set pinned(top) {r0_* 0 vss 1 rz_* 2}
set tracks(res) $resistor_tracks
set tracks(top) 12

# Capacitors over the top channel, their plates landing down on it, on either
# side of the units so that their landings stay clear of the unit links
set x [um 1]
set y [expr {$first(top) + $tracks(top) * $track_pitch + $margin + [um 2]}]
foreach name $caps {
  lassign [dev_gen $name] def bbox
  set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
  if {$x + $width > [lindex $units_span 0] - $gap && $x < [lindex $units_span 1]} {
    set x [expr {[lindex $units_span 1] + $gap}]
  }
  draw_cap $name $x $y top
  select cell $name
  lassign [box values] bx1 by1 bx2 by2
  set x [expr {$bx2 + $gap}]
}

proc track_y {channel net} {
  global first side track_pitch track
  set step [expr {$side($channel) eq "up" ? $track_pitch : -$track_pitch}]
  return [expr {$first($channel) + $step * $track($channel,$net)}]
}

# Trunks on metal4 join a net's tracks across channels; ports run down to the edge
puts "detector: tracks and trunks"
set trunks {}
set where [dict create]
foreach channel $channels {
  foreach s $stubs($channel) {dict lappend where [lindex $s 0] $channel}
}
dict for {net list} $where {
  set list [lsort -unique $list]
  if {$net in $local && [llength $list] > 1} {error "local net $net has landings in [join $list {, }]"}
  dict set where $net $list
  if {[llength $list] > 1 || $net in $ports} {lappend trunks $net}
}

# Place each trunk over the middle of its landings, then push neighbours apart
set wanted {}
foreach net $trunks {
  set xs {}
  foreach channel $channels {
    foreach s $stubs($channel) {
      if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
    }
  }
  lappend wanted [list $net [expr {int(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2)}]]
}
set wanted [lsort -integer -index 1 $wanted]
proc trunk_step {a b} {
  if {$a in $::quiet || $b in $::quiet} {return $::quiet_pitch}
  return $::trunk_pitch
}
set xt [um 2]
set previous ""
foreach item $wanted {
  lassign $item net x
  if {$previous ne ""} {incr xt [trunk_step $previous $net]}
  set xt [expr {max($xt, $x)}]
  set trunk_x($net) $xt
  set previous $net
}
set xt [expr {$right - [um 1]}]
set previous ""
foreach item [lreverse $wanted] {
  set net [lindex $item 0]
  if {$previous ne ""} {incr xt -[trunk_step $previous $net]}
  set xt [expr {min($xt, $trunk_x($net))}]
  set trunk_x($net) $xt
  set previous $net
}

# Final tracks, now that the trunks are known
foreach channel $channels {
  set list {}
  if {[info exists pinned($channel)]} {set list $pinned($channel)}
  set count [assign_tracks $channel [channel_spans $channel] $list]
  puts "detector: channel $channel, $count of $tracks($channel) tracks"
  if {$count > $tracks($channel)} {
    error "channel $channel needs $count tracks, $tracks($channel) are left for it"
  }
}

foreach channel $channels {
  # stubs of different nets must clear each other
  set sorted [lsort -integer -index 1 $stubs($channel)]
  for {set i 1} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted [expr {$i - 1}]] n1 x1
    lassign [lindex $sorted $i] n2 x2
    set dx [expr {$x2 - $x1}]
    if {$dx < 84 && ($n1 ne $n2 || $dx > 56)} {
      error "channel $channel: stubs of $n1 and $n2 are [expr {$dx / 200.0}] um apart"
    }
  }
  foreach s $stubs($channel) {
    lassign $s net x y
    if {$net in $local} continue
    set yt [track_y $channel $net]
    set ye [expr {$y < $yt ? $yt + 37 : $yt - 37}]
    rect metal2 [expr {$x - 28}] $y [expr {$x + 28}] $ye
    cut via2 $x $yt 28
  }
  dict for {net span} [channel_spans $channel] {
    set yt [track_y $channel $net]
    if {[info exists trunk_x($net)]} {
      cut via3 $trunk_x($net) $yt 32
      lappend trunk_y($net) $yt
    }
    lassign $span x1 x2
    rect metal3 $x1 [expr {$yt - 40}] $x2 [expr {$yt + 40}]
  }
}

foreach net $trunks {
  set ys $trunk_y($net)
  if {$net in $ports} {lappend ys 40}
  set x $trunk_x($net)
  rect metal4 [expr {$x - 40}] [expr {[tcl::mathfunc::min {*}$ys] - 40}] \
      [expr {$x + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 40}]
}

# Cuts
foreach c $cuts {
  lassign $c layer x y h
  around $layer $x $y $h $h
}
foreach r $snake_cuts {rect viali {*}$r}

# Ports, on metal4 at the lower edge
set index 1
foreach net $ports {
  set x $trunk_x($net)
  box values [expr {$x - 40}] 0 [expr {$x + 40}] 80
  label $net c metal4
  port make $index
  incr index
}

# Probe labels, on a track of each net
foreach net $probes {
  if {[info exists local_y($net)]} {
    lassign $local_y($net) channel x y
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c metal3
    continue
  }
  foreach channel $channels {
    set xs [lmap s $stubs($channel) {
      if {[lindex $s 0] ne $net} continue
      lindex $s 1
    }]
    if {$xs eq ""} continue
    set x [tcl::mathfunc::min {*}$xs]
    set y [track_y $channel $net]
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c metal3
    break
  }
}

# Report and write
select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {($x2 - $x1) / 200.0}]
set height [expr {($y2 - $y1) / 200.0}]
puts [format "detector: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

# Write before the check, because the full rules leave the cif output style at drc
cd $out
save detector
gds write detector.gds
cd $root
puts "detector: wrote [file join $out detector.gds]"

drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "detector: Magic DRC errors $errors"
foreach {rule boxes} [drc listall why] {
  puts "  [llength $boxes] x $rule"
  foreach b [lrange $boxes 0 2] {puts "    at [lmap v $b {expr {$v / 200.0}}]"}
}

if {$errors > 0} {
  file delete [file join $out detector.gds]
  error "$errors Magic DRC errors"
}
quit -noprompt
