drc off
snap internal
load alfbiasref_core

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc internal {value} {
    return [expr {round($value / 0.005)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# rectangle about a centre line
proc hbar {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vbar {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via cuts with the kit's end-of-line enclosures
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one generated cell per device kind, placed by its centre
proc device {kind args} {
    set before [cellname list children alfbiasref_core]
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    foreach def [cellname list children alfbiasref_core] {
        if {$def ni $before} { set made $def }
    }
    select cell scratch
    delete
    select clear
    return $made
}
proc place {def x y} {
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
}

# strip and contact offsets used below are those of these generated cells; a cell
# without its bottom gate contacts (botc 0) is shifted down by 0.16 um
set dtmos [device sky130_fd_pr__nfet_01v8 w 5 l 1 nf 6 guard 1 viagt 100]
set keyed [device sky130_fd_pr__nfet_01v8 w 5 l 1 nf 4 guard 1 viagt 100]
set switch [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 1 guard 1 botc 0 viagb 100]
set keyed_switch [device sky130_fd_pr__nfet_01v8 w 1.33 l 0.5 nf 1 guard 1 botc 0 viagb 100]
set pair [device sky130_fd_pr__pfet_01v8 w 4 l 8 nf 10 guard 1 botc 0 viagb 100]
set cascode2 [device sky130_fd_pr__pfet_01v8 w 4 l 1 nf 2 guard 0 botc 0]
set cascode4 [device sky130_fd_pr__pfet_01v8 w 4 l 1 nf 4 guard 0 botc 0]

# dtmos array
# unit pitch keeps 6.3 um between deep n-wells; each unit's n-well ring straddles
# its deep n-well edge by 0.4 um outside and 1.03 um inside
set pitch_x 19.0
set pitch_y 16.5
set hole_y 3.77
set ring_width 1.43
set tap_y [expr {$hole_y + $ring_width / 2.0}]

# strips of the two unit cells: hole half width, sources, drains, gate bar ends
set shape(full) {4.925 {-3.87 -1.29 1.29 3.87} {-2.58 0 2.58} -3.705 3.705}
set shape(keyed) {3.635 {-2.58 0 2.58} {-1.29 1.29} -2.415 2.415}

# unit name, column, row, cell: DT0 at the centre, the fixed units in pairs about it,
# key0 and key1 on either side of DT0 and key2 in a corner
set units {
    dt0 2 1 full
    f0 1 0 full  f1 3 2 full  f2 3 0 full  f3 1 2 full
    f4 2 0 full  f5 2 2 full  f6 0 1 full  f7 4 1 full
    k0 1 1 keyed  k1 3 1 keyed  k2 0 0 keyed
    dummy 4 0 full  dummy 0 2 full  dummy 4 2 full
}
set track_offset {-8.3 -9.5 -10.7}

proc unit_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc unit_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }

set tracks {}
foreach {name column row cell} $units {
    set x [unit_x $column]
    set y [unit_y $row]
    lassign $shape($cell) hole_x sources drains bar_left bar_right
    set tap_x [expr {$hole_x + $ring_width / 2.0}]
    if {$cell eq "full"} { place $dtmos $x $y } else { place $keyed $x $y }

    # isolated p-well: deep n-well with its n-well ring and tap
    set dnw_x [expr {$hole_x + 1.03}]
    set dnw_y [expr {$hole_y + 1.03}]
    rect dnwell [expr {$x - $dnw_x}] [expr {$y - $dnw_y}] [expr {$x + $dnw_x}] [expr {$y + $dnw_y}]
    set outer_x [expr {$hole_x + $ring_width}]
    set outer_y [expr {$hole_y + $ring_width}]
    rect nwell [expr {$x - $outer_x}] [expr {$y - $outer_y}] [expr {$x - $hole_x}] [expr {$y + $outer_y}]
    rect nwell [expr {$x + $hole_x}] [expr {$y - $outer_y}] [expr {$x + $outer_x}] [expr {$y + $outer_y}]
    rect nwell [expr {$x - $outer_x}] [expr {$y - $outer_y}] [expr {$x + $outer_x}] [expr {$y - $hole_y}]
    rect nwell [expr {$x - $outer_x}] [expr {$y + $hole_y}] [expr {$x + $outer_x}] [expr {$y + $outer_y}]
    foreach {layer width} {nsubdiff 0.41 locali 0.33 metal1 0.4} {
        hbar $layer [expr {$x - $tap_x - $width / 2.0}] [expr {$x + $tap_x + $width / 2.0}] [expr {$y - $tap_y}] $width
        hbar $layer [expr {$x - $tap_x - $width / 2.0}] [expr {$x + $tap_x + $width / 2.0}] [expr {$y + $tap_y}] $width
        vbar $layer [expr {$x - $tap_x}] [expr {$y - $tap_y}] [expr {$y + $tap_y}] $width
        vbar $layer [expr {$x + $tap_x}] [expr {$y - $tap_y}] [expr {$y + $tap_y}] $width
    }
    foreach layer {nsubdiffcont viali} {
        set inner_x [expr {$tap_x - 0.4}]
        set inner_y [expr {$tap_y - 0.4}]
        hbar $layer [expr {$x - $inner_x}] [expr {$x + $inner_x}] [expr {$y - $tap_y}] 0.17
        hbar $layer [expr {$x - $inner_x}] [expr {$x + $inner_x}] [expr {$y + $tap_y}] 0.17
        vbar $layer [expr {$x - $tap_x}] [expr {$y - $inner_y}] [expr {$y + $inner_y}] 0.17
        vbar $layer [expr {$x + $tap_x}] [expr {$y - $inner_y}] [expr {$y + $inner_y}] 0.17
    }

    # gate bar on the top contacts, drains up into it, then up to the p-well tap and the ring
    rect metal1 [expr {$x + $bar_left}] [expr {$y + 2.66}] [expr {$x + $bar_right}] [expr {$y + 2.89}]
    foreach strip $drains {
        vbar metal1 [expr {$x + $strip}] [expr {$y + 2.4}] [expr {$y + 2.75}] 0.23
    }
    rect metal1 [expr {$x - 0.3}] [expr {$y + 2.66}] [expr {$x + 0.3}] [expr {$y + $tap_y + 0.2}]

    # source strips joined on metal2
    foreach strip $sources {
        via1 [expr {$x + $strip}] $y
    }
    set source_end [expr {$x + [lindex $sources end] + 0.16}]
    if {$name eq "dummy"} {
        hbar metal2 [expr {$x - $tap_x - 0.16}] $source_end $y 0.26
        via1 [expr {$x - $tap_x}] $y
        continue
    }
    set track [expr {$x + [lindex $track_offset $row]}]
    hbar metal2 [expr {$track - 0.16}] $source_end $y 0.26
    via2 $track $y
    if {$name eq "dt0"} { set name s0 }
    dict set tracks $name [list $track $y]
}
set dummy_tap [expr {[lindex $shape(full) 0] + $ring_width / 2.0}]

# dummies to vss trunks at both sides
set vss_left -15.0
set vss_right [expr {[unit_x 4] + 13.0}]
foreach {column row} {0 2} {
    hbar metal1 [expr {$vss_left - 0.2}] [expr {[unit_x $column] - $dummy_tap}] [unit_y $row] 0.4
}
foreach {column row} {4 0 4 2} {
    hbar metal1 [expr {[unit_x $column] + $dummy_tap}] [expr {$vss_right + 0.2}] [unit_y $row] 0.4
}

# vd: a metal2 line in the channel above each row, joined at the right
set vd_x [expr {[unit_x 4] + 9.5}]
foreach row {0 1 2} {
    set line_y [expr {[unit_y $row] + $pitch_y / 2.0}]
    set first 99
    foreach {name column unit_row cell} $units {
        if {$unit_row != $row || $name in {dt0 dummy}} continue
        set x [expr {[unit_x $column] + 1.5}]
        set ring_y [expr {[unit_y $row] + $tap_y}]
        via1 $x $ring_y
        vbar metal2 $x $ring_y $line_y 0.3
        if {$column < $first} { set first $column }
    }
    hbar metal2 [expr {[unit_x $first] + 1.35}] [expr {$vd_x + 0.15}] $line_y 0.3
}
vbar metal2 $vd_x [expr {[unit_y 0] + $pitch_y / 2.0 - 0.15}] [expr {[unit_y 2] + $pitch_y / 2.0 + 0.15}] 0.3

# keying switches below the array, the keyed ones last so the vdd gate bus stops short of them
set switch_y [expr {[unit_y 0] - 19.0}]
set slots {
    f6 0 0
    f0 1 0  f3 1 1  s0 1 2  s0 1 3  s0 1 4
    f4 2 0  s0 2 1  s0 2 2  s0 2 3  s0 2 4
    f2 3 0  f1 3 1  s0 3 2  s0 3 3
    f7 4 0  f5 4 1  k0 4 2  k1 4 3  k2 4 4
}
set drops {}
foreach {name column slot} $slots {
    set x [expr {[unit_x $column] - 5.2 + 2.6 * $slot}]

    # the keyed switch has its strips, gate contact and ring 0.335 um nearer its centre
    if {[string match k* $name]} {
        place $keyed_switch $x $switch_y
        set inset 0.335
    } else {
        place $switch $x $switch_y
        set inset 0.0
    }
    set drain [expr {$x - 0.395}]
    stack $drain [expr {$switch_y - 0.2}]
    dict lappend drops $name $drain

    # source strip to the tap ring, ring to the vss bus
    vbar metal1 [expr {$x + 0.395}] [expr {$switch_y - 1.7}] [expr {$switch_y - 1.0 + $inset}] 0.23
    rect metal1 [expr {$x - 0.5}] [expr {$switch_y - 2.4}] [expr {$x + 0.5}] [expr {$switch_y - 1.5 + $inset}]
    vbar metal1 $x [expr {$switch_y + 1.05 - $inset}] [expr {$switch_y + 2.6}] 0.3
    set gate($name) $x
}
set vss_y [expr {$switch_y - 2.6}]
hbar metal1 [expr {$vss_left - 0.2}] [expr {$vss_right + 0.2}] $vss_y 0.6
vbar metal1 $vss_left $vss_y [expr {[unit_y 2] + 0.2}] 0.4
vbar metal1 $vss_right $vss_y [expr {[unit_y 2] + 0.2}] 0.4

# switch gates: vdd bus, keys on their own stubs
set gate_y [expr {$switch_y + 2.45}]
set vdd_x -13.0
hbar metal1 [expr {$vdd_x - 0.2}] [expr {$gate(f5) + 0.15}] $gate_y 0.3

# fan-out: metal3 down from each track, metal2 across, metal3 down to the drains
set level [expr {[unit_y 0] - 7.0}]
foreach name {s0 f0 f1 f2 f3 f4 f5 f6 f7 k0 k1 k2} {
    lassign [dict get $tracks $name] track unit_y
    vbar metal3 $track $level $unit_y 0.4
    via2 $track $level
    set ends [concat $track [dict get $drops $name]]
    set low [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    hbar metal2 [expr {$low - 0.14}] [expr {$high + 0.14}] $level 0.37
    foreach drain [dict get $drops $name] {
        via2 $drain $level
        vbar metal3 $drain [expr {$switch_y - 0.2}] $level 0.4
    }
    set level [expr {$level - 0.8}]
}

# p1/p2 pair with end dummies, cascodes below it
set center_x [unit_x 2]
set cascode_y [expr {[unit_y 2] + 13.0}]
set pair_y [expr {[unit_y 2] + 20.0}]
place $pair $center_x $pair_y
place $cascode2 [expr {$center_x - 5.5}] $cascode_y
place $cascode4 $center_x $cascode_y
place $cascode2 [expr {$center_x + 5.5}] $cascode_y
rect nwell [expr {$center_x - 42.285}] [expr {$cascode_y - 3.1}] [expr {$center_x + 42.285}] [expr {$pair_y + 3.095}]

# pair strips: vdd on every odd strip and both ends, p1 drains on 2 and 8, p2 on 4 and 6
proc strip_x {index} {
    global center_x
    return [expr {$center_x - 41.45 + 8.29 * $index}]
}
foreach index {0 1 3 5 7 9 10} {
    vbar metal1 [strip_x $index] [expr {$pair_y - 2.6}] [expr {$pair_y - 2.0}] 0.23
}
foreach index {2 8} { via1 [strip_x $index] [expr {$pair_y + 0.5}] }
foreach index {4 6} { via1 [strip_x $index] [expr {$pair_y - 0.5}] }
hbar metal2 [expr {[strip_x 2] - 0.16}] [expr {[strip_x 8] + 0.16}] [expr {$pair_y + 0.5}] 0.26
hbar metal2 [expr {[strip_x 4] - 0.16}] [expr {[strip_x 6] + 0.16}] [expr {$pair_y - 0.5}] 0.26

# pair gates on the top contacts, dummy gates to their outer strips
rect metal1 [expr {[strip_x 1] + 0.165}] [expr {$pair_y + 2.025}] [expr {[strip_x 9] - 0.165}] [expr {$pair_y + 2.255}]
rect metal1 [expr {[strip_x 0] - 0.115}] [expr {$pair_y + 1.7}] [expr {[strip_x 0] + 0.6}] [expr {$pair_y + 2.255}]
rect metal1 [expr {[strip_x 10] - 0.6}] [expr {$pair_y + 1.7}] [expr {[strip_x 10] + 0.115}] [expr {$pair_y + 2.255}]
set vg_y [expr {$pair_y + 4.0}]
vbar metal1 [expr {[strip_x 1] + 1.0}] [expr {$pair_y + 2.1}] [expr {$vg_y + 0.2}] 0.3
hbar metal1 [expr {$vdd_x - 2.0}] [expr {[strip_x 1] + 1.15}] $vg_y 0.4

# cascode strips: p1 side c1 vp c1 twice, p2 side c2 vn c2 vn c2
set c1_y [expr {$cascode_y + 1.2}]
set c2_y [expr {$cascode_y + 0.4}]
set vp_y [expr {$cascode_y - 0.4}]
set vn_y [expr {$cascode_y - 1.2}]
foreach side {-5.5 5.5} {
    via1 [expr {$center_x + $side - 1.29}] $c1_y
    via1 [expr {$center_x + $side + 1.29}] $c1_y
    via1 [expr {$center_x + $side}] $vp_y
}
foreach strip {-2.58 0 2.58} { via1 [expr {$center_x + $strip}] $c2_y }
foreach strip {-1.29 1.29} { via1 [expr {$center_x + $strip}] $vn_y }
hbar metal2 [expr {$center_x - 6.95}] [expr {$center_x + 6.95}] $c1_y 0.26
hbar metal2 [expr {$center_x - 2.74}] [expr {$center_x + 2.74}] $c2_y 0.26
hbar metal2 [expr {$center_x - 5.66}] [expr {$center_x + 5.66}] $vp_y 0.26
hbar metal2 [expr {$center_x - 1.45}] [expr {$center_x + 3.14}] $vn_y 0.26

# c1 and c2 from the pair down to the cascodes
set c1_x [expr {$center_x - 1.5}]
set c2_x [expr {$center_x + 1.5}]
via2 $c1_x [expr {$pair_y + 0.5}]
via2 $c1_x $c1_y
vbar metal3 $c1_x $c1_y [expr {$pair_y + 0.5}] 0.4
via2 $c2_x [expr {$pair_y - 0.5}]
via2 $c2_x $c2_y
vbar metal3 $c2_x $c2_y [expr {$pair_y - 0.5}] 0.4

# cascode gates
rect metal1 [expr {$center_x - 6.6}] [expr {$cascode_y + 2.025}] [expr {$center_x + 6.6}] [expr {$cascode_y + 2.255}]
set vcas_y [expr {$cascode_y + 2.14}]
hbar metal1 [expr {$vdd_x - 2.0}] [expr {$center_x - 6.5}] $vcas_y 0.23

# vp down to DT0's ring, vn down to the channel above the array
set vp_x [expr {$center_x - 3.0}]
set vn_x [expr {$center_x + 3.0}]
set dt0_ring [expr {[unit_y 1] + $tap_y}]
via2 $vp_x $vp_y
vbar metal3 $vp_x $dt0_ring $vp_y 0.4
stack $vp_x $dt0_ring
set port_y [expr {[unit_y 2] + 10.0}]
via2 $vn_x $vn_y
vbar metal3 $vn_x [expr {$port_y - 0.3}] $vn_y 0.4

# vdd trunk: pair ring to the switch gate bus
set ring_y [expr {$pair_y - 2.655}]
hbar metal1 [expr {$vdd_x - 0.2}] [expr {$center_x - 41.0}] $ring_y 0.3
stack $vdd_x $ring_y
stack $vdd_x $gate_y
vbar metal3 $vdd_x $gate_y $ring_y 0.4

# ports
pin vdd metal3 [expr {$vdd_x - 0.2}] [expr {$ring_y - 3.0}] [expr {$vdd_x + 0.2}] [expr {$ring_y - 2.0}]
pin vss metal1 [expr {$vss_left + 2.0}] [expr {$vss_y - 0.3}] [expr {$vss_left + 3.0}] [expr {$vss_y + 0.3}]
pin vg metal1 [expr {$vdd_x - 2.0}] [expr {$vg_y - 0.2}] [expr {$vdd_x - 1.0}] [expr {$vg_y + 0.2}]
pin vcas metal1 [expr {$vdd_x - 2.0}] [expr {$vcas_y - 0.115}] [expr {$vdd_x - 1.0}] [expr {$vcas_y + 0.115}]
pin vp metal3 [expr {$vp_x - 0.2}] [expr {$port_y - 0.3}] [expr {$vp_x + 0.2}] [expr {$port_y + 0.5}]
pin vn metal3 [expr {$vn_x - 0.2}] [expr {$port_y - 0.3}] [expr {$vn_x + 0.2}] [expr {$port_y + 0.5}]
pin vd metal2 [expr {$vd_x - 0.15}] [unit_y 1] [expr {$vd_x + 0.15}] [expr {[unit_y 1] + 1.0}]
set key_top [expr {$switch_y + 4.0}]
foreach name {k0 k1 k2} key {key0 key1 key2} {
    vbar metal1 $gate($name) [expr {$switch_y + 2.5}] $key_top 0.3
    pin $key metal1 [expr {$gate($name) - 0.15}] [expr {$key_top - 0.6}] [expr {$gate($name) + 0.15}] $key_top
}

select top cell
gds write alfbiasref_core.gds
quit -noprompt
