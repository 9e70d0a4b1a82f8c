import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nodesets  # noqa: E402

DECK = """* chain
r1 a 0 1k
iiref 0 iref 10u
rsrc iref 0 10meg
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
    values = {"xdut.xcore.xapf1.vcn": 1.5, "xdut.xcore.na": 1.2, "xdut.xbias.vcn": 0.7, "xdut.xcore.xinv.x1.n": 0.3}
    assert nodesets.flattened(values, nodesets.CORE) == {"xdut.xcore.xapf1_vcn": 1.5, "xdut.xcore.xinv_x1_n": 0.3}


def test_inlined_nodesets_are_taken_out():
    text = nodesets.without(DECK)
    assert ".nodeset" not in text and ".csparam nodesets" not in text and ".if (" not in text
    assert "r1 a 0 1k" in text and "optran 1 0 0" in text


def test_transient_from_rest_takes_the_fixed_step():
    text = nodesets.from_rest(DECK)
    control = text.split(".control\n")[1].splitlines()
    assert control[:4] == [f"optran 0 0 0 {nodesets.REST_STEP} {nodesets.REST_STOP} 0", "op", "write nodeset.raw", "quit"]
    assert ".nodeset" not in text


def test_transient_from_rest_returns_the_reference_resistance_to_vdd():
    text = nodesets.from_rest(DECK)
    assert "rsrc iref rret 10meg\nvret rret 0 {vdd}\n" in text and "rsrc iref 0 10meg" not in text
    # newton then runs on the bench's own deck
    assert "rsrc iref 0 10meg" in nodesets.newton_only(DECK, "")


def test_the_return_moves_to_vss_by_newton_from_the_transient_point():
    text = nodesets.to_vss(DECK, ".nodeset v(a)=2.000000\n")
    assert ".nodeset v(a)=2.000000\n.control\noption itl1=1000 itl2=200\noptran 1 0 0 10n 10n 0\ndc vret $&rettop 0 -0.1\nwrite return.raw" in text
    assert "vret rret 0 {vdd}" in text and ".csparam rettop = {vdd}" in text


def test_deck_without_the_reference_resistance_fails():
    with pytest.raises(nodesets.Failure):
        nodesets.from_rest(DECK.replace("rsrc iref 0 10meg\n", ""))


def test_a_bench_that_steps_its_bias_starts_from_the_first_step():
    deck = DECK.replace("op\n.endc", "dc iiba1 $&ibastart $&ibaset $&ibastep\n.endc")
    assert nodesets.start(deck) == "dc iiba1 $&ibastart $&ibastart $&ibastep"
    control = nodesets.from_rest(deck).split(".control\n")[1].splitlines()
    assert control[:3] == ["optran 0 0 0 10n 60u 0", "alter @iiba1[dc] = $&ibastart", "op"]
    control = nodesets.to_vss(deck, "").split(".control\n")[1].splitlines()
    assert control[:4] == ["option itl1=1000 itl2=200", "optran 1 0 0 10n 10n 0", "alter @iiba1[dc] = $&ibastart", "dc vret $&rettop 0 -0.1"]
    control = nodesets.newton_only(deck, "").split(".control\n")[1].splitlines()
    assert control[:2] == ["optran 1 0 0 10n 10n 0", "dc iiba1 $&ibastart $&ibastart $&ibastep"]


def test_newton_deck_carries_the_new_nodesets():
    text = nodesets.newton_only(DECK, ".nodeset v(a)=2.000000\n")
    assert text.count(".nodeset") == 1 and ".nodeset v(a)=2.000000\n.control\noptran 1 0 0" in text
