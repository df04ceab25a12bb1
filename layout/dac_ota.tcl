# Servo amplifier layout

set output build/layout/dac_ota.gds

# Device centres
set pair_pitch 9.43
set pair_y 11.12
set mirror_pitch 3.43
set mirror_y 18.515
set centre_x 18.945
set tail_at {9.515 3.87}
set sink_at {25.975 3.37}
set output_at {30.0 19.015}
set resistor_at {39.855 21.9}
set capacitor_corner {42.5 -1.3}

# Bus heights, bottom and top
set out_bus {-1.3 -0.5}
set nbias_line {6.03 6.26}
set vss_bus {6.45 7.45}
set inm_bus {7.75 8.15}
set inp_bus {8.45 8.85}
set tail_bus {13.3 13.7}
set d_bus {14.0 14.4}
set x_bus {14.7 15.1}
set out_line {16.5 17.1}
set vdda_bus {23.0 24.0}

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

proc fail {message} {
    puts stderr "dac_ota: $message"
    exit 1
}

# Place a generated device with its centre at x y
proc place {name device params x y} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $params {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move e [expr {$x - ($x0 + $x1) / 2.0}]um
    move n [expr {$y - ($y0 + $y1) / 2.0}]um
    select clear
}

# Put a via1 pad on an m1 strip at x, centred at y
proc pad {x y} {
    set y0 [expr {$y - 0.13}]
    set y1 [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect metal2 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Run an m2 stub at x from a pad at y to an m1 bus, with a via1 on the bus
proc stub {x y bus} {
    lassign $bus bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    pad $x $y
    pad $x $middle
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $middle)}] [expr {$x + 0.13}] [expr {max($y, $middle)}]
}

# Join two pads at the same height with m2
proc bridge {x0 x1 y} {
    pad $x0 $y
    pad $x1 $y
    rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.17}] [expr {$x1 + 0.13}] [expr {$y + 0.17}]
}

# Tie a guard ring side to an m1 bus through mcon
proc ring_tie {x0 x1 y0} {
    rect viali $x0 $y0 $x1 [expr {$y0 + 0.17}]
}

proc build {} {
    global output pair_pitch pair_y mirror_pitch mirror_y centre_x tail_at sink_at output_at
    global resistor_at capacitor_corner out_bus nbias_line vss_bus inm_bus inp_bus tail_bus
    global d_bus x_bus out_line vdda_bus

    load dac_ota
    units microns
    snap internal

    # Place the input pair as A B B A, each half its own device with a shared ring side
    puts "dac_ota: placing the input pair, the mirror and the bias devices"
    set pair_params {w 2 l 8 nf 1}
    set pair_x {}
    foreach half {0 1 2 3} name {pairp0 pairm0 pairm1 pairp1} {
        set x [expr {$centre_x + ($half - 1.5) * $pair_pitch}]
        lappend pair_x $x
        place $name sky130_fd_pr__nfet_01v8 $pair_params $x $pair_y
    }

    # Place the mirror as A B B A, the diode halves outside
    set mirror_params {w 4 l 2 nf 1}
    set mirror_x {}
    foreach half {0 1 2 3} name {mirrord0 mirrorx0 mirrorx1 mirrord1} {
        set x [expr {$centre_x + ($half - 1.5) * $mirror_pitch}]
        lappend mirror_x $x
        place $name sky130_fd_pr__pfet_01v8_lvt $mirror_params $x $mirror_y
    }

    # Place the tail, the sink and the output device
    lassign $tail_at tail_x tail_y
    lassign $sink_at sink_x sink_y
    lassign $output_at output_x output_y
    place tail sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 2} $tail_x $tail_y
    place sink sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 16} $sink_x $sink_y
    place output sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 4} $output_x $output_y

    # Place the nulling resistor and the Miller capacitor
    # The schematic's capacitor is 32 um by 31 um. The generator clamps w and l at 30 um by
    # default, a limit that neither of the kit's DRC decks checks, so it is raised here.
    puts "dac_ota: placing the nulling resistor and the Miller capacitor"
    lassign $resistor_at resistor_x resistor_y
    place resistor sky130_fd_pr__res_high_po_1p41 {l 11.7} $resistor_x $resistor_y
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w 32
    dict set parameters l 31
    dict set parameters wmax 32
    dict set parameters lmax 32
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller {*}$parameters
    select cell miller
    lassign [box values] x0 y0 x1 y1
    lassign $capacitor_corner cap_x cap_y
    move e [expr {$cap_x - $x0}]um
    move n [expr {$cap_y - $y0}]um
    select clear

    # Draw the bias gate line across the tail and the sink, and the supply bus above them
    puts "dac_ota: wiring the tail and the output sink"
    lassign $nbias_line nbias_bottom nbias_top
    lassign $vss_bus vss_bottom vss_top
    set sink_right [expr {$sink_x + 10.155}]
    rect metal1 0 $nbias_bottom $sink_right $nbias_top
    rect metal1 0 5.56 2.0 $nbias_top
    rect metal1 0 $vss_bottom 40.1 $vss_top
    ring_tie [expr {$tail_x - 4.6}] [expr {$tail_x + 4.6}] 6.57
    ring_tie [expr {$sink_x - 10.6}] [expr {$sink_x + 10.6}] 6.57

    # Take the tail's sources up to VSS and its drain up to the pair
    foreach offset {-4.29 4.29} {
        stub [expr {$tail_x + $offset}] 5.63 $vss_bus
    }
    pad $tail_x 5.63
    rect metal2 [expr {$tail_x - 0.13}] 5.46 [expr {$tail_x + 0.13}] 13.5

    # Take the sink's sources up to VSS and its drains down to the output bus
    lassign $out_bus out_bottom out_top
    set out_middle [expr {($out_bottom + $out_top) / 2.0}]
    for {set strip 0} {$strip <= 16} {incr strip} {
        set x [expr {$sink_x - 10.32 + 1.29 * $strip}]
        if {$strip % 2 == 0} {
            stub $x 5.63 $vss_bus
        } else {
            pad $x 1.11
            rect metal2 [expr {$x - 0.13}] $out_bottom [expr {$x + 0.13}] 1.28
        }
    }
    rect metal2 [expr {$sink_x - 9.16}] $out_bottom 42.3 $out_top
    rect via2 41.7 [expr {$out_middle - 0.14}] 41.98 [expr {$out_middle + 0.14}]
    rect metal3 41.5 $out_bottom 42.6 $out_top

    # Join each pair of neighbouring strips of the input pair
    # Tail sits at both A-B boundaries, d at the centre and x at both ends.
    puts "dac_ota: wiring the input pair"
    set strip_y [expr {$pair_y + 0.61}]
    foreach boundary {0.5 2.5} {
        set x [expr {$centre_x + ($boundary - 1.5) * $pair_pitch}]
        bridge [expr {$x - 0.57}] [expr {$x + 0.57}] $strip_y
        stub $x $strip_y $tail_bus
    }
    bridge [expr {$centre_x - 0.57}] [expr {$centre_x + 0.57}] $strip_y
    stub $centre_x $strip_y $d_bus
    set left_x [expr {[lindex $pair_x 0] - 4.145}]
    set right_x [expr {[lindex $pair_x 3] + 4.145}]
    stub $left_x $strip_y $x_bus
    stub $right_x $strip_y $x_bus

    # Bring the pair's gates down to INP and INM
    set gate_y [expr {$pair_y - 1.275}]
    foreach x $pair_x bus [list $inp_bus $inm_bus $inm_bus $inp_bus] {
        stub $x $gate_y $bus
    }

    # Draw the first stage's buses
    lassign $inm_bus bottom top
    rect metal1 0 $bottom [expr {[lindex $pair_x 2] + 0.2}] $top
    lassign $inp_bus bottom top
    rect metal1 0 $bottom [expr {[lindex $pair_x 3] + 0.2}] $top
    lassign $tail_bus bottom top
    rect metal1 [expr {$tail_x - 0.2}] $bottom [expr {$centre_x + $pair_pitch + 0.2}] $top
    lassign $d_bus bottom top
    rect metal1 [expr {[lindex $mirror_x 0] - 1.345}] $bottom [expr {[lindex $mirror_x 3] + 1.345}] $top
    lassign $x_bus bottom top
    rect metal1 [expr {$left_x - 0.2}] $bottom [expr {$resistor_x + 0.6}] $top

    # Tie the pair's ring to VSS in li at both ends
    set ring_bottom [expr {$pair_y - 1.87}]
    foreach x {1.0 37.2} {
        rect locali $x 6.57 [expr {$x + 0.4}] [expr {$ring_bottom + 0.17}]
        rect viali [expr {$x + 0.115}] 6.7 [expr {$x + 0.285}] 6.87
    }

    # Join the mirror's gates and diode drains along its top
    puts "dac_ota: wiring the mirror and the output stage"
    set left_x [expr {[lindex $mirror_x 0] - 1.145}]
    set right_x [expr {[lindex $mirror_x 3] + 1.145}]
    set gate_bottom [expr {$mirror_y + 2.205}]
    set gate_top [expr {$mirror_y + 2.435}]
    rect metal1 [expr {$left_x - 0.115}] $gate_bottom [expr {$right_x + 0.115}] $gate_top
    foreach x [list $left_x $right_x] {
        rect metal1 [expr {$x - 0.115}] [expr {$mirror_y + 1.9}] [expr {$x + 0.115}] $gate_top
    }

    # Take the mirror's drains down and its sources up
    set low_y [expr {$mirror_y - 1.735}]
    set high_y [expr {$mirror_y + 1.715}]
    stub $left_x $low_y $d_bus
    stub $right_x $low_y $d_bus
    bridge [expr {$centre_x - 0.57}] [expr {$centre_x + 0.57}] $low_y
    stub $centre_x $low_y $x_bus
    foreach boundary {0.5 2.5} {
        set x [expr {$centre_x + ($boundary - 1.5) * $mirror_pitch}]
        bridge [expr {$x - 0.57}] [expr {$x + 0.57}] $high_y
        stub $x $high_y $vdda_bus
        rect locali [expr {$x - 0.655}] [expr {$mirror_y - 1.5}] [expr {$x + 0.655}] [expr {$mirror_y + 1.5}]
    }

    # Join the output device's gate contacts at both ends and bring the lower row to x
    foreach side {1 -1} {
        set gate_bottom [expr {$output_y + $side * 2.82 - 0.115}]
        rect metal1 [expr {$output_x - 1.115}] $gate_bottom [expr {$output_x + 1.115}] [expr {$gate_bottom + 0.23}]
    }
    lassign $x_bus bottom top
    rect metal1 [expr {$output_x - 0.6}] $top [expr {$output_x - 0.3}] $gate_bottom

    # Take the output device's sources up and its drains across to the capacitor
    foreach offset {-1.28 0 1.28} {
        stub [expr {$output_x + $offset}] [expr {$output_y + 2.215}] $vdda_bus
    }
    foreach side {-1 1} {
        set x [expr {$output_x + $side * 1.28}]
        rect locali [expr {min($x, $output_x + $side * 1.935)}] [expr {$output_y - 1.5}] \
            [expr {max($x, $output_x + $side * 1.935)}] [expr {$output_y + 1.5}]
    }
    lassign $out_line bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    bridge [expr {$output_x - 0.64}] [expr {$output_x + 0.64}] $middle
    rect via2 [expr {$output_x - 0.14}] [expr {$middle - 0.14}] [expr {$output_x + 0.14}] [expr {$middle + 0.14}]
    rect metal3 [expr {$output_x - 0.3}] $bottom [expr {$cap_x + 0.1}] $top

    # Draw the VDDA bus
    lassign $vdda_bus bottom top
    rect metal1 0 $bottom [expr {$output_x + 1.6}] $top

    # Tie the resistor's ring to VSS
    puts "dac_ota: wiring the nulling resistor to the capacitor's top plate"
    set ring_bottom [expr {$resistor_y - 8.58}]
    rect metal1 39.6 $vss_bottom 40.1 [expr {$ring_bottom + 0.23}]
    rect viali 39.765 $ring_bottom 39.935 [expr {$ring_bottom + 0.17}]

    # Stack vias on the resistor's top head up to m4 and run it onto the top plate
    set head_y [expr {$resistor_y + 6.85}]
    set x0 [expr {$resistor_x - 0.5}]
    set x1 [expr {$resistor_x + 0.5}]
    set y0 [expr {$head_y - 0.5}]
    set y1 [expr {$head_y + 0.5}]
    rect metal1 $x0 $y0 $x1 $y1
    rect via1 $x0 $y0 $x1 $y1
    rect via2 $x0 $y0 $x1 $y1
    rect metal3 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    rect via3 $x0 $y0 $x1 $y1
    rect metal4 [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$cap_x + 1.5}] [expr {$y1 + 0.1}]

    # Label the ports and the inner nets that the servo bench reads
    pin NBIAS metal1 0 5.56 2.0 $nbias_top
    pin VSS metal1 0 $vss_bottom 2.0 $vss_top
    lassign $inm_bus bottom top
    pin INM metal1 0 $bottom 2.0 $top
    lassign $inp_bus bottom top
    pin INP metal1 0 $bottom 2.0 $top
    lassign $vdda_bus bottom top
    pin VDDA metal1 0 $bottom 2.0 $top
    pin OUT metal2 39.0 $out_bottom 41.0 $out_top
    lassign $tail_bus bottom top
    tag tail metal1 [expr {$centre_x - 2.0}] $bottom [expr {$centre_x + 2.0}] $top
    lassign $d_bus bottom top
    tag d metal1 [expr {$centre_x - 2.0}] $bottom [expr {$centre_x + 2.0}] $top
    lassign $x_bus bottom top
    tag x metal1 [expr {$centre_x - 2.0}] $bottom [expr {$centre_x + 2.0}] $top
    tag z metal4 [expr {$x1 + 0.3}] $y0 [expr {$x1 + 1.3}] $y1

    # Write the GDS
    select top cell
    puts "dac_ota: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_ota: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
