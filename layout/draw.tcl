# ----------------------------------------------------------------------------
# layout/draw.tcl   drawing and device placement procedures for Magic
# ----------------------------------------------------------------------------
# Sourced by each leaf's layout script, which sets wire, top, cells, shapes
# and terminals, and the size and conn dictionaries that place_device reads.

# ============================================================================
# Cell
# ============================================================================

# A new top cell, with the lists that the procedures below fill
proc start_cell {name} {
    global top cells shapes terminals
    set top $name
    set cells [dict create]
    set shapes {}
    set terminals {}
    cellname create $top
    load $top
    units microns
    snap internal
}

# Vertical extent of placed cells
proc extent {names} {
    global top
    load $top
    select top cell
    set low 1e9
    set high -1e9
    foreach name $names {
        select cell $name
        set low [expr {min($low, [lindex [box values] 1])}]
        set high [expr {max($high, [lindex [box values] 3])}]
    }
    select clear
    return [list $low $high]
}

# A port label at one point, numbered index
proc port_label {name layer x y index} {
    box values [fmt [expr {$x - 0.1}]]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ============================================================================
# Shapes
# ============================================================================

proc fmt {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    global shapes
    set x1 [fmt $x1]; set y1 [fmt $y1]; set x2 [fmt $x2]; set y2 [fmt $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    if {$net ne ""} {
        lappend shapes [list $layer $x1 $y1 $x2 $y2 $net]
    }
}

proc pad {layer x y net {width 0.3} {height 0.5}} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] $net
}

proc via {level x y net} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal low up to metal high at one point, with a pad on every
# metal above metal1. Pads on a track lie along it.
proc stack {x y low high net {along vertical}} {
    if {$along eq "vertical"} {
        set size {0.3 0.5}
    } else {
        set size {0.5 0.3}
    }
    for {set level $low} {$level <= $high} {incr level} {
        if {$level < $high} {
            via $level $x $y $net
        }
        if {$level > 1} {
            pad m$level $x $y $net {*}$size
        }
    }
}

proc vwire {layer x y1 y2 net} {
    global wire
    set hw [expr {$wire / 2.0}]
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2) - $hw}] \
        [expr {$x + $hw}] [expr {max($y1, $y2) + $hw}] $net
}

proc hwire {layer y x1 x2 net} {
    global wire
    set hw [expr {$wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {$y - $hw}] \
        [expr {max($x1, $x2) + $hw}] [expr {$y + $hw}] $net
}

# ============================================================================
# Device generators
# ============================================================================

# Position of a label in a cell, or {} if it has none.
proc label_at {cell name} {
    load $cell
    box values 9999um 9999um 9999um 9999um
    findlabel $name
    set where [box values]
    if {[lindex $where 0] >= 9999} {
        return {}
    }
    return [lrange $where 0 1]
}

# One MOS cell from the kit's generator, with its gate contacts on the side
# that faces the routing channel. Returns the cell and its geometry.
proc mos_cell {type finger_w l nf side same_gate} {
    global cells
    set key [list $type $finger_w $l $nf $side $same_gate]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set conn_gates [expr {$same_gate && $nf > 1}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type \
        w $finger_w l $l nf $nf guard 0 topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0 conn_gates $conn_gates doports 1]
    load $cell
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        set first [label_at $cell D]
        set gate [label_at $cell G]
    } else {
        set first [label_at $cell D0]
        set gate [label_at $cell G]
        if {$gate eq {}} {
            set gate [label_at $cell G0]
        }
    }
    set pitch [expr {2.0 * ([lindex $gate 0] - [lindex $first 0])}]
    set geometry [list cell $cell bbox $bbox first $first gate $gate pitch $pitch]
    dict set cells $key $geometry
    return $geometry
}

# Places a MOS strip with its left edge at x and its gate contacts at
# gate_y. contacts and gates list the net of every diffusion contact and
# every finger. Returns the right edge.
proc place_mos {name type finger_w l contacts gates x gate_y row {layer ""}} {
    global top terminals
    set nf [llength $gates]
    set same_gate [expr {[llength [lsort -unique $gates]] == 1}]
    set side [expr {$row eq "p" ? "bottom" : "top"}]
    set geometry [mos_cell $type $finger_w $l $nf $side $same_gate]
    set bbox [dict get $geometry bbox]
    set first [dict get $geometry first]
    set gate [dict get $geometry gate]
    set pitch [dict get $geometry pitch]

    set origin_x [fmt [expr {$x - [lindex $bbox 0]}]]
    set origin_y [fmt [expr {$gate_y - [lindex $gate 1]}]]
    load $top
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent ${origin_x}um ${origin_y}um
    identify $name

    set contact_y [expr {$origin_y + [lindex $first 1]}]
    set contact_x0 [expr {$origin_x + [lindex $first 0]}]
    set away [expr {$row eq "p" ? 1 : -1}]

    # diffusion contacts
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$contact_x0 + $k * $pitch}]
        lappend terminals [list [lindex $contacts $k] contact $cx $contact_y $row $away $layer]
    }

    # gates, grouped by net
    set k 0
    while {$k < $nf} {
        set net [lindex $gates $k]
        set last $k
        while {$last + 1 < $nf && [lindex $gates [expr {$last + 1}]] eq $net} {
            incr last
        }
        set gx0 [expr {$contact_x0 + ($k + 0.5) * $pitch}]
        set gx1 [expr {$contact_x0 + ($last + 0.5) * $pitch}]
        set outer {}
        if {$k == 0 && [lindex $contacts 0] eq $net} {
            set outer 0
        } elseif {$last == $nf - 1 && [lindex $contacts $nf] eq $net} {
            set outer $nf
        }
        if {$outer ne {}} {
            # gate tied to its outer contact, for dummies and diodes; one
            # block of metal, so that no notch is left between them
            set cx [expr {$contact_x0 + $outer * $pitch}]
            set gx [expr {$outer == 0 ? $gx0 : $gx1}]
            rect m1 [expr {min($cx - 0.13, $gx)}] [expr {min($gate_y - 0.13, $contact_y)}] \
                [expr {max($cx + 0.13, $gx)}] [expr {max($gate_y + 0.13, $contact_y)}] $net
        } else {
            if {$gx1 > $gx0} {
                rect m1 [expr {$gx0 - 0.1}] [expr {$gate_y - 0.08}] \
                    [expr {$gx1 + 0.1}] [expr {$gate_y + 0.08}] $net
            }
            if {$pitch >= 1.02} {
                set tap_x $gx0
                set tap_y $gate_y
            } else {
                # short gates leave no room for a via between the
                # contacts, so the gate steps towards the channel and
                # out to the left
                set tap_x [expr {$contact_x0 - 0.6}]
                set tap_y [expr {$gate_y - 0.55 * $away}]
                rect m1 [expr {$gx0 - 0.08}] [expr {min($gate_y, $tap_y)}] \
                    [expr {$gx0 + 0.08}] [expr {max($gate_y, $tap_y)}] $net
                rect m1 $tap_x [expr {$tap_y - 0.08}] [expr {$gx0 + 0.08}] [expr {$tap_y + 0.08}] $net
            }
            pad m1 $tap_x $tap_y $net 0.3 0.3
            lappend terminals [list $net gate $tap_x $tap_y $row 0 $layer]
        }
        set k [expr {$last + 1}]
    }
    return [expr {$origin_x + [lindex $bbox 2]}]
}

proc place_device {name x gate_y row} {
    global size conn
    lassign [dict get $size $name] type w l nf
    lassign [dict get $conn $name] drain gate source
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$k % 2 == 0 ? $drain : $source}]
    }
    set gates [lrepeat $nf $gate]
    return [place_mos $name $type [expr {double($w) / $nf}] $l $contacts $gates $x $gate_y $row]
}

# ============================================================================
# Channel and checks
# ============================================================================

# One Metal3 track a channel net, from bottom upwards; nets that only the
# NMOS row uses take the lowest tracks. Fills track_y and track_x.
proc assign_tracks {nets bottom} {
    global terminals track track_y track_x
    set order {}
    foreach net $nets {
        set p 0
        set all 0
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net} {
                incr all
                if {[lindex $terminal 4] eq "p"} {
                    incr p
                }
            }
        }
        lappend order [list $net [expr {$all ? double($p) / $all : 0.5}]]
    }
    set index 0
    foreach item [lsort -real -index 1 $order] {
        set net [lindex $item 0]
        dict set track_y $net [fmt [expr {$bottom + 0.3 + $index * $track}]]
        dict set track_x $net {}
        incr index
    }
}

# Drops a supply terminal straight onto its rail and returns {}; for any
# other net, records the terminal on its track and returns the y at which
# the net leaves it.
proc terminal_exit {terminal} {
    global vdda_y vss_y track_x
    lassign $terminal net kind x y row away layer
    if {$net eq "vdda"} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$vdda_y - 0.5}] vdda
        return {}
    }
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.13}] [expr {$vss_y + 0.5}] [expr {$x + 0.13}] $y vss
        return {}
    }
    dict lappend track_x $net $x
    if {$kind eq "contact"} {
        # metal1 grown away from the gate contacts, so the via has its
        # overlap without nearing them
        set y0 [expr {$y - 0.08 * $away}]
        set y1 [expr {$y + 0.3 * $away}]
        rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}] $net
        set y [expr {$y + 0.12 * $away}]
    }
    return $y
}

# Stops the script where two wires of this script on one metal come closer
# than spacing gives; the kit's DRC deck judges the whole layout.
proc check_spacing {spacing script} {
    global shapes
    set faults 0
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer ax1 ay1 ax2 ay2 anet
        set gap [dict get $spacing $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other bx1 by1 bx2 by2 bnet
            if {$other ne $layer || $anet eq $bnet} {
                continue
            }
            if {$bx1 < $ax2 + $gap - 0.001 && $ax1 < $bx2 + $gap - 0.001 &&
                $by1 < $ay2 + $gap - 0.001 && $ay1 < $by2 + $gap - 0.001} {
                puts stderr "too close on $layer: $anet ($ax1 $ay1 $ax2 $ay2) and $bnet ($bx1 $by1 $bx2 $by2)"
                incr faults
            }
        }
    }
    if {$faults > 0} {
        puts stderr "$script: $faults wire conflicts"
        quit -noprompt
    }
}

