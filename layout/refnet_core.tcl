# ------------------------------------------------------------------------------
# refnet_core.tcl : draws the reference network core in Magic
# ------------------------------------------------------------------------------

snap internal
drc off
load refnet_core

# ------------------------------------------------------------------------------
# Drawing helpers, in um
# ------------------------------------------------------------------------------

proc grid {x} { format %.3f [expr {round($x * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y side} {
    rect $layer [expr {$x - $side / 2}] [expr {$y - $side / 2}] [expr {$x + $side / 2}] [expr {$y + $side / 2}]
}

# Via cuts with their metal: via1 gets the longer met1 overlap upright, the
# tracks give met2 its overlap along them
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# Bounding box of one layer of a generated cell, in um
proc extent {cell layer} {
    load $cell
    select top cell
    set whole [box values]
    select clear
    box {*}$whole
    select area $layer
    set found [select bbox]
    select clear
    load refnet_core
    return [lmap v $found {expr {$v / 200.0}}]
}

# Generates a device once and returns its cell
proc device {model args} {
    set p [sky130::${model}_defaults]
    foreach {key value} $args { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::$model scratch {*}$p
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell x y {turn 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $turn child 0 0
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# NMOS gates are contacted below the channel and PMOS gates above, so that the
# source and drain strips run straight between the two rows.

set kinds {
    n    {sky130_fd_pr__nfet_01v8     0.42 0.15}
    nlvt {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15}
    p    {sky130_fd_pr__pfet_01v8     0.84 0.15}
    plvt {sky130_fd_pr__pfet_01v8_lvt 0.42 0.35}
}
foreach {kind spec} $kinds {
    lassign $spec model w l
    set contact [expr {[string index $kind 0] eq "n" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set cell($kind) [device $model w $w l $l guard 0 {*}$contact]
    set cut [expr {[string index $kind 0] eq "n" ? "ndiffc" : "pdiffc"}]
    lassign [extent $cell($kind) $cut] x1 y1 x2 y2
    set strip($kind) [expr {$x2 - 0.085}]
    set middle($kind) [expr {($y1 + $y2) / 2}]
    lassign [extent $cell($kind) polycont] x1 y1 x2 y2
    set pad($kind) [expr {($y1 + $y2) / 2}]
}

set cap [device sky130_fd_pr__cap_mim_m3_1 w 15.62 l 15.62]
lassign [extent $cap metal3] plate_x1 plate_y1 plate_x2 plate_y2
lassign [extent $cap mimcapcontact] top_x1 top_y1 top_x2 top_y2

# ------------------------------------------------------------------------------
# Transmission gates, left to right
# ------------------------------------------------------------------------------
# P side, the four zero shorts, then the N side mirrored. Each entry: device
# sizes, left net, right net, control line. The top plate switches sit
# outermost, so that no zero short, which joins a P and an N bottom, has a
# summing-node strap on one side only.

proc side {s plus size} {
    set sum SUM[string toupper $s]
    set out OUT[string toupper $s]
    return [list \
        [list nlvt t4$s $sum T4_SUM] \
        [list nlvt t3$s t4$s T23_SUM_INV] \
        [list nlvt t3$s $sum T23_SUM] \
        [list nlvt t2$s $sum T23_SUM] \
        [list nlvt $sum $out REF_RESET] \
        [list $size b1$s $plus B1_VR] \
        [list nlvt b1$s $out B1_OUT] \
        [list $size b2$s $plus B2_VR] \
        [list nlvt b2$s $out B2_OUT] \
        [list nlvt b3$s $out B34_OUT] \
        [list nlvt b4$s $out B34_OUT]]
}

set sizes {reg {n p} lvt {nlvt plvt} nlvt {nlvt p}}
set gates [side p VREF lvt]
foreach k {1 2 3 4} line {B1_ZERO B2_ZERO B34_OUT_INV B34_OUT_INV} {
    lappend gates [list reg b${k}p b${k}n $line]
}
foreach entry [lreverse [side n VSS reg]] {
    lassign $entry size a b line
    lappend gates [list $size $b $a $line]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# From the bottom: NMOS gate lines, NMOS row, substrate tap, the source and
# drain tracks, well tap, PMOS row, PMOS gate lines, then the array. Every
# track, every source and drain strap and every wire from the array runs
# between VSS shields, because a femtofarad between one unit's bottom and
# another's top, or from an output to its summing node, is 0.2% of a unit.

set pitch       3.5
set track       0.6
set unit_x      28.0
set unit_y      20.0
set array_mid   [expr {4.5 * $unit_x}]
set first       [expr {$array_mid - 12.5 * $pitch}]
set left        [expr {$first - 3.0}]
set right       [expr {$first + 26 * $pitch}]

set lines {REF_RESET B1_VR B1_ZERO B1_OUT B2_VR B2_ZERO B2_OUT B34_OUT T23_SUM T4_SUM B34_OUT_INV T23_SUM_INV}
set nets {VREF OUTP OUTN b1p b1n b2p b2n b3p b3n b4p b4n SUMP SUMN t2p t2n t3p t3n t4p t4n}

set index 0
foreach line $lines {
    set y_gn($line) [expr {$index * $track}]
    incr index
}
set y_n 8.4

set y 11.0
set shields [list $y]
foreach net $nets {
    set y [expr {$y + $track}]
    set y_net($net) $y
    set users($net) {}
    set y [expr {$y + $track}]
    lappend shields $y
}
set y_net(VSS) [lindex $shields 0]
set users(VSS) {}
set y_top $y

set y_ntap [expr {$y_top + 1.45}]
set y_p    [expr {$y_top + 3.2}]
set index 0
foreach line $lines {
    set y_gp($line) [expr {$y_top + 5.4 + $index * $track}]
    incr index
}
set ring_y1 [expr {$y_top + 14.5}]

# Tracks are drawn last, from their users
proc use {net x} {
    global users
    lappend users($net) $x
}

proc strap_shield {x} {
    global y_n y_p shields
    rect metal1 [expr {$x - 0.115}] [expr {$y_n + 0.6}] [expr {$x + 0.115}] [expr {$y_p - 0.6}]
    foreach y $shields { via1 $x $y }
}

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

set column 0
foreach entry $gates {
    lassign $entry size a b line
    lassign [dict get $sizes $size] nkind pkind
    set x [expr {$first + $column * $pitch}]

    place $cell($nkind) $x [expr {$y_n - $middle($nkind)}]
    place $cell($pkind) $x [expr {$y_p - $middle($pkind)}]

    # Source and drain straps from the NMOS up to the PMOS, 0.9 um out from
    # the gate, with shields between them and between columns
    foreach net [list $a $b] sign {-1 1} {
        set xs [expr {$x + $sign * 0.9}]
        set xn [expr {$x + $sign * $strip($nkind)}]
        set xp [expr {$x + $sign * $strip($pkind)}]
        rect metal1 [expr {min($xs, $xn) - 0.115}] [expr {$y_n - 0.115}] [expr {max($xs, $xn) + 0.115}] [expr {$y_n + 0.115}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y_n - 0.115}] [expr {$xs + 0.115}] [expr {$y_p + 0.115}]
        rect metal1 [expr {min($xs, $xp) - 0.115}] [expr {$y_p - 0.115}] [expr {max($xs, $xp) + 0.115}] [expr {$y_p + 0.115}]
        via1 $xs $y_net($net)
        use $net $xs
    }
    foreach xs [list $x [expr {$x + 0.5 * $pitch}]] { strap_shield $xs }
    if {$column == 0} { strap_shield [expr {$x - 0.5 * $pitch}] }

    # Gates down to the NMOS lines and up to the PMOS lines
    set gn [expr {$y_n - $middle($nkind) + $pad($nkind)}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_gn($line) - 0.16}] [expr {$x + 0.13}] $gn
    via1 $x $y_gn($line)
    lappend gate_users(${line}_GN) $x
    set gp [expr {$y_p - $middle($pkind) + $pad($pkind)}]
    rect metal1 [expr {$x - 0.13}] $gp [expr {$x + 0.13}] [expr {$y_gp($line) + 0.16}]
    via1 $x $y_gp($line)
    lappend gate_users(${line}_GP) $x
    incr column
}

# ------------------------------------------------------------------------------
# Body ties
# ------------------------------------------------------------------------------

rect psd $left 9.45 $right 10.15
rect locali $left 9.5 $right 10.1
rect nwell [expr {$left - 1.0}] [expr {$y_ntap - 0.85}] [expr {$right + 1.0}] [expr {$y_p + 1.4}]
rect nsd $left [expr {$y_ntap - 0.35}] $right [expr {$y_ntap + 0.35}]
rect locali $left [expr {$y_ntap - 0.3}] $right [expr {$y_ntap + 0.3}]
for {set x [expr {$left + 0.5}]} {$x < $right} {set x [expr {$x + 1.25}]} {
    square psc $x 9.8 0.17
    square nsc $x $y_ntap 0.17
}

# The tap and every shield track on one met1 strap; VDD labelled on the tap
square mcon $left 9.8 0.17
rect metal1 [expr {$left - 0.15}] 9.65 [expr {$left + 0.15}] [expr {$y_top + 0.16}]
foreach y $shields { via1 $left $y }
square mcon $left $y_ntap 0.17
rect metal1 [expr {$left - 0.3}] [expr {$y_ntap - 0.3}] [expr {$left + 0.3}] [expr {$y_ntap + 0.3}]
tag VDD metal1 $left $y_ntap

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Ten by three units: C1 to C4 of both sides in the middle row, dummies around
# them. The N side mirrors the P side about the array's centre line, so every
# Ck of P and its Ck of N share one centroid, and every P wire has its N
# mirror. A first array of two active rows, N turned through 180 degrees,
# gave the P and N tops wires of unequal length; the summing nodes then
# differed by 6 fF to VSS, and refnet_zero at tt without mismatch left
# -96 to -178 uV in its references.

set array [lreverse {
    {d   d   d   d   d   d   d   d   d   d}
    {d   4p  3p  2p  1p  1n  2n  3n  4n  d}
    {d   d   d   d   d   d   d   d   d   d}
}]
set columns  10
set ring_gap 2.4
set array_y  [expr {$ring_y1 + $ring_gap - $plate_y1}]

# Places in the gap beside a unit, from its plate edge: its bottom, then its
# top, two shields apart. unit_x and the bottom's place put every wire over a
# shield between switch columns, away from the gate lines: a gate line under a
# P wire but not under its N mirror kicks that top alone.
set wire_at   {b 1.76 t 5.26}
set shield_at {2.46 4.56 5.96 6.66}

# A unit's bottom plate leaves on met3 below its middle, its top plate on met4
# above it; both wires run down on met3 to their tracks, between shields
proc unit_wires {x y turn k s} {
    global plate_x1 top_x1 y_net wire_at shield_at ring_y1
    set sign [expr {$turn ? 1 : -1}]
    set edge [expr {$x - $sign * $plate_x1}]
    set inner [expr {$x - $sign * $top_x1}]
    set bottom_x [expr {$edge + $sign * [dict get $wire_at b]}]
    set top_x [expr {$edge + $sign * [dict get $wire_at t]}]
    set bottom b$k$s
    set top [expr {$k == 1 ? "SUM[string toupper $s]" : "t$k$s"}]

    rect metal3 [expr {min($edge - $sign * 0.3, $bottom_x + $sign * 0.2)}] [expr {$y - 4.3}] \
        [expr {max($edge - $sign * 0.3, $bottom_x + $sign * 0.2)}] [expr {$y - 3.7}]
    rect metal3 [expr {$bottom_x - 0.2}] [expr {$y_net($bottom) - 0.2}] [expr {$bottom_x + 0.2}] [expr {$y - 3.7}]
    square via2 $bottom_x $y_net($bottom) 0.28
    use $bottom $bottom_x

    rect metal4 [expr {min($inner - $sign * 0.3, $top_x + $sign * 0.2)}] [expr {$y + 3.7}] \
        [expr {max($inner - $sign * 0.3, $top_x + $sign * 0.2)}] [expr {$y + 4.3}]
    square via3 $top_x [expr {$y + 4.0}] 0.32
    rect metal3 [expr {$top_x - 0.2}] [expr {$y_net($top) - 0.2}] [expr {$top_x + 0.2}] [expr {$y + 4.3}]
    square via2 $top_x $y_net($top) 0.28
    use $top $top_x

    foreach place $shield_at {
        set xs [expr {$edge + $sign * $place}]
        rect metal3 [expr {$xs - 0.2}] [expr {$y_net(VSS) - 0.5}] [expr {$xs + 0.2}] [expr {$y + 4.7}]
        square via2 $xs $ring_y1 0.28
    }
}

# Dummies: top and bottom plates joined outside the unit, then to the VSS ring
proc dummy_tie {x y turn dx dy} {
    global plate_x2 plate_y2 top_x1 top_x2 top_y2 ring_gap
    set centre [expr {$turn ? -($top_x1 + $top_x2) / 2 : ($top_x1 + $top_x2) / 2}]
    if {$dy != 0} {
        set xs [expr {$x + $centre}]
        set edge [expr {$y + $dy * $plate_y2}]
        set via [expr {$edge + $dy * 1.2}]
        set ring [expr {$edge + $dy * $ring_gap}]
        rect metal3 [expr {$xs - 0.4}] [expr {min($edge - $dy * 0.3, $ring + $dy * 0.4)}] \
            [expr {$xs + 0.4}] [expr {max($edge - $dy * 0.3, $ring + $dy * 0.4)}]
        rect metal4 [expr {$xs - 0.3}] [expr {min($y + $dy * ($top_y2 - 0.3), $via + $dy * 0.3)}] \
            [expr {$xs + 0.3}] [expr {max($y + $dy * ($top_y2 - 0.3), $via + $dy * 0.3)}]
        square via3 $xs $via 0.32
        square via2 $xs $ring 0.28
    } else {
        set edge [expr {$x + $dx * $plate_x2}]
        set inner [expr {$x - $dx * $top_x1}]
        set via [expr {$edge + $dx * 1.2}]
        set ring [expr {$edge + $dx * $ring_gap}]
        rect metal3 [expr {min($edge - $dx * 0.3, $ring + $dx * 0.4)}] [expr {$y - 0.4}] \
            [expr {max($edge - $dx * 0.3, $ring + $dx * 0.4)}] [expr {$y + 0.4}]
        rect metal4 [expr {min($inner - $dx * 0.3, $via + $dx * 0.3)}] [expr {$y - 0.3}] \
            [expr {max($inner - $dx * 0.3, $via + $dx * 0.3)}] [expr {$y + 0.3}]
        square via3 $via $y 0.32
        square via2 $ring $y 0.28
    }
}

set ring_x1 [expr {$plate_x1 - $ring_gap}]
set ring_x2 [expr {($columns - 1) * $unit_x + $plate_x2 + $ring_gap}]
set ring_y2 [expr {$array_y + 2 * $unit_y + $plate_y2 + $ring_gap}]

set row 0
foreach units $array {
    set column 0
    foreach unit $units {
        set x [expr {$column * $unit_x}]
        set y [expr {$array_y + $row * $unit_y}]
        set turn [expr {$column >= $columns / 2 ? 180 : 0}]
        place $cap $x $y $turn
        if {$unit ne "d"} {
            unit_wires $x $y $turn [string index $unit 0] [string index $unit 1]
        } elseif {$row == 0} {
            dummy_tie $x $y $turn 0 -1
        } elseif {$row == 2} {
            dummy_tie $x $y $turn 0 1
        } else {
            dummy_tie $x $y $turn [expr {$column == 0 ? -1 : 1}] 0
        }
        incr column
    }
    incr row
}

# Shields between rows, over each column: met3 and met4 strips on a met2
# line that ends on the ring
for {set row 0} {$row < 2} {incr row} {
    set y [expr {$array_y + ($row + 0.5) * $unit_y}]
    rect metal2 $ring_x1 [expr {$y - 0.3}] $ring_x2 [expr {$y + 0.3}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_x}]
        rect metal3 [expr {$x + $plate_x1}] [expr {$y - 0.2}] [expr {$x + $plate_x2}] [expr {$y + 0.2}]
        rect metal4 [expr {$x + $plate_x1}] [expr {$y - 0.2}] [expr {$x + $plate_x2}] [expr {$y + 0.2}]
        square via2 [expr {$x - 4.0}] $y 0.28
        square via3 [expr {$x + 4.0}] $y 0.32
    }
}

# VSS ring on met2 around the array, down to the VSS track at the centre
rect metal2 [expr {$ring_x1 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$ring_y1 + 0.3}]
rect metal2 [expr {$ring_x1 - 0.3}] [expr {$ring_y2 - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$ring_y2 + 0.3}]
rect metal2 [expr {$ring_x1 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_x1 + 0.3}] [expr {$ring_y2 + 0.3}]
rect metal2 [expr {$ring_x2 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_x2 + 0.3}] [expr {$ring_y2 + 0.3}]
rect metal3 [expr {$array_mid - 0.2}] [expr {$y_net(VSS) - 0.2}] [expr {$array_mid + 0.2}] [expr {$ring_y1 + 0.2}]
square via2 $array_mid $ring_y1 0.28
square via2 $array_mid $y_net(VSS) 0.28
use VSS $array_mid

# ------------------------------------------------------------------------------
# Cross couplings
# ------------------------------------------------------------------------------
# Every switch between a top plate and a summing node, and the reset, couples
# its own two nets by about 0.22 fF through its source and drain metal. That
# differential coupling moved Vr/4 and Vr/8 by -0.11 LSB. A met1 plate of each
# such net under a met2 plate of the other side's partner cancels it: the P
# net's pair beside the block on the left, the mirror pair on the right.
# Plate heights are from the extraction.

set cancel {
    OUTP SUMN 0.6
    t2p  SUMN 0.3
    t3p  SUMN 0.17
    t4p  SUMN 0.5
    t3p  t4n  0.9
}
set slot 0
foreach {first_net second_net height} $cancel {
    foreach side {left right} {
        set x [expr {$ring_x1 + 2.0 + $slot * 3.6}]
        set pair [list $first_net $second_net]
        set step 1.2
        if {$side eq "right"} {
            set x [expr {2 * $array_mid - $x}]
            set pair [lmap net $pair {string map {p n n p P N N P} $net}]
            set step -1.2
        }
        lassign $pair lower upper
        set xu [expr {$x + $step}]
        set plate_y [expr {$y_top + 1.2}]

        # Lower plate's net on met1 straight up; upper's on met1 to above the
        # tracks, then met2; a shield strap between them across the tracks
        rect metal1 [expr {$x - 0.115}] [expr {$y_net($lower) - 0.16}] [expr {$x + 0.115}] $plate_y
        via1 $x $y_net($lower)
        rect metal1 [expr {$xu - 0.115}] [expr {$y_net($upper) - 0.16}] [expr {$xu + 0.115}] [expr {$y_top + 0.76}]
        via1 $xu $y_net($upper)
        via1 $xu [expr {$y_top + 0.6}]
        rect metal2 [expr {$xu - 0.15}] [expr {$y_top + 0.3}] [expr {$xu + 0.15}] [expr {$plate_y + 0.5}]
        set xs [expr {$x + $step / 2}]
        rect metal1 [expr {$xs - 0.115}] [expr {$y_net(VSS) - 0.16}] [expr {$xs + 0.115}] [expr {$y_top + 0.16}]
        foreach y $shields { via1 $xs $y }
        use $lower $x
        use $upper $xu

        set x1 [expr {min($x, $xu) - 0.5}]
        set x2 [expr {max($x, $xu) + 0.5}]
        rect metal1 $x1 $plate_y $x2 [expr {$plate_y + $height}]
        rect metal2 $x1 $plate_y $x2 [expr {$plate_y + $height}]
    }
    incr slot
}

# ------------------------------------------------------------------------------
# Tracks and port labels
# ------------------------------------------------------------------------------

set span {}
foreach net [concat VSS $nets] { lappend span {*}$users($net) }
set span_x1 [expr {min($left, [tcl::mathfunc::min {*}$span]) - 0.4}]
set span_x2 [expr {[tcl::mathfunc::max {*}$span] + 0.4}]
# Every track spans the whole block. C3 and C4 tops then carry equal
# parasitics, which matters while they split their charge, and each strap
# crosses the same tracks of P as of N, so the crossings cancel between sides.
# Each P track lies one place below its N partner, so its wires are longer:
# the N top plate tracks run on past the block by the lengths below, set from
# the extraction, to give both sides the same load to VSS. 1.2 fF more on SUMP
# than on SUMN left up to -57 uV in the references of refnet_zero.
set trim {SUMN 6.72 t2n 2.73 t3n 3.72 t4n 3.89}
set trim_x2 [expr {$span_x2 + [tcl::mathfunc::max {*}[dict values $trim]] + 0.6}]
foreach y $shields {
    rect metal2 $span_x1 [expr {$y - 0.15}] $trim_x2 [expr {$y + 0.15}]
}
tag VSS metal2 [expr {$span_x1 + 0.2}] $y_net(VSS)

set track_x1 [expr {[tcl::mathfunc::min {*}$span] - 0.4}]
foreach net $nets {
    set x2 [expr {$span_x2 + ([dict exists $trim $net] ? [dict get $trim $net] : 0)}]
    rect metal2 $track_x1 [expr {$y_net($net) - 0.15}] $x2 [expr {$y_net($net) + 0.15}]
    if {[string is upper $net]} { tag $net metal2 [expr {$track_x1 + 0.2}] $y_net($net) }
}
# The PMOS gate lines span the block as well, so that every wire from the
# array crosses every one of them, P and N alike.
foreach line $lines {
    foreach end {GN GP} {
        if {$end eq "GN"} {
            set y $y_gn($line)
            set x1 [expr {[tcl::mathfunc::min {*}$gate_users(${line}_GN)] - 0.4}]
            set x2 [expr {[tcl::mathfunc::max {*}$gate_users(${line}_GN)] + 0.4}]
        } else {
            lassign [list $y_gp($line) $track_x1 $span_x2] y x1 x2
        }
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        tag ${line}_$end metal2 [expr {$x1 + 0.2}] $y
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
drc count total
gds write refnet_core.gds
quit -noprompt
