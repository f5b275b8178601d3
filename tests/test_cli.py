import pytest

from voles import cli, library
from voles.template import ROOT

GOOD = """  hv_inv_1:
    expression: "!A"
    inputs: [A]
    output: Y
    drive: 1
    load_ff: 10
"""
TOO_WIDE = """  hv_wide_1:
    expression: "!A"
    inputs: [A]
    output: Y
    drive: 40
    load_ff: 10
"""
UNORDERED = """  hv_loose_1:
    expression: "!(A&B)"
    inputs: [A, B]
    output: Y
    drive: 1
    load_ff: 10
"""
HAND = """hand:
  hv_tie_1:
    netlist: cells/hv_tie_1.cdl
    macro: {macro}
    class: CORE
    outputs: {{L_HI: 1, L_LO: 0}}
"""


def cells_of(tmp_path, *entries, hand=""):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n" + "\n".join(entries) + hand)
    return library.read(path)


@pytest.fixture
def views(tmp_path, monkeypatch):
    folder = tmp_path / "views"
    monkeypatch.setattr(cli, "VIEWS", folder)
    return folder


def test_every_refusal_in_one_run_and_nothing_written(tmp_path, views, monkeypatch, capsys):
    cells = cells_of(tmp_path, GOOD, TOO_WIDE, UNORDERED)
    monkeypatch.setattr(cli.library, "read", lambda: cells)
    assert cli.main(["views"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("voles: hv_wide_1:") and "strip" in lines[0]
    assert lines[1].startswith("voles: hv_loose_1") and "stack order" in lines[1]
    assert not views.exists()


def test_refusals_in_the_other_order(tmp_path, views, monkeypatch, capsys):
    cells = cells_of(tmp_path, UNORDERED, GOOD, TOO_WIDE)
    monkeypatch.setattr(cli.library, "read", lambda: cells)
    assert cli.main(["views"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(":")[1].split()[0] for line in lines] == ["hv_loose_1", "hv_wide_1"]
    assert not views.exists()


def test_views_of_a_cell_that_left_the_library_are_removed(tmp_path, views):
    (views / "cdl").mkdir(parents=True)
    (views / "cdl" / "hv_gone_1.cdl").write_text("stale\n")
    (views / "macros").mkdir()
    (views / "macros" / "hv_gone_1.rb").write_text("stale\n")
    cli.views(cells_of(tmp_path, GOOD))
    assert sorted(path.name for path in (views / "cdl").iterdir()) == ["hv_inv_1.cdl"]
    assert sorted(path.name for path in (views / "macros").iterdir()) == ["hv_inv_1.rb"]
    assert (views / "cdl" / "hv_inv_1.cdl").read_text() == (ROOT / "cdl" / "hv_inv_1.cdl").read_text()


def test_install_copies_only_the_library_cells(tmp_path, views, monkeypatch, capsys):
    tree = tmp_path / "tree"
    (tree / "cdl").mkdir(parents=True)
    (tree / "lef").mkdir()
    monkeypatch.setattr(cli, "ROOT", tree)
    (views / "cdl").mkdir(parents=True)
    (views / "cdl" / "hv_inv_1.cdl").write_text("inverter\n")
    (views / "cdl" / "hv_gone_1.cdl").write_text("stale\n")
    (views / "lef").mkdir()
    (views / "lef" / "voles_hv_site.lef").write_text("site\n")
    (views / "lef" / "hv_gone_1.lef").write_text("stale\n")
    cli.install(cells_of(tmp_path, GOOD), ["cdl", "lef"])
    assert sorted(path.name for path in (tree / "cdl").iterdir()) == ["hv_inv_1.cdl"]
    assert sorted(path.name for path in (tree / "lef").iterdir()) == ["voles_hv_site.lef"]
    printed = capsys.readouterr().out
    assert "hv_gone_1.cdl is not a view" in printed and "hv_gone_1.lef is not a view" in printed


def test_a_cell_missing_from_the_signoff_configuration_is_refused(tmp_path, views):
    config = tmp_path / "voles.toml"
    config.write_text('[library]\ncells = ["hv_inv_1"]\n')
    with pytest.raises(library.LibraryError, match=r"^hv_tie_1: not in the \[library\] cells"):
        cli.extraction(cells_of(tmp_path, GOOD, hand=HAND.format(macro="macros/hv_tie_1.rb")), config)
    assert not views.exists()


def test_missing_configuration_fails(tmp_path, views):
    with pytest.raises(OSError):
        cli.extraction(cells_of(tmp_path, GOOD), tmp_path / "voles.toml")


def test_a_new_cell_is_extracted_against_its_built_schematic(tmp_path, views):
    config = tmp_path / "voles.toml"
    config.write_text('[library]\ncells = ["hv_inv_1", "hv_new_1"]\n')
    new = GOOD.replace("hv_inv_1", "hv_new_1")
    cli.extraction(cells_of(tmp_path, GOOD, new), config)
    text = (views / "extract.toml").read_text()
    assert text.startswith("# written by python -m voles.cli extract")
    assert f'[[cell]]\nname = "hv_new_1"\nschematic = "{views}/cdl/hv_new_1.cdl"\n' in text
    assert 'name = "hv_inv_1"' not in text


def test_rules_draw_each_cell_from_its_own_macro(tmp_path, views):
    new = GOOD.replace("hv_inv_1", "hv_new_1")
    cli.rules(cells_of(tmp_path, GOOD, new, hand=HAND.format(macro="macros/hv_tap_1.rb")))
    text = (views / "gds.mk").read_text()
    assert "build/gds/hv_inv_1.gds: macros/hv_inv_1.rb $(DRAWN_BY)\n\t$(call draw,macros/hv_inv_1.rb)\n" in text
    assert f"build/gds/hv_new_1.gds: build/views/.made $(DRAWN_BY)\n\t$(call draw,{views}/macros/hv_new_1.rb)\n" in text
    assert ("build/gds/hv_tie_1.gds: macros/hv_tap_1.rb cells/library.yaml $(DRAWN_BY)\n"
            "\t$(call draw,macros/hv_tap_1.rb)\n") in text


def test_order_checks_every_name_before_recording_any(tmp_path, monkeypatch):
    recorded = []
    monkeypatch.setattr(cli.library, "record_stack", lambda name, orders: recorded.append(name))
    cells = cells_of(tmp_path, UNORDERED, hand=HAND.format(macro="macros/hv_tie_1.rb"))
    with pytest.raises(library.LibraryError) as raised:
        cli.order(cells, ["hv_loose_1", "hv_tie_1", "hv_nope_1"])
    assert str(raised.value).splitlines() == ["hv_tie_1: not a generated cell of cells/library.yaml",
                                              "hv_nope_1: not a generated cell of cells/library.yaml"]
    assert recorded == []
    cli.order(cells, ["hv_loose_1"])
    assert recorded == ["hv_loose_1"]


def test_a_bad_template_stops_before_any_view(tmp_path, views, monkeypatch, capsys):
    bad = tmp_path / "hv_row.yaml"
    bad.write_text((ROOT / "template" / "hv_row.yaml").read_text().replace("  unit_n: 0.50 ", "  unit_n: abc "))
    monkeypatch.setattr(cli.template, "PATH", bad)
    assert cli.main(["views"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"voles: {bad}: devices.unit_n: abc is not a number"]
    assert not views.exists()
