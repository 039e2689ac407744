import re

import pytest

from conftest import ROOT
from kakrxsizer import design, nodeset

SIZES = design.load(ROOT / "design" / "tia.toml")
DECKS = sorted((ROOT / "benches").glob("*.sp"))
CASES = ROOT / "tests" / "cases" / "nodeset"


def written(folder, **texts):
    """The nodeset files in folder, as the writer makes them unless a text is given by the
    file's stem (tia, xtia, xloop)."""
    for name, copies in nodeset.FILES.items():
        stem = name.split(".")[0]
        (folder / name).write_text(texts.get(stem, nodeset.render(SIZES, copies=copies)))
    return folder


def nodes_of(folder, name):
    path = folder / name
    return nodeset.parse(path.read_text(), path)


# WRITER

def test_every_node_of_every_copy_is_set_from_the_figures(tmp_path):
    typical = SIZES["figures"]["typical"]
    for name, copies in nodeset.FILES.items():
        nodes = nodes_of(written(tmp_path), name)
        assert set(nodes) == {f"{copy}.{node}" for copy in copies for node in nodeset.required(copy)}
    nodes = nodes_of(tmp_path, "tia.nodeset")
    assert float(nodes["x50k.vref"]) == pytest.approx(typical["vref_v"], rel=1e-3)
    assert float(nodes["x6k25.xbias.pb"]) == pytest.approx(typical["bias"]["pb_v"], rel=1e-3)
    assert float(nodes["x25k.xbias.ready"]) == pytest.approx(typical["vdd_v"])
    nodes = nodes_of(tmp_path, "xtia.nodeset")
    assert float(nodes["xtia.xfb.r3_4"]) == pytest.approx(typical["vref_v"], rel=1e-3)
    nodeset.check(tmp_path, DECKS)


@pytest.mark.parametrize("copy, selected", [("x6k25", 0), ("x12k5", 1), ("x25k", 2), ("x50k", 3)])
def test_each_copy_side_by_side_selects_its_own_branch(tmp_path, copy, selected):
    nodes = nodes_of(written(tmp_path), "tia.nodeset")
    for branch in range(4):
        level = float(nodes[f"{copy}.s{branch}"])
        assert (level > 1.0) == (branch == selected), f"{copy}.s{branch}"
        assert (float(nodes[f"{copy}.xfb.sb{branch}"]) > 1.0) != (branch == selected)


def test_the_stepped_copy_guesses_no_node_that_a_gain_code_moves(tmp_path):
    nodes = nodes_of(written(tmp_path), "xtia.nodeset")
    assert not [name for name in nodes if re.fullmatch(r"xtia\.(s\d|xfb\.sb\d|xdec\..*)", name)]
    assert all(name.startswith("xtia.") for name in nodes)


def test_the_loop_copy_guesses_no_series_node_of_the_bank(tmp_path):
    nodes = nodes_of(written(tmp_path), "xloop.nodeset")
    assert not [name for name in nodes if re.fullmatch(r"xloop\.xfb\.r\d_\d+", name)]
    assert float(nodes["xloop.xfb.x3"]) == pytest.approx(SIZES["figures"]["typical"]["vref_v"], rel=1e-3)
    assert "xloop.xamp.hi" in nodes


def test_a_figure_missing_from_the_design_file_stops_the_writer():
    sizes = {**SIZES, "figures": {**SIZES["figures"], "typical": dict(SIZES["figures"]["typical"])}}
    del sizes["figures"]["typical"]["tail_v"]
    with pytest.raises(design.DesignError, match="tail_v"):
        nodeset.render(sizes)


def test_a_figure_that_is_not_a_number_stops_the_writer():
    sizes = {**SIZES, "figures": {**SIZES["figures"], "typical": dict(SIZES["figures"]["typical"])}}
    sizes["figures"]["typical"]["vref_v"] = "1.3 V"
    with pytest.raises(design.DesignError, match="vref_v"):
        nodeset.render(sizes, copies=(nodeset.STEPPED,))


# CHECK AGAINST THE DECKS

@pytest.mark.parametrize("stem, node, deck", [("tia", "x25k.xbias.pk", "wake"), ("xtia", "xtia.xbias.pk", "ac"),
                                              ("xtia", "xtia.xfb.x2", "ac"), ("xloop", "xloop.xfb.x2", "loop")])
def test_a_node_the_decks_need_and_the_file_lacks_fails(tmp_path, stem, node, deck):
    name = f"{stem}.nodeset"
    lines = [line for line in nodeset.render(SIZES, copies=nodeset.FILES[name]).splitlines()
             if f"v({node})" not in line]
    with pytest.raises(nodeset.NodesetError, match=rf"lacks {re.escape(node)}, which .*{deck}\.sp needs"):
        nodeset.check(written(tmp_path, **{stem: "\n".join(lines) + "\n"}), DECKS)


@pytest.mark.parametrize("stem, node", [("tia", "x12k5.vbn"), ("xtia", "xtia.vbn")])
def test_a_value_that_is_not_a_number_fails(tmp_path, stem, node):
    text = nodeset.render(SIZES, copies=nodeset.FILES[f"{stem}.nodeset"]).replace(f"v({node})=", f"v({node})=abc", 1)
    with pytest.raises(nodeset.NodesetError, match=rf"{re.escape(node)} is 'abc.*', not a number"):
        nodeset.check(written(tmp_path, **{stem: text}), DECKS)


def test_a_line_that_is_no_nodeset_fails(tmp_path):
    with pytest.raises(nodeset.NodesetError, match="line 3 is not a .nodeset line"):
        nodeset.check(written(tmp_path, tia=(CASES / "garbled.nodeset").read_text()), DECKS)


@pytest.mark.parametrize("name", list(nodeset.FILES))
def test_a_missing_file_fails(tmp_path, name):
    (written(tmp_path) / name).unlink()
    with pytest.raises(nodeset.NodesetError, match=f"{name}: nodeset file not found"):
        nodeset.check(tmp_path, DECKS)


@pytest.mark.parametrize("deck, copy", [("unknown_copy.sp", "x100k"), ("stepped_copy_side_by_side.sp", "xtia"),
                                        ("old_loop.sp", "x6k25")])
def test_a_copy_the_file_does_not_cover_fails(tmp_path, deck, copy):
    with pytest.raises(nodeset.NodesetError, match=f"copy {copy} is none of"):
        nodeset.check(written(tmp_path), [CASES / deck])


def test_a_deck_without_an_include_needs_nothing(tmp_path):
    nodeset.check(tmp_path, [ROOT / "benches" / "startup.sp"])


def test_the_guessed_bank_is_the_bank_of_the_design_file():
    assert nodeset.UNITS == tuple(SIZES["fb"]["units"])
