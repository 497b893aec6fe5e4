# SIZES
# Equal to the schematics of the OTA, the bank, the CMFB, the switch and the phase driver.
set unit_w 16
set cf_w 15.78
set load_w 30
set cmfb_sense_w 7
set cmfb_store_w 17

# type W L nf units: units are separate instances, interleaved with the partner device
set ota_source  {pfet_01v8     288  3   12 6}
set ota_pcas    {pfet_01v8_lvt 192  2   24 6}
set ota_ncas    {nfet_01v8     18   1.5 12 6}
set ota_sink    {nfet_01v8     7.2  2   6  6}
set ota_pair    {nfet_01v8_lvt 90   1.5 6  2}
set ota_tail    {nfet_01v8     4   2 1}
set ota_tail_count 4

set switch_n  {nfet_01v8_lvt 2    0.15}
set switch_p  {pfet_01v8_lvt 4    0.35}
set driver_n  {nfet_01v8     0.5  0.15}
set driver_p  {pfet_01v8     1    0.15}
set cmfb_n    {nfet_01v8_lvt 0.42 0.15}
set cmfb_p    {pfet_01v8_lvt 0.42 0.35}

# CMFB SWITCHES
# channel, the two sides, gate; the refresh capacitors are charged between vcm and vcmfb in ph1
set cmfb_switches {
    xmn1 {n botp vcm ph1_en}
    xmn5 {n botn vcm ph1_en}
    xmp1 {p vcm botp ph1_enb}
    xmp5 {p vcm botn ph1_enb}
    xmn2 {n topp vcmfb ph1_en}
    xmn6 {n topn vcmfb ph1_en}
    xmp2 {p vcmfb topp ph1_enb}
    xmp6 {p vcmfb topn ph1_enb}
    xmn3 {n botp fbp ph2_en}
    xmn7 {n botn fbn ph2_en}
    xmp3 {p fbp botp ph2_enb}
    xmp7 {p fbn botn ph2_enb}
    xmn4 {n topp cmfb ph2_en}
    xmn8 {n topn cmfb ph2_en}
    xmp4 {p cmfb topp ph2_enb}
    xmp8 {p cmfb topn ph2_enb}
}

# PORTS IN ORDER
set ports {in vcm refp refn rd ph1e ph1 ph2 gain0 gain1 gain2 gain3 outp outn fbp fbn cmfb cmfb_ota
           nbias pbias ncas pcas vcmfb vdd vss}

# PLACEMENT AND ROUTING GRID
set same_gap 0.6
set type_gap 2.5
set track_pitch 1.2
set trunk_width 0.4
set stub_width 0.2
set unit_gap 2.5
set out_file build/layout/cds_core.gds

# UTILITIES
set dry_run 0

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    global dry_run
    if {$dry_run} return
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Landing pads give the one-direction enclosures that a bare contact lacks.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    square via1 $x $y 0.26
}
proc via2 {x y} { square metal3 $x $y 0.4; square metal2 $x $y 0.37; square via2 $x $y 0.28 }
proc via3 {x y} { square metal4 $x $y 0.4; square via3 $x $y 0.32 }
proc via4 {x y} { square via4 $x $y 1.18 }
proc stack {x y} { square metal3 $x $y 0.5; via2 $x $y; via3 $x $y }

# Magic places a generated cell with its abutment box at the box corner.
proc place_cell {name x y generator args} {
    global dry_run
    if {$dry_run} return
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $name {*}$args
}

proc placed_box {name} {
    set values [instance list abutment $name]
    set result {}
    foreach value $values { lappend result [expr {$value * 0.005}] }
    return $result
}

# NETS AND PINS
# Every pin is a point where a vertical wire starts: from a device below the channel on metal2, or from a
# capacitor above it on metal4. The channel gives each net one metal3 trunk.
set pins_below {}
set pins_above {}

# A jog moves a stub sideways on metal3 just above its contact, away from a neighbour it must not run beside.
proc pin_below {net x y {jog 0}} {
    global pins_below
    lappend pins_below [list $net $x $y $jog]
}

proc pin_above {net x y} {
    global pins_above
    lappend pins_above [list $net $x $y]
}

# DEVICES
set row_ceiling 0
foreach spec [list $ota_source $ota_pcas $ota_ncas $ota_sink $ota_pair] {
    lassign $spec type w l nf units
    set height [expr {double($w) / $nf + 1.66}]
    if {$height > $row_ceiling} { set row_ceiling $height }
}
set row_x 0
set row_last ""
set row_top 0
set well_runs {}
set device_count 0

# nets: drain gate source body
proc mosfet {name spec w l nf nets {jog 0} {gap 0} {options {}}} {
    global row_x row_last row_top row_ceiling same_gap type_gap well_runs device_count
    set type [lindex $spec 0]
    set kind [string index $type 0]
    if {$row_last ne "" && $row_last ne $kind} {
        set row_x [expr {$row_x + $type_gap}]
    } elseif {$row_last ne ""} {
        set row_x [expr {$row_x + $same_gap}]
    }
    set row_x [expr {$row_x + $gap}]
    if {$kind eq "p"} {
        if {$row_last ne "p"} { lappend well_runs [list $row_x $row_x $row_ceiling] }
    }
    set row_last $kind
    incr device_count

    # The generator takes the width of one finger. Devices hang from the row's ceiling, so that every
    # stub up to the channel is short and no two nets run side by side for long.
    set finger [expr {double($w) / $nf}]
    set ring [expr {$kind eq "n" ? 0.785 : 0.83}]
    set bottom [expr {$row_ceiling - $finger - 2 * $ring}]
    place_cell $name $row_x $bottom sky130::sky130_fd_pr__$type w $finger l $l nf $nf {*}$options
    lassign [placed_box $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set row_x $x2
    if {$y2 > $row_top} { set row_top $y2 }
    if {$kind eq "p"} {
        lassign [lindex $well_runs end] wx1 wx2 wy
        lset well_runs end [list $wx1 $x2 [expr {min($wy, $y1)}]]
    }

    lassign $nets drain gate source body
    set half_gate [expr {$l / 2.0}]
    if {$nf > 1 && $half_gate < 0.0925} { set half_gate 0.0925 }
    set pitch [expr {2 * $half_gate + 0.29}]
    if {$kind eq "n"} {
        set gate_y [expr {$cy + $finger / 2 + 0.275}]
        set ring_y [expr {$cy + $finger / 2 + 0.785}]
    } else {
        set gate_y [expr {$cy + $finger / 2 + 0.32}]
        set ring_y [expr {$cy + $finger / 2 + 0.83}]
    }
    set x0 [expr {$cx - $nf * $pitch / 2.0}]

    # source and drain fingers
    set contact_y [expr {$cy + $finger / 2 - 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k == 0 && $jog != 0} {
            set low_y [expr {$cy - $finger / 2 + 0.2}]
            via1 $x $low_y
            pin_below $drain $x $low_y $jog
        } elseif {$k == 0} {
            via1 $x $contact_y
            pin_below $drain $x $contact_y
        } else {
            via1 $x $contact_y
            pin_below [expr {$k % 2 == 0 ? $drain : $source}] $x $contact_y
        }
    }

    # gate bar over the top poly contacts, via beside the last finger
    set gate_x [expr {$x0 + $nf * $pitch + 0.45}]
    rect metal1 [expr {$x0 + $pitch / 2 - 0.145}] [expr {$gate_y - 0.115}] \
        [expr {$gate_x + 0.2}] [expr {$gate_y + 0.115}]
    via1 $gate_x $gate_y
    pin_below $gate $gate_x $gate_y

    # short gates: the bottom poly contacts' own pads are under the minimum metal1 area
    if {$l < 0.5} {
        set pad_y [expr {$kind eq "n" ? $cy - $finger / 2 - 0.275 : $cy - $finger / 2 - 0.32}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$x0 + ($k + 0.5) * $pitch}]
            rect metal1 [expr {$x - 0.18}] [expr {$pad_y - 0.215}] [expr {$x + 0.18}] [expr {$pad_y + 0.115}]
        }
    }

    # body from the guard ring's top left corner
    set body_x [expr {$x0 - 0.57}]
    square mcon $body_x $ring_y 0.17
    via1 $body_x $ring_y
    pin_below $body $body_x $ring_y
}

# A matched pair as units mirrored about the centre line: each half runs A B A B from the centre outward.
proc half_units {tag spec nets_a nets_b side} {
    lassign $spec type w l nf units
    set unit_w [expr {double($w) / $units}]
    set unit_nf [expr {$nf / $units}]
    set per_side [expr {$units / 2}]
    set order {}
    for {set k 0} {$k < $per_side} {incr k} {
        lappend order [list a $k] [list b $k]
    }
    if {$side eq "left"} { set order [lreverse $order] }
    foreach item $order {
        lassign $item which k
        set index [expr {$side eq "left" ? $k : $k + $per_side}]
        if {$which eq "a"} {
            mosfet ${tag}a_$index $spec $unit_w $l $unit_nf $nets_a
        } else {
            mosfet ${tag}b_$index $spec $unit_w $l $unit_nf $nets_b
        }
    }
}

# The offset-storage shorts sit between a summing node and the output that it feeds back to, where every
# fF of coupling adds to Cf. Their summing-node side is taken from the bottom of its strip and jogged out
# of the device, the feedback side from the top, and metal1 covers only that fifth of each strip.
proc short_options {jog} {
    if {$jog == 0} { return {} }
    return {viasrc -20 viadrn +20}
}

proc tgate_n {name a b en {jog 0}} {
    global switch_n
    mosfet ${name}_n $switch_n [lindex $switch_n 1] [lindex $switch_n 2] 1 [list $a $en $b vss] \
        $jog [expr {$jog == 0 ? 0 : 1.5}] [short_options $jog]
}

proc tgate_p {name a b en_b {jog 0}} {
    global switch_p
    mosfet ${name}_p $switch_p [lindex $switch_p 1] [lindex $switch_p 2] 1 [list $a $en_b $b vdd] \
        $jog [expr {$jog == 0 ? 0 : 1.5}] [short_options $jog]
}

proc cmfb_switch {name} {
    global cmfb_n cmfb_p cmfb_switches
    lassign [dict get $cmfb_switches $name] kind a b gate
    if {$kind eq "n"} {
        mosfet $name $cmfb_n [lindex $cmfb_n 1] [lindex $cmfb_n 2] 1 [list $a $gate $b vss]
    } else {
        mosfet $name $cmfb_p [lindex $cmfb_p 1] [lindex $cmfb_p 2] 1 [list $a $gate $b vdd]
    }
}

# CELL
load cds_core

# ROW: DRIVERS AND SWITCHES OF THE PLUS SIDE
set drivers {rd rd gain0 g0 gain1 g1 gain2 g2 gain3 g3 ph1e ph1e ph1 ph1 ph2 ph2}
foreach {input stem} $drivers {
    mosfet xd${stem}_p1 $driver_p [lindex $driver_p 1] [lindex $driver_p 2] 1 [list ${stem}_enb $input vdd vdd]
    mosfet xd${stem}_p2 $driver_p [lindex $driver_p 1] [lindex $driver_p 2] 1 [list ${stem}_en ${stem}_enb vdd vdd]
}
foreach group {0 1 2 3} {
    tgate_p xsg$group linep bg$group g${group}_enb
    tgate_p xsv$group vcm bg$group g${group}_en
}
foreach {input stem} $drivers {
    mosfet xd${stem}_n1 $driver_n [lindex $driver_n 1] [lindex $driver_n 2] 1 [list ${stem}_enb $input vss vss]
    mosfet xd${stem}_n2 $driver_n [lindex $driver_n 1] [lindex $driver_n 2] 1 [list ${stem}_en ${stem}_enb vss vss]
}
foreach group {0 1 2 3} {
    tgate_n xsg$group linep bg$group g${group}_en
    tgate_n xsv$group vcm bg$group g${group}_enb
}
tgate_n xsrdp in linep rd_en
cmfb_switch xmn4
cmfb_switch xmn3
cmfb_switch xmn2
cmfb_switch xmn1
tgate_n xsrp cfp refp ph1_en
tgate_n xsfp cfp fbp ph2_en
tgate_n xsep inn fbp ph1e_en -1.3

tgate_p xsrdp in linep rd_enb
cmfb_switch xmp4
cmfb_switch xmp3
cmfb_switch xmp2
cmfb_switch xmp1
tgate_p xsrp cfp refp ph1_enb
tgate_p xsfp cfp fbp ph2_enb
tgate_p xsep inn fbp ph1e_enb -1.3

# ROW: AMPLIFIER
# Each pair is split into units that mirror about the input pair, so both halves share one centroid.
half_units xmp34 $ota_pcas {outp pcas foldp vdd} {outn pcas foldn vdd} left
half_units xmp12 $ota_source {foldp pbias vdd vdd} {foldn pbias vdd vdd} left
half_units xm34 $ota_ncas {outp ncas sinkp vss} {outn ncas sinkn vss} left
half_units xm56 $ota_sink {sinkp cmfb_ota vss vss} {sinkn cmfb_ota vss vss} left
set tail_w [lindex $ota_tail 1]
set tail_l [lindex $ota_tail 2]
for {set k 0} {$k < $ota_tail_count / 2} {incr k} {
    mosfet xmt_$k $ota_tail $tail_w $tail_l 1 {tail nbias vss vss}
}

# input pair B A A B between two dummies
lassign $ota_pair pair_type pair_w pair_l pair_nf pair_units
set dummy_w [expr {double($pair_w) / $pair_nf}]
mosfet xm12_dummy_0 $ota_pair $dummy_w $pair_l 1 {vss vss vss vss}
half_units xm12 $ota_pair {foldn inp tail vss} {foldp inn tail vss} left
set centre_x [expr {$row_x + $same_gap / 2.0}]
half_units xm12 $ota_pair {foldn inp tail vss} {foldp inn tail vss} right
mosfet xm12_dummy_1 $ota_pair $dummy_w $pair_l 1 {vss vss vss vss}

for {set k [expr {$ota_tail_count / 2}]} {$k < $ota_tail_count} {incr k} {
    mosfet xmt_$k $ota_tail $tail_w $tail_l 1 {tail nbias vss vss}
}
half_units xm56 $ota_sink {sinkp cmfb_ota vss vss} {sinkn cmfb_ota vss vss} right
half_units xm34 $ota_ncas {outp ncas sinkp vss} {outn ncas sinkn vss} right
half_units xmp12 $ota_source {foldp pbias vdd vdd} {foldn pbias vdd vdd} right
half_units xmp34 $ota_pcas {outp pcas foldp vdd} {outn pcas foldn vdd} right

# ROW: SWITCHES OF THE MINUS SIDE, MIRRORED
tgate_p xsen inp fbn ph1e_enb -1.3
tgate_p xsfn cfn fbn ph2_enb
tgate_p xsrn cfn refn ph1_enb
cmfb_switch xmp5
cmfb_switch xmp6
cmfb_switch xmp7
cmfb_switch xmp8
tgate_p xsrdm vcm linem rd_enb

tgate_n xsen inp fbn ph1e_en -1.3
tgate_n xsfn cfn fbn ph2_en
tgate_n xsrn cfn refn ph1_en
cmfb_switch xmn5
cmfb_switch xmn6
cmfb_switch xmn7
cmfb_switch xmn8
tgate_n xsrdm vcm linem rd_en

# n-well over each run of p-channel devices
foreach run $well_runs {
    lassign $run wx1 wx2 wy
    rect nwell [expr {$wx1 - 0.35}] [expr {$wy - 0.35}] [expr {$wx2 + 0.35}] [expr {$row_ceiling + 0.35}]
}

# CAPACITORS ABOVE THE CHANNEL
# Each capacitor's origin is the centre of its metal3 plate.
proc mim {name w x y} {
    place_cell $name [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $w / 2.0 - 0.2}] \
        sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w
}

proc mim_top_x {w x} { return [expr {$x + (-($w / 2.0 + 0.535) + ($w / 2.0 - 0.925)) / 2.0}] }
proc mim_strip_x {w x} { return [expr {$x + $w / 2.0 + 0.67}] }

# A capacitor with its own drops: top plate and bottom plate on metal4 toward the channel.
proc lone_mim {name w x y top bottom} {
    mim $name $w $x $y
    set foot [expr {$y - $w / 2.0 + 0.3}]
    pin_above $top [mim_top_x $w $x] $foot
    pin_above $bottom [mim_strip_x $w $x] $foot
}

# UNIT ARRAY
# Interior rows from the top, point-symmetric about the centre unit; m is a unit of the minus bank, x a dummy.
# Each row holds the plus units on one side and the minus units on the other, so a summing-node line that
# runs in from its nearer edge never crosses a unit whose bottom plate steps with the signal.
set array_rows {
    {g3 g3 g0 cfp m m m}
    {m g2 x x x g2 m}
    {m m m cfn g1 g3 g3}
}
set plate {g0 bg0 g1 bg1 g2 bg2 g3 bg3 cfp cfp m linem cfn cfn x vss}
set summing {g0 inn g1 inn g2 inn g3 inn cfp inn m inp cfn inp x vss}

set columns [expr {[llength [lindex $array_rows 0]] + 2}]
set rows [expr {[llength $array_rows] + 2}]
set pitch_x [expr {$unit_w + 1.86 + $unit_gap}]
set pitch_y [expr {$unit_w + 0.4 + $unit_gap}]
set array_width [expr {$columns * $pitch_x}]

set channel_y [expr {$row_top + 1.5}]

proc draw_upper {upper_y} {
    global array_rows plate summing columns rows pitch_x pitch_y array_width
    global unit_w cf_w load_w cmfb_sense_w cmfb_store_w centre_x

    set left_x [expr {$centre_x - $array_width / 2.0}]
    set right_x [expr {$centre_x + $array_width / 2.0}]
    set bottom_y [expr {$upper_y + 6.0}]
    set centre_column [expr {$columns / 2}]

    # Beside the array, from its edge outward: the summing-node collector of that side on metal4, the
    # bottom-plate collectors on metal4, then the other summing node's collector on metal5. The right side
    # mirrors the left with inn and inp exchanged.
    set track_offset {vss -3.6 bg0 -2.7 bg1 -1.8 bg2 -0.9 bg3 0.0 cfp 0.9 linem 1.8 cfn 2.7}
    set collectors_left {vss cfp bg0 bg1 bg2 bg3}
    set collectors_right {vss cfn linem}
    set drops {}
    set k 0
    foreach net $collectors_left {
        dict set drops $net [expr {$left_x - 3.5 - $k * 1.2}]
        incr k
    }
    set k 0
    foreach net $collectors_right {
        dict set drops ${net}_right [expr {$right_x + 3.5 + $k * 1.2}]
        incr k
    }
    set outer [expr {3.5 + ([llength $collectors_left] - 1) * 1.2 + 2.5}]
    set summing_x [dict create \
        inn_left [expr {$left_x - $outer}] inp_left [expr {$left_x - 1.5}] \
        inn_right [expr {$right_x + 1.5}] inp_right [expr {$right_x + $outer}]]
    set summing_layer {inn_left metal5 inp_left metal4 inn_right metal4 inp_right metal5}

    set reach {}
    set lines {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$bottom_y + ($rows - 1 - $r) * $pitch_y + $pitch_y / 2.0}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$left_x + $c * $pitch_x + $pitch_x / 2.0}]
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                set kind x
            } else {
                set kind [lindex $array_rows [expr {$r - 1}] [expr {$c - 1}]]
            }
            set w [expr {$kind eq "cfp" || $kind eq "cfn" ? $cf_w : $unit_w}]
            mim xc_${r}_$c $w $x $y
            set bottom_net [dict get $plate $kind]
            set top_net [dict get $summing $kind]

            # bottom plate down to its track on metal2
            set track_y [expr {$y + [dict get $track_offset $bottom_net]}]
            set via_x [expr {$x + $w / 2.0 - 0.73 + 0.5}]
            via2 $via_x $track_y
            dict lappend reach "$r $bottom_net" $via_x

            # top plate up to its summing line on metal5, dummies shorted to their own bottom plate
            set top_x [mim_top_x $w $x]
            if {$kind eq "x"} {
                rect metal4 [expr {$x + $w / 2.0 - 1.2}] [expr {$y - 0.5}] \
                    [expr {$x + $w / 2.0 + 0.8}] [expr {$y + 0.5}]
                continue
            }
            if {$c < $centre_column} {
                set side left
            } elseif {$c > $centre_column} {
                set side right
            } else {
                set side [expr {$r <= $rows / 2 ? ($top_net eq "inn" ? "left" : "right") : ($top_net eq "inp" ? "left" : "right")}]
            }
            set line_y [expr {$top_net eq "inn" ? $y + 2.0 : $y - 2.0}]
            via4 $top_x $line_y
            dict lappend lines "${top_net}_$side $line_y" $top_x
        }
    }

    # summing-node lines, each from its collector to the farthest unit that it serves
    set span {}
    dict for {key xs} $lines {
        lassign $key name line_y
        set end_x [dict get $summing_x $name]
        set xs [concat $xs $end_x]
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$line_y - 0.8}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$line_y + 0.8}]
        if {[dict get $summing_layer $name] eq "metal4"} { via4 $end_x $line_y }
        dict lappend span $name $line_y
    }

    # Collectors of the summing nodes, each a drop into the channel, whose trunk joins the two sides of a
    # node. A link over a dummy row would add some 50 fF to vss on each summing node.
    dict for {name x} $summing_x {
        set ys [dict get $span $name]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set net [lindex [split $name _] 0]
        if {[dict get $summing_layer $name] eq "metal4"} {
            rect metal4 [expr {$x - 0.6}] $bottom_y [expr {$x + 0.6}] [expr {$high + 0.6}]
            pin_above $net $x [expr {$bottom_y + 0.1}]
            continue
        }
        set low [expr {min($low, $bottom_y + 2.0)}]
        rect metal5 [expr {$x - 0.8}] [expr {$low - 0.8}] [expr {$x + 0.8}] [expr {$high + 0.8}]
        via4 $x [expr {$low + 0.2}]
        rect metal4 [expr {$x - 0.59}] $bottom_y [expr {$x + 0.59}] [expr {$low + 0.79}]
        pin_above $net $x [expr {$bottom_y + 0.1}]
    }
    set inn_x [dict get $summing_x inn_left]
    set inp_x [dict get $summing_x inp_right]

    # plate tracks under each row, from the farthest unit to the collector
    set top_of {}
    set right_vss_x [dict get $drops vss_right]
    dict for {key xs} $reach {
        lassign $key r net
        set y [expr {$bottom_y + ($rows - 1 - $r) * $pitch_y + $pitch_y / 2.0}]
        set track_y [expr {$y + [dict get $track_offset $net]}]
        if {$net eq "linem" || $net eq "cfn"} {
            set end_x [dict get $drops ${net}_right]
        } elseif {$net eq "vss"} {
            set end_x [dict get $drops vss]
            set xs [concat $xs $right_vss_x]
            stack $right_vss_x $track_y
            dict lappend top_of vss_right $track_y
        } else {
            set end_x [dict get $drops $net]
        }
        set xs [concat $xs $end_x]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track_y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track_y + 0.15}]
        stack $end_x $track_y
        set name [expr {$net eq "linem" || $net eq "cfn" ? "${net}_right" : $net}]
        dict lappend top_of $name $track_y
    }

    # metal4 collectors, each a drop into the channel
    dict for {name x} $drops {
        set high [tcl::mathfunc::max {*}[dict get $top_of $name]]
        set net [string map {_right ""} $name]
        rect metal4 [expr {$x - 0.2}] $bottom_y [expr {$x + 0.2}] [expr {$high + 0.2}]
        pin_above $net $x [expr {$bottom_y + 0.1}]
    }

    # side capacitors, mirrored, from the array outward
    # The sense capacitors' plates on fbp and fbn keep 15 um from the summing-node collectors.
    set edge_left [expr {$inn_x - 15.0}]
    set edge_right [expr {$inp_x + 15.0}]
    set side [list \
        xccp xccn $cmfb_sense_w cmfb cmfb fbp fbn \
        xcsp xcsn $cmfb_store_w topp topn botp botn \
        xclp xcln $load_w outp outn vss vss]
    foreach {left right w top_left top_right bottom_left bottom_right} $side {
        set span [expr {$w + 1.86}]
        set y [expr {$bottom_y + $w / 2.0 + 0.2}]
        lone_mim $left $w [expr {$edge_left - $span / 2.0}] $y $top_left $bottom_left
        lone_mim $right $w [expr {$edge_right + $span / 2.0}] $y $top_right $bottom_right
        set edge_left [expr {$edge_left - $span - 3.0}]
        set edge_right [expr {$edge_right + $span + 3.0}]
    }
}

# CHANNEL
proc is_digital {net} {
    expr {[regexp {_enb?$} $net] || $net in {rd ph1e ph1 ph2 gain0 gain1 gain2 gain3}}
}

# Left-edge packing: a net's trunk spans its pins, and nets that do not overlap share a track.
proc pack_tracks {} {
    global pins_below pins_above ports
    set span {}
    foreach pin [concat $pins_below $pins_above] {
        lassign $pin net x y jog
        if {$jog ne ""} { set x [expr {$x + $jog}] }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    # a port that nothing inside uses still gets a short trunk for its label
    foreach net $ports {
        if {![dict exists $span $net]} { dict set span $net {-4 -3} }
    }

    # The summing nodes take the lowest tracks, each with an empty track above it, so that both have the
    # same neighbours and every other stub crosses both alike; a supply between them would cross only one.
    # The outputs take the highest tracks in the same way, far from the summing nodes and off the long
    # switch-enable trunks.
    set fixed {inn inp}
    set top {outp outn}
    set ends {}
    set track {}
    foreach net $fixed {
        lassign [dict get $span $net] low high
        dict set track $net [list [llength $ends] $low $high]
        lappend ends 1e9 1e9
    }
    # Switch enables and phase inputs swing rail to rail. They are packed in a group of their own above the
    # analog trunks, two empty tracks away, because an enable trunk beside a bias or CMFB trunk kicked the
    # output common mode by about 30 mV each time rd opened.
    set order [lsort -real -index 1 [lmap {net range} $span {list $net [lindex $range 0] [lindex $range 1]}]]
    foreach group {analog digital} {
        if {$group eq "digital"} {
            set first [expr {[llength $ends] + 2}]
            lappend ends 1e9 1e9
        } else {
            set first 0
        }
        foreach item $order {
            lassign $item net low high
            if {$net in $fixed || $net in $top} continue
            if {([is_digital $net] ? "digital" : "analog") ne $group} continue
            set chosen -1
            for {set t $first} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 2.0 < $low} { set chosen $t; break }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $high
            } else {
                lset ends $chosen $high
            }
            dict set track $net [list $chosen $low $high]
        }
    }
    lappend ends 1e9
    foreach net $top {
        lassign [dict get $span $net] low high
        lappend ends 1e9
        dict set track $net [list [llength $ends] $low $high]
        lappend ends 1e9
    }
    return [list [llength $ends] $track]
}

# UPPER PART AND CHANNEL
# A dry pass of the upper part gives the drops' places, which the packing needs before the height is known.
set dry_run 1
draw_upper 0
set dry_run 0
lassign [pack_tracks] track_count track
set upper_y [expr {$channel_y + ($track_count + 1) * $track_pitch + 1.0}]
set pins_above {}
draw_upper $upper_y

foreach net [dict keys $track] {
    lassign [dict get $track $net] t low high
    set y [expr {$channel_y + ($t + 1) * $track_pitch}]
    dict set trunk_y $net $y
    rect metal3 [expr {$low - 0.3}] [expr {$y - $trunk_width / 2}] [expr {$high + 0.3}] [expr {$y + $trunk_width / 2}]
}
foreach pin $pins_below {
    lassign $pin net x y jog
    set top [dict get $trunk_y $net]
    if {$jog != 0} {
        set jog_y [expr {$y + 0.6}]
        rect metal2 [expr {$x - $stub_width / 2}] [expr {$y - 0.16}] [expr {$x + $stub_width / 2}] [expr {$jog_y + 0.1}]
        via2 $x $jog_y
        set x [expr {$x + $jog}]
        via2 $x $jog_y
        rect metal3 [expr {$x - $jog - 0.2}] [expr {$jog_y - 0.2}] [expr {$x + 0.2}] [expr {$jog_y + 0.2}]
        set y $jog_y
    }
    rect metal2 [expr {$x - $stub_width / 2}] [expr {$y - 0.16}] [expr {$x + $stub_width / 2}] [expr {$top + 0.14}]
    via2 $x $top
}

# close pins of one net: fill the notch between their landing pads
set by_net {}
foreach pin $pins_below {
    lassign $pin net x y jog
    dict lappend by_net $net [expr {$x + $jog}]
}
dict for {net xs} $by_net {
    set y [dict get $trunk_y $net]
    set xs [lsort -real $xs]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set a [lindex $xs [expr {$k - 1}]]
        set b [lindex $xs $k]
        if {$b - $a < 0.6} {
            rect metal2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}]
        }
    }
}

foreach pin $pins_above {
    lassign $pin net x y
    set bottom [dict get $trunk_y $net]
    rect metal4 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] $y
    via3 $x $bottom
}

# PORTS
set index 0
foreach net $ports {
    incr index
    lassign [dict get $track $net] t low high
    set y [dict get $trunk_y $net]
    box [um [expr {$low - 0.3}]] [um [expr {$y - $trunk_width / 2}]] [um [expr {$low + 0.3}]] [um [expr {$y + $trunk_width / 2}]]
    label $net c metal3
    port make $index
}

# OUTPUT
puts "cds_core: $device_count transistors, $track_count channel tracks"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
