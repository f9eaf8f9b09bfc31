# ============================================================================
# core_q193.tcl
# Layout of both halves of section S3
# ============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core_q193.tcl
# Devices come from the kit's generators, each in a cell of its own, and the
# wires are painted by hand. One half is drawn and placed twice, mirrored
# about x = 0, under an interdigitated resistor row shared by both halves.

# Cells are kept in a scratch folder, emptied first, so that no .mag of an
# earlier run is loaded under a new drawing.
set root [pwd]
file mkdir build/layout/mag
cd build/layout/mag
foreach old [glob -nocomplain *.mag] { file delete $old }

# ----------------------------------------------------------------------------
# Device table
# ----------------------------------------------------------------------------
# Sizes follow build/cells/core_q193.spice. Widths of a switch are per unit
# capacitor, so bit k has 2^k units and a switch 2^k times as wide.
set size(res_w)        2.0     ;# res_high_po unit width
set size(res_l)        4.15    ;# res_high_po unit length, as extracted
set size(r1_units)     1       ;# units in R1
set size(r2_units)     1       ;# units in R2
set size(bits)         5       ;# bank bits

set size(c1_unit)      9.455   ;# C1 unit MIM side
set size(c1_fixed)     9.455   ;# C1 fixed MIM side
set size(c1_fixed_n)   21      ;# C1 fixed MIM count
set size(c1_nfet_w)    4.0     ;# C1 nfet_01v8_lvt per unit
set size(c1_nfet_l)    0.15
set size(c1_pfet_w)    8.0     ;# C1 pfet_01v8_lvt per unit
set size(c1_pfet_l)    0.35

set size(c2_unit)      2.931   ;# C2 unit MIM side
set size(c2_nfet_w)    0.42    ;# C2 nfet_01v8 per unit
set size(c2_nfet_l)    0.15

set size(pair_w)       800     ;# nfet_01v8_lvt input pair, each side
set size(pair_l)       0.3
set size(pair_nf)      32
set size(mirror_type)  pfet_01v8 ;# mirror
set size(mirror_w)     750     ;# mirror, each device
set size(mirror_l)     0.2
set size(mirror_nf)    30
set size(mirror_n)     2       ;# mirror devices in parallel, each side
set size(tail_w)       840     ;# nfet_01v8 tail, each device
set size(tail_l)       0.35
set size(tail_nf)      30
set size(tail_n)       3       ;# tail devices in parallel

set size(column)       8       ;# MIM units in one column at most
set size(finger_c1n)   4.0     ;# widest switch finger, C1 nfet
set size(finger_c1p)   8.0     ;# widest switch finger, C1 pfet
set size(finger_c2n)   0.42    ;# widest switch finger, C2 nfet

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]
    set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]
    set yb [ongrid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Via of a kit size centred on x y, or over a box.
proc cut {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    set xa [ongrid [expr {$x - $half}]]
    set ya [ongrid [expr {$y - $half}]]
    set xb [ongrid [expr {$xa + 2 * $half}]]
    set yb [ongrid [expr {$ya + 2 * $half}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    sky130::${kind}_draw
}

proc viabox {kind x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    sky130::${kind}_draw
}

# via1 with its m1 and m2 grown along y, for contacts 0.475 um apart
proc tallcut {x y} {
    box values [ongrid [expr {$x - 0.13}]]um [ongrid [expr {$y - 0.13}]]um [ongrid [expr {$x + 0.13}]]um [ongrid [expr {$y + 0.13}]]um
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Stack of vias from metal a to metal b (1 to 4).
proc viastack {x y a b} {
    for {set m $a} {$m < $b} {incr m} { cut via$m $x $y }
    # A lone via2 and via3 landing is under m3's minimum area.
    if {$a < 3 && $b > 3} { rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

# Wire of a given width from point to point, horizontal or vertical.
proc route {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    foreach v {x1 y1 x2 y2} { set $v [ongrid [set $v]] }
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# A kit device drawn at the origin of a cell of its own.
proc kitdevice {name generator params} {
    load $name -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $merged
    save $name
}

proc put {cell x y {orientation ""}} {
    box position [ongrid $x]um [ongrid $y]um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Tap ring centred on x y, with contact centres gw by gh apart.
proc ring {kind x y gw gh} {
    if {$kind eq "p"} {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0}
    } else {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.9}
    }
    set params [dict merge $sky130::ruleset $params \
        {full_metal 1 viagb 80 viagt 80 viagl 80 viagr 80 rlcov 100 tbcov 100}]
    box position [ongrid $x]um [ongrid $y]um
    box size 0 0
    sky130::guard_ring [ongrid $gw] [ongrid $gh] $params
}

# ----------------------------------------------------------------------------
# Transistor placement and straps
# ----------------------------------------------------------------------------
# Finger pitch, gate pad offset and contact positions follow mos_device in
# sky130A.tcl. Contact k of nf + 1 sits at (k - nf/2) pitch, and fingers
# with L under 0.26 um get their gate contacts alternately top and bottom.
set cellcount 0
proc mos {type w l nf x y {odd_metal 100}} {
    global cellcount
    set x [ongrid $x]
    set y [ongrid $y]
    incr cellcount
    set name "${type}_$cellcount"
    kitdevice $name sky130_fd_pr__$type [list w $w l $l nf $nf guard 0 \
        topc 1 botc 1 full_metal 1 viasrc $odd_metal viadrn 100 viagate 100]
    load $::target
    box values 0 0 0 0
    put $name $x $y
    set effective [expr {$nf > 1 ? max($l, 0.185) : $l}]
    set pitch [expr {$effective + 0.29}]
    set gatepad [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch contacts $contacts \
        top [expr {$y + $w / 2.0 + $gatepad}] bottom [expr {$y - $w / 2.0 - $gatepad}] \
        left [expr {$x - $nf / 2.0 * $pitch - 0.145}] right [expr {$x + $nf / 2.0 * $pitch + 0.145}] \
        split [expr {$nf > 1 && $l < 0.26}]]
}

# m2 bar over the contacts in list ks, from y1 to y2, vias on each one.
proc strap {dev ks y1 y2 {xfrom ""} {xto ""}} {
    set xs {}
    foreach k $ks { lappend xs [lindex [dict get $dev contacts] $k] }
    foreach cx $xs { viabox via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2 }
    set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
    set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
    if {$xfrom ne ""} { set xa [expr {min($xa, $xfrom)}] }
    if {$xto ne ""} { set xb [expr {max($xb, $xto)}] }
    rect m2 $xa [expr {$y1 - 0.05}] $xb [expr {$y2 + 0.05}]
}

proc evens {dev} {
    set ks {}
    for {set k 0} {$k <= [dict get $dev nf]} {incr k 2} { lappend ks $k }
    return $ks
}
proc odds {dev} {
    set ks {}
    for {set k 1} {$k <= [dict get $dev nf]} {incr k 2} { lappend ks $k }
    return $ks
}

# m1 bar over the gate pads of one row, 0.26 um high.
proc gatebar {dev side {xfrom ""} {xto ""}} {
    set yc [dict get $dev $side]
    set xa [expr {[dict get $dev left] + 0.145 + [dict get $dev pitch] / 2.0 - 0.145}]
    set xb [expr {[dict get $dev right] - 0.145 - [dict get $dev pitch] / 2.0 + 0.145}]
    if {$xfrom ne ""} { set xa [expr {min($xa, $xfrom)}] }
    if {$xto ne ""} { set xb [expr {max($xb, $xto)}] }
    rect m1 $xa [expr {$yc - 0.13}] $xb [expr {$yc + 0.13}]
}

# ----------------------------------------------------------------------------
# Switch of a bank bit
# ----------------------------------------------------------------------------
# Even contacts are net b (left exit), odd contacts net a (right exit), gate
# on the right at xgate. Returns the exits as m2 points.
proc bitswitch {type wtotal l finger x y xleft xright xgate} {
    set nf [expr {max(1, int(ceil($wtotal / $finger - 1e-6)))}]
    set w [expr {$wtotal / $nf}]
    set dev [mos $type $w $l $nf $x $y]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    if {$nf == 1} {
        set ya [expr {$y}]
        set yb [expr {$y}]
        # Vias 0.05 um outward, or their m1 comes within 0.08 um.
        set xa [expr {[lindex [dict get $dev contacts] 1] + 0.05}]
        set xb [expr {[lindex [dict get $dev contacts] 0] - 0.05}]
        cut via1 $xa $ya
        cut via1 $xb $yb
        rect m2 [expr {$xa - 0.13}] [expr {$ya - 0.18}] $xright [expr {$ya + 0.18}]
        rect m2 $xleft [expr {$yb - 0.18}] [expr {$xb + 0.13}] [expr {$yb + 0.18}]
    } elseif {$w < 1.2} {
        # Fingers too short for two straps: each contact gets a via with
        # its m1 grown along the finger, and an m2 stub, odd ones up and
        # even ones down, to bars beyond the gate rows.
        set ya [expr {[dict get $dev top] + 0.5}]
        set yb [expr {[dict get $dev bottom] - 0.5}]
        foreach k [odds $dev] {
            set cx [lindex [dict get $dev contacts] $k]
            tallcut $cx $y
            rect m2 [expr {$cx - 0.13}] [expr {$y - 0.18}] [expr {$cx + 0.13}] $ya
        }
        foreach k [evens $dev] {
            set cx [lindex [dict get $dev contacts] $k]
            tallcut $cx $y
            rect m2 [expr {$cx - 0.13}] $yb [expr {$cx + 0.13}] [expr {$y + 0.18}]
        }
        set first [lindex [dict get $dev contacts] 1]
        set last [lindex [dict get $dev contacts] end]
        rect m2 [expr {$first - 0.13}] [expr {$ya - 0.18}] $xright [expr {$ya + 0.18}]
        rect m2 $xleft [expr {$yb - 0.18}] [expr {$last + 0.13}] [expr {$yb + 0.18}]
    } else {
        set ya [expr {$top - 0.17}]
        set yb [expr {$bottom + 0.17}]
        strap $dev [odds $dev] [expr {$ya - 0.13}] [expr {$ya + 0.13}] "" $xright
        strap $dev [evens $dev] [expr {$yb - 0.13}] [expr {$yb + 0.13}] $xleft ""
    }
    viastack $xright $ya 2 3
    viastack $xleft $yb 2 3
    set gy [dict get $dev bottom]
    gatebar $dev bottom "" $xgate
    # top pads, joined or grown to m1's minimum area
    gatebar $dev top [expr {[dict get $dev left] + 0.1}] [expr {[dict get $dev right] - 0.1}]
    viastack $xgate $gy 1 3
    if {[dict get $dev split]} {
        # Gates contacted alternately: join the top row through the left side.
        set loop [expr {[dict get $dev left] - 0.45}]
        gatebar $dev top $loop ""
        gatebar $dev bottom $loop ""
        rect m1 [expr {$loop - 0.13}] [expr {$gy - 0.13}] [expr {$loop + 0.13}] [dict get $dev top]
    }
    return [dict create ya $ya yb $yb gate $gy dev $dev]
}

# ----------------------------------------------------------------------------
# MIM column
# ----------------------------------------------------------------------------
# n units of side s, centred on x y; the top plates join on the column's
# axis and the bottom plates on its right, as the generator draws them.
proc column {s n x y} {
    global cellcount
    set x [ongrid $x]
    set y [ongrid $y]
    incr cellcount
    set s [ongrid $s]
    set name "mim_$cellcount"
    kitdevice $name sky130_fd_pr__cap_mim_m3_1 [list w $s l $s nx 1 ny $n tconnect 1 bconnect 1]
    load $::target
    box values 0 0 0 0
    put $name $x $y
    # The generator centres the bounding box, which holds the bottom
    # contact on the right, so the plates sit 0.73 um left of x.
    set x [expr {$x - 0.73}]
    set pitch [expr {$s + 1.6}]
    set first [expr {$y - ($n - 1) / 2.0 * $pitch}]
    set last [expr {$y + ($n - 1) / 2.0 * $pitch}]
    return [dict create top $x bottom [expr {$x + $s / 2.0 + 1.4}] \
        low [expr {$first - $s / 2.0}] high [expr {$last + $s / 2.0}] \
        first $first last $last left [expr {$x - $s / 2.0 - 0.2}] right [expr {$x + $s / 2.0 + 1.66}]]
}

# Width of a column, m3 edge to m3 edge, and the gap to the next.
proc column_width {s} { return [expr {[ongrid $s] + 1.86}] }

# Drain contacts of finger pairs in ABBA order, as two lists
proc abba_drains {nf} {
    set a {}
    set b {}
    for {set j 0} {$j < $nf / 2} {incr j} {
        if {[lsearch {0 3} [expr {$j % 4}]] >= 0} {
            lappend a [expr {2 * $j + 1}]
        } else {
            lappend b [expr {2 * $j + 1}]
        }
    }
    return [list $a $b]
}

# Switched units of both halves, p and n columns side by side, largest bit
# outermost, split into a left and a mirrored right list
proc unit_columns {unit} {
    set left {}
    set right {}
    for {set bit [expr {$::size(bits) - 1}]} {$bit >= 0} {incr bit -1} {
        set cols [expr {int(ceil((1 << $bit) / double($::size(column))))}]
        set per [expr {(1 << $bit) / $cols}]
        for {set c 0} {$c < $cols} {incr c} {
            set p [list U p $bit $per $unit]
            set q [list U n $bit $per $unit]
            if {$c < ($cols + 1) / 2} {
                lappend left $p $q
            } else {
                set right [concat [list $q $p] $right]
            }
        }
    }
    return [list $left $right]
}
set column_gap 1.6

# ----------------------------------------------------------------------------
# Half cell
# ----------------------------------------------------------------------------
set half core_q193_half
set target $half
load $half -silent
box values 0 0 0 0

# Shared nets run to x = 0, where the mirrored half meets them.
set spine_x 1.0

# Buffer: tail row, input pair in deep n-well, mirror row.
set tail_nf [expr {$size(tail_n) * $size(tail_nf)}]
set tail_finger [expr {$size(tail_w) / double($size(tail_nf))}]
set pair_nf [expr {2 * $size(pair_nf)}]
set pair_finger [expr {$size(pair_w) / double($size(pair_nf))}]
set mirror_nf [expr {2 * $size(mirror_n) * $size(mirror_nf)}]
set mirror_finger [expr {$size(mirror_w) / double($size(mirror_nf))}]

# Signal straps are narrow to keep their capacitance low. Supply straps
# are 3 um. In the buffer the odd contacts (drains, and the tail) carry m1
# over the middle quarter of the finger only, as the kit's viasrc allows:
# full-length m1 beside the source strips added about 0.3 pF to out.
set signal_strap 0.4
set odd_metal 14

set tail_pitch [expr {max($size(tail_l), 0.185) + 0.29}]
set tail_half [expr {$tail_nf / 2.0 * $tail_pitch + 0.145}]
set pair_pitch [expr {$size(pair_l) + 0.29}]
set mirror_pitch [expr {max($size(mirror_l), 0.185) + 0.29}]
set buffer_half [expr {max($tail_half, max($pair_nf / 2.0 * $pair_pitch + 3.9, $mirror_nf / 2.0 * $mirror_pitch + 0.2)) + 0.8}]
set buffer_x [ongrid [expr {4.0 + $buffer_half}]]

# tail
set tail_y [ongrid [expr {1.5 + $tail_finger / 2.0 + 0.275 + 0.165 + 0.6}]]
set tail [mos nfet_01v8 $tail_finger $size(tail_l) $tail_nf $buffer_x $tail_y $odd_metal]
set tail_gw [expr {2 * ($tail_half + 0.6)}]
set tail_gh [expr {2 * ($tail_finger / 2.0 + 0.275 + 0.165 + 0.3)}]
ring p $buffer_x $tail_y $tail_gw $tail_gh
set y_vss [expr {$tail_y - $tail_finger / 4.0 - 1.0}]
set y_tail_t [expr {$tail_y + 0.7}]
strap $tail [evens $tail] [expr {$y_vss - 1.5}] [expr {$y_vss + 1.5}] 0 ""
strap $tail [odds $tail] [expr {$y_tail_t - $signal_strap}] [expr {$y_tail_t + $signal_strap}]
gatebar $tail bottom
gatebar $tail top
set nbias_y [dict get $tail bottom]
rect m2 0 [expr {$nbias_y - 0.18}] [dict get $tail right] [expr {$nbias_y + 0.18}]
for {set i 1} {$i < $tail_nf} {incr i 4} {
    cut via1 [expr {[lindex [dict get $tail contacts] $i] + $tail_pitch / 2.0}] $nbias_y
}
# vss: ring and spine
cut via1 [expr {$buffer_x - $tail_gw / 2.0}] $y_vss
cut via1 [expr {$buffer_x + $tail_gw / 2.0}] $y_vss

# pair
set pair_pitch [expr {$size(pair_l) + 0.29}]
set pair_half [expr {$pair_nf / 2.0 * $pair_pitch + 0.145}]
set pair_gw [expr {2 * ($pair_half + 0.6)}]
set pair_gh [expr {2 * ($pair_finger / 2.0 + 0.275 + 0.165 + 0.3)}]
set well_gw [expr {$pair_gw + 6.0}]
set well_gh [expr {$pair_gh + 6.0}]
set pair_y [ongrid [expr {$tail_y + $tail_gh / 2.0 + 2.5 + $well_gh / 2.0 + 1.0}]]
set pair [mos nfet_01v8_lvt $pair_finger $size(pair_l) $pair_nf $buffer_x $pair_y $odd_metal]
ring p $buffer_x $pair_y $pair_gw $pair_gh
ring n $buffer_x $pair_y $well_gw $well_gh
rect pwell [expr {$buffer_x - $well_gw / 2.0 + 1.0}] [expr {$pair_y - $well_gh / 2.0 + 1.0}] \
    [expr {$buffer_x + $well_gw / 2.0 - 1.0}] [expr {$pair_y + $well_gh / 2.0 - 1.0}]
rect dnwell [expr {$buffer_x - $well_gw / 2.0 - 0.585}] [expr {$pair_y - $well_gh / 2.0 - 0.585}] \
    [expr {$buffer_x + $well_gw / 2.0 + 0.585}] [expr {$pair_y + $well_gh / 2.0 + 0.585}]

# Finger pairs ABBA: A is M1 (drain mirror, gate in), B is M2 (out, fb).
lassign [abba_drains $pair_nf] drains_a drains_b
set y_tail_p [expr {$pair_y - $pair_finger / 3.0}]
set y_out_p [expr {$pair_y - 0.7}]
set y_mirror_p [expr {$pair_y + 0.7}]
# The tail strap reaches the pair's p-tap ring, the pair's body.
strap $pair [evens $pair] [expr {$y_tail_p - 1.5}] [expr {$y_tail_p + 1.5}] \
    [expr {$buffer_x - $pair_gw / 2.0}] [expr {$buffer_x + $pair_gw / 2.0}]
cut via1 [expr {$buffer_x - $pair_gw / 2.0}] $y_tail_p
cut via1 [expr {$buffer_x + $pair_gw / 2.0}] $y_tail_p
strap $pair $drains_b [expr {$y_out_p - $signal_strap}] [expr {$y_out_p + $signal_strap}]
strap $pair $drains_a [expr {$y_mirror_p - $signal_strap}] [expr {$y_mirror_p + $signal_strap}]

set outer_x [expr {$buffer_x + $buffer_half + 3.0}]
foreach {side drains net} [list top $drains_a in bottom $drains_b fb] {
    set yc [dict get $pair $side]
    foreach k $drains {
        set cx [lindex [dict get $pair contacts] $k]
        rect m1 [expr {$cx - $pair_pitch / 2.0 - 0.145}] [expr {$yc - 0.115}] [expr {$cx + $pair_pitch / 2.0 + 0.145}] [expr {$yc + 0.115}]
        cut via1 $cx $yc
    }
    set first [lindex [dict get $pair contacts] [lindex $drains 0]]
    rect m2 [expr {$first - 0.13}] [expr {$yc - 0.18}] $outer_x [expr {$yc + 0.18}]
    set gate_y($net) $yc
}
# Pads left alone on the other side grow outward to m1's minimum area.
foreach {side drains grow} [list top $drains_b 1 bottom $drains_a -1] {
    set yc [dict get $pair $side]
    foreach k $drains {
        foreach finger [list [expr {$k - 1}] $k] {
            set fx [expr {$buffer_x + ($finger + 0.5 - $pair_nf / 2.0) * $pair_pitch}]
            rect m1 [expr {$fx - 0.145}] [expr {$yc - $grow * 0.115}] [expr {$fx + 0.145}] [expr {$yc + $grow * 0.2}]
        }
    }
}

# m3 slots through the pair: tail below, out and mirror above
set slots {}
for {set i 0} {$i < 8} {incr i} { lappend slots [expr {$buffer_x + ($i - 3.5) * 1.5}] }
set out_slots [list [lindex $slots 0] [lindex $slots 2] [lindex $slots 5] [lindex $slots 7]]
set mirror_slots [list [lindex $slots 1] [lindex $slots 3] [lindex $slots 4] [lindex $slots 6]]
foreach sx $slots {
    route m3 0.8 $sx $y_tail_t $sx $y_tail_p
    viastack $sx $y_tail_t 2 3
    viastack $sx $y_tail_p 2 3
}

# mirror
set mirror_pitch [expr {max($size(mirror_l), 0.185) + 0.29}]
set mirror_half [expr {$mirror_nf / 2.0 * $mirror_pitch + 0.145}]
set mirror_gw [expr {2 * ($mirror_half + 0.6)}]
set mirror_gh [expr {2 * ($mirror_finger / 2.0 + 0.32 + 0.165 + 0.3)}]
set mirror_y [ongrid [expr {$pair_y + $well_gh / 2.0 + 0.585 + 5.0 + 1.2 + $mirror_gh / 2.0}]]
set mirror [mos $size(mirror_type) $mirror_finger $size(mirror_l) $mirror_nf $buffer_x $mirror_y $odd_metal]
ring n $buffer_x $mirror_y $mirror_gw $mirror_gh
rect nwell [expr {$buffer_x - $mirror_gw / 2.0 - 0.2}] [expr {$mirror_y - $mirror_gh / 2.0 - 0.2}] \
    [expr {$buffer_x + $mirror_gw / 2.0 + 0.2}] [expr {$mirror_y + $mirror_gh / 2.0 + 0.2}]
lassign [abba_drains $mirror_nf] drains_a drains_b
set y_mirror_m [expr {$mirror_y - 0.7}]
set y_out_m [expr {$mirror_y + 0.7}]
set y_vdd [expr {$mirror_y + $mirror_finger / 3.0}]
strap $mirror $drains_a [expr {$y_mirror_m - $signal_strap}] [expr {$y_mirror_m + $signal_strap}]
strap $mirror $drains_b [expr {$y_out_m - $signal_strap}] [expr {$y_out_m + $signal_strap}] "" $outer_x
strap $mirror [evens $mirror] [expr {$y_vdd - 1.5}] [expr {$y_vdd + 1.5}] 0 ""
gatebar $mirror bottom
gatebar $mirror top
cut via1 [expr {$buffer_x - $mirror_gw / 2.0}] $y_vdd
cut via1 [expr {$buffer_x + $mirror_gw / 2.0}] $y_vdd

foreach sx $out_slots {
    route m3 0.8 $sx $y_out_p $sx $y_out_m
    viastack $sx $y_out_p 2 3
    viastack $sx $y_out_m 2 3
}
foreach sx $mirror_slots {
    route m3 0.8 $sx $y_mirror_p $sx [dict get $mirror top]
    viastack $sx $y_mirror_p 2 3
    viastack $sx $y_mirror_m 2 3
    viastack $sx [dict get $mirror bottom] 1 3
    viastack $sx [dict get $mirror top] 1 3
}

# vdd to the pair's well ring
# inside the 80% of the ring's side that carries m1
set well_x [expr {$buffer_x - 0.6 * $well_gw / 2.0}]
route m3 0.8 $well_x [expr {$pair_y + $well_gh / 2.0}] $well_x $y_vdd
viastack $well_x [expr {$pair_y + $well_gh / 2.0}] 1 3
viastack $well_x $y_vdd 2 3

# out riser on the outer side
set out_x $outer_x
set buffer_top [expr {$mirror_y + $mirror_gh / 2.0 + 0.5}]

# ----------------------------------------------------------------------------
# Code lines
# ----------------------------------------------------------------------------
# b0..b4 then b0n..b4n, m2, from x = 0 to the outer side.
set code_y0 [expr {$buffer_top + 2.0}]
for {set i 0} {$i < 2 * $size(bits)} {incr i} {
    set code_y($i) [expr {$code_y0 + $i * 0.8}]
}
set code_top [expr {$code_y0 + 2 * $size(bits) * 0.8}]

# ----------------------------------------------------------------------------
# Banks
# ----------------------------------------------------------------------------
# Each bit has a slot: its switches with four m3 exits, and its columns.
set switch_y0 [expr {$code_top + 3.0}]

proc bitslot {unit units fingerwidth lines} {
    set cols [expr {int(ceil($units / double($::size(column))))}]
    set colwidth [expr {$cols * ([column_width $unit] + $::column_gap)}]
    set fingers [expr {max(1, int(ceil($fingerwidth)))}]
    return [expr {max($colwidth, $fingerwidth + $lines)}]
}

# Columns of the shared C1 array in the top cell, left to right, each as
# kind (F fixed, D dummy, U unit), side, bit, units and MIM side. Full
# fixed columns go p n to the ends in turn, mirrored, and a part column to
# the middle; a dummy column closes each end of the unit columns; each bit's
# p and n columns stand side by side, and a bit's second column mirrors its
# first about the middle.
set left_fixed {}
set right_fixed {}
set middle {}
set remaining $size(c1_fixed_n)
set chunk 0
while {$remaining > 0} {
    set n [expr {min($remaining, $size(column))}]
    set p [list F p - $n $size(c1_fixed)]
    set q [list F n - $n $size(c1_fixed)]
    if {$n < $size(column)} {
        lappend middle $p $q
    } elseif {$chunk % 2 == 0} {
        lappend left_fixed $p $q
    } else {
        set right_fixed [concat [list $q $p] $right_fixed]
    }
    incr remaining -$n
    incr chunk
}
lassign [unit_columns $size(c1_unit)] left_units right_units
set dummy [list D - - $size(column) $size(c1_unit)]
set c1_order [concat $left_fixed [list $dummy] $left_units $middle $right_units [list $dummy] $right_fixed]

# Its width, which the C2 plate riser must clear
set array_width [expr {-$column_gap}]
foreach entry $c1_order {
    set array_width [expr {$array_width + [column_width [lindex $entry 4]] + $column_gap}]
}

# C1: floating bank on the inner side, transmission gates in one deep n-well
# tied to out. Its units are drawn in the top cell.
set c1_x0 4.0
set c1_w_n [expr {$size(finger_c1n)}]
set c1_w_p [expr {$size(finger_c1p)}]
set c1_ring_bottom $switch_y0
set c1_nfet_y [expr {$c1_ring_bottom + 2.5 + $c1_w_n / 2.0 + 0.5}]
set c1_pring_top [expr {$c1_nfet_y + $c1_w_n / 2.0 + 1.3}]
set c1_pfet_y [expr {$c1_pring_top + 1.9 + $c1_w_p / 2.0}]
set c1_ring_top [expr {$c1_pfet_y + $c1_w_p / 2.0 + 1.0}]
set x [expr {$c1_x0 + 2.0}]
set c1_slots {}
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    set units [expr {1 << $bit}]
    set nf [expr {max(1, int(ceil($size(c1_pfet_w) * $units / $size(finger_c1p) - 1e-6)))}]
    set slot [expr {$nf * 0.99 + 0.3 + 5.3}]
    lappend c1_slots [list $x $slot]
    set x [expr {$x + $slot}]
}
set c1_x1 [expr {$x + 2.0}]

# C2: grounded bank on the outer side, nfet_01v8 switches in the substrate
set c2_x0 [expr {$c1_x1 + 6.0}]
set c2_w_max [expr {min($size(finger_c2n), $size(c2_nfet_w) * 16)}]
set c2_ring_bottom [expr {$switch_y0}]
set c2_switch_y [expr {$c2_ring_bottom + 1.5 + $c2_w_max / 2.0 + 0.5}]
set c2_ring_top [expr {$c2_switch_y + $c2_w_max / 2.0 + 1.5}]
set x $c2_x0
set c2_slots {}
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    set units [expr {1 << $bit}]
    set wtotal [expr {$size(c2_nfet_w) * $units}]
    set nf [expr {max(1, int(ceil($wtotal / $size(finger_c2n) - 1e-6)))}]
    set width [expr {$nf * 0.475 + 0.3}]
    set slot [bitslot $size(c2_unit) $units $width 5.0]
    lappend c2_slots [list $x $slot]
    set x [expr {$x + $slot}]
}
set c2_x1 $x
set out_x [expr {max($out_x, $c2_x1 + 2.0)}]

# Bus, jog and column levels
set bus_y [expr {max($c2_ring_top, $c1_ring_top) + 2.0}]
set vss_y [expr {$bus_y + 0.8}]
set jog_y [expr {$vss_y + 1.5}]
set cap_y0 [expr {$jog_y + 3.0}]

# ---- C2 switches and columns
set c2_ring_x0 [expr {$c2_x0 - 0.5}]
set c2_ring_x1 [expr {$c2_x1 + 0.5}]
ring p [expr {($c2_ring_x0 + $c2_ring_x1) / 2.0}] [expr {($c2_ring_bottom + $c2_ring_top) / 2.0}] \
    [expr {$c2_ring_x1 - $c2_ring_x0}] [expr {$c2_ring_top - $c2_ring_bottom}]
# The C2 units are drawn in the top cell. Each plate exit climbs to a level
# of its own, runs out to a line on the cell's outer side, clear of the C1
# array, and that line climbs to the top cell's C2 channel.
set c2_lines_x [expr {max($out_x + 1.5, $array_width / 2.0 + 2.5)}]
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    lassign [lindex $c2_slots $bit] sx slot
    set units [expr {1 << $bit}]
    set wtotal [expr {$size(c2_nfet_w) * $units}]
    set nf [expr {max(1, int(ceil($wtotal / $size(finger_c2n) - 1e-6)))}]
    set xl [expr {$sx + 1.0}]
    set xc [expr {$xl + 1.3 + $nf * 0.475 / 2.0 + 0.3}]
    set xr [expr {$xc + $nf * 0.475 / 2.0 + 0.145 + 1.3}]
    set xg [expr {$xr + 1.0}]
    set sw [bitswitch nfet_01v8 $wtotal $size(c2_nfet_l) $size(finger_c2n) $xc $c2_switch_y $xl $xr $xg]
    # gate to b<bit>
    route m3 0.5 $xg [dict get $sw gate] $xg $code_y($bit)
    cut via2 $xg $code_y($bit)
    # vss exit up to the vss bus, tied to the ring
    route m3 0.5 $xl [dict get $sw yb] $xl $vss_y
    cut via2 $xl $vss_y
    viastack $xl $c2_ring_top 1 3
    # plate exit
    set level [expr {$jog_y + $bit * 0.8}]
    set c2_line($bit) [expr {$c2_lines_x + $bit * 1.0}]
    set c2_line_from($bit) $level
    route m3 0.5 $xr [dict get $sw ya] $xr $level
    cut via2 $xr $level
    route m2 0.4 $xr $level $c2_line($bit) $level
    cut via2 $c2_line($bit) $level
}
rect m2 0 [expr {$vss_y - 0.25}] [expr {$c2_x1}] [expr {$vss_y + 0.25}]

# ---- C1 switches
set c1_well_x0 $c1_x0
set c1_well_x1 $c1_x1
set c1_cx [expr {($c1_well_x0 + $c1_well_x1) / 2.0}]
ring n $c1_cx [expr {($c1_ring_bottom + $c1_ring_top) / 2.0}] \
    [expr {$c1_well_x1 - $c1_well_x0}] [expr {$c1_ring_top - $c1_ring_bottom}]
rect dnwell [expr {$c1_well_x0 - 0.585}] [expr {$c1_ring_bottom - 0.585}] \
    [expr {$c1_well_x1 + 0.585}] [expr {$c1_ring_top + 0.585}]
set c1_pring_bottom [expr {$c1_ring_bottom + 2.0}]
ring p $c1_cx [expr {($c1_pring_bottom + $c1_pring_top) / 2.0}] \
    [expr {$c1_well_x1 - $c1_well_x0 - 4.0}] [expr {$c1_pring_top - $c1_pring_bottom}]
rect pwell [expr {$c1_well_x0 + 1.0}] [expr {$c1_ring_bottom + 1.0}] [expr {$c1_well_x1 - 1.0}] [expr {$c1_pring_top + 1.0}]
# pfet row in the well ring's n-well
rect nwell [expr {$c1_well_x0}] [expr {$c1_pring_top + 1.3}] [expr {$c1_well_x1}] [expr {$c1_ring_top}]

for {set bit 0} {$bit < $size(bits)} {incr bit} {
    lassign [lindex $c1_slots $bit] sx slot
    set units [expr {1 << $bit}]
    set nfp [expr {max(1, int(ceil($size(c1_pfet_w) * $units / $size(finger_c1p) - 1e-6)))}]
    set xl [expr {$sx + 0.8}]
    set xc [expr {$xl + 1.1 + $nfp * 0.99 / 2.0 + 0.3}]
    set xr [expr {$xc + $nfp * 0.99 / 2.0 + 0.145 + 1.1}]
    set xgn [expr {$xr + 1.0}]
    set xgp [expr {$xr + 2.0}]
    set swn [bitswitch nfet_01v8_lvt [expr {$size(c1_nfet_w) * $units}] $size(c1_nfet_l) $size(finger_c1n) $xc $c1_nfet_y $xl $xr $xgn]
    set swp [bitswitch pfet_01v8_lvt [expr {$size(c1_pfet_w) * $units}] $size(c1_pfet_l) $size(finger_c1p) $xc $c1_pfet_y $xl $xr $xgp]
    route m3 0.5 $xgn [dict get $swn gate] $xgn $code_y($bit)
    cut via2 $xgn $code_y($bit)
    route m3 0.5 $xgp [dict get $swp gate] $xgp $code_y([expr {$bit + $size(bits)}])
    cut via2 $xgp $code_y([expr {$bit + $size(bits)}])
    # bottom side exits to the out bus, tied to both rings
    route m3 0.5 $xl [dict get $swn yb] $xl $bus_y
    cut via2 $xl $bus_y
    viastack $xl $c1_pring_top 1 3
    viastack $xl $c1_ring_top 1 3
    # plate side exit, up to the top cell's channel
    set c1_riser($bit) $xr
    set c1_riser_from($bit) [dict get $swn ya]
}

# out bus and riser
rect m2 [expr {$c1_x0}] [expr {$bus_y - 0.25}] [expr {$out_x + 0.4}] [expr {$bus_y + 0.25}]
rect m2 [expr {$outer_x - 1.0}] [expr {$y_out_m - $signal_strap - 0.05}] [expr {$out_x + 0.4}] [expr {$y_out_m + $signal_strap + 0.05}]
viastack $out_x $y_out_m 2 3
cut via2 $out_x $bus_y
# code lines
for {set i 0} {$i < 2 * $size(bits)} {incr i} {
    rect m2 0 [expr {$code_y($i) - 0.2}] [expr {$c2_x1}] [expr {$code_y($i) + 0.2}]
}

set half_top [expr {$jog_y + $size(bits) * 0.8 + 2.0}]

# Risers to the top cell's channel: C1 plate exits, out, vss spine.
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    route m3 0.5 $c1_riser($bit) $c1_riser_from($bit) $c1_riser($bit) $half_top
}
route m3 0.5 $out_x $y_out_m $out_x $half_top
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    route m3 0.5 $c2_line($bit) $c2_line_from($bit) $c2_line($bit) $half_top
}
route m3 1.0 $spine_x $y_vss $spine_x $half_top
viastack $spine_x $y_vss 2 3
cut via2 $spine_x $vss_y
save $half

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# A dummy at each end, and p and n units alternating between. The p string
# hops on m2 and the n string on m3, both over the row's vss ring.
set units [expr {$size(r1_units) + $size(r2_units)}]
set count [expr {2 * $units + 2}]
kitdevice resistor_row sky130_fd_pr__res_high_po_5p73 [list w $size(res_w) l $size(res_l) \
    nx $count m 1 guard 1 viagb 80 viagt 80 viagl 80 viagr 80]

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
set target core_q193
load core_q193 -silent
box values 0 0 0 0
put $half 0 0
put $half 0 0 h

# ----------------------------------------------------------------------------
# C1 channel
# ----------------------------------------------------------------------------
# One m2 track for each bottom-plate net of both halves, out and vss. The
# halves' risers come up on m3 and the columns' strips down on m4.
set track_names {out_p out_n vss}
for {set bit 0} {$bit < $size(bits)} {incr bit} { lappend track_names p$bit n$bit }
set i 0
foreach name $track_names {
    set track_y($name) [expr {$half_top + 1.0 + $i * 0.8}]
    set track_x($name) {}
    incr i
}
set channel_top [expr {$half_top + 1.0 + $i * 0.8}]

# risers: x, net, half width
set risers {}
foreach {side sign} {p -1 n 1} {
    for {set bit 0} {$bit < $size(bits)} {incr bit} {
        lappend risers [list [expr {$sign * $c1_riser($bit)}] $side$bit 0.25]
    }
    lappend risers [list [expr {$sign * $out_x}] out_$side 0.25]
}
lappend risers [list 0 vss 1.5]
route m3 3.0 0 [expr {$half_top - 1.0}] 0 [expr {$half_top - 0.5}]
foreach r $risers {
    lassign $r x name half_width
    route m3 [expr {2 * $half_width}] $x [expr {$half_top - 0.5}] $x $track_y($name)
    cut via2 $x $track_y($name)
    lappend track_x($name) $x
}

# ----------------------------------------------------------------------------
# C1 array, both halves interleaved
# ----------------------------------------------------------------------------
# Columns in the order of c1_order, standing on one line.
set array_y0 [expr {$channel_top + 3.0}]
set x [expr {-$array_width / 2.0}]
set strips {}
set tops {}
set array_top $array_y0
foreach entry $c1_order {
    lassign $entry kind side bit n s
    switch $kind {
        F { set net out_$side; set plate x_$side }
        D { set net vss; set plate vss }
        U { set net $side$bit; set plate x_$side }
    }
    set cx [expr {$x + 0.2 + [ongrid $s] / 2.0 + 0.73}]
    set cy [expr {$array_y0 + 0.2 + $s / 2.0 + ($n - 1) / 2.0 * ($s + 1.6)}]
    set col [column $s $n $cx $cy]
    lappend strips [list [dict get $col bottom] [dict get $col first] $net]
    if {$plate eq "vss"} {
        # dummy: top plates to the bottom strip above the column
        set y [expr {[dict get $col last] + $s / 2.0 + 0.55}]
        route m4 0.5 [dict get $col top] [dict get $col last] [dict get $col top] $y
        route m4 0.5 [dict get $col top] $y [dict get $col bottom] $y
    } else {
        lappend tops [list [dict get $col top] [dict get $col last] $plate]
    }
    set array_top [expr {max($array_top, [dict get $col high] + 1.0)}]
    set x [expr {$x + [column_width $s] + $column_gap}]
}


# Strips down to their tracks. A strip whose via would land near a riser
# moves aside just above the channel.
set jog_level [expr {$channel_top + 1.2}]
foreach strip $strips {
    lassign $strip sx sy net
    set ty $track_y($net)
    set chosen ""
    foreach shift {0 1.0 -1.0 1.6 -1.6 2.2 -2.2} {
        set nx [expr {$sx + $shift}]
        set clear 1
        foreach r $risers {
            lassign $r rx rname rhalf
            if {abs($rx - $nx) < $rhalf + 0.6 && $track_y($rname) > $ty - 0.6} { set clear 0 }
        }
        if {$clear} { set chosen $nx; break }
    }
    route m4 0.5 $sx $sy $sx $jog_level
    route m4 0.5 $sx $jog_level $chosen $jog_level
    route m4 0.5 $chosen $jog_level $chosen $ty
    viastack $chosen $ty 2 4
    lappend track_x($net) $chosen
}
# The resistor row's ring comes down the array's left side to the vss track.
set ring_vss_x [expr {-$array_width / 2.0 - 1.0}]
lappend track_x(vss) $ring_vss_x
viastack $ring_vss_x $track_y(vss) 2 4

foreach name $track_names {
    set xs $track_x($name)
    route m2 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $track_y($name) [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_y($name)
}

# Plates: x_p on an m4 bus, x_n on an m5 bus above it.
set xp_bus [expr {$array_top + 3.0}]
set via4_y [expr {$array_top + 1.5}]
set xn_bus [expr {$xp_bus + 3.0}]
set xs_p {}
set xs_n {}
foreach t $tops {
    lassign $t tx ty plate
    if {$plate eq "x_p"} {
        route m4 0.52 $tx $ty $tx $xp_bus
        lappend xs_p $tx
    } else {
        route m4 0.52 $tx $ty $tx $via4_y
        cut via4 $tx $via4_y
        route m5 1.6 $tx $via4_y $tx $xn_bus
        lappend xs_n $tx
    }
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
set res_pitch [expr {$size(res_w) + 0.48}]
set contact_y [expr {($size(res_l) - 0.16) / 2.0 + 1.985}]
set row_y [expr {$xn_bus + 8.0 + $contact_y}]
put resistor_row 0 $row_y
proc unit_x {i} { return [expr {($i - ($::count - 1) / 2.0) * $::res_pitch}] }
set pad_top [expr {$row_y + $contact_y - 0.9}]
set pad_bottom [expr {$row_y - $contact_y + 0.9}]
set ring_top [expr {$row_y + $contact_y + 0.175 + 0.565}]
set ring_bottom [expr {$row_y - $contact_y - 0.175 - 0.565}]
set hop_top [expr {$ring_top + 1.5}]
set hop_bottom [expr {$ring_bottom - 1.5}]
set midn_bus [expr {$hop_top + 2.0}]
set midp_bus [expr {$midn_bus + 2.0}]
set mids_p {}
set mids_n {}

# Dummies reach the ring's sides, whose m1 stops short of the corners.
set ring_side [expr {(($count - 1) * $res_pitch + $size(res_w) + 2 * 0.48 + 0.17) / 2.0}]
foreach sign {-1 1} {
    set dx [expr {$sign * [unit_x [expr {$count - 1}]]}]
    foreach y [list $pad_top $pad_bottom] {
        rect m1 $dx [expr {$y - 0.3}] [expr {$sign * ($ring_side + 0.1)}] [expr {$y + 0.3}]
    }
}

# ring to vss
viastack [expr {-$ring_side}] $row_y 1 4
route m4 0.5 [expr {-$ring_side}] $row_y $ring_vss_x $row_y
route m4 0.5 $ring_vss_x $row_y $ring_vss_x $track_y(vss)

# Unit u of a side sits at slot 1 + 2u (p) or 2 + 2u (n).
proc hop {side u v level} {
    set top_layer [expr {$side eq "p" ? 2 : 3}]
    set layer m$top_layer
    set offset [expr {$side eq "p" ? 1 : 2}]
    set xa [unit_x [expr {$offset + 2 * $u}]]
    set xb [unit_x [expr {$offset + 2 * $v}]]
    if {$level eq "top"} {
        set pad $::pad_top
        set y $::hop_top
    } else {
        set pad $::pad_bottom
        set y $::hop_bottom
    }
    foreach x [list $xa $xb] {
        viastack $x $pad 1 $top_layer
        route $layer 0.5 $x $pad $x $y
    }
    route $layer 0.5 $xa $y $xb $y
}
# The string enters unit 0 on the side that puts the R1-R2 junction at the
# bottom, where the plate buses are; mid must then leave at the top.
set in_side [expr {$size(r1_units) % 2 ? "top" : "bottom"}]
proc exit_side {u} {
    set entry [expr {($u % 2 == 0) == ($::in_side eq "top") ? "top" : "bottom"}]
    return [expr {$entry eq "top" ? "bottom" : "top"}]
}
if {[exit_side [expr {$units - 1}]] ne "top"} {
    error "mid leaves the resistor row at the bottom; this script routes it from the top"
}
foreach side {p n} {
    for {set u 0} {$u < $units - 1} {incr u} {
        hop $side $u [expr {$u + 1}] [exit_side $u]
    }
}

# String ends: in at unit 0, x at the R1-R2 junction, mid at the last unit.
foreach {side sign layer} {p -1 2 n 1 3} {
    set offset [expr {$side eq "p" ? 1 : 2}]
    # in
    set xi [unit_x $offset]
    if {$in_side eq "top"} {
        set pad $pad_top
        set end [expr {$ring_top + 0.6}]
    } else {
        set pad $pad_bottom
        set end [expr {$ring_bottom - 0.6}]
    }
    viastack $xi $pad 1 $layer
    route m$layer 0.5 $xi $pad $xi $end
    set in_point($side) [list $xi $end m$layer]
    # x: down on m4 to its plate bus, from either end of the junction's hop
    set junction [expr {$size(r1_units) - ($side eq "p" ? 1 : 0)}]
    set xx [unit_x [expr {$offset + 2 * $junction}]]
    viastack $xx $hop_bottom $layer 4
    if {$side eq "p"} {
        route m4 0.8 $xx $hop_bottom $xx $xp_bus
        lappend xs_p $xx
    } else {
        route m4 1.2 $xx $hop_bottom $xx $xn_bus
        cut via4 $xx $xn_bus
        lappend xs_n $xx
    }
    # mid: up to its plate bus above the row
    set xm [unit_x [expr {$offset + 2 * ($units - 1)}]]
    viastack $xm $pad_top 1 $layer
    if {$side eq "p"} {
        route m2 0.5 $xm $pad_top $xm $midp_bus
        viastack $xm $midp_bus 2 4
        lappend mids_p $xm
    } else {
        route m3 0.5 $xm $pad_top $xm $midn_bus
        viastack $xm $midn_bus 3 4
        cut via4 $xm $midn_bus
        lappend mids_n $xm
    }
    set mid_point($side) [list $xm [expr {$side eq "p" ? $midp_bus : $midn_bus}]]
}
route m4 0.8 [tcl::mathfunc::min {*}$xs_p] $xp_bus [tcl::mathfunc::max {*}$xs_p] $xp_bus
route m5 1.6 [tcl::mathfunc::min {*}$xs_n] $xn_bus [tcl::mathfunc::max {*}$xs_n] $xn_bus

# ----------------------------------------------------------------------------
# C2 array, both halves interleaved, above the row
# ----------------------------------------------------------------------------
# Upside down against C1: plates down to mid_n (m5) and mid_p (m4) between
# the row and the array, bottom plates up to a channel on top, which the
# halves' C2 lines reach up the cell's sides.
lassign [unit_columns $size(c2_unit)] c2_left c2_right
set dummy [list D - - $size(column) $size(c2_unit)]
set c2_order [concat [list $dummy] $c2_left $c2_right [list $dummy]]
set c2_width [expr {-$column_gap}]
foreach entry $c2_order {
    set c2_width [expr {$c2_width + [column_width [lindex $entry 4]] + $column_gap}]
}

set c2_via4 [expr {$midp_bus + 1.6}]
set c2_y0 [expr {$c2_via4 + 2.5}]
set x [expr {-$c2_width / 2.0}]
set c2_strips {}
set c2_top $c2_y0
foreach entry $c2_order {
    lassign $entry kind side bit n s
    set cx [expr {$x + 0.2 + [ongrid $s] / 2.0 + 0.73}]
    set cy [expr {$c2_y0 + 0.2 + $s / 2.0 + ($n - 1) / 2.0 * ($s + 1.6)}]
    set col [column $s $n $cx $cy]
    set tx [dict get $col top]
    set bx [dict get $col bottom]
    if {$kind eq "D"} {
        # dummy: top plates to the bottom strip above the column
        set y [expr {[dict get $col last] + $s / 2.0 + 0.55}]
        route m4 0.5 $tx [dict get $col last] $tx $y
        route m4 0.5 $tx $y $bx $y
        lappend c2_strips [list $bx [dict get $col last] vss]
    } elseif {$side eq "p"} {
        route m4 0.52 $tx [dict get $col first] $tx $midp_bus
        lappend mids_p $tx
        lappend c2_strips [list $bx [dict get $col last] c2p$bit]
    } else {
        route m4 0.52 $tx [dict get $col first] $tx $c2_via4
        cut via4 $tx $c2_via4
        route m5 1.6 $tx $c2_via4 $tx $midn_bus
        lappend mids_n $tx
        lappend c2_strips [list $bx [dict get $col last] c2n$bit]
    }
    set c2_top [expr {max($c2_top, [dict get $col high] + 1.0)}]
    set x [expr {$x + [column_width $s] + $column_gap}]
}
route m4 0.8 [tcl::mathfunc::min {*}$mids_p] $midp_bus [tcl::mathfunc::max {*}$mids_p] $midp_bus
route m5 1.6 [tcl::mathfunc::min {*}$mids_n] $midn_bus [tcl::mathfunc::max {*}$mids_n] $midn_bus

# C2 channel on top
set c2_tracks {vss}
for {set bit 0} {$bit < $size(bits)} {incr bit} { lappend c2_tracks c2p$bit c2n$bit }
set i 0
foreach name $c2_tracks {
    set c2_track_y($name) [expr {$c2_top + 2.0 + $i * 0.8}]
    set c2_track_x($name) {}
    incr i
}
foreach strip $c2_strips {
    lassign $strip sx sy net
    route m4 0.5 $sx $sy $sx $c2_track_y($net)
    viastack $sx $c2_track_y($net) 2 4
    lappend c2_track_x($net) $sx
}
foreach {side sign} {p -1 n 1} {
    for {set bit 0} {$bit < $size(bits)} {incr bit} {
        set lx [expr {$sign * $c2_line($bit)}]
        route m3 0.5 $lx [expr {$half_top - 0.5}] $lx $c2_track_y(c2$side$bit)
        cut via2 $lx $c2_track_y(c2$side$bit)
        lappend c2_track_x(c2$side$bit) $lx
    }
}
# the resistor ring's vss line goes on up to this channel's vss track
route m4 0.5 $ring_vss_x $row_y $ring_vss_x $c2_track_y(vss)
viastack $ring_vss_x $c2_track_y(vss) 2 4
lappend c2_track_x(vss) $ring_vss_x
foreach name $c2_tracks {
    set xs $c2_track_x($name)
    route m2 0.4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] $c2_track_y($name) [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $c2_track_y($name)
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc pin {name layer x y} {
    set xa [ongrid [expr {$x - 0.1}]]
    set ya [ongrid [expr {$y - 0.1}]]
    box values ${xa}um ${ya}um [ongrid [expr {$xa + 0.2}]]um [ongrid [expr {$ya + 0.2}]]um
    label $name c $layer
    port make
}
foreach {side sign} {p -1 n 1} {
    pin in_$side [lindex $in_point($side) 2] [lindex $in_point($side) 0] [lindex $in_point($side) 1]
    pin out_$side m3 [expr {$sign * $out_x}] [expr {$bus_y - 2.0}]
    pin fb_$side m2 [expr {$sign * ($outer_x - 0.3)}] $gate_y(fb)
    pin pos_$side m2 [expr {$sign * ($outer_x - 0.3)}] $gate_y(in)
    pin mid_$side [expr {$side eq "p" ? "m4" : "m5"}] [lindex $mid_point($side) 0] [lindex $mid_point($side) 1]
}
pin nbias m2 0 $nbias_y
for {set bit 0} {$bit < $size(bits)} {incr bit} {
    pin b$bit m2 0 $code_y($bit)
    pin b${bit}n m2 0 $code_y([expr {$bit + $size(bits)}])
}
pin vdd m2 0 $y_vdd
pin vss m2 0 $y_vss

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
save core_q193
cd $root
gds write build/layout/core_q193.gds
quit -noprompt
