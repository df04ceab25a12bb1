# Code sequences of the benches

namespace eval sequence {
    variable hold 3
    variable toggles 16
    variable settling_hold 6
    variable sine_samples 128
    variable sine_cycles 13
    variable power_samples 1024
    variable power_cycles 103
    variable short_samples 64
    variable short_cycles 7
}

# Return the sixteen combinations of bits 1 to 4, bits 5 to 8 low
proc sequence::superposition {} {
    set codes {}
    for {set k 0} {$k < 16} {incr k} {
        lappend codes [expr {$k << 4}]
    }
    return $codes
}

# Return the full ramp, code 0 first
proc sequence::linearity {} {
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes $code
    }
    return $codes
}

# Return the settling steps, each code held until the bias has settled
proc sequence::settling {} {
    variable settling_hold
    set codes {}
    foreach code {0 255 0 127 128 127} {
        lappend codes {*}[lrepeat $settling_hold $code]
    }
    return $codes
}

# Return the positions of the measured settling steps
proc sequence::settling_steps {} {
    variable settling_hold
    return [dict create \
        fullscale [list [expr {$settling_hold}] [expr {2 * $settling_hold}]] \
        carry [list [expr {4 * $settling_hold}] [expr {5 * $settling_hold}]]]
}

# Return a coherent full-scale sine
proc sequence::sine {samples cycles} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set value [expr {127.5 + 127.5 * sin(2 * $pi * $cycles * $n / $samples)}]
        lappend codes [expr {min(255, max(0, round($value)))}]
    }
    return $codes
}

# Return the ramp followed by the coherent sine
proc sequence::convert {} {
    variable sine_samples
    variable sine_cycles
    return [concat [sequence::linearity] [sequence::sine $sine_samples $sine_cycles]]
}

# Return the short sine of the main job, which reaches codes 0 and 255
proc sequence::sine_short {} {
    variable short_samples
    variable short_cycles
    return [sequence::sine $short_samples $short_cycles]
}

# Return the first microsecond of the power sine
proc sequence::power {} {
    variable power_samples
    variable power_cycles
    return [lrange [sequence::sine $power_samples $power_cycles] 0 109]
}

# Return the end codes, the toggles, the reference code and the code that reset interrupts
proc sequence::fullscale {} {
    variable hold
    variable toggles
    set codes [concat [lrepeat $hold 0] [lrepeat $hold 255]]
    for {set index 0} {$index < $toggles} {incr index} {
        lappend codes [expr {$index % 2 ? 255 : 0}]
    }
    lappend codes {*}[lrepeat $hold 128] {*}[lrepeat [expr {$hold + 3}] 255]
    return $codes
}

# Return the data position at whose update RST_N is asserted
# Reset reaches the output at the next falling edge, one position ahead of a data change at
# the same instant, so the first parked sample is the one after the last full hold of 255.
proc sequence::fullscale_reset {} {
    variable hold
    variable toggles
    return [expr {4 * $hold + $toggles + 1}]
}
