"""bench-speed's parsing and reporting (blocks/sensor/benches/speed/run.py) on canned text.

No timing is judged here; the canned logs follow what ngspice 45 printed for the stand-in.
"""

import importlib.util
import os
import re
import stat
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEED = ROOT / "blocks/sensor/benches/speed"
spec = importlib.util.spec_from_file_location("bench_speed", SPEED / "run.py")
bs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bs)

TSTOP_S = 1e-2

LOG = """\
Circuit: bench-speed: a stand-in of the sensor front end's size, one 1000-cycle conversion
mark = loaded
Total elapsed time (seconds) = 5.500 
Reducing trtol to 1 for xspice 'A' devices
Instance: alog   Message: XSPICE time is behind vtime:
XSPICE 3.703864863932353e-06
Cosim  4.375e-06
 Reference value :  9.98518e-03
Instance: alog   Message: XSPICE time is behind vtime:
XSPICE 9.109878311037898e-06
Cosim  9.375000000000001e-06
No. of Data Rows : 185102
mark = ran
Total elapsed time (seconds) = 185.750 
idd_avg             =  -1.710016e-06 from=  0.000000e+00 to=  1.000000e-02
timepoints = 185102
t_end_ms = 10
idd_ua = 1.71002
n_shp = 712
n_shb = 287.99999
vx_end_mv = 0.387
e1_end_v = 0.594336
Accepted timepoints = 185102

Rejected timepoints = 55700

Transient iterations = 895000
mark = done
ngspice-45 done
"""

MEM_LOADED = "vmhwm_kb = 79008\nvmrss_kb = 77200\n"
MEM_RAN = "vmhwm_kb = 81056\nvmrss_kb = 77952\n"


def test_a_good_log_gives_its_figures():
    fig = bs.parse_log(LOG, TSTOP_S)
    assert fig["timepoints"] == 185102
    assert fig["tran_wall_s"] == pytest.approx(180.25)
    assert fig["n_shp"] + fig["n_shb"] == pytest.approx(1000, abs=1e-4)
    assert fig["idd_ua"] == pytest.approx(1.71002)
    assert (fig["rejected"], fig["iterations"], fig["cosim_behind"]) == (55700, 895000, 2)


@pytest.mark.parametrize("text,msg", [
    ("", "marks"),
    (LOG.replace("mark = done", "mark = dome"), "marks"),
    (LOG.replace("mark = ran\n", ""), "marks"),
    (LOG.replace("timepoints = 185102", "timepoints = nan"), "timepoints"),
    (LOG.replace("idd_ua = 1.71002", "idd_ua = 1.7x"), "idd_ua"),
    (LOG.replace("n_shb = 287.99999\n", ""), "n_shb: found 0"),
    (LOG.replace("n_shp = 712\n", "n_shp = 712\nn_shp = 713\n"), "n_shp: found 2"),
    (LOG.replace("Total elapsed time (seconds) = 5.500 \n", ""), "after the load"),
    (LOG.replace("= 185.750", "= 5.000"), "not positive"),
    (LOG.replace("= 185.750", "= 5.500"), "not positive"),       # equal: just past
    (LOG.replace("= 185.750", "= 185.750s"), "after tran: found 0"),
    (LOG.replace("Rejected timepoints = 55700\n", ""), "Rejected timepoints: found 0"),
    (LOG.replace("Transient iterations = 895000", "Transient iterations = -"),
     "Transient iterations: found 0"),
    (LOG.replace("timepoints = 185102\nt_end", "timepoints = 1\nt_end"), "fewer than two"),
    (LOG.replace("e1_end_v = 0.594336", "e1_end_v = inf"), "e1_end_v"),
    ("Instance: alog   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/2.\n"
     + LOG, "do not match"),
])
def test_a_missing_or_garbled_log_fails(text, msg):
    with pytest.raises(bs.BenchError, match=msg):
        bs.parse_log(text, TSTOP_S)


def test_a_tran_that_stopped_early_fails():
    early = LOG.replace("t_end_ms = 10\n", "t_end_ms = 9.9999\n")
    with pytest.raises(bs.BenchError, match="stopped at"):
        bs.parse_log(early, TSTOP_S)
    assert bs.parse_log(LOG.replace("t_end_ms = 10\n", "t_end_ms = 10.000000001\n"), TSTOP_S)
    late = LOG.replace("t_end_ms = 10\n", "t_end_ms = 10.0001\n")
    with pytest.raises(bs.BenchError, match="stopped at"):
        bs.parse_log(late, TSTOP_S)


def test_memory_is_the_peak_after_tran_less_the_load():
    assert bs.parse_mem(MEM_LOADED, MEM_RAN) == pytest.approx((81056 - 77200) / 1024)
    with pytest.raises(bs.BenchError, match="after the load"):
        bs.parse_mem("", MEM_RAN)
    with pytest.raises(bs.BenchError, match="inconsistent"):
        bs.parse_mem(MEM_LOADED, "vmhwm_kb = 70000\n")
    assert bs.parse_mem(MEM_LOADED, "vmhwm_kb = 77200\n") == 0      # peak equal to the load
    with pytest.raises(bs.BenchError, match="inconsistent"):
        bs.parse_mem(MEM_LOADED, "vmhwm_kb = 77199\n")            # one kB under it
    with pytest.raises(bs.BenchError, match="after tran"):
        bs.parse_mem(MEM_LOADED, "rss_error = no ngspice parent\n")
    with pytest.raises(bs.BenchError, match="inconsistent"):
        bs.parse_mem("vmrss_kb = 0\n", MEM_RAN)


@pytest.mark.parametrize("shp,shb,ok", [
    (712, 290, True),      # two over: passes
    (712, 291, False),     # three over: the logic did not run as planned
    (709, 289, True),
    (708, 289, False),
    (1000, 0, False),      # the comparator never toggled
    (0, 1000, False),
])
def test_one_share_a_cycle_and_both_phases(shp, shb, ok):
    fig = {"n_shp": shp, "n_shb": shb}
    if ok:
        bs.check_toggling(fig, 1000)
    else:
        with pytest.raises(bs.BenchError):
            bs.check_toggling(fig, 1000)


NETLIST = """\
title
.subckt sw d g s b
XM d g s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
.ends sw
.subckt top a b c
XS1 a b c 0 sw
XS2 a b c 0 sw
XP a b c c sky130_fd_pr__pfet_01v8 W=1 L=4
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
CW1 a 0 1f
.ends top
.end
"""


def test_devices_are_counted_through_the_hierarchy():
    c = bs.summarize_counts(bs.count_devices(NETLIST, top="top"))
    assert (c["mos"], c["thick"], c["pfet"], c["mim"], c["wire"]) == (3, 2, 1, 1, 1)
    assert c["mos_units"] == 3
    # m= on a kit device and on a subcircuit call both multiply the units, not the instances
    multi = NETLIST.replace("XS2 a b c 0 sw", "XS2 a b c 0 sw m=3").replace("W=1 L=4", "W=1 L=4 m=10")
    c = bs.summarize_counts(bs.count_devices(multi, top="top"))
    assert (c["mos"], c["mos_units"], c["thick"], c["pfet"]) == (3, 14, 2, 1)
    with pytest.raises(bs.BenchError, match="not in the netlist"):
        bs.count_devices(NETLIST.replace(".subckt sw d g s b", ".subckt sx d g s b"), top="top")
    with pytest.raises(bs.BenchError, match="calls itself"):
        bs.count_devices(NETLIST.replace("XM d g s b sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5",
                                         "XM d g s b sw"), top="top")


def test_the_report_names_both_runs_and_divides_by_the_cycles():
    fig_a = bs.parse_log(LOG, TSTOP_S)
    fig_b = bs.parse_log(LOG.replace("= 185.750", "= 183.500"), TSTOP_S)
    fig_b["tran_mem_mb"] = 3.8
    fig_a["phase_errors"] = fig_b["phase_errors"] = 0
    counts = {"mos": 57, "mos_units": 57, "thick": 12, "pfet": 30, "lvt": 2, "nfet": 13, "pnp": 2,
              "mim": 210, "wire": 28}
    text = bs.report(fig_a, 190.0, 80.0, fig_b, counts, "abc1234", 1000, "real")
    lines = dict(line.split(" = ", 1) for line in text.splitlines())
    assert len(lines) == len(text.splitlines())          # no figure printed twice
    assert lines["wall_s_with_load"] == "190.00"
    assert lines["wall_s_without_load"] == "178.00"          # second run: 183.5 - 5.5
    assert lines["wall_s_without_load_first_run"] == "180.25"
    assert lines["timepoints_per_cycle_with_load"] == "185.10"
    assert lines["peak_mem_mb_without_load"] == "3.8"
    assert lines["load_s"] == "5.50"
    assert lines["commit"] == "abc1234"
    assert lines["rejected_timepoints_per_cycle"] == "55.70"
    assert lines["newton_iterations_per_timepoint"] == "3.72"    # 895000 / (185102 + 55700) = 3.717
    assert lines["cosim_behind_notes"] == "2"
    assert lines["phase_edges_off_grid"] == "0"
    assert (lines["comparator"], lines["n_pfet_01v8_lvt"]) == ("real", "2")
    assert lines["switches"] == "drawn"
    # a 1000-cycle run: its own figures, and a tenth of its transients for 100 cycles
    assert lines["s_per_1000_cycles_without_load"] == "178.00"
    assert lines["s_per_1000_cycles_with_load"] == "190.00"
    assert lines["s_per_100_cycles_without_load"] == "17.80"
    assert float(lines["s_per_100_cycles_with_load"]) == pytest.approx(190 - 180.25 + 18.025, abs=0.006)


def test_seconds_per_cycles_scale_the_transients_alone():
    fig_a, fig_b = {"tran_wall_s": 8.0}, {"tran_wall_s": 6.0}
    # 100 cycles run: run (a) spent 12 s, 4 of them outside its transient
    assert bs.per_cycles(fig_a, 12.0, fig_b, 100, 100) == pytest.approx((6.0, 12.0))
    assert bs.per_cycles(fig_a, 12.0, fig_b, 100, 1000) == pytest.approx((60.0, 84.0))
    assert bs.per_cycles(fig_a, 12.0, fig_b, 1, 1) == pytest.approx((6.0, 12.0))
    for n_run, n in ((0, 100), (100, 0), (-1, 100)):
        with pytest.raises(bs.BenchError, match="at least 1"):
            bs.per_cycles(fig_a, 12.0, fig_b, n_run, n)


def test_the_stand_in_has_the_planned_size(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    params = bs.deck_params("phases.so", bs.SAVES, "", 1e-6)
    text, c = bs.render_deck(params)
    # the stand-in's comparator takes AZB from the logic, so its inverter is gone
    assert (c["mos"], c["mos_units"], c["thick"], c["pfet"], c["lvt"], c["nfet"]) == (59, 59, 12, 34, 0, 13)
    assert (c["pnp"], c["mim"], c["wire"]) == (2, 210, 35)
    assert re.search(r"^tran 1e-06 0\.01$", text, re.M)
    assert re.search(r"^\.lib /pdk/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", text, re.M)
    assert re.search(r"^save v\(xdut\.VX\) v\(xdut\.E1\) v\(SHP\) v\(SHB\) i\(Vdd\)$", text, re.M)
    assert "Counts: 59 MOSFET instances for 59 units" in text
    assert re.search(r"^adac \[rst_d pre_d az_d azb_d lat_d shp_d shb_d\] "
                     r"\[RST PRE AZ AZB LAT SHP SHB\] dac$", text, re.M)
    assert re.search(r"^alog \[clk clkb cmp_d\] \[rst_d pre_d az_d azb_d lat_d shp_d shb_d\] logic$",
                     text, re.M)


def test_the_cuts_change_only_what_they_name(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    base = bs.deck_params("phases.so", bs.SAVES, "", 1e-6)
    text, c = bs.render_deck(dict(base, tstep_s=5e-6, tmax_s=2e-6))
    assert re.search(r"^tran 5e-06 0\.01 0 2e-06$", text, re.M)
    text, c = bs.render_deck(dict(base, merge_fingers=True))
    assert (c["mos"], c["mos_units"], c["pfet"], c["mim"]) == (43, 59, 18, 210)
    assert re.search(r"^XMQ2 E2 PG VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 m=10$", text, re.M)
    text, _ = bs.render_deck(dict(base, sets=["xtrtol=7"], options="method=gear"))
    assert re.search(r"^set xtrtol=7$", text, re.M)
    assert re.search(r"^\.option method=gear$", text, re.M)


def test_phases_counts_the_same_cycles_as_the_bench():
    verilog = (SPEED / "phases.v").read_text()
    assert int(re.search(r"parameter N_TOT = (\d+);", verilog).group(1)) == bs.N_TOT


def _fake_ngspice(tmp_path, body):
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    return exe.parent


@pytest.mark.parametrize("body", [
    "exit 1\n",                                 # ngspice fails
    "echo 'mark = loaded'\nexit 0\n",           # ngspice prints no figures
])
def test_main_exits_non_zero_when_ngspice_fails(tmp_path, monkeypatch, body):
    bindir = _fake_ngspice(tmp_path, body)
    monkeypatch.setattr(bs, "BUILD", tmp_path / "build")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "phases.so").write_text("")   # newer than phases.v: no rebuild
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert bs.main(["--cycles", "2"]) == 1


def test_main_refuses_to_run_without_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert bs.main(["--cycles", "2"]) == 2


# Two cycles as eprvcd wrote them for the real comparator (1 ns unit; the first decision is c1 = 0).
VCD = """\
$date December 23, 2026 08:06:41 $end
$version ngspice 45 $end
$timescale 1 ns $end
$var wire 1 ! rst_d $end
$var wire 1 " pre_d $end
$var wire 1 # az_d $end
$var wire 1 $ azb_d $end
$var wire 1 % lat_d $end
$var wire 1 & shp_d $end
$var wire 1 ' shb_d $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
$end
#626
1!
1"
1#
#4376
0!
0"
0#
1$
#5626
1'
#8126
1%
0'
#10626
1"
1#
0$
0%
#14376
0"
0#
1$
#15626
1&
#18126
1%
0&
"""
TSTOP2_S = 20e-6


def _moved(vcd, old, new):
    assert vcd.count(old) == 1
    return vcd.replace(old, new)


def test_the_plan_grid_by_hand():
    exp = bs.expected_phases(TSTOP2_S)

    def ns(changes):
        return [(round(t * 1e9, 6), v) for t, v in changes]
    # clock rises at 625 ns + k 1250 ns, outputs 1 ns later; PRE ticks 1-3, share ticks 5-6
    assert ns(exp["pre"]) == [(626, 1), (4376, 0), (10626, 1), (14376, 0)]
    assert ns(exp["sh"]) == [(5626, 1), (8126, 0), (15626, 1), (18126, 0)]
    assert ns(exp["rst"]) == [(626, 1), (4376, 0)]
    long = bs.expected_phases(1000 / bs.F_CS_HZ)
    assert sum(v for _, v in long["pre"]) == 1000 and sum(v for _, v in long["sh"]) == 1000
    assert len(long["rst"]) == 2
    three = bs.expected_phases(TSTOP2_S, edges=3)
    rises = {t for t, v in three["pre"] if v}
    falls = {t for t, v in three["sh"] if not v}
    assert falls and falls <= rises          # EDGES = 3: PRE rises as the share ends


def test_phases_on_the_grid_pass():
    assert bs.phase_errors(VCD, TSTOP2_S) == 0


@pytest.mark.parametrize("late_ns,ok", [(2, True), (3, False), (-2, True), (-3, False)])
def test_an_edge_just_past_the_tolerance_fails(late_ns, ok):
    # tolerance: the d_cosim delay (1 ns) plus one VCD unit (1 ns)
    vcd = _moved(VCD, "#15626\n", f"#{15626 + late_ns}\n")
    assert (bs.phase_errors(vcd, TSTOP2_S) == 0) == ok


def test_a_clock_edge_taken_twice_fails():
    # the second cycle one tick (1250 ns) early, as d_cosim gave it without CLKB
    early = {f"#{t}": f"#{t - 1250}" for t in (10626, 14376, 15626, 18126)}
    vcd = re.sub(r"#\d+", lambda m: early.get(m.group(0), m.group(0)), VCD)
    assert vcd.count("#9376") == 1 and vcd.count("#16876") == 1
    # PRE, AZ, AZB, LAT and the share: each misses two edges of cycle 2 and has two off the grid
    assert bs.phase_errors(vcd, TSTOP2_S) == 20


def test_both_shares_at_once_or_a_high_start_fail():
    both = _moved(VCD, "#15626\n1&\n", "#15626\n1&\n1'\n")
    both = _moved(both, "#18126\n1%\n0&\n", "#18126\n1%\n0&\n0'\n")
    assert bs.phase_errors(both, TSTOP2_S) == 1
    high = _moved(VCD, "$dumpvars\n0!", "$dumpvars\n1!")
    assert bs.phase_errors(high, TSTOP2_S) == 1


@pytest.mark.parametrize("vcd,msg", [
    ("", "no \\$timescale"),
    (VCD.replace("$timescale 1 ns $end", "$timescale 2 ns $end"), "timescale"),
    (VCD.replace("#5626", "#56x6"), "bad time"),
    (VCD.replace("#5626\n1'", "#5626\nx'"), "shb_d is 'x'"),
    (VCD.replace("#5626\n1'", "#5626\n1("), "cannot read"),
    (VCD.replace("$enddefinitions $end", ""), "enddefinitions"),
    (VCD.replace("$var wire 1 ' shb_d $end\n", ""), "cannot read"),
])
def test_a_garbled_phases_vcd_fails(vcd, msg):
    with pytest.raises(bs.BenchError, match=msg):
        bs.phase_errors(vcd, TSTOP2_S)


@pytest.mark.parametrize("net,ident", [("shb_d", "'"), ("azb_d", "$"), ("lat_d", "%")])
def test_a_phases_vcd_without_a_net_fails(net, ident):
    vcd = (VCD.replace(f"$var wire 1 {ident} {net} $end\n", "")
           .replace(f"1{ident}\n", "").replace(f"0{ident}\n", ""))
    with pytest.raises(bs.BenchError, match=f"lacks {net}"):
        bs.phase_errors(vcd, TSTOP2_S)


LOG2 = (LOG.replace("timepoints = 185102", "timepoints = 410").replace("t_end_ms = 10", "t_end_ms = 0.02")
        .replace("n_shp = 712", "n_shp = 1").replace("n_shb = 287.99999", "n_shb = 1"))


def _canned_run(tmp_path, monkeypatch, vcd):
    """A fake ngspice that prints LOG2, dumps vcd and the memory figures; the bench's build in tmp_path."""
    (tmp_path / "canned.log").write_text(LOG2)
    (tmp_path / "canned.vcd").write_text(vcd)
    bindir = _fake_ngspice(tmp_path, f"""cat {tmp_path}/canned.log
cp {tmp_path}/canned.vcd phases.vcd
printf 'vmhwm_kb = 79008\\nvmrss_kb = 77200\\n' > rss_loaded.txt
printf 'vmhwm_kb = 81056\\nvmrss_kb = 77952\\n' > rss_ran.txt
""")
    monkeypatch.setattr(bs, "BUILD", tmp_path / "build")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "phases.so").write_text("")
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", "/pdk")


@pytest.mark.parametrize("vcd,rc", [(VCD, 0), (VCD.replace("#15626", "#14376"), 1)])
def test_main_prints_its_figures_and_judges_the_phases(tmp_path, monkeypatch, capsys, vcd, rc):
    _canned_run(tmp_path, monkeypatch, vcd)
    assert bs.main(["--cycles", "2"]) == rc
    out = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert out["n_cycles"] == "2" and out["timepoints_per_cycle_without_load"] == "205.00"
    assert (out["phase_edges_off_grid"] == "0") == (rc == 0)


def test_each_comparator_changes_only_the_comparator(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    deck = bs.comparator_deck()
    texts, counts = {}, {}
    for name in bs.COMPARATORS:
        params = bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator=name,
                                comparator_deck=deck if name == "real" else "")
        texts[name], counts[name] = bs.render_deck(params)
    c = counts["real"]
    assert (c["mos"], c["thick"], c["pfet"], c["lvt"], c["nfet"], c["mim"], c["wire"]) == (57, 12, 30, 2, 13, 210, 28)
    c = counts["none"]
    assert (c["mos"], c["thick"], c["pfet"], c["lvt"], c["nfet"], c["mim"], c["wire"]) == (44, 12, 27, 0, 5, 209, 28)
    assert re.search(r"^XCMP VDD VSS VX E1 PG AZ AZB LAT CMP comparator$", texts["real"], re.M)
    assert re.search(r"^BCMP CMP VSS V = 0\.9 \* \(1 \+ tanh\(\(V\(VX\) - V\(E1\)\) / 0\.001\)\)$",
                     texts["none"], re.M)
    assert "XCMP" not in texts["standin"] + texts["none"] and "BCMP" not in texts["standin"] + texts["real"]
    assert "XSI1 CI AZ E1" in texts["standin"] and "XSI1 CI AZ E1" not in texts["none"]

    # the reference, mirror, array and switches are the same in every deck
    def front(text):
        body = text[text.index(".subckt standin"):]
        return body[:body.index("* ---- comparator") if "* ---- comparator:" in body else body.index("* ---- no comparator")]
    assert front(texts["standin"]) == front(texts["real"]) == front(texts["none"])


def test_an_unknown_comparator_or_a_real_one_without_its_deck_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(bs.BenchError, match="must be one of"):
        bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator="ideal")
    with pytest.raises(bs.BenchError, match="needs its deck"):
        bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator="real", comparator_deck=" \n")
    with pytest.raises(SystemExit) as exit_info:
        bs.main(["--comparator", "ideal"])
    assert exit_info.value.code == 2
    assert "invalid choice" in capsys.readouterr().err


def test_the_real_comparator_deck_has_every_subcircuit_once():
    deck = bs.comparator_deck()
    header = re.findall(r"^\.subckt comparator (.*)$", deck, re.M)
    assert header == [" ".join(bs.COMPARATOR_PORTS)]
    names = re.findall(r"^\.subckt (\S+)", deck, re.M)
    spec = importlib.util.spec_from_file_location("comparator_for_test", bs.COMPARATOR_PY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    kinds = {block.name for block in module.device_blocks().values()}
    assert len(names) == len(set(names)) == 1 + len(kinds)
    assert "sky130_fd_pr__pfet_01v8_lvt" in deck


FAKE_COMPARATOR = '''\
PORTS = {ports!r}
KEYS = ("MT", "M1", "M2", "M3", "SI1", "SI2", "COS", "MAN", "MAP", "SAZ", "SAZD", "MBN", "MBP", "H")


class Fake:
    def __init__(self, name, text, children=()):
        self.name, self.text, self.children = name, text, list(children)

    def spice(self):
        return self.text

    def spice_deck(self):
        return "\\n".join([c.text for c in self.children] + [self.text])


def device_blocks():
    made = {{k: Fake("dev_" + k.lower(), f".subckt dev_{{k.lower()}} D G S B\\n.ends\\n") for k in KEYS}}
    made["H"].text = {h_text!r}
    return made


def comparator(name="comparator"):
    {body}
    return Fake(name, f".subckt {{name}} VDD VSS VX E1 PB AZ AZB LAT CMP\\n.ends\\n",
                device_blocks().values() if {drawn} else ())
'''


def _fake_comparator(tmp_path, drawn=True, ports=bs.COMPARATOR_PORTS,
                     h_text=".subckt dev_h D G S B\n.ends\n", body="pass"):
    path = tmp_path / "comparator.py"
    path.write_text(FAKE_COMPARATOR.format(ports=tuple(ports), drawn=drawn, h_text=h_text, body=body))
    return path


def test_a_drawn_comparator_gives_its_own_deck(tmp_path):
    deck = bs.comparator_deck(_fake_comparator(tmp_path, drawn=True))
    assert "autozeroed" not in deck                   # not built from the template
    assert deck.count(".subckt dev_mt ") == 1 and deck.count(".subckt comparator ") == 1


def test_an_undrawn_comparator_is_built_from_the_template(tmp_path):
    deck = bs.comparator_deck(_fake_comparator(tmp_path, drawn=False))
    assert re.search(r"^XMT TL PB VDD VDD dev_mt$", deck, re.M)
    assert re.search(r"^XH CMP LAT O3 VSS dev_h$", deck, re.M)
    names = re.findall(r"^\.subckt (\S+)", deck, re.M)
    assert len(names) == len(set(names)) == 15


@pytest.mark.parametrize("kwargs,msg", [
    (dict(ports=("VDD", "VSS", "VX", "E1", "PG", "AZ", "AZB", "LAT", "CMP")), "ports are"),
    (dict(ports=bs.COMPARATOR_PORTS[:-1]), "ports are"),
    (dict(drawn=False, h_text=""), "lacks the subcircuits dev_h"),
    (dict(drawn=False, h_text=".subckt dev_hx D G S B\n.ends\n"), "lacks the subcircuits dev_h"),
    (dict(body="raise RuntimeError('not drawn')"), "cannot load.*not drawn"),
])
def test_a_bad_comparator_file_fails(tmp_path, kwargs, msg):
    with pytest.raises(bs.BenchError, match=msg):
        bs.comparator_deck(_fake_comparator(tmp_path, **kwargs))


def test_a_missing_or_garbled_comparator_file_fails(tmp_path):
    with pytest.raises(bs.BenchError, match="cannot load"):
        bs.comparator_deck(tmp_path / "absent.py")
    garbled = tmp_path / "garbled.py"
    garbled.write_text("PORTS = (\n")
    with pytest.raises(bs.BenchError, match="cannot load"):
        bs.comparator_deck(garbled)


def test_phases_drives_the_bridged_phases_in_order_and_decides_at_tick_0():
    verilog = (SPEED / "phases.v").read_text()
    ports = re.search(r"module phases\(([^)]*)\);", verilog).group(1).replace(" ", "").split(",")
    # d_cosim maps the ports by their order: three inputs, then the bridged phases
    assert ports == ["CLK", "CLKB", "CMP"] + bs.PHASES
    assert re.search(r"if \(next == 3'd0\)\s+c1 <= CMP;", verilog)
    assert re.search(r"AZB <= !pre_next;", verilog)


def test_azb_and_lat_on_the_grid_by_hand():
    exp = bs.expected_phases(TSTOP2_S)

    def ns(changes):
        return [(round(t * 1e9, 6), v) for t, v in changes]
    # AZB is AZ inverted from the first edge; LAT rises as the share falls and falls as PRE rises
    assert ns(exp["azb"]) == [(4376, 1), (10626, 0), (14376, 1)]
    assert ns(exp["lat"]) == [(8126, 1), (10626, 0), (18126, 1)]
    for edges in (3, 4):
        both = bs.expected_phases(TSTOP2_S, edges=edges)
        assert [(t, 1 - v) for t, v in both["az"][1:]] == both["azb"]


def _split(vcd, stamp, line, late_ns):
    """Move one change `line` at `#stamp` by late_ns, leaving the others at the stamp."""
    head, sep, tail = vcd.partition(f"#{stamp}\n")
    after = re.search(r"^#\d+$", tail, re.M)
    block, rest = (tail[:after.start()], tail[after.start():]) if after else (tail, "")
    assert sep and line + "\n" in block
    others = block.replace(line + "\n", "")
    moved = f"#{stamp + late_ns}\n{line}\n"
    return head + (moved + sep + others if late_ns < 0 else sep + others + moved) + rest


@pytest.mark.parametrize("stamp,line", [(14376, "1$"), (8126, "1%"), (10626, "0%")])
@pytest.mark.parametrize("late_ns,ok", [(2, True), (3, False), (-2, True), (-3, False)])
def test_an_azb_or_lat_edge_just_past_the_tolerance_fails(stamp, line, late_ns, ok):
    vcd = _split(VCD, stamp, line, late_ns)
    assert (bs.phase_errors(vcd, TSTOP2_S) == 0) == ok


def test_an_azb_that_is_not_az_inverted_fails():
    stays_high = _moved(VCD, "1#\n0$\n0%\n", "1#\n0%\n")         # AZB high with AZ in cycle 2
    assert bs.phase_errors(stays_high, TSTOP2_S) == 1                 # its fall is missing
    high_start = _moved(VCD, "0#\n0$\n0%\n0&", "0#\n1$\n0%\n0&")   # AZB high before the first edge
    assert bs.phase_errors(high_start, TSTOP2_S) == 1


def test_main_runs_each_comparator_and_fails_on_a_bad_comparator_file(tmp_path, monkeypatch, capsys):
    _canned_run(tmp_path, monkeypatch, VCD)
    for name in ("none", "real"):
        assert bs.main(["--cycles", "2", "--comparator", name, "--tag", name]) == 0
        out = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
        assert out["comparator"] == name
    assert "XCMP " in (tmp_path / "build" / "real" / "standin.sp").read_text()
    monkeypatch.setattr(bs, "COMPARATOR_PY", tmp_path / "absent.py")
    assert bs.main(["--cycles", "2", "--comparator", "real"]) == 1
    assert "cannot load" in capsys.readouterr().err


# ---------------------------------------------------------------- the sharing network's switches

DRAWN_SWITCHES = [
    "XS1 PA PRE E1 VSS swi", "XS2 PB PRE E2 VSS swi", "XS3 BA PRE E1 VSS swi", "XS4 BB PRE VSS VSS swi",
    "XS5 VX SHP PA VSS swi", "XS6 PB SHP E1 VSS swi", "XS7 VX SHB BA VSS swi", "XS8 BB SHB E1 VSS swi",
    "XS9 VX RST E1 VSS swi", "XI1 SHP SHPB VDD VSS inv", "XI2 SHB SHBB VDD VSS inv", "XI3 RST RSTB VDD VSS inv",
    "XD5 VX SHPB VSS swd", "XD7 VX SHBB VSS swd", "XD9 VX RSTB VSS swd",
]
PLATE_B_PHASES = ("PRE_B", "SHP_B", "SHB_B", "SHP_BN", "SHB_BN")


def _switch_decks(comparator="standin", **kwargs):
    deck = bs.comparator_deck() if comparator == "real" else ""
    texts = {}
    for switches in bs.SWITCHES:
        params = bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator=comparator,
                                comparator_deck=deck, switches=switches, **kwargs)
        texts[switches] = bs.render_deck(params)
    return texts


def _line(text, pattern):
    return re.search("^" + pattern + "$", text, re.M)


@pytest.mark.parametrize("comparator", bs.COMPARATORS)
def test_the_default_deck_keeps_the_drawn_switches(monkeypatch, comparator):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    print(f"comparator {comparator}: default against --switches drawn")
    deck = bs.comparator_deck() if comparator == "real" else ""
    default = bs.render_deck(bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator=comparator,
                                            comparator_deck=deck))
    text, counts = _switch_decks(comparator)["drawn"]
    assert default == (text, counts)

    # the stand-in's own switches, dummies and bridges, and none of the chosen design's
    for line in DRAWN_SWITCHES:
        assert _line(text, re.escape(line)), line
    assert _line(text, r"adac \[rst_d pre_d az_d azb_d lat_d shp_d shb_d\] \[RST PRE AZ AZB LAT SHP SHB\] dac")
    assert _line(text, r"\.model dac dac_bridge out_low=0 out_high=1\.8 t_rise=5e-09 t_fall=5e-09")
    assert _line(text, r"xdut VDD 0 RST PRE SHP SHB AZ AZB LAT CMP standin")
    assert not re.search(r"\b(" + "|".join(PLATE_B_PHASES) + r")\b", text)
    assert not re.search(r"^(adaca|adacb|ESHP_BN|ESHB_BN|XD6|XD8) ", text, re.M)
    assert "* Switches:" not in text
    assert counts["thick"] == 12


def test_the_chosen_switches_take_their_own_phases(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    decks = _switch_decks()
    text, counts = decks["chosen"]
    print("chosen switches:", ", ".join(bs.CHOSEN_SWITCHES))

    # every switch and dummy of the network, one kit line each, on its own phase
    for name, (d, g, s, w, l) in bs.CHOSEN_SWITCHES.items():
        assert _line(text, rf"X{name} {d} {g} {s} VSS sky130_fd_pr__nfet_g5v0d10v5 W={w} L={l}"), name
    assert _line(text, r"XS6 PB SHP_B E1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0\.84 L=0\.5")
    assert _line(text, r"XS7 VX SHB BA VSS sky130_fd_pr__nfet_g5v0d10v5 W=0\.5 L=0\.5")
    assert _line(text, r"XD6 PB SHP_BN PB VSS sky130_fd_pr__nfet_g5v0d10v5 W=0\.42 L=0\.5")
    assert _line(text, r"XD8 BB SHB_BN BB VSS sky130_fd_pr__nfet_g5v0d10v5 W=0\.42 L=0\.5")
    for line in DRAWN_SWITCHES:
        assert not _line(text, re.escape(line)), line
    assert not re.search(r"\b(SHPB|SHBB|RSTB)\b", text)

    # the plate-A phases fall over 2 ns, the plate-B phases over 5 ns, 20 ns after them
    assert _line(text, r"adac \[rst_d az_d azb_d lat_d\] \[RST AZ AZB LAT\] dac")
    assert _line(text, r"\.model dac dac_bridge out_low=0 out_high=1\.8 t_rise=5e-09 t_fall=5e-09")
    assert _line(text, r"adaca \[pre_d shp_d shb_d\] \[PRE SHP SHB\] daca")
    assert _line(text, r"\.model daca dac_bridge out_low=0 out_high=1\.8 t_rise=5e-09 t_fall=2e-09")
    for phase in ("pre", "shp", "shb"):
        assert _line(text, rf"alate\w {phase}_d {phase}_b_d late")
    assert _line(text, r"\.model late d_buffer rise_delay=1e-12 fall_delay=2e-08")
    assert _line(text, r"adacb \[pre_b_d shp_b_d shb_b_d\] \[PRE_B SHP_B SHB_B\] dacb")
    assert _line(text, r"\.model dacb dac_bridge out_low=0 out_high=1\.8 t_rise=5e-09 t_fall=5e-09")
    assert _line(text, r"ESHP_BN SHP_BN 0 VDD SHP_B 1")
    assert _line(text, r"ESHB_BN SHB_BN 0 VDD SHB_B 1")

    # the block and the bench carry the new phases, and the logic is the same
    ports = " ".join(PLATE_B_PHASES)
    assert _line(text, rf"\.subckt standin VDD VSS RST PRE SHP SHB AZ AZB LAT CMP {ports}")
    assert _line(text, rf"xdut VDD 0 RST PRE SHP SHB AZ AZB LAT CMP {ports} standin")
    alog = r"alog \[clk clkb cmp_d\] \[rst_d pre_d az_d azb_d lat_d shp_d shb_d\] logic"
    assert _line(text, alog) and _line(decks["drawn"][0], alog)
    assert "* Switches: chosen" in text

    # 11 switches and dummies for 12, and the three inverters and their wiring gone
    drawn = decks["drawn"][1]
    assert (counts["thick"], counts["pfet"], counts["nfet"]) == (11, drawn["pfet"] - 3, drawn["nfet"] - 3)
    assert (counts["mim"], counts["pnp"], counts["wire"]) == (drawn["mim"], drawn["pnp"], drawn["wire"] - 3)
    assert (counts["mos"], counts["thick"], counts["pfet"], counts["nfet"]) == (52, 11, 31, 10)


def test_the_chosen_switches_are_the_sharing_networks_devices():
    spec = importlib.util.spec_from_file_location("sharing_network_for_test",
                                                  ROOT / "blocks/sensor/sharing_network.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    print(f"{len(module.DEVICES)} devices in sharing_network.DEVICES")

    def net(name):
        return bs.STANDIN_NETS.get(name, name)
    design = {key: (net(d), g, net(s), w, l) for key, (d, g, s, w, l, nf) in module.DEVICES.items() if nf == 1}
    assert design == bs.CHOSEN_SWITCHES
    gates = {g for _, g, _, _, _ in bs.CHOSEN_SWITCHES.values()}
    assert gates == {"RST", "PRE", "SHP", "SHB"} | set(PLATE_B_PHASES)


def test_the_switches_leave_the_rest_of_the_deck_alone(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    for comparator in bs.COMPARATORS:
        print(f"comparator {comparator}")
        decks = _switch_decks(comparator)
        drawn, chosen = decks["drawn"][0], decks["chosen"][0]

        def section(text, start, end):
            return text[text.index(start):text.index(end)]
        # the reference, mirror and array; the comparator; the control block
        for start, end in (("* ---- reference", "* ---- switches"), ("{0}", "* ---- wiring"),
                           ("* master clock", ".model logic"), ("aadc ", ".end\n")):
            if start == "{0}":
                start = "* ---- no comparator" if comparator == "none" else "* ---- comparator"
            assert section(drawn, start, end) == section(chosen, start, end), start


def test_the_edge_time_sets_the_rises_of_the_chosen_phases(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text, _ = _switch_decks(t_edge_s=1e-08)["chosen"]
    assert _line(text, r"\.model dac dac_bridge out_low=0 out_high=1\.8 t_rise=1e-08 t_fall=1e-08")
    assert _line(text, r"\.model daca dac_bridge out_low=0 out_high=1\.8 t_rise=1e-08 t_fall=2e-09")
    assert _line(text, r"\.model dacb dac_bridge out_low=0 out_high=1\.8 t_rise=1e-08 t_fall=5e-09")


def test_unknown_switches_fail(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(bs.BenchError, match="switches must be one of drawn, chosen"):
        bs.deck_params("phases.so", bs.SAVES, "", 1e-6, switches="design")
    with pytest.raises(SystemExit) as exit_info:
        bs.main(["--switches", "design"])
    assert exit_info.value.code == 2
    assert "invalid choice" in capsys.readouterr().err


def test_main_runs_the_chosen_switches_and_names_them(tmp_path, monkeypatch, capsys):
    _canned_run(tmp_path, monkeypatch, VCD)
    for switches in bs.SWITCHES:
        assert bs.main(["--cycles", "2", "--switches", switches, "--tag", switches]) == 0
        out = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines() if " = " in line)
        print(f"{switches}: {out['n_mosfet']} MOSFETs, {out['phase_edges_off_grid']} edges off the grid")
        assert out["switches"] == switches and out["phase_edges_off_grid"] == "0"
    assert "XD6 " in (tmp_path / "build" / "chosen" / "standin.sp").read_text()
    assert "XD6 " not in (tmp_path / "build" / "drawn" / "standin.sp").read_text()
    capsys.readouterr()

    # the phase check judges the chosen deck as it judges the drawn one
    (tmp_path / "canned.vcd").write_text(VCD.replace("#15626", "#14376"))
    assert bs.main(["--cycles", "2", "--switches", "chosen", "--tag", "off"]) == 1
    assert "phase edges off the plan's grid" in capsys.readouterr().err


# ---------------------------------------------------------------- cost of an idle device

IDLE_LINES = {
    "pfet_01v8": r"VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1\.0 L=8\.0",
    "pfet_01v8_lvt": r"VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1\.0 L=0\.5",
    "nfet_01v8": r"VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1\.0 L=8\.0",
    "nfet_g5v0d10v5": r"VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2\.0 L=0\.5",
    "pnp_05v5_W3p40L3p40": r"VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40",
    "cap_mim_m3_1": r"VSS VSS mim",
}
COUNT_KEYS = {"pfet_01v8": "pfet", "pfet_01v8_lvt": "lvt", "nfet_01v8": "nfet",
              "nfet_g5v0d10v5": "thick", "pnp_05v5_W3p40L3p40": "pnp", "cap_mim_m3_1": "mim"}


@pytest.mark.parametrize("kind", bs.IDLE_KINDS)
def test_the_deck_has_exactly_the_idle_devices_asked_for(monkeypatch, kind):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    base_text, base = bs.render_deck(bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator="none"))
    n = bs.N_IDLE[kind]
    text, counts = bs.render_deck(bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator="none",
                                                 idle_kind=kind, n_idle=n))
    print(f"{kind}: {n} idle devices")
    lines = re.findall(r"^XIDLE\d+ .*$", text, re.M)
    assert len(lines) == n and len(set(lines)) == n
    assert all(re.fullmatch(r"XIDLE\d+ " + IDLE_LINES[kind], line) for line in lines)
    assert not re.search(r"\bm=", "\n".join(lines), re.I)

    # count_devices sees them in their own kind and nowhere else
    key = COUNT_KEYS[kind]
    assert counts[key] == base[key] + n
    assert {k: v for k, v in counts.items() if k not in (key, "mos", "mos_units")} == \
        {k: v for k, v in base.items() if k not in (key, "mos", "mos_units")}
    assert f"* Idle devices: {n} {kind}, every terminal on one supply" in text
    assert "XIDLE" not in base_text and "* Idle devices: none." in base_text


def test_the_idle_count_and_kind_are_checked(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")

    def params(**kwargs):
        return bs.deck_params("phases.so", bs.SAVES, "", 1e-6, comparator="none", **kwargs)
    text, _ = bs.render_deck(params(idle_kind="pfet_01v8", n_idle=0))
    assert "XIDLE" not in text
    text, _ = bs.render_deck(params(idle_kind="pfet_01v8", n_idle=1))
    assert len(re.findall(r"^XIDLE", text, re.M)) == 1
    for n in (-1, 2.0, True, "20"):
        with pytest.raises(bs.BenchError, match="n_idle must be"):
            params(idle_kind="pfet_01v8", n_idle=n)
    for kind in (None, "pfet_01v8_hvt", "pnp_05v5"):
        with pytest.raises(bs.BenchError, match="idle_kind must be"):
            params(idle_kind=kind, n_idle=1)

    # a kind the template does not draw must not pass as a deck without idle devices
    with pytest.raises(bs.BenchError, match="has 0 idle devices, not 3"):
        bs.render_deck(dict(params(), idle_kind="pfet_01v8_hvt", n_idle=3))


def _times(base, idle, kind="pfet_01v8"):
    return {"base": list(base), kind: list(idle)}


def test_the_cost_of_an_idle_device_by_hand():
    # base 10.0 s, with 20 devices 13.6 s, over 100 cycles
    cost = bs.device_cost(_times([10.0] * 3, [13.6] * 3), {"pfet_01v8": 20}, 100, n=100)
    assert cost["pfet_01v8"]["per_device_min"] == pytest.approx(0.18)
    assert cost["pfet_01v8"]["per_device_median"] == pytest.approx(0.18)
    cost = bs.device_cost(_times([10.0] * 3, [13.6] * 3), {"pfet_01v8": 20}, 100)
    fig = cost["pfet_01v8"]
    assert fig["per_device_min"] == pytest.approx(1.8) and fig["per_device_median"] == pytest.approx(1.8)
    assert fig["added_min"] == pytest.approx(36.0) and fig["min"] == pytest.approx(136.0)
    assert cost["base"]["median"] == pytest.approx(100.0)
    # a 1000-cycle run is not scaled; one cycle is the least run
    cost = bs.device_cost(_times([10.0] * 3, [13.6] * 3), {"pfet_01v8": 20}, 1000)
    assert cost["pfet_01v8"]["per_device_min"] == pytest.approx(0.18)
    cost = bs.device_cost(_times([0.01] * 3, [0.0136] * 3), {"pfet_01v8": 20}, 1)
    assert cost["pfet_01v8"]["per_device_min"] == pytest.approx(0.18)


@pytest.mark.parametrize("base,idle", [
    ([10.0, 12.0, 11.0], [14.0, 13.6, 20.0]),
    ([12.0, 10.0, 11.0], [20.0, 14.0, 13.6]),
    ([11.0, 12.0, 10.0], [13.6, 20.0, 14.0]),
])
def test_the_least_and_the_median_run_in_any_order(base, idle):
    cost = bs.device_cost(_times(base, idle), {"pfet_01v8": 20}, 100, n=100)
    assert (cost["base"]["min"], cost["base"]["median"], cost["base"]["max"]) == (10.0, 11.0, 12.0)
    fig = cost["pfet_01v8"]
    assert (fig["min"], fig["median"], fig["max"]) == (13.6, 14.0, 20.0)
    assert fig["per_device_min"] == pytest.approx(0.18)              # 13.6 - 10.0
    assert fig["per_device_median"] == pytest.approx(0.15)           # 14.0 - 11.0


def test_a_deck_faster_with_idle_devices_keeps_its_negative_cost():
    cost = bs.device_cost(_times([13.6] * 3, [10.0] * 3), {"pfet_01v8": 20}, 100, n=100)
    assert cost["pfet_01v8"]["per_device_min"] == pytest.approx(-0.18)


@pytest.mark.parametrize("times,msg", [
    ({"pfet_01v8": [13.6] * 3}, "base: 3 run times needed"),
    ({"base": [10.0] * 3}, "pfet_01v8: 3 run times needed"),
    (_times([10.0] * 3, [13.6] * 2), "3 run times needed"),           # one run short
    (_times([10.0] * 3, [13.6] * 4), "3 run times needed"),           # one run over
    ({"base": [10.0] * 3, "pfet_01v8": None}, "3 run times needed"),
    (_times([10.0] * 3, [13.6, None, 13.6]), "not a positive number"),
    (_times([10.0] * 3, [13.6, float("nan"), 13.6]), "not a positive number"),
    (_times([10.0] * 3, [13.6, float("inf"), 13.6]), "not a positive number"),
    (_times([10.0, 0.0, 10.0], [13.6] * 3), "not a positive number"),  # zero is no run time
    (_times([10.0, -1.0, 10.0], [13.6] * 3), "not a positive number"),
    (_times([10.0] * 3, [13.6, "13.6", 13.6]), "not a positive number"),
    (_times([10.0] * 3, [13.6, True, 13.6]), "not a positive number"),
])
def test_a_missing_or_garbled_run_time_fails(times, msg):
    with pytest.raises(bs.BenchError, match=msg):
        bs.device_cost(times, {"pfet_01v8": 20}, 100)


def test_a_run_time_just_over_zero_is_read():
    cost = bs.device_cost(_times([1e-9] * 3, [2e-9] * 3), {"pfet_01v8": 1}, 1000)
    assert cost["pfet_01v8"]["per_device_min"] == pytest.approx(1e-9)


@pytest.mark.parametrize("n_idle,n_run,n,msg", [
    (0, 100, 1000, "at least 1"),
    (True, 100, 1000, "at least 1"),
    (20, 0, 1000, "cycles"),
    (20, 100, 0, "cycles"),
    (20, 100.0, 1000, "cycles"),
])
def test_a_bad_count_fails(n_idle, n_run, n, msg):
    with pytest.raises(bs.BenchError, match=msg):
        bs.device_cost(_times([10.0] * 3, [13.6] * 3), {"pfet_01v8": n_idle}, n_run, n)


def test_the_cost_report_names_its_units_once():
    n_idle = {"pfet_01v8": 20, "cap_mim_m3_1": 200}
    times = {"base": [10.0, 11.0, 12.0], "pfet_01v8": [13.6, 14.0, 20.0], "cap_mim_m3_1": [10.5, 11.0, 11.5]}
    cost = bs.device_cost(times, n_idle, 100)
    text = bs.cost_report(cost, n_idle, {"base": 140.0, "pfet_01v8": 140.0, "cap_mim_m3_1": 141.5},
                          "abc1234", "none", 100)
    lines = dict(line.split(" = ", 1) for line in text.splitlines())
    assert len(lines) == len(text.splitlines())
    assert (lines["cycles_per_run"], lines["cycles_scaled_to"], lines["runs_per_configuration"]) == ("100", "1000", "3")
    assert lines["ngspice_processes_at_once"] == "3"
    assert lines["base_tran_s_per_conversion_median"] == "110.00"
    assert lines["pfet_01v8_s_per_device_per_conversion_min"] == "1.800"
    assert lines["pfet_01v8_s_per_device_per_conversion_median"] == "1.500"
    assert lines["pfet_01v8_s_added_per_conversion_min"] == "36.00"
    assert lines["pfet_01v8_tran_s_per_conversion_max"] == "200.00"
    assert lines["cap_mim_m3_1_s_per_device_per_conversion_median"] == "0.000"
    assert lines["cap_mim_m3_1_s_per_device_per_conversion_min"] == "0.025"
    assert lines["cap_mim_m3_1_timepoints_per_cycle_median"] == "141.50"


def test_jobs_run_at_most_three_at_once_and_in_their_order():
    lock, now, most = threading.Lock(), [0], [0]

    def job(k):
        def call():
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.05)
            with lock:
                now[0] -= 1
            return {"tran_wall_s": float(k)}
        return call
    jobs = [(f"c{k % 2}", job(k)) for k in range(8)]
    figs = bs.run_jobs(jobs, 3)
    assert most[0] == 3
    assert [f["tran_wall_s"] for f in figs["c0"]] == [0, 2, 4, 6]
    assert [f["tran_wall_s"] for f in figs["c1"]] == [1, 3, 5, 7]


def test_a_failed_job_fails_the_lot_and_stops_the_rest():
    ran = []

    def call(k):
        ran.append(k)
        if k == 0:
            raise bs.BenchError("base-1: ngspice exited 1")
        time.sleep(0.05)
        return {"tran_wall_s": 1.0}
    with pytest.raises(bs.BenchError, match="base-1"):
        bs.run_jobs([("c", lambda k=k: call(k)) for k in range(12)], 1)
    assert ran == [0]


def _cost_run(tmp_path, monkeypatch, garble=""):
    """A fake ngspice whose transient is 10 s plus 10 ms an idle device (2 cycles); garble: a kind whose log is bad."""
    (tmp_path / "canned.log").write_text(LOG2)
    (tmp_path / "canned.vcd").write_text(VCD)
    bad = f"grep -q '^XIDLE.*{garble}' standin.sp && {{ sed 's/= 185.750/= x185.750/' {tmp_path}/canned.log; exit 0; }}\n" \
        if garble else ""
    bindir = _fake_ngspice(tmp_path, f"""cp {tmp_path}/canned.vcd phases.vcd
{bad}n=$(grep -c '^XIDLE' standin.sp)
sed "s/= 185.750/= $(awk -v n=$n 'BEGIN {{ printf "%.3f", 15.5 + n * 0.01 }}')/" {tmp_path}/canned.log
""")
    monkeypatch.setattr(bs, "BUILD", tmp_path / "build")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "phases.so").write_text("")
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", "/pdk")


def test_main_prints_the_cost_of_each_kind(tmp_path, monkeypatch, capsys):
    _cost_run(tmp_path, monkeypatch)
    assert bs.main(["--device-cost", "--cycles", "2"]) == 0
    captured = capsys.readouterr()
    out = dict(line.split(" = ", 1) for line in captured.out.splitlines())
    assert "scaled linearly to 1000" in captured.err
    assert out["comparator"] == "none" and out["cycles_per_run"] == "2"
    assert out["base_tran_s_per_conversion_min"] == "5000.00"
    for kind in bs.IDLE_KINDS:
        # 10 ms a device over 2 cycles: 5 s a device per 1000 cycles
        assert out[f"{kind}_s_per_device_per_conversion_min"] == "5.000"
        assert out[f"{kind}_s_per_device_per_conversion_median"] == "5.000"
        assert float(out[f"{kind}_s_added_per_conversion_min"]) == pytest.approx(5.0 * bs.N_IDLE[kind])
    runs = sorted(p.name for p in (tmp_path / "build" / "device-cost").iterdir())
    assert len(runs) == len(bs.IDLE_KINDS) * 3 + 3 and "base-3" in runs
    assert "BCMP" in (tmp_path / "build" / "device-cost" / "pfet_01v8-2" / "standin.sp").read_text()


def test_main_fails_when_one_run_is_garbled(tmp_path, monkeypatch, capsys):
    _cost_run(tmp_path, monkeypatch, garble="pnp")
    assert bs.main(["--device-cost", "--cycles", "2"]) == 1
    captured = capsys.readouterr()
    assert "per_device" not in captured.out
    assert "pnp_05v5_W3p40L3p40-" in captured.err and "elapsed time after tran" in captured.err
