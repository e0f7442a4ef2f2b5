# Drawing helpers shared by the Magic scripts of layout/: coordinates in um

proc fmt {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make
}
