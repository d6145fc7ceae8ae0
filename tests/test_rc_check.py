import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rc_check  # noqa: E402
import rc_table  # noqa: E402


def core_lines(skip_tail=None, extra_head=False):
    """A small extracted core: every limiter stage with its tail halves, load head and HBTs."""
    lines = []
    for limiter in rc_check.LIMITERS:
        for stage in rc_check.STAGES:
            lines.append(f"x{limiter}r{stage} vcc__p{stage} {limiter}_t{stage} gnd rppd w=2u l=1u")
            if extra_head:
                lines.append(f"x{limiter}s{stage} vcc__q{stage} {limiter}_t{stage} gnd rppd w=2u l=1u")
            for side in rc_check.SIDES:
                emitter = f"{limiter}_e{stage}{side}"
                if (limiter, stage, side) != skip_tail:
                    lines.append(f"x{limiter}m{stage}{side} {emitter}__n1 vbn gnd__t{stage}{side} gnd sg13_hv_nmos w=1u l=0.5u")
                lines.append(f"{limiter}_xq{stage}{side} {limiter}_c{stage}{side} {limiter}_b{stage}{side} {emitter} gnd npn13g2")
    lines += ["rw0 gnd gnd__t1a 0.5", "rw1 vcc vcc__p1 0.4", "rfloat0 net_1 0 1e15"]
    return lines


def test_probes_are_found_on_the_pieces_of_each_stage():
    tails, heads, hbts, resistors = rc_check.find_probes(core_lines())
    assert tails["xbufq", 3, "b"] == ["gnd__t3b"]
    assert heads["xbufi", 2] == "vcc__p2"
    assert hbts["xbufq", 1, "a"] == "xbufq_xq1a"
    assert resistors == 2


def test_a_missing_tail_is_refused():
    with pytest.raises(rc_check.BenchError, match="no tail finger of xbufq stage 2b"):
        rc_check.find_probes(core_lines(skip_tail=("xbufq", 2, "b")))


def test_two_load_heads_on_one_stage_are_refused():
    with pytest.raises(rc_check.BenchError, match="2 load resistors"):
        rc_check.find_probes(core_lines(extra_head=True))


def figures(step_deg=1.0, first_deg=80.0):
    values = {"drive_i_v": 0.35, "drive_q_v": 0.34, "quad_err_deg": 0.2, "wire_resistors": 10, "tail_fingers": 60}
    for letter, _ in rc_table.LIMITERS:
        values[f"current_{letter}_ma"] = 3.5
        for stage in rc_table.STAGES:
            values[f"vcc_drop_{letter}{stage}_mv"] = 4.0 + stage
            values[f"gnd_rise_{letter}{stage}a_mv"] = 1.0
            values[f"gnd_rise_{letter}{stage}b_mv"] = 2.0 * stage
            values[f"current_{letter}{stage}_ma"] = 1.2
    for code in rc_table.CODES:
        values[f"iq_phase_deg_{code}"] = first_deg + step_deg * code + (0.5 if code == 12 else 0.0)
    return values


def test_span_and_largest_step_about_code_8():
    table = dict(rc_table.rows(figures(), "case", True))
    assert table["PTRIM span, code 0 against code 8 (deg)"] == "-8.00"
    assert table["PTRIM span, code 15 against code 8 (deg)"] == "+7.00"
    assert table["largest PTRIM step (deg)"] == "1.50"
    assert table["Q stage 3 ground rise at the tail sources, larger half (mV)"] == "6.0"


def test_a_falling_word_keeps_its_sign():
    table = dict(rc_table.rows(figures(step_deg=-1.0, first_deg=100.0), "case", True))
    assert table["PTRIM span, code 0 against code 8 (deg)"] == "+8.00"
    assert table["PTRIM span, code 15 against code 8 (deg)"] == "-7.00"


def test_a_missing_figure_is_refused():
    values = figures()
    del values["iq_phase_deg_15"]
    with pytest.raises(rc_table.TableError, match="no figure iq_phase_deg_15"):
        rc_table.rows(values, "case", True)


def test_a_garbled_figure_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("quad_err_deg = 0.24\ndrive_i_v = nan\n")
    with pytest.raises(rc_table.TableError, match="drive_i_v reads 'nan'"):
        rc_table.read_figures(log)
    with pytest.raises(rc_table.TableError, match="no "):
        rc_table.read_figures(tmp_path / "missing.log")


def test_capacitance_only_drops_read_as_the_pin():
    values = figures()
    for key in values:
        if key.startswith(("vcc_drop", "gnd_rise")):
            values[key] = 0.0
    table = dict(rc_table.rows(values, "case", False))
    assert table["I stage 1 VCC drop at the load head (mV)"] == "0 (pin)"
    assert not math.isnan(float(table["I limiter current (mA)"]))
