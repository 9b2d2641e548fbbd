# ----------------------------------------------------------------------------
# layout/network.tcl   Magic layout of the switched-capacitor network
# ----------------------------------------------------------------------------

# ============================================================================
# Arrays
# ============================================================================
# One letter a unit, rows from the top. The switched arrays fill the outer
# columns of each group and the integrating array the middle ones, point
# symmetric about the group's centre: input (i) and feedback (f) beside CA
# (A), coupling (c) and damping (d) beside CB (B). Three dummies (x) fill
# group 1's top row and one fills group 2's, opposite CB's odd unit.

set group_1 {
    xAAxAx
    iAAAAf
    fAAAAi
    iAAAAf
    iAAAAf
    fAAAAi
}
set group_2 {
    cxBd
    dBBc
    cBBd
    dBBc
    cBBd
    dBBc
}

#            letter  top  bottom
set arrays {
             A       vg1  v1
             i       ta   bin
             f       ta   bfb
             B       vg2  out
             c       tb   bc
             d       tb   bd
}
foreach {letter top_net bottom_net} $arrays {
    dict set array_nets $letter [list $top_net $bottom_net]
}

# Top-plate net of each channel, from the left of each group. Each channel
# serves the one or two columns beside it alone, so every unit borders
# exactly one channel, of its own top plate.
set channel_nets {
    1 {ta - vg1 - vg1 - ta}
    2 {tb - vg2 - tb}
}

# ============================================================================
# Devices, as in cells/network.spice, drain gate source
# ============================================================================

#            name     type  w    l     nf
set sizes {
             tgate_n  nmos  1.5  0.5   1
             tgate_p  pmos  1.5  0.3   1
             nswitch  nmos  0.6  0.25  1
             latch_n  nmos  0.3  0.3   1
             latch_p  pmos  0.3  0.3   1
             latch_p3 pmos  0.6  0.3   1
}

# transmission gates: name a b en enb
set tgates {
             xsin2    in    bin   p2d   p2db
             xsin1    bin   vsg   p1d   p1db
             xsfb1    out   bfb   p1d   p1db
             xsfb2    bfb   vsg   p2d   p2db
             xrtg1    v1    vsg   rsth  rstl
             xscc2    v1    bc    p2d   p2db
             xscc1    bc    vsg   p1d   p1db
             xscd2    out   bd    p2d   p2db
             xscd1    bd    vsg   p1d   p1db
             xrtg2    out   vsg   rsth  rstl
}

# virtual-ground switches: name a b en, integrator 1 first
set nswitches {
             xsta2    ta    vg1   p2
             xsta1    ta    vvg   p1
             xrsw1    vg1   vvg   rsth
             xstb2    tb    vg2   p2
             xstb1    tb    vvg   p1
             xrsw2    vg2   vvg   rsth
}

# reset latch: name size drain gate source
set latch {
             xmrn2    latch_n   nrst   on    vss
             xmrn1    latch_n   rstl   rst   nrst
             xmrn4    latch_n   rstl   rsth  nhold
             xmrn5    latch_n   nhold  p1db  nrst
             xmrn3    latch_n   rsth   rstl  vss
             xmrp2    latch_p   rstl   on    vdda
             xmrp1    latch_p   pu1    rst   vdda
             xmrp4    latch_p   rstl   rsth  pu1
             xmrp5    latch_p   rstl   p1db  pu1
             xmrp3    latch_p3  rsth   rstl  vdda
}

# ============================================================================
# Drawing rules
# ============================================================================
# The unit's TopMetal1 plate is 5.4 um square and its Metal5 plate 7 um. A
# column gap holds one 1.64 um TopMetal1 channel with 1.68 um either side.
# The gap between the groups holds two, whose 2 um TopVia1 pads above the
# array then lie 1.8 um apart.

set wire        0.30
set track       0.60
set device_gap  1.20
set unit        5.8
set plate       7.0
set pad_half    2.7
set row_pitch   7.6
set gap_one     5.0
set gap_two     8.8
set channel_w   1.64
set ring_reach  2.5
set out_file    build/layout/network.gds

foreach {name type w l nf} $sizes {
    dict set size $name [list $type $w $l $nf]
}

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Start
# ============================================================================

start_cell network

proc tie {net y x1 x2 diffusion contact} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}] $net
}

# TopVia1 between a TopMetal1 and a Metal5 pad
proc top_via {x y net} {
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}] $net
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}] $net
}


# ============================================================================
# Signal block: transmission gates and reset latch
# ============================================================================
# PMOS row above NMOS row with Metal3 tracks between them, as in the OTA.
# Integrator 1's gates sit left, integrator 2's right, the latch between.

foreach {name a b en enb} $tgates {
    dict set conn ${name}_n [list $a $en $b]
    dict set conn ${name}_p [list $a $enb $b]
    dict set size ${name}_n [dict get $size tgate_n]
    dict set size ${name}_p [dict get $size tgate_p]
}
foreach {name kind drain gate source} $latch {
    dict set conn $name [list $drain $gate $source]
    dict set size $name [dict get $size $kind]
}

set prow {}
set nrow {}
foreach {name a b en enb} [lrange $tgates 0 24] {
    lappend prow ${name}_p
    lappend nrow ${name}_n
}
foreach {name kind drain gate source} $latch {
    if {[string match *_p* $kind]} {
        lappend prow $name
    } else {
        lappend nrow $name
    }
}
foreach {name a b en enb} [lrange $tgates 25 end] {
    lappend prow ${name}_p
    lappend nrow ${name}_n
}

set signal_nets {}
foreach name [concat $prow $nrow] {
    foreach net [dict get $conn $name] {
        if {$net ni {vdda vss}} {
            lappend signal_nets $net
        }
    }
}
set signal_nets [lsort -unique $signal_nets]

set n_gate_y 0.0
set channel_bottom [expr {$n_gate_y + 1.2}]
set p_gate_y [fmt [expr {$channel_bottom + [llength $signal_nets] * $track + 0.8}]]

set left 0.0
set x $left
foreach name $nrow {
    set x [expr {[place_device $name $x $n_gate_y n] + $device_gap}]
}
set n_right [expr {$x - $device_gap}]
set x $left
foreach name $prow {
    set x [expr {[place_device $name $x $p_gate_y p] + $device_gap}]
}
set p_right [expr {$x - $device_gap}]
lassign [extent $nrow] n_bottom
lassign [extent $prow] p_bottom p_top
set vss_y [expr {$n_bottom - 0.9}]
set vdda_y [expr {$p_top + 0.9}]
set signal_right [expr {max($n_right, $p_right)}]

assign_tracks $signal_nets $channel_bottom
foreach terminal $terminals {
    lassign $terminal net kind x y row away layer
    set y [terminal_exit $terminal]
    if {$y eq {}} {
        continue
    }
    set ty [dict get $track_y $net]
    if {$row eq "p"} {
        via 1 $x $y $net
        vwire m2 $x $y $ty $net
        via 2 $x $ty $net
    } else {
        stack $x $y 1 4 $net
        vwire m4 $x $y $ty $net
        via 3 $x $ty $net
    }
}
set signal_tracks $track_y
set signal_track_x $track_x

# ============================================================================
# Capacitor arrays
# ============================================================================
# Rows -1 and ROWS and the outer columns are the dummy ring, on one Metal5
# frame tied to VSS. Each dummy's top plate reaches the frame through a
# TopMetal1 finger outwards. Bottom plates leave on Metal4 under their
# column to Metal3 buses below the array.

set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit doports 1]

# column centres: ring, group 1, group 2, ring
set columns {}
set x [expr {$left + 8.0}]
lappend columns $x
foreach group {1 2} {
    set pattern [set group_$group]
    set width [string length [lindex $pattern 0]]
    set gap [expr {$group == 1 ? $gap_one : $gap_two}]
    for {set c 0} {$c < $width} {incr c} {
        set x [expr {$x + 2 * $pad_half + ($c == 0 ? $gap : $gap_one)}]
        lappend columns $x
    }
}
set x [expr {$x + 2 * $pad_half + $gap_one}]
lappend columns $x
set column_count [llength $columns]

# bus zone above the signal block, then the rows
set bus_nets {v1 bin bfb out bc bd}
set bus_y [dict create]
set k 0
foreach net $bus_nets {
    dict set bus_y $net [fmt [expr {$vdda_y + 1.6 + $k * $track}]]
    incr k
}
set bus_top [expr {$vdda_y + 1.6 + ($k - 1) * $track}]
set ring_bottom_y [fmt [expr {$bus_top + 1.0 + $plate / 2 + $ring_reach}]]
set rows [llength $group_1]
proc row_y {r} {
    global ring_bottom_y row_pitch rows
    return [fmt [expr {$ring_bottom_y + ($rows - $r) * $row_pitch}]]
}

proc place_unit {name x y} {
    global top cap_cell
    load $top
    box values 0 0 0 0
    getcell $cap_cell child 0 0 parent [fmt $x]um [fmt $y]um
    identify $name
}

set unit_index 0
set dummy_index 0
set column_bottoms [dict create]
set channel_units [dict create]

# ring
set ring_left [expr {[lindex $columns 0] - $plate / 2 - $ring_reach}]
set ring_right [expr {[lindex $columns end] + $plate / 2 + $ring_reach}]
set ring_low [expr {[row_y $rows] - $plate / 2 - $ring_reach}]
set ring_high [expr {[row_y -1] + $plate / 2 + $ring_reach}]
foreach c [list 0 [expr {$column_count - 1}]] {
    set x [lindex $columns $c]
    for {set r -1} {$r <= $rows} {incr r} {
        place_unit xdummy[incr dummy_index] $x [row_y $r]
    }
}
for {set c 1} {$c < $column_count - 1} {incr c} {
    foreach r [list -1 $rows] {
        place_unit xdummy[incr dummy_index] [lindex $columns $c] [row_y $r]
    }
}
set half [expr {$plate / 2}]
rect m5 $ring_left $ring_low [expr {$ring_left + $plate + $ring_reach}] $ring_high vss
rect m5 [expr {$ring_right - $plate - $ring_reach}] $ring_low $ring_right $ring_high vss
rect m5 $ring_left $ring_low $ring_right [expr {[row_y $rows] + $half}] vss
rect m5 $ring_left [expr {[row_y -1] - $half}] $ring_right $ring_high vss

# Metal5 shields in every column gap, under the channels. A channel would
# otherwise couple to the bottom plates beside it, and that charge adds to
# their array.
for {set c 0} {$c < $column_count - 1} {incr c} {
    rect m5 [expr {[lindex $columns $c] + $half + 0.6}] [row_y $rows] \
        [expr {[lindex $columns [expr {$c + 1}]] - $half - 0.6}] [row_y -1] vss
}

# dummy fingers, outwards onto the frame
set reach [expr {$half + $ring_reach / 2 + 0.25}]
foreach c [list 0 [expr {$column_count - 1}]] {
    set x [lindex $columns $c]
    set out [expr {$c == 0 ? -1 : 1}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        set via_x [expr {$x + $out * $reach}]
        rect m6 [expr {min($x, $via_x)}] [expr {$y - 1.0}] [expr {max($x, $via_x)}] [expr {$y + 1.0}] vss
        top_via $via_x $y vss
    }
}
for {set c 0} {$c < $column_count} {incr c} {
    set x [lindex $columns $c]
    foreach r [list -1 $rows] {
        set y [row_y $r]
        set out [expr {$r < 0 ? 1 : -1}]
        set via_y [expr {$y + $out * $reach}]
        rect m6 [expr {$x - 1.0}] [expr {min($y, $via_y)}] [expr {$x + 1.0}] [expr {max($y, $via_y)}] vss
        top_via $x $via_y vss
    }
}

# active units
set column 1
foreach group {1 2} {
    set pattern [set group_$group]
    set nets_here [dict get $channel_nets $group]
    set width [string length [lindex $pattern 0]]
    for {set c 0} {$c < $width} {incr c} {
        set x [lindex $columns [expr {$column + $c}]]
        set bottoms {}
        for {set r 0} {$r < $rows} {incr r} {
            set letter [string index [lindex $pattern $r] $c]
            if {$letter ne "x"} {
                lappend bottoms [lindex [dict get $array_nets $letter] 1]
            }
        }
        set bottoms [lsort -unique $bottoms]
        set offsets [dict create]
        set k 0
        foreach net $bottoms {
            dict set offsets $net [expr {($k - ([llength $bottoms] - 1) / 2.0) * 1.2}]
            incr k
        }
        for {set r 0} {$r < $rows} {incr r} {
            set y [row_y $r]
            set letter [string index [lindex $pattern $r] $c]
            if {$letter eq "x"} {
                # the inner dummy joins the ring row above on both plates
                place_unit xdummy[incr dummy_index] $x $y
                rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [row_y -1] vss
                rect m5 [expr {$x - $half}] $y [expr {$x + $half}] [row_y -1] vss
                continue
            }
            place_unit xunit[incr unit_index] $x $y
            lassign [dict get $array_nets $letter] top_net bottom_net

            # top plate into the channel on the side that carries its net
            if {[lindex $nets_here $c] eq $top_net} {
                set side -1
            } elseif {[lindex $nets_here [expr {$c + 1}]] eq $top_net} {
                set side 1
            } else {
                puts stderr "network.tcl: unit at row $r column $c of group $group has no channel"
                quit -noprompt
            }
            set channel_index [expr {$c + ($side > 0)}]
            set channel_x [expr {$x + $side * ($pad_half + 1.68 + $channel_w / 2)}]
            rect m6 [expr {min($x, $channel_x)}] [expr {$y - 1.0}] [expr {max($x, $channel_x)}] [expr {$y + 1.0}] $top_net
            dict lappend channel_units $group,$channel_index [list $channel_x $y $top_net]

            # bottom plate down to its Metal4 line, outside the MIM
            set line_x [expr {$x + [dict get $offsets $bottom_net]}]
            set via_y [expr {$y - $half + 0.3}]
            via 4 $line_x $via_y $bottom_net
            set key [expr {$column + $c}],$bottom_net
            if {![dict exists $column_bottoms $key] || [lindex [dict get $column_bottoms $key] 1] < $via_y} {
                dict set column_bottoms $key [list $line_x $via_y]
            }
        }
    }
    incr column $width
}

# Metal4 lines down to the buses
set bus_x [dict create]
dict for {key where} $column_bottoms {
    set net [lindex [split $key ,] 1]
    lassign $where line_x via_y
    set y_bus [dict get $bus_y $net]
    vwire m4 $line_x $via_y $y_bus $net
    via 3 $line_x $y_bus $net
    dict lappend bus_x $net $line_x
}

# ============================================================================
# Top-plate channels and buses
# ============================================================================
# Each channel rises on TopMetal1 past the ring to its Metal5 bus above the
# array: the virtual grounds on the lower bus, the switched plates on the
# next, VVG above. The clock lines stay above the switch row, so no
# top-plate net meets them.

set top_bus_y [dict create]
set y0 [fmt [expr {$ring_high + 1.3}]]
foreach net {vg1 vg2} {
    dict set top_bus_y $net $y0
}
foreach net {ta tb} {
    dict set top_bus_y $net [fmt [expr {$y0 + 2.0}]]
}
dict set top_bus_y vvg [fmt [expr {$y0 + 4.0}]]
set top_bus_x [dict create]

dict for {key members} $channel_units {
    set channel_x [lindex $members 0 0]
    set net [lindex $members 0 2]
    set low [expr {[row_y [expr {$rows - 1}]] - $pad_half}]
    set y_bus [dict get $top_bus_y $net]
    rect m6 [expr {$channel_x - $channel_w / 2}] $low \
        [expr {$channel_x + $channel_w / 2}] $y_bus $net
    top_via $channel_x $y_bus $net
    dict lappend top_bus_x $net $channel_x
}

# ============================================================================
# Switch row: virtual-ground switches above the buses
# ============================================================================
# Three switches above each group. Drains and sources come down on Metal4
# to the buses, the gates go up on Metal2 to the clock tracks.

foreach {name a b en} $nswitches {
    dict set conn $name [list $a $en $b]
    dict set size $name [dict get $size nswitch]
}
set switch_cell [mos_cell nmos 0.6 0.25 1 top 1]
set switch_bbox [dict get $switch_cell bbox]
set switch_gate [lindex [dict get $switch_cell gate] 1]
set switch_vss_y [fmt [expr {[dict get $top_bus_y vvg] + 2.4}]]
set switch_gate_y [fmt [expr {$switch_vss_y + 0.9 - ([lindex $switch_bbox 1] - $switch_gate)}]]
set switch_top [expr {$switch_gate_y - $switch_gate + [lindex $switch_bbox 3]}]

set terminals {}
set index 0
foreach {name a b en} $nswitches {
    set first [expr {$index < 3 ? 1 : [string length [lindex $group_1 0]] + 1}]
    set x [expr {[lindex $columns [expr {$first + $index % 3}]] - 1.0}]
    place_device $name $x $switch_gate_y n
    incr index
}

set switch_tracks {p1 p2 rsth}
set track_y [dict create]
set track_x [dict create]
set k 0
foreach net $switch_tracks {
    dict set track_y $net [fmt [expr {$switch_top + 1.4 + $k * $track}]]
    dict set track_x $net {}
    incr k
}
foreach terminal $terminals {
    lassign $terminal net kind x y row away layer
    set y [terminal_exit $terminal]
    if {$kind eq "gate"} {
        set ty [dict get $track_y $net]
        via 1 $x $y $net
        vwire m2 $x $y $ty $net
        via 2 $x $ty $net
    } else {
        set y_bus [dict get $top_bus_y $net]
        stack $x $y 1 4 $net
        vwire m4 $x $y $y_bus $net
        stack $x $y_bus 4 5 $net
        dict lappend top_bus_x $net $x
    }
}

dict for {net xs} $top_bus_x {
    set xs [lsort -real $xs]
    set y [dict get $top_bus_y $net]
    rect m5 [expr {[lindex $xs 0] - 0.7}] [expr {$y - 0.7}] [expr {[lindex $xs end] + 0.7}] [expr {$y + 0.7}] $net
}

# ============================================================================
# Bottom-plate buses into the signal block
# ============================================================================
# Metal4 risers left of the signal block join each bus to its track.

set k 0
foreach net $bus_nets {
    set x [expr {$left - 1.0 - $k * $track}]
    set xs [lsort -real [dict get $bus_x $net]]
    hwire m3 [dict get $bus_y $net] $x [lindex $xs end] $net
    via 3 $x [dict get $bus_y $net] $net
    vwire m4 $x [dict get $bus_y $net] [dict get $signal_tracks $net] $net
    via 3 $x [dict get $signal_tracks $net] $net
    dict lappend signal_track_x $net $x
    incr k
}

# RSTH from the latch up the left side to the reset switches
set rsth_x [expr {$left - 1.0 - ($k + 1) * $track}]
dict lappend signal_track_x rsth $rsth_x
dict lappend track_x rsth $rsth_x
vwire m2 $rsth_x [dict get $signal_tracks rsth] [dict get $track_y rsth] rsth
via 2 $rsth_x [dict get $signal_tracks rsth] rsth
via 2 $rsth_x [dict get $track_y rsth] rsth

foreach net [dict keys $signal_tracks] {
    set xs [lsort -real [dict get $signal_track_x $net]]
    hwire m3 [dict get $signal_tracks $net] [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.3)}] $net
}
foreach net $switch_tracks {
    set xs [lsort -real [dict get $track_x $net]]
    hwire m3 [dict get $track_y $net] [lindex $xs 0] [lindex $xs end] $net
}

# ============================================================================
# Supply rails, ties and wells
# ============================================================================
# Both VSS rails and the ring's frame meet on Metal2 right of the array.

set vss_x [expr {max($ring_right, $signal_right) + 1.5}]
set p_left $left
tie vdda $vdda_y $p_left $p_right nsd nsc
lassign [extent $prow] p_bottom
rect nwell [expr {$p_left - 0.4}] [expr {$p_bottom - 0.2}] [expr {$p_right + 0.4}] [expr {$vdda_y + 0.9}]
tie vss $vss_y $left $signal_right psd psc
rect m1 $signal_right [expr {$vss_y - 0.5}] [expr {$vss_x + 0.3}] [expr {$vss_y + 0.5}] vss
set switch_left [expr {[lindex $columns 1] - 2.0}]
tie vss $switch_vss_y $switch_left [expr {[lindex $columns end] - 2.0}] psd psc
rect m1 [expr {[lindex $columns end] - 2.0}] [expr {$switch_vss_y - 0.5}] [expr {$vss_x + 0.3}] [expr {$switch_vss_y + 0.5}] vss
stack $vss_x $vss_y 1 2 vss
stack $vss_x $switch_vss_y 1 2 vss
vwire m2 $vss_x $vss_y $switch_vss_y vss
set frame_x [expr {$ring_right - 1.25}]
set frame_y [expr {[row_y 0] + 3.8}]
stack $frame_x $frame_y 2 5 vss
hwire m2 $frame_y $frame_x $vss_x vss

# ============================================================================
# Ports
# ============================================================================

set index 1
foreach name {in out v1 vg1 vg2 vsg vvg p1 p2 p1d p2d p1db p2db rst on rsth vdda vss} {
    if {$name in {vg1 vg2 vvg}} {
        set x [lindex [lsort -real [dict get $top_bus_x $name]] 0]
        port_label $name m5 $x [dict get $top_bus_y $name] $index
    } elseif {$name in {p1 p2 rsth}} {
        set x [lindex [lsort -real [dict get $track_x $name]] end]
        port_label $name m3 $x [dict get $track_y $name] $index
    } elseif {$name eq "vdda"} {
        port_label vdda m1 [expr {$p_left + 0.3}] $vdda_y $index
    } elseif {$name eq "vss"} {
        port_label vss m1 [expr {$left + 0.3}] $vss_y $index
    } else {
        set x [lindex [lsort -real [dict get $signal_track_x $name]] end]
        port_label $name m3 $x [dict get $signal_tracks $name] $index
    }
    incr index
}

# ============================================================================
# Own spacing check and output
# ============================================================================
check_spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.6 m6 1.64} network.tcl

load $top
select top cell
puts "network.tcl: bounding box [box values]"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
