from types import SimpleNamespace

import pytest

from kakrxsizer import mismatch, tia

CORNERS = {"typical": "tt", "fast_hot": "ff"}


@pytest.fixture
def sizing(monkeypatch, tmp_path):
    """matched_reference with the sizing and the estimate replaced by a table of standard
    deviations (V) by stack width and corner."""
    def run(table):
        monkeypatch.setattr(tia.bias_cell, "size_reference",
                            lambda *args, stack_width, **kwargs: SimpleNamespace(sizes={"width": stack_width}))
        monkeypatch.setattr(mismatch, "kit", lambda: {})
        monkeypatch.setattr(mismatch, "stack_point", lambda corner, sizes, folder: (corner, sizes["width"]))
        monkeypatch.setattr(mismatch, "contributions",
                            lambda sizes, point, params: {"pair": table[point[1]][point[0]]})
        return tia.matched_reference(CORNERS, None, None, None, None, None, None, tmp_path)
    return run


def test_the_narrowest_width_within_the_limit_at_every_corner_is_taken(sizing):
    # 1 um misses at fast_hot just past 1.0 mV, 2 um holds just inside at both
    reference = sizing({1.0: {"tt": 0.9e-3, "ff": 1.0001e-3}, 2.0: {"tt": 0.7e-3, "ff": 0.9999e-3},
                        3.0: {"tt": 0.5e-3, "ff": 0.6e-3}, 4.0: {"tt": 0.4e-3, "ff": 0.5e-3}})
    assert reference.sizes["width"] == 2.0
    assert reference.mismatch == {"typical": {"pair": 0.7e-3}, "fast_hot": {"pair": 0.9999e-3}}


def test_the_worst_corner_decides_in_either_order(sizing):
    assert sizing({1.0: {"tt": 1.2e-3, "ff": 0.8e-3}, 2.0: {"tt": 0.9e-3, "ff": 0.8e-3},
                   3.0: {"tt": 0.1e-3, "ff": 0.1e-3}, 4.0: {"tt": 0.1e-3, "ff": 0.1e-3}}).sizes["width"] == 2.0
    assert sizing({1.0: {"tt": 0.8e-3, "ff": 1.2e-3}, 2.0: {"tt": 0.8e-3, "ff": 0.9e-3},
                   3.0: {"tt": 0.1e-3, "ff": 0.1e-3}, 4.0: {"tt": 0.1e-3, "ff": 0.1e-3}}).sizes["width"] == 2.0


def test_no_width_within_the_limit_stops_the_sizing(sizing):
    table = {width: {"tt": 1.1e-3, "ff": 1.5e-3} for width in tia.STACK_WIDTHS}
    with pytest.raises(tia.SizingError, match=r"no stack width .* 1 mV .*4 um: 1.5 mV"):
        sizing(table)
