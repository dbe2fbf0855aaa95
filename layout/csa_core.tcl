# csa_core (cells/csa_core.sch): the charge amplifier's PMOS input pair, Cf and Cinj, the
# continuous reset MF with its replica MFR, and the power-up switch MRST.
# From the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_core.tcl
# writes build/layout/csa_core.gds. The kit's generators draw the devices; this script places
# them and draws the wells, tap rings, wires and port labels. Coordinates are in um.
#
#   x:  -6 .. 22   input pair, two rows in an n-well with an n-tap ring on vdd
#       26 .. 36   MF, MRST and MFR in a p-tap ring on vss
#       38 .. 75   4 x 4 MIM array: Cf and Cinj as a common centroid, ring of dummies
#   in runs along y = 0 from the pair's gates to MF and MRST and into the array on metal4;
#   out leaves the array at its top, vcal_sw at its bottom.

drc off
load csa_core
box 0 0 0 0

proc f {v} {format %.3f $v}
proc r {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
# a wire of width w through the points x1 y1 x2 y2 ..., square ends
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        r $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                 [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}
# via n joins metal n to metal n+1; pads that meet the enclosure and minimum-area rules
proc via {n x y} {
    lassign [lindex {{} {metal1 0.13 0.16 metal2 0.16 0.16 via1 0.13}
                        {metal2 0.185 0.185 metal3 0.25 0.25 via2 0.14}
                        {metal3 0.25 0.25 metal4 0.25 0.25 via3 0.16}} $n] \
        lo lx ly hi hx hy cut c
    r $lo [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    r $hi [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    r $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}
proc vias {x y from to} { for {set n $from} {$n <= $to} {incr n} { via $n $x $y } }
# a kit device from its generator, its centre (the generator's origin) at x y; flip mirrors it
proc dev {gen name x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    lassign [box values] x1 y1 x2 y2            ;# internal units of 0.005 um
    move to [f [expr {$x - ($x2 - $x1) * 0.0025}]]um [f [expr {$y - ($y2 - $y1) * 0.0025}]]um
    if {$flip} { sideways }
    select clear
}
# a tap ring on the centre line x1 y1 x2 y2: diffusion, contacts, local interconnect, metal1
proc ring {x1 y1 x2 y2 tap cont} {
    set pts [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    wire $tap 0.6 {*}$pts
    wire $cont 0.17 {*}$pts
    wire locali 0.6 {*}$pts
    wire mcon 0.17 {*}$pts
    wire metal1 0.5 {*}$pts
}
proc pin {name layer x y index} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make $index
}

# Input pair: XM1 (A, gate in, drain fold_p) and XM2 (B, gate vref, drain fold_n), each 12
# single fingers of W 10, L 0.5 at a 1.5 um pitch. Two rows in common centroid, ABBA... over
# BAAB..., so both devices share one centroid in x and in y; a dummy D at each end of each row
# gives every active finger the same neighbours (gate, source, drain on vdd).
set pitch 1.5
set n 0
foreach {yr order} {6.5 {D A B B A A B B A A B B A D} -6.5 {D B A A B B A A B B A A B D}} {
    set s [expr {$yr > 0 ? 1 : -1}]             ;# +1 for the upper row
    set i 0
    foreach t $order {
        set x [expr {$i * $pitch}]
        dev pfet_01v8 XP[incr n] $x $yr 0 w 10 l 0.5 nf 1 guard 0
        if {$t eq "D"} {
            # dummy: its strips and gate pads under one metal1 plate, tied to the n-tap ring
            r metal1 [expr {$x - 0.51}] [expr {$yr - 5.435}] [expr {$x + 0.51}] [expr {$yr + 5.435}]
            set xr [expr {$i == 0 ? -1.8 : 21.3}]
            r metal1 $xr [expr {$yr - 2}] $x [expr {$yr + 2}]
        } else {
            # source strip (left) to the tail bus, drain strip (right) to fold_p or fold_n
            via 1 [expr {$x - 0.395}] $yr
            via 1 [expr {$x + 0.395}] [expr {$t eq "A" ? $yr + 3 : $yr - 3}]
            if {$t eq "A"} {   ;# gate pad nearer the middle to the in bus at y = 0
                r metal1 [expr {$x - 0.23}] 0 [expr {$x + 0.23}] [expr {$yr - $s * 5.205}]
            } else {           ;# outer gate pad to the vref bus of its row
                r metal1 [expr {$x - 0.23}] [expr {$yr + $s * 5.205}] [expr {$x + 0.23}] [expr {$s * 12.55}]
            }
        }
        incr i
    }
    # metal2 buses along the row, each joined to its metal3 strap beyond the ring's left side
    foreach {dy sx} {3 -4.5 0 -3.5 -3 -5.5} {
        wire metal2 1.0 $sx [expr {$yr + $dy}] 20.0 [expr {$yr + $dy}]
        via 2 $sx [expr {$yr + $dy}]
    }
    # vref bus outside the row, to the vref strap right of the ring
    wire metal1 0.5 1.5 [expr {$s * 12.55}] 18.75 [expr {$s * 12.55}]
    via 1 18.75 [expr {$s * 12.55}]
    wire metal2 0.5 18.75 [expr {$s * 12.55}] 23 [expr {$s * 12.55}]
    via 2 23 [expr {$s * 12.55}]
}
wire metal3 0.5 -4.5 -3.5 -4.5 9.5               ;# fold_p
wire metal3 0.5 -3.5 -6.5 -3.5 6.5               ;# tail
wire metal3 0.5 -5.5 -9.5 -5.5 3.5               ;# fold_n
wire metal3 0.5 23 -12.55 23 12.55               ;# vref
# in bus between the rows, up to metal2 past the last active finger
wire metal1 0.6 1.5 0 18.75 0
via 1 18.75 0
r nwell -2.5 -14.3 22.0 14.3
ring -1.8 -13.6 21.3 13.6 nsd nsc               ;# n-tap ring: the pair's well on vdd

# MF, MRST and MFR next to the input node, in a p-tap ring on vss (the only substrate tap).
# MF (W 0.42, L 1) and MRST (W 0.42, L 0.15) side by side just above the in wire: their
# inner strips (drains) share one metal1 bridge to out, their outer strips (sources) drop to in.
dev nfet_01v8 XMF 29.5 1.5 0 w 0.42 l 1 nf 1 guard 0
dev nfet_01v8 XMRST 31.5 1.5 0 w 0.42 l 0.15 nf 1 guard 0
r metal1 30.03 1.29 31.395 1.71                  ;# drains: out
via 1 30.7 1.5
foreach x {28.855 31.72} { via 1 $x 1.5; wire metal2 0.32 $x 1.5 $x 0 }   ;# sources: in
# MRST's gate (prst) up on metal3, MF's gate (vgf) down to MFR's gate bus
r metal1 31.355 1.87 31.645 2.9                  ;# MRST's upper gate pad to prst
r metal1 31.355 0.83 31.645 1.13                 ;# MRST's unused lower gate pad to the minimum area
vias 31.5 2.75 1 2
wire metal3 0.4 31.5 2.75 31.5 14.2
r metal1 29.3 -2.5 29.7 1.13                     ;# MF's lower gate pad to vgf
# MFR: 4 single fingers of W 10.5, L 1 (XMFR, W 42 nf 4), same L as MF; gate bus along the top
# pads, each drain strip raised into it (diode), each source strip to the vref bus
foreach x {28 30 32 34} {
    dev nfet_01v8 XMFR[incr n] $x -8 0 w 10.5 l 1 nf 1 guard 0
    r metal1 [expr {$x + 0.53}] -2.8 [expr {$x + 0.76}] -2.36
    via 1 [expr {$x - 0.645}] -8
}
r metal1 27.52 -2.59 34.76 -2.36                 ;# MFR's gate bus: vgf
wire metal2 1.0 23 -8 33.4 -8                    ;# vref
via 2 23 -8
ring 26.2 -15.3 35.8 3.7 psd psc                ;# p-tap ring on vss

# in: on metal2 from the pair through the MF block, up to metal4 at the array's edge
wire metal2 0.5 18.75 0 37.5 0
vias 37.5 0 2 3

# MIM array: 16 units of W = L = 4.85 (50 fF), pitch 9.21 x 7.05, gaps wide enough for a
# metal2 route between units. Core 2 x 2 in common centroid, CF CI over CI CF:
# each capacitor's two units lie on a diagonal. The 12 dummies around it give every core unit
# the same surroundings. Rows 0 and 1 are mirrored so that the array is point-symmetric: each
# core unit's bottom-plate contact faces the route it joins, never the in wire.
set px 9.21
set py 7.05
set x0 42.5
proc Xc {c} { expr {$::x0 + $c * $::px} }     ;# capm centre of column c
proc Yc {r} { expr {($r - 1.5) * $::py} }     ;# capm centre of row r (row 0 at the bottom)
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set fl [expr {$r < 2}]
        set s [expr {$fl ? -1 : 1}]
        # the generator's origin lies 0.73 um from the capm centre, toward the contact side
        dev cap_mim_m3_1 XC$r$c [expr {[Xc $c] + $s * 0.73}] [Yc $r] $fl w 4.85 l 4.85
        if {$c == 0 || $c == 3 || $r == 0 || $r == 3} {
            # dummy: top plate tied to its own bottom-plate contact on metal4 (vss)
            r metal4 [expr {[Xc $c] + $s * 2.0}] [expr {[Yc $r] - 1}] [expr {[Xc $c] + $s * 3.8}] [expr {[Yc $r] + 1}]
        } else {
            # core: bottom plate down to metal2 beside its contact
            via 2 [expr {[Xc $c] + $s * 2.74}] [Yc $r]
        }
    }
}
# dummies joined on metal4 around the ring; the gap left of the in wire stays open
foreach r {0 3} { wire metal4 1.0 [Xc 0] [Yc $r] [Xc 3] [Yc $r] }
foreach {c r} {0 0  0 2  3 0  3 1  3 2} { wire metal4 1.0 [Xc $c] [Yc $r] [Xc $c] [Yc [expr {$r + 1}]] }
# dummies to the p-tap ring (vss) from the left contact of dummy (row 1, column 0)
wire metal4 0.6 [expr {[Xc 0] - 3.6}] [Yc 1] 35.8 [Yc 1]
vias 35.8 [Yc 1] 1 3
# in: the four top plates joined by an H on metal4, its bar the in wire at y = 0
wire metal4 1.0 [Xc 1] [Yc 1] [Xc 1] [Yc 2]
wire metal4 1.0 [Xc 2] [Yc 1] [Xc 2] [Yc 2]
wire metal4 0.6 37.5 0 [Xc 2] 0
# out (Cf: row 2 column 1 and row 1 column 2) down the central channel, out at the top, and left
# along the upper channel to the MF/MRST drains
set xm [expr {[Xc 1] + $px / 2}]
set yt [expr {([Yc 2] + [Yc 3]) / 2}]
set yb [expr {([Yc 0] + [Yc 1]) / 2}]
wire metal2 0.4 [expr {[Xc 1] + 2.74}] [Yc 2] $xm [Yc 2] $xm [Yc 1] [expr {[Xc 2] - 2.74}] [Yc 1]
wire metal2 0.4 $xm [Yc 2] $xm $yt 30.7 $yt 30.7 1.5
wire metal2 0.4 $xm $yt $xm 13.7
# vcal_sw (Cinj: row 1 column 1 and row 2 column 2) round the core below, out at the bottom
wire metal2 0.4 [expr {[Xc 1] - 2.74}] [Yc 1] [expr {[Xc 1] - 3.875}] [Yc 1] [expr {[Xc 1] - 3.875}] $yb \
    [expr {[Xc 2] + 3.875}] $yb [expr {[Xc 2] + 3.875}] [Yc 2] [expr {[Xc 2] + 2.74}] [Yc 2]
wire metal2 0.4 $xm $yb $xm -13.7

# ports, in the schematic's order
pin in      metal2 25.0 0 1
pin out     metal2 $xm 13.5 2
pin vref    metal3 23 5 3
pin vcal_sw metal2 $xm -13.5 4
pin vgf     metal1 34.2 -2.475 5
pin prst    metal3 31.5 14.0 6
pin tail    metal3 -3.5 0 7
pin fold_p  metal3 -4.5 3 8
pin fold_n  metal3 -5.5 -3 9
pin vdd     metal1 10 13.8 10
pin vss     metal1 31 -15.1 11

select top cell
file mkdir build/layout
gds write build/layout/csa_core.gds
quit -noprompt
