"""What the sign-off steps share (aster/signoff/__init__.py): the design's top cell."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from aster import paths
from aster.paths import FlowError
from aster.signoff import top_cell

from conftest_signoff import built_slice4  # noqa: F401

MANIFESTS = {"unit": {"cell": "unit", "subcells": []},
             "top": {"cell": "top", "subcells": ["unit"]}}


def _params(tmp_path: Path, monkeypatch, text: str | None) -> None:
    (tmp_path / "params").mkdir()
    if text is not None:
        (tmp_path / "params" / "d.toml").write_text(text)
    monkeypatch.setattr(paths, "REPO", tmp_path)


def test_top_cell_agrees_with_params(tmp_path, monkeypatch):
    _params(tmp_path, monkeypatch, '[design]\nname = "top"\n')
    assert top_cell("d", MANIFESTS) == "top"


def test_top_cell_params_disagree(tmp_path, monkeypatch):
    _params(tmp_path, monkeypatch, '[design]\nname = "unit"\n')
    with pytest.raises(FlowError, match="params name the top cell 'unit'"):
        top_cell("d", MANIFESTS)


@pytest.mark.parametrize("text,match", [
    (None, "no parameter file"),
    ('[array]\nn = 4\n', r"\[design\] name"),
    ('[design]\nunit_name = "unit"\n', r"\[design\] name"),
    ('[design]\nname = 4\n', r"\[design\] name"),
    ('design = "top"\n', r"\[design\] name"),
    ('[design\nname = "top"\n', "not TOML"),
])
def test_top_cell_without_a_named_top_is_error(tmp_path, monkeypatch, text, match):
    """The cross-check against params/<design>.toml is never skipped."""
    _params(tmp_path, monkeypatch, text)
    with pytest.raises(FlowError, match=match):
        top_cell("d", MANIFESTS)


def test_top_cell_ambiguous_manifests(tmp_path, monkeypatch):
    _params(tmp_path, monkeypatch, '[design]\nname = "top"\n')
    with pytest.raises(FlowError, match="cannot tell the top cell"):
        top_cell("d", {"a": {"cell": "a"}, "b": {"cell": "b"}})


def test_top_cell_beside_a_cell_nothing_places(tmp_path, monkeypatch):
    """A manifest of a cell that no cell places (a view a former parameter
    set left) is not part of the design: an error naming it, though the
    named top is there; a named cell that another cell places is an error."""
    _params(tmp_path, monkeypatch, '[design]\nname = "top"\n')
    both = dict(MANIFESTS, dec={"cell": "dec", "subcells": ["inv"]}, inv={"cell": "inv"})
    with pytest.raises(FlowError, match="cell dec placed by no cell under the top 'top'"):
        top_cell("d", both)
    three = dict(both, old={"cell": "old", "subcells": []})
    with pytest.raises(FlowError, match="cells dec, old placed by no cell"):
        top_cell("d", three)
    (tmp_path / "params" / "d.toml").write_text('[design]\nname = "unit"\n')
    with pytest.raises(FlowError, match="place it under another cell"):
        top_cell("d", both)
    (tmp_path / "params" / "d.toml").write_text('[design]\nname = "nothere"\n')
    with pytest.raises(FlowError, match="cannot tell the top cell: params name 'nothere'"):
        top_cell("d", both)


def test_top_cell_of_the_built_design(built_slice4):
    """On the generator's manifests of slice4 (every cell of the design) the
    top is the slice, as params/slice4.toml names it; a copy without the slice
    has no top (the pex step tests on such copies stand in for this function)."""
    manifests = design_manifests_of(built_slice4)
    assert top_cell("slice4", manifests) == "scpa_slice4"
    assert len(manifests) > 2
    part = {c: m for c, m in manifests.items() if c in ("scpa_unit", "scpa_cell")}
    with pytest.raises(FlowError, match="cannot tell the top cell: params name 'scpa_slice4'"):
        top_cell("slice4", part)


def design_manifests_of(folder: Path) -> dict[str, dict]:
    return {p.stem: json.loads(p.read_text()) for p in sorted(folder.glob("*.json"))}
