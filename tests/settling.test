# Settling extractor tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts sequences.tcl]

# Name the four measured steps after their positions in the sequence
lassign [dict get [sequence::settling_steps] fullscale] up down
lassign [dict get [sequence::settling_steps] carry] carry_up carry_down

# Compute the expected figures of first-order steps
set lsb [expr {0.796 / 255}]
proc fullscale {lag tau} {
    expr {$lag + $tau * log(2 * 255)}
}
proc carry {lag tau} {
    expr {$lag + $tau * log(2)}
}
proc impulse {tau} {
    expr {$::lsb * $tau / 2 * 1e3}
}

# Use the end of a triangle of the given height (mV) centred 4 ns after the edge with 1 ns base
proc triangle {height} {
    expr {4.0 + 0.5 * (1 - 0.5 * $::lsb * 1e3 / abs($height))}
}

# Known time constants
test settling-nominal {tau 0.5 ns after a 0.3 ns lag} -body {
    check [extract settling set_nominal.raw] [list \
        fullscale_ns [fullscale 0.3 0.5] 0.01 \
        step${up}_ns [fullscale 0.3 0.5] 0.01 \
        step${down}_ns [fullscale 0.3 0.5] 0.01 \
        carry_ns [carry 0.3 0.5] 0.01 \
        step${carry_up}_ns [carry 0.3 0.5] 0.01 \
        step${carry_down}_ns [carry 0.3 0.5] 0.01 \
        carry_glitch_pvs [impulse 0.5] 0.01]
} -result {}

test settling-tau {tau 0.6 ns without lag} -body {
    check [extract settling set_tau.raw] [list \
        fullscale_ns [fullscale 0 0.6] 0.01 \
        carry_ns [carry 0 0.6] 0.01 \
        carry_glitch_pvs [impulse 0.6] 0.01]
} -result {}

# Worst case picking in both orders
test settling-worst-first {the slower full-scale and carry steps come first} -body {
    check [extract settling set_worst_a.raw] [list \
        fullscale_ns [fullscale 0.3 0.7] 0.01 \
        step${up}_ns [fullscale 0.3 0.7] 0.01 \
        step${down}_ns [fullscale 0.3 0.5] 0.01 \
        carry_ns [carry 0.3 0.8] 0.01 \
        step${carry_up}_ns [carry 0.3 0.8] 0.01 \
        step${carry_down}_ns [carry 0.3 0.4] 0.01 \
        carry_glitch_pvs [impulse 0.8] 0.01]
} -result {}

test settling-worst-last {the slower full-scale and carry steps come last} -body {
    check [extract settling set_worst_b.raw] [list \
        fullscale_ns [fullscale 0.3 0.7] 0.01 \
        step${up}_ns [fullscale 0.3 0.5] 0.01 \
        step${down}_ns [fullscale 0.3 0.7] 0.01 \
        carry_ns [carry 0.3 0.8] 0.01 \
        step${carry_up}_ns [carry 0.3 0.4] 0.01 \
        step${carry_down}_ns [carry 0.3 0.8] 0.01 \
        carry_glitch_pvs [impulse 0.8] 0.01]
} -result {}

# Known glitch lobes, worst first and positive, then worst last and negative
test settling-glitch-first-positive {a +20 pVs glitch ahead of a -12 pVs glitch} -body {
    check [extract settling set_glitch_a.raw] [list \
        carry_glitch_pvs 20 0.1 \
        carry_ns [triangle 40] 0.01 \
        step${carry_up}_ns [triangle 40] 0.01 \
        step${carry_down}_ns [triangle 24] 0.01 \
        fullscale_ns [fullscale 0.3 0.5] 0.01]
} -result {}

test settling-glitch-last-negative {a +12 pVs glitch ahead of a -20 pVs glitch} -body {
    check [extract settling set_glitch_b.raw] [list \
        carry_glitch_pvs 20 0.1 \
        carry_ns [triangle 40] 0.01 \
        step${carry_up}_ns [triangle 24] 0.01 \
        step${carry_down}_ns [triangle 40] 0.01]
} -result {}

# Slow tails count against the step
test settling-tail {a 3 LSB tail of tau 30 ns after the full-scale rise is measured} -body {
    # The hold ends with the tail still 3 exp(-hold / tau) LSB short, which also shrinks the LSB
    set hold [expr {($sequence::settling_hold - 1) * 10 + 9.5 - 0.3}]
    set residual [expr {3 * exp(-$hold / 30)}]
    set k [expr {(255 - $residual) / 255}]
    set tail [expr {0.3 + 30 * log(3 / (0.5 * $k + $residual))}]
    check [extract settling set_tail.raw] [list \
        fullscale_ns $tail 0.05 \
        step${up}_ns $tail 0.05]
} -result {}

test settling-drift {holds of code 0 that end 0.3 LSB apart fail} -body {
    fails [extract settling set_drift.raw] {not reached its static value}
} -result {}

# Bit order, polarity and alignment fail
test settling-swapped-bits {bits 1 and 8 exchanged fail the carry check} -body {
    fails [extract settling set_swapped.raw] {bit order is wrong}
} -result {}

test settling-reversed-bits {a reversed bit order fails the carry check} -body {
    fails [extract settling set_reversed.raw] {bit order is wrong}
} -result {}

test settling-inverted {exchanged outputs fail} -body {
    fails [extract settling set_inverted.raw] {polarity is inverted}
} -result {}

test settling-late {a record one period late fails} -body {
    fails [extract settling set_late.raw] {misaligned}
} -result {}

# Broken inputs
test settling-truncated {a raw file cut inside the values fails} -body {
    fails [extract settling set_nominal_truncated.raw] {truncated}
} -result {}

test settling-nonnumber {a garbled value fails} -body {
    fails [extract settling set_nominal_nonnumber.raw] {not a number}
} -result {}

test settling-noheader {missing flags fail} -body {
    fails [extract settling set_nominal_noheader.raw] {"Flags:" missing}
} -result {}

test settling-novector {a missing v(outn) fails} -body {
    fails [extract settling set_nominal_novector.raw] {vector v(outn) missing}
} -result {}

test settling-nofile {a missing raw file fails} -body {
    fails [extract settling absent.raw] {not found}
} -result {}

test settling-schedule-twice {a schedule with a key given twice fails} -body {
    fails [extract settling set_nominal.raw schedule_twice.txt] {given twice}
} -result {}

test settling-schedule-line {a schedule with an unparsed line fails} -body {
    fails [extract settling set_nominal.raw schedule_noequals.txt] {unparsed line}
} -result {}

cleanupTests
