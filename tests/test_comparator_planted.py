"""planted.py without simulation: its reading of signoff sim output and its verdict."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases/comparator"
spec = importlib.util.spec_from_file_location("planted", ROOT / "blocks/sensor/benches/comparator/planted.py")
planted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(planted)


def case(name):
    return (CASES / name).read_text()


def test_good_output_gives_every_run():
    runs = planted.parse(case("planted_d_m2_good.txt"), "d_m2")
    assert len(runs) == 36
    assert runs[("tt", -0.015, 0.0, 0.001)] == -2.0
    assert runs[("tt", -0.015, 0.0, -0.001)] == 30.0


@pytest.mark.parametrize("name,msg", [
    ("planted_d_m2_missing_run.txt", r"no run at ff, -0.015 V, 60 C, vprev 0 V"),
    ("planted_d_m2_failed_run.txt", r"failed or garbled: ngspice: doAnalyses"),
    ("planted_d_m2_garbled.txt", r"run \('ff', 0.015, 0.0, 0.0\) failed or garbled"),
    ("planted_d_m2_cut_off.txt", r"no closing line"),
])
def test_bad_output_fails(name, msg):
    print(f"reading {name}")
    with pytest.raises(planted.PlantedError, match=msg):
        planted.parse(case(name), "d_m2")


def test_output_of_another_plant_is_not_read_as_this_one():
    with pytest.raises(planted.PlantedError, match="unread line"):
        planted.parse(case("planted_d_m2_good.txt"), "d_m1")


def test_empty_output_fails():
    with pytest.raises(planted.PlantedError, match="no run at tt"):
        planted.parse("", "d_m2")


def test_worst_takes_the_largest_magnitude_in_either_order():
    a = {("tt", 0.015, 0.0, 0.0): -40.0, ("ss", 0.015, 0.0, 0.0): 30.0}
    b = {("ff", -0.015, 60.0, 0.001): 35.0}
    assert planted.worst({"d_m1": a, "d_m2": b}) == (40.0, "d_m1", ("tt", 0.015, 0.0, 0.0))
    assert planted.worst({"d_m2": b, "d_m1": a}) == (40.0, "d_m1", ("tt", 0.015, 0.0, 0.0))
    flipped = {k: -v for k, v in a.items()}
    assert planted.worst({"d_m2": b, "d_m1": flipped})[0] == 40.0


def test_worst_of_nothing_fails():
    with pytest.raises(planted.PlantedError):
        planted.worst({})


def run_main(monkeypatch, texts):
    """main() with signoff sim replaced by the given outputs, one per plant."""
    outputs = iter(texts)

    class Done:
        returncode = 0
        stderr = ""

        def __init__(self):
            self.stdout = next(outputs)

    def fake(cmd, **kwargs):
        print("faked: " + " ".join(cmd))
        return Done()

    monkeypatch.setattr(planted, "PLANTS", ("d_m2",))
    monkeypatch.setattr(planted.subprocess, "run", fake)
    return planted.main([])


def test_just_inside_the_limit_passes(monkeypatch, capsys):
    assert run_main(monkeypatch, [case("planted_d_m2_at_98.txt")]) == 0
    assert "PASS: largest |offset| 98 uV" in capsys.readouterr().out


def test_just_past_the_limit_fails(monkeypatch, capsys):
    assert run_main(monkeypatch, [case("planted_d_m2_past_limit.txt")]) == 1
    assert "FAIL: largest |offset| 102 uV (d_m2 +15 mV, ss, 60 C, vprev 1 mV)" in capsys.readouterr().out


def test_a_failed_run_fails_the_check(monkeypatch, capsys):
    assert run_main(monkeypatch, [case("planted_d_m2_failed_run.txt")]) == 1
    assert "offset_planted: FAIL" in capsys.readouterr().out


def test_command_plants_both_signs_at_every_condition():
    cmd = planted.command("d_man")
    assert cmd[:7] == ["signoff", "sim", "signoff/sensor.toml", "offset", "--schematic", "--samples", "0"]
    assert "d_man=-0.015,0.015" in cmd and "temp=0,60" in cmd and "vprev=0,0.001,-0.001" in cmd
