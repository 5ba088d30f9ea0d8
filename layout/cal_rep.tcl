random seed 1
set out build/gds
file mkdir $out
load cal_rep -silent
units microns
source [file join [file dirname [info script]] leg.tcl]

set p $leg::pitch
set x0 9.05       ;# first leg, as in sst_out
set xh [expr {$x0 + 16 * $p}]                  ;# the half leg, one pitch past the row
set xr [expr {2 * $x0 + 16 * $p}]              ;# sst_out's width and the half leg's pitch
set ab [expr {[lindex [leg::band pad] 1] + 1.545}]   ;# the switches' diffusion: TopMetal1 1.68 from the bus
set ymid [expr {$ab + 8.85}]   ;# switch bars 1.64 of TopMetal1 apart at the middle
set top [expr {2 * $ymid}]
set dy [expr {$ab - 19.15}]    ;# the middle's items below are placed for ab = 19.15

proc Y {v} { return [expr {$v + $::dy}] }

proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1, $x2)}]]um [f [expr {min($y1, $y2)}]]um [f [expr {max($x1, $x2)}]]um [f [expr {max($y1, $y2)}]]um
    paint $layer
}

# drawing frames for leg.tcl's procedures: y measured from the block's lower edge (side dn) or
# its upper edge (side up)
proc frame {side} {
    global top
    set leg::ox 0
    if {$side eq "dn"} { set leg::oy 0; set leg::my 1 } else { set leg::oy $top; set leg::my -1 }
}

proc y {v} { return [expr {$leg::oy + $leg::my * $v}] }

proc place {def x y} {
    select clear
    if {$leg::my < 0} {
        getcell $def child 0 0 parent [f $x]um [f [y $y]]um v
    } else {
        getcell $def child 0 0 parent [f $x]um [f [y $y]]um
    }
}

# the leg's gate pins: kept as shapes here, named at the end in the schematic's order
set pins [dict create]
proc leg::pin {name layer x1 y1 x2 y2} {
    variable ox; variable oy; variable my
    rect $layer $x1 $y1 $x2 $y2
    dict set ::pins $name [list $layer [expr {$ox + $x1}] [expr {$oy + $my * $y1}] [expr {$ox + $x2}] [expr {$oy + $my * $y2}]]
}

proc lane {name} { return [lrange [dict get $::pins $name] 1 end] }

proc mark {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# metal a to b over a box, Via1 to Via4 as in the leg; TopVia1 0.35 inside the box, so that
# TopMetal1 drawn to the box encloses it by 0.42
proc stack {a b x1 y1 x2 y2} {
    for {set k $a} {$k <= $b} {incr k} { leg::rect metal$k $x1 $y1 $x2 $y2 }
    for {set k $a} {$k < $b} {incr k} {
        if {$k == 5} {
            leg::rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
        } else {
            leg::vias via$k [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        }
    }
}

proc port_on {name layer x1 y1 x2 y2} {
    mark $name $layer $x1 $y1 $x2 $y2
    port make
}

# legs
leg::cells
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$x0 + $i * $p}]
    leg::draw d$i $x 0 1
    leg::draw u$i $x $top -1
}

# half legs: the leg's cells at half the fingers, and a second rppd of the leg beside the first,
# between it and the row, with its upper head under the bus
set leg::nmos_nf [expr {$leg::nmos_nf / 2}]
set leg::pmos_nf [expr {$leg::pmos_nf / 2}]
leg::cells
set rppd [lindex $leg::cells 2]
leg::draw dh $xh 0 1
leg::draw uh $xh $top -1
set h [leg::heights]
set cyr [dict get $h cyr]
set e [dict get $h e]
set dxp $leg::dxp
set st $leg::stack
set hx $leg::headx
set ptop [expr {$cyr + $e + $leg::headp - 0.2}]   ;# top of a pad stack
set bx [expr {$dxp - 2 * $st - 2.35}]     ;# 1.75 of TopMetal1 between its pad stack and the first rppd's
set hw [expr {$leg::rppd_w / 2.0 + 0.2}]
foreach side {dn up} {
    frame $side
    set leg::ox $xh
    place $rppd [expr {$xh + $bx}] $cyr
    # heads as the leg draws its own
    foreach s {-1 1} x [list $hx $leg::headp] {
        set y1 [expr {$cyr + $s * ($e + 0.095)}]; set y2 [expr {$cyr + $s * ($e + $x)}]
        leg::rect metal1 [expr {$bx - $hw}] $y1 [expr {$bx + $hw}] $y2
        set y1 [expr {$cyr + $s * ($e + 0.055)}]; set y2 [expr {$cyr + $s * ($e + $x - 0.2)}]
        leg::rect metal2 [expr {$bx - $hw + 0.2}] $y1 [expr {$bx + $hw - 0.2}] $y2
        set y1 [expr {$cyr + $s * ($e + 0.56)}]; set y2 [expr {$cyr + $s * ($e + $x - 0.25)}]
        leg::vias via1 [expr {$bx - $hw + 0.25}] [expr {min($y1, $y2)}] [expr {$bx + $hw - 0.25}] [expr {max($y1, $y2)}]
    }
    leg::layers 2 6 [expr {$bx - $st}] [expr {$cyr + $e + 0.055}] [expr {$bx + $st}] $ptop
    # the first rppd's pad stack is under no bus: TopMetal1 around its TopVia1
    leg::rect metal6 [expr {$dxp - $st - 0.3}] [expr {$cyr + $e - 0.245}] [expr {$dxp + $st + 0.3}] [expr {$ptop + 0.3}]
    # lower head to the first rppd's pad stack on Metal3, beside the second's
    set y1 [expr {$cyr - $e - $hx + 0.2}]; set y2 [expr {$cyr - $e - 0.055}]
    leg::rect metal3 [expr {$bx - $hw + 0.2}] $y1 [expr {$dxp - 3.0}] $y2
    leg::vias via2 [expr {$bx - $hw + 0.25}] [expr {$y1 + 0.05}] [expr {$bx + $hw - 0.25}] [expr {$y2 - 0.05}]
    leg::rect metal3 [expr {$dxp - 3.0}] $y1 [expr {$dxp - $st + 0.4}] $ptop
    # at half the fingers the supply bars' pieces beside the drain column are too short for
    # TopVia1: a stack of up to 1.7 um beside their left end reaches the stripes, 0.24 clear of the
    # last leg's pmos gate lane
    foreach y0 [list [dict get $h vss0] [dict get $h vdd0]] r [list [expr {$leg::nmos_nf * 0.255 + 0.59}] [expr {$dxp + $leg::pmos_nf * 0.255 + 0.59}]] {
        stack 1 6 [expr {max(-$r - 2.0, 0.34 - $p / 2.0)}] $y0 [expr {-$r - 0.3}] [expr {$y0 + $leg::hb}]
        leg::rect metal1 [expr {-$r - 0.4}] $y0 [expr {-$r + 0.1}] [expr {$y0 + $leg::hb}]
    }
}

# TopMetal1 as in sst_out, one pitch longer
lassign [leg::band vss] s1 s2
lassign [leg::band vdd] d1 d2
lassign [leg::band pad] b1 b2
lassign [leg::span pad] p1 p2
set bx1 [expr {$x0 + $p1}]
set bx2 [expr {$x0 + 15 * $p + $p2}]
set xm [expr {($bx1 + $bx2) / 2.0}]
set bm [expr {($b1 + $b2) / 2.0}]
set bxh [expr {$xh + $bx + $st + 0.27}]
foreach side {dn up} {
    frame $side
    leg::rect metal6 0 $s1 $xr $s2
    leg::rect metal6 3.64 [expr {$s2 + 1.64}] [expr {$xr - 3.64}] $d2
    leg::rect metal6 $bx1 $b1 $bx2 $b2
    leg::rect metal6 $bx2 $b1 $bxh $b2
}
rect metal6 0 0.5 2.0 [expr {$top - 0.5}]
rect metal6 [expr {$xr - 2.0}] 0.5 $xr [expr {$top - 0.5}]
rect metal6 3.64 [expr {$s2 + 1.64}] 5.64 [expr {$top - $s2 - 1.64}]
rect metal6 [expr {$xr - 5.64}] [expr {$s2 + 1.64}] [expr {$xr - 3.64}] [expr {$top - $s2 - 1.64}]

# device generators, each size once
proc nmos {w nf {c b}} {
    return [leg::gen sg13g2::sg13_lv_nmos w $w l 0.13 nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 \
                diffcov 100 topc [expr {$c eq "t"}] botc [expr {$c eq "b"}]]
}
proc pmos {w nf} {
    return [leg::gen sg13g2::sg13_lv_pmos w $w l 0.13 nf $nf guard 0 conn_gates 1 viasrc 0 viadrn 0 \
                diffcov 100 topc 0 botc 1]
}

# a switch: nmos of 3 um fingers with its gate bar at ab - 0.32 (ab its diffusion's lower edge),
# drains by Via1 to a Metal2 plate stacked to TopMetal1, sources up in Metal1 to a bar stacked to
# TopMetal1 1.6 above the diffusion
set sw_w 3.0
proc current_switch {def nf cx ab} {
    global sw_w
    set cy [expr {$ab - 0.095 + $sw_w / 2.0}]
    place $def $cx $cy
    set at [expr {$ab + $sw_w}]
    set sn [expr {$nf * 0.51 / 2.0}]
    set leg::ox $cx
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {-$sn + 0.51 * $k}]
        if {$k % 2} {
            leg::rect via1 [expr {$sx - 0.1}] [expr {$ab + 0.185}] [expr {$sx + 0.1}] [expr {$at - 0.12}]
        } else {
            leg::rect metal1 [expr {$sx - 0.13}] [expr {$at - 0.08}] [expr {$sx + 0.13}] [expr {$at + 1.75}]
        }
    }
    stack 2 6 [expr {-$sn + 0.34}] [expr {$ab + 0.135}] [expr {$sn - 0.34}] [expr {$at - 0.07}]
    stack 1 6 [expr {-$sn - 0.13}] [expr {$at + 1.7}] [expr {$sn + 0.13}] [expr {$at + 3.7}]
    leg::rect metal2 [expr {-$sn}] [expr {$ab - 0.52}] [expr {$sn}] [expr {$ab - 0.12}]
    set leg::ox 0
    return [list [expr {$cx - $sn}] [expr {$cx + $sn}]]
}

# an inverter: nmos (gate contact above) over a vss rail, pmos (gate contact below) under a vdd
# rail; the output is a Metal2 lane 0.7 right of the devices, the input a Metal2 plate between
# the gates. ab: the nmos diffusion's lower edge; gap: nmos top to pmos bottom, at least 1.4:
# Magic draws nBuLay under a well with a tap, 1 um from unrelated N+ diffusion
proc inverter {cx ab wn wp gap} {
    set n [nmos $wn 1 t]
    set q [pmos $wp 1]
    set atn [expr {$ab + $wn}]
    set abp [expr {$ab + $wn + $gap}]
    set atp [expr {$abp + $wp}]
    place $n $cx [expr {$ab + 0.095 + $wn / 2.0}]
    place $q $cx [expr {$abp - 0.095 + $wp / 2.0}]
    set leg::ox $cx
    # sources to the rails, drains by Via1 to the lane
    leg::rect metal1 -0.385 [expr {$ab - 0.75}] -0.125 [expr {$atn - 0.07}]
    leg::rect metal1 -0.385 [expr {$abp + 0.07}] -0.125 [expr {$atp + 0.75}]
    leg::rect metal1 0.125 [expr {$ab - 0.5}] 0.385 [expr {$atn - 0.07}]
    leg::rect metal1 0.125 [expr {$abp + 0.07}] 0.385 [expr {$atp + 0.5}]
    leg::rect via1 0.155 [expr {$ab - 0.47}] 0.355 [expr {$ab - 0.17}]
    leg::rect via1 0.155 [expr {$atp + 0.17}] 0.355 [expr {$atp + 0.47}]
    leg::rect metal2 0.155 [expr {$ab - 0.5}] 0.9 [expr {$ab - 0.14}]
    leg::rect metal2 0.155 [expr {$atp + 0.14}] 0.9 [expr {$atp + 0.5}]
    leg::rect metal2 0.7 [expr {$ab - 0.5}] 0.9 [expr {$atp + 0.5}]
    leg::rect metal2 -0.255 [expr {$atn + 0.12}] 0.255 [expr {$abp - 0.12}]
    set leg::ox 0
    return [list [expr {$atn + 0.12}] [expr {$abp - 0.12}] $atp]
}

# supply rails of a row of inverters: Metal1 over a ptap (vss) or an ntap in the nwell (vdd)
proc rail {kind x1 x2 y1 y2 {t1 ""} {t2 ""}} {
    leg::rect metal1 $x1 $y1 $x2 $y2
    if {$t1 ne ""} { set x1 $t1; set x2 $t2 }
    if {$kind eq "vss"} {
        leg::rect ptap $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
        leg::rect ptapc [expr {$x1 + 0.07}] [expr {$y1 + 0.14}] [expr {$x2 - 0.07}] [expr {$y2 - 0.14}]
    } else {
        leg::rect ntap $x1 [expr {$y1 + 0.07}] $x2 [expr {$y2 - 0.07}]
        leg::rect ntapc [expr {$x1 + 0.07}] [expr {$y1 + 0.14}] [expr {$x2 - 0.07}] [expr {$y2 - 0.14}]
    }
}

# gate ties: pull-down legs' pmos to a vdd rail under the pin edge, pull-up legs' nmos to the
# inverters' vss rail over theirs; vdd reaches both on Metal5 under the vss stripes
set tie_end [expr {[lindex [lane pg_dh] 2] + 0.3}]
set jx1 [expr {$xr - 5.5}]; set jx2 [expr {$xr - 3.8}]   ;# under the right vdd strap, clear of the half leg
frame dn
leg::rect metal1 3.7 -1.2 $jx2 -0.6
foreach i [concat [lsort -integer [lmap k [dict keys $pins] {if {[regexp {^pg_d(\d+)$} $k -> n]} {set n} else continue}]] h] {
    lassign [lane pg_d$i] x1 - x2 -
    rect metal2 [expr {$x1 - 0.1}] -1.2 [expr {$x2 + 0.1}] 0
    rect via1 [expr {$x1 - 0.05}] -1.15 [expr {$x2 + 0.05}] -0.65
}
leg::rect metal5 $jx1 -1.2 $jx2 [expr {$s2 + 3.2}]
stack 1 5 $jx1 -1.2 $jx2 -0.6
leg::rect via5 [expr {$jx1 + 0.3}] [expr {$s2 + 2.0}] [expr {$jx2 - 0.3}] [expr {$s2 + 2.85}]

# pull-up legs' inverters above the upper pin edge
set iab [expr {$top + 1.45}]
frame dn
foreach i [concat [lsort -integer [lmap k [dict keys $pins] {if {[regexp {^pg_u(\d+)$} $k -> n]} {set n} else continue}]] h] {
    lassign [lane pg_u$i] x1 - x2 -
    lassign [inverter [expr {$x1 + 0.1 - 0.8}] $iab 0.3 0.6 1.4] g1 g2 atp
    dict set inputs $i [list [expr {$x1 + 0.1 - 0.8}] $g1 $g2]
    rect metal2 $x1 $top $x2 [expr {$iab - 0.2}]
    lassign [lane ng_u$i] x1 - x2 -
    rect metal2 $x1 $top $x2 [expr {$iab - 0.6}]
    rect metal2 [expr {$x1 - 0.1}] [expr {$iab - 1.2}] [expr {$x2 + 0.1}] [expr {$iab - 0.6}]
    rect via1 [expr {$x1 - 0.05}] [expr {$iab - 1.15}] [expr {$x2 + 0.05}] [expr {$iab - 0.77}]
}
set vss_rail [list [expr {$iab - 1.2}] [expr {$iab - 0.72}]]
set vdd_rail [list [expr {$atp + 0.72}] [expr {$atp + 1.2}]]
rail vss 0.2 [expr {$xr - 0.2}] {*}$vss_rail
rail vdd 3.7 $jx2 {*}$vdd_rail 3.7 $tie_end
leg::rect nwell 0.9 [expr {$iab + 0.3 + 1.4 - 0.31}] [expr {$tie_end + 0.4}] [expr {[lindex $vdd_rail 1] + 0.5}]
foreach x [list 0 [expr {$xr - 2.0}]] {
    rect metal6 $x [expr {$top - 1.0}] [expr {$x + 2.0}] [lindex $vss_rail 1]
    stack 1 5 [expr {$x + 0.2}] [expr {$top - 2.0}] [expr {$x + 1.8}] [lindex $vss_rail 1]
    rect via5 [expr {$x + 0.3}] [expr {$top - 2.0}] [expr {$x + 1.7}] [expr {[lindex $vss_rail 1] - 0.3}]
}
leg::rect metal5 $jx1 [expr {$top - $s2 - 3.2}] $jx2 [lindex $vdd_rail 1]
stack 1 5 $jx1 [lindex $vdd_rail 0] $jx2 [lindex $vdd_rail 1]
leg::rect via5 [expr {$jx1 + 0.3}] [expr {$top - $s2 - 2.85}] [expr {$jx2 - 0.3}] [expr {$top - $s2 - 2.0}]

# switches: 6 mA from each bench pin to its bus's tap, in two halves beside the sense lane
set swd [nmos $sw_w 80]
set swr [nmos $sw_w 48]
foreach side {dn up} {
    frame $side
    lassign [current_switch $swd 80 [expr {$xm - 24.0}] $ab] l1 l2
    lassign [current_switch $swd 80 [expr {$xm + 24.0}] $ab] r1 r2
    # TopMetal1 across the halves, and the force from the plate to the tap
    leg::rect metal6 [expr {$l1 + 0.34}] [expr {$ab + 0.135}] [expr {$r2 - 0.34}] [expr {$ab + $sw_w - 0.07}]
    leg::rect metal6 [expr {$l1 - 0.13}] [expr {$ab + $sw_w + 1.7}] [expr {$r2 + 0.13}] [expr {$ab + $sw_w + 3.7}]
    leg::rect metal6 [expr {$xm - 1.0}] [expr {$b2 - 0.1}] [expr {$xm + 1.0}] [expr {$ab + 0.235}]
    leg::rect metal2 $l2 [expr {$ab - 0.52}] $r1 [expr {$ab - 0.12}]
    # the sense: from the tap down to Metal5, to the block's left side
    leg::rect via5 [expr {$xm - 0.5}] [expr {$bm - 0.5}] [expr {$xm + 0.5}] [expr {$bm + 0.5}]
    leg::rect metal5 [expr {$xm - 0.6}] [expr {$bm - 0.6}] [expr {$xm + 0.6}] [expr {$bm + 0.6}]
    leg::rect metal5 [expr {$xm - 0.4}] [expr {$bm - 0.6}] [expr {$xm + 0.4}] [expr {$ymid - 0.75}]
    leg::rect metal5 8.0 [expr {$ymid - 1.25}] [expr {$xm + 0.4}] [expr {$ymid - 0.75}]
    dict set tap $side [list [expr {$xm - 1.0}] [y [expr {$bm - 1.0}]] [expr {$xm + 1.0}] [y [expr {$bm + 1.0}]]]
    dict set sense $side [list 8.0 [y [expr {$ymid - 1.25}]] 9.0 [y [expr {$ymid - 0.75}]]]
    dict set bench $side [list [expr {$xm - 1.0}] [y [expr {$ab + $sw_w + 1.7}]] [expr {$xm + 1.0}] [y [expr {$ab + $sw_w + 3.7}]]]
    set gate_end($side) $r2
}

# rcal switch beside the pull-up switch; its gate bar on the same line
frame up
set cr [expr {$r2 + 0.13 + 1.8 + 24 * 0.51 + 0.13}]
lassign [current_switch $swr 48 $cr $ab] q1 q2
leg::rect metal2 $r2 [expr {$ab - 0.52}] $q1 [expr {$ab - 0.12}]
set irc_box [list [expr {$cr - 1.0}] [y [expr {$ab + 0.5}]] [expr {$cr + 1.0}] [y [expr {$ab + 2.5}]]]
set rcal_box [list [expr {$cr - 1.0}] [y [expr {$ab + $sw_w + 1.7}]] [expr {$cr + 1.0}] [y [expr {$ab + $sw_w + 3.7}]]]


# cal_on buffer: calb, then calt to the switches' gates
frame dn
set nab [Y 20.8]
lassign [inverter 124.0 $nab 0.5 1.0 5.9] c1 c2 atp
lassign [inverter 127.0 $nab 2.0 4.0 1.4] - - -
set cal_on_box [list 123.745 $c1 124.255 $c2]
rail vss 123.3 158.8 [expr {$nab - 1.2}] [expr {$nab - 0.72}]
rail vdd 123.3 155.1 [expr {$atp + 0.72}] [expr {$atp + 1.2}] 123.3 128.1
leg::rect nwell 122.9 [expr {$nab + 2.0 + 1.4 - 0.31}] 128.4 [expr {$atp + 1.51}]
stack 1 6 157.1 [expr {$nab - 2.3}] 158.7 [expr {$nab - 0.72}]
stack 1 6 153.4 [expr {$atp + 0.72}] 155.1 [expr {$atp + 2.3}]
leg::rect metal2 124.8 [Y 23.3] 126.8 [Y 23.7]
set ga [expr {$ab - 0.52}]; set gb [expr {$ab - 0.12}]
leg::rect metal2 127.7 $ga 127.9 [expr {$nab - 0.3}]
leg::rect metal2 $gate_end(dn) $ga 147.25 $gb
stack 2 4 146.75 $ga 147.25 $gb
leg::rect metal4 146.75 $ga 147.25 [expr {$top - $ga}]
frame up
leg::rect metal2 $q2 $ga 147.25 $gb
stack 2 4 146.75 $ga 147.25 $gb

# the rcal switch's pmos: takes rcal to the rail with the board's resistor open
frame dn
set rp [pmos 4.0 1]
place $rp 149.5 [Y 32.905]
leg::rect metal2 [expr {$cr + 11.0}] [Y 34.0] 149.35 [Y 34.6]
leg::rect via1 149.145 [Y 34.1] 149.345 [Y 34.5]
leg::rect metal2 [expr {$cr + 11.0}] [Y 31.3] 149.9 [Y 31.9]
leg::rect via1 149.655 [Y 31.4] 149.855 [Y 31.8]
leg::rect metal2 149.245 [Y 30.68] 151.35 [Y 30.88]
stack 2 3 150.85 [Y 30.55] 151.35 [Y 31.0]
# a well under 2.28 um reads back from GDS as a pnp's: 2.4 wide
leg::rect nwell 148.3 [Y 30.69] 150.7 [Y 36.6]
rail vdd 148.7 155.1 [Y 35.6] [Y 36.2] 148.9 150.1
stack 1 6 153.4 [Y 34.9] 155.1 [Y 36.6]
leg::rect metal2 124.6 [Y 25.45] 125.0 [Y 25.95]
leg::rect via2 124.7 [Y 25.55] 124.9 [Y 25.85]
leg::rect metal3 124.6 [Y 25.45] 151.35 [Y 25.95]
leg::rect metal3 150.85 [Y 25.45] 151.35 [Y 31.0]

# the half input to both half legs, on Metal4 beside the right supply straps
lassign [lane ng_dh] x1 - x2 -
leg::rect metal2 $x1 -2.0 $x2 0
leg::rect metal2 $x1 -2.0 153.1 -1.6
stack 2 4 152.5 -2.1 153.1 -1.5
lassign [dict get $inputs h] xc g1 g2
set ym [expr {($g1 + $g2) / 2.0}]
leg::rect metal4 152.6 -2.0 153.0 [expr {$ym + 0.3}]
stack 3 4 152.5 [expr {$ym - 0.3}] 153.1 [expr {$ym + 0.3}]
leg::rect metal3 [expr {$xc - 0.2}] [expr {$ym - 0.2}] 153.1 [expr {$ym + 0.2}]
leg::rect via2 [expr {$xc - 0.1}] [expr {$ym - 0.1}] [expr {$xc + 0.1}] [expr {$ym + 0.1}]

# ports in the schematic's order, then names of inner nets
for {set i 0} {$i < 16} {incr i} {
    lassign [dict get $inputs $i] xc g1 g2
    port_on eu$i metal2 [expr {$xc - 0.255}] $g1 [expr {$xc + 0.255}] $g2
}
for {set i 0} {$i < 16} {incr i} { port_on ed$i metal2 {*}[lane ng_d$i] }
port_on half metal2 {*}[lane ng_dh]
port_on cal_on metal2 {*}$cal_on_box
port_on ical_up metal6 {*}[dict get $bench up]
port_on ical_dn metal6 {*}[dict get $bench dn]
port_on irc metal6 {*}$irc_box
port_on rcal metal6 {*}$rcal_box
port_on repup metal5 {*}[dict get $sense up]
port_on repdn metal5 {*}[dict get $sense dn]
port_on vdd metal6 3.64 [expr {$s2 + 1.64}] 5.64 [expr {$top - $s2 - 1.64}]
port_on vss metal6 0 0.5 2.0 [expr {$top - 0.5}]
mark vdd metal6 [expr {$xr - 5.64}] [expr {$s2 + 1.64}] [expr {$xr - 3.64}] [expr {$top - $s2 - 1.64}]
mark vss metal6 [expr {$xr - 2.0}] 0.5 $xr [expr {$top - 0.5}]
# the taps: where the force meets the bus and the sense leaves it
mark repdn metal6 {*}[dict get $tap dn]
mark repup metal6 {*}[dict get $tap up]
for {set i 0} {$i < 16} {incr i} { mark eub$i metal2 {*}[lane pg_u$i] }
mark halfb metal2 {*}[lane pg_uh]
mark calt metal2 147.25 [Y 18.63] 146.75 [Y 19.03]
mark calb metal3 130.0 [Y 25.45] 131.0 [Y 25.95]

select top cell
gds write $out/cal_rep.gds
quit -noprompt
