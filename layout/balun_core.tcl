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
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y]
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

# tail group stand-in, until the drawn group is merged
proc tail_group {x0 y0} {
    set width 96.0
    set height 40.0
    set x1 [expr {$x0 + $width}]
    set top [expr {$y0 + $height}]
    set result [dict create width $width height $height]
    set y [expr {$top - 0.5}]
    foreach net {tail_p split_p_tail split_n_tail tail_n vbn} {
        track $x0 $x1 $y 0.5
        tag $net metal2 [expr {$x0 + 1}] $y
        dict set result $net $y
        set y [expr {$y - 1.0}]
    }
    track $x0 $x1 [expr {$y0 + 0.5}] 1.0
    dict set result vdd [expr {$y0 + 0.5}]
    track $x0 $x1 [expr {$y0 + 2.0}] 1.0
    dict set result vss [expr {$y0 + 2.0}]
    return $result
}

# floor plan
set pitch 2.0
set order {A B B A A B B A}
set tails [tail_group -48.0 0.0]
set group_top [dict get $tails height]
set pair_y [expr {$group_top + 8.9}]
set mirror_y [expr {$pair_y + 15.5}]
set decap_y [expr {$mirror_y + 10.0}]

# columns: name, centre, pair finger width, device A drain and gate, device B drain and gate, pair source
set columns {
    load_p  -31 10   lp_mirror vcm_load  outp      outp      tail_p
    split_p  -8 6.25 sp_mirror in        outp      vcm_split split_p_tail
    split_n   8 6.25 outn      in        sn_mirror vcm_split split_n_tail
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
    riser $x [expr {$pair_y - 3.95}] [expr {$decap_y - 3.0}]
    drop $x [expr {$pair_y - 3.95}]
    via2 $x [expr {$decap_y - 3.0}]
}

# input and vcm_load on the axis
riser 0 0 [expr {$pair_y + 3.95}]
drop 0 [expr {$pair_y + 3.95}]
riser 0 [expr {$pair_y + 5.825}] [expr {$decap_y - 1.8}]
drop 0 [expr {$pair_y + 5.825}]
via2 0 [expr {$decap_y - 1.8}]

# decaps of the vcm filters, under the bias decap
set decap_x {-25 0 25}
set row_y [list [expr {$decap_y + 6.4}] [expr {$decap_y + 18.9}] [expr {$decap_y + 31.4}]]
set decap_top [expr {$decap_y + 37.8}]
set decaps {
    0 -25 vcm_split  0 0 vcm_load  0 25 vcm_split
    1 -25 vcm_split  1 0 vcm_split 1 25 vcm_split
    2 0 vcm_split
}
set index 0
foreach {row x net} $decaps {
    set y [lindex $row_y $row]
    device decap$index sky130_fd_pr__nfet_01v8 $x $y w 10 l 2 nf 10 guard 0
    incr index
    foreach s {1 -1} {
        rect metal1 [expr {$x - 11.285}] [expr {$y + $s * 5.16}] [expr {$x + 11.285}] [expr {$y + $s * 5.39}]
    }

    # vcm_split takes the upper contacts, vcm_load the lower
    set side [expr {$net eq "vcm_split" ? 1 : -1}]
    for {set dx -10} {$dx <= 10} {incr dx 4} {
        via1h [expr {$x + $dx}] [expr {$y + $side * 5.275}]
    }
}
foreach y $row_y {
    rect metal1 -37.7 [expr {$y - 0.25}] 37.7 [expr {$y + 0.25}]
}

# taps between the rows, so that no decap diffusion lies far from one
foreach y [lrange $row_y 0 1] {
    tap_row -37.7 37.7 [expr {$y + 6.25}]
}
track -38.5 36.8 [expr {[lindex $row_y 0] + 5.275}]
track -38.5 36.8 [expr {[lindex $row_y 1] + 5.275}]
track -38.5 11.3 [expr {[lindex $row_y 2] + 5.275}]
track -11.3 38.5 [expr {[lindex $row_y 0] - 5.275}]
vss_ring -37.7 $decap_y 37.7 $decap_top

# vcm_split on the left of the decaps, vcm_load on the right
rect metal2 -38.7 [expr {$decap_y - 3.2}] -38.3 [expr {[lindex $row_y 2] + 5.475}]
track -38.7 3.2 [expr {$decap_y - 3.0}]
rect metal2 38.3 [expr {$decap_y - 2.0}] 38.7 [expr {$decap_y + 3.2}]
track -0.2 38.7 [expr {$decap_y - 1.8}]

# vcm filter resistors, one each side of the decaps
set vcm_y [expr {$decap_top + 1.0}]
foreach {x net} {-40.5 split 40.5 load} {
    set y [expr {$decap_y + 14.0}]
    device r_$net sky130_fd_pr__res_high_po_0p69 $x $y l 20 guard 0
    via1 $x [expr {$decap_y + 3.0}]
    track $x [expr {$x < 0 ? -38.3 : 38.3}] [expr {$decap_y + 3.0}]
    via1 $x [expr {$decap_y + 25.0}]
    rect metal2 [expr {$x - 0.2}] [expr {$decap_y + 25.0}] [expr {$x + 0.2}] $vcm_y
}
track -40.7 40.7 $vcm_y

# bias decap over the vcm decaps, top plate on vbn
set mim_y [expr {$decap_y + 18.85}]
device c_vbn sky130_fd_pr__cap_mim_m3_1 0 $mim_y w 38 l 38 wmax 40 lmax 40

# supply rails
foreach sign {-1 1} {
    set vss_x [expr {$sign * 46.5}]
    set vdd_x [expr {$sign * 45}]
    riser $vss_x 0 $decap_top 1.0
    riser $vdd_x 0 [expr {$mirror_y + 1.0}] 1.0
    foreach dx {-0.25 0.25} {
        via2 [expr {$vss_x + $dx}] [dict get $tails vss]
        via2 [expr {$vdd_x + $dx}] [dict get $tails vdd]
    }
    via2 $vdd_x $mirror_y

    # pair ring and decap ring to vss
    set y [expr {$pair_y + 4.0}]
    via1 [expr {$sign * 42}] $y
    track [expr {$sign * 42}] $vss_x $y
    via2 $vss_x $y
    set y [expr {$decap_y + 14.0}]
    rect metal1 [expr {$sign * 37.7}] [expr {$y - 0.15}] $vss_x [expr {$y + 0.15}]
    drop $vss_x $y
}

# mim bottom plate to vss on the right, top plate to vbn on the left
rect metal4 19.43 [expr {$mim_y - 2.0}] 46.8 [expr {$mim_y + 2.0}]
via3 46.5 $mim_y
rect metal4 -43.8 [expr {$mim_y - 2.0}] -19.0 [expr {$mim_y + 2.0}]
set vbn_y [dict get $tails vbn]
rect metal4 -43.8 $vbn_y -43.2 [expr {$mim_y + 2.0}]
rect metal3 -43.8 [expr {$vbn_y - 0.3}] -43.2 [expr {$vbn_y + 0.3}]
via3 -43.5 $vbn_y
via2 -43.5 $vbn_y

# ports
pin in metal3 -0.25 0 0.25 0.5
pin outp metal2 -47.5 [expr {$pair_y - 2.2}] -47.0 [expr {$pair_y - 1.8}]
pin outn metal2 47.0 [expr {$pair_y - 2.2}] 47.5 [expr {$pair_y - 1.8}]
pin vcm metal2 -0.5 [expr {$vcm_y - 0.2}] 0.5 [expr {$vcm_y + 0.2}]
pin vss metal3 -47.0 0 -46.0 0.5
pin vdd metal3 -45.5 0 -44.5 0.5

# inner nets named for probes and for the extracted capacitances
foreach {name center width drain_a gate_a drain_b gate_b source} $columns {
    foreach net [list $drain_a $drain_b] {
        if {[string match *_mirror $net]} {
            tag $net metal2 [expr {$center - 7.5}] [expr {$pair_y + 2.0}]
        }
    }
    tag $source metal2 [expr {$center - 7.5}] $pair_y
}
tag vcm_split metal2 -38.5 [expr {$decap_y + 10}]
tag vcm_load metal2 38.5 [expr {$decap_y + 1}]

select top cell
file mkdir build/layout
gds write build/layout/balun_core.gds
quit -noprompt
