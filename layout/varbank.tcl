# Varactor-and-bank cell of one tank, drawn from the kit's device generators.

# DEVICE SIZES
set var_width 2            ;# varactor finger, um
set var_length 0.18
set var_columns 10         ;# a half device is var_columns x var_rows fingers
set var_rows 2             ;# two halves make the 40 fingers of one varactor
set block_side 16.5       ;# blocking MIM, pair A
set block_b_side 17.5     ;# pair B, larger for the n-well junctions on its floating nodes
set unit_side 6.1          ;# bank unit MIM, 75 fF, a band step small enough to hold a band over temperature at ss
set fixed_side 23.7        ;# fixed tank MIM, sized with the cell's own wiring counted
set bias_length 9.79       ;# 0.35 um res_high_po, 10 k
set pull_length 20.56      ;# 0.35 um res_high_po, 20 k
set divider_end_length 5.3 ;# 1.41 um res_high_po
set divider_middle_length 3.35
set switch_width 2         ;# switch finger, um
set switch_fingers {8 16 32}
set driver_p_width 2
set driver_n_width 1
set gate_length 0.15

# HELPERS
proc um {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]]um [um [expr {min($y1, $y2)}]]um \
        [um [expr {max($x1, $x2)}]]um [um [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Each via is drawn by the kit's own procedure on a box of its minimum size.
proc via {kind x y {width 0} {height 0}} {
    array set minimum {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    if {$width == 0} { set width $minimum($kind) }
    if {$height == 0} { set height $minimum($kind) }
    box [um [expr {$x - $width / 2.0}]]um [um [expr {$y - $height / 2.0}]]um \
        [um [expr {$x + $width / 2.0}]]um [um [expr {$y + $height / 2.0}]]um
    sky130::${kind}_draw
}

proc stack12 {x y} { via via1 $x $y; via via2 $x $y }

# A device from the kit's generator, with its origin at (x, y). A mirrored device is flipped
# about its own origin so that the two tank sides are exact mirror images. gencell drops the
# instance at an offset that depends on the cell, so each instance is moved to its place from
# the extent of its cell.
set device_count 0
proc device {generator x y mirror args} {
    global device_count extent
    incr device_count
    set name "d$device_count"
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set cell [instance list celldef $name]
    if {![info exists extent($cell)]} {
        load $cell
        select top cell
        set extent($cell) [box values]
        load varbank
    }
    lassign $extent($cell) x1 y1 x2 y2
    select cell $name
    if {$mirror} { sideways; set target_x [expr {round($x * 200) - $x2}] } else { set target_x [expr {round($x * 200) + $x1}] }
    set target_y [expr {round($y * 200) + $y1}]
    lassign [box values] now_x now_y
    set dx [expr {$target_x - $now_x}]
    set dy [expr {$target_y - $now_y}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    return $name
}

# Pin label on metal in the top cell, made a port in the order given.
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    incr port_index
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    port make $port_index
}

# Substrate tie around a device: p+ tap and li on every side
proc substrate_ring {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.17}] $x1 [expr {$y2 - 0.17}] $x2 $y2 \
                                $x1 $y1 [expr {$x1 + 0.17}] $y2 [expr {$x2 - 0.17}] $y1 $x2 $y2] {
        box [um $a1]um [um $b1]um [um $a2]um [um $b2]um
        sky130::subconn_draw
    }
}

# HALF VARACTOR
# The generator draws every finger as its own well island. Gates are joined by M2 stripes
# over the gate contacts, wells by M2 stripes over the well contacts, and each set ends on
# its own spine, the gate spine on side gate_side (-1 left, +1 right).
set var_pitch_x 2.78
set var_pitch_y 4.18
set spine_offset 13.2

proc half_varactor {x y gate_side} {
    global var_width var_length var_columns var_rows var_pitch_x var_pitch_y spine_offset
    device sky130_fd_pr__cap_var_lvt $x $y 0 w $var_width l $var_length nf $var_columns m $var_rows guard 0

    # The generator's well islands end 0.015 um past the gate contact poly, and Magic wants
    # 0.15 um (varac.5). Each column of islands gets one taller well, which keeps the well
    # area, and so the well's junction capacitance, near the generator's own.
    set first [expr {$x - ($var_columns - 1) / 2.0 * $var_pitch_x}]
    set well_y [expr {($var_rows - 1) / 2.0 * $var_pitch_y + 1.6}]
    for {set column 0} {$column < $var_columns} {incr column} {
        set finger [expr {$first + $column * $var_pitch_x}]
        rect nwell [expr {$finger - 0.755}] [expr {$y - $well_y}] [expr {$finger + 0.755}] [expr {$y + $well_y}]
    }
    set well_x [expr {($var_columns - 1) / 2.0 * $var_pitch_x + 0.755}]
    substrate_ring [expr {$x - $well_x - 0.5}] [expr {$y - $well_y - 0.5}] [expr {$x + $well_x + 0.5}] [expr {$y + $well_y + 0.5}]

    set last [expr {$x + ($var_columns - 1) / 2.0 * $var_pitch_x}]
    set gate_spine [expr {$x + $gate_side * $spine_offset}]
    set well_spine [expr {$x - $gate_side * $spine_offset}]
    set gate_rows {}
    set well_rows {}
    for {set row 0} {$row < $var_rows} {incr row} {
        set center [expr {$y + ($row - ($var_rows - 1) / 2.0) * $var_pitch_y}]
        lappend well_rows $center
        lappend gate_rows [expr {$center - 1.275}] [expr {$center + 1.275}]
        for {set column 0} {$column < $var_columns} {incr column} {
            set finger [expr {$first + $column * $var_pitch_x}]
            via via1 $finger $center 0.26 1.0
            via via1 $finger [expr {$center - 1.275}]
            via via1 $finger [expr {$center + 1.275}]
        }
    }

    foreach stripe $gate_rows {
        if {$gate_side < 0} { hwire metal2 $stripe $gate_spine [expr {$last + 0.05}] 0.36 } \
        else { hwire metal2 $stripe [expr {$first - 0.05}] $gate_spine 0.36 }
    }
    foreach stripe $well_rows {
        if {$gate_side < 0} { hwire metal2 $stripe [expr {$first - 0.05}] $well_spine 0.5 } \
        else { hwire metal2 $stripe $well_spine [expr {$last + 0.05}] 0.5 }
    }
    vwire metal2 $gate_spine [lindex $gate_rows 0] [lindex $gate_rows end]
    vwire metal2 $well_spine [lindex $well_rows 0] [lindex $well_rows end]
    return [list $gate_spine $well_spine]
}

# SWITCH
# Even drain-source strips are the left plate node, odd strips the right one. Gate contacts
# alternate between the top and bottom rows, and M1 bars join each row.
proc bank_switch {y fingers gate_x plate_x} {
    global switch_width gate_length
    device sky130_fd_pr__nfet_01v8 0 $y 0 w $switch_width l $gate_length nf $fingers
    set pitch 0.48
    set left_strip [expr {-$fingers / 2.0 * $pitch}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$left_strip + $strip * $pitch}]
        if {$strip % 2 == 0} { via via1 $strip_x [expr {$y + 0.5}] } else { via via1 $strip_x [expr {$y - 0.5}] }
    }
    hwire metal2 [expr {$y + 0.5}] [expr {-$plate_x}] [expr {-$left_strip}] 0.36
    hwire metal2 [expr {$y - 0.5}] [expr {$left_strip + $pitch}] $plate_x 0.36

    set first_gate [expr {$left_strip + $pitch / 2.0}]
    set last_gate [expr {-$first_gate}]
    foreach bar {1.275 -1.275} {
        set bar_y [expr {$y + $bar}]
        if {$gate_x < 0} { hwire metal1 $bar_y $gate_x $last_gate 0.23 } else { hwire metal1 $bar_y $first_gate $gate_x 0.23 }
    }
    vwire metal1 $gate_x [expr {$y - 1.275}] [expr {$y + 1.275}] 0.3
    stack12 $gate_x [expr {$y + 1.275}]
}

# INVERTER
# The source of each device is tied to its own guard ring. The nfet source also runs to the
# vss line on metal, because LVS refuses a source that reaches its net through the substrate.
proc driver {x input_y output_y band_x switch_x vdd_y} {
    global driver_p_width driver_n_width gate_length
    set vss_x 8.0
    set vss_y -28.3
    set p_y -20.0
    set n_y -26.0
    device sky130_fd_pr__pfet_01v8 $x $p_y 0 w $driver_p_width l $gate_length nf 1
    device sky130_fd_pr__nfet_01v8 $x $n_y 0 w $driver_n_width l $gate_length nf 1

    foreach {device_y ring_x} [list $p_y [expr {$x - 0.79}] $n_y [expr {$x - 0.79}]] {
        via mcon $ring_x $device_y
        hwire metal1 $device_y [expr {$x - 0.70}] [expr {$x - 0.30}] 0.4
    }
    rect metal1 [expr {$x - 0.2}] [expr {$p_y + 1.205}] [expr {$x + 0.2}] [expr {$p_y + 1.435}]
    via mcon $x [expr {$p_y + 1.83}]
    vwire metal1 $x [expr {$p_y + 1.83}] $vdd_y 0.3
    via via1 $x $vdd_y

    rect metal1 [expr {$x - 0.145}] [expr {$n_y + 0.66}] [expr {$x + 0.145}] [expr {$p_y - 1.205}]
    rect metal1 [expr {$x - 0.145}] [expr {$n_y - 0.89}] [expr {$x + 0.145}] [expr {$input_y - 0.13}]
    via via1 $x $input_y
    hwire metal2 $input_y $x $band_x
    via via2 $band_x $input_y

    via via1 [expr {$x - 0.22}] [expr {$n_y - 0.3}]
    vwire metal2 [expr {$x - 0.22}] [expr {$n_y - 0.3}] $vss_y 0.26
    hwire metal2 $vss_y [expr {$x - 0.22}] $vss_x

    via via1 [expr {$x + 0.22}] $p_y
    via via1 [expr {$x + 0.22}] [expr {$n_y + 0.3}]
    vwire metal2 [expr {$x + 0.22}] [expr {$n_y + 0.3}] $output_y 0.26
    hwire metal2 $output_y [expr {$x + 0.22}] $switch_x
    via via2 $switch_x $output_y
}

# RESISTOR
# Returns the centres of the two end contacts, top first.
proc resistor {generator x y length} {
    device $generator $x $y 0 l $length
    set end [expr {$length / 2.0 + 1.0}]
    return [list [expr {$y + $end}] [expr {$y - $end}]]
}

# FLOORPLAN
# The tank ports are at the top edge (y = 0), facing the coil. tp is on the left half and
# tn on the right, every device of the right half being the mirror image of its left twin.
# From the top down: fixed capacitors, blocking capacitors of pairs A and B, the bank units,
# the varactor halves, and at the bottom the bias resistors, the divider and the buses.
set cell_bottom -192.0

set fixed_y -18.1
set row_a_y -41.9
set row_b_y -61.3
set outer_x 42.5
set inner_x 22.0
set bank_top_y -75.3       ;# the bit 0 and bit 1 switch vias land on these plates
set bank_bottom_y -84.65
set bank_columns {16.555 26.865 37.175 47.485}
set varactor_x 25.8
set varactor_top_y -96.1
set varactor_pitch 9.0
set varactor_order {a1 a2 a2 a1 b1 b2 b2 b1}
set bias_y -172.0
set bus_y(vb1) -183.0
set bus_y(vb1b) -184.0
set bus_y(vb2b) -185.0
set bus_y(vb2) -186.0
set vss_y -189.0

# Track x on the left half: the node of each sub-pair runs from its bias resistor to its
# blocking capacitor. vctp and vctn run up the middle as a pair.
set track_x(wb2) 41.0
set track_x(wb1) 43.0
set track_x(ga2) 45.0
set track_x(ga1) 47.0
set vctp_x -1.0
set vctn_x 1.0
set band_x(0) -10.0
set band_x(1) 10.0
set band_x(2) -11.0
set vdd_x 11.0
set switch_x(0) -8.0
set switch_x(1) 9.0
set switch_x(2) -9.0
set rail_x 54.0

cellname rename (UNNAMED) varbank
load varbank
units internal

# TANK SIDES
foreach side {-1 1} tank {tp tn} {
    set mirror [expr {$side > 0}]

    # Capacitors, top plates to the tank
    set caps {}
    lappend caps [list $fixed_side [expr {$side * 32.0}] $fixed_y fixed]
    lappend caps [list $block_side [expr {$side * $outer_x}] $row_a_y ga1]
    lappend caps [list $block_side [expr {$side * $inner_x}] $row_a_y ga2]
    lappend caps [list $block_b_side [expr {$side * $outer_x}] $row_b_y wb1]
    lappend caps [list $block_b_side [expr {$side * $inner_x}] $row_b_y wb2]
    foreach column {0 1 2} bit {0 1 1} {
        lappend caps [list $unit_side [expr {$side * [lindex $bank_columns $column]}] $bank_top_y x$bit]
    }
    foreach column {0 1 2 3} {
        lappend caps [list $unit_side [expr {$side * [lindex $bank_columns $column]}] $bank_bottom_y x2]
    }
    foreach cap $caps {
        lassign $cap cap_side cap_x cap_y cap_node
        device sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y $mirror w $cap_side l $cap_side
        set top_x [expr {$cap_x + $side * 0.73}]
        set count [expr {max(1, int(($cap_side - 2.0) / 4.0))}]
        for {set i 0} {$i < $count} {incr i} {
            for {set j 0} {$j < $count} {incr j} {
                via via4 [expr {$top_x + ($i - ($count - 1) / 2.0) * 3.0}] [expr {$cap_y + ($j - ($count - 1) / 2.0) * 3.0}]
            }
        }
    }

    # Tank plate on metal 5
    rect metal5 [expr {$side * 15.0}] -87.5 [expr {$side * 50.0}] 0.0

    # Bank bottom plates joined on metal 3
    foreach {from to row_y} [list 1 2 $bank_top_y 0 1 $bank_bottom_y 1 2 $bank_bottom_y 2 3 $bank_bottom_y] {
        rect metal3 [expr {$side * ([lindex $bank_columns $from] + $unit_side / 2.0)}] [expr {$row_y - 1.0}] \
            [expr {$side * ([lindex $bank_columns $to] - $unit_side / 2.0)}] [expr {$row_y + 1.0}]
    }

    # Fixed capacitor bottom plate to the vss rail
    rect metal3 [expr {$side * 40.0}] [expr {$fixed_y - 1.0}] [expr {$side * ($rail_x + 0.3)}] [expr {$fixed_y + 1.0}]
    vwire metal3 [expr {$side * $rail_x}] $fixed_y $vss_y 0.6
    via via2 [expr {$side * $rail_x}] $vss_y 0.28 0.5

    # Varactor halves, gate spine toward the node tracks for pair A and toward the middle for pair B
    set row 0
    foreach group $varactor_order {
        set y [expr {$varactor_top_y - $row * $varactor_pitch}]
        set pair [string index $group 0]
        if {$pair eq "a"} { set gate_side $side } else { set gate_side [expr {-$side}] }
        lassign [half_varactor [expr {$side * $varactor_x}] $y $gate_side] gate_spine well_spine
        if {$pair eq "a"} { set node_spine $gate_spine; set control_spine $well_spine; set control_x $vctp_x; set node ga[string index $group 1] } \
        else { set node_spine $well_spine; set control_spine $gate_spine; set control_x $vctn_x; set node wb[string index $group 1] }
        hwire metal2 $y $node_spine [expr {$side * $track_x($node)}]
        via via2 [expr {$side * $track_x($node)}] $y
        hwire metal2 $y $control_spine $control_x
        via via2 $control_x $y

        # Tie ring to the vss rail
        set ring_x [expr {$side * ($varactor_x + ($var_columns - 1) / 2.0 * $var_pitch_x + 1.17)}]
        via mcon $ring_x $y
        hwire metal1 $y $ring_x [expr {$side * $rail_x}] 0.3
        stack12 [expr {$side * $rail_x}] $y
        incr row
    }

    # Node tracks: metal 3 beside the varactors, metal 2 under the capacitors
    set handover_y -90.0
    foreach node {ga1 ga2 wb1 wb2} cap_row [list [expr {$row_a_y + 4.0}] [expr {$row_a_y - 4.0}] [expr {$row_b_y + 4.0}] [expr {$row_b_y - 4.0}]] \
            cap_x [list $outer_x $inner_x $outer_x $inner_x] cap_side [list $block_side $block_side $block_b_side $block_b_side] {
        set plate_x [expr {$side * ($cap_x - $cap_side / 2.0 + 0.25)}]
        set x [expr {$side * $track_x($node)}]
        set top_y [lindex [resistor sky130_fd_pr__res_high_po_0p35 $x $bias_y $bias_length] 0]
        stack12 $x $top_y
        vwire metal3 $x $top_y $handover_y
        via via2 $x $handover_y
        vwire metal2 $x $handover_y $cap_row
        hwire metal2 $cap_row $x $plate_x
        via via2 $plate_x $cap_row
    }

    # Bias resistor bottoms to their buses
    foreach node {ga1 ga2 wb1 wb2} bus {vb1 vb1b vb2 vb2b} {
        set x [expr {$side * $track_x($node)}]
        set bottom_y [expr {$bias_y - $bias_length / 2.0 - 1.0}]
        vwire metal1 $x $bottom_y $bus_y($bus) 0.3
        via via1 $x $bus_y($bus)
    }

    # Switch plates to the bank
    foreach bit {0 1 2} switch_y {-72.9 -77.7 -84.65} plate_x {13.18 23.49 13.18} {
        if {$side < 0} { via via2 [expr {-$plate_x}] [expr {$switch_y + 0.5}] } else { via via2 $plate_x [expr {$switch_y - 0.5}] }
    }
}

# BAND SWITCHES AND DRIVERS
foreach bit {0 1 2} switch_y {-72.9 -77.7 -84.65} plate_x {13.18 23.49 13.18} output_y {-16.5 -16.5 -17.2} {
    bank_switch $switch_y [lindex $switch_fingers $bit] $switch_x($bit) $plate_x
    vwire metal3 $switch_x($bit) [expr {$switch_y + 1.275}] $output_y
}
driver -1.5 -29.0 -16.5 $band_x(0) $switch_x(0) -15.0
driver 3.0 -29.7 -16.5 $band_x(1) $switch_x(1) -15.0
driver -5.0 -30.4 -17.2 $band_x(2) $switch_x(2) -15.0
hwire metal2 -15.0 -5.0 $vdd_x
via via2 $vdd_x -15.0
vwire metal3 8.0 -28.3 $vss_y
via via2 8.0 -28.3
via via2 8.0 $vss_y

# Pull resistors: bottom ends to the switch plates, top ends to the band bit
foreach bit {0 1 2} x {1.25 3.75 6.25} p_y {-72.4 -77.2 -84.15} n_y {-73.4 -78.2 -85.15} bar_y {-42.0 -42.7 -43.4} {
    foreach side {-1 1} plate_y [list $p_y $n_y] {
        lassign [resistor sky130_fd_pr__res_high_po_0p35 [expr {$side * $x}] -54.0 $pull_length] top_y bottom_y
        stack12 [expr {$side * $x}] $bottom_y
        vwire metal3 [expr {$side * $x}] $bottom_y $plate_y
        via via2 [expr {$side * $x}] $plate_y
        via via1 [expr {$side * $x}] $bar_y
    }
    hwire metal2 $bar_y [expr {-$x}] $x 0.36
    hwire metal2 $bar_y [expr {$band_x($bit) > 0 ? $x : -$x}] $band_x($bit) 0.36
    via via2 $band_x($bit) $bar_y
}

# DIVIDER
# vb1 - RD1 - vb1b - RD2 - vm - RD3 - vb2b - RD4 - vb2
foreach x {-6.0 -3.0 3.0 6.0} length [list $divider_end_length $divider_middle_length $divider_middle_length $divider_end_length] \
        top_bus {vb1 vb1b vb2b vb2} bottom_bus {vb1b vm vm vb2b} {
    lassign [resistor sky130_fd_pr__res_high_po_1p41 $x $bias_y $length] top_y bottom_y
    stack12 $x $top_y
    vwire metal3 $x $top_y $bus_y($top_bus)
    via via2 $x $bus_y($top_bus)
    if {$bottom_bus eq "vm"} {
        via via1 $x $bottom_y
    } else {
        vwire metal1 $x $bottom_y $bus_y($bottom_bus) 0.3
        via via1 $x $bus_y($bottom_bus)
    }
}
hwire metal2 [expr {$bias_y - $divider_middle_length / 2.0 - 1.0}] -3.0 3.0

# BUSES AND LINES
foreach bus {vb1 vb1b vb2b vb2} { hwire metal2 $bus_y($bus) [expr {-$track_x(ga1)}] $track_x(ga1) }
hwire metal2 $vss_y [expr {-$rail_x}] $rail_x 0.6
box [um [expr {-$rail_x + 1.0}]]um [um [expr {$vss_y - 0.085}]]um [um [expr {$rail_x - 1.0}]]um [um [expr {$vss_y + 0.085}]]um
sky130::subconn_draw
via mcon 0 $vss_y [expr {2 * $rail_x - 2.4}] 0.17
via via1 0 $vss_y [expr {2 * $rail_x - 2.6}] 0.26

foreach x [list $vctp_x $vctn_x] { vwire metal3 $x $cell_bottom $varactor_top_y }
foreach bit {0 1 2} input_y {-29.0 -29.7 -30.4} { vwire metal3 $band_x($bit) $cell_bottom $input_y }
vwire metal3 $vdd_x $cell_bottom -15.0

# PORTS
pin vdd metal3 [expr {$vdd_x - 0.2}] $cell_bottom [expr {$vdd_x + 0.2}] [expr {$cell_bottom + 0.4}]
pin vss metal2 -2.0 [expr {$vss_y - 0.3}] 2.0 [expr {$vss_y + 0.3}]
pin tp metal5 -50.0 -2.0 -15.0 0.0
pin tn metal5 15.0 -2.0 50.0 0.0
pin vctp metal3 [expr {$vctp_x - 0.2}] $cell_bottom [expr {$vctp_x + 0.2}] [expr {$cell_bottom + 0.4}]
pin vctn metal3 [expr {$vctn_x - 0.2}] $cell_bottom [expr {$vctn_x + 0.2}] [expr {$cell_bottom + 0.4}]
pin vb1 metal2 -47.2 [expr {$bus_y(vb1) - 0.2}] -46.8 [expr {$bus_y(vb1) + 0.2}]
pin vb2 metal2 -47.2 [expr {$bus_y(vb2) - 0.2}] -46.8 [expr {$bus_y(vb2) + 0.2}]
foreach bit {0 1 2} {
    pin band$bit metal3 [expr {$band_x($bit) - 0.2}] $cell_bottom [expr {$band_x($bit) + 0.2}] [expr {$cell_bottom + 0.4}]
}

# WRITE
select top cell
writeall force
gds write varbank.gds
quit -noprompt
