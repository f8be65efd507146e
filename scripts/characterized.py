"""The characterized PAD code and guard count, read from spice/pad.sp where they are kept, and the lock periods."""

import dataclasses
import os
import re

PAD_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice", "pad.sp")


def parameters(path=PAD_FILE):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\d+)\s*$", line)
            if match:
                values[match.group(1)] = int(match.group(2))
    for name in ("pad_code", "guard_count"):
        if name not in values:
            raise ValueError(f"{path} has no .param {name}")
    return values


@dataclasses.dataclass(frozen=True)
class Lock:
    period_ns: float
    pad_code: int
    # supply code on which the search ends
    code: int


# A clock period for each corner at which the macro's read path fails between two codes above the 0.90 V floor,
# with no padding, so that a search there ends above the floor where the read path limits. Each was found with
# one search from start state 0 on the monitor alone, and the access times are the model bench's fits with three
# replica cells.
LOCKS = {
    # access 2.92 ns at 0.97 V, 3.40 ns at 0.92 V
    "tt": Lock(3.0, 0, 7),
    # access 3.40 ns at 1.02 V, 4.02 ns at 0.97 V
    "ss": Lock(3.5, 0, 6),
    # access 2.19 ns at 0.97 V, 2.45 ns at 0.92 V
    "ff": Lock(2.2, 0, 7),
    # access 2.99 ns at 0.97 V, 3.53 ns at 0.92 V
    "sf": Lock(3.3, 0, 7),
    # access 2.58 ns at 1.02 V, 2.90 ns at 0.97 V
    "fs": Lock(2.6, 0, 6),
}


# The supply code on which the 100 MHz trim search ends at each corner with the characterized PAD, as in the CI runs
# of 953c6bb, a3058ed, e2b2fd9 and 9657763: the 0.90 V floor at tt, ff, sf and fs, and 1.02 V at ss, where the read
# path stops it above the floor. The trim bench starts its checkerboard at that supply beside the searches, as a
# head start only.
TRIM_CODES = {"tt": 9, "ss": 6, "ff": 9, "sf": 9, "fs": 9}


def trim_code(corner):
    """The characterized code of the 100 MHz search at a corner, or None where none is kept."""
    return TRIM_CODES.get(corner)


def lock(corner):
    if corner not in LOCKS:
        raise ValueError(f"no lock period is characterized for corner {corner!r}")
    return LOCKS[corner]
