# SIZES (um)
set core_w 16           ;# M1..M6, drawn as two halves of core_w/2
set core_l 1
set replica_w 4         ;# MR
set replica_l 1
set res_w 0.35          ;# RR
set res_l 321
set res_segments 10
set follower_w 4        ;# XF1 XF2
set follower_l 0.5
set sink_w 2            ;# XNS1 XFB1 XFB2 XNS2
set sink_l 4
set unit_w 4            ;# XP3..XP6
set unit_l 4
set cascode_w 8         ;# XP3C..XP6C
set cascode_l 0.5
set long_w 4            ;# XP5P XP6P
set long_l 20
set mim_w 5             ;# XCC1 XCC2
set mim_l 5

# PITCHES AND PLACES (um)
set core_pitch 2.6
set well_gap 2.6
set track_pitch 1.2
set tracks {VG VS0 G3 VDD G4 S D5 VSS D6 N1 B1 BR B2 N2}
set dnw_x1 23
set dnw_y1 3
set periphery_top -18

# DRAWING HELPERS
proc grid {v} {expr {round($v * 200.0) / 200.0}}

proc box_um {x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc hline {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# a contact or via of the kit, half its cut's size either side of (x, y)
proc cut {kind half x y} {
    box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y} { cut mcon 0.085 $x $y }
proc via1 {x y} { cut via1 0.13 $x $y }
proc via2 {x y} { cut via2 0.14 $x $y }
proc via3 {x y} { cut via3 0.16 $x $y }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# p+ ring on a box, its own p-well or the substrate inside
proc ptap_ring {x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
}

# n+ ring on a box, n-well 0.265 um around it
proc ntap_ring {x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    sky130::nwell_draw
}

# DEVICES
# Each device is the kit's generator cell with its diffusion centred on (x, y) and its
# drain strip on the left. A cell with one gate contact is not centred on its origin,
# so the diffusion and the contact are measured in the new cell.
proc bbox_y {layer} {
    select clear
    select area $layer
    lassign [select bbox] x1 y1 x2 y2
    expr {($y1 + $y2) / 400.0}
}

proc device {name model w l x y gate} {
    global cell placed
    set key $model/$w/$l/$gate
    if {![info exists cell($key)]} {
        set new [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
            topc [expr {$gate eq "n"}] botc [expr {$gate eq "s"}]]
        load $new
        select top cell
        box values -100000 -100000 100000 100000
        set diff [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
        set cell($key) [list $new [bbox_y $diff] [bbox_y polycont]]
        select clear
        load abesin_core
    }
    lassign $cell($key) new centre contact
    box_um $x [expr {$y - $centre}] $x [expr {$y - $centre}]
    getcell $new child 0 0
    identify $name
    set placed($name) [dict create x $x y $y w $w l $l sign [expr {$gate eq "n" ? 1 : -1}] \
        sd [expr {$l / 2.0 + 0.145}] gate_y [expr {$y - $centre + $contact}]]
}

proc half_diffusion {l} {expr {$l / 2.0 + 0.29}}

proc island_margin {l} {expr {[half_diffusion $l] + 0.7 + 0.45}}

proc get {name key} {
    global placed
    dict get $placed($name) $key
}

proc strip_x {name side} {
    expr {[get $name x] + ($side eq "left" ? -1 : 1) * [get $name sd]}
}

# source or drain strip carried away from the gate end to y2
proc drop {name side y2} {
    vline m1 [strip_x $name $side] [get $name y] $y2 0.23
}

# gate contact carried beyond the gate end to y2
proc lift {name y2 {width 0.4}} {
    vline m1 [get $name x] [get $name gate_y] $y2 $width
}

# diode, drain strip joined to the gate contact
proc diode {name} {
    set x [get $name x]
    set s [get $name sign]
    set top [expr {[get $name y] + $s * [get $name w] / 2.0}]
    rect m1 [expr {[strip_x $name left] - 0.115}] [expr {$top - $s * 0.3}] \
        [expr {$x - [get $name l] / 2.0 + 0.1}] [expr {[get $name gate_y] + $s * 0.115}]
}

# via onto a channel track, which is drawn later over the span of its vias
proc on_track {net x via} {
    global track west east_end
    $via $x $track($net)
    if {![info exists west($net)] || $x < $west($net)} {set west($net) $x}
    if {![info exists east_end($net)] || $x > $east_end($net)} {set east_end($net) $x}
}

# m3 riser from a strip (optionally moved aside in m2 by dx) to a channel track
proc riser {name side net {dx 0}} {
    global track
    set x [strip_x $name $side]
    set y [get $name y]
    via1 $x $y
    if {$dx != 0} {
        hline m2 $y $x [expr {$x + $dx}] 0.38
    }
    set x [expr {$x + $dx}]
    via2 $x $y
    vline m3 $x $y $track($net) 0.4
    on_track $net $x via2
}

# m3 riser from a gate contact to a channel track
proc gate_riser {name net} {
    global track
    set x [get $name x]
    set s [get $name sign]
    set gy [get $name gate_y]
    set half [expr {max([get $name l] / 2.0 - 0.02, 0.2)}]
    rect m1 [expr {$x - $half}] [expr {$gy - $s * 0.115}] [expr {$x + $half}] [expr {$gy + $s * 0.55}]
    set y [expr {$gy + $s * 0.3}]
    via1 $x $y
    via2 $x $y
    vline m3 $x $y $track($net) 0.4
    on_track $net $x via2
}

# stack from a ring's li to an m3 line ending on a channel track
proc ring_riser {x y net} {
    global track
    mcon $x $y
    via1 $x $y
    via2 $x $y
    vline m3 $x $y $track($net) 0.4
    on_track $net $x via2
}

# dummy in a ring, gate to the near edge and strips to the far one
proc dummy {name near far} {
    lift $name $near
    mcon [get $name x] $near
    foreach side {left right} {
        drop $name $side $far
        mcon [strip_x $name $side] $far
    }
}

# gates of a row joined by one m1 bar
proc gate_bar {first last net} {
    set half [expr {[get $first l] / 2.0 - 0.02}]
    set gy [get $first gate_y]
    rect m1 [expr {[get $first x] - $half}] [expr {$gy - 0.115}] [expr {[get $last x] + $half}] [expr {$gy + 0.115}]
    box_um [get $first x] [expr {$gy - 0.115}] [get $first x] [expr {$gy + 0.115}]
    label $net c m1
    port make
}

cellname create abesin_core
load abesin_core

# channel tracks in m2 below the deep n-well, drawn last
set k 0
foreach net $tracks {
    set track($net) [expr {-$k * $track_pitch}]
    incr k
}

# CORE WELLS
# Halves on B1 B2 B2 B1, the order mirrored in the second pair so that
# M1/M2, M3/M4 and M5/M6 share one centroid.
set halves {
    B1 {D M5 M3 M1 D}
    B2 {D M6 M4 M2 D}
    B2 {D M2 M4 M6 D}
    B1 {D M1 M3 M5 D}
    BR {D MR D}
}
set roles {
    M5 {VG D5 VS0} M6 {VG D6 VS0}
    M3 {G3 diode VS0} M4 {G4 diode VS0}
    M1 {G4 N1 S} M2 {G3 N2 S}
    MR {VG diode VS0}
}
set island_y1 [expr {$dnw_y1 + 2.0}]
set core_y [expr {$island_y1 + 0.45 + 0.7 + $core_w / 4.0}]
set island_y2 [expr {$core_y + $core_w / 4.0 + 0.9 + 0.45}]
set dnw_y2 [expr {$island_y2 + 2.0}]
set dnw_x2 [expr {$dnw_x1 + 2.0 - $well_gap}]
foreach {well row} $halves {
    set l [expr {$well eq "BR" ? $replica_l : $core_l}]
    set dnw_x2 [expr {$dnw_x2 + $well_gap + 2 * [island_margin $l] + ([llength $row] - 1) * $core_pitch}]
}
set dnw_x2 [expr {$dnw_x2 + 2.0}]

# deep n-well with its ring to VDNW, filled with n-well around the islands
box_um $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
sky130::deep_nwell_draw
rect nwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
set y [expr {($dnw_y1 + $dnw_y2) / 2.0}]
mcon $dnw_x1 $y
pin VDNW m1 [expr {$dnw_x1 - 0.2}] [expr {$y - 0.3}] [expr {$dnw_x1 + 0.2}] [expr {$y + 0.3}]

set top_y [expr {$dnw_y2 + 1.5}]
foreach net {G3 VG G4} {
    set top($net) $top_y
    set top_y [expr {$top_y + $track_pitch}]
}

set island_x [expr {$dnw_x1 + 2.0}]
set half 0
foreach {well row} $halves {
    set w [expr {$well eq "BR" ? $replica_w : $core_w / 2.0}]
    set l [expr {$well eq "BR" ? $replica_l : $core_l}]
    set margin [island_margin $l]
    set x0 [expr {$island_x + $margin}]
    set x9 [expr {$x0 + ([llength $row] - 1) * $core_pitch}]
    set y0 [expr {$core_y - $w / 2.0 - 0.7}]
    set y9 [expr {$core_y + $w / 2.0 + 0.9}]
    rect pwell $island_x [expr {$y0 - 0.45}] [expr {$x9 + $margin}] [expr {$y9 + 0.45}]
    ptap_ring [expr {$x0 - [half_diffusion $l] - 0.7}] $y0 [expr {$x9 + [half_diffusion $l] + 0.7}] $y9
    set k 0
    foreach role $row {
        set name [expr {$role eq "D" ? "XD$half$k" : "X$role$half"}]
        device $name sky130_fd_pr__nfet_01v8 $w $l [expr {$x0 + $k * $core_pitch}] $core_y n
        if {$role eq "D"} {
            dummy $name $y9 $y0
            if {$k == 0} {
                drop $name left $track($well)
                on_track $well [strip_x $name left] via1
            }
        } else {
            lassign [dict get $roles $role] gate drain source
            lift $name $top($gate)
            via1 [get $name x] $top($gate)
            if {$drain eq "diode"} {
                diode $name
            } else {
                drop $name left $track($drain)
                on_track $drain [strip_x $name left] via1
            }
            drop $name right $track($source)
            on_track $source [strip_x $name right] via1
        }
        incr k
    }
    set island_x [expr {$x9 + $margin + $well_gap}]
    incr half
}

# gate lines above the deep n-well, down to the channel west of it
set x [expr {$dnw_x1 - 3.5}]
foreach net {G3 VG G4} {
    hline m2 $top($net) [expr {$x - 0.3}] [expr {$dnw_x2 - 1.0}] 0.36
    via2 $x $top($net)
    vline m3 $x $top($net) $track($net) 0.4
    on_track $net $x via2
    set x [expr {$x + 0.8}]
}

# RR
# Series segments, joined at alternate ends, both terminals at the south end.
set segment [expr {double($res_l) / $res_segments}]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w $res_w l $segment nx $res_segments guard 0]
set res_pitch [expr {$res_w + 0.48}]
set res_x0 1.5
set res_end [expr {($segment - 0.16) / 2.0 + 2.16}]
set res_y [expr {$dnw_y1 + 0.7 + $res_end}]
set res_pad [expr {$res_end - 1.08}]
box_um [expr {$res_x0 + ($res_segments - 1) * $res_pitch / 2.0}] $res_y \
    [expr {$res_x0 + ($res_segments - 1) * $res_pitch / 2.0}] $res_y
getcell $res_cell child 0 0
identify XRR
for {set i 0} {$i < $res_segments - 1} {incr i} {
    set x [expr {$res_x0 + $i * $res_pitch}]
    set y [expr {$res_y + ($i % 2 ? -1 : 1) * $res_pad}]
    hline m1 $y [expr {$x - 0.1}] [expr {$x + $res_pitch + 0.1}] 0.3
}
set res_x9 [expr {$res_x0 + ($res_segments - 1) * $res_pitch}]
set y [expr {$res_y - $res_pad}]
foreach {x net} [list $res_x0 BR $res_x9 VS0] {
    via1 $x $y
    via2 $x $y
    vline m3 $x $y $track($net) 0.4
    on_track $net $x via2
}
set y0 [expr {$res_y - $res_end - 0.7}]
ptap_ring [expr {$res_x0 - 0.9}] $y0 [expr {$res_x9 + 0.9}] [expr {$res_y + $res_end + 0.7}]
ring_riser [expr {($res_x0 + $res_x9) / 2.0}] $y0 VSS

# MIM CAPS
# Top plate led out in m4 south of the bottom plate, bottom plate to VSS in m3.
set mim_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l]
set mim_x [expr {$dnw_x2 + 7.0}]
set mim_y [expr {($dnw_y1 + $dnw_y2) / 2.0}]
foreach {name net} {XCC1 D5 XCC2 D6} {
    box_um $mim_x $mim_y $mim_x $mim_y
    getcell $mim_cell child 0 0
    identify $name
    set x [expr {$mim_x - 0.6}]
    set y [expr {$mim_y - $mim_l / 2.0 - 2.5}]
    rect m4 [expr {$x - 0.4}] [expr {$mim_y - 0.3}] [expr {$x + 0.4}] [expr {$y - 0.3}]
    via3 $x $y
    vline m3 $x $y $track($net) 0.4
    on_track $net $x via2
    set x [expr {$mim_x + 2.5}]
    vline m3 $x [expr {$mim_y - 1.0}] $track(VSS) 1.0
    on_track VSS $x via2
    set mim_x [expr {$mim_x + $mim_w + 4.0}]
}

# PERIPHERY
# Rows below the channel, each in its own ring. Risers run up in m3 to the channel.

# copies' DC pair, stacked with a dummy at each end
set x [expr {$long_l / 2.0 + 3.0}]
set edge [expr {[half_diffusion $long_l] + 0.8}]
set pitch [expr {$long_w + 1.4}]
set y9 $periphery_top
set y [expr {$y9 - 1.0 - $long_w / 2.0}]
set names {XLD3 XP6P XP5P XLD0}
foreach name $names {
    device $name sky130_fd_pr__pfet_01v8_lvt $long_w $long_l $x $y n
    set y [expr {$y - $pitch}]
}
set y0 [expr {$y + $pitch - $long_w / 2.0 - 0.6}]
ntap_ring [expr {$x - $edge}] $y0 [expr {$x + $edge}] $y9
foreach {name left right} {XLD3 VDD VDD XP6P VDD N2 XP5P N1 VDD XLD0 VDD VDD} {
    foreach {side net} [list left $left right $right] {
        set strip [strip_x $name $side]
        if {$net eq "VDD"} {
            set ring [expr {$x + ($side eq "left" ? -$edge : $edge)}]
            hline m1 [get $name y] $strip $ring 0.3
            mcon $ring [get $name y]
        } else {
            riser $name $side $net
        }
    }
}
foreach name {XLD3 XLD0} {
    set gy [get $name gate_y]
    hline m1 $gy [expr {$x - $edge}] [expr {$x + $long_l / 2.0 - 0.02}] 0.23
    mcon [expr {$x - $edge}] $gy
}
via1 $x [get XP5P gate_y]
via1 $x [get XP6P gate_y]
vline m2 $x [get XP5P gate_y] [get XP6P gate_y] 0.3
pin PL m2 [expr {$x - 0.15}] [expr {[get XP5P gate_y] + 1.0}] [expr {$x + 0.15}] [expr {[get XP5P gate_y] + 1.5}]
ring_riser [expr {$x - 5.0}] $y9 VDD
set x [expr {$x + $edge + 1.9}]

# branch sources, units below and cascodes above
set edge [expr {[half_diffusion $unit_l] + 0.8}]
set pitch [expr {$unit_l + 1.6}]
set x0 [expr {$x + $edge}]
set cascode_y [expr {$periphery_top - 1.0 - $cascode_w / 2.0}]
set cascode_y0 [expr {$cascode_y - $cascode_w / 2.0 - 0.6}]
set jog_y [expr {$cascode_y0 - 0.8}]
set unit_y9 [expr {$cascode_y0 - 1.6}]
set unit_y [expr {$unit_y9 - 0.6 - $unit_w / 2.0}]
set unit_y0 [expr {$unit_y - $unit_w / 2.0 - 1.0}]
set x9 [expr {$x0 + 5 * $pitch}]
rect nwell [expr {$x0 - $edge - 0.265}] $unit_y9 [expr {$x9 + $edge + 0.265}] $cascode_y0
ntap_ring [expr {$x0 - $edge}] $cascode_y0 [expr {$x9 + $edge}] $periphery_top
ntap_ring [expr {$x0 - $edge}] $unit_y0 [expr {$x9 + $edge}] $unit_y9
set k 0
foreach {unit cascode drain} {XPD0 XPCD0 - XP5 XP5C D5 XP3 XP3C G3 XP4 XP4C G4 XP6 XP6C D6 XPD5 XPCD5 -} {
    set x [expr {$x0 + $k * $pitch}]
    device $unit sky130_fd_pr__pfet_01v8_lvt $unit_w $unit_l $x $unit_y s
    device $cascode sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l $x $cascode_y n
    if {$drain eq "-"} {
        dummy $unit $unit_y0 $unit_y9
        dummy $cascode $periphery_top $cascode_y0
    } else {
        drop $unit left $jog_y
        drop $cascode right $jog_y
        hline m1 $jog_y [expr {[strip_x $unit left] - 0.115}] [expr {[strip_x $cascode right] + 0.115}] 0.3
        drop $unit right $unit_y9
        mcon [strip_x $unit right] $unit_y9
        riser $cascode left $drain
    }
    incr k
}
gate_bar XP5 XP6 PB
gate_bar XP5C XP6C PC
set x [expr {$x0 - $edge}]
mcon $x $periphery_top
mcon $x $unit_y0
vline m1 $x $unit_y0 $periphery_top 0.23
ring_riser $x0 $periphery_top VDD
set x [expr {$x9 + $edge + 1.9}]

# bulk drivers
set edge [expr {[half_diffusion $follower_l] + 0.8}]
set pitch 3.6
set x0 [expr {$x + $edge}]
set y [expr {$periphery_top - 1.0 - $follower_w / 2.0}]
set y0 [expr {$y - $follower_w / 2.0 - 0.6}]
set x9 [expr {$x0 + 3 * $pitch}]
ptap_ring [expr {$x0 - $edge}] $y0 [expr {$x9 + $edge}] $periphery_top
set k 0
foreach {name gate source} {XFD0 - - XF1 D5 B1 XF2 D6 B2 XFD3 - -} {
    device $name sky130_fd_pr__nfet_01v8_lvt $follower_w $follower_l [expr {$x0 + $k * $pitch}] $y n
    if {$gate eq "-"} {
        dummy $name $periphery_top $y0
    } else {
        riser $name left VDD -1.0
        gate_riser $name $gate
        riser $name right $source 1.0
    }
    incr k
}
ring_riser $x0 $periphery_top VSS
set x [expr {$x9 + $edge + 1.9}]

# tail and well sinks, common centroid; the tail's gates on their own line
set edge [expr {[half_diffusion $sink_l] + 0.8}]
set pitch [expr {$sink_l + 1.4}]
set x0 [expr {$x + $edge}]
set y [expr {$periphery_top - 1.0 - $sink_w / 2.0}]
set y0 [expr {$y - $sink_w / 2.0 - 0.6}]
set x9 [expr {$x0 + 5 * $pitch}]
ptap_ring [expr {$x0 - $edge}] $y0 [expr {$x9 + $edge}] $periphery_top
set k 0
foreach {name drain} {XND0 - XNS1 S XFB1 B1 XFB2 B2 XNS2 S XND5 -} {
    device $name sky130_fd_pr__nfet_01v8 $sink_w $sink_l [expr {$x0 + $k * $pitch}] $y n
    if {$drain eq "-"} {
        dummy $name $periphery_top $y0
    } else {
        riser $name left $drain
        drop $name right $y0
        mcon [strip_x $name right] $y0
    }
    incr k
}
gate_bar XFB1 XFB2 NB
foreach name {XNS1 XNS2} {
    set half [expr {[get $name l] / 2.0 - 0.02}]
    hline m1 [get $name gate_y] [expr {[get $name x] - $half}] [expr {[get $name x] + $half}] 0.23
    via1 [get $name x] [get $name gate_y]
}
hline m2 [get XNS1 gate_y] [get XNS1 x] [get XNS2 x] 0.3
box_um [get XNS1 x] [expr {[get XNS1 gate_y] - 0.115}] [get XNS1 x] [expr {[get XNS1 gate_y] + 0.115}]
label NT c m1
port make
ring_riser $x0 $periphery_top VSS

# CHANNEL
foreach net $tracks {
    set x1 [expr {$west($net) - 0.4}]
    hline m2 $track($net) $x1 [expr {$east_end($net) + 0.4}] 0.36
    pin $net m2 $x1 [expr {$track($net) - 0.18}] [expr {$x1 + 0.4}] [expr {$track($net) + 0.18}]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/abesin_core.gds
