# ---------------------------------------------------------------------------
# test_netlists.py    loop benches carry the top-level wire loads
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
WIRE = re.compile(r"^(cw_\w+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def wire_loads(text, ground):
    """Wire capacitors as {name: (net, value)}, nets in lower case and the
    ground net called 0."""
    loads = {}
    for name, net, other, value in WIRE.findall(text):
        if other.lower() != ground:
            raise AssertionError(f"{name} returns to {other}, not {ground}")
        loads[name] = (net.lower(), value.lower())
    return loads


def top_level_loads():
    text = (ROOT / "circuit" / "tia.spice").read_text()
    body = text[text.index(".subckt tia "):text.index(".ends tia")]
    return wire_loads(body, "vss")


def test_top_level_has_wire_loads():
    assert len(top_level_loads()) >= 6


@pytest.mark.parametrize("deck", ["loop_l.sp", "loop_h.sp"])
def test_loop_bench_repeats_every_top_level_wire_load(deck):
    # The loop benches open the top level by hand, so its wire loads are
    # repeated there and must not drift from tia.spice.
    loads = wire_loads((ROOT / "benches" / deck).read_text(), "0")
    assert loads == top_level_loads()


def test_a_drifted_load_in_a_bench_is_seen():
    text = (ROOT / "benches" / "loop_l.sp").read_text()
    drifted = re.sub(r"^(cw_op\s+outp\s+0\s+)40f", r"\g<1>41f", text, flags=re.MULTILINE)
    assert drifted != text
    assert wire_loads(drifted, "0") != top_level_loads()
