# gurlock_retimer layout

# device sizes (um), equal to circuits/gurlock_retimer.spice
set clock_w 4.0
set clock_l 0.3
set buffer_tail_w 2.0
set tail_l 0.5
set master_tail_w 4.0
set slave_tail_w 5.0
set data_w 6.0
set data_l 0.15
set master_hold_w 7.0
set slave_hold_w 10.0
set res_w 1.41
set buffer_load_l 7.35
set buffer_shared_l 2.05
set master_load_l 7.5
set slave_load_l 5.75
set slave_shared_l 4.1

# cells in their own folder, the GDS beside those of the other blocks
set root [pwd]
set out_dir $root/build/layout
file mkdir $out_dir/gurlock_retimer
cd $out_dir/gurlock_retimer
drc off
snap internal

# drawing primitives, all coordinates in um
source $root/layout/draw.tcl

# outline and rows from the foot up
set block_w 36.5
set block_h 36.3
set tail_top 5.6
set tail_drain_y 5.0
set nbias_y 5.875
set shield_y 6.5
set clock_low_y 7.1
set clock_high_y 7.7
set clock_y [expr {$clock_high_y + [pad_offset $clock_w]}]
set clock_source_y [expr {$clock_y - 1.2}]
set clock_a_y $clock_y
set clock_b_y [expr {$clock_y + 1.2}]
set data_low_y 12.5
set data_high_y 13.15
set data_bottom [expr {$data_high_y + 0.275}]
set data_track(drain_n) 14.3
set data_track(drain_p) 15.5
set data_track(source_1) 16.7
set data_track(source_2) 17.9
set vdd_y 35.4
set line_width 0.3

# finger columns
set clock_pitch 1.2
set data_pitch 1.1
set tail_pitch 1.4
set buffer_x0 1.5
set master_x0 15.6
set slave_x0 26.6
set master_axis [expr {$master_x0 + 3.5 * $clock_pitch}]
set buffer_axis [expr {$buffer_x0 + 4.5 * $clock_pitch}]

# matched pair between the buffer and the latches, with vss shields either side
set ckbp_x 13.4
set ckbn_x 14.1
set shield_left_x 12.75
set shield_right_x 14.75
# crossing of the two lines between the latches, ckbn over a metal3 bridge
set cross_a 24.6
set cross_b 25.3
set cross_c 26.0
set bridge_y 8.4
# master outputs down to the slave's data gates
set mp_x 24.9
set mn_x 25.7

puts "gurlock_retimer: drawing the top cell"
load gurlock_retimer
snap internal

# one finger with diffusion bottom at bottom: source strip left, drain strip right
# The gate pad lands on its line, or reaches it through a metal1 stub.
proc put {name w l x bottom gate gate_line source_y drain_y} {
    set y [expr {$bottom + $w / 2.0}]
    finger $name $w $l $x $y $gate
    set so [strip_offset $l]
    if {$gate eq "bottom"} {
        set pad [expr {$y - [pad_offset $w]}]
    } else {
        set pad [expr {$y + [pad_offset $w]}]
    }
    if {abs($gate_line - $pad) > 0.01} {
        if {$gate_line < $pad} {
            vwire m1 $x [expr {$gate_line - 0.18}] $pad 0.29
        } else {
            vwire m1 $x $pad [expr {$gate_line + 0.18}] 0.29
        }
    }
    via1 $x $gate_line
    if {$source_y ne ""} { via1 [expr {$x - $so}] $source_y }
    if {$drain_y ne ""} { via1 [expr {$x + $so}] $drain_y }
}

# dummy finger, gate and both strips to the vss shield line below
proc dummy {name w l x bottom} {
    global shield_y
    set y [expr {$bottom + $w / 2.0}]
    finger $name $w $l $x $y bottom
    set so [strip_offset $l]
    set pad [expr {$y - [pad_offset $w]}]
    rect m1 [expr {$x - $so - 0.115}] [expr {$pad - 0.115}] [expr {$x + $so + 0.115}] [expr {$pad + 0.45}]
    vwire m1 $x [expr {$shield_y - 0.18}] $pad 0.29
    via1 $x $shield_y
}

# tail finger, gate pad on the nbias line above, source down to the ring
proc tail {name w x} {
    global tail_top tail_l nbias_y tail_drain_y
    set bottom [expr {$tail_top - $w}]
    put $name $w $tail_l $x $bottom top $nbias_y "" $tail_drain_y
    vwire m1 [expr {$x - [strip_offset $tail_l]}] 0.05 $bottom 0.23
}

# up from metal1 to metal3 at one point
proc stack13 {x y} {
    via1 $x $y
    centred_box $x $y 0.5 0.5; paint m2
    via2 $x $y
}

# vertical metal3 joining metal2 lines at the listed heights
proc riser {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    vwire m3 $x [expr {$low - 0.15}] [expr {$high + 0.15}] 0.3
    # a metal2 pad swallows the via's enclosure beside nearby via1 boxes
    foreach y $ys {
        centred_box $x $y 0.5 0.5; paint m2
        via2 $x $y
    }
}

# resistor pad centres, from the body centre
proc pad_reach {l} { return [expr {($l - 0.16) / 2.0 + 0.025 + 1.0525}] }

###########################################################################
# substrate ring, supply, bias and shield lines
###########################################################################

tap_ring 0 0 $block_w $block_h "swen"
hwire m2 0.5 [expr {$block_w - 0.5}] $vdd_y 0.6
hwire m2 0.5 [expr {$block_w - 0.5}] $nbias_y $line_width
hwire m2 0.0 $block_w $shield_y $line_width
via1 0.085 $shield_y
via1 [expr {$block_w - 0.085}] $shield_y

# substrate strips in the two gaps, so that every finger stays near a tap
proc tap_strip {x y0 y1} {
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect psd [expr {$x - 0.205}] [expr {$y0 - 0.12}] [expr {$x + 0.205}] [expr {$y1 + 0.12}]
    set count [expr {int(($y1 - $y0 - 1.2) / 0.5)}]
    for {set i 0} {$i <= $count} {incr i} {
        centred_box $x [expr {$y0 + 0.6 + $i * 0.5}] 0.17 0.17; paint psc
    }
}
tap_strip 13.75 0.1 [expr {$block_h - 0.1}]
tap_strip 25.3 0.1 [expr {$block_h - 0.1}]

###########################################################################
# clock buffer
###########################################################################

# four tail units
for {set j 0} {$j < 4} {incr j} {
    tail XMbt[expr {$j + 1}] $buffer_tail_w [expr {$buffer_axis + ($j - 1.5) * $tail_pitch}]
}
hwire m2 [expr {$buffer_axis - 2.6}] [expr {$buffer_axis + 2.8}] $tail_drain_y $line_width

# pair, ABBA ABBA between dummies; A is XMb1 (ckp to ckbn), B is XMb2 (ckn to ckbp)
set clock_bottom [expr {$clock_y - $clock_w / 2.0}]
set roles {dummy a b b a a b b a dummy}
set count(a) 0
set count(b) 0
for {set k 0} {$k < 10} {incr k} {
    set role [lindex $roles $k]
    set x [expr {$buffer_x0 + $k * $clock_pitch}]
    if {$role eq "dummy"} {
        dummy XDb$k $clock_w $clock_l $x $clock_bottom
        continue
    }
    set suffix [string index "abcd" $count($role)]
    incr count($role)
    if {$role eq "a"} {
        put XMb1$suffix $clock_w $clock_l $x $clock_bottom bottom $clock_high_y $clock_source_y $clock_a_y
    } else {
        put XMb2$suffix $clock_w $clock_l $x $clock_bottom bottom $clock_low_y $clock_source_y $clock_b_y
    }
}
set row_left [expr {$buffer_x0 - 0.5}]
set row_right [expr {$buffer_x0 + 9 * $clock_pitch + 0.3}]
hwire m2 0.8 $row_right $clock_high_y $line_width
hwire m2 0.8 $row_right $clock_low_y $line_width
hwire m2 $row_left $row_right $clock_source_y $line_width
hwire m2 $row_left [expr {$ckbn_x + 0.15}] $clock_a_y $line_width
hwire m2 $row_left [expr {$ckbp_x + 0.15}] $clock_b_y $line_width

# tail drains up to the pair's sources
riser $buffer_axis [list $tail_drain_y $clock_source_y]

# loads side by side above the pair, the shared resistor beside them
set load_x [expr {$buffer_axis - 1.9}]
set load_y [expr {$clock_y + $clock_w / 2.0 + 1.125 + [pad_reach $buffer_load_l] + 1.0825}]
device XRb sky130_fd_pr__res_high_po_1p41 $load_x $load_y "" l $buffer_load_l nx 2 guard 0
set load_pitch [expr {$res_w + 0.48}]
set rb1_x [expr {$load_x - $load_pitch / 2.0}]
set rb2_x [expr {$load_x + $load_pitch / 2.0}]
set load_low [expr {$load_y - [pad_reach $buffer_load_l]}]
set load_high [expr {$load_y + [pad_reach $buffer_load_l]}]
set shared_x [expr {$rb2_x + 2.2}]
set shared_y [expr {$load_high + [pad_reach $buffer_shared_l]}]
device XRbs sky130_fd_pr__res_high_po_1p41 $shared_x $shared_y "" l $buffer_shared_l guard 0
# loads' top ends and the shared resistor's foot form buffer_top
hwire m1 $rb1_x $shared_x $load_high 0.5
# shared resistor to vdd
set shared_top [expr {$shared_y + [pad_reach $buffer_shared_l]}]
via1 $shared_x $shared_top
vwire m2 $shared_x [expr {$shared_top - 0.2}] $vdd_y 0.4
# load feet down to the drain lines
stack13 $rb1_x $load_low
riser $rb1_x [list $clock_a_y $load_low]
stack13 $rb2_x $load_low
riser $rb2_x [list $clock_b_y $load_low]

###########################################################################
# clock lines to both latches
###########################################################################

set latch_right [expr {$block_w - 1.1}]
hwire m2 [expr {$ckbp_x - 0.15}] $cross_b $clock_high_y $line_width
hwire m2 [expr {$ckbn_x - 0.15}] $cross_a $clock_low_y $line_width
riser $ckbp_x [list $clock_high_y $clock_b_y]

# swap the lines between the latches, so that each spends about as long beside the shield
hwire m2 $cross_b $latch_right $clock_low_y $line_width
hwire m2 $cross_c $latch_right $clock_high_y $line_width
# one solid step down for ckbp, because two via pads this close leave notches
rect m2 [expr {$cross_b - 0.25}] [expr {$clock_low_y - 0.25}] [expr {$cross_b + 0.25}] [expr {$clock_high_y + 0.25}]
rect m3 [expr {$cross_b - 0.2}] [expr {$clock_low_y - 0.25}] [expr {$cross_b + 0.2}] [expr {$clock_high_y + 0.25}]
via2 $cross_b $clock_low_y
via2 $cross_b $clock_high_y
vwire m3 $cross_a [expr {$clock_low_y - 0.15}] [expr {$bridge_y + 0.15}] 0.3
hwire m3 [expr {$cross_a - 0.15}] [expr {$cross_c + 0.15}] $bridge_y 0.3
vwire m3 $cross_c [expr {$clock_high_y - 0.15}] [expr {$bridge_y + 0.15}] 0.3
foreach {x y} [list $cross_a $clock_low_y $cross_c $clock_high_y] {
    centred_box $x $y 0.5 0.5; paint m2
    via2 $x $y
}
riser $ckbn_x [list $clock_low_y $clock_a_y]
foreach x [list $shield_left_x $shield_right_x] {
    vwire m3 $x [expr {$shield_y - 0.15}] [expr {$clock_b_y + 0.6}] 0.3
    via2 $x $shield_y
}

###########################################################################
# latches
###########################################################################

# one latch: tail, clock pairs between dummies, data and hold pairs interdigitated, loads
# Names come in as lists: clock devices {short long}, data {1 2}, hold {1 2}, nets by role.
proc latch {x0 tail_name tail_w clocks pairs holds hold_w load_l loads} {
    global clock_pitch clock_w clock_l clock_bottom clock_high_y clock_low_y clock_source_y
    global clock_a_y clock_b_y tail_drain_y data_w data_l data_pitch data_bottom data_track
    global data_low_y data_high_y line_width res_w vdd_y
    set axis [expr {$x0 + 3.5 * $clock_pitch}]

    # tail
    tail $tail_name $tail_w $axis
    hwire m2 [expr {$axis - 0.7}] [expr {$axis + 0.6}] $tail_drain_y $line_width

    # clock pairs: the short device on the high line drains to source_1, the long one to source_2
    # Pattern D L S L L S L D keeps both centroids on the axis.
    lassign $clocks short long short_line long_line
    set roles {dummy long short long long short long dummy}
    set count(long) 0
    set count(short) 0
    for {set k 0} {$k < 8} {incr k} {
        set role [lindex $roles $k]
        set x [expr {$x0 + $k * $clock_pitch}]
        if {$role eq "dummy"} {
            dummy ${short}_dummy$k $clock_w $clock_l $x $clock_bottom
            continue
        }
        set suffix [string index "abcd" $count($role)]
        incr count($role)
        if {$role eq "short"} {
            put $short$suffix $clock_w $clock_l $x $clock_bottom bottom $short_line $clock_source_y $clock_a_y
        } else {
            put $long$suffix $clock_w $clock_l $x $clock_bottom bottom $long_line $clock_source_y $clock_b_y
        }
    }
    set left [expr {$x0 - 0.5}]
    set right [expr {$x0 + 7 * $clock_pitch + 0.5}]
    foreach y [list $clock_source_y $clock_a_y $clock_b_y] { hwire m2 $left $right $y $line_width }
    riser [expr {$axis - 0.3}] [list $tail_drain_y $clock_source_y]

    # data and hold fingers alternate: data 1, hold 1, data 2, hold 2
    lassign $pairs data1 data2
    lassign $holds hold1 hold2
    set xs {}
    for {set k 0} {$k < 4} {incr k} { lappend xs [expr {$axis + ($k - 1.5) * $data_pitch}] }
    lassign $xs x1 x2 x3 x4
    put $data1 $data_w $data_l $x1 $data_bottom bottom $data_high_y $data_track(source_1) $data_track(drain_n)
    put $data2 $data_w $data_l $x3 $data_bottom bottom $data_low_y $data_track(source_1) $data_track(drain_p)
    set hold_top [expr {$data_bottom + $hold_w}]
    set hold_high [expr {$hold_top + 0.275}]
    set hold_low_line $hold_high
    set hold_high_line [expr {$hold_high + 0.65}]
    put $hold1 $hold_w $data_l $x2 $data_bottom top $hold_low_line $data_track(source_2) $data_track(drain_n)
    put $hold2 $hold_w $data_l $x4 $data_bottom top $hold_high_line $data_track(source_2) $data_track(drain_p)

    # data tracks, sources down to the clock pairs' drains at the left
    set tracks_left [expr {$x0 + 0.2}]
    set tracks_right [expr {$x4 + 1.9}]
    foreach role {drain_n drain_p source_1 source_2} {
        hwire m2 $tracks_left $tracks_right $data_track($role) $line_width
    }
    riser [expr {$x0 + 1.3}] [list $clock_a_y $data_track(source_1)]
    riser [expr {$x0 + 0.5}] [list $clock_b_y $data_track(source_2)]

    # gate lines: data below, hold above (the hold's low line is the p output)
    set gates_left [expr {$x1 - 0.6}]
    hwire m2 $gates_left [expr {$x4 + 0.6}] $data_low_y $line_width
    hwire m2 $gates_left [expr {$x4 + 0.6}] $data_high_y $line_width

    # loads side by side above the hold lines
    lassign $loads load1 load2
    set load_y [expr {$hold_high_line + 0.5 + [pad_reach $load_l] + 1.0825}]
    device ${load1}_$load2 sky130_fd_pr__res_high_po_1p41 $axis $load_y "" l $load_l nx 2 guard 0
    set pitch [expr {$res_w + 0.48}]
    set r1_x [expr {$axis - $pitch / 2.0}]
    set r2_x [expr {$axis + $pitch / 2.0}]
    set low [expr {$load_y - [pad_reach $load_l]}]
    # load 1 to the n output on the high line, load 2 to the p output on the low line
    vwire m1 $r1_x [expr {$hold_high_line - 0.18}] $low 0.3
    via1 $r1_x $hold_high_line
    vwire m1 $r2_x [expr {$hold_low_line - 0.18}] $low 0.3
    via1 $r2_x $hold_low_line

    return [list $axis $x4 $hold_low_line $hold_high_line $r1_x $r2_x [expr {$load_y + [pad_reach $load_l]}]]
}

# master, transparent while clock low: the short clock pair (data side) takes ckbn
lassign [latch $master_x0 XMt1 $master_tail_w [list XMc1 XMc2 $clock_low_y $clock_high_y] \
             {XMd1 XMd2} {XMh1 XMh2} $master_hold_w $master_load_l {XRm1 XRm2}] \
    axis x4 master_p_y master_n_y r1_x r2_x top_y
# data gates: dp on the high line, dn on the low one
# master outputs: hold lines and drain tracks across the gap to the slave
hwire m2 [expr {$r1_x - 0.6}] [expr {$mp_x + 0.15}] $master_p_y $line_width
hwire m2 [expr {$r1_x - 0.6}] [expr {$mn_x + 0.15}] $master_n_y $line_width
hwire m2 [expr {$x4 + 1.0}] [expr {$mp_x + 0.15}] $data_track(drain_p) $line_width
hwire m2 [expr {$x4 + 1.0}] [expr {$mn_x + 0.15}] $data_track(drain_n) $line_width
# loads to vdd
foreach x [list $r1_x $r2_x] {
    via1 $x $top_y
    vwire m2 $x [expr {$top_y - 0.2}] $vdd_y 0.4
}

# slave, transparent while clock high: the short clock pair (data side) takes ckbp, low past the crossing
lassign [latch $slave_x0 XMt2 $slave_tail_w [list XMc3 XMc4 $clock_low_y $clock_high_y] \
             {XMs1 XMs2} {XMk1 XMk2} $slave_hold_w $slave_load_l {XRs1 XRs2}] \
    axis x4 slave_p_y slave_n_y r1_x r2_x top_y
# outputs: drain tracks up to the hold lines, which run to the east side
set port_right [expr {$block_w - 0.5}]
hwire m2 [expr {$r1_x - 0.6}] $port_right $slave_p_y $line_width
hwire m2 [expr {$r1_x - 0.6}] $port_right $slave_n_y $line_width
riser [expr {$x4 + 0.8}] [list $data_track(drain_n) $slave_n_y]
riser [expr {$x4 + 1.6}] [list $data_track(drain_p) $slave_p_y]
# slave data gates reach back across the gap: mp on the high line, mn on the low one
hwire m2 [expr {$mp_x - 0.15}] [expr {$slave_x0 + 2.0}] $data_high_y $line_width
hwire m2 [expr {$mn_x - 0.15}] [expr {$slave_x0 + 2.0}] $data_low_y $line_width
riser $mp_x [list $data_high_y $data_track(drain_p) $master_p_y]
riser $mn_x [list $data_low_y $data_track(drain_n) $master_n_y]

# shared resistor beside the loads, its top to vdd, its foot up to the loads' tops
set shared_x [expr {$r2_x + 2.2}]
set shared_y [expr {$top_y - [pad_reach $slave_shared_l]}]
device XRss sky130_fd_pr__res_high_po_1p41 $shared_x $shared_y "" l $slave_shared_l guard 0
set shared_low [expr {$shared_y - [pad_reach $slave_shared_l]}]
via1 [expr {$shared_x + 0.35}] $top_y
vwire m2 [expr {$shared_x + 0.35}] [expr {$top_y - 0.2}] $vdd_y 0.3
set slave_top_x [expr {$shared_x - 0.4}]
foreach x [list $r1_x $r2_x] { via1 $x $top_y }
hwire m2 [expr {$r1_x - 0.15}] [expr {$slave_top_x + 0.15}] $top_y $line_width
stack13 $slave_top_x $shared_low
riser $slave_top_x [list $shared_low $top_y]

###########################################################################
# labels, GDS and checks
###########################################################################

proc pin_label {name layer x y} {
    centred_box $x $y 0.2 0.2
    label $name c $layer
}
pin_label vdd m2 1.0 $vdd_y
pin_label vss m2 1.0 $shield_y
pin_label nbias m2 1.0 $nbias_y
pin_label ckp m2 1.0 $clock_high_y
pin_label ckn m2 1.0 $clock_low_y
pin_label dp m2 [expr {$master_axis - 2.0}] $data_high_y
pin_label dn m2 [expr {$master_axis - 2.0}] $data_low_y
pin_label qp m2 [expr {$port_right - 0.3}] $slave_p_y
pin_label qn m2 [expr {$port_right - 0.3}] $slave_n_y
pin_label ckbp m2 [expr {$latch_right - 0.3}] $clock_low_y
pin_label ckbn m2 [expr {$latch_right - 0.3}] $clock_high_y

# write the GDS, then check it in Magic's full rules
write_and_check gurlock_retimer $out_dir
puts "gurlock_retimer: outline [format %.2f $block_w] x [format %.2f $block_h] um"
puts "gurlock_retimer: done"
quit -noprompt
