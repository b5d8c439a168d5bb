# Interpolator layout

# Remove the last run's cells first, because Magic would read them back and draw over them.
foreach file [glob -nocomplain interp.mag interp.gds sky130_fd_pr__*.mag] { file delete $file }

drc off
units internal
snap internal
load interp

# lengths in um, 200 internal units each
proc u {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# vias with their metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
proc stack {x y} { via1 $x $y; via2 $x $y }
proc stack3 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# wires: horizontal and vertical, centred on the track
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a kit FET with its diffusion centred at (x, y) and its gate contact on side
# gate (1 above, -1 below). With one gate contact the cell's bounding box (poly for an
# NMOS, n-well for a PMOS) is centred 0.155 um or 0.095 um off the diffusion, towards
# the contact.
proc fet {name type w l x y gate {contacts metal1}} {
    set top [expr {$gate > 0 ? 1 : 0}]
    set via [expr {$contacts eq "metal1" ? 100 : 0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l m 1 nf 1 guard 0 topc $top botc [expr {1 - $top}] viasrc $via viadrn $via
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift [expr {$type eq "n" ? 0.155 : 0.095}]
    set oy [expr {$y + $gate * $shift}]
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $oy] - ($y2 - $y1) / 2}]
    select clear
    set ::fets($name) [list $type $w $l $x $y $gate $contacts]
}

# x of a source or drain pad (side -1 left, 1 right)
proc pad_x {name side} {
    lassign $::fets($name) type w l x y gate
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# Run a pad straight to a rail at height rail.
proc pad_to_rail {name side rail} {
    lassign $::fets($name) type w l x y gate contacts
    set px [pad_x $name $side]
    if {$contacts eq "metal1"} {
        rect metal1 [expr {$px - 0.115}] $y [expr {$px + 0.115}] $rail
    } else {
        rect locali [expr {$px - 0.085}] $y [expr {$px + 0.085}] $rail
    }
}

# Join a pad to the point (to, y of the row) in metal1, with a via1 there if asked.
proc pad_out {name side to {via 1}} {
    lassign $::fets($name) type w l x y gate contacts
    if {$contacts eq "metal1"} {
        hwire metal1 [pad_x $name $side] $to $y 0.24
        if {$via} { via1 $to $y }
    } else {
        hwire locali [pad_x $name $side] $to $y 0.2
    }
}

# Take a local-interconnect wire up to metal2.
proc lvia {x y} {
    rect locali [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Extend a gate contact to height ty.
proc gate_to {name ty} {
    lassign $::fets($name) type w l x y gate
    set offset [expr {$type eq "n" ? 0.275 : 0.32}]
    set mid [expr {$y + $gate * ($w / 2.0 + $offset)}]
    vwire metal1 $x $mid $ty 0.29
}

# Supply rail with its substrate or well tap under it
proc rail {net y} {
    global left right
    hwire metal1 [expr {$left - 0.3}] [expr {$right + 0.3}] $y 0.5
    set tap [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$net eq "VDD" ? "nsc" : "psc"}]
    hwire $tap [expr {$left + 0.6}] [expr {$right - 0.6}] $y 0.5
    hwire $contact [expr {$left + 0.8}] [expr {$right - 0.8}] $y 0.17
    hwire locali [expr {$left + 0.7}] [expr {$right - 0.7}] $y 0.34
    hwire mcon [expr {$left + 0.8}] [expr {$right - 0.8}] $y 0.17
    if {$net eq "VDD"} {
        hwire nwell [expr {$left + 0.2}] [expr {$right - 0.2}] $y 1.1
        via1 $right $y
    } else {
        via1 $left $y
    }
}

# Label a port on metal at (x, y), numbered in the schematic's order.
proc pin {name layer x y} {
    set order {e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD VSS}
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# Cover a PMOS row with n-well from its gate side to its rail.
proc well {yp wp o rail} {
    global left right
    rect nwell [expr {$left + 0.2}] [expr {$yp - $o * ($wp / 2.0 + 0.55)}] [expr {$right - 0.2}] [expr {$rail + $o * 0.55}]
}

# Plan
# The mixing units stack in eight rows, even side left and odd side right of the mixing
# node x, which runs up the centre in metal2 to the output chain on top. The input stages
# and their MIM capacitors sit below the units.
set left -10.3
set right 10.3
set unit 4.16
set reach 0.5

# Mixing units
# Each unit holds an NMOS row next to its VSS rail and a PMOS row next to its VDD rail,
# with three tracks between them: yl (metal4, s), ym (metal1, sb) and yu (metal4, sb into
# the enable PMOS). Units alternate in orientation so that neighbours share rails. The
# enable devices sit either side of x, the input devices outside them and the select
# inverter on the far left.
set xn 0.9
set xe [expr {-$xn - 1.3}]
set xo [expr {$xn + 1.3}]
set xs [expr {$xe - 1.7}]
for {set i 0} {$i < 8} {incr i} {
    set o [expr {$i % 2 == 0 ? 1 : -1}]
    set vss [expr {$unit * ($i + $i % 2)}]
    set yn [expr {$vss + $o * 0.85}]
    set yl [expr {$yn + $o * 0.6}]
    set ym [expr {$yl + $o * 0.46}]
    set yu [expr {$yl + $o * 0.92}]
    set yp [expr {$yu + $o * 0.8}]
    set vdd [expr {$yp + $o * 0.99}]
    set units($i) [list $yn $ym]

    # Even side, odd side and the select inverter. The mixing devices join their sources
    # and drains in local interconnect, which loads x and the inputs far less than metal1
    # beside every gate would.
    fet XNie$i n 0.42 0.15 $xe $yn $o li
    fet XNee$i n 0.42 0.15 [expr {-$xn}] $yn $o li
    fet XNeo$i n 0.42 0.15 $xn $yn $o li
    fet XNio$i n 0.42 0.15 $xo $yn $o li
    fet XPie$i p 0.84 0.15 $xe $yp [expr {-$o}] li
    fet XPee$i p 0.84 0.15 [expr {-$xn}] $yp [expr {-$o}] li
    fet XPeo$i p 0.84 0.15 $xn $yp [expr {-$o}] li
    fet XPio$i p 0.84 0.15 $xo $yp [expr {-$o}] li
    fet XNs$i n 0.65 0.15 $xs $yn $o li
    fet XPs$i p 0.84 0.15 $xs $yp [expr {-$o}]

    # sources to the rails
    foreach {name side rail} [list XNie$i -1 $vss XNio$i 1 $vss XNs$i -1 $vss \
                                  XPie$i -1 $vdd XPio$i 1 $vdd XPs$i -1 $vdd] {
        pad_to_rail $name $side $rail
    }

    # series nodes and the mixing node
    foreach row {N P} y [list $yn $yp] {
        pad_out X${row}ie$i 1 [pad_x X${row}ee$i -1] 0
        pad_out X${row}io$i -1 [pad_x X${row}eo$i 1] 0
        pad_out X${row}ee$i 1 [pad_x X${row}eo$i -1] 0
        lvia 0 $y
    }

    # inputs es and os
    foreach {name x} [list e $xe o $xo] {
        gate_to XNi${name}$i $yu
        gate_to XPi${name}$i $yl
        via1 $x $ym
    }

    # Select inverter, its output sb up to yu. The NMOS joins in local interconnect on a
    # pad as tall as its via, because metal1 pads at 0.65 um meet its gate contact.
    gate_to XNs$i $yu
    gate_to XPs$i $yl
    stack3 $xs $yl
    set sbx [expr {$xs + $reach}]
    hwire locali [pad_x XNs$i 1] $sbx $yn 0.3
    lvia $sbx $yn
    pad_out XPs$i 1 $sbx
    vwire metal2 $sbx $yn $yp 0.2
    via2 $sbx $yu
    via3 $sbx $yu

    # Mirror the sb column on the odd side with a dummy tied to s, because os would
    # otherwise see less coupling than es and the odd path would run faster. The metal4
    # at yu on this side carries s, so the dummy lands there as sb does on the left, and
    # it takes the same via pads and metal1 stubs at the two device rows.
    set dummy [expr {-$sbx}]
    vwire metal2 $dummy $yn $yp 0.2
    via2 $dummy $yu
    via3 $dummy $yu
    foreach y [list $yn $yp] {
        via1 $dummy $y
        hwire metal1 $dummy [expr {-[pad_x XNs$i 1]}] $y 0.24
    }

    # enable gates: s into XNee and XPeo, sb into XPee and XNeo
    gate_to XNee$i $yl
    stack3 [expr {-$xn}] $yl
    gate_to XPeo$i $yu
    stack3 $xn $yu
    gate_to XPee$i $ym
    stack3 [expr {-$xn}] $yu
    hwire metal1 [expr {-$xn - 0.145}] [expr {$xn + 0.145}] $ym 0.24
    gate_to XNeo$i $ym

    # Select lines run in metal4, high above the es, os and x wires that they cross, and
    # out to both edges, so that es and os each pass under two static lines of the same
    # shape.
    hwire metal4 [expr {$left + 0.3}] [expr {$right - 0.3}] $yl 0.3
    vwire metal4 $xn $yl $yu 0.3
    hwire metal4 $xn [expr {$right - 0.3}] $yu 0.3
    hwire metal4 [expr {$left + 0.3}] [expr {-$xn}] $yu 0.3
    pin s$i metal4 [expr {$left + 0.4}] $yl

    well $yp 0.84 $o $vdd
}
for {set k 0} {$k <= 8} {incr k} {
    rail [expr {$k % 2 == 0 ? "VSS" : "VDD"}] [expr {$k * $unit}]
}

# Spines
set top [expr {8 * $unit}]
vwire metal2 $xe -1.31 [lindex $units(7) 1] 0.2
vwire metal2 $xo -1.31 [lindex $units(7) 1] 0.2

# Input stages
# The stages face the units across the bottom VSS rail, es left and os right, and
# their outputs run down past the VDD rail to the MIM capacitors.
set yn -1.31
set yt -2.28
set yp -4.27
set vdd -6.45
set ycap -8.1
set vss -9.9
foreach {name x side edge} [list e $xe -1 $left o $xo 1 $right] {
    fet XN${name}s${name} n 0.84 0.3 $x $yn -1
    fet XP${name}s${name} p 2.75 0.3 $x $yp 1
    pad_to_rail XN${name}s${name} [expr {-$side}] 0
    pad_to_rail XP${name}s${name} [expr {-$side}] $vdd
    set link [expr {$x + $side * $reach}]
    pad_out XN${name}s${name} $side $link
    pad_out XP${name}s${name} $side $link
    hwire metal2 $x $link $yn 0.2
    vwire metal2 $link $yn $ycap 0.2
    gate_to XN${name}s${name} $yt
    gate_to XP${name}s${name} $yt
    stack $x $yt
    hwire metal3 $x [expr {$edge - $side * 0.3}] $yt 0.3
    pin $name metal3 [expr {$edge - $side * 0.4}] $yt

    # capacitor, top plate out to the stage output in metal4, bottom plate down to VSS
    set cx [expr {$x + $side * 3.9}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC$name w 2 l 2
    select cell XC$name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $cx] - ($x2 - $x1) / 2}] [expr {[u $ycap] - ($y2 - $y1) / 2}]
    if {$side < 0} { sideways }
    select clear
    hwire metal4 [expr {$cx - $side * 1.535}] [expr {$cx - $side * 3.55}] $ycap 0.8
    via3 $link $ycap
    via2 $link $ycap
    set bottom [expr {$cx + $side * 0.9}]
    via2 $bottom $ycap
    vwire metal2 $bottom $ycap $vss 0.3
    via1 $bottom $vss
}
rail VSS $vss
rail VDD $vdd
well $yp 2.75 -1 $vdd

# Output chain
# One row pair above the units. The x inverter sits in the centre with the two keeper
# pairs either side of it, so that za, zb, clk and clkb cross the centre on short tracks.
# The clk branch (a1, a2, a3) runs outwards to the left and the clkb branch (b1, the pass
# gate, b3) to the right as its mirror image, and y runs out to both first stages. Five
# metal3 tracks run between the NMOS and PMOS rows. Nets that switch the same way lie on
# neighbouring tracks (y, za, clkb fall as clk, zb, ya rise), because a neighbour that
# switches the other way doubles its coupling, and the one pair that must meet, clkb and
# clk, shares the shortest run. Output links sit 0.7 um from their gates for the same
# reason, except where a column pair has no room.
set vss $top
set yn [expr {$vss + 1.89}]
for {set k 0} {$k < 5} {incr k} { set track($k) [expr {$yn + 1.55 + $k * 0.7}] }
set yp [expr {$track(4) + 2.59}]
set vdd [expr {$yp + 2.88}]
vwire metal2 0 [lindex $units(0) 0] $track(0) 0.16

# Join the drain pads of a column to its output link at the ends of the pads nearest the
# tracks.
proc output_link {name x link} {
    lassign $::fets(XN$name) type wn l xn yn
    lassign $::fets(XP$name) type wp l xp yp
    set bottom [expr {$yn + $wn / 2.0 - 0.2}]
    set top [expr {$yp - $wp / 2.0 + 0.2}]
    set side [expr {$link > $x ? 1 : -1}]
    hwire metal1 [pad_x XN$name $side] $link $bottom 0.24
    hwire metal1 [pad_x XP$name $side] $link $top 0.24
    via1 $link $bottom
    via1 $link $top
    vwire metal2 $link $bottom $top 0.2
}

# Column, name, NMOS and PMOS widths, input and output tracks, and the output link's
# offset from the column. The keepers and the x inverter are small, so their columns
# are closer. a1 and b1 put their links halfway to the next column, where b1 meets the
# pass gate's pads. Every device's diffusion ends at the edge of its row that faces the
# tracks, so the small devices' gates and drains reach the tracks on short wires.
set chain {
    -8.9 a1 1    2    0  3  1.0
    -6.9 a2 1    2    3  1  0.5
    -4.8 a3 2    4    1  3  -0.7
    -3.2 k2 0.42 0.42 4  1  -0.7
    -1.6 k4 0.77 0.7  2  3  -0.7
     0   x  0.84 1.68 -  0  0.7
     1.6 k3 0.77 0.7  3  2  0.7
     3.2 k1 0.42 0.42 1  4  0.7
     4.8 b3 2    4    4  2  0.7
     8.9 b1 2    4    0  -  -1.0
}
set ntop [expr {$yn + 1.0}]
set pbottom [expr {$yp - 2.0}]
foreach {x name wn wp in out offset} $chain {
    fet XN$name n $wn 0.15 $x [expr {$ntop - $wn / 2.0}] 1
    fet XP$name p $wp 0.15 $x [expr {$pbottom + $wp / 2.0}] -1
    set link [expr {$x + $offset}]
    set outer [expr {$offset > 0 ? -1 : 1}]
    pad_to_rail XN$name $outer $vss
    pad_to_rail XP$name $outer $vdd
    output_link $name $x $link
    if {$out ne "-"} { via2 $link $track($out) }
    gate_to XN$name $track(4)
    gate_to XP$name $track(0)
    if {$in eq "-"} {
        via1 $x $track(0)
    } else {
        stack $x $track($in)
    }
}

# Pass gate: zb on its left pads, yb on its right pads joined to b1's link. Its NMOS gate
# ties to the VDD strap on track 1 and its PMOS gate to the VSS rail from track 3.
set x 6.9
fet XNtg n 1 0.15 $x [expr {$ntop - 0.5}] 1
fet XPtg p 2 0.15 $x [expr {$pbottom + 1.0}] -1
output_link tg $x [expr {$x - $reach}]
via2 [expr {$x - $reach}] $track(4)
output_link tg $x 7.9
gate_to XNtg $track(1)
gate_to XPtg $track(3)
stack $x $track(1)
stack $x $track(3)
hwire metal3 $x [expr {$right + 0.2}] $track(1) 0.3
via2 $right $track(1)
set tie 5.95
hwire metal3 $tie $x $track(3) 0.3
via2 $tie $track(3)
vwire metal2 $tie $track(3) $vss 0.2
via1 $tie $vss

# tracks: y; za; clkb; ya and clk; zb
hwire metal3 -9.1 9.1 $track(0) 0.3
hwire metal3 -6.6 3.4 $track(1) 0.3
hwire metal3 -1.8 5.7 $track(2) 0.3
hwire metal3 -8.1 -6.7 $track(3) 0.3
hwire metal3 -5.7 1.8 $track(3) 0.3
hwire metal3 -3.4 6.6 $track(4) 0.3
set between [expr {($track(0) + $track(1)) / 2.0}]
pin clk metal2 -5.5 $between
pin clkb metal2 5.5 $between
rail VSS $vss
rail VDD $vdd
well $yp 4 1 $vdd

# Supply straps
vwire metal2 $left -9.9 $vss 0.5
vwire metal2 $right -9.9 $vdd 0.5
pin VSS metal2 $left 1.0
pin VDD metal2 $right [expr {$unit + 1.0}]

# Write
select top cell
writeall force
gds write interp.gds
quit -noprompt
