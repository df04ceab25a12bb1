# Reference servo bias layout

set output build/layout/dac_bias.gds

# Mirror rows, the upper one flipped so that both gate bars meet at the shared ring side
set mirror_row_y {0 5.26}
set mirror_pitch 4.29
set mirror_drains {{A B C C B A} {C A B B A C}}

# Small devices between the mirror and the top row
set lift_at {-28.0 12.4}
set diode_at {-22.675 11.0}
set pmirror_at {-8.0 11.9}
set cascode_at {28.0 11.6}

# Replica column, drawn as one column of the array
set replica_at {-17.2 21.0}
set cascode_y 6.51
set switch_y 10.925
set switch_x 1.1

# Resistor row, left to right, and the VCAS capacitor over it
set resistor_x0 2.675
set resistor_y 29.0
set resistor_pitch 3.98
set resistors {dummy r1e r1d r2 r1c r1b r1a dummy}
set capacitor_at {16.6 29.0}

# IREF filter resistor below the mirror
set filter_y -5.3

# Supply spines on metal 3 at both ends of the mirror
set spine_x {-31.8 32.4}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a port, and stop if Magic did not make it one
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
    if {[port $name index] eq ""} {
        fail "$name is not a port"
    }
}

proc tag {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

# Place a generated device with its centre at x y, turned as asked
proc place {name device params x y {turn none}} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $params {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    switch $turn {
        flip {upsidedown}
        mirror {sideways}
        rotate {clockwise 90}
    }
    lassign [box values] x0 y0 x1 y1
    move e [expr {$x - ($x0 + $x1) / 2.0}]um
    move n [expr {$y - ($y0 + $y1) / 2.0}]um
    select clear
}

# Put a via1 on an m1 strip, with metal on both sides
proc strip_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect metal2 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Stack via1 and via2 from m1 to m3
proc supply_stack {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 0.06}]
    rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

# Drop a via2 from an m3 line onto an m2 bus at x, y
proc bus_via {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc fail {message} {
    puts stderr "dac_bias: $message"
    exit 1
}

# Return the mirror's absolute y for a y within row 0, in the given row
proc row_y {row y} {
    global mirror_row_y
    set centre [lindex $mirror_row_y $row]
    return [expr {$row == 0 ? $centre + $y : $centre - $y}]
}

# Return the pair of absolute y for a band given within row 0, in the given row
proc row_band {row y0 y1} {
    set a [row_y $row $y0]
    set b [row_y $row $y1]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc build {} {
    global output mirror_row_y mirror_pitch mirror_drains lift_at diode_at pmirror_at cascode_at
    global replica_at cascode_y switch_y switch_x resistor_x0 resistor_y resistor_pitch resistors
    global capacitor_at filter_y spine_x

    load dac_bias
    units microns
    snap internal

    # Place the mirror rows, one finger of dummy at each end
    puts "dac_bias: placing the mirror, two rows of 12 fingers and 2 dummies"
    place mirror0 sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 14 botc 0} 0 [lindex $mirror_row_y 0]
    place mirror1 sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 14 botc 0 gtc 0} 0 [lindex $mirror_row_y 1] flip

    # Place the VCAS branch, the pfet mirror and the copy's cascode
    puts "dac_bias: placing the VCAS branch, the pfet mirror and the R1 cascode"
    lassign $lift_at lift_x lift_y
    lassign $diode_at diode_x diode_y
    lassign $pmirror_at pmirror_x pmirror_y
    lassign $cascode_at cascode_x cascode_cy
    place lift sky130_fd_pr__nfet_01v8 {w 6 l 3.5 nf 2 botc 0} $lift_x $lift_y
    place vcasdiode sky130_fd_pr__nfet_01v8 {w 0.75 l 0.5 nf 1 botc 0 glc 0} $diode_x $diode_y
    place pmirror sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 10 botc 0} $pmirror_x $pmirror_y flip
    place copycascode sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 4 botc 0 viagr 100} $cascode_x $cascode_cy

    # Place the replica column with the array's own parameters
    puts "dac_bias: placing the replica column"
    lassign $replica_at x y
    place source sky130_fd_pr__nfet_01v8 {w 6.5 l 3.5 nf 8 botc 0} $x $y
    place cascode sky130_fd_pr__nfet_01v8 {w 4 l 0.5 nf 4 botc 0 gbc 0} $x [expr {$y + $cascode_y}]
    place switch sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 2 gbc 0 grc 0} \
        [expr {$x - $switch_x}] [expr {$y + $switch_y}]
    place dummyswitch sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 2 gbc 0 grc 0} \
        [expr {$x + $switch_x}] [expr {$y + $switch_y}] mirror

    # Place the resistor row, sharing ring sides, and the filter resistor
    puts "dac_bias: placing [llength $resistors] resistor units and the filter resistor"
    set index 0
    foreach unit $resistors {
        set params {l 16.3}
        if {$index > 0} {
            lappend params glc 0
        }
        set name [expr {$unit eq "dummy" ? "dummy$index" : $unit}]
        place $name sky130_fd_pr__res_high_po_2p85 $params \
            [expr {$resistor_x0 + $index * $resistor_pitch}] $resistor_y
        incr index
    }
    place filter sky130_fd_pr__res_high_po_1p41 {l 42.8 viagl 100} 0 $filter_y rotate

    # Place the VCAS capacitor over the resistors
    puts "dac_bias: placing the VCAS capacitor"
    lassign $capacitor_at cap_x cap_y
    place vcascap sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $cap_x $cap_y

    # Wire the mirror rows: sources to VSS, drains to their bus, gates to one bar
    # Buses are given for the lower row and mirrored for the upper one.
    puts "dac_bias: wiring the mirror"
    set buses {VSS {-2.10 -1.30} B {-0.95 -0.45} C {-0.15 0.35} A {0.65 1.15}}
    lassign $spine_x left_spine right_spine
    foreach row {0 1} {
        dict for {net band} $buses {
            lassign [row_band $row {*}$band] y0 y1
            if {$net eq "VSS"} {
                rect metal2 [expr {$left_spine - 0.4}] $y0 [expr {$right_spine + 0.4}] $y1
            } else {
                rect metal2 -30.23 $y0 30.23 $y1
            }
        }
        set drains [lindex $mirror_drains $row]
        for {set strip 0} {$strip <= 14} {incr strip} {
            set x [expr {($strip - 7) * $mirror_pitch}]
            if {$strip % 2 == 1 || $strip == 0 || $strip == 14} {
                set net VSS
            } else {
                set net [lindex $drains [expr {$strip / 2 - 1}]]
            }
            lassign [dict get $buses $net] y0 y1
            set middle [row_y $row [expr {($y0 + $y1) / 2.0}]]
            strip_via $x [expr {$middle - 0.13}] [expr {$middle + 0.13}]
        }

        # Join the gates of the twelve fingers, and tie each dummy gate to its outer strip
        lassign [row_band $row 2.005 2.235] y0 y1
        rect metal1 -25.575 $y0 25.575 $y1
        lassign [row_band $row 1.70 2.235] y0 y1
        rect metal1 -30.145 $y0 -29.60 $y1
        rect metal1 29.60 $y0 30.145 $y1

        # Tie the guard ring to the outer strips in li
        lassign [row_band $row -2.155 1.845] y0 y1
        rect locali -30.685 $y0 -29.945 $y1
        rect locali 29.945 $y0 30.685 $y1
    }

    # Tie the gate bars of both rows to the diode's drains (IREF)
    set upper_gate [row_y 1 2.005]
    rect metal1 -0.2 2.005 0.2 $upper_gate
    rect via1 -0.13 2.5 0.13 2.76
    rect metal2 -0.2 0.65 0.2 [row_y 1 0.65]

    # Take VSS to the spines, and the copies' drains out on metal 3
    foreach x $spine_x {
        bus_via $x -1.7
        bus_via $x [row_y 1 -1.7]
    }
    set refd_x $cascode_x
    set pbias_x -10.0
    set iref_x -22.4
    bus_via $refd_x -0.7
    bus_via $refd_x [row_y 1 -0.7]
    bus_via $pbias_x 0.1
    bus_via $pbias_x [row_y 1 0.1]
    bus_via $iref_x 0.9

    # Wire the filter resistor: IREF on the left head, NBIAS on the right, ring to the spines
    puts "dac_bias: wiring the filter resistor and the VCAS branch"
    supply_stack $iref_x [expr {$filter_y - 0.2}] [expr {$filter_y + 0.2}]
    rect metal3 [expr {$iref_x - 0.2}] [expr {$filter_y - 0.26}] [expr {$iref_x + 0.2}] 1.1
    set ring_y [expr {$filter_y + 1.27}]
    foreach x $spine_x side {-1 1} {
        supply_stack $x [expr {$ring_y - 0.13}] [expr {$ring_y + 0.13}]
        rect metal1 [expr {min($x, $side * 24.0)}] [expr {$ring_y - 0.115}] [expr {max($x, $side * 24.0)}] [expr {$ring_y + 0.115}]
    }

    # Wire the lift: sources and ring to VSS, drain to csrc, gate bar to VG
    foreach offset {-3.79 3.79} {
        strip_via [expr {$lift_x + $offset}] [expr {$lift_y - 2.95}] [expr {$lift_y - 2.69}]
    }
    rect metal2 [expr {$left_spine - 0.4}] [expr {$lift_y - 3.05}] [expr {$lift_x + 3.92}] [expr {$lift_y - 2.59}]
    bus_via $left_spine [expr {$lift_y - 2.82}]
    rect locali [expr {$lift_x - 4.445}] [expr {$lift_y - 3.155}] [expr {$lift_x - 3.705}] [expr {$lift_y + 2.845}]
    rect locali [expr {$lift_x + 3.705}] [expr {$lift_y - 3.155}] [expr {$lift_x + 4.445}] [expr {$lift_y + 2.845}]
    set csrc_y [expr {$diode_y - 0.155}]
    strip_via $lift_x [expr {$csrc_y - 0.13}] [expr {$csrc_y + 0.13}]
    strip_via [expr {$diode_x - 0.395}] [expr {$csrc_y - 0.13}] [expr {$csrc_y + 0.13}]
    rect metal2 [expr {$lift_x - 0.13}] [expr {$csrc_y - 0.17}] [expr {$diode_x - 0.265}] [expr {$csrc_y + 0.17}]
    tag csrc metal2 [expr {$lift_x + 1.0}] [expr {$csrc_y - 0.17}] [expr {$lift_x + 3.0}] [expr {$csrc_y + 0.17}]
    rect metal1 [expr {$lift_x - 3.625}] [expr {$lift_y + 3.005}] [expr {$lift_x + 3.625}] [expr {$lift_y + 3.235}]
    lassign $replica_at replica_x replica_y
    set vg_x [expr {$replica_x - 13.9}]
    set vcas_x [expr {$replica_x - 13.3}]
    rect metal1 [expr {$vg_x - 0.17}] [expr {$lift_y + 2.96}] [expr {$vg_x + 0.17}] [expr {$lift_y + 3.30}]
    rect via1 [expr {$vg_x - 0.13}] [expr {$lift_y + 3.0}] [expr {$vg_x + 0.13}] [expr {$lift_y + 3.26}]
    rect metal2 [expr {$vg_x - 0.14}] [expr {$lift_y + 2.96}] [expr {$vg_x + 0.14}] [expr {$replica_y + 3.65}]

    # Wire the VCAS diode: drain to its gate and up to the VCAS bus
    set vcas_bus {16.1 16.5}
    lassign $vcas_bus vcas_bottom vcas_top
    strip_via [expr {$diode_x + 0.395}] [expr {$csrc_y - 0.13}] [expr {$csrc_y + 0.13}]
    rect metal1 [expr {$diode_x + 0.1}] [expr {$csrc_y - 0.17}] [expr {$diode_x + 0.525}] [expr {$diode_y + 0.61}]
    rect metal2 [expr {$diode_x + 0.265}] [expr {$csrc_y - 0.17}] [expr {$diode_x + 0.525}] $vcas_top

    # Wire the pfet mirror, flipped so that its gates face the nfet mirror
    puts "dac_bias: wiring the pfet mirror and the R1 cascode"
    set pbus {pbias {10.3 10.8} VDDA {11.2 12.0} VCAS {12.5 13.0}}
    set pdrains {pbias VCAS VCAS pbias}
    set vdda_x -0.3
    dict for {net band} $pbus {
        lassign $band y0 y1
        set right [expr {$net eq "VDDA" ? $vdda_x + 0.4 : $pmirror_x + 6.6}]
        rect metal2 [expr {$pmirror_x - 6.6}] $y0 $right $y1
    }
    for {set strip 0} {$strip <= 10} {incr strip} {
        set x [expr {$pmirror_x + ($strip - 5) * 1.29}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 10} {
            set net VDDA
        } else {
            set net [lindex $pdrains [expr {$strip / 2 - 1}]]
        }
        lassign [dict get $pbus $net] y0 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        strip_via $x [expr {$middle - 0.13}] [expr {$middle + 0.13}]
    }
    set gate_y0 [expr {$pmirror_y - 2.255}]
    set gate_y1 [expr {$pmirror_y - 2.025}]
    rect metal1 [expr {$pmirror_x - 4.995}] $gate_y0 [expr {$pmirror_x + 4.995}] $gate_y1
    rect metal1 [expr {$pmirror_x - 6.565}] $gate_y0 [expr {$pmirror_x - 6.20}] [expr {$pmirror_y - 1.70}]
    rect metal1 [expr {$pmirror_x + 6.20}] $gate_y0 [expr {$pmirror_x + 6.565}] [expr {$pmirror_y - 1.70}]
    rect locali [expr {$pmirror_x - 7.105}] [expr {$pmirror_y - 1.82}] [expr {$pmirror_x - 6.365}] [expr {$pmirror_y + 2.18}]
    rect locali [expr {$pmirror_x + 6.365}] [expr {$pmirror_y - 1.82}] [expr {$pmirror_x + 7.105}] [expr {$pmirror_y + 2.18}]
    rect metal1 [expr {$pmirror_x - 0.2}] [expr {$gate_y0 - 0.25}] [expr {$pmirror_x + 0.2}] $gate_y1
    rect via1 [expr {$pmirror_x - 0.13}] [expr {$gate_y0 - 0.2}] [expr {$pmirror_x + 0.13}] [expr {$gate_y0 + 0.06}]
    rect metal2 [expr {$pmirror_x - 0.2}] [expr {$gate_y0 - 0.25}] [expr {$pmirror_x + 0.2}] 10.8
    rect metal2 [expr {$pmirror_x - 0.2}] 12.5 [expr {$pmirror_x + 0.2}] $vcas_top
    bus_via $pbias_x 10.55
    rect metal3 [expr {$pbias_x - 0.2}] -0.1 [expr {$pbias_x + 0.2}] 10.75

    # Wire the copy's cascode: sources from the mirror, drains to REFS, gate to VCAS, ring to VSS
    set refs_x 33.5
    rect metal2 [expr {$cascode_x - 1.71}] 9.6 [expr {$cascode_x + 1.71}] 10.1
    rect metal2 [expr {$cascode_x - 0.92}] 11.0 $refs_x 11.5
    foreach strip {0 1 2 3 4} {
        set x [expr {$cascode_x + ($strip - 2) * 0.79}]
        set middle [expr {$strip % 2 == 0 ? 9.85 : 11.25}]
        strip_via $x [expr {$middle - 0.13}] [expr {$middle + 0.13}]
    }
    bus_via $refd_x 9.85
    rect metal3 [expr {$refd_x - 0.2}] -0.9 [expr {$refd_x + 0.2}] 10.05
    set gate_y0 [expr {$cascode_cy + 2.005}]
    rect metal1 [expr {$cascode_x - 1.415}] $gate_y0 [expr {$cascode_x + 1.415}] [expr {$cascode_cy + 2.235}]
    rect metal1 [expr {$cascode_x - 0.17}] $gate_y0 [expr {$cascode_x + 0.17}] [expr {$gate_y0 + 0.4}]
    rect via1 [expr {$cascode_x - 0.13}] [expr {$gate_y0 + 0.07}] [expr {$cascode_x + 0.13}] [expr {$gate_y0 + 0.33}]
    rect metal2 [expr {$cascode_x - 0.2}] [expr {$gate_y0 + 0.03}] [expr {$cascode_x + 0.2}] $vcas_top
    rect metal1 [expr {$cascode_x + 2.065}] 9.0 [expr {$right_spine + 0.16}] 9.34
    supply_stack $right_spine 9.04 9.30

    # Wire the replica column as the array wires a cell, with the P switch as a dummy
    puts "dac_bias: wiring the replica column"
    set x $replica_x
    set y $replica_y
    rect locali [expr {$x - 15.815}] [expr {$y - 3.425}] [expr {$x - 15.075}] [expr {$y + 3.115}]
    rect locali [expr {$x + 15.075}] [expr {$y - 3.425}] [expr {$x + 15.815}] [expr {$y + 3.115}]
    for {set strip 0} {$strip <= 8} {incr strip 2} {
        supply_stack [expr {$x - 15.16 + 3.79 * $strip}] [expr {$y - 3.0}] [expr {$y + 2.7}]
    }
    for {set strip 1} {$strip <= 7} {incr strip 2} {
        set strip_x [expr {$x - 15.16 + 3.79 * $strip}]
        strip_via $strip_x [expr {$y - 3.0}] [expr {$y + 2.7}]
        rect metal2 [expr {$strip_x - 0.13}] [expr {$y - 3.04}] [expr {$strip_x + 0.13}] [expr {$y + 4.15}]
    }
    rect metal2 [expr {$x - 11.5}] [expr {$y + 3.75}] [expr {$x + 11.5}] [expr {$y + 4.15}]
    tag reps_s metal2 [expr {$x - 6.0}] [expr {$y + 3.75}] [expr {$x - 4.0}] [expr {$y + 4.15}]
    foreach offset {-1.58 0 1.58} {
        set strip_x [expr {$x + $offset}]
        strip_via $strip_x [expr {$y + $cascode_y - 2.1}] [expr {$y + $cascode_y - 1.84}]
        rect metal2 [expr {$strip_x - 0.13}] [expr {$y + 3.75}] [expr {$strip_x + 0.13}] [expr {$y + $cascode_y - 1.8}]
    }

    # Join the cascode's drains to the switch's sources (reps_t)
    rect metal2 [expr {$x - 1.71}] [expr {$y + 9.05}] [expr {$x + 1.71}] [expr {$y + 9.40}]
    foreach offset {-0.79 0.79} {
        set strip_x [expr {$x + $offset}]
        strip_via $strip_x [expr {$y + $cascode_y + 1.49}] [expr {$y + $cascode_y + 1.75}]
        rect metal2 [expr {$strip_x - 0.13}] [expr {$y + $cascode_y + 1.45}] [expr {$strip_x + 0.13}] [expr {$y + 9.40}]
    }
    foreach offset {-1.58 -0.62} {
        set strip_x [expr {$x + $offset}]
        strip_via $strip_x [expr {$y + $switch_y - 0.955}] [expr {$y + $switch_y - 0.695}]
        rect metal2 [expr {$strip_x - 0.13}] [expr {$y + 9.05}] [expr {$strip_x + 0.13}] [expr {$y + $switch_y - 0.655}]
    }
    tag reps_t metal2 [expr {$x - 1.71}] [expr {$y + 9.05}] [expr {$x + 1.71}] [expr {$y + 9.40}]

    # Short every terminal of the dummy switch to VSS
    set center [expr {$x + $switch_x}]
    rect metal1 [expr {$center - 0.595}] [expr {$y + $switch_y - 1.39}] [expr {$center + 0.595}] [expr {$y + $switch_y + 1.39}]
    supply_stack $center [expr {$y + $switch_y - 0.7}] [expr {$y + $switch_y + 0.7}]

    # Join the switch's two gate contacts in m1 and take the gate up to VDDA
    set center [expr {$x - $switch_x}]
    set sy [expr {$y + $switch_y}]
    set outer [expr {$center - 1.30}]
    set inner [expr {$center - 1.02}]
    set bottom_pad [expr {$center - 0.095}]
    set top_pad [expr {$center + 0.385}]
    rect metal1 $outer [expr {$sy - 1.39}] $bottom_pad [expr {$sy - 1.16}]
    rect metal1 $outer [expr {$sy - 1.39}] $inner [expr {$sy + 1.39}]
    rect metal1 $outer [expr {$sy + 1.16}] $top_pad [expr {$sy + 1.39}]
    set gate_x [expr {($outer + $inner) / 2.0}]
    set vdda_y {41.4 41.9}
    set reps_y {40.4 40.9}
    rect via1 [expr {$gate_x - 0.13}] [expr {$sy + 1.025}] [expr {$gate_x + 0.13}] [expr {$sy + 1.285}]
    rect metal2 [expr {$gate_x - 0.14}] [expr {$sy + 0.985}] [expr {$gate_x + 0.14}] [lindex $vdda_y 1]
    rect metal2 [expr {$gate_x - 0.14}] [lindex $vdda_y 0] [expr {$vdda_x + 0.3}] [lindex $vdda_y 1]

    # Take the switch's drain up to REPS
    strip_via $center [expr {$sy + 0.625}] [expr {$sy + 0.885}]
    rect metal2 [expr {$center - 0.14}] [expr {$sy + 0.585}] [expr {$center + 0.14}] [lindex $reps_y 1]

    # Draw the VG and VCAS bars and take them down to the lift and the VCAS bus
    rect metal1 [expr {$x - 14.995}] [expr {$y + 3.255}] [expr {$x + 14.995}] [expr {$y + 3.70}]
    rect via1 [expr {$vg_x - 0.13}] [expr {$y + 3.35}] [expr {$vg_x + 0.13}] [expr {$y + 3.61}]
    set bar_y0 [expr {$y + $cascode_y + 2.005}]
    set bar_y1 [expr {$y + $cascode_y + 2.49}]
    rect metal1 [expr {$vcas_x - 0.2}] $bar_y0 [expr {$x + 1.415}] $bar_y1
    rect via1 [expr {$vcas_x - 0.13}] [expr {$bar_y0 + 0.11}] [expr {$vcas_x + 0.13}] [expr {$bar_y0 + 0.37}]
    rect metal2 [expr {$vcas_x - 0.14}] $vcas_bottom [expr {$vcas_x + 0.14}] [expr {$bar_y0 + 0.41}]
    rect metal2 [expr {$vcas_x - 0.14}] $vcas_bottom [expr {$cascode_x + 0.2}] $vcas_top

    # Lay the VSS band on m3 over the column, as the array does
    rect metal3 [expr {$x - 16.0}] [expr {$y - 4.09}] [expr {$x + 16.0}] [expr {$y + 12.9}]

    # Chain R1 from VDDA at its right end to REFS at its left, jumping R2 at the top heads
    puts "dac_bias: wiring the resistor row"
    set centres {}
    for {set index 0} {$index < [llength $resistors]} {incr index} {
        lappend centres [expr {$resistor_x0 + $index * $resistor_pitch}]
    }
    lassign $centres x_d0 x_r1e x_r1d x_r2 x_r1c x_r1b x_r1a x_d7
    set bottom_pad [expr {$resistor_y - 9.15}]
    set top_pad [expr {$resistor_y + 9.15}]
    rect metal1 [expr {$x_r1b - 1.405}] [expr {$top_pad - 0.55}] [expr {$x_r1a + 1.405}] [expr {$top_pad + 0.55}]
    foreach {from to} [list $x_r1e $x_r1d $x_r1c $x_r1b] {
        rect metal1 [expr {$from - 1.405}] [expr {$bottom_pad - 0.55}] [expr {$to + 1.405}] [expr {$bottom_pad + 0.55}]
    }
    foreach from [list $x_r1d $x_r1c] {
        strip_via $from [expr {$top_pad - 0.71}] [expr {$top_pad - 0.45}]
    }
    rect metal2 [expr {$x_r1d - 0.13}] [expr {$top_pad - 0.81}] [expr {$x_r1c + 0.13}] [expr {$top_pad - 0.35}]

    # Feed R1 and R2 from a 1 um VDDA bus, R1 from its far end
    # Each 0.1 mV between the two taps moves the servo's target by 0.04 %. R2's 125 uA drops more
    # in its own via than R1's 25 uA, and R1's place at the far end of the bus offsets most of it.
    set vdda_bus {16.9 17.9}
    foreach from [list $x_r1a $x_r2] {
        rect metal1 [expr {$from - 0.6}] 16.95 [expr {$from + 0.6}] [expr {$bottom_pad - 0.3}]
        rect via1 [expr {$from - 0.5}] 17.0 [expr {$from + 0.5}] 17.8
    }
    rect metal2 [expr {$vdda_x - 0.3}] [lindex $vdda_bus 0] [expr {$x_r1a + 0.6}] [lindex $vdda_bus 1]

    # Take R2 to REPS and R1 to REFS from the top heads
    foreach from [list $x_r2 $x_r1e] level [list $reps_y $vdda_y] {
        set via_y [expr {[lindex $level 0] + 0.12}]
        rect metal1 [expr {$from - 0.3}] [expr {$top_pad + 0.3}] [expr {$from + 0.3}] [expr {$via_y + 0.44}]
        rect via1 [expr {$from - 0.13}] $via_y [expr {$from + 0.13}] [expr {$via_y + 0.26}]
    }
    rect metal2 [expr {$center - 0.14}] [lindex $reps_y 0] [expr {$x_r2 + 0.3}] [lindex $reps_y 1]
    rect metal2 [expr {$x_r1e - 0.3}] [lindex $vdda_y 0] [expr {$refs_x + 0.2}] [lindex $vdda_y 1]
    rect metal2 [expr {$refs_x - 0.2}] 11.0 [expr {$refs_x + 0.2}] [lindex $vdda_y 1]
    foreach from [list $x_d0 $x_d7] side {-1 1} {
        set ring [expr {$from + $side * 2.075}]
        set head [expr {$from + $side * 1.3}]
        foreach pad [list $bottom_pad $top_pad] {
            rect locali [expr {min($ring, $head)}] [expr {$pad - 0.85}] [expr {max($ring, $head)}] [expr {$pad + 0.85}]
            supply_stack $from [expr {$pad - 0.3}] [expr {$pad + 0.3}]
        }
    }

    # Extend the capacitor's bottom plate over the row as VSS, and bring its top plate to VCAS
    puts "dac_bias: wiring the VCAS capacitor and the supplies"
    rect metal3 0.6 17.8 [expr {$right_spine + 0.4}] 40.2
    set cap_via_x 9.0
    rect metal4 [expr {$cap_via_x - 1.0}] 14.9 [expr {$cap_via_x + 1.0}] 18.5
    rect metal3 [expr {$cap_via_x - 1.0}] 14.9 [expr {$cap_via_x + 1.0}] 16.6
    rect via3 [expr {$cap_via_x - 0.2}] 15.05 [expr {$cap_via_x + 0.2}] 15.45
    bus_via $cap_via_x 16.3

    # Draw the supply spines and the VDDA riser on m3
    rect metal3 [expr {$left_spine - 0.4}] [expr {$ring_y - 0.2}] [expr {$left_spine + 0.4}] [expr {$y - 3.5}]
    rect metal3 [expr {$right_spine - 0.4}] [expr {$ring_y - 0.2}] [expr {$right_spine + 0.4}] 18.5
    bus_via $vdda_x 11.6
    bus_via $vdda_x 17.4
    bus_via $vdda_x 41.65
    rect metal3 [expr {$vdda_x - 0.3}] 11.3 [expr {$vdda_x + 0.3}] 41.9

    # Label the ports, each where a route from above or the side can reach it
    pin IREF metal3 [expr {$iref_x - 0.2}] -3.0 [expr {$iref_x + 0.2}] -2.0
    pin NBIAS metal1 21.5 [expr {$filter_y - 0.6}] 23.3 [expr {$filter_y + 0.6}]
    set left_edge [expr {$replica_x - 16.0}]
    rect metal2 $left_edge [expr {$lift_y + 2.96}] $vg_x [expr {$lift_y + 3.30}]
    pin VG metal2 $left_edge [expr {$lift_y + 2.96}] [expr {$left_edge + 1.0}] [expr {$lift_y + 3.30}]
    pin VCAS metal4 [expr {$cap_via_x - 1.0}] 14.9 [expr {$cap_via_x + 1.0}] 16.6
    pin REFS metal2 [expr {$refs_x - 0.2}] 20.0 [expr {$refs_x + 0.2}] 22.0
    pin REPS metal2 -10.0 [lindex $reps_y 0] -8.0 [lindex $reps_y 1]
    pin VDDA metal2 -12.0 [lindex $vdda_y 0] -10.0 [lindex $vdda_y 1]
    pin VSS metal3 [expr {$left_spine - 0.4}] 12.0 [expr {$left_spine + 0.4}] 14.0

    select top cell
    puts "dac_bias: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_bias: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
