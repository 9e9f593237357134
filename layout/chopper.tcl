# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/chopper.tcl

# load would read back an older run's cells, so they go first
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain chopper*.mag]

# devices, one finger each with its own guard ring
# the transmission gates are split into fingers of 6 um and each inverter into two halves, which LVS merges
set devices {
    n   sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 1 topc 0 botc 1}
    p   sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 nf 1 topc 1 botc 0}
    ni  sky130_fd_pr__nfet_01v8     {w 0.75 l 0.15 nf 1 topc 0 botc 1}
    pi  sky130_fd_pr__pfet_01v8     {w 1.5 l 0.15 nf 1 topc 1 botc 0}
}
foreach {kind device parameters} $devices {
    foreach {variant extra} {"" {} _left {viagl 100} _right {viagr 100}} {
        load chopper_$kind$variant
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters $extra]
        save chopper_$kind$variant
    }
}

# ring half widths and heights, strip centres, and the ends of the strips and gate pads
array set half_width {n 0.875 p 0.975 ni 0.875 pi 0.875}
array set half_height {n 3.715 p 3.74 ni 1.09 pi 1.49}
array set strip_x {n 0.22 p 0.32 ni 0.22 pi 0.22}
array set strip_end {n 3.155 p -3.18 ni 0.53 pi -0.93}
array set gate_end {n -3.235 p 3.255 ni -0.61 pi 1.005}
set ring_gap 0.3

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# rows
# nmos below with gates down and strips up, pmos above with gates up and strips down; each row is
# mirrored about x = 0, so the b and yb halves are the images of the a and ya halves. Half of each
# inverter sits at either end, so the phase wiring couples alike into both halves.
set n_row {
    ni vss ph1b ph1 left
    ni vss ph2b ph2 left
    n vss vss vss dummy_left
    n a ya ph1 {} n a ya ph1 {}
    n a yb ph2 {} n a yb ph2 {}
    n ya b ph2 {} n ya b ph2 {}
    n yb b ph1 {} n yb b ph1 {}
    n vss vss vss dummy_right
    ni ph2b vss ph2 right
    ni ph1b vss ph1 right
}
set p_row {
    pi vdd ph1b ph1 left
    pi vdd ph2b ph2 left
    p vdd vdd vdd dummy_left
    p a ya ph1b {} p a ya ph1b {} p a ya ph1b {} p a ya ph1b {}
    p a yb ph2b {} p a yb ph2b {} p a yb ph2b {} p a yb ph2b {}
    p ya b ph2b {} p ya b ph2b {} p ya b ph2b {} p ya b ph2b {}
    p yb b ph1b {} p yb b ph1b {} p yb b ph1b {} p yb b ph1b {}
    p vdd vdd vdd dummy_right
    pi ph2b vdd ph2 right
    pi ph1b vdd ph1 right
}

# channel buses: the nmos strips land on the lower set, the pmos strips on the upper one,
# so strips of the two rows never meet. a and b share a track, each in its own half, and the
# inverter outputs stay at the ends, so that every phase line sees a and b alike.
set n_bus {ya 4.3 yb 5.1 a 5.9 b 5.9}
set p_bus {a 8.8 b 8.8 ya 9.6 yb 10.4}
set inverter_bus {ph1b 7.35 ph2b 8.05}
set n_center 0.0
set p_center 15.5
set n_gate_bus {ph1 -4.3 ph2 -5.0}
set p_gate_bus [list ph1b [expr {$p_center + 4.3}] ph2b [expr {$p_center + 5.0}]]
set inverter_gate_bus [list ph1 [expr {$p_center + 5.7}] ph2 [expr {$p_center + 6.4}]]

load chopper

# placement
proc place_row {row center ring_edge_side} {
    set total 0
    foreach {kind left right gate role} $row {
        set total [expr {$total + 2 * $::half_width($kind) + $::ring_gap}]
    }
    set x [expr {-($total - $::ring_gap) / 2}]
    set placed {}
    set count 0
    foreach {kind left right gate role} $row {
        set x [expr {$x + $::half_width($kind)}]
        # rings share one edge height, the top of the nmos row and the bottom of the pmos row
        set y [expr {$center + $ring_edge_side * ($::half_height([string index $kind 0]) - $::half_height($kind))}]
        switch -glob -- $role {
            *left { set variant _left }
            *right { set variant _right }
            default { set variant "" }
        }
        incr ::instance
        getcell chopper_$kind$variant child 0 0 parent [um $x] [um $y]
        identify m$::instance
        select clear
        lappend placed [list $kind $left $right $gate $role $x $y]
        set x [expr {$x + $::half_width($kind) + $::ring_gap}]
    }
    return $placed
}
set instance 0
set n_devices [place_row $n_row $n_center 1]
set p_devices [place_row $p_row $p_center -1]

# guard rings joined on li along their shared edge
proc join_rings {devices edge_y} {
    for {set i 0} {$i < [llength $devices] - 1} {incr i} {
        lassign [lindex $devices $i] kind - - - - x
        lassign [lindex $devices [expr {$i + 1}]] next - - - - next_x
        rect locali [expr {$x + $::half_width($kind) - 0.17}] [expr {$edge_y - 0.17}] \
            [expr {$next_x - $::half_width($next) + 0.17}] $edge_y
    }
}
join_rings $n_devices [expr {$n_center + 3.715}]
join_rings $p_devices [expr {$p_center - 3.74 + 0.17}]
rect nwell [expr {[lindex $p_devices 0 5] - 1.2}] [expr {$p_center - 3.92}] \
    [expr {[lindex $p_devices end 5] + 1.2}] [expr {$p_center + 3.92}]

# strips and gates
proc via1_pad {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc strip {x y_from y_to} {
    rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_to
    via1_pad $x $y_to
}
set bus_span [dict create]
proc extend {net y x} {
    set key "$net $y"
    if {$net in {ph1b ph2b} && $y < $::p_center} { lappend key [expr {$x < 0 ? "left" : "right"}] }
    if {[dict exists $::bus_span $key]} {
        lassign [dict get $::bus_span $key] low high
        dict set ::bus_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::bus_span $key [list $x $x]
    }
}

foreach {devices buses gate_buses side} [list $n_devices $n_bus $n_gate_bus 1 $p_devices $p_bus $p_gate_bus -1] {
    foreach device $devices {
        lassign $device kind left right gate role x y
        set sx $::strip_x($kind)
        if {[string match dummy* $role]} {
            # dummies: strips, gate and ring all on the rail
            set outer [expr {$role eq "dummy_left" ? -$half_width($kind) : $half_width($kind)}]
            set inner [expr {$role eq "dummy_left" ? $sx + 0.115 : -$sx - 0.115}]
            rect metal1 [expr {$x + $outer}] [expr {$y + $strip_end($kind)}] [expr {$x + $inner}] [expr {$y + $gate_end($kind)}]
            continue
        }
        foreach net [list $left $right] offset [list -$sx $sx] {
            if {$net in {vss vdd}} {
                # inverter source to its own ring
                set ring [expr {$offset < 0 ? -$half_width($kind) : $half_width($kind)}]
                rect metal1 [expr {$x + $ring}] [expr {$y - 0.15}] [expr {$x + $offset}] [expr {$y + 0.15}]
                continue
            }
            set bus_y [dict get [expr {[dict exists $buses $net] ? $buses : $inverter_bus}] $net]
            strip [expr {$x + $offset}] [expr {$y + $strip_end($kind)}] $bus_y
            extend $net $bus_y [expr {$x + $offset}]
        }
        if {[dict exists $gate_buses $gate]} {
            set gate_y [dict get $gate_buses $gate]
        } else {
            set gate_y [dict get $inverter_gate_bus $gate]
        }
        strip $x [expr {$y + $gate_end($kind)}] $gate_y
        extend $gate $gate_y $x
    }
}

# spines on m3 at each end carry ph1 and ph2 up to the inverter pmos gates, and the inverter
# outputs up to the pmos gate buses
proc via2_pad {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc spine {net x y_from y_to} {
    rect metal3 [expr {$x - 0.25}] $y_from [expr {$x + 0.25}] $y_to
    via2_pad $x $y_from
    via2_pad $x $y_to
    extend $net $y_from $x
    extend $net $y_to $x
}
set left_x [expr {[lindex $p_devices 0 5] - 1.5}]
foreach side {-1 1} {
    foreach net {ph1 ph2} step {0 1} {
        spine $net [expr {$side * ($left_x - $step)}] [dict get $n_gate_bus $net] [dict get $inverter_gate_bus $net]
    }
    foreach net {ph1b ph2b} step {2 3} {
        spine $net [expr {$side * ($left_x - $step)}] [dict get $inverter_bus $net] [dict get $p_gate_bus $net]
    }
}

# the two bus sets of each of a, b, ya and yb joined on m3 beyond the pmos row
set join_x [expr {[lindex $p_devices 2 5] - 1.3}]
foreach {net x} [list a $join_x ya [expr {$join_x - 0.9}] b [expr {-$join_x}] yb [expr {0.9 - $join_x}]] {
    spine $net $x [dict get $n_bus $net] [dict get $p_bus $net]
}

# buses
dict for {key span} $bus_span {
    lassign $key net y
    lassign $span low high
    rect metal2 [expr {$low - 0.25}] [expr {$y - 0.25}] [expr {$high + 0.25}] [expr {$y + 0.25}]
}

# ports
proc port_label {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}
set index 0
foreach net {a b ya yb} {
    set y [dict get $n_bus $net]
    lassign [dict get $bus_span "$net $y"] low high
    port_label $net metal2 [expr {$net in {a ya} ? $low : $high}] $y [incr index]
}
foreach net {ph1 ph2} {
    set y [dict get $n_gate_bus $net]
    lassign [dict get $bus_span "$net $y"] low high
    port_label $net metal2 [expr {$net eq "ph1" ? $low : $high}] $y [incr index]
}
port_label vdd metal1 [lindex $p_devices 2 5] [lindex $p_devices 2 6] [incr index]
port_label vss metal1 [lindex $n_devices 2 5] [lindex $n_devices 2 6] [incr index]

save chopper
gds write chopper.gds
quit -noprompt
