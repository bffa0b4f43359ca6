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
