# Picture of a drawn cell from Magic's .mag files (gnuplot, PNG).
#
# Usage: tclsh scripts/plot_cell.tcl MAGDIR CELL OUT.png

namespace eval ::plotcell {
    # Magic's internal unit with magscale 1 2 on sky130A
    variable UNIT_UM 0.005
    # drawn layers, bottom first: name, colour
    variable LAYERS {
        ndiff         #2e8b57
        psubdiff      #8fbc8f
        poly          #d62728
        nmos          #ff7f0e
        nmoslvt       #ffbf00
        xpolycontact  #8c564b
        ppolyres      #c49c94
        locali        #9467bd
        metal1        #1f77b4
        metal2        #e377c2
        metal3        #17becf
        mimcap        #7f7f7f
    }
}

# Rectangles of one .mag, by layer, with its subcells placed by their transforms.
proc ::plotcell::read_mag {dir cell {xf {1 0 0 0 1 0}}} {
    set path [file join $dir $cell.mag]
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    if {[lindex $lines 0] ne "magic"} { error "$path is not a Magic file" }
    lassign $xf a b c d e g
    set rects {}
    set layer ""
    set use ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} { continue }
        if {[regexp {^use (\S+)} $line -> use]} { continue }
        if {$use ne "" && [regexp {^transform (.+)$} $line -> t]} {
            lassign $t ua ub uc ud ue ug
            # compose: parent (a b c / d e g) after child (ua ub uc / ud ue ug)
            set child [list [expr {$a*$ua + $b*$ud}] [expr {$a*$ub + $b*$ue}] [expr {$a*$uc + $b*$ug + $c}] \
                           [expr {$d*$ua + $e*$ud}] [expr {$d*$ub + $e*$ue}] [expr {$d*$uc + $e*$ug + $g}]]
            lappend rects {*}[read_mag $dir $use $child]
            set use ""
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set px1 [expr {$a*$x1 + $b*$y1 + $c}]
            set py1 [expr {$d*$x1 + $e*$y1 + $g}]
            set px2 [expr {$a*$x2 + $b*$y2 + $c}]
            set py2 [expr {$d*$x2 + $e*$y2 + $g}]
            lappend rects [list $layer $px1 $py1 $px2 $py2]
        }
    }
    return $rects
}

proc ::plotcell::plot {dir cell out} {
    variable UNIT_UM
    variable LAYERS
    set rects [read_mag $dir $cell]
    set xs {}
    set ys {}
    foreach r $rects {
        if {[lindex $r 0] eq "checkpaint"} continue
        lappend xs [lindex $r 1] [lindex $r 3]
        lappend ys [lindex $r 2] [lindex $r 4]
    }
    set width  [expr {([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) * $UNIT_UM}]
    set height [expr {([tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]) * $UNIT_UM}]
    # plot area about 700 px on its longer side, key to the right
    set scale [expr {700.0 / max($width, $height)}]
    set px [expr {int($width * $scale) + 260}]
    set py [expr {int($height * $scale) + 120}]
    set tmp [file rootname $out].data
    set f [open $tmp w]
    set plots {}
    set index 0
    foreach {layer colour} $LAYERS {
        set n 0
        foreach r $rects {
            lassign $r l x1 y1 x2 y2
            if {$l ne $layer} continue
            set cx [expr {($x1 + $x2) / 2.0 * $UNIT_UM}]
            set cy [expr {($y1 + $y2) / 2.0 * $UNIT_UM}]
            set hx [expr {abs($x2 - $x1) / 2.0 * $UNIT_UM}]
            set hy [expr {abs($y2 - $y1) / 2.0 * $UNIT_UM}]
            puts $f "$cx $cy $hx $hy"
            incr n
        }
        if {$n == 0} continue
        puts $f "\n"
        lappend plots "'$tmp' index $index using 1:2:3:4 with boxxyerror lc rgb '$colour' fillcolor rgb '$colour' title '$layer'"
        incr index
    }
    close $f
    if {$index == 0} { error "no drawn layers in $cell" }
    set gp [open |[list gnuplot] w]
    puts $gp "set terminal pngcairo size $px,$py font 'sans,9'"
    puts $gp "set output '$out'"
    puts $gp "set size ratio -1"
    puts $gp "set style fill transparent solid 0.6 noborder"
    puts $gp "set termoption noenhanced"
    puts $gp "set xlabel 'x (um)'"
    puts $gp "set ylabel 'y (um)'"
    puts $gp "set title '$cell, drawn (layout/fs_sw.tcl)'"
    puts $gp "set key outside right top"
    puts $gp "plot [join $plots {, }]"
    close $gp
    file delete $tmp
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/plot_cell.tcl MAGDIR CELL OUT.png"
        exit 2
    }
    ::plotcell::plot {*}$argv
}
