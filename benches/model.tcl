#!/usr/bin/env tclsh
# Temra model agreement, run by signoff as a command bench from the project's root

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_model_params.tcl]
source [file join $root tcl temra_bench.tcl]

# The conv bench's word, and the tone and LO of every run
set trim_word 7
set v_inc 0.01
set f_lo 1.2e9

# The timed model in Icarus at a code and trim word. Returns its gain, phase and bandwidth.
proc model_figures {params code word folder} {
    file mkdir $folder
    set log [file join $folder model_run_$code.log]
    set status [catch {exec -ignorestderr tclsh [file join $::root tcl temra_model_run.tcl] \
        --params $params --code $code --trim $word --out [file join $folder model_run] >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set figures {}
    foreach {- name value} [regexp -all -inline {\m(model_gain_db|model_phase_deg|model_bw_mhz)=(\S+)} $output] {
        if {![string is double -strict $value]} {
            return -code error "the model printed $name=$value; see $log"
        }
        dict set figures $name $value
    }
    if {$status || [dict size $figures] != 3} {
        set reason [lindex [split [string trim $output] \n] end]
        return -code error "the model run at code $code failed: $reason; see $log"
    }
    return $figures
}

proc show {name value} {
    set text [format %.4f $value]
    puts "$name = [expr {$text eq {-0.0000} ? {0.0000} : $text}]"
}

# The model at every code against the sixteen bench's table, at its trim word. The phase of
# each code is taken against code 0 of its own run.
proc sixteen {params table folder} {
    set wave [temra::measure::read_wave $table [temra::measure::bb_names]]
    set segments [temra::measure::segments $wave {}]
    set core {}
    set model {}
    foreach segment [temra::measure::by_code $segments] {
        set code [dict get $segment code]
        lassign [temra::measure::window $wave $segment $temra::measure::window \
            $temra::measure::settling] first count
        dict set core $code [temra::measure::tone_term $wave $first $count]
        set figures [model_figures $params $code $::trim_word $folder]
        set size [expr {$::v_inc * 10 ** ([dict get $figures model_gain_db] / 20.0)}]
        set angle [expr {[dict get $figures model_phase_deg] * acos(-1.0) / 180}]
        dict set model $code [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    if {[dict size $core] != 16} {
        return -code error "$table holds [dict size $core] codes, not 16"
    }
    set core_law [temra::measure::law_figures $core $::v_inc]
    set model_law [temra::measure::law_figures $model $::v_inc]

    puts [format "%4s %9s %9s %8s %9s %9s %8s %9s %9s" code core_db model_db diff_db \
        core_deg model_deg diff_deg model_law model_err]
    set worst_gain 0.0
    set worst_phase 0.0
    foreach code [lsort -integer [dict keys $core]] {
        set core_gain [dict get $core_law gain_db_$code]
        set model_gain [dict get $model_law gain_db_$code]
        set core_phase [temra::measure::wrap_deg [expr {[temra::measure::angle_deg [dict get $core $code]]
            - [temra::measure::angle_deg [dict get $core 0]]}]]
        set model_phase [temra::measure::wrap_deg [expr {[temra::measure::angle_deg [dict get $model $code]]
            - [temra::measure::angle_deg [dict get $model 0]]}]]
        set gain_difference [expr {$model_gain - $core_gain}]
        set phase_difference [temra::measure::wrap_deg [expr {$model_phase - $core_phase}]]
        set worst_gain [expr {max($worst_gain, abs($gain_difference))}]
        set worst_phase [expr {max($worst_phase, abs($phase_difference))}]
        puts [format "%4d %9.3f %9.3f %8.3f %9.2f %9.2f %8.2f %9.3f %9.2f" $code $core_gain \
            $model_gain $gain_difference $core_phase $model_phase $phase_difference \
            [dict get $model_law law_db_$code] [dict get $model_law phase_err_deg_$code]]
    }
    puts ""
    foreach {name value} [list \
            gain_difference_max_db $worst_gain phase_difference_max_deg $worst_phase \
            model_law_pp_db [dict get $model_law law_pp_db] core_law_pp_db [dict get $core_law law_pp_db] \
            model_phase_rms_deg [dict get $model_law phase_rms_deg] \
            core_phase_rms_deg [dict get $core_law phase_rms_deg]] {
        show $name $value
    }
}

if {[lindex $argv 0] eq "sixteen"} {
    if {[llength $argv] != 4} {
        puts "Error: usage: model.tcl sixteen PARAMS SIXTEEN.txt FOLDER"
        exit 1
    }
    if {[catch {sixteen {*}[lrange $argv 1 end]} message]} {
        puts "Error: $message"
        exit 1
    }
    exit 0
}

if {[catch {
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]

    # block runs and parameters
    set held_file [run_deck model_held "model bench, model_held" model_array.sp model_held.txt \
        [corner_lines]]
    check_supply $held_file $vdd
    set load_file [run_deck model_load "model bench, model_load" model_load.sp model_load.txt \
        [corner_lines]]
    set held [temra::model_params::held $held_file $f_lo $vdd]
    set load [temra::model_params::load $load_file]
    set c_x [temra::model_params::fixed_capacitance [file join $root spice temra_core.sp] \
        [file join $root benches element.inc]]
    set parameters [temra::model_params::parameters $held $load $c_x $v_inc $f_lo]
    set params [file join $folder temra_model.params]
    temra::model_params::write $params $parameters [list \
        "Temra model parameters at $vdd V and [setting SIGNOFF_TEMP] C, written by benches/model.tcl"]

    # model, then the core on transistors
    set model [model_figures $params 0 $trim_word $folder]
    set core_file [run_deck model_core "model bench, model_core" model/core.sp model_core.txt \
        [corner_lines]]
    check_supply $core_file $vdd

    # gain first, so that a core run whose response does not fit one pole still shows it
    set model_gain [dict get $model model_gain_db]
    set core_gain [temra::model_params::core_gain $core_file $vdd $v_inc]
    show model_gain_db $model_gain
    show core_gain_db $core_gain
    show gain_error_db [expr {abs($model_gain - $core_gain)}]

    set model_bandwidth [dict get $model model_bw_mhz]
    set core_bandwidth [dict get [temra::model_params::core_bandwidth $core_file $vdd $v_inc] bw_mhz]
    show model_bw_mhz $model_bandwidth
    show core_bw_mhz $core_bandwidth
    show model_bandwidth_error_pct [temra::model_params::error_pct $model_bandwidth $core_bandwidth]
    set formula [temra::model_params::response $parameters $trim_word 10e6]
    show formula_gain_db [dict get $formula gain_db]
    dict for {name value} [temra::model_params::figures $parameters $held $load] {
        show $name $value
    }
} message]} {
    puts "Error: $message"
    exit 1
}
