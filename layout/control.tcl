# run under catch, so that a bad record ends Magic with an error status rather than at its prompt
if {![info exists control_sourced]} {
    set control_sourced 1
    if {[catch {source [info script]} message]} {
        puts stderr "control: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] geometry.tcl]
set prefix ct_
set draft control_draft

# sizing record and counts

set record [record_path CONTROL_RECORD]
set outdir build/layout
file mkdir $outdir
set sizing [read_record $record]
set bias [dict get $sizing bias]
set control [dict get $sizing controller]

set ib_units [whole [expr {[dict get $sizing gain_cell ib_ua] / double([dict get $bias unit_ua])}] "I_B in units"]
set k [dict get $sizing gain_cell k]
set half [dict get $control x_half]
set centre [dict get $control x_centre]
set tail_units [whole [expr {$half * $ib_units}] "controller half tail"]
set input_units [whole [expr {(1 + $half + $centre) * $ib_units}] "input tail offset"]
set load_units [whole [expr {($k + $half - $centre) * $ib_units}] "load tail share"]
set ladder [whole [dict get $bias ladder_units] "ladder units"]
set tap [whole [dict get $bias tap_units] "tap units"]
set middle [whole [dict get $bias mid_units] "mid units"]
set rb_units [whole [dict get $bias r_b_parallel] "R_B units"]
set rc_units [whole [dict get $control r_c parallel] "R_C parallel"]
if {[whole [dict get $control r_c series] "R_C series"] != 1} {
    error "the layout draws R_C as parallel units, the record asks for [dict get $control r_c series] in series"
}
if {$tap >= $ladder || $middle >= $ladder || $tap == $middle} {
    error "taps $tap and $middle do not fit a ladder of $ladder units"
}
if {[dict exists $bias amp compensation]} {
    error "the layout draws no compensation capacitor, the record asks for one"
}

set punit [dict get $bias pmos_unit]
set nunit [dict get $bias nmos_unit]
set amp [dict get $bias amp]
set follower [dict get $bias follower]
set startup [dict get $bias startup]
set pair [dict get $control pair]
set diode [dict get $control diode]
set unit [dict get $bias resistor]
set pair_fingers [whole [dict get $pair fingers] "controller pair fingers"]
set amp_fingers [whole [dict get $amp pair fingers] "V-to-I pair fingers"]
set amp_tail [whole [dict get $amp tail_units] "V-to-I tail units"]
set follower_fingers [whole [dict get $follower fingers] "follower fingers"]

# unit placement

# a sequence of the copies with each copy's units spread evenly; units of equal rank are taken
# in turn forwards and backwards, so that no copy always comes first
proc spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    set slots {}
    set order 0
    foreach {name count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            set rank [expr {$i % 2 ? -$order : $order}]
            lappend slots [list [expr {($i + 0.5) * $total / double($count)}] $rank $name]
        }
        incr order
    }
    set sequence {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lappend sequence [lindex $slot 2]}
    return $sequence
}

# one unit transistor per entry of the sequence, the right half flipped; returns the names
proc unit_row {tag sequence kind w l args} {
    set names {}
    set count [llength $sequence]
    set index 0
    foreach copy $sequence {
        set name ${tag}_${copy}_$index
        transistor $name $kind $w $l 1 flip [expr {2 * $index >= $count}] {*}$args
        dict set ::devices $name copy $copy
        lappend names $name
        incr index
    }
    return $names
}

# PMOS copies of PBIAS: {copy drain units}, spread over three rows, the outer two alike
set pmos_copies [list pbd PBIAS $ib_units pbn NBIAS $ib_units pat atail $amp_tail \
    pt1 s1 $tail_units pt2 s2 $tail_units]
for {set n 1} {$n <= 3} {incr n} {lappend pmos_copies pi$n ITAIL$n $input_units}
for {set n 1} {$n <= 3} {incr n} {lappend pmos_copies pl$n ILOAD$n $load_units}
for {set n 1} {$n <= 3} {incr n} {lappend pmos_copies pbn$n IBN$n $ib_units}

set outer {}
set inner {}
set pmos_drain [dict create]
foreach {copy net count} $pmos_copies {
    set side [expr {$count / 3}]
    if {$side} {lappend outer $copy $side}
    lappend inner $copy [expr {$count - 2 * $side}]
    dict set pmos_drain $copy $net
}
set sequence [spread $outer]
set w_p [dict get $punit w]
set l_p [dict get $punit l]
set row_p1 [unit_row p1 $sequence pfet $w_p $l_p]
set row_p2 [unit_row p2 [spread $inner] pfet $w_p $l_p]
set row_p3 [unit_row p3 [lreverse $sequence] pfet $w_p $l_p]

# NMOS copies of NBIAS in two rows, the second the first reversed
set nmos_copies [list nbd NBIAS $ib_units]
for {set n 1} {$n <= 3} {incr n} {lappend nmos_copies nbp$n IBP$n $ib_units}
set counts {}
set nmos_drain [dict create]
foreach {copy net count} $nmos_copies {
    if {$count % 2} {error "$copy has $count units, which two rows cannot share"}
    lappend counts $copy [expr {$count / 2}]
    dict set nmos_drain $copy $net
}
set sequence [spread $counts]
set w_n [dict get $nunit w]
set l_n [dict get $nunit l]
set row_n1 [unit_row n1 $sequence nfet $w_n $l_n]
set row_n2 [unit_row n2 [lreverse $sequence] nfet $w_n $l_n]

# controller diodes and their copies; d1 gates take contacts above, d2 gates below
set controller_copies [list nd1 d1 d1 nd2 d2 d2]
for {set n 1} {$n <= 3} {incr n} {lappend controller_copies ni$n ITAIL$n d2}
for {set n 1} {$n <= 3} {incr n} {lappend controller_copies nl$n ILOAD$n d1}
set counts {}
set controller_drain [dict create]
set controller_gate [dict create]
foreach {copy net gate} $controller_copies {
    lappend counts $copy $tail_units
    dict set controller_drain $copy $net
    dict set controller_gate $copy $gate
}
# the diodes' fingers are split into two rows of units half as wide, so that every point of their
# diffusion lies within 15 um of a tap (LU.2)
set split [expr {int(ceil([dict get $diode w] / 16.0))}]
set w_diode [expr {[dict get $diode w] / double($split)}]
set sequence [spread $counts]
set controller_rows {}
for {set r 1} {$r <= $split} {incr r} {
    set row {}
    set index 0
    foreach copy [expr {$r % 2 ? $sequence : [lreverse $sequence]}] {
        set name c${r}_${copy}_$index
        set below [expr {[dict get $controller_gate $copy] eq "d2"}]
        transistor $name nfet $w_diode [dict get $diode l] 1 topc [expr {!$below}] botc $below \
            flip [expr {2 * $index >= [llength $sequence]}]
        dict set devices $name copy $copy
        lappend row $name
        incr index
    }
    set row_c$r $row
    lappend controller_rows c$r
}

# controller pair, each device between the row's axis and a dummy at its outer end
set w_pair [dict get $pair w]
set l_pair [dict get $pair l]
set row_left_pair [list \
    [transistor dummy_l pfet $w_pair $l_pair 1 topc 0 botc 1] \
    [transistor pc1 pfet $w_pair $l_pair $pair_fingers topc 1 botc 1]]
set row_right_pair [list \
    [transistor pc2 pfet $w_pair $l_pair $pair_fingers topc 1 botc 1 flip 1] \
    [transistor dummy_r pfet $w_pair $l_pair 1 topc 0 botc 1 flip 1]]

# V-to-I amplifier, follower and start-up; gates below, towards the channel
set row_sn [list \
    [transistor na1 nfet [dict get $amp load w] [dict get $amp load l] 1 topc 0 botc 1] \
    [transistor na2 nfet [dict get $amp load w] [dict get $amp load l] 1 topc 0 botc 1 gap 1.4] \
    [transistor mb nfet [dict get $follower w] [dict get $follower l] $follower_fingers topc 0 botc 1 gap 1.4] \
    [transistor ps2 nfet [dict get $startup sense w] [dict get $startup sense l] 1 topc 0 botc 1 gap 1.4] \
    [transistor ps3 nfet [dict get $startup kick w] [dict get $startup kick l] 1 topc 0 botc 1 gap 1.4]]
set row_sp [list \
    [transistor pa1 pfet [dict get $amp pair w] [dict get $amp pair l] $amp_fingers topc 0 botc 1] \
    [transistor pa2 pfet [dict get $amp pair w] [dict get $amp pair l] $amp_fingers topc 0 botc 1 gap 1.4] \
    [transistor ps1 pfet [dict get $startup pull_up w] [dict get $startup pull_up l] 1 topc 0 botc 1 gap 1.4]]

draw_transistors

draw_resistor ct_resistor [dict get $unit w] [dict get $unit l]

# resistor row: ladder units L, R_B units B and R_C units C between a dummy at each end; B and C
# stand in pairs about the middle unit, so that R_B / R_C rests on units drawn alike at one centroid
proc resistor_order {ladder rb rc} {
    set count [expr {$ladder + $rb + $rc}]
    if {$count % 2 == 0 || $rc % 2 == 0 || $rb % 2} {
        error "$rb R_B and $rc R_C units among $ladder ladder units do not stand symmetric"
    }
    set order [lrepeat $count L]
    set mid [expr {$count / 2}]
    lset order $mid C
    set pairs {}
    set c_pairs [expr {$rc / 2}]
    set b_pairs [expr {$rb / 2}]
    while {$c_pairs || $b_pairs} {
        if {$c_pairs} {lappend pairs C; incr c_pairs -1}
        if {$b_pairs} {lappend pairs B; incr b_pairs -1}
    }
    set step [expr {$count / double($rb + $rc + 1)}]
    set index 0
    foreach kind $pairs {
        incr index
        set offset [expr {int(round($index * $step))}]
        lset order [expr {$mid - $offset}] $kind
        lset order [expr {$mid + $offset}] $kind
    }
    return $order
}

set resistor_order [resistor_order $ladder $rb_units $rc_units]
set resistor_pitch 2.0
set resistor_end [resistor_end [dict get $unit l]]
set resistor_reach [resistor_reach [dict get $unit l]]
# the exits of B and C sit on the inner part of their end contacts, clear of the ladder's links
set resistor_exit [expr {([dict get $unit l] - 0.16) / 2.0 + 0.4}]
set implant [expr {[dict get $unit w] / 2.0 + 0.29}]

# floorplan
# rows from the bottom: N1 N2 NBIAS mirrors, P1 P2 P3 PBIAS mirrors, C controller diodes and copies,
# pair, channel L, the band of resistors, V-to-I and start-up, channel U

set width_rows [tcl::mathfunc::max [row_width $row_p1] [row_width $row_p2] [row_width $row_p3] \
    [row_width $row_n1] [row_width $row_c1]]
set rows_left [expr {-$width_rows / 2.0}]
set rows_right [expr {$width_rows / 2.0}]

# ring lines: a row's ring centre lines sit ring_gap beyond its reach; n-wells of two rings need more room
set ring_space 1.8
set well_space 2.8
set cursor 0.0
proc stack_row {name names space} {
    lassign [row_reach $names] top bottom
    set y [expr {$::cursor + $space + $bottom + $::ring_gap}]
    set ::ring_${name}_bottom [expr {$y - $bottom - $::ring_gap}]
    set ::ring_${name}_top [expr {$y + $top + $::ring_gap}]
    set ::cursor [set ::ring_${name}_top]
    return $y
}
set y_n1 [stack_row n1 $row_n1 0]
set y_n2 [stack_row n2 $row_n2 $ring_space]
set y_p1 [stack_row p1 $row_p1 $ring_space]
set y_p2 [stack_row p2 $row_p2 $well_space]
set y_p3 [stack_row p3 $row_p3 $well_space]
set space $ring_space
foreach row $controller_rows {
    set y_$row [stack_row $row [set row_$row] $space]
    set space $ring_space
}
set y_pair [stack_row pair [concat $row_left_pair $row_right_pair] $ring_space]

set channel_l {VSS VDD VTAP VMID VREF s2 PBIAS NBIAS aload aout atail rb startup}
set channel_u {rb s1}
set track_l [tracks $channel_l [expr {$cursor + 0.2}]]
set cursor [expr {[lindex $track_l end] + 0.2}]

# band: resistor row on the left, then the V-to-I and start-up rows
lassign [row_reach $row_sn] sn_top sn_bottom
lassign [row_reach $row_sp] sp_top sp_bottom
set band_bottom [tcl::mathfunc::max [expr {$resistor_reach + 1.2}] [expr {$sn_bottom + $ring_gap}] \
    [expr {$sp_bottom + $ring_gap}]]
set band_top [tcl::mathfunc::max [expr {$resistor_reach + 1.2}] [expr {$sn_top + $ring_gap}] \
    [expr {$sp_top + $ring_gap}]]
set y_band [expr {$cursor + 0.8 + $band_bottom}]
set cursor [expr {$y_band + $band_top}]
set track_u [tracks $channel_u [expr {$cursor + 0.2}]]
set top_edge [expr {[lindex $track_u end] + 1.0}]
set bottom_edge [expr {$ring_n1_bottom - 1.0}]

foreach row [concat {n1 n2 p1 p2 p3} $controller_rows] {
    place_row [set row_$row] [set y_$row] [expr {-[row_width [set row_$row]] / 2.0}]
}
set pair_space 3.0
place_row $row_left_pair $y_pair [expr {-$pair_space / 2.0 - $ring_gap - [row_width $row_left_pair]}]
place_row $row_right_pair $y_pair [expr {$pair_space / 2.0 + $ring_gap}]

set resistor_count [expr {[llength $resistor_order] + 2}]
set resistor_x0 [expr {$rows_left + $implant + 1.2}]
set ring_r_left [expr {$resistor_x0 - $implant - 1.2}]
set ring_r_right [expr {$resistor_x0 + ($resistor_count - 1) * $resistor_pitch + $implant + 1.2}]
set x_sn [expr {$ring_r_right + 2.0 + $ring_gap}]
place_row $row_sn $y_band $x_sn
set x_sp [expr {$x_sn + [row_width $row_sn] + 2 * $ring_gap + 3.0}]
place_row $row_sp $y_band $x_sp

# trunks beside the rows, m3, the supplies wide and nearest
set supply_width 2.0
set trunk_x [dict create]
set trunk_taps [dict create]
set left_trunks {PBIAS NBIAS d1 s1 VMID ITAIL1 ITAIL2 ITAIL3 ILOAD1 ILOAD2 ILOAD3 IBN1 IBN2 IBN3 IBP1 IBP2 IBP3}
set right_trunks {d2 s2 VCTRL atail rb VREF}
set edge_left [expr {$rows_left - $ring_gap - 1.6}]
set edge_right [expr {$rows_right + $ring_gap + 1.6}]
foreach {side edge sign} [list left $edge_left -1 right $edge_right 1] {
    set x [expr {$edge + $sign * $supply_width / 2.0}]
    foreach net {VSS VDD} {
        dict set trunk_x "$net $side" $x
        set x [expr {$x + $sign * ($supply_width + 0.8)}]
    }
    set x [expr {$x - $sign * ($supply_width / 2.0 + 0.8 - 0.6)}]
    foreach net [set ${side}_trunks] {
        dict set trunk_x $net $x
        set x [expr {$x + $sign * $track_pitch}]
    }
    set far_$side [expr {$x - $sign * $track_pitch + $sign * 1.0}]
}

# the trunks of a net: both sides for a supply, none for a net that stays in one channel
proc trunk {net} {
    if {$net in {VDD VSS}} {return [list "$net left" "$net right"]}
    if {[dict exists $::trunk_x $net]} {return [list $net]}
    return {}
}

# a via2 onto the trunk at y, three of them on a supply trunk
proc trunk_tap {key y} {
    set x [dict get $::trunk_x $key]
    set net [lindex $key 0]
    if {[llength $key] > 1} {
        foreach dx {-0.6 0 0.6} {
            lappend ::cuts [list via2 [expr {$x + $dx}] $y]
            rect via2 [expr {$x + $dx - 0.14}] [expr {$y - 0.14}] [expr {$x + $dx + 0.14}] [expr {$y + 0.14}]
        }
        wire $net m2 [expr {$x - 0.9}] [expr {$y - 0.2}] [expr {$x + 0.9}] [expr {$y + 0.2}]
    } else {
        via2 $net $x $y
    }
    dict lappend ::trunk_taps $key $y
}

# m2 bar over the stripes in taps, on to the net's trunks, with a via1 on each stripe
proc bar {net y taps {height 0.4}} {
    set ends $taps
    foreach key [trunk $net] {lappend ends [dict get $::trunk_x $key]}
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
    if {[llength [trunk $net]] > 1} {
        set x1 [expr {$x1 - 0.7}]
        set x2 [expr {$x2 + 0.7}]
    }
    hbar $net m2 $y $x1 $x2 $height
    foreach x $taps {via1 $net $x $y}
    foreach key [trunk $net] {trunk_tap $key $y}
}

# bar levels of a row of units: the supply at the bottom of the stripes, the drains above it
proc levels {y w nets supply_height} {
    set bottom [expr {$y - $w / 2.0 + 0.25}]
    set found [dict create supply [expr {$bottom + $supply_height / 2.0}]]
    set level [expr {$bottom + $supply_height + 0.6}]
    foreach net $nets {
        dict set found $net $level
        set level [expr {$level + 0.8}]
    }
    if {$level - 0.8 + 0.2 > $y + $w / 2.0 - 0.25} {
        error "[llength $nets] drain bars do not fit stripes $w um wide"
    }
    return $found
}

# gate rail of the names on one side, with a via on the first gate and an m2 stub to the trunk
proc rail_to_trunk {net side names} {
    set rail [gate_rail $net $side $names]
    set trunk_x [dict get $::trunk_x $net]
    set x [gate_x [lindex $names [expr {$trunk_x < 0 ? 0 : "end"}]] 0]
    via1 $net $x $rail
    hbar $net m2 $rail [expr {min($x, $trunk_x) - 0.2}] [expr {max($x, $trunk_x) + 0.2}]
    trunk_tap $net $rail
}

# placement

load $draft
foreach name [dict keys $devices] {place_transistor $name}
for {set i 0} {$i < $resistor_count} {incr i} {
    box values 0 0 0 0
    getcell ct_resistor child 0 0 parent [internal [expr {$resistor_x0 + $i * $resistor_pitch}]] [internal $y_band]
}

# rows of units: rings, supply bar, drain bars and the gate rail

proc unit_row_routing {row names kind supply supply_height drain_of gate} {
    set y [field [lindex $names 0] y]
    set left [expr {-[row_width $names] / 2.0 - $::ring_gap}]
    set right [expr {[row_width $names] / 2.0 + $::ring_gap}]
    ring ring_$row [expr {$kind eq "pfet" ? "ntap" : "ptap"}] $left [set ::ring_${row}_bottom] \
        $right [set ::ring_${row}_top]

    set nets {}
    foreach name $names {
        set net [dict get $drain_of [field $name copy]]
        if {$net ni $nets} {lappend nets $net}
    }
    set levels [levels $y [field [lindex $names 0] w] $nets $supply_height]
    set taps [list $left $right]
    foreach name $names {lappend taps [contact $name 1]}
    bar $supply [dict get $levels supply] $taps $supply_height
    foreach net $nets {
        set taps {}
        foreach name $names {
            if {[dict get $drain_of [field $name copy]] eq $net} {lappend taps [contact $name 0]}
        }
        bar $net [dict get $levels $net] $taps
    }
    if {$gate ne ""} {rail_to_trunk $gate top $names}
}

foreach row {p1 p2 p3} {
    unit_row_routing $row [set row_$row] pfet VDD 1.2 $pmos_drain PBIAS
}
foreach row {n1 n2} {
    unit_row_routing $row [set row_$row] nfet VSS 1.0 $nmos_drain NBIAS
}
foreach row $controller_rows {
    unit_row_routing $row [set row_$row] nfet VSS 1.2 $controller_drain ""
    foreach {gate side} {d1 top d2 bottom} {
        set names {}
        foreach name [set row_$row] {
            if {[dict get $controller_gate [field $name copy]] eq $gate} {lappend names $name}
        }
        rail_to_trunk $gate $side $names
    }
}

# pair: drains above, sources below, the gate on both sides; each n-well ring on its source

foreach {names device dummy drain source gate} [list $row_left_pair pc1 dummy_l d1 s1 VMID \
        $row_right_pair pc2 dummy_r d2 s2 VCTRL] {
    set left [expr {[field [lindex $names 0] x] - [half_width [lindex $names 0]] - $ring_gap}]
    set right [expr {[field [lindex $names end] x] + [half_width [lindex $names end]] + $ring_gap}]
    ring ring_$device ntap $left $ring_pair_bottom $right $ring_pair_top $source
    set level [level [list $device]]
    bar $drain [expr {$y_pair + $level}] [drains $device]
    bar $source [expr {$y_pair - $level}] [concat [sources $device] [contact $dummy 0] $left $right]
    rail_to_trunk $gate top [list $device]
    rail_to_trunk $gate bottom [list $device]

    # the dummy's stripes and gate joined on m1 to its source
    set ends [list [contact $dummy 0] [contact $dummy 1]]
    set edge [expr {$y_pair - $w_pair / 2.0}]
    wire $source m1 [expr {[tcl::mathfunc::min {*}$ends] - 0.18}] [expr {$edge - 0.435}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.18}] [expr {$y_pair - $level + 0.18}]
}

# resistor row: ladder links on m2 at the end contacts, exits on m3 into the channels

ring ring_r ptap $ring_r_left [expr {$y_band - $resistor_reach - 1.0}] $ring_r_right \
    [expr {$y_band + $resistor_reach + 1.0}]
set top_end [expr {$y_band + $resistor_end}]
set bottom_end [expr {$y_band - $resistor_end}]
set ladder_x {}
for {set i 0} {$i < [llength $resistor_order]} {incr i} {
    set x [expr {$resistor_x0 + ($i + 1) * $resistor_pitch}]
    switch [lindex $resistor_order $i] {
        L {lappend ladder_x $x}
        B {
            via1 rb $x [expr {$y_band + $resistor_exit}]
            drop u rb $x [expr {$y_band + $resistor_exit}]
            via1 VSS $x [expr {$y_band - $resistor_exit}]
            drop l VSS $x [expr {$y_band - $resistor_exit}]
        }
        C {
            via1 s1 $x [expr {$y_band + $resistor_exit}]
            drop u s1 $x [expr {$y_band + $resistor_exit}]
            via1 s2 $x [expr {$y_band - $resistor_exit}]
            drop l s2 $x [expr {$y_band - $resistor_exit}]
        }
    }
}

# unit j runs from node j to node j + 1, upwards for even j, so odd nodes are linked at the top
proc ladder_net {node} {
    if {$node == 0} {return VSS}
    if {$node == $::tap} {return VTAP}
    if {$node == $::middle} {return VMID}
    if {$node == $::ladder} {return VREF}
    return ladder$node
}
foreach node [list $tap $middle $ladder] {
    if {$node % 2} {error "the layout takes the taps from the lower ends, node $node is at an upper end"}
}
for {set node 1} {$node < $ladder} {incr node} {
    set net [ladder_net $node]
    set y [expr {$node % 2 ? $top_end : $bottom_end}]
    set x1 [lindex $ladder_x [expr {$node - 1}]]
    set x2 [lindex $ladder_x $node]
    hbar $net m2 $y [expr {$x1 - 0.18}] [expr {$x2 + 0.18}]
    via1 $net $x1 $y
    via1 $net $x2 $y
    if {$net in {VTAP VMID}} {drop l $net $x1 $y}
}
via1 VSS [lindex $ladder_x 0] $bottom_end
drop l VSS [lindex $ladder_x 0] $bottom_end
via1 VREF [lindex $ladder_x end] $bottom_end
drop l VREF [lindex $ladder_x end] $bottom_end

# dummies on VSS, strapped to the ring's sides
foreach {x side} [list $resistor_x0 $ring_r_left \
        [expr {$resistor_x0 + ($resistor_count - 1) * $resistor_pitch}] $ring_r_right] {
    foreach y [list $top_end $bottom_end] {
        wire VSS m1 [expr {min($x, $side) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $side) + 0.3}] [expr {$y + 0.3}]
    }
}
via1 VSS $ring_r_left $y_band
drop l VSS $ring_r_left $y_band

# V-to-I amplifier, follower and start-up, every terminal dropped into channel L
# {device {drain source gate}}, a multi-finger device with drains on even contacts

set terminals {
    na1 {aload VSS aload} na2 {aout VSS aload} mb {PBIAS rb aout} ps2 {startup VSS NBIAS} ps3 {PBIAS VSS startup}
    pa1 {aload atail VTAP} pa2 {aout atail rb} ps1 {startup VDD VSS}
}
foreach {row kind net} [list $row_sn ptap VSS $row_sp ntap VDD] {
    set first [lindex $row 0]
    set last [lindex $row end]
    set left [expr {[field $first x] - [half_width $first] - 1.0 - $ring_gap}]
    set right [expr {[field $last x] + [half_width $last] + $ring_gap}]
    lassign [row_reach $row] top bottom
    ring ring_$first $kind $left [expr {$y_band - $bottom - $ring_gap}] $right [expr {$y_band + $top + $ring_gap}]
    via1 $net $left $y_band
    drop l $net $left $y_band
    foreach name $row {
        lassign [dict get $terminals $name] drain source gate
        for {set i 0} {$i <= [field $name nf]} {incr i} {
            set x [contact $name $i]
            set terminal [expr {$i % 2 ? $source : $drain}]
            via1 $terminal $x $y_band
            drop l $terminal $x $y_band
        }
        set x [expr {[field $name x] - [half_width $name] - 0.6}]
        set rail [gate_rail $gate bottom [list $name] [list $x]]
        via1 $gate $x $rail
        drop l $gate $x $rail
    }
}

# channels on to the trunks

foreach {channel nets} [list l $channel_l u $channel_u] {
    foreach net $nets {
        set y [track_y $channel $net]
        foreach key [trunk $net] {
            trunk_tap $key $y
            tap $channel $net [dict get $trunk_x $key]
        }
    }
}
draw_tracks

# trunks, the ports' down to the bottom edge

set ports {VDD VSS VREF VCTRL PBIAS NBIAS ITAIL1 ITAIL2 ITAIL3 ILOAD1 ILOAD2 ILOAD3 IBP1 IBP2 IBP3 IBN1 IBN2 IBN3}
dict for {key ys} $trunk_taps {
    set net [lindex $key 0]
    set x [dict get $trunk_x $key]
    set y1 [expr {$net in $ports ? $bottom_edge : [tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set width [expr {[llength $key] > 1 ? $supply_width : 0.4}]
    vbar $net m3 $x $y1 $y2 $width
}
foreach key [dict keys $trunk_x] {
    if {![dict exists $trunk_taps $key]} {error "trunk $key has no tap"}
}

# centroid of every copy against the middle of its rows
foreach {group rows} [list PBIAS {p1 p2 p3} NBIAS {n1 n2} controller $controller_rows] {
    set sums [dict create]
    set names {}
    foreach row $rows {set names [concat $names [set row_$row]]}
    foreach name $names {
        dict update sums [field $name copy] sum {
            lassign [expr {[info exists sum] ? $sum : {0 0 0}}] count x y
            set sum [list [incr count] [expr {$x + [field $name x]}] [expr {$y + [field $name y]}]]
        }
    }
    set ys {}
    foreach row $rows {lappend ys [set y_$row]}
    set middle_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set worst 0
    set worst_copy ""
    dict for {copy sum} $sums {
        lassign $sum count x y
        set offset [expr {hypot($x / $count, $y / $count - $middle_y)}]
        if {$offset > $worst} {set worst $offset; set worst_copy $copy}
    }
    puts [format "control: %s copies centred within %.2f um of their rows' middle (%s)" $group $worst $worst_copy]
}

set clashes [check_routing control]

flatten vga_control
load vga_control

set labels {}
foreach net $ports {
    set key [lindex [trunk $net] 0]
    lappend labels $net m3 [dict get $trunk_x $key] [expr {$bottom_edge + 0.2}]
}
label_ports $labels
report_size vga_control

gds write $outdir/vga_control.gds
save $outdir/vga_control.mag

if {$clashes} {
    error "$clashes routing clashes, see above"
}
