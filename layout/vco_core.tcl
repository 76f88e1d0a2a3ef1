# vco_core layout: run from the repository root; writes build/layout/vco_core.mag and .gds
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain vco_core*.mag vco_core.gds] {file delete $f}
drc off

proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {layer x y w h} {
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc pin {name n layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
proc dev {cell gen params} {
    load $cell
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $cell
}
proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# 5 um fingers, dummy at each end; strip and gate metal drawn below
# contacts on 60% of the finger: shorter li strips, less strip-to-strip coupling
# mim top plate contacted on a west strip: magic counts m4 over m3 as wiring
dev vco_core_mn sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 46 diffcov 60 viasrc 0 viadrn 0 viagate 0 viagl 100 viagr 100}
dev vco_core_mp sky130_fd_pr__pfet_01v8 {w 5 l 0.15 nf 66 diffcov 60 viasrc 0 viadrn 0 viagate 0 viagl 100 viagr 100}
dev vco_core_cc sky130_fd_pr__cap_mim_m3_1 {w 19 l 19 ccov +30}
dev vco_core_ra sky130_fd_pr__res_high_po_0p69 {l 11.62 viagl 100 viagr 100}
dev vco_core_rb sky130_fd_pr__res_high_po_0p69 {l 7.38 viagl 100 viagr 100}

# nmos and pmos rows end to end on one axis: the drain buses run straight through both
load vco_core
set xn -12.375
set xp 17.175
place vco_core_mn $xn 0
place vco_core_mp $xp 0
foreach s {-1 1} {
    place vco_core_cc 9.53 [expr {$s*15.9}]
    place vco_core_ra -3.0 [expr {$s*13.32}]
    place vco_core_rb -5.4 [expr {$s*11.2}]
}

# units of two fingers around a drain, ABBA; a drains and b gates below the axis, b drains and
# a gates above. strip metal only under its own bus, drain metal out past the contacts to keep
# the drain buses clear of the source bus. rail 0: gates onto their side's drain bus (nmos).
proc row {nf xc pl rail} {
    set x0 [expr {$xc - $nf / 2.0 * 0.48}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + $j * 0.48}]
        if {$j % 2 || $j == 0 || $j == $nf} {
            r mcon [expr {$x - 0.085}] -0.38 [expr {$x + 0.085}] 0.38
            r metal1 [expr {$x - 0.16}] -0.44 [expr {$x + 0.16}] 0.44
            r via1 [expr {$x - 0.13}] -0.38 [expr {$x + 0.13}] 0.38
            continue
        }
        set s [expr {$j / 2 % 4 < 2 ? -1 : 1}]
        r mcon [expr {$x - 0.085}] [expr {$s*0.70}] [expr {$x + 0.085}] [expr {$s*1.46}]
        r metal1 [expr {$x - 0.16}] [expr {$s*0.64}] [expr {$x + 0.16}] [expr {$s*2.32}]
        r via1 [expr {$x - 0.13}] [expr {$s*1.5}] [expr {$x + 0.13}] [expr {$s*2.26}]
    }
    for {set k 1} {$k < $nf / 2} {incr k} {
        set x1 [expr {$x0 + ($k*2 - 0.5) * 0.48}]
        set x2 [expr {$x1 + 0.48}]
        if {$k % 4 < 2} {
            set s 1; set xg $x1
            r poly $x1 2.58 [expr {$x2 + 0.075}] 2.73
        } else {
            set s -1; set xg $x2
            r poly [expr {$x1 - 0.075}] -2.58 $x2 -2.73
        }
        r mcon [expr {$xg - 0.085}] [expr {$s*$pl}] [expr {$xg + 0.085}] [expr {$s*($pl + 0.17)}]
        if {$rail > 0} {
            r metal1 [expr {$xg - 0.145}] [expr {$s*($pl - 0.06)}] [expr {$xg + 0.145}] [expr {$s*($rail + 0.45)}]
            r via1 [expr {$xg - 0.13}] [expr {$s*$rail}] [expr {$xg + 0.13}] [expr {$s*($rail + 0.4)}]
        } else {
            r metal1 [expr {$xg - 0.145}] [expr {$s*1.84}] [expr {$xg + 0.145}] [expr {$s*($pl + 0.23)}]
            r via1 [expr {$xg - 0.13}] [expr {$s*1.9}] [expr {$xg + 0.13}] [expr {$s*2.2}]
        }
    }
    # dummy gates to the ring, ring sides to the source bus
    set xd [expr {$x0 + 0.24}]
    set xe [expr {$x0 + $nf * 0.48 - 0.24}]
    r locali [expr {$xd - 0.085}] [expr {-$pl - 0.17}] [expr {$xd + 0.085}] [expr {-$pl - 0.6}]
    r locali [expr {$xe - 0.085}] [expr {$pl + 0.17}] [expr {$xe + 0.085}] [expr {$pl + 0.6}]
    foreach x [list [expr {$x0 - 0.57}] [expr {$x0 + $nf * 0.48 + 0.57}]] {
        via metal1 $x 0 0.32 0.88
        via via1 $x 0 0.26 0.76
    }
}
# nmos, 11 units a device, ends abba on ab: centroids 0.09 um apart
row 46 $xn 2.69 0
row 66 $xp 2.735 3.1

# metal current under 2 mA/um: 70% of the kit lef's 2.8 mA/um (m1, m2) at 90 C
# source buses: vss out to the west, tail in from the east; m3 doubles them where they carry
# more than 1.6 mA (4.8 mA at ff_hot at the ends)
r metal2 -25.98 -0.45 -0.605 0.45
r metal2 0.605 -0.45 34.76 0.45
r metal3 -25.98 -0.45 -8.0 0.45
r metal3 11.1 -0.45 34.76 0.45
foreach {x0 nf} [list [expr {$xn - 11.04}] 46 [expr {$xp - 15.84}] 66] {
    for {set j 1} {$j < $nf} {incr j 2} {
        set x [expr {$x0 + $j * 0.48}]
        if {$x < -8.3 || $x > 11.2} {via via2 $x 0 0.3 0.76}
    }
}
# pins onto both layers
foreach x {-25.48 34.26} {via via2 $x 0 0.6 0.76}
foreach s {-1 1} {
    # drain buses, outn above and outp below; 1.25 um where they carry more than 1.7 mA
    # (2.4 mA at ff_hot between the rows)
    r metal2 -22.98 [expr {$s*1.44}] 32.26 [expr {$s*2.32}]
    r metal2 -8.1 [expr {$s*1.44}] 10.9 [expr {$s*2.69}]
    # pmos gate rail, over its ring, on to the divider
    r metal2 1.75 [expr {$s*3.1}] 32.11 [expr {$s*3.5}]
    r metal2 1.75 [expr {$s*3.1}] 2.5 [expr {$s*4.35}]
    r metal2 -5.65 [expr {$s*3.75}] 3.5 [expr {$s*4.35}]
    # mim bottom plate down onto the drain bus
    r metal3 -0.55 [expr {$s*1.44}] 0.05 [expr {$s*6.4}]
    via via2 -0.25 [expr {$s*1.99}] 0.4 0.8
    # mim top plate: m4 tab to an m3 island on the gate rail, 1.2 um clear of the plate
    r metal4 2.3 [expr {$s*4.3}] 3.4 [expr {$s*6.8}]
    r metal3 2.3 [expr {$s*3.75}] 3.4 [expr {$s*4.95}]
    via via3 2.85 [expr {$s*4.625}] 0.6 0.45
    via via2 2.85 [expr {$s*4.05}] 0.6 0.4
    # ra and rb near heads: gate bias
    set yh [expr {$s*6.5125}]
    foreach x {-5.4 -3.0} {
        via via1 $x $yh 0.4 0.6
        r metal2 [expr {$x - 0.25}] [expr {$s*4.35}] [expr {$x + 0.25}] [expr {$yh + $s*0.35}]
    }
    # ra far head: tank, into the plate
    set yt [expr {$s*20.1275}]
    via via1 -3.0 $yt 0.4 0.6
    r metal2 -3.25 [expr {$yt - 0.35}] -1.1 [expr {$yt + 0.35}]
    r metal3 -1.9 [expr {$yt - 0.35}] -0.8 [expr {$yt + 0.35}]
    via via2 -1.5 $yt 0.4 0.6
    # rb: vss at the far head, tied to its ring, out to the west spine
    set yv [expr {$s*15.8875}]
    r metal1 -5.105 [expr {$yv - 0.9}] -4.375 [expr {$yv + 0.9}]
    via via1 -5.4 $yv 0.4 0.6
    r metal2 -25.98 [expr {$yv - 0.35}] -5.15 [expr {$yv + 0.35}]
    # ra ring to rb ring
    r metal1 -4.605 [expr {$s*11.0}] -3.795 [expr {$s*11.6}]
}
r metal2 -25.98 -16.25 -25.48 16.25

pin outp 1 metal2 30.16 -2.32 32.26 -1.44
pin outn 2 metal2 30.16 1.44 32.26 2.32
pin tail 3 metal2 33.76 -0.45 34.76 0.45
pin vdd 4 metal3 -25.98 24.6 -24.98 25.6
pin vss 5 metal2 -25.98 -0.45 -24.98 0.45

save vco_core
gds write vco_core
quit -noprompt
