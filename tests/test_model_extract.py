import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, extract  # noqa: E402
from model.parameters import BadParameters, load  # noqa: E402

CASES = Path(__file__).parent / "cases"


def int1_text(units=8, extracted=True):
    """A small int1 with its capacitor instances under extracted names, and OTA1's nodes as Magic names them."""
    lines = [".subckt int1 vinp vinn y1p y1n avdd avss"]
    count = 0

    def cap(a, b):
        nonlocal count
        lines.append(f"X{count} {a} {b} cap_cmim l=25.77u w=25.77u")
        count += 1

    for a, b in (("tp", "bsp"), ("tn", "bsn"), ("vgp", "y1p"), ("vgn", "y1n")):
        for _ in range(8):
            cap(a, b)
    for unit in range(1, units + 1):
        cap("tp", f"dp{unit}")
        cap(f"dn{unit}", "tn")
    cap("avss", "avss")
    node = "xota_vbc" if extracted else "xota.vbc"
    lines += [f"X{count} {node} {node} avdd avdd sg13_hv_pmos w=1u l=1u", ".ends int1"]
    return "\n".join(lines)


def test_capacitors_by_role():
    roles = extract.capacitors(int1_text())
    assert roles["csp"] == [f"x{index}" for index in range(8)]
    assert roles["cin"] == [f"x{index}" for index in range(24, 32)]
    assert roles["units"][0] == ("x32", "x33")
    assert roles["units"][7] == ("x46", "x47")


def test_a_missing_dac_unit_fails():
    with pytest.raises(extract.BadExtraction):
        extract.capacitors(int1_text(units=7))


def test_ota1_names_follow_the_netlist():
    assert extract.ota1_prefix(int1_text(extracted=True)) == "xota_"
    assert extract.ota1_prefix(int1_text(extracted=False)) == "xota."


def test_integrator_fit_recovers_gain_cubic_and_offset():
    packets = np.array([0.5, -1.0, 0.5, -0.5, 1.0, -0.5])
    for offset_in in (-2e-3, 2e-3):
        steps = 0.99 * packets + 0.01 * packets ** 3 + offset_in
        u1 = np.concatenate([[0.01], 0.01 + np.cumsum(steps)])
        gain, cubic, offset, residual = extract.fit_integrator(u1, packets)
        assert (gain, cubic, offset) == pytest.approx((0.99, 0.01, offset_in), abs=1e-9)
        assert residual < 1e-12


def test_integrator_fit_needs_two_packet_sizes():
    with pytest.raises(extract.BadExtraction):
        extract.fit_integrator(np.zeros(7), np.array([0.5, -0.5, 0.5, -0.5, 0.5, -0.5]))


def test_second_integrator_fit_recovers_its_branches():
    u1 = np.array([0.0, 0.5, -0.5, 0.0, -0.5, 0.5, 0.0])
    sums = np.concatenate([[0], np.cumsum(u1)[:-1]])
    y2 = 0.3 + 1.97 * u1 + 0.985 * sums
    direct, integral, residual = extract.fit_second(y2, u1)
    assert (direct, integral) == pytest.approx((1.97, 0.985), abs=1e-9)
    # a swapped integrating branch reads with its sign
    direct, integral, _ = extract.fit_second(0.3 + 2 * u1 - sums, u1)
    assert integral == pytest.approx(-1, abs=1e-9)


def test_settling_reads_a_known_time_constant():
    t = np.linspace(0, 400e-9, 16001)
    start = 20e-9
    y = np.where(t < start, 0.0, 25e-3 * (1 - np.exp(-(t - start) / 12e-9)))
    tau, slope = extract.settling(t, y, start, 400e-9)
    assert tau == pytest.approx(12e-9, rel=0.01)
    assert slope == pytest.approx(25e-3 / 12e-9, rel=0.05)


def test_noise_fit_recovers_white_and_flicker():
    f = np.logspace(np.log10(8), 7, 60)
    white, flicker, worst = extract.fit_noise(f, 1e-16 + 2e-13 / f)
    assert (white, flicker) == pytest.approx((1e-16, 2e-13), rel=1e-6)
    assert worst < 1e-9


def test_noise_fit_refuses_a_spectrum_without_points():
    with pytest.raises(extract.BadExtraction):
        extract.fit_noise(np.array([1e7, 2e7]), np.array([1e-16, 1e-16]))


def test_bisection_keeps_the_threshold_inside_the_bracket():
    for order in (1, -1):
        bracket = extract.Bracket(0.0)
        for level, high in [(0.0, True), (-4e-3, False), (-2e-3, True), (-3e-3, False)][::order]:
            bracket.update(level, high)
        assert bracket.found()
        assert (bracket.low, bracket.high, bracket.value()) == (-3e-3, -2e-3, -2.5e-3)


def test_bisection_searches_out_then_halves():
    for threshold, runs in ((-0.4e-3, 3), (5.3e-3, 5), (16.2e-3, 9)):
        bracket = extract.Bracket(0.0)
        levels = []
        while not bracket.found():
            level = bracket.next_level()
            levels.append(level)
            bracket.update(level, level > threshold)
        assert bracket.low < threshold < bracket.high
        assert len(levels) == runs <= extract.THRESHOLD_RUNS
    assert levels[:5] == pytest.approx([0.0, 2e-3, 6e-3, 14e-3, 30e-3])


def test_a_level_that_missed_its_aim_sends_the_search_back_to_the_start():
    # the first run's level fell 16 mV short of the ladder's 25 mV, on either side
    for missed, high in ((8.7e-3, False), (41.3e-3, True)):
        bracket = extract.Bracket(25e-3)
        bracket.update(missed, high)
        assert bracket.next_level() == pytest.approx(25e-3)
        bracket.update(25e-3, high)
        assert bracket.next_level() == pytest.approx(27e-3 if not high else 23e-3)


def test_the_start_is_tried_once_when_levels_land_just_past_it():
    # each run's level lands 0.1 mV above the aim, and the threshold is far below: the search
    # must step out rather than come back to the start
    bracket = extract.Bracket(-159.1e-3)
    levels = []
    for _ in range(6):
        level = bracket.next_level() + 0.1e-3
        levels.append(level)
        bracket.update(level, True)
    assert levels == pytest.approx([-159.0e-3, -160.9e-3, -164.8e-3, -172.7e-3, -188.6e-3, -220.5e-3])


def test_phase_sources_without_a_shift_are_the_settle_bench_phases():
    lines = {line.split()[1]: line for line in extract.phase_sources(0.0).split("\n")}
    assert "pulse(0 {vdd} 4.962812e-07 1e-09 1e-09 4.712813e-07" in lines["p2s"]
    assert "pulse({vdd} 0 4.962812e-07 1e-09 1e-09 4.712813e-07" in lines["p2bs"]
    # moved to 100 ns before the end of phase 2, PH2 starts high and PH1 low
    shifted = {line.split()[1]: line for line in extract.phase_sources(extract.SHIFT).split("\n")}
    assert "pulse({vdd} 0 9.200000e-08" in shifted["p2s"]
    assert "pulse(0 {vdd} 1.050000e-07" in shifted["p1s"]


def test_decisions_fall_in_phase_1():
    for clock, decision in enumerate(extract.decision_times(4)):
        rise, fall = extract.phase2_window(clock)
        assert decision < rise < fall


def test_garbled_or_cut_ngspice_output_fails():
    with pytest.raises(extract.BadExtraction, match="not a number"):
        extract.table(CASES / "model_noise_garbled.txt", "frequency")
    with pytest.raises(extract.BadExtraction, match="columns"):
        extract.table(CASES / "model_charges_cut.txt")
    with pytest.raises(extract.BadExtraction, match="missing"):
        extract.table(CASES / "no_such_file.txt")


def test_a_time_printed_twice_keeps_its_first_row_and_a_falling_time_fails():
    data = extract.table(CASES / "model_thresh_repeated_time.txt")
    assert data["time"] == pytest.approx([1.4602893265e-06, 1.4603386990e-06, 1.4603386991e-06, 1.4603386995e-06],
                                         rel=1e-12)
    assert data["v(y2p)"][1] == 1.5029396256
    with pytest.raises(extract.BadExtraction, match="does not rise"):
        extract.table(CASES / "model_thresh_time_falls.txt")


def test_a_missing_printed_figure_fails():
    with pytest.raises(extract.BadExtraction, match="lacks"):
        extract.printed("psrr_db = 100\n", ("psrr_db", "gain1_db"), "log")
    with pytest.raises(extract.BadExtraction, match="not a number"):
        extract.printed("gain1_db = abc\n", ("gain1_db",), "log")


def test_parameter_file_reads_back():
    parameters = load(CASES / "model_parameters.json")
    assert parameters.loop.gain1 == 0.997
    assert len(parameters.loop.thresholds) == 8


@pytest.mark.parametrize("name", ["no_such_parameters.json", "model_parameters_garbled.json",
                                  "model_parameters_short.json", "model_parameters_nan.json"])
def test_missing_or_garbled_parameter_file_fails(name):
    with pytest.raises(BadParameters):
        load(CASES / name)


def test_bench_fails_loudly_on_a_bad_parameter_file(capsys):
    assert bench.main(["--parameters", str(CASES / "model_parameters_garbled.json")]) == 1
    assert "error:" in capsys.readouterr().err


def test_bench_without_the_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "environment" in capsys.readouterr().err


def test_a_collapse_is_rerun_and_later_decks_of_its_kind_start_with_the_fallback(tmp_path, monkeypatch):
    calls = []

    def fake_ngspice(command, cwd, stdout, **_):
        deck = (Path(cwd) / "run.sp").read_text()
        calls.append((Path(cwd).name, "trtol=3" in deck))
        # this deck's step collapses at its default trtol and runs at trtol 3
        stdout.write("Error: Timestep too small\n" if "trtol=3" not in deck else "Total analysis time (seconds) = 2.5\n")
        stdout.flush()
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(extract.subprocess, "run", fake_ngspice)
    setup = extract.Setup(tmp_path, tmp_path / "h", tmp_path / "n", 3.3, 1.2)
    for name in ("thresh0", "thresh1", "charges"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text("* deck\n.tran 1n 1u\n.end\n")
        extract.run_deck(setup, tmp_path / name)
    # thresh0 collapsed once; thresh1 started with trtol 3; charges is another kind and collapsed on its own
    assert calls == [("thresh0", False), ("thresh0", True), ("thresh1", True), ("charges", False), ("charges", True)]
    assert setup.reruns == 2
    assert (tmp_path / "thresh0" / "collapsed1.log").is_file()
    assert setup.cost["thresh1"] == pytest.approx(2.5)


def test_common_coupling_known_answer_and_sign():
    moves = np.array([0.1, 0.04, 0.015, 0.005, 0.002])
    common = 1.2 + np.concatenate([[0.0], np.cumsum(moves)])
    for k in (0.06, -0.06):
        u1 = 0.005 + np.concatenate([[0.0], np.cumsum(k * moves - 0.0004)])
        assert extract.common_coupling(u1, common, -0.0004) == pytest.approx(k, rel=1e-9)


def test_common_coupling_of_a_still_common_mode_is_zero():
    u1 = 0.01 - 0.0004 * np.arange(7)
    assert extract.common_coupling(u1, np.full(7, 1.2), -0.0004) == 0.0


def test_common_coupling_of_unequal_readings_fails():
    with pytest.raises(extract.BadExtraction):
        extract.common_coupling(np.zeros(7), np.zeros(6), 0.0)


def test_charges_codes_settle_before_the_fitted_packets():
    assert extract.CODES[:extract.SETTLE] == (4,) * extract.SETTLE
    fitted = [abs(extract.loop.dac(code, np.ones(extract.LEVELS))) for code in extract.CODES[extract.SETTLE:]]
    assert len(fitted) >= 5 and len(set(np.round(fitted, 9)) - {0.0}) >= 2


def test_settled_steps_give_the_offset_that_a_common_mode_transient_hides():
    # a common-mode step in the first clocks moves u1 in a way that a linear coupling term can't
    # follow; the steps after it carry the offset alone
    packets = np.array([0.0] * 6 + [0.5, -1.0, 1.0, -0.5, 0.0])
    kick = np.array([0.008, 0.005, 0.003, 0.001, 0.0005, 0.0] + [0.0] * 5)
    steps = 0.995 * packets - 0.0004 + kick
    u1 = np.concatenate([[0.005], 0.005 + np.cumsum(steps)])
    whole = extract.fit_integrator(u1, packets)[2]
    settled = extract.fit_integrator(u1[6:], packets[6:])[2]
    assert settled == pytest.approx(-0.0004, abs=1e-9)
    assert abs(whole - settled) > 0.001
