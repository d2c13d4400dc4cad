"""Build case: primitives at their defaults"""

from sharebal.primitives.bjt_array import bjt_array
from sharebal.primitives.cap_array import cap_array, cap_unit
from sharebal.primitives.mirror import mirror
from sharebal.primitives.reference import reference


def blocks():
    return [bjt_array(), cap_array(), cap_unit(), mirror(), reference()]
