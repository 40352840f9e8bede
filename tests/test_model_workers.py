import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_model as lm  # noqa: E402

BLOCKS = {"fine_hz_per_unit": 0.6708e6, "coarse_step_hz": 9.995e6, "f16_hz": 4.00197e9,
          "coarse_lock_code": 36, "thresholds_ps": [-23.78, -17.78, -10.78, -4.28, 3.22, 10.22, 16.22, 23.35],
          "divider_delay_s": 41.8e-12, "restart_error_ps": -240.0,
          "phase_noise": {"offset_hz": [1e6, 10e6], "dbc_hz": [-124.7, -147.1]}}

# One fraction of each kind and two seeds, so that the mean over seeds is taken
SMALL = {"seeds": (1, 2), "fractions": (0.25,), "jitter_fractions": (0.02,)}


def test_workers_give_the_serial_figures_bit_for_bit():
    serial = lm.run(BLOCKS, workers=1, **SMALL)
    parallel = lm.run(BLOCKS, workers=3, **SMALL)
    assert list(parallel) == list(serial)
    assert {name: repr(value) for name, value in parallel.items()} == \
        {name: repr(value) for name, value in serial.items()}


def test_rows_take_the_worst_probe_and_the_half_ps_bandwidth():
    figures = lm.run(BLOCKS, workers=1, **SMALL)
    amplitudes = lm.probe_amplitudes(lm.parameters_from_blocks(BLOCKS))
    peakings = [figures[f"{name}peaking_db"] for name in amplitudes]
    assert len(set(peakings)) > 1
    assert figures["peaking_db"] == max(peakings)
    assert figures["peaking_amplitude_ps"] == list(amplitudes.values())[int(np.argmax(peakings))]
    assert figures["bandwidth_mhz"] == figures["probe_0p5ps_bandwidth_mhz"]


def test_probe_figures_through_a_pool_match_the_serial_call():
    p = lm.parameters_from_blocks(BLOCKS)
    frequencies = lm.probe_frequencies(8192)[::3]
    serial = lm.probe_figures(p, 1.0, (1, 2), frequencies, (0.0,))
    with lm.model_pool(2) as pool:
        parallel = lm.probe_figures(p, 1.0, (1, 2), frequencies, (0.0,), pool=pool)
    assert repr(parallel) == repr(serial)


@pytest.mark.parametrize("workers", [0, lm.MAX_WORKERS + 1])
def test_worker_count_outside_its_range_is_refused(workers):
    with pytest.raises(ValueError):
        lm.model_pool(workers)
