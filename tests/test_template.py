import json
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from voles import lef, template
from voles.template import ROOT

TEXT = template.PATH.read_text()
RUBY = ROOT / "macros" / "voles_cell.rb"


def edited(*changes):
    text = TEXT
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def scratch(tmp_path, text):
    path = tmp_path / "template" / "hv_row.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def faults(tmp_path, text):
    """The lines of the TemplateError that a scratch template raises, without its path."""
    path = scratch(tmp_path, text)
    with pytest.raises(template.TemplateError) as raised:
        template.load(path)
    lines = str(raised.value).splitlines()
    assert all(line.startswith(f"{path}: ") for line in lines)
    return [line.removeprefix(f"{path}: ") for line in lines]


def accepted(tmp_path, text):
    return template.load(scratch(tmp_path, text))


def draw(tmp_path, text, cell="hv_inv_1", macro=None):
    """klayout -b on a copy of the procedures beside a scratch template: (process, GDS path)."""
    folder = tmp_path / "macros"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(RUBY, folder / RUBY.name)
    source = folder / f"{cell}.rb"
    if macro is None:
        shutil.copyfile(ROOT / "macros" / f"{cell}.rb", source)
    else:
        source.write_text(macro)
    if text is not None:
        scratch(tmp_path, text)
    gds = tmp_path / f"{cell}.gds"
    done = subprocess.run(["klayout", "-b", "-r", str(source)], env={"PATH": shutil.os.environ["PATH"], "RUBYLIB": str(folder),
                          "VOLES_GDS": str(gds), "HOME": str(tmp_path)}, capture_output=True, text=True, timeout=120)
    return done, gds


def ruby_faults(tmp_path, text):
    done, gds = draw(tmp_path, text)
    assert done.returncode != 0 and not gds.exists()
    assert "ERROR" not in done.stderr and ".rb:" not in done.stderr, done.stderr
    lines = done.stderr.splitlines()
    assert all(line.startswith("voles: template/hv_row.yaml: ") for line in lines), done.stderr
    return [line.removeprefix("voles: template/hv_row.yaml: ") for line in lines]


# the committed template

def test_committed_template_loads():
    data = template.load()
    assert data["site"]["height"] == 4.62 and template.get("pins", "layer") == "Metal1" == template.get("rails", "layer")


def test_ruby_checks_the_keys_that_python_checks(tmp_path):
    script = tmp_path / "keys.rb"
    script.write_text('require "json"\nrequire "voles_cell"\nputs JSON.generate([Voles::KEYS, Voles::LAYERS])\n')
    done = subprocess.run(["klayout", "-b", "-r", str(script)], env={"PATH": shutil.os.environ["PATH"], "RUBYLIB": str(RUBY.parent),
                          "HOME": str(tmp_path)}, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    keys, layers = json.loads(done.stdout)
    assert keys == template.KEYS and tuple(layers) == template.LAYERS


def literal_keys(text, pattern):
    found = set()
    for arguments in re.findall(pattern, text):
        names = re.findall(r"""[:"']([A-Za-z_]\w*)["']?""", arguments)
        if names and len(names) == arguments.count(",") + 1:
            found.add(tuple(names))
    return found


def known(keys):
    node = template.KEYS
    for key in keys:
        if key == "layers" or not isinstance(node, dict) or key not in node:
            return key == "layers"
        node = node[key]
    return True


def test_every_key_read_in_the_code_is_checked():
    ruby = set().union(*(literal_keys(path.read_text(), r"Voles\.t\(([^)]*)\)") for path in (ROOT / "macros").glob("*.rb")))
    python = set().union(*(literal_keys(path.read_text(), r"(?:template\.get|\bt)\(([^)]*)\)") for path in (ROOT / "voles").glob("*.py")))
    assert ("layout", "trunk_width") in ruby and ("tracks", "metal2", "pitch") in python
    assert [keys for keys in sorted(ruby | python) if not known(keys)] == []


# refusals, in python and in ruby

HEIGHT = ("  height: 4.62 ", "  height: {} ")
WIDTH = ("  width: 0.48     # the Metal2 pitch", "  width: {}     # the Metal2 pitch")


@pytest.mark.parametrize("changes, expected", [
    ([("  trunk_width: 0.21", "  trunk_wide: 0.21")], "layout.trunk_width: missing"),
    ([("  unit_n: 0.50 ", "  unit_n: abc ")], "devices.unit_n: abc is not a number"),
    ([("  unit_n: 0.50 ", "  unit_n: true ")], "devices.unit_n: true is not a number"),
    ([("  unit_n: 0.50 ", "  unit_n: .nan ")], "devices.unit_n: .nan is not a number"),
    ([("  unit_n: 0.50 ", "  unit_n: -.inf ")], "devices.unit_n: -.inf is not a number"),
    ([("  unit_n: 0.50 ", "  unit_n: 0 ")], "devices.unit_n: 0 is not a positive number"),
    ([("  unit_n: 0.50 ", "  unit_n: -0.5 ")], "devices.unit_n: -0.5 is not a positive number"),
    ([("  nmos: sg13_hv_nmos", "  nmos: 3")], "devices.nmos: 3 is not a name"),
    ([("  psd_opening: [2.00, 2.53]", "  psd_opening: [2.00]")], "tap.psd_opening: [2.0] is not a pair of numbers"),
    ([(HEIGHT[0], HEIGHT[1].format("4.50"))], "site.height: 4.5 is not a whole number of Metal1 tracks of 0.42"),
    ([(HEIGHT[0], HEIGHT[1].format("4.620002"))], "site.height: 4.620002 is not a whole number of Metal1 tracks of 0.42"),
    ([(HEIGHT[0], HEIGHT[1].format("0.2"))], "site.height: 0.2 is not a whole number of Metal1 tracks of 0.42"),
    ([(WIDTH[0], WIDTH[1].format("0.50"))], "site.width: 0.5 is not the Metal2 pitch 0.48"),
    ([(WIDTH[0], WIDTH[1].format("0.480002"))], "site.width: 0.480002 is not the Metal2 pitch 0.48"),
    ([("pins:\n  layer: Metal1", "pins:\n  layer: Metal3")], "pins.layer: Metal3 is not in layers"),
    ([("rails:\n  layer: Metal1", "rails:\n  layer: [8, 0]")], "rails.layer: [8, 0] is not a layer name"),
    ([("  Metal1: [8, 0]", "  Metal1: [8]")], "layers.Metal1: [8] is not a layer number and datatype"),
    ([("  DigiBnd: [16, 0]\n", "")], "layers.DigiBnd: missing"),
])
def test_bad_template_stops_with_the_key(tmp_path, changes, expected):
    text = edited(*changes)
    assert faults(tmp_path / "python", text) == [expected]
    assert ruby_faults(tmp_path / "ruby", text) == [expected]


def test_a_pin_purpose_follows_the_pin_layer(tmp_path):
    text = edited(("  Metal1_text: [8, 25]\n", ""))
    expected = ["rails.layer: Metal1_text is not in layers", "pins.layer: Metal1_text is not in layers"]
    assert faults(tmp_path / "python", text) == expected
    assert ruby_faults(tmp_path / "ruby", text) == expected


def test_every_fault_is_reported_in_one_run(tmp_path):
    text = edited(("  trunk_width: 0.21", "  trunk_wide: 0.21"), ("  unit_n: 0.50 ", "  unit_n: abc "),
                  (HEIGHT[0], HEIGHT[1].format("4.50")), ("pins:\n  layer: Metal1", "pins:\n  layer: Metal3"))
    expected = ["pins.layer: Metal3 is not in layers", "devices.unit_n: abc is not a number", "layout.trunk_width: missing",
                "site.height: 4.5 is not a whole number of Metal1 tracks of 0.42"]
    assert faults(tmp_path / "python", text) == expected
    assert ruby_faults(tmp_path / "ruby", text) == expected


def test_a_key_given_twice_is_refused(tmp_path):
    text = edited(("  height: 4.62 ", "  height: 4.20\n  height: 4.62 "))
    assert faults(tmp_path / "python", text) == ["site.height: given twice, at lines 7 and 8"]
    assert ruby_faults(tmp_path / "ruby", text) == ["site.height: given twice, at lines 7 and 8"]


@pytest.mark.parametrize("height", ["4.62", "4.2", "0.42", "4.6200005"])
def test_row_height_of_whole_tracks_is_accepted(tmp_path, height):
    text = edited((HEIGHT[0], HEIGHT[1].format(height)))
    assert accepted(tmp_path, text)["site"]["height"] == float(height)


@pytest.mark.parametrize("width", ["0.48", "0.4800005"])
def test_site_width_of_the_metal2_pitch_is_accepted(tmp_path, width):
    assert accepted(tmp_path, edited((WIDTH[0], WIDTH[1].format(width))))["site"]["width"] == float(width)


def test_a_tiny_positive_number_is_accepted(tmp_path):
    assert accepted(tmp_path, edited(("  unit_n: 0.50 ", "  unit_n: 0.001 ")))["devices"]["unit_n"] == 0.001


@pytest.mark.parametrize("text, expected", [
    ("site: [0.48\n", "line 2: expected ',' or ']', but got '<stream end>'"),
    ("", "the template is null, not a mapping of keys"),
])
def test_garbled_template_fails(tmp_path, text, expected):
    assert faults(tmp_path, text) == [expected]


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="No such file or directory"):
        template.load(tmp_path / "none.yaml")


def test_garbled_or_missing_template_stops_ruby_with_one_line(tmp_path):
    done, gds = draw(tmp_path / "garbled", "site: [0.48\n")
    assert done.returncode != 0 and not gds.exists()
    assert re.fullmatch(r"voles: template/hv_row.yaml: line \d+: [^\n]+\n", done.stderr), done.stderr
    done, gds = draw(tmp_path / "missing", None)
    assert done.returncode != 0 and not gds.exists()
    assert done.stderr == "voles: template/hv_row.yaml: No such file or directory\n"


def test_missing_key_read_by_get_names_it(monkeypatch, tmp_path):
    monkeypatch.setattr(template, "PATH", scratch(tmp_path, TEXT))
    with pytest.raises(template.TemplateError, match=r"hv_row.yaml: site.depth: missing$"):
        template.get("site", "depth")


def test_missing_key_read_by_a_macro_stops_ruby_with_one_line(tmp_path):
    done, gds = draw(tmp_path, TEXT, "hv_odd_1", 'require "voles_cell"\nVoles.t(:site, :depth)\n')
    assert done.returncode != 0 and not gds.exists()
    assert done.stderr == "voles: template/hv_row.yaml: site.depth: missing\n"


# the pin and rail layers

def test_pins_and_rails_follow_their_layers(tmp_path, monkeypatch):
    # Metal2 pins have no via to the Metal1 wiring, so this cell is drawn only to see where its pins go
    text = edited(("pins:\n  layer: Metal1", "pins:\n  layer: Metal2"),
                  ("  Metal1_text: [8, 25]\n", "  Metal1_text: [8, 25]\n  Metal2: [10, 0]\n  Metal2_pin: [10, 2]\n  Metal2_text: [10, 25]\n"))
    done, gds = draw(tmp_path, text)
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("hv_inv_1")

    def labels(number, datatype):
        return sorted(shape.text.string for shape in cell.each_shape(layout.layer(number, datatype)) if shape.is_text())

    assert labels(8, 25) == ["VDD", "VSS"] and labels(10, 25) == ["A", "Y"]
    assert not db.Region(cell.shapes(layout.layer(10, 2))).is_empty()

    monkeypatch.setattr(template, "PATH", tmp_path / "template" / "hv_row.yaml")
    text = lef.cell_lef(gds, ROOT / "cdl" / "hv_inv_1.cdl", "hv_inv_1")
    ports = dict(re.findall(r"^  PIN (\S+)\n.*?PORT\n      LAYER (\S+) ;", text, re.M | re.S))
    assert ports == {"A": "Metal2", "Y": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}
    assert set(re.findall(r"ANTENNA\w+ \S+ LAYER (\S+)", text)) <= {"Metal2"}
    assert re.findall(r"^    LAYER (\S+) ;", text, re.M) == ["Metal1"]
