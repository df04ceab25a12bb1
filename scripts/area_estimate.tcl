#!/usr/bin/env tclsh
# Area estimate of the blocks not drawn

# Device area is multiplied by a layout factor for spacing, contacts, wells and guard rings.
# The drawn array (9430 um2 with its dummies) is 3.5 times the devices of its twelve cells,
# so the same factor is taken for the blocks that are not drawn yet.
set factor 3.5

# Return the drawn area of one device line in um2, or 0 for a line that is no device
proc device_area {line} {
    if {![regexp -nocase {^x\S+\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $line -> model parameters]} {
        return 0.0
    }
    set values [dict create w 0 l 0]
    foreach {all key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)} $parameters] {
        dict set values [string tolower $key] $value
    }
    dict with values {}
    return [expr {$w * $l}]
}

# Sum the devices of one block, leaving out the estimated wire loads
proc block_area {path} {
    set channel [open $path r]
    set total 0.0
    foreach line [split [read $channel] \n] {
        if {[regexp {^xw|^xcw} $line]} {
            continue
        }
        set total [expr {$total + [device_area $line]}]
    }
    close $channel
    return $total
}

set root [file dirname [file dirname [file normalize [info script]]]]
set copies {dac_ladder 2 dac_latch 12 dac_driver 12 dac_clkbuf 1 dac_bias 1 dac_ota 1 dac_array 1}
set rest 0.0
puts [format "%-12s %6s %12s %12s" block copies devices_um2 estimate_um2]
foreach {block count} $copies {
    set devices [expr {$count * [block_area [file join $root spice $block.spice]]}]
    set estimate [expr {$factor * $devices}]
    puts [format "%-12s %6d %12.0f %12.0f" $block $count $devices $estimate]
    if {$block ne "dac_array"} {
        set rest [expr {$rest + $estimate}]
    }
}
puts [format "rest_estimate_um2 = %.0f" $rest]
