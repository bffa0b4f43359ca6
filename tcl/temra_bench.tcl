# Temra command benches: the run's settings and the project decks they include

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

# Runs a deck with ngspice in its run folder and returns the path of the table it must write.
# An error line in the log, a failed run or a missing table fails it.
proc run_ngspice {folder deck table} {
    set log [file rootname $deck].log
    set output_file [file join $folder $table]
    file delete $output_file
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck >& $log} message]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^\s*(?:Error|ERROR|Fatal|FATAL)\M.*$|^.*(?:Timestep too small|Unable to open input file|mismatched XSPICE/co-simulator).*$} $output]
    if {$status || [llength $errors] > 0 || ![file exists $output_file]} {
        set reason [expr {[llength $errors] ? [string trim [lindex $errors 0]] : "no $table"}]
        return -code error "ngspice failed on $deck: $reason; see $log"
    }
    return $output_file
}

# The last supply sample of a transient table must be the intended supply.
proc check_supply {file vdd} {
    set wave [temra::measure::read_wave $file v(vdd)]
    set supply [lindex [temra::measure::column $wave v(vdd)] end]
    if {abs($supply - $vdd) > 1e-3} {
        return -code error "$file ran at $supply V, not at $vdd V"
    }
}

# Writes a project deck from benches/ as NAME.sp in the run folder, with signoff's header and
# netlist ahead of it and the given lines after it, runs it and returns the path of the table
# it writes. The last .temp and .param win, so lines that must override the deck's bench
# defaults (the corner's temperature and supply among them) go after it.
proc run_deck {name title deck table lines} {
    set folder [setting SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* Temra $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts -nonewline $channel [deck_text [file join $::root benches $deck] $folder]
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".end"
    close $channel
    return [run_ngspice $folder $path $table]
}

# The corner's temperature and supply, as lines for run_deck
proc corner_lines {} {
    return [list ".temp [setting SIGNOFF_TEMP]" ".param vdd=[setting SIGNOFF_VDD]"]
}

# One run of benches/bandwidth.sp at a trim word. A reading holds code 0 at 27 C and 1.8 V, and
# the run at the corner steps code 0 then code 2 at the corner's own temperature and supply,
# which the deck's bench defaults would otherwise hold at 1.8 V at every corner. Returns the
# measured figures.
proc bandwidth_response {word room} {
    if {$room} {
        set tag room_$word
        set title "baseband response, trim word $word, 27 C and 1.8 V"
        set lines [list ".param trim=$word" ".temp 27" ".param vdd=1.8"]
        set vdd 1.8
        set codes 0
    } else {
        set tag corner_$word
        set title "baseband response, trim word $word"
        set lines [list ".param trim=$word" {*}[corner_lines] ".param t_step=80n code_step=2 t_run=160n"]
        set vdd [setting SIGNOFF_VDD]
        set codes {0 2}
    }
    set table [run_deck bandwidth_$tag $title bandwidth.sp bandwidth.txt $lines]
    set file [file join [file dirname $table] bandwidth_$tag.txt]
    file rename -force $table $file
    check_supply $file $vdd
    return [temra::measure::bandwidth $file --vdd $vdd --codes $codes]
}

# The tester's two readings at the ends of the bank, for the corner's process, and the word
# that the trim procedure returns for them. Prints the readings and the word, and returns the word.
proc trimmed_word {} {
    set readings {}
    foreach word {0 15} {
        set bandwidth [dict get [bandwidth_response $word 1] bw_mhz]
        puts "bw_word${word}_mhz = [format %.4f $bandwidth]"
        lappend readings $word [expr {$bandwidth * 1e6}]
    }
    lassign [temra::trim::solve {*}$readings] word clamped
    puts "trim_code = $word"
    puts "trim_clamped = $clamped"
    return $word
}
