import pytest

from voles import library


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


def test_chain_without_recorded_order_stops_the_build(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n  hv_x_1:\n    expression: \"!(A&B)\"\n    inputs: [A, B]\n    load_ff: 10\n")
    with pytest.raises(library.LibraryError, match="no recorded stack order"):
        library.ordered_network(library.read(path)["hv_x_1"])


def test_garbled_expression_names_the_cell(tmp_path):
    path = tmp_path / "library.yaml"
    path.write_text("cells:\n  hv_x_1:\n    expression: \"!(A&\"\n    inputs: [A]\n")
    with pytest.raises(library.LibraryError, match="hv_x_1: column"):
        library.read(path)
