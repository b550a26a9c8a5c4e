# ------------------------------------------------------------------------------
# opamp_fd.tcl : draws the folded-cascode op-amp with its CMFB in Magic
# ------------------------------------------------------------------------------

snap internal
drc off
load opamp_fd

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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# Bounding box of one layer of a generated cell, or of the whole cell
proc extent {cell {layer ""}} {
    global extents
    if {[info exists extents($cell,$layer)]} { return $extents($cell,$layer) }
    load $cell
    select top cell
    set whole [box values]
    select clear
    if {$layer eq ""} {
        set found $whole
    } else {
        box {*}$whole
        select area $layer
        set found [select bbox]
        select clear
    }
    load opamp_fd
    set extents($cell,$layer) [lmap v $found {expr {$v / 200.0}}]
    return $extents($cell,$layer)
}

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

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# ------------------------------------------------------------------------------
# Devices from the schematic netlist
# ------------------------------------------------------------------------------
# Sizes and nets are read from xschem's netlist, so that the drawing follows
# the sizes of cells/opamp_fd_sch.py. A name written NAME/2 is one half of
# NAME, drawn as two parallel devices of half the width.

set netlist [open ../xschem/opamp_fd.spice]
set text [string map {"\n+" " "} [read $netlist]]
close $netlist

foreach line [split $text "\n"] {
    if {![string match X* $line]} continue
    set words [regexp -all -inline {\S+} $line]
    set name [string range [lindex $words 0] 1 end]
    foreach word $words {
        if {[regexp {^([WL])=(.*)$} $word -> key value]} { set size($key) $value }
    }
    if {[string match *cap_mim* [lindex $words 3]]} {
        set cap_of($name) [list [lindex $words 1] [lindex $words 2] $size(W)]
    } else {
        lassign [lrange $words 1 5] d g s b model
        set mos_of($name) [list $model $size(W) $size(L) $d $g $s $b]
    }
}

# One generated cell for each model and size, gate contacted below
proc mos_cell {model w l} {
    global made
    set key "$model $w $l"
    if {![info exists made($key)]} {
        set made($key) [device $model w $w l $l guard 0 topc 0 botc 1]
    }
    return $made($key)
}

# ------------------------------------------------------------------------------
# Rows, bottom to top
# ------------------------------------------------------------------------------
# Matched sets run P N N P along their row, so that P and N share a centroid
# exactly for even counts and to within a ninth of a pitch for the nine fold
# sinks.

# Units of one set, in order of their number
proc members {prefix} {
    global mos_of
    set found [lsearch -all -inline -regexp [array names mos_of] "^${prefix}\\d+\$"]
    return [lsort -dictionary $found]
}

proc abba {p n} {
    set count [llength [members $p]]
    set row {}
    for {set k 1} {$k <= $count} {incr k 2} {
        lappend row $p$k
        if {$k + 1 <= $count} {
            lappend row $n$k $n[expr {$k + 1}] $p[expr {$k + 1}]
        } else {
            lappend row $n$k
        }
    }
    return $row
}

# Tail units split on both sides of the loads
set tail_units [members MPT]
set half [expr {[llength $tail_units] / 2}]

set rows [list \
    [list n VSS [concat MB1 MRS1 [abba MSP MSN] MRS2 MB2]] \
    [list n VSS {MSU MBC MNBC MCC MNC1 MNC2 MKP MKN MRZ}] \
    [list p tail {M1P/2 M1N/2 M1N/2 M1P/2}] \
    [list p VDD [concat MPB [lrange $tail_units 0 $half-1] [abba MTP MTN] [lrange $tail_units $half end] MPC MPN1 MPN2 MRP]] \
    [list p VDD [concat MRD [abba M2P M2N]]] \
    [list n VSS [concat MNB MZP [abba MLP MLN] MZN MC]] \
    [list p VDD {MD1AP MD1BP MD1CP MD1DP MD1EP
                 MRAPP MSAPP MRBPP MSBPP MRCPP MSCPP MRTP MG1P MG2P MSTP MSCNP MRCNP MSBNP MRBNP MSANP MRANP
                 MD2EP MD2DP MD2CP MD2BP MD2AP}] \
    [list n VSS {MD1AN MD1BN MD1CN MD1DN MD1EN
                 MRAPN MSAPN MRBPN MSBPN MRCPN MSCPN MRTN MG1N MG2N MSTN MSCNN MRCNN MSBNN MRBNN MSANN MRANN
                 MD2EN MD2DN MD2CN MD2BN MD2AN}] \
]

# Every device of the netlist is drawn exactly once
set listed [lsort [concat {*}[lmap row $rows {lmap e [lindex $row 2] {lindex [split $e /] 0}}]]]
set expected [lsort [concat [array names mos_of] [array names mos_of M1?]]]
if {$listed ne $expected} { error "rows differ from the netlist: $listed" }

# Capacitors in two rows, each P side mirrored about the centre by the N side
set cap_rows {
    {CAP1 CAP2 CAP3 CBP1 CBP2 CCP1 CCN1 CBN2 CBN1 CAN3 CAN2 CAN1}
    {CD1 CCP CSP CSN CCN CD2}
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Each row is a band: its gate tracks, the devices, a body tap, then its
# source and drain tracks, all on met2. A net on more than one track gets a
# met3 column, with a via2 on each of its tracks.

set track     1.0
set gap       0.7
set band_gap  3.0
set left      2.0

# Nets whose straps must stay short take the side tracks next to the row:
# the CMFB plates, whose few femtofarads to VSS shift the output common mode,
# then the fold and first-stage nodes
set nearest {cst vcs fp fn xp xn}

set blocked {}
set y 0.0
set band 0
foreach row $rows {
    lassign $row kind body names

    # Devices and their nets
    set places {}
    set x $left
    set gate_nets {}
    set side_nets [list $body]
    set top 0.0
    set bottom 0.0
    foreach entry $names {
        set name [lindex [split $entry /] 0]
        lassign $mos_of($name) model w l d g s b
        if {[string match */2 $entry]} { set w [expr {$w / 2.0}] }
        set cell [mos_cell $model $w $l]
        lassign [extent $cell] cx1 cy1 cx2 cy2
        lassign [extent $cell [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]] dx1 dy1 dx2 dy2
        lassign [extent $cell polycont] px1 py1 px2 py2
        set middle [expr {($dy1 + $dy2) / 2}]
        set xc [expr {$x - $cx1}]
        lappend places [list $cell $xc $middle [expr {$dx1 + 0.085}] [expr {$dx2 - 0.085}] [expr {($py1 + $py2) / 2}] $d $g $s]
        set bottom [expr {min($bottom, $cy1 - $middle)}]
        set top [expr {max($top, $cy2 - $middle)}]
        if {[lsearch $gate_nets $g] < 0} { lappend gate_nets $g }
        foreach net [list $s $d] { if {[lsearch $side_nets $net] < 0} { lappend side_nets $net } }
        set x [expr {$xc + $cx2 + $gap}]
    }
    set right [expr {$x - $gap}]

    # Gate tracks, then the row, tap and side tracks
    foreach net $gate_nets {
        set y [expr {$y + $track}]
        lappend tracks($net) [list $band g $y]
        set gate_y($band,$net) $y
    }
    set y_row [expr {$y + $track - $bottom}]
    set y_tap [expr {$y_row + $top + 0.8}]
    set y [expr {$y_tap + 0.5}]
    set near [lmap net $nearest { expr {[lsearch $side_nets $net] >= 0 ? $net : [continue]} }]
    foreach net [concat $near [lmap net $side_nets { expr {$net in $near ? [continue] : $net} }]] {
        set y [expr {$y + $track}]
        lappend tracks($net) [list $band s $y]
        set track_y($band,$net) $y
    }

    # Devices, straps up to the side tracks and down to the gate tracks
    foreach item $places {
        lassign $item cell xc middle sx1 sx2 pad d g s
        place $cell $xc [expr {$y_row - $middle}]
        foreach net [list $s $d] xs [list [expr {$xc + $sx1}] [expr {$xc + $sx2}]] {
            rect metal1 [expr {$xs - 0.115}] $y_row [expr {$xs + 0.115}] [expr {$track_y($band,$net) + 0.16}]
            via1 $xs $track_y($band,$net)
            lappend users($band,s,$net) $xs
        }
        set yp [expr {$y_row - $middle + $pad}]
        rect metal1 [expr {$xc - 0.13}] [expr {$gate_y($band,$g) - 0.16}] [expr {$xc + 0.13}] $yp
        via1 $xc $gate_y($band,$g)
        lappend users($band,g,$g) $xc
    }

    # Body tap along the row, tied at both ends to the body track
    set t1 [expr {$left - 1.2}]
    set t2 [expr {$right + 1.2}]
    if {$kind eq "n"} {
        rect psd $t1 [expr {$y_tap - 0.35}] $t2 [expr {$y_tap + 0.35}]
        set contact psc
    } else {
        rect nsd $t1 [expr {$y_tap - 0.35}] $t2 [expr {$y_tap + 0.35}]
        rect nwell [expr {$t1 - 0.5}] [expr {$y_row + $bottom}] [expr {$t2 + 0.5}] [expr {$y_tap + 0.85}]
        set contact nsc
    }
    rect locali $t1 [expr {$y_tap - 0.3}] $t2 [expr {$y_tap + 0.3}]
    for {set xt [expr {$t1 + 0.3}]} {$xt < $t2 - 0.2} {set xt [expr {$xt + 1.0}]} {
        square $contact $xt $y_tap 0.17
    }
    foreach xt [list [expr {$t1 + 0.3}] [expr {$t2 - 0.3}]] {
        square mcon $xt $y_tap 0.17
        rect metal1 [expr {$xt - 0.15}] [expr {$y_tap - 0.2}] [expr {$xt + 0.15}] [expr {$track_y($band,$body) + 0.16}]
        via1 $xt $track_y($band,$body)
        lappend users($band,s,$body) $xt
    }

    set y [expr {$y + $band_gap}]
    incr band
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each row is a band like the device rows. Each plate leaves on met3 straight
# down to its track below the row: the bottom from the plate's lower edge,
# the top through met4 and a via3 left of the plate, clear of the MIM keep-out.

set caps [concat {*}$cap_rows]
if {[lsort $caps] ne [lsort [array names cap_of]]} { error "capacitors differ from the netlist" }

# The target units' common top, cst, is not taken down unit by unit: a met4
# line above the row joins the tops, and one met3 column drops from it in the
# gap at the row's centre. With a met2 track and a column beside the row, cst
# carried 23 fF to VSS, against 105 fF of target units, and that charge moved
# the reference op-amp's output common mode down by about 75 mV.
set bus_net cst

foreach names $cap_rows {
    set cap_nets {}
    foreach name $names {
        lassign $cap_of($name) top bottom side
        foreach net [list $top $bottom] {
            if {$net ne $bus_net && [lsearch $cap_nets $net] < 0} { lappend cap_nets $net }
        }
    }
    set y_first [expr {$y + $track}]
    foreach net $cap_nets {
        set y [expr {$y + $track}]
        lappend tracks($net) [list $band s $y]
        set track_y($band,$net) $y
    }
    set y_plates [expr {$y + 3.0}]
    set y_high $y_plates

    # Units that need no top plate wire beside them sit closer, except about
    # the centre gap, which holds the column of the common top
    set spacing [expr {[llength [lsearch -all -not -exact [lmap n $names {lindex $cap_of($n) 0}] $bus_net]] ? 3.5 : 1.5}]
    set x [expr {$left + 2.0}]
    set risers {}
    set edges {}
    foreach name $names {
        lassign $cap_of($name) top bottom side
        set cell [device sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        lassign [extent $cell metal3] mx1 my1 mx2 my2
        lassign [extent $cell mimcapcontact] kx1 ky1 kx2 ky2
        set xc [expr {$x - $mx1}]
        set yc [expr {$y_plates - $my1}]
        place $cell $xc $yc
        set y_high [expr {max($y_high, $yc + $my2)}]
        lappend edges [expr {$xc + $mx1}] [expr {$xc + $mx2}]

        set xb [expr {$xc + $mx2 - 0.5}]
        rect metal3 [expr {$xb - 0.2}] [expr {$track_y($band,$bottom) - 0.2}] [expr {$xb + 0.2}] [expr {$yc + $my1 + 0.3}]
        square via2 $xb $track_y($band,$bottom) 0.28
        lappend users($band,s,$bottom) $xb

        set ym [expr {$yc + ($ky1 + $ky2) / 2}]
        if {$top eq $bus_net} {
            lappend risers [list [expr {$xc + $kx1 + 0.3}] $ym]
        } else {
            set xt [expr {$xc + $mx1 - 1.8}]
            rect metal4 [expr {$xt - 0.3}] [expr {$ym - 0.3}] [expr {$xc + $kx1 + 0.3}] [expr {$ym + 0.3}]
            square via3 $xt $ym 0.32
            rect metal3 [expr {$xt - 0.2}] [expr {$track_y($band,$top) - 0.2}] [expr {$xt + 0.2}] [expr {$ym + 0.2}]
            square via2 $xt $track_y($band,$top) 0.28
            lappend users($band,s,$top) $xt
        }

        set x [expr {$xc + $mx2 + ([llength $edges] == [llength $names] ? 3.5 : $spacing)}]
    }

    if {[llength $risers]} {
        set y_bus [expr {$y_high + 1.5}]
        foreach riser $risers {
            lassign $riser xr ym
            rect metal4 [expr {$xr - 0.3}] $ym [expr {$xr + 0.3}] [expr {$y_bus + 0.3}]
        }
        set xs [lmap r $risers {lindex $r 0}]
        set middle [expr {[llength $edges] / 2}]
        set bus_x [expr {([lindex $edges [expr {$middle - 1}]] + [lindex $edges $middle]) / 2}]
        rect metal4 [expr {min($bus_x, [tcl::mathfunc::min {*}$xs]) - 0.3}] [expr {$y_bus - 0.3}] \
            [expr {max($bus_x, [tcl::mathfunc::max {*}$xs]) + 0.3}] [expr {$y_bus + 0.3}]
        square via3 $bus_x $y_bus 0.32
        set y_high [expr {$y_bus + 0.5}]
    }

    lappend blocked [list 0 $x [expr {$y_first - 0.6}] [expr {$y_high + 0.5}]]
    set y [expr {$y_high + $band_gap}]
    incr band
}

# ------------------------------------------------------------------------------
# Tracks, columns and port labels
# ------------------------------------------------------------------------------

# A net on more than one track gets one met3 column at the mean of its users,
# moved to the nearest place that clears the other columns and the capacitor
# rows, so that its tracks stay short.
proc column_free {x y1 y2} {
    global columns blocked
    foreach c $columns {
        lassign $c xc c1 c2
        if {abs($x - $xc) < 1.0 && $y1 < $c2 + 0.5 && $y2 > $c1 - 0.5} { return 0 }
    }
    foreach b $blocked {
        lassign $b bx1 bx2 by1 by2
        if {$x > $bx1 - 0.5 && $x < $bx2 + 0.5 && $y1 < $by2 && $y2 > $by1} { return 0 }
    }
    return 1
}

set columns {}
set ports {VDD VSS INP INN OUTP OUTN IBIAS VCMA VCMB VCMC PH1 PH2}
foreach net [lsort [array names tracks]] {
    set joined [expr {[llength $tracks($net)] > 1}]
    if {$joined} {
        set ys [lmap t $tracks($net) {lindex $t 2}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set all {}
        foreach t $tracks($net) {
            lassign $t k where yt
            lappend all {*}$users($k,$where,$net)
        }
        set want [expr {round(2.0 * [::tcl::mathop::+ {*}$all] / [llength $all]) / 2.0}]
        for {set step 0} {$step < 400} {incr step} {
            set xcol [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
            if {[column_free $xcol $y1 $y2]} break
        }
        if {$step == 400} { error "no place for the column of $net" }
        if {$net eq $bus_net} {
            set xcol $bus_x
            set y2 [expr {$y_bus + 0.2}]
        }
        lappend columns [list $xcol $y1 $y2]
        rect metal3 [expr {$xcol - 0.2}] $y1 [expr {$xcol + 0.2}] $y2
    }
    set first 1
    foreach t $tracks($net) {
        lassign $t k where yt
        set xs $users($k,$where,$net)
        if {$joined} {
            lappend xs $xcol
            square via2 $xcol $yt 0.28
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        rect metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        if {$first && [lsearch $ports $net] >= 0} { tag $net metal2 [expr {$x1 + 0.2}] $yt }
        set first 0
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
gds write opamp_fd.gds
quit -noprompt
