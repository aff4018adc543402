# Drawing procedures shared by the block scripts

# Open a new top cell in build/layout; every length below is in um
proc open_cell {name} {
    global root top
    set root [pwd]
    set top $name
    file mkdir $root/build/layout
    cd $root/build/layout
    load $name -silent
    units internal
    snap internal
    drc off
}

# Magic works in internal units of 5 nm
proc at {um} {
    return [expr {round($um * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias are recorded here and cut by close_cell after every wire, because
# metal painted over a via would replace it.
set vias {}
set via_layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
set via_sizes {via1 0.26 via2 0.28 via3 0.32}

proc via {kind x y} {
    global vias via_layers via_sizes
    foreach layer [dict get $via_layers $kind] {
        # metal3 and metal4 need 0.24 um^2 on their own
        set pad [expr {$layer in {metal3 metal4} ? 0.25 : [dict get $via_sizes $kind] / 2 + 0.06}]
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    lappend vias $kind $x $y
}

proc place {cell x y {turn {}}} {
    box values 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [at $x] [at $y]
}

# Each device is generated once by the kit and then placed as a cell
set devices {}
proc make_device {kind parameters} {
    global devices top
    set key [list $kind $parameters]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set before [cellname list children $top]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind prototype {*}[dict merge \
        [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
    set made [lindex [lmap cell [cellname list children $top] {
        expr {$cell in $before ? [continue] : $cell}
    }] 0]
    select cell prototype
    delete
    dict set devices $key $made
    return $made
}

proc label_at {name layer x y {port 0}} {
    box values [at $x] [at $y] [at $x] [at $y]
    label $name c $layer
    if {$port} {
        port make $port
    }
}

# Cut the vias, then save the cell, its device cells and its GDS
proc close_cell {} {
    global vias via_sizes top
    foreach {kind x y} $vias {
        set half [expr {[dict get $via_sizes $kind] / 2}]
        rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    select top cell
    puts "$top: [select bbox]"
    foreach cell [cellname list children $top] {
        load $cell
        save $cell
    }
    load $top
    save $top
    gds write $top.gds
}
