# Master-slave latch layout

set output build/layout/dac_latch.gds

# Cell frame, one array column wide, so that twelve copies abut into one row
set width 31.46
set height 5.58

# Row, rail and well heights
set n_bottom 1.05
set p_bottom 4.1
set vss_rail {0 0.48}
set vddd_rail {5.1 5.58}
set vss_tap 0.24
set vddd_tap 5.3
set well_bottom 3.5

# Metal-2 track of each net
# CKP and CKN run the whole width, so that the twelve latches share one clock spine, and lie
# apart because they switch in opposite directions. Q and QB have free heights on both sides
# over the slave, because coupling there slows the rising output. DB and QB share a height,
# because the master lies to the left of the slave and their tracks do not overlap.
set tracks {CKN 1.06 Q 1.94 D 2.38 DB 2.82 QB 2.82 M 3.26 MB 3.70 CKP 4.58}
set spines {CKN CKP}

# Devices from left to right, master first
# A pair is an nfet under a pfet with common gate and drain columns, given by side, widths, drain
# and gate. A stack is one two-finger nfet whose gates are left apart, so that the clock device
# and the data device share their middle diffusion, given by side, width, output, clock and data.
# A side of 1 puts the drain or output column on the left.
set row {
    {pair data_n data_p 1 0.42 0.84 DB D}
    {stack master_set -1 1 MB CKP D}
    {pair master_keepb_n master_keepb_p 1 0.42 0.42 MB M}
    {pair master_keep_n master_keep_p -1 0.42 0.42 M MB}
    {stack master_reset 1 1 M CKP DB}
    {stack slave_set -1 1.5 QB CKN M}
    {pair slave_keepb_n slave_keepb_p 1 0.42 0.84 QB Q}
    {pair slave_keep_n slave_keep_p -1 0.42 0.84 Q QB}
    {stack slave_reset 1 1.5 Q CKN MB}
}
set gap 0.9

# Port exits on metal 3: net, end of its track, distance beyond its last column, edge
set exits {{D left 1.0 top} {QB left 0.6 bottom} {Q right 0.6 bottom}}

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
    puts stderr "dac_latch: $message"
    exit 1
}

# Place a generated device centred on x, with its lower edge the given distance below y
proc place {name device params x y below {mirror 0}} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} [concat {l 0.15 guard 0} $params] {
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
    move n [expr {$y - $y0 - $below}]um
    select clear
}

# Draw a vertical metal-1 column
proc column {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Take a gate contact's li1 out sideways to x and up to metal 1 there
proc landing {gate_x x y} {
    rect locali [expr {min($gate_x, $x) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($gate_x, $x) + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Draw a tap line under a supply rail, as the kit's guard rings draw theirs
proc tap {contact diffusion x0 x1 y} {
    rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect $diffusion $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
}

# Return the left and right reach of a row entry about its anchor
# A pair is anchored at its gate, a stack at its clock gate.
proc extent {entry} {
    set side [lindex $entry 2]
    if {[lindex $entry 0] eq "pair"} {
        return {0.365 0.365}
    }
    return [expr {$side > 0 ? {0.835 0.865} : {0.865 0.835}}]
}

proc build {} {
    global output width height n_bottom p_bottom vss_rail vddd_rail vss_tap vddd_tap
    global well_bottom tracks spines row gap exits

    load dac_latch
    units microns
    snap internal

    # Centre the row in the frame
    set span [expr {$gap * ([llength $row] - 1)}]
    foreach entry $row {
        set span [expr {$span + [tcl::mathop::+ {*}[extent $entry]]}]
    }
    set cursor [expr {($width - $span) / 2.0}]

    # Record the columns that reach each track
    set reach [dict create]
    foreach {net y} $tracks {
        dict set reach $net {}
    }
    set vss_contacts {}
    set vddd_contacts {}

    puts "dac_latch: placing [llength $row] pairs and stacks across [format %.2f $span] um"
    foreach entry $row {
        lassign [extent $entry] left right
        set x [expr {$cursor + $left}]
        set cursor [expr {$x + $right + $gap}]

        if {[lindex $entry 0] eq "pair"} {
            lassign $entry kind n_name p_name side n_width p_width drain gate
            set drain_x [expr {$x - $side * 0.22}]
            set gate_x [expr {$x + $side * 0.22}]

            # Put the nfet's gate contact above it and the pfet's below it, facing each other
            # The lower edge is the nfet's poly end, and the pfet's well around its gate contact.
            place $n_name sky130_fd_pr__nfet_01v8 [list w $n_width nf 1 topc 1 botc 0 viagate 0] \
                $x $n_bottom 0.13
            place $p_name sky130_fd_pr__pfet_01v8 [list w $p_width nf 1 topc 0 botc 1 viagate 0] \
                $x $p_bottom 0.50

            # Join the gates over the supply contacts, and the drains beside them
            set n_pad [expr {$n_bottom + $n_width + 0.275}]
            set p_pad [expr {$p_bottom - 0.32}]
            landing $x $gate_x $n_pad
            landing $x $gate_x $p_pad
            column $gate_x $n_pad $p_pad
            column $drain_x [expr {$n_bottom + 0.1}] [expr {$p_bottom + 0.1}]
            dict lappend reach $drain $drain_x
            dict lappend reach $gate $gate_x
            lappend vss_contacts $gate_x
            lappend vddd_contacts [list $gate_x [expr {$p_bottom + $p_width}]]
            continue
        }

        lassign $entry kind name side w signal clock data
        set data_x [expr {$x + $side * 0.48}]
        place $name sky130_fd_pr__nfet_01v8 [list w $w nf 2] [expr {$x + $side * 0.24}] $n_bottom 0.44 \
            [expr {$side < 0}]

        # Bring the clock gate out beside the output contact, and the data gate straight up
        set signal_x [expr {$x - $side * 0.24}]
        set clock_x [expr {$x - $side * 0.69}]
        set clock_pad [expr {$n_bottom - 0.275}]
        landing $x $clock_x $clock_pad
        rect metal1 [expr {min($x, $clock_x) - 0.145}] [expr {$clock_pad - 0.115}] \
            [expr {max($x, $clock_x) + 0.145}] [expr {$clock_pad + 0.115}]
        dict lappend reach $clock [list $clock_x $clock_pad]
        dict lappend reach $signal [list $signal_x [expr {$n_bottom + 0.1}] [expr {$n_bottom + $w}]]
        dict lappend reach $data [list $data_x [expr {$n_bottom + $w + 0.275}]]
        lappend vss_contacts [expr {$data_x + $side * 0.24}]
    }

    # Draw the tracks and join each column to its own
    puts "dac_latch: drawing the metal-2 tracks"
    set ends [dict create]
    foreach {net y} $tracks {
        set xs {}
        foreach entry [dict get $reach $net] {
            lassign $entry x start top
            lappend xs $x
            if {$start ne ""} {
                if {$top eq ""} {
                    set top $start
                }
                column $x $start [expr {max($top, $y + 0.16)}]
            }
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        foreach exit $exits {
            lassign $exit exit_net end distance
            if {$exit_net eq $net} {
                set x [expr {$end eq "left" ? $left - $distance : $right + $distance}]
                dict set ends $net $x
                set left [expr {min($left, $x)}]
                set right [expr {max($right, $x)}]
            }
        }
        if {$net in $spines} {
            rect metal2 0 [expr {$y - 0.14}] $width [expr {$y + 0.14}]
        } else {
            rect metal2 [expr {$left - 0.25}] [expr {$y - 0.14}] [expr {$right + 0.25}] [expr {$y + 0.14}]
        }
    }

    # Bring Q and QB out to the lower edge and D to the upper edge on metal 3
    puts "dac_latch: drawing the port exits"
    foreach exit $exits {
        lassign $exit net end distance edge
        set x [dict get $ends $net]
        set y [dict get $tracks $net]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        if {$edge eq "bottom"} {
            rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y + 0.2}]
            pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
        } else {
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $height
            pin $net metal3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
        }
    }

    # Draw the supply rails with their taps, and the n-well under VDDD
    puts "dac_latch: drawing the rails, taps and n-well"
    lassign $vss_rail vss_low vss_high
    lassign $vddd_rail vddd_low vddd_high
    rect metal1 0 $vss_low $width $vss_high
    rect metal1 0 $vddd_low $width $vddd_high
    tap psc psd 0.5 [expr {$width - 0.5}] $vss_tap
    rect nwell 0 $well_bottom $width $height
    tap nsc nsd 0.5 [expr {$width - 0.5}] $vddd_tap

    # Run every supply contact into its rail
    foreach x $vss_contacts {
        column $x [expr {$vss_low + 0.1}] [expr {$n_bottom + 0.1}]
    }
    foreach contact $vddd_contacts {
        lassign $contact x top
        column $x [expr {$top - 0.1}] [expr {$vddd_high - 0.1}]
    }

    # Label the ports and the master's nodes
    puts "dac_latch: labelling the ports"
    foreach net $spines {
        set y [dict get $tracks $net]
        pin $net metal2 0 [expr {$y - 0.14}] 1.0 [expr {$y + 0.14}]
    }
    set middle [expr {$width / 2.0}]
    pin VSS metal1 [expr {$middle - 1.0}] $vss_low [expr {$middle + 1.0}] $vss_high
    pin VDDD metal1 [expr {$middle - 1.0}] $vddd_low [expr {$middle + 1.0}] $vddd_high
    foreach net {M MB} {
        set x [lindex [lsort -real [lmap entry [dict get $reach $net] {lindex $entry 0}]] 0]
        set y [dict get $tracks $net]
        tag $net metal2 [expr {$x - 0.25}] [expr {$y - 0.14}] [expr {$x + 0.25}] [expr {$y + 0.14}]
    }

    # Write the GDS
    select top cell
    puts "dac_latch: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_latch: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
