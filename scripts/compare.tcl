#!/usr/bin/env tclsh
# Supply current of each block, the macro's chain against one with a plain cml_div2 in the ILFD's place

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join scripts files.tcl]

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

set config signoff/compare.toml
set deck benches/compare.sp
set output build/compare
set corners {tt ss_cold ff_hot}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
# Cores for signoff: 2 unless COMPARE_JOBS says otherwise (one thread a run)
set jobs 2
if {[info exists env(COMPARE_JOBS)]} {
    if {![string is integer -strict $env(COMPARE_JOBS)] || $env(COMPARE_JOBS) < 1} {
        fail "COMPARE_JOBS must be a whole number of at least 1"
    }
    set jobs $env(COMPARE_JOBS)
}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Copied lines

# Instance lines of a SPICE file by name, with comments dropped and spaces collapsed
proc instance_lines {path} {
    set lines [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim [regsub {\$.*} $line ""]]
        if {![regexp {^[Xx]\S*} $line name]} {
            continue
        }
        dict lappend lines $name [regsub -all {\s+} $line " "]
    }
    return $lines
}

# The deck copies the macro's divider lines and ring_core's VCO half. Each copy must still read as
# its source does, or the two chains no longer differ in the ILFD alone. The dummies of the clock
# input are the ILFD's own cml_input_dummy, included from circuit/ilfd.sp.
set copies {
    circuit/outpace_clock_blocks.inc XDIV*
    circuit/ring_core.sp {XP0 XM0 XMV1 XPV1 XPV2 XVCO}
}
if {[catch {instance_lines $deck} copied]} {
    fail $copied
}
set stale {}
foreach {source names} $copies {
    if {[catch {instance_lines $source} originals]} {
        fail $originals
    }
    set wanted {}
    foreach pattern $names {
        set found [lsearch -all -inline -glob [dict keys $originals] $pattern]
        if {![llength $found]} {
            lappend stale "$source has no instance $pattern"
        }
        lappend wanted {*}$found
    }
    foreach name $wanted {
        set original [lindex [dict get $originals $name] 0]
        if {![dict exists $copied $name] || [llength [dict get $copied $name]] != 1} {
            lappend stale "$name of $source has no single copy in $deck"
            continue
        }
        set copy [lindex [dict get $copied $name] 0]
        if {$copy ne $original} {
            lappend stale "$name in $deck reads '$copy', and in $source '$original'"
        }
    }
}
if {[llength $stale]} {
    fail "copy these lines again:\n  [join $stale "\n  "]"
}

# Runs

set ran [dict create]
set started [clock milliseconds]
set command [list {*}$signoff sim $config power_split compare --corner [join $corners ,] \
    --schematic --samples 0 -j $jobs --out $output]
puts "compare: $command"
set channel [open |[concat $command [list 2>@1]] r]
set lines {}
while {[gets $channel line] >= 0} {
    puts $line
    lappend lines $line
}
catch {close $channel}
set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

# signoff sim also ends non-zero on a row that is not met, such as power_split's ilfd_cost, so each
# run is judged by its own line. A run that completed lists its figures as name=value, and one that
# failed gives the fault.
foreach line $lines {
    if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner summary]
        || $bench ni {power_split compare} || $corner ni $corners} {
        continue
    }
    foreach word [split [regsub { and [0-9]+ more$} $summary ""] ,] {
        if {![regexp {^\s*\w+=} $word]} {
            fail "a run failed ($line)"
        }
    }
    dict set ran $bench $corner 1
}
foreach bench {power_split compare} {
    foreach corner $corners {
        if {![dict exists $ran $bench $corner]} {
            fail "signoff sim gave no line for $bench at $corner"
        }
    }
}

# A run's printed figures, by name
proc figures {bench corner names} {
    global output number
    set path [file join $output spec $bench $corner run.log]
    if {[catch {read_text $path} text]} {
        fail "$bench at $corner: $text"
    }
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = ($number)\\s*\$" $text]
        if {![llength $found]} {
            return [list {} $path $name]
        }
        dict set values $name [lindex $found end]
    }
    return [list $values $path {}]
}

# Each chain's bench, its label in the table and its figures for the blocks below
set blocks {bias vco ring div1 div2 div3 buf}
set chains {
    power_split ILFD {i_bias_ua i_vco_ua i_ilfd_ua i_div1_ua i_div2_ua i_div3_ua i_buf_ua}
    compare cml_div2 {i_bias_ua i_vco_ua i_div0_ua i_div1_ua i_div2_ua i_div3_ua i_buf_ua}
}
set table [dict create]
set problems {}
foreach corner $corners {
    foreach {bench label currents} $chains {
        dict set table $corner $label {}
        lassign [figures $bench $corner [concat vctrl_096 f_out_mhz $currents]] values path missing
        if {![dict size $values]} {
            set reason "no $missing in $path"
            lassign [figures $bench $corner f_vco_max_ghz] reach
            if {[dict size $reach]} {
                set reason "the VCO reaches [format %.3f [dict get $reach f_vco_max_ghz]] GHz at most"
            }
            lappend problems "$bench at $corner: $reason"
            continue
        }
        set total 0.0
        foreach block $blocks name $currents {
            set total [expr {$total + [dict get $values $name]}]
            dict set table $corner $label $block [dict get $values $name]
        }
        dict set table $corner $label total $total
        dict set table $corner $label vctrl [dict get $values vctrl_096]
        set output_mhz [dict get $values f_out_mhz]
        dict set table $corner $label fout $output_mhz
        if {abs($output_mhz / 60.0 - 1) > 0.01} {
            lappend problems "$bench at $corner: CLK_OUT runs at [format %.2f $output_mhz] MHz, not 60 MHz (0.96 GHz / 16)"
        }
    }
}

# Table

set rows {
    bias {Bias} 1
    vco {VCO} 1
    ring {ILFD, or the cml_div2 in its place} 1
    div1 {First divider} 1
    div2 {Second divider} 1
    div3 {Third divider} 1
    buf {Buffer, 2 pF} 1
    total {Total} 1
    vctrl {Vctrl for 0.96 GHz (V)} 3
    fout {CLK_OUT (MHz)} 2
}
set header "| Supply current (uA) |"
set rule "|---|"
foreach corner $corners {
    foreach {bench label currents} $chains {
        append header " $corner, $label |"
        append rule "---|"
    }
}
set text "$header\n$rule\n"
foreach {key title digits} $rows {
    append text "| $title |"
    foreach corner $corners {
        foreach {bench label currents} $chains {
            set values [dict get $table $corner $label]
            if {[dict exists $values $key]} {
                append text " [format %.*f $digits [dict get $values $key]] |"
            } else {
                append text " none |"
            }
        }
    }
    append text "\n"
}
set text "Average over eight CLK_OUT periods after CLK_READY at 0.96 GHz, on the schematic. The total\nleaves out the sequencer, whose source here carries only the kit cells at its pins.\n\n$text"
file mkdir $output
write_text [file join $output compare.md] $text
puts "\n$text"
puts "compare: [format %.1f $minutes] minutes, table in [file join $output compare.md]"
if {[llength $problems]} {
    fail "[join $problems "\n  "]"
}
