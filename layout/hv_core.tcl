# ============================================================================
# hv_core.tcl  -  hv_core layout from the kit's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Sizes as in the schematic, one line each.
set size(input_p)      {w 0.84 l 0.15}
set size(input_n)      {w 0.42 l 0.15}
set size(pull)         {w 3    l 0.5}
set size(load)         {w 0.5  l 1}
set size(buffer_p1)    {w 1    l 0.5}
set size(buffer_n1)    {w 0.5  l 0.5}
set size(buffer_p2)    {w 8    l 0.5}
set size(buffer_n2)    {w 4    l 0.5}
set size(cascode)      {w 4    l 0.5}
set size(switch)       {w 4    l 0.5}
set size(pair_cascode) {w 0.42 l 0.5}
set size(top_switch)   {w 0.42 l 0.5}
set size(mid_switch)   {w 0.42 l 8}
set size(clamp)        {w 1    l 2}
set size(present)      {w 0.42 l 0.5}
set size(discharge)    {w 0.42 l 2}
set size(junction)     {w 3.16 l 3.16}
set size(cap1)         {w 45   l 45}
set size(cap2)         {w 63   l 63}
set size(hold)         {w 31   l 31}

# ----------------------------------------------------------------------------
# Spacings and wires (um)
# ----------------------------------------------------------------------------
set device_gap   2.5
set diode_gap    7.0
set group_gap    6.0
set track_pitch  1.0
set wire_m1      0.3
set wire_m2      0.3
set wire_m3      0.4
set pad          0.4
set m3_clearance 1.2
# deep n-well box, 9 x 9 um as in the schematic
set dnwell_half  4.5

set out_dir build/hv_core
file mkdir $out_dir
cd $out_dir
snap internal

# ============================================================================
# Drawing helpers
# ============================================================================
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Cut sizes are the kit's minimum; pads give every enclosure rule room. The
# via1 pad is narrow on metal1, where source and drain wires of the thin-oxide
# devices pass it 0.44 um apart.
proc via {cut x y} {
    switch $cut {
        mcon {
            square li $x $y 0.17
            square m1 $x $y 0.29
            square mcon $x $y 0.17
        }
        via1 {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.16}] [expr {$x + 0.25}] [expr {$y + 0.16}]
            square via1 $x $y 0.26
        }
        via2 {
            square m2 $x $y $::pad
            square m3 $x $y $::pad
            square via2 $x $y 0.28
        }
        via3 {
            square m3 $x $y 0.6
            square m4 $x $y 0.6
            square via3 $x $y 0.32
        }
    }
}

proc vertical {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc port_label {name layer x y index} {
    square $layer $x $y 0.5
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

# ============================================================================
# Generated devices
# ============================================================================
# Each device is a cell of its own, drawn by the kit's generator at the origin.
# Its terminals are read back from the saved cell, so a size change moves the
# wires with it.
proc mag_rects {cell layers} {
    set file [open $cell.mag]
    set scale 0.01
    set rects {}
    set current ""
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {[lsearch -exact $layers $current] >= 0} {
                lappend rects [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                   [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
    }
    close $file
    return $rects
}

proc bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# touching rectangles merged into the bounds of each connected piece
proc pieces {rects} {
    set groups {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set joined [list $rect]
        set rest {}
        foreach group $groups {
            set touch 0
            foreach other $group {
                lassign $other u1 v1 u2 v2
                if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2} {set touch 1; break}
            }
            if {$touch} {set joined [concat $joined $group]} else {lappend rest $group}
        }
        set groups [concat $rest [list $joined]]
    }
    return [lmap group $groups {bounds $group}]
}

set metal1_layers {metal1 viali}
set tap_layers {mvpsubdiff mvpsubdiffcont mvnsubdiff mvnsubdiffcont psubdiff psubdiffcont \
                nsubdiff nsubdiffcont}
set all_layers {pwell nwell dnwell mvnmos mvpmos nmos pmos mvndiff mvpdiff ndiff pdiff \
                mvndiffc mvpdiffc ndiffc pdiffc mvndiode mvndiodec poly polycont locali \
                viali metal1 metal2 metal3 metal4 via3 mimcap mimcapcontact}
lappend all_layers {*}$tap_layers

proc generate {cell generator params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    save $cell
}

# MOS with its gate contact on top only: terminals a (left), b (right), gate
# and body (the guard ring's lower left corner), each {x y}
proc mos {cell generator params} {
    generate $cell $generator [dict merge $params {nf 1 topc 1 botc 0 guard 1}]
    set metal [pieces [mag_rects $cell $::metal1_layers]]
    set strips {}
    set top {}
    foreach p $metal {
        lassign $p x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {lappend strips $p} elseif {$y1 > 0} {set top $p}
    }
    set strips [lsort -real -index 0 $strips]
    lassign [lindex $strips 0] ax1 ay1 ax2 ay2
    lassign [lindex $strips 1] bx1 by1 bx2 by2
    lassign $top gx1 gy1 gx2 gy2
    lassign [bounds [mag_rects $cell $::tap_layers]] rx1 ry1 rx2 ry2
    set ::terminal($cell,a)    [list [expr {($ax1 + $ax2) / 2}] $ay1 [expr {$ax2 - $ax1}]]
    set ::terminal($cell,b)    [list [expr {($bx1 + $bx2) / 2}] $by1 [expr {$bx2 - $bx1}]]
    set ::terminal($cell,gate) [list [expr {($gx1 + $gx2) / 2}] $gy2 [expr {min($gx2 - $gx1, 0.3)}]]
    set cx [expr {$rx1 + 0.145}]
    set by [expr {$ry1 + 0.145}]
    set bx [expr {$rx1 - 0.4}]
    load $cell
    via mcon $cx $by
    horizontal m1 $by $bx $cx 0.29
    save $cell
    set ::terminal($cell,body) [list $bx $by 0.29]
    set ::outline($cell) [bounds [mag_rects $cell $::all_layers]]
}

# pw2nd_11v0 junction in its own p-well inside deep n-well; the deep n-well
# ring is tied to the anode where the anode wire crosses it
proc junction {cell params} {
    generate $cell sky130_fd_pr__diode_pw2nd_11v0 $params
    load $cell
    set h $::dnwell_half
    box [grid -$h]um [grid -$h]um [grid $h]um [grid $h]um
    sky130::mvdeep_nwell_draw
    lassign [bounds [mag_rects $cell $::metal1_layers]] cx1 cy1 cx2 cy2
    lassign [bounds [mag_rects $cell {mvpsubdiff mvpsubdiffcont}]] rx1 ry1 rx2 ry2
    set ring [expr {-$h - 0.03}]
    set bottom [expr {-$h - 1.4}]
    vertical m1 0 $cy1 $bottom $::wire_m1
    set ax [expr {$rx1 + 0.145}]
    set ay [expr {$ry1 + 0.145}]
    via mcon $ax $ay
    via mcon $ax $ring
    vertical m1 $ax $ay $bottom $::wire_m1
    save $cell
    set ::terminal($cell,cathode) [list 0 $bottom $::wire_m1]
    set ::terminal($cell,anode)   [list $ax $bottom $::wire_m1]
    set ::outline($cell) [bounds [mag_rects $cell $::all_layers]]
}

# MIM capacitor: bottom plate (metal3) and top plate (metal4) outlines
proc mim {cell params} {
    generate $cell sky130_fd_pr__cap_mim_m3_1 $params
    set ::plate($cell,bottom) [bounds [mag_rects $cell {metal3}]]
    set top {}
    set largest 0
    foreach p [pieces [mag_rects $cell {metal4 mimcapcontact}]] {
        lassign $p x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$area > $largest} {set top $p; set largest $area}
    }
    set ::plate($cell,top) $top
    set ::outline($cell) [bounds [mag_rects $cell $::all_layers]]
}

# ============================================================================
# Placement and channel routing
# ============================================================================
# Every device terminal leaves the device straight up (gates) or down (sources,
# drains, bodies, diodes) on metal1 and meets its net's metal2 track in the
# channel beside the row, through a via. Metal3 runs vertically between
# channels and up to the capacitors. No two metal3 runs share an x range.
proc place {cell x y {orient ""}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {getcell $cell child 0 0} else {getcell $cell $orient child 0 0}
}

# a row of cells along x, left edge at x0, each centred on y = 0 plus y0
proc row {name x0 y0 members} {
    set x $x0
    set ::row($name) {}
    foreach {instance cell gap} $members {
        lassign $::outline($cell) x1 y1 x2 y2
        set x [expr {$x - $x1}]
        place $cell $x $y0
        set ::at($instance) [list $cell $x $y0]
        lappend ::row($name) $instance
        set x [expr {$x + $x2 + $gap}]
    }
    return $x
}

proc terminal {instance name} {
    lassign $::at($instance) cell x y
    lassign $::terminal($cell,$name) tx ty width
    return [list [expr {$x + $tx}] [expr {$y + $ty}] $width]
}

proc row_span {name} {
    set y1 1e9
    set y2 -1e9
    foreach instance $::row($name) {
        lassign $::at($instance) cell x y
        lassign $::outline($cell) a b c d
        set y1 [expr {min($y1, $y + $b)}]
        set y2 [expr {max($y2, $y + $d)}]
    }
    return [list $y1 $y2]
}

proc channel {name y0 nets} {
    set ::channel($name) $nets
    set i 0
    foreach net $nets {
        set ::track($name,$net) [expr {$y0 + ($i + 0.5) * $::track_pitch}]
        set ::extent($name,$net) {}
        incr i
    }
    return [expr {$y0 + $i * $::track_pitch}]
}

proc track_y {channel net} {
    return $::track($channel,$net)
}

# a metal1 stub from a device terminal to its track
proc connect {channel net instance name} {
    lassign [terminal $instance $name] x y width
    set ty [track_y $channel $net]
    vertical m1 $x $y $ty $width
    via via1 $x $ty
    lappend ::extent($channel,$net) $x
}

proc reach {channel net x} {
    lappend ::extent($channel,$net) $x
}

set m3_runs {}
proc m3_run {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach run $::m3_runs {
        lassign $run rx ry1 ry2
        if {abs($rx - $x) < $::m3_clearance && $y1 < $ry2 + 1 && $ry1 < $y2 + 1} {
            error "metal3 at x = $x crosses the run at x = $rx"
        }
    }
    lappend ::m3_runs [list $x $y1 $y2]
    vertical m3 $x $y1 $y2 $::wire_m3
}

# first x at or right of x0 (or left with step < 0) where metal3 can run
proc free_x {x0 y1 y2 {step 0.5}} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set x $x0
    while 1 {
        set clear 1
        foreach run $::m3_runs {
            lassign $run rx ry1 ry2
            if {abs($rx - $x) < $::m3_clearance && $y1 < $ry2 + 1 && $ry1 < $y2 + 1} {set clear 0; break}
        }
        if {$clear} {return $x}
        set x [expr {$x + $step}]
    }
}

# metal3 joining the tracks of one net in several channels
proc trunk {net x channels} {
    set ys [lmap c $channels {track_y $c $net}]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    m3_run $x $y1 $y2
    foreach c $channels {
        via via2 $x [track_y $c $net]
        reach $c $net $x
    }
}

proc draw_channel {name} {
    foreach net $::channel($name) {
        set xs $::extent($name,$net)
        if {[llength $xs] == 0} {continue}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $::pad / 2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $::pad / 2}]
        horizontal m2 [track_y $name $net] $x1 $x2 $::wire_m2
    }
}

proc reset_routing {} {
    set ::m3_runs {}
}

# ============================================================================
# Devices
# ============================================================================
mos input_p      sky130_fd_pr__pfet_01v8      $size(input_p)
mos input_n      sky130_fd_pr__nfet_01v8      $size(input_n)
mos pull         sky130_fd_pr__nfet_g5v0d10v5 $size(pull)
mos load         sky130_fd_pr__pfet_g5v0d10v5 $size(load)
mos buffer_p1    sky130_fd_pr__pfet_g5v0d10v5 $size(buffer_p1)
mos buffer_n1    sky130_fd_pr__nfet_g5v0d10v5 $size(buffer_n1)
mos buffer_p2    sky130_fd_pr__pfet_g5v0d10v5 $size(buffer_p2)
mos buffer_n2    sky130_fd_pr__nfet_g5v0d10v5 $size(buffer_n2)
mos cascode      sky130_fd_pr__nfet_g5v0d10v5 $size(cascode)
mos switch       sky130_fd_pr__nfet_g5v0d10v5 $size(switch)
mos pair_cascode sky130_fd_pr__nfet_g5v0d10v5 $size(pair_cascode)
mos top_switch   sky130_fd_pr__nfet_g5v0d10v5 $size(top_switch)
mos mid_switch   sky130_fd_pr__nfet_g5v0d10v5 $size(mid_switch)
mos clamp        sky130_fd_pr__pfet_g5v0d10v5 $size(clamp)
mos present      sky130_fd_pr__nfet_g5v0d10v5 $size(present)
mos discharge    sky130_fd_pr__nfet_g5v0d10v5 $size(discharge)
junction junction $size(junction)
mim cap1 $size(cap1)
mim cap2 $size(cap2)
mim hold $size(hold)

# ============================================================================
# Level shifter and Vmid buffer
# ============================================================================
# Ports leave on metal3 at the top edge: shifter_port(NET) is their x.
load hv_core_shifter -silent
reset_routing

set right [row shifter 0 0 [list \
    inn input_n $device_gap  inp input_p $device_gap  pull pull $device_gap \
    pullb pull $device_gap  load load $device_gap  loadb load $device_gap \
    bn1 buffer_n1 $device_gap  bp1 buffer_p1 $device_gap \
    bn2 buffer_n2 $device_gap  bp2 buffer_p2 0]]
lassign [row_span shifter] low high

set bottom_nets {vdd vss vmid inb set level drive out}
set top_nets    {in inb set level drive}
set bottom_base [expr {$low - 0.5 - [llength $bottom_nets] * $track_pitch}]
channel shifter.bottom $bottom_base $bottom_nets
set shifter_top [channel shifter.top [expr {$high + 0.5}] $top_nets]

# input inverter on vdd
connect shifter.bottom vdd inp a
connect shifter.bottom inb inp b
connect shifter.bottom vdd inp body
connect shifter.top    in  inp gate
connect shifter.bottom vss inn a
connect shifter.bottom inb inn b
connect shifter.bottom vss inn body
connect shifter.top    in  inn gate

# cross-coupled stage
connect shifter.bottom vss   pull  a
connect shifter.bottom set   pull  b
connect shifter.bottom vss   pull  body
connect shifter.top    in    pull  gate
connect shifter.bottom vss   pullb a
connect shifter.bottom level pullb b
connect shifter.bottom vss   pullb body
connect shifter.top    inb   pullb gate
connect shifter.bottom vmid  load  a
connect shifter.bottom set   load  b
connect shifter.bottom vmid  load  body
connect shifter.top    level load  gate
connect shifter.bottom vmid  loadb a
connect shifter.bottom level loadb b
connect shifter.bottom vmid  loadb body
connect shifter.top    set   loadb gate

# buffer
connect shifter.bottom vss   bn1 a
connect shifter.bottom drive bn1 b
connect shifter.bottom vss   bn1 body
connect shifter.top    level bn1 gate
connect shifter.bottom vmid  bp1 a
connect shifter.bottom drive bp1 b
connect shifter.bottom vmid  bp1 body
connect shifter.top    level bp1 gate
connect shifter.bottom vss   bn2 a
connect shifter.bottom out   bn2 b
connect shifter.bottom vss   bn2 body
connect shifter.top    drive bn2 gate
connect shifter.bottom vmid  bp2 a
connect shifter.bottom out   bp2 b
connect shifter.bottom vmid  bp2 body
connect shifter.top    drive bp2 gate

# internal nets and ports in the gaps between devices
proc gap_x {first second} {
    lassign $::at($first) c1 x1
    lassign $::at($second) c2 x2
    return [expr {($x1 + [lindex $::outline($c1) 2] + $x2 + [lindex $::outline($c2) 0]) / 2.0}]
}
trunk inb   [gap_x inp pull]    {shifter.bottom shifter.top}
trunk set   [gap_x pull pullb]  {shifter.bottom shifter.top}
trunk level [gap_x loadb bn1]   {shifter.bottom shifter.top}
trunk drive [gap_x bn1 bp1]     {shifter.bottom shifter.top}

set shifter_edge [expr {$shifter_top + 0.5}]
foreach {net first second lane} {
    vdd  inn   inp    shifter.bottom
    vss  pullb load   shifter.bottom
    in   load  loadb  shifter.top
    vmid bp1   bn2    shifter.bottom
    out  bn2   bp2    shifter.bottom
} {
    set x [gap_x $first $second]
    set y [track_y $lane $net]
    m3_run $x $y $shifter_edge
    via via2 $x $y
    reach $lane $net $x
    set shifter_port($net) $x
}
draw_channel shifter.bottom
draw_channel shifter.top
save hv_core_shifter

# ============================================================================
# One side
# ============================================================================
# Drawn for outp with the inner edge at x = 0; the top cell mirrors it for
# outn. Shared nets leave at the inner edge, the side's own ports at the outer.
load hv_core_side -silent
reset_routing

# shifters
set x 0
foreach instance {shift_a shift_b shift_feed} {
    place hv_core_shifter $x 0
    set at($instance) [list hv_core_shifter $x 0]
    foreach net {vdd vss vmid in out} {
        set port($instance,$net) [expr {$x + $shifter_port($net)}]
    }
    set x [expr {$x + $right + $group_gap}]
}
set shifters_right [expr {$x - $group_gap}]

# pump and reset devices
set channel_one_nets {vdd vss vmid phase_a phase_b feed plate_a plate_b feed_line node1
                      node2 middle out charge1 charge2 vcas lower node2_low middle_low
                      vdd_lost}
set channel_one_base [expr {$shifter_edge + 1.0}]
set channel_one_top [channel side.one $channel_one_base $channel_one_nets]

set row_y [expr {$channel_one_top + 2.0 + $dnwell_half + 1.5}]
set row_right [row pump 2.0 $row_y [list \
    din junction $diode_gap  d12 junction $diode_gap  dout junction $diode_gap \
    dc1 junction $diode_gap  dc2 junction $diode_gap  dc3 junction $group_gap \
    cascode cascode $device_gap  switch switch $device_gap  discharge discharge $device_gap \
    top_cascode pair_cascode $device_gap  top_switch top_switch $device_gap \
    mid_cascode pair_cascode $device_gap  mid_switch mid_switch 0]]
lassign [row_span pump] low high
set channel_two_top [channel side.two [expr {$high + 0.5}] {vcas reset vdd_lost}]

# shifter ports into channel one
foreach {instance in_net out_net} {
    shift_a    phase_a plate_a
    shift_b    phase_b plate_b
    shift_feed feed    feed_line
} {
    foreach {net side_net} [list vdd vdd vss vss vmid vmid in $in_net out $out_net] {
        set x $port($instance,$net)
        set y [track_y side.one $side_net]
        m3_run $x $shifter_edge $y
        via via2 $x $y
        reach side.one $side_net $x
    }
}

# diode chain and vcas charge path
foreach {instance anode cathode} {
    din  feed_line node1
    d12  node1     node2
    dout node2     out
    dc1  node1     charge1
    dc2  charge1   charge2
    dc3  charge2   vcas
} {
    connect side.one $anode   $instance anode
    connect side.one $cathode $instance cathode
}

# reset stacks
foreach {instance drain source gate} {
    cascode     out        lower      vcas
    switch      lower      vss        reset
    top_cascode node2      node2_low  vcas
    top_switch  node2_low  vss        reset
    mid_cascode middle     middle_low vcas
    mid_switch  middle_low vss        reset
    discharge   lower      vss        vdd_lost
} {
    connect side.one $drain  $instance a
    connect side.one $source $instance b
    connect side.one vss     $instance body
    connect side.two $gate   $instance gate
}
foreach net {vcas vdd_lost} {
    trunk $net [free_x [expr {$row_right + 2.0}] [track_y side.one $net] [track_y side.two $net]] \
        {side.one side.two}
}

# pump capacitors, above the rows
set cap_y [expr {$channel_two_top + 3.0}]
set cap_x 2.0
foreach {instance cell} {cap1 cap1 cap2a cap2 cap2b cap2} {
    lassign $outline($cell) x1 y1 x2 y2
    set x [expr {$cap_x - $x1}]
    set y [expr {$cap_y - $y1}]
    place $cell $x $y
    set at($instance) [list $cell $x $y]
    set cap_x [expr {$x + $x2 + 4.0}]
}
set side_right [expr {max($cap_x, $row_right, $shifters_right) + 2.0}]

# bottom plate: metal3 straight into the plate; top plate: via3 below the
# capacitor and metal4 up into the plate
proc plate_wire {channel net instance plate where} {
    lassign $::at($instance) cell px py
    lassign $::plate($cell,bottom) bx1 by1 bx2 by2
    lassign $::plate($cell,$plate) x1 y1 x2 y2
    set ty [track_y $channel $net]
    set edge [expr {$py + $by1}]
    set x [free_x [expr {$px + $x1 + $where * ($x2 - $x1)}] $ty $edge]
    via via2 $x $ty
    reach $channel $net $x
    if {$plate eq "bottom"} {
        m3_run $x $ty [expr {$edge + 1.0}]
    } else {
        set landing [expr {$edge - 1.5}]
        m3_run $x $ty $landing
        via via3 $x $landing
        vertical m4 $x $landing [expr {$py + $y1 + 2.0}] 1.0
    }
}
plate_wire side.one plate_a cap1  bottom 0.25
plate_wire side.one node1   cap1  top    0.5
plate_wire side.one node2   cap2a top    0.5
plate_wire side.one middle  cap2a bottom 0.25
plate_wire side.one middle  cap2b top    0.5
plate_wire side.one plate_b cap2b bottom 0.25

# shared nets at the inner edge, the side's own ports at the outer edge
foreach net {vdd vss vmid vcas vdd_lost} {reach side.one $net 0}
reach side.two vcas 0
foreach net {phase_a phase_b feed out} {reach side.one $net $side_right}
reach side.two reset $side_right
draw_channel side.one
draw_channel side.two
save hv_core_side

# ============================================================================
# hv_core
# ============================================================================
load hv_core -silent
reset_routing
set centre 22.0

# both sides, mirror images about x = 0
place hv_core_side $centre 0
place hv_core_side [expr {-$centre}] 0 h

# shared nets across the centre
foreach {lane net} {side.one vdd side.one vss side.one vmid side.one vcas side.one vdd_lost
                     side.two vcas} {
    horizontal m2 [track_y $lane $net] [expr {-$centre - 0.5}] [expr {$centre + 0.5}] $wire_m2
}

# vcas hold: floor diode, clamp and supply-loss detector below channel two,
# capacitor above
foreach {instance cell x} {floor junction -8.0 clamp clamp 8.0 present present 16.0} {
    set at($instance) [list $cell $x $row_y]
    place $cell $x $row_y
}
foreach {instance name net} {
    floor   anode   vdd
    floor   cathode vcas
    clamp   a       vdd_lost
    clamp   b       vcas
    clamp   body    vcas
    present a       vdd_lost
    present b       vss
    present body    vss
} {
    lassign [terminal $instance $name] x y width
    set ty [track_y side.one $net]
    vertical m1 $x $y $ty $width
    via via1 $x $ty
}

# The clamp's and the detector's gates go over channel two and back down on
# metal3 to their tracks.
set gate_y [expr {$channel_two_top + 1.0}]
foreach {instance net} {clamp vmid present vdd} {
    lassign [terminal $instance gate] gx gy width
    vertical m1 $gx $gy $gate_y $width
    via via1 $gx $gate_y
    set drop_x [expr {$gx + 3.0}]
    horizontal m2 $gate_y $gx $drop_x $wire_m2
    via via2 $drop_x $gate_y
    m3_run $drop_x [track_y side.one $net] $gate_y
    via via2 $drop_x [track_y side.one $net]
}

lassign $outline(hold) x1 y1 x2 y2
set hold_x [expr {-($x1 + $x2) / 2.0}]
set hold_y [expr {$cap_y - $y1}]
place hold $hold_x $hold_y
set at(hold) [list hold $hold_x $hold_y]
plate_wire side.one vss  hold bottom 0.2
plate_wire side.one vcas hold top    0.7

# ports
set i 0
foreach net {vdd vss vmid} {
    port_label $net m2 0 [track_y side.one $net] [incr i]
}
set outer [expr {$centre + $side_right - 0.3}]
foreach {net side_net lane} {
    phase_a_p phase_a side.one  phase_b_p phase_b side.one
    phase_a_n phase_a side.one  phase_b_n phase_b side.one
    feed_p    feed    side.one  feed_n    feed    side.one
    reset_p   reset   side.two  reset_n   reset   side.two
    outp      out     side.one  outn      out     side.one
} {
    set x [expr {[string match *_n $net] || $net eq "outn" ? -$outer : $outer}]
    port_label $net m2 $x [track_y $lane $side_net] [incr i]
}

save hv_core
writeall force
gds write hv_core.gds
quit -noprompt
