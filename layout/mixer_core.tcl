# mixer_core layout

# Sizes in um, as in cells/mixer_core.sch; dummy_w 0 draws no hold dummies
set switch_w       2.0
set switch_l       0.13
set dummy_w        0
set driver_l       0.13
set input_w        8.0
set input_nf       4
set cascode_w      16.0
set cascode_nf     8
set tail_w         32.0
set tail_nf        16
set tail_l         0.26
set input_side     8.11
set tank_side      5.11
set coupling_side  6.27

# Spacings in um
set mid_gap    0.18
set inner_gap  0.6
set pair_gap   0.5
set track_w    0.4
set track_gap  0.3
set ring_w     0.5
set plate_gap  0.3
set input_gap  0.8
set top_inset  0.2

# Output folder, build/ unless LAYOUT_DIR is set
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build"}]

# Snap a length to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Every quadrant is drawn in local coordinates, x from the core centre towards
# the cell edge and y from the centre line outwards. The signs fx and fy turn
# them into cell coordinates, so the quadrants differ only in their track vias
# and labels.
set fx -1
set fy 1

proc place {x0 y0 x1 y1} {
    global fx fy
    set a [snap [expr {$fx * $x0}]]
    set b [snap [expr {$fx * $x1}]]
    set c [snap [expr {$fy * $y0}]]
    set d [snap [expr {$fy * $y1}]]
    box values [expr {min($a, $b)}]um [expr {min($c, $d)}]um \
        [expr {max($a, $b)}]um [expr {max($c, $d)}]um
}

proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

# Port numbers follow the pin order of the schematic
set pin_order {d1p d2p d1m d2m b1p b2p b1m b2m nstarve o1p o2p o1m o2m
    g1p g2p g1m g2m rfp rfm hp hm vdd vss}
proc pin {name layer x0 y0 x1 y1} {
    global pin_order
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make [expr {[lsearch -exact $pin_order $name] + 1}]
}

# Via stack from Metal1 up to the metal numbered top
proc stack {x y top} {
    set pads {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set level 0} {$level < $top} {incr level} {
        rect [lindex $pads $level] [expr {$x - 0.2}] [expr {$y - 0.2}] \
            [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level 0} {$level < $top - 1} {incr level} {
        rect [lindex $cuts $level] [expr {$x - 0.13}] [expr {$y - 0.13}] \
            [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Metal1 strip over one contact column
proc strip {x y0 y1} {
    rect m1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y1
}

# Switch strips and their tracks
set gate_y0 [expr {$mid_gap / 2.0}]
set gate_y1 [expr {$gate_y0 + $switch_l}]
set cont_y0 [expr {$gate_y1 + 0.11}]
set cont_y1 [expr {$cont_y0 + 0.16}]
set strip_y1 [expr {$cont_y1 + 0.07}]
set inner_x0 [expr {$inner_gap / 2.0}]
set outer_x0 [expr {$inner_x0 + $switch_w + $pair_gap}]
set outer_x1 [expr {$outer_x0 + $switch_w}]
set dummy_y0 [expr {$strip_y1 + 0.25}]
set dummy_gate_y0 [expr {$dummy_y0 + 0.34}]
set dummy_y1 [expr {$dummy_w > 0 ? $dummy_y0 + 0.81 : $strip_y1}]
set near_y0 [expr {$dummy_y1 + 0.3}]
set far_y0 [expr {$near_y0 + $track_w + $track_gap}]
set far_y1 [expr {$far_y0 + $track_w}]

# Gate contact and feed stack beside the outer strip. The TopVia1 of the feed
# must keep 1.17 um from the MIM contact, and the TopMetal1 tabs of the two
# stacked capacitors 1.64 um from each other.
set pc_x0 [expr {$outer_x1 + 0.25}]
set feed_x0 [expr {$pc_x0 + 0.53}]
set tab_y0 0.82
set tab_y1 [expr {$tab_y0 + 1.64}]
set island_y0 [expr {$tab_y0 + 0.32}]
set island_yc [expr {$island_y0 + 0.31}]

# Tank capacitors over the tail, P and M on one vss plate. Their top
# plates keep 1.64 um of TopMetal1 from the gate tab and from each other.
set tank_mim_x0 [expr {0.82 + $top_inset}]
set tank_mim_x1 [expr {$tank_mim_x0 + $tank_side}]
set tank_mim_y0 [expr {$tab_y1 + 1.64 - $top_inset}]
set tank_lift_y0 [expr {$coupling_side - $tank_side + 1.1 + 1.64 + 0.32 + 1.32 + $top_inset}]
if {$tank_lift_y0 > $tank_mim_y0} {set tank_mim_y0 $tank_lift_y0}
set tank_mim_y1 [expr {$tank_mim_y0 + $tank_side}]
set tank_plate_x1 [expr {$tank_mim_x1 + 0.6}]
set tank_plate_y0 [expr {$tank_mim_y0 - 0.6}]
set tank_plate_y1 [expr {$tank_mim_y1 + 0.6}]

# Coupling capacitor, bottom plate on the drain
# The cascode tap keeps its Metal3 clear of the tail taps whatever the tank size.
set plate_x0 [expr {max($tank_plate_x1 + $plate_gap, 7.64)}]
set mim_x0 [expr {$plate_x0 + 0.6}]
set mim_x1 [expr {$mim_x0 + $coupling_side}]
set mim_y0 1.1
set mim_y1 [expr {$mim_y0 + $coupling_side}]
set plate_x1 [expr {$mim_x1 + 0.6}]
set plate_y0 [expr {$mim_y0 - 0.6}]
set plate_y1 [expr {$mim_y1 + 0.6}]

# Input capacitor, bottom plate on the pair gate
set input_plate_x0 [expr {$plate_x1 + $input_gap}]
set input_mim_x0 [expr {$input_plate_x0 + 0.6}]
set input_mim_x1 [expr {$input_mim_x0 + $input_side}]
set input_mim_y1 [expr {$mim_y0 + $input_side}]
set input_plate_x1 [expr {$input_mim_x1 + 0.6}]
set input_plate_y1 [expr {$input_mim_y1 + 0.6}]

# The drain reaches the tank top plate through a TopVia1 above the coupling
# capacitor, 1.64 um clear of its top plate.
set link_y0 [expr {$mim_y1 - $top_inset + 1.64 + 0.32}]

# Driver rows: low bars under the rows, gate bars, then drain and source bars
set input_fw [expr {$input_w / $input_nf}]
set cascode_fw [expr {$cascode_w / $cascode_nf}]
set tail_fw [expr {$tail_w / $tail_nf}]
set low_y0 [expr {$far_y1 + 0.22}]
set low_y1 [expr {$low_y0 + 0.3}]
set row_y0 [expr {$low_y1 + 0.36}]
set row_y1 [expr {$row_y0 + max($input_fw, $cascode_fw, $tail_fw)}]
set bar_y0 [expr {$row_y1 + 0.25}]
set bar_y1 [expr {$bar_y0 + 0.3}]
set tap_y [expr {$bar_y0 + 0.15}]
set drain_y [expr {$tap_y + 0.55}]
set source_y [expr {$drain_y + 0.7}]

# Cascode under the coupling capacitor, its drain stack on the plate margin
# and its gate tap towards the centre. The pair sits under the input
# capacitor with its gate stack on that plate margin.
set drain_x [expr {$plate_x0 + 0.3}]
set cascode_x0 [expr {$plate_x0 + 0.26}]
set vdd_x [expr {$cascode_x0 - 0.8}]
set b_x [expr {$input_plate_x0 + 0.3}]
set input_x0 [expr {$b_x + 0.36}]

# Ring inner edges, the cell edge under the outermost plates
set ring_x [expr {$input_plate_x1 - $ring_w}]
set ring_y [expr {max($tank_plate_y1, $input_plate_y1) - $ring_w}]

# Diffusion, contacts and gates of a finger device from x0, gates up to the
# gate bar; returns the column centres
proc fingers {x0 count width length} {
    global row_y0 bar_y1
    set pitch [expr {$length + 0.38}]
    set y1 [expr {$row_y0 + $width}]
    rect ndiff $x0 $row_y0 [expr {$x0 + 0.68 + $count * $length + ($count - 1) * 0.38}] $y1
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.15 + $k * $pitch}]
        rect ndc [expr {$x - 0.08}] [expr {$row_y0 + 0.07}] [expr {$x + 0.08}] [expr {$y1 - 0.07}]
        lappend columns $x
        if {$k < $count} {
            rect poly [expr {$x + 0.19}] [expr {$row_y0 - 0.18}] \
                [expr {$x + 0.19 + $length}] $bar_y1
        }
    }
    return $columns
}

# Gate bar over the fingers from x0 to x1
proc gate_bar {x0 x1} {
    global bar_y0 bar_y1
    rect poly $x0 $bar_y0 $x1 $bar_y1
}

# Poly contact on a gate bar with its stack up to the metal numbered top
proc gate_tap {x top} {
    global bar_y0 bar_y1 tap_y
    rect poly [expr {$x - 0.15}] $bar_y0 [expr {$x + 0.15}] $bar_y1
    rect pc [expr {$x - 0.08}] [expr {$tap_y - 0.08}] [expr {$x + 0.08}] [expr {$tap_y + 0.08}]
    stack $x $tap_y $top
}

# Capacitor between Metal5 and TopMetal1
proc capacitor {x0 y0 side} {
    global top_inset
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + $top_inset}] [expr {$y0 + $top_inset}] \
        [expr {$x1 - $top_inset}] [expr {$y1 - $top_inset}]
}

# Draw the four quadrants
drc off
load mixer_core
foreach side {p m} {
    foreach half {hold rf} {
        puts "drawing quadrant $side $half"
        set fx [expr {$side eq "p" ? -1 : 1}]
        set fy [expr {$half eq "hold" ? 1 : -1}]
        set phase [expr {$half eq "hold" ? 1 : 2}]

        # Switch strips
        foreach x0 [list $inner_x0 $outer_x0] {
            set x1 [expr {$x0 + $switch_w}]
            rect ndiff $x0 0 $x1 $strip_y1
            rect ndc [expr {$x0 + 0.07}] $cont_y0 [expr {$x1 - 0.07}] $cont_y1
            rect m1 [expr {$x0 + 0.02}] $cont_y0 [expr {$x1 - 0.02}] $far_y1
        }
        rect poly [expr {$inner_x0 - 0.18}] $gate_y0 [expr {$pc_x0 + 0.23}] $gate_y1
        rect poly [expr {$pc_x0 - 0.07}] $gate_y0 [expr {$pc_x0 + 0.23}] [expr {$gate_y0 + 0.3}]
        rect pc $pc_x0 [expr {$gate_y0 + 0.07}] [expr {$pc_x0 + 0.16}] [expr {$gate_y0 + 0.23}]

        # Hold dummies, one on each strip, gated from the G1 contact
        if {$half eq "hold" && $dummy_w > 0} {
            foreach x0 [list $inner_x0 $outer_x0] {
                set x0 [expr {$x0 + ($switch_w - $dummy_w) / 2.0}]
                set x1 [expr {$x0 + $dummy_w}]
                rect ndiff $x0 $dummy_y0 $x1 $dummy_y1
                rect ndc [expr {$x0 + 0.07}] [expr {$dummy_y0 + 0.07}] \
                    [expr {$x1 - 0.07}] [expr {$dummy_y0 + 0.23}]
                rect ndc [expr {$x0 + 0.07}] [expr {$dummy_y1 - 0.23}] \
                    [expr {$x1 - 0.07}] [expr {$dummy_y1 - 0.07}]
            }
            set dummy_gate_y1 [expr {$dummy_gate_y0 + $switch_l}]
            rect poly [expr {$inner_x0 + ($switch_w - $dummy_w) / 2.0 - 0.18}] $dummy_gate_y0 \
                [expr {$pc_x0 + 0.23}] $dummy_gate_y1
            rect poly [expr {$pc_x0 - 0.07}] $gate_y0 [expr {$pc_x0 + 0.23}] $dummy_gate_y1
        }

        # Tracks; the outer strips take the near one. The RF tracks span the core,
        # the hold tracks cross over at the centre, drawn below.
        if {$half eq "rf"} {
            rect m2 0 $near_y0 $outer_x1 [expr {$near_y0 + $track_w}]
            rect m2 0 $far_y0 $outer_x1 $far_y1
        }
        foreach x0 [list $outer_x0 $inner_x0] y0 [list $near_y0 $far_y0] {
            rect via1 [expr {$x0 + 0.15}] [expr {$y0 + 0.07}] \
                [expr {$x0 + $switch_w - 0.15}] [expr {$y0 + $track_w - 0.07}]
        }
        if {$side eq "p"} {
            set names [expr {$half eq "hold" ? {hp hm} : {rfp rfm}}]
            pin [lindex $names 0] m2 $outer_x0 $near_y0 $outer_x1 [expr {$near_y0 + $track_w}]
            pin [lindex $names 1] m2 $outer_x0 $far_y0 $outer_x1 $far_y1
        }

        # Gate feed up to the top plate
        set feed_xc [expr {$feed_x0 + 0.31}]
        rect m1 [expr {$pc_x0 - 0.05}] [expr {$gate_y0 + 0.05}] \
            [expr {$feed_xc + 0.2}] [expr {$gate_y0 + 0.25}]
        rect m1 [expr {$feed_xc - 0.2}] [expr {$gate_y0 + 0.05}] \
            [expr {$feed_xc + 0.2}] [expr {$island_yc + 0.2}]
        stack $feed_xc $island_yc 5
        rect m5 $feed_x0 $island_y0 [expr {$feed_x0 + 0.62}] [expr {$island_y0 + 0.62}]
        rect via5 $feed_x0 $island_y0 [expr {$feed_x0 + 0.62}] [expr {$island_y0 + 0.62}]
        rect m6 [expr {$feed_x0 - 0.32}] $tab_y0 [expr {$mim_x0 + $top_inset + 1.64}] $tab_y1
        pin g$phase$side m1 [expr {$pc_x0 - 0.05}] [expr {$gate_y0 + 0.05}] \
            [expr {$feed_xc + 0.2}] [expr {$gate_y0 + 0.25}]

        # Capacitors
        capacitor $mim_x0 $mim_y0 $coupling_side
        capacitor $tank_mim_x0 $tank_mim_y0 $tank_side
        capacitor $input_mim_x0 $mim_y0 $input_side
        rect m5 0 $tank_plate_y0 $tank_mim_x0 $tank_plate_y1
        pin d$phase$side m6 [expr {$input_mim_x0 + 1.0}] [expr {$mim_y0 + 1.0}] \
            [expr {$input_mim_x0 + 2.0}] [expr {$mim_y0 + 2.0}]

        # Drain link from the coupling plate to the tank top plate
        rect m5 $plate_x0 $plate_y1 [expr {$plate_x0 + 0.62}] [expr {$link_y0 + 0.62}]
        rect via5 $plate_x0 $link_y0 [expr {$plate_x0 + 0.62}] [expr {$link_y0 + 0.62}]
        rect m6 [expr {$tank_mim_x1 - 0.6}] [expr {$link_y0 - 0.32}] \
            [expr {$plate_x0 + 0.94}] [expr {$link_y0 + 1.32}]
        pin o$phase$side m6 [expr {$tank_mim_x1 + 0.1}] [expr {$link_y0 - 0.2}] \
            [expr {$plate_x0 - 0.4}] [expr {$link_y0 + 1.1}]

        # Tail half, sources down to the vss bar, drains up to the s bar
        set columns [fingers -0.15 [expr {$tail_nf / 2}] $tail_fw $tail_l]
        set tail_y1 [expr {$row_y0 + $tail_fw}]
        set k 0
        foreach x $columns {
            if {$k % 2 == 0} {
                strip $x $low_y0 [expr {$tail_y1 - 0.02}]
            } else {
                strip $x [expr {$row_y0 + 0.02}] [expr {$source_y + 0.15}]
            }
            incr k
        }
        set tail_s_x [lindex $columns end-1]
        rect m1 0 $low_y0 [expr {[lindex $columns end] + 0.08}] $low_y1
        rect m1 0 [expr {$source_y - 0.15}] [expr {$tail_s_x + 0.08}] [expr {$source_y + 0.15}]
        gate_bar 0 [expr {[lindex $columns end] - 0.19}]
        gate_tap 0 4
        rect m4 -0.2 0 0.2 $tap_y

        # Tail sources to the tank plate, and the plate to the ring
        set vss_x [lindex $columns 2]
        stack $vss_x [expr {$low_y0 + 0.26}] 5
        rect m5 0 [expr {$low_y0 + 0.06}] [expr {$vss_x + 0.2}] $tank_plate_y0
        set ring_stack_x [expr {($tank_mim_x0 + $tank_mim_x1) / 2.0}]
        stack $ring_stack_x [expr {$tank_plate_y1 - 0.3}] 5
        rect m1 [expr {$ring_stack_x - 0.2}] [expr {$tank_plate_y1 - 0.3}] \
            [expr {$ring_stack_x + 0.2}] [expr {$ring_y + $ring_w}]

        # Cascode, sources down to the c bar, drains up to the o bar
        set columns [fingers $cascode_x0 $cascode_nf $cascode_fw $driver_l]
        set cascode_y1 [expr {$row_y0 + $cascode_fw}]
        set k 0
        foreach x $columns {
            if {$k % 2 == 0} {
                strip $x $low_y0 [expr {$cascode_y1 - 0.02}]
            } else {
                strip $x [expr {$row_y0 + 0.02}] [expr {$drain_y + 0.15}]
            }
            incr k
        }
        set c_x0 [expr {[lindex $columns 0] - 0.08}]
        rect m1 [expr {$drain_x - 0.2}] [expr {$drain_y - 0.15}] \
            [expr {[lindex $columns end-1] + 0.08}] [expr {$drain_y + 0.15}]
        stack $drain_x $drain_y 5
        gate_bar $vdd_x [expr {[lindex $columns end] - 0.19}]
        gate_tap $vdd_x 3
        rect m3 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] $tap_y
        rect m3 0 0 [expr {$vdd_x + 0.2}] 0.1

        # Pair, drains down to the c bar, sources up to the s bar
        set columns [fingers $input_x0 $input_nf $input_fw $driver_l]
        set input_y1 [expr {$row_y0 + $input_fw}]
        set k 0
        foreach x $columns {
            if {$k % 2 == 0} {
                strip $x [expr {$row_y0 + 0.02}] [expr {$source_y + 0.15}]
            } else {
                strip $x $low_y0 [expr {$input_y1 - 0.02}]
            }
            incr k
        }
        rect m1 $c_x0 $low_y0 [expr {[lindex $columns end-1] + 0.08}] $low_y1
        rect m1 [expr {[lindex $columns 0] - 0.08}] [expr {$source_y - 0.15}] \
            [expr {[lindex $columns end] + 0.08}] [expr {$source_y + 0.15}]
        gate_bar $b_x [expr {[lindex $columns end] - 0.19}]
        gate_tap $b_x 5
        pin b$phase$side m1 [expr {$b_x - 0.2}] [expr {$tap_y - 0.2}] \
            [expr {$b_x + 0.2}] [expr {$tap_y + 0.2}]

        # s route from the pair to the tail
        set s_x [lindex $columns 2]
        stack $s_x $source_y 3
        stack $tail_s_x $source_y 3
        rect m3 [expr {$tail_s_x - 0.2}] [expr {$source_y - 0.2}] \
            [expr {$s_x + 0.2}] [expr {$source_y + 0.2}]

        # Substrate ring
        rect psd 0 $ring_y [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]
        rect psd $ring_x 0 [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]
        rect m1 0 $ring_y [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]
        rect m1 $ring_x 0 [expr {$ring_x + $ring_w}] [expr {$ring_y + $ring_w}]
        rect psc 0 [expr {$ring_y + 0.07}] [expr {$ring_x + $ring_w - 0.07}] [expr {$ring_y + $ring_w - 0.07}]
        rect psc [expr {$ring_x + 0.07}] 0 [expr {$ring_x + $ring_w - 0.07}] [expr {$ring_y + $ring_w - 0.07}]
    }
}

# Hold crossover: hp runs near on the P side and far on the M side, hm the
# other way round, so both see the same tracks. hp jogs on Metal2 and hm
# bridges over it on Metal3.
set fx 1
set fy 1
set near_y1 [expr {$near_y0 + $track_w}]
rect m2 -$outer_x1 $near_y0 0.1 $near_y1
rect m2 -0.1 $near_y0 0.1 $far_y1
rect m2 -0.1 $far_y0 $outer_x1 $far_y1
rect m2 -$outer_x1 $far_y0 -0.35 $far_y1
rect m2 0.35 $near_y0 $outer_x1 $near_y1
rect m3 -0.71 $far_y0 0.71 $far_y1
rect m3 0.35 $near_y0 0.71 $far_y1
rect via2 -0.66 [expr {$far_y0 + 0.07}] -0.4 [expr {$far_y1 - 0.07}]
rect via2 0.4 [expr {$near_y0 + 0.07}] 0.66 [expr {$near_y1 - 0.07}]

# Shared labels
set fx -1
pin nstarve m4 -0.2 [expr {$low_y0 - 0.2}] 0.2 [expr {$low_y0 + 0.2}]
pin vdd m3 [expr {$vdd_x - 1.2}] -0.1 [expr {$vdd_x - 0.4}] 0.1
pin vss m1 [expr {$ring_x}] -0.2 [expr {$ring_x + $ring_w}] 0.2

# Write the cell
select top cell
puts "cell bounding box [box values]"
file mkdir $out_dir
cd $out_dir
save mixer_core
gds write mixer_core
puts "wrote [file join [pwd] mixer_core.gds]"
quit -noprompt
