# Drawing helpers shared by the cell generators (microns, 5 nm grid)

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# A port label on metal, in the top cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Generate a kit device once and keep its master cell; the first
# instance is deleted so that masters can be placed by their origin.
proc device_master {generator params} {
    box 0um 0um 0um 0um
    magic::gencell $generator sakit_tmp_device {*}$params
    select cell sakit_tmp_device
    set master [instance list celldef]
    delete
    return $master
}

# Bounding box of one paint type in a master, relative to its origin.
# A probe instance far from the drawing is measured and removed.
proc layer_bbox {master layer} {
    set far -500.0
    place $master $far $far
    set probe [instance list self]
    expand
    box [expr {$far - 100}]um [expr {$far - 100}]um [expr {$far + 100}]um [expr {$far + 100}]um
    select area $layer
    set bbox [select bbox]
    select clear
    select cell $probe
    delete
    if {[llength $bbox] != 4} {
        error "$master has no $layer"
    }
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x0 - $far}] [expr {$y0 - $far}] [expr {$x1 - $far}] [expr {$y1 - $far}]]
}

proc place {master x y} {
    box position [snap $x]um [snap $y]um
    getcell $master child 0 0
}
