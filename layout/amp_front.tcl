# amp_front layout

file mkdir build/layout
units microns
snap internal
drc off
load amp_front -silent
box values 0 0 0 0

# set the dimensions (um)
set SD  0.5     ;# switch source/drain length
set LS  0.45    ;# switch gate length
set SDP 0.6     ;# pair source/drain length
set LP  4.0     ;# pair gate length
set WP  10.0    ;# pair finger width
set YC  1.2     ;# half height of the gate channel between the pair's rows
set XM  4.6     ;# chopper middle diffusions and pair drains sit at x = -XM and +XM
set RW  0.6     ;# tie width
set XR  17.0    ;# gate risers
set XO  20.6    ;# inner edge of the substrate ring

# draw rectangles, wires and vias
proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# land a 0.26 um Metal1 column on a bus. The 0.3 um pad gives Via1 its Metal1 end cap.
proc land {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via 1 $x $y
}
# stack vias from metal lo to metal hi, with 0.4 um pads between
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n $x $y
        if {$n > $lo} {
            rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}
# label a port
proc pin {name layer x y} {
    box values [f [expr {$x - 0.05}]] [f [expr {$y - 0.05}]] [f [expr {$x + 0.05}]] [f [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}
# draw a tie bar with a contact row and Metal1
proc tie {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.15}] [expr {$yc - 0.08}] [expr {$x2 - 0.15}] [expr {$yc + 0.08}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xc - 0.08}] [expr {$y1 + 0.15}] [expr {$xc + 0.08}] [expr {$y2 - 0.15}]
    }
}
# draw a tie ring of width w round the inner box
proc ring {diff cont x1 y1 x2 y2 w} {
    tie $diff $cont [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    tie $diff $cont [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    tie $diff $cont [expr {$x1 - $w}] [expr {$y1 - $w}] $x1 [expr {$y2 + $w}]
    tie $diff $cont $x2 [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]
}

# Draw a row of MOS fingers. The Activ runs from x0 and spans ybase to ybase + hs*w. Gate
# heads lie beyond the far edge, or beyond the base edge for the gates listed in flip.
# Returns the diffusion centres, the gate centres and the y of the far and base head pads.
proc fingers {diff dcont x0 ybase hs w ng l sd {flip {}}} {
    set len [expr {$ng * $l + ($ng + 1) * $sd}]
    set yfar [expr {$ybase + $hs * $w}]
    rect $diff $x0 $ybase [expr {$x0 + $len}] $yfar
    set dx {}
    set gx {}
    for {set k 0} {$k <= $ng} {incr k} {
        set xc [expr {$x0 + $k * ($l + $sd) + $sd / 2.0}]
        lappend dx $xc
        rect $dcont [expr {$xc - 0.08}] [expr {$ybase + $hs * 0.07}] [expr {$xc + 0.08}] [expr {$yfar - $hs * 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$ybase + $hs * 0.02}] [expr {$xc + 0.13}] [expr {$yfar - $hs * 0.02}]
    }
    set inset [expr {$l > 1.0 ? 0.2 : 0.145}]
    for {set k 0} {$k < $ng} {incr k} {
        set xl [expr {$x0 + $sd + $k * ($l + $sd)}]
        set xr [expr {$xl + $l}]
        lappend gx [expr {($xl + $xr) / 2.0}]
        if {$k in $flip} { set edge $ybase; set s [expr {-$hs}] } else { set edge $yfar; set s $hs }
        rect poly $xl [expr {$edge - $s * ($w + 0.2)}] $xr [expr {$edge + $s * 0.37}]
        rect pc [expr {$xl + $inset}] [expr {$edge + $s * 0.14}] [expr {$xr - $inset}] [expr {$edge + $s * 0.30}]
        rect m1 [expr {$xl + $inset - 0.07}] [expr {$edge + $s * 0.09}] [expr {$xr - $inset + 0.07}] [expr {$edge + $s * 0.35}]
    }
    return [list $dx $gx [expr {$yfar + $hs * 0.22}] [expr {$ybase - $hs * 0.22}]]
}

# Draw one chopper, mirrored about x = 0. The left half holds, from the outside in, a dummy
# on a (gate pd), the switches a | p | midl | q | b and a dummy on b (gate qd). The right
# half is its mirror image with a and b exchanged and midr in the middle, so every phase
# sees the two inputs alike. Columns of a and b run to buses at ya and yb on the base side,
# gate stubs to the buses in gates on the head side.
proc chopper {kind ybase hs w wd nets ya yb gates} {
    global SD LS XM
    lassign $nets a b midl midr p q pd qd
    if {$kind eq "n"} { set diff hvndiff; set dcont hvndc } else { set diff hvpdiff; set dcont hvpdc }
    set half [expr {$SD / 2.0 + $LS + $SD}]
    set dlen [expr {2 * $SD + $LS}]
    set xa {}
    set xb {}
    foreach side {-1 1} {
        # place the switches and the dummies 0.6 um outboard and inboard of them
        set xs [expr {$side * $XM - $half}]
        lassign [fingers $diff $dcont $xs $ybase $hs $w 2 $LS $SD] dx gx yh
        set xout [expr {$side < 0 ? $xs - 0.6 - $dlen : $xs + 2 * $half + 0.6}]
        set xin [expr {$side < 0 ? $xs + 2 * $half + 0.6 : $xs - 0.6 - $dlen}]
        lassign [fingers $diff $dcont $xout $ybase $hs $wd 1 $LS $SD] dxo gxo yho
        lassign [fingers $diff $dcont $xin $ybase $hs $wd 1 $LS $SD] dxi gxi yhi
        if {$side < 0} {
            lappend xa {*}$dxo [lindex $dx 0]
            lappend xb [lindex $dx 2] {*}$dxi
            set heads [list $p [lindex $gx 0] $yh $q [lindex $gx 1] $yh]
        } else {
            lappend xa {*}$dxi [lindex $dx 0]
            lappend xb [lindex $dx 2] {*}$dxo
            set heads [list $q [lindex $gx 0] $yh $p [lindex $gx 1] $yh]
        }
        lappend heads $pd [lindex $gxo 0] $yho $qd [lindex $gxi 0] $yhi

        # run the gate stubs to their buses
        foreach {net x yh} $heads {
            set yt [dict get $gates $net]
            vwire m1 $x $yh $yt
            via 1 $x $yt
        }
    }

    # run the columns to their buses
    foreach x $xa {
        vwire m1 $x $ybase $ya 0.26
        land $x $ya
    }
    foreach x $xb {
        vwire m1 $x $ybase $yb 0.26
        land $x $yb
    }
    return [list $xa $xb]
}

# ---------------------------------------------------------------- input pair
# Draw two rows of six 10 um fingers, A = xm1 (g1, drain f1), B = xm2 (g2, drain f2), D = dummy
# on s: row 1 (top) D A A B B D, row 2 (bottom) D B B A A D. Both devices share one
# centroid and the mirror about x = 0 maps A onto B. Each drain pair shares a diffusion at
# x = -XM or +XM, everything else is s. Gate heads face the channel between the rows; the
# dummies' heads face outwards and join s.
puts "amp_front: input pair"
set plen [expr {6 * $LP + 7 * $SDP}]
set px0 [expr {-$plen / 2.0}]
set ytop [expr {$YC + $WP}]
set row1 [fingers hvpdiff hvpdc $px0 $ytop -1 $WP 6 $LP $SDP {0 5}]
set row2 [fingers hvpdiff hvpdc $px0 [expr {-$ytop}] 1 $WP 6 $LP $SDP {0 5}]
set dx [lindex $row1 0]
set gx [lindex $row1 1]

# tie the n-well to s with a ring
set rx [expr {$plen / 2.0 + 1.0}]
set ry1 [expr {$ytop + 1.0}]
set ry2 [expr {-$ytop - 2.2}]
ring hvnsd hvnsc [expr {-$rx}] $ry2 $rx $ry1 $RW
rect nwell [expr {-$rx - $RW - 0.62}] [expr {$ry2 - $RW - 0.62}] [expr {$rx + $RW + 0.62}] [expr {$ry1 + $RW + 0.62}]

# join the sources and dummy gates to the ring
foreach k {0 1 3 5 6} {
    set x [lindex $dx $k]
    vwire m1 $x $ytop [expr {$ry1 + 0.3}] 0.26
    vwire m1 $x [expr {-$ytop}] [expr {$ry2 - 0.3}] 0.26
}
foreach sign {-1 1} {
    foreach {k1 k2} {0 1 5 6} {
        hwire m1 [expr {$sign * [lindex $row1 3]}] [lindex $dx $k1] [lindex $dx $k2] 0.26
    }
}

# run the gate stubs to their tracks in the channel (g1 above the middle, g2 below),
# row 1 stubs 1 um left of each finger's centre and row 2 stubs 1 um right of it
set yg1 0.35
set yg2 -0.35
set xg1 {}
set xg2 {}
foreach k {1 2 3 4} net1 {g1 g1 g2 g2} net2 {g2 g2 g1 g1} {
    set x1 [expr {[lindex $gx $k] - 1.0}]
    set x2 [expr {[lindex $gx $k] + 1.0}]
    foreach x [list $x1 $x2] net [list $net1 $net2] yp [list [lindex $row1 2] [lindex $row2 2]] {
        set yt [expr {$net eq "g1" ? $yg1 : $yg2}]
        vwire m1 $x $yp $yt
        via 1 $x $yt
        lappend x$net $x
    }
}
hwire m2 $yg1 [expr {-$XR}] [tcl::mathfunc::max {*}$xg1]
hwire m2 $yg2 [tcl::mathfunc::min {*}$xg2] $XR

# take the drains of row 1 up to Metal3 straps (f1 at -XM, f2 at +XM) down to the output
# chopper, and join row 2 to them over two Metal2 tracks under the pair
set yrow1 [expr {$YC + $WP / 2.0}]
set yf1 [expr {-$ytop - 0.8}]
set yf2 [expr {-$ytop - 1.4}]
set ysw [expr {-19.2}]
foreach x [list [expr {-$XM}] $XM] yt [list $yf1 $yf2] {
    stack $x $yrow1 1 3
    vwire m3 $x $yrow1 $ysw
    vwire m1 [expr {-$x}] [expr {-$ytop}] $yt 0.26
    land [expr {-$x}] $yt
    via 2 $x $yt
}
hwire m2 $yf1 [expr {-$XM}] $XM
hwire m2 $yf2 [expr {-$XM}] $XM

# ---------------------------------------------------------------- input chopper
# draw it with heads up to the phase buses and g1 and g2 down to theirs
puts "amp_front: choppers"
set ybase 17.2
set yga 16.4
set ygb 15.8
set phases {p1 19.2 p2 19.8 p1b 20.4 p2b 21.0}
lassign [chopper n $ybase 1 1.0 0.5 {g1 g2 ip in p2 p1 p2b p1b} $yga $ygb $phases] xa xb
hwire m2 $yga [expr {-$XR}] [tcl::mathfunc::max {*}$xa]
hwire m2 $ygb [tcl::mathfunc::min {*}$xb] $XR
foreach {net y} $phases {
    hwire m2 $y -8.0 8.0
}

# Shield the gate buses with a Metal2 line on vss: without it the nearer bus, g1, took
# 0.14 fF more from p1 than g2 did, which pumped 0.35 nA between the inputs.
hwire m2 17.0 [expr {-$XO - $RW / 2.0}] [expr {$XO + $RW / 2.0}]
foreach x [list [expr {-$XO - $RW / 2.0}] [expr {$XO + $RW / 2.0}]] {
    via 1 $x 17.0
}

# raise the gates from the pair's channel
vwire m2 [expr {-$XR}] $yg1 $yga
vwire m2 $XR $yg2 $ygb

# take ip and in up past the phase buses and stack them to TopMetal1
set ystack 22.0
foreach x [list [expr {-$XM}] $XM] {
    vwire m1 $x [expr {$ybase + 1.0}] $ystack 0.26
    land $x $ystack
    stack $x $ystack 1 5
    rect m5 [expr {$x - 0.31}] [expr {$ystack - 0.31}] [expr {$x + 0.31}] [expr {$ystack + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$ystack - 0.31}] [expr {$x + 0.31}] [expr {$ystack + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$ystack - 0.82}] [expr {$x + 0.82}] 25.0
}

# ---------------------------------------------------------------- reservoirs
# Paint each cap_cmim (18 x 18 um) in the order of the kit's generator, top plate on ip or
# in, and tie its Metal5 bottom plate to vss through a tab over the substrate ring.
puts "amp_front: reservoirs"
set yc0 24.1
foreach sign {-1 1} {
    set xc [expr {$sign * 10.2}]
    rect mimcap [expr {$xc - 9.0}] $yc0 [expr {$xc + 9.0}] [expr {$yc0 + 18.0}]
    rect mimcc [expr {$xc - 8.8}] [expr {$yc0 + 0.2}] [expr {$xc + 8.8}] [expr {$yc0 + 17.8}]
    rect m6 [expr {$xc - 8.8}] [expr {$yc0 + 0.2}] [expr {$xc + 8.8}] [expr {$yc0 + 17.8}]
    rect m5 [expr {$xc - 9.6}] [expr {$yc0 - 0.6}] [expr {$xc + 9.6}] [expr {$yc0 + 18.6}]
    set xt [expr {$sign * ($XO + $RW / 2.0)}]
    rect m5 [expr {$sign * ($XO + $RW)}] [expr {$yc0 + 1.0}] [expr {$sign * 19.8}] [expr {$yc0 + 17.0}]
    for {set y [expr {$yc0 + 2.0}]} {$y < $yc0 + 17.0} {set y [expr {$y + 2.0}]} {
        stack $xt $y 1 5
    }
}

# ---------------------------------------------------------------- output chopper
# draw it with heads down to the phase buses, c1 and c2 up to theirs, f1 and f2 up to the
# drain straps
set mphases {p1m -21.3 p2m -21.9 p1mb -22.5 p2mb -23.1}
lassign [chopper n -18.2 -1 2.0 1.0 {c1 c2 f1 f2 p1m p2m p1mb p2mb} -16.8 -17.4 $mphases] xa xb
hwire m2 -16.8 [tcl::mathfunc::min {*}$xa] [tcl::mathfunc::max {*}$xa]
hwire m2 -17.4 [tcl::mathfunc::min {*}$xb] [tcl::mathfunc::max {*}$xb]
foreach x [list [expr {-$XM}] $XM] {
    stack $x $ysw 1 3
}

# ---------------------------------------------------------------- load chopper
# draw it as the output chopper, in its own n-well on vdd
set lphases {p1mb -33.4 p2mb -34.0 p1m -34.6 p2m -35.2}
lassign [chopper p -28.3 -1 4.0 2.0 {k1 k2 l1 l2 p1mb p2mb p1m p2m} -26.9 -27.5 $lphases] xa xb
hwire m2 -26.9 [tcl::mathfunc::min {*}$xa] [tcl::mathfunc::max {*}$xa]
hwire m2 -27.5 [tcl::mathfunc::min {*}$xb] [tcl::mathfunc::max {*}$xb]
ring hvnsd hvnsc -8.85 -35.95 8.85 -26.12 $RW
rect nwell [expr {-8.85 - $RW - 0.62}] [expr {-35.95 - $RW - 0.62}] [expr {8.85 + $RW + 0.62}] [expr {-26.12 + $RW + 0.62}]

# join the phase buses of both choppers by Metal3 links on each side
set xlink {p1m 10.6 p2m 11.2 p1mb 11.8 p2mb 12.4}
foreach {net xl} $xlink {
    set y1 [dict get $mphases $net]
    set y2 [dict get $lphases $net]
    hwire m2 $y1 [expr {-$xl}] $xl
    hwire m2 $y2 [expr {-$xl}] $xl
    foreach x [list [expr {-$xl}] $xl] {
        via 2 $x $y1
        via 2 $x $y2
        vwire m3 $x $y1 $y2
    }
}

# ---------------------------------------------------------------- substrate ties
# draw the vss ring and the bars between the blocks
set ytop_ring 43.3
set ybot_ring -37.9
ring hvpsd hvpsc [expr {-$XO}] $ybot_ring $XO $ytop_ring $RW
foreach {y1 y2} {14.4 15.0 -16.0 -15.4 -24.2 -23.6} {
    tie hvpsd hvpsc [expr {-$XO}] $y1 $XO $y2
}

# ---------------------------------------------------------------- ports
# label every port on metal in the top cell
pin ip metal1 [expr {-$XM}] 21.6
pin in metal1 $XM 21.6
pin s metal1 0 [expr {$ry1 + 0.3}]
pin f1 metal3 [expr {-$XM}] -14.7
pin f2 metal3 $XM -14.7
pin c1 metal2 -7.6 -16.8
pin c2 metal2 7.6 -17.4
pin l1 metal1 [expr {-$XM}] -30.3
pin l2 metal1 $XM -30.3
pin k1 metal2 -7.6 -26.9
pin k2 metal2 7.6 -27.5
foreach {net y} $phases {
    pin $net metal2 -7.9 $y
}
foreach {net y} $mphases {
    pin $net metal2 -9.0 $y
}
pin vdd metal1 0 [expr {-26.12 + $RW / 2.0}]
pin vss metal1 0 [expr {$ytop_ring + $RW / 2.0}]

# ---------------------------------------------------------------- write
# write the GDS
select top cell
set bb [box values]
puts "amp_front: [f [expr {([lindex $bb 2] - [lindex $bb 0])}]] x [f [expr {([lindex $bb 3] - [lindex $bb 1])}]] um"
gds write build/layout/amp_front.gds
quit -noprompt
