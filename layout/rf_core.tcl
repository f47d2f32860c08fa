# rf_core: input HBT row with its replica, Darlington stage and bias, drawn with the kit's PCells

set root $::env(ROOT)
set here [pwd]

load rf_core
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# One via level over an area, with both metals 0.1 um around it (TopMetal1
# 0.45 um). Magic puts the cuts of a large via area right at its edge, so the
# metals must reach beyond it. TopVia2 cuts keep 0.5 um inside their area, so
# there both metals end with it.
proc via {level x1 y1 x2 y2} {
    if {$level == 6} {
        rect metal6 $x1 $y1 $x2 $y2
        rect metal7 $x1 $y1 $x2 $y2
        rect via6 $x1 $y1 $x2 $y2
        return
    }
    set upper [expr {$level == 5 ? 0.45 : 0.1}]
    rect metal$level [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal[expr {$level + 1}] [expr {$x1 - $upper}] [expr {$y1 - $upper}] [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect via$level $x1 $y1 $x2 $y2
}

# via stack over one area, from metal "from" up to metal "to" (6 is TopMetal1)
proc stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

# Substrate tie stripe; trim keeps the contacts of crossing stripes apart. The
# stripes' Metal1 is part of gnd's mesh, so it runs 0.3 um beyond the diffusion:
# 1.6 um wide, for the 1.05 to 1.24 mA that the current-density check finds in it at
# ff_cold, where Magic's extraction takes the ties' diffusion for a short.
proc tie {x1 y1 x2 y2 {trim 0}} {
    rect ptap $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    if {$y2 - $y1 > $x2 - $x1} {
        set y1 [expr {$y1 + $trim}]
        set y2 [expr {$y2 - $trim}]
    } else {
        set x1 [expr {$x1 + $trim}]
        set x2 [expr {$x2 - $trim}]
    }
    rect ptapc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# KLayout PCell, written once and read as a fixed cell
proc pcell {device name args} {
    set path [file join $::here $name.gds]
    exec env TMPDIR=$::here $::env(PYTHON_EXE) [file join $::root layout pcell.py] $device $name $path {*}$args
    gds readonly true
    gds rescale false
    gds read $path
    load rf_core
}

# MIM from the kit's PCell, because Magic's generator stops at 30 um; (x, y) is
# the MIM's lower-left corner, and Metal5 reaches 0.6 um beyond it
proc mim {name side x y} {
    pcell cmim $name w=${side}u l=${side}u
    place $name $x $y
}

# cell placed with its own origin at (x, y)
proc place {cell x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    select clear
}

# Magic's rppd, bounding box centred on (x, y); returns the centre of each head
proc resistor {name x y w l} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set head [expr {$l / 2.0 + 0.24}]
    return [list [expr {$y - $head}] [expr {$y + $head}]]
}

# Metal2 pad over an rppd head at (x, y), which M2.d needs
proc head {x y w} {
    rect metal2 [expr {$x - $w / 2.0 + 0.07}] [expr {$y - 0.3}] [expr {$x + $w / 2.0 - 0.07}] [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------

# npn13G2 origin is the centre of the first emitter; emitters are 1.85 um apart
foreach n {1 2 3 4 5 10} {
    pcell npn13G2 npn$n Nx=$n
}

proc span {n} {
    return [expr {1.85 * ($n - 1)}]
}

# Emitter down to a Metal3 bus and base down to a Metal2 bus, for a device
# with Nx=n at (ox, y). The emitter leaves by three straps and the base by two
# narrow stubs between them, so the two nets hardly overlap.
proc emitter_base_down {ox y n strap base_y1 base_y2 emitter_y1} {
    set s [span $n]
    set x1 [expr {$ox - 0.925}]
    set x2 [expr {$ox + $s + 0.925}]
    set middle [expr {$ox + $s / 2.0}]
    via 2 [expr {$ox - 0.7}] [expr {$y - 0.55}] [expr {$ox + $s + 0.7}] [expr {$y + 0.55}]
    rect metal3 $x1 [expr {$y - 0.65}] $x2 [expr {$y + 0.65}]
    foreach left [list $x1 [expr {$middle - $strap / 2.0}] [expr {$x2 - $strap}]] {
        rect metal3 $left $emitter_y1 [expr {$left + $strap}] $y
    }
    set gap_a [expr {($x1 + $strap + $middle - $strap / 2.0) / 2.0}]
    set gap_b [expr {($middle + $strap / 2.0 + $x2 - $strap) / 2.0}]
    foreach centre [list $gap_a $gap_b] {
        rect metal1 [expr {$centre - 0.3}] $base_y1 [expr {$centre + 0.3}] [expr {$y - 1.02}]
        rect via1 [expr {$centre - 0.2}] [expr {$base_y1 + 0.1}] [expr {$centre + 0.2}] [expr {$base_y2 - 0.1}]
    }
}

# ----------------------------------------------------------------------------
# matched row: Q1 (Nx=10) and its replica (Nx=1), interleaved about the centre
# ----------------------------------------------------------------------------

#   D dummy, R replica, Q input device
set row_y 40.0
set row_gap 2.6
set row {D R Q R Q Q R Q R D}
set x 22.0
set row_x {}
foreach kind $row {
    set n [expr {$kind eq "Q" ? 10 : 1}]
    set ox [expr {$x + 3.35}]
    place npn$n $ox $row_y
    lappend row_x $kind $ox
    set x [expr {$ox + [span $n] + 3.35 + $row_gap}]
}
set row_x2 [expr {$x - $row_gap}]
set row_xc 100.5
set s10 [span 10]

# bus heights around the row
set ce1_y1 [expr {$row_y + 5.2}]
set ce1_y2 [expr {$row_y + 7.0}]
set x_y1 [expr {$row_y + 7.6}]
set x_y2 [expr {$row_y + 8.2}]
# replica emitter resistors between the x bus and the top tie, and their return bus
set rre_y [expr {$row_y + 11.5}]
set rre_return_y1 [expr {$row_y + 12.2}]
set rre_return_y2 [expr {$row_y + 15.4}]
set rbase_y1 [expr {$row_y - 8.2}]
set rbase_y2 [expr {$row_y - 7.5}]

# Q1's base taps on TopMetal1 and TopMetal2 below the row, and its emitter sheet above
set plate_y1 [expr {$row_y - 9.3}]
set plate_y2 [expr {$row_y - 5.4}]
set sheet_y1 [expr {$row_y + 0.31}]
set sheet_y2 [expr {$row_y + 6.5}]
set tap 5.0

set q_x1 {}
set r_x1 {}
foreach {kind ox} $row_x {
    set y $row_y
    switch $kind {
        Q {
            set s $s10
            # collector up to ce1
            foreach centre [list [expr {$ox + $s / 4.0}] [expr {$ox + 3.0 * $s / 4.0}]] {
                rect metal1 [expr {$centre - 0.8}] [expr {$y + 1.02}] [expr {$centre + 0.8}] $ce1_y2
                rect via1 [expr {$centre - 0.6}] [expr {$ce1_y1 + 0.15}] [expr {$centre + 0.6}] [expr {$ce1_y2 - 0.15}]
            }

            # base: three stubs down to a band stacked to Metal5, tapped up to TopMetal2
            # at the centre. The stack sits 5 um below the emitter plates, because
            # b1-e1 capacitance costs more noise figure than b1 to ground.
            set centre [expr {$ox + $s / 2.0}]
            rect metal1 [expr {$ox - 0.975}] [expr {$y - 1.5}] [expr {$ox + $s + 0.975}] [expr {$y - 1.02}]
            foreach stub {0.0 0.5 1.0} {
                set sx [expr {$ox - 0.975 + $stub * ($s + 1.95 - 1.0)}]
                rect metal1 $sx [expr {$y - 6.5}] [expr {$sx + 1.0}] [expr {$y - 1.02}]
            }
            rect metal1 [expr {$ox - 0.975}] [expr {$y - 6.5}] [expr {$ox + $s + 0.975}] [expr {$y - 5.6}]
            stack [expr {$ox - 0.6}] [expr {$y - 6.4}] [expr {$ox + $s + 0.6}] [expr {$y - 5.7}] 1 5
            rect metal5 [expr {$centre - $tap - 0.1}] [expr {$y - 8.5}] [expr {$centre + $tap + 0.1}] [expr {$y - 5.6}]
            via 5 [expr {$centre - $tap}] [expr {$y - 8.4}] [expr {$centre + $tap}] [expr {$y - 5.7}]
            via 6 [expr {$centre - $tap - 0.45}] $plate_y1 [expr {$centre + $tap + 0.45}] $plate_y2

            # emitter: up to the TopMetal1 sheet, with Metal2 over the collector
            # straps so that Via2 is not limited to the emitter strip
            rect metal2 [expr {$ox - 0.925}] [expr {$y - 0.65}] [expr {$ox + $s + 0.925}] [expr {$y + 3.5}]
            via 2 [expr {$ox - 0.7}] [expr {$y - 0.55}] [expr {$ox + $s + 0.7}] [expr {$y + 3.4}]
            rect metal3 [expr {$ox - 0.925}] [expr {$y - 0.65}] [expr {$ox + $s + 0.925}] [expr {$y + 4.7}]
            stack [expr {$ox - 0.8}] [expr {$y - 0.55}] [expr {$ox + $s + 0.8}] [expr {$y + 4.6}] 3 5
            via 5 [expr {$ox - 0.8}] [expr {$y + 0.76}] [expr {$ox + $s + 0.8}] [expr {$y + 4.6}]
            lappend q_x1 $ox
        }
        R {
            # collector up to x, base down to rbase
            rect metal1 [expr {$ox - 0.4}] [expr {$y + 1.01}] [expr {$ox + 0.4}] $x_y2
            rect via1 [expr {$ox - 0.3}] [expr {$x_y1 + 0.1}] [expr {$ox + 0.3}] [expr {$x_y2 - 0.1}]
            rect metal1 [expr {$ox - 0.4}] $rbase_y1 [expr {$ox + 0.4}] [expr {$y - 1.02}]
            rect via1 [expr {$ox - 0.4}] [expr {$rbase_y1 + 0.1}] [expr {$ox + 0.4}] [expr {$rbase_y2 - 0.1}]

            # emitter: plates stacked to Metal5, which rise over the top tie to the
            # device's own emitter resistor
            rect metal2 [expr {$ox - 2.5}] [expr {$y - 0.65}] [expr {$ox + 2.5}] [expr {$y + 4.5}]
            via 2 [expr {$ox - 2.4}] [expr {$y - 0.55}] [expr {$ox + 2.4}] [expr {$y + 4.4}]
            stack [expr {$ox - 2.4}] [expr {$y - 0.55}] [expr {$ox + 2.4}] [expr {$y + 4.4}] 3 5
            set column_y2 [expr {$rre_y - 0.8}]
            rect metal4 [expr {$ox - 2.5}] [expr {$y - 0.65}] [expr {$ox + 2.5}] $column_y2
            rect metal5 [expr {$ox - 2.5}] [expr {$y - 0.65}] [expr {$ox + 2.5}] $column_y2
            via 4 [expr {$ox - 2.4}] [expr {$y + 4.4}] [expr {$ox + 2.4}] [expr {$x_y2 + 0.1}]
            lappend r_x1 $ox
        }
        D {
            # emitter, base and collector shorted to the next tie
            rect metal1 [expr {$ox - 0.975}] [expr {$y - 1.26}] [expr {$ox + 0.975}] [expr {$y + 1.25}]
            if {$ox < 100} {
                rect metal1 [expr {$ox - 4.3}] [expr {$y - 0.3}] $ox [expr {$y + 0.3}]
            } else {
                rect metal1 $ox [expr {$y - 0.3}] [expr {$ox + 4.3}] [expr {$y + 0.3}]
            }
        }
    }
}

# row buses
set q_left [expr {[lindex $q_x1 0] - 0.925}]
set q_right [expr {[lindex $q_x1 end] + $s10 + 0.925}]
set r_left [expr {[lindex $r_x1 0] - 0.8}]
set r_right [expr {[lindex $r_x1 end] + 0.8}]
rect metal2 $q_left $ce1_y1 $q_right $ce1_y2
rect metal2 $r_left $x_y1 $r_right $x_y2
rect metal2 $r_left $rbase_y1 $r_right $rbase_y2
rect metal2 0 $x_y1 $r_left $x_y2

# e1 sheet
set sheet_x1 [expr {[lindex $q_x1 0] - 1.25}]
set sheet_x2 [expr {[lindex $q_x1 end] + $s10 + 1.25}]
rect metal6 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2

# ties: one stripe in every gap, joined above and below the buses
set tie_y1 [expr {$row_y - 16.0}]
set tie_y2 [expr {$row_y + 14.0}]
set x 22.0
tie [expr {$x - 1.8}] $tie_y1 [expr {$x - 0.8}] $tie_y2 1.2
foreach {kind ox} $row_x {
    set n [expr {$kind eq "Q" ? 10 : 1}]
    set x2 [expr {$ox + [span $n] + 3.35}]
    tie [expr {$x2 + 0.8}] $tie_y1 [expr {$x2 + 1.8}] $tie_y2 1.2
}
set row_tie_x1 [expr {22.0 - 1.8}]
set row_tie_x2 [expr {$row_x2 + 1.8}]
tie $row_tie_x1 $tie_y1 $row_tie_x2 [expr {$tie_y1 + 1.0}]
tie $row_tie_x1 [expr {$tie_y2 - 1.0}] $row_tie_x2 $tie_y2

# ----------------------------------------------------------------------------
# b1: H-tree on TopMetal2 below the row, fed at the centre from Cbe
# ----------------------------------------------------------------------------

# Each branch joins an outer and an inner Q1 at the replica between them, which
# sits exactly halfway, so all four bases lie equally far from the feed.
lassign $q_x1 qa qb qc qd
set trunk_y1 [expr {$row_y - 13.8}]
set trunk_y2 [expr {$row_y - 11.3}]
set half [expr {$tap + 0.45}]
rect metal7 [expr {$qa + $s10 / 2.0 - $half}] $plate_y1 [expr {$qb + $s10 / 2.0 + $half}] $plate_y2
rect metal7 [expr {$qc + $s10 / 2.0 - $half}] $plate_y1 [expr {$qd + $s10 / 2.0 + $half}] $plate_y2
set join_a [expr {($qa + $qb + $s10) / 2.0}]
set join_b [expr {($qc + $qd + $s10) / 2.0}]
foreach centre [list $join_a $join_b] {
    rect metal7 [expr {$centre - 1.0}] $trunk_y1 [expr {$centre + 1.0}] $plate_y1
}
rect metal7 [expr {$join_a - 1.0}] $trunk_y1 [expr {$join_b + 1.0}] $trunk_y2

# Cbe: top plate b1, bottom plate e1
set cbe_x 86.6
set cbe_y 7.0
mim cbe 13.8 $cbe_x $cbe_y
set cbe_x2 [expr {$cbe_x + 13.8}]
set cbe_y2 [expr {$cbe_y + 13.8}]

# b1 feed: TopVia2 beside the MIM, on a tab of the top plate
rect metal6 88.0 [expr {$cbe_y2 + 0.03}] [expr {$cbe_x2 - 0.07}] [expr {$cbe_y2 + 3.2}]
via 6 88.0 [expr {$cbe_y2 + 1.2}] [expr {$cbe_x2 - 0.1}] [expr {$cbe_y2 + 3.2}]
rect metal7 95.5 [expr {$cbe_y2 + 1.2}] 98.5 $trunk_y1
rect metal6 89.0 0.0 95.0 [expr {$cbe_y - 0.03}]
pin b1 metal6 89.0 0.0 95.0 1.0

# R_B: up from the bias column on xrba, across, and down xrbb to b1's pin strap
lassign [resistor xrba 79.0 9.49 0.5 9.6] rb_lo rb_hi
lassign [resistor xrbb 82.0 9.49 0.5 9.6] rbb_lo rbb_hi
head 79.0 $rb_lo 0.5
rect metal2 78.6 [expr {$rb_lo - 0.6}] 79.4 [expr {$rb_lo + 0.3}]
stack 78.6 [expr {$rb_lo - 0.6}] 79.4 [expr {$rb_lo + 0.2}] 2 4
rect metal4 0.5 [expr {$rb_lo - 0.6}] 79.4 [expr {$rb_lo + 0.2}]
rect metal2 78.6 [expr {$rb_hi - 0.35}] 82.4 [expr {$rb_hi + 0.35}]
rect metal2 81.6 [expr {$rbb_lo - 0.35}] 82.4 [expr {$rbb_lo + 0.35}]
stack 81.6 [expr {$rbb_lo - 0.35}] 82.4 [expr {$rbb_lo + 0.35}] 2 6
rect metal6 81.15 [expr {$rbb_lo - 0.8}] 90.0 [expr {$rbb_lo + 0.85}]

# ----------------------------------------------------------------------------
# e1: from the sheet down between the inner base plates, to Cbe and the pin
# ----------------------------------------------------------------------------

# The feed is narrow where the b1 trunk crosses it. Its pieces abut and do not
# overlap, because Magic's resistance extraction sends current along a thin
# overlap strip and reads far more resistance than the metal has.
rect metal6 100.1 [expr {$trunk_y2 + 1.0}] 105.1 $sheet_y1
rect metal6 102.1 [expr {$trunk_y1 - 1.5}] 105.1 [expr {$trunk_y2 + 1.0}]
rect metal6 102.1 0.0 122.0 [expr {$trunk_y1 - 1.5}]
rect metal5 [expr {$cbe_x2 - 0.2}] [expr {$cbe_y - 0.6}] 108.3 [expr {$cbe_y2 + 0.6}]
via 5 104.0 [expr {$cbe_y + 0.3}] 107.8 [expr {$cbe_y2 - 0.3}]
pin e1 metal6 102.1 0.0 122.0 1.0

# ----------------------------------------------------------------------------
# ground pin: three returns that meet only at the pin
# ----------------------------------------------------------------------------

#   C from the matched row's ties, B from the replica's emitter resistor, A from Q3's
set gnd_x1 182.0
set gnd_x2 186.0
rect metal5 $gnd_x1 0.0 $gnd_x2 4.0
pin gnd metal5 $gnd_x1 0.0 $gnd_x2 1.0

# C: bottom tie of the row down on Metal3, and a Metal5 trunk up across the row
# ties and the Q3 row's ties to Ccb's plate, which the bias band and the
# bleeder also return to
stack 172.2 [expr {$tie_y1 + 0.15}] 180.2 [expr {$tie_y1 + 0.85}] 1 3
rect metal3 172.0 0.0 180.4 [expr {$tie_y1 + 1.0}]
stack 172.2 0.2 179.8 3.8 3 5
stack 172.2 [expr {$tie_y1 + 0.15}] 179.8 [expr {$tie_y1 + 0.85}] 3 5
rect metal5 172.0 0.0 $gnd_x1 4.0
set trunk_x1 172.0
set trunk_x2 180.0
rect metal5 $trunk_x1 0.0 $trunk_x2 106.0
foreach y [list [expr {$tie_y2 - 1.0}] 56.0 85.0] {
    stack [expr {$trunk_x1 + 0.2}] [expr {$y + 0.2}] [expr {$trunk_x2 - 0.2}] [expr {$y + 0.8}] 1 5
}

# B: lands from TopMetal2 on its own Metal5 island above the pin
rect metal5 $gnd_x1 4.0 $gnd_x2 20.0
via 5 [expr {$gnd_x1 + 0.1}] 4.4 [expr {$gnd_x2 - 0.1}] 19.9
via 6 179.0 4.3 188.0 20.0

# ----------------------------------------------------------------------------
# replica support: rbase, re, x
# ----------------------------------------------------------------------------

# rbase: bus to a Metal4 riser, on to rrb's lower head and Crb's bottom plate
rect metal2 28.0 $rbase_y1 $r_left $rbase_y2
stack 28.2 $rbase_y1 30.3 $rbase_y2 2 4
# 10 R_B: down xrrba from the bias column, up xrrbb, down xrrbc to rbase. The lower
# heads and their straps clear lpk1's TopMetal1 above y 74.35.
lassign [resistor xrrba 40.0 108.085 0.5 65.56] rrb_lo rrb_hi
resistor xrrbb 37.0 108.085 0.5 65.56
resistor xrrbc 34.0 108.085 0.5 65.56
rect metal4 28.0 $rbase_y1 30.5 [expr {$rrb_lo + 0.35}]
rect metal2 36.6 [expr {$rrb_lo - 0.35}] 40.4 [expr {$rrb_lo + 0.35}]
rect metal2 33.6 [expr {$rrb_hi - 0.35}] 37.4 [expr {$rrb_hi + 0.35}]
rect metal2 33.6 [expr {$rrb_lo - 0.35}] 34.4 [expr {$rrb_lo + 0.35}]
stack 33.6 [expr {$rrb_lo - 0.35}] 34.4 [expr {$rrb_lo + 0.35}] 2 4
rect metal4 28.0 [expr {$rrb_lo - 0.35}] 34.4 [expr {$rrb_lo + 0.35}]
rect metal3 33.6 [expr {$rrb_lo - 0.35}] 34.4 [expr {$rrb_lo + 0.35}]
mim crb 10.0 21.6 76.2
rect metal5 28.0 72.9 32.2 76.0
stack 28.2 73.1 30.3 74.0 4 5

# rea to red: each replica device on its own 40 ohm emitter resistor, so that
# extraction keeps the four apart and each takes its own mismatch draw. The
# emitter rises on the device's own column to the lower head, and the upper
# heads share a Metal5 bus that is tapped at the row's centre, so the inner and
# the outer pair each see the same return.
foreach ox $r_x1 name {xrrea xrreb xrrec xrred} {
    lassign [resistor $name $ox $rre_y 5 0.5] lo hi
    rect metal2 [expr {$ox - 2.43}] [expr {$x_y2 + 0.25}] [expr {$ox + 2.43}] [expr {$lo + 0.15}]
    stack [expr {$ox - 2.3}] [expr {$x_y2 + 0.35}] [expr {$ox + 2.3}] [expr {$lo - 0.41}] 2 5
    rect metal2 [expr {$ox - 2.43}] [expr {$hi - 0.15}] [expr {$ox + 2.43}] [expr {$rre_return_y2 - 0.5}]
    stack [expr {$ox - 2.3}] [expr {$hi + 0.3}] [expr {$ox + 2.3}] [expr {$rre_return_y2 - 0.6}] 2 5
}
# The bus is Metal4 and Metal5, and it and the return are sized so that the
# replica's emitter wiring, vias included, is ten times Q1's.
via 4 [expr {$r_left - 1.6}] [expr {$rre_return_y1 + 0.1}] [expr {$r_right + 1.6}] [expr {$rre_return_y2 - 0.1}]
set tap_x1 [expr {$row_xc - 3.0}]
set tap_x2 [expr {$row_xc + 3.0}]
via 5 $tap_x1 [expr {$rre_return_y1 + 0.4}] $tap_x2 [expr {$rre_return_y2 - 0.4}]
via 6 [expr {$tap_x1 - 0.45}] [expr {$rre_return_y1 - 0.05}] [expr {$tap_x2 + 0.45}] 59.5

# B: TopMetal2 from the tap across to the right of the row and down to its
# island at the pin
set return_x2 188.0
rect metal7 [expr {$tap_x1 - 0.45}] 55.5 $return_x2 59.5
rect metal7 [expr {$return_x2 - 2.0}] 14.0 $return_x2 59.5

# x: rx from the bus to vref
lassign [resistor xrx 26.0 65.0 2 6.35] rx_lo rx_hi
rect metal2 25.1 $x_y2 26.9 [expr {$rx_lo + 0.2}]
rect metal2 25.1 [expr {$rx_hi - 0.3}] 26.9 [expr {$rx_hi + 0.3}]
stack 25.2 [expr {$rx_hi - 0.3}] 26.8 [expr {$rx_hi + 0.4}] 2 4
rect metal4 25.0 [expr {$rx_hi - 0.3}] 27.0 181.5

# ----------------------------------------------------------------------------
# stage-1 cascode, R1 and Cc
# ----------------------------------------------------------------------------

set qc1_y 64.0
set qc1_x [expr {$row_xc - 8.325}]
place npn10 $qc1_x $qc1_y

# ce1 riser from the bus to the cascode's emitter
stack [expr {$row_xc - 4.6}] [expr {$ce1_y1 + 0.15}] [expr {$row_xc + 4.6}] [expr {$ce1_y2 - 0.15}] 2 3
rect metal3 [expr {$row_xc - 4.8}] $ce1_y1 [expr {$row_xc + 4.8}] [expr {$qc1_y + 0.77}]
via 2 [expr {$qc1_x - 0.7}] [expr {$qc1_y - 0.55}] [expr {$qc1_x + $s10 + 0.7}] [expr {$qc1_y + 0.55}]

# Ccb sits above Cc and the Darlington, between the two cascodes
set ccb_x 130.0
set ccb_y 106.0
set ccb_x2 [expr {$ccb_x + 60.0}]
set ccb_y2 [expr {$ccb_y + 60.0}]

# cb: base plate under the device, out to the right and up to Ccb on TopMetal1
set qc1_x2 [expr {$qc1_x + $s10 + 0.975}]
# no plate over the ce1 riser, only a thin link under it
rect metal1 [expr {$qc1_x - 0.975}] 60.2 [expr {$row_xc - 5.3}] [expr {$qc1_y - 1.02}]
rect metal1 [expr {$row_xc + 5.3}] 60.2 $qc1_x2 [expr {$qc1_y - 1.02}]
rect metal1 [expr {$qc1_x - 0.975}] 60.2 $qc1_x2 60.7
rect metal1 $qc1_x2 60.2 116.0 62.0
# a long stack, because its cuts are most of cb's resistance to Ccb
stack 110.4 60.3 115.8 61.9 1 6
# Metal2 bridge under the riser, so the left plate's bases do not feed through the link
rect metal2 [expr {$qc1_x - 0.975}] 60.3 115.9 61.9
via 1 [expr {$qc1_x - 0.675}] 60.5 [expr {$row_xc - 5.6}] 61.7
via 1 [expr {$row_xc + 5.6}] 60.5 [expr {$qc1_x2 - 0.3}] 61.7
rect metal6 113.0 58.0 137.6 62.0
rect metal6 135.6 58.0 137.6 [expr {$ccb_y + 1.0}]

# c1: collector up to R1, and a stack to Cc's top plate. The collector strip
# is covered end to end, because the device's own strip is too thin for the
# current.
lassign [resistor xr1 $row_xc 71.2 7 3.0] r1_lo r1_hi
rect metal1 [expr {$qc1_x - 0.925}] [expr {$qc1_y + 1.02}] [expr {$qc1_x + $s10 + 0.925}] [expr {$qc1_y + 3.6}]
rect metal1 [expr {$row_xc - 3.43}] [expr {$qc1_y + 1.02}] [expr {$row_xc + 3.43}] [expr {$r1_lo + 0.1}]
rect metal1 [expr {$row_xc + 2.0}] [expr {$qc1_y + 1.02}] 104.6 67.0
stack 103.1 65.3 104.5 66.7 1 6
rect metal6 102.65 64.85 104.95 67.15
rect metal6 102.65 64.85 108.6 67.15
rect metal6 106.3 64.85 108.6 78.0
rect metal6 106.3 76.5 111.0 79.0
set cc_x 108.0
set cc_y 76.0
mim cc 26 $cc_x $cc_y

# lpk1: R1's upper head on Metal2 to a stack beside R1, then TopMetal1 to the
# left edge. The Metal2 is 2.74 um wide for Q1's 4.4 mA at ff_cold (2 mA a um).
rect metal2 89.6 [expr {$r1_hi - 0.34}] [expr {$row_xc + 3.43}] [expr {$r1_hi + 2.4}]
rect metal2 89.6 [expr {$r1_hi - 1.14}] 96.4 [expr {$r1_hi + 1.46}]
stack 90.0 [expr {$r1_hi - 0.94}] 96.0 [expr {$r1_hi + 0.96}] 2 5
via 5 90.0 [expr {$r1_hi - 0.94}] 96.0 [expr {$r1_hi + 0.96}]
set lpk1_y1 [expr {$r1_hi - 1.39}]
set lpk1_y2 [expr {$r1_hi + 1.41}]
rect metal6 0 $lpk1_y1 96.45 $lpk1_y2
pin lpk1 metal6 0 $lpk1_y1 1.0 $lpk1_y2

# ----------------------------------------------------------------------------
# Darlington: Q2 with its bypass, Q3 row, Qc3
# ----------------------------------------------------------------------------

# Q2 is drawn upside down, so its base faces Cc's bottom plate just above it.
set q2_x 141.5
set q2_y 72.0
set s4 [span 4]
set s5 [span 5]
set s3 [span 3]
box [format %.3fum $q2_x] [format %.3fum $q2_y] [format %.3fum $q2_x] [format %.3fum $q2_y]
getcell npn4 v child 0 0
select clear

# b2: base plate up to Cc's bottom plate
set q2_x1 [expr {$q2_x - 0.975}]
set q2_x2 [expr {$q2_x + $s4 + 0.975}]
rect metal1 $q2_x1 [expr {$q2_y + 1.02}] $q2_x2 74.0
rect metal1 $q2_x1 [expr {$q2_y + 1.02}] [expr {$q2_x1 + 2.0}] 76.0
stack [expr {$q2_x1 + 0.2}] 74.4 [expr {$q2_x1 + 1.8}] 75.8 1 5
rect metal5 [expr {$cc_x + 25.0}] 74.3 [expr {$q2_x1 + 1.9}] 76.5

# rs2 from istack up to b2
lassign [resistor xrs2 137.0 64.0 0.5 9.6] rs2_lo rs2_hi
head 137.0 $rs2_hi 0.5
rect metal1 136.77 [expr {$rs2_hi - 0.1}] 137.23 75.6
rect metal1 136.77 74.6 [expr {$q2_x1 + 0.1}] 75.6

# istack: rs2's lower head, left under Cc's edge and up to the top edge
rect metal2 136.6 [expr {$rs2_lo - 0.35}] 137.4 [expr {$rs2_lo + 0.35}]
stack 136.6 [expr {$rs2_lo - 0.35}] 137.4 [expr {$rs2_lo + 0.35}] 2 4
rect metal4 136.5 56.5 137.5 [expr {$rs2_lo + 0.45}]
rect metal4 101.0 56.5 137.5 57.5
rect metal4 101.0 56.5 102.0 230.0
pin istack metal4 101.0 229.0 102.0 230.0

# c2 down to rc2, whose lower head goes to vcc; Q2's collector strip covered end to end
lassign [resistor xrc2 145.0 65.5 2 2.04] rc2_lo rc2_hi
rect metal1 144.05 [expr {$rc2_hi - 0.1}] 145.95 [expr {$q2_y - 1.02}]
rect metal1 $q2_x1 69.0 151.3 [expr {$q2_y - 1.02}]
head 145.0 $rc2_lo 2
rect metal2 144.07 [expr {$rc2_lo - 1.9}] 145.93 [expr {$rc2_lo + 0.3}]
stack 144.2 [expr {$rc2_lo - 1.8}] 145.8 [expr {$rc2_lo + 0.2}] 2 4
set vcc_x 154.0
set vcc_w 2.4
rect metal4 144.1 [expr {$rc2_lo - 1.9}] [expr {$vcc_x + $vcc_w}] [expr {$rc2_lo + 0.3}]
rect metal4 $vcc_x [expr {$rc2_lo - 1.9}] [expr {$vcc_x + $vcc_w}] 230.0
pin vcc metal4 $vcc_x 229.0 [expr {$vcc_x + $vcc_w}] 230.0

# c2 up to Cc2 beside Q2's emitter, whose bottom plate joins Ccb's ground stripe
rect metal1 [expr {$q2_x + $s4}] 69.0 151.3 [expr {$q2_y - 1.02}]
stack 149.3 69.2 151.1 70.8 1 6
set cc2_x 139.3
set cc2_y 82.0
mim cc2 20 $cc2_x $cc2_y
rect metal6 148.5 68.75 151.5 [expr {$cc2_y + 1.5}]
rect metal5 [expr {$cc2_x - 0.6}] [expr {$cc2_y + 20.0}] [expr {$cc2_x + 20.6}] [expr {$ccb_y - 2.5}]

# Q3 row, collectors up to ce3, emitters and bases down to e3 and e2
set q3_y 72.0
set ce3_y1 [expr {$q3_y + 5.2}]
set ce3_y2 [expr {$q3_y + 7.2}]
set e2_y1 [expr {$q3_y - 4.4}]
set e2_y2 [expr {$q3_y - 3.8}]
set e3_y1 [expr {$q3_y - 8.6}]
set e3_y2 [expr {$q3_y - 6.0}]
set q3_x0 165.0
set x $q3_x0
set q3_x {}
foreach i {0 1 2 3} {
    set ox [expr {$x + 3.35}]
    place npn3 $ox $q3_y
    lappend q3_x $ox
    foreach centre [list [expr {$ox + $s3 / 4.0}] [expr {$ox + 3.0 * $s3 / 4.0}]] {
        rect metal1 [expr {$centre - 0.5}] [expr {$q3_y + 1.02}] [expr {$centre + 0.5}] $ce3_y2
        rect via1 [expr {$centre - 0.3}] [expr {$ce3_y1 + 0.15}] [expr {$centre + 0.3}] [expr {$ce3_y2 - 0.15}]
    }
    emitter_base_down $ox $q3_y 3 1.0 $e2_y1 $e2_y2 $e3_y1
    set x [expr {$ox + $s3 + 3.35 + $row_gap}]
}
set q3_x2 [expr {$x - $row_gap}]
set q3_left [expr {[lindex $q3_x 0] - 0.925}]
set q3_right [expr {[lindex $q3_x end] + $s3 + 0.925}]
rect metal2 $q3_left $ce3_y1 $q3_right $ce3_y2
rect metal2 150.0 $e2_y1 $q3_right $e2_y2
rect metal3 $q3_left $e3_y1 $q3_right $e3_y2

# Q2's emitter down to the bleeder, which joins e2 beside it
rect metal2 [expr {$q2_x + $s4}] [expr {$q2_y - 0.75}] 153.6 [expr {$q2_y + 0.75}]
rect metal2 151.9 $e2_y1 153.6 [expr {$q2_y + 0.75}]

# ties of the Q3 row
set t3_y1 [expr {$q3_y - 16.0}]
set t3_y2 [expr {$q3_y + 14.0}]
set t3_x1 [expr {$q3_x0 - 1.8}]
tie $t3_x1 $t3_y1 [expr {$t3_x1 + 1.0}] $t3_y2 1.2
foreach ox $q3_x {
    set x2 [expr {$ox + $s3 + 3.35}]
    tie [expr {$x2 + 0.8}] $t3_y1 [expr {$x2 + 1.8}] $t3_y2 1.2
}
set q3_tie_x2 [expr {$q3_x2 + 1.8}]
tie $t3_x1 $t3_y1 $q3_tie_x2 [expr {$t3_y1 + 1.0}] 0.3
tie $t3_x1 [expr {$t3_y2 - 1.0}] $q3_tie_x2 $t3_y2 0.3
foreach x {166.0 178.0} {
    rect metal1 $x [expr {$tie_y2 - 0.5}] [expr {$x + 1.0}] [expr {$t3_y1 + 0.5}]
}

# Bleeder, 3 um wide for Q2's 1.33 mA at ff_cold, from e2 up to Cc2's bottom
# plate, which is ground
set rbl_x 158.5
lassign [resistor xrbl $rbl_x 74.36 3 10.04] rbl_lo rbl_hi
rect metal2 151.9 $e2_y1 [expr {$rbl_x + 1.43}] [expr {$rbl_lo + 0.15}]
rect metal2 [expr {$rbl_x - 1.43}] [expr {$rbl_hi - 0.15}] [expr {$rbl_x + 1.43}] 81.8
stack [expr {$rbl_x - 1.3}] [expr {$rbl_hi + 0.3}] [expr {$rbl_x + 1.3}] 81.7 2 5

# Qc3 above the row centre
set qc3_y 96.0
set q3_xc [expr {($q3_x0 + $q3_x2) / 2.0}]
set qc3_x [expr {$q3_xc - 3.7}]
place npn5 $qc3_x $qc3_y
stack [expr {$q3_xc - 4.4}] [expr {$ce3_y1 + 0.2}] [expr {$q3_xc + 4.4}] [expr {$ce3_y2 - 0.2}] 2 3
rect metal3 [expr {$qc3_x - 0.925}] $ce3_y1 [expr {$qc3_x + $s5 + 0.925}] [expr {$qc3_y + 0.77}]
via 2 [expr {$qc3_x - 0.7}] [expr {$qc3_y - 0.55}] [expr {$qc3_x + $s5 + 0.7}] [expr {$qc3_y + 0.55}]

# Qc3's base left and up to Ccb's top plate
set qc3_x1 [expr {$qc3_x - 0.975}]
rect metal1 $qc3_x1 [expr {$qc3_y - 5.4}] [expr {$qc3_x + $s5 + 0.975}] [expr {$qc3_y - 1.02}]
rect metal1 181.0 [expr {$qc3_y - 5.4}] $qc3_x1 [expr {$qc3_y - 3.0}]
stack 181.2 [expr {$qc3_y - 5.2}] 183.8 [expr {$qc3_y - 3.2}] 1 6
rect metal6 180.75 [expr {$qc3_y - 5.65}] 184.25 [expr {$ccb_y + 1.0}]

# c3: the collector strip covered end to end and carried on Metal1 and Metal2
# to R_L's lower head beside Qc3, with a stack to Cout's top plate on the way.
# No Metal3 there, which would couple c3 to the ce3 riser below.
set rl_x 206.0
lassign [resistor xrl $rl_x 101.0 7 2.97] rl_lo rl_hi
set rl_x1 [expr {$rl_x - 3.43}]
set rl_x2 [expr {$rl_x + 3.43}]
set c3_x1 [expr {$qc3_x - 0.925}]
rect metal1 $c3_x1 [expr {$qc3_y + 1.02}] [expr {$rl_x1 - 0.2}] 100.0
rect metal1 $c3_x1 [expr {$qc3_y + 1.02}] $rl_x2 [expr {$rl_lo + 0.15}]
via 1 [expr {$c3_x1 + 0.2}] 97.2 [expr {$rl_x2 - 0.2}] [expr {$rl_lo - 0.395}]
# The Metal2 joins R_L's head strip, so that Q3's current (3.9 mA at ff_cold)
# leaves the head on Metal1 and Metal2 side by side.
rect metal2 [expr {$rl_x1 - 0.6}] 98.7 [expr {$rl_x2 - 0.1}] [expr {$rl_lo + 0.18}]
stack 197.3 97.2 199.3 98.6 1 6
set cout_x 196.0
set cout_y 106.5
rect metal6 196.85 96.75 199.75 [expr {$cout_y + 1.5}]
mim cout 30 $cout_x $cout_y

# e3 across to R_E3a; R_E3b and Ce3 below it on their own return (A)
lassign [resistor xre3a 233.5 61.5 8 1.27] re3a_lo re3a_hi
lassign [resistor xre3b 233.5 56.0 32 1] re3b_lo re3b_hi
set ce3_x 199.0
set ce3_y 2.0
mim ce3 50 $ce3_x $ce3_y
set right_x [expr {$ce3_x + 50.6}]

rect metal3 $q3_right $e3_y1 237.5 $e3_y2
rect metal2 229.57 [expr {$re3a_hi - 0.3}] 237.43 [expr {$e3_y1 - 0.1}]
via 2 229.7 [expr {$re3a_hi - 0.2}] 237.3 [expr {$e3_y1 + 0.7}]

# e3b: R_E3b's upper head and R_E3a's lower head, up to Ce3's top plate
rect metal1 217.6 [expr {$re3b_hi - 0.15}] 249.4 59.0
rect metal2 217.57 [expr {$re3b_hi - 0.2}] 249.43 59.0
rect metal2 229.57 58.9 237.43 [expr {$re3a_lo + 0.2}]
# R_E3a's head joins on Metal2 alone, and the stack leaves a gap under it. With
# both heads on one Metal1 piece, Magic's resistance extraction merged their probes.
foreach {x1 x2} {217.8 228.4 238.6 249.2} {
    stack $x1 57.1 $x2 58.9 1 6
}
rect metal6 217.35 56.65 249.65 59.35
rect metal6 217.4 [expr {$ce3_y + 49.0}] 248.5 59.35

# gnd of R_E3b down to Ce3's bottom plate, and the plate over to the pin
rect metal1 217.6 53.0 249.4 [expr {$re3b_lo + 0.15}]
rect metal2 217.57 53.1 249.43 [expr {$re3b_lo + 0.2}]
stack 217.8 53.2 249.2 54.9 1 5
rect metal5 217.6 [expr {$ce3_y + 50.0}] 249.4 55.0
rect metal5 $gnd_x2 0.0 [expr {$ce3_x + 0.4}] 4.0
rect metal5 187.0 0.0 [expr {$ce3_x + 0.4}] 14.0

# rf_out: Cout's bottom plate on a 2 um strip to the right edge
rect metal5 [expr {$cout_x + 30.0}] 120.0 $right_x 122.0
pin rf_out metal5 [expr {$right_x - 1.0}] 120.0 $right_x 122.0

# lpk: R_L's upper head stacked to TopMetal1 and on to the right edge
rect metal2 $rl_x1 [expr {$rl_hi - 0.15}] $rl_x2 [expr {$rl_hi + 1.6}]
stack [expr {$rl_x1 + 0.13}] [expr {$rl_hi + 0.18}] [expr {$rl_x2 - 0.13}] [expr {$rl_hi + 1.48}] 2 5
via 5 [expr {$rl_x1 + 0.13}] [expr {$rl_hi + 0.18}] [expr {$rl_x2 - 0.13}] [expr {$rl_hi + 1.48}]
set lpk_y1 [expr {$rl_hi - 0.27}]
set lpk_y2 [expr {$rl_hi + 1.93}]
rect metal6 [expr {$rl_x1 - 0.32}] $lpk_y1 $right_x $lpk_y2
pin lpk metal6 [expr {$right_x - 1.0}] $lpk_y1 $right_x $lpk_y2

# ----------------------------------------------------------------------------
# Ccb and its ground
# ----------------------------------------------------------------------------

mim ccb 60 $ccb_x $ccb_y

# ground stripes under the bottom and top edges, with no Metal4 where vcc passes
foreach {y1 y2} [list [expr {$ccb_y - 3.0}] [expr {$ccb_y - 1.5}] [expr {$ccb_y2 + 1.5}] [expr {$ccb_y2 + 3.0}]] {
    rect metal5 137.0 [expr {min($y1, $ccb_y2)}] 186.0 [expr {max($y2, $ccb_y)}]
    tie 137.0 $y1 186.0 $y2 0.3
    stack 137.2 [expr {$y1 + 0.2}] [expr {$vcc_x - 1.2}] [expr {$y2 - 0.2}] 1 5
    stack [expr {$vcc_x + $vcc_w + 1.2}] [expr {$y1 + 0.2}] 185.8 [expr {$y2 - 0.2}] 1 5
}
rect metal1 170.0 [expr {$t3_y2 - 0.5}] 171.0 [expr {$ccb_y - 2.0}]

# ground trunk from Ccb's upper stripe to the bias band
rect metal5 $trunk_x1 [expr {$ccb_y2 - 1.0}] $trunk_x2 207.5
stack [expr {$trunk_x1 + 0.2}] 206.2 [expr {$trunk_x2 - 0.2}] 207.3 3 5

# cb up to the bias band on Metal3
rect metal6 130.0 [expr {$ccb_y2 - 1.0}] 135.0 176.0
stack 130.2 172.2 134.8 175.8 3 6
rect metal3 60.0 172.0 134.8 175.8

# ----------------------------------------------------------------------------
# bias band: divider, vref follower, Darlington bias stack
# ----------------------------------------------------------------------------

# cb divider
lassign [resistor xrcbt 120.0 182.0 0.5 5.6] rcbt_lo rcbt_hi
rect metal2 119.6 173.0 120.4 [expr {$rcbt_lo + 0.3}]
via 2 119.6 173.2 120.4 175.6
rect metal2 119.6 [expr {$rcbt_hi - 0.3}] 120.4 222.0
via 2 119.6 220.2 120.4 221.8
lassign [resistor xrcbb 110.0 190.0 0.5 23.6] rcbb_lo rcbb_hi
rect metal2 109.6 173.0 110.4 [expr {$rcbb_lo + 0.3}]
via 2 109.6 173.2 110.4 175.6
rect metal1 109.75 [expr {$rcbb_hi - 0.1}] 110.25 206.5
head 110.0 $rcbb_hi 0.5

# vref follower: base on cb, emitter to vref, collector through rcf to vcc
set qf_x 80.0
set qf_y 190.0
set qf_ox [expr {$qf_x - [span 2] / 2.0}]
place npn2 $qf_ox $qf_y
rect metal1 [expr {$qf_ox - 0.975}] [expr {$qf_y - 1.5}] [expr {$qf_ox + [span 2] + 0.975}] [expr {$qf_y - 1.02}]
rect metal1 79.6 173.0 80.4 [expr {$qf_y - 1.02}]
stack 79.6 173.2 80.4 175.6 1 3
via 2 [expr {$qf_ox - 0.7}] [expr {$qf_y - 0.55}] [expr {$qf_ox + [span 2] + 0.7}] [expr {$qf_y + 0.55}]
rect metal3 79.3 180.0 80.7 [expr {$qf_y + 0.77}]
# the collector strip covered end to end, since the cell's own strip is too thin
rect metal1 [expr {$qf_ox - 0.925}] [expr {$qf_y + 1.02}] [expr {$qf_ox + [span 2] + 0.925}] [expr {$qf_y + 3.0}]
# rcf and rvs are 2 um wide for the follower's 0.82 mA at ff_hot and code 15
lassign [resistor xrcf 80.0 198.0 2 3.065] rcf_lo rcf_hi
rect metal1 79.0 [expr {$qf_y + 1.01}] 81.0 [expr {$rcf_lo + 0.1}]
rect metal2 79.0 [expr {$rcf_hi - 0.3}] 81.0 222.0
head 80.0 $rcf_hi 2
via 2 79.1 220.2 80.9 221.8
lassign [resistor xrvs 92.0 190.0 2 13.035] rvs_lo rvs_hi
rect metal2 91.0 180.0 93.0 [expr {$rvs_lo + 0.3}]
head 92.0 $rvs_lo 2
via 2 91.1 180.2 92.9 181.3
rect metal1 91.0 [expr {$rvs_hi - 0.1}] 93.0 206.5

# vref bus to the left edge and down to rx
rect metal3 0 180.0 93.0 181.5
via 3 25.2 180.2 26.8 181.3
pin vref metal3 0 180.0 1.0 181.5

# vcc bus along the top
rect metal3 79.0 220.0 [expr {$vcc_x + $vcc_w}] 222.0
via 3 [expr {$vcc_x + 0.1}] 220.2 [expr {$vcc_x + $vcc_w - 0.1}] 221.8

# Darlington bias stack: Q2s and Q3s diode-connected, re3s beside them
foreach {name ox} {q2s 205.0 q3s 220.0} {
    place npn1 $ox 190.0
    set xl [expr {$ox - 6.0}]
    rect metal1 [expr {$ox - 0.4}] 185.5 [expr {$ox + 0.4}] 188.98
    rect metal1 [expr {$ox - 0.4}] 191.01 [expr {$ox + 0.4}] 193.8
    rect metal1 $xl 185.5 [expr {$ox + 0.4}] 186.3
    rect metal1 $xl 193.0 [expr {$ox + 0.4}] 193.8
    rect metal1 $xl 185.5 [expr {$xl + 0.8}] 193.8
}
rect metal1 199.0 193.8 199.8 197.5
stack 199.0 196.1 199.8 197.4 1 3
rect metal3 101.0 196.0 199.8 197.5
via 3 101.1 196.1 101.9 197.4
rect metal2 205.0 189.4 214.8 190.6
via 1 214.0 189.5 214.8 190.5
lassign [resistor xre3s 232.0 190.0 0.5 5.8] re3s_lo re3s_hi
rect metal2 220.0 189.4 232.4 190.6
rect metal2 231.6 [expr {$re3s_lo - 0.3}] 232.4 190.6
head 232.0 $re3s_hi 0.5
rect metal1 231.75 [expr {$re3s_hi - 0.1}] 232.25 206.5

# Bias band ground, joined to Ccb's upper stripe. Metal3 over the tie carries
# rvs's and rcbb's current to the ground trunk, with gaps where rcbt's Metal2 crosses.
tie 60.0 206.0 240.0 207.5
rect metal1 183.6 [expr {$ccb_y2 + 2.0}] 184.6 206.5
rect metal3 88.0 206.1 180.0 207.4
stack 88.2 206.2 118.8 207.3 1 3
stack 121.2 206.2 179.8 207.3 1 3

# ----------------------------------------------------------------------------
# bias column on the left edge
# ----------------------------------------------------------------------------

rect metal4 0.5 [expr {$rb_lo - 0.6}] 3.0 172.4
rect metal4 0.0 [expr {$rb_lo - 0.6}] 3.0 [expr {$rb_lo + 1.4}]
pin bias metal4 0.0 [expr {$rb_lo - 0.6}] 1.0 [expr {$rb_lo + 1.4}]
rect metal2 39.6 [expr {$rrb_hi - 0.35}] 40.4 [expr {$rrb_hi + 0.35}]
via 2 39.6 [expr {$rrb_hi - 0.35}] 40.4 [expr {$rrb_hi + 0.35}]
rect metal3 0.5 [expr {$rrb_hi - 0.35}] 40.4 [expr {$rrb_hi + 0.55}]
via 3 0.7 [expr {$rrb_hi - 0.3}] 2.8 [expr {$rrb_hi + 0.5}]
rect metal6 0.5 80.0 22.1 84.0
stack 0.7 80.2 2.8 83.8 3 6

# ----------------------------------------------------------------------------
# ports and probed nets
# ----------------------------------------------------------------------------

pin x metal2 0 $x_y1 1.0 $x_y2
foreach {name layer x1 y1 x2 y2} [list \
    ce1 metal2 $q_left $ce1_y1 [expr {$q_left + 1.0}] $ce1_y2 \
    rbase metal2 $r_left $rbase_y1 [expr {$r_left + 1.0}] $rbase_y2 \
    rea metal4 [expr {[lindex $r_x1 0] - 2.5}] 47.5 [expr {[lindex $r_x1 0] - 1.5}] 48.5 \
    reb metal4 [expr {[lindex $r_x1 1] - 2.5}] 47.5 [expr {[lindex $r_x1 1] - 1.5}] 48.5 \
    rec metal4 [expr {[lindex $r_x1 2] - 2.5}] 47.5 [expr {[lindex $r_x1 2] - 1.5}] 48.5 \
    red metal4 [expr {[lindex $r_x1 3] - 2.5}] 47.5 [expr {[lindex $r_x1 3] - 1.5}] 48.5 \
    c1 metal1 [expr {$row_xc - 2.0}] 67.0 [expr {$row_xc + 2.0}] 68.0 \
    cb metal3 60.0 172.0 61.0 175.8 \
    b2 metal5 135.0 74.4 136.0 76.5 \
    c2 metal1 144.6 68.0 145.4 69.0 \
    e2 metal2 [expr {$q3_right - 1.0}] $e2_y1 $q3_right $e2_y2 \
    ce3 metal2 [expr {$q3_right - 1.0}] $ce3_y1 $q3_right $ce3_y2 \
    e3 metal3 [expr {$q3_right - 1.0}] $e3_y1 $q3_right $e3_y2 \
    e3b metal6 240.0 [expr {$ce3_y + 50.5}] 241.0 [expr {$ce3_y + 51.5}] \
    c3 metal1 [expr {$q3_xc - 2.0}] 98.5 [expr {$q3_xc + 2.0}] 99.5 \
    s3 metal2 209.0 189.4 210.0 190.6 \
    s4 metal2 226.0 189.4 227.0 190.6 \
    cf metal1 79.6 194.0 80.4 195.0 \
    rb1 metal2 80.2 [expr {$rb_hi - 0.35}] 81.2 [expr {$rb_hi + 0.35}] \
    rrb1 metal2 38.0 [expr {$rrb_lo - 0.35}] 39.0 [expr {$rrb_lo + 0.35}] \
    rrb2 metal2 35.0 [expr {$rrb_hi - 0.35}] 36.0 [expr {$rrb_hi + 0.35}] \
] {
    pin $name $layer $x1 $y1 $x2 $y2
}

gds write [file join $root build layout rf_core.gds]
quit -noprompt
