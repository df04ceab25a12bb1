#!/usr/bin/env tclsh
# Data stimulus writer

source [file join [file dirname [info script]] sequences.tcl]

set period 10e-9
set first_edge 50e-9
set data_offset 1e-9
set data_edge 150e-12
set reset_code 128
set never 1
set ip_benches {convert power fullscale}

# Format one time in seconds for ngspice
proc seconds {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

# Return the PWL points of one data bit over a code sequence
proc bit_points {codes bit} {
    global period first_edge data_offset data_edge reset_code
    set level [expr {($reset_code >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vddd}" : 0}]]
    set index 0
    foreach code $codes {
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            set start [expr {$first_edge + $index * $period + $data_offset}]
            lappend points [seconds $start] [expr {$level ? "{vddd}" : 0}]
            lappend points [seconds [expr {$start + $data_edge}]] [expr {$next ? "{vddd}" : 0}]
            set level $next
        }
        incr index
    }
    return $points
}

# Return the data bit that each latch of the core takes, latch 0 first
proc latch_bits {} {
    return {7 7 7 7 6 6 5 4 3 2 1 0}
}

# Return the lines that start every latch in the state of one code
# The operating point otherwise leaves the masters metastable and both slave outputs low, which
# starves every cell and disturbs VCAS for tens of nanoseconds once the latches resolve. A
# transient holds its start at the .ic values. A nodeset only guides an op, and gmin stepping
# can drop it, so the op benches check the latches themselves.
proc latch_states {code core} {
    set lines {}
    foreach card {.ic .nodeset} {
        set latch 0
        foreach bit [latch_bits] {
            set high [expr {($code >> $bit) & 1}]
            set level [expr {$high ? "{vddd}" : "0"}]
            set other [expr {$high ? "0" : "{vddd}"}]
            lappend lines "$card v($core.xlatch$latch.m)=$level v($core.xlatch$latch.mb)=$other\
                v($core.q$latch)=$level v($core.qb$latch)=$other"
            incr latch
        }
    }
    return [join $lines \n]
}

# Return the drain that each cell's switch to OUTN feeds, cell 0 first
proc switch_drains {} {
    return {outn outn outn outn outn outn outn ln4 ln5 ln6 ln7 ln8}
}

# Return probe copies of every cell's source, cascode and switch to OUTN
# Sign-off renumbers the devices of an extracted block, so no bench reads an operating point
# inside one. Each probe is a schematic copy of its device outside the core, whose terminals
# follow the labelled nets through unity-gain copies, so it carries the same V_dsat without
# loading a net.
proc probe_text {core} {
    set lines [list "* probe copies of the array devices"]
    set drains [switch_drains]
    lappend lines "eprobe_vg probe_vg 0 vg 0 1" "eprobe_vcas probe_vcas 0 $core.vcas 0 1"
    foreach node [lsort -unique $drains] {
        set net [expr {$node eq "outn" ? "outn" : "$core.$node"}]
        lappend lines "eprobe_$node probe_$node 0 $net 0 1"
    }
    for {set cell 0} {$cell < 12} {incr cell} {
        lappend lines \
            "eprobe_mid$cell probe_mid$cell 0 $core.xarray.mid$cell 0 1" \
            "eprobe_tail$cell probe_tail$cell 0 $core.xarray.tail$cell 0 1" \
            "eprobe_gate$cell probe_gate$cell 0 $core.sn$cell 0 1" \
            "xprobe_source$cell probe_mid$cell probe_vg 0 0 sky130_fd_pr__nfet_01v8\
                w=52 l=3.5 nf=8 ad=7.54 as=9.43 pd=2.32 ps=15.9" \
            "xprobe_cascode$cell probe_tail$cell probe_vcas probe_mid$cell 0 sky130_fd_pr__nfet_01v8\
                w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74" \
            "xprobe_switch$cell probe_[lindex $drains $cell] probe_gate$cell probe_tail$cell 0\
                sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16"
    }
    return [join $lines \n]
}

# Return the text of one stimulus: parameters, data sources and the latches' start state
# Each file defines the latency and the second assertion of RST_N, and bench.spice defines
# neither, because a later .param of the same name overrides the earlier one everywhere.
proc stimulus_text {name codes {parameters {}}} {
    global period first_edge reset_code never ip_benches
    if {$name in $ip_benches} {
        set latency 1.5
        set core xdut.xcore
    } else {
        set latency 0.5
        set core xdut
    }
    if {![dict exists $parameters reassert]} {
        dict set parameters reassert $never
    }

    set lines {}
    set line ".param tclk=[seconds $period] tedge=[seconds $first_edge] codes=[llength $codes]\
        latency=$latency"
    foreach {key value} $parameters {
        append line " $key=$value"
    }
    lappend lines $line ""
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set points [bit_points $codes $bit]
        set line "vdata$bit data$bit 0 pwl("
        set count 0
        foreach {time value} $points {
            if {$count > 0 && $count % 6 == 0} {
                append line "\n+ "
            } elseif {$count > 0} {
                append line " "
            }
            append line "$time $value"
            incr count
        }
        lappend lines "$line)"
    }
    if {$name ne "startup"} {
        lappend lines "" "* latches at the reset code" [latch_states $reset_code $core]
    }
    if {$name eq "settling"} {
        lappend lines "" [probe_text $core]
    }
    return [join $lines \n]
}

# Write one stimulus file
proc write_stimulus {path name codes {parameters {}}} {
    set out [open $path w]
    puts $out "* Data for the $name bench, written by scripts/stimulus.tcl (do not edit)"
    puts $out ""
    puts $out [stimulus_text $name $codes $parameters]
    close $out
}

# Write every bench's stimulus when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        puts stderr "usage: stimulus.tcl FOLDER"
        exit 1
    }
    file mkdir $folder
    foreach name {superposition linearity settling convert power fullscale sine_short} {
        set codes [sequence::$name]
        set parameters {}
        if {$name eq "settling"} {
            set parameters [list hold $sequence::settling_hold]
        }
        if {$name eq "fullscale"} {
            set reassert [expr {$first_edge + [sequence::fullscale_reset] * $period + $data_offset}]
            set parameters [list hold $sequence::hold toggles $sequence::toggles \
                reassert [seconds $reassert]]
        }
        write_stimulus [file join $folder $name.spice] $name $codes $parameters
        puts "stimulus: $name, [llength $codes] codes"
    }
    foreach name {servo_loop startup} {
        write_stimulus [file join $folder $name.spice] $name [list $reset_code]
        puts "stimulus: $name, static code $reset_code"
    }
}
