import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
MISSES = os.path.join(ROOT, "tests", "known_misses")


def known_misses():
    misses = {}
    with open(MISSES) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            node, _, reason = line.partition(" ")
            if not reason.strip():
                raise ValueError(f"known miss {node} has no reason")
            misses[node] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    for item in items:
        reason = misses.get(item.nodeid)
        if reason:
            item.add_marker(pytest.mark.xfail(reason=f"known miss: {reason}", strict=False))
