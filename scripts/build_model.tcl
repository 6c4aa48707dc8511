# Verilator build of a top around the real-number model (model/model_run.sv unless another is named)
set usage "usage: tclsh scripts/build_model.tcl OUTDIR ?TOP.sv?"
if {$argc < 1 || $argc > 2} {
    puts stderr $usage
    exit 2
}

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file normalize [lindex $argv 0]]
if {$argc == 2} {
    set top_source [file normalize [lindex $argv 1]]
} else {
    set top_source [file join $root model model_run.sv]
}
set top [file rootname [file tail $top_source]]
source [file join $root scripts files.tcl]
set verilator [expr {[info exists ::env(VERILATOR)] ? $::env(VERILATOR) : "verilator"}]

set sources [list [file join $root rtl wake_seq.sv] [file join $root model outpace_clock.sv] $top_source]
foreach source $sources {
    if {![file readable $source]} {
        puts stderr "build_model: $source is missing"
        exit 1
    }
}

# The sequencer carries no timescale of its own, so it takes the model's from --timescale. A
# t_start_ns of zero is a real #0, hence --sched-zero-delay. Lint is -Wall less the synthesis
# style warnings that behavioural tops and monitors set off, and tops leave outputs they do not
# read open. The runs take well under a second, so the C++ is compiled unoptimised and in one
# piece, with no precompiled header (the testbench's build went from 26 to 14 s). One build job,
# because other simulations share the machine.
set lint {-Wall -Wno-PINCONNECTEMPTY -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-SYNCASYNCNET}
set command [list $verilator --binary --timing -j 1 --timescale 1ns/1fs --sched-zero-delay \
                 --output-split 0 -CFLAGS -O0 {*}$lint \
                 --top-module $top -Mdir $outdir -o $top {*}$sources]

file mkdir $outdir
set log [file join $outdir $top.build.log]
set start [clock milliseconds]
if {[catch {exec {*}$command >$log 2>@1} message]} {
    puts stderr [tail_text $log 30]
    puts stderr "build_model: Verilator failed to build $top ($message)"
    exit 1
}
set binary [file join $outdir $top]
if {![file executable $binary]} {
    puts stderr "build_model: Verilator left no $binary"
    exit 1
}
# Verilator leaves the binary alone when its sources have not changed, so make would see it stale
file mtime $binary [clock seconds]
puts "built $binary in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
