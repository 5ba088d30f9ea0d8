random seed 1
set out build/gds
file mkdir $out
load sst_out -silent
units microns

set pitch 8.8     ;# pmos with its ntap ring is 8.06 wide; nwells 0.74 apart (NW.b 0.62)
set x0 3.5        ;# room for the vss strap on the left, the vdd stripe beyond it
set ymid 19.5     ;# axis between the two pad buses
set side p

proc f {v} { return [format %.3f $v] }

# y of side p, mirrored about ymid for side n
proc Y {y} {
    global side ymid
    if {$side eq "n"} { return [expr {2.0 * $ymid - $y}] }
    return $y
}

proc rect {layer x1 y1 x2 y2} {
    set ya [Y $y1]; set yb [Y $y2]
    if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
    box [f $x1]um [f $ya]um [f $x2]um [f $yb]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one device cell each, placed by its origin (the generators draw about their centre)
proc gen {gencell args} {
    box 0 0 0 0
    magic::gencell $gencell tmp {*}$args
    select cell tmp
    set def [instance list celldef]
    delete
    return $def
}

proc place {def cx cy} {
    select clear
    getcell $def child 0 0 parent [f $cx]um [f [Y $cy]]um
}

# contacts on half of each nmos finger and a third of each pmos one (two to three a strip):
# a drain strip's Metal1 then faces its sources over that length only
set nmos [gen sg13g2::sg13_lv_nmos w 1.2 l 0.13 nf 8 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 50]   ;# 8 x 1.2 um, as the schematic
set pmos [gen sg13g2::sg13_lv_pmos w 2.2 l 0.13 nf 12 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 30]  ;# 12 x 2.2 um
set rppd [gen sg13g2::rppd w 1.0 l 1.57 bar 0 guard 0]   ;# the replica's size; the nmos rings tap the substrate

# leg-local heights (side p, from the gate pins at the bottom edge)
set cyn 4.0       ;# nmos centre
set cyp 8.6       ;# pmos centre: its nwell 1.08 above the nmos ptap ring
set cyr 12.8      ;# rppd centre: its pSD 0.6 above the nwell
set bus0 15.0     ;# pad bus, 1.5 um of Metal5: its edges are most of its capacitance
set bus1 16.5

# a supply bar up to the TopMetal1 stripe above it
proc drop {x y1 y2} {
    set yc [expr {($y1 + $y2) / 2.0}]
    rect via3 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal4 [expr {$x - 0.25}] [expr {$yc - 0.25}] [expr {$x + 0.25}] [expr {$yc + 0.25}]
    rect via4 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    rect via5 [expr {$x - 0.31}] [expr {$yc - 0.31}] [expr {$x + 0.31}] [expr {$yc + 0.31}]
}

proc leg {i} {
    global pitch x0 side nmos pmos rppd cyn cyp cyr bus0 bus1
    set x [expr {$x0 + $i * $pitch}]
    set cxn [expr {$x + 3.2}]
    set cxp [expr {$x + 4.4}]
    set xd $cxn
    place $nmos $cxn $cyn
    place $pmos $cxp $cyp
    place $rppd $xd $cyr

    # nmos: outer strips (even) to vss at their upper ends, the four inner ones (drain) at their
    # lower ends, so that no source piece of Metal2 runs beside a drain piece
    for {set k 0} {$k <= 8} {incr k} {
        set sx [expr {$cxn - 2.04 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$sx - 0.13}] [expr {$cyn - 0.1}] [expr {$sx + 0.13}] [expr {$cyn + 0.465}]
            rect via1 [expr {$sx - 0.13}] [expr {$cyn - 0.025}] [expr {$sx + 0.13}] [expr {$cyn + 0.265}]
            rect via2 [expr {$sx - 0.13}] [expr {$cyn + 0.175}] [expr {$sx + 0.13}] [expr {$cyn + 0.465}]
        } else {
            rect metal2 [expr {$sx - 0.13}] [expr {$cyn - 0.465}] [expr {$sx + 0.13}] [expr {$cyn + 0.1}]
            rect via1 [expr {$sx - 0.13}] [expr {$cyn - 0.265}] [expr {$sx + 0.13}] [expr {$cyn + 0.025}]
            rect via2 [expr {$sx - 0.13}] [expr {$cyn - 0.465}] [expr {$sx + 0.13}] [expr {$cyn - 0.175}]
        }
    }
    rect metal3 [expr {$cxn - 1.66}] [expr {$cyn - 0.465}] [expr {$cxn + 1.66}] [expr {$cyn - 0.175}]
    foreach s {-1 1} {
        set rx [expr {$cxn + $s * 2.55}]
        rect metal2 [expr {$rx - 0.13}] [expr {$cyn - 0.1}] [expr {$rx + 0.13}] [expr {$cyn + 0.465}]
        rect via1 [expr {$rx - 0.13}] [expr {$cyn + 0.175}] [expr {$rx + 0.13}] [expr {$cyn + 0.465}]
        rect via2 [expr {$rx - 0.13}] [expr {$cyn + 0.175}] [expr {$rx + 0.13}] [expr {$cyn + 0.465}]
    }
    foreach s {-1 1} {
        drop [expr {$cxn + $s * 2.55}] [expr {$cyn + 0.175}] [expr {$cyn + 0.465}]
    }
    # nmos gate: the generator's lower gate bar, down to the pin at the bottom edge
    rect metal2 [expr {$cxn + 0.155}] 0 [expr {$cxn + 0.355}] [expr {$cyn - 0.72}]
    tag ng_${side}$i metal2 [expr {$cxn + 0.155}] 0 [expr {$cxn + 0.355}] 0.3

    # pmos: the same split, sources (even) to vdd at their upper ends
    for {set k 0} {$k <= 12} {incr k} {
        set sx [expr {$cxp - 3.06 + 0.51 * $k}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$sx - 0.13}] [expr {$cyp + 0.2}] [expr {$sx + 0.13}] [expr {$cyp + 0.8}]
            rect via1 [expr {$sx - 0.13}] [expr {$cyp + 0.225}] [expr {$sx + 0.13}] [expr {$cyp + 0.515}]
            rect via2 [expr {$sx - 0.13}] [expr {$cyp + 0.41}] [expr {$sx + 0.13}] [expr {$cyp + 0.75}]
        } else {
            rect metal2 [expr {$sx - 0.13}] [expr {$cyp - 0.8}] [expr {$sx + 0.13}] [expr {$cyp - 0.2}]
            rect via1 [expr {$sx - 0.13}] [expr {$cyp - 0.515}] [expr {$sx + 0.13}] [expr {$cyp - 0.225}]
            rect via2 [expr {$sx - 0.13}] [expr {$cyp - 0.75}] [expr {$sx + 0.13}] [expr {$cyp - 0.41}]
        }
    }
    rect metal3 [expr {$cxp - 2.68}] [expr {$cyp - 0.75}] [expr {$cxp + 2.68}] [expr {$cyp - 0.41}]
    foreach s {-1 1} {
        set rx [expr {$cxp + $s * 3.57}]
        rect metal2 [expr {$rx - 0.13}] [expr {$cyp + 0.2}] [expr {$rx + 0.13}] [expr {$cyp + 0.8}]
        rect via1 [expr {$rx - 0.13}] [expr {$cyp + 0.41}] [expr {$rx + 0.13}] [expr {$cyp + 0.75}]
        rect via2 [expr {$rx - 0.13}] [expr {$cyp + 0.41}] [expr {$rx + 0.13}] [expr {$cyp + 0.75}]
    }
    foreach s {-1 1} {
        drop [expr {$cxp + $s * 3.57}] [expr {$cyp + 0.41}] [expr {$cyp + 0.75}]
    }
    # pmos gate: a lane beside the nmos from the generator's lower gate bar to the bottom edge
    rect metal2 [expr {$cxp + 2.705}] 0 [expr {$cxp + 2.905}] [expr {$cyp - 1.22}]
    tag pg_${side}$i metal2 [expr {$cxp + 2.705}] 0 [expr {$cxp + 2.905}] 0.3

    # drain strap: Metal4 from the nmos drain bar past the pmos drain bar to the rppd's lower head
    rect via3 [expr {$xd - 0.2}] [expr {$cyn - 0.465}] [expr {$xd + 0.2}] [expr {$cyn - 0.175}]
    rect via3 [expr {$xd - 0.2}] [expr {$cyp - 0.75}] [expr {$xd + 0.2}] [expr {$cyp - 0.41}]
    rect via2 [expr {$xd - 0.3}] [expr {$cyr - 1.17}] [expr {$xd + 0.3}] [expr {$cyr - 0.88}]
    rect via3 [expr {$xd - 0.3}] [expr {$cyr - 1.17}] [expr {$xd + 0.3}] [expr {$cyr - 0.88}]
    rect metal4 [expr {$xd - 0.2}] [expr {$cyn - 0.465}] [expr {$xd + 0.2}] [expr {$cyr - 0.88}]

    # pad end: the upper head up to the pad bus
    rect via2 [expr {$xd - 0.3}] [expr {$cyr + 0.88}] [expr {$xd + 0.3}] [expr {$cyr + 1.17}]
    rect via3 [expr {$xd - 0.3}] [expr {$cyr + 0.88}] [expr {$xd + 0.3}] [expr {$cyr + 1.17}]
    rect via4 [expr {$xd - 0.3}] [expr {$cyr + 0.88}] [expr {$xd + 0.3}] [expr {$cyr + 1.17}]
    rect metal5 [expr {$xd - 0.3}] [expr {$cyr + 0.88}] [expr {$xd + 0.3}] $bus0
}

# TopMetal1 stripes, 1.8 um: vss over each nmos row, vdd over each pmos row (1.6 ohm end to end),
# joined by straps at the left (vss) and right (vdd) edges, 1.7 um clear of the other net's stripe ends
set xl 0.0
set xr [expr {$x0 + 16 * $pitch + 2.5}]
foreach side {p n} {
    for {set i 0} {$i < 16} {incr i} { leg $i }
    rect metal3 $x0 [expr {$cyn + 0.175}] [expr {$x0 + 16 * $pitch}] [expr {$cyn + 0.465}]
    rect metal3 $x0 [expr {$cyp + 0.41}] [expr {$x0 + 16 * $pitch}] [expr {$cyp + 0.75}]
    rect metal6 $xl [expr {$cyn - 0.58}] [expr {$xr - 3.7}] [expr {$cyn + 1.22}]
    rect metal6 [expr {$xl + 3.7}] [expr {$cyp - 0.32}] $xr [expr {$cyp + 1.48}]
    tag pad$side metal5 [expr {$x0 + 2.9}] $bus0 [expr {$x0 + 15 * $pitch + 3.5}] $bus1
}
set side p
tag vss metal6 $xl [expr {$cyn - 0.58}] [expr {$xl + 2.0}] [expr {2 * $ymid - $cyn + 0.58}]
tag vdd metal6 [expr {$xr - 2.0}] [expr {$cyp - 0.32}] $xr [expr {2 * $ymid - $cyp + 0.32}]

select top cell
gds write $out/sst_out.gds
quit -noprompt
