import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import decoder_spice  # noqa: E402

FLOW = ROOT / decoder_spice.DEFAULT_FLOW
ROUTED_DEF = FLOW / decoder_spice.FINAL_DEF
ROUTED_VERILOG = FLOW / decoder_spice.FINAL_VERILOG
SPICE = ROOT / decoder_spice.DEFAULT_SPICE
VERILOG = ROOT / decoder_spice.DEFAULT_VERILOG
PHYSICAL = re.compile(r"__(fill|tap|decap)")


def routed(path):
    # The sign-off run's flow bench rebuilds build/flow, so a missing result is a failure.
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing, run flow/run.sh first"
    return path


def functional(cells):
    return {name: cell for name, cell in cells.items() if not PHYSICAL.search(cell)}


def routed_cells():
    components = decoder_spice.read_def_components(routed(ROUTED_DEF))
    return functional({"X" + decoder_spice.spice_name(name): cell for name, cell in components.items()})


def spice_cells(path):
    cells, inside = {}, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "cz_decoder"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx":
            assert fields[0] not in cells, f"{fields[0]} appears twice"
            cells[fields[0]] = fields[-1]
    return cells


def test_committed_spice_has_the_routed_cells():
    committed = functional(spice_cells(SPICE))
    expected = routed_cells()
    assert sorted(committed.items()) == sorted(expected.items())


def test_committed_verilog_has_the_routed_cells():
    _, instances, _ = decoder_spice.read_verilog(VERILOG)
    committed = functional({"X" + decoder_spice.spice_name(name): cell for name, cell, _ in instances})
    assert sorted(committed.items()) == sorted(routed_cells().items())


def test_committed_netlists_are_what_the_routed_flow_writes(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / decoder_spice.CELL_LIBRARY
    lines, left_out = decoder_spice.convert(routed(ROUTED_VERILOG), routed(ROUTED_DEF), library)
    decoder_spice.write_spice(tmp_path / "cz_decoder.spice", FLOW, lines, left_out)
    decoder_spice.write_verilog(tmp_path / "cz_decoder.v", FLOW, ROUTED_VERILOG)
    assert (tmp_path / "cz_decoder.spice").read_text() == SPICE.read_text()
    assert (tmp_path / "cz_decoder.v").read_text() == VERILOG.read_text()


def test_build_simulates_the_committed_spice():
    built = ROOT / "build" / "spice" / "cz_decoder.spice"
    assert built.is_file(), "build/spice/cz_decoder.spice is missing, run make decoder"
    assert built.read_text() == SPICE.read_text()


def test_spice_leaves_out_only_cells_without_devices():
    library = Path(os.environ["PDK_ROOT"]) / decoder_spice.CELL_LIBRARY
    _, devices = decoder_spice.read_library(library)
    components = decoder_spice.read_def_components(routed(ROUTED_DEF))
    kept = spice_cells(SPICE)
    for name, cell in components.items():
        assert (("X" + decoder_spice.spice_name(name)) in kept) == devices[cell], f"{name} ({cell})"
