set root [pwd]
set netlists [expr {[info exists env(NETLISTS)] ? $env(NETLISTS) : "$root/build/xschem"}]
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "$root/build/layout"}]
file mkdir $out
cd $out
drc off
snap internal

proc u {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# sizes from the netlists
proc read_sizes {file} {
    set sizes {}
    set text [string map {"\n+" " "} [read [set f [open $file]]]]
    close $f
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)\s} $line -> name]} { continue }
        set size {nf 1}
        foreach key {W L nf} {
            if {[regexp "\\s$key=(\[0-9.\]+)" $line -> value]} { dict set size [string tolower $key] $value }
        }
        regexp {(sky130_fd_pr__\S+)} $line -> model
        dict set size model $model
        dict set sizes $name $size
    }
    return $sizes
}
foreach block {sense_osc ref_osc tc_bias} { set sizes($block) [read_sizes $netlists/$block.spice] }

# device cells, parsed back for their contacts
# Each device is drawn by the kit's generator at the origin of its own cell. Strips are the
# diffusion contacts left to right, gates the poly contacts, all as met1 extents.
# A device faces the channel that its gate contacts and near wires point to.
proc device {block name {face up}} {
    global sizes devices
    set size [dict get $sizes($block) $name]
    set model [dict get $size model]
    set nf [dict get $size nf]
    set w [expr {[dict get $size w] / $nf}]
    set l [dict get $size l]
    set cell [string map {. p} "${model}_w${w}_l${l}_nf${nf}_$face"]
    if {[info exists devices($cell)]} { return $devices($cell) }
    set nmos [string match *nfet* $model]
    set up [expr {$face eq "up"}]
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $up botc [expr {!$up}]]]
    save $cell
    set strips {}
    set gates {}
    set xs {}
    set ys {}
    set layer ""
    foreach line [split [read [set f [open $cell.mag]]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] / 200.0}] }
        if {$layer in {ndiffc pdiffc}} {
            lappend strips [list [expr {($x1+$x2)/2}] [expr {$y1-0.06}] [expr {$y2+0.06}]]
        } elseif {$layer eq "polycont"} {
            lappend gates [list [expr {($x1+$x2)/2}] [expr {$y1-0.03}] [expr {$y2+0.03}] [expr {$x1-0.06}] [expr {$x2+0.06}]]
        }
        if {$layer ni {nwell checkpaint}} { lappend xs $x1 $x2; lappend ys $y1 $y2 }
    }
    close $f
    set devices($cell) [dict create cell $cell nmos $nmos \
        strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates] \
        x1 [tcl::mathfunc::min {*}$xs] x2 [tcl::mathfunc::max {*}$xs] \
        y1 [tcl::mathfunc::min {*}$ys] y2 [tcl::mathfunc::max {*}$ys]]
    return $devices($cell)
}

proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal3 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
    rect metal4 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
}

# tap ring: contact bands with plain tap at the corners, as the kit's generator draws them
proc ring {contact diff x1 y1 x2 y2} {
    set b 0.17
    set c 0.31
    rect $contact [expr {$x1+$c}] $y1 [expr {$x2-$c}] [expr {$y1+$b}]
    rect $contact [expr {$x1+$c}] [expr {$y2-$b}] [expr {$x2-$c}] $y2
    rect $contact $x1 [expr {$y1+$c}] [expr {$x1+$b}] [expr {$y2-$c}]
    rect $contact [expr {$x2-$b}] [expr {$y1+$c}] $x2 [expr {$y2-$c}]
    foreach xa [list $x1 [expr {$x2-$c}]] {
        foreach ya [list $y1 [expr {$y2-$c}]] {
            rect $diff $xa $ya [expr {$xa+$c}] [expr {$ya+$c}]
            rect locali $xa $ya [expr {$xa+$c}] [expr {$ya+$c}]
        }
    }
}
proc rail {x1 y1 x2 y2} {
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}]
}

# slot contents, each band left to right
# A device is {block name strip-nets gate-net}; strip nets run left to right over the
# diffusion contacts. Nets ending in / are joined in the band by metal2 and go no further.
proc sense_stage {k} {
    set in [expr {$k == 1 ? "sense_out" : "s[expr {$k-1}]"}]
    set out [expr {$k == 7 ? "sense_out" : "s$k"}]
    if {$k == 1} {
        return [list \
            [list {sense_osc M4 {vss nand/} sense_en} {sense_osc M3 {nand/ s1} sense_out}] \
            [list {sense_osc M1 {vdd s1} sense_en} {sense_osc M2 {vdd s1} sense_out}] \
            [list sense_osc C1 s1]]
    }
    return [list \
        [list [list sense_osc M[expr {2*$k+2}] [list vss $out] $in]] \
        [list [list sense_osc M[expr {2*$k+1}] [list vdd $out] $in]] \
        [list sense_osc C$k $out]]
}
proc ref_stage {k} {
    set in [expr {$k == 1 ? "ref_out" : "r[expr {$k-1}]"}]
    set out [expr {$k == 7 ? "ref_out" : "r$k"}]
    set up "up$k/"
    set down "down$k/"
    if {$k == 1} {
        return [list \
            [list [list ref_osc M6 [list vss $down vss $down vss] vbn] [list ref_osc M5 [list $down stack/] ref_en] \
                  [list ref_osc M4 [list stack/ r1] ref_out]] \
            [list [list ref_osc M1 [list vdd $up vdd] vbp] [list ref_osc M2 [list $up r1] ref_out] \
                  [list ref_osc M3 [list $up r1] ref_en]] \
            [list ref_osc C1 r1]]
    }
    set base [expr {4*$k - 1}]
    return [list \
        [list [list ref_osc M[expr {$base+3}] [list vss $down vss $down vss] vbn] [list ref_osc M[expr {$base+2}] [list $down $out] $in]] \
        [list [list ref_osc M$base [list vdd $up vdd] vbp] [list ref_osc M[expr {$base+1}] [list $up $out] $in]] \
        [list ref_osc C$k $out]]
}
proc bias_slot {} {
    return [list \
        [list {tc_bias M2 {n1_source/ vbn n1_source/} vbn} {tc_bias M3 {n1_source/ vss} bias_en} \
              {tc_bias M12 {vss en_n} bias_en} {tc_bias M10 {vss vbp} en_n} {tc_bias M7 {vbp p3_drain} bias_en} \
              {tc_bias M6 {vss n2_source/} bias_en} {tc_bias M5 {n2_source/ p3_drain n2_source/} vbn}] \
        [list {tc_bias M1 {vdd p1_drain} p1_drain} {tc_bias M4 {vdd p3_drain} vbp} {tc_bias M8 {p3_drain vbp} en_n} \
              {tc_bias M11 {vdd en_n} bias_en} {tc_bias M9 {vdd vbn} bias_en}] \
        {tc_bias R1 {vbn p1_drain}}]
}
# dummies: the reference stage's pull-down and pull-up and a sensing capacitor, every terminal on its rail
proc dummy_slot {} {
    return [list \
        [list {ref_osc M10 {vss vss vss vss vss} vss}] \
        [list {ref_osc M7 {vdd vdd vdd} vdd}] \
        {sense_osc C2 vss}]
}

# row order: ABBA with the bias at the centre
# Each ring is folded over its seven places (stages 1 7 2 6 3 5 4), so no hop spans more
# than five slots and the loop closes next to its first stage.
set order {D A1 B1 B7 A7 A2 B2 B6 X A6 A3 B3 B5 A5 A4 B4 D}

# channels and their tracks, bottom up; nets on one track never overlap
# The sensing ring's tracks run below the n-channel band and the reference ring's above the
# p-channel band, and each ring reaches its far band on metal4 inside its own slots, so no wire
# of one ring crosses a wire of the other or the bias lines. Ring wires that crossed each other's
# tracks pulled the two rings into lock where their period ratio passes 1/2.
# The bias's n-channel devices face a channel of their own between the bands, and the nets that
# they share with its p-channel devices rise to the high channel on metal4.
set channels {
    low {{sense_out s2 s4} {s1 s3} s6 {sense_en s5} vss}
    middle {vbn bias_en p3_drain en_n vbp}
    high {vss {ref_out r2 r4} {r1 r5} {r6 r3} ref_en vss vbn bias_en p1_drain p3_drain en_n vbp}
}
set risers {vbn bias_en p3_drain en_n vbp}
set ports {sense_en ref_en bias_en sense_out ref_out vdd vss}
set left_ports {sense_en ref_en bias_en sense_out ref_out}

# slot contents and widths
proc contents {slot} {
    switch -glob $slot {
        A* { return [sense_stage [string range $slot 1 end]] }
        B* { return [ref_stage [string range $slot 1 end]] }
        X { return [bias_slot] }
        D { return [dummy_slot] }
    }
}
# n-channel devices face the low channel and p-channel devices the high one, but for the bias's
# n-channel devices, which face their own
proc faces {slot} {
    return [expr {$slot eq "X" ? {up up} : {down up}}]
}
# the sensing stage's p-channel pair leaves on metal4 from both ends, so it stands further apart
proc gap {slot nmos} {
    return [expr {[string match A* $slot] && !$nmos ? 1.2 : 0.8}]
}
proc band_width {band gap} {
    set total [expr {-$gap}]
    foreach spec $band {
        set dev [device [lindex $spec 0] [lindex $spec 1]]
        set total [expr {$total + [dict get $dev x2] - [dict get $dev x1] + $gap}]
    }
    return $total
}

# capacitors and the bias resistor, parsed like the devices
proc passive {block name} {
    global sizes passives
    set size [dict get $sizes($block) $name]
    set model [dict get $size model]
    if {[string match *cap_mim* $model]} {
        set params [list w [dict get $size w] l [dict get $size l]]
    } else {
        # the generator's l is the body between the contact heads
        set params [list l [dict get $size l] guard 1]
    }
    set cell [string map {. p} "${model}_[join $params _]"]
    if {[info exists passives($cell)]} { return $passives($cell) }
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    save $cell
    set result [dict create cell $cell]
    set layer ""
    foreach line [split [read [set f [open $cell.mag]]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set r [list [expr {$x1/200.0}] [expr {$y1/200.0}] [expr {$x2/200.0}] [expr {$y2/200.0}]]
        dict lappend result $layer $r
    }
    close $f
    set passives($cell) $result
    return $result
}
proc extent {rects} {
    set xs {}
    set ys {}
    foreach r $rects { lappend xs [lindex $r 0] [lindex $r 2]; lappend ys [lindex $r 1] [lindex $r 3] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# sensing capacitors sit below the low channel, the reference ring's above the high one
proc cap_row {slot} {
    return [expr {[string match B* $slot] ? "high" : "low"}]
}

set pitch 0
foreach slot [lsort -unique $order] {
    lassign [contents $slot] nband pband passive
    if {$slot eq "X"} { continue }
    set cap [passive [lindex $passive 0] [lindex $passive 1]]
    lassign [extent [dict get $cap metal3]] cx1 cy1 cx2 cy2
    set pitch [expr {max($pitch, [band_width $nband [gap $slot 1]], [band_width $pband [gap $slot 0]], $cx2 - $cx1)}]
}
set pitch [expr {ceil(($pitch + 1.0) / 0.1) * 0.1}]
lassign [bias_slot] nband pband passive
set resistor [passive [lindex $passive 0] [lindex $passive 1]]
lassign [extent [dict get $resistor pwell]] rx1 ry1 rx2 ry2
# the bias's p-channel group sits over N1 and beyond, clear of the small n-channel devices' risers
set first [device {*}[lrange [lindex $nband 0] 0 1]]
set bias_overlap [expr {[dict get $first x2] - [dict get $first x1] - 0.5}]
set bias_pitch [expr {ceil((max([band_width $nband 0.8] + [band_width $pband 0.8] - $bias_overlap, $ry2 - $ry1) + 1.0) / 0.1) * 0.1}]

# vertical plan
set nmos_height 0
set pmos_height 0
set cap_height(low) 0
set cap_height(high) [expr {$rx2 - $rx1}]
# every device cell is drawn here, before the core is loaded
foreach slot [lsort -unique $order] {
    lassign [contents $slot] nband pband passive
    lassign [faces $slot] nface pface
    foreach spec $nband { set d [device {*}[lrange $spec 0 1] $nface]; set nmos_height [expr {max($nmos_height, [dict get $d y2] - [dict get $d y1])}] }
    foreach spec $pband { set d [device {*}[lrange $spec 0 1] $pface]; set pmos_height [expr {max($pmos_height, [dict get $d y2] - [dict get $d y1])}] }
    if {$slot ne "X"} {
        lassign [extent [dict get [passive {*}[lrange $passive 0 1]] metal3]] cx1 cy1 cx2 cy2
        set row [cap_row $slot]
        set cap_height($row) [expr {max($cap_height($row), $cy2 - $cy1)}]
    }
}
set track_pitch 1.0
# rails 2 um wide, about 15 ohm end to end along the row
set vss_rail_top 2.0
set low_plate 1.7
set cap_centre(low) [expr {$vss_rail_top + 0.6 + $cap_height(low) / 2}]
set y0(low) [expr {$vss_rail_top + 0.6 + $cap_height(low) + 1.8}]
set low_top [expr {$y0(low) + ([llength [dict get $channels low]] - 1) * $track_pitch}]
set nmos_jog_low [expr {$low_top + 0.8}]
set nmos_bottom [expr {$nmos_jog_low + 0.4}]
set nmos_top [expr {$nmos_bottom + $nmos_height}]
set middle_vss [expr {$nmos_top + 0.5}]
set nmos_jog [expr {$nmos_top + 0.4}]
set y0(middle) [expr {$nmos_jog + 0.8}]
set middle_top [expr {$y0(middle) + ([llength [dict get $channels middle]] - 1) * $track_pitch}]
set nring_bottom [expr {$middle_top + 1.3}]
set middle_vdd [expr {$nring_bottom + 0.23}]
set pmos_top [expr {$nring_bottom + 0.6 + $pmos_height}]
set nring_top [expr {$pmos_top + 0.9}]
set pmos_jog_high [expr {$nring_top + 0.5}]
set y0(high) [expr {$pmos_jog_high + 0.8}]
set high_top [expr {$y0(high) + ([llength [dict get $channels high]] - 1) * $track_pitch}]
set cap_bottom [expr {$high_top + 1.5}]
set cap_centre(high) [expr {$cap_bottom + $cap_height(high) / 2}]
set plate_strip [expr {$cap_bottom + $cap_height(high) + 0.6}]
set pring_top [expr {$plate_strip + 0.3}]
dict for {channel rows} $channels {
    set y $y0($channel)
    foreach nets $rows {
        foreach net $nets {
            if {$net eq "vss"} { lappend shields $y } else { set track_of($channel,$net) $y }
        }
        set y [expr {$y + $track_pitch}]
    }
}

# horizontal plan
set slot_left 2.0
set x $slot_left
foreach slot $order {
    set width [expr {$slot eq "X" ? $bias_pitch : $pitch}]
    if {$slot eq "X"} { set bias_left $x; set bias_right [expr {$x + $width}] }
    lappend centres [expr {$x + $width / 2}]
    set x [expr {$x + $width}]
}
set row_right $x
set pring_right [expr {$row_right + 2.0}]

load tripsense_core
box values 0 0 0 0

# devices and their wiring
set pins {}
set links {}
set verticals {}
proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell $orient child 0 0
}
proc has_track {channel net} {
    global track_of
    return [info exists track_of($channel,$net)]
}
proc track {channel net} {
    global track_of
    if {![has_track $channel $net]} { error "no $channel track for $net" }
    return $track_of($channel,$net)
}
proc pin {channel net x} {
    global pins
    dict lappend pins [list $channel $net] $x
}
proc vertical {layer net x y1 y2} {
    global verticals
    lappend verticals [list $layer $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
    set half [expr {$layer eq "metal4" ? 0.2 : 0.13}]
    rect $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}
# the channel a device faces, and its rail on the other side
proc near_channel {nmos up} {
    if {$nmos} { return [expr {$up ? "middle" : "low"}] }
    return high
}
proc rail_y {nmos up} {
    global vss_rail_top middle_vss middle_vdd
    if {$nmos} { return [expr {$up ? $vss_rail_top : $middle_vss}] }
    return $middle_vdd
}
proc jog_y {nmos up} {
    global nmos_jog nmos_jog_low pmos_jog_high
    if {$nmos} { return [expr {$up ? $nmos_jog : $nmos_jog_low}] }
    return $pmos_jog_high
}
# a net of the other band's channel: a via stack to metal4 and down or up through the other band
proc far {net x y nmos} {
    set channel [expr {$nmos ? "high" : "low"}]
    via1 $x $y
    via2 $x $y
    via3 $x $y
    # metal3 has no other use here, so its pad is stretched to the layer's least area
    rect metal3 [expr {$x-0.22}] [expr {$y-0.28}] [expr {$x+0.22}] [expr {$y+0.28}]
    vertical metal4 $net $x $y [track $channel $net]
    via3 $x [track $channel $net]
    pin $channel $net $x
}

proc wire_device {spec x0 nmos face} {
    global nmos_bottom nmos_height pmos_top pmos_height links
    lassign $spec block name nets gate
    set dev [device $block $name $face]
    set up [expr {$face eq "up"}]
    set x [expr {$x0 - [dict get $dev x1]}]
    # aligned on the rail side, where the band's links run at one height
    set bottom [expr {$nmos ? $nmos_bottom : $pmos_top - $pmos_height}]
    set top [expr {$nmos ? $nmos_bottom + $nmos_height : $pmos_top}]
    set y [expr {$up ? $bottom - [dict get $dev y1] : $top - [dict get $dev y2]}]
    place [dict get $dev cell] $x $y
    set strips [dict get $dev strips]
    if {[llength $strips] != [llength $nets]} { error "$block $name has [llength $strips] strips, not [llength $nets]" }
    set rail [expr {$nmos ? "vss" : "vdd"}]
    set rail_y [rail_y $nmos $up]
    set near [near_channel $nmos $up]
    foreach strip $strips net $nets {
        lassign $strip sx sy1 sy2
        set sx [expr {$sx + $x}]
        set sy1 [expr {$sy1 + $y}]
        set sy2 [expr {$sy2 + $y}]
        # the rail side of a strip, away from the channel the device faces
        set back [expr {$up ? $sy1 + 0.25 : $sy2 - 0.25}]
        if {$net eq $rail} {
            if {$up} { rect metal1 [expr {$sx-0.115}] $rail_y [expr {$sx+0.115}] [expr {$sy1+0.1}] } \
            else { rect metal1 [expr {$sx-0.115}] [expr {$sy2-0.1}] [expr {$sx+0.115}] $rail_y }
        } elseif {[string match */ $net]} {
            via1 $sx $back
            dict lappend links $net [list $sx $back]
        } elseif {[has_track $near $net]} {
            set vy [expr {$up ? $sy2 - 0.25 : $sy1 + 0.25}]
            via1 $sx $vy
            vertical metal2 $net $sx $vy [track $near $net]
            via2 $sx [track $near $net]
            pin $near $net $sx
        } else {
            far $net $sx $back $nmos
        }
    }
    set gates [dict get $dev gates]
    lassign [lindex $gates 0] gx gy1 gy2
    set gx [expr {$gx + $x}]
    set gy1 [expr {$gy1 + $y}]
    set gy2 [expr {$gy2 + $y}]
    rect metal1 [expr {[lindex $gates 0 3] + $x}] $gy1 [expr {[lindex $gates end 4] + $x}] $gy2
    set left [expr {[dict get $dev x1] + $x - 0.35}]
    if {$gate eq $rail} {
        rect metal1 $left $gy1 $gx $gy2
        if {$up} { rect metal1 [expr {$left-0.13}] $rail_y [expr {$left+0.13}] $gy2 } \
        else { rect metal1 [expr {$left-0.13}] $gy1 [expr {$left+0.13}] $rail_y }
        return
    }
    if {![has_track $near $gate]} {
        # far gates leave from the contact row's left end, clear of the strips
        rect metal1 $left $gy1 $gx $gy2
        far $gate $left [expr {($gy1 + $gy2) / 2}] $nmos
        return
    }
    # short gates step left to keep their via stack clear of the drain riser
    set l [expr {[lindex $strips 1 0] - [lindex $strips 0 0] - 0.29}]
    set jog [expr {$l < 0.81 ? 0.8 : 0}]
    set entry [jog_y $nmos $up]
    if {[info exists ::env(LAYOUT_DEBUG)]} { puts "device $block $name x [format %.2f $x0] gate $gate [format %.2f $gx] strips [lmap s $strips {format %.2f [expr {[lindex $s 0]+$x}]}] $nets" }
    vertical metal1 $gate $gx [expr {$up ? $gy2 : $gy1}] $entry
    set gx2 [expr {$gx - $jog}]
    if {$jog > 0} { rect metal1 [expr {$gx2-0.13}] [expr {$entry-0.13}] [expr {$gx+0.13}] [expr {$entry+0.13}] }
    vertical metal1 $gate $gx2 $entry [track $near $gate]
    via1 $gx2 [track $near $gate]
    via2 $gx2 [track $near $gate]
    pin $near $gate $gx2
}

proc wire_band {band centre nmos face gap {align centre}} {
    global bias_pitch
    switch $align {
        centre { set x [expr {$centre - [band_width $band $gap] / 2}] }
        left { set x [expr {$centre - $bias_pitch / 2 + 0.5}] }
        right { set x [expr {$centre + $bias_pitch / 2 - 0.5 - [band_width $band $gap]}] }
    }
    foreach spec $band {
        set dev [device [lindex $spec 0] [lindex $spec 1]]
        wire_device $spec $x $nmos $face
        set x [expr {$x + [dict get $dev x2] - [dict get $dev x1] + $gap}]
    }
}

proc wire_capacitor {spec centre row} {
    global cap_centre plate_strip vss_rail_top verticals
    lassign $spec block name net
    set cap [passive $block $name]
    lassign [extent [dict get $cap metal3]] x1 y1 x2 y2
    set x [expr {$centre - ($x1 + $x2) / 2}]
    set y [expr {$cap_centre($row) - ($y1 + $y2) / 2}]
    place [dict get $cap cell] $x $y
    # bottom plate out to its vss strip, away from the channel
    if {$row eq "high"} { rect metal3 [expr {$x1 + $x}] [expr {$y2 + $y - 0.2}] [expr {$x2 + $x}] $plate_strip } \
    else { rect metal3 [expr {$x1 + $x}] [expr {$vss_rail_top - 0.6}] [expr {$x2 + $x}] [expr {$y1 + $y + 0.2}] }
    lassign [extent [dict get $cap mimcapcontact]] tx1 ty1 tx2 ty2
    set tx [expr {($tx1 + $tx2) / 2 + $x}]
    # over the net's own metal4 from the far band where the plate reaches it
    foreach v $verticals {
        lassign $v layer other vx
        if {$layer eq "metal4" && $other eq $net && $vx > $tx1 + $x + 0.3 && $vx < $tx2 + $x - 0.3} { set tx $vx; break }
    }
    if {$net eq "vss"} {
        lassign [extent [dict get $cap via3]] bx1 by1 bx2 by2
        rect metal4 [expr {$tx1 + $x}] [expr {$ty1 + $y}] [expr {$bx2 + $x}] [expr {$ty1 + $y + 0.6}]
        return
    }
    set from [expr {$row eq "high" ? $ty1 + $y + 0.3 : $ty2 + $y - 0.3}]
    vertical metal4 $net $tx $from [track $row $net]
    via3 $tx [track $row $net]
    pin $row $net $tx
}

proc wire_resistor {spec centre} {
    global cap_centre resistor resistor_drops
    lassign $spec block name nets
    lassign [extent [dict get $resistor metal1]] x1 y1 x2 y2
    # drawn upright by the generator, turned to lie along the row
    place [dict get $resistor cell] $centre $cap_centre(high) 90
    foreach end {-1 1} net $nets {
        set tx [expr {$centre + $end * ($y2 - 1.05)}]
        lappend resistor_drops [list $tx $net]
        via1 $tx $cap_centre(high)
        via2 $tx $cap_centre(high)
        via3 $tx $cap_centre(high)
        rect metal3 [expr {$tx-0.3}] [expr {$cap_centre(high)-0.3}] [expr {$tx+0.3}] [expr {$cap_centre(high)+0.3}]
        vertical metal4 $net $tx $cap_centre(high) [track high $net]
        via3 $tx [track high $net]
        pin high $net $tx
    }
}

foreach slot $order centre $centres {
    lassign [contents $slot] nband pband passive
    lassign [faces $slot] nface pface
    if {$slot eq "X"} {
        wire_band $nband $centre 1 $nface 0.8 right
        wire_band $pband $centre 0 $pface 0.8 left
        wire_resistor $passive $centre
    } else {
        wire_band $nband $centre 1 $nface [gap $slot 1]
        wire_band $pband $centre 0 $pface [gap $slot 0]
        wire_capacitor $passive $centre [cap_row $slot]
    }
}

# the bias's shared nets rise from its own channel to the high one, left of its n-channel devices
# and clear of the resistor's drops
set x [expr {$bias_left + 0.6}]
foreach net $risers {
    while {[lsearch -exact [lmap drop $resistor_drops {expr {abs([lindex $drop 0] - $x) < 0.8 && [lindex $drop 1] ne $net}}] 1] >= 0} {
        set x [expr {$x + 0.75}]
    }
    via2 $x [track middle $net]
    via3 $x [track middle $net]
    vertical metal4 $net $x [track middle $net] [track high $net]
    via3 $x [track high $net]
    pin middle $net $x
    pin high $net $x
    set x [expr {$x + 0.75}]
}

# metal4 shields between the rings' slots, from the low channel's vss track to the high one's
set low_shield [lindex $shields 0]
set high_shield [lindex $shields 1]
foreach slot $order centre $centres next [lrange $order 1 end] previous [concat {{}} $order] {
    if {![string match A* $slot]} { continue }
    foreach side {-1 1} neighbour [list $previous $next] {
        if {![string match B* $neighbour]} { continue }
        set x [expr {$centre + $side * 4.0}]
        vertical metal4 vss $x $low_shield $high_shield
        via3 $x $low_shield
        via3 $x $high_shield
    }
}

# band links
dict for {net points} $links {
    set xs [lmap p $points {lindex $p 0}]
    set y [lindex $points 0 1]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y-0.13}] [tcl::mathfunc::max {*}$xs] [expr {$y+0.13}]
}

# channel tracks
foreach net $left_ports {
    foreach channel {low high} { if {[has_track $channel $net]} { pin $channel $net 0.0 } }
}
dict for {channel rows} $channels {
    foreach nets $rows {
        if {$nets eq "vss"} { continue }
        set spans {}
        foreach net $nets {
            if {![dict exists $pins [list $channel $net]]} { error "$net has no pins in $channel" }
            set xs [dict get $pins [list $channel $net]]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.28}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.28}]
            foreach span $spans { if {$x1 < [lindex $span 1] + 0.6 && $x2 > [lindex $span 0] - 0.6} { error "$net overlaps on its track: $x1 $x2 against $span" } }
            lappend spans [list $x1 $x2]
            rect metal3 $x1 [expr {[track $channel $net]-0.28}] $x2 [expr {[track $channel $net]+0.28}]
            set span_of($channel,$net) [list $x1 $x2]
        }
    }
}

# crossings of different nets on one layer
foreach a $verticals {
    foreach b $verticals {
        lassign $a la na xa ya1 ya2
        lassign $b lb nb xb yb1 yb2
        set clear [expr {$la eq "metal4" ? 0.75 : 0.42}]
        if {$la ne $lb || $na eq $nb || abs($xa - $xb) >= $clear} { continue }
        if {$ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} { error "$la of $na and $nb too close at x $xa and $xb" }
    }
}

# wells, rings and rails
# The n-well ring carries vdd on its bottom edge and sides only, because the p-channel devices'
# wires leave upward across its top edge. Each band's 2 um rail runs between the bands.
set nring_left [expr {$slot_left - 0.6}]
set nring_right [expr {$row_right + 0.6}]
rect nwell [expr {$nring_left - 0.3}] [expr {$nring_bottom - 0.3}] [expr {$nring_right + 0.3}] [expr {$nring_top + 0.3}]
ring nsubdiffcont nsubdiff $nring_left $nring_bottom $nring_right $nring_top
rail [expr {$nring_left + 0.31}] $nring_bottom [expr {$nring_right - 0.31}] [expr {$nring_bottom + 0.17}]
# narrower over the bias, where its n-channel wires rise to their own channel below
rect metal1 [expr {$nring_left + 0.28}] [expr {$nring_bottom - 0.5}] [expr {$nring_right - 0.28}] [expr {$nring_bottom + 0.23}]
foreach {x1 x2} [list [expr {$nring_left + 0.28}] [expr {$bias_left - 0.2}] [expr {$bias_right + 0.2}] [expr {$nring_right - 0.28}]] {
    rect metal1 $x1 [expr {$nring_bottom - 1.77}] $x2 [expr {$nring_bottom + 0.23}]
}
rail $nring_left [expr {$nring_bottom + 0.31}] [expr {$nring_left + 0.17}] [expr {$nring_top - 0.31}]
rail [expr {$nring_right - 0.17}] [expr {$nring_bottom + 0.31}] $nring_right [expr {$nring_top - 0.31}]
rect metal1 [expr {$nring_left - 0.03}] [expr {$nring_bottom - 1.77}] [expr {$nring_left + 1.6}] [expr {$nring_top - 0.25}]
rect metal1 [expr {$nring_right - 1.6}] [expr {$nring_bottom - 1.77}] [expr {$nring_right + 0.03}] [expr {$nring_top - 0.25}]
# the n-channel band's own tap row, broken where the bias faces its channel
foreach {x1 x2} [list 0.0 [expr {$bias_left - 0.2}] [expr {$bias_right + 0.2}] $pring_right] {
    rect psubdiffcont $x1 $middle_vss $x2 [expr {$middle_vss + 0.17}]
    rail $x1 $middle_vss $x2 [expr {$middle_vss + 0.17}]
    rect metal1 $x1 [expr {$middle_vss - 0.06}] $x2 [expr {$middle_vss + 1.94}]
}
# plain tap at the row's inner ends, as at the rings' corners
foreach x [list [expr {$bias_left - 0.2}] [expr {$bias_right - 0.11}]] {
    rect psubdiff $x $middle_vss [expr {$x + 0.31}] [expr {$middle_vss + 0.31}]
    rect locali $x $middle_vss [expr {$x + 0.31}] [expr {$middle_vss + 0.31}]
}
ring psubdiffcont psubdiff 0 0 $pring_right $pring_top
rail 0.31 0 [expr {$pring_right - 0.31}] 0.17
rail 0.31 [expr {$pring_top - 0.17}] [expr {$pring_right - 0.31}] $pring_top
rect metal3 [expr {$slot_left}] [expr {$plate_strip - 0.3}] $row_right [expr {$plate_strip + 0.3}]
rect metal3 [expr {$slot_left}] [expr {$low_plate - 0.3}] $row_right [expr {$low_plate + 0.3}]
rail 0 0.31 0.17 [expr {$pring_top - 0.31}]
rail [expr {$pring_right - 0.17}] 0.31 $pring_right [expr {$pring_top - 0.31}]
# one closed metal1 frame over the ring, so the edges' metal meets without gaps at the corners
rect metal1 -0.03 -0.06 [expr {$pring_right + 0.03}] $vss_rail_top
rect metal1 -0.03 [expr {$pring_top - 0.23}] [expr {$pring_right + 0.03}] [expr {$pring_top + 0.06}]
rect metal1 -0.03 -0.06 0.2 [expr {$pring_top + 0.06}]
rect metal1 [expr {$pring_right - 0.2}] -0.06 [expr {$pring_right + 0.03}] [expr {$pring_top + 0.06}]
# the ring's sides feed the n-channel band's rail from both ends of the row
rect metal1 -0.03 -0.06 1.9 [expr {$middle_vss + 1.94}]
rect metal1 [expr {$pring_right - 1.9}] -0.06 [expr {$pring_right + 0.03}] [expr {$middle_vss + 1.94}]
foreach y $shields {
    rect metal3 0 [expr {$y-0.28}] $pring_right [expr {$y+0.28}]
    foreach x [list 0.085 [expr {$pring_right - 0.085}]] {
        via1 $x $y
        via2 $x $y
    }
}
foreach centre $centres {
    via2 $centre $plate_strip
    via1 $centre $plate_strip
    rect metal2 [expr {$centre-0.13}] $plate_strip [expr {$centre+0.13}] [expr {$pring_top - 0.085}]
    via1 $centre [expr {$pring_top - 0.085}]
    via2 $centre $low_plate
    via1 $centre $low_plate
}

# labels: ports, then the inner nets that benches probe
proc tag {name layer x1 y1 x2 y2 {port 0}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}
set number 0
foreach net $ports {
    incr number
    switch $net {
        vdd { tag vdd metal1 $nring_left [expr {$nring_bottom + 1.0}] [expr {$nring_left + 0.3}] [expr {$nring_bottom + 2.0}] $number }
        vss { tag vss metal1 0.4 0 1.4 0.5 $number }
        default {
            set channel [expr {[has_track low $net] ? "low" : "high"}]
            lassign $span_of($channel,$net) x1 x2
            tag $net metal3 $x1 [expr {[track $channel $net]-0.2}] [expr {$x1 + 0.5}] [expr {[track $channel $net]+0.2}] $number
        }
    }
}
foreach net {vbp vbn p1_drain} {
    lassign $span_of(high,$net) x1 x2
    tag $net metal3 $x1 [expr {[track high $net]-0.2}] [expr {$x1 + 0.3}] [expr {[track high $net]+0.2}]
}
set point [lindex [dict get $links n1_source/] 0]
tag n1_source metal2 [expr {[lindex $point 0]-0.1}] [expr {[lindex $point 1]-0.1}] [expr {[lindex $point 0]+0.1}] [expr {[lindex $point 1]+0.1}]

save tripsense_core
gds write tripsense_core.gds
puts [format "drawn tripsense_core, %.2f um by %.2f um, slots %.1f um, bias slot %.1f um" $pring_right [expr {$pring_top + 0.06}] $pitch $bias_pitch]
quit -noprompt
