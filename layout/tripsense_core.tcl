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
proc device {block name} {
    global sizes devices
    set size [dict get $sizes($block) $name]
    set model [dict get $size model]
    set nf [dict get $size nf]
    set w [expr {[dict get $size w] / $nf}]
    set l [dict get $size l]
    set cell [string map {. p} "${model}_w${w}_l${l}_nf$nf"]
    if {[info exists devices($cell)]} { return $devices($cell) }
    set nmos [string match *nfet* $model]
    load $cell
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0 topc $nmos botc [expr {!$nmos}]]]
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

# channel tracks, bottom up; nets on one track never overlap
# vss tracks shield each ring's group from the other ring and from the bias lines,
# because a ring node running beside vbp or the other ring pulls the period ratio.
set tracks {
    vbn vss {sense_out s2 s4} {s1 s3} s6 {sense_en s5} vss {ref_out r2 r4} {r1 r5} {r6 r3} ref_en vss
    bias_en p1_drain p3_drain en_n vbp
}
set ports {sense_en ref_en bias_en sense_out ref_out vdd vss}
set left_ports {sense_en ref_en bias_en sense_out ref_out}
set right_ports {}

# slot contents and widths
set gap 0.8
proc contents {slot} {
    switch -glob $slot {
        A* { return [sense_stage [string range $slot 1 end]] }
        B* { return [ref_stage [string range $slot 1 end]] }
        X { return [bias_slot] }
        D { return [dummy_slot] }
    }
}
proc band_width {band} {
    global gap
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

set pitch 0
foreach slot [lsort -unique $order] {
    lassign [contents $slot] nband pband passive
    if {$slot eq "X"} { continue }
    set cap [passive [lindex $passive 0] [lindex $passive 1]]
    lassign [extent [dict get $cap metal3]] cx1 cy1 cx2 cy2
    set pitch [expr {max($pitch, [band_width $nband], [band_width $pband], $cx2 - $cx1)}]
}
set pitch [expr {ceil(($pitch + 1.0) / 0.1) * 0.1}]
lassign [bias_slot] nband pband passive
set resistor [passive [lindex $passive 0] [lindex $passive 1]]
lassign [extent [dict get $resistor pwell]] rx1 ry1 rx2 ry2
# the bias's p-channel group sits over N1 and beyond, clear of the small n-channel devices' risers
set first [device {*}[lrange [lindex $nband 0] 0 1]]
set bias_overlap [expr {[dict get $first x2] - [dict get $first x1] - 0.5}]
set bias_pitch [expr {ceil((max([band_width $nband] + [band_width $pband] - $bias_overlap, $ry2 - $ry1) + 1.0) / 0.1) * 0.1}]

# vertical plan
set nmos_height 0
set pmos_height 0
set cap_height 0
foreach slot [lsort -unique $order] {
    lassign [contents $slot] nband pband passive
    foreach spec $nband { set d [device {*}[lrange $spec 0 1]]; set nmos_height [expr {max($nmos_height, [dict get $d y2] - [dict get $d y1])}] }
    foreach spec $pband { set d [device {*}[lrange $spec 0 1]]; set pmos_height [expr {max($pmos_height, [dict get $d y2] - [dict get $d y1])}] }
    if {$slot ne "X"} {
        lassign [extent [dict get [passive {*}[lrange $passive 0 1]] metal3]] cx1 cy1 cx2 cy2
        set cap_height [expr {max($cap_height, $cy2 - $cy1)}]
    }
}
set cap_height [expr {max($cap_height, $rx2 - $rx1)}]
set track_pitch 1.0
# rails 2 um wide, about 15 ohm end to end along the row
set vss_rail_top 2.0
set nmos_bottom 2.8
set nmos_jog [expr {$nmos_bottom + $nmos_height + 0.4}]
set track_y0 [expr {$nmos_jog + 0.8}]
set track_top [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch}]
set pmos_jog [expr {$track_top + 0.8}]
set nring_bottom [expr {$pmos_jog + 0.5}]
set pmos_top [expr {$nring_bottom + 0.6 + $pmos_height}]
set nring_top [expr {$pmos_top + 0.9}]
set vdd_rail_bottom [expr {$nring_top - 0.06}]
set cap_bottom [expr {$nring_top + 3.0}]
set cap_centre [expr {$cap_bottom + $cap_height / 2}]
set plate_strip [expr {$cap_bottom + $cap_height + 0.6}]
set pring_top [expr {$plate_strip + 0.3}]
set y $track_y0
foreach nets $tracks {
    foreach net $nets {
        if {$net eq "vss"} { lappend shields $y } else { set track_of($net) $y }
    }
    set y [expr {$y + $track_pitch}]
}

# horizontal plan
set slot_left 2.0
set x $slot_left
foreach slot $order {
    set width [expr {$slot eq "X" ? $bias_pitch : $pitch}]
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
proc track {net} {
    global track_of
    if {![info exists track_of($net)]} { error "no track for $net" }
    return $track_of($net)
}
proc pin {net x} {
    global pins
    dict lappend pins $net $x
}
proc vertical {layer net x y1 y2} {
    global verticals
    lappend verticals [list $layer $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
    set half [expr {$layer eq "metal4" ? 0.2 : 0.13}]
    rect $layer [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}

proc wire_device {spec x0 nmos} {
    global nmos_bottom pmos_top vss_rail_top vdd_rail_bottom nmos_jog pmos_jog links
    lassign $spec block name nets gate
    set dev [device $block $name]
    set x [expr {$x0 - [dict get $dev x1]}]
    set y [expr {$nmos ? $nmos_bottom - [dict get $dev y1] : $pmos_top - [dict get $dev y2]}]
    place [dict get $dev cell] $x $y
    set strips [dict get $dev strips]
    if {[llength $strips] != [llength $nets]} { error "$block $name has [llength $strips] strips, not [llength $nets]" }
    set rail [expr {$nmos ? "vss" : "vdd"}]
    foreach strip $strips net $nets {
        lassign $strip sx sy1 sy2
        set sx [expr {$sx + $x}]
        set sy1 [expr {$sy1 + $y}]
        set sy2 [expr {$sy2 + $y}]
        if {$net eq $rail} {
            if {$nmos} { rect metal1 [expr {$sx-0.115}] $vss_rail_top [expr {$sx+0.115}] [expr {$sy1+0.1}] } \
            else { rect metal1 [expr {$sx-0.115}] [expr {$sy2-0.1}] [expr {$sx+0.115}] $vdd_rail_bottom }
        } elseif {[string match */ $net]} {
            set ly [expr {$nmos ? $sy1 + 0.25 : $sy2 - 0.25}]
            via1 $sx $ly
            dict lappend links $net [list $sx $ly]
        } else {
            set vy [expr {$nmos ? $sy2 - 0.25 : $sy1 + 0.25}]
            via1 $sx $vy
            vertical metal2 $net $sx $vy [track $net]
            via2 $sx [track $net]
            pin $net $sx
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
        if {$nmos} { rect metal1 [expr {$left-0.13}] $vss_rail_top [expr {$left+0.13}] $gy2 } \
        else { rect metal1 [expr {$left-0.13}] $gy1 [expr {$left+0.13}] $vdd_rail_bottom }
        return
    }
    # short gates step left to keep their via stack clear of the drain riser
    set l [expr {[lindex $strips 1 0] - [lindex $strips 0 0] - 0.29}]
    set jog [expr {$l < 0.81 ? 0.8 : 0}]
    set entry [expr {$nmos ? $nmos_jog : $pmos_jog}]
    if {[info exists ::env(LAYOUT_DEBUG)]} { puts "device $block $name x [format %.2f $x0] gate $gate [format %.2f $gx] strips [lmap s $strips {format %.2f [expr {[lindex $s 0]+$x}]}] $nets" }
    vertical metal1 $gate $gx [expr {$nmos ? $gy2 : $gy1}] $entry
    set gx2 [expr {$gx - $jog}]
    if {$jog > 0} { rect metal1 [expr {$gx2-0.13}] [expr {$entry-0.13}] [expr {$gx+0.13}] [expr {$entry+0.13}] }
    vertical metal1 $gate $gx2 $entry [track $gate]
    via1 $gx2 [track $gate]
    via2 $gx2 [track $gate]
    pin $gate $gx2
}

proc wire_band {band centre nmos {align centre}} {
    global gap bias_pitch
    switch $align {
        centre { set x [expr {$centre - [band_width $band] / 2}] }
        left { set x [expr {$centre - $bias_pitch / 2 + 0.5}] }
        right { set x [expr {$centre + $bias_pitch / 2 - 0.5 - [band_width $band]}] }
    }
    foreach spec $band {
        set dev [device [lindex $spec 0] [lindex $spec 1]]
        wire_device $spec $x $nmos
        set x [expr {$x + [dict get $dev x2] - [dict get $dev x1] + $gap}]
    }
}

proc wire_capacitor {spec centre} {
    global cap_centre plate_strip
    lassign $spec block name net
    set cap [passive $block $name]
    lassign [extent [dict get $cap metal3]] x1 y1 x2 y2
    set x [expr {$centre - ($x1 + $x2) / 2}]
    set y [expr {$cap_centre - ($y1 + $y2) / 2}]
    place [dict get $cap cell] $x $y
    # bottom plate up to the vss strip
    rect metal3 [expr {$x1 + $x}] [expr {$y2 + $y - 0.2}] [expr {$x2 + $x}] $plate_strip
    lassign [extent [dict get $cap mimcapcontact]] tx1 ty1 tx2 ty2
    set tx [expr {($tx1 + $tx2) / 2 + $x}]
    if {$net eq "vss"} {
        lassign [extent [dict get $cap via3]] bx1 by1 bx2 by2
        rect metal4 [expr {$tx1 + $x}] [expr {$ty1 + $y}] [expr {$bx2 + $x}] [expr {$ty1 + $y + 0.6}]
        return
    }
    vertical metal4 $net $tx [expr {$ty1 + $y + 0.3}] [track $net]
    via3 $tx [track $net]
    pin $net $tx
}

proc wire_resistor {spec centre} {
    global cap_centre resistor
    lassign $spec block name nets
    lassign [extent [dict get $resistor metal1]] x1 y1 x2 y2
    # drawn upright by the generator, turned to lie along the row
    place [dict get $resistor cell] $centre $cap_centre 90
    foreach end {-1 1} net $nets {
        set tx [expr {$centre + $end * ($y2 - 1.05)}]
        via1 $tx $cap_centre
        via2 $tx $cap_centre
        via3 $tx $cap_centre
        rect metal3 [expr {$tx-0.3}] [expr {$cap_centre-0.3}] [expr {$tx+0.3}] [expr {$cap_centre+0.3}]
        vertical metal4 $net $tx $cap_centre [track $net]
        via3 $tx [track $net]
        pin $net $tx
    }
}

foreach slot $order centre $centres {
    lassign [contents $slot] nband pband passive
    if {$slot eq "X"} {
        wire_band $nband $centre 1 right
        wire_band $pband $centre 0 left
    } else {
        wire_band $nband $centre 1
        wire_band $pband $centre 0
    }
    if {$slot eq "X"} { wire_resistor $passive $centre } else { wire_capacitor $passive $centre }
}

# band links
dict for {net points} $links {
    set xs [lmap p $points {lindex $p 0}]
    set y [lindex $points 0 1]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y-0.13}] [tcl::mathfunc::max {*}$xs] [expr {$y+0.13}]
}

# channel tracks
foreach net $left_ports { dict lappend pins $net 0.0 }
foreach net $right_ports { dict lappend pins $net $pring_right }
foreach nets $tracks {
    if {$nets eq "vss"} { continue }
    set spans {}
    foreach net $nets {
        if {![dict exists $pins $net]} { error "$net has no pins" }
        set xs [dict get $pins $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.28}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.28}]
        foreach span $spans { if {$x1 < [lindex $span 1] + 0.6 && $x2 > [lindex $span 0] - 0.6} { error "$net overlaps on its track: $x1 $x2 against $span" } }
        lappend spans [list $x1 $x2]
        rect metal3 $x1 [expr {[track $net]-0.28}] $x2 [expr {[track $net]+0.28}]
        set span_of($net) [list $x1 $x2]
    }
}

# crossings of different nets on one layer
foreach a $verticals {
    foreach b $verticals {
        lassign $a la na xa ya1 ya2
        lassign $b lb nb xb yb1 yb2
        if {$la ne $lb || $na eq $nb || abs($xa - $xb) >= 0.42} { continue }
        if {$ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} { error "$la of $na and $nb too close at x $xa and $xb" }
    }
}

# wells, rings and rails
set nring_left [expr {$slot_left - 0.6}]
set nring_right [expr {$row_right + 0.6}]
rect nwell [expr {$nring_left - 0.3}] [expr {$nring_bottom - 0.3}] [expr {$nring_right + 0.3}] [expr {$nring_top + 0.3}]
ring nsubdiffcont nsubdiff $nring_left $nring_bottom $nring_right $nring_top
rail [expr {$nring_left + 0.31}] [expr {$nring_top - 0.17}] [expr {$nring_right - 0.31}] $nring_top
rect metal1 [expr {$nring_left + 0.28}] [expr {$nring_top - 0.23}] [expr {$nring_right - 0.28}] [expr {$nring_top + 1.8}]
ring psubdiffcont psubdiff 0 0 $pring_right $pring_top
rail 0.31 0 [expr {$pring_right - 0.31}] 0.17
rail 0.31 [expr {$pring_top - 0.17}] [expr {$pring_right - 0.31}] $pring_top
rect metal3 [expr {$slot_left}] [expr {$plate_strip - 0.3}] $row_right [expr {$plate_strip + 0.3}]
rail 0 0.31 0.17 [expr {$pring_top - 0.31}]
rail [expr {$pring_right - 0.17}] 0.31 $pring_right [expr {$pring_top - 0.31}]
# one closed metal1 frame over the ring, so the edges' metal meets without gaps at the corners
rect metal1 -0.03 -0.06 [expr {$pring_right + 0.03}] $vss_rail_top
rect metal1 -0.03 [expr {$pring_top - 0.23}] [expr {$pring_right + 0.03}] [expr {$pring_top + 0.06}]
rect metal1 -0.03 -0.06 0.2 [expr {$pring_top + 0.06}]
rect metal1 [expr {$pring_right - 0.2}] -0.06 [expr {$pring_right + 0.03}] [expr {$pring_top + 0.06}]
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
        vdd { tag vdd metal1 [expr {$nring_left + 0.4}] $nring_top [expr {$nring_left + 1.4}] [expr {$nring_top + 0.4}] $number }
        vss { tag vss metal1 0.4 0 1.4 0.5 $number }
        default {
            lassign $span_of($net) x1 x2
            set x [expr {$net in $left_ports ? $x1 : $x2 - 0.5}]
            tag $net metal3 $x [expr {[track $net]-0.2}] [expr {$x + 0.5}] [expr {[track $net]+0.2}] $number
        }
    }
}
foreach net {vbp vbn p1_drain} {
    lassign $span_of($net) x1 x2
    tag $net metal3 $x1 [expr {[track $net]-0.2}] [expr {$x1 + 0.3}] [expr {[track $net]+0.2}]
}
set point [lindex [dict get $links n1_source/] 0]
tag n1_source metal2 [expr {[lindex $point 0]-0.1}] [expr {[lindex $point 1]-0.1}] [expr {[lindex $point 0]+0.1}] [expr {[lindex $point 1]+0.1}]

save tripsense_core
gds write tripsense_core.gds
puts [format "drawn tripsense_core, %.2f um by %.2f um, slots %.1f um, bias slot %.1f um" $pring_right [expr {$pring_top + 0.06}] $pitch $bias_pitch]
quit -noprompt
