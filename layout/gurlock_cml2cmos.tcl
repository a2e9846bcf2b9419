# gurlock_cml2cmos layout

# device sizes (um), equal to circuits/gurlock_cml2cmos.spice
set couple_side 16.0
set feedback_w 0.35
set feedback_l 50.0
set feedback_segments 8
set first_n_w 10.8
set first_p_w 27.0
set first_l 0.3
set first_fingers 6
set restore_n_w 3.0
set restore_p_w 6.0
set head_w 16.0
set enable_n_w 0.42
set enable_p_w 0.84
set off_w 0.42
set cross_n_w 0.84
set cross_p_w 1.68
set foot_w 1.68
set out_n_w 1.0
set out_p_w 2.0
set short_l 0.15

# cells in their own folder, the GDS beside those of the other blocks
set root [pwd]
set out_dir $root/build/layout
file mkdir $out_dir/gurlock_cml2cmos
cd $out_dir/gurlock_cml2cmos
drc off
snap internal

# drawing primitives, all coordinates in um
source $root/layout/draw.tcl

###########################################################################
# plan
###########################################################################

# The a side is the mirror image of the b side about the axis. Every place is given as a
# distance d from the axis, and side s is -1 for a and +1 for b.
set block_half 18.9
set axis $block_half
proc X {s d} { global axis; return [expr {$axis + $s * $d}] }
proc srect {s layer d0 y0 d1 y1} { rect $layer [X $s $d0] $y0 [X $s $d1] $y1 }
proc svwire {s layer d y0 y1 width} { vwire $layer [X $s $d] $y0 $y1 $width }
proc shwire {s layer d0 d1 y width} { hwire $layer [X $s $d0] [X $s $d1] $y $width }

# rows from the foot up
set vss_y 0.45
set foot_y 1.7
set foot_join_y 2.6
set n_via_y 2.99
set n_top 3.2
set n_pad_y [expr {$n_top + 0.275}]
set stub_y 4.05
# enb runs between the two crossing z lines, so that each has one static neighbour
set cross_track_y(-1) 4.7
set jog_y 5.05
set enb_track_y 5.4
set cross_track_y(1) 6.1
set ga_stack_y 5.4
# pfet diffusions start 0.32 um above their pad line
set p_pad_y 6.75
set p_via_y 7.375
set ya_bar_y 7.6
set top_bar_y 10.625
set vdd_y 12.05
set well_y0 6.55
set well_y1 12.5
# metal3 of other nets keeps 1.34 um from each capacitor plate
set plate_stack_y 12.9
set couple_y [expr {$plate_stack_y + 0.25 + 1.4 + $couple_side / 2.0}]
set plate_bottom [expr {$couple_y - $couple_side / 2.0}]

# columns from the axis out
set enable_d 0.5
set foot_d 2.0
set cross_d 3.33
set out_d 5.06
set za_link_d 6.125
set restore_d 7.705
set ya_link_d 9.285
set head_d 10.865
set first_d 14.46
set ga_link_d 17.075
set edge_d 17.9

# feedback resistor under its coupling capacitor, both ends at its foot
set segment_l [expr {$feedback_l / $feedback_segments}]
set segment_pitch [expr {$feedback_w + 0.48}]
set segment_half [expr {($segment_l - 0.16) / 2.0}]
set feedback_ya_d 17.6
set feedback_ga_d [expr {$feedback_ya_d - ($feedback_segments - 1) * $segment_pitch}]
set feedback_d [expr {$feedback_ga_d + ($feedback_segments - 1) / 2.0 * $segment_pitch}]
set feedback_y [expr {$plate_bottom + $segment_half + 2.16 + 0.2}]
set feedback_pad_low [expr {$feedback_y - $segment_half - 0.025 - 1.05}]
set feedback_pad_high [expr {$feedback_y + $segment_half + 0.025 + 1.05}]

# coupling capacitor, inner edge of its bottom plate 0.75 um from the axis
set couple_d [expr {0.75 + $couple_side / 2.0 + 0.93}]
set input_d [expr {$couple_d + $couple_side / 2.0 + 0.67}]
set block_top [expr {$couple_y + $couple_side / 2.0 + 0.2 + 0.6}]

###########################################################################
# helpers
###########################################################################

# bounding box of one layer inside a generated cell, in um
proc layer_box {cell layer} {
    set parent [cellname list self]
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set found [lmap v [select bbox] {magic::i2u $v}]
    select clear
    load $parent
    return $found
}

# transistor by the centre column d of its diffusion
# Every nfet has its gate pads above the diffusion on n_pad_y, every pfet below it on p_pad_y,
# so that all pads of a row lie on one line.
array set mos_cells {}
proc mos {s name kind w l nf d} {
    global mos_cells mos n_pad_y p_pad_y
    set finger_w [expr {$w / $nf}]
    if {$kind eq "n"} {
        set args [list w $finger_w l $l nf $nf guard 0 botc 0]
        set type sky130_fd_pr__nfet_01v8
        set layer ndiff
    } else {
        set args [list w $finger_w l $l nf $nf guard 0 topc 0]
        set type sky130_fd_pr__pfet_01v8
        set layer pdiff
    }
    set key "$type $args"
    if {![info exists mos_cells($key)]} {
        set cell [magic::gencell_makecell sky130::$type {*}$args]
        lassign [layer_box $cell $layer] x0 y0 x1 y1
        lassign [layer_box $cell m1] m0 n0 m1 n1
        if {$kind eq "n"} { set pad [expr {$n1 - 0.115 - $y1}] } else { set pad [expr {$y0 - $n0 - 0.115}] }
        set mos_cells($key) [list $cell [expr {($y0 + $y1) / 2.0}] $pad]
    }
    lassign $mos_cells($key) cell centre pad
    # The pads sit on their row's pad line, and the diffusion edge follows the device's own
    # pad offset, which is 0.275 to 0.32 um.
    if {$kind eq "n"} {
        set edge [expr {$n_pad_y - $pad}]
        set y [expr {$edge - $finger_w / 2.0}]
        set mos($name,pad) $n_pad_y
        set mos($name,far) [expr {$edge - $finger_w}]
    } else {
        set edge [expr {$p_pad_y + $pad}]
        set y [expr {$edge + $finger_w / 2.0}]
        set mos($name,pad) $p_pad_y
        set mos($name,far) [expr {$edge + $finger_w}]
    }
    set y [grid $y]
    box [um [X $s $d]] [um [expr {$y - $centre}]] [um [X $s $d]] [um [expr {$y - $centre}]]
    getcell $cell child 0 0 parent [um [X $s $d]] [um [expr {$y - $centre}]]
    identify $name
    set mos($name,s) $s
    set mos($name,d) $d
    set mos($name,nf) $nf
    set mos($name,pitch) [expr {$l + 0.29}]
}

# two single fingers either side of column d, drains towards the middle
# The kit draws a two-finger device of L=0.15 with one gate pad above and one below, so the
# fingers are placed one by one, and LVS merges them.
set pair_offset 0.515
proc pair {s name kind w l d} {
    global pair_offset
    mos $s ${name}0 $kind [expr {$w / 2.0}] $l 1 [expr {$d - $pair_offset}]
    mos $s ${name}1 $kind [expr {$w / 2.0}] $l 1 [expr {$d + $pair_offset}]
}

# join the pair's drains on metal1 and bring them up to metal2 in the middle
proc pair_drains {name y} {
    global mos
    set s $mos(${name}0,s)
    shwire $s m1 [strip ${name}0 1] [strip ${name}1 0] $y 0.26
    via1 [X $s [expr {($mos(${name}0,d) + $mos(${name}1,d)) / 2.0}]] $y
}

proc pair_pads {name {reach ""}} {
    global mos
    set s $mos(${name}0,s)
    set d0 [expr {$mos(${name}0,d) - 0.145}]
    set d1 [expr {$mos(${name}1,d) + 0.145}]
    if {$reach ne ""} {
        set d0 [expr {min($d0, $reach - 0.145)}]
        set d1 [expr {max($d1, $reach + 0.145)}]
    }
    shwire $s m1 $d0 $d1 $mos(${name}0,pad) 0.23
}

proc pair_sources {name rail_y} {
    to_rail ${name}0 {0} $rail_y
    to_rail ${name}1 {1} $rail_y
}

# strip j of a transistor, counted from the side nearer the axis
proc strip {name j} {
    global mos
    return [expr {$mos($name,d) + ($j - $mos($name,nf) / 2.0) * $mos($name,pitch)}]
}

# gate pads joined on metal1, stretched to reach column d when given
proc pad_bar {name {reach ""}} {
    global mos
    set half_span [expr {($mos($name,nf) - 1) / 2.0 * $mos($name,pitch) + 0.145}]
    set d0 [expr {$mos($name,d) - $half_span}]
    set d1 [expr {$mos($name,d) + $half_span}]
    if {$reach ne ""} {
        set d0 [expr {min($d0, $reach - 0.145)}]
        set d1 [expr {max($d1, $reach + 0.145)}]
    }
    shwire $mos($name,s) m1 $d0 $d1 $mos($name,pad) 0.23
}

# strips down or up to the supply rail
proc to_rail {name strips rail_y} {
    global mos
    foreach j $strips {
        svwire $mos($name,s) m1 [strip $name $j] $rail_y $mos($name,far) 0.23
    }
}

proc strip_via {name strips y} {
    global mos
    foreach j $strips { via1 [X $mos($name,s) [strip $name $j]] $y }
}

# substrate or well tap along a row, metal1 on top
proc tap_strip {kind x0 x1 y} {
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    if {$kind eq "p"} { set diff psd; set cut psc } else { set diff nsd; set cut nsc }
    rect $diff [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    set count [expr {int(($x1 - $x0 - 0.7) / 0.5)}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x0 + 0.35 + $i * 0.5}]
        centred_box $x $y 0.17 0.17; paint $cut
        mcon $x $y
    }
    rect m1 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

###########################################################################
# devices
###########################################################################

puts "gurlock_cml2cmos: placing the devices"
load gurlock_cml2cmos
snap internal

# enable inverter on the axis
mos 1 men n $enable_n_w $short_l 1 $enable_d
mos 1 mep p $enable_p_w $short_l 1 $enable_d

foreach s {-1 1} side {a b} {
    # foot switch halves, cross-coupled pair, output inverter or its dummy
    mos $s foot$side n [expr {$foot_w / 2.0}] $short_l 1 $foot_d
    mos $s crossn$side n $cross_n_w $short_l 1 $cross_d
    mos $s crossp$side p $cross_p_w $short_l 1 $cross_d
    mos $s outn$side n $out_n_w $short_l 1 $out_d
    mos $s outp$side p $out_p_w $short_l 1 $out_d

    # rail-restoring inverter
    pair $s restoren$side n $restore_n_w $short_l $restore_d
    pair $s restorep$side p $restore_p_w $short_l $restore_d

    # output pull-down with en low, header half
    mos $s off$side n $off_w $short_l 1 $head_d
    pair $s head$side p [expr {$head_w / 2.0}] $short_l $head_d

    # self-biased inverter
    mos $s firstn$side n $first_n_w $first_l $first_fingers $first_d
    mos $s firstp$side p $first_p_w $first_l $first_fingers $first_d

    # feedback resistor in series segments
    device feedback$side sky130_fd_pr__res_high_po_0p35 [X $s $feedback_d] $feedback_y "" \
        l $segment_l nx $feedback_segments guard 0

    # coupling capacitor, bottom-plate strip on the outer side
    if {$s < 0} { set flip h } else { set flip "" }
    device couple$side sky130_fd_pr__cap_mim_m3_1 [X $s $couple_d] $couple_y $flip \
        w $couple_side l $couple_side
}

###########################################################################
# supplies
###########################################################################

puts "gurlock_cml2cmos: drawing the wires"

# substrate tap and vss rail along the foot, well tap and vdd rail along the pfets
tap_strip p [X -1 $edge_d] [X 1 $edge_d] $vss_y
rect nwell [X -1 $edge_d] $well_y0 [X 1 $edge_d] $well_y1
tap_strip n [X -1 [expr {$edge_d - 0.3}]] [X 1 [expr {$edge_d - 0.3}]] $vdd_y

# sources to the rails
to_rail men {0} $vss_y
to_rail mep {0} $vdd_y
foreach side {a b} {
    to_rail foot$side {0} $vss_y
    to_rail crossp$side {0} $vdd_y
    to_rail outn$side {1} $vss_y
    to_rail outp$side {1} $vdd_y
    pair_sources restoren$side $vss_y
    pair_sources restorep$side $vdd_y
    to_rail off$side {0} $vss_y
    pair_sources head$side $vdd_y
    to_rail firstn$side {0 2 4 6} $vss_y
}

###########################################################################
# enable
###########################################################################

# en on the nfet pad line from one foot half to the other, up to the pfet and down to the pin
hwire m1 [X -1 $foot_d] [X 1 $foot_d] $n_pad_y 0.23
pad_bar mep 0
vwire m1 $axis $n_pad_y $p_pad_y 0.29
via1 $axis $stub_y
via2 $axis $stub_y
vwire m3 $axis 0 $stub_y 0.3

# enb from the inverter drains to the enb track
set enb_d [strip men 1]
strip_via men {1} $n_via_y
strip_via mep {1} $p_via_y
svwire 1 m2 $enb_d $n_via_y $p_via_y 0.3
via2 [X 1 $enb_d] $enb_track_y
hwire m3 [X -1 $head_d] [X 1 $head_d] $enb_track_y 0.3

# foot halves joined under the enable nfet
foreach s {-1 1} side {a b} {
    set drain [strip foot$side 1]
    svwire $s m1 $drain [expr {$foot_y - 0.15}] $n_top 0.23
    via1 [X $s $drain] $foot_y
    srect $s m1 $drain [expr {$foot_join_y - 0.13}] [strip crossn$side 0] [expr {$foot_join_y + 0.13}]
    svwire $s m1 [strip crossn$side 0] [expr {$foot_join_y - 0.13}] $n_top 0.23
}
hwire m2 [X -1 [strip foota 1]] [X 1 [strip footb 1]] $foot_y 0.3

###########################################################################
# one side
###########################################################################

# top of the pfets, joined across both sides
hwire m2 [X -1 [strip firstpa 6]] [X 1 [strip firstpb 6]] $top_bar_y 0.3

foreach s {-1 1} side {a b} other {b a} {
    # header half and its off switch on enb
    pair_pads head$side
    pad_bar off$side
    svwire $s m1 $head_d $n_pad_y $p_pad_y 0.29
    via1 [X $s $head_d] $enb_track_y
    via2 [X $s $head_d] $enb_track_y
    pair_drains head$side $top_bar_y

    # self-biased inverter, drains on ya, pfet sources on top
    strip_via firstp$side {0 2 4 6} $top_bar_y
    strip_via firstp$side {1 3 5} $ya_bar_y
    strip_via firstn$side {1 3 5} $n_via_y
    strip_via off$side {1} $n_via_y
    shwire $s m2 [strip firstp$side 1] $feedback_ya_d $ya_bar_y 0.3
    shwire $s m2 $ya_link_d [strip firstn$side 5] $n_via_y 0.3
    svwire $s m2 $first_d $n_via_y $ya_bar_y 0.3

    # ya to the restoring inverter's gates
    pair_pads restoren$side $ya_link_d
    pair_pads restorep$side $ya_link_d
    via1 [X $s $ya_link_d] $n_via_y
    svwire $s m1 $ya_link_d [expr {$n_via_y - 0.13}] $p_pad_y 0.29

    # ga to the self-biased inverter's gates
    pad_bar firstn$side $ga_link_d
    pad_bar firstp$side $ga_link_d
    svwire $s m1 $ga_link_d $n_pad_y $p_pad_y 0.29
    stack14 [X $s $ga_link_d] $ga_stack_y

    # z of this side: restoring drains, gates of its cross pair and output stage
    set z_d $restore_d
    pair_drains restoren$side $n_via_y
    pair_drains restorep$side $p_via_y
    svwire $s m2 $z_d $n_via_y $p_via_y 0.3
    shwire $s m2 $za_link_d $z_d $jog_y 0.3
    via1 [X $s $za_link_d] $jog_y
    hwire m1 [X $s $cross_d] [X $s $out_d] $n_pad_y 0.23
    hwire m1 [X $s $cross_d] [X $s $out_d] $p_pad_y 0.23
    pad_bar outn$side $za_link_d
    pad_bar outp$side $za_link_d
    svwire $s m1 $za_link_d $n_pad_y $p_pad_y 0.29

    # z across the axis to the other side's cross-pair drains
    set track $cross_track_y($s)
    via2 [X $s $z_d] $track
    set far_d [strip crossn$other 1]
    via2 [X [expr {-$s}] $far_d] $track
    hwire m3 [X $s $z_d] [X [expr {-$s}] $far_d] $track 0.3

    # cross-pair drains, driven from the other side
    strip_via crossn$side {1} $n_via_y
    strip_via crossp$side {1} $p_via_y
    svwire $s m2 [strip crossn$side 1] $n_via_y $p_via_y 0.3

    # output stage drains, down to the foot edge
    set drain_d [strip outn$side 0]
    strip_via outn$side {0} $n_via_y
    strip_via outp$side {0} $p_via_y
    svwire $s m2 $drain_d $n_via_y $p_via_y 0.3
    via2 [X $s $drain_d] $stub_y
    svwire $s m3 $drain_d 0 $stub_y 0.3

    # feedback resistor: series links, ga at the inner end, ya at the outer end
    for {set i 0} {$i < $feedback_segments - 1} {incr i} {
        set d0 [expr {$feedback_ga_d + $i * $segment_pitch}]
        set d1 [expr {$d0 + $segment_pitch}]
        if {$i % 2 == 0} { set y $feedback_pad_high } else { set y $feedback_pad_low }
        srect $s m1 $d0 [expr {$y - 0.5}] $d1 [expr {$y + 0.5}]
    }
    via1 [X $s $feedback_ya_d] $feedback_pad_low
    svwire $s m2 $feedback_ya_d [expr {$ya_bar_y - 0.15}] [expr {$feedback_pad_low + 0.15}] 0.3

    # ga from the top plate down to the resistor and the gates
    stack14 [X $s $feedback_ga_d] $plate_stack_y
    svwire $s m1 $feedback_ga_d $plate_stack_y $feedback_pad_low 0.3
    svwire $s m4 $feedback_ga_d [expr {$plate_stack_y - 0.3}] [expr {$plate_bottom + 2.0}] 0.6
    shwire $s m4 [expr {$feedback_ga_d - 0.3}] [expr {$ga_link_d + 0.3}] $plate_stack_y 0.6
    svwire $s m4 $ga_link_d [expr {$ga_stack_y - 0.3}] [expr {$plate_stack_y + 0.3}] 0.6

    # input on the bottom-plate strip, up to the top edge
    srect $s m4 [expr {$input_d - 0.24}] [expr {$couple_y}] [expr {$input_d + 0.24}] $block_top
}

###########################################################################
# labels
###########################################################################

proc pin_label {name layer x y} {
    centred_box $x $y 0.2 0.2
    label $name c $layer
}

# unused bias pin, on a piece of its own at the foot edge
set nbias_x [X 1 9.0]
rect m3 [expr {$nbias_x - 0.2}] 0 [expr {$nbias_x + 0.2}] 0.8

pin_label vss m1 [X -1 [expr {$edge_d - 0.5}]] $vss_y
pin_label vdd m1 [X -1 [expr {$edge_d - 0.8}]] $vdd_y
pin_label inp m4 [X -1 $input_d] [expr {$block_top - 0.3}]
pin_label inn m4 [X 1 $input_d] [expr {$block_top - 0.3}]
pin_label out m3 [X 1 [strip outnb 0]] 0.3
pin_label en m3 $axis 0.3
pin_label nbias m3 $nbias_x 0.4

# probed inner nets
pin_label ga m4 [X -1 $ga_link_d] [expr {$plate_stack_y - 2.0}]
pin_label gb m4 [X 1 $ga_link_d] [expr {$plate_stack_y - 2.0}]
pin_label ya m2 [X -1 $first_d] [expr {($n_via_y + $ya_bar_y) / 2.0}]
pin_label yb m2 [X 1 $first_d] [expr {($n_via_y + $ya_bar_y) / 2.0}]
pin_label za m2 [X -1 $restore_d] [expr {($n_via_y + $jog_y) / 2.0}]
pin_label zb m2 [X 1 $restore_d] [expr {($n_via_y + $jog_y) / 2.0}]

# write the GDS, then check it in Magic's full rules
write_and_check gurlock_cml2cmos $out_dir
puts "gurlock_cml2cmos: outline [format %.2f [expr {2 * $block_half}]] x [format %.2f $block_top] um"
puts "gurlock_cml2cmos: done"
quit -noprompt
