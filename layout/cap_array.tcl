# daecal capacitor array half

set out [expr {[info exists env(CAP_ARRAY_OUT)] ? $env(CAP_ARRAY_OUT) : "build/layout"}]
file mkdir $out

set PX 6.8            ;# column pitch (um); met3 of one column stays 1.34 um from the next MiM
set PY 3.6            ;# row pitch (um)
set NC 28
set NR 34
set TRACKS {0.56 1.00 2.06 2.50 2.94 3.38}   ;# met2 track x from a unit's origin, clear of via3

source [file join [file dirname [info script]] paint.tcl]
proc X {c} { return [expr {$c * $::PX}] }
proc Y {r} { return [expr {$r * $::PY}] }

# ---------------------------------------------------------------- placement map

# CDAC column next to the bridge (g1), bottom to top; g3 is its point mirror, with bit 0 and the
# terminating unit T swapped. g0 and g4 hold bit 5.
set G1 {4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4}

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

# Site -> {kind line plate}: kind is unit, bridge or dummy; line is the bottom plate's net
proc site {c r} {
    if {$c == $::EXTRA_C8 && $r == 0} { return {unit bp8 top} }
    if {$c == 0 || $c == $::NC - 1 || $r == 0 || $r == $::NR - 1} { return {dummy vss vss} }
    set j [expr {$c - 1}]
    set i [expr {$r - 1}]
    if {$j < 5 || $j > 20} {
        set upper [expr {$i >= 16}]
        if {$j < 5} { set g $j; set k [expr {$upper ? 8 : 7}] } else { set g [expr {25 - $j}]; set k [expr {$upper ? 6 : 5}] }
        set q [expr {$i % 16}]
        switch $g {
            2 { return [list bridge x$k top] }
            0 - 4 { set bit 5 }
            1 { set bit [lindex $::G1 $q] }
            3 { set bit [string map {0 T} [lindex $::G1 [expr {15 - $q}]]] }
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
foreach k {8 7 6 5} { lappend BUS_ORDER ct$k; foreach b {5 4 3 2 1 0} { lappend BUS_ORDER cd${k}_$b } }
proc bus_index {line} {
    set n [lsearch $::BUS_ORDER $line]
    return [expr {[string match bp* $line] ? $n : ($n - 10) % 7}]
}
proc goes_up {line} { return [regexp {^c[dt][86]} $line] }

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
        set b [bus_index $line]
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
set NB [llength $BUS_ORDER]
set YMIN [expr {$YLO - 0.6 * 9 - 1.5}]
set YMAX [expr {$YHI + 0.6 * 6 + 1.5}]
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

# Straps: one per column and plate; the `top` straps cross the middle, the CDAC straps stop short
for {set c 1} {$c < $NC - 1} {incr c} {
    set kind [lindex $S($c,1) 0]
    if {$kind eq "bridge" || [lindex $S($c,1) 2] eq "top"} {
        set first [expr {$c == $EXTRA_C8 ? 0 : 1}]
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y $first] - 0.805}] [expr {[X $c] + 0.075}] [expr {[Y 32] + 0.805}]
    } else {
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y 0] + 1.5}] [expr {[X $c] + 0.075}] [expr {[Y 16] + 0.805}]
        rect m4 [expr {[X $c] - 1.535}] [expr {[Y 17] - 0.805}] [expr {[X $c] + 0.075}] [expr {[Y 33] - 1.5}]
    }
    if {$kind eq "bridge"} {
        # the bridge units' bottom plates, through their tabs, to the CDAC node's bar
        rect m4 [expr {[X $c] + 1.43}] [expr {[Y 0] + 1.5}] [expr {[X $c] + 1.91}] [expr {[Y 16] + 1.14}]
        rect m4 [expr {[X $c] + 1.43}] [expr {[Y 17] - 1.14}] [expr {[X $c] + 1.91}] [expr {[Y 33] - 1.5}]
    }
}

# `top` bar between core rows 15 and 16, out to both edges
set ym [expr {([Y 16] + [Y 17]) / 2.0}]
rect m4 $XMIN [expr {$ym - 0.3}] $XMAX [expr {$ym + 0.3}]
pin top m4 $XMIN [expr {$ym - 0.3}] [expr {$XMIN + 0.6}] [expr {$ym + 0.3}]

# CDAC node bars between each group and the ring, out to the side edge
foreach {k x1 x2 ry} [list \
        8 $XMIN [expr {[X 5] + 0.075}] [expr {([Y 32] + [Y 33]) / 2.0}] \
        7 $XMIN [expr {[X 5] + 0.075}] [expr {([Y 0] + [Y 1]) / 2.0}] \
        6 [expr {[X 22] - 1.535}] $XMAX [expr {([Y 32] + [Y 33]) / 2.0}] \
        5 [expr {[X 22] - 1.535}] $XMAX [expr {([Y 0] + [Y 1]) / 2.0}]] {
    rect m4 $x1 [expr {$ry - 0.3}] $x2 [expr {$ry + 0.3}]
    if {$x1 == $XMIN} { set px $x1 } else { set px [expr {$x2 - 0.6}] }
    pin x$k m4 $px [expr {$ry - 0.3}] [expr {$px + 0.6}] [expr {$ry + 0.3}]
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
