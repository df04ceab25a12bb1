# Model parameters from the transistor core

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here stimulus.tcl]

namespace eval model {
    variable hold 2
    variable network 400.0
    variable direct 7
}

# Return the characterisation codes: each bit alone between holds of code 0, then code 255
proc model::sequence {} {
    variable hold
    set codes [lrepeat $hold 0]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend codes {*}[lrepeat $hold [expr {1 << $bit}]] {*}[lrepeat $hold 0]
    }
    lappend codes {*}[lrepeat $hold 255]
    return $codes
}

# Return the number of unit cells of one bit, and how many of them reach OUTP or OUTN directly
proc model::cells_of_bit {bit} {
    variable direct
    set count 0
    set direct_count 0
    set cell 0
    foreach cell_bit [latch_bits] {
        if {$cell_bit == $bit} {
            incr count
            if {$cell < $direct} {
                incr direct_count
            }
        }
        incr cell
    }
    return [list $count $direct_count]
}

# Write the transistor deck of the core with the signoff header and netlist
#
# The core's blocks all come from the netlist, so the core's own includes are dropped. The
# order of the deck follows the static benches (cells, core, bench conditions, data, core
# instance), so that every one of them draws mismatch alike.
proc model::write_deck {path root codes title} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name is not set or names no file"
        }
    }
    set channel [open [file join $root spice dac_core.spice] r]
    set core {}
    foreach line [split [::read $channel] \n] {
        if {![string match -nocase .include* $line]} {
            lappend core $line
        }
    }
    close $channel

    set out [open $path w]
    puts $out "* $title"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out [join $core \n]
    puts $out ".include [file join $root benches bench.spice]"
    puts $out [stimulus_text model $codes]
    puts $out ""
    puts $out "xdut vdda vddd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vg vg dac_core"
    puts $out ""
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "save v(outp) v(outn)"
    puts $out "tran 0.5n \$&stop"
    puts $out "set filetype=ascii"
    puts $out "write core.raw v(outp) v(outn)"
    puts $out "echo \"first = \$&first\" > schedule.txt"
    puts $out "echo \"period = \$&period\" >> schedule.txt"
    puts $out "echo \"delay = \$&delay\" >> schedule.txt"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# Run ngspice on a deck in its own folder and fail on any error
proc model::simulate {folder deck} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set status [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    if {$status} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set channel [open $log r]
    set text [::read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|doAnalyses|aborted|Timestep too small).*$} $text line]} {
        error "ngspice reported \"[string trim $line]\" (see $log)"
    }
}

# Return the value at the settled instant of the last period of a hold
proc model::held {schedule time values position} {
    dict with schedule {}
    return [rawfile::sample $time $values [expr {$first + $position * $period + $delay}]]
}

# Fit one step with a delayed exponential
#
# The area above the normalised step is the delay plus the time constant, and its
# half-way point is the delay plus ln 2 time constants.
proc model::fit_step {time values start stop before after} {
    set span [expr {$after - $before}]
    if {$span == 0.0} {
        error "step at [format %.4g $start] s has no height"
    }
    set begin [lsearch -sorted -real -bisect $time $start]
    set area 0.0
    set half {}
    set previous_time $start
    set previous_rest [expr {1.0 - ([rawfile::sample $time $values $start] - $before) / $span}]
    for {set index [expr {$begin + 1}]} {$index < [llength $time]} {incr index} {
        set now [lindex $time $index]
        if {$now > $stop} {
            set now $stop
            set rest [expr {1.0 - ([rawfile::sample $time $values $stop] - $before) / $span}]
        } else {
            set rest [expr {1.0 - ([lindex $values $index] - $before) / $span}]
        }
        set area [expr {$area + 0.5 * ($rest + $previous_rest) * ($now - $previous_time)}]
        if {$half eq "" && $previous_rest > 0.5 && $rest <= 0.5} {
            set half [expr {$previous_time + ($now - $previous_time) * ($previous_rest - 0.5) / ($previous_rest - $rest)}]
        }
        set previous_time $now
        set previous_rest $rest
        if {$now >= $stop} {
            break
        }
    }
    if {$half eq ""} {
        error "step at [format %.4g $start] s never reaches half its height"
    }
    set half [expr {$half - $start}]
    set tau [expr {($area - $half) / (1.0 - log(2.0))}]
    set delay [expr {$half - $tau * log(2.0)}]
    if {!($tau > 0.0) || !($delay > 0.0)} {
        error [format "step at %.4g s gives no delayed exponential (half-way %.4g s, area %.4g s)" \
            $start $half $area]
    }
    return [list $delay $tau]
}

# Derive the model's parameters from a characterisation record
#
# Only bits can be set through D, so the cells of one bit share its weight and timing equally.
proc model::parameters {record schedule offset} {
    variable hold
    variable network
    variable direct

    set time [dict get $record time]
    set outp [dict get $record v(outp)]
    set outn [dict get $record v(outn)]
    set differential [rawfile::difference $outp $outn]
    dict with schedule {}

    # Read the static levels of every hold
    set zero_p {}
    set zero_n {}
    set position [expr {$offset + $hold - 1}]
    lappend zero_p [held $schedule $time $outp $position]
    lappend zero_n [held $schedule $time $outn $position]
    set single_p [dict create]
    set single_n [dict create]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        incr position $hold
        dict set single_p $bit [held $schedule $time $outp $position]
        dict set single_n $bit [held $schedule $time $outn $position]
        incr position $hold
        lappend zero_p [held $schedule $time $outp $position]
        lappend zero_n [held $schedule $time $outn $position]
    }
    incr position $hold
    set full_p [held $schedule $time $outp $position]
    set full_n [held $schedule $time $outn $position]

    # Check that the levels of code 0 agree between holds
    set drift [expr {[tcl::mathfunc::max {*}$zero_n] - [tcl::mathfunc::min {*}$zero_n]}]
    set top_n [expr {[tcl::mathop::+ {*}$zero_n] / [llength $zero_n]}]
    set bottom_p [expr {[tcl::mathop::+ {*}$zero_p] / [llength $zero_p]}]
    set top_p $full_p

    # Solve each side for its conductance and the drop of each bit
    set drop_full_n [expr {$top_n - $full_n}]
    set drop_zero_p [expr {$top_p - $bottom_p}]
    set sum_n 0.0
    set weighted_n 0.0
    set sum_p 0.0
    set weighted_p 0.0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lassign [cells_of_bit $bit] count direct_count
        set drop_n [expr {$top_n - [dict get $single_n $bit]}]
        set drop_p [expr {$top_p - [dict get $single_p $bit]}]
        dict set drops_n $bit $drop_n
        dict set drops_p $bit $drop_p
        set sum_n [expr {$sum_n + $drop_n}]
        set weighted_n [expr {$weighted_n + $direct_count * $drop_n}]
        set sum_p [expr {$sum_p + $drop_p}]
        set weighted_p [expr {$weighted_p + ($direct - $direct_count) * $drop_p}]
    }
    set gamma_n [expr {($drop_full_n - $sum_n) / ($weighted_n - $direct * $drop_full_n)}]
    set gamma_p [expr {($direct * $drop_zero_p - $sum_p) / ($weighted_p - $direct * $direct * $drop_zero_p)}]
    set gamma [expr {0.5 * ($gamma_n + $gamma_p)}]
    set total_p [expr {$drop_zero_p * (1.0 + $direct * $gamma)}]

    # Weigh each cell by the mean of its two sides
    set result [dict create]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lassign [cells_of_bit $bit] count direct_count
        set weight_n [expr {[dict get $drops_n $bit] * (1.0 + $direct_count * $gamma)}]
        set weight_p [expr {$total_p - [dict get $drops_p $bit] * (1.0 + ($direct - $direct_count) * $gamma)}]
        dict set bit_weight $bit [expr {0.5 * ($weight_n + $weight_p) / $network / $count}]
    }

    # Fit the on and off step of each bit
    set position [expr {$offset + $hold}]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set before [held $schedule $time $differential [expr {$position - 1}]]
        set after [held $schedule $time $differential [expr {$position + $hold - 1}]]
        set edge [expr {$first + $position * $period}]
        set stop [expr {$edge + ($hold - 1) * $period + $delay}]
        dict set timing $bit on [fit_step $time $differential $edge $stop $before $after]
        incr position $hold
        set before $after
        set after [held $schedule $time $differential [expr {$position + $hold - 1}]]
        set edge [expr {$first + $position * $period}]
        set stop [expr {$edge + ($hold - 1) * $period + $delay}]
        dict set timing $bit off [fit_step $time $differential $edge $stop $before $after]
        incr position $hold
    }

    # Give every cell its bit's share
    set cell 0
    foreach bit [latch_bits] {
        dict set result weight$cell [dict get $bit_weight $bit]
        lassign [dict get $timing $bit on] delay_on tau_on
        lassign [dict get $timing $bit off] delay_off tau_off
        dict set result delay_on$cell [expr {$delay_on * 1e12}]
        dict set result tau_on$cell [expr {$tau_on * 1e12}]
        dict set result delay_off$cell [expr {$delay_off * 1e12}]
        dict set result tau_off$cell [expr {$tau_off * 1e12}]
        incr cell
    }
    dict set result conductance [expr {$gamma / $network}]
    dict set result resistance_p $network
    dict set result resistance_n $network
    dict set result vdda [expr {0.5 * ($top_n + $top_p)}]
    return [dict create parameters $result drift $drift gamma_n $gamma_n gamma_p $gamma_p]
}

# Write a parameter file that the model reads
proc model::write_parameters {path parameters} {
    set out [open $path w]
    dict for {name value} $parameters {
        puts $out [format "%s %.9g" $name $value]
    }
    close $out
}

# Run the model's bench in Icarus
proc model::run_model {root folder parameters codes record mode {cycles 0}} {
    set codes_path [file join $folder model_codes.txt]
    set out [open $codes_path w]
    puts $out [join $codes \n]
    close $out
    set binary [file join $folder model_bench.vvp]
    exec iverilog -g2012 -o $binary \
        [file join $root rtl dac_frontend.sv] \
        [file join $root model tubsteerdac_model.sv] \
        [file join $root model model_bench.sv] 2>@1

    # Solve the continuous outputs once a period where only the closed-form averages are read
    set options {}
    if {$mode eq "average"} {
        lappend options +step_ps=10000
    }
    exec vvp -n $binary +parameters=$parameters +codes=$codes_path +record=$record \
        +mode=$mode +cycles=$cycles {*}$options > [file join $folder model_bench.log] 2>@1
}

# Read a model record of one value per code
proc model::read_record {path count} {
    if {![file isfile $path]} {
        error "model record $path not found"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "samples $count"} {
        error "$path: expected \"samples $count\", found \"[lindex $lines 0]\""
    }
    set samples {}
    set index 0
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(\d+) (\S+)$} $line -> position value] || $position != $index
            || ![string is double -strict $value]} {
            error "$path: unparsed line \"$line\""
        }
        lappend samples $value
        incr index
    }
    if {$index != $count} {
        error "$path: $index values, expected $count"
    }
    return [dict create samples $samples]
}
