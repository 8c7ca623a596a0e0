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
