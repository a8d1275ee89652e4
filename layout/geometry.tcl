# geometry helpers of the layout scripts, all in um
# a script sets ::prefix (names of its device cells) and ::draft (the cell it paints) before placing

package require json

snap internal

set wires {}
set cuts {}
set devices [dict create]
set track_taps [dict create]
set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
set ring_gap 0.585
set track_pitch 0.8

# the record named by the environment variable, else the committed one
proc record_path {variable} {
    if {[info exists ::env($variable)]} {return $::env($variable)}
    return design/vga.sizing.json
}

proc read_record {path} {
    set stream [open $path]
    set record [json::json2dict [read $stream]]
    close $stream
    return $record
}

proc whole {value what} {
    if {$value <= 0 || abs($value - round($value)) > 1e-9} {
        error "$what is $value, not a positive whole number of units"
    }
    return [expr {int(round($value))}]
}

# generator name of a res_xhigh_po width
proc resistor_device {width} {
    foreach {known suffix} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {abs($width - $known) < 1e-6} {return sky130_fd_pr__res_xhigh_po_$suffix}
    }
    error "resistor width $width is not a res_xhigh_po width"
}

# one res_xhigh_po unit, without its guard ring, as the cell named cell
proc draw_resistor {cell w l} {
    set device [resistor_device $w]
    load $cell
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list w $w l $l guard 0]]
}

# the kit draws a resistor's body 0.16 um short of l and its end contacts 1.985 um past the body
proc resistor_end {length} {expr {($length - 0.16) / 2.0 + 1.985}}
proc resistor_reach {length} {expr {($length - 0.16) / 2.0 + 2.13}}

proc internal {value} {expr {int(round($value * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {net layer x1 y1 x2 y2} {
    lappend ::wires [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    rect $layer $x1 $y1 $x2 $y2
}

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

# a via3 array over a rectangle that m3 and m4 both cover
proc via3 {net x1 y1 x2 y2} {
    wire $net m3 $x1 $y1 $x2 $y2
    wire $net m4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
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

proc transistor {name kind w l nf args} {
    set device [dict create name $name kind $kind w $w l $l nf $nf topc 1 botc 0 gap 0.6 flip 0]
    foreach {key value} $args {dict set device $key $value}
    dict set ::devices $name $device
    return $name
}

proc field {name key} {dict get $::devices $name $key}

# gates shorter than 0.25 um take their contacts alternately above and below, 0.48 um apart
proc pitch {name} {expr {max([field $name l] + 0.29, 0.48)}}

proc half_width {name} {expr {([field $name nf] * [pitch $name] + 0.29) / 2.0}}

proc poly_contact {name} {expr {[field $name kind] eq "pfet" ? 0.32 : 0.275}}

# diffusion contact i, drains on even i, counted from the left or, for a flipped device, from the right
proc contact {name i} {
    set step [expr {[field $name flip] ? -1 : 1}]
    expr {[field $name x] + $step * ($i - [field $name nf] / 2.0) * [pitch $name]}
}

# centre of the gate between contacts i and i + 1
proc gate_x {name i} {expr {([contact $name $i] + [contact $name [expr {$i + 1}]]) / 2.0}}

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
    load $::prefix$name
    sky130::${kind}_draw $params
}

# one cell for each shape, for scripts that place many equal units
proc draw_transistors {} {
    set drawn [dict create]
    dict for {name device} $::devices {
        set shape [dict filter $device key kind w l nf topc botc]
        if {![dict exists $drawn $shape]} {
            draw_transistor $name
            dict set drawn $shape $::prefix$name
        }
        dict set ::devices $name cell [dict get $drawn $shape]
    }
}

proc place_transistor {name} {
    box values 0 0 0 0
    set y [expr {[field $name y] + [draw_offset $name]}]
    set orientation [expr {[field $name flip] ? "h" : "0"}]
    set cell [expr {[dict exists $::devices $name cell] ? [field $name cell] : "$::prefix$name"}]
    getcell $cell $orientation child 0 0 parent [internal [field $name x]] [internal $y]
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
        set ends [list [contact $name 0] [contact $name [field $name nf]]]
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$ends] + [pitch $name] / 2.0 - $pad)}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$ends] - [pitch $name] / 2.0 + $pad)}]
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

proc ring {name kind x1 y1 x2 y2 {net ""}} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    load $::prefix$name
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types \
        {viagb 100 viagt 100 viagl 90 viagr 90}]
    load $::draft
    box values 0 0 0 0
    getcell $::prefix$name child 0 0 parent [internal [expr {($x1 + $x2) / 2.0}]] [internal [expr {($y1 + $y2) / 2.0}]]

    # the ring's side and end contacts leave short m1 gaps at the corners
    if {$net eq ""} {set net [expr {$kind eq "ptap" ? "VSS" : "VDD"}]}
    foreach x [list $x1 $x2] {
        wire $net m1 [expr {$x - 0.115}] [expr {$y1 - 0.115}] [expr {$x + 0.115}] [expr {$y2 + 0.115}]
    }
}

# a closed ptap ring painted in the current cell, about the centre line x1 y1 x2 y2, with licon,
# li1, mcon and m1 continuous all the way round
proc guard_ring {net x1 y1 x2 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach {layer grow} [list psd $half psc 0.085 li $half mcon 0.085] {
        foreach {a b c d} $sides {
            rect $layer [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}]
        }
    }
    foreach {a b c d} $sides {
        wire $net m1 [expr {$a - $half}] [expr {$b - $half}] [expr {$c + $half}] [expr {$d + $half}]
    }
}

# channel tracks: a script names its channels in ::channels and sets ::track_CHANNEL to {net y ...}

proc tracks {names y_lower} {
    set y [expr {$y_lower + 0.6}]
    set list {}
    foreach name $names {
        lappend list $name $y
        set y [expr {$y + $::track_pitch}]
    }
    return $list
}

# the first track sits 0.6 um above the lower row's m2 and the last 0.6 um below the upper row's
proc row_distance {lower upper tracks} {
    lassign $lower top_lower - m2_top_lower -
    lassign $upper - bottom_upper - m2_bottom_upper
    set routed [expr {$m2_top_lower + 1.2 + ($tracks - 1) * $::track_pitch + $m2_bottom_upper}]
    set ringed [expr {$top_lower + $bottom_upper + 2 * $::ring_gap + 0.17 + 1.5}]
    expr {max($routed, $ringed)}
}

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

# tracks are drawn last, across every via recorded on them
proc draw_tracks {} {
    dict for {key xs} $::track_taps {
        lassign $key channel net
        hbar $net m2 [track_y $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
    }
}

# spacing check of the painted routing, returning the number of clashes

proc gap {a b} {
    lassign $a - - ax1 ay1 ax2 ay2
    lassign $b - - bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    expr {hypot($dx, $dy)}
}

proc check_routing {cell} {
    set clashes 0
    set count [llength $::wires]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $::wires $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $::wires $j]
            if {[lindex $a 1] ne [lindex $b 1] || [lindex $a 0] eq [lindex $b 0]} continue
            if {[gap $a $b] < [dict get $::spacing [lindex $a 1]] - 1e-6} {
                puts "$cell: [lindex $a 1] clash between $a and $b"
                incr clashes
            }
        }
    }

    set cut_rules {via1 {0.15 0.17} via2 {0.2 0.2}}
    set count [llength $::cuts]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::cuts $i] layer ax ay
        lassign [dict get $cut_rules $layer] size rule
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::cuts $j] other bx by
            if {$other ne $layer} continue
            set dx [expr {abs($ax - $bx) - $size}]
            set dy [expr {abs($ay - $by) - $size}]
            if {abs($ax - $bx) < 1e-6 && abs($ay - $by) < 1e-6} continue
            set distance [expr {$dx > 0 && $dy > 0 ? hypot($dx, $dy) : max($dx, $dy)}]
            if {$distance < $rule - 1e-6} {
                puts "$cell: $layer cuts too close at ($ax, $ay) and ($bx, $by)"
                incr clashes
            }
        }
    }
    return $clashes
}

# ports as {name layer x y ...}, in the schematic's order, each labelled on a piece of its own metal
proc label_ports {ports} {
    set index 0
    foreach {name layer x y} $ports {
        box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
            [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
        label $name c $layer
        port make [incr index]
    }
}

proc report_size {cell} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f um x %.2f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}
