import pytest

import sim
import spice


def test_cells_of_the_pa_bench_each_once():
    paths = [path.name for path in sim.cells_for(spice.ROOT / "benches" / "pa.sp")]
    assert len(paths) == len(set(paths))
    assert {"dpa_cell.sp", "test_buffer.sp", "bias_mirror.sp", "transformer.sp"} <= set(paths)


def test_missing_cell_schematic_fails(monkeypatch, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nx1 a b dpa_cell\n.end\n")
    monkeypatch.setattr(sim, "leaf_cells", lambda: {"dpa_cell": tmp_path / "nowhere.sp"})
    with pytest.raises(spice.SimulationError):
        sim.cells_for(deck)


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner_header("nokit_corner")
