# SIZES
# Device sizes follow the core's schematic. Units are um.
set mirror_p_w 10            ;# MP0, MPC, MPN and MPF units
set mirror_p_l 4
set mirror_n_w 7             ;# MND, MNC and MNF units
set mirror_n_l 5
set source_p_w 4             ;# source switch of each PMOS unit
set source_p_l 0.25
set source_n_w 2             ;# source switch of each NMOS unit
set source_n_l 0.5
set cascode_p_w 10           ;# MP0K, MPCK, MPNK
set cascode_p_l 1
set cascode_n_w 4            ;# MNDK, MNCK
set cascode_n_l 1
set switch_p_w 1             ;# SWP, SWPD
set switch_p_l 0.35
set switch_n_w 1             ;# SWN, SWND
set switch_n_l 0.15
set pulldown_w 0.42          ;# MTRI, MNDG
set pulldown_l 0.15
set inverter_p_w 1           ;# MINVP, MINVN
set inverter_p_l 0.15
set inverter_n_w 0.42
set inverter_n_l 0.15
set cap_w 25                 ;# CR[3:0], two columns of two
set cap_l 25

# Each letter is a pair of units of one mirror that share a drain, each unit
# with its own source switch. Every row has a dummy at each end. The PMOS rows
# read A B C D D C B A and C D A B B A D C, so each mirror has its centroid at
# the centre of the array.
set mirror_p_rows {ABCDDCBA CDABBADC}
set mirror_p_nets {A NP0 B NPC C NPN D NPC}
set mirror_p_gates {A VSS B VSS C VSS D FSELB}
set mirror_p_units {A 8 B 8 C 8 D 8}
set mirror_n_rows {ABCCBA}
set mirror_n_nets {A NND B NNC C NNC}
set mirror_n_gates {A VDD B VDD C FSEL}
set mirror_n_units {A 4 B 4 C 4}

# PLACEMENT
set margin 1.0               ;# device edge to guard ring centre line
set unit_gap 0.76            ;# mirror diffusion to source switch diffusion
set pair_gap 0.43            ;# diffusion to diffusion along a row
set cascode_n_pitch 5.3
set cascode_p_pitch 11.25
set ring_gap 2.0             ;# P rings above N rings

# GEOMETRY HELPERS
proc grid {value} {
    return [format %.3f [expr {floor($value * 200.0 + 0.5) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

proc via1 {x y} {centred_box $x $y 0.26; sky130::via1_draw}
proc via2 {x y} {centred_box $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {centred_box $x $y 0.32; sky130::via3_draw}

# Vias from metal 1 up to the named metal, stacked on one point
proc stack {x y top} {
    via1 $x $y
    if {$top eq "m2"} return
    via2 $x $y
    if {$top eq "m3"} return
    centred_box $x $y 0.5
    paint m3
    via3 $x $y
}

# Horizontal and vertical wires of a given width, centred on a line
proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Tap ring drawn by the kit's guard ring routine, given by its centre line,
# with a closed metal 1 ring over it. The side contacts stop short of the
# corners, because full rows of contacts on all four sides meet closer than
# the mcon spacing.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set height [expr {$y2 - $y1}]
    set side [expr {100.0 * (1.0 - 0.8 / ($height - 0.17))}]
    set parameters [dict merge $sky130::ruleset $types [list full_metal 1 \
        viagb 100 viagt 100 viagl $side viagr $side]]
    box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
        [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
    sky130::guard_ring [expr {$x2 - $x1}] $height $parameters
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
    }
}

# DEVICES
# A device is one kit generator cell, nf fingers in one row with no guard
# ring. Its geometry follows the generator's own rules, so that wiring can
# land on its contact stripes and gate pads.
set devices [dict create]
set bus_y_of [dict create]

proc device {name kind model w l nf} {
    global devices
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
    set gate_to_pad [expr {$kind eq "p" ? 0.32 : 0.275}]
    set half_gate [expr {ceil(max($l, 0.185) / 2.0 * 200.0 - 1e-6) / 200.0}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    if {$alternate} {
        set centre 0.0
    } else {
        set centre [expr {-floor(($gate_to_pad + 0.035) / 2.0 * 200.0 + 0.5) / 200.0}]
    }
    set pitch [expr {2.0 * $half_gate + 0.29}]
    dict set devices $name [dict create cell $cell w $w l $l nf $nf \
        pitch $pitch centre $centre pad $gate_to_pad alternate $alternate \
        pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}] \
        diff_half [expr {$nf * $pitch / 2.0 + 0.145}]]
}

proc device_get {name key} {
    global devices
    return [dict get [dict get $devices $name] $key]
}

# Instances are placed by the centre of their device row
set instances [dict create]

proc place {instance name x y {orient ""}} {
    global devices instances
    set info [dict get $devices $name]
    set sx [expr {$orient eq "h" || $orient eq "180" ? -1 : 1}]
    set sy [expr {$orient eq "v" || $orient eq "180" ? -1 : 1}]
    set origin_y [expr {$y - $sy * [dict get $info centre]}]
    box values [grid $x]um [grid $origin_y]um [grid $x]um [grid $origin_y]um
    if {$orient eq ""} {
        getcell [dict get $info cell] child 0 0
    } else {
        getcell [dict get $info cell] child 0 0 $orient
    }
    select clear
    dict set instances $instance [dict merge $info [dict create x $x y $y sx $sx sy $sy]]
}

proc get {instance key} {
    global instances
    return [dict get [dict get $instances $instance] $key]
}

# Contact stripe k (0 at the local west end)
proc stripe_x {instance k} {
    set nf [get $instance nf]
    return [expr {[get $instance x] + [get $instance sx] * ($k - $nf / 2.0) * [get $instance pitch]}]
}

proc finger_x {instance f} {
    set nf [get $instance nf]
    return [expr {[get $instance x] + [get $instance sx] * ($f - ($nf - 1) / 2.0) * [get $instance pitch]}]
}

# Gate pad of finger f: centre y, on the pad side of the row
proc pad_y {instance f} {
    set side 1
    if {[get $instance alternate] && $f % 2 == 0} {set side -1}
    set offset [expr {[get $instance w] / 2.0 + [get $instance pad]}]
    return [expr {[get $instance y] + [get $instance sy] * $side * $offset}]
}

proc half_w {instance} {return [expr {[get $instance w] / 2.0}]}

# Diffusion edge on the side away from the gate pads
proc far_edge {instance} {
    return [expr {[get $instance y] - [get $instance sy] * [half_w $instance]}]
}

# Gate pad of an end finger tied to the end stripe beside it
proc dummy_tie {instance k f} {
    set xs [stripe_x $instance $k]
    set toward [expr {$xs < [finger_x $instance $f] ? 1 : -1}]
    set sy [get $instance sy]
    rect m1 [expr {$xs - $toward * 0.115}] [expr {[get $instance y] + $sy * ([half_w $instance] - 0.3)}] \
        [expr {$xs + $toward * 0.4}] [expr {[pad_y $instance $f] + $sy * 0.115}]
}

# CELL
cellname create nr_core
load nr_core
snap internal

device unit_pair_p p sky130_fd_pr__pfet_01v8 $mirror_p_w $mirror_p_l 2
device dummy_p p sky130_fd_pr__pfet_01v8 $mirror_p_w $mirror_p_l 1
device source_p p sky130_fd_pr__pfet_01v8 $source_p_w $source_p_l 1
device unit_pair_n n sky130_fd_pr__nfet_01v8 $mirror_n_w $mirror_n_l 2
device dummy_n n sky130_fd_pr__nfet_01v8 $mirror_n_w $mirror_n_l 1
device source_n n sky130_fd_pr__nfet_01v8 $source_n_w $source_n_l 1
device cascode_p p sky130_fd_pr__pfet_01v8 $cascode_p_w $cascode_p_l 1
device cascode_n n sky130_fd_pr__nfet_01v8 $cascode_n_w $cascode_n_l 1
device switch_p p sky130_fd_pr__pfet_01v8_lvt $switch_p_w $switch_p_l 2
device switch_n n sky130_fd_pr__nfet_01v8 $switch_n_w $switch_n_l 2
device pulldown n sky130_fd_pr__nfet_01v8 $pulldown_w $pulldown_l 1
device inverter_p p sky130_fd_pr__pfet_01v8 $inverter_p_w $inverter_p_l 1
device inverter_n n sky130_fd_pr__nfet_01v8 $inverter_n_w $inverter_n_l 1
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_w l $cap_l nx 1 ny 2 bconnect 1 tconnect 1]

# The patterns must hold exactly the schematic's units
foreach {rows units} [list $mirror_p_rows $mirror_p_units $mirror_n_rows $mirror_n_units] {
    foreach {letter count} $units {
        set pairs [regexp -all $letter [join $rows ""]]
        if {2 * $pairs != $count} {
            error "mirror $letter has [expr {2 * $pairs}] units in the layout, $count in the schematic"
        }
    }
}

# FLOORPLAN
# Left: the NMOS mirror array, and above it the PMOS mirror array, whose two
# rows face each other across their source switches. A strip west of the
# arrays holds the FSEL inverter and four risers on metal 3. East of the
# arrays the cascodes with the switch pairs, then the ramp capacitor.
set rail_y 0.6
set left_x 0.6
set gate_ext 0.13
set pad_top_p [expr {0.32 + 0.165}]
set pad_top_n [expr {0.275 + 0.165}]

# NMOS block: gate strap at the bottom, units, source switches, then the FSEL
# line on metal 1 and the VDD line on metal 2 under the ring
set y_array_n [expr {$rail_y + $margin + $pad_top_n + $mirror_n_w / 2.0}]
set y_source_n [expr {$y_array_n + $mirror_n_w / 2.0 + $unit_gap + $source_n_w / 2.0}]
set pad_n [expr {$y_source_n + $source_n_w / 2.0 + 0.275}]
set y_fsel_line [expr {$pad_n + 0.75}]
set y_vdd_line [expr {$pad_n + 1.3}]
set n_top [expr {$pad_n + 1.9}]

# PMOS block: row 0 with its gate strap at the bottom, its source switches,
# the VSS line on metal 1 and the FSELB line on metal 2, then the switches of
# row 1 and row 1 with its strap at the top
set p_bottom [expr {$n_top + $ring_gap}]
set y_row0 [expr {$p_bottom + $margin + $pad_top_p + $mirror_p_w / 2.0}]
set y_source0 [expr {$y_row0 + $mirror_p_w / 2.0 + $unit_gap + $source_p_w / 2.0}]
set pad_0 [expr {$y_source0 + $source_p_w / 2.0 + 0.32}]
set y_vss_line [expr {$pad_0 + 0.75}]
set y_fselb_line [expr {$pad_0 + 1.3}]
set pad_1 [expr {$pad_0 + 2.0}]
set y_source1 [expr {$pad_1 + 0.32 + $source_p_w / 2.0}]
set y_row1 [expr {$y_source1 + $source_p_w / 2.0 + $unit_gap + $mirror_p_w / 2.0}]
set top_y [expr {$y_row1 + $mirror_p_w / 2.0 + $pad_top_p + $margin}]

# West strip: risers for FSEL, FSELB, VSS and VGP, and the inverter, whose
# drains sit under the FSELB riser
set x_fsel [expr {$left_x + 1.24}]
set x_fselb [expr {$x_fsel + 0.8}]
set x_vss_riser [expr {$x_fselb + 0.8}]
set x_vgp [expr {$x_vss_riser + 0.8}]
set x_inverter [expr {$x_fselb - [device_get inverter_p pitch] / 2.0}]
set array_left [expr {$x_vgp + 0.76}]

# Unit pairs along each row
foreach kind {p n} {
    set pair_half($kind) [device_get unit_pair_$kind diff_half]
    set dummy_half($kind) [device_get dummy_$kind diff_half]
    set pair_pitch($kind) [expr {2.0 * $pair_half($kind) + $pair_gap}]
    set x_first($kind) [expr {$array_left + 2.0 * $dummy_half($kind) + $pair_gap + $pair_half($kind)}]
    set row_pairs($kind) [string length [lindex [set mirror_${kind}_rows] 0]]
    set x_last($kind) [expr {$x_first($kind) + ($row_pairs($kind) - 1) * $pair_pitch($kind)}]
    set array_right($kind) [expr {$x_last($kind) + $pair_half($kind) + $pair_gap \
        + 2.0 * $dummy_half($kind) + $margin}]
}
set array_p_right $array_right(p)
set array_n_right $array_right(n)

# Columns east of the arrays
set riser_pitch 0.8          ;# metal 3 risers that join the rows of the PMOS array
set out_left [expr {max($array_p_right, $array_n_right) + 1.6}]
set x_cascode [expr {$out_left + $margin + 0.145 + 0.645}]
set x_ndg [expr {$x_cascode + 0.645 + 1.2}]
set x_node [expr {$x_ndg + 1.0}]
set x_switch [expr {$x_ndg + 4.8}]
set out_right [expr {$x_switch + 2.0}]

# Cascodes: MNDK and MNCK in the N output ring, MPCK, MPNK and MP0K in the P
# output ring, MPCK lowest beside the switch pair
set y_mndk [expr {$rail_y + $margin + $cascode_n_w / 2.0 + $gate_ext}]
set y_mnck [expr {$y_mndk + $cascode_n_pitch}]
set y_mpck [expr {$p_bottom + $margin + $cascode_p_w / 2.0 + $gate_ext}]
set y_mpnk [expr {$y_mpck + $cascode_p_pitch}]
set y_mp0k [expr {$y_mpnk + $cascode_p_pitch}]

# Switch pairs sit low in the P ring and level with MNCK in the N ring
set y_swp [expr {$p_bottom + 1.85}]
set y_swn $y_mnck

# Ramp capacitor, two columns of two, top plates outward
set x_tri_drop [expr {$out_right + 1.5}]
set x_cap_left [expr {$x_tri_drop + 1.6 + 13.43}]
set x_cap_right [expr {$x_cap_left + 26.86}]
set y_cap 27.5

# PLACE DEVICES
# Mirror rows face away from their source switches, so each unit's source
# stripe runs straight into its switch
proc place_row {tag kind pattern y orient y_source source_orient} {
    global x_first pair_pitch pair_half dummy_half pair_gap
    set pitch [device_get source_$kind pitch]
    set unit_stripe [device_get unit_pair_$kind pitch]
    for {set p 0} {$p < [string length $pattern]} {incr p} {
        set x [expr {$x_first($kind) + $p * $pair_pitch($kind)}]
        place ${tag}_$p unit_pair_$kind $x $y $orient
        place ${tag}_${p}a source_$kind [expr {$x - $unit_stripe + $pitch / 2.0}] $y_source $source_orient
        place ${tag}_${p}b source_$kind [expr {$x + $unit_stripe - $pitch / 2.0}] $y_source $source_orient
    }
    set offset [expr {$pair_half($kind) + $pair_gap + $dummy_half($kind)}]
    place ${tag}_west dummy_$kind [expr {$x_first($kind) - $offset}] $y $orient
    place ${tag}_east dummy_$kind [expr {$x_first($kind) + ([string length $pattern] - 1) \
        * $pair_pitch($kind) + $offset}] $y $orient
}

place_row row0 p [lindex $mirror_p_rows 0] $y_row0 v $y_source0 ""
place_row row1 p [lindex $mirror_p_rows 1] $y_row1 "" $y_source1 v
place_row rown n [lindex $mirror_n_rows 0] $y_array_n v $y_source_n ""
place inverter_p inverter_p $x_inverter $y_source0
place inverter_n inverter_n $x_inverter $y_source_n

place mpck cascode_p $x_cascode $y_mpck h
place mpnk cascode_p $x_cascode $y_mpnk h
place mp0k cascode_p $x_cascode $y_mp0k h
place mndk cascode_n $x_cascode $y_mndk h
place mnck cascode_n $x_cascode $y_mnck h
place swp switch_p $x_switch $y_swp
place swn switch_n $x_switch $y_swn
set x_mndg [expr {$x_ndg + 1.2}]
place mndg pulldown $x_mndg $y_mndk
place mtri pulldown [expr {$x_mndg + 1.21}] $y_mndk h

box values [grid $x_cap_left]um [grid $y_cap]um [grid $x_cap_left]um [grid $y_cap]um
getcell $capacitor child 0 0
box values [grid $x_cap_right]um [grid $y_cap]um [grid $x_cap_right]um [grid $y_cap]um
getcell $capacitor child 0 0 h
select clear

# GUARD RINGS
ring n $left_x $p_bottom $array_p_right $top_y
ring n $out_left $p_bottom $out_right $top_y
ring p $left_x $rail_y $array_n_right $n_top
ring p $out_left $rail_y $out_right $n_top
# The separate PMOS devices need one well between them, and one well joins
# both PMOS rings
rect nwell $left_x $p_bottom $array_p_right $top_y
rect nwell [expr {$array_p_right - 0.3}] [expr {$p_bottom - 0.265}] \
    [expr {$out_left + 0.3}] [expr {$top_y + 0.265}]

# SUPPLY RAILS
hwire m1 $left_x $out_right $top_y 1.0
hwire m1 $left_x [expr {$x_cap_left + 14.0}] $rail_y 1.0

# MIRROR ROWS
# Drains go to metal 2 buses, one a net and a row. Sources run on metal 1 into
# their switches. The switches' supply stripes join a metal 2 bus over the
# switch row, which also takes the dummies.
set bus_width 0.8
set bus_offsets_p {NP0 3.3 NPC 0.0 NPN -3.3}
# NMOS buses at heights that the cascodes' source stripes also span
set bus_y_n [dict create NND [expr {$rail_y + 3.2}] NNC [expr {$rail_y + 7.6}]]
set riser_x [dict create \
    NP0 [expr {$array_p_right - 0.6}] \
    NPN [expr {$array_p_right - 0.6 + $riser_pitch}] \
    NPC [expr {$array_p_right - 0.6 + 2 * $riser_pitch}]]

# Gate pads of the source switches: the tied gate by a metal 1 stub to a
# metal 1 line, the FSEL or FSELB gate by a via and a metal 2 stub to a metal 2
# line. The via sits beyond the pad so that its metal 1 clears the stripes.
set line_ends [dict create]

proc switch_gate {instance net on_m1 y_line} {
    global line_ends
    set xg [finger_x $instance 0]
    set yp [pad_y $instance 0]
    set out [get $instance sy]
    set half [get $instance pad_half]
    if {$on_m1} {
        rect m1 [expr {$xg - $half}] [expr {$yp - $out * 0.115}] [expr {$xg + $half}] $y_line
    } else {
        set yv [expr {$yp + $out * 0.2}]
        via1 $xg $yv
        vwire m2 $xg $yv $y_line 0.26
    }
    if {![dict exists $line_ends $net]} {
        dict set line_ends $net [list $xg $xg]
    }
    lassign [dict get $line_ends $net] west east
    dict set line_ends $net [list [expr {min($west, $xg)}] [expr {max($east, $xg)}]]
}

proc unit_row {tag kind pattern nets gates m1_net y_bus} {
    global bus_y_of
    for {set p 0} {$p < [string length $pattern]} {incr p} {
        set letter [string index $pattern $p]
        set pair ${tag}_$p
        set net [dict get $nets $letter]
        set gate [dict get $gates $letter]
        # drain to its bus
        via1 [stripe_x $pair 1] [dict get $bus_y_of $tag $net]
        # each source into its switch
        foreach side {a b} k {0 2} {
            set switch ${pair}$side
            set xs [stripe_x $pair $k]
            vwire m1 $xs [expr {[far_edge $pair] + [get $pair sy] * 0.2}] \
                [expr {[far_edge $switch] - [get $pair sy] * 0.2}] 0.23
            set supply [expr {$side eq "a" ? 1 : 0}]
            via1 [stripe_x $switch $supply] $y_bus
            switch_gate $switch $gate [expr {$gate eq $m1_net}] [line_y $gate]
        }
    }
    # dummies: gate to a stripe, both stripes to the supply bus
    foreach dummy [list ${tag}_west ${tag}_east] {
        dummy_tie $dummy 0 0
        foreach k {0 1} {
            set xs [stripe_x $dummy $k]
            vwire m1 $xs [expr {[far_edge $dummy] + [get $dummy sy] * 0.2}] [expr {$y_bus - 0.2 * [get $dummy sy]}] 0.23
            via1 $xs $y_bus
        }
    }
}

proc line_y {net} {
    global y_vss_line y_fselb_line y_fsel_line y_vdd_line
    return [dict get [list VSS $y_vss_line FSELB $y_fselb_line FSEL $y_fsel_line VDD $y_vdd_line] $net]
}

# Bus heights, then the rows
foreach tag {row0 row1} y [list $y_row0 $y_row1] {
    foreach {net offset} $bus_offsets_p {
        dict set bus_y_of $tag $net [expr {$y + $offset}]
    }
}
foreach net {NND NNC} {
    dict set bus_y_of rown $net [dict get $bus_y_n $net]
}
unit_row row0 p [lindex $mirror_p_rows 0] $mirror_p_nets $mirror_p_gates VSS $y_source0
unit_row row1 p [lindex $mirror_p_rows 1] $mirror_p_nets $mirror_p_gates VSS $y_source1
unit_row rown n [lindex $mirror_n_rows 0] $mirror_n_nets $mirror_n_gates FSEL $y_source_n

# Drain buses, from the first drain of the net eastward
foreach tag {row0 row1 rown} pattern [list {*}$mirror_p_rows {*}$mirror_n_rows] \
        nets [list $mirror_p_nets $mirror_p_nets $mirror_n_nets] {
    set first [dict create]
    for {set p [expr {[string length $pattern] - 1}]} {$p >= 0} {incr p -1} {
        dict set first [dict get $nets [string index $pattern $p]] [stripe_x ${tag}_$p 1]
    }
    dict set bus_first $tag $first
}
foreach tag {row0 row1} {
    foreach net {NP0 NPC NPN} {
        hwire m2 [expr {[dict get $bus_first $tag $net] - 0.13}] [expr {[dict get $riser_x $net] + 0.2}] \
            [dict get $bus_y_of $tag $net] $bus_width
    }
}

# Supply buses over the switch rows, joined to the ring's east side
set west_stripe_p [expr {[stripe_x row0_west 0] - 0.13}]
foreach y [list $y_source0 $y_source1] {
    hwire m2 $west_stripe_p $array_p_right $y 0.3
    via1 [expr {$array_p_right - 0.1}] $y
}
hwire m2 [expr {[stripe_x rown_west 0] - 0.13}] $array_n_right $y_source_n 0.3
via1 [expr {$array_n_right - 0.1}] $y_source_n

# Gate straps: every pad of a row's unit pairs on one metal 1 strap, widened
# away from the devices to take a via
proc strap {tag pattern} {
    set last ${tag}_[expr {[string length $pattern] - 1}]
    set west [expr {[finger_x ${tag}_0 0] - [get ${tag}_0 pad_half]}]
    set east [expr {[finger_x $last 1] + [get $last pad_half]}]
    set y [pad_y ${tag}_0 0]
    set out [get ${tag}_0 sy]
    rect m1 $west [expr {$y - $out * 0.115}] $east [expr {$y + $out * 0.3}]
    return [list $west $east [expr {$y + $out * 0.1}]]
}
lassign [strap row0 [lindex $mirror_p_rows 0]] vgp_west0 - y_vgp0
lassign [strap row1 [lindex $mirror_p_rows 1]] vgp_west1 - y_vgp1
lassign [strap rown [lindex $mirror_n_rows 0]] - n_strap_east y_ndg_strap

# VGP: both straps to the riser, which runs up to the port at the top edge
foreach y [list $y_vgp0 $y_vgp1] west [list $vgp_west0 $vgp_west1] {
    via1 [expr {$west + 0.3}] $y
    hwire m2 [expr {$x_vgp - 0.2}] [expr {$west + 0.43}] $y 0.3
    via2 $x_vgp $y
}
vwire m3 $x_vgp [expr {$y_vgp0 - 0.2}] [expr {$top_y + 0.5}] 0.4

# SWITCH GATE LINES
# PMOS: VSS on metal 1 from its riser, FSELB on metal 2 from its riser.
# NMOS: FSEL on metal 1 from its riser, VDD on metal 2 up to the P ring.
lassign [dict get $line_ends VSS] - east
hwire m1 [expr {$x_vss_riser - 0.2}] [expr {$east + 0.2}] $y_vss_line 0.3
stack $x_vss_riser $y_vss_line m3
lassign [dict get $line_ends FSELB] - east
hwire m2 [expr {$x_fselb - 0.2}] [expr {$east + 0.13}] $y_fselb_line 0.3
via2 $x_fselb $y_fselb_line
lassign [dict get $line_ends FSEL] - east
hwire m1 [expr {$x_fsel - 0.2}] [expr {$east + 0.2}] $y_fsel_line 0.3
stack $x_fsel $y_fsel_line m3
lassign [dict get $line_ends VDD] west east
hwire m2 [expr {$west - 0.13}] [expr {$east + 0.13}] $y_vdd_line 0.3
foreach x [list $west $east] {
    vwire m2 $x $y_vdd_line [expr {$p_bottom + 0.15}] 0.3
    via1 $x $p_bottom
}

# N-TAP
# A tap line across the middle of the PMOS block keeps every p-diffusion
# within 15 um of a tap. Its local interconnect meets the ring's sides.
set y_tap [expr {($pad_0 + $pad_1) / 2.0}]
rect li $left_x [expr {$y_tap - 0.085}] $array_p_right [expr {$y_tap + 0.085}]
rect nsc [expr {$left_x + 0.3}] [expr {$y_tap - 0.085}] [expr {$array_p_right - 0.3}] [expr {$y_tap + 0.085}]
rect nsd $left_x [expr {$y_tap - 0.085}] $array_p_right [expr {$y_tap + 0.085}]

# VSS riser from the N ring's top side
stack $x_vss_riser $n_top m3
vwire m3 $x_vss_riser [expr {$n_top - 0.2}] [expr {$y_vss_line + 0.2}] 0.4

# FSEL INVERTER
# Sources to the rings' west sides, drains up the FSELB riser, gates from the
# FSEL riser
foreach instance {inverter_p inverter_n} {
    set y [get $instance y]
    hwire m1 $left_x [stripe_x $instance 0] $y 0.23
    set xd [stripe_x $instance 1]
    set yd [expr {[far_edge $instance] - 0.4}]
    vwire m1 $xd [expr {[far_edge $instance] + 0.1}] [expr {$yd - 0.13}] 0.23
    stack $xd $yd m3
}
set fselb_bottom [expr {[far_edge inverter_n] - 0.6}]
vwire m3 $x_fselb $fselb_bottom [expr {$y_fselb_line + 0.2}] 0.4
# NMOS gate straight up to the FSEL line
set xg [finger_x inverter_n 0]
rect m1 [expr {$xg - [get inverter_n pad_half]}] [expr {[pad_y inverter_n 0] - 0.115}] \
    [expr {$xg + [get inverter_n pad_half]}] $y_fsel_line
# PMOS gate over to the riser on metal 2
set xg [finger_x inverter_p 0]
set y_gate_p [expr {[pad_y inverter_p 0] + 0.2}]
via1 $xg $y_gate_p
hwire m2 [expr {$x_fsel - 0.2}] [expr {$xg + 0.13}] $y_gate_p 0.3
via2 $x_fsel $y_gate_p
vwire m3 $x_fsel [expr {$rail_y - 0.6}] [expr {$y_gate_p + 0.2}] 0.4

# CASCODES
# Sources face west, drains east. One metal 1 line through the channels
# joins the gate pads of a column.
foreach instance {mpck mpnk mp0k mndk mnck} {
    set source_x($instance) [stripe_x $instance 1]
    set drain_x($instance) [stripe_x $instance 0]
}
vwire m1 $x_cascode [pad_y mpck 0] [expr {[pad_y mp0k 0] + 0.115}] 0.3
via1 $x_cascode [pad_y mp0k 0]
vwire m2 $x_cascode [pad_y mp0k 0] [expr {$top_y + 0.5}] 0.3
set y_vcn_via [expr {$rail_y + 0.9}]
vwire m1 $x_cascode $y_vcn_via [expr {[pad_y mnck 0] + 0.115}] 0.3
via1 $x_cascode $y_vcn_via
vwire m2 $x_cascode $y_vcn_via [expr {$rail_y - 0.6}] 0.3

# Rows joined by metal 3 risers east of the array
foreach net {NP0 NPN NPC} {
    set xr [dict get $riser_x $net]
    set y0 [dict get $bus_y_of row0 $net]
    set y1 [dict get $bus_y_of row1 $net]
    via2 $xr $y0
    via2 $xr $y1
    vwire m3 $xr $y0 $y1 0.4
}

# PMOS drain buses into the cascode sources: row 1's NP0 bus and row 0's NPC
# bus run on, NPN leaves its riser level with MPNK
set y_np0 [dict get $bus_y_of row1 NP0]
hwire m2 [dict get $riser_x NP0] [expr {$source_x(mp0k) + 0.13}] $y_np0 $bus_width
via1 $source_x(mp0k) $y_np0
set y_npc [dict get $bus_y_of row0 NPC]
hwire m2 [dict get $riser_x NPC] [expr {$source_x(mpck) + 0.13}] $y_npc $bus_width
via1 $source_x(mpck) $y_npc
via2 [dict get $riser_x NPN] $y_mpnk
hwire m2 [dict get $riser_x NPN] [expr {$source_x(mpnk) + 0.13}] $y_mpnk 0.5
via1 $source_x(mpnk) $y_mpnk

# NMOS drain buses into the cascode sources
foreach {net instance} {NND mndk NNC mnck} {
    set bus_y [dict get $bus_y_of rown $net]
    hwire m2 [expr {[dict get $bus_first rown $net] - 0.13}] [expr {$source_x($instance) + 0.13}] $bus_y 0.6
    via1 $source_x($instance) $bus_y
}

# NODE
set y_node [expr {$y_mp0k + 4.0}]
via1 $drain_x(mp0k) $y_node
hwire m2 [expr {$drain_x(mp0k) - 0.13}] [expr {$x_node + 0.15}] $y_node 0.3
vwire m2 $x_node $y_node [expr {$top_y + 0.5}] 0.3

# NDG: MPNK drain, MNDK drain, the NMOS gate strap and MNDG
via1 $drain_x(mpnk) $y_mpnk
hwire m2 [expr {$drain_x(mpnk) - 0.13}] [expr {$x_ndg + 0.2}] $y_mpnk 0.3
via2 $x_ndg $y_mpnk
vwire m3 $x_ndg [expr {$y_ndg_strap - 0.2}] $y_mpnk 0.4
via1 $drain_x(mndk) $y_mndk
set x_mndg_drain [stripe_x mndg 0]
via1 $x_mndg_drain $y_mndk
hwire m2 [expr {$drain_x(mndk) - 0.13}] [expr {$x_mndg_drain + 0.13}] $y_mndk 0.3
via2 $x_ndg $y_mndk
set x_ndg_strap [expr {$n_strap_east - 0.4}]
stack $x_ndg_strap $y_ndg_strap m3
hwire m3 [expr {$x_ndg_strap - 0.2}] [expr {$x_ndg + 0.2}] $y_ndg_strap 0.4

# SWITCH PAIRS
# SWP and SWN drain TRI on the west stripe, the twins drain VMID on the east
# stripe. XP and XN are the middle stripes, reached on metal 2 from the
# cascode drains.
set xp_y [expr {$y_swp + 0.2}]
via1 $x_switch $xp_y
hwire m2 [expr {$drain_x(mpck) - 0.13}] [expr {$x_switch + 0.13}] $xp_y 0.3
via1 $drain_x(mpck) $xp_y
set xn_y [expr {$y_swn + 0.2}]
via1 $x_switch $xn_y
hwire m2 [expr {$drain_x(mnck) - 0.13}] [expr {$x_switch + 0.13}] $xn_y 0.3
via1 $drain_x(mnck) $xn_y

# SWP and SWPD gates up to the top edge
foreach {f} {0 1} {
    set xg [finger_x swp $f]
    set yg [pad_y swp $f]
    rect m1 [expr {$xg - [get swp pad_half]}] [expr {$yg - 0.115}] \
        [expr {$xg + [get swp pad_half]}] [expr {$yg + 0.55}]
    via1 $xg [expr {$yg + 0.43}]
    vwire m2 $xg [expr {$yg + 0.43}] [expr {$top_y + 0.5}] 0.3
}

# TRI down from SWP, up from SWN
set tri_p_x [stripe_x swp 0]
set tri_n_x [stripe_x swn 0]
vwire m1 $tri_p_x [expr {$y_swp - 0.3}] [expr {$y_swp - 1.25}] 0.23
via1 $tri_p_x [expr {$y_swp - 1.1}]
vwire m1 $tri_n_x [expr {$y_swn + 0.3}] [expr {$y_swn + 1.45}] 0.23
via1 $tri_n_x [expr {$y_swn + 1.3}]
rect m2 [expr {min($tri_n_x, $tri_p_x) - 0.13}] [expr {$y_swn + 1.3}] \
    [expr {max($tri_n_x, $tri_p_x) + 0.13}] [expr {$y_swp - 1.1}]
set y_tri_run [expr {$n_top + $ring_gap / 2.0}]
via2 [expr {($tri_p_x + $tri_n_x) / 2.0}] $y_tri_run
hwire m3 [expr {($tri_p_x + $tri_n_x) / 2.0}] $x_tri_drop $y_tri_run 0.4
via3 $x_tri_drop $y_tri_run
hwire m4 $x_tri_drop [expr {$x_cap_left - 12.5}] $y_tri_run 0.6

# VMID down the east side to the bottom edge
set vmid_p_x [stripe_x swp 2]
set vmid_n_x [stripe_x swn 2]
set x_vmid [expr {$x_switch + 0.75}]
vwire m1 $vmid_p_x [expr {$y_swp - 0.3}] [expr {$y_swp - 1.25}] 0.23
via1 $vmid_p_x [expr {$y_swp - 1.1}]
via1 $vmid_n_x [expr {$y_swn - 0.2}]
rect m2 [expr {$vmid_p_x - 0.13}] [expr {$y_swp - 1.1}] [expr {$x_vmid + 0.175}] [expr {$y_swp - 1.28}]
vwire m2 $x_vmid [expr {$y_swp - 1.1}] [expr {$rail_y - 0.6}] 0.35
hwire m2 [expr {$vmid_n_x - 0.13}] $x_vmid [expr {$y_swn - 0.2}] 0.3

# SWN gate down on metal 2, SWND gate down on metal 3
set xg [finger_x swn 0]
set yg [pad_y swn 0]
rect m1 [expr {$xg - [get swn pad_half]}] [expr {$yg + 0.115}] [expr {$xg + [get swn pad_half]}] [expr {$yg - 0.55}]
via1 $xg [expr {$yg - 0.43}]
vwire m2 $xg [expr {$yg - 0.43}] [expr {$rail_y - 0.6}] 0.3
set xg [finger_x swn 1]
set yg [pad_y swn 1]
rect m1 [expr {$xg - [get swn pad_half]}] [expr {$yg - 0.115}] [expr {$xg + [get swn pad_half]}] [expr {$yg + 0.55}]
stack $xg [expr {$yg + 0.43}] m3
vwire m3 $xg [expr {$yg + 0.43}] [expr {$rail_y - 0.6}] 0.3

# PULL-DOWNS
# MNDG and MTRI share their gate strap (PD); sources run to the rail.
set pd_y [pad_y mndg 0]
rect m1 [expr {[finger_x mndg 0] - [get mndg pad_half]}] [expr {$pd_y - 0.115}] \
    [expr {[finger_x mtri 0] + [get mtri pad_half]}] [expr {$pd_y + 0.115}]
foreach instance {mndg mtri} {
    vwire m1 [stripe_x $instance 1] $rail_y $y_mndk 0.23
}
set x_pd [expr {([finger_x mndg 0] + [finger_x mtri 0]) / 2.0}]
via1 $x_pd [expr {$pd_y + 0.3}]
rect m1 [expr {$x_pd - 0.2}] [expr {$pd_y}] [expr {$x_pd + 0.2}] [expr {$pd_y + 0.45}]
vwire m2 $x_pd [expr {$pd_y + 0.3}] [expr {$rail_y - 0.6}] 0.3
set tri_pull_x [stripe_x mtri 0]
stack $tri_pull_x $y_mndk m4
hwire m4 $tri_pull_x [expr {$x_cap_left - 12.5}] $y_mndk 0.6

# RAMP CAPACITOR
# Bottom plates to the VSS rail at the foot of the shared strip, top plates
# joined over the top of the strips.
set x_strip [expr {$x_cap_left + 13.43}]
set strip_foot [expr {$y_cap - 26.6}]
rect m4 [expr {$x_strip - 0.5}] [expr {$rail_y - 0.4}] [expr {$x_strip + 0.5}] $strip_foot
rect m3 [expr {$x_strip - 0.5}] [expr {$rail_y - 0.4}] [expr {$x_strip + 0.5}] [expr {$y_cap - 25.5}]
stack $x_strip $rail_y m4
set cap_top [expr {$y_cap + 26.6}]
set bridge_y [expr {$cap_top + 0.65}]
foreach xs [list [expr {$x_cap_left - 0.73}] [expr {$x_cap_right + 0.73}]] {
    vwire m4 $xs $cap_top [expr {$bridge_y + 0.3}] 0.52
}
hwire m4 [expr {$x_cap_left - 0.99}] [expr {$x_cap_right + 0.99}] $bridge_y 0.6

# PORTS
label_port VDD m1 $left_x [expr {$top_y - 0.3}] [expr {$left_x + 2.0}] [expr {$top_y + 0.3}]
label_port VSS m1 $left_x [expr {$rail_y - 0.3}] [expr {$left_x + 2.0}] [expr {$rail_y + 0.3}]
label_port VGP m3 [expr {$x_vgp - 0.2}] [expr {$top_y + 0.1}] [expr {$x_vgp + 0.2}] [expr {$top_y + 0.5}]
label_port VCP m2 [expr {$x_cascode - 0.15}] [expr {$top_y + 0.1}] [expr {$x_cascode + 0.15}] [expr {$top_y + 0.5}]
label_port NODE m2 [expr {$x_node - 0.15}] [expr {$top_y + 0.1}] [expr {$x_node + 0.15}] [expr {$top_y + 0.5}]
label_port SWP_G m2 [expr {[finger_x swp 0] - 0.15}] [expr {$top_y + 0.1}] [expr {[finger_x swp 0] + 0.15}] [expr {$top_y + 0.5}]
label_port SWPD_G m2 [expr {[finger_x swp 1] - 0.15}] [expr {$top_y + 0.1}] [expr {[finger_x swp 1] + 0.15}] [expr {$top_y + 0.5}]
label_port VCN m2 [expr {$x_cascode - 0.15}] [expr {$rail_y - 0.6}] [expr {$x_cascode + 0.15}] [expr {$rail_y - 0.2}]
label_port FSEL m3 [expr {$x_fsel - 0.2}] [expr {$rail_y - 0.6}] [expr {$x_fsel + 0.2}] [expr {$rail_y - 0.2}]
label_port PD m2 [expr {$x_pd - 0.15}] [expr {$rail_y - 0.6}] [expr {$x_pd + 0.15}] [expr {$rail_y - 0.2}]
label_port SWN_G m2 [expr {[finger_x swn 0] - 0.15}] [expr {$rail_y - 0.6}] [expr {[finger_x swn 0] + 0.15}] [expr {$rail_y - 0.2}]
label_port SWND_G m3 [expr {[finger_x swn 1] - 0.15}] [expr {$rail_y - 0.6}] [expr {[finger_x swn 1] + 0.15}] [expr {$rail_y - 0.2}]
label_port VMID m2 [expr {$x_vmid - 0.175}] [expr {$rail_y - 0.6}] [expr {$x_vmid + 0.175}] [expr {$rail_y - 0.2}]
label_port TRI m4 [expr {$x_cap_left - 0.99}] [expr {$bridge_y - 0.3}] [expr {$x_cap_left + 1.0}] [expr {$bridge_y + 0.3}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/nr_core.gds
quit -noprompt
