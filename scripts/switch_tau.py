#!/usr/bin/env python3
"""switch_tau: the MOS-MOS cascode open-circuit time constant and the finger gate resistance of the six
fs_sw cells, from the specification's two equations (K. Vasilakopoulos, M.A.Sc. thesis, Univ. of Toronto,
2016, sec. 4.1.1, eq. 4.1-4.5 as typed into the specification):

  tau = dV (Cgd + Cdb + Cint) / Itail + (k + RG/RL) dV (Cgs + 2 Cgd) / Itail + (Cgs + Cdb + Cgd + Csb) / gm
  RG  = Rshg WF / (3 NF L) + Rcon / (Ncon NF)

Kit figures: poly sheet resistance 48.2 ohm/sq (sw_rp1) and poly contact 145 ohm (sw_rcp1), both from
$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice. Each unit source has 0.84 um of
switch and of lvt cascode width: fingers of 1.68/0.15 (two units a finger) in u, b4, b3 and b2, of 0.84/0.15 in b1
and b0. Device figures scale with a finger's width from an ngspice .op at tt of a 0.42/0.15 finger and its cascode
at half a unit's current (1.961 uA; gate 0.06 V under vdda, cascode gate at vdda, switch Vds 0.20 V): switch gm
30.49 uS, Cgs 0.205 fF, Cgd 0.0047 fF, Cdb 0.0106 fF, Csb 0.0150 fF; Cint = the lvt cascode's Cgs 0.181 fF + Csb
0.0073 fF + 0.05 fF wire estimate (the .op was not re-run at the wider fingers; the ratio between cells, which this
script gives, does not depend on the scaling). Every cell is built from
fingers (m=N mult=N) and its driver from copies of b0's, with the same load per driver copy (b1 and b0
padded), so the fanout k is the same in every cell (k = 1 here) and the cells differ through RG/RL only.
The swing dV is the first cut's tt figure; it scales every cell alike.
Slow and fast corners are not run here."""
UNIT = dict(gm=30.49e-6, cgs=0.205e-15, cgd=0.0047e-15, cdb=0.0106e-15, csb=0.0150e-15)  # a 0.42 um finger
I_UNIT = 1.961e-6              # current per 0.42 um of finger width, A
RSHG, RCON, NCON, L = 48.2, 145.0, 1, 0.15
DV = 0.362                     # switch swing at tt (scratch bench), V
RL_B0 = 56e3                   # driver output resistance of the b0 driver (R2), scaled 1/k
CINT_UNIT = (0.181 + 0.0073 + 0.05) * 1e-15  # lvt cascode Cgs + Csb + wire estimate, per 0.42 um
CELLS = [("u", 16, 8, 1.68), ("b4", 8, 4, 1.68), ("b3", 4, 2, 1.68), ("b2", 2, 1, 1.68), ("b1", 2, 1, 0.84),
         ("b0", 1, 1, 0.84)]  # name, fingers NF, driver copies, finger width WF (um)
K = 1.0                        # fanout: one switch gate per driver output

def cell(n, copies, wf):
    s = n * wf / 0.42              # 0.42 um finger equivalents
    itail = s * I_UNIT
    cgs, cgd, cdb, csb, gm = (UNIT[k] * s for k in ("cgs", "cgd", "cdb", "csb", "gm"))
    cint = CINT_UNIT * s
    rg = RSHG * wf / (3 * n * L) + RCON / (NCON * n)
    rl = RL_B0 / copies
    tau = (DV * (cgd + cdb + cint) / itail + (K + rg / rl) * DV * (cgs + 2 * cgd) / itail
           + (cgs + cdb + cgd + csb) / gm)
    return rg, rl, tau

def main():
    rows = [(name, n) + cell(n, c, wf) for name, n, c, wf in CELLS]
    ref = rows[0][4]
    print(f"{'cell':5} {'NF':>3} {'RG ohm':>9} {'RL ohm':>9} {'tau ps':>8} {'vs u %':>7}")
    worst = max(abs(r[4] / ref - 1) for r in rows)
    for name, n, rg, rl, tau in rows:
        print(f"{name:5} {n:3d} {rg:9.1f} {rl:9.0f} {tau*1e12:8.3f} {100*(tau/ref-1):7.2f}")
    print(f"tau_spread_pct = {100*worst:.2f}  (limit 3)")

if __name__ == "__main__":
    main()
