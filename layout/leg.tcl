namespace eval leg {
    # sizes: a half leg is drawn with half-width fingers and two rppd in series
    variable nmos_w 0.8       ;# 12 x 0.8 um: 0.33 mA a source strip at 2 mA a leg
    variable nmos_nf 12
    variable pmos_w 2.2       ;# 12 x 2.2 um
    variable pmos_nf 12
    variable pmos_cov 35      ;# two contacts a strip, 0.16 mA each: short drain Metal1
    variable rppd_w 2.8       ;# eight head contacts, 0.25 mA each at 2 mA (0.3 allowed)
    variable rppd_l 4.84      ;# 473 ohm at tt with its heads (25 ohm at this width)
    variable srcw 0.4         ;# nmos source strips: 1 mA/um above 0.36 um, 0.36 mA below

    variable pitch 8.8        ;# pmos nwell 7.04 wide, the pmos gate lane beside the nmos
    variable dxp 0.0          ;# pmos over the nmos, the drain strap through both
    variable cw 0.6           ;# drain strap half width: 0.82 of Metal2's 2 mA/um at 2 mA
    variable gap 1.0          ;# supply stacks clear of the strap: less drain capacitance
    variable hb 1.6           ;# supply bars: two rows of TopVia1, four of Via1 to Via4
    variable stack 1.4        ;# pad stack half width: the rppd head's less 0.2
    variable headx 1.6        ;# Metal1 beyond each rppd head: two rows of each cut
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

# nmos contacts on the whole of each finger, two a strip: a drain strip takes its two fingers'
# current at 0.16 mA a contact (0.3 allowed). Gates contacted at the lower end only, so that the
# source strips reach the supply bar above in Metal1; no guard ring, whose implant would come
# within 0.3 um of the gates' upper ends (pSD.i, pSD.j): the taps are strips under the supply bars
# instead. The gate bars carry no Metal2, so that the drain strap can cross them.
proc leg::cells {} {
    variable nmos_w; variable nmos_nf; variable pmos_w; variable pmos_nf; variable pmos_cov
    variable rppd_w; variable rppd_l; variable cells
    set nmos [gen sg13g2::sg13_lv_nmos w $nmos_w l 0.13 nf $nmos_nf guard 0 conn_gates 1 \
                  viasrc 0 viadrn 0 viagate 0 diffcov 100 topc 0 botc 1]
    set pmos [gen sg13g2::sg13_lv_pmos w $pmos_w l 0.13 nf $pmos_nf guard 0 conn_gates 1 \
                  viasrc 0 viadrn 0 viagate 0 diffcov $pmos_cov topc 0 botc 1]
    set rppd [gen sg13g2::rppd w $rppd_w l $rppd_l bar 0 guard 0]
    set cells [list $nmos $pmos $rppd]
}

# heights of the leg's parts above the pin edge
proc leg::heights {} {
    variable nmos_w; variable pmos_w; variable rppd_l; variable hb; variable headx
    set dbn [expr {0.095 - $nmos_w / 2.0}]; set dtn [expr {0.095 + $nmos_w / 2.0}]
    set dbp [expr {0.095 - $pmos_w / 2.0}]; set dtp [expr {0.095 + $pmos_w / 2.0}]
    set cyn [expr {1.47 - $dbn}]
    set vss0 [expr {$cyn + $dtn + 0.32}]
    set cyp [expr {$vss0 + $hb + 0.25 - ($dbp - 0.365)}]
    set vdd0 [expr {$cyp + $dtp + 0.32}]
    set e [expr {$rppd_l / 2.0}]
    set cyr [expr {$vdd0 + $hb + 0.8 + $e + $headx}]
    return [dict create dbn $dbn dtn $dtn dbp $dbp dtp $dtp cyn $cyn cyp $cyp cyr $cyr \
                vss0 $vss0 vdd0 $vdd0 e $e]
}

# where a leg lands on TopMetal1, as {y1 y2} above the pin edge: the vss and vdd stripes and the
# pad bus must cover these bands (0.32 beyond the TopVia1), and the pad bus leg::span about x
proc leg::band {what} {
    variable hb; variable stack
    set h [heights]
    switch $what {
        vss { set y [dict get $h vss0]; return [list [expr {$y + 0.05 - 0.32}] [expr {$y + $hb - 0.05 + 0.32}]] }
        vdd { set y [dict get $h vdd0]; return [list [expr {$y + 0.05 - 0.32}] [expr {$y + $hb - 0.05 + 0.32}]] }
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
    variable stack; variable headx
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

    # nmos: drain strips (odd) to a Metal2 plate, one Via1 each; sources (even) up to the vss bar,
    # wide above the lower contact only, so that each runs beside a drain strip for 0.3 um
    set wide [expr {$cyn + $dtn - 0.37}]
    for {set k 0} {$k <= $nmos_nf} {incr k} {
        set sx [expr {-$sn + 0.51 * $k}]
        if {$k % 2} {
            rect via1 [expr {$sx - 0.1}] [expr {$cyn + $dbn - 0.075 + 0.26}] [expr {$sx + 0.1}] [expr {$cyn + $dtn - 0.12}]
        } else {
            rect metal1 [expr {$sx - $srcw / 2}] $wide [expr {$sx + $srcw / 2}] [expr {$vss0 + 0.05}]
        }
    }
    rect metal2 [expr {-$sn + 0.34}] [expr {$cyn + $dbn - 0.075 + 0.21}] [expr {$sn - 0.34}] [expr {$cyn + $dtn - 0.07}]

    # nmos gate: a Metal1 lane under the plate from the generator's gate bar to the pin
    rect metal1 0.13 0 0.38 [expr {$cyn + $dbn - 0.2}]
    rect via1 0.155 0 0.355 0.3
    rect metal2 -0.05 0 0.56 0.3
    pin ng_$name metal2 0.155 0 0.355 0.3

    # vss bar over a ptap strip; its Metal2 and the stack above in two pieces beside the strap
    set rn [expr {$sn + 0.59}]
    rect metal1 -$rn $vss0 $rn [expr {$vss0 + $hb}]
    rect ptap [expr {-$sn - 0.1}] [expr {$cyn + $dtn + 0.4}] [expr {$sn + 0.1}] [expr {$cyn + $dtn + 0.7}]
    rect ptapc [expr {-$sn - 0.03}] [expr {$cyn + $dtn + 0.47}] [expr {$sn + 0.03}] [expr {$cyn + $dtn + 0.63}]
    foreach {a b} [list -$rn [expr {-$cw - $gap}] [expr {$cw + $gap}] $rn] {
        layers 1 6 $a $vss0 $b [expr {$vss0 + $hb}]
    }

    # pmos: the same over its contacted length
    variable pmos_w; variable pmos_cov
    set ph [expr {($pmos_w - 0.14) * $pmos_cov / 200.0}]
    set plo [expr {max($cyp + 0.095 - $ph, $cyp + $dbp - 0.075 + 0.21)}]
    set phi [expr {$cyp + 0.095 + $ph}]
    for {set k 0} {$k <= $pmos_nf} {incr k} {
        set sx [expr {$dxp - $sp + 0.51 * $k}]
        if {$k % 2} {
            rect via1 [expr {$sx - 0.1}] [expr {$plo + 0.05}] [expr {$sx + 0.1}] [expr {$phi - 0.05}]
        } else {
            rect metal1 [expr {$sx - $srcw / 2}] [expr {$phi - 0.3}] [expr {$sx + $srcw / 2}] [expr {$vdd0 + 0.05}]
        }
    }
    rect metal2 [expr {$dxp - $sp + 0.34}] $plo [expr {$dxp + $sp - 0.34}] $phi

    # pmos gate: a lane beside the nmos, then along the generator's gate bar to its end
    set gx [expr {$rn + 0.31}]
    set gy [expr {$cyp + $dbp - 0.35}]
    rect metal2 $gx 0 [expr {$gx + 0.2}] [expr {$gy + 0.21}]
    rect metal2 [expr {$dxp + $sp - 0.6}] $gy [expr {$gx + 0.2}] [expr {$gy + 0.21}]
    rect via1 [expr {$dxp + $sp - 0.55}] $gy [expr {$dxp + $sp - 0.05}] [expr {$gy + 0.21}]
    pin pg_$name metal2 $gx 0 [expr {$gx + 0.2}] 0.3

    # drain strap: a Metal2 column from the nmos plate through the pmos plate to the lower head
    rect metal2 -$cw [expr {$cyn + $dbn - 0.075 + 0.21}] $cw [expr {$cyr - $e - $headx + 0.6}]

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
    variable rppd_w; variable headx
    set hw [expr {$rppd_w / 2.0 + 0.2}]
    foreach s {-1 1} {
        set y1 [expr {$cyr + $s * ($e + 0.095)}]; set y2 [expr {$cyr + $s * ($e + $headx)}]
        rect metal1 [expr {$dxp - $hw}] [expr {min($y1, $y2)}] [expr {$dxp + $hw}] [expr {max($y1, $y2)}]
        set y1 [expr {$cyr + $s * ($e + 0.055)}]; set y2 [expr {$cyr + $s * ($e + $headx - 0.2)}]
        rect metal2 [expr {$dxp - $hw + 0.2}] [expr {min($y1, $y2)}] [expr {$dxp + $hw - 0.2}] [expr {max($y1, $y2)}]
        set y1 [expr {$cyr + $s * ($e + 0.5)}]; set y2 [expr {$cyr + $s * ($e + $headx - 0.25)}]
        vias via1 [expr {$dxp - $hw + 0.25}] [expr {min($y1, $y2)}] [expr {$dxp + $hw - 0.25}] [expr {max($y1, $y2)}]
    }

    # pad end: Metal2 to TopMetal1 over the upper head
    layers 2 6 [expr {$dxp - $stack}] [expr {$cyr + $e + 0.055}] [expr {$dxp + $stack}] [expr {$cyr + $e + $headx - 0.2}]
}
