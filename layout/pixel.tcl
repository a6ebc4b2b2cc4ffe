# ODER pixel layout: integrator, event generator and handshake as cell-style groups at a 20 um pitch

set pitch 20.0
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# A stale pixel.mag would be loaded and drawn over
file delete {*}[glob -nocomplain *.mag *.gds]
drc off

# Geometry helpers. Shapes on the routing layers are kept with their net, so that the script
# can refuse two nets that touch or come closer than the layer's spacing.
proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

set via1_centres {}
proc square {layer x y size} {
  global via1_centres
  if {$layer eq "via1"} { lappend via1_centres [list $x $y] }
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set spacing {poly 0.18 metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21}
set shapes {}
proc wire {layer net x1 y1 x2 y2} {
  global shapes
  set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
  rect $layer {*}$box
  lappend shapes [list $layer $net {*}$box]
}
proc pad {layer net x y w h} {
  wire $layer $net [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc place {child name x y} {
  box values 0 0 0 0
  getcell $child child 0 0 parent [snap $x]um [snap $y]um
  identify $name
}

proc rail_net {net} { expr {$net eq "vdd" || $net eq "vss"} }

# Rows are filled by the groups below. A chain alternates diffusion nets and gates
# {device gate_net w l}. A net written ~name is shared diffusion with no contact.
set rows {}
proc chain {row args} {
  global rows
  dict lappend rows $row $args
}

# Integrator: reset switches, the node's half-size dummy and the leakage guard of mid. The
# vreset side of the stack is three fingers (i_m2, i_m5, i_m6), added on the group's left so
# that the node's columns and the generator stay where they were.
proc integrator {} {
  set switch_w 0.3
  set dummy_w 0.15
  set l 0.13
  cell g_p g_n \
    {- mid} [list - [list i_m4 rst_b $dummy_w $l]] {- vreset} [list - [list i_m6 rst $switch_w $l]] {- mid} \
    [list - [list i_m5 rst $switch_w $l]] {- vreset} [list - [list i_m2 rst $switch_w $l]] {- mid} \
    [list - [list i_m1 rst $switch_w $l]] {- node} [list - [list i_m3 rst_b $dummy_w $l]] {- node}
}

# Event generator. The input device and the mirror keep one orientation and a dummy on each
# side, so their surroundings match from pixel to pixel.
proc generator {} {
  set input {0.3 2}
  set mirror {0.8 1.25}
  set switch {0.15 0.13}
  set tail {0.15 2}
  set pullup {0.15 3}
  set finisher {0.15 0.45}
  set clear {0.3 0.13}

  # Input pair side
  chain g_n2 vss [list g_m1_dummy_left vss {*}$input] vss
  chain g_n2 x [list g_m1 vin {*}$input] xs
  chain g_n2 vss [list g_m1_dummy_right vss {*}$input] vss
  chain g_n2 xs [list g_m2 join_g {*}$switch] vsource [list g_m8 vin {*}$tail] join_g

  # Mirror with its cut-off switches
  chain mirror x [list g_m3 clr {*}$switch] top
  chain mirror vdd [list g_m4_dummy_left vdd {*}$mirror] vdd [list g_m4 top {*}$mirror] top \
    [list g_m5 top {*}$mirror] vdd [list g_m6 top {*}$mirror] ~fb [list g_m7 clr {*}$switch] join
  chain mirror vdd [list g_m6_dummy_right vdd {*}$mirror] vdd

  # Comparator and finisher, then the output and clear gates
  cell g_p g_n \
    {vin -} [list [list g_m15 join_g {*}$finisher] -] {~fin node} \
    [list [list g_m25 join_g {*}$finisher] [list g_m12 join_g {*}$switch]] {~fin2 ~join} \
    [list [list g_m14 rst {*}$switch] -] {vdd join} \
    [list [list g_m10 rst_b {*}$switch] [list g_m13 clr_b {*}$switch]] {~jr vin} \
    [list [list g_m11 vin {*}$switch] [list g_m16 clr {*}$clear]] {join_g vss} \
    [list [list g_m9 vbias {*}$pullup] -] {vdd -}
  cell g_p g_n \
    {fire_b fire_b} [list [list g_m17 vin {*}$switch] [list g_m18 vin {*}$switch]] {vdd join_g} {- -} \
    {vdd vss} [list [list g_m20 vin {*}$switch] [list g_m22 vin {*}$switch]] {clr_b ~cn} \
    [list [list g_m19 rst {*}$switch] [list g_m21 rst {*}$switch]] {vdd clr_b} \
    [list [list g_m23 clr_b {*}$switch] -] {clr vss} [list - [list g_m24 clr_b {*}$switch]] {- clr}
}

# Cell-style groups: a pmos row and an nmos row with the channel between them. Columns
# alternate diffusion {pnet nnet} and gates {pdevice ndevice}; a device is {name gate w l} and
# "-" leaves that row empty there. A gate net on both devices of a column is one poly line.
set cells {}
proc cell {prow nrow args} {
  global cells
  set columns $args

  # A later call continues the rows. Its first diffusion column merges with the last one when
  # each row is empty in one of them, else an empty gate column breaks both rows.
  if {[dict exists $cells $prow]} {
    set before [lindex [dict get $cells $prow] 2]
    lassign [lindex $before end] p1 n1
    lassign [lindex $columns 0] p2 n2
    if {($p1 eq "-" || $p2 eq "-") && ($n1 eq "-" || $n2 eq "-")} {
      set merged [list [expr {$p1 eq "-" ? $p2 : $p1}] [expr {$n1 eq "-" ? $n2 : $n1}]]
      set columns [list {*}[lrange $before 0 end-1] $merged {*}[lrange $columns 1 end]]
    } else {
      set columns [list {*}$before {- -} {*}$columns]
    }
  }
  dict set cells $prow [list p $nrow $columns]
  dict set cells $nrow [list n $prow $columns]
}

# Pixel handshake: request latch, reset latch and the current-starved reset timer
proc handshake {} {
  set gate {0.15 0.13}
  set pullup {0.15 0.25}
  set source {0.3 0.25}
  set ramp {0.15 0.3}

  # Column driver, rst_b's pull-up and pull-down, then rst's inverter. h_m22 and h_m19 reach
  # the rst_g line across the pmos row through an empty column, so no pmos diffusion may run on
  # through those two columns.
  cell hs_p hs_n \
    {- col_n} [list - [list h_m18 g {*}$gate]] {- vss} [list - [list h_m22 rst_g {*}$gate]] {vdd rb} \
    [list [list h_m25 rst_g {*}$gate] [list h_m20 rst_g {*}$gate]] {rp1 rst_b} \
    [list [list h_m26 ack {*}$gate] [list h_m21 ack {*}$gate]] {rst_b rb} \
    [list [list h_m28 rst {*}$gate] [list h_m24 rst {*}$gate]] {~rp2 vss} \
    [list [list h_m27 g {*}$gate] [list h_m23 g {*}$gate]] {rp1 rb} {- -} \
    {rst rst} [list [list h_m29 rst_b {*}$pullup] [list h_m30 rst_b {*}$gate]] {vdd vss}

  # Timer ramp and its clear, then the request driver
  cell hs_p hs_n \
    {vdd req_n} [list [list h_m31 vbias {*}$source] [list h_m17 g {*}$gate]] {~m vss} \
    [list [list h_m32 e_b {*}$ramp] [list h_m33 rst_b {*}$gate]] {t t}

  # Event latch with its sensor and global clear
  cell hs_p hs_n \
    {g g} [list [list h_m15 e_b {*}$gate] [list h_m16 e_b {*}$gate]] {e vss} \
    [list [list h_m13 rst {*}$gate] [list h_m34 t {*}$gate]] {~ek e} \
    [list [list h_m12 e_b {*}$gate] [list h_m14 e_b {*}$gate]] {vdd vss} \
    [list - [list h_m19 rst_g {*}$gate]] {- e}
  cell hs_p hs_n \
    {- vss} [list - [list h_m11 rst_b {*}$gate]] {vdd ~ec} \
    [list [list h_m7 e {*}$gate] [list h_m10 e {*}$gate]] {p e_b} \
    [list [list h_m8 f {*}$gate] [list h_m5 f {*}$gate]] {e_b ~sx} \
    [list [list h_m9 req_n {*}$gate] [list h_m6 req_n {*}$gate]] {p vss}

  # Set stage on fire_b and ack
  cell hs_p hs_n \
    {f vss} [list [list h_m2 ack {*}$gate] [list h_m4 ack {*}$gate]] {~ea f} \
    [list [list h_m1 fire_b {*}$gate] [list h_m3 fire_b {*}$gate]] {vdd vss}
}

integrator
generator
handshake

# Chain order and mirroring in each row, chosen so that the lanes stay short
set arrangement {
  mirror {{0 1 2} {1 0 0}}
}
dict for {row plan} $arrangement {
  lassign $plan order flip
  set placed {}
  foreach i $order {
    set c [lindex [dict get $rows $row] $i]
    lappend placed [expr {[lindex $flip $i] ? [lreverse $c] : $c}]
  }
  dict set rows $row $placed
}

# Floor plan, bottom to top. A row faces its channel (up or down), away from its rail.
set floorplan {
  {rail vss}
  {row hs_n n up h}
  {channel h}
  {row hs_p p down h}
  {rail vdd}
  {row g_p p up g}
  {channel g}
  {row g_n n down g}
  {rail vss}
  {row g_n2 n up m}
  {channel m}
  {row mirror p down m}
  {rail vdd}
}

# Channel lanes, bottom first. Nets on one lane share it side by side. Row lines (marked *)
# run the whole pitch so that neighbours abut.
set lanes {
  h {
    {col_n rb t fire_b}
    {g e f}
    {rst_b}
    {rp1 e_b}
    {rst p}
  }
  g {
    {mid vbias}
    {join_g}
    {vin}
    {clr}
    {rst_b}
    {rst}
    {join}
    {fire_b node}
    {clr_b}
  }
  m {
    {vsource*}
    {vin x}
    {xs}
    {join_g}
    {join}
    {clr}
    {top}
  }
}

# Metal3 verticals that carry a net from one of its contacts in a row to its lane in the
# channel across the rail
set crossings {
  fire_b g_p h
  rst hs_p g
  rst_b hs_p g
  vin g_n m
  join_g g_n m
  clr g_n m
  join g_n m
}

# The vbias crossing runs beside the generator's pull-up gate, inside its long column
set bias_offset -1.2

# Left end of the chain rows. The mirror row starts a little later, so that few of its stubs
# face a stub of the same layer.
set row_start 0.7
set row_shift {mirror 0.8}

# Diffusion and contact rules of the drawing (um)
set neck 0.07
set contact 0.16
set gate_to_contact 0.14
set shared_gap 0.35
set rail_gap 0.6
set lane_pitch 0.6

# The outer lanes keep their gate contacts clear of the facing row's gate ends
set lane_margin 0.55

# Row lines that run beside a cell-style row, on its rail side, nearest first. Their gates reach
# them in poly, and the row's rail contacts go up to the rail in metal2 across them.
set row_lines {hs_p {ack rst_g vbias} hs_n {req_n} g_n {vreset}}
proc line_band {row} {
  global row_lines lane_margin lane_pitch rail_gap
  if {![dict exists $row_lines $row]} { return 0 }
  expr {$lane_margin + $lane_pitch * ([llength [dict get $row_lines $row]] - 1) + 0.65 - $rail_gap}
}

proc row_height {row} {
  global rows cells
  set height 0.3
  if {[dict exists $cells $row]} {
    lassign [dict get $cells $row] type - columns
    set side [expr {$type eq "p" ? 0 : 1}]
    foreach {- g} $columns {
      set device [lindex $g $side]
      if {$device ni {- ""}} { set height [expr {max($height, [lindex $device 2])}] }
    }
    return $height
  }
  foreach c [dict get $rows $row] {
    foreach {- g} $c {
      if {$g ne ""} { set height [expr {max($height, [lindex $g 2])}] }
    }
  }
  return $height
}

# Vertical stack
set y 0.0
set rails {}
foreach item $floorplan {
  switch [lindex $item 0] {
    rail {
      if {$y > 0} { set y [expr {$y + $rail_gap - 0.3}] }
      lappend rails [list [lindex $item 1] [expr {$y + 0.3}]]
      set y [expr {$y + 0.6}]
    }
    row {
      lassign $item - row type side channel
      set height [row_height $row]
      if {$side eq "up"} {
        set low [expr {$y - 0.3 + $rail_gap + [line_band $row]}]
        set edge [expr {$low + $height}]
      } else {
        set low $y
        set edge $low
      }
      dict set row_info $row [list $type $side $channel $low $height $edge]
      set y [expr {$low + $height}]
      if {$side eq "down"} { set y [expr {$y + [line_band $row]}] }
    }
    channel {
      set channel [lindex $item 1]
      dict set channel_low $channel $y
      set y [expr {$y + 2 * $lane_margin + $lane_pitch * ([llength [dict get $lanes $channel]] - 1)}]
    }
  }
}
set line_y {}
dict for {row nets} $row_lines {
  lassign [dict get $row_info $row] type side channel low height
  set step [expr {$side eq "up" ? -$lane_pitch : $lane_pitch}]
  set y [expr {$side eq "up" ? $low - $lane_margin : $low + $height + $lane_margin}]
  foreach net $nets {
    dict set line_y [list $channel $net] $y
    set y [expr {$y + $step}]
  }
}

proc lane_y {channel net} {
  global lanes channel_low lane_pitch lane_margin line_y
  if {[dict exists $line_y [list $channel $net]]} { return [dict get $line_y [list $channel $net]] }
  set index 0
  foreach lane [dict get $lanes $channel] {
    foreach name $lane {
      if {[string trimright $name *] eq $net} {
        return [expr {[dict get $channel_low $channel] + $lane_margin + $lane_pitch * $index}]
      }
    }
    incr index
  }
  error "no lane for $net in channel $channel"
}

proc row_line {channel net} {
  global lanes
  foreach lane [dict get $lanes $channel] {
    if {"$net*" in $lane} { return 1 }
  }
  return 0
}

load pixel
box values 0 0 0 0

# Rails with their taps. The taps are psd and nsd, because Magic writes nBuLay over any nwell
# that holds its ntap type, and the pmos devices then lose their well in extraction.
foreach rail $rails {
  lassign $rail net ry
  wire metal1 $net 0 [expr {$ry - 0.3}] $pitch [expr {$ry + 0.3}]
  set tap [expr {$net eq "vss" ? "psd" : "nsd"}]
  rect $tap 0.3 [expr {$ry - 0.15}] [expr {$pitch - 0.3}] [expr {$ry + 0.15}]
  rect [string index $tap 0]sc 0.4 [expr {$ry - 0.08}] [expr {$pitch - 0.4}] [expr {$ry + 0.08}]
}

# Devices, drawn as diffusion strips with shared source and drain
set terminals {}
set row_end {}
foreach item $floorplan {
  if {[lindex $item 0] ne "row"} continue
  set row [lindex $item 1]
  if {[dict exists $cells $row]} continue
  lassign [dict get $row_info $row] type side channel low height edge
  set center [expr {$low + $height / 2.0}]
  set facing [expr {$side eq "up" ? 1 : -1}]
  set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
  set fet [expr {$type eq "n" ? "nmos" : "pmos"}]
  set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
  set rail [expr {$side eq "up" ? $low - $rail_gap : $low + $height + $rail_gap}]
  set x [expr {$row_start + ([dict exists $row_shift $row] ? [dict get $row_shift $row] : 0)}]
  foreach c [dict get $rows $row] {
    set count [llength $c]
    for {set i 0} {$i < $count} {incr i 2} {
      set name [lindex $c $i]
      set contacted [expr {[string index $name 0] ne "~"}]
      set net [string trimleft $name ~]
      set before [expr {$i > 0 ? [lindex $c [expr {$i - 1}] 2] : ""}]
      set after [expr {$i < $count - 1 ? [lindex $c [expr {$i + 1}] 2] : ""}]
      set long [expr {$contacted ? $contact + 2 * $gate_to_contact : $shared_gap}]
      if {$before eq "" || $after eq ""} {
        set long [expr {$contacted ? $gate_to_contact + $contact + $neck : $shared_gap}]
      }
      set region_height [expr {$contacted ? $height : max($before eq "" ? 0 : $before, $after eq "" ? 0 : $after)}]
      set x1 $x
      set x2 [expr {$x + $long}]
      if {$before ne ""} {
        rect $diff $x1 [expr {$center - $before / 2.0}] [expr {$x1 + $neck}] [expr {$center + $before / 2.0}]
        set x1 [expr {$x1 + $neck}]
      }
      set r2 $x2
      if {$after ne ""} {
        rect $diff [expr {$x2 - $neck}] [expr {$center - $after / 2.0}] $x2 [expr {$center + $after / 2.0}]
        set r2 [expr {$x2 - $neck}]
      }
      rect $diff $x1 [expr {$center - $region_height / 2.0}] $r2 [expr {$center + $region_height / 2.0}]
      if {$contacted} {
        set cx [expr {$before eq "" ? $x + $neck + $contact / 2.0 : $x + $gate_to_contact + $contact / 2.0}]
        square $cont $cx $center $contact
        lappend terminals [list $row diffusion $net $cx $center 0 0]
      }
      set x $x2

      # Gate
      if {$after ne ""} {
        lassign [lindex $c [expr {$i + 1}]] device gate w l
        rect $fet $x [expr {$center - $w / 2.0}] [expr {$x + $l}] [expr {$center + $w / 2.0}]
        set reach [expr {$w / 2.0 + 0.18}]
        rect poly $x [expr {$center - $reach}] [expr {$x + $l}] [expr {$center + $reach}]
        lappend terminals [list $row gate $gate [expr {$x + $l / 2.0}] [expr {$center + $facing * $reach}] $l $device]
        set x [expr {$x + $l}]
      }
    }
    set x [expr {$x + 0.25}]
  }
  dict set row_end $row [expr {$x - 0.25}]
  if {$x - 0.25 > $pitch - 0.3} { error "row $row ends at [expr {$x - 0.25}] um, past the pitch" }
}

# Cell-style groups. Diffusion columns are 0.44 um, so that a contact sits 0.14 um from the
# gates on both sides; a gate column is as long as its longer gate.
set diffusion_column [expr {$contact + 2 * $gate_to_contact}]

# Left end of each group, where no crossing lands beside a stub or a via of its own
set cell_start {hs_p 2.4 g_p 1.74}
set gate_x {}
set rail_vias {}
set lane_x {}
dict for {prow info} $cells {
  lassign $info type nrow columns
  if {$type ne "p"} continue
  set starts {}
  set x [dict get $cell_start $prow]
  set count [llength $columns]
  for {set i 0} {$i < $count} {incr i} {
    set column [lindex $columns $i]
    if {$i % 2 == 0} {
      set long $diffusion_column
    } else {
      set long 0.13
      foreach device $column {
        if {$device ne "-"} { set long [expr {max($long, [lindex $device 3])}] }
      }
    }
    lappend starts [list $x [expr {$x + $long}]]
    set x [expr {$x + $long}]
  }
  dict set row_end $prow $x
  dict set row_end $nrow $x
  if {$x > $pitch - 0.3} { error "cell $prow ends at $x um, past the pitch" }

  # Diffusion, gates and contacts, row by row
  foreach row [list $prow $nrow] side {0 1} {
    lassign [dict get $row_info $row] type rowside channel low height
    set center [expr {$low + $height / 2.0}]
    set facing [expr {$rowside eq "up" ? 1 : -1}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nmos" : "pmos"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set band [expr {$rail_gap + [line_band $row]}]
    set rail [expr {$rowside eq "up" ? $low - $band : $low + $height + $band}]
    set entries [lmap column $columns {lindex $column $side}]
    for {set i 0} {$i < $count} {incr i} {
      set entry [lindex $entries $i]
      if {$entry eq "-"} continue
      lassign [lindex $starts $i] x1 x2
      set middle [expr {($x1 + $x2) / 2.0}]
      if {$i % 2 == 1} {
        lassign $entry device gate w l
        rect $diff $x1 [expr {$center - $w / 2.0}] $x2 [expr {$center + $w / 2.0}]
        rect $fet [expr {$middle - $l / 2.0}] [expr {$center - $w / 2.0}] [expr {$middle + $l / 2.0}] [expr {$center + $w / 2.0}]
        continue
      }
      set contacted [expr {[string index $entry 0] ne "~"}]
      set net [string trimleft $entry ~]

      # Each side ends at a gate, runs on through an empty gate column to the same net, or stops
      set ends {}
      set widths {}
      foreach step {-1 1} {
        set gate [lindex $entries [expr {$i + $step}]]
        set next [lindex $entries [expr {$i + 2 * $step}]]
        if {$gate ne "" && $gate ne "-"} {
          lappend ends device
          lappend widths [lindex $gate 2]
        } elseif {$gate eq "-" && $next ni {"" -} && [string trimleft $next ~] eq $net} {
          lappend ends through
          lappend widths $height
        } else {
          lappend ends stop
          lappend widths 0
        }
      }
      set region_height [expr {$contacted ? $height : max(0, [lindex $widths 0], [lindex $widths 1])}]
      set left [expr {$middle - $contact / 2.0 - $neck}]
      set right [expr {$middle + $contact / 2.0 + $neck}]
      switch [lindex $ends 0] {
        device {
          set w [lindex $widths 0]
          rect $diff $x1 [expr {$center - $w / 2.0}] [expr {$x1 + $neck}] [expr {$center + $w / 2.0}]
          set left [expr {$x1 + $neck}]
        }
        through {
          set left [lindex $starts [expr {$i - 1}] 0]
        }
      }
      switch [lindex $ends 1] {
        device {
          set w [lindex $widths 1]
          rect $diff [expr {$x2 - $neck}] [expr {$center - $w / 2.0}] $x2 [expr {$center + $w / 2.0}]
          set right [expr {$x2 - $neck}]
        }
        through {
          set right [lindex $starts [expr {$i + 1}] 1]
        }
      }
      rect $diff $left [expr {$center - $region_height / 2.0}] $right [expr {$center + $region_height / 2.0}]
      if {!$contacted} continue
      square $cont $middle $center $contact
      if {[rail_net $net] && [dict exists $row_lines $row]} {
        pad metal1 $net $middle $center 0.26 0.36
        square via1 $middle $center 0.2
        wire metal2 $net [expr {$middle - 0.1}] [expr {$center + $facing * 0.145}] [expr {$middle + 0.1}] [expr {$rail - $facing * 0.145}]
        square via1 $middle $rail 0.2
        lappend rail_vias [list $middle $rail]
        continue
      }
      if {[rail_net $net]} {
        wire metal1 $net [expr {$middle - 0.13}] [expr {$center + $facing * 0.13}] [expr {$middle + 0.13}] $rail
        continue
      }
      if {[dict exists $line_y [list $channel $net]]} {
        wire metal1 $net [expr {$middle - 0.13}] [expr {$center + $facing * 0.13}] [expr {$middle + 0.13}] [lane_y $channel $net]
        continue
      }
      lappend terminals [list $row cell $net $middle $center 0 0]
      pad metal1 $net $middle $center 0.26 0.36
      square via1 $middle $center 0.2
      set ly [lane_y $channel $net]
      dict lappend lane_x [list $channel $net] $middle
      set other [lindex $columns $i [expr {1 - $side}]]
      if {$other eq $net && $type eq "p"} {
        # Both rows hold this net here: one metal2 line joins the two contacts
        lassign [dict get $row_info $nrow] - - - nlow nheight
        set far [expr {$nlow + $nheight / 2.0}]
        wire metal2 $net [expr {$middle - 0.1}] [expr {min($far, $center) - 0.145}] [expr {$middle + 0.1}] [expr {max($far, $center) + 0.145}]
      } elseif {$other ne $net} {
        wire metal2 $net [expr {$middle - 0.1}] [expr {$center - $facing * 0.145}] [expr {$middle + 0.1}] [expr {$ly + $facing * 0.145}]
      }
      if {$type eq "p" || $other ne $net} { square via1 $middle $ly 0.2 }
    }
  }

  # Gates: one poly line when both devices of a column share their gate net, else a stub each
  lassign [dict get $row_info $prow] - - channel plow pheight
  lassign [dict get $row_info $nrow] - - - nlow nheight
  set pcenter [expr {$plow + $pheight / 2.0}]
  set ncenter [expr {$nlow + $nheight / 2.0}]
  for {set i 1} {$i < $count} {incr i 2} {
    lassign [lindex $columns $i] pdevice ndevice
    lassign [lindex $starts $i] x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    foreach device [list $pdevice $ndevice] {
      if {$device ne "-"} { dict set gate_x [lindex $device 0] $middle }
    }
    set nets {}
    foreach device [list $pdevice $ndevice] center [list $pcenter $ncenter] facing {-1 1} {
      if {$device eq "-"} continue
      lassign $device name gate w l
      set reach [expr {$w / 2.0 + 0.18}]
      rect poly [expr {$middle - $l / 2.0}] [expr {$center - $reach}] [expr {$middle + $l / 2.0}] [expr {$center + $reach}]
      set ly [lane_y $channel $gate]
      set toward [expr {$ly > $center ? 1 : -1}]
      wire poly $gate [expr {$middle - 0.065}] [expr {$center + $toward * $reach}] [expr {$middle + 0.065}] $ly
      if {$gate ni $nets} {
        lappend nets $gate
        pad poly $gate $middle $ly 0.3 0.3
        square polycont $middle $ly 0.16
        if {![dict exists $line_y [list $channel $gate]]} { dict lappend lane_x [list $channel $gate] $middle }
      }
    }
  }
}

# Terminals: rail nets straight to their rail, the others up a stub to their lane.
# Diffusion stubs are metal2 from a via1 on the contact, gate stubs are poly.
foreach term $terminals {
  lassign $term row kind net x y l device
  if {$kind eq "cell"} continue
  lassign [dict get $row_info $row] type side channel low height edge
  set facing [expr {$side eq "up" ? 1 : -1}]
  set rail [expr {$side eq "up" ? $low - $rail_gap : $low + $height + $rail_gap}]
  if {[rail_net $net]} {
    if {$kind eq "diffusion"} {
      wire metal1 $net [expr {$x - 0.13}] [expr {$y + $facing * 0.13}] [expr {$x + 0.13}] $rail
    } else {
      # Dummy gate: a contact on the rail side, inside the rail gap
      set tip [expr {$rail + $facing * 0.37}]
      set stub [expr {min($l, 0.3)}]
      set gate_end [expr {$y - $facing * 2 * ($y - ($low + $height / 2.0))}]
      wire poly $net [expr {$x - $stub / 2}] $gate_end [expr {$x + $stub / 2}] $tip
      pad poly $net $x $tip 0.3 0.3
      square polycont $x $tip 0.16
      wire metal1 $net [expr {$x - 0.13}] $rail [expr {$x + 0.13}] [expr {$tip + $facing * 0.13}]
    }
    continue
  }
  set ly [lane_y $channel $net]
  dict lappend lane_x [list $channel $net] $x
  if {$kind eq "diffusion"} {
    pad metal1 $net $x $y 0.26 0.36
    square via1 $x $y 0.2
    wire metal2 $net [expr {$x - 0.1}] [expr {$y - $facing * 0.145}] [expr {$x + 0.1}] [expr {$ly + $facing * 0.145}]
    square via1 $x $ly 0.2
  } else {
    wire poly $net [expr {$x - 0.065}] $y [expr {$x + 0.065}] $ly
    pad poly $net $x $ly 0.3 0.3
    square polycont $x $ly 0.16
  }
}

# Crossings between channels on metal3, from a stack on the contact to one on the far lane
proc first_contact {row net} {
  global terminals
  foreach term $terminals {
    lassign $term r kind n x y
    if {$r eq $row && $kind in {diffusion cell} && $n eq $net} { return [list $x $y] }
  }
  error "no contact of $net in row $row"
}
proc lane_stack {net x y} {
  square via1 $x $y 0.2
  square via2 $x $y 0.2
  pad metal2 $net $x $y 0.38 0.38
}
set crossing_x {}
foreach {net row far} $crossings {
  lassign [first_contact $row $net] cx cy
  set ly [lane_y $far $net]
  dict lappend lane_x [list $far $net] $cx
  square via2 $cx $cy 0.2
  lane_stack $net $cx $ly
  lappend crossing_x $cx
  wire metal3 $net [expr {$cx - 0.1}] [expr {min($cy, $ly) - 0.145}] [expr {$cx + 0.1}] [expr {max($cy, $ly) + 0.145}]
}
set bias_x [expr {[dict get $gate_x g_m9] + $bias_offset}]
foreach channel {h g} {
  set ly [lane_y $channel vbias]
  dict lappend lane_x [list $channel vbias] $bias_x
  lane_stack vbias $bias_x $ly
}
wire metal3 vbias [expr {$bias_x - 0.1}] [expr {[lane_y h vbias] - 0.145}] [expr {$bias_x + 0.1}] [expr {[lane_y g vbias] + 0.145}]

# Integration capacitor and photodiode window above the last rail
set top_rail [lindex $rails end 1]
set window_x 14.5
set window_y [expr {$top_rail + 1.1}]
# The node and t go up to their capacitors from a contact of their own
lassign [first_contact g_n node] node_x node_contact_y
set cint_x [expr {$node_x + 3.97}]
set cint_y [expr {$top_rail + 0.8 + 3.31}]
set height [expr {$cint_y + 3.31 + 0.15}]

# Timer capacitor above the handshake's pmos row
lassign [first_contact hs_p t] t_x timer_y
set timer_x [expr {$t_x - 2.4}]
# Its vss strap keeps the via spacing to the rail vias of the nmos row below
set timer_strap_x [expr {$timer_x - 2.0}]

# Row lines beside the cell-style rows
dict for {key y} $line_y {
  set net [lindex $key 1]
  wire metal1 $net 0 [expr {$y - 0.105}] $pitch [expr {$y + 0.105}]
}

# Lanes
dict for {key xs} $lane_x {
  lassign $key channel net
  set ly [lane_y $channel $net]
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
  if {$x2 - $x1 < 0.45} {
    set middle [expr {($x1 + $x2) / 2}]
    set x1 [expr {$middle - 0.225}]
    set x2 [expr {$middle + 0.225}]
  }
  if {[row_line $channel $net]} {
    set x1 0
    set x2 $pitch
  }
  wire metal1 $net $x1 [expr {$ly - 0.105}] $x2 [expr {$ly + 0.105}]
}

# Stacks from a lane up to metal4
proc stack {net x y} {
  square via1 $x $y 0.2
  square via2 $x $y 0.2
  square via3 $x $y 0.2
  pad metal2 $net $x $y 0.38 0.38
  pad metal3 $net $x $y 0.38 0.38
}

# Integration capacitor from the kit's generator, its node reached by metal4 and TopMetal1
load scratch
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim tmp w 5.42 l 5.42
set cint_cell [lindex [cellname list children scratch] 0]
select cell tmp
delete
load pixel
place $cint_cell c_int $cint_x $cint_y
stack node $node_x $node_contact_y
wire metal4 node [expr {$node_x - 0.1}] [expr {$node_contact_y - 0.145}] [expr {$node_x + 0.1}] [expr {$cint_y + 0.145}]
square via5 $node_x $cint_y 0.62
square via4 $node_x $cint_y 0.2
rect metal6 [expr {$node_x - 0.63}] [expr {$cint_y - 0.82}] [expr {$cint_x - 2.4}] [expr {$cint_y + 0.82}]

# The 0.6 um bottom-plate margin is too short for the via4 rule (0.81 um from the MIM), so
# the vss via4 of each capacitor sits on a metal5 tab.
set vss_middle [lindex $rails 2 1]
set cint_tab_x [expr {$cint_x + 1.93}]
set tab_keepout $crossing_x
foreach via $rail_vias {
  lassign $via x y
  if {abs($y - $vss_middle) < 0.01} { lappend tab_keepout $x }
}
while {[lsearch -exact [lmap x $tab_keepout {expr {abs($x - $cint_tab_x) < 0.6}}] 1] >= 0} {
  set cint_tab_x [expr {$cint_tab_x - 0.3}]
}
set cint_tab_y [expr {$cint_y - 3.62}]
rect metal5 [expr {$cint_tab_x - 0.2}] [expr {$cint_tab_y - 0.2}] \
  [expr {$cint_tab_x + 0.2}] [expr {$cint_y - 3.2}]
square via4 $cint_tab_x $cint_tab_y 0.2
stack vss $cint_tab_x $vss_middle
wire metal4 vss [expr {$cint_tab_x - 0.1}] [expr {$vss_middle - 0.145}] \
  [expr {$cint_tab_x + 0.1}] [expr {$cint_tab_y + 0.145}]

# The generator cannot draw the 1.14 um timer capacitor (its minimum is 2 um), so the MIM
# contact is painted and TopMetal1 widened to its 1.64 um minimum. It is 1.145 um long
# because 1.14 x 1.14 um falls short of the 1.3 um2 MIM area rule (MIM.f).
rect metal5 [expr {$timer_x - 1.17}] [expr {$timer_y - 1.175}] \
  [expr {$timer_x + 1.17}] [expr {$timer_y + 1.175}]
rect mimcc [expr {$timer_x - 0.57}] [expr {$timer_y - 0.5725}] \
  [expr {$timer_x + 0.57}] [expr {$timer_y + 0.5725}]
rect metal6 [expr {$timer_x - 0.82}] [expr {$timer_y - 0.82}] [expr {$t_x + 0.63}] [expr {$timer_y + 0.82}]
square via5 $t_x $timer_y 0.62
square via4 $t_x $timer_y 0.2
stack t $t_x $timer_y
pad metal4 t $t_x $timer_y 0.38 0.38
set vss_bottom [lindex $rails 0 1]
rect metal5 [expr {$timer_strap_x - 0.145}] [expr {$timer_y - 0.2}] [expr {$timer_x - 1.17}] [expr {$timer_y + 0.2}]
square via4 $timer_strap_x $timer_y 0.2
stack vss $timer_strap_x $vss_bottom
wire metal4 vss [expr {$timer_strap_x - 0.1}] [expr {$vss_bottom - 0.145}] \
  [expr {$timer_strap_x + 0.1}] [expr {$timer_y + 0.145}]

# Supply straps between rails of one kind
proc strap {net x from to} {
  stack $net $x $from
  stack $net $x $to
  wire metal4 $net [expr {$x - 0.1}] [expr {$from - 0.145}] [expr {$x + 0.1}] [expr {$to + 0.145}]
}
strap vdd 18.8 [lindex $rails 1 1] $top_rail
strap vss 19.4 $vss_bottom $vss_middle

# N-wells over the pmos rows and their rails
proc row_span {row} {
  global row_info
  lassign [dict get $row_info $row] - - - low height
  list $low [expr {$low + $height}]
}
set vdd_middle [lindex $rails 1 1]
rect nwell 0 [expr {[lindex [row_span hs_p] 0] - 0.31}] $pitch [expr {[lindex [row_span g_p] 1] + 0.31}]
rect nwell 0 [expr {[lindex [row_span mirror] 0] - 0.31}] $pitch [expr {$top_rail + 0.6}]

# Ports
proc port_label {name layer x y index} {
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  label $name c $layer
  port make $index
}
port_label vdd metal1 0.3 $vdd_middle 1
port_label vss metal1 0.3 $vss_bottom 2
port_label node metal6 [expr {$node_x + 0.8}] $cint_y 3
set index 4
foreach {net channel} {vreset g vsource m vbias h ack h rst_g h req_n h} {
  port_label $net metal1 [expr {$pitch - 0.3}] [lane_y $channel $net] $index
  incr index
}
set col_x [tcl::mathfunc::min {*}[dict get $lane_x {h col_n}]]
port_label col_n metal1 [expr {$col_x - 0.12}] [lane_y h col_n] 10

# Two nets on one routing layer must keep the layer's spacing
set clashes 0
set count [llength $shapes]
for {set i 0} {$i < $count} {incr i} {
  lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
  set space [dict get $spacing $layer]
  for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
    lassign [lindex $shapes $j] other onet bx1 by1 bx2 by2
    if {$other ne $layer || $onet eq $net} continue
    if {$ax1 < $bx2 + $space - 1e-6 && $bx1 < $ax2 + $space - 1e-6 &&
        $ay1 < $by2 + $space - 1e-6 && $by1 < $ay2 + $space - 1e-6} {
      puts "clash on $layer: $net [snap $ax1] [snap $ay1] [snap $ax2] [snap $ay2] and $onet\
        [snap $bx1] [snap $by1] [snap $bx2] [snap $by2]"
      incr clashes
    }
  }
}
# Vias of one net must keep the via spacing too (V1.b, 0.22 um)
set count [llength $via1_centres]
for {set i 0} {$i < $count} {incr i} {
  lassign [lindex $via1_centres $i] ax ay
  for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
    lassign [lindex $via1_centres $j] bx by
    set dx [expr {abs($ax - $bx)}]
    set dy [expr {abs($ay - $by)}]
    if {$dx < 0.42 - 1e-6 && $dy < 0.42 - 1e-6 && ($dx > 1e-6 || $dy > 1e-6)} {
      puts "clash on via1: [snap $ax] [snap $ay] and [snap $bx] [snap $by]"
      incr clashes
    }
  }
}
if {$clashes} { error "$clashes clashes between nets" }

# Nothing may reach into the photodiode window
box values ${window_x}um [snap $window_y]um [snap [expr {$window_x + 5.0}]]um [snap [expr {$window_y + 5.0}]]um
select area
if {[lindex [what -list] 0] ne "" || [lindex [what -list] 2] ne ""} {
  error "the photodiode window holds [what -list]"
}
select clear

# Output
cellname delete scratch
select top cell
lassign [box values] x1 y1 x2 y2
puts "pixel: pitch $pitch um, height [snap $height] um,\
  bounding box [snap [expr {$x2 - $x1}]] x [snap [expr {$y2 - $y1}]] um,\
  photodiode window x $window_x to [snap [expr {$window_x + 5.0}]] um,\
  y [snap $window_y] to [snap [expr {$window_y + 5.0}]] um"
dict for {row end} $row_end { puts "row $row ends at [snap $end] um" }
save pixel
writeall force
gds write pixel.gds
quit -noprompt
