# Switch driver layout

set output build/layout/dac_driver.gds

# Cell frame, one array column wide, so that twelve copies abut into one row
set width 31.46
set height 5.9
set centre [expr {$width / 2.0}]

# Row, rail and well heights
set pfet_y 1.9
set nfet_y 4.5
set vdda_rail {0 0.48}
set vss_rail {5.42 5.9}
set vdda_tap 0.31
set vss_tap 5.59
set well_top 3.4
set gate_y 3.45

# Offsets from the column's axis
# SN and SP leave the bottom edge exactly above the array's gate pins, which lie 2.26 um either
# side of the column's axis, so the drain column of each inverter sits on that line.
set output_offset 2.26
set input_offset 3.18
set tap_reach 3.43
set well_reach 3.73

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

proc fail {message} {
    puts stderr "dac_driver: $message"
    exit 1
}

# Place a generated device with the centre of its gate at x y
# A device contacted at one gate end only is not centred in its bounding box, so the gate
# itself is found and moved.
proc place {name device params x y} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} [concat {l 0.15 nf 1 guard 0} $params] {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    expand
    select area [expr {[string match *pfet* $device] ? "pmos" : "nmos"}]
    lassign [select bbox] x0 y0 x1 y1
    select clear
    select cell $name
    move e [expr {$x - ($x0 + $x1) / 2.0}]um
    move n [expr {$y - ($y0 + $y1) / 2.0}]um
    select clear
}

# Put a via1 over y0 to y1 on an m1 strip at x, with metal on both sides
proc strip_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect metal2 [expr {$x - 0.13}] [expr {$y0 - 0.04}] [expr {$x + 0.13}] [expr {$y1 + 0.04}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Draw a tap line from x0 to x1 centred at y, contacted up to m1
proc tap {diffusion contact x0 x1 y} {
    rect $diffusion $x0 [expr {$y - 0.125}] $x1 [expr {$y + 0.125}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.12}] [expr {$y - 0.125}] [expr {$x1 - 0.12}] [expr {$y + 0.125}]
    rect viali [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
}

proc build {} {
    global output width height centre pfet_y nfet_y vdda_rail vss_rail vdda_tap vss_tap
    global well_top gate_y output_offset input_offset tap_reach well_reach

    load dac_driver
    units microns
    snap internal

    # Place each inverter with its drain towards the axis, pfet under nfet
    # The nfet is contacted at its lower gate end and the pfet at its upper one, so that both
    # source strips run straight out to their rails.
    puts "dac_driver: placing two inverters about x = $centre um"
    foreach side {-1 1} suffix {sn sp} {
        set gate_x [expr {$centre + $side * ($output_offset + 0.22)}]
        place ${suffix}_p sky130_fd_pr__pfet_01v8 {w 2 botc 0} $gate_x $pfet_y
        place ${suffix}_n sky130_fd_pr__nfet_01v8 {w 1.26 topc 0} $gate_x $nfet_y
    }

    # Draw the n-well under the pfets and the tap lines under the rails
    puts "dac_driver: drawing the n-well, the taps and the supply rails"
    set well_left [expr {$centre - $well_reach}]
    set well_right [expr {$centre + $well_reach}]
    set tap_left [expr {$centre - $tap_reach}]
    set tap_right [expr {$centre + $tap_reach}]
    rect nwell $well_left 0 $well_right $well_top
    tap nsubdiff nsubdiffcont $tap_left $tap_right $vdda_tap
    tap psubdiff psubdiffcont $tap_left $tap_right $vss_tap

    # Run both rails the whole width, so that neighbouring copies join
    lassign $vdda_rail bottom top
    rect metal1 0 $bottom $width $top
    lassign $vss_rail bottom top
    rect metal1 0 $bottom $width $top

    # Wire each inverter
    foreach side {-1 1} input {QB Q} name {SN SP} {
        puts "dac_driver: wiring $name from $input"
        set gate_x [expr {$centre + $side * ($output_offset + 0.22)}]
        set drain_x [expr {$centre + $side * $output_offset}]
        set source_x [expr {$centre + $side * ($output_offset + 0.44)}]
        set input_x [expr {$centre + $side * $input_offset}]

        # Run the source strips out to their rails
        rect metal1 [expr {$source_x - 0.115}] [lindex $vdda_rail 1] [expr {$source_x + 0.115}] [expr {$pfet_y - 0.9}]
        rect metal1 [expr {$source_x - 0.115}] [expr {$nfet_y + 0.5}] [expr {$source_x + 0.115}] [lindex $vss_rail 0]

        # Join both drains on m2 and take the output down to the bottom edge
        strip_via $drain_x [expr {$pfet_y - 0.8}] [expr {$pfet_y + 0.8}]
        strip_via $drain_x [expr {$nfet_y - 0.45}] [expr {$nfet_y + 0.45}]
        rect metal2 [expr {$drain_x - 0.14}] 0 [expr {$drain_x + 0.14}] [expr {$nfet_y + 0.49}]
        pin $name metal2 [expr {$drain_x - 0.14}] 0 [expr {$drain_x + 0.14}] 0.5

        # Join both gates in poly and m1, and bring the input down on m2 from the top edge
        rect poly [expr {$gate_x - 0.165}] [expr {$pfet_y + 1.43}] [expr {$gate_x + 0.165}] [expr {$nfet_y - 1.02}]
        rect metal1 [expr {$gate_x - 0.145}] [expr {$pfet_y + 1.205}] [expr {$gate_x + 0.145}] [expr {$nfet_y - 0.79}]
        rect metal1 [expr {min($gate_x, $input_x) - 0.13}] [expr {$gate_y - 0.13}] [expr {max($gate_x, $input_x) + 0.13}] [expr {$gate_y + 0.13}]
        strip_via $input_x [expr {$gate_y - 0.13}] [expr {$gate_y + 0.13}]
        rect metal2 [expr {$input_x - 0.14}] [expr {$gate_y - 0.17}] [expr {$input_x + 0.14}] $height
        pin $input metal2 [expr {$input_x - 0.14}] [expr {$height - 0.5}] [expr {$input_x + 0.14}] $height
    }

    # Label the supplies on their rails, away from the columns
    lassign $vdda_rail bottom top
    pin VDDA metal1 0 $bottom 2.0 $top
    lassign $vss_rail bottom top
    pin VSS metal1 0 $bottom 2.0 $top

    # Write the GDS
    select top cell
    puts "dac_driver: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_driver: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
