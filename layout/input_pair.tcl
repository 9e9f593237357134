proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc pin {name x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal2
    port make $index
}

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/input_pair.tcl

# load would read back an older run's cells, so they go first
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain input_pair*.mag]

# one finger, w 50 l 1, gate contact on top
load input_pair_finger -silent
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    {w 50 l 1 nf 1 guard 0 topc 1 botc 0}]
save input_pair_finger

# common centroid, dummies at both ends
set order {dummy p n n p p n n p dummy}
set pitch 1.9
set last [expr {([llength $order] - 1) * $pitch}]

load input_pair -silent
set index 0
foreach side $order {
    set x [expr {$index * $pitch}]
    box ${x}um 0um ${x}um 0um
    getcell input_pair_finger child 0 0
    identify finger$index
    incr index
}

# one n-well for the pair and its taps, tied to cs
rect nwell -2.2 -25.5 [expr {$last + 2.2}] 25.35
foreach x [list -1.79 [expr {$last + 1.79}]] {
    rect nsubdiff [expr {$x - 0.21}] -24.0 [expr {$x + 0.21}] 24.0
    rect nsubdiffcont [expr {$x - 0.13}] -23.8 [expr {$x + 0.13}] 23.8
    rect locali [expr {$x - 0.17}] -23.9 [expr {$x + 0.17}] 23.9
    rect mcon [expr {$x - 0.13}] -23.8 [expr {$x + 0.13}] 23.8
    rect metal1 [expr {$x - 0.21}] -26.3 [expr {$x + 0.21}] 23.9
    via $x -26.1
}

# buses: gates above, common source and drains below
set bus(g_p) 26.2
set bus(g_n) 27.1
set bus(cs) -26.1
set bus(d_p) -27.0
set bus(d_n) -27.9
foreach net {g_p g_n cs d_p d_n} {
    rect metal2 -2.0 [expr {$bus($net) - 0.3}] [expr {$last + 2.0}] [expr {$bus($net) + 0.3}]
}

set index 0
foreach side $order {
    set x [expr {$index * $pitch}]
    set source [expr {$x - 0.645}]
    set drain [expr {$x + 0.645}]
    rect metal1 [expr {$source - 0.115}] [expr {$bus(cs) - 0.2}] [expr {$source + 0.115}] -25.0
    via $source $bus(cs)
    if {$side eq "dummy"} {
        # held off: gate, drain and source on cs
        rect metal1 [expr {$x - 0.76}] 24.8 [expr {$x - 0.48}] 25.255
        rect metal1 [expr {$drain - 0.115}] [expr {$bus(cs) - 0.2}] [expr {$drain + 0.115}] -25.0
        via $drain $bus(cs)
    } else {
        rect metal1 [expr {$drain - 0.115}] [expr {$bus(d_$side) - 0.2}] [expr {$drain + 0.115}] -25.0
        via $drain $bus(d_$side)
        rect metal1 [expr {$x - 0.15}] 25.0 [expr {$x + 0.15}] [expr {$bus(g_$side) + 0.2}]
        via $x $bus(g_$side)
    }
    incr index
}

# ports in the order of the subcircuit
set end [expr {$last + 2.0}]
set port 1
foreach net {g_p g_n d_p d_n cs} {
    pin $net [expr {$end - 0.6}] [expr {$bus($net) - 0.3}] $end [expr {$bus($net) + 0.3}] $port
    incr port
}

save input_pair
gds write input_pair.gds
quit -noprompt
