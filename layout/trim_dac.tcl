# trim_dac: PMOS unit array, NMOS reference mirror and DAC switches

load trim_dac
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Device centred on (x, y). gencell puts the lower-left corner of the cell's
# bounding box at the box, and (dx, dy) is that corner seen from the centre.
proc device {type name x y dx dy args} {
    box [format %.3fum [expr {$x + $dx}]] [format %.3fum [expr {$y + $dy}]] \
        [format %.3fum [expr {$x + $dx}]] [format %.3fum [expr {$y + $dy}]]
    magic::gencell sg13g2::$type $name {*}$args guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
}

# Tie stripe, metal 0.1 um inside the diffusion. Magic wrote broken cuts once
# two tie contact areas joined, so where stripes cross, the contacts of one
# stop short by trim.
proc tie {type x1 y1 x2 y2 {trim 0}} {
    rect $type $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$y2 - $y1 > $x2 - $x1} {
        set y1 [expr {$y1 + $trim}]
        set y2 [expr {$y2 - $trim}]
    } else {
        set x1 [expr {$x1 + $trim}]
        set x2 [expr {$x2 - $trim}]
    }
    rect ${type}c [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ----------------------------------------------------------------------------
# PMOS unit array, 10u/2u units
# ----------------------------------------------------------------------------

# Rows from top to bottom. Every group is point symmetric about the centre
# unit (bit 0), except the stack and spare units, which share three split
# pairs whose offsets still sum to zero.
#   F fixed 32, 3 2 1 0 switched bits, R reference, S stack, D spare dummy
set pmap {
    DFSFF2F3FFSFF
    FSF3FS2DF3FSF
    F3F1DR0RS1F3F
    FSF3FS2DF3FSF
    FFSFF3F2FFSFD
}
array set drain {F dfixed 3 dbit3 2 dbit2 1 dbit1 0 dbit0 R pgate S istack D vcc}

set ppitch_x 3.6
set ppitch_y 13.0
set pcols 15
set prows 7

# drain tracks over each row, Metal2, 0.62 um wide, offsets from the row centre
set ptrack {vcc -4.4 dfixed -3.2 dbit3 -2.0 dbit2 -0.8 dbit1 0.4 dbit0 1.6 istack 2.8 pgate 4.0}

# Metal3 buses right of the well
set pbus {vcc 55.5 pgate 57.1 dfixed 58.7 dbit3 60.3 dbit2 61.9 dbit1 63.5 dbit0 65.1 istack 66.7}
array set bus $pbus

set ptrack_x1 -1.8
for {set i 0} {$i < $prows} {incr i} {
    set y [expr {$i * $ppitch_y}]
    set inner [expr {$i > 0 && $i < $prows - 1}]
    if {$inner} {
        set line [lindex $pmap [expr {$prows - 2 - $i}]]
    }
    for {set j 0} {$j < $pcols} {incr j} {
        set x [expr {$j * $ppitch_x}]
        set kind D
        if {$inner && $j > 0 && $j < $pcols - 1} {
            set kind [string index $line [expr {$j - 1}]]
        }
        device sg13_hv_pmos p_${i}_$j $x $y -1.96 -5.715 w 10 l 2

        # source to vcc, drain to its own track
        set yv [expr {$y - 4.4}]
        rect via1 [expr {$x + 1.09}] [expr {$yv - 0.31}] [expr {$x + 1.29}] [expr {$yv + 0.31}]
        set yd [expr {$y + [dict get $ptrack $drain($kind)]}]
        rect via1 [expr {$x - 1.29}] [expr {$yd - 0.31}] [expr {$x - 1.09}] [expr {$yd + 0.31}]

        if {$kind eq "D"} {
            # dummy gate to its own source
            rect metal1 [expr {$x + 0.5}] [expr {$y + 4.6}] [expr {$x + 1.32}] [expr {$y + 5.205}]
        } else {
            rect metal1 [expr {$x - 0.98}] [expr {$y + 5.045}] [expr {$x + 0.98}] [expr {$y + 5.45}]
            rect via1 [expr {$x - 0.5}] [expr {$y + 5.15}] [expr {$x + 0.5}] [expr {$y + 5.35}]
        }
    }

    # row tracks out to the buses
    if {$inner} {
        foreach {net offset} $ptrack {
            set yt [expr {$y + $offset}]
            rect metal2 $ptrack_x1 [expr {$yt - 0.31}] [expr {$bus($net) + 0.4}] [expr {$yt + 0.31}]
            rect via2 [expr {$bus($net) - 0.3}] [expr {$yt - 0.31}] [expr {$bus($net) + 0.3}] [expr {$yt + 0.31}]
        }
        rect metal2 $ptrack_x1 [expr {$y + 5.0}] [expr {$bus(pgate) + 0.4}] [expr {$y + 5.5}]
        rect via2 [expr {$bus(pgate) - 0.3}] [expr {$y + 5.0}] [expr {$bus(pgate) + 0.3}] [expr {$y + 5.5}]
    } else {
        set yt [expr {$y - 4.4}]
        rect metal2 $ptrack_x1 [expr {$yt - 0.31}] [expr {$bus(vcc) + 0.4}] [expr {$yt + 0.31}]
        rect via2 [expr {$bus(vcc) - 0.3}] [expr {$yt - 0.31}] [expr {$bus(vcc) + 0.3}] [expr {$yt + 0.31}]
    }
}

# n-well ties: a stripe under every row and one above the top row, joined at both sides
set ptop [expr {($prows - 1) * $ppitch_y}]
set pright [expr {($pcols - 1) * $ppitch_x}]
for {set i 0} {$i <= $prows} {incr i} {
    set y [expr {$i * $ppitch_y}]
    tie ntap -3.2 [expr {$y - 7.0}] [expr {$pright + 3.2}] [expr {$y - 6.0}]
}
for {set i 0} {$i < $prows} {incr i} {
    set y [expr {$i * $ppitch_y}]
    tie ntap -3.2 [expr {$y - 6.5}] -2.2 [expr {$y + 6.5}] 0.6
    tie ntap [expr {$pright + 2.2}] [expr {$y - 6.5}] [expr {$pright + 3.2}] [expr {$y + 6.5}] 0.6
}
rect nwell -3.7 -7.5 [expr {$pright + 3.7}] [expr {$ptop + 7.5}]

# ties to vcc where the vcc tracks cross the right stripe
for {set i 0} {$i < $prows} {incr i} {
    set yv [expr {$i * $ppitch_y - 4.4}]
    rect via1 [expr {$pright + 2.5}] [expr {$yv - 0.31}] [expr {$pright + 2.9}] [expr {$yv + 0.31}]
}

# ----------------------------------------------------------------------------
# NMOS reference mirror, 4u/4u units
# ----------------------------------------------------------------------------

# R iref diode 19, P pgate 7, A iamp 4, D spare dummy. R takes the centre, and
# P and the spares share three split pairs as in the PMOS array.
set nmap {
    RRPRPADRPRR
    RARDRRRPRAR
    RRPRPADRPRR
}
array set ndrain {R iref P pgate A iamp D gnd}

set npitch_x 5.2
set npitch_y 6.0
set ncols 13
set nrows 5
set ny0 -38.0

set ntrack {gnd -1.6 iref -0.65 pgate 0.3 iamp 1.25}
set nbus {gnd 68.5 iref 70.1 pgate 71.7 iamp 73.3}
array set nbusx $nbus

set ntrack_x1 -2.9
for {set i 0} {$i < $nrows} {incr i} {
    set y [expr {$ny0 + $i * $npitch_y}]
    set inner [expr {$i > 0 && $i < $nrows - 1}]
    if {$inner} {
        set line [lindex $nmap [expr {$nrows - 2 - $i}]]
    }
    for {set j 0} {$j < $ncols} {incr j} {
        set x [expr {$j * $npitch_x}]
        set kind D
        if {$inner && $j > 0 && $j < $ncols - 1} {
            set kind [string index $line [expr {$j - 1}]]
        }
        device sg13_hv_nmos n_${i}_$j $x $y -2.34 -2.275 w 4 l 4

        set yg [expr {$y - 1.6}]
        rect via1 [expr {$x + 2.09}] [expr {$yg - 0.31}] [expr {$x + 2.29}] [expr {$yg + 0.31}]
        set yd [expr {$y + [dict get $ntrack $ndrain($kind)]}]
        rect via1 [expr {$x - 2.29}] [expr {$yd - 0.31}] [expr {$x - 2.09}] [expr {$yd + 0.31}]

        if {$kind eq "D"} {
            rect metal1 [expr {$x + 1.5}] [expr {$y + 1.6}] [expr {$x + 2.32}] [expr {$y + 2.205}]
        } else {
            rect metal1 [expr {$x - 1.98}] [expr {$y + 2.045}] [expr {$x + 1.98}] [expr {$y + 2.45}]
            rect via1 [expr {$x - 0.5}] [expr {$y + 2.15}] [expr {$x + 0.5}] [expr {$y + 2.35}]
        }
    }

    if {$inner} {
        foreach {net offset} $ntrack {
            set yt [expr {$y + $offset}]
            rect metal2 $ntrack_x1 [expr {$yt - 0.31}] [expr {$nbusx($net) + 0.4}] [expr {$yt + 0.31}]
            rect via2 [expr {$nbusx($net) - 0.3}] [expr {$yt - 0.31}] [expr {$nbusx($net) + 0.3}] [expr {$yt + 0.31}]
        }
        rect metal2 $ntrack_x1 [expr {$y + 2.0}] [expr {$nbusx(iref) + 0.4}] [expr {$y + 2.5}]
        rect via2 [expr {$nbusx(iref) - 0.3}] [expr {$y + 2.0}] [expr {$nbusx(iref) + 0.3}] [expr {$y + 2.5}]
    } else {
        set yt [expr {$y - 1.6}]
        rect metal2 $ntrack_x1 [expr {$yt - 0.31}] [expr {$nbusx(gnd) + 0.4}] [expr {$yt + 0.31}]
        rect via2 [expr {$nbusx(gnd) - 0.3}] [expr {$yt - 0.31}] [expr {$nbusx(gnd) + 0.3}] [expr {$yt + 0.31}]
    }
}

# substrate ring; the top stripe runs on to the switch column's stripe
set nright [expr {($ncols - 1) * $npitch_x}]
set nbottom [expr {$ny0 - 4.0}]
set ntop [expr {$ny0 + ($nrows - 1) * $npitch_y + 4.0}]
set sw_tie_x 74.5
tie ptap -4.3 $nbottom [expr {$nright + 4.3}] [expr {$nbottom + 1.0}]
tie ptap -4.3 [expr {$ntop - 1.0}] [expr {$sw_tie_x + 1.0}] $ntop
tie ptap -4.3 $nbottom -3.3 $ntop 1.2
tie ptap [expr {$nright + 3.3}] $nbottom [expr {$nright + 4.3}] $ntop 1.2

for {set i 0} {$i < $nrows} {incr i} {
    set yg [expr {$ny0 + $i * $npitch_y - 1.6}]
    rect via1 [expr {$nright + 3.6}] [expr {$yg - 0.31}] [expr {$nright + 4.0}] [expr {$yg + 0.31}]
}

# ----------------------------------------------------------------------------
# switches
# ----------------------------------------------------------------------------

set sx 70.0
set iset_x 72.5
set trim_x 78.0
set sgap 2.0

# drain via stack from Metal1 to Metal4
proc stack {x y half} {
    rect via1 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    rect via2 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    rect via3 [expr {$x - 0.1}] [expr {$y - $half}] [expr {$x + 0.1}] [expr {$y + $half}]
}

# Metal4 stub from a Metal3 bus, over the other buses
proc stub {from to y half} {
    rect metal4 [expr {$from - 0.4}] [expr {$y - $half}] [expr {$to + 0.15}] [expr {$y + $half}]
    rect via3 [expr {$from - 0.3}] [expr {$y - $half}] [expr {$from + 0.3}] [expr {$y + $half}]
}

set sy 0.0
set iset_y1 {}
foreach {name width gate unit} {
    xsbit0 1 trim0 dbit0
    xsbit1 2 trim1 dbit1
    xsbit2 4 trim2 dbit2
    xsbit3 8 trim3 dbit3
    xsfixed 32 vcc dfixed
} {
    set half_w [expr {$width / 2.0}]
    set y [expr {$sy + $half_w + 0.365}]
    device sg13_hv_nmos $name $sx $y -0.565 [expr {-$half_w - 0.275}] w $width l 0.45

    set half [expr {$width >= 4 ? 0.31 : 0.15}]
    set ys [expr {$y - 0.095}]
    set xd [expr {$sx - 0.415}]
    stack $xd $ys $half
    stub $bus($unit) $xd $ys $half

    set xs [expr {$sx + 0.415}]
    # From 8 um the strips' Metal1 (0.26 um, 0.094 mA) can't take half the channel's
    # current to the stack, so both strips get Via1 and Metal2 along their length,
    # 0.38 um wide, under the 0.39 um above which M2.e asks 0.24 um of space.
    if {$width >= 8} {
        foreach x [list $xd $xs] {
            rect via1 [expr {$x - 0.1}] [expr {$y - $half_w + 0.2}] [expr {$x + 0.1}] [expr {$y + $half_w - 0.2}]
            rect metal2 [expr {$x - 0.19}] [expr {$y - $half_w + 0.1}] [expr {$x + 0.19}] [expr {$y + $half_w - 0.1}]
        }
    }
    rect via1 [expr {$xs - 0.1}] [expr {$ys - $half}] [expr {$xs + 0.1}] [expr {$ys + $half}]
    rect metal2 [expr {$xs - 0.15}] [expr {$ys - $half}] [expr {$iset_x + 0.4}] [expr {$ys + $half}]
    rect via2 [expr {$iset_x - 0.3}] [expr {$ys - $half}] [expr {$iset_x + 0.3}] [expr {$ys + $half}]
    if {$iset_y1 eq {}} {
        set iset_y1 [expr {$ys - 0.5}]
    }
    set iset_y2 [expr {$ys + 0.5}]

    # gate pad up to Metal2
    set yp [expr {$y + $half_w}]
    rect metal1 [expr {$sx - 0.205}] [expr {$yp + 0.045}] [expr {$sx + 0.205}] [expr {$yp + 0.5}]
    rect via1 [expr {$sx - 0.1}] [expr {$yp + 0.2}] [expr {$sx + 0.1}] [expr {$yp + 0.4}]
    set yg [expr {$yp + 0.3}]
    if {$gate eq "vcc"} {
        rect metal2 [expr {$sx - 0.3}] [expr {$yg - 0.15}] [expr {$sx + 0.3}] [expr {$yg + 0.15}]
        rect via2 [expr {$sx - 0.1}] [expr {$yg - 0.15}] [expr {$sx + 0.1}] [expr {$yg + 0.15}]
        rect metal3 [expr {$sx - 0.3}] [expr {$yg - 0.15}] [expr {$sx + 0.3}] [expr {$yg + 0.15}]
        rect via3 [expr {$sx - 0.1}] [expr {$yg - 0.15}] [expr {$sx + 0.1}] [expr {$yg + 0.15}]
        stub $bus(vcc) $sx $yg 0.15
    } else {
        rect metal2 [expr {$sx - 0.15}] [expr {$yg - 0.15}] $trim_x [expr {$yg + 0.15}]
        pin $gate metal2 [expr {$trim_x - 0.3}] [expr {$yg - 0.15}] $trim_x [expr {$yg + 0.15}]
    }

    set sy [expr {$sy + $width + 0.73 + $sgap}]
}

rect metal3 [expr {$iset_x - 0.4}] $iset_y1 [expr {$iset_x + 0.4}] $iset_y2
tie ptap $sw_tie_x [expr {$ntop - 1.0}] [expr {$sw_tie_x + 1.0}] $sy 1.2

# ----------------------------------------------------------------------------
# buses, pgate link and ports
# ----------------------------------------------------------------------------

set prow_lo [expr {$ppitch_y - 4.71}]
set prow_hi [expr {($prows - 2) * $ppitch_y + 5.5}]
# the unit buses run down to the lowest switch
foreach {net x} $pbus {
    set y1 [expr {min($prow_lo, $iset_y1)}]
    set y2 $prow_hi
    if {$net eq "vcc"} {
        set y1 -4.71
        set y2 [expr {$ptop - 4.09}]
    }
    if {$net eq "pgate"} {
        set y1 -9.25
    }
    rect metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
}

set nrow_lo [expr {$ny0 - 1.91}]
foreach {net x} $nbus {
    set y2 [expr {$ny0 + ($nrows - 2) * $npitch_y + 2.5}]
    if {$net eq "gnd"} {
        set y2 [expr {$ny0 + ($nrows - 1) * $npitch_y - 1.29}]
    }
    if {$net eq "pgate"} {
        set y2 -8.75
    }
    rect metal3 [expr {$x - 0.4}] $nrow_lo [expr {$x + 0.4}] $y2
}

# pgate from the PMOS bus down to the NMOS bus
rect metal2 [expr {$bus(pgate) - 0.4}] -9.25 [expr {$nbusx(pgate) + 0.4}] -8.75
rect via2 [expr {$bus(pgate) - 0.3}] -9.25 [expr {$bus(pgate) + 0.3}] -8.75
rect via2 [expr {$nbusx(pgate) - 0.3}] -9.25 [expr {$nbusx(pgate) + 0.3}] -8.75

foreach net {vcc pgate istack} {
    pin $net metal3 [expr {$bus($net) - 0.4}] [expr {$prow_hi - 1.0}] [expr {$bus($net) + 0.4}] $prow_hi
}
foreach net {gnd iref iamp} {
    pin $net metal3 [expr {$nbusx($net) - 0.4}] $nrow_lo [expr {$nbusx($net) + 0.4}] [expr {$nrow_lo + 1.0}]
}
pin iset metal3 [expr {$iset_x - 0.4}] [expr {$iset_y2 - 1.0}] [expr {$iset_x + 0.4}] $iset_y2

gds write [file join $::env(ROOT) build layout trim_dac.gds]
quit -noprompt
