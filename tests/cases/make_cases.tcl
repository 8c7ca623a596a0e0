# Writes the Tcl measurements' test inputs; each file's first lines say what it holds and its answer.
# Run from anywhere: tclsh tests/cases/make_cases.tcl. The files are committed; rerunning rewrites them unchanged.
set here [file dirname [file normalize [info script]]]

proc write {name header rows} {
    set f [open [file join $::here $name] w]
    foreach h $header {
        puts $f "# $h"
    }
    foreach r $rows {
        puts $f $r
    }
    close $f
}

# ---------------- rewake: en rises at 15 ns, sleeps of 10, 30 and 100 ns, 400 ns windows ----------------
# en's crossings: rise 15, fall 1015, rise 1025, fall 1425, rise 1455, fall 1855, rise 1955 ns; samples to 2349.8 ns
set rises {15e-9 1025e-9 1455e-9 1955e-9}
set falls {1015e-9 1425e-9 1855e-9}
set enRows {}
foreach r $rises f [concat $falls {{}}] {
    lappend enRows [format "%.9e 1" $r]
    if {$f ne ""} {
        lappend enRows [format "%.9e 0" $f]
    }
}
write rewake_en.txt {"en's 50% crossings for the rewake cases: t dir (1 rise, 0 fall)"} $enRows

# Level of an output at t: 1.8 V while en is low, else fin + (1.8 - fin) exp(-(t - rise)/tau) for the rise before t.
proc level {t fin taus} {
    set v 1.8
    foreach r $::rises f [concat $::falls {{}}] tau $taus {
        if {$t > $r && ($f eq "" || $t < $f)} {
            set v [expr {$fin + (1.8 - $fin) * exp(-($t - $r) / ($tau * 1e-9))}]
        }
    }
    return $v
}

proc samples {name header tausP tausN} {
    set rows {}
    for {set k 1} {$k <= 235} {incr k} {
        set t [expr {$k * 10e-9 - 0.2e-9}]
        lappend rows [format "%.9e %.9e %.9e" $t [level $t 1.60 $tausP] [level $t 1.62 $tausN]]
    }
    write $name $header $rows
}

# exact band crossings: vp tau * ln(0.2 / 1.56e-3) = tau * 4.85360, vn tau * ln(0.18 / 1.56e-3) = tau * 4.74824
samples rewake_a_samples.txt {
    "rewake case a: t vp vn once a period (k * 10 ns - 0.2 ns), en as rewake_en.txt; finals vp 1.60 V, vn 1.62 V"
    "each output 1.8 V while asleep, then an exponential from 1.8 V; taus (ns) of the first wake and re-wakes:"
    "vp 20 20 30 25, vn 20 15 35 10; re-wake crossings (ns): sleep 10: 97.07, sleep 30: 166.19 (vn), sleep 100: 121.34"
    "rewake_ns = 166.19"
} {20 20 30 25} {20 15 35 10}

samples rewake_b_samples.txt {
    "rewake case b: as case a, the worst re-wake first; taus (ns): vp 20 36 20 25, vn 20 15 20 10"
    "re-wake crossings (ns): sleep 10: 174.73 (vp), sleep 30: 97.07, sleep 100: 121.34; rewake_ns = 174.73"
} {20 36 20 25} {20 15 20 10}

# ---------------- powerdown: mean supply current over 100 ns windows after the clock stops ----------------
# i(t) = 0.5 uA + 2 uA exp(-t / 150 ns); windows end at 100, 200, ... 1500 ns
proc pdRows {base amp tau} {
    set rows {}
    for {set k 1} {$k <= 15} {incr k} {
        set a [expr {($k - 1) * 100e-9}]
        set b [expr {$k * 100e-9}]
        # exact mean over [a, b]
        set m [expr {$base + $amp * $tau * (exp(-$a / $tau) - exp(-$b / $tau)) / ($b - $a)}]
        lappend rows [format "%.9e %.9e" $b $m]
    }
    return $rows
}
write powerdown_settled.txt {
    "powerdown case: t_end i (A), mean supply current over 100 ns windows; 0.5 uA + 2 uA exp(-t / 150 ns)"
    "last window 0.500129 uA, the one before 0.500251 uA: settled (change 0.024 %); idd = 0.500129 uA"
} [pdRows 0.5e-6 2e-6 150e-9]
write powerdown_settled_hi.txt {
    "powerdown case: as powerdown_settled.txt, 1.2 uA + 1 uA exp(-t / 100 ns); last window 1.2000005 uA"
} [pdRows 1.2e-6 1e-6 100e-9]
write powerdown_falling.txt {
    "powerdown case: still falling, 0.5 uA + 2 uA exp(-t / 600 ns): the last two windows differ by 4.8 %; must fail"
} [pdRows 0.5e-6 2e-6 600e-9]

# ---------------- precharge: vbn once a period and the precharge's end ----------------
# en at 15 ns; vbn 0.85 V + 4 mV exp(-(t - 75 ns) / 30 ns) after the precharge ends at 75 ns; samples to 1.2 us
set rows {}
for {set k 1} {$k <= 120} {incr k} {
    set t [expr {$k * 10e-9 - 0.2e-9}]
    set v [expr {$t < 75e-9 ? 0.0 : 0.85 + 4e-3 * exp(-($t - 75e-9) / 30e-9)}]
    lappend rows [format "%.9e %.9e" $t $v]
}
write precharge_vbn.txt {
    "precharge case: t vbn once a period; en at 15 ns; 0.85 V + 4 mV exp(-(t - 75 ns) / 30 ns) from 75 ns"
    "with precharge_end.txt (the pulse ends at 75 ns, vbn 0.854 V): vbn_precharge_mv = 4.000, precharge_ns = 60"
} $rows
write precharge_end.txt {"precharge case: t_end vbn_end"} [list [format "%.9e %.9e" 75e-9 0.854]]
write precharge_end_low.txt {"precharge case: vbn 3 mV under its final level at the end: vbn_precharge_mv = 3.000"} \
    [list [format "%.9e %.9e" 75e-9 0.847]]
