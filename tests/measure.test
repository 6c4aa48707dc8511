# Tests of benches/measure.tcl on synthetic bench tables with known answers
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set measure_script [file join $here .. benches measure.tcl]
source $measure_script

set scratch [file join /tmp measure_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Synthetic waveforms

# Samples every 0.1 ns. Edges start on the sample grid and ramp over 0.2 ns, so their vdd/2
# crossings fall 0.1 ns after the toggle time and interpolate exactly.
set step 0.1e-9
set ramp 0.2e-9
set vdd 1.8

proc ns {value} {
    return [expr {$value * 1e-9}]
}

proc grid {end} {
    global step
    set count [expr {round($end / $step)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

# A CMOS signal that toggles at the given times, starting low or high
proc wave {times toggles {start 0}} {
    global ramp vdd
    set values {}
    set next 0
    set count [llength $toggles]
    foreach time $times {
        while {$next < $count && $time >= [lindex $toggles $next] + $ramp} {
            incr next
        }
        set level [expr {($start + $next) % 2}]
        if {$next < $count && $time > [lindex $toggles $next]} {
            set fraction [expr {($time - [lindex $toggles $next]) / $ramp}]
            set level [expr {$level ? 1.0 - $fraction : $fraction}]
        }
        lappend values [expr {$level * $vdd}]
    }
    return $values
}

# Toggles of a clock with a fixed period and one duty cycle (in percent) per period
proc clock_toggles {first period duties} {
    set toggles {}
    set rise $first
    foreach duty $duties {
        lappend toggles $rise [expr {$rise + $period * $duty / 100.0}]
        set rise [expr {$rise + $period}]
    }
    return $toggles
}

# A differential VCO of +-0.4 V whose period changes at the given times
proc vco {times periods} {
    set values {}
    set phase 0.0
    set previous 0.0
    foreach time $times {
        foreach {from period} $periods {
            if {$time >= $from} {
                set current $period
            }
        }
        set phase [expr {$phase + ($time - $previous) / $current}]
        set previous $time
        lappend values [expr {0.4 * sin(2 * acos(-1) * ($phase - 0.3))}]
    }
    return $values
}

proc write_table {path columns} {
    set channel [open $path w]
    puts $channel [join [lmap name [dict keys $columns] {format %-16s $name}] ""]
    set lists [dict values $columns]
    set count [llength [lindex $lists 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap list $lists {format " %.8e " [lindex $list $row]}] ""]
    }
    close $channel
}

proc write_marks {path marks} {
    set channel [open $path w]
    dict for {name value} $marks {
        puts $channel "$name = [format %e $value]"
    }
    close $channel
}

# A bench folder holding BENCH.data and BENCH.marks
proc bench_dir {name bench columns marks} {
    global scratch
    set dir [file join $scratch $name]
    file mkdir $dir
    write_table [file join $dir $bench.data] $columns
    write_marks [file join $dir $bench.marks] $marks
    return $dir
}

proc copy_dir {from name} {
    global scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file copy $from $dir
    return $dir
}

proc edit_file {path map} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}

# Figures against expected values, to a relative 1e-6
proc figures_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach {name value} $expected {actual_name actual_value} $actual {
        if {$name ne $actual_name} {
            return 0
        }
        if {abs($actual_value - $value) > 1e-6 * max(abs($value), 1e-12)} {
            return 0
        }
    }
    return 1
}
customMatch figures figures_match

# Runs the command and returns its exit code, stdout and stderr
proc run_command {args} {
    global measure_script
    set code [catch {exec [info nameofexecutable] $measure_script {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    set status 0
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            set status -1
        }
    }
    return [list $status $output]
}

# Counting between nearest vco edges
# VCO edges every 1 ns. Clock edges every 16 ns, 2 ps before a vco edge at first and drifting
# 1 ps later each period, so that the vco edge at each window edge changes sides.

proc edges {first period count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$first + $index * $period}]
    }
    return $times
}

set vco_edges [edges [ns 1] [ns 1] 1200]
proc drifting_clock {start count drift} {
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + $index * [ns 16] + $index * $drift}]
    }
    return $times
}

test ratio-1 {a drift of picoseconds across a vco edge is no lost cycle} -body {
    measure::ratio $vco_edges [drifting_clock [expr {[ns 20] - 2e-12}] 32 1e-12] drift
} -result 16.0

test ratio-7 {a drift of picoseconds across the midpoint between vco edges is no lost cycle} -body {
    measure::ratio $vco_edges [drifting_clock [ns 20.4] 32 5e-12] midpoint
} -result 16.0

test ratio-2 {one vco cycle lost in the window gives 511/32} -body {
    set clock [drifting_clock [ns 20.3] 32 0]
    set clock [concat [lrange $clock 0 9] [lmap time [lrange $clock 10 end] {expr {$time - [ns 1]}}]]
    measure::ratio $vco_edges $clock slip
} -result 15.96875

test ratio-3 {one vco cycle gained in the window gives 513/32} -body {
    set clock [drifting_clock [ns 20.3] 32 0]
    set clock [concat [lrange $clock 0 19] [lmap time [lrange $clock 20 end] {expr {$time + [ns 1]}}]]
    measure::ratio $vco_edges $clock gain
} -result 16.03125

test ratio-4 {a clock running at half the rate gives 32} -body {
    set clock [edges [ns 20.3] [ns 32] 33]
    measure::ratio $vco_edges $clock half
} -result 32.0

test ratio-5 {a window edge with no vco edge after it fails} -body {
    measure::ratio $vco_edges [edges [ns 700.3] [ns 16] 33] late
} -returnCodes error -result {late: no vco edge on each side of 1.212e-06 s}

test ratio-6 {a window edge before the first vco edge fails} -body {
    measure::ratio $vco_edges [edges [ns 0.5] [ns 16] 33] early
} -returnCodes error -result {early: no vco edge on each side of 5e-10 s}

# Bench divide
# VCO at 16, then 8, then 32 times clk_out, whose period is 16 ns

set times [grid [ns 2100]]
set divide_columns [dict create \
    time $times \
    vco [vco $times [list 0 [ns 1] [ns 700] [ns 2] [ns 1400] [ns 0.5]]] \
    clk_out [wave $times [clock_toggles [ns 20] [ns 16] [lrepeat 130 50]]] \
    ready [wave $times [list [ns 100]]]]
set divide_marks [dict create vdd $vdd t_step_080 [ns 700] t_step_096 [ns 1400] t_settle [ns 100]]
set divide_dir [bench_dir divide divide $divide_columns $divide_marks]

test divide-1 {ratios of 16, 8 and 32 in their own windows} -body {
    measure::run divide $divide_dir
} -match figures -result {ratio_064 16 ratio_080 8 ratio_096 32}

test divide-2 {window running past the next step fails} -setup {
    set dir [bench_dir divide_early divide $divide_columns [dict replace $divide_marks t_step_080 [ns 600]]]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*past its limit*}

test divide-3 {too few clk_out edges for the last window fails} -setup {
    set short [dict create]
    dict for {name values} $divide_columns {
        dict set short $name [lrange $values 0 19000]
    }
    set dir [bench_dir divide_short divide $short $divide_marks]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*periods of clk_out found*}

test divide-4 {missing column fails} -setup {
    set dir [bench_dir divide_column divide [dict remove $divide_columns ready] $divide_marks]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*no column ready}

test divide-5 {missing mark fails} -setup {
    set dir [bench_dir divide_mark divide $divide_columns [dict remove $divide_marks t_settle]]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*no mark t_settle}

test divide-6 {missing data file fails} -setup {
    set dir [copy_dir $divide_dir divide_nodata]
    file delete [file join $dir divide.data]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {cannot read*divide.data}

test divide-7 {missing marks file fails} -setup {
    set dir [copy_dir $divide_dir divide_nomarks]
    file delete [file join $dir divide.marks]
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {cannot read*divide.marks}

test divide-8 {non-numeric field fails} -setup {
    set dir [copy_dir $divide_dir divide_text]
    edit_file [file join $dir divide.data] {" 1.00000000e-08 " " 1.0000garbled "}
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*line * is garbled*}

test divide-9 {row with a missing field fails} -setup {
    set dir [copy_dir $divide_dir divide_field]
    set channel [open [file join $dir divide.data] a]
    puts $channel " 2.10010000e-06  0.00000000e+00  1.80000000e+00 "
    close $channel
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*line 21003 is garbled*}

test divide-10 {garbled mark line fails} -setup {
    set dir [copy_dir $divide_dir divide_markline]
    set channel [open [file join $dir divide.marks] a]
    puts $channel "t_extra = 1.0e-9 volts"
    close $channel
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*divide.marks line 5 is garbled*}

test divide-11 {NaN in the table fails} -setup {
    set dir [copy_dir $divide_dir divide_nan]
    edit_file [file join $dir divide.data] {" 1.00000000e-08 " " nan "}
} -body {
    measure::run divide $dir
} -returnCodes error -match glob -result {*garbled*'nan'*}

# Bench wake
# Releases at 100, 640, 1200 (cut at 1350), 1400 and 2000 ns, reaching ready after 300, 250,
# 320 and 210 ns. The VCO runs at 8 times clk_out after 2100 ns. pd rises while ready is high at
# 600, 1100 and 1950 ns, where each burst has stopped and its last pulse lasts 8 ns. Extra toggles
# (in ns) add pulses around these entries.
# vctrl sits at 0.5 V and is lifted by bumps that rise for 2 ns and fall back over 20 ns, with
# ictl as their current through 10 kOhm. The default bump lifts 120 mV just after the settled
# release (132 fC). Larger ones at the pd rise at 600 ns and at the next release must be ignored.

set settled_bump {100.2 120}
set kick_bumps [list $settled_bump {600.2 300} {640.2 200}]

# Start (ns) and height (mV) of each bump
proc kick_wave {times bumps} {
    set values {}
    foreach time $times {
        set value 0.5
        foreach {start height} [concat {*}$bumps] {
            set since [expr {$time * 1e9 - $start}]
            if {$since > 0 && $since < 2} {
                set value [expr {$value + $height * 1e-3 * $since / 2.0}]
            } elseif {$since >= 2 && $since < 22} {
                set value [expr {$value + $height * 1e-3 * (22 - $since) / 20.0}]
            }
        }
        lappend values $value
    }
    return $values
}

proc wake_columns {times ready_toggles {extra {}} {bumps {}}} {
    global kick_bumps
    if {![llength $bumps]} {
        set bumps $kick_bumps
    }
    set vctrl [kick_wave $times $bumps]
    set pd_toggles [list 0 [ns 100] [ns 600] [ns 640] [ns 1100] [ns 1200] [ns 1350] [ns 1400] [ns 1950] [ns 2000]]
    set clock [lsort -real [concat \
        [clock_toggles [ns 405] [ns 16] {50 50 30 50 50 50 60 50 50 50}] \
        [clock_toggles [ns 895] [ns 16] {50 56.25 50 50 43.75 50 50 50 50 50}] \
        [clock_toggles [ns 1725] [ns 16] {50 55 50 50 50 45 50 50 50 50}] \
        [clock_toggles [ns 2215] [ns 16] [concat {50 50 40 50 50 50 50 60} [lrepeat 26 50]]] \
        [lmap time $extra {ns $time}]]]
    return [dict create \
        time $times \
        pd [wave $times [lrange $pd_toggles 1 end] 1] \
        ready [wave $times $ready_toggles] \
        clk_out [wave $times $clock] \
        vco [vco $times [list 0 [ns 1] [ns 2100] [ns 2]]] \
        vctrl $vctrl \
        ictl [lmap value $vctrl {expr {($value - 0.5) / 10e3}}]]
}

set times [grid [ns 2800]]
set wake_ready [list [ns 400] [ns 600] [ns 890] [ns 1100] [ns 1720] [ns 1950] [ns 2210]]
set wake_marks [dict create vdd $vdd t_settled [ns 100] t_short [ns 640] t_cut [ns 1200] \
    t_after_cut [ns 1400] t_fast [ns 2000]]
set wake_dir [bench_dir wake wake [wake_columns $times $wake_ready] $wake_marks]

test wake-1 {wake time, duty extremes in both orders and fast ratio} -body {
    measure::run wake $wake_dir
} -match figures -result {
    t_ready_ns 300 duty_min_pct 30 duty_max_pct 60
    t_ready_ns 250 duty_min_pct 43.75 duty_max_pct 56.25
    t_ready_ns 320 duty_min_pct 45 duty_max_pct 55
    t_ready_ns 210 duty_min_pct 40 duty_max_pct 60
    ratio_096 8 last_pulse_min_ns 8 vctrl_kick_mv 120 vctrl_kick_fc 132
}

test wake-2 {ready rising in the cut release fails} -setup {
    set ready [linsert $wake_ready 4 [ns 1300] [ns 1340]]
    set dir [bench_dir wake_cut wake [wake_columns $times $ready] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {wake cut: ready rises*}

test wake-3 {a required release without ready fails} -setup {
    set ready [lreplace $wake_ready 4 5]
    set dir [bench_dir wake_noready wake [wake_columns $times $ready] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {wake after_cut: ready does not rise*}

test wake-4 {ready too late for 8 clk_out periods before pd rises fails} -setup {
    set ready [lreplace $wake_ready 2 2 [ns 1000]]
    set dir [bench_dir wake_late wake [wake_columns $times $ready] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {wake short:*}

# Pulses at the pd entries

proc last_pulse {name extra} {
    global times wake_ready wake_marks
    set dir [bench_dir $name wake [wake_columns $times $wake_ready $extra] $wake_marks]
    return [list last_pulse_min_ns [dict get [measure::run wake $dir] last_pulse_min_ns]]
}

test wake-5 {pulses cut to 6, 4.5 and 7 ns give 4.5} -body {
    last_pulse wake_cut_middle {597 603 1096 1100.5 1946 1953}
} -match figures -result {last_pulse_min_ns 4.5}

test wake-6 {pulses cut to 2.5, 5.5 and 7 ns give 2.5} -body {
    last_pulse wake_cut_first {598 600.5 1095 1100.5 1946 1953}
} -match figures -result {last_pulse_min_ns 2.5}

test wake-7 {pulses cut to 6, 5.5 and 3.5 ns give 3.5} -body {
    last_pulse wake_cut_last {597 603 1095 1100.5 1949 1952.5}
} -match figures -result {last_pulse_min_ns 3.5}

test wake-8 {a runt while pd is high counts} -body {
    last_pulse wake_runt {597 603 1096 1100.5 1102 1102.8 1946 1953}
} -match figures -result {last_pulse_min_ns 0.8}

test wake-9 {a pulse at a pd rise while ready is low is ignored} -body {
    last_pulse wake_ready_low {597 603 1096 1100.5 1348 1350.3 1946 1953}
} -match figures -result {last_pulse_min_ns 4.5}

test wake-10 {with clk_out low at an entry, the last whole pulse before it counts} -body {
    last_pulse wake_whole {590 593}
} -match figures -result {last_pulse_min_ns 3}

test wake-11 {missing clk_out column fails} -setup {
    set dir [bench_dir wake_noclock wake [dict remove [wake_columns $times $wake_ready] clk_out] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {*no column clk_out}

test wake-12 {non-numeric field fails} -setup {
    set dir [copy_dir $wake_dir wake_text]
    edit_file [file join $dir wake.data] {" 1.00000000e-08 " " 1.0000garbled "}
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {*line * is garbled*}

# Vctrl kick at the settled release

proc kick_figures {name bumps} {
    global times wake_ready wake_marks
    set dir [bench_dir $name wake [wake_columns $times $wake_ready {} $bumps] $wake_marks]
    return [lrange [measure::run wake $dir] end-3 end]
}

test kick-1 {a 120 mV bump, with larger ones at the pd rise and the next release} -body {
    kick_figures wake_kick $kick_bumps
} -match figures -result {vctrl_kick_mv 120 vctrl_kick_fc 132}

test kick-2 {120 then 80 mV in the window gives 120, with both charges} -body {
    kick_figures wake_kick_first [list $settled_bump {150 80}]
} -match figures -result {vctrl_kick_mv 120 vctrl_kick_fc 220}

test kick-3 {80 then 120 mV in the window gives 120, with both charges} -body {
    kick_figures wake_kick_second {{100.2 80} {150 120}}
} -match figures -result {vctrl_kick_mv 120 vctrl_kick_fc 220}

test kick-4 {no lift after the release fails} -body {
    kick_figures wake_kick_flat {{600.2 300}}
} -returnCodes error -match glob -result {wake settled: vctrl does not rise*}

test kick-5 {vctrl still lifted when ready rises fails} -body {
    kick_figures wake_kick_late [list $settled_bump {395 50}]
} -returnCodes error -match glob -result {wake settled: vctrl is still * mV off*}

test kick-6 {missing vctrl column fails} -setup {
    set dir [bench_dir wake_novctrl wake [dict remove [wake_columns $times $wake_ready] vctrl] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {*no column vctrl}

test kick-7 {missing ictl column fails} -setup {
    set dir [bench_dir wake_noictl wake [dict remove [wake_columns $times $wake_ready] ictl] $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {*no column ictl}

test kick-8 {a garbled vctrl value fails} -setup {
    set dir [copy_dir $wake_dir wake_kick_text]
    edit_file [file join $dir wake.data] {" 5.00000000e-01 " " 5.0000garbled "}
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {*line * is garbled*}

test kick-9 {current flowing back into the pin fails} -setup {
    set columns [wake_columns $times $wake_ready]
    dict set columns ictl [lmap value [dict get $columns ictl] {expr {-$value}}]
    set dir [bench_dir wake_kick_back wake $columns $wake_marks]
} -body {
    measure::run wake $dir
} -returnCodes error -match glob -result {wake settled: vctrl returns * C*not a kick}

test entry-1 {clk_out high from an entry to the data end fails} -body {
    measure::entry_pulse_min {{1e-6} {}} {{0.5e-6} {}} {{0.2e-6 0.99e-6} {0.21e-6}} entry
} -returnCodes error -match glob -result {entry: clk_out does not fall after its rise at 9.9e-07 s*}

test entry-2 {no pd rise while ready is high fails} -body {
    measure::entry_pulse_min {{1e-6} {}} {{0.5e-6} {0.9e-6}} {{0.6e-6} {0.61e-6}} entry
} -returnCodes error -result {entry: pd never rises while ready is high}

test entry-3 {no clk_out pulse before an entry fails} -body {
    measure::entry_pulse_min {{1e-6} {}} {{0.5e-6} {}} {{1.1e-6} {1.2e-6}} entry
} -returnCodes error -match glob -result {entry: clk_out has no pulse before pd rises*}

# Bench power
# 10 mA before ready, then 2 mA with a 1 mA ripple at the clk_out frequency: 3.6 mW at 1.8 V

set times [grid [ns 300]]
set idd [lmap time $times {
    expr {$time < [ns 100] ? 10e-3 : 2e-3 + 1e-3 * sin(2 * acos(-1) * $time / [ns 16])}
}]
set power_columns [dict create time $times idd $idd \
    clk_out [wave $times [clock_toggles [ns 105] [ns 16] [lrepeat 11 50]]] \
    ready [wave $times [list [ns 100]]]]
set power_dir [bench_dir power power $power_columns [dict create vdd $vdd]]

test power-1 {power over 8 periods after ready} -body {
    measure::run power $power_dir
} -match figures -result {p_total_mw 3.6}

test power-2 {negative supply current fails} -setup {
    set dir [bench_dir power_negative power \
        [dict replace $power_columns idd [lmap value $idd {expr {-$value}}]] [dict create vdd $vdd]]
} -body {
    measure::run power $dir
} -returnCodes error -match glob -result {*not a drawn current}

test power-3 {too few periods after ready fails} -setup {
    set dir [bench_dir power_short power $power_columns [dict create vdd $vdd]]
    set short [dict create]
    dict for {name values} $power_columns {
        dict set short $name [lrange $values 0 2000]
    }
    write_table [file join $dir power.data] $short
} -body {
    measure::run power $dir
} -returnCodes error -match glob -result {*of 8 periods*}

# Bench bias_start
# After the settled release ibias ramps to 60 uA over 200 ns, entering 10% at 180 ns. After the
# short one it ramps in 100 ns and then overshoots to 70 uA at 305 ns, leaving 10% until 307 ns.

proc bias_current {times falls rises} {
    set values {}
    foreach time $times {
        set value 0.0
        foreach fall $falls rise $rises shape {ramp overshoot} {
            set since [expr {($time - $fall - [ns 0.1]) * 1e9}]
            if {$since <= 0 || $time >= $rise} {
                continue
            }
            if {$shape eq "ramp"} {
                set value [expr {60e-6 * min($since / 200.0, 1.0)}]
            } else {
                set value [expr {60e-6 * min($since / 100.0, 1.0)}]
                if {$since > 300 && $since < 310} {
                    set value [expr {60e-6 + 10e-6 * (1.0 - abs($since - 305) / 5.0)}]
                }
            }
        }
        lappend values $value
    }
    return $values
}

set times [grid [ns 1500]]
set bias_columns [dict create time $times \
    pd [wave $times [list [ns 100] [ns 720] [ns 760]] 1] \
    ibias [bias_current $times [list [ns 100] [ns 760]] [list [ns 720] [ns 2000]]]]
set bias_marks [dict create vdd $vdd t_settled [ns 100] t_short [ns 760] \
    t_end_settled [ns 700] t_end_short [ns 1460]]
set bias_dir [bench_dir bias_start bias_start $bias_columns $bias_marks]

test bias-1 {settling times of both releases} -body {
    measure::run bias_start $bias_dir
} -match figures -result {t_settle_ns 180 t_settle_ns 307}

test bias-2 {current outside 10% at the window end fails} -setup {
    set ibias [bias_current $times [list [ns 100] [ns 760]] [list [ns 690] [ns 2000]]]
    set dir [bench_dir bias_open bias_start [dict replace $bias_columns ibias $ibias] $bias_marks]
} -body {
    measure::run bias_start $dir
} -returnCodes error -match glob -result {bias_start settled: ibias is still outside*}

test bias-4 {a current that never leaves 10% shows no start and fails} -setup {
    set flat [lmap time $times {expr {1e-10}}]
    set dir [bench_dir bias_flat bias_start [dict replace $bias_columns ibias $flat] $bias_marks]
} -body {
    measure::run bias_start $dir
} -returnCodes error -match glob -result {*no start was seen}

test bias-3 {window past the data end fails} -setup {
    set dir [bench_dir bias_end bias_start $bias_columns [dict replace $bias_marks t_end_short [ns 1600]]]
} -body {
    measure::run bias_start $dir
} -returnCodes error -match glob -result {*past the data end}

# Command line

test command-1 {figures on stdout, exit 0} -body {
    run_command divide $divide_dir
} -result [list 0 "ratio_064 = 16\nratio_080 = 8\nratio_096 = 32"]

test command-2 {SIGNOFF_DIR is the default folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $power_dir
} -body {
    lindex [run_command power] 0
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result 0

test command-3 {a failing bench prints only its reason and exits 1} -body {
    run_command divide [file join $scratch divide_mark]
} -match glob -result {1 {measure divide: *no mark t_settle}}

test command-4 {unknown bench exits 1} -body {
    lindex [run_command nosuchbench $divide_dir] 0
} -result 1

test command-5 {missing folder exits 1} -body {
    lindex [run_command wake [file join $scratch absent]] 0
} -result 1

# Large tables

test large-1 {500,000 rows read whole} -setup {
    set channel [open [file join $scratch big.data] w]
    puts $channel " time            a               b              "
    for {set row 0} {$row < 500000} {incr row} {
        puts $channel [format " %.8e  %.8e  %.8e " [expr {$row * 1e-12}] [expr {sin($row * 0.01)}] 1.8]
    }
    close $channel
} -body {
    set columns [measure::read_table [file join $scratch big.data] {a b}]
    lassign [measure::crossings [dict get $columns time] [dict get $columns a] 0.0] rises
    list [llength [dict get $columns b]] [llength $rises]
} -result {500000 795}

# Summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
puts "$passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
