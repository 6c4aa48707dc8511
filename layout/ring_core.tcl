# ring_core layout from the sky130A device generators (run by `make layout`)

# MIM units, side in um. The drawing follows a change here without other edits.
array set unit {
    injection   1.54
    load        1.0
    coupling    3.5
}

# Device sizes in um as the schematic gives them, w being the total of nf fingers. A key names
# the instance in ring_core.sp or its subcircuits, and one entry covers a matched set.
array set size [list \
    XP0                     {w 0.84 l 0.15} \
    XM0                     {w 0.42 l 0.15} \
    pass.n                  {w 1 l 0.15} \
    pass.p                  {w 1 l 0.15} \
    clamp                   {w 0.42 l 0.15} \
    ring_stage.XM1          {w 2.52 l 0.15 nf 2} \
    ring_stage.XP1A         {w 1.68 l 0.15} \
    ring_stage.XP1B         {w 1 l 0.15} \
    ring_stage.XM3          {w 1.65 l 0.5 nf 3} \
    replica.XP1A            {w 3.36 l 0.15 nf 2} \
    replica.XP1B            {w 2 l 0.15 nf 2} \
    replica.XM1             {w 2.2 l 0.5 nf 4} \
    replica.XM2             {w 0.42 l 0.15} \
    ring_preset             {w 0.42 l 0.5} \
    ilfd.XCI                [list w $unit(injection) l $unit(injection)] \
    ilfd.XC                 [list w $unit(load) l $unit(load)] \
    ilfd.XR                 {w 0.35 l 42 fingers 5} \
    ilfd.XMD                {w 1.65 l 0.5 nf 3} \
    cml_input_dummy.XCP     [list w $unit(coupling) l $unit(coupling)] \
    cml_input_dummy.XRP     {w 0.35 l 300 fingers 17} \
    cml_input_dummy.XMP1    {w 3.36 l 0.15 nf 2} \
]

# VCO node, and the ILFD input that its injection unit feeds: tails 0, 1 and 2 take P0, P2 and
# N1, and the other three phases feed dummy tails.
set injection {P0 TG0 N0 TD0 P1 TD1 N1 TG2 P2 TG1 N2 TD2}

# Magic extracts a snake 4.16 um short over its two ends and 0.13 um long at every bend, so the
# fingers are drawn to make up the schematic's length.
set snake_ends 4.16
set snake_bend 0.13

set out build/layout
if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)}
file mkdir $out
foreach old [glob -nocomplain $out/*.mag $out/*.gds] {file delete $old}
cd $out
units internal
snap internal
drc off

# ---------------------------------------------------------------------------------------------
# Geometry in Magic's internal units (5 nm)

proc u {um} {return [expr {int(round($um * 200.0))}]}

proc paint_rect {layer x0 y0 x1 y1 {half 0}} {
    box [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    paint $layer
}

proc pad {layer x y half} {paint_rect $layer $x $y $x $y $half}
proc hwire {layer x0 x1 y {half 30}} {paint_rect $layer $x0 $y $x1 $y $half}
proc vwire {layer x y0 y1 {half 30}} {paint_rect $layer $x $y0 $x $y1 $half}

# Via from one metal level to the next. A stack on its own gets third-metal pads of 0.5 um for
# the minimum area.
proc via {level x y} {
    foreach {layer half} [lindex {{} {metal1 36 metal2 36 via1 26} {metal2 38 metal3 50 via2 28}
                                  {metal3 50 metal4 38 via3 32}} $level] {pad $layer $x $y $half}
}

proc stack {x y to {from 1}} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

proc bbox {rects} {
    foreach i {0 1 2 3} {set edge($i) [lmap r $rects {lindex $r $i}]}
    return [list [lindex [span $edge(0)] 0] [lindex [span $edge(1)] 0] [lindex [span $edge(2)] 1] [lindex [span $edge(3)] 1]]
}

proc grow {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc mid_x {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2}]}
proc mid_y {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2}]}
proc span {values} {return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]}

# Rectangles of each layer in a saved cell
proc mag_layers {file} {
    set layers [dict create]
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {dict lappend layers $layer [list $a $b $c $d]}
    }
    close $channel
    return $layers
}

proc layer_rects {layers args} {
    return [concat {*}[lmap name $args {expr {[dict exists $layers $name] ? [dict get $layers $name] : {}}}]]
}

# ---------------------------------------------------------------------------------------------
# Device cells from the generators, with their terminals read back from the saved cell

proc device_cell {kind dims} {
    global cell_info snake_ends snake_bend top_cell
    set nf [expr {[dict exists $dims nf] ? [dict get $dims nf] : 1}]
    set fingers [expr {[dict exists $dims fingers] ? [dict get $dims fingers] : 1}]
    set w [expr {[dict get $dims w] / double($nf)}]
    set l [dict get $dims l]
    set name [string map {. p} [format %s_w%g_l%g_nf%d_f%d $kind $w $l $nf $fingers]]
    if {[info exists cell_info($name)]} {return $name}

    load $name -silent
    box 0 0 0 0
    switch $kind {
        nfet - pfet {
            set generator sky130::sky130_fd_pr__${kind}_01v8
            set params [dict create w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100]
        }
        res {
            set generator sky130::sky130_fd_pr__res_high_po_0p35
            set finger [expr {($l + $snake_ends - ($fingers - 1) * $snake_bend) / $fingers}]
            set params [dict create w $w l [format %.3f $finger] nx $fingers snake 1 guard 1 viagb 100]
        }
        cap {
            set generator sky130::sky130_fd_pr__cap_mim_m3_1
            set params [dict create w $w l $l]
        }
    }
    ${generator}_draw [dict merge [${generator}_defaults] $params]
    save $name
    set layers [mag_layers $name.mag]

    # Snake ends come without metal, so every resistor end gets its contact and first metal here.
    foreach end [layer_rects $layers xpolycontact] {
        paint_rect viali {*}[grow $end -16 -16]
        paint_rect metal1 {*}[grow $end -10 -4]
    }

    # Fingers share one gate. Long ones have all their heads on top, which poly and first metal
    # join. Short ones alternate their heads top and bottom, since heads side by side would sit
    # closer than the poly spacing, so a poly bar over the channel ends joins them and the top
    # heads' first metal is stretched over every finger. The bottom heads lose their contacts,
    # which would otherwise meet a source strip's tie to the guard ring.
    if {$nf > 1} {
        lassign [bbox [layer_rects $layers nmos pmos]] g0 d0 g1 d1
        set top {}
        foreach r [layer_rects $layers polycont] {if {[lindex $r 1] > $d1} {lappend top $r}}
        if {[llength $top] == $nf} {
            paint_rect poly {*}[grow [bbox $top] 16 16]
            paint_rect metal1 {*}[grow [bbox $top] 12 6]
        } else {
            paint_rect poly $g0 [expr {$d1 + 18}] $g1 [expr {$d1 + 48}]
            lassign [grow [bbox $top] 12 6] m0 m1 m2 m3
            paint_rect metal1 [expr {min($m0, $g0 - 14)}] $m1 [expr {max($m2, $g1 + 14)}] $m3
            foreach r [layer_rects $layers polycont] {
                if {[lindex $r 3] > $d0} {continue}
                box {*}[grow $r 20 10]
                foreach layer {metal1 viali locali polycont} {erase $layer}
                paint_rect poly {*}[grow $r 16 16]
            }
        }
    }
    save $name
    set cell_info($name) [terminals $kind [mag_layers $name.mag]]
    if {[info exists top_cell]} {load $top_cell -silent}
    return $name
}

# Terminals in the cell's own coordinates: the outline, the guard ring's bottom metal, the
# source and drain strips from left to right, the gate pad, a resistor's ends and a MIM's plates.
proc terminals {kind layers} {
    set outline {}
    dict for {name rects} $layers {if {$name ne "checkpaint"} {lappend outline {*}$rects}}
    set info [dict create kind $kind box [bbox $outline]]
    if {$kind eq "cap"} {
        return [dict merge $info [dict create capm [bbox [layer_rects $layers mimcap mimcapcontact]] \
            top [bbox [layer_rects $layers mimcapcontact]] strip [bbox [layer_rects $layers via3]]]]
    }
    set guard [bbox [layer_rects $layers psubdiff psubdiffcont nsubdiff nsubdiffcont]]
    set bottom {}
    foreach r [layer_rects $layers viali] {if {[lindex $r 3] <= [lindex $guard 1] + 80} {lappend bottom $r}}
    dict set info guard_m1 [grow [bbox $bottom] 12 6]
    if {$kind eq "pfet"} {dict set info well [bbox [layer_rects $layers nwell]]}
    if {$kind eq "res"} {
        return [dict merge $info [dict create ends [lmap r [layer_rects $layers xpolycontact] {grow $r -10 -4}]]]
    }
    dict set info strips [lmap r [lsort -integer -index 0 [layer_rects $layers ndiffc pdiffc]] {grow $r 6 12}]
    lassign [bbox [layer_rects $layers nmos pmos]] g0 d0 g1 d1
    set top {}
    foreach r [layer_rects $layers polycont] {if {[lindex $r 1] > $d1} {lappend top $r}}
    lassign [grow [bbox $top] 12 6] m0 m1 m2 m3
    if {[llength [dict get $info strips]] > 2} {set m0 [expr {min($m0, $g0 - 14)}]; set m2 [expr {max($m2, $g1 + 14)}]}
    dict set info gate [list $m0 $m1 $m2 $m3]
    return $info
}

# ---------------------------------------------------------------------------------------------
# Placed devices: a cell centred on x with the bottom of its outline at y, mirrored left to right
# on request. Terminal boxes come back in the parent's coordinates.

proc place {cell x bottom {mirror 0}} {
    set y [expr {$bottom - [lindex [dict get $::cell_info($cell) box] 1]}]
    box $x $y $x $y
    if {$mirror} {getcell $cell h child 0 0 parent $x $y} else {getcell $cell child 0 0 parent $x $y}
    return [dict create cell $cell x $x y $y mirror $mirror]
}

proc shifted {dev r} {
    lassign $r x0 y0 x1 y1
    set x [dict get $dev x]; set y [dict get $dev y]
    if {[dict get $dev mirror]} {return [list [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]]}
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc info_of {dev} {return $::cell_info([dict get $dev cell])}
proc at {dev key} {return [shifted $dev [dict get [info_of $dev] $key]]}
proc strip {dev index} {return [shifted $dev [lindex [dict get [info_of $dev] strips] $index]]}
proc ends_of {dev} {return [lsort -integer -index 1 [lmap r [dict get [info_of $dev] ends] {shifted $dev $r}]]}
proc width_of {cell} {lassign [dict get $::cell_info($cell) box] x0 y0 x1 y1; return [expr {$x1 - $x0}]}
proc height_of {cell} {lassign [dict get $::cell_info($cell) box] x0 y0 x1 y1; return [expr {$y1 - $y0}]}

# A ring is drawn for its own side of the centre line: side is -1 for the VCO (left) and 1 for
# the ILFD (right). Positions across a ring are distances d outwards from the centre line, and
# the VCO's cells are mirrored, so both rings are the same drawing turned over.

proc xd {d} {return [expr {$::side * $d}]}
proc put {cell d bottom} {return [place $cell [xd $d] $bottom [expr {$::side < 0}]]}

# Source strip down to the guard ring, which carries the same supply
proc tie_down {dev strip} {
    lassign $strip x0 y0 x1 y1
    paint_rect metal1 $x0 [lindex [at $dev guard_m1] 3] $x1 [expr {$y0 + 10}]
}

# Gate of a dummy onto its source strip
proc tie_gate {dev strip} {
    lassign $strip x0 y0 x1 y1
    lassign [at $dev gate] g0 g1 g2 g3
    set gx [expr {($g0 + $g2) / 2}]
    paint_rect metal1 $x0 [expr {$y1 - 10}] $x1 $g3
    paint_rect metal1 [expr {min($x0, $gx)}] $g1 [expr {max($x1, $gx)}] $g3
}

# Gate pad up to height y on first metal, ending in a via to the second
proc gate_riser {dev y} {
    set gate [at $dev gate]
    vwire metal1 [mid_x $gate] [mid_y $gate] $y 23
    via 1 [mid_x $gate] $y
    return [mid_x $gate]
}

# Guard rings down to the rails: nfets and resistors onto first metal, pfets through a via onto
# the supply rail in second metal. The pfet guard's metal is filled up to the via pad, which
# would otherwise leave a notch beside a source tie.
proc rails {devices vss_y {vdd_y 0}} {
    foreach dev $devices {
        set x [dict get $dev x]
        lassign [at $dev guard_m1] g0 g1 g2 g3
        if {[dict get [info_of $dev] kind] eq "pfet"} {
            set gy [expr {($g1 + $g3) / 2}]
            via 1 $x $gy
            paint_rect metal1 $g0 $g1 $g2 [expr {$gy + 36}]
            vwire metal2 $x $gy $vdd_y
        } else {
            paint_rect metal1 [expr {$x - 50}] [expr {$vss_y - 40}] [expr {$x + 50}] $g3
        }
    }
}

proc merge_wells {args} {paint_rect nwell {*}[bbox [lmap dev $args {at $dev well}]]}

# ---------------------------------------------------------------------------------------------
# One ring stage. The upper row holds the input devices either side of the tail with a preset
# nfet at each end; the lower row holds the two load stacks back to back with a preset pfet at
# each end. Cluster B is the inner half, cluster A the outer. Each node runs down the column
# between the preset and the input device of its cluster, which lines up with the gap between
# the preset pfet and the node-side load below. Stage k's drains on a cluster feed stage k+1's
# input device on the same cluster, so the input devices change places from stage to stage.

set gap [u 0.6]
set y_row [u 0.9]

proc stage {ring k centre top} {
    global size gap y_row
    lassign [lindex {{P0 N0} {P1 N1} {P2 N2}} $k] outp outn
    foreach {name kind key} {input nfet ring_stage.XM1 tail nfet ring_stage.XM3 supply_load pfet ring_stage.XP1A
                             node_load pfet ring_stage.XP1B preset_n nfet ring_preset preset_p pfet ring_preset} {
        set cell($name) [device_cell $kind $size($key)]
        set w($name) [width_of $cell($name)]
    }

    # upper row, top-aligned
    set y_n [expr {$top - $y_row}]
    set d_input [expr {$w(tail) / 2 + $gap + $w(input) / 2}]
    set column [expr {$d_input + $w(input) / 2 + $gap / 2}]
    set mt [put $cell(tail) $centre [expr {$y_n - [height_of $cell(tail)]}]]
    foreach c {B A} sign {-1 1} {
        set m($c) [put $cell(input) [expr {$centre + $sign * $d_input}] [expr {$y_n - [height_of $cell(input)]}]]
        set rn($c) [put $cell(preset_n) [expr {$centre + $sign * ($column + $gap / 2 + $w(preset_n) / 2)}] \
            [expr {$y_n - [height_of $cell(preset_n)]}]]
    }

    # lower row, bottom-aligned, its middle gap sized so that the preset gaps meet the columns
    set y_vss [expr {$y_n - [height_of $cell(input)] - [u 0.3]}]
    set y_vgl [expr {$y_vss - [u 0.55]}]
    set y_pdb [expr {$y_vgl - [u 0.45]}]
    set y_p [expr {$y_pdb - [u 0.4] - [height_of $cell(supply_load)]}]
    set half [expr {$column - $gap / 2 - $w(node_load) - $gap - $w(supply_load)}]
    foreach c {B A} sign {-1 1} {
        set ps($c) [put $cell(supply_load) [expr {$centre + $sign * ($half + $w(supply_load) / 2)}] $y_p]
        set pn($c) [put $cell(node_load) [expr {$centre + $sign * ($half + $w(supply_load) + $gap + $w(node_load) / 2)}] $y_p]
        set rp($c) [put $cell(preset_p) [expr {$centre + $sign * ($column + $gap / 2 + $w(preset_p) / 2)}] $y_p]
    }
    merge_wells $rp(B) $pn(B) $ps(B) $ps(A) $pn(A) $rp(A)

    # tail node, and the tail's sources
    set y_tail [mid_y [strip $mt 0]]
    set xs {}
    foreach dev [list $m(B) $mt $m(A)] {
        foreach i {0 2} {
            lappend xs [mid_x [strip $dev $i]]
            via 1 [lindex $xs end] $y_tail
        }
    }
    hwire metal2 {*}[span $xs] $y_tail
    foreach i {1 3} {tie_down $mt [strip $mt $i]}

    # Nodes: the preset nfet's drain and the input drain in second metal, the preset pfet's drain
    # and the node-side load's drain joined in first metal, each brought to its column. Strips
    # are numbered outwards, so cluster B's strip roles are the reverse of cluster A's.
    set y_drain [expr {[mid_y [strip $m(B) 1]] - [u 0.5]}]
    set result [dict create]
    foreach c {B A} sign {-1 1} first {0 1} last {1 0} {
        set x [xd [expr {$centre + $sign * $column}]]
        set own [expr {($c eq "A") == ($k % 2 == 0)}]
        set node [expr {$own ? $outn : $outp}]
        set drain [strip $rn($c) $last]
        via 1 [mid_x $drain] [mid_y $drain]
        hwire metal2 [mid_x $drain] $x [mid_y $drain]
        vwire metal2 $x [mid_y $drain] $y_drain
        via 1 [mid_x [strip $m($c) 1]] $y_drain
        hwire metal2 $x [mid_x [strip $m($c) 1]] $y_drain
        via 2 $x $y_drain
        set a [strip $rp($c) $last]
        set y_jumper [mid_y $a]
        hwire metal1 [mid_x $a] [mid_x [strip $pn($c) $first]] $y_jumper 23
        stack $x $y_jumper 3

        # load stack's inner node and supply
        set a [strip $pn($c) $last]
        hwire metal1 [mid_x $a] [mid_x [strip $ps($c) $first]] [mid_y $a] 23
        tie_down $ps($c) [strip $ps($c) $last]

        # presets: N0 has the pfet on PD_B, P0 and N2 the nfet on PD, the rest are dummies
        set gates [dict create]
        foreach dev [list $rn($c) $rp($c)] net {PD PD_B} y [list [expr {$top - $y_row / 2}] $y_pdb] \
                real [list [expr {$node in {P0 N2}}] [expr {$node eq "N0"}]] {
            tie_down $dev [strip $dev $first]
            if {$real} {dict set gates $net [list [gate_riser $dev $y] $y]} else {tie_gate $dev [strip $dev $first]}
        }

        # input gate: its pad in first metal out to the column
        set gate [at $m($c) gate]
        set y_head [expr {[lindex $gate 3] - [u 0.1]}]
        hwire metal1 $x [mid_x $gate] $y_head 17
        if {$ring eq "ilfd"} {set node [dict get {P0 IL_P N0 IL_N P1 IL_P1 N1 IL_N1 P2 IL_P2 N2 IL_N2} $node]}
        dict set result $c [dict create net $node x $x y_drain $y_drain y_jumper $y_jumper \
            y_head $y_head gates $gates]
    }

    # load gates on VGL
    hwire metal2 {*}[span [lmap dev [list $pn(B) $ps(B) $ps(A) $pn(A)] {gate_riser $dev $y_vgl}]] $y_vgl

    set y_vdd [expr {$y_p - [u 0.35]}]
    rails [list $mt $m(B) $m(A) $rn(B) $rn(A) $ps(B) $ps(A) $pn(B) $pn(A) $rp(B) $rp(A)] $y_vss $y_vdd
    return [dict merge $result [dict create tail [at $mt gate] y_vss $y_vss y_vdd $y_vdd y_vgl $y_vgl \
        bottom [expr {$y_vdd - [u 0.45]}]]]
}

# ---------------------------------------------------------------------------------------------
# Rows on straps: every terminal rises to a horizontal strap of its net above the row, on third
# metal. A gate rises on first metal. The strips of a net join in second metal and leave to a lane
# in the gap beside the cell, the first net inwards and the second outwards, and climb there.
# An item is {kind size-key drain gate source}.

proc strap_row {d bottom items straps rail_n rail_p} {
    global size
    set points [dict create]
    set devices {}
    foreach item $items {
        lassign $item kind key drain gate source
        set cell [device_cell $kind $size($key)]
        set w [width_of $cell]
        set dev [put $cell [expr {$d + $w / 2}] $bottom]
        if {$kind eq "pfet" && [llength $devices] && [dict get [info_of [lindex $devices end]] kind] eq "pfet"} {
            merge_wells [lindex $devices end] $dev
        }
        lappend devices $dev
        set lanes [list [xd [expr {$d - [u 0.25]}]] [xd [expr {$d + $w + [u 0.25]}]]]
        set d [expr {$d + $w + [u 1.1]}]
        set rail [expr {$kind eq "nfet" ? $rail_n : $rail_p}]
        set nets [dict create]
        set count [llength [dict get [info_of $dev] strips]]
        for {set i 0} {$i < $count} {incr i} {dict lappend nets [expr {$i % 2 ? $drain : $source}] $i}
        set wired [dict remove $nets $rail]
        set shift [expr {[dict size $wired] > 1 ? [u 0.25] : 0}]
        foreach {net indices} $wired lane $lanes offset [list $shift -$shift] {
            if {$net eq ""} {continue}
            set y [expr {[mid_y [strip $dev 0]] + $offset}]
            set xs [list $lane]
            foreach i $indices {
                lappend xs [mid_x [strip $dev $i]]
                via 1 [lindex $xs end] $y
            }
            hwire metal2 {*}[span $xs] $y 20
            vwire metal2 $lane $y [dict get $straps $net] 20
            via 2 $lane [dict get $straps $net]
            dict lappend points $net $lane
        }
        if {[dict exists $nets $rail]} {
            foreach i [dict get $nets $rail] {tie_down $dev [strip $dev $i]}
        }
        set x [gate_riser $dev [dict get $straps $gate]]
        via 2 $x [dict get $straps $gate]
        dict lappend points $gate $x
    }
    return [list $devices $points]
}

# Guard ring tapping the substrate for VSS, along a closed outline
proc frame {corners} {
    foreach {x0 y0} $corners {x1 y1} [concat [lrange $corners 2 end] [lrange $corners 0 1]] {
        set r [grow [bbox [list [list $x0 $y0 $x0 $y0] [list $x1 $y1 $x1 $y1]]] 17 17]
        paint_rect psubdiff {*}$r
        paint_rect locali {*}$r
        set inset [expr {$x0 == $x1 ? [list 0 -83] : [list -83 0]}]
        paint_rect psubdiffcont {*}[grow $r {*}$inset]
        paint_rect viali {*}[grow $r {*}$inset]
        paint_rect metal1 {*}[grow $r 12 12]
    }
}

proc label_at {net x y layer} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
}

# MIM unit centred at (d, y), its bottom plate's via strip facing outwards (1) or inwards (-1)
proc mim {cell d y facing} {
    return [place $cell [xd $d] [expr {$y - [height_of $cell] / 2}] [expr {$facing * $::side < 0}]]
}

# bottom plate down to first metal, between the MIM and its via strip
proc ground_mim {dev} {
    lassign [at $dev capm] c0 c1 c2 c3
    lassign [at $dev strip] s0 s1 s2 s3
    set x [expr {$s0 > $c2 ? ($c2 + $s0) / 2 : ($s2 + $c0) / 2}]
    stack $x [mid_y [at $dev capm]] 3
    return $x
}

# dummy unit, both plates joined and grounded
proc dummy_mim {cell d y facing} {
    set dev [mim $cell $d $y $facing]
    lassign [at $dev top] t0 t1 t2 t3
    lassign [at $dev strip] s0 s1 s2 s3
    paint_rect metal4 [expr {min($t2, $s2) - 10}] [expr {max($t1, $s1)}] [expr {max($t0, $s0) + 10}] [expr {min($t3, $s3)}]
    return [ground_mim $dev]
}

# ---------------------------------------------------------------------------------------------
# Floor plan. Across the core from the centre line: the tracks of the ILFD's tail gates, then on
# each side a column of MIM units, the stages, a second column of units and the trunks. The
# control rows lie above the stages, and the ILFD's bias and dummy inputs below them.

load ring_core -silent
box 0 0 0 0
set top_cell ring_core

set control {{nfet pass.n VCTRL PD_B VGL} {pfet pass.p VCTRL PD VGL} {pfet clamp VGL PD_B VDDA}
             {pfet replica.XP1A NA VGL VDDA} {pfet replica.XP1B NT VGL NA} {nfet replica.XM1 NT NT VSS}
             {nfet replica.XM2 NT PD VSS}}
set rows [dict create vco [list {nfet XM0 PD_B PD VSS} {pfet XP0 PD_B PD VDDA} {*}$control] ilfd $control]
set names [dict create vco {VDDA VDDA_V VGL VGL_V NT VCO_NT VCTRL VCTRL_V NA VCO_NA} \
                       ilfd {VDDA VDDA_I VGL VGL_I NT IL_NT VCTRL VCTRL_I NA IL_NA}]
proc renamed {ring nets} {
    return [lmap net $nets {expr {[dict exists $::names $ring $net] ? [dict get $::names $ring $net] : $net}}]
}
# The NT strap is the lowest, so that the ILFD's NT leaves it downwards without a crossing.
set strap_order {NT PD PD_B VGL VCTRL NA}

set top [u -10.0]
set channel [u 3.3]
set spacing [u 0.8]
set track [u 0.9]
set frame_in [expr {$channel + [u 0.35]}]

# The tail gates' tracks lie between quiet lines: VSS shields, and the ILFD's replica node.
set x_track [dict create]
set shields {}
foreach net {IL_NT TG0 VSS TG1 VSS TG2 VSS} index {0 1 2 3 4 5 6} {
    set x [expr {($index - 3) * $track}]
    if {$net eq "VSS"} {lappend shields $x} else {dict set x_track $net $x}
}
set unit_width [width_of [device_cell cap $size(ilfd.XCI)]]
set units_edge [expr {$channel + $spacing + $unit_width}]
set half [expr {[width_of [device_cell nfet $size(ring_stage.XM3)]] / 2 + 2 * $gap \
    + [width_of [device_cell nfet $size(ring_stage.XM1)]] + [width_of [device_cell nfet $size(ring_preset)]]}]
set block_in [expr {$units_edge + [u 1.2]}]
set centre [expr {$block_in + $half}]
set block_out [expr {$centre + $half}]

foreach side {-1 1} name {vco ilfd} {
    set stages [list [stage $name 0 $centre $top]]
    set pitch [expr {$top - [dict get [lindex $stages 0] bottom]}]
    foreach k {1 2} {lappend stages [stage $name $k $centre [expr {$top - $k * $pitch}]]}

    # Nodes run down their columns to the next stage. The wire from stage 2 back to stage 0 runs
    # up a column of its own in fourth metal, which keeps it off the wiring below.
    foreach c {B A} toward {-1 1} {
        set nodes [lmap st $stages {dict get $st $c}]
        foreach here $nodes next [concat [lrange $nodes 1 end] [lrange $nodes 0 0]] {
            dict with here {}
            set y [dict get $next y_head]
            vwire metal3 $x $y_drain $y_jumper
            if {$y < $y_drain} {
                vwire metal3 $x $y_drain $y
                stack $x $y 3
            } else {
                set xw [expr {$x + [xd [expr {$toward * [u 1.8]}]]}]
                via 3 $x $y_drain
                hwire metal4 $x $xw $y_drain
                vwire metal4 $xw $y_drain $y
                hwire metal4 $xw $x $y
                stack $x $y 4
            }
        }
    }

    # Unit columns: units at a third of the stage pitch, each node's unit level with its stage and
    # dummies between, so that every unit has the same neighbours. A stub crosses the stage 2 wire
    # on third metal. The VCO's bottom plates go to the tail-gate tracks, the ILFD's to VSS.
    set unit_cell [device_cell cap $size([expr {$name eq "vco" ? "ilfd.XCI" : "ilfd.XC"}])]
    set step [expr {$pitch / 3}]
    set outer [expr {$block_out + [u 1.2] + $unit_width}]
    foreach c {B A} facing {-1 1} d [list [expr {$units_edge - [width_of $unit_cell] / 2}] \
            [expr {$outer - $unit_width + [width_of $unit_cell] / 2}]] edge [list [expr {$block_in + [u 0.3]}] [expr {$block_out - [u 0.3]}]] {
        foreach st $stages {
            set y [dict get $st y_vgl]
            set x [dict get $st $c x]
            foreach dy [list $step -$step] {set ground [dummy_mim $unit_cell $d [expr {$y + $dy}] $facing]}
            set dev [mim $unit_cell $d $y $facing]
            hwire metal3 $x [xd $edge] $y
            via 3 [xd $edge] $y
            hwire metal4 [xd $edge] [mid_x [at $dev top]] $y
            if {$name eq "ilfd"} {ground_mim $dev} else {dict set plates [dict get $st $c net] [list [at $dev strip] $y]}
        }
        vwire metal1 $ground [expr {[dict get [lindex $stages 0] y_vgl] + $step}] [expr {$y - $step}] 23
    }

    # trunks: the VCO's dummy tail-gate tracks between shields, then PD_B, PD and VDDA
    if {$name eq "vco"} {
        foreach net {VSS TD0 VSS TD1 VSS TD2 VSS} {
            set outer [expr {$outer + $track}]
            if {$net eq "VSS"} {lappend shields [xd $outer]} else {dict set x_track $net [xd $outer]}
        }
    }
    foreach net {PD_B PD VDDA} {
        set outer [expr {$outer + $track}]
        dict set trunk $name $net [xd $outer]
    }
    set frame_out [expr {$outer + [u 1.2]}]

    # Rails, gate feeds and VGL. A VCO tail's gate joins the replica's trunk; an ILFD tail's
    # leaves along the stage's upper edge, over the cluster on second metal, to its track.
    set x_tail [xd [expr {$centre - [u 0.4]}]]
    set x_vgl [xd [expr {$centre + [u 0.4]}]]
    set vdda [dict get $trunk $name VDDA]
    set bottom [expr {$top + [u 1.4]}]
    foreach y_vss [list [expr {$bottom - [u 0.4]}] {*}[lmap st $stages {dict get $st y_vss}]] \
            y_vdd [list [expr {$bottom - [u 0.9]}] {*}[lmap st $stages {dict get $st y_vdd}]] {
        hwire metal1 [xd $frame_in] [xd $frame_out] $y_vss 20
        hwire metal2 [xd [expr {$channel + $spacing}]] $vdda $y_vdd 20
        stack $vdda $y_vdd 4 2
    }
    vwire metal4 $vdda [expr {$bottom - [u 0.9]}] [dict get [lindex $stages 2] y_vdd]
    foreach st $stages k {0 1 2} {
        foreach c {B A} {
            dict for {net at} [dict get $st $c gates] {
                lassign $at x y
                hwire metal2 $x [dict get $trunk $name $net] $y 20
                stack [dict get $trunk $name $net] $y 4 2
                dict lappend feeds $name $net $y
            }
        }
        set y_gate [expr {[lindex [dict get $st tail] 3] - 4}]
        if {$name eq "vco"} {
            stack $x_tail $y_gate 4
        } else {
            set y_line [expr {$top - $k * $pitch}]
            stack $x_tail $y_gate 3
            vwire metal3 $x_tail $y_gate $y_line
            via 2 $x_tail $y_line
            hwire metal2 $x_tail [dict get $x_track TG0] $y_line 20
            via 2 [dict get $x_track TG$k] $y_line
            dict lappend track_ys TG$k $y_line
        }
        stack $x_vgl [dict get $st y_vgl] 4 2
    }

    # control row, its straps and the trunks from them
    set straps [dict create]
    foreach net [renamed $name $strap_order] index {0 1 2 3 4 5} {
        dict set straps $net [expr {$bottom + [u 4.4] + $index * [u 0.8]}]
    }
    lassign [strap_row [expr {$channel + $spacing}] $bottom [lmap item [dict get $rows $name] {renamed $name $item}] \
        $straps VSS [renamed $name VDDA]] devices points
    rails $devices [expr {$bottom - [u 0.4]}] [expr {$bottom - [u 0.9]}]
    set nt [renamed $name NT]
    dict lappend points PD 0 [dict get $trunk $name PD]
    dict lappend points PD_B 0 [dict get $trunk $name PD_B]
    dict lappend points [renamed $name VGL] $x_vgl
    dict lappend points $nt [expr {$name eq "vco" ? $x_tail : [dict get $x_track IL_NT]}]
    dict for {net y} $straps {if {[llength [dict get $points $net]] > 1} {hwire metal3 {*}[span [dict get $points $net]] $y 50}}
    set vctrl [renamed $name VCTRL]
    label_at $vctrl [lindex [dict get $points $vctrl] 0] [dict get $straps $vctrl] metal3
    set trunks [list PD [dict get $trunk $name PD] [lindex [span [dict get $feeds $name PD]] 0] \
        PD_B [dict get $trunk $name PD_B] [lindex [span [dict get $feeds $name PD_B]] 0] \
        [renamed $name VGL] $x_vgl [dict get [lindex $stages 2] y_vgl]]
    if {$name eq "vco"} {lappend trunks $nt $x_tail $y_gate}
    foreach {net x y_end} $trunks {
        via 3 $x [dict get $straps $net]
        vwire metal4 $x [dict get $straps $net] $y_end
    }
    set y0 [expr {[tcl::mathfunc::max {*}[dict values $straps]] + [u 0.8]}]
    set y1 [expr {[dict get [lindex $stages 2] bottom] - [u 0.4]}]
    frame [list [xd $frame_in] $y0 [xd $frame_out] $y0 [xd $frame_out] $y1 [xd $frame_in] $y1]
    dict set ring $name [dict create stages $stages straps $straps frame_out $frame_out]
}

# Every injection unit's bottom plate on its track. A group's stubs all reach its farthest
# track, so that matched inputs carry equal wire.
set side 1
foreach {node input} $injection {
    lassign [dict get $plates $node] strip y
    set group [lmap net [expr {[string match TG* $input] ? {TG0 TG1 TG2} : {TD0 TD1 TD2}}] {dict get $x_track $net}]
    hwire metal4 [mid_x $strip] [lindex [span $group] [string match TG* $input]] $y
    via 3 [dict get $x_track $input] $y
    dict lappend track_ys $input $y
}
set track_top [tcl::mathfunc::max {*}[concat {*}[dict values $track_ys]]]

# ---------------------------------------------------------------------------------------------
# Below the rings: the tail-gate resistors with the dummy tails over them under the VCO, the
# dummy clock inputs' units and gates under the ILFD, and their resistors along the bottom. The
# tracks end above the turns to the resistors, and the turn farthest from its resistor lies
# lowest, so that no turn crosses another track's drop.

set band [expr {[dict get [lindex [dict get $ring vco stages] 2] bottom] - [u 0.8]}]
set resistor [device_cell res $size(ilfd.XR)]
set dummy_tail [device_cell nfet $size(ilfd.XMD)]
set y_res [expr {$band - 3 * $track - [u 1.3] - [height_of $dummy_tail] - [height_of $resistor]}]
set x [expr {-$channel - [u 0.6]}]
foreach net {TG0 TG1 TG2 TD0 TD1 TD2} index {0 1 2 3 4 5} {
    set x [expr {$x - [width_of $resistor] / 2}]
    set r [place $resistor $x $y_res]
    lappend tail_bias $r
    lassign [ends_of $r] low high
    set y_turn [expr {$band - ($index % 3) * $track}]
    set xt [dict get $x_track $net]
    stack [mid_x $high] [mid_y $high] 3
    vwire metal3 [mid_x $high] [mid_y $high] $y_turn
    via 3 [mid_x $high] $y_turn
    vwire metal3 $xt $track_top [expr {$band + $track}]
    via 3 $xt [expr {$band + $track}]
    vwire metal4 $xt [expr {$band + $track}] $y_turn
    set xs [list $xt [mid_x $high]]
    lappend il_nt [mid_x $low]
    if {$index >= 3} {
        set m [place $dummy_tail $x [expr {$y_res + [height_of $resistor] + [u 1.0]}]]
        lappend dummy_tails $m
        foreach i {0 1 2 3} {tie_down $m [strip $m $i]}
        lassign [at $m gate] g0 g1 g2 g3
        lappend xs [expr {$g0 + [u 0.3]}]
        stack [lindex $xs end] $g3 4
        vwire metal4 [lindex $xs end] $g3 $y_turn
    }
    hwire metal4 {*}[span $xs] $y_turn 38
    set x [expr {$x - [width_of $resistor] / 2 - $spacing}]
}
set left [expr {min(-[dict get $ring vco frame_out], $x)}]
set y [mid_y $low]
hwire metal1 [lindex [span $il_nt] 0] [dict get $x_track IL_NT] $y 23
stack [dict get $x_track IL_NT] $y 3
vwire metal3 [dict get $x_track IL_NT] [dict get $ring ilfd straps IL_NT] $y

# Dummy clock inputs: a unit on each of the ILFD's nodes P1, N1, P2 and N2, in one row with its
# two gates under it. N1 and P1 come down beside their columns from stage 2's inputs, P2 and N2
# down their own columns, and each turns outwards to its unit.
set coupling [device_cell cap $size(cml_input_dummy.XCP)]
set clock_pair [device_cell nfet $size(cml_input_dummy.XMP1)]
set snake [device_cell res $size(cml_input_dummy.XRP)]
set last [lindex [dict get $ring ilfd stages] 2]
set y_unit [expr {$band - [u 2.0] - [height_of $coupling] / 2}]
set y_gates [expr {$y_unit - [height_of $coupling] / 2 - [u 1.6] - [height_of $clock_pair]}]
set y_gp [expr {$y_gates + [height_of $clock_pair] + [u 0.6]}]
set y_snake [expr {min($y_gates - 4 * $track, $y_res) - [u 2.0] - [height_of $snake]}]
set step [expr {[width_of $coupling] + [u 1.2]}]
foreach net {IL_P2 IL_N1 IL_P1 IL_N2} c {B B A A} facing {-1 -1 1 1} index {0 1 2 3} {
    set xc [expr {$channel + [width_of $coupling] / 2 + $index * $step}]
    set x [dict get $last $c x]
    if {$net in {IL_N1 IL_P1}} {
        set xn [expr {$x + ($c eq "B" ? 1 : -1) * [u 1.2]}]
        hwire metal3 $x $xn [dict get $last $c y_head]
        vwire metal3 $xn [dict get $last $c y_head] $band
    } else {
        set xn $x
        vwire metal3 $x [dict get $last $c y_jumper] $band
    }
    set dev [mim $coupling $xc $y_unit $facing]
    lassign [at $dev top] t0 t1 t2 t3
    set xt [expr {min(max($xn, $t0 + [u 0.3]), $t2 - [u 0.3])}]
    via 3 $xn $band
    hwire metal4 $xn $xt $band 38
    vwire metal4 $xt $band [mid_y [at $dev top]]

    # gate line, the two clock-pair gates, and the resistor to VCM_CK along the bottom
    set xs [list [mid_x [at $dev strip]]]
    foreach dx {-1 1} {
        set m [place $clock_pair [expr {$xc + $dx * ([width_of $clock_pair] + $spacing) / 2}] $y_gates]
        lappend pairs $m
        foreach i {0 1 2} {tie_down $m [strip $m $i]}
        lappend xs [gate_riser $m $y_gp]
    }
    hwire metal2 {*}[span $xs] $y_gp
    set r [place $snake [expr {($index - 1.5) * ([width_of $snake] + $spacing) - [u 4.0]}] $y_snake]
    lappend snakes $r
    lassign [ends_of $r] low high
    set x [lindex $xs 0]
    set y_lane [expr {$y_gates - [u 0.9] - $index * $track}]
    vwire metal4 $x [lindex [at $dev strip] 1] $y_lane
    stack $x $y_gp 4 2
    hwire metal4 $x [mid_x $high] $y_lane
    via 3 [mid_x $high] $y_lane
    vwire metal3 [mid_x $high] $y_lane [mid_y $high]
    stack [mid_x $high] [mid_y $high] 3
    via 1 [mid_x $low] [mid_y $low]
    lappend vcm_ends [mid_x $low]
}

# VCM_CK runs along the resistors' far ends to its port at the right-hand end.
set x_vcm [expr {max([dict get $trunk ilfd VDDA], $xc + $step / 2)}]
hwire metal2 [lindex [span $vcm_ends] 0] $x_vcm [mid_y $low]

# rails of the lower rows, the guard ring round them, and the shields down to it
set right [expr {max($x_vcm, [lindex [at $r box] 2]) + [u 0.6]}]
set bottom [expr {$y_snake - [u 1.3]}]
foreach {devices y x0 x1} [list $snakes [expr {$y_snake - [u 0.6]}] $left $right \
        $tail_bias [expr {$y_res - [u 0.6]}] $left [dict get [lindex $tail_bias 0] x] \
        $pairs [expr {$y_gates - [u 0.4]}] $channel $right \
        $dummy_tails [expr {$y_res + [height_of $resistor] + [u 0.6]}] $left [dict get [lindex $dummy_tails 0] x]] {
    rails $devices $y
    hwire metal1 $x0 $x1 $y 20
}
set y_top [expr {$band + [u 0.3]}]
frame [list $left $y_top $right $y_top $right $bottom $left $bottom]
foreach x $shields {
    vwire metal3 $x [expr {$track_top + [u 0.6]}] $y_top
    stack $x $y_top 3
}

# Port labels, and the VCO's P0 and N0 for the testbench
foreach name {vco ilfd} supply {VDDA_V VDDA_I} {
    set st [lindex [dict get $ring $name stages] 0]
    label_at $supply [dict get $trunk $name VDDA] [dict get $st y_vdd] metal4
    foreach c {B A} {label_at [dict get $st $c net] [dict get $st $c x] [dict get $st $c y_drain] metal3}
}
label_at VSS $left $bottom metal1
label_at PD 0 [dict get $ring vco straps PD] metal3
label_at VCM_CK $x_vcm [mid_y $low] metal2

save ring_core
gds write ring_core.gds
quit -noprompt
