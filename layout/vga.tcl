# run under catch, so that a bad part ends Magic with an error status rather than at its prompt
if {![info exists vga_sourced]} {
    set vga_sourced 1
    if {[catch {source [info script]} message]} {
        puts stderr "vga: $message"
        exit 1
    }
    quit -noprompt
}

source [file join [file dirname [info script]] geometry.tcl]

# The top cell: the three gain cells in a row along the signal path, vga_offset_loop below them
# and vga_control above, as the parts' own scripts drew them. Every place is taken from the parts'
# bounding boxes and port labels, so a part that grows or shrinks moves the rest with it.

set outdir build/layout
foreach part {gain_cell vga_offset_loop vga_control} {
    if {![file exists $outdir/$part.gds]} {error "$outdir/$part.gds is missing: make layout builds it"}
    gds read $outdir/$part.gds
    if {[lsearch [cellname list allcells] $part] < 0} {error "$outdir/$part.gds holds no cell $part"}
}

proc um {value} {expr {$value / 200.0}}

proc bounds {part} {
    load $part
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [um $x1] [um $y1] [um $x2] [um $y2]]
}

# centre of a port label of a part, in the part's own um
proc part_port {part name} {
    load $part
    select top cell
    if {[catch {findlabel $name}]} {error "$part has no port label $name"}
    lassign [box values] x1 y1 x2 y2
    return [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
}

lassign [bounds gain_cell] gx1 gy1 gx2 gy2
lassign [bounds vga_offset_loop] lx1 ly1 lx2 ly2
lassign [bounds vga_control] cx1 cy1 cx2 cy2

# the gain cell: outputs on m3 trunks at its two sides, inputs on m2 at its left edge, the current
# inputs and VCM on m2 at its right edge, IBP on m3 at its top, VDD and VSS on its rings' m1
foreach name {OUTP OUTN INP INN ITAIL ILOAD IBN VCM IBP VDD VSS} {
    lassign [part_port gain_cell $name] g_x($name) g_y($name)
}
# the loop's ports leave its top edge on m3; VSS is its guard ring's m1
foreach name {VDD NBIAS VCM INJP INJN OUTP OUTN VSS} {
    lassign [part_port vga_offset_loop $name] l_x($name) l_y($name)
}
# the control's ports leave its bottom edge on m3, the supplies as 2 um trunks
set control_ports {VDD VSS VREF VCTRL PBIAS NBIAS ITAIL1 ITAIL2 ITAIL3 ILOAD1 ILOAD2 ILOAD3 IBP1 IBP2 IBP3 IBN1 IBN2 IBN3}
foreach name $control_ports {
    set c_x($name) [lindex [part_port vga_control $name] 0]
}
set supply_width 2.0
# control.tcl draws the right supply trunks, unlabelled, 3.2 um (VDD) and 6.0 um (VSS) left of VCTRL's
set c_x(VDD_right) [expr {$c_x(VCTRL) - 3.2}]
set c_x(VSS_right) [expr {$c_x(VCTRL) - 6.0}]

load vga
box values 0 0 0 0

# places; the loop sits at the origin

set pitch 0.8
set m3_clear 0.3

# each gap between two gain cells holds the left cell's four current risers, then the right cell's
# INP and INN risers; in the first gap these are the loop's INJP and INJN lines themselves
set riser_names {ITAIL ILOAD IBN VCM}
set x_cell1 [expr {$l_x(INJP) - ([llength $riser_names] * $pitch + 0.2 + $m3_clear + 0.2 + 0.2) - $gx2}]
set x_cell2 [expr {$l_x(INJN) + 0.2 + $m3_clear - $gx1}]
set cell_pitch [expr {$x_cell2 - $x_cell1}]
set x_cell [list $x_cell1 $x_cell2 [expr {$x_cell2 + $cell_pitch}]]
set riser_p [expr {$l_x(INJP) - $x_cell1}]
set riser_n [expr {$l_x(INJN) - $x_cell1}]

# channel A, between the loop and the gain cells: VDD strap, NBIAS, VREF, then the n and p tracks
set vdd_a_bottom [expr {$ly2 + 0.7}]
set vdd_a_top [expr {$vdd_a_bottom + 1.2}]
set y_nbias_a [expr {$vdd_a_top + 0.6}]
set y_vref_a [expr {$y_nbias_a + $pitch}]
set y_n [expr {$y_vref_a + $pitch}]
set y_p [expr {$y_n + $pitch}]
# the VSS strap under the gain cells reaches from 2.85 um below their VSS ring to just above it
set y_cell [expr {$y_p + 0.2 + 0.4 + 2.85 - $g_y(VSS)}]
set vss_g_bottom [expr {$y_cell + $g_y(VSS) - 2.85}]
set vss_g_top [expr {$y_cell + $g_y(VSS) + 0.18}]
set vdd_g_bottom [expr {$y_cell + $g_y(VDD) - 0.18}]
set vdd_g_top [expr {$y_cell + $g_y(VDD) + 2.5}]

# channel B, between the gain cells and the control: VREF, VCTRL and the twelve current lines
set channel_b {VREF VCTRL}
foreach k {3 2 1} {
    foreach name {IBP ITAIL ILOAD IBN} {lappend channel_b $name$k}
}
set y [expr {$vdd_g_top + 0.4}]
foreach net $channel_b {
    set y_b($net) $y
    set y [expr {$y + $pitch}]
}
set vss_c_bottom [expr {$y - $pitch + 0.2 + 0.5}]
set vss_c_top [expr {$vss_c_bottom + $supply_width}]
set vdd_c_bottom [expr {$vss_c_top + 0.4}]
set vdd_c_top [expr {$vdd_c_bottom + $supply_width}]
# room for a via stack between the control and its VDD strap
set y_control [expr {$vdd_c_top + 3.2 - $cy1}]

# the control's left supply trunks, NBIAS and a VREF line run down beside the first gain cell
set x_vss_left [expr {$x_cell1 + $g_x(OUTN) - 2.0 - 0.2 - $m3_clear - 0.4 - $m3_clear - $supply_width / 2.0}]
set x_control [expr {$x_vss_left - $c_x(VSS)}]
foreach name [concat $control_ports VDD_right VSS_right] {
    set x_c($name) [expr {$x_control + $c_x($name)}]
}
set x_vref_left [expr {$x_c(VSS) + $supply_width / 2.0 + $m3_clear + 0.2}]
set y_control_bottom [expr {$y_control + $cy1}]

# the outer ring, 2 um outside every part
set ring_left [expr {min($lx1, $x_control + $cx1) - 2.0}]
set ring_right [expr {max($lx2, $x_control + $cx2) + 2.0}]
set ring_bottom [expr {$ly1 - 2.0}]
set ring_top [expr {$y_control + $cy2 + 2.0}]
set edge_left [expr {$ring_left - 0.8}]
set edge_right [expr {$ring_right + 0.8}]

# instances

proc place {part x y} {
    box values 0 0 0 0
    getcell $part child 0 0 parent [internal $x] [internal $y]
}
place vga_offset_loop 0 0
foreach x $x_cell {place gain_cell $x $y_cell}
place vga_control $x_control $y_control

# supplies: m2 straps over each row, joined by the control's m3 trunks run down beside the rows

# a via2 column on a 2 um trunk at y
proc trunk_via {net x y} {
    foreach dx {-0.5 0.5} {via2 $net [expr {$x + $dx}] $y}
}

wire VDD m2 [expr {$x_c(VDD) - 1.0}] $vdd_a_bottom [expr {$x_c(VDD_right) + 1.0}] $vdd_a_top
wire VSS m2 [expr {$ring_left - 0.3}] $vss_g_bottom [expr {$ring_right + 0.3}] $vss_g_top
wire VDD m2 [expr {$x_c(VDD) - 1.0}] $vdd_g_bottom [expr {$x_c(VDD_right) + 1.0}] $vdd_g_top
wire VSS m2 [expr {$ring_left - 0.3}] $vss_c_bottom [expr {$ring_right + 0.3}] $vss_c_top
wire VDD m2 [expr {$x_c(VDD) - 1.0}] $vdd_c_bottom [expr {$x_c(VDD_right) + 1.0}] $vdd_c_top

foreach side {"" _right} {
    set x $x_c(VDD$side)
    vbar VDD m3 $x $vdd_a_bottom $y_control_bottom $supply_width
    foreach {bottom top} [list $vdd_a_bottom $vdd_a_top $vdd_g_bottom $vdd_g_top $vdd_c_bottom $vdd_c_top] {
        for {set y [expr {$bottom + 0.4}]} {$y <= $top - 0.4 + 1e-6} {set y [expr {$y + 0.8}]} {
            trunk_via VDD $x $y
        }
    }
    set x $x_c(VSS$side)
    # only the left trunk reaches the loop's guard ring, which is its VSS, so that no other
    # block's return current flows round the integrator
    set bottom [expr {$side eq "" ? $l_y(VSS) - 0.3 : $vss_g_bottom}]
    vbar VSS m3 $x $bottom $y_control_bottom $supply_width
    foreach {bottom top} [list $vss_g_bottom $vss_g_top $vss_c_bottom $vss_c_top] {
        for {set y [expr {$bottom + 0.4}]} {$y <= $top - 0.4 + 1e-6} {set y [expr {$y + 0.8}]} {
            trunk_via VSS $x $y
        }
    }
    if {$side eq ""} {
        foreach dx {-0.5 0.5} {stack VSS [expr {$x + $dx}] $l_y(VSS)}
    }
}

# the loop's VDD line up to channel A's strap
vbar VDD m3 $l_x(VDD) $l_y(VDD) [expr {$vdd_a_top - 0.2}]
foreach y [list [expr {$vdd_a_bottom + 0.3}] [expr {$vdd_a_top - 0.3}]] {via2 VDD $l_x(VDD) $y}

# each gain cell's rings on to its straps, a via1 every um
foreach x0 $x_cell {
    for {set x [expr {$x0 + $gx1 + 5.575}]} {$x <= $x0 + $gx2 - 4.5} {set x [expr {$x + 1.0}]} {
        via1 VDD $x [expr {$y_cell + $g_y(VDD)}]
        via1 VSS $x [expr {$y_cell + $g_y(VSS)}]
    }
}

# the outer ring, on to both VSS straps at each side
guard_ring VSS $ring_left $ring_bottom $ring_right $ring_top
foreach x [list $ring_left $ring_right] {
    foreach {bottom top} [list $vss_g_bottom $vss_g_top $vss_c_bottom $vss_c_top] {
        for {set y [expr {$bottom + 0.4}]} {$y <= $top - 0.3 + 1e-6} {set y [expr {$y + 0.7}]} {
            via1 VSS $x $y
        }
    }
}

# the signal path: each cell's outputs run down its trunks to the p and n tracks, along them to
# the next gap and up to the next cell's inputs; both sides of a pair span the same lengths

foreach k {1 2 3} x0 $x_cell {
    if {$k < 3} {
        set out [list out${k}p out${k}n]
    } else {
        set out {OUTP OUTN}
    }
    lassign $out p n
    set x_outn [expr {$x0 + $g_x(OUTN)}]
    set x_outp [expr {$x0 + $g_x(OUTP)}]
    # OUTN down to n; OUTP down to p and on to n's level, so the two drops match
    vbar $n m3 $x_outn [expr {$y_n - 0.2}] [expr {$y_cell + $g_y(OUTN)}]
    via2 $n $x_outn $y_n
    vbar $p m3 $x_outp [expr {$y_n - 0.2}] [expr {$y_cell + $g_y(OUTP)}]
    via2 $p $x_outp $y_p
    if {$k < 3} {
        set x_p [expr {$x0 + $riser_p}]
        set x_n [expr {$x0 + $riser_n}]
        set end [expr {$x_n + 0.2}]
    } else {
        set end $edge_right
    }
    hbar $n m2 $y_n [expr {$x_outn - 0.2}] $end
    hbar $p m2 $y_p [expr {$x_outn - 0.2}] $end
    if {$k == 3} continue

    # risers to the next cell's inputs, both as high as the higher input
    set next [lindex $x_cell $k]
    set top [expr {$y_cell + max($g_y(INP), $g_y(INN)) + 0.2}]
    if {$k == 1} {
        # the loop's INJP and INJN lines are the first gap's risers
        vbar $p m3 $x_p $l_y(INJP) $top
        vbar $n m3 $x_n $l_y(INJN) $top
    } else {
        vbar $p m3 $x_p [expr {$y_p - 0.2}] $top
        vbar $n m3 $x_n [expr {$y_n - 0.2}] $top
    }
    via2 $p $x_p $y_p
    via2 $n $x_n $y_n
    foreach {net x name} [list $p $x_p INP $n $x_n INN] {
        set y [expr {$y_cell + $g_y($name)}]
        hbar $net m2 $y [expr {$x_p - 0.2}] [expr {$next + $gx1 + 0.1}]
        via2 $net $x $y
    }
}

# the VGA's inputs from the left edge to the first cell's
foreach name {INP INN} {
    hbar $name m2 [expr {$y_cell + $g_y($name)}] $edge_left [expr {$x_cell1 + $gx1 + 0.1}]
}

# the loop's sense resistors on to OUTP and OUTN
vbar OUTP m3 $l_x(OUTP) $l_y(OUTP) [expr {$y_p + 0.2}]
via2 OUTP $l_x(OUTP) $y_p
vbar OUTN m3 $l_x(OUTN) $l_y(OUTN) [expr {$y_n + 0.2}]
via2 OUTN $l_x(OUTN) $y_n

# NBIAS from the control straight down to channel A and along to the loop
vbar NBIAS m3 $x_c(NBIAS) [expr {$y_nbias_a - 0.2}] $y_control_bottom
via2 NBIAS $x_c(NBIAS) $y_nbias_a
hbar NBIAS m2 $y_nbias_a [expr {$x_c(NBIAS) - 0.2}] [expr {$l_x(NBIAS) + 0.2}]
vbar NBIAS m3 $l_x(NBIAS) $l_y(NBIAS) [expr {$y_nbias_a + 0.2}]
via2 NBIAS $l_x(NBIAS) $y_nbias_a

# VREF: from the control along channel B to the right edge and to every cell's VCM riser, and
# down beside the first cell to channel A and along to the loop's VCM
vbar VREF m3 $x_c(VREF) $y_b(VREF) $y_control_bottom
via2 VREF $x_c(VREF) $y_b(VREF)
hbar VREF m2 $y_b(VREF) [expr {$x_vref_left - 0.2}] $edge_right
vbar VREF m3 $x_vref_left [expr {$y_vref_a - 0.2}] [expr {$y_b(VREF) + 0.2}]
via2 VREF $x_vref_left $y_b(VREF)
via2 VREF $x_vref_left $y_vref_a
hbar VREF m2 $y_vref_a [expr {$x_vref_left - 0.2}] [expr {$l_x(VCM) + 0.2}]
vbar VREF m3 $l_x(VCM) $l_y(VCM) [expr {$y_vref_a + 0.2}]
via2 VREF $l_x(VCM) $y_vref_a

# VCTRL from the control to the right edge
vbar VCTRL m3 $x_c(VCTRL) $y_b(VCTRL) $y_control_bottom
via2 VCTRL $x_c(VCTRL) $y_b(VCTRL)
hbar VCTRL m2 $y_b(VCTRL) [expr {$x_c(VCTRL) - 0.2}] $edge_right

# PBIAS stays in the control; its line ends just below it
vbar PBIAS m3 $x_c(PBIAS) [expr {$y_control_bottom - 1.8}] $y_control_bottom

# the current lines: each leaves the control, runs along its own track and drops to its cell,
# IBP on to the port at the cell's top, the others down a riser to the cell's right edge
set lines {}
foreach k {1 2 3} x0 $x_cell {
    set e [expr {$x0 + $gx2}]
    foreach name $riser_names {
        set net [expr {$name eq "VCM" ? "VREF" : "$name$k"}]
        set x [expr {$e + $pitch * ([lsearch $riser_names $name] + 1)}]
        set y [expr {$y_cell + $g_y($name)}]
        hbar $net m2 $y [expr {$e - 0.1}] [expr {$x + 0.2}]
        via2 $net $x $y
        vbar $net m3 $x $y [expr {$y_b($net) + 0.2}]
        via2 $net $x $y_b($net)
        if {$net ne "VREF"} {lappend lines $net $x}
    }
    lappend lines IBP$k [expr {$x0 + $g_x(IBP)}]
    vbar IBP$k m3 [expr {$x0 + $g_x(IBP)}] [expr {$y_cell + $g_y(IBP)}] [expr {$y_b(IBP$k) + 0.2}]
    via2 IBP$k [expr {$x0 + $g_x(IBP)}] $y_b(IBP$k)
}
foreach {net x} $lines {
    vbar $net m3 $x_c($net) $y_b($net) $y_control_bottom
    via2 $net $x_c($net) $y_b($net)
    hbar $net m2 $y_b($net) [expr {$x_c($net) - 0.2}] [expr {$x + 0.2}]
}

set clashes [check_routing vga]

# ports, in the schematic's order
set ports [list \
    VDD m3 $x_c(VDD) [expr {$vdd_c_top + 1.0}] \
    VSS m3 $x_c(VSS) [expr {$vdd_c_top + 1.0}] \
    INP m2 [expr {$edge_left + 0.2}] [expr {$y_cell + $g_y(INP)}] \
    INN m2 [expr {$edge_left + 0.2}] [expr {$y_cell + $g_y(INN)}] \
    OUTP m2 [expr {$edge_right - 0.2}] $y_p \
    OUTN m2 [expr {$edge_right - 0.2}] $y_n \
    VCTRL m2 [expr {$edge_right - 0.2}] $y_b(VCTRL) \
    VREF m2 [expr {$edge_right - 0.2}] $y_b(VREF)]
label_ports $ports

# nets inside the block that the benches probe, labelled in the top cell (not ports), so that a run
# of a faulted copy, whose layout no longer matches the schematic, still finds them: the signal
# path between the cells, the bias lines, and the loop's integrator and transconductor nets
set probes {}
foreach k {1 2} x0 [lrange $x_cell 0 1] {
    lappend probes out${k}p m2 [expr {$x0 + $g_x(OUTN) + 2.0}] $y_p
    lappend probes out${k}n m2 [expr {$x0 + $g_x(OUTN) + 2.0}] $y_n
}
lappend probes nbias m2 [expr {$x_c(NBIAS) + 2.0}] $y_nbias_a
lappend probes pbias m3 $x_c(PBIAS) [expr {$y_control_bottom - 1.0}]
foreach net {ainn ainp aoutn aoutp gs1 gs2} {
    lassign [part_port vga_offset_loop $net] x y
    lappend probes xxloop_$net m3 $x $y
}
load vga
foreach {net layer x y} $probes {
    # a pad of the top cell's own under the label, over the part's line of the same net
    if {$layer eq "m3"} {rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net c $layer
}
report_size vga
puts [format "vga: gain cells at x = %.3f, %.3f, %.3f um, y = %.3f um; control at %.3f, %.3f um" \
    {*}$x_cell $y_cell $x_control $y_control]

gds write $outdir/vga.gds

if {$clashes} {
    error "$clashes routing clashes, see above"
}
