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

# Metal2 and Metal3 over one area, joined by a Via2 array inset 0.1 um
proc m23 {x0 y0 x1 y1} {
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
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
set x_strap -3.3      ;# x bus strap, left of the arrays
set strap_width 3.0
set x_vs 33.5         ;# vs strap, right of the arrays
set ring {-11.5 -1.0 37.1 35.1}
set ring_width 0.8

# Rails 2.5 um wide in Metal1 and Metal2 for the 2.25 mA of Vs code 31
set rail_a {31.5 34.0}
set rail_b {10.3 12.8}
set rail_vss {7.3 9.8}

load slvs_drv_units -silent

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

# x strip over a row: Metal2 from the strap to the row's end, Metal3 over it, and Via2 in the gap between
# neighbouring units' drain columns (a Via2 may not sit on a Via1 here)
proc x_strip {x_first count y0 y1} {
    global pitch x_strap
    set x_last [expr {$x_first + ($count - 1) * $pitch + 0.81}]
    rect m2 $x_strap $y0 $x_last $y1
    rect m3 $x_strap $y0 $x_last $y1
    for {set c 0} {$c < $count - 1} {incr c} {
        set x [expr {$x_first + $c * $pitch + 1.03}]
        rect via2 $x [expr {$y0 + 0.1}] [expr {$x + 0.29}] [expr {$y1 - 0.1}]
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

# Series rppd at the middle of the x strap, heads along x: the upper head goes to x, the lower one to the pad
set x_res -9.68
set y_res 16.9
box values ${x_res}um ${y_res}um ${x_res}um ${y_res}um
magic::gencell sg13g2::rppd xrs w 5.7 l 0.5 m 1 nx 1 guard 0 bar 0 doports 0

# WIRING
lassign $ring ring_x0 ring_y0 ring_x1 ring_y1

# x bus: a strip over each row and the strap, Metal2 and Metal3
x_strip 0 32 [expr {$y_a + 0.6}] [expr {$y_a + 6.1}]
x_strip $half 32 [expr {$y_b + 0.4}] [expr {$y_b + 5.95}]
x_strip 0 34 [expr {$y_pd + 0.55}] [expr {$y_pd + 2.9}]
m23 $x_strap [expr {$y_pd + 0.55}] [expr {$x_strap + $strap_width}] [expr {$y_a + 6.1}]

# Resistor heads: each head's Metal1 is widened away from the body to carry a Via1 array, since one row of cuts
# would add about 1.4 Ohm a head
rect m1 [expr {$x_res + 0.02}] [expr {$y_res + 1.025}] [expr {$x_res + 5.68}] [expr {$y_res + 3.4}]
rect via1 [expr {$x_res + 0.07}] [expr {$y_res + 1.5}] [expr {$x_res + 5.63}] [expr {$y_res + 3.3}]
rect m2 [expr {$x_res + 0.07}] [expr {$y_res + 0.985}] [expr {$x_res + 5.63}] [expr {$y_res + 3.4}]
m23 [expr {$x_res + 5.63}] [expr {$y_res + 0.985}] [expr {$x_strap + 0.5}] [expr {$y_res + 3.4}]
rect m1 [expr {$x_res + 0.02}] [expr {$y_res - 2.0}] [expr {$x_res + 5.68}] [expr {$y_res + 0.335}]
rect via1 [expr {$x_res + 0.07}] [expr {$y_res - 1.9}] [expr {$x_res + 5.63}] [expr {$y_res - 0.15}]
rect m2 [expr {$x_res + 0.07}] [expr {$y_res - 2.0}] [expr {$x_res + 5.63}] [expr {$y_res + 0.375}]

# Pad landing at the left edge, 6 um square in Metal2 and Metal3, kept clear for the pad and its ESD
set landing [list [expr {$ring_x0 - 7.0}] [expr {$y_res - 3.9}] [expr {$ring_x0 - 1.0}] [expr {$y_res + 2.1}]]
m23 {*}$landing
m23 [expr {$ring_x0 - 1.5}] [expr {$y_res - 2.0}] [expr {$x_res + 0.07}] [expr {$y_res + 0.375}]

# vs: rails A and B in Metal1 and Metal2 joined along their length, and the strap
foreach rail [list $rail_a $rail_b] {
    lassign $rail y0 y1
    rect m1 -0.5 $y0 [expr {$x_vs + 2.5}] $y1
    rect m2 0 $y0 [expr {$x_vs + 2.5}] $y1
    rect via1 0.1 [expr {$y0 + 0.1}] [expr {$x_vs + 2.4}] [expr {$y1 - 0.1}]
}
rect m2 $x_vs [lindex $rail_b 0] [expr {$x_vs + 2.5}] [lindex $rail_a 1]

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
lassign $rail_vss y0 y1
rect m1 $ring_x0 $y0 $ring_x1 $y1
tie -0.5 [expr {$y0 + 0.1}] [expr {$x_vs + 2.5}] [expr {$y1 - 0.1}]
rect m2 0 $y0 [expr {$ring_x1 - 0.2}] $y1
rect via1 0.1 [expr {$y0 + 0.1}] [expr {$ring_x1 - 0.3}] [expr {$y0 + 0.8}]
rect via1 0.1 [expr {$y1 - 0.8}] [expr {$ring_x1 - 0.3}] [expr {$y1 - 0.1}]
tie $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_width}]
tie $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1
tie $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_width}] $ring_y1
tie [expr {$ring_x1 - $ring_width}] $ring_y0 $ring_x1 $ring_y1

# Gate lines, Metal3, from the first stub to the block's right edge
foreach gate [concat $pu_lines $pd_lines] {
    rect m3 0 [expr {$line_y($gate) - 0.145}] $ring_x1 [expr {$line_y($gate) + 0.145}]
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
pin vs m2 $x_vs 20.0 [expr {$x_vs + 2.5}] 21.0
pin vss m2 [expr {$ring_x1 - 2.0}] [lindex $rail_vss 0] [expr {$ring_x1 - 1.0}] [lindex $rail_vss 1]
pin pad m3 {*}$landing

gds write $out/slvs_drv.gds
quit -noprompt
