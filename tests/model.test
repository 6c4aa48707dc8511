# Known-answer tests of the real-number model on the hand-made table tests/cases/model_known.params
package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set known [file join $here cases model_known.params]
set model_dir [file join $root build model]
set model_run [file join $model_dir model_run]
set frame_power [file join $model_dir frame_power]

set scratch [file join /tmp model_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Verilator rebuilds only when a source has changed.
foreach top {model/model_run.sv model/frame_power.sv} {
    if {[catch {exec [info nameofexecutable] [file join $root scripts build_model.tcl] $model_dir \
                    [file join $root $top] >@stdout 2>@stderr}]} {
        puts stderr "model.test: $top did not build"
        exit 1
    }
}

# Runs a binary and returns its exit code and output
proc run_binary {binary args} {
    set code [catch {exec $binary {*}$args 2>@1} output options]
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

# Figures of one model_run, as a dict; an error if it failed
proc figures {vctrl {params {}}} {
    global model_run known
    if {$params eq ""} {
        set params $known
    }
    lassign [run_binary $model_run +params=$params +vctrl=$vctrl] status output
    if {$status != 0} {
        error "model_run exited $status: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {vctrl name} {
    return [dict get [figures $vctrl] $name]
}

# Within a relative 1e-6, or an absolute 1e-9 near zero
proc close_to {expected actual} {
    return [expr {abs($actual - $expected) <= 1e-6 * max(abs($expected), 1e-3)}]
}
customMatch close close_to

proc variant {name map} {
    global known scratch
    set channel [open $known r]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name.params]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    return $path
}

# Exit code of model_run at 0.7 V on a variant, and whether its output names the fault
proc rejects {name map pattern} {
    global model_run
    lassign [run_binary $model_run +params=[variant $name $map] +vctrl=0.7] status output
    return [list [expr {$status != 0}] [string match -nocase $pattern $output]]
}

# Locked between grid points
# At 0.7 V, halfway from 0.6 to 0.8 V: f_VCO = (1.00 + 0.76) / 2 = 0.88 GHz and f_free = (0.50 +
# 0.42) / 2 = 0.46 GHz, so f_VCO / (2 f_free) - 1 = -4.3%, inside -25 to +30%.

test model-1 {f_VCO between grid points} -body {
    figure 0.7 f_vco_ghz
} -match close -result 0.88

test model-2 {locked output is f_VCO / 16} -body {
    figure 0.7 f_out_mhz
} -match close -result [expr {880.0 / 16}]

test model-3 {CLK_READY after the first edge, 11 more periods and half a period} -body {
    figure 0.7 t_ready_ns
} -match close -result [expr {150.0 + 11.5 * 1000.0 / 55.0}]

test model-4 {free-running ILFD over half the VCO, less 1} -body {
    figure 0.7 track_pct
} -match close -result [expr {100.0 * (0.46 / 0.44 - 1)}]

test model-5 {locking range from the window of -25 to +30%} -body {
    figure 0.7 lock_range_pct
} -match close -result [expr {100.0 * (1.30 - 0.75) / (1.30 + 0.75)}]

test model-6 {running power after CLK_READY} -body {
    figure 0.7 p_run_mw
} -match close -result [expr {1.8 * (2.6 + 2.4) / 2}]

test model-7 {power-down current} -body {
    figure 0.7 i_pd_ua
} -match close -result 1.5

# Lock window

test lock-1 {VCO pulling the ILFD +25% stays locked} -body {
    # 0.3 V: f_VCO = 1.20 GHz, f_free = 0.48 GHz
    figure 0.3 f_out_mhz
} -match close -result [expr {1200.0 / 16}]

test lock-2 {VCO pulling +52% leaves the ILFD free at f_free / 8} -body {
    # 0.22 V: f_VCO = 1.264 GHz, f_free = 0.416 GHz, 1.264 / 0.832 - 1 = +52%
    figure 0.22 f_out_mhz
} -match close -result [expr {416.0 / 8}]

test lock-3 {VCO pulling -29% leaves the ILFD free at f_free / 8} -body {
    # 1.2 V, a grid point: f_VCO = 0.48 GHz, f_free = 0.34 GHz, 0.48 / 0.68 - 1 = -29%
    figure 1.2 f_out_mhz
} -match close -result [expr {340.0 / 8}]

test lock-4 {CLK_READY timed by the free-running clock} -body {
    figure 0.22 t_ready_ns
} -match close -result [expr {150.0 + 11.5 * 1000.0 / 52.0}]

# Dead VCO

test dead-1 {between a live and a dead point there is no clock} -body {
    lassign [run_binary $model_run +params=$known +vctrl=1.3] status output
    list [expr {$status != 0}] [string match {*dead*} $output]
} -result {1 1}

test dead-2 {between dead points there is no clock} -body {
    lindex [run_binary $model_run +params=$known +vctrl=1.5] 0
} -match glob -result {[1-9]*}

test dead-3 {below the grid there is no clock} -body {
    lindex [run_binary $model_run +params=$known +vctrl=0.1] 0
} -match glob -result {[1-9]*}

# Parameter file

test params-1 {missing file} -body {
    lassign [run_binary $model_run +params=[file join $scratch absent.params] +vctrl=0.7] status output
    list [expr {$status != 0}] [string match {*cannot open*} $output]
} -result {1 1}

test params-2 {no +params} -body {
    lindex [run_binary $model_run +vctrl=0.7] 0
} -match glob -result {[1-9]*}

test params-3 {bad number} -body {
    rejects bad_number {"2.6  2.4" "2.6x 2.4"} {*'2.6x' is not a number*}
} -result {1 1}

test params-4 {two points in one number} -body {
    rejects two_points {"vdd_v 1.8" "vdd_v 1.8.1"} {*not a number*}
} -result {1 1}

test params-5 {lists of unequal length} -body {
    rejects unequal {"1.0  1.0\n" "1.0\n"} {*unequal length*}
} -result {1 1}

test params-6 {duplicated key} -body {
    rejects duplicate {"t_start_ns 150" "t_start_ns 150\nt_start_ns 160"} {*given again*}
} -result {1 1}

test params-7 {missing key} -body {
    rejects missing {"i_pd_ua 1.5" ""} {*has no i_pd_ua*}
} -result {1 1}

test params-8 {unknown key} -body {
    rejects unknown {"c_load_pf 2" "c_load_pf 2\nc_lod_pf 2"} {*unknown key c_lod_pf*}
} -result {1 1}

test params-9 {grid not ascending} -body {
    rejects descending {"0.6  0.8  1.0" "0.6  0.5  1.0"} {*not ascending*}
} -result {1 1}

test params-10 {one live point} -body {
    rejects one_live {"1.28 1.12 1.00 0.76 0.64 0.48" "0    0    0    0    0    0.48"} {*1 live points*}
} -result {1 1}

test params-11 {live points with no live span between them} -body {
    rejects no_span {"1.28 1.12 1.00 0.76 0.64 0.48" "1.28 0    1.00 0    0.64 0"} {*no two neighbouring*}
} -result {1 1}

test params-12 {scalar with two values} -body {
    rejects two_values {"t_start_ns 150" "t_start_ns 150 160"} {*takes one value*}
} -result {1 1}

test params-13 {key with no value} -body {
    rejects no_value {"c_load_pf 2" "c_load_pf # 2"} {*has no value*}
} -result {1 1}

test params-14 {bad +vctrl} -body {
    lindex [run_binary $model_run +params=$known +vctrl=0.7V] 0
} -match glob -result {[1-9]*}

# Frame power
# 0.96 GHz lies 1/6 of the way from 0.6 V (1.00 GHz) to 0.8 V (0.76 GHz), where f_free = 0.50 -
# 0.08 / 6 GHz keeps the ILFD locked, so CLK_INT is 60 MHz and CLK_READY comes 150 + 11.5 x 16.67 ns
# after PD falls. The running current there is 2.6 - 0.2 / 6 mA. Before CLK_READY the 2 pF load
# is not switched, which takes 2 pF x 1.8 V x 60 MHz = 0.216 mA off.

set frame_vctrl [expr {0.6 + 0.2 / 6}]
set frame_i_run [expr {2.6 - 0.2 / 6}]
set frame_wake_ns [expr {150.0 + 11.5 * 1000.0 / 60.0}]
proc frame_mw {share} {
    global frame_i_run frame_wake_ns
    set frame_ns 100000.0
    set readout_ns [expr {$frame_ns * $share / 100.0}]
    set energy [expr {1.8 * ($frame_i_run - 0.216) * $frame_wake_ns + 1.8 * $frame_i_run * $readout_ns
                      + 1.8 * 0.0015 * ($frame_ns - $frame_wake_ns - $readout_ns)}]
    return [expr {$energy / $frame_ns}]
}

proc frame_figures {} {
    global frame_power known
    lassign [run_binary $frame_power +params=$known +frame_us=100 +frames=2 +shares=1,25] status output
    if {$status != 0} {
        error "frame_power exited $status: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp {^\s*(\S+)\s+(\S+)\s+\S+$} $line -> share power] && [string is double $share]} {
            dict set figures share_$share $power
        }
    }
    return $figures
}
set frame [frame_figures]

test frame-1 {readout Vctrl inverted from the grid} -body {
    dict get $frame vctrl_v
} -match close -result $frame_vctrl

test frame-2 {clock left running} -body {
    dict get $frame p_running_mw
} -match close -result [expr {1.8 * $frame_i_run}]

test frame-3 {1% readout, wake-up and power-down} -body {
    dict get $frame share_1
} -match close -result [frame_mw 1]

test frame-4 {25% readout, wake-up and power-down} -body {
    dict get $frame share_25
} -match close -result [frame_mw 25]

test frame-5 {readout overrunning the frame fails} -body {
    lindex [run_binary $frame_power +params=$known +frame_us=100 +shares=99.9] 0
} -match glob -result {[1-9]*}

# Summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
puts "$passed passed, $failed failed"
cleanupTests
exit [expr {$failed > 0}]
