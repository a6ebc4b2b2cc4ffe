# ODER pixel row: eight pixels at the 20 um pitch, with dummy integration capacitors at the ends

set pitch 20.0
set count 8
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
cd $out
file delete -force pixel_row.mag pixel_row.gds pixel_end.mag
drc off

proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

# Where the pixel keeps its integration capacitor and its ports
load pixel
select cell c_int
lassign [box values] x1 y1 x2 y2
set cint_x [expr {($x1 + $x2) / 2.0}]
set cint_y [expr {($y1 + $y2) / 2.0}]
set cint_cell [lindex [what -list] 2 0 1]
select clear
box values -1um -1um [expr {$pitch + 1}]um 100um
select area label
set ports {}
foreach text [setlabel text] place [setlabel box] {
  if {$text in {vdd vss node vreset vsource vbias ack rst_g req_n col_n}} {
    dict set ports $text [lrange $place 0 1]
  }
}
select clear

# Each row port gets a patch of its own metal under the label, on the pixel's wire
proc port_patch {name net x y index} {
  switch $net {
    vdd - vss { set layer metal1; set w 0.3; set h 0.3 }
    node { set layer metal6; set w 1.64; set h 1.64 }
    default { set layer metal1; set w 0.45; set h 0.21 }
  }
  rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
  box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
  label $name c $layer
  port make $index
}

# End cell: the same capacitor with its plates shorted through TopMetal1, a TopVia1 and a
# metal5 tab, so that LVS drops it
load pixel_end
box values 0 0 0 0
getcell $cint_cell child 0 0 parent 0 0
identify c_dummy
rect metal6 -4.62 -0.82 -2.4 0.82
rect metal5 -4.3 -0.31 -3.2 0.31
rect via5 -4.3 -0.31 -3.68 0.31

# Row
load pixel_row
for {set index 0} {$index < $count} {incr index} {
  box values 0 0 0 0
  getcell pixel child 0 0 parent [snap [expr {$index * $pitch}]]um 0
  identify pixel_$index
}
box values 0 0 0 0
getcell pixel_end child 0 0 parent [snap [expr {$cint_x - $pitch}]]um [snap $cint_y]um
identify end_left
box values 0 0 0 0
getcell pixel_end child 0 0 parent [snap [expr {$cint_x + $count * $pitch}]]um [snap $cint_y]um
identify end_right

# Ports: the row lines once, node and col_n for every pixel
set index 1
foreach net {vdd vss vreset vsource vbias ack rst_g req_n} {
  lassign [dict get $ports $net] x y
  port_patch $net $net [expr {max($x, 0.4)}] $y $index
  incr index
}
for {set pixel 0} {$pixel < $count} {incr pixel} {
  foreach net {node col_n} {
    lassign [dict get $ports $net] x y
    port_patch $net$pixel $net [expr {$x + $pixel * $pitch}] $y $index
    incr index
  }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts "pixel_row: [snap [expr {$x2 - $x1}]] x [snap [expr {$y2 - $y1}]] um"
save pixel_row
load pixel_end
save pixel_end
load pixel_row
gds write pixel_row.gds
quit -noprompt
