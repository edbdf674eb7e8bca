#------------------------------------------------------------------------------
# test_model.py  gm-C model: lock, ladder and the block logs it reads
#------------------------------------------------------------------------------
import numpy as np
import pytest

from model import blocks, ladder
from tests.cases import model_inputs as cases

FC = 50e6


def ideal_ladder(g=0.7e-3, cutoff=FC, sized_for=0.7e-3):
    """Doubly terminated Butterworth ladder of lossless cells, 1, 2, 1 times g/wc."""
    cell = ladder.Cell(gm=g, g3=0, g5=0, g_out=0, g_in=0, c_in=0, c_fwd=0, c_rev=0, c_out=0)
    unit = sized_for / (2 * np.pi * cutoff)
    capacitors = [("n1p", "n1n", unit), ("n2p", "n2n", 2 * unit),
                  ("outp", "outn", unit - 0.5 * ladder.C_LOAD)]
    return ladder.Ladder([cell] * len(ladder.LADDER), capacitors, c_coupling=1e-6)


#---------------------------------------------------------------- ladder
def test_lossless_ladder_is_butterworth_at_its_cutoff():
    assert ideal_ladder().cutoff_hz() == pytest.approx(FC, rel=5e-3)


def test_cutoff_follows_gm():
    assert ideal_ladder(g=1.4e-3).cutoff_hz() == pytest.approx(2 * FC, rel=5e-3)


def test_ladder_passes_dc_with_unit_positive_gain():
    gain = ideal_ladder().response([1e3])[0]
    assert gain.real == pytest.approx(1.0, abs=1e-3)


def test_third_order_rolloff():
    model = ideal_ladder()
    assert model.gain_db(200e6) - model.gain_db(400e6) == pytest.approx(18.06, abs=0.3)


#---------------------------------------------------------------- lock
def test_lock_solves_replica_against_resistance():
    table = blocks.parse_blocks(cases.block_log())
    resistance = 700.0
    # 2 gm(rail) R = 1, gm = 2e-3 (rail - 0.5)^2
    expected = 0.5 + np.sqrt(1 / (2 * resistance * 2e-3))
    assert ladder.lock_rail(table, resistance) == pytest.approx(expected, abs=2e-3)


def test_lock_rail_rises_with_resistance_lower():
    table = blocks.parse_blocks(cases.block_log())
    assert ladder.lock_rail(table, 600.0) > ladder.lock_rail(table, 800.0)


def test_lock_outside_the_sweep_fails():
    table = blocks.parse_blocks(cases.block_log())
    with pytest.raises(ValueError):
        ladder.lock_rail(table, 1e5)


def test_cell_fit_recovers_the_cubic_term():
    table = blocks.parse_blocks(cases.block_log(g3=3e-4))
    cell = ladder.cell_at(table, 1.2)
    assert cell.gm == pytest.approx(cases.gm_of(1.2), rel=1e-3)
    assert cell.g3 == pytest.approx(3e-4, rel=2e-2)
    assert cell.ao == pytest.approx(cases.gm_of(1.2) / 5e-6, rel=1e-3)


def test_cell_fit_keeps_the_sign_of_an_compressive_cubic_term():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(g3=-3e-4)), 1.2)
    assert cell.g3 == pytest.approx(-3e-4, rel=2e-2)


#---------------------------------------------------------------- block logs
def test_block_log_missing_a_line_fails():
    lines = cases.block_log().splitlines()
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks("\n".join(lines[:-1]))


def test_garbled_block_log_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(cases.block_log().replace("g21=-", "g21=x"))


def test_empty_block_log_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks("")


def test_resistance_is_the_mean_of_both_gaps():
    output = "r_gap1_ohm = 690.0\nr_error_gap1_pct = 0.1\nr_gap3_ohm = 700.0\n"
    assert blocks.parse_resistance(output) == pytest.approx(695.0)


@pytest.mark.parametrize("output", ["r_gap1_ohm = 690.0\n", "r_gap1_ohm = 690.0\nr_gap3_ohm = 7x0\n",
                                    "r_gap1_ohm = 690.0\nr_gap3_ohm = 1e9\n", ""])
def test_resistance_missing_or_garbled_fails(output):
    with pytest.raises(blocks.BlockError):
        blocks.parse_resistance(output)


#---------------------------------------------------------------- extracted capacitors
def test_core_capacitors_count_units_and_skip_shorted_ones(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cases.NETLIST)
    capacitors = blocks.core_capacitors(str(path), cases.C_UNIT)
    mims = [c for c in capacitors if c[2] == cases.C_UNIT]
    assert len(mims) == 2
    assert ("n1n", None, 1e-14) in capacitors
    assert ("n1p", "n2n", 2e-15) in capacitors
    assert not any(c[0] in ("vq", "vrail") for c in capacitors)


def test_floating_units_add_in_full_and_grounded_ones_in_half(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cases.NETLIST)
    capacitors = [c for c in blocks.core_capacitors(str(path), cases.C_UNIT) if c[0].startswith("n1")]
    cell = ladder.Cell(gm=1e-3, g3=0, g5=0, g_out=0, g_in=0, c_in=0, c_fwd=0, c_rev=0, c_out=0)
    empty = ladder.Ladder([cell] * len(ladder.LADDER), [], 1e-12)
    model = ladder.Ladder([cell] * len(ladder.LADDER), capacitors, 1e-12)
    n1 = ladder.STATES.index("n1")
    added = model.C[n1, n1] - empty.C[n1, n1]
    # two floating units, 10 fF to ground on each side, 2 fF from n1p to n2n
    assert added == pytest.approx(2 * cases.C_UNIT + 0.5 * 10e-15 + 0.25 * 2e-15, rel=1e-9)


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cases.NETLIST.replace("filter_core", "other_block"))
    with pytest.raises(blocks.BlockError):
        blocks.core_capacitors(str(path), cases.C_UNIT)


def test_mim_of_another_size_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(cases.NETLIST.replace("l=10.6 w=10.6\nX2", "l=12 w=12\nX2"))
    with pytest.raises(blocks.BlockError):
        blocks.core_capacitors(str(path), cases.C_UNIT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.core_capacitors(str(tmp_path / "none.spice"), cases.C_UNIT)


def test_block_log_line_split_by_a_note_fails():
    text = cases.block_log().replace("vd=0.05 i_d=", "vd=0.0Note: Starting dynamic gmin stepping\n", 1)
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(text)


#---------------------------------------------------------------- two tones
from model import studies  # noqa: E402


def cubic_ladder(g3):
    model = ideal_ladder()
    for k, cell in enumerate(model.cells):
        model.cells[k] = ladder.Cell(**{**cell.__dict__, "g3": g3})
    return model


def test_linear_ladder_makes_no_intermodulation():
    assert studies.intermodulation(cubic_ladder(0.0), 0.15)[0] < -150


def test_intermodulation_rises_as_the_square_of_the_tones():
    model = cubic_ladder(2e-4)
    low, high = (studies.intermodulation(model, vpp)[0] for vpp in (0.05, 0.1))
    assert high - low == pytest.approx(12.04, abs=0.2)


def test_intermodulation_follows_the_cubic_term():
    weak, strong = (studies.intermodulation(cubic_ladder(g3), 0.1)[0] for g3 in (1e-4, 2e-4))
    assert strong - weak == pytest.approx(6.02, abs=0.2)


def test_crossing_found_in_both_orders_of_a_rising_sweep():
    assert studies.crossing_at([100, 200, 400], [-50, -44, -38], -40) == pytest.approx(
        200 * 10 ** ((4 / 6) * np.log10(2)), rel=1e-6)
    assert studies.crossing_at([100, 200], [-50, -45], -40) is None
