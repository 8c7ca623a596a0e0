# The model's full-scale settling time against the transistors' at the same corner.
#
# Inputs: two waveforms in the settle bench's form (`t vd t vclk`), the model's and the transistors', each judged
# by meas/settle.tcl's rule with the same edges (the worse of the step up and the step down, to 0.5 LSB).
# settle_error_pct = 100 |t_model - t_transistors| / t_transistors.
#
# Usage: tclsh meas/model_settle.tcl --model FILE --transistor FILE --up E --down E --lo E --hi E

source [file join [file dirname [file normalize [info script]]] settle.tcl]

proc ::settle::model_error {model transistor up down lo hi} {
    set tm [dict get [::settle::measure $model $up $down $lo $hi] settle_ns]
    set tt [dict get [::settle::measure $transistor $up $down $lo $hi] settle_ns]
    if {$tt <= 0} {
        ::meas::fail "$transistor: the transistors' settling time is $tt ns: no step to compare with"
    }
    return [dict create settle_error_pct [expr {100.0 * abs($tm - $tt) / $tt}] model_settle_ns $tm \
        transistor_settle_ns $tt]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::meas::main model_settle.tcl {
        lassign [::meas::options $argv {model "" transistor "" up "" down "" lo "" hi ""}] opts words
        if {[llength $words]} {
            ::meas::fail "unexpected argument '[lindex $words 0]'"
        }
        dict for {k v} $opts {
            if {$v eq ""} {
                ::meas::fail "--$k is required (usage: model_settle.tcl --model FILE --transistor FILE --up E --down E --lo E --hi E)"
            }
        }
        set figs [::settle::model_error [dict get $opts model] [dict get $opts transistor] [dict get $opts up] \
            [dict get $opts down] [dict get $opts lo] [dict get $opts hi]]
        foreach k {settle_error_pct model_settle_ns transistor_settle_ns} {
            ::meas::figure $k [dict get $figs $k]
        }
    }
}
