"""Build case: each primitive at its default parameters (the pictures in docs/primitives/).

    python -m sharebal.build tests/cases/primitive_defaults.py
"""

from sharebal.primitives.bjt_array import bjt_array
from sharebal.primitives.mirror import mirror
from sharebal.primitives.reference import reference


def blocks():
    return [bjt_array(), mirror(), reference()]
