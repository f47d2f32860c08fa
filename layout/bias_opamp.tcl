# bias_opamp: two-stage Miller op-amp of the bias loop, drawn with the kit's generators

set root $::env(ROOT)
set here [pwd]

# drawing helpers (microns)
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.19}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.19}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.19}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.19}]
}

# One via with 0.38 um pads on both metals; from = 1 puts via1 between metal1 and metal2.
proc via {from x y} {
    set to [expr {$from + 1}]
    rect metal$from [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal$to [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via$from [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc tie {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Place a generated device with its bounding box centred on (x, y).
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# source and drain strip k of a device centred at x (strip 0 is a drain)
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc pad_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# A dummy's gate, drain and source are tied together over its top gate contact.
proc dummy_tie {x y w l} {
    set edge [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $edge}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + $edge}] [expr {$y + $w / 2.0 + 0.325}]
}

load bias_opamp
box 0um 0um 0um 0um

# NMOS mirror: dummy, xm3a, xm4a, xm4b, xm3b, dummy
set mirror_y 10.0
set mirror_l 8.0
set mirror_roles {dummy a b b a dummy}
set mirror_x {}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {13.5 + 10.0 * $i}]
    lappend mirror_x $x
    device mirror$i sg13_hv_nmos $x $mirror_y w 4 l $mirror_l nf 1 guard 0
}

# output device xm6
set m6_x 73.0
set m6_y 10.0
device m6 sg13_hv_nmos $m6_x $m6_y w 16 l 1 nf 4 guard 0

# input pair: dummy, xm1a, xm2a, xm2b, xm1b, dummy
set pair_y 32.0
set pair_roles {dummy a b b a dummy}
set pair_x {}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {10.0 + 3.5 * $i}]
    lappend pair_x $x
    device pair$i sg13_hv_pmos $x $pair_y w 10 l 1 nf 1 guard 0
}

# bias mirror and output current source
set top_y 50.0
set mb_x 11.0
set mt_x 15.5
set m7_x 25.0
device mb sg13_hv_pmos $mb_x $top_y w 10 l 2 nf 1 guard 0
device mt sg13_hv_pmos $mt_x $top_y w 10 l 2 nf 1 guard 0
device m7 sg13_hv_pmos $m7_x $top_y w 10 l 2 nf 4 guard 0

# degeneration resistors, four series segments each, ABBAABBA
set res_y 42.0
set res_l 38.2
set res_roles {a b b a a b b a}
set res_x {}
for {set j 0} {$j < 8} {incr j} {
    set x [expr {40.0 + 2.0 * $j}]
    lappend res_x $x
    device rs$j rppd $x $res_y w 1 l $res_l bar 0 guard 0
}
set res_top [expr {$res_y + $res_l / 2.0 + 0.24}]
set res_bottom [expr {$res_y - $res_l / 2.0 - 0.24}]

# nulling resistor
set rz_x 83.0
set rz_y 10.0
set rz_l 11.27
device rz rppd $rz_x $rz_y w 1 l $rz_l bar 0 guard 0
set rz_top [expr {$rz_y + $rz_l / 2.0 + 0.24}]
set rz_bottom [expr {$rz_y - $rz_l / 2.0 - 0.24}]

# Miller capacitor from the kit's PCell, because Magic's generator stops at 30 um.
set cap_x 60.0
set cap_y 24.0
set cap_gds [file join $here cmim.gds]
exec env TMPDIR=$here $::env(PYTHON_EXE) [file join $root layout pcell.py] cmim cmim_cc $cap_gds w=36.5u l=36.5u
gds readonly true
gds rescale false
gds read $cap_gds
load bias_opamp
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell cmim_cc child 0 0
select clear

# substrate ring around the NMOS devices
tie hvptap hvptapc 6.0 0.0 78.5 1.0
tie hvptap hvptapc 6.0 19.5 78.5 20.5
tie hvptap hvptapc 6.0 0.0 7.0 20.5
tie hvptap hvptapc 77.5 0.0 78.5 20.5

# wells and their ties: the pair's well is its tail, the others sit at vcc
rect nwell 7.5 25.5 30.5 40.7
tie hvntap hvntapc 8.2 39.0 29.8 40.0
rect nwell 7.5 43.5 31.5 58.9
tie hvntap hvntapc 8.2 57.2 30.8 58.2

# mirror row straps: gnd, o1, d1
set gnd_y [expr {$mirror_y - 1.2}]
set o1_y $mirror_y
set d1_y [expr {$mirror_y + 1.2}]
foreach x $mirror_x role $mirror_roles {
    set drain [strip $x $mirror_l 1 0]
    set source [strip $x $mirror_l 1 1]
    via 2 $source $gnd_y
    switch $role {
        dummy {
            via 2 $drain $gnd_y
            dummy_tie $x $mirror_y 4 $mirror_l
        }
        a { via 2 $drain $d1_y }
        b { via 2 $drain $o1_y }
    }
}
set gate_y [pad_y $mirror_y 4 1]
set gate_half [expr {$mirror_l / 2.0 - 0.06}]
rect metal1 [expr {[lindex $mirror_x 1] - $gate_half}] [expr {$gate_y - 0.105}] [expr {[lindex $mirror_x 4] + $gate_half}] [expr {$gate_y + 0.105}]
set stub_x [expr {([lindex $mirror_x 2] + [lindex $mirror_x 3]) / 2.0}]
stack $stub_x $gate_y 1 3
vwire metal3 $stub_x $gate_y $d1_y

# xm6 straps: out below, gnd shared with the mirror
set m6_out_y 4.0
for {set k 0} {$k <= 4} {incr k} {
    set x [strip $m6_x 1 4 $k]
    if {$k % 2 == 0} { via 2 $x $m6_out_y } else { via 2 $x $gnd_y }
}
set m6_gate_y [pad_y $m6_y 16 1]
set m6_stub_x 69.3
rect metal1 [expr {$m6_stub_x - 0.19}] [expr {$m6_gate_y - 0.105}] [expr {[strip $m6_x 1 4 3.5] + 0.44}] [expr {$m6_gate_y + 0.105}]
stack $m6_stub_x $m6_gate_y 1 3

set d1_trunk 2.5
set o1_trunk 3.5
set tail_trunk 4.5
set out_trunk 36.5

stack 6.5 $gnd_y 1 3
hwire metal3 6.5 [strip $m6_x 1 4 3] $gnd_y
hwire metal3 $o1_trunk $m6_stub_x $o1_y
vwire metal3 $m6_stub_x $o1_y $m6_gate_y
hwire metal3 $d1_trunk [strip [lindex $mirror_x 4] $mirror_l 1 0] $d1_y
hwire metal3 $out_trunk [strip $m6_x 1 4 4] $m6_out_y
via 3 $d1_trunk $d1_y
via 3 $o1_trunk $o1_y
via 3 $out_trunk $m6_out_y

# o1 on to the nulling resistor, mid from it to the capacitor's top plate
hwire metal3 $m6_stub_x $rz_x $m6_gate_y
vwire metal3 $rz_x $m6_gate_y $rz_top
via 2 $rz_x $rz_top
via 2 $rz_x $rz_bottom
set mid_x 85.0
set mid_y 21.0
hwire metal3 $rz_x $mid_x $rz_bottom
via 3 $mid_x $rz_bottom
vwire metal4 $mid_x $rz_bottom $mid_y
via 4 $mid_x $mid_y
rect metal5 [expr {$mid_x - 0.7}] [expr {$mid_y - 0.7}] [expr {$mid_x + 0.7}] [expr {$mid_y + 0.7}]
rect metal6 [expr {$mid_x - 1.0}] [expr {$mid_y - 1.0}] [expr {$mid_x + 1.0}] [expr {$cap_y + 0.5}]
rect via5 [expr {$mid_x - 0.45}] [expr {$mid_y - 0.45}] [expr {$mid_x + 0.45}] [expr {$mid_y + 0.45}]

# input pair straps: s1, s2, d1, o1, tail
set s1_y [expr {$pair_y - 4.0}]
set s2_y [expr {$pair_y - 2.0}]
set pd1_y $pair_y
set po1_y [expr {$pair_y + 2.0}]
set tail_y [expr {$pair_y + 4.0}]
set inn_y [pad_y $pair_y 10 1]
set inp_y [pad_y $pair_y 10 -1]
foreach x $pair_x role $pair_roles {
    set drain [expr {$x - 0.69}]
    set source [expr {$x + 0.69}]
    switch $role {
        dummy {
            via 2 $drain $tail_y
            via 2 $source $tail_y
            dummy_tie $x $pair_y 10 1
        }
        a {
            via 2 $source $s1_y
            via 2 $drain $pd1_y
            # the generator's gate contact already carries via1
            stack $x $inn_y 2 3
        }
        b {
            via 2 $source $s2_y
            via 2 $drain $po1_y
            stack $x $inp_y 2 3
        }
    }
}
hwire metal3 [lindex $pair_x 1] [lindex $pair_x 4] $inn_y
hwire metal3 [lindex $pair_x 2] [lindex $pair_x 3] $inp_y
hwire metal3 $tail_trunk [expr {[lindex $pair_x 5] + 0.69}] $tail_y
hwire metal3 $d1_trunk [expr {[lindex $pair_x 4] - 0.69}] $pd1_y
hwire metal3 $o1_trunk [expr {[lindex $pair_x 3] - 0.69}] $po1_y
via 3 $d1_trunk $pd1_y
via 3 $o1_trunk $po1_y
via 3 $tail_trunk $tail_y
vwire metal4 $d1_trunk $d1_y $pd1_y
vwire metal4 $o1_trunk $o1_y $po1_y

# pair well tie to the tail
set well_tie_y 39.5
stack 8.5 $well_tie_y 1 3
hwire metal3 $tail_trunk 8.5 $well_tie_y
via 3 $tail_trunk $well_tie_y

# bias mirror and xm7 straps: vcc, tail, out, ibias
set vcc_y [expr {$top_y - 4.0}]
set ttail_y [expr {$top_y - 2.0}]
set tout_y $top_y
set ibias_y [expr {$top_y + 4.0}]
via 2 [expr {$mb_x - 1.19}] $ibias_y
via 2 [expr {$mb_x + 1.19}] $vcc_y
via 2 [expr {$mt_x - 1.19}] $ttail_y
via 2 [expr {$mt_x + 1.19}] $vcc_y
for {set k 0} {$k <= 4} {incr k} {
    set x [strip $m7_x 2 4 $k]
    if {$k % 2 == 0} { via 2 $x $tout_y } else { via 2 $x $vcc_y }
}
set bias_gate_y [pad_y $top_y 10 1]
rect metal1 [expr {$mb_x - 0.94}] [expr {$bias_gate_y - 0.105}] [expr {[strip $m7_x 2 4 3.5] + 0.94}] [expr {$bias_gate_y + 0.105}]
set bias_stub_x [expr {($mb_x + $mt_x) / 2.0}]
stack $bias_stub_x $bias_gate_y 1 3
vwire metal3 $bias_stub_x $bias_gate_y $ibias_y
hwire metal3 [expr {$mb_x - 1.19}] $bias_stub_x $ibias_y

# vcc: well tie down to the source strap
set vcc_x 8.5
set vcc_tie_y 57.7
stack $vcc_x $vcc_tie_y 1 4
via 3 $vcc_x $vcc_y
vwire metal4 $vcc_x $vcc_y $vcc_tie_y
hwire metal3 $vcc_x [strip $m7_x 2 4 3] $vcc_y

# tail from xmt to the pair and to the resistor heads
set tail_res_x [expr {([lindex $res_x 0] + [lindex $res_x 1]) / 2.0}]
hwire metal3 $tail_trunk $tail_res_x $ttail_y
via 3 $tail_trunk $ttail_y
vwire metal4 $tail_trunk $tail_y $ttail_y
via 3 $tail_res_x $ttail_y
vwire metal4 $tail_res_x $ttail_y $res_top

# out: xm7 to xm6 and to the capacitor's bottom plate
hwire metal3 [strip $m7_x 2 4 0] $out_trunk $tout_y
via 3 $out_trunk $tout_y
vwire metal4 $out_trunk $m6_out_y $tout_y
set plate_x 57.5
set plate_y 41.0
via 3 $out_trunk $plate_y
hwire metal3 $out_trunk $plate_x $plate_y
stack $plate_x $plate_y 3 5
rect metal5 [expr {$plate_x - 0.5}] [expr {$plate_y - 0.5}] [expr {$cap_x}] [expr {$plate_y + 0.5}]

# resistor heads: M2 bars join neighbours, M3 jumpers cross over
proc head_bar {x1 x2 y} {
    rect metal2 [expr {$x1 - 0.43}] [expr {$y - 0.185}] [expr {$x2 + 0.43}] [expr {$y + 0.185}]
}
proc head_jumper {x1 x2 y} {
    via 2 $x1 $y
    via 2 $x2 $y
    hwire metal3 $x1 $x2 $y
}
lassign $res_x r0 r1 r2 r3 r4 r5 r6 r7
head_bar $r0 $r1 $res_top
head_bar $r3 $r4 $res_top
head_jumper $r2 $r5 $res_top
head_jumper $r0 $r3 $res_bottom
head_bar $r1 $r2 $res_bottom
head_jumper $r4 $r7 $res_bottom
head_bar $r5 $r6 $res_bottom
stack $tail_res_x $res_top 2 4

# s1 and s2 from the pair's sources to the last heads
stack $r7 $res_top 2 4
vwire metal4 $r7 $s1_y $res_top
hwire metal3 [expr {[lindex $pair_x 1] + 0.69}] $r7 $s1_y
via 3 $r7 $s1_y
stack $r6 $res_top 2 4
vwire metal4 $r6 $s2_y $res_top
hwire metal3 [expr {[lindex $pair_x 2] + 0.69}] $r6 $s2_y
via 3 $r6 $s2_y

# ports and inner nets
label_at inp metal3 [expr {([lindex $pair_x 2] + [lindex $pair_x 3]) / 2.0}] $inp_y
label_at inn metal3 [expr {([lindex $pair_x 2] + [lindex $pair_x 3]) / 2.0}] $inn_y
label_at out metal3 33.0 $tout_y
label_at ibias metal3 [expr {$mb_x + 0.5}] $ibias_y
label_at vcc metal3 [expr {$vcc_x + 1.0}] $vcc_y
label_at gnd metal3 8.0 $gnd_y
label_at tail metal3 [expr {$tail_trunk + 1.0}] $tail_y
label_at s1 metal3 [expr {$r7 - 1.0}] $s1_y
label_at s2 metal3 [expr {$r6 - 1.0}] $s2_y
label_at d1 metal3 [expr {$d1_trunk + 1.0}] $pd1_y
label_at o1 metal3 [expr {$o1_trunk + 1.0}] $po1_y
label_at mid metal3 [expr {($rz_x + $mid_x) / 2.0}] $rz_bottom

gds write [file join $root build layout bias_opamp.gds]
quit -noprompt
