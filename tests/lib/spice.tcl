# Deck assembly and batch ngspice runs for the bench method tests

namespace eval spice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

proc spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::library {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return ".lib $path $corner"
}

# Everything after the title line, with the project's files read in
proc spice::body {path} {
    set text [read_text $path]
    set end [string first \n $text]
    if {$end < 0 || [string trim [string range $text $end end]] eq ""} {
        error "$path has no body"
    }
    return [inline [string range $text [expr {$end + 1}] end]]
}

# Reads in each .include of a file under $ROOT, as signoff does. Plain
# ngspice knows no $ROOT and stops on such a line.
proc spice::inline {text} {
    variable root
    set lines {}
    foreach line [split $text \n] {
        set pattern {^\s*\.inc(?:lude)?\s+["']?\$(?:ROOT\M|\{ROOT\})([^"'\s]*)["']?\s*$}
        if {![regexp -nocase $pattern $line -> tail]} {
            lappend lines $line
            continue
        }
        set path $root$tail
        if {![file readable $path]} {
            error "no file at $path for '$line'"
        }
        lappend lines [inline [read_text $path]]
    }
    return [join $lines \n]
}

# Swaps a body's control blocks, its included ones as well, for one other,
# for operating-point runs
proc spice::replace_control {body control} {
    set lines {}
    set blocks 0
    set inside 0
    foreach line [split $body \n] {
        set word [string tolower [string trim $line]]
        if {$inside} {
            if {$word eq ".endc"} {
                set inside 0
            }
        } elseif {$word eq ".control"} {
            set inside 1
            if {[incr blocks] == 1} {
                lappend lines $control
            }
        } else {
            lappend lines $line
        }
    }
    if {$blocks == 0} {
        error "no control block to replace"
    }
    if {$inside} {
        error "a control block has no .endc"
    }
    return [join $lines \n]
}

# The conditions that the locked rows of a bench set with at, as a dict.
# The decks carry no default for them, so the method tests pass the rows'
# own values, as signoff does.
proc spice::row_params {root bench} {
    set path [file join $root signoff primitives.limits.toml]
    if {![file readable $path]} {
        error "no limits file at $path"
    }
    set params [dict create]
    foreach block [lrange [split [string map {[[spec]] \x01} [read_text $path]] \x01] 1 end] {
        if {![regexp -line "^figure = \"$bench\\.\[a-z_\]+\"$" $block]} continue
        if {![regexp -line {^at = \{(.*)\}$} $block -> at]} continue
        foreach pair [split $at ,] {
            if {![regexp {^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> name value]} {
                error "unparsed condition '$pair' in $path"
            }
            dict set params $name $value
        }
    }
    if {[dict size $params] == 0} {
        error "no row of $path sets a condition for the $bench bench"
    }
    return $params
}

# A deck with the schematics of every cell that the bench instantiates
proc spice::deck {title schematics body {corner tt} {vdd 1.8} {params {}} {temp 27}} {
    set parts [list "* $title" [library $corner] ".temp $temp" ".param vdd=$vdd"]
    dict for {name value} $params {
        lappend parts ".param $name=$value"
    }
    foreach schematic $schematics {
        lappend parts [read_text $schematic]
    }
    lappend parts $body
    return [join $parts \n]
}

# Starts ngspice on a deck in its own folder and returns a job for finish.
# Jobs run concurrently, because loading the model library takes most of
# each run.
proc spice::start {folder deck} {
    if {[catch {
        file mkdir $folder
        write_text [file join $folder run.sp] $deck
        write_text [file join $folder .spiceinit] "set num_threads=1\n"
        set here [pwd]
        cd $folder
        try {
            set channel [open |[list ngspice -b run.sp 2>@1] r]
        } finally {
            cd $here
        }
    } message]} {
        return [dict create folder $folder error $message]
    }
    return [dict create folder $folder channel $channel]
}

# Waits for a job and returns its exit status and log
proc spice::finish {job} {
    if {[dict exists $job error]} {
        return [dict create status -1 log [dict get $job error]]
    }
    set channel [dict get $job channel]
    set log [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } on error {message} {
        set status -1
        append log \n $message
    }
    write_text [file join [dict get $job folder] run.log] $log
    return [dict create status $status log $log]
}

proc spice::run {folder deck} {
    return [finish [start $folder $deck]]
}

# Every value printed as "name = number"
proc spice::values {log name} {
    set values {}
    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} quoted
    set pattern "^\\s*$quoted\\s*=\\s*(\\S+)\\s*$"
    foreach line [split $log \n] {
        if {[regexp $pattern $line -> value]} {
            if {![string is double -strict $value] || ![regexp {^[-+.0-9eE]+$} $value]} {
                error "unparsed value: $line"
            }
            lappend values $value
        }
    }
    return $values
}

# The figures of a clean run, exactly count of them, else an error that
# quotes the log's errors
proc spice::figures {result name count} {
    set log [dict get $result log]
    set errors [lsearch -all -inline -nocase -regexp [split $log \n] {\merrors?\M}]
    if {[dict get $result status] != 0 || [llength $errors] > 0} {
        error "ngspice failed (status [dict get $result status]): [join $errors {; }]"
    }
    set values [values $log $name]
    if {[llength $values] != $count} {
        error "expected $count of $name, found [llength $values]"
    }
    return $values
}

proc spice::figure {result name} {
    return [lindex [figures $result $name 1] 0]
}

# Bench method tests. Each run puts a case schematic in place of one cell's
# schematic (cells are counted from 1 in the order given, 0 keeps every
# cell's own) and starts at once. Returns the jobs by run name.
#
# A run named in corners runs at the process and temperature given there,
# as {process ff temp 85}, and every other run at tt, 27 C. Only the
# library's process section is loaded, so resistors and capacitors stay
# typical where signoff moves them with the corner.
proc spice::start_cases {title root cases duts work runs {params {}} {corners {}}} {
    set names [lmap {name dut case text} $runs {set name}]
    dict for {name corner} $corners {
        if {$name ni $names} {
            error "corner given for $name, which is not a run"
        }
        foreach key [dict keys $corner] {
            if {$key ni {process temp}} {
                error "run $name: unknown corner setting $key"
            }
        }
    }

    set jobs [dict create]
    foreach {name dut case text} $runs {
        set corner {process tt temp 27}
        if {[dict exists $corners $name]} {
            set corner [dict merge $corner [dict get $corners $name]]
        }
        set schematics [lmap cell $duts {file join $root cells $cell.spice}]
        if {$dut > 0} {
            set schematic [file join $cases $case]
            if {![file readable $schematic]} {
                error "missing case $schematic"
            }
            lset schematics [expr {$dut - 1}] $schematic
        }
        set deck [deck "$title, $name" $schematics $text \
            [dict get $corner process] 1.8 $params [dict get $corner temp]]
        dict set jobs $name [start [file join $work $name] $deck]
    }
    return $jobs
}

# Result of one run of a test namespace, waited for once. The namespace is
# named in full (::pair_bench) and holds jobs, results and, when starting
# failed, setup_error.
proc spice::cached {space name} {
    namespace upvar $space jobs jobs results results
    if {[namespace eval $space {info exists setup_error}]} {
        error "setup failed: [namespace eval $space {set setup_error}]"
    }
    if {![dict exists $results $name]} {
        dict set results $name [finish [dict get $jobs $name]]
    }
    return [dict get $results $name]
}

# Waits for every run of a test namespace and removes its work folder
proc spice::finish_cases {space} {
    namespace upvar $space jobs jobs work work
    foreach name [dict keys $jobs] {
        catch {cached $space $name}
    }
    if {[info exists work]} {
        file delete -force $work
    }
}

proc spice::within {measured expected tolerance} {
    if {abs($measured / $expected - 1.0) <= $tolerance} {
        return ok
    }
    return "measured $measured, expected $expected"
}
