# ----------------------------------------------------------------------------
# layout/ota.tcl   Magic layout of the Miller OTA
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes, as in cells/ota.spice
# ============================================================================
# w is the total width over nf fingers, in um.

#            name          type  w     l     nf
set sizes {
             xinv_on_p     pmos  0.30  0.13  1
             xinv_on_n     nmos  0.15  0.13  1
             xinv_hold_p   pmos  0.30  0.13  1
             xinv_hold_n   nmos  0.15  0.13  1
             xnand_p1      pmos  0.30  0.13  1
             xnand_p2      pmos  0.30  0.13  1
             xnand_n1      nmos  0.30  0.13  1
             xnand_n2      nmos  0.30  0.13  1
             xinv_run_p    pmos  0.30  0.13  1
             xinv_run_n    nmos  0.15  0.13  1
             xbias_diode   pmos  2.25  2     1
             xbias_series  nmos  1     0.13  1
             xbias_pullup  pmos  0.3   0.13  1
             xcas_stack    pmos  1.5   2     1
             xcas_src      pmos  1.5   2     1
             xcas_switch   pmos  0.3   0.13  1
             xcas_diode    nmos  0.15  5     1
             xcas_pass_n   nmos  0.3   0.13  1
             xcas_pass_p   pmos  0.3   0.13  1
             xcas_pull     nmos  0.15  0.13  1
             xtail         pmos  4.5   2     3
             xtail_switch  pmos  2     0.13  1
             xm1           pmos  12    1     4
             xm2           pmos  12    1     4
             xm3           nmos  3     2     2
             xm4           nmos  3     2     2
             xm7           pmos  12    2     8
             xm7_switch    pmos  3     0.13  1
             xm6_cascode   nmos  4     0.5   2
             xm6           nmos  6     0.6   2
}

#            name  w     l
set cc_size {15.2  15.2}
set rc_size {0.5   56}

# ============================================================================
# Connections, drain gate source as in cells/ota.spice
# ============================================================================

set nets {
             xinv_on_p     {onb   on    vdda}
             xinv_on_n     {onb   on    vss}
             xinv_hold_p   {holdb hold  vdda}
             xinv_hold_n   {holdb hold  vss}
             xnand_p1      {runb  on    vdda}
             xnand_p2      {runb  holdb vdda}
             xnand_n1      {runb  on    nand}
             xnand_n2      {nand  holdb vss}
             xinv_run_p    {run   runb  vdda}
             xinv_run_n    {run   runb  vss}
             xbias_diode   {pbias pbias vdda}
             xbias_series  {pbias on    ib}
             xbias_pullup  {pbias on    vdda}
             xcas_stack    {vcy   pbias vdda}
             xcas_src      {vcx   pbias vcy}
             xcas_switch   {vcasn onb   vcx}
             xcas_diode    {vcasn vcasn vss}
             xcas_pass_n   {gcas  run   vcasn}
             xcas_pass_p   {gcas  runb  vcasn}
             xcas_pull     {gcas  runb  vss}
             xtail         {tailx pbias vdda}
             xtail_switch  {tail  onb   tailx}
             xm7           {d7    pbias vdda}
             xm7_switch    {out   runb  d7}
             xm6_cascode   {out   gcas  d6}
             xm6           {d6    n1    vss}
}

# Placement, left to right. The input pair and the NMOS mirror are drawn
# apart, below. Each dummy is one VDDA-tied finger of xtail's size, at the
# ends of the bias mirrors.
set prow {
    dummy xbias_diode xtail xm7 xcas_stack xcas_src dummy
    xtail_switch xm7_switch xbias_pullup xcas_switch xcas_pass_p
    xinv_on_p xinv_hold_p xnand_p1 xnand_p2 xinv_run_p
}
set nrow {
    xm6 xm6_cascode xbias_series xcas_diode xcas_pass_n xcas_pull
    xinv_on_n xinv_hold_n xnand_n1 xnand_n2 xinv_run_n
}

# ============================================================================
# Drawing rules
# ============================================================================
# Wires are 0.3 um wide, so that every via of 0.2 um has 0.05 um of metal
# around it. Pads of 0.3 by 0.5 um meet the minimum metal area.

set wire       0.30
set track      0.60
set device_gap 1.20
set well_gap   2.00
set out_file   build/layout/ota.gds

foreach {name type w l nf} $sizes {
    dict set size $name [list $type $w $l $nf]
}
foreach {name device_nets} $nets {
    dict set conn $name $device_nets
}

source [file join [file dirname [info script]] draw.tcl]

# ============================================================================
# Start
# ============================================================================

start_cell ota

# Channel between the rows: the PMOS row's gate contacts sit at p_gate_y,
# the NMOS row's at n_gate_y. The tracks are filled in below.
set n_gate_y 0.0

# Every net but the supplies gets its own track in the channel.
set channel_nets {}
foreach {name device_nets} $nets {
    foreach net $device_nets {
        if {$net ni {vdda vss}} {
            lappend channel_nets $net
        }
    }
}
set channel_nets [lsort -unique [concat $channel_nets {inp inn n1 n2 tail out}]]
set channel_bottom [expr {$n_gate_y + 1.2}]
set p_gate_y [fmt [expr {$channel_bottom + [llength $channel_nets] * $track + 0.8}]]

# ============================================================================
# Input pair
# ============================================================================
# Two strips in one NWell tied to tail, each with a dummy at both ends:
# xm1 xm1 xm2 xm2 above xm2 xm2 xm1 xm1, so both halves share one centroid.
# The upper strip reaches the channel on Metal5, over the lower one.

lassign [dict get $size xm1] type pair_w pair_l pair_nf
set half [expr {$pair_nf / 2}]
proc pair_strip {first second} {
    global half
    set drains [dict create xm1 n1 xm2 n2]
    set inputs [dict create xm1 inp xm2 inn]
    set contacts {tail}
    set gates {tail}
    foreach device [list $first $second] {
        for {set k 0} {$k < $half} {incr k} {
            lappend contacts [expr {$k % 2 == 0 ? "tail" : [dict get $drains $device]}]
            lappend gates [dict get $inputs $device]
        }
    }
    lappend contacts tail tail
    lappend gates tail
    return [list $contacts $gates]
}

set pair_x 0.0
lassign [pair_strip xm2 xm1] contacts gates
set pair_right [place_mos xpair_lower pmos [expr {double($pair_w) / $pair_nf}] $pair_l \
    $contacts $gates $pair_x $p_gate_y p]
set strip [mos_cell pmos [expr {double($pair_w) / $pair_nf}] $pair_l [llength $gates] bottom 0]
set strip_bbox [dict get $strip bbox]
set strip_gate [lindex [dict get $strip gate] 1]
set strip_height [expr {[lindex $strip_bbox 3] - [lindex $strip_bbox 1]}]
set upper_gate_y [fmt [expr {$p_gate_y + $strip_height + 1.0}]]
lassign [pair_strip xm1 xm2] contacts gates
set upper_first [llength $terminals]
place_mos xpair_upper pmos [expr {double($pair_w) / $pair_nf}] $pair_l \
    $contacts $gates $pair_x $upper_gate_y p m5
set pair_top [expr {$upper_gate_y - $strip_gate + [lindex $strip_bbox 3]}]
set pair_bottom [expr {$p_gate_y - $strip_gate + [lindex $strip_bbox 1]}]

# well tie along the top, fed from the upper strip's end contact
set tie_y [expr {$pair_top + 0.5}]
rect nsd [expr {$pair_x + 0.4}] [expr {$tie_y - 0.3}] [expr {$pair_right - 0.4}] [expr {$tie_y + 0.3}]
rect nsc [expr {$pair_x + 0.5}] [expr {$tie_y - 0.2}] [expr {$pair_right - 0.5}] [expr {$tie_y + 0.2}]
rect m1 [expr {$pair_x + 0.5}] [expr {$tie_y - 0.25}] [expr {$pair_right - 0.5}] [expr {$tie_y + 0.25}] tail
lassign [lindex $terminals $upper_first] net kind tie_x tie_from
rect m1 [expr {$tie_x - 0.13}] $tie_from [expr {$tie_x + 0.13}] $tie_y tail
rect nwell $pair_x $pair_bottom $pair_right [expr {$tie_y + 0.6}]

# ============================================================================
# PMOS row: bias mirrors, switches and logic
# ============================================================================

set x [expr {$pair_right + $well_gap}]
set p_left $x
set p_top $p_gate_y
set p_bottom $p_gate_y
lassign [dict get $size xtail] type unit_w unit_l unit_nf
set unit_w [expr {double($unit_w) / $unit_nf}]
set dummies 0
foreach name $prow {
    if {$name eq "dummy"} {
        # dummies sit closer, as they need no gate tap beside them
        if {$x > $p_left} {
            set x [expr {$x - $device_gap + 0.4}]
        }
        set x [place_mos xbias_dummy[incr dummies] pmos $unit_w $unit_l {vdda vdda} {vdda} $x $p_gate_y p]
        set x [expr {$x + ($dummies == 1 ? 0.4 : $device_gap)}]
        continue
    }
    set x [expr {[place_device $name $x $p_gate_y p] + $device_gap}]
    lassign [dict get $size $name] type w l nf
    set geometry [mos_cell $type [expr {double($w) / $nf}] $l $nf bottom 1]
    set bbox [dict get $geometry bbox]
    set p_top [expr {max($p_top, $p_gate_y - [lindex [dict get $geometry gate] 1] + [lindex $bbox 3])}]
    set p_bottom [expr {min($p_bottom, $p_gate_y - [lindex [dict get $geometry gate] 1] + [lindex $bbox 1])}]
}
set p_right [expr {$x - $device_gap}]
set vdda_y [expr {$p_top + 0.9}]

# ============================================================================
# NMOS row: mirror, second stage, cascode bias and logic
# ============================================================================
# The mirror is xm3 xm4 xm4 xm3 with separate dummies at both ends, all
# tied to VSS. The row starts right of the pair, whose Metal5 stacks in the
# channel carry Metal4 pads.

lassign [dict get $size xm3] type mirror_w mirror_l mirror_nf
set finger [expr {double($mirror_w) / $mirror_nf}]
set x [expr {$pair_right + 1.0}]
set n_left $x
set x [expr {[place_mos xmirror_dummy_left nmos $finger $mirror_l {vss vss} {vss} $x $n_gate_y n] + 0.4}]
set contacts {n2 vss n1 vss n2}
set gates    {n2 n2 n2 n2}
set x [expr {[place_mos xmirror nmos $finger $mirror_l $contacts $gates $x $n_gate_y n] + 0.4}]
set x [expr {[place_mos xmirror_dummy_right nmos $finger $mirror_l {vss vss} {vss} $x $n_gate_y n] + $device_gap}]
set n_bottom 0.0
foreach name $nrow {
    set x [expr {[place_device $name $x $n_gate_y n] + $device_gap}]
}
set n_right [expr {$x - $device_gap}]
load $top
select top cell
foreach name [concat xmirror_dummy_left xmirror $nrow] {
    select cell $name
    set n_bottom [expr {min($n_bottom, [lindex [box values] 1])}]
}
select clear
set vss_y [expr {$n_bottom - 0.9}]

# ============================================================================
# Rc and Cc
# ============================================================================
# Rc lies across the top, above the VDDA rail, and comes down on Metal5 to
# the out track and to Cc, which sits right of the NMOS row.

lassign $rc_size rc_w rc_l
set rc_cell [magic::gencell_makecell sg13g2::rppd w $rc_w l $rc_l guard 0 bar 0 doports 1]
load $top
box values 0 0 0 0
getcell $rc_cell 90 child 0 0 parent 0um 0um
identify xrc
select cell xrc
set rc_bbox [box values]
set rc_x [fmt $p_left]
set rc_y [fmt [expr {$vdda_y + 2.0}]]
move to ${rc_x}um ${rc_y}um
select cell xrc
set rc_bbox [box values]
select clear
set rc_end_y [expr {([lindex $rc_bbox 1] + [lindex $rc_bbox 3]) / 2.0}]
set rc_left [expr {[lindex $rc_bbox 0] + 0.15}]
set rc_right [expr {[lindex $rc_bbox 2] - 0.15}]
lappend terminals [list out rc $rc_left $rc_end_y e 0 m5]

lassign $cc_size cc_w cc_l
set cc_cell [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l doports 1]
load $cc_cell
select top cell
set cc_bbox [box values]
set cc_x [fmt [expr {$n_right + 2.0 - [lindex $cc_bbox 0]}]]
set cc_y [fmt [expr {$n_gate_y - 0.5 - [lindex $cc_bbox 3]}]]
load $top
box values 0 0 0 0
getcell $cc_cell child 0 0 parent ${cc_x}um ${cc_y}um
identify xcc

# nc: Rc's right end down into the bottom plate
set join_y [expr {$cc_y + [lindex $cc_bbox 3] - 1.0}]
stack $rc_right $rc_end_y 2 5 nc
vwire m5 $rc_right $rc_end_y $join_y nc
hwire m5 $join_y $rc_right $cc_x nc

# n1: top plate out on TopMetal1, down to Metal5 right of the bottom plate
set via_x [expr {$cc_x + [lindex $cc_bbox 2] + 2.5}]
rect m6 $cc_x [expr {$cc_y - 1.0}] [expr {$via_x + 1.0}] [expr {$cc_y + 1.0}] n1
rect via5 [expr {$via_x - 0.5}] [expr {$cc_y - 0.5}] [expr {$via_x + 0.5}] [expr {$cc_y + 0.5}]
rect m5 [expr {$via_x - 0.7}] [expr {$cc_y - 0.7}] [expr {$via_x + 0.7}] [expr {$cc_y + 0.7}] n1
lappend terminals [list n1 cc $via_x $cc_y e 0 m5]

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
rail vss $vss_y $n_left $n_right psd psc

# ============================================================================
# Channel
# ============================================================================
# Tracks run on Metal3. The PMOS row comes down on Metal2 (the upper pair
# strip on Metal5), the NMOS row comes up on Metal4.

# nets that only the NMOS row uses take the lowest tracks
assign_tracks $channel_nets $channel_bottom

foreach terminal $terminals {
    lassign $terminal net kind x y row away layer
    set y [terminal_exit $terminal]
    if {$y eq {}} {
        continue
    }
    set ty [dict get $track_y $net]
    if {$row eq "p" && $layer eq ""} {
        via 1 $x $y $net
        vwire m2 $x $y $ty $net
        via 2 $x $ty $net
    } elseif {$row eq "p"} {
        stack $x $y 1 5 $net
        vwire m5 $x $y $ty $net
        stack $x $ty 3 5 $net horizontal
    } elseif {$row eq "n"} {
        stack $x $y 1 4 $net
        vwire m4 $x $y $ty $net
        via 3 $x $ty $net
    } else {
        if {$kind eq "rc"} {
            # Rc's ends carry the generator's own Via1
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
# Ports
# ============================================================================

set index 1
foreach name {inp inn out ib on hold} {
    set xs [lsort -real [dict get $track_x $name]]
    port_label $name m3 [lindex $xs 0] [dict get $track_y $name] $index
    incr index
}
port_label vdda m1 [expr {$p_left + 0.3}] $vdda_y $index
port_label vss m1 [expr {$n_left + 0.3}] $vss_y [incr index]

# ============================================================================
# Own spacing check and output
# ============================================================================
check_spacing {m1 0.18 m2 0.21 m3 0.21 m4 0.21 m5 0.21 m6 1.64} ota.tcl

load $top
select top cell
puts "ota.tcl: bounding box [box values]"
file mkdir [file dirname $out_file]
gds write $out_file
quit -noprompt
