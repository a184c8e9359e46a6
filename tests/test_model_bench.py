"""The model bench's reading of the lane's window: the first bit it compares, read at the sampling instant and at
the best phase, on a synthetic corner model; a channel it lacks fails."""
import numpy as np
import pytest

import test_model_corner as synthetic
from benches import corner_model as model_bench
from model import corner
from txslice.slice import UI

CODES = {"pre": 8, "main": 60, "post1": 20, "post2": 4}


def long_model(gain=0.5):
    m = synthetic.synthetic_model(gain=gain, aggressor=True)
    for field in ("h_link", "far", "aggressors"):
        setattr(m, field, {"long": getattr(m, field)["x"]})
    return m


def test_lane_window_starts_where_the_lane_compares():
    m = long_model()
    at_instant, best, first = model_bench.lane_window_eye(m, CODES)
    lane = model_bench.lane_bench
    # the bits between bit 0 at the pipeline bound and the lane's first decision, less the far-end instant
    window = lane.CHANNEL_DELAY_BOUND + lane.ISI_SETTLE + m.pad_latency_s
    assert first == int(np.ceil((window - corner.sampling_index(m, "long", CODES) * corner.DT) / UI))
    assert 0 < at_instant["height_v"] <= best["height_v"] + 1e-12


def test_lane_window_of_a_swapped_link_or_a_missing_channel_fails():
    with pytest.raises(corner.ModelError):
        model_bench.lane_window_eye(long_model(gain=-0.5), CODES)     # no positive cursor
    with pytest.raises(corner.ModelError):
        model_bench.lane_window_eye(synthetic.synthetic_model(gain=0.5, aggressor=True), CODES)   # 'x' only
