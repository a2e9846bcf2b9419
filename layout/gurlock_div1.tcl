# gurlock_div1 layout

# device sizes (um), equal to circuits/gurlock_div1.spice
set pair_w 5.0
set pair_l 0.18
set tail_w 2.0
set tail_l 0.5
set load_w 1.41
set load_l 4.6
set feed_w 0.69
set feed_l 8.2
set feed_segments 5
set inject_side 8.5
set fixed_w 12.5
set fixed_l 1.5
set fixed_fingers 4
set unit_side 2.12
set small_side 2.0
set switch_w {0.5 1.0 2.0 4.0}
set switch_l 0.15

# cells in their own folder, the GDS beside those of the other blocks
set root [pwd]
set out_dir $root/build/layout
file mkdir $out_dir/gurlock_div1
cd $out_dir/gurlock_div1
drc off
snap internal

# drawing primitives, all coordinates in um
source $root/layout/draw.tcl

###########################################################################
# delay stage
###########################################################################

# bank rows from the foot up, planned first because the stage takes the bank's height
set unit_half [expr {$unit_side / 2.0}]
set unit_pitch_x [expr {$unit_side + 3.06}]
set unit_pitch_y [expr {$unit_side + 1.6}]
set rows 5
set switch_bottom 1.5
set sw_ring_top [expr {$switch_bottom + [tcl::mathfunc::max {*}$switch_w] + 0.7}]
set stack_y [expr {$sw_ring_top + 0.2}]
# metal3 of other nets keeps 1.34 um from every capacitor
set row_y0 [expr {$stack_y + 0.3 + 1.34 + $unit_half}]
set top_row_y [expr {$row_y0 + ($rows - 1) * $unit_pitch_y}]
set node_bar_y0 [expr {$top_row_y + $unit_half + 0.14 + 0.4}]
set node_stack_y [expr {$top_row_y + $unit_half + 1.34 + 0.25}]
set node_bar_y1 [expr {$node_stack_y + 0.25}]
set fixed_finger_w [expr {$fixed_w / $fixed_fingers}]
set fixed_y [expr {$node_stack_y + 0.275 + $fixed_finger_w / 2.0}]
set fx_ring_y1 [expr {$fixed_y + $fixed_finger_w / 2.0 + 1.1}]
set bank_h $fx_ring_y1

set stage_w 18.0
set vdd_rail_width 0.7

# pair and tail columns
set pair_x 5.75
set pair_pitch 1.2
set tail_pitch 1.5

# rows from the foot up
set tap_bottom 10.0
set tail_y [expr {$tap_bottom + 0.6 + $tail_w / 2.0}]
set tail_pad_y [expr {$tail_y + [pad_offset $tail_w]}]
set g_line_y $tail_pad_y
set gate_low_y [expr {$g_line_y + 0.65}]
set gate_high_y [expr {$gate_low_y + 1.3}]
set pair_y [expr {$gate_high_y + [pad_offset $pair_w]}]
set pair_top [expr {$pair_y + $pair_w / 2.0}]
set outn_y [expr {$pair_top + 0.575}]
set outp_y [expr {$outn_y + 1.3}]
set load_pad_h 2.105
set load_y [expr {$outp_y + 0.5 + ($load_l - 0.16) / 2.0 + 0.025 + $load_pad_h}]
set load_top [expr {$load_y + ($load_l - 0.16) / 2.0 + 2.16}]
set tap_top [expr {$load_top + 0.95}]
set stage_h [expr {max($bank_h, $tap_top) + 1.4}]
set vdd_rail_y [expr {$stage_h - 0.75}]

# output lines stop short of the far edge, so each edge meets one output only
set line_gap 0.6
set line_width 0.35

# risers to the head, distance from the right edge sets their order
# Unequal spacing keeps the detours of the crossed closure apart in the channel.
set riser_pitch 1.6
set riser_on [expr {$stage_w - 0.8}]
set riser_op [expr {$riser_on - $riser_pitch}]
set riser_in [expr {$riser_on - 2 * $riser_pitch}]
set riser_ip [expr {$riser_on - 4 * $riser_pitch}]

# foot
set inject_x 5.6
set inject_y 5.0
set feed_x 14.5
set feed_pitch [expr {$feed_w + 0.48}]
set feed_half [expr {($feed_l - 0.16) / 2.0}]
set feed_y [expr {0.3 + $feed_half + 2.16 + 0.59}]

puts "gurlock_div1: drawing the stage"
load gurlock_div1_stage
snap internal

# pair, ABBA with a dummy finger at each end
set pair_roles {dummy a b b a dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$pair_x + ($k - 2.5) * $pair_pitch}]
    finger pair$k $pair_w $pair_l $x $pair_y bottom
    set pair_xs($k) $x
}
set so [strip_offset $pair_l]
set pad_y [expr {$pair_y - [pad_offset $pair_w]}]
set ph [pad_half $pair_l]
set top_y [expr {$pair_y + $pair_w / 2.0}]
for {set k 0} {$k < 6} {incr k} {
    set x $pair_xs($k)
    set role [lindex $pair_roles $k]
    # the right half is the mirror image of the left half
    if {$k < 3} {
        set source [expr {$x - $so}]
        set drain [expr {$x + $so}]
    } else {
        set source [expr {$x + $so}]
        set drain [expr {$x - $so}]
    }
    if {$role eq "dummy"} {
        rect m1 [expr {$x - $so - 0.115}] [expr {$pad_y - 0.115}] [expr {$x + $so + 0.115}] [expr {$pad_y + 0.45}]
        continue
    }
    via1 $source $pair_y
    if {$role eq "a"} {
        # A drains on outn, A gates on the lower gate line
        vwire m1 $drain $top_y [expr {$outn_y + 0.18}] 0.23
        via1 $drain $outn_y
        vwire m1 $x [expr {$gate_low_y - 0.18}] $pad_y 0.29
        via1 $x $gate_low_y
    } else {
        vwire m1 $drain $top_y [expr {$outp_y + 0.18}] 0.23
        via1 $drain $outp_y
        via1 $x $gate_high_y
    }
}

# source bus of the pair
hwire m2 [expr {$pair_xs(1) - $so - 0.2}] [expr {$pair_xs(4) + $so + 0.2}] $pair_y $line_width

# tail, three units between dummies
set tail_roles {dummy unit unit unit dummy}
set to [strip_offset $tail_l]
set th [pad_half $tail_l]
set tail_bottom [expr {$tail_y - $tail_w / 2.0}]
set tail_source_y [expr {$tail_y - 0.45}]
set tail_drain_y [expr {$tail_y + 0.4}]
for {set j 0} {$j < 5} {incr j} {
    set x [expr {$pair_x + ($j - 2) * $tail_pitch}]
    finger tail$j $tail_w $tail_l $x $tail_y top
    set tail_xs($j) $x
    # sources down to the tap ring
    vwire m1 [expr {$x - $to}] [expr {$tap_bottom + 0.05}] $tail_bottom 0.23
    if {[lindex $tail_roles $j] eq "dummy"} {
        rect m1 [expr {$x - $to - 0.115}] [expr {$tail_y + $tail_w / 2.0 - 0.2}] [expr {$x + $to + 0.115}] [expr {$tail_pad_y + 0.115}]
        vwire m1 [expr {$x + $to}] [expr {$tap_bottom + 0.05}] $tail_bottom 0.23
        continue
    }
    via1 [expr {$x + $to}] $tail_drain_y
    via1 $x $tail_pad_y
}
hwire m2 [expr {$tail_xs(1) + $to - 0.2}] [expr {$tail_xs(3) + $to + 0.2}] $tail_drain_y $line_width

# tail drains up to the pair sources, on the stage axis
set s_x [expr {$tail_xs(2) + $to}]
vwire m3 $s_x $tail_drain_y $pair_y 0.3
via2 $s_x $tail_drain_y
via2 $s_x $pair_y

# gate lines
set gate_left [expr {$pair_xs(1) - 0.3}]
hwire m2 [expr {$tail_xs(1) - 0.3}] [expr {$feed_x + 2 * $feed_pitch + 0.3}] $g_line_y $line_width
hwire m2 $gate_left [expr {$riser_ip + 0.3}] $gate_low_y $line_width
hwire m2 $gate_left [expr {$riser_in + 0.3}] $gate_high_y $line_width

# output lines across the stage
hwire m2 0 [expr {$stage_w - $line_gap}] $outp_y $line_width
hwire m2 $line_gap $stage_w $outn_y $line_width

# load resistors side by side
device loads sky130_fd_pr__res_high_po_1p41 $pair_x $load_y "" l $load_l nx 2 guard 0
set load_pitch [expr {$load_w + 0.48}]
set load_bottom_pad [expr {$load_y - ($load_l - 0.16) / 2.0 - 0.025 - $load_pad_h / 2.0}]
set load_top_pad [expr {$load_y + ($load_l - 0.16) / 2.0 + 0.025 + $load_pad_h / 2.0}]
set load_p [expr {$pair_x - $load_pitch / 2.0}]
set load_n [expr {$pair_x + $load_pitch / 2.0}]
# RLp to outp, RLn down past outp to outn
vwire m1 [expr {$load_p - 0.45}] [expr {$outp_y - 0.18}] $load_bottom_pad 0.3
via1 [expr {$load_p - 0.45}] $outp_y
vwire m1 [expr {$load_n + 0.1}] [expr {$outn_y - 0.18}] $load_bottom_pad 0.3
via1 [expr {$load_n + 0.1}] $outn_y
foreach x [list $load_p $load_n] {
    via1 $x [expr {$load_top_pad + 0.5}]
    vwire m2 $x [expr {$load_top_pad + 0.3}] $vdd_rail_y 0.4
}
hwire m2 0 $stage_w $vdd_rail_y $vdd_rail_width

# risers
foreach {x y} [list $riser_ip $gate_low_y $riser_in $gate_high_y $riser_op $outp_y $riser_on $outn_y] {
    via2 $x $y
    vwire m3 $x [expr {$y - 0.15}] $stage_h 0.3
}

# substrate ring round the pair, the tail and the loads
set ring_x0 1.4
set ring_x1 10.1
tap_ring $ring_x0 $tap_bottom $ring_x1 $tap_top "swen"
for {set k 0} {$k < 6} {incr k} {
    if {[lindex $pair_roles $k] ne "dummy"} { continue }
    set x $pair_xs($k)
    if {$k == 0} {
        rect m1 [expr {$ring_x0 + 0.05}] [expr {$pair_y - 0.15}] [expr {$x - $so + 0.1}] [expr {$pair_y + 0.15}]
    } else {
        rect m1 [expr {$x + $so - 0.1}] [expr {$pair_y - 0.15}] [expr {$ring_x1 - 0.05}] [expr {$pair_y + 0.15}]
    }
}

# injection capacitor at the foot
device inject sky130_fd_pr__cap_mim_m3_1 $inject_x $inject_y "" w $inject_side l $inject_side
set inject_half [expr {$inject_side / 2.0}]
set plate_right [expr {$inject_x + $inject_half + 0.93}]
set plate_top [expr {$inject_y + $inject_half + 0.2}]
# bottom plate up to the tail gate line
set g_x [expr {$plate_right - 0.25}]
vwire m3 $g_x [expr {$plate_top - 0.2}] [expr {$g_line_y + 0.15}] 0.4
via2 $g_x $g_line_y
# top plate down to the foot edge
set inj_x [expr {$inject_x - 1.0}]
vwire m4 $inj_x 0 [expr {$inject_y - $inject_half + 0.5}] 0.6

# bias feed in series segments
device feed sky130_fd_pr__res_high_po_0p69 $feed_x $feed_y "" l $feed_l nx $feed_segments
set feed_pad_low [expr {$feed_y - $feed_half - 0.025 - 1.05}]
set feed_pad_high [expr {$feed_y + $feed_half + 0.025 + 1.05}]
for {set i 0} {$i < $feed_segments - 1} {incr i} {
    set xa [expr {$feed_x + ($i - ($feed_segments - 1) / 2.0) * $feed_pitch}]
    set xb [expr {$xa + $feed_pitch}]
    if {$i % 2 == 0} { set y $feed_pad_high } else { set y $feed_pad_low }
    rect m1 $xa [expr {$y - 0.5}] $xb [expr {$y + 0.5}]
}
set feed_first [expr {$feed_x - ($feed_segments - 1) / 2.0 * $feed_pitch}]
set feed_last [expr {$feed_x + ($feed_segments - 1) / 2.0 * $feed_pitch}]
via1 $feed_last $g_line_y
vwire m1 $feed_first 0 $feed_pad_low 0.3

# feed guard ring to the foot edge
set guard_y [expr {$feed_y - ($feed_half + 2.16 + 0.59) + 0.17}]
set guard_x [expr {$feed_x + 2.5}]
mcon $guard_x $guard_y
vwire m1 $guard_x 0 $guard_y 0.3

# substrate ring down to the foot edge
vwire m1 [expr {$ring_x0 + 0.085}] 0 $tap_bottom 0.3

save gurlock_div1_stage

# stage ports at the foot, for the level above
set stage_port(nbias) $feed_first
set stage_port(vss_ring) [expr {$ring_x0 + 0.085}]
set stage_port(vss_feed) $guard_x
set stage_port(inj) $inj_x
set stage_pin(inp) $riser_ip
set stage_pin(inn) $riser_in
set stage_pin(outp) $riser_op
set stage_pin(outn) $riser_on
set stage_line(outp) $outp_y
set stage_line(outn) $outn_y

###########################################################################
# trim bank
###########################################################################

puts "gurlock_div1: drawing the bank"
load gurlock_div1_bank
snap internal

set column_x0 4.2
# The unit bit is larger because the node's wiring couples 3 to 7 fF onto the switch nodes of
# the other bits, which adds to each of them when it is on.
proc side_of {bit} {
    global unit_side small_side
    return [expr {$bit == 0 ? $unit_side : $small_side}]
}
# groups by column, from the bottom row up: trim bit, first row, rows
# trim0 takes the bottom row, so its bottom plate drops straight to its switch. Run up past the
# trim2 units, its lane coupled 2.1 fF to them and left a 5.4 fF switch node, which made the
# unit bit 30% light whenever trim2 was on.
set columns {
    {{3 0 5}}
    {{3 0 3} {1 3 2}}
    {{0 0 1} {2 1 4}}
}
set bank_w [expr {$column_x0 + 2 * $unit_pitch_x + $unit_half + 2.9}]

# capacitor units
set c 0
foreach column $columns {
    set cx [expr {$column_x0 + $c * $unit_pitch_x}]
    foreach group $column {
        lassign $group bit first count
        set side [side_of $bit]
        for {set r $first} {$r < $first + $count} {incr r} {
            device unit_${c}_$r sky130_fd_pr__cap_mim_m3_1 $cx [expr {$row_y0 + $r * $unit_pitch_y}] "" w $side l $side
        }
    }
    incr c
}

# top plates to the node bar above the columns
for {set c 0} {$c < 3} {incr c} {
    set spine [expr {$column_x0 + $c * $unit_pitch_x - 0.73}]
    vwire m4 $spine [expr {$row_y0 - $unit_half + 0.2}] $node_bar_y1 0.52
}
set node_lane_x 0.7
rect m4 [expr {$node_lane_x - 0.25}] $node_bar_y0 [expr {$column_x0 + 2 * $unit_pitch_x}] $node_bar_y1

# bottom plates down to the switch row, by lane where a column holds two groups
set strip_offset_x [expr {$unit_half + 0.67}]
set c 0
foreach column $columns {
    set cx [expr {$column_x0 + $c * $unit_pitch_x}]
    set lane_base [expr {$cx + $strip_offset_x}]
    foreach group $column {
        lassign $group bit first count
        set strip_x [expr {$cx + [side_of $bit] / 2.0 + 0.67}]
        set ylo [expr {$row_y0 + $first * $unit_pitch_y - $unit_half - 0.14}]
        set yhi [expr {$row_y0 + ($first + $count - 1) * $unit_pitch_y + $unit_half + 0.14}]
        if {$first == 0} {
            vwire m4 $strip_x [expr {$stack_y - 0.2}] $yhi 0.48
            set bottom_x($bit,$c) $strip_x
        } else {
            vwire m4 $strip_x $ylo $yhi 0.48
            set lane_x [expr {$lane_base + 0.8}]
            rect m4 $strip_x [expr {$ylo + 0.3}] $lane_x [expr {$ylo + 0.8}]
            vwire m4 $lane_x [expr {$stack_y - 0.2}] [expr {$ylo + 0.8}] 0.4
            set bottom_x($bit,$c) $lane_x
        }
    }
    incr c
}
# both trim3 columns join below the units
rect m4 $bottom_x(3,0) [expr {$stack_y - 0.2}] $bottom_x(3,1) [expr {$stack_y + 0.25}]

# switches, one under each bottom-plate stack
set switch_x(3) [expr {($bottom_x(3,0) + $bottom_x(3,1)) / 2.0}]
set switch_x(1) $bottom_x(1,1)
set switch_x(0) [expr {$bottom_x(0,2) - 0.8}]
set switch_x(2) [expr {$bottom_x(2,2) + 0.3}]
set stack_x(3) $switch_x(3)
set stack_x(1) $bottom_x(1,1)
set stack_x(2) $bottom_x(2,2)
set stack_x(0) $bottom_x(0,2)
set so [strip_offset $switch_l]
set sw_source_y [expr {$switch_bottom + 0.25}]
foreach bit {0 1 2 3} {
    set w [lindex $switch_w $bit]
    set x $switch_x($bit)
    finger switch$bit $w $switch_l $x [expr {$switch_bottom + $w / 2.0}] bottom
    # drain up to the bottom plate
    set dx [expr {$x + $so}]
    vwire m1 $dx [expr {$switch_bottom + $w}] $stack_y 0.23
    rect m1 $dx [expr {$stack_y - 0.2}] $stack_x($bit) [expr {$stack_y + 0.2}]
    stack14 $stack_x($bit) $stack_y
    # source to the vss bus
    via1 [expr {$x - $so}] $sw_source_y
    # gate down to the foot edge
    set pad [expr {$switch_bottom - 0.275}]
    vwire m1 $x 0 [expr {$pad + 0.115}] 0.29
    set bank_port(trim$bit) $x
}
set sw_left [expr {min($switch_x(0),$switch_x(1),$switch_x(2),$switch_x(3)) - 1.0}]
set sw_right [expr {max($switch_x(0),$switch_x(1),$switch_x(2),$switch_x(3)) + 1.0}]
set sw_ring_x0 [expr {$sw_left - 0.4}]
set sw_ring_x1 [expr {$bank_w - 0.2}]
hwire m2 [expr {$sw_ring_x0 + 0.05}] [expr {$sw_ring_x1 - 0.05}] $sw_source_y $line_width
tap_ring $sw_ring_x0 0.3 $sw_ring_x1 $sw_ring_top "we"
via1 [expr {$sw_ring_x0 + 0.085}] $sw_source_y
via1 [expr {$sw_ring_x1 - 0.085}] $sw_source_y
vwire m1 [expr {$sw_ring_x1 - 0.085}] 0 0.3 0.3
set bank_port(vss) [expr {$sw_ring_x1 - 0.085}]

# fixed gate-oxide capacitor above the node bar
set fixed_pitch [expr {$fixed_l + 0.29}]
set fixed_x [expr {$column_x0 + $unit_pitch_x}]
device fixed sky130_fd_pr__nfet_01v8 $fixed_x $fixed_y "" w $fixed_finger_w l $fixed_l nf $fixed_fingers guard 0
set fixed_half_span [expr {$fixed_fingers / 2.0 * $fixed_pitch}]
set gate_bar_y [expr {$fixed_y - $fixed_finger_w / 2.0 - 0.275}]
hwire m1 [expr {$fixed_x - $fixed_half_span + 0.2}] [expr {$fixed_x + $fixed_half_span - 0.2}] $gate_bar_y 0.23
stack14 [expr {$fixed_x - $fixed_pitch / 2.0}] $gate_bar_y
for {set i 0} {$i <= $fixed_fingers} {incr i} {
    via1 [expr {$fixed_x - $fixed_half_span + $i * $fixed_pitch}] $fixed_y
}
set fx_ring_x0 [expr {$fixed_x - $fixed_half_span - 0.9}]
set fx_ring_x1 [expr {$fixed_x + $fixed_half_span + 0.9}]
set fx_ring_y0 [expr {$gate_bar_y - 0.85}]
tap_ring $fx_ring_x0 $fx_ring_y0 $fx_ring_x1 $fx_ring_y1 "wen"
hwire m2 [expr {$fx_ring_x0 + 0.05}] [expr {$fx_ring_x1 - 0.05}] $fixed_y $line_width
via1 [expr {$fx_ring_x0 + 0.085}] $fixed_y
via1 [expr {$fx_ring_x1 - 0.085}] $fixed_y
# tie this ring down to the switch ring along the outer side
vwire m1 [expr {$sw_ring_x1 - 0.085}] $sw_ring_top $fx_ring_y1 0.3
rect m1 [expr {$fx_ring_x1 - 0.2}] [expr {$fx_ring_y1 - 0.3}] [expr {$sw_ring_x1 + 0.065}] $fx_ring_y1

# node lane down to the stage's output lines
set term_y [expr {($stage_line(outp) + $stage_line(outn)) / 2.0}]
vwire m4 $node_lane_x $term_y $node_bar_y1 0.5
stack24 $node_lane_x $term_y
rect m2 0 [expr {$stage_line(outn) - 0.2}] [expr {$node_lane_x + 0.21}] [expr {$stage_line(outp) + 0.2}]

save gurlock_div1_bank
puts "gurlock_div1: bank is [format %.2f $bank_w] um wide"

###########################################################################
# top cell: four stages two by two, eight banks, straps and ring
###########################################################################

puts "gurlock_div1: drawing the top cell"
load gurlock_div1
snap internal

set slot_gap 0.5
set slot_w [expr {2 * $bank_w + 2 * $slot_gap + $stage_w}]
set stage_x0 [expr {$bank_w + $slot_gap}]
set bank_n_x0 [expr {$bank_w + 2 * $slot_gap + $stage_w}]

# straps at the foot of each row, from the outer edge in
set strap_names {trim3 trim2 trim1 trim0 nbias}
set strap_pitch 0.8
set strap_width 0.4
set vss_strap_y 4.9
set vss_strap_width 1.0
set bundle_h 6.2
for {set i 0} {$i < 5} {incr i} {
    set strap_y([lindex $strap_names $i]) [expr {0.5 + $i * $strap_pitch}]
}
set strap_y(vss) $vss_strap_y

# columns join at the left end
set end_x(trim3) 0.5
set end_x(trim2) 1.3
set end_x(trim1) 2.1
set end_x(trim0) 2.9
set end_x(nbias) 3.7
set end_x(vss) 4.7
set end_x(vdd) 5.9
set slot_x0 6.6

# channel between the rows
set channel_half 5.4
set axis_gap 0.6
set axis_x [expr {$slot_x0 + $slot_w + $axis_gap}]
set axis_y [expr {$bundle_h + $stage_h + $channel_half}]
set block_w [expr {2 * $axis_x - $slot_x0 + 0.6}]
set block_h [expr {2 * $axis_y}]

# slots: origin and flips, so that every pin faces the channel
set slots {
    0 top_left 1 -1
    1 top_right -1 -1
    2 bottom_right -1 1
    3 bottom_left 1 1
}
foreach {index place fx fy} $slots {
    if {$fx > 0} { set ox $slot_x0 } else { set ox [expr {2 * $axis_x - $slot_x0}] }
    if {$fy > 0} { set oy $bundle_h } else { set oy [expr {$block_h - $bundle_h}] }
    set slot($index) [list $ox $oy $fx $fy]
}

# slot coordinates to top-cell coordinates
proc at {index x y} {
    global slot
    lassign $slot($index) ox oy fx fy
    return [list [expr {$ox + $fx * $x}] [expr {$oy + $fy * $y}]]
}

proc orientation {fx fy} {
    if {$fx > 0 && $fy > 0} { return "" }
    if {$fx < 0 && $fy > 0} { return "h" }
    if {$fx > 0 && $fy < 0} { return "v" }
    return "180"
}

proc place {cell name index x y mirror} {
    global slot
    lassign $slot($index) ox oy fx fy
    lassign [at $index $x $y] px py
    set orient [orientation [expr {$fx * $mirror}] $fy]
    box [um $px] [um $py] [um $px] [um $py]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $px] [um $py]
    } else {
        getcell $cell $orient child 0 0 parent [um $px] [um $py]
    }
    identify $name
}

# rectangle in slot coordinates
proc slot_rect {index layer x0 y0 x1 y1} {
    lassign [at $index $x0 $y0] a b
    lassign [at $index $x1 $y1] c d
    rect $layer $a $b $c $d
}

# drop from a port on the slot's foot edge to a strap
proc drop {index layer x strap} {
    global strap_y bundle_h
    set y [expr {$strap_y($strap) - $bundle_h}]
    slot_rect $index $layer [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] 0.05
    lassign [at $index $x $y] px py
    if {$layer eq "m1"} { via1 $px $py } else { stack24 $px $py }
}

foreach {index place fx fy} $slots {
    place gurlock_div1_stage stage$index $index $stage_x0 0 1
    place gurlock_div1_bank bank${index}p $index $bank_w 0 -1
    place gurlock_div1_bank bank${index}n $index $bank_n_x0 0 1

    # outputs into the banks
    set y $stage_line(outp)
    slot_rect $index m2 [expr {$bank_w - 0.1}] [expr {$y - $line_width / 2.0}] [expr {$stage_x0 + 0.1}] [expr {$y + $line_width / 2.0}]
    set y $stage_line(outn)
    slot_rect $index m2 [expr {$stage_x0 + $stage_w - 0.1}] [expr {$y - $line_width / 2.0}] [expr {$bank_n_x0 + 0.1}] [expr {$y + $line_width / 2.0}]

    # supplies and bias from the straps
    drop $index m1 [expr {$stage_x0 + $stage_port(nbias)}] nbias
    drop $index m1 [expr {$stage_x0 + $stage_port(vss_ring)}] vss
    drop $index m1 [expr {$stage_x0 + $stage_port(vss_feed)}] vss
    foreach {bank_x mirror} [list $bank_w -1 $bank_n_x0 1] {
        foreach bit {0 1 2 3} {
            drop $index m1 [expr {$bank_x + $mirror * $bank_port(trim$bit)}] trim$bit
        }
        drop $index m1 [expr {$bank_x + $mirror * $bank_port(vss)}] vss
    }

    # injection: stages 0 and 2 to the pins, 1 and 3 to vss
    set inj [expr {$stage_x0 + $stage_port(inj)}]
    if {$index == 0 || $index == 2} {
        slot_rect $index m4 [expr {$inj - 0.3}] [expr {-$bundle_h}] [expr {$inj + 0.3}] 0.05
        lassign [at $index $inj [expr {0.3 - $bundle_h}]] px py
        set inject_pin($index) [list $px $py]
    } else {
        slot_rect $index m4 [expr {$inj - 0.3}] [expr {$strap_y(vss) - $bundle_h - 0.3}] [expr {$inj + 0.3}] 0.05
        drop $index m4 $inj vss
    }

    # supply rail along the channel
    lassign [at $index 0 $vdd_rail_y] px rail_y($fy)
}

# straps along both feet, joined at the left end
foreach name [concat $strap_names vss] {
    foreach side {1 -1} {
        if {$side > 0} { set y $strap_y($name) } else { set y [expr {$block_h - $strap_y($name)}] }
        if {$name eq "vss"} { set width $vss_strap_width } else { set width $strap_width }
        hwire m2 [expr {$end_x($name) - 0.3}] [expr {$block_w - 0.3}] $y $width
        via2 $end_x($name) $y
    }
    if {$name eq "vss"} { set width 0.8 } else { set width 0.4 }
    vwire m3 $end_x($name) [expr {$strap_y($name) - 0.2}] [expr {$block_h - $strap_y($name) + 0.2}] $width
}
foreach side {1 -1} {
    hwire m2 [expr {$end_x(vdd) - 0.3}] [expr {$block_w - 0.3}] $rail_y($side) $vdd_rail_width
    via2 $end_x(vdd) $rail_y($side)
}
vwire m3 $end_x(vdd) [expr {$rail_y(1) - 0.2}] [expr {$rail_y(-1) + 0.2}] 0.4

# ring wires through the channel
# Every wire has the length of the straight hop from stage 0 to stage 1. The
# hops that cross the channel take an inward detour of the same length.
proc pin_distance {name} {
    global bank_w slot_gap stage_w axis_gap stage_pin
    return [expr {$bank_w + $slot_gap + $stage_w - $stage_pin($name) + $axis_gap}]
}
set top_pin [expr {$axis_y + $channel_half}]
set bottom_pin [expr {$axis_y - $channel_half}]
set lane_pitch 1.2
set d_op [pin_distance outp]
set d_ip [pin_distance inp]
set ring_length [expr {2 * $lane_pitch + $d_op + $d_ip}]

proc path {net points} {
    # points alternate vertical (metal3) and horizontal (metal2) runs
    set n [llength $points]
    for {set i 0} {$i < $n - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
        if {$x0 == $x1} {
            vwire m3 $x0 [expr {min($y0,$y1) - 0.15}] [expr {max($y0,$y1) + 0.15}] 0.3
        } else {
            hwire m2 [expr {min($x0,$x1) - 0.15}] [expr {max($x0,$x1) + 0.15}] $y0 0.3
        }
        if {$i > 0} { via2 $x0 $y0 }
    }
}

proc wire_length {points} {
    set total 0.0
    set n [llength $points]
    for {set i 0} {$i < $n - 2} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x0 y0 x1 y1
        set total [expr {$total + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return $total
}

# straight hop along one edge of the channel, side +1 on top
proc hop {net side from to} {
    global axis_x axis_y channel_half ring_length ring_paths
    set d_from [pin_distance $from]
    set d_to [pin_distance $to]
    set lane [expr {$channel_half - ($ring_length - $d_from - $d_to) / 2.0}]
    set y_pin [expr {$axis_y + $side * $channel_half}]
    set y_lane [expr {$axis_y + $side * $lane}]
    set x_from [expr {$axis_x - $side * $d_from}]
    set x_to [expr {$axis_x + $side * $d_to}]
    set ring_paths($net) [list $x_from $y_pin $x_from $y_lane $x_to $y_lane $x_to $y_pin]
}

# hop across the channel, side +1 on the right, top to bottom
proc cross {net side from to lane down} {
    global axis_x axis_y channel_half ring_length ring_paths
    set d_from [pin_distance $from]
    set d_to [pin_distance $to]
    set turn [expr {(2 * $channel_half + $d_from + $d_to - $ring_length) / 2.0}]
    set x_from [expr {$axis_x + $side * $d_from}]
    set x_turn [expr {$axis_x + $side * $turn}]
    set x_to [expr {$axis_x + $side * $d_to}]
    if {$down} {
        set y_from [expr {$axis_y + $channel_half}]
        set y_to [expr {$axis_y - $channel_half}]
        set y_a [expr {$axis_y + $lane}]
        set y_b [expr {$axis_y - $lane}]
    } else {
        set y_from [expr {$axis_y - $channel_half}]
        set y_to [expr {$axis_y + $channel_half}]
        set y_a [expr {$axis_y - $lane}]
        set y_b [expr {$axis_y + $lane}]
    }
    set ring_paths($net) [list $x_from $y_from $x_from $y_a $x_turn $y_a $x_turn $y_b $x_to $y_b $x_to $y_to]
}

# the p and n detours lie either side of the o0n and o2n lanes
set jog_p [expr {$channel_half - 2 * $lane_pitch}]
set jog_n [expr {$channel_half - 4 * $lane_pitch}]
hop o0p 1 outp inp
hop o0n 1 outn inn
hop o2p -1 outp inp
hop o2n -1 outn inn
cross o1p 1 outp inp $jog_p 1
cross o1n 1 outn inn $jog_n 1
# closure from stage 3 to stage 0, crossed
cross o3p -1 outp inn $jog_p 0
cross o3n -1 outn inp $jog_n 0

foreach net {o0p o0n o1p o1n o2p o2n o3p o3n} {
    path $net $ring_paths($net)
    puts "gurlock_div1: $net wire [format %.2f [wire_length $ring_paths($net)]] um"
}

# port labels on metal
proc pin_label {name layer x y} {
    centred_box $x $y 0.2 0.2
    label $name c $layer
}
foreach net {o0p o0n o1p o1n o2p o2n o3p o3n} {
    lassign [lrange $ring_paths($net) 2 5] x0 y0 x1 y1
    pin_label $net m2 [expr {($x0 + $x1) / 2.0}] $y0
}
foreach name [concat $strap_names vss] {
    pin_label $name m2 [expr {$end_x(vdd) + 1.0}] $strap_y($name)
}
pin_label vdd m2 [expr {$end_x(vdd) + 1.0}] $rail_y(1)
pin_label injp m4 {*}$inject_pin(0)
pin_label injn m4 {*}$inject_pin(2)

# write the GDS, then check it in Magic's full rules
write_and_check gurlock_div1 $out_dir
puts "gurlock_div1: outline [format %.2f $block_w] x [format %.2f $block_h] um"
puts "gurlock_div1: done"
quit -noprompt
