# Front end and model testbench in Icarus

set root [pwd]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

# Compile the front end, the model and the bench
puts "logic: compiling"
flush stdout
set binary [file join $folder logic_bench.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $binary \
        [file join $root rtl dac_frontend.sv] \
        [file join $root model tubsteerdac_model.sv] \
        [file join $root model logic_bench.sv] 2>@1} message]} {
    puts stderr "logic: error: iverilog failed: $message"
    exit 1
}

# Run the bench and pass its figure on
puts "logic: running"
flush stdout
if {[catch {exec vvp -n $binary 2>@1} output]} {
    puts stderr "logic: error: vvp failed: $output"
    exit 1
}
set failures {}
set finished 0
foreach line [split $output \n] {
    if {[regexp {^failures = (\d+)$} $line -> count]} {
        set failures $count
    } elseif {$line eq "logic_bench: done"} {
        set finished 1
    }
    if {[string match logic_bench:* $line]} {
        puts $line
    }
}
if {!$finished || $failures eq ""} {
    puts stderr "logic: error: the bench did not finish\n$output"
    exit 1
}
puts "failures = $failures"
