units microns
snap internal
set root [file dirname [file dirname [file normalize [info script]]]]

# common-centroid places from the assignment table
proc stop {message} {
    puts stderr "flexsteer_master_array: $message"
    exit 1
}

set table [file join $root spice assignment.csv]
if {[catch {open $table r} handle]} {
    stop "cannot read the assignment table $table"
}
gets $handle
while {[gets $handle line] >= 0} {
    lassign [split [string trim $line] ,] kind index bit row column
    if {$kind ne "master"} continue
    if {[info exists place($index)]} {
        stop "unit $index is named twice in $table"
    }
    if {[info exists owner($row,$column)]} {
        stop "units $owner($row,$column) and $index share row $row, column $column"
    }
    if {$row < 0 || $row > 3 || $column < 0 || $column > 7} {
        stop "unit $index lies outside the 4 x 8 array"
    }
    set place($index) [list $row $column]
    set owner($row,$column) $index
}
close $handle
for {set index 0} {$index < 32} {incr index} {
    if {![info exists place($index)]} {
        stop "unit $index is missing from $table"
    }
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a kit device cell with its centre at x y
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# tile dimensions
set ring 0.6
set tile_width 45.06
set tile_height 44.64
set channel 8.0
set pitch_x [expr {$tile_width + $channel}]
set pitch_y $tile_height

# device centres inside a tile
set left 11.515
set right 33.545
set bottom 14.06
set top 35.43
set m2c_y 18.91
set cascode_x 20.87
set cascode_y 5.5
set drain_x [expr {$left + 10.145}]

# pins inside a tile
set va_y 27.17
set out_y 4.0
set exit_x 43.75
set vcas_x 12.0
set vcas_bus_y 3.0
set vcas0_bus_y 1.8
set vss_leaf {1.8 20.0}
set vr1_leaf [list [expr {$right + 2.4}] $bottom]

proc tap_ring {} {
    global ring tile_width tile_height pitch_x
    foreach {x1 y1 x2 y2} [list 0 0 $tile_width $ring \
            0 [expr {$tile_height - $ring}] $tile_width $tile_height \
            0 0 $ring $tile_height \
            [expr {$tile_width - $ring}] 0 $tile_width $tile_height] {
        rect psd $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }
    set inset 0.2
    foreach {x1 y1 x2 y2} [list $inset $inset [expr {$tile_width - $inset}] [expr {$ring - $inset}] \
            $inset [expr {$tile_height - $ring + $inset}] [expr {$tile_width - $inset}] [expr {$tile_height - $inset}] \
            $inset $inset [expr {$ring - $inset}] [expr {$tile_height - $inset}] \
            [expr {$tile_width - $ring + $inset}] $inset [expr {$tile_width - $inset}] [expr {$tile_height - $inset}]] {
        rect psc $x1 $y1 $x2 $y2
        rect mcon $x1 $y1 $x2 $y2
    }

    # centre strip between the device columns, on li alone so that wires can cross it
    rect psd 22.325 0 22.735 $tile_height
    rect psc 22.445 0.2 22.615 [expr {$tile_height - 0.2}]
    rect li 22.445 0 22.615 $tile_height

    # ring joined to the next tile across the channel
    rect m1 $tile_width 0 $pitch_x $ring
    rect m1 $tile_width [expr {$tile_height - $ring}] $pitch_x $tile_height
}

# one master unit, or a dummy with every terminal on VSS
proc tile {name dummy} {
    global left right bottom top m2c_y cascode_x cascode_y drain_x ring
    global va_y out_y exit_x vcas_x vss_leaf vr1_leaf tile_width tile_height
    load $name

    # M2 in three pieces around Mc, cascode under M2c
    device m2a sky130_fd_pr__nfet_01v8 $left $top w 15.3 l 20 nf 1 guard 0
    device m2b sky130_fd_pr__nfet_01v8 $right $top w 15.3 l 20 nf 1 guard 0
    device m2c sky130_fd_pr__nfet_01v8 $left $m2c_y w 15.3 l 20 nf 1 guard 0
    device mc sky130_fd_pr__nfet_01v8 $right $bottom w 25 l 3 nf 6 guard 0
    device mcas sky130_fd_pr__nfet_01v8 $cascode_x $cascode_y w 5 l 0.5 nf 2 guard 0
    tap_ring

    # VA: gate plate between the rows, Mc drains up into it
    rect m1 [expr {$left - 9.98}] 26.72 44.0 27.62
    foreach dx {-6.58 0 6.58} {
        rect m1 [expr {$right + $dx - 0.115}] 26.5 [expr {$right + $dx + 0.115}] 26.8
    }

    # VSS: M2 sources to the ring
    foreach {x y} [list $left $top $left $m2c_y] {
        rect m1 [expr {$ring / 2}] [expr {$y - 7.65}] [expr {$x - 10.03}] [expr {$y + 7.65}]
    }
    rect m1 [expr {$right + 10.03}] [expr {$top - 7.65}] [expr {$tile_width - $ring / 2}] [expr {$top + 7.65}]

    # D2: M2a and M2b drains bridged, M2c drain and cascode source by a met2 spine
    rect m1 [expr {$drain_x - 0.115}] [expr {$top - 7.65}] [expr {$right - 10.03}] [expr {$top + 7.65}]
    rect m2 [expr {$drain_x - 0.15}] [expr {$cascode_y + 1.35}] [expr {$drain_x + 0.15}] [expr {$top + 0.15}]
    foreach y [list $top $m2c_y [expr {$cascode_y + 1.5}]] {
        square via1 $drain_x $y 0.32
    }
    rect m2 [expr {$cascode_x - 0.94}] [expr {$cascode_y + 1.35}] $drain_x [expr {$cascode_y + 1.65}]
    square via1 [expr {$cascode_x - 0.79}] [expr {$cascode_y + 1.5}] 0.32

    # VR1: Mc sources on a met2 bar
    rect m2 [expr {$right - 10.03}] [expr {$bottom - 0.15}] [expr {$right + 10.03}] [expr {$bottom + 0.15}]
    foreach dx {-9.87 -3.29 3.29 9.87} {
        square via1 [expr {$right + $dx}] $bottom 0.32
    }

    # OUT: cascode drain to the right edge
    square via1 $cascode_x $out_y 0.32
    rect m2 [expr {$cascode_x - 0.15}] [expr {$out_y - 0.15}] [expr {$exit_x + 0.2}] [expr {$out_y + 0.15}]

    # VA to met2
    square via1 $exit_x $va_y 0.32

    # VCAS: cascode gates joined and brought to a met2 strip
    set gate_y [expr {$cascode_y + 2.775}]
    rect m1 [expr {$vcas_x - 0.15}] [expr {$gate_y - 0.115}] [expr {$cascode_x + 0.625}] [expr {$gate_y + 0.115}]
    square via1 $vcas_x $gate_y 0.32
    rect m2 [expr {$vcas_x - 0.15}] 1.4 [expr {$vcas_x + 0.15}] [expr {$gate_y + 0.15}]

    if {$dummy} {
        # every net shorted to the ring, so LVS drops the devices
        rect m2 0 0 $tile_width $tile_height
        foreach y {4.0 20.0 40.0} {
            square via1 [expr {$ring / 2}] $y 0.32
        }
    } else {
        # VA and OUT exits on met3
        foreach y [list $va_y $out_y] {
            square via2 $exit_x $y 0.4
            rect m3 [expr {$exit_x - 0.2}] [expr {$y - 0.2}] [expr {$exit_x + 0.6}] [expr {$y + 0.2}]
        }

        # VSS leaf: ring up to met4
        lassign $vss_leaf x y
        square via1 [expr {$ring / 2}] $y 0.32
        rect m2 0.15 [expr {$y - 0.2}] [expr {$x - 0.4}] [expr {$y + 0.2}]
        square via2 [expr {$x - 0.6}] $y 0.4
        rect m3 [expr {$x - 0.8}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        square via3 $x $y 0.4
        square m4 $x $y 1.0

        # VR1 leaf: Mc source bar up to met5
        lassign $vr1_leaf x y
        square via2 [expr {$x - 2.4}] $y 0.4
        rect m3 [expr {$x - 2.6}] [expr {$y - 0.2}] [expr {$x - 1.2}] [expr {$y + 0.2}]
        square via3 [expr {$x - 1.4}] $y 0.4
        rect m4 [expr {$x - 1.6}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        square via4 $x $y 1.6
    }
    select top cell
}

tile flexsteer_master_tile 0
tile flexsteer_master_dummy 1

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# equal-length strap tree from the array centre to the leaf of every unit
proc htree {layer width x0 y0} {
    global pitch_x pitch_y
    set px $pitch_x
    set py $pitch_y
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x0 + 2 * $k * $px}]
        for {set r 0} {$r < 4} {incr r} {
            hwire $layer $x [expr {$x + $px}] [expr {$y0 + $r * $py}] $width
        }
        foreach j {0 2} {
            vwire $layer [expr {$x + 0.5 * $px}] [expr {$y0 + $j * $py}] [expr {$y0 + ($j + 1) * $py}] $width
        }
    }
    foreach i {0 4} {
        foreach j {0 2} {
            hwire $layer [expr {$x0 + ($i + 0.5) * $px}] [expr {$x0 + ($i + 2.5) * $px}] [expr {$y0 + ($j + 0.5) * $py}] $width
        }
        vwire $layer [expr {$x0 + ($i + 1.5) * $px}] [expr {$y0 + 0.5 * $py}] [expr {$y0 + 2.5 * $py}] $width
    }
    hwire $layer [expr {$x0 + 1.5 * $px}] [expr {$x0 + 5.5 * $px}] [expr {$y0 + 1.5 * $py}] $width
    return [list [expr {$x0 + 3.5 * $px}] [expr {$y0 + 1.5 * $py}]]
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# inner nets named as the schematic flattens them, so benches can probe them;
# Magic writes no label where the top cell has no paint of its layer, so a
# patch of the tile's own metal is painted under it
proc net_label {name layer x y width} {
    square $layer $x $y $width
    box $x $y $x $y
    label $name c $layer
}

load flexsteer_master_array

# tiles: 4 x 8 units inside a ring of dummies
set track_x [expr {$tile_width + 1.0}]
set array_top [expr {6 * $pitch_y}]
for {set row -1} {$row <= 4} {incr row} {
    for {set column -1} {$column <= 8} {incr column} {
        set x [expr {($column + 1) * $pitch_x}]
        set y [expr {($row + 1) * $pitch_y}]
        box $x $y $x $y
        if {![info exists owner($row,$column)]} {
            getcell flexsteer_master_dummy child 0 0
            continue
        }
        getcell flexsteer_master_tile child 0 0
        set index $owner($row,$column)
        set unit_x($index) $x
        set unit_y($index) $y
        net_label xu${index}_d2 metal2 [expr {$x + $drain_x}] [expr {$y + $m2c_y + 5.0}] 0.3
        net_label va$index metal3 [expr {$x + $exit_x + 0.2}] [expr {$y + $va_y}] 0.4

        # VA and OUT to their tracks in the channel on the right
        set va_track [expr {$x + $track_x + 0.8 * $row}]
        set out_track [expr {$va_track + 3.2}]
        foreach {track pin_y} [list $va_track [expr {$y + $va_y}] $out_track [expr {$y + $out_y}]] {
            hwire m3 [expr {$x + $exit_x + 0.4}] $track $pin_y 0.4
            square via2 $track $pin_y 0.4
        }
        vwire m2 $out_track [expr {$y + $out_y}] [expr {$array_top + 1.0}] 0.4
        set out_pin($index) [list $out_track [expr {$array_top + 1.0}]]
        set va_top($index) [list $va_track [expr {$y + $va_y}]]

        # cascode gate on its row bus, unit 0 on VCAS0
        set bus_y [expr {$y + ($index == 0 ? $vcas0_bus_y : $vcas_bus_y)}]
        square via2 [expr {$x + $vcas_x}] $bus_y 0.4
    }
}

# cascode gate buses
set joiner_x [expr {10 * $pitch_x + 1.0}]
for {set row 0} {$row < 4} {incr row} {
    hwire m3 0 $joiner_x [expr {($row + 1) * $pitch_y + $vcas_bus_y}] 0.4
}
vwire m3 $joiner_x [expr {$pitch_y + $vcas_bus_y}] [expr {4 * $pitch_y + $vcas_bus_y}] 0.4
set vcas0_y [expr {$unit_y(0) + $vcas0_bus_y}]
hwire m3 -2.0 [expr {$unit_x(0) + $vcas_x}] $vcas0_y 0.4

# VSS on met4 and VR1 on met5 from the centre
lassign $vss_leaf x y
set vss_root [htree m4 3.0 [expr {$pitch_x + $x}] [expr {$pitch_y + $y}]]
lassign $vr1_leaf x y
set vr1_root [htree m5 1.6 [expr {$pitch_x + $x}] [expr {$pitch_y + $y}]]

# Mp block under the array: one row per unit row, dummies around it
set mp_pitch 11.5
set mp_top -9.0
for {set k 0} {$k <= 5} {incr k} {
    set y [expr {$mp_top - $k * $mp_pitch}]
    set row [expr {$k - 1}]
    for {set column -1} {$column <= 8} {incr column} {
        set x [expr {($column + 1) * $pitch_x + 22.5}]
        device mp_${k}_[expr {$column + 1}] sky130_fd_pr__pfet_01v8 $x $y w 8 l 20 nf 1 guard 1

        # source and guard ring on VDDA
        rect li [expr {$x - 10.8}] [expr {$y - 1.0}] [expr {$x - 10.06}] [expr {$y + 1.0}]
        square via1 [expr {$x - 10.145}] $y 0.32
        rect m2 [expr {$x - 10.305}] [expr {$y - 0.2}] [expr {$x - 9.345}] [expr {$y + 0.2}]
        square via2 [expr {$x - 9.545}] $y 0.4

        set drain_x [expr {$x + 10.145}]
        square via1 $drain_x $y 0.32
        if {[info exists owner($row,$column)]} {
            # drain to the unit's VA track
            set index $owner($row,$column)
            lassign $va_top($index) track top
            hwire m2 $drain_x $track $y 0.4
            vwire m2 $track $y $top 0.4
        } else {
            # dummy: drain and gate on VDDA too
            rect m2 [expr {$drain_x - 0.96}] [expr {$y - 0.2}] [expr {$drain_x + 0.16}] [expr {$y + 0.2}]
            square via2 [expr {$drain_x - 0.76}] $y 0.4
            square via1 $x [expr {$y + 4.32}] 0.32
            vwire m2 $x $y [expr {$y + 4.32}] 0.3
            square via2 $x $y 0.4
        }
    }
    hwire m3 [expr {22.5 - 10.5}] [expr {10 * $pitch_x + 2.0}] $y 0.4
}
rect nwell [expr {22.5 - 12.0}] [expr {$mp_top - 5 * $mp_pitch - 6.0}] [expr {9 * $pitch_x + 34.5}] [expr {$mp_top + 6.0}]

# VR2 on the gate bars of the unit rows
set vr2_x [expr {$pitch_x + 14.0}]
for {set k 1} {$k <= 4} {incr k} {
    set y [expr {$mp_top - $k * $mp_pitch + 4.32}]
    rect m1 [expr {$pitch_x + 22.5 - 9.98}] [expr {$y - 0.115}] [expr {8 * $pitch_x + 22.5 + 9.98}] [expr {$y + 0.115}]
    square via1 $vr2_x $y 0.32
}
set vr2_bottom [expr {$mp_top - 5 * $mp_pitch - 8.0}]
vwire m2 $vr2_x [expr {$mp_top - $mp_pitch + 4.32}] $vr2_bottom 0.4

# VDDA joiner
set vdda_x [expr {10 * $pitch_x + 2.0}]
vwire m3 $vdda_x $mp_top [expr {$mp_top - 5 * $mp_pitch}] 0.4

# ports in the schematic's order
for {set index 0} {$index < 32} {incr index} {
    pin U$index metal2 {*}$out_pin($index)
}
pin VR1 metal5 {*}$vr1_root
pin VR2 metal2 $vr2_x $vr2_bottom
pin VCAS metal3 $joiner_x [expr {$pitch_y + $vcas_bus_y}]
pin VCAS0 metal3 -2.0 $vcas0_y
pin VDDA metal3 $vdda_x $mp_top
pin VSS metal4 {*}$vss_root

select top cell
file mkdir [file join $root build gds]
gds write [file join $root build gds flexsteer_master_array.gds]
quit -noprompt
