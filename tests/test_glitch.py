"""meas/glitch.py: a pulse of known area, the scaled-step subtraction, the update edge, and inputs that must fail."""
import numpy as np
import pytest

from conftest import case, data_lines, figures, run_script
from meas.common import MeasError
from meas.glitch import falling_edges, glitch_area, integral, read_table

PULSE = case("glitch_pulse.txt")          # answer +4.000 pV*s, step at edge 1, carry at edge 3
LATE = case("glitch_late_carry.txt")      # answer -0.62752 pV*s


def test_pulse_of_known_area():
    f = glitch_area(PULSE, 1, 3)
    assert f["glitch_net_pvs"] == pytest.approx(4.0, abs=0.01)     # a factor of 2 or a sign is far outside
    assert f["glitch_pvs"] == pytest.approx(4.0, abs=0.01)
    assert f["period_ns"] == pytest.approx(10.0, rel=1e-6)


def test_negative_pulse_file(write):
    a = read_table(PULSE, 4)
    t = a[:, 0]
    tri = np.interp(t, [35.3e-9, 35.5e-9, 35.7e-9], [0.0, 20e-3, 0.0], left=0.0, right=0.0)
    vd = a[:, 1] - 2 * tri
    p = write("neg.txt", [f"{x:.9e} {y:.9e} {x:.9e} {c:.9e}" for x, y, c in zip(t, vd, a[:, 3])])
    f = glitch_area(p, 1, 3)
    assert f["glitch_net_pvs"] == pytest.approx(-4.0, abs=0.01)
    assert f["glitch_pvs"] == pytest.approx(4.0, abs=0.01)


def test_scaled_step_is_subtracted():
    # carry equal to the scaled step but 0.2 ns late: -2 * 1.5688 mV * 0.2 ns
    f = glitch_area(LATE, 1, 3)
    assert f["glitch_net_pvs"] == pytest.approx(-0.62752, abs=0.002)


def test_update_edges_are_the_falling_ones():
    a = read_table(PULSE, 4)
    assert falling_edges(a[:, 0], a[:, 3]) * 1e9 == pytest.approx([5, 15, 25, 35, 45], abs=1e-6)


def test_inverted_clock_does_not_give_the_answer(write):
    # with the clock inverted, its falling edges are the original rising ones (10, 20, 30, 40, 50 ns): the step
    # edge then sees the 255 -> 127 fall, which must be refused rather than measured
    lines = data_lines(PULSE)
    inv = []
    for l in lines:
        t, vd, t2, c = l.split()
        inv.append(f"{t} {vd} {t2} {1.8 - float(c):.9e}")
    with pytest.raises(MeasError, match="falls"):
        glitch_area(write("inv.txt", inv), 1, 3)


def test_swapped_outputs_fail(write):
    lines = []
    for l in data_lines(PULSE):
        t, vd, t2, c = l.split()
        lines.append(f"{t} {-float(vd):.9e} {t2} {c}")
    with pytest.raises(MeasError, match="swapped"):
        glitch_area(write("swap.txt", lines), 1, 3)


def test_file_ending_before_carry_plus_period_fails(write):
    lines = [l for l in data_lines(PULSE) if float(l.split()[0]) < 44e-9]
    with pytest.raises(MeasError, match="ends"):
        glitch_area(write("short.txt", lines), 1, 3)


def test_truncated_last_line_fails(write):
    lines = data_lines(PULSE)
    lines[-1] = " ".join(lines[-1].split()[:2])
    with pytest.raises(MeasError, match="columns"):
        glitch_area(write("cut.txt", lines), 1, 3)


def test_missing_edge_fails():
    with pytest.raises(MeasError, match="missing"):
        glitch_area(PULSE, 1, 7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        glitch_area(tmp_path / "glitch_wave.txt", 1, 3)


def test_garbled_line_fails(write):
    lines = data_lines(PULSE)
    toks = lines[10].split()
    toks[1] = toks[1].replace("0", "O", 1)     # a letter O for a zero
    lines[10] = " ".join(toks)
    with pytest.raises(MeasError, match="not a number"):
        glitch_area(write("garbled.txt", lines), 1, 3)


def test_script_prints_figures_and_reads_signoff_dir(tmp_path):
    (tmp_path / "glitch_wave.txt").write_text(open(PULSE).read())
    r = run_script("glitch", "--step-edge", 1, "--carry-edge", 3, env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["glitch_pvs"] == pytest.approx(4.0, abs=0.01)
    assert f["glitch_net_pvs"] == pytest.approx(4.0, abs=0.01)


def test_script_fails_on_missing_file(tmp_path):
    r = run_script("glitch", tmp_path / "none.txt", "--step-edge", 1, "--carry-edge", 3)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "missing" in r.stderr


def two_carry_lines(area3, area5):
    """Codes 0, 255, 127, 128, 127, 128, 127 at update edges 0..6 (5, 15, ... 65 ns), the same 0.2 ns ramp after
    every edge, and a triangle of the given area (pV*s, 0.2 ns base) on the carries at edges 3 and 5."""
    lsb = 0.8 / 255 / 2
    codes = [0, 255, 127, 128, 127, 128, 127]
    t = np.arange(0.0, 75e-9 + 1e-15, 5e-12)
    vd = np.full_like(t, (2 * codes[0] - 255) * lsb)
    for k in range(1, len(codes)):
        te = 5e-9 + 10e-9 * k
        dv = 2 * (codes[k] - codes[k - 1]) * lsb
        vd += dv * np.clip((t - te - 0.3e-9) / 0.2e-9, 0.0, 1.0)
    for te, area in ((35e-9, area3), (55e-9, area5)):
        peak = 2 * area * 1e-12 / 0.2e-9
        vd += np.interp(t, [te + 1.0e-9, te + 1.1e-9, te + 1.2e-9], [0.0, peak, 0.0], left=0.0, right=0.0)
    ph = np.mod(t, 10e-9)
    clk = np.interp(ph, [0, 4.95e-9, 5.05e-9, 9.95e-9, 10e-9], [1.8, 1.8, 0.0, 0.0, 1.8])
    return [f"{a:.12e} {b:.9e} {a:.12e} {c:.9e}" for a, b, c in zip(t, vd, clk)]


@pytest.mark.parametrize("area3,area5,worst", [(1.0, -3.0, -3.0), (-3.0, 1.0, -3.0), (2.5, -0.5, 2.5),
                                               (-0.5, 2.5, 2.5)])
def test_worst_of_two_carries_in_both_orders(write, area3, area5, worst):
    p = write("two.txt", two_carry_lines(area3, area5))
    for order in ([3, 5], [5, 3]):
        f = glitch_area(p, 1, order)
        assert f["glitch_pvs"] == pytest.approx(abs(worst), abs=0.01)
        assert f["glitch_net_pvs"] == pytest.approx(worst, abs=0.01)
    f = glitch_area(p, 1, [3, 5])
    assert f["glitch_carry1_pvs"] == pytest.approx(area3, abs=0.01)
    assert f["glitch_carry2_pvs"] == pytest.approx(area5, abs=0.01)


def test_two_carry_edges_from_the_command_line(write, tmp_path):
    write("glitch_wave.txt", two_carry_lines(1.0, -3.0))
    r = run_script("glitch", "--step-edge", 1, "--carry-edge", 3, "--carry-edge", 5, env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["glitch_pvs"] == pytest.approx(3.0, abs=0.01)
    assert f["glitch_carry1_pvs"] == pytest.approx(1.0, abs=0.01)


def test_a_carry_edge_given_twice_fails():
    with pytest.raises(MeasError, match="twice"):
        glitch_area(PULSE, 1, [3, 3])
