# ---------------------------------------------------------------------------
# bias_base.tcl: bias_base_loop layout from the kit's devices
# ---------------------------------------------------------------------------
# Run by make: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc.
# Origin at the lower-left corner; units are um. Capacitors CCG and CCR on top,
# over a Metal4 rail bus under a Metal5 ground strap at y = 84. Below it the
# mirror PM with its kill switches, the NMOS reference row, CRL and CHG side
# by side, and the rhigh resistors lying along the south edge; the loop,
# PL, the enable logic and the header in the east.

set build build/layout
set npnlib $build/bias_base

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# metals a to b over one rectangle, cuts 0.06 inside it
proc stack {a b x1 y1 x2 y2} {
    for {set m $a} {$m <= $b} {incr m} {rect metal$m $x1 $y1 $x2 $y2}
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}
# vias from metal lo to hi on a 0.2 um stub at (x, y)
proc sv {lo hi x y} {
    for {set m [expr {$lo + 1}]} {$m <= $hi} {incr m} {
        rect metal$m [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
# one 0.2 um cut of via n at (x, y)
proc cut {n x y} {rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
# a 0.5 um resistor's end: Metal2 grown to the 0.144 um2 of M2.d
proc rend {x y1 y2} {rect metal2 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2}
# the same for a resistor lying east-west, end centred at (x, y)
proc hend {x y} {rect metal2 [expr {$x - 0.185}] [expr {$y - 0.2}] [expr {$x + 0.185}] [expr {$y + 0.2}]}
# one TopVia1 at (x, y): Metal5 0.62 um, TopMetal1 1.64 um
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# device placement: generated cells by centre, npn by its emitter
# ---------------------------------------------------------------------------
proc dev {name gen cx cy args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}
# turned a quarter clockwise: the cell's north end lies east
proc devr {name gen cx cy args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2.0}]um [expr {$cy - ($y2 - $y1) / 2.0}]um
    select clear
}
proc npn {nx x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2_Nx$nx child 0 0
}
# hv MOS, one finger, gates reached from the top pad; the pads' Metal2 is
# grown outward to the 0.144 um2 of M2.d
proc hvn {name cx cy w} {
    dev $name sg13_hv_nmos $cx $cy w $w l 0.45 nf 1 guard 1
    gatepads $cx $cy $w
}
proc hvp {name cx cy w} {
    dev $name sg13_hv_pmos $cx $cy w $w l 0.45 nf 1 guard 1
    gatepads $cx $cy $w
}
proc gatepads {cx cy w} {
    set y [expr {$w / 2.0 + 0.075}]
    rect metal2 [expr {$cx - 0.115}] [expr {$cy + $y}] [expr {$cx + 0.115}] [expr {$cy + $y + 0.75}]
    rect metal2 [expr {$cx - 0.115}] [expr {$cy - $y - 0.75}] [expr {$cx + 0.115}] [expr {$cy - $y}]
}
# multi-finger MOS: gates joined top and bottom, S/D vias at 90% so that
# the joined gate Metal2 clears them
proc fingers {name gen cx cy w l nf} {
    dev $name $gen $cx $cy w $w l $l nf $nf guard 1 conn_gates 1 viasrc 90 viadrn 90
}
# x of S/D column k of a multi-finger device centred on cx
proc col {cx l nf k} {
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}
proc rppd {name cx cy w l} {
    dev $name rppd $cx $cy w $w l $l bar 0
}
proc rhigh {name cx cy l} {
    devr $name rhigh $cx $cy w 0.5 l $l bar 0
}
# cap by its bottom plate's lower-left corner
proc cap {name x y w} {
    set h [expr {$w / 2.0 + 0.6}]
    dev $name cap_cmim [expr {$x + $h}] [expr {$y + $h}] w $w l $w wmax 75 lmax 75
}

drc off
gds readonly true
gds read $npnlib/npn13G2_Nx1.gds
load bias_base_loop
units microns

# ---------------------------------------------------------------------------
# sizes from the schematic's parameters
# ---------------------------------------------------------------------------
set dsense 0.8
set icref 0.625e-3
set irefd 92.7e-6
set lrsense [expr {round(($dsense / $icref - 35) / 129.6 * 200) / 200.0}]
set lrref [expr {round(($dsense / $irefd - 35) / 129.6 * 200) / 200.0}]

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------
# rhigh resistors along the south edge, two rows; RCG2 and RCG1 meet at cg
set ya 1.6
set yb 4.1
rhigh RHG 19.6 $ya 34
rhigh RPU 92.0 $ya 70
rhigh RCG2 31.1 $yb 57
rhigh RCG1 68.0 $yb 10
# ends: west and east end centres of a resistor lying east-west
proc rw {cx l} {return [expr {$cx - $l / 2.0 - 0.24}]}
proc re {cx l} {return [expr {$cx + $l / 2.0 + 0.24}]}

# reference row, west to east: dummy, ABBAABBA, dummy, then the iaux copy
# and the tail copy; the rings are shared
set ym 62.6
set kinds {D A B B A A B B A D}
proc ux {i} {return [expr {3.9 + 5.4 * $i}]}
for {set i 0} {$i < 10} {incr i} {
    dev U$i sg13_lv_nmos [ux $i] $ym w 5 l 4 nf 1 guard 1
}
set xmxc 58.9
set xmt 65.2
dev MXC sg13_lv_nmos $xmxc $ym w 2.64 l 4 nf 1 guard 1
dev MT sg13_lv_nmos $xmt $ym w 3.3 l 4 nf 1 guard 1
# cascodes of the iaux and tail copies, sources under their drains
set yc 53.5
hvn MX 56.295 $yc 2
hvn MTC 62.595 $yc 2
npn 1 80.5 62.0

# mirror and kill switches
set xpm 40.9
set ypm 79.86
fingers PM sg13_hv_pmos $xpm $ypm 4 4 18
hvn MKI 3.0 73.0 2
hvn MKV 9.0 73.0 1
hvn MKB 47.0 73.0 1

# loop: the drops, their cascodes, pair, load, source resistors
set yrtop 81.9
set xrr 87.8
set xrs 91.8
set rrc [expr {$yrtop - $lrref / 2.0 - 1.172}]
set rsc [expr {$yrtop - $lrsense / 2.0 - 1.172}]
rppd RREF $xrr $rrc 2 $lrref
rppd RSENSE $xrs $rsc 2 $lrsense
fingers MCR sg13_hv_nmos $xrs 62.0 10 0.45 2
hvn MCB $xrs 17.0 4
set xpl 102.0
set ypl 62.2
fingers PL sg13_hv_pmos $xpl $ypl 40 2 4
set yp 35.0
foreach {n x} {M1A 98.0 M2A 101.0 M2B 104.0 M1B 107.0} {
    dev $n sg13_lv_nmos $x $yp w 5 l 1 nf 1 guard 1
}
set yrsc 57.8
rppd RS1 111.0 $yrsc 0.5 38
rppd RS2 113.5 $yrsc 0.5 38

# enable logic, header, its kill switches
set yl 18.0
hvn MEN 97.0 $yl 2
hvn NI1 101.0 $yl 0.5
hvp PI1 105.5 $yl 1
hvn NI2 110.0 $yl 0.5
hvp PI2 114.5 $yl 1
hvp PHG 119.5 $yl 4
hvn MKW 118.5 46.4 1
fingers MKR sg13_hv_nmos 118.5 72.0 5 0.45 2
set xhd 126.4
set yhd 57.3
fingers MHD sg13_hv_pmos $xhd $yhd 50 0.45 4

# capacitors
cap CRL 0.5 6.8 50
cap CHG 51.95 6.8 32
cap CCG 0.5 86.5 49
cap CCR 53.2 86.5 75
cap CVB 2.0 140.5 12
cap CB 20.0 140.5 5

# ---------------------------------------------------------------------------
# reference row: straps on Metal3 across it
# ---------------------------------------------------------------------------
# cb under the row, ground through it, iref over the gate pads; the dummies'
# gates onto their rings
set ycb [expr {$ym - 2.05}]
set ygn [expr {$ym - 0.9}]
set yir1 [expr {$ym + 1.95}]
set yir2 [expr {$ym + 2.87}]
set yg1 [expr {$ym + 2.72}]
rect metal3 [expr {[ux 2] - 2.44}] [expr {$ycb - 0.25}] 70.2 [expr {$ycb + 0.25}]
rect metal3 0.7 [expr {$ygn - 0.25}] [expr {$xmt + 2.44}] [expr {$ygn + 0.25}]
rect metal3 0.0 $yir1 [expr {$xmt + 1.9}] $yir2
rect metal3 [expr {$xmxc - 1.9}] [expr {$ym + 1.3}] [expr {$xmt + 1.9}] $yir2
for {set i 0} {$i < 10} {incr i} {
    set x [ux $i]
    set xd [expr {$x - 2.19}]
    cut 2 [expr {$x + 2.19}] $ygn
    switch [lindex $kinds $i] {
        A {
            cut 2 $xd [expr {$ym + 2.25}]
            cut 2 $x $yg1
        }
        B {
            cut 2 $xd $ycb
            cut 2 $x $yg1
        }
        D {
            cut 2 $xd $ygn
            rect metal1 [expr {$x - 1.94}] [expr {$ym + 2.825}] [expr {$x + 1.94}] [expr {$ym + 3.01}]
            rect metal1 [expr {$x - 1.94}] [expr {$ym - 3.01}] [expr {$x + 1.94}] [expr {$ym - 2.825}]
        }
    }
}
# the iaux and tail copies: sources to ground, gates to iref, drains down
# on Metal4 to their cascodes
foreach {x w} [list $xmxc 2.64 $xmt 3.3] {
    cut 2 [expr {$x + 2.19}] $ygn
    cut 2 $x [expr {$ym + $w / 2.0 + 0.22}]
    sv 2 4 [expr {$x - 2.19}] $ym
    rect metal4 [expr {$x - 2.34}] $yc [expr {$x - 2.04}] $ym
    sv 2 4 [expr {$x - 2.19}] $yc
}
# rings: the row's to ground at its west end and to the copies' rings
rect metal1 0.7 [expr {$ygn - 0.5}] 1.28 [expr {$ygn + 0.5}]
stack 1 5 0.7 [expr {$ygn - 0.25}] 1.3 [expr {$ygn + 0.25}]
rect metal1 55.22 [expr {$ym - 0.3}] 56.28 [expr {$ym + 0.3}]
rect metal1 61.52 [expr {$ym - 0.3}] 62.58 [expr {$ym + 0.3}]
rect metal1 67.92 [expr {$ygn - 0.5}] 68.9 [expr {$ygn + 0.5}]
stack 1 3 68.3 [expr {$ygn - 0.25}] 68.9 [expr {$ygn + 0.25}]
rect metal3 [expr {$xmt + 2.44}] [expr {$ygn - 0.25}] 68.9 [expr {$ygn + 0.25}]
# the west Metal5 riser: CRL's plate, the row and the ground strap
rect metal5 0.6 57.5 1.3 84.0

# cascodes: the iaux pin on MX's drain, gates to cg over the top pads
sv 2 3 55.88 $yc
rect metal3 53.5 [expr {$yc - 0.25}] 56.03 [expr {$yc + 0.25}]
set ycg [expr {$yc + 2.0}]
rect metal3 56.1 [expr {$ycg - 0.2}] 62.75 [expr {$ycg + 0.2}]
foreach x {56.295 62.595} {
    rect metal2 [expr {$x - 0.115}] [expr {$yc + 1.8}] [expr {$x + 0.115}] [expr {$ycg + 0.25}]
    cut 2 $x $ycg
}
# rings of MX and MTC up to the row's copies
rect metal1 57.14 [expr {$yc + 1.5}] 57.5 60.77   ;# to the inner edge of MXC's ring
rect metal1 63.44 [expr {$yc + 1.5}] 63.8 60.44

# ---------------------------------------------------------------------------
# mirror PM: sources on the rail strap, drains on vb1's, the middle drain to
# bref, gates from the lower gate bar; K strip below with the kill switches
# ---------------------------------------------------------------------------
proc pmcol {k} {return [col $::xpm 4 18 $k]}
set yrs [expr {$ypm - 1.41}]
set yvb [expr {$ypm + 1.365}]
rect metal3 [pmcol 0] [expr {$yrs - 0.3}] [pmcol 18] [expr {$yrs + 0.3}]
rect metal3 2.0 [expr {$yvb - 0.325}] [pmcol 17] [expr {$yvb + 0.325}]
for {set k 0} {$k <= 18} {incr k} {
    if {$k % 2 == 0} {
        sv 2 3 [pmcol $k] $yrs
    } elseif {$k != 9} {
        sv 2 3 [pmcol $k] $yvb
    }
}
sv 2 4 $xpm $ypm
# w1g: Metal3 under the lower gate bar, out to the west edge
set yg [expr {$ypm - 2.22}]
rect metal3 0.0 [expr {$yg - 0.22}] [pmcol 18] [expr {$yg + 0.23}]
for {set k 0} {$k < 18} {incr k 2} {
    rect via2 [expr {[pmcol $k] + 2.09}] [expr {$yg - 0.1}] [expr {[pmcol $k] + 2.29}] [expr {$yg + 0.1}]
}
# rail: strap up to the rail bus on Metal4; the well ring from its top side;
# the riser at x = 20 goes on down to CRL's top plate
set yrb1 84.0
set yrb2 85.4
foreach x {20.0 60.0 79.3} {
    stack 3 4 $x [expr {$yrs - 0.3}] [expr {$x + 1.0}] [expr {$yrs + 0.3}]
    rect metal4 $x [expr {$yrs - 0.3}] [expr {$x + 1.0}] $yrb2
}
rect metal1 30.0 [expr {$ypm + 2.51}] 31.0 83.2
stack 1 4 30.0 82.5 31.0 83.2
rect metal4 30.0 82.5 31.0 $yrb2
rect metal4 20.0 58.5 21.0 $yrs
stack 4 5 20.1 58.5 20.9 59.3
topvia 20.5 58.9
rect metal6 19.68 57.0 21.32 59.72
# vb1: up the west edge on Metal3 under the rail bus, then Metal4
rect metal3 2.0 [expr {$yvb - 0.325}] 2.6 86.6
stack 3 4 2.0 86.0 2.6 86.6
rect metal3 0.0 85.8 2.6 86.4

# K strip: ground line on Metal1, sd on Metal3 over the gate pads
rect metal1 0.6 70.0 50.0 70.6
stack 1 5 49.2 70.0 50.0 70.6
rect metal5 49.2 70.0 50.0 $yrb1
stack 1 5 0.7 70.0 1.3 70.6
set ysd1 74.8
set ysd2 75.3
rect metal3 0.0 $ysd1 47.2 $ysd2
# a single-finger hv NMOS at (cx, cy) of width w: ring and source to the
# ground line at y = 70.0..70.6, gate pad up to sd
proc kswitch {cx cy w} {
    set h [expr {$w / 2.0}]
    rect metal1 [expr {$cx - 0.4}] 70.0 [expr {$cx + 0.4}] [expr {$cy - $h - 0.51}]
    set xs [expr {$cx + 0.415}]
    rect metal2 [expr {$xs - 0.1}] [expr {$cy - 0.2}] [expr {$cx + 1.6}] [expr {$cy + 0.2}]
    rect metal2 [expr {$cx + 1.2}] 70.0 [expr {$cx + 1.6}] [expr {$cy + 0.2}]
    rect via1 [expr {$cx + 1.3}] 70.2 [expr {$cx + 1.5}] 70.4
    rect metal2 [expr {$cx - 0.115}] [expr {$cy + $h + 0.075}] [expr {$cx + 0.115}] $::ysd2
    rect via2 [expr {$cx - 0.1}] [expr {$::ysd2 - 0.3}] [expr {$cx + 0.1}] [expr {$::ysd2 - 0.1}]
}
kswitch 3.0 73.0 2
kswitch 9.0 73.0 1
kswitch 47.0 73.0 1
# MKI drain down to the iref strap; MKV drain to vb1, MKB drain to bref
sv 2 3 2.585 73.0
rect metal3 2.435 $yir1 2.735 73.25
sv 2 4 8.585 73.0
rect metal4 8.435 73.0 8.735 $yvb
sv 3 4 8.585 $yvb
sv 2 3 46.585 73.0
rect metal3 40.6 72.85 46.735 73.15
sv 3 4 40.9 73.0
# bref: the mirror's middle drain down to Qref's base, and up to CB
rect metal4 40.6 68.6 41.2 [expr {$ypm + 0.25}]
rect metal4 40.6 68.6 80.8 69.1
rect metal4 80.2 56.5 80.8 69.1
# sd: along the south edge on Metal3, up the west edge on Metal4
rect metal3 0.0 0.0 116.15 0.5
rect metal4 0.0 0.0 0.4 $ysd2
stack 3 4 0.0 0.0 0.4 0.5
stack 3 4 0.0 $ysd1 0.4 $ysd2

# ---------------------------------------------------------------------------
# top: rail bus (Metal4) under a ground strap (Metal5), capacitor plates
# ---------------------------------------------------------------------------
rect metal4 0.5 $yrb1 129.0 $yrb2
rect metal5 0.5 $yrb1 129.4 $yrb2
rect metal5 0.5 $yrb1 50.7 86.5
# CCR's plate (rail) on Metal4 risers from the bus
foreach x {60.0 90.0 120.0} {
    rect metal4 $x $yrb2 [expr {$x + 2.0}] 87.6
    stack 4 5 $x 86.8 [expr {$x + 2.0}] 87.6
}
# vb1 onto CVB's top plate, bref onto CB's
rect metal4 2.0 86.0 2.6 138.9
rect metal4 2.0 138.3 3.92 138.9
stack 4 5 3.32 138.3 3.92 138.9
topvia 3.62 138.6
rect metal6 2.8 137.78 4.44 141.6
rect metal4 40.75 [expr {$ypm + 0.25}] 41.05 83.0
stack 3 4 40.6 82.4 41.2 83.0
rect metal3 40.6 82.4 41.2 86.6
stack 3 4 40.6 86.0 41.2 86.6
rect metal4 40.75 86.0 41.05 138.9
rect metal4 22.8 138.3 41.05 138.9
stack 4 5 22.8 138.3 23.4 138.9
topvia 23.1 138.6
rect metal6 22.28 137.78 23.92 141.6
# CVB's and CB's plates (gnd) onto CCG's
rect metal5 10.0 136.0 12.0 141.0
rect metal5 24.6 136.0 26.0 141.0
# w1: the line under the bus west to the gap between CCG and CCR, up to
# both top plates
rect metal3 51.65 82.9 101.95 83.5
rect metal3 51.65 82.9 52.25 86.6
stack 3 4 51.65 86.0 52.25 86.6
rect metal4 51.65 86.0 52.25 88.3
stack 4 5 51.65 87.4 52.25 88.3
topvia 51.95 87.9
rect metal6 49.5 87.08 54.4 96.0

# ---------------------------------------------------------------------------
# loop: Qref, sense and reference drops, cascodes, pair, load
# ---------------------------------------------------------------------------
# Qref: base down to the bref line, collector up to cref, emitter on Metal5
# to the ground strap
rect metal1 80.2 56.5 80.8 60.98
stack 1 4 80.2 56.5 80.8 57.1
rect metal1 80.2 63.01 80.8 66.15
stack 1 3 80.2 65.65 80.8 66.15
rect metal2 76.4 61.5 79.6 62.5
stack 2 5 76.4 61.5 77.2 62.5
rect metal5 76.4 61.5 77.2 $yrb1
# cref: MCR's outer drains
rect metal3 80.2 65.65 92.78 66.15
foreach k {0 2} {cut 2 [col $xrs 0.45 2 $k] 65.9}
# rail ends of RREF and RSENSE straight up to the rail bus
set yt1 [expr {$yrtop - 1.115}]
set yt2 [expr {$yrtop - 0.745}]
foreach x [list $xrr $xrs] {
    stack 2 4 [expr {$x - 0.93}] $yt1 [expr {$x + 0.93}] $yt2
    rect metal4 [expr {$x - 0.93}] $yt1 [expr {$x + 0.93}] $yrb2
}
# nsense: RSENSE's lower end, MCR's middle column and xm2's gates on one
# Metal4 line
set ysb [expr {$rsc - $lrsense / 2.0 - 0.24}]
sv 2 4 $xrs $ysb
sv 2 4 $xrs 62.0
rect metal4 [expr {$xrs - 0.15}] 30.8 [expr {$xrs + 0.15}] $ysb
set yns 31.05
sv 3 4 $xrs $yns
rect metal3 [expr {$xrs - 0.15}] [expr {$yns - 0.25}] 104.4 [expr {$yns + 0.25}]
foreach x {101.0 104.0} {
    rect metal2 [expr {$x - 0.39}] [expr {$yns - 0.25}] [expr {$x + 0.39}] [expr {$yp - 2.575}]
    cut 2 $x $yns
}
# nref: RREF's lower end up a Metal4 line to xm1's gates, and MCB's drain
set yb2 [expr {$yrtop - 1.172 - $lrref - 0.057}]
set yb1 [expr {$yb2 - 0.37}]
stack 2 4 [expr {$xrr - 0.93}] $yb1 [expr {$xrr + 0.93}] $yb2
set ynr 38.65
rect metal4 [expr {$xrr - 0.15}] $yb1 [expr {$xrr + 0.15}] [expr {$ynr + 0.25}]
sv 3 4 $xrr $ynr
rect metal3 [expr {$xrr - 0.15}] [expr {$ynr - 0.25}] 107.39 [expr {$ynr + 0.25}]
foreach x {98.0 107.0} {
    rect metal2 [expr {$x - 0.39}] [expr {$yp + 2.575}] [expr {$x + 0.39}] [expr {$ynr + 0.25}]
    cut 2 $x $ynr
}
sv 3 4 $xrr 18.5
rect metal3 [expr {$xrr - 0.15}] 18.25 91.535 18.75
cut 2 91.385 18.5
# cb: MCB's source from the row's strap, down its east end on Metal4
sv 3 4 70.0 $ycb
rect metal4 69.85 15.75 70.15 $ycb
sv 3 4 70.0 16.0
rect metal3 69.85 15.8 92.365 16.2
cut 2 92.215 16.0
# cg: the divider's tap up a Metal4 line to MX and MTC, east on Metal3 to
# MCB's and MCR's gates
set xcg 61.3
rect metal2 59.655 [expr {$yb - 0.2}] 62.945 [expr {$yb + 0.2}]
sv 2 4 $xcg $yb
rect metal4 [expr {$xcg - 0.15}] $yb [expr {$xcg + 0.15}] $ycg
sv 3 4 $xcg $ycg
set ycge 20.2
sv 3 4 $xcg $ycge
rect metal3 [expr {$xcg - 0.15}] [expr {$ycge - 0.2}] 92.6 [expr {$ycge + 0.2}]
rect metal2 91.685 19.365 91.915 20.45
cut 2 $xrs $ycge
sv 3 4 92.45 $ycge
rect metal4 92.3 $ycge 92.6 56.78
sv 2 4 92.45 56.78
# tail: MTC's drain east on Metal3, up a Metal4 line to the source
# resistors' upper ends
sv 2 3 62.18 $yc
set ytl 49.5
rect metal3 62.03 [expr {$ytl - 0.2}] 62.33 $yc
rect metal3 62.03 [expr {$ytl - 0.2}] 109.65 [expr {$ytl + 0.2}]
sv 3 4 109.5 $ytl
set yrt [expr {$yrsc + 19.24}]
set yrb [expr {$yrsc - 19.24}]
rect metal4 109.35 $ytl 109.65 $yrt
sv 3 4 109.5 $yrt
rect metal3 109.35 [expr {$yrt - 0.25}] 113.65 [expr {$yrt + 0.25}]
foreach x {111.0 113.5} {
    cut 2 $x $yrt
    rend $x [expr {$yrt - 0.37}] [expr {$yrt + 0.2}]
}
# pair straps, ABBA: d1 and w1 drains, sa and sb sources
foreach {y x1 x2 xs} {
    36.9 97.16 106.46 {97.31 106.31}
    35.9 100.16 103.46 {100.31 103.31}
    34.3 98.54 111.15 {98.69 107.69}
    33.3 101.54 113.65 {101.69 104.69}
} {
    rect metal3 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach x $xs {cut 2 $x $y}
}
# sa and sb up to the source resistors' lower ends
foreach {x y} {111.0 34.3 113.5 33.3} {
    sv 3 4 $x $y
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yrb
    sv 2 4 $x $yrb
    rend $x [expr {$yrb - 0.2}] [expr {$yrb + 0.37}]
}
# PL: d1 on the outer drains and the gates, w1 on the middle drain, rail on
# the sources
proc plcol {k} {return [col $::xpl 2 4 $k]}
set yd1 44.9
set yw1 46.4
set yrl 79.0
rect metal3 [expr {[plcol 0] - 0.3}] [expr {$yd1 - 0.3}] [expr {[plcol 4] + 0.3}] [expr {$yd1 + 0.3}]
rect metal3 101.5 [expr {$yw1 - 0.3}] 118.25 [expr {$yw1 + 0.3}]
rect metal3 [expr {[plcol 0] - 0.3}] [expr {$yrl - 0.5}] [expr {[plcol 4] + 0.3}] [expr {$yrl + 0.5}]
foreach k {0 4} {cut 2 [plcol $k] $yd1}
cut 2 [plcol 2] $yw1
foreach k {1 3} {cut 2 [plcol $k] $yrl}
set ygb [expr {$ypl - 20.22}]
foreach x {98.43 105.57} {
    cut 2 $x $ygb
    rect metal3 [expr {$x - 0.15}] [expr {$ygb - 0.2}] [expr {$x + 0.15}] $yd1
}
# d1 from the pair, w1 from the pair and on up to the w1 line
sv 3 4 97.31 36.9
rect metal4 97.16 36.9 97.46 $yd1
sv 3 4 97.31 $yd1
sv 3 4 101.8 35.9
rect metal4 101.65 35.9 101.95 83.2
sv 3 4 101.8 $yw1
sv 3 4 101.8 83.2
# rail: strap up to the bus, the well ring from its top side
foreach x {97.9 105.1} {
    stack 3 4 $x [expr {$yrl - 0.5}] [expr {$x + 1.0}] [expr {$yrl + 0.5}]
    rect metal4 $x [expr {$yrl - 0.5}] [expr {$x + 1.0}] $yrb2
}
rect metal1 104.6 82.71 105.6 84.0
stack 1 4 104.6 83.3 105.6 84.0
# ground: the rings from RREF's to MCR's, RSENSE's, MCB's and the pair's,
# the pair's and the source resistors' to each other; Metal5 up from
# RSENSE's ring to the strap
rect metal1 89.28 59.8 90.54 60.3
rect metal1 89.28 75.0 90.32 75.5
rect metal1 89.28 16.5 90.955 17.0
rect metal1 89.28 34.0 96.88 34.5
foreach x {99.5 102.5 105.5} {rect metal1 [expr {$x - 0.38}] [expr {$yp - 0.2}] [expr {$x + 0.38}] [expr {$yp + 0.2}]}
rect metal1 108.12 37.63 110.27 38.0
rect metal1 111.73 50.0 112.77 50.5
rect metal1 93.28 76.0 94.4 76.8
stack 1 5 93.6 76.0 94.4 76.8
rect metal5 93.6 76.0 94.4 $yrb1

# ---------------------------------------------------------------------------
# enable logic, header, its gate and the cascode gate divider
# ---------------------------------------------------------------------------
# logic row lines: on_h (Metal3), sdr (Metal3), gnd and vcc (Metal1)
set yon 13.4
set ysdr 21.8
rect metal3 73.09 [expr {$yon - 0.2}] 119.65 [expr {$yon + 0.2}]
rect metal3 56.61 [expr {$ysdr - 0.2}] 105.65 [expr {$ysdr + 0.2}]
rect metal1 95.8 14.5 121.0 15.0
rect metal1 103.5 23.5 123.5 24.0
# MEN: en on its lower gate pad, sdr from the drain
rect metal2 96.885 11.2 97.115 16.2
sv 2 3 96.585 18.5
rect metal3 96.435 18.25 96.735 $ysdr
# gates: sdr from the upper pads, on_h from the lower pads
foreach {x w} {101.0 0.5 105.5 1} {
    rect metal2 [expr {$x - 0.115}] [expr {18.075 + $w / 2.0}] [expr {$x + 0.115}] [expr {$ysdr + 0.2}]
    cut 2 $x $ysdr
}
foreach {x w} {110.0 0.5 114.5 1 119.5 4} {
    rect metal2 [expr {$x - 0.115}] [expr {$yon - 0.2}] [expr {$x + 0.115}] [expr {17.925 - $w / 2.0}]
    cut 2 $x $yon
}
# on_h from NI1 and PI1, sd from NI2 and PI2 on Metal4 hops
foreach x {100.585 105.085} {
    sv 2 3 $x 18.0
    rect metal3 [expr {$x - 0.15}] [expr {$yon - 0.2}] [expr {$x + 0.15}] 18.25
}
rect metal2 99.985 17.78 100.685 18.22
rect metal2 108.985 17.78 109.685 18.22
foreach x {109.585 114.085} {
    sv 2 4 $x 18.0
    rect metal4 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 18.25
    sv 3 4 $x 0.25
}
# NMOS rings and sources to the gnd line
foreach {x w} {97.0 2 101.0 0.5 110.0 0.5} {
    rect metal1 [expr {$x + 0.4}] 15.0 [expr {$x + 1.0}] [expr {18.0 - $w / 2.0 - 0.51}]
    rect metal2 [expr {$x + 0.315}] 17.8 [expr {$x + 1.6}] 18.2
    rect metal2 [expr {$x + 1.2}] 14.5 [expr {$x + 1.6}] 18.2
    rect via1 [expr {$x + 1.3}] 14.65 [expr {$x + 1.5}] 14.85
}
# PMOS rings and sources to the vcc line
foreach {x w} {105.5 1 114.5 1 119.5 4} {
    rect metal1 [expr {$x + 0.4}] [expr {18.0 + $w / 2.0 + 0.51}] [expr {$x + 1.0}] 23.5
    rect metal2 [expr {$x + 0.315}] 18.0 [expr {$x + 1.6}] 18.4
    rect metal2 [expr {$x + 1.2}] 18.0 [expr {$x + 1.6}] 24.0
    rect via1 [expr {$x + 1.3}] 23.65 [expr {$x + 1.5}] 23.85
}
# logic ground on Metal5 up the east side to the strap
set xge 120.2
stack 1 5 $xge 14.5 [expr {$xge + 0.8}] 15.0
rect metal5 $xge 14.5 [expr {$xge + 0.8}] $yrb1

# the resistors' ends: RHG sd to hg, RPU sdr to vcc, RCG1 on_h to cg,
# RCG2 cg to gnd
set xhw [rw 19.6 34]
set xhe [re 19.6 34]
set xpw [rw 92.0 70]
set xpe [re 92.0 70]
set xcw [rw 31.1 57]
set xoe [re 68.0 10]
foreach x [list $xhw $xhe $xpw $xpe] {hend $x $ya}
hend $xoe $yb
hend $xcw $yb
# sd onto the south line
sv 2 3 $xhw $ya
rect metal3 [expr {$xhw - 0.15}] 0.0 [expr {$xhw + 0.15}] $ya
# hg east along the south edge, up to CHG's top plate and on east to PHG's
# drain and MHD's gates
set yhs 2.6
sv 2 3 $xhe $ya
rect metal3 [expr {$xhe - 0.15}] $ya [expr {$xhe + 0.15}] [expr {$yhs + 0.2}]
rect metal3 [expr {$xhe - 0.15}] [expr {$yhs - 0.2}] 86.3 [expr {$yhs + 0.2}]
stack 3 4 85.7 [expr {$yhs - 0.2}] 86.3 [expr {$yhs + 0.2}]
set yhg 28.8
rect metal4 85.85 $yhs 86.15 $yhg
stack 3 5 85.7 [expr {$yhg - 0.3}] 86.3 [expr {$yhg + 0.3}]
topvia 86.0 $yhg
rect metal6 83.8 [expr {$yhg - 0.82}] 87.64 [expr {$yhg + 0.82}]
# CHG's plate joined to CRL's
rect metal5 51.6 10.0 52.05 50.0
rect metal3 85.7 [expr {$yhg - 0.2}] 126.55 [expr {$yhg + 0.2}]
sv 2 4 119.085 18.0
rect metal4 118.935 17.75 119.235 $yhg
sv 3 4 119.085 $yhg
set ymg [expr {$yhd - 25.22}]
rect metal3 126.25 [expr {$yhg - 0.2}] 126.55 [expr {$ymg + 0.25}]
cut 2 126.4 $ymg
# sdr: RPU's west end up a Metal4 line to the sdr line
sv 2 4 $xpw $ya
rect metal4 [expr {$xpw - 0.15}] $ya [expr {$xpw + 0.15}] $ysdr
sv 3 4 $xpw $ysdr
# on_h: RCG1's east end up to the on_h line
sv 2 4 $xoe $yb
rect metal4 [expr {$xoe - 0.15}] $yb [expr {$xoe + 0.15}] $yon
sv 3 4 $xoe $yon
# RCG2's west end and the strip's rings to CRL's plate
rect metal1 0.9 3.3 [expr {$xcw + 0.185}] 4.9
stack 1 5 0.9 3.8 1.5 4.4
rect metal5 0.9 3.8 1.5 7.2
foreach {x y1 y2} {10.0 2.33 3.37 58.0 2.33 3.37} {
    rect metal1 $x $y1 [expr {$x + 0.5}] $y2
}
rect metal1 60.5 3.21 62.1 3.37
rect metal1 70.0 2.33 70.5 3.37

# vcc: RPU's east end and the logic's vcc line up to MHD's source strap
set yvc 36.0
sv 2 4 $xpe $ya
rect metal4 [expr {$xpe - 0.15}] $ya [expr {$xpe + 0.15}] $yvc
sv 3 4 $xpe $yvc
stack 1 4 122.9 23.5 123.5 24.0
rect metal4 122.95 23.5 123.35 $yvc
sv 3 4 123.15 $yvc

# MHD: vcc and rail straps, ring to vcc, gates to hg
proc hdcol {k} {return [col $::xhd 0.45 4 $k]}
rect metal3 122.9 [expr {$yvc - 0.5}] 129.35 [expr {$yvc + 0.5}]
set yhr 79.3
rect metal3 [expr {[hdcol 0] - 0.3}] [expr {$yhr - 0.5}] [expr {[hdcol 4] + 0.3}] [expr {$yhr + 0.5}]
for {set k 0} {$k <= 4} {incr k} {
    cut 2 [hdcol $k] [expr {$k % 2 == 0 ? $yvc : $yhr}]
}
stack 3 4 125.3 [expr {$yhr - 0.5}] 126.3 [expr {$yhr + 0.5}]
rect metal4 125.3 [expr {$yhr - 0.5}] 126.3 $yrb2
rect metal1 [expr {$xhd + 2.09}] [expr {$yvc - 0.4}] 129.35 [expr {$yvc + 0.4}]
stack 1 3 128.75 [expr {$yvc - 0.4}] 129.35 [expr {$yvc + 0.4}]

# kill switches of the header side: sd up a Metal4 line east of RS2
set xsd 116.0
sv 3 4 $xsd 0.25
rect metal4 [expr {$xsd - 0.15}] 0.0 [expr {$xsd + 0.15}] 69.53
# MKW: drain on the w1 strap, source to the rail, gate to sd
cut 2 118.085 46.4
sv 2 3 118.915 46.4
rect metal3 118.765 46.15 122.4 46.65
stack 3 4 122.0 46.15 122.4 46.65
rect metal4 122.0 46.15 122.4 $yrb2
sv 2 4 118.5 47.5
rect metal4 $xsd 47.35 118.65 47.65
# MKR: drain to the rail, sources and ring to ground, gates to sd
sv 2 4 118.5 72.0
rect metal4 118.35 72.0 118.65 $yrb2
set ykr [expr {72.0 - 2.72}]
sv 2 4 117.9 $ykr
rect metal4 $xsd [expr {$ykr - 0.25}] 118.05 [expr {$ykr + 0.25}]
foreach x {117.67 119.33} {cut 2 $x 73.5}
rect metal3 117.52 73.25 121.0 73.75
stack 3 5 $xge 73.2 [expr {$xge + 0.8}] 73.8
rect metal1 119.76 71.0 121.0 71.6
stack 1 5 $xge 71.0 [expr {$xge + 0.8}] 71.6
# MKW's ring onto the ground trunk
rect metal1 119.345 45.3 121.0 45.8
stack 1 5 $xge 45.3 [expr {$xge + 0.8}] 45.8

# ---------------------------------------------------------------------------
# internal nets named for the extraction, then the ports in their order
# ---------------------------------------------------------------------------
tag sd metal3 60.0 0.0 60.5 0.5
tag on_h metal3 80.0 [expr {$yon - 0.2}] 80.5 [expr {$yon + 0.2}]
tag hg metal3 100.0 [expr {$yhg - 0.2}] 100.5 [expr {$yhg + 0.2}]
tag cg metal3 75.0 [expr {$ycge - 0.2}] 75.5 [expr {$ycge + 0.2}]
tag rail metal4 100.0 $yrb1 100.5 $yrb2
tag nsense metal3 95.0 [expr {$yns - 0.25}] 95.5 [expr {$yns + 0.25}]
tag nref metal3 95.0 [expr {$ynr - 0.25}] 95.5 [expr {$ynr + 0.25}]
tag bref metal4 60.0 68.6 60.5 69.1
tag tail metal3 80.0 [expr {$ytl - 0.2}] 80.5 [expr {$ytl + 0.2}]
tag cb metal3 30.0 [expr {$ycb - 0.25}] 30.5 [expr {$ycb + 0.25}]
tag tm metal4 62.86 57.0 63.16 57.5
tag nx metal4 56.56 57.0 56.86 57.5

pin iref metal3 0.0 $yir1 0.5 $yir2
pin en metal2 96.885 11.2 97.115 11.7
pin vb1 metal3 0.0 85.8 0.5 86.4
pin iaux metal3 53.5 [expr {$yc - 0.25}] 54.0 [expr {$yc + 0.25}]
pin vcc metal3 128.85 [expr {$yvc - 0.5}] 129.35 [expr {$yvc + 0.5}]
pin gnd metal5 0.5 $yrb1 1.0 $yrb2
pin w1 metal3 60.0 82.9 60.6 83.5
pin w1g metal3 0.0 [expr {$yg - 0.22}] 0.5 [expr {$yg + 0.23}]

# ---------------------------------------------------------------------------
# write
# ---------------------------------------------------------------------------
select top cell
gds write $build/bias_base_loop.gds
quit -noprompt
