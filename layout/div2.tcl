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

# A Metal4 bridge joins every spine of one net.
proc bridge {net y} {
    global spines
    set xs [dict get $spines $net]
    hwire m4 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
    foreach x $xs {
        via $x $y m3 m4
        reach $net $x $y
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

# Poly of one finger, from a contact head below the diffusion to its end above. Returns the head's centre.
proc finger {x1 y0 width length} {
    set x2   [expr {$x1 + $length}]
    set xc   [expr {($x1 + $x2) / 2}]
    set head [expr {$y0 - 0.32}]
    rect poly $x1 [expr {$head - 0.15}] $x2 [expr {$y0 + $width + 0.18}]
    rect poly [expr {min($x1, $xc - 0.15)}] [expr {$head - 0.15}] [expr {max($x2, $xc + 0.15)}] [expr {$head + 0.15}]
    rect pc [expr {$xc - 0.08}] [expr {$head - 0.08}] [expr {$xc + 0.08}] [expr {$head + 0.08}]
    return [list $xc $head]
}

# One nmos diffusion centred on xc, with len(gates) fingers W wide and L long and an off dummy finger at each
# end. Drain and source strips are listed left to right and rise in Metal1 to their tracks above; gates drop
# through poly contacts to theirs below. The tracks are given as lists of nets, nearest first.
#
# The end strips should be the row's shared node, which then is the dummies' drain. Each dummy's gate and outer
# strip run in Metal1 to the substrate tie on its own side, whose Metal1 lies at the x given in ties, so the
# dummy is an off device from that node to vss. The schematic holds the dummies as devices, which LVS matches
# like any other.
proc mosrow {xc y0 width length gates strips above below ties} {
    set pitch [expr {$length + 0.38}]
    set count [expr {[llength $gates] + 2}]
    set span  [expr {0.68 + $count * $length + ($count - 1) * 0.38}]
    set x0    [expr {$xc - $span / 2}]
    rect ndiff $x0 $y0 [expr {$x0 + $span}] [expr {$y0 + $width}]

    # drain and source strips
    set index 1
    foreach net $strips {
        set x [expr {$x0 + 0.15 + $index * $pitch}]
        set y [expr {$y0 + $width + 0.5 + 0.6 * [lsearch $above $net]}]
        rect ndc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $width - 0.07}]
        rect m1 [expr {$x - 0.12}] [expr {$y0 + 0.02}] [expr {$x + 0.12}] [expr {$y + 0.15}]
        via $x $y m1 m2
        track $net $y [expr {$x - 0.15}] [expr {$x + 0.15}]
        incr index
    }

    # gates
    set index 1
    foreach net $gates {
        lassign [finger [expr {$x0 + 0.34 + $index * $pitch}] $y0 $width $length] x head
        set y [expr {$y0 - 0.9 - 0.6 * [lsearch $below $net]}]
        rect m1 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$head + 0.13}]
        via $x $y m1 m2
        track $net $y [expr {$x - 0.15}] [expr {$x + 0.15}]
        incr index
    }

    # dummies, left and right
    foreach index [list 0 [expr {$count - 1}]] outer [list 0 $count] tie $ties {
        lassign [finger [expr {$x0 + 0.34 + $index * $pitch}] $y0 $width $length] x head
        rect m1 [expr {min($tie, $x - 0.13)}] [expr {$head - 0.13}] [expr {max($tie, $x + 0.13)}] [expr {$head + 0.13}]
        set x [expr {$x0 + 0.15 + $outer * $pitch}]
        set middle [expr {$y0 + $width / 2}]
        rect ndc [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $width - 0.07}]
        rect m1 [expr {$x - 0.12}] [expr {$y0 + 0.02}] [expr {$x + 0.12}] [expr {$y0 + $width - 0.02}]
        rect m1 [expr {min($tie, $x - 0.12)}] [expr {$middle - 0.15}] [expr {max($tie, $x + 0.12)}] [expr {$middle + 0.15}]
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

# cap_cmim of side s whose top plate lands on Metal4 at (top, y). The top plate leaves through a TopMetal1 tab
# to the right, onto a Metal5 island and down to Metal4; the bottom plate leaves through a Metal5 tab to the
# left, down to Metal4. Returns the Metal4 point of the bottom plate.
proc capacitor {name top y side} {
    set edge [expr {$side / 2}]
    set x [expr {$top - $edge - 2.02}]
    place cap_cmim $name $x $y w $side l $side
    rect m6 [expr {$x + $edge - 1.0}] [expr {$y - 0.82}] [expr {$x + $edge + 2.84}] [expr {$y + 0.82}]
    rect m5 [expr {$x + $edge + 1.2}] [expr {$y - 0.82}] [expr {$x + $edge + 2.84}] [expr {$y + 0.82}]
    rect via5 [expr {$top - 0.31}] [expr {$y - 0.31}] [expr {$top + 0.31}] [expr {$y + 0.31}]
    via $top $y m4 m5
    set bottom [expr {$x - $edge - 1.1}]
    rect m5 [expr {$bottom - 0.3}] [expr {$y - 0.3}] [expr {$x - $edge}] [expr {$y + 0.3}]
    via $bottom $y m4 m5
    return [list $bottom $y]
}

# -----------------------------------------------------------------------------
# Latch
# -----------------------------------------------------------------------------

# The data and latch pairs are interdigitated in pairs of fingers, ABBA ABBA, with the shared source on every
# other strip and at both ends, so each half of a pair has its centroid at the row's centre and its drain on
# four inner strips. Master and slave are the same drawing, side by side.
# Nets: A and B drains, data gates, clock gates and the three inner nodes.
# A column holds the tail row with its dummies, 12.6 um long, between its two ties.
set column_width 15.0
set master [expr {$column_width / 2}]
set slave  [expr {$column_width * 1.5 + 1.0}]

proc latch {xc drain_a drain_b data_a data_b clock_a clock_b track hold tail} {
    global column_width master
    set x0   [expr {$xc - $column_width / 2}]
    set ties [list [expr {$x0 + 0.25}] [expr {$x0 + $column_width - 0.25}]]

    # spines, left to right; the supply rail joins both columns, so only the master has a vdd spine
    set index 0
    foreach net [list $drain_a vss $data_a $clock_a $track $tail ib_cml $hold $clock_b vdd $data_b $drain_b] {
        if {$net ne "vdd" || $xc == $master} { spine $net [expr {$xc - 3.3 + 0.6 * $index}] }
        incr index
    }

    # tail: 48/0.5 as twelve 4 um fingers
    set gates  [lrepeat 12 ib_cml]
    set strips {}
    for {set i 0} {$i <= 12} {incr i} { lappend strips [expr {$i % 2 ? $tail : "vss"}] }
    mosrow $xc 2.0 4.0 0.5 $gates $strips [list $tail vss] [list ib_cml] $ties

    # clock pair, AABB with the tail at both ends, so that track and hold have one inner strip each; four
    # fingers leave no common centroid in that order
    mosrow $xc 9.3 2.0 0.13 [list $clock_a $clock_a $clock_b $clock_b] \
        [list $tail $track $tail $hold $tail] [list $track $hold $tail] [list $clock_a $clock_b] $ties

    # latch and data pairs
    set pattern {0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0}
    foreach {y source gate_a gate_b} [list 15.1 $hold $drain_b $drain_a 20.9 $track $data_a $data_b] {
        set gates {}
        foreach side $pattern { lappend gates [expr {$side ? $gate_b : $gate_a}] }
        set strips {}
        for {set i 0} {$i <= 16} {incr i} {
            lappend strips [expr {$i % 2 == 0 ? $source : ([lindex $pattern $i] ? $drain_b : $drain_a)}]
        }
        mosrow $xc $y 2.0 0.13 $gates $strips [list $drain_a $drain_b $source] [list $gate_a $gate_b] $ties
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

latch $master mn   mp   outn outp ckp ckn master_track master_hold master_tail
latch $slave  outn outp mp   mn   ckn ckp slave_track  slave_hold  slave_tail

# supply rail over the loads
track vdd 32.38 -1.0 [expr {2 * $column_width + 2.0}]

# master to slave
foreach {net y} {mp 21.0 mn 21.7 outp 22.4 outn 23.1 vss 3.8 ib_cml 4.5 ckp 5.2 ckn 5.9} {
    bridge $net $y
}

# -----------------------------------------------------------------------------
# Clock bias
# -----------------------------------------------------------------------------

# Eight 4.9 kohm rppd units in a row between the columns: RBP, the vcm divider RDIV1 to RDIV6 folded top and
# bottom, RBN.
set names  {rbp rdiv1 rdiv2 rdiv3 rdiv4 rdiv5 rdiv6 rbn}
set centre [expr {$column_width + 0.5}]
foreach name $names {
    set x [expr {$centre - 5.25 + 1.5 * [lsearch $names $name]}]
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

# mirror reference: 4/0.5 diode, two fingers, between ties of its own that rise to its vss track
set left  [expr {$at(rbn) + 2.25}]
set right [expr {$left + 5.32}]
mosrow [expr {($left + $right + 0.5) / 2}] -6.0 2.0 0.5 {ib_cml ib_cml} {vss ib_cml vss} {ib_cml vss} {ib_cml} \
    [list [expr {$left + 0.25}] [expr {$right + 0.25}]]
foreach x [list $left $right] {
    tap $x -6.6 [expr {$x + 0.5}] -4.0
    vwire m1 [expr {$x + 0.25}] -4.0 -2.9 0.24
    via [expr {$x + 0.25}] -2.9 m1 m2
    track vss -2.9 [expr {$x + 0.1}] [expr {$x + 0.4}]
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

# Each top-plate tab lands on the spine of its net; the vcm capacitor's tab makes the vcm spine.
set ckp_top [nearest_spine ckp $master]
set ckn_top [nearest_spine ckn $slave]
set vcm_top [expr {$ckn_top + 15.0}]
set mn_top  [nearest_spine mn $master]
set mp_top  [nearest_spine mp $master]
lassign [capacitor ccp  $ckp_top -20.0 7.0]  inp_x inp_y
lassign [capacitor ccn  $ckn_top -20.0 7.0]  inn_x inn_y
lassign [capacitor cvcm $vcm_top -22.0 10.0] vcm_bottom_x vcm_bottom_y
lassign [capacitor cdmn $mn_top   36.0 3.4]  mn_bottom_x mn_bottom_y
lassign [capacitor cdmp $mp_top   42.0 3.4]  mp_bottom_x mp_bottom_y

spine vcm $vcm_top
foreach {net x y} [list ckp $ckp_top -20.0 ckn $ckn_top -20.0 vcm $vcm_top -22.0 mn $mn_top 36.0 mp $mp_top 42.0] {
    via $x $y m3 m4
    reach $net $x $y
}

# bottom plates to vss
set master_vss [nearest_spine vss $master]
set slave_vss  [nearest_spine vss $slave]
hwire m4 $vcm_bottom_y $slave_vss $vcm_bottom_x 0.4
via $slave_vss $vcm_bottom_y m3 m4
reach vss $slave_vss $vcm_bottom_y
hwire m4 $mp_bottom_y $mp_bottom_x $master_vss 0.4
via $master_vss $mp_bottom_y m3 m4
reach vss $master_vss $mp_bottom_y
vwire m4 $mn_bottom_x $mn_bottom_y 33.5 0.4
hwire m4 33.5 $mn_bottom_x $master_vss 0.4
via $master_vss 33.5 m3 m4
reach vss $master_vss 33.5

connect

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin vdd    m2 $centre 32.38
pin vss    m3 $master_vss 10.0
pin inp    m4 $inp_x $inp_y
pin inn    m4 $inn_x $inn_y
pin outp   m3 [nearest_spine outp $slave] 23.0
pin outn   m3 [nearest_spine outn $slave] 23.0
pin ib_cml m3 [nearest_spine ib_cml $master] 2.5

foreach {net column y} {mn master 19.0 mp master 19.0 ckp master 6.5 ckn master 6.5 master_track master 12.4
                        master_tail master 12.4 master_hold master 12.4 slave_track slave 12.4
                        slave_tail slave 12.4 slave_hold slave 12.4} {
    tag $net m3 [nearest_spine $net [set $column]] $y
}
tag vcm   m2 [expr {$at(rbn) + 1.0}] $bottom
tag vdiv1 m1 [expr {($at(rdiv2) + $at(rdiv3)) / 2}] $top
tag vdiv2 m1 [expr {($at(rdiv3) + $at(rdiv4)) / 2}] $bottom
tag vdiv3 m1 [expr {($at(rdiv4) + $at(rdiv5)) / 2}] $top
tag vdiv4 m1 [expr {($at(rdiv5) + $at(rdiv6)) / 2}] $bottom

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
save div2
gds write div2

quit -noprompt
