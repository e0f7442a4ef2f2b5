# daecal comparator

set out [expr {[info exists env(COMPARATOR_OUT)] ? $env(COMPARATOR_OUT) : "build/layout"}]
file mkdir $out

set TP 0.62           ;# met2 track pitch (um)
set EDGE 12.5         ;# cell half width
set RING 11.2         ;# centre line of the well ring sides and of the vdd and vss columns
set DCOL 11.9         ;# dinp column at -DCOL, dinn column at +DCOL

source [file join [file dirname [info script]] paint.tcl]
proc name {net layer x y} {
    box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
    label $net c $layer
}
proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.065}] [expr {$y1 - 0.065}] [expr {$x2 + 0.065}] [expr {$y2 + 0.065}]
    rect mcon $x1 $y1 $x2 $y2
}

# One generated cell per device size, reused by every instance of that size
proc gen {device args} {
    set key [join [concat $device $args] _]
    if {![info exists ::GEN($key)]} {
        set ::GEN($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    }
    return $::GEN($key)
}
proc place {cell id x y {flip 0}} {
    box values [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0
    if {$flip} { sideways }
    identify $id
}

# Channel tracks: every tap on a track records its x, and the track is drawn across them at the end.
# A pair of nets that both cross the cell's axis in a channel takes two tracks and swaps them at
# the axis (CROSS), so that each net runs half its length on each track and sees the same
# neighbours as its partner: p runs on its own track left of the axis and on n's to the right.
set XO 0.5            ;# the crossover's via2 sites, at -XO and +XO
proc home {channel net} { return [lindex $::TRACK($channel) [expr {[lsearch -exact $::TRACK($channel) $net] + 1}]] }
proc partner {channel net} {
    if {![info exists ::CROSS($channel)]} { return "" }
    foreach {p n} $::CROSS($channel) {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    return ""
}
proc track {channel net {x ""}} {
    set other [partner $channel $net]
    if {$other eq ""} { return [home $channel $net] }
    if {$x eq ""} { error "track $channel $net: a crossing net needs its x" }
    return [expr {$x < 0 ? [home $channel $net] : [home $channel $other]}]
}
proc tap {channel net x} {
    via1 $x [track $channel $net $x]
    lappend ::SPAN($channel,$net) $x
}

# Wide tap strips (li, contacts, diffusion); a ring side is one strip
proc tapstrip {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
    }
}

# ---------------------------------------------------------------- floorplan, bottom to top

# Channel C3 (nfet gates), the substrate tap, the nfet row, C2n (nfet drains), C2p (pfet drains),
# the pfet row with its well tap, C1 (pfet gates), then the input pair in its own well
set C3 {clk outp outn setp setn idle clkb tailg}
set CROSS(c3) {outp outn setp setn}
set y 0.5
foreach net $C3 { lappend TRACK(c3) $net $y; set y [expr {$y + $TP}] }
set YTAPN [expr {$y - $TP + 0.16 + 0.3 + 0.145}]
set YNB [expr {$YTAPN + 0.745}]                ;# nfet diffusion bottom
set y [expr {$YNB + 1.45}]
foreach net {vss setp setn dinp dinn clkb outp outn idle tailg} {
    lappend TRACK(c2n) $net $y
    if {$net ni {setp dinp outp}} { set y [expr {$y + $TP}] }
}
set YPT [expr {$y - $TP + 8 * $TP + 3.45}]      ;# pfet diffusion top, one pitch clear of C2n
set y [expr {$YPT - 3.45}]
foreach net {vdd dinn dinp setp setn clkb outp outn idle tailg} {
    lappend TRACK(c2p) $net $y
    if {$net ni {setp outp}} { set y [expr {$y - $TP}] }
}
set YTAPP [expr {$YPT + 0.85}]
set y [expr {$YPT + 1.45}]
foreach net {clk tailg idle outn outp setn setp} { lappend TRACK(c1) $net $y; set y [expr {$y + $TP}] }
set CROSS(c1) {outn outp setn setp}
set CROSS(c2p) {dinp dinn}
set CROSS(low) {dinn dinp}

# Input pair: ring bottom, lower channel, row 2, centre channel, row 1, upper channel, ring top
set Q0 [expr {$y - $TP + 0.16 + 0.35 + 0.18}]
set TRACK(low) [list dinn [expr {$Q0 + 0.74}] dinp [expr {$Q0 + 0.74 + $TP}]]
set R2B [expr {$Q0 + 1.81}]
set R2T [expr {$R2B + 5}]
set TRACK(mid) [list inn [expr {$R2T + 0.885}] inp [expr {$R2T + 0.885 + $TP}]]
set R1B [expr {$R2T + 2.4}]
set R1T [expr {$R1B + 5}]
set TRACK(up) [list dinp [expr {$R1T + 0.45}] dinn [expr {$R1T + 0.45}]]
set Q1 [expr {$R1T + 1.06}]
set TOP [expr {$Q1 + 0.6}]

drc off
cellname create comparator
load comparator

# ---------------------------------------------------------------- input pair

# Two rows, A B over B A, with a dummy at each end; row 1 has its gates below, row 2 above,
# so both face the centre channel. The inner diffusions are the tail and are joined across the
# middle; the outer ones are the drains.
set PITCH 5.2
set up [gen pfet_01v8_lvt w 5 l 4 guard 0 topc 0]
set down [gen pfet_01v8_lvt w 5 l 4 guard 0 botc 0]
foreach {cell yo ids} [list $up [expr {$R1B + 2.32}] {XD1 XIP1 XIN1 XD2} $down [expr {$R2T - 2.32}] {XD3 XIN2 XIP2 XD4}] {
    foreach column {-3 -1 1 3} id $ids {
        place $cell $id [expr {$column * $PITCH / 2.0}] $yo
    }
}

# tail: both rows' inner diffusions, and a spine down the axis to the tail switch
rect m1 -0.57 $R1B 0.57 $R1T
rect m1 -0.57 $R2B 0.57 $R2T
rect m1 -0.15 [expr {$YPT - 0.42}] 0.15 $R1B
name tail m1 0 [expr {$R2T + 1.2}]

# gates to the centre channel, drains to the channels above and below
foreach {x y1 net} [list \
        -1.6 [expr {$R1B - 0.32}] inp  1.6 [expr {$R1B - 0.32}] inn \
        -3.6 [expr {$R2T + 0.32}] inn  3.6 [expr {$R2T + 0.32}] inp] {
    set y2 [track mid $net]
    stub $x $y1 $y2
    via1 $x $y2
    lappend SPAN(mid,$net) $x
}
set xd [expr {$PITCH / 2.0 + 2.145}]
foreach {x net} [list -$xd dinp $xd dinn] {
    stub $x $R1T [track up $net]
    tap up $net $x
}
foreach {x net} [list -$xd dinn $xd dinp] {
    stub $x $R2B [track low $net $x]
    tap low $net $x
}

# dummies: source, drain and gate on one met1 plate, out to the ring
foreach side {-1 1} {
    set x1 [expr {$side * ($RING + 0.15)}]
    set x2 [expr {$side * (3 * $PITCH / 2.0 - 2.26)}]
    rect m1 [expr {min($x1, $x2)}] [expr {$R1B - 0.435}] [expr {max($x1, $x2)}] $R1T
    rect m1 [expr {min($x1, $x2)}] $R2B [expr {max($x1, $x2)}] [expr {$R2T + 0.435}]
}

# n-tap ring, with met1 down both sides and across the top for vdd
set r1 [expr {$RING - 0.14}]
set r2 [expr {$RING + 0.15}]
tapstrip nsd nsc -$r2 $Q0 $r2 [expr {$Q0 + 0.29}]
tapstrip nsd nsc -$r2 $Q1 $r2 [expr {$Q1 + 0.29}]
tapstrip nsd nsc -$r2 $Q0 -$r1 [expr {$Q1 + 0.29}]
tapstrip nsd nsc $r1 $Q0 $r2 [expr {$Q1 + 0.29}]
rect nwell [expr {-$r2 - 0.18}] [expr {$Q0 - 0.18}] [expr {$r2 + 0.18}] [expr {$Q1 + 0.47}]
foreach side {-1 1} {
    set xm [expr {$side * $RING}]
    mcon [expr {$xm - 0.085}] [expr {$Q0 + 0.18}] [expr {$xm + 0.085}] [expr {$Q1 + 0.11}]
}
mcon [expr {-$RING + 0.3}] [expr {$Q1 + 0.06}] [expr {$RING - 0.3}] [expr {$Q1 + 0.23}]
rect m1 -$r2 [expr {$Q1 - 0.05}] $r2 [expr {$Q1 + 0.34}]

# ---------------------------------------------------------------- latch, switches and logic

# pfet row: diffusion tops at YPT, gate above; the drains go down to C2p and the gates up to C1.
# A net of "-" is joined in the row and needs no track.
proc pmos {id w l x gate left right {device pfet_01v8}} {
    set cell [gen $device w $w l $l guard 0 botc 0]
    place $cell $id $x [expr {$::YPT - $w / 2.0 + 0.18}]
    set yg [expr {$::YPT + 0.32}]
    stub $x $yg [track c1 $gate $x]
    tap c1 $gate $x
    foreach side {-1 1} net [list $left $right] {
        if {$net eq "-"} continue
        set xs [expr {$x + $side * ($l / 2.0 + 0.145)}]
        stub $xs [expr {$::YPT - $w}] [track c2p $net $xs]
        tap c2p $net $xs
    }
}
# nfet row: diffusion bottoms at YNB, gate below; the drains go up to C2n and the gates down to C3
proc nmos {id w l x gate left right} {
    set cell [gen nfet_01v8 w $w l $l guard 0 topc 0]
    place $cell $id $x [expr {$::YNB + $w / 2.0 - 0.155}]
    set yg [expr {$::YNB - 0.275}]
    stub $x $yg [track c3 $gate $x]
    tap c3 $gate $x
    foreach side {-1 1} net [list $left $right] {
        if {$net eq "-"} continue
        set xs [expr {$x + $side * ($l / 2.0 + 0.145)}]
        stub $xs [expr {$::YNB + $w}] [track c2n $net $xs]
        tap c2n $net $xs
    }
}

# latch pfets mirrored, tail switch against the spine, NOR pfets at the ends
pmos XLPP 3 1 -6.99 setn setp dinn pfet_01v8_lvt
pmos XLPN 3 1 6.99 setp dinp setn pfet_01v8_lvt
pmos XAP1 0.42 0.3 -9.775 setn vdd -
pmos XAP2 0.42 0.3 -8.545 outn - outp
pmos XBP2 0.42 0.3 8.545 outp outn -
pmos XBP1 0.42 0.3 9.775 setp - vdd
pmos XTAIL 0.42 2.5 -1.99 tailg vdd -
pmos XCKP 1 0.15 -4.295 clk vdd clkb
pmos XTGP2 0.42 0.15 -5.425 idle vdd tailg
pmos XPRE 0.42 0.15 0.815 clk idle vdd
pmos XTGP1 0.42 0.15 1.945 clk tailg vdd
pmos XKEEP 0.42 1 3.5 tailg idle vdd

# the series nodes ap and bp, and tail from XTAIL to the spine
rect m1 -9.6 [expr {$YPT - 0.42}] -8.65 $YPT
rect m1 8.65 [expr {$YPT - 0.42}] 9.6 $YPT
rect m1 -0.71 [expr {$YPT - 0.42}] 0.15 $YPT
name ap m1 -9.11 [expr {$YPT - 0.21}]
name bp m1 9.11 [expr {$YPT - 0.21}]

# latch nfets and reset switches mirrored, clock inverter and idle logic in the middle
nmos XLNP 1 0.5 -6.425 setn setp vss
nmos XLNN 1 0.5 6.425 setp vss setn
nmos XRDP 0.42 0.15 -5.12 clkb dinp vss
nmos XRDN 0.42 0.15 5.12 clkb vss dinn
nmos XRSP 0.42 0.15 -3.99 clkb setp vss
nmos XRSN 0.42 0.15 3.99 clkb vss setn
nmos XAE1 1 0.15 -9.99 tailg vss -
nmos XAN1 1 0.15 -8.86 setn - -
nmos XAN2 0.42 0.15 -7.73 outn outp vss
nmos XBN2 0.42 0.15 7.73 outp vss outn
nmos XBN1 1 0.15 8.86 setp - -
nmos XBE1 1 0.15 9.99 tailg - vss
nmos XDSN 0.42 0.15 -0.6 setn vss idle
nmos XDSP 0.42 0.15 0.6 setp - vss
nmos XCKN 0.5 0.15 -1.73 clk clkb vss
nmos XTGN1 0.42 0.15 1.73 clk tailg -
nmos XTGN2 0.42 0.15 2.86 idle - vss

# outp and outn across each NOR pair, idle across the two set detectors, and tgn
foreach side {-1 1} {
    rect m1 [expr {min(-8.755 * $side, -7.835 * $side)}] $YNB [expr {max(-8.755 * $side, -7.835 * $side)}] [expr {$YNB + 0.42}]
}
rect m1 -0.495 $YNB 0.495 [expr {$YNB + 0.42}]
rect m1 1.835 $YNB 2.755 [expr {$YNB + 0.42}]
name tgn m1 2.3 [expr {$YNB + 0.21}]

# the NOR enables' series nodes an and bn
rect m1 -9.885 $YNB -8.965 [expr {$YNB + 1}]
rect m1 8.965 $YNB 9.885 [expr {$YNB + 1}]
name an m1 -9.425 [expr {$YNB + 0.5}]
name bn m1 9.425 [expr {$YNB + 0.5}]

# well and substrate taps of the rows
set t [expr {$RING + 0.15}]
tapstrip nsd nsc -$t [expr {$YTAPP - 0.145}] $t [expr {$YTAPP + 0.145}]
rect nwell [expr {-$t - 0.18}] [expr {$YPT - 3.18}] [expr {$t + 0.18}] [expr {$YTAPP + 0.325}]
tapstrip psd psc -$t [expr {$YTAPN - 0.145}] $t [expr {$YTAPN + 0.145}]
foreach side {-1 1} {
    set xm [expr {$side * $RING}]
    mcon [expr {$xm - 0.085}] [expr {$YTAPP - 0.085}] [expr {$xm + 0.085}] [expr {$YTAPP + 0.085}]
    mcon [expr {$xm - 0.085}] [expr {$YTAPN - 0.085}] [expr {$xm + 0.085}] [expr {$YTAPN + 0.085}]
}

# ---------------------------------------------------------------- columns and feedthroughs

# vdd from the ring down both sides to C2p; vss from the substrate tap up to C2n
foreach side {-1 1} {
    set xm [expr {$side * $RING}]
    rect m1 [expr {$xm - 0.15}] [track c2p vdd] [expr {$xm + 0.15}] [expr {$Q1 + 0.29}]
    tap c2p vdd $xm
    rect m1 [expr {$xm - 0.15}] [expr {$YTAPN - 0.15}] [expr {$xm + 0.15}] [track c2n vss]
    tap c2n vss $xm
}

# dinp and dinn down the outer columns, from the pair's channels to both drain channels
foreach side {-1 1} net {dinp dinn} {
    set xm [expr {$side * $DCOL}]
    rect m1 [expr {$xm - 0.15}] [track c2n $net] [expr {$xm + 0.15}] [track up $net]
    foreach channel {up low c2p c2n} { tap $channel $net $xm }
}

# met3 feedthroughs between the channels
foreach {net x channels} {
    setp -7.2 {c3 c2n c2p c1}   setn 7.2 {c3 c2n c2p c1}
    outp -6.0 {c3 c2n c2p c1}   outn 6.0 {c3 c2n c2p c1}
    tailg -1.3 {c3 c2n c2p c1}  tailg 1.3 {c3 c2n c2p c1}
    clkb -2.3 {c3 c2n c2p}      clkb 2.3 {c3 c2n c2p}
    idle -3.0 {c3 c2n c2p c1}   idle 3.0 {c3 c2n c2p c1}
    clk -3.7 {c3 c1}            clk 3.7 {c3 c1}
} {
    set ys {}
    foreach channel $channels {
        set y [track $channel $net $x]
        via2 $x $y
        lappend SPAN($channel,$net) $x
        lappend ys $y
    }
    rect m3 [expr {$x - 0.17}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.17}] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------- integration capacitors

# MiM over the input pair, mirrored, with the bottom-plate tabs (vss) meeting on the axis
set CW 4.6           ;# the capacitors' side, as in the schematic
set YC [expr {$R1B - 1.575 + $CW / 2.0}]   ;# lower edge under the centre channel's far track
set XC [expr {$CW / 2.0 + 1.15}]
set cap [gen cap_mim_m3_1 w $CW l $CW]
place $cap XCIP -$XC $YC
place $cap XCIN $XC $YC 1
rect m4 -0.72 [expr {$YC - $CW / 2.0 - 0.14}] 0.72 [expr {$YC + $CW / 2.0 + 0.14}]

# top plates out to the dinp and dinn columns
foreach side {-1 1} {
    set xm [expr {$side * $DCOL}]
    set xp [expr {$side * ($XC + $CW / 2.0 + 0.425)}]
    rect m4 [expr {min($xm, $xp) - 0.25}] [expr {$YC - 0.25}] [expr {max($xm, $xp) + 0.25}] [expr {$YC + 0.25}]
    via3 $xm $YC
    via2 $xm $YC
    via1 $xm $YC
}

# bottom plates down the axis to the vss track of C2n
set yv [track c2n vss]
rect m4 -0.3 $yv 0.3 $YC
via3 0 $yv
via2 0 $yv

# ---------------------------------------------------------------- tracks and ports

proc m2span {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.16}]
}
foreach key [array names SPAN] {
    lassign [split $key ,] channel net
    set xs $SPAN($key)
    if {$net in {clk clkb tailg idle}} {
        # the clock and tail controls switch as integration starts, so their tracks reach
        # equally far either side of the axis and couple alike into both halves
        set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        m2span [track $channel $net] -$reach $reach
        continue
    }
    if {[partner $channel $net] eq ""} {
        m2span [track $channel $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        continue
    }
    # each half of a crossing net runs from its outermost tap to the crossover
    set p [expr {[lsearch -exact $CROSS($channel) $net] % 2 == 0}]
    set xl [expr {$p ? -$XO : -0.3}]
    set xr [expr {$p ? $XO : 0.3}]
    m2span [track $channel $net -1] [tcl::mathfunc::min $xl {*}$xs] $xl
    m2span [track $channel $net 1] $xr [tcl::mathfunc::max $xr {*}$xs]
}

# The crossovers: p climbs to met3 at -XO on its own track and comes down at +XO on n's; n steps
# across on met2 along the axis. In a channel with two pairs the met3 paths take opposite corners.
foreach channel [array names CROSS] {
    set k 0
    foreach {p n} $CROSS($channel) {
        set ylo [home $channel $p]
        set yhi [home $channel $n]
        via2 -$XO $ylo
        via2 $XO $yhi
        if {$k % 2 == 0} {
            rect m3 [expr {-$XO - 0.17}] [expr {$ylo - 0.17}] [expr {$XO + 0.17}] [expr {$ylo + 0.17}]
            rect m3 [expr {$XO - 0.17}] [expr {$ylo - 0.17}] [expr {$XO + 0.17}] [expr {$yhi + 0.17}]
        } else {
            rect m3 [expr {-$XO - 0.17}] [expr {$ylo - 0.17}] [expr {-$XO + 0.17}] [expr {$yhi + 0.17}]
            rect m3 [expr {-$XO - 0.17}] [expr {$yhi - 0.17}] [expr {$XO + 0.17}] [expr {$yhi + 0.17}]
        }
        rect m2 -0.1 [expr {$ylo - 0.16}] 0.1 [expr {$yhi + 0.16}]
        incr k
    }
}

# ports run on to the cell edge
foreach {channel net side} {mid inp -1 mid inn 1 c3 clk -1 c3 outp -1 c3 outn 1 c2n vss -1} {
    set y [track $channel $net $side]
    set xs $SPAN($channel,$net)
    set x0 [expr {$side < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    rect m2 [expr {min($x0, $side * $EDGE)}] [expr {$y - 0.16}] [expr {max($x0, $side * $EDGE)}] [expr {$y + 0.16}]
    set PORT($net) [list m2 [expr {$side * $EDGE - ($side > 0 ? 0.4 : 0)}] [expr {$y - 0.16}] [expr {$side * $EDGE + ($side < 0 ? 0.4 : 0)}] [expr {$y + 0.16}]]
}
set PORT(vdd) [list m1 -0.5 [expr {$Q1 - 0.05}] 0.5 [expr {$Q1 + 0.34}]]
foreach net {inp inn clk outp outn vdd vss} { pin $net {*}$PORT($net) }

# internal nets by name, for the extracted netlist
foreach {net channel} {dinp c2p dinn c2p setp c2n setn c2n idle c2n tailg c2p clkb c2n} {
    set xs $SPAN($channel,$net)
    set x [lindex $xs 0]
    name $net m2 $x [track $channel $net $x]
}

# ---------------------------------------------------------------- write

select top cell
set width [expr {2 * $EDGE}]
gds write [file join $out comparator.gds]
puts [format "comparator: %.2f um x %.2f um, written to %s" $width $TOP [file join $out comparator.gds]]
quit -noprompt
