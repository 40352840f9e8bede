import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import band_search  # noqa: E402
import loop_model as lm  # noqa: E402

PARAMS = ROOT / "model" / "rnm_params.svh"
MODELS = [ROOT / "model" / name for name in ("dco_rnm.sv", "divider_rnm.sv", "tdc_rnm.sv")]
TT = 0

# One differently read code near a threshold restarts the 32 quiet codes to
# track, and the bench reads lock one edge after it is set.
TOLERANCE_CYCLES = 32


def svh_table(text, name, corner):
    body = re.search(rf"function automatic real {name}\(.*?endfunction", text, re.S)
    assert body, f"{name} missing from {PARAMS.name}"
    rows = re.findall(r"\{4'd(\d+), 4'd(\d+)\}: return ([-+0-9.eE]+);", body.group(0))
    values = [float(v) for c, _, v in rows if int(c) == corner]
    assert values, f"{name} has no rows at corner {corner}"
    return values


class BenchDco:
    """dco_rnm's code_hz: unit i in core i mod 4, 1/f^2 a cubic in x/32."""

    def __init__(self, text, corner):
        self.cubic = svh_table(text, "rnm_cubic", corner)
        self.bits = svh_table(text, "rnm_bit_weight", corner)
        self.units = svh_table(text, "rnm_unit_weight", corner)

    def frequency(self, coarse, count):
        x = sum(w for b, w in enumerate(self.bits) if coarse >> b & 1)
        x = (x + sum(self.units[i % 4] for i in range(count))) / 32.0
        c = self.cubic
        return 1e9 / np.sqrt(((c[0] * x + c[1]) * x + c[2]) * x + c[3])


def bench_lock_us(work):
    # build as tb/logic.mk
    target = work / "logic_tb.vvp"
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    assert rtl, "no RTL in rtl/"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "logic_tb", "-o",
                    str(target), str(ROOT / "tb" / "logic_tb.sv"), *map(str, MODELS), *map(str, rtl)],
                   check=True, capture_output=True, text=True)
    # no single-case selector: the cold-start group, three corners
    run = subprocess.run(["vvp", "-n", str(target), "+group=cold_start"], check=True,
                         capture_output=True, text=True, cwd=work)
    found = re.findall(r"^lock_us_tt = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, f"logic_tb printed {len(found)} lock_us_tt lines"
    assert re.fullmatch(r"\d+\.\d+", found[0]), f"logic_tb: lock_us_tt = {found[0]}"
    return float(found[0])


def model_lock_us():
    text = PARAMS.read_text()
    dco = BenchDco(text, TT)
    first_edge_ps = svh_table(text, "rnm_first_edge_ps", TT)[0]  # start phase 0
    p = lm.LoopParameters(thresholds_ps=tuple(svh_table(text, "rnm_threshold_ps", TT)))
    T, f0 = lm.PERIOD, lm.TARGET_HZ

    # first window phase
    # div_rst falls one edge before the search starts, the first edge comes
    # first_edge_ps late at 4.0 GHz, and the count reads two edges late.
    start_hz = dco.frequency(32, 16)
    phase = (p.search_wait - 1) * T * start_hz / lm.DIVIDE - first_edge_ps * 1e-12 * f0 / lm.DIVIDE

    # restart error at the first enabled edge
    # first edge scaled by the DCO's period, then one more div_clk period
    coarse, preset, _ = band_search.search(p, dco, None, band_search.carried_counter(p, dco, phase))
    f = dco.frequency(coarse, preset >> p.frac_bits)
    error_ps = first_edge_ps * f0 / f + 2e12 * T * (f0 / f - 1.0)

    result = band_search.lock_case(p, dco, phase, error_ps)
    assert result["lock_cycles"] is not None, "model: no lock before the timeout"
    return result["lock_cycles"] * T * 1e6


def test_cold_start_tt_lock_time_agrees(tmp_path):
    bench = bench_lock_us(tmp_path)
    model = model_lock_us()
    tolerance_us = TOLERANCE_CYCLES * lm.PERIOD * 1e6
    assert abs(model - bench) <= tolerance_us, (
        f"lock at tt: model {model:.3f} us, logic bench {bench:.3f} us, "
        f"tolerance {tolerance_us:.3f} us")
