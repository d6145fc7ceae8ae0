import math

import numpy as np
import pytest

from zarquad import model, trim


def parameters(**changes):
    values = dict(gm=0.02, i_sat=1.2e-3, lo_gain=5.0, r_if=700.0, f_if=1.3e9, r_out=150.0,
                  v_out=1.65, phase_error_deg=0.0, gain_error_db=0.0,
                  ptrim_deg=tuple(0.8 * (code - 8) for code in trim.CODES), ptrim_db=(0.0,) * 16,
                  gtrim_db=tuple(-0.14 * (code - 8) for code in trim.CODES),
                  gtrim_pole=tuple(1.3e9 * (1 - 0.005 * (code - 8)) for code in trim.CODES))
    values.update(changes)
    return model.Parameters(**values)


def rf_amplitudes():
    powers_dbm = np.array([-40, -20, -15, -12, -9, -6, -3])
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (powers_dbm / 10)) / 2


def test_fundamental_is_linear_when_small_and_square_when_large():
    assert model.fundamental(1e-4) == pytest.approx(1e-4, rel=1e-6)
    assert model.fundamental(200.0) == pytest.approx(4 / math.pi, rel=1e-2)


def test_swing_gives_the_conversion():
    assert model.fundamental(model.swing(0.58)) / 2 == pytest.approx(0.58)
    with pytest.raises(ValueError):
        model.swing(0.64)


def test_compression_fit_recovers_a_synthetic_curve():
    # gm 25 mS and i_sat 1.1 mA: the top point is about 8 dB into compression
    amplitudes = rf_amplitudes()
    currents = 1.1e-3 * model.fundamental(0.025 * amplitudes / 1.1e-3)
    gm, i_sat = model.fit_compression(amplitudes, currents)
    assert gm == pytest.approx(0.025, rel=1e-5)
    assert i_sat == pytest.approx(1.1e-3, rel=1e-4)


def test_compression_fit_refuses_a_sweep_that_does_not_compress():
    amplitudes = rf_amplitudes()[:3]
    with pytest.raises(ValueError, match="compression fit"):
        model.fit_compression(amplitudes, 0.025 * amplitudes)


@pytest.mark.parametrize("amplitudes, currents", [
    ([0.1, 0.05, 0.2], [1e-3, 0.5e-3, 1.5e-3]),
    ([0.1, 0.2], [1e-3, 1.8e-3]),
    ([0.1, 0.2, 0.3], [1e-3, float("nan"), 2e-3]),
])
def test_compression_fit_refuses_bad_sweeps(amplitudes, currents):
    with pytest.raises(ValueError):
        model.fit_compression(amplitudes, currents)


def test_step_out_of_order_is_kept_at_its_code_and_reported():
    # codes 5 and 6 swapped in a table of 0.8 deg steps
    measured = {code: 0.8 * code for code in trim.CODES}
    measured[5], measured[6] = measured[6], measured[5]
    table = model.code_table(measured, "PTRIM phase")
    assert table[5] == pytest.approx(4.8)
    assert table[6] == pytest.approx(4.0)
    assert model.reversed_steps(table) == [5]
    steps = model.relative(table)
    card = parameters(ptrim_deg=steps).values()
    assert card["ptrim_deg_6"] == pytest.approx(4.0 - 6.4)
    assert card["ptrim_deg_8"] == 0


def test_falling_table_reports_a_rising_step():
    table = [-0.15 * code for code in trim.CODES]
    table[10] = table[8]
    assert model.reversed_steps(table) == [9]


def test_missing_code_fails():
    measured = {code: 0.8 * code for code in trim.CODES if code != 11}
    with pytest.raises(ValueError, match=r"codes \[11\] missing"):
        model.code_table(measured, "PTRIM phase")


def test_missing_code_fails_the_fit():
    loads = model.Loads(i_channel={code: 600 - 220j for code in trim.CODES},
                        q_channel={code: 600 - 220j for code in trim.CODES if code != 3},
                        output_impedance=320 - 4j, pin_dc_v=1.62)
    quads = model.Quads(phase_error_deg={code: 0.4 * code for code in trim.CODES},
                        gain_error_db={code: 0.0 for code in trim.CODES},
                        if_current_a=2e-5, rf_amplitude_v=4e-3)
    amplitudes = rf_amplitudes()
    transconductor = model.Transconductor(tuple(amplitudes),
                                          tuple(1e-3 * model.fundamental(0.02 * amplitudes / 1e-3)), 0.019)
    with pytest.raises(ValueError, match=r"codes \[3\] missing"):
        model.fit(transconductor, quads, loads)


def test_table_of_the_wrong_length_fails():
    with pytest.raises(ValueError, match="16 codes"):
        parameters(gtrim_db=(0.0,) * 15)


def test_parameters_survive_a_file(tmp_path):
    part = parameters().loaded(1.0, -0.2)
    part.save(tmp_path / "part.json")
    assert model.Parameters.load(tmp_path / "part.json") == part


def test_pole_fit_recovers_a_single_pole():
    response = 700 / (1 + 1j * 200e6 / 1.3e9)
    resistance, pole = model.pole_fit(response)
    assert resistance == pytest.approx(700)
    assert pole == pytest.approx(1.3e9)


def test_pole_fit_refuses_a_lead():
    with pytest.raises(ValueError):
        model.pole_fit(700 + 50j)


def test_output_resistance_from_loaded_pins():
    own = 150.0
    differential = 2 / (1 / own + model.load_admittance(model.IF_HZ))
    assert model.output_resistance(differential) == pytest.approx(own)


def test_loaded_imbalance_is_what_the_model_gives_at_codes_8():
    part = parameters().loaded(2.5, -0.4)
    assert part.imbalance() == pytest.approx((2.5, -0.4))
    # PTRIM 12 adds 3.2 deg, GTRIM 4 adds 0.56 dB and moves the Q pole from 1.3 to 1.326 GHz
    phase, gain = part.imbalance(ptrim=12, gtrim=4)
    assert phase == pytest.approx(2.5 + 3.2 + math.degrees(math.atan(0.2 / 1.326) - math.atan(0.2 / 1.3)))
    assert gain == pytest.approx(-0.4 + 0.56 + 20 * math.log10(math.hypot(1, 0.2 / 1.3) / math.hypot(1, 0.2 / 1.326)))


def test_model_run_gives_its_imbalance_and_gain(tmp_path):
    # A model run for one code pair must show the imbalance its parameters predict.
    part = parameters().loaded(1.5, 0.3)
    model.compile_model(tmp_path)
    capture = model.capture(tmp_path, part, 12, 4, vdd=3.3, vddl=1.2)
    phase, gain = part.imbalance(12, 4)
    assert capture.phase_error_deg == pytest.approx(phase, abs=0.05)
    assert capture.gain_error_db == pytest.approx(gain, abs=0.01)
    assert capture.rejection_db == pytest.approx(trim.predicted_rejection_db(gain, phase), abs=0.3)


def test_compile_without_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="openvaf"):
        model.compile_model(tmp_path / "model")


def test_failed_model_run_fails(tmp_path):
    model.compile_model(tmp_path)
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.simulate(tmp_path, "broken", "Broken deck\nnbad 1 0 no_such_model\n.control\ntran 1p 1n\n.endc\n.end\n")
