# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl

# load would read back an older run's cells, so they go first
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain cap_array*.mag]

# unit capacitor, top plate m4 over the cap, bottom plate contact strip on its right
load cap_array_unit
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15.66 l 15.66}]
save cap_array_unit

# grid
# columns -1 and 9 and rows -1 and 5 are the dummy ring, the channels lie between rows 0 and -1, and 4 and 5
set pitch_x 18.72
set pitch_y 17.26
set channel 9.0
set half_w 8.76
set half_h 8.03

proc unit_x {column} { return [expr {($column - 4) * $::pitch_x}] }
proc unit_y {row} {
    set y [expr {($row - 2) * $::pitch_y}]
    if {$row > 4} { set y [expr {$y + $::channel}] }
    if {$row < 0} { set y [expr {$y - $::channel}] }
    return $y
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a rectangle in the frame of the unit at (column, row), turned by 180 degrees where side is -1
proc local {layer column row side x1 y1 x2 y2} {
    set x [unit_x $column]
    set y [unit_y $row]
    rect $layer [expr {$x + $side * $x1}] [expr {$y + $side * $y1}] \
        [expr {$x + $side * $x2}] [expr {$y + $side * $y2}]
}

# placement
# Cin_p and Cin_n take alternate column pairs (P N N P | C | N P P N), which puts both centroids at the
# centre. The n units are turned by 180 degrees so that the n wiring is the point image of the p wiring.
set p_columns {0 3 6 7}
set n_columns {1 2 5 8}

load cap_array
set count 0
proc place {column row side} {
    incr ::count
    set orientation [expr {$side > 0 ? 0 : 180}]
    getcell cap_array_unit $orientation child 0 0 parent [um [unit_x $column]] [um [unit_y $row]]
    identify c$::count
    select clear
}

foreach column $p_columns { for {set row 0} {$row < 5} {incr row} { place $column $row 1 } }
foreach column $n_columns { for {set row 0} {$row < 5} {incr row} { place $column $row -1 } }
place 4 3 1
place 4 1 -1

set dummies {}
for {set column -1} {$column <= 9} {incr column} {
    for {set row -1} {$row <= 5} {incr row} {
        if {$column == -1 || $column == 9 || $row == -1 || $row == 5} { lappend dummies [list $column $row] }
    }
}
lappend dummies {4 0} {4 2} {4 4}

# the dummies above the p feedback unit are turned, so that their m3 is reached on the side away from fb_p
proc dummy_side {column row} { return [expr {$column == 4 && $row >= 4 ? -1 : 1}] }
foreach unit $dummies { place {*}$unit [dummy_side {*}$unit] }

# dummies
# top plate and bottom plate joined on m4, then the ring joined to itself
foreach unit $dummies { local metal4 {*}$unit [dummy_side {*}$unit] -8.365 -7.635 8.74 7.635 }
for {set column -1} {$column < 9} {incr column} {
    foreach row {-1 5} { local metal4 $column $row 1 8.0 -3 [expr {$pitch_x - 8.0}] 3 }
}
foreach column {-1 9} {
    for {set row -1} {$row < 5} {incr row} {
        set gap [expr {[unit_y [expr {$row + 1}]] - [unit_y $row]}]
        local metal4 $column $row 1 -3 7.6 3 [expr {$gap - 7.6}]
    }
}

# centre dummies reach the ring on m2 under column 4
# via2 may not lie under the MIM, so each dummy is reached on its m3 beyond the cap
foreach row {-1 0 2 4 5} {
    set side [dummy_side 4 $row]
    local via2 4 $row $side 7.3 -0.35 8.0 0.35
}
rect metal2 7.15 [expr {[unit_y -1] - 0.5}] 8.15 [expr {[unit_y 2] + 0.5}]
rect metal2 -8.15 [expr {[unit_y 2] - 0.5}] 8.15 [expr {[unit_y 2] + 0.5}]
rect metal2 -8.15 [expr {[unit_y 2] - 0.5}] -7.15 [expr {[unit_y 5] + 0.5}]

# columns
# top plates joined at x = -0.73 and bottom strips at x = 8.5, both on m4 across the gaps between rows
foreach {side columns} [list 1 $p_columns -1 $n_columns] {
    foreach column $columns {
        for {set row 0} {$row < 4} {incr row} {
            set step [expr {$side > 0 ? $row : $row + 1}]
            set gap $pitch_y
            local metal4 $column $step $side -2.23 7.5 0.77 [expr {$gap - 7.5}]
            local metal4 $column $step $side 8.26 7.9 8.74 [expr {$gap - 7.9}]
        }
    }
}

# channels
# the virtual-ground bus runs next to the array and the bottom-plate bus outside it, both on m5,
# and each column of the side drops onto them with m4 stubs
set bus_near [expr {$half_h + 2.5}]
set bus_far [expr {$half_h + 6.5}]
set edge_x [expr {5 * $pitch_x + $half_w}]
foreach {side columns} [list 1 $p_columns -1 $n_columns] {
    set end_row [expr {$side > 0 ? 4 : 0}]
    foreach column $columns {
        local metal4 $column $end_row $side -2.23 7.5 0.77 [expr {$bus_near + 0.8}]
        local via4 $column $end_row $side -1.53 [expr {$bus_near - 0.8}] 0.07 [expr {$bus_near + 0.8}]
        local metal4 $column $end_row $side 7.3 7.8 8.9 [expr {$bus_far + 0.8}]
        local via4 $column $end_row $side 7.3 [expr {$bus_far - 0.8}] 8.9 [expr {$bus_far + 0.8}]
    }
    if {$side < 0} { set columns [lreverse $columns] }
    set first [expr {[unit_x [lindex $columns 0]] - 4 * $side}]
    set last [expr {[unit_x [lindex $columns end]] + 10 * $side}]
    set y [unit_y $end_row]
    rect metal5 $first [expr {$y + $side * ($bus_near - 1)}] [expr {$side * $edge_x}] [expr {$y + $side * ($bus_near + 1)}]
    rect metal5 [expr {-$side * $edge_x}] [expr {$y + $side * ($bus_far - 1)}] $last [expr {$y + $side * ($bus_far + 1)}]
}

# feedback units
# top plate up to the near bus on m5 over the dummy beyond it, from a via in the gap since via4 can't sit
# on the MIM contact of another cell, and bottom plate out under the array on m2
foreach {side row} {1 3 -1 1} {
    set bus_row [expr {$side > 0 ? 4 : 0}]
    set bus_y [expr {[unit_y $bus_row] + $side * $bus_near}]
    local metal4 4 $row $side -1.53 7.5 0.07 8.85
    local via4 4 $row $side -1.53 7.65 0.07 8.85
    rect metal5 [expr {$side * -1.73}] [expr {[unit_y $row] + $side * 7.5}] [expr {$side * 0.27}] $bus_y
    local via2 4 $row $side 7.3 -0.35 8.0 0.35
    rect metal2 [expr {$side * 7.15}] [expr {[unit_y $row] - $side * 0.5}] \
        [expr {$side * 8.15}] [expr {[unit_y [expr {$side > 0 ? 5 : -1}]] + $side * $half_h}]
}

# ports
proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
set north [unit_y 4]
set south [unit_y 0]
set top_edge [expr {[unit_y 5] + $half_h}]
port_label cin_p metal5 [expr {-$edge_x}] [expr {$north + $bus_far - 1}] [expr {2 - $edge_x}] [expr {$north + $bus_far + 1}] 1
port_label cin_n metal5 [expr {$edge_x - 2}] [expr {$south - $bus_far - 1}] $edge_x [expr {$south - $bus_far + 1}] 2
port_label fb_p metal2 7.15 [expr {$top_edge - 1}] 8.15 $top_edge 3
port_label fb_n metal2 -8.15 [expr {-$top_edge}] -7.15 [expr {1 - $top_edge}] 4
port_label vg_p metal5 [expr {$edge_x - 2}] [expr {$north + $bus_near - 1}] $edge_x [expr {$north + $bus_near + 1}] 5
port_label vg_n metal5 [expr {-$edge_x}] [expr {$south - $bus_near - 1}] [expr {2 - $edge_x}] [expr {$south - $bus_near + 1}] 6
port_label vss metal4 [expr {[unit_x -1] - 2}] [expr {[unit_y -1] - 2}] [expr {[unit_x -1] + 2}] [expr {[unit_y -1] + 2}] 7

save cap_array
gds write cap_array.gds
quit -noprompt
