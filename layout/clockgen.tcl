# ----------------------------------------------------------------------------
# layout/clockgen.tcl   Magic layout of the two-phase clock generator
# ----------------------------------------------------------------------------

# ============================================================================
# Devices, read from the schematic
# ============================================================================
# Every transistor line of cells/clockgen.spice gives a device here, so the
# sizes and nets cannot drift apart from the schematic.

set schematic [file join [file dirname [info script]] .. cells clockgen.spice]
set handle [open $schematic]
set size [dict create]
set conn [dict create]
foreach line [split [read $handle] \n] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {![regexp -nocase {^x\S+} $line]} {
        continue
    }
    lassign $line name drain gate source body model
    if {![regexp {w=([0-9.]+)u} $line -> w] || ![regexp {l=([0-9.]+)u} $line -> l] ||
        ![regexp {ng=([0-9]+)} $line -> nf]} {
        puts stderr "clockgen.tcl: unread device line: $line"
        quit -noprompt
    }
    set type [dict get {sg13_lv_pmos pmos sg13_lv_nmos nmos sg13_hv_pmos hv_pmos} $model]
    dict set size $name [list $type $w $l $nf]
    dict set conn $name [list $drain $gate $source]
}
close $handle

# Columns, from the middle outwards, each a PMOS above an NMOS; S stands
# for the side (1 or 2). Side 1 is drawn as the mirror image of side 2,
# left of the header, so each stage's nets stay within a few columns. The
# keepers share columns with the feedback inverter, because two gates on
# different Metal5 nets cannot sit in one column.
set side_columns {
    {xaSp1  xaSn1}
    {xaSp2  xaSn2}
    {xbSp   xbSn}
    {xcSp   xcSn}
    {xeSp   xeSn}
    {xpSp   xpSn}
    {xfSp   xfSn}
    {xdSp   xdSn}
    {xdbSp  xdbSn}
    {xdbSs  xkSd}
    {xgSp   xkS}
    {xkSdb  xgSn}
}
set left_middle  {xcip xcin}
set right_middle {xonp xonn}

# ============================================================================
# Drawing rules
# ============================================================================
# As in the OTA: 0.3 um wires, 0.6 um tracks. The header's NWell is its own,
# with the thick-oxide surround of 0.62 um, and lies 2 um from the others.

set wire         0.30
set track        0.60
set device_gap   1.20
set well_gap     2.00
set hv_margin    0.62
set out_file     build/layout/clockgen.gds

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Start
# ============================================================================

start_cell clockgen

# Every device of the schematic is placed exactly once.
set placed [concat $left_middle $right_middle xhead]
foreach side {1 2} {
    foreach column $side_columns {
        foreach name $column {
            lappend placed [string map [list S $side] $name]
        }
    }
}
if {[lsort $placed] ne [lsort [dict keys $size]]} {
    puts stderr "clockgen.tcl: columns and schematic differ"
    quit -noprompt
}

# ============================================================================
# Header generator
# ============================================================================
# mos_cell draws thin-oxide devices only. The thick-oxide header is made
# here and entered in the same cache, so place_mos draws it like the rest.

proc hv_cell {finger_w l nf} {
    global cells
    set key [list hv_pmos $finger_w $l $nf bottom 1]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos \
        w $finger_w l $l nf $nf guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 1]
    load $cell
    select top cell
    set bbox [box values]
    set first [label_at $cell D0]
    set gate [label_at $cell G]
    set pitch [expr {2.0 * ([lindex $gate 0] - [lindex $first 0])}]
    dict set cells $key [list cell $cell bbox $bbox first $first gate $gate pitch $pitch]
}

lassign [dict get $size xhead] type head_w head_l head_nf
set head_finger [expr {double($head_w) / $head_nf}]
hv_cell $head_finger $head_l $head_nf

# ============================================================================
# Placement procedures
# ============================================================================

proc geometry_of {name row} {
    global size
    lassign [dict get $size $name] type w l nf
    set side [expr {$row eq "p" ? "bottom" : "top"}]
    return [mos_cell $type [expr {double($w) / $nf}] $l $nf $side 1]
}

proc width_of {name row} {
    set bbox [dict get [geometry_of $name $row] bbox]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

# place_mos with the stepped gate tap of short devices on either side. On
# side 1 the signal runs to the left, so its taps go right, towards the
# stage that drives them.
proc place_facing {name type finger_w l contacts gates x gate_y row tap_side} {
    global top terminals
    set nf [llength $gates]
    set side [expr {$row eq "p" ? "bottom" : "top"}]
    set geometry [mos_cell $type $finger_w $l $nf $side 1]
    set bbox [dict get $geometry bbox]
    set first [dict get $geometry first]
    set gate [dict get $geometry gate]
    set pitch [dict get $geometry pitch]
    if {$pitch >= 1.02 || $tap_side eq "left"} {
        return [place_mos $name $type $finger_w $l $contacts $gates $x $gate_y $row]
    }

    set origin_x [fmt [expr {$x - [lindex $bbox 0]}]]
    set origin_y [fmt [expr {$gate_y - [lindex $gate 1]}]]
    load $top
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent ${origin_x}um ${origin_y}um
    identify $name

    set contact_y [expr {$origin_y + [lindex $first 1]}]
    set contact_x0 [expr {$origin_x + [lindex $first 0]}]
    set away [expr {$row eq "p" ? 1 : -1}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$contact_x0 + $k * $pitch}]
        lappend terminals [list [lindex $contacts $k] contact $cx $contact_y $row $away {}]
    }

    set net [lindex $gates 0]
    set gx0 [expr {$contact_x0 + 0.5 * $pitch}]
    set gx1 [expr {$contact_x0 + ($nf - 0.5) * $pitch}]
    if {$gx1 > $gx0} {
        rect m1 [expr {$gx0 - 0.1}] [expr {$gate_y - 0.08}] [expr {$gx1 + 0.1}] [expr {$gate_y + 0.08}] $net
    }
    set tap_x [expr {$contact_x0 + $nf * $pitch + 0.6}]
    set tap_y [expr {$gate_y - 0.55 * $away}]
    rect m1 [expr {$gx1 - 0.08}] [expr {min($gate_y, $tap_y)}] [expr {$gx1 + 0.08}] [expr {max($gate_y, $tap_y)}] $net
    rect m1 [expr {$gx1 - 0.08}] [expr {$tap_y - 0.08}] $tap_x [expr {$tap_y + 0.08}] $net
    pad m1 $tap_x $tap_y $net 0.3 0.3
    lappend terminals [list $net gate $tap_x $tap_y $row 0 {}]
    return [expr {$origin_x + [lindex $bbox 2]}]
}

# One device centred in a column, its drain on the side that faces the
# next stage.
proc place_centred {name row left width gate_y drain_right tap_side} {
    global size conn
    lassign [dict get $size $name] type w l nf
    lassign [dict get $conn $name] drain gate source
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        set drain_here [expr {($k % 2 == 0) != $drain_right}]
        lappend contacts [expr {$drain_here ? $drain : $source}]
    }
    set x [expr {$left + ($width - [width_of $name $row]) / 2.0}]
    place_facing $name $type [expr {double($w) / $nf}] $l $contacts [lrepeat $nf $gate] $x $gate_y $row $tap_side
}

# Places columns left to right from x and returns the right edge.
proc place_columns {columns x p_gate_y n_gate_y drain_right {tap_side left}} {
    global device_gap
    foreach column $columns {
        lassign $column pname nname
        set width [expr {max([width_of $pname p], [width_of $nname n])}]
        place_centred $pname p $x $width $p_gate_y $drain_right $tap_side
        place_centred $nname n $x $width $n_gate_y $drain_right $tap_side
        set x [expr {$x + $width + $device_gap}]
    }
    return [expr {$x - $device_gap}]
}

proc side_columns {side} {
    global side_columns
    set result {}
    foreach column $side_columns {
        lappend result [string map [list S $side] $column]
    }
    return $result
}

# extent of placed cells as {left bottom right top}
proc extent_of {names} {
    global top
    load $top
    set extent {}
    foreach name $names {
        select cell $name
        set bbox [box values]
        if {$extent eq {}} {
            set extent $bbox
        } else {
            lassign $extent x1 y1 x2 y2
            set extent [list [expr {min($x1, [lindex $bbox 0])}] [expr {min($y1, [lindex $bbox 1])}] \
                [expr {max($x2, [lindex $bbox 2])}] [expr {max($y2, [lindex $bbox 3])}]]
        }
    }
    select clear
    return $extent
}

# ============================================================================
# Rows
# ============================================================================
# Side 1 and the clock inverter in one NWell, the header in its own, the
# enable inverter and side 2 in a third. The header's axis is the axis of
# symmetry.

proc draw_rows {p_gate_y n_gate_y} {
    global left_middle right_middle head_finger head_l head_nf well_gap
    global left_well_right head_left head_right right_well_left row_right
    set x [place_columns [lreverse [side_columns 1]] 0.0 $p_gate_y $n_gate_y 0 right]
    set x [place_columns [list $left_middle] [expr {$x + 1.2}] $p_gate_y $n_gate_y 0]
    set left_well_right [expr {$x + 0.4}]
    set head_left [expr {$left_well_right + $well_gap}]
    set head_right [expr {[place_mos xhead hv_pmos $head_finger $head_l {vdda vl vdda vl vdda} \
        [lrepeat $head_nf onb] $head_left $p_gate_y p]}]
    set right_well_left [expr {$head_right + $well_gap}]
    set x [place_columns [list $right_middle] [expr {$right_well_left + 0.4}] $p_gate_y $n_gate_y 1]
    set row_right [place_columns [side_columns 2] [expr {$x + 1.2}] $p_gate_y $n_gate_y 1]
}

# The first pass only finds where each net's terminals lie, which sets the
# tracks and so the channel's height; the second draws the rows for good.
set n_gate_y 0.0
draw_rows 100.0 $n_gate_y
load $top
box values -1000um -1000um 1000um 1000um
select area
delete
select clear

# ============================================================================
# Tracks
# ============================================================================
# The supplies and control nets that run along the whole block (switched
# supply, enable, clock and the cross-coupled feedback) take Metal5 tracks
# above the PMOS row. The channel between the rows is left to the nets
# between neighbouring stages, so it stays low and the delay lines see
# little wiring.

set global_nets {vl on onb clk clkb fb1 fb2}

set span [dict create]
foreach terminal $terminals {
    lassign $terminal net kind x
    if {$net in {vdda vss}} {
        continue
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] x1 x2
        dict set span $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# Each net takes the lowest track on which it clears the others. The two
# sides' nets of one kind come one after the other, so both get the same
# track where they do not meet. Returns the number of tracks.
proc pack {nets} {
    global span track_index
    set groups [dict create]
    foreach net $nets {
        dict lappend groups [string map {1 S 2 S} $net] $net
    }
    set order {}
    dict for {kind members} $groups {
        set length 0.0
        foreach net $members {
            lassign [dict get $span $net] x1 x2
            set length [expr {$length + $x2 - $x1}]
        }
        lappend order [list $kind $length]
    }
    set tracks {}
    foreach item [lsort -real -decreasing -index 1 [lsort -index 0 $order]] {
        foreach net [dict get $groups [lindex $item 0]] {
            lassign [dict get $span $net] a1 a2
            for {set index 0} {$index < [llength $nets]} {incr index} {
                if {$index == [llength $tracks]} {
                    lappend tracks {}
                }
                set free 1
                foreach other [lindex $tracks $index] {
                    lassign [dict get $span $other] b1 b2
                    if {$a1 < $b2 + 0.9 && $b1 < $a2 + 0.9} {
                        set free 0
                    }
                }
                if {$free} {
                    break
                }
            }
            lset tracks $index [concat [lindex $tracks $index] $net]
            dict set track_index $net $index
        }
    }
    return [llength $tracks]
}

# Nets with no NMOS terminal take Metal3 tracks above the PMOS row.
set upper_nets {}
foreach terminal $terminals {
    lassign $terminal net kind x y row
    dict set rows $net $row 1
}
set local_nets {}
foreach net [dict keys $span] {
    if {$net in $global_nets} {
        continue
    }
    if {[dict exists $rows $net n]} {
        lappend local_nets $net
    } else {
        lappend upper_nets $net
    }
}
set local_tracks [pack $local_nets]
pack $upper_nets
pack $global_nets

set terminals {}
set shapes {}
set channel_bottom [expr {$n_gate_y + 0.9}]
set p_gate_y [fmt [expr {$channel_bottom + $local_tracks * $track + 0.9}]]
draw_rows $p_gate_y $n_gate_y

set p_names {xhead}
set n_names {}
foreach side {1 2} {
    foreach column [side_columns $side] {
        lappend p_names [lindex $column 0]
        lappend n_names [lindex $column 1]
    }
}
lappend p_names [lindex $left_middle 0] [lindex $right_middle 0]
lappend n_names [lindex $left_middle 1] [lindex $right_middle 1]
lassign [extent_of $p_names] p_left p_bottom p_right p_top
lassign [extent_of $n_names] n_left n_bottom n_right
set vdda_y [expr {$p_top + 0.9}]
set vss_y [expr {$n_bottom - 0.9}]

# ============================================================================
# Supply rails, ties and wells
# ============================================================================
# One Metal1 rail for VDDA across all three wells, with a tie in each. The
# header's tie is thick-oxide N+, 0.62 um inside its well.

proc tie {y x1 x2 diffusion contact} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

set well_top [expr {$vdda_y + 0.3 + $hv_margin}]
rect m1 $p_left [expr {$vdda_y - 0.5}] $p_right [expr {$vdda_y + 0.5}] vdda
tie $vdda_y $p_left [expr {$left_well_right - 0.4}] nsd nsc
tie $vdda_y [expr {$head_left + $hv_margin}] [expr {$head_right - $hv_margin}] hvnsd hvnsc
tie $vdda_y [expr {$right_well_left + 0.4}] $p_right nsd nsc
rect nwell [expr {$p_left - 0.4}] [expr {$p_bottom - 0.2}] $left_well_right $well_top
rect nwell $head_left [expr {$p_bottom - 0.2}] $head_right [expr {$well_top + 0.3}]
rect nwell $right_well_left [expr {$p_bottom - 0.2}] [expr {$p_right + 0.4}] $well_top

rect m1 $n_left [expr {$vss_y - 0.5}] $n_right [expr {$vss_y + 0.5}] vss
tie $vss_y $n_left $n_right psd psc

# ============================================================================
# Channel
# ============================================================================
# Channel tracks run on Metal3, the PMOS row comes down to them on Metal2
# and the NMOS row up on Metal4. Nets of the PMOS row alone go up on Metal2
# to their Metal3 tracks, and both rows reach the Metal5 tracks on Metal4.

dict for {net index} $track_index {
    if {$net in $global_nets} {
        dict set track_y $net [fmt [expr {$p_gate_y + 0.3 + $index * $track}]]
    } elseif {$net in $upper_nets} {
        dict set track_y $net [fmt [expr {$p_top + 0.4 + $index * $track}]]
    } else {
        dict set track_y $net [fmt [expr {$channel_bottom + 0.3 + $index * $track}]]
    }
    dict set track_x $net {}
}

foreach terminal $terminals {
    lassign $terminal net kind x y row away layer
    set y [terminal_exit $terminal]
    if {$y eq {}} {
        continue
    }
    set ty [dict get $track_y $net]
    if {$net in $global_nets} {
        stack $x $y 1 4 $net
        vwire m4 $x $y $ty $net
        via 4 $x $ty $net
    } elseif {$row eq "p"} {
        via 1 $x $y $net
        vwire m2 $x $y $ty $net
        via 2 $x $ty $net
    } else {
        stack $x $y 1 4 $net
        vwire m4 $x $y $ty $net
        via 3 $x $ty $net
    }
}

foreach net [dict keys $track_y] {
    set xs [lsort -real [dict get $track_x $net]]
    set layer [expr {$net in $global_nets ? "m5" : "m3"}]
    hwire $layer [dict get $track_y $net] [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.3)}] $net
}

# ============================================================================
# Ports
# ============================================================================

set index 1
foreach name {clk on p1 p2 p1d p2d p1db p2db} {
    set xs [lsort -real [dict get $track_x $name]]
    set layer [expr {$name in $global_nets ? "m5" : "m3"}]
    port_label $name $layer [lindex $xs 0] [dict get $track_y $name] $index
    incr index
}
port_label vdda m1 [expr {$p_left + 0.3}] $vdda_y $index
port_label vss m1 [expr {$n_left + 0.3}] $vss_y [incr index]

# ============================================================================
# Own spacing check and output
# ============================================================================
check_spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21} clockgen.tcl

load $top
select top cell
puts "clockgen.tcl: bounding box [box values]"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
