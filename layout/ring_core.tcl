# ring_core layout from the sky130A device generators (run by `make layout`)

# Device sizes in um, one entry per schematic device. A key names the instance path in
# ring_core.sp, vco.sp, ilfd.sp and their subcircuits; one entry covers a matched set.
array set size {
    XP0                     {w 0.84 l 0.15}
    XM0                     {w 0.42 l 0.15}
    XMV1                    {w 1 l 0.15}
    XPV1                    {w 1 l 0.15}
    XPV2                    {w 0.42 l 0.15}
    XMI1                    {w 1 l 0.15}
    XPI1                    {w 1 l 0.15}
    XPI2                    {w 0.42 l 0.15}

    vco.ring_stage.XM1      {w 8 l 0.15}
    vco.ring_stage.XP1      {w 1.5 l 0.15}
    vco.ring_stage.XM3      {w 4.4 l 0.5}
    vco.replica.XP1         {w 3 l 0.15}
    vco.replica.XM1         {w 5.8 l 0.5}
    vco.replica.XM2         {w 0.42 l 0.15}
    vco.ring_preset         {w 0.42 l 0.5}
    vco.XC                  {w 2.5 l 2.5}

    ilfd.ring_stage.XM1     {w 8 l 0.15}
    ilfd.ring_stage.XP1     {w 1.5 l 0.15}
    ilfd.ring_stage.XM3     {w 4.4 l 0.5}
    ilfd.replica.XP1        {w 3 l 0.15}
    ilfd.replica.XM1        {w 5.8 l 0.5}
    ilfd.replica.XM2        {w 0.42 l 0.15}
    ilfd.ring_preset        {w 0.42 l 0.5}
    ilfd.XC                 {w 2 l 2}
    ilfd.XCI                {w 2.5 l 2.5}
    ilfd.XCD                {w 2.5 l 2.5}
    ilfd.XR                 {w 0.35 l 21}
    ilfd.XRD                {w 0.35 l 21}
    ilfd.XMD                {w 4.4 l 0.5}

    cml_input_dummy.XCP     {w 11 l 11}
    cml_input_dummy.XRP     {w 0.35 l 300 fingers 10}
    cml_input_dummy.XMP1    {w 16 l 0.15}
}

# Pitches in um
set lane_pitch 0.6
set track_pitch 0.7
set mim_lane_pitch 0.8
set mim_row_gap 1.6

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

proc hwire {layer x0 x1 y half} {
    paint_rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 half} {
    paint_rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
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

proc device_cell {kind dims} {
    global cell_info snake_bend
    set w [dict get $dims w]
    set l [dict get $dims l]
    set fingers 1
    if {[dict exists $dims fingers]} {set fingers [dict get $dims fingers]}
    set name ${kind}_w[tag $w]_l[tag $l]
    if {$fingers > 1} {append name _f$fingers}
    if {[info exists cell_info($name)]} {return $name}

    load $name -silent
    box 0 0 0 0
    switch $kind {
        nfet - pfet {
            set generator sky130::sky130_fd_pr__${kind}_01v8
            set params [dict merge [${generator}_defaults] \
                [dict create w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100]]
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
        set layers [mag_layers_now $name]
        foreach end [layer_rects $layers xpolycontact] {
            lassign $end x0 y0 x1 y1
            paint_rect viali [expr {$x0 + 16}] [expr {$y0 + 16}] [expr {$x1 - 16}] [expr {$y1 - 16}]
            paint_rect metal1 [expr {$x0 + 10}] [expr {$y0 + 4}] [expr {$x1 - 10}] [expr {$y1 - 4}]
        }
    }
    save $name
    set cell_info($name) [terminals $kind [mag_layers $name.mag]]
    return $name
}

proc mag_layers_now {name} {
    save $name
    return [mag_layers $name.mag]
}

# Terminals of a device cell: guard ring box, and for each terminal its metal box and exit.
# Exits: "up" leaves above the guard ring, {side lane} leaves by a first-metal jog to a lane
# beside the guard ring (side L or R, lane 0 nearest).
proc terminals {kind layers} {
    set info [dict create kind $kind]
    if {$kind eq "cap"} {
        dict set info plate [bbox [layer_rects $layers metal3]]
        dict set info capm [bbox [layer_rects $layers mimcap mimcapcontact]]
        dict set info top [bbox [layer_rects $layers mimcapcontact]]
        dict set info strip [bbox [layer_rects $layers via3]]
        return $info
    }
    set guard [bbox [layer_rects $layers psubdiff psubdiffcont nsubdiff nsubdiffcont]]
    dict set info guard $guard
    if {$kind eq "pfet"} {dict set info well [bbox [layer_rects $layers nwell]]}
    lassign $guard gx0 gy0 gx1 gy1

    set bottom {}
    foreach r [layer_rects $layers viali] {
        if {[lindex $r 3] <= $gy0 + 80} {lappend bottom $r}
    }
    set terms [dict create b [list [bbox $bottom] L 1]]

    if {$kind eq "res"} {
        set ends [lsort -real -index 1 [layer_rects $layers xpolycontact]]
        lassign $ends low high
        if {[lindex $high 1] > [lindex $low 3]} {
            dict set terms r1 [list $high up]
            dict set terms r2 [list $low R 0]
            dict set terms b [list [bbox $bottom] L 0]
        } else {
            set ends [lsort -real -index 0 $ends]
            dict set terms r1 [list [lindex $ends 0] L 0]
            dict set terms r2 [list [lindex $ends 1] R 0]
        }
    } else {
        set strips [lsort -real -index 0 [layer_rects $layers ndiffc pdiffc]]
        dict set terms s [list [lindex $strips 0] L 0]
        dict set terms d [list [lindex $strips end] R 0]
        dict set terms g [list [lindex [lsort -real -index 3 [layer_rects $layers polycont]] end] up]
    }
    dict set info terms $terms
    return $info
}

# ---------------------------------------------------------------------------------------------
# MIM blocks: units on a grid, each leaving northwards through the gap on its right, on metal4
# for the top plate and on metal3 for the bottom plate. VSS bottom plates drop to a metal2 sheet.

proc mim_grid {rows with_dummies} {
    global size cell_info mim_lane_pitch mim_row_gap
    set grid [dict create width 0 height 0 largest ""]
    foreach row $rows {
        foreach entry $row {
            set cell [device_cell cap $size([lindex $entry 0])]
            lassign [dict get $cell_info($cell) plate] x0 y0 x1 y1
            if {$x1 - $x0 > [dict get $grid width]} {
                dict set grid width [expr {$x1 - $x0}]
                dict set grid largest $cell
            }
            dict set grid height [expr {max([dict get $grid height], $y1 - $y0)}]
        }
    }
    set ring [expr {$with_dummies ? 1 : 0}]
    dict set grid ring $ring
    dict set grid rows [expr {[llength $rows] + 2 * $ring}]
    dict set grid columns [expr {[llength [lindex $rows 0]] + 2 * $ring}]
    dict set grid lane [u $mim_lane_pitch]
    # Magic keeps unrelated metal3 1.34 um from a MIM cap (capm.11), hence the wide margin
    # between the last lane of a gap and the next column.
    dict set grid margin [u 0.7]
    dict set grid gap_x [expr {[u 0.7] + (2 * [llength $rows] - 1) * [u $mim_lane_pitch] + [u 1.5]}]
    dict set grid gap_y [u $mim_row_gap]
    dict set grid pitch_x [expr {[dict get $grid width] + [dict get $grid gap_x]}]
    dict set grid pitch_y [expr {[dict get $grid height] + [dict get $grid gap_y]}]
    # Without a dummy ring the last column's lanes lie beyond it.
    dict set grid span_x [expr {[dict get $grid columns] * [dict get $grid pitch_x] - [dict get $grid gap_x] \
        + (1 - $ring) * ([dict get $grid gap_x] - [u 1.2])}]
    dict set grid span_y [expr {[dict get $grid rows] * [dict get $grid pitch_y] - [dict get $grid gap_y]}]
    dict set grid sheet [expr {$with_dummies ? [u 1.0] : 0}]
    return $grid
}

proc mim_block {entries x_left y_bottom with_dummies} {
    global size cell_info
    set grid [mim_grid $entries $with_dummies]
    dict with grid {}
    set x_left [expr {$x_left + $sheet}]
    set top [expr {$y_bottom + $span_y}]
    set exit_y [expr {$top + [u 0.5]}]
    set pin_y [expr {$exit_y + [u 0.6]}]
    set pins {}
    set sheet_vias {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set cell_x0 [expr {$x_left + $i * $pitch_x}]
            set cell_y1 [expr {$top - $j * $pitch_y}]
            set r [expr {$j - $ring}]
            set c [expr {$i - $ring}]
            set top_net ""; set bottom_net VSS; set cell $largest
            if {$r >= 0 && $r < $rows - 2 * $ring && $c >= 0 && $c < $columns - 2 * $ring} {
                lassign [lindex $entries $r $c] key top_net bottom_net
                set cell [device_cell cap $size($key)]
            }
            set info $cell_info($cell)
            lassign [dict get $info plate] px0 py0 px1 py1
            lassign [dict get $info top] t0 t1 t2 t3
            lassign [dict get $info strip] s0 s1 s2 s3
            lassign [dict get $info capm] c0 c1 c2 c3
            set x [expr {$cell_x0 + $width / 2 - ($px0 + $px1) / 2}]
            set y [expr {$cell_y1 - $height / 2 - ($py0 + $py1) / 2}]
            box $x $y $x $y
            getcell $cell child 0 0 parent $x $y
            set tx [expr {$x + ($t0 + $t2) / 2}]
            set ty [expr {$y + ($t1 + $t3) / 2}]
            set mid [expr {$y + ($py0 + $py1) / 2}]
            set top_lane [expr {$cell_x0 + $width + $margin + 2 * $r * $lane}]
            set bottom_lane [expr {$top_lane + $lane}]
            if {$top_net eq ""} {
                paint_rect metal4 [expr {$x + $t2 - 10}] [expr {$y + max($t1, $s1)}] \
                    [expr {$x + $s0 + 10}] [expr {$y + min($t3, $s3)}]
            } else {
                set jog_y [expr {$cell_y1 + $gap_y / 2}]
                vwire metal4 $tx $ty $jog_y 30
                hwire metal4 $tx $top_lane $jog_y 30
                vwire metal4 $top_lane $jog_y $exit_y 30
                via3_at $top_lane $exit_y
                vwire metal3 $top_lane $exit_y $pin_y 42
                via2_at $top_lane $pin_y
                lappend pins [list $top_net $top_lane $pin_y]
            }
            if {$bottom_net eq "VSS"} {
                lappend sheet_vias [list [expr {$x + ($c2 + $s0) / 2}] $mid]
            } else {
                hwire metal3 [expr {$x + $px1 - 30}] $bottom_lane $mid 30
                vwire metal3 $bottom_lane $mid $pin_y 30
                via2_at $bottom_lane $pin_y
                lappend pins [list $bottom_net $bottom_lane $pin_y]
            }
        }
    }
    set x_right [expr {$x_left + $span_x}]
    if {$sheet > 0} {
        set sheet_x0 [expr {$x_left - $sheet}]
        set sheet_x1 [expr {$x_right + $sheet}]
        paint_rect metal2 $sheet_x0 [expr {$y_bottom - [u 0.5]}] $sheet_x1 [expr {$top + [u 0.2]}]
        foreach via $sheet_vias {via2_at {*}$via}
        lappend pins [list VSS [expr {$sheet_x0 + 40}] [expr {$top + [u 0.2]}]]
        lappend pins [list VSS [expr {$sheet_x1 - 40}] [expr {$top + [u 0.2]}]]
    } elseif {[llength $sheet_vias] > 0} {
        error "VSS bottom plates need the metal2 sheet"
    }
    return [list $pins [expr {$pin_y + 38}]]
}

# A block of MIM units as a cell of its own, placed in a band like a device
proc block_cell {name rows with_dummies} {
    global cell_info
    set grid [mim_grid $rows $with_dummies]
    load $name -silent
    box 0 0 0 0
    lassign [mim_block $rows 0 0 $with_dummies] pins top
    save $name
    set width [expr {[dict get $grid span_x] + 2 * [dict get $grid sheet]}]
    # The outline reaches 1 um below the plates to keep the channel underneath clear of them.
    set cell_info($name) [dict create kind block guard [list 0 [u -1.0] $width $top] pins $pins terms {}]
    return $name
}

# ---------------------------------------------------------------------------------------------
# Device pins: {net x y kind from_x from_y}, with y above the band's guard-ring baseline. A pin
# of kind "jog" leaves the terminal on metal1 to a lane, "up" rises above the guard ring.

proc device_pins {cell x flip nets} {
    global cell_info lane
    set info $cell_info($cell)
    lassign [dict get $info guard] gx0 gy0 gx1 gy1
    if {[dict get $info kind] eq "block"} {
        set pins {}
        foreach pin [dict get $info pins] {
            lassign $pin net px py
            lappend pins [list $net [expr {$x + $px}] [expr {$py - $gy0}] none 0 0]
        }
        return $pins
    }
    set names [expr {[dict get $info kind] eq "res" ? {r1 r2 b} : {d g s b}}]
    set pins {}
    foreach name $names net $nets {
        lassign [dict get $info terms $name] rect side lane_index
        lassign [center $rect] cx cy
        set cy [expr {$cy - $gy0}]
        # Device cells are symmetric about x = 0, so a mirrored device only mirrors its terminals.
        if {$flip} {set cx [expr {-$cx}]}
        if {$side eq "up"} {
            set top [expr {$gy1 - $gy0 + [u 0.3]}]
            lappend pins [list $net [expr {$x + $cx}] $top up [expr {$x + $cx}] $cy]
            continue
        }
        if {$flip} {set side [expr {$side eq "L" ? "R" : "L"}]}
        if {$side eq "L"} {
            set lane_x [expr {$gx0 - ($lane_index + 1) * $lane}]
        } else {
            set lane_x [expr {$gx1 + ($lane_index + 1) * $lane}]
        }
        lappend pins [list $net [expr {$x + $lane_x}] $cy jog [expr {$x + $cx}] $cy]
    }
    return $pins
}

# ---------------------------------------------------------------------------------------------
# Channels: pins reach up from the band below as metal2 stubs; each net gets one metal3 track,
# shared along the channel by nets whose spans do not meet.

proc assign_tracks {spans} {
    set ends {}
    set tracks [dict create]
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x0 x1
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + [u 1.0] < $x0} {set chosen $t; break}
        }
        if {$chosen < 0} {set chosen [llength $ends]; lappend ends 0}
        lset ends $chosen $x1
        dict set tracks $net $chosen
    }
    return [list $tracks [llength $ends]]
}

# ---------------------------------------------------------------------------------------------
# Netlist, placed in bands from top to bottom. Each band has a left half (VCO, placed from the
# centre leftwards) and a right half (ILFD, mirrored), and may have a block in the centre. A device
# is {kind size-key nets}; MOS nets are d g s b, resistors r1 r2 b.

proc stage {ring k} {
    set ins {{N2 P2} {P0 N0} {P1 N1}}
    set outs {{P0 N0} {P1 N1} {P2 N2}}
    lassign [lindex $ins $k] inp inn
    lassign [lindex $outs $k] outp outn
    if {$ring eq "vco"} {
        set supply VDDA_V; set vgl VGL_V; set nt VCO_NT; set prefix ""
    } else {
        set supply VDDA_I; set vgl VGL_I; set nt TG$k; set prefix IL_
    }
    foreach net {inp inn outp outn} {set $net [ring_net $prefix [set $net]]}
    set tail ${ring}_TAIL$k
    set devices [list \
        [list nfet $ring.ring_stage.XM3 [list $tail $nt VSS VSS]] \
        [list nfet $ring.ring_stage.XM1 [list $outn $inp $tail VSS]] \
        [list nfet $ring.ring_stage.XM1 [list $outp $inn $tail VSS]] \
        [list pfet $ring.ring_stage.XP1 [list $outn $vgl $supply $supply]] \
        [list pfet $ring.ring_stage.XP1 [list $outp $vgl $supply $supply]]]

    # The presets and preset dummies of this stage's outputs sit beside it.
    set key $ring.ring_preset
    set pfets {}; set nfets {}
    foreach node [list $outp $outn] name [lindex $outs $k] {
        switch $name {
            N0 {lappend pfets [list pfet $key [list $node PD_B $supply $supply]]}
            default {lappend pfets [list pfet $key [list $node $supply $supply $supply]]}
        }
        switch $name {
            P0 - N2 {lappend nfets [list nfet $key [list $node PD VSS VSS]]}
            default {lappend nfets [list nfet $key [list $node VSS VSS VSS]]}
        }
    }
    return [concat $devices $pfets $nfets]
}

# ILFD nodes P0 and N0 are the ports IL_P and IL_N
proc ring_net {prefix net} {
    if {$prefix eq ""} {return $net}
    if {$net eq "P0"} {return IL_P}
    if {$net eq "N0"} {return IL_N}
    return $prefix$net
}

proc replica {ring} {
    if {$ring eq "vco"} {
        set supply VDDA_V; set vgl VGL_V; set nt VCO_NT
    } else {
        set supply VDDA_I; set vgl VGL_I; set nt IL_NT
    }
    return [list \
        [list pfet $ring.replica.XP1 [list $nt $vgl $supply $supply]] \
        [list nfet $ring.replica.XM1 [list $nt $nt VSS VSS]] \
        [list nfet $ring.replica.XM2 [list $nt PD VSS VSS]]]
}

set bands {}
lappend bands [list control \
    [concat [list {nfet XMV1 {VCTRL_V PD_B VGL_V VSS}} {pfet XPV1 {VCTRL_V PD VGL_V VDDA_V}} \
                  {pfet XPV2 {VGL_V PD_B VDDA_V VDDA_V}} {pfet XP0 {PD_B PD VDDA_V VDDA_V}}] \
            [replica vco] [list {nfet XM0 {PD_B PD VSS VSS}}]] \
    [concat [list {nfet XMI1 {VCTRL_I PD_B VGL_I VSS}} {pfet XPI1 {VCTRL_I PD VGL_I VDDA_I}} \
                  {pfet XPI2 {VGL_I PD_B VDDA_I VDDA_I}}] \
            [replica ilfd]]]
foreach k {0 1 2} {
    lappend bands [list stage$k [stage vco $k] [stage ilfd $k]]
}

# MIM array under the rings, rows from the top: VCO loads, injection and dummy injection, ILFD
# loads mirrored. An entry is {size-key top bottom}; the ring of dummy units is added around it.
set mim_rows [list \
    [list {vco.XC P0 VSS} {vco.XC P1 VSS} {vco.XC P2 VSS} \
          {ilfd.XCI P0 TG0} {ilfd.XCI P2 TG1} {ilfd.XCI N1 TG2} \
          {ilfd.XC IL_P2 VSS} {ilfd.XC IL_P1 VSS} {ilfd.XC IL_P VSS}] \
    [list {vco.XC N0 VSS} {vco.XC N1 VSS} {vco.XC N2 VSS} \
          {ilfd.XCD N0 TD0} {ilfd.XCD P1 TD1} {ilfd.XCD N2 TD2} \
          {ilfd.XC IL_N2 VSS} {ilfd.XC IL_N1 VSS} {ilfd.XC IL_N VSS}]]
lappend bands [list capacitors {} {} mim_array]

# The ILFD's tail bias, with the input dummies' coupling capacitors as a block on the left
set coupling_rows [list \
    [list {cml_input_dummy.XCP IL_P1 GP1} {cml_input_dummy.XCP IL_N1 GN1}] \
    [list {cml_input_dummy.XCP IL_P2 GP2} {cml_input_dummy.XCP IL_N2 GN2}]]
set bias {}
foreach k {0 1 2} {
    lappend bias [list res ilfd.XR [list IL_NT TG$k VSS]] [list res ilfd.XRD [list IL_NT TD$k VSS]]
}
foreach k {0 1 2} {
    lappend bias [list nfet ilfd.XMD [list VSS TD$k VSS VSS]]
}
lappend bands [list bias {{block coupling_caps {}}} $bias]

# Input dummies, XDUM1 on the left and XDUM2 on the right
set dummies {}
foreach k {1 2} {
    set devices {}
    foreach side {P N} {
        lappend devices [list res cml_input_dummy.XRP [list VDDA_I G$side$k VSS]]
    }
    foreach side {P P N N} {
        lappend devices [list nfet cml_input_dummy.XMP1 [list VSS G$side$k VSS VSS]]
    }
    lappend dummies $devices
}
lappend bands [list input_dummy {*}$dummies]

# Trunks: a net met in more than one channel runs vertically on metal2, beside the bands it passes,
# on the left for the VCO's nets and on the right for the ILFD's.
set trunk_side [dict create VSS {left right}]
foreach net {P0 N0 P1 N1 P2 N2 VDDA_V VGL_V VCO_NT PD GP1 GN1} {dict set trunk_side $net left}
foreach net {IL_P IL_N IL_P1 IL_N1 IL_P2 IL_N2 TG0 TG1 TG2 TD0 TD1 TD2 VDDA_I VGL_I IL_NT PD_B GP2 GN2} {
    dict set trunk_side $net right
}
set trunk_half [dict create VSS 100 VDDA_V 80 VDDA_I 80]

# Nets whose wires are kept equal: every member gets the union of the group's spans.
set groups [list {P0 N0 P1 N1 P2 N2} {IL_P IL_N IL_P1 IL_N1 IL_P2 IL_N2} {TG0 TG1 TG2} {TD0 TD1 TD2}]

set ports {VDDA_V VDDA_I VSS PD VCTRL_V VCTRL_I IL_P IL_N P0 N0}

# ---------------------------------------------------------------------------------------------
# Horizontal placement of the device bands

set lane [u $lane_pitch]
set half_start [u 3.0]

# Places one device; returns {cell x slot-left slot-right}, with x the cell origin
proc place_slot {cell cursor direction flip} {
    global cell_info lane
    set info $cell_info($cell)
    lassign [dict get $info guard] gx0 gy0 gx1 gy1
    set left_lanes 0; set right_lanes 0
    dict for {name term} [dict get $info terms] {
        if {[lindex $term 1] eq "up"} {continue}
        set side [lindex $term 1]
        if {$flip} {set side [expr {$side eq "L" ? "R" : "L"}]}
        set count [expr {[lindex $term 2] + 1}]
        if {$side eq "L"} {set left_lanes [expr {max($left_lanes, $count)}]} \
        else {set right_lanes [expr {max($right_lanes, $count)}]}
    }
    set left [expr {$gx0 - $left_lanes * $lane - $lane / 2}]
    set right [expr {$gx1 + $right_lanes * $lane + $lane / 2}]
    if {$direction > 0} {set x [expr {$cursor - $left}]} else {set x [expr {$cursor - $right}]}
    return [list $x [expr {$x + $left}] [expr {$x + $right}]]
}

block_cell coupling_caps $coupling_rows 0
block_cell mim_array $mim_rows 1

set placed {}
set band_extent [dict create]
foreach band $bands {
    lassign $band name left right centre
    set row {}
    foreach {devices direction} [list $left -1 $right 1] {
        set cursor [expr {$direction * $half_start}]
        set flip [expr {$direction > 0}]
        foreach device $devices {
            lassign $device kind key nets
            if {$kind eq "block"} {set cell $key} else {set cell [device_cell $kind $size($key)]}
            lassign [place_slot $cell $cursor $direction $flip] x slot_left slot_right
            lappend row [list $cell $x $flip $nets]
            set cursor [expr {$direction > 0 ? $slot_right : $slot_left}]
        }
        dict set band_extent $name $direction $cursor
    }
    if {$centre ne ""} {
        lassign [dict get $cell_info($centre) guard] gx0 gy0 gx1 gy1
        set x [expr {-($gx0 + $gx1) / 2}]
        lappend row [list $centre $x 0 {}]
        dict set band_extent $name -1 [expr {min([dict get $band_extent $name -1], $x + $gx0)}]
        dict set band_extent $name 1 [expr {max([dict get $band_extent $name 1], $x + $gx1)}]
    }
    lappend placed [list $name $row]
}

# ---------------------------------------------------------------------------------------------
# Floor plan

load ring_core -silent
box 0 0 0 0

# Band pins and heights
set stack {}
foreach entry $placed {
    lassign $entry name row
    set pins {}
    set height 0
    foreach device $row {
        lassign $device cell x flip nets
        lassign [dict get $cell_info($cell) guard] gx0 gy0 gx1 gy1
        lappend pins {*}[device_pins $cell $x $flip $nets]
        set height [expr {max($height, $gy1 - $gy0 + [u 0.3] + 36)}]
    }
    lappend stack [list $name $row $pins $height]
}
set band_names {}
foreach entry $stack {lappend band_names [lindex $entry 0]}

# Guard rings of the two rings, on the inner sides of the halves
set ring_inner [expr {$half_start - [u 1.2]}]
set ring_bands {control stage0 stage1 stage2}
set lower_bands {bias input_dummy}
set vco_outer 0; set ilfd_outer 0; set lower_left 0
foreach name $ring_bands {
    set vco_outer [expr {min($vco_outer, [dict get $band_extent $name -1] - [u 1.0])}]
}
foreach name [concat $ring_bands $lower_bands] {
    set ilfd_outer [expr {max($ilfd_outer, [dict get $band_extent $name 1] + [u 1.0])}]
}
foreach name $lower_bands {
    set lower_left [expr {min($lower_left, [dict get $band_extent $name -1] - [u 1.0])}]
}
set array_right [expr {[dict get $band_extent capacitors 1] + [u 1.0]}]

# The ring guards join VSS through a pin on their inner side in the top band.
set first [lindex $stack 0]
lset first 2 [concat [lindex $first 2] [list \
    [list VSS [expr {-$ring_inner}] [u 0.5] ring [expr {-$ring_inner}] [u 0.5]] \
    [list VSS $ring_inner [u 0.5] ring $ring_inner [u 0.5]]]]
lset stack 0 $first

# Which channels each net meets
set channel_nets {}
foreach entry $stack {
    set nets {}
    foreach pin [lindex $entry 2] {lappend nets [lindex $pin 0]}
    lappend channel_nets [lsort -unique $nets]
}
set meets [dict create]
foreach nets $channel_nets index [lsearch -all $channel_nets *] {
    foreach net $nets {dict lappend meets $net $index}
}
set group_of [dict create]
foreach group $groups {foreach net $group {dict set group_of $net $group}}

# Channels a trunk reaches, the same for every member of a group
proc trunk_reach {net} {
    global meets group_of
    set members [list $net]
    if {[dict exists $group_of $net]} {set members [dict get $group_of $net]}
    set where {}
    foreach member $members {
        if {[dict exists $meets $member]} {lappend where {*}[dict get $meets $member]}
    }
    return [list [tcl::mathfunc::min {*}$where] [tcl::mathfunc::max {*}$where]]
}

# Trunk positions: each goes just outside the bands it passes, clear of the trunks placed before it
# that overlap it in height. Groups go first, so that their members lie side by side.
set order {}
foreach group $groups {foreach net $group {lappend order $net}}
foreach net [dict keys $trunk_side] {if {$net ni $order} {lappend order $net}}
set trunks [dict create]
set placed_trunks {}
foreach net $order {
    if {![dict exists $meets $net] || [llength [dict get $meets $net]] < 2} {continue}
    lassign [trunk_reach $net] first last
    set half 30
    if {[dict exists $trunk_half $net]} {set half [dict get $trunk_half $net]}
    foreach side [dict get $trunk_side $net] {
        set direction [expr {$side eq "left" ? -1 : 1}]
        set bound 0
        foreach name [lrange $band_names $first $last] {
            set edge [dict get $band_extent $name $direction]
            if {$direction < 0} {set bound [expr {min($bound, $edge)}]} else {set bound [expr {max($bound, $edge)}]}
        }
        set x [expr {$bound + $direction * ($half + [u 1.0])}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $placed_trunks {
                lassign $other ox ohalf ofirst olast
                if {$olast < $first || $ofirst > $last} {continue}
                if {abs($x - $ox) < $half + $ohalf + [u 0.5]} {
                    set x [expr {$ox + $direction * ($half + $ohalf + [u 0.5])}]
                    set moved 1
                }
            }
        }
        lappend placed_trunks [list $x $half $first $last]
        dict lappend trunks $net $x
    }
}
dict for {net where} $meets {
    if {[llength $where] > 1 && ![dict exists $trunks $net]} {error "net $net needs a trunk"}
}

# Track assignment in every channel
set channels {}
foreach entry $stack nets $channel_nets {
    set pins [lindex $entry 2]
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach net [dict keys $spans] {
        if {[llength [dict get $meets $net]] < 2} {continue}
        lassign [dict get $spans $net] x0 x1
        foreach x [dict get $trunks $net] {
            set x0 [expr {min($x0, $x)}]; set x1 [expr {max($x1, $x)}]
        }
        dict set spans $net [list $x0 $x1]
    }
    foreach group $groups {
        set members {}
        foreach net $group {if {[dict exists $spans $net]} {lappend members $net}}
        if {[llength $members] < 2} {continue}
        set x0 1e9; set x1 -1e9
        foreach net $members {
            lassign [dict get $spans $net] a b
            set x0 [expr {min($x0, $a)}]; set x1 [expr {max($x1, $b)}]
        }
        foreach net $members {dict set spans $net [list [expr {int($x0)}] [expr {int($x1)}]]}
    }
    set list {}
    dict for {net span} $spans {lappend list [list $net {*}$span]}
    lassign [assign_tracks $list] tracks count
    lappend channels [list $spans $tracks $count]
}

# Vertical stacking, from the bottom band upwards
set band_y [dict create]
set track_y {}
set y 0
for {set index [expr {[llength $stack] - 1}]} {$index >= 0} {incr index -1} {
    lassign [lindex $stack $index] name row pins height
    set y [expr {$y + [u 0.6]}]
    dict set band_y $name $y
    dict set band_height $name $height
    set y [expr {$y + $height}]
    set count [lindex $channels $index 2]
    set base [expr {$y + [u 0.9]}]
    set ys {}
    for {set t 0} {$t < $count} {incr t} {lappend ys [expr {$base + $t * [u $track_pitch]}]}
    set track_y [linsert $track_y 0 $ys]
    set y [expr {$base + ($count - 1) * [u $track_pitch] + [u 0.6]}]
    if {$index == 0} {dict set band_y top $y}
}

# ---------------------------------------------------------------------------------------------
# Drawing

# Devices, their exits and the pfet wells
foreach entry $stack {
    lassign $entry name row
    set base [dict get $band_y $name]
    set wells {}
    set side 0
    foreach device $row {
        lassign $device cell x flip nets
        if {$flip != $side} {lappend wells {}; set side $flip}
        set info $cell_info($cell)
        lassign [dict get $info guard] gx0 gy0 gx1 gy1
        set y [expr {$base - $gy0}]
        box $x $y $x $y
        getcell $cell child 0 0 parent $x $y
        if {[dict get $info kind] eq "pfet"} {
            lassign [dict get $info well] w0 w1 w2 w3
            lappend wells [list [expr {$x + $w0}] [expr {$y + $w1}] [expr {$x + $w2}] [expr {$y + $w3}]]
        } else {
            lappend wells {}
        }
    }
    # A run of neighbouring pfets shares one well, to keep clear of the well spacing rule.
    set run {}
    foreach well [concat $wells [list {}]] {
        if {$well ne ""} {lappend run $well; continue}
        if {[llength $run] > 1} {paint_rect nwell {*}[bbox $run]}
        set run {}
    }
}

foreach entry $stack {
    lassign $entry name row pins
    set base [dict get $band_y $name]
    foreach pin $pins {
        lassign $pin net x y kind from_x from_y
        set y [expr {$base + $y}]
        set from_y [expr {$base + $from_y}]
        switch $kind {
            jog {hwire metal1 $from_x $x $y 23; via1_at $x $y}
            up {vwire metal1 $x $from_y $y 23; via1_at $x $y}
            ring {via1_at $x $y}
        }
    }
}

# Ring guard frames, tapping the substrate for VSS, drawn along a closed outline of corners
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

# The VCO's frame is a rectangle. The ILFD's runs round the MIM array to take in the lower bands
# across the whole width.
set ring_top [expr {[dict get $band_y top] + [u 0.6]}]
set upper_bottom [expr {[dict get $band_y stage2] - [u 0.8]}]
set shoulder [expr {[dict get $band_y bias] + [dict get $band_height bias] + [u 0.5]}]
set ilfd_bottom [expr {[dict get $band_y input_dummy] - [u 0.8]}]
frame [list $vco_outer $ring_top [expr {-$ring_inner}] $ring_top [expr {-$ring_inner}] $upper_bottom \
            $vco_outer $upper_bottom]
frame [list $ring_inner $ring_top $ilfd_outer $ring_top $ilfd_outer $ilfd_bottom $lower_left $ilfd_bottom \
            $lower_left $shoulder $array_right $shoulder $array_right $upper_bottom $ring_inner $upper_bottom]

# Stubs of different nets, and trunks passing through a channel, must keep to their own columns.
set index 0
foreach entry $stack {
    set columns {}
    foreach pin [lindex $entry 2] {lappend columns [list {*}[lrange $pin 0 1] 38]}
    dict for {net xs} $trunks {
        lassign [trunk_reach $net] first last
        if {$index < $first || $index > $last} {continue}
        set half 38
        if {[dict exists $trunk_half $net]} {set half [dict get $trunk_half $net]}
        foreach x $xs {lappend columns [list $net $x $half]}
    }
    incr index
    set columns [lsort -integer -index 1 $columns]
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        lassign $a net_a x_a half_a
        lassign $b net_b x_b half_b
        if {$net_a ne $net_b && $x_b - $x_a < $half_a + $half_b + 28} {
            error "[lindex $entry 0] channel: $net_a and $net_b meet at x = $x_a"
        }
    }
}

# Stubs and tracks
set trunk_span [dict create]
foreach entry $stack channel $channels ys $track_y {
    lassign $entry name row pins
    lassign $channel spans tracks
    set base [dict get $band_y $name]
    foreach pin $pins {
        lassign $pin net x y
        set y [expr {$y + $base}]
        set ty [lindex $ys [dict get $tracks $net]]
        vwire metal2 $x $y $ty 20
        via2_at $x $ty
        dict incr wire_length $net [expr {abs($ty - $y)}]
    }
    dict for {net span} $spans {
        lassign $span x0 x1
        set ty [lindex $ys [dict get $tracks $net]]
        hwire metal3 $x0 $x1 $ty 38
        dict incr wire_length $net [expr {$x1 - $x0}]
        dict set track_at $net [list $x0 $ty]
        if {[dict exists $trunks $net] && [llength [dict get $meets $net]] > 1} {
            foreach x [dict get $trunks $net] {via2_at $x $ty}
            dict lappend trunk_span $net $ty
        }
    }
}

# Trunks, equal within a group
dict for {net ys} $trunk_span {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[dict exists $group_of $net]} {
        foreach member [dict get $group_of $net] {
            if {![dict exists $trunk_span $member]} {continue}
            set low [expr {min($low, [tcl::mathfunc::min {*}[dict get $trunk_span $member]])}]
            set high [expr {max($high, [tcl::mathfunc::max {*}[dict get $trunk_span $member]])}]
        }
    }
    set half 30
    if {[dict exists $trunk_half $net]} {set half [dict get $trunk_half $net]}
    foreach x [dict get $trunks $net] {
        vwire metal2 $x $low $high $half
        dict incr wire_length $net [expr {$high - $low}]
    }
    dict set trunk_top $net [list [lindex [dict get $trunks $net] 0] $high]
}

foreach group $groups {
    set lengths {}
    foreach net $group {lappend lengths "$net [format %.1f [expr {[dict get $wire_length $net] / 200.0}]]"}
    puts "wire length in um: [join $lengths {, }]"
}

# Port labels
foreach net $ports {
    if {[dict exists $trunk_top $net]} {
        lassign [dict get $trunk_top $net] x y
        box [expr {$x - 20}] [expr {$y - 60}] [expr {$x + 20}] [expr {$y - 20}]
        label $net c metal2
    } else {
        lassign [dict get $track_at $net] x y
        box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        label $net c metal3
    }
}

select top cell
set area [box values]
puts "ring_core: [expr {([lindex $area 2] - [lindex $area 0]) / 200.0}] x [expr {([lindex $area 3] - [lindex $area 1]) / 200.0}] um"
save ring_core
gds write ring_core.gds
quit -noprompt
