# make sfdr-mc: the real-number model's SFDR over fixed-seed mismatch draws of the segment currents at one corner.
#
# Usage: tclsh scripts/sfdr_mc.tcl CORNER ?DRAWS? (from the project's root; runs in build/sfdr-mc/CORNER)

set root [pwd]
set SIGNOFF [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
set SOURCES sweeps/finestep_sfdr_mc.toml
# the nominal SFDR through this script must match the model bench's own figure this closely
set AGREE_DB 0.001

proc fail {msg} {
    puts stderr "sfdr_mc.tcl: $msg"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path: missing"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# signoff sim into its own folder; its output goes to log. A row that misses makes signoff exit non-zero, so the
# caller decides from the files the run left; a run that left no log at all fails here.
proc signoff_sim {log args} {
    global SIGNOFF
    catch {exec $SIGNOFF sim {*}$args > $log 2>@1}
    read_text $log
}

# "name = number" figures of a script run; its failure fails the sweep.
proc figures {args} {
    if {[catch {exec tclsh {*}$args 2>@1} out]} {
        fail "[lindex $args 0]: $out"
    }
    set d [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> k v]} {
            fail "[lindex $args 0] printed '$line'"
        }
        dict set d $k $v
    }
    return $d
}

# The model bench's tone, from benches/model.tcl itself, so the two cannot drift apart.
proc tone_settings {} {
    global root
    set text [read_text [file join $root benches model.tcl]]
    set out [dict create]
    foreach name {TONE_N TONE_CYCLES TONE_WARM TONE_SAMPLES PERIOD} {
        if {![regexp -line "^set $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "benches/model.tcl sets no number $name"
        }
        dict set out $name $value
    }
    return $out
}

# The model through Icarus on one parameter file, and its SFDR (meas/sfdr.tcl).
proc tone_sfdr {run params record} {
    global root tone
    set period [dict get $tone PERIOD]
    set start [expr {([dict get $tone TONE_WARM] + 1) * $period}]
    file delete $record
    set log [file rootname $record].log
    if {[catch {exec vvp -n [file join $run model_tb.vvp] +params=$params +codes=[file join $run model_codes.txt] \
            +out=$record +start=[expr {$start * 1e12}] +samples=[dict get $tone TONE_SAMPLES] +columns=2 \
            > $log 2>@1} msg]} {
        fail "vvp failed on $params ($log): $msg"
    }
    set d [figures [file join $root meas sfdr.tcl] $record --period $period --start $start \
        --n [dict get $tone TONE_N] --cycles [dict get $tone TONE_CYCLES]]
    file delete $record $log
    return $d
}

# sample folders of a signoff run: seed -> folder, from each deck's seed option
proc sample_runs {dir corner} {
    set runs [dict create]
    foreach folder [glob -nocomplain -directory $dir -type d ${corner}_sample_*] {
        if {![regexp -line {^\.option seed=(\d+)\M} [read_text [file join $folder run.sp]] -> seed]} {
            fail "$folder/run.sp: no seed option"
        }
        if {[dict exists $runs $seed]} {
            fail "$folder and [dict get $runs $seed] share seed $seed"
        }
        dict set runs $seed $folder
    }
    return $runs
}

# One draw: its parameters (meas/sfdr_mc.tcl), the model, its SFDR; returns "seed sfdr_dbc spur_bin".
proc draw_sfdr {out run nominal seed folder} {
    global root
    set params [file join $out draw_$seed.params]
    if {[catch {exec tclsh [file join $root meas sfdr_mc.tcl] scale --params [file join $run model.params] \
            --nominal $nominal --draw [file join $folder segments.txt] --out $params 2>@1} msg]} {
        fail "seed $seed: $msg"
    }
    set d [tone_sfdr $run $params [file join $out tone_$seed.txt]]
    return "$seed [dict get $d sfdr_dbc] [dict get $d spur_bin]"
}

# worker: tclsh scripts/sfdr_mc.tcl --worker OUT RUN NOMINAL {SEED FOLDER ...}, a line a draw on stdout
if {[lindex $argv 0] eq "--worker"} {
    lassign $argv - out run nominal
    set tone [tone_settings]
    foreach {seed folder} [lrange $argv 4 end] {
        puts [draw_sfdr $out $run $nominal $seed $folder]
        flush stdout
    }
    exit 0
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/sfdr_mc.tcl CORNER ?DRAWS?"
}
lassign $argv corner draws
if {$draws eq ""} {
    set draws 100
}
if {![string is integer -strict $draws] || $draws < 2} {
    fail "DRAWS '$draws' is not a whole number of at least 2"
}
set tone [tone_settings]
set out [file join $root build sfdr-mc $corner]
file delete -force $out
file mkdir $out

# nominal block runs and the model bench's own SFDR
puts "== model bench at $corner (block runs, then the model)"
set log [signoff_sim [file join $out model.log] signoff/finestep.toml model --corner $corner --samples 0 -j 1 \
    --out [file join $out model]]
set run [file join $out model spec model $corner]
set bench_log [read_text [file join $run command.log]]
if {![regexp -line {^sfdr_dbc = (\S+)$} $bench_log -> bench_sfdr]} {
    fail "the model bench printed no sfdr_dbc ([file join $run command.log])"
}
foreach f {model.params model_codes.txt model_tb.vvp} {
    if {![file exists [file join $run $f]]} {
        fail "the model bench left no $f in $run"
    }
}
puts "model bench: sfdr_dbc = $bench_sfdr"

# nominal and mismatch runs of the sources
puts "== fs_src at $corner: nominal, then $draws draws"
signoff_sim [file join $out nominal.log] $SOURCES src --corner $corner --samples 0 -j 1 --out [file join $out nominal]
set nominal [file join $out nominal spec src $corner segments.txt]
signoff_sim [file join $out draws.log] $SOURCES src --corner $corner --samples $draws -j 2 --out [file join $out draws]
set runs [sample_runs [file join $out draws spec src] $corner]
if {[dict size $runs] != $draws} {
    fail "[dict size $runs] sample runs in [file join $out draws spec src], expected $draws"
}

# every draw must differ from every other and from the nominal run
set seen [dict create [string trim [read_text $nominal]] nominal]
foreach seed [lsort -integer [dict keys $runs]] {
    set text [string trim [read_text [file join [dict get $runs $seed] segments.txt]]]
    if {[dict exists $seen $text]} {
        fail "seed $seed draws the same segment currents as [dict get $seen $text]"
    }
    dict set seen $text "seed $seed"
}

# the nominal parameters through this path must give the model bench's figure
set check [tone_sfdr $run [file join $run model.params] [file join $out tone_nominal.txt]]
if {abs([dict get $check sfdr_dbc] - $bench_sfdr) > $AGREE_DB} {
    fail "the nominal parameters give [dict get $check sfdr_dbc] dBc here and $bench_sfdr in the model bench"
}

# the draws in two workers, each running one Icarus run at a time
set seeds [lsort -integer [dict keys $runs]]
set pipes {}
foreach part {0 1} {
    set list {}
    foreach seed [lrange $seeds [expr {$part * (($draws + 1) / 2)}] [expr {($part + 1) * (($draws + 1) / 2) - 1}]] {
        lappend list $seed [dict get $runs $seed]
    }
    lappend pipes [open |[list tclsh [info script] --worker $out $run $nominal {*}$list 2>@1] r]
}
set results [dict create]
foreach pipe $pipes {
    while {[gets $pipe line] >= 0} {
        if {![regexp {^(\d+) (\S+) (\d+)$} $line -> seed sfdr bin]} {
            catch {close $pipe}
            fail "a draw's worker printed '$line'"
        }
        puts "seed $seed: sfdr_dbc = $sfdr (spur bin $bin)"
        dict set results $seed $line
    }
    if {[catch {close $pipe} msg]} {
        fail "a draw's worker failed: $msg"
    }
}
set record [file join $out sfdr_mc.txt]
set lines [list "# sfdr-mc at $corner, written by scripts/sfdr_mc.tcl: seed sfdr_dbc spur_bin"]
foreach seed $seeds {
    if {![dict exists $results $seed]} {
        fail "no SFDR for seed $seed"
    }
    lappend lines [dict get $results $seed]
}
write_text $record "[join $lines \n]\n"

# spread, and the draws' segment spread from the sources' own run
set figs [figures [file join $root meas sfdr_mc.tcl] spread $record --count $draws]
set summary [list "# sfdr-mc at $corner, written by scripts/sfdr_mc.tcl" "model_bench_sfdr_dbc = $bench_sfdr"]
dict for {k v} $figs {
    lappend summary "$k = $v"
}
foreach line [split [read_text [file join $out draws.log]] \n] {
    if {[regexp {^src \S+ mismatch: (.*)$} $line -> rest]} {
        lappend summary "# segment currents over the draws: $rest"
    } elseif {[regexp {^row (sigma_\S+) (.*)$} $line -> name rest]} {
        lappend summary "# $name $rest"
    }
}
write_text [file join $out summary.txt] "[join $summary \n]\n"
puts "== sfdr-mc at $corner ($draws draws; build/sfdr-mc/$corner/sfdr_mc.txt)"
puts [join $summary \n]
