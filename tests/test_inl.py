"""meas/inl.py: superposition from known weights, a planted 2 LSB step, unequal extremes in both orders, bad inputs."""
import pytest

from conftest import case, data_lines, figures, run_script
from meas.common import MeasError
from meas.inl import inl_dnl

U = 400 * 3.922e-6
W_U = [32.3, 31.6, 32.1, 31.8, 32.4, 31.9, 32.2]     # typed in from levels_weights.txt's header
W_B = [1.02, 1.98, 4.05, 7.9, 16.2]


def test_superposition_from_known_weights():
    # reference: each code's units summed bit by bit, endpoint line through codes 0 and 255
    total = sum(W_U) + sum(W_B)
    lsb = total / 255
    on = []
    for c in range(256):
        on.append(sum(W_U[k] for k in range(c >> 5)) + sum(W_B[j] for j in range(5) if c & (1 << j)))
    inl = [on[c] / lsb - c for c in range(256)]
    dnl = [(on[c] - on[c - 1]) / lsb - 1 for c in range(1, 256)]
    f = inl_dnl(case("levels_weights.txt"))
    assert f["inl_lsb"] == pytest.approx(max(abs(x) for x in inl), abs=1e-6)
    assert f["dnl_lsb"] == pytest.approx(max(abs(x) for x in dnl), abs=1e-6)
    assert f["inl_max_lsb"] == pytest.approx(max(inl), abs=1e-6)
    assert f["inl_min_lsb"] == pytest.approx(min(inl), abs=1e-6)
    assert f["dnl_max_lsb"] == pytest.approx(max(dnl), abs=1e-6)
    assert f["dnl_min_lsb"] == pytest.approx(min(dnl), abs=1e-6)
    assert f["sup_residual_lsb"] == pytest.approx(0.1, abs=1e-6)


def test_planted_2lsb_step_at_the_carry():
    f = inl_dnl(case("levels_carry_step.txt"))
    assert f["dnl_max_lsb"] == pytest.approx(0.9921875, abs=1e-6)
    assert f["dnl_lsb"] == pytest.approx(0.9921875, abs=1e-6)
    assert f["inl_max_lsb"] == pytest.approx(127 / 256, abs=1e-6)
    assert f["inl_min_lsb"] == pytest.approx(-127 / 256, abs=1e-6)


def test_ramp_with_planted_step_full_transfer():
    f = inl_dnl(case("levels_ramp_step_full.txt"), full=True)
    assert f["dnl_lsb"] == pytest.approx(0.9921875, abs=1e-6)
    assert f["dnl_min_lsb"] == pytest.approx(-1 / 256, abs=1e-6)
    assert f["inl_max_lsb"] == pytest.approx(155 / 256, abs=1e-6)
    assert f["inl_min_lsb"] == pytest.approx(-99 / 256, abs=1e-6)
    assert f["inl_lsb"] == pytest.approx(155 / 256, abs=1e-6)
    # the 14 codes see the extra unit between codes 96 and 128, so superposition puts it on u4: it differs from the
    # full transfer by one unit (255/256 LSB) on codes 100..127
    assert f["sup_error_lsb"] == pytest.approx(255 / 256, abs=1e-6)
    assert f["dnl_sup_max_lsb"] == pytest.approx(0.9921875, abs=1e-6)


@pytest.mark.parametrize("name, inl_max, inl_min, dnl_max, dnl_min", [
    ("levels_inl_pos.txt", 0.8, -0.3, 0.8, -1.1),
    ("levels_inl_neg.txt", 0.3, -0.8, 1.1, -0.8),
])
def test_unequal_extremes_both_orders(name, inl_max, inl_min, dnl_max, dnl_min):
    f = inl_dnl(case(name))
    assert f["inl_max_lsb"] == pytest.approx(inl_max, abs=1e-6)
    assert f["inl_min_lsb"] == pytest.approx(inl_min, abs=1e-6)
    assert f["dnl_max_lsb"] == pytest.approx(dnl_max, abs=1e-6)
    assert f["dnl_min_lsb"] == pytest.approx(dnl_min, abs=1e-6)
    assert f["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert f["dnl_lsb"] == pytest.approx(1.1, abs=1e-6)


def test_missing_code_fails(write):
    lines = [l for l in data_lines(case("levels_weights.txt")) if l.split()[0] != "64"]
    with pytest.raises(MeasError, match=r"missing code\(s\) \[64\]"):
        inl_dnl(write("levels.txt", lines))


def test_duplicate_code_fails(write):
    lines = data_lines(case("levels_weights.txt"))
    with pytest.raises(MeasError, match="twice"):
        inl_dnl(write("levels.txt", lines + [lines[3]]))


def test_unexpected_code_fails(write):
    lines = data_lines(case("levels_weights.txt"))
    with pytest.raises(MeasError, match="unexpected"):
        inl_dnl(write("levels.txt", lines + ["100 0.0"]))


def test_garbled_line_fails(write):
    lines = data_lines(case("levels_weights.txt"))
    lines[5] = lines[5] + " V"
    with pytest.raises(MeasError, match="code volts"):
        inl_dnl(write("levels.txt", lines))


def test_truncated_file_fails(write):
    lines = data_lines(case("levels_weights.txt"))
    cut = lines[:-1] + [lines[-1].split()[0]]      # the last line cut after its code
    with pytest.raises(MeasError):
        inl_dnl(write("levels.txt", cut))


def test_swapped_outputs_fail(write):
    lines = []
    for l in data_lines(case("levels_weights.txt")):
        c, v = l.split()
        lines.append(f"{c} {-float(v):.9e}")
    with pytest.raises(MeasError, match="swapped"):
        inl_dnl(write("levels.txt", lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        inl_dnl(tmp_path / "levels.txt")


def test_full_needs_all_256_codes():
    with pytest.raises(MeasError, match="missing"):
        inl_dnl(case("levels_weights.txt"), full=True)


def test_script_reads_signoff_dir(tmp_path):
    (tmp_path / "levels.txt").write_text(open(case("levels_inl_neg.txt")).read())
    r = run_script("inl", env_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["inl_lsb"] == pytest.approx(0.8, abs=1e-6)
    assert f["dnl_lsb"] == pytest.approx(1.1, abs=1e-6)


def test_script_fails_without_signoff_dir_or_path():
    r = run_script("inl")
    assert r.returncode != 0
    assert r.stdout == ""
    assert "SIGNOFF_DIR" in r.stderr
