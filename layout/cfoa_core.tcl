# cfoa_core layout

# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/cfoa_core.tcl
# The device sizes and the connections come from the schematic netlists, so the
# script holds only the floorplan: which units sit in which row, in what order.

set netlists {build/xschem/cfoa.spice build/xschem/offset_comp.spice spice/cfoa_core.spice}
set top cfoa_core
set out build/layout

# longest rppd segment and widest cap_cmim side drawn as one unit
set max_res_l 40.0
set max_cap_side 30.0

# space between metal4 tracks in a channel
set track_gap 0.3

# space between units in a row
set unit_gap 2.0

# ------------------------------------------------------------------
# floorplan, rows from the bottom up

# draw these devices in more units than their fingers, for common centroid
set split_units {comp.MQ1 2 comp.MQ2 2 comp.MML1 2 comp.MML2 2 comp.RAP 2 comp.RAN 2}

# draw these as units of several fingers on one diffusion, the number given
# for each unit, so that one guard ring and one well serve several fingers.
# The X followers take two, so that each finger is as wide as a finger of
# their replica, whose 7 fingers stay single: a wider finger shifts the
# threshold by enough to leave about 2 mV that the offset loop can't see.
set finger_units {
  amp.MXN 2 amp.MXP 2 amp.MON 5 amp.MOP 4
  amp.MSP 5 amp.MCSP 4 amp.MLSP 4 amp.MSN 5 amp.MCSN 4 amp.MLSN 2
  amp.MCSPO 4 amp.MLSPO 4 amp.MCSNO 10 amp.MLSNO 4
  amp.MPI 2 amp.MPO 2 amp.MPC 2 amp.MPIR 2 amp.MND 2
}

# rows, counted from 0, whose transistors face the channel below them
set flip_rows {3}

# draw these resistors from their second node, so that the node that belongs
# to the mirror row sits at the end that faces it
set swap_ends {amp.RSN amp.RSNR amp.RGP amp.RGN}

# The PMOS followers sit right above the NMOS mirror and the NMOS followers
# right below the PMOS mirror, so DP and DN each span two neighbouring rows,
# and each mirror's gate shift lies on its far side. The NMOS follower row is
# flipped, so both follower rows and the output stage share one channel. The
# followers and their replica interleave with at most two like units side by
# side. Seven units of each can't share a centroid exactly in one row, and
# this order leaves theirs 0.9 um apart.
set rows {
  {
    amp.CSN amp.RSN amp.RGN amp.CGN amp.RSNR amp.CGR
  }
  {
    {dummy sg13_hv_nmos 6 0.9 VSS} {part amp.MNIR 0} {order amp.MNI amp.MNO {0 1 1 0 0 1 1 0}}
    {part amp.MNIR 1} {dummy sg13_hv_nmos 6 0.9 VSS} amp.MNC amp.MND
  }
  {
    amp.MISB amp.MISBR
    {dummy sg13_hv_pmos 6.67 0.6 VDD} {order amp.MXP amp.MRP {0 1 1 0 1 0 0 1 0 1 0 1 1 0}} {dummy sg13_hv_pmos 6.67 0.6 VDD}
    amp.MLSP amp.MCSP amp.MSP amp.MOP amp.MLSPO amp.MCSPO
  }
  {
    amp.MIST amp.MISTR
    {dummy sg13_hv_nmos 8 0.6 VSS} {order amp.MXN amp.MRN {0 1 1 0 1 0 0 1 0 1 0 1 1 0}} {dummy sg13_hv_nmos 8 0.6 VSS}
    amp.MLSN amp.MCSN amp.MSN {at 168} amp.MLSNO amp.MCSNO amp.MON
  }
  {
    {dummy sg13_hv_pmos 6 0.45 VDD} {order amp.MPI amp.MPO {0 1 1 0}} amp.MPIR {dummy sg13_hv_pmos 6 0.45 VDD}
    amp.MPC amp.MPD amp.MPN
  }
  {
    amp.CSP amp.RSP amp.RGP amp.CGP amp.RSPR
  }
  {
    {dummy sg13_hv_pmos 8 3 VDD} comp.MEA1A comp.MEA2A comp.MEA2B comp.MEA1B {dummy sg13_hv_pmos 8 3 VDD}
    comp.MET comp.MQT {dummy sg13_hv_pmos 2 1 VDD} {mix comp.MQ1 comp.MQ2} {dummy sg13_hv_pmos 2 1 VDD} comp.MDP
  }
  {
    {mix comp.MML1 comp.MML2} comp.MDN comp.MK1 comp.MK2
  }
  {
    {mix comp.RAP comp.RAN} comp.RML1 comp.RML2 amp.RCP amp.RCN comp.RLZ
  }
  {
    amp.RFP amp.RFN amp.RFPO amp.RFNO
  }
  {
    comp.CAP comp.CAN amp.CCP amp.CCN amp.CFPO amp.CFNO
  }
  {
    amp.CFP amp.CFN comp.CL1 comp.CL2
  }
}

# ------------------------------------------------------------------
# netlist

# read every subcircuit as a list of {name nodes model params}
proc read_netlists {files} {
  set cells [dict create]
  foreach file $files {
    set fp [open $file]
    set text [string map {"\n+" " "} [read $fp]]
    close $fp
    set cell ""
    foreach line [split $text "\n"] {
      set line [string trim $line]
      if {$line eq "" || [string index $line 0] eq "*"} continue
      set words [regexp -all -inline {\S+} $line]
      set key [string tolower [lindex $words 0]]
      if {$key eq ".subckt"} {
        set cell [lindex $words 1]
        dict set cells $cell ports [lrange $words 2 end]
        dict set cells $cell devices {}
      } elseif {$key eq ".ends"} {
        set cell ""
      } elseif {$cell ne "" && [string match {[xX]*} $key]} {
        set nodes {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
          if {[string first = $word] > 0} {
            lassign [split $word =] k v
            dict set params [string tolower $k] $v
          } else {
            lappend nodes $word
          }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        dict with cells $cell { lappend devices [list [lindex $words 0] $nodes $model $params] }
      }
    }
  }
  return $cells
}

# SPICE number to a float in microns or plain units
proc spice_value {text} {
  set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
  if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?$} $text -> number suffix]} {
    if {$suffix eq ""} { return $number }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
  }
  error "cannot read the value $text"
}

# flatten one subcircuit into {name nets model params} with nets of the top level
proc flatten_cell {cells cell prefix map} {
  set flat {}
  foreach device [dict get $cells $cell devices] {
    lassign $device name nodes model params
    set nets {}
    foreach node $nodes {
      if {[dict exists $map $node]} {
        lappend nets [dict get $map $node]
      } else {
        lappend nets "$prefix$node"
      }
    }
    if {[dict exists $cells $model]} {
      set inner [dict create]
      foreach port [dict get $cells $model ports] net $nets { dict set inner $port $net }
      lappend flat {*}[flatten_cell $cells $model "$prefix${name}_" $inner]
    } else {
      lappend flat [list "$prefix$name" $nets $model $params]
    }
  }
  return $flat
}

# round a size in microns to the 10 nm grid of the generators
proc on_grid {x} {
  return [format %.2f [expr {round($x * 100) / 100.0}]]
}

# ------------------------------------------------------------------
# units: every device is drawn as repeated pieces, each in its own guard ring

# split the flat devices into units {unit device model gen params terminals}
proc make_units {devices} {
  global max_res_l max_cap_side split swap finger
  set units {}
  foreach device $devices {
    lassign $device name nets model params
    switch -- $model {
      sg13_hv_nmos - sg13_hv_pmos {
        lassign $nets d g s b
        set fingers [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
        if {[dict exists $split $name]} { set fingers [expr {$fingers * [dict get $split $name]}] }
        set w [expr {[spice_value [dict get $params w]] * 1e6 / $fingers}]
        set l [expr {[spice_value [dict get $params l]] * 1e6}]
        set nf 1
        if {[dict exists $finger $name]} {
          set nf [dict get $finger $name]
          if {$fingers % $nf} { error "$name has $fingers fingers, which can't be drawn in units of $nf" }
          set fingers [expr {$fingers / $nf}]
        }
        for {set k 0} {$k < $fingers} {incr k} {
          lappend units [list $name.$k $name $model \
            [list w [on_grid $w] l [on_grid $l] nf $nf guard 1 viagate 0 viasrc 0 viadrn 0] \
            [list D $d G $g S $s B $b]]
        }
      }
      rppd {
        lassign $nets a b sub
        if {$name in $swap} { lassign [list $b $a] a b }
        set w [expr {[spice_value [dict get $params w]] * 1e6}]
        set l [expr {[spice_value [dict get $params l]] * 1e6}]
        set pieces [expr {int(ceil($l / $max_res_l))}]
        if {[dict exists $split $name]} { set pieces [expr {max($pieces, [dict get $split $name])}] }
        set piece [expr {$l / $pieces}]
        for {set k 0} {$k < $pieces} {incr k} {
          set from "$name.n$k"
          set to "$name.n[expr {$k + 1}]"
          if {$k == 0} { set from $a }
          if {$k == $pieces - 1} { set to $b }
          lappend units [list $name.$k $name rppd \
            [list w [on_grid $w] l [on_grid $piece] bar 0] \
            [list R1 $from R2 $to B $sub]]
        }
      }
      cap_cmim {
        lassign $nets top bottom
        set w [expr {[spice_value [dict get $params w]] * 1e6}]
        set l [expr {[spice_value [dict get $params l]] * 1e6}]
        set pieces [expr {int(ceil(($w * $l) / ($max_cap_side * $max_cap_side)))}]
        set side [expr {sqrt($w * $l / $pieces)}]
        for {set k 0} {$k < $pieces} {incr k} {
          lappend units [list $name.$k $name cap_cmim \
            [list w [on_grid $side] l [on_grid $side]] \
            [list C1 $top C2 $bottom]]
        }
      }
      cparasitic {}
      default { error "no layout for the model $model of $name" }
    }
  }
  return $units
}

# ------------------------------------------------------------------
# drawing primitives, in microns

proc draw_rect {layer xa ya xb yb} {
  box values ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

proc draw_square {layer x y half} {
  draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# horizontal or vertical wire of width w, its ends carried past the points by ext
proc draw_wire {layer w x1 y1 x2 y2 {ext 0.15}} {
  set h [expr {$w / 2.0}]
  if {$x1 == $x2} {
    draw_rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $ext}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $ext}]
  } else {
    draw_rect $layer [expr {min($x1, $x2) - $ext}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $ext}] [expr {$y1 + $h}]
  }
}

# single cut between metal k and k+1, inside wires that cross there
proc draw_cut {k x y} {
  draw_square via$k $x $y 0.1
}

# cut with landing squares on both metals, where no wire passes
proc draw_landed {k x y {half 0.15}} {
  draw_square metal$k $x $y $half
  draw_square metal[expr {$k + 1}] $x $y $half
  draw_cut $k $x $y
}

proc draw_pin {name layer x y} {
  draw_square $layer $x $y 0.1
  box values ${x}um ${y}um ${x}um ${y}um
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}

# ------------------------------------------------------------------
# generated devices

# label centres of a generated cell, relative to its lower-left corner
proc cell_labels {cell names} {
  global label_cache
  if {[info exists label_cache($cell)]} { return $label_cache($cell) }
  set current [cellname list self]
  load $cell
  select top cell
  lassign [box values] x0 y0 x1 y1
  set found [dict create _size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
  foreach name $names {
    box values 0 0 0 0
    if {[catch {findlabel $name}]} continue
    lassign [box values] lx0 ly0 lx1 ly1
    dict set found $name [list [expr {($lx0 + $lx1) / 2.0 - $x0}] [expr {($ly0 + $ly1) / 2.0 - $y0}]]
  }
  load $current
  set label_cache($cell) $found
  return $found
}

# place one unit with its lower-left corner at x y; returns its labels and size
proc place_unit {instance gen x y params} {
  global top
  box values ${x}um ${y}um ${x}um ${y}um
  magic::gencell sg13g2::$gen $instance {*}[dict merge [sg13g2::${gen}_defaults] $params]
  select cell $instance
  lassign [box values] bx0 by0
  set cell [instance list celldef $instance]
  select clear
  set found [cell_labels $cell {D S G B R1 R2 C1 C2}]
  dict set found _origin [list $bx0 $by0]
  foreach key {w l nf} {
    if {[dict exists $params $key]} { dict set found _$key [dict get $params $key] }
  }
  return $found
}

# ------------------------------------------------------------------
# terminals: where each unit's nets leave it on metal3, going up or down

# guard ring tap at the middle of its lower bar, or of its upper bar in a
# flipped unit: metal1 widened outward only, since the gate contact sits
# 0.185 um inside the bar
proc body_tap {at net flip mirror} {
  lassign [dict get $at B] x y
  set top [expr {$y + 0.08}]
  set yv [expr {$top - 0.115}]
  set direction down
  if {$flip} {
    set y [expr {$mirror - $y}]
    set top [expr {$y + 0.15}]
    set yv [expr {$y + 0.035}]
    set direction up
  }
  draw_rect metal1 [expr {$x - 0.15}] [expr {$top - 0.23}] [expr {$x + 0.15}] $top
  draw_square metal2 $x $yv 0.2
  draw_cut 1 $x $yv
  draw_cut 2 $x $yv
  return [list $net $x $yv $direction]
}

# list of {net x y direction} for one placed unit; draws the vias that lift each
# terminal to metal3. A flipped transistor sends its drain, source and gate down
# and its body up.
proc unit_terminals {gen labels nets {flip 0}} {
  lassign [dict get $labels _origin] ox oy
  lassign [dict get $labels _size] sx sy
  set points {}
  set at {}
  foreach name {D S G B R1 R2 C1 C2} {
    if {[dict exists $labels $name]} {
      lassign [dict get $labels $name] lx ly
      dict set at $name [list [expr {$ox + $lx}] [expr {$oy + $ly}]]
    }
  }
  if {[string match sg13_hv_* $gen] && [dict get $labels _nf] > 1} {
    return [finger_terminals $labels $nets $flip]
  }
  switch -glob -- $gen {
    sg13_hv_* {
      set mirror [expr {2 * $oy + $sy}]
      set way [expr {$flip ? "down" : "up"}]

      # source and drain: metal2 stripes from the generator, lifted at the end
      # that faces the channel, so that the stubs do not run alongside each
      # other over half the width
      set reach [expr {max(0.0, [dict get $labels _w] / 2.0 - 0.45)}]
      foreach name {D S} {
        lassign [dict get $at $name] x y
        set y [expr {$y + ($flip ? -$reach : $reach)}]
        draw_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
        draw_cut 1 $x $y
        draw_cut 2 $x $y
        lappend points [list [dict get $nets $name] $x $y $way]
      }

      # gate: via1 on the contact facing the channel, metal2 grown outward to its minimum area
      lassign [dict get $at G] x y
      set yb [expr {$mirror - $y}]
      draw_rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
      draw_rect metal1 [expr {$x - 0.215}] [expr {$yb - 0.105}] [expr {$x + 0.215}] [expr {$yb + 0.105}]
      set sign [expr {$flip ? -1 : 1}]
      if {$flip} { set y $yb }
      draw_cut 1 $x $y
      draw_rect metal2 [expr {$x - 0.115}] [expr {min($y - $sign * 0.145, $y + $sign * 0.5)}] \
        [expr {$x + 0.115}] [expr {max($y - $sign * 0.145, $y + $sign * 0.5)}]
      set yv [expr {$y + $sign * 0.3}]
      draw_cut 2 $x $yv
      lappend points [list [dict get $nets G] $x $yv $way]

      # body: the middle of the guard ring's outer bar
      lappend points [body_tap $at [dict get $nets B] $flip $mirror]
    }
    rppd {
      lassign [dict get $at R1] x y
      draw_square metal2 $x $y 0.2
      draw_cut 2 $x $y
      lappend points [list [dict get $nets R1] $x $y up]
      # a strap as tall as the contact's own metal2, which sits off the label
      # by half a grid step on some lengths and left a notch with a thinner one
      lassign [dict get $at R2] x y
      draw_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.185}] [expr {$x + 0.785}] [expr {$y + 0.185}]
      draw_cut 2 [expr {$x + 0.6}] $y
      lappend points [list [dict get $nets R2] [expr {$x + 0.6}] $y down]
      lappend points [body_tap $at [dict get $nets B] 0 0]
    }
    cap_cmim {
      # bottom plate: its metal5 tab, down to metal3
      lassign [dict get $at C2] x y
      draw_landed 4 $x $y 0.2
      draw_landed 3 $x $y 0.2
      lappend points [list [dict get $nets C2] $x $y up]

      # top plate: a TopMetal1 strap to a TopVia1 clear of the plate on the left
      lassign [dict get $at C1] x y
      set xv [expr {$ox - 1.5}]
      draw_rect metal6 [expr {$xv - 0.82}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
      draw_square via5 $xv $y 0.31
      draw_square metal5 $xv $y 0.35
      draw_landed 4 $xv $y 0.2
      draw_landed 3 $xv $y 0.2
      lappend points [list [dict get $nets C1] $xv $y up]
    }
  }
  return $points
}

# terminals of a unit of several fingers, which the generator leaves
# unlabelled and unconnected: source and drain stripes alternate from the
# left, and each finger has a gate contact at both ends
proc finger_terminals {labels nets flip} {
  lassign [dict get $labels _origin] ox oy
  lassign [dict get $labels _size] sx sy
  set w [dict get $labels _w]
  set l [dict get $labels _l]
  set nf [dict get $labels _nf]
  set cx [expr {$ox + $sx / 2.0}]
  set cy [expr {$oy + $sy / 2.0}]
  set sign [expr {$flip ? -1 : 1}]
  set way [expr {$flip ? "down" : "up"}]
  set pitch [expr {$l + 0.38}]
  set points {}

  # every stripe: lifted at the end that faces the channel
  set yt [expr {$cy + $sign * max(0.0, $w / 2.0 - 0.45)}]
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    draw_rect metal2 [expr {$x - 0.2}] [expr {$yt - 0.19}] [expr {$x + 0.2}] [expr {$yt + 0.19}]
    draw_cut 1 $x $yt
    draw_cut 2 $x $yt
    lappend points [list [dict get $nets [expr {$k % 2 ? "D" : "S"}]] $x $yt $way]
  }

  # gate: the contacts joined on metal1 at each end, lifted over the finger
  # right of the middle, between two stripe stubs
  set reach [expr {($nf / 2.0 - 0.5) * $pitch + 0.28}]
  set yg [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
  foreach y [list $yg [expr {2 * $cy - $yg}]] {
    draw_rect metal1 [expr {$cx - $reach}] [expr {$y - 0.105}] [expr {$cx + $reach}] [expr {$y + 0.105}]
  }
  set x [expr {$cx + (($nf % 2) ? 0.0 : 0.5) * $pitch}]
  draw_cut 1 $x $yg
  draw_rect metal2 [expr {$x - 0.115}] [expr {min($yg - $sign * 0.145, $yg + $sign * 0.5)}] \
    [expr {$x + 0.115}] [expr {max($yg - $sign * 0.145, $yg + $sign * 0.5)}]
  set yv [expr {$yg + $sign * 0.3}]
  draw_cut 2 $x $yv
  lappend points [list [dict get $nets G] $x $yv $way]

  lassign [dict get $labels B] bx by
  set at [dict create B [list [expr {$ox + $bx}] [expr {$oy + $by}]]]
  lappend points [body_tap $at [dict get $nets B] $flip [expr {2 * $oy + $sy}]]
  return $points
}

# ------------------------------------------------------------------
# floorplan and wiring

# wire width of a net on its tracks and trunks
proc net_width {net} {
  global wide_nets
  if {[dict exists $wide_nets $net]} { return [dict get $wide_nets $net] }
  return 0.2
}

# units of one device, named as in the floorplan (amp.MXN is xamp's XMXN)
proc device_units {short} {
  global units_of
  lassign [split $short .] instance device
  set full "x${instance}_X$device"
  if {![info exists units_of($full)]} { error "the floorplan names $short, which the netlist lacks" }
  return $units_of($full)
}

# unit names of one floorplan entry: a device, {mix A B ...} interleaving the
# units of several devices evenly, {order A B ... PICKS} taking the next unit
# of device PICK in turn, {part A K} for unit K of A alone, or
# {dummy GEN W L NET} for a shorted dummy. A row may also hold {at X}, which
# moves the next unit right to X um.
proc entry_units {entry} {
  global unit_data
  switch -- [lindex $entry 0] {
    mix {
      set lists {}
      set total 0
      foreach short [lrange $entry 1 end] {
        set list [device_units $short]
        lappend lists $list
        incr total [llength $list]
      }
      set names {}
      set taken [lrepeat [llength $lists] 0]
      for {set k 0} {$k < $total} {incr k} {
        set best -1
        set lag 0
        for {set j 0} {$j < [llength $lists]} {incr j} {
          set n [llength [lindex $lists $j]]
          set t [lindex $taken $j]
          if {$t >= $n} continue
          set behind [expr {double($k + 1) * $n / $total - $t}]
          if {$best < 0 || $behind > $lag} { set best $j; set lag $behind }
        }
        lappend names [lindex $lists $best [lindex $taken $best]]
        lset taken $best [expr {[lindex $taken $best] + 1}]
      }
      return $names
    }
    order {
      set devices [lrange $entry 1 end-1]
      set taken [lrepeat [llength $devices] 0]
      set names {}
      foreach pick [lindex $entry end] {
        set list [device_units [lindex $devices $pick]]
        set k [lindex $taken $pick]
        if {$k >= [llength $list]} { error "the order of $entry runs past [lindex $devices $pick]" }
        lappend names [lindex $list $k]
        lset taken $pick [expr {$k + 1}]
      }
      foreach device $devices k $taken {
        if {$k != [llength [device_units $device]]} { error "the order of $entry leaves out units of $device" }
      }
      return $names
    }
    part {
      lassign $entry - short k
      return [list [lindex [device_units $short] $k]]
    }
    dummy {
      global dummies
      lassign $entry - gen w l net
      set name dummy[incr dummies]
      set unit_data($name) [list $name $gen [list w $w l $l nf 1 guard 1 viagate 0 viasrc 0 viadrn 0] [list D $net G $net S $net B $net]]
      return [list $name]
    }
    default { return [device_units $entry] }
  }
}

proc place_rows {rows ports} {
  global unit_gap units_of unit_data

  # place each row's units apart; rows move into place once the channels are sized
  set row_units {}
  set row_height {}
  set xmax 0
  set count 0
  foreach row $rows {
    set x 0.0
    set height 0.0
    set placed {}
    foreach entry $row {
      if {[lindex $entry 0] eq "at"} {
        set x [expr {max($x, [lindex $entry 1])}]
        continue
      }
      foreach name [entry_units $entry] {
        if {![info exists unit_data($name)]} { error "the floorplan names $name, which the netlist lacks" }
        if {[info exists done($name)]} { error "the floorplan places $name twice" }
        set done($name) 1
        lassign $unit_data($name) device gen params nets
        if {$gen eq "cap_cmim"} { set x [expr {$x + 3.0}] }
        set instance u[incr count]
        set labels [place_unit $instance $gen $x [expr {2000.0 * [llength $row_units]}] $params]
        lassign [dict get $labels _size] sx sy
        lappend placed [list $instance $gen $labels $nets]
        if {[info exists ::env(LAYOUT_DEBUG)]} { puts "  $name [format %.1f $x]" }
        set x [expr {$x + $sx + $unit_gap}]
        set height [expr {max($height, $sy)}]
      }
    }
    lappend row_units $placed
    lappend row_height $height
    puts "row [llength $row_units]: [llength $placed] units, length [format %.1f $x] um, height [format %.1f $height] um"
    set xmax [expr {max($xmax, $x)}]
  }
  foreach name [array names unit_data] {
    if {![info exists done($name)]} { error "the floorplan leaves out $name" }
  }
  return [list $row_units $row_height $xmax]
}

# nets that leave a unit upward and downward, before it is drawn
proc unit_directions {gen nets {flip 0}} {
  switch -glob -- $gen {
    sg13_hv_* {
      set terminals [list [dict get $nets D] [dict get $nets S] [dict get $nets G]]
      if {$flip} { return [list [list [dict get $nets B]] $terminals] }
      return [list $terminals [list [dict get $nets B]]]
    }
    rppd { return [list [list [dict get $nets R1]] [list [dict get $nets R2] [dict get $nets B]]] }
    cap_cmim { return [list [list [dict get $nets C1] [dict get $nets C2]] {}] }
  }
}

# tracks of one group: {net offset} from the group's lower edge, and its height
proc stack_tracks {nets} {
  set offsets {}
  global track_gap
  set y $track_gap
  foreach net $nets {
    set w [net_width $net]
    dict set offsets $net [expr {$y + $w / 2.0}]
    set y [expr {$y + $w + $track_gap}]
  }
  return [list $offsets $y]
}

proc route_core {row_units row_height xmax ports} {
  global top flip_rows
  set nrows [llength $row_units]

  # channel k lies above row k (channel -1 below row 0): the up-going nets of
  # row k take its lower tracks, the down-going nets of row k+1 its upper ones
  for {set k -1} {$k < $nrows} {incr k} { set lower($k) {}; set upper($k) {} }
  for {set r 0} {$r < $nrows} {incr r} {
    foreach unit [lindex $row_units $r] {
      lassign $unit instance gen labels nets
      lassign [unit_directions $gen $nets [expr {$r in $flip_rows}]] ups downs
      foreach net $ups { if {$net ni $lower($r)} { lappend lower($r) $net } }
      foreach net $downs { set c [expr {$r - 1}]; if {$net ni $upper($c)} { lappend upper($c) $net } }
    }
  }

  # channel heights, then the row origins
  set y 0.0
  for {set k -1} {$k < $nrows} {incr k} {
    lassign [stack_tracks $lower($k)] low_off low_h
    lassign [stack_tracks $upper($k)] up_off up_h
    set channel_y($k) $y
    set channel_low($k) $low_off
    set channel_up($k) [dict map {net off} $up_off {expr {$off + $low_h}}]
    set y [expr {$y + $low_h + $up_h + 1.0}]
    if {$k + 1 < $nrows} {
      set row_y([expr {$k + 1}]) $y
      set y [expr {$y + [lindex $row_height [expr {$k + 1}]]}]
    }
  }
  set ymax $y

  # move the rows into place and lift their terminals to metal3
  set stubs {}
  set metal5_blocks {}
  for {set r 0} {$r < $nrows} {incr r} {
    foreach unit [lindex $row_units $r] {
      lassign $unit instance gen labels nets
      set dy [expr {$row_y($r) - 2000.0 * $r}]

      # push transistors and capacitors against the channel that takes their
      # signal stubs; only resistors use both channels
      lassign [dict get $labels _size] sx sy
      if {$gen ne "rppd" && $r ni $flip_rows} {
        set dy [expr {$dy + [lindex $row_height $r] - $sy}]
      }
      select cell $instance
      if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
      select clear
      lassign [dict get $labels _origin] ox oy
      dict set labels _origin [list $ox [expr {$oy + $dy}]]
      if {$gen eq "cap_cmim"} {
        set oy [expr {$oy + $dy}]
        lappend metal5_blocks [list [expr {$ox - 2.6}] [expr {$oy - 0.5}] [expr {$ox + $sx + 0.5}] [expr {$oy + $sy + 0.5}]]
      }
      foreach point [unit_terminals $gen $labels $nets [expr {$r in $flip_rows}]] {
        lassign $point net x ty direction
        if {$direction eq "up"} {
          set c $r
          set track [expr {$channel_y($c) + [dict get $channel_low($c) $net]}]
        } else {
          set c [expr {$r - 1}]
          set track [expr {$channel_y($c) + [dict get $channel_up($c) $net]}]
        }
        draw_wire metal3 0.2 $x $ty $x $track
        draw_cut 3 $x $track
        dict lappend stubs "$c $track $net" $x
      }
    }
  }

  # trunks on metal5 for nets on several tracks and for ports, each near the
  # middle of its own stubs so that no track runs further than its devices;
  # a trunk keeps clear of the other trunks and of the capacitors' metal5
  set spans [dict create]
  set xs_of [dict create]
  dict for {key xs} $stubs {
    lassign $key c track net
    dict lappend spans $net $track
    foreach x $xs { dict lappend xs_of $net $x }
  }
  set trunk_x [dict create]
  set taken {}
  foreach net [lsort [dict keys $spans]] {
    set ys [dict get $spans $net]
    if {[llength $ys] < 2 && $net ni $ports} continue
    set w [net_width $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    set xs [lsort -real [dict get $xs_of $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set x [free_trunk_x $want $w $y0 $y1 $taken $metal5_blocks $xmax]
    dict set trunk_x $net $x
    lappend taken [list $x $w $y0 $y1]
  }

  # tracks on metal4, carried to the trunk
  dict for {key xs} $stubs {
    lassign $key c track net
    set w [net_width $net]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk_x $net]} {
      set tx [dict get $trunk_x $net]
      set x0 [expr {min($x0, $tx)}]
      set x1 [expr {max($x1, $tx)}]
      draw_cut 4 $tx $track
    }
    if {$x1 - $x0 < 0.8} { set x1 [expr {$x0 + 0.8}] }
    draw_wire metal4 $w $x0 $track $x1 $track
  }
  foreach trunk $taken net [dict keys $trunk_x] {
    lassign $trunk x w y0 y1
    draw_wire metal5 $w $x $y0 $x $y1 0
    if {$net in $ports} { draw_pin $net metal5 $x [expr {$y1 - 0.2}] }
  }
}

# x of a metal5 trunk near want, clear of the trunks taken and of the blocked
# boxes where their heights overlap; right of every row if nothing nearer is free
proc free_trunk_x {want w y0 y1 taken blocks xmax} {
  set step 0.25
  for {set k 0} {$k < 2000} {incr k} {
    set x [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $step}]
    if {$x < 0.5} continue
    set free 1
    foreach trunk $taken {
      lassign $trunk tx tw ty0 ty1
      if {$ty1 + 0.5 < $y0 || $ty0 - 0.5 > $y1} continue
      if {abs($x - $tx) < ($w + $tw) / 2.0 + 0.4} { set free 0; break }
    }
    if {$free} {
      foreach box $blocks {
        lassign $box bx0 by0 bx1 by1
        if {$by1 < $y0 || $by0 > $y1} continue
        if {$x + $w / 2.0 + 0.5 > $bx0 && $x - $w / 2.0 - 0.5 < $bx1} { set free 0; break }
      }
    }
    if {$free} { return [on_grid $x] }
  }
  error "no room for a trunk near $want"
}

# ------------------------------------------------------------------
# main

drc off
snap internal
set split [dict create]
dict for {short count} $split_units {
  lassign [split $short .] instance device
  dict set split "x${instance}_X$device" $count
}
set finger [dict create]
dict for {short count} $finger_units {
  lassign [split $short .] instance device
  dict set finger "x${instance}_X$device" $count
}
set swap {}
foreach short $swap_ends {
  lassign [split $short .] instance device
  lappend swap "x${instance}_X$device"
}
set cells [read_netlists $netlists]
set ports [dict get $cells $top ports]
set map [dict create]
foreach port $ports { dict set map $port $port }
foreach unit [make_units [flatten_cell $cells $top "" $map]] {
  lassign $unit name device model params terminals
  set gen $model
  set unit_data($name) [list $device $gen $params $terminals]
  lappend units_of($device) $name
}

# wide wires for the supplies and the X and O currents
set wide_nets [dict create VDD 1.0 VSS 1.0 X 0.5 O 0.5]

cellname create $top
load $top
lassign [place_rows $rows $ports] row_units row_height xmax
route_core $row_units $row_height $xmax $ports
file mkdir $out
gds write $out/$top.gds
puts "cfoa_core: wrote $out/$top.gds"
quit -noprompt
