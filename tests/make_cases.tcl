# Synthetic test records

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequences.tcl]

namespace eval synth {
    variable first 20e-9
    variable period 10e-9
    variable delay 9.5e-9
    variable supply 1.8
    variable side_lsb [expr {0.398 / 255}]
    variable tau 0.5e-9
    variable reset 128
    variable generator tests/make_cases.tcl
    variable static_grid {0 1.5e-9 9e-9 9.9e-9}
    variable dense_grid {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend dense_grid [expr {$step * 0.1e-9}]
    }
    for {set step 13} {$step <= 19} {incr step} {
        lappend dense_grid [expr {$step * 0.5e-9}]
    }
    variable sequence_grid {}
    foreach offset {0 0.2 0.5 1.0 1.6 2.3 3.1 4.0 5.0 6.0 7.0 8.0 8.6 9.1 9.4 9.7} {
        lappend sequence_grid [expr {$offset * 1e-9}]
    }
}

proc synth::option {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

# Return the level of one code in LSB, with wiring and errors
proc synth::ones {code options} {
    set wiring [option $options wiring {1 2 3 4 5 6 7 8}]
    set level 0.0
    for {set bit 1} {$bit <= 8} {incr bit} {
        if {$code & (1 << (8 - $bit))} {
            set wired [lindex $wiring [expr {$bit - 1}]]
            set level [expr {$level + (1 << (8 - $wired))}]
        }
    }
    set errors [option $options code_errors {}]
    if {[dict exists $errors $code]} {
        set level [expr {$level + [dict get $errors $code]}]
    }
    if {($code & 0xC0) == 0xC0} {
        set level [expr {$level + [option $options pair_error 0.0]}]
    }
    return $level
}

# Return OUTP and OUTN for a level in LSB
proc synth::pair {level common invert} {
    variable supply
    variable side_lsb
    set outp [expr {$supply - $side_lsb * (255 - $level) + $common}]
    set outn [expr {$supply - $side_lsb * $level + $common}]
    if {$invert} {
        return [list $outn $outp]
    }
    return [list $outp $outn]
}

# Return the output targets of a code sequence
proc synth::targets {codes options} {
    set invert [option $options invert 0]
    set extra [option $options position_errors {}]
    set targets {}
    set position 0
    foreach code $codes {
        set level [ones $code $options]
        if {[dict exists $extra $position]} {
            set level [expr {$level + [dict get $extra $position]}]
        }
        set common [expr {[option $options slope_common 0.0] * $level}]
        if {($code & 0xC0) == 0xC0} {
            set common [expr {$common + [option $options pair_common 0.0]}]
        }
        lappend targets [pair $level $common $invert]
        incr position
    }
    return $targets
}

# Build a record of first-order steps on a per-period grid
proc synth::record {targets options} {
    variable first
    variable period
    variable tau
    variable reset
    set grid [option $options grid $synth::static_grid]
    set lag [option $options lag 0.0]
    set taus [option $options taus {}]
    set glitches [option $options glitches {}]
    set tails [option $options tails {}]
    set invert [option $options invert 0]
    set count [llength $targets]

    # List the segment starts
    set starts {}
    set constants {}
    for {set position 0} {$position < $count} {incr position} {
        lappend starts [expr {$first + $position * $period + $lag}]
        if {[dict exists $taus $position]} {
            lappend constants [dict get $taus $position]
        } else {
            lappend constants $tau
        }
    }

    # Build the time grid
    set periods [expr {round($first / $period) + $count}]
    set time {}
    for {set index 0} {$index < $periods} {incr index} {
        foreach offset $grid {
            lappend time [expr {$index * $period + $offset}]
        }
    }
    lappend time [expr {$periods * $period}]

    # Evaluate both sides
    lassign [pair [ones $reset {}] 0.0 $invert] start_p start_n
    lassign [list $start_p $start_n] target_p target_n
    set origin 0.0
    set constant $tau
    set segment -1
    set outp {}
    set outn {}
    foreach instant $time {
        while {$segment + 1 < $count && $instant >= [lindex $starts $segment+1]} {
            incr segment
            set next [lindex $starts $segment]
            set decay [expr {exp(-($next - $origin) / $constant)}]
            set start_p [expr {$target_p + ($start_p - $target_p) * $decay}]
            set start_n [expr {$target_n + ($start_n - $target_n) * $decay}]
            lassign [lindex $targets $segment] target_p target_n
            set origin $next
            set constant [lindex $constants $segment]
        }
        set decay [expr {exp(-($instant - $origin) / $constant)}]
        set value_p [expr {$target_p + ($start_p - $target_p) * $decay}]
        set value_n [expr {$target_n + ($start_n - $target_n) * $decay}]

        # Add slow exponential tails to the differential, in LSB
        dict for {position tail} $tails {
            lassign $tail amplitude slow
            set edge [expr {$first + $position * $period + $lag}]
            if {$instant >= $edge} {
                set bump [expr {$amplitude * $synth::side_lsb * exp(-($instant - $edge) / $slow)}]
                set value_p [expr {$value_p + $bump}]
                set value_n [expr {$value_n - $bump}]
            }
        }

        # Add triangular glitches to the differential
        dict for {position glitch} $glitches {
            lassign $glitch center width height
            set edge [expr {$first + $position * $period + $center}]
            set distance [expr {abs($instant - $edge) / ($width / 2)}]
            if {$distance < 1} {
                set bump [expr {$height * (1 - $distance) / 2}]
                set value_p [expr {$value_p + $bump}]
                set value_n [expr {$value_n - $bump}]
            }
        }
        lappend outp $value_p
        lappend outn $value_n
    }
    return [dict create time $time v(outp) $outp v(outn) $outn]
}

# Return the text of an ngspice ASCII raw file
proc synth::text {title record {names {time v(outp) v(outn)}}} {
    variable generator
    set time [dict get $record time]
    set columns {}
    foreach name $names {
        lappend columns [dict get $record $name]
    }
    set kinds {}
    foreach name $names {
        lappend kinds [expr {$name eq "time" ? "time" : "voltage"}]
    }
    set lines [list \
        "Title: * $title, generated by $generator" \
        "Date: Thu Jan  1 00:00:00  1970" \
        "Command: $generator" \
        "Plotname: Transient Analysis" \
        "Flags: real" \
        "No. Variables: [llength $names]" \
        "No. Points: [llength $time]" \
        "Variables:"]
    set index 0
    foreach name $names kind $kinds {
        lappend lines "\t$index\t$name\t$kind"
        incr index
    }
    lappend lines "Values:"
    set text [join $lines \n]\n
    set points [llength $time]
    for {set point 0} {$point < $points} {incr point} {
        set row {}
        foreach column $columns {
            lappend row [format %.15e [lindex $column $point]]
        }
        append text " $point\t[join $row \n\t]\n\n"
    }
    return $text
}

proc synth::save {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Write a case and its garbled variants
proc synth::write {directory name title record {garbles {}}} {
    set text [text $title $record]
    save [file join $directory $name.raw] $text
    set values [string first "\nValues:\n" $text]
    foreach garble $garbles {
        lassign $garble kind argument
        switch -- $kind {
            truncated {
                # Cut inside a number half way through the values
                set cut [expr {$values + ([string length $text] - $values) / 2}]
                while {![string is digit [string index $text $cut]]} {
                    incr cut
                }
                save [file join $directory ${name}_truncated.raw] [string range $text 0 $cut]
            }
            nonnumber {
                set lines [split $text \n]
                set middle [expr {[llength $lines] / 2}]
                while {![string match "\t*" [lindex $lines $middle]]} {
                    incr middle
                }
                lset lines $middle "\t$argument"
                save [file join $directory ${name}_nonnumber.raw] [join $lines \n]
            }
            noheader {
                set lines [split $text \n]
                set index [lsearch -glob $lines "$argument:*"]
                save [file join $directory ${name}_noheader.raw] [join [lreplace $lines $index $index] \n]
            }
            novector {
                set names [lsearch -all -inline -not -exact {time v(outp) v(outn)} $argument]
                save [file join $directory ${name}_novector.raw] [text "$title, $argument left out" $record $names]
            }
        }
    }
}

proc synth::write_schedule {path lines} {
    variable generator
    save $path "# Schedule generated by $generator\n[join $lines \n]\n"
}

# Return the unquantized sine levels with added harmonics in dB below the tone
proc synth::sine_levels {spurs} {
    set pi [expr {acos(-1)}]
    set samples $sequence::sine_samples
    set cycles $sequence::sine_cycles
    set levels {}
    for {set n 0} {$n < $samples} {incr n} {
        set phase [expr {2 * $pi * $cycles * $n / $samples}]
        set level [expr {127.5 + 127.5 * sin($phase)}]
        foreach {harmonic below} $spurs {
            set level [expr {$level + 127.5 * pow(10, -$below / 20.0) * sin($harmonic * $phase)}]
        }
        lappend levels $level
    }
    return $levels
}

# Return the differential values of the SFDR tone with spurs and an offset
#
# Spurs are given at their unfolded bins, so a harmonic above Nyquist folds
# in the record as it would in a sampled output.
proc synth::sfdr_values {count cycles spurs {offset 0.0}} {
    variable side_lsb
    set pi [expr {acos(-1)}]
    set amplitude [expr {255 * $side_lsb}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$offset + $amplitude * sin(2 * $pi * $cycles * $n / $count)}]
        foreach {bin below} $spurs {
            set value [expr {$value + $amplitude * pow(10, -$below / 20.0) * sin(2 * $pi * $bin * $n / $count)}]
        }
        lappend values $value
    }
    return $values
}

# Return the lines of an SFDR record
proc synth::sfdr_lines {title cycles values} {
    variable generator
    set lines [list "# SFDR record, $title, generated by $generator" \
        "samples [llength $values]" "cycles $cycles"]
    set n 0
    foreach value $values {
        lappend lines "$n [format %.9f $value]"
        incr n
    }
    return $lines
}

proc synth::sfdr_save {directory name lines} {
    save [file join $directory sfdr_$name.txt] [join $lines \n]\n
}

proc synth::main {directory} {
    variable period
    variable first
    variable delay
    variable reset
    variable dense_grid
    variable sequence_grid
    file mkdir $directory
    foreach old [glob -nocomplain -directory $directory *.raw *.txt] {
        file delete $old
    }
    set swapped {8 2 3 4 5 6 7 1}
    set reversed {8 7 6 5 4 3 2 1}

    # Write the schedules
    set schedule [list "first = $first" "period = $period" "delay = $delay"]
    write_schedule [file join $directory schedule.txt] $schedule
    write_schedule [file join $directory schedule_nodelay.txt] [lrange $schedule 0 1]
    write_schedule [file join $directory schedule_garbled.txt] \
        [list "first = $first" "period = 10 ns" "delay = $delay"]
    write_schedule [file join $directory schedule_twice.txt] [concat $schedule [list "delay = 9e-9"]]
    write_schedule [file join $directory schedule_noequals.txt] [concat $schedule [list "latency 1"]]

    # Write the superposition cases
    puts "cases: superposition"
    set codes [sequence::superposition]
    set late [concat $reset [lrange $codes 0 end-1]]
    set grid [list grid $sequence_grid]
    set cases [list \
        nominal {ideal binary weights} {} \
        pair {0.3 LSB when bits 1 and 2 are set} {pair_error 0.3} \
        common {0.4 mV on both sides when bits 1 and 2 are set} {pair_common 0.4e-3} \
        falling {OUTP falling with the code, 0.4 mV on both sides when bits 1 and 2 are set} \
            [list pair_common 0.4e-3 slope_common [expr {-2 * $synth::side_lsb}]] \
        worst_a {+0.4 LSB at 48, -0.2 LSB at 224} {code_errors {48 0.4 224 -0.2}} \
        worst_b {-0.2 LSB at 48, +0.4 LSB at 224} {code_errors {48 -0.2 224 0.4}} \
        worst_c {-0.4 LSB at 48, +0.2 LSB at 224} {code_errors {48 -0.4 224 0.2}} \
        worst_d {+0.2 LSB at 48, -0.4 LSB at 224} {code_errors {48 0.2 224 -0.4}} \
        swapped {bits 1 and 8 exchanged} [list wiring $swapped] \
        reversed {bit order reversed} [list wiring $reversed] \
        inverted {OUTP and OUTN exchanged} {invert 1}]
    foreach {name title options} $cases {
        set record [record [targets $codes $options] [concat $options $grid]]
        set garbles {}
        if {$name eq "nominal"} {
            set garbles {{truncated} {nonnumber nan} {noheader Plotname} {novector v(outn)}}
        }
        write $directory sup_$name "superposition, $title" $record $garbles
    }
    write $directory sup_late "superposition, record one period late" \
        [record [targets $late {}] $grid]

    # Write the linearity cases
    puts "cases: linearity"
    set codes [sequence::linearity]
    set step {}
    for {set code 100} {$code < 256} {incr code} {
        dict set step $code 1.0
    }
    set cases [list \
        nominal {ideal ramp} {} \
        step {1 LSB step from code 100 up} [list code_errors $step] \
        worst_a {+0.8 LSB at 40, -0.5 LSB at 200} {code_errors {40 0.8 41 0.4 200 -0.5 201 -0.25}} \
        worst_b {-0.5 LSB at 40, +0.8 LSB at 200} {code_errors {40 -0.5 41 -0.25 200 0.8 201 0.4}} \
        worst_c {+0.5 LSB at 40, -0.8 LSB at 200} {code_errors {40 0.5 41 0.25 200 -0.8 201 -0.4}} \
        worst_d {-0.8 LSB at 40, +0.5 LSB at 200} {code_errors {40 -0.8 41 -0.4 200 0.5 201 0.25}} \
        swapped {bits 1 and 8 exchanged} [list wiring $swapped] \
        reversed {bit order reversed} [list wiring $reversed] \
        inverted {OUTP and OUTN exchanged} {invert 1}]
    foreach {name title options} $cases {
        set garbles {}
        if {$name eq "nominal"} {
            set garbles {{truncated} {nonnumber 1.40O000000000000e+00} {noheader {No. Points}} {novector v(outp)}}
        }
        write $directory lin_$name "linearity, $title" [record [targets $codes $options] $options] $garbles
    }
    write $directory lin_late "linearity, ramp one period late after reset code 128" \
        [record [targets [concat $reset [lrange $codes 0 end-1]] {}] {}]
    write $directory lin_late_zero "linearity, ramp one period late after code 0" \
        [record [targets [concat 0 [lrange $codes 0 end-1]] {}] {}]

    # Write the settling cases
    puts "cases: settling"
    set codes [sequence::settling]
    set hold $sequence::settling_hold
    lassign [dict get [sequence::settling_steps] fullscale] up down
    lassign [dict get [sequence::settling_steps] carry] carry_up carry_down
    set lag 0.3e-9
    set dense [list grid $dense_grid lag $lag]
    set drift {}
    for {set position [expr {2 * $hold}]} {$position < 3 * $hold} {incr position} {
        dict set drift $position 0.3
    }
    set cases [list \
        nominal {tau 0.5 ns after a 0.3 ns lag} {} \
        tau {tau 0.6 ns without lag} {lag 0.0 tau_all 0.6e-9} \
        worst_a {full-scale tau 0.7 then 0.5 ns, carry tau 0.8 then 0.4 ns} \
            [list taus [list $up 0.7e-9 $down 0.5e-9 $carry_up 0.8e-9 $carry_down 0.4e-9]] \
        worst_b {full-scale tau 0.5 then 0.7 ns, carry tau 0.4 then 0.8 ns} \
            [list taus [list $up 0.5e-9 $down 0.7e-9 $carry_up 0.4e-9 $carry_down 0.8e-9]] \
        glitch_a {carry glitches of +20 then -12 pVs} \
            [list glitches [list $carry_up {4e-9 1e-9 40e-3} $carry_down {4e-9 1e-9 -24e-3}]] \
        glitch_b {carry glitches of +12 then -20 pVs} \
            [list glitches [list $carry_up {4e-9 1e-9 24e-3} $carry_down {4e-9 1e-9 -40e-3}]] \
        tail {full-scale rise with a 3 LSB tail of tau 30 ns} \
            [list tails [list $up {-3.0 30e-9}]] \
        drift {second hold of code 0 ends 0.3 LSB above the first} [list position_errors $drift] \
        swapped {bits 1 and 8 exchanged} [list wiring $swapped] \
        reversed {bit order reversed} [list wiring $reversed] \
        inverted {OUTP and OUTN exchanged} {invert 1}]
    foreach {name title options} $cases {
        set settings [concat $dense $options]
        if {[dict exists $options tau_all]} {
            set taus {}
            for {set position 0} {$position < [llength $codes]} {incr position} {
                dict set taus $position [dict get $options tau_all]
            }
            dict set settings taus $taus
        }
        set garbles {}
        if {$name eq "nominal"} {
            set garbles {{truncated} {nonnumber ******} {noheader Flags} {novector v(outn)}}
        }
        write $directory set_$name "settling, $title" [record [targets $codes $options] $settings] $garbles
    }
    write $directory set_late "settling, record one period late" \
        [record [targets [concat $reset [lrange $codes 0 end-1]] {}] $dense]

    # Write the conversion cases
    puts "cases: convert"
    set codes [sequence::convert]
    set ramp [targets [sequence::linearity] {}]
    set cases [list \
        nominal {ramp and quantized sine} {} \
        error_a {+0.7 LSB at ramp code 30, -0.4 LSB at sine sample 100} {position_errors {30 0.7 356 -0.4}} \
        error_b {-0.4 LSB at ramp code 30, +0.7 LSB at sine sample 100} {position_errors {30 -0.4 356 0.7}} \
        error_c {-0.7 LSB at ramp code 30, +0.4 LSB at sine sample 100} {position_errors {30 -0.7 356 0.4}} \
        error_d {+0.4 LSB at ramp code 30, -0.7 LSB at sine sample 100} {position_errors {30 0.4 356 -0.7}} \
        inverted {OUTP and OUTN exchanged} {invert 1}]
    foreach {name title options} $cases {
        set garbles {}
        if {$name eq "nominal"} {
            set garbles {{truncated} {nonnumber -} {noheader {No. Variables}} {novector v(outp)}}
        }
        write $directory conv_$name "convert, $title" [record [targets $codes $options] $options] $garbles
    }
    write $directory conv_late "convert, record one period late" \
        [record [targets [concat $reset [lrange $codes 0 end-1]] {}] {}]

    # Write spurs on the unquantized sine
    set spurs {
        spur {3rd harmonic 55 dB down} {3 55.0}
        spurs_a {2nd harmonic 60 dB and 3rd 55 dB down} {2 60.0 3 55.0}
        spurs_b {2nd harmonic 55 dB and 3rd 60 dB down} {2 55.0 3 60.0}
    }
    foreach {name title harmonics} $spurs {
        set targets $ramp
        foreach level [sine_levels $harmonics] {
            lappend targets [pair $level 0.0 0]
        }
        write $directory conv_$name "convert, unquantized sine with $title" [record $targets {}]
    }

    # Write the reader cases
    puts "cases: reader"
    set small [record [targets {0 255 0} {}] {grid {0 4e-9}}]
    set text [text "reader, small record" $small]
    save [file join $directory raw_small.raw] $text
    save [file join $directory raw_upper.raw] [string map {v(outp) V(OUTP) v(outn) V(OUTN)} $text]
    save [file join $directory raw_bare.raw] [string map {v(outp) outp v(outn) outn} $text]
    save [file join $directory raw_complex.raw] [string map {"Flags: real" "Flags: complex"} $text]
    save [file join $directory raw_binary.raw] [string map {"\nValues:\n" "\nBinary:\n"} $text]
    save [file join $directory raw_unknown.raw] [string map {"Flags: real" "Flags: real\nOffset: 0"} $text]
    save [file join $directory raw_twice.raw] [string map {"\t2\tv(outn)\t" "\t2\tv(outp)\t"} $text]
    save [file join $directory raw_nocr.raw] [string map {"\n\n" "\n"} $text]
    set lines [split $text \n]
    set index [lsearch -glob $lines " 5\t*"]
    save [file join $directory raw_backwards.raw] \
        [join [lreplace $lines $index $index " 5\t[format %.15e 15e-09]"] \n]
    save [file join $directory raw_misaligned.raw] [join [lreplace $lines $index+1 $index+1] \n]
    save [file join $directory raw_index.raw] [join [lreplace $lines $index $index " 6\t[format %.15e 24e-09]"] \n]
    save [file join $directory raw_huge.raw] [join [lreplace $lines $index+1 $index+1 "\t1.0e+400"] \n]
    set points [expr {[llength [dict get $small time]]}]
    save [file join $directory raw_extra.raw] \
        [string map [list "No. Points: $points" "No. Points: [expr {$points - 1}]"] $text]
    save [file join $directory raw_short.raw] \
        [string map [list "No. Points: $points" "No. Points: [expr {$points + 1}]"] $text]

    # Write the SFDR records
    puts "cases: sfdr"
    set count 1024
    set cycles 103
    set cases {
        spur {3rd harmonic 55 dB down} {309 55.0} 0.0
        fold {7th harmonic 60 dB down, folded from bin 721 to 303} {721 60.0} 0.0
        worst_a {bin 40 at 52 dB and 3rd harmonic at 58 dB down} {40 52.0 309 58.0} 0.0
        worst_b {bin 40 at 58 dB and 3rd harmonic at 52 dB down} {40 58.0 309 52.0} 0.0
        offset {3rd harmonic 55 dB down and 0.5 V of offset} {309 55.0} 0.5
        above {3rd harmonic 2 dB above the tone} {309 -2.0} 0.0
    }
    foreach {name title spurs offset} $cases {
        sfdr_save $directory $name [sfdr_lines $title $cycles [sfdr_values $count $cycles $spurs $offset]]
    }
    set pi [expr {acos(-1)}]
    set quantized {}
    for {set n 0} {$n < $count} {incr n} {
        set code [expr {round(127.5 + 127.5 * sin(2 * $pi * $cycles * $n / $count))}]
        lappend quantized [expr {$synth::side_lsb * (2 * $code - 255)}]
    }
    sfdr_save $directory quantized [sfdr_lines "ideal 8-bit quantized tone" $cycles $quantized]
    sfdr_save $directory notone [sfdr_lines "tone in bin 101" $cycles [sfdr_values $count 101 {309 55.0}]]
    sfdr_save $directory length [sfdr_lines "1000 samples" 97 [sfdr_values 1000 97 {291 55.0}]]
    sfdr_save $directory cycles [sfdr_lines "cycles at Nyquist" 512 [sfdr_values $count $cycles {309 55.0}]]

    # Write the broken SFDR records
    set lines [sfdr_lines "3rd harmonic 55 dB down" $cycles [sfdr_values $count $cycles {309 55.0}]]
    set middle [expr {3 + $count / 2}]
    sfdr_save $directory truncated [lrange $lines 0 $middle]
    sfdr_save $directory garbled [lreplace $lines $middle $middle "[expr {$middle - 3}] 0.12O45"]
    sfdr_save $directory noheader [lreplace $lines 2 2]
    sfdr_save $directory index [lreplace $lines $middle $middle \
        "[expr {$middle - 2}] [lindex [split [lindex $lines $middle]] 1]"]
    sfdr_save $directory extra [concat $lines [list "$count 0.000000000"]]
    save [file join $directory sfdr_empty.txt] ""

    # Write extracted netlists for the finger merge
    # Four source fingers share mid0 and VSS in alternating order, two cascode fingers share
    # the gate VCAS, and one finger with another gate must stay apart.
    set fingers {
        "X0 mid0 VG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=3.5"
        "X1 VSS VG mid0 VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=3.5"
        "X2 mid0 VG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.2k ps=6.79 w=6.5 l=3.5"
        "X3 VSS VG mid0 VSS sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=3.5"
        "X4 tail0 VCAS mid0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.87 ps=6.435 w=4 l=0.5"
        "X5 mid0 VCAS tail0 VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.435 as=0.58 ps=4.29 w=4 l=0.5"
        "X6 tail0 SN0 OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15"
        "X7 OUTN VG VSS sky130_fd_pr__res_high_po_2p85 l=4.01"
        "X8 VCAS VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22"
    }
    set netlist [concat [list "* cell, extracted by Magic" ".subckt cell OUTN VG VCAS SN0 VSS"] $fingers \
        [list "C0 mid0 VSS 1.5e-15" "C1 tail0 OUTN 2.5e-16" ".ends cell"]]
    save [file join $directory merge_fingers.spice] [join $netlist \n]\n
    set broken [lreplace $netlist 3 3 "X1 VSS VG mid0 VSS sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=3.5 nf"]
    save [file join $directory merge_garbled.spice] [join $broken \n]\n
    set multiplied [lreplace $netlist 2 2 "[lindex $netlist 2] m=2"]
    save [file join $directory merge_multiplied.spice] [join $multiplied \n]\n
    save [file join $directory merge_empty.spice] "* cell\n.subckt cell A\n.ends cell\n"

    # Write a block with one res_high_po off the kit's widths
    save [file join $directory widths_off.spice] [join {
        "* block"
        ".subckt block A B VSS"
        "xgood A n VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ drawable"
        "xbad n B VSS sky130_fd_pr__res_high_po w=1 l=8 $ no kit width"
        ".ends block"
    } \n]\n
    puts "cases: written to $directory"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tests/make_cases.tcl ?DIRECTORY?"
        exit 1
    }
    synth::main [expr {[llength $argv] ? [lindex $argv 0] : [file join $root tests cases]}]
}
