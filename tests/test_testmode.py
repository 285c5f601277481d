import math
from pathlib import Path

import pytest

from lna_measure import MeasureError
from lna_measure.make_trim import make, trim_text
from lna_measure.testmode import DIVIDER_DB, Typical, evaluate, injection, read_readings, reduce

CASES = Path(__file__).parent / "cases"

# The typical part of the cases reads 12 mV peak on both detectors at a DC ratio of 2/51,
# which is an injection of exactly 0.02 at 5.5 GHz, and the trim makes that 17 dB.
TYPICAL_RATIO = 2 / 51
TYPICAL = Typical(
    trim_db=17 + 20 * math.log10(8 * 0.02), ratio=TYPICAL_RATIO, in_rise_v=0.001373557, out_amplitude_v=0.012
)


def readings(name, **changes):
    values = read_readings(CASES / name)
    values.update(changes)
    return values


# KNOWN ESTIMATES

def test_divider_constant():
    assert DIVIDER_DB == pytest.approx(-18.0618, abs=1e-4)


@pytest.mark.parametrize("ratio, expected", [(2 / 51, 0.02), (2 / 11, 0.1), (0.0, 0.0), (1.0, 1.0)])
def test_injection_from_dc_ratio(ratio, expected):
    assert injection(ratio) == pytest.approx(expected, abs=1e-12)


def test_typical_part():
    figures, reasons = evaluate(readings("testmode_typical.txt"), TYPICAL)
    assert reasons == []
    assert figures["injection_ratio"] == pytest.approx(TYPICAL_RATIO, rel=1e-9)
    assert figures["estimate_db"] == pytest.approx(17.0, abs=1e-6)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["part_rejected"] == 0


def test_twice_the_output_reads_six_db_more():
    # 24 mV peak on detector B at 27 C
    figures, _ = evaluate(readings("testmode_typical.txt", det_out_tone_v=1.320 + 0.005293609), TYPICAL)
    assert figures["estimate_db"] == pytest.approx(17.0 + 20 * math.log10(2), abs=1e-5)


def test_twice_the_tone_reads_six_db_less():
    figures, _ = evaluate(readings("testmode_typical.txt", det_in_tone_v=1.300 + 0.005293609), TYPICAL)
    assert figures["estimate_db"] == pytest.approx(17.0 - 20 * math.log10(2), abs=1e-5)


def test_baselines_are_subtracted():
    # the same rises on other baselines give the same estimate
    moved = readings(
        "testmode_typical.txt",
        det_in_base_v=1.0, det_in_tone_v=1.001373557, det_out_base_v=1.6, det_out_tone_v=1.601373557,
    )
    assert evaluate(moved, TYPICAL)[0]["estimate_db"] == pytest.approx(17.0, abs=1e-6)


def test_trim_adds():
    figures, _ = evaluate(readings("testmode_typical.txt"), Typical(1.0, TYPICAL.ratio, TYPICAL.in_rise_v, 0.012))
    assert figures["estimate_db"] == pytest.approx(17.0 - TYPICAL.trim_db + 1.0, abs=1e-6)


@pytest.mark.parametrize("s21_db, error_db", [(16.5, 0.5), (17.8, 0.8)])
def test_gain_error_either_side(s21_db, error_db):
    figures, _ = evaluate(readings("testmode_typical.txt", s21_5g5_db=s21_db), TYPICAL)
    assert figures["gain_error_db"] == pytest.approx(error_db, abs=1e-6)


def test_slow_part_is_accepted():
    # 85 C, 3 dB less injection and 14 dB of gain: 6.0 mV on detector B against a floor of 4.25 mV
    figures, reasons = evaluate(readings("testmode_slow.txt"), TYPICAL)
    assert reasons == []
    assert figures["part_rejected"] == 0
    assert 20 * math.log10(injection(figures["injection_ratio"]) / 0.02) == pytest.approx(-3.0, abs=1e-5)
    assert figures["estimate_db"] == pytest.approx(14.0, abs=1e-5)
    assert figures["gain_error_db"] == pytest.approx(0.2, abs=1e-5)


# REJECTED PARTS

def test_tone_absent_is_rejected():
    figures, reasons = evaluate(readings("testmode_tone_off.txt"), TYPICAL)
    assert figures["part_rejected"] == 1
    assert any("detector A" in reason for reason in reasons)
    assert "estimate_db" not in figures


def test_tone_absent_with_small_offsets_is_rejected():
    # drift of a few microvolts must not pass for a tone
    noisy = readings("testmode_tone_off.txt", det_in_tone_v=1.300002, det_out_tone_v=1.320001)
    figures, reasons = evaluate(noisy, TYPICAL)
    assert figures["part_rejected"] == 1
    assert any("detector A" in reason for reason in reasons)
    assert any("detector B" in reason for reason in reasons)


def test_open_rfin_is_rejected():
    figures, reasons = evaluate(readings("testmode_rfin_open.txt"), TYPICAL)
    assert figures["injection_ratio"] == pytest.approx(0.0435 / 0.044, rel=1e-9)
    assert figures["part_rejected"] == 1
    assert any("ratio" in reason for reason in reasons)
    assert "gain_error_db" in figures


def test_floating_tone_is_rejected():
    figures, reasons = evaluate(readings("testmode_tone_floating.txt"), TYPICAL)
    assert figures["part_rejected"] == 1
    assert any("TONE reads 0 mV at DC" in reason for reason in reasons)
    assert "injection_ratio" not in figures
    assert "estimate_db" not in figures


@pytest.mark.parametrize("rfin_dc_v, accepted", [(0.00096, False), (0.00098, True), (0.00202, True), (0.00203, False)])
def test_ratio_window(rfin_dc_v, accepted):
    # the window is 0.022 to 0.046 on a TONE level of 44 mV
    figures, reasons = evaluate(readings("testmode_typical.txt", rfin_dc_v=rfin_dc_v), TYPICAL)
    assert figures["part_rejected"] == (0 if accepted else 1)
    assert any("ratio" in reason for reason in reasons) != accepted


@pytest.mark.parametrize("rise_v, accepted", [(0.000680, False), (0.000690, True)])
def test_detector_a_floor(rise_v, accepted):
    # half of the typical 1.374 mV rise
    figures, reasons = evaluate(readings("testmode_typical.txt", det_in_tone_v=1.3 + rise_v), TYPICAL)
    assert any("detector A" in reason for reason in reasons) != accepted


@pytest.mark.parametrize("out_rise_v, accepted", [(0.000129469, False), (0.000163814, True)])
def test_detector_b_floor_follows_the_injection(out_rise_v, accepted):
    # the slow part's floor is 4.25 mV, here 4.0 mV and 4.5 mV peak at 85 C
    slow = readings("testmode_slow.txt")
    slow["det_out_tone_v"] = slow["det_out_base_v"] + out_rise_v
    figures, reasons = evaluate(slow, TYPICAL)
    assert figures["part_rejected"] == (0 if accepted else 1)
    assert any("detector B" in reason for reason in reasons) != accepted


@pytest.mark.parametrize("out_rise_v, accepted", [(0.000195359, False), (0.000406771, True)])
def test_detector_b_floor_at_typical_injection(out_rise_v, accepted):
    # the floor is 6 mV here, so 4.5 mV fails and 6.5 mV passes at 27 C
    figures, reasons = evaluate(readings("testmode_typical.txt", det_out_tone_v=1.32 + out_rise_v), TYPICAL)
    assert any("detector B" in reason for reason in reasons) != accepted


# READINGS FILE

@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("rfin_dc_v = 0.00172549019608\n", ""), "no reading of rfin_dc_v"),
        (lambda text: text + "temp_c = 27\n", "line 9: temp_c given twice"),
        (lambda text: text.replace("0.044", "0.O44"), "line 2: tone_dc_v is not a number"),
        (lambda text: text.replace("16.5", "nan"), "line 1: s21_5g5_db is not finite"),
        (lambda text: text.replace("temp_c = 27", "temp_c = 27 C"), "line 8: not a `key = value` line"),
        (lambda text: text.replace("temp_c = 27", "temp_c 27"), "line 8: not a `key = value` line"),
        (lambda text: text + "gain_db = 17\n", "line 9: unknown reading 'gain_db'"),
        (lambda text: text.rstrip("\n"), "truncated"),
        (lambda text: "", "empty file"),
    ],
)
def test_bad_readings_fail(tmp_path, edit, message):
    path = tmp_path / "readings.txt"
    path.write_text(edit((CASES / "testmode_typical.txt").read_text()))
    with pytest.raises(MeasureError, match=message):
        read_readings(path)


def test_impossible_temperature_fails():
    with pytest.raises(MeasureError, match="not a temperature"):
        evaluate(readings("testmode_typical.txt", temp_c=-300.0), TYPICAL)


# COMMAND LINE

def test_cli_typical_part(tmp_path, cli, figures_of):
    from lna_measure import trim

    (tmp_path / "readings.txt").write_text((CASES / "testmode_typical.txt").read_text())
    run = cli("testmode", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got) == ["injection_ratio", "estimate_db", "gain_error_db", "part_rejected"]
    raw_db = 17.0 - TYPICAL.trim_db
    assert got["estimate_db"] == pytest.approx(raw_db + trim.TRIM_DB, abs=1e-6)
    assert got["part_rejected"] == 0
    assert run.stderr == ""


def test_cli_rejects_with_reason(tmp_path, cli, figures_of):
    (tmp_path / "readings.txt").write_text((CASES / "testmode_tone_off.txt").read_text())
    run = cli("testmode", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures_of(run.stdout)["part_rejected"] == 1
    assert "rejected: detector A rises 0 mV" in run.stderr
    assert "error" not in run.stderr.lower()


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("testmode", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "readings.txt: No such file" in run.stderr


def test_cli_garbled_file_fails(tmp_path, cli):
    (tmp_path / "readings.txt").write_text("tone_dc_v = 0.044\nrfin_dc_v =\n")
    run = cli("testmode", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "line 2" in run.stderr


# TRIM

def test_generated_trim_is_sane():
    from lna_measure import trim

    assert "Generated by `python3 -m lna_measure.make_trim`" in Path(trim.__file__).read_text()
    assert abs(trim.TRIM_DB) < 3
    assert 0.022 < trim.TYPICAL_RATIO < 0.046
    assert 0.0003 < trim.TYPICAL_IN_RISE_V < 0.003
    assert 0.005 < trim.TYPICAL_OUT_AMPLITUDE_V < 0.03


def test_trim_text_known_answer():
    # the typical case reads 17 - trim before the trim, against S21 of 16.5 dB
    text = trim_text(CASES / "testmode_typical.txt")
    assert text.startswith("# Generated by `python3 -m lna_measure.make_trim`")
    values = {}
    exec(text, values)
    assert values["TRIM_DB"] == pytest.approx(16.5 - (17.0 - TYPICAL.trim_db), abs=1e-6)
    assert values["TYPICAL_RATIO"] == pytest.approx(TYPICAL_RATIO, rel=1e-9)
    assert values["TYPICAL_IN_RISE_V"] == pytest.approx(0.001373557, abs=1e-12)
    assert values["TYPICAL_OUT_AMPLITUDE_V"] == pytest.approx(0.012, rel=1e-6)


@pytest.mark.parametrize(
    "name, message", [("testmode_tone_off.txt", "give no estimate"), ("testmode_rfin_open.txt", "outside its own window")]
)
def test_trim_refuses_a_bad_typical_part(name, message):
    with pytest.raises(MeasureError, match=message):
        trim_text(CASES / name)


def test_make_trim_takes_no_arguments():
    with pytest.raises(MeasureError, match="takes no arguments"):
        make(["readings.txt"])


def test_reduce_keeps_the_signs():
    part = reduce(readings("testmode_typical.txt", det_out_tone_v=1.31))
    assert part.out_rise_v == pytest.approx(-0.01, abs=1e-12)
    assert part.out_amplitude_v == 0.0
    assert part.raw_estimate_db is None
