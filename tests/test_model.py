"""The model's equations on cells with known answers, and refusal of bad fit data"""

import math
from pathlib import Path

import numpy as np
import pytest

from napdb import measure, model, modelbench
from napdb.measure import MeasureError

import benchfiles

_write = benchfiles.write_table
_figures = benchfiles.figures

FREQ = np.logspace(6, 9.6, 73)
VOLTS = np.linspace(-0.6, 0.6, 241)


def _fit_files(folder, gm=1e-3, rf=200e3, gds=0.0, c_gate=0.0, c_drain=0.0, cube=0.0):
    """Fit data of a cell with the given gm, Rf, gds and capacitances, as benches/model_cell.sp writes it.

    y11 = y_in + y_f, y21 = gm - y_f, y12 = -y_f, y22 = y_out + y_f, and the
    load cell's admittance is gm + gds with the drain capacitance.
    """
    jw = 2j * math.pi * FREQ
    y_f = np.full(FREQ.shape, 1 / rf, dtype=complex)
    y_in = jw * c_gate
    y_out = gds + jw * c_drain
    y11, y21, y12, y22 = y_in + y_f, gm - y_f, -y_f, y_out + y_f
    y_load = gm + gds + jw * c_drain
    _write(folder / "model_ac1.dat", {"frequency": FREQ, "in_re": y11.real, "in_im": y11.imag, "tr_re": y21.real,
                                      "tr_im": y21.imag, "ld_re": y_load.real, "ld_im": y_load.imag})
    _write(folder / "model_ac2.dat", {"frequency": FREQ, "rv_re": y12.real, "rv_im": y12.imag,
                                      "out_re": y22.real, "out_im": y22.imag})
    gm_volts = VOLTS / 2
    _write(folder / "model_dc_gm.dat", {"v-sweep": gm_volts, "ig": (gm - 1 / rf) * gm_volts + cube * gm_volts ** 3})
    _write(folder / "model_dc_load.dat", {"v-sweep": VOLTS, "il": (gm + gds) * VOLTS + cube * VOLTS ** 3})
    noise_freq = np.logspace(6, 9, 31)
    current = np.full(noise_freq.shape, math.sqrt(4 * 1.380649e-23 * 300 * abs(gm)))
    _write(folder / "model_noise_gm.dat", {"frequency": noise_freq, "onoise_spectrum": current})
    _write(folder / "model_noise_load.dat", {"frequency": noise_freq, "onoise_spectrum": current})
    _write(folder / "model_op.dat", {"vdd": [1.8], "vcm_check": [1.3], "tail_ua": [100.0]})
    return folder


def _cell(tmp_path, name="cell", **options):
    folder = tmp_path / name
    folder.mkdir()
    return model.read_fits(_fit_files(folder, **options))


# Known answers

def test_the_ideal_law_with_eight_null_cells_a_side(tmp_path):
    """(c + 8) / (23 - c): 18.3 dB of span, 0.265 dB from its least-squares line."""
    cell = _cell(tmp_path, rf=1e15)
    gains = model.gain_db(cell, model.Wiring(), n_in=8, n_load=8, r_source=1e-6, c_load=0.0)
    ideal = 20 * np.log10((np.arange(16) + 8) / (23 - np.arange(16)))
    assert gains == pytest.approx(ideal, abs=1e-6)
    figures = model.law_figures(gains)
    assert figures["span_db"] == pytest.approx(18.35, abs=0.01)
    line = np.polyval(np.polyfit(np.arange(16), ideal, 1), np.arange(16))
    assert figures["err_db"] == pytest.approx(np.max(np.abs(ideal - line)), abs=1e-6)
    assert figures["err_db"] == pytest.approx(0.265, abs=0.001)


def test_the_nodal_model_is_the_law_with_its_miller_divider(tmp_path):
    cell = _cell(tmp_path, gm=0.8e-3, rf=200e3, gds=40e-6)
    expected = []
    for code in range(16):
        law = model.law_gain(code, cell.x, cell.k_gds)
        expected.append(20 * math.log10(law * model.miller_divider(code, law, cell.rf_ohm)))
    gains = model.gain_db(cell, model.Wiring(), frequency=1e6, c_load=0.0)
    assert gains == pytest.approx(expected, abs=1e-9)
    assert cell.k_gds == pytest.approx(27 * 40e-6 / 0.8e-3)
    assert cell.x == pytest.approx(1 / (0.8e-3 * 200e3))


def test_the_output_pole_is_conductance_over_capacitance(tmp_path):
    """Code 15 with no Rf term: the pole is (5 g_load + 27 gds) / (27 C_drain + C_L)."""
    cell = _cell(tmp_path, gm=1e-3, rf=1e15, gds=0.0, c_drain=20e-15)
    pole = 5 * 1e-3 / (2 * math.pi * (27 * 20e-15 + model.C_LOAD))
    bandwidth = model.bandwidth_hz(cell, model.Wiring(), code=15, r_source=1e-6)
    assert bandwidth == pytest.approx(pole * math.sqrt((1 + (20e6 / pole) ** 2) * 10 ** 0.3 - 1), rel=0.01)


@pytest.mark.parametrize("change", [{"gm": 2e-3}, {"rf": 100e3}])
def test_a_factor_of_two_in_gm_or_rf_shows(tmp_path, change):
    base = model.gain_db(_cell(tmp_path, "base", gm=1e-3, rf=200e3, gds=50e-6), model.Wiring())
    options = {"gm": 1e-3, "rf": 200e3, "gds": 50e-6} | change
    moved = model.gain_db(_cell(tmp_path, "moved", **options), model.Wiring())
    assert np.max(np.abs(moved - base)) > 0.1


def test_mismatch_of_one_cell_moves_only_the_codes_that_use_it(tmp_path):
    cell = _cell(tmp_path, gds=40e-6)
    scale = np.ones(27)
    scale[0] = 1.01        # the g0 cell
    moved = model.gain_db(cell, model.Wiring(), scale=scale) - model.gain_db(cell, model.Wiring())
    # a stronger Gm cell raises the odd codes, a stronger load lowers the even ones
    assert np.all(moved[1::2] > 0) and np.all(moved[0::2] < 0)
    assert np.max(np.abs(moved)) < 20 * math.log10(1.01)


def test_a_linear_cell_gives_no_intermodulation_and_a_cubic_one_does(tmp_path):
    linear = _cell(tmp_path, "linear", gds=40e-6)
    cubic = _cell(tmp_path, "cubic", gds=40e-6, cube=-0.5e-3)
    assert model.im3_dbc(linear) < -120
    found = model.im3_dbc(cubic)
    assert -70 < found < -30
    # third order: 10 dB more level gives 20 dB more IM3
    assert model.im3_dbc(cubic, tone_v=4.743e-3) == pytest.approx(found - 20, abs=0.3)


def test_wiring_between_the_outputs_counts_twice_in_the_half_circuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt napdb inp inn outp outn g0 g1 g2 g3 en ibias vdd vss\n"
                       "C1 outp outn 10f\nC2 inp vss 3e-15\nC3 inp outn 1f\nX1 outp inp vss vss nfet w=1 l=1\n.ends\n")
    wiring = model.read_wiring(netlist)
    assert wiring.oo == pytest.approx(20e-15 + 1e-15 / 2)
    assert wiring.ii == pytest.approx(3e-15 / 2 + 1e-15 / 2)
    assert wiring.io == pytest.approx(-1e-15 / 2)


# Bad fit data

@pytest.mark.parametrize("name", ["model_ac1.dat", "model_ac2.dat", "model_dc_gm.dat", "model_dc_load.dat",
                                  "model_noise_gm.dat", "model_noise_load.dat", "model_op.dat"])
def test_a_missing_fit_file_fails(tmp_path, name):
    folder = _fit_files(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        model.read_fits(folder)


def test_a_garbled_fit_file_fails(tmp_path):
    folder = _fit_files(tmp_path)
    path = folder / "model_ac1.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_fits(folder)


def test_a_negative_gm_fails(tmp_path):
    with pytest.raises(model.FitError):
        _cell(tmp_path, gm=-1e-3)


def test_a_netlist_without_the_macro_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(model.FitError):
        model.read_wiring(netlist)


# The command

def test_the_bench_fails_outside_signoff(capsys, monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert modelbench.main([]) != 0
    printed = capsys.readouterr()
    assert printed.out == "" and "SIGNOFF_DIR" in printed.err


def test_the_composed_deck_drops_the_listed_blocks_and_keeps_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/napdb.spice\n.include cells/napdb_cell.spice\n"
                    ".include cells/napdb_mirror.spice\nv1 a 0 1\n")
    text = modelbench.compose(deck, "/h.spice", "/n.spice").splitlines()
    assert text[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert text[3] == f".include {modelbench.ROOT / 'cells/napdb_mirror.spice'}"
    assert "napdb_cell" not in "\n".join(text)
    assert "cells/napdb.spice" not in "\n".join(text)


def test_the_header_parameters_come_last_before_the_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ibias=20u\nv1 a 0 1\n.end\n")
    text = modelbench.compose(deck, "/h.spice", "/n.spice", [".param ibias=7.5u"]).splitlines()
    assert text[-2:] == [".param ibias=7.5u", ".end"]


def test_a_failed_simulation_fails_the_bench(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.run_deck("bad", deck, tmp_path, header, header)
