# Divider layout, drawn by Magic in batch mode (make layout)

# units and paint
proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
    [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}

proc via1 {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
  rect m3 [expr {$x-0.2}] [expr {$y-0.17}] [expr {$x+0.2}] [expr {$y+0.17}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
  rect m3 [expr {$x-0.2}] [expr {$y-0.17}] [expr {$x+0.2}] [expr {$y+0.17}]
  rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# generator cells, one per parameter set
proc device_cell {type args} {
  global cells
  set key [list $type {*}$args]
  if {![info exists cells($key)]} {
    set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    load cmldiv
  }
  return $cells($key)
}

proc place {cell x y {orientation 0}} {
  box values 0 0 0 0
  getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

# Pins wait in a list until the channels are known.
proc pin {net x y side} {
  global pins row
  lappend pins [list $net $x $y [dict get $row $side]]
}

# MOSFET of nf fingers at (x, y), stripes listed left to right. Stripes on
# the rail net run to the guard ring on the side away from the gate, so those
# devices have gate contacts on one side only.
proc mos {type w l nf x y gate_side stripes gate {rail ""}} {
  # Offsets are those of the kit generator's cells. With one gate contact the
  # generator moves the fingers away from it and pulls the ring in.
  set pfet [string match pfet* $type]
  set pitch [expr {$l + 0.29}]
  set params [list w $w l $l nf $nf viagb 100 viagt 100]
  set shift 0
  if {$rail ne ""} {
    set step [expr {$pfet ? 0.18 : 0.155}]
    set ring [expr {$w/2.0 + ($pfet ? 0.655 : 0.63)}]
    if {$gate_side eq "up"} {
      lappend params botc 0
      set shift -$step
    } else {
      lappend params topc 0
      set shift $step
    }
  } else {
    set ring [expr {$w/2.0 + ($pfet ? 0.83 : 0.785)}]
  }
  place [device_cell $type {*}$params] $x $y
  set top [expr {$y + $shift + $w/2.0}]
  set bottom [expr {$y + $shift - $w/2.0}]
  set pad [expr {$pfet ? 0.32 : 0.275}]
  set sign [expr {$gate_side eq "up" ? 1 : -1}]
  set stripe_side [expr {($rail ne "") ? $gate_side : ($gate_side eq "up" ? "down" : "up")}]

  # source and drain
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$x - $nf*$pitch/2 + $k*$pitch}]
    set net [lindex $stripes $k]
    if {$net eq $rail} {
      if {$gate_side eq "up"} {
        rect m1 [expr {$sx-0.115}] [expr {$y-$ring}] [expr {$sx+0.115}] $bottom
      } else {
        rect m1 [expr {$sx-0.115}] $top [expr {$sx+0.115}] [expr {$y+$ring}]
      }
    } elseif {$stripe_side eq "up"} {
      via1 $sx [expr {$top - 0.2}]
      pin $net $sx [expr {$top - 0.2}] up
    } else {
      via1 $sx [expr {$bottom + 0.2}]
      pin $net $sx [expr {$bottom + 0.2}] down
    }
  }

  # gate bar and its pin at the middle finger
  set gy [expr {$gate_side eq "up" ? $top + $pad : $bottom - $pad}]
  set first [expr {$x - $nf*$pitch/2 + $pitch/2}]
  set last [expr {$x + $nf*$pitch/2 - $pitch/2}]
  if {$nf > 1} {
    rect m1 $first [expr {$gy-0.115}] $last [expr {$gy+0.115}]
  }
  set gx [expr {$first + ($nf/2)*$pitch}]
  set vy [expr {$gy + $sign*0.045}]
  via1 $gx $vy
  pin $gate $gx $vy $gate_side

  # The gate contact on the far side is too small alone for met1.6.
  if {$rail eq ""} {
    set far [expr {$gate_side eq "up" ? $bottom - $pad : $top + $pad}]
    rect m1 [expr {$gx-0.145}] [expr {$far - $sign*0.115}] [expr {$gx+0.145}] [expr {$far - $sign*0.205}]
  }
}

# high-resistance poly body, vertical, terminals top and bottom
proc res {type l x y top_net bottom_net {top_side up} {bottom_side down}} {
  place [device_cell $type l $l viagb 100 viagt 100] $x $y
  set inner [expr {$type eq "res_high_po_0p35" ? $l/2.0 - 0.055 : $l/2.0 - 0.025}]
  foreach {net sign side} [list $top_net 1 $top_side $bottom_net -1 $bottom_side] {
    set py [expr {$y + $sign*($inner + 1.0)}]
    if {$net eq "-"} {
      continue
    } elseif {$net eq "VSS"} {
      rect m1 [expr {$x-0.125}] $py [expr {$x+0.125}] [expr {$y + $sign*($l/2.0 + 2.645)}]
    } else {
      via1 $x $py
      pin $net $x $py $side
    }
  }
}

# Channel of horizontal metal3 tracks, one slot a track, bottom up. A slot
# may hold two nets whose pins lie on opposite halves, or none, which keeps
# the two sides of a fast pair apart.
proc channel {name base slots} {
  global track
  set index 0
  foreach slot $slots {
    foreach net $slot {
      set track($name,$net) [expr {$base + 0.5 + $index*0.8}]
    }
    incr index
  }
  return [expr {$base + $index*0.8 + 0.2}]
}

proc extend {chan net x} {
  global span
  if {![info exists span($chan,$net)]} {
    set span($chan,$net) [list $x $x]
  }
  lassign $span($chan,$net) low high
  set span($chan,$net) [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
}

# metal4 riser joining a net's tracks in several channels
proc riser {net x args} {
  global track
  set ys {}
  foreach chan $args {
    set ty $track($chan,$net)
    via3 $x $ty
    extend $chan $net $x
    lappend ys $ty
  }
  rect m4 [expr {$x-0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.2}] [tcl::mathfunc::max {*}$ys]
}

# metal2 jumper between two tracks of one channel, whose contact on the first track is drawn apart
proc jumper {chan from to x} {
  global track
  via2 $x $track($chan,$to)
  rect m2 [expr {$x-0.1}] $track($chan,$from) [expr {$x+0.1}] $track($chan,$to)
  extend $chan $from $x
  extend $chan $to $x
}

# metal2 link between two tracks of one channel
proc link {chan from to x} {
  global track
  via2 $x $track($chan,$from)
  via2 $x $track($chan,$to)
  rect m2 [expr {$x-0.1}] $track($chan,$from) [expr {$x+0.1}] $track($chan,$to)
  extend $chan $from $x
  extend $chan $to $x
}

# net names of the current latch half
proc n {name} {
  global netmap
  if {[dict exists $netmap $name]} { return [dict get $netmap $name] }
  return $name
}

# stripes listed from the centre outwards, x = side times distance
proc half_mos {type w l nf d y gate_side stripes gate {rail ""}} {
  global side
  set nets {}
  foreach net $stripes { lappend nets [n $net] }
  if {$side < 0} { set nets [lreverse $nets] }
  mos $type $w $l $nf [expr {$side*$d}] $y $gate_side $nets [n $gate] $rail
}

proc rail {y x1 x2} {
  rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}]
}

# end-of-row dummy, gate, source and drain strapped to its guard ring
proc dummy {type w d y} {
  global side
  set x [expr {$side*$d}]
  set ring [expr {$w/2.0 + 0.785}]
  place [device_cell $type w $w l 0.15 nf 1 viagb 100 viagt 100] $x $y
  rect m1 [expr {$x-0.6}] [expr {$y-$ring}] [expr {$x+0.6}] [expr {$y+$ring}]
}

load cmldiv
set pins {}
set pitch 1.58
set halves {
  -1 {}
  1 {IP QP IN QN QP IN QN IP MIP MQP MIN MQN SIT SQT SIH SQH TI TQ
     SING SQNG SING_DAC SQNG_DAC IT0 QT0 IT1 QT1 IT2 QT2 GCKP GCKN GCKN GCKP}
}
set edge 29.4

# bias row, in 4 um fingers where the schematic allows, so that the rings line up
set top [channel Y 0 {NG2 NG1 NG0 VBCK}]
set base [expr {$top + 0.6}]
set row {up Z down Y}
set x -17.8
foreach {kind width} {
  bcap 1.715 gap 0.3 bref 1.215 btail 1.86 gap 1.5 bckleg 1.86 bleg 1.86 bdiode 1.215 bfall 1.215 gap 0.3
  bsw2 0.79 bsw1 0.79 bsw0 0.79 gap 1.5 bckrep 0.79 gap 0.3 bckres 0.74
} {
  set x [expr {$x + $width}]
  switch $kind {
    bcap   { mos nfet_01v8 5 2 1 $x [expr {$base+3.13}] up {VSS VSS} VBCK VSS }
    bref   { mos nfet_01v8 4 1 1 $x [expr {$base+2.63}] up {VSS PB} IB VSS }
    btail  { mos nfet_01v8 4 1 2 $x [expr {$base+2.63}] up {VSS VTAIL VSS} VTAIL VSS }
    bckleg { mos pfet_01v8 4 1 2 $x [expr {$base+2.655}] up {VDD VBCK VDD} PB VDD }
    bleg   { mos pfet_01v8 4 1 2 $x [expr {$base+2.655}] up {VDD VTAIL VDD} PB VDD }
    bdiode { mos pfet_01v8 4 1 1 $x [expr {$base+2.655}] up {VDD PB} PB VDD }
    bfall  { mos pfet_01v8 4 1 1 $x [expr {$base+2.655}] up {VDD FB1} PB VDD }
    bsw2   { mos pfet_01v8 2 0.15 1 $x [expr {$base+1.83}] down {FB1 FB2} NG2 }
    bsw1   { mos pfet_01v8 2 0.15 1 $x [expr {$base+1.83}] down {FB2 FB3} NG1 }
    bsw0   { mos pfet_01v8 2 0.15 1 $x [expr {$base+1.83}] down {FB3 VTAIL} NG0 }
    bckrep { mos nfet_01v8_lvt 2 0.15 1 $x [expr {$base+1.785}] down {VBS VBCK} VBCK }
    bckres { res res_high_po_0p35 7.5 $x [expr {$base+6.395}] VBS VSS }
  }
  set x [expr {$x + $width}]
}
set pfet_left [expr {-17.8 + 2*(1.715+0.3+1.215+1.86+1.5)}]
set pfet_right [expr {$pfet_left + 2*(1.86+1.86+1.215+1.215+0.3+0.79*3)}]
rail $base -$edge [expr {$pfet_left - 3.0}]
rail $base $pfet_left $pfet_right
rail [expr {$base + 5.26}] [expr {-17.8 + 2*(1.715+0.3)}] [expr {-17.8 + 2*(1.715+0.3+1.215+1.86)}]
rail [expr {$base + 3.66}] [expr {$pfet_right - 6*0.79}] $pfet_right
set switch_left [expr {$pfet_right - 6*0.79}]
rect nwell [expr {$switch_left - 0.7}] [expr {$base - 0.265}] [expr {$switch_left + 0.1}] [expr {$base + 3.925}]
rail $base [expr {$pfet_right + 3.0}] $edge
set vdd_tap [expr {$pfet_left + 2*1.86}]
via1 $vdd_tap [expr {$base + 5.31}]
rail [expr {$base + 5.31}] $pfet_left [expr {$pfet_left + 2*(1.86+1.86+1.215+1.215)}]
pin VDD $vdd_tap [expr {$base + 5.31}] up

set top [channel Z [expr {$base + 9.04 + 0.6}] {PB IB VTAIL FB1 FB2 FB3 VBS VDD VBCK}]

# tail row, ten 10 um fingers a side for each latch and, outside them, for
# the input stage
set base [expr {$top + 0.6}]
set row {up A}
set tail_y [expr {$base + 5.63}]
foreach {side netmap} $halves {
  half_mos nfet_01v8 10 1 10 7.02 $tail_y up {VSS TI VSS TI VSS TI VSS TI VSS TI VSS} VTAIL VSS
  half_mos nfet_01v8 10 1 10 21.06 $tail_y up {VSS KT VSS KT VSS KT VSS KT VSS KT VSS} IB VSS
}
rail $base -$edge $edge
rail [expr {$base + 11.26}] -$edge $edge

# KOP and KON lie on either side of KT, each with an empty slot on its
# other side, so both see the same neighbours.
set top [channel A [expr {$base + 11.26 + 0.6}] {{TI TQ} VTAIL IB {} KOP KT KON {} VBCK {}}]

# Input stage row: the pair (ABBA, 6 um units, CKN's inside) on the centre
# line, then the loads, the coupling capacitors and their bias resistors.
# The empty top slot of channel A keeps the capacitors' bottom plates
# 1.2 um from other metal3 (capm.2b).
set base [expr {$top + 0.6}]
set row {up A2 down A}
set stage_top [channel A2 [expr {$base + 11.4 + 0.6}] {VDD {} CKP {} CKN {} {GCKP GCKN} GCKP.M {GCKN.U GCKP.U}}]
set stage_y [expr {$base + 3.785}]
foreach side {-1 1} {
  set netmap {}
  half_mos nfet_01v8_lvt 6 0.15 1 [expr {0.5*$pitch}] $stage_y up {KOP KT} CKN
  half_mos nfet_01v8_lvt 6 0.15 1 [expr {1.5*$pitch}] $stage_y up {KT KON} CKP
}
set stage_edge [expr {2*$pitch}]
set load_x [expr {$stage_edge + 0.6 + 1.27}]
set cap_inner [expr {$load_x + 1.27 + 0.6}]
set cap_x [expr {$cap_inner + 6.43}]

# The bias resistors stand over a source stripe of the input tail, because
# the tail's drain lines rise past the bias track to KT.
set bias_x [expr {21.06 + 1.29}]
set cap_y [expr {$base + 5.7}]
foreach side {-1 1} output {KOP KON} clock {GCKP GCKN} orientation {0 h} {
  res res_high_po_1p41 4.4 [expr {$side*$load_x}] [expr {$base + 4.845}] VDD $output

  # Each capacitor's bottom plate terminal (metal4, on the inner side) rises
  # to its clock track, and its top plate drops to the output track.
  place [device_cell cap_mim_m3_1 w 11 l 11] [expr {$side*$cap_x}] $cap_y $orientation
  set plate_x [expr {$side*($cap_inner + 0.26)}]
  via3 $plate_x $track(A2,$clock)
  rect m4 [expr {$plate_x-0.2}] [expr {$cap_y + 5.6}] [expr {$plate_x+0.2}] $track(A2,$clock)
  extend A2 $clock $plate_x
  set top_x [expr {$side*($cap_inner + 2.53)}]
  via3 $top_x $track(A,$output)
  rect m4 [expr {$top_x-0.2}] $track(A,$output) [expr {$top_x+0.2}] [expr {$cap_y - 5.2}]
  extend A $output $top_x

  # The bias resistor's top contact joins the bottom plate on metal3.
  set bias_y [expr {$base + 5.145}]
  res res_high_po_0p35 5 [expr {$side*$bias_x}] $bias_y - VBCK
  set contact_y [expr {$bias_y + 3.445}]
  via1 [expr {$side*$bias_x}] $contact_y
  via2 [expr {$side*$bias_x}] $contact_y
  rect m3 [expr {$side*$bias_x}] [expr {$contact_y - 0.2}] [expr {$side*($cap_x + 6.33)}] [expr {$contact_y + 0.2}]
}

# The outputs' tracks and the input tracks are drawn to equal length, so
# each clock sees the same wiring.
extend A KOP [expr {(1.5*$pitch + 0.295)}]
extend A KON [expr {-(1.5*$pitch + 0.295)}]
extend A2 CKN [expr {-1.5*$pitch}]
extend A2 CKN [expr {1.5*$pitch}]
rail $base -$edge $edge
rail [expr {$base + 7.57}] -$stage_edge $stage_edge
set top $stage_top

# clock devices in 2 um units, the hold ones next to the centre line
set base [expr {$top + 0.6}]
set row {up B down A2}
set clock_y [expr {$base + 1.785}]
foreach {side netmap} $halves {
  for {set col 0} {$col < 8} {incr col} {
    set d [expr {($col + 0.5)*$pitch}]
    if {$col < 4} {
      half_mos nfet_01v8_lvt 2 0.15 1 $d $clock_y down {TI SIH} GCKN
    } else {
      half_mos nfet_01v8_lvt 2 0.15 1 $d $clock_y down {TI SIT} GCKP
    }
  }
  dummy nfet_01v8_lvt 2 [expr {8.5*$pitch}] $clock_y
}
rail $base -$edge $edge
rail [expr {$base + 3.57}] -$edge $edge
set top [channel B [expr {$base + 3.57 + 0.6}] {{TI TQ} {SIT SQT} {SIH SQH} {} {IN QN} {} {IP QP}}]

# data and hold pairs, common centroid, two 3 um halves a device
set base [expr {$top + 0.6}]
set row {up C down B}
set pair_y [expr {$base + 2.285}]
foreach {side netmap} $halves {
  foreach col {0 1 2 3 4 5 6 7} drain {IN IP IP IN IN IP IP IN} gate {IP IN IN IP QN QP QP QN} {
    set source [expr {$col < 4 ? "SIH" : "SIT"}]
    half_mos nfet_01v8_lvt 3 0.15 1 [expr {($col + 0.5)*$pitch}] $pair_y up [list $source $drain] $gate
  }
  dummy nfet_01v8_lvt 3 [expr {8.5*$pitch}] $pair_y
}
rail $base -$edge $edge
rail [expr {$base + 4.57}] -$edge $edge
set top [channel C [expr {$base + 4.57 + 0.6}] {QN {} IN {} IP {} QP NG0 {MIP MQP} NG1 {MIN MQN} NG2}]

# Negative-gm pair in 2 um halves (ABBA), then its tail switches in 1 um
# units. The two groups differ in height, so each keeps its own rings.
set base [expr {$top + 0.6}]
set row {up D1 down C}
set ng_pitch 1.73
set ng_y [expr {$base + 1.785}]
set switch_y [expr {$base + 1.285}]
set switch_start [expr {4*$ng_pitch + 0.6}]
set switch_end [expr {$switch_start + 8*$pitch}]
foreach {side netmap} $halves {
  foreach col {0 1 2 3} drain {MIN MIP MIP MIN} gate {MIP MIN MIN MIP} {
    half_mos nfet_01v8_lvt 2 0.3 1 [expr {($col + 0.5)*$ng_pitch}] $ng_y down [list SING $drain] $gate
  }
  foreach col {0 1 2 3 4 5 6} code {0 1 1 2 2 2 2} {
    half_mos nfet_01v8 1 0.15 1 [expr {$switch_start + ($col + 0.5)*$pitch}] $switch_y down [list SING_DAC IT$code] NG$code
  }
  dummy nfet_01v8 1 [expr {$switch_start + 7.5*$pitch}] $switch_y
}
rail $base -$edge $edge
rail [expr {$base + 3.57}] [expr {-4*$ng_pitch}] [expr {4*$ng_pitch}]
rail [expr {$base + 2.57}] -$switch_end -$switch_start
rail [expr {$base + 2.57}] $switch_start $switch_end
set top [channel D1 [expr {$base + 2.57 + 0.6}] {{SING SQNG} {SING_DAC SQNG_DAC} {MIN MQN} {IT0 QT0} {MIP MQP} {IT1 QT1} {IT2 QT2}}]
set top [channel D2 $top {{MIN MQN} {} {MIP MQP}}]

# DAC mirrors in 8 um fingers (rings 1.215, 1.86 and 3.15 um from centre to tap), then the loads
set base [expr {$top + 0.6}]
set row {down D2 up E}
foreach {side netmap} $halves {
  half_mos nfet_01v8 8 1 1 1.215 [expr {$base + 4.63}] up {VSS IT0} IB VSS
  half_mos nfet_01v8 8 1 2 [expr {2*1.215 + 1.86}] [expr {$base + 4.63}] up {VSS IT1 VSS} IB VSS
  half_mos nfet_01v8 8 1 4 [expr {2*1.215 + 2*1.86 + 3.15}] [expr {$base + 4.63}] up {VSS IT2 VSS IT2 VSS} IB VSS
  set d [expr {2*(1.215 + 1.86 + 3.15) + 0.6}]
  foreach col {0 1 2 3} load {MIP MIN MIN MIP} {
    res res_high_po_2p85 11.55 [expr {$side*($d + (2*$col + 1)*1.99)}] [expr {$base + 8.42}] VDD [n $load]
  }

  # The MIN track runs 2.8 um past the MIP riser towards the centre, because
  # the extraction gives the MIP track more capacitance to VSS per um.
  extend D2 [n MIN] [expr {$side*2.0}]
  extend D2 [n MIN] [expr {$side*($d + 7*1.99)}]
}
rail $base -$edge $edge
rail [expr {$base + 9.26}] [expr {-2*(1.215+1.86+3.15)}] [expr {2*(1.215+1.86+3.15)}]
set loads [expr {2*(1.215 + 1.86 + 3.15) + 0.6}]
rail [expr {$base + 16.84}] [expr {-$loads - 8*1.99}] -$loads
rail [expr {$base + 16.84}] $loads [expr {$loads + 8*1.99}]
set top [channel E [expr {$base + 16.84 + 0.6}] {{IT0 QT0} {IT1 QT1} {IT2 QT2} IB VDD}]
set chip_top [expr {$top + 0.6}]

# substrate straps on the two sides
rect m1 -$edge 0 [expr {-$edge - 1.5}] $chip_top
rect m1 $edge 0 [expr {$edge + 1.5}] $chip_top

# Risers on the centre line. VTAIL and VBCK end below the input stage, so
# IB and VDD are the outermost over its pair, at equal distances from the centre.
foreach net {VTAIL IB NG0 NG1 NG2 VDD VBCK} x {-2.4 -1.6 -0.8 0.0 0.8 1.6 2.4} chans {{Z A} {Z A E} {Y C} {Y C} {Y C} {Z A2 E} {Y Z A}} {
  riser $net $x {*}$chans
}

# risers and the negative-gm tail jumper of each half
foreach {side netmap} $halves {
  foreach net {TI IP MIP IN MIN IT0 IT1 IT2} d {3.2 4.0 4.8 5.6 6.4 7.2 8.0 8.8} chans {{A B} {B C} {C D1 D2} {B C} {C D1 D2} {D1 E} {D1 E} {D1 E}} {
    riser [n $net] [expr {$side*$d}] {*}$chans
  }
  jumper D1 [n SING] [n SING_DAC] [expr {$side*($switch_start - 0.3)}]
}

# negative-gm tail contacts
via2 [expr {-($switch_start - 0.3)}] $track(D1,SING)
via2 [expr {$switch_start - 0.3}] $track(D1,SQNG)

# The clock tracks cross over near the centre line, so that each clock
# has the same share of long and short gate lines and the same neighbours.
link A2 GCKP GCKP.M [expr {-$pitch}]
link A2 GCKP.M GCKP.U $pitch
link A2 GCKN.U GCKN 0

# pins down to their tracks
foreach entry $pins {
  lassign $entry net x y chan
  if {$chan eq "A2" && $net eq "GCKP" && $x > -$pitch} {
    set net [expr {$x < $pitch ? "GCKP.M" : "GCKP.U"}]
  } elseif {$chan eq "A2" && $net eq "GCKN" && $x < 0} {
    set net GCKN.U
  }
  set ty $track($chan,$net)
  rect m2 [expr {$x-0.1}] $y [expr {$x+0.1}] $ty
  via2 $x $ty
  extend $chan $net $x
}

foreach key [array names span] {
  lassign [split $key ,] chan net
  lassign $span($key) low high
  if {$high - $low < 0.6} {
    set high [expr {$low + 0.6}]
  }
  set ty $track($chan,$net)
  rect m3 [expr {$low-0.2}] [expr {$ty-0.17}] [expr {$high+0.2}] [expr {$ty+0.17}]
}

# wide supply strap
rect m3 -$edge [expr {$track(E,VDD)-0.2}] $edge [expr {$track(E,VDD)+1.2}]

# port labels
proc port_label {name layer x y} {
  box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
  label $name c $layer
}
foreach {name chan} {IP C IN C QP C QN C MIP D2 MIN D2 MQP D2 MQN D2 NG2 C NG1 C NG0 C IB Z} {
  lassign $span($chan,$name) low high
  port_label $name m3 [expr {($low + $high)/2}] $track($chan,$name)
}
port_label CKP m3 0 $track(A2,CKP)
port_label CKN m3 0 $track(A2,CKN)
port_label VDD m3 0 $track(E,VDD)
port_label VSS m1 [expr {-$edge - 0.75}] [expr {$chip_top/2}]

# internal labels
foreach name {GCKP GCKN} x {-5 5} {
  port_label $name m3 $x $track(A2,$name)
}

file mkdir build/layout
gds write build/layout/cmldiv.gds
quit -noprompt
