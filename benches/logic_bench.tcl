# Bench logic_bench: the sequencer's testbench around the model, built from source and run
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set outdir [file normalize $::env(SIGNOFF_DIR)]
    set build [file join $outdir verilator]
} else {
    set outdir [file join $root build logic_bench]
    set build $outdir
}
set params [file join $root tests cases model_known.params]
set binary [file join $build logic_bench]
set log [file join $outdir logic_bench.log]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

source [file join $root scripts files.tcl]

# Built afresh at every run, so that the sequencer in this tree is the one simulated
file delete -force $build
if {[catch {exec [info nameofexecutable] [file join $root scripts build_model.tcl] $build \
                [file join $root benches logic_bench.sv] >@stderr 2>@stderr}]} {
    fail "Verilator failed to build the testbench"
}

if {[catch {exec $binary +params=$params >$log 2>@1} message]} {
    puts stderr [tail_text $log 20]
    fail "the testbench did not run to its end ($message)"
}

set text [read_text $log]
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts stderr $line
    }
}
foreach name {failures checks} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        puts stderr [tail_text $log 20]
        fail "the testbench printed no $name"
    }
    puts "$name = $value"
}
