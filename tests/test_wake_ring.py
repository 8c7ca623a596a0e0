"""meas/wake.py on an output that rings out of the band after first entering it: the last exit counts."""
import pytest

from conftest import case
from meas.wake import wake_time

RING = case("wake_ring.txt")     # vp enters the band at 97.073 ns and leaves it for the last time at 162.498 ns


def test_ringing_output_last_exit():
    f = wake_time(RING, 100e-9)
    assert f["wake_p_ns"] == pytest.approx(162.498, abs=0.01)
    assert f["wake_ns"] == pytest.approx(162.498, abs=0.01)
