# Model benches: this corner's block runs in ngspice, the model's parameters from them, then the model in Icarus.
# Usage: tclsh benches/model.tcl sfdr|settle

set root [pwd]

# tone: 409 cycles (prime) in 4096 samples at 100 MS/s, 9.985 MHz, after 64 periods of the same tone
set TONE_N 4096
set TONE_CYCLES 409
set TONE_WARM 64
set TONE_SAMPLES 40
# settle: the settle bench's edges (its post line in signoff/finestep.toml)
set SETTLE_EDGES {--up 5 --down 14 --lo 4 --hi 13}
set SETTLE_SAMPLES 400
set PERIOD 10e-9

# block runs' staircase (meas/model_params.tcl): a flush code, u4..u1 off one a step, each binary segment on and off
# again, then u5..u7 on
set STAIRCASE {128 96 64 32 0 16 0 8 0 4 0 2 0 1 0 159 191 223 255}
set PAUSE_NS 25.0

proc fail {msg} {
    puts stderr "model.tcl: $msg"
    exit 1
}

proc env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs a command in dir; its output goes to log. An error exit, or a line that ngspice marks as an error, fails.
proc run {dir log args} {
    set cwd [pwd]
    cd $dir
    set code [catch {exec {*}$args > $log 2>@1} msg]
    cd $cwd
    if {$code} {
        fail "[lindex $args 0] failed ([file join $dir $log]): $msg"
    }
    set f [open [file join $dir $log] r]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            fail "[lindex $args 0] reported '[string trim $line]' ([file join $dir $log])"
        }
    }
}

# A deck for this corner: the bench deck with signoff's header and netlist after its title line, and each line in
# the dict swap replaced (once, or it fails).
proc corner_deck {src dst {swap {}}} {
    set f [open $src r]
    set lines [split [read $f] \n]
    close $f
    dict for {old new} $swap {
        set i [lsearch -exact $lines $old]
        if {$i < 0 || [lsearch -exact -start [expr {$i + 1}] $lines $old] >= 0} {
            fail "[file tail $src] holds the line '$old' [expr {$i < 0 ? "nowhere" : "twice"}]"
        }
        lset lines $i $new
    }
    set out [list [lindex $lines 0] ".include [env_path SIGNOFF_HEADER]" ".include [env_path SIGNOFF_NETLIST]"]
    lappend out {*}[lrange $lines 1 end]
    write_file $dst [join $out \n]
}

# Runs a figure script; its figures are printed, its failure fails the bench. Returns its figures as a dict.
proc figures {args} {
    if {[catch {exec tclsh {*}$args 2>@1} out]} {
        fail "[lindex $args 0]: $out"
    }
    set d [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> k v]} {
            fail "[lindex $args 0] printed '$line'"
        }
        puts $line
        dict set d $k $v
    }
    return $d
}

# The staircase's clock and data pins, as benches/stim/linearity.inc: each code followed by a pause with the clock
# stopped low; the pins carry code i from update edge i-1, the register takes it on the rising edge before update
# edge i, and it is read 0.2 ns before the next rising edge.
proc staircase_stimulus {path} {
    global STAIRCASE PAUSE_NS
    set half 5.0
    set edge 0.05
    set falls {}
    for {set i 0} {$i < [llength $STAIRCASE]} {incr i} {
        lappend falls [expr {$half + $i * ($PAUSE_NS + $half) + $PAUSE_NS}]
    }
    set clk [list 0.0 0]
    foreach f $falls {
        lappend clk [expr {$f - $half - $edge}] 0 [expr {$f - $half + $edge}] 1 [expr {$f - $edge}] 1 [expr {$f + $edge}] 0
    }
    set reads [lmap f $falls {format %.3fe-9 [expr {$f + $PAUSE_NS - 0.2}]}]
    set lines [list "* model block runs: clock and data pins, written by benches/model.tcl" ".control" \
        "compose codes values $STAIRCASE" "compose tread values $reads" \
        [format "let tstop = %.3fe-9" [expr {[lindex $falls end] + $PAUSE_NS}]] ".endc"]
    lappend lines "Vclk clk_s 0 PWL([pwl $clk])" "Rclk clk_s clk 50"
    for {set b 7} {$b >= 0} {incr b -1} {
        set pts [list 0.0 [expr {([lindex $STAIRCASE 0] >> $b) & 1}]]
        for {set i 1} {$i < [llength $STAIRCASE]} {incr i} {
            set old [expr {([lindex $STAIRCASE [expr {$i - 1}]] >> $b) & 1}]
            set new [expr {([lindex $STAIRCASE $i] >> $b) & 1}]
            if {$old != $new} {
                set f [lindex $falls [expr {$i - 1}]]
                lappend pts [expr {$f - $edge}] $old [expr {$f + $edge}] $new
            }
        }
        lappend lines "Vd$b d${b}_s 0 PWL([pwl $pts])" "Rd$b d${b}_s d$b 50"
    }
    write_file $path "[join $lines \n]\n"
}

proc pwl {pts} {
    set out {}
    foreach {t v} $pts {
        lappend out [format "%.3fn {vdd*%d}" $t $v]
    }
    return [join $out " "]
}

# ngspice's start-up file in the run's folder: one thread, and the project's root on the include path.
proc spiceinit {dir} {
    global root
    write_file [file join $dir .spiceinit] [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set numdgt=10" "set ngbehavior=hsa" "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n
}

# Block runs and parameters: writes model.params in dir and prints the parameter figures. R_L and the segment
# currents come from the staircase's settled levels and load currents, C_L from the .ac run of the outputs, and the
# delays and the step's three current parts from the segments' own steps, the shape from those that end at code 0
# or 255 (meas/model_params.tcl).
proc block_runs {dir} {
    global root
    staircase_stimulus [file join $dir model_stim.inc]
    corner_deck [file join $root benches model_blocks.sp] [file join $dir model_blocks.sp]
    foreach f {model_levels.txt model_ac.txt model_wave.txt} {
        file delete [file join $dir $f]
    }
    run $dir model_blocks.log ngspice -b model_blocks.sp
    figures [file join $root meas model_params.tcl] --dir $dir --out [file join $dir model.params]
}

proc model_build {dir} {
    global root
    run $dir model_build.log iverilog -g2012 -o model_tb.vvp [file join $root model finestep_dac_model.sv] \
        [file join $root benches model_tb.sv]
}

proc model_run {dir codes out start samples columns} {
    write_file [file join $dir model_codes.txt] "[join $codes \n]\n"
    file delete [file join $dir $out]
    run $dir [file rootname $out].log vvp -n model_tb.vvp +params=model.params +codes=model_codes.txt +out=$out \
        +start=$start +samples=$samples +columns=$columns
}

proc tone_codes {} {
    global TONE_N TONE_CYCLES TONE_WARM
    set pi [expr {acos(-1)}]
    set codes {}
    for {set i 0} {$i < $TONE_WARM + $TONE_N} {incr i} {
        set n [expr {($i - $TONE_WARM + $TONE_N) % $TONE_N}]
        lappend codes [expr {int(round(127.5 + 127.5 * sin(2.0 * $pi * $TONE_CYCLES * $n / $TONE_N)))}]
    }
    return $codes
}

# The settle bench's code list, from its stimulus.
proc settle_codes {} {
    global root
    set f [open [file join $root benches stim settle.inc] r]
    set text [read $f]
    close $f
    if {![regexp -line {^compose codes values (.*)$} $text -> codes]} {
        fail "benches/stim/settle.inc holds no code list"
    }
    return $codes
}

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {sfdr settle}} {
    fail "usage: tclsh benches/model.tcl sfdr|settle"
}
set dir [env_path SIGNOFF_DIR]
spiceinit $dir
block_runs $dir
model_build $dir

if {$mode eq "sfdr"} {
    # the record starts at the update edge that brings the first code after the warm-up
    set start [expr {($TONE_WARM + 1) * $PERIOD}]
    model_run $dir [tone_codes] model_tone.txt [expr {$start * 1e12}] $TONE_SAMPLES 2
    figures [file join $root meas sfdr.tcl] [file join $dir model_tone.txt] --period $PERIOD --start $start \
        --n $TONE_N --cycles $TONE_CYCLES
} else {
    model_run $dir [settle_codes] model_settle_wave.txt 0 $SETTLE_SAMPLES 4
    # the transistors' run ends a period after the last edge read (the settle bench's own runs to its last code)
    set last [tcl::mathfunc::max {*}[dict values $SETTLE_EDGES]]
    corner_deck [file join $root benches settle.sp] [file join $dir settle.sp] [dict create \
        {let tstop = (n + 1)*10n + 0.5n} [format {let tstop = %d*10n + 0.5n} [expr {$last + 2}]]]
    file delete [file join $dir settle_wave.txt]
    run $dir settle.log ngspice -b settle.sp
    figures [file join $root meas model_settle.tcl] --model [file join $dir model_settle_wave.txt] \
        --transistor [file join $dir settle_wave.txt] {*}$SETTLE_EDGES
}

# CPU time of the bench and all it ran, for scripts/ci_times.tcl
source [file join $root benches cpu.tcl]
cpu_stat
