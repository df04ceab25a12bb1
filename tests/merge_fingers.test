# Finger merge tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Run the merge on one case and return its status, output lines and devices
proc merge {name} {
    global root cases
    set target [file join [tcltest::temporaryDirectory] merged-[pid].spice]
    file delete $target
    set status [catch {exec [info nameofexecutable] [file join $root scripts merge_fingers.tcl] \
        [file join $cases $name] $target 2>@1} output]
    set lines {}
    if {[file isfile $target]} {
        set channel [open $target r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        file delete $target
    }
    set devices [dict create]
    foreach line $lines {
        if {[regexp {^XM\d+ (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> drain gate source bulk model rest]} {
            set parameters [dict create]
            foreach word $rest {
                lassign [split $word =] key value
                dict set parameters $key $value
            }
            dict set devices "$drain $gate $source" $parameters
        }
    }
    return [dict create status $status output $output lines $lines devices $devices]
}

# Return the listed parameters of one merged device, rounded
proc device {result nets keys} {
    set parameters [dict get $result devices $nets]
    set values {}
    foreach key $keys {
        lappend values [format %.6g [dict get $parameters $key]]
    }
    return $values
}

# Merged groups
test merge-sources {four source fingers in either orientation become one instance of four} -body {
    device [merge merge_fingers.spice] {mid0 VG VSS} {w l m mult ad as pd ps}
} -result {6.5 3.5 4 4 0.9425 301.178 6.79 10.185}

test merge-cascodes {two cascode fingers become one instance of two, turned to the first one's drain} -body {
    device [merge merge_fingers.spice] {tail0 VCAS mid0} {m mult ad as}
} -result {2 2 0.58 0.87}

test merge-apart {a finger with another gate stays its own instance} -body {
    device [merge merge_fingers.spice] {tail0 SN0 OUTN} {m mult w}
} -result {1 1 2}

test merge-count {seven fingers give three instances and keep every capacitor} -body {
    set result [merge merge_fingers.spice]
    list [dict size [dict get $result devices]] [llength [lsearch -all -regexp [dict get $result lines] {^C\d}]] \
        [lindex [dict get $result lines] end]
} -result {3 2 {.ends cell}}

test merge-passive {a resistor and a capacitor pass through unchanged} -body {
    set lines [dict get [merge merge_fingers.spice] lines]
    list [lsearch -inline $lines X7*] [lsearch -inline $lines X8*]
} -result {{X7 OUTN VG VSS sky130_fd_pr__res_high_po_2p85 l=4.01} {X8 VCAS VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22}}

# Inputs that must fail
test merge-garbled {a parameter without a value fails} -body {
    set result [merge merge_garbled.spice]
    list [dict get $result status] [string match "*unparsed parameter*" [dict get $result output]]
} -result {1 1}

test merge-multiplied {a device that is already multiplied fails} -body {
    set result [merge merge_multiplied.spice]
    list [dict get $result status] [string match "*already multiplied*" [dict get $result output]]
} -result {1 1}

test merge-empty {a netlist without devices fails} -body {
    dict get [merge merge_empty.spice] status
} -result 1

test merge-missing {a missing netlist fails} -body {
    dict get [merge merge_absent.spice] status
} -result 1

cleanupTests
