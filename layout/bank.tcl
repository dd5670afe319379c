# Comparator slice and six-slice bank, drawn with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl
# All devices sit in one band. A device either hangs from the band's top edge, with its terminals
# rising on metal1 into a channel of metal2 tracks above the band, or stands on the bottom edge,
# with its terminals dropping into a channel below; a hanging and a standing device may share an
# x range. A net with terminals on both sides joins its two tracks with one metal3 connector.

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# The kit's search path holds cells of the same names, so ours are made in memory first.
foreach cell {scratch slice bank} { cellname create $cell }

# sizes, as in slice.sch
set decode_w_p 0.84
set decode_w_n 0.42
set decode_l 0.15
set standby_l 0.2
set tail_half_w 2
set select_w 6
set tie_w 0.42
set fine_w_p 0.42
set fine_w_n 0.42
set shunt_w 0.84
set shunt_l 0.15
set input_w 2
set input_l 0.3
set kick_w 2

# drawing pitches in um
set track_pitch 0.6
set slot_gap 0.3
set band_height 8.2
set slice_count 6
set shared_nets {vdd vss pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15}

# segments
# A slot is {row kind width length drain gate source flip well fingers}: row p hangs from the band's
# top edge with its terminals going up, row n stands on the bottom edge with its terminals going
# down. A segment holds a top list and a bottom list side by side in x, aligned to its left, its
# right or its centre.
set segments {}
proc segment {align top bottom} { lappend ::segments [list $align $top $bottom] }
proc top {type w l d g s {flip 0} {well main} {fingers 1}} { return [list p $type $w $l $d $g $s $flip $well $fingers] }
proc bottom {type w l d g s {flip 0} {well main} {fingers 1}} { return [list n $type $w $l $d $g $s $flip $well $fingers] }
proc top_tap {net {well main}} { return [list p tap 0 0 $net $net $net 0 $well] }
proc bottom_tap {net} { return [list n tap 0 0 $net $net $net 0 main] }
proc spacer {width} { return [list - gap $width 0 - - - 0 -] }

# coarse tap select tree, under the well capacitors
set tree [list [top_tap vdd]]
for {set i 0} {$i < 8} {incr i} {
    set left [expr {$i == 0 ? "vdd" : "tap[expr {2 * $i}]"}]
    lappend tree [top pfet $select_w 0.15 sel1_$i trim0 $left]
    lappend tree [top pfet $select_w 0.15 sel1_$i trim0b tap[expr {2 * $i + 1}]]
    if {$i % 2 == 1} { lappend tree [top_tap vdd] }
}
for {set level 2} {$level <= 4} {incr level} {
    set below [expr {$level - 1}]
    set bit [expr {$level - 1}]
    for {set i 0} {$i < (16 >> $level)} {incr i} {
        set node [expr {$level == 4 ? "tapsel" : "sel${level}_$i"}]
        lappend tree [top pfet $select_w 0.15 $node trim$bit sel${below}_[expr {2 * $i}]]
        lappend tree [top pfet $select_w 0.15 $node trim${bit}b sel${below}_[expr {2 * $i + 1}]]
    }
    lappend tree [top_tap vdd]
}
lappend tree [top pfet $select_w 0.15 tapbus pd tapsel] \
    [top pfet $select_w 0.15 wellp trim4 tapbus] \
    [top pfet $select_w 0.15 welln trim4b tapbus] [top_tap vdd] \
    [top pfet $tie_w 0.15 wellp trim4b vdd] [top pfet $tie_w 0.15 wellp pdb vdd] \
    [top pfet $tie_w 0.15 welln trim4 vdd] [top pfet $tie_w 0.15 welln pdb vdd] [top_tap vdd]
segment left $tree {}

# trim decode and pd inverters
set decode_top [list [top_tap vdd]]
set decode_bottom [list [bottom_tap vss]]
foreach in {trim0 trim1 trim2 trim3 trim4 trim9 pd} {
    lappend decode_top [top pfet $decode_w_p $standby_l ${in}b $in vdd]
    lappend decode_bottom [bottom nfet $decode_w_n $decode_l ${in}b $in vss]
    if {$in in {trim4 pd}} {
        lappend decode_top [top_tap vdd]
        lappend decode_bottom [bottom_tap vss]
    }
}

# fine decode: for each weight a NAND2 and two inverters a side, giving the levels that move the
# weight to gainp (movep) or to gainn (moven) and their buffered inverses (drive). The pull-down
# of every level that holds shunts has as many fingers as the shunts it holds.
foreach weight {1 2 4 8} bit {5 6 7 8} {
    foreach side {p n} sign {trim9 trim9b} {
        set level move$side$weight
        set inverse move${side}b$weight
        lappend decode_top [top pfet $fine_w_p $standby_l $inverse trim$bit vdd] \
            [top pfet $fine_w_p $standby_l $inverse $sign vdd] \
            [top pfet $fine_w_p $standby_l $level $inverse vdd] \
            [top pfet $fine_w_p $standby_l drive$side$weight $level vdd]
        lappend decode_bottom [bottom nfet $fine_w_n $decode_l $inverse trim$bit series$side$weight] \
            [bottom nfet $fine_w_n $decode_l series$side$weight $sign vss] \
            [bottom nfet $::shunt_w $decode_l $level $inverse vss 0 main $weight] \
            [bottom nfet $::shunt_w $decode_l drive$side$weight $level vss 0 main $weight]
    }
    lappend decode_top [top_tap vdd]
    lappend decode_bottom [bottom_tap vss]
}
segment left $decode_top $decode_bottom

# comparator half: the reset and latch pfets on top; below, the fine shunts, the gain nfet and
# the latch nfets. The 5 um gain nfet stands under the small reset pfet and the taps, clear of
# the latch pfets' well. Each shunt is one multi-finger nfet whose gate is the gain node and
# whose source and drain both take the decoded level. The keep shunt (on at code 0) of one side
# mirrors the keep shunt of the other, and likewise the add shunts.
proc half {side flip} {
    set gain gain$side
    set other [expr {$side eq "p" ? "n" : "p"}]
    set upper [list [top_tap vdd] [top pfet 0.84 0.15 $gain fire vdd $flip] \
        [top pfet 4 0.15 stack$side gain$other vdd $flip] \
        [top pfet 4 0.15 out$side out$other stack$side $flip] [top_tap vdd]]
    set lower [list [bottom_tap vss]]
    foreach weight {8 4 2 1} {
        lappend lower [bottom nfet_lvt $::shunt_w $::shunt_l move$other$weight $gain move$other$weight $flip main $weight] \
            [bottom nfet_lvt $::shunt_w $::shunt_l drive$side$weight $gain drive$side$weight $flip main $weight]
    }
    lappend lower [bottom_tap vss] [bottom nfet_lvt 5 0.15 $gain first$side vss $flip] [bottom_tap vss] \
        [bottom nfet 0.42 0.15 out$side gain$other vss $flip] \
        [bottom nfet 0.42 0.15 out$side out$other vss $flip] [bottom_tap vss]
    if {$side eq "n"} {
        segment left [lreverse $upper] [lreverse $lower]
    } else {
        segment right $upper $lower
    }
}
half p 0

# input pair A B B A with dummies outside and the kick cancellers beyond them, on top; under the
# islands, the tail switch in a vdd well of its own, with the fire inverter, the first-stage
# resets and the ready NOR and its driver mirrored about it. The tail switch is drawn as two halves with their drains on the
# axis, so that the tail node meets the four fingers at their centroid. The resets sit here,
# next to the fire inverter, which keeps fireb short.
set islands [list [top pfet $kick_w $input_l fireb inp fireb 0 main] \
    [top pfet $kick_w $input_l fireb inp fireb 0 main] [spacer 1.6] [top_tap wellp A] \
    [top pfet $input_w $input_l wellp wellp wellp 0 A] \
    [top pfet $input_w $input_l firstp inp tail 0 A] [spacer 1.6] [top_tap welln B] \
    [top pfet $input_w $input_l firstn inn tail 0 B] \
    [top pfet $input_w $input_l firstn inn tail 1 B] [top_tap welln B] [spacer 1.6] \
    [top pfet $input_w $input_l firstp inp tail 1 A] \
    [top pfet $input_w $input_l wellp wellp wellp 1 A] [top_tap wellp A] [spacer 1.6] \
    [top pfet $kick_w $input_l fireb inn fireb 1 main] [top pfet $kick_w $input_l fireb inn fireb 1 main]]
set under [list [bottom nfet 2.52 0.15 fireb fire vss] [bottom nfet 0.84 0.15 rdyb outp vss] \
    [bottom nfet 0.42 0.15 firstp fireb vss] [bottom_tap vss] [spacer 0.8] [bottom_tap vdd] \
    [bottom pfet 1.68 0.15 fireb fire vdd] [bottom pfet 1.68 0.15 stackr outp vdd] \
    [bottom pfet $tail_half_w $standby_l tail fireb vdd 0] [bottom pfet $tail_half_w $standby_l tail fireb vdd 1] \
    [bottom pfet 1.68 0.15 rdyb outn stackr 1] [bottom pfet 3.36 $standby_l rdy rdyb vdd 1] \
    [bottom_tap vdd] [spacer 0.8] [bottom_tap vss] [bottom nfet 0.42 0.15 firstn fireb vss 1] \
    [bottom nfet 0.84 0.15 rdyb outn vss 1] [bottom nfet 0.84 0.15 rdy rdyb vss 1]]
segment center $islands $under

half n 1

# device cells, one generator call for each size
proc device_cell {type w l {fingers 1}} {
    set key $type/$w/$l/$fingers
    if {[info exists ::device_cells($key)]} { return $::device_cells($key) }
    load scratch
    set before [cellname list children scratch]
    box 0 0 0 0
    set generator [expr {$type eq "nfet_lvt" ? "nfet_01v8_lvt" : "${type}_01v8"}]
    magic::gencell sky130::sky130_fd_pr__$generator scratch_device w $w l $l nf $fingers \
        guard 0 topc 0 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 0
    foreach cell [cellname list children scratch] {
        if {[lsearch $before $cell] < 0} { set ::device_cells($key) $cell }
    }
    select cell scratch_device
    delete
    return $::device_cells($key)
}

proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal2 pads at vias; pads closer than 0.28 um on one track are joined at the end, so that
# the narrow track between them leaves no notch
set pads {}
proc pad {x y half_x half_y} {
    rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    lappend ::pads [list [format %.3f $y] [expr {$x - $half_x}] [expr {$x + $half_x}] $half_y]
}

# x placement
proc contact_offset {l fingers} {
    return [expr {$fingers == 1 ? $l / 2 + 0.145 : $fingers * ($l + 0.33) / 2}]
}
proc extents {slot} {
    lassign $slot row kind w l d g s flip well fingers
    switch $kind {
        gap { return [list 0 $w] }
        tap { return {0.4 0.4} }
    }
    set outer [contact_offset $l $fingers]
    set pad [expr {$outer + 0.62}]
    set diff [expr {$outer + 0.16}]
    return [expr {$flip ? [list $diff $pad] : [list $pad $diff]}]
}
proc list_width {list} {
    set width 0.0
    foreach slot $list {
        lassign [extents $slot] left right
        set width [expr {$width + $left + $right + $::slot_gap}]
    }
    return [expr {max($width - $::slot_gap, 0)}]
}

set items {}
set centers {}
set cursor 0.0
foreach segment $segments {
    lassign $segment align top bottom
    set width [expr {max([list_width $top], [list_width $bottom])}]
    foreach list [list $top $bottom] {
        set free [expr {$width - [list_width $list]}]
        set x [expr {$cursor + ($align eq "left" ? 0 : ($align eq "right" ? $free : $free / 2))}]
        foreach slot $list {
            lassign [extents $slot] left right
            lappend items $slot
            lappend centers [expr {$x + $left}]
            set x [expr {$x + $left + $right + $slot_gap}]
        }
    }
    set cursor [expr {$cursor + $width + 0.6}]
}
set row_end $cursor

# axis of the comparator: the middle of the B island
set b_centers {}
foreach slot $items x $centers {
    if {[lindex $slot 8] eq "B"} { lappend b_centers $x }
}
set axis [expr {([tcl::mathfunc::min {*}$b_centers] + [tcl::mathfunc::max {*}$b_centers]) / 2}]
set twist_x $axis

# terminal columns: {x row net}
proc contacts {x l flip fingers d s} {
    set side [expr {$flip ? -1 : 1}]
    set outer [contact_offset $l $fingers]
    set step [expr {2 * $outer / $fingers}]
    set list {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend list [expr {$x + $side * ($k * $step - $outer)}] [expr {$k % 2 ? $d : $s}]
    }
    return $list
}
proc columns {slot x} {
    lassign $slot row kind w l d g s flip well fingers
    if {$kind eq "gap"} { return {} }
    if {$kind eq "tap"} { return [list [list $x $row $d]] }
    set side [expr {$flip ? -1 : 1}]
    set list {}
    foreach {xc net} [contacts $x $l $flip $fingers $d $s] { lappend list [list $xc $row $net] }
    set xg [expr {$x - $side * ([contact_offset $l $fingers] + 0.455)}]
    lappend list [list $xg $row $g]
    return $list
}

set all_columns {}
foreach slot $items x $centers {
    foreach column [columns $slot $x] { lappend all_columns $column }
}

# well capacitors over the tap select tree
set cap_x1 8.0
set cap_x2 [expr {$cap_x1 + 15.5}]
set cap_zone [list [expr {$cap_x1 - 8.5}] [expr {$cap_x2 + 8.5}]]

# buses for the nets that every slice shares, left of the band
set bus_x {}
set index 0
foreach net $shared_nets {
    dict set bus_x $net [expr {-1.2 - 1.2 * $index}]
    incr index
}

# net spans in each channel: u above the band, d below
# The gain and latch outputs cross the axis only in the lower channel. Each upper-channel gate
# of the far side takes a connector of its own, which keeps the upper tracks of these pairs
# on their own sides of the axis.
set far_side {gainp 1 gainn -1 outp 1 outn -1}
set far_columns {}
set spans [dict create u {} d {}]
foreach column $all_columns {
    lassign $column x row net
    set channel [expr {$row eq "p" ? "u" : "d"}]
    if {$channel eq "u" && [dict exists $far_side $net] && ($x - $axis) * [dict get $far_side $net] > 0} {
        lappend far_columns [list $net $x]
        continue
    }
    dict with spans { dict lappend $channel $net $x }
}
proc span_add {channel net x} {
    set list [dict get $::spans $channel]
    dict lappend list $net $x
    dict set ::spans $channel $list
}
proc span_of {channel net} {
    set list [dict get $::spans $channel]
    return [expr {[dict exists $list $net] ? [dict get $list $net] : {}}]
}
foreach {x net} [list [expr {$cap_x1 - 3.0}] wellp [expr {$cap_x1 + 6.2}] vdd \
                      [expr {$cap_x2 - 3.0}] welln [expr {$cap_x2 + 6.2}] vdd] {
    span_add u $net $x
}
foreach net $shared_nets {
    foreach channel {u d} {
        if {[llength [span_of $channel $net]]} { span_add $channel $net [dict get $bus_x $net] }
    }
}

# connectors across the band
# The pairs of the two sides cross the band at mirrored places, the gain outputs beside their
# gain nfets, the latch outputs beside their latch pfets, the first-stage outputs at the outer
# ends of the islands, and the tail on the axis itself, so that the tail switch feeds the four
# fingers at their centroid. The rest stay clear of the capacitors, the axis and each other.
proc slot_x {kind drain gate} {
    foreach slot $::items x $::centers {
        lassign $slot row slot_kind w l d g
        if {$slot_kind eq $kind && $d eq $drain && $g eq $gate} { return $x }
    }
    error "no $kind with drain $drain and gate $gate"
}
set connector_x [dict create tail $axis]
foreach side {p n} other {n p} inward {1 -1} {
    dict set connector_x gain$side [expr {[slot_x nfet_lvt gain$side first$side] + $inward * 0.55}]
    dict set connector_x out$side [expr {[slot_x pfet out$side out$other] + $inward * 0.67}]
    dict set connector_x first$side [expr {$axis - $inward * 9.5}]
}

# The kick cancellers at the two ends of the islands take fireb from the lower channel through
# a connector each, at mirrored places, so that neither input sees more of fireb than the other.
proc slot_mean {kind drain gate} {
    set xs {}
    foreach slot $::items x $::centers {
        lassign $slot row slot_kind w l d g
        if {$slot_kind eq $kind && $d eq $drain && $g eq $gate} { lappend xs $x }
    }
    return [expr {[tcl::mathfunc::max {*}$xs] / 2 + [tcl::mathfunc::min {*}$xs] / 2}]
}
set twin_connectors [list [list fireb [slot_mean pfet fireb inp]] [list fireb [slot_mean pfet fireb inn]]]
set twin_nets [lsort -unique [lmap item $twin_connectors {lindex $item 0}]]

# A far gate's connector stands as near its stub as it can while keeping 2 um from every
# connector placed before it, the latch outputs' first. Two connectors side by side across the
# band couple far more than the stretch of track that keeps them apart.
set far_connectors {}
set taken [concat [dict values $connector_x] [lmap item $twin_connectors {lindex $item 1}]]
foreach item [lsort -index 0 -decreasing $far_columns] {
    lassign $item net x
    set inward [expr {-[dict get $far_side $net]}]
    set best {}
    foreach step {1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7} {
        set candidate [expr {$x + $inward * 0.45 * $step}]
        set clear [tcl::mathfunc::min {*}[lmap other $taken {expr {abs($other - $candidate)}}]]
        if {$clear >= 2.0} {
            set best [list $candidate $clear]
            break
        }
        if {![llength $best] || $clear > [lindex $best 1] + 0.01} { set best [list $candidate $clear] }
    }
    lappend far_connectors [list $net [lindex $best 0] $x]
    lappend taken [lindex $best 0]
}
set wanted {}
dict for {net xs} [dict get $spans d] {
    if {[dict exists $connector_x $net] || $net in $twin_nets || [llength [span_of u $net]] == 0} { continue }
    set sorted [lsort -real $xs]
    lappend wanted [list [lindex $sorted [expr {[llength $sorted] / 2}]] $net]
}
set blocked [list $cap_zone [list [expr {$axis - 6.0}] [expr {$axis + 6.0}]] [list -1e9 0.5]]
foreach x [concat [dict values $connector_x] [lmap item $far_connectors {lindex $item 1}] \
               [lmap item $twin_connectors {lindex $item 1}]] {
    lappend blocked [list [expr {$x - 0.9}] [expr {$x + 0.9}]]
}
set blocked [lsort -real -index 0 $blocked]
set last -1e9
foreach item [lsort -real -index 0 $wanted] {
    lassign $item x net
    set x [expr {max($x, $last + 1.0)}]
    foreach zone $blocked {
        lassign $zone low high
        if {$x > $low && $x < $high} { set x $high }
    }
    dict set connector_x $net $x
    set last $x
}
dict for {net x} $connector_x {
    span_add u $net $x
    span_add d $net $x
}
foreach item $far_connectors {
    span_add d [lindex $item 0] [lindex $item 1]
}
foreach item $twin_connectors {
    span_add u {*}$item
    span_add d {*}$item
}

# The A fingers' drains lie outside and the B fingers' inside, which leaves firstp with more
# wiring than firstn; firstn's lower track runs on toward the axis to balance the two.
set first_balance 3.0
span_add d firstn [expr {[dict get $connector_x firstn] - $first_balance}]

# track assignment in each channel, index 0 next to the band
# The two comparator sides see the same neighbours. A pair whose nets overlap gets two tracks
# with an empty track between and beside them, and swaps tracks at the axis; since the sides
# mirror each other, both nets then lie beside the same neighbours for the same length. A pair
# whose nets lie apart shares one track. The rest are packed left edge first. Supply shields
# between the pairs cost more delay than the empty tracks.
# The planned nets take tracks from the band out in the order given, and "-" leaves one empty.
# The order follows what a femtofarad costs in decision delay on each net: most on the
# first-stage outputs, then on fireb, rdyb and the latch outputs, least on the gain outputs,
# whose 5 um nfets hardly notice it. The tail comes first in both channels, since its connector
# on the axis must end short of the pairs' crossings, and one more track lies between it and the
# first crossing pair, whose metal3 jump would otherwise come within 0.3 um of the tail's via.
set unmirrored {{inp inn} {firstp firstn}}
set track_of [dict create u {} d {}]
set twisted [dict create u {} d {}]
set track_count [dict create u 0 d 0]

proc assign {channel net t} {
    set list [dict get $::track_of $channel]
    dict set list $net $t
    dict set ::track_of $channel $list
}
proc track_index {channel net} {
    set list [dict get $::track_of $channel]
    return [expr {[dict exists $list $net] ? [dict get $list $net] : -1}]
}

proc plan {channel supply order side_pairs} {
    assign $channel $supply 0
    set next 1
    foreach pair $order {
        if {$pair eq "-"} {
            incr next
            continue
        }
        if {[llength $pair] == 1} {
            if {[llength [span_of $channel $pair]]} {
                assign $channel $pair $next
                incr next
            }
            continue
        }
        lassign $pair first second
        set first_xs [span_of $channel $first]
        set second_xs [span_of $channel $second]
        if {[llength $first_xs] == 0} { continue }

        # apart: one shared track, and the far gates' stubs on the next one
        if {[tcl::mathfunc::max {*}$first_xs] + 0.8 < [tcl::mathfunc::min {*}$second_xs]} {
            assign $channel $first $next
            assign $channel $second $next
            incr next 2
            continue
        }

        # crossing: both reach the twist, and each net of a pair that is no mirror image (the
        # input pair's outer and inner fingers) also covers the mirror image of its partner
        set list [dict get $::spans $channel]
        foreach net $pair {
            dict lappend list $net [expr {$::twist_x - 1.5}] [expr {$::twist_x + 1.5}]
        }
        if {$pair in $::unmirrored} {
            set mirrored [lmap x [dict get $list $second] {expr {2 * $::axis - $x}}]
            set own [concat [dict get $list $first] $mirrored]
            dict set list $first $own
            dict set list $second [lmap x $own {expr {2 * $::axis - $x}}]
        }
        dict set ::spans $channel $list
        assign $channel $first $next
        assign $channel $second [expr {$next + 2}]
        set list [dict get $::twisted $channel]
        dict set list $first [list $next [expr {$next + 2}] jump]
        dict set list $second [list [expr {$next + 2}] $next jog]
        dict set ::twisted $channel $list
        incr next 4
    }
    if {[llength $side_pairs]} {
        foreach pair $side_pairs {
            foreach net $pair { assign $channel $net $next }
            incr next
        }
        incr next
    }

    set ends {}
    set order {}
    dict for {net xs} [dict get $::spans $channel] {
        if {[track_index $channel $net] >= 0 || [llength $xs] < 2} { continue }
        lappend order [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    foreach item [lsort -real -index 0 $order] {
        lassign $item low high net
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.8 < $low} { set chosen $t; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        assign $channel $net [expr {$next + $chosen}]
    }
    dict set ::track_count $channel [expr {$next + [llength $ends]}]
}

# Above the band fireb only reaches the kick cancellers, outside the tail's span, so its two
# short pieces share the tail's track.
assign u fireb 1
plan u vdd {tail fire {firstp firstn} {outp outn} {gainp gainn} {inp inn}} {{stackp stackn}}
plan d vss {tail rdyb {firstp firstn} fireb - {outp outn} {gainp gainn} fire} {}

# heights
set y_bot 0.0
set y_top $band_height
proc row_y {channel t} {
    if {$channel eq "u"} { return [expr {$::y_top + 1.2 + $t * $::track_pitch}] }
    return [expr {$::y_bot - 1.2 - $t * $::track_pitch}]
}
proc track_y {channel net {x ""}} {
    set t [track_index $channel $net]
    set list [dict get $::twisted $channel]
    if {[dict exists $list $net]} {
        lassign [dict get $list $net] left right
        set t [expr {$x ne "" && $x >= $::twist_x ? $right : $left}]
    } elseif {$channel eq "u" && $x ne "" && [dict exists $::far_side $net]
              && ($x - $::axis) * [dict get $::far_side $net] > 0} {
        incr t
    }
    return [row_y $channel $t]
}
set slice_bottom [expr {[row_y d [dict get $track_count d]] - 1.0}]
set slice_top [expr {[row_y u [dict get $track_count u]] + 1.0}]
set slice_height [expr {$slice_top - $slice_bottom}]
set cap_y [expr {($y_bot + $y_top) / 2}]

# drawing helpers
# The extraction labels each net on the metal1 of its first device contact.
set net_points [dict create]
proc mark {net x y} {
    if {![dict exists $::net_points $net]} { dict set ::net_points $net [list $x $y] }
}

# Stubs and tracks are of minimum width, with full pads only at the vias, to keep their
# capacitance down.
proc stub {x row net yfrom} {
    set channel [expr {$row eq "p" ? "u" : "d"}]
    if {[track_index $channel $net] < 0} { return }
    set yt [track_y $channel $net $x]
    set beyond [expr {$channel eq "u" ? 0.16 : -0.16}]
    rect metal1 [expr {$x - 0.07}] $yfrom [expr {$x + 0.07}] $yt
    rect metal1 [expr {$x - 0.13}] [expr {$yt - $beyond}] [expr {$x + 0.13}] [expr {$yt + $beyond}]
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
    pad $x $yt 0.13 0.16
}

proc draw_fet {row type w l x d g s flip fingers} {
    # row p hangs from the top edge, row n stands on the bottom edge
    set away [expr {$row eq "p" ? -1 : 1}]
    set edge [expr {$row eq "p" ? $::y_top : $::y_bot}]
    set cy [expr {$edge + $away * $w / 2.0}]
    getcell [device_cell $type $w $l $fingers] child 0 0 parent ${x}um ${cy}um
    set side [expr {$flip ? -1 : 1}]
    set outer [contact_offset $l $fingers]

    # source and drain contacts up to metal1
    foreach {xc net} [contacts $x $l $flip $fingers $d $s] {
        set y1 [expr {$cy - $w / 2.0 + 0.06}]
        set y2 [expr {$cy + $w / 2.0 - 0.06}]
        rect viali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect metal1 [expr {$xc - 0.115}] [expr {$y1 - 0.06}] [expr {$xc + 0.115}] [expr {$y2 + 0.06}]
        mark $net $xc $cy
        stub $xc $row $net [expr {$edge + $away * 0.1}]
    }

    # gate contact beside the source, on the channel side; one poly bar joins the fingers
    set xg [expr {$x - $side * ($outer + 0.455)}]
    set yc [expr {$edge - $away * 0.365}]
    set gate_end [expr {$edge - $away * 0.05}]
    set bar_near [expr {$edge - $away * 0.2}]
    set bar_far [expr {$edge - $away * 0.53}]
    set step [expr {2 * $outer / $fingers}]
    set gate_xs {}
    for {set k 0} {$k < $fingers} {incr k} {
        set xf [expr {$x + $side * (($k + 0.5) * $step - $outer)}]
        rect poly [expr {$xf - $l / 2}] $gate_end [expr {$xf + $l / 2}] $bar_near
        lappend gate_xs [expr {$xf - $l / 2}] [expr {$xf + $l / 2}]
    }
    rect poly [tcl::mathfunc::min [expr {$xg - 0.165}] {*}$gate_xs] $bar_near \
        [tcl::mathfunc::max [expr {$xg + 0.165}] {*}$gate_xs] $bar_far
    rect pc [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    rect locali [expr {$xg - 0.165}] [expr {$yc - 0.165}] [expr {$xg + 0.165}] [expr {$yc + 0.165}]
    rect viali [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    rect metal1 [expr {$xg - 0.145}] [expr {$yc - 0.145}] [expr {$xg + 0.145}] [expr {$yc + 0.145}]
    mark $g $xg $yc
    stub $xg $row $g $yc
}

proc draw_tap {row net x} {
    set away [expr {$row eq "p" ? -1 : 1}]
    set edge [expr {$row eq "p" ? $::y_top : $::y_bot}]
    set inner [expr {$edge + $away * 0.41}]
    set yfrom [expr {$edge + $away * 0.35}]
    set well [expr {$net eq "vss" ? "p" : "n"}]
    rect ${well}subdiff [expr {$x - 0.205}] $edge [expr {$x + 0.205}] $inner
    rect ${well}subdiffcont [expr {$x - 0.085}] [expr {$edge + $away * 0.12}] [expr {$x + 0.085}] [expr {$inner - $away * 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$edge + $away * 0.04}] [expr {$x + 0.085}] [expr {$inner - $away * 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$edge + $away * 0.12}] [expr {$x + 0.085}] [expr {$inner - $away * 0.12}]
    rect metal1 [expr {$x - 0.13}] [expr {$edge + $away * 0.06}] [expr {$x + 0.13}] [expr {$inner - $away * 0.06}]
    stub $x $row $net $yfrom
}

proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# where a net's port label goes: the left end of its upper track, else of its lower one
proc port_place {net} {
    set channel [expr {[track_index u $net] >= 0 ? "u" : "d"}]
    set x [expr {[tcl::mathfunc::min {*}[span_of $channel $net]] + 0.05}]
    return [list $x [track_y $channel $net $x]]
}

# device cells first, since each generator call works in a scratch cell
foreach slot $items {
    lassign $slot row kind w l d g s flip well fingers
    if {$kind in {pfet nfet nfet_lvt}} { device_cell $kind $w $l $fingers }
}
load scratch
set before [cellname list children scratch]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch_cap w 12 l 12
foreach cell [cellname list children scratch] {
    if {[lsearch $before $cell] < 0} { set cap_cell $cell }
}
select cell scratch_cap
delete

# slice
load slice
box 0 0 0 0

set wells [dict create p {} n {}]
foreach slot $items x $centers {
    lassign $slot row kind w l d g s flip well fingers
    switch $kind {
        gap { continue }
        tap { draw_tap $row $d $x }
        default { draw_fet $row $kind $w $l $x $d $g $s $flip $fingers }
    }
    if {$kind eq "pfet" || ($kind eq "tap" && $d ne "vss")} {
        lassign [extents $slot] left right
        set depth [expr {$kind eq "tap" ? 0.41 : ($fingers > 1 ? $w + 0.15 : $w)}]
        dict lappend wells $row [list [expr {$x - $left - 0.15}] [expr {$x + $right + 0.15}] $well $depth]
    }
}

# n-wells: each pfet or tap its own depth, neighbours on one net bridged at the shallower
# depth, and an item between two deeper neighbours filled down to the shallower one so that
# no notch is left
foreach row {p n} {
    set list [lsort -real -index 0 [dict get $wells $row]]
    set count [llength $list]
    set joined {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $list $i] low high well
        lassign [lindex $list [expr {$i + 1}]] next_low next_high next_well
        lappend joined [expr {$well eq $next_well && $next_low - $high < 1.3}]
    }
    for {set i 1} {$i < $count - 1} {incr i} {
        if {![lindex $joined [expr {$i - 1}]] || ![lindex $joined $i]} { continue }
        set before [lindex $list [expr {$i - 1}] 3]
        set after [lindex $list [expr {$i + 1}] 3]
        set depth [lindex $list $i 3]
        lset list $i 3 [expr {max($depth, min($before, $after))}]
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] low high well depth
        set extra {}
        if {$i < $count - 1 && [lindex $joined $i]} {
            lassign [lindex $list [expr {$i + 1}]] next_low next_high next_well next_depth
            set extra [list $high $next_low [expr {min($depth, $next_depth)}]]
        }
        foreach {x1 x2 d} [concat [list $low $high $depth] $extra] {
            if {$x2 <= $x1} { continue }
            if {$row eq "p"} {
                rect nwell $x1 [expr {$y_top - $d - 0.35}] $x2 [expr {$y_top + 0.5}]
            } else {
                rect nwell $x1 [expr {$y_bot - 0.5}] $x2 [expr {$y_bot + $d + 0.35}]
            }
        }
    }
}

# tracks; a crossing pair swaps tracks at the twist, one net jumping in metal3, the other
# jogging in metal2
foreach channel {u d} {
    dict for {net xs} [dict get $spans $channel] {
        if {[track_index $channel $net] < 0} { continue }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set list [dict get $twisted $channel]
        if {![dict exists $list $net]} {
            set yt [track_y $channel $net]
            # a twin net's upper track breaks into one piece for each group of its terminals
            set pieces [list [list $low $high]]
            if {$channel eq "u" && $net in $twin_nets} {
                set pieces {}
                set sorted [lsort -real $xs]
                set start [lindex $sorted 0]
                foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
                    if {$b - $a > 3.0} {
                        lappend pieces [list [expr {$start - 0.25}] [expr {$a + 0.25}]]
                        set start $b
                    }
                }
                lappend pieces [list [expr {$start - 0.25}] [expr {[lindex $sorted end] + 0.25}]]
            }
            foreach piece $pieces {
                lassign $piece x1 x2
                rect metal2 $x1 [expr {$yt - 0.07}] $x2 [expr {$yt + 0.07}]
            }
            continue
        }
        set y_left [track_y $channel $net [expr {$twist_x - 1}]]
        set y_right [track_y $channel $net [expr {$twist_x + 1}]]
        if {[lindex [dict get $list $net] 2] eq "jump"} {
            set xa [expr {$twist_x - 0.7}]
            set xb [expr {$twist_x + 0.7}]
            rect metal2 $low [expr {$y_left - 0.07}] [expr {$xa + 0.22}] [expr {$y_left + 0.07}]
            rect metal2 [expr {$xb - 0.22}] [expr {$y_right - 0.07}] $high [expr {$y_right + 0.07}]
            pad $xa $y_left 0.22 0.16
            pad $xb $y_right 0.22 0.16
            rect metal3 [expr {$xa - 0.2}] [expr {$y_left - 0.2}] [expr {$xb + 0.2}] [expr {$y_left + 0.2}]
            rect metal3 [expr {$xb - 0.2}] $y_right [expr {$xb + 0.2}] $y_left
            rect metal3 [expr {$xb - 0.2}] [expr {$y_right - 0.2}] [expr {$xb + 0.2}] [expr {$y_right + 0.2}]
            rect via2 [expr {$xa - 0.14}] [expr {$y_left - 0.14}] [expr {$xa + 0.14}] [expr {$y_left + 0.14}]
            rect via2 [expr {$xb - 0.14}] [expr {$y_right - 0.14}] [expr {$xb + 0.14}] [expr {$y_right + 0.14}]
        } else {
            rect metal2 $low [expr {$y_left - 0.07}] [expr {$twist_x + 0.16}] [expr {$y_left + 0.07}]
            rect metal2 [expr {$twist_x - 0.16}] [expr {$y_right - 0.07}] $high [expr {$y_right + 0.07}]
            rect metal2 [expr {$twist_x - 0.16}] [expr {min($y_left, $y_right) - 0.16}] \
                [expr {$twist_x + 0.16}] [expr {max($y_left, $y_right) + 0.16}]
            pad $twist_x $y_left 0.16 0.16
            pad $twist_x $y_right 0.16 0.16
        }
    }
}

# connectors across the band
set drawn_connectors {}
dict for {net x} $connector_x { lappend drawn_connectors [list $net $x] }
lappend drawn_connectors {*}$twin_connectors
foreach item $far_connectors {
    lassign $item net x stub_x
    set y [track_y u $net $x]
    rect metal2 [expr {min($x, $stub_x)}] [expr {$y - 0.07}] [expr {max($x, $stub_x)}] [expr {$y + 0.07}]
    lappend drawn_connectors [list $net $x]
}
foreach item $drawn_connectors {
    lassign $item net x
    set y_up [track_y u $net $x]
    set y_down [track_y d $net $x]
    rect metal3 [expr {$x - 0.15}] [expr {$y_down + 0.2}] [expr {$x + 0.15}] [expr {$y_up - 0.2}]
    foreach y [list $y_up $y_down] {
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach y [list $y_up $y_down] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        pad $x $y 0.22 0.16
    }
}

# well capacitors: bottom plate to vdd, top plate to its well, both from the upper channel
foreach x [list $cap_x1 $cap_x2] well {wellp welln} {
    getcell $cap_cell child 0 0 parent ${x}um ${cap_y}um
    # vdd drops from the plate's right edge, clear of the MIM layer
    set y_vdd [track_y u vdd]
    set xv [expr {$x + 6.2}]
    rect via2 [expr {$xv - 0.14}] [expr {$y_vdd - 0.14}] [expr {$xv + 0.14}] [expr {$y_vdd + 0.14}]
    pad $xv $y_vdd 0.22 0.16

    # The plate's own metal3 is vdd, so the well leaves on metal4 and drops to metal3 1.7 um
    # clear of the MIM layer.
    set xw [expr {$x - 3.0}]
    set y_well [track_y u $well]
    set yv [expr {$cap_y + 7.7}]
    rect metal4 [expr {$xw - 0.3}] [expr {$cap_y + 5.0}] [expr {$xw + 0.3}] [expr {$yv + 0.25}]
    rect via3 [expr {$xw - 0.16}] [expr {$yv - 0.16}] [expr {$xw + 0.16}] [expr {$yv + 0.16}]
    rect metal3 [expr {$xw - 0.25}] [expr {$yv - 0.25}] [expr {$xw + 0.25}] [expr {$y_well + 0.2}]
    rect via2 [expr {$xw - 0.14}] [expr {$y_well - 0.14}] [expr {$xw + 0.14}] [expr {$y_well + 0.14}]
    pad $xw $y_well 0.22 0.16
}

# shared buses, one slice high, so that stacked slices join them
foreach net $shared_nets {
    set x [dict get $bus_x $net]
    rect metal3 [expr {$x - 0.25}] $slice_bottom [expr {$x + 0.25}] $slice_top
    foreach channel {u d} {
        if {[track_index $channel $net] < 0} { continue }
        set yt [track_y $channel $net]
        rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
        rect metal2 [expr {$x - 0.22}] [expr {$yt - 0.16}] [expr {$x + 0.25}] [expr {$yt + 0.16}]
    }
}

set by_row {}
foreach item $pads { dict lappend by_row [lindex $item 0] $item }
dict for {y list} $by_row {
    set previous {}
    foreach item [lsort -real -index 1 $list] {
        lassign $item y_key low high half_y
        if {[llength $previous] && $low > [lindex $previous 0] && $low - [lindex $previous 0] < 0.28} {
            set h [expr {min($half_y, [lindex $previous 1])}]
            rect metal2 [lindex $previous 0] [expr {$y - $h}] $low [expr {$y + $h}]
        }
        if {![llength $previous] || $high > [lindex $previous 0]} { set previous [list $high $half_y] }
    }
}

# slice ports
set slice_ports {inp inn fire outp outn rdy}
for {set i 0} {$i < 10} {incr i} { lappend slice_ports trim$i }
foreach net $slice_ports {
    label_net $net metal2 {*}[port_place $net]
}
foreach net $shared_nets {
    label_net $net metal3 [dict get $bus_x $net] [expr {$slice_bottom + 0.5}]
}

# bank: six slices stacked, slice k on comparator k
load bank
box 0 0 0 0
for {set k 1} {$k <= $slice_count} {incr k} {
    set y0 [expr {($k - 1) * $slice_height}]
    getcell slice child 0 0 parent 0um ${y0}um
    set names [dict create inp inp$k inn inn$k fire fire$k outp outp$k outn outn$k rdy rdy$k]
    for {set i 0} {$i < 10} {incr i} { dict set names trim$i trim[expr {10 * ($k - 1) + $i}] }
    dict for {net name} $names {
        lassign [port_place $net] x y
        set y [expr {$y0 + $y}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label_net $name metal2 $x $y
    }
}
foreach net $shared_nets {
    set x [dict get $bus_x $net]
    rect metal3 [expr {$x - 0.25}] $slice_bottom [expr {$x + 0.25}] [expr {$slice_bottom + $slice_count * $slice_height}]
    label_net $net metal3 $x [expr {$slice_bottom + 0.5}]
}
gds write $out_dir/bank.gds

# labels of the slices' inner nets for the extraction, named as in the bank schematic
set file [open $out_dir/bank_nets.txt w]
for {set k 1} {$k <= $slice_count} {incr k} {
    set y0 [expr {($k - 1) * $slice_height}]
    dict for {net point} $net_points {
        if {$net in $slice_ports || $net in $shared_nets} { continue }
        lassign $point x y
        puts $file [format "x%d_%s %.3f %.3f" $k $net $x [expr {$y0 + $y}]]
    }
}
close $file
load slice
gds write $out_dir/slice.gds
puts "slice [format %.2f [expr {$row_end + 1.2 + 1.2 * [llength $shared_nets]}]] x [format %.2f $slice_height] um, [dict get $track_count u] + [dict get $track_count d] tracks"
quit -noprompt
