# daecal capacitor array half

set out [expr {[info exists env(CAP_ARRAY_OUT)] ? $env(CAP_ARRAY_OUT) : "build/layout"}]
file mkdir $out

set PX 6.8            ;# column pitch (um); met3 of one column stays 1.34 um from the next MiM
set PY 3.6            ;# row pitch (um)
set NC 33
set NR 34
set TRACKS {0.56 1.00 2.06 2.50 2.94 3.38}   ;# met2 track x from a unit's origin, clear of via3

source [file join [file dirname [info script]] paint.tcl]
proc X {c} { return [expr {$c * $::PX}] }
proc Y {r} { return [expr {$r * $::PY}] }

# ---------------------------------------------------------------- placement map

# Small CDAC column next to the bridge (g1), bottom to top; g3 is its point mirror, with bit 0
# and the terminating unit T swapped. g0 and g4 hold bit 5.
set G1 {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}

# CDAC8 column next to the bridge, bottom to top, mirrored into g3 as G1 is. Bit 0 sits at the
# top of g1 and the terminating unit at the bottom of g3: in the middle rows each coupled about
# 0.2 fF straight to `top`, from the bridge column's strap and the `top` bar.
set G8 {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 4 5 4 5 3 5 4 5 2 5 4 5 3 5 1 5 0}

# Main column pairs by distance from the centre, chosen so C8 and C7 have the same spread
array set MAIN {0 8 15 8 3 8 12 8 5 8 10 8 6 8 9 8  2 7 13 7 4 7 11 7  1 6 14 6}

# Left centre column (main column 7), bottom to top; main column 8 is its point mirror with C0
# and Cd swapped
proc centre {i} {
    if {$i % 2 == 0} { return 5 }
    set o [expr {($i - 1) / 2}]
    if {$o % 2 == 0} { return 4 }
    if {$o % 4 == 1} { return 3 }
    if {$o % 8 == 3} { return 2 }
    return [expr {$o == 7 ? 0 : 1}]
}

# C8's unit above binary sits in the bottom ring, below a C8 column near the centre
set EXTRA_C8 12

# CDAC group of a core column: the column within the group, and the CDACs of its upper and lower
# halves. CDAC8 takes core columns 0 to 4, CDAC7 over CDAC6 21 to 25 and CDAC5 over CDAC4 26 to
# 30, both mirrored; the main DAC keeps 5 to 20.
proc group {j} {
    if {$j < 5} { return [list $j {8 8}] }
    if {$j < 21} { return {} }
    if {$j < 26} { return [list [expr {25 - $j}] {7 6}] }
    return [list [expr {30 - $j}] {5 4}]
}

# Site -> {kind line plate}: kind is unit, bridge or dummy; line is the bottom plate's net
proc site {c r} {
    if {$c == $::EXTRA_C8 && $r == 0} { return {unit bp8 top} }
    if {$c == 0 || $c == $::NC - 1 || $r == 0 || $r == $::NR - 1} { return {dummy vss vss} }
    set j [expr {$c - 1}]
    set i [expr {$r - 1}]
    set placed [group $j]
    if {$placed ne ""} {
        lassign $placed g pair
        set k [lindex $pair [expr {$i >= 16 ? 0 : 1}]]
        if {$g == 2} { return [list bridge x$k top] }
        if {$k == 8} {
            switch $g {
                0 - 4 { set bit 6 }
                1 { set bit [lindex $::G8 $i] }
                3 { set bit [string map {0 T} [lindex $::G8 [expr {31 - $i}]]] }
            }
        } else {
            set q [expr {$i % 16}]
            switch $g {
                0 - 4 { set bit 5 }
                1 { set bit [lindex $::G1 $q] }
                3 { set bit [string map {0 T} [lindex $::G1 [expr {15 - $q}]]] }
            }
        }
        set line [expr {$bit eq "T" ? "ct$k" : "cd${k}_$bit"}]
        return [list unit $line x$k]
    }
    set m [expr {$j - 5}]
    if {[info exists ::MAIN($m)]} { return [list unit bp$::MAIN($m) top] }
    if {$m == 7} { return [list unit bp[centre $i] top] }
    return [list unit bp[string map {0 d} [centre [expr {31 - $i}]]] top]
}

# ---------------------------------------------------------------- units

drc off
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
cellname create cap_array
load cap_array
for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        lassign [site $c $r] kind line plate
        set S($c,$r) [list $kind $line $plate]
        box values [fmt [X $c]] [fmt [Y $r]] [fmt [X $c]] [fmt [Y $r]]
        getcell $unit child 0 0
        if {$kind eq "unit"} { lappend LINES($c) $line }
    }
}

# ---------------------------------------------------------------- bottom plates

# One met2 track per line and column; tracks run from the line's farthest unit to the exit edge
set YLO [expr {[Y 0] - 2.5}]              ;# first bottom bus
set YHI [expr {[Y [expr {$NR - 1}]] + 2.5}] ;# first top bus
set BUS_ORDER {bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd}
foreach line $BUS_ORDER { set BUS_INDEX($line) [lsearch $BUS_ORDER $line] }
foreach k {8 7 6 5 4} {
    set lines [list ct$k]
    for {set b [expr {$k == 8 ? 6 : 5}]} {$b >= 0} {incr b -1} { lappend lines cd${k}_$b }
    foreach line $lines { set BUS_INDEX($line) [lsearch $lines $line] }
    lappend BUS_ORDER {*}$lines
}
proc goes_up {line} { return [regexp {^c[dt][875]} $line] }

# Tracks by the number of units, inner tracks first; lines that leave upwards and downwards
# share tracks, since they never meet
foreach c [lsort -integer [array names LINES]] {
    set order {}
    foreach line [lsort -unique $LINES($c)] {
        lappend order [list $line [llength [lsearch -all $LINES($c) $line]]]
    }
    array set T {0 0 1 0}
    foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $order]] {
        set line [lindex $entry 0]
        set t $T([goes_up $line])
        incr T([goes_up $line])
        set x [expr {[X $c] + [lindex $TRACKS $t]}]
        set rows {}
        for {set r 0} {$r < $NR} {incr r} {
            if {[lindex $S($c,$r) 1] eq $line} { lappend rows $r }
        }
        foreach r $rows {
            set y [Y $r]
            if {$x + 0.2 > [X $c] + 1.93} { rect m3 [expr {[X $c] + 1.9}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        set b $BUS_INDEX($line)
        if {[goes_up $line]} {
            set yb [expr {$YHI + 0.6 * $b}]
            rect m2 [expr {$x - 0.14}] [expr {[Y [lindex $rows 0]] - 0.2}] [expr {$x + 0.14}] [expr {$yb + 0.2}]
        } else {
            set yb [expr {$YLO - 0.6 * $b}]
            rect m2 [expr {$x - 0.14}] [expr {$yb - 0.2}] [expr {$x + 0.14}] [expr {[Y [lindex $rows end]] + 0.2}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$yb - 0.13}] [expr {$x + 0.13}] [expr {$yb + 0.13}]
        lappend BUSX($line) $x
        set BUSY($line) $yb
    }
}

# Buses on met1, and each line's leftmost track on to its port at the edge
set YMIN [expr {$YLO - 0.6 * 9 - 1.5}]
set YMAX [expr {$YHI + 0.6 * 7 + 1.5}]
foreach line $BUS_ORDER {
    set xs [lsort -real $BUSX($line)]
    set x0 [lindex $xs 0]
    set yb $BUSY($line)
    rect m1 [expr {$x0 - 0.3}] [expr {$yb - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$yb + 0.15}]
    if {[goes_up $line]} {
        rect m2 [expr {$x0 - 0.14}] $yb [expr {$x0 + 0.14}] $YMAX
        pin $line m2 [expr {$x0 - 0.14}] [expr {$YMAX - 0.5}] [expr {$x0 + 0.14}] $YMAX
    } else {
        rect m2 [expr {$x0 - 0.14}] $YMIN [expr {$x0 + 0.14}] $yb
        pin $line m2 [expr {$x0 - 0.14}] $YMIN [expr {$x0 + 0.14}] [expr {$YMIN + 0.5}]
    }
}

# ---------------------------------------------------------------- top plates

set XMIN [expr {[X 0] - 2.5}]
set XMAX [expr {[X [expr {$NC - 1}]] + 2.5}]
set YBAR_LO [expr {([Y 0] + [Y 1]) / 2.0}]
set YBAR_HI [expr {([Y 32] + [Y 33]) / 2.0}]

# Straps: one per column and plate. The `top` straps run the full height. CDAC8's two outer
# columns on the left do too, since the `top` bar stops at CDAC8's bridge; every other CDAC
# strap stops short of the `top` bar.
for {set c 1} {$c < $NC - 1} {incr c} {
    set kind [lindex $S($c,1) 0]
    set plate [lindex $S($c,1) 2]
    if {$kind eq "bridge" || $plate eq "top"} {
        set first [expr {$c == $EXTRA_C8 ? 0 : 1}]
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y $first] - 0.805}] [expr {[X $c] + 0.075}] [expr {[Y 32] + 0.805}]
    } elseif {$plate eq "x8" && $c < 3} {
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y 0] + 1.5}] [expr {[X $c] + 0.075}] [expr {[Y 33] - 1.5}]
    } else {
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y 0] + 1.5}] [expr {[X $c] + 0.075}] [expr {[Y 16] + 0.805}]
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y 17] - 0.805}] [expr {[X $c] + 0.075}] [expr {[Y 33] - 1.5}]
    }

    # Join the bridge units' bottom plates, through their tabs, to the CDAC node's bars
    if {$kind eq "bridge"} {
        rect m4 [expr {[X $c] + 1.43}] [expr {[Y 0] + 1.5}] [expr {[X $c] + 1.91}] [expr {[Y 16] + 1.14}]
        rect m4 [expr {[X $c] + 1.43}] [expr {[Y 17] - 1.14}] [expr {[X $c] + 1.91}] [expr {[Y 33] - 1.5}]
    }
}

# `top` bar between core rows 15 and 16, from CDAC8's bridge out to the right edge
set ym [expr {([Y 16] + [Y 17]) / 2.0}]
rect m4 [expr {[X 3] - 1.535}] [expr {$ym - 0.3}] $XMAX [expr {$ym + 0.3}]
pin top m4 [expr {$XMAX - 0.6}] [expr {$ym - 0.3}] $XMAX [expr {$ym + 0.3}]

# CDAC8 node bars above and below the group; the upper one leaves at the left edge
rect m4 $XMIN [expr {$YBAR_HI - 0.3}] [expr {[X 5] + 0.075}] [expr {$YBAR_HI + 0.3}]
rect m4 [expr {[X 1] - 1.535}] [expr {$YBAR_LO - 0.3}] [expr {[X 5] + 0.075}] [expr {$YBAR_LO + 0.3}]
pin x8 m4 $XMIN [expr {$YBAR_HI - 0.3}] [expr {$XMIN + 0.6}] [expr {$YBAR_HI + 0.3}]

# Small CDAC node bars between each group and the ring. Each leaves through the ring in its
# bridge column's channel, which carries no met2 line, so that no node crosses another group.
foreach {k cbridge side} {7 24 up 6 24 down 5 29 up 4 29 down} {
    set x1 [expr {[X [expr {$cbridge - 2}]] - 1.535}]
    set x2 [expr {[X [expr {$cbridge + 2}]] + 0.075}]
    set xr [expr {[X $cbridge] + 3.0}]
    if {$side eq "up"} {
        rect m4 $x1 [expr {$YBAR_HI - 0.3}] $x2 [expr {$YBAR_HI + 0.3}]
        rect m4 $xr [expr {$YBAR_HI - 0.3}] [expr {$xr + 0.6}] $YMAX
        pin x$k m4 $xr [expr {$YMAX - 0.6}] [expr {$xr + 0.6}] $YMAX
    } else {
        rect m4 $x1 [expr {$YBAR_LO - 0.3}] $x2 [expr {$YBAR_LO + 0.3}]
        rect m4 $xr $YMIN [expr {$xr + 0.6}] [expr {$YBAR_LO + 0.3}]
        pin x$k m4 $xr $YMIN [expr {$xr + 0.6}] [expr {$YMIN + 0.6}]
    }
}

# ---------------------------------------------------------------- dummies

for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        if {[lindex $S($c,$r) 0] ne "dummy"} continue
        set x [X $c]
        set y [Y $r]
        rect m4 [expr {$x - 1.535}] [expr {$y - 0.805}] [expr {$x + 1.91}] [expr {$y + 0.805}]
        if {$c + 1 < $NC && [lindex $S([expr {$c + 1}],$r) 0] eq "dummy"} {
            rect m3 [expr {$x + 1.9}] [expr {$y - 0.6}] [expr {[X [expr {$c + 1}]] - 1.9}] [expr {$y + 0.6}]
        }
        if {$r + 1 < $NR && [lindex $S($c,[expr {$r + 1}]) 0] eq "dummy"} {
            rect m3 [expr {$x - 1.0}] [expr {$y + 1.1}] [expr {$x + 1.0}] [expr {[Y [expr {$r + 1}]] - 1.1}]
        }
    }
}

# A substrate tap under each corner dummy makes vss the substrate node of the extraction
foreach {c r} [list 0 0 0 [expr {$NR - 1}] [expr {$NC - 1}] 0 [expr {$NC - 1}] [expr {$NR - 1}]] {
    set x [X $c]
    set y [Y $r]
    rect psd [expr {$x - 1.4}] [expr {$y - 0.3}] [expr {$x - 0.8}] [expr {$y + 0.3}]
    rect li [expr {$x - 1.3}] [expr {$y - 0.2}] [expr {$x - 0.2}] [expr {$y + 0.2}]
    rect psc [expr {$x - 1.185}] [expr {$y - 0.085}] [expr {$x - 1.015}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.485}] [expr {$y - 0.085}] [expr {$x - 0.315}] [expr {$y + 0.085}]
    rect m2 [expr {$x + 0.1}] [expr {$y - 0.2}] [expr {$x + 1.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x + 0.17}] [expr {$y - 0.13}] [expr {$x + 0.43}] [expr {$y + 0.13}]
    rect via2 [expr {$x + 0.86}] [expr {$y - 0.14}] [expr {$x + 1.14}] [expr {$y + 0.14}]
}
rect m3 $XMIN [expr {[Y 0] - 0.6}] [expr {[X 0] - 1.9}] [expr {[Y 0] + 0.6}]
pin vss m3 $XMIN [expr {[Y 0] - 0.6}] [expr {$XMIN + 0.6}] [expr {[Y 0] + 0.6}]

# ---------------------------------------------------------------- write

select top cell
gds write [file join $out cap_array.gds]
puts "cap_array: [llength [array names S]] sites, written to [file join $out cap_array.gds]"
quit -noprompt
