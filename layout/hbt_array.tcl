# hbt_array layout

# read the kit's npn13G2 cell, readonly so that its layers stay as the kit drew them
set pdk $::env(PDK_ROOT)/ihp-sg13g2
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load hbt_array

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the unit's nets, row by row from the top: A = qa, B = qb, D = vss
set plan {
    {D D D D D}
    {D B B B D}
    {D B A B D}
    {D B B B D}
    {D D D D D}
}
# track of each net over a row, y from the unit's origin (um)
array set track {A 0.6 B 0.0 D -0.6}

# the kit's npn13G2: ring of Activ from x -3.15..3.15, y -3.13..3.58, 0.5 wide
# Neighbouring units share their substrate rings (pitch = cell ring less one ring width).
set px 5.8
set py 6.21
set n 5
set half [expr {($n - 1) / 2}]
proc ux {c} { global px half; return [expr {($c - $half) * $px}] }
proc uy {r} { global py half; return [expr {($r - $half) * $py}] }

# ---------------------------------------------------------------- the units
# Every unit is upright and the same way round, and only the Via2 to its net's track differs.
for {set r 0} {$r < $n} {incr r} {
    set net_row [lindex $plan [expr {$n - 1 - $r}]]
    for {set c 0} {$c < $n} {incr c} {
        set x [ux $c]
        set y [uy $r]
        set net [lindex $net_row $c]
        box 0 0 0 0
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
        identify q_${r}_${c}
        # Metal1: collector bar (y 1.01..1.25) and base bar (y -1.26..-1.02) joined on both sides
        # (diode connection), a Metal2 bar over each side strap, and a Via2 down to the net's track
        rect metal1 [expr {$x - 1.6}] [expr {$y + 1.01}] [expr {$x + 1.6}] [expr {$y + 1.25}]
        rect metal1 [expr {$x - 1.6}] [expr {$y - 1.26}] [expr {$x + 1.6}] [expr {$y - 1.02}]
        foreach s {-1 1} {
            set xa [expr {$x + $s * 1.3}]
            set xb [expr {$x + $s * 1.6}]
            set xl [expr {min($xa, $xb)}]
            set xr [expr {max($xa, $xb)}]
            rect metal1 $xl [expr {$y - 1.26}] $xr [expr {$y + 1.25}]
            rect metal2 $xl [expr {$y - 1.26}] $xr [expr {$y + 1.25}]
            rect via1 [expr {$xl + 0.05}] [expr {$y - 0.45}] [expr {$xr - 0.05}] [expr {$y + 0.45}]
            set ty [expr {$y + $track($net)}]
            rect via2 [expr {$xl + 0.05}] [expr {$ty - 0.1}] [expr {$xr - 0.05}] [expr {$ty + 0.1}]
        }
    }
}

# ---------------------------------------------------------------- substrate grid (vss)
# the shared rings carry contacts and Metal1, and the grid's outer edge ties the substrate
set xs {}
for {set c 0} {$c <= $n} {incr c} { lappend xs [expr {[ux $c] - 2.9}] }
set ys {}
for {set r 0} {$r < $n} {incr r} { lappend ys [expr {[uy $r] - 2.88}] }
lappend ys [expr {[uy [expr {$n - 1}]] + 3.33}]
set x0 [lindex $xs 0]
set x1 [lindex $xs end]
set y0 [lindex $ys 0]
set y1 [lindex $ys end]
foreach y $ys {
    rect psubdiffcont [expr {$x0 - 0.08}] [expr {$y - 0.08}] [expr {$x1 + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
}
foreach x $xs {
    rect psubdiffcont [expr {$x - 0.08}] [expr {$y0 - 0.08}] [expr {$x + 0.08}] [expr {$y1 + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y1 + 0.15}]
}

# ---------------------------------------------------------------- emitters (vss)
# run a Metal2 strip down each column, tied by Via1 to the grid above and below every unit
for {set c 0} {$c < $n} {incr c} {
    set x [ux $c]
    rect metal2 [expr {$x - 0.5}] [expr {$y0 - 0.15}] [expr {$x + 0.5}] [expr {$y1 + 0.15}]
    foreach y $ys {
        rect via1 [expr {$x - 0.35}] [expr {$y - 0.1}] [expr {$x + 0.35}] [expr {$y + 0.1}]
    }
}

# ---------------------------------------------------------------- tracks and spines
# Tracks only where their net has units: qa over the centre row, qb over the three middle
# rows, vss over every row (so qa meets qb along one row, not five).
array set rows {A {2} B {1 2 3} D {0 1 2 3 4}}
# the spines' centres (and where the tracks end): vss over the array's outer ring, qb just
# outside it; qa has one track and no spine, and ends where qb's spine does
array set spine [list D $x1 B [expr {$x1 + 0.9}] A [expr {$x1 + 0.9}]]
foreach net {A B D} {
    set sx $spine($net)
    foreach r $rows($net) {
        set ty [expr {[uy $r] + $track($net)}]
        rect metal3 [expr {-$sx - 0.2}] [expr {$ty - 0.15}] [expr {$sx + 0.2}] [expr {$ty + 0.15}]
    }
    if {$net eq "A"} { continue }
    set r0 [lindex $rows($net) 0]
    set r1 [lindex $rows($net) end]
    foreach s {-1 1} {
        set xl [expr {min($s * ($sx - 0.2), $s * ($sx + 0.2))}]
        set xr [expr {$xl + 0.4}]
        if {$net eq "D"} {
            # over the outer ring, tied to it by a row of Via1 along its length
            rect metal2 $xl [expr {$y0 - 0.15}] $xr [expr {$y1 + 0.15}]
            rect via1 [expr {$xl + 0.1}] [expr {$y0 + 0.2}] [expr {$xr - 0.1}] [expr {$y1 - 0.2}]
        } else {
            rect metal2 $xl [expr {[uy $r0] + $track($net) - 0.15}] $xr [expr {[uy $r1] + $track($net) + 0.15}]
        }
        foreach r $rows($net) {
            set ty [expr {[uy $r] + $track($net)}]
            rect via2 [expr {$xl + 0.1}] [expr {$ty - 0.1}] [expr {$xr - 0.1}] [expr {$ty + 0.1}]
        }
    }
}

# ---------------------------------------------------------------- port labels (top cell, on metal)
# qa on its track between the two left spines; qb on its left spine between two vias; vss
# at the top end of its left spine, clear of the spine's Via1 row
set lx [expr {-$x1 - 0.45}]
set ly [expr {[uy 2] + $track(A)}]
box ${lx}um ${ly}um ${lx}um ${ly}um
label qa c metal3
set lx [expr {-$spine(B)}]
set ly [expr {[uy 2] + 3.0}]
box ${lx}um ${ly}um ${lx}um ${ly}um
label qb c metal2
set lx [expr {-$spine(D)}]
set ly [expr {$y1 + 0.05}]
box ${lx}um ${ly}um ${lx}um ${ly}um
label vss c metal2

select clear
file mkdir build/layout
gds write build/layout/hbt_array.gds
quit -noprompt
