# SFDR extractor tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root scripts sfdr.tcl]

# Run the extractor on one record, in the form that check and fails read
proc sfdr_run {args} {
    global root cases
    set command [list [info nameofexecutable] [file join $root scripts sfdr.tcl]]
    foreach name $args {
        lappend command [file join $cases $name]
    }
    set error_file [file join [tcltest::temporaryDirectory] sfdr-[pid].err]
    set status [catch {exec {*}$command 2> $error_file} output options]
    set channel [open $error_file r]
    set errors [read $channel]
    close $channel
    file delete $error_file
    set code 0
    if {$status} {
        set code -1
        set failure [dict get $options -errorcode]
        if {[lindex $failure 0] eq "CHILDSTATUS"} {
            set code [lindex $failure 2]
        }
    }
    set figures [dict create]
    set stray {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            lappend stray $line
        }
    }
    return [dict create code $code figures $figures stray $stray errors [string trim $errors]]
}

# Return the codes of the ideal 8-bit tone of the quantized case
proc quantized_codes {count cycles} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [expr {round(127.5 + 127.5 * sin(2 * $pi * $cycles * $n / $count))}]
    }
    return $codes
}

# Return the SFDR and spur bin of a sequence from a direct DFT
#
# This stays apart from the library transform on purpose, so that both must
# agree. Bin N/2 is weighted by one half, as a one-sided spectrum requires.
proc direct_sfdr {values cycles} {
    set count [llength $values]
    set pi [expr {acos(-1)}]
    set cosines {}
    set sines {}
    for {set step 0} {$step < $count} {incr step} {
        lappend cosines [expr {cos(2 * $pi * $step / $count)}]
        lappend sines [expr {sin(2 * $pi * $step / $count)}]
    }
    set powers {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set step 0
        foreach value $values {
            set real [expr {$real + $value * [lindex $cosines $step]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $step]}]
            set step [expr {($step + $bin) % $count}]
        }
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$bin == $count / 2} {
            set power [expr {$power / 2}]
        }
        lappend powers $power
    }
    set tone [lindex $powers $cycles-1]
    set spur 0.0
    set spur_bin 0
    set bin 1
    foreach power $powers {
        if {$bin != $cycles && $power > $spur} {
            set spur $power
            set spur_bin $bin
        }
        incr bin
    }
    return [list [expr {10 * log10($tone / $spur)}] $spur_bin]
}

# Return a tone of amplitude 1 with extra components
proc tone {count cycles {components {}}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {sin(2 * $pi * $cycles * $n / $count)}]
        foreach {bin amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# Known spurs
test sfdr-spur {a 3rd harmonic 55 dB down gives 55 dB in bin 309} -body {
    check [sfdr_run sfdr_spur.txt] {sfdr_db 55 0.05 spur_bin 309 0 spur_harmonic 3 0}
} -result {}

test sfdr-fold {a 7th harmonic 60 dB down folds from bin 721 to 303} -body {
    check [sfdr_run sfdr_fold.txt] {sfdr_db 60 0.05 spur_bin 303 0 spur_harmonic 7 0}
} -result {}

test sfdr-fold-progress {the folded harmonic is reported on stderr} -body {
    set result [sfdr_run sfdr_fold.txt]
    string match "*largest spur in bin 303 (harmonic 7, folded from bin 721)*" [dict get $result errors]
} -result 1

# Worst case picking in both orders
test sfdr-worst-low {52 dB at bin 40 ahead of 58 dB at bin 309} -body {
    check [sfdr_run sfdr_worst_a.txt] {sfdr_db 52 0.05 spur_bin 40 0 spur_harmonic 0 0}
} -result {}

test sfdr-worst-high {58 dB at bin 40 ahead of 52 dB at bin 309} -body {
    check [sfdr_run sfdr_worst_b.txt] {sfdr_db 52 0.05 spur_bin 309 0 spur_harmonic 3 0}
} -result {}

# DC is not a spur
test sfdr-offset {an offset above the tone leaves 55 dB} -body {
    check [sfdr_run sfdr_offset.txt] {sfdr_db 55 0.05 spur_bin 309 0}
} -result {}

# Quantization alone
test sfdr-quantized-record {the quantized record holds the ideal 8-bit codes} -body {
    set record [sfdr::read [file join $cases sfdr_quantized.txt]]
    set lsb [expr {0.398 / 255}]
    set codes [lmap value [dict get $record samples] {expr {round(($value / $lsb + 255) / 2)}}]
    expr {$codes eq [quantized_codes 1024 103]}
} -result 1

test sfdr-quantized {an ideal 8-bit tone gives the SFDR of a direct DFT} -body {
    lassign [direct_sfdr [quantized_codes 1024 103] 103] expected bin
    tcltest::DebugPuts 1 "direct DFT: [format %.4f $expected] dB in bin $bin"
    check [sfdr_run sfdr_quantized.txt] [list sfdr_db $expected 0.01 spur_bin $bin 0]
} -result {}

# Tone checks
test sfdr-above {a spur 2 dB above the tone fails} -body {
    fails [sfdr_run sfdr_above.txt] {tone not found in bin 103, bin 309}
} -result {}

test sfdr-notone {a tone in bin 101 with cycles 103 fails} -body {
    fails [sfdr_run sfdr_notone.txt] {tone not found in bin 103, bin 101}
} -result {}

test sfdr-length {a record of 1000 samples fails} -body {
    fails [sfdr_run sfdr_length.txt] {power of two}
} -result {}

test sfdr-cycles {cycles at Nyquist fail} -body {
    fails [sfdr_run sfdr_cycles.txt] {cycles 512 out of range}
} -result {}

# Broken records
test sfdr-truncated {a record cut half way fails} -body {
    fails [sfdr_run sfdr_truncated.txt] {truncated, 513 of 1024 samples}
} -result {}

test sfdr-garbled {a letter inside a value fails} -body {
    fails [sfdr_run sfdr_garbled.txt] {line 516: not a number}
} -result {}

test sfdr-noheader {a missing cycles line fails} -body {
    fails [sfdr_run sfdr_noheader.txt] {expected "cycles K"}
} -result {}

test sfdr-index {a skipped index fails} -body {
    fails [sfdr_run sfdr_index.txt] {sample 513 found where 512 was expected}
} -result {}

test sfdr-extra {a sample beyond the count fails} -body {
    fails [sfdr_run sfdr_extra.txt] {data after the last of 1024 samples}
} -result {}

test sfdr-empty {an empty file fails} -body {
    fails [sfdr_run sfdr_empty.txt] {"samples N" missing}
} -result {}

test sfdr-nofile {a missing file fails} -body {
    fails [sfdr_run sfdr_absent.txt] {not found}
} -result {}

test sfdr-usage {no record named fails} -body {
    fails [sfdr_run] {usage}
} -result {}

# Library use
test sfdr-library {a sourced script measures a list without exiting} -body {
    set result [sfdr::measure [tone 64 5 {15 0.001 0.3}] 5]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin] \
        [dict get $result spur_harmonic]
} -result {60.000 15 3}

test sfdr-library-nyquist {a component in bin N/2 is weighed as one sine} -body {
    set result [sfdr::measure [tone 64 5 {32 0.01 0.0}] 5]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result [list [format %.3f [expr {10 * log10(0.5 / 1e-4)}]] 32]

test sfdr-library-nan {a sample that is not a number fails} -body {
    sfdr::measure [lreplace [tone 64 5] 7 7 nan] 5
} -returnCodes error -result {sample "nan" is not a finite number}

test sfdr-library-infinite {an infinite sample fails} -body {
    sfdr::measure [lreplace [tone 64 5] 7 7 -Inf] 5
} -returnCodes error -result {sample "-Inf" is not a finite number}

test sfdr-library-length {a record of 48 samples fails} -body {
    sfdr::measure [tone 48 5] 5
} -returnCodes error -match glob -result {48 samples, *power of two*}

test sfdr-harmonic {harmonics fold into their bins} -body {
    lmap bin {309 303 6 40 103} {sfdr::harmonic 103 1024 $bin}
} -result {3 7 10 0 0}

cleanupTests
