# gurlock_preamp layout

# device sizes (um), equal to circuits/gurlock_preamp.spice
set coupling_w 50.0
set coupling_l 50.0
set pair_w 7.0
set pair_l 0.25
set pair_fingers 14
set tail_w 2.5
set tail_l 0.5
set tail_fingers 6
set degeneration_w 5.73
set degeneration_l 0.52
set load_l 4.5
set feed_l 19.0
set top_l 20.5
set offset_l 3.0
set short_w 12.0
set short_l 0.15
set switch_w 10.0
set switch_fingers 4

# cells in their own folder, the GDS beside those of the other blocks
set root [pwd]
set out_dir $root/build/layout
file mkdir $out_dir/gurlock_preamp
cd $out_dir/gurlock_preamp
drc off
snap internal

# drawing primitives, all coordinates in um
source $root/layout/draw.tcl

# via1 and via2 stacked at one point, metal1 to metal3
proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
}

# Metal3 verticals are recorded, so that two nets never share a column.
set columns {}
proc m3v {net x y0 y1} {
    global columns
    set lo [expr {min($y0,$y1) - 0.15}]
    set hi [expr {max($y0,$y1) + 0.15}]
    foreach column $columns {
        lassign $column other ox olo ohi
        if {$other ne $net && abs($ox - $x) < 0.75 && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
            error "gurlock_preamp: metal3 of $net at x=$x meets $other at x=$ox"
        }
    }
    lappend columns [list $net $x $lo $hi]
    vwire m3 $x $lo $hi 0.3
}

# from metal1 at a point down or up a metal3 column to a metal2 line
proc tie {net x y line_y} {
    stack13 $x $y
    m3v $net $x $y $line_y
    via2 $x $line_y
}

# a strip's metal1 out sideways to a free column
proc escape {x_strip y x_out} {
    hwire m1 $x_strip $x_out $y 0.23
}

# A gate pad left unwired fails metal1 area at L=0.15, so it is widened.
proc widen_pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.115}] [expr {$x + 0.25}] [expr {$y + 0.115}]
}

puts "gurlock_preamp: drawing"
load gurlock_preamp
snap internal

###########################################################################
# input coupling capacitors, bottom plates on the pins
###########################################################################

# XC1 is mirrored, so both bottom-plate strips lie on the outer edges
set cap_y 27.0
set cap_p_x 27.0
set cap_n_x 81.0
# the kit's generator stops at 30 um unless told otherwise
device XC1 sky130_fd_pr__cap_mim_m3_1 $cap_p_x $cap_y h w $coupling_w l $coupling_l wmax 50 lmax 50
device XC2 sky130_fd_pr__cap_mim_m3_1 $cap_n_x $cap_y "" w $coupling_w l $coupling_l wmax 50 lmax 50
set plate_top [expr {$cap_y + $coupling_l / 2.0 - 0.3}]
set pin_p_x [expr {$cap_p_x - $coupling_w / 2.0 - 0.67}]
set pin_n_x [expr {$cap_n_x + $coupling_w / 2.0 + 0.67}]

###########################################################################
# core: tail, pair, degeneration and loads in one substrate ring
###########################################################################

# columns
set pair_x0 8.0
set tail_pitch 1.5
set tail_count [expr {2 * $tail_fingers + 2}]
set ring_x0 6.0
set ring_x1 74.5

# rows from the foot up
# Metal3 stays 1.34 um from the capacitors, whose top plates end at y = 52.
set tap_bottom 56.0
set tail_y [expr {$tap_bottom + 0.6 + $tail_w / 2.0}]
set tail_pad_y [expr {$tail_y + [pad_offset $tail_w]}]
set tail_sp_y [expr {$tail_y - 0.45}]
set tail_sn_y [expr {$tail_y + 0.4}]
set g_line_y $tail_pad_y
set gate_low_y [expr {$g_line_y + 0.65}]
set gate_high_y [expr {$gate_low_y + 1.3}]
set pair_y [expr {$gate_high_y + [pad_offset $pair_w]}]
set pair_top [expr {$pair_y + $pair_w / 2.0}]
set sp_y [expr {$pair_y - 1.3}]
set sn_y [expr {$pair_y + 1.3}]
set outn_y [expr {$pair_top + 0.575}]
set outp_y [expr {$outn_y + 3.0}]
set load_pad_h 2.105
set load_y [expr {$outp_y + 0.5 + ($load_l - 0.16) / 2.0 + 0.025 + $load_pad_h}]
set load_top [expr {$load_y + ($load_l - 0.16) / 2.0 + 2.16}]
set tap_top [expr {$load_top + 0.95}]
set vdd_y [expr {$tap_top + 1.45}]
set line_width 0.35

# pair, ABBA seven times between dummy fingers
# Neighbouring fingers of one side share their drain, as in the schematic's nf=14 device,
# so that the outputs carry the schematic's drain area.
set finger_pitch [expr {$pair_l + 0.29}]
set pair_gap 0.5
set pair_groups [list {dummy 1} {a 1}]
for {set i 1} {$i < $pair_fingers / 2} {incr i} { lappend pair_groups {b 2} {a 2} }
lappend pair_groups {b 2} {a 1} {dummy 1}
set pad_y [expr {$pair_y - [pad_offset $pair_w]}]
set left [expr {$pair_x0 - $finger_pitch / 2.0 - 0.145}]
set dummy_xs {}
set singles 0
set g 0
foreach group $pair_groups {
    lassign $group role nf
    set width [expr {$nf * $finger_pitch + 0.29}]
    set x [expr {$left + $width / 2.0}]
    set left [expr {$left + $width + $pair_gap}]
    # one-finger cells side by side, their drain strips on one another, so that every gate pad
    # lies at the foot (the kit's two-finger cell puts one at the head)
    for {set i 0} {$i < $nf} {incr i} {
        finger pair${g}_$i $pair_w $pair_l [expr {$x + ($i + 0.5 - $nf / 2.0) * $finger_pitch}] $pair_y bottom
    }
    incr g
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + ($i - $nf / 2.0) * $finger_pitch}] }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $finger_pitch}] }
    if {$role eq "dummy"} {
        rect m1 [lindex $strips 0] [expr {$pad_y - 0.115}] [lindex $strips end] [expr {$pad_y + 0.45}]
        lappend dummy_xs $x
        continue
    }
    # a single finger keeps its source on the outer side, next to the dummy
    if {$nf == 2} {
        set sources [list [lindex $strips 0] [lindex $strips 2]]
        set drain [lindex $strips 1]
    } elseif {$singles == 0} {
        set sources [list [lindex $strips 0]]
        set drain [lindex $strips 1]
        incr singles
    } else {
        set sources [list [lindex $strips 1]]
        set drain [lindex $strips 0]
    }
    if {$role eq "a"} {
        # A is XM2: sources on sourcep, drain on outn, gates on the lower line (gatep)
        foreach source $sources { via1 $source $sp_y }
        vwire m1 $drain $pair_top [expr {$outn_y + 0.18}] 0.23
        via1 $drain $outn_y
        foreach gate $gates {
            vwire m1 $gate [expr {$gate_low_y - 0.18}] $pad_y 0.29
            via1 $gate $gate_low_y
        }
    } else {
        # B is XM3: sources on sourcen, drain on outp, gates on the upper line (gaten)
        foreach source $sources { via1 $source $sn_y }
        vwire m1 $drain $pair_top [expr {$outp_y + 0.18}] 0.23
        via1 $drain $outp_y
        foreach gate $gates { via1 $gate $gate_high_y }
    }
}
set pair_x [expr {([lindex $dummy_xs 0] + [lindex $dummy_xs 1]) / 2.0}]
set pair_left [expr {[lindex $dummy_xs 0] - 0.6}]
set pair_right [expr {[lindex $dummy_xs 1] + 0.6}]

# tail halves interdigitated between dummies, XM4 on sourcep and XM5 on sourcen
set tail_roles {dummy a b a b a b b a b a b a dummy}
set to [strip_offset $tail_l]
set tail_bottom [expr {$tail_y - $tail_w / 2.0}]
for {set j 0} {$j < $tail_count} {incr j} {
    set x [expr {$pair_x + ($j - ($tail_count - 1) / 2.0) * $tail_pitch}]
    set tail_xs($j) $x
    finger tail$j $tail_w $tail_l $x $tail_y top
    # sources down to the substrate ring
    vwire m1 [expr {$x - $to}] [expr {$tap_bottom + 0.05}] $tail_bottom 0.23
    set role [lindex $tail_roles $j]
    if {$role eq "dummy"} {
        rect m1 [expr {$x - $to - 0.115}] [expr {$tail_y + $tail_w / 2.0 - 0.2}] [expr {$x + $to + 0.115}] [expr {$tail_pad_y + 0.115}]
        vwire m1 [expr {$x + $to}] [expr {$tap_bottom + 0.05}] $tail_bottom 0.23
        continue
    }
    if {$role eq "a"} { via1 [expr {$x + $to}] $tail_sp_y } else { via1 [expr {$x + $to}] $tail_sn_y }
    via1 $x $tail_pad_y
}
set tail_left [expr {$tail_xs(1) - 0.6}]
set tail_right [expr {$tail_xs([expr {$tail_count - 2}]) + 0.6}]
hwire m2 $tail_left $tail_right $tail_sp_y $line_width
hwire m2 $tail_left $tail_right $tail_sn_y $line_width

# tail drains up to the pair sources, either side of the axis
set sp_column [expr {$pair_x - 0.65}]
set sn_column [expr {$pair_x + 0.65}]
via2 $sp_column $tail_sp_y
m3v sourcep $sp_column $tail_sp_y $sp_y
via2 $sp_column $sp_y
via2 $sn_column $tail_sn_y
m3v sourcen $sn_column $tail_sn_y $sn_y
via2 $sn_column $sn_y

# degeneration units side by side in three rows of four, right of the pair and the output
# short's columns
set degeneration_pitch [expr {$degeneration_w + 0.48}]
set degeneration_x [expr {$pair_right + 6.0 + 1.5 * $degeneration_pitch + $degeneration_w / 2.0}]
set degeneration_left [expr {$degeneration_x - 2 * $degeneration_pitch}]
set degeneration_right [expr {$degeneration_x + 2 * $degeneration_pitch}]
set row_y(0) $pair_y
set row_y(1) [expr {$pair_y + 6.0}]
set row_y(2) [expr {$pair_y + 12.0}]
set unit 10
set degeneration_type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $degeneration_w]]
if {$degeneration_w > 3.0} { set pad_vias {-1.5 0 1.5} } else { set pad_vias {0} }
foreach row {0 1 2} {
    device XR$unit $degeneration_type $degeneration_x $row_y($row) "" l $degeneration_l nx 4 guard 0
    incr unit 4
    # foot pads on sourcep, head pads on sourcen
    set foot_y [expr {$row_y($row) - 1.3}]
    set head_y [expr {$row_y($row) + 1.3}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$degeneration_x + ($i - 1.5) * $degeneration_pitch}]
        foreach dx $pad_vias {
            via1 [expr {$x + $dx}] $foot_y
            via1 [expr {$x + $dx}] $head_y
        }
    }
    hwire m2 $degeneration_left $degeneration_right $foot_y 0.42
    hwire m2 $degeneration_left $degeneration_right $head_y 0.42
}

# upper rows joined to the first at both ends
foreach x [list [expr {$degeneration_left + 0.3}] [expr {$degeneration_right - 0.3}]] {
    via2 $x $sp_y
    m3v sourcep $x $sp_y [expr {$row_y(2) - 1.3}]
    via2 $x [expr {$row_y(1) - 1.3}]
    via2 $x [expr {$row_y(2) - 1.3}]
}
foreach x [list [expr {$degeneration_left + 1.3}] [expr {$degeneration_right - 1.3}]] {
    via2 $x $sn_y
    m3v sourcen $x $sn_y [expr {$row_y(2) + 1.3}]
    via2 $x [expr {$row_y(1) + 1.3}]
    via2 $x [expr {$row_y(2) + 1.3}]
}

# source lines through the pair into the degeneration units
hwire m2 $pair_left $degeneration_right $sp_y $line_width
hwire m2 $pair_left $degeneration_right $sn_y $line_width

# gate lines, gatep out to the left riser and gaten out to the right one
# risers near the inner edge of each top plate
set riser_p_x [expr {$cap_p_x - $coupling_w / 2.0 + 2.0}]
set riser_n_x [expr {$cap_n_x - $coupling_w / 2.0 + 2.0}]
set feed_p_x 3.0
set feed_n_x 77.5
hwire m2 [expr {$tail_left - 1.0}] $tail_right $g_line_y $line_width
hwire m2 [expr {$feed_p_x - 0.2}] $pair_right $gate_low_y $line_width
hwire m2 $pair_left [expr {max($feed_n_x, $riser_n_x) + 0.3}] $gate_high_y $line_width

# output lines across the pair, out to the output short
set short_x [expr {$pair_right + 2.5}]
set out_p_column [expr {$short_x - 1.5}]
set out_n_column [expr {$short_x + 1.5}]
hwire m2 $pair_left [expr {$out_n_column + 0.3}] $outn_y $line_width
hwire m2 $pair_left [expr {$out_n_column + 0.3}] $outp_y $line_width

# loads side by side above the pair, XR9 to outp and XR8 to outn
device XR8 sky130_fd_pr__res_high_po_1p41 $pair_x $load_y "" l $load_l nx 2 guard 0
set load_pitch [expr {1.41 + 0.48}]
set load_bottom_pad [expr {$load_y - ($load_l - 0.16) / 2.0 - 0.025 - $load_pad_h / 2.0}]
set load_top_pad [expr {$load_y + ($load_l - 0.16) / 2.0 + 0.025 + $load_pad_h / 2.0}]
set load_p [expr {$pair_x - $load_pitch / 2.0}]
set load_n [expr {$pair_x + $load_pitch / 2.0}]
vwire m1 [expr {$load_p - 0.45}] [expr {$outp_y - 0.18}] $load_bottom_pad 0.3
via1 [expr {$load_p - 0.45}] $outp_y
vwire m1 [expr {$load_n + 0.1}] [expr {$outn_y - 0.18}] $load_bottom_pad 0.3
via1 [expr {$load_n + 0.1}] $outn_y
foreach x [list $load_p $load_n] {
    via1 $x [expr {$load_top_pad + 0.5}]
    vwire m2 $x [expr {$load_top_pad + 0.3}] $vdd_y 0.4
}

# substrate ring round the core, with the pair's dummies tied down to its foot
tap_ring $ring_x0 $tap_bottom $ring_x1 $tap_top "swen"
foreach x $dummy_xs {
    vwire m1 $x [expr {$tap_bottom + 0.05}] $pad_y 0.29
}

# capacitor top plates up to the gate lines
vwire m4 $riser_p_x [expr {$plate_top - 1.0}] [expr {$gate_low_y + 0.3}] 0.6
stack24 $riser_p_x $gate_low_y
vwire m4 $riser_n_x [expr {$plate_top - 1.0}] [expr {$gate_high_y + 0.3}] 0.6
stack24 $riser_n_x $gate_high_y

###########################################################################
# gate bias feeds, common-mode branch and mode switches
###########################################################################

# feed resistors stand upright beside the core, their foot on the gate lines
set feed_half [expr {$feed_l / 2.0 + 0.9975}]
foreach {name x y} [list XR3 $feed_p_x $gate_low_y XR4 $feed_n_x $gate_high_y] {
    device $name sky130_fd_pr__res_high_po_0p35 $x [expr {$y + $feed_half}] "" l $feed_l guard 0
    foreach end {-1 1} {
        set pad [expr {$y + $feed_half + $end * $feed_half}]
        rect m1 [expr {$x - 0.2}] [expr {$pad - 0.9}] [expr {$x + 0.2}] [expr {$pad + 0.9}]
    }
    via1 $x $y
    set feed_top($name) [expr {$y + 2 * $feed_half}]
}

# buses of the mode and bias nets, above the switch row
set bus_names {en inj_en enb injb cmtop cm cmdiode nbias tailgate}
set bus_y0 [expr {$vdd_y + 15.0}]
set bus_pitch 0.8
for {set i 0} {$i < [llength $bus_names]} {incr i} {
    set bus([lindex $bus_names $i]) [expr {$bus_y0 + $i * $bus_pitch}]
}
set bus_left 2.0
set bus_right 106.5
foreach name $bus_names { hwire m2 $bus_left $bus_right $bus($name) 0.3 }

# feeds' heads to cm, clear of the supply rail
tie cm $feed_p_x [expr {$feed_top(XR3) - 0.6}] $bus(cm)
tie cm $feed_n_x [expr {$feed_top(XR4) - 0.6}] $bus(cm)

# tail gate line up to its bus, from metal2 because a dummy's metal1 lies below
set tail_column [expr {$tail_left - 0.8}]
via2 $tail_column $g_line_y
m3v tailgate $tail_column $g_line_y $bus(tailgate)
via2 $tail_column $bus(tailgate)

# common-mode resistors XR1 and XR2 upright right of the core, joined at cm
set top_x 80.0
set offset_x 82.0
set cm_foot 57.2
set top_half [expr {$top_l / 2.0 + 0.9975}]
set offset_half [expr {$offset_l / 2.0 + 0.9975}]
device XR1 sky130_fd_pr__res_high_po_0p69 $top_x [expr {$cm_foot + $top_half}] "" l $top_l guard 0
device XR2 sky130_fd_pr__res_high_po_0p69 $offset_x [expr {$cm_foot + $offset_half}] "" l $offset_l guard 0
rect m1 [expr {$top_x - 0.295}] [expr {$cm_foot - 0.5}] [expr {$offset_x + 1.7}] [expr {$cm_foot + 0.5}]
tie cm [expr {$offset_x + 1.5}] $cm_foot $bus(cm)
tie cmtop $top_x [expr {$cm_foot + 2 * $top_half}] $bus(cmtop)
tie cmdiode $offset_x [expr {$cm_foot + 2 * $offset_half}] $bus(cmdiode)

# supply rail over the core, under the pfets' guard rings
set rail_left 0.5
set rail_right 107.5
hwire m2 $rail_left $rail_right $vdd_y 0.8

# pfet of one finger on the supply rail: source strip left to vdd, drain right to a bus,
# gate from its top pad to a bus
proc pfet_on_rail {name w l x drain gate} {
    global vdd_y bus
    set half [expr {$w / 2.0 + 0.83}]
    set y [expr {$vdd_y + $half}]
    device $name sky130_fd_pr__pfet_01v8 $x $y "" w $w l $l nf 1 viagb 100
    set so [strip_offset $l]
    via1 [expr {$x - 0.5}] $vdd_y
    via1 [expr {$x + 0.5}] $vdd_y
    escape [expr {$x - $so}] $y [expr {$x - 1.5}]
    escape [expr {$x + $so}] $y [expr {$x + 1.5}]
    if {$drain ne ""} {
        via1 [expr {$x - 1.5}] $y
        vwire m2 [expr {$x - 1.5}] $vdd_y $y 0.3
        tie $drain [expr {$x + 1.5}] $y $bus($drain)
    }
    set pad [expr {$y + $w / 2.0 + 0.32}]
    tie $gate $x $pad $bus($gate)
    set low [expr {$y - $w / 2.0 - 0.32}]
    if {$l < 0.5} { widen_pad $x $low }
    return $y
}

# nfet of one finger under the ground rail: source strip left to vss, drain right to a bus,
# gate from its bottom pad to a bus
set vss_y [expr {$bus_y0 + 11.0}]
proc nfet_under_rail {name w l x drain gate} {
    global vss_y bus
    set half [expr {$w / 2.0 + 0.785}]
    set y [expr {$vss_y - $half}]
    device $name sky130_fd_pr__nfet_01v8 $x $y "" w $w l $l nf 1 viagt 100
    set so [strip_offset $l]
    via1 [expr {$x - 0.5}] $vss_y
    via1 [expr {$x + 0.5}] $vss_y
    escape [expr {$x - $so}] $y [expr {$x - 1.5}]
    escape [expr {$x + $so}] $y [expr {$x + 1.5}]
    via1 [expr {$x - 1.5}] $y
    vwire m2 [expr {$x - 1.5}] $y $vss_y 0.3
    tie $drain [expr {$x + 1.5}] $y $bus($drain)
    set pad [expr {$y - $w / 2.0 - 0.275}]
    tie $gate $x $pad $bus($gate)
    set high [expr {$y + $w / 2.0 + 0.275}]
    if {$l < 0.5} { widen_pad $x $high }
    return $y
}

# output short, its strips down to the output lines
set short_y [pfet_on_rail XM27 $short_w $short_l $short_x "" inj_en]
tie outp $out_p_column $short_y $outp_y
tie outn $out_n_column $short_y $outn_y

# common-mode switch XM24, four fingers, sources to vdd and drains to cmtop
set switch_x 88.0
set switch_half [expr {$switch_w / 2.0 + 0.83}]
set switch_y [expr {$vdd_y + $switch_half}]
device XM24 sky130_fd_pr__pfet_01v8 $switch_x $switch_y "" w $switch_w l 0.5 nf $switch_fingers viagb 100
set switch_pitch [expr {0.5 + 0.29}]
for {set i 0} {$i <= $switch_fingers} {incr i} {
    set x [expr {$switch_x + ($i - $switch_fingers / 2.0) * $switch_pitch}]
    if {$i % 2 == 0} { via1 $x [expr {$switch_y - 2.5}] } else { via1 $x [expr {$switch_y + 2.5}] }
}
set switch_span [expr {$switch_fingers / 2.0 * $switch_pitch}]
hwire m2 [expr {$switch_x - $switch_span - 0.15}] [expr {$switch_x + $switch_span + 0.15}] [expr {$switch_y - 2.5}] 0.3
vwire m2 $switch_x $vdd_y [expr {$switch_y - 2.5}] 0.3
hwire m2 [expr {$switch_x - $switch_pitch - 0.15}] [expr {$switch_x + $switch_pitch + 0.15}] [expr {$switch_y + 2.5}] 0.3
via2 $switch_x [expr {$switch_y + 2.5}]
m3v cmtop $switch_x [expr {$switch_y + 2.5}] $bus(cmtop)
via2 $switch_x $bus(cmtop)
set switch_gate_y [expr {$switch_y + $switch_w / 2.0 + 0.32}]
hwire m1 [expr {$switch_x - $switch_span + 0.16}] [expr {$switch_x + $switch_span - 0.16}] $switch_gate_y 0.23
tie enb [expr {$switch_x - 1.3}] $switch_gate_y $bus(enb)
foreach dx {-1.5 -0.5 0.5 1.5} { via1 [expr {$switch_x + $dx}] $vdd_y }

# mode inverters and the tail transmission gate's pfet on the supply rail
pfet_on_rail XM20 0.84 0.5 94.0 enb en
pfet_on_rail XM22 0.84 0.5 98.5 injb inj_en
set tg_y [pfet_on_rail XM29 2.0 0.15 103.0 "" injb]
tie nbias 101.5 $tg_y $bus(nbias)
tie tailgate 104.5 $tg_y $bus(tailgate)

# nfets under the ground rail, left of the switch row
nfet_under_rail XM21 0.42 0.5 54.0 enb en
nfet_under_rail XM23 0.42 0.5 58.0 injb inj_en
nfet_under_rail XM28 0.42 0.15 62.0 cm enb
set diode_y [nfet_under_rail XM1 2.0 1.0 66.5 cmdiode cmdiode]
nfet_under_rail XM26 1.0 0.15 75.5 tailgate injb

# XM25 passes nbias to tailgate, so neither strip goes to vss
set pass_x 71.0
set pass_half [expr {1.0 / 2.0 + 0.785}]
set pass_y [expr {$vss_y - $pass_half}]
device XM25 sky130_fd_pr__nfet_01v8 $pass_x $pass_y "" w 1.0 l 0.15 nf 1 viagt 100
via1 [expr {$pass_x - 0.5}] $vss_y
via1 [expr {$pass_x + 0.5}] $vss_y
escape [expr {$pass_x - 0.22}] $pass_y [expr {$pass_x - 1.5}]
escape [expr {$pass_x + 0.22}] $pass_y [expr {$pass_x + 1.5}]
tie nbias [expr {$pass_x - 1.5}] $pass_y $bus(nbias)
tie tailgate [expr {$pass_x + 1.5}] $pass_y $bus(tailgate)
tie inj_en $pass_x [expr {$pass_y - 0.775}] $bus(inj_en)
widen_pad $pass_x [expr {$pass_y + 0.775}]

# ground rail, down to the core's ring
set vss_left 51.0
set vss_right 78.0
hwire m2 $vss_left $vss_right $vss_y 0.6
set vss_column 73.8
tie vss $vss_column [expr {$tap_top - 0.085}] $vss_y

###########################################################################
# labels
###########################################################################

proc pin_label {name layer x y} {
    centred_box $x $y 0.2 0.2
    label $name c $layer
}
pin_label inp m4 $pin_p_x $cap_y
pin_label inn m4 $pin_n_x $cap_y
pin_label outp m2 [expr {$pair_left + 1.0}] $outp_y
pin_label outn m2 [expr {$pair_left + 1.0}] $outn_y
pin_label vdd m2 [expr {$rail_left + 0.5}] $vdd_y
pin_label vss m2 [expr {$vss_left + 0.5}] $vss_y
foreach name {en inj_en nbias} { pin_label $name m2 [expr {$bus_left + 0.3}] $bus($name) }

# inner nets that benches probe, and the rest of the inner nets by their schematic names
foreach name {enb injb cmtop cm cmdiode tailgate} { pin_label $name m2 [expr {$bus_left + 0.3}] $bus($name) }
pin_label sourcep m2 [expr {$pair_left + 1.0}] $sp_y
pin_label sourcen m2 [expr {$pair_left + 1.0}] $sn_y
pin_label gatep m2 [expr {$feed_p_x + 0.8}] $gate_low_y
pin_label gaten m2 [expr {$feed_n_x - 0.8}] $gate_high_y

# write the GDS, then check it in Magic's full rules
write_and_check gurlock_preamp $out_dir
select top cell
set bbox [box values]
puts "gurlock_preamp: outline [format %.2f [magic::i2u [expr {[lindex $bbox 2] - [lindex $bbox 0]}]]] x [format %.2f [magic::i2u [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]] um"
puts "gurlock_preamp: done"
quit -noprompt
