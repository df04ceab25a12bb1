# Front end flow results

namespace eval flow_report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable results build/frontend/results/sky130hd/dac_frontend/base
    variable reports build/frontend/reports/sky130hd/dac_frontend/base
    variable constraints flow/dac_frontend.sdc
    variable libraries {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc flow_report::progress {message} {
    puts "flow_report: $message"
    flush stdout
}

# Return the path of a file of the run, which must be no older than the given one
proc flow_report::existing {path {source ""}} {
    variable root
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "$path not found, so the flow has not run to its end (make frontend)"
    }
    if {$source ne "" && [file mtime $full] < [file mtime [file join $root $source]]} {
        error "$path is older than $source, so it does not describe the final database"
    }
    return $full
}

# Count the violations in the detailed router's report, which is empty when it found none
proc flow_report::route_markers {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "[file tail $path] holds no violation records but is not empty"
    }
    return $count
}

# Read the marker count that the flow's KLayout DRC wrote
proc flow_report::klayout_markers {path} {
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![string is digit -strict $text]} {
        error "[file tail $path] holds \"$text\", not a marker count"
    }
    return [scan $text %d]
}

# Return a slack in ns, which must be a finite number from a timed path
proc flow_report::slack {corner side} {
    set value [worst_slack -$side -corner $corner]
    if {![string is double -strict $value] || abs($value) > 1e3} {
        error "$side slack at $corner is \"$value\", so no path was timed"
    }
    return $value
}

# Return the worst setup and hold times of input ports against the CLK pin at one corner
# With the ports' input delay at 0, the setup time is the period less the setup slack and the
# hold time is the hold slack negated. RST_N's release is timed by its recovery and removal
# checks, which its false path otherwise hides.
proc flow_report::port_times {ports corner edge} {
    set period [get_property [get_clocks clk] period]
    set times {}
    foreach {side check} {max setup min hold} {
        set worst {}
        foreach path [find_timing_paths -$edge [get_ports $ports] -path_delay $side -corner $corner \
                -group_path_count 100 -endpoint_path_count 1] {
            set value [get_property $path slack]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        if {$worst eq "" || abs($worst) > 1e3} {
            error "no $check path from $ports at $corner"
        }
        lappend times $check [expr {$check eq "setup" ? $period - $worst : -$worst}]
    }
    return $times
}

proc flow_report::run {} {
    variable root
    variable results
    variable reports
    variable constraints
    variable libraries

    # find every input of the run
    set database [existing $results/6_final.odb]
    set parasitics [existing $results/6_final.spef $results/6_final.odb]
    set route_report [existing $reports/5_route_drc.rpt]
    existing $results/6_final.gds
    set klayout_report [existing $reports/6_drc_count.rpt $results/6_final.gds]
    set sdc [existing $constraints]
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

    # load the routed database at both corners
    progress "reading $results/6_final.odb"
    read_db $database
    define_corners {*}[dict keys $libraries]
    dict for {corner library} $libraries {
        set path [file join $kit $library]
        if {![file isfile $path]} {
            error "Liberty file $path not found"
        }
        read_liberty -corner $corner $path
    }
    set ::clock_tree_built 1
    read_sdc $sdc
    foreach corner [dict keys $libraries] {
        read_spef -corner $corner $parasitics
    }

    # check that every output is timed both ways
    foreach port [get_ports {q[*]}] {
        foreach side {slack_max slack_min} {
            set value [get_property $port $side]
            if {![string is double -strict $value] || abs($value) > 1e3} {
                error "[get_full_name $port] has no $side ($value)"
            }
        }
    }

    # take the worst slack of each corner
    set setup 1e30
    set hold 1e30
    foreach corner [dict keys $libraries] {
        set corner_setup [slack $corner max]
        set corner_hold [slack $corner min]
        progress [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
            $corner $corner_setup $corner_hold]
        set setup [expr {min($setup, $corner_setup)}]
        set hold [expr {min($hold, $corner_hold)}]
    }

    # take the setup and hold times of D and RST_N against the CLK pin
    set_input_delay 0 -clock clk [get_ports {d[*] rst_n}]
    unset_path_exceptions -from [get_ports rst_n]
    set port_figures {}
    foreach {name ports edge} {d {d[*]} from rst_n rst_n rise_from} {
        set worst [dict create setup -1e30 hold -1e30]
        foreach corner [dict keys $libraries] {
            set times [port_times $ports $corner $edge]
            progress [format "%s corner: %s setup %.3f ns, hold %.3f ns" $corner $name \
                [dict get $times setup] [dict get $times hold]]
            foreach check {setup hold} {
                dict set worst $check [expr {max([dict get $worst $check], [dict get $times $check])}]
            }
        }
        lappend port_figures ${name}_setup_ns [format %.4f [dict get $worst setup]] \
            ${name}_hold_ns [format %.4f [dict get $worst hold]]
    }

    # count what the router, the antenna check and KLayout left
    set route_count [route_markers $route_report]
    set antenna_count [check_antennas]
    if {![string is digit -strict $antenna_count]} {
        error "check_antennas gave \"$antenna_count\", not a count"
    }
    set klayout_count [klayout_markers $klayout_report]
    progress "routing DRC $route_count, antenna nets $antenna_count, KLayout DRC markers $klayout_count"

    # list the cells
    set logic 0
    set physical 0
    set area 0.0
    set block [ord::get_db_block]
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] in {CORE_WELLTAP CORE_SPACER} || [string match ENDCAP* [$master getType]]} {
            incr physical
        } else {
            incr logic
            set area [expr {$area + [$master getWidth] * [$master getHeight]}]
        }
    }
    set micron [$block getDbUnitsPerMicron]
    set die [$block getDieArea]
    progress [format "%d cells with %.1f um2, %d tap and fill cells, die %.2f x %.2f um" \
        $logic [expr {$area / $micron / $micron}] $physical \
        [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

    list \
        setup_slack_ns [format %.4f $setup] \
        hold_slack_ns [format %.4f $hold] \
        violations [expr {$route_count + $antenna_count + $klayout_count}] \
        {*}$port_figures
}

if {[catch {flow_report::run} figures]} {
    puts stderr "flow_report: error: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
exit 0
