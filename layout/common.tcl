# GRID AND RECTANGLES
proc um {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [um [expr {min($x1, $x2)}]]
    set xb [um [expr {max($x1, $x2)}]]
    set ya [um [expr {min($y1, $y2)}]]
    set yb [um [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# VIAS
# via n above metal n, by the kit's drawing procedures
proc via {n x y {dir vert}} {
    switch $n {
        5 { set h 0.31 }
        6 { set h 0.95 }
        default { set h 0.1 }
    }
    box values [um [expr {$x - $h}]]um [um [expr {$y - $h}]]um [um [expr {$x + $h}]]um [um [expr {$y + $h}]]um
    set saved [units]
    units internal
    if {$n == 1} {
        sg13g2::via1_draw $dir
    } else {
        sg13g2::via${n}_draw
    }
    units {*}$saved
}

# via stack from metal a to metal b, with pads
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        via $n $x $y
        if {$n > $a} { rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
    }
    rect m$a [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# DEVICE PLACEMENT
# one generator cell per parameter set, lower left corner at (x, y)
array set gencells {}
proc place {type name params x y {orient 0}} {
    global gencells
    set key "$type $params"
    if {![info exists gencells($key)]} {
        box values 0um 0um 0um 0um
        magic::gencell sg13g2::$type gencell_scratch {*}$params
        set gencells($key) [instance list celldef gencell_scratch]
        select cell gencell_scratch
        delete
    }
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    getcell $gencells($key) $orient
    identify $name
    select clear
}

proc label_pin {name layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# TAPS
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# n-tap 1 um wide (NBL.a)
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# RESISTOR LAYERS
# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), and rppd without EXTBlock, and reads
# them back only with these. Each resistor cell's pSD is copied onto them, as the kit's PCells draw them.
proc gds_resistor_layers {gds} {
    set python python3
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    set code {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        cell.shapes(layout.layer(7, 0)).insert(region)
        cell.shapes(layout.layer(111, 0)).insert(region)
    elif cell.name.startswith("rppd"):
        cell.shapes(layout.layer(111, 0)).insert(db.Region(cell.shapes(psd)))
layout.write(sys.argv[1])
}
    exec $python -c $code $gds
}

# ROUTING BOOKKEEPING
# One Metal3 track per net on each side of a row; Metal4 verticals join a net's tracks.
array set track {}
array set vpoint {}
proc use_track {net y x} {
    global track
    lappend track($net,[um $y]) $x
}

# Width of a MOS generator cell of nf fingers of length l (um).
proc width_of {l nf} { expr {$nf * ($l + 0.38) + 0.30} }
