# Geosyn VCO core layout

# Device sizes
set tail_w 8;     set tail_l 1
set pair_w 8;     set pair_l 0.5
set load_w 5;     set load_l 0.35
set cell_cap 6.3
set unit_cap 2.3
set start_cap 2
set switch_w {0.5 1 2}
set switch_l 0.15

# Placement
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set track_pitch 1.6
set unit_pitch 3.9
set node_width 8.6
set node_gap 2.6
set cell_gap 1.4
set edge 2.0

# Bank order from bottom to top, common centroid of the 1, 2 and 4 groups
set bank_order {2 1 2 0 2 1 2}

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

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# Route one transistor placed at x y
# The gate leaves through the ring side without metal and lands over the
# column that runs the other way. Each column runs to its own track height.
proc route_mos {x y l w gate_offset half_y gate_dir gate_to left_to right_to ring_to} {
    set column [expr {$l / 2.0 + 0.145}]
    set ring_x [expr {$x - ($l / 2.0 + 0.715)}]
    set ring_y [expr {$y - $gate_dir * ($w / 2.0 + $gate_offset + 0.51)}]
    set pad_y [expr {$y + $gate_dir * ($w / 2.0 + $gate_offset)}]
    set exit_y [expr {$y + $gate_dir * ($half_y + 0.45)}]

    # Source and drain columns
    foreach side {-1 1} target [list $left_to $right_to] {
        set cx [expr {$x + $side * $column}]
        column_via $cx $y [expr {max($w - 0.4, 0.26)}]
        vbar m2 $cx $y $target 0.26
        via 2 $cx $target
        if {($target - $y) * $gate_dir < 0} { set land_x $cx }
    }

    # Gate, with the idle pad made large enough
    vbar m1 $x $pad_y $exit_y 0.23
    set idle_y [expr {$y - $gate_dir * ($w / 2.0 + $gate_offset)}]
    vbar m1 $x [expr {$idle_y + $gate_dir * 0.115}] [expr {$idle_y - $gate_dir * 0.175}] 0.31
    hbar m1 $exit_y $x $land_x 0.26
    via 1 $land_x $exit_y
    vbar m2 $land_x $exit_y $gate_to 0.26
    via 2 $land_x $gate_to

    # Ring tap
    via 1 $ring_x $ring_y
    vbar m2 $ring_x $ring_y $ring_to 0.26
    via 2 $ring_x $ring_to
}

# Device cells
load vco
set ring_n {guard 1 viagb 100 viagt 0 viagl 0 viagr 0}
set ring_p {guard 1 viagb 0 viagt 100 viagl 0 viagr 0}
set tail_size [device vco_tail sky130_fd_pr__nfet_01v8 [dict merge $ring_n [list w $tail_w l $tail_l]]]
set pair_size [device vco_pair sky130_fd_pr__nfet_01v8_lvt [dict merge $ring_n [list w $pair_w l $pair_l]]]
set load_size [device vco_load sky130_fd_pr__pfet_01v8_lvt [dict merge $ring_p [list w $load_w l $load_l]]]
set switch_size {}
foreach index {0 1 2} width $switch_w {
    lappend switch_size [device vco_switch$index sky130_fd_pr__nfet_01v8 \
        [dict merge {guard 1 viagb 0 viagt 100 viagl 0 viagr 0} [list w $width l $switch_l]]]
}
set cell_size [device vco_cell_cap sky130_fd_pr__cap_mim_m3_1 [list w $cell_cap l $cell_cap]]
set unit_size [device vco_unit_cap sky130_fd_pr__cap_mim_m3_1 [list w $unit_cap l $unit_cap]]
set start_size [device vco_start_cap sky130_fd_pr__cap_mim_m3_1 [list w $start_cap l $start_cap]]

# Nets of the three cells, left node, right node and inputs
set cells {
    {ab a outp outn}
    {bb b a ab}
    {outp outn b bb}
}
# Neighbouring ring tracks are one stage (60 degrees) apart, never a
# differential pair, so that no track couples to its own complement.
set tracks {vcn outp a b outn ab bb vcp}

# Cell pitch from the two node columns under each cell
# The gap between the columns keeps both top-plate lines clear of the
# transistor rows above them.
lassign $tail_size tail_hx tail_hy
lassign $pair_size pair_hx pair_hy
lassign $load_size load_hx load_hy
set cell_pitch [expr {2 * $node_width + $node_gap + $cell_gap}]
set width [expr {3 * $cell_pitch - $cell_gap + 2 * $edge}]

# Heights from the bottom up
set y_vss_low 0.5
set y_trim {3.2 2.4 1.6}
set switch_bottom 4.0
set switch_top $switch_bottom
foreach size $switch_size {
    set switch_top [expr {max($switch_top, $switch_bottom + 2 * [lindex $size 1])}]
}
set y_jog {}
foreach index {0 1 2} { lappend y_jog [expr {$switch_top + 1.0 + 0.7 * $index}] }
lassign $unit_size unit_hx unit_hy
lassign $cell_size cap_hx cap_hy
lassign $start_size start_hx start_hy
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

# Supply, trim and ring tracks across the whole core
hbar m3 $y_vss_low 0 $width 1.0
hbar m3 $y_vss 0 $width 0.8
hbar m3 $y_vdd 0 $width 1.0
foreach y $y_trim { hbar m3 $y 0 $width 0.4 }
foreach net $tracks { hbar m3 $y_track($net) 0 $width 0.4 }

# Join the two vss tracks at both ends
foreach x [list 0.5 [expr {$width - 0.5}]] {
    vbar m2 $x $y_vss_low $y_vss 0.26
    via 2 $x $y_vss_low
    via 2 $x $y_vss
}

# Cells
for {set cell 0} {$cell < 3} {incr cell} {
    lassign [lindex $cells $cell] left right in_p in_n
    set x0 [expr {$edge + $cell * $cell_pitch}]
    set xc [expr {$x0 + $node_width + $node_gap / 2.0}]

    # Input pair and tail
    set x_inp [expr {$xc - $tail_hx - $pair_hx}]
    set x_inn [expr {$xc + $tail_hx + $pair_hx}]
    place vco_pair $x_inp $y_nrow
    place vco_tail $xc $y_nrow
    place vco_pair $x_inn $y_nrow
    route_mos $x_inp $y_nrow $pair_l $pair_w 0.275 $pair_hy 1 $y_track($in_p) $y_track($left) $y_tail $y_vss
    route_mos $xc $y_nrow $tail_l $tail_w 0.275 $tail_hy 1 $y_track(vcn) $y_tail $y_vss $y_vss
    route_mos $x_inn $y_nrow $pair_l $pair_w 0.275 $pair_hy 1 $y_track($in_n) $y_tail $y_track($right) $y_vss
    set tail_ends [list [expr {$x_inp + $pair_l / 2.0 + 0.145}] [expr {$x_inn - $pair_l / 2.0 - 0.145}]]
    hbar m3 $y_tail {*}$tail_ends 0.4

    # Loads, diode and bias on each side
    set index 0
    foreach net [list $left $left $right $right] gate [list $left vcp vcp $right] {
        set x [expr {$xc + (2 * $index - 3) * $load_hx}]
        place vco_load $x $y_prow
        if {$index < 2} {
            route_mos $x $y_prow $load_l $load_w 0.32 $load_hy -1 $y_track($gate) $y_track($net) $y_vdd $y_vdd
        } else {
            route_mos $x $y_prow $load_l $load_w 0.32 $load_hy -1 $y_track($gate) $y_vdd $y_track($net) $y_vdd
        }
        incr index
    }

    # Node columns with the fixed capacitor, the bank and its switches
    foreach net [list $left $right] nx [list $x0 [expr {$x0 + $node_width + $node_gap}]] {
        set x_cap [expr {$nx + 0.2 + $cap_hx}]
        set x_unit [expr {$nx + 2.2 + $unit_hx}]
        set x_plate [expr {$x_unit - 0.7}]

        # Fixed capacitor, bottom plate on vss
        place vco_cell_cap $x_cap $y_cap
        rect m3 [expr {$x_cap - $cap_hx}] [expr {$y_cap + $cap_hy - 0.1}] [expr {$x_cap + $cap_hx}] $y_vss

        # Top plates from the ring track
        set y_bottom [expr {$net eq "a" ? $y_start : $y_unit0}]
        vbar m4 $x_plate $y_bottom $y_track_top 0.4
        via 3 $x_plate $y_track($net)

        # Bank units on the group lines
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

        # Switches, drains jogged onto the group lines
        set x [expr {$nx + 2.6}]
        foreach group {0 1 2} {
            lassign [lindex $switch_size $group] hx hy
            set x [expr {$x + $hx}]
            set y [expr {$switch_bottom + $hy}]
            place vco_switch$group $x $y
            set jog [lindex $y_jog $group]
            route_mos $x $y $switch_l [lindex $switch_w $group] 0.275 $hy -1 \
                [lindex $y_trim $group] $jog $y_vss_low $y_vss_low
            set x_drain [expr {$x - $switch_l / 2.0 - 0.145}]
            hbar m3 $jog $x_drain $x_line($group) 0.4
            vbar m2 $x_line($group) $jog $y_line_top($group) 0.26
            via 2 $x_line($group) $jog
            set x [expr {$x + $hx}]
        }

        # Start-up capacitor on node a alone
        if {$net eq "a"} {
            place vco_start_cap $x_unit $y_start
            rect m3 0.4 [expr {$y_start - 0.2}] [expr {$x_unit - $start_hx + 0.1}] [expr {$y_start + 0.2}]
            via 2 0.5 $y_start
        }
    }
}

# Port labels on metal
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
port_label trim0 m3 0.5 [lindex $y_trim 0]
port_label trim1 m3 0.5 [lindex $y_trim 1]
port_label trim2 m3 0.5 [lindex $y_trim 2]
port_label vcn m3 0.5 $y_track(vcn)
port_label vcp m3 0.5 $y_track(vcp)
port_label outp m3 0.5 $y_track(outp)
port_label outn m3 0.5 $y_track(outn)
port_label vdd m3 0.5 $y_vdd
port_label vss m3 0.5 $y_vss_low

# Write the layout
select top cell
puts "vco: [magic::i2u [box width]] x [magic::i2u [box height]] um"
file mkdir $out_dir
gds write $out_dir/vco.gds
puts "wrote $out_dir/vco.gds"
quit -noprompt
