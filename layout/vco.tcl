# Geosyn VCO core layout

# Set the device sizes
set tail_w 8;     set tail_l 1
set pair_w 8;     set pair_l 0.5
set load_w 5;     set load_l 0.35
set node_cap 3
set unit_cap 2
set start_cap 2
set switch_w {0.5 1 2}
set switch_l 0.15

# Set the placement pitches
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set track_pitch 2.4
set cell_gap 1.4
set edge 2.0

# Stack each bank from the bottom up, a common centroid of the 1, 2 and 4 groups
set bank_order {2 1 2 0 2 1 2}

# Paint boxes and vias in um
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hbar {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc via {kind x y {height 0}} {
    lappend ::via_x([format %.3f $y]) $x
    set size [dict get {1 0.26 2 0.28 3 0.32} $kind]
    if {$height < $size} { set height $size }
    box values [um [expr {$x - $size / 2}]] [um [expr {$y - $height / 2}]] \
        [um [expr {$x + $size / 2}]] [um [expr {$y + $height / 2}]]
    sky130::via${kind}_draw
}

# Draw a via1 along a source or drain column
# Both metals extend along the column, so that neighbouring columns of a
# short transistor keep their spacing.
proc column_via {x y height} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - $height / 2}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + $height / 2}]]
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

# Draw one device cell from the kit generator and return its half size
# Every generator draws its device centred on the origin of its own cell.
proc device {name generator params} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    select top cell
    set half_x [expr {[magic::i2u [box width]] / 2.0}]
    set half_y [expr {[magic::i2u [box height]] / 2.0}]
    load vco
    return [list $half_x $half_y]
}

# Place a device cell with its centre at x y
proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Route one single-finger transistor placed at x y
# The offsets follow the generator's rules: columns 0.145 from the gate,
# the ring 0.715 from the gate and 0.51 beyond the poly contact. The gate
# leaves through the ring side without metal and lands over the column that
# runs the other way. Each column runs to its own track height.
proc route_mos {x y l w gate_offset half_y gate_dir gate_to left_to right_to ring_to} {
    set column [expr {$l / 2.0 + 0.145}]
    set ring_x [expr {$x - ($l / 2.0 + 0.715)}]
    set ring_y [expr {$y - $gate_dir * ($w / 2.0 + $gate_offset + 0.51)}]
    set pad_y [expr {$y + $gate_dir * ($w / 2.0 + $gate_offset)}]
    set exit_y [expr {$y + $gate_dir * ($half_y + 0.45)}]

    # Take the source and drain columns to their tracks
    foreach side {-1 1} target [list $left_to $right_to] {
        set cx [expr {$x + $side * $column}]
        column_via $cx $y [expr {max($w - 0.4, 0.26)}]
        vbar m2 $cx $y $target 0.26
        via 2 $cx $target
        if {($target - $y) * $gate_dir < 0} { set land_x $cx }
    }

    # Take the gate to its track and grow the idle pad to the minimum area
    vbar m1 $x $pad_y $exit_y 0.23
    set idle_y [expr {$y - $gate_dir * ($w / 2.0 + $gate_offset)}]
    vbar m1 $x [expr {$idle_y + $gate_dir * 0.115}] [expr {$idle_y - $gate_dir * 0.175}] 0.31
    hbar m1 $exit_y $x $land_x 0.26
    via 1 $land_x $exit_y
    vbar m2 $land_x $exit_y $gate_to 0.26
    via 2 $land_x $gate_to

    # Tie the ring to its supply
    via 1 $ring_x $ring_y
    vbar m2 $ring_x $ring_y $ring_to 0.26
    via 2 $ring_x $ring_to
}

# Route a gate capacitor placed at x y, gate up to the top-plate line
# Source, drain and ring all go up to vss. The gate stacks its vias up to
# metal 4 just above the ring, where the top-plate line passes.
proc route_gate_cap {x y size gate_offset half_y vss_y} {
    set column [expr {$size / 2.0 + 0.145}]
    set ring_x [expr {$x - ($size / 2.0 + 0.715)}]
    set ring_y [expr {$y - ($size / 2.0 + $gate_offset + 0.51)}]
    set pad_y [expr {$y + $size / 2.0 + $gate_offset}]
    set exit_y [expr {$y + $half_y + 0.45}]

    # Take the source and drain columns to vss
    foreach side {-1 1} {
        set cx [expr {$x + $side * $column}]
        column_via $cx $y [expr {$size - 0.4}]
        vbar m2 $cx $y $vss_y 0.26
        via 2 $cx $vss_y
    }

    # Stack the gate up to metal 4 and grow the idle pad to the minimum area
    vbar m1 $x $pad_y $exit_y 0.23
    set idle_y [expr {$y - $size / 2.0 - $gate_offset}]
    vbar m1 $x [expr {$idle_y + 0.115}] [expr {$idle_y - 0.175}] 0.31
    via 1 $x $exit_y
    via 2 $x $exit_y
    via 3 $x $exit_y
    rect m3 [expr {$x - 0.25}] [expr {$exit_y - 0.25}] [expr {$x + 0.25}] [expr {$exit_y + 0.25}]

    # Tie the ring to vss
    via 1 $ring_x $ring_y
    vbar m2 $ring_x $ring_y $vss_y 0.26
    via 2 $ring_x $vss_y
}

# Draw the device cells
# Each ring has metal on the side away from the gate only.
load vco
set nfet_pad 0.275
set pfet_pad 0.32
set ring_n {guard 1 viagb 100 viagt 0 viagl 0 viagr 0}
set ring_p {guard 1 viagb 0 viagt 100 viagl 0 viagr 0}
set tail_size [device vco_tail sky130_fd_pr__nfet_01v8 [dict merge $ring_n [list w $tail_w l $tail_l]]]
set pair_size [device vco_pair sky130_fd_pr__nfet_01v8_lvt [dict merge $ring_n [list w $pair_w l $pair_l]]]
set load_size [device vco_load sky130_fd_pr__pfet_01v8_lvt [dict merge $ring_p [list w $load_w l $load_l]]]
set switch_size {}
foreach index {0 1 2} width $switch_w {
    lappend switch_size [device vco_switch$index sky130_fd_pr__nfet_01v8 \
        [dict merge $ring_p [list w $width l $switch_l]]]
}
set cell_size [device vco_node_cap sky130_fd_pr__nfet_01v8_lvt [dict merge $ring_n [list w $node_cap l $node_cap]]]
set unit_size [device vco_unit_cap sky130_fd_pr__cap_mim_m3_1 [list w $unit_cap l $unit_cap]]
set start_size [device vco_start_cap sky130_fd_pr__cap_mim_m3_1 [list w $start_cap l $start_cap]]

# Name the left node, right node and inputs of each cell
set cells {
    {ab a outp outn}
    {bb b a ab}
    {outp outn b bb}
}

# Order the channel tracks
# Neighbouring ring tracks are one stage (60 degrees) apart, never a
# differential pair, so that no track couples to its own complement.
set tracks {vcn outp a b outn ab bb vcp}

# Size the two node columns under each cell
# The gap between the columns keeps both top-plate lines clear of the
# transistor rows above them.
lassign $tail_size tail_hx tail_hy
lassign $pair_size pair_hx pair_hy
lassign $load_size load_hx load_hy
lassign $unit_size unit_hx unit_hy
lassign $cell_size cap_hx cap_hy
lassign $start_size start_hx start_hy
set switch_span 0
foreach size $switch_size { set switch_span [expr {$switch_span + 2 * [lindex $size 0]}] }
set node_width [expr {max(2 * $cap_hx + 0.4, 2 * $unit_hx + 2.4, $switch_span + 2.2)}]
set device_half [expr {max($tail_hx + 2 * $pair_hx, 4 * $load_hx)}]
set node_gap [expr {max(1.4, 2 * ($device_half + 0.1 - ($unit_hx + 1.3)))}]
set cell_pitch [expr {2 * $node_width + $node_gap + $cell_gap}]
set unit_pitch [expr {2 * $unit_hy + 1.2}]
set width [expr {3 * $cell_pitch - $cell_gap + 2 * $edge}]

# Stack the rows from the bottom up
set y_vss_low 0.5
set y_trim {3.2 2.4 1.6}
set switch_bottom 4.0
set switch_top $switch_bottom
foreach size $switch_size {
    set switch_top [expr {max($switch_top, $switch_bottom + 2 * [lindex $size 1])}]
}
set y_jog {}
foreach index {0 1 2} { lappend y_jog [expr {$switch_top + 1.0 + 0.7 * $index}] }
set y_start [expr {[lindex $y_jog end] + 1.6 + $start_hy}]
set y_unit0 [expr {$y_start + $start_hy + 1.2 + $unit_hy}]
set y_unit_top [expr {$y_unit0 + 6 * $unit_pitch}]
set y_cap [expr {$y_unit_top + $unit_hy + 1.2 + $cap_hy}]
set y_vss [expr {$y_cap + $cap_hy + 1.6}]
set y_tail [expr {$y_vss + 1.2}]
set y_nrow [expr {$y_tail + 1.2 + $tail_hy}]
set y_track0 [expr {$y_nrow + $tail_hy + 1.2}]
set index 0
foreach net $tracks {
    set y_track($net) [expr {$y_track0 + $index * $track_pitch}]
    incr index
}
set y_track_top $y_track(vcp)
set y_prow [expr {$y_track_top + 1.2 + $load_hy}]
set y_vdd [expr {$y_prow + $load_hy + 1.0}]

# Run the supply, trim and ring tracks across the whole core
hbar m3 $y_vss_low 0 $width 1.0
hbar m3 $y_vss 0 $width 0.8
hbar m3 $y_vdd 0 $width 1.0
foreach y $y_trim { hbar m3 $y 0 $width 0.4 }

# Join the two vss tracks at both ends
foreach x [list 0.5 [expr {$width - 0.5}]] {
    vbar m2 $x $y_vss_low $y_vss 0.26
    via 2 $x $y_vss_low
    via 2 $x $y_vss
}

# Draw the three cells
for {set cell 0} {$cell < 3} {incr cell} {
    lassign [lindex $cells $cell] left right in_p in_n
    set x0 [expr {$edge + $cell * $cell_pitch}]
    set xc [expr {$x0 + $node_width + $node_gap / 2.0}]

    # Place the input pair and the tail
    set x_inp [expr {$xc - $tail_hx - $pair_hx}]
    set x_inn [expr {$xc + $tail_hx + $pair_hx}]
    place vco_pair $x_inp $y_nrow
    place vco_tail $xc $y_nrow
    place vco_pair $x_inn $y_nrow
    route_mos $x_inp $y_nrow $pair_l $pair_w $nfet_pad $pair_hy 1 $y_track($in_p) $y_track($left) $y_tail $y_vss
    route_mos $xc $y_nrow $tail_l $tail_w $nfet_pad $tail_hy 1 $y_track(vcn) $y_tail $y_vss $y_vss
    route_mos $x_inn $y_nrow $pair_l $pair_w $nfet_pad $pair_hy 1 $y_track($in_n) $y_tail $y_track($right) $y_vss
    set tail_ends [list [expr {$x_inp + $pair_l / 2.0 + 0.145}] [expr {$x_inn - $pair_l / 2.0 - 0.145}]]
    hbar m3 $y_tail {*}$tail_ends 0.4

    # Place the diode and bias loads of each side
    set index 0
    foreach net [list $left $left $right $right] gate [list $left vcp vcp $right] {
        set x [expr {$xc + (2 * $index - 3) * $load_hx}]
        place vco_load $x $y_prow
        if {$index < 2} {
            route_mos $x $y_prow $load_l $load_w $pfet_pad $load_hy -1 $y_track($gate) $y_track($net) $y_vdd $y_vdd
        } else {
            route_mos $x $y_prow $load_l $load_w $pfet_pad $load_hy -1 $y_track($gate) $y_vdd $y_track($net) $y_vdd
        }
        incr index
    }

    # Draw each node column with its fixed capacitor, bank and switches
    foreach net [list $left $right] nx [list $x0 [expr {$x0 + $node_width + $node_gap}]] {
        set x_unit [expr {$nx + 2.2 + $unit_hx}]
        set x_plate [expr {$x_unit - $unit_hx + 0.2 + $unit_cap / 2.0}]

        # Place the gate capacitor under the top-plate line
        place vco_node_cap $x_plate $y_cap
        route_gate_cap $x_plate $y_cap $node_cap $nfet_pad $cap_hy $y_vss

        # Join the top plates to the ring track
        set y_bottom [expr {$net eq "a" ? $y_start : $y_unit0}]
        vbar m4 $x_plate $y_bottom $y_track_top 0.4
        via 3 $x_plate $y_track($net)

        # Tie each bank unit to its group line
        foreach group {0 1 2} { set x_line($group) [expr {$nx + 0.4 + 0.6 * $group}] }
        set row 0
        foreach group $bank_order {
            set y [expr {$y_unit0 + $row * $unit_pitch}]
            place vco_unit_cap $x_unit $y
            rect m3 [expr {$x_line($group) - 0.2}] [expr {$y - 0.2}] [expr {$x_unit - $unit_hx + 0.1}] [expr {$y + 0.2}]
            via 2 $x_line($group) $y
            set y_line_top($group) $y
            incr row
        }

        # Jog each switch drain onto its group line
        set x [expr {$nx + 2.0}]
        foreach group {0 1 2} {
            lassign [lindex $switch_size $group] hx hy
            set x [expr {$x + $hx}]
            set y [expr {$switch_bottom + $hy}]
            place vco_switch$group $x $y
            set jog [lindex $y_jog $group]
            route_mos $x $y $switch_l [lindex $switch_w $group] $nfet_pad $hy -1 \
                [lindex $y_trim $group] $jog $y_vss_low $y_vss_low
            set x_drain [expr {$x - $switch_l / 2.0 - 0.145}]
            hbar m3 $jog $x_drain $x_line($group) 0.4
            vbar m2 $x_line($group) $jog $y_line_top($group) 0.26
            via 2 $x_line($group) $jog
            set x [expr {$x + $hx}]
        }

        # Add the start-up capacitor to node a alone
        if {$net eq "a"} {
            set x_start [expr {$x_plate + $start_hx - 0.2 - $start_cap / 2.0}]
            place vco_start_cap $x_start $y_start
            rect m3 0.4 [expr {$y_start - 0.2}] [expr {$x_start - $start_hx + 0.1}] [expr {$y_start + 0.2}]
            via 2 0.5 $y_start
        }
    }
}

# Run the channel tracks
# Every ring track has the length of the longest span, the wrap from the last
# cell back to the first, and is centred on the vias that it joins. vcn and
# vcp cover every ring track beside them.
proc track_span {y} {
    set xs [lsort -real $::via_x([format %.3f $y])]
    return [list [lindex $xs 0] [lindex $xs end]]
}
set ring_length 0
foreach net [lrange $tracks 1 end-1] {
    lassign [track_span $y_track($net)] low high
    set ring_length [expr {max($ring_length, $high - $low + 1.0)}]
}
set channel_low $width
set channel_high 0
foreach net [lrange $tracks 1 end-1] {
    lassign [track_span $y_track($net)] low high
    set start [expr {($low + $high - $ring_length) / 2.0}]
    set start [expr {min(max($start, 0.0), $width - $ring_length)}]
    set track_x($net) $start
    hbar m3 $y_track($net) $start [expr {$start + $ring_length}] 0.4
    set channel_low [expr {min($channel_low, $start)}]
    set channel_high [expr {max($channel_high, $start + $ring_length)}]
}
foreach net {vcn vcp} {
    lassign [track_span $y_track($net)] low high
    set track_x($net) [expr {min($low - 0.5, $channel_low)}]
    hbar m3 $y_track($net) $track_x($net) [expr {max($high + 0.5, $channel_high)}] 0.4
}

# Label the ports on metal
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
port_label trim0 m3 0.5 [lindex $y_trim 0]
port_label trim1 m3 0.5 [lindex $y_trim 1]
port_label trim2 m3 0.5 [lindex $y_trim 2]
port_label vcn m3 [expr {$track_x(vcn) + 0.5}] $y_track(vcn)
port_label vcp m3 [expr {$track_x(vcp) + 0.5}] $y_track(vcp)
port_label outp m3 [expr {$track_x(outp) + 0.5}] $y_track(outp)
port_label outn m3 [expr {$track_x(outn) + 0.5}] $y_track(outn)
port_label vdd m3 0.5 $y_vdd
port_label vss m3 0.5 $y_vss_low

# Write the layout
select top cell
puts "vco: [magic::i2u [box width]] x [magic::i2u [box height]] um"
puts "vco: ring tracks [format %.2f $ring_length] um long"
file mkdir $out_dir
gds write $out_dir/vco.gds
puts "wrote $out_dir/vco.gds"
quit -noprompt
