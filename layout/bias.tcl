# ----------------------------------------------------------------------------
# layout/bias.tcl   Magic layout of the constant-gm bias
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes, as in cells/bias.spice
# ============================================================================
# w is the total width over nf fingers, in um.

#            name     type  w     l     nf
set sizes {
             xinvp    pmos  0.30  0.13  1
             xinvn    nmos  0.15  0.13  1
             xhead    pmos  1     0.13  1
             xmp1     pmos  4     2     1
             xmp2     pmos  4     2     1
             xdc      nmos  2.5   0.5   1
             xmn1     nmos  5     1     1
             xcn2     nmos  20    0.5   8
             xmn2     nmos  40    1     8
             xinj     pmos  0.3   0.13  1
             xsens    pmos  2     2     1
             xsclr    nmos  0.15  0.13  1
             xclmp    nmos  0.3   0.13  1
             xclmpp   nmos  0.3   0.13  1
             xo1      nmos  15    1     3
             xc1      nmos  7.5   0.5   3
             xsw1     nmos  0.5   0.13  1
             xo2      nmos  15    1     3
             xc2      nmos  7.5   0.5   3
             xsw2     nmos  0.5   0.13  1
}

#            w     l
set r_size  {0.5   58}
set cc_size {11.5  11.5}

# ============================================================================
# Connections, drain gate source as in cells/bias.spice
# ============================================================================

set nets {
             xinvp    {onb   on    vdda}
             xinvn    {onb   on    vss}
             xhead    {vcore onb   vdda}
             xmp1     {na    pg    vcore}
             xmp2     {pg    pg    vcore}
             xdc      {na    na    ng}
             xmn1     {ng    ng    vss}
             xcn2     {pg    na    kn}
             xmn2     {kn    ng    rs}
             xinj     {ng    start vcore}
             xsens    {start pg    vcore}
             xsclr    {start onb   vss}
             xclmp    {ng    onb   vss}
             xclmpp   {pg    onb   vss}
             xo1      {s1    ng    vss}
             xc1      {k1    na    s1}
             xsw1     {ib1   on    k1}
             xo2      {s2    ng    vss}
             xc2      {k2    na    s2}
             xsw2     {ib2   on    k2}
}

# Placement, left to right, in groups. NAME:K places K fingers of a device,
# so that a device can be split about the centre of its group. The mirror
# group is the K = 8 pair about its unit, with the output sinks beside the
# unit; the cascode group repeats it with the cascodes. Groups with long
# gates take their gate taps between the contacts and sit closer. The
# start-up and enable devices sit at the left of both rows, so that START
# and ONB run side by side only there.
set prow {
    {1.2 xinvp xhead xinj xsens}
    {0.4 dummy xmp1 xmp2 dummy}
}
set nrow {
    {1.2 xinvn xsclr xclmp xclmpp}
    {0.4 dummy xmn2:4 xo1 xmn1 xo2 xmn2:4 dummy}
    {1.2 xc1 xcn2:4 xdc xcn2:4 xc2}
    {1.2 xsw1 xsw2}
}

# Dummies, one finger each: type w l tie
set dummy {p {pmos 4 2 vdda} n {nmos 5 1 vss}}

# ============================================================================
# Drawing rules
# ============================================================================
# Wires are 0.3 um wide, so that every via of 0.2 um has 0.05 um of metal
# around it. Pads of 0.3 by 0.5 um meet the minimum metal area.

set wire       0.30
set track      0.60
set device_gap 1.20
set r_pitch    2.00
set out_file   build/layout/bias.gds

foreach {name type w l nf} $sizes {
    dict set size $name [list $type $w $l $nf]
}
foreach {name device_nets} $nets {
    dict set conn $name $device_nets
}

source [file join [file dirname [info script]] draw.tcl]

# K fingers of a device as one strip named NAME, drain first
proc place_part {name device fingers x gate_y row} {
    global size conn
    lassign [dict get $size $device] type w l nf
    lassign [dict get $conn $device] drain gate source
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$k % 2 == 0 ? $drain : $source}]
    }
    set gates [lrepeat $fingers $gate]
    return [place_mos $name $type [expr {double($w) / $nf}] $l $contacts $gates $x $gate_y $row]
}

# One row of groups from x; returns the right edge and the names placed
proc place_row {groups x gate_y row} {
    global dummy device_gap
    lassign [dict get $dummy $row] dummy_type dummy_w dummy_l tie
    set names {}
    set parts [dict create]
    set dummies 0
    foreach group $groups {
        set gap [lindex $group 0]
        foreach item [lrange $group 1 end] {
            if {$item eq "dummy"} {
                set name x${row}_dummy[incr dummies]
                set x [place_mos $name $dummy_type $dummy_w $dummy_l [list $tie $tie] [list $tie] $x $gate_y $row]
            } elseif {[string match *:* $item]} {
                lassign [split $item :] device fingers
                dict incr parts $device
                set name ${device}_[dict get $parts $device]
                set x [place_part $name $device $fingers $x $gate_y $row]
            } else {
                set name $item
                set x [place_device $name $x $gate_y $row]
            }
            lappend names $name
            set x [expr {$x + $gap}]
        }
        set x [expr {$x - $gap + $device_gap}]
    }
    return [list [expr {$x - $device_gap}] $names]
}


# ============================================================================
# Start
# ============================================================================

start_cell bias

# Every net but the supplies and the joints of R gets its own track in
# the channel between the rows.
set n_gate_y 0.0
set channel_nets {}
foreach {name device_nets} $nets {
    foreach net $device_nets {
        if {$net ni {vdda vss}} {
            lappend channel_nets $net
        }
    }
}
set channel_nets [lsort -unique $channel_nets]
set channel_bottom [expr {$n_gate_y + 1.2}]
set p_gate_y [fmt [expr {$channel_bottom + [llength $channel_nets] * $track + 0.8}]]

# ============================================================================
# Rows
# ============================================================================

set n_left 2.0
lassign [place_row $nrow $n_left $n_gate_y n] n_right n_names
lassign [extent $n_names] n_bottom
set vss_y [expr {$n_bottom - 0.9}]

set p_left $n_left
lassign [place_row $prow $p_left $p_gate_y p] p_right p_names
lassign [extent $p_names] p_bottom p_top
set vdda_y [expr {$p_top + 0.9}]

# ============================================================================
# R, four segments below the VSS rail
# ============================================================================
# The segments run side by side and fold, xr4 at the top next to the rail,
# so that its VSS end reaches the rail on Metal1 and RS leaves the lowest
# segment on Metal5 beside the rows.

lassign $r_size r_w r_l
set r_cell [magic::gencell_makecell sg13g2::rppd w $r_w l $r_l guard 0 bar 0 doports 1]
set r_x [fmt [expr {$n_left - 2.0}]]
foreach {name level} {xr4 1 xr3 2 xr2 3 xr1 4} {
    load $top
    box values 0 0 0 0
    getcell $r_cell 90 child 0 0 parent 0um 0um
    identify $name
    select cell $name
    set r_bbox [box values]
    set r_height [expr {[lindex $r_bbox 3] - [lindex $r_bbox 1]}]
    set y [fmt [expr {$vss_y - $level * $r_pitch - $r_height / 2.0}]]
    move to ${r_x}um ${y}um
    select cell $name
    set r_bbox [box values]
    select clear
    dict set r_end_y $name [expr {([lindex $r_bbox 1] + [lindex $r_bbox 3]) / 2.0}]
}
set r_left [expr {[lindex $r_bbox 0] + 0.15}]
set r_right [expr {[lindex $r_bbox 2] - 0.15}]

# Joints on the ends' own Metal2. The VSS end takes a pad too, because
# the generator's Metal2 alone is under the minimum area.
vwire m2 $r_right [dict get $r_end_y xr1] [dict get $r_end_y xr2] ra
vwire m2 $r_left  [dict get $r_end_y xr2] [dict get $r_end_y xr3] rb
vwire m2 $r_right [dict get $r_end_y xr3] [dict get $r_end_y xr4] rc
vwire m1 $r_left  [dict get $r_end_y xr4] $vss_y vss
pad m2 $r_left [dict get $r_end_y xr4] vss
lappend terminals [list rs rc $r_left [dict get $r_end_y xr1] "" 0 m5]

# ============================================================================
# Compensation capacitor on PG
# ============================================================================
# Right of the PMOS row, above the channel. The top plate (PG) leaves on
# TopMetal1 to a Metal5 pad at its right, the bottom plate (VCORE) goes
# straight down on Metal5.

lassign $cc_size cc_w cc_l
set cc_cell [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l doports 1]
load $cc_cell
select top cell
set cc_bbox [box values]
set cc_x [fmt [expr {$p_right + 2.5 - [lindex $cc_bbox 0]}]]
set cc_y [fmt [expr {$p_gate_y - [lindex $cc_bbox 1]}]]
load $top
box values 0 0 0 0
getcell $cc_cell child 0 0 parent ${cc_x}um ${cc_y}um
identify xccomp

set via_x [expr {$cc_x + [lindex $cc_bbox 2] + 2.5}]
rect m6 $cc_x [expr {$cc_y - 1.0}] [expr {$via_x + 1.0}] [expr {$cc_y + 1.0}] pg
rect via5 [expr {$via_x - 0.5}] [expr {$cc_y - 0.5}] [expr {$via_x + 0.5}] [expr {$cc_y + 0.5}]
rect m5 [expr {$via_x - 0.7}] [expr {$cc_y - 0.7}] [expr {$via_x + 0.7}] [expr {$cc_y + 0.7}] pg
lappend terminals [list pg cc $via_x $cc_y "" 0 m5]
lappend terminals [list vcore cc $cc_x [expr {$cc_y + [lindex $cc_bbox 1] + 0.5}] "" 0 m5]

# ============================================================================
# Supply rails and ties
# ============================================================================

proc rail {net y x1 x2 diffusion contact} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}] $net
}
rail vdda $vdda_y $p_left $p_right nsd nsc
rect nwell [expr {$p_left - 0.4}] [expr {$p_bottom - 0.2}] [expr {$p_right + 0.4}] [expr {$vdda_y + 0.9}]
rail vss $vss_y [expr {$r_left - 0.15}] [expr {max($n_right, $r_right + 0.15)}] psd psc

# ============================================================================
# Channel
# ============================================================================
# Tracks run on Metal3. The PMOS row comes down on Metal2, the NMOS row
# comes up on Metal4, R and the capacitor on Metal5.

# nets that only the NMOS row uses take the lowest tracks
assign_tracks $channel_nets $channel_bottom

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
    } elseif {$row eq "n"} {
        stack $x $y 1 4 $net
        vwire m4 $x $y $ty $net
        via 3 $x $ty $net
    } else {
        if {$kind eq "rc"} {
            # R's ends carry the generator's own Via1
            stack $x $y 2 5 $net
        }
        vwire m5 $x $y $ty $net
        stack $x $ty 3 5 $net horizontal
    }
}

foreach net [dict keys $track_y] {
    set xs [lsort -real [dict get $track_x $net]]
    hwire m3 [dict get $track_y $net] [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.3)}] $net
}

# ============================================================================
# Ports and probed nets
# ============================================================================
# NG is labelled too, because the bias bench reads it.

proc track_label {name index} {
    global track_x track_y
    set x [lindex [lsort -real [dict get $track_x $name]] 0]
    set y [dict get $track_y $name]
    box values [fmt [expr {$x - 0.1}]]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c m3
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}
proc rail_label {name x y index} {
    box values [fmt [expr {$x - 0.1}]]um [fmt [expr {$y - 0.1}]]um [fmt [expr {$x + 0.1}]]um [fmt [expr {$y + 0.1}]]um
    label $name c m1
    select area label
    port make $index
    select clear
}
track_label ib1 1
track_label ib2 2
track_label on 3
rail_label vdda [expr {$p_left + 0.3}] $vdda_y 4
rail_label vss [expr {$n_left + 0.3}] $vss_y 5
track_label ng 0

# ============================================================================
# Own spacing check and output
# ============================================================================
check_spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64} bias.tcl

load $top
select top cell
puts "bias.tcl: bounding box [box values]"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
