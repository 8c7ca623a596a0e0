"""Writes the measurement test inputs in this folder; each file's first lines say what it holds and its answer.

Run from anywhere: python3 tests/cases/make_cases.py. The files are committed; rerunning rewrites them unchanged.
Levels follow the product's convention: v(outp) - v(outn) = R_L * I_LSB * (2 * units_on - units_total), with
R_L * I_LSB = 400 ohm * 3.922 uA = 1.5688 mV.
"""
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
U = 400 * 3.922e-6          # R_L * I_LSB, volts
T = 10e-9                   # clock period of the glitch cases
VCLK = 1.8


def write(name, header, rows, fmt):
    with open(os.path.join(HERE, name), "w") as f:
        for h in header:
            f.write(f"# {h}\n")
        for r in rows:
            f.write(fmt.format(*r) + "\n")


# ---------------- glitch: piecewise-linear waveforms, written at their breakpoints only ----------------

def clock_points(t_end):
    """Clock high at t = 0, falling edges (the update edges) at 5, 15, 25, 35, 45 ns; 100 ps edges."""
    pts = [(0.0, VCLK)]
    t = 5e-9
    while t < t_end:
        pts += [(t - 0.05e-9, VCLK), (t + 0.05e-9, 0.0), (t + T / 2 - 0.05e-9, 0.0), (t + T / 2 + 0.05e-9, VCLK)]
        t += T
    return pts


def glitch_case(name, header, carry_delay, pulse):
    """Code 0 until update edge 1 (15 ns): full-scale step to 255; edge 2 (25 ns): to 127; edge 3 (35 ns): to 128.
    Each transition is a 1 ns ramp starting 0.5 ns after its edge (the carry's after carry_delay more);
    pulse = (start, base, peak) adds a triangle to vd."""
    t_end = 50.6e-9
    vd = [(0.0, -255 * U),
          (15.5e-9, -255 * U), (16.5e-9, 255 * U),
          (25.5e-9, 255 * U), (26.5e-9, -U),
          (35.5e-9 + carry_delay, -U), (36.5e-9 + carry_delay, U),
          (t_end, U)]
    clk = clock_points(t_end)
    extra = []
    if pulse:
        t0, base, peak = pulse
        extra = [t0, t0 + base / 2, t0 + base]
    grid = sorted(set([p[0] for p in vd] + [p[0] for p in clk if p[0] <= t_end] + extra + [t_end]))
    tv, vv = zip(*vd)
    v = np.interp(grid, tv, vv)
    if pulse:
        v = v + np.interp(grid, extra, [0.0, peak, 0.0], left=0.0, right=0.0)
    tc, vc = zip(*clk)
    c = np.interp(grid, tc, vc)
    write(name, header, [(t, a, t, b) for t, a, b in zip(grid, v, c)], "{:.9e} {:.9e} {:.9e} {:.9e}")


glitch_case("glitch_pulse.txt",
            ["written by tests/cases/make_cases.py: wrdata-style columns t vd t vclk",
             "update (falling) edges at 5, 15, 25, 35, 45 ns; step 0->255 at edge 1, carry 127->128 at edge 3",
             "the carry is the full-scale step scaled by 1/255 plus a triangle of 20 mV x 0.4 ns at 35.3 ns:",
             "glitch_net_pvs = +4.000, glitch_pvs = 4.000, period_ns = 10"],
            0.0, (35.3e-9, 0.4e-9, 20e-3))
glitch_case("glitch_late_carry.txt",
            ["written by tests/cases/make_cases.py: wrdata-style columns t vd t vclk",
             "as glitch_pulse.txt without the triangle, the carry's ramp 0.2 ns later than the step's:",
             "glitch_net_pvs = -2 * 1.5688 mV * 0.2 ns = -0.62752"],
            0.2e-9, None)


# ---------------- INL / DNL: levels from segment weights (in units of I_LSB) ----------------

def levels_from_weights(unary, binary, codes):
    """{code: volts} for segment weights unary[0..6] (u1..u7) and binary[0..4] (b0..b4)."""
    total = sum(unary) + sum(binary)
    out = {}
    for c in codes:
        on = sum(unary[:c >> 5]) + sum(binary[j] for j in range(5) if (c >> j) & 1)
        out[c] = U * (2 * on - total)
    return out


SEG = [0, 255, 32, 64, 96, 128, 160, 192, 224, 16, 8, 4, 2, 1]


def write_levels(name, header, lv, order=None):
    codes = order if order is not None else list(lv)
    write(name, ["written by tests/cases/make_cases.py: `code volts`"] + header,
          [(c, lv[c]) for c in codes], "{} {:.9e}")


write_levels("levels_carry_step.txt",
             ["14 segment codes; u4 carries 33 units, all others nominal: a 2 LSB step at 127->128",
              "full scale 256 units, LSB 256/255 units: dnl_max_lsb = 2*255/256 - 1 = 0.9921875 at code 128,",
              "inl_max_lsb = 127/256 = 0.49609 (code 128), inl_min_lsb = -127/256 (code 127)"],
             levels_from_weights([32, 32, 32, 33, 32, 32, 32], [1, 2, 4, 8, 16], SEG))

ramp = {c: U * (2 * (c + (1 if c >= 100 else 0)) - 256) for c in range(256)}
write_levels("levels_ramp_step_full.txt",
             ["all 256 codes: an ideal ramp with one planted 2 LSB step at 99->100 (full scale 256 units)",
              "dnl_max_lsb = 2*255/256 - 1 = 0.9921875, dnl_min_lsb = 255/256 - 1 = -0.00390625",
              "inl_max_lsb = 155/256 = 0.60546875 (code 100), inl_min_lsb = -99/256 = -0.38671875 (code 99)"],
             ramp)

pos = levels_from_weights([32.8, 32, 30.9, 32, 32, 32, 32.3], [1, 2, 4, 8, 16], SEG)
write_levels("levels_inl_pos.txt",
             ["14 segment codes; unary errors +0.8, 0, -1.1, 0, 0, 0, +0.3 units (total 255):",
              "inl_max_lsb = +0.8, inl_min_lsb = -0.3, inl_lsb = 0.8; dnl_max_lsb = +0.8, dnl_min_lsb = -1.1"],
             pos)
neg = levels_from_weights([31.2, 32, 33.1, 32, 32, 32, 31.7], [1, 2, 4, 8, 16], SEG)
write_levels("levels_inl_neg.txt",
             ["14 segment codes, lines in reverse code order; the mirror of levels_inl_pos.txt:",
              "inl_max_lsb = +0.3, inl_min_lsb = -0.8, inl_lsb = 0.8; dnl_max_lsb = +1.1, dnl_min_lsb = -0.8"],
             neg, order=sorted(neg, reverse=True))

W_U = [32.3, 31.6, 32.1, 31.8, 32.4, 31.9, 32.2]
W_B = [1.02, 1.98, 4.05, 7.9, 16.2]
lw = levels_from_weights(W_U, W_B, SEG)
lw[255] += 0.1 * U * 2 * (sum(W_U) + sum(W_B)) / 255    # +0.1 LSB on the measured full scale only
write_levels("levels_weights.txt",
             ["14 segment codes from weights u1..u7 = " + ", ".join(map(str, W_U)) + " units,",
              "b0..b4 = " + ", ".join(map(str, W_B)) + " units; code 255 written 0.1 LSB above its superposed level",
              "(sup_residual_lsb = +0.1); the test recomputes INL/DNL from the weights code by code"],
             lw)


# ---------------- wake: samples once a period just before the update edge ----------------

T_EN = 100e-9
V_OFF, DROP = 1.8, 0.2


def wake_rows(tau_p, tau_n, drift=0.0):
    rows = []
    for k in range(126):
        t = 3e-9 + k * T
        x = t - T_EN
        vp = V_OFF if x < 0 else V_OFF - DROP + DROP * math.exp(-x / tau_p) + drift * x
        vn = V_OFF if x < 0 else V_OFF - DROP + DROP * math.exp(-x / tau_n)
        rows.append((t, vp, vn))
    return rows


def crossing_ns(tau):
    return tau * math.log(DROP / 1.56e-3) * 1e9


write("wake_exp.txt",
      ["written by tests/cases/make_cases.py: `t vp vn`, sampled at 3 ns + k * 10 ns; en at t_en = 100 ns",
       "each output 1.8 V until t_en, then 1.6 V + 0.2 V exp(-(t - t_en)/tau); tau = 20 ns (vp), 30 ns (vn)",
       f"exact band crossings: vp {crossing_ns(20e-9):.3f} ns, vn {crossing_ns(30e-9):.3f} ns (wake_ns)"],
      wake_rows(20e-9, 30e-9), "{:.9e} {:.9e} {:.9e}")
write("wake_drift.txt",
      ["written by tests/cases/make_cases.py: as wake_exp.txt with vp drifting +1 mV/us after t_en",
       "(0.2 mV over the last 200 ns): the measurement must fail"],
      wake_rows(20e-9, 30e-9, drift=1e-3 / 1e-6), "{:.9e} {:.9e} {:.9e}")


# ---------------- post-wake: mid-code 128 settled, code 255 from the update edge at 220 ns ----------------

def post_rows(tau_p, tau_n):
    rows = []
    for k in range(1, 71):
        t = k * T - 0.2e-9
        x = t - 220.5e-9          # the outputs start moving 0.5 ns after the edge
        vp0, vp1 = V_OFF - 127 * U, V_OFF
        vn0, vn1 = V_OFF - 128 * U, V_OFF - 255 * U
        vp = vp0 if x < 0 else vp1 + (vp0 - vp1) * math.exp(-x / tau_p)
        vn = vn0 if x < 0 else vn1 + (vn0 - vn1) * math.exp(-x / tau_n)
        rows.append((t, vp, vn))
    return rows


for name, tp, tn in (("wake_post255.txt", 1.5e-9, 2e-9), ("wake_post255_pslow.txt", 2e-9, 1.5e-9)):
    ep = 127 * math.exp(-9.3e-9 / tp)
    en = 127 * math.exp(-9.3e-9 / tn)
    write(name,
          ["written by tests/cases/make_cases.py: `t vp vn`, sampled at k * 10 ns - 0.2 ns; code 255 from the",
           f"update edge at 220 ns, each output settling exponentially from 0.5 ns after it (tau {tp * 1e9:g} ns vp,",
           f"{tn * 1e9:g} ns vn); at the 229.8 ns sample: post_wake_p_lsb = 127 exp(-9.3/{tp * 1e9:g}) = {ep:.4f},",
           f"post_wake_n_lsb = 127 exp(-9.3/{tn * 1e9:g}) = {en:.4f}"],
          post_rows(tp, tn), "{:.9e} {:.9e} {:.9e}")


# ---------------- glitch: a carry with a slow tail and a static error ----------------

def glitch_tail_case(name, header, static, tail, tail_ns):
    """As glitch_pulse.txt's timing, the carry 127 -> 128 being the scaled step plus a static error `static` (V,
    reached along the carry's ramp) and a tail that starts at `tail` V at the ramp's end (36.5 ns) and falls
    linearly to 0 over tail_ns."""
    t_end = 50.6e-9
    t_tail_end = 36.5e-9 + tail_ns * 1e-9
    vd = [(0.0, -255 * U),
          (15.5e-9, -255 * U), (16.5e-9, 255 * U),
          (25.5e-9, 255 * U), (26.5e-9, -U),
          (35.5e-9, -U), (36.5e-9, U + static + tail), (t_tail_end, U + static),
          (t_end, U + static)]
    clk = clock_points(t_end)
    grid = sorted(set([p[0] for p in vd] + [p[0] for p in clk if p[0] <= t_end] + [t_end]))
    tv, vv = zip(*vd)
    tc, vc = zip(*clk)
    rows = [(t, a, t, b) for t, a, b in zip(grid, np.interp(grid, tv, vv), np.interp(grid, tc, vc))]
    write(name, header, rows, "{:.9e} {:.9e} {:.9e} {:.9e}")


glitch_tail_case("glitch_tail_static.txt",
                 ["written by tests/cases/make_cases.py: wrdata-style columns t vd t vclk",
                  "update (falling) edges at 5, 15, 25, 35, 45 ns; step 0->255 at edge 1, carry 127->128 at edge 3",
                  "the carry is the scaled step plus a static error of +0.5 mV (reached along its 1 ns ramp) and",
                  "a tail of +2 mV at the ramp's end (36.5 ns) falling linearly to 0 at 43.5 ns:",
                  "glitch_net_pvs = 0.5 mV x (0.5 + 8.5) ns + 2 mV x (1 + 7) ns / 2 = 4.5 + 8.0 = 12.500"],
                 0.5e-3, 2e-3, 7.0)


# ---------------- wake: an output that rings out of the band after first entering it ----------------

def ring_rows():
    """wake_exp.txt's vn, and vp = 1.6 V + 0.2 V exp(-x/20 ns) plus a triangle of +4 mV peaking at x = 150 ns
    (zero at 130 and 170 ns)."""
    rows = []
    for k in range(126):
        t = 3e-9 + k * T
        x = t - T_EN
        ring = 4e-3 * max(0.0, 1.0 - abs(x - 150e-9) / 20e-9)
        vp = V_OFF if x < 0 else V_OFF - DROP + DROP * math.exp(-x / 20e-9) + ring
        vn = V_OFF if x < 0 else V_OFF - DROP + DROP * math.exp(-x / 30e-9)
        rows.append((t, vp, vn))
    return rows


def last_exit_ns(rows, col):
    """The band's last exit by the stated rule (linear between the last sample outside and the next)."""
    final = sum(r[col] for r in rows[-10:]) / 10
    dev = [r[col] - final for r in rows]
    k = max(i for i, d in enumerate(dev) if abs(d) > 1.56e-3)
    edge = math.copysign(1.56e-3, dev[k])
    f = (dev[k] - edge) / (dev[k] - dev[k + 1])
    return (rows[k][0] + f * (rows[k + 1][0] - rows[k][0]) - T_EN) * 1e9


_ring = ring_rows()
write("wake_ring.txt",
      ["written by tests/cases/make_cases.py: `t vp vn`, sampled at 3 ns + k * 10 ns; en at t_en = 100 ns",
       "vn as wake_exp.txt; vp as wake_exp.txt's plus a +4 mV triangle peaking 150 ns after en (zero at 130, 170):",
       f"vp first enters the band at {crossing_ns(20e-9):.3f} ns, rings out of it, and leaves it for the last time",
       f"at {last_exit_ns(_ring, 1):.3f} ns: wake_p_ns = {last_exit_ns(_ring, 1):.3f}, wake_ns = wake_p_ns"],
      _ring, "{:.9e} {:.9e} {:.9e}")
