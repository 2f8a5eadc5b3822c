# core_res layout

file mkdir build/layout
units microns
snap internal
drc off

load core_res -silent
box values 0 0 0 0

# ---------------------------------------------------------------- dimensions (um)
set P    2.0     ;# column pitch (1 um gap between bodies)
set W    1.0     ;# the one width
set HD   0.43    ;# poly head beyond the body (0.20 to the contact, 0.16 contact, 0.07 poly)
set GAP  0.70    ;# poly gap between stacked units (keeps pSD and EXTBlock apart: >= 0.67)
set LU   5.4     ;# unit
set L2   125.7   ;# R2 body
set LB   70.8    ;# R_bot
set U    [expr {$LU + 2*$HD + $GAP}]   ;# pitch of stacked units
set YT   [expr {$L2 + 2*$HD}]          ;# top poly edge of every column; R2's bottom edge is at 0
set RCL  1.5     ;# poly to ring clearance
set RW   0.6     ;# ring width

proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
# a wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}
proc col {c} { global P; return [expr {$c * $P}] }

# one rppd bar: body from ybot to ybot+l, centred on x; returns the head centres {top bottom}
# Heads and contacts follow the kit's Magic generator: a row of square contacts 0.2 um from the
# body and no bar contact (CntB.h1).
proc res {x ybot l} {
    global W HD
    set hw [expr {$W / 2.0}]
    set ytop [expr {$ybot + $l}]
    rect pres [expr {$x - $hw}] $ybot [expr {$x + $hw}] $ytop
    rect poly [expr {$x - $hw}] $ytop [expr {$x + $hw}] [expr {$ytop + $HD}]
    rect poly [expr {$x - $hw}] [expr {$ybot - $HD}] [expr {$x + $hw}] $ybot
    set ct [expr {$ytop + 0.28}]
    set cb [expr {$ybot - 0.28}]
    foreach yc [list $ct $cb] {
        rect pc [expr {$x - 0.43}] [expr {$yc - 0.08}] [expr {$x + 0.43}] [expr {$yc + 0.08}]
        rect m1 [expr {$x - 0.48}] [expr {$yc - 0.2}] [expr {$x + 0.48}] [expr {$yc + 0.2}]
    }
    return [list $ct $cb]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc pin {name layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------- R2a, R2b and the side dummies
# Twelve columns at one pitch: D A1 B1 B2 A2 R1a R1b A3 B3 B4 A4 D, with A = R2a and B = R2b.
# The ABBA-RR-ABBA order gives R2a, R2b and R1 one centroid, and D are full-length dummies on vss.
set ht [expr {$YT - 0.15}]   ;# top head centre of every full-height column
set hb 0.15                  ;# bottom head centre of R2 and dummies
foreach c {0 1 2 3 4 7 8 9 10 11} {
    res [col $c] $HD $L2
}

# ---------------------------------------------------------------- R1: columns 5 ("a") and 6 ("b")
set xa [col 5]
set xb [col 6]
set xj [expr {($xa + $xb) / 2.0}]   ;# jogs, in the gap between the two
# slot k: top poly edge at YT - k*U; node k (between slots k and k+1) centred in their gap
proc slot_bot {k} { global YT U HD LU; return [expr {$YT - $k*$U - $HD - $LU}] }
proc node_y {k} { global YT U GAP; return [expr {$YT - ($k + 1)*$U + $GAP/2.0}] }
proc strap {x k} {
    global YT U
    set top [expr {$YT - ($k + 1)*$U}]
    rect m1 [expr {$x - 0.48}] [expr {$top - 0.28 - 0.2}] [expr {$x + 0.48}] [expr {$top + 0.98}]
}
# col 6: R_top (slot 0), ra1..ra5 (1..5), rb1..rb10 (6..15); node k is t_k
# col 5 holds the shunts and R_bot, and its nodes t0, t5 and t15 join col 6 by Metal1 jogs.
for {set k 0} {$k < 16} {incr k} {
    res $xb [slot_bot $k] $LU
    strap $xb $k
}
# col 6 below t15: one dummy unit (slot 16) and a filler dummy down to R2's bottom edge, both
# covered by Metal1 from t15 down: shorted, on t15
res $xb [slot_bot 16] $LU
set fill_top [expr {$YT - 17*$U - $HD}]
res $xb $HD [expr {$fill_top - $HD}]
rect m1 [expr {$xb - 0.48}] [expr {$hb - 0.2}] [expr {$xb + 0.48}] [node_y 15]
# col 5: sa1..sa3 (slots 0..2), sb1..sb5 (3..7), then R_bot; nodes 0..6 are sa1 sa2 t5 sb1..sb4,
# node 7 is t15
for {set k 0} {$k < 8} {incr k} {
    res $xa [slot_bot $k] $LU
    strap $xa $k
}
set rbot_b [expr {$YT - 8*$U - $HD - $LB}]
res $xa $rbot_b $LB
set qb_y [expr {$rbot_b - 0.28}]
# jogs: t0 (col 5 top head -> node 0 of col 6), t5 (node 2 -> node 5), t15 (node 7 -> node 15)
foreach {ya yb} [list $ht [node_y 0] [node_y 2] [node_y 5] [node_y 7] [node_y 15]] {
    wire m1 [expr {$xa + 0.3}] $ya $xj $ya
    wire m1 $xj $ya $xj $yb
    wire m1 $xj $yb [expr {$xb - 0.3}] $yb
}

# ---------------------------------------------------------------- ring and edges
set xl [expr {[col 0] - $W/2.0 - $RCL}]           ;# ring inner edges
set xr [expr {[col 11] + $W/2.0 + $RCL}]
set yb_in [expr {min(0.0, $rbot_b - $HD) - $RCL}]
set yt_in [expr {$YT + 3.2}]
set XL [expr {$xl - $RW}]                          ;# cell edges = ring outer edges
set XR [expr {$xr + $RW}]
set YB [expr {$yb_in - $RW}]
set YE [expr {$yt_in + $RW}]
foreach {x1 y1 x2 y2} [list $XL $YB $XR $yb_in  $XL $yt_in $XR $YE  $XL $YB $xl $YE  $xr $YB $XR $YE] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
set rc [expr {$RW / 2.0}]
rect psc [expr {$XL + 0.15}] [expr {$YB + 0.15}] [expr {$XR - 0.15}] [expr {$YB + 0.45}]
rect psc [expr {$XL + 0.15}] [expr {$YE - 0.45}] [expr {$XR - 0.15}] [expr {$YE - 0.15}]
rect psc [expr {$XL + 0.15}] [expr {$YB + 0.15}] [expr {$XL + 0.45}] [expr {$YE - 0.15}]
rect psc [expr {$XR - 0.45}] [expr {$YB + 0.15}] [expr {$XR - 0.15}] [expr {$YE - 0.15}]

# ---------------------------------------------------------------- vss
# side dummies: both heads to the ring; R2a's and R2b's last bodies (cols 10, 9): top heads to the right ring
wire m1 $xl $ht [col 0] $ht 0.4
wire m1 $xl $hb [col 0] $hb 0.4
wire m1 [col 9] $ht $xr $ht 0.4
wire m1 [col 11] $hb $xr $hb 0.4

# ---------------------------------------------------------------- R2 links
# bottom: ra1 (cols 1-4) and ra3 (7-10) on Metal2; rb1 (2-3) and rb3 (8-9) on Metal1
foreach {c1 c2} {1 4 7 10} {
    via1 [col $c1] $hb
    via1 [col $c2] $hb
    wire m2 [col $c1] $hb [col $c2] $hb
}
foreach {c1 c2} {2 3 8 9} {
    wire m1 [col $c1] $hb [col $c2] $hb 0.4
}
# top: Metal2 stubs up to Metal3 tracks: ra2 (cols 4-7), rb2 (3-8), d (2-6); a and d go on up to the edge
set y_ra2 [expr {$YT + 0.8}]
set y_rb2 [expr {$YT + 1.6}]
set y_d   [expr {$YT + 2.4}]
foreach {c1 c2 yt} [list 4 7 $y_ra2  3 8 $y_rb2  2 6 $y_d] {
    foreach c [list $c1 $c2] {
        via1 [col $c] $ht
        wire m2 [col $c] $ht [col $c] $yt
        via2 [col $c] $yt
    }
    wire m3 [col $c1] $yt [col $c2] $yt
}
via1 [col 1] $ht
wire m2 [col 1] $ht [col 1] [expr {$YE - 0.15}]
wire m2 [col 2] $y_d [col 2] [expr {$YE - 0.15}]

# ---------------------------------------------------------------- taps and qb
for {set k 0} {$k < 16} {incr k} {
    set y [node_y $k]
    via1 $xb $y
    wire m2 $xb $y [expr {$XR - 0.15}] $y
    pin t$k metal2 [expr {$XR - 0.6}] [expr {$y - 0.15}] $XR [expr {$y + 0.15}]
}
via1 $xa $qb_y
wire m2 $xa $qb_y $xa [expr {$YB + 0.15}]

# ---------------------------------------------------------------- ports
pin a   metal2 [expr {[col 1] - 0.15}] [expr {$YE - 0.6}] [expr {[col 1] + 0.15}] $YE
pin d   metal2 [expr {[col 2] - 0.15}] [expr {$YE - 0.6}] [expr {[col 2] + 0.15}] $YE
pin qb  metal2 [expr {$xa - 0.15}] $YB [expr {$xa + 0.15}] [expr {$YB + 0.6}]
pin vss metal1 $XL $YB [expr {$XL + $RW}] [expr {$YB + 3.0}]

# ---------------------------------------------------------------- write
# Magic leaves EXTBlock (111/0) out of rppd, and without it neither the kit's deck nor Magic
# itself sees the resistors, so core_res_extblock.py adds it to the GDS.
select top cell
puts "core_res: [f [expr {$XR - $XL}]] x [f [expr {$YE - $YB}]] um"
gds write build/layout/core_res.gds
set py python3
if {[info exists env(PYTHON_EXE)]} { set py $env(PYTHON_EXE) }
if {[catch {exec $py layout/core_res_extblock.py build/layout/core_res.gds} said]} {
    puts "core_res: the EXTBlock step failed: $said"
    file delete build/layout/core_res.gds
    exit 1
}
puts $said
quit -noprompt
