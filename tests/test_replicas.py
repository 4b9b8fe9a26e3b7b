"""Each replica in a bench has the size of the cell device it copies (DR-18)."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_REPLICA = re.compile(r"^x\w+\s.*?copy\s+(.*?)\s*;\s*replica of (weavosc_\w+) (X\w+)\s*$")
_SIZE = re.compile(r"\b(w|l|ng)=(\S+)")


def _sizes(text):
    s = dict(_SIZE.findall(text))
    s.setdefault("ng", "1")
    return s


def _replicas():
    for deck in ("mirror.sp", "refout.sp", "compdelay.sp"):
        for line in (ROOT / "benches" / deck).read_text().splitlines():
            m = _REPLICA.match(line)
            if m:
                yield deck, m.group(2), m.group(3), _sizes(m.group(1))


def _device(cell, name):
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        if line.split() and line.split()[0] == name:
            return _sizes(line.split(";")[0])
    raise AssertionError(f"{name} is not in spice/{cell}.spice")


REPLICAS = list(_replicas())


def test_the_benches_have_replicas():
    assert len(REPLICAS) >= 25


@pytest.mark.parametrize("deck,cell,name,size", REPLICAS)
def test_replica_matches_its_device(deck, cell, name, size):
    assert size == _device(cell, name), f"{deck}: the replica of {cell} {name}"
