namespace eval leg {
    # sizes: a half leg is drawn with half the fingers and two rppd in series
    variable nmos_w 0.44      ;# 14 x 0.44 um: one contact a strip, 0.28 mA a drain strip at 2 mA
    variable nmos_nf 14
    variable pmos_w 1.31      ;# 12 x 1.31 um
    variable pmos_nf 12
    variable pmos_cov 20      ;# the generator's middle contact; the leg adds one a strip
    variable rppd_w 2.8       ;# eight head contacts, 0.25 mA each at 2 mA (0.3 allowed)
    variable rppd_l 4.26      ;# 419 ohm at tt with its heads (25 ohm at this width)
    variable srcw 0.4         ;# source strips: 1 mA/um above 0.36 um, 0.36 mA below

    variable pitch 8.8        ;# pmos nwell 7.04 wide, the pmos gate lane between two legs
    variable dxp 0.0          ;# pmos over the nmos, the drain strap through both
    variable cw 0.6           ;# drain strap half width: 0.82 of Metal2's 2 mA/um at 2 mA
    variable gap 1.0          ;# vdd stacks clear of the strap: less drain capacitance
    variable hb 1.6           ;# supply bars: two rows of TopVia1, four of Via1 to Via4
    variable stack 1.4        ;# pad stack half width: the rppd head's less 0.2
    variable headx 1.6        ;# Metal1 beyond each rppd head: two rows of each cut
    variable headp 1.85       ;# at the pad end: 3 rows of Via1, 4 of Via2 to Via4, 2 of TopVia1
    variable cells {}
}

proc leg::f {v} { return [format %.3f $v] }

# a rectangle in leg coordinates
proc leg::rect {layer x1 y1 x2 y2} {
    variable ox; variable oy; variable my
    set ya [expr {$oy + $my * $y1}]; set yb [expr {$oy + $my * $y2}]
    if {$ya > $yb} { set t $ya; set ya $yb; set yb $t }
    box [f [expr {$ox + $x1}]]um [f $ya]um [f [expr {$ox + $x2}]]um [f $yb]um
    paint $layer
}

proc leg::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Via1 to Via4 in strips of three columns 0.3 apart: no strip is an array of more than 3 x 3
# (V1.b1), so the cuts keep their 0.22 spacing
proc leg::vias {layer x1 y1 x2 y2} {
    set x $x1
    while {$x2 - $x >= 0.2} {
        set w [expr {min(1.02, $x2 - $x)}]
        foreach s {1.02 0.61 0.2} { if {$w >= $s} { set w $s; break } }
        rect $layer $x $y1 [expr {$x + $w}] $y2
        set x [expr {$x + $w + 0.3}]
    }
}

# metal on levels a to b (6 is TopMetal1), with the cuts between them
proc leg::layers {a b x1 y1 x2 y2} {
    for {set k $a} {$k <= $b} {incr k} { rect metal$k $x1 $y1 $x2 $y2 }
    set c [list [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]]
    for {set k $a} {$k < $b} {incr k} {
        if {$k == 5} { rect via5 {*}$c } else { vias via$k {*}$c }
    }
}

proc leg::gen {gencell args} {
    box 0 0 0 0
    magic::gencell $gencell tmp {*}$args
    select cell tmp
    set def [instance list celldef]
    delete
    return $def
}

# nmos contacts on the whole of each finger, the one contact that a 0.44 um finger holds: a drain
# strip takes its two fingers' current at 0.28 mA (0.3 allowed). The nmos gates are contacted at
# their upper end and the pmos gates at their lower end, so that the two gate bars lie between the
# devices and the source strips reach their supply bars, vss below and vdd above, in Metal1; no
# guard ring, whose implant would come within 0.3 um of the gates' far ends (pSD.i, pSD.j): the
# taps are strips under the supply bars instead. The gate bars carry no Metal2, so that the drain
# strap can cross them.
proc leg::cells {} {
    variable nmos_w; variable nmos_nf; variable pmos_w; variable pmos_nf; variable pmos_cov
    variable rppd_w; variable rppd_l; variable cells
    set nmos [gen sg13g2::sg13_lv_nmos w $nmos_w l 0.13 nf $nmos_nf guard 0 conn_gates 1 \
                  viasrc 0 viadrn 0 viagate 0 diffcov 100 topc 1 botc 0]
    set pmos [gen sg13g2::sg13_lv_pmos w $pmos_w l 0.13 nf $pmos_nf guard 0 conn_gates 1 \
                  viasrc 0 viadrn 0 viagate 0 diffcov $pmos_cov topc 0 botc 1]
    set rppd [gen sg13g2::rppd w $rppd_w l $rppd_l bar 0 guard 0]
    set cells [list $nmos $pmos $rppd]
}

# heights of the leg's parts above the pin edge: the vss bar, the nmos, both gate bars (poly 0.225
# apart), the pmos, the vdd bar and the rppd, so that the drain strap crosses the vdd bar only
proc leg::heights {} {
    variable nmos_w; variable pmos_w; variable rppd_l; variable hb; variable headx
    set dbn [expr {-0.095 - $nmos_w / 2.0}]; set dtn [expr {-0.095 + $nmos_w / 2.0}]
    set dbp [expr {0.095 - $pmos_w / 2.0}]; set dtp [expr {0.095 + $pmos_w / 2.0}]
    set vss0 0.8
    set cyn [expr {$vss0 + $hb + 1.0 - $dbn}]   ;# the drain plate 1 um from the vss stack
    set cyp [expr {$cyn + $dtn - $dbp + 0.965}]
    set vdd0 [expr {$cyp + $dtp + 0.32}]
    set e [expr {$rppd_l / 2.0}]
    set cyr [expr {$vdd0 + $hb + 0.8 + $e + $headx}]
    return [dict create dbn $dbn dtn $dtn dbp $dbp dtp $dtp cyn $cyn cyp $cyp cyr $cyr \
                vss0 $vss0 vdd0 $vdd0 e $e]
}

# TopMetal1 over a leg, as {y1 y2} above the pin edge: the vss and vdd stripes, 1.64 apart over
# the gate bars and each 0.42 beyond its bar's TopVia1, the vdd stripe over the lower rppd head too
# for a common path under 0.5 ohm; the pad bus (0.32 beyond its TopVia1), leg::span about x
proc leg::band {what} {
    variable hb; variable stack
    set h [heights]
    set split [expr {[dict get $h cyn] + 0.8}]
    switch $what {
        vss { return [list 0.2 $split] }
        vdd { return [list [expr {$split + 1.64}] [expr {[dict get $h vdd0] + $hb + 1.85}]] }
        pad {
            set y [expr {[dict get $h cyr] + [dict get $h e]}]
            return [list [expr {$y + 0.105 - 0.32}] [expr {$y + 2.41 + 0.32}]]
        }
    }
}

proc leg::span {what} {
    variable dxp; variable stack
    return [list [expr {$dxp - $stack + 0.05 - 0.32}] [expr {$dxp + $stack - 0.05 + 0.32}]]
}

# one leg: nmos centre at x, gate pins pg_NAME and ng_NAME (Metal2) on the edge at y, mirror -1
# for a leg upside down (side n); the drain node stays inside the leg
proc leg::draw {name x y mirror} {
    variable ox; variable oy; variable my
    variable cells; variable nmos_nf; variable pmos_nf; variable dxp; variable hb
    variable stack; variable headx; variable pitch
    set ox $x; set oy $y; set my $mirror
    lassign $cells nmos pmos rppd
    set h [heights]
    foreach k [dict keys $h] { set $k [dict get $h $k] }

    foreach {def cx cy} [list $nmos 0 $cyn $pmos $dxp $cyp $rppd $dxp $cyr] {
        select clear
        if {$my < 0} {
            getcell $def child 0 0 parent [f [expr {$ox + $cx}]]um [f [expr {$oy - $cy}]]um v
        } else {
            getcell $def child 0 0 parent [f [expr {$ox + $cx}]]um [f [expr {$oy + $cy}]]um
        }
    }

    set sn [expr {$nmos_nf * 0.51 / 2.0}]
    set sp [expr {$pmos_nf * 0.51 / 2.0}]
    variable srcw; variable cw; variable gap

    # nmos: drain strips (odd) to a Metal2 plate, one Via1 each, their Metal1 0.35 um long for its
    # area (M1.d), 0.18 from the gate bar; sources (even) down to the vss bar, wide below the drains
    set nlo [expr {$cyn + $dbn + 0.07}]
    set nhi [expr {$cyn + $dtn - 0.07}]
    set nbar [expr {$cyn + $dtn + 0.14}]
    for {set k 0} {$k <= $nmos_nf} {incr k} {
        set sx [expr {-$sn + 0.51 * $k}]
        if {$k % 2} {
            rect via1 [expr {$sx - 0.1}] [expr {$nlo + 0.05}] [expr {$sx + 0.1}] [expr {$nhi - 0.05}]
            rect metal1 [expr {$sx - 0.13}] [expr {$nbar - 0.53}] [expr {$sx + 0.13}] [expr {$nbar - 0.18}]
        } else {
            rect metal1 [expr {$sx - 0.13}] [expr {$nbar - 0.53}] [expr {$sx + 0.13}] $nhi
            rect metal1 [expr {$sx - $srcw / 2}] [expr {$vss0 + $hb - 0.05}] [expr {$sx + $srcw / 2}] [expr {$nbar - 0.53}]
        }
    }
    # the plate is 0.3 um high over the strips (to the last strip, a drain at odd fingers) and
    # reaches up over the gate bar near the strap, where it gathers up to three strips' current
    rect metal2 [expr {-$sn + 0.34}] $nlo [expr {$nmos_nf % 2 ? $sn + 0.1 : $sn - 0.34}] $nhi
    if {$sn > 2.1} {
        rect metal2 [expr {-$sn + 1.5}] $nlo [expr {$sn - 1.5}] [expr {$nbar + 0.16}]
    }

    # nmos gate: from the gate bar's left end down a Metal3 lane past the vss bar to the pin
    set lx [expr {-$sn - 0.38}]
    rect metal1 [expr {$lx - 0.05}] [expr {$nbar - 0.025}] [expr {-$sn + 0.1}] [expr {$nbar + 0.185}]
    rect via1 $lx [expr {$nbar - 0.02}] [expr {$lx + 0.2}] [expr {$nbar + 0.18}]
    rect metal2 [expr {$lx - 0.05}] [expr {$nbar - 0.025}] [expr {$lx + 0.45}] [expr {$nbar + 0.265}]
    rect via2 $lx [expr {$nbar - 0.02}] [expr {$lx + 0.2}] [expr {$nbar + 0.18}]
    rect metal3 $lx 0 [expr {$lx + 0.2}] [expr {$nbar + 0.23}]
    rect via2 $lx 0.05 [expr {$lx + 0.2}] 0.25
    rect metal2 [expr {$lx - 0.01}] 0 [expr {$lx + 0.49}] 0.3
    pin ng_$name metal2 $lx 0 [expr {$lx + 0.2}] 0.3

    # pmos gate lane between this leg and the next (beside a half leg's narrower bar); the vss
    # bar's Metal2 and the stack above it stop 0.24 short of both lanes (M2.e)
    set rn [expr {$sn + 0.59}]
    set gx [expr {min($pitch / 2.0 - 0.1, $rn + 0.31)}]
    set xs [expr {$pitch / 2.0 - 0.34}]

    # vss bar over a ptap strip, one stack to TopMetal1
    rect metal1 -$rn $vss0 $rn [expr {$vss0 + $hb}]
    rect ptap [expr {-$sn - 0.1}] [expr {$vss0 + $hb - 0.5}] [expr {$sn + 0.1}] [expr {$vss0 + $hb - 0.2}]
    rect ptapc [expr {-$sn - 0.03}] [expr {$vss0 + $hb - 0.43}] [expr {$sn + 0.03}] [expr {$vss0 + $hb - 0.27}]
    layers 1 6 [expr {$lx + 0.44}] $vss0 [expr {min($rn, $xs)}] [expr {$vss0 + $hb}]

    # pmos: drains contacted on the finger's lower part, sources on its upper part, each by the
    # generator's middle contact and one more, so that drain and source Metal1 run side by side
    # for 0.23 um only; one Via1 a drain strip, 0.33 mA at 2 mA
    set pc [expr {$cyp + 0.095}]
    for {set k 0} {$k <= $pmos_nf} {incr k} {
        set sx [expr {$dxp - $sp + 0.51 * $k}]
        if {$k % 2} {
            rect pdc [expr {$sx - 0.08}] [expr {$pc - 0.42}] [expr {$sx + 0.08}] [expr {$pc - 0.26}]
            rect metal1 [expr {$sx - 0.13}] [expr {$pc - 0.47}] [expr {$sx + 0.13}] [expr {$pc + 0.115}]
            rect via1 [expr {$sx - 0.1}] [expr {$pc - 0.255}] [expr {$sx + 0.1}] [expr {$pc - 0.055}]
        } else {
            rect pdc [expr {$sx - 0.08}] [expr {$pc + 0.26}] [expr {$sx + 0.08}] [expr {$pc + 0.42}]
            rect metal1 [expr {$sx - 0.13}] [expr {$pc - 0.115}] [expr {$sx + 0.13}] [expr {$pc + 0.47}]
            rect metal1 [expr {$sx - $srcw / 2}] [expr {$pc + 0.115}] [expr {$sx + $srcw / 2}] [expr {$vdd0 + 0.05}]
        }
    }
    rect metal2 [expr {$dxp - $sp + 0.34}] [expr {$pc - 0.355}] [expr {$dxp + $sp - 0.34}] [expr {$pc + 0.045}]

    # pmos gate: up the lane, then along the generator's gate bar to its end
    set gy [expr {$cyp + $dbp - 0.35}]
    rect metal2 $gx 0 [expr {$gx + 0.2}] [expr {$gy + 0.21}]
    rect metal2 [expr {$dxp + $sp - 0.6}] $gy [expr {$gx + 0.2}] [expr {$gy + 0.21}]
    rect via1 [expr {$dxp + $sp - 0.55}] $gy [expr {$dxp + $sp - 0.05}] [expr {$gy + 0.21}]
    pin pg_$name metal2 $gx 0 [expr {$gx + 0.2}] 0.3

    # drain strap: a Metal2 column from the nmos plate through the pmos plate to the lower head
    rect metal2 -$cw $nlo $cw [expr {$cyr - $e - $headx + 0.6}]

    # vdd bar over an ntap strip, as the vss bar
    set rp [expr {$sp + 0.59}]
    rect metal1 [expr {$dxp - $rp}] $vdd0 [expr {$dxp + $rp}] [expr {$vdd0 + $hb}]
    rect nwell [expr {$dxp - $sp - 0.46}] [expr {$cyp + $dtp}] [expr {$dxp + $sp + 0.46}] [expr {$cyp + $dtp + 1.12}]
    rect ntap [expr {$dxp - $sp - 0.1}] [expr {$cyp + $dtp + 0.52}] [expr {$dxp + $sp + 0.1}] [expr {$cyp + $dtp + 0.82}]
    rect ntapc [expr {$dxp - $sp - 0.03}] [expr {$cyp + $dtp + 0.59}] [expr {$dxp + $sp + 0.03}] [expr {$cyp + $dtp + 0.75}]
    foreach {a b} [list [expr {$dxp - $rp}] [expr {-$cw - $gap}] [expr {$cw + $gap}] [expr {$dxp + $rp}]] {
        layers 1 6 $a $vdd0 $b [expr {$vdd0 + $hb}]
    }

    # rppd heads: Metal1 beyond each head for two more rows of Via1 (the kit allows one row of
    # contacts, at 0.2 um from the salicide block). Metal2 and the pad stack stay 0.2 inside the
    # head's Metal1, whose edge then takes their fringe field instead of the substrate
    variable rppd_w; variable headx; variable headp
    set hw [expr {$rppd_w / 2.0 + 0.2}]
    foreach s {-1 1} hx [list $headx $headp] {
        set y1 [expr {$cyr + $s * ($e + 0.095)}]; set y2 [expr {$cyr + $s * ($e + $hx)}]
        rect metal1 [expr {$dxp - $hw}] [expr {min($y1, $y2)}] [expr {$dxp + $hw}] [expr {max($y1, $y2)}]
        set y1 [expr {$cyr + $s * ($e + 0.055)}]; set y2 [expr {$cyr + $s * ($e + $hx - 0.2)}]
        rect metal2 [expr {$dxp - $hw + 0.2}] [expr {min($y1, $y2)}] [expr {$dxp + $hw - 0.2}] [expr {max($y1, $y2)}]
        set y1 [expr {$cyr + $s * ($e + 0.56)}]; set y2 [expr {$cyr + $s * ($e + $hx - 0.25)}]
        vias via1 [expr {$dxp - $hw + 0.25}] [expr {min($y1, $y2)}] [expr {$dxp + $hw - 0.25}] [expr {max($y1, $y2)}]
    }

    # pad end: Metal2 to TopMetal1 over the upper head
    layers 2 6 [expr {$dxp - $stack}] [expr {$cyr + $e + 0.055}] [expr {$dxp + $stack}] [expr {$cyr + $e + $headp - 0.2}]
}
