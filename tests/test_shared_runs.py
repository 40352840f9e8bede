import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

DECK = """
xdivider vdd mid 0 halves
vvdd vdd 0 {vdd}
.control
op
print v(mid)
echo ratio = $&v(mid)
.endc
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    monkeypatch.setattr(spicerun, "CACHE", tmp_path / "cache")
    for key, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(netlist)}.items():
        monkeypatch.setenv(key, value)

    def run(bench_name, top_ohms=1000, body=DECK):
        netlist.write_text(f"* The cells of bench {bench_name}\n.subckt halves a b c\n"
                           f"r1 a b {top_ohms}\nr2 b c 1000\n.ends\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / bench_name))
        figures = spicerun.run(body, "divider", shared=True)
        return figures, spicerun.workdir("divider")
    return run


def test_second_bench_gets_the_first_run(bench):
    first, first_folder = bench("model")
    second, second_folder = bench("loop")
    assert first["ratio"] == pytest.approx(0.6)
    assert second == first
    assert not (first_folder / "shared_from").exists()
    assert (second_folder / "shared_from").read_text().strip() == str(first_folder)
    assert (second_folder / "divider.log").exists()


def test_changed_cell_runs_again(bench):
    bench("model")
    changed, folder = bench("loop", top_ohms=3000)
    assert changed["ratio"] == pytest.approx(0.3)
    assert not (folder / "shared_from").exists()


def test_failed_run_is_not_stored(bench):
    broken = DECK.replace("halves", "nosuchcell")
    with pytest.raises(spicerun.SimulationError):
        bench("model", body=broken)
    with pytest.raises(spicerun.SimulationError):
        bench("loop", body=broken)
    assert not any(path.is_dir() for path in spicerun.CACHE.iterdir())


def test_unused_cell_leaves_the_key(bench, tmp_path):
    bench("model")
    netlist = Path(spicerun.os.environ["SIGNOFF_NETLIST"])
    spicerun.os.environ["SIGNOFF_DIR"] = str(tmp_path / "loop")
    netlist.write_text(netlist.read_text() + ".subckt unused a b\nr1 a b 5\n.ends\n")
    figures = spicerun.run(DECK, "divider", shared=True)
    assert figures["ratio"] == pytest.approx(0.6)
    assert (tmp_path / "loop" / "divider" / "shared_from").exists()


def test_continued_instance_line_reaches_its_cell():
    blocks, outside = spicerun.split_subcircuits(
        ["* The cells of bench loop", ".subckt top a", "x1 a", "+ leaf", ".ends",
         ".subckt leaf a", "r1 a 0 1", ".ends", ".param k=1"])
    assert set(blocks) == {"top", "leaf"}
    assert outside == [".param k=1"]
    assert "leaf" in spicerun.instantiated(blocks["top"])


def test_key_follows_a_cell_called_with_parameters_and_a_nested_include(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    inner = tmp_path / "inner.sp"
    outer = tmp_path / "outer.sp"
    outer.write_text(f".include {inner}\n")
    deck = f"title\n.include {outer}\nx1 a b leaf params: r = 5\n.end\n"

    def key(ohms):
        inner.write_text(f".subckt leaf a b r=1\nr1 a b {ohms}\n.ends\n")
        return spicerun.run_key(deck, folder)
    assert key(1000) != key(2000)


def test_lowered_runs_start_at_the_lower_priority(bench, monkeypatch):
    commands = []
    real = spicerun.subprocess.run

    def record(command, **kwargs):
        commands.append(command)
        return real(command, **kwargs)
    monkeypatch.setattr(spicerun.subprocess, "run", record)
    bench("model")
    with spicerun.lowered():
        bench("loop", top_ohms=3000)
    assert commands[0][0] == "ngspice"
    assert commands[1][:3] == ["nice", "-n", str(spicerun.BACKGROUND_NICE)]
