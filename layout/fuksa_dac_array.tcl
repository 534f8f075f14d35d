# ============================================================================
# fuksa_dac_array.tcl     Draws the DAC array from the kit's devices
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/fuksa_dac_array.tcl
# Writes build/layout/fuksa_dac_array.gds.

set out_dir build/layout
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Group of every unit cell, top row first. Groups 8, 7 and 6 take whole rows
# in pairs about the centre, groups 0 to 5 share the two centre rows.
set placement {
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {5 5 5 5 4 4 3 1 2 3 4 4 5 5 5 5}
    {5 5 5 5 4 4 3 2 0 3 4 4 5 5 5 5}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
    {7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7}
    {8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8}
}
set groups 9

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------
# unit cell
set cell_w       7.2
set cell_h       24.0
set m1_y         10.9      ;# centre of the M1 pair
set m1a_x        1.4
set m1b_x        4.0
set cascode_y    22.6
set cascode_x    {1.15 3.45 5.75}
set gate_via_x   {1.15 3.77 5.84}   ;# GR's via clear of the VDD strip beside VC
set gate_via_y   21.78     ;# via1 on each cascode gate strip

# A device contacted on one side only comes out centred on its bounding box,
# so its channel sits this far off the cell origin, towards the contact.
set channel_offset 0.18

# vertical metal2 in each column
set bus_x [dict create OUTS 0.0 VC 2.70 OUTR 5.28 VSS 6.395]
set bus_w        0.32
set stub_w       0.37

# VDD metal2 beside the VC bus. The strips (x1 x2 top) run on into the cell
# above and carry VDD down the column, and the right one drops to the VDD
# strap. Below the lowest gate stub a solid fill covers each M1.
set strips       {{2.095 2.40 24.30} {3.00 3.30 24.30}}
set fill_x       {{0.85 2.40} {3.00 4.40}}
set strip_base   0.30
set fill_top     9.45
set vdd_drop     {3.00 3.30}

# gate line tracks in metal3, track 0 nearest the cascodes
set track_top    21.10
set track_pitch  0.80
set line_w       0.30

# periphery
set ring_gap     1.0       ;# nwell edge to the substrate ring
set ring_w       0.5
set spine_gap    1.6       ;# substrate ring to the first spine
set spine_pitch  0.9
set strap_w      1.0
set strap_pitch  1.6

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap contact stack from diffusion to metal1, centred on x y
proc tap_contact {contact x y} {
    rect locali  [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal1  [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc place {cell orientation x y name} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------
load fuksa_dac_devices
box 0 0 0 0
# M1 gets its gate contact on one side only, the side facing its partner.
magic::gencell sky130::sky130_fd_pr__pfet_01v8 m1 w 1.25 l 20 nf 1 guard 0 topc 1 botc 0
# Cascode gates are contacted on the side facing the gate lines only.
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt m2 w 1 l 1 nf 1 guard 0 topc 0 botc 1
foreach child [cellname list children fuksa_dac_devices] {
    if {[string match *lvt* $child]} {
        set cascode_cell $child
    } else {
        set m1_cell $child
    }
}

# ----------------------------------------------------------------------------
# Devices and wiring common to the unit and dummy cells
# ----------------------------------------------------------------------------
proc draw_devices {} {
    global m1_cell cascode_cell m1_y m1a_x m1b_x cascode_y cascode_x channel_offset
    global cell_w cell_h bus_x strips fill_x strip_base fill_top

    rect nwell 0 0 $cell_w $cell_h

    # M1B (VDD to Y) and M1A (Y to X), channels running up the cell
    place $m1_cell 90 [expr {$m1a_x + $channel_offset}] $m1_y M1A
    place $m1_cell 270 [expr {$m1b_x - $channel_offset}] $m1_y M1B
    foreach name {M2S M2R M3} x $cascode_x {
        place $cascode_cell 0 $x [expr {$cascode_y - $channel_offset}] $name
    }

    # VC band joining the inner gate strips
    rect metal1 2.23 [expr {$m1_y - 9.98}] 3.17 [expr {$m1_y + 9.98}]

    # VDD plates over both M1 gates. They keep VC's poly from seeing the
    # metal above, and M1A's plate takes VDD from the left neighbour's taps.
    rect metal1 0.50 1.01 2.09 20.79
    rect metal1 3.31 1.01 4.90 20.93
    rect metal1 -0.20 1.34 0.50 1.66
    rect metal1 -0.20 20.155 0.50 20.445

    # Y, the bottom pads of M1A and M1B
    rect metal1 0.775 0.30 2.025 [expr {$m1_y - 10.03}]
    rect metal1 3.375 0.30 4.625 [expr {$m1_y - 10.03}]
    rect metal1 0.775 0.30 4.625 0.60

    # X, top pad of M1A up the left edge to the cascode sources
    set top [expr {$m1_y + 10.26}]
    rect metal1 0.20 [expr {$m1_y + 10.03}] 2.025 $top
    rect metal1 0.20 [expr {$m1_y + 10.03}] 0.50 [expr {$cascode_y + 1.1}]
    foreach x $cascode_x {
        rect metal1 [expr {$x - 0.76}] [expr {$cascode_y + 0.5}] [expr {$x - 0.53}] [expr {$cascode_y + 1.1}]
    }
    rect metal1 0.20 [expr {$cascode_y + 0.8}] [expr {[lindex $cascode_x 2] - 0.53}] [expr {$cascode_y + 1.1}]

    # VDD, top pad of M1B out to the well tap
    rect metal1 3.375 [expr {$m1_y + 10.03}] 6.045 [expr {$m1_y + 10.35}]
    rect metal1 5.755 20.155 6.045 [expr {$m1_y + 10.35}]
    rect nsubdiff 5.60 19.80 6.20 20.80
    tap_contact nsubdiffcont 5.90 20.30

    # second well tap at the bottom, so no diffusion is 15 um from a tap
    rect nsubdiff 5.60 1.00 6.20 2.00
    tap_contact nsubdiffcont 5.90 1.50
    rect metal1 4.69 1.34 6.045 1.66

    # tap straps out to the right neighbour's M1A plate
    rect metal1 6.045 1.34 $cell_w 1.66
    rect metal1 6.045 20.155 $cell_w 20.445

    # VDD local interconnect under OUTS and OUTR. The plates alone leave the
    # fringe from the M1 poly edges to these buses, which only a shield under
    # the bus stops.
    set outs_x [dict get $bus_x OUTS]
    set outr_x [dict get $bus_x OUTR]
    rect locali [expr {$outs_x - 0.2}] 1.33 [expr {$outs_x + 0.2}] 20.47
    rect locali [expr {$outr_x - 0.2}] 1.33 [expr {$outr_x + 0.2}] 21.26
    foreach {x y} [list $outs_x 1.50 $outs_x 20.30 $outr_x 1.50 $outr_x 21.09] {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # VDD strips and fill on the plates
    foreach strip $strips {
        lassign $strip x1 x2 top
        rect metal2 $x1 $strip_base $x2 $top
    }
    foreach span $fill_x {
        lassign $span x1 x2
        rect metal2 $x1 $strip_base $x2 $fill_top
    }
    foreach x {1.15 3.72} {
        via1 $x 3.0
        via1 $x 6.0
    }
}

# ----------------------------------------------------------------------------
# Unit cell
# ----------------------------------------------------------------------------
load fuksa_dac_unit
draw_devices

# VC down to the bus
foreach y {3.0 10.9 18.8} {
    via1 [dict get $bus_x VC] $y
}

# cascode drains up to metal2 and across to their buses
foreach x $cascode_x {
    rect metal1 [expr {$x + 0.485}] [expr {$cascode_y - 0.16}] [expr {$x + 0.805}] [expr {$cascode_y + 0.16}]
    via1 [expr {$x + 0.645}] $cascode_y
}
set drain_s [expr {[lindex $cascode_x 0] + 0.645}]
set drain_r [expr {[lindex $cascode_x 1] + 0.645}]
rect metal2 [expr {[dict get $bus_x OUTS] - $bus_w / 2}] [expr {$cascode_y - 0.16}] \
    [expr {$drain_s + 0.16}] [expr {$cascode_y + 0.16}]
rect metal2 [expr {$drain_r - 0.16}] [expr {$cascode_y - 0.16}] \
    [expr {[dict get $bus_x OUTR] + $bus_w / 2}] [expr {$cascode_y + 0.16}]

# cascode gates up to metal2, where the array's stubs land
foreach x $gate_via_x {
    via1 $x $gate_via_y
}

# ----------------------------------------------------------------------------
# Dummy cell, every terminal on VDD
# ----------------------------------------------------------------------------
load fuksa_dac_dummy
draw_devices

# VC band onto Y below, and band and M1A plate onto both top pads above
rect metal1 2.23 0.30 3.17 [expr {$m1_y - 9.98}]
rect metal1 0.775 20.79 4.625 [expr {$m1_y + 10.26}]

# cascode gates, sources and drains in one plate
foreach x $cascode_x {
    rect metal1 [expr {$x - 0.76}] [expr {$cascode_y - 0.935}] [expr {$x + 0.76}] [expr {$cascode_y + 0.5}]
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
load fuksa_dac_array
set columns 18
set rows 18
set width  [expr {$columns * $cell_w}]
set height [expr {$rows * $cell_h}]

# cells, the dummy ring around the 16 x 16 core
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $cell_w}]
        set y [expr {$row * $cell_h}]
        set core_row [expr {16 - $row}]
        set core_column [expr {$column - 1}]
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            place fuksa_dac_dummy 0 $x $y dummy_${row}_${column}
        } else {
            set group [lindex $placement $core_row $core_column]
            place fuksa_dac_unit 0 $x $y cell_${row}_${column}
            dict lappend members $group [list $row $column]
        }
    }
}

# one nwell under the whole array
rect nwell -0.5 -0.5 [expr {$width + 0.5}] [expr {$height + 0.5}]

# Tracks of each row: the larger groups sit nearer the cascodes.
set line_names {GS GR GD}
dict for {group cells} $members {
    foreach cell $cells {
        dict lappend row_groups [lindex $cell 0] $group
    }
}
dict for {row list} $row_groups {
    set order [lsort -integer -decreasing -unique $list]
    set rank 0
    foreach group $order {
        dict set track_base $row $group [expr {3 * $rank}]
        incr rank
    }
}

proc track_y {row track} {
    global cell_h track_top track_pitch
    return [expr {$row * $cell_h + $track_top - $track * $track_pitch}]
}

# spines: GS on the left, GR and GD on the right
set left_edge  [expr {-0.5 - $ring_gap - $ring_w - $spine_gap}]
set right_edge [expr {$width + 0.5 + $ring_gap + $ring_w + $spine_gap}]
for {set group 0} {$group < $groups} {incr group} {
    dict set spine_x GS $group [expr {$left_edge - ($groups - 1 - $group) * $spine_pitch}]
    dict set spine_x GR $group [expr {$right_edge + $group * $spine_pitch}]
    dict set spine_x GD $group [expr {$right_edge + ($groups + $group) * $spine_pitch}]
}

# stubs, lines and spines of every group
dict for {group cells} $members {
    foreach name $line_names via_x $gate_via_x offset {0 1 2} {
        set spine [dict get $spine_x $name $group]
        set low {}
        set high {}
        set reach [dict create]
        foreach cell $cells {
            lassign $cell row column
            set track [expr {[dict get $track_base $row $group] + $offset}]
            set y [track_y $row $track]
            if {$y - $row * $cell_h - 0.185 < $fill_top + 0.14} {
                error "track $track of row $row runs into the VDD fill"
            }
            set x [expr {$column * $cell_w + $via_x}]
            rect metal2 [expr {$x - $stub_w / 2}] $y [expr {$x + $stub_w / 2}] [expr {$row * $cell_h + $gate_via_y}]
            via2 $x $y
            if {![dict exists $reach $row] ||
                ($name eq "GS" && $x > [dict get $reach $row]) ||
                ($name ne "GS" && $x < [dict get $reach $row])} {
                dict set reach $row $x
            }
            dict set line_y $row $y
        }
        dict for {row x} $reach {
            set y [dict get $line_y $row]
            if {$name eq "GS"} {
                rect metal3 [expr {$spine - 0.2}] [expr {$y - $line_w / 2}] $x [expr {$y + $line_w / 2}]
            } else {
                rect metal3 $x [expr {$y - $line_w / 2}] [expr {$spine + 0.2}] [expr {$y + $line_w / 2}]
            }
            via2 $spine $y
            if {$low eq "" || $y < $low} { set low $y }
            if {$high eq "" || $y > $high} { set high $y }
        }
        rect metal2 [expr {$spine - $stub_w / 2}] [expr {$low - 0.185}] \
            [expr {$spine + $stub_w / 2}] [expr {$high + 0.185}]
        set middle [expr {($low + $high) / 2}]
        dict set port_box "$name\[$group\]" \
            [list [expr {$spine - 0.1}] [expr {$middle - 0.1}] [expr {$spine + 0.1}] [expr {$middle + 0.1}] metal2]
    }
}

# ----------------------------------------------------------------------------
# Column buses and their straps
# ----------------------------------------------------------------------------
# VC takes its strap above the array, so that no output bus crosses it.
set strap_gap [expr {0.5 + $ring_gap + $ring_w + 1.0}]
set strap_names {VDD OUTS OUTR VSS VC}
set index 0
foreach name $strap_names {
    if {$name eq "VC"} {
        set y [expr {$height + $strap_gap + $strap_w / 2}]
    } else {
        set y [expr {-$strap_gap - $index * $strap_pitch - $strap_w / 2}]
        incr index
    }
    dict set strap_y $name $y
    rect metal3 0 [expr {$y - $strap_w / 2}] $width [expr {$y + $strap_w / 2}]
}

for {set column 0} {$column < $columns} {incr column} {
    set dummy_column [expr {$column == 0 || $column == $columns - 1}]
    foreach name $strap_names {
        if {$dummy_column && $name ne "VDD"} {
            continue
        }
        set y [dict get $strap_y $name]
        if {$name eq "VDD"} {
            lassign $vdd_drop x1 x2
            set x1 [expr {$column * $cell_w + $x1}]
            set x2 [expr {$column * $cell_w + $x2}]
            rect metal2 $x1 [expr {$y - 0.185}] $x2 $strip_base
            via2 [expr {($x1 + $x2) / 2}] $y
            continue
        }
        set x [expr {$column * $cell_w + [dict get $bus_x $name]}]
        if {$name eq "VC"} {
            rect metal2 [expr {$x - $bus_w / 2}] 0 [expr {$x + $bus_w / 2}] [expr {$y + 0.185}]
        } else {
            rect metal2 [expr {$x - $bus_w / 2}] [expr {$y - 0.185}] [expr {$x + $bus_w / 2}] $height
        }
        via2 $x $y
    }
}

foreach name $strap_names {
    set y [dict get $strap_y $name]
    dict set port_box $name [list 1.0 [expr {$y - 0.2}] 1.4 [expr {$y + 0.2}] metal3]
}

# ----------------------------------------------------------------------------
# Substrate ring on VSS
# ----------------------------------------------------------------------------
set inner_left   [expr {-0.5 - $ring_gap - $ring_w}]
set inner_bottom $inner_left
set inner_right  [expr {$width + 0.5 + $ring_gap}]
set inner_top    [expr {$height + 0.5 + $ring_gap}]
set outer_right  [expr {$inner_right + $ring_w}]
set outer_top    [expr {$inner_top + $ring_w}]
foreach layer {psubdiff locali metal1} {
    rect $layer $inner_left $inner_bottom $outer_right [expr {$inner_bottom + $ring_w}]
    rect $layer $inner_left $inner_top $outer_right $outer_top
    rect $layer $inner_left $inner_bottom [expr {$inner_left + $ring_w}] $outer_top
    rect $layer $inner_right $inner_bottom $outer_right $outer_top
}
set ring_mid [expr {$ring_w / 2}]
for {set x [expr {$inner_left + 1.0}]} {$x < $outer_right - 1.0} {set x [expr {$x + 2.0}]} {
    tap_contact psubdiffcont $x [expr {$inner_bottom + $ring_mid}]
    tap_contact psubdiffcont $x [expr {$inner_top + $ring_mid}]
}
for {set y [expr {$inner_bottom + 1.0}]} {$y < $outer_top - 1.0} {set y [expr {$y + 2.0}]} {
    tap_contact psubdiffcont [expr {$inner_left + $ring_mid}] $y
    tap_contact psubdiffcont [expr {$inner_right + $ring_mid}] $y
}

# ring down to the VSS strap beside the dummy columns
foreach x [list [expr {$inner_left + $ring_mid}] [expr {$inner_right + $ring_mid}]] {
    set y [dict get $strap_y VSS]
    via1 $x [expr {$inner_bottom + $ring_mid}]
    rect metal2 [expr {$x - $bus_w / 2}] [expr {$y - 0.185}] [expr {$x + $bus_w / 2}] [expr {$inner_bottom + $ring_mid}]
    via2 $x $y
}
set vss_y [dict get $strap_y VSS]
rect metal3 [expr {$inner_left}] [expr {$vss_y - $strap_w / 2}] $outer_right [expr {$vss_y + $strap_w / 2}]

# ----------------------------------------------------------------------------
# Ports in the schematic's order
# ----------------------------------------------------------------------------
set port_order {OUTS OUTR VC}
foreach name $line_names {
    for {set group 0} {$group < $groups} {incr group} {
        lappend port_order "$name\[$group\]"
    }
}
lappend port_order VDD VSS
set index 1
foreach name $port_order {
    lassign [dict get $port_box $name] x1 y1 x2 y2 layer
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
    incr index
}

select top cell
puts "fuksa_dac_array bounding box [box values]"
gds write $out_dir/fuksa_dac_array.gds
quit -noprompt
