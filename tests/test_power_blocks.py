import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
import power_blocks  # noqa: E402

VDD = 1.2
CORE = (ROOT / "cells" / "trimsar_core.spice").read_text()


def instance(text, name):
    """The nodes of one instance line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line, = [line for line in joined.splitlines() if line.split()[:1] == [name]]
    return line.split()[1:]


def test_each_block_takes_its_own_supply():
    split = power_blocks.split_core(CORE)
    assert instance(split, "xswitch_p")[-3:] == ["vdd_switch", "vss", "bootstrap_switch"]
    assert instance(split, "xswitch_n")[-3:] == ["vdd_switch", "vss", "bootstrap_switch"]
    assert instance(split, "xdac")[-3:] == ["vdd_dac", "vss", "sar_dac"]
    assert instance(split, "xcomparator")[-3:] == ["vdd_comparator", "vss", "comparator"]
    ports = instance(split, ".subckt")
    assert ports[0] == "trimsar_core_split" and ports[-5:] == ["vdd", "vss", "vdd_switch", "vdd_dac", "vdd_comparator"]


def test_split_leaves_every_other_node_alone():
    split = power_blocks.split_core(CORE)
    for name in ("xswitch_p", "xswitch_n", "xdac", "xcomparator", "xwire_top_p", "xwire_strobe"):
        before, after = instance(CORE, name), instance(split, name)
        assert [node for node in after if not node.startswith("vdd_")] == [n for n in before if n != "vdd"]


def test_a_core_without_a_block_line_fails():
    with pytest.raises(power_blocks.SplitError):
        power_blocks.split_core("\n".join(line for line in CORE.splitlines() if not line.startswith("xcomparator")))


def test_deck_measures_every_block(tmp_path):
    text, window = converter.deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 15,
                                  converter.DC_INPUTS + converter.EXTRA_INPUTS)
    split = power_blocks.split_deck(text, tmp_path / "core.spice", VDD, window)
    assert "trimsar_core_split" in split and f".include {tmp_path / 'core.spice'}" in split
    for block in power_blocks.BLOCKS:
        assert f"v{block} vdd_{block} 0 {VDD}" in split
        assert re.search(rf"^meas tran {block}_charge integ i\(v{block}\) from=100u to=900u$", split, re.M)
    assert "meas tran core_charge integ i(vcore)" in split
    saved, = [line.split() for line in split.splitlines() if line.startswith("save ")]
    assert {f"i(v{block})" for block in power_blocks.BLOCKS} < set(saved)


def test_deck_of_another_core_fails(tmp_path):
    text, window = converter.deck(tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 15, converter.DC_INPUTS)
    with pytest.raises(power_blocks.SplitError):
        power_blocks.split_deck(text.replace("trimsar_core.spice", "other_core.spice"), tmp_path / "core.spice",
                                VDD, window)
