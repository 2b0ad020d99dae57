# coordinates are in magic's internal units of 5 nm

set output build/layout/bitslice.gds

# device sizes, from the schematics
set precharge_w 0.84
set equalize_w 0.42
set mux_w 0.84
set mux_pw 3.36
set mux_pl 0.35
set write_enable_w 2
set write_data_w 2
set data_inverter_pw 0.84
set data_inverter_nw 0.42
set tail_w 3  ;# a half width too, split for the mirror
set input_w 4  ;# the matched pairs are split in two, so these are half widths
set input_l 0.3
set latch_nw 2
set latch_pw 0.5
set latch_l 0.3
set amp_precharge_w 0.84
set inner_precharge_w 0.42
set tail_precharge_w 0.42
set output_latch_w 2
set output_keeper_w 0.42
set output_set_pw 6
set q_pw 1  ;# the q driver is split too, to keep its rows as short as the latch's
set q_nw 0.75
set well_inverter_w 0.42
set well_gate_pw 0.84
set well_gate_nw 0.42
set well_switch_w 2

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set hvt sky130_fd_pr__pfet_01v8_hvt
set lvt sky130_fd_pr__pfet_01v8_lvt

# routing grid: gate stubs in metal1 rise to metal2 tracks above their row, drain and source
# stubs fall to tracks below it, and a net that reaches more than one channel gets a metal3 trunk
set slot_pitch 240
set track_pitch 96
set track_width 56
set trunk_pitch 140
set channel_margin 60

# one generated cell for every model and size
proc device_cell {model w l} {
    global cells
    set name [string map {sky130_fd_pr__ "" _01v8 "" . p} ${model}_w${w}_l${l}]
    if {[info exists cells($name)]} { return $name }
    load $name -force
    box values 0 0 0 0
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    sky130::${model}_draw $params

    box values -2000 -2000 2000 2000
    select clear
    select area [expr {[string match *nfet* $model] ? "ndiff" : "pdiff"}]
    set diff [select bbox]
    box values -2000 -2000 2000 2000
    select clear
    select area polycont
    set contact [select bbox]
    select clear
    set cells($name) [list $diff $contact]
    return $name
}

# rows from the bitlines down: name, kind and devices (name model w l left gate right, or
# "tap", or "-" for an empty slot); the left contact is listed as the drain
set rows {}

# bitline precharge, two devices a column on the 2.4 um column pitch
set devices {}
foreach column {0 1 2 3} {
    lappend devices [list xpc${column}_xpl $pfet $precharge_w 0.15 bl$column pch_b vdd]
    lappend devices [list xpc${column}_xpr $pfet $precharge_w 0.15 blb$column pch_b vdd]
}
lappend rows [list precharge p $devices]

# the equalize devices keep the column pitch; the data-line precharge fills the slots between
set devices [list \
    [list xpc0_xeq $pfet $equalize_w 0.15 bl0 pch_b blb0] \
    [list xpcd_xpl $pfet $precharge_w 0.15 dl pch_b vdd] \
    [list xpc1_xeq $pfet $equalize_w 0.15 bl1 pch_b blb1] \
    [list xpcd_xpr $pfet $precharge_w 0.15 dlb pch_b vdd] \
    [list xpc2_xeq $pfet $equalize_w 0.15 bl2 pch_b blb2] \
    [list xpcd_xeq $pfet $equalize_w 0.15 dl pch_b dlb] \
    [list xpc3_xeq $pfet $equalize_w 0.15 bl3 pch_b blb3] \
    tap]
lappend rows [list equalize p $devices]

# 4:1 mux on the column pitch
set devices {}
foreach column {0 1 2 3} {
    lappend devices [list xmux_xp$column $lvt $mux_pw $mux_pl bl$column cs_b$column dl]
    lappend devices [list xmux_xpb$column $lvt $mux_pw $mux_pl blb$column cs_b$column dlb]
}
lappend rows [list mux_p p $devices]
set devices {}
foreach column {0 1 2 3} {
    lappend devices [list xmux_xn$column $nfet $mux_w 0.15 bl$column cs$column dl]
    lappend devices [list xmux_xnb$column $nfet $mux_w 0.15 blb$column cs$column dlb]
}
lappend rows [list mux_n n $devices]

# the amplifier's rows mirror about the axis between slots 2 and 3, a device on one side
# listed with its contacts swapped against its twin, so that each net of a pair sees the
# same devices and, with its trunk mirrored, the same wiring as its twin
set axis 720

# write driver stacks around the amplifier's tail, split in two for the mirror
lappend rows [list write n [list \
    [list xwd_xen0 $nfet $write_enable_w 0.15 dl wden xwd_n0] \
    [list xwd_xdn0 $nfet $write_data_w 0.15 xwd_n0 xwd_d_b vss] \
    [list xsa_xtail_a $nfet $tail_w 0.15 xsa_tail sae vss] \
    [list xsa_xtail_b $nfet $tail_w 0.15 vss sae xsa_tail] \
    [list xwd_xdn1 $nfet $write_data_w 0.15 vss d xwd_n1] \
    [list xwd_xen1 $nfet $write_enable_w 0.15 xwd_n1 wden dlb] \
    [list xwd_xni $nfet $data_inverter_nw 0.15 xwd_d_b d vss] \
    tap]]

# the amplifier's inner precharge either side of the axis
lappend rows [list amp_precharge p [list \
    tap \
    [list xsa_xptail $pfet $tail_precharge_w 0.15 vdd sae xsa_tail] \
    [list xsa_xpidl $pfet $inner_precharge_w 0.15 xsa_drain_dl sae vdd] \
    [list xsa_xpidlb $pfet $inner_precharge_w 0.15 vdd sae xsa_drain_dlb] \
    - \
    [list xwd_xpi $hvt $data_inverter_pw 0.15 xwd_d_b d vdd]]]

# input pair: two fingers each, a b a b between shorted dummies. the common centroid of a b b a
# is given up because only a b a b mirrors dl onto dlb.
lappend rows [list input n [list \
    [list xsa_dummy_in0 $nfet $input_w $input_l vss vss vss] \
    [list xsa_xindl_a $nfet $input_w $input_l xsa_drain_dl dl xsa_tail] \
    [list xsa_xindlb_a $nfet $input_w $input_l xsa_drain_dlb dlb xsa_tail] \
    [list xsa_xindl_b $nfet $input_w $input_l xsa_tail dl xsa_drain_dl] \
    [list xsa_xindlb_b $nfet $input_w $input_l xsa_tail dlb xsa_drain_dlb] \
    [list xsa_dummy_in1 $nfet $input_w $input_l vss vss vss] \
    tap]]

# latch nmos pair, a b a b with dummies like the input pair
lappend rows [list latch_n n [list \
    [list xsa_dummy_ln0 $nfet $latch_nw $latch_l vss vss vss] \
    [list xsa_xndl_a $nfet $latch_nw $latch_l xsa_out_dl xsa_out_dlb xsa_drain_dl] \
    [list xsa_xndlb_a $nfet $latch_nw $latch_l xsa_out_dlb xsa_out_dl xsa_drain_dlb] \
    [list xsa_xndl_b $nfet $latch_nw $latch_l xsa_drain_dl xsa_out_dlb xsa_out_dl] \
    [list xsa_xndlb_b $nfet $latch_nw $latch_l xsa_drain_dlb xsa_out_dl xsa_out_dlb] \
    [list xsa_dummy_ln1 $nfet $latch_nw $latch_l vss vss vss] \
    tap]]

# latch pmos pair, a b a b between the amplifier's output precharge
lappend rows [list latch_p p [list \
    [list xsa_xprdl $pfet $amp_precharge_w 0.15 xsa_out_dl sae vdd] \
    [list xsa_xpdl_a $pfet $latch_pw $latch_l xsa_out_dl xsa_out_dlb vdd] \
    [list xsa_xpdlb_a $pfet $latch_pw $latch_l xsa_out_dlb xsa_out_dl vdd] \
    [list xsa_xpdl_b $pfet $latch_pw $latch_l vdd xsa_out_dlb xsa_out_dl] \
    [list xsa_xpdlb_b $pfet $latch_pw $latch_l vdd xsa_out_dl xsa_out_dlb] \
    [list xsa_xprdlb $pfet $amp_precharge_w 0.15 vdd sae xsa_out_dlb]]]

# output latch, the q driver on the side of qlat_b, which drives it
lappend rows [list output_p p [list \
    tap \
    [list xsa_xsetp1 $hvt $output_set_pw 0.15 qlat xsa_out_dl vdd] \
    [list xsa_xsetp2 $hvt $output_keeper_w 0.15 qlat qlat_b vdd] \
    [list xsa_xrstp2 $hvt $output_keeper_w 0.15 vdd qlat qlat_b] \
    [list xsa_xrstp1 $hvt $output_set_pw 0.15 vdd xsa_out_dlb qlat_b] \
    [list xsa_xqp_a $hvt $q_pw 0.15 q qlat_b vdd] \
    [list xsa_xqp_b $hvt $q_pw 0.15 q qlat_b vdd] \
    [list xsa_xqp_c $hvt $q_pw 0.15 q qlat_b vdd]]]

lappend rows [list output_n n [list \
    tap \
    [list xsa_xsetn2 $nfet $output_latch_w 0.15 vss xsa_out_dl xsa_set] \
    [list xsa_xsetn1 $nfet $output_latch_w 0.15 xsa_set qlat_b qlat] \
    [list xsa_xrstn1 $nfet $output_latch_w 0.15 qlat_b qlat xsa_reset] \
    [list xsa_xrstn2 $nfet $output_latch_w 0.15 xsa_reset xsa_out_dlb vss] \
    [list xsa_xqn_a $nfet $q_nw 0.15 q qlat_b vss] \
    [list xsa_xqn_b $nfet $q_nw 0.15 q qlat_b vss]]]

# quarter well switch, nmos
lappend rows [list well_n n [list \
    [list xws_xin $nfet $well_inverter_w 0.15 xws_fbb_b fbb vss] \
    [list xws_xbn1 $nfet $well_gate_nw 0.15 xws_bias_en xws_fbb_b vss] \
    [list xws_xbn2 $nfet $well_gate_nw 0.15 xws_bias_en xws_gnd_en vss] \
    [list xws_xgn1 $nfet $well_gate_nw 0.15 xws_gnd_en fbb vss] \
    [list xws_xgn2 $nfet $well_gate_nw 0.15 xws_gnd_en xws_bias_en vss] \
    [list xws_xbias $nfet $well_switch_w 0.15 vpwb xws_bias_en vpw] \
    [list xws_xgnd $nfet $well_switch_w 0.15 vpw xws_gnd_en vss] \
    tap]]

# quarter well switch, high-threshold pmos
lappend rows [list well_p p [list \
    [list xws_xip $hvt $well_inverter_w 0.15 xws_fbb_b fbb vdd] \
    [list xws_xbp1 $hvt $well_gate_pw 0.15 xws_nb1 xws_fbb_b vdd] \
    [list xws_xbp2 $hvt $well_gate_pw 0.15 xws_bias_en xws_gnd_en xws_nb1] \
    [list xws_xgp1 $hvt $well_gate_pw 0.15 xws_ng1 fbb vdd] \
    [list xws_xgp2 $hvt $well_gate_pw 0.15 xws_gnd_en xws_bias_en xws_ng1] \
    tap]]

set ports {bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 cs1 cs2 cs3 cs_b0 cs_b1 cs_b2 cs_b3
    pch_b sae wden d q fbb vpwb vpw vdd vss}
set probed {dl dlb qlat qlat_b}

# generate the cells and collect the pins of every channel
set row_index 0
foreach row $rows {
    lassign $row row_name kind devices
    set slot 0
    foreach device $devices {
        set x [expr {120 + $slot * $slot_pitch}]
        if {$device eq "tap"} {
            lappend pins([expr {2 * $row_index + 1}]) [list [expr {$kind eq "p" ? "vdd" : "vss"}] $x]
        } elseif {$device ne "-"} {
            lassign $device name model w l left gate right
            set cell [device_cell $model $w $l]
            lassign [lindex $cells($cell) 0] dllx dlly durx dury
            lappend pins([expr {2 * $row_index}]) [list $gate $x]
            lappend pins([expr {2 * $row_index + 1}]) [list $left [expr {$x + $dllx + 29}]]
            lappend pins([expr {2 * $row_index + 1}]) [list $right [expr {$x + $durx - 29}]]
        }
        incr slot
    }
    incr row_index
}
set channel_count [expr {2 * $row_index}]

# span of every net over the channels and its mean position
foreach channel [lsort -integer [array names pins]] {
    foreach pin $pins($channel) {
        lassign $pin net x
        if {![info exists first($net)]} {
            set first($net) $channel
            set xsum($net) 0
            set xcount($net) 0
        }
        set last($net) $channel
        set xsum($net) [expr {$xsum($net) + $x}]
        incr xcount($net)
    }
}

# the amplifier's pairs from the outside in, the net whose trunk goes left first, and its nets
# that are their own mirror image. the output latch's pair is crossed, so qlat_b runs beside
# out_dl and qlat beside out_dlb, each pair of neighbours falling together. run the other way,
# qlat_b rose beside a falling out_dlb, and that slowed a read of 0 at ss_cold in economy.
set pairs {{dl dlb} {qlat_b qlat} {xsa_set xsa_reset} {xsa_out_dl xsa_out_dlb} {xsa_drain_dl xsa_drain_dlb}}
set centred {xsa_tail sae}

# trunks on a grid with a slot on the amplifier's axis. the pairs come first, from the inside
# out, each in the two free slots mirrored about the axis nearest its pins. the tail and sae
# follow, each on the axis or else on two trunks mirrored about it, because a single trunk
# beside the axis coupled sae into one side of the amplifier only. the rest come last, longest
# first, each in the free slot nearest its mean position
set trunk_origin [expr {$axis - 5 * $trunk_pitch}]
set trunk_slots {}

proc slot_free {slot from to} {
    global trunk_slots
    foreach taken [lindex $trunk_slots $slot] {
        lassign $taken taken_from taken_to
        if {$from <= $taken_to && $to >= $taken_from} { return 0 }
    }
    return 1
}

proc take_slot {net slot from to} {
    global trunk_slots trunk trunk_origin trunk_pitch
    while {[llength $trunk_slots] <= $slot} { lappend trunk_slots {} }
    lset trunk_slots $slot [concat [lindex $trunk_slots $slot] [list [list $from $to]]]
    lappend trunk($net) [expr {$trunk_origin + $slot * $trunk_pitch}]
}

set axis_slot [expr {($axis - $trunk_origin) / $trunk_pitch}]
foreach pair [lreverse $pairs] {
    lassign $pair net twin
    set from [expr {min($first($net), $first($twin))}]
    set to [expr {max($last($net), $last($twin))}]
    if {$from == $to} continue
    set net_mean [expr {$xsum($net) / $xcount($net)}]
    set twin_mean [expr {$xsum($twin) / $xcount($twin)}]
    set best -1
    for {set offset 1} {$offset <= $axis_slot} {incr offset} {
        set left [expr {$axis_slot - $offset}]
        set right [expr {$axis_slot + $offset}]
        if {![slot_free $left $from $to] || ![slot_free $right $from $to]} continue
        set cost [expr {abs($trunk_origin + $left * $trunk_pitch - $net_mean) + \
            abs($trunk_origin + $right * $trunk_pitch - $twin_mean)}]
        if {$best < 0 || $cost < $best_cost} {
            set best $offset
            set best_cost $cost
        }
    }
    if {$best < 0} { error "no mirrored trunk slots for $net and $twin" }
    take_slot $net [expr {$axis_slot - $best}] $from $to
    take_slot $twin [expr {$axis_slot + $best}] $from $to
}
foreach net $centred {
    if {[slot_free $axis_slot $first($net) $last($net)]} {
        take_slot $net $axis_slot $first($net) $last($net)
        continue
    }
    for {set offset 1} {$offset <= $axis_slot} {incr offset} {
        set left [expr {$axis_slot - $offset}]
        set right [expr {$axis_slot + $offset}]
        if {[slot_free $left $first($net) $last($net)] && [slot_free $right $first($net) $last($net)]} {
            take_slot $net $left $first($net) $last($net)
            take_slot $net $right $first($net) $last($net)
            break
        }
    }
    if {![info exists trunk($net)]} { error "no trunk slots about the axis for $net" }
}

set spans {}
foreach net [array names first] {
    if {$last($net) > $first($net) && ![info exists trunk($net)]} {
        lappend spans [list $net [expr {$last($net) - $first($net)}]]
    }
}
foreach span [lsort -integer -decreasing -index 1 $spans] {
    set net [lindex $span 0]
    set mean [expr {$xsum($net) / $xcount($net)}]
    set best -1
    for {set slot 0} {$slot < 60} {incr slot} {
        if {[slot_free $slot $first($net) $last($net)] && ($best < 0 || \
            abs($trunk_origin + $slot * $trunk_pitch - $mean) < abs($trunk_origin + $best * $trunk_pitch - $mean))} {
            set best $slot
        }
    }
    take_slot $net $best $first($net) $last($net)
}

# tracks by the left-edge rule: a net's track covers its pins and its trunk. the pairs and
# centred nets of a channel take one block of adjacent tracks, free over all their spans and
# nested so that twins lie at equal distances from the block's middle, where the centred nets
# go. adjacent pairs coupled sae into the upper net only.
for {set channel 0} {$channel < $channel_count} {incr channel} {
    array unset extent
    foreach net [lsort -unique [lmap pin $pins($channel) {lindex $pin 0}]] {
        set xs {}
        foreach pin $pins($channel) {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
        if {[info exists trunk($net)]} { lappend xs {*}$trunk($net) }
        set extent($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set upper {}
    set lower {}
    foreach pair $pairs {
        lassign $pair net twin
        if {[info exists extent($net)] && [info exists extent($twin)]} {
            lappend upper $net
            set lower [linsert $lower 0 $twin]
        }
    }
    set block [concat $upper [lmap net $centred {expr {[info exists extent($net)] ? $net : [continue]}}] $lower]
    set units {}
    if {[llength $block] > 0} {
        lappend units [list $block [tcl::mathfunc::min {*}[lmap net $block {lindex $extent($net) 0}]] \
            [tcl::mathfunc::max {*}[lmap net $block {lindex $extent($net) 1}]]]
    }
    foreach net [lsort [array names extent]] {
        if {$net ni $block} { lappend units [list [list $net] {*}$extent($net)] }
    }
    set ends {}
    foreach unit [lsort -integer -index 1 $units] {
        lassign $unit nets left right
        set track 0
        while {1} {
            set free 1
            for {set next $track} {$next < $track + [llength $nets]} {incr next} {
                if {$next < [llength $ends] && [lindex $ends $next] + 120 > $left} { set free 0 }
            }
            if {$free} break
            incr track
        }
        foreach net $nets {
            while {[llength $ends] <= $track} { lappend ends 0 }
            lset ends $track $right
            set track_of($channel,$net) [list $track {*}$extent($net)]
            incr track
        }
    }
    set tracks($channel) [llength $ends]
}

proc paint_box {layer llx lly urx ury} {
    box values $llx $lly $urx $ury
    paint $layer
}

load bitslice -force

# rows and channels from the top down
set y 0
set row_index 0
set well_boxes {}
set hvt_group 0
foreach row $rows {
    lassign $row row_name kind devices
    set top_channel [expr {2 * $row_index}]
    set bottom_channel [expr {$top_channel + 1}]

    set y [expr {$y - $channel_margin}]
    for {set track 0} {$track < $tracks($top_channel)} {incr track} {
        set track_y($top_channel,$track) [expr {$y - $track_width / 2 - $track * $track_pitch}]
    }
    set y [expr {$y - $tracks($top_channel) * $track_pitch - $channel_margin}]

    # the gate contacts of a row line up, so the diffusions of a row share their top edge
    set contact_gap 0
    foreach device $devices {
        if {[llength $device] > 1} {
            set cell [device_cell [lindex $device 1] [lindex $device 2] [lindex $device 3]]
            lassign $cells($cell) diff contact
            set contact_gap [expr {max($contact_gap, [lindex $contact 3] + 6 - [lindex $diff 3])}]
        }
    }
    set diff_top [expr {$y - $contact_gap}]
    set row_bottom $diff_top
    set row_left 1000000
    set row_right -1000000
    set slot 0
    foreach device $devices {
        set x [expr {120 + $slot * $slot_pitch}]
        incr slot
        if {[llength $device] == 1} { incr hvt_group }
        if {$device eq "-"} continue
        if {$device eq "tap"} {
            set center [expr {$diff_top - 41}]
            set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
            set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
            paint_box $diffusion [expr {$x - 41}] [expr {$center - 41}] [expr {$x + 41}] [expr {$center + 41}]
            paint_box $contact [expr {$x - 17}] [expr {$center - 17}] [expr {$x + 17}] [expr {$center + 17}]
            paint_box locali [expr {$x - 17}] [expr {$center - 33}] [expr {$x + 17}] [expr {$center + 33}]
            paint_box mcon [expr {$x - 17}] [expr {$center - 17}] [expr {$x + 17}] [expr {$center + 17}]
            paint_box metal1 [expr {$x - 23}] [expr {$center - 29}] [expr {$x + 23}] [expr {$center + 29}]
            lappend stubs($bottom_channel) [list [expr {$kind eq "p" ? "vdd" : "vss"}] $x [expr {$center - 20}]]
            set row_bottom [expr {min($row_bottom, $center - 41)}]
            set row_left [expr {min($row_left, $x - 41)}]
            set row_right [expr {max($row_right, $x + 41)}]
            continue
        }
        lassign $device name model w l left gate right
        set cell [device_cell $model $w $l]
        lassign $cells($cell) diff contact
        lassign $diff dllx dlly durx dury
        set origin_y [expr {$diff_top - $dury}]
        box values $x $origin_y $x $origin_y
        getcell $cell child 0 0 parent $x $origin_y
        identify $name

        set contact_y [expr {$origin_y + ([lindex $contact 1] + [lindex $contact 3]) / 2}]
        lappend stubs($top_channel) [list $gate $x $contact_y]
        lappend stubs($bottom_channel) [list $left [expr {$x + $dllx + 29}] [expr {$origin_y + $dlly + 10}]]
        lappend stubs($bottom_channel) [list $right [expr {$x + $durx - 29}] [expr {$origin_y + $dlly + 10}]]
        set row_bottom [expr {min($row_bottom, $origin_y + $dlly)}]
        set row_left [expr {min($row_left, $x + $dllx)}]
        set row_right [expr {max($row_right, $x + $durx)}]
        if {$model ne $hvt} {
            incr hvt_group
        } else {
            lappend hvt_boxes($row_index,$hvt_group) [list [expr {$x + $dllx - 40}] [expr {$origin_y + $dlly - 40}] \
                [expr {$x + $durx + 40}] [expr {$contact_y + 40}]]
        }
    }
    set row_top [expr {$diff_top + $contact_gap + 20}]
    if {$kind eq "p"} {
        lappend well_boxes [list $row_index [expr {$row_left - 80}] [expr {$row_bottom - 80}] \
            [expr {$row_right + 80}] [expr {$row_top + 20}]]
    }

    set y [expr {$row_bottom - $channel_margin}]
    for {set track 0} {$track < $tracks($bottom_channel)} {incr track} {
        set track_y($bottom_channel,$track) [expr {$y - $track_width / 2 - $track * $track_pitch}]
    }
    set y [expr {$y - $tracks($bottom_channel) * $track_pitch}]
    incr row_index
}

# one n-well over each run of pmos rows, across the channels between them
set previous {}
foreach well $well_boxes {
    if {$previous ne "" && [lindex $well 0] == [lindex $previous 0] + 1} {
        set previous [list [lindex $well 0] [expr {min([lindex $well 1], [lindex $previous 1])}] \
            [lindex $well 2] [expr {max([lindex $well 3], [lindex $previous 3])}] [lindex $previous 4]]
    } else {
        if {$previous ne ""} { paint_box nwell {*}[lrange $previous 1 end] }
        set previous $well
    }
}
paint_box nwell {*}[lrange $previous 1 end]

# the high-threshold implant as one box over each run of such devices in a row, since the
# devices' own are too close to space, and none over a standard device between them
foreach key [array names hvt_boxes] {
    set areas $hvt_boxes($key)
    paint_box hvtp [tcl::mathfunc::min {*}[lmap a $areas {lindex $a 0}]] \
        [tcl::mathfunc::min {*}[lmap a $areas {lindex $a 1}]] \
        [tcl::mathfunc::max {*}[lmap a $areas {lindex $a 2}]] \
        [tcl::mathfunc::max {*}[lmap a $areas {lindex $a 3}]]
}

# metal2 tracks, metal1 stubs with their vias, metal3 trunks
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach key [array names track_of $channel,*] {
        lassign $track_of($key) track left right
        set net [lindex [split $key ,] 1]
        set ty $track_y($channel,$track)
        paint_box metal2 [expr {$left - 40}] [expr {$ty - $track_width / 2}] [expr {$right + 40}] [expr {$ty + $track_width / 2}]
        if {[info exists trunk($net)]} {
            lappend trunk_ends($net) $ty
        }
        set label_at($net) [list [expr {$left - 32}] $ty]
    }
    foreach stub $stubs($channel) {
        lassign $stub net x from
        set ty $track_y($channel,[lindex $track_of($channel,$net) 0])
        paint_box metal1 [expr {$x - 23}] [expr {min($from, $ty)}] [expr {$x + 23}] [expr {max($from, $ty)}]
        paint_box metal1 [expr {$x - 26}] [expr {$ty - 32}] [expr {$x + 26}] [expr {$ty + 32}]
        paint_box via1 [expr {$x - 26}] [expr {$ty - 26}] [expr {$x + 26}] [expr {$ty + 26}]
    }
}
foreach net [array names trunk] {
    set top [tcl::mathfunc::max {*}$trunk_ends($net)]
    set bottom [tcl::mathfunc::min {*}$trunk_ends($net)]
    foreach x $trunk($net) {
        paint_box metal3 [expr {$x - 33}] [expr {$bottom - 33}] [expr {$x + 33}] [expr {$top + 33}]
        foreach ty $trunk_ends($net) {
            paint_box via2 [expr {$x - 28}] [expr {$ty - 28}] [expr {$x + 28}] [expr {$ty + 28}]
        }
    }
    set label_at($net) [list [lindex $trunk($net) 0] [expr {$top - 60}] metal3]
}

# ports and probed nets, labelled on their metal
set index 1
foreach net [concat $ports $probed] {
    lassign $label_at($net) x ly layer
    if {$layer eq ""} { set layer metal2 }
    box values $x $ly $x $ly
    label $net c $layer
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
puts "bitslice: [box size] internal units, [llength [array names trunk]] trunks"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
