#!/usr/bin/env tclsh
# Reset test of the wake-up sequencer in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
    set run [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run [file join $root build logic_reset]
}
file mkdir $run

set sources [list [file join $root benches logic_reset_tb.sv] [file join $root rtl wake_seq.sv]]
set image [file join $run logic_reset.vvp]
set log [file join $run logic_reset.log]

# Runs a tool, keeps its output in the log, and stops on a non-zero exit
proc run_tool {log args} {
    set status 0
    try {
        set output [exec {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {output options} {
        set status killed
    } trap POSIX {output} {
        set status "not run"
    }
    set channel [open $log a]
    puts $channel "\$ [join $args]\n$output"
    close $channel
    if {$status ne 0} {
        puts stderr $output
        puts stderr "logic_reset: [lindex $args 0] failed ($status)"
        exit 1
    }
    return $output
}

file delete $image $log
run_tool $log iverilog -g2012 -o $image {*}$sources

cd $run
set output [run_tool $log vvp -n $image]

# Figures, each printed exactly once
foreach name {unknown_outputs cycles} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        puts stderr "logic_reset: the testbench printed $name [expr {[llength $values] / 2}] times, not once"
        exit 1
    }
    puts "$name = [lindex $values 1]"
}
