#!/usr/bin/env tclsh
# Each block's shortest bench at the crossings of signoff/crossings.toml, written up in doc/crossings.rst

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config signoff/crossings.toml
set output build/crossings
set page doc/crossings.rst
# Runs at once: 3 unless CROSSINGS_WORKERS says otherwise (one thread a run)
set workers 3
if {[info exists env(CROSSINGS_WORKERS)]} {
    if {![string is integer -strict $env(CROSSINGS_WORKERS)] || $env(CROSSINGS_WORKERS) < 1} {
        puts stderr "crossings: CROSSINGS_WORKERS must be a whole number of at least 1"
        exit 1
    }
    set workers $env(CROSSINGS_WORKERS)
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

# Blocks and their shortest benches, in the order of the page
set blocks {
    bias_start bias
    tune ring_core
    ilfd_track ring_core
    divide {CML dividers}
    wake cml2cmos
    pd_current {power-down paths}
}
if {![file exists benches/ilfd_track.sp]} {
    dict unset blocks ilfd_track
}

# TOML reading

# Enough of TOML for the configurations: tables, arrays of tables, strings, numbers, booleans and
# arrays. Inline tables are kept as their text.
proc strip_comment {line} {
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\\" && $quoted} {
            incr i
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 $i-1]
        }
    }
    return $line
}

proc toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return [string map [list \\\" \" \\\\ \\] $inner]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [regexp -all -inline {"[^"]*"|[^,\s]+} $inner] {
            lappend items [toml_value $item]
        }
        return $items
    }
    return $text
}

proc balanced {text} {
    set text [regsub -all {"[^"]*"} $text ""]
    return [expr {[regexp -all {\[} $text] == [regexp -all {\]} $text]
                  && [regexp -all {\{} $text] == [regexp -all {\}} $text]}]
}

# Tables of a file as {section fields} pairs, the top level as "", followed by those of its
# includes unless own is set
proc read_toml {path {own 0}} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set section ""
    set fields [dict create]
    set pending ""
    foreach line $lines {
        set line [string trim [strip_comment $line]]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            lappend tables $section $fields
            set section $name
            set fields [dict create]
        } elseif {[regexp {^([\w.-]+)\s*=\s*(.*)$} $line -> key text]} {
            if {![balanced $text]} {
                set pending $line
                continue
            }
            dict set fields $key [toml_value $text]
        } else {
            error "$path: cannot read the line '$line'"
        }
    }
    lappend tables $section $fields

    if {!$own} {
        foreach {section fields} $tables {
            if {$section eq "" && [dict exists $fields include]} {
                foreach included [dict get $fields include] {
                    lappend tables {*}[read_toml $included]
                }
            }
        }
    }
    return $tables
}

proc tables_of {tables wanted} {
    set found {}
    foreach {section fields} $tables {
        if {$section eq $wanted} {
            lappend found $fields
        }
    }
    return $found
}

proc field {fields key {default ""}} {
    return [expr {[dict exists $fields $key] ? [dict get $fields $key] : $default}]
}

# Values as ngspice prints them

set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Every "name = number" line of a log, read as signoff reads it: a measure that failed gives
# "failed" in its place, and so does a printed word that is no number.
proc figures_of {path} {
    global number_pattern
    set figures [dict create]
    if {[catch {open $path r} channel]} {
        return $figures
    }
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)} $line -> first second]
            || [regexp {^(\w+) *= +failed *$} $line -> first]} {
            set name [string tolower [expr {$first ne "" ? $first : $second}]]
            if {![dict exists $figures $name]} {
                dict set figures $name failed
            }
        }
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:(?:const|[a-z]+[0-9]+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            continue
        }
        if {[string trim $rest] eq "bytes."} {
            continue
        }
        if {[regexp "^($number_pattern)(,-?0\\.0*e\\+00)?\$" $value -> real]} {
            dict lappend figures [string tolower $name] [expr {double($real)}]
        } else {
            dict lappend figures [string tolower $name] failed
        }
    }
    return $figures
}

proc show {value} {
    return [expr {[string is double -strict $value] ? [format %.5g $value] : $value}]
}

# Limits

proc limit_text {row} {
    set unit [field $row unit]
    set low [field $row min]
    set high [field $row max]
    if {$low ne "" && $high ne "" && $low == $high} {
        set text "exactly $low"
    } elseif {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } else {
        set text "at most $high"
    }
    return [string trim "$text $unit"]
}

# How far a value sits inside the row's limits, as a share of the limit; negative is a miss
proc margin {row value} {
    set low [field $row min]
    set high [field $row max]
    set scale [expr {max(abs($low eq "" ? 0 : $low), abs($high eq "" ? 0 : $high), 1e-12)}]
    set margin Inf
    if {$low ne ""} {
        set margin [expr {min($margin, ($value - $low) / $scale)}]
    }
    if {$high ne ""} {
        set margin [expr {min($margin, ($high - $value) / $scale)}]
    }
    return $margin
}

# signoff's doubt about values that meet a one-sided limit only by their sign or by a missing
# unit prefix, or "". We follow it, so that the table agrees with signoff's own verdict.
proc misread {row name numbers} {
    set low [field $row min]
    set high [field $row max]
    if {($low eq "") == ($high eq "")} {
        return ""
    }
    foreach value $numbers {
        if {[margin $row $value] < 0} {
            return ""
        }
    }
    set unit [field $row unit]
    if {$low eq ""} {
        set bar $high
        set worst [tcl::mathfunc::max {*}[lmap value $numbers {expr {abs($value)}}]]
        if {$worst > $bar && $bar > 0 && [string first db "[string tolower $unit]$name"] < 0} {
            return "[show [tcl::mathfunc::min {*}$numbers]] meets [limit_text $row] by its sign alone"
        }
    } else {
        set bar $low
        set worst [tcl::mathfunc::min {*}$numbers]
    }
    set power 0
    if {[regexp {^(ppm|[fpnu\u00b5\u03bcmkMG](?=[sVAWJFHSCb\u03a9]|[Oo]hm))} $unit -> prefix]} {
        set powers {f -15 p -12 n -9 m -3 k 3 M 6 G 9}
        set power [expr {[dict exists $powers $prefix] ? [dict get $powers $prefix] : -6}]
    }
    lassign [expr {$power < 0 ? [list [expr {$power - 1}] [expr {$power / 2.0}]] : [list [expr {$power / 2.0}] [expr {$power + 1}]]}] lowest highest
    if {$power != 0 && $bar > 0 && 10.0 ** $lowest < $worst / $bar && $worst / $bar < 10.0 ** $highest} {
        return "[show $worst] against [limit_text $row] looks like a value not printed in $unit"
    }
    return ""
}

# Configuration

set tables [read_toml $config]
set crossings [tables_of [read_toml $config 1] corner]
set rows [tables_of $tables spec]
set bench_minutes [dict create]
set bench_printed [dict create]
foreach bench [tables_of $tables bench] {
    dict set bench_minutes [dict get $bench name] [field $bench minutes 30]
    dict set bench_printed [dict get $bench name] [string tolower [field $bench as_printed]]
}
if {[llength $crossings] == 0} {
    error "$config has no corners of its own"
}

# Longest runs first, so that the short ones fill in around them. Tcl's sort is stable.
set runs {}
foreach {bench block} $blocks {
    set minutes [expr {[dict exists $bench_minutes $bench] ? [dict get $bench_minutes $bench] : 30}]
    foreach crossing $crossings {
        lappend runs [list $bench [dict get $crossing name] $minutes]
    }
}
set runs [lmap run [lsort -real -decreasing -index 2 $runs] {lrange $run 0 1}]

# Runs

# Each run gets its own --out folder, because signoff sim locks and empties one folder per
# configuration and bench, and two crossings of one bench would otherwise collide.
proc folder_of {bench crossing} {
    global output
    return $output/$bench.$crossing
}

proc command_of {bench crossing} {
    global signoff config
    return [list {*}$signoff sim $config $bench --corner $crossing --samples 0 -j 1 --out [folder_of $bench $crossing]]
}

proc start_next {} {
    global queue running results
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue run]
    lassign $run bench crossing
    set folder [folder_of $bench $crossing]
    file delete -force $folder $folder.log
    set log [open $folder.log w]
    set channel [open |[list {*}[command_of $bench $crossing] 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set results $run [dict create start [clock seconds] lines {} log $log]
    fileevent $channel readable [list collect $run $channel]
    incr running
    puts "started $bench at $crossing"
}

proc collect {run channel} {
    global running results
    while {[gets $channel line] >= 0} {
        puts [dict get $results $run log] $line
        dict with results $run {
            lappend lines $line
        }
    }
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close [dict get $results $run log]
    dict set results $run status $status
    dict set results $run end [clock seconds]
    incr running -1
    lassign $run bench crossing
    puts "finished $bench at $crossing, exit $status"
    start_next
}

file mkdir $output
set started [clock seconds]
set queue $runs
set running 0
set results [dict create]
for {set i 0} {$i < $workers} {incr i} {
    start_next
}
while {$running > 0} {
    vwait running
}
set finished [clock seconds]

# Judging

# Table lines are {bench crossing figure value limit result}. Misses holds a sentence for each
# miss or failure.
set table {}
set misses {}
set run_lines {}

foreach {bench block} $blocks {
    foreach crossing $crossings {
        set crossing [dict get $crossing name]
        set run [list $bench $crossing]
        set result [dict get $results $run]
        set lines [dict get $result lines]
        set status [dict get $result status]
        set folder [folder_of $bench $crossing]
        set minutes [format %.1f [expr {([dict get $result end] - [dict get $result start]) / 60.0}]]
        set start [clock format [dict get $result start] -format %H:%M]

        # What signoff printed
        set summary ""
        set netlist "not stated"
        set verdicts [dict create]
        foreach line $lines {
            if {$summary eq "" && [string match "$bench $crossing*: *" $line]} {
                set summary [string range $line [string first ": " $line]+2 end]
            } elseif {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> cells]} {
                # signoff names the cells that it took from their schematic
                set netlist "schematic of $cells"
            } elseif {[regexp {^Not a sign-off\. (Schematic|Configured|Extracted)} $line -> kind]} {
                set netlist [dict get {Schematic schematic Configured configured Extracted extracted} $kind]
            } elseif {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name verdict detail]} {
                dict set verdicts $name [list $verdict $detail]
            }
        }

        # The summary lists name=value figures unless the run failed
        set figures_line {^(no line .*|\w+=\S+(, \w+=\S+)*( and [0-9]+ more)?)$}
        set failure ""
        if {$summary eq ""} {
            set last [lindex [lsearch -all -inline -not -exact $lines ""] end]
            set failure "signoff sim gave no result (exit $status): $last"
        } elseif {![regexp $figures_line $summary]} {
            set failure "the run failed: $summary"
        }
        if {$failure ne ""} {
            lappend run_lines [list $bench $crossing $start $minutes $netlist failed]
            lappend table [list $bench $crossing "" "" "" "run failed"]
            lappend misses "$bench at $crossing: $failure (log in $folder.log)"
            continue
        }

        set figures [dict create]
        foreach log [lsort [glob -nocomplain $folder/spec/$bench/*/run.log $folder/spec/$bench/*/post.log]] {
            dict for {name values} [figures_of $log] {
                dict lappend figures $name {*}$values
            }
        }
        if {[dict size $figures] == 0} {
            lappend misses "$bench at $crossing: no figure was found in the logs under $folder"
        }

        # Rows of this bench, one for each distinct limit of a figure
        set limits [dict create]
        foreach row $rows {
            set figure [string tolower [field $row figure]]
            if {[string match "$bench.*" $figure]} {
                dict set limits [string range $figure [string length $bench.] end] [limit_text $row] $row
            }
        }

        # Figures in the order printed
        set judged [dict create]
        dict for {name values} $figures {
            set numbers [lsearch -all -inline -not -exact $values failed]
            set failed [expr {[llength $values] - [llength $numbers]}]
            if {![dict exists $limits $name]} {
                if {[llength $numbers] == 0} {
                    set value failed
                } elseif {[llength $numbers] == 1} {
                    set value [show [lindex $numbers 0]]
                } else {
                    set value "[show [tcl::mathfunc::min {*}$numbers]] to [show [tcl::mathfunc::max {*}$numbers]] ([llength $numbers] values)"
                }
                if {$failed > 0 && [llength $numbers] > 0} {
                    append value ", $failed failed"
                }
                lappend table [list $bench $crossing $name $value "" "no row"]
                continue
            }
            dict for {text row} [dict get $limits $name] {
                set unit [field $row unit]
                set stretch [expr {[field $row stretch false] eq "true" ? " (stretch)" : ""}]
                if {[llength $numbers] == 0} {
                    set verdict missed
                    lappend table [list $bench $crossing $name failed $text $verdict$stretch]
                    lappend misses "$bench at $crossing: $name failed to measure (limit $text)"
                    dict set judged $text $verdict
                    continue
                }
                set worst [lindex $numbers 0]
                foreach candidate $numbers {
                    if {[margin $row $candidate] < [margin $row $worst]} {
                        set worst $candidate
                    }
                }
                set value [string trim "[show $worst] $unit"]
                if {[llength $values] > 1} {
                    append value " (worst of [llength $values])"
                }
                set doubt [expr {$name in [dict get $bench_printed $bench] ? "" : [misread $row $name $numbers]}]
                if {$failed > 0} {
                    set verdict missed
                    lappend misses "$bench at $crossing: $failed of [llength $values] values of $name failed to measure (limit $text)"
                } elseif {[margin $row $worst] < 0} {
                    set verdict missed
                    lappend misses "$bench at $crossing: $name is [string trim "[show $worst] $unit"] against $text"
                } elseif {$doubt ne ""} {
                    set verdict "not measured"
                    lappend misses "$bench at $crossing: $name not judged, as $doubt"
                } else {
                    set verdict met
                }
                lappend table [list $bench $crossing $name $value $text $verdict$stretch]
                dict set judged $text $verdict
            }
        }

        # A row whose figure never appeared
        dict for {name by_limit} $limits {
            if {[dict exists $figures $name]} {
                continue
            }
            foreach text [dict keys $by_limit] {
                lappend table [list $bench $crossing $name missing $text missed]
                lappend misses "$bench at $crossing: $name was not printed (limit $text)"
            }
        }

        # signoff judges the same rows, so a disagreement is written down too
        set missed_rows 0
        dict for {name verdict} $verdicts {
            lassign $verdict verdict detail
            if {![string match "met*" $verdict]} {
                incr missed_rows
            }
            foreach row $rows {
                if {[dict get $row name] ne $name} {
                    continue
                }
                set ours [expr {[dict exists $judged [limit_text $row]] ? [dict get $judged [limit_text $row]] : "missed"}]
                if {[string match "met*" $verdict] != ($ours eq "met")} {
                    lappend misses "$bench at $crossing: signoff gave row $name as $verdict ($detail), this table as $ours"
                }
            }
        }
        if {[dict size $verdicts] == 0} {
            set outcome [expr {$status == 0 ? "no row" : "exit $status"}]
        } elseif {$missed_rows > 0} {
            set outcome "$missed_rows of [dict size $verdicts] rows not met"
        } elseif {[dict size $verdicts] == 1} {
            set outcome "1 row met"
        } else {
            set outcome "[dict size $verdicts] rows met"
        }
        lappend run_lines [list $bench $crossing $start $minutes $netlist $outcome]
    }
}

# Page

proc list_table {header lines {widths ""}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne ""} {
        append text "   :widths: $widths\n"
    }
    append text "\n"
    foreach line [list $header {*}$lines] {
        set first 1
        foreach cell $line {
            set cell [string map {* \\* ` \\` | \\|} $cell]
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc volts {crossing} {
    return [format %.2f [dict get $crossing vdd]]
}

set date [clock format $started -format "%Y-%m-%d"]
set wall [format %.1f [expr {($finished - $started) / 60.0}]]

set text ".. Generated by scripts/crossings.tcl, which `make crossings` runs. Edits are lost on the next run.\n\n"
append text "Corner crossings\n================\n\n"
append text "This page is generated by ``scripts/crossings.tcl``.\n\n"
append text "The macro's limits are signed off at five corners: typical, slow transistors at 1.62 V with high\n"
append text "resistance and capacitance, and fast transistors at 1.98 V with low resistance and capacitance,\n"
append text "each of the last two at -40 C and 125 C. The specification's ranges also allow the crossings of\n"
append text "these, so we run each block's shortest testbench once at every crossing before the corners count\n"
append text "as closed. These runs are made outside CI by ``make crossings``, and every figure is compared\n"
append text "with the limit of its row where the specification has one.\n\n"

append text "Crossings\n---------\n\n"
append text "The crossings are the corners of ``signoff/crossings.toml``, which includes the sign-off\n"
append text "configuration. The supply and temperature of the two passive crossings are the harder case found\n"
append text "for them, and the file gives the reason beside each.\n\n"
set lines {}
foreach crossing $crossings {
    lappend lines [list [dict get $crossing name] [dict get $crossing process] [volts $crossing] \
        [dict get $crossing temp] [field $crossing res typical] [field $crossing cap typical]]
}
append text [list_table {Crossing Process {Supply (V)} {Temperature (C)} Resistance Capacitance} $lines] \n

append text "Testbenches\n-----------\n\n"
set lines {}
foreach {bench block} $blocks {
    lappend lines [list $block $bench]
}
append text [list_table {Block Testbench} $lines] \n

append text "Runs\n----\n\n"
append text "Each run is ``[join [command_of BENCH CROSSING]]``, started by\n"
append text "``make crossings`` on $date with at most $workers at once. The whole set took $wall minutes of\n"
append text "wall time. The netlist column gives the cells that signoff reported it took from their schematic;\n"
append text "a listed cell with a layout key in the configuration is simulated from its extraction wherever\n"
append text "a testbench holds it.\n"
set patience [field [lindex [tables_of [read_toml $config 1] ""] 0] patience 1]
if {$patience != 1} {
    append text "Each testbench's time-out is multiplied by $patience (patience in ``$config``).\n"
}
append text "\n"
append text [list_table {Testbench Crossing Started Minutes Netlist Outcome} $run_lines] \n

append text "Results\n-------\n\n"
append text "A figure printed more than once is judged on every value, and the worst is shown. Figures\n"
append text "with no row in the specification are listed with the range of their values. As in signoff's\n"
append text "own table, a value that meets a one-sided limit only by its sign, or that seems to lack its\n"
append text "unit's prefix, is not measured unless its testbench lists it in as_printed.\n\n"
append text [list_table {Testbench Crossing Figure Value Limit Result} $table {14 12 16 24 18 16}] \n

append text "Misses and failures\n-------------------\n\n"
if {[llength $misses] == 0} {
    append text "Every run finished and every figure met its limit.\n"
} else {
    foreach miss $misses {
        append text "- [string map {* \\* ` \\`} $miss]\n"
    }
}

set channel [open $page w]
puts -nonewline $channel $text
close $channel

puts "wrote $page: [llength $runs] runs in $wall minutes, [llength $misses] misses or failures"
foreach miss $misses {
    puts "  $miss"
}
exit [expr {[llength $misses] > 0}]
