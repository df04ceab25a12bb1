# Settling time and carry glitch

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here sequences.tcl]

namespace eval settling {
    variable agreement 0.1
}

# Return the points of a vector within a time window, ends interpolated
proc settling::window {time values start stop} {
    set first [expr {[lsearch -sorted -real -bisect $time $start] + 1}]
    set last [lsearch -sorted -real -bisect $time $stop]
    if {[lindex $time $last] == $stop} {
        incr last -1
    }
    set times [list $start]
    set levels [list [rawfile::sample $time $values $start]]
    if {$first <= $last} {
        lappend times {*}[lrange $time $first $last]
        lappend levels {*}[lrange $values $first $last]
    }
    lappend times $stop
    lappend levels [rawfile::sample $time $values $stop]
    return [list $times $levels]
}

# Return the last time the output is outside the band around its final value
proc settling::time {times levels final band} {
    set last -1
    set index 0
    foreach level $levels {
        if {abs($level - $final) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return [lindex $times 0]
    }
    if {$last == [llength $times] - 1} {
        return [lindex $times end]
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [expr {[lindex $levels $last] - $final}]
    set e1 [expr {[lindex $levels $last+1] - $final}]
    set edge [expr {$e0 > 0 ? $band : -$band}]
    return [expr {$t0 + ($edge - $e0) / ($e1 - $e0) * ($t1 - $t0)}]
}

# Return the first time the output crosses the mid level towards its final value
proc settling::midpoint {times levels middle direction} {
    set previous_time {}
    foreach instant $times level $levels {
        set side [expr {$direction * ($level - $middle)}]
        if {$previous_time ne "" && $previous_side < 0 && $side >= 0} {
            return [expr {$previous_time + (0 - $previous_side) / ($side - $previous_side) \
                * ($instant - $previous_time)}]
        }
        set previous_time $instant
        set previous_side $side
    }
    error "the output never crosses its mid level"
}

# Return the largest area of one lobe of a piecewise linear error
proc settling::lobe {times errors} {
    set worst 0.0
    set area 0.0
    set sign 0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set e0 [lindex $errors $index-1]
        set e1 [lindex $errors $index]
        if {$t1 <= $t0} {
            continue
        }

        # Split the segment at a zero crossing
        set pieces [list $t0 $e0 $t1 $e1]
        if {$e0 * $e1 < 0} {
            set zero [expr {$t0 + $e0 / ($e0 - $e1) * ($t1 - $t0)}]
            set pieces [list $t0 $e0 $zero 0.0 $zero 0.0 $t1 $e1]
        }

        # Close the lobe when the sign of the area changes
        foreach {start begin stop end} $pieces {
            set piece [expr {($begin + $end) / 2 * ($stop - $start)}]
            set piece_sign [expr {$piece > 0 ? 1 : ($piece < 0 ? -1 : 0)}]
            if {$piece_sign != 0 && $sign != 0 && $piece_sign != $sign} {
                set worst [expr {max($worst, abs($area))}]
                set area 0.0
            }
            if {$piece_sign != 0} {
                set sign $piece_sign
            }
            set area [expr {$area + $piece}]
        }
    }
    return [expr {max($worst, abs($area))}]
}

rawfile::main settling {
    # Read the record
    set loaded [rawfile::load settling $argv]
    dict with loaded {}
    dict with schedule {}
    set hold $sequence::settling_hold
    set codes [sequence::settling]
    set steps [sequence::settling_steps]

    # Take the static value of every hold from its last period
    set finals {}
    set hold_codes {}
    for {set position 0} {$position < [llength $codes]} {incr position $hold} {
        set instant [expr {$first + ($position + $hold - 1) * $period + $delay}]
        lappend finals [rawfile::sample $time $differential $instant]
        lappend hold_codes [lindex $codes $position]
    }
    set zero [lindex $finals [lsearch -exact $hold_codes 0]]
    set full [lindex $finals [lsearch -exact $hold_codes 255]]
    set lsb [expr {($full - $zero) / 255.0}]

    # Check that repeated holds of one code agree
    # A hold that ends away from another hold of its code has not reached its static value,
    # because a bias node was still recovering.
    foreach code [lsort -unique -integer $hold_codes] {
        set indices [lsearch -exact -all $hold_codes $code]
        set reference [lindex $finals [lindex $indices 0]]
        foreach index [lrange $indices 1 end] {
            set drift [expr {([lindex $finals $index] - $reference) / $lsb}]
            if {abs($drift) > $settling::agreement} {
                error [format "holds of code %d end %.3f LSB apart, more than %.2f LSB,\
                    so the output has not reached its static value" $code $drift $settling::agreement]
            }
        }
    }

    # Check polarity, alignment and the carry
    # The second hold of code 0 is left out of the order check because it
    # repeats the first and may lie a few microvolts below it.
    foreach code $hold_codes final $finals {
        if {$code != 0 && !($final > $zero)} {
            error [format "the hold of code %d (%.6g V) is not above code 0 (%.6g V),\
                so the output polarity is inverted or the record is misaligned" $code $final $zero]
        }
        if {$code != 255 && !($final < $full)} {
            error [format "the hold of code %d (%.6g V) is not below code 255 (%.6g V),\
                so the output polarity is inverted or the record is misaligned" $code $final $full]
        }
    }
    set carry [lindex $finals [lsearch -exact $hold_codes 128]]
    foreach index [lsearch -exact -all $hold_codes 127] {
        set step [expr {($carry - [lindex $finals $index]) / $lsb}]
        if {$step < 0.5 || $step > 1.5} {
            error [format "code 128 lies %.3f LSB above code 127 (hold %d), outside 0.5 to 1.5 LSB,\
                so the bit order is wrong or the record is misaligned" $step $index]
        }
    }
    rawfile::progress settling [format "LSB %.4f mV" [expr {$lsb * 1e3}]]

    # Measure every step
    set figures {}
    set worst [dict create glitch 0.0]
    dict for {kind positions} $steps {
        dict set worst $kind 0.0
        foreach position $positions {
            set edge [expr {$first + $position * $period}]
            set initial [rawfile::sample $time $differential [expr {$edge - $period + $delay}]]
            set stop [expr {$edge + ($hold - 1) * $period + $delay}]
            set final [rawfile::sample $time $differential $stop]
            set middle [expr {($initial + $final) / 2}]
            set direction [expr {$final > $initial ? 1 : -1}]

            # Check that the step starts within its own period
            set at_edge [rawfile::sample $time $differential $edge]
            set settled [rawfile::sample $time $differential [expr {$edge + $delay}]]
            if {$direction * ($at_edge - $middle) >= 0} {
                error "step $position is past its mid level at the clock edge, so the record is misaligned"
            }
            if {$direction * ($settled - $middle) <= 0} {
                error "step $position has not reached its mid level one delay after the edge,\
                    so the record is misaligned"
            }

            lassign [settling::window $time $differential $edge $stop] times levels
            set settle [expr {[settling::time $times $levels $final [expr {0.5 * $lsb}]] - $edge}]
            lappend figures step${position}_ns [rawfile::figure [expr {$settle * 1e9}]]
            dict set worst $kind [expr {max([dict get $worst $kind], $settle)}]
            set message [format "step %d: %.2f to %.2f LSB, settled in %.4f ns" $position \
                [expr {($initial - $zero) / $lsb}] [expr {($final - $zero) / $lsb}] [expr {$settle * 1e9}]]

            # Integrate the glitch lobes of the carry
            if {$kind eq "carry"} {
                set crossing [settling::midpoint $times $levels $middle $direction]
                lassign [settling::window $time $differential $edge [expr {$edge + $period}]] times levels
                set errors {}
                set instants {}
                set mid_added 0
                foreach instant $times level $levels {
                    if {!$mid_added && $instant >= $crossing} {
                        set level_mid [rawfile::sample $time $differential $crossing]
                        lappend instants $crossing $crossing
                        lappend errors [expr {$level_mid - $initial}] [expr {$level_mid - $final}]
                        set mid_added 1
                    }
                    lappend instants $instant
                    lappend errors [expr {$level - ($instant < $crossing ? $initial : $final)}]
                }
                set impulse [expr {[settling::lobe $instants $errors] * 1e12}]
                dict set worst glitch [expr {max([dict get $worst glitch], $impulse)}]
                append message [format ", glitch %.4f pVs" $impulse]
            }
            rawfile::progress settling $message
        }
    }

    list \
        fullscale_ns [rawfile::figure [expr {[dict get $worst fullscale] * 1e9}]] \
        carry_ns [rawfile::figure [expr {[dict get $worst carry] * 1e9}]] \
        carry_glitch_pvs [rawfile::figure [dict get $worst glitch]] \
        {*}$figures
}
