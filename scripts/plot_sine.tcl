#!/usr/bin/env tclsh
# Short sine plot of the main job

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here sequences.tcl]
source [file join $here sfdr.tcl]

# Find the one run folder of the sine_short bench under the given folder
set top [lindex $argv 0]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/sine.png"}]
set raws [glob -nocomplain -directory $top -types f */sine_short.raw */*/sine_short.raw */*/*/sine_short.raw]
if {[llength $raws] != 1} {
    puts stderr "plot_sine: expected one sine_short.raw under $top, found [llength $raws]"
    exit 1
}
set folder [file dirname [lindex $raws 0]]
puts stderr "plot_sine: reading $folder"

# Read the record and its settled samples
set schedule [rawfile::schedule [file join $folder schedule.txt]]
set record [rawfile::read [file join $folder sine_short.raw] {v(outp) v(outn)}]
set time [dict get $record time]
set differential [rawfile::difference [dict get $record v(outp)] [dict get $record v(outn)]]
set codes [sequence::sine_short]
set count [llength $codes]
set samples [rawfile::settled $schedule $time $differential $count]

# Compare the samples with the line through codes 0 and 255
set low [lindex $samples [lsearch -exact $codes 0]]
set high [lindex $samples [lsearch -exact $codes 255]]
set lsb [expr {($high - $low) / 255.0}]
if {!($lsb > 0)} {
    puts stderr "plot_sine: code 255 does not lie above code 0, so the record is misaligned"
    exit 1
}
set worst 0.0
foreach code $codes value $samples {
    set worst [expr {max($worst, abs(($value - $low) / $lsb - $code))}]
}
set spectrum [sfdr::measure $samples $sequence::short_cycles]
set quantized [sfdr::measure $codes $sequence::short_cycles]
set summary [format "largest error %.3f LSB, SFDR %.1f dB, codes alone %.1f dB" \
    $worst [dict get $spectrum sfdr_db] [dict get $quantized sfdr_db]]
puts stderr "plot_sine: $summary"

# Write the whole waveform and its settled samples
set start [dict get $schedule first]
set period [dict get $schedule period]
set stop [expr {$start + $count * $period}]
puts "\$wave << EOD"
foreach instant $time value $differential {
    if {$instant >= $start && $instant <= $stop} {
        puts [format "%.4f %.6f" [expr {($instant - $start) * 1e9}] $value]
    }
}
puts "EOD"
puts "\$sine << EOD"
for {set index 0} {$index < $count} {incr index} {
    set instant [expr {$start + $index * $period + [dict get $schedule delay]}]
    puts [format "%.4f %.6f" [expr {($instant - $start) * 1e9}] [lindex $samples $index]]
}
puts "EOD"

puts "set terminal pngcairo size 900,400 font ',10'"
puts "set output '$output'"
puts "set title \"tubsteerdac full-scale sine of $count samples at tt on transistors\\n$summary\""
puts "set grid"
puts "set xlabel 'time after the first sample (ns)'"
puts "set ylabel 'V(OUTP) - V(OUTN) (V)'"
puts "set xrange \[0:[expr {$count * $period * 1e9}]\]"
puts "set yrange \[-0.5:0.5\]"
puts "set key top right horizontal opaque box"
puts "plot \$wave using 1:2 with lines linewidth 1 title 'output', \$sine using 1:2 with points pointtype 7 pointsize 0.5 title 'settled samples'"
