# Drawing primitives of the gurlock layouts

# Each block's script sources this file after it has set its working folder.

# boxes and wires, all coordinates in um
proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
        [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Centres go on the 5 nm grid first, so that a via box never rounds below its minimum.
proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }

proc centred_box {x y w h} {
    set x [grid $x]
    set y [grid $y]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    box [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x + $hw}]] [um [expr {$y + $hh}]]
}

proc via1 {x y} { centred_box $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { centred_box $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { centred_box $x $y 0.32 0.32; sky130::via3_draw }
proc mcon {x y} { centred_box $x $y 0.17 0.17; paint mcon; centred_box $x $y 0.29 0.29; paint m1 }

# stack from metal1 up to metal4 at one point
proc stack14 {x y} {
    centred_box $x $y 0.40 0.40; paint m1
    via1 $x $y; via2 $x $y; via3 $x $y
    centred_box $x $y 0.5 0.5; paint m2
    centred_box $x $y 0.5 0.5; paint m3
}

proc stack24 {x y} {
    via2 $x $y; via3 $x $y
    centred_box $x $y 0.5 0.5; paint m2
    centred_box $x $y 0.5 0.5; paint m3
}

# substrate tap ring (li, with metal1 on the sides named in sides)
proc tap_ring {x0 y0 x1 y1 sides} {
    set w 0.17
    foreach {side bx0 by0 bx1 by1} [list \
            s $x0 $y0 $x1 [expr {$y0 + $w}] \
            n $x0 [expr {$y1 - $w}] $x1 $y1 \
            w $x0 $y0 [expr {$x0 + $w}] $y1 \
            e [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect li $bx0 $by0 $bx1 $by1
        rect psd [expr {$bx0 - 0.12}] [expr {$by0 - 0.12}] [expr {$bx1 + 0.12}] [expr {$by1 + 0.12}]
        set metal [expr {[string first $side $sides] >= 0}]
        # contacts keep clear of the corners, where the sides meet
        if {$side eq "s" || $side eq "n"} {
            set cy [expr {($by0 + $by1) / 2.0}]
            set count [expr {int(($bx1 - $bx0 - 0.7) / 0.5)}]
            for {set i 0} {$i <= $count} {incr i} {
                set x [expr {$bx0 + 0.35 + $i * 0.5}]
                centred_box $x $cy 0.17 0.17; paint psc
                if {$metal} { mcon $x $cy }
            }
            if {$metal} { rect m1 $bx0 [expr {$cy - 0.15}] $bx1 [expr {$cy + 0.15}] }
        } else {
            set cx [expr {($bx0 + $bx1) / 2.0}]
            set count [expr {int(($by1 - $by0 - 1.2) / 0.5)}]
            for {set i 0} {$i <= $count} {incr i} {
                set y [expr {$by0 + 0.6 + $i * 0.5}]
                centred_box $cx $y 0.17 0.17; paint psc
                if {$metal} { mcon $cx $y }
            }
            if {$metal} { rect m1 [expr {$cx - 0.15}] $by0 [expr {$cx + 0.15}] $by1 }
        }
    }
}

# generated devices, one cell for each parameter set
array set device_cells {}
proc device {name type x y orient args} {
    global device_cells
    set key "$type $args"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $device_cells($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $device_cells($key) $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# one-sided gate contacts shift the diffusion off the cell origin
set contact_shift 0.155

# nfet of one finger, placed by the centre of its diffusion
proc finger {name w l x y gate} {
    global contact_shift
    if {$gate eq "bottom"} {
        device $name sky130_fd_pr__nfet_01v8 $x [expr {$y - $contact_shift}] "" w $w l $l nf 1 guard 0 topc 0
    } else {
        device $name sky130_fd_pr__nfet_01v8 $x [expr {$y + $contact_shift}] "" w $w l $l nf 1 guard 0 botc 0
    }
}

# strip centres of a one-finger nfet, left and right of the gate
proc strip_offset {l} { return [expr {$l / 2.0 + 0.145}] }
# gate pad centre, above or below the diffusion
proc pad_offset {w} { return [expr {$w / 2.0 + 0.275}] }
proc pad_half {l} { return [expr {max(0.145, $l / 2.0 - 0.02)}] }

# save the cell, write its GDS and report Magic's full-rule DRC
# The GDS goes first, because after the full-rule style the written GDS drops the resistor
# marker layer.
proc write_and_check {cell out_dir} {
    save $cell
    writeall force
    puts "$cell: writing $out_dir/$cell.gds"
    gds write $out_dir/$cell.gds

    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} { set errors 0 }
    puts "$cell: Magic DRC (full) errors: $errors"
    foreach {message boxes} [drc listall why] {
        puts "$cell:   $message ([llength $boxes])"
        foreach b [lrange $boxes 0 3] {
            puts "$cell:     at [lmap v $b {format %.3f [magic::i2u $v]}]"
        }
    }
}
