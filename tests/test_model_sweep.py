import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "catchzero.osdi"

spec = importlib.util.spec_from_file_location("cz_yield", ROOT / "scripts" / "yield.py")
yield_script = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = yield_script
spec.loader.exec_module(yield_script)
bench = yield_script.bench
transfer = yield_script.transfer

COARSE_UNIT = 20e-9
FINE_UNIT = 5e-9
CORNER = yield_script.Corner("test", 1.8, 1.2)

# the transient sweep samples each code 0.45 us after it changes, which leaves about 0.005 LSB
TRANSIENT = 0.01
DC = 1e-4


@pytest.fixture(scope="module")
def osdi():
    if not OSDI.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=False)
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing and make model did not build it")
    return OSDI


def ideal(coarse=COARSE_UNIT, fine=FINE_UNIT):
    """Cells of exactly their units, no output conductance, and no load on vref."""
    parameters = {}
    for cell, units in enumerate(yield_script.CELL_UNITS):
        parameters[f"i_coarse_{cell}"] = units * coarse
        parameters[f"i_fine_{cell}"] = units * fine
        parameters[f"g_coarse_{cell}"] = 0.0
        parameters[f"g_fine_{cell}"] = 0.0
    parameters.update(i_supply_coarse=20e-6, i_supply_fine=16e-6, vref_char=1.2, g_vref=0.0,
                      tau_range=1e-6, tau_steer=1e-9, v_out=0.9)
    return parameters


def with_cell(parameters, cell, units):
    changed = dict(parameters)
    changed[f"i_coarse_{cell}"] = units * COARSE_UNIT
    changed[f"i_fine_{cell}"] = units * FINE_UNIT
    return changed


def transient_sweep(folder, parameters, osdi):
    """The model in the transfer bench's code sweep, measured as that bench is."""
    folder.mkdir()
    card = folder / "catchzero_model.spice"
    bench.write_parameters(card, parameters, "test")
    corner = bench.Corner(folder, "", "", CORNER.vdd, CORNER.vref)
    deck = bench.sweep_deck(corner, "catchzero model: test sweep", bench.model_device(corner, osdi, card))
    bench.run(folder, "sweep", deck)
    return dict(transfer.measure_sweeps(folder / "coarse.dat", folder / "fine.dat"))


# transient code sweep of the model

def test_transient_ideal(tmp_path, osdi):
    figures = transient_sweep(tmp_path / "ideal", ideal(), osdi)
    for name in ("dnl_coarse_lsb", "dnl_fine_lsb", "inl_coarse_lsb", "inl_fine_lsb"):
        assert figures[name] < TRANSIENT
    assert figures["missing_codes"] == 0

    # 255 units into 2.5 kOhm, half each way
    assert figures["fs_pos_mv"] == pytest.approx(12.75, abs=0.01)
    assert figures["fs_neg_mv"] == pytest.approx(-12.75, abs=0.01)
    assert figures["fs_fine_pos_mv"] == pytest.approx(3.1875, abs=0.0025)
    assert figures["range_ratio"] == pytest.approx(4.0, abs=0.001)


def test_transient_binary_cell_one_unit_short(tmp_path, osdi):
    # With the 8-unit cell at 7 units the span is 254 units and the LSB 254/255
    # of a unit. The step into each major carry is 2 units, so the largest DNL
    # is 2 * 255/254 - 1 = 256/254, and the INL peaks at code 247 with 247/254.
    figures = transient_sweep(tmp_path / "short", with_cell(ideal(), 15, 7), osdi)
    assert figures["dnl_coarse_lsb"] == pytest.approx(256 / 254, abs=TRANSIENT)
    assert figures["dnl_fine_lsb"] == pytest.approx(256 / 254, abs=TRANSIENT)
    assert figures["inl_coarse_lsb"] == pytest.approx(247 / 254, abs=TRANSIENT)
    assert figures["inl_fine_lsb"] == pytest.approx(247 / 254, abs=TRANSIENT)
    assert figures["fs_pos_mv"] == pytest.approx(12.70, abs=0.01)
    assert figures["range_ratio"] == pytest.approx(4.0, abs=0.001)


# the yield deck: many instances, DC code sweep

@pytest.fixture(scope="module")
def dc_figures(tmp_path_factory, osdi):
    cards = [
        ideal(),
        with_cell(ideal(), 15, 7),
        with_cell(ideal(), 15, 6),
        ideal(coarse=2 * COARSE_UNIT),
    ]
    folder = tmp_path_factory.mktemp("dc") / "deck"
    transfers = yield_script.run_sweep(folder, CORNER, cards, osdi)
    return transfers, [yield_script.judge(coarse, fine) for coarse, fine in transfers]


def test_dc_ideal(dc_figures):
    transfers, figures = dc_figures
    coarse, fine = transfers[0]
    assert coarse[255] == pytest.approx(12.75e-3, rel=1e-6)
    assert coarse[0] == pytest.approx(-12.75e-3, rel=1e-6)
    assert fine[255] == pytest.approx(3.1875e-3, rel=1e-6)
    assert coarse[128] == pytest.approx(0.05e-3, rel=1e-6)
    assert figures[0].dnl < DC
    assert figures[0].inl < DC
    assert figures[0].missing == 0
    assert figures[0].correction_mv == pytest.approx(12.75, rel=1e-6)


def test_dc_binary_cell_one_unit_short(dc_figures):
    _, figures = dc_figures
    assert figures[1].dnl_coarse == pytest.approx(256 / 254, abs=DC)
    assert figures[1].dnl_fine == pytest.approx(256 / 254, abs=DC)
    assert figures[1].inl == pytest.approx(247 / 254, abs=DC)
    assert figures[1].correction_mv == pytest.approx(12.70, rel=1e-6)


def test_dc_binary_cell_two_units_short(dc_figures):
    # At 6 units the step into every code with bit 3 rising is -1 unit, so 16
    # codes of each range are missing, and the major carry's step of 3 units
    # gives the largest DNL, 3 * 255/253 - 1.
    _, figures = dc_figures
    assert figures[2].missing == 32
    assert figures[2].dnl == pytest.approx(3 * 255 / 253 - 1, abs=DC)


def test_dc_instances_keep_their_order(dc_figures):
    transfers, figures = dc_figures
    coarse, fine = transfers[3]
    assert coarse[255] == pytest.approx(25.5e-3, rel=1e-6)
    assert fine[255] == pytest.approx(3.1875e-3, rel=1e-6)
    assert figures[3].dnl < DC


def test_dc_matches_transient(tmp_path, osdi, dc_figures):
    figures = transient_sweep(tmp_path / "short", with_cell(ideal(), 15, 7), osdi)
    assert dc_figures[1][1].dnl_coarse == pytest.approx(figures["dnl_coarse_lsb"], abs=TRANSIENT)
    assert dc_figures[1][1].full_scale_mv == pytest.approx(figures["fs_pos_mv"], abs=0.01)
