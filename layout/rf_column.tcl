# run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rf_column.tcl

# sizes under characterization
set read_w 0.64
set read_l 0.15
set pair_w 1.5
set pair_l 0.3
set cap_l 0.7

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
foreach old [glob -nocomplain *.mag *.ext rf_column.gds] {file delete $old}

set pitch_x 4.4
set cells 16

proc f {value} { format %.3f $value }

proc area {x0 y0 x1 y1} {
    box values [f [expr {min($x0, $x1)}]]um [f [expr {min($y0, $y1)}]]um [f [expr {max($x0, $x1)}]]um [f [expr {max($y0, $y1)}]]um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# centred rectangle
proc crect {layer x y half_w half_h} {
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# contacts and vias, centred on (x, y); dir is the wire's direction
proc licon_poly {x y {dir h}} {
    if {$dir eq "h"} {
        crect poly $x $y 0.135 0.165
        crect li $x $y 0.165 0.085
    } else {
        crect poly $x $y 0.165 0.135
        crect li $x $y 0.085 0.165
    }
    crect pc $x $y 0.085 0.085
}

proc mcon {x y {dir h}} {
    crect li $x $y 0.085 0.085
    if {$dir eq "h"} {
        crect m1 $x $y 0.145 0.115
    } else {
        crect m1 $x $y 0.115 0.145
    }
    crect mcon $x $y 0.085 0.085
}

# dir gives the M1 and M2 directions: v, h, or hv (M1 along x, M2 along y)
proc via1 {x y {dir v}} {
    switch -- $dir {
        v {crect m1 $x $y 0.13 0.16; crect m2 $x $y 0.13 0.16}
        h {crect m1 $x $y 0.16 0.13; crect m2 $x $y 0.16 0.13}
        hv {crect m1 $x $y 0.16 0.13; crect m2 $x $y 0.13 0.16}
    }
    crect via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    crect m2 $x $y 0.14 0.19
    crect m3 $x $y 0.19 0.165
    crect via2 $x $y 0.14 0.14
}

# tap strip along x, centred on y
proc tap_strip {kind x0 x1 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff [expr {$x0 - 0.12}] [expr {$y - 0.085}] [expr {$x1 + 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $cont $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
}

# device cells from the kit's generator; returns {cell gate_x gate_y pad_y}, with the
# first gate's centre and the offset of its gate contact (0 without one)
array set made {}
proc device {type w l args} {
    global made
    set key [list $type $w $l {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    set params [dict merge [dict create w $w l $l nf 1 guard 0] [dict create {*}$args]]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 {*}$params]
    set here [cellname list self]
    load $cell
    select top cell
    set bbox [box values]
    select clear
    box values {*}$bbox
    select area ${type}
    set gate [select bbox]
    select clear
    box values {*}$bbox
    select area pc
    set pad [select bbox]
    select clear
    set gate_x [expr {[lindex $gate 0] * 0.005 + $l / 2.0}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0 * 0.005}]
    if {[lindex $pad 2] - [lindex $pad 0] > 1} {
        set pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0 * 0.005 - $gate_y}]
    } else {
        set pad_y 0
    }
    load $here
    set made($key) [list $cell $gate_x $gate_y $pad_y]
    return $made($key)
}

# place a device by the centre of its first gate
proc place {dev name x y} {
    lassign $dev cell gate_x gate_y pad_y
    box values 0 0 0 0
    getcell $cell child [f $gate_x]um [f $gate_y]um parent [f $x]um [f $y]um
    identify $name
}

# bitcell
set core_w 0.42
set pass_w 0.55
set pull_up_w 0.42

cellname create rf_column_bit_parts
load rf_column_bit_parts

set nfet_core [device nfet $core_w 0.15 topc 0 botc 0]
set nfet_pass [device nfet $pass_w 0.15 topc 0 botc 0]
set nfet_read [device nfet $read_w $read_l topc 0 botc 0]
set pfet_core [device pfet $pull_up_w 0.15 topc 0 botc 0]

# write row: WBL pass Q pull-down VSS pull-down QB pass WBLB; the pass and pull-down gates
# sit 0.48 um apart so that the wide pass diffusion keeps its 0.25 um overhang and still
# steps down 0.075 um before the pull-down's end cap
set c0 0.5
set x_pass_q [expr {$c0 + 0.22}]
set x_a [expr {$x_pass_q + 0.48}]
set c2 [expr {$x_a + 0.22}]
set x_b [expr {$c2 + 0.22}]
set x_pass_qb [expr {$x_b + 0.48}]
set c4 [expr {$x_pass_qb + 0.22}]
set c1 [expr {($x_pass_q + $x_a) / 2.0}]
set c3 [expr {($x_b + $x_pass_qb) / 2.0}]

# read row: VSS read_g RMID read_a RBL
set d0 [expr {$c4 + 0.145 + 0.27 + 0.145}]
set x_read_g [expr {$d0 + $read_l / 2.0 + 0.145}]
set d1 [expr {$x_read_g + $read_l / 2.0 + 0.145}]
set x_read_a [expr {$d1 + $read_l / 2.0 + 0.145}]
set d2 [expr {$x_read_a + $read_l / 2.0 + 0.145}]

place $nfet_pass xax_q $x_pass_q 0
place $nfet_core xpd_q $x_a 0
place $nfet_core xpd_qb $x_b 0
place $nfet_pass xax_qb $x_pass_qb 0
place $nfet_read xrd_g $x_read_g 0
place $nfet_read xrd_a $x_read_a 0

# gap rows: QB to the gates of xpd_q and xrd_g, Q to the gate of xpd_qb
set n_top [expr {max($core_w, $pass_w, $read_w) / 2.0}]
set y_qb [expr {$n_top + 0.02 + 0.17 + 0.085}]
set y_q [expr {$y_qb + 0.33 + 0.21}]
set p_bottom [expr {$y_q + 0.085 + 0.235}]
set y_p [expr {$p_bottom + $pull_up_w / 2.0}]
set p_top [expr {$y_p + $pull_up_w / 2.0}]

place $pfet_core xpu_q $x_a $y_p
place $pfet_core xpu_qb $x_b $y_p

foreach x [list $x_a $x_b] {
    rect poly [expr {$x - 0.075}] [expr {$core_w / 2.0}] [expr {$x + 0.075}] $p_bottom
}
set half_read_l [expr {$read_l / 2.0}]
rect poly [expr {$x_read_g - $half_read_l}] [expr {$read_w / 2.0}] [expr {$x_read_g + $half_read_l}] $y_qb

licon_poly $x_a $y_qb
licon_poly $x_read_g $y_qb
rect li $x_a [expr {$y_qb - 0.085}] $x_read_g [expr {$y_qb + 0.085}]
mcon $c3 $y_qb v
licon_poly $x_b $y_q
rect li $c1 [expr {$y_q - 0.085}] $x_b [expr {$y_q + 0.085}]
mcon $c1 $y_q v

# storage nodes up to the pull-ups
rect m1 [expr {$c1 - 0.115}] 0 [expr {$c1 + 0.115}] $y_p
rect m1 [expr {$c3 - 0.115}] 0 [expr {$c3 + 0.115}] $y_p

# rails: VSS tap at the bottom edge, VDD tap at the top edge
set y_wwl [expr {-($pass_w / 2.0 + 0.19 + 0.085)}]
set y_rwl [expr {-($read_w / 2.0 + 0.19 + 0.085)}]
set y_vss [expr {min($y_wwl, $y_rwl) - 0.13 - 0.14 - 0.15}]
set y_vdd [expr {$p_top + 0.27 + 0.085}]

tap_strip p 0.3 [expr {$pitch_x - 0.3}] $y_vss
rect m1 0 [expr {$y_vss - 0.15}] $pitch_x [expr {$y_vss + 0.15}]
tap_strip n 0.3 [expr {$pitch_x - 0.3}] $y_vdd
rect m1 0 [expr {$y_vdd - 0.15}] $pitch_x [expr {$y_vdd + 0.15}]
rect nwell 0 [expr {$p_bottom - 0.18}] $pitch_x [expr {$y_vdd + 0.3}]

# sources to the rails
rect li [expr {$c2 - 0.085}] $y_vss [expr {$c2 + 0.085}] 0
rect li [expr {$d0 - 0.085}] $y_vss [expr {$d0 + 0.085}] 0
rect m1 [expr {$c2 - 0.115}] $y_p [expr {$c2 + 0.115}] $y_vdd

# word lines: M1 across the gate contacts, up to M3
foreach {x w y} [list $x_pass_q $pass_w $y_wwl $x_pass_qb $pass_w $y_wwl $x_read_a $read_w $y_rwl] {
    rect poly [expr {$x - 0.075}] $y [expr {$x + 0.075}] [expr {-$w / 2.0}]
    licon_poly $x $y
    mcon $x $y
}
rect m1 $x_pass_q [expr {$y_wwl - 0.115}] $x_pass_qb [expr {$y_wwl + 0.115}]
via1 $c2 $y_wwl h
set y_wwl3 0.25
rect m2 [expr {$c2 - 0.14}] $y_wwl [expr {$c2 + 0.14}] $y_wwl3
via2 $c2 $y_wwl3
rect m1 $d1 [expr {$y_rwl - 0.115}] $x_read_a [expr {$y_rwl + 0.115}]
via1 $d1 $y_rwl h
via2 $d1 $y_rwl
rect m3 0 [expr {$y_wwl3 - 0.15}] $pitch_x [expr {$y_wwl3 + 0.15}]
rect m3 0 [expr {$y_rwl - 0.15}] $pitch_x [expr {$y_rwl + 0.15}]

# bit lines and supplies on M2
set x_wbl $c0
set x_vss $c1
set x_vdd $c3
set x_wblb $c4
set x_rbl $d2
via1 $x_wbl 0
via1 $x_wblb 0
via1 $x_rbl 0
via1 $x_vss $y_vss
via1 $x_vdd $y_vdd
foreach x [list $x_wbl $x_vss $x_vdd $x_wblb $x_rbl] {
    rect m2 [expr {$x - 0.13}] $y_vss [expr {$x + 0.13}] $y_vdd
}

# the pass devices are wider than the pull-downs they share a contact with: the shared
# contact takes the narrow size and the wide diffusion steps down 0.075 um before the
# narrow gate's end cap. The contact stack there is redrawn whole, because Magic's GDS
# writer drops the mcon cut where the two generated pads overlap off centre.
flatten rf_column_bit
load rf_column_bit
set narrow [expr {$core_w / 2.0}]
set wide [expr {$pass_w / 2.0}]
foreach c [list $c1 $c3] side {1 -1} {
    set wide_edge [expr {$c - $side * 0.165}]
    set narrow_edge [expr {$c + $side * 0.165}]
    set step [expr {$wide_edge + $side * 0.25}]
    area $wide_edge -$wide $narrow_edge $wide
    erase ndc
    area $wide_edge -$narrow $narrow_edge $narrow
    paint ndiff
    area $wide_edge -$wide $step $wide
    paint ndiff
    foreach sign {1 -1} {
        area $step [expr {$sign * $narrow}] $narrow_edge [expr {$sign * $wide}]
        erase ndiff
    }
    area [expr {$c - 0.2}] -0.3 [expr {$c + 0.2}] 0.3
    erase viali
    erase li
    erase m1
    set contact_h [expr {$narrow - 0.06}]
    crect ndc $c 0 0.085 $contact_h
    crect li $c 0 0.085 [expr {$contact_h + 0.08}]
    crect mcon $c 0 0.085 $contact_h
    rect m1 [expr {$c - 0.115}] [expr {-$contact_h - 0.06}] [expr {$c + 0.115}] 0.3
}

set bit_height [expr {$y_vdd - $y_vss}]
set bit_wwl3 [expr {$y_wwl3 - $y_vss}]
set bit_rwl3 [expr {$y_rwl - $y_vss}]
save rf_column_bit

# periphery: device rows with routing channels between them. S/D contacts reach M1
# tracks in the channel on one side of a row through li stubs, gate contacts reach the
# channel on the other side; M2 spines join a net's tracks across channels.
cellname create rf_column
load rf_column

# spine slots: x = 0.57 + 0.4 k; VSS on slot 0, RBL on slot 8 under the array's RBL
proc slot {k} { expr {0.57 + 0.4 * $k} }
array set spine_slot {
    VSS 0 SAE 1 DOUT 1 sd 2 q 2 rd 3 qb 3 tail 4 s 4 VREF_L 5 r 5 sb 6 rb 7 RBL 8
}

# device: {name type w l nf x contacts gates}, x the first gate's centre; a gate named
# =K is shorted to contact K (dummies)
set pair_finger [expr {$pair_w / 2.0}]
set pair_pitch [expr {$pair_l + 0.29}]
set pair_x [expr {2.2 - 1.5 * $pair_pitch}]
set cross_reset_x [expr {$pair_x + 0.5 * $pair_pitch - 0.32}]
set cross_set_x [expr {$pair_x + 2.5 * $pair_pitch + 0.32}]

set rows [list \
    [list p sd_up [list \
        {xswitch pfet 1.0 0.15 1 2.2 {VREF VREF_L} {PCH_B}}]] \
    [list n sd_up [list \
        [list xcap nfet 2.0 $cap_l 1 2.42 {VSS VSS} {VREF_L}]]] \
    [list n sd_up [list \
        {xtail nfet 2.0 0.15 1 2.42 {tail VSSP} {SAE}}]] \
    [list n sd_down [list \
        [list xpair_a nfet $pair_finger $pair_l 4 $pair_x {sd sd tail rd rd} {=0 RBL VREF_L =4}]]] \
    [list n sd_up [list \
        [list xpair_b nfet $pair_finger $pair_l 4 $pair_x {rd rd tail sd sd} {=0 VREF_L RBL =4}]]] \
    [list n sd_down [list \
        [list xcross_reset_n nfet 1.5 0.35 1 $cross_reset_x {rb rd} {sb}] \
        [list xcross_set_n nfet 1.5 0.35 1 $cross_set_x {sd sb} {rb}]]] \
    [list p sd_up [list \
        {xreset_reset_drain pfet 0.42 0.15 1 0.7 {rd VDD} {SAE}} \
        {xcross_reset_p pfet 1.0 0.15 1 1.7 {rb VDD} {sb}} \
        {xcross_set_p pfet 1.0 0.15 1 2.7 {sb VDD} {rb}} \
        {xreset_set_drain pfet 0.42 0.15 1 3.7 {sd VDD} {SAE}}]] \
    [list p sd_down [list \
        {xreset_reset pfet 0.42 0.15 1 0.7 {rb VDD} {SAE}} \
        {xbuf_reset_p pfet 0.84 0.15 1 1.7 {r VDD} {rb}} \
        {xbuf_set_p pfet 0.84 0.15 1 2.7 {s VDD} {sb}} \
        {xreset_set pfet 0.42 0.15 1 3.7 {sb VDD} {SAE}}]] \
    [list n sd_up [list \
        {xwrite_reset_n nfet 0.84 0.15 1 0.7 {q VSSP} {r}} \
        {xbuf_reset_n nfet 0.42 0.15 1 1.7 {r VSSP} {rb}} \
        {xbuf_set_n nfet 0.42 0.15 1 2.7 {s VSSP} {sb}} \
        {xwrite_set_n nfet 0.84 0.15 1 3.7 {qb VSSP} {s}}]] \
    [list n sd_down [list \
        {xkeep_q_n nfet 0.42 0.3 1 0.8 {q VSSP} {qb}} \
        {xout_n nfet 0.64 0.15 1 2.25 {DOUT VSSP} {qb}} \
        {xkeep_q_b_n nfet 0.42 0.3 1 3.65 {qb VSSP} {q}}]] \
    [list p sd_up [list \
        {xkeep_q_p pfet 0.42 0.3 1 0.8 {q VDD} {qb}} \
        {xout_p pfet 1.26 0.15 1 2.25 {DOUT VDD} {qb}} \
        {xkeep_q_b_p pfet 0.42 0.3 1 3.65 {qb VDD} {q}}]] \
    [list p sd_down [list \
        {xwrite_set_p pfet 0.84 0.15 1 0.8 {q VDD} {sb}} \
        {xpch pfet 1.0 0.15 1 2.25 {RBL VDD} {PCH_B}} \
        {xwrite_reset_p pfet 0.84 0.15 1 3.65 {qb VDD} {rb}}]] \
]

# tracks of each channel from the bottom; NET/below and NET/above take only the stubs
# from that side, so that crossing gate nets of the two pair rows get a track each
set channels {
    {PCH_B VDD}
    {VREF VREF_L}
    {VSS SAE}
    {VSSP tail sd rd}
    {VSS RBL/below VREF_L/below VREF_L/above RBL/above}
    {tail rd sd sb rb}
    {sb rb SAE VDD}
    {VDD rd sd rb sb r s}
    {SAE rb sb r s}
    {r s VSSP q qb DOUT VSS}
    {qb q VDD}
    {DOUT q qb VDD RBL}
    {sb rb PCH_B VDD VSS}
}

# substrate and well taps: channel {kind x}
set taps {
    0 {n 1.2}
    2 {p 0.57}
    4 {p 0.45}
    6 {n 2.2}
    9 {p 1.56}
    10 {n 1.525}
}

# rows: devices and their reach on each side
set row_data {}
foreach row $rows {
    lassign $row kind direction devices
    set sd_ext 0
    set gate_ext 0
    set placed {}
    foreach device $devices {
        lassign $device name type w l nf x contacts gates
        if {$direction eq "sd_up"} {set contact_side {topc 0 botc 1}} else {set contact_side {topc 1 botc 0}}
        set dev [device $type $w $l nf $nf viasrc 0 viadrn 0 viagate 0 {*}$contact_side]
        lappend placed [list $dev $device]
        set sd_ext [expr {max($sd_ext, $w / 2.0 + 0.02)}]
        set gate_ext [expr {max($gate_ext, abs([lindex $dev 3]) + 0.085)}]
    }
    if {$direction eq "sd_up"} {
        lappend row_data [list $kind $direction $placed $gate_ext $sd_ext]
    } else {
        lappend row_data [list $kind $direction $placed $sd_ext $gate_ext]
    }
}

# heights: a track is 0.26 um of M1 on a 0.4 um pitch, 0.255 um clear of a row's li, or
# 0.36 um where it carries a tap, for the tap's spacing to the row's diffusion
array set tap_x {}
foreach {k tap} $taps {
    lassign $tap kind x
    set tap_x($k,[expr {$kind eq "p" ? "VSS" : "VDD"}]) $x
}
proc clearance {k index} {
    global channels tap_x
    set net [lindex [split [lindex [lindex $channels $k] $index] /] 0]
    expr {[info exists tap_x($k,$net)] ? 0.36 : 0.255}
}
set track_y {}
set row_centre {}
set y 0.3
set row_count [llength $row_data]
for {set k 0} {$k <= $row_count} {incr k} {
    set ys {}
    if {$k > 0} {set y [expr {$y - 0.255 + [clearance $k 0]}]}
    foreach track [lindex $channels $k] {
        lappend ys $y
        set y [expr {$y + 0.4}]
    }
    lappend track_y $ys
    set y [expr {$y - 0.4}]
    if {$k < $row_count} {
        set row [lindex $row_data $k]
        set centre [expr {$y + [clearance $k end] + [lindex $row 3]}]
        lappend row_centre $centre
        set y [expr {$centre + [lindex $row 4] + 0.255}]
    }
}
set periphery_top [expr {$y + 0.45}]

# place devices, collect terminals as {net x y}: below(k) enter channel k from the row
# under it, above(k) from the row over it
array set reach {}
for {set k 0} {$k <= $row_count} {incr k} {set reach(below,$k) {}; set reach(above,$k) {}}
set shorts {}
set k 0
foreach row $row_data centre $row_centre {
    lassign $row kind direction placed
    if {$direction eq "sd_up"} {
        set sd_channel [expr {$k + 1}]; set sd_key below
        set gate_channel $k; set gate_key above
    } else {
        set sd_channel $k; set sd_key above
        set gate_channel [expr {$k + 1}]; set gate_key below
    }
    foreach entry $placed {
        lassign $entry dev device
        lassign $device name type w l nf x contacts gates
        place $dev $name $x $centre
        set pitch [expr {$l + 0.29}]
        set pad [expr {$centre + [lindex $dev 3]}]
        set index 0
        foreach net $contacts {
            set cx [expr {$x - $pitch / 2.0 + $index * $pitch}]
            lappend reach($sd_key,$sd_channel) [list $net $cx $centre]
            incr index
        }
        set index 0
        foreach net $gates {
            set gx [expr {$x + $index * $pitch}]
            if {[string index $net 0] eq "="} {
                set cx [expr {$x - $pitch / 2.0 + [string range $net 1 end] * $pitch}]
                lappend shorts [list $cx $gx $centre $pad]
            } else {
                lappend reach($gate_key,$gate_channel) [list $net $gx $pad]
            }
            incr index
        }
    }
    incr k
}

# dummies: gate contact joined to its own diffusion contact on li
foreach short $shorts {
    lassign $short cx gx centre pad
    rect li [expr {$cx - 0.085}] $centre [expr {$cx + 0.085}] [expr {$pad + ($pad > $centre ? 0.085 : -0.085)}]
    rect li $cx [expr {$pad - 0.085}] $gx [expr {$pad + 0.085}]
}

# tracks, stubs and spine landings
array set landings {}
set pch_drop [dict create 0 [slot 0] $row_count 1.42]
for {set k 0} {$k <= $row_count} {incr k} {
    set tracks [lindex $channels $k]
    set ys [lindex $track_y $k]
    foreach track $tracks ty $ys {
        lassign [split $track /] net only
        set xs {}
        foreach side {below above} {
            if {$only ne "" && $only ne $side} continue
            foreach terminal $reach($side,$k) {
                lassign $terminal tnet tx tyrow
                if {$tnet ne $net} continue
                # a terminal goes to the first track of its net that takes its side
                set first ""
                foreach other $tracks oy $ys {
                    lassign [split $other /] onet oonly
                    if {$onet eq $net && ($oonly eq "" || $oonly eq $side)} {set first $oy; break}
                }
                if {$first != $ty} continue
                rect li [expr {$tx - 0.085}] $tyrow [expr {$tx + 0.085}] $ty
                lappend xs $tx
            }
        }
        # neighbouring stubs of one net closer than the li spacing are joined
        set sorted [lsort -real $xs]
        set last -1
        foreach x $sorted {
            if {$last >= 0 && $x - $last < 0.34} {
                rect li [expr {$last - 0.085}] [expr {$ty - 0.17}] [expr {$x + 0.085}] [expr {$ty + 0.17}]
            } else {
                mcon $x $ty
                set last $x
            }
        }
        if {[info exists spine_slot($net)]} {
            set sx [slot $spine_slot($net)]
            via1 $sx $ty hv
            lappend xs [expr {$sx - 0.015}] [expr {$sx + 0.015}]
            lappend landings($net) $ty
        }
        if {$net eq "PCH_B"} {
            set dx [dict get $pch_drop $k]
            via1 $dx $ty hv
            via2 $dx $ty
            lappend xs [expr {$dx - 0.015}] [expr {$dx + 0.015}]
        }
        if {[info exists tap_x($k,$net)]} {lappend xs $tap_x($k,$net)}
        switch -- $net {
            VDD {lappend xs 0.0}
            VSSP {lappend xs 4.255}
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x0 + 0.34)}]
        if {$net eq "VDD"} {set x0 0}
        if {$net eq "VSSP"} {set x1 $pitch_x}
        rect m1 $x0 [expr {$ty - 0.13}] $x1 [expr {$ty + 0.13}]
        set track_at($k,$track) $ty
        set track_label($k,$track) [expr {$x0 + 0.025}]
    }
}

# spines; nets that share a slot hold disjoint stretches of it
foreach net [array names landings] {
    set sx [slot $spine_slot($net)]
    set ys $landings($net)
    rect m2 [expr {$sx - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$sx + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# PCH_B goes down to the reference switch on M3 over the VSS spine, because every M2 slot
# is taken somewhere between the precharge and the switch
set pch_x [slot 0]
set pch_bottom $track_at(0,PCH_B)
set pch_top $track_at($row_count,PCH_B)
rect m3 [expr {$pch_x - 0.15}] $pch_bottom [expr {$pch_x + 0.15}] [expr {$pch_top + 0.15}]
rect m3 $pch_x [expr {$pch_top - 0.15}] [dict get $pch_drop $row_count] [expr {$pch_top + 0.15}]

# taps
foreach {k tap} $taps {
    lassign $tap kind x
    if {$kind eq "p"} {set net VSS; set diff psd; set cont psc} else {set net VDD; set diff nsd; set cont nsc}
    set ty $track_at($k,$net)
    crect $diff $x $ty 0.25 0.085
    crect li $x $ty 0.165 0.085
    crect $cont $x $ty 0.085 0.085
    mcon $x $ty
}

# wells: from the VDD tap track up to the n row over the p rows
set last_channel $row_count
foreach {tap_channel top_channel} [list 0 1 6 8 10 $last_channel] {
    set bottom [expr {$track_at($tap_channel,VDD) - 0.085 - 0.18 - 0.06}]
    if {$top_channel < $row_count} {
        set next [lindex $row_data $top_channel]
        set top [expr {[lindex $row_centre $top_channel] - [lindex $next 3] + 0.02 - 0.34 - 0.1}]
    } else {
        set top [expr {[lindex $track_at($top_channel,PCH_B)] + 0.2}]
    }
    rect nwell 0 $bottom $pitch_x $top
}

# supply strips at the column's edges
rect m1 0 0 0.14 [expr {$periphery_top - 0.45}]
rect m1 [expr {$pitch_x - 0.14}] 0 $pitch_x [expr {$periphery_top - 0.45}]

# array: cell 0 sits on the periphery, odd cells are flipped so that neighbours share
# their supply taps
for {set i 0} {$i < $cells} {incr i} {
    set base [expr {$periphery_top + $i * $bit_height}]
    box values 0 0 0 0
    if {$i % 2 == 0} {
        getcell rf_column_bit child 0 [f $y_vss]um parent 0 [f $base]um
    } else {
        getcell rf_column_bit v child 0 [f $y_vdd]um parent 0 [f $base]um
    }
    identify xcell$i
}
set array_top [expr {$periphery_top + $cells * $bit_height}]

# array supplies down to the periphery
set vss_track $track_at($row_count,VSS)
set vdd_track $track_at($row_count,VDD)
rect m2 [expr {$x_vss - 0.13}] [expr {$vss_track - 0.16}] [expr {$x_vss + 0.13}] $periphery_top
via1 $x_vss $vss_track h
rect m2 [slot 0] [expr {$vss_track - 0.16}] $x_vss [expr {$vss_track + 0.16}]
rect m1 [slot 0] [expr {$vss_track - 0.13}] $x_vss [expr {$vss_track + 0.13}]
rect m2 [expr {$x_vdd - 0.13}] [expr {$vdd_track - 0.16}] [expr {$x_vdd + 0.13}] $periphery_top
via1 $x_vdd $vdd_track h
rect m1 0 [expr {$vdd_track - 0.13}] $x_vdd [expr {$vdd_track + 0.13}]
rect m2 [expr {[slot 8] - 0.13}] [expr {[tcl::mathfunc::max {*}$landings(RBL)]}] [expr {[slot 8] + 0.13}] $periphery_top

# ports
# a port on a subcell's wire gets a small piece of the same metal in the top cell
proc port_label {text layer x y {pad 1}} {
    if {$pad} {crect $layer $x $y 0.07 0.07}
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $text c $layer
}
for {set i 0} {$i < $cells} {incr i} {
    set base [expr {$periphery_top + $i * $bit_height}]
    if {$i % 2 == 0} {
        port_label WWL$i m3 0.2 [expr {$base + $bit_wwl3}]
        port_label RWL$i m3 0.2 [expr {$base + $bit_rwl3}]
    } else {
        port_label WWL$i m3 0.2 [expr {$base + $bit_height - $bit_wwl3}]
        port_label RWL$i m3 0.2 [expr {$base + $bit_height - $bit_rwl3}]
    }
}
port_label WBL m2 $x_wbl [expr {$array_top - 0.3}]
port_label WBLB m2 $x_wblb [expr {$array_top - 0.3}]
port_label RBL m2 $x_rbl [expr {$array_top - 0.3}]
foreach {name k track} [list PCH_B $row_count PCH_B SAE 2 SAE VREF 1 VREF DOUT 11 DOUT] {
    port_label $name m1 [expr {$track_label($k,$track) - 0.015}] $track_at($k,$track) 0
}
port_label VDD m1 0.07 [expr {$periphery_top - 1.0}] 0
port_label VSSP m1 [expr {$pitch_x - 0.07}] 1.0 0
port_label VSS m2 [slot 0] [expr {$track_at(2,VSS) + 0.4}]

puts "column [f $pitch_x] x [f $array_top] um, cell pitch [f $bit_height] um, periphery [f $periphery_top] um"
select top cell
gds write rf_column.gds
set written [list rf_column rf_column_bit]
foreach key [array names made] {lappend written [lindex $made($key) 0]}
writeall force {*}[lsort -unique $written]
quit -noprompt
