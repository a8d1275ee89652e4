# run under catch, so that a bad record ends Magic with an error status rather than at its prompt
if {![info exists gain_cell_sourced]} {
    set gain_cell_sourced 1
    if {[catch {source [info script]} message]} {
        puts stderr "gain_cell: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] geometry.tcl]
set prefix gc_
set draft gain_cell_draft

# sizing record and counts

set record [record_path GAIN_CELL_RECORD]
set outdir build/layout
file mkdir $outdir
set cell [dict get [read_record $record] gain_cell]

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

set sense_device [resistor_device [dict get $sense w]]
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

set channel_ab {INP OUTP OUTN cd2 trimg cd1}
set channel_bc {ILOAD ITAIL ltail tail INN}
set channel_cd {OUTP OUTN trimg cd2 cd1 VCM IBN}
set channel_de {OUTP OUTN cms}

set width_nmos [tcl::mathfunc::max [row_width $row_b] [row_width $row_c] [row_width $row_d] \
    [expr {2 * $sense_reach + $sense_shift + 1.0}]]
set width_a [row_width $row_a]
set centre [expr {$width_nmos / 2.0}]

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

draw_tracks

# VSS straps between the NMOS rings, on the ring sides
foreach x [list $ring_left $ring_right] {
    foreach {lower upper} {e d d c c b} {
        wire VSS m1 [expr {$x - 0.115}] [expr {[set ring_${lower}_top] - 1.0}] \
            [expr {$x + 0.115}] [expr {[set ring_${upper}_bottom] + 1.0}]
    }
}

set clashes [check_routing gain_cell]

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

label_ports $ports
report_size gain_cell

gds write $outdir/gain_cell.gds
save $outdir/gain_cell.mag

if {$clashes} {
    error "$clashes routing clashes, see above"
}
