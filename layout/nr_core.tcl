# SIZES
# Device sizes follow the core's schematic. Units are um.
set mirror_p_w 10            ;# MP0, MPC and MPN units
set mirror_p_l 4
set mirror_n_w 7             ;# MND and MNC units
set mirror_n_l 5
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
set cap_w 25                 ;# CR1 to CR4, two columns of two
set cap_l 25

# Each letter is a pair of units that share a drain, so the NMOS row reads
# AABBBBAA by unit. The two PMOS rows face each other across one gate strap,
# and every row has a dummy at each end.
set mirror_p_rows {ABCCBA BCAACB}
set mirror_p_nets {A NP0 B NPC C NPN}
set mirror_p_units 8
set mirror_n_rows {ABBA}
set mirror_n_nets {A NND B NNC}
set mirror_n_units 4

# PLACEMENT
set margin 1.0               ;# device edge to guard ring centre line
set row_pitch 11.4           ;# PMOS rows and cascodes
set cascode_n_pitch 5.3
set ring_gap 2.0             ;# P output ring above N output ring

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
    dict set devices $name [dict create cell $cell w $w l $l nf $nf \
        pitch [expr {2.0 * $half_gate + 0.29}] centre $centre pad $gate_to_pad \
        alternate $alternate pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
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

device mirror_p p sky130_fd_pr__pfet_01v8 $mirror_p_w $mirror_p_l \
    [expr {2 * [string length [lindex $mirror_p_rows 0]] + 2}]
device mirror_n n sky130_fd_pr__nfet_01v8 $mirror_n_w $mirror_n_l \
    [expr {2 * [string length [lindex $mirror_n_rows 0]] + 2}]
device cascode_p p sky130_fd_pr__pfet_01v8 $cascode_p_w $cascode_p_l 1
device cascode_n n sky130_fd_pr__nfet_01v8 $cascode_n_w $cascode_n_l 1
device switch_p p sky130_fd_pr__pfet_01v8_lvt $switch_p_w $switch_p_l 2
device switch_n n sky130_fd_pr__nfet_01v8 $switch_n_w $switch_n_l 2
device pulldown n sky130_fd_pr__nfet_01v8 $pulldown_w $pulldown_l 1
set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_w l $cap_l nx 1 ny 2 bconnect 1 tconnect 1]

# The patterns must hold exactly the schematic's units
foreach {rows nets units} [list $mirror_p_rows $mirror_p_nets $mirror_p_units \
        $mirror_n_rows $mirror_n_nets $mirror_n_units] {
    foreach {letter net} $nets {
        set count [regexp -all $letter [join $rows ""]]
        if {2 * $count != $units} {
            error "$net has [expr {2 * $count}] units in the layout, $units in the schematic"
        }
    }
}

# FLOORPLAN
# Left: the PMOS mirror array over the NMOS mirror array. Right of them the
# cascodes with the switch pairs, then the ramp capacitor.
set rail_y 0.6
set gate_ext 0.13
set pad_top_p [expr {0.32 + 0.165}]
set pad_top_n [expr {0.275 + 0.165}]

# N output ring: MNDK, MNCK above it, the pull-downs and SWN/SWND
set y_mndk [expr {$rail_y + $margin + $cascode_n_w / 2.0 + $gate_ext}]
set y_mnck [expr {$y_mndk + $cascode_n_pitch}]
set n_out_top [expr {$y_mnck + $cascode_n_w / 2.0 + $pad_top_n + $margin}]

# P output ring: MPCK, MPNK, MP0K and SWP/SWPD
set p_out_bottom [expr {$n_out_top + $ring_gap}]
set y_mpck [expr {$p_out_bottom + $margin + $cascode_p_w / 2.0 + $gate_ext}]
set y_row0 [expr {$y_mpck + $row_pitch}]
set y_row1 [expr {$y_row0 + $row_pitch}]
set top_y [expr {$y_row1 + $cascode_p_w / 2.0 + $pad_top_p + $margin}]

# Mirror arrays, west edge on the left ring line
set left_x 0.6
set pitch_p [dict get [dict get $devices mirror_p] pitch]
set nf_p [dict get [dict get $devices mirror_p] nf]
set x_array_p [expr {$left_x + $margin + 0.145 + $nf_p / 2.0 * $pitch_p}]
set array_p_right [expr {$x_array_p + $nf_p / 2.0 * $pitch_p + 0.145 + $margin}]
set pitch_n [dict get [dict get $devices mirror_n] pitch]
set nf_n [dict get [dict get $devices mirror_n] nf]
set x_array_n [expr {$left_x + $margin + 0.145 + $nf_n / 2.0 * $pitch_n}]
set array_n_right [expr {$x_array_n + $nf_n / 2.0 * $pitch_n + 0.145 + $margin}]
set y_array_n [expr {$rail_y + $margin + $mirror_n_w / 2.0 + $gate_ext}]
set array_n_top [expr {$y_array_n + $mirror_n_w / 2.0 + $pad_top_n + $margin}]
set array_p_bottom [expr {$y_row0 - $mirror_p_w / 2.0 - $gate_ext - $margin}]

# Columns east of the arrays
set riser_pitch 0.8          ;# metal 3 risers that join the rows of the PMOS array
set out_left [expr {$array_p_right + 1.6}]
set x_cascode [expr {$out_left + $margin + 0.145 + 0.645}]
set x_ndg [expr {$x_cascode + 0.645 + 1.2}]
set x_node [expr {$x_ndg + 1.0}]
set x_switch [expr {$x_ndg + 4.8}]
set out_right [expr {$x_switch + 2.0}]

# Switch pairs sit low in the P ring and level with MNCK in the N ring
set y_swp [expr {$p_out_bottom + 1.85}]
set y_swn $y_mnck

# Ramp capacitor, two columns of two, top plates outward
set x_tri_drop [expr {$out_right + 1.5}]
set x_cap_left [expr {$x_tri_drop + 1.6 + 13.43}]
set x_cap_right [expr {$x_cap_left + 26.86}]
set y_cap 27.5

# PLACE DEVICES
place array_p0 mirror_p $x_array_p $y_row0
place array_p1 mirror_p $x_array_p $y_row1 v
place array_n mirror_n $x_array_n $y_array_n
place mpck cascode_p $x_cascode $y_mpck h
place mpnk cascode_p $x_cascode $y_row0 h
place mp0k cascode_p $x_cascode $y_row1 h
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
ring n $left_x $array_p_bottom $array_p_right $top_y
ring n $out_left $p_out_bottom $out_right $top_y
ring p $left_x $rail_y $array_n_right $array_n_top
ring p $out_left $rail_y $out_right $n_out_top
# one well under both PMOS rings
rect nwell [expr {$array_p_right - 0.3}] [expr {$array_p_bottom - 0.265}] \
    [expr {$out_left + 0.3}] [expr {$top_y + 0.265}]

# SUPPLY RAILS
hwire m1 $left_x $out_right $top_y 1.0
hwire m1 $left_x [expr {$x_cap_left + 14.0}] $rail_y 1.0

# MIRROR ARRAY WIRING
# Sources and dummies run out to the ring on metal 1, drains to metal 2
# buses, one a net and a row. Gate pads of the active fingers form one strap.
set bus_width 0.8
set bus_offsets_p {NP0 3.3 NPC 0.0 NPN -3.3}
set bus_offsets_n {NND -1.5 NNC 3.07}
set riser_x [dict create \
    NP0 [expr {$array_p_right - 0.6}] \
    NPN [expr {$array_p_right - 0.6 + $riser_pitch}] \
    NPC [expr {$array_p_right - 0.6 + 2 * $riser_pitch}]]

# PMOS rows
foreach instance {array_p0 array_p1} pattern $mirror_p_rows {
    set y [get $instance y]
    set sy [get $instance sy]
    set half [half_w $instance]
    set ring_y [expr {$sy > 0 ? $array_p_bottom : $top_y}]
    set nf [get $instance nf]
    # sources, end drains and dummy gates on VDD
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            vwire m1 [stripe_x $instance $k] $ring_y [expr {$y - $sy * ($half - 0.2)}] 0.23
        }
    }
    foreach {k f} [list 0 0 $nf [expr {$nf - 1}]] {
        dummy_tie $instance $k $f
    }
    # drains to the buses
    foreach {net offset} $bus_offsets_p {
        set bus_y [expr {$y + $offset}]
        set first ""
        for {set p 0} {$p < [string length $pattern]} {incr p} {
            if {[dict get $mirror_p_nets [string index $pattern $p]] ne $net} continue
            set xs [stripe_x $instance [expr {2 * $p + 2}]]
            via1 $xs $bus_y
            if {$first eq ""} {set first $xs}
        }
        dict set bus_y_of $instance $net $bus_y
        hwire m2 [expr {$first - 0.13}] [expr {[dict get $riser_x $net] + 0.2}] $bus_y $bus_width
    }
}

# One gate strap between the two rows
set strap_bottom [expr {[pad_y array_p0 1] - 0.115}]
set strap_top [expr {[pad_y array_p1 1] + 0.115}]
set strap_west [expr {[finger_x array_p0 1] - [get array_p0 pad_half]}]
set strap_east [expr {[finger_x array_p0 [expr {$nf_p - 2}]] + [get array_p0 pad_half]}]
rect m1 $strap_west $strap_bottom $strap_east $strap_top
set y_vgp [expr {($strap_bottom + $strap_top) / 2.0}]
via1 [expr {$strap_west + 0.3}] $y_vgp
hwire m2 0 [expr {$strap_west + 0.43}] $y_vgp 0.4

# Rows joined by metal 3 risers east of the array
foreach net {NP0 NPN NPC} {
    set xr [dict get $riser_x $net]
    set y0 [dict get $bus_y_of array_p0 $net]
    set y1 [dict get $bus_y_of array_p1 $net]
    via2 $xr $y0
    via2 $xr $y1
    vwire m3 $xr $y0 $y1 0.4
}

# NMOS row
set instance array_n
set y $y_array_n
set half [half_w $instance]
for {set k 0} {$k <= $nf_n} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $nf_n} {
        vwire m1 [stripe_x $instance $k] $rail_y [expr {$y - ($half - 0.2)}] 0.23
    }
}
foreach {k f} [list 0 0 $nf_n [expr {$nf_n - 1}]] {
    dummy_tie $instance $k $f
}
set pattern [lindex $mirror_n_rows 0]
foreach {net offset} $bus_offsets_n {
    set bus_y [expr {$y + $offset}]
    set first ""
    for {set p 0} {$p < [string length $pattern]} {incr p} {
        if {[dict get $mirror_n_nets [string index $pattern $p]] ne $net} continue
        set xs [stripe_x $instance [expr {2 * $p + 2}]]
        via1 $xs $bus_y
        if {$first eq ""} {set first $xs}
    }
    dict set bus_y_of array_n $net $bus_y
}
set n_strap_west [expr {[finger_x array_n 1] - [get array_n pad_half]}]
set n_strap_east [expr {[finger_x array_n [expr {$nf_n - 2}]] + [get array_n pad_half]}]
set y_ndg_strap [pad_y array_n 1]
rect m1 $n_strap_west [expr {$y_ndg_strap - 0.115}] $n_strap_east [expr {$y_ndg_strap + 0.115}]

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

# PMOS drain buses into the cascode sources
set y_np0 [dict get $bus_y_of array_p1 NP0]
hwire m2 [dict get $riser_x NP0] [expr {$source_x(mp0k) + 0.13}] $y_np0 $bus_width
via1 $source_x(mp0k) $y_np0
set y_npn [dict get $bus_y_of array_p0 NPN]
hwire m2 [dict get $riser_x NPN] [expr {$source_x(mpnk) + 0.13}] $y_npn $bus_width
via1 $source_x(mpnk) $y_npn
set y_npc $y_mpck
vwire m3 [dict get $riser_x NPC] $y_npc [dict get $bus_y_of array_p0 NPC] 0.4
via2 [dict get $riser_x NPC] $y_npc
hwire m2 [dict get $riser_x NPC] [expr {$source_x(mpck) + 0.13}] $y_npc 0.5
via1 $source_x(mpck) $y_npc

# NMOS drain buses into the cascode sources
foreach {net instance} {NND mndk NNC mnck} {
    set bus_y [dict get $bus_y_of array_n $net]
    set first [stripe_x array_n 2]
    hwire m2 [expr {$first - 0.13}] [expr {$source_x($instance) + 0.13}] $bus_y 0.6
    via1 $source_x($instance) $bus_y
}

# NODE
set y_node [expr {$y_row1 + 4.0}]
via1 $drain_x(mp0k) $y_node
hwire m2 [expr {$drain_x(mp0k) - 0.13}] [expr {$x_node + 0.15}] $y_node 0.3
vwire m2 $x_node $y_node [expr {$top_y + 0.5}] 0.3

# NDG: MPNK drain, MNDK drain, the NMOS gate strap and MNDG
via1 $drain_x(mpnk) $y_row0
hwire m2 [expr {$drain_x(mpnk) - 0.13}] [expr {$x_ndg + 0.2}] $y_row0 0.3
via2 $x_ndg $y_row0
vwire m3 $x_ndg $y_mndk $y_row0 0.4
via1 $drain_x(mndk) $y_mndk
set x_mndg_drain [stripe_x mndg 0]
via1 $x_mndg_drain $y_mndk
hwire m2 [expr {$drain_x(mndk) - 0.13}] [expr {$x_mndg_drain + 0.13}] $y_mndk 0.3
via2 $x_ndg $y_mndk
set y_ndg_run [expr {$array_n_top + 1.2}]
set x_ndg_strap [expr {$n_strap_east - 0.4}]
stack $x_ndg_strap $y_ndg_strap m3
vwire m3 $x_ndg_strap $y_ndg_strap [expr {$y_ndg_run + 0.2}] 0.4
hwire m3 [expr {$x_ndg_strap - 0.2}] [expr {$x_ndg + 0.2}] $y_ndg_run 0.4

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
set y_tri_run [expr {$n_out_top + $ring_gap / 2.0}]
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
label_port VGP m2 0 [expr {$y_vgp - 0.2}] 0.4 [expr {$y_vgp + 0.2}]
label_port VCP m2 [expr {$x_cascode - 0.15}] [expr {$top_y + 0.1}] [expr {$x_cascode + 0.15}] [expr {$top_y + 0.5}]
label_port NODE m2 [expr {$x_node - 0.15}] [expr {$top_y + 0.1}] [expr {$x_node + 0.15}] [expr {$top_y + 0.5}]
label_port SWP_G m2 [expr {[finger_x swp 0] - 0.15}] [expr {$top_y + 0.1}] [expr {[finger_x swp 0] + 0.15}] [expr {$top_y + 0.5}]
label_port SWPD_G m2 [expr {[finger_x swp 1] - 0.15}] [expr {$top_y + 0.1}] [expr {[finger_x swp 1] + 0.15}] [expr {$top_y + 0.5}]
label_port VCN m2 [expr {$x_cascode - 0.15}] [expr {$rail_y - 0.6}] [expr {$x_cascode + 0.15}] [expr {$rail_y - 0.2}]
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
