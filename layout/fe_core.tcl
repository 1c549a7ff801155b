# ---------------------------------------------------------------------------
# fe_core.tcl: fe_core layout from the kit's devices
# ---------------------------------------------------------------------------
# Run by make layout: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc.
# The balun mirrors about x = 0; the top edge is y = 0. Units are um.

# device sizes; the placement below is drawn around them, so rerun DRC after a
# change, and move a grown device's anchor if it then overlaps
#   name      w     l
array set size {
    Ccin    {22    22}
    Cex     {3     3}
    Cdec    {30    30}
    Rfeed   {0.5   9}
    Rd      {4     1}
    Cc      {18    18}
    Cf      {1.15  1.15}
    Cb4     {30    30}
    Rb      {0.5   8}
    RL      {8     5}
    Co      {20    20}
    R5      {20    1.5}
    Rr      {2     2.31}
    Cr      {20    20}
}
# Cf is placed and reached by one fixed corner: any size from 1.15 um
# (MIM.f) to 3 um fits without moving anything else.
# emitters of each npn13G2
array set emitters {Q1 8 Q2 8 Q3 4 Q4 4 Q5 4 Qr 1}

set build build/layout

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# the same box and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# metals a to b over one rectangle, cuts 0.06 inside it
proc stack {a b x1 y1 x2 y2} {
    for {set m $a} {$m <= $b} {incr m} {rect metal$m $x1 $y1 $x2 $y2}
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] \
            [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}
proc pairstack {a b x1 y1 x2 y2} {
    stack $a $b $x1 $y1 $x2 $y2
    stack $a $b [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# one TopVia1 at (x, y): Metal5 0.62 um, TopMetal1 1.64 um
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------
# device placement: caps and resistors by centre, npn by first emitter
# ---------------------------------------------------------------------------
proc cap {name kind cx cy} {
    lassign $::size($kind) w l
    box [expr {$cx - $w / 2.0 - 0.6}]um [expr {$cy - $l / 2.0 - 0.6}]um \
        [expr {$cx - $w / 2.0 - 0.6}]um [expr {$cy - $l / 2.0 - 0.6}]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}
# a small cap by its bottom plate's lower-right corner. Magic's generator
# stops at 2 um, and its top contact 0.2 um inside the MIM leaves no cut under
# 1.54 um; the kit asks 1.14 um and 0.36 um round the cut (MIM.a, MIM.d).
proc capcorner {name kind x y} {
    lassign $::size($kind) w l
    box [expr {$x - $w - 1.2}]um ${y}um [expr {$x - $w - 1.2}]um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 \
        cap_surround 0
}
proc res {name kind cx cy} {
    lassign $::size($kind) w l
    box [expr {$cx - $w / 2.0 - 0.56}]um [expr {$cy - $l / 2.0 - 0.99}]um \
        [expr {$cx - $w / 2.0 - 0.56}]um [expr {$cy - $l / 2.0 - 0.99}]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
}
proc npn {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2_Nx$::emitters($name) child 0 0
}
# resistor terminal stubs: y of the top stub's bottom edge above the centre
proc stub {kind} {
    lassign $::size($kind) w l
    return [expr {$l / 2.0 + 0.055}]
}

drc off
gds readonly true
foreach n {1 4 8} {gds read $build/npn13G2_Nx$n.gds}
load fe_core

# ---------------------------------------------------------------------------
# anchors
# ---------------------------------------------------------------------------
set yq   -3.78    ;# Q3, Q4, Q5 first-emitter row, bbox top on y = 0
set xq    20.4    ;# Q3 and Q4 centres, mirrored
set xrb   12.3    ;# Rb3 and Rb4
set xrl   36.6    ;# RLp and RLn
set xco   48.8    ;# Cop and Con
set yr5  -9.53
set yqr  -16.2
set yrr  -22.4
set yq2  -34.38
set yq1  -41.99
set xl   -59.4    ;# left edge
set yb   -77.8    ;# bottom edge

# ---------------------------------------------------------------------------
# balun
# ---------------------------------------------------------------------------
npn Q5 -2.775 $yq
npn Q3 [expr {-$xq - 2.775}] $yq
npn Q4 [expr {$xq - 2.775}] $yq
res Rb3 Rb [expr {-$xrb}] -5.17
res Rb4 Rb $xrb -5.17
res RLp RL [expr {-$xrl}] $yq
res RLn RL $xrl $yq
cap Cop Co [expr {-$xco}] -18.6
cap Con Co $xco -18.6
capcorner Cf Cf -26.6 -6.8
res R5 R5 0 $yr5
npn Qr 0 $yqr
res Rr Rr 0 $yrr
cap Cc Cc -23.8 -20.4
cap Cb4 Cb4 19.2 -26.8
cap Cr Cr 14.2 -53.6

# tail: Q5 collector straight to the top edge
rect metal1 -1 -2.76 1 0
pin tail metal1 -1 -0.4 1 0

# degp, degn: emitters up to the top edge on Metal3
pairstack 2 3 -21.8 -4.45 -19.0 -3.15
pair metal3 -21.9 -4.45 -18.9 0
pin degp metal3 -21.9 -0.4 -18.9 0
pin degn metal3 18.9 -0.4 21.9 0

# c3, c4: collector out past the device, down on Metal2 to the load's lower
# stub, then up to the output cap; on Q3's side the Metal2 corner takes Cf's
# bottom plate
pair metal1 -27.4 -2.76 -24.1 -2.32
pairstack 1 2 -27.4 -2.9 -26.6 -2.2
pair metal2 -27.4 -6.8 -26.6 -2.2
pair metal2 -32.9 -6.8 -26.6 -6.25
stack 2 5 -27.2 -6.8 -26.6 -6.2
pairstack 2 5 -40.4 -6.9 -39.4 -6.15
topvia -39.9 -6.525
topvia 39.9 -6.525
pair metal6 -40.72 -9.2 -39.08 -5.705

# llp, lln: upper load stubs to the top edge
pair metal2 -38.1 -1.225 -35.1 0
pin llp metal2 -38.1 -0.4 -35.1 0
pin lln metal2 35.1 -0.4 38.1 0

# outp, outn: output cap bottom plates at the side edges
pin outp metal5 $xl -19.6 [expr {$xl + 0.6}] -17.6
pin outn metal5 [expr {-$xl - 0.6}] -19.6 [expr {-$xl}] -17.6

# b3, b4: base down to Metal5, a Metal5 bar to the feed's lower stub
pair metal1 -21.6 -6.9 -19.2 -4.8
pairstack 1 5 -21.6 -6.9 -19.2 -5.6
pair metal5 -21.6 -10.35 -19.2 -5.6
pair metal5 -21.6 -10.35 -12.0 -9.1
pairstack 2 5 -12.6 -9.7 -12.0 -9.1
# b3 into Cc's bottom plate, and left onto the corner of Cf's top plate
rect metal5 -21.6 -10.8 -19.2 -10.35
rect metal5 -26.3 -6.0 -21.6 -4.8
topvia -25.6 -5.18
rect metal6 -28.6 -6.2 -24.78 -4.36
# b4 up to Cb4's top plate, just below the bar
topvia 20.4 -9.9
rect metal6 19.58 -12.4 21.22 -9.08

# vbb: upper feed stubs joined on Metal4 along the top edge
pairstack 2 4 -12.6 -1.2 -12.0 -0.6
rect metal4 -12.6 -1.3 12.6 0
pin vbb metal4 7.0 -0.4 8.0 0

# e5: Q5 emitter Metal2 down to R5's upper stub
rect metal2 -3.7 -8.725 3.7 -3.01

# itail: Q5 base, Qr collector and base, a Metal3 run down to Cr's top plate
rect metal1 -5.5 -5.04 -3.75 -4.8
stack 1 3 -5.5 -5.45 -4.7 -4.75
rect metal3 -5.5 -45.1 -4.7 0
pin itail metal3 -5.5 -0.4 -4.7 0
rect metal1 -2.3 [expr {$yqr + 1.01}] -0.925 [expr {$yqr + 1.25}]
rect metal1 -2.3 [expr {$yqr - 1.26}] -0.975 [expr {$yqr - 1.02}]
rect metal1 -2.3 [expr {$yqr - 1.26}] -1.7 [expr {$yqr + 1.25}]
stack 1 3 -2.3 [expr {$yqr - 0.27}] -1.7 [expr {$yqr + 0.53}]
rect metal3 -5.5 [expr {$yqr - 0.27}] -1.7 [expr {$yqr + 0.53}]
stack 3 5 -5.5 -45.1 -4.7 -44.3
topvia -5.1 -44.7
rect metal6 -5.92 -45.52 5.0 -43.88

# er: Qr emitter Metal2 down to Rr's upper stub
rect metal2 -0.925 [expr {$yrr + [stub Rr]}] 0.925 [expr {$yqr + 0.77}]

# ---------------------------------------------------------------------------
# gnd: one bus of wide straps
# ---------------------------------------------------------------------------
# Metal1 under Q3 and Q4 from the load rings to the feed rings, then one
# Metal1 and Metal4 strap under R5; Metal3 is left open for itail
pair metal1 -37.3 -10.19 -13.03 -7.19
pair metal1 -14.0 -14.19 -13.03 -7.19
rect metal1 -14.0 -14.19 14.0 -11.19
rect metal4 -14.0 -14.19 14.0 -11.19
stack 1 4 -14.0 -14.19 -6.0 -11.19
stack 1 4 -4.2 -14.19 14.0 -11.19
# Rb3 and Rb4 rings to R5's ring, R5's lower stub to the strap
pair metal1 -11.57 -9.8 -10.48 -9.0
rect metal1 -6.0 -11.35 6.0 -10.375
# Cb4's bottom plate onto the strap, and onto Cr's; Cr's onto Cdec's
stack 4 5 3.6 -11.8 14.0 -11.2
rect metal5 3.6 -43.0 24.8 -42.4
rect metal5 2.8 -63.0 3.6 -47.0
# Rr's lower stub and ring to Cb4's bottom plate
rect metal1 -0.5 [expr {$yrr - 2.225}] 4.2 [expr {$yrr - 1.25}]
rect metal1 1.48 [expr {$yrr - 2.225}] 4.2 [expr {$yrr + 2.225}]
stack 1 5 3.6 [expr {$yrr - 2.2}] 4.2 [expr {$yrr + 2.2}]
# shields between the output caps' top plates and those of Cc and Cb4:
# TopMetal1 on a Metal5 strip, fed from the ring straps and Cb4's plate
pair metal6 35.68 -29.4 37.32 -9.6
pair metal5 35.2 -29.4 37.5 -7.3
rect metal5 34.8 -29.4 35.2 -11.2
pairstack 1 5 35.4 -10.1 37.3 -7.3
foreach y {-12.0 -19.0 -26.0} {
    topvia -36.5 $y
    topvia 36.5 $y
}

# ---------------------------------------------------------------------------
# LNA
# ---------------------------------------------------------------------------
npn Q2 -30.275 $yq2
npn Q1 -30.275 $yq1
res Rd Rd -37.9 -33.85
cap Cex Cex -36.8 -42.0
res Rfeed Rfeed -30.0 -51.6
cap Ccin Ccin [expr {$xl + 11.6}] -58.6
cap Cdec Cdec -12.8 -62.2

# cm: Q1 collector to Q2 emitter, three short Metal2 straps
foreach x {-29.0 -23.8 -18.6} {
    stack 1 2 [expr {$x - 0.6}] -40.97 [expr {$x + 0.6}] -40.53
    rect metal2 [expr {$x - 0.6}] -40.97 [expr {$x + 0.6}] -34.4
}

# c2: Q2 collector up to Cc's top plate, left to Rd's lower stub and the edge
rect metal1 -25.0 -33.36 -22.6 -31.3
stack 1 5 -25.0 -32.3 -22.6 -31.3
topvia -23.8 -31.8
rect metal6 -24.62 -32.62 -22.98 -29.2
rect metal1 -34.7 -33.36 -31.2 -32.92
rect metal1 -34.7 -35.1 -33.9 -32.92
stack 1 3 -34.7 -35.1 -33.9 -34.3
rect metal2 -36.2 -34.8 -33.9 -34.4
rect metal3 $xl -35.1 -33.9 -34.3
pin c2 metal3 $xl -35.1 [expr {$xl + 0.5}] -34.3

# vcc: Rd upper stub to the left edge, its line between c2's and Cop
stack 2 3 -38.2 -33.4 -37.6 -32.8
rect metal3 $xl -33.5 -37.6 -32.8
pin vcc metal3 $xl -33.5 [expr {$xl + 0.5}] -32.8

# vcas: Q2 base to Cdec's top plate, pin at the bottom edge
rect metal1 -16.35 -35.64 -14.2 -35.4
stack 1 3 -15.0 -35.9 -14.2 -35.1
rect metal3 -15.0 -45.4 -14.2 -35.1
stack 3 5 -15.0 -45.4 -14.2 -44.6
topvia -14.6 -45.0
rect metal6 -15.42 -47.4 -13.78 -44.18
rect metal6 -14.0 $yb -12.0 -77.0
pin vcas metal6 -14.0 $yb -12.0 [expr {$yb + 0.5}]

# e1: Q1 emitter to Cex's bottom plate and the left edge
rect metal2 -34.0 -42.5 -31.2 -41.5
stack 2 5 -34.0 -42.5 -33.0 -41.5
rect metal5 -34.7 -42.5 -33.0 -41.5
rect metal4 $xl -42.5 -33.0 -41.5
pin e1 metal4 $xl -42.5 [expr {$xl + 0.5}] -41.5

# b1: Q1 base, Cex top plate, Rfeed upper stub, left edge
rect metal1 -33.3 -43.25 -31.25 -43.01
rect metal1 -33.3 -45.5 -32.5 -43.01
stack 1 3 -33.3 -45.5 -32.5 -44.5
rect metal6 -37.62 -45.82 -35.98 -43.3
topvia -36.8 -45.0
stack 3 5 -37.3 -45.5 -36.3 -44.5
rect metal3 $xl -45.5 -29.6 -44.5
stack 2 3 -30.3 -47.1 -29.7 -46.5
rect metal3 -30.4 -47.1 -29.6 -44.5
pin b1 metal3 $xl -45.5 [expr {$xl + 0.5}] -44.5

# vb1: Rfeed lower stub to the bottom edge
rect metal2 -30.3 $yb -29.7 -56.155
pin vb1 metal2 -30.3 $yb -29.7 [expr {$yb + 0.5}]

# rfin, lb_in: input cap plates at the left edge
rect metal6 $xl -62.0 [expr {$xl + 0.8}] -60.0
pin rfin metal6 $xl -62.0 [expr {$xl + 0.5}] -60.0
pin lb_in metal5 $xl -52.0 [expr {$xl + 0.5}] -50.0

# gnd: Rd's ring down the left of Cex and round Rfeed's ring, on Metal1 and
# Metal2, into Cdec's bottom plate; the pin on that plate's bottom edge
stack 1 2 -42.3 -36.2 -35.26 -35.26
stack 1 2 -42.3 -46.9 -40.3 -35.7
stack 1 2 -42.3 -46.9 -30.73 -45.9
rect metal1 -32.7 -58.2 -30.73 -45.9
rect metal1 -32.7 -58.2 -25.0 -57.01
rect metal1 -29.27 -58.2 -25.0 -47.5
stack 1 5 -29.2 -57.5 -27.8 -47.5
pin gnd metal5 -10.0 $yb 2.0 [expr {$yb + 0.5}]

# ---------------------------------------------------------------------------
# write
# ---------------------------------------------------------------------------
select top cell
gds write $build/fe_core.gds
quit -noprompt
