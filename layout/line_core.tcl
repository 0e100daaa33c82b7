# unit sizes, equal to the schematic's
set cap_side 2.2
set switch_width 20
set switch_fingers 2
set switch_length 0.13
set res_width 0.5
set gate_res_length 5.6
set bias_res_length 7.0

# contacts on the middle 60% of each switch finger, so the drain columns face the source
# columns over a shorter run (2.9 fF on each drain against 3.9 fF with full contacts), for a
# few percent more on-resistance that the capacitance-only extraction does not show
set contact_cover 60

# driver widths of each bit: first pmos, first nmos, second pmos, second nmos
set drivers {
    b3 {2.0 1.0 8.0 4.0}
    b2 {1.0 0.5 4.0 2.0}
    b1 {1.0 0.5 2.0 1.0}
    b0 {1.0 0.5 1.0 0.5}
}

# floorplan: each bank's gate lines in unit order, between two dummies; the banks sit at
# the 60 um pitch of the coils' ports
set unit_pitch 7.0
set bank_pitch 60.0
set banks {
    n1 {b3 b3 b2 b1}
    n2 {b3 b3 b2 b0}
    n3 {b3 b3 b2 vgh}
    n4 {b3 b3 b2 b1}
}
set lines {b3 b2 b1 b0 vgh}
set output build/layout/line_core.gds

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via centred at x y
proc via {layer x y {half 0.1} {tall 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    select area label
    port make
    select clear
}

# generated device: its cell, its bounding box and the places of its labels
proc device {kind labels args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $cell
    set info [dict create cell $cell box [cellname list property $cell FIXED_BBOX]]
    foreach name $labels {
        findlabel $name
        dict set info $name [lrange [box values] 0 1]
    }
    return $info
}

proc at {info name axis} {
    return [lindex [dict get $info $name] [expr {$axis eq "x" ? 0 : 1}]]
}

proc edge {info side} {
    return [lindex [dict get $info box] [lsearch {left bottom right top} $side]]
}

# devices
set finger [expr {double($switch_width) / $switch_fingers}]
set switch [device sg13_lv_nmos {G D0 S1} w $finger l $switch_length nf $switch_fingers guard 1 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.26 metal_surround 0 diffcov $contact_cover]
set bias [device rhigh {R1 R2} w $res_width l $bias_res_length bar 0]
set gate [device rppd {R1 R2} w $res_width l $gate_res_length bar 0]
set cap [device cap_cmim {} w $cap_side l $cap_side]
set mos {}
foreach {bit widths} $drivers {
    foreach width $widths kind {sg13_lv_pmos sg13_lv_nmos sg13_lv_pmos sg13_lv_nmos} {
        if {![dict exists $mos $kind$width]} {
            dict set mos $kind$width [device $kind {G D S} w $width l 0.13 nf 1 guard 1 \
                viasrc 0 viadrn 0 viagate 0]
        }
    }
}

cellname create line_core
load line_core

# unit geometry about the switch's centre
set ring 0.15
set switch_x [edge $switch right]
set switch_y [edge $switch top]
set column0 [at $switch D0 x]
set column_pitch [expr {[at $switch S1 x] - $column0}]
set gate_bar [at $switch G y]
set bias_x [expr {$switch_x + 2 * $ring + 0.6 + [edge $bias right]}]
set bias_y [expr {[edge $bias top] - $switch_y}]
set bias_r1 [expr {$bias_y + [at $bias R1 y]}]
set bias_r2 [expr {$bias_y + [at $bias R2 y]}]
set plate [edge $cap top]
set cap_y [expr {$switch_y + $ring + 1.6 + $plate}]
set plate_bottom [expr {$cap_y - $plate}]
set contact_half [expr {$cap_side / 2.0 - 0.2}]
set gate_y [expr {-($switch_y + 2 * $ring + 1.2 + [edge $gate top])}]
set gate_r1 [expr {$gate_y + [at $gate R1 y]}]
set gate_r2 [expr {$gate_y + [at $gate R2 y]}]
set unit_left [expr {-$switch_x - $ring}]
set unit_right [expr {$bias_x + [edge $bias right] + $ring}]
set unit_middle [expr {($unit_left + $unit_right) / 2.0}]

# the drains sit on the odd columns between source columns, so every metal on them
# faces vss: they carry no via column, and one strap takes them to the riser
proc unit {x line} {
    global switch bias gate cap switch_x switch_y column0 column_pitch switch_fingers gate_bar \
        bias_x bias_y bias_r1 bias_r2 cap_y plate plate_bottom contact_half gate_y gate_r1 gate_r2 \
        line_y finger contact_cover

    place [dict get $switch cell] $x 0
    place [dict get $bias cell] [expr {$x + $bias_x}] $bias_y
    place [dict get $gate cell] $x $gate_y
    place [dict get $cap cell] $x $cap_y

    # outer source columns to the guard ring, inner ones over the top gate bar to it
    set reach [expr {$finger / 2.0 - 0.2}]
    rect metal1 [expr {$x - $switch_x}] -$reach [expr {$x + $column0 + 0.105}] $reach
    rect metal1 [expr {$x - $column0 - 0.105}] -$reach [expr {$x + $switch_x}] $reach
    set column_top [expr {($finger - 0.14) * $contact_cover / 200.0 - 0.25}]
    for {set column 2} {$column < $switch_fingers} {incr column 2} {
        set cx [expr {$x + $column0 + $column * $column_pitch}]
        via via1 $cx $column_top
        rect metal1 [expr {$cx - 0.105}] [expr {$column_top - 0.15}] [expr {$cx + 0.105}] [expr {$column_top + 0.15}]
        via via1 $cx $switch_y
        rect metal1 [expr {$cx - 0.2}] [expr {$switch_y - 0.105}] [expr {$cx + 0.2}] [expr {$switch_y + 0.105}]
        rect metal2 [expr {$cx - 0.1}] [expr {$column_top - 0.15}] [expr {$cx + 0.1}] [expr {$switch_y + 0.15}]
    }

    # drain strap, riser to the plate on metal5 and a branch to the bias resistor
    set first [expr {$x + $column0 + $column_pitch}]
    set last [expr {$x + $column0 + ($switch_fingers - 1) * $column_pitch}]
    for {set cx $first} {$cx <= $last + 0.001} {set cx [expr {$cx + 2 * $column_pitch}]} {
        via via1 $cx 0 0.1 0.3
        set contact_end [expr {($finger - 0.14) * $contact_cover / 200.0 + 0.05}]
        rect metal1 [expr {$cx - 0.105}] -$contact_end [expr {$cx + 0.105}] $contact_end
    }
    rect metal2 [expr {$first - 0.1}] -0.3 [expr {$last + 0.1}] 0.3
    foreach layer {via2 via3 via4} {
        via $layer $x 0 0.2 0.2
    }
    rect metal5 [expr {$x - 0.3}] -0.2 [expr {$x + 0.3}] [expr {$plate_bottom + 0.1}]
    rect metal5 [expr {$x - 0.3}] [expr {$bias_r1 - 0.2}] [expr {$x + $bias_x + 0.2}] [expr {$bias_r1 + 0.2}]
    foreach layer {via2 via3 via4} {
        via $layer [expr {$x + $bias_x}] $bias_r1 0.2 0.2
    }
    rect metal1 [expr {$x + $bias_x - 0.23}] [expr {$bias_y - [edge $bias top]}] [expr {$x + $bias_x + 0.23}] $bias_r2

    # the kit's terminal stubs are under the least metal2 area
    foreach y [list $bias_r1 $bias_r2] {
        rect metal2 [expr {$x + $bias_x - 0.18}] [expr {$y - 0.25}] [expr {$x + $bias_x + 0.18}] [expr {$y + 0.25}]
    }
    foreach y [list $gate_r1 $gate_r2] {
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }

    # gate from the bottom bar through its resistor
    via via1 $x -$gate_bar
    rect metal1 [expr {$x - 0.2}] [expr {-$gate_bar - 0.105}] [expr {$x + 0.2}] [expr {-$gate_bar + 0.105}]
    rect metal2 [expr {$x - 0.18}] [expr {$gate_r1 - 0.1}] [expr {$x + 0.18}] [expr {-$gate_bar + 0.15}]
    if {$line ne ""} {
        set y [dict get $line_y $line]
        rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$gate_r2 + 0.1}]
        via via2 $x $y 0.1 0.2
        via via6 $x $cap_y 0.95 0.95
        return
    }

    # a dummy: every net on vss
    rect metal2 [expr {$x - $switch_x + 0.1}] -0.3 [expr {$first - 0.1}] 0.3
    via via1 [expr {$x + ($column0 - $switch_x) / 2.0}] 0 0.1 0.3
    rect metal1 [expr {$x - 0.23}] $gate_r1 [expr {$x + 0.23}] [expr {$gate_y + [edge $gate top]}]
    rect metal1 [expr {$x - 0.23}] [expr {$gate_y - [edge $gate top]}] [expr {$x + 0.23}] $gate_r2
    rect metal5 [expr {$x - $plate}] [expr {$plate_bottom - 1.0}] [expr {$x + 0.3}] $plate_bottom
    via via5 [expr {$x - 1.0}] [expr {$plate_bottom - 0.5}] 0.31 0.31
    rect metal6 [expr {$x - 1.64}] [expr {$plate_bottom - 1.14}] [expr {$x + $contact_half}] [expr {$cap_y + $contact_half}]
}

# gate lines below the resistors
set line_y {}
set y [expr {$gate_y - [edge $gate top] - $ring - 1.0}]
foreach line $lines {
    dict set line_y $line $y
    set y [expr {$y - 1.2}]
}

# banks
set bank 0
set units {}
foreach {node groups} $banks {
    set centre [expr {$bank * $bank_pitch}]
    set row {}
    for {set index 0} {$index < 6} {incr index} {
        lappend row [expr {$centre + ($index - 2.5) * $unit_pitch - $unit_middle}]
    }
    unit [lindex $row 0] ""
    foreach x [lrange $row 1 4] line $groups {
        unit $x $line
    }
    unit [lindex $row 5] ""
    rect metal7 [expr {[lindex $row 1] - 1.2}] [expr {$cap_y - 1.2}] [expr {[lindex $row 4] + 1.2}] [expr {$cap_y + 1.2}]
    pin $node metal7 $centre $cap_y
    if {$bank == 0} {set units $row}
    incr bank
}
set core_left [expr {[lindex $units 0] + $unit_left - 1.5}]
set core_right [expr {($bank - 1) * $bank_pitch + 2.5 * $unit_pitch - $unit_middle + $unit_right + 1.5}]

foreach line $lines {
    set y [dict get $line_y $line]
    rect metal3 $core_left [expr {$y - 0.3}] $core_right [expr {$y + 0.3}]
}
pin vgh metal3 [expr {$core_left + 0.5}] [dict get $line_y vgh]

# vss: guard rings of the units, rail of the drivers and the strap between them
set vss_top [expr {-$switch_y - 0.01}]
rect metal1 $core_left [expr {$gate_y + [edge $gate top] - 0.08}] $core_right $vss_top
pin vss metal1 [expr {$core_left + 0.5}] [expr {$vss_top - 0.5}]

# drivers under bank a: the second inverter's output rises between the units' gate drops
set height_p 0
set height_n 0
dict for {name info} $mos {
    set height [expr {[edge $info top] - [edge $info bottom]}]
    if {[string match *pmos* $name]} {
        set height_p [expr {max($height_p, $height)}]
    } else {
        set height_n [expr {max($height_n, $height)}]
    }
}
set top_p [expr {[dict get $line_y vgh] - 0.3 - 1.2 - 0.42}]
set middle [expr {$top_p - $height_p - 1.2}]
set bottom_n [expr {$top_p - $height_p - 2.4 - $height_n}]

# gate pads reach left of the contact, where the gate via sits clear of the drain's metal2
proc gate_pad {x y} {
    rect metal1 [expr {$x - 0.4}] [expr {$y - 0.105}] [expr {$x + 0.13}] [expr {$y + 0.105}]
}

proc inverter {x pmos nmos} {
    global top_p bottom_n
    set yp [expr {$top_p - [edge $pmos top]}]
    set yn [expr {$bottom_n - [edge $nmos bottom]}]
    place [dict get $pmos cell] $x $yp
    place [dict get $nmos cell] $x $yn

    # sources to the guard rings, gate contacts at both ends
    foreach info [list $pmos $nmos] y [list $yp $yn] side {p n} {
        set centre($side) [expr {$y + [at $info D y]}]
        set top($side) [expr {$y + [at $info G y]}]
        set bottom($side) [expr {2 * $centre($side) - $top($side)}]
        set reach [expr {max([dict get $info width] / 2.0 - 0.25, 0.1)}]
        rect metal1 [expr {$x + [edge $info left]}] [expr {$centre($side) - $reach}] \
            [expr {$x + [at $info D x]}] [expr {$centre($side) + $reach}]
        gate_pad $x $top($side)
        gate_pad $x $bottom($side)
    }

    # drains joined on metal3
    set output_x [expr {$x + [at $pmos S x]}]
    foreach side {p n} {
        via via1 $output_x $centre($side)
        via via2 $output_x $centre($side)
        rect metal2 [expr {$output_x - 0.15}] [expr {$centre($side) - 0.19}] [expr {$output_x + 0.25}] [expr {$centre($side) + 0.19}]
    }
    rect metal3 [expr {$output_x - 0.1}] [expr {$centre(n) - 0.15}] [expr {$output_x + 0.1}] [expr {$centre(p) + 0.15}]

    set gate_x [expr {$x - 0.25}]
    via via1 $gate_x $bottom(p)
    via via1 $gate_x $top(n)
    rect metal2 [expr {$gate_x - 0.1}] [expr {$top(n) - 0.15}] [expr {$gate_x + 0.1}] [expr {$bottom(p) + 0.15}]
    return [list $output_x $centre(p) $gate_x $bottom(n)]
}

set slot 1
foreach {bit widths} $drivers {
    lassign $widths width_p1 width_n1 width_p2 width_n2
    set first [expr {[lindex $units $slot] - 0.255}]
    set second [expr {$first + $unit_pitch / 2.0}]
    foreach {name width} [list p1 $width_p1 n1 $width_n1 p2 $width_p2 n2 $width_n2] {
        set kind [expr {[string index $name 0] eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set $name [dict replace [dict get $mos $kind$width] width $width]
    }
    lassign [inverter $first $p1 $n1] output_x1 output_y1 input_x input_y
    lassign [inverter $second $p2 $n2] output_x2 output_y2 gate_x2

    # first output to the second gate
    rect metal3 [expr {$output_x1 - 0.1}] [expr {$middle - 0.15}] [expr {$first + 1.35}] [expr {$middle + 0.15}]
    via via2 [expr {$first + 1.2}] $middle
    rect metal2 [expr {$first + 1.05}] [expr {$middle - 0.1}] [expr {$gate_x2 + 0.1}] [expr {$middle + 0.1}]

    # code input from below, output up to its gate line
    via via1 $input_x $input_y
    rect metal2 [expr {$input_x - 0.1}] [expr {$bottom_n - 1.5}] [expr {$input_x + 0.1}] [expr {$input_y + 0.15}]
    pin $bit metal2 $input_x [expr {$bottom_n - 1.4}]
    set y [dict get $line_y $bit]
    rect metal2 [expr {$output_x2 - 0.1}] [expr {$output_y2 - 0.1}] [expr {$output_x2 + 0.1}] [expr {$y + 0.3}]
    via via2 $output_x2 $y 0.1 0.2
    incr slot
}

# driver rails
set rail_left [expr {[lindex $units 1] - 1.555}]
set rail_right [expr {[lindex $units 4] + $unit_pitch / 2.0 + 1.3}]
rect metal1 $rail_left [expr {$top_p - 0.08}] $rail_right [expr {$top_p + 0.42}]
via via1 [expr {$rail_left + 0.3}] [expr {$top_p + 0.17}]
rect metal2 [expr {$rail_left + 0.2}] [expr {$top_p + 0.02}] [expr {$rail_left + 0.4}] [expr {[dict get $line_y vgh] + 0.3}]
via via2 [expr {$rail_left + 0.3}] [dict get $line_y vgh] 0.1 0.2
rect metal1 $core_left [expr {$bottom_n - 0.42}] $rail_right [expr {$bottom_n + 0.08}]
rect metal1 $core_left [expr {$bottom_n - 0.42}] [expr {$core_left + 1.0}] $vss_top

file mkdir [file dirname $output]
gds write $output
quit -noprompt
