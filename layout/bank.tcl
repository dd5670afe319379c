# Comparator slice and six-slice bank, drawn with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl
# pfets sit in a row above a channel of metal2 tracks, nfets in a row below it, and every device
# has an x range of its own, so each terminal drops a metal1 stub straight onto its net's track.

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
snap internal

# The kit's search path holds cells of other names' owners, so ours are made in memory first.
foreach cell {scratch slice bank} { cellname create $cell }

# sizes, as in slice.sch
set decode_w_p 0.84
set decode_w_n 0.42
set decode_l 0.15
set select_w 6
set tie_w 0.42
set leg_w 0.42
set input_w 2
set input_l 0.3

# drawing pitches in um
set track_pitch 0.6
set slot_gap 0.3
set slice_count 6
set shared_nets {vdd vss pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15}

# slot list
# A slot is {row kind width length drain gate source flip well}; row p is above the channel,
# row n below, and row pn stacks an inverter's two devices on one x range.
set slots {}
proc fet {row type w l d g s {flip 0} {well main}} {
    lappend ::slots [list $row $type $w $l $d $g $s $flip $well]
}
proc tap {row net {well main}} {
    lappend ::slots [list $row tap 0 0 $net $net $net 0 $well]
}
proc gap {width} {
    lappend ::slots [list - gap $width 0 - - - 0 -]
}
proc inverter {in out wp wn l} {
    lappend ::slots [list pn inv $wp $l $out $in "vdd vss" 0 main [list $wp $wn]]
}

# coarse tap select tree
tap p vdd
for {set i 0} {$i < 8} {incr i} {
    set left [expr {$i == 0 ? "vdd" : "tap[expr {2 * $i}]"}]
    fet p pfet $select_w 0.15 sel1_$i trim0 $left
    fet p pfet $select_w 0.15 sel1_$i trim0b tap[expr {2 * $i + 1}]
    if {$i % 2 == 1} { tap p vdd }
}
for {set level 2} {$level <= 4} {incr level} {
    set below [expr {$level - 1}]
    set bit [expr {$level - 1}]
    for {set i 0} {$i < (16 >> $level)} {incr i} {
        set node [expr {$level == 4 ? "tapsel" : "sel${level}_$i"}]
        fet p pfet $select_w 0.15 $node trim$bit sel${below}_[expr {2 * $i}]
        fet p pfet $select_w 0.15 $node trim${bit}b sel${below}_[expr {2 * $i + 1}]
    }
    tap p vdd
}
fet p pfet $select_w 0.15 tapbus pd tapsel
fet p pfet $select_w 0.15 wellp trim4 tapbus
fet p pfet $select_w 0.15 welln trim4b tapbus
tap p vdd
fet p pfet $tie_w 0.15 wellp trim4b vdd
fet p pfet $tie_w 0.15 wellp pdb vdd
fet p pfet $tie_w 0.15 welln trim4 vdd
fet p pfet $tie_w 0.15 welln pdb vdd
tap p vdd
tap n vss

# trim decode and pd inverters, under the well capacitors
set decode_start [llength $slots]
for {set i 0} {$i < 10} {incr i} {
    inverter trim$i trim${i}b $decode_w_p $decode_w_n $decode_l
    if {$i % 3 == 2} { tap p vdd; tap n vss }
}
inverter pd pdb $decode_w_p $decode_w_n $decode_l
tap p vdd
tap n vss

# comparator core, mirrored about the input pair
proc half {side flip} {
    set gain gain$side
    set other [expr {$side eq "p" ? "n" : "p"}]
    set sign [expr {$side eq "p" ? "trim9b" : "trim9"}]
    set signs {}
    set magnitudes {}
    foreach weight {1 2 4 8} bit {5 6 7 8} {
        for {set k 0} {$k < $weight} {incr k} {
            lappend signs [list p pfet $::leg_w 0.15 unit$side$weight $sign fine$side$weight $flip main]
        }
    }
    foreach weight {8 4 2 1} bit {8 7 6 5} {
        for {set k 0} {$k < $weight} {incr k} {
            lappend magnitudes [list p pfet $::leg_w 0.15 fine$side$weight trim${bit}b $gain $flip main]
        }
    }
    set core [list \
        [list p tap 0 0 vdd vdd vdd 0 main] \
        [list n tap 0 0 vss vss vss 0 main] \
        [list p pfet 0.84 0.15 $gain fire vdd $flip main] \
        [list p pfet 4 0.15 stack$side gain$other vdd $flip main] \
        [list p pfet 4 0.15 out$side out$other stack$side $flip main] \
        [list n nfet 0.42 0.15 out$side gain$other vss $flip main] \
        [list n nfet 0.42 0.15 out$side out$other vss $flip main] \
        [list p tap 0 0 vdd vdd vdd 0 main] \
        [list n tap 0 0 vss vss vss 0 main] \
        [list n nfet 5 0.15 $gain first$side vss $flip main] \
        [list n nfet 0.42 0.15 first$side fireb vss $flip main] \
        [list n tap 0 0 vss vss vss 0 main]]
    # sign devices outside, so that the gain node spans only the magnitude switches
    set all [concat $signs [list [list p tap 0 0 vdd vdd vdd 0 main]] $magnitudes $core]
    if {$side eq "n"} { set all [lreverse $all] }
    foreach slot $all { lappend ::slots $slot }
}
half p 0
gap 1.6
# input pair A B B A, dummies outside, tail under the middle island
tap p wellp A
fet p pfet $input_w $input_l wellp wellp wellp 0 A
fet p pfet $input_w $input_l firstp inp tail 0 A
gap 1.6
tap p welln B
fet p pfet $input_w $input_l firstn inn tail 0 B

# ready NOR, its driver and the fire inverter in the nfet row under the middle island
tap n vss
fet n nfet 0.42 0.15 rdyb outp vss
fet n nfet 0.84 0.15 rdy rdyb vss
gap 0.6
tap n vdd tail
fet n pfet 0.84 0.15 stackr outp vdd 0 tail
fet n pfet 1.68 0.15 rdy rdyb vdd 0 tail
fet n pfet 4 0.15 tail fireb vdd 0 tail
fet n pfet 1.68 0.15 fireb fire vdd 1 tail
fet n pfet 0.84 0.15 rdyb outn stackr 1 tail
tap n vdd tail
gap 0.6
fet n nfet 0.84 0.15 fireb fire vss 1
fet n nfet 0.42 0.15 rdyb outn vss 1
tap n vss

fet p pfet $input_w $input_l firstn inn tail 1 B
tap p welln B
gap 1.6
fet p pfet $input_w $input_l firstp inp tail 1 A
fet p pfet $input_w $input_l wellp wellp wellp 1 A
tap p wellp A
gap 1.6
half n 1

tap p vdd
tap n vss

# device cells, one generator call for each size
proc device_cell {type w l} {
    set key $type/$w/$l
    if {[info exists ::device_cells($key)]} { return $::device_cells($key) }
    load scratch
    set before [cellname list children scratch]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 scratch_device w $w l $l nf 1 \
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

# x placement
proc extents {slot} {
    lassign $slot row kind w l d g s flip well
    switch $kind {
        gap { return [list 0 $w] }
        tap { return {0.4 0.4} }
    }
    set pad [expr {$l / 2 + 0.765}]
    set diff [expr {$l / 2 + 0.305}]
    if {$d eq "tail"} { return [list $pad $pad] }
    return [expr {$flip ? [list $diff $pad] : [list $pad $diff]}]
}

set cursor 0.0
set centers {}
foreach slot $slots {
    lassign [extents $slot] left right
    set x [expr {$cursor + $left}]
    lappend centers $x
    set cursor [expr {$x + $right + $slot_gap}]
}
set row_end $cursor
foreach slot $slots x $centers {
    if {[lindex $slot 1] eq "pfet" && [lindex $slot 4] eq "tail"} { set axis $x }
}

# terminal columns: {x row net}
proc columns {slot x} {
    lassign $slot row kind w l d g s flip well
    if {$kind eq "gap"} { return {} }
    if {$kind eq "tap"} { return [list [list $x $row $d]] }
    set side [expr {$flip ? -1 : 1}]
    set xs [expr {$x - $side * ($l / 2 + 0.145)}]
    set xd [expr {$x + $side * ($l / 2 + 0.145)}]
    set xg [expr {$x - $side * ($l / 2 + 0.6)}]
    if {$kind eq "inv"} {
        return [list [list $xs p vdd] [list $xs n vss] [list $xd p $d] [list $xd n $d] \
                    [list $xg p $g] [list $xg n $g]]
    }
    return [list [list $xs $row $s] [list $xd $row $d] [list $xg $row $g]]
}

set all_columns {}
foreach slot $slots x $centers {
    foreach column [columns $slot $x] { lappend all_columns $column }
}

# well capacitors over the decode inverters
set cap_x1 [expr {[lindex $centers $decode_start] + 6.0}]
set cap_x2 [expr {$cap_x1 + 15.5}]
set cap_links [list [list $cap_x1 wellp [expr {$cap_x1 - 3.0}]] [list $cap_x1 vdd [expr {$cap_x1 + 3.0}]] \
                    [list $cap_x2 welln [expr {$cap_x2 - 3.0}]] [list $cap_x2 vdd [expr {$cap_x2 + 3.0}]]]

# buses for the nets that every slice shares, left of the rows
set bus_x {}
set index 0
foreach net $shared_nets {
    dict set bus_x $net [expr {-1.2 - 1.2 * $index}]
    incr index
}

# net spans
set spans {}
foreach column $all_columns {
    lassign $column x row net
    dict lappend spans $net $x
}
foreach link $cap_links {
    lassign $link cap net x
    dict lappend spans $net $x
}
foreach net $shared_nets {
    dict lappend spans $net [dict get $bus_x $net]
}

# track assignment
# The two comparator sides see the same neighbours. A pair that crosses the axis gets two tracks
# of one span with a shield between them and outside them, and swaps tracks at the axis, so that
# each side's stubs land on the nearer track. A pair that stays on its own side shares one track.
# Pairs with mostly pfet terminals sit at the top among vdd shields, those with mostly nfet
# terminals at the bottom among vss shields, each with an empty track on either side, and the
# rest are packed left edge first between them, with vdd on top and vss at the bottom so that a
# stacked inverter's two source stubs never cross.
set top_pairs {{gainp gainn} {inp inn}}
set bottom_pairs {{firstp firstn} {outp outn}}
set side_pairs {{stackp stackn} {finep8 finen8} {finep4 finen4} {finep2 finen2} {finep1 finen1}
                {unitp8 unitn8} {unitp4 unitn4} {unitp2 unitn2}}
set top_singles {tail fire}
set bottom_singles {fireb}
set track_of [dict create vdd 0]
set twisted {}
set shields {}
set next 1

proc spaced {net} {
    dict set ::track_of $net [expr {$::next + 1}]
    incr ::next 2
}
proc shield {supply kind} {
    lappend ::shields [list [expr {$::next + 1}] $supply $kind]
    incr ::next 2
}
proc twist {pair supply} {
    lassign $pair first second
    set both [concat [dict get $::spans $first] [dict get $::spans $second]]
    dict set ::spans $first $both
    dict set ::spans $second $both
    spaced $first
    shield $supply split
    spaced $second
    set upper [dict get $::track_of $first]
    set lower [dict get $::track_of $second]
    dict set ::twisted $first [list $upper $lower jump]
    dict set ::twisted $second [list $lower $upper jog]
}

foreach pair $top_pairs {
    twist $pair vdd
    shield vdd whole
}
foreach net $top_singles { spaced $net }
incr next
foreach pair $side_pairs {
    foreach net $pair { dict set track_of $net $next }
    incr next
}
lappend shields [list $next vdd whole]
incr next

set track_end {}
set order {}
dict for {net xs} $spans {
    if {[dict exists $track_of $net] || $net eq "vss"} { continue }
    if {[llength $xs] < 2} { continue }
    if {$net in [concat {*}$bottom_pairs $bottom_singles]} { continue }
    lappend order [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
}
foreach item [lsort -real -index 0 $order] {
    lassign $item low high net
    set chosen -1
    for {set t 0} {$t < [llength $track_end]} {incr t} {
        if {[lindex $track_end $t] + 0.8 < $low} { set chosen $t; break }
    }
    if {$chosen < 0} {
        set chosen [llength $track_end]
        lappend track_end $high
    } else {
        lset track_end $chosen $high
    }
    dict set track_of $net [expr {$next + $chosen}]
}
incr next [expr {[llength $track_end] - 1}]

shield vss whole
foreach net $bottom_singles { spaced $net }
foreach pair $bottom_pairs {
    shield vss whole
    twist $pair vss
}
incr next 2
dict set track_of vss $next
set track_count [expr {$next + 1}]

# rows
set max_n 5.0
set max_p 6.0
set y_n 0.0
set channel_low [expr {$y_n + 0.9}]
set y_p [expr {$channel_low + 0.3 + ($track_count - 1) * $track_pitch + 0.3 + 0.9}]
proc track_y {net {x -1e9}} {
    set t [dict get $::track_of $net]
    if {[dict exists $::twisted $net]} {
        lassign [dict get $::twisted $net] left right
        set t [expr {$x < $::axis ? $left : $right}]
    }
    return [expr {$::y_p - 1.2 - $t * $::track_pitch}]
}
set cap_y [expr {$y_p + 6.0}]
set slice_bottom [expr {$y_n - $max_n - 1.2}]
set slice_top [expr {max($y_p + $max_p + 0.5, $cap_y + 6.93) + 1.2}]
set slice_height [expr {$slice_top - $slice_bottom}]

# drawing helpers
proc stub {x row net yfrom} {
    if {![dict exists $::track_of $net]} { return }
    set yt [track_y $net $x]
    if {$row eq "p"} {
        rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.16}] [expr {$x + 0.13}] $yfrom
    } else {
        rect metal1 [expr {$x - 0.13}] $yfrom [expr {$x + 0.13}] [expr {$yt + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$yt - 0.13}] [expr {$x + 0.13}] [expr {$yt + 0.13}]
}

proc draw_fet {row type w l x d g s flip} {
    set up [expr {$row eq "p" ? 1 : -1}]
    set edge [expr {$row eq "p" ? $::y_p : $::y_n}]
    set cy [expr {$edge + $up * $w / 2.0}]
    getcell [device_cell $type $w $l] child 0 0 parent ${x}um ${cy}um
    set side [expr {$flip ? -1 : 1}]

    # source and drain contacts up to metal1
    foreach net [list $s $d] sign {-1 1} {
        set xc [expr {$x + $sign * $side * ($l / 2 + 0.145)}]
        set y1 [expr {$cy - $w / 2.0 + 0.06}]
        set y2 [expr {$cy + $w / 2.0 - 0.06}]
        rect viali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect metal1 [expr {$xc - 0.115}] [expr {$y1 - 0.06}] [expr {$xc + 0.115}] [expr {$y2 + 0.06}]
        stub $xc $row $net [expr {$edge + $up * 0.1}]
    }

    # gate contact beside the source, on the channel side
    set xg [expr {$x - $side * ($l / 2 + 0.6)}]
    set yc [expr {$edge - $up * 0.365}]
    set bar_near [expr {$edge - $up * 0.2}]
    set bar_far [expr {$edge - $up * 0.53}]
    set gate_end [expr {$edge - $up * 0.05}]
    rect poly [expr {$x - $l / 2}] [expr {min($gate_end, $bar_near)}] [expr {$x + $l / 2}] [expr {max($gate_end, $bar_near)}]
    rect poly [expr {min($xg - 0.165, $x - $l / 2)}] [expr {min($bar_near, $bar_far)}] \
              [expr {max($xg + 0.165, $x + $l / 2)}] [expr {max($bar_near, $bar_far)}]
    rect pc [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    rect locali [expr {$xg - 0.165}] [expr {$yc - 0.165}] [expr {$xg + 0.165}] [expr {$yc + 0.165}]
    rect viali [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    rect metal1 [expr {$xg - 0.145}] [expr {$yc - 0.145}] [expr {$xg + 0.145}] [expr {$yc + 0.145}]
    stub $xg $row $g $yc
}

proc draw_tap {row net x} {
    if {$row eq "p"} {
        set y1 $::y_p
        set y2 [expr {$::y_p + 0.41}]
        set yfrom [expr {$::y_p + 0.35}]
    } else {
        set y1 [expr {$::y_n - 0.41}]
        set y2 $::y_n
        set yfrom [expr {$::y_n - 0.35}]
    }
    set well [expr {$row eq "p" || $net ne "vss" ? "n" : "p"}]
    rect ${well}subdiff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect ${well}subdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
    stub $x $row $net $yfrom
    set supply [expr {$row eq "p" ? "vdd" : "vss"}]
    if {$net ne $supply} { return }
    foreach shield $::shields {
        lassign $shield t shield_supply
        if {$shield_supply ne $supply} { continue }
        set y [expr {$::y_p - 1.2 - $t * $::track_pitch}]
        if {$row eq "p"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $yfrom
        } else {
            rect metal1 [expr {$x - 0.13}] $yfrom [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc label_net {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# device cells first, since each generator call works in a scratch cell
foreach slot $slots {
    lassign $slot row kind w l
    switch $kind {
        inv {
            lassign [lindex $slot 9] wp wn
            device_cell pfet $wp $l
            device_cell nfet $wn $l
        }
        pfet - nfet { device_cell $kind $w $l }
    }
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

set wells {}
foreach slot $slots x $centers {
    lassign $slot row kind w l d g s flip well
    switch $kind {
        gap { continue }
        tap { draw_tap $row $d $x }
        inv {
            lassign [lindex $slot 9] wp wn
            draw_fet p pfet $wp $l $x $d $g vdd 0
            draw_fet n nfet $wn $l $x $d $g vss 0
        }
        default { draw_fet $row $kind $w $l $x $d $g $s $flip }
    }
    if {$row in {p pn} || $well eq "tail"} {
        set half [expr {$kind eq "tap" ? 0.4 : $l / 2 + 0.5}]
        dict lappend wells $well [expr {$x - $half}] [expr {$x + $half}]
    }
}

# n-wells: the main well at vdd, the two input islands and the tail's own well
set islands {}
foreach tag {A B tail} {
    set xs [dict get $wells $tag]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$tag eq "A"} {
        # the two A islands lie either side of B
        set middle [expr {([tcl::mathfunc::min {*}[dict get $wells B]] + [tcl::mathfunc::max {*}[dict get $wells B]]) / 2}]
        set left {}
        set right {}
        foreach x $xs { if {$x < $middle} { lappend left $x } else { lappend right $x } }
        lappend islands [list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$left] p]
        lappend islands [list [tcl::mathfunc::min {*}$right] [tcl::mathfunc::max {*}$right] p]
    } elseif {$tag eq "B"} {
        lappend islands [list $low $high p]
    } else {
        rect nwell $low [expr {$y_n - 4.0 - 0.35}] $high [expr {$y_n + 0.35}]
    }
}
foreach island $islands {
    lassign $island low high
    rect nwell $low [expr {$y_p - 0.35}] $high [expr {$y_p + $max_p + 0.35}]
}
set main [dict get $wells main]
set island_low [tcl::mathfunc::min {*}[lmap i $islands {lindex $i 0}]]
set island_high [tcl::mathfunc::max {*}[lmap i $islands {lindex $i 1}]]
set left_main {}
set right_main {}
foreach x $main {
    if {$x < $island_low} { lappend left_main $x }
    if {$x > $island_high} { lappend right_main $x }
}
foreach part [list $left_main $right_main] {
    rect nwell [tcl::mathfunc::min {*}$part] [expr {$y_p - 0.35}] [tcl::mathfunc::max {*}$part] [expr {$y_p + $max_p + 0.35}]
}

# tracks
dict for {net xs} $spans {
    if {![dict exists $track_of $net]} { continue }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {![dict exists $twisted $net]} {
        set yt [track_y $net]
        rect metal2 $low [expr {$yt - 0.16}] $high [expr {$yt + 0.16}]
        continue
    }

    # crossing at the axis: one net jumps in metal3, its partner jogs in metal2
    set y_left [track_y $net [expr {$axis - 1}]]
    set y_right [track_y $net [expr {$axis + 1}]]
    if {[lindex [dict get $twisted $net] 2] eq "jump"} {
        set xa [expr {$axis - 0.7}]
        set xb [expr {$axis + 0.7}]
        rect metal2 $low [expr {$y_left - 0.16}] [expr {$xa + 0.2}] [expr {$y_left + 0.16}]
        rect metal2 [expr {$xb - 0.2}] [expr {$y_right - 0.16}] $high [expr {$y_right + 0.16}]
        rect metal3 [expr {$xa - 0.2}] [expr {$y_left - 0.2}] [expr {$xb + 0.2}] [expr {$y_left + 0.2}]
        rect metal3 [expr {$xb - 0.2}] [expr {$y_right - 0.2}] [expr {$xb + 0.2}] [expr {$y_left + 0.2}]
        rect via2 [expr {$xa - 0.14}] [expr {$y_left - 0.14}] [expr {$xa + 0.14}] [expr {$y_left + 0.14}]
        rect via2 [expr {$xb - 0.14}] [expr {$y_right - 0.14}] [expr {$xb + 0.14}] [expr {$y_right + 0.14}]
    } else {
        rect metal2 $low [expr {$y_left - 0.16}] [expr {$axis + 0.16}] [expr {$y_left + 0.16}]
        rect metal2 [expr {$axis - 0.16}] [expr {$y_right - 0.16}] $high [expr {$y_right + 0.16}]
        rect metal2 [expr {$axis - 0.16}] [expr {min($y_left, $y_right)}] [expr {$axis + 0.16}] [expr {max($y_left, $y_right)}]
    }
}

# shields, tied by the taps of their own row; the one between a pair's tracks opens at the axis
foreach shield $shields {
    lassign $shield t supply kind
    set y [expr {$y_p - 1.2 - $t * $track_pitch}]
    if {$kind eq "whole"} {
        rect metal2 0 [expr {$y - 0.16}] $row_end [expr {$y + 0.16}]
    } else {
        rect metal2 0 [expr {$y - 0.16}] [expr {$axis - 1.2}] [expr {$y + 0.16}]
        rect metal2 [expr {$axis + 1.2}] [expr {$y - 0.16}] $row_end [expr {$y + 0.16}]
    }
}

# well capacitors: bottom plate to vdd, top plate to its well
foreach link $cap_links {
    lassign $link cap net x
    set yt [track_y $net]
    if {$net eq "vdd"} {
        rect metal3 [expr {$x - 0.2}] [expr {$yt - 0.2}] [expr {$x + 0.2}] [expr {$cap_y - 6.0}]
    } else {
        set yv [expr {$cap_y - 7.7}]
        rect metal4 [expr {$x - 0.3}] [expr {$yv - 0.25}] [expr {$x + 0.3}] [expr {$cap_y - 5.0}]
        rect via3 [expr {$x - 0.16}] [expr {$yv - 0.16}] [expr {$x + 0.16}] [expr {$yv + 0.16}]
        rect metal3 [expr {$x - 0.25}] [expr {$yt - 0.2}] [expr {$x + 0.25}] [expr {$yv + 0.25}]
    }
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    rect metal2 [expr {$x - 0.22}] [expr {$yt - 0.16}] [expr {$x + 0.22}] [expr {$yt + 0.16}]
}
foreach x [list $cap_x1 $cap_x2] {
    getcell $cap_cell child 0 0 parent ${x}um ${cap_y}um
}

# shared buses, one slice high, so that stacked slices join them
foreach net $shared_nets {
    set x [dict get $bus_x $net]
    set yt [track_y $net]
    rect metal3 [expr {$x - 0.25}] $slice_bottom [expr {$x + 0.25}] $slice_top
    rect via2 [expr {$x - 0.14}] [expr {$yt - 0.14}] [expr {$x + 0.14}] [expr {$yt + 0.14}]
    rect metal2 [expr {$x - 0.22}] [expr {$yt - 0.16}] [expr {$x + 0.25}] [expr {$yt + 0.16}]
}

# slice ports
set slice_ports {inp inn fire outp outn rdy}
for {set i 0} {$i < 10} {incr i} { lappend slice_ports trim$i }
foreach net $slice_ports {
    set x [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] + 0.05}]
    label_net $net metal2 $x [track_y $net $x]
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
        set x [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] + 0.05}]
        set y [expr {$y0 + [track_y $net $x]}]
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
load slice
gds write $out_dir/slice.gds
puts "slice [format %.2f [expr {$row_end + 1.2 + 1.2 * [llength $shared_nets]}]] x [format %.2f $slice_height] um, $track_count tracks"
quit -noprompt
