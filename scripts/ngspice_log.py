"""Failures in an ngspice log that make a run's results worthless."""

import re

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    # a singular matrix that gmin stepping resolves is only a warning; a failed stepping is not
    re.compile(r"stepping failed", re.IGNORECASE),
    re.compile(r"operating point failed|op failed", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"unknown (?:subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"no such file or directory", re.IGNORECASE),
    re.compile(r"aren't any circuits loaded", re.IGNORECASE),
)


def failures(text):
    """The offending lines, first to last."""
    found = []
    for pattern in ERROR_PATTERNS:
        for match in pattern.finditer(text):
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            found.append((start, text[start:end if end >= 0 else len(text)].strip()))
    return [line for _, line in sorted(set(found))]
