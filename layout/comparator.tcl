# comparator: resistor-loaded preamplifier, StrongARM latch, isolating inverters and output latch

source [file join [file dirname [info script]] draw.tcl]

# Rows, buses and resistor lengths, in um
set width 65.6
set height 30.1
set x_axis 52.0
set vss_bus {0.0 2.4}
set vss_via {1.2 2.2}
set ptap_via {3.05 3.25}
set y_nmos 4.4
set y_core 4.4
set y_pmos 9.4
set ntap_via {11.67 11.87}
set vin_bus {27.1 30.1}
set vin_via {27.3 28.3}
set load_a 16
set load_b 16
set tail_half 13.5

# Channel tracks of the preamplifier on metal3, one per net
set track_y [dict create ptail 10.8 inp 11.6 inn 12.4 an 18.0 ap 19.6]
set reach [dict create]

proc cut {x y layer} {
    pbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $layer
}

proc column {x y1 y2 {layer m2}} {
    pbox [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] $layer
}

# Column from y to the net's track, with the via onto the track. NMOS and resistor columns
# are metal2, PMOS columns metal4, so the two rows can drop into the channel at any x.
proc to_track {x y net {layer m2}} {
    global track_y reach
    set yt [dict get $track_y $net]
    column $x $y [expr {$yt + ($y > $yt ? -0.2 : 0.2)}] $layer
    cut $x $yt [expr {$layer eq "m2" ? "via2" : "via3"}]
    dict lappend reach $net $x
}

proc to_vss {x y} {
    global ptap_via vss_via
    column $x $y [expr {[lindex $vss_via 0] - 0.1}]
    pbox [expr {$x - 0.1}] [lindex $ptap_via 0] [expr {$x + 0.1}] [lindex $ptap_via 1] via1
    pbox [expr {$x - 0.1}] [lindex $vss_via 0] [expr {$x + 0.1}] [lindex $vss_via 1] via2
}

# Resistor ends to vin, outside the n-well and its tap strip
proc to_vin_bus {x y} {
    global vin_via
    column $x $y [expr {[lindex $vin_via 1] + 0.1}]
    pbox [expr {$x - 0.1}] [lindex $vin_via 0] [expr {$x + 0.1}] [lindex $vin_via 1] via2
}

proc to_vin {x y} {
    global ntap_via vin_via
    column $x $y [expr {[lindex $vin_via 1] + 0.1}]
    pbox [expr {$x - 0.1}] [lindex $ntap_via 0] [expr {$x + 0.1}] [lindex $ntap_via 1] via1
    pbox [expr {$x - 0.1}] [lindex $vin_via 0] [expr {$x + 0.1}] [lindex $vin_via 1] via2
}

# NMOS diffusion column whose contact ends at ytop: a pad reaching down, then up to a track or down to vss
proc nterm {x ytop net} {
    pbox [expr {$x - 0.15}] [expr {$ytop - 0.5}] [expr {$x + 0.15}] $ytop m1
    set yv [expr {$ytop - 0.25}]
    cut $x $yv via1
    if {$net eq "vss"} {
        to_vss $x [expr {$yv + 0.15}]
    } else {
        to_track $x [expr {$yv - 0.15}] $net
    }
}

# NMOS gate with its contact centred on (xc yc), lifted by lift and led sideways on metal1 to a column at xs
proc ngate {xc yc xs net {lift 0}} {
    set yb [expr {$yc + $lift}]
    if {$lift > 0} {
        pbox [expr {$xc - 0.13}] [expr {$yc - 0.08}] [expr {$xc + 0.13}] [expr {$yb + 0.08}] m1
    }
    pbox [expr {min($xc, $xs) - 0.13}] [expr {$yb - 0.08}] [expr {max($xc, $xs) + 0.13}] [expr {$yb + 0.08}] m1
    pbox [expr {$xs - 0.13}] [expr {$yb - 0.08}] [expr {$xs + 0.13}] [expr {$yb + 0.42}] m1
    cut $xs [expr {$yb + 0.2}] via1
    to_track $xs [expr {$yb + 0.05}] $net
}

# Via stack from metal1 to metal4 on (x y), with pads large enough for each metal's minimum area
proc stack {x y} {
    foreach layer {m1 m2 m3} {
        pbox [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] $layer
    }
    cut $x $y via1
    cut $x $y via2
    cut $x $y via3
}

# PMOS diffusion column whose contact starts at ybot: a pad reaching up, then to vin or down to a track
proc pterm {x ybot net} {
    if {$net eq "vin"} {
        pbox [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 0.5}] m1
        cut $x [expr {$ybot + 0.25}] via1
        to_vin $x [expr {$ybot + 0.1}]
    } else {
        stack $x [expr {$ybot + 0.25}]
        to_track $x [expr {$ybot + 0.4}] $net m4
    }
}

# PMOS gate centred on (xc yc), lowered by drop and led sideways to a stack at xs
proc pgate {xc yc xs net {drop 0}} {
    set yb [expr {$yc - $drop}]
    if {$drop > 0} {
        pbox [expr {$xc - 0.13}] [expr {$yb - 0.08}] [expr {$xc + 0.13}] [expr {$yc + 0.08}] m1
    }
    pbox [expr {min($xc, $xs) - 0.13}] [expr {$yb - 0.08}] [expr {max($xc, $xs) + 0.13}] [expr {$yb + 0.08}] m1
    pbox [expr {$xs - 0.15}] [expr {$yb - 0.42}] [expr {$xs + 0.15}] [expr {$yb + 0.08}] m1
    stack $xs [expr {$yb - 0.17}]
    to_track $xs [expr {$yb - 0.02}] $net m4
}

# Single-finger devices: the generator puts the columns at 0.15 (NMOS) or 0.46 (PMOS) from the
# cell's edge, l + 0.38 apart, and 0.74 apart below 0.3 um of width.
proc nfet {name x w l left gate right side {lift 0}} {
    global y_core
    set y_nmos $y_core
    device sg13_lv_nmos $name $x $y_nmos w $w l $l nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    set pitch [expr {$w < 0.3 ? 0.74 : $l + 0.38}]
    set x1 [expr {$x + 0.15}]
    set x2 [expr {$x1 + $pitch}]
    set ytop [expr {$w < 0.3 ? $y_nmos + 0.3 : $y_nmos + $w + 0.11}]
    set yg [expr {$w < 0.3 ? $y_nmos + 0.56 : $y_nmos + $w + 0.4}]
    nterm $x1 $ytop $left
    nterm $x2 $ytop $right
    set xs [expr {$side eq "left" ? $x1 - 0.45 : $x2 + 0.45}]
    ngate [expr {($x1 + $x2) / 2}] $yg $xs $gate $lift
}

proc pfet {name x w l left gate right {drop 0}} {
    global y_pmos
    device sg13_lv_pmos $name $x $y_pmos w $w l $l nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
    set pitch [expr {$w < 0.3 ? 0.74 : $l + 0.38}]
    set x1 [expr {$x + 0.46}]
    set x2 [expr {$x1 + $pitch}]
    set ybot [expr {$w < 0.3 ? $y_pmos + 0.42 : $y_pmos + 0.44}]
    pterm $x1 $ybot $left
    pterm $x2 $ybot $right
    pgate [expr {($x1 + $x2) / 2}] [expr {$w < 0.3 ? $y_pmos + 0.155 : $y_pmos + 0.15}] [expr {$x2 + 0.45}] $gate $drop
}

# Pair of two-finger units abutted on shared sources, in the order given by pattern. A units
# have their gate bar on top and B units at the bottom, 0.19 um lower so the diffusions line up.
# Returns the x of the last source column.
proc pair {x w l pattern source drain_a drain_b y_nmos} {
    set step [expr {$l + 0.38}]
    set ytop [expr {$y_nmos + $w + 0.11}]
    set u 0
    foreach unit [split $pattern ""] {
        set xu [expr {$x + 2 * $step * $u}]
        if {$unit eq "A"} {
            device sg13_lv_nmos ${drain_a}_$u $xu $y_nmos w $w l $l nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
            nterm [expr {$xu + 0.15 + $step}] $ytop $drain_a
        } else {
            device sg13_lv_nmos ${drain_b}_$u $xu [expr {$y_nmos - 0.19}] w $w l $l nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
            nterm [expr {$xu + 0.15 + $step}] $ytop $drain_b
        }
        incr u
    }
    for {set j 0} {$j <= $u} {incr j} {
        nterm [expr {$x + 0.15 + 2 * $step * $j}] $ytop $source
    }
    set x_end [expr {$x + 0.15 + 2 * $step * $u}]

    # gate strips along the top (A) and the bottom (B)
    set y_top [expr {$y_nmos + $w + 0.4}]
    pbox [expr {$x + 0.02}] [expr {$y_top - 0.08}] [expr {$x_end - 0.02}] [expr {$y_top + 0.08}] m1
    pbox [expr {$x + 0.02}] [expr {$y_nmos - 0.12}] [expr {$x_end - 0.02}] [expr {$y_nmos + 0.04}] m1
    return $x_end
}

cellname rename (UNNAMED) comparator_draw
load comparator_draw
snap internal
units microns

# Preamplifier pair: twelve two-finger units of 5 um, common-centroid ABBA ABBA ABBA, with a dummy
# at each end whose every terminal is on vss
set x_pair 14.0
set pair_end [pair $x_pair 5 0.5 ABBAABBAABBA ptail an ap $y_nmos]
ngate [expr {$x_pair + 0.15}] [expr {$y_nmos + 5.4}] [expr {$x_pair - 0.5}] inp
ngate [expr {$pair_end}] [expr {$y_nmos - 0.04}] [expr {$pair_end + 0.65}] inn
foreach x [list [expr {$x_pair - 3.06}] [expr {$pair_end + 1.15}]] {
    device sg13_lv_nmos dummy_[expr {int($x)}] $x $y_nmos w 5 l 0.5 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    pbox $x [expr {$y_nmos + 4.9}] [expr {$x + 2.06}] [expr {$y_nmos + 5.48}] m1
    foreach dx {0.15 1.03 1.91} {
        cut [expr {$x + $dx}] [expr {$y_nmos + 0.5}] via1
        to_vss [expr {$x + $dx}] [expr {$y_nmos + 0.65}]
    }
}

# StrongARM, inverters and output latch: one half is drawn about x = 0 as its own cell and placed
# twice about the axis at x_axis, the second copy mirrored, so that every net of one side sees
# exactly the wiring of its twin. Only the tail switch, clk, the two latch crossings and the
# output bars are drawn on the axis in the top cell. The pairs are split by side rather than
# interdigitated, because an interdigitated latch needs crossings on dp, dn, on and op, and a
# femtofarad of difference there moved the trip point by several millivolts.
set top_tracks $track_y
set top_reach $reach
load comparator_half
set track_y [dict create onb 6.0 outb 6.8 out 7.55 on 8.3]
set reach [dict create]

# latch NMOS (dp on dp) and input device (tail dp tail dp tail), nearest the axis
device sg13_lv_nmos xlat -2.6 $y_core w 1 l 0.25 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_nmos xin -5.8 $y_core w 2 l 0.25 nf 4 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0

# latch PMOS (vin on vin) and the two precharge switches, gates up for the clk bar
device sg13_lv_pmos xlpp -2.79 $y_pmos w 0.5 l 0.13 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xpon -4.42 $y_pmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xpdp -5.99 $y_pmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0

# tail: sources down to a metal1 strap under the row, which meets its twin on the axis
pbox -5.78 4.0 0.0 4.26 m1
foreach x {-5.65 -4.39 -3.13} {
    pbox [expr {$x - 0.13}] 4.0 [expr {$x + 0.13}] 4.7 m1
}

# dp: drains down to a metal2 strap, and up to the precharge
foreach x {-5.02 -3.76 -2.45 -1.19} {
    cut $x 4.85 via1
    column $x 3.6 5.0
}
pbox -5.12 3.6 -1.09 3.8 m2
column -5.02 5.0 10.11
cut -5.02 9.96 via1

# on: latch drains joined by one metal2 column, and a short metal3 strap to the precharge
cut -1.82 5.08 via1
column -1.82 4.93 10.09
pbox -1.97 9.74 -1.67 10.24 m2
pbox -4.11 9.74 -3.81 10.24 m2
pbox -4.11 9.84 -1.67 10.14 m3
foreach x {-1.82 -3.96} {
    cut $x 9.99 via1
    cut $x 9.99 via2
}

# gates of the latch pair, joined on metal1 beside the on column; they belong to the other side
pbox -2.265 5.72 -1.12 5.88 m1
pbox -2.205 9.47 -1.12 9.63 m1
pbox -1.38 5.72 -1.12 9.63 m1

# input gate, lifted on metal4 to the preamplifier output
pbox -5.465 6.72 -3.315 6.88 m1
foreach layer {m1 m2 m3} {
    pbox -4.55 6.72 -4.25 7.22 $layer
}
foreach layer {via1 via2 via3} {
    cut -4.4 6.97 $layer
}
column -4.4 6.82 19.8 m4

# clk bar over the precharge gates, which meets its twin on the axis
pbox -5.405 10.4 0.0 10.56 m1

# supply columns of the PMOS
foreach {x y} {-2.33 10.02 -1.31 10.02 -3.45 9.96 -5.53 9.96} {
    cut $x $y via1
    to_vin $x [expr {$y - 0.15}]
}

# isolating inverter, output latch and keeper of this side
nfet xbn1 -7.6 0.3 0.13 vss on onb right
nfet xsetb -9.1 0.5 0.13 vss onb outb right
nfet xkn -11.0 0.15 0.3 vss out outb right 0.4
pfet xbp1 -7.91 0.5 0.13 vin on onb
pfet xset -9.6 1 0.13 vin on out
pfet xkp -11.6 0.15 0.3 vin outb out 0.4

# on reaches the inverter and the output latch on its own track
cut -1.82 8.3 via2
dict lappend reach on -1.82

# out and outb rise at the outer edge to the bars that cross the axis
foreach {x net} {-12.4 out -13.4 outb} {
    set y [dict get $track_y $net]
    cut $x $y via2
    column $x [expr {$y - 0.2}] 16.4
    dict lappend reach $net $x
}

dict for {net xs} $reach {
    set y [dict get $track_y $net]
    pbox [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}] m3
}

select top cell
set half_box [box values]
if {abs([lindex $half_box 2]) > 0.001} {
    error "comparator_half reaches x = [lindex $half_box 2], past the axis"
}
load comparator_draw
set track_y $top_tracks
set reach $top_reach

# the two halves, the second mirrored about the axis
box values [expr {$x_axis + [lindex $half_box 0]}]um [lindex $half_box 1]um [expr {$x_axis + [lindex $half_box 0]}]um [lindex $half_box 1]um
getcell comparator_half
box values ${x_axis}um [lindex $half_box 1]um ${x_axis}um [lindex $half_box 1]um
getcell comparator_half h

# tail switch on the axis: vss, tail, vss
device sg13_lv_nmos xtail [expr {$x_axis - 0.66}] $y_core w 1.5 l 0.13 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
pbox [expr {$x_axis - 0.13}] 4.0 [expr {$x_axis + 0.13}] 4.7 m1
foreach dx {-0.51 0.51} {
    cut [expr {$x_axis + $dx}] 4.85 via1
    to_vss [expr {$x_axis + $dx}] 5.0
}

# clk from the tail gate up the axis to the precharge bar, and on metal4 to the top edge
pbox [expr {$x_axis - 0.385}] 6.22 [expr {$x_axis + 0.385}] 6.38 m1
pbox [expr {$x_axis - 0.25}] 6.35 [expr {$x_axis + 0.25}] 6.65 m1
cut $x_axis 6.5 via1
column $x_axis 6.35 10.58
foreach layer {m1 m2 m3} {
    pbox [expr {$x_axis - 0.25}] 10.33 [expr {$x_axis + 0.25}] 10.63 $layer
}
foreach layer {via1 via2 via3} {
    cut $x_axis 10.48 $layer
}
column $x_axis 10.33 $height m4

# Latch crossings: on runs from the left drains to the right gates on a bar at 7.65, op from the
# right drains to the left gates at 7.0. The bars are mirror images apart from their height.
proc gate_via {x y} {
    cut $x $y via1
    pbox [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] m2
    cut $x $y via2
}
pbox [expr {$x_axis - 1.4}] 6.9 [expr {$x_axis + 1.97}] 7.1 m3
gate_via [expr {$x_axis - 1.25}] 7.0
cut [expr {$x_axis + 1.82}] 7.0 via2
pbox [expr {$x_axis - 1.97}] 7.55 [expr {$x_axis + 1.4}] 7.75 m3
gate_via [expr {$x_axis + 1.25}] 7.65
cut [expr {$x_axis - 1.82}] 7.65 via2

# Output bars, each the same length on both sides of the axis. They are kept 2.4 um apart,
# because out and outb swing in opposite directions and 8 fF between them slowed every decision.
pbox [expr {$x_axis - 13.6}] 13.5 $width 13.7 m3
pbox [expr {$x_axis - 13.6}] 16.1 [expr {$x_axis + 13.6}] 16.3 m3
foreach {dx y} {-12.4 13.6 -13.4 16.2 12.4 16.2 13.4 13.6} {
    cut [expr {$x_axis + $dx}] $y via2
}

# preamplifier outputs reach the input gates' metal4 risers
cut [expr {$x_axis - 4.4}] [dict get $track_y ap] via3
cut [expr {$x_axis + 4.4}] [dict get $track_y an] via3

# n-well of the PMOS row and its tap strip
pbox [expr {$x_axis - 12.3}] [expr {$y_pmos - 0.05}] [expr {$x_axis + 12.3}] [expr {[lindex $ntap_via 1] + 0.13}] nwell
pbox [expr {$x_axis - 12.1}] [expr {[lindex $ntap_via 0] - 0.35}] [expr {$x_axis + 12.1}] [expr {[lindex $ntap_via 1] + 0.03}] m1
pbox [expr {$x_axis - 11.9}] [expr {[lindex $ntap_via 0] - 0.37}] [expr {$x_axis + 11.9}] [expr {[lindex $ntap_via 0] - 0.07}] nsd
pbox [expr {$x_axis - 11.83}] [expr {[lindex $ntap_via 0] - 0.3}] [expr {$x_axis + 11.83}] [expr {[lindex $ntap_via 0] - 0.14}] nsc

# substrate tap strip under the NMOS row
pbox 10.3 2.95 [expr {$width - 0.5}] 3.35 m1
pbox 10.3 3.0 [expr {$width - 0.5}] 3.3 psd
pbox 10.37 3.07 [expr {$width - 0.57}] 3.23 psc

# Resistors: the loads as two 16 um halves each, D A B B A D, and the tail as two halves beside
# them. Magic writes no EXTBlock (111/0) for rppd, so the generator's cells go out to GDS, get
# the layer over their salicide block and come back read-only, to be placed after the flatten.
set x_load 0.8
set y_load 6.0
set x_tail 7.4
set y_tail 3.6
load comparator_rppd_src
proc rx {x0 k} { expr {$x0 + 0.25 + 0.98 * $k} }
set resistors [list]
foreach k {0 1 2 3 4 5} l [list $load_a $load_a $load_b $load_b $load_a $load_a] {
    lappend resistors r_load$k [expr {[rx $x_load $k] - 0.25}] $y_load $l
}
foreach k {0 1} {
    lappend resistors r_tail$k [expr {[rx $x_tail $k] - 0.25}] $y_tail $tail_half
}
foreach {name x y l} $resistors {
    set p [sg13g2::rppd_defaults]
    foreach {key value} [list w 0.5 l $l bar 0 guard 0 vias 0 doports 0] {
        dict set p $key $value
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd $name {*}$p
}
select top cell
set rppd_box [box values]
gds write comparator_rppd_src
set rppd_gds [file normalize comparator_rppd.gds]
exec python3 -c {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell("comparator_rppd_src")
flat = layout.create_cell("comparator_rppd")
flat.copy_tree(top)
flat.flatten(True)
salblock = db.Region(flat.shapes(layout.layer(28, 0)))
flat.shapes(layout.layer(111, 0)).insert(salblock)
options = db.SaveLayoutOptions()
options.select_cell(flat.cell_index())
layout.write(sys.argv[2], options)
} [file normalize comparator_rppd_src.gds] $rppd_gds
load comparator_draw

# The generator's pads without vias are under the minimum metal1 area, so each is padded
proc rpad {x y} {
    pbox [expr {$x - 0.23}] [expr {$y - 0.25}] [expr {$x + 0.23}] [expr {$y + 0.25}] m1
}

set y_bottom [expr {$y_load + 0.19}]
set y_top_a [expr {$y_load + $load_a + 0.67}]
set y_top_b [expr {$y_load + $load_b + 0.67}]

# dummies, shorted along their length and tied to vin
foreach k {0 5} {
    set x [rx $x_load $k]
    pbox [expr {$x - 0.23}] [expr {$y_bottom - 0.145}] [expr {$x + 0.23}] [expr {$y_top_a + 0.145}] m1
    cut $x $y_top_a via1
    to_vin_bus $x [expr {$y_top_a - 0.15}]
}

# A halves (k 1 and 4) meet at the bottom on metal2, B halves (k 2 and 3) on metal1
foreach k {1 2 3 4} {
    rpad [rx $x_load $k] $y_bottom
    rpad [rx $x_load $k] [expr {$k == 1 || $k == 4 ? $y_top_a : $y_top_b}]
}
foreach k {1 4} {
    cut [rx $x_load $k] $y_bottom via1
}
pbox [expr {[rx $x_load 1] - 0.15}] [expr {$y_bottom - 0.1}] [expr {[rx $x_load 4] + 0.15}] [expr {$y_bottom + 0.1}] m2
pbox [rx $x_load 2] [expr {$y_bottom - 0.145}] [rx $x_load 3] [expr {$y_bottom + 0.145}] m1
cut [rx $x_load 1] $y_top_a via1
to_vin_bus [rx $x_load 1] [expr {$y_top_a - 0.15}]
cut [rx $x_load 2] $y_top_b via1
to_vin_bus [rx $x_load 2] [expr {$y_top_b - 0.15}]
cut [rx $x_load 3] $y_top_b via1
to_track [rx $x_load 3] [expr {$y_top_b + 0.15}] ap
cut [rx $x_load 4] $y_top_a via1
to_track [rx $x_load 4] [expr {$y_top_a + 0.15}] an

# tail halves: vss at the bottom of the first, joined at the top, ptail at the bottom of the second
set y_tail_bottom [expr {$y_tail + 0.19}]
set y_tail_top [expr {$y_tail + $tail_half + 0.67}]
foreach k {0 1} {
    rpad [rx $x_tail $k] $y_tail_bottom
    rpad [rx $x_tail $k] $y_tail_top
}
cut [rx $x_tail 0] $y_tail_bottom via1
column [rx $x_tail 0] [expr {$y_tail_bottom + 0.15}] [expr {[lindex $vss_via 0] - 0.1}]
pbox [expr {[rx $x_tail 0] - 0.1}] [lindex $vss_via 0] [expr {[rx $x_tail 0] + 0.1}] [lindex $vss_via 1] via2
pbox [rx $x_tail 0] [expr {$y_tail_top - 0.145}] [rx $x_tail 1] [expr {$y_tail_top + 0.145}] m1
cut [rx $x_tail 1] $y_tail_bottom via1
to_track [rx $x_tail 1] [expr {$y_tail_bottom - 0.15}] ptail

# tracks, the inputs out to the left edge and clk and out to the right
dict lappend reach inp 0.2
dict lappend reach inn 0.2
dict lappend reach ap [expr {$x_axis - 4.4}]
dict lappend reach an [expr {$x_axis + 4.4}]
foreach {first second} {an ap} {
    set both [concat [dict get $reach $first] [dict get $reach $second]]
    dict set reach $first $both
    dict set reach $second $both
}
dict for {net xs} $reach {
    set y [dict get $track_y $net]
    pbox [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}] m3
}

# buses and ports
pbox 0.0 [lindex $vss_bus 0] $width [lindex $vss_bus 1] m3
pbox 0.0 [lindex $vin_bus 0] $width [lindex $vin_bus 1] m3
port_label vin 0.0 [lindex $vin_bus 0] 2.0 [lindex $vin_bus 1] m3
port_label vss 0.0 [lindex $vss_bus 0] 2.0 [lindex $vss_bus 1] m3
port_label clk [expr {$x_axis - 0.1}] [expr {$height - 0.6}] [expr {$x_axis + 0.1}] $height m4
port_label inp 0.0 [expr {[dict get $track_y inp] - 0.2}] 0.6 [expr {[dict get $track_y inp] + 0.2}] m3
port_label inn 0.0 [expr {[dict get $track_y inn] - 0.2}] 0.6 [expr {[dict get $track_y inn] + 0.2}] m3
port_label out [expr {$width - 0.6}] 13.5 $width 13.7 m3

# flat top cell, then the resistors read back in place
flatten comparator
load comparator

gds readonly true
gds read $rppd_gds
load comparator
box values {*}$rppd_box
getcell comparator_rppd
select cell comparator_rppd
if {[box values] ne $rppd_box} {
    error "comparator_rppd placed at [box values], not $rppd_box"
}
select clear
select top cell
writeall force comparator comparator_rppd
gds write comparator
quit -noprompt
