import sys
from pathlib import Path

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


def test_a_stepping_far_after_the_warning_does_not_mend_it():
    log = "Warning: singular matrix:  check node x1\n" + "line\n" * 20 + "Note: Source stepping completed\n"
    assert spicerun.fatal_line(log) == "Warning: singular matrix:  check node x1"


def test_a_failed_transient_still_fails():
    log = MENDED_OP + "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"
    assert "Timestep too small" in spicerun.fatal_line(log)


def test_a_clean_log_passes():
    assert spicerun.fatal_line("Note: Starting source stepping\nNote: Source stepping completed\n") is None
