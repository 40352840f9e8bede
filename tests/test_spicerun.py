import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

MENDED_OP = """Using KLU as Direct Linear Solver
Warning: singular matrix:  check node xdco.xcore.f30_a

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Total analysis time (seconds) = 12.5
"""


def test_a_singular_op_that_gmin_stepping_mends_is_no_failure():
    assert spicerun.fatal_line(MENDED_OP) is None


def test_a_singular_matrix_with_no_stepping_after_it_fails():
    log = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x1\nrusage\n"
    assert spicerun.fatal_line(log) == "Warning: singular matrix:  check node x1"


# the loop bench's ten cycles at tt, from the CI run of commit 47dfad1
CYCLES_OP = """Warning: singular matrix:  check node xtop.xdco.xcore.f2_g

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node xtop.xdco.xcore.f2_g

Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
1 : condition met: stop  when time > 1e-08
"""


def test_a_singular_op_that_source_stepping_mends_after_failed_gmin_steps_is_no_failure():
    assert spicerun.fatal_line(CYCLES_OP) is None


def test_an_op_whose_every_stepping_fails_still_fails():
    log = CYCLES_OP.replace("Note: Source stepping completed", "Warning: Source stepping failed")
    log += "Error: no convergence in the operating point\n"
    assert spicerun.fatal_line(log) == "Warning: singular matrix:  check node xtop.xdco.xcore.f2_g"


def test_a_stepping_after_other_output_does_not_mend_it():
    log = "Warning: singular matrix:  check node x1\nline\nNote: Source stepping completed\n"
    assert spicerun.fatal_line(log) == "Warning: singular matrix:  check node x1"


def test_a_failed_transient_still_fails():
    log = MENDED_OP + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert "Timestep too small" in spicerun.fatal_line(log)


def test_a_clean_log_passes():
    assert spicerun.fatal_line("Note: Starting source stepping\nNote: Source stepping completed\n") is None


# STOPPING A RUN

LONG_DECK = """long run
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.control
tran 1p 1m
echo never_here = 1
.endc
.end
"""


def test_a_run_stopped_by_name_ends_and_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    timer = threading.Timer(1.0, spicerun.stop, args=("long_stopped",))
    timer.start()
    began = time.monotonic()
    with pytest.raises(spicerun.SimulationError, match="stopped"):
        spicerun.simulate(deck, "long_stopped", tmp_path)
    assert time.monotonic() - began < 20


def test_a_run_stopped_before_it_starts_never_runs(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(LONG_DECK)
    spicerun.stop("never_started")
    with pytest.raises(spicerun.SimulationError, match="stopped"):
        spicerun.simulate(deck, "never_started", tmp_path)
    assert not (tmp_path / "never_started.log").exists()
