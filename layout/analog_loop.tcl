# analog_loop: bias, OTA, follower in its isolated p-well and the pass device with its sense copy

source [file join [file dirname [info script]] draw.tcl]

# Square via of 0.2 um centred on (x y), with pads of 0.3 by 0.5 um for the minimum metal area
proc via {x y cut lower upper} {
    pbox [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $lower
    pbox [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $upper
    pbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $cut
}

# Vertical metal2 wire of 0.2 um on x
proc column {x y1 y2} {
    pbox [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] m2
}

# Metal2 column from y to a track at yt, with the via2 onto the track
proc to_track {x y yt} {
    column $x $y [expr {$yt + ($y > $yt ? -0.2 : 0.2)}]
    pbox [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}] via2
}

# Source column of a PMOS up to the vin bus, through the n-tap strip
proc to_vin {x y} {
    global ntap_via vin_via
    column $x $y [expr {[lindex $vin_via 1] + 0.1}]
    pbox [expr {$x - 0.1}] [lindex $ntap_via 0] [expr {$x + 0.1}] [lindex $ntap_via 1] via1
    pbox [expr {$x - 0.1}] [lindex $vin_via 0] [expr {$x + 0.1}] [lindex $vin_via 1] via2
}

# Source column of an NMOS down to the vss bus, through the p-tap strip
proc to_vss {x y} {
    global ptap_via vss_via
    column $x $y [expr {[lindex $vss_via 0] - 0.1}]
    pbox [expr {$x - 0.1}] [lindex $ptap_via 0] [expr {$x + 0.1}] [lindex $ptap_via 1] via1
    pbox [expr {$x - 0.1}] [lindex $vss_via 0] [expr {$x + 0.1}] [lindex $vss_via 1] via2
}

# Metal3 track from x1 to x2 on centre y
proc track {x1 x2 y} {
    pbox [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}] m3
}

# Gate stub of a PMOS: below its gate bar at the source column x, down to a track
proc pgate {x y yt} {
    pbox [expr {$x - 0.15}] [expr {$y - 0.55}] [expr {$x + 0.15}] [expr {$y + 0.16}] m1
    via $x [expr {$y - 0.3}] via1 m1 m2
    to_track $x [expr {$y - 0.3}] $yt
}

# Gate stub of an NMOS: above its gate bar at the source column x, up to a track. The pad reaches
# right onto the bar, which starts up to 0.36 um in from the cell's edge.
proc ngate {x ybar yt} {
    pbox [expr {$x - 0.15}] [expr {$ybar - 0.08}] [expr {$x + 0.5}] [expr {$ybar + 0.08}] m1
    pbox [expr {$x - 0.15}] [expr {$ybar - 0.08}] [expr {$x + 0.15}] [expr {$ybar + 0.65}] m1
    via $x [expr {$ybar + 0.4}] via1 m1 m2
    to_track $x [expr {$ybar + 0.4}] $yt
}

# Rectangular ring between the outer box and the box d inside it
proc ring {x1 y1 x2 y2 d layer} {
    pbox $x1 $y1 $x2 [expr {$y1 + $d}] $layer
    pbox $x1 [expr {$y2 - $d}] $x2 $y2 $layer
    pbox $x1 $y1 [expr {$x1 + $d}] $y2 $layer
    pbox [expr {$x2 - $d}] $y1 $x2 $y2 $layer
}

proc grown {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

cellname rename (UNNAMED) analog_loop_draw
load analog_loop_draw
snap internal
units microns

# Rows and buses, in um. The vin and vreg buses take the same assumed 1 mA per um of metal3 as the
# power array, for the pass device's 8 mA at ff_hot.
set vss_bus {3.6 6.6}
set vss_via {3.8 6.4}
set ptap_via {7.05 7.25}
set y_tail 8.0
set tail_bus 11.1
set y_nmos 12.4
set y_pmos 29.0
set ntap_via {34.65 34.85}
set vin_bus {37.2 45.2}
set vin_via {37.4 44.9}
set vreg_bus {20.0 28.4}

# track centres in the channel between the rows
set t_nbias 17.6
set t_vsense 18.4
set t_sense 18.4
set t_pbias 19.2
set t_gate 19.2
set t_kick 20.0
set t_pull 16.8
set t_mirror 21.2
set t_amp 22.8
set t_vref 11.95

# Bias: start-up pull-up, the PMOS pair and the NMOS core with its resistor

device sg13_lv_pmos xbias_ms1 1.0 $y_pmos w 0.15 l 10 nf 1 topc 0 botc 1 viagate 0
device sg13_lv_pmos xbias_m4 16.5 $y_pmos w 4 l 1 nf 1 topc 0 botc 1 viagate 0
device sg13_lv_pmos xbias_m3 19.5 $y_pmos w 4 l 1 nf 1 topc 0 botc 1 viagate 0

# The weak device's contacts are too small for the minimum metal1 area, so they are padded upward.
pbox 1.31 [expr {$y_pmos + 0.355}] 1.61 [expr {$y_pmos + 0.8}] m1
pbox 11.75 [expr {$y_pmos + 0.355}] 12.05 [expr {$y_pmos + 0.8}] m1
to_vin 1.46 [expr {$y_pmos + 0.4}]
pgate 2.0 [expr {$y_pmos + 0.075}] 4.4
pbox 1.9 [lindex $ptap_via 0] 2.1 [lindex $ptap_via 1] via1
to_track 11.9 [expr {$y_pmos + 0.4}] $t_kick

pbox 16.96 [expr {$y_pmos + 0.07}] 21.34 [expr {$y_pmos + 0.23}] m1
pgate 16.96 [expr {$y_pmos + 0.07}] $t_pbias
to_vin 16.96 [expr {$y_pmos + 4.3}]
to_vin 19.96 [expr {$y_pmos + 4.3}]
to_track 18.34 [expr {$y_pmos + 0.5}] $t_pbias
to_track 21.34 [expr {$y_pmos + 0.5}] $t_nbias

device sg13_lv_nmos xbias_m1 2.5 $y_nmos w 2 l 1 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xbias_m2 5.0 $y_nmos w 2 l 1 nf 4 topc 1 botc 0 viagate 0
pbox 5.15 [expr {$y_nmos + 2.32}] 10.67 [expr {$y_nmos + 2.48}] m1
device sg13_lv_nmos xbias_ms2 12.0 $y_nmos w 1 l 1 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xbias_ms3 14.4 $y_nmos w 1 l 0.5 nf 1 topc 1 botc 0 viagate 0

to_vss 2.65 [expr {$y_nmos + 0.5}]
to_track 4.03 [expr {$y_nmos + 2.0}] $t_nbias
ngate 2.65 [expr {$y_nmos + 2.4}] $t_nbias

foreach x {5.15 7.91 10.67} {
    to_track $x [expr {$y_nmos + 0.5}] 1.06
}
to_track 6.53 [expr {$y_nmos + 2.0}] $t_pbias
to_track 9.29 [expr {$y_nmos + 2.0}] $t_pbias
ngate 5.15 [expr {$y_nmos + 2.4}] $t_nbias

to_vss 12.15 [expr {$y_nmos + 0.5}]
to_track 13.53 [expr {$y_nmos + 1.0}] $t_kick
ngate 12.15 [expr {$y_nmos + 1.4}] $t_nbias

to_vss 14.55 [expr {$y_nmos + 0.5}]
to_track 15.43 [expr {$y_nmos + 1.0}] $t_pbias
ngate 14.55 [expr {$y_nmos + 1.4}] $t_kick

track 11.9 14.55 $t_kick
track 6.53 18.34 $t_pbias

# The resistor lies on its side under the vss bus: nsrc on the left pad (x 1.35), vss on the right (x 41.83).
# Magic writes no EXTBlock (111/0) for rppd, so the generator's cell goes out to GDS, gets the
# layer over its salicide block and comes back read-only, to be placed after the flatten below.
set p [sg13g2::rppd_defaults]
dict set p w 1.0
dict set p l 40
dict set p bar 0
dict set p doports 0
load analog_loop_rppd_src
box values 0um 0um 0um 0um
magic::gencell sg13g2::rppd xr1 {*}$p
select top cell
gds write analog_loop_rppd_src
set rppd_gds [file normalize analog_loop_rppd.gds]
exec python3 -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("analog_loop_rppd_src")
flat = layout.create_cell("analog_loop_rppd")
flat.copy_tree(top)
flat.flatten(True)
salblock = db.Region(flat.shapes(layout.layer(28, 0)))
flat.shapes(layout.layer(111, 0)).insert(salblock)
options = db.SaveLayoutOptions()
options.select_cell(flat.cell_index())
layout.write(sys.argv[2], options)
} [file normalize analog_loop_rppd_src.gds] $rppd_gds
load analog_loop_draw
pbox 1.15 0.86 10.87 1.26 m3
pbox 1.25 0.96 1.45 1.16 via2
column 41.83 1.1 [expr {[lindex $vss_bus 0] + 0.8}]
pbox 41.73 [expr {[lindex $vss_bus 0] + 0.2}] 41.93 [expr {[lindex $vss_bus 0] + 0.8}] via2
via 20.0 2.1 via1 m1 m2
column 20.0 2.1 [expr {[lindex $vss_bus 0] + 0.8}]
pbox 19.9 [expr {[lindex $vss_bus 0] + 0.2}] 20.1 [expr {[lindex $vss_bus 0] + 0.8}] via2

# OTA mirror: one row of 64 fingers, drains split ABBA between mirror (A, xm3) and amp (B, xm4)
set x_mirror 25.4
set mirror_fingers 64
set x_dummy_r [expr {$x_mirror + 0.88 * $mirror_fingers + 1.4}]
device sg13_lv_pmos xota_dummy_l 22.6 $y_pmos w 4 l 0.5 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xota_mirror $x_mirror $y_pmos w 4 l 0.5 nf $mirror_fingers topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xota_dummy_r $x_dummy_r $y_pmos w 4 l 0.5 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0

# dummies: every terminal on vin, tied through metal1 to the n-tap strip
foreach x [list 22.6 $x_dummy_r] {
    pbox [expr {$x + 0.31}] [expr {$y_pmos + 0.07}] [expr {$x + 2.37}] [expr {$y_pmos + 0.44}] m1
    pbox [expr {$x + 0.31}] [expr {$y_pmos + 4.0}] [expr {$x + 0.61}] 34.9 m1
}

# The generator leaves a metal1 pad on each gate contact, too small alone, so the bar is drawn whole.
# Sources and drains get one via1 each, at the end where they leave, so that their metal2 columns
# do not run side by side over the fingers. That keeps about 10 fF off the amp node.
set mirror_end [expr {$x_mirror + 0.46 + 0.88 * $mirror_fingers}]
pbox [expr {$x_mirror + 0.46}] [expr {$y_pmos + 0.07}] $mirror_end [expr {$y_pmos + 0.23}] m1
for {set k 0} {$k <= $mirror_fingers} {incr k} {
    set x [expr {$x_mirror + 0.46 + 0.88 * $k}]
    if {$k % 2 == 0} {
        pbox [expr {$x - 0.1}] [expr {$y_pmos + 4.0}] [expr {$x + 0.1}] [expr {$y_pmos + 4.2}] via1
        to_vin $x [expr {$y_pmos + 3.9}]
    } else {
        set d [expr {($k - 1) / 2 % 4}]
        pbox [expr {$x - 0.1}] [expr {$y_pmos + 0.55}] [expr {$x + 0.1}] [expr {$y_pmos + 0.75}] via1
        to_track $x [expr {$y_pmos + 0.85}] [expr {$d == 0 || $d == 3 ? $t_mirror : $t_amp}]
    }
}
pgate [expr {$x_mirror + 0.46}] [expr {$y_pmos + 0.07}] $t_mirror

# OTA input pair: sixteen two-finger units abutted on shared sources, ABBA. A units (xm1, gate vsense)
# have their gate bar on top, B units (xm2, gate vref) at the bottom, placed 0.19 um lower so the
# diffusions line up. As in the mirror, each column has one via1 at its outer end.
set x_pair [expr {$x_mirror + 3.39}]
for {set u 0} {$u < 16} {incr u} {
    set x [expr {$x_pair + 1.76 * $u}]
    set xd [expr {$x + 1.03}]
    pbox [expr {$xd - 0.1}] [expr {$y_nmos + 3.8}] [expr {$xd + 0.1}] [expr {$y_nmos + 4.0}] via1
    if {$u % 4 == 0 || $u % 4 == 3} {
        device sg13_lv_nmos xota_pair$u $x $y_nmos w 4 l 0.5 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
        to_track $xd [expr {$y_nmos + 3.7}] $t_mirror
    } else {
        device sg13_lv_nmos xota_pair$u $x [expr {$y_nmos - 0.19}] w 4 l 0.5 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
        to_track $xd [expr {$y_nmos + 3.7}] $t_amp
    }
}
# Pair sources land on the upper half of the tail bus and the tail's drains on the lower half,
# so the columns that pass close by each other never overlap.
for {set j 0} {$j <= 32} {incr j 2} {
    set x [expr {$x_pair + 0.15 + 0.88 * $j}]
    pbox [expr {$x - 0.1}] [expr {$y_nmos + 0.35}] [expr {$x + 0.1}] [expr {$y_nmos + 0.55}] via1
    to_track $x [expr {$y_nmos + 0.65}] [expr {$tail_bus + 0.25}]
}
set pair_end [expr {$x_pair + 28.46}]

# gate strips: vsense along the top, vref along the bottom
pbox [expr {$x_pair + 0.15}] [expr {$y_nmos + 4.32}] [expr {$pair_end - 0.15}] [expr {$y_nmos + 4.48}] m1
pbox [expr {$x_pair + 0.15}] [expr {$y_nmos - 0.12}] [expr {$pair_end - 0.15}] [expr {$y_nmos + 0.04}] m1
ngate [expr {$x_pair + 0.15}] [expr {$y_nmos + 4.4}] $t_vsense
set x_vref [expr {$x_pair + 1.76 + 1.03}]
pbox [expr {$x_vref - 0.15}] [expr {$t_vref - 0.15}] [expr {$x_vref + 0.15}] [expr {$y_nmos + 0.04}] m1
via $x_vref $t_vref via1 m1 m2
pbox [expr {$x_vref - 0.1}] [expr {$t_vref - 0.1}] [expr {$x_vref + 0.1}] [expr {$t_vref + 0.1}] via2
track 23.6 [expr {$x_pair + 0.15}] $t_vsense
track 23.6 $x_vref $t_vref
port_label vsense 23.4 [expr {$t_vsense - 0.2}] 24.0 [expr {$t_vsense + 0.2}] m3
port_label vref 23.4 [expr {$t_vref - 0.2}] 24.0 [expr {$t_vref + 0.2}] m3

# pair dummies: every terminal on vss
foreach x [list [expr {$x_pair - 3.06}] [expr {$pair_end + 1.0}]] {
    device sg13_lv_nmos xota_dummy_[expr {int($x)}] $x $y_nmos w 4 l 0.5 nf 2 topc 1 botc 0 viagate 0
    pbox $x [expr {$y_nmos + 4.0}] [expr {$x + 2.06}] [expr {$y_nmos + 4.48}] m1
    foreach dx {0.15 1.03 1.91} {
        to_vss [expr {$x + $dx}] [expr {$y_nmos + 0.5}]
    }
}

# tail under the pair, its drains up into the tail bus and its gate out to the left
set tail_fingers 16
set x_tail [expr {$x_pair + 14.23 - 0.15 - 0.69 * $tail_fingers}]
device sg13_lv_nmos xota_m5 $x_tail $y_tail w 2 l 1 nf $tail_fingers topc 1 botc 0 viagate 0
pbox [expr {$x_tail + 0.15}] [expr {$y_tail + 2.32}] [expr {$x_tail + 0.15 + 1.38 * $tail_fingers}] [expr {$y_tail + 2.48}] m1
for {set j 0} {$j <= $tail_fingers} {incr j} {
    set x [expr {$x_tail + 0.15 + 1.38 * $j}]
    if {$j % 2 == 0} {
        to_vss $x [expr {$y_tail + 0.5}]
    } else {
        to_track $x [expr {$y_tail + 2.0}] [expr {$tail_bus - 0.45}]
    }
}
pbox [expr {$x_pair + 0.05}] [expr {$tail_bus - 0.6}] [expr {$pair_end - 0.05}] [expr {$tail_bus + 0.4}] m3
pbox 24.35 [expr {$y_tail + 2.32}] [expr {$x_tail + 0.5}] [expr {$y_tail + 2.48}] m1
pbox 24.35 [expr {$y_tail + 2.25}] 24.65 [expr {$y_tail + 2.55}] m1
via 24.5 [expr {$y_tail + 2.4}] via1 m1 m2
to_track 24.5 [expr {$y_tail + 2.4}] $t_nbias

# Follower in its isolated p-well. The generator's guard ring is left out, and a p-tap strip at the
# right end, strapped to the source, ties the well, because the well's junction to vin loads the
# pass gate and a full ring made the well 27 fF larger. The nBuLay reaches 1.25 um past the active
# and our own n-well ring runs from 0.4 to 1.55 um past it, just over nmosi.b and nmosi.c. The kit's
# deep n-well ring fails nmosi.d, so the ring is drawn here.
set follower_width 72
set follower_fingers [expr {$follower_width / 4}]
set well_margin 1.25
set ring_inner 0.4
# The PMOS row's n-well stops 1.3 um outside the nBuLay: the kit derives nBuLay under it (NBL.b).
set row_margin [expr {$well_margin + 1.3}]
set x_follower [expr {$x_dummy_r + 2.8 + $row_margin}]
set y_follower 30.07
device sg13_lv_nmos xbuf_mf $x_follower $y_follower w 4 l 0.4 nf $follower_fingers conn_gates 1 viasrc 80 viadrn 80
# fx and fy: where the cell would start with a guard ring, which the offsets below were taken from
set fx [expr {$x_follower - 0.36}]
set fy [expr {$y_follower - 0.22}]

# p-tap strip 0.21 um from the last source, as the generator spaces its guard ring
set diffusion_end [expr {$x_follower + 0.78 * $follower_fingers + 0.3}]
set x_tap [expr {$diffusion_end + 0.36}]
set y1_tap [expr {$y_follower + 0.37}]
set y2_tap [expr {$y_follower + 4.37}]
pbox [expr {$x_tap - 0.15}] $y1_tap [expr {$x_tap + 0.15}] $y2_tap psd
pbox [expr {$x_tap - 0.08}] [expr {$y1_tap + 0.07}] [expr {$x_tap + 0.08}] [expr {$y2_tap - 0.07}] psc
pbox [expr {$x_tap - 0.13}] [expr {$y1_tap + 0.02}] [expr {$x_tap + 0.13}] [expr {$y2_tap - 0.02}] m1

# The active of the well, device and tap, sets every ring around it
set well_active [list $x_follower $y1_tap [expr {$x_tap + 0.15}] $y2_tap]
set ring_outer [expr {$well_margin + 0.3}]
pbox {*}[grown $well_active 0.3] pwell
pbox {*}[grown $well_active $well_margin] dnwell
ring {*}[grown $well_active $ring_outer] [expr {$ring_outer - $ring_inner}] nwell
ring {*}[grown $well_active 1.1] 0.3 nsd
ring {*}[grown $well_active 1.03] 0.16 nsc
ring {*}[grown $well_active 1.08] 0.26 m1

# drains to vin on metal3, tying the n-tap ring on the way
set y_drain [expr {$fy + 3.6}]
set y_source [expr {$fy + 1.4}]
set follower_end [expr {$fx + 0.51 + 0.78 * $follower_fingers}]
for {set k 0} {$k <= $follower_fingers} {incr k} {
    set x [expr {$fx + 0.51 + 0.78 * $k}]
    if {$k % 2 == 0} {
        pbox [expr {$x - 0.1}] [expr {$y_source - 0.1}] [expr {$x + 0.1}] [expr {$y_source + 0.1}] via2
    } else {
        pbox [expr {$x - 0.1}] [expr {$y_drain - 0.1}] [expr {$x + 0.1}] [expr {$y_drain + 0.1}] via2
    }
}
pbox [expr {$fx + 0.3}] [expr {$y_drain - 0.2}] [expr {$follower_end + 0.23}] [lindex $vin_bus 0] m3
set y_nring [expr {[lindex $well_active 3] + 0.95}]
set x_nring [expr {($fx + $follower_end) / 2}]
via $x_nring $y_nring via1 m1 m2
pbox [expr {$x_nring - 0.1}] [expr {$y_nring - 0.1}] [expr {$x_nring + 0.1}] [expr {$y_nring + 0.1}] via2

# sources to the gate net on metal3, tying the p-tap, then down to the gate track
set x_gate [expr {[lindex $well_active 2] + $ring_outer + 0.5}]
pbox [expr {$fx + 0.3}] [expr {$y_source - 0.3}] [expr {$x_gate + 0.15}] [expr {$y_source + 0.3}] m3
via $x_tap $y_source via1 m1 m2
pbox [expr {$x_tap - 0.1}] [expr {$y_source - 0.1}] [expr {$x_tap + 0.1}] [expr {$y_source + 0.1}] via2
pbox [expr {$x_gate - 0.15}] [expr {$t_gate - 0.2}] [expr {$x_gate + 0.15}] [expr {$y_source + 0.3}] m3

# gate bar out to the left and down to the amp track
set x_amp [expr {[lindex $well_active 0] - $row_margin + 0.5}]
pbox $x_amp [expr {$fy + 0.225}] [expr {$fx + 1.0}] [expr {$fy + 0.515}] m2
to_track $x_amp [expr {$fy + 0.515}] $t_amp

# Steering pair under the follower, xm6 (gate amp) and xm7 (gate mirror) side by side in the same
# orientation, sources on ltail to the left, with their tail xm8 beside them. xm7's drain rises
# into the follower's n-tap ring, the nearest vin.
set x_m6 [expr {$x_amp + 0.45}]
set x_m7 [expr {$x_m6 + 2.4}]
set x_m8 [expr {$x_m7 + 2.4}]
set y_ltail [expr {$y_nmos - 0.6}]
device sg13_lv_nmos xota_m6 $x_m6 $y_nmos w 1 l 0.5 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xota_m7 $x_m7 $y_nmos w 1 l 0.5 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xota_m8 $x_m8 $y_nmos w 2 l 1 nf 1 topc 1 botc 0 viagate 0
foreach x [list $x_m6 $x_m7 $x_m8] {
    column [expr {$x + 0.15}] [expr {$y_nmos + 0.5}] [expr {$y_ltail - 0.1}]
}
pbox [expr {$x_m6 + 0.05}] [expr {$y_ltail - 0.1}] [expr {$x_m8 + 0.25}] [expr {$y_ltail + 0.1}] m2
ngate [expr {$x_m6 + 0.15}] [expr {$y_nmos + 1.4}] $t_amp
to_track [expr {$x_m6 + 1.03}] [expr {$y_nmos + 1.0}] $t_pull
ngate [expr {$x_m7 + 0.15}] [expr {$y_nmos + 1.4}] $t_mirror
set x_m7d [expr {$x_m7 + 1.03}]
set y_ring_bottom [expr {[lindex $well_active 1] - 0.95}]
column $x_m7d [expr {$y_nmos + 1.0}] $y_ring_bottom
via $x_m7d $y_ring_bottom via1 m1 m2
ngate [expr {$x_m8 + 0.15}] [expr {$y_nmos + 2.4}] $t_nbias
to_vss [expr {$x_m8 + 1.53}] [expr {$y_nmos + 0.5}]

track [expr {$x_mirror + 0.46 + 0.88 * 3}] [expr {$x_m6 + 0.15}] $t_amp
track [expr {$x_mirror + 0.46}] [expr {$x_m7 + 0.15}] $t_mirror

# Steered pull-up mirror right of the follower: xm9 (diode, pull) and xm10 (lift, onto the gate
# track) side by side on one gate bar
set x_row2 [expr {[lindex $well_active 2] + $row_margin}]
set x_m9 [expr {$x_row2 + 0.52}]
set x_m10 [expr {$x_m9 + 1.38 * 8 + 1.4}]
device sg13_lv_pmos xota_m9 $x_m9 $y_pmos w 1 l 1 nf 8 topc 0 botc 1 viagate 0
device sg13_lv_pmos xota_m10 $x_m10 $y_pmos w 1 l 1 nf 7 topc 0 botc 1 viagate 0
pbox [expr {$x_m9 + 0.46}] [expr {$y_pmos + 0.07}] [expr {$x_m10 + 0.46 + 1.38 * 7}] [expr {$y_pmos + 0.23}] m1
pgate [expr {$x_m9 + 0.46}] [expr {$y_pmos + 0.07}] $t_pull
foreach {x0 fingers yt} [list $x_m9 8 $t_pull $x_m10 7 $t_gate] {
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + 0.46 + 1.38 * $k}]
        if {$k % 2 == 0} {
            to_vin $x [expr {$y_pmos + 1.3}]
        } else {
            to_track $x [expr {$y_pmos + 0.5}] $yt
        }
    }
}
track [expr {$x_m6 + 1.03}] [expr {$x_m9 + 0.46 + 1.38 * 7}] $t_pull

# Pass device in two halves, the sense PMOS between them on the same gate bar
set pass_fingers 52
set fingers_a [expr {($pass_fingers + 1) / 2}]
set fingers_b [expr {$pass_fingers / 2}]
set x_pass_a [expr {$x_m10 + 1.38 * 7 + 1.4}]
set x_sense [expr {$x_pass_a + 0.51 * $fingers_a + 0.9}]
set x_pass_b [expr {$x_sense + 1.4}]
set pass_end [expr {$x_pass_b + 0.46 + 0.51 * $fingers_b}]
device sg13_lv_pmos xpass_a $x_pass_a $y_pmos w 2 l 0.13 nf $fingers_a topc 0 botc 1 viagate 0
device sg13_lv_pmos xbuf_ms $x_sense $y_pmos w 0.15 l 0.13 nf 1 topc 0 botc 1 viagate 0
device sg13_lv_pmos xpass_b $x_pass_b $y_pmos w 2 l 0.13 nf $fingers_b topc 0 botc 1 viagate 0
foreach {x0 fingers} [list $x_pass_a $fingers_a $x_pass_b $fingers_b] {
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + 0.46 + 0.51 * $k}]
        if {$k % 2 == 0} {
            to_vin $x [expr {$y_pmos + 2.3}]
        } else {
            column $x [expr {$y_pmos + 0.5}] [expr {[lindex $vreg_bus 1] - 1.4}]
            pbox [expr {$x - 0.1}] [expr {[lindex $vreg_bus 1] - 1.2}] [expr {$x + 0.1}] [expr {[lindex $vreg_bus 1] - 0.2}] via2
        }
    }
}
pbox [expr {$x_sense + 0.31}] [expr {$y_pmos + 0.415}] [expr {$x_sense + 0.61}] [expr {$y_pmos + 0.8}] m1
pbox [expr {$x_sense + 0.88}] [expr {$y_pmos + 0.415}] [expr {$x_sense + 1.18}] [expr {$y_pmos + 0.8}] m1
to_vin [expr {$x_sense + 0.46}] [expr {$y_pmos + 0.5}]
to_track [expr {$x_sense + 1.03}] [expr {$y_pmos + 0.5}] $t_sense

# pass gate bar, down to the gate track at its left end
pbox [expr {$x_pass_a + 0.31}] [expr {$y_pmos + 0.07}] $pass_end [expr {$y_pmos + 0.23}] m1
pgate [expr {$x_pass_a + 0.46}] [expr {$y_pmos + 0.07}] $t_gate

# Buffer sinks under the pass device: fixed xmfix, adaptive pair xmd and xma. The 6 um xma stands
# on the tail's row so that its gate stays under the tracks.
set x_fix [expr {$x_pass_a + 2.6}]
set x_md [expr {$x_fix + 4.0}]
set x_ma [expr {$x_md + 4.0}]
device sg13_lv_nmos xbuf_mfix $x_fix $y_nmos w 2 l 1 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xbuf_md $x_md $y_nmos w 2 l 1 nf 1 topc 1 botc 0 viagate 0
device sg13_lv_nmos xbuf_ma $x_ma $y_tail w 6 l 1 nf 1 topc 1 botc 0 viagate 0
to_vss [expr {$x_fix + 0.15}] [expr {$y_nmos + 0.5}]
to_track [expr {$x_fix + 1.53}] [expr {$y_nmos + 2.0}] $t_gate
ngate [expr {$x_fix + 0.15}] [expr {$y_nmos + 2.4}] $t_nbias
to_vss [expr {$x_md + 0.15}] [expr {$y_nmos + 0.5}]
to_track [expr {$x_md + 1.53}] [expr {$y_nmos + 2.0}] $t_sense
ngate [expr {$x_md + 0.15}] [expr {$y_nmos + 2.4}] $t_sense
to_vss [expr {$x_ma + 0.15}] [expr {$y_tail + 0.5}]
to_track [expr {$x_ma + 1.53}] [expr {$y_tail + 6.0}] $t_gate
ngate [expr {$x_ma + 0.15}] [expr {$y_tail + 6.4}] $t_sense

track 2.65 [expr {$x_fix + 0.15}] $t_nbias
track $x_gate [expr {$x_ma + 1.53}] $t_gate
track [expr {$x_md + 0.15}] [expr {$x_sense + 1.03}] $t_sense

# n-well of the PMOS row and its n-tap strip, kept 1 um clear of the follower's ring. The kit
# derives nBuLay under a wide n-well, and that must stay 1.5 um from the follower's own.
set width [expr {$pass_end + 1.64}]
lassign [grown $well_active $row_margin] rx1 ry1 rx2 ry2
foreach {x1 x2} [list 0.7 $rx1 $rx2 [expr {$width - 0.7}]] {
    pbox $x1 28.8 $x2 35.0 nwell
    pbox [expr {$x1 + 0.1}] 34.32 [expr {$x2 - 0.1}] 34.9 m1
    pbox [expr {$x1 + 0.3}] 34.3 [expr {$x2 - 0.3}] 34.6 nsd
    pbox [expr {$x1 + 0.37}] 34.37 [expr {$x2 - 0.37}] 34.53 nsc
}

# substrate tap strip
pbox 0.5 6.95 [expr {$width - 0.5}] 7.35 m1
pbox 0.5 7.0 [expr {$width - 0.5}] 7.3 psd
pbox 0.57 7.07 [expr {$width - 0.57}] 7.23 psc

# buses and ports
pbox 0.0 [lindex $vss_bus 0] $width [lindex $vss_bus 1] m3
pbox 0.0 [lindex $vin_bus 0] $width [lindex $vin_bus 1] m3
pbox $x_pass_a [lindex $vreg_bus 0] [expr {$pass_end + 0.46}] [lindex $vreg_bus 1] m3
port_label vin 0.0 [lindex $vin_bus 0] 2.0 [lindex $vin_bus 1] m3
port_label vss 0.0 [lindex $vss_bus 0] 2.0 [lindex $vss_bus 1] m3
port_label vreg $x_pass_a [lindex $vreg_bus 0] [expr {$x_pass_a + 2.0}] [lindex $vreg_bus 1] m3

# flat top cell, so that the build folder holds one .mag
flatten analog_loop
load analog_loop

gds readonly true
gds read $rppd_gds
load analog_loop
box values 0.6um 0um 0.6um 0um
getcell analog_loop_rppd 90
select clear

# The generator's gate bar on the weak pull-up ends 0.09 um short of its drain pad, so its last
# 0.08 um is cut back, still 0.05 um past the last contact.
box values 11.58um [expr {$y_pmos + 0.0}]um 11.66um [expr {$y_pmos + 0.3}]um
erase m1
box values 1.7um [expr {$y_pmos + 0.0}]um 1.78um [expr {$y_pmos + 0.3}]um
erase m1
select top cell
writeall force analog_loop analog_loop_rppd
gds write analog_loop
quit -noprompt
