import pytest

from kadcell import ngspice
from kadcell.ngspice import SimulationError


def test_root_include_is_inlined(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "levels.inc").write_text(".param level=0.75\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include $ROOT/benches/levels.inc\nV1 a 0 {level}\n.end\n")
    assert ngspice.bench_text(deck, root=tmp_path) == "* bench\n.param level=0.75\nV1 a 0 {level}\n.end\n"


def test_other_includes_are_kept(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include models.spice\n.end\n")
    assert ngspice.bench_text(deck, root=tmp_path) == deck.read_text()


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include $ROOT/benches/absent.inc\n.end\n")
    with pytest.raises(SimulationError, match="absent.inc"):
        ngspice.bench_text(deck, root=tmp_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read the testbench"):
        ngspice.bench_text(tmp_path / "absent.sp")
