# mixer_core layout

# Sizes in um, as in cells/mixer_core.sch; dummy_w 0 draws no hold dummies
set switch_w   2.0
set switch_l   0.13
set dummy_w    0
set driver_nw  2.3
set driver_nf  1
set driver_pw  5.06
set driver_pf  2
set cap_side   5.1

# Spacings in um
set mid_gap    0.18
set inner_gap  0.6
set pair_gap   0.5
set track_w    0.4
set track_gap  0.3
set ring_w     0.5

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

set port_index 0
proc pin {name layer x0 y0 x1 y1} {
    global port_index
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr port_index]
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

# Driver fingers
set finger_pitch [expr {0.16 + 2 * 0.11 + 0.13}]
set pf_w [snap [expr {$driver_pw / $driver_pf}]]
set nf_w [snap [expr {$driver_nw / $driver_nf}]]
set finger_max [expr {max($driver_pf, $driver_nf)}]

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
set island_y0 [expr {$tab_y0 + 0.32}]
set island_yc [expr {$island_y0 + 0.31}]

# Coupling capacitor
set plate_x0 [expr {$feed_x0 + 0.95}]
set mim_x0 [expr {$plate_x0 + 0.6}]
set mim_x1 [expr {$mim_x0 + $cap_side}]
set mim_y0 0.72
set mim_y1 [expr {$mim_y0 + $cap_side}]
set plate_x1 [expr {$mim_x1 + 0.6}]
set plate_y0 [expr {$mim_y0 - 0.6}]
set plate_y1 [expr {$mim_y1 + 0.6}]

# Last driver, pMOS next to the centre line and nMOS next to the ring. Its
# output stack lands 0.81 um or more off the MIM, because Via4 must not touch
# the bottom plate under the dielectric (MIM.i).
set out_x [expr {$mim_x1 + 0.99}]
set drv_x0 [expr {$out_x + 0.7}]
set drv_x1 [expr {$drv_x0 + $finger_max * $finger_pitch + 0.3}]
set p_y0 0.5
set p_y1 [expr {$p_y0 + $pf_w}]
set bar_y [expr {$p_y1 + 0.4}]
set n_y0 [expr {$p_y1 + 0.8}]
set n_y1 [expr {$n_y0 + $nf_w}]
set vdd_x [expr {$drv_x0 - 0.3}]

# Ring inner edges
set ring_x [expr {$drv_x1 + 0.76}]
set ring_y [expr {max($n_y1 + 0.4, $plate_y1 + 0.3, $far_y1 + 0.4)}]

# Diffusion and contact columns of one driver device
proc device {diff cont y0 y1 fingers} {
    global drv_x0 finger_pitch
    set x1 [expr {$drv_x0 + $fingers * $finger_pitch + 0.3}]
    rect $diff $drv_x0 $y0 $x1 $y1
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$drv_x0 + 0.07 + $k * $finger_pitch}]
        rect $cont $x [expr {$y0 + 0.07}] [expr {$x + 0.16}] [expr {$y1 - 0.07}]
    }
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
        rect m6 [expr {$feed_x0 - 0.32}] $tab_y0 [expr {$mim_x0 + 1.0}] [expr {$tab_y0 + 1.64}]
        pin g$phase$side m1 [expr {$pc_x0 - 0.05}] [expr {$gate_y0 + 0.05}] \
            [expr {$feed_xc + 0.2}] [expr {$gate_y0 + 0.25}]

        # Coupling capacitor, top plate on the gate bus
        rect m5 $plate_x0 $plate_y0 $plate_x1 $plate_y1
        rect mimcap $mim_x0 $mim_y0 $mim_x1 $mim_y1
        rect mimcc [expr {$mim_x0 + 0.2}] [expr {$mim_y0 + 0.2}] \
            [expr {$mim_x1 - 0.2}] [expr {$mim_y1 - 0.2}]

        # Driver well and vdd tap
        rect nwell [expr {$drv_x0 - 0.31}] 0 [expr {$drv_x1 + 0.31}] [expr {$p_y1 + 0.31}]
        rect nsd $drv_x0 0 $drv_x1 0.15
        rect nsc [expr {$drv_x0 + 0.07}] 0 [expr {$drv_x1 - 0.07}] 0.08
        rect m1 [expr {$vdd_x - 0.2}] 0 $drv_x1 0.2
        stack $vdd_x 0 3
        rect m3 0 0 [expr {$vdd_x + 0.2}] 0.15

        # Driver devices, sources on even columns
        device pdiff pdc $p_y0 $p_y1 $driver_pf
        device ndiff ndc $n_y0 $n_y1 $driver_nf
        for {set k 0} {$k <= $finger_max} {incr k} {
            set x [expr {$drv_x0 + 0.07 + $k * $finger_pitch}]
            if {$k <= $driver_pf} {
                if {$k % 2 == 0} {
                    rect m1 $x 0 [expr {$x + 0.16}] [expr {$p_y1 - 0.02}]
                } else {
                    rect m1 $x [expr {$p_y0 + 0.02}] [expr {$x + 0.16}] [expr {$bar_y + 0.1}]
                }
            }
            if {$k <= $driver_nf} {
                if {$k % 2 == 0} {
                    rect m1 $x [expr {$n_y0 + 0.02}] [expr {$x + 0.16}] [expr {$ring_y + 0.1}]
                } else {
                    rect m1 $x [expr {$bar_y - 0.1}] [expr {$x + 0.16}] [expr {$n_y1 - 0.02}]
                }
            }
            if {$k < $finger_max} {
                set gate_x [expr {$x + 0.27}]
                set top [expr {$k < $driver_nf ? $n_y1 + 0.18 : $bar_y + 0.1}]
                set bottom [expr {$k < $driver_pf ? $p_y0 - 0.18 : $bar_y - 0.1}]
                rect poly $gate_x $bottom [expr {$gate_x + 0.13}] $top
            }
        }

        # Input contact and output to the bottom plate
        set pad_x [expr {$drv_x1 + 0.2}]
        rect poly [expr {$drv_x0 + 0.34}] [expr {$bar_y - 0.1}] [expr {$pad_x + 0.23}] [expr {$bar_y + 0.1}]
        rect poly [expr {$pad_x - 0.07}] [expr {$bar_y - 0.15}] [expr {$pad_x + 0.23}] [expr {$bar_y + 0.15}]
        rect pc $pad_x [expr {$bar_y - 0.08}] [expr {$pad_x + 0.16}] [expr {$bar_y + 0.08}]
        rect m1 [expr {$pad_x - 0.08}] [expr {$bar_y - 0.17}] [expr {$pad_x + 0.26}] [expr {$bar_y + 0.17}]
        pin d$phase$side m1 [expr {$pad_x - 0.08}] [expr {$bar_y - 0.17}] \
            [expr {$pad_x + 0.26}] [expr {$bar_y + 0.17}]
        set last_drain [expr {$drv_x0 + 0.23 + (($finger_max - 1) | 1) * $finger_pitch}]
        rect m1 [expr {$out_x - 0.2}] [expr {$bar_y - 0.1}] $last_drain [expr {$bar_y + 0.1}]
        stack $out_x $bar_y 5
        rect m5 [expr {$plate_x1 - 0.1}] [expr {min($bar_y - 0.2, $plate_y1 - 1.0)}] \
            [expr {$out_x + 0.2}] [expr {max($bar_y + 0.2, $plate_y0 + 1.0)}]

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

# Supply labels
set fx -1
pin vdd m3 [expr {$vdd_x - 0.2}] -0.15 [expr {$vdd_x + 0.2}] 0.15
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
