# model: block runs at this corner, the model's parameter file, and the model against the macro
#
# The decks benches/model_grid.sp, model_lock.sp, model_chain.sp and model_macro.sp run in
# $SIGNOFF_DIR on the cells signoff gives (the extracted core where it is drawn). Each deck reads the
# few values this script decides from an include file written beside it.

set root [pwd]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set corner $::env(SIGNOFF_CORNER)
if {![string is double -strict $vdd]} {
    fail "SIGNOFF_VDD is not a number: $vdd"
}
set model_run [file join $root build model model_run]
if {![file executable $model_run]} {
    fail "$model_run is not built (make model)"
}

source [file join $root scripts files.tcl]

# ngspice on one deck of benches/, with the corner's header and cells. Each deck may take a point
# of the Vctrl map (benches/map_point.inc), so that file is copied beside it.
proc spice {name includes {circuits {}}} {
    global dir root
    set lines [list "* $name at $::env(SIGNOFF_CORNER), run by benches/model.tcl" \
                   ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach circuit $circuits {
        lappend lines ".include [file join $root circuit $circuit]"
    }
    set body [split [read_text [file join $root benches $name.sp]] \n]
    set deck [join [concat $lines [lrange $body 1 end]] \n]
    write_text [file join $dir $name.sp] $deck
    write_text [file join $dir map_point.inc] [read_text [file join $root benches map_point.inc]]
    dict for {file text} $includes {
        write_text [file join $dir $file] $text
    }
    set log [file join $dir $name.log]
    set status [catch {exec -ignorestderr ngspice -b $name.sp >& $log} message]
    set output [read_text $log]
    if {$status} {
        fail "ngspice failed on $name ($message), see $log"
    }
    # Failed measures at dead points are expected, and their rows say so with a 0.
    foreach pattern {{^Error(?!: measure)} {Timestep too small} {simulation\(s\) aborted}} {
        if {[regexp -line -nocase $pattern $output line]} {
            fail "ngspice reported '$line' on $name, see $log"
        }
    }
    return $output
}

# rows of a deck's echo lines, each all numbers
proc rows {output tag width} {
    set rows {}
    foreach {line rest} [regexp -all -line -inline "^$tag\\s+(.*)$" $output] {
        set values [regexp -all -inline {\S+} $rest]
        if {[llength $values] != $width} {
            fail "garbled line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                fail "garbled line '$line'"
            }
        }
        lappend rows $values
    }
    return $rows
}

proc vector {name values} {
    return "compose $name values [join $values { }]\n"
}

# linear interpolation of ys at x, over points where ys is live (above 0)
proc interpolate {xs ys x} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        if {$y0 > 0 && $y1 > 0 && $x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return 0
}

# Vctrl at which the live curve crosses a frequency, 0 where none does
proc crossing {xs ys goal} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        if {$y0 > 0 && $y1 > 0 && ($y0 - $goal) * ($y1 - $goal) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs $i]
            set x1 [lindex $xs $i+1]
            return [expr {$x0 + ($goal - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return 0
}

proc fmt {value} {
    return [format %.6g $value]
}

set spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
write_text [file join $dir .spiceinit] $spiceinit
cd $dir

# Coarse grid over the window, 0.05 V apart. At 0.1 V the grid once found 0.648 GHz at the last live
# point below the dead edge and nothing under 0.64 GHz (ff_cold).
set coarse {}
set count [expr {int(floor(($vdd - 0.4) / 0.05 + 1e-6)) + 1}]
for {set k 0} {$k < $count} {incr k} {
    lappend coarse [fmt [expr {0.2 + 0.05 * $k}]]
}
set output [spice model_grid [dict create grid.inc "[vector grid_v $coarse]let vddv = $vdd\n"]]
if {![regexp -line {^grid_done} $output]} {
    fail "model_grid stopped early"
}
set vco_rows [rows $output vco_point 3]
set free_rows [rows $output free_point 2]

# Fine grid, 20 mV apart, from the 0.96 GHz Vctrl to the 0.64 GHz Vctrl, where the curve bends most
# for the interpolation at mid-range.
set xs {}
set ys {}
foreach row $vco_rows {
    lappend xs [lindex $row 0]
    lappend ys [lindex $row 1]
}
set v_096 [crossing $xs $ys 0.96e9]
set v_064 [crossing $xs $ys 0.64e9]
if {$v_096 == 0 || $v_064 == 0} {
    fail "the coarse grid has no live span through 0.64 and 0.96 GHz: [join $vco_rows {; }]"
}
set fine {}
set start [expr {floor($v_096 / 0.02) * 0.02}]
for {set v $start} {$v < $v_064 + 0.02} {set v [expr {$v + 0.02}]} {
    set v [fmt $v]
    if {[lsearch -real $coarse $v] < 0} {
        lappend fine $v
    }
}
set output [spice model_grid [dict create grid.inc "[vector grid_v $fine]let vddv = $vdd\n"]]
if {![regexp -line {^grid_done} $output]} {
    fail "model_grid stopped early on the fine grid"
}
foreach row [rows $output vco_point 3] {
    lappend vco_rows $row
}
foreach row [rows $output free_point 2] {
    lappend free_rows $row
}

# Merged table, ascending Vctrl, dead points kept as 0
set table [dict create]
foreach row $vco_rows {
    lassign $row v f i
    dict set table [fmt $v] [list $f $i 0]
}
foreach row $free_rows {
    lassign $row v f
    set v [fmt $v]
    if {![dict exists $table $v]} {
        fail "free-running point at $v V has no VCO point"
    }
    dict set table $v [lreplace [dict get $table $v] 2 2 $f]
}
set grid_v [lsort -real [dict keys $table]]
set grid_f {}
set grid_i {}
set grid_free {}
foreach v $grid_v {
    lassign [dict get $table $v] f i free
    lappend grid_f $f
    lappend grid_i $i
    lappend grid_free $free
}
set v_096 [crossing $grid_v $grid_f 0.96e9]
set v_064 [crossing $grid_v $grid_f 0.64e9]
if {$v_096 == 0 || $v_064 == 0} {
    fail "the merged grid has no live span through 0.64 and 0.96 GHz"
}
set mid [expr {($v_096 + $v_064) / 2}]
set f_mid [interpolate $grid_v $grid_f $mid]
set i_core_mid [interpolate $grid_v $grid_i $mid]
set free_mid [interpolate $grid_v $grid_free $mid]
if {$f_mid <= 0 || $free_mid <= 0} {
    fail "no live VCO or free-running ILFD at mid-range Vctrl [fmt $mid] V"
}
set live_v {}
foreach v $grid_v f $grid_f {
    if {$f > 0} {
        lappend live_v $v
    }
}
set span_low [lindex $live_v 0]
set span_high [lindex $live_v end]

# Lock edges at mid-range, three bisection steps a side
set lock_inc "let vddv = $vdd\nlet centre = $mid\nlet span_low = $span_low\nlet span_high = $span_high\nlet steps = 3\n"
set output [spice model_lock [dict create lock.inc $lock_inc]]
if {![regexp -line {^lock_done} $output]} {
    fail "model_lock stopped early"
}
set free_centre [lindex [lindex [rows $output free_centre 1] 0] 0]
if {$free_centre eq "" || $free_centre <= 0} {
    fail "the free-running ILFD does not run at the centre"
}
set edges [rows $output lock_edge 3]
if {[llength $edges] != 2} {
    fail "model_lock gave [llength $edges] lock edges"
}
set lock_pct {}
foreach edge $edges {
    lassign $edge side v f
    if {$f <= 0} {
        fail "no locked point between the centre and the end of the live span on side $side"
    }
    lappend lock_pct [expr {100 * ($f / (2 * $free_centre) - 1)}]
}
lassign [lsort -real $lock_pct] lock_low lock_high

# Chain without the sequencer at mid-range: power-down current, first CLK_INT edge, running current
set t_end [expr {5e-9 + 400e-9 + 12 * 16 / $f_mid}]
set chain_inc "let vddv = $vdd\nlet vc_mid = $mid\nlet f_mid = $f_mid\nlet t_end = $t_end\n"
set output [spice model_chain [dict create chain.inc $chain_inc] {outpace_clock.sp}]
set pd_row [lindex [rows $output chain_pd 1] 0]
set run_row [lindex [rows $output chain_run 3] 0]
if {$pd_row eq "" || $run_row eq ""} {
    fail "model_chain printed no currents"
}
set i_pd [lindex $pd_row 0]
lassign $run_row t_start i_run_mid f_int_mhz

# Running current at each grid point: the CML stages draw their tails whatever the clock, so only
# the ring core's current and the output load's C V f move with Vctrl. At a dead point the ring
# core still draws its measured current and the load draws nothing.
set c_load_pf 2
set grid_run {}
foreach v $grid_v f $grid_f i $grid_i {
    set run [expr {$i_run_mid + ($i - $i_core_mid) + $c_load_pf * 1e-12 * $vdd * ($f - $f_mid) / 16 * 1e3}]
    lappend grid_run [fmt $run]
}

# Parameter file
set params [file join $dir model.params]
set lines [list "# outpace_clock model parameters, corner $corner, written by benches/model.tcl from block simulations" \
               "corner $corner" \
               "vdd_v $vdd" \
               "c_load_pf $c_load_pf"]
set ghz {}
foreach f $grid_f {
    lappend ghz [fmt [expr {$f / 1e9}]]
}
set free_ghz {}
foreach f $grid_free {
    lappend free_ghz [fmt [expr {$f / 1e9}]]
}
lappend lines "grid_vctrl_v $grid_v" "grid_f_vco_ghz $ghz" "grid_f_free_ghz $free_ghz" "grid_i_run_ma $grid_run" \
    "lock_low_pct [fmt $lock_low]" "lock_high_pct [fmt $lock_high]" "t_start_ns [fmt $t_start]" "i_pd_ua [fmt $i_pd]"
write_text $params "[join $lines \n]\n"

# The model at mid-range Vctrl
if {[catch {exec $model_run +params=$params +vctrl=[fmt $mid] 2>@1} model_output]} {
    fail "the model run failed: $model_output"
}
set figures [dict create]
foreach name {f_out_mhz f_vco_ghz track_pct lock_range_pct t_ready_ns p_run_mw i_pd_ua} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $model_output -> value] || ![string is double -strict $value]} {
        fail "the model printed no $name: $model_output"
    }
    dict set figures $name $value
}

# The macro on transistors at the same Vctrl, run 12 output periods past the model's CLK_READY with margin
set f_model [dict get $figures f_out_mhz]
set t_end [expr {5e-9 + 1.2 * [dict get $figures t_ready_ns] * 1e-9 + 12 / ($f_model * 1e6)}]
set output [spice model_macro [dict create macro.inc "let vddv = $vdd\nlet vc_mid = $mid\nlet t_end = $t_end\n"] {outpace_clock.sp}]
set macro_row [lindex [rows $output macro_run 3] 0]
if {$macro_row eq ""} {
    fail "model_macro printed no result"
}
lassign $macro_row f_out t_ready_macro p_run_macro
if {$f_out <= 0} {
    fail "the macro gave no output clock at [fmt $mid] V"
}

# Figures
puts "vctrl_mid = [fmt $mid]"
puts "f_out_model_mhz = [fmt $f_model]"
puts "f_out_macro_mhz = [fmt $f_out]"
puts "freq_err_pct = [fmt [expr {100 * abs($f_model / $f_out - 1)}]]"
foreach name {f_vco_ghz track_pct lock_range_pct t_ready_ns p_run_mw i_pd_ua} {
    puts "$name = [fmt [dict get $figures $name]]"
}
puts "lock_low_pct = [fmt $lock_low]"
puts "lock_high_pct = [fmt $lock_high]"
puts "t_start_ns = [fmt $t_start]"
puts "t_ready_macro_ns = [fmt $t_ready_macro]"
puts "p_run_macro_mw = [fmt $p_run_macro]"
