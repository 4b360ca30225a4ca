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
set y_pmos 8.9
set ntap_via [list [expr {$y_pmos + 2.57}] [expr {$y_pmos + 2.77}]]
set vin_bus {27.1 30.1}
set vin_via {27.3 28.3}
set load_a 20
set load_b 20
set tail_half 22

# Core: finger widths of the tail, the latch pairs and the output rows' devices, and the heights
# of the clk bar, the output rows and the metal3 tracks in the channel between them
set tail_w 3.5
set latch_n 1.5
set latch_p 1.25
set set_p 1.25
set set_n 0.75
set inv_p 0.75
set inv_n 0.3
set clk_bar [expr {$y_pmos + 1.75}]
set y_p2 [expr {$y_pmos + 3.05}]
set y_on [expr {$y_p2 + $set_p + 0.53}]
set pitch 0.45
set track 0.1
set y_a [expr {$y_on + $pitch + 0.1}]
set y_onb [expr {$y_a + $pitch}]
set y_bar1 [expr {$y_onb + $pitch}]
set y_bar2 [expr {$y_bar1 + $pitch}]
set y_b [expr {$y_bar2 + 0.55}]
set y_n2 [expr {$y_b + 0.5}]
set ptap_top [list [expr {$y_n2 + $set_n + 0.72}] [expr {$y_n2 + $set_n + 1.12}]]

# Channel tracks of the preamplifier on metal3, one per net
set track_y [dict create ptail 10.8 inp 11.6 inn 12.4 an [expr {[lindex $ptap_top 1] + 0.9}] ap [expr {[lindex $ptap_top 1] + 2.5}]]
set reach [dict create]

proc cut {x y layer} {
    pbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $layer
}

proc column {x y1 y2 {layer m2}} {
    pbox [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}] $layer
}

# Column from y to the net's track on metal2, with the via onto the track
proc to_track {x y net} {
    global track_y reach
    set yt [dict get $track_y $net]
    column $x $y [expr {$yt + ($y > $yt ? -0.2 : 0.2)}]
    cut $x $yt via2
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

# Preamplifier pair: twelve two-finger units of 2.5 um, common-centroid ABBA ABBA ABBA, with a dummy
# at each end whose every terminal is on vss
set x_pair 14.0
set pair_w 2.5
set pair_end [pair $x_pair $pair_w 0.5 ABBAABBAABBA ptail an ap $y_nmos]
ngate [expr {$x_pair + 0.15}] [expr {$y_nmos + $pair_w + 0.4}] [expr {$x_pair - 0.5}] inp
ngate [expr {$pair_end}] [expr {$y_nmos - 0.04}] [expr {$pair_end + 0.65}] inn
foreach x [list [expr {$x_pair - 3.06}] [expr {$pair_end + 1.15}]] {
    device sg13_lv_nmos dummy_[expr {int($x)}] $x $y_nmos w $pair_w l 0.5 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
    pbox $x [expr {$y_nmos + $pair_w - 0.1}] [expr {$x + 2.06}] [expr {$y_nmos + $pair_w + 0.48}] m1
    foreach dx {0.15 1.03 1.91} {
        cut [expr {$x + $dx}] [expr {$y_nmos + 0.5}] via1
        to_vss [expr {$x + $dx}] [expr {$y_nmos + 0.65}]
    }
}

# StrongARM, inverters and output latch: one half is drawn about x = 0 as its own cell and placed
# twice about the axis at x_axis, the second copy mirrored, so that every net of one side sees
# exactly the wiring of its twin. The latch sits in the NMOS and PMOS rows next to the axis. The
# isolating inverter, the output latch and the keeper of each side sit in a second PMOS row on
# the n-well's upper half and an NMOS row above it, beside the axis, so that on reaches them on
# one short column and out and outb cross the axis on bars about 5 um long. The pairs are split
# by side rather than interdigitated, because an interdigitated latch needs crossings on dp, dn,
# on and op, and a femtofarad of difference there moved the trip point by several millivolts.
set top_tracks $track_y
set top_reach $reach
load comparator_half

# NMOS sources to the p-tap strip above the output row, PMOS sources to the n-tap strip below it
proc to_ptap {x y} {
    global ptap_top
    pbox [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[lindex $ptap_top 0] + 0.1}] m1
}
proc to_ntap {x y} {
    global ntap_via
    pbox [expr {$x - 0.13}] [lindex $ntap_via 1] [expr {$x + 0.13}] [expr {$y + 0.1}] m1
}

# PMOS column down to the n-tap strip's metal1 on metal2
proc vin_column {x y} {
    global ntap_via
    cut $x $y via1
    column $x [expr {$y - 0.15}] [expr {[lindex $ntap_via 1] + 0.1}]
    pbox [expr {$x - 0.1}] [lindex $ntap_via 0] [expr {$x + 0.1}] [lindex $ntap_via 1] via1
}

# latch NMOS (dp on dp) and input device (tail dp tail dp tail), nearest the axis
device sg13_lv_nmos xlat -2.6 $y_core w $latch_n l 0.25 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_nmos xin -5.8 $y_core w 2 l 0.25 nf 4 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0

# latch PMOS (vin on vin) and the two precharge switches, gates up for the clk bar
device sg13_lv_pmos xlpp -2.79 $y_pmos w $latch_p l 0.13 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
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
column -5.02 5.0 [expr {$y_pmos + 0.71}]
cut -5.02 [expr {$y_pmos + 0.56}] via1

# on: latch drains joined by one metal4 column, which goes on up to the gates of the output row,
# and a short metal3 strap to the precharge. Metal4 keeps the long column's capacitance low.
cut -1.82 5.08 via1
foreach layer {m1 m2 m3} {
    pbox -1.97 4.93 -1.67 5.43 $layer
}
cut -1.82 5.18 via2
cut -1.82 5.18 via3
column -1.82 4.93 [expr {$y_on + 0.1}] m4
pbox -1.97 [expr {$y_pmos + 0.34}] -1.67 [expr {$y_pmos + 0.84}] m2
pbox -4.11 [expr {$y_pmos + 0.34}] -3.81 [expr {$y_pmos + 0.84}] m2
pbox -4.11 [expr {$y_pmos + 0.44}] -1.67 [expr {$y_pmos + 0.74}] m3
foreach x {-1.82 -3.96} {
    cut $x [expr {$y_pmos + 0.59}] via1
    cut $x [expr {$y_pmos + 0.59}] via2
}
cut -1.82 [expr {$y_pmos + 0.59}] via3

# gates of the latch pair, joined on metal1 beside the on column; they belong to the other side
set y_lg [expr {$y_core + $latch_n + 0.4}]
pbox -2.265 [expr {$y_lg - 0.08}] -1.12 [expr {$y_lg + 0.08}] m1
pbox -2.205 [expr {$y_pmos + 0.07}] -1.12 [expr {$y_pmos + 0.23}] m1
pbox -1.38 [expr {$y_lg - 0.08}] -1.12 [expr {$y_pmos + 0.23}] m1

# input gate, lifted on metal4 to the preamplifier output
pbox -5.465 6.72 -3.315 6.88 m1
foreach layer {m1 m2 m3} {
    pbox -4.55 6.72 -4.25 7.22 $layer
}
foreach layer {via1 via2 via3} {
    cut -4.4 6.97 $layer
}
column -4.4 6.82 [expr {[dict get $top_tracks ap] + 0.2}] m4

# clk bar above the latch PMOS, fed from the precharge gates, which meets its twin on the axis
pbox -5.405 $clk_bar 0.0 [expr {$clk_bar + 0.16}] m1
foreach x {-3.705 -5.275} {
    pbox [expr {$x - 0.13}] [expr {$y_pmos + 0.95}] [expr {$x + 0.13}] [expr {$clk_bar + 0.16}] m1
}

# supply columns of the latch PMOS and the precharge
foreach {x dy} {-2.33 0.62 -1.31 0.62 -3.45 0.56 -5.53 0.56} {
    vin_column $x [expr {$y_pmos + $dy}]
}

# Output rows. From the axis out: the set device (xset over xsetb), the isolating inverter and
# the keeper. Columns of a PMOS and the NMOS above it line up, so that each drain reaches the
# channel between the rows on one metal2 column. Here out is a and outb is b: the mirrored half
# carries them the other way round, and the bars on the axis join a of each side to b of the other.
set x_set -1.96
set x_inv -3.25
set x_keep -4.6
set x_keep_n -4.74
device sg13_lv_pmos xset $x_set $y_p2 w $set_p l 0.13 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_nmos xsetb [expr {$x_set + 0.31}] $y_n2 w $set_n l 0.13 nf 2 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xbp1 $x_inv $y_p2 w $inv_p l 0.13 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_nmos xbn1 [expr {$x_inv + 0.31}] $y_n2 w $inv_n l 0.13 nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0
device sg13_lv_pmos xkp $x_keep $y_p2 w 0.15 l 0.3 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
device sg13_lv_nmos xkn $x_keep_n $y_n2 w 0.15 l 0.3 nf 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0

# sources, down to the n-tap strip from the bottom of each PMOS column and up to the p-tap strip
set p_bot [expr {$y_p2 + 0.38}]
foreach x [list [expr {$x_set + 0.46}] [expr {$x_set + 1.48}] [expr {$x_inv + 0.97}] [expr {$x_keep + 0.46}]] {
    to_ntap $x $p_bot
}
foreach {x w} [list [expr {$x_set + 0.46}] $set_n [expr {$x_set + 1.48}] $set_n [expr {$x_inv + 0.97}] $inv_n [expr {$x_keep_n + 0.15}] 0.15] {
    to_ptap $x [expr {$w < 0.3 ? $y_n2 + 0.375 : $y_n2 + $w + 0.3}]
}

# on: gates of xset and the inverter on a metal1 bar, fed by the on column, and on up to the
# inverter's NMOS gate
set x_on_inv [expr {$x_inv + 0.715}]
pbox [expr {$x_on_inv - 0.13}] [expr {$y_on - 0.08}] [expr {$x_set + 1.355}] [expr {$y_on + 0.08}] m1
pbox [expr {$x_on_inv - 0.13}] [expr {$y_p2 + $inv_p + 0.45}] [expr {$x_on_inv + 0.13}] [expr {$y_on + 0.08}] m1
pbox -1.95 [expr {$y_on - 0.08}] -1.69 [expr {$y_on + 0.27}] m1
cut -1.82 [expr {$y_on + 0.08}] via1
pbox -1.97 [expr {$y_on - 0.3}] -1.67 [expr {$y_on + 0.23}] m2
pbox -1.97 [expr {$y_on - 0.3}] -1.67 [expr {$y_on + 0.2}] m3
cut -1.82 [expr {$y_on - 0.05}] via2
cut -1.82 [expr {$y_on - 0.05}] via3
pbox [expr {$x_on_inv - 0.13}] [expr {$y_on - 0.08}] [expr {$x_on_inv + 0.13}] [expr {$y_n2 + 0.15}] m1

# Vias onto the narrow devices' diffusion and gate contacts need metal1 pads. Each is drawn
# away from the device, and every column ends 0.15 um past its last via.
proc via_pad {x y x1 y1 x2 y2} {
    pbox $x1 $y1 $x2 $y2 m1
    cut $x $y via1
}

# onb: inverter drains joined by a metal2 column, then a metal3 track to the gates of xsetb
set x_onb [expr {$x_inv + 0.46}]
set p_via [expr {$y_p2 + $inv_p + 0.08}]
cut $x_onb $p_via via1
set n_via [expr {$y_n2 + 0.65}]
via_pad $x_onb $n_via [expr {$x_onb - 0.13}] [expr {$y_n2 + 0.44}] [expr {$x_onb + 0.13}] [expr {$y_n2 + 0.85}]
column $x_onb [expr {$p_via - 0.15}] [expr {$n_via + 0.15}]
cut $x_onb $y_onb via2
pbox [expr {$x_onb - 0.2}] [expr {$y_onb - $track}] [expr {$x_set + 0.66}] [expr {$y_onb + $track}] m3
set x_onb_in [expr {$x_set + 0.46}]
pbox [expr {$x_onb_in - 0.13}] [expr {$y_n2 + 0.07}] [expr {$x_set + 1.355}] [expr {$y_n2 + 0.23}] m1
via_pad $x_onb_in [expr {$y_n2 - 0.05}] [expr {$x_onb_in - 0.13}] [expr {$y_n2 - 0.25}] [expr {$x_onb_in + 0.13}] [expr {$y_n2 + 0.23}]
column $x_onb_in [expr {$y_onb - 0.15}] [expr {$y_n2 + 0.1}]
cut $x_onb_in $y_onb via2

# a (out here): drain of xset, drain of the keeper PMOS and gate of the keeper NMOS on a metal3
# track; the column from xset rises on to both bars
set x_a [expr {$x_set + 0.97}]
set x_a_keep [expr {$x_keep + 1.27}]
set x_a_gate [expr {$x_keep_n + 0.52}]
set a_via [expr {$y_p2 + $set_p + 0.08}]
cut $x_a $a_via via1
column $x_a [expr {$a_via - 0.15}] [expr {$y_bar2 + 0.15}]
cut $x_a $y_a via2
via_pad $x_a_keep [expr {$y_p2 + 0.25}] [expr {$x_keep + 1.07}] [expr {$y_p2 + 0.0}] [expr {$x_keep + 1.4}] [expr {$y_p2 + 0.54}]
column $x_a_keep [expr {$y_p2 + 0.1}] [expr {$y_a + 0.15}]
cut $x_a_keep $y_a via2
via_pad $x_a_gate [expr {$y_n2 - 0.05}] [expr {$x_a_gate - 0.13}] [expr {$y_n2 - 0.25}] [expr {$x_a_gate + 0.13}] [expr {$y_n2 + 0.23}]
column $x_a_gate [expr {$y_a - 0.15}] [expr {$y_n2 + 0.1}]
cut $x_a_gate $y_a via2
pbox [expr {$x_a_gate - 0.2}] [expr {$y_a - $track}] [expr {$x_a + 0.2}] [expr {$y_a + $track}] m3

# b (outb here): drain of xsetb, drain of the keeper NMOS and gate of the keeper PMOS; the column
# at the keeper runs through the channel to both bars on metal4, clear of the metal2 columns of a
set x_b $x_a
set x_b_keep [expr {$x_keep + 0.83}]
set b_via [expr {$y_n2 + 0.6}]
cut $x_b $b_via via1
column $x_b [expr {$y_b - 0.15}] [expr {$b_via + 0.15}]
cut $x_b $y_b via2
via_pad $x_b_keep [expr {$y_p2 + 1.0}] [expr {$x_b_keep - 0.13}] [expr {$y_p2 + 0.685}] [expr {$x_b_keep + 0.13}] [expr {$y_p2 + 1.25}]
via_pad $x_b_keep [expr {$y_n2 + 0.65}] [expr {$x_keep_n + 0.76}] [expr {$y_n2 + 0.375}] [expr {$x_keep_n + 1.09}] [expr {$y_n2 + 0.9}]
foreach y [list [expr {$y_p2 + 1.0}] [expr {$y_n2 + 0.65}]] {
    pbox [expr {$x_b_keep - 0.1}] [expr {$y - 0.36}] [expr {$x_b_keep + 0.1}] [expr {$y + 0.36}] m2
    pbox [expr {$x_b_keep - 0.15}] [expr {$y - 0.25}] [expr {$x_b_keep + 0.15}] [expr {$y + 0.25}] m3
    cut $x_b_keep $y via2
    cut $x_b_keep $y via3
}
column $x_b_keep [expr {$y_p2 + 0.85}] [expr {$y_n2 + 0.8}] m4
cut $x_b_keep $y_b via3
pbox [expr {$x_b_keep - 0.2}] [expr {$y_b - $track}] [expr {$x_b + 0.2}] [expr {$y_b + $track}] m3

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
device sg13_lv_nmos xtail [expr {$x_axis - 0.66}] $y_core w $tail_w l 0.13 nf 2 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0
pbox [expr {$x_axis - 0.13}] 4.0 [expr {$x_axis + 0.13}] 4.7 m1
foreach dx {-0.51 0.51} {
    cut [expr {$x_axis + $dx}] 4.85 via1
    to_vss [expr {$x_axis + $dx}] 5.0
}

# clk from the tail gate up the axis to the precharge bar, and on metal4 to the top edge
set y_tg [expr {$y_core + $tail_w + 0.4}]
pbox [expr {$x_axis - 0.385}] [expr {$y_tg - 0.08}] [expr {$x_axis + 0.385}] [expr {$y_tg + 0.08}] m1
pbox [expr {$x_axis - 0.25}] [expr {$y_tg - 0.05}] [expr {$x_axis + 0.25}] [expr {$y_tg + 0.25}] m1
cut $x_axis [expr {$y_tg + 0.1}] via1
column $x_axis [expr {$y_tg - 0.05}] [expr {$clk_bar + 0.23}]
foreach layer {m1 m2 m3} {
    pbox [expr {$x_axis - 0.25}] [expr {$clk_bar - 0.07}] [expr {$x_axis + 0.25}] [expr {$clk_bar + 0.23}] $layer
}
foreach layer {via1 via2 via3} {
    cut $x_axis [expr {$clk_bar + 0.08}] $layer
}
column $x_axis [expr {$clk_bar - 0.07}] $height m4

# Latch crossings: on runs from the left drains to the right gates on the lower bar, op from the
# right drains to the left gates on the upper one. The bars are mirror images apart from their
# height, which differs by only 0.65 um, so that both see the same neighbours. The upper bar
# sits nearer the tail's clk contact and picks up about 0.01 fF more of it. With on on top that
# moved the trip point by +0.3 mV at ff_hot, and with op on top it offsets the rest of the imbalance.
proc gate_via {x y} {
    cut $x $y via1
    pbox [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] m2
    cut $x $y via2
}
set y_cross_on [expr {$y_lg + 0.95}]
set y_cross_op [expr {$y_lg + 1.6}]
pbox [expr {$x_axis - 1.4}] [expr {$y_cross_op - 0.1}] [expr {$x_axis + 1.97}] [expr {$y_cross_op + 0.1}] m3
gate_via [expr {$x_axis - 1.25}] $y_cross_op
cut [expr {$x_axis + 1.82}] $y_cross_op via3
pbox [expr {$x_axis - 1.97}] [expr {$y_cross_on - 0.1}] [expr {$x_axis + 1.4}] [expr {$y_cross_on + 0.1}] m3
gate_via [expr {$x_axis + 1.25}] $y_cross_on
cut [expr {$x_axis - 1.82}] $y_cross_on via3

# Output bars in the channel: out joins the left set drain to the right keeper column, outb the
# right set drain to the left keeper column, so the two are mirror images apart from their height.
set x_near [expr {-$x_a}]
set x_far [expr {-$x_b_keep}]
pbox [expr {$x_axis - $x_near - 0.2}] [expr {$y_bar1 - $track}] [expr {$x_axis + $x_far + 0.2}] [expr {$y_bar1 + $track}] m3
cut [expr {$x_axis - $x_near}] $y_bar1 via2
cut [expr {$x_axis + $x_far}] $y_bar1 via3
pbox [expr {$x_axis - $x_far - 0.2}] [expr {$y_bar2 - $track}] [expr {$x_axis + $x_near + 0.2}] [expr {$y_bar2 + $track}] m3
cut [expr {$x_axis - $x_far}] $y_bar2 via3
cut [expr {$x_axis + $x_near}] $y_bar2 via2

# preamplifier outputs reach the input gates' metal4 risers
cut [expr {$x_axis - 4.4}] [dict get $track_y ap] via3
cut [expr {$x_axis + 4.4}] [dict get $track_y an] via3

# n-well of both PMOS rows and its tap strip between them, fed from the vin bus at both ends
pbox [expr {$x_axis - 7.0}] [expr {$y_pmos - 0.05}] [expr {$x_axis + 7.0}] [expr {$y_p2 + $set_p + 0.62}] nwell
pbox [expr {$x_axis - 6.8}] [expr {[lindex $ntap_via 0] - 0.35}] [expr {$x_axis + 6.8}] [expr {[lindex $ntap_via 1] + 0.03}] m1
pbox [expr {$x_axis - 6.6}] [expr {[lindex $ntap_via 0] - 0.37}] [expr {$x_axis + 6.6}] [expr {[lindex $ntap_via 0] - 0.07}] nsd
pbox [expr {$x_axis - 6.53}] [expr {[lindex $ntap_via 0] - 0.3}] [expr {$x_axis + 6.53}] [expr {[lindex $ntap_via 0] - 0.14}] nsc
foreach dx {-6.4 6.4} {
    set x [expr {$x_axis + $dx}]
    pbox [expr {$x - 0.1}] [lindex $ntap_via 0] [expr {$x + 0.1}] [lindex $ntap_via 1] via1
    column $x [expr {[lindex $ntap_via 0] - 0.1}] [expr {[lindex $vin_via 1] + 0.1}]
    pbox [expr {$x - 0.1}] [lindex $vin_via 0] [expr {$x + 0.1}] [lindex $vin_via 1] via2
}

# p-tap strip above the output row, tied to the vss bus by metal4 columns at both ends
set x_ptap 5.2
pbox [expr {$x_axis - $x_ptap}] [lindex $ptap_top 0] [expr {$x_axis + $x_ptap}] [lindex $ptap_top 1] m1
pbox [expr {$x_axis - $x_ptap + 0.05}] [expr {[lindex $ptap_top 0] + 0.05}] [expr {$x_axis + $x_ptap - 0.05}] [expr {[lindex $ptap_top 1] - 0.05}] psd
pbox [expr {$x_axis - $x_ptap + 0.12}] [expr {[lindex $ptap_top 0] + 0.12}] [expr {$x_axis + $x_ptap - 0.12}] [expr {[lindex $ptap_top 1] - 0.12}] psc
set y_ptap [expr {([lindex $ptap_top 0] + [lindex $ptap_top 1]) / 2}]
pbox [expr {$x_axis - $x_ptap - 0.6}] [expr {$y_ptap - 0.25}] [expr {$x_axis + $x_ptap + 0.6}] [expr {$y_ptap + 0.25}] m3
foreach dx {-4.5 -2.5 -0.5 0.5 2.5 4.5} {
    set x [expr {$x_axis + $dx}]
    pbox [expr {$x - 0.15}] [expr {$y_ptap - 0.25}] [expr {$x + 0.15}] [expr {$y_ptap + 0.25}] m2
    cut $x $y_ptap via1
    cut $x $y_ptap via2
}
foreach dx [list [expr {-$x_ptap - 0.35}] [expr {$x_ptap + 0.35}]] {
    set x [expr {$x_axis + $dx}]
    cut $x $y_ptap via3
    column $x 0.75 [expr {$y_ptap + 0.2}] m4
    foreach y {1.0 1.7} {
        cut $x $y via3
    }
}

# substrate tap strip under the NMOS row
pbox 10.3 2.95 [expr {$width - 0.5}] 3.35 m1
pbox 10.3 3.0 [expr {$width - 0.5}] 3.3 psd
pbox 10.37 3.07 [expr {$width - 0.57}] 3.23 psc

# Resistors: the loads as two halves each, D A B B A D, and the tail as two halves beside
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

# tracks, with the inputs out to the left edge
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
port_label out [expr {$x_axis - $x_near - 0.2}] [expr {$y_bar1 - $track}] [expr {$x_axis - $x_near + 0.2}] [expr {$y_bar1 + $track}] m3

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
