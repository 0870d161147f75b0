# sescap_ea: the error amplifier, drawn in Magic with the kit's own device generators
# (sg13g2::sg13_hv_nmos, ::sg13_hv_pmos) and wires drawn here.  Run from the project
# root by `make layout`; writes build/gds/sescap_ea.gds.
#
# Floor plan, four rows of devices, each bottom-aligned on its diffusion:
#   n-tap vdd ........................................................ (n-well)
#   P1  D  6 5 3 4 5 6 4 3 6 5  D      loads XM3/XM4 and copies XM5/XM6, 5u/2u fingers
#   P2        XMQ1 XMX | XPI1 XPI2     rise boost; thresholds centred under P1,
#                                      between XM4's two fingers
#   n-tap vdd ..................................................................
#   p-tap vss
#   N1  D 1 2 2 1 D  T B T D  XMB2 XMB1   input pair (common centroid), tail/bias
#   p-tap vss                             mirror; the sensors at the EAST edge
#   N2  D  7 8 8 7  D  XMQ2 XMY           NMOS mirror; dip boost and its diode
#   p-tap vss
# The EAST (right) edge faces the HPF's diode: the sensors XMB1 and XMB2 that mirror
# it from vhp sit at that edge, and vhp leaves the cell there on Metal3.  The mismatch
# simulation does not see the distance between the two blocks; keep them facing.
#
# Wiring: the generators put a Metal2 strip on every source/drain column and a Metal2
# pad on every gate contact (top and bottom).  Each row has horizontal Metal3 tracks,
# one a net, over the lower end of its columns, and Metal3 gate segments over its
# bottom (and in P1 and N1 its top) gate pads; Via2 joins a column or pad to its
# net's track.  Nets between rows go on vertical Metal4 trunks with Via3 onto the
# tracks.  Rails: tap stripes (Metal1) joined to the vdd/vss trunks by via stacks.
# Ports: vdd (Metal1, top stripe), vss (Metal1, bottom stripe), ref and fb (Metal3,
# N1's gate segments, west), out and ib (Metal4 trunks), vhp (Metal3, N1's bottom
# gate segment, at the east edge).

load sescap_ea -quiet
snap internal
box values 0 0 0 0

# ---------------------------------------------------------------- sizes (um)
# Main amplifier: one finger size per matched group; finger counts are set by the
# patterns in the rows below.
set Win 10; set Lin 2   ;# XM1, XM2: 2 fingers each = 20u/2u; XMT 2 and XMB 1 finger
set Wld 5;  set Lld 2   ;# loads: XM3 2, XM4 2 fingers (10u/2u); XM5 3, XM6 3 (15u/2u)
set Wmr 10; set Lmr 4   ;# NMOS mirror XM7, XM8: 2 fingers each = 20u/4u
# Boost (review D1 may resize these or add a device): {total W, L, fingers drawn}.
# Add a device by giving it a size here and an entry in row P2, N1 (sensors) or N2
# below; a new net needs a track in its rows and, across rows, a trunk.  The script
# checks what it can (tracks within reach of each column, gate segments apart and on
# their trunks, trunks on the stripes) and prints "Error:" lines, which fail
# `make layout`.
set B(XPI1) {4 1 1}     ;# rise threshold, copies XM4
set B(XPI2) {8 1 2}     ;# dip threshold, copies XM4
set B(XMX)  {2 0.5 1}   ;# rise diode, the unit of XMQ1
set B(XMQ1) {8 0.5 2}   ;# rise boost, K = 4 x XMX (review D1): 2 fingers of 4u
set B(XMB1) {3 4 1}     ;# rise sensor from vhp (east edge)
set B(XMB2) {12 1 2}    ;# dip sensor from vhp (east edge)
set B(XMY)  {2 0.5 1}   ;# dip diode, the unit of XMQ2
set B(XMQ2) {10 0.5 2}  ;# dip boost, K = 5 x XMY (review D1): 2 fingers of 5u

# ---------------------------------------------------------------- rules used (um)
set gap   0.42   ;# diffusion to diffusion between instances: Metal2 strips 0.52 apart
set ggap  0.8    ;# between instances whose gate segments carry different nets
set tpit  0.5    ;# Metal3 track pitch (0.25 wide, 0.25 apart)
set tw    0.25   ;# Metal3 track width
set t0    0.3    ;# first track above a row's diffusion bottom (clears the gate level)
set gc    0.22   ;# gate contact centre beyond the diffusion edge (generator)
set trw   0.3    ;# Metal4 trunk width

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc cbox {x y h} {
    box values [expr {$x-$h}]um [expr {$y-$h}]um [expr {$x+$h}]um [expr {$y+$h}]um
}
# The kit's via procedures read the box in internal units.
proc kitvia {n x y} { cbox $x $y 0.1; units internal; sg13g2::via${n}_draw; units microns }
proc via2 {x y} { kitvia 2 $x $y }
proc via3 {x y} { kitvia 3 $x $y }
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

# ---------------------------------------------------------------- rows
# A row entry: {instance type fingerW L fingers gate drain source} or {gap um}.
# Type n/p; a dummy (dn/dp) has all terminals on the rail and is dropped by LVS.
proc fin {name type w l nf g d s} { return [list $name $type $w $l $nf $g $d $s] }
proc bst {name type g d s} {
    lassign $::B($name) wt l nf
    return [list $name $type [expr {double($wt)/$nf}] $l $nf $g $d $s]
}
# P1: XM3 (a), XM4 (b) at the centre, each common-centroid; XM5/XM6 within 0.17 of
# a finger pitch of it.  Pattern 6 5 3 4 5 6 4 3 6 5.
set pat1 {6 5 3 4 5 6 4 3 6 5}
set netP1 {3 {a a} 4 {b b} 5 {a out} 6 {b c}}
set P1 [list [fin DP1L dp $Wld $Lld 1 vdd vdd vdd]]
set i 0
foreach k $pat1 {
    lassign [dict get $netP1 $k] g d
    lappend P1 [fin XM${k}_$i p $Wld $Lld 1 $g $d vdd]
    incr i
}
lappend P1 [fin DP1R dp $Wld $Lld 1 vdd vdd vdd]

# P2: rise boost and its diode, then both thresholds, centred under P1's centre,
# between XM4's two fingers (2 um below them).
set P2a [list [bst XMQ1 p x out vdd] [list gap $gap] [bst XMX p x x vdd] [list gap $ggap]]
set P2b [list [bst XPI1 p b x vdd] [list gap $gap] [bst XPI2 p b y vdd]]
proc rowlen {entries} {
    set x 0
    foreach e $entries {
        if {[lindex $e 0] eq "gap"} { set x [expr {$x + [lindex $e 1]}]; continue }
        lassign $e name type w l nf
        set x [expr {$x + ($nf - 1) * ($l + 0.38) + $l + 0.68 + $::gap}]
    }
    return [expr {$x - $::gap}]
}
set P2 [concat [list [list at [expr {([rowlen $P1] - [rowlen $P2b]) / 2.0 - [rowlen $P2a] - $gap}]]] \
            $P2a $P2b]

# N1: input pair A B B A (A = XM1 on fb, B = XM2 on ref), then tail T B T, then the
# sensors at the east edge.
set N1 [list [fin DN1L dn $Win $Lin 1 vss vss vss] \
            [fin XM1_0 n $Win $Lin 1 fb a tail] [fin XM2_0 n $Win $Lin 1 ref b tail] \
            [fin XM2_1 n $Win $Lin 1 ref b tail] [fin XM1_1 n $Win $Lin 1 fb a tail] \
            [fin DN1M dn $Win $Lin 1 vss vss vss] \
            [fin XMT_0 n $Win $Lin 1 ib tail vss] [fin XMB n $Win $Lin 1 ib ib vss] \
            [fin XMT_1 n $Win $Lin 1 ib tail vss] [fin DN1R dn $Win $Lin 1 vss vss vss] \
            [list gap $ggap] [bst XMB2 n vhp y vss] [list gap $gap] [bst XMB1 n vhp x vss]]

# N2: NMOS mirror 7 8 8 7 with dummies, then the dip boost and its diode.
set N2 [list [fin DN2L dn $Wmr $Lmr 1 vss vss vss] \
            [fin XM7_0 n $Wmr $Lmr 1 c c vss] [fin XM8_0 n $Wmr $Lmr 1 c out vss] \
            [fin XM8_1 n $Wmr $Lmr 1 c out vss] [fin XM7_1 n $Wmr $Lmr 1 c c vss] \
            [fin DN2R dn $Wmr $Lmr 1 vss vss vss] [list gap $gap] \
            [bst XMQ2 n y out vss] [list gap $gap] [bst XMY n y y vss]]

# Metal3 tracks of each row, lowest first, and the gate level of each gate net
# (bot or top).  A net whose small device cannot reach high comes low.  In P1 and
# N1, a and b get like neighbours (out/vdd and vdd/c; vss/tail and tail/ib), so that
# their wiring loads stay alike.
set tracks(P1) {out a vdd b c}
set tracks(P2) {vdd x y out}
set tracks(N1) {x y vss a tail b ib}
set tracks(N2) {y vss out c}
set glev(P1) {a top b bot vdd none}
set glev(P2) {x bot b bot}
set glev(N1) {fb top ib top ref bot vhp bot vss none}
set glev(N2) {c bot y bot vss none}

# Vertical placement: bottom of each row's diffusion, and the tap stripes.
set x0 1.0                  ;# west edge of the first diffusion
set ybase(N2) 1.8
set ybase(N1) 14.8
set ybase(P2) 31.0
set ybase(P1) 37.6
set ptap {0.0 13.0 26.0}    ;# bottoms of the vss stripes, 0.6 high
set ntap {28.8 43.8}        ;# bottoms of the vdd stripes, 1.0 high
set nwell {28.1 45.5}

# ---------------------------------------------------------------- place devices
# col(row,net): x of every source/drain column on that net; gpad(row,net): x of
# every gate pad on that net at the row's gate level; hi(row): the row's height.
set xmax 0
foreach row {P1 P2 N1 N2} {
    set x $x0
    set yb $ybase($row)
    set hi($row) 0
    foreach e [set $row] {
        if {[lindex $e 0] eq "gap"} {
            set x [expr {$x + [lindex $e 1] - $gap}]
            continue
        }
        if {[lindex $e 0] eq "at"} {
            set x [expr {$x0 + [lindex $e 1]}]
            continue
        }
        lassign $e name type w l nf g d s
        set dx [expr {$l + 0.38}]                       ;# finger pitch in the generator
        set dw [expr {($nf - 1) * $dx + $l + 0.68}]     ;# diffusion length
        set cx [expr {$x + $dw / 2.0}]
        set cy [expr {$yb + $w / 2.0}]
        set gen [expr {[string match *n $type] ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
        # Under L = 0.72 um a lone gate pad's Metal2 is below the minimum area (M2.d):
        # such a device gets its bottom contact only, and that pad is lengthened below.
        set short [expr {$l < 0.72}]
        place $cx $cy $gen $name w $w l $l nf $nf m 1 guard 0 topc [expr {!$short}] \
            botc 1 doports 0
        if {$w > $hi($row)} { set hi($row) $w }
        set xc0 [expr {$cx - $nf * $dx / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $s : $d}]
            lappend col($row,$net) [list [expr {$xc0 + $k * $dx}] $w]
        }
        if {[string match d* $type]} {
            # Dummy: join drain, source and top gate pad in Metal1.
            set ytop [expr {$yb + $w}]
            rect m1 [expr {$xc0 - 0.13}] [expr {$ytop - 0.4}] [expr {$xc0 + $dx + 0.13}] \
                [expr {$ytop + $gc + 0.13}]
        } else {
            for {set k 0} {$k < $nf} {incr k} {
                set xg [expr {$xc0 + ($k + 0.5) * $dx}]
                lappend gpad($row,$g) $xg
                if {$short} {
                    set yg [expr {$yb - $gc}]
                    rect m2 [expr {$xg - 0.14}] [expr {$yg - 0.445}] [expr {$xg + 0.14}] \
                        [expr {$yg + 0.145}]
                }
            }
        }
        set x [expr {$x + $dw + $gap}]
    }
    if {$x > $xmax} { set xmax $x }
}
set xmax [expr {$xmax - $gap + 1.0}]    ;# east edge of the stripes and wells

# ---------------------------------------------------------------- trunks (Metal4)
# x of each net's trunks.  Each must fall inside that net's gate segments (checked).
set trunk(vdd)  {2.6 24.6}
set trunk(vss)  {3.6 29.6 36.6}
set trunk(a)    {9.6}
set trunk(c)    {11.6}
set trunk(x)    {13.6}
set trunk(out)  {15.6}
set trunk(b)    {18.6}
set trunk(ib)   {22.6}
set trunk(y)    {33.6}

proc trackY {row net} {
    set k [lsearch $::tracks($row) $net]
    return [expr {$::ybase($row) + $::t0 + $k * $::tpit}]
}
proc gateY {row lev} {
    if {$lev eq "bot"} { return [expr {$::ybase($row) - $::gc}] }
    return [expr {$::ybase($row) + $::hi($row) + $::gc}]
}

set errors {}
foreach net [array names trunk] {
    foreach xt $trunk($net) {
        if {$xt < 1.0 || $xt > $xmax - 1.0} { lappend errors "trunk $net at $xt is off the stripes" }
    }
}
# tie(net): y of every Via3 on the net's trunks.
foreach row {P1 P2 N1 N2} {
    # source/drain tracks
    foreach net $tracks($row) {
        set y [trackY $row $net]
        if {![info exists col($row,$net)]} { lappend errors "$row: no column on $net"; continue }
        set xs {}
        foreach c $col($row,$net) {
            lassign $c xc w
            if {$y + 0.145 > $::ybase($row) + $w - 0.03} {
                lappend errors "$row: track $net above a $w um column at $xc"
            }
            via2 $xc $y
            lappend xs $xc
        }
        if {[info exists trunk($net)]} {
            foreach xt $trunk($net) { lappend xs $xt; via3 $xt $y; lappend tie($net) $y }
        }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m3 $xa [expr {$y - $tw/2}] $xb [expr {$y + $tw/2}]
    }
    # gate segments
    set segs {}
    foreach {net lev} $glev($row) {
        if {$lev eq "none"} continue
        set y [gateY $row $lev]
        set xs $gpad($row,$net)
        foreach xp $xs { via2 $xp $y }
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[info exists trunk($net)]} {
            foreach xt $trunk($net) {
                if {$xt < $xa || $xt > $xb} continue
                via3 $xt $y
                lappend tie($net) $y
                set tied($row,$net) 1
            }
        }
        if {$net eq "vhp"} { set xb $xmax }   ;# vhp leaves at the east edge
        rect m3 $xa [expr {$y - $tw/2}] $xb [expr {$y + $tw/2}]
        foreach sg $segs {
            lassign $sg n2 l2 a2 b2
            if {$l2 eq $lev && $xa < $b2 + 0.25 && $a2 < $xb + 0.25} {
                lappend errors "$row: gate segments $net and $n2 overlap"
            }
        }
        lappend segs [list $net $lev $xa $xb]
        set gseg($row,$net) [list $xa $xb $y]
    }
}
# a gate segment whose net has a trunk must lie across that trunk
foreach key [array names gseg] {
    lassign [split $key ,] row net
    if {[info exists trunk($net)] && ![info exists tied($row,$net)]} {
        lappend errors "$row: gate segment $net misses its trunk"
    }
}

# ---------------------------------------------------------------- tap stripes
# A stripe of tap diffusion, inset from the cell's west and east edges: 0.7 um for
# the n-taps, whose thick-oxide n-well must enclose them by 0.62 um (NW.e1).
proc stripe {y0 h diff cont in} {
    global xmax
    rect $diff $in $y0 [expr {$xmax - $in}] [expr {$y0 + $h}]
    set yc [expr {$y0 + $h / 2.0}]
    rect $cont [expr {$in + 0.15}] [expr {$yc - 0.08}] [expr {$xmax - $in - 0.15}] \
        [expr {$yc + 0.08}]
    rect m1 [expr {$in + 0.1}] [expr {$yc - 0.2}] [expr {$xmax - $in - 0.1}] [expr {$yc + 0.2}]
    return $yc
}
# via stack Metal1 to Metal4 on a stripe, pads large enough for the minimum areas
proc stack {x y} {
    kitvia 1 $x $y
    kitvia 2 $x $y
    kitvia 3 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
rect nwell 0.0 [lindex $nwell 0] $xmax [lindex $nwell 1]
foreach y0 $ptap {
    set yc [stripe $y0 0.6 hvpsd hvpsc 0.3]
    foreach xt $trunk(vss) { stack $xt $yc; lappend tie(vss) $yc }
    lappend rail(vss) $yc
}
foreach y0 $ntap {
    set yc [stripe $y0 1.0 hvnsd hvnsc 0.7]
    foreach xt $trunk(vdd) { stack $xt $yc; lappend tie(vdd) $yc }
    lappend rail(vdd) $yc
}

# ---------------------------------------------------------------- trunks
foreach net [array names trunk] {
    if {![info exists tie($net)]} { lappend errors "trunk $net joins nothing"; continue }
    set ya [expr {[tcl::mathfunc::min {*}$tie($net)] - 0.2}]
    set yb [expr {[tcl::mathfunc::max {*}$tie($net)] + 0.2}]
    foreach xt $trunk($net) {
        rect m4 [expr {$xt - $trw/2}] $ya [expr {$xt + $trw/2}] $yb
        set span($net) [list $ya $yb]
    }
}

# ---------------------------------------------------------------- ports
set yv [lindex $rail(vdd) end]
set ys [lindex $rail(vss) 0]
pin vdd m1 0.8 [expr {$yv - 0.2}] 2.0 [expr {$yv + 0.2}] 1
pin vss m1 0.4 [expr {$ys - 0.2}] 2.0 [expr {$ys + 0.2}] 2
lassign $gseg(N1,ref) xa xb y
pin ref m3 $xa [expr {$y - $tw/2}] [expr {$xa + 0.5}] [expr {$y + $tw/2}] 3
lassign $gseg(N1,fb) xa xb y
pin fb m3 $xa [expr {$y - $tw/2}] [expr {$xa + 0.5}] [expr {$y + $tw/2}] 4
set xt [lindex $trunk(out) 0]; lassign $span(out) ya yb
pin out m4 [expr {$xt - $trw/2}] $ya [expr {$xt + $trw/2}] [expr {$ya + 0.5}] 5
lassign $gseg(N1,vhp) xa xb y
pin vhp m3 [expr {$xb - 0.5}] [expr {$y - $tw/2}] $xb [expr {$y + $tw/2}] 6
set xt [lindex $trunk(ib) 0]; lassign $span(ib) ya yb
pin ib m4 [expr {$xt - $trw/2}] $ya [expr {$xt + $trw/2}] [expr {$ya + 0.5}] 7

if {[llength $errors]} {
    foreach e $errors { puts stderr "Error: sescap_ea layout: $e" }
}
select top cell
puts [format "sescap_ea: %.2f um wide, %.2f um high" $xmax [lindex $nwell 1]]
file mkdir build/gds
gds write build/gds/sescap_ea.gds
quit -noprompt
