# ---------------------------------------------------------------------------
# bias_cascode.tcl: bias_cascode_loop layout from the kit's devices
# ---------------------------------------------------------------------------
# Run by make: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc.
# Lower-left corner at (0, 0); units are um. Between devices Metal3 runs
# vertical and Metal4 horizontal; Metal5 and TopMetal1 are the capacitors',
# which cover the whole block. Pins on Metal4 at the left edge.

set build build/layout

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
# wires of width w, ends grown by w/2: along x at y, along y at x
proc h {layer y x1 x2 {w 0.3}} {
    set d [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $d}] [expr {$y - $d}] [expr {max($x1, $x2) + $d}] [expr {$y + $d}]
}
proc v {layer x y1 y2 {w 0.3}} {
    set d [expr {$w / 2.0}]
    rect $layer [expr {$x - $d}] [expr {min($y1, $y2) - $d}] [expr {$x + $d}] [expr {max($y1, $y2) + $d}]
}
# vias from metal a up to metal b at (x, y): 0.2 um cuts, 0.3 um pads on
# the end metals, 0.5 by 0.3 um pads between them for the minimum area
proc via {a b x y} {
    for {set m $a} {$m <= $b} {incr m} {
        set d [expr {$m == $a || $m == $b ? 0.15 : 0.25}]
        rect metal$m [expr {$x - $d}] [expr {$y - 0.15}] [expr {$x + $d}] [expr {$y + 0.15}]
    }
    for {set m $a} {$m < $b} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
# one TopVia1 at (x, y): Metal5 0.62 um, TopMetal1 1.64 um
proc topvia {x y} {
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
proc pin {name y} {
    box 0um [expr {$y - 0.15}]um 0.5um [expr {$y + 0.15}]um
    label $name c metal4
    port make
}
proc tag {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# devices, each cell centred on its origin
# ---------------------------------------------------------------------------
proc place {kind cx cy args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
}
# MOS: S/D columns alternate from a drain at the left; a multi-finger
# device has its gates joined in a bar above and below
proc mos {name kind cx cy w l nf args} {
    set ::M($name) [list $cx $cy $w $l $nf [expr {$l + 0.38}]]
    if {$nf > 1} {
        set opts {conn_gates 1 viasrc 80 viadrn 80}
    } else {
        set opts {viasrc 0 viadrn 100}
    }
    place $kind $cx $cy w $w l $l nf $nf guard 1 {*}$opts {*}$args
}
# x of column k
proc col {name k} {
    lassign $::M($name) cx cy w l nf p
    return [expr {$cx + ($k - $nf / 2.0) * $p}]
}
# y of the top (side 1) or bottom (side -1) gate pad's centre
proc gy {name side} {
    lassign $::M($name) cx cy w l nf p
    return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
}
# outer edge of the guard ring: w, e, s or n
proc ring {name side} {
    lassign $::M($name) cx cy w l nf p
    set hx [expr {$nf * $p / 2.0 + 0.59}]
    set hy [expr {$w / 2.0 + 0.67}]
    return [dict get [dict create w [expr {$cx - $hx}] e [expr {$cx + $hx}] \
        s [expr {$cy - $hy}] n [expr {$cy + $hy}]] $side]
}
# resistors: nx pieces side by side in one ring
proc res {name kind cx cy w l nx} {
    set ::R($name) [list $cx $cy $w $l $nx]
    place $kind $cx $cy w $w l $l nx $nx bar 0
}
# x of piece i; y of its top (side 1) or bottom (side -1) terminal
proc rx {name i} {
    lassign $::R($name) cx cy w l nx
    return [expr {$cx + ($i - ($nx - 1) / 2.0) * ($w + 0.48)}]
}
proc ry {name side} {
    lassign $::R($name) cx cy w l nx
    return [expr {$cy + $side * ($l / 2.0 + 0.24)}]
}
# outer edge of a resistor's ring: w, e, s or n
proc rring {name side} {
    lassign $::R($name) cx cy w l nx
    set hx [expr {$nx * ($w + 0.48) / 2.0 + 0.4}]
    set hy [expr {$l / 2.0 + 1.07}]
    return [dict get [dict create w [expr {$cx - $hx}] e [expr {$cx + $hx}] \
        s [expr {$cy - $hy}] n [expr {$cy + $hy}]] $side]
}
proc npn {name cx cy} {
    set ::Q($name) [list $cx $cy]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell npn13G2_Nx1 child 0 0
}

# ---------------------------------------------------------------------------
# routing helpers
# ---------------------------------------------------------------------------
# single-finger MOS: drain pad left of the drain column, via2 on it; returns
# the x of the via, where the drain's Metal3 riser starts
proc drain {name} {
    lassign $::M($name) cx cy w l nf p
    set xd [col $name 0]
    rect metal2 [expr {$xd - 0.55}] [expr {$cy - 0.15}] [expr {$xd + 0.1}] [expr {$cy + 0.15}]
    if {$w < 0.5} {
        rect metal1 [expr {$xd - 0.55}] [expr {$cy - 0.105}] [expr {$xd + 0.15}] [expr {$cy + 0.105}]
    }
    via 2 3 [expr {$xd - 0.3}] $cy
    return [expr {$xd - 0.3}]
}
# single-finger MOS: source column onto the guard ring's right side
proc source_to_ring {name} {
    lassign $::M($name) cx cy
    rect metal1 [expr {[col $name 1] + 0.1}] [expr {$cy - 0.1}] [expr {[ring $name e] - 0.1}] [expr {$cy + 0.1}]
}
# Metal2 riser from a gate pad (side 1 top, -1 bottom) at x to y, no
# wider than the pad, which sits 0.1 um off the drain column
proc gate {name side y {x {}}} {
    lassign $::M($name) cx cy w l
    if {$x eq ""} {set x $cx}
    v metal2 $x [gy $name $side] $y [expr {min(0.3, $l - 0.22)}]
}
# an unused small gate pad grown outward to the Metal2 minimum area
proc padout {name side} {
    lassign $::M($name) cx cy w l
    if {$l > 1.0} return
    set y [gy $name $side]
    v metal2 $cx $y [expr {$y + $side * 0.5}] [expr {$l - 0.22}]
}
# S/D bar of a multi-finger MOS on Metal3 at y, via2 on the columns of one
# parity (0 drains, 1 sources); x2 stretches it
proc bar {name parity y {x2 {}}} {
    lassign $::M($name) cx cy w l nf
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via 2 3 [col $name $k] $y
        set xe [col $name $k]
    }
    if {$x2 ne ""} {set xe $x2}
    h metal3 $y [col $name $parity] $xe
}
# resistor pieces i to j joined on Metal2 at one end
proc join {name i j side} {
    lassign $::R($name) cx cy w l nx
    set hw [expr {$w / 2.0 - 0.07}]
    set y [ry $name $side]
    rect metal2 [expr {[rx $name $i] - $hw}] [expr {$y - 0.185}] [expr {[rx $name $j] + $hw}] [expr {$y + 0.185}]
}
# via2 on a resistor's end, its Metal2 grown inward to the minimum area
proc endvia {name i side {b 3}} {
    set x [rx $name $i]
    set y [ry $name $side]
    rect metal2 [expr {$x - 0.18}] [expr {$y - $side * 0.5}] [expr {$x + 0.18}] [expr {$y + $side * 0.185}]
    via 2 $b $x $y
}
# Metal1 bridge at y between two facing ring sides with outer edges x1, x2
proc bridge {x1 x2 y} {
    rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.2}] [expr {$x2 + 0.16}] [expr {$y + 0.2}]
}
# via stack on a ring's bottom (side -1) or top (side 1) edge at yedge; the
# pad covers the ring's Metal1 and grows outward only
proc ringtap {x yedge side b} {
    via 1 $b $x [expr {$yedge - $side * 0.01}]
}
# via stack on a ring's right side at y, pad grown outward only
proc sidetap {xedge y b} {
    via 1 $b [expr {$xedge + 0.02}] $y
}
# capacitor top plate: TopMetal1 lead to a TopVia1 island outside every MIM,
# vias down to metal b
proc island {x y x1 y1 x2 y2 {b 3}} {
    rect metal6 $x1 $y1 $x2 $y2
    topvia $x $y
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via $b 5 $x $y
}

drc off
gds readonly true
gds read $build/bias_cascode/npn13G2_Nx1.gds
load bias_cascode_loop

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------
# resistor bank: pieces of one resistor equal and in series, so that both
# ends of each resistor lie at one end of its column
res rh1  rhigh 1.98  33.545  0.5 49.75 2   ;# xrh1, 2 x 49.75
res rpu  rhigh 1.98  78.74   0.5 35    2   ;# xrpu, 2 x 35
res rh2  rhigh 6.32  40.67   0.5 64    4   ;# xrh2, 4 x 64
res rhg  rhigh 6.32  84.31   0.5 17    4   ;# xrhg (0, 1), xrcg (2, 3)
res rref rppd  14.64 58.875  2   99.71 4   ;# xrref, 4 x 99.71
res rsen rppd  22.24 104.805 2   7.85  1   ;# xrsense, beside xrref
res rg   rppd  26.84 71.23   0.5 75    4   ;# xrg3 (0, 1), xrg4 (2, 3)

# tail loop: pass device and followers over the pair, sinks at its right,
# tail npn and its emitter resistor under the sinks, tail header at the right
mos mp sg13_lv_nmos 34.2 108.0 10 0.5 4
# xmf3 (A) and xmf4 (B) interdigitated in units of two fingers, ABBA
set foll {A B B A}
for {set k 0} {$k < 4} {incr k} {
    mos fu$k sg13_lv_nmos [expr {39.12 + 4.54 * $k}] 108.0 10 1 2
}
# xm3 (A) and xm4 (B) interdigitated in units of two fingers, ABBA, half a
# unit left of the followers: their source risers pass between its gates
set pair {A B B A}
for {set k 0} {$k < 4} {incr k} {
    mos u$k sg13_lv_nmos [expr {36.85 + 4.54 * $k}] 88.1 20 1 2
}
mos ms3 sg13_hv_nmos 59.6 94.0 4 1 1
mos ms4 sg13_hv_nmos 63.2 94.0 4 1 1
npn qte 56.8 83.5
res rte rppd 62.9 83.0 0.5 8.3 1
mos mhd sg13_hv_pmos 106.0 83.5 50 0.45 4

# chain: header, xra, xrb and xrc side by side, switch, foot
mos mhc sg13_hv_pmos 93.0 38.0 10 0.45 4
res ra  rppd 91.34 24.17  1 6.2  1
res rb  rppd 94.22 22.995 1 3.85 1
res rc  rppd 97.1  16.12  1 17.6 1
mos mcs sg13_hv_nmos 102.5 12.5 10 0.45 2
npn qd 109.5 12.5

# enable logic: PMOS row over NMOS row, a channel of tracks between them
set yp 66.0   ;# PMOS ring bottoms
set yn 58.0   ;# NMOS ring tops
# column x; PMOS name w l gate drain; NMOS name w l gate drain
set logic {
    34.0 {}                       {men 2   0.45 en   sdr}
    37.3 {pi1 1   0.45 sdr  on_h} {ni1 0.5 0.45 sdr  on_h}
    40.6 {pi2 1   0.45 on_h sd}   {ni2 0.5 0.45 on_h sd}
    43.9 {phg 4   0.45 on_h hg}   {mki 1   0.45 sd   itail}
    48.8 {pf  0.3 4    hg   fg}   {nf  2   0.45 hg   fg}
    53.7 {pc  1   0.45 fg   hgi}  {nc  1   0.45 fg   hgi}
    57.0 {pcf 2   0.45 fg   hgc}  {}
    60.3 {pb  4   0.45 hgc  bg}   {nb  0.3 2    hgc  bg}
}
foreach {x p n} $logic {
    foreach dev [list $p $n] kind {sg13_hv_pmos sg13_hv_nmos} side {1 -1} y0 [list $yp $yn] {
        if {$dev eq ""} continue
        lassign $dev name w l
        # no ring on a 0.3 um device: its drain's Metal1 would stay under
        # the minimum area inside one
        set extra [expr {$w < 0.5 ? {guard 0} : {}}]
        mos $name $kind $x [expr {$y0 + $side * ($w / 2.0 + 0.67)}] $w $l 1 {*}$extra
    }
}

# capacitors over everything, 5 um apart for the plates' vias
place cap_cmim 29.6  85.8 w 58 l 58   ;# xcc
place cap_cmim 89.8  89.8 w 50 l 50   ;# xcvcas
place cap_cmim 25.6  25.6 w 50 l 50   ;# xcvbb
place cap_cmim 72.8  16.6 w 32 l 32   ;# xchg
place cap_cmim 104.8 10.6 w 20 l 20   ;# xccg

# ---------------------------------------------------------------------------
# resistor bank
# ---------------------------------------------------------------------------
join rh1 0 1 1
join rpu 0 1 1
join rh2 0 1 1
join rh2 1 2 -1
join rh2 2 3 1
join rhg 0 1 1
join rhg 2 3 1
join rref 0 1 -1
join rref 1 2 1
join rref 2 3 -1
join rg 0 1 -1
join rg 2 3 -1
# rings: one network, tapped at xrh2's grounded end
bridge [rring rh1 e] [rring rh2 w] 30.0
bridge [rring rh2 e] [rring rref w] 30.0
bridge [rring rpu e] [rring rhg w] 80.0
bridge [rring rref e] [rring rg w] 50.0
bridge [rring rref e] [rring rsen w] 104.0
bridge [rring rsen e] [rring rg w] 104.0
rect metal1 [rring rh1 w] [rring rh1 n] [expr {[rring rh1 w] + 0.16}] [rring rpu s]
rect metal1 [expr {[rring rh2 e] - 0.16}] [rring rh2 n] [rring rh2 e] [rring rhg s]

# ---------------------------------------------------------------------------
# supplies, vcas and vbb: tracks along the bottom edge
# ---------------------------------------------------------------------------
h metal4 1.1 0.5 112.0 1.0            ;# vcc
h metal4 2.4 0.15 88.0                ;# vcas
h metal4 3.0 0.15 99.0                ;# vbb
h metal4 4.1 0.5 114.5 1.0            ;# gnd
pin vcc 1.1
pin vcas 2.4
pin vbb 3.0
pin gnd 4.1
# vcc: right trunk; xrh1's and xrpu's vcc ends down the bank's left column
v metal3 112.0 1.1 79.5 0.6
via 3 4 112.0 1.1
endvia rh1 0 -1
endvia rpu 0 -1
v metal3 [rx rh1 0] 1.1 [ry rpu -1]
via 3 4 [rx rh1 0] 1.1
# gnd: right trunk and a strap over the block's middle
v metal3 114.5 4.1 55.0 0.6
via 3 4 114.5 4.1
via 3 4 114.5 55.0
h metal4 55.0 5.5 114.5 0.6
set x [rx rh2 3]
v metal2 $x [ry rh2 -1] [rring rh2 s] 0.36
ringtap $x [rring rh2 s] -1 3
v metal3 $x [rring rh2 s] 4.1
via 3 4 $x 4.1
# vcas from xrh1, vbb from xrh2
endvia rh1 1 -1
v metal3 [rx rh1 1] [ry rh1 -1] 2.4
via 3 4 [rx rh1 1] 2.4
endvia rh2 0 -1
v metal3 [rx rh2 0] [ry rh2 -1] 3.0
via 3 4 [rx rh2 0] 3.0

# ---------------------------------------------------------------------------
# rail: risers from the resistors' tops, the followers and the tail header
# ---------------------------------------------------------------------------
set yrail 111.2
h metal4 $yrail [rx rref 0] [col mhd 4] 0.8
foreach {name i} {rref 0 rsen 0 rg 0 rg 3} {
    set x [rx $name $i]
    v metal2 $x [ry $name 1] $yrail 0.36
    via 2 4 $x $yrail
}
tag rail metal4 80.0 $yrail

# ---------------------------------------------------------------------------
# tail loop
# ---------------------------------------------------------------------------
# drains over sources; the followers' drains on one bar under the rail
bar mp 0 109.3
bar mp 1 105.1
h metal3 $yrail [col fu0 0] [col fu3 2]
for {set k 0} {$k < 4} {incr k} {
    bar fu$k 0 $yrail
    bar fu$k 1 105.1
    foreach c {0 2} {via 3 4 [col fu$k $c] $yrail}
}
# itail: pass source to the left edge, and down to the logic's channel
via 3 4 [lindex $M(mp) 0] 105.1
h metal4 105.1 0.15 [lindex $M(mp) 0]
pin itail 105.1
v metal3 30.3 60.4 105.1
via 3 4 30.3 105.1
via 3 4 30.3 60.4
# g2g: pass gate to the left edge
set x [expr {[col mp 3] + 0.44}]
gate mp -1 101.9 $x
via 2 4 $x 101.9
h metal4 101.9 0.15 $x
pin g2g 101.9
# iaux: xrref's end and xmf4's gates to the left edge
endvia rref 3 1
v metal3 [rx rref 3] [ry rref 1] 101.3
via 3 4 [rx rref 3] 101.3
h metal4 101.3 0.15 [expr {[lindex $M(fu2) 0] + 0.69}]
pin iaux 101.3
# s2: xrsense's foot, pass drains, xmf3's gates
set ys2 [ry rsen -1]
via 2 4 [rx rsen 0] $ys2
v metal3 [col mp 0] 109.3 $ys2
via 3 4 [col mp 0] $ys2
h metal4 $ys2 [rx rsen 0] [expr {[lindex $M(fu3) 0] + 0.69}]
tag s2 metal4 30.0 $ys2
# followers: A gates on s2, B on iaux, each on a finger's middle; sources
# down to f3 and f4
foreach k {0 1 2 3} ab $foll {
    set xg [expr {[lindex $M(fu$k) 0] + 0.69}]
    set xs [col fu$k 1]
    if {$ab eq "A"} {
        set yg $ys2
        set yf 98.6
    } else {
        set yg 101.3
        set yf 99.2
    }
    gate fu$k -1 $yg $xg
    via 2 4 $xg $yg
    v metal3 $xs 105.1 $yf
    via 3 4 $xs $yf
}
# pair: sources on one bar (t2) out to the tail npn; d3 and g2 on tracks
# over the drains; gates up to f3 and f4, each unit's riser on one of its
# gate pads
lassign $Q(qte) qx qy
h metal3 81.1 [col u0 1] $qx
foreach k {0 1 2 3} ab $pair {
    set cx [lindex $M(u$k) 0]
    bar u$k 1 81.1
    bar u$k 0 95.1
    if {$ab eq "A"} {
        v metal3 $cx 95.1 93.3
        via 3 4 $cx 93.3
        set xg [expr {$cx + 0.69}]
        set yf 98.6
    } else {
        via 3 4 $cx 95.1
        set xg [expr {$cx - 0.69}]
        set yf 99.2
    }
    gate u$k 1 $yf $xg
    via 2 4 $xg $yf
}
# f3 and f4: sink drains
foreach {name y} {ms3 98.6 ms4 99.2} {
    set x [col $name 0]
    via 2 3 $x 95.6
    v metal3 $x 95.6 $y
    via 3 4 $x $y
    source_to_ring $name
}
h metal4 98.6 [expr {[col u0 1] + 0.69}] [col ms3 0]
h metal4 99.2 [expr {[col u1 1] - 0.69}] [col ms4 0]
# d3 and g2 to xrg's tops; g2 on to the left edge and xcc's top plate
foreach {i y} {1 93.3 2 95.1} {
    set x [rx rg $i]
    endvia rg $i 1
    v metal3 $x [ry rg 1] $y
    via 3 4 $x $y
}
h metal4 93.3 [rx rg 1] [lindex $M(u3) 0]
h metal4 95.1 0.15 61.7
pin g2 95.1
# t2: up to the tail npn's collector
v metal3 $qx 81.1 [expr {$qy + 1.4}]
rect metal1 [expr {$qx - 0.5}] [expr {$qy + 1.01}] [expr {$qx + 0.5}] [expr {$qy + 1.6}]
via 1 3 $qx [expr {$qy + 1.4}]
tag t2 metal3 $qx 82.0
# nte: tail emitter to xrte's top; xrte's foot onto its ring
rect metal2 [expr {$qx + 0.9}] [expr {$qy - 0.2}] [rx rte 0] [expr {$qy + 0.2}]
v metal2 [rx rte 0] $qy [ry rte 1] 0.36
v metal2 [rx rte 0] [ry rte -1] [rring rte s] 0.36
ringtap [rx rte 0] [rring rte s] -1 2
# nd: tail base, sink gates, down to the chain
rect metal1 [expr {$qx - 2.8}] [expr {$qy - 1.26}] [expr {$qx - 0.9}] [expr {$qy - 1.02}]
set x [expr {$qx - 2.6}]
via 1 3 $x [expr {$qy - 1.14}]
v metal3 $x [expr {$qy - 1.14}] 89.5
via 3 4 $x 89.5
foreach name {ms3 ms4} {
    gate $name -1 89.5
    via 2 4 [lindex $M($name) 0] 89.5
}
h metal4 89.5 $x 76.0
tag nd metal4 70.0 89.5
v metal3 76.0 11.4 89.5
via 3 4 76.0 89.5
via 3 4 76.0 11.4
h metal4 11.4 76.0 105.5
# rings: pass and followers; pair and sinks; xrte under xms4; tapped at
# xms4's right down to the gnd straps
bridge [ring mp e] [ring fu0 w] 108.0
for {set k 0} {$k < 3} {incr k} {
    bridge [ring fu$k e] [ring fu[expr {$k + 1}] w] 108.0
    bridge [ring u$k e] [ring u[expr {$k + 1}] w] 88.1
}
bridge [ring u3 e] [ring ms3 w] 94.0
bridge [ring ms3 e] [ring ms4 w] 94.0
rect metal1 35.85 [expr {[ring u0 n] - 0.16}] 36.15 [expr {[ring mp s] + 0.16}]
rect metal1 62.15 [expr {[rring rte n] - 0.16}] 62.45 [expr {[ring ms4 s] + 0.16}]
bridge [ring ms4 e] 67.0 94.0
via 1 3 67.0 94.0
v metal3 67.0 94.0 55.0
via 3 4 67.0 57.5
via 3 4 67.0 55.0
# tail header: fingers 50 um long, so drains and sources each on two bars;
# drains up to the rail, sources to its ring and the vcc trunk
foreach y {87.5 103.0} {bar mhd 0 $y}
foreach k {0 2 4} {
    set x [col mhd $k]
    v metal3 $x 87.5 $yrail
    via 3 4 $x $yrail
}
foreach y {64.0 79.5} {
    bar mhd 1 $y [expr {[ring mhd e] + 0.17}]
    sidetap [ring mhd e] $y 3
    h metal1 $y [expr {[ring mhd e] + 0.2}] 112.0 0.4
    via 1 3 112.0 $y
}

# ---------------------------------------------------------------------------
# enable logic
# ---------------------------------------------------------------------------
# channel tracks, bottom to top
array set track {
    en 58.6  sd 59.2  on_h 59.8  itail 60.4  sdr 61.0
    hg 61.6  fg 62.2  hgi 62.8   hgc 63.4    bg 64.0
}
foreach {x p n} $logic {
    lassign $p pn - - pg pd
    lassign $n nn - - ng nd
    if {$pn ne "" && $nn ne "" && $pg eq $ng} {
        # one gate riser from the PMOS pad to the NMOS pad
        set wg [expr {min(0.3, [lindex $M($pn) 3] - 0.22, [lindex $M($nn) 3] - 0.22)}]
        v metal2 $x [gy $pn -1] [gy $nn 1] $wg
        via 2 4 $x $track($pg)
    } else {
        if {$pn ne ""} {gate $pn -1 $track($pg); via 2 4 $x $track($pg)}
        if {$nn ne ""} {gate $nn 1 $track($ng); via 2 4 $x $track($ng)}
    }
    foreach name [list $pn $nn] side {1 -1} net [list $pd $nd] {
        if {$name eq ""} continue
        padout $name $side
        set xd [drain $name]
        v metal3 $xd [lindex $M($name) 1] $track($net)
        via 3 4 $xd $track($net)
        if {[lindex $M($name) 2] >= 0.5} {source_to_ring $name}
    }
}
# the ringless devices: xpf's source onto xpc's ring, its well joined to its
# neighbours'; xnb's source down to the gnd strap
set cy [lindex $M(pf) 1]
rect metal1 [expr {[col pf 1] - 0.15}] [expr {$cy - 0.105}] [expr {[ring pc w] + 0.16}] [expr {$cy + 0.105}]
rect nwell [expr {[ring phg e] + 0.5}] [expr {$yp - 0.52}] [expr {[ring pc w] - 0.5}] [expr {$yp + 2.16}]
set cy [lindex $M(nb) 1]
rect metal1 [expr {[col nb 1] - 0.15}] [expr {$cy - 0.105}] 62.45 [expr {$cy + 0.105}]
rect metal1 62.15 [expr {$cy - 0.105}] 62.45 57.65
via 1 4 62.3 57.5
# tracks
h metal4 $track(en) 0.15 34.0
pin en $track(en)
h metal4 $track(sd) [rx rhg 0] 43.9
h metal4 $track(on_h) [expr {37.3 - 0.715}] 43.9
h metal4 $track(itail) 30.3 [expr {43.9 - 0.715}]
h metal4 $track(sdr) [rx rpu 1] 37.3
h metal4 $track(hg) [rx rhg 1] 65.0
h metal4 $track(fg) [expr {[col pf 0] - 0.3}] 57.0
h metal4 $track(hgi) [rx rhg 2] [expr {53.7 - 0.715}]
h metal4 $track(hgc) [rx rhg 3] 100.5
h metal4 $track(bg) [expr {[col nb 0] - 0.3}] 78.0
foreach {net x} {sd 20.0 on_h 42.0 hg 45.5 fg 50.0 hgc 45.5 bg 66.0} {
    tag $net metal4 $x $track($net)
}
# xrpu's and xrhg/xrcg's feet down to their tracks
endvia rpu 1 -1 4
foreach {i net} {0 sd 1 hg 2 hgi 3 hgc} {
    set x [rx rhg $i]
    endvia rhg $i -1
    v metal3 $x [ry rhg -1] $track($net)
    via 3 4 $x $track($net)
}
# PMOS rings to a vcc strap over their feet, NMOS rings to a gnd strap over
# their heads
h metal4 66.9 36.0 112.0 0.4
via 3 4 112.0 66.9
foreach {a b} {pi1 pi2 pi2 phg pc pcf pcf pb} {
    bridge [ring $a e] [ring $b w] 66.7
    via 1 4 [expr {([ring $a e] + [ring $b w]) / 2.0}] 66.9
}
h metal4 57.5 33.5 67.0 0.4
foreach {a b} {men ni1 ni1 ni2 ni2 mki mki nf nf nc} {
    bridge [ring $a e] [ring $b w] 57.5
    via 1 4 [expr {([ring $a e] + [ring $b w]) / 2.0}] 57.5
}

# ---------------------------------------------------------------------------
# chain
# ---------------------------------------------------------------------------
# vcas: xra's and xrb's feet; vbb: xrb's and xrc's heads
foreach {a b side} {ra rb -1 rb rc 1} {
    set y [ry $a $side]
    rect metal2 [rx $a 0] [expr {$y - 0.185}] [rx $b 0] [expr {$y + 0.185}]
}
# header: drains down to xra's head (top), sources to its ring and the trunk
bar mhc 0 39.1
bar mhc 1 36.9 [expr {[ring mhc e] + 0.17}]
set x [col mhc 0]
v metal3 $x 39.1 [ry ra 1]
via 2 3 $x [ry ra 1]
tag top metal3 $x 30.0
sidetap [ring mhc e] 36.9 3
h metal1 36.9 [expr {[ring mhc e] + 0.2}] 112.0 0.4
via 1 3 112.0 36.9
# hgc: the headers' gates on one Metal3 riser from xccg up to xmhd
set x [expr {[col mhc 2] + 0.415}]
gate mhc 1 44.3 $x
via 2 3 $x 44.3
h metal3 44.3 $x 100.5
set x [expr {[col mhd 0] + 0.415}]
gate mhd -1 56.6 $x
via 2 3 $x 56.6
h metal3 56.6 $x 100.5
v metal3 100.5 23.5 $track(hgc)
via 3 4 100.5 $track(hgc)
# vcas and vbb down to the bottom edge's tracks
v metal3 88.0 2.4 61.7
via 3 4 88.0 2.4
h metal3 [ry ra -1] 88.0 [rx ra 0]
via 2 3 [rx ra 0] [ry ra -1]
v metal3 99.0 3.0 [ry rc 1]
via 3 4 99.0 3.0
h metal3 [ry rc 1] [rx rc 0] 99.0
via 2 3 [rx rc 0] [ry rc 1]
# nc: xrc's foot to the switch's drains
set y [ry rc -1]
rect metal2 [rx rc 0] [expr {$y - 0.185}] 100.45 [expr {$y + 0.185}]
via 2 3 100.3 $y
v metal3 100.3 $y 13.6
bar mcs 0 13.6
h metal3 13.6 100.3 [col mcs 0]
# nd: switch source to the foot npn, its collector and base joined at left
bar mcs 1 11.4 107.6
via 3 4 105.5 11.4
lassign $Q(qd) qx qy
rect metal1 107.3 [expr {$qy + 1.01}] [expr {$qx - 0.9}] [expr {$qy + 1.25}]
rect metal1 107.3 [expr {$qy - 1.26}] [expr {$qx - 0.95}] [expr {$qy - 1.02}]
rect metal1 107.3 [expr {$qy - 1.26}] 107.9 [expr {$qy + 1.25}]
via 1 3 107.6 11.4
# bg: switch gate
set x [expr {[col mcs 1] + 0.415}]
gate mcs 1 19.0 $x
via 2 4 $x 19.0
h metal4 19.0 78.0 $x
v metal3 78.0 19.0 $track(bg)
via 3 4 78.0 19.0
via 3 4 78.0 $track(bg)
# gnd: foot emitter to the trunk; chain rings to the bottom edge
rect metal2 [expr {$qx + 0.9}] [expr {$qy - 0.2}] 114.5 [expr {$qy + 0.2}]
via 2 3 114.5 $qy
bridge [rring ra e] [rring rb w] 22.0
bridge [rring rb e] [rring rc w] 22.0
bridge [rring rc e] [ring mcs w] 10.0
set x [rx rc 0]
ringtap $x [rring rc s] -1 3
v metal3 $x [rring rc s] 4.1
via 3 4 $x 4.1

# ---------------------------------------------------------------------------
# capacitor plates
# ---------------------------------------------------------------------------
# top plates: leads into the gaps
island 61.7 95.1 58.0 94.28 62.52 95.92 4      ;# xcc, g2
island 88.0 61.7 87.18 60.88 88.82 65.5        ;# xcvcas, vcas
island 3.6 53.7 2.78 50.0 4.42 54.52           ;# xcvbb, vbb
v metal3 3.6 3.0 53.7
via 3 4 3.6 3.0
island 65.0 35.5 64.18 32.0 65.82 36.32        ;# xchg, hg
v metal3 65.0 35.5 $track(hg)
via 3 4 65.0 $track(hg)
island 100.5 23.5 99.68 20.0 101.32 24.32      ;# xccg, hgc
# bottom plates: Metal5 tabs into the gaps, Via4 0.8 um or more off the MIM
rect metal5 59.2 110.9 60.5 111.5              ;# xcc, rail
via 4 5 60.2 $yrail
rect metal5 109.7 54.7 110.3 64.2              ;# xcvcas, gnd
via 4 5 110.0 55.0
rect metal5 29.7 51.2 30.3 55.3                ;# xcvbb, gnd
via 4 5 30.0 55.0
rect metal5 51.2 3.8 56.2 4.4                  ;# xcvbb and xchg, gnd
via 4 5 53.7 4.1
rect metal5 89.4 3.8 94.2 4.4                  ;# xchg and xccg, gnd
via 4 5 91.8 4.1

# ---------------------------------------------------------------------------
# write; a save would rename the cell, so none
# ---------------------------------------------------------------------------
select top cell
gds write $build/bias_cascode_loop.gds
quit -noprompt
