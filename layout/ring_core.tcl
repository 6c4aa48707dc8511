# ring_core layout from the sky130A device generators (run by `make layout`)

# Device sizes in um, one entry per schematic device. A key names the instance path in
# ring_core.sp, vco.sp, ilfd.sp and their subcircuits; one entry covers a matched set.
# A device with pieces is drawn as that many equal nf=1 devices in parallel, so that it keeps the
# row height of the narrower ones. LVS merges the pieces back into the schematic's one device.
array set size {
    XP0                     {w 0.84 l 0.15}
    XM0                     {w 0.42 l 0.15}
    XMV1                    {w 1 l 0.15}
    XPV1                    {w 1 l 0.15}
    XPV2                    {w 0.42 l 0.15}
    XMI1                    {w 1 l 0.15}
    XPI1                    {w 1 l 0.15}
    XPI2                    {w 0.42 l 0.15}

    ilfd.XCI                {w 3.55 l 3.55}
    ilfd.XCD                {w 3.55 l 3.55}
    ilfd.XC                 {w 2.85 l 2.85}
    ilfd.XR                 {w 0.35 l 21}
    ilfd.XRD                {w 0.35 l 21}
    ilfd.XMD                {w 8.8 l 0.5}

    cml_input_dummy.XCP     {w 11 l 11}
    cml_input_dummy.XRP     {w 0.35 l 300 fingers 10}
    cml_input_dummy.XMP1    {w 16 l 0.15}
}

# The ILFD is the VCO's ring again, so both rings take one set of stage, replica and preset sizes.
foreach ring {vco ilfd} {
    foreach {key dims} {
        ring_stage.XM1      {w 16 l 0.15 pieces 2}
        ring_stage.XP1A     {w 9 l 0.15}
        ring_stage.XP1B     {w 6 l 0.15}
        ring_stage.XM3      {w 8.8 l 0.5 pieces 2}
        replica.XP1A        {w 18 l 0.15 pieces 2}
        replica.XP1B        {w 12 l 0.15 pieces 2}
        replica.XM1         {w 11.6 l 0.5 pieces 2}
        replica.XM2         {w 0.42 l 0.15}
        ring_preset         {w 0.42 l 0.5}
    } {
        set size($ring.$key) $dims
    }
}

# Floor plan in um. Outward distances (d) count from the centre line of the MIM array, leftwards
# for the VCO and rightwards for the ILFD; heights (y) count from the bottom of stage 0.
set stage_pitch 15.0
set row_start [dict create -1 23.05 1 29.05]
set frame_inner [dict create -1 22.35 1 28.35]
set feedback_offset 2.5
set injection_channel 22.05
set injection_pitch 1.0
set array_edge 21.05
set unit_pitch 6.65

# Heights inside a stage row, from the bottom of its cells. Node A (the M1 side) and node B
# (the M2 side) leave on metal3 at y_a and y_b, which are also the array's tracks below and
# above the stage's row of MIM units.
set y_a 0.95
set y_b [expr {$y_a + 4.9}]
set y_tail 3.0
# The load gates meet VGL above the row, since the supply-side load is taller than the others.
set y_vgl 11.0
set y_nt 7.0
set y_tg [expr {$y_b + 2.0}]
set y_pd 8.6
set y_pdb 9.3
set y_in_a 10.2
set y_in_b 12.2
set y_vss -0.55
set y_vdd -1.25

# Magic extracts a snake about 0.33 um short for every bend, so each finger is drawn that much longer.
set snake_bend 0.332

set out build/layout
if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)}
file mkdir $out
foreach old [glob -nocomplain $out/*.mag $out/*.gds] {file delete $old}
cd $out

units internal
snap internal
drc off

# ---------------------------------------------------------------------------------------------
# Geometry helpers, all in Magic's internal units (5 nm)

proc u {um} {return [expr {int(round($um * 200.0))}]}

proc paint_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc pad {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires are counted per net, for the equal-length groups
proc hwire {net layer x0 x1 y half} {
    global wire_length
    paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
    dict incr wire_length $net [expr {abs($x1 - $x0)}]
}

proc vwire {net layer x y0 y1 half} {
    global wire_length
    paint_rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
    dict incr wire_length $net [expr {abs($y1 - $y0)}]
}

proc via1_at {x y} {
    pad metal1 $x $y 36
    pad metal2 $x $y 36
    pad via1 $x $y 26
}

proc via2_at {x y} {
    pad metal2 $x $y 38
    pad metal3 $x $y 38
    pad via2 $x $y 28
}

proc via3_at {x y} {
    pad metal3 $x $y 42
    pad metal4 $x $y 38
    pad via3 $x $y 32
}

proc stack12 {x y} {via1_at $x $y; via2_at $x $y}

proc bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc center {r} {
    lassign $r x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

proc grow {r dx dy} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Rectangles of each layer in a saved cell
proc mag_layers {file} {
    set layers [dict create]
    set layer ""
    set channel [open $file]
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer [list $a $b $c $d]
        }
    }
    close $channel
    return $layers
}

proc layer_rects {layers args} {
    set rects {}
    foreach name $args {
        if {[dict exists $layers $name]} {lappend rects {*}[dict get $layers $name]}
    }
    return $rects
}

# ---------------------------------------------------------------------------------------------
# Device cells from the generators, with their terminals read back from the saved cell

proc tag {value} {return [string map {. p} [format %g $value]]}

proc pieces {dims} {
    if {[dict exists $dims pieces]} {return [dict get $dims pieces]}
    return 1
}

proc device_cell {kind dims} {
    global cell_info snake_bend top_cell
    set w [expr {[dict get $dims w] / double([pieces $dims])}]
    set l [dict get $dims l]
    set fingers 1
    if {[dict exists $dims fingers]} {set fingers [dict get $dims fingers]}
    set name ${kind}_w[tag $w]_l[tag $l]
    if {$fingers > 1} {append name _f$fingers}
    # first metal on the left and right strips, in the generator's signed percent (+ from the
    # bottom, - from the top)
    set cover {100 100}
    if {[dict exists $dims cover]} {
        set cover [dict get $dims cover]
        append name _m[string map {+ b - t} [join $cover _]]
    }
    if {[info exists cell_info($name)]} {return $name}

    load $name -silent
    box 0 0 0 0
    switch $kind {
        nfet - pfet {
            set generator sky130::sky130_fd_pr__${kind}_01v8
            set params [dict merge [${generator}_defaults] \
                [dict create w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100 \
                    viadrn [lindex $cover 0] viasrc [lindex $cover 1]]]
        }
        res {
            set generator sky130::sky130_fd_pr__res_high_po_0p35
            set params [dict merge [${generator}_defaults] [dict create w $w l $l guard 1 viagb 100]]
            if {$fingers > 1} {
                set finger [expr {($l + ($fingers - 1) * $snake_bend) / $fingers}]
                dict set params l [format %.3f $finger]
                dict set params nx $fingers
                dict set params snake 1
            }
        }
        cap {
            set generator sky130::sky130_fd_pr__cap_mim_m3_1
            set params [dict merge [${generator}_defaults] [dict create w $w l $l]]
        }
    }
    ${generator}_draw $params

    # Snake ends come without metal, so every resistor end gets its contact and first metal here.
    if {$kind eq "res"} {
        save $name
        set layers [mag_layers $name.mag]
        foreach end [layer_rects $layers xpolycontact] {
            lassign $end x0 y0 x1 y1
            paint_rect viali [expr {$x0 + 16}] [expr {$y0 + 16}] [expr {$x1 - 16}] [expr {$y1 - 16}]
            paint_rect metal1 [expr {$x0 + 10}] [expr {$y0 + 4}] [expr {$x1 - 10}] [expr {$y1 - 4}]
        }
    }
    save $name
    set cell_info($name) [terminals $kind [mag_layers $name.mag]]
    if {[info exists top_cell]} {load $top_cell -silent}
    return $name
}

# Terminals of a device cell in its own coordinates: the outline, the guard ring's bottom metal,
# the two source/drain strips (metal1), the gate pad (metal1) and the resistor ends.
proc terminals {kind layers} {
    set info [dict create kind $kind]
    set outline {}
    dict for {name rects} $layers {if {$name ne "checkpaint"} {lappend outline {*}$rects}}
    dict set info box [bbox $outline]
    if {$kind eq "cap"} {
        dict set info plate [bbox [layer_rects $layers metal3]]
        dict set info capm [bbox [layer_rects $layers mimcap mimcapcontact]]
        dict set info top [bbox [layer_rects $layers mimcapcontact]]
        dict set info strip [bbox [layer_rects $layers via3]]
        return $info
    }
    set guard [bbox [layer_rects $layers psubdiff psubdiffcont nsubdiff nsubdiffcont]]
    dict set info guard $guard
    set bottom {}
    foreach r [layer_rects $layers viali] {
        if {[lindex $r 3] <= [lindex $guard 1] + 80} {lappend bottom $r}
    }
    dict set info guard_m1 [grow [bbox $bottom] 12 6]
    if {$kind eq "pfet"} {dict set info well [bbox [layer_rects $layers nwell]]}
    if {$kind eq "res"} {
        set ends {}
        foreach r [layer_rects $layers xpolycontact] {lappend ends [grow $r -10 -4]}
        dict set info ends $ends
    } else {
        set strips [lsort -integer -index 0 [layer_rects $layers ndiffc pdiffc]]
        dict set info left [grow [lindex $strips 0] 6 12]
        dict set info right [grow [lindex $strips end] 6 12]
        set gate [lindex [lsort -integer -index 3 [layer_rects $layers polycont]] end]
        dict set info gate [grow $gate 12 6]
    }
    return $info
}

# ---------------------------------------------------------------------------------------------
# Placed devices: a cell centred on x with the bottom of its outline at y. Terminal boxes come
# back in the parent's coordinates.

proc place {cell x bottom} {
    global cell_info
    lassign [dict get $cell_info($cell) box] bx0 by0 bx1 by1
    set y [expr {$bottom - $by0}]
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    return [dict create cell $cell x $x y $y]
}

proc shifted {dev r} {
    lassign $r x0 y0 x1 y1
    set x [dict get $dev x]; set y [dict get $dev y]
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

proc at {dev key} {
    global cell_info
    return [shifted $dev [dict get $cell_info([dict get $dev cell]) $key]]
}

proc ends_of {dev} {
    global cell_info
    set ends {}
    foreach r [dict get $cell_info([dict get $dev cell]) ends] {lappend ends [shifted $dev $r]}
    return $ends
}

proc kind_of {dev} {
    global cell_info
    return [dict get $cell_info([dict get $dev cell]) kind]
}

proc width_of {cell} {
    global cell_info
    lassign [dict get $cell_info($cell) box] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# The strip on the inner (towards the array) or outer side; side is -1 for the VCO, 1 for the ILFD
proc strip {dev which side} {
    if {($which eq "in") == ($side > 0)} {return [at $dev left]}
    return [at $dev right]
}

# Source strip down to the guard ring, which carries the same supply
proc tie_down {dev strip} {
    lassign $strip x0 y0 x1 y1
    lassign [at $dev guard_m1] g0 g1 g2 g3
    paint_rect metal1 $x0 $g3 $x1 [expr {$y0 + 10}]
}

# Gate of a dummy onto its source strip
proc tie_gate {dev strip} {
    lassign $strip x0 y0 x1 y1
    lassign [at $dev gate] g0 g1 g2 g3
    set gx [expr {($g0 + $g2) / 2}]
    paint_rect metal1 $x0 [expr {$y1 - 10}] $x1 $g3
    paint_rect metal1 [expr {min($x0, $gx)}] $g1 [expr {max($x1, $gx)}] $g3
}

# Gate pad up to height y on metal1, ending in a via to metal2
proc gate_riser {net dev y} {
    lassign [center [at $dev gate]] gx gy
    vwire $net metal1 $gx $gy $y 23
    via1_at $gx $y
    return $gx
}

proc strip_x {strip} {return [lindex [center $strip] 0]}
proc strip_y {strip} {return [lindex [center $strip] 1]}

# ---------------------------------------------------------------------------------------------
# Rows of devices. A row runs outwards from d0 with its cells bottom-aligned; side is -1 for the
# VCO's half and 1 for the ILFD's. Straps and rails reaching a trunk are drawn once the trunks
# are placed, from requests {net layer y x}.

set strap_requests {}

proc request {net layer y x side} {
    global strap_requests
    lappend strap_requests [list $net $layer $y $x $side]
}

proc place_row {side d0 bottom cells gap} {
    set devices {}
    set d $d0
    foreach cell $cells {
        set w [width_of $cell]
        lappend devices [place $cell [expr {$side * ($d + $w / 2)}] $bottom]
        set d [expr {$d + $w + $gap}]
    }
    return [list $devices [expr {$d - $gap}]]
}

proc gap_x {a b} {
    lassign [at $a box] a0 a1 a2 a3
    lassign [at $b box] b0 b1 b2 b3
    return [expr {(max($a0, $b0) + min($a2, $b2)) / 2}]
}

# Guard rings down to the rails: nfets and resistors onto the VSS rail (metal1), pfets onto the
# supply rail (metal2).
proc rails {devices bottom supply side x_inner x_outer} {
    global y_vss y_vdd row_start
    set vss_y [expr {$bottom + [u $y_vss]}]
    set vdd_y [expr {$bottom + [u $y_vdd]}]
    set pfets 0
    foreach dev $devices {
        set x [dict get $dev x]
        lassign [at $dev guard_m1] g0 g1 g2 g3
        if {[kind_of $dev] eq "pfet"} {
            set gy [expr {($g1 + $g3) / 2}]
            via1_at $x $gy
            paint_rect metal1 $g0 $g1 $g2 [expr {$gy + 36}]
            vwire $supply metal2 $x $gy $vdd_y 30
            incr pfets
        } else {
            paint_rect metal1 [expr {$x - 50}] [expr {$vss_y - 40}] [expr {$x + 50}] $g3
        }
    }
    hwire VSS metal1 $x_inner $x_outer $vss_y 40
    if {$pfets > 0} {request $supply metal2 $vdd_y [expr {$side * [u [dict get $row_start $side]]}] $side}
}

# Neighbouring pfets share one well, to keep clear of the well spacing rule.
proc merge_wells {args} {
    set wells {}
    foreach dev $args {lappend wells [at $dev well]}
    paint_rect nwell {*}[bbox $wells]
}

proc ring_net {ring net} {
    if {$ring eq "vco"} {return $net}
    if {$net eq "P0"} {return IL_P}
    if {$net eq "N0"} {return IL_N}
    return IL_$net
}

# ---------------------------------------------------------------------------------------------
# One ring stage, from the array outwards: the two presets of node A, the load stack and input
# device of node A, the tail, then node B's input device, presets and load stack. Node A is the M1
# drain (OUTN), node B the M2 drain (OUTP). Node B's presets sit inside its load stack, which ends
# that node's line two cells earlier. Each load stack puts its node-side device next to the node's
# drains, so that the internal node only crosses the gap between the two loads. The input devices
# and the tail are drawn in two pieces each, and the two pieces of a device turn their sources
# towards each other. Returns where the node, input and tail-gate wires end.

proc stage {ring k side base} {
    global size row_start y_a y_b y_tail y_vgl y_nt y_tg y_pd y_pdb y_in_a y_in_b frame_inner
    lassign [lindex {{N2 P2} {P0 N0} {P1 N1}} $k] inp inn
    lassign [lindex {{P0 N0} {P1 N1} {P2 N2}} $k] outp outn
    if {$ring eq "vco"} {set supply VDDA_V; set vgl VGL_V} else {set supply VDDA_I; set vgl VGL_I}
    foreach key {XM1 XM3} {
        if {[pieces $size($ring.ring_stage.$key)] != 2} {error "the stage row expects $key in two pieces"}
    }
    foreach key {XP1A XP1B} {
        if {[pieces $size($ring.ring_stage.$key)] != 1} {error "the stage row expects $key in one piece"}
    }

    set preset_n [device_cell nfet $size($ring.ring_preset)]
    set preset_p [device_cell pfet $size($ring.ring_preset)]
    set supply_load [device_cell pfet $size($ring.ring_stage.XP1A)]
    set node_load [device_cell pfet $size($ring.ring_stage.XP1B)]
    set tail [device_cell nfet $size($ring.ring_stage.XM3)]

    # Input pieces carry first metal on their strips only where a wire lands: node A at the
    # bottom, node B at the top, and the tail on the other part, which keeps each node's strip
    # off the tail strip beside it.
    set inputs {}
    foreach cover {{+20 -85} {-85 +20} {-45 +40} {+40 -45}} {
        lassign $cover inner outer
        if {$side < 0} {lassign [list $outer $inner] inner outer}
        lappend inputs [device_cell nfet [dict merge $size($ring.ring_stage.XM1) [dict create cover [list $inner $outer]]]]
    }
    lassign $inputs ma1_cell ma2_cell mb1_cell mb2_cell
    lassign [place_row $side [u [dict get $row_start $side]] $base \
        [list $preset_n $preset_p $supply_load $node_load $ma1_cell $ma2_cell $tail $tail \
            $mb1_cell $mb2_cell $preset_n $preset_p $node_load $supply_load] \
        [u 0.8]] devices row_end
    lassign $devices an ap la_supply la_node ma1 ma2 mt1 mt2 mb1 mb2 bn bp lb_node lb_supply
    merge_wells $ap $la_supply $la_node
    merge_wells $bp $lb_node $lb_supply

    set node_a [ring_net $ring $outn]
    set node_b [ring_net $ring $outp]
    set ya [expr {$base + [u $y_a]}]
    set yb [expr {$base + [u $y_b]}]

    # node A: drains joined in pairs on metal1, then the outer input piece's drain alone, all on
    # the metal3 line at ya
    hwire $node_a metal1 [strip_x [strip $an out $side]] [strip_x [strip $ap in $side]] $ya 23
    hwire $node_a metal1 [strip_x [strip $la_node out $side]] [strip_x [strip $ma1 in $side]] $ya 23
    stack12 [gap_x $an $ap] $ya
    stack12 [gap_x $la_node $ma1] $ya
    set a_end [strip_x [strip $ma2 out $side]]
    stack12 $a_end $ya

    # node B: the input pieces' drain strips reach the line at yb themselves, the nfet preset
    # and then the pfet preset with the load join on metal1 and rise in the gaps
    set b_inner [strip_x [strip $mb1 in $side]]
    set b_outer [strip_x [strip $mb2 out $side]]
    stack12 $b_inner $yb
    stack12 $b_outer $yb
    set x [gap_x $mb2 $bn]
    hwire $node_b metal1 $x [strip_x [strip $bn in $side]] $ya 23
    vwire $node_b metal1 $x $ya $yb 23
    hwire $node_b metal1 $b_outer $x $yb 23
    set x [gap_x $bp $lb_node]
    hwire $node_b metal1 [strip_x [strip $bp out $side]] [strip_x [strip $lb_node in $side]] $ya 23
    vwire $node_b metal1 $x $ya $yb 23
    stack12 $x $yb
    set b_end $x

    # load stacks' internal nodes
    hwire ${ring}_xa$k metal1 [strip_x [strip $la_supply out $side]] [strip_x [strip $la_node in $side]] $ya 23
    hwire ${ring}_xb$k metal1 [strip_x [strip $lb_node out $side]] [strip_x [strip $lb_supply in $side]] $ya 23

    # sources on the guard rings
    tie_down $an [strip $an in $side]
    tie_down $ap [strip $ap out $side]
    tie_down $la_supply [strip $la_supply in $side]
    tie_down $mt1 [strip $mt1 out $side]
    tie_down $mt2 [strip $mt2 in $side]
    tie_down $lb_supply [strip $lb_supply out $side]
    tie_down $bp [strip $bp in $side]
    tie_down $bn [strip $bn out $side]

    # tail
    set yt [expr {$base + [u $y_tail]}]
    set tail_net ${ring}_tail$k
    set xs {}
    foreach s [list [strip $ma1 out $side] [strip $ma2 in $side] [strip $mt1 in $side] \
            [strip $mt2 out $side] [strip $mb1 out $side] [strip $mb2 in $side]] {
        lappend xs [strip_x $s]
        via1_at [strip_x $s] $yt
    }
    hwire $tail_net metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt 30

    # loads on VGL
    set yv [expr {$base + [u $y_vgl]}]
    set x0 [gate_riser $vgl $la_supply $yv]
    foreach dev [list $la_node $lb_node $lb_supply] {gate_riser $vgl $dev $yv}
    request $vgl metal2 $yv $x0 $side

    # tail gates: the replica's NT in the VCO, the tail bias and injection node TGk in the ILFD
    set tg {}
    if {$ring eq "vco"} {
        set y [expr {$base + [u $y_nt]}]
        set x [gate_riser VCO_NT $mt1 $y]
        gate_riser VCO_NT $mt2 $y
        request VCO_NT metal2 $y $x $side
    } else {
        set y [expr {$base + [u $y_tg]}]
        set x [gate_riser TG$k $mt1 $y]
        hwire TG$k metal2 $x [gate_riser TG$k $mt2 $y] $y 30
        via2_at $x $y
        set tg [list $x $y]
    }

    # presets: N0 has the pfet on PD_B, P0 and N2 the nfet on PD, the rest are dummies
    foreach node [list $outn $outp] pfet [list $ap $bp] nfet [list $an $bn] \
            pfet_source [list out in] nfet_source [list in out] {
        if {$node eq "N0"} {
            set y [expr {$base + [u $y_pdb]}]
            request PD_B metal2 $y [gate_riser PD_B $pfet $y] $side
        } else {
            tie_gate $pfet [strip $pfet $pfet_source $side]
        }
        if {$node eq "P0" || $node eq "N2"} {
            set y [expr {$base + [u $y_pd]}]
            request PD metal2 $y [gate_riser PD $nfet $y] $side
        } else {
            tie_gate $nfet [strip $nfet $nfet_source $side]
        }
    }

    # inputs: both pieces' gates joined on metal2, raised to metal3 over the inner piece of
    # node A's input and the outer piece of node B's
    set y_ia [expr {$base + [u $y_in_a]}]
    set y_ib [expr {$base + [u $y_in_b]}]
    set net_a [ring_net $ring $inp]
    set net_b [ring_net $ring $inn]
    set xa [gate_riser $net_a $ma1 $y_ia]
    hwire $net_a metal2 $xa [gate_riser $net_a $ma2 $y_ia] $y_ia 30
    via2_at $xa $y_ia
    set xb [gate_riser $net_b $mb2 $y_ib]
    hwire $net_b metal2 $xb [gate_riser $net_b $mb1 $y_ib] $y_ib 30
    via2_at $xb $y_ib

    rails $devices $base $supply $side [expr {$side * [u [dict get $frame_inner $side]]}] \
        [expr {[dict get $lb_supply x] + $side * [u 1.5]}]

    return [dict create \
        drain [dict create $node_a [list $a_end $ya] $node_b [list $b_end $yb]] \
        gate [dict create $net_a [list $xa $y_ia] $net_b [list $xb $y_ib]] \
        tg $tg row_end $row_end columns [list $xa $xb]]
}

# ---------------------------------------------------------------------------------------------
# Rows on straps: every terminal rises to a horizontal strap of its net above the row. Gates rise
# on metal1; source, drain and resistor ends leave sideways on metal1 to a lane in the gap beside
# the cell and climb on the other layer from the strap's. An item is {kind size-key nets}: MOS
# nets d g s, resistor nets top bottom (straight) or left right (snake).

proc lane_exit {net dev strip lane y_strap strap_layer} {
    set y [strip_y $strip]
    hwire $net metal1 [strip_x $strip] $lane $y 23
    via1_at $lane $y
    if {$strap_layer eq "metal2"} {
        via2_at $lane $y
        vwire $net metal3 $lane $y $y_strap 30
        via2_at $lane $y_strap
    } else {
        vwire $net metal2 $lane $y $y_strap 30
        via2_at $lane $y_strap
    }
    return $lane
}

proc strap_row {side d0 bottom gap items straps supply} {
    global size
    set cells {}
    foreach item $items {
        lassign $item kind key
        lappend cells [device_cell [expr {$kind eq "snake" ? "res" : $kind}] $size($key)]
    }
    lassign [place_row $side $d0 $bottom $cells $gap] devices row_end
    set points [dict create]
    set lane [u 0.6]
    foreach item $items dev $devices {
        lassign $item kind key nets
        lassign [at $dev box] b0 b1 b2 b3
        set lane_in [expr {$side > 0 ? $b0 - $lane : $b2 + $lane}]
        set lane_out [expr {$side > 0 ? $b2 + $lane : $b0 - $lane}]
        switch $kind {
            nfet - pfet {
                lassign $nets d g s
                set rail [expr {$kind eq "nfet" ? "VSS" : $supply}]
                set s_strip [strip $dev in $side]
                set d_strip [strip $dev out $side]
                if {$s eq $rail} {tie_down $dev $s_strip} else {
                    lassign [dict get $straps $s] y layer
                    dict lappend points $s [lane_exit $s $dev $s_strip $lane_in $y $layer]
                }
                if {$d eq $rail} {tie_down $dev $d_strip} else {
                    lassign [dict get $straps $d] y layer
                    dict lappend points $d [lane_exit $d $dev $d_strip $lane_out $y $layer]
                }
                if {$g eq $s} {tie_gate $dev $s_strip} else {
                    lassign [dict get $straps $g] y layer
                    set x [gate_riser $g $dev $y]
                    if {$layer eq "metal3"} {via2_at $x $y}
                    dict lappend points $g $x
                }
            }
            res {
                lassign $nets top bottom_net
                lassign [lsort -integer -index 1 [ends_of $dev]] low high
                lassign [center $high] x y
                lassign [dict get $straps $top] ys layer
                vwire $top metal1 $x $y $ys 23
                via1_at $x $ys
                if {$layer eq "metal3"} {via2_at $x $ys}
                dict lappend points $top $x
                lassign [dict get $straps $bottom_net] ys layer
                dict lappend points $bottom_net [lane_exit $bottom_net $dev $low $lane_out $ys $layer]
            }
            snake {
                lassign [lsort -integer -index 0 [ends_of $dev]] left right
                if {$side < 0} {lassign [list $right $left] left right}
                foreach net $nets end [list $left $right] lane_x [list $lane_in $lane_out] {
                    lassign [dict get $straps $net] ys layer
                    dict lappend points $net [lane_exit $net $dev $end $lane_x $ys $layer]
                }
            }
        }
    }
    return [list $devices $row_end $points]
}

# Straps along the row's points and any outside ends
proc draw_straps {straps points extra} {
    dict for {net spec} $straps {
        lassign $spec y layer
        set xs {}
        if {[dict exists $points $net]} {lappend xs {*}[dict get $points $net]}
        if {[dict exists $extra $net]} {lappend xs {*}[dict get $extra $net]}
        if {[llength $xs] == 0} {continue}
        hwire $net $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 30
    }
}

# ---------------------------------------------------------------------------------------------
# Floor plan

load ring_core -silent
box 0 0 0 0
set top_cell ring_core

# Rings: stage k of the VCO on the left faces stage k of the ILFD on the right
set stages [dict create]
foreach k {0 1 2} {
    set base [u [expr {-$k * $stage_pitch}]]
    dict set stages vco$k [stage vco $k -1 $base]
    dict set stages ilfd$k [stage ilfd $k 1 $base]
}

# Control and replica devices, one row above stage 0 on each side
set control_base [u $stage_pitch]
# The replica's internal node NA shares the VCTRL track, beyond the end of the VCTRL strap.
set control_straps {PD 0 PD_B 1 VGL 2 NT 3 VCTRL 4 NA 4}
set control_rows [dict create \
    -1 [list {nfet XM0 {PD_B PD VSS}} {pfet XP0 {PD_B PD VDDA}} {nfet XMV1 {VCTRL PD_B VGL}} \
            {pfet XPV1 {VCTRL PD VGL}} {pfet XPV2 {VGL PD_B VDDA}} \
            {pfet vco.replica.XP1A {NA VGL VDDA}} {pfet vco.replica.XP1B {NT VGL NA}} \
            {nfet vco.replica.XM1 {NT NT VSS}} \
            {nfet vco.replica.XM2 {NT PD VSS}}] \
    1 [list {nfet XMI1 {VCTRL PD_B VGL}} {pfet XPI1 {VCTRL PD VGL}} {pfet XPI2 {VGL PD_B VDDA}} \
            {pfet ilfd.replica.XP1A {NA VGL VDDA}} {pfet ilfd.replica.XP1B {NT VGL NA}} \
            {nfet ilfd.replica.XM1 {NT NT VSS}} \
            {nfet ilfd.replica.XM2 {NT PD VSS}}]]
set control_names [dict create -1 {VDDA VDDA_V VGL VGL_V NT VCO_NT VCTRL VCTRL_V NA VCO_NA} \
                               1 {VDDA VDDA_I VGL VGL_I NT IL_NT VCTRL VCTRL_I NA IL_NA}]
proc renamed {names net} {
    if {[dict exists $names $net]} {return [dict get $names $net]}
    return $net
}
set row_ends [dict create -1 {} 1 {}]
foreach k {0 1 2} {
    dict lappend row_ends -1 [dict get $stages vco$k row_end]
    dict lappend row_ends 1 [dict get $stages ilfd$k row_end]
}
# The replica's supply-side pieces are the tallest cells of the row.
set control_top [expr {$control_base + [u 10.9]}]
set control [dict create]
foreach side {-1 1} {
    set names [dict get $control_names $side]
    set items {}
    foreach item [dict get $control_rows $side] {
        lassign $item kind key nets
        set mapped {}
        foreach net $nets {lappend mapped [renamed $names $net]}
        for {set piece 0} {$piece < [pieces $size($key)]} {incr piece} {lappend items [list $kind $key $mapped]}
    }
    set straps [dict create]
    foreach {net index} $control_straps {
        dict set straps [renamed $names $net] [list [expr {$control_top + [u 1.0] * ($index + 1)}] metal2]
    }
    set supply [dict get $names VDDA]
    set start [u [expr {[dict get $row_start $side] + 1.5}]]
    lassign [strap_row $side $start $control_base [u 2.0] $items $straps $supply] devices row_end points
    dict lappend row_ends $side $row_end
    dict set control $side [dict create straps $straps points $points]
    rails $devices $control_base $supply $side [expr {$side * [u [dict get $frame_inner $side]]}] \
        [expr {[dict get [lindex $devices end] x] + $side * [u 1.5]}]
}

# ---------------------------------------------------------------------------------------------
# MIM array in the centre column, one row of units per stage and a ring of dummies around it.
# Row k holds the injection or dummy injection units fed by P_k and N_k, then the loads of the
# ILFD's stage k. Top plates leave on metal4 between the rows towards their own ring, P-side nodes
# above the row and N-side nodes below it, at the heights of the stage's node wires. Injection
# bottom plates leave two tracks further out towards the ILFD, and load bottom plates drop to VSS.
# The ILFD's P load is the outer one because its node's drains lie further out than the N node's,
# and the node group is padded to its longest member.

set unit_rows [dict create \
    0 {{ilfd.XCI P0 TG0} {ilfd.XCD N0 TD0} {ilfd.XC IL_N VSS} {ilfd.XC IL_P VSS}} \
    1 {{ilfd.XCD P1 TD1} {ilfd.XCI N1 TG2} {ilfd.XC IL_N1 VSS} {ilfd.XC IL_P1 VSS}} \
    2 {{ilfd.XCI P2 TG1} {ilfd.XCD N2 TD2} {ilfd.XC IL_N2 VSS} {ilfd.XC IL_P2 VSS}}]
set dummy [device_cell cap $size(ilfd.XCI)]
set pitch [u $unit_pitch]
set edge [u $array_edge]
set array_lines [dict create]
foreach r {-1 0 1 2 3} {
    set base [u [expr {-$r * $stage_pitch}]]
    set yc [expr {$base + ([u $y_a] + [u $y_b]) / 2}]
    set tracks [dict create]
    for {set c 0} {$c < 6} {incr c} {
        set xc [expr {int(round(($c - 2.5) * $pitch))}]
        set real [expr {$r >= 0 && $r <= 2 && $c >= 1 && $c <= 4}]
        if {$real} {
            lassign [lindex [dict get $unit_rows $r] [expr {$c - 1}]] key top_net bottom_net
            set cell [device_cell cap $size($key)]
        } else {
            set cell $dummy
        }
        box $xc $yc $xc $yc
        getcell $cell child 0 0 parent $xc $yc
        set info $cell_info($cell)
        lassign [shifted [dict create x $xc y $yc] [dict get $info top]] t0 t1 t2 t3
        lassign [shifted [dict create x $xc y $yc] [dict get $info strip]] s0 s1 s2 s3
        lassign [shifted [dict create x $xc y $yc] [dict get $info capm]] c0 c1 c2 c3
        if {!$real} {
            paint_rect metal4 [expr {$t2 - 10}] [expr {max($t1, $s1)}] [expr {$s0 + 10}] [expr {min($t3, $s3)}]
            via2_at [expr {($c2 + $s0) / 2}] $yc
            continue
        }
        # top plate, to the track above (P side) or below (N side)
        set upper [regexp {^(IL_)?P} $top_net]
        set tx [expr {($t0 + $t2) / 2}]
        set ty [expr {($t1 + $t3) / 2}]
        set y [expr {$base + [u [expr {$upper ? $y_b : $y_a}]]}]
        vwire $top_net metal4 $tx $ty $y 30
        set direction [expr {[string match IL* $top_net] ? 1 : -1}]
        dict lappend tracks [list $top_net $y $direction] $tx
        if {$bottom_net eq "VSS"} {
            via2_at [expr {($c2 + $s0) / 2}] $yc
            continue
        }

        # injection bottom plate, on metal4 from its via3 strip to the line two tracks out
        set sx [expr {($s0 + $s2) / 2}]
        set y [expr {$base + [u [expr {$upper ? $y_b + 2.0 : $y_a - 2.0}]]}]
        vwire $bottom_net metal4 $sx $yc $y 30
        dict lappend tracks [list $bottom_net $y 1] $sx
    }
    dict for {track xs} $tracks {
        lassign $track net y direction
        set far [expr {$direction < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        set x_edge [expr {$direction * $edge}]
        hwire $net metal4 $far $x_edge $y 30
        via3_at $x_edge $y
        dict set array_lines $net [list $y $direction]
    }
}

# Dummy and load bottom plates land on a metal2 sheet under the array, which reaches down to the
# ILFD's guard ring below the array.
set shoulder [u -44.2]
set sheet_x [expr {int(round(2.5 * $pitch)) + [u 3.0]}]
set sheet_top [expr {[u $stage_pitch] + ([u $y_a] + [u $y_b]) / 2 + [u 2.2]}]
paint_rect metal2 [expr {-$sheet_x}] [expr {$shoulder - 29}] $sheet_x $sheet_top

# ---------------------------------------------------------------------------------------------
# Node wires. A node's metal3 line runs straight from the array over its drains, in the ILFD across
# the injection channel; a metal4 vertical over the rows takes it down to the input device of the
# next stage. The two wires back from stage 2 to stage 0 run beside those columns, so that no
# column carries two nodes at once.

set verticals [dict create]
set line_start [dict create]
foreach side {-1 1} {
    set ring [expr {$side < 0 ? "vco" : "ilfd"}]
    foreach k {0 1 2} {
        set entry [dict get $stages $ring$k]
        set next [dict get $stages $ring[expr {($k + 1) % 3}]]
        dict for {net where} [dict get $entry drain] {
            lassign $where x_end y
            lassign [dict get $next gate $net] x_gate y_gate
            set x $x_gate
            if {$k == 2} {
                lassign [dict get $next columns] column_a
                set outward [expr {$x_gate == $column_a ? -1 : 1}]
                set x [expr {$x_gate + $outward * $side * [u $feedback_offset]}]
            }
            set far [expr {$side > 0 ? max($x_end, $x) : min($x_end, $x)}]
            set near [expr {$side * $edge}]
            hwire $net metal3 $near $far $y 30
            dict set line_start $net $near
            dict set stages $ring$k drain $net [list $far $y]
            via3_at $x $y
            if {$x != $x_gate} {hwire $net metal3 $x $x_gate $y_gate 30}
            via3_at $x $y_gate
            pad metal3 $x $y_gate 50
            dict set verticals $net [list $x [list $y $y_gate]]
        }
    }
}

# Injection and dummy injection nodes go down a channel of their own beside the array, on metal2
set injection_order {TD0 TD1 TD2 TG0 TG1 TG2}
foreach net $injection_order index {0 1 2 3 4 5} {
    set x [u [expr {$injection_channel + $index * $injection_pitch}]]
    lassign [dict get $array_lines $net] y
    hwire $net metal3 $edge $x $y 30
    via2_at $x $y
    set ys [list $y]
    if {[string match TG* $net]} {
        lassign [dict get $stages ilfd[string index $net 2] tg] x_gate y
        hwire $net metal3 $x $x_gate $y 30
        via2_at $x $y
        lappend ys $y
    }
    dict set verticals $net [list $x $ys]
}

# ---------------------------------------------------------------------------------------------
# Below the array, inside the ILFD's guard ring: the tail-bias resistors and their dummies (left),
# the input dummies' coupling capacitors (one row) and the input dummies' resistors and gates.

set lower_straps [dict create IL_NT [list [u -45.2] metal3]]
foreach net {TG0 TG1 TG2 TD0 TD1 TD2} index {1 2 3 4 5 6} {
    dict set lower_straps $net [list [u [expr {-45.2 - $index}]] metal3]
}
set bias_items {}
foreach k {0 1 2} {
    lappend bias_items [list res ilfd.XR [list TG$k IL_NT]] [list res ilfd.XRD [list TD$k IL_NT]]
}
foreach k {0 1 2} {
    lappend bias_items [list nfet ilfd.XMD [list VSS TD$k VSS]]
}
set bias_top [u -52.4]
set resistor [device_cell res $size(ilfd.XR)]
lassign [dict get $cell_info($resistor) box] b0 b1 b2 b3
set bias_bottom [expr {$bias_top - ($b3 - $b1)}]
lassign [strap_row 1 [u -37.1] $bias_bottom [u 1.6] $bias_items $lower_straps VDDA_I] devices bias_end points
set frame_left [u -39.1]
rails $devices $bias_bottom VDDA_I 1 $frame_left [expr {$bias_end + [u 1.5]}]
set extra [dict create]
foreach net $injection_order {dict set extra $net [lindex [dict get $verticals $net] 0]}
draw_straps [dict remove $lower_straps IL_NT] $points $extra
foreach net $injection_order {
    dict set verticals $net [list [lindex [dict get $verticals $net] 0] \
        [concat [lindex [dict get $verticals $net] 1] [lindex [dict get $lower_straps $net] 0]]]
    via2_at [lindex [dict get $verticals $net] 0] [lindex [dict get $lower_straps $net] 0]
}
set il_nt_points [dict get $points IL_NT]
hwire IL_NT metal3 [tcl::mathfunc::min {*}$il_nt_points] [tcl::mathfunc::max {*}$il_nt_points] [u -45.2] 30
request IL_NT metal3 [u -45.2] [tcl::mathfunc::max {*}$il_nt_points] 1

# Input dummies' coupling capacitors: top plates from the ILFD's node columns on metal4, bottom
# plates down on metal3 to the straps of the row below. Each column turns towards its unit at its
# own height, so that no turn crosses another column or riser.
set coupling [device_cell cap $size(cml_input_dummy.XCP)]
set coupling_y [u -58.6]
set coupling_units {{IL_N2 GN2 26.4 -46.5} {IL_P1 GP1 41.4 -48.5} {IL_N1 GN1 56.4 -49.5} {IL_P2 GP2 71.4 -46.5}}
set dummy_straps [dict create]
foreach net {GP1 GN1 GP2 GN2 VDDA_I} index {0 1 2 3 4} {
    dict set dummy_straps $net [list [u [expr {-66.0 - $index}]] metal2]
}
set drops [dict create]
set turns [dict create]
foreach unit $coupling_units {
    lassign $unit top bottom x_um y_um
    set xc [u $x_um]
    box $xc $coupling_y $xc $coupling_y
    getcell $coupling child 0 0 parent $xc $coupling_y
    set info $cell_info($coupling)
    set where [dict create x $xc y $coupling_y]
    lassign [center [shifted $where [dict get $info top]]] tx ty
    lassign [shifted $where [dict get $info plate]] p0 p1 p2 p3
    set y [u $y_um]
    lassign [dict get $verticals $top] x ys
    set feed "$top feed"
    hwire $feed metal4 $tx $x $y 30
    vwire $feed metal4 $tx $ty $y 30
    dict set turns $top [list $tx $x $y]
    set lane [expr {$p2 + [u 0.7]}]
    set strap_y [lindex [dict get $dummy_straps $bottom] 0]
    hwire $bottom metal3 [expr {$p2 - 30}] $lane $coupling_y 30
    vwire $bottom metal3 $lane $coupling_y $strap_y 30
    via2_at $lane $strap_y
    dict set drops $bottom $lane
}

set dummy_items {}
foreach k {1 2} {
    lappend dummy_items [list snake cml_input_dummy.XRP [list VDDA_I GP$k]]
    lappend dummy_items [list snake cml_input_dummy.XRP [list VDDA_I GN$k]]
}
foreach k {1 2} {
    foreach net [list GP$k GP$k GN$k GN$k] {
        lappend dummy_items [list nfet cml_input_dummy.XMP1 [list VSS $net VSS]]
    }
}
set snake [device_cell res $size(cml_input_dummy.XRP)]
lassign [dict get $cell_info($snake) box] b0 b1 b2 b3
set dummy_bottom [expr {[u -71.0] - ($b3 - $b1)}]
lassign [strap_row 1 [u -3.1] $dummy_bottom [u 2.0] $dummy_items $dummy_straps VDDA_I] devices dummy_end points
dict lappend row_ends 1 $dummy_end
rails $devices $dummy_bottom VDDA_I 1 $frame_left [expr {$dummy_end + [u 1.5]}]
draw_straps [dict remove $dummy_straps VDDA_I] $points $drops
set vdd_points [dict get $points VDDA_I]
hwire VDDA_I metal2 [tcl::mathfunc::min {*}$vdd_points] [tcl::mathfunc::max {*}$vdd_points] \
    [lindex [dict get $dummy_straps VDDA_I] 0] 30
request VDDA_I metal2 [lindex [dict get $dummy_straps VDDA_I] 0] [tcl::mathfunc::max {*}$vdd_points] 1

# Control straps: PD and PD_B cross above the array to the other ring
foreach side {-1 1} {
    set straps [dict get $control $side straps]
    set points [dict get $control $side points]
    draw_straps $straps $points [dict create PD 0 PD_B 0]
    dict for {net spec} $straps {
        if {[string match VCTRL* $net] || [string match *_NA $net] || ![dict exists $points $net]} {continue}
        set xs [dict get $points $net]
        set x [expr {$side < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        request $net metal2 [lindex $spec 0] $x $side
    }
}

# ---------------------------------------------------------------------------------------------
# Equal wires within each group: a member shorter than the group's longest is lengthened, first
# along its own line past its drains, then on its vertical, upwards and then downwards within the
# stretch of its column that no other net uses.

set trunk_start [dict create]
foreach side {-1 1} {
    dict set trunk_start $side [expr {[tcl::mathfunc::max {*}[dict get $row_ends $side]] + [u 1.5]}]
}

set groups [list {P0 N0 P1 N1 P2 N2} {IL_P IL_N IL_P1 IL_N1 IL_P2 IL_N2} {TG0 TG1 TG2} {TD0 TD1 TD2}]
set floors [dict create vco [u -60.0] ilfd [u -44.5] injection [u -60.0]]
# Node columns may climb over the control row to just below the top guard ring.
set ceilings [dict create vco [expr {$control_top + [u 6.4]}] ilfd [expr {$control_top + [u 7.4]}] injection [u 22.5]]

proc column_window {net floor ceiling} {
    global verticals
    lassign [dict get $verticals $net] x ys
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    dict for {other spec} $verticals {
        lassign $spec other_x other_ys
        if {$other eq $net || $other_x != $x} {continue}
        set other_low [tcl::mathfunc::min {*}$other_ys]
        set other_high [tcl::mathfunc::max {*}$other_ys]
        if {$other_high < $low} {set floor [expr {max($floor, $other_high + [u 1.0])}]}
        if {$other_low > $high} {set ceiling [expr {min($ceiling, $other_low - [u 1.0])}]}
    }
    return [list $floor $ceiling]
}

foreach group $groups {
    set target 0
    foreach net $group {
        lassign [dict get $verticals $net] x ys
        set natural [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        set target [expr {max($target, [dict get $wire_length $net] + $natural)}]
    }
    # columns turning to a coupling unit go first, to keep their feeds short
    set order {}
    foreach net $group {if {[dict exists $turns $net]} {lappend order $net}}
    foreach net $group {if {![dict exists $turns $net]} {lappend order $net}}
    foreach net $order {
        lassign [dict get $verticals $net] x ys
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set extra [expr {$target - [dict get $wire_length $net] - ($high - $low)}]
        foreach ring {vco ilfd} {
            foreach k {0 1 2} {
                set entry [dict get $stages $ring$k]
                if {![dict exists $entry drain $net]} {continue}
                lassign [dict get $entry drain $net] x_end y
                set side [expr {$ring eq "vco" ? -1 : 1}]
                set x_last [expr {$side * ([dict get $trunk_start $side] - [u 1.0])}]
                set step [expr {min($extra, abs($x_last - $x_end))}]
                set direction [expr {$x_last > $x_end ? 1 : -1}]
                if {$step > 0} {hwire $net metal3 $x_end [expr {$x_end + $direction * $step}] $y 30}
                set extra [expr {$extra - $step}]
            }
        }
        if {[string match T* $net]} {
            set kind injection
        } elseif {[string match IL* $net]} {
            set kind ilfd
        } else {
            set kind vco
        }
        lassign [column_window $net [dict get $floors $kind] [dict get $ceilings $kind]] floor ceiling
        if {[dict exists $turns $net]} {set floor [expr {[lindex [dict get $turns $net] 2] + [u 1.0]}]}
        set step [expr {min($extra, $ceiling - $high)}]
        set high [expr {$high + $step}]
        set low [expr {$low - ($extra - $step)}]
        if {$low < $floor || $high > $ceiling} {error "no room to lengthen $net"}
        vwire $net [expr {$kind eq "injection" ? "metal2" : "metal4"}] $x $low $high 30
        dict set verticals $net [list $x [list $low $high]]
        if {[dict exists $turns $net]} {vwire "$net feed" metal4 $x $low [lindex [dict get $turns $net] 2] 30}
    }
}

# The feeds of the input dummies' coupling units are equal among themselves. A short one is
# lengthened on its turn, first away from its column and then past it, up to the metal4 of the
# other feeds.
set feeds {IL_P1 IL_N1 IL_P2 IL_N2}
set target 0
foreach net $feeds {set target [expr {max($target, [dict get $wire_length "$net feed"])}]}
set blocks {}
foreach net $feeds {
    lassign [dict get $turns $net] tx x y
    lassign [dict get $verticals $net] column ys
    lappend blocks [list $net $x $x [tcl::mathfunc::min {*}$ys] $y] [list $net $tx $tx $coupling_y $y] \
        [list $net [expr {min($tx, $x)}] [expr {max($tx, $x)}] $y $y]
}
foreach net $feeds {
    lassign [dict get $turns $net] tx x y
    set x0 [expr {min($tx, $x)}]
    set x1 [expr {max($tx, $x)}]
    set left -1e9
    set right 1e9
    foreach block $blocks {
        lassign $block other b0 b1 low high
        if {$other eq $net || $y < min($low, $high) - [u 0.9] || $y > max($low, $high) + [u 0.9]} {continue}
        if {$b1 < $x0} {set left [expr {max($left, $b1 + [u 0.9])}]}
        if {$b0 > $x1} {set right [expr {min($right, $b0 - [u 0.9])}]}
    }
    set extra [expr {$target - [dict get $wire_length "$net feed"]}]
    set away [expr {$tx > $x ? $right - $x1 : $x0 - $left}]
    set step [expr {min($extra, $away)}]
    set rest [expr {$extra - $step}]
    if {$rest > ($tx > $x ? $x0 - $left : $right - $x1)} {error "no room to lengthen the feed of $net"}
    if {$tx > $x} {
        set segments [list [list $x1 [expr {$x1 + $step}]] [list [expr {$x0 - $rest}] $x0]]
    } else {
        set segments [list [list [expr {$x0 - $step}] $x0] [list $x1 [expr {$x1 + $rest}]]]
    }
    foreach segment $segments {
        lassign $segment a b
        if {$b > $a} {hwire "$net feed" metal4 $a $b $y 30}
        set x0 [expr {min($x0, $a)}]
        set x1 [expr {max($x1, $b)}]
    }
    lappend blocks [list $net $x0 $x1 $y $y]
}

foreach group [concat $groups [list {{IL_P1 feed} {IL_N1 feed} {IL_P2 feed} {IL_N2 feed}}]] {
    set lengths {}
    foreach net $group {lappend lengths "$net [format %.1f [expr {[dict get $wire_length $net] / 200.0}]]"}
    puts "wire length in um: [join $lengths {, }]"
}

# ---------------------------------------------------------------------------------------------
# Trunks on metal3 beyond the outer end of each ring, fed by the straps and rails on metal2

set trunk_nets [dict create -1 {VGL_V VCO_NT PD PD_B VDDA_V} 1 {VGL_I IL_NT PD PD_B VDDA_I}]
set trunk_ys [dict create]
foreach req $strap_requests {
    lassign $req net layer y x side
    set index [lsearch [dict get $trunk_nets $side] $net]
    if {$index < 0} {error "no trunk for $net"}
    set x_trunk [expr {$side * ([dict get $trunk_start $side] + $index * [u 1.0])}]
    hwire $net $layer $x $x_trunk $y 30
    if {$layer eq "metal2"} {via2_at $x_trunk $y}
    dict lappend trunk_ys "$side $net" $y
}
dict for {key ys} $trunk_ys {
    lassign $key side net
    set index [lsearch [dict get $trunk_nets $side] $net]
    set x_trunk [expr {$side * ([dict get $trunk_start $side] + $index * [u 1.0])}]
    set high [tcl::mathfunc::max {*}$ys]
    vwire $net metal3 $x_trunk [tcl::mathfunc::min {*}$ys] $high 30
    dict set trunk_top $net [list $x_trunk $high]
}
set vco_outer [expr {[dict get $trunk_start -1] + 4 * [u 1.0] + [u 1.6]}]
set ilfd_outer [expr {[dict get $trunk_start 1] + 4 * [u 1.0] + [u 1.6]}]

# ---------------------------------------------------------------------------------------------
# Guard rings of the two rings, tapping the substrate for VSS, drawn along closed outlines

proc frame {corners} {
    set inset [u 0.5]
    foreach {x0 y0} $corners {x1 y1} [concat [lrange $corners 2 end] [lrange $corners 0 1]] {
        if {$x0 == $x1} {
            set low [expr {min($y0, $y1)}]; set high [expr {max($y0, $y1)}]
            paint_rect psubdiff [expr {$x0 - 17}] [expr {$low - 17}] [expr {$x0 + 17}] [expr {$high + 17}]
            paint_rect locali [expr {$x0 - 17}] [expr {$low - 17}] [expr {$x0 + 17}] [expr {$high + 17}]
            paint_rect psubdiffcont [expr {$x0 - 17}] [expr {$low + $inset}] [expr {$x0 + 17}] [expr {$high - $inset}]
            paint_rect viali [expr {$x0 - 17}] [expr {$low + $inset}] [expr {$x0 + 17}] [expr {$high - $inset}]
            paint_rect metal1 [expr {$x0 - 29}] [expr {$low - 29}] [expr {$x0 + 29}] [expr {$high + 29}]
        } else {
            set low [expr {min($x0, $x1)}]; set high [expr {max($x0, $x1)}]
            paint_rect psubdiff [expr {$low - 17}] [expr {$y0 - 17}] [expr {$high + 17}] [expr {$y0 + 17}]
            paint_rect locali [expr {$low - 17}] [expr {$y0 - 17}] [expr {$high + 17}] [expr {$y0 + 17}]
            paint_rect psubdiffcont [expr {$low + $inset}] [expr {$y0 - 17}] [expr {$high - $inset}] [expr {$y0 + 17}]
            paint_rect viali [expr {$low + $inset}] [expr {$y0 - 17}] [expr {$high - $inset}] [expr {$y0 + 17}]
            paint_rect metal1 [expr {$low - 29}] [expr {$y0 - 29}] [expr {$high + 29}] [expr {$y0 + 29}]
        }
    }
}

set top [expr {$control_top + [u 7.9]}]
set vco_bottom [u -32.2]
set bottom [expr {$dummy_bottom - [u 1.4]}]
set vco_inner [u [dict get $frame_inner -1]]
set ilfd_inner [u [dict get $frame_inner 1]]
frame [list [expr {-$vco_outer}] $top [expr {-$vco_inner}] $top [expr {-$vco_inner}] $vco_bottom \
            [expr {-$vco_outer}] $vco_bottom]
frame [list $ilfd_inner $top $ilfd_outer $top $ilfd_outer $bottom $frame_left $bottom \
            $frame_left $shoulder $ilfd_inner $shoulder]

# One VSS net: the ILFD's ring under the sheet, and the VCO's ring to the sheet on metal3
for {set x [expr {-$sheet_x + [u 1.0]}]} {$x < $sheet_x - [u 0.5]} {incr x [u 2.0]} {via1_at $x $shoulder}
set bridge_x [expr {-$vco_inner - [u 1.7]}]
stack12 $bridge_x $vco_bottom
hwire VSS metal3 $bridge_x [expr {-$sheet_x + [u 0.2]}] $vco_bottom 30
via2_at [expr {-$sheet_x + [u 0.2]}] $vco_bottom

# ---------------------------------------------------------------------------------------------
# Port labels

proc label_at {net x y layer} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
}

foreach net {VDDA_V VDDA_I} {
    lassign [dict get $trunk_top $net] x y
    label_at $net $x [expr {$y - 60}] metal3
}
label_at VSS [expr {-$vco_outer / 2 - $vco_inner / 2}] $top metal1
foreach side {-1 1} {
    set straps [dict get $control $side straps]
    set net [expr {$side < 0 ? "VCTRL_V" : "VCTRL_I"}]
    lassign [dict get $straps $net] y
    label_at $net [lindex [dict get $control $side points $net] 0] $y metal2
}
label_at PD 0 [lindex [dict get $control 1 straps PD] 0] metal2
foreach net {P0 N0 IL_P IL_N} {
    lassign [dict get $verticals $net] x
    set side [expr {$x < 0 ? -1 : 1}]
    foreach k {0 1 2} {
        set entry [dict get $stages [expr {$side < 0 ? "vco" : "ilfd"}]$k]
        if {[dict exists $entry drain $net]} {lassign [dict get $entry drain $net] x_end y}
    }
    label_at $net [expr {[dict get $line_start $net] + $side * [u 0.5]}] $y metal3
}

select top cell
set area [box values]
puts "ring_core: [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] x [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}] um"
save ring_core
gds write ring_core.gds
quit -noprompt
