"""Printed figures"""

import re

import pytest

from sharebal.figures import LogError, number, printed

LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


def test_each_figure_read_once():
    print("two figures, one line each")
    found = printed("a_ff = 1.5\nnoise\n B_FF = -2e-3\n", LINE, lower=True)
    assert number(found, "a_ff") == 1.5
    assert number(found, "b_ff") == -0.002


@pytest.mark.parametrize("text, message", [
    ("", "a_ff printed 0 times"),
    ("a_ff = 1\na_ff = 2\n", "a_ff printed 2 times"),
    ("a_ff = 1,5\n", "is not a number"),
    ("a_ff = inf\n", "is not a finite number"),
    ("a_ff = nan\n", "is not a finite number"),
])
def test_missing_doubled_or_garbled_figure_fails(text, message):
    print(f"bad figure: {message}")
    with pytest.raises(LogError, match=message):
        number(printed(text, LINE), "a_ff")
