# Tests of meas/model_params.tcl: block runs made by the model's own equations with known parameters, a segment of
# the other sign, bad inputs.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# "name value" lines of a params file -> dict
proc params {path} {
    set d [dict create]
    set f [open $path r]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\S+) (\S+)$} $line -> k v]} {
            dict set d $k $v
        }
    }
    close $f
    return $d
}

proc within {d key want rel} {
    set got [dict get $d $key]
    if {abs($got - $want) > $rel * abs($want)} {
        return "$key = $got, expected $want within [expr {$rel * 100}]%"
    }
    return ok
}

# a copy of a case folder in the scratch area, one file changed by a command prefix on its text
proc changed_case {case file cmd} {
    set dir [file join [temporaryDirectory] scratch $case-$file]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [case $case] $dir
    set path [file join $dir $file]
    set f [open $path r]
    set text [read $f]
    close $f
    set f [open $path w]
    puts -nonewline $f [{*}$cmd $text]
    close $f
    return $dir
}

test model-params-1 {known block runs: R_L and C_L exact (a lost factor of 2 in the admittance halves C_L), the currents (u1's from a step down: a lost sign turns it negative), b3's 100 ps later delay, the fitted step near the true one} -body {
    set out [file join [temporaryDirectory] known.params]
    lassign [run_meas model_params --dir [case model_known] --out $out] code text
    set p [params $out]
    list $code [within $p r_load 400.0 1e-6] [within $p c_load 1.25e-12 1e-6] \
        [within $p i_seg_0 [expr {32e-3 / 255}] 1e-4] [within $p i_seg_8 [expr {8e-3 / 255}] 1e-4] \
        [within $p i_seg_11 [expr {1e-3 / 255}] 1e-4] \
        [within [dict create d [expr {[dict get $p t_delay_8] - [dict get $p t_delay_0]}]] d 100e-12 0.02] \
        [within $p t_delay_0 1.2e-9 0.05] [within $p tau_sw 150e-12 0.2] [within $p a_tail 0.004 0.15] \
        [within $p tau_tail 5e-9 0.1] [expr {[dict get [figures $text] fit_rms] < 0.005}]
} -result {0 ok ok ok ok ok ok ok ok ok ok 1}

test model-params-2 {b3 of the other sign: its current comes out negative, its delay unchanged} -body {
    set out [file join [temporaryDirectory] negative.params]
    lassign [run_meas model_params --dir [case model_b3_negative] --out $out] code text
    set p [params $out]
    list $code [within $p i_seg_8 [expr {-8e-3 / 255}] 1e-4] [within $p i_seg_7 [expr {16e-3 / 255}] 1e-4] \
        [within [dict create d [expr {[dict get $p t_delay_8] - [dict get $p t_delay_0]}]] d 100e-12 0.02]
} -result {0 ok ok ok}

test model-params-8 {steps that end away from codes 0 and 255 with a five times larger tail: the fitted tail is the one of model_known, whose steps all have the smaller tail} -body {
    set known [file join [temporaryDirectory] known8.params]
    set out [file join [temporaryDirectory] away.params]
    run_meas model_params --dir [case model_known] --out $known
    lassign [run_meas model_params --dir [case model_away_tail] --out $out] code text
    set k [params $known]
    set p [params $out]
    list $code [within $p a_tail [dict get $k a_tail] 0.02] [within $p tau_tail [dict get $k tau_tail] 0.02] \
        [within $p i_seg_3 [expr {32e-3 / 255}] 1e-3]
} -result {0 ok ok ok}

test model-params-3 {a missing admittance file fails and writes no parameters} -body {
    set dir [changed_case model_known model_ac.txt {apply {{text} {return $text}}}]
    file delete [file join $dir model_ac.txt]
    set out [file join $dir model.params]
    lassign [run_meas model_params --dir $dir --out $out] code text
    list $code [string match {*model_ac.txt: missing*} $text] [file exists $out]
} -result {1 1 0}

test model-params-4 {a waveform cut before the last step's 30 ns fails} -body {
    set dir [changed_case model_known model_wave.txt {apply {{text} {
        set keep {}
        foreach line [split $text \n] {
            if {$line eq "" || [string index $line 0] eq "#" || [lindex $line 0] < 580e-9} {
                lappend keep $line
            }
        }
        return [join $keep \n]
    }}}]
    lassign [run_meas model_params --dir $dir --out [file join $dir model.params]] code text
    list $code [string match {*ends before the last step*} $text]
} -result {1 1}

test model-params-5 {levels of another code list (160 for 159) fail} -body {
    set dir [changed_case model_known model_levels.txt {apply {{text} {
        return [regsub -line {^159 } $text {160 }]
    }}}]
    lassign [run_meas model_params --dir $dir --out [file join $dir model.params]] code text
    list $code [string match {*expected 128 96 64*} $text]
} -result {1 1}

test model-params-6 {a garbled level fails} -body {
    set dir [changed_case model_known model_levels.txt {apply {{text} {
        return [regsub -line {^(191) \S+} $text {\1 0.1O2}]
    }}}]
    lassign [run_meas model_params --dir $dir --out [file join $dir model.params]] code text
    list $code [string match {*not a number*} $text]
} -result {1 1}

test model-params-7 {outputs swapped (vd negated in the levels) fail} -body {
    set dir [changed_case model_known model_levels.txt {apply {{text} {
        set out {}
        foreach line [split $text \n] {
            if {[llength $line] == 4 && [string index $line 0] ne "#"} {
                lassign $line c v p n
                set line [format "%s %.12e %s %s" $c [expr {-$v}] $n $p]
            }
            lappend out $line
        }
        return [join $out \n]
    }}}]
    lassign [run_meas model_params --dir $dir --out [file join $dir model.params]] code text
    list $code [string match {*outputs swapped*} $text]
} -result {1 1}

finish
