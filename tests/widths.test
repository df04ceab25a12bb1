# Poly resistor width tests

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The widths at which the kit draws res_high_po, in um
set kit_widths {0.35 0.69 1.41 2.85 5.73}

# Return each res_high_po of a netlist whose width is none of the kit's
proc off_kit {path} {
    global kit_widths
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {![string match -nocase x* $line] || ![string match *sky130_fd_pr__res_high_po* $line]} {
            continue
        }
        if {![regexp {\sw=([0-9.]+)} $line -> width]} {
            lappend found "[lindex $line 0] without a width"
            continue
        }
        set drawable 0
        foreach kit $kit_widths {
            if {abs($width - $kit) < 1e-6} {
                set drawable 1
            }
        }
        if {!$drawable} {
            lappend found "[lindex $line 0] w=$width"
        }
    }
    return $found
}

test widths-blocks {every res_high_po of every block has one of the kit's widths} -body {
    set found {}
    foreach path [lsort [glob -directory [file join $root spice] *.spice]] {
        foreach item [off_kit $path] {
            lappend found "[file tail $path]: $item"
        }
    }
    set found
} -result {}

test widths-caught {a resistor 1 um wide is found} -body {
    off_kit [file join $cases widths_off.spice]
} -result {{xbad w=1}}

cleanupTests
