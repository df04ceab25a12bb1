# Model INL against the transistor ramp on one sample

set here [file dirname [file normalize [info script]]]
source [file join $here model_characterise.tcl]
source [file join $here sequences.tcl]

# Return the end-point INL of every code of a ramp, checking that it rises
proc inl_of {samples} {
    set lsb [rawfile::ramp_lsb $samples]
    set low [lindex $samples 0]
    set code 0
    lmap value $samples {
        set inl [expr {($value - $low) / $lsb - $code}]
        incr code
        set inl
    }
}

# Return the largest magnitude in a list, with its position
proc worst_of {values} {
    set worst 0.0
    set where -1
    set position 0
    foreach value $values {
        if {$where < 0 || abs($value) > abs($worst)} {
            set worst $value
            set where $position
        }
        incr position
    }
    return [list $worst $where]
}

rawfile::main model_inl {
    set root [pwd]
    set folder $env(SIGNOFF_DIR)

    # Simulate the transistor ramp and then each bit alone, in one run of one sample
    set ramp [sequence::linearity]
    set codes [concat $ramp [model::sequence]]
    set deck [file join $folder ramp.sp]
    model::write_deck $deck $root $codes "Model agreement ramp"
    rawfile::progress model_inl "simulating [llength $codes] periods of the core"
    set start [clock seconds]
    cd $folder
    model::simulate $folder $deck
    cd $root
    rawfile::progress model_inl "core simulated in [expr {[clock seconds] - $start}] s"
    set record [rawfile::read [file join $folder core.raw] {v(outp) v(outn)}]
    set schedule [rawfile::schedule [file join $folder schedule.txt]]

    # Take the model's parameters from the part after the ramp
    set fitted [model::parameters $record $schedule [llength $ramp]]
    set parameter_path [file join $folder model_parameters.txt]
    model::write_parameters $parameter_path [dict get $fitted parameters]

    # Run the same ramp through the model
    set model_record [file join $folder model_ramp.txt]
    model::run_model $root $folder $parameter_path $ramp $model_record sample
    set model_samples [dict get [model::read_record $model_record [llength $ramp]] samples]

    # Compare the two INLs code by code
    set differential [rawfile::difference [dict get $record v(outp)] [dict get $record v(outn)]]
    set transistor_samples [rawfile::settled $schedule [dict get $record time] $differential [llength $ramp]]
    set transistor_inl [inl_of $transistor_samples]
    set model_inl [inl_of $model_samples]
    set difference [lmap a $transistor_inl b $model_inl {expr {$b - $a}}]
    lassign [worst_of $transistor_inl] transistor_worst transistor_code
    lassign [worst_of $model_inl] model_worst model_code
    lassign [worst_of $difference] difference_worst difference_code
    rawfile::progress model_inl [format "transistor INL %+.4f LSB at code %d, model INL %+.4f LSB at code %d" \
        $transistor_worst $transistor_code $model_worst $model_code]
    rawfile::progress model_inl [format "largest difference %+.4f LSB at code %d" $difference_worst $difference_code]

    list \
        difference_lsb [rawfile::figure [expr {abs($difference_worst)}]] \
        difference_code $difference_code \
        transistor_inl_lsb [rawfile::figure [expr {abs($transistor_worst)}]] \
        model_inl_lsb [rawfile::figure [expr {abs($model_worst)}]]
}
