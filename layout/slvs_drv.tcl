drc off
snap internal
random seed 1
set out build/layout
file mkdir $out

# Coordinates in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Metal m<lo> to m<hi> over one area, with the vias between them in pieces about 1.2 um square. Via1 and Via3
# take every other piece and Via2 and Via4 the pieces between, because Magic keeps a via on both of its metal
# planes and a Via2 painted over a Via1 replaces it. The pieces also give the resistance extraction a node every
# 1.2 um, where one long array would be a single node at its centre.
proc stack {x0 y0 x1 y1 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} { rect m$k $x0 $y0 $x1 $y1 }
    for {set k $lo} {$k < $hi} {incr k} {
        via_pieces via$k $x0 $y0 $x1 $y1 [expr {$hi == $lo + 1 ? -1 : ($k + 1) % 2}]
    }
}

# Via array over an area, inset 0.1 um and cut into pieces about 1.2 um square with 0.3 um between them; with
# parity 0 or 1 only every other piece, as on a chessboard
proc via_pieces {via x0 y0 x1 y1 {parity -1}} {
    set x0 [expr {$x0 + 0.1}]
    set y0 [expr {$y0 + 0.1}]
    set x1 [expr {$x1 - 0.1}]
    set y1 [expr {$y1 - 0.1}]
    set nx [expr {max(1, round(($x1 - $x0 + 0.3) / 1.5))}]
    set ny [expr {max(1, round(($y1 - $y0 + 0.3) / 1.5))}]
    set wx [expr {($x1 - $x0 - ($nx - 1) * 0.3) / $nx}]
    set wy [expr {($y1 - $y0 - ($ny - 1) * 0.3) / $ny}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {$parity >= 0 && ($i + $j) % 2 != $parity} continue
            set px [expr {$x0 + $i * ($wx + 0.3)}]
            set py [expr {$y0 + $j * ($wy + 0.3)}]
            rect $via $px $py [expr {$px + $wx}] [expr {$py + $wy}]
        }
    }
}

proc bitrev {value bits} {
    set r 0
    for {set i 0} {$i < $bits} {incr i} {
        set r [expr {($r << 1) | (($value >> $i) & 1)}]
    }
    return $r
}

# Units in turn-on sequence (base, LSB ... MSB), each entry {gate width}
proc sequence {base_gate base_count base_width bit_gates width} {
    set seq {}
    for {set i 0} {$i < $base_count} {incr i} { lappend seq [list $base_gate $base_width] }
    set k 0
    foreach gate $bit_gates {
        for {set i 0} {$i < (1 << $k)} {incr i} { lappend seq [list $gate $width] }
        incr k
    }
    return $seq
}

# Slot s takes the unit whose sequence number has the s-th smallest bit-reversed value
proc slots {seq} {
    set keyed {}
    set p 0
    foreach unit $seq { lappend keyed [list [bitrev $p 6] $unit]; incr p }
    set placed {}
    foreach entry [lsort -integer -index 0 $keyed] { lappend placed [lindex $entry 1] }
    return $placed
}

# FLOORPLAN
set pitch 1.02        ;# 0.81 um device, 0.21 um Activ space
set half 0.51         ;# row B sits half a pitch over, so the two rows' gate stubs share the channel
set line_pitch 0.55   ;# 0.29 um Metal3 gate lines
set y_pd 3.8          ;# pull-down row
set y_b 13.3          ;# pull-up row B (gate contacts on top)
set y_a 24.65         ;# pull-up row A (gate contacts below)
set x_strap -4.3      ;# x bus strap, left of the arrays
set strap_width 4.0
set x_res -6.66       ;# series rppd turned on its side, 1 um left of the strap
set y_res 6.9         ;# rppd's lower end, just above the pull-down row's strip
set x_vs 33.6         ;# vs strap, right of the arrays
set vs_width 2.4      ;# its Metal1 ends 0.3 um from the ring's tie (M1.e: 0.22 um beside a line wider than 0.3 um)
set ring {-11.8 -1.0 37.1 35.1}
set ring_width 0.8

# Rails 2.5 um wide for the 2.25 mA of Vs code 31
set rail_a {31.5 34.0}
set rail_b {10.3 12.8}
set rail_vss {7.3 9.8}

load slvs_drv_units -silent
lassign $ring ring_x0 ring_y0 ring_x1 ring_y1

# DEVICES
proc unit {name width x y top} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name w $width l 0.13 nf 1 m 1 guard 0 \
        topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0 doports 0
}

# Gate stub from the poly contact (lower edge y_contact) to its Metal3 line: Metal1 out of the row, Via1,
# Metal2, Via2
proc gate_stub {x y_contact y_line down} {
    set xl [expr {$x + 0.26}]
    set xr [expr {$x + 0.55}]
    if {$down} {
        rect m1 [expr {$x + 0.275}] [expr {$y_contact - 0.52}] [expr {$x + 0.535}] [expr {$y_contact + 0.16}]
        rect via1 $xl [expr {$y_contact - 0.52}] $xr [expr {$y_contact - 0.23}]
        rect m2 $xl [expr {$y_line - 0.145}] $xr [expr {$y_contact - 0.23}]
    } else {
        rect m1 [expr {$x + 0.275}] $y_contact [expr {$x + 0.535}] [expr {$y_contact + 0.68}]
        rect via1 $xl [expr {$y_contact + 0.39}] $xr [expr {$y_contact + 0.68}]
        rect m2 $xl [expr {$y_contact + 0.39}] $xr [expr {$y_line + 0.145}]
    }
    rect via2 $xl [expr {$y_line - 0.145}] $xr [expr {$y_line + 0.145}]
}

# x strip over a row: Metal2 up to m<top> from the strap to the row's end. Via2 and Via4 sit in the gap between
# neighbouring units' drain columns (a Via2 may not sit on a Via1 here), Via3 over the drain columns.
proc x_strip {x_first count y0 y1 top} {
    global pitch x_strap
    set x_last [expr {$x_first + ($count - 1) * $pitch + 0.81}]
    for {set k 2} {$k <= $top} {incr k} { rect m$k $x_strap $y0 $x_last $y1 }
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {$x_first + $c * $pitch}]
        set gap [expr {$c < $count - 1}]
        for {set k 2} {$k < $top} {incr k} {
            if {$k % 2} {
                rect via$k [expr {$x + 0.515}] [expr {$y0 + 0.1}] [expr {$x + 0.805}] [expr {$y1 - 0.1}]
            } elseif {$gap} {
                rect via$k [expr {$x + 1.03}] [expr {$y0 + 0.1}] [expr {$x + 1.32}] [expr {$y1 - 0.1}]
            }
        }
    }
}

set pu_lines {gpu6 gpu0 gpu1 gpu2 gpu3 gpu4 gpu5}
set pd_lines {gpd5 gpd0 gpd1 gpd2 gpd3 gpd4}
foreach gate $pu_lines { set line_y($gate) [expr {$y_a - 0.75 - [lsearch $pu_lines $gate] * $line_pitch}] }
foreach gate $pd_lines { set line_y($gate) [expr {$y_pd - 0.75 - [lsearch $pd_lines $gate] * $line_pitch}] }

# Pull-up: 64 slots, row A takes slots 0..31 and row B slots 32..63
set pu [slots [sequence gpu6 1 3 {gpu0 gpu1 gpu2 gpu3 gpu4 gpu5} 6]]
set slot 0
foreach entry $pu {
    lassign $entry gate width
    set column [expr {$slot % 32}]
    if {$slot < 32} {
        set x [expr {$column * $pitch}]
        unit pu$slot $width $x $y_a 0
        gate_stub $x [expr {$y_a + 0.07}] $line_y($gate) 1
        # x: right column to the row's strip; vs: left column up to rail A
        rect via1 [expr {$x + 0.515}] [expr {$y_a + 0.65}] [expr {$x + 0.805}] [expr {$y_a + $width + 0.2}]
        rect m1 [expr {$x + 0.02}] [expr {$y_a + $width + 0.3}] [expr {$x + 0.28}] [lindex $rail_a 0]
    } else {
        set x [expr {$column * $pitch + $half}]
        set y [expr {$y_b + 6 - $width}]
        unit pu$slot $width $x $y 1
        gate_stub $x [expr {$y + $width + 0.32}] $line_y($gate) 0
        rect via1 [expr {$x + 0.515}] [expr {$y + 0.35}] [expr {$x + 0.805}] [expr {$y + 6.0}]
        rect m1 [expr {$x + 0.02}] [lindex $rail_b 1] [expr {$x + 0.28}] [expr {$y + 0.25}]
    }
    incr slot
}

# Pull-down: 34 slots in one row
set pd [slots [sequence gpd5 3 2.6 {gpd0 gpd1 gpd2 gpd3 gpd4} 2.6]]
set slot 0
foreach entry $pd {
    lassign $entry gate width
    set x [expr {$slot * $pitch}]
    unit pd$slot $width $x $y_pd 0
    gate_stub $x [expr {$y_pd + 0.07}] $line_y($gate) 1
    # x: right column to the row's strip; vss: left column up to the vss rail
    rect via1 [expr {$x + 0.515}] [expr {$y_pd + 0.5}] [expr {$x + 0.805}] [expr {$y_pd + 2.85}]
    rect m1 [expr {$x + 0.02}] [expr {$y_pd + 2.9}] [expr {$x + 0.28}] [lindex $rail_vss 0]
    incr slot
}

# Series rppd on its side beside the strap: the right head goes to x, the left one to the pad
box values ${x_res}um ${y_res}um ${x_res}um ${y_res}um
magic::gencell sg13g2::rppd xrs w 5.7 l 0.5 m 1 nx 1 guard 0 bar 0 doports 0
select cell xrs
clockwise 90
select clear

# WIRING
# x bus: the strap and the pull-down row's strip in Metal2 to Metal5, the pull-up rows' strips in Metal2 and
# Metal3 under the vs plane
x_strip 0 32 [expr {$y_a + 0.6}] [expr {$y_a + 6.1}] 3
x_strip $half 32 [expr {$y_b + 0.4}] [expr {$y_b + 5.95}] 3
x_strip 0 34 [expr {$y_pd + 0.05}] [expr {$y_pd + 3.25}] 5

set y_top [expr {$y_res + 5.68}]
stack $x_strap [expr {$y_pd + 0.05}] [expr {$x_strap + $strap_width}] $y_res 2 5
stack $x_strap $y_top [expr {$x_strap + $strap_width}] [expr {$y_a + 6.1}] 2 5

# Resistor heads. All of the current crosses Via1 at a head, and the generator's single column of 14 cuts would
# add about 0.6 Ohm, so each head's Metal1 is widened away from the body into a plate under a full Via1 array.
# The x head's plate runs on under the strap, which holds Via3 over the plate and Via2 and Via4 beside it.
set x_plate -0.9
rect m1 [expr {$x_res + 1.025}] [expr {$y_res + 0.02}] $x_plate $y_top
foreach layer {m2 m3 m4 m5} { rect $layer [expr {$x_res + 0.985}] $y_res [expr {$x_strap + $strap_width}] $y_top }
foreach via {via1 via3} { via_pieces $via [expr {$x_res + 1.315}] [expr {$y_res + 0.02}] $x_plate $y_top }
foreach via {via2 via4} { via_pieces $via $x_plate $y_res [expr {$x_strap + $strap_width}] $y_top }

set pad_plate [list [expr {$x_res - 4.0}] [expr {$y_res - 0.55}] [expr {$x_res + 0.335}] [expr {$y_top + 1.5}]]
lassign $pad_plate px0 py0 px1 py1
rect m1 {*}$pad_plate
foreach layer {m2 m3 m4 m5} { rect $layer $px0 $py0 [expr {$x_res + 0.375}] $py1 }
via_pieces via1 $px0 $py0 [expr {$x_res + 0.0}] $py1
via_pieces via3 $px0 $py0 [expr {$x_res + 0.375}] $py1

# Pad landing at the left edge, 6 um square in Metal2 to Metal5, kept clear for the pad and its ESD. Its wire to
# the left head holds Via2 and Via4 alone.
set landing [list [expr {$ring_x0 - 7.0}] [expr {$y_res - 0.15}] [expr {$ring_x0 - 1.0}] [expr {$y_res + 5.85}]]
stack {*}$landing 2 5
foreach layer {m2 m3 m4 m5} { rect $layer [expr {$ring_x0 - 1.5}] $py0 $px0 $py1 }
foreach via {via2 via4} { via_pieces $via [expr {$ring_x0 - 1.0}] $py0 $px0 $py1 }

# vs: rails A and B and the strap between them in Metal1 to Metal5, and a plane of Metal4 and Metal5 over the
# pull-up rows that joins them. The plane keeps 0.6 um from the x strap and the vss rail (M4.f). Where the pull-up
# gate lines cross the strap they drop to Metal2, and the strap keeps Metal1, Metal3, Metal4 and Metal5.
foreach rail [list $rail_a $rail_b] {
    lassign $rail y0 y1
    rect m1 -0.5 $y0 0.3 $y1
    foreach layer {m2 m3} { rect $layer 0 $y0 0.3 $y1 }
    stack 0.3 $y0 [expr {$x_vs + $vs_width}] $y1 1 5
}
foreach layer {m4 m5} { rect $layer 0.3 [lindex $rail_b 1] $x_vs [lindex $rail_a 0] }
via_pieces via4 0.3 [lindex $rail_b 1] $x_vs [lindex $rail_a 0]
set c0 [expr {$line_y(gpu5) - 0.4}]
set c1 [expr {$line_y(gpu6) + 0.4}]
stack $x_vs [lindex $rail_b 1] [expr {$x_vs + $vs_width}] $c0 1 5
stack $x_vs $c1 [expr {$x_vs + $vs_width}] [lindex $rail_a 0] 1 5
rect m1 $x_vs $c0 [expr {$x_vs + $vs_width}] $c1
stack $x_vs $c0 [expr {$x_vs + $vs_width}] $c1 3 5

# vss: substrate ties under the rail and around the block. Contacts go in a strip well inside the tie's
# diffusion, because Magic places its cuts on a grid and a tie drawn as all contact misses Cnt.c.
proc tie {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set y [expr {($y0 + $y1) / 2.0}]
        rect psc [expr {$x0 + 0.25}] [expr {$y - 0.17}] [expr {$x1 - 0.25}] [expr {$y + 0.17}]
    } else {
        set x [expr {($x0 + $x1) / 2.0}]
        rect psc [expr {$x - 0.17}] [expr {$y0 + 0.25}] [expr {$x + 0.17}] [expr {$y1 - 0.25}]
    }
}
# The rail's Metal1 stops short of the x strap to leave room for the resistor's plates. The ring's left side
# reaches vss around the ring.
lassign $rail_vss y0 y1
rect m1 -0.5 $y0 $ring_x1 $y1
tie -0.5 [expr {$y0 + 0.1}] [expr {$ring_x1 - $ring_width - 0.3}] [expr {$y1 - 0.1}]
# Via1 and Via3 at the rail's edges, off the tie's contacts, Via2 and Via4 between them
set x_end [expr {$ring_x1 - 0.2}]
foreach layer {m2 m3} { rect $layer 0 $y0 $x_end $y1 }
foreach layer {m4 m5} { rect $layer 0 $y0 $x_end [expr {$y1 - 0.1}] }
foreach via {via1 via3} {
    via_pieces $via 0 $y0 $x_end [expr {$y0 + 0.9}]
    via_pieces $via 0 [expr {$y1 - 1.0}] $x_end [expr {$y1 - 0.1}]
}
foreach via {via2 via4} { via_pieces $via 0 [expr {$y0 + 0.8}] $x_end [expr {$y1 - 0.8}] }
tie $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_width}]
tie $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1
tie $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_width}] $ring_y1
tie [expr {$ring_x1 - $ring_width}] $ring_y0 $ring_x1 $ring_y1

# Gate lines, Metal3, from the first stub to the block's right edge. The pull-up lines cross under the vs strap in
# Metal2.
foreach gate $pd_lines {
    rect m3 0 [expr {$line_y($gate) - 0.145}] $ring_x1 [expr {$line_y($gate) + 0.145}]
}
foreach gate $pu_lines {
    set y0 [expr {$line_y($gate) - 0.145}]
    set y1 [expr {$line_y($gate) + 0.145}]
    set x_left [expr {$x_vs - 0.3}]
    set x_right [expr {$x_vs + 2.76}]
    rect m3 0 $y0 $x_left $y1
    rect via2 [expr {$x_left - 0.3}] $y0 [expr {$x_left - 0.01}] $y1
    rect m2 [expr {$x_left - 0.35}] $y0 [expr {$x_right + 0.39}] $y1
    rect via2 [expr {$x_right + 0.05}] $y0 [expr {$x_right + 0.34}] $y1
    rect m3 $x_right $y0 $ring_x1 $y1
}

# FLATTEN AND LABEL
flatten slvs_drv
load slvs_drv
cellname delete slvs_drv_units

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
foreach gate [concat $pu_lines $pd_lines] {
    pin $gate m3 [expr {$ring_x1 - 0.6}] [expr {$line_y($gate) - 0.145}] $ring_x1 [expr {$line_y($gate) + 0.145}]
}
pin vs m4 $x_vs 21.75 [expr {$x_vs + $vs_width}] 22.75
pin vss m2 [expr {$ring_x1 - 2.0}] [lindex $rail_vss 0] [expr {$ring_x1 - 1.0}] [lindex $rail_vss 1]
pin pad m3 {*}$landing

gds write $out/slvs_drv.gds
quit -noprompt
