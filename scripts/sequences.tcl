# Code sequences of the benches

namespace eval sequence {
    variable hold 3
    variable settling_hold 10
    variable sine_samples 128
    variable sine_cycles 13
    variable power_samples 1024
    variable power_cycles 103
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

# Return the first microsecond of the power sine
proc sequence::power {} {
    variable power_samples
    variable power_cycles
    return [lrange [sequence::sine $power_samples $power_cycles] 0 109]
}

# Return the two end codes
proc sequence::fullscale {} {
    variable hold
    return [concat [lrepeat $hold 0] [lrepeat $hold 255]]
}
