# Model SFDR at one corner and sample

set here [file dirname [file normalize [info script]]]
source [file join $here model_characterise.tcl]
source [file join $here sfdr.tcl]
source [file join $here sequences.tcl]

rawfile::main model_sfdr {
    set root [pwd]
    set folder $env(SIGNOFF_DIR)

    # Characterise the transistor core with each bit alone
    set deck [file join $folder characterise.sp]
    model::write_deck $deck $root [model::sequence] "Model characterisation"
    rawfile::progress model_sfdr "simulating [llength [model::sequence]] periods of the core"
    set start [clock seconds]
    cd $folder
    model::simulate $folder $deck
    cd $root
    set record [rawfile::read [file join $folder core.raw] {v(outp) v(outn)}]
    set schedule [rawfile::schedule [file join $folder schedule.txt]]
    set fitted [model::parameters $record $schedule 0]
    set parameters [dict get $fitted parameters]
    set parameter_path [file join $folder model_parameters.txt]
    model::write_parameters $parameter_path $parameters
    rawfile::progress model_sfdr "core simulated in [expr {[clock seconds] - $start}] s"

    # Run the tone through the model
    set start [clock seconds]
    set codes [sequence::sine $sequence::power_samples $sequence::power_cycles]
    set tone [file join $folder model_tone.txt]
    model::run_model $root $folder $parameter_path $codes $tone average $sequence::power_cycles
    rawfile::progress model_sfdr "model run in [expr {[clock seconds] - $start}] s"
    set result [sfdr::measure [dict get [sfdr::read $tone] samples] $sequence::power_cycles]

    # Run the convert bench's short sine, sampled as that bench samples it, for comparison
    set short [file join $folder model_convert_sine.txt]
    model::run_model $root $folder $parameter_path \
        [sequence::sine $sequence::sine_samples $sequence::sine_cycles] $short sample $sequence::sine_cycles
    set convert_result [sfdr::measure [dict get [sfdr::read $short] samples] $sequence::sine_cycles]

    # Report the SFDR beside the parameters that shape it
    set lsb [expr {[dict get $parameters weight0] * 400.0 / 16.0}]
    list \
        sfdr_db [rawfile::figure [dict get $result sfdr_db]] \
        spur_bin [dict get $result spur_bin] \
        spur_harmonic [dict get $result spur_harmonic] \
        convert_sine_sfdr_db [rawfile::figure [dict get $convert_result sfdr_db]] \
        conductance_us [rawfile::figure [expr {1e6 * [dict get $parameters conductance]}]] \
        msb_delay_on_ps [rawfile::figure [dict get $parameters delay_on0]] \
        msb_delay_off_ps [rawfile::figure [dict get $parameters delay_off0]] \
        msb_tau_on_ps [rawfile::figure [dict get $parameters tau_on0]] \
        msb_tau_off_ps [rawfile::figure [dict get $parameters tau_off0]] \
        zero_drift_lsb [rawfile::figure [expr {[dict get $fitted drift] / $lsb}]]
}
