#!/usr/bin/env tclsh
# Figures of the ngspice benches, from the tables and marks their decks write

namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable benches {divide wake power bias_start}
}

# Reading

source [file join [file dirname [file normalize [info script]]] .. scripts files.tcl]

# Columns of a wrdata table, as lists, for the names asked for. We check the field count of the
# whole body at once and let the sum over each column reject anything that is not a number,
# because a check line by line takes several seconds on 500,000 rows.
proc measure::read_table {path names} {
    set text [read_text $path]
    set end [string first \n $text]
    if {$end < 0} {
        error "$path has no rows"
    }
    set header [string range $text 0 $end-1]
    set body [string trimright [string range $text $end+1 end]]
    if {[catch {llength $header} width] || $width == 0 || [lindex $header 0] ne "time"} {
        error "$path does not start with a header line whose first column is time"
    }
    if {[llength [lsort -unique $header]] != $width} {
        error "$path repeats a column name"
    }
    if {$body eq ""} {
        error "$path has no rows"
    }
    set lines [split $body \n]

    if {[catch {llength $body} fields] || $fields != [llength $lines] * $width} {
        find_garbled_line $path $lines $width
    }

    set columns [dict create]
    foreach name [lsort -unique [concat time $names]] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        if {[catch {lsearch -all -inline -index $index -subindices -glob $lines *} values]} {
            find_garbled_line $path $lines $width
        }
        if {[catch {::tcl::mathop::+ {*}$values} sum] || ![finite $sum]} {
            find_garbled_line $path $lines $width
        }
        dict set columns $name $values
    }

    set previous -Inf
    set row 1
    foreach time [dict get $columns time] {
        incr row
        if {$time < $previous} {
            error "$path line $row: time runs backwards"
        }
        set previous $time
    }
    if {[llength [dict get $columns time]] < 2} {
        error "$path has fewer than two rows"
    }
    return $columns
}

proc measure::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc measure::find_garbled_line {path lines width} {
    variable number
    set row 1
    foreach line $lines {
        incr row
        if {[catch {llength $line} count] || $count != $width} {
            error "$path line $row is garbled: $width numbers expected"
        }
        foreach field $line {
            if {![regexp "^$number\$" $field]} {
                error "$path line $row is garbled: '$field' is not a number"
            }
        }
    }
    error "$path holds a value that is not a finite number"
}

# Marks as name = value lines, as ngspice print and echo write them
proc measure::read_marks {path names} {
    variable number
    set marks [dict create]
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            error "$path line $row is garbled: name = number expected"
        }
        if {[dict exists $marks $name]} {
            error "$path line $row repeats mark $name"
        }
        dict set marks $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $marks $name]} {
            error "$path has no mark $name"
        }
    }
    return $marks
}

# Crossings

# Rising and falling crossings of a level, interpolated between samples. A sample that sits
# exactly on the level takes the side of the sample before it.
proc measure::crossings {times values level} {
    set rises {}
    set falls {}
    set side 0
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$value > $level} {
            set now 1
        } elseif {$value < $level} {
            set now -1
        } else {
            set now 0
        }
        if {$now != 0} {
            if {$side != 0 && $now != $side} {
                if {$time == $last_time} {
                    set at $time
                } else {
                    set at [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                }
                if {$now > 0} {
                    lappend rises $at
                } else {
                    lappend falls $at
                }
            }
            set side $now
            set last_time $time
            set last_value $value
        }
    }
    return [list $rises $falls]
}

# Crossings of a CMOS column at vdd/2, or of the differential vco column at 0
proc measure::edges {columns marks name} {
    if {$name eq "vco"} {
        set level 0.0
    } else {
        set level [expr {[dict get $marks vdd] / 2.0}]
    }
    return [crossings [dict get $columns time] [dict get $columns $name] $level]
}

# Number of sorted times below t
proc measure::count_below {times t} {
    set index [lsearch -sorted -real -bisect $times $t]
    while {$index >= 0 && [lindex $times $index] >= $t} {
        incr index -1
    }
    return [expr {$index + 1}]
}

# First of the sorted times after t, or empty
proc measure::first_after {times t} {
    return [lindex $times [expr {[lsearch -sorted -real -bisect $times $t] + 1}]]
}

# Rising edges that bound the given number of periods, from the first edge after start. The
# window must close before limit.
proc measure::window {rises start periods limit what} {
    set first [expr {[lsearch -sorted -real -bisect $rises $start] + 1}]
    set edges [lrange $rises $first [expr {$first + $periods}]]
    if {[llength $edges] < $periods + 1} {
        error "$what: [expr {max([llength $edges] - 1, 0)}] of $periods periods of clk_out found after [format %.4g $start] s"
    }
    if {[lindex $edges end] >= $limit} {
        error "$what: the window of $periods periods ends at [format %.4g [lindex $edges end]] s, past its limit of [format %.4g $limit] s"
    }
    return $edges
}

# VCO cycles per clk_out period over a window. Both window edges are moved by the same amount, so
# that the first lands midway between two vco edges, and the vco edges between them are counted.
# While the biases settle, the divider chain's delay drifts by tens of picoseconds per period, and
# a vco edge close to a window edge would otherwise fall inside at one end and outside at the other
# with no cycle gained or lost. A drift of up to half a vco period over the window leaves the count
# alone, and a lost or gained cycle still moves it.
proc measure::ratio {vco_rises edges what} {
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set index [count_below $vco_rises $start]
    if {$index < 1 || $index >= [llength $vco_rises]} {
        error "$what: no vco edge on each side of [format %.4g $start] s"
    }
    set shift [expr {([lindex $vco_rises $index-1] + [lindex $vco_rises $index]) / 2.0 - $start}]
    set last [count_below $vco_rises [expr {$stop + $shift}]]
    if {$last < 1 || $last >= [llength $vco_rises]} {
        error "$what: no vco edge on each side of [format %.4g $stop] s"
    }
    set count [expr {$last - $index}]
    return [expr {double($count) / ([llength $edges] - 1)}]
}

# Least and greatest duty cycle in percent over the periods of a window
proc measure::duty_range {falls edges what} {
    set duties {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set fall [first_after $falls $start]
        if {$fall eq {} || $fall >= $stop} {
            error "$what: clk_out has no falling edge in the period from [format %.4g $start] s"
        }
        lappend duties [expr {100.0 * ($fall - $start) / ($stop - $start)}]
    }
    return [list [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties]]
}

# Value at t, interpolated between samples
proc measure::value_at {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $t > [lindex $times end]} {
        error "time [format %.4g $t] s lies outside the data"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time-weighted mean over [from, to] by the trapezoid rule
proc measure::mean {times values from to} {
    if {$to <= $from} {
        error "empty interval for a mean"
    }
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last [lsearch -sorted -real -bisect $times $to]
    set previous_time $from
    set previous_value [value_at $times $values $from]
    set area 0.0
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# The falling pd crossing of a release that starts at mark, and the next pd rise (or the data end)
proc measure::release {pd_edges mark data_end what} {
    lassign $pd_edges rises falls
    set fall [first_after $falls [expr {$mark - 1e-15}]]
    if {$fall eq {}} {
        error "$what: pd does not fall after [format %.4g $mark] s"
    }
    set rise [first_after $rises $fall]
    if {$rise eq {}} {
        set rise $data_end
    }
    return [list $fall $rise]
}

# First ready rise of a release, before pd rises again
proc measure::ready_rise {ready_rises fall limit what} {
    set rise [first_after $ready_rises $fall]
    if {$rise eq {} || $rise >= $limit} {
        error "$what: ready does not rise after pd falls at [format %.4g $fall] s"
    }
    return $rise
}

proc measure::load {dir bench names marks} {
    set columns [read_table [file join $dir $bench.data] $names]
    set marks [read_marks [file join $dir $bench.marks] [concat vdd $marks]]
    return [list $columns $marks]
}

# Benches

proc measure::divide {dir} {
    lassign [load $dir divide {vco clk_out ready} {t_step_080 t_step_096 t_settle}] columns marks
    set data_end [lindex [dict get $columns time] end]
    set vco [lindex [edges $columns $marks vco] 0]
    set clock [lindex [edges $columns $marks clk_out] 0]
    set ready [lindex [edges $columns $marks ready] 0]
    if {![llength $ready]} {
        error "divide: ready never rises"
    }
    set settle [dict get $marks t_settle]
    set step_080 [dict get $marks t_step_080]
    set step_096 [dict get $marks t_step_096]

    set figures {}
    foreach name {ratio_064 ratio_080 ratio_096} \
            start [list [lindex $ready 0] [expr {$step_080 + $settle}] [expr {$step_096 + $settle}]] \
            limit [list $step_080 $step_096 $data_end] {
        set edges [window $clock $start 32 $limit "divide $name"]
        lappend figures $name [ratio $vco $edges "divide $name"]
    }
    return $figures
}

proc measure::wake {dir} {
    set releases {settled short cut after_cut fast}
    lassign [load $dir wake {pd ready clk_out vco vctrl ictl} [lmap release $releases {string cat t_ $release}]] columns marks
    set data_end [lindex [dict get $columns time] end]
    set pd [edges $columns $marks pd]
    set ready_edges [edges $columns $marks ready]
    set ready [lindex $ready_edges 0]
    lassign [edges $columns $marks clk_out] clock_rises clock_falls

    set figures {}
    foreach release $releases {
        set what "wake $release"
        lassign [release $pd [dict get $marks t_$release] $data_end $what] fall limit
        if {$release eq "cut"} {
            if {$limit >= $data_end} {
                error "$what: pd does not rise again to cut the count"
            }
            set rise [first_after $ready $fall]
            if {$rise ne {} && $rise < $limit} {
                error "$what: ready rises at [format %.4g $rise] s although pd cuts the count"
            }
            continue
        }
        set rise [ready_rise $ready $fall $limit $what]
        if {$release eq "settled"} {
            set kick [kick $columns [dict get $marks t_$release] $rise $what]
        }
        set edges [window $clock_rises $rise 8 $limit $what]
        lassign [duty_range $clock_falls $edges $what] duty_min duty_max
        lappend figures t_ready_ns [expr {($rise - $fall) * 1e9}] \
            duty_min_pct $duty_min duty_max_pct $duty_max
        if {$release eq "fast"} {
            set vco [lindex [edges $columns $marks vco] 0]
            set ratio [ratio $vco [window $clock_rises $rise 32 $limit $what] $what]
        }
    }
    lappend figures ratio_096 $ratio
    set shortest [entry_pulse_min $pd $ready_edges [list $clock_rises $clock_falls] "wake entry"]
    lappend figures last_pulse_min_ns [expr {$shortest * 1e9}]
    lassign $kick lift charge
    lappend figures vctrl_kick_mv [expr {$lift * 1e3}] vctrl_kick_fc [expr {$charge * 1e15}]
    return $figures
}

# Lift of the Vctrl pin at a release and the charge behind it, from the mark before pd falls to
# the ready rise. We take the charge as what the pin returns through its source resistor (ictl).
# That holds all of it only once vctrl is back near its value at the mark, so a pin still lifted
# by more than 5% of the lift when ready rises fails.
proc measure::kick {columns mark end what} {
    set times [dict get $columns time]
    set vctrl [dict get $columns vctrl]
    set before [value_at $times $vctrl $mark]
    set after [value_at $times $vctrl $end]
    set first [expr {[lsearch -sorted -real -bisect $times $mark] + 1}]
    set last [lsearch -sorted -real -bisect $times $end]
    set peak [tcl::mathfunc::max $before $after {*}[lrange $vctrl $first $last]]
    set lift [expr {$peak - $before}]
    if {$lift <= 0} {
        error "$what: vctrl does not rise after the mark at [format %.4g $mark] s"
    }
    if {abs($after - $before) > 0.05 * $lift} {
        error "$what: vctrl is still [format %.3g [expr {($after - $before) * 1e3}]] mV off its value before the release when ready rises"
    }
    set charge [expr {[mean $times [dict get $columns ictl] $mark $end] * ($end - $mark)}]
    if {$charge <= 0} {
        error "$what: vctrl returns [format %.4g $charge] C through its source after the release, not a kick"
    }
    return [list $lift $charge]
}

# Shortest clk_out high pulse at the pd rises made while ready is high. At each such entry we take
# every pulse that ends at or after the pd rise and starts before pd falls again: the pulse in
# flight, cut short or not, and any runt while pd is high. Where clk_out is low at the entry and
# stays low, the last whole pulse before the entry stands in for it, as one the entry did not cut.
proc measure::entry_pulse_min {pd_edges ready_edges clock_edges what} {
    lassign $pd_edges pd_rises pd_falls
    lassign $ready_edges ready_rises ready_falls
    lassign $clock_edges clock_rises clock_falls
    set widths {}
    foreach entry $pd_rises {
        if {[count_below $ready_rises $entry] <= [count_below $ready_falls $entry]} {
            continue
        }
        set release [first_after $pd_falls $entry]
        set last [expr {[count_below $clock_rises $entry] - 1}]
        if {$last < 0} {
            error "$what: clk_out has no pulse before pd rises at [format %.4g $entry] s"
        }
        set cut {}
        foreach rise [lrange $clock_rises $last end] {
            if {$release ne {} && $rise >= $release} {
                break
            }
            set fall [first_after $clock_falls $rise]
            if {$fall eq {}} {
                error "$what: clk_out does not fall after its rise at [format %.4g $rise] s, with pd high from [format %.4g $entry] s"
            }
            if {$fall >= $entry} {
                lappend cut [expr {$fall - $rise}]
            }
        }
        if {[llength $cut]} {
            lappend widths {*}$cut
        } else {
            set rise [lindex $clock_rises $last]
            lappend widths [expr {[first_after $clock_falls $rise] - $rise}]
        }
    }
    if {![llength $widths]} {
        error "$what: pd never rises while ready is high"
    }
    return [tcl::mathfunc::min {*}$widths]
}

proc measure::power {dir} {
    lassign [load $dir power {idd clk_out ready} {}] columns marks
    set times [dict get $columns time]
    set ready [lindex [edges $columns $marks ready] 0]
    if {![llength $ready]} {
        error "power: ready never rises"
    }
    set clock [lindex [edges $columns $marks clk_out] 0]
    set edges [window $clock [lindex $ready 0] 8 [lindex $times end] power]
    set current [mean $times [dict get $columns idd] [lindex $edges 0] [lindex $edges end]]
    if {$current <= 0} {
        error "power: mean supply current is [format %.4g $current] A, not a drawn current"
    }
    return [list p_total_mw [expr {[dict get $marks vdd] * $current * 1e3}]]
}

proc measure::bias_start {dir} {
    set releases {settled short}
    set names [concat [lmap release $releases {string cat t_ $release}] \
                   [lmap release $releases {string cat t_end_ $release}]]
    lassign [load $dir bias_start {pd ibias} $names] columns marks
    set times [dict get $columns time]
    set current [dict get $columns ibias]
    set data_end [lindex $times end]
    set pd [edges $columns $marks pd]

    set figures {}
    foreach release $releases {
        set what "bias_start $release"
        set end [dict get $marks t_end_$release]
        if {$end > $data_end} {
            error "$what: the window ends at [format %.4g $end] s, past the data end"
        }
        lassign [release $pd [dict get $marks t_$release] $data_end $what] fall limit
        if {$end > $limit} {
            error "$what: the window ends at [format %.4g $end] s, after pd rises again at [format %.4g $limit] s"
        }
        if {$fall > $end - 20e-9} {
            error "$what: pd falls at [format %.4g $fall] s, too late for the window"
        }
        set final [mean $times $current [expr {$end - 20e-9}] $end]
        set settled [settle_time $times $current $fall $end $final $what]
        lappend figures t_settle_ns [expr {($settled - $fall) * 1e9}]
    }
    return $figures
}

# Time at which the signal last enters final +-10% before end
proc measure::settle_time {times values from end final what} {
    set high [expr {$final + 0.1 * abs($final)}]
    set low [expr {$final - 0.1 * abs($final)}]
    set first [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set last [lsearch -sorted -real -bisect $times $end]
    set settled $from
    set outside {}
    set previous_time $from
    set previous_value [value_at $times $values $from]
    if {$previous_value > $high || $previous_value < $low} {
        set outside $previous_value
    }
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        if {$value > $high || $value < $low} {
            set outside $value
        } elseif {$outside ne {}} {
            set level [expr {$outside > $high ? $high : $low}]
            set settled [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            set outside {}
        }
        set previous_time $time
        set previous_value $value
    }
    if {$outside ne {}} {
        error "$what: ibias is still outside 10% of its final value at the window end"
    }
    if {$settled == $from} {
        error "$what: ibias never leaves 10% of its final value, so no start was seen"
    }
    return $settled
}

# Command

proc measure::run {bench dir} {
    variable benches
    if {$bench ni $benches} {
        error "unknown bench $bench, expected one of: [join $benches {, }]"
    }
    return [$bench $dir]
}

proc measure::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: measure.tcl BENCH ?DIR?"
        return 1
    }
    lassign $arguments bench dir
    if {$dir eq {}} {
        set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    }
    if {[catch {run $bench $dir} figures]} {
        puts stderr "measure $bench: $figures"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.10g $value]"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [measure::main $::argv]
}
