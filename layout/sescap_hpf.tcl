# sescap_hpf: the high-pass boost network, drawn in Magic with the kit's own device
# generators (sg13g2::cap_cmim, ::rppd, ::sg13_hv_nmos) and wires drawn here.
# Run from the project root by `make layout`; writes build/gds/sescap_hpf.gds.
#
# Floor plan, inside one p+ substrate-tie ring (vss, Metal1):
#   left column: the diode Mn between two dummies at the bottom, Rf's 14 rppd
#   segments above it; right: Cf, one cap_cmim.
# The LEFT edge faces the error amplifier: the diode sits at it, and ib and vhp
# leave the cell there, so that the amplifier's boost sensors, which mirror the
# diode, are drawn against this edge.  The mismatch simulation does not see the
# distance between the two blocks; keep them facing.
#
# Ports: vss on the Metal1 ring (labelled at the left edge), ib on Metal2 and
# vhp on Metal3 at the left edge, vout on TopMetal1 (Cf's top plate).
# Units are um; sizes of the kit's devices are given beside each.

load sescap_hpf -quiet
snap internal
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# One device from the kit's generator, its origin (the device's centre) at cx cy.
proc place {cx cy gen name args} {
    box values 0 0 0 0
    magic::gencell $gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $def child 0 0 parent ${cx}um ${cy}um
    identify $name
}
proc pin {name layer x1 y1 x2 y2 idx} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}

# ---------------------------------------------------------------- devices
# Mn: diode-connected 4u/2u, the unit that the amplifier's sensors mirror from
# vhp.  A dummy of the same size on each side (all terminals on vss, dropped by
# LVS) gives its gate the same poly neighbours as a mirror's.  Gate contacts at
# both ends keep each device centred on its origin (with one, the generator
# shifts the device).  Generator's geometry about a 4u/2u device's centre: drain
# Metal1 column at x -1.34..-1.04, source at 1.04..1.34, both y -1.93..1.93;
# gate contact pads at y +-(2.115..2.325), x -0.94..0.94 (Metal2 0.04 more).
set mcy 4.9                      ;# channel centre of the row
set mpitch 3.28                  ;# 2.68 um device + 0.6 um gap
set mcx 6.0                      ;# diode's centre; dummies at +-mpitch, their
                                 ;# ThickGateOx 0.6 um clear of the ring (TGO.b)
place [expr {$mcx - $mpitch}] $mcy sg13g2::sg13_hv_nmos mdl w 4 l 2 nf 1
place $mcx $mcy sg13g2::sg13_hv_nmos mn w 4 l 2 nf 1
place [expr {$mcx + $mpitch}] $mcy sg13g2::sg13_hv_nmos mdr w 4 l 2 nf 1

# Rf = 760 squares of rppd (~200 kOhm): 14 straight 0.5u x 27.14u segments
# (379.96 um in all), each its own PCell, so that no bent resistor changes its
# length; joined in series in Metal1 and Metal2, alternately at top and bottom,
# so that both ends are at the bottom: ib at the left, vhp at the right.
# bar 0: the kit's bar contacts break CntB.h1.  guard 0: the ring is the guard.
# Generator's geometry about a segment's centre: contact pads at +-(l/2 + 0.28)
# (Metal1 +-0.145 high, 0.46 wide; Metal2 +-0.185, 0.36 wide); 0.43 um heads.
set rl 27.14
set nseg 14
set rpitch 1.5
set rx0 2.25                     ;# centre of segment 1
set rby 9.75                     ;# bottom of the segments, above the diode row
set rcy [expr {$rby + $rl / 2 + 0.43}]
set rpad [expr {$rl / 2 + 0.28}]
for {set i 0} {$i < $nseg} {incr i} {
    place [expr {$rx0 + $i * $rpitch}] $rcy sg13g2::rppd rf$i w 0.5 l $rl bar 0 guard 0
}
proc rxc {i} {
    global rx0 rpitch
    return [expr {$rx0 + $i * $rpitch}]
}
set rytop [expr {$rcy + $rpad}]
set rybot [expr {$rcy - $rpad}]

# Cf = 2 pF: one 36.5u x 36.5u cap_cmim.  The kit's generator stops at 30 um
# unless told otherwise (wmax, lmax); 'guard' stays off (it would make a
# cap_rfcmim).  Top plate (TopMetal1) is vout, bottom plate (Metal5, a 37.7 um
# square) is vhp.
set cpl 37.7
set cx0 [expr {[rxc [expr {$nseg - 1}]] + 0.25 + 2.0}]
set cy0 2.0
set ccx [expr {$cx0 + $cpl / 2}]
set ccy [expr {$cy0 + $cpl / 2}]
place $ccx $ccy sg13g2::cap_cmim cf w 36.5 l 36.5 wmax 36.5 lmax 36.5

# ---------------------------------------------------------------- Rf joins
for {set i 0} {$i < $nseg - 1} {incr i} {
    set xa [expr {[rxc $i] - 0.23}]
    set xb [expr {[rxc [expr {$i + 1}]] + 0.23}]
    set yp [expr {$i % 2 == 0 ? $rytop : $rybot}]
    rect m1 $xa [expr {$yp - 0.145}] $xb [expr {$yp + 0.145}]
    # Metal2 as well: the generator's Metal2 pads alone are under M2.d's area
    rect m2 [expr {$xa + 0.05}] [expr {$yp - 0.185}] [expr {$xb - 0.05}] [expr {$yp + 0.185}]
}

# ---------------------------------------------------------------- ib
# Diode: drain column to the top gate contact in Metal1 (the bottom one is the
# same gate, through poly).
rect m1 [expr {$mcx - 1.34}] [expr {$mcy + 1.85}] [expr {$mcx - 0.70}] [expr {$mcy + 2.325}]
# ib in Metal2: up from the top gate contact to a line under Rf's bottom pads,
# from the left edge to the first segment, up into its bottom pad.
set iby1 8.9
set iby2 9.3
rect m2 [expr {$mcx - 0.25}] [expr {$mcy + 2.1}] [expr {$mcx + 0.25}] $iby2
rect m2 0.8 $iby1 [expr {$mcx + 0.25}] $iby2
rect m2 [expr {[rxc 0] - 0.18}] $iby1 [expr {[rxc 0] + 0.18}] [expr {$rybot + 0.185}]

# ---------------------------------------------------------------- vss
# Ring: p+ substrate tie, 0.5 um wide, contact strip in its middle, Metal1 over
# it, 1.5 um clear of Rf and Cf.
set rw 0.5
set X [expr {$cx0 + $cpl + 1.5 + $rw}]
set Y [expr {max($cy0 + $cpl, $rby + $rl + 0.86) + 1.5 + $rw}]
foreach layer {psd m1} {
    rect $layer 0 0 $X $rw
    rect $layer 0 [expr {$Y - $rw}] $X $Y
    rect $layer 0 0 $rw $Y
    rect $layer [expr {$X - $rw}] 0 $X $Y
}
set c1 0.17
set c2 [expr {$rw - 0.17}]
rect psc $c1 $c1 [expr {$X - $c1}] $c2
rect psc $c1 [expr {$Y - $c2}] [expr {$X - $c1}] [expr {$Y - $c1}]
rect psc $c1 $c1 $c2 [expr {$Y - $c1}]
rect psc [expr {$X - $c2}] $c1 [expr {$X - $c1}] [expr {$Y - $c1}]
# Diode source to the right dummy's drain across the gap; both dummies' drain,
# source and gate to a Metal1 strap above the row, tied to the ring.
rect m1 [expr {$mcx + 1.04}] [expr {$mcy - 1.0}] [expr {$mcx + $mpitch - 1.04}] [expr {$mcy + 1.0}]
set ys [expr {$mcy + 2.9}]
rect m1 0 $ys [expr {$mcx + $mpitch + 1.34}] [expr {$ys + 0.6}]
foreach x [list [expr {$mcx - $mpitch}] [expr {$mcx + $mpitch}]] {
    rect m1 [expr {$x - 1.34}] [expr {$mcy + 1.9}] [expr {$x + 1.34}] $ys
}

# ---------------------------------------------------------------- vhp
# Rf's last segment (bottom pad) down in Metal2 to a via stack beside Cf's
# bottom plate, Metal5 into the plate; Metal3 from the stack to the left edge,
# along the bottom.
set xs1 [expr {$cx0 - 1.6}]
set xs2 [expr {$cx0 - 0.6}]
set vy1 0.9
set vy2 2.3
rect m2 [expr {[rxc [expr {$nseg - 1}]] - 0.18}] [expr {$rybot - 0.185}] $xs2 [expr {$rybot + 0.185}]
rect m2 $xs1 $vy1 $xs2 [expr {$rybot + 0.185}]
rect m3 $xs1 $vy1 $xs2 $vy2
rect m4 $xs1 $vy1 $xs2 $vy2
rect m5 $xs1 $vy1 [expr {$cx0 + 1.0}] $vy2
foreach via {via2 via3 via4} {
    rect $via [expr {$xs1 + 0.25}] [expr {$vy1 + 0.15}] [expr {$xs2 - 0.25}] [expr {$vy1 + 0.65}]
}
rect m3 0.8 $vy1 $xs2 [expr {$vy1 + 0.5}]

# ---------------------------------------------------------------- ports
pin vss  m1 0 [expr {$Y / 2 - 0.25}] $rw [expr {$Y / 2 + 0.25}] 1
pin vout m6 [expr {$ccx - 1.0}] [expr {$ccy - 1.0}] [expr {$ccx + 1.0}] [expr {$ccy + 1.0}] 2
pin vhp  m3 0.8 $vy1 1.3 [expr {$vy1 + 0.5}] 3
pin ib   m2 0.8 $iby1 1.3 $iby2 4

select top cell
puts "sescap_hpf: [box values]"
file mkdir build/gds
gds write build/gds/sescap_hpf.gds
quit -noprompt
