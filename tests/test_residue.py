import pytest

from measure import residue
from measure.waveform import MeasureError

VREF = 0.6
SUPPLY = 1.8
CODE_PINS = {1: (1.8, 0.0), 0: (0.0, 1.8), -1: (0.0, 0.0)}
OFFSET = 0.004


def conversion(vin, code, error=0.0, **more):
    d1, d0 = CODE_PINS[code]
    held = 2 * vin - code * VREF + OFFSET + error
    return {"vin": vin, "res": held, "d1": d1, "d0": d0, "vref": VREF, "supply": SUPPLY, **more}


def offset_conversion():
    return conversion(0.0, 0)


def test_ideal_conversions_score_zero():
    errors = residue.score([conversion(0.59, 1), conversion(-0.59, -1), conversion(0.1, 0)], offset_conversion())
    assert errors == pytest.approx([0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_is_a_share_of_full_scale(sign):
    errors = residue.score([conversion(0.4, 1, sign * 1.2e-3)], offset_conversion())
    assert errors == pytest.approx([0.1])


def test_code_beyond_redundancy_counts_full():
    assert residue.score([conversion(0.59, 0)], offset_conversion()) == [residue.UNCORRECTABLE_PCT]
    assert residue.score([conversion(0.59, -1)], offset_conversion()) == [residue.UNCORRECTABLE_PCT]


def test_code_within_redundancy_is_scored_against_itself():
    errors = residue.score([conversion(0.17, 0), conversion(-0.17, 0), conversion(0.13, 1)], offset_conversion())
    assert errors == pytest.approx([0, 0, 0], abs=1e-9)


def test_unused_code_counts_full():
    one = conversion(0.3, 1)
    one["d0"] = SUPPLY
    assert residue.score([one], offset_conversion()) == [residue.UNCORRECTABLE_PCT]


def test_moved_threshold_demands_its_own_code():
    right = conversion(0.27, 0, th=0.3)
    wrong = conversion(0.27, 1, th=0.3)
    assert residue.score([right, wrong], offset_conversion()) == pytest.approx([0, residue.UNCORRECTABLE_PCT], abs=1e-9)


def log_text(conversions):
    lines = []
    for name, one in conversions.items():
        lines += [f"{key}_{name} = {value:.9e}" for key, value in one.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(0.6e-3, 2.4e-3), (2.4e-3, 0.6e-3)])
def test_worst_in_either_order(tmp_path, capsys, order):
    log = tmp_path / "run.log"
    log.write_text(log_text({"offset": offset_conversion(), "1": conversion(0.4, 1, order[0]), "2": conversion(-0.4, -1, order[1])}))
    assert residue.main([str(log), "--within", "0.1"]) == 0
    printed = capsys.readouterr().out
    assert "error_pct = 0.20000" in printed
    assert "within = 0" in printed


def test_output_common_mode_from_the_phases(tmp_path, capsys):
    from test_levels import clocked_run, write_levels
    log = tmp_path / "run.log"
    log.write_text(log_text({"offset": offset_conversion(), "1": conversion(0.4, 1)}))
    levels = tmp_path / "levels.txt"
    write_levels(levels, clocked_run(slew_cm=0.08, settled_cm=0.03, sampling_cm=-0.02))
    assert residue.main([str(log), "--levels", str(levels)]) == 0
    printed = capsys.readouterr().out
    assert "vocm_phi2_mv = 30.000" in printed
    assert "vocm_phi1_mv = 20.000" in printed
    assert "vocm_slew_mv = 80.000" in printed
    assert "vocm_error_mv = 30.000" in printed


def test_garbled_levels_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text({"offset": offset_conversion(), "1": conversion(0.4, 1)}))
    levels = tmp_path / "levels.txt"
    levels.write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    assert residue.main([str(log), "--levels", str(levels)]) == 1
    assert residue.main([str(log), "--levels", str(tmp_path / "missing.txt")]) == 1


def test_missing_offset_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text({"1": conversion(0.4, 1)}))
    assert residue.main([str(log)]) == 1


def test_missing_measure_fails(tmp_path):
    one = conversion(0.4, 1)
    del one["d0"]
    log = tmp_path / "run.log"
    log.write_text(log_text({"offset": offset_conversion(), "1": one}))
    assert residue.main([str(log)]) == 1


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text({"offset": offset_conversion(), "1": conversion(0.4, 1)}) + "res_1 = failed\n")
    assert residue.main([str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert residue.main([str(tmp_path / "none.log")]) == 1


def test_unknown_offset_code_fails():
    broken = offset_conversion()
    broken["d1"] = 0.9
    with pytest.raises(MeasureError):
        residue.score([conversion(0.4, 1)], broken)


@pytest.mark.parametrize("sign", [1, -1])
def test_signed_errors_keep_their_sign_and_code(sign):
    found = residue.signed_errors([conversion(0.59, 1, sign * 0.3e-3), conversion(-0.1, 0, -sign * 0.1e-3)],
                                  offset_conversion())
    assert found == [(pytest.approx(sign * 0.3e-3, abs=1e-12), 1), (pytest.approx(-sign * 0.1e-3, abs=1e-12), 0)]


def test_signed_errors_refuse_an_uncorrectable_code():
    with pytest.raises(MeasureError):
        residue.signed_errors([conversion(0.59, -1)], offset_conversion())
    broken = offset_conversion()
    broken["d1"] = 0.9
    with pytest.raises(MeasureError):
        residue.signed_errors([conversion(0.4, 1)], broken)
