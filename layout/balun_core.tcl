# run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/balun_core.tcl
# coordinates are in um, on a 5 nm grid, with x = 0 on the core's axis between the splitting OTAs

snap internal

proc i {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# via1 under a horizontal met2 track, on a vertical met1 stripe
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a horizontal met1 strap
proc via1h {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 from a horizontal met2 track to a vertical met3 wire
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met2 to met4 in one place, on a met3 pad of the minimum area
proc via23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via4 {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# horizontal met2 track and vertical met3 wire, given by their centre lines
proc track {x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc riser {x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one generated device with its origin at (x, y)
proc device {name type x y args} {
    return [turned $name $type 0 $x $y {*}$args]
}

# the same, turned clockwise by 90, 180 or 270 degrees
proc turned {name type angle x y args} {
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    box 0 0 0 0
    if {$angle == 0} {
        getcell $cell child 0 0 parent [i $x] [i $y]
    } else {
        getcell $cell $angle child 0 0 parent [i $x] [i $y]
    }
    identify $name
    return $cell
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}

proc tag {name layer x y} {
    box [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# tap rings on their contact centre lines, with a closed met1 ring over the contacts
proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a + 0.35}] [expr {$b - 0.085}] [expr {$c - 0.35}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.35}] [expr {$c + 0.085}] [expr {$d - 0.35}]
    }
}
proc tap_row {x1 x2 y} {
    box [i [expr {$x1 + 0.8}]] [i [expr {$y - 0.085}]] [i [expr {$x2 - 0.8}]] [i [expr {$y + 0.085}]]
    sky130::subconn_draw
    rect mcon [expr {$x1 + 0.85}] [expr {$y - 0.085}] [expr {$x2 - 0.85}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
proc vss_ring {x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}
proc vdd_ring {x1 y1 x2 y2} {
    box [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::nwell_draw
    ring_metal $x1 $y1 $x2 $y2
}

cellname create balun_core
load balun_core
snap internal

# tail group: every device on vbn, the dac switches and the bias tree, drawn under the pairs
namespace eval tails {
    variable ox 0
    variable oy 0
    variable reach
    variable serial

    # x is measured from the group's axis and y from its bottom edge
    variable width 80.0
    variable height 36.2
    variable ring_x 34.6

    variable split_rows {29.85 26.65}
    variable load_rows {23.45 15.75}
    variable dac_row 20.25
    variable switch_row 11.85
    variable ring_lines {9.6 14.1 17.3 21.8 25.0 28.2 31.4}

    # inner edge of each dac's switches, clear of the bias devices between
    variable switch_x 12.2

    # mode switches at the left end of the bias devices, each under its gate wire
    variable mode_x {off -11.0 lp_on -10.0 lp_off -9.0}

    # inverter rings (p-tap above, n-well below) and the bias mirror's n-well, as bottom and top lines
    variable invn_ring {8.0 9.6}
    variable invp_ring {5.05 7.05}
    variable mirror_ring {3.4 8.6}
    variable invn_inner 7.6
    variable invp_inner 8.3
    variable invp_outer 33.8
    variable mirror_half 6.3

    variable buses {tail_p 35.95 split_p_tail 34.95 split_n_tail 33.95 tail_n 32.95 vbn 31.95}
    variable vss_y 2.3
    variable vdd_y 0.9

    variable columns {seg0 0 seg1 1 seg2 2 seg3 3 vbn 4 split 5 tail 6 vdd 7}
}

proc tails::paint {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}

proc tails::erase_rect {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    box [i [expr {$x1 + $ox}]] [i [expr {$y1 + $oy}]] [i [expr {$x2 + $ox}]] [i [expr {$y2 + $oy}]]
    erase $layer
}

proc tails::place {name type x y args} {
    variable ox
    variable oy
    device $name sky130_fd_pr__$type [expr {$x + $ox}] [expr {$y + $oy}] {*}$args
}

proc tails::ring {kind x1 y1 x2 y2} {
    variable ox
    variable oy
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    ${kind}_ring [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}

proc tails::net_label {name x y layer} {
    variable ox
    variable oy
    box [i [expr {$x + $ox}]] [i [expr {$y + $oy}]] [i [expr {$x + $ox}]] [i [expr {$y + $oy}]]
    label $name c $layer
}

proc tails::next_name {prefix} {
    variable serial
    if {![info exists serial($prefix)]} {
        set serial($prefix) 0
    }
    return ${prefix}_[incr serial($prefix)]
}

# vias
proc tails::via_track {x y} {
    variable ox
    variable oy
    via1 [expr {$x + $ox}] [expr {$y + $oy}]
}

proc tails::via_met3 {x y} {
    variable ox
    variable oy
    via2 [expr {$x + $ox}] [expr {$y + $oy}]
}

# via1 on a horizontal met1 strap, with met2 leaving along the strap or across it
proc tails::via_strap {x y {leave along}} {
    paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    if {$leave eq "along"} {
        paint metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        paint metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tails::stack {x y} {
    paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via_met3 $x $y
}

# wires
proc tails::track {y x1 x2 {height 0.3}} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint metal2 [expr {$x1 - 0.16}] [expr {$y - $height / 2}] [expr {$x2 + 0.16}] [expr {$y + $height / 2}]
}

proc tails::stripe {x y1 y2} {
    paint metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc tails::wire3 {x y1 y2} {
    paint metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc tails::jumper {x y1 y2} {
    paint metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# side columns, met1 outside the rings, drawn once every attach point is known
proc tails::column_x {side name} {
    variable columns
    variable ring_x
    return [expr {$side * ($ring_x + 0.8 + 0.6 * [dict get $columns $name])}]
}

proc tails::attach {side name y {from {}} {height 0.3}} {
    variable reach
    set x [column_x $side $name]
    if {$from ne ""} {
        track $y $from $x $height
    }
    via_track $x $y
    lappend reach($side,$name) $y
}

proc tails::draw_columns {} {
    variable reach
    foreach key [array names reach] {
        lassign [split $key ,] side name
        set ys [lsort -real $reach($key)]
        set x [column_x $side $name]
        paint metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] \
            [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
    }
}

# far end of a track that leaves towards side
proc tails::far_end {side xs} {
    set xs [lsort -real $xs]
    return [expr {$side < 0 ? [lindex $xs end] : [lindex $xs 0]}]
}

# l 0.5 dummy with its gate contacted on top and every terminal at vss
proc tails::dummy {x yo nf ring_y} {
    place [next_name dummy] nfet_01v8 $x $yo w 2 l 0.5 nf $nf guard 0 botc 0
    set half [expr {$nf == 1 ? 0.51 : 0.905}]
    paint metal1 [expr {$x - $half}] [expr {$yo + 0.745}] [expr {$x + $half}] [expr {$yo + 1.235}]
    for {set j 0} {$j <= $nf} {incr j} {
        stripe [expr {$x + 0.79 * ($j - $nf / 2.0)}] $ring_y [expr {$yo - 1.0}]
    }
}

# top gate pads of a row joined on met1 and taken out to vbn on both sides
proc tails::gate_strap {yo half_length} {
    paint metal1 [expr {-$half_length}] [expr {$yo + 1.005}] $half_length [expr {$yo + 1.295}]
    foreach side {-1 1} {
        set x [expr {$side * ($half_length - 0.3)}]
        via_strap $x [expr {$yo + 1.15}]
        paint metal2 $x [expr {$yo + 0.99}] [column_x $side vbn] [expr {$yo + 1.31}]
        attach $side vbn [expr {$yo + 1.15}]
    }
}

# row of 8-finger tail units; order lists p or n for each unit from left to right
proc tails::unit_row {yo order prefix column} {
    set ring_y [expr {$yo - 1.65}]
    set count [llength $order]
    set first [expr {-3.5 * ($count - 1)}]
    set slot(p) [expr {$yo + 0.295}]
    set slot(n) [expr {$yo - 0.605}]
    set extent(p) {}
    set extent(n) {}

    for {set k 0} {$k < $count} {incr k} {
        set side [lindex $order $k]
        set x [expr {$first + 7.0 * $k}]
        place [next_name ${prefix}_$side] nfet_01v8 $x $yo w 2 l 0.5 nf 8 guard 0 botc 0
        for {set j 0} {$j <= 8} {incr j} {
            set stripe_x [expr {$x - 3.16 + 0.79 * $j}]
            if {$j % 2 == 0} {
                stripe $stripe_x $ring_y [expr {$yo - 1.0}]
            } else {
                via_track $stripe_x $slot($side)
                lappend extent($side) $stripe_x
            }
        }
    }

    set dummy_x [expr {-$first + 3.305 + 0.4 + 0.935}]
    dummy [expr {-$dummy_x}] $yo 2 $ring_y
    dummy $dummy_x $yo 2 $ring_y

    gate_strap $yo [expr {-$first + 2.995}]

    attach -1 $column $slot(p) [far_end -1 $extent(p)]
    attach 1 $column $slot(n) [far_end 1 $extent(n)]
}

# eighths of both dacs around the bias reference
proc tails::dac_row {} {
    variable dac_row
    set yo $dac_row
    set ring_y [expr {$yo - 2.95}]

    # drain slots; the bit-0 slot is shared by seg0 on each side and ncopy in the middle
    set slot {0p 0.535 0n 0.535 3p 0.075 3n -0.385 2p -0.845 2n -1.6 1p -2.06 1n -2.52}
    set pattern {3p 3n 3n 3p 2p 2n 2n 2p 3p 3n 3n 3p 1p 1n 0p}

    foreach side {-1 1} {
        set position 0
        foreach segment $pattern {
            set bit [string index $segment 0]
            set dac [string index $segment 1]
            if {$side > 0} {
                set dac [expr {$dac eq "p" ? "n" : "p"}]
            }
            set x [expr {$side * (3.06 + 1.4 * $position)}]
            incr position
            place [next_name dac_${dac}_seg$bit] nfet_01v8 $x $yo w 2 l 0.5 nf 1 guard 0 botc 0

            # the drain is the stripe away from the axis
            set drain_x [expr {$x + $side * 0.395}]
            set source_x [expr {$x - $side * 0.395}]
            set y [expr {$yo + [dict get $slot $bit$dac]}]
            stripe $source_x $ring_y [expr {$yo - 1.0}]
            if {$y < $yo - 1.0} {
                stripe $drain_x $y [expr {$yo - 1.0}]
            }
            via_track $drain_x $y
            lappend extent($bit$dac) $drain_x
        }
    }
    foreach side {-1 1} {
        dummy [expr {$side * (3.06 + 1.4 * 15)}] $yo 1 $ring_y
    }

    # segment tracks out to their columns, p to the left and n to the right
    foreach {key offset} $slot {
        set bit [string index $key 0]
        set side [expr {[string index $key 1] eq "p" ? -1 : 1}]
        attach $side seg$bit [expr {$yo + $offset}] [far_end $side $extent($key)] 0.26
    }

    # bias copy (xm3), drains on ncopy; its 2.08 um fingers sit 0.04 um lower so that its
    # gate pads line up with the eighths' strap
    set copy_y [expr {$yo - 0.04}]
    place bias_copy nfet_01v8 0 $copy_y w 2.08 l 0.5 nf 5 guard 0 botc 0
    set ncopy_y [expr {$yo + 0.535}]
    for {set j 0} {$j <= 5} {incr j} {
        set x [expr {-1.975 + 0.79 * $j}]
        if {$j % 2 == 0} {
            stripe $x $ring_y [expr {$copy_y - 1.0}]
        } else {
            via_track $x $ncopy_y
        }
    }
    track $ncopy_y -1.185 1.975 0.26

    gate_strap $yo [expr {3.06 + 1.4 * 14 + 0.23}]

    # vbn and ncopy leave the row on met3 for the bias devices below
    stack -0.9 [expr {$yo + 1.15}]
    via_met3 0.9 $ncopy_y
}

# switch geometry: l 0.15, 3 um fingers, gate pads alternating bottom and top
proc tails::half_width {nf} {
    return [expr {$nf == 1 ? 0.365 : 0.24 * $nf + 0.145}]
}

proc tails::stripe_offsets {nf} {
    if {$nf == 1} {
        return {-0.22 0.22}
    }
    set offsets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend offsets [expr {-0.24 * $nf + 0.48 * $j}]
    }
    return $offsets
}

# one switch with its top and bottom gate pads joined through a side bar
proc tails::switch_cell {name x yc nf bar} {
    place $name nfet_01v8 $x $yc w 3 l 0.15 nf $nf guard 0
    set half [half_width $nf]
    set inner [expr {$x + $bar * ($half + 0.13)}]
    set outer [expr {$x + $bar * ($half + 0.36)}]
    set far [expr {$x - $bar * ($half - 0.05)}]
    paint metal1 $outer [expr {$yc - 1.95}] $inner [expr {$yc + 1.89}]
    paint metal1 $outer [expr {$yc + 1.66}] $far [expr {$yc + 1.89}]
    paint metal1 $outer [expr {$yc - 1.95}] $far [expr {$yc - 1.66}]
}

# inverter in the rings below the switch row: input on met3 at x, output on met3 at output_x,
# which rises to the switch row's gate pads; the drain is the stripe towards output_x
proc tails::inverter {name_n name_p x output_x} {
    variable switch_row
    variable invn_ring
    variable invp_ring
    lassign $invn_ring invn_bottom invn_top
    lassign $invp_ring invp_bottom invp_top
    set invn_y [expr {$invn_top - 0.765}]
    set invp_y [expr {$invp_top - 1.0}]
    set gate_y [expr {$switch_row - 1.805}]
    set toward [expr {$output_x > $x ? 1 : -1}]
    set drain_x [expr {$x + $toward * 0.22}]
    set source_x [expr {$x - $toward * 0.22}]

    place $name_n nfet_01v8 $x $invn_y w 0.42 l 0.15 nf 1 guard 0 topc 0
    stripe $source_x [expr {$invn_y + 0.3}] $invn_top
    stack $x [expr {$invn_y - 0.33}]
    via_track $drain_x [expr {$invn_y + 0.155}]
    track [expr {$invn_y + 0.155}] $drain_x $output_x 0.26
    via_met3 $output_x [expr {$invn_y + 0.155}]

    place $name_p pfet_01v8 $x $invp_y w 0.84 l 0.15 nf 1 guard 0 botc 0
    stripe $source_x $invp_bottom [expr {$invp_y - 0.5}]
    stack $x [expr {$invp_y + 0.56}]
    via_track $drain_x [expr {$invp_y - 0.18}]
    track [expr {$invp_y - 0.18}] $drain_x $output_x 0.26
    via_met3 $output_x [expr {$invp_y - 0.18}]

    wire3 $output_x [expr {$invp_y - 0.38}] [expr {$gate_y + 0.2}]
}

# steering switches and inverters of one dac; side -1 is xdac_p, +1 is xdac_n
proc tails::dac_half {side} {
    variable switch_row
    variable switch_x
    variable invn_ring
    variable invp_ring
    variable invn_inner
    variable invp_inner
    variable invp_outer
    variable ring_x
    set yc $switch_row
    lassign $invn_ring invn_bottom invn_top
    lassign $invp_ring invp_bottom invp_top
    set dac [expr {$side < 0 ? "p" : "n"}]
    set slot {vdd 1.15 tail 0.69 seg3 0.23 seg2 -0.23 seg1 -0.69 seg0 -1.15}
    set gate_y [expr {$yc - 1.805}]
    set invn_y [expr {$invn_top - 0.765}]
    set invp_y [expr {$invp_top - 1.0}]
    set edge $switch_x
    set result {}

    for {set bit 0} {$bit < 4} {incr bit} {
        set nf [expr {1 << $bit}]
        set half [half_width $nf]
        set dump_x [expr {$side * ($edge + $half)}]
        set out_x [expr {$side * ($edge + 3 * $half + 0.5)}]
        set edge [expr {$edge + 4 * $half + 1.5}]

        switch_cell dac_${dac}_out$bit $out_x $yc $nf $side
        switch_cell dac_${dac}_dump$bit $dump_x $yc $nf [expr {-$side}]
        set offsets [stripe_offsets $nf]
        for {set j 0} {$j < [llength $offsets]} {incr j} {
            set offset [expr {-$side * [lindex $offsets $j]}]
            if {$j % 2 == 0} {
                set out_net seg$bit
                set dump_net seg$bit
            } else {
                set out_net tail
                set dump_net vdd
            }
            via_track [expr {$out_x + $offset}] [expr {$yc + [dict get $slot $out_net]}]
            via_track [expr {$dump_x + $offset}] [expr {$yc + [dict get $slot $dump_net]}]
            lappend extent($out_net) [expr {$out_x + $offset}]
            lappend extent($dump_net) [expr {$dump_x + $offset}]
        }

        # trim and its inverse on met3, over the out and dump gates
        set trim_x [expr {$out_x - $side * ($half - 0.2)}]
        set inverse_x [expr {$dump_x + $side * ($half - 0.2)}]
        stack $trim_x $gate_y
        stack $inverse_x $gate_y
        inverter dac_${dac}_invn$bit dac_${dac}_invp$bit $trim_x $inverse_x

        if {$dac eq "p"} {
            wire3 $trim_x 0 [expr {$gate_y + 0.2}]
            dict set result trim$bit $trim_x
        } else {
            # xdac_n is held at code 8: bit 3 ties to the n-well ring, the rest to the p-tap ring
            wire3 $trim_x [expr {$invp_y + 0.36}] [expr {$gate_y + 0.2}]
            if {$bit == 3} {
                paint metal1 [expr {$trim_x - 0.16}] [expr {$invp_y + 0.65}] [expr {$trim_x + 0.16}] [expr {$invp_top - 0.1}]
            } else {
                paint metal1 [expr {$trim_x - 0.16}] [expr {$invn_bottom + 0.1}] [expr {$trim_x + 0.16}] [expr {$invn_y - 0.43}]
            }
        }
    }

    foreach net {vdd tail seg3 seg2 seg1 seg0} {
        attach $side $net [expr {$yc + [dict get $slot $net]}] [far_end $side $extent($net)] 0.26
    }

    # inverter rings; the p-tap ring meets the switch row's ring in a tee, where the
    # kit's ring leaves its side contact 0.13 um from the through contact, so that end is cut back
    set tee_x [expr {$side * $invn_inner}]
    ring vss [expr {$side * $ring_x}] $invn_bottom $tee_x $invn_top
    erase_rect psc [expr {$tee_x - 0.1}] [expr {$invn_top - 0.3}] [expr {$tee_x + 0.1}] [expr {$invn_top - 0.1}]
    foreach layer {psd locali} {
        paint $layer [expr {$tee_x - 0.085}] [expr {$invn_top - 0.35}] [expr {$tee_x + 0.085}] [expr {$invn_top - 0.05}]
    }
    ring vdd [expr {$side * $invp_outer}] $invp_bottom [expr {$side * $invp_inner}] $invp_top
    return $result
}

# cascode, copy and diode of the bias tree between the two dacs
proc tails::bias_devices {} {
    variable switch_row
    variable ring_lines
    variable mirror_ring
    variable mirror_half
    variable dac_row
    variable mode_x
    set yc $switch_row
    lassign $ring_lines switch_bottom switch_top
    lassign $mirror_ring mirror_bottom mirror_top
    set vbn_y [expr {$yc + 1.72}]
    set gate_b_y [expr {$yc - 1.72}]
    set vss_y [expr {$yc - 0.65}]
    set nxb_y [expr {$yc - 0.1}]
    set nx_y [expr {$yc + 0.55}]

    # reference (xm1, a) and its power-saving half (xm1b, b) in one ten-finger device with gate pads
    # at both ends: a takes vbn from the strap above, b takes gate_b from the strap below; drains at
    # the even stripes alternate between nx and nxb, so the fingers run a b b a a b b a a b
    set reference_x -4.04
    place bias_reference nfet_01v8 $reference_x $yc w 2.08 l 0.5 nf 10 guard 0
    for {set j 0} {$j <= 10} {incr j} {
        set x [expr {$reference_x - 3.95 + 0.79 * $j}]
        if {$j % 2 == 1} {
            via_track $x $vss_y
        } elseif {$j % 4 == 0} {
            via_track $x $nx_y
        } else {
            via_track $x $nxb_y
        }
    }

    # a pads up to the vbn strap, b pads down to the gate_b strap
    for {set finger 0} {$finger < 10} {incr finger} {
        set x [expr {$reference_x - 3.555 + 0.79 * $finger}]
        set drain [expr {$finger + $finger % 2}]
        if {$drain % 4 == 0} {
            paint metal1 [expr {$x - 0.23}] [expr {$yc + 1.4}] [expr {$x + 0.23}] [expr {$vbn_y - 0.1}]
        } else {
            paint metal1 [expr {$x - 0.23}] [expr {$gate_b_y + 0.1}] [expr {$x + 0.23}] [expr {$yc - 1.4}]
        }
    }
    paint metal1 [expr {$reference_x - 3.265}] [expr {$gate_b_y - 0.15}] [expr {$reference_x + 3.785}] [expr {$gate_b_y + 0.15}]

    # its sources to the ring through a stripe in the gap on the left
    set vss_x [expr {$reference_x - 4.345}]
    stripe $vss_x $switch_bottom [expr {$vss_y + 0.2}]
    via_track $vss_x $vss_y
    track $vss_y $vss_x [expr {$reference_x + 3.16}] 0.26

    # cascodes (xm2, xm2b) in one ten-finger device, gate on vcas at the bottom, drains up into the
    # vbn strap; the sources alternate between nx and nxb as the reference's drains do
    set cascode_x 4.65
    set cascode_y [expr {$yc - 0.1}]
    place bias_cascode nfet_01v8 $cascode_x $cascode_y w 2.08 l 0.5 nf 10 guard 0 topc 0
    for {set j 0} {$j <= 10} {incr j} {
        set x [expr {$cascode_x - 3.95 + 0.79 * $j}]
        if {$j % 2 == 1} {
            stripe $x [expr {$cascode_y + 1.0}] [expr {$vbn_y + 0.15}]
        } elseif {$j % 4 == 0} {
            via_track $x $nx_y
        } else {
            via_track $x $nxb_y
        }
    }
    track $nx_y [expr {$reference_x - 3.95}] [expr {$cascode_x + 2.37}] 0.26
    track $nxb_y [expr {$reference_x - 2.37}] [expr {$cascode_x + 3.95}] 0.26

    mode_switches $vss_x $vbn_y $gate_b_y [expr {$reference_x - 3.1}]
    set strap_left [expr {[dict get $mode_x off] + 0.1}]
    paint metal1 $strap_left [expr {$vbn_y - 0.15}] [expr {$cascode_x + 3.3}] [expr {$vbn_y + 0.15}]
    stack -0.9 $vbn_y
    wire3 -0.9 $vbn_y [expr {$dac_row + 1.15}]

    # diode (xm6) on vcas, sharing the cascodes' bottom gate strap
    set diode_x 10.035
    set diode_y [expr {$yc - 0.3}]
    place bias_diode nfet_01v8 $diode_x $diode_y w 1.8 l 1 nf 1 guard 0 topc 0
    set vcas_y [expr {$cascode_y - 1.19}]
    paint metal1 [expr {$cascode_x - 3.785}] [expr {$cascode_y - 1.335}] [expr {$diode_x + 0.2}] [expr {$cascode_y - 1.045}]
    stripe [expr {$diode_x - 0.645}] [expr {$cascode_y - 1.1}] [expr {$diode_y - 0.7}]
    stripe [expr {$diode_x + 0.645}] [expr {$diode_y + 1.0}] $switch_top

    # mirror (xm4, xm5) in the n-well below, reached by two met2 jumpers
    set mirror_y [expr {$mirror_top - 2.6}]
    place bias_mirror pfet_01v8 -3.0 $mirror_y w 4 l 1 nf 4 guard 0 botc 0
    place bias_output pfet_01v8 3.0 $mirror_y w 4 l 1 nf 4 guard 0 botc 0
    set strap_y [expr {$mirror_y + 2.17}]
    set output_y [expr {$mirror_y - 0.18}]
    paint metal1 -5.415 [expr {$mirror_y + 2.025}] 5.415 [expr {$mirror_y + 2.315}]
    foreach center {-3.0 3.0} {
        for {set j 0} {$j <= 4} {incr j} {
            set x [expr {$center - 2.58 + 1.29 * $j}]
            if {$j % 2 == 0} {
                stripe $x $mirror_bottom [expr {$mirror_y - 2.1}]
            } elseif {$center < 0} {
                stripe $x [expr {$mirror_y + 1.7}] [expr {$mirror_y + 2.1}]
            } else {
                via_track $x $output_y
            }
        }
    }
    track $output_y 1.71 4.29 0.26
    ring vdd -$mirror_half $mirror_bottom $mirror_half $mirror_top

    # ncopy comes down from the copy in the dac row
    stack 0.9 $strap_y
    wire3 0.9 $strap_y [expr {$dac_row + 0.535}]
    set vcas_x 2.4
    via_strap $vcas_x $vcas_y across
    jumper $vcas_x $output_y $vcas_y
}

# mode switches under their gate wires, with the gate pads at the bottom: xoff (en_b) from vbn to
# vss, xlp_on (lp) from vbn to gate_b and xlp_off (lp_b) from gate_b to vss
proc tails::mode_switches {vss_x vbn_y gate_b_y gate_b_x} {
    variable switch_row
    variable ring_lines
    variable mode_x
    set switch_top [lindex $ring_lines 1]
    set gate_y [expr {$switch_row - 1.805}]
    set off_x [dict get $mode_x off]
    set on_x [dict get $mode_x lp_on]
    set lp_off_x [dict get $mode_x lp_off]

    place mode_off nfet_01v8 $off_x [expr {$gate_y + 1.12}] w 2 l 0.15 nf 1 guard 0 topc 0
    place mode_lp_on nfet_01v8 $on_x [expr {$gate_y + 0.62}] w 1 l 0.15 nf 1 guard 0 topc 0
    place mode_lp_off nfet_01v8 $lp_off_x [expr {$gate_y + 0.62}] w 1 l 0.15 nf 1 guard 0 topc 0
    foreach x [list $off_x $on_x $lp_off_x] {
        stack $x $gate_y
    }

    # xoff: vss up to the ring, vbn up to the strap
    stripe [expr {$off_x - 0.22}] [expr {$gate_y + 2.2}] $switch_top
    stripe [expr {$off_x + 0.22}] [expr {$gate_y + 2.2}] [expr {$vbn_y + 0.15}]

    # xlp_on's vbn
    stripe [expr {$on_x - 0.22}] [expr {$gate_y + 1.2}] [expr {$vbn_y + 0.15}]

    # gate_b joins the pair, then crosses on met3 to the reference's lower strap
    set y [expr {$gate_y + 0.805}]
    paint metal1 [expr {$on_x + 0.105}] [expr {$y - 0.13}] [expr {$lp_off_x - 0.105}] [expr {$y + 0.13}]
    set x [expr {($on_x + $lp_off_x) / 2.0}]
    stack $x $y
    paint metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$gate_b_x + 0.15}] [expr {$y + 0.15}]
    wire3 $gate_b_x $gate_b_y $y
    stack $gate_b_x $gate_b_y

    # xlp_off's source across to the reference's vss stripe
    paint metal1 [expr {$lp_off_x + 0.105}] [expr {$gate_y + 0.4}] $vss_x [expr {$gate_y + 0.7}]
}

# en and lp inverters between the bias mirror and the p dac's bit 0; lp goes on up to xlp_on
proc tails::mode_inverters {} {
    variable switch_row
    variable invn_ring
    variable mode_x
    set invn_y [expr {[lindex $invn_ring 1] - 0.765}]
    set gate_y [expr {$switch_row - 1.805}]
    set en_x [expr {[dict get $mode_x off] - 1.0}]
    set lp_x [dict get $mode_x lp_on]
    inverter mode_en_invn mode_en_invp $en_x [dict get $mode_x off]
    inverter mode_lp_invn mode_lp_invp $lp_x [dict get $mode_x lp_off]
    wire3 $en_x 0 [expr {$invn_y - 0.13}]
    wire3 $lp_x 0 [expr {$gate_y + 0.2}]
    return [list en $en_x lp $lp_x]
}

# metal resistor from iref to vbn below the right vbn column, which lands on its top end
proc tails::bias_strap {} {
    variable reach
    set x [column_x 1 vbn]
    set y 6.3
    place bias_strap res_generic_m1 $x $y w 0.5 l 5 guard 0
    lappend reach(1,vbn) [expr {$y + 2.7}]
    stack $x [expr {$y - 2.64}]
    wire3 $x 0 [expr {$y - 2.44}]
    return $x
}

proc tails::um {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc tail_group {x0 y0} {
    set tails::ox [expr {$x0 + $tails::width / 2}]
    set tails::oy $y0
    array unset tails::reach
    array unset tails::serial
    set half [expr {$tails::width / 2}]

    # splitting tails, common centroid over two rows
    lassign $tails::split_rows upper lower
    tails::unit_row $upper {p n p n p n p n} split split
    tails::unit_row $lower {n p n p n p n p} split split

    # load tails above and below the dac row
    lassign $tails::load_rows upper lower
    tails::unit_row $upper {p n p n} load tail
    tails::unit_row $lower {n p n p} load tail
    tails::dac_row

    # switches, inverters and the rest of the bias tree
    set trims [tails::dac_half -1]
    tails::dac_half 1
    tails::bias_devices
    set modes [tails::mode_inverters]

    # one p-tap ring per nfet row, sharing edges
    set lines $tails::ring_lines
    for {set k 0} {$k < [llength $lines] - 1} {incr k} {
        tails::ring vss -$tails::ring_x [lindex $lines $k] $tails::ring_x [lindex $lines [expr {$k + 1}]]
    }

    set iref_x [tails::bias_strap]

    # buses
    set result [dict create width $tails::width height $tails::height]
    foreach {name y} $tails::buses {
        tails::paint metal2 -$half [expr {$y - 0.25}] $half [expr {$y + 0.25}]
        tails::net_label $name 0 $y metal2
        dict set result $name [tails::um [expr {$y0 + $y}]]
    }
    foreach {name y} [list vss $tails::vss_y vdd $tails::vdd_y] {
        tails::paint metal2 -$half [expr {$y - 0.5}] $half [expr {$y + 0.5}]
        tails::net_label $name 0 $y metal2
        dict set result $name [tails::um [expr {$y0 + $y}]]
    }
    foreach side {-1 1} {
        set p [expr {$side < 0}]
        tails::attach $side vbn [dict get $tails::buses vbn]
        tails::attach $side split [dict get $tails::buses [expr {$p ? "split_p_tail" : "split_n_tail"}]]
        tails::attach $side tail [dict get $tails::buses [expr {$p ? "tail_p" : "tail_n"}]]
        tails::attach $side vdd $tails::vdd_y
    }
    tails::draw_columns

    # rails: p-tap ring sides down to vss, n-well rings down to vdd
    lassign $tails::invn_ring invn_bottom
    set invp_bottom [lindex $tails::invp_ring 0]
    set mirror_bottom [lindex $tails::mirror_ring 0]
    foreach side {-1 1} {
        foreach x [list $tails::ring_x $tails::invn_inner] {
            set x [expr {$side * $x}]
            tails::paint metal1 [expr {$x - 0.15}] $tails::vss_y [expr {$x + 0.15}] $invn_bottom
            tails::via_track $x $tails::vss_y
        }
        foreach {x top} [list $tails::invp_outer $invp_bottom $tails::invp_inner $invp_bottom \
                $tails::mirror_half $mirror_bottom] {
            set x [expr {$side * $x}]
            tails::paint metal1 [expr {$x - 0.15}] $tails::vdd_y [expr {$x + 0.15}] $top
            tails::via_track $x $tails::vdd_y
        }
    }

    # pins at the bottom edge
    set pins {}
    foreach bit {3 2 1 0} {
        lappend pins trim$bit [dict get $trims trim$bit]
    }
    lappend pins {*}$modes iref $iref_x
    foreach {name x} $pins {
        set x [expr {$tails::ox + $x}]
        pin $name metal3 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.3}]
        dict set result ${name}_x [tails::um $x]
    }
    return $result
}

# floor plan
set pitch 2.0
set order {A B B A A B B A}
set tails [tail_group -40.0 0.0]
set group_top [dict get $tails height]
set pair_y [expr {$group_top + 8.9}]
set mirror_y [expr {$pair_y + 15.5}]
set decap_y [expr {$mirror_y + 11.6}]

# tracks and the two bias resistors in the gap between the mirror ring and the decaps
set split_y [expr {$mirror_y + 7.0}]
set split_res_y [expr {$mirror_y + 8.1}]
set load_y [expr {$mirror_y + 8.2}]
set bias_res_y [expr {$mirror_y + 9.7}]

# columns: name, centre, pair finger width, device A drain and gate, device B drain and gate, pair source
set columns {
    load_p  -31 10   lp_mirror vcm_load  outp      outp      tail_p
    split_p  -8 6.25 sp_mirror in_g      outp      vcm_split split_p_tail
    split_n   8 6.25 outn      in_g      sn_mirror vcm_split split_n_tail
    load_n   31 10   ln_mirror vcm_load  outn      outn      tail_n
}
set dummies {load_p {-40 -22} split_p {-17} split_n {17} load_n {22 40}}

# track heights inside a row, from the row's centre line
proc lane {net} {
    switch -glob -- $net {
        *_mirror {return 2.0}
        out?     {return -2.0}
        default  {return 0.0}
    }
}

# met1 strap up to met3
proc drop {x y} {
    via1h $x $y
    via2 $x $y
}

# lvt pairs, ABBA ABBA in each column, the two splitting pairs side by side
set straps [dict create]
foreach {name center width drain_a gate_a drain_b gate_b source} $columns {
    set half [expr {$width / 2.0}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$center + ($k - 3.5) * $pitch}]
        if {[lindex $order $k] eq "A"} {
            lassign [list $drain_a $gate_a 1] drain gate side
        } else {
            lassign [list $drain_b $gate_b -1] drain gate side
        }
        device ${name}_pair$k sky130_fd_pr__nfet_01v8_lvt $x $pair_y w $width l 0.35 nf 2 guard 0

        # middle stripe is the drain, so the drain carries half the junction
        via1 $x [expr {$pair_y + [lane $drain]}]
        foreach dx {-0.64 0.64} {
            via1 [expr {$x + $dx}] [expr {$pair_y + [lane $source]}]
        }

        # gate contacts joined above and below, strapped on one side
        foreach s {1 -1} {
            rect metal1 [expr {$x - 0.475}] [expr {$pair_y + $s * ($half + 0.16)}] \
                [expr {$x + 0.475}] [expr {$pair_y + $s * ($half + 0.39)}]
        }
        rect metal1 [expr {$x - 0.15}] [expr {$pair_y + $side * ($half + 0.3)}] \
            [expr {$x + 0.15}] [expr {$pair_y + $side * ($half + 0.9)}]
        dict lappend straps [list $gate $side $half] $x
    }
    foreach net [list $drain_a $drain_b] {
        if {[string match *_mirror $net]} {
            track [expr {$center - 7.8}] [expr {$center + 7.8}] [expr {$pair_y + [lane $net]}]
        }
    }
    track [expr {$center - 7.8}] [expr {$center + 7.8}] $pair_y
}
dict for {key xs} $straps {
    lassign $key gate side half
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.475}] [expr {$pair_y + $side * ($half + 0.675)}] \
        [expr {[lindex $xs end] + 0.475}] [expr {$pair_y + $side * ($half + 0.975)}]
}
set outer_x 47.5
track -$outer_x -0.2 [expr {$pair_y - 2.0}]
track 0.2 $outer_x [expr {$pair_y - 2.0}]

# pair dummies, all terminals to the ring below
foreach {name xs} $dummies {
    set half [expr {[string match load* $name] ? 5.0 : 3.125}]
    foreach x $xs {
        device ${name}_dummy[expr {$x < 0 ? "l" : "r"}] sky130_fd_pr__nfet_01v8_lvt $x $pair_y w [expr {2 * $half}] l 0.35 nf 2 guard 0
        rect metal1 [expr {$x - 0.755}] [expr {$pair_y - $half - 0.39}] [expr {$x + 0.755}] [expr {$pair_y + $half + 0.39}]
        rect metal1 [expr {$x - 0.3}] [expr {$pair_y - 6.9}] [expr {$x + 0.3}] [expr {$pair_y - $half}]
    }
}
vss_ring -42 [expr {$pair_y - 6.9}] 42 [expr {$pair_y + 6.9}]

# pfet mirrors in one n-well, diode A and output B in the same ABBA ABBA order
set mirror_half 4.375
foreach {name center width drain_a gate_a drain_b gate_b source} $columns {
    set mirror [expr {[string match *_mirror $drain_a] ? $drain_a : $drain_b}]
    set out [expr {[string match out? $drain_a] ? $drain_a : $drain_b}]
    set xs {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$center + ($k - 3.5) * $pitch}]
        lappend xs $x
        set drain [expr {[lindex $order $k] eq "A" ? $mirror : $out}]
        device ${name}_mirror$k sky130_fd_pr__pfet_01v8 $x $mirror_y w 8.75 l 0.2 nf 2 guard 0
        via1 $x [expr {$mirror_y + [lane $drain]}]
        foreach dx {-0.49 0.49} {
            via1 [expr {$x + $dx}] $mirror_y
        }

        # short gates take one contact a finger, alternately above and below
        rect metal1 [expr {$x + 0.1}] [expr {$mirror_y + $mirror_half + 0.3}] [expr {$x + 0.39}] [expr {$mirror_y + $mirror_half + 0.85}]
        rect metal1 [expr {$x - 0.39}] [expr {$mirror_y - $mirror_half - 0.85}] [expr {$x - 0.1}] [expr {$mirror_y - $mirror_half - 0.3}]
    }
    foreach side {1 -1} {
        rect metal1 [expr {[lindex $xs 0] - 0.39}] [expr {$mirror_y + $side * ($mirror_half + 0.725)}] \
            [expr {[lindex $xs end] + 0.39}] [expr {$mirror_y + $side * ($mirror_half + 1.025)}]
    }
    track [expr {$center - 7.8}] [expr {$center + 7.8}] [expr {$mirror_y + [lane $mirror]}]
}
track -38.8 -0.2 [expr {$mirror_y - 2.0}]
track 0.2 38.8 [expr {$mirror_y - 2.0}]
track -45.5 45.5 $mirror_y
foreach x {-42 42} {
    via1 $x $mirror_y
}

foreach {name xs} $dummies {
    foreach x $xs {
        device ${name}_mirror_dummy[expr {$x < 0 ? "l" : "r"}] sky130_fd_pr__pfet_01v8 $x $mirror_y w 8.75 l 0.2 nf 2 guard 0
        rect metal1 [expr {$x - 0.605}] [expr {$mirror_y - $mirror_half - 0.435}] [expr {$x + 0.605}] [expr {$mirror_y + $mirror_half + 0.435}]
        rect metal1 [expr {$x - 0.3}] [expr {$mirror_y - 6.2}] [expr {$x + 0.3}] [expr {$mirror_y - $mirror_half}]
    }
}
vdd_ring -42 [expr {$mirror_y - 6.2}] 42 [expr {$mirror_y + 6.2}]

# risers between the pair tracks, the mirror tracks and the tail buses, mirrored about the axis
foreach sign {-1 1} {
    set p [expr {$sign > 0 ? "n" : "p"}]

    # mirror nodes, with both gate straps of the mirror
    foreach x {35 13} {
        set x [expr {$sign * $x}]
        riser $x [expr {$pair_y + 2.0}] [expr {$mirror_y + 5.25}]
        via2 $x [expr {$pair_y + 2.0}]
        via2 $x [expr {$mirror_y + 2.0}]
        drop $x [expr {$mirror_y + 5.25}]
        drop $x [expr {$mirror_y - 5.25}]
    }

    # outputs, the load pair's gates on the way
    set x [expr {$sign * 29}]
    riser $x [expr {$pair_y - 5.825}] [expr {$mirror_y - 2.0}]
    drop $x [expr {$pair_y - 5.825}]
    foreach y [list [expr {$pair_y - 2.0}] [expr {$mirror_y - 2.0}]] {
        via2 $x $y
    }
    set x [expr {$sign * 9}]
    riser $x [expr {$pair_y - 2.0}] [expr {$mirror_y - 2.0}]
    foreach y [list [expr {$pair_y - 2.0}] [expr {$mirror_y - 2.0}]] {
        via2 $x $y
    }

    # tails down to their buses
    foreach {x bus} [list 31 tail_$p 5 split_${p}_tail] {
        set x [expr {$sign * $x}]
        set y [dict get $tails $bus]
        riser $x $y $pair_y
        via2 $x $y
        via2 $x $pair_y
    }

    # vcm_split from the splitting pairs' strap up to the decaps
    set x [expr {$sign * 3}]
    riser $x [expr {$pair_y - 3.95}] $split_y
    drop $x [expr {$pair_y - 3.95}]
    via2 $x $split_y
}

# in rises on met3 to just above the tail group and goes on up to the coupling capacitor on
# met5, over in_g, which comes back down on met4 to the signal gates' strap
set in_turn [expr {$group_top + 1.3}]
riser 0 0 $in_turn
via3 0 $in_turn
via4 0 $in_turn
via1h 0 [expr {$pair_y + 3.95}]
via23 0 [expr {$pair_y + 3.95}]

# vcm_load just off the axis, so that in_g's riser does not lie over it
riser 1 [expr {$pair_y + 5.825}] $load_y
drop 1 [expr {$pair_y + 5.825}]
via2 1 $load_y

# decaps of the vcm filters, under the bias decap and the coupling capacitor
set row_y [list [expr {$decap_y + 6.4}] [expr {$decap_y + 18.9}] [expr {$decap_y + 31.4}] [expr {$decap_y + 43.9}]]
set decap_top [expr {$decap_y + 50.3}]
set decaps {
    0 -25 vcm_in     0 0 vcm_in     0 25 vcm_load
    1 -25 vcm_split  1 0 vcm_split  1 25 vcm_split
    2 -25 vcm_split  2 0 vcm_split  2 25 vcm_split
    3 -25 vcm_split  3 0 vcm_split  3 25 vcm_split
}
set index 0
foreach {row x net} $decaps {
    set y [lindex $row_y $row]
    device decap$index sky130_fd_pr__nfet_01v8 $x $y w 10 l 2 nf 10 guard 0
    incr index
    foreach s {1 -1} {
        rect metal1 [expr {$x - 11.285}] [expr {$y + $s * 5.16}] [expr {$x + 11.285}] [expr {$y + $s * 5.39}]
    }

    # vcm_split takes the upper contacts, vcm_in and vcm_load the lower
    set side [expr {$net eq "vcm_split" ? 1 : -1}]
    for {set dx -10} {$dx <= 10} {incr dx 4} {
        via1h [expr {$x + $dx}] [expr {$y + $side * 5.275}]
    }
}
foreach y $row_y {
    rect metal1 -37.7 [expr {$y - 0.25}] 37.7 [expr {$y + 0.25}]
}

# met2 shields on vss between the contact tracks of the decaps under the coupling capacitor,
# whose lower plate is the in pin
foreach y $row_y {
    foreach x {-25 0} {
        rect metal2 [expr {$x - 11.0}] [expr {$y - 4.7}] [expr {$x + 11.0}] [expr {$y + 4.7}]
        for {set dx -8} {$dx <= 8} {incr dx 4} {
            via1h [expr {$x + $dx}] $y
        }
    }
}

# taps between the rows, so that no decap diffusion lies far from one
foreach y [lrange $row_y 0 2] {
    tap_row -37.7 37.7 [expr {$y + 6.25}]
}
foreach y [lrange $row_y 1 3] {
    track -38.5 36.8 [expr {$y + 5.275}]
}
set in_track_y [expr {[lindex $row_y 0] - 5.275}]
track -35.5 10.5 $in_track_y
track 13.7 38.5 $in_track_y
vss_ring -37.7 $decap_y 37.7 $decap_top

# vcm_split on the left of the decaps, vcm_load on the right
rect metal2 -38.7 [expr {$split_y - 0.2}] -38.3 [expr {[lindex $row_y 3] + 5.475}]
track -38.7 3.2 $split_y
rect metal2 38.3 [expr {$load_y - 0.2}] 38.7 [expr {$decap_y + 3.2}]
track -0.2 38.7 $load_y

# vcm filter resistors, one each side of the decaps, vcm_in's with its foot just below the decap ring
set vcm_y [expr {$decap_top + 1.0}]
set in_foot [expr {$decap_y - 0.8}]
foreach {x net foot} [list -40.5 in $in_foot 40.5 load [expr {$decap_y + 3.0}]] {
    device r_$net sky130_fd_pr__res_high_po_0p69 $x [expr {$foot + 11.0}] l 20 guard 0
    via1 $x [expr {$foot + 22.0}]
    rect metal2 [expr {$x - 0.2}] [expr {$foot + 22.0}] [expr {$x + 0.2}] $vcm_y
}
via1 40.5 [expr {$decap_y + 3.0}]
track 40.5 38.3 [expr {$decap_y + 3.0}]
track -40.7 40.7 $vcm_y

# bias decap over the right of the vcm decaps, where its bottom plate on vss shields the
# vcm_load filter from the input; top plate on vbn
set mim_x 23.2
set mim_y [expr {$decap_y + 18.85}]
turned c_vbn sky130_fd_pr__cap_mim_m3_1 180 $mim_x $mim_y w 38 l 38 wmax 40 lmax 40

# input coupling over the left of them, cc1 (met3 on in, met4 on in_g) under cc2 (met4 on
# in_g, met5 on in) with the contact columns on opposite sides
# cc2's plate sits 0.2 um west of cc1's, so that it covers cc1's top contact and stays 1.34 um
# from cc1's met4 column, which is on in
set cc_x 0.4
set cc_length 57.5
set cc_y [expr {$decap_y - 0.15 + $cc_length / 2.0}]
device cc1 sky130_fd_pr__cap_mim_m3_1 [expr {$cc_x - 21.77}] $cc_y w 45 l $cc_length wmax 60 lmax 60
turned cc2 sky130_fd_pr__cap_mim_m3_2 180 [expr {$cc_x - 24.045}] $cc_y w 45 l $cc_length wmax 60 lmax 60
set cc_bottom [expr {$cc_y - $cc_length / 2.0}]
rect metal5 -0.8 [expr {$in_turn - 0.8}] 0.8 [expr {$cc_bottom + 4.8}]
rect metal4 -0.2 [expr {$pair_y + 3.95}] 0.2 [expr {$cc_bottom - 0.2}]

# cc1's plate on in joins cc2's through its own column
foreach dy {2.0 4.0} {
    via4 [expr {$cc_x + 1.75}] [expr {$cc_bottom + $dy}]
}
rect metal5 -0.8 [expr {$cc_bottom + 1.2}] [expr {$cc_x + 2.55}] [expr {$cc_bottom + 4.8}]

# bias resistors in two rows between the mirror ring and the decaps, their vcm_in heads above
# one another on a met2 riser that goes on to the vcm_in decaps' track and meets vcm_in's filter
# resistor on met1; r_split's west head reaches vcm_split's track and riser
turned r_bias sky130_fd_pr__res_high_po_0p35 90 -11.6 $bias_res_y l 18 guard 0
turned r_split sky130_fd_pr__res_high_po_0p35 90 -29.85 $split_res_y l 14.5 guard 0
via1 -1.6 $bias_res_y
via23 -1.6 $bias_res_y
rect metal4 -1.6 [expr {$bias_res_y - 0.165}] 0.2 [expr {$bias_res_y + 0.165}]
via1 -38.1 $split_res_y
rect metal2 -38.7 [expr {$split_res_y - 0.13}] -38.1 [expr {$split_res_y + 0.13}]
foreach y [list $split_res_y $bias_res_y $in_foot] {
    via1 -21.6 $y
}
rect metal2 -21.8 $split_res_y -21.4 $in_track_y
rect metal1 -40.65 [expr {$in_foot - 0.15}] -21.45 [expr {$in_foot + 0.15}]

# neutralising capacitors in the gap between the pair and mirror rings, mirrored about the axis
# each bottom plate overlaps its output's riser, and one met4 bar takes both top plates to in_g
# at 6.8 um off the axis each plate stays the 1.34 um of capm.11 clear of vcm_split's riser
set neutral_y [expr {$pair_y + 8.1}]
foreach {sign name angle} {-1 cn_p 180 1 cn_n 0} {
    turned $name sky130_fd_pr__cap_mim_m3_1 $angle [expr {$sign * 6.8}] $neutral_y w 2.6 l 2.6
}
rect metal4 -5.2 [expr {$neutral_y - 0.2}] 5.2 [expr {$neutral_y + 0.2}]

# supply rails, reached by the tail group's buses
foreach sign {-1 1} {
    track [expr {$sign * 40}] [expr {$sign * 47.0}] [dict get $tails vss] 1.0
    track [expr {$sign * 40}] [expr {$sign * 45.5}] [dict get $tails vdd] 1.0
}
track 40 43.8 [dict get $tails vbn] 0.5
foreach sign {-1 1} {
    set vss_x [expr {$sign * 46.5}]
    set vdd_x [expr {$sign * 45}]
    # the left rail stops under the coupling capacitor's edge, where cc2's column on in_g lies
    set decap_tie [expr {$sign < 0 ? $decap_y + 0.8 : $decap_y + 14.0}]
    riser $vss_x 0 [expr {$sign < 0 ? $decap_tie + 0.2 : $decap_top}] 1.0
    riser $vdd_x 0 [expr {$mirror_y + 1.0}] 1.0
    foreach dx {-0.25 0.25} {
        via2 [expr {$vss_x + $dx}] [dict get $tails vss]
        via2 [expr {$vdd_x + $dx}] [dict get $tails vdd]
    }
    via2 $vdd_x $mirror_y

    # pair ring and decap ring to vss
    set y [expr {$pair_y - 5.0}]
    via1 [expr {$sign * 42}] $y
    track [expr {$sign * 42}] $vss_x $y
    via2 $vss_x $y
    rect metal1 [expr {$sign * 37.7}] [expr {$decap_tie - 0.15}] $vss_x [expr {$decap_tie + 0.15}]
    drop $vss_x $decap_tie
}

# bias decap's bottom plate to the right vss rail on met3, top plate to vbn on met4
rect metal3 [expr {$mim_x + 19.7}] [expr {$mim_y - 2.0}] 46.0 [expr {$mim_y + 2.0}]
rect metal4 [expr {$mim_x + 19.3}] [expr {$mim_y - 2.0}] 43.8 [expr {$mim_y + 2.0}]
set vbn_y [dict get $tails vbn]
rect metal4 43.2 $vbn_y 43.8 [expr {$mim_y + 2.0}]
rect metal3 43.2 [expr {$vbn_y - 0.3}] 43.8 [expr {$vbn_y + 0.3}]
via3 43.5 $vbn_y
via2 43.5 $vbn_y

# hold switches beside the pair ring, each in its own n-well ring on the vdd rail
# the drain goes down to the output's track and the source up to the load pairs' vcm_load strap
set hold_y [expr {$pair_y + 1.8}]
set en_y 2.5
via3 [dict get $tails en_x] $en_y
rect metal4 -42.665 [expr {$en_y - 0.165}] 42.665 [expr {$en_y + 0.165}]
foreach {sign name angle} {-1 hold_p 90 1 hold_n 270} {
    set x [expr {$sign * 44.0}]
    turned $name sky130_fd_pr__pfet_01v8_lvt $angle $x $hold_y w 1 l 0.35 nf 1 viagb 100
    set ring_x [expr {$x + $sign * 1.33}]
    via1 $ring_x $hold_y
    via2 $ring_x $hold_y

    via1h $x [expr {$hold_y - 0.32}]
    rect metal2 [expr {$x - 0.15}] [expr {$pair_y - 2.0}] [expr {$x + 0.15}] [expr {$hold_y - 0.32}]
    set load_y [expr {$pair_y + 5.825}]
    via1h $x [expr {$hold_y + 0.32}]
    rect metal2 [expr {$x - 0.15}] [expr {$hold_y + 0.32}] [expr {$x + 0.15}] [expr {$load_y + 0.15}]
    track $x [expr {$sign * 38.2}] $load_y 0.3
    via1 [expr {$sign * 38.2}] $load_y

    # en from the bus under the tail group, up on met4 clear of the vbn riser
    set gate_x [expr {$x - $sign * 0.82}]
    set en_x [expr {$sign * 42.5}]
    via1 $gate_x $hold_y
    track $gate_x $en_x $hold_y 0.26
    via23 $en_x $hold_y
    rect metal4 [expr {$en_x - 0.165}] $en_y [expr {$en_x + 0.165}] $hold_y

    # the outer gate contact is unused, and its pad alone is under met1's minimum area
    set outer_x [expr {$x + $sign * 0.82}]
    rect metal1 [expr {$outer_x - 0.115}] [expr {$hold_y - 0.2}] [expr {$outer_x + 0.115}] [expr {$hold_y + 0.2}]
}

# substrate ring round the core, tied to both vss rails
set ring_top [expr {max($vcm_y + 1.5, $cc_y + $cc_length / 2.0 + 1.0)}]
vss_ring -48.5 -1.5 48.5 $ring_top
foreach x {-46.5 46.5} {
    riser $x -1.5 0 1.0
    drop $x -1.5
}

# ports
pin in metal3 -0.25 0 0.25 0.5
pin outp metal2 -47.5 [expr {$pair_y - 2.2}] -47.0 [expr {$pair_y - 1.8}]
pin outn metal2 47.0 [expr {$pair_y - 2.2}] 47.5 [expr {$pair_y - 1.8}]
pin vcm metal2 -0.5 [expr {$vcm_y - 0.2}] 0.5 [expr {$vcm_y + 0.2}]
pin vss metal3 -47.0 0 -46.0 0.5
pin vdd metal3 -45.5 0 -44.5 0.5

# inner nets labelled
foreach {name center width drain_a gate_a drain_b gate_b source} $columns {
    foreach net [list $drain_a $drain_b] {
        if {[string match *_mirror $net]} {
            tag $net metal2 [expr {$center - 7.5}] [expr {$pair_y + 2.0}]
        }
    }
    tag $source metal2 [expr {$center - 7.5}] $pair_y
}
tag vcm_split metal2 -38.5 [expr {$decap_y + 10}]
tag vcm_in metal2 -30 $in_track_y
tag in_g metal2 0 [expr {$pair_y + 3.95}]
tag vcm_load metal2 38.5 [expr {$decap_y + 1}]

select top cell
file mkdir build/layout
gds write build/layout/balun_core.gds
quit -noprompt
