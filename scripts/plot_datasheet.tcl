#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here sequences.tcl]
source [file join $here sfdr.tcl]

# Return every run folder of one bench under the sign-off folder
proc run_folders {top bench file} {
    set found [glob -nocomplain -types f -directory [file join $top spec $bench] */$file]
    if {[llength $found] == 0} {
        error "no $file of bench $bench under $top"
    }
    return [lsort -dictionary [lmap path $found {file dirname $path}]]
}

# Return the DNL and INL of every code of one ramp run
proc ramp_errors {folder} {
    set schedule [rawfile::schedule [file join $folder schedule.txt]]
    set record [rawfile::read [file join $folder linearity.raw] {v(outp) v(outn)}]
    set differential [rawfile::difference [dict get $record v(outp)] [dict get $record v(outn)]]
    set samples [rawfile::settled $schedule [dict get $record time] $differential 256]
    set lsb [rawfile::ramp_lsb $samples]
    set low [lindex $samples 0]
    set dnl {}
    set inl {}
    set previous {}
    set code 0
    foreach value $samples {
        lappend inl [expr {($value - $low) / $lsb - $code}]
        if {$previous ne ""} {
            lappend dnl [expr {($value - $previous) / $lsb - 1}]
        }
        set previous $value
        incr code
    }
    return [list $dnl $inl]
}

proc largest {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# Plot DNL and INL of the sample with the largest DNL
proc plot_linearity {top output} {
    set worst -1
    foreach folder [run_folders $top linearity linearity.raw] {
        lassign [ramp_errors $folder] dnl inl
        puts stderr [format "plot_datasheet: %s DNL %.3f INL %.3f LSB" [file tail $folder] [largest $dnl] [largest $inl]]
        if {[largest $dnl] > $worst} {
            set worst [largest $dnl]
            set chosen [list [file tail $folder] $dnl $inl]
        }
    }
    lassign $chosen name dnl inl
    puts "\$dnl << EOD"
    set code 0
    foreach value $dnl {
        puts "$code $value"
        incr code
    }
    puts "EOD"
    puts "\$inl << EOD"
    set code 0
    foreach value $inl {
        puts "$code $value"
        incr code
    }
    puts "EOD"
    puts "set terminal pngcairo noenhanced size 800,560 font ',10'"
    puts "set output '$output'"
    puts "set multiplot layout 2,1 title 'DNL and INL, every block extracted, $name (end-point fit)'"
    puts "set grid"
    puts "set xrange \[0:255\]"
    puts "set yrange \[-1:1\]"
    puts "set ylabel 'DNL (LSB)'"
    puts "plot \$dnl using 1:2 with impulses notitle, 0.6 with lines dashtype 2 title 'limit', -0.6 with lines dashtype 2 notitle"
    puts "set xlabel 'code'"
    puts "set yrange \[-1.2:1.2\]"
    puts "set ylabel 'INL (LSB)'"
    puts "plot \$inl using 1:2 with linespoints pointtype 7 pointsize 0.3 notitle, 1 with lines dashtype 2 title 'limit', -1 with lines dashtype 2 notitle"
    puts "unset multiplot"
}

# Plot the full-scale and carry steps of one settling run against their final values
proc plot_steps {top output corner} {
    set folder [file join $top spec settling $corner]
    if {![file isfile [file join $folder settling.raw]]} {
        error "no settling run at $corner under $top"
    }
    set schedule [rawfile::schedule [file join $folder schedule.txt]]
    dict with schedule {}
    set record [rawfile::read [file join $folder settling.raw] {v(outp) v(outn)}]
    set time [dict get $record time]
    set differential [rawfile::difference [dict get $record v(outp)] [dict get $record v(outn)]]
    set codes [sequence::settling]
    set samples [rawfile::settled $schedule $time $differential [llength $codes]]
    set lsb [expr {([lindex $samples [lsearch $codes 255]] - [lindex $samples 0]) / 255.0}]
    set steps [sequence::settling_steps]
    set blocks {}
    foreach {kind label} {fullscale {full-scale step} carry {major carry}} {
        set position [lindex [dict get $steps $kind] 0]
        set edge [expr {$first + $position * $period}]
        set final [lindex $samples [expr {$position + $sequence::settling_hold - 1}]]
        set start_code [lindex $codes [expr {$position - 1}]]
        set end_code [lindex $codes $position]
        puts "\$$kind << EOD"
        foreach instant $time value $differential {
            if {$instant >= $edge - 1e-9 && $instant <= $edge + 8e-9} {
                puts [format "%.4f %.5f" [expr {($instant - $edge) * 1e9}] [expr {($value - $final) / $lsb}]]
            }
        }
        puts "EOD"
        lappend blocks [list $kind "$label, $start_code to $end_code"]
    }
    puts "set terminal pngcairo noenhanced size 800,560 font ',10'"
    puts "set output '$output'"
    puts "set multiplot layout 2,1 title 'Settling at $corner, every block extracted (time from the falling clock edge)'"
    puts "set grid"
    puts "set xrange \[-1:8\]"
    puts "set ylabel 'error (LSB)'"
    foreach block $blocks {
        lassign $block kind title
        if {$kind eq "carry"} {
            puts "set xlabel 'time (ns)'"
            puts "set yrange \[-3:3\]"
        } else {
            puts "set yrange \[-260:260\]"
        }
        puts "plot \$$kind using 1:2 with lines title '$title', 0.5 with lines dashtype 2 title '0.5 LSB', -0.5 with lines dashtype 2 notitle, '+' using (5):(0) with impulses notitle"
    }
    puts "unset multiplot"
}

# Plot the model's spectrum at the corner and sample with the lowest SFDR
proc plot_spectrum {top output} {
    set worst {}
    foreach folder [run_folders $top model_sfdr model_tone.txt] {
        set record [sfdr::read [file join $folder model_tone.txt]]
        set result [sfdr::measure [dict get $record samples] [dict get $record cycles]]
        if {$worst eq "" || [dict get $result sfdr_db] < [lindex $worst 1]} {
            set worst [list $folder [dict get $result sfdr_db] $record]
        }
    }
    lassign $worst folder sfdr record
    set samples [dict get $record samples]
    set count [llength $samples]
    set cycles [dict get $record cycles]
    set spectrum [math::fourier::dft $samples]
    set tone [lindex $spectrum $cycles]
    set tone_power [expr {[lindex $tone 0] ** 2 + [lindex $tone 1] ** 2}]
    puts "\$spectrum << EOD"
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] real imaginary
        set power [expr {max($real ** 2 + $imaginary ** 2, 1e-30 * $tone_power)}]
        puts [format "%.4f %.3f" [expr {100.0 * $bin / $count}] [expr {10 * log10($power / $tone_power)}]]
    }
    puts "EOD"
    puts "set terminal pngcairo noenhanced size 800,400 font ',10'"
    puts "set output '$output'"
    puts "set title 'Model spectrum, [file tail $folder], SFDR [format %.1f $sfdr] dB ($count samples at 100 MS/s)'"
    puts "set grid"
    puts "set xlabel 'frequency (MHz)'"
    puts "set ylabel 'power relative to the tone (dB)'"
    puts "set xrange \[0:50\]"
    puts "set yrange \[-110:5\]"
    puts "plot \$spectrum using 1:(-110):(0):(\$2 + 110) with vectors nohead notitle, -50 with lines dashtype 2 title 'limit'"
}

lassign $argv kind top output corner
switch -- $kind {
    linearity {plot_linearity $top $output}
    steps {plot_steps $top $output $corner}
    spectrum {plot_spectrum $top $output}
    default {
        puts stderr "usage: plot_datasheet.tcl linearity|steps|spectrum SIGNOFF_FOLDER OUTPUT ?CORNER?"
        exit 1
    }
}
