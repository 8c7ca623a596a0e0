# switch_tau: the six fs_sw cells' MOS-MOS cascode open-circuit time constant and finger gate resistance.
#
# The specification's two equations (K. Vasilakopoulos, M.A.Sc. thesis, Univ. of Toronto, 2016, sec. 4.1.1,
# eq. 4.1-4.5 as typed into the specification):
#   tau = dV (Cgd + Cdb + Cint) / Itail + (k + RG/RL) dV (Cgs + 2 Cgd) / Itail + (Cgs + Cdb + Cgd + Csb) / gm
#   RG  = Rshg WF / (3 NF L) + Rcon / (Ncon NF)
# Kit figures: poly sheet resistance 48.2 ohm/sq (sw_rp1) and poly contact 145 ohm (sw_rcp1), both from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice. Each unit source has 0.84 um of switch and
# of lvt cascode width: fingers of 1.68/0.15 (two units a finger) in u, b4, b3 and b2, of 0.84/0.15 in b1 and b0.
# Device figures scale with a finger's width from an ngspice .op at tt of a 0.42/0.15 finger and its cascode at half
# a unit's current (1.961 uA; gate 0.06 V under vdda, cascode gate at vdda, switch Vds 0.20 V). The .op was not re-run
# at the wider fingers; the ratio between cells, which this script gives, does not depend on the scaling. Every cell
# is built from fingers (m=N mult=N) and its driver from copies of b0's, with the same load per driver copy (b1 and
# b0 padded), so the fanout k is the same in every cell (k = 1 here) and the cells differ through RG/RL only. The
# swing dV is the first cut's tt figure; it scales every cell alike. Slow and fast corners are not run here.

# a 0.42 um finger at tt
array set UNIT {gm 30.49e-6 cgs 0.205e-15 cgd 0.0047e-15 cdb 0.0106e-15 csb 0.0150e-15}
# current per 0.42 um of finger width, A
set I_UNIT 1.961e-6
set RSHG 48.2
set RCON 145.0
set NCON 1
set L 0.15
# switch swing at tt (scratch bench), V
set DV 0.362
# driver output resistance of the b0 driver (R2), scaled 1/k
set RL_B0 56e3
# lvt cascode Cgs + Csb + wire estimate, per 0.42 um
set CINT_UNIT [expr {(0.181 + 0.0073 + 0.05) * 1e-15}]
# name, fingers NF, driver copies, finger width WF (um)
set CELLS {u 16 8 1.68 b4 8 4 1.68 b3 4 2 1.68 b2 2 1 1.68 b1 2 1 0.84 b0 1 1 0.84}
# fanout: one switch gate per driver output
set K 1.0

# {RG RL tau} of a cell
proc cell {n copies wf} {
    global UNIT I_UNIT RSHG RCON NCON L DV RL_B0 CINT_UNIT K
    # 0.42 um finger equivalents
    set s [expr {$n * $wf / 0.42}]
    set itail [expr {$s * $I_UNIT}]
    foreach k {cgs cgd cdb csb gm} {
        set $k [expr {$UNIT($k) * $s}]
    }
    set cint [expr {$CINT_UNIT * $s}]
    set rg [expr {$RSHG * $wf / (3 * $n * $L) + $RCON / ($NCON * $n)}]
    set rl [expr {$RL_B0 / $copies}]
    set tau [expr {$DV * ($cgd + $cdb + $cint) / $itail + ($K + $rg / $rl) * $DV * ($cgs + 2 * $cgd) / $itail
                   + ($cgs + $cdb + $cgd + $csb) / $gm}]
    return [list $rg $rl $tau]
}

set rows {}
foreach {name n copies wf} $CELLS {
    lappend rows [list $name $n {*}[cell $n $copies $wf]]
}
set ref [lindex $rows 0 4]
puts [format "%-5s %3s %9s %9s %8s %7s" cell NF "RG ohm" "RL ohm" "tau ps" "vs u %"]
set worst 0.0
foreach r $rows {
    set worst [expr {max($worst, abs([lindex $r 4] / $ref - 1))}]
}
foreach r $rows {
    lassign $r name n rg rl tau
    puts [format "%-5s %3d %9.1f %9.0f %8.3f %7.2f" $name $n $rg $rl [expr {$tau * 1e12}] [expr {100 * ($tau / $ref - 1)}]]
}
puts [format "tau_spread_pct = %.2f  (limit 3)" [expr {100 * $worst}]]
