#!/usr/bin/env tclsh
# Datasheet plots in doc/: the VCO's tuning curves and a wake-up from signoff sim runs, and the core layout

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

set usage "usage: tclsh scripts/datasheet.tcl ?--no-sim? ?--tune FOLDER? ?--model FOLDER?"
set config signoff/outpace_clock.toml
set output build/datasheet
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set gnuplot [expr {[info exists env(GNUPLOT)] ? $env(GNUPLOT) : "gnuplot"}]

# Options
# --tune takes the folder that signoff sim wrote with --out, --model the model bench's run folder at tt.
# A folder given here is read as it stands and its bench is not run. --no-sim reads both default folders.
set tune_out [file join $output tune]
set model_out [file join $output model]
set model_dir [file join $model_out spec model tt]
set run_tune 1
set run_model 1
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --no-sim {
            set run_tune 0
            set run_model 0
        }
        --tune {
            if {![llength $arguments]} {
                fail $usage
            }
            set arguments [lassign $arguments tune_out]
            set run_tune 0
        }
        --model {
            if {![llength $arguments]} {
                fail $usage
            }
            set arguments [lassign $arguments model_dir]
            set run_model 0
        }
        default {
            fail $usage
        }
    }
}

if {[auto_execok $gnuplot] eq ""} {
    fail "$gnuplot is not installed"
}
if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    fail "PYTHON_EXE is not set (the python that has the klayout module)"
}
file mkdir $output

# Helpers

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

source [file join $root scripts files.tcl]

# The text of a file that a run must have left, or a failure naming what is missing
proc run_text {path what} {
    if {![file isfile $path]} {
        fail "no $what: $path is missing"
    }
    return [read_text $path]
}

# One "name = value" line that ngspice printed, exactly once (or repeated with the same value)
proc scalar {text name path} {
    global number
    set values [lsort -unique -real [lmap {line value} [regexp -all -line -inline "^$name = ($number)\\s*\$" $text] {set value}]]
    if {[llength $values] == 0} {
        fail "$path: no line '$name = <number>'"
    }
    if {[llength $values] > 1} {
        fail "$path: $name is printed with different values ([join $values {, }])"
    }
    return [lindex $values 0]
}

# Netlists of a run, from the cell headers that signoff writes into its cells.spice
proc netlists {path} {
    set text [run_text $path "cell netlist"]
    set extracted {}
    set schematic {}
    foreach {line cell tool} [regexp -all -line -inline {^\* ([A-Za-z_]\w*)(?:, extracted by (\w+))?\s*$} $text] {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            continue
        }
        if {$tool ne ""} {
            lappend extracted $cell
        } else {
            lappend schematic $cell
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        fail "$path: no cell headers, so the netlists of the run are unknown"
    }
    if {![llength $extracted]} {
        return "every block schematic"
    }
    set words "extracted [join $extracted {, }]"
    if {[llength $schematic]} {
        append words ", other blocks schematic"
    }
    return $words
}

proc gnuplot_run {script strings numbers} {
    global gnuplot
    set settings {}
    dict for {name value} $strings {
        lappend settings "$name = '[string map {' ''} $value]'"
    }
    dict for {name value} $numbers {
        lappend settings "$name = $value"
    }
    # Any message is taken as a failure, because gnuplot only warns on a data file it cannot plot.
    if {[catch {exec $gnuplot -e [join $settings "; "] $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {[string trim $message] ne ""} {
        fail "gnuplot warned on $script: $message"
    }
}

# Moves a new picture into doc/ only once it has been written
proc publish {made png} {
    if {![file isfile $made] || [file size $made] == 0} {
        fail "$made was not written"
    }
    file rename -force $made $png
    puts "datasheet: wrote $png"
}

# Simulations

proc simulate {bench arguments} {
    global signoff config
    puts "datasheet: $signoff sim $config $bench $arguments"
    set channel [open |[list $signoff sim $config $bench {*}$arguments 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        lappend lines $line
    }
    if {![catch {close $channel}]} {
        return
    }

    # signoff sim also ends non-zero on a row that is not met. Its run lines tell the two apart: a
    # run that completed lists its figures as name=value, and one that failed gives the fault.
    set runs 0
    foreach line $lines {
        if {![regexp "^$bench \[^:\]*: (.*)\$" $line -> summary]} {
            continue
        }
        incr runs
        foreach word [split [regsub { and [0-9]+ more$} $summary ""] ,] {
            if {![regexp {^\s*\w+=} $word]} {
                fail "signoff sim $bench: a run failed ($line)"
            }
        }
    }
    set missed [lmap {line name status} [regexp -all -line -inline {^row (\w+), ([^:]*):} [join $lines \n]] {
        if {[string match met* $status]} continue
        set name
    }]
    if {!$runs || ![llength $missed]} {
        fail "signoff sim $bench ended non-zero with neither a failed run nor a row not met in its output"
    }
    puts "datasheet: signoff sim $bench ran every run, with rows not met ([join $missed {, }]); the plots go on"
}

if {$run_tune} {
    simulate tune [list -j 5 --out $tune_out]
}
if {$run_model} {
    simulate model [list --corner tt --out $model_out]
}

# Tuning curves

# A corner's map from the tune bench's log: the grid, its dead edge and the points plotted
proc tune_corner {path corner} {
    global number
    set text [run_text $path "tune log"]

    if {![regexp -line "^Circuit: \\* run at (\\w+), ($number) v, ($number) c" $text -> process vdd temp]} {
        fail "$path: no title line 'run at <process>, <vdd> v, <temp> c'"
    }
    if {![string match $process* $corner]} {
        fail "$path: the run is at process $process, not at $corner"
    }

    # map_v and map_f as ngspice prints them, with any page breaks skipped
    set lines [split $text \n]
    set header {^Index\s+map_v\s+map_f$}
    set start [lsearch -regexp $lines {^Index\s+map_v\s+map_f\s*$}]
    if {$start < 0} {
        fail "$path: no map_v map_f table"
    }
    set grid {}
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i] " \t\r\f"]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp $header $line]
            || $line eq "Constant values" || [regexp {^constants\s} $line]} {
            continue
        }
        if {![regexp "^(\\d+)\\s+($number)\\s+($number)\$" $line -> index volts hertz]} {
            if {[regexp {^\d+\s} $line]} {
                fail "$path: cannot read map row '$line' at line [expr {$i + 1}]"
            }
            break
        }
        if {$index != [llength $grid]} {
            fail "$path: map row $index out of order at line [expr {$i + 1}]"
        }
        if {$hertz < 0} {
            fail "$path: negative frequency in map row $index"
        }
        lappend grid [list [expr {double($volts)}] [expr {$hertz/1e9}]]
    }
    foreach line [lrange $lines $i end] {
        if {[regexp $header [string trim $line]]} {
            fail "$path: more than one map_v map_f table"
        }
    }

    # The bench spaces its grid over [0.2 V, vdd - 0.2 V] in steps of about 0.1 V.
    set count [expr {int(floor(($vdd - 0.4)/0.1 + 1.5))}]
    if {[llength $grid] != $count} {
        fail "$path: the map has [llength $grid] rows where $count were expected at $vdd V"
    }
    set k 0
    foreach point $grid {
        set expected [expr {0.2 + $k*($vdd - 0.4)/($count - 1)}]
        if {abs([lindex $point 0] - $expected) > 1e-6} {
            fail "$path: map row $k is at [lindex $point 0] V, not on the grid ($expected V)"
        }
        incr k
    }

    set vctrl_low [scalar $text vctrl_low $path]
    set f_low [scalar $text f_low_ghz $path]
    set live_from [scalar $text live_from_v $path]

    # live grid points, and the last live row
    set live {}
    set last -1
    set k 0
    foreach point $grid {
        if {[lindex $point 1] > 0} {
            lappend live $point
            set last $k
        }
        incr k
    }
    if {$last < 0} {
        fail "$path: the ring is dead over the whole grid"
    }
    if {abs([lindex $live 0 0] - $live_from) > 1e-6} {
        fail "$path: live_from_v is $live_from V, the first live map row [lindex $live 0 0] V"
    }
    lassign [lindex $grid $last] last_v last_f
    if {$f_low <= 0 || $vctrl_low < $last_v - 1e-9} {
        fail "$path: the dead edge ($vctrl_low V, $f_low GHz) is not above the last live row ($last_v V)"
    }
    if {$last < $count - 1 && $vctrl_low >= [lindex $grid $last+1 0]} {
        fail "$path: the dead edge $vctrl_low V is not below the first dead row [lindex $grid $last+1 0] V"
    }
    if {$vctrl_low > $last_v + 1e-9} {
        lappend live [list $vctrl_low $f_low]
    } elseif {abs($f_low - $last_f) > 1e-6*$last_f} {
        fail "$path: f_low_ghz $f_low differs from the last live row's $last_f GHz at the same Vctrl"
    }

    return [dict create vdd $vdd process $process temp $temp points $live \
                edge [expr {$last < $count - 1}]]
}

set tune_captions {}
set tops {}
set spans {}
foreach corner $corners {
    set log [file join $tune_out spec tune $corner run.log]
    set map [tune_corner $log $corner]
    lappend tune_captions [netlists [file join $tune_out spec tune $corner cells.spice]]

    set lines [list "# Generated by scripts/datasheet.tcl from $log" "# vctrl_v f_ghz"]
    foreach point [dict get $map points] {
        lappend lines [format "%.6g %.6g" {*}$point]
    }
    write_text [file join $output tune_$corner.dat] "[join $lines \n]\n"

    dict lappend tops [format %.4g [expr {[dict get $map vdd] - 0.2}]] [dict get $map process]
    lappend spans $corner $map
}
set tune_captions [lsort -unique $tune_captions]
if {[llength $tune_captions] != 1} {
    fail "the tune runs differ in their netlists: [join $tune_captions {; }]"
}

# Vctrl window edges, one line for each vdd
set lines [list "# Generated by scripts/datasheet.tcl" "# vctrl_v label" {0.2 "window bottom, 0.2 V"}]
dict for {top processes} $tops {
    lappend lines "$top \"window top, [join [lsort -unique $processes] {, }] ($top V)\""
}
write_text [file join $output window.dat] "[join $lines \n]\n"


# Wake-up

set data_path [file join $model_dir model_macro.data]
set text [run_text $data_path "wake-up table of the model bench"]
set lines [lmap line [split $text \n] {
    if {[string trim $line] eq ""} continue
    set line
}]
set names [regexp -all -inline {\S+} [lindex $lines 0]]
if {[lindex $names 0] ne "time"} {
    fail "$data_path: the header '[lindex $lines 0]' does not begin with time"
}
set columns {}
foreach name {time pd ready clk_out} {
    set column [lsearch -exact $names $name]
    if {$column < 0} {
        fail "$data_path: no column $name in the header '[lindex $lines 0]'"
    }
    lappend columns $column
}
set rows {}
set previous -Inf
set row 1
foreach line [lrange $lines 1 end] {
    incr row
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $names]} {
        fail "$data_path: line $row has [llength $values] fields, the header [llength $names]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$data_path: line $row holds '$value', which is no number"
        }
    }
    set picked [lmap column $columns {lindex $values $column}]
    set time [lindex $picked 0]
    if {$time < $previous} {
        fail "$data_path: time runs backwards at line $row"
    }
    set previous $time
    lappend rows $picked
}
if {[llength $rows] < 100} {
    fail "$data_path: only [llength $rows] samples"
}

set macro [run_text [file join $model_dir macro.inc] "model bench settings"]
set vdd [scalar [regsub -all -line {^let } $macro ""] vddv [file join $model_dir macro.inc]]
set vctrl [scalar [regsub -all -line {^let } $macro ""] vc_mid [file join $model_dir macro.inc]]
if {abs([lindex $rows 0 1] - $vdd) > 0.05*$vdd} {
    fail "$data_path: PD starts at [lindex $rows 0 1] V, not at vdd ($vdd V)"
}

# First crossing of half vdd on one column, rising or falling, after a time; linear between samples
proc crossing {rows column direction after} {
    global vdd
    set half [expr {$vdd/2}]
    set last {}
    foreach sample $rows {
        set time [lindex $sample 0]
        set value [lindex $sample $column]
        if {$last ne "" && $time >= $after} {
            lassign $last then before
            if {($direction eq "rise" && $before < $half && $value >= $half)
                || ($direction eq "fall" && $before > $half && $value <= $half)} {
                return [expr {$then + ($half - $before)*($time - $then)/($value - $before)}]
            }
        }
        set last [list $time $value]
    }
    return ""
}

set t_pd [crossing $rows 1 fall 0]
if {$t_pd eq ""} {
    fail "$data_path: PD never falls through vdd/2"
}
set t_ready [crossing $rows 2 rise $t_pd]
if {$t_ready eq ""} {
    fail "$data_path: CLK_READY never rises after PD is released"
}

set lines [list "# Generated by scripts/datasheet.tcl from $data_path" "# time_ns pd ready clk_out"]
foreach sample $rows {
    lassign $sample time pd ready clk_out
    lappend lines [format "%.6g %.5g %.5g %.5g" [expr {$time*1e9}] $pd $ready $clk_out]
}
write_text [file join $output wake.dat] "[join $lines \n]\n"

set wake_caption [format "model bench at tt, Vctrl %.3g V, %s" $vctrl [netlists [file join $model_dir cells.spice]]]

# Core layout, drawn by make layout
set gds build/layout/ring_core.gds
if {![file isfile $gds]} {
    fail "$gds is missing (make layout)"
}

# Plots

set tune_caption "tune bench at [join [lrange $corners 0 end-1] {, }] and [lindex $corners end], [lindex $tune_captions 0]"
gnuplot_run doc/plots/tuning.gp [dict create data $output png [file join $output tuning.png] caption $tune_caption] {}
publish [file join $output tuning.png] doc/tuning.png

gnuplot_run doc/plots/wake.gp [dict create data $output png [file join $output wake.png] caption $wake_caption] \
    [dict create vdd $vdd t_pd [expr {$t_pd*1e9}] t_ready [expr {$t_ready*1e9}]]
publish [file join $output wake.png] doc/wake.png

set made [file join $output ring_core_layout.png]
file delete $made
if {[catch {exec $env(PYTHON_EXE) scripts/layout_png.py $gds $made 2>@1} message]} {
    fail "scripts/layout_png.py failed: $message"
}
publish $made doc/ring_core_layout.png

# Live span at each corner
puts ""
puts "| Corner | vdd | Lowest live Vctrl | f_VCO there | Dead edge | f_VCO there |"
puts "|---|---|---|---|---|---|"
foreach {corner map} $spans {
    set points [dict get $map points]
    lassign [lindex $points 0] from_v from_f
    lassign [lindex $points end] to_v to_f
    set edge [expr {[dict get $map edge] ? [format "%.4g V" $to_v] : [format "none, live to %.4g V" $to_v]}]
    puts [format "| %s | %.3g V | %.4g V | %.4g GHz | %s | %.4g GHz |" $corner [dict get $map vdd] $from_v $from_f $edge $to_f]
}
