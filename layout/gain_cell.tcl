# run under catch, so that a bad record ends Magic with an error status rather than at its prompt
if {![info exists gain_cell_sourced]} {
    set gain_cell_sourced 1
    if {[catch {source [info script]} message]} {
        puts stderr "gain_cell: $message"
        exit 1
    }
    quit -noprompt
}

package require json

# sizing record and counts

set record design/vga.sizing.json
if {[info exists ::env(GAIN_CELL_RECORD)]} {
    set record $::env(GAIN_CELL_RECORD)
}
set outdir build/layout
file mkdir $outdir

set stream [open $record]
set cell [dict get [json::json2dict [read $stream]] gain_cell]
close $stream

proc whole {value what} {
    if {$value <= 0 || abs($value - round($value)) > 1e-9} {
        error "$what is $value, not a positive whole number of units"
    }
    return [expr {int(round($value))}]
}

set k [dict get $cell k]
set trim [dict get $cell trim]
set units [whole [dict get $cell input units] "input units per side"]
set mirror_fingers [whole [dict get $cell mirror fingers] "mirror fingers"]
set load_fingers [whole [expr {$k * $units}] "K times the input units"]
set source_fingers [whole [expr {2 * ($k + 1 + $trim)}] "2 (K + 1 + trim) source fingers"]
set trim_fingers [whole [expr {2 * $trim}] "trim sink fingers"]
set pair_fingers [whole [dict get $cell cmfb_pair fingers] "CMFB pair fingers"]

set input [dict get $cell input]
set mirror [dict get $cell mirror]
set pmos_source [dict get $cell source]
set cmfb_pair [dict get $cell cmfb_pair]
set cmfb_load [dict get $cell cmfb_load]
set trim_mirror [dict get $cell trim_mirror]
set sense [dict get $cell sense]

set sense_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
set sense_suffix ""
foreach {width suffix} $sense_widths {
    if {abs([dict get $sense w] - $width) < 1e-6} {set sense_suffix $suffix}
}
if {$sense_suffix eq ""} {
    error "sense width [dict get $sense w] is not a res_xhigh_po width"
}

# geometry helpers, all in um

proc internal {value} {expr {int(round($value * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

set wires {}
set spacing {m1 0.14 m2 0.14 m3 0.3}

proc wire {net layer x1 y1 x2 y2} {
    lappend ::wires [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect $layer $x1 $y1 $x2 $y2
}

set cuts {}

proc via1 {net x y} {
    lappend ::cuts [list via1 $x $y]
    wire $net m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    wire $net m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {net x y} {
    lappend ::cuts [list via2 $x $y]
    wire $net m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    wire $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {net x y} {
    via1 $net $x $y
    via2 $net $x $y
}

proc hbar {net layer y x1 x2 {height 0.4}} {
    set half [expr {$height / 2.0}]
    wire $net $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {net layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    wire $net $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# m3 drop from a via2 at (x, y1) to a channel track at y2
proc pin {net x y1 y2} {
    via2 $net $x $y1
    vbar $net m3 $x $y1 $y2
    via2 $net $x $y2
}

# transistors

set devices [dict create]

proc transistor {name kind w l nf args} {
    set device [dict create name $name kind $kind w $w l $l nf $nf topc 1 botc 0 gap 0.6]
    foreach {key value} $args {dict set device $key $value}
    dict set ::devices $name $device
    return $name
}

proc field {name key} {dict get $::devices $name $key}

proc pitch {name} {expr {[field $name l] + 0.29}}

proc half_width {name} {expr {([field $name nf] * [pitch $name] + 0.29) / 2.0}}

proc poly_contact {name} {expr {[field $name kind] eq "pfet" ? 0.32 : 0.275}}

# diffusion contact i, drains on even i
proc contact {name i} {
    expr {[field $name x] + ($i - [field $name nf] / 2.0) * [pitch $name]}
}

proc drains {name} {
    set list {}
    for {set i 0} {$i <= [field $name nf]} {incr i 2} {lappend list [contact $name $i]}
    return $list
}

proc sources {name} {
    set list {}
    for {set i 1} {$i <= [field $name nf]} {incr i 2} {lappend list [contact $name $i]}
    return $list
}

# the generator centres the bounding box, not the diffusion, when one gate contact is left out
proc draw_offset {name} {
    set edge [expr {[field $name w] / 2.0}]
    set pad [expr {$edge + [poly_contact $name] + 0.165}]
    set top [expr {[field $name topc] ? $pad : $edge + 0.13}]
    set bottom [expr {[field $name botc] ? $pad : $edge + 0.13}]
    expr {($top - $bottom) / 2.0}
}

proc draw_transistor {name} {
    set kind sky130_fd_pr__[field $name kind]_01v8
    set params [dict merge [sky130::${kind}_defaults] [list w [field $name w] l [field $name l] \
        nf [field $name nf] guard 0 topc [field $name topc] botc [field $name botc]]]
    load gc_$name
    sky130::${kind}_draw $params
}

proc place_transistor {name} {
    box values 0 0 0 0
    set y [expr {[field $name y] + [draw_offset $name]}]
    getcell gc_$name child 0 0 parent [internal [field $name x]] [internal $y]
}

# m1 rail over the gate contacts, wide enough for a via, returning the via height
proc gate_rail {net side names {extra {}}} {
    set first [lindex $names 0]
    set w [field $first w]
    set inner [expr {$w / 2.0 + [poly_contact $first] - 0.115}]
    set outer [expr {$inner + 0.5}]
    set x1 1e9
    set x2 -1e9
    foreach name $names {
        set pad [expr {max([field $name l] - 0.16, 0.17) / 2.0 + 0.06}]
        set nf [field $name nf]
        set x1 [expr {min($x1, [contact $name 0] + [pitch $name] / 2.0 - $pad)}]
        set x2 [expr {max($x2, [contact $name $nf] - [pitch $name] / 2.0 + $pad)}]
    }
    foreach x $extra {
        set x1 [expr {min($x1, $x - 0.18)}]
        set x2 [expr {max($x2, $x + 0.18)}]
    }
    set y [field $first y]
    if {$side eq "top"} {
        wire $net m1 $x1 [expr {$y + $inner}] $x2 [expr {$y + $outer}]
        return [expr {$y + $inner + 0.25}]
    }
    wire $net m1 $x1 [expr {$y - $outer}] $x2 [expr {$y - $inner}]
    return [expr {$y - $inner - 0.25}]
}

# height of a source or drain bar above the centre line, inside the narrowest stripes it taps
proc level {names} {
    set level 1.4
    foreach name $names {set level [expr {min($level, [field $name w] / 2.0 - 0.2)}]}
    return $level
}

# m2 bar across the stripes, with a via1 on each stripe in taps
proc sd_bar {net y taps} {
    hbar $net m2 $y [expr {[tcl::mathfunc::min {*}$taps] - 0.18}] [expr {[tcl::mathfunc::max {*}$taps] + 0.18}]
    foreach x $taps {via1 $net $x $y}
}

# gate rail, drain bar and the m2 strap between them for a diode-connected device
proc diode {net names index bar} {
    set device [lindex $names 0]
    set x [contact $device $index]
    set rail [gate_rail $net top $names [list $x]]
    sd_bar $net $bar [drains $device]
    via1 $net $x $rail
    vbar $net m2 $x $bar $rail 0.36
    return $rail
}

proc place_row {names y0 x0} {
    set cursor $x0
    set first 1
    foreach name $names {
        if {!$first} {set cursor [expr {$cursor + [field $name gap]}]}
        set first 0
        dict set ::devices $name x [expr {$cursor + [half_width $name]}]
        dict set ::devices $name y $y0
        set cursor [expr {$cursor + 2 * [half_width $name]}]
    }
}

proc row_width {names} {
    set width 0
    set first 1
    foreach name $names {
        if {!$first} {set width [expr {$width + [field $name gap]}]}
        set first 0
        set width [expr {$width + 2 * [half_width $name]}]
    }
    return $width
}

# reach of a row above and below its centre line, for devices and then for m2
proc row_reach {names} {
    set top 0
    set bottom 0
    foreach name $names {
        set edge [expr {[field $name w] / 2.0}]
        set rail [expr {$edge + [poly_contact $name] + 0.385}]
        set top [expr {max($top, [field $name topc] ? $rail : $edge + 0.13)}]
        set bottom [expr {max($bottom, [field $name botc] ? $rail : $edge + 0.13)}]
    }
    return [list $top $bottom [expr {$top - 0.07}] [expr {$bottom - 0.07}]]
}

# tap rings from the kit's guard ring, in their own cells

proc ring {name kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    load gc_$name
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types \
        {viagb 100 viagt 100 viagl 90 viagr 90}]
    load gain_cell_draft
    box values 0 0 0 0
    getcell gc_$name child 0 0 parent [internal [expr {($x1 + $x2) / 2.0}]] [internal [expr {($y1 + $y2) / 2.0}]]

    # the ring's side and end contacts leave short m1 gaps at the corners
    set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]
    foreach x [list $x1 $x2] {
        wire $net m1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
    }
}

# devices

set w_in [dict get $input w]
set l_in [dict get $input l]
set w_mirror [dict get $mirror w]
set l_mirror [dict get $mirror l]

set row_a [list \
    [transistor mpc1 pfet [dict get $cmfb_load w] [dict get $cmfb_load l] 1] \
    [transistor mpc2 pfet [dict get $cmfb_load w] [dict get $cmfb_load l] 1] \
    [transistor mpc3 pfet [dict get $cmfb_load w] [dict get $cmfb_load l] 1] \
    [transistor mpn pfet [dict get $pmos_source w] [dict get $pmos_source l] $source_fingers gap 1.2] \
    [transistor mpd pfet [dict get $pmos_source w] [dict get $pmos_source l] 2] \
    [transistor mpp pfet [dict get $pmos_source w] [dict get $pmos_source l] $source_fingers]]

# common-centroid order, A B B A repeated
set pair_order {}
for {set i 0} {$i < 2 * $units} {incr i} {
    lappend pair_order [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
}
set row_b [list [transistor m3 nfet $w_in $l_in $load_fingers]]
lappend row_b [transistor dummy_left nfet $w_in $l_in 1 topc 0 botc 1]
set count_a 0
set count_b 0
set units_a {}
set units_b {}
foreach side $pair_order {
    if {$side eq "a"} {
        lappend units_a [transistor m1_$count_a nfet $w_in $l_in 1]
        lappend row_b m1_$count_a
        incr count_a
    } else {
        lappend units_b [transistor m2_$count_b nfet $w_in $l_in 1 topc 0 botc 1]
        lappend row_b m2_$count_b
        incr count_b
    }
}
lappend row_b [transistor dummy_right nfet $w_in $l_in 1 topc 0 botc 1]
lappend row_b [transistor m4 nfet $w_in $l_in $load_fingers]
set pair_units [concat $units_a $units_b]

set row_c [list \
    [transistor mdi nfet $w_mirror $l_mirror $mirror_fingers] \
    [transistor mti nfet $w_mirror $l_mirror [expr {2 * $mirror_fingers}]] \
    [transistor mdl nfet $w_mirror $l_mirror $mirror_fingers gap 1.2] \
    [transistor mtl nfet $w_mirror $l_mirror [expr {2 * $mirror_fingers}]]]

set w_trim [dict get $trim_mirror w]
set l_trim [dict get $trim_mirror l]
set row_d [list \
    [transistor mbn nfet $w_mirror $l_mirror $mirror_fingers] \
    [transistor mct nfet $w_mirror $l_mirror $mirror_fingers] \
    [transistor mc1 nfet [dict get $cmfb_pair w] [dict get $cmfb_pair l] $pair_fingers gap 1.4] \
    [transistor mc2 nfet [dict get $cmfb_pair w] [dict get $cmfb_pair l] $pair_fingers gap 1.0] \
    [transistor mnd nfet $w_trim $l_trim 1 gap 1.4] \
    [transistor mtr1 nfet $w_trim $l_trim $trim_fingers] \
    [transistor mtr2 nfet $w_trim $l_trim $trim_fingers]]

foreach name [dict keys $devices] {draw_transistor $name}

set sense_device sky130_fd_pr__res_xhigh_po_$sense_suffix
load gc_sense
sky130::${sense_device}_draw [dict merge [sky130::${sense_device}_defaults] \
    [list w [dict get $sense w] l [dict get $sense l] guard 0]]

# the kit draws the body 0.16 um short of l and puts the end contacts 1.985 um past it
set sense_body [expr {([dict get $sense l] - 0.16) / 2.0}]
set sense_end [expr {$sense_body + 1.985}]
set sense_reach [expr {$sense_body + 2.13}]
set sense_shift 1.5

# floorplan
# rows from the bottom: E sense resistors, D CMFB and trim, C tail mirrors, B input pair, A PMOS

set ring_gap 0.585
set track_pitch 0.8
set channel_ab {INP OUTP OUTN cd2 trimg cd1}
set channel_bc {ILOAD ITAIL ltail tail INN}
set channel_cd {OUTP OUTN trimg cd2 cd1 VCM IBN}
set channel_de {OUTP OUTN cms}

set width_nmos [tcl::mathfunc::max [row_width $row_b] [row_width $row_c] [row_width $row_d] \
    [expr {2 * $sense_reach + $sense_shift + 1.0}]]
set width_a [row_width $row_a]
set centre [expr {$width_nmos / 2.0}]

# the first track sits 0.6 um above the lower row's m2 and the last 0.6 um below the upper row's
proc row_distance {lower upper tracks} {
    lassign $lower top_lower - m2_top_lower -
    lassign $upper - bottom_upper - m2_bottom_upper
    set routed [expr {$m2_top_lower + 1.2 + ($tracks - 1) * $::track_pitch + $m2_bottom_upper}]
    set ringed [expr {$top_lower + $bottom_upper + 2 * $::ring_gap + 0.17 + 1.5}]
    expr {max($routed, $ringed)}
}

proc tracks {names y_lower} {
    set y [expr {$y_lower + 0.6}]
    set list {}
    foreach name $names {
        lappend list $name $y
        set y [expr {$y + $::track_pitch}]
    }
    return $list
}

set sense_pitch 2.0
set reach_e [list [expr {$sense_pitch + 0.765}] 0.765 [expr {$sense_pitch + 0.2}] 0.2]
set reach_d [row_reach $row_d]
set reach_c [row_reach $row_c]
set reach_b [row_reach $row_b]
set reach_a [row_reach $row_a]

set y_e 0.0
set y_d [expr {$y_e + [row_distance $reach_e $reach_d [llength $channel_de]]}]
set y_c [expr {$y_d + [row_distance $reach_d $reach_c [llength $channel_cd]]}]
set y_b [expr {$y_c + [row_distance $reach_c $reach_b [llength $channel_bc]]}]
set y_a [expr {$y_b + [row_distance $reach_b $reach_a [llength $channel_ab]]}]

set track_de [tracks $channel_de [expr {$y_e + [lindex $reach_e 2]}]]
set track_cd [tracks $channel_cd [expr {$y_d + [lindex $reach_d 2]}]]
set track_bc [tracks $channel_bc [expr {$y_c + [lindex $reach_c 2]}]]
set track_ab [tracks $channel_ab [expr {$y_b + [lindex $reach_b 2]}]]

place_row $row_a $y_a [expr {$centre - $width_a / 2.0}]
place_row $row_b $y_b [expr {$centre - [row_width $row_b] / 2.0}]
place_row $row_c $y_c [expr {$centre - [row_width $row_c] / 2.0}]
place_row $row_d $y_d [expr {$centre - [row_width $row_d] / 2.0}]

# ring centre lines
set ring_left [expr {-$ring_gap}]
set ring_right [expr {$width_nmos + $ring_gap}]
set ring_a_left [expr {$centre - $width_a / 2.0 - $ring_gap}]
set ring_a_right [expr {$centre + $width_a / 2.0 + $ring_gap}]
foreach row {a b c d e} {
    set y [set y_$row]
    lassign [set reach_$row] top bottom
    set ring_${row}_top [expr {$y + $top + $ring_gap}]
    set ring_${row}_bottom [expr {$y - $bottom - $ring_gap}]
}

# trunks in the side margins
set trunk_x [dict create \
    OUTN [expr {$ring_left - 1.2}] \
    cd1 [expr {$ring_left - 2.1}] \
    trimg [expr {$ring_left - 3.0}] \
    OUTP [expr {$ring_right + 1.2}] \
    cd2 [expr {$ring_right + 2.1}]]
set edge_left [expr {$ring_left - 3.8}]
set edge_right [expr {$ring_right + 3.0}]

# placement

load gain_cell_draft
foreach name [dict keys $devices] {place_transistor $name}

set x_sense [expr {$centre + $sense_shift / 2.0}]
set x_sense_low [expr {$x_sense - $sense_shift}]
box values 0 0 0 0
getcell gc_sense 90 child 0 0 parent [internal $x_sense] [internal [expr {$y_e + $sense_pitch}]]
box values 0 0 0 0
getcell gc_sense 90 child 0 0 parent [internal $x_sense_low] [internal $y_e]

ring ring_a ntap $ring_a_left $ring_a_bottom $ring_a_right $ring_a_top
ring ring_b ptap $ring_left $ring_b_bottom $ring_right $ring_b_top
ring ring_c ptap $ring_left $ring_c_bottom $ring_right $ring_c_top
ring ring_d ptap $ring_left $ring_d_bottom $ring_right $ring_d_top
ring ring_e ptap $ring_left $ring_e_bottom $ring_right $ring_e_top

# tracks are drawn last, across every via recorded on them
set track_taps [dict create]

proc track_y {channel net} {dict get [set ::track_$channel] $net}

proc tap {channel net x} {
    dict lappend ::track_taps "$channel $net" $x
}

proc drop {channel net x y} {
    set track [track_y $channel $net]
    if {[dict exists $::track_taps "$channel $net"]} {
        foreach other [dict get $::track_taps "$channel $net"] {
            # a second via this close would break via2 spacing, so join the first one on m3
            if {abs($other - $x) < 0.7} {
                via2 $net $x $y
                vbar $net m3 $x $y $track
                hbar $net m3 $track [expr {min($x, $other) - 0.2}] [expr {max($x, $other) + 0.2}]
                return
            }
        }
    }
    pin $net $x $y $track
    tap $channel $net $x
}

# row A: PMOS sources and CMFB loads

set drain_a [expr {$y_a + [level $row_a]}]
set supply_a [expr {$y_a - [level $row_a]}]

set taps {}
foreach name $row_a {set taps [concat $taps [sources $name]]}
sd_bar VDD $supply_a [concat $taps $ring_a_left $ring_a_right]

diode cd1 {mpc1 mpc2} 0 $drain_a
drop ab cd1 [contact mpc1 0] $drain_a

sd_bar trimg $drain_a [drains mpc2]
drop ab trimg [contact mpc2 0] $drain_a

diode cd2 {mpc3} 0 $drain_a
drop ab cd2 [contact mpc3 0] $drain_a

set rail [gate_rail IBP top {mpn mpd mpp}]
sd_bar OUTN $drain_a [drains mpn]
drop ab OUTN [contact mpn 0] $drain_a
sd_bar IBP $drain_a [drains mpd]
stack IBP [contact mpd 1] $rail
vbar IBP m2 [contact mpd 1] $drain_a $rail 0.36
set top_edge [expr {$ring_a_top + 1.0}]
vbar IBP m3 [contact mpd 1] $rail $top_edge
sd_bar OUTP $drain_a [drains mpp]
drop ab OUTP [lindex [drains mpp] end] $drain_a

# row B: input pair, dummies and diode loads

set outn_b [expr {$y_b + [level $row_b]}]
set outp_b [expr {$outn_b - 0.8}]
set tail_b [expr {$outn_b - 1.6}]

set taps [drains m3]
foreach name $units_a {lappend taps [contact $name 0]}
sd_bar OUTN $outn_b $taps
set taps [drains m4]
foreach name $units_b {lappend taps [contact $name 0]}
sd_bar OUTP $outp_b $taps

set taps {}
foreach name $pair_units {lappend taps [contact $name 1]}
sd_bar tail $tail_b $taps
# the tail drop sits over the left dummy, clear of the INN drop in the middle
set tail_x [field dummy_left x]
hbar tail m2 $tail_b [expr {$tail_x - 0.19}] [tcl::mathfunc::min {*}$taps]
sd_bar ltail $tail_b [sources m3]
sd_bar ltail $tail_b [sources m4]

set rail [gate_rail OUTN top {m3} [list [contact m3 1]]]
via1 OUTN [contact m3 1] $rail
vbar OUTN m2 [contact m3 1] $outn_b $rail 0.36
drop ab OUTN [contact m3 0] $outn_b

set rail [gate_rail OUTP top {m4} [list [contact m4 1]]]
via1 OUTP [contact m4 1] $rail
vbar OUTP m2 [contact m4 1] $outp_b $rail 0.36
drop ab OUTP [lindex [drains m4] end] $outp_b

set middle [expr {([field [lindex $row_b 1] x] + [field [lindex $row_b end-1] x]) / 2.0}]
set rail [gate_rail INP top $units_a [list $middle]]
via1 INP $middle $rail
drop ab INP $middle $rail

set rail [gate_rail INN bottom $units_b [list $middle]]
via1 INN $middle $rail
drop bc INN $middle $rail

drop bc tail $tail_x $tail_b
drop bc ltail [contact m3 1] $tail_b
drop bc ltail [contact m4 1] $tail_b

foreach name {dummy_left dummy_right} {
    wire VSS m1 [expr {[contact $name 0] - 0.115}] [expr {$y_b - [field $name w] / 2.0 + 0.2}] \
        [expr {[contact $name 1] + 0.115}] $ring_b_bottom
}

# row C: tail and load-tail mirrors

set drain_c [expr {$y_c + [level $row_c]}]
set ground_c [expr {$y_c - [level $row_c]}]

set taps {}
foreach name $row_c {set taps [concat $taps [sources $name]]}
sd_bar VSS $ground_c [concat $taps $ring_left $ring_right]

set rail [diode ITAIL {mdi mti} 1 $drain_c]
drop bc ITAIL [contact mdi 1] $rail
sd_bar tail $drain_c [drains mti]
drop bc tail [contact mti 0] $drain_c

set rail [diode ILOAD {mdl mtl} 1 $drain_c]
drop bc ILOAD [contact mdl 1] $rail
sd_bar ltail $drain_c [drains mtl]
drop bc ltail [contact mtl 0] $drain_c

# row D: CMFB pair, its bias and the trim sinks

set ctail_d [expr {$y_d + [level {mct mc1 mc2}]}]
set pair_d [expr {$ctail_d - 0.8}]
set ground_d [expr {$y_d - [level {mbn mct mnd mtr1 mtr2}]}]
set drain_d [expr {$y_d + [level {mbn}]}]
set trim_d [expr {$y_d + [level {mnd mtr1 mtr2}]}]

set taps {}
foreach name {mbn mct mnd mtr1 mtr2} {set taps [concat $taps [sources $name]]}
sd_bar VSS $ground_d [concat $taps $ring_left $ring_right]

set rail [diode IBN {mbn mct} 1 $drain_d]
drop cd IBN [contact mbn 1] $rail

sd_bar ctail $ctail_d [concat [drains mct] [sources mc1] [sources mc2]]

# the gate drops sit in the gaps beside the pair, clear of the drain drops
set cms_x [expr {[field mc1 x] - [half_width mc1] - 0.7}]
set rail [gate_rail cms top {mc1} [list $cms_x]]
via1 cms $cms_x $rail
drop de cms $cms_x $rail
sd_bar cd1 $pair_d [drains mc1]
drop cd cd1 [contact mc1 0] $pair_d

set vcm_x [expr {[field mc2 x] + [half_width mc2] + 0.7}]
set rail [gate_rail VCM top {mc2} [list $vcm_x]]
via1 VCM $vcm_x $rail
drop cd VCM $vcm_x $rail
sd_bar cd2 $pair_d [drains mc2]
drop cd cd2 [contact mc2 0] $pair_d

set rail [diode trimg {mnd mtr1 mtr2} 0 $trim_d]
drop cd trimg [contact mnd 0] $rail
sd_bar OUTN $trim_d [drains mtr1]
drop cd OUTN [contact mtr1 0] $trim_d
sd_bar OUTP $trim_d [drains mtr2]
drop cd OUTP [lindex [drains mtr2] end] $trim_d

# row E: sense resistors, OUTN to cms above and OUTP to cms below

set y_high [expr {$y_e + $sense_pitch}]
foreach {net x y} [list \
        OUTN [expr {$x_sense - $sense_end}] $y_high \
        cms [expr {$x_sense + $sense_end}] $y_high \
        OUTP [expr {$x_sense_low - $sense_end}] $y_e \
        cms [expr {$x_sense_low + $sense_end}] $y_e] {
    via1 $net $x $y
    drop de $net $x $y
}

# trunks

foreach {net channels} {OUTN {ab cd de} OUTP {ab cd de} cd1 {ab cd} cd2 {ab cd} trimg {ab cd}} {
    set x [dict get $trunk_x $net]
    vbar $net m3 $x [track_y [lindex $channels 0] $net] [track_y [lindex $channels end] $net]
    foreach channel $channels {
        via2 $net $x [track_y $channel $net]
        tap $channel $net $x
    }
}

# ports reached by a track run to the side edges
foreach {channel net side} {ab INP left bc INN left bc ITAIL right bc ILOAD right cd IBN right cd VCM right} {
    tap $channel $net [set edge_$side]
}

dict for {key xs} $track_taps {
    lassign $key channel net
    hbar $net m2 [track_y $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
}

# VSS straps between the NMOS rings, on the ring sides
foreach x [list $ring_left $ring_right] {
    foreach {lower upper} {e d d c c b} {
        wire VSS m1 [expr {$x - 0.115}] [expr {[set ring_${lower}_top] - 1.0}] \
            [expr {$x + 0.115}] [expr {[set ring_${upper}_bottom] + 1.0}]
    }
}

# spacing check of the painted routing
proc gap {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    expr {hypot($dx, $dy)}
}
set clashes 0
set count [llength $wires]
for {set i 0} {$i < $count} {incr i} {
    set a [lindex $wires $i]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set b [lindex $wires $j]
        if {[lindex $a 1] ne [lindex $b 1] || [lindex $a 0] eq [lindex $b 0]} continue
        if {[gap $a $b] < [dict get $spacing [lindex $a 1]] - 1e-6} {
            puts "gain_cell: [lindex $a 1] clash between $a and $b"
            incr clashes
        }
    }
}

set cut_rules {via1 {0.15 0.17} via2 {0.2 0.2}}
set count [llength $cuts]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $cuts $i] layer ax ay
    lassign [dict get $cut_rules $layer] size rule
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $cuts $j] other bx by
        if {$other ne $layer} continue
        set dx [expr {abs($ax - $bx) - $size}]
        set dy [expr {abs($ay - $by) - $size}]
        if {$ax == $bx && $ay == $by} continue
        set distance [expr {$dx > 0 && $dy > 0 ? hypot($dx, $dy) : max($dx, $dy)}]
        if {$distance < $rule - 1e-6} {
            puts "gain_cell: $layer cuts too close at ($ax, $ay) and ($bx, $by)"
            incr clashes
        }
    }
}

# flat cell, ports and output

flatten gain_cell
load gain_cell

# ports in the schematic's order, each on a piece of its own metal
set ports [list \
    VDD m1 $centre $ring_a_top \
    VSS m1 $centre $ring_e_bottom \
    INP m2 [expr {$edge_left + 0.1}] [track_y ab INP] \
    INN m2 [expr {$edge_left + 0.1}] [track_y bc INN] \
    OUTP m3 [dict get $trunk_x OUTP] [track_y de OUTP] \
    OUTN m3 [dict get $trunk_x OUTN] [track_y de OUTN] \
    ITAIL m2 [expr {$edge_right - 0.1}] [track_y bc ITAIL] \
    ILOAD m2 [expr {$edge_right - 0.1}] [track_y bc ILOAD] \
    IBP m3 [contact mpd 1] [expr {$top_edge - 0.15}] \
    IBN m2 [expr {$edge_right - 0.1}] [track_y cd IBN] \
    VCM m2 [expr {$edge_right - 0.1}] [track_y cd VCM]]

set index 0
foreach {name layer x y} $ports {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $name c $layer
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "gain_cell: %.2f um x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]

gds write $outdir/gain_cell.gds
save $outdir/gain_cell.mag

if {$clashes} {
    error "$clashes routing clashes, see above"
}
