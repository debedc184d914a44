import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import overload  # noqa: E402
import tb  # noqa: E402

END = 26.9e-3


def test_first_clean_packet_sets_the_recovery():
    packets = [(36.9e-3, 13), (61.9e-3, 0), (86.9e-3, 0)]
    assert overload.recovery(END, packets) == pytest.approx(35e-3)


def test_order_of_the_packets_does_not_matter():
    packets = [(86.9e-3, 0), (36.9e-3, 0), (61.9e-3, 2)]
    assert overload.recovery(END, packets) == pytest.approx(10e-3)


def test_a_packet_without_edges_is_not_clean():
    assert overload.recovery(END, [(36.9e-3, None), (61.9e-3, 0)]) == pytest.approx(35e-3)


@pytest.mark.parametrize("packets", [[], [(36.9e-3, 1), (61.9e-3, None)], [(20e-3, 0)]])
def test_no_clean_packet_after_the_strong_one_fails(packets):
    with pytest.raises(tb.BenchError):
        overload.recovery(END, packets)
