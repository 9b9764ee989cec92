set top ea
set cache [dict create]
set pins [dict create]
set tracks [dict create]
set drops {}

# HELPERS

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${upper}um
    paint $layer
}

# label texts and points, and the bounding box, of a generated cell
proc survey {cell} {
    load $cell
    select top cell
    set bounds [box values]
    box values -500um -500um 500um 500um
    select area label
    set found [dict create]
    foreach text [setlabel text] place [setlabel box] {
        set point [lrange $place 0 1]
        if {![dict exists $found $text] || [lsearch -exact [dict get $found $text] $point] < 0} {
            dict lappend found $text $point
        }
    }
    select clear
    return [list $found $bounds]
}

proc device {kind args} {
    global cache
    set key [list $kind {*}$args]
    if {![dict exists $cache $key]} {
        set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
        dict set cache $cell [survey $cell]
        dict set cache $key $cell
    }
    return [dict get $cache $key]
}

# one-finger MOS with its gate contact on the top or bottom side; S/D on Metal1 only
proc unit {kind w l side} {
    set topc [expr {$side eq "top"}]
    return [device $kind w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 topc $topc botc [expr {1 - $topc}]]
}

proc bounds {cell} {
    global cache
    return [lindex [dict get $cache $cell] 1]
}

proc width {cell} {
    lassign [bounds $cell] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# cell origin at (x, y); its labels become the instance's pins
proc put {name cell x y} {
    global cache pins top
    load $top
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    dict for {text points} [lindex [dict get $cache $cell] 0] {
        set moved {}
        foreach point $points {
            lappend moved [list [expr {[lindex $point 0] + $x}] [expr {[lindex $point 1] + $y}]]
        }
        dict set pins $name $text $moved
    }
}

# units left to right from x with a gap between bounding boxes; returns the right edge
proc row {x y gap units} {
    foreach {name cell} $units {
        lassign [bounds $cell] x1 y1 x2 y2
        put $name $cell [expr {$x - $x1}] $y
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [expr {$x - $gap}]
}

proc rowwidth {gap units} {
    set total [expr {-$gap}]
    foreach {name cell} $units {
        set total [expr {$total + [width $cell] + $gap}]
    }
    return $total
}

proc pin {name text {index 0}} {
    global pins
    return [lindex [dict get $pins $name $text] $index]
}

proc xof {name text {index 0}} {
    return [lindex [pin $name $text $index] 0]
}

# via with a pad on each of its metals, long along the metal's direction (Metal1 and Metal3 run
# vertically, Metal2 and Metal4 horizontally) and as wide as its wires, so that pads of two vias on
# one wire leave no notch and every via keeps its end enclosure
proc via {layer x y} {
    set pads [dict create metal1 {0.13 0.25} metal2 {0.25 0.19} metal3 {0.19 0.25} metal4 {0.25 0.19} metal5 {0.25 0.25}]
    set metals [dict create via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}]
    foreach metal [dict get $metals $layer] {
        lassign [dict get $pads $metal] dx dy
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y {half 0.25}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 track of a net
proc track {net y x1 x2} {
    global tracks
    rect metal2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    dict lappend tracks $net [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# terminal on Metal1 straight up or down to a track at y; drops to two tracks that would touch stop the run
proc tap {name text y {index 0}} {
    global drops
    lassign [pin $name $text $index] x y0
    set low [expr {min($y0, $y) - 0.25}]
    set high [expr {max($y0, $y) + 0.25}]
    foreach drop $drops {
        lassign $drop other x1 low1 high1 y1
        if {abs($x - $x1) < 0.7 && $low < $high1 && $low1 < $high && $y != $y1} {
            error "Metal1 of $name $text at x $x meets that of $other"
        }
    }
    lappend drops [list "$name $text" $x $low $high $y]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
    via via1 $x $y
}

# dummy: drain, gate and source joined in Metal1 at the gate contact, source to the rail
proc dummy {name rail} {
    lassign [pin $name D] xd yd
    lassign [pin $name S] xs ys
    lassign [pin $name G] xg yg
    rect metal1 [expr {$xd - 0.13}] [expr {$yg - 0.08}] [expr {$xs + 0.13}] [expr {$yg + 0.08}]
    rect metal1 [expr {$xd - 0.13}] $yd [expr {$xd + 0.13}] $yg
    rect metal1 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] $yg
    tap $name S $rail
}

# Metal3 trunk at x from y1 to y2, with a Via2 onto every track of the net that it crosses
proc trunk {net x y1 y2} {
    global tracks
    rect metal3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    set joined 0
    foreach entry [dict get $tracks $net] {
        lassign $entry y left right
        if {$y >= min($y1, $y2) && $y <= max($y1, $y2) && $x >= $left + 0.2 && $x <= $right - 0.2} {
            via via2 $x $y
            incr joined
        }
    }
    if {$joined == 0} {
        error "trunk of $net at $x meets no track"
    }
}

# Metal4 link at y from x1 to x2, with a Via3 at each end onto Metal3; with track set, the
# x1 end lands on a Metal2 track instead (Via2 and Via3 stacked)
proc link {y x1 x2 {track 0}} {
    rect metal4 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    if {$track} {
        via via2 $x1 $y
    }
    foreach x [list $x1 $x2] {
        via via3 $x $y
    }
}

# via stack from Metal2 up to Metal5 at a point
proc stack {x y} {
    foreach layer {via2 via3 via4} {
        via $layer $x $y
    }
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    pad metal5 $x $y 0.63
    pad metal6 $x $y 0.85
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# tap ring on the box's centre lines: p (substrate) or n (n-well inside).
# The kit's ring diffusion is 0.3 um wide, and its ThickGateOx then falls under TGO.f (0.86 um):
# the diffusion is widened to 0.5 um, and the n-well grown to keep NW.e1.
proc ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "p"} {
        sg13g2::hvsubconn_guard_draw
        set diffusion hvpsd
    } else {
        sg13g2::hvnwell_draw
        rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
        set diffusion hvnsd
    }
    rect $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    rect $diffusion [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    rect $diffusion [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# ring edge at x onto a track at y
proc ringtap {x y} {
    via via1 $x $y
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# UNIT CELLS
set pitch_gap 0.6
set p_low  [unit sg13_hv_pmos 10 4 bottom]
set p_high [unit sg13_hv_pmos 10 4 top]
set p_casc [unit sg13_hv_pmos 10 1 bottom]
set p_load [unit sg13_hv_pmos 10 4 top]
set n_sink [unit sg13_hv_nmos 15 20 bottom]
set n_casc [unit sg13_hv_nmos 10 1 top]
set p_ref10  [unit sg13_hv_pmos 5 10 top]
set p_nb10   [unit sg13_hv_pmos 5 10 bottom]
set p_tail   [unit sg13_hv_pmos 3 10 bottom]
set p_bc     [unit sg13_hv_pmos 10 1 bottom]
set p_br     [unit sg13_hv_pmos 1.4 4 bottom]
set n_il     [unit sg13_hv_nmos 8 8 bottom]
set n_r      [unit sg13_hv_nmos 2 8 bottom]
set n_i      [unit sg13_hv_nmos 8 4 bottom]
set n_ic     [unit sg13_hv_nmos 7 4 bottom]
set n_b      [unit sg13_hv_nmos 10 20 top]
set n_pb     [unit sg13_hv_nmos 3.5 32 top]
set n_bc     [unit sg13_hv_nmos 8.5 1 top]
set n_br     [unit sg13_hv_nmos 1.5 8 top]
set cc_unit  [device cap_cmim w 21.5 l 21.5]
set cf_unit  [device cap_cmim w 30 l 30]
set rf_unit  [device rhigh w 0.5 l 40 nx 10 guard 0 bar 0 vias 0]
load $top

set pitch 0.8      ;# track pitch in the channels
set margin 0.8     ;# device edge to the first track

# COLUMNS: input quad and PMOS bias on the left, the spine of bias trunks, NMOS and PMOS stacks
set x_left 6.0
set x_quad $x_left
set units_qlow [list DQ_1 $p_low MP2_1 $p_low MP2_2 $p_low MP1_1 $p_low MP1_2 $p_low MP1_3 $p_low MP1_4 $p_low MP2_3 $p_low MP2_4 $p_low DQ_2 $p_low]
set units_qhigh [list DQ_3 $p_high MP1_5 $p_high MP1_6 $p_high MP2_5 $p_high MP2_6 $p_high MP2_7 $p_high MP2_8 $p_high MP1_7 $p_high MP1_8 $p_high DQ_4 $p_high]
# upper quad row half a pitch to the right, so that the two rows' Metal1 drops into their shared
# channel never meet; the centroids of MP1 and MP2 stay together
set quad_shift [expr {([width $p_high] + $pitch_gap) / 2.0}]
set quad_ring_right [expr {$x_quad + $quad_shift + [rowwidth $pitch_gap $units_qhigh] + 1.5}]
set x_spine [expr {$quad_ring_right + 2.5}]
set spine [dict create NB $x_spine VBN [expr {$x_spine + 1.0}] VBP [expr {$x_spine + 2.0}] ISNK [expr {$x_spine + 3.0}]]
set x_spine_end [expr {$x_spine + 3.5}]
set nsc_ring_left [expr {$x_spine_end + 2.0}]

# NMOS BIAS (bottom): reference diodes, share mirror, limiter; cascode bias replicas
set y 2.0
set nbias_ring_bottom $y
set y [expr {$y + 1.0}]
foreach net {ISF ISENSE ISRC} {
    set gate_y($net) $y
    set y [expr {$y + $pitch}]
}
set units_low [list MNIL_1 $n_il MNIL_2 $n_il MNIL_3 $n_il MNIL_4 $n_il MNR $n_r MNRC $n_r MNI_1 $n_i MNI_2 $n_i MNIC $n_ic]
set y_low [expr {$y - $pitch + $margin - [lindex [bounds $n_il] 1]}]
set right_low [row $x_left $y_low $pitch_gap $units_low]
set y [expr {$y_low + [lindex [bounds $n_il] 3] + $margin}]
# lower row's tracks below the upper row's, VSS shared
foreach net {ISNK NIL ISRC ISENSE VSS NB VBP VBN RN} {
    set nb_y($net) $y
    set y [expr {$y + $pitch}]
}
set units_high [list MNB $n_b MNPB $n_pb MNBC_1 $n_bc MNBC_2 $n_bc MNBR $n_br]
set y_high [expr {$y - $pitch + $margin - [lindex [bounds $n_b] 1]}]
set right_high [row $x_left $y_high $pitch_gap $units_high]
set y [expr {$y_high + [lindex [bounds $n_b] 3] + $margin}]
foreach net {NB VBN} {
    set gate_y($net) $y
    set y [expr {$y + $pitch}]
}
set nbias_ring_top [expr {$y - $pitch + 1.0}]
set nbias_right [expr {max($right_low, $right_high) + 1.5}]

foreach {name d g s} {MNIL_1 ISNK ISRC NIL MNIL_2 ISNK ISRC NIL MNIL_3 ISNK ISRC NIL MNIL_4 ISNK ISRC NIL
                      MNR ISRC ISRC VSS MNRC ISNK ISRC VSS MNI_1 ISENSE ISENSE VSS MNI_2 ISENSE ISENSE VSS
                      MNIC NIL ISF VSS} {
    tap $name D $nb_y($d)
    tap $name S $nb_y($s)
    tap $name G $gate_y($g)
}
foreach {name d g s} {MNB NB NB VSS MNPB VBP NB VSS MNBC_1 VBN VBN RN MNBC_2 VBN VBN RN MNBR RN VBN VSS} {
    tap $name D $nb_y($d)
    tap $name S $nb_y($s)
    tap $name G $gate_y($g)
}

# spine between the input quad and the NMOS stack: NB, VBN, VBP, ISNK trunks
set x_isrc 4.0     ;# ISRC and ISENSE trunks left of the rows, down to their ports
set x_isense 5.0
set nbias_ring_left 3.0
set nbias_ring_right [expr {max($nbias_right, $x_spine_end + 1.0)}]

track VSS    $nb_y(VSS)    [expr {$nbias_ring_left}] $nbias_ring_right
track ISNK   $nb_y(ISNK)   [expr {[xof MNIL_1 D] - 0.4}] $x_spine_end
track ISRC   $nb_y(ISRC)   [expr {$x_isrc - 0.4}] [expr {[xof MNR D] + 0.4}]
track ISENSE $nb_y(ISENSE) [expr {$x_isense - 0.4}] [expr {[xof MNI_2 D] + 0.4}]
track NIL    $nb_y(NIL)    [expr {[xof MNIL_1 S] - 0.4}] [expr {[xof MNIC D] + 0.4}]
track NB     $nb_y(NB)     [expr {[xof MNB D] - 0.4}] $x_spine_end
track VBP    $nb_y(VBP)    [expr {[xof MNPB D] - 0.4}] $x_spine_end
track VBN    $nb_y(VBN)    [expr {[xof MNBC_1 D] - 0.4}] $x_spine_end
track RN     $nb_y(RN)     [expr {[xof MNBC_1 S] - 0.4}] [expr {[xof MNBR D] + 0.4}]
track ISRC   $gate_y(ISRC)   [expr {$x_isrc - 0.4}] [expr {[xof MNRC G] + 0.4}]
track NB     $gate_y(NB)     [expr {[xof MNB G] - 0.4}] $x_spine_end
track VBN    $gate_y(VBN)    [expr {[xof MNBC_1 G] - 0.4}] $x_spine_end
ring p $nbias_ring_left $nbias_ring_bottom $nbias_ring_right $nbias_ring_top
ringtap $nbias_ring_left $nb_y(VSS)
ringtap $nbias_ring_right $nb_y(VSS)

set y_vss_bottom 0.8
foreach x [list [expr {$nbias_ring_left + 3.0}] [expr {$nbias_ring_right - 3.0}]] {
    rect metal1 [expr {$x - 0.13}] $y_vss_bottom [expr {$x + 0.13}] $nbias_ring_bottom
    ringtap $x $y_vss_bottom
}

# ISENSE FILTER: RF as series bars of rhigh (LVS merges them), CF beside it
set x_rf [expr {$nsc_ring_left + 3.0 - [lindex [bounds $rf_unit] 0]}]
set y_rf [expr {5.0 - [lindex [bounds $rf_unit] 1]}]
put RF $rf_unit $x_rf $y_rf
load $top
set bars [llength [dict keys [dict get $pins RF] R1_*]]
for {set i 0} {$i < $bars - 1} {incr i} {
    set end [expr {$i % 2 == 0 ? "R1" : "R2"}]
    lassign [pin RF ${end}_$i] x1 y1
    lassign [pin RF ${end}_[expr {$i + 1}]] x2 y2
    rect metal1 [expr {$x1 - 0.23}] [expr {$y1 - 0.13}] [expr {$x2 + 0.23}] [expr {$y2 + 0.13}]
}
lassign [pin RF R2_0] x_rf_in y_rf_end
lassign [pin RF R2_[expr {$bars - 1}]] x_rf_out
track ISENSE $gate_y(ISENSE) [expr {$x_isense - 0.4}] [expr {$x_rf_in + 0.4}]
tap RF R2_0 $gate_y(ISENSE)
tap RF R2_[expr {$bars - 1}] $gate_y(ISF)

lassign [bounds $cf_unit] cx1 cy1 cx2 cy2
set x_cf [expr {$x_rf + [lindex [bounds $rf_unit] 2] + 4.0 - $cx1}]
set y_cf [expr {5.0 - $cy1}]
put CF $cf_unit $x_cf $y_cf
load $top
# top plate (C1) ISF: TopMetal1 from its centre to a via stack on the ISF track
lassign [pin CF C1] x_c1 y_c1
lassign [pin CF C2] x_c2 y_c2
set x_isf [expr {$x_cf + $cx1 - 2.0}]
track ISF $gate_y(ISF) [expr {[xof MNIC G] - 0.4}] [expr {$x_isf + 0.25}]
stack $x_isf $gate_y(ISF)
topvia $x_isf $gate_y(ISF)
rect metal6 [expr {$x_isf - 0.85}] [expr {$gate_y(ISF) - 0.85}] [expr {$x_isf + 0.85}] [expr {$y_c1 + 2.0}]
rect metal6 [expr {$x_isf - 0.85}] [expr {$y_c1 - 2.0}] $x_c1 [expr {$y_c1 + 2.0}]
# bottom plate (C2) VSS: Metal5 down from its edge to the bottom VSS track
rect metal5 [expr {$x_c2 - 0.5}] [expr {$y_vss_bottom - 0.25}] [expr {$x_c2 + 0.5}] $y_c2
stack $x_c2 $y_vss_bottom
track VSS $y_vss_bottom $nbias_ring_left [expr {$x_c2 + 0.25}]

# MILLER CAPS CC1..CC4: 2 x 2 units below the sinks, X2 rising to them through the sink row.
# Top plates (X2) joined by TopMetal1 across the row gap and over the upper row to the X2 stack;
# bottom plates (VOUT) by Metal5 across the column gap and, at the right, across the row gap.
lassign [bounds $cc_unit] ux1 uy1 ux2 uy2
set cc_pitch [expr {$ux2 - $ux1 + 2.0}]
set x_cc [expr {$x_cf + $cx2 + 3.0 + $cc_pitch - 1.0}]
set y_cc [expr {$nbias_ring_bottom + $cc_pitch - 1.0}]
foreach {name dx dy} {CC1 -1 -1 CC2 1 -1 CC3 -1 1 CC4 1 1} {
    put $name $cc_unit [expr {$x_cc + $dx * $cc_pitch / 2.0}] [expr {$y_cc + $dy * $cc_pitch / 2.0}]
}
load $top
set y_x2_stack [expr {$y_cc + $cc_pitch / 2.0 + $uy2 + 1.6}]
foreach {lower upper} {CC1 CC3 CC2 CC4} {
    lassign [pin $lower C1] x1 y1
    lassign [pin $upper C1] x2 y2
    rect metal6 [expr {$x1 - 1.5}] $y1 [expr {$x2 + 1.5}] $y2
}
rect metal6 [xof CC3 C1] [lindex [pin CC3 C1] 1] [xof CC4 C1] [expr {$y_x2_stack + 0.85}]
stack $x_cc $y_x2_stack
topvia $x_cc $y_x2_stack
foreach {left right} {CC1 CC2 CC3 CC4} {
    lassign [pin $left C2] x1 y1
    lassign [pin $right C2] x2 y2
    rect metal5 $x1 [expr {$y1 - 1.0}] $x2 [expr {$y2 + 1.0}]
}
lassign [pin CC2 C2] x_vout y1
lassign [pin CC4 C2] x2 y2
rect metal5 [expr {$x_vout - 0.5}] $y1 [expr {$x_vout + 0.5}] $y2
rect metal5 $x_vout [expr {$y_cc - 1.0}] [expr {$x_vout + 3.0}] [expr {$y_cc + 1.0}]

# SINKS AND NMOS CASCODES in one substrate ring
# sinks D A B B A D; cascodes D ABBA ABBA ABBA ABBA D; one channel between them holds X1, X2
set cf_top [expr {$y_cf + $cy2}]
set rf_top [expr {$y_rf + [lindex [bounds $rf_unit] 3]}]
set nsc_ring_bottom [expr {max($nbias_ring_top, $cf_top, $rf_top, $y_x2_stack + 0.85) + 2.0}]
set x_ns [expr {$nsc_ring_left + 1.5}]
set y [expr {$nsc_ring_bottom + 1.0}]
set gate_y(NB_SINK) $y
set y_ns [expr {$y + $margin - [lindex [bounds $n_sink] 1]}]
set units_sink [list DS_1 $n_sink MNS1_1 $n_sink MNS2_1 $n_sink MNS2_2 $n_sink MNS1_2 $n_sink DS_2 $n_sink]
set right_ns [row $x_ns $y_ns $pitch_gap $units_sink]
set x_mid [expr {($x_ns + $right_ns) / 2.0}]
set y [expr {$y_ns + [lindex [bounds $n_sink] 3] + $margin}]
# The sinks' tracks lie below the cascodes' (X2 is shared), so that the two rows' drops never
# cross; X1 gets a second track (X1B) for the cascodes.
foreach net {VSS X1 X2 X1B Y1 GATE VSSB} {
    set chan_y($net) $y
    set y [expr {$y + $pitch}]
}
set units_casc [list DC_1 $n_casc]
for {set k 0} {$k < 4} {incr k} {
    set a [expr {2 * $k + 1}]
    lappend units_casc MNC1_$a $n_casc MNC2_$a $n_casc MNC2_[expr {$a + 1}] $n_casc MNC1_[expr {$a + 1}] $n_casc
}
lappend units_casc DC_2 $n_casc
set y_nc [expr {$y - $pitch + $margin - [lindex [bounds $n_casc] 1]}]
set x_nc [expr {$x_mid - [rowwidth $pitch_gap $units_casc] / 2.0}]
set right_nc [row $x_nc $y_nc $pitch_gap $units_casc]
set gate_y(VBN_CASC) [expr {$y_nc + [lindex [bounds $n_casc] 3] + $margin}]
set nsc_ring_top [expr {$gate_y(VBN_CASC) + 1.0}]
set nsc_ring_right [expr {$right_ns + 1.5}]

foreach {name d} {MNS1_1 X1 MNS1_2 X1 MNS2_1 X2 MNS2_2 X2} {
    tap $name D $chan_y($d)
    tap $name S $chan_y(VSS)
    tap $name G $gate_y(NB_SINK)
}
for {set a 1} {$a <= 8} {incr a} {
    tap MNC1_$a D $chan_y(Y1)
    tap MNC1_$a S $chan_y(X1B)
    tap MNC1_$a G $gate_y(VBN_CASC)
    tap MNC2_$a D $chan_y(GATE)
    tap MNC2_$a S $chan_y(X2)
    tap MNC2_$a G $gate_y(VBN_CASC)
}
foreach name {DS_1 DS_2} {
    dummy $name $chan_y(VSS)
}
foreach name {DC_1 DC_2} {
    dummy $name $chan_y(VSSB)
}
ring p $nsc_ring_left $nsc_ring_bottom $nsc_ring_right $nsc_ring_top
track VSS $chan_y(VSS) $nsc_ring_left $nsc_ring_right
track VSS $chan_y(VSSB) $nsc_ring_left $nsc_ring_right
foreach y [list $chan_y(VSS) $chan_y(VSSB)] {
    ringtap $nsc_ring_left $y
    ringtap $nsc_ring_right $y
}
track NB $gate_y(NB_SINK) [expr {[dict get $spine NB] - 0.4}] [expr {[xof MNS1_2 G] + 0.4}]
track VBN $gate_y(VBN_CASC) [expr {[dict get $spine VBN] - 0.4}] [expr {[xof MNC1_8 G] + 0.4}]

# INPUT QUAD in its own well at TAIL: rows D AABBBBAA D over D BBAAAABB D, gates on the outer sides
set y_qlow [expr {$chan_y(VSS) - $margin - [lindex [bounds $p_low] 3]}]
row $x_quad $y_qlow $pitch_gap $units_qlow
set y_qhigh [expr {$chan_y(X2) + $margin - [lindex [bounds $p_high] 1]}]
row [expr {$x_quad + $quad_shift}] $y_qhigh $pitch_gap $units_qhigh
set quad_y(INP_LOW) [expr {$y_qlow + [lindex [bounds $p_low] 1] - $margin}]
set quad_y(INN_LOW) [expr {$quad_y(INP_LOW) - $pitch}]
set quad_y(INN_HIGH) [expr {$y_qhigh + [lindex [bounds $p_high] 3] + $margin}]
set quad_y(INP_HIGH) [expr {$quad_y(INN_HIGH) + $pitch}]
set quad_ring_left [expr {$x_quad - 1.5}]
set quad_ring_bottom [expr {$quad_y(INN_LOW) - 1.0}]
set quad_ring_top [expr {$quad_y(INP_HIGH) + 1.0}]
for {set a 1} {$a <= 8} {incr a} {
    set side [expr {$a <= 4 ? "LOW" : "HIGH"}]
    tap MP1_$a D $chan_y(X1)
    tap MP1_$a S $chan_y(VSS)
    tap MP1_$a G $quad_y(INP_$side)
    tap MP2_$a D $chan_y(X2)
    tap MP2_$a S $chan_y(VSS)
    tap MP2_$a G $quad_y(INN_$side)
}
foreach name {DQ_1 DQ_2 DQ_3 DQ_4} {
    dummy $name $chan_y(VSS)
}
ring n $quad_ring_left $quad_ring_bottom $quad_ring_right $quad_ring_top
track TAIL $chan_y(VSS) $quad_ring_left $quad_ring_right
ringtap $quad_ring_left $chan_y(VSS)
ringtap $quad_ring_right $chan_y(VSS)
set x_inp 2.5
set x_inn 1.5
foreach {side first last} {LOW 1 4 HIGH 5 8} {
    set right [expr {max([xof MP1_$first G], [xof MP1_$last G], [xof MP2_$first G], [xof MP2_$last G]) + 0.4}]
    track INP $quad_y(INP_$side) [expr {$x_inp - 0.4}] $right
    track INN $quad_y(INN_$side) [expr {$x_inn - 0.4}] $right
}
trunk INP $x_inp $quad_y(INP_LOW) $quad_y(INP_HIGH)
trunk INN $x_inn $quad_y(INN_LOW) $quad_y(INN_HIGH)

# X1, X2 run straight from the quad to the sinks and cascodes; X2 down to the Miller caps
track X1 $chan_y(X1) [expr {$quad_ring_left + 1.0}] [expr {max([xof MNC1_8 S], [xof MNS1_2 D]) + 0.4}]
track X2 $chan_y(X2) [expr {$quad_ring_left + 1.0}] [expr {max([xof MNC2_8 S], [xof MNS2_2 D], $x_cc) + 0.4}]
trunk X2 $x_cc $y_x2_stack $chan_y(X2)
track X1 $chan_y(X1B) [expr {[xof MNC1_1 S] - 0.4}] [expr {[xof MNC1_8 S] + 0.4}]
foreach x [list [expr {[xof MNC1_1 S] + 1.0}] [expr {[xof MNC1_8 S] - 1.0}]] {
    trunk X1 $x $chan_y(X1) $chan_y(X1B)
}

# PMOS CASCODES AND LOADS in one VIN well: cascodes D ABBA x4 D over VBP; loads D ABBA x4 D below Y1
set y [expr {$nsc_ring_top + 4.0}]
set pstack_ring_bottom $y
set y [expr {$y + 1.0}]
set gate_y(VBP_CASC) $y
set units_pc [list DPC_1 $p_casc]
set units_pl [list DPL_1 $p_load]
for {set k 0} {$k < 4} {incr k} {
    set a [expr {2 * $k + 1}]
    set b [expr {$a + 1}]
    lappend units_pc MPC1_$a $p_casc MPC2_$a $p_casc MPC2_$b $p_casc MPC1_$b $p_casc
    lappend units_pl MPL1_$a $p_load MPL2_$a $p_load MPL2_$b $p_load MPL1_$b $p_load
}
lappend units_pc DPC_2 $p_casc
lappend units_pl DPL_2 $p_load
set y_pc [expr {$y + $margin - [lindex [bounds $p_casc] 1]}]
set x_pc [expr {$x_mid - [rowwidth $pitch_gap $units_pc] / 2.0}]
row $x_pc $y_pc $pitch_gap $units_pc
set y [expr {$y_pc + [lindex [bounds $p_casc] 3] + $margin}]
# cascodes' tracks below the loads' (VIN shared); Z1, Z2 twice
foreach net {Y1 GATE Z1 Z2 VIN Z1B Z2B} {
    set top_y($net) $y
    set y [expr {$y + $pitch}]
}
set y_pl [expr {$y - $pitch + $margin - [lindex [bounds $p_load] 1]}]
set x_pl [expr {$x_mid - [rowwidth $pitch_gap $units_pl] / 2.0}]
set right_pl [row $x_pl $y_pl $pitch_gap $units_pl]
set gate_y(Y1_LOAD) [expr {$y_pl + [lindex [bounds $p_load] 3] + $margin}]
set pstack_ring_top [expr {$gate_y(Y1_LOAD) + 1.0}]
set pstack_ring_left [expr {$x_pl - 1.5}]
set pstack_ring_right [expr {$right_pl + 1.5}]

for {set a 1} {$a <= 8} {incr a} {
    foreach {side drain} {1 Y1 2 GATE} {
        tap MPC${side}_$a D $top_y($drain)
        tap MPC${side}_$a S $top_y(Z$side)
        tap MPC${side}_$a G $gate_y(VBP_CASC)
        tap MPL${side}_$a D $top_y(Z${side}B)
        tap MPL${side}_$a S $top_y(VIN)
        tap MPL${side}_$a G $gate_y(Y1_LOAD)
    }
}
foreach name {DPC_1 DPC_2 DPL_1 DPL_2} {
    dummy $name $top_y(VIN)
}
ring n $pstack_ring_left $pstack_ring_bottom $pstack_ring_right $pstack_ring_top
track VIN $top_y(VIN) $pstack_ring_left $pstack_ring_right
ringtap $pstack_ring_left $top_y(VIN)
ringtap $pstack_ring_right $top_y(VIN)
# VBP reaches the spine on Metal4: a Metal2 track there would run beside the PMOS bias tracks
set x_vbp_casc [expr {[xof MPC1_1 G] - 1.0}]
track VBP $gate_y(VBP_CASC) [expr {$x_vbp_casc - 0.4}] [expr {[xof MPC1_8 G] + 0.4}]
link $gate_y(VBP_CASC) $x_vbp_casc [dict get $spine VBP] 1
foreach net {Z1 Z2} {
    track $net $top_y($net) [expr {[xof MPC1_1 S] - 0.4}] [expr {[xof MPC1_8 S] + 0.4}]
    track $net $top_y(${net}B) [expr {[xof MPL1_1 D] - 0.4}] [expr {[xof MPL1_8 D] + 0.4}]
}
foreach side {1 2} {
    foreach x [list [expr {[xof MPC${side}_1 S] + 1.0}] [expr {[xof MPC${side}_8 S] - 1.0}]] {
        trunk Z$side $x $top_y(Z$side) $top_y(Z${side}B)
    }
}

# Y1 and GATE: channel under the cascodes up to the channel between PMOS cascodes and loads
set x_y1 [expr {$x_mid - 3.0}]
set x_gate [expr {$x_mid + 3.0}]
track Y1 $chan_y(Y1) [expr {[xof MNC1_1 D] - 0.4}] [expr {[xof MNC1_8 D] + 0.4}]
track GATE $chan_y(GATE) [expr {[xof MNC2_1 D] - 0.4}] [expr {[xof MNC2_8 D] + 0.4}]
track Y1 $top_y(Y1) [expr {[xof MPC1_1 D] - 0.4}] [expr {[xof MPC1_8 D] + 0.4}]
track GATE $top_y(GATE) [expr {[xof MPC2_1 D] - 0.4}] [expr {[xof MPC2_8 D] + 0.4}]
track Y1 $gate_y(Y1_LOAD) [expr {[xof MPL1_1 G] - 0.4}] [expr {[xof MPL1_8 G] + 0.4}]
trunk Y1 $x_y1 $chan_y(Y1) $gate_y(Y1_LOAD)
set y_top [expr {$pstack_ring_top + 3.0}]
trunk GATE $x_gate $chan_y(GATE) [expr {$y_top + 1.5}]

# PMOS BIAS in a VIN well above the quad: MPNB MPT MPBC MPBR under MPB MPB MPN MPN
set y [expr {$quad_ring_top + 4.5}]
set pbias_ring_bottom $y
set y [expr {$y + 1.0}]
foreach net {ISNK VBP} {
    set pgate_y($net) $y
    set y [expr {$y + $pitch}]
}
set units_pbl [list MPNB $p_nb10 MPT $p_tail MPBC $p_bc MPBR $p_br]
set units_pbh [list MPB_1 $p_ref10 MPB_2 $p_ref10 MPN_1 $p_ref10 MPN_2 $p_ref10]
set y_pbl [expr {$y - $pitch + $margin - [lindex [bounds $p_nb10] 1]}]
set right_pbl [row $x_quad $y_pbl $pitch_gap $units_pbl]
set y [expr {$y_pbl + [lindex [bounds $p_nb10] 3] + $margin}]
# lower row's tracks below the upper row's, VIN shared
foreach net {VBN TAIL VBP RP VIN ISNK NB} {
    set pb_y($net) $y
    set y [expr {$y + $pitch}]
}
set y_pbh [expr {$y - $pitch + $margin - [lindex [bounds $p_ref10] 1]}]
set right_pbh [row $x_quad $y_pbh $pitch_gap $units_pbh]
set pgate_y(ISNK_HIGH) [expr {$y_pbh + [lindex [bounds $p_ref10] 3] + $margin}]
set pbias_ring_top [expr {$pgate_y(ISNK_HIGH) + 1.0}]
set pbias_ring_left $quad_ring_left
set pbias_ring_right [expr {max($right_pbl, $right_pbh) + 1.5}]

foreach {name d g s} {MPNB VBN ISNK VIN MPT TAIL ISNK VIN MPBC VBP VBP RP MPBR RP VBP VIN} {
    tap $name D $pb_y($d)
    tap $name S $pb_y($s)
    tap $name G $pgate_y($g)
}
foreach {name d} {MPB_1 ISNK MPB_2 ISNK MPN_1 NB MPN_2 NB} {
    tap $name D $pb_y($d)
    tap $name S $pb_y(VIN)
    tap $name G $pgate_y(ISNK_HIGH)
}
ring n $pbias_ring_left $pbias_ring_bottom $pbias_ring_right $pbias_ring_top
track VIN $pb_y(VIN) $pbias_ring_left $pbias_ring_right
ringtap $pbias_ring_left $pb_y(VIN)
ringtap $pbias_ring_right $pb_y(VIN)
track ISNK $pgate_y(ISNK) [expr {[xof MPNB G] - 0.4}] $x_spine_end
track VBP $pgate_y(VBP) [expr {[xof MPBC G] - 0.4}] $x_spine_end
track ISNK $pgate_y(ISNK_HIGH) [expr {[xof MPB_1 G] - 0.4}] $x_spine_end
track ISNK $pb_y(ISNK) [expr {[xof MPB_1 D] - 0.4}] $x_spine_end
track NB $pb_y(NB) [expr {[xof MPN_1 D] - 0.4}] $x_spine_end
track VBN $pb_y(VBN) [expr {[xof MPNB D] - 0.4}] $x_spine_end
track VBP $pb_y(VBP) [expr {[xof MPBC D] - 0.4}] $x_spine_end
track TAIL $pb_y(TAIL) [expr {[xof MPT D] - 0.4}] [expr {[xof MPT D] + 0.4}]
track RP $pb_y(RP) [expr {[xof MPBC S] - 0.4}] [expr {[xof MPBR D] + 0.4}]
trunk TAIL [xof MPT D] $chan_y(VSS) $pb_y(TAIL)

# SPINE AND RAILS
foreach {net y_low y_high} [list NB $nb_y(NB) $pb_y(NB) VBN $nb_y(VBN) $pb_y(VBN) \
                              VBP $nb_y(VBP) [expr {max($pb_y(VBP), $gate_y(VBP_CASC))}] ISNK 0.0 $pgate_y(ISNK_HIGH)] {
    trunk $net [dict get $spine $net] $y_low $y_high
}
trunk ISRC $x_isrc 0.0 $nb_y(ISRC)
trunk ISENSE $x_isense 0.0 $nb_y(ISENSE)
set x_vss [expr {$nsc_ring_left + 1.0}]
trunk VSS $x_vss $y_vss_bottom $chan_y(VSS)
set x_vin_left [expr {$pbias_ring_left + 1.0}]
set x_vin_right [expr {$pstack_ring_right - 1.0}]
trunk VIN $x_vin_left $pb_y(VIN) $y_top
trunk VIN $x_vin_right $top_y(VIN) $y_top
link $y_top $x_vin_left $x_vin_right

# PORTS
port_label VIN metal4 [expr {$x_vin_left + 2.0}] $y_top
port_label VSS metal2 [expr {$nbias_ring_left + 1.5}] $y_vss_bottom
port_label INP metal3 $x_inp [expr {($quad_y(INP_LOW) + $quad_y(INP_HIGH)) / 2.0}]
port_label INN metal3 $x_inn [expr {($quad_y(INN_LOW) + $quad_y(INN_HIGH)) / 2.0}]
port_label GATE metal3 $x_gate [expr {$y_top + 1.0}]
port_label VOUT metal5 [expr {$x_vout + 2.5}] $y_cc
port_label ISNK metal3 [dict get $spine ISNK] 0.3
port_label ISRC metal3 $x_isrc 0.3
port_label ISENSE metal3 $x_isense 0.3

writeall force
load $top
gds write $top.gds
quit -noprompt
