# The datasheet's plots (gnuplot, PNG) from a sign-off run's own files.
#
# Usage: tclsh scripts/plots.tcl RUN OUTDIR   (RUN: a signoff run folder, e.g. build/signoff/finestep)

set root [file dirname [file dirname [file normalize [info script]]]]
foreach m {table inl settle sfdr} {
    source [file join $root meas $m.tcl]
}

proc fail {msg} {
    puts stderr "plots.tcl: $msg"
    exit 1
}

# A bench's run folder at a corner: spec/BENCH/CORNER, or its first sample's folder.
proc run_folder {run bench corner} {
    set dir [file join $run spec $bench $corner]
    if {[file isdirectory $dir]} {
        return $dir
    }
    set samples [lsort -dictionary [glob -nocomplain -directory [file join $run spec $bench] -type d ${corner}_sample_*]]
    if {![llength $samples]} {
        fail "no run of $bench at $corner under $run"
    }
    return [lindex $samples 0]
}

proc write_data {path rows} {
    set f [open $path w]
    foreach r $rows {
        puts $f $r
    }
    close $f
}

proc gnuplot {script} {
    set gp [open |[list gnuplot 2>@1] w]
    puts $gp $script
    close $gp
}

set style {
set terminal pngcairo size 640,400 font 'sans,9'
set termoption noenhanced
set grid
}

# a two-panel plot's opening lines
proc two_panels {out title} {
    return "$::style
set terminal pngcairo size 640,480 font 'sans,9'
set output '$out'
set multiplot layout 2,1 title '$title' noenhanced"
}

# INL and DNL of one mismatch sample (superposition of the 14 isolating codes, as meas/inl.tcl builds them)
proc plot_inl {run out tmp} {
    set dir [run_folder $run linearity tt]
    set levels [::inl::read_levels [file join $dir levels.txt]]
    lassign [::inl::linearity [::inl::superpose $levels] $dir superposed] inl dnl
    set rows {}
    for {set c 0} {$c < 256} {incr c} {
        lappend rows "$c [lindex $inl $c] [expr {$c == 0 ? 0.0 : [lindex $dnl [expr {$c - 1}]]}]"
    }
    write_data $tmp $rows
    gnuplot "[two_panels $out "INL and DNL, one mismatch sample at tt ([file tail $dir]), extracted switch cells"]
set ylabel 'INL (LSB)'
set xrange \[0:255\]
plot '$tmp' using 1:2 with steps lw 1.5 notitle
set ylabel 'DNL (LSB)'
set xlabel 'code'
plot '$tmp' using 1:3 with impulses lw 1.5 notitle
unset multiplot"
}

# a bench's `t vd t vclk` waveform: {t vd update-edges period}
proc wave {run bench corner file} {
    set rows [::meas::read_table [file join [run_folder $run $bench $corner] $file] 4]
    set t [::meas::column $rows 0]
    set edges [::settle::falling_edges $t [::meas::column $rows 3]]
    return [list $t [::meas::column $rows 1] $edges [expr {[lindex $edges 1] - [lindex $edges 0]}]]
}

# full-scale step 0 -> 255 at the settle bench's update edge E: error against the held code-255 level, in LSB
proc plot_step {run out tmp corner up lo hi} {
    lassign [wave $run settle $corner settle_wave.txt] t v edges period
    set level0 [::settle::mean $t $v [expr {[lindex $edges $lo] - $period / 10}] [lindex $edges $lo]]
    set level255 [::settle::mean $t $v [expr {[lindex $edges $hi] - $period / 10}] [lindex $edges $hi]]
    set lsb [expr {($level255 - $level0) / 255.0}]
    set te [lindex $edges $up]
    set out_rows {}
    foreach ti $t vi $v {
        if {$ti < $te - 1e-9 || $ti > $te + $period} continue
        lappend out_rows "[expr {($ti - $te) * 1e9}] [expr {$vi}] [expr {($vi - $level255) / $lsb}]"
    }
    write_data $tmp $out_rows
    gnuplot "[two_panels $out "Full-scale step 0 -> 255 at $corner, from the update edge at the clk pin (settle bench, extracted switch cells)"]
set ylabel 'v(outp) - v(outn) (V)'
plot '$tmp' using 1:2 with lines lw 1.5 notitle
set ylabel 'error (LSB)'
set xlabel 'time from the update edge (ns)'
set yrange \[-3:3\]
set arrow from 6, graph 0 to 6, graph 1 nohead dt 2
plot '$tmp' using 1:3 with lines lw 1.5 notitle, 0.5 dt 2 lc rgb 'gray40' notitle, -0.5 dt 2 lc rgb 'gray40' notitle
unset multiplot"
}

# the mid-scale carry 127 -> 128 against the full-scale step scaled to one LSB (glitch bench)
proc plot_glitch {run out tmp corner step carry} {
    lassign [wave $run glitch $corner glitch_wave.txt] t v edges period
    set ts [lindex $edges $step]
    set tc [lindex $edges $carry]
    set pre_s [::settle::mean $t $v [expr {$ts - $period / 10}] $ts]
    set pre_c [::settle::mean $t $v [expr {$tc - $period / 10}] $tc]
    set out_rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set x [expr {-1e-9 + $i * ($period + 1e-9) / 400.0}]
        set c [expr {([::meas::at $t $v [expr {$tc + $x}]] - $pre_c) * 1e3}]
        set s [expr {([::meas::at $t $v [expr {$ts + $x}]] - $pre_s) / 255.0 * 1e3}]
        lappend out_rows "[expr {$x * 1e9}] $c $s"
    }
    write_data $tmp $out_rows
    gnuplot "$::style
set output '$out'
set title 'Carry 127 -> 128 at $corner against the full-scale step / 255 (glitch bench, extracted switch cells)'
set xlabel 'time from the update edge (ns)'
set ylabel 'change of v(outp) - v(outn) (mV)'
plot '$tmp' using 1:2 with lines lw 1.5 title '127 -> 128', '$tmp' using 1:3 with lines lw 1.5 dt 2 title 'full-scale step / 255'"
}

# the model's output spectrum for the SFDR tone (period means, as meas/sfdr.tcl takes them)
proc plot_spectrum {run out tmp corner} {
    set dir [run_folder $run model $corner]
    set path [file join $dir model_tone.txt]
    set rows [::meas::read_table $path 2]
    # the tone's record as the model bench takes it (its settings in benches/model.tcl)
    set f [open [file join $::root benches model.tcl]]
    set text [read $f]
    close $f
    set params [dict create]
    foreach {key name} {n TONE_N cycles TONE_CYCLES warm TONE_WARM period PERIOD} {
        if {![regexp -line "^set $name (\\S+)\$" $text -> value]} {
            fail "benches/model.tcl does not set $name"
        }
        dict set params $key $value
    }
    dict set params start [expr {([dict get $params warm] + 1) * [dict get $params period]}]
    set n [dict get $params n]
    set x [::sfdr::period_means $path $rows [dict get $params period] [dict get $params start] $n]
    set bins [::math::fourier::dft $x]
    set cycles [dict get $params cycles]
    lassign [lindex $bins $cycles] re im
    set tone [expr {hypot($re, $im)}]
    set fs [expr {1.0 / [dict get $params period]}]
    set out_rows {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        lassign [lindex $bins $k] re im
        set m [expr {max(hypot($re, $im), $tone * 1e-7)}]
        lappend out_rows "[expr {$k * $fs / $n / 1e6}] [expr {20.0 * log10($m / $tone)}]"
    }
    write_data $tmp $out_rows
    set f [expr {$cycles * $fs / $n / 1e6}]
    gnuplot "$::style
set output '$out'
set title [format {'Model output at %s, %.3f MHz tone, %d periods (period means), parameters from block runs'} $corner $f $n]
set xlabel 'frequency (MHz)'
set ylabel 'dBc'
set yrange \[-120:5\]
plot '$tmp' using 1:(-120):(0):(\$2 + 120) with vectors nohead lw 1 notitle"
}

# wake from power-down with ready, then code 255 from the first update edge after 200 ns (wake bench, run 3)
proc plot_wake {run out tmp corner} {
    set dir [run_folder $run wake $corner]
    set rows [::meas::read_table [file join $dir wake_plot.txt] 5]
    set out_rows {}
    foreach r $rows {
        lassign $r t en ready vp vn
        if {$t > 300e-9} break
        lappend out_rows "[expr {$t * 1e9}] $en $ready [expr {($vp - $vn) * 1e3}]"
    }
    write_data $tmp $out_rows
    gnuplot "[two_panels $out "Wake at $corner: en at 19.8 ns, mid-code held until ready, code 255 from 220 ns (wake bench)"]
set ylabel 'V'
set yrange \[-0.1:2.1\]
plot '$tmp' using 1:2 with lines lw 1.5 title 'en', '$tmp' using 1:3 with lines lw 1.5 title 'ready'
set ylabel 'v(outp) - v(outn) (mV)'
set xlabel 'time (ns)'
set yrange \[-5:10\]
plot '$tmp' using 1:4 with lines lw 1.5 notitle
unset multiplot"
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN OUTDIR"
}
lassign $argv run outdir
set tmp [file join $outdir plots-[pid].data]
if {[catch {
    plot_inl $run [file join $outdir inl_dnl.png] $tmp
    plot_step $run [file join $outdir fs_step.png] $tmp fast 5 4 13
    plot_glitch $run [file join $outdir glitch.png] $tmp tt 4 10
    plot_spectrum $run [file join $outdir spectrum.png] $tmp tt
    plot_wake $run [file join $outdir wake.png] $tmp slow
} msg]} {
    file delete $tmp
    fail $msg
}
file delete $tmp
