#!/usr/bin/env tclsh
# Temra model agreement, run by signoff as a command bench from the project's root

set root [pwd]
source [file join $root tcl temra_measure.tcl]
source [file join $root tcl temra_model_params.tcl]

# The conv bench's word, and the block run's tone and LO
set trim_word 7
set v_inc 0.01
set f_lo 1.2e9

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        return -code error "$name is not set; this bench runs under signoff"
    }
    return $::env($name)
}

# A project deck as one text: its project includes read in, $ROOT filled, the deck's title and
# .end dropped. The decoder's compiled file is linked into the run folder, because ngspice
# lowers the case of the path it is given.
proc deck_text {path folder {title 1}} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set text {}
    foreach line [lrange $lines $title end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} continue
        if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]} {
            append text [deck_text [file join [file dirname $path] $name] $folder 0]
            continue
        }
        set line [string map [list {$ROOT} $::root] $line]
        if {[regexp {sim_args=\["([^"]+)"\]} $line -> compiled]} {
            file delete [file join $folder decoder.vvp]
            file link -symbolic [file join $folder decoder.vvp] $compiled
            set line [string map [list $compiled ./decoder.vvp] $line]
        }
        append text $line \n
    }
    return $text
}

# Runs a project deck at the corner in the run folder and returns the path of the table it
# writes. The last .temp and .param win, so the corner's are set after the deck.
proc simulate {name deck table} {
    set folder [setting SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $path w]
    puts $channel "* Temra model bench, $name"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts -nonewline $channel [deck_text [file join $::root benches $deck] $folder]
    puts $channel ".temp [setting SIGNOFF_TEMP]"
    puts $channel ".param vdd=[setting SIGNOFF_VDD]"
    puts $channel ".end"
    close $channel

    set output_file [file join $folder $table]
    file delete $output_file
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $path >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^\s*(?:Error|ERROR|Fatal|FATAL)\M.*$|^.*(?:Timestep too small|Unable to open input file|mismatched XSPICE/co-simulator).*$} $output]
    if {$status || [llength $errors] > 0 || ![file exists $output_file]} {
        set reason [expr {[llength $errors] ? [string trim [lindex $errors 0]] : "no $table"}]
        return -code error "ngspice failed on $path: $reason; see $log"
    }
    return $output_file
}

# The last supply sample of a transient table must be the corner's.
proc check_supply {file} {
    set vdd [setting SIGNOFF_VDD]
    set wave [temra::measure::read_wave $file v(vdd)]
    set supply [lindex [temra::measure::column $wave v(vdd)] end]
    if {abs($supply - $vdd) > 1e-3} {
        return -code error "$file was run at $supply V, not at $vdd V"
    }
}

# The timed model in Icarus at code 0 and a trim word. Returns its gain and bandwidth.
proc model_figures {params word} {
    set folder [setting SIGNOFF_DIR]
    set log [file join $folder model_run.log]
    set status [catch {exec -ignorestderr tclsh [file join $::root tcl temra_model_run.tcl] \
        --params $params --code 0 --trim $word --dir [file join $folder model_run] >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^\s*(gain_db|bw_mhz)\s*=\s*(\S+)\s*$} $output] {
        if {![string is double -strict $value]} {
            return -code error "the model printed $name = $value; see $log"
        }
        dict set figures $name $value
    }
    if {$status || ![dict exists $figures gain_db] || ![dict exists $figures bw_mhz]} {
        return -code error "the model run failed; see $log"
    }
    return $figures
}

proc show {name value} {
    set text [format %.4f $value]
    puts "$name = [expr {$text eq {-0.0000} ? {0.0000} : $text}]"
}

if {[catch {
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]

    # block runs and parameters
    set held_file [simulate model_held model_array.sp model_held.txt]
    check_supply $held_file
    set load_file [simulate model_load model_load.sp model_load.txt]
    set held [temra::model_params::held $held_file $vdd]
    set load [temra::model_params::load $load_file]
    set c_x [temra::model_params::fixed_capacitance [file join $root spice temra_core.sp] \
        [file join $root benches element.inc]]
    set parameters [temra::model_params::parameters $held $load $c_x $v_inc $f_lo]
    set params [file join $folder temra_model.params]
    temra::model_params::write $params $parameters [list \
        "Temra model parameters at $vdd V and [setting SIGNOFF_TEMP] C, written by benches/model.tcl"]

    # model, then the core on transistors
    set model [model_figures $params $trim_word]
    set conv_file [simulate model_conv conv.sp conv.txt]
    check_supply $conv_file
    set core_gain [dict get [temra::measure::conv $conv_file --vdd $vdd] gain_db]

    show model_gain_db [dict get $model gain_db]
    show core_gain_db $core_gain
    show gain_error_db [expr {abs([dict get $model gain_db] - $core_gain)}]
    show model_bw_mhz [dict get $model bw_mhz]
    set formula [temra::model_params::response $parameters $trim_word 10e6]
    show formula_gain_db [dict get $formula gain_db]
    dict for {name value} [temra::model_params::figures $parameters $held $load] {
        show $name $value
    }
} message]} {
    puts "Error: $message"
    exit 1
}
