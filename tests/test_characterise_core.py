"""characterise_core.py without simulation: its reading of signoff sim output, of ngspice raw files
and of the start-up bench's log, t_start_us's measurement, its cross-checks and its CSV."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases/characterise_core"
spec = importlib.util.spec_from_file_location("characterise_core", ROOT / "blocks/sensor/benches/characterise_core.py")
ch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ch)

CORE = dict(bench="core", corners=ch.CORNERS, temps_c=ch.CORE_TEMPS_C, figures=ch.CORE_FIGURES)
STARTUP = dict(bench="core_startup", corners=ch.CORNERS, temps_c=ch.STARTUP_TEMPS_C, figures=ch.STARTUP_FIGURES)


def case(name):
    return (CASES / name).read_text()


# ---- signoff sim output ------------------------------------------------------------------------

def test_good_core_output_gives_every_corner_and_temperature():
    runs = ch.parse_sim(case("core_good.txt"), **CORE)
    assert len(runs) == 15
    ss27 = runs[("ss", 27.0)]
    assert ss27["iq1_na"] == 89.945 and ss27["dvbe_mv"] == -60.327 and ss27["ratio_q2_q1"] == 9.9963
    assert runs[("tt", -40.0)]["vbe1_v"] == 0.74242


def test_good_startup_output():
    runs = ch.parse_sim(case("startup_good.txt"), **STARTUP)
    assert len(runs) == 9 and runs[("ff", 125.0)]["t_start_us"] == 13.561


@pytest.mark.parametrize("name,msg", [
    ("core_garbled.txt", r"core ss 27 C failed or garbled: .*iq1_na=89\.9\.45"),
    ("core_missing_corner.txt", "core: no run at ss, -40 C"),
    ("core_missing_figure.txt", "core ff 60 C lacks ratio_q2_q1"),
    ("core_error.txt", r"core tt 125 C failed or garbled: ngspice: Error"),
])
def test_bad_core_output_fails(name, msg):
    with pytest.raises(ch.CharacteriseError, match=msg):
        ch.parse_sim(case(name), **CORE)


def test_every_problem_is_named_at_once():
    text = case("core_missing_corner.txt").replace("ratio_q2_q1=9.9955", "")
    with pytest.raises(ch.CharacteriseError) as err:
        ch.parse_sim(text, **CORE)
    assert "no run at ss" in str(err.value) and "ff 60 C failed or garbled" in str(err.value)


@pytest.mark.parametrize("text,msg", [
    ("", "no run at tt, -40 C"),
    ("Not a sign-off. Extracted netlists\n", "no run at tt, -40 C"),
])
def test_empty_output_fails(text, msg):
    with pytest.raises(ch.CharacteriseError, match=msg):
        ch.parse_sim(text, **CORE)


def test_output_without_signoffs_closing_line_fails():
    text = case("core_good.txt").replace("Not a sign-off.", "")
    with pytest.raises(ch.CharacteriseError, match="no closing line"):
        ch.parse_sim(text, **CORE)


def test_a_run_printed_twice_fails():
    text = case("core_good.txt")
    line = next(l for l in text.splitlines() if l.startswith("core ff temp=27.0"))
    with pytest.raises(ch.CharacteriseError, match="ff 27 C printed twice"):
        ch.parse_sim(text + line + "\n", **CORE)


def test_a_non_finite_figure_fails():
    text = case("core_good.txt").replace("iq1_na=115.86", "iq1_na=1e999")
    with pytest.raises(ch.CharacteriseError, match="ff 27 C has non-finite iq1_na"):
        ch.parse_sim(text, **CORE)


def test_another_benchs_lines_are_not_taken():
    with pytest.raises(ch.CharacteriseError, match="no run at tt, -40 C"):
        ch.parse_sim(case("startup_good.txt"), **CORE)


# ---- raw files ---------------------------------------------------------------------------------

def write_raw(path, names, data, binary=True):
    """An ngspice raw file of real vectors, as `write` makes it."""
    data = np.asarray(data, dtype=float)
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'current'}" for k, n in enumerate(names)]
    if binary:
        Path(path).write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    else:
        body = []
        for k, row in enumerate(data):
            body.append(f"{k}\t{row[0]:.15e}")
            body += [f"\t{v:.15e}" for v in row[1:]]
        Path(path).write_text("\n".join(head) + "\nValues:\n" + "\n".join(body) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_files_read_back(tmp_path, binary):
    data = [[0.0, 1.0, 2.0], [1e-6, 3.0, 4.0], [2e-6, 5.0, 6.5]]
    write_raw(tmp_path / "r.raw", ["time", "v(E1)", "i(@q.x1[ie])"], data, binary)
    names, got = ch.read_raw(tmp_path / "r.raw")
    assert names == ["time", "v(e1)", "i(@q.x1[ie])"]
    assert got.tolist() == data


def test_truncated_binary_raw_fails(tmp_path):
    write_raw(tmp_path / "r.raw", ["time", "a"], [[0, 1], [1, 2]])
    blob = (tmp_path / "r.raw").read_bytes()
    (tmp_path / "r.raw").write_bytes(blob[:-4])
    with pytest.raises(ch.CharacteriseError, match="bytes of data"):
        ch.read_raw(tmp_path / "r.raw")


@pytest.mark.parametrize("old,new,msg", [
    ("2.000000000000000e+00", "2.0.0", "non-numeric"),
    ("No. Points: 2", "No. Points: 3", "values, 9 expected"),
    ("No. Variables: 2", "No. Variables: x", "garbled variable or point count"),
    ("Values:", "Valeurs:", "no Values: or Binary:"),
    ("Flags: real", "Flags: complex", "complex data"),
])
def test_garbled_ascii_raw_fails(tmp_path, old, new, msg):
    write_raw(tmp_path / "r.raw", ["time", "a"], [[0, 1], [1, 2]], binary=False)
    (tmp_path / "r.raw").write_text((tmp_path / "r.raw").read_text().replace(old, new))
    with pytest.raises(ch.CharacteriseError, match=msg):
        ch.read_raw(tmp_path / "r.raw")


# ---- t_start_us --------------------------------------------------------------------------------

T = np.arange(0, 101) * 1e-6  # 0 to 100 us in 1 us steps


def ramp(final_a, t_end_s):
    """0 to final_a linearly until t_end_s, then flat."""
    return final_a * np.clip(T / t_end_s, 0, 1)


def test_linear_ramp_settles_where_it_crosses_95_percent():
    # 0 to 100 nA in 10 us: 95 nA at 9.5 us, between the points at 9 and 10 us
    assert ch.settle_time_s(T, {1: ramp(100e-9, 10e-6), 2: ramp(1e-6, 5e-6)}) == pytest.approx(9.5e-6)


def test_a_point_just_past_the_band_counts_and_one_just_inside_does_not():
    flat = np.full_like(T, 100e-9)
    past, inside = flat.copy(), flat.copy()
    past[40] = 100e-9 * (1 + ch.BAND + 0.001)
    inside[40] = 100e-9 * (1 + ch.BAND - 0.001)
    q2 = np.full_like(T, 1e-6)
    assert ch.settle_time_s(T, {1: past, 2: q2}) > 40e-6
    assert ch.settle_time_s(T, {1: inside, 2: q2}) == 0.0


def test_the_last_exit_counts_not_the_first_entry():
    # overshoot: within 5 % at 10 us on the way up, out again until it falls back at 30 to 31 us
    w = np.interp(T, [0, 10e-6, 20e-6, 30e-6, 31e-6, 100e-6], [0, 100e-9, 200e-9, 200e-9, 100e-9, 100e-9])
    assert ch.settle_time_s(T, {1: w, 2: np.full_like(T, 1e-6)}) == pytest.approx(30.95e-6)


def test_the_later_current_decides_in_either_order():
    fast, slow = ramp(1e-6, 5e-6), ramp(1e-6, 20e-6)
    assert ch.settle_time_s(T, {1: fast, 2: slow}) == pytest.approx(19e-6)
    assert ch.settle_time_s(T, {1: slow, 2: fast}) == pytest.approx(19e-6)


def test_a_current_that_never_starts_fails_just_below_a_tenth():
    q2 = np.full_like(T, 1e-6)
    with pytest.raises(ch.CharacteriseError, match="Q1 did not start"):
        ch.settle_time_s(T, {1: np.full_like(T, 0.99 * ch.STARTED_MIN_A[1]), 2: q2})
    assert ch.settle_time_s(T, {1: np.full_like(T, 1.01 * ch.STARTED_MIN_A[1]), 2: q2}) == 0.0
    with pytest.raises(ch.CharacteriseError, match="Q2 did not start"):
        ch.settle_time_s(T, {1: np.full_like(T, 100e-9), 2: np.zeros_like(T)})


def test_a_current_still_moving_at_the_end_fails():
    q2 = np.full_like(T, 1e-6)
    drifting = 100e-9 * (1 + 0.011 * np.clip((T - 75e-6) / 25e-6, 0, 1))  # 1.1 % over the last quarter
    with pytest.raises(ch.CharacteriseError, match="Q1 not settled"):
        ch.settle_time_s(T, {1: drifting, 2: q2})
    calm = 100e-9 * (1 + 0.009 * np.clip((T - 75e-6) / 25e-6, 0, 1))
    assert ch.settle_time_s(T, {1: calm, 2: q2}) == 0.0


def test_settling_only_in_the_last_quarter_fails():
    late = np.where(T < 80e-6, 0.5e-6, 1e-6)
    with pytest.raises(ch.CharacteriseError, match="Q2 not settled: moved 50 %"):
        ch.settle_time_s(T, {1: np.full_like(T, 100e-9), 2: late})


@pytest.mark.parametrize("t,w,msg", [
    (T[::-1], np.full_like(T, 1e-7), "increasing"),
    (T[:1], np.full(1, 1e-7), "increasing"),
    (T, np.full(50, 1e-7), "points for"),
    (T, np.where(T == T[5], np.nan, 1e-7), "non-finite"),
])
def test_garbled_waveforms_fail(t, w, msg):
    with pytest.raises(ch.CharacteriseError, match=msg):
        ch.settle_time_s(t, {1: w, 2: np.full_like(t, 1e-6)})


# ---- the start-up post script on a canned log ----------------------------------------------------

PNP = "i(@q.xdut.x{}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie])"
# the canned log (extracted, tt, 27 C): Q1 = x37 and x4 (51.3595 nA each), Q2 = x26 and x11 (513.41 nA)
UNITS = {37: 5.13595e-08, 4: 5.13595e-08, 26: 5.1341e-07, 11: 5.1341e-07, 2: 0.0, 45: 0.0}


def canned_raw(tmp_path, finals=UNITS, settle_s=12e-6):
    names = ["time", "v(e1)"] + [PNP.format(n) for n in finals]
    cols = [T, np.full_like(T, 0.6)] + [np.clip(T / settle_s, 0, 1) * f for f in finals.values()]
    write_raw(tmp_path / "startup.raw", names, np.column_stack(cols))
    (tmp_path / "run.log").write_text(case("startup_run_log.txt"))


def test_canned_log_sums_each_emitters_units(tmp_path):
    canned_raw(tmp_path)
    names, data = ch.read_raw(tmp_path / "startup.raw")
    f = ch.startup_figures((tmp_path / "run.log").read_text(), names, data)
    assert f["iq1_na"] == pytest.approx(102.719) and f["iq2_ua"] == pytest.approx(1.02682)
    assert f["t_start_us"] == pytest.approx(12 * 0.95)


def test_swapped_emitter_voltages_swap_the_currents(tmp_path):
    canned_raw(tmp_path)
    names, data = ch.read_raw(tmp_path / "startup.raw")
    text = (tmp_path / "run.log").read_text().replace("vbe1_v = 0.601839", "vbe1_v = 0.662123").replace(
        "vbe2_v = 0.662123", "vbe2_v = 0.601839")
    f = ch.startup_figures(text, names, data)
    assert f["iq1_na"] == pytest.approx(1026.82) and f["iq2_ua"] == pytest.approx(0.102719)


def test_a_waveform_ending_away_from_the_show_table_fails(tmp_path):
    canned_raw(tmp_path, {**UNITS, 4: 5.2e-08})
    names, data = ch.read_raw(tmp_path / "startup.raw")
    with pytest.raises(ch.CharacteriseError, match="x4.* ends at 5.2e-08 A, show printed 5.13595e-08"):
        ch.startup_figures((tmp_path / "run.log").read_text(), names, data)


def test_a_waveform_just_past_the_show_tolerance_fails(tmp_path):
    for factor, ok in ((1 + 0.9 * ch.SHOW_MATCH_REL, True), (1 + 1.1 * ch.SHOW_MATCH_REL, False)):
        canned_raw(tmp_path, {**UNITS, 26: 5.1341e-07 * factor})
        names, data = ch.read_raw(tmp_path / "startup.raw")
        if ok:
            ch.startup_figures((tmp_path / "run.log").read_text(), names, data)
        else:
            with pytest.raises(ch.CharacteriseError, match="show printed"):
                ch.startup_figures((tmp_path / "run.log").read_text(), names, data)


def test_a_unit_without_its_waveform_fails(tmp_path):
    canned_raw(tmp_path, {k: v for k, v in UNITS.items() if k != 26})
    names, data = ch.read_raw(tmp_path / "startup.raw")
    with pytest.raises(ch.CharacteriseError, match="0 .ie. waveforms match pnp q.xdut.x26"):
        ch.startup_figures((tmp_path / "run.log").read_text(), names, data)


def test_show_names_are_matched_exactly_first_then_by_unique_prefix():
    names = ["time", "i(@q.x1[ie])", "i(@q.x10[ie])", "i(@q.x11.qsky[ie])", "i(@q.x12.qsky[ie])"]
    assert ch.ie_vector("q.x1", names) == 1
    assert ch.ie_vector("q.x11.q", names) == 3
    with pytest.raises(ch.CharacteriseError, match="2 .ie. waveforms"):
        ch.ie_vector("q.x1", ["time", "i(@q.x10[ie])", "i(@q.x1x[ie])"])


def test_one_waveform_taken_by_two_units_fails():
    log = """vbe1_v = 0.6
vbe2_v = 0.66
     device q.x11.q q.x11.qs q.x12.q
        vbe 0.6 0.6 0.66
         ie 1e-7 1e-7 1e-6
"""
    names = ["time", "i(@q.x11.qsky[ie])", "i(@q.x12.qsky[ie])"]
    data = np.array([[0.0, 0.0, 0.0], [1e-6, 1e-7, 1e-6]])
    with pytest.raises(ch.CharacteriseError, match="claimed by two pnps"):
        ch.emitter_waves(log, names, data)


def test_post_script_prints_its_figures(tmp_path, capsys):
    canned_raw(tmp_path)
    assert ch.main(["post-startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "iq1_na = 102.719" in out and "iq2_ua = 1.02682" in out and "t_start_us = 11.4" in out


@pytest.mark.parametrize("spoil", ["no raw", "no log", "garbled log"])
def test_post_script_fails_on_missing_or_garbled_input(tmp_path, spoil, capsys):
    canned_raw(tmp_path)
    if spoil == "no raw":
        (tmp_path / "startup.raw").unlink()
    elif spoil == "no log":
        (tmp_path / "run.log").unlink()
    else:
        (tmp_path / "run.log").write_text(case("startup_run_log.txt").replace(" ie ", " ix "))
    assert ch.main(["post-startup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---- cross-checks and the CSV ------------------------------------------------------------------

def figures(**change):
    f = dict(vbe1_v=0.60184, vbe2_v=0.66212, dvbe_mv=-60.284, iq1_na=102.72, iq2_ua=1.0268)
    return {**f, **change}


def test_cross_check_passes_consistent_runs():
    core = {("core", "extracted", "tt", 27.0): figures(ratio_q2_q1=9.9962)}
    startup = {("core_startup", "extracted", "tt", 27.0): figures(t_start_us=14.86)}
    assert ch.cross_check(core, startup) == []


def test_cross_check_catches_a_dv_of_the_wrong_sense():
    core = {("core", "extracted", "tt", 27.0): figures(dvbe_mv=60.284)}
    assert "dvbe_mv 60.284 but vbe1_v - vbe2_v is -60.280" in ch.cross_check(core, {})[0]


def test_cross_check_of_dv_just_past_its_tolerance():
    diff = 1000 * (0.60184 - 0.66212)
    for off, n in ((0.9 * ch.DV_MATCH_MV, 0), (1.1 * ch.DV_MATCH_MV, 1), (-1.1 * ch.DV_MATCH_MV, 1)):
        core = {("core", "extracted", "tt", 27.0): figures(dvbe_mv=diff + off)}
        assert len(ch.cross_check(core, {})) == n, off


def test_cross_check_holds_the_final_currents_to_the_operating_point_within_1_percent():
    core = {("core", "schematic", "ss", -40.0): figures()}
    near = {("core_startup", "schematic", "ss", -40.0): figures(iq1_na=102.72 * 1.009)}
    far = {("core_startup", "schematic", "ss", -40.0): figures(iq2_ua=1.0268 * 0.989)}
    assert ch.cross_check(core, near) == []
    assert "final iq2_ua" in ch.cross_check(core, far)[0]
    assert "no core run" in ch.cross_check({}, far)[0]


def write_rows(path, rows):
    ch.write_csv(path, rows, "generated by the test")


def csv_rows():
    core = {("core", n, "tt", 27.0): figures(ratio_q2_q1=9.9962) for n in ch.NETLISTS}
    start = {("core_startup", n, "tt", 27.0): figures(t_start_us=14.86) for n in ch.NETLISTS}
    return ch.table_rows(core, start)


def test_csv_reads_back(tmp_path):
    write_rows(tmp_path / "c.csv", csv_rows())
    back = ch.read_csv(tmp_path / "c.csv")
    assert len(back) == 4
    r = ch.find_row(back, "core_startup", "schematic", "tt", 27.0)
    assert r["t_start_us"] == 14.86 and r["ratio_q2_q1"] is None and r["dv_mv"] == -60.284


@pytest.mark.parametrize("old,new,msg", [
    ("# generated by the test\n", "", "no '# generated by' first line"),
    ("bench,netlist", "bench,net", "header"),
    (",9.9962,", ",9.99x,", "is not a number"),
    (",9.9962,", ",,", "no ratio_q2_q1"),
    (",14.86\n", ",\n", "no t_start_us"),
    ("core,extracted,tt", "core,extracted,xx", "unknown bench, netlist or corner"),
    (",9.9962,", ",nan,", "not finite"),
])
def test_garbled_csv_fails(tmp_path, old, new, msg):
    write_rows(tmp_path / "c.csv", csv_rows())
    text = (tmp_path / "c.csv").read_text()
    assert old in text
    (tmp_path / "c.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(ch.CharacteriseError, match=msg):
        ch.read_csv(tmp_path / "c.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(OSError):
        ch.read_csv(tmp_path / "none.csv")


def test_a_row_that_is_not_there_or_twice_fails():
    rows = csv_rows()
    with pytest.raises(ch.CharacteriseError, match="0 rows"):
        ch.find_row(rows, "core", "extracted", "ss", 27.0)
    with pytest.raises(ch.CharacteriseError, match="2 rows"):
        ch.find_row(rows + rows[:1], rows[0]["bench"], rows[0]["netlist"], "tt", 27.0)


def test_hand_value_of_the_constants():
    # k / q = 86.173 uV/K: 25.865 mV at 27 C (300.15 K)
    assert ch.K_OVER_Q_V_PER_K * (27 + ch.KELVIN_AT_0C) == pytest.approx(25.865e-3, rel=1e-4)


# ---- the whole characterisation on canned signoff output -----------------------------------------

def fake_signoff(core_case, rc=0):
    def run(cmd):
        if cmd[:2] != ["signoff", "sim"]:
            raise AssertionError(f"unexpected command {cmd}")
        text = case("startup_good.txt") if "core_startup" in cmd else case(core_case)
        return ch.subprocess.CompletedProcess(cmd, rc if "core_startup" not in cmd else 0, text, "")
    return run


@pytest.fixture
def canned(monkeypatch, tmp_path):
    monkeypatch.setattr(ch, "ROOT", tmp_path)
    monkeypatch.setattr(ch, "views_stale", lambda: False)
    monkeypatch.setattr(ch, "commit_note", lambda: ("abc1234", ""))
    return monkeypatch


def test_whole_run_writes_every_file(canned, tmp_path):
    canned.setattr(ch, "run_command", fake_signoff("core_good.txt"))
    assert ch.characterise() == 0
    out = tmp_path / ch.OUT
    assert len(ch.read_csv(out / "ptat_core.csv")) == 2 * (15 + 9)
    assert "commit abc1234" in (out / "ptat_core.md").read_text()
    assert all((out / f"ptat_core_{c}.png").stat().st_size > 0 for c in ch.CORNERS)


@pytest.mark.parametrize("core_case,rc", [("core_error.txt", 1), ("core_missing_figure.txt", 0),
                                          ("core_good.txt", 2)])
def test_a_failed_run_or_a_missing_figure_fails_and_writes_nothing(canned, tmp_path, core_case, rc, capsys):
    canned.setattr(ch, "run_command", fake_signoff(core_case, rc))
    assert ch.characterise() == 1
    assert not (tmp_path / ch.OUT).exists()
    assert "nothing written" in capsys.readouterr().err


def test_signoff_missing_fails(canned, tmp_path):
    def missing(cmd):
        raise FileNotFoundError("signoff")
    canned.setattr(ch, "run_command", missing)
    assert ch.characterise() == 1
    assert not (tmp_path / ch.OUT).exists()
