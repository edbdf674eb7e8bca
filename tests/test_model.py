#------------------------------------------------------------------------------
# test_model.py  gm-C model: lock, ladder and the block logs it reads
#------------------------------------------------------------------------------
import control
import numpy as np
import pytest

from model import blocks, ladder
from tests.cases import model_inputs as cases

FC = 50e6


def ideal_ladder(g=0.7e-3, cutoff=FC, sized_for=0.7e-3):
    """Doubly terminated Butterworth ladder of lossless cells, 1, 2, 1 times g/wc."""
    cell = ladder.Cell(gm=g, g_out=0, g_in=0, c_in=0, c_fwd=0, c_rev=0, c_out=0)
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


def test_state_space_matches_the_nodal_response():
    model = ideal_ladder()
    system = model.state_space()
    for frequency in (1e3, FC, 4 * FC):
        gain = complex(np.squeeze(system(2j * np.pi * frequency)))
        assert gain == pytest.approx(model.response([frequency])[0], rel=1e-6)
    assert isinstance(system, control.StateSpace)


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


#---------------------------------------------------------------- large-signal fit
CUBIC_TERMS = {(3, 0): 3e-4, (2, 1): -2e-4, (1, 2): 1e-4, (0, 3): -1.5e-4}


def test_cell_fit_recovers_input_output_and_cross_cubic_terms():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(CUBIC_TERMS)), 1.2)
    for term, value in CUBIC_TERMS.items():
        assert cell.term(*term) == pytest.approx(value, rel=2e-2)
    for term in [(5, 0), (4, 1), (3, 2), (2, 3), (1, 4), (0, 5)]:
        assert abs(cell.term(*term)) < 1e-6


def test_cell_fit_keeps_the_signs_of_every_cubic_term():
    flipped = {term: -value for term, value in CUBIC_TERMS.items()}
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(flipped)), 1.2)
    for term, value in flipped.items():
        assert cell.term(*term) == pytest.approx(value, rel=2e-2)


def test_cell_fit_keeps_the_small_signal_figures_of_the_two_port():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(CUBIC_TERMS)), 1.2)
    assert cell.gm == pytest.approx(cases.gm_of(1.2), rel=1e-3)
    assert cell.g_out == pytest.approx(5e-6, rel=1e-3)
    assert cell.ao == pytest.approx(cases.gm_of(1.2) / 5e-6, rel=1e-3)


def test_cell_current_matches_the_swept_current():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(CUBIC_TERMS)), 1.2)
    expected = cases.cell_current(cases.gm_of(1.2), 5e-6, CUBIC_TERMS, 0.2, -0.25)
    assert cell.current(0.2, -0.25) == pytest.approx(expected, rel=1e-4)
    assert cell.current(-0.2, 0.25) == pytest.approx(-expected, rel=1e-4)


def test_excess_current_leaves_out_the_small_signal_part():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log(CUBIC_TERMS)), 1.2)
    vi, vo = 0.15, 0.1
    expected = 3e-4 * vi ** 3 - 2e-4 * vi ** 2 * vo + 1e-4 * vi * vo ** 2 - 1.5e-4 * vo ** 3
    assert cell.excess_current(vi, vo) == pytest.approx(expected, rel=1e-3)


def test_mismatch_scales_the_whole_cell_current():
    table = blocks.parse_blocks(cases.block_log(CUBIC_TERMS))
    nominal, scaled = ladder.cell_at(table, 1.2), ladder.cell_at(table, 1.2, gm_scale=1.05)
    assert scaled.current(0.25, -0.2) == pytest.approx(1.05 * nominal.current(0.25, -0.2), rel=1e-9)


def test_cell_fit_of_a_linear_cell_has_no_excess():
    cell = ladder.cell_at(blocks.parse_blocks(cases.block_log({})), 1.2)
    assert max(abs(k) for k in cell.excess) < 1e-7


#---------------------------------------------------------------- block logs
def test_block_log_missing_a_line_fails():
    lines = cases.block_log().splitlines()
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks("\n".join(lines[:-1]))


def test_garbled_block_log_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(cases.block_log().replace("g21=-", "g21=x"))


def test_block_log_missing_a_transfer_point_fails():
    lines = cases.block_log().splitlines()
    point = next(k for k, line in enumerate(lines) if line.startswith("transfer rail=1.20 vi=0.1 vo=0.1 "))
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks("\n".join(lines[:point] + lines[point + 1:]))


@pytest.mark.parametrize("old, new", [("vo=0.2 i=", "vo=0.2 i=x"), ("vo=0.2 i=", "vo=0.2 j="),
                                      ("vo=0.2 i=", "vo=0.2 i=1.2.3 "), ("vi=0.1 ", "vi=0.1.5 ")])
def test_garbled_transfer_line_fails(old, new):
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(cases.block_log().replace(old, new, 1))


def test_block_log_cut_inside_a_transfer_line_fails():
    text = cases.block_log()
    cut = text.index("transfer rail=1.50 vi=0.2 vo=0.1 ") + len("transfer rail=1.50 vi=0.2 vo=")
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(text[:cut])


def test_transfer_sweeps_that_differ_between_rails_fail():
    text = cases.block_log()
    lines = [line.replace(" vo=0.3 ", " vo=0.25 ") if line.startswith("transfer rail=1.20 ") else line
             for line in text.splitlines()]
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks("\n".join(lines))


def test_transfer_sweep_too_small_to_fit_fails():
    table = blocks.parse_blocks(cases.block_log(vo_sweep=[0]))
    with pytest.raises(ValueError):
        ladder.cell_at(table, 1.2)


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
    cell = ladder.Cell(gm=1e-3, g_out=0, g_in=0, c_in=0, c_fwd=0, c_rev=0, c_out=0)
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
    text = cases.block_log().replace("vo=0.1 i=", "vo=0.Note: Starting dynamic gmin stepping\n", 1)
    with pytest.raises(blocks.BlockError):
        blocks.parse_blocks(text)


#---------------------------------------------------------------- two tones
from model import studies  # noqa: E402


def excess_ladder(terms):
    """The lossless ladder with every cell carrying the excess terms {(p, q): k}."""
    model = ideal_ladder()
    excess = tuple(terms.get(term, 0.0) for term in ladder.EXCESS_TERMS)
    model.cells = [ladder.Cell(**{**cell.__dict__, "excess": excess}) for cell in model.cells]
    return model


def test_excess_current_enters_at_the_output_node_with_the_input_sign():
    # LADDER[3] is the crossed cell from n2 into n1: vi = -v(n2) = 0.1, vo = v(n1) = 0.2
    n1, n2 = ladder.STATES.index("n1"), ladder.STATES.index("n2")
    v = np.zeros(len(ladder.STATES))
    v[n1], v[n2] = 0.2, -0.1
    for term, expected in [((3, 0), 1e-3), ((2, 1), 2e-3), ((1, 2), 4e-3), ((0, 3), 8e-3)]:
        model = excess_ladder({})
        excess = tuple(1.0 if t == term else 0.0 for t in ladder.EXCESS_TERMS)
        model.cells[3] = ladder.Cell(**{**model.cells[3].__dict__, "excess": excess})
        currents = model.excess_currents(v)
        assert currents[n1] == pytest.approx(expected, rel=1e-12)
        assert np.count_nonzero(currents) == 1


def test_linear_ladder_makes_no_intermodulation():
    beside, above, _ = studies.intermodulation(excess_ladder({}), 0.15)
    assert beside < -150
    assert above < -150


@pytest.mark.parametrize("term", [(3, 0), (2, 1), (1, 2), (0, 3)])
def test_each_cubic_term_makes_intermodulation(term):
    beside, above, _ = studies.intermodulation(excess_ladder({term: 2e-4}), 0.15)
    assert beside > -100
    assert above > -100


def test_intermodulation_rises_as_the_square_of_the_tones():
    model = excess_ladder(CUBIC_TERMS)
    low, high = (studies.intermodulation(model, vpp) for vpp in (0.025, 0.05))
    assert high[0] - low[0] == pytest.approx(12.04, abs=0.2)
    assert high[1] - low[1] == pytest.approx(12.04, abs=0.2)


def test_intermodulation_follows_the_cubic_terms():
    weak = studies.intermodulation(excess_ladder(CUBIC_TERMS), 0.05)
    strong = studies.intermodulation(excess_ladder({t: 2 * k for t, k in CUBIC_TERMS.items()}), 0.05)
    assert strong[0] - weak[0] == pytest.approx(6.02, abs=0.2)
    assert strong[1] - weak[1] == pytest.approx(6.02, abs=0.2)


def test_output_tone_follows_the_input_in_the_passband():
    _, _, tone = studies.intermodulation(excess_ladder({}), 0.1)
    assert tone == pytest.approx(0.05 * abs(ideal_ladder().response([11e6])[0]), rel=1e-3)


def test_crossing_found_in_both_orders_of_a_rising_sweep():
    assert studies.crossing_at([100, 200, 400], [-50, -44, -38], -40) == pytest.approx(
        200 * 10 ** ((4 / 6) * np.log10(2)), rel=1e-6)
    assert studies.crossing_at([100, 200], [-50, -45], -40) is None
