# SFDR of a coherent tone record

package require math::fourier

namespace eval sfdr {
    variable directory [file dirname [file normalize [info script]]]
    variable highest_harmonic 15
}
source [file join $sfdr::directory rawfile.tcl]

# Read a record of one value per clock period
proc sfdr::read {path} {
    if {![file isfile $path]} {
        error "record file $path not found"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    set header [dict create]
    set samples {}
    set count 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Parse the two header lines
        if {[dict size $header] < 2} {
            lassign [lindex {{samples N} {cycles K}} [dict size $header]] key symbol
            if {![regexp {^(\S+)\s+(\S+)$} $line -> name value] || $name ne $key} {
                error "$path line $line_number: expected \"$key $symbol\", found \"$line\""
            }
            if {![regexp {^[1-9][0-9]{0,8}$} $value]} {
                error "$path line $line_number: $key \"$value\" is not a positive whole number"
            }
            dict set header $key [scan $value %d]
            if {$key eq "samples"} {
                set count [dict get $header samples]
            }
            continue
        }

        # Check the index and the value of every sample
        set position [llength $samples]
        if {$position == $count} {
            error "$path line $line_number: data after the last of $count samples"
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> index value]} {
            error "$path line $line_number: unparsed sample line \"$line\""
        }
        if {$index ne $position} {
            error "$path line $line_number: sample $index found where $position was expected"
        }
        if {![regexp "^$rawfile::number\$" $value]
                || abs([set value [expr {double($value)}]]) > $rawfile::limit} {
            error "$path line $line_number: not a number in \"$line\""
        }
        lappend samples $value
    }

    if {[dict size $header] == 0} {
        error "$path: header line \"samples N\" missing"
    }
    if {[dict size $header] == 1} {
        error "$path: header line \"cycles K\" missing"
    }
    if {[llength $samples] < $count} {
        error "$path: truncated, [llength $samples] of $count samples"
    }
    return [dict create samples $samples cycles [dict get $header cycles]]
}

# Return the harmonic of the tone that folds into a bin, or 0
proc sfdr::harmonic {cycles count bin} {
    variable highest_harmonic
    for {set order 2} {$order <= $highest_harmonic} {incr order} {
        set folded [expr {$order * $cycles % $count}]
        if {$folded > $count / 2} {
            set folded [expr {$count - $folded}]
        }
        if {$folded == $bin} {
            return $order
        }
    }
    return 0
}

# Measure the SFDR of a record holding exactly cycles periods of the tone
proc sfdr::measure {samples cycles} {
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "$count samples, the record length must be a power of two from 4 up"
    }
    if {![string is entier -strict $cycles] || $cycles < 1 || $cycles >= $count / 2} {
        error "cycles $cycles out of range, must be from 1 to [expr {$count / 2 - 1}]"
    }
    foreach value $samples {
        if {![string is double -strict $value]
                || [catch {expr {abs($value) <= $rawfile::limit}} finite] || !$finite} {
            error "sample \"$value\" is not a finite number"
        }
    }

    # Fold the spectrum to one side
    #
    # Bins 1 to N/2-1 carry both halves of their sine and are doubled, so a
    # spur in the Nyquist bin is not read 3 dB high.
    set spectrum [math::fourier::dft $samples]
    set half [expr {$count / 2}]
    set scale [expr {1.0 / $count / $count}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set power [expr {($real * $real + $imaginary * $imaginary) * $scale}]
        if {$bin > 0 && $bin < $half} {
            set power [expr {2 * $power}]
        }
        lappend powers $power
    }

    # Find the largest bin besides DC and the tone
    set tone [lindex $powers $cycles]
    set spur 0.0
    set spur_bin 0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin != $cycles && [lindex $powers $bin] > $spur} {
            set spur [lindex $powers $bin]
            set spur_bin $bin
        }
    }
    if {!($tone > $spur)} {
        error "tone not found in bin $cycles, bin $spur_bin holds more power"
    }
    if {!($spur > 0)} {
        error "no spur found, every bin besides DC and the tone is zero"
    }

    dict create \
        sfdr_db [expr {10 * log10($tone / $spur)}] \
        spur_bin $spur_bin \
        spur_harmonic [harmonic $cycles $count $spur_bin] \
        tone_power $tone \
        spur_power $spur \
        dc_power [lindex $powers 0]
}

proc sfdr::progress {message} {
    puts stderr "sfdr: $message"
    flush stderr
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rawfile::main sfdr {
        if {[llength $argv] != 1} {
            error "usage: tclsh sfdr.tcl RECORD"
        }

        # Read the record
        set record [sfdr::read [lindex $argv 0]]
        set samples [dict get $record samples]
        set cycles [dict get $record cycles]
        set count [llength $samples]
        sfdr::progress "read $count samples, tone in bin $cycles"

        # Measure and describe the largest spur
        set result [sfdr::measure $samples $cycles]
        dict with result {}
        if {$dc_power > 0} {
            sfdr::progress [format "bin 0 (DC) left out of the spur search, %.2f dB relative to the tone" \
                [expr {10 * log10($dc_power / $tone_power)}]]
        } else {
            sfdr::progress "bin 0 (DC) left out of the spur search, empty"
        }
        if {$spur_harmonic == 0} {
            set origin "no harmonic of the tone up to $sfdr::highest_harmonic"
        } elseif {$spur_harmonic * $cycles == $spur_bin} {
            set origin "harmonic $spur_harmonic"
        } else {
            set origin "harmonic $spur_harmonic, folded from bin [expr {$spur_harmonic * $cycles}]"
        }
        sfdr::progress [format "largest spur in bin %d (%s), %.2f dB below the tone" \
            $spur_bin $origin $sfdr_db]

        list \
            sfdr_db [rawfile::figure $sfdr_db] \
            spur_bin $spur_bin \
            spur_harmonic $spur_harmonic
    }
}
