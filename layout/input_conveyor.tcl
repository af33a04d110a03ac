# Drawn core of input_conveyor

# Devices: name model W L fingers {nets}
# W is the total over the fingers. MOS nets are D G S B, a resistor's are
# P M B (its fingers are snake segments drawn by the kit), a MIM's c0 c1.
# Conveyor nets carry the core's names (y is in, x is x1, z is v1).
# Each finger is drawn as its own device of W / fingers. M1 to M4 take two
# fingers for the common centroid and M7 and M8 two for interdigitation; the
# others keep every finger at 10 um or less (W 75 um as ten of 7.5 um).
set devices {
    MH   pfet_01v8      10   0.15  2  {vddc pd vdd vdd}
    M1   nfet_01v8_lvt  20   4     2  {d1 in tail1 vss}
    M2   nfet_01v8_lvt  20   4     2  {d2 x1 tail1 vss}
    M3   nfet_01v8_lvt  20   4     2  {a ys tail2 vss}
    M4   nfet_01v8_lvt  20   4     2  {mirror xs tail2 vss}
    M5   nfet_01v8      7    4     1  {tail1 vbn vss vss}
    M6   nfet_01v8      2    4     1  {tail2 vbn vss vss}
    M23  nfet_01v8_lvt  10   1     2  {a vcn d1 vss}
    M24  nfet_01v8_lvt  10   1     2  {mirror vcn d2 vss}
    M10  nfet_01v8_lvt  4    1     1  {vddc in ys vss}
    M11  nfet_01v8      1    4     1  {ys vbn vss vss}
    M12  nfet_01v8_lvt  4    1     1  {vddc x1 xs vss}
    M13  nfet_01v8      1    4     1  {xs vbn vss vss}
    M7   pfet_01v8_lvt  20   4     2  {m7 mirror vddc vddc}
    M8   pfet_01v8_lvt  20   4     2  {a mirror vddc vddc}
    M9   pfet_01v8_lvt  20   4     2  {mirror vfp m7 vddc}
    M18  pfet_01v8_lvt  16   4     2  {a vbpd s18 vddc}
    R18  res_high_po    0.35 200   8  {vddc s18 vss}
    M16  pfet_01v8_lvt  10   2     2  {b vfp a vddc}
    M17  nfet_01v8_lvt  2.5  2     1  {a vfn b vss}
    M19  nfet_01v8_lvt  4    4     1  {b vbnd s19 vss}
    R19  res_high_po    0.35 240   8  {s19 vss vss}
    MB   nfet_01v8      0.42 0.15  1  {b pd vss vss}
    M14  pfet_01v8_lvt  75   2.5   10 {x1 a vddc vddc}
    M15  nfet_01v8_lvt  16   5.1   2  {x1 b vss vss}
    CA   cap_mim_m3_1   20   20    1  {xa a}
    RA   res_high_po    0.35 110   8  {x1 xa vss}
    CB   cap_mim_m3_1   20   20    1  {xb b}
    RB   res_high_po    0.35 110   8  {x1 xb vss}
    MZA  nfet_01v8_lvt  10   1     1  {vddc x1 zs vss}
    MZS  nfet_01v8      1    4     1  {zs vbn vss vss}
    MZF  pfet_01v8      1    8     1  {zg vbp vddc vddc}
    MZD  nfet_01v8_lvt  0.42 12    1  {zg zg zs vss}
    M21  pfet_01v8_lvt  75   2.5   10 {zp a vddc vddc}
    M25  pfet_01v8_lvt  160  2     16 {v1 zs zp vddc}
    M26  nfet_01v8_lvt  80   2     8  {v1 zg zn vss}
    M22  nfet_01v8_lvt  16   5.1   2  {zn b vss vss}

    MN   nfet_01v8_lvt  1.5  14    1  {x1 vgn fb vpw}
    MP   pfet_01v8_lvt  9.63 14    1  {x1 vgp fb vnw}
}

# Ports in the schematic's order
set ports {in fb v1 vgn vgp vpw vnw pd vbn vbp vfn vfp vcn vbnd vbpd vdd vss}

# Placement, bottom first
# Each name takes the device's next finger, and NAME* is a shorted dummy of
# NAME's finger size. The array keeps M1 to M4 on one centroid: its upper
# row is M1 M2 M3 M4 and its lower row M4 M3 M2 M1.
set array {
    lower {M1* M4 M3 M2 M1 M1*}
    upper {M1* M1 M2 M3 M4 M1*}
}
set rows {
    nmos {
        {own {} {M5 M6 M11 M13 MZS M19 MB M10 M12 M17 MZD}}
        {own {} {M23 M23 M24 M24 M15 M15 M22 M22 M26 M26 M26 M26 M26 M26 M26 M26 MZA}}
    }
    passive {
        {own {} {CA RA CB RB R18 R19}}
    }
    mirror {
        {nwell vddc {M7* M7 M8 M7 M8 M7* M9 M9}}
        {own {} {MH MH M18 M18 M16 M16 MZF}}
        {dnwell vdd {MN}}
        {own {} {MP}}
    }
    stage {
        {own {} {M14 M14 M14 M14 M14 M14 M14 M14 M14 M14 M21 M21 M21 M21 M21 M21 M21 M21 M21 M21}}
        {own {} {M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25 M25}}
    }
}

# Rules and pitches in um
set rule {
    gap_n 0.4  gap_p 1.4  gap_passive 2.0  gap_group 2.0  gap_dnwell 4.6
    ring_clear 0.7  dnwell_clear 2.6
    strap_m2 0.26  strap_m4 0.4  space_m2 0.16  space_m4 0.3
    track 0.4  pitch 0.9  channel_margin 1.0
    spine 0.4  spine_pitch 1.0
    jog_below 0.9  bend 0.364
}

set top input_conveyor

# Start from an empty folder
# Magic would load an old top cell from disk and draw over it.
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc setbox {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

# Draw via1 with its metal stretched along the wire
proc via1 {x y {along v}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Bring a tap ring's li corner out to a via left of the ring
# Returns the via's x.
proc ring_pad {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint mcon
    set vx [expr {$x - 0.45}]
    rect m1 [expr {$vx - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
    via1 $vx $y h
    return $vx
}

# Read a generated cell's shapes, in um, by layer
proc shapes {name} {
    global top
    load $name -silent
    save $name
    load $top -silent
    set channel [open $name.mag r]
    set scale 0.01
    set layer ""
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $channel
    return $result
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Merge touching rectangles into shapes, returned as bounding boxes
proc merge {rects} {
    set groups {}
    foreach r $rects {
        set joined [list $r]
        set rest {}
        foreach g $groups {
            set touch 0
            foreach a $g {
                foreach b $joined {
                    lassign $a ax1 ay1 ax2 ay2
                    lassign $b bx1 by1 bx2 by2
                    if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} { set touch 1 }
                }
            }
            if {$touch} { set joined [concat $joined $g] } else { lappend rest $g }
        }
        set groups [concat $rest [list $joined]]
    }
    return [lmap g $groups { bounds $g }]
}

# Generate one finger with the kit's device procedure
# Returns the cell name, its bounds and its terminals relative to its origin.
# A MOS terminal is {layer x y1 y2}; the strap leaves at y2 for a row that
# routes up and at y1 for one that routes down.
array set made {}
proc finger {model w l segments guard dir} {
    global made
    set key [list $model $w $l $segments $guard $dir]
    if {[info exists made($key)]} { return $made($key) }
    switch -glob $model {
        *fet* {
            set top [expr {$dir eq "up"}]
            set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 \
                guard $guard topc $top botc [expr {!$top}] full_metal 1]
        }
        res_high_po {
            # Lengthen the segments for the bends
            # LVS reads an eight-segment snake 2.55 um short of its drawn
            # length, so each of its seven bends gets the bend rule back. The
            # shortfall does not scale with the bends (3.41 um for four
            # segments), so refit the rule if the segment count changes.
            set segment [expr {($l + ($segments - 1) * [dict get $::rule bend]) / $segments}]
            set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w \
                l [grid $segment] nx $segments snake 1 guard 1 full_metal 1]
        }
        cap_mim_m3_1 {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        }
    }
    set s [shapes $name]
    set all {}
    dict for {layer rects} $s {
        if {$layer ni {checkpaint properties}} { set all [concat $all $rects] }
    }
    set info [dict create name $name bounds [bounds $all]]
    switch -glob $model {
        *fet* {
            set metal [merge [concat [dict get $s metal1] [dict get $s viali]]]
            set gates {}
            set stripes {}
            foreach m $metal {
                lassign $m x1 y1 x2 y2
                if {$y2 - $y1 > $x2 - $x1} { lappend stripes $m } else { lappend gates $m }
            }
            set stripes [lsort -real -index 0 $stripes]
            if {[llength $stripes] != 2 || [llength $gates] != 1} {
                error "finger $model: found [llength $stripes] stripes and [llength $gates] gates"
            }
            dict set info S [lindex $stripes 0]
            dict set info D [lindex $stripes 1]
            dict set info G [lindex $gates 0]
            if {$guard} {
                set li {}
                foreach layer {locali psubdiffcont nsubdiffcont} {
                    if {[dict exists $s $layer]} { set li [concat $li [dict get $s $layer]] }
                }
                dict set info ring [bounds $li]
            }
        }
        res_high_po {
            set ends [lsort -real -index 0 [dict get $s xpolycontact]]
            dict set info P [lindex $ends 0]
            dict set info M [lindex $ends end]
            set li [concat [dict get $s locali] [dict get $s psubdiffcont]]
            dict set info ring [bounds $li]
        }
        cap_mim_m3_1 {
            set plates [merge [concat [dict get $s metal4] [dict get $s mimcapcontact] [dict get $s via3]]]
            set plates [lsort -real -index 0 $plates]
            dict set info c0 [lindex $plates 0]
            dict set info c1 [lindex $plates end]
        }
    }
    set made($key) $info
    return $info
}

# Device table lookup
array set device {}
array set used {}
foreach {name model w l fingers nets} $devices {
    set device($name) [list $model $w $l $fingers $nets]
    set used($name) 0
}

# Straps wait for their channel: {net layer x y}
array set straps {}
set count 0
set plates {}

proc strap {channel net layer x y} {
    global straps
    lappend straps($channel) [list $net $layer $x $y]
}

# Place one finger and queue its straps
# Returns the finger's right edge.
proc place {item x y guard dir channel} {
    global device used rule count
    set dummy [string match *\\* $item]
    set name [string trimright $item *]
    lassign $device($name) model w l fingers nets
    if {$model in {res_high_po cap_mim_m3_1}} {
        set info [finger $model $w $l $fingers $guard $dir]
    } else {
        set info [finger $model [expr {double($w) / $fingers}] $l 1 $guard $dir]
    }
    if {$dummy} {
        set body [lindex $nets 3]
        set nets [list $body $body $body $body]
    } else {
        incr used($name)
    }
    lassign [dict get $info bounds] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1 + ($guard || $model eq "res_high_po" ? 0.7 : 0.0)}]
    set oy [expr {$dir eq "up" ? $y - $by1 : $y - $by2}]
    box [grid $ox]um [grid $oy]um [grid $ox]um [grid $oy]um
    getcell [dict get $info name] child 0 0 parent [grid $ox]um [grid $oy]um
    identify [string tolower $name]_[incr count]
    set right [expr {$ox + $bx2}]

    switch -glob $model {
        *fet* {
            lassign $nets drain gate source body
            foreach {pin net} [list S $source D $drain] {
                lassign [dict get $info $pin] x1 y1 x2 y2
                set cx [expr {$ox + ($x1 + $x2) / 2}]
                set cy [expr {$dir eq "up" ? $oy + $y2 - 0.18 : $oy + $y1 + 0.18}]
                via1 $cx $cy v
                strap $channel $net m2 $cx $cy
            }
            lassign [dict get $info G] x1 y1 x2 y2
            set gy [expr {$dir eq "up" ? $oy + $y1 + 0.13 : $oy + $y2 - 0.13}]
            if {$l < [dict get $rule jog_below]} {
                # Short gates leave sideways
                # The gate contact sits too close to both stripes for a
                # strap, so a metal1 jog takes it past the finger's edge.
                set gx [expr {$right + 0.35}]
                rect m1 [expr {$ox + $x1}] [expr {$gy - 0.13}] [expr {$gx + 0.18}] [expr {$gy + 0.13}]
                set right [expr {$gx + 0.35}]
            } else {
                set gx [expr {$ox + ($x1 + $x2) / 2}]
            }
            via1 $gx $gy h
            strap $channel $gate m2 $gx $gy
            if {$guard} {
                lassign [dict get $info ring] x1 y1 x2 y2
                set px [expr {$ox + $x1 + 0.085}]
                set py [expr {$dir eq "up" ? $oy + $y2 - 0.085 : $oy + $y1 + 0.085}]
                strap $channel $body m2 [ring_pad $px $py] $py
            }
        }
        res_high_po {
            lassign $nets plus minus body
            foreach {pin net} [list P $plus M $minus] {
                lassign [dict get $info $pin] x1 y1 x2 y2
                set cx [expr {$ox + ($x1 + $x2) / 2}]
                setbox [expr {$cx - 0.085}] [expr {$oy + $y1 + 0.2}] [expr {$cx + 0.085}] [expr {$oy + $y2 - 0.2}]
                sky130::mcon_draw vert
                set cy [expr {$oy + $y2 - 0.45}]
                via1 $cx $cy v
                strap $channel $net m2 $cx $cy
            }
            lassign [dict get $info ring] x1 y1 x2 y2
            set px [expr {$ox + $x1 + 0.085}]
            set py [expr {$oy + $y2 - 0.085}]
            strap $channel $body m2 [ring_pad $px $py] $py
        }
        cap_mim_m3_1 {
            foreach pin {c0 c1} net $nets {
                lassign [dict get $info $pin] x1 y1 x2 y2
                set cx [expr {$ox + ($x1 + $x2) / 2}]
                set cy [expr {$oy + $y2 - 0.3}]
                strap $channel $net m4 $cx $cy
            }
            lappend ::plates [list [expr {$ox + $bx1 - 0.6}] [expr {$ox + $bx2 + 0.6}] [expr {$oy + $by1 - 0.6}] $channel]
        }
    }
    return $right
}

# Draw a substrate or n-well tap ring around a box and strap its corner
proc tap_ring {kind net box channel dir} {
    lassign $box x1 y1 x2 y2
    setbox $x1 $y1 $x2 $y2
    switch $kind {
        psub   { sky130::subconn_guard_draw }
        nwell  { sky130::nwell_draw }
        dnwell { sky130::deep_nwell_draw; set x1 [expr {$x1 - 0.03}]; set y1 [expr {$y1 - 0.03}]; set y2 [expr {$y2 + 0.03}] }
    }
    set py [expr {$dir eq "up" ? $y2 : $y1}]
    strap $channel $net m2 [ring_pad $x1 $py] $py
}

# Place one row of groups, every strap routed up
# Returns the row's top edge.
proc place_row {groups y channel} {
    global rule
    set x 0.0
    set ytop $y
    foreach group $groups {
        lassign $group kind net items
        switch $kind {
            own {
                foreach item $items {
                    set model [lindex $::device([string trimright $item *]) 0]
                    set right [place $item $x $y 1 up $channel]
                    if {[string match p* $model]} {
                        set gap [dict get $rule gap_p]
                    } elseif {[string match *fet* $model]} {
                        set gap [dict get $rule gap_n]
                    } else {
                        set gap [dict get $rule gap_passive]
                    }
                    set x [expr {$right + $gap}]
                }
                set ytop [expr {max($ytop, [row_top])}]
            }
            nwell - psub - dnwell {
                # Ring the group: a tap ring, or a deep n-well with its own ring
                if {$kind eq "dnwell"} {
                    lassign [list 1.5 [dict get $rule dnwell_clear] 1 [dict get $rule gap_dnwell] 1.5] margin clear deep after above
                } else {
                    lassign [list 0.4 [dict get $rule ring_clear] 0 [dict get $rule gap_p] 0.5] margin clear deep after above
                }
                set x0 [expr {$x + $margin}]
                set x [expr {$x0 + $clear}]
                set yb [expr {$y + $margin + $clear}]
                foreach item $items {
                    set right [place $item $x $yb $deep up $channel]
                    set x [expr {$right + [dict get $rule gap_n]}]
                }
                set x1 [expr {$x - [dict get $rule gap_n] + $clear}]
                set y1 [expr {[row_top] + $clear}]
                tap_ring $kind $net [list $x0 [expr {$y + $margin}] $x1 $y1] $channel up
                set x [expr {$x1 + $margin + $after}]
                set ytop [expr {max($ytop, $y1 + $above)}]
            }
        }
        set x [expr {$x + [dict get $rule gap_group]}]
    }
    return $ytop
}

# Top edge of everything drawn so far
proc row_top {} {
    global top
    select top cell
    set values [box values]
    select clear
    return [expr {[lindex $values 3] * [cellscale]}]
}

proc cellscale {} {
    return [expr {1.0 / [magic::u2i 1]}]
}

# Nets that a row will strap into its channel
proc row_nets {items} {
    global device
    set nets {}
    foreach item $items {
        set name [string trimright $item *]
        set list [lindex $device($name) 4]
        if {[string match *\\* $item]} { set list [lrange $list 3 3] }
        foreach net $list { if {$net ni $nets} { lappend nets $net } }
    }
    return $nets
}

# Channels: {name bottom nets}
set channels {}
proc channel {name bottom nets} {
    global channels rule
    set top [expr {$bottom + 2 * [dict get $rule channel_margin] + [llength $nets] * [dict get $rule pitch]}]
    lappend channels [list $name $bottom [lsort $nets] $top]
    return $top
}

proc track_y {name net} {
    global channels rule
    foreach c $channels {
        lassign $c cname bottom nets
        if {$cname eq $name} {
            set index [lsearch -exact $nets $net]
            if {$index < 0} { error "channel $name has no track for $net" }
            return [expr {$bottom + [dict get $rule channel_margin] + ($index + 0.5) * [dict get $rule pitch]}]
        }
    }
    error "no channel $name"
}

# Start the top cell
load $top -silent
box 0 0 0 0

# Place the array: lower row routed down, upper row up, one ring around both
set clear [dict get $rule ring_clear]
set lowerNets [concat [row_nets [dict get $array lower]] vss]
set y [channel array_low 0.0 $lowerNets]
set ringBottom [expr {$y + 0.4}]
set yb [expr {$ringBottom + $clear}]

# Lower row, aligned at its top so its straps leave downwards
set x [expr {0.4 + $clear}]
set lowerTop 0
foreach item [dict get $array lower] {
    lassign $device([string trimright $item *]) model w l fingers
    set info [finger $model [expr {double($w) / $fingers}] $l 1 0 down]
    lassign [dict get $info bounds] bx1 by1 bx2 by2
    set lowerTop [expr {max($lowerTop, $by2 - $by1)}]
}
set lowerTop [expr {$yb + $lowerTop}]
foreach item [dict get $array lower] {
    set x [expr {[place $item $x $lowerTop 0 down array_low] + [dict get $rule gap_n]}]
}
set arrayRight [expr {$x - [dict get $rule gap_n] + $clear}]
set x [expr {0.4 + $clear}]
foreach item [dict get $array upper] {
    set x [expr {[place $item $x [expr {$lowerTop + 0.6}] 0 up array_high] + [dict get $rule gap_n]}]
}
set arrayRight [expr {max($arrayRight, $x - [dict get $rule gap_n] + $clear)}]
set ringTop [expr {[row_top] + $clear}]
tap_ring psub vss [list 0.4 $ringBottom $arrayRight $ringTop] array_high up
set upperNets [concat [row_nets [dict get $array upper]] vss]
set y [channel array_high [expr {$ringTop + 0.5}] $upperNets]

# Place the rows
foreach {name groups} $rows {
    set nets {}
    foreach group $groups {
        lassign $group kind net items
        foreach n [row_nets $items] { if {$n ni $nets} { lappend nets $n } }
        if {$net ne "" && $net ni $nets} { lappend nets $net }
    }
    set top_edge [place_row $groups $y $name]
    set y [channel $name [expr {$top_edge + 0.5}] $nets]
}

# Every finger of every device is placed
foreach {name model w l fingers nets} $devices {
    set expect [expr {$model eq "res_high_po" || $model eq "cap_mim_m3_1" ? 1 : $fingers}]
    if {$used($name) != $expect} { error "$name: placed $used($name) of $expect fingers" }
}

# Spines for nets in more than one channel
set right 0.0
select top cell
set right [expr {[lindex [box values] 2] * [cellscale]}]
select clear
array set reach {}
foreach c $channels {
    lassign $c cname bottom nets
    foreach net $nets { lappend reach($net) $cname }
}
set spineNets {}
foreach net [lsort [array names reach]] {
    if {[llength $reach($net)] > 1 || $net in $ports} { lappend spineNets $net }
}

# Place each spine near the middle of its straps
# A spine keeps clear of the other spines and of the MIM plates and their
# metal4 straps, which share its layer.
proc free {x y1 y2} {
    global taken plates channels rule
    foreach t $taken {
        lassign $t tx ty1 ty2
        if {$ty1 < $y2 + 0.5 && $y1 < $ty2 + 0.5 && abs($x - $tx) < [dict get $rule spine_pitch]} { return 0 }
    }
    foreach p $plates {
        lassign $p px1 px2 py1 name
        set py2 [lindex [lsearch -inline -index 0 $channels $name] 3]
        if {$py1 < $y2 && $y1 < $py2 && $x > $px1 && $x < $px2} { return 0 }
    }
    return 1
}

set taken {}
set spineX {}
set spineSpan {}
set longest [lsort -integer -decreasing -command {apply {{a b} {
    expr {[llength $::reach($a)] - [llength $::reach($b)]}
}}} $spineNets]
foreach net $longest {
    set xs {}
    foreach cname $reach($net) {
        if {![info exists straps($cname)]} { continue }
        foreach s $straps($cname) { if {[lindex $s 0] eq $net} { lappend xs [lindex $s 2] } }
    }
    if {[llength $xs] == 0} { set xs [list $right] }
    set xs [lsort -real $xs]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set ys {}
    foreach cname $reach($net) { lappend ys [track_y $cname $net] }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    for {set step 0} {$step < 1000} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {$x > 0.5 && [free $x $y1 $y2]} { break }
    }
    dict set spineX $net [grid $x]
    dict set spineSpan $net [list $y1 $y2]
    lappend taken [list $x $y1 $y2]
}

# Draw straps, checking their spacing within each channel
set w2 [dict get $rule strap_m2]
set w4 [dict get $rule strap_m4]
foreach c $channels {
    lassign $c cname bottom nets
    if {![info exists straps($cname)]} { continue }
    set list [lsort -real -index 2 $straps($cname)]
    set previous {}
    foreach s $list {
        lassign $s net layer x y
        foreach p $previous {
            lassign $p pnet player px
            set width [expr {$layer eq "m2" ? $w2 : $w4}]
            set space [dict get $rule [expr {$layer eq "m2" ? "space_m2" : "space_m4"}]]
            if {$player eq $layer && $pnet ne $net && abs($x - $px) < $width + $space} {
                error "channel $cname: straps of $pnet and $net too close at x = $x"
            }
        }
        lappend previous $s
        set ty [track_y $cname $net]
        if {$layer eq "m2"} {
            rect m2 [expr {$x - $w2 / 2}] [expr {min($y, $ty)}] [expr {$x + $w2 / 2}] [expr {max($y, $ty)}]
            via2 $x $ty
        } else {
            rect m4 [expr {$x - $w4 / 2}] [expr {min($y, $ty)}] [expr {$x + $w4 / 2}] [expr {max($y, $ty)}]
            via3 $x $ty
        }
    }
}

# Draw tracks out to the spines
set half [expr {[dict get $rule track] / 2}]
foreach c $channels {
    lassign $c cname bottom nets
    foreach net $nets {
        set xs {}
        if {[info exists straps($cname)]} {
            foreach s $straps($cname) { if {[lindex $s 0] eq $net} { lappend xs [lindex $s 2] } }
        }
        if {[dict exists $spineX $net]} { lappend xs [dict get $spineX $net] }
        if {[llength $xs] == 0} { continue }
        set ty [track_y $cname $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        rect m3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        if {[dict exists $spineX $net]} { via3 [dict get $spineX $net] $ty }
    }
}

# Draw spines and label the ports on them
set spineHalf [expr {[dict get $rule spine] / 2}]
foreach net $spineNets {
    set ys {}
    foreach cname $reach($net) { lappend ys [track_y $cname $net] }
    set sx [dict get $spineX $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m4 [expr {$sx - $spineHalf}] $y1 [expr {$sx + $spineHalf}] $y2
}
set order 1
foreach net $ports {
    # Label an unused port on a stub, so LVS reports it open
    if {![dict exists $spineX $net]} {
        puts "input_conveyor: port $net reaches no device"
        set sx [expr {$right + 2.0 + [llength $spineNets] * [dict get $rule spine_pitch]}]
        lappend spineNets $net
        dict set spineX $net $sx
        rect m4 [expr {$sx - $spineHalf}] 0 [expr {$sx + $spineHalf}] 1.0
        set y2 1.0
    } else {
        set sx [dict get $spineX $net]
        set ys {}
        foreach cname $reach($net) { lappend ys [track_y $cname $net] }
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    setbox [expr {$sx - $spineHalf}] [expr {$y2 - 0.3}] [expr {$sx + $spineHalf}] $y2
    label $net c metal4
    port make $order
    incr order
}

# Write the layout
select top cell
set values [box values]
puts "input_conveyor: [format %.1f [expr {([lindex $values 2] - [lindex $values 0]) * [cellscale]}]] x [format %.1f [expr {([lindex $values 3] - [lindex $values 1]) * [cellscale]}]] um"
select clear
save $top
gds write $top.gds
puts "input_conveyor: wrote [file join [pwd] $top.gds]"
quit -noprompt
