"""meas/wake.py: exponential settling with a known crossing, worst output picked either way, inputs that must fail."""
import math

import pytest

from conftest import case, data_lines, figures, run_script
from meas.common import MeasError
from meas.wake import post_wake_error, wake_time

EXP = case("wake_exp.txt")
T_EN = 100e-9
# exact crossings of 0.2 V exp(-x/tau) through 1.56 mV; the samples are 10 ns apart, so linear interpolation
# between them lands within 1 ns of these (a factor of 2 in tau or a period's slip is far outside)
CROSS_P = 20 * math.log(0.2 / 1.56e-3)
CROSS_N = 30 * math.log(0.2 / 1.56e-3)


def test_exponential_known_crossing():
    f = wake_time(EXP, T_EN)
    assert f["wake_p_ns"] == pytest.approx(CROSS_P, abs=1.0)
    assert f["wake_n_ns"] == pytest.approx(CROSS_N, abs=1.0)
    assert f["wake_ns"] == pytest.approx(CROSS_N, abs=1.0)
    assert f["final_p_v"] == pytest.approx(1.6, abs=1e-6)


def test_worst_output_picked_either_way(write):
    swapped = []
    for l in data_lines(EXP):
        t, vp, vn = l.split()
        swapped.append(f"{t} {vn} {vp}")
    f = wake_time(write("swapped.txt", swapped), T_EN)
    assert f["wake_p_ns"] == pytest.approx(CROSS_N, abs=1.0)
    assert f["wake_n_ns"] == pytest.approx(CROSS_P, abs=1.0)
    assert f["wake_ns"] == pytest.approx(CROSS_N, abs=1.0)


def test_t_en_moves_the_answer():
    f = wake_time(EXP, T_EN - 20e-9)
    assert f["wake_ns"] == pytest.approx(CROSS_N + 20, abs=1.0)


def test_drifting_output_fails():
    with pytest.raises(MeasError, match="drifts"):
        wake_time(case("wake_drift.txt"), T_EN)


def test_run_shorter_than_1us_after_en_fails(write):
    lines = [l for l in data_lines(EXP) if float(l.split()[0]) < T_EN + 0.99e-6]
    with pytest.raises(MeasError, match="shorter"):
        wake_time(write("short.txt", lines), T_EN)


def test_no_sample_before_en_fails(write):
    lines = [l for l in data_lines(EXP) if float(l.split()[0]) > T_EN]
    with pytest.raises(MeasError, match="not before"):
        wake_time(write("late.txt", lines), T_EN)


def test_truncated_last_line_fails(write):
    lines = data_lines(EXP)
    lines[-1] = lines[-1][: len(lines[-1]) // 2]
    with pytest.raises(MeasError):
        wake_time(write("cut.txt", lines), T_EN)


def test_garbled_line_fails(write):
    lines = data_lines(EXP)
    lines[40] = lines[40].replace(" ", " nan ", 1)
    with pytest.raises(MeasError, match="columns"):
        wake_time(write("garbled.txt", lines), T_EN)


def test_nan_level_fails(write):
    lines = data_lines(EXP)
    t, vp, vn = lines[40].split()
    lines[40] = f"{t} nan {vn}"
    with pytest.raises(MeasError, match="finite"):
        wake_time(write("nan.txt", lines), T_EN)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        wake_time(tmp_path / "wake_samples.txt", T_EN)


def test_script_reads_a_given_path(tmp_path):
    (tmp_path / "samples.txt").write_text(open(EXP).read())
    r = run_script("wake", tmp_path / "samples.txt", "--t-en", "100e-9")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["wake_ns"] == pytest.approx(CROSS_N, abs=1.0)


def test_script_fails_on_drift():
    r = run_script("wake", case("wake_drift.txt"), "--t-en", "100e-9")
    assert r.returncode != 0
    assert r.stdout == ""
    assert "drifts" in r.stderr


# ---- post-wake error at code 255 (benches/wake.sp run 2) ----
E_FAST = 127 * math.exp(-9.3 / 1.5)     # 0.2577 LSB
E_SLOW = 127 * math.exp(-9.3 / 2.0)     # 1.2143 LSB


@pytest.mark.parametrize("name, ep, en", [
    ("wake_post255.txt", E_FAST, E_SLOW),
    ("wake_post255_pslow.txt", E_SLOW, E_FAST),
])
def test_post_wake_known_error_both_orders(name, ep, en):
    f = post_wake_error(case(name), 220e-9)
    assert f["post_wake_p_lsb"] == pytest.approx(ep, rel=1e-3)
    assert f["post_wake_n_lsb"] == pytest.approx(en, rel=1e-3)
    assert f["post_wake_error_lsb"] == pytest.approx(E_SLOW, rel=1e-3)


def test_post_wake_swapped_outputs_fail(write):
    lines = []
    for l in data_lines(case("wake_post255.txt")):
        t, vp, vn = l.split()
        lines.append(f"{t} {vn} {vp}")
    with pytest.raises(MeasError, match="swapped"):
        post_wake_error(write("swap.txt", lines), 220e-9)


def test_post_wake_edge_moves_the_answer():
    # one period early, the sample read is the last one at mid-code: the whole 127 LSB step is the error
    f = post_wake_error(case("wake_post255.txt"), 210e-9)
    assert f["post_wake_error_lsb"] == pytest.approx(127, rel=1e-3)


def test_script_in_signoff_dir_needs_both_files(tmp_path):
    (tmp_path / "wake_samples.txt").write_text(open(EXP).read())
    r = run_script("wake", "--t-en", "100e-9", env_dir=tmp_path)
    assert r.returncode != 0
    assert r.stdout == ""
    assert "wake2_samples.txt: missing" in r.stderr
    (tmp_path / "wake2_samples.txt").write_text(open(case("wake_post255.txt")).read())
    r = run_script("wake", "--t-en", "100e-9", "--t-step", "220e-9", env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["wake_ns"] == pytest.approx(CROSS_N, abs=1.0)
    assert f["post_wake_error_lsb"] == pytest.approx(E_SLOW, rel=1e-3)


# ---- second phase of en against clk (benches/wake.sp run 2) ----
def test_late_phase_worse_either_order(tmp_path):
    # the same samples read with en 20 ns earlier take 20 ns longer: the later run is picked in either order
    (tmp_path / "s.txt").write_text(open(EXP).read())
    for t_en, t_late, early, late in (("100e-9", "80e-9", CROSS_N, CROSS_N + 20),
                                      ("80e-9", "100e-9", CROSS_N + 20, CROSS_N)):
        r = run_script("wake", tmp_path / "s.txt", "--t-en", t_en, "--late", tmp_path / "s.txt", "--t-en-late", t_late)
        assert r.returncode == 0, r.stderr
        f = figures(r.stdout)
        assert f["wake_early_ns"] == pytest.approx(early, abs=1.0)
        assert f["wake_late_ns"] == pytest.approx(late, abs=1.0)
        assert f["wake_ns"] == pytest.approx(CROSS_N + 20, abs=1.0)


def test_script_in_signoff_dir_needs_the_late_file(tmp_path):
    (tmp_path / "wake_samples.txt").write_text(open(EXP).read())
    (tmp_path / "wake2_samples.txt").write_text(open(case("wake_post255.txt")).read())
    r = run_script("wake", "--t-en", "100e-9", "--t-en-late", "100e-9", env_dir=tmp_path)
    assert r.returncode != 0
    assert "wake_late_samples.txt: missing" in r.stderr
    (tmp_path / "wake_late_samples.txt").write_text(open(case("wake_drift.txt")).read())
    r = run_script("wake", "--t-en", "100e-9", "--t-en-late", "100e-9", env_dir=tmp_path)
    assert r.returncode != 0
    assert "drifts" in r.stderr
