# var_net layout: run from the repository root; writes build/layout/var_net.mag and .gds
file mkdir build/layout
cd build/layout
foreach f [glob -nocomplain var_net*.mag var_net.gds] {file delete $f}
drc off

proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {layer x y w h} {
    r $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
# via stack from metal1 (lo 1) or metal2 (lo 2) up to metal3 (hi 3) or metal4 (hi 4)
proc stack {x y lo hi} {
    set m {metal1 metal2 metal3 metal4}
    set v {via1 via2 via3}
    for {set i $lo} {$i <= $hi} {incr i} {
        via [lindex $m [expr {$i - 1}]] $x $y 0.6 0.9
        if {$i < $hi} {via [lindex $v [expr {$i - 1}]] $x $y 0.32 0.6}
    }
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
proc place {cell x y {o 0}} {
    getcell $cell $o child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# units of two 5 um fingers, drawn as rows of fingers: each finger is its own instance.
# sd metal1 on 80% of the finger: less gate to tap capacitance at the gate contacts
foreach {k n} {0 20 1 8 2 10 3 18} {
    dev var_net_m$k sky130_fd_pr__nfet_01v8_lvt [list w 5 l 0.5 nf $n viasrc 80 viadrn 80]
}
# coupling mim: top plate contacted on a 4 um strip facing the devices, since magic
# counts metal4 over the plate as tank to gate capacitance; the strips make the tank's
# spine, and a narrower one adds series resistance that the c-only extraction misses
set tw 4.0
foreach {k w} {0 23.37 1 12.91 2 15.04 3 21.30} {
    dev var_net_c$k sky130_fd_pr__cap_mim_m3_1 [list w $w l $w ccov +[expr {100.0 * $tw / ($w - 0.4)}]]
}
dev var_net_cb sky130_fd_pr__cap_mim_m3_1 {w 22.21 l 22.21 ny 4}
dev var_net_r0 sky130_fd_pr__res_high_po_1p41 {l 1.805}
dev var_net_r1 sky130_fd_pr__res_high_po_0p69 {l 17.0}
dev var_net_r2 sky130_fd_pr__res_high_po_0p69 {l 12.75}
dev var_net_r3 sky130_fd_pr__res_high_po_1p41 {l 3.81}
dev var_net_l1 sky130_fd_pr__res_high_po_1p41 {l 8.35 nx 5}
dev var_net_l2 sky130_fd_pr__res_high_po_1p41 {l 0.96 nx 5}
dev var_net_l3 sky130_fd_pr__res_high_po_1p41 {l 3.57 nx 5}

load var_net
set fp 0.79
set rp 6.57

# one segment: p half west, n half east in one isolated p-well, rows sharing tap rings;
# sd strapped on metal2 to the middle ring, gates on metal1 bars to a riser each side
proc seg {k n rows yc} {
    global fp rp
    set gx [expr {$fp * $n + 1.14}]
    set hh [expr {$rows * $rp / 2.0}]
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$yc + ($i - ($rows - 1) / 2.0) * $rp}]
        foreach s {-1 1} {
            place var_net_m$k [expr {$s * $gx / 2.0}] $y
            for {set j 0} {$j <= $n} {incr j} {
                set x [expr {$s * ($gx / 2.0 + ($j - $n / 2.0) * $fp)}]
                r metal1 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
                via via1 $x $y 0.26 0.3
            }
            set xi [expr {$s * ($gx / 2.0 - ($n - 1) / 2.0 * $fp - 0.23)}]
            foreach t {-1 1} {
                r metal1 $xi [expr {$y + $t * 2.66}] [expr {$s * ($gx + 0.9)}] [expr {$y + $t * 2.89}]
            }
        }
        r metal2 [expr {-$gx + 0.41}] [expr {$y - 0.25}] [expr {$gx - 0.41}] [expr {$y + 0.25}]
        via mcon 0 $y 0.17 0.3
        r metal1 -0.16 [expr {$y - 0.21}] 0.16 [expr {$y + 0.21}]
        via via1 0 $y 0.26 0.3
    }
    if {$rows > 1} {r metal2 -0.3 [expr {$yc - $hh + $rp / 2.0}] 0.3 [expr {$yc + $hh - $rp / 2.0}]}
    foreach s {-1 1} {
        r metal1 [expr {$s * ($gx + 0.3)}] [expr {$yc - $hh + 0.3}] [expr {$s * ($gx + 0.9)}] [expr {$yc + $hh - 0.3}]
    }
    set dw [expr {$gx + 2.115}]
    set dh [expr {$hh + 2.115}]
    box values [format %.3fum -$dw] [format %.3fum [expr {$yc - $dh}]] [format %.3fum $dw] [format %.3fum [expr {$yc + $dh}]]
    sky130::deep_nwell_draw
    # deep n-well ring to vdd at its top side
    set yt [expr {$yc + $dh + 0.03}]
    via mcon 4.0 $yt 0.17 0.17
    stack 4.0 $yt 1 4
    return [expr {$gx + 0.6}]
}

# segments stacked with the deep n-well spacing; taps run down the middle
set xr0 [seg 0 20 10 113.715]
set xr3 [seg 3 18 6 50.625]
set xr2 [seg 2 10 1 17.1]
set xr1 [seg 1 8 1 0]
# vdd down the middle on metal4
r metal4 3.5 5.43 4.5 153.0
# tap lines: vss, tap2 and ltop on metal3, tap1 on metal2
r metal3 -3.0 -25.0 -2.0 [expr {113.715 + 4.5 * $rp + 0.3}]
for {set i 0} {$i < 10} {incr i} {via via2 -2.5 [expr {113.715 + ($i - 4.5) * $rp}] 0.32 0.32}
r metal3 -0.5 -22.3 0.5 17.4
via via2 0 17.1 0.32 0.32
r metal3 2.0 -12.0 3.0 [expr {50.625 + 2.5 * $rp + 0.3}]
for {set i 0} {$i < 6} {incr i} {via via2 2.5 [expr {50.625 + ($i - 2.5) * $rp}] 0.32 0.32}
r metal2 -0.3 -11.13 0.3 0

# tank columns: top plates on a metal4 spine, bottom plates apart, each on its gate
set xm 31.5
foreach s {-1 1} {
    set o [expr {$s > 0 ? 0 : "h"}]
    set yb -6.655
    foreach {k w xr yj} [list 1 12.91 $xr1 0 2 15.04 $xr2 16.0 3 21.30 $xr3 38.0 3 21.30 $xr3 57.0 \
            0 23.37 $xr0 86.0 0 23.37 $xr0 105.0 0 23.37 $xr0 130.0] {
        set h [expr {$w + 0.4}]
        set wm [expr {$w + 1.86}]
        place var_net_c$k [expr {$s * ($xm + $wm / 2.0)}] [expr {$yb + $h / 2.0}] $o
        r metal3 [expr {$s * $xr}] [expr {$yj - 1.0}] [expr {$s * ($xm + 0.1)}] [expr {$yj + 1.0}]
        stack [expr {$s * $xr}] $yj 1 3
        set yb [expr {$yb + $h + 1.2}]
    }
    set yt [expr {$yb - 1.595}]
    r metal4 [expr {$s * ($xm + 0.395)}] -6.26 [expr {$s * ($xm + 0.405 + $tw)}] $yt
}

# gate resistors beside the wells: gate head to the riser on metal1, far head to vctrl
set xa 22.0
set xb 25.7
set xv 28.05
foreach s {-1 1} {
    foreach {k x yc hd xr} [list 0 $xa 112.8125 1.8975 $xr0 3 $xa 54.095 2.9 $xr3 \
            2 $xa 24.47 7.37 $xr2 1 $xb 9.495 9.495 $xr1] {
        place var_net_r$k [expr {$s * $x}] $yc
        set yg [expr {$yc - $hd}]
        set yv [expr {$yc + $hd}]
        r metal1 [expr {$s * ($xr - 0.3)}] [expr {$yg - 0.25}] [expr {$s * $x}] [expr {$yg + 0.25}]
        via via1 [expr {$s * $x}] $yv 0.26 0.6
        r metal2 [expr {$s * ($x - 0.3)}] [expr {$yv - 0.3}] [expr {$s * ($xv + 0.25)}] [expr {$yv + 0.3}]
    }
    r metal2 [expr {$s * ($xv - 0.25)}] 18.69 [expr {$s * ($xv + 0.25)}] 151.1
}
r metal2 -28.3 150.5 28.3 151.1

# ladder, five units a step in parallel, heads joined on metal1
set yl -16.0
foreach {k x hd} {1 -24.87 5.17 2 0 1.475 3 24.87 2.78} {
    place var_net_l$k $x $yl
    foreach t {-1 1} {
        r metal1 [expr {$x - 4.435}] [expr {$yl + $t * $hd - 0.3}] [expr {$x + 4.435}] [expr {$yl + $t * $hd + 0.3}]
    }
}
# bypass rows tap1, ltop, tap2: bottom plates joined to vss, top plates out at the end
# facing their tap line
set ye 47.02
foreach {y e} {-37.035 -1 -61.905 1 -86.775 -1} {
    place var_net_cb 0 $y 270
    r metal4 [expr {$e * ($ye - 1.0)}] [expr {$y - 0.6}] [expr {$e * ($ye + 2.4)}] [expr {$y + 0.6}]
    r metal3 [expr {$e * ($ye + 1.2)}] [expr {$y - 0.6}] [expr {$e * ($ye + 2.4)}] [expr {$y + 0.6}]
    via via3 [expr {$e * ($ye + 1.8)}] $y 0.6 0.6
}
r metal3 -47.02 -49.87 47.02 -49.07
r metal3 -47.02 -74.74 47.02 -73.94

# tap1: ladder steps 1 and 2, bypass row 1
r metal2 -22.17 -11.13 0.3 -10.53
stack -21.87 -10.83 1 2
r metal2 -22.17 -23.8 -21.57 -10.53
r metal2 -49.12 -23.8 -21.57 -23.2
r metal2 -49.12 -37.035 -48.52 -23.2
r metal2 -22.17 -17.775 -3.5 -17.175
stack -3.8 -17.475 1 2
stack -48.82 -37.035 2 3
# tap2: ladder steps 2 and 3, bypass row 3
stack 0 -14.525 1 3
r metal3 -0.5 -19.08 25.17 -18.48
stack 24.87 -18.78 1 3
stack 0 -22.0 3 4
r metal4 -51.8 -22.3 0.3 -21.7
stack -51.5 -22.0 2 4
r metal2 -51.8 -87.075 -51.2 -22.0
r metal2 -51.8 -87.075 -48.52 -86.475
stack -48.82 -86.775 2 3
# ltop: ladder step 3, bypass row 2
r metal3 2.0 -12.0 28.37 -11.0
r metal3 27.37 -23.0 28.37 -11.0
stack 27.87 -13.22 1 3
r metal3 27.37 -23.0 52.0 -22.2
r metal3 51.0 -62.405 52.0 -22.2
r metal3 48.22 -62.405 52.0 -61.405
# vss: ladder step 1 and its ring
r metal3 -27.3 -21.47 -2.0 -20.87
stack -27.0 -21.17 1 3
r metal1 -25.2 -23.02 -24.54 -21.17
via mcon -24.87 -22.82 0.17 0.17

# tank pins near the middle of the spine's current: feed the tank there
pin outp 1 metal4 [expr {-$xm - 0.405 - $tw}] 79.5 [expr {-$xm - 0.395}] 80.5
pin outn 2 metal4 [expr {$xm + 0.395}] 79.5 [expr {$xm + 0.405 + $tw}] 80.5
pin vctrl 3 metal2 -1.0 150.5 1.0 151.1
pin ltop 4 metal3 51.0 -40.0 52.0 -39.0
pin vdd 5 metal4 3.5 152.0 4.5 153.0
pin vss 6 metal3 -3.0 -26.0 -2.0 -25.0

# drawn upright, then turned a quarter: segments in a row, ladder and bypass beside them
select top cell
select area
clockwise 90
select top cell
select area
move to 0 0
save var_net
gds write var_net
quit -noprompt
