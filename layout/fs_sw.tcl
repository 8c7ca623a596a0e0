# fs_sw: draws the six switch cells in Magic and writes build/gds/CELL.gds (FS_SW_CELLS picks some)

# driver copies, switch fingers a side and their width, latch-load padding a side, switch-gate padding a side,
# MIM side, whether src's spine runs up to the MIM's place without one (b1: the spine alone is the pad it needs),
# and the keep-alive sink's gate lengths a side (in series)
set cells {
    fs_sw_u  {k 8 ns 16 wf 1.68 nq 0 ng 20 cap 7.35 stub 0 ka {6}}
    fs_sw_b4 {k 4 ns 8  wf 1.68 nq 5 ng 11 cap 4.93 stub 0 ka {12}}
    fs_sw_b3 {k 2 ns 4  wf 1.68 nq 7 ng 5 cap 3.14 stub 0 ka {6}}
    fs_sw_b2 {k 1 ns 2  wf 1.68 nq 9 ng 0 cap 1.80 stub 0 ka {6}}
    fs_sw_b1 {k 1 ns 2  wf 0.84 nq 9 ng 1 cap 0    stub 1 ka {6}}
    fs_sw_b0 {k 1 ns 1  wf 0.84 nq 9 ng 2 cap 0    stub 0 ka {6}}
}

# one height for all six, so the cells abut in a row
set cell_height 78.0
set ports {vdda vss q qb vsw vcs src outp outn vbn}
# Metal-3 spines, each only as long as its connections. gp and gn (56 kohm nodes in b0) get theirs right of the
# rows, beside the resistors, so their wiring stays short, with vdda between them; src is the last on the left
# for the MIM's plate. The keep-alive sinks stand under t's, vbn's and the empty slot, clear of q's and qb's, whose
# load the latch sees.
set left_spines {vsw vcs outp outn t vbn - q qb vss src}
set right_spines {gp vdda gn}
set spine_pitch 1.0
set spine_width 0.5
set row_x0 [expr {[llength $left_spines] * $spine_pitch + 1.5}]
# periods of the switch row (two switch and two cascode fingers a side each) in one row
set periods_per_row 8
# xp and xn's capacitance sets the off cascode's slow tail after a step (C nVt / t into the load). In the switch
# rows their tracks lie below the strip and src's, outp's and outn's above, so that neighbouring columns' risers
# never run side by side.
set track_pitch 1.0
set gate_pitch 0.75

proc um {v} { return "[format %.3f $v]um" }
# paints nothing in a dry run, which only measures the rows
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} { return }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc spine_x {net} {
    global left_spines right_spines spine_pitch right_x0
    set i [lsearch -exact $left_spines $net]
    if {$i >= 0} { return [expr {0.5 + $i * $spine_pitch + $spine_pitch / 2.0}] }
    set i [lsearch -exact $right_spines $net]
    if {$i >= 0} { return [expr {$right_x0 + $i * $spine_pitch}] }
    error "no spine for $net"
}
proc has_spine {net} { return [dict exists $::spined $net] }

# via stacks: metal-1 or metal-2 up to a metal-3 spine
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc to_spine {net layer y} {
    if {$::dry} { return }
    dict lappend ::spine_ys $net $y
    set x [spine_x $net]
    if {$layer eq "metal1"} { via1_at $x $y }
    via2_at $x $y
}
# a horizontal track over [x1, x2], stretched to its spine if it has one
proc track {net layer y x1 x2} {
    if {[has_spine $net]} {
        set x1 [expr {min($x1, [spine_x $net] - 0.16)}]
        set x2 [expr {max($x2, [spine_x $net] + 0.16)}]
    }
    rect $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    if {!$::dry && ![dict exists $::track_at $net]} { dict set ::track_at $net [list $layer $x1 $y] }
    if {[has_spine $net]} { to_spine $net $layer $y }
}

# A row of islands of fingers, one diffusion strip an island, its lowest part at ybase. An island is a list of
# column nets and fingers {gate net, gate type, length} in turn; {- dummy length} is a dummy poly past the strip.
# Column nets run on metal-2 tracks over the strip, gate nets on metal-1 tracks above and below; a gate is
# contacted at each end where its net has a track. The outermost track, vss, lies over a substrate tap.
# Returns {top xend}.
proc draw_row {ybase w islands coltracks toptracks bottracks} {
    global row_x0 track_pitch gate_pitch
    set gatenets {}
    foreach island $islands {
        foreach item $island {
            if {[llength $item] == 3 && [lindex $item 0] ne "-"} { lappend gatenets [lindex $item 0] }
        }
    }
    set toptracks [lmap n $toptracks {expr {$n eq "vss" || $n in $gatenets ? $n : [continue]}}]
    set bottracks [lmap n $bottracks {expr {$n eq "vss" || $n in $gatenets ? $n : [continue]}}]

    # vertical plan, relative to the strip's bottom, then moved up to ybase
    set n [llength $coltracks]
    set band [expr {($n - 1) / 2.0 * $track_pitch + 0.13}]
    set yc [expr {$w / 2.0}]
    set ypc_top [expr {$w + 0.3}]
    set ypc_bot -0.3
    set yt [expr {max($yc + $band + 0.4, $ypc_top + 0.3)}]
    set yb [expr {min($yc - $band - 0.4, $ypc_bot - 0.3)}]
    set lowest [expr {[llength $bottracks] ? $yb - ([llength $bottracks] - 1) * $gate_pitch - 0.35 : $yc - $band - 0.2}]
    set y0 [expr {$ybase - $lowest}]
    set yc [expr {$y0 + $yc}]
    set ypc_top [expr {$y0 + $ypc_top}]
    set ypc_bot [expr {$y0 + $ypc_bot}]
    set yt [expr {$y0 + $yt}]
    set yb [expr {$y0 + $yb}]
    set ytrack [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict set ytrack [lindex $coltracks $i] [expr {$yc + ($i - ($n - 1) / 2.0) * $track_pitch}]
    }
    set ytop [dict create]
    set ybot [dict create]
    foreach net $toptracks { dict set ytop $net $yt; set yt [expr {$yt + $gate_pitch}] }
    foreach net $bottracks { dict set ybot $net $yb; set yb [expr {$yb - $gate_pitch}] }
    set both [llength $bottracks]
    set poly_bot [expr {$both ? $ypc_bot - 0.165 : $y0 - 0.13}]
    set poly_top [expr {[llength $toptracks] ? $ypc_top + 0.165 : $y0 + $w + 0.13}]

    set x $row_x0
    set ndum 0
    set colx [dict create]
    set gatex [dict create]
    foreach island $islands {
        set first 1
        set after_dummy 0
        set prev_tight 0
        foreach item $island {
            if {[lindex $item 0] eq "-"} {
                set x [expr {$x + 0.3}]
                rect poly $x $poly_bot [expr {$x + [lindex $item 2]}] $poly_top
                # tied to vss, top and bottom in turn (a floating dummy leaves the operating point singular)
                set xg [expr {$x + [lindex $item 2] / 2.0}]
                if {$ndum % 2 == 0 || !$both} {
                    set ypc $ypc_top
                    set ty [dict get $ytop vss]
                } else {
                    set ypc $ypc_bot
                    set ty [dict get $ybot vss]
                }
                incr ndum
                rect poly [expr {$xg - 0.135}] [expr {$ypc - 0.165}] [expr {$xg + 0.135}] [expr {$ypc + 0.165}]
                rect pc [expr {$xg - 0.085}] [expr {$ypc - 0.085}] [expr {$xg + 0.085}] [expr {$ypc + 0.085}]
                rect locali [expr {$xg - 0.085}] [expr {min($ypc, $ty) - 0.165}] [expr {$xg + 0.085}] [expr {max($ypc, $ty) + 0.165}]
                rect viali [expr {$xg - 0.085}] [expr {$ty - 0.085}] [expr {$xg + 0.085}] [expr {$ty + 0.085}]
                set x [expr {$x + [lindex $item 2]}]
                set first 0
                set after_dummy 1
                set prev_tight 0
            } elseif {[llength $item] == 1} {
                # column: contacts, local interconnect, landing for the track; src's and the outputs' columns sit
                # 0.09 um from their gates (xp's and xn's keep 0.2: the lvt implant's spacing to the switch)
                set tight [expr {$item in {src outp outn}}]
                if {!$first} { set x [expr {$x + ($tight && !$after_dummy ? 0.09 : 0.2)}] }
                set first 0
                set after_dummy 0
                set xcol [expr {$x + 0.085}]
                if {![info exists xfirst]} { set xfirst $xcol }
                set xlast $xcol
                set ny [expr {int(($w - 0.34) / 0.34) + 1}]
                set half [expr {($ny - 1) * 0.17}]
                for {set j 0} {$j < $ny} {incr j} {
                    set cy [expr {$yc + ($j - ($ny - 1) / 2.0) * 0.34}]
                    rect ndc [expr {$xcol - 0.085}] [expr {$cy - 0.085}] [expr {$xcol + 0.085}] [expr {$cy + 0.085}]
                }
                rect locali [expr {$xcol - 0.085}] [expr {$yc - $half - 0.165}] [expr {$xcol + 0.085}] [expr {$yc + $half + 0.165}]
                rect viali [expr {$xcol - 0.085}] [expr {$yc - 0.085}] [expr {$xcol + 0.085}] [expr {$yc + 0.085}]
                set ty [dict get $ytrack $item]
                rect metal1 [expr {$xcol - 0.13}] [expr {min($yc - 0.2, $ty)}] [expr {$xcol + 0.13}] [expr {max($yc + 0.2, $ty)}]
                via1_at $xcol $ty
                dict lappend colx $item $xcol
                set x [expr {$x + 0.17}]
                set prev_tight $tight
            } else {
                lassign $item gnet gtype l
                set x [expr {$x + ($prev_tight ? 0.09 : 0.2)}]
                set prev_tight 0
                set xg [expr {$x + $l / 2.0}]
                dict lappend gatex $gnet $xg
                rect poly $x $poly_bot [expr {$x + $l}] $poly_top
                rect $gtype $x $y0 [expr {$x + $l}] [expr {$y0 + $w}]
                foreach {ypc tracks} [list $ypc_top $ytop $ypc_bot $ybot] {
                    if {![dict exists $tracks $gnet]} { continue }
                    rect poly [expr {$xg - 0.135}] [expr {$ypc - 0.165}] [expr {$xg + 0.135}] [expr {$ypc + 0.165}]
                    rect pc [expr {$xg - 0.085}] [expr {$ypc - 0.085}] [expr {$xg + 0.085}] [expr {$ypc + 0.085}]
                    set ty [dict get $tracks $gnet]
                    rect locali [expr {$xg - 0.085}] [expr {min($ypc, $ty) - 0.165}] [expr {$xg + 0.085}] [expr {max($ypc, $ty) + 0.165}]
                    rect viali [expr {$xg - 0.085}] [expr {$ty - 0.085}] [expr {$xg + 0.085}] [expr {$ty + 0.085}]
                }
                set x [expr {$x + $l}]
            }
        }
        rect ndiff [expr {$xfirst - 0.145}] $y0 [expr {$xlast + 0.145}] [expr {$y0 + $w}]
        unset xfirst
        set x [expr {$x + 0.06 + 0.3 + 0.06}]
    }
    set xend [expr {$x + 0.3}]

    # metal-2 column tracks; a track with no column keeps its place
    dict for {net ty} $ytrack {
        if {![dict exists $colx $net]} { continue }
        set xs [dict get $colx $net]
        track $net metal2 $ty [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
    }
    # metal-1 gate tracks; vss over a substrate tap along the row
    foreach tracks [list $ytop $ybot] {
        dict for {net ty} $tracks {
            if {$net eq "vss"} {
                track vss metal1 $ty [expr {$row_x0 - 1.5}] $xend
                if {!$::dry} { lappend ::vss_tracks $ty }
                # tap contacts along the strip, metal contacts left of the first gate only
                rect psd [expr {$row_x0 - 1.5}] [expr {$ty - 0.2}] $xend [expr {$ty + 0.2}]
                for {set xt [expr {$row_x0 - 1.3}]} {$xt < $xend - 0.4} {set xt [expr {$xt + 0.4}]} {
                    rect psc $xt [expr {$ty - 0.085}] [expr {$xt + 0.17}] [expr {$ty + 0.085}]
                    if {$xt < $row_x0 - 0.3} {
                        rect viali $xt [expr {$ty - 0.085}] [expr {$xt + 0.17}] [expr {$ty + 0.085}]
                    }
                }
                rect locali [expr {$row_x0 - 1.5}] [expr {$ty - 0.085}] $xend [expr {$ty + 0.085}]
            } else {
                set xs [dict get $gatex $net]
                track $net metal1 $ty [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
            }
        }
    }
    return [list [expr {$yt - $gate_pitch + 0.35}] $xend]
}

# fingers: switch gate, lvt cascode, dummy poly
proc sw {net} { return [list $net nfet 0.15] }
proc cs {} { return [list vcs nfetlvt 0.15] }
proc dm {} { return [list - dummy 0.15] }

# the transistor rows, bottom up; returns {top right}
proc draw_rows {spec} {
    global periods_per_row
    dict with spec {}
    set y 1.0
    set xright 0

    # switch rows: src gp xp cs outp cs xp gp src gn xn cs outn cs xn gn src, 0.84 um of width a unit (fingers of
    # wf), dummies at both ends; b0's one finger a side is half a period in two islands. vcs's track lies between
    # gp's and gn's, which swing in opposite ways.
    set rows {}
    if {$ns == 1} {
        lappend rows [list [list [dm] src [sw gp] xp [cs] outp [dm]] [list [dm] outn [cs] xn [sw gn] src [dm]]]
    }
    for {set periods [expr {$ns / 2}]} {$periods > 0} {incr periods -$periods_per_row} {
        set island [list [dm] src]
        for {set i 0} {$i < min($periods, $periods_per_row)} {incr i} {
            lappend island [sw gp] xp [cs] outp [cs] xp [sw gp] src [sw gn] xn [cs] outn [cs] xn [sw gn] src
        }
        lappend rows [list [concat $island [list [dm]]]]
    }
    foreach islands $rows {
        lassign [draw_row $y $wf $islands {vss xn xp src outp outn} {gp vcs gn vss} {gn vcs gp vss}] y xr
        set xright [expr {max($xright, $xr)}]
        set y [expr {$y + 0.6}]
    }

    # switch-gate padding, 0.42/0.15 fingers, gp's contacted above and gn's below: it sets each cell's switch
    # delay to b2's, the slowest drive, counted against the extraction
    if {$ng > 0} {
        set island [list [dm] vss]
        for {set i 0} {$i < $ng} {incr i} { lappend island [list gp nfet 0.15] vss [list gn nfet 0.15] vss }
        lassign [draw_row $y 0.42 [list [concat $island [list [dm]]]] {vss} {gp vss} {gn vss}] y xr
        set xright [expr {max($xright, $xr)}]
        set y [expr {$y + 0.6}]
    }

    # driver pair, ABBA, dummies at both ends
    set a [list q nfet 0.15]
    set b [list qb nfet 0.15]
    if {$k == 1} {
        set island [list [dm] gp $a t $b gn [dm]]
    } else {
        set island [list [dm] gp]
        for {set i 0} {$i < $k / 2} {incr i} { lappend island $a t $b gn $b t $a gp }
        lappend island [dm]
    }
    lassign [draw_row $y 0.42 [list $island] {gn t gp} {q qb vss} {qb q vss}] y xr
    set xright [expr {max($xright, $xr)}]
    set y [expr {$y + 0.6}]

    # latch-load padding, gates contacted at one end: q's above, qb's below
    if {$nq > 0} {
        set island [list vss]
        for {set i 0} {$i < $nq} {incr i} { lappend island $a vss $b vss }
        lassign [draw_row $y 0.42 [list $island] {vss} {q vss} {qb vss}] y xr
        set xright [expr {max($xright, $xr)}]
        set y [expr {$y + 0.6}]
    }

    # tail, l=1 as the replica's copy
    set island [list vss]
    for {set i 0} {$i < $k} {incr i} {
        lappend island [list vsw nfet 1.0] [expr {$i % 2 == 0 ? "t" : "vss"}]
    }
    lassign [draw_row $y 1.0 [list $island] {t vss} {vsw vss} {}] y xr
    set xright [expr {max($xright, $xr)}]
    return [list $y $xright]
}

# One keep-alive sink: a column of series gates on a 0.42 um strip, its drain contacted at yb, each gate contacted
# on the side dir (-1 left, 1 right) and tied there by local interconnect. Returns {ytop pcs}.
proc sink_column {xc yb gates dir} {
    rect ndc [expr {$xc - 0.085}] [expr {$yb - 0.085}] [expr {$xc + 0.085}] [expr {$yb + 0.085}]
    rect locali [expr {$xc - 0.085}] [expr {$yb - 0.165}] [expr {$xc + 0.085}] [expr {$yb + 0.165}]
    set xg [expr {$xc + $dir * 0.51}]
    set y [expr {$yb + 0.285}]
    set pcs {}
    foreach l $gates {
        # series gates share the strip, poly spacing apart, with no contact between them
        if {[llength $pcs]} { set y [expr {$y + 0.21}] }
        rect poly [expr {$xc - 0.34}] $y [expr {$xc + 0.34}] [expr {$y + $l}]
        rect nfet [expr {$xc - 0.21}] $y [expr {$xc + 0.21}] [expr {$y + $l}]
        set yg [expr {$y + $l / 2.0}]
        set x1 [expr {min($xc, $xg - 0.165)}]
        set x2 [expr {max($xc, $xg + 0.165)}]
        rect poly $x1 [expr {$yg - 0.135}] $x2 [expr {$yg + 0.135}]
        rect pc [expr {$xg - 0.085}] [expr {$yg - 0.085}] [expr {$xg + 0.085}] [expr {$yg + 0.085}]
        lappend pcs $yg
        set y [expr {$y + $l}]
    }
    set yt [expr {$y + 0.285}]
    rect ndc [expr {$xc - 0.085}] [expr {$yt - 0.085}] [expr {$xc + 0.085}] [expr {$yt + 0.085}]
    rect ndiff [expr {$xc - 0.21}] [expr {$yb - 0.145}] [expr {$xc + 0.21}] [expr {$yt + 0.145}]
    return [list $yt $pcs]
}

# The keep-alive sinks: xp's column and xn's, left of the rows under t's and vbn's spines and the empty slot, where
# only the tracks of t and the nets left of it cross them. Their drains sit on the switch row's xp and xn tracks,
# each carried on metal 2 to its column, so the x nodes gain only that much wire. Between the columns a substrate
# tap (they are too tall for the rows' taps to reach) carries vss from their tops to the switch row's upper vss
# track; their gates reach vbn by a metal-1 track at src's track height, which is clear of the other tracks there.
proc draw_sinks {gates} {
    set xp [expr {[spine_x t] - 0.15}]
    set xt [expr {$xp + 0.68}]
    set xn [expr {$xt + 0.68}]
    set lo {}
    set hi {}
    set ends {}
    foreach net {xp xn} xc [list $xp $xn] dir {-1 1} {
        lassign [dict get $::track_at $net] layer xs yb
        rect metal2 [expr {$xc - 0.16}] [expr {$yb - 0.13}] [expr {$xs + 0.16}] [expr {$yb + 0.13}]
        rect viali [expr {$xc - 0.085}] [expr {$yb - 0.085}] [expr {$xc + 0.085}] [expr {$yb + 0.085}]
        via1_at $xc $yb
        lassign [sink_column $xc $yb $gates $dir] yt pcs
        # source to the tap's local interconnect
        set x1 [expr {min($xc, $xt) - 0.085}]
        set x2 [expr {max($xc, $xt) + 0.085}]
        rect locali $x1 [expr {$yt - 0.165}] $x2 [expr {$yt + 0.165}]
        lappend lo [expr {$yb - 0.145}]
        lappend hi [expr {$yt + 0.145}]
        lappend ends [list [expr {$xc + $dir * 0.51}] $pcs]
    }
    set lo [tcl::mathfunc::min {*}$lo]
    set hi [tcl::mathfunc::max {*}$hi]

    # tap, 0.27 um from each strip, and vss from the lowest vss track above the drains
    set yvss ""
    foreach ty $::vss_tracks {
        if {$ty > $lo + 1.0 && ($yvss eq "" || $ty < $yvss)} { set yvss $ty }
    }
    if {$yvss eq ""} { error "no vss track above the sinks' drains" }
    rect psd [expr {$xt - 0.2}] $lo [expr {$xt + 0.2}] $hi
    for {set y [expr {$lo + 0.3}]} {$y < $hi - 0.3} {set y [expr {$y + 2.0}]} {
        rect psc [expr {$xt - 0.085}] [expr {$y - 0.085}] [expr {$xt + 0.085}] [expr {$y + 0.085}]
    }
    set y1 [expr {min($lo, $yvss - 0.165)}]
    set y2 [expr {max($hi, $yvss + 0.165)}]
    rect locali [expr {$xt - 0.085}] $y1 [expr {$xt + 0.085}] $y2
    rect viali [expr {$xt - 0.085}] [expr {$yvss - 0.085}] [expr {$xt + 0.085}] [expr {$yvss + 0.085}]
    rect metal1 [expr {$xt - 0.16}] [expr {$yvss - 0.13}] [expr {[spine_x vss] + 0.16}] [expr {$yvss + 0.13}]

    # vbn
    set yvbn [expr {[lindex [dict get $::track_at xp] 2] + 1.0}]
    foreach e $ends {
        lassign $e xg pcs
        set a [tcl::mathfunc::min $yvbn {*}$pcs]
        set b [tcl::mathfunc::max $yvbn {*}$pcs]
        rect locali [expr {$xg - 0.085}] [expr {$a - 0.165}] [expr {$xg + 0.085}] [expr {$b + 0.165}]
        rect viali [expr {$xg - 0.085}] [expr {$yvbn - 0.085}] [expr {$xg + 0.085}] [expr {$yvbn + 0.085}]
    }
    track vbn metal1 $yvbn [expr {$xp - 0.67}] [expr {$xn + 0.67}]
}

proc place_res {kind x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell fs_sw_res_$kind child 0 0
}

proc draw_cell {name spec} {
    global cell_height ports left_spines right_spines spine_pitch spine_width root right_x0
    dict with spec {}
    # start from an empty cell, never from a .mag left by an earlier run
    file delete -force $name.mag
    load $name
    box values 0 0 0 0
    set ::spine_ys [dict create]
    set ::track_at [dict create]
    set ::vss_tracks {}
    set ::spined [dict create]
    foreach net [concat $ports gp gn t] { dict set ::spined $net 1 }
    # the sinks take xp and xn from the one switch row
    if {$ns / 2 > $::periods_per_row} { error "$name: more than one switch row" }

    # rows measured first, then drawn with the right spines past their end
    set ::dry 1
    set right_x0 100.0
    lassign [draw_rows $spec] y xright
    set right_x0 [expr {$xright + 1.0}]
    set ::dry 0
    lassign [draw_rows $spec] y xright
    if {$y > 56.0} { error "$name: rows reach $y um" }
    draw_sinks $ka

    # resistors right of the right spines: R2P and R2N alternate, R1 above on alternate sides
    set r2bot 1.0
    set r2top [expr {$r2bot + 55.04 + 2 * 2.16}]
    set r1bot [expr {$r2top + 1.5}]
    set r1top [expr {$r1bot + 9.14 + 2 * 2.16}]
    set rx [expr {$right_x0 + [llength $right_spines] * $spine_pitch + 0.5}]
    set xs {}
    for {set i 0} {$i < 2 * $k} {incr i} { lappend xs [expr {$rx + $i * 1.5}] }
    set ir 0
    foreach xr $xs {
        place_res r2 $xr [expr {($r2bot + $r2top) / 2.0}]
        # gp ends to a metal-2 bar, gn ends down to a metal-1 bar, top ends to h
        if {$ir % 2 == 0} {
            via1_at $xr [expr {$r2bot + 0.3}]
        } else {
            rect metal1 [expr {$xr - 0.125}] 0.07 [expr {$xr + 0.125}] [expr {$r2bot + 0.3}]
        }
        rect metal1 [expr {$xr - 0.125}] [expr {$r2top - 0.3}] [expr {$xr + 0.125}] [expr {$r2top + 0.73}]
        if {($ir / 2) % 2 == $ir % 2} {
            place_res r1 $xr [expr {($r1bot + $r1top) / 2.0}]
            rect metal1 [expr {$xr - 0.125}] [expr {$r2top + 0.47}] [expr {$xr + 0.125}] [expr {$r1bot + 0.3}]
            rect metal1 [expr {$xr - 0.125}] [expr {$r1top - 0.3}] [expr {$xr + 0.125}] [expr {$r1top + 0.73}]
        }
        incr ir
    }
    set xrr [expr {[lindex $xs end] + 0.2}]
    track gp metal2 [expr {$r2bot + 0.3}] [expr {[lindex $xs 0] - 0.2}] $xrr
    track gn metal1 0.2 [expr {[lindex $xs 1] - 0.2}] $xrr
    rect metal1 [expr {[lindex $xs 0] - 0.2}] [expr {$r2top + 0.47}] $xrr [expr {$r2top + 0.73}]
    track vdda metal1 [expr {$r1top + 0.6}] [expr {[lindex $xs 0] - 0.2}] $xrr

    # src pad: MIM above the rows, vss on the top plate, src on the bottom plate
    if {$cap > 0} {
        set cx0 [expr {[spine_x src] + 1.0}]
        set cy0 [expr {$y + 1.0}]
        rect metal3 [expr {[spine_x src] - $spine_width / 2}] $cy0 [expr {$cx0 + $cap + 0.3}] [expr {$cy0 + $cap + 0.6}]
        rect mimcap [expr {$cx0 + 0.15}] [expr {$cy0 + 0.3}] [expr {$cx0 + 0.15 + $cap}] [expr {$cy0 + 0.3 + $cap}]
        rect mimcc [expr {$cx0 + 0.35}] [expr {$cy0 + 0.5}] [expr {$cx0 + $cap - 0.05}] [expr {$cy0 + $cap + 0.1}]
        rect metal4 [expr {[spine_x vss] - 0.3}] [expr {$cy0 + 0.3}] [expr {$cx0 + $cap + 0.15}] [expr {$cy0 + $cap + 0.3}]
        rect via3 [expr {[spine_x vss] - 0.16}] [expr {$cy0 + 0.5}] [expr {[spine_x vss] + 0.16}] [expr {$cy0 + 0.82}]
        dict lappend ::spine_ys vss [expr {$cy0 + 0.66}]
        dict lappend ::spine_ys src [expr {$cy0 + 0.3}]
        if {$cx0 + $cap + 0.6 > $right_x0 - 0.5} { error "$name: the MIM reaches the right spines" }
    } elseif {$stub} {
        dict lappend ::spine_ys src [expr {$y + 1.3}]
    }

    # spines and port labels
    dict for {net ys} $::spine_ys {
        set x [spine_x $net]
        set ys [lsort -real $ys]
        rect metal3 [expr {$x - $spine_width / 2}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + $spine_width / 2}] [expr {[lindex $ys end] + 0.4}]
    }
    set i 1
    foreach net $ports {
        set x [spine_x $net]
        set y [lindex [lsort -real [dict get $::spine_ys $net]] 0]
        box values [um [expr {$x - $spine_width / 2}]] [um [expr {$y - 0.4}]] [um [expr {$x + $spine_width / 2}]] [um [expr {$y - 0.1}]]
        label $net c metal3
        port make $i
        incr i
    }
    # inner nets named for the benches' node probes (not ports)
    foreach net {gp gn xp xn} {
        lassign [dict get $::track_at $net] layer x y
        box values [um [expr {$x + 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.05}]]
        label $net c $layer
    }
    box values [um 0.0] [um -1.0] [um [expr {$xrr + 0.5}]] [um $cell_height]
    property FIXED_BBOX [box values]
    save $name
    gds write $root/build/gds/$name.gds
}

# resistor cells from the kit's generator, 0.35 um wide
set root [pwd]
set dry 0
file mkdir build/gds build/mag
cd build/mag
foreach {kind l} {r1 9.3 r2 55.2} {
    file delete -force fs_sw_res_$kind.mag
    load fs_sw_res_$kind
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w 0.35 l $l guard 0 nx 1]]
    save fs_sw_res_$kind
}

set only [expr {[info exists ::env(FS_SW_CELLS)] ? $::env(FS_SW_CELLS) : ""}]
foreach {name spec} $cells {
    if {$only ne "" && [lsearch -exact $only $name] < 0} { continue }
    draw_cell $name $spec
    puts "drew $name"
}
quit -noprompt
