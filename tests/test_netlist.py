"""Templates and kits: a missing parameter and a kit not on this machine fail clearly."""

from pathlib import Path

import pytest

from sharebal import netlist, tech

CASE = Path(__file__).parent / "cases" / "two_port.spice.j2"


def test_template_renders_with_all_parameters():
    text = netlist.render(str(CASE), name="r2", ohms="1k")
    assert ".subckt r2 A B" in text and "R1 A B 1k" in text


def test_missing_parameter_names_it():
    with pytest.raises(netlist.TemplateError, match="two_port.spice.j2: missing parameter.*ohms"):
        netlist.render(str(CASE), name="r2")


def test_missing_template_fails():
    with pytest.raises(netlist.TemplateError, match="no netlist template"):
        netlist.render("no_such_template")


def test_kit_not_on_this_machine_is_refused():
    with pytest.raises(tech.KitError, match="kit 'nokit' is not installed"):
        tech.kit_root("nokit")


def test_installed_kit_has_its_model_library():
    assert tech.model_lib().name == "sky130.lib.spice"
