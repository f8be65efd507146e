"""The characterized PAD code and guard count, read from spice/pad.sp where they are kept."""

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
