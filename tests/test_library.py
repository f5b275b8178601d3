import pytest

from voles import cli, euler, layout, library, network

DEFAULTS = {"expression": '"!A"', "inputs": "[A]", "output": "Y", "drive": "1", "load_ff": "10"}
SIX = ("!((A1&A2&A3)|(B1&B2&B3))", "[A1, A2, A3, B1, B2, B3]")
SEVEN = ("!((A1&A2&A3)|(B1&B2&B3)|C1)", "[A1, A2, A3, B1, B2, B3, C1]")
TIE = {"netlist": "cells/hv_tie_1.cdl", "macro": "macros/hv_tie_1.rb", "class": "CORE", "outputs": "{L_HI: 1, L_LO: 0}"}


def entry(name="hv_bad_1", base=DEFAULTS, **changes):
    keys = {**base, **changes}
    return f"  {name}:\n" + "".join(f"    {key}: {value}\n" for key, value in keys.items() if value is not None)


def hand_entry(name="hv_bad_1", **changes):
    return entry(name, TIE, **changes)


def write(tmp_path, cells="", hand=""):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n" + cells + ("hand:\n" + hand if hand else ""))
    return path


def snapshot(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def refused(tmp_path, cells="", hand=""):
    """The lines of the LibraryError that a scratch library raises; the library is left as it was."""
    path = write(tmp_path, cells, hand)
    before = snapshot(tmp_path)
    with pytest.raises(library.LibraryError) as raised:
        library.read(path)
    assert snapshot(tmp_path) == before
    return str(raised.value).splitlines()


# one refusal a case, each naming the cell and the key

@pytest.mark.parametrize("changes, line", [
    ({"drive": "0"}, "hv_bad_1: drive: 0 is not a positive number"),
    ({"drive": "-1"}, "hv_bad_1: drive: -1 is not a positive number"),
    ({"drive": "true"}, "hv_bad_1: drive: true is not a positive number"),
    ({"drive": "'2'"}, "hv_bad_1: drive: '2' is not a positive number"),
    ({"drive": ".inf"}, "hv_bad_1: drive: .inf is not a positive number"),
    ({"load_ff": "-5"}, "hv_bad_1: load_ff: -5 is not a positive number"),
    ({"load_ff": "0"}, "hv_bad_1: load_ff: 0 is not a positive number"),
    ({"drvie": "2"}, "hv_bad_1: drvie: unknown key; a generated cell takes expression, inputs, output, drive, load_ff, stack"),
    ({"expression": '"!(A&B)"', "inputs": "[A, B]", "output": "A"}, "hv_bad_1: output: A is also an input"),
    ({"output": "a"}, "hv_bad_1: output: a differs from an input only in case, which SPICE does not tell apart"),
    ({"output": "VDD"}, "hv_bad_1: output: VDD is the name of a supply"),
    ({"output": "1"}, "hv_bad_1: output: 1 is not a Verilog identifier"),
    ({"expression": '"!n1"', "inputs": "[n1]"}, "hv_bad_1: inputs: n1 is the name of an inner net"),
    ({"expression": '"!vss"', "inputs": "[vss]"}, "hv_bad_1: inputs: vss is the name of a supply"),
    ({"inputs": "[A, A]"}, "hv_bad_1: inputs: A is given twice"),
    ({"inputs": "[A, a]"}, "hv_bad_1: inputs: a differs from A only in case, which SPICE does not tell apart"),
    ({"inputs": '["A B"]'}, "hv_bad_1: inputs: A B is not a Verilog identifier"),
    ({"inputs": "[module]"}, "hv_bad_1: inputs: module is a Verilog keyword or an operator word"),
    ({"inputs": "A"}, "hv_bad_1: inputs: A is not a list of input names"),
    ({"inputs": "[]"}, "hv_bad_1: inputs: [] is not a list of input names"),
    ({"inputs": None}, "hv_bad_1: inputs: missing"),
    ({"expression": f'"{SEVEN[0]}"', "inputs": SEVEN[1]}, "hv_bad_1: inputs: 7 inputs, more than the 6 that the trail search takes"),
    ({"expression": None}, "hv_bad_1: expression: missing"),
    ({"expression": "3"}, "hv_bad_1: expression: 3 is not a text"),
    ({"expression": '"!(A&"'}, "hv_bad_1: expression: column 5: expected an operand or '(' but found the end of the expression"),
    ({"stack": "{x: []}"}, "hv_bad_1: stack: {x: []} does not map n and p to lists of chains"),
    ({"stack": "{n: [A]}"}, "hv_bad_1: stack: n: [A] is not a list of chains of labels"),
])
def test_bad_generated_entry_is_refused(tmp_path, changes, line):
    assert refused(tmp_path, entry(**changes) + entry("hv_good_1")) == [line]


@pytest.mark.parametrize("changes, line", [
    ({"macro": "macros/hv_nothing_1.rb"}, "hv_bad_1: macro: macros/hv_nothing_1.rb does not exist"),
    ({"netlist": "cells/hv_nothing_1.cdl"}, "hv_bad_1: netlist: cells/hv_nothing_1.cdl does not exist"),
    ({"netlist": None}, "hv_bad_1: netlist: missing"),
    ({"class": "CORE WELLTAPS"}, "hv_bad_1: class: CORE WELLTAPS is not CORE, or CORE and one of FEEDTHRU, TIEHIGH, TIELOW, "
                                 "SPACER, ANTENNACELL, WELLTAP"),
    ({"class": "PAD"}, "hv_bad_1: class: PAD is not CORE, or CORE and one of FEEDTHRU, TIEHIGH, TIELOW, SPACER, ANTENNACELL, WELLTAP"),
    ({"outputs": "{L_HI: 2, L_LO: 0}"}, "hv_bad_1: outputs: L_HI: 2 is not 0 or 1"),
    ({"outputs": "{L_HI: true, L_LO: 0}"}, "hv_bad_1: outputs: L_HI: true is not 0 or 1"),
    ({"macros": "macros/hv_tie_1.rb"}, "hv_bad_1: macros: unknown key; a hand cell takes netlist, macro, class, outputs, flop"),
])
def test_bad_hand_entry_is_refused(tmp_path, changes, line):
    assert refused(tmp_path, entry("hv_good_1"), hand_entry(**changes)) == [line]


@pytest.mark.parametrize("kind", ["CORE", "CORE WELLTAP", "CORE TIEHIGH"])
def test_core_classes_are_accepted(tmp_path, kind):
    assert library.read(write(tmp_path, entry("hv_good_1"), hand_entry(**{"class": kind})))["hv_bad_1"].kind == kind


def test_a_cell_given_twice_is_refused(tmp_path):
    assert refused(tmp_path, entry() + entry("hv_good_1") + entry(drive="2")) == ["hv_bad_1: given twice, at lines 2 and 14"]


def test_a_key_given_twice_is_refused(tmp_path):
    assert refused(tmp_path, entry(drive="1\n    drive: 2")) == ["hv_bad_1: drive: given twice, at lines 6 and 7"]


def test_a_name_in_both_sections_is_refused(tmp_path):
    assert refused(tmp_path, entry(), hand_entry()) == ["hv_bad_1: given twice, in cells and in hand"]


def test_names_that_differ_only_in_case_are_refused(tmp_path):
    assert refused(tmp_path, entry() + entry("HV_BAD_1")) == [
        "HV_BAD_1: differs from hv_bad_1 only in case, which SPICE does not tell apart"]


def test_every_refusal_is_reported_in_one_run(tmp_path):
    cells = entry(drive="-1") + entry("hv_good_1") + entry("hv_bad_2", drvie="2", load_ff="0") + entry("hv_bad_3", output="A")
    assert refused(tmp_path, cells, hand_entry("hv_bad_4", macro="macros/hv_nothing_1.rb")) == [
        "hv_bad_1: drive: -1 is not a positive number",
        "hv_bad_2: drvie: unknown key; a generated cell takes expression, inputs, output, drive, load_ff, stack",
        "hv_bad_2: load_ff: 0 is not a positive number",
        "hv_bad_3: output: A is also an input",
        "hv_bad_4: macro: macros/hv_nothing_1.rb does not exist",
    ]


@pytest.mark.parametrize("text, line", [
    ("cells:\n  hv_x_1: [\n", "line 3: expected the node content, but found '<stream end>'"),
    ("", "holds null, not the sections cells and hand"),
    ("cells:\n", "holds no cells"),
    ("celss:\n" + entry(), "celss: unknown key; the library takes cells and hand"),
    ("cells: [hv_x_1]\n", "cells: [hv_x_1] is not a mapping of cells"),
])
def test_garbled_library_fails(tmp_path, text, line):
    path = tmp_path / "library.yaml"
    path.write_text(text)
    with pytest.raises(library.LibraryError) as raised:
        library.read(path)
    assert str(raised.value).splitlines() == [f"{path}: {line}"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="none.yaml: No such file or directory"):
        library.read(tmp_path / "none.yaml")


def test_a_refused_library_writes_no_view(tmp_path, monkeypatch, capsys):
    path, read = write(tmp_path, entry(drive="0")), library.read
    monkeypatch.setattr(cli, "VIEWS", tmp_path / "views")
    monkeypatch.setattr(library, "read", lambda: read(path))
    assert cli.main(["views"]) == 1
    assert capsys.readouterr().err == "voles: hv_bad_1: drive: 0 is not a positive number\n"
    assert not (tmp_path / "views").exists()


# limits, each with a case inside

def test_tiny_drive_and_load_are_accepted(tmp_path):
    cell = library.read(write(tmp_path, entry(drive="1.0e-9", load_ff="1.0e-9")))["hv_bad_1"]
    assert cell.drive == 1e-9 and cell.load_ff == 1e-9


def test_six_inputs_are_accepted(tmp_path):
    cell = library.read(write(tmp_path, entry(expression=f'"{SIX[0]}"', inputs=SIX[1])))["hv_bad_1"]
    assert cell.inputs == ["A1", "A2", "A3", "B1", "B2", "B3"]


def cell_at(text, inputs, drive):
    function = library.expression.load(text, inputs)
    built = network.synthesise(function, inputs, "Y", drive)
    return library.Generated("hv_bad_1", function, inputs, "Y", drive, 10, euler.choose(built)[0])


@pytest.mark.parametrize("text, inputs, drive, message", [
    ("!(A&B)", ["A", "B"], 1.0, None),
    ("!(A&B)", ["A", "B"], 1.01, "hv_bad_1: an NMOS of 1.01 um does not fit the 1 um n strip, and folding into fingers is not built yet"),
    ("!(A&B&C&D&E&F)", list("ABCDEF"), 1.0, "hv_bad_1: an NMOS of 3 um does not fit the 1 um n strip, and folding into fingers is not built yet"),
    ("!A", ["A"], 0.6, None),
    ("!A", ["A"], 0.59, "hv_bad_1: an NMOS of 0.295 um is narrower than the 0.3 um that a contact needs"),
    ("!A", ["A"], 1e-9, "hv_bad_1: an NMOS of 0 um is narrower than the 0.3 um that a contact needs"),
])
def test_sizing_refusal_names_the_cell(text, inputs, drive, message):
    cell = cell_at(text, inputs, drive)
    if message is None:
        library.sized(cell)
        return
    with pytest.raises(library.LibraryError) as raised:
        library.sized(cell)
    assert str(raised.value) == message


def test_layout_refusal_names_the_cell():
    built, trail, sizes = library.sized(cell_at("A&B", ["A", "B"], 1.0))
    with pytest.raises(layout.LayoutError) as raised:
        layout.plan("hv_bad_1", built, trail, sizes)
    assert str(raised.value) == "hv_bad_1: joining an internal net to a gate is not built yet"


def test_stack_that_names_no_chain_names_the_cell(tmp_path):
    cell = library.read(write(tmp_path, entry(expression='"!(A&B)"', inputs="[A, B]", stack="{n: [[A, C]], p: []}")))["hv_bad_1"]
    with pytest.raises(library.LibraryError) as raised:
        library.ordered_network(cell)
    assert str(raised.value) == "hv_bad_1: no stack order is recorded for the chain (A&B)"


# recording a stack order

def test_record_stack_keeps_the_rest_of_the_file(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("# cells\ncells:\n  hv_x_1:\n    expression: \"!(A&B)\"\n    inputs: [A, B]\n    load_ff: 10\n\n"
                    "  hv_y_1:\n    expression: \"!A\"\n    inputs: [A]\n    load_ff: 10\n")
    library.record_stack("hv_x_1", {"n": [["B", "A"]], "p": []}, path)
    library.record_stack("hv_x_1", {"n": [["A", "B"]], "p": []}, path)
    cells = library.read(path)
    assert cells["hv_x_1"].stack == {"n": [["A", "B"]], "p": []}
    assert cells["hv_y_1"].stack == {}
    assert path.read_text().startswith("# cells\n") and path.read_text().count("stack:") == 1


def test_record_stack_without_a_load_line_and_over_a_block_stack(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n  hv_x_1:\n    expression: \"!(A&B)\"\n    inputs: [A, B]\n    stack:\n      n: [[A, B]]\n      p: []\n"
                    "  hv_y_1:\n    expression: \"!A\"\n    inputs: [A]\n")
    library.record_stack("hv_x_1", {"n": [["B", "A"]], "p": []}, path)
    assert path.read_text() == ("cells:\n  hv_x_1:\n    expression: \"!(A&B)\"\n    inputs: [A, B]\n    stack: {n: [[B, A]], p: []}\n"
                                "  hv_y_1:\n    expression: \"!A\"\n    inputs: [A]\n")


@pytest.mark.parametrize("cells, hand, name, line", [
    (entry("hv_x_1", expression='"!(A&B)"', inputs="[A, B]") + entry("hv_y_1") + entry("hv_x_1", expression='"!(A&B)"', inputs="[A, B]"),
     "", "hv_x_1", "hv_x_1: given twice, at lines 2 and 14"),
    (entry("hv_x_1", expression='"!(A&B)"', inputs="[A, B]", drive="-1"), "", "hv_x_1", "hv_x_1: drive: -1 is not a positive number"),
    (entry("hv_x_1"), hand_entry("hv_tie_1"), "hv_tie_1", "hv_tie_1: not a generated cell of {path}"),
])
def test_record_stack_refuses_before_writing(tmp_path, cells, hand, name, line):
    path = write(tmp_path, cells, hand)
    before = snapshot(tmp_path)
    with pytest.raises(library.LibraryError) as raised:
        library.record_stack(name, {"n": [["B", "A"]], "p": []}, path)
    assert str(raised.value).splitlines() == [line.format(path=path)]
    assert snapshot(tmp_path) == before


def test_chain_without_recorded_order_stops_the_build(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n  hv_x_1:\n    expression: \"!(A&B)\"\n    inputs: [A, B]\n    load_ff: 10\n")
    with pytest.raises(library.LibraryError, match="no recorded stack order"):
        library.ordered_network(library.read(path)["hv_x_1"])


@pytest.mark.parametrize("text, inputs, line", [
    ("!(B_n&!B)", "[B, B_n]", "hv_bad_1: internal net B_n has the name of a port"),
    ("!(B_N&!b)", "[b, B_N]", "hv_bad_1: inputs: inner net b_n differs from a port only in case"),
    ("!(A&!B)", "[A, B]", None),
])
def test_inner_nets_that_a_port_would_join_are_refused(tmp_path, text, inputs, line):
    cell = library.read(write(tmp_path, entry(expression=f'"{text}"', inputs=inputs)))["hv_bad_1"]
    if line is None:
        orders, trail = library.chosen_order(cell)
        assert trail.complete
        return
    with pytest.raises(library.LibraryError) as raised:
        library.chosen_order(cell)
    assert str(raised.value) == line
