set out build/layout
if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)}
file mkdir $out

# tiles and grid
set tile_w 7.6
set tile_h 8.0
set edge_w 2.4
set lift 1.24
set pass_y 6.2
set columns 8
set rows 8
set width [expr {2 * $edge_w + $columns * $tile_w}]
set height [expr {($rows + 2) * $tile_h}]

# unit placement, bottom row first: D dump, C coarse, F fine
set plan {
    {D C D C D C D C}
    {C D D C D D C D}
    {D C D D C D C D}
    {C D F F F F D C}
    {C D F F F F D C}
    {D C D C D D C D}
    {D C D D C D D C}
    {C D C D C D C D}
}

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc at {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc fill {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# The generators always draw at the origin of the edit cell, so each device
# is drawn once in a cell of its own, placed, and flattened into the array.
proc mos {kind x y params} {
    global devices
    set key "$kind $params"
    if {![info exists devices($key)]} {
        set devices($key) device[array size devices]
        load $devices($key)
        box values 0 0 0 0
        set defaults [sky130::sky130_fd_pr__${kind}_defaults]
        sky130::sky130_fd_pr__${kind}_draw [dict merge $defaults {guard 0 viagate 0} $params]
        load gotsag_pass_array
    }
    at $x $y $x $y
    getcell $devices($key) child 0 0
    flatten -doinplace
}

proc stack {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::via1_draw
    sky130::via2_draw
    sky130::via3_draw
}

# rails, taps and vin stack of every tile
proc frame {x0 y0 w tap1 tap2 stack1 stack2} {
    global tile_h
    set top [expr {$y0 + $tile_h}]
    fill m1 $x0 [expr {$y0 + 0.1}] [expr {$x0 + $w}] [expr {$y0 + 0.6}]
    fill m1 $x0 [expr {$top - 0.7}] [expr {$x0 + $w}] [expr {$top - 0.1}]

    at [expr {$x0 + $tap1}] [expr {$y0 + 0.265}] [expr {$x0 + $tap2}] [expr {$y0 + 0.435}]
    sky130::subconn_draw
    sky130::mcon_draw

    at [expr {$x0 + $tap1}] [expr {$top - 0.485}] [expr {$x0 + $tap2}] [expr {$top - 0.315}]
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    at [expr {$x0 + $tap1}] [expr {$top - 0.485}] [expr {$x0 + $tap2}] [expr {$top - 0.315}]
    sky130::mcon_draw

    stack [expr {$x0 + $stack1}] [expr {$top - 0.65}] [expr {$x0 + $stack2}] [expr {$top - 0.2}]
}

# The generators draw nwell well beyond each pfet, far enough to reach the
# nfets, so the well is cut back to one band over the upper part of the tile.
proc well {x0 y0 w} {
    global tile_h lift
    set edge [expr {$y0 + 2.2 + $lift}]
    at $x0 $y0 [expr {$x0 + $w}] $edge
    erase nwell
    fill nwell $x0 $edge [expr {$x0 + $w}] [expr {$y0 + $tile_h}]
}

# Pass device of 1u fingers, sources (even columns) up to the vin rail and drains
# (odd columns) down to a vout bar with its stack to metal4. The gate pads
# alternate between the bottom and the top, so a bar of local interconnect joins
# each row of pads and a post on the left joins both bars.
proc pass_fingers {x y0 fingers dummy} {
    global tile_h pass_y
    set y [expr {$y0 + $pass_y}]
    set rail [expr {$y0 + $tile_h - 0.65}]
    if {$fingers == 1} {
        mos pfet_01v8 $x [expr {$y + 0.18}] {w 1 l 0.15 nf 1 topc 1 botc 0}
        set first [expr {$x - 0.22}]
        set top_end [expr {$x + 0.165}]
        set bottom_end [expr {$x - 2.195}]
    } else {
        mos pfet_01v8 $x $y [list w 1 l 0.15 nf $fingers topc 1 botc 0]
        set first [expr {$x - 0.24 * $fingers}]
        set top_end [expr {$x + 0.24 * $fingers - 0.075}]
        set bottom_end [expr {$x + 0.24 * $fingers - 0.555}]
    }

    set post [expr {$dummy ? $first - 0.455 : $x - 2.375}]
    fill li $post [expr {$y - 0.905}] $bottom_end [expr {$y - 0.735}]
    fill li $post [expr {$y + 0.735}] $top_end [expr {$y + 0.905}]
    fill li $post [expr {$y - 0.905}] [expr {$post + 0.18}] [expr {$y + 0.905}]

    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$first + 0.48 * $k}]
        if {$k % 2 == 0 || $dummy} {
            fill m1 [expr {$xs - 0.115}] [expr {$y + 0.3}] [expr {$xs + 0.115}] $rail
        } else {
            fill m1 [expr {$xs - 0.115}] [expr {$y - 1.55}] [expr {$xs + 0.115}] [expr {$y - 0.3}]
        }
    }

    # a dummy has gate, source and drain on vin, so LVS drops it
    if {$dummy} {
        fill li [expr {$first - 0.085}] [expr {$y + 0.3}] [expr {$first + 0.085}] [expr {$y + 0.905}]
        return
    }

    if {$fingers == 1} {
        set bar1 [expr {$x + 0.105}]
        set bar2 [expr {$x + 1.2}]
    } else {
        set bar1 [expr {$first + 0.365}]
        set bar2 [expr {$first + 0.48 * ($fingers - 1) + 0.115}]
    }
    fill m1 $bar1 [expr {$y - 1.55}] $bar2 [expr {$y - 1.1}]
    set mid [expr {($bar1 + $bar2) / 2.0}]
    stack [expr {$mid - 0.55}] [expr {$y - 1.55}] [expr {$mid + 0.55}] [expr {$y - 1.1}]
}

# inverter with its enable pad on the left, a stub across the track channel,
# its output taken up on metal1 to the pass gate, and the nfet source taken
# down to the rail strap on metal3
proc driver {x y0 nwidth pwidth gate} {
    global tile_h lift
    set base [expr {$y0 + $lift}]
    set nmos_y [expr {$base + 1.84 - $nwidth / 2.0}]
    set pmos_y [expr {$base + 2.4 + $pwidth / 2.0}]
    mos nfet_01v8_lvt $x $nmos_y [list w $nwidth l 0.15 nf 1 topc 0 botc 0]
    mos pfet_01v8 $x $pmos_y [list w $pwidth l 0.15 nf 1 topc 0 botc 0]

    fill poly [expr {$x - 0.075}] [expr {$base + 1.84}] [expr {$x + 0.075}] [expr {$base + 2.4}]
    fill poly [expr {$x - 0.7}] [expr {$base + 2.025}] $x [expr {$base + 2.175}]
    fill poly [expr {$x - 0.865}] [expr {$base + 1.935}] [expr {$x - 0.535}] [expr {$base + 2.265}]
    fill li [expr {$x - 0.865}] [expr {$base + 2.015}] [expr {$x - 0.535}] [expr {$base + 2.185}]
    fill pc [expr {$x - 0.785}] [expr {$base + 2.015}] [expr {$x - 0.615}] [expr {$base + 2.185}]
    at [expr {$x - 0.785}] [expr {$base + 2.015}] [expr {$x - 0.615}] [expr {$base + 2.185}]
    sky130::mcon_draw
    fill m1 [expr {$x - 2.15}] [expr {$base + 1.97}] [expr {$x - 0.555}] [expr {$base + 2.23}]

    fill m1 [expr {$x - 0.335}] [expr {$y0 + 0.78}] [expr {$x - 0.105}] [expr {$base + 1.84}]
    at [expr {$x - 0.5}] [expr {$y0 + 0.78}] [expr {$x - 0.05}] [expr {$y0 + 1.23}]
    sky130::via1_draw
    sky130::via2_draw
    fill m1 [expr {$x - 0.335}] [expr {$base + 2.4}] [expr {$x - 0.105}] [expr {$y0 + $tile_h - 0.65}]

    set gate1 [expr {$gate - 0.085}]
    set gate2 [expr {$gate + 0.085}]
    fill m1 [expr {$x + 0.105}] [expr {$base + 1.84 - $nwidth}] [expr {$x + 0.335}] [expr {$gate + 0.145}]
    fill li [expr {$x + 0.135}] $gate1 [expr {$x + 0.305}] $gate2
    fill mcon [expr {$x + 0.135}] $gate1 [expr {$x + 0.305}] $gate2
}

proc tile_unit {x0 y0 fine} {
    global tile_w pass_y
    frame $x0 $y0 $tile_w 0.3 1.7 2.85 3.95
    set pass_x [expr {$x0 + 5.1}]
    set driver_x [expr {$x0 + 2.3}]
    set gate [expr {$y0 + $pass_y - 0.82}]
    if {$fine} {
        pass_fingers $pass_x $y0 1 0
        driver $driver_x $y0 0.42 0.42 $gate
    } else {
        pass_fingers $pass_x $y0 8 0
        driver $driver_x $y0 1.68 1.26 $gate
    }
    fill li [expr {$driver_x + 0.135}] [expr {$gate - 0.085}] [expr {$pass_x - 2.195}] [expr {$gate + 0.085}]
    well $x0 $y0 $tile_w
}

proc tile_dummy {x0 y0} {
    global tile_w
    frame $x0 $y0 $tile_w 0.3 1.7 2.85 3.95
    pass_fingers [expr {$x0 + 5.1}] $y0 8 1
    well $x0 $y0 $tile_w
}

proc tile_edge {x0 y0} {
    global edge_w
    frame $x0 $y0 $edge_w 0.6 1.8 0.75 1.65
    pass_fingers [expr {$x0 + 1.2}] $y0 2 1
    well $x0 $y0 $edge_w
}

proc port_label {name layer x1 y1 x2 y2} {
    global port_index
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index]
}

load gotsag_pass_array
snap internal

# unit names, each pair of indices on opposite sides of the centre
array set count {D 0 C 0 F 0}
array set prefix {D d C c F f}
foreach r {3 2 1 0} {
    for {set c 0} {$c < $columns} {incr c} {
        set kind [lindex $plan $r $c]
        set mirror_r [expr {$rows - 1 - $r}]
        set mirror_c [expr {$columns - 1 - $c}]
        if {[lindex $plan $mirror_r $mirror_c] ne $kind} {
            error "plan is not symmetric at row $r column $c"
        }
        set name($r,$c) $prefix($kind)$count($kind)
        set name($mirror_r,$mirror_c) $prefix($kind)[expr {$count($kind) + 1}]
        incr count($kind) 2
    }
}
if {$count(D) != 32 || $count(C) != 24 || $count(F) != 8} {
    error "plan holds $count(D) dump, $count(C) coarse and $count(F) fine units"
}

# tiles, with a ring of dummies
for {set row 0} {$row < $rows + 2} {incr row} {
    set y0 [expr {$row * $tile_h}]
    tile_edge 0 $y0
    tile_edge [expr {$width - $edge_w}] $y0
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$edge_w + $c * $tile_w}]
        if {$row == 0 || $row == $rows + 1} {
            tile_dummy $x0 $y0
        } else {
            set fine [expr {[lindex $plan [expr {$row - 1}] $c] eq "F"}]
            tile_unit $x0 $y0 $fine
        }
    }
}

# vss rails joined on metal2 at both sides
foreach bus [list 0.1 [expr {$width - 0.5}]] {
    fill m2 $bus 0 [expr {$bus + 0.4}] $height
    for {set row 0} {$row < $rows + 2} {incr row} {
        set y0 [expr {$row * $tile_h}]
        at [expr {$bus + 0.07}] [expr {$y0 + 0.22}] [expr {$bus + 0.33}] [expr {$y0 + 0.48}]
        sky130::via1_draw
    }
}

# enable tracks, bottom half down and top half up, four to a column
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set track [expr {$r < $rows / 2 ? $r : $rows - 1 - $r}]
        set x [expr {$edge_w + $c * $tile_w + 0.3 + 0.4 * $track}]
        set stub [expr {($r + 1) * $tile_h + $lift + 1.97}]
        at [expr {$x - 0.13}] $stub [expr {$x + 0.13}] [expr {$stub + 0.26}]
        sky130::via1_draw
        if {$r < $rows / 2} {
            fill m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {$stub + 0.31}]
            set pin($r,$c) [list [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3]
        } else {
            fill m2 [expr {$x - 0.1}] [expr {$stub - 0.05}] [expr {$x + 0.1}] $height
            set pin($r,$c) [list [expr {$x - 0.1}] [expr {$height - 0.3}] [expr {$x + 0.1}] $height]
        }
    }
}

# rail straps on metal3 under the driver rows, joined by a spine in the left edge column
set spine 2.0
fill m3 $spine 0 [expr {$spine + 0.35}] [expr {$rows * $tile_h + 1.23}]
for {set row 1} {$row <= $rows} {incr row} {
    set y0 [expr {$row * $tile_h}]
    fill m3 $spine [expr {$y0 + 0.78}] [expr {$width - $edge_w}] [expr {$y0 + 1.23}]
}

# vout and vin straps on metal4, a pair to a row
for {set row 0} {$row < $rows + 2} {incr row} {
    set y0 [expr {$row * $tile_h}]
    if {$row > 0 && $row <= $rows} {
        lappend straps(vout) [list [expr {$y0 + 0.3}] [expr {$y0 + $pass_y - 0.8}]]
    }
    lappend straps(vin) [list [expr {$y0 + $pass_y - 0.4}] [expr {$y0 + $tile_h - 0.15}]]
}
foreach net {vin vout} {
    foreach span $straps($net) {
        fill m4 0 [lindex $span 0] $width [lindex $span 1]
    }
}

# metal5 stripes, vin and vout in turn, with via4 on every strap of their own net
set stripes 10
set pitch [expr {$width / $stripes}]
for {set i 0} {$i < $stripes} {incr i} {
    set net [expr {$i % 2 ? "vout" : "vin"}]
    set x1 [expr {$i * $pitch + 0.8}]
    set x2 [expr {($i + 1) * $pitch - 0.8}]
    fill m5 $x1 0 $x2 $height
    foreach span $straps($net) {
        set y2 [expr {min([lindex $span 1], $height - 0.12)}]
        at [expr {$x1 + 0.12}] [lindex $span 0] [expr {$x2 - 0.12}] $y2
        sky130::via4_draw
    }
    if {$i < 2} {set stripe($net) [list $x1 0 $x2 2.0]}
}

# ports in the schematic's order
set port_index 0
port_label vin metal5 {*}$stripe(vin)
port_label vss metal2 0.1 0 0.5 0.4
port_label vout metal5 {*}$stripe(vout)
port_label rail metal3 $spine 0 [expr {$spine + 0.35}] 0.4
foreach kind {D C F} {
    for {set i 0} {$i < $count($kind)} {incr i} {
        foreach key [array names name] {
            if {$name($key) eq "$prefix($kind)$i"} {
                port_label $name($key) metal2 {*}$pin($key)
            }
        }
    }
}

gds write $out/gotsag_pass_array.gds
save $out/gotsag_pass_array
quit -noprompt
