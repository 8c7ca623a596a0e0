"""meas/glitch.py on a carry with a slow tail and a static error: window length, window start and the step's scale."""
import pytest

from conftest import case
from meas.glitch import glitch_area

TAIL = case("glitch_tail_static.txt")     # answer +12.500 pV*s, step at edge 1, carry at edge 3


def test_tail_and_static_error_known_area():
    # a window of half a period gives 8.25, one of 2 ns 2.46, one started a tenth early 12.0, the step scaled by
    # the carry's own step instead of full scale / 255 about 8.0: each is far outside 0.01
    f = glitch_area(TAIL, 1, 3)
    assert f["glitch_net_pvs"] == pytest.approx(12.5, abs=0.01)
    assert f["glitch_pvs"] == pytest.approx(12.5, abs=0.01)
