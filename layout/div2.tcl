# =============================================================================
# div2.tcl                 CML divide-by-2 layout, drawn in Magic
# =============================================================================

# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/div2.tcl
# It writes build/layout/div2.mag and build/layout/div2.gds. Coordinates are in um.

crashbackups stop
drc off
snap internal
set out build/layout
file mkdir $out
cd $out
file delete -force div2.mag div2.gds
load div2 -silent

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# One square via with a pad of each metal around it. The pads leave 0.05 on every side, which covers the
# end-of-line enclosures of every via up to via4.
proc via {x y from to} {
    set vias {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set first [lsearch $vias $from]
    set last  [lsearch $vias $to]
    for {set i $first} {$i <= $last} {incr i 2} {
        set pad [expr {[lindex $vias $i] in {m4 m5} ? 0.2 : 0.15}]
        rect [lindex $vias $i] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set i [expr {$first + 1}]} {$i < $last} {incr i 2} {
        rect [lindex $vias $i] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $width / 2}] [expr {$y - $width / 2}] [expr {$x2 + $width / 2}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $width / 2}] [expr {$y1 - $width / 2}] [expr {$x + $width / 2}] [expr {$y2 + $width / 2}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Inner nets are named as in the schematic, so that the extracted netlist can be probed by the same names.
proc tag {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# -----------------------------------------------------------------------------
# Routing book-keeping
# -----------------------------------------------------------------------------

# A track is a Metal2 stub of one net at one height. Each net has Metal3 spines; every track is stretched to
# the nearest spine of its net and dropped onto it, and every spine runs over all the tracks and bridges that
# reach it.
set tracks  {}
set spines  [dict create]
set reaches [dict create]

proc track {net y x1 x2} {
    global tracks
    lappend tracks [list $net $y $x1 $x2]
}

proc spine {net x} {
    global spines
    dict lappend spines $net [format %.3f $x]
}

proc nearest_spine {net x} {
    global spines
    set best {}
    foreach candidate [dict get $spines $net] {
        if {$best eq {} || abs($candidate - $x) < abs($best - $x)} { set best $candidate }
    }
    return $best
}

proc reach {net x y} {
    global reaches
    dict lappend reaches "$net [format %.3f $x]" $y
}

# A Metal4 bridge joins the spines of one net that lie between x1 and x2.
proc bridge {net y x1 x2} {
    global spines
    hwire m4 $y $x1 $x2 0.4
    foreach x [dict get $spines $net] {
        if {$x >= min($x1, $x2) - 0.01 && $x <= max($x1, $x2) + 0.01} {
            via $x $y m3 m4
            reach $net $x $y
        }
    }
}

proc connect {} {
    global tracks reaches
    foreach entry $tracks {
        lassign $entry net y x1 x2
        set x [nearest_spine $net [expr {($x1 + $x2) / 2}]]
        hwire m2 $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]
        via $x $y m2 m3
        reach $net $x $y
    }
    dict for {key heights} $reaches {
        lassign $key net x
        vwire m3 $x [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]
    }
}

# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------

# One nmos diffusion of len(gates) fingers, each finger W wide and L long. Drain and source strips are listed
# left to right and rise in Metal1 to their tracks above; gates drop through poly contacts to theirs below.
# The tracks are given as lists of nets, nearest first.
proc mosrow {x0 y0 width length gates strips above below} {
    set pitch [expr {$length + 0.38}]
    set count [llength $gates]
    set right [expr {$x0 + 0.68 + $count * $length + ($count - 1) * 0.38}]
    rect ndiff $x0 $y0 $right [expr {$y0 + $width}]

    # drain and source strips
    set index 0
    foreach net $strips {
        set x [expr {$x0 + 0.15 + $index * $pitch}]
        set y [expr {$y0 + $width + 0.5 + 0.6 * [lsearch $above $net]}]
        rect ndc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $width - 0.07}]
        rect m1 [expr {$x - 0.12}] [expr {$y0 + 0.02}] [expr {$x + 0.12}] [expr {$y + 0.15}]
        via $x $y m1 m2
        track $net $y [expr {$x - 0.15}] [expr {$x + 0.15}]
        incr index
    }

    # gates, with a contact head below the diffusion
    set index 0
    set head [expr {$y0 - 0.32}]
    foreach net $gates {
        set x1 [expr {$x0 + 0.34 + $index * $pitch}]
        set x2 [expr {$x1 + $length}]
        set xc [expr {($x1 + $x2) / 2}]
        set y [expr {$y0 - 0.9 - 0.6 * [lsearch $below $net]}]
        rect poly $x1 [expr {$head - 0.15}] $x2 [expr {$y0 + $width + 0.18}]
        rect poly [expr {min($x1, $xc - 0.15)}] [expr {$head - 0.15}] [expr {max($x2, $xc + 0.15)}] [expr {$head + 0.15}]
        rect pc [expr {$xc - 0.08}] [expr {$head - 0.08}] [expr {$xc + 0.08}] [expr {$head + 0.08}]
        rect m1 [expr {$xc - 0.12}] [expr {$y - 0.15}] [expr {$xc + 0.12}] [expr {$head + 0.13}]
        via $xc $y m1 m2
        track $net $y [expr {$xc - 0.15}] [expr {$xc + 0.15}]
        incr index
    }
}

# Substrate tie: a p+ strip with one column of contacts under Metal1.
proc tap {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {($x1 + $x2) / 2 - 0.08}] [expr {$y1 + 0.07}] [expr {($x1 + $x2) / 2 + 0.08}] [expr {$y2 - 0.07}]
    rect m1 [expr {($x1 + $x2) / 2 - 0.12}] [expr {$y1 + 0.02}] [expr {($x1 + $x2) / 2 + 0.12}] [expr {$y2 - 0.02}]
}

# -----------------------------------------------------------------------------
# Kit devices
# -----------------------------------------------------------------------------

# The generators draw about the cell's origin, but gencell drops the cell by its corner, so it is moved to
# centre on (x, y).
proc place {generator name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [um [expr {$x - ($x1 + $x2) / 2}]]
    move n [um [expr {$y - ($y1 + $y2) / 2}]]
    select clear
}

# rppd of width w and length l, standing upright with its centre at (x, y); bar 0 keeps the contact rows
# that the kit's deck accepts. Returns the heights of the top and bottom contacts.
proc resistor {name x y width length} {
    place rppd $name $x $y w $width l $length bar 0 guard 0 vias 0
    set half [expr {$length / 2 + 0.28}]
    return [list [expr {$y + $half}] [expr {$y - $half}]]
}

# cap_cmim of side s centred on (x, y). The top plate leaves through a TopMetal1 tab to the right, onto a
# Metal5 island and down to Metal4; the bottom plate leaves through a Metal5 tab to the left, down to Metal4.
# Returns the Metal4 points of the top and bottom plates.
proc capacitor {name x y side} {
    place cap_cmim $name $x $y w $side l $side
    set edge [expr {$side / 2}]
    rect m6 [expr {$x + $edge - 1.0}] [expr {$y - 0.82}] [expr {$x + $edge + 2.84}] [expr {$y + 0.82}]
    rect m5 [expr {$x + $edge + 1.2}] [expr {$y - 0.82}] [expr {$x + $edge + 2.84}] [expr {$y + 0.82}]
    set top [expr {$x + $edge + 2.02}]
    rect via5 [expr {$top - 0.31}] [expr {$y - 0.31}] [expr {$top + 0.31}] [expr {$y + 0.31}]
    via $top $y m4 m5
    set bottom [expr {$x - $edge - 1.1}]
    rect m5 [expr {$bottom - 0.3}] [expr {$y - 0.3}] [expr {$x - $edge}] [expr {$y + 0.3}]
    via $bottom $y m4 m5
    return [list $top $y $bottom $y]
}

# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------

# The data and latch pairs are interdigitated ABBA over sixteen fingers with a shared source, so each half
# of a pair has its centroid at the row's centre. Master and slave are the same drawing, side by side.
# Nets: A and B drains, data gates, clock gates and the three inner nodes.
set column_width 13.0

proc latch {x0 drain_a drain_b data_a data_b clock_a clock_b track hold tail} {
    global column_width
    set xc [expr {$x0 + $column_width / 2}]

    # spines, left to right; the supply rail joins both columns, so only the master has a vdd spine
    set index 0
    foreach net [list $drain_a vss $data_a $clock_a $track $tail ib_cml $hold $clock_b vdd $data_b $drain_b] {
        if {$net ne "vdd" || $x0 == 0} { spine $net [expr {$xc - 3.3 + 0.6 * $index}] }
        incr index
    }

    # tail: 48/0.5 as twelve 4 um fingers
    set gates   [lrepeat 12 ib_cml]
    set strips  {}
    for {set i 0} {$i <= 12} {incr i} { lappend strips [expr {$i % 2 ? $tail : "vss"}] }
    mosrow [expr {$xc - 5.43}] 2.0 4.0 0.5 $gates $strips [list $tail vss] [list ib_cml]

    # clock pair, ABBA
    mosrow [expr {$xc - 1.17}] 9.3 2.0 0.13 [list $clock_a $clock_b $clock_b $clock_a] \
        [list $track $tail $hold $tail $track] [list $track $hold $tail] [list $clock_a $clock_b]

    # latch and data pairs, ABBA ABBA ABBA ABBA
    set pattern {0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0}
    foreach {y source gate_a gate_b} [list 15.1 $hold $drain_b $drain_a 20.9 $track $data_a $data_b] {
        set gates {}
        foreach side $pattern { lappend gates [expr {$side ? $gate_b : $gate_a}] }
        set strips {}
        for {set i 0} {$i <= 16} {incr i} {
            lappend strips [expr {$i % 2 ? $source : ($i % 4 ? $drain_b : $drain_a)}]
        }
        mosrow [expr {$xc - 4.23}] $y 2.0 0.13 $gates $strips [list $drain_a $drain_b $source] [list $gate_a $gate_b]
    }

    # loads: 0.89 kohm rppd, the A drain's on the left
    foreach {x net} [list [expr {$xc - 1.6}] $drain_a [expr {$xc + 1.6}] $drain_b] {
        lassign [resistor "r_$net" $x 28.8 2.0 6.6] top bottom
        via $x $bottom m1 m2
        track $net $bottom [expr {$x - 0.15}] [expr {$x + 0.15}]
        via $x $top m1 m2
    }

    # substrate ties at both sides, joined by the tail row's vss track
    foreach x [list $x0 [expr {$x0 + $column_width - 0.5}]] {
        tap $x 0.5 [expr {$x + 0.5}] 25.0
        via [expr {$x + 0.25}] 7.1 m1 m2
    }
    track vss 7.1 [expr {$x0 + 0.25}] [expr {$x0 + $column_width - 0.25}]
}

latch  0.0 mn   mp   outn outp ckp ckn master_track master_hold master_tail
latch 14.0 outn outp mp   mn   ckn ckp slave_track  slave_hold  slave_tail

# supply rail over the loads
track vdd 32.38 -1.0 28.0

# master to slave
bridge mp     21.0  9.8 18.4
bridge mn     21.7  3.2 23.2
bridge outp   22.4  9.2 23.8
bridge outn   23.1  4.4 17.2
bridge vss     3.8  3.8 17.8
bridge ib_cml  4.5  6.8 20.8
bridge ckp     5.2  5.0 22.0
bridge ckn     5.9  8.0 19.0

# -----------------------------------------------------------------------------
# Clock bias
# -----------------------------------------------------------------------------

# Eight 4.9 kohm rppd units in a row: RBP, the vcm divider RDIV1 to RDIV6 folded top and bottom, RBN.
set names {rbp rdiv1 rdiv2 rdiv3 rdiv4 rdiv5 rdiv6 rbn}
foreach name $names {
    set x [expr {8.25 + 1.5 * [lsearch $names $name]}]
    lassign [resistor $name $x -6.5 0.5 9.4] top bottom
    set at($name) $x
}

# folds of the divider
foreach {first second y} [list rdiv2 rdiv3 $top rdiv4 rdiv5 $top rbp rdiv2 $bottom rdiv3 rdiv4 $bottom rdiv5 rdiv6 $bottom] {
    hwire m1 $y $at($first) $at($second)
}

# ends that leave the row rise in Metal1 to tracks of their own height
foreach {name net y} {rbp ckp -0.9 rdiv1 vdd -0.3 rdiv6 vss -0.9 rbn ckn -0.3} {
    vwire m1 $at($name) $top $y 0.24
    via $at($name) $y m1 m2
    track $net $y [expr {$at($name) - 0.15}] [expr {$at($name) + 0.15}]
}

# vcm along the bottom contacts
via $at(rdiv2) $bottom m1 m2
via $at(rbn) $bottom m1 m2
track vcm $bottom $at(rdiv2) $at(rbn)

# mirror reference: 4/0.5 diode, two fingers, with its own tie
mosrow 21.0 -6.0 2.0 0.5 {ib_cml ib_cml} {vss ib_cml vss} {ib_cml vss} {ib_cml}
tap 23.56 -6.0 24.06 -4.0
vwire m1 23.81 -4.0 -2.9 0.24
via 23.81 -2.9 m1 m2
track vss -2.9 23.66 23.96

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# Each top-plate tab lands on the spine of its net.
lassign [capacitor ccp  -0.52 -20.0 7.0] top_x top_y inp_x inp_y
lassign [capacitor ccn  13.48 -20.0 7.0] ckn_x ckn_y inn_x inn_y
lassign [capacitor cvcm 27.0  -22.0 10.0] vcm_x vcm_y vcm_bottom_x vcm_bottom_y
lassign [capacitor cdmn -0.52  36.0 3.4] mn_x mn_y mn_bottom_x mn_bottom_y
lassign [capacitor cdmp  6.08  42.0 3.4] mp_x mp_y mp_bottom_x mp_bottom_y

spine vcm $vcm_x
foreach {net x y} [list ckp $top_x $top_y ckn $ckn_x $ckn_y vcm $vcm_x $vcm_y mn $mn_x $mn_y mp $mp_x $mp_y] {
    via $x $y m3 m4
    reach $net $x $y
}

# bottom plates to vss
hwire m4 $vcm_bottom_y 17.8 $vcm_bottom_x 0.4
via 17.8 $vcm_bottom_y m3 m4
reach vss 17.8 $vcm_bottom_y
hwire m4 $mp_bottom_y $mp_bottom_x 3.8 0.4
via 3.8 $mp_bottom_y m3 m4
reach vss 3.8 $mp_bottom_y
vwire m4 $mn_bottom_x $mn_bottom_y 33.5 0.4
hwire m4 33.5 $mn_bottom_x 3.8 0.4
via 3.8 33.5 m3 m4
reach vss 3.8 33.5

connect

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin vdd    m2 13.5 32.38
pin vss    m3 3.8 10.0
pin inp    m4 $inp_x $inp_y
pin inn    m4 $inn_x $inn_y
pin outp   m3 23.8 23.0
pin outn   m3 17.2 23.0
pin ib_cml m3 6.8 2.5

foreach {net x y} {mn 3.2 19.0 mp 9.8 19.0 ckp 5.0 6.5 ckn 8.0 6.5 master_track 5.6 12.4 master_tail 6.2 12.4
                   master_hold 7.4 12.4 slave_track 19.6 12.4 slave_tail 20.2 12.4 slave_hold 21.4 12.4} {
    tag $net m3 $x $y
}
tag vcm   m2 25.0 $bottom
tag vdiv1 m1 12.0 $top
tag vdiv2 m1 13.5 $bottom
tag vdiv3 m1 15.0 $top
tag vdiv4 m1 16.5 $bottom

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
save div2
gds write div2

quit -noprompt
