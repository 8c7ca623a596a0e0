# fs_sw: draws the six switch cells (fs_sw_u, fs_sw_b4 .. fs_sw_b0) and writes build/gds/CELL.gds
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fs_sw.tcl

# cell contents: driver copies, switch fingers a side, latch-load padding a side, switch-gate padding a side, MIM side
set cells {
    fs_sw_u  {k 8 ns 64 nq 0 ng 0 cap 6.67}
    fs_sw_b4 {k 4 ns 32 nq 3 ng 0 cap 4.59}
    fs_sw_b3 {k 2 ns 16 nq 5 ng 0 cap 3.09}
    fs_sw_b2 {k 1 ns 8  nq 5 ng 0 cap 1.97}
    fs_sw_b1 {k 1 ns 4  nq 4 ng 4 cap 1.07}
    fs_sw_b0 {k 1 ns 2  nq 4 ng 6 cap 0}
}

# one height for all six, so the cells abut in a row
set cell_height 78.0
set ports {vdda vss q qb vsw vcs src outp outn}
# vertical metal-3 spines, one a net, left to right; src last so the MIM's bottom plate meets it
set spines {vdda h gp gn q qb vsw t vcs xp xn outp outn vss src}
set spine_pitch 1.0
set spine_width 0.5
set row_x0 [expr {[llength $spines] * $spine_pitch + 1.0}]
# periods of the switch row (two switch and two cascode fingers a side each) in one row
set periods_per_row 8

proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc spine_x {net} {
    global spines spine_pitch
    set i [lsearch -exact $spines $net]
    if {$i < 0} { error "no spine for $net" }
    return [expr {0.5 + $i * $spine_pitch + $spine_pitch / 2.0}]
}

# via stacks: metal-1 or metal-2 up to the metal-3 spine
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
    set x [spine_x $net]
    if {$layer eq "metal1"} { via1_at $x $y }
    via2_at $x $y
}

# A row of islands of fingers on one diffusion strip each. An island is a list: column net, then
# {gate net, gate type, length} and column net in turn. Column nets run on metal-2 tracks over the strip,
# gate nets on metal-1 tracks above and below (gates contacted at both ends), each track out to its spine.
# Returns the row's top.
proc draw_row {y0 w islands coltracks toptracks bottracks} {
    global row_x0
    set yc [expr {$y0 + $w / 2.0}]
    set n [llength $coltracks]
    set ytrack [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict set ytrack [lindex $coltracks $i] [expr {$yc + ($i - ($n - 1) / 2.0) * 0.5}]
    }
    set band [expr {($n - 1) / 2.0 * 0.5 + 0.13}]
    # gate contacts just off the strip, tracks past the column band
    set ypc_top [expr {$y0 + $w + 0.3}]
    set ypc_bot [expr {$y0 - 0.3}]
    set ytop [dict create]
    set ybot [dict create]
    set yt [expr {max($yc + $band + 0.4, $ypc_top + 0.3)}]
    foreach net $toptracks { dict set ytop $net $yt; set yt [expr {$yt + 0.5}] }
    set yb [expr {min($yc - $band - 0.4, $ypc_bot - 0.3)}]
    foreach net $bottracks { dict set ybot $net $yb; set yb [expr {$yb - 0.5}] }
    set xmax 0
    set x $row_x0
    set colx [dict create]
    foreach island $islands {
        set first 1
        foreach item $island {
            if {[lindex $item 0] eq "-"} {
                # dummy poly past the strip's end, no device
                set x [expr {$x + 0.2}]
                rect poly $x [expr {$ypc_bot - 0.165}] [expr {$x + [lindex $item 2]}] [expr {$ypc_top + 0.165}]
                set x [expr {$x + [lindex $item 2]}]
                set first 0
            } elseif {[llength $item] == 1} {
                # column: contacts, local interconnect, landing for the track
                if {!$first} { set x [expr {$x + 0.2}] }
                set first 0
                set xcol [expr {$x + 0.085}]
                if {![info exists xfirst]} { set xfirst $xcol }
                set xlast $xcol
                set ny [expr {$w > 0.8 ? 2 : 1}]
                for {set j 0} {$j < $ny} {incr j} {
                    set cy [expr {$ny == 1 ? $yc : $y0 + 0.33 + $j * ($w - 0.66)}]
                    rect ndc [expr {$xcol - 0.085}] [expr {$cy - 0.085}] [expr {$xcol + 0.085}] [expr {$cy + 0.085}]
                }
                rect locali [expr {$xcol - 0.085}] $y0 [expr {$xcol + 0.085}] [expr {$y0 + $w}]
                rect viali [expr {$xcol - 0.085}] [expr {$yc - 0.085}] [expr {$xcol + 0.085}] [expr {$yc + 0.085}]
                set ty [dict get $ytrack $item]
                rect metal1 [expr {$xcol - 0.13}] [expr {min($yc - 0.2, $ty)}] [expr {$xcol + 0.13}] [expr {max($yc + 0.2, $ty)}]
                via1_at $xcol $ty
                dict lappend colx $item $xcol
                set x [expr {$x + 0.17}]
            } else {
                lassign $item gnet gtype l
                set x [expr {$x + 0.2}]
                set xg [expr {$x + $l / 2.0}]
                rect poly $x [expr {$ypc_bot - 0.165}] [expr {$x + $l}] [expr {$ypc_top + 0.165}]
                rect $gtype $x $y0 [expr {$x + $l}] [expr {$y0 + $w}]
                foreach ypc [list $ypc_top $ypc_bot] tracks [list $ytop $ybot] {
                    rect poly [expr {$xg - 0.135}] [expr {$ypc - 0.165}] [expr {$xg + 0.135}] [expr {$ypc + 0.165}]
                    rect pc [expr {$xg - 0.085}] [expr {$ypc - 0.085}] [expr {$xg + 0.085}] [expr {$ypc + 0.085}]
                    set ty [dict get $tracks $gnet]
                    rect locali [expr {$xg - 0.085}] [expr {min($ypc, $ty) - 0.165}] [expr {$xg + 0.085}] [expr {max($ypc, $ty) + 0.165}]
                    rect viali [expr {$xg - 0.085}] [expr {$ty - 0.085}] [expr {$xg + 0.085}] [expr {$ty + 0.085}]
                }
                set x [expr {$x + $l}]
            }
        }
        # strip
        rect ndiff [expr {$xfirst - 0.145}] $y0 [expr {$xlast + 0.145}] [expr {$y0 + $w}]
        unset xfirst
        set x [expr {$x + 0.06 + 0.3 + 0.06}]
    }
    set xend [expr {$x + 0.3}]
    # metal-2 column tracks
    dict for {net ty} $ytrack {
        rect metal2 [expr {[spine_x $net] - 0.16}] [expr {$ty - 0.13}] [expr {[lindex [dict get $colx $net] end] + 0.13}] [expr {$ty + 0.13}]
        to_spine $net metal2 $ty
    }
    # metal-1 gate tracks; the outermost is vss over a substrate tap
    foreach tracks [list $ytop $ybot] {
        dict for {net ty} $tracks {
            rect metal1 [expr {[spine_x $net] - 0.16}] [expr {$ty - 0.13}] $xend [expr {$ty + 0.13}]
            to_spine $net metal1 $ty
            if {$net eq "vss"} {
                # tap contacts along the strip, metal contacts left of the first gate only
                rect psd [expr {$row_x0 - 1.5}] [expr {$ty - 0.2}] $xend [expr {$ty + 0.2}]
                for {set xt [expr {$row_x0 - 1.3}]} {$xt < $xend - 0.4} {set xt [expr {$xt + 0.4}]} {
                    rect psc $xt [expr {$ty - 0.085}] [expr {$xt + 0.17}] [expr {$ty + 0.085}]
                    if {$xt < $row_x0 - 0.3} {
                        rect viali $xt [expr {$ty - 0.085}] [expr {$xt + 0.17}] [expr {$ty + 0.085}]
                    }
                }
                rect locali [expr {$row_x0 - 1.5}] [expr {$ty - 0.085}] $xend [expr {$ty + 0.085}]
            }
        }
    }
    return [list [expr {$yt + 0.3}] $xend [expr {$yb + 0.3}]]
}

# Fingers: switch gate sw, cascode cs, dummy poly dm
proc sw {net} { return [list $net nfet 0.15] }
proc cs {} { return [list vcs nfetlvt 0.15] }
proc dm {} { return [list - dummy 0.15] }

proc draw_cell {name spec} {
    global cell_height spines ports row_x0 periods_per_row spine_width root
    dict with spec {}
    load $name
    box values 0 0 0 0

    # switch rows: src gp xp cs outp cs xp gp src gn xn cs outn cs xn gn src, dummies at both ends
    set y 3.0
    set xright 0
    set periods [expr {$ns / 2}]
    while {$periods > 0} {
        set p [expr {min($periods, $periods_per_row)}]
        set island [list [dm] src]
        for {set i 0} {$i < $p} {incr i} {
            lappend island [sw gp] xp [cs] outp [cs] xp [sw gp] src [sw gn] xn [cs] outn [cs] xn [sw gn] src
        }
        lappend island [dm]
        set r [draw_row [expr {$y + 3.0}] 0.42 [list $island] {outn xn src xp outp} {gp gn vcs vss} {gn gp vcs vss}]
        set y [lindex $r 0]
        set xright [expr {max($xright, [lindex $r 1])}]
        set periods [expr {$periods - $p}]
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
    set r [draw_row [expr {$y + 3.0}] 0.42 [list $island] {gn t gp} {q qb vss} {qb q vss}]
    set y [lindex $r 0]
    set xright [expr {max($xright, [lindex $r 1])}]

    # tail, l=1 as the replica's copy
    set island [list vss]
    for {set i 0} {$i < $k} {incr i} {
        lappend island [list vsw nfet 1.0] [expr {$i % 2 == 0 ? "t" : "vss"}]
    }
    set r [draw_row [expr {$y + 3.0}] 1.0 [list $island] {t vss} {vsw vss} {vsw vss}]
    set y [lindex $r 0]
    set xright [expr {max($xright, [lindex $r 1])}]

    # padding: switch gates, then latch load
    if {$nq + $ng > 0} {
        set island [list vss]
        for {set i 0} {$i < $ng} {incr i} { lappend island [list gp nfet 0.15] vss [list gn nfet 0.15] vss }
        for {set i 0} {$i < $nq} {incr i} { lappend island [list q nfet 0.15] vss [list qb nfet 0.15] vss }
        set r [draw_row [expr {$y + 3.0}] 0.42 [list $island] {vss} {gp gn q qb vss} {gn gp qb q vss}]
        set y [lindex $r 0]
        set xright [expr {max($xright, [lindex $r 1])}]
    }
    if {$y > 56.0} { error "$name: rows reach $y um" }

    # resistors, left of the spines: R2P and R2N alternate, R1 above, each pair's R1 on alternate sides
    set rp [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 guard 0 nx 1}]
    set rx [expr {-1.5}]
    set r2bot 1.0
    set r2len 55.04
    set r1len 9.14
    set r2top [expr {$r2bot + $r2len + 2 * 2.16}]
    set r1bot [expr {$r2top + 1.5}]
    set r1top [expr {$r1bot + $r1len + 2 * 2.16}]
    set xs {}
    for {set i 0} {$i < 2 * $k} {incr i} { lappend xs [expr {$rx - $i * 1.5}] }
    set ir 0
    foreach xr $xs {
        set side [expr {$ir % 2 == 0 ? "gp" : "gn"}]
        place_res r2 $xr [expr {($r2bot + $r2top) / 2.0}]
        if {($ir / 2) % 2 == $ir % 2} { place_res r1 $xr [expr {($r1bot + $r1top) / 2.0}] ; set has_r1 1 } else { set has_r1 0 }
        # bottom end to gp or gn bar, top end to h
        # gp ends up to a metal-2 bar, gn ends down to a metal-1 bar
        if {$side eq "gp"} {
            via1_at $xr [expr {$r2bot + 1.0}]
        } else {
            rect metal1 [expr {$xr - 0.125}] [expr {0.2 - 0.13}] [expr {$xr + 0.125}] [expr {$r2bot + 0.3}]
        }
        rect metal1 [expr {$xr - 0.125}] [expr {$r2top - 0.3}] [expr {$xr + 0.125}] [expr {$r2top + 0.73}]
        if {$has_r1} {
            rect metal1 [expr {$xr - 0.125}] [expr {$r2top + 0.47}] [expr {$xr + 0.125}] [expr {$r1bot + 0.3}]
            rect metal1 [expr {$xr - 0.125}] [expr {$r1top - 0.3}] [expr {$xr + 0.125}] [expr {$r1top + 0.73}]
        }
        incr ir
    }
    set xl [expr {[lindex $xs end] - 0.2}]
    foreach {net layer yb} [list gp metal2 [expr {$r2bot + 1.0}] gn metal1 0.2 h metal1 [expr {$r2top + 0.6}] vdda metal1 [expr {$r1top + 0.6}]] {
        rect $layer $xl [expr {$yb - 0.13}] [expr {[spine_x $net] + 0.16}] [expr {$yb + 0.13}]
        to_spine $net $layer $yb
    }

    # src pad: MIM, vss on the top plate, src on the bottom plate
    set ytopmost [expr {$r1top + 1.0}]
    if {$cap > 0} {
        set cx0 [expr {[spine_x src] + 1.0}]
        set cy0 [expr {$y + 1.0}]
        rect metal3 [expr {[spine_x src] - $spine_width / 2}] $cy0 [expr {$cx0 + $cap + 0.3}] [expr {$cy0 + $cap + 0.6}]
        rect mimcap [expr {$cx0 + 0.15}] [expr {$cy0 + 0.3}] [expr {$cx0 + 0.15 + $cap}] [expr {$cy0 + 0.3 + $cap}]
        rect mimcc [expr {$cx0 + 0.35}] [expr {$cy0 + 0.5}] [expr {$cx0 + $cap - 0.05}] [expr {$cy0 + $cap + 0.1}]
        set ym [expr {$cy0 + $cap + 1.2}]
        rect metal4 [expr {[spine_x vss] - 0.3}] [expr {$cy0 + 0.3}] [expr {$cx0 + $cap + 0.15}] [expr {$cy0 + $cap + 0.3}]
        rect via3 [expr {[spine_x vss] - 0.16}] [expr {$cy0 + 0.5}] [expr {[spine_x vss] + 0.16}] [expr {$cy0 + 0.82}]
        set xright [expr {max($xright, $cx0 + $cap + 1.0)}]
    }

    # spines and port labels
    foreach net $spines {
        set x [spine_x $net]
        rect metal3 [expr {$x - $spine_width / 2}] -0.6 [expr {$x + $spine_width / 2}] [expr {$cell_height - 1.0}]
    }
    set i 1
    foreach net $ports {
        set x [spine_x $net]
        box values [um [expr {$x - $spine_width / 2}]] [um 0.0] [um [expr {$x + $spine_width / 2}]] [um 0.4]
        label $net c metal3
        port make $i
        incr i
    }
    box values [um [expr {$xl - 0.5}]] [um -1.0] [um [expr {$xright + 0.5}]] [um $cell_height]
    property FIXED_BBOX [box values]
    save $name
    gds write $root/build/gds/$name.gds
}

proc place_res {kind x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell fs_sw_res_$kind child 0 0
}

# resistor cells from the kit's generator, 0.35 um wide
set root [pwd]
file mkdir build/gds build/mag
cd build/mag
foreach {kind l} {r1 9.3 r2 55.2} {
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
