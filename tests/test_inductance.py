import math

import pytest

from towlna import inductance


def test_bar_known_answer():
    # 10 um by 1 um by 0.5 um: 0.2 pH/um * 10 um * (ln(20 / 1.5) + 0.5 + 0.2235 * 1.5 / 10)
    assert inductance.bar_inductance(10, 1, 0.5) == pytest.approx(6.24758, abs=1e-4)


def test_bar_twice_as_long_gives_more_than_twice():
    short = inductance.bar_inductance(5, 1.2, 0.49)
    assert inductance.bar_inductance(10, 1.2, 0.49) > 2 * short


@pytest.mark.parametrize("sizes", [(0, 1, 1), (1, -1, 1), (1, 1, 0), (math.nan, 1, 1)])
def test_bar_refuses_sizes(sizes):
    with pytest.raises(ValueError):
        inductance.bar_inductance(*sizes)


def test_stack_heights(cases):
    stack = inductance.read_stack(cases / "stack.itf")
    # MetalA sits on oxBase, MetalB on oxBase and oxMid
    assert stack["MetalA"] == pytest.approx((3.0, 0.5))
    assert stack["MetalB"] == pytest.approx((4.5, 1.0))
    assert inductance.stack_height(stack, "MetalA", "MetalB") == pytest.approx(1.75)
    with pytest.raises(ValueError):
        inductance.stack_height(stack, "MetalB", "MetalA")
    with pytest.raises(KeyError):
        inductance.stack_height(stack, "MetalA", "MetalC")


def test_garbled_itf_refused(cases):
    with pytest.raises(ValueError, match="thickness"):
        inductance.read_stack(cases / "stack_garbled.itf")


def test_missing_itf_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        inductance.read_stack(tmp_path / "none.itf")


def test_parallel_mutual_known_answer():
    # 10 um bars 1 um apart: 0.2 * 10 * (ln(10 + sqrt(101)) - sqrt(1.01) + 0.1)
    assert inductance.parallel_mutual(10, 1) == pytest.approx(4.18647, abs=1e-4)


def test_parallel_mutual_falls_with_distance_and_stays_under_self():
    near, far = inductance.parallel_mutual(5, 0.5), inductance.parallel_mutual(5, 2.0)
    assert near > 2 * far
    assert near < inductance.bar_inductance(5, 0.5, 0.49)


def test_overlap_mutual_either_order():
    # 4 um of overlap between a 6 um and a 10 um run, 1.8 um apart
    first, second = (0.0, 6.0), (2.0, 12.0)
    expected = inductance.parallel_mutual(4.0, 1.8)
    assert inductance.overlap_mutual(first, second, 1.8) == pytest.approx(expected)
    assert inductance.overlap_mutual(second, first, 1.8) == pytest.approx(expected)
    assert inductance.overlap_mutual((6.0, 0.0), (12.0, 2.0), 1.8) == pytest.approx(expected)
    assert inductance.overlap_mutual((0.0, 1.0), (2.0, 3.0), 1.8) == 0.0


@pytest.mark.parametrize("sizes", [(0, 1), (1, 0), (-2, 1), (1, math.inf), (math.nan, 1)])
def test_parallel_mutual_refuses_sizes(sizes):
    with pytest.raises(ValueError):
        inductance.parallel_mutual(*sizes)


@pytest.mark.parametrize("spans", [((0.0, 0.0), (0.0, 1.0)), ((0.0, math.nan), (0.0, 1.0)), ((0.0,), (0.0, 1.0))])
def test_overlap_mutual_refuses_spans(spans):
    with pytest.raises(ValueError):
        inductance.overlap_mutual(*spans, 1.0)
