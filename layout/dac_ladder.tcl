# R-2R output ladder layout

set output build/layout/dac_ladder.gds

# Unit pitch and head geometry of the generator's res_high_po row, about the row's centre
set pitch 3.33
set first_x [expr {-9.5 * $pitch}]
set pad_half 1.405
set pad_inner 1.98
set pad_outer 4.025
set ring_y 4.65
set ring_x [expr {$first_x - 1.99}]

# Strap, rail and plane heights, measured outward from the row's axis
set strap_outer 4.6
set rail_inner 5.2
set rail_outer 7.2

# Net of each head from left to right, dummies at both ends
# Each ladder node joins three heads on one side, and its strap crosses a VDDA head on metal 3.
set top {VDDA OUT OUT l4h l4h L5 L5 VDDA L5 l6h l6h L7 L7 VDDA L7 l8h l8h th th VDDA}
set bottom {VDDA VDDA L4 L4 VDDA L4 l5h l5h L6 L6 VDDA L6 l7h l7h L8 L8 VDDA L8 VDDA VDDA}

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
    puts stderr "dac_ladder: $message"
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

# Span of a head on one side, sign 1 for the top and -1 for the bottom
proc span {side from to} {
    if {$side > 0} {
        return [list $from $to]
    }
    return [list [expr {-$to}] [expr {-$from}]]
}

proc build {} {
    global output pitch first_x pad_half pad_inner pad_outer ring_x ring_y
    global strap_outer rail_inner rail_outer top bottom

    load dac_ladder
    units microns
    snap internal

    # Place the row of units
    set count [llength $top]
    puts "dac_ladder: placing $count res_high_po units at a pitch of $pitch um"
    place units sky130_fd_pr__res_high_po_2p85 [list w 2.85 l 4.01 nx $count] 0 0

    # Wire the heads of each side
    foreach side {1 -1} nets [list $top $bottom] name {top bottom} {
        puts "dac_ladder: wiring the $name heads"
        lassign [span $side $pad_inner $pad_outer] pad_low pad_high
        lassign [span $side $pad_inner $strap_outer] strap_low strap_high
        lassign [span $side $pad_outer $rail_inner] finger_low finger_high
        lassign [span $side $rail_inner $rail_outer] rail_low rail_high

        for {set unit 0} {$unit < $count} {incr unit} {
            set x [expr {$first_x + $unit * $pitch}]
            set net [lindex $nets $unit]
            set left [expr {$x - $pad_half}]
            set right [expr {$x + $pad_half}]

            # Take every head up to metal 2 through the same via array
            rect via1 [expr {$left + 0.1}] [expr {$pad_low + 0.1}] [expr {$right - 0.1}] [expr {$pad_high - 0.1}]
            rect metal2 $left $strap_low $right $strap_high

            # Run each VDDA head out to the rail on metal 1 and metal 2
            if {$net eq "VDDA"} {
                rect metal1 $left $finger_low $right $finger_high
                rect metal2 $left $finger_low $right $finger_high
                continue
            }

            # Join a head to the next one of its net, beside it on metal 1, across a VDDA head on metal 3
            set next [lsearch -start [expr {$unit + 1}] $nets $net]
            if {$next < 0} {
                continue
            }
            set next_x [expr {$first_x + $next * $pitch}]
            if {$next == $unit + 1} {
                rect metal1 $right $pad_low [expr {$next_x - $pad_half}] $pad_high
                continue
            }
            foreach end [list $x $next_x] {
                rect via2 [expr {$end - $pad_half + 0.1}] [expr {$pad_low + 0.1}] [expr {$end + $pad_half - 0.1}] [expr {$pad_high - 0.1}]
            }
            rect metal3 $left $strap_low [expr {$next_x + $pad_half}] $strap_high
        }

        # Draw the VDDA rail on metal 1 to metal 3
        set rail_left [expr {$ring_x - 0.5}]
        set rail_right [expr {-$ring_x + 0.5}]
        foreach layer {metal1 metal2 metal3} {
            rect $layer $rail_left $rail_low $rail_right $rail_high
        }
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$rail_left + 0.1}] [expr {$rail_low + 0.1}] [expr {$rail_right - 0.1}] [expr {$rail_high - 0.1}]
        }
    }

    # Join both rails through a VDDA plane on metal 4
    puts "dac_ladder: drawing the VDDA plane and the ports"
    set plane_left [expr {$ring_x - 0.5}]
    set plane_right [expr {-$ring_x + 0.5}]
    rect metal4 $plane_left [expr {-$rail_outer}] $plane_right $rail_outer

    # Tie the guard ring to VSS on metal 1 at both ends
    foreach x [list $ring_x [expr {-$ring_x}]] {
        rect mcon [expr {$x - 0.085}] [expr {-$ring_y + 0.3}] [expr {$x + 0.085}] [expr {$ring_y - 0.3}]
        rect metal1 [expr {$x - 0.145}] [expr {-$ring_y + 0.24}] [expr {$x + 0.145}] [expr {$ring_y - 0.24}]
    }

    # Label each node on the jump's metal 3, or on the metal 2 over its second head
    # Every net gets a label, because Magic's resistance extraction lumps an unlabelled net of two
    # heads into one resistor of a different value.
    set ports {OUT L4 L5 L6 L7 L8}
    foreach side {1 -1} nets [list $top $bottom] {
        foreach name [concat $ports {l4h l5h l6h l7h l8h th}] {
            set units [lsearch -all $nets $name]
            if {$units eq ""} {
                continue
            }
            if {[llength $units] > 2} {
                set x [expr {$first_x + ([lindex $units 0] + [lindex $units end]) * $pitch / 2.0}]
                set layer metal3
            } else {
                set x [expr {$first_x + [lindex $units end] * $pitch}]
                set layer metal2
            }
            set y [expr {$side * 3.0}]
            if {$name in $ports} {
                pin $name $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            } else {
                box values [expr {$x - 0.5}]um [expr {$y - 0.5}]um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
                label $name c $layer
            }
        }
    }
    pin VDDA metal4 -1.0 -1.0 1.0 1.0
    pin VSS metal1 [expr {$ring_x - 0.145}] -1.0 [expr {$ring_x + 0.145}] 1.0

    # Write the GDS
    select top cell
    puts "dac_ladder: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_ladder: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
