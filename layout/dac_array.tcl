# Unit cell array layout

set output build/layout/dac_array.gds

# Column pitch, equal to the source's guard ring, so that neighbours share a ring side
set pitch 31.46

# Device centres above the source, stacked so that guard ring sides coincide
set cascode_y 6.51
set switch_y 10.925
set switch_x 1.1

# Columns from left to right, each the cell it holds
set columns {dummy 11 9 7 0 4 1 6 2 5 3 8 10 dummy}
set ladder {7 4 8 5 9 6 10 7 11 8}

# Bus, shield and band heights
set outn_bus {13.4 14.2}
set outp_bus {15.6 16.4}
set shields {{14.7 15.1} {16.9 17.3}}
set top_edge 17.3
set supply_band {-4.09 12.9}
set strap_top 11.0
set vss_feed_column 7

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

# Place a generated device with its centre at x y
proc place {name device params x y {mirror 0}} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} $params {
        dict set parameters $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$mirror} {
        sideways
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

# Stack via1 and via2 from m1 to the VSS band on m3
proc supply_stack {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 0.06}]
    rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.06}] [expr {$x + 0.16}] [expr {$y1 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

proc fail {message} {
    puts stderr "dac_array: $message"
    exit 1
}

proc build {} {
    global pitch cascode_y switch_y switch_x columns ladder outn_bus outp_bus top_edge
    global shields supply_band strap_top vss_feed_column output

    set source_params {w 6.5 l 3.5 nf 8 botc 0}
    set cascode_params {w 4 l 0.5 nf 4 botc 0 gbc 0}
    set switch_params {w 2 l 0.15 nf 2 gbc 0 grc 0}
    set last [expr {[llength $columns] - 1}]
    set left_edge -15.94
    set right_edge [expr {$last * $pitch + 15.94}]

    load dac_array
    units microns
    snap internal

    # Place devices column by column
    puts "dac_array: placing [llength $columns] columns at a pitch of $pitch um"
    set column 0
    foreach cell $columns {
        set x [expr {$column * $pitch}]
        incr column
        if {$cell eq "dummy"} {
            set suffix [expr {$x == 0 ? "left" : "right"}]
            set source dummysource$suffix
            set cascode dummycascode$suffix
            set switchn dummyswitchn$suffix
            set switchp dummyswitchp$suffix
        } else {
            set source source$cell
            set cascode cascode$cell
            set switchn switchn$cell
            set switchp switchp$cell
        }
        place $source sky130_fd_pr__nfet_01v8 $source_params $x 0
        place $cascode sky130_fd_pr__nfet_01v8 $cascode_params $x $cascode_y
        place $switchn sky130_fd_pr__nfet_01v8_lvt $switch_params [expr {$x - $switch_x}] $switch_y
        place $switchp sky130_fd_pr__nfet_01v8_lvt $switch_params [expr {$x + $switch_x}] $switch_y 1
    }

    # Wire each column
    set column 0
    foreach cell $columns {
        set x [expr {$column * $pitch}]
        incr column
        puts "dac_array: wiring column [expr {$column - 1}] ([expr {$cell eq "dummy" ? "dummy" : "cell $cell"}])"

        # Tie the source's guard ring to its outer strips in li
        rect locali [expr {$x - 15.815}] -3.425 [expr {$x - 15.075}] 3.115
        rect locali [expr {$x + 15.075}] -3.425 [expr {$x + 15.815}] 3.115

        # Take the source's VSS strips up to the m3 band
        for {set strip 0} {$strip <= 8} {incr strip 2} {
            supply_stack [expr {$x - 15.16 + 3.79 * $strip}] -3.0 2.7
        }

        if {$cell eq "dummy"} {
            # Short every terminal of the dummies and tie them to VSS
            rect metal1 [expr {$x - 15.275}] -3.405 [expr {$x + 15.275}] 3.485
            for {set strip 1} {$strip <= 7} {incr strip 2} {
                supply_stack [expr {$x - 15.16 + 3.79 * $strip}] -3.0 2.7
            }
            rect metal1 [expr {$x - 1.695}] [expr {$cascode_y - 2.155}] [expr {$x + 1.695}] [expr {$cascode_y + 2.235}]
            supply_stack $x [expr {$cascode_y - 1.0}] [expr {$cascode_y + 1.0}]
            foreach side {-1 1} {
                set center [expr {$x + $side * $switch_x}]
                rect metal1 [expr {$center - 0.595}] [expr {$switch_y - 1.39}] [expr {$center + 0.595}] [expr {$switch_y + 1.39}]
                supply_stack $center [expr {$switch_y - 0.7}] [expr {$switch_y + 0.7}]
            }
            continue
        }

        # Join the source's drain strips to the cascode's source strips (mid)
        for {set strip 1} {$strip <= 7} {incr strip 2} {
            set strip_x [expr {$x - 15.16 + 3.79 * $strip}]
            strip_via $strip_x -3.0 2.7
            rect metal2 [expr {$strip_x - 0.13}] -3.04 [expr {$strip_x + 0.13}] 4.15
        }
        rect metal2 [expr {$x - 11.5}] 3.75 [expr {$x + 11.5}] 4.15
        foreach offset {-1.58 0 1.58} {
            set strip_x [expr {$x + $offset}]
            strip_via $strip_x [expr {$cascode_y - 2.1}] [expr {$cascode_y - 1.84}]
            rect metal2 [expr {$strip_x - 0.13}] 3.75 [expr {$strip_x + 0.13}] [expr {$cascode_y - 1.8}]
        }

        # Join the cascode's drain strips to the switches' sources (tail)
        rect metal2 [expr {$x - 1.71}] 9.05 [expr {$x + 1.71}] 9.40
        foreach offset {-0.79 0.79} {
            set strip_x [expr {$x + $offset}]
            strip_via $strip_x [expr {$cascode_y + 1.49}] [expr {$cascode_y + 1.75}]
            rect metal2 [expr {$strip_x - 0.13}] [expr {$cascode_y + 1.45}] [expr {$strip_x + 0.13}] 9.40
        }
        foreach offset {-1.58 -0.62 0.62 1.58} {
            set strip_x [expr {$x + $offset}]
            strip_via $strip_x [expr {$switch_y - 0.955}] [expr {$switch_y - 0.695}]
            rect metal2 [expr {$strip_x - 0.13}] 9.05 [expr {$strip_x + 0.13}] [expr {$switch_y - 0.655}]
        }
        tag tail$cell metal2 [expr {$x - 1.71}] 9.05 [expr {$x + 1.71}] 9.40

        # Join each switch's two gate contacts in m1 and bring the gate up on m2
        # At l=0.15 the generator puts one finger's gate contact at the top and the other's at the
        # bottom, so a loop around the switch's outer side joins them.
        foreach side {-1 1} name {SN SP} {
            set center [expr {$x + $side * $switch_x}]
            set outer [expr {$center + $side * 1.30}]
            set inner [expr {$center + $side * 1.02}]
            set bottom_pad [expr {$center + $side * 0.095}]
            set top_pad [expr {$center - $side * 0.385}]
            rect metal1 [expr {min($outer, $bottom_pad)}] [expr {$switch_y - 1.39}] [expr {max($outer, $bottom_pad)}] [expr {$switch_y - 1.16}]
            rect metal1 [expr {min($outer, $inner)}] [expr {$switch_y - 1.39}] [expr {max($outer, $inner)}] [expr {$switch_y + 1.39}]
            rect metal1 [expr {min($outer, $top_pad)}] [expr {$switch_y + 1.16}] [expr {max($outer, $top_pad)}] [expr {$switch_y + 1.39}]
            set gate_x [expr {($outer + $inner) / 2.0}]
            rect via1 [expr {$gate_x - 0.13}] [expr {$switch_y + 1.025}] [expr {$gate_x + 0.13}] [expr {$switch_y + 1.285}]
            rect metal2 [expr {$gate_x - 0.14}] [expr {$switch_y + 0.985}] [expr {$gate_x + 0.14}] $top_edge
            pin $name$cell metal2 [expr {$gate_x - 0.14}] [expr {$top_edge - 0.5}] [expr {$gate_x + 0.14}] $top_edge
        }

        # Bring each switch drain up to its bus or ladder node
        foreach side {-1 1} bus [list $outn_bus $outp_bus] name {LN LP} {
            set center [expr {$x + $side * $switch_x}]
            strip_via $center [expr {$switch_y + 0.625}] [expr {$switch_y + 0.885}]
            if {[dict exists $ladder $cell]} {
                set node [dict get $ladder $cell]
                rect metal2 [expr {$center - 0.14}] [expr {$switch_y + 0.585}] [expr {$center + 0.14}] $top_edge
                pin $name$node metal2 [expr {$center - 0.14}] [expr {$top_edge - 0.5}] [expr {$center + 0.14}] $top_edge
            } else {
                lassign $bus bus_bottom bus_top
                set via_y [expr {($bus_bottom + $bus_top) / 2.0}]
                rect metal2 [expr {$center - 0.14}] [expr {$switch_y + 0.585}] [expr {$center + 0.14}] [expr {$via_y + 0.2}]
                rect via2 [expr {$center - 0.14}] [expr {$via_y - 0.14}] [expr {$center + 0.14}] [expr {$via_y + 0.14}]
            }
        }
    }

    # Draw the gate lines of the sources and cascodes along the row
    puts "dac_array: drawing gate lines, buses and VSS straps"
    set first_x [expr {$pitch - 14.995}]
    set last_x [expr {($last - 1) * $pitch + 14.995}]
    rect metal1 $first_x 3.255 $last_x 3.70
    pin VG metal1 $first_x 3.255 [expr {$first_x + 2.0}] 3.70
    set first_x [expr {$pitch - 1.415}]
    set last_x [expr {($last - 1) * $pitch + 1.415}]
    rect metal1 $first_x [expr {$cascode_y + 2.005}] $last_x [expr {$cascode_y + 2.49}]
    pin VCAS metal1 $first_x [expr {$cascode_y + 2.005}] [expr {$first_x + 2.0}] [expr {$cascode_y + 2.49}]

    # Draw the output buses as a matched pair on m3
    set bus_left [expr {$left_edge + 1.5}]
    set bus_right [expr {$right_edge - 1.5}]
    foreach bus [list $outn_bus $outp_bus] name {OUTN OUTP} {
        lassign $bus bus_bottom bus_top
        rect metal3 $bus_left $bus_bottom $bus_right $bus_top
        pin $name metal3 $bus_left $bus_bottom [expr {$bus_left + 2.0}] $bus_top
    }

    # Draw the VSS band on m3 and the straps on m4 and m5 above the devices
    # The straps stop 2.4 um below OUTN, because their edge nearer the bus added 9 fF to OUTN alone.
    lassign $supply_band band_bottom band_top
    rect metal3 $left_edge $band_bottom $right_edge $band_top
    rect metal4 $left_edge $band_bottom $right_edge $strap_top
    rect metal5 $left_edge $band_bottom $right_edge $strap_top
    for {set column 0} {$column <= $last} {incr column} {
        set x [expr {$column * $pitch}]
        rect via3 [expr {$x - 15.0}] -3.6 [expr {$x + 15.0}] 2.6
        rect via4 [expr {$x - 14.8}] -3.4 [expr {$x + 14.8}] 2.4
    }

    # Shield each bus on both sides from the VSS band, so that both see the same neighbours
    foreach shield $shields {
        lassign $shield shield_bottom shield_top
        rect metal3 $left_edge $shield_bottom $right_edge $shield_top
    }
    rect metal3 $left_edge $band_top [expr {$left_edge + 1.0}] $top_edge
    rect metal3 [expr {$right_edge - 1.0}] $band_top $right_edge $top_edge

    # Put the VSS pin over the centroid column, below the tail labels
    # Magic makes no port when a second label lies under the pin's box.
    set feed_x [expr {$vss_feed_column * $pitch}]
    pin VSS metal5 [expr {$feed_x - 5.0}] $band_bottom [expr {$feed_x + 5.0}] 2.0

    # Write the GDS
    select top cell
    puts "dac_array: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_array: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
