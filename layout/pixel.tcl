# ODER pixel layout: integrator, event generator and pixel handshake at a 20 um pitch

set pitch 20.0
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out

# A stale pixel.mag would be loaded and drawn over
file delete {*}[glob -nocomplain *.mag *.gds]
random seed 1
drc off

# Devices: name, nmos or pmos, w, l, drain, gate, source (bulk on vss or vdd)
set devices {
  i_m1 n 0.3 0.13 node rst mid
  i_m2 n 0.3 0.13 mid rst vreset
  i_m3 n 0.15 0.13 node rst_b node
  i_m4 n 0.15 0.13 mid rst_b vreset
  g_m1 n 0.3 2 x vin xs
  g_m1_dummy_left n 0.3 2 vss vss vss
  g_m1_dummy_right n 0.3 2 vss vss vss
  g_m2 n 0.15 0.13 xs join_g vsource
  g_m3 p 0.15 0.13 x clr top
  g_m4 p 0.8 1.25 top top vdd
  g_m5 p 0.8 1.25 top top vdd
  g_m6 p 0.8 1.25 fb top vdd
  g_m4_dummy_left p 0.8 1.25 vdd vdd vdd
  g_m6_dummy_right p 0.8 1.25 vdd vdd vdd
  g_m7 p 0.15 0.13 join clr fb
  g_m8 n 0.15 2 join_g vin vsource
  g_m9 p 0.15 3 join_g vbias vdd
  g_m10 p 0.15 0.13 jr rst_b vdd
  g_m11 p 0.15 0.13 join_g vin jr
  g_m12 n 0.15 0.13 node join_g join
  g_m13 n 0.15 0.13 join clr_b vin
  g_m14 p 0.15 0.13 fin2 rst vdd
  g_m25 p 0.15 0.45 fin2 join_g fin
  g_m15 p 0.15 0.45 vin join_g fin
  g_m16 n 0.3 0.13 vin clr vss
  g_m17 p 0.15 0.13 fire_b vin vdd
  g_m18 n 0.15 0.13 fire_b vin join_g
  g_m19 p 0.15 0.13 clr_b rst vdd
  g_m20 p 0.15 0.13 clr_b vin vdd
  g_m21 n 0.15 0.13 clr_b rst cn
  g_m22 n 0.15 0.13 cn vin vss
  g_m23 p 0.15 0.13 clr clr_b vdd
  g_m24 n 0.15 0.13 clr clr_b vss
  h_m1 p 0.15 0.13 ea fire_b vdd
  h_m2 p 0.15 0.13 e ack ea
  h_m3 n 0.15 0.13 e done vss
  h_m4 p 0.15 0.13 e_b e vdd
  h_m5 n 0.15 0.13 e_b e vss
  h_m6 p 0.15 0.13 ek1 e_b vdd
  h_m7 p 0.15 0.13 e done ek1
  h_m8 n 0.15 0.13 e e_b ek2
  h_m9 n 0.15 0.13 ek2 fire_b vss
  h_m10 n 0.15 0.13 req_n e vss
  h_m11 n 0.15 0.13 col_n e vss
  h_m12 n 0.15 0.13 rst_b rst_g vss
  h_m13 n 0.15 0.13 rst_b ack rb
  h_m14 n 0.15 0.13 rb e vss
  h_m15 n 0.15 0.13 rb rst vss
  h_m16 p 0.3 0.13 rp1 rst_g vdd
  h_m17 p 0.3 0.13 rst_b ack rp1
  h_m18 p 0.15 0.13 rp2 e rp1
  h_m19 p 0.3 0.13 rst_b rst rp2
  h_m20 p 0.3 0.13 rst rst_b vdd
  h_m21 n 0.15 0.13 rst rst_b vss
  h_m22 n 0.15 0.13 t rst_b vss
  h_m23 p 0.3 0.25 m vbias vdd
  h_m24 p 0.15 0.13 m2 rst_b m
  h_m25 p 0.15 0.13 t done m2
  h_m26 n 0.15 0.13 yb t vss
  h_m27 n 0.15 0.13 yb done k
  h_m28 n 0.15 0.13 k rst vss
  h_m29 p 0.15 0.13 yb rst vdd
  h_m30 p 0.3 0.13 done yb vdd
  h_m31 n 0.15 0.13 done yb vss
}

# Floor plan, bottom to top. A row faces its channel (up or down).
set floorplan {
  {rail vss}
  {row n1 up {h_m3 h_m8 h_m9 h_m5 h_m10 h_m11 h_m14 h_m13 h_m12 h_m15 h_m22 h_m26 h_m27 h_m28 h_m31}}
  {channel 1}
  {row p1 down {h_m1 h_m2 h_m7 h_m6 h_m4 h_m18 h_m16 h_m17 h_m19 h_m20 h_m24 h_m23 h_m25 h_m29 h_m30}}
  {rail vdd}
  {row p2 up {g_m10 g_m11 g_m14 g_m25 g_m15 g_m17 g_m19 g_m20}}
  {channel 2}
  {row n2 down {g_m16 g_m18 g_m22 g_m21 g_m24 h_m21 i_m4 i_m2 i_m1 i_m3}}
  {rail vss}
  {row n3 up {g_m1_dummy_left g_m1 g_m1_dummy_right g_m8 g_m2 g_m12 g_m13}}
  {channel 3}
  {row p3 down {g_m4_dummy_left g_m4 g_m5 g_m6 g_m6_dummy_right g_m3 g_m7 g_m9 g_m23}}
  {rail vdd}
}

# Channel tracks, bottom slot first: net and layer. A net marked lower or upper takes only
# the stubs of the row below or above its channel.
set tracks {
  1 {
    {req_n m3 ek2 m1 rb m1 k m1}
    {e m1 done/lower m3}
    {rst_g m3 ea m1}
    {fire_b m3 e_b m1 col_n m3 rst m3}
    {ack m3 ek1 m1 rp2 m1 yb m1}
    {vbias m3}
    {done/upper m3}
    {t m3}
    {rst_b m3 m m1}
    {rp1 m1 m2 m1}
  }
  2 {
    {jr m1 rst_b/lower m3 fin2 m1 fin m1}
    {join_g m3}
    {fire_b m3}
    {rst/lower m3}
    {vin m3}
    {clr m3}
    {clr_b m3}
    {rst/upper m3 mid m1}
    {rst_b/upper m3}
    {vreset m3 node m3 cn m1}
  }
  3 {
    {x m1}
    {vsource m3 xs m1}
    {vin m3}
    {vreset m3 top m1}
    {join_g m3}
    {clr m3}
    {node m3 join m1}
    {fb m1 clr_b m3}
    {vbias m3}
  }
}

# Row lines run the full pitch so that neighbors abut
set row_lines {req_n 1 rst_g 1 ack 1 vbias 1 vreset 3 vsource 3}

# Metal4 verticals between channels, and the jumper of the split done track
set verticals {
  fire_b 3.0 join_g 5.1 vin 6.0 col_n 6.67 vreset 9.0 rst_b 9.6 clr 10.2 rst 11.3 node 12.6
  done 13.0 clr_b 13.4 t 13.6 vbias 14.1
}

# Photodiode window: x 14.5 to 19.5 um and 5 um high, in the middle band above the first vdd
# rail. Nothing is drawn there on any layer, and the middle band's rows stop short of it.
set window_x 14.5

# Geometry helpers
proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

proc square {layer x y size} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc place {child name x y} {
  box values 0 0 0 0
  getcell $child child 0 0 parent [snap $x]um [snap $y]um
  identify $name
}

# Device cells from the kit's generator, one for each size and contact side
load scratch
proc device_cell {type w l up} {
  global cells
  set key "$type $w $l $up"
  if {[info exists cells($key)]} { return $cells($key) }
  load scratch
  box values 0 0 0 0
  set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
  magic::gencell sg13g2::$model tmp w $w l $l nf 1 m 1 topc $up botc [expr {1 - $up}] \
    guard 0 viasrc 0 viadrn 0 viagate 0
  set child [lindex [cellname list children scratch] 0]
  select cell tmp
  delete
  load $child
  select top cell
  set bbox [box values]
  box values -10um -10um 10um 10um
  select area label
  set terminals {}
  foreach text [setlabel text] place [setlabel box] {
    dict set terminals $text [lrange $place 0 1]
  }
  set cells($key) [list $child $bbox $terminals]
  return $cells($key)
}


proc rail_net {net} { expr {$net eq "vdd" || $net eq "vss"} }

foreach {name type w l drain gate source} $devices {
  dict set device $name [list $type $w $l [dict create D $drain G $gate S $source]]
}

# Rows, rails and channels that belong together
set last_channel 0
set rail_count 0
foreach item $floorplan {
  switch [lindex $item 0] {
    rail { incr rail_count }
    channel { set last_channel [lindex $item 1] }
    row {
      lassign $item - row side
      if {$side eq "up"} {
        dict set row_rail $row [expr {$rail_count - 1}]
        dict set row_channel $row [expr {$last_channel + 1}]
      } else {
        dict set row_rail $row $rail_count
        dict set row_channel $row $last_channel
      }
    }
  }
}

# Track of every net in every channel
dict for {channel slots} $tracks {
  set slot 0
  foreach entry $slots {
    foreach {name lane} $entry {
      lassign [split $name /] net part
      dict set track_of [list $channel $net $part] [list $slot $lane]
    }
    incr slot
  }
}

# Rows are packed from the left. Source and drain stubs stand at least 0.45 um off the gate
# stub, so that the three metal2 stubs of a device keep their spacing. On long devices they
# move 0.05 um out, clear of the wide gate contact. At L = 0.45 um the gate's metal1 reaches
# 0.255 um out while the contact is still close in, so those stubs move 0.14 um out.
proc stub_column {contact} {
  set contact [expr {abs($contact)}]
  if {$contact < 0.4} { return 0.45 }
  if {$contact < 0.6} { return [expr {$contact + 0.14}] }
  expr {$contact + 0.05}
}
set gap 0.22
foreach item $floorplan {
  if {[lindex $item 0] ne "row"} continue
  lassign $item - row side order
  set up [expr {$side eq "up"}]
  set x 0.12
  foreach name $order {
    lassign [dict get $device $name] type w l nets
    lassign [device_cell $type $w $l $up] child bbox terminals
    set half [expr {abs([lindex [dict get $terminals D] 0]) + 0.15}]
    set column [stub_column [lindex [dict get $terminals D] 0]]
    set left [expr {[rail_net [dict get $nets D]] ? $half : max($half, $column + 0.145)}]
    set right [expr {[rail_net [dict get $nets S]] ? $half : max($half, $column + 0.145)}]
    set center [expr {$x + $left}]
    set x [expr {$center + $right + $gap}]
    dict set placed $name [list $row $up $center $child $bbox $terminals]
  }
  set end [expr {$x - $gap}]
  set limit [expr {$row in {p2 n2} ? $window_x - 0.5 : $pitch - 0.12}]
  if {$end > $limit} { error "row $row ends at $end um, past $limit um" }
}

# Vertical stack: rails 0.6 um, rows on a common contact line, channel slots 0.5 um apart
proc row_extent {row up} {
  global placed
  set below 0.0
  set above 0.0
  dict for {name info} $placed {
    lassign $info r - - - bbox terminals
    if {$r ne $row} continue
    set contact [lindex [dict get $terminals D] 1]
    set gate [lindex [dict get $terminals G] 1]
    if {$up} {
      set below [expr {max($below, $contact - [lindex $bbox 1])}]
      set above [expr {max($above, max([lindex $bbox 3], $gate + 0.215) - $contact)}]
    } else {
      set below [expr {max($below, $contact - min([lindex $bbox 1], $gate - 0.215))}]
      set above [expr {max($above, [lindex $bbox 3] - $contact)}]
    }
  }
  list $below $above
}

set y 0.0
set rails {}
foreach item $floorplan {
  switch [lindex $item 0] {
    rail {
      if {$y > 0} { set y [expr {$y + 0.2}] }
      lappend rails [list [lindex $item 1] [expr {$y + 0.3}]]
      set y [expr {$y + 0.6}]
    }
    row {
      lassign $item - row side
      lassign [row_extent $row [expr {$side eq "up"}]] below above
      if {$side eq "up"} { set y [expr {$y + 0.2}] }
      dict set contact_line $row [expr {$y + $below}]
      set y [expr {$y + $below + $above}]
    }
    channel {
      set channel [lindex $item 1]
      dict set first_slot $channel [expr {$y + 0.3}]
      set y [expr {$y + 0.6 + 0.5 * ([llength [dict get $tracks $channel]] - 1)}]
    }
  }
}
set window_y [expr {[lindex $rails 1 1] + 0.8}]
if {$window_y + 5.0 > [lindex $rails 2 1] - 0.5} { error "the middle band is too low for the window" }
set height $y

proc slot_y {channel slot} {
  global first_slot
  expr {[dict get $first_slot $channel] + 0.5 * $slot}
}

proc track {channel net part} {
  global track_of
  foreach key [list [list $channel $net $part] [list $channel $net {}]] {
    if {[dict exists $track_of $key]} { return [concat $key [dict get $track_of $key]] }
  }
  error "no track for $net in channel $channel"
}

# Integration capacitor from the kit's generator
load scratch
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim tmp w 5.42 l 5.42
set cint_cell [lindex [cellname list children scratch] 0]
select cell tmp
delete

# Pixel cell
load pixel
box values 0 0 0 0

# Rails with their taps. The taps are psd and nsd, because Magic writes nBuLay over any nwell
# that holds its ntap type, and the pmos devices then lose their well in extraction.
foreach rail $rails {
  lassign $rail net ry
  rect metal1 0 [expr {$ry - 0.3}] $pitch [expr {$ry + 0.3}]
  set tap [expr {$net eq "vss" ? "psd" : "nsd"}]
  rect $tap 0.3 [expr {$ry - 0.15}] [expr {$pitch - 0.3}] [expr {$ry + 0.15}]
  rect [string index $tap 0]sc 0.4 [expr {$ry - 0.08}] [expr {$pitch - 0.4}] [expr {$ry + 0.08}]
}

# Devices and their stubs into the channels
set stub_x {}
set track_vias {}
dict for {name info} $placed {
  lassign $info row up center child bbox terminals
  lassign [dict get $device $name] type w l nets
  set origin [expr {[dict get $contact_line $row] - [lindex [dict get $terminals D] 1]}]
  place $child $name $center $origin
  set channel [dict get $row_channel $row]
  set part [expr {$up ? "lower" : "upper"}]
  set rail_y [lindex $rails [dict get $row_rail $row] 1]

  # Dummies: every terminal on the rail
  if {[rail_net [dict get $nets D]] && [rail_net [dict get $nets G]] && [rail_net [dict get $nets S]]} {
    lassign [dict get $terminals D] dx
    lassign [dict get $terminals S] sx
    set gy [expr {$origin + [lindex [dict get $terminals G] 1]}]
    rect metal1 [expr {$center + $dx - 0.13}] $rail_y [expr {$center + $sx + 0.13}] \
      [expr {$gy + ($up ? 0.1 : -0.1)}]
    continue
  }

  foreach terminal {D G S} {
    set net [dict get $nets $terminal]
    lassign [dict get $terminals $terminal] tx ty
    set x [expr {$center + $tx}]
    set y [expr {$origin + $ty}]
    if {[rail_net $net]} {
      rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $rail_y
      continue
    }
    if {$terminal eq "G"} {
      set sx $x
      if {$up} {
        rect metal1 [expr {$sx - 0.145}] [expr {$y - 0.105}] [expr {$sx + 0.145}] [expr {$y + 0.215}]
      } else {
        rect metal1 [expr {$sx - 0.145}] [expr {$y - 0.215}] [expr {$sx + 0.145}] [expr {$y + 0.105}]
      }
    } else {
      # The landing pad grows toward the rail only, away from the gate contact
      set sx [expr {$center + ($tx < 0 ? -1 : 1) * [stub_column $tx]}]
      set toward [expr {$up ? 1 : -1}]
      rect metal1 [expr {$sx - 0.145}] [expr {$y + $toward * 0.105}] \
        [expr {$sx + 0.145}] [expr {$y - $toward * 0.235}]
      rect metal1 [expr {min($x, $sx)}] [expr {$y - 0.08}] [expr {max($x, $sx)}] [expr {$y + 0.08}]
    }
    square via1 $sx $y 0.2
    lassign [track $channel $net $part] - - key_part slot lane
    set sy [slot_y $channel $slot]
    rect metal2 [expr {$sx - 0.1}] [expr {min($y, $sy) - 0.145}] \
      [expr {$sx + 0.1}] [expr {max($y, $sy) + 0.145}]

    # Stubs of one net that meet on a track closer than the via pitch share one via
    set shared ""
    set here [list $channel $slot]
    foreach other [expr {[dict exists $track_vias $here] ? [dict get $track_vias $here] : {}}] {
      lassign $other ox onet
      if {$onet eq $net && abs($ox - $sx) < 0.41} { set shared $ox }
    }
    if {$shared ne ""} {
      rect metal2 [expr {min($sx, $shared) - 0.1}] [expr {$sy - 0.145}] \
        [expr {max($sx, $shared) + 0.1}] [expr {$sy + 0.145}]
    } else {
      square [expr {$lane eq "m1" ? "via1" : "via2"}] $sx $sy 0.2
      dict lappend track_vias $here [list $sx $net]
    }
    dict lappend stub_x [list $channel $net $key_part] $sx
  }
}

# Capacitors and the stacks that reach them
set cint_x 16.57
set cint_y [expr {$height - 3.31 - 0.15}]
place $cint_cell c_int $cint_x $cint_y
set node_x [dict get $verticals node]
square via5 $node_x $cint_y 0.62
square via4 $node_x $cint_y 0.2
rect metal6 [expr {$node_x - 0.63}] [expr {$cint_y - 0.82}] [expr {$cint_x - 2.4}] [expr {$cint_y + 0.82}]

# The 0.6 um bottom-plate margin is too short for the via4 rule (0.81 um from the MIM), so
# the vss via4 of each capacitor sits on a metal5 tab.
set cint_tab_x 18.5
set cint_tab_y [expr {$cint_y - 3.62}]
rect metal5 [expr {$cint_tab_x - 0.2}] [expr {$cint_tab_y - 0.2}] \
  [expr {$cint_tab_x + 0.2}] [expr {$cint_y - 3.2}]
square via4 $cint_tab_x $cint_tab_y 0.2
if {$cint_tab_y < [lindex $rails 2 1] + 0.5} {
  error "the top band is too low for the integration capacitor"
}

# The generator cannot draw the 1.14 um timer capacitor (its minimum is 2 um), so the MIM
# contact is painted and TopMetal1 widened to its 1.64 um minimum. It is 1.145 um long
# because 1.14 x 1.14 um falls short of the 1.3 um2 MIM area rule (MIM.f).
set timer_x 16.0
set timer_y [expr {[lindex $rails 1 1] - 0.8}]
set t_x [dict get $verticals t]
set timer_strap_x 17.6
rect metal5 [expr {$timer_x - 1.17}] [expr {$timer_y - 1.175}] \
  [expr {$timer_x + 1.17}] [expr {$timer_y + 1.175}]
rect mimcc [expr {$timer_x - 0.57}] [expr {$timer_y - 0.5725}] \
  [expr {$timer_x + 0.57}] [expr {$timer_y + 0.5725}]
rect metal6 [expr {$t_x - 0.63}] [expr {$timer_y - 0.82}] [expr {$timer_x + 0.82}] [expr {$timer_y + 0.82}]
square via5 $t_x $timer_y 0.62
square via4 $t_x $timer_y 0.2
rect metal5 [expr {$timer_x + 1.17}] [expr {$timer_y - 0.2}] [expr {$timer_strap_x + 0.145}] [expr {$timer_y + 0.2}]
square via4 $timer_strap_x $timer_y 0.2

# Channel tracks
set lane_use {}
set vertical_y {}
dict for {key slotlane} $track_of {
  lassign $key channel net part
  lassign $slotlane slot lane
  set sy [slot_y $channel $slot]
  set xs [expr {[dict exists $stub_x $key] ? [dict get $stub_x $key] : {}}]
  if {[dict exists $verticals $net]} { lappend xs [dict get $verticals $net] }
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
  if {$x2 - $x1 < 0.75} {
    set middle [expr {($x1 + $x2) / 2}]
    set x1 [expr {$middle - 0.375}]
    set x2 [expr {$middle + 0.375}]
  }
  if {[dict exists $row_lines $net] && [dict get $row_lines $net] == $channel} {
    set x1 0
    set x2 $pitch
  }
  set here [list $channel $slot $lane]
  foreach other [expr {[dict exists $lane_use $here] ? [dict get $lane_use $here] : {}}] {
    lassign $other o1 o2 oname
    if {$x1 < $o2 + 0.21 && $x2 > $o1 - 0.21} {
      error "$net and $oname overlap in channel $channel slot $slot"
    }
  }
  dict lappend lane_use $here [list $x1 $x2 $net]
  if {$lane eq "m1"} {
    rect metal1 $x1 [expr {$sy - 0.105}] $x2 [expr {$sy + 0.105}]
  } else {
    rect metal3 $x1 [expr {$sy - 0.1}] $x2 [expr {$sy + 0.1}]
    dict lappend vertical_y $net $sy
  }
}

# Metal4 verticals between channels and to the capacitors
dict lappend vertical_y col_n 0.145
dict lappend vertical_y node $cint_y
dict lappend vertical_y t $timer_y
dict for {net vx} $verticals {
  set ys [dict get $vertical_y $net]
  rect metal4 [expr {$vx - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
    [expr {$vx + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
  foreach sy $ys {
    if {$sy != $cint_y && $sy != $timer_y && $sy > 0.2} { square via3 $vx $sy 0.2 }
  }
}

# Supply straps between rails
proc strap {x from to stacks} {
  rect metal4 [expr {$x - 0.1}] [expr {$from - 0.145}] [expr {$x + 0.1}] [expr {$to + 0.145}]
  foreach y $stacks {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via1 $x $y 0.2
    square via2 $x $y 0.2
    square via3 $x $y 0.2
  }
}
set rail0 [lindex $rails 0 1]
set rail1 [lindex $rails 1 1]
set rail2 [lindex $rails 2 1]
set rail3 [lindex $rails 3 1]
strap 2.5 $rail0 $rail2 [list $rail0 $rail2]
strap $timer_strap_x $rail0 $timer_y [list $rail0]
strap $cint_tab_x $rail2 $cint_tab_y [list $rail2]
strap 0.5 $rail1 $rail3 [list $rail1 $rail3]

# N-wells over the pmos rows and their rails, clear of the window
proc row_span {row} {
  global placed contact_line
  set low 1e9
  set high -1e9
  dict for {name info} $placed {
    lassign $info r - - - bbox terminals
    if {$r ne $row} continue
    set origin [expr {[dict get $contact_line $r] - [lindex [dict get $terminals D] 1]}]
    set low [expr {min($low, $origin + [lindex $bbox 1])}]
    set high [expr {max($high, $origin + [lindex $bbox 3])}]
  }
  list $low $high
}
rect nwell 0 [lindex [row_span p1] 0] $pitch [expr {$rail1 + 0.6}]
rect nwell 0 $rail1 [expr {$window_x - 0.3}] [lindex [row_span p2] 1]
rect nwell 0 [lindex [row_span p3] 0] $pitch [expr {$rail3 + 0.6}]

# Ports
proc port_label {name layer x y index} {
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  label $name c $layer
  port make $index
}
port_label vdd metal1 0.3 $rail1 1
port_label vss metal1 0.3 $rail0 2
port_label node metal6 [expr {$node_x + 0.8}] $cint_y 3
set index 4
foreach net {vreset vsource vbias ack rst_g req_n} {
  set channel [dict get $row_lines $net]
  port_label $net metal3 0.3 [slot_y $channel [lindex [track $channel $net {}] 3]] $index
  incr index
}
port_label col_n metal4 [dict get $verticals col_n] 0.1 10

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
save pixel
writeall force
gds write pixel.gds
quit -noprompt
