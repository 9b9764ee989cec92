set top ea
set cache [dict create]
set pins [dict create]
set tracks [dict create]
set drops {}
set serial [dict create]
set slot [dict create]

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

# rppd bars side by side; bar ends are labelled R1_i (top) and R2_i (bottom)
proc bars {w l count} {
    return [device rppd w $w l $l nx $count guard 0 bar 0 vias 0]
}

# a label's point in a generated cell
proc mark {cell text} {
    global cache
    return [lindex [dict get [lindex [dict get $cache $cell] 0] $text] 0]
}

proc span {first last} {
    set numbers {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend numbers $k
    }
    return $numbers
}

proc bounds {cell} {
    global cache
    return [lindex [dict get $cache $cell] 1]
}

proc height {cell} {
    lassign [bounds $cell] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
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

# units left to right from x, each with its lower (bottom) or upper (top) edge at y; returns the right edge
proc row {x y align units} {
    global gap
    foreach {name cell} $units {
        lassign [bounds $cell] x1 y1 x2 y2
        set base [expr {$align eq "bottom" ? $y - $y1 : $y - $y2}]
        put $name $cell [expr {$x - $x1}] $base
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return [expr {$x - $gap}]
}

proc tallest {units} {
    set most 0
    foreach {name cell} $units {
        set most [expr {max($most, [height $cell])}]
    }
    return $most
}

# row units from letters, each letter a device name and its unit; fingers numbered on across rows
proc pattern {letters map} {
    global serial
    set units {}
    foreach letter [split $letters ""] {
        lassign [dict get $map $letter] prefix cell
        dict incr serial $prefix
        lappend units ${prefix}_[dict get $serial $prefix] $cell
    }
    return $units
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

# channel slots from y up: the lower row's nets, then the upper row's; a net that ends the lower
# list and starts the upper one gets one slot. Returns the last slot.
proc channel {name y lower upper} {
    global slot pitch
    foreach net $lower {
        dict set slot $name lower $net $y
        set y [expr {$y + $pitch}]
    }
    if {[llength $lower] && [lindex $upper 0] eq [lindex $lower end]} {
        set y [expr {$y - $pitch}]
    }
    foreach net $upper {
        dict set slot $name upper $net $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

proc at {name side net} {
    global slot
    return [dict get $slot $name $side $net]
}

# a track in every slot of a channel
proc lanes {name x1 x2} {
    global slot
    set drawn {}
    foreach side {lower upper} {
        if {![dict exists $slot $name $side]} {
            continue
        }
        dict for {net y} [dict get $slot $name $side] {
            if {$y ni $drawn} {
                track $net $y $x1 $x2
                lappend drawn $y
            }
        }
    }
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

# drains and sources of a row to its side of a channel, gates to their tracks; a unit that is not
# in the device table is a dummy, tied to the rail
proc hook {units name side gates rail} {
    global devices
    foreach {unit cell} $units {
        set prefix [lindex [split $unit _] 0]
        if {![dict exists $devices $prefix]} {
            dummy $unit [at $name $side $rail]
            continue
        }
        lassign [dict get $devices $prefix] drain gate source
        tap $unit D [at $name $side $drain]
        tap $unit S [at $name $side $source]
        tap $unit G [dict get $gates $gate]
    }
}

# bars of a resistor cell in series in the given order, joined alternately at the bottom and top
# ends so that the chain starts and ends at the top: Metal1 between neighbours, Metal2 over others
proc chain {name order} {
    set end R2
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        lassign [pin $name ${end}_$a] x1 y
        lassign [pin $name ${end}_$b] x2
        if {abs($a - $b) == 1} {
            rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.13}]
        } else {
            via via1 $x1 $y
            via via1 $x2 $y
            rect metal2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        }
        set end [expr {$end eq "R2" ? "R1" : "R2"}]
    }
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
    if {$joined < 2} {
        error "trunk of $net at $x joins $joined tracks"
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

# ring's left and right edges onto tracks
proc ringtaps {x1 x2 ys} {
    foreach y $ys {
        via via1 $x1 $y
        via via1 $x2 $y
    }
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES: drain, gate, source
set devices [dict create \
    MP1 {X1 INP TAIL} MP2 {X2 INN TAIL} \
    MNS1 {X1 ISRC S1} MNS2 {X2 ISRC S2} MNB {ISRC ISRC SB} MNPB {VBP ISRC SP} \
    MNC1 {Y1 VBN X1} MNC2 {GATE VBN X2} MNBC {VBN VBN RN} MNBR {RN VBN SR} \
    MPC1 {Y1 VBP Z1} MPC2 {GATE VBP Z2} MPBC {VBP VBP RP} \
    MPL1 {Z1 Y1 P1} MPL2 {Z2 Y1 P2} MPBR {RP VBP PR} \
    MPB {ISNK ISNK VIN} MPT {TAIL ISNK VIN} MPNB {VBN ISNK VIN} \
    MNPBK {VBP KPG SPK} MSPK {KPG PRE ISRC} MSPD {KPG PREB VSS} \
    MPBRK {RPK VBP PRK} MPBCK {VBP KCG RPK} MSCK {KCG PREB VBP} MSCU {KCG PRE VIN}]

# UNIT CELLS
set p_up    [unit sg13_hv_pmos 10 5 top]
set p_down  [unit sg13_hv_pmos 10 5 bottom]
set p_br    [unit sg13_hv_pmos 4 3 bottom]
set p_casc  [unit sg13_hv_pmos 10 1.5 bottom]
set p_bc    [unit sg13_hv_pmos 4.6 1.5 bottom]
set p_b     [unit sg13_hv_pmos 5 10 top]
set p_t     [unit sg13_hv_pmos 4 10 top]
set p_nb    [unit sg13_hv_pmos 2.5 10 top]
set n_sink  [unit sg13_hv_nmos 17 11 bottom]
set n_b     [unit sg13_hv_nmos 8 11 bottom]
set n_pb    [unit sg13_hv_nmos 8 11 bottom]
set n_casc  [unit sg13_hv_nmos 9 1 top]
set n_bc    [unit sg13_hv_nmos 0.6 4 top]
set n_br    [unit sg13_hv_nmos 1.5 8 top]
set n_spk   [unit sg13_hv_nmos 1 0.45 top]
set n_spd   [unit sg13_hv_nmos 0.5 4 top]
set p_sck   [unit sg13_hv_pmos 1 0.5 bottom]
set p_scu   [unit sg13_hv_pmos 0.5 4 bottom]
set r_source [bars 4 42 16]
set r_bias   [bars 0.5 25 56]
set r_load   [bars 4 50 4]
set r_lr     [bars 0.5 50 2]
set r_pbk    [bars 0.5 19.45 6]
set r_lrk    [bars 1.5 50 2]
set cc_unit  [device cap_cmim w 22.2 l 22.2]
load $top

set gap 0.6        ;# between unit bounding boxes in a row
set pitch 0.8      ;# track pitch in the channels
set margin 0.8     ;# device edge to the first track
set nmos_ring_left 3.0
set x_port 1.0     ;# ports on track ends left of the rings

# SOURCE RESISTORS below the NMOS ring, upper ends in line
# RS1, RS2: 8 bars of 42 um each, ABBA; RB, RPB, RBR: 14, 14 and 28 bars of 25 um; RPBK: 6 bars of 19.45 um
set y_head 32.0
set x [expr {$nmos_ring_left + 1.0}]
foreach {name cell} [list RS $r_source RBIAS $r_bias RPBK $r_pbk] {
    lassign [bounds $cell] x1 y1 x2 y2
    put $name $cell [expr {$x - $x1}] [expr {$y_head - [lindex [mark $cell R1_0] 1]}]
    set x [expr {$x + $x2 - $x1 + 3.0}]
}
set x_bars_right $x
load $top
chain RS {0 3 4 7 8 11 12 15}
chain RS {1 2 5 6 9 10 13 14}
chain RBIAS [span 0 13]
chain RBIAS [span 14 27]
chain RBIAS [span 28 55]
chain RPBK [span 0 5]
set y [channel RES [expr {$y_head + 1.2}] {VSS S1 S2 SB SP SR SPK} {}]
foreach {bar net} {0 S1 1 S2 14 VSS 15 VSS} {
    tap RS R1_$bar [at RES lower $net]
}
foreach {bar net} {0 SB 13 VSS 14 SP 27 VSS 28 SR 55 VSS} {
    tap RBIAS R1_$bar [at RES lower $net]
}
foreach {bar net} {0 SPK 5 VSS} {
    tap RPBK R1_$bar [at RES lower $net]
}
lanes RES $x_port $x_bars_right

# NMOS RING: sinks and MNPBK (gates down) under the channel; pair, replica, cascodes and switches over it
set nmos_ring_bottom [expr {$y + 1.5}]
set gate_sink [expr {$nmos_ring_bottom + 1.0}]
set y_sink [expr {$gate_sink + $margin}]
set units_sink [pattern dbABBAABBApkkkd [dict create d [list DS $n_sink] b [list MNB $n_b] p [list MNPB $n_pb] \
                                            k [list MNPBK $n_pb] A [list MNS1 $n_sink] B [list MNS2 $n_sink]]]
set right_sink [row [expr {$nmos_ring_left + 1.5}] $y_sink bottom $units_sink]
set y [expr {$y_sink + [tallest $units_sink] + $margin}]
set y [channel X $y {VSS S1 S2 SB SP SPK ISRC VBP X1 X2} {}]
# the input pair's well ring runs between the two halves of the channel
set pair_ring_bottom [expr {$y + 1.0}]
set y [channel X [expr {$y + 2.0}] {} {X1 X2 TAIL Y1 GATE VSS VBN RN SR KPG PREB PRE}]
set y_upper [expr {$y + $margin}]

# input pair D ABBAABBAABBA D in its own well at TAIL
set pair_ring_left [expr {$nmos_ring_left + 3.0}]
set units_pair [pattern dABBAABBAABBAd [dict create d [list DP $p_up] A [list MP1 $p_up] B [list MP2 $p_up]]]
set right_pair [row [expr {$pair_ring_left + 1.5}] $y_upper bottom $units_pair]
set pair_ring_right [expr {$right_pair + 1.5}]
set units_replica [list MNBC_1 $n_bc MNBR_1 $n_br]
set right_replica [row [expr {$pair_ring_right + 3.5}] $y_upper bottom $units_replica]
set units_ncasc [pattern dABBAABBAd [dict create d [list DC $n_casc] A [list MNC1 $n_casc] B [list MNC2 $n_casc]]]
set right_ncasc [row [expr {$right_replica + $gap}] $y_upper bottom $units_ncasc]
set right_switch [row [expr {$right_ncasc + $gap}] $y_upper bottom [list MSPK_1 $n_spk MSPD_1 $n_spd]]
set y_inp [expr {$y_upper + [tallest $units_pair] + $margin}]
set y_inn [expr {$y_inp + $pitch}]
set pair_ring_top [expr {$y_inn + 1.0}]
set nmos_ring_top [expr {$pair_ring_top + 3.0}]
set nmos_ring_right [expr {max($right_sink, $right_switch) + 1.5}]

# terminals, tracks and rings
hook $units_sink X lower [dict create ISRC $gate_sink KPG $gate_sink] VSS
hook $units_pair X upper [dict create INP $y_inp INN $y_inn] TAIL
hook [concat $units_replica $units_ncasc] X upper [dict create VBN $y_inp] VSS
# start-up switches
foreach {unit text y} [list MSPK_1 D [at X upper KPG] MSPK_1 S [at X lower ISRC] MSPK_1 G $y_inp \
                           MSPD_1 D [at X upper KPG] MSPD_1 S [at X upper VSS] MSPD_1 G $y_inn] {
    tap $unit $text $y
}
lanes X $nmos_ring_left $nmos_ring_right
track ISRC $gate_sink $x_port [expr {[xof MNPB_1 G] + 0.4}]
track KPG $gate_sink [expr {[xof MNPBK_1 G] - 0.4}] [expr {[xof MNPBK_3 G] + 0.4}]
foreach net {PREB PRE} {
    track $net [at X upper $net] $x_port $nmos_ring_left
}
track INP $y_inp $x_port $right_pair
track INN $y_inn $x_port $right_pair
track VBN $y_inp [expr {[xof MNBC_1 G] - 0.4}] $right_ncasc
ring n $pair_ring_left $pair_ring_bottom $pair_ring_right $pair_ring_top
ringtaps $pair_ring_left $pair_ring_right [at X upper TAIL]
ring p $nmos_ring_left $nmos_ring_bottom $nmos_ring_right $nmos_ring_top
ringtaps $nmos_ring_left $nmos_ring_right [list [at X lower VSS] [at X upper VSS]]

# MILLER CAPS CC1..CC3 in a column right of the NMOS cascodes, CC2 level with the X2 track
# Top plates (X2) joined in TopMetal1, bottom plates (VOUT) in Metal5 along their right edges.
lassign [bounds $cc_unit] ux1 uy1 ux2 uy2
set caps_pitch [expr {$uy2 - $uy1 + 2.0}]
set y_x2_track [at X lower X2]
set x_stack [expr {$nmos_ring_right + 2.2}]
set x_caps [expr {$nmos_ring_right + 4.5 - $ux1}]
foreach {name k} {CC1 -1 CC2 0 CC3 1} {
    put $name $cc_unit $x_caps [expr {$y_x2_track + $k * $caps_pitch}]
}
load $top
track X2 $y_x2_track $nmos_ring_right [expr {$x_stack + 0.25}]
stack $x_stack $y_x2_track
topvia $x_stack $y_x2_track
rect metal6 [expr {$x_stack - 0.85}] [expr {$y_x2_track - 2.0}] [xof CC2 C1] [expr {$y_x2_track + 2.0}]
rect metal6 [expr {[xof CC1 C1] - 1.5}] [lindex [pin CC1 C1] 1] [expr {[xof CC3 C1] + 1.5}] [lindex [pin CC3 C1] 1]
lassign [pin CC1 C2] x_vout y_vout_low
set y_vout_high [lindex [pin CC3 C2] 1]
rect metal5 [expr {$x_vout - 0.5}] $y_vout_low [expr {$x_vout + 0.5}] $y_vout_high

# PMOS STACK: three VIN rings on shared edges, so that no P+ lies beyond 20 um of a well tie (LU.a)
# ring A: cascodes D ABBA x7 AB D, MPBC, MPBCK and the start-up switches (gates down), loads (gates up)
# ring B: loads (gates down), loads (gates up); ring C: loads, MPBR and MPBRK (gates down), PMOS bias (gates up)
set pmos_ring_left $nmos_ring_left
set x_pmos [expr {$pmos_ring_left + 1.5}]
set load_up [dict create d [list DL $p_up] A [list MPL1 $p_up] B [list MPL2 $p_up]]
set load_down [dict create d [list DL $p_down] A [list MPL1 $p_down] B [list MPL2 $p_down]]
set ring_a [expr {$nmos_ring_top + 4.0}]
set gate_vbp [expr {$ring_a + 1.0}]
set units_pcasc [pattern d[string repeat ABBA 7]ABdckkksu [dict create d [list DPC $p_casc] A [list MPC1 $p_casc] \
                           B [list MPC2 $p_casc] c [list MPBC $p_bc] k [list MPBCK $p_bc] s [list MSCK $p_sck] \
                           u [list MSCU $p_scu]]]
set right_pcasc [row $x_pmos [expr {$gate_vbp + $margin}] bottom $units_pcasc]
set y [channel C1 [expr {$gate_vbp + 2 * $margin + [tallest $units_pcasc]}] \
           {VIN Y1 GATE VBP RP RPK KCG Z2 Z1} {Z1 Z2 P1 P2 VIN}]
set units_l1 [pattern dABBAABBAABBAABd $load_up]
set right_l1 [row $x_pmos [expr {$y + $margin}] bottom $units_l1]
set gate_l1 [expr {$y + 2 * $margin + [tallest $units_l1]}]
set ring_b [expr {$gate_l1 + 1.0}]

set gate_l2 [expr {$ring_b + 1.0}]
set units_l2 [pattern dBAABBAABBAABBAd $load_down]
row $x_pmos [expr {$gate_l2 + $margin}] bottom $units_l2
set y [channel C2 [expr {$gate_l2 + 2 * $margin + [tallest $units_l2]}] {VIN P1 P2 Z2 Z1} {Z1 Z2 P1 P2 VIN}]
set units_l3 [pattern dABBAABBAABBAABd $load_up]
row $x_pmos [expr {$y + $margin}] bottom $units_l3
set gate_l3 [expr {$y + 2 * $margin + [tallest $units_l3]}]
set ring_c [expr {$gate_l3 + 1.0}]

set gate_l4 [expr {$ring_c + 1.0}]
set units_l4 [concat [pattern dBAABBAABBAABBAd $load_down] \
                    [pattern rkkk [dict create r [list MPBR $p_br] k [list MPBRK $p_br]]]]
set right_l4 [row $x_pmos [expr {$gate_l4 + $margin}] bottom $units_l4]
set y [channel C3 [expr {$gate_l4 + 2 * $margin + [tallest $units_l4]}] {Z1 Z2 RP PR RPK PRK P2 P1 VIN} {VIN ISNK TAIL VBN}]
set units_pbias [list MPB_1 $p_b MPT_1 $p_t MPNB_1 $p_nb]
row $x_pmos [expr {$y + $margin}] bottom $units_pbias
set gate_pbias [expr {$y + 2 * $margin + [tallest $units_pbias]}]
set ring_top [expr {$gate_pbias + 1.0}]
set pmos_ring_right [expr {max($right_pcasc, $right_l1, $right_l4) + 1.5}]

# terminals, tracks and rings
hook $units_pcasc C1 lower [dict create VBP $gate_vbp KCG $gate_vbp PREB $gate_vbp PRE $gate_vbp] VIN
hook $units_l1 C1 upper [dict create Y1 $gate_l1] VIN
hook $units_l2 C2 lower [dict create Y1 $gate_l2] VIN
hook $units_l3 C2 upper [dict create Y1 $gate_l3] VIN
hook $units_l4 C3 lower [dict create Y1 $gate_l4 VBP $gate_l4] VIN
hook $units_pbias C3 upper [dict create ISNK $gate_pbias] VIN
foreach name {C1 C2 C3} {
    lanes $name $pmos_ring_left $pmos_ring_right
}
# ring A gate segments
set x_preb [expr {[xof MSCK_1 G] + 1.0}]
set x_pre [expr {[xof MSCU_1 G] + 1.0}]
track VBP $gate_vbp $pmos_ring_left [expr {[xof MPBC_1 G] + 0.4}]
track KCG $gate_vbp [expr {[xof MPBCK_1 G] - 0.4}] [expr {[xof MPBCK_3 G] + 0.4}]
track PREB $gate_vbp [expr {[xof MSCK_1 G] - 0.4}] [expr {$x_preb + 0.4}]
track PRE $gate_vbp [expr {[xof MSCU_1 G] - 0.4}] [expr {$x_pre + 0.4}]
foreach y [list $gate_l1 $gate_l2 $gate_l3] {
    track Y1 $y $pmos_ring_left $pmos_ring_right
}
# MPBR's gate is VBP: the last Y1 track stops over the end dummy, where a VBP trunk comes up
set x_vbp [expr {[xof MPBR_1 G] - 4.0}]
track Y1 $gate_l4 $pmos_ring_left [expr {$x_vbp - 0.8}]
track VBP $gate_l4 [expr {$x_vbp - 0.3}] [expr {[xof MPBRK_3 G] + 0.4}]
track ISNK $gate_pbias $x_port [expr {[xof MPNB_1 G] + 0.4}]
track GATE [at C1 lower GATE] $x_port $pmos_ring_left
track VIN [at C3 lower VIN] $x_port $pmos_ring_left
foreach {low high} [list $ring_a $ring_b $ring_b $ring_c $ring_c $ring_top] {
    ring n $pmos_ring_left $low $pmos_ring_right $high
}
ringtaps $pmos_ring_left $pmos_ring_right [list [at C1 lower VIN] [at C1 upper VIN] [at C2 lower VIN] [at C2 upper VIN] \
                                                 [at C3 lower VIN]]

# LOAD RESISTORS right of ring C, upper ends under C3
# RL1, RL2: 2 bars of 50 um each, ABBA; RLR: 2 bars of 50 um; RLRK: 2 bars of 1.5 x 50 um
set y_load_head [expr {[at C3 lower Z1] - 1.2}]
set x [expr {$pmos_ring_right + 3.0}]
foreach {name cell} [list RL $r_load RLR $r_lr RLRK $r_lrk] {
    lassign [bounds $cell] x1 y1 x2 y2
    put $name $cell [expr {$x - $x1}] [expr {$y_load_head - [lindex [mark $cell R1_0] 1]}]
    set x [expr {$x + $x2 - $x1 + 2.0}]
}
load $top
chain RL {0 3}
chain RL {1 2}
chain RLR {0 1}
chain RLRK {0 1}
foreach {bar net} {0 VIN 1 VIN 2 P2 3 P1} {
    tap RL R1_$bar [at C3 lower $net]
}
foreach {bar net} {0 VIN 1 PR} {
    tap RLR R1_$bar [at C3 lower $net]
}
foreach {bar net} {0 VIN 1 PRK} {
    tap RLRK R1_$bar [at C3 lower $net]
}
foreach net {PR PRK P2 P1 VIN} {
    track $net [at C3 lower $net] $pmos_ring_right $x
}

# TRUNKS
# resistor ends up over the sinks' left end
foreach {net x side} [list VSS [expr {$nmos_ring_left + 1.5}] upper S1 12.0 lower S2 13.0 lower SB 14.0 lower \
                         SP 15.0 lower SR 16.0 upper SPK 17.0 lower] {
    trunk $net $x [at RES lower $net] [at X $side $net]
}
trunk ISRC [expr {[xof MNB_1 G] + 1.0}] $gate_sink [at X lower ISRC]
foreach x [list [expr {$pair_ring_left + 2.0}] [expr {$pair_ring_right - 3.0}]] {
    trunk X1 $x [at X lower X1] [at X upper X1]
    trunk X2 [expr {$x + 1.0}] [at X lower X2] [at X upper X2]
}
# between the NMOS ring and the PMOS stack, over the bias replica
set x_spine [expr {[xof MNBC_1 G] + 1.5}]
foreach {net k low high} [list VBN 0 [at X upper VBN] [at C3 upper VBN] TAIL 1 [at X upper TAIL] [at C3 upper TAIL] \
                              Y1 2 [at X upper Y1] $gate_l4 GATE 3 [at X upper GATE] [at C1 lower GATE] \
                              VBP 4 [at X lower VBP] [at C1 lower VBP]] {
    trunk $net [expr {$x_spine + 1.5 * $k}] $low $high
}
# inside the PMOS stack at both ends
foreach {net k low high} [list Z1 0 [at C1 lower Z1] [at C3 lower Z1] Z2 1 [at C1 lower Z2] [at C3 lower Z2] \
                              P1 2 [at C1 upper P1] [at C3 lower P1] P2 3 [at C1 upper P2] [at C3 lower P2]] {
    trunk $net [expr {$pmos_ring_left + 2.0 + $k}] $low $high
    trunk $net [expr {$pmos_ring_right - 2.0 - $k}] $low $high
}
trunk RP [expr {$pmos_ring_right - 7.0}] [at C1 lower RP] [at C3 lower RP]
trunk VBP $x_vbp [at C1 lower VBP] $gate_l4
# the shortened Y1 track of the top load row joins the one below at the stack's left end
trunk Y1 [expr {$pmos_ring_left + 6.5}] $gate_l3 $gate_l4
trunk ISNK [expr {[xof MPB_1 G] + 2.0}] [at C3 upper ISNK] $gate_pbias
# start-up copy
trunk KPG [expr {[xof MNPBK_1 G] + 1.0}] $gate_sink [at X upper KPG]
trunk KCG [expr {[xof MPBCK_1 G] + 1.0}] $gate_vbp [at C1 lower KCG]
trunk RPK [expr {$pmos_ring_right - 8.0}] [at C1 lower RPK] [at C3 lower RPK]
foreach {net x unit y} [list PREB $x_preb MSPD_1 $y_inn PRE $x_pre MSPK_1 $y_inp] {
    track $net $y [expr {min($x, [xof $unit G]) - 0.4}] [expr {max($x, [xof $unit G]) + 0.4}]
    trunk $net $x [at X upper $net] $gate_vbp
}

# PORTS
set x_label [expr {$x_port + 0.3}]
foreach {name y} [list VSS [at RES lower VSS] ISRC $gate_sink INP $y_inp INN $y_inn GATE [at C1 lower GATE] \
                      VIN [at C3 lower VIN] ISNK $gate_pbias PREB [at X upper PREB] PRE [at X upper PRE]] {
    port_label $name metal2 $x_label $y
}
port_label VOUT metal5 $x_vout [expr {($y_vout_low + $y_vout_high) / 2.0}]

writeall force
load $top
gds write $top.gds
quit -noprompt
