# Front end netlist for SPICE

namespace eval frontend_spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results build/frontend/results/sky130hd/dac_frontend/base
    variable output build/frontend/dac_frontend.spice
    variable extracted build/extracted
    variable ports {CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0}
    variable supplies {VPWR VDDD VPB VDDD VGND VSS VNB VSS}

    # Typical cap_mim_m3_1 of the kit (res_typical__cap_typical__lin.spice and the r+c model),
    # in fF per um2, fF per um and um, and the smallest side that capm.1 allows.
    variable area_cap 2.0
    variable perimeter_cap 0.19
    variable side_loss 0.025
    variable smallest_side 1.0
}

proc frontend_spice::progress {message} {
    puts "frontend_spice: $message"
    flush stdout
}

proc frontend_spice::existing {path} {
    variable root
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "$path not found, so the flow has not run to its end (make frontend)"
    }
    return $full
}

# Return the name of a port or net as a SPICE node
proc frontend_spice::node {name} {
    if {[regexp {^([a-z_]+)\[([0-9]+)\]$} $name -> base index] && $base in {d q}} {
        return [string toupper $base]$index
    }
    if {$name in {clk rst_n}} {
        return [string toupper $name]
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# Return the ports of a cell's extracted subcircuit, and whether it holds any device
proc frontend_spice::subcircuit {cell path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> pins]} {
        error "[file tail $path] has no subcircuit $cell"
    }
    set devices [regexp -all -line -nocase {^[xmrcd]\S*\s+\S+\s+\S+.*sky130_fd_pr__} $text]
    return [list [regexp -all -inline {\S+} $pins] [expr {$devices > 0}]]
}

# Return the side of a square MIM cap for a capacitance in fF, on a 0.01 um grid
proc frontend_spice::cap_side {femtofarads} {
    variable area_cap
    variable perimeter_cap
    variable side_loss
    variable smallest_side
    set perimeter [expr {4 * $perimeter_cap}]
    set drawn [expr {(-$perimeter + sqrt($perimeter ** 2 + 4 * $area_cap * $femtofarads)) / (2 * $area_cap)}]
    set side [expr {ceil(100 * ($drawn + $side_loss) - 1e-6) / 100.0}]
    return [expr {max($side, $smallest_side)}]
}

proc frontend_spice::cap_value {side} {
    variable area_cap
    variable perimeter_cap
    variable side_loss
    set drawn [expr {$side - $side_loss}]
    return [expr {$area_cap * $drawn ** 2 + 4 * $perimeter_cap * $drawn}]
}

proc frontend_spice::run {} {
    variable root
    variable results
    variable output
    variable extracted
    variable ports
    variable supplies

    cd $root

    # read the final netlist and its parasitics
    set netlist [existing $results/6_final.v]
    set parasitics [existing $results/6_final.spef]
    set platform $::env(FLOW_HOME)/platforms/sky130hd
    read_lef $platform/lef/sky130_fd_sc_hd.tlef
    read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
    read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog $netlist
    link_design dac_frontend
    read_spef $parasitics
    set scene [sta::cmd_scene]

    # check the ports
    set found {}
    foreach port [get_ports *] {
        lappend found [node [get_full_name $port]]
    }
    if {[lsort $found] ne [lsort $ports]} {
        error "the netlist has ports [lsort $found], expected [lsort $ports]"
    }

    # extract every kit cell that the netlist uses
    set names [lsort -dictionary [lmap instance [get_cells *] {get_full_name $instance}]]
    set instances [lmap name $names {sta::find_instance $name}]
    set cells [lsort -unique [lmap instance $instances {get_property $instance ref_name}]]
    foreach cell $cells {
        if {![string match sky130_fd_sc_hd__* $cell]} {
            error "instance of $cell, which is not a kit cell"
        }
    }
    # fail on a cell that the sign-off configuration does not take from its extraction
    # Sign-off would otherwise put the kit's own netlist, without junction areas, in its place.
    set channel [open signoff/tubsteerdac.toml r]
    set configuration [read $channel]
    close $channel
    foreach cell $cells {
        if {![regexp "name = \"$cell\"\nnetlist = \"build/extracted/\{cell\}.spice\"\nschematic = \"\"" $configuration]} {
            error "$cell is not listed with its extracted netlist in signoff/tubsteerdac.toml"
        }
    }

    set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
    progress "extracting [llength $cells] kit cells"
    exec {*}$signoff extract signoff/tubsteerdac.toml {*}$cells \
        --out build/frontend/extract -j 1 >@ stdout 2>@ stderr

    # read the cells' pin orders
    set includes {}
    set empty {}
    foreach cell $cells {
        set path [existing $extracted/$cell.spice]
        lassign [subcircuit $cell $path] pins devices
        dict set order $cell $pins
        if {$devices} {
            lappend includes $cell
        } else {
            lappend empty $cell
        }
    }

    # connect every instance, supplies by name
    set lines {}
    set nodes {}
    set unconnected 0
    foreach instance $instances {
        set cell [get_property $instance ref_name]
        if {$cell in $empty} continue
        set connections [dict create]
        foreach pin [get_pins -of_objects $instance] {
            set net [$pin net]
            if {$net ne "NULL"} {
                dict set connections [get_property $pin lib_pin_name] [get_full_name $net]
            }
        }
        set line "x[node [get_full_name $instance]]"
        foreach pin [dict get $order $cell] {
            if {[dict exists $supplies $pin]} {
                append line " [dict get $supplies $pin]"
            } elseif {[dict exists $connections $pin]} {
                set net [dict get $connections $pin]
                set spice [node $net]
                if {[dict exists $nodes $spice] && [dict get $nodes $spice] ne $net} {
                    error "nets [dict get $nodes $spice] and $net both become node $spice"
                }
                dict set nodes $spice $net
                append line " $spice"
            } else {
                append line " open[incr unconnected]"
            }
        }
        lappend lines "$line $cell"
    }
    if {[llength $lines] == 0} {
        error "the netlist holds no cell with devices"
    }

    # load every net with its routed capacitance
    set loads {}
    foreach spice [lsort -dictionary [dict keys $nodes]] {
        set net [dict get $nodes $spice]
        set farads [sta::Net_wire_capacitance [sta::find_net $net] $scene max]
        if {![string is double -strict $farads] || $farads < 0} {
            error "net $net has wire capacitance \"$farads\""
        }
        set femtofarads [expr {$farads * 1e15}]
        set side [cap_side $femtofarads]
        lappend loads [format "xwire_%s %s VSS sky130_fd_pr__cap_mim_m3_1 w=%g l=%g \$ %.1f fF routed, %.1f fF drawn" \
            $spice $spice $side $side $femtofarads [cap_value $side]]
    }

    # write the subcircuit
    set channel [open [file join $root $output] w]
    puts $channel "* dac_frontend from the OpenROAD flow"
    puts $channel "* Generated by scripts/frontend_spice.tcl from $results/6_final.v and 6_final.spef. Do not edit."
    puts $channel "* The flow's netlist leaves out its tap and fill cells, which hold no devices."
    if {[llength $empty]} {
        puts $channel "* Left out as well, with no devices: [join $empty {, }]."
    }
    puts $channel "* Wire loads are square MIM caps sized at typical for the routed capacitance, 1 x 1 um at least."
    puts $channel ""
    foreach cell $includes {
        puts $channel ".include ../extracted/$cell.spice"
    }
    puts $channel ""
    puts $channel ".subckt dac_frontend [join $ports] VDDD VSS"
    puts $channel ""
    puts $channel "* cells"
    puts $channel [join $lines \n]
    puts $channel ""
    puts $channel "* wire loads"
    puts $channel [join $loads \n]
    puts $channel ""
    puts $channel ".ends dac_frontend"
    close $channel

    progress "wrote $output: [llength $lines] cells, [dict size $nodes] nets, $unconnected open pins"
}

if {[catch {frontend_spice::run} message]} {
    puts stderr "frontend_spice: error: $message"
    exit 1
}
exit 0
