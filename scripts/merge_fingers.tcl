# Parallel fingers merged into one instance each
#
# usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic writes every finger as its own device. MOS fingers with the same model, size, gate, bulk
# and pair of diffusion nets become one instance with m and mult set to their count. m scales
# the device and mult scales the kit's mismatch term, so the merged instance keeps the spread
# of the whole device. Diffusion areas and perimeters are averaged per finger after each
# finger is turned to the group's drain and source.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Return a SPICE number as a plain one, with its scale suffix applied
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        return {}
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Split an instance line into nets, model and parameters
proc parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set nets [lrange $words 1 4]
    set model [lindex $words 5]
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            fail "unparsed parameter \"$word\" in \"$line\""
        }
        dict set parameters $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $parameters $key] || [set value [spice_number [dict get $parameters $key]]] eq ""} {
            fail "device without a numeric $key: \"$line\""
        }
        dict set parameters $key $value
    }
    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
        fail "device already multiplied: \"$line\""
    }
    return [list $nets $model $parameters]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
}
lassign $argv source_path target_path
if {![file isfile $source_path]} {
    fail "$source_path not found"
}
set channel [open $source_path r]
set text [read $channel]
close $channel

# Join continuation lines
regsub -all {\n\+} $text { } text

# Group the devices, keeping every other line in its place
set lines {}
set groups [dict create]
set order {}
set devices 0
foreach line [split $text \n] {
    if {![regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> model]
            || ![string match *fet* $model]} {
        lappend lines [list text $line]
        continue
    }
    incr devices
    lassign [parse_device $line] nets model parameters
    lassign $nets drain gate source bulk
    set pair [lsort [list $drain $source]]
    set key [list $model [dict get $parameters w] [dict get $parameters l] $gate $bulk $pair]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $source count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend order $key
        lappend lines [list device $key]
    }
    set group [dict get $groups $key]
    set drain_side [expr {$drain eq [dict get $group drain] ? {d} : {s}}]
    set source_side [expr {$drain_side eq {d} ? {s} : {d}}]
    dict incr group count
    dict set group a$drain_side [expr {[dict get $group a$drain_side] + [dict get $parameters ad]}]
    dict set group a$source_side [expr {[dict get $group a$source_side] + [dict get $parameters as]}]
    dict set group p$drain_side [expr {[dict get $group p$drain_side] + [dict get $parameters pd]}]
    dict set group p$source_side [expr {[dict get $group p$source_side] + [dict get $parameters ps]}]
    dict set groups $key $group
}
if {$devices == 0} {
    fail "$source_path holds no MOS device"
}

# Write the merged netlist
set out [open $target_path w]
puts $out "* merged from $source_path by scripts/merge_fingers.tcl"
set index 0
foreach entry $lines {
    lassign $entry kind value
    if {$kind eq "text"} {
        puts $out $value
        continue
    }
    set key $value
    lassign $key model width length gate bulk
    set group [dict get $groups $key]
    set count [dict get $group count]
    set per {}
    foreach name {ad as pd ps} {
        lappend per $name=[format %.6g [expr {[dict get $group $name] / $count}]]
    }
    puts $out "XM$index [dict get $group drain] $gate [dict get $group source] $bulk $model\
        w=$width l=$length [join $per { }] m=$count mult=$count"
    incr index
}
close $out
puts "merge_fingers: $devices fingers into $index instances in $target_path"
