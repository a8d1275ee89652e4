# run under catch, so that a bad record ends Magic with an error status rather than at its prompt
if {![info exists offset_loop_sourced]} {
    set offset_loop_sourced 1
    if {[catch {source [info script]} message]} {
        puts stderr "offset_loop: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] geometry.tcl]
set prefix ol_

# sizing record

set record [record_path OFFSET_LOOP_RECORD]
set outdir build/layout
file mkdir $outdir
set sizing [read_record $record]
set bias [dict get $sizing bias]
set loop [dict get $sizing offset_loop]

set unit [dict get $bias nmos_unit]
set amp [dict get $loop amp]
set gm [dict get $loop gm]
set pair [dict get $amp pair]
set load [dict get $amp load]
set cmfb [dict get $amp cmfb_pair]
set cap [dict get $loop c]
set sense [dict get $loop r]
set degeneration [dict get $bias resistor]

set pair_fingers [whole [dict get $pair fingers] "integrator pair fingers"]
set load_fingers [whole [expr {[dict get $amp load_ratio] * [dict get $load fingers]}] "integrator load fingers"]
set diode_fingers [whole [dict get $load fingers] "integrator diode fingers"]
set tail_fingers [whole [dict get $amp tail_units] "integrator tail units"]
set cmfb_tail_fingers [whole [dict get $amp cmfb_tail_units] "integrator CMFB tail units"]
set gm_fingers [whole [dict get $gm pair fingers] "transconductor fingers"]
set gm_tail_fingers [whole [dict get $gm tail_units] "transconductor tail units"]
if {[whole [dict get $gm degeneration_units] "degeneration units"] != 1} {
    error "the layout draws one degeneration unit, the record asks for [dict get $gm degeneration_units]"
}
set cap_units [whole [dict get $cap units] "integrator capacitor units"]
set cap_rows 4
if {2 * $cap_units % $cap_rows} {
    error "$cap_units capacitor units per side do not fill $cap_rows rows of the array"
}
set cap_columns [expr {2 * $cap_units / $cap_rows}]
if {abs([dict get $cap w] - 30) > 1e-9 || abs([dict get $cap l] - 30) > 1e-9} {
    error "the array is drawn for 30 um x 30 um units, the record asks for [dict get $cap w] x [dict get $cap l]"
}

# devices of the integrator
# rows from the bottom: T tail, P input pair, L PMOS loads, C common-mode pairs

set w_unit [dict get $unit w]
set l_unit [dict get $unit l]
set row_t [list [transistor mat nfet $w_unit $l_unit $tail_fingers]]

# common-centroid order, A B B A repeated; A is ma1 (gate ainp), B is ma2 (gate ainn)
set w_pair [dict get $pair w]
set l_pair [dict get $pair l]
set row_p [list [transistor dummy_pl nfet $w_pair $l_pair 1 topc 0 botc 1]]
set units_a {}
set units_b {}
# the right half is drawn flipped, so that the row is mirror-symmetric about its middle
for {set i 0} {$i < 2 * $pair_fingers} {incr i} {
    set flip [expr {$i >= $pair_fingers}]
    if {$i % 4 == 0 || $i % 4 == 3} {
        lappend units_a [transistor ma1_[llength $units_a] nfet $w_pair $l_pair 1 flip $flip]
        lappend row_p [lindex $units_a end]
    } else {
        lappend units_b [transistor ma2_[llength $units_b] nfet $w_pair $l_pair 1 topc 0 botc 1 flip $flip]
        lappend row_p [lindex $units_b end]
    }
}
lappend row_p [transistor dummy_pr nfet $w_pair $l_pair 1 topc 0 botc 1 flip 1]

set w_load [dict get $load w]
set l_load [dict get $load l]
set row_l [list \
    [transistor mal1 pfet $w_load $l_load $load_fingers] \
    [transistor mcd pfet $w_load $l_load $diode_fingers gap 1.0] \
    [transistor mcf pfet $w_load $l_load $diode_fingers gap 1.0] \
    [transistor mal2 pfet $w_load $l_load $load_fingers gap 1.0 flip 1]]

set w_cmfb [dict get $cmfb w]
set l_cmfb [dict get $cmfb l]
set row_c [list \
    [transistor mctp nfet $w_unit $l_unit $cmfb_tail_fingers] \
    [transistor mcsp nfet $w_cmfb $l_cmfb 1 gap 1.0] \
    [transistor mcrp nfet $w_cmfb $l_cmfb 1 gap 1.0] \
    [transistor mcrn nfet $w_cmfb $l_cmfb 1 gap 1.0 flip 1] \
    [transistor mcsn nfet $w_cmfb $l_cmfb 1 gap 1.0 flip 1] \
    [transistor mctn nfet $w_unit $l_unit $cmfb_tail_fingers gap 1.0 flip 1]]

# the transconductor, outside the guard ring; gates at the bottom, towards the integrator
set w_gm [dict get $gm pair w]
set l_gm [dict get $gm pair l]
set row_g [list \
    [transistor mgt1 nfet $w_unit $l_unit $gm_tail_fingers topc 0 botc 1] \
    [transistor mg1 nfet $w_gm $l_gm $gm_fingers topc 0 botc 1 gap 1.0] \
    [transistor mg2 nfet $w_gm $l_gm $gm_fingers topc 0 botc 1 gap 1.0 flip 1] \
    [transistor mgt2 nfet $w_unit $l_unit $gm_tail_fingers topc 0 botc 1 gap 1.0 flip 1]]

foreach name [dict keys $devices] {draw_transistor $name}

load ol_cap
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w [dict get $cap w] l [dict get $cap l] nx 1 ny 1]]

draw_resistor ol_sense [dict get $sense w] [dict get $sense l]
draw_resistor ol_degeneration [dict get $degeneration w] [dict get $degeneration l]

# capacitor array
# rows P Q Q P, P = A B A B ... and Q = B A B A ...; A is cip (ainn over aoutp), B is cin (ainp over aoutn)
# each unit's met3 plate spans 15.93 um by 15.2 um about its centre, its capm is 0.73 um left of it

set plate_x 15.93
set plate_y 15.2
set capm_x -0.73
set top_plate_y 14.805
set column_pitch [expr {2 * $plate_x + 1.2}]
set row_pitch [expr {2 * $plate_y + 4.9}]
set tab 2.0

proc cap_side {row column} {
    set first [expr {($row == 0 || $row == $::cap_rows - 1) ? "a" : "b"}]
    if {$column % 2 == 0} {return $first}
    expr {$first eq "a" ? "b" : "a"}
}

set count_a 0
set count_b 0
for {set row 0} {$row < $cap_rows} {incr row} {
    for {set column 0} {$column < $cap_columns} {incr column} {
        if {[cap_side $row $column] eq "a"} {incr count_a} else {incr count_b}
    }
}
if {$count_a != $cap_units || $count_b != $cap_units} {
    error "the array holds $count_a and $count_b units, not $cap_units per side"
}

set array_left [expr {-$plate_x}]
set array_right [expr {($cap_columns - 1) * $column_pitch + $plate_x}]
set array_bottom [expr {-$plate_y}]
set array_top [expr {($cap_rows - 1) * $row_pitch + $plate_y}]
set array_centre [expr {($array_left + $array_right) / 2.0}]

# channel tracks: the lower one (ainn on m4 over aoutp on m3) above a row, the upper one
# (ainp over aoutn) below the next; each 1.0 um wide and 1.34 um clear of every capm (capm.11)
proc lower_track {row} {expr {$row * $::row_pitch + $::plate_y + 1.64}}
proc upper_track {row} {expr {$row * $::row_pitch - $::plate_y - 1.64}}

set trunk_aoutp [expr {$array_left - 1.7}]
set trunk_ainn [expr {$array_left - 3.3}]
set trunk_aoutn [expr {$array_right + 1.1}]
set trunk_ainp [expr {$array_right + 2.7}]

# device rows above the array

set reach_t [row_reach $row_t]
set reach_p [row_reach $row_p]
set reach_l [row_reach $row_l]
set reach_c [row_reach $row_c]

set channel_tp {ainn NBIAS atail}
set channel_pl {aoutn aoutp ainp}
set channel_lc {cfold cmc}
set channel_x {aoutp aoutn ainn ainp VCM NBIAS}
set channel_at {aoutp aoutn ainn ainp}

set track_at [tracks $channel_at [expr {[lower_track [expr {$cap_rows - 1}]] + 0.5}]]
set at_top [expr {[lindex $track_at end] + 0.2}]

set y_t [expr {$at_top + 1.6 + $ring_gap + 0.3 + [lindex $reach_t 1]}]
set y_p [expr {$y_t + [row_distance $reach_t $reach_p [llength $channel_tp]]}]
set y_l [expr {$y_p + [row_distance $reach_p $reach_l [llength $channel_pl]]}]
set y_c [expr {$y_l + [row_distance $reach_l $reach_c [llength $channel_lc]]}]

set track_tp [tracks $channel_tp [expr {$y_t + [lindex $reach_t 2]}]]
set track_pl [tracks $channel_pl [expr {$y_p + [lindex $reach_p 2]}]]
set track_lc [tracks $channel_lc [expr {$y_l + [lindex $reach_l 2]}]]
set track_x [tracks $channel_x [expr {$y_c + [lindex $reach_c 2]}]]
set x_top [expr {[lindex $track_x end] + 0.2}]

set width_rows [tcl::mathfunc::max [row_width $row_t] [row_width $row_p] [row_width $row_l] [row_width $row_c]]
foreach row {t p l c} {
    place_row [set row_$row] [set y_$row] [expr {$array_centre - [row_width [set row_$row]] / 2.0}]
}

set ring_left [expr {$array_centre - $width_rows / 2.0 - $ring_gap}]
set ring_right [expr {$array_centre + $width_rows / 2.0 + $ring_gap}]
foreach row {t p l c} {
    lassign [set reach_$row] top bottom
    set ring_${row}_top [expr {[set y_$row] + $top + $ring_gap}]
    set ring_${row}_bottom [expr {[set y_$row] - $bottom - $ring_gap}]
}

set side_x [dict create \
    aoutp [expr {$ring_left - 1.2}] \
    ainn [expr {$ring_left - 2.1}] \
    NBIAS [expr {$ring_left - 3.0}] \
    aoutn [expr {$ring_right + 1.2}] \
    ainp [expr {$ring_right + 2.1}]]

# the guard ring's centre line, 0.3 um of tap on each side of it
set guard_left [expr {$trunk_ainn - 0.5 - 1.5}]
set guard_right [expr {$trunk_ainp + 0.5 + 1.5}]
set guard_bottom [expr {[upper_track 0] - 0.5 - 1.5}]
set guard_top [expr {$x_top + 1.6}]
set exit_y [expr {$guard_top + 1.2}]

# integrator: array, rows and guard ring, flattened into vga_integrator

set draft integrator_draft
load integrator_draft
foreach name [concat $row_t $row_p $row_l $row_c] {place_transistor $name}

set last_a [dict create]
set last_b [dict create]
set first_b [dict create]
for {set row 0} {$row < $cap_rows} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set column 0} {$column < $cap_columns} {incr column} {
        set x [expr {$column * $column_pitch}]
        box values 0 0 0 0
        getcell ol_cap child 0 0 parent [internal $x] [internal $y]
        set tab_x1 [expr {$x + $capm_x - $tab}]
        set tab_x2 [expr {$x + $capm_x + $tab}]
        if {[cap_side $row $column] eq "a"} {
            set track [lower_track $row]
            wire aoutp m3 $tab_x1 [expr {$y + $plate_y - 0.5}] $tab_x2 [expr {$track + 0.5}]
            wire ainn m4 $tab_x1 [expr {$y + $top_plate_y - 0.5}] $tab_x2 [expr {$track + 0.5}]
            dict set last_a $row $tab_x2
        } else {
            set track [upper_track $row]
            wire aoutn m3 $tab_x1 [expr {$track - 0.5}] $tab_x2 [expr {$y - $plate_y + 0.5}]
            wire ainp m4 $tab_x1 [expr {$track - 0.5}] $tab_x2 [expr {$y - $top_plate_y + 0.5}]
            if {![dict exists $first_b $row]} {dict set first_b $row $tab_x1}
            dict set last_b $row $tab_x2
        }
    }
    # A tracks run left to their trunks, B tracks right to theirs
    set track [lower_track $row]
    wire aoutp m3 [expr {$trunk_aoutp - 0.5}] [expr {$track - 0.5}] [dict get $last_a $row] [expr {$track + 0.5}]
    wire ainn m4 [expr {$trunk_ainn - 0.5}] [expr {$track - 0.5}] [dict get $last_a $row] [expr {$track + 0.5}]
    set track [upper_track $row]
    wire aoutn m3 [dict get $first_b $row] [expr {$track - 0.5}] [expr {$trunk_aoutn + 0.5}] [expr {$track + 0.5}]
    wire ainp m4 [dict get $first_b $row] [expr {$track - 0.5}] [expr {$trunk_ainp + 0.5}] [expr {$track + 0.5}]
}

# array trunks up to channel AT, where m2 tracks take the nets to the side trunks of the rows
foreach {net layer x low} [list \
        aoutp m3 $trunk_aoutp [lower_track 0] \
        ainn m4 $trunk_ainn [lower_track 0] \
        aoutn m3 $trunk_aoutn [upper_track 0] \
        ainp m4 $trunk_ainp [upper_track 0]] {
    set y [track_y at $net]
    wire $net $layer [expr {$x - 0.5}] [expr {$low - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    if {$layer eq "m4"} {
        via3 $net [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    }
    via2 $net $x $y
    tap at $net $x
}

ring ring_t ptap $ring_left $ring_t_bottom $ring_right $ring_t_top
ring ring_p ptap $ring_left $ring_p_bottom $ring_right $ring_p_top
ring ring_l ntap $ring_left $ring_l_bottom $ring_right $ring_l_top
ring ring_c ptap $ring_left $ring_c_bottom $ring_right $ring_c_top

# row T: tail

set drain_t [expr {$y_t + [level $row_t]}]
set ground_t [expr {$y_t - [level $row_t]}]
sd_bar VSS $ground_t [concat [sources mat] $ring_left $ring_right]
sd_bar atail $drain_t [drains mat]
drop tp atail [contact mat 0] $drain_t
set rail [gate_rail NBIAS top {mat}]
set nbias_x [gate_x mat [expr {$tail_fingers / 2}]]
via1 NBIAS $nbias_x $rail
drop tp NBIAS $nbias_x $rail

# row P: input pair between dummies

set outn_p [expr {$y_p + [level $row_p]}]
set outp_p [expr {$outn_p - 0.8}]
set tail_p [expr {$outn_p - 1.6}]

set taps {}
foreach name $units_a {lappend taps [contact $name 0]}
sd_bar aoutn $outn_p $taps
set taps {}
foreach name $units_b {lappend taps [contact $name 0]}
sd_bar aoutp $outp_p $taps
set taps {}
foreach name [concat $units_a $units_b] {lappend taps [contact $name 1]}
sd_bar atail $tail_p $taps

set middle [expr {([field [lindex $row_p 1] x] + [field [lindex $row_p end-1] x]) / 2.0}]
set rail [gate_rail ainp top $units_a [list $middle]]
via1 ainp $middle $rail
drop pl ainp $middle $rail
set rail [gate_rail ainn bottom $units_b [list $middle]]
via1 ainn $middle $rail
drop tp ainn $middle $rail

drop pl aoutn [contact [lindex $units_a 0] 0] $outn_p
drop pl aoutp [contact [lindex $units_b end] 0] $outp_p
set tail_x [field dummy_pl x]
hbar atail m2 $tail_p [expr {$tail_x - 0.19}] [contact [lindex $row_p 1] 1]
drop tp atail $tail_x $tail_p

foreach name {dummy_pl dummy_pr} {
    set ends [list [contact $name 0] [contact $name 1]]
    wire VSS m1 [expr {[tcl::mathfunc::min {*}$ends] - 0.115}] [expr {$y_p - [field $name w] / 2.0 + 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.115}] $ring_p_bottom
}

# row L: PMOS loads and the common-mode diodes

set drain_l [expr {$y_l + [level $row_l]}]
set supply_l [expr {$y_l - [level $row_l]}]
set taps {}
foreach name $row_l {set taps [concat $taps [sources $name]]}
sd_bar VDD $supply_l [concat $taps $ring_left $ring_right]

sd_bar aoutn $drain_l [drains mal1]
drop pl aoutn [contact mal1 0] $drain_l
sd_bar aoutp $drain_l [drains mal2]
drop pl aoutp [contact mal2 0] $drain_l

foreach name {mal1 mal2} {
    set rail [gate_rail cmc top [list $name]]
    set x [gate_x $name 1]
    via1 cmc $x $rail
    drop lc cmc $x $rail
}

set rail [diode cmc {mcd} 0 $drain_l]
drop lc cmc [contact mcd 0] $rail
set rail [diode cfold {mcf} [expr {$diode_fingers % 2 ? $diode_fingers - 1 : $diode_fingers}] $drain_l]
drop lc cfold [lindex [drains mcf] end] $rail

# row C: common-mode pairs on their tails

set ctail_c [expr {$y_c + [level $row_c]}]
set drain_c [expr {$ctail_c - 0.8}]
set ground_c [expr {$y_c - [level $row_c]}]
sd_bar VSS $ground_c [concat [sources mctp] [sources mctn] $ring_left $ring_right]
sd_bar ctailp $ctail_c [concat [drains mctp] [sources mcsp] [sources mcrp]]
sd_bar ctailn $ctail_c [concat [sources mcrn] [sources mcsn] [drains mctn]]

foreach {name net} {mcsp cfold mcrp cmc mcrn cmc mcsn cfold} {
    sd_bar $net $drain_c [drains $name]
    drop lc $net [contact $name 0] $drain_c
}

# gate drops sit over a gate of the long tails and in the gaps beside the short pairs
foreach {name net side} {mctp NBIAS middle mcsp aoutp left mcrp VCM right mcrn VCM left mcsn aoutn right \
        mctn NBIAS middle} {
    switch $side {
        left {set x [expr {[field $name x] - [half_width $name] - 0.5}]}
        right {set x [expr {[field $name x] + [half_width $name] + 0.5}]}
        middle {set x [gate_x $name [expr {[field $name nf] / 2}]]}
    }
    set rail [gate_rail $net top [list $name] [list $x]]
    via1 $net $x $rail
    drop x $net $x $rail
}

# side trunks of the rows

foreach {net channels} {aoutp {at pl x} ainn {at tp x} NBIAS {tp x} aoutn {at pl x} ainp {at pl x}} {
    set x [dict get $side_x $net]
    vbar $net m3 $x [track_y [lindex $channels 0] $net] [track_y [lindex $channels end] $net]
    foreach channel $channels {
        via2 $net $x [track_y $channel $net]
        tap $channel $net $x
    }
}

# exits over the guard ring, as m3 from channel X; VDD from the n-tap ring's sides

set exit_x [dict create \
    NBIAS [expr {$ring_left + 2.2}] \
    aoutn [expr {$ring_left + 3.4}] \
    aoutp [expr {$ring_left + 4.6}] \
    VCM [expr {$ring_left + 5.8}] \
    ainn [expr {$ring_right - 8.0}] \
    ainp [expr {$ring_right - 6.0}]]
dict for {net x} $exit_x {
    set y [track_y x $net]
    via2 $net $x $y
    vbar $net m3 $x $y $exit_y
    tap x $net $x
}
foreach x [list $ring_left $ring_right] {
    via2 VDD $x $supply_l
    vbar VDD m3 $x $supply_l $exit_y
}

draw_tracks

# VSS straps from the row rings to the guard ring, on m1
foreach row {t p c} {
    set y [expr {([set ring_${row}_top] + [set ring_${row}_bottom]) / 2.0}]
    wire VSS m1 [expr {$guard_left}] [expr {$y - 0.3}] [expr {$ring_left + 0.115}] [expr {$y + 0.3}]
    wire VSS m1 [expr {$ring_right - 0.115}] [expr {$y - 0.3}] $guard_right [expr {$y + 0.3}]
}

guard_ring VSS $guard_left $guard_bottom $guard_right $guard_top

flatten vga_integrator

# loop cell: the integrator, the transconductor and the sense resistors above it

set reach_g [row_reach $row_g]
set channel_g {NBIAS aoutn aoutp}
set track_g [tracks $channel_g [expr {$exit_y + 0.4}]]
set y_g [expr {[lindex $track_g end] + 0.2 + 0.6 + [lindex $reach_g 3]}]
set y_g [expr {max($y_g, $guard_top + 0.3 + 1.0 + $ring_gap + [lindex $reach_g 1])}]
set x_g [expr {$ring_left + 8.0}]
place_row $row_g $y_g $x_g
set ring_g_left [expr {$x_g - $ring_gap}]
set ring_g_right [expr {$x_g + [row_width $row_g] + $ring_gap}]
lassign $reach_g top bottom
set ring_g_top [expr {$y_g + $top + $ring_gap}]
set ring_g_bottom [expr {$y_g - $bottom - $ring_gap}]

set sense_end [resistor_end [dict get $sense l]]
set sense_reach [resistor_reach [dict get $sense l]]
set sense_pitch 2.0
set y_sense [expr {$exit_y + 1.0 + $sense_reach}]
set x_sense [expr {[dict get $exit_x ainn] - $sense_pitch}]
set degeneration_end [resistor_end [dict get $degeneration l]]
set y_degeneration [expr {$ring_g_top + 1.2 + [resistor_reach [dict get $degeneration l]]}]
set x_degeneration [expr {([field mg1 x] + [field mg2 x]) / 2.0}]
set top_edge [expr {max($y_sense + $sense_reach, $y_degeneration + [resistor_reach [dict get $degeneration l]]) + 1.5}]

set draft loop_draft
load loop_draft
foreach name $row_g {place_transistor $name}
ring ring_g ptap $ring_g_left $ring_g_bottom $ring_g_right $ring_g_top

# sense resistors: a dummy, rip (OUTP to ainn), rin (OUTN to ainp) and a dummy, each standing
for {set i 0} {$i < 4} {incr i} {
    box values 0 0 0 0
    getcell ol_sense child 0 0 parent [internal [expr {$x_sense + $i * $sense_pitch}]] [internal $y_sense]
}
foreach {i net} {1 ainn 2 ainp} {
    set x [expr {$x_sense + $i * $sense_pitch}]
    set y [expr {$y_sense - $sense_end}]
    stack $net $x $y
    vbar $net m3 $x $exit_y $y
}
foreach {i net} {1 OUTP 2 OUTN} {
    set x [expr {$x_sense + $i * $sense_pitch}]
    set y [expr {$y_sense + $sense_end}]
    stack $net $x $y
    vbar $net m3 $x $y $top_edge
}
foreach {i side} {0 -1 3 1} {
    set x [expr {$x_sense + $i * $sense_pitch}]
    set strap [expr {$x + $side * 0.9}]
    foreach y [list [expr {$y_sense - $sense_end}] [expr {$y_sense + $sense_end}]] {
        wire VSS m1 [expr {min($x, $strap) - 0.3}] [expr {$y - 0.3}] [expr {max($x, $strap) + 0.3}] [expr {$y + 0.3}]
    }
    wire VSS m1 [expr {$strap - 0.3}] [expr {$guard_top - 0.3}] [expr {$strap + 0.3}] [expr {$y_sense + $sense_end + 0.3}]
}

# transconductor: mg1 sinks INJP through gs1, mg2 INJN through gs2, rd between the sources

set drain_g [expr {$y_g + [level $row_g]}]
set source_g [expr {$drain_g - 0.8}]
set ground_g [expr {$y_g - [level $row_g]}]
sd_bar VSS $ground_g [concat [sources mgt1] [sources mgt2] $ring_g_left $ring_g_right]
sd_bar gs1 $drain_g [concat [drains mgt1] [sources mg1]]
sd_bar gs2 $drain_g [concat [sources mg2] [drains mgt2]]
sd_bar INJP $source_g [drains mg1]
sd_bar INJN $source_g [drains mg2]
foreach {net name} {INJP mg1 INJN mg2} {
    set x [lindex [drains $name] 0]
    via2 $net $x $source_g
    vbar $net m3 $x $source_g $top_edge
}

box values 0 0 0 0
getcell ol_degeneration 90 child 0 0 parent [internal $x_degeneration] [internal $y_degeneration]
foreach {net x_end bar_x} [list \
        gs1 [expr {$x_degeneration - $degeneration_end}] [lindex [drains mgt1] end] \
        gs2 [expr {$x_degeneration + $degeneration_end}] [lindex [drains mgt2] end]] {
    stack $net $x_end $y_degeneration
    stack $net $bar_x $drain_g
    vbar $net m3 $bar_x $drain_g $y_degeneration
    wire $net m3 [expr {min($x_end, $bar_x) - 0.2}] [expr {$y_degeneration - 0.2}] \
        [expr {max($x_end, $bar_x) + 0.2}] [expr {$y_degeneration + 1.4}]
}

foreach {net name} {NBIAS mgt1 aoutn mg1 aoutp mg2 NBIAS mgt2} {
    set x [field $name x]
    if {[field $name nf] > 1} {set x [gate_x $name 1]}
    set rail [gate_rail $net bottom [list $name] [list $x]]
    via1 $net $x $rail
    drop g $net $x $rail
}
foreach net {NBIAS aoutn aoutp} {
    set x [dict get $exit_x $net]
    vbar $net m3 $x $exit_y [track_y g $net]
    via2 $net $x [track_y g $net]
    tap g $net $x
}
# the integrator's tracks are drawn already
set track_taps [dict filter $track_taps key "g *"]
draw_tracks

# NBIAS, VCM and VDD run on to the top edge
vbar NBIAS m3 [dict get $exit_x NBIAS] [track_y g NBIAS] $top_edge
vbar VCM m3 [dict get $exit_x VCM] $exit_y $top_edge
vbar VDD m3 $ring_left $exit_y $top_edge
vbar VDD m3 $ring_right $exit_y $top_edge

# the transconductor's ring meets the guard ring on m1
foreach x [list $ring_g_left $ring_g_right] {
    wire VSS m1 [expr {$x - 0.115}] [expr {$guard_top - 0.3}] [expr {$x + 0.115}] [expr {$ring_g_bottom + 0.5}]
}

set clashes [check_routing offset_loop]

flatten vga_offset_loop
load vga_offset_loop
box values 0 0 0 0
getcell vga_integrator child 0 0 parent 0 0

set ports [list \
    VDD m3 $ring_left [expr {$top_edge - 0.15}] \
    VSS m1 [expr {($guard_left + $guard_right) / 2.0}] $guard_top \
    OUTP m3 [expr {$x_sense + $sense_pitch}] [expr {$top_edge - 0.15}] \
    OUTN m3 [expr {$x_sense + 2 * $sense_pitch}] [expr {$top_edge - 0.15}] \
    INJP m3 [lindex [drains mg1] 0] [expr {$top_edge - 0.15}] \
    INJN m3 [lindex [drains mg2] 0] [expr {$top_edge - 0.15}] \
    VCM m3 [dict get $exit_x VCM] [expr {$top_edge - 0.15}] \
    NBIAS m3 [dict get $exit_x NBIAS] [expr {$top_edge - 0.15}]]
# the VSS label needs metal of the loop cell's own under it
rect m1 [expr {($guard_left + $guard_right) / 2.0 - 0.3}] [expr {$guard_top - 0.3}] \
    [expr {($guard_left + $guard_right) / 2.0 + 0.3}] [expr {$guard_top + 0.3}]
label_ports $ports

# inner nets that the benches probe, labelled on their m3 lines for the top cell to find; not ports
set probes [list \
    ainn [dict get $exit_x ainn] [expr {($exit_y + $y_sense - $sense_end) / 2.0}] \
    ainp [dict get $exit_x ainp] [expr {($exit_y + $y_sense - $sense_end) / 2.0}] \
    aoutn [dict get $exit_x aoutn] [expr {($exit_y + [track_y g aoutn]) / 2.0}] \
    aoutp [dict get $exit_x aoutp] [expr {($exit_y + [track_y g aoutp]) / 2.0}] \
    gs1 [lindex [drains mgt1] end] [expr {($drain_g + $y_degeneration) / 2.0}] \
    gs2 [lindex [drains mgt2] end] [expr {($drain_g + $y_degeneration) / 2.0}]]
foreach {net x y} $probes {
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c m3
}
report_size vga_offset_loop

gds write $outdir/vga_offset_loop.gds
save $outdir/vga_offset_loop.mag

if {$clashes} {
    error "$clashes routing clashes, see above"
}
