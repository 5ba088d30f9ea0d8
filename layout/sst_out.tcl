random seed 1
set out build/gds
file mkdir $out
load sst_out -silent
units microns
source [file join [file dirname [info script]] leg.tcl]

set x0 9.2        ;# first leg: the supply straps and the bus's end outside it
set xr [expr {2 * $x0 + 15 * $leg::pitch}]

proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f $x1]um [f [expr {min($y1, $y2)}]]um [f $x2]um [f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# axis between the two pad buses, 6.7 apart: 3 fF between them
set ymid [expr {[lindex [leg::band pad] 1] + 3.345}]

leg::cells
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$x0 + $i * $leg::pitch}]
    leg::draw p$i $x 0 1
    leg::draw n$i $x [expr {2 * $ymid}] -1
}

# TopMetal1: vss stripes outermost over the nmos rows, vdd inside them over the pmos rows, pad
# buses in the middle; each stripe joined at both ends by a strap (vss 0 to 2 um from the edge,
# vdd 3.64 to 5.64), so a leg in the middle is fed from both sides
lassign [leg::band vss] s1 s2
lassign [leg::band vdd] d1 d2
lassign [leg::band pad] b1 b2
lassign [leg::span pad] p1 p2
set bx1 [expr {$x0 + $p1}]
set bx2 [expr {$x0 + 15 * $leg::pitch + $p2}]
foreach y0 [list 0 [expr {2 * $ymid}]] m {1 -1} {
    rect metal6 0 [expr {$y0 + $m * $s1}] $xr [expr {$y0 + $m * $s2}]
    rect metal6 3.64 [expr {$y0 + $m * ($s2 + 1.64)}] [expr {$xr - 3.64}] [expr {$y0 + $m * $d2}]
    rect metal6 $bx1 [expr {$y0 + $m * $b1}] $bx2 [expr {$y0 + $m * $b2}]
}

# pad taps: one small pin at the middle of each bus, where the pad connects
set xm [expr {($bx1 + $bx2) / 2.0}]
set bm [expr {($b1 + $b2) / 2.0}]
tag padp metal6 [expr {$xm - 1.0}] [expr {$bm - 1.0}] [expr {$xm + 1.0}] [expr {$bm + 1.0}]
tag padn metal6 [expr {$xm - 1.0}] [expr {2 * $ymid - $bm - 1.0}] [expr {$xm + 1.0}] [expr {2 * $ymid - $bm + 1.0}]
tag vss metal6 0 0.5 2.0 [expr {2 * $ymid - 0.5}]
tag vdd metal6 3.64 [expr {$s2 + 1.64}] 5.64 [expr {2 * $ymid - $s2 - 1.64}]

# the same pins at the right end: the level above feeds both ends
rect metal6 [expr {$xr - 2.0}] 0.5 $xr [expr {2 * $ymid - 0.5}]
label vss c metal6
rect metal6 [expr {$xr - 5.64}] [expr {$s2 + 1.64}] [expr {$xr - 3.64}] [expr {2 * $ymid - $s2 - 1.64}]
label vdd c metal6

select top cell
gds write $out/sst_out.gds
quit -noprompt
