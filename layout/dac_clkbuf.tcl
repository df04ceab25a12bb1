# Clock buffer layout

set output build/layout/dac_clkbuf.gds

# Cell width, and the rails, taps and n-well edge from bottom to top
set width 5.8
set vss_rail {0 0.48}
set vss_tap 0.24
set well_bottom 4.3
set vddd_rail {9.16 9.64}
set vddd_tap 9.4
set height 9.72

# Upper edge of the nfet row, lower edge of the pfet row, and the gate track between them
set nfet_top 3.7
set pfet_bottom 5.0
set gate_track {4.2 4.5}

# Stages from left to right: kind, nfet, pfet, widths, axis, input, output
# Each stage has its nfet under its pfet on one axis. A single stage has its gate on the axis
# and its drain 0.22 um to the right. A driver is two single devices, the right one mirrored,
# that overlap on one drain diffusion at the axis, as two fingers would.
set stages {
    {single in_n in_p 2.25 3 1.0 CLK clk_inv}
    {driver ckp_n ckp_p 2 4 2.25 clk_inv CKP}
    {single one_n one_p 1 3 3.5 clk_inv clk_buf}
    {driver ckn_n ckn_p 3 4 4.75 clk_buf CKN}
}

# Heights of each driver's drain contacts to metal 2, on its nfet and its pfet
# CKN leaves from the lower and CKP from the upper, so that CKP passes above the CKN column.
set exits {CKP {3.2 6.5} CKN {2.2 5.4}}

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
    puts stderr "dac_clkbuf: $message"
    exit 1
}

# Place a generated device centred on its channel at x, with the channel's top (nfet) or bottom
# (pfet) at y, mirrored left to right if asked
proc place {name device params x y {mirror 0}} {
    set parameters [sky130::${device}_defaults]
    foreach {key value} [concat {l 0.15 nf 1 guard 0} $params] {
        dict set parameters $key $value
    }

    # Generate it away from the row, so that the channel search below finds only its own
    box values -50um -50um -50um -50um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$mirror} {
        sideways
    }
    expand
    set channel [expr {[string match *pfet* $device] ? "pmos" : "nmos"}]
    select area $channel
    lassign [select bbox] x0 y0 x1 y1
    select clear
    select cell $name
    move e [expr {$x - ($x0 + $x1) / 2.0}]um
    if {$channel eq "nmos"} {
        move n [expr {$y - $y1}]um
    } else {
        move n [expr {$y - $y0}]um
    }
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

# Contact a poly gate at x y up to m1
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc build {} {
    global output width vss_rail vss_tap well_bottom vddd_rail vddd_tap height
    global nfet_top pfet_bottom gate_track stages exits

    load dac_clkbuf
    units microns
    snap internal

    # Place each stage's nfet under its pfet
    # A single stage is contacted by hand beside its gate, a driver by the generator at the
    # inner end of each gate, so that every gate contact faces the gap between the rows.
    puts "dac_clkbuf: placing [llength $stages] stages in a row [format %.2f $width] um wide"
    foreach stage $stages {
        lassign $stage kind nfet pfet n_width p_width axis
        if {$kind eq "single"} {
            place $nfet sky130_fd_pr__nfet_01v8 [list w $n_width topc 0 botc 0] $axis $nfet_top
            place $pfet sky130_fd_pr__pfet_01v8 [list w $p_width topc 0 botc 0] $axis $pfet_bottom
            continue
        }
        foreach side {-1 1} suffix {a b} {
            set gate_x [expr {$axis + $side * 0.22}]
            set mirror [expr {$side > 0}]
            place ${nfet}_$suffix sky130_fd_pr__nfet_01v8 [list w $n_width topc 1 botc 0] $gate_x $nfet_top $mirror
            place ${pfet}_$suffix sky130_fd_pr__pfet_01v8 [list w $p_width topc 0 botc 1] $gate_x $pfet_bottom $mirror
        }
    }

    # Draw the n-well over the pfet row, the taps and the rails
    puts "dac_clkbuf: drawing the n-well, the taps and the supply rails"
    rect nwell 0 $well_bottom $width $height
    tap psubdiff psubdiffcont 0.3 [expr {$width - 0.3}] $vss_tap
    tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] $vddd_tap
    lassign $vss_rail vss_low vss_high
    lassign $vddd_rail vddd_low vddd_high
    rect metal1 0 $vss_low $width $vss_high
    rect metal1 0 $vddd_low $width $vddd_high

    # Wire each stage
    lassign $gate_track track_low track_high
    set track_middle [expr {($track_low + $track_high) / 2.0}]
    set track_starts [dict create CLK 0]
    foreach stage $stages {
        lassign $stage kind nfet pfet n_width p_width axis input result
        puts "dac_clkbuf: wiring $result from $input"
        set n_bottom [expr {$nfet_top - $n_width}]
        set p_top [expr {$pfet_bottom + $p_width}]

        if {$kind eq "single"} {
            set source_xs [list [expr {$axis - 0.22}]]
            set drain_x [expr {$axis + 0.22}]

            # Join the drains across the gap in m1
            rect metal1 [expr {$drain_x - 0.115}] [expr {$nfet_top - 0.1}] [expr {$drain_x + 0.115}] [expr {$pfet_bottom + 0.1}]

            # Join the gates in poly and contact them left of the axis, clear of the drain
            rect poly [expr {$axis - 0.075}] [expr {$nfet_top - 0.1}] [expr {$axis + 0.075}] [expr {$pfet_bottom + 0.1}]
            set contact_x [expr {$axis - 0.3}]
            gate_contact $contact_x $track_middle
            rect poly [expr {$contact_x - 0.165}] [expr {$track_middle - 0.165}] [expr {$axis + 0.075}] [expr {$track_middle + 0.165}]
            set gate_right [expr {$contact_x + 0.16}]
        } else {
            set source_xs [list [expr {$axis - 0.44}] [expr {$axis + 0.44}]]
            set drain_x $axis

            # Merge each pair of gate contacts in poly and li, and join all four in m1
            # The two heads of a pair lie 0.11 um apart, under the poly and li spacing, so they
            # are drawn as one.
            rect poly [expr {$axis - 0.385}] [expr {$nfet_top + 0.11}] [expr {$axis + 0.385}] [expr {$nfet_top + 0.44}]
            rect locali [expr {$axis - 0.385}] [expr {$nfet_top + 0.19}] [expr {$axis + 0.385}] [expr {$nfet_top + 0.36}]
            rect poly [expr {$axis - 0.385}] [expr {$pfet_bottom - 0.485}] [expr {$axis + 0.385}] [expr {$pfet_bottom - 0.155}]
            rect locali [expr {$axis - 0.385}] [expr {$pfet_bottom - 0.405}] [expr {$axis + 0.385}] [expr {$pfet_bottom - 0.235}]
            rect metal1 [expr {$axis - 0.365}] [expr {$nfet_top + 0.16}] [expr {$axis + 0.365}] [expr {$pfet_bottom - 0.205}]
            set gate_right [expr {$axis + 0.365}]

            # Join the drains in m2 and take the output to the right edge
            # The column runs beside the gate contacts rather than over them, because any
            # coupling from the output to its own input counts twice.
            lassign [dict get $exits $result] n_exit p_exit
            set column_x [expr {$axis + 0.75}]
            strip_via $drain_x [expr {$n_exit - 0.13}] [expr {$n_exit + 0.13}]
            strip_via $drain_x [expr {$p_exit - 0.13}] [expr {$p_exit + 0.13}]
            rect metal2 [expr {$drain_x - 0.13}] [expr {$n_exit - 0.14}] $column_x [expr {$n_exit + 0.14}]
            rect metal2 [expr {$drain_x - 0.13}] [expr {$p_exit - 0.14}] $column_x [expr {$p_exit + 0.14}]
            rect metal2 [expr {$column_x - 0.14}] [expr {$n_exit - 0.14}] [expr {$column_x + 0.14}] [expr {$p_exit + 0.14}]
            set exit_y [expr {$result eq "CKN" ? $n_exit : $p_exit}]
            rect metal2 $column_x [expr {$exit_y - 0.14}] $width [expr {$exit_y + 0.14}]
            pin $result metal2 [expr {$width - 0.5}] [expr {$exit_y - 0.14}] $width [expr {$exit_y + 0.14}]
        }

        # Run the source strips out to their rails
        foreach source_x $source_xs {
            rect metal1 [expr {$source_x - 0.115}] $vss_high [expr {$source_x + 0.115}] [expr {$n_bottom + 0.1}]
            rect metal1 [expr {$source_x - 0.115}] [expr {$p_top - 0.1}] [expr {$source_x + 0.115}] $vddd_low
        }

        # Run the input track from the driving stage's drain, or the left edge, to this gate
        rect metal1 [dict get $track_starts $input] $track_low $gate_right $track_high
        if {$kind eq "single"} {
            dict set track_starts $result [expr {$drain_x - 0.115}]
        }
    }

    # Label the ports and the inner clock nodes
    puts "dac_clkbuf: labelling the ports"
    pin CLK metal1 0 $track_low 0.3 $track_high
    pin VSS metal1 0 $vss_low 1.0 $vss_high
    pin VDDD metal1 0 $vddd_low 1.0 $vddd_high
    foreach net {clk_inv clk_buf} {
        set left [dict get $track_starts $net]
        tag $net metal1 [expr {$left + 0.3}] $track_low [expr {$left + 0.6}] $track_high
    }

    # Write the GDS
    select top cell
    puts "dac_clkbuf: bounding box [box values] um"
    file mkdir [file dirname $output]
    file delete -force $output
    gds write $output
    if {![file exists $output]} {
        fail "no GDS was written"
    }
    puts "dac_clkbuf: wrote $output"
}

if {[catch build message]} {
    fail $message
}
quit -noprompt
