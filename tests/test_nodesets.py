import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nodesets  # noqa: E402

DECK = """* chain
r1 a 0 1k
.if (code == 16)
.csparam nodesets = 1
.nodeset v(a)=1.000000
.else
.csparam nodesets = 0
.endif
.control
if nodesets = 1
  optran 1 0 0 10n 60u 0
else
  optran 0 0 0 10n 60u 0
end
op
.endc
.end
"""


def test_flattened_names_follow_the_extracted_core():
    values = {"xcore.xapf1.vcn": 1.5, "xcore.na": 1.2, "xbias.vcn": 0.7, "xcore.xinv.x1.n": 0.3}
    assert nodesets.flattened(values, "xcore") == {"xcore.xapf1_vcn": 1.5, "xcore.xinv_x1_n": 0.3}


def test_inlined_nodesets_are_taken_out():
    text = nodesets.without(DECK)
    assert ".nodeset" not in text and ".csparam nodesets" not in text and ".if (" not in text
    assert "r1 a 0 1k" in text and "optran 1 0 0" in text


def test_transient_from_rest_keeps_the_bench_step():
    text = nodesets.from_rest(DECK)
    control = text.split(".control\n")[1].splitlines()
    assert control[:4] == ["optran 0 0 0 10n 60u 0", "op", "write nodeset.raw", "quit"]
    assert ".nodeset" not in text


def test_newton_deck_carries_the_new_nodesets():
    text = nodesets.newton_only(DECK, ".nodeset v(a)=2.000000\n")
    assert text.count(".nodeset") == 1 and ".nodeset v(a)=2.000000\n.control\noptran 1 0 0" in text


def test_deck_without_its_transient_from_rest_fails():
    with pytest.raises(nodesets.Failure):
        nodesets.from_rest(DECK.replace("optran 0 0 0", "optran 1 1 1"))
