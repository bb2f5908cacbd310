# VCO core layout

# Device sizes from the schematic
set pair_w 768
set pair_l 0.18
set pair_nf 96
set var_w 62.4
set var_l 0.5
set var_nf 12
set sw_l 0.15
set sw_w {74 148 296}
set sw_nf {4 8 16}
set mim_w {7.6 7.6 15.2}
set mim_l {7.6 15.2 15.2}
set fix_w 0
set fix_l 0
set res_w 0.35
set res_l 100

# Floorplan
set pair_rows 4
set tank_metal metal5
set tank_width 2.0

set out_dir build/layout
file mkdir $out_dir
drc off
snap internal

# Snap to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc grid_down {value} {
    return [format %.3f [expr {floor($value * 200.0 + 1e-6) / 200.0}]]
}

proc grid_up {value} {
    return [format %.3f [expr {ceil($value * 200.0 - 1e-6) / 200.0}]]
}

# Round boxes outward, so that no via shrinks below its minimum size
proc set_box {x1 y1 x2 y2} {
    set left [grid_down [expr {min($x1, $x2)}]]
    set right [grid_up [expr {max($x1, $x2)}]]
    set bottom [grid_down [expr {min($y1, $y2)}]]
    set top [grid_up [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Paint both halves
proc pair_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc port_label {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set_box $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

# Via1 onto a narrow strip
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.135}] [expr {$y1 - 0.06}] [expr {$x + 0.135}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Contact li up to metal2
proc strip_contact {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y2 + 0.06}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc pair_strip_via {x y1 y2} {
    strip_via $x $y1 $y2
    strip_via [expr {-$x}] $y1 $y2
}

# Generate and measure a device
proc device {generator args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    box values 0 0 0 0
    set probe [getcell $cell child 0 0 parent 0um 0um]
    select cell $probe
    set bbox {}
    foreach value [box values] {
        lappend bbox [magic::i2u $value]
    }
    delete
    select clear
    return [list $cell $bbox]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    set x [grid $x]
    set y [grid $y]
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    select clear
}

# Place both halves
proc place_pair {cell x y} {
    place $cell $x $y 0
    place $cell [expr {-$x}] $y h
}

load vco_core -silent

# Generate the devices
set pair_finger [expr {double($pair_w) / $pair_nf}]
# The pair's strips keep no metal1 of their own and are contacted only under their bus,
# because metal1 along the fingers couples drain to source by 2.4 fF a unit against 1.0 fF
# for local interconnect alone.
lassign [device sky130_fd_pr__pfet_01v8 w $pair_finger l $pair_l nf 2 guard 0 \
    viasrc 0 viadrn 0] pair_cell pair_box
set unit_w [expr {[lindex $pair_box 2] - [lindex $pair_box 0]}]
set pair_pitch [expr {($unit_w - 0.65) / 2.0}]

set var_finger [expr {double($var_w) / $var_nf}]
lassign [device sky130_fd_pr__pfet_01v8 w $var_finger l $var_l nf $var_nf guard 1 \
    viasrc 0 viadrn 0] var_cell var_box
set var_half_x [lindex $var_box 2]
set var_half_y [lindex $var_box 3]
set var_ring [expr {$var_half_x - 0.18}]
set var_pitch [expr {($var_ring - 0.655) * 2.0 / $var_nf}]

foreach bit {0 1 2} {
    set width [lindex $sw_w $bit]
    set fingers [lindex $sw_nf $bit]
    set finger [expr {double($width) / $fingers}]
    lassign [device sky130_fd_pr__nfet_01v8 w $finger l $sw_l nf $fingers guard 1] cell bbox
    set sw_cell($bit) $cell
    set sw_finger($bit) $finger
    set sw_ring($bit) [expr {[lindex $bbox 2] - 0.18}]
    set sw_half_y($bit) [expr {[lindex $bbox 3] - 0.18}]
    set sw_pitch($bit) [expr {($sw_ring($bit) - 0.655) * 2.0 / $fingers}]
    lassign [device sky130_fd_pr__cap_mim_m3_1 w [lindex $mim_w $bit] l [lindex $mim_l $bit]] \
        cell bbox
    set mim_cell($bit) $cell
    set mim_box($bit) $bbox
}
# Add the optional fixed capacitor
set columns {0 1 2}
if {$fix_w > 0} {
    set columns {f 0 1 2}
    lassign [device sky130_fd_pr__cap_mim_m3_1 w $fix_w l $fix_l] mim_cell(f) mim_box(f)
}
lassign [device sky130_fd_pr__res_high_po_0p35 w $res_w l $res_l] res_cell res_box
set res_half_y [lindex $res_box 3]

# Set the south tracks
set track(vss) {0.0 1.0}
set track(b2) {1.4 1.9}
set track(b1) {2.3 2.8}
set track(b0) {3.2 3.7}
set track(code0) {4.1 4.6}
set track(code1) {5.0 5.5}
set track(code2) {5.9 6.4}

# Lay out the bank columns
set switch_height 0.0
foreach bit {0 1 2} {
    set switch_height [expr {max($switch_height, 2.0 * $sw_half_y($bit))}]
}
set switch_y [expr {6.9 + $switch_height / 2.0}]
set mim_y [expr {6.9 + $switch_height + 1.0}]
set column_right -1.2
set mim_top 0.0
foreach column $columns {
    lassign $mim_box($column) bx1 by1 bx2 by2
    set capm_w [expr {$bx2 - $bx1 - 1.86}]
    set capm_l [expr {$by2 - $by1 - 0.4}]
    set right [expr {$capm_w + 1.66}]
    set left 1.8
    if {$column ne "f"} {
        set half [expr {$capm_w / 2.0}]
        set right [expr {max($right, $half + $sw_ring($column) + 0.55)}]
        set left [expr {max($left, $sw_ring($column) + 0.06 - $half)}]
    }
    set capm_x1 [expr {$column_right - $right}]
    set capm_x2 [expr {$capm_x1 + $capm_w}]
    set capm($column) [list $capm_x1 $mim_y $capm_x2 [expr {$mim_y + $capm_l}]]
    set mim_top [expr {max($mim_top, $mim_y + $capm_l + 0.2)}]
    set column_right [expr {$capm_x1 - $left - 0.6}]
}
set bank_left [expr {$column_right + 0.6}]

# Set the array coordinates
set units [expr {$pair_nf / $pair_rows}]
set centre_gap 1.0
set array_half [expr {$units / 2.0 * $unit_w + $centre_gap / 2.0}]
set tap_x [expr {$array_half + 0.68}]
set cs_x1 [expr {$tap_x + 0.8}]
set cs_x2 [expr {$cs_x1 + 1.2}]
set spine_x [expr {-$cs_x2 - 1.4}]
set var_y [expr {$mim_top + 1.0 + $var_half_y}]
set row_pitch 11.2
set pair_half [expr {$pair_finger / 2.0}]
set row_y0 [expr {$var_y + 10.2}]
set row_top [expr {$row_y0 + ($pair_rows - 1) * $row_pitch}]
set res_x0 [expr {$bank_left - 1.5}]
set res_y [expr {6.9 + $res_half_y}]
set north [expr {max($res_y + $res_half_y + 1.2, $row_top + 10.0)}]

# Place the bank capacitors
foreach column $columns {
    lassign $capm($column) cx1 cy1 cx2 cy2
    lassign $mim_box($column) bx1 by1 bx2 by2
    place_pair $mim_cell($column) [expr {$cx1 - $bx1 - 0.2}] [expr {$cy1 - $by1 - 0.2}]

    # Add the tank via tab
    pair_rect metal4 [expr {$cx1 - 1.8}] [expr {$mim_y + 1.2}] [expr {$cx1 + 0.4}] [expr {$mim_y + 4.8}]
    pair_rect via4 [expr {$cx1 - 1.7}] [expr {$mim_y + 2.2}] [expr {$cx1 - 0.1}] [expr {$mim_y + 3.8}]
}

# Tie fixed capacitors to vss
if {$fix_w > 0} {
    lassign $capm(f) cx1 cy1 cx2 cy2
    set xf [expr {($cx1 + $cx2) / 2.0}]
    pair_rect metal3 [expr {$xf - 0.4}] 0.1 [expr {$xf + 0.4}] [expr {$mim_y + 0.5}]
    pair_rect via2 [expr {$xf - 0.3}] 0.15 [expr {$xf + 0.3}] 0.85
}

foreach bit {0 1 2} {
    lassign $capm($bit) cx1 cy1 cx2 cy2
    set xs [expr {($cx1 + $cx2) / 2.0}]
    set nf [lindex $sw_nf $bit]
    set pitch $sw_pitch($bit)
    set ring $sw_ring($bit)
    set half [expr {$sw_finger($bit) / 2.0}]
    place_pair $sw_cell($bit) $xs $switch_y

    # Run the switch buses
    set drain_y1 [expr {$switch_y + 2.5}]
    set drain_y2 [expr {$switch_y + 4.0}]
    set source_y1 [expr {$switch_y - 4.0}]
    set source_y2 [expr {$switch_y - 2.5}]
    set strip_left [expr {$xs - $nf / 2.0 * $pitch}]
    pair_rect metal2 [expr {$strip_left - 0.13}] $drain_y1 [expr {$xs + $nf / 2.0 * $pitch + 0.13}] $drain_y2
    pair_rect metal2 [expr {$xs - $ring - 0.06}] $source_y1 [expr {$xs + $nf / 2.0 * $pitch + 0.13}] $source_y2
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$strip_left + $strip * $pitch}]
        if {$strip % 2} {
            pair_strip_via $x [expr {$drain_y1 + 0.1}] [expr {$drain_y2 - 0.1}]
        } else {
            pair_strip_via $x [expr {$source_y1 + 0.1}] [expr {$source_y2 - 0.1}]
        }
    }

    # Tie the ring to vss
    set ring_x [expr {$xs - $ring}]
    pair_rect metal1 [expr {$ring_x - 0.06}] [lindex $track(vss) 0] [expr {$ring_x + 0.23}] \
        [expr {$switch_y + $sw_half_y($bit) - 0.3}]
    pair_rect mcon $ring_x [expr {$switch_y - $sw_half_y($bit) + 0.4}] [expr {$ring_x + 0.17}] \
        [expr {$switch_y + $sw_half_y($bit) - 0.4}]
    pair_rect via1 [expr {$ring_x - 0.045}] [expr {$source_y1 + 0.1}] [expr {$ring_x + 0.215}] [expr {$source_y2 - 0.1}]
    pair_rect via1 [expr {$ring_x - 0.045}] 0.2 [expr {$ring_x + 0.215}] 0.8

    # Route gates to the code track
    set first_gate [expr {$xs - ($nf - 1) / 2.0 * $pitch}]
    set link_x [expr {$xs + $ring + 0.345}]
    lassign $track(code$bit) code_y1 code_y2
    foreach side {1 -1} {
        set y1 [expr {$switch_y + $side * ($half + 0.205)}]
        set y2 [expr {$switch_y + $side * ($half + 0.435)}]
        pair_rect metal1 [expr {$first_gate - 0.145}] $y1 [expr {$link_x + 0.145}] $y2
    }
    pair_rect metal1 [expr {$link_x - 0.145}] $code_y1 [expr {$link_x + 0.145}] \
        [expr {$switch_y + $half + 0.435}]
    pair_rect via1 [expr {$link_x - 0.13}] [expr {$code_y1 + 0.12}] [expr {$link_x + 0.13}] [expr {$code_y1 + 0.38}]
    rect metal2 [expr {$link_x - 0.2}] $code_y1 [expr {-$link_x + 0.2}] $code_y2

    # Drop the bottom plate
    lassign $track(b$bit) b_y1 b_y2
    pair_rect metal3 [expr {$xs - 0.4}] $b_y1 [expr {$xs + 0.4}] [expr {$mim_y + 0.5}]
    pair_rect via2 [expr {$xs - 0.3}] [expr {$drain_y1 + 0.1}] [expr {$xs + 0.3}] [expr {$drain_y2 - 0.1}]
    pair_rect via2 [expr {$xs - 0.3}] $b_y1 [expr {$xs + 0.3}] $b_y2

    # Place the bias resistor
    set xr [expr {$res_x0 - $bit * 2.0}]
    place_pair $res_cell $xr $res_y
    pair_rect metal2 [expr {$xr - 0.145}] $b_y1 [expr {$xs + 0.4}] $b_y2
    set head [expr {$res_l / 2.0 + 1.0}]
    set bottom_end [expr {$res_y - $head}]
    set top_end [expr {$res_y + $head}]
    pair_rect metal1 [expr {$xr - 0.145}] $b_y1 [expr {$xr + 0.145}] $bottom_end
    pair_rect via1 [expr {$xr - 0.13}] [expr {$b_y1 + 0.12}] [expr {$xr + 0.13}] [expr {$b_y1 + 0.38}]
    pair_rect metal1 [expr {$xr - 0.145}] $top_end [expr {$xr + 0.145}] $north
    pair_rect via1 [expr {$xr - 0.13}] [expr {$north - 0.6}] [expr {$xr + 0.13}] [expr {$north - 0.2}]
}

# Run the tank trunk
lassign $capm(2) cx1 cy1 cx2 cy2
lassign $capm([lindex $columns 0]) fx1 fy1 fx2 fy2
pair_rect $tank_metal [expr {$cx1 - 1.9}] [expr {$mim_y + 1.0}] $fx2 [expr {$mim_y + 5.0}]

# Draw the varactors
place_pair $var_cell $spine_x $var_y
set var_half [expr {$var_finger / 2.0}]
set strip_left [expr {$spine_x - $var_nf / 2.0 * $var_pitch}]
for {set strip 0} {$strip <= $var_nf} {incr strip} {
    set x [expr {$strip_left + $strip * $var_pitch}]
    strip_contact $x [expr {$var_y - 0.45}] [expr {$var_y + 0.45}]
    strip_contact [expr {-$x}] [expr {$var_y - 0.45}] [expr {$var_y + 0.45}]
}
foreach side {-1 1} {
    set x [expr {$spine_x + $side * ($var_ring - 0.085)}]
    pair_rect metal1 [expr {$x - 0.145}] [expr {$var_y - 2.1}] [expr {$x + 0.145}] [expr {$var_y + 2.1}]
    pair_rect mcon [expr {$x - 0.085}] [expr {$var_y - 2.0}] [expr {$x + 0.085}] [expr {$var_y + 2.0}]
    pair_rect via1 [expr {$x - 0.13}] [expr {$var_y - 0.45}] [expr {$x + 0.13}] [expr {$var_y + 0.45}]
}
set vtune_left [expr {$spine_x - $var_ring - 0.2}]
rect metal2 $vtune_left [expr {$var_y - 0.6}] [expr {-$vtune_left}] [expr {$var_y + 0.6}]

# Stack the varactor gates
set gate_edge [expr {($var_nf - 1) / 2.0 * $var_pitch + 0.23}]
set bar_y [expr {$var_y + $var_half + 0.205}]
pair_rect metal1 [expr {$spine_x - $gate_edge}] $bar_y [expr {$spine_x + $gate_edge}] [expr {$bar_y + 0.23}]
pair_rect metal1 [expr {$spine_x - 0.9}] $bar_y [expr {$spine_x + 0.9}] [expr {$bar_y + 2.0}]
foreach via {via1 via2 via3 via4} {
    pair_rect $via [expr {$spine_x - 0.8}] [expr {$bar_y + 0.3}] [expr {$spine_x + 0.8}] [expr {$bar_y + 1.9}]
}

# Take vtune down the axis
rect metal3 -0.4 0.0 0.4 [expr {$var_y + 0.6}]
rect via2 -0.3 [expr {$var_y - 0.5}] 0.3 [expr {$var_y + 0.5}]

# Draw the cross-coupled pair
set strap_x1 [expr {-$spine_x - 0.8}]
set strap_x2 [expr {-$spine_x + 0.8}]
for {set row 0} {$row < $pair_rows} {incr row} {
    set yc [expr {$row_y0 + $row * $row_pitch}]

    # Alternate the bus order by row, so that tp and tn see the same wiring
    set sense [expr {$row % 2 ? -1 : 1}]
    set tp_y [list [expr {$yc + $sense * 0.9}] [expr {$yc + $sense * 1.3}]]
    set tn_y [list [expr {$yc - $sense * 1.3}] [expr {$yc - $sense * 0.9}]]
    set inner [list [expr {$yc + $pair_half + 0.55}] [expr {$yc + $pair_half + 0.95}]]
    set outer [list [expr {$yc + $pair_half + 1.75}] [expr {$yc + $pair_half + 2.15}]]
    if {$sense > 0} {
        set gate_tn $inner
        set gate_tp $outer
    } else {
        set gate_tp $inner
        set gate_tn $outer
    }

    for {set unit 0} {$unit < $units} {incr unit} {
        set x [expr {($unit - ($units - 1) / 2.0) * $unit_w}]
        set x [expr {$x + ($x > 0 ? 1 : -1) * $centre_gap / 2.0}]
        set flip [expr {$unit >= $units / 2}]
        place $pair_cell $x $yc [expr {$flip ? "h" : 0}]
        set is_xmp1 [expr {$unit % 2 == 0}]

        # Contact the sources on the outer strips and the drain on the middle one
        foreach strip [list [expr {$x - $pair_pitch}] [expr {$x + $pair_pitch}]] {
            strip_contact $strip [expr {$yc - 0.13}] [expr {$yc + 0.13}]
        }
        set drain_y [expr {$is_xmp1 ? $tp_y : $tn_y}]
        set y1 [expr {min([lindex $drain_y 0], [lindex $drain_y 1]) + 0.07}]
        set y2 [expr {max([lindex $drain_y 0], [lindex $drain_y 1]) - 0.07}]
        strip_contact $x $y1 $y2

        # Join the two gates over the drain end, so that only the top contact is used
        rect poly [expr {$x - $pair_pitch / 2.0 - $pair_l / 2.0}] [expr {$yc + $pair_half + 0.09}] \
            [expr {$x + $pair_pitch / 2.0 + $pair_l / 2.0}] [expr {$yc + $pair_half + 0.3}]

        # Route the top gate contact
        set offset [expr {$flip ? -$pair_pitch / 2.0 : $pair_pitch / 2.0}]
        set px [expr {$x + $offset}]
        set track_y [expr {$is_xmp1 ? $gate_tn : $gate_tp}]
        set via_y [expr {([lindex $track_y 0] + [lindex $track_y 1]) / 2.0}]
        rect metal1 [expr {$px - 0.145}] [expr {$yc + $pair_half + 0.205}] [expr {$px + 0.145}] [expr {$via_y + 0.25}]
        rect via1 [expr {$px - 0.13}] [expr {$via_y - 0.13}] [expr {$px + 0.13}] [expr {$via_y + 0.13}]

        # Pad the unused bottom contact to metal1's least area
        set px [expr {$x - $offset}]
        rect metal1 [expr {$px - 0.145}] [expr {$yc - $pair_half - 0.535}] [expr {$px + 0.145}] \
            [expr {$yc - $pair_half - 0.205}]
    }

    # Run the row buses
    set last [expr {$array_half - $unit_w / 2.0}]
    rect metal2 [expr {-$cs_x2 + 0.1}] [expr {$yc - 0.2}] [expr {$cs_x2 - 0.1}] [expr {$yc + 0.2}]
    rect metal2 [expr {-$strap_x2 + 0.2}] [lindex $tp_y 0] [expr {$last + 0.13}] [lindex $tp_y 1]
    rect metal2 [expr {-$last - 0.13}] [lindex $tn_y 0] [expr {$strap_x2 - 0.2}] [lindex $tn_y 1]
    lassign $gate_tp y1 y2
    rect metal2 [expr {-$strap_x2 + 0.2}] $y1 [expr {$last + $pair_pitch}] $y2
    rect via2 [expr {-$strap_x2 + 0.2}] $y1 [expr {-$strap_x1 - 0.2}] $y2
    lassign $gate_tn y1 y2
    rect metal2 [expr {-$last - $pair_pitch}] $y1 [expr {$strap_x2 - 0.2}] $y2
    rect via2 [expr {$strap_x1 + 0.2}] $y1 [expr {$strap_x2 - 0.2}] $y2
    set y1 [expr {min([lindex $tp_y 0], [lindex $tp_y 1])}]
    set y2 [expr {max([lindex $tp_y 0], [lindex $tp_y 1])}]
    rect via2 [expr {-$strap_x2 + 0.2}] $y1 [expr {-$strap_x1 - 0.2}] $y2
    rect via2 [expr {$strap_x1 + 0.2}] [expr {2 * $yc - $y2}] [expr {$strap_x2 - 0.2}] [expr {2 * $yc - $y1}]
    pair_rect via2 [expr {-$cs_x2 + 0.15}] [expr {$yc - 0.2}] [expr {-$cs_x1 - 0.15}] [expr {$yc + 0.2}]
    foreach x [list [expr {-$tap_x}] 0.0 $tap_x] {
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }

    # Stack the tank straps
    pair_rect via3 [expr {-$strap_x2}] [expr {$yc - 0.8}] [expr {-$strap_x1}] [expr {$yc + 0.8}]
    pair_rect via4 [expr {-$strap_x2}] [expr {$yc - 0.8}] [expr {-$strap_x1}] [expr {$yc + 0.8}]
}

# Draw the n-well, tapped to cs
set pair_y1 [expr {$row_y0 - $pair_half - 1.0}]
set pair_y2 [expr {$row_top + $pair_half + 2.4}]
rect nwell [expr {-$tap_x - 0.75}] $pair_y1 [expr {$tap_x + 0.75}] $pair_y2
foreach x [list [expr {-$tap_x}] 0.0 $tap_x] {
    rect nsd [expr {$x - 0.4}] [expr {$row_y0 - $pair_half - 0.5}] [expr {$x + 0.4}] [expr {$row_top + $pair_half + 0.5}]
    rect li [expr {$x - 0.165}] [expr {$row_y0 - $pair_half - 0.3}] [expr {$x + 0.165}] [expr {$row_top + $pair_half + 0.3}]
    rect metal1 [expr {$x - 0.145}] [expr {$row_y0 - $pair_half - 0.3}] [expr {$x + 0.145}] [expr {$row_top + $pair_half + 0.3}]
    rect nsc [expr {$x - 0.085}] [expr {$row_y0 - $pair_half - 0.2}] [expr {$x + 0.085}] [expr {$row_top + $pair_half + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$row_y0 - $pair_half - 0.2}] [expr {$x + 0.085}] [expr {$row_top + $pair_half + 0.2}]
}

# Run the cs and tank straps
set cs_top [expr {$row_top + $pair_half + 2.7}]
pair_rect metal3 [expr {-$cs_x2}] [expr {$row_y0 - 0.6}] [expr {-$cs_x1}] [expr {$cs_top + 1.2}]
rect metal3 [expr {-$cs_x2}] $cs_top $cs_x2 [expr {$cs_top + 1.2}]
rect metal3 -0.6 $cs_top 0.6 $north
pair_rect metal3 [expr {-$strap_x2}] [expr {$row_y0 - $pair_half - 0.5}] [expr {-$strap_x1}] \
    [expr {$row_top + $pair_half + 2.15}]
pair_rect $tank_metal [expr {$spine_x - $tank_width / 2.0}] [expr {$mim_y + 1.0}] \
    [expr {$spine_x + $tank_width / 2.0}] $north

# Run the north bias line
rect metal2 [expr {$res_x0 - 4.3}] [expr {$north - 0.8}] [expr {-$res_x0 + 4.3}] $north

# Label ports in schematic order
set spine_x1 [expr {$spine_x - $tank_width / 2.0}]
set spine_x2 [expr {$spine_x + $tank_width / 2.0}]
port_label tp $tank_metal 1 $spine_x1 [expr {$north - 1.0}] $spine_x2 $north
port_label tn $tank_metal 2 [expr {-$spine_x2}] [expr {$north - 1.0}] [expr {-$spine_x1}] $north
port_label cs metal3 3 -0.6 [expr {$north - 1.0}] 0.6 $north
port_label vtune metal3 4 -0.4 0.0 0.4 1.0
port_label code0 metal3 5 -2.3 0.0 -1.7 1.0
port_label code1 metal3 6 1.7 0.0 2.3 1.0
port_label code2 metal3 7 -3.9 0.0 -3.3 1.0
port_label vbank metal2 8 2.0 [expr {$north - 0.8}] 4.0 $north
port_label vss metal2 9 4.0 0.0 6.0 1.0

# Finish the south tracks
foreach {bit x} {0 -2.0 1 2.0 2 -3.6} {
    lassign $track(code$bit) y1 y2
    rect metal3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] $y2
    rect via2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}
rect metal2 [expr {$bank_left - 0.2}] 0.0 [expr {-$bank_left + 0.2}] 1.0

select top cell
puts "vco_core: [llength [cellname list children vco_core]] device cells, bbox [box values]"
gds write $out_dir/vco_core.gds
puts "wrote $out_dir/vco_core.gds"
quit -noprompt
