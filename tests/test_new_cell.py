import io
import json
import os
import subprocess
import tarfile

import pytest

from voles.template import ROOT

VENV = ROOT / ".venv"
ENTRY = """  hv_nor2_1:
    expression: "!(A|B)"
    inputs: [A, B]
    output: Y
    drive: 1
    load_ff: 10

"""


def run(command, cwd, timeout=900):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                          env={**os.environ, "TMPDIR": "/tmp"})
    assert done.returncode == 0, f"{' '.join(command)}\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}"
    return done.stdout


def scratch_copy(target):
    """The tracked files of the tree, as a fresh clone would have them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True, timeout=60).stdout
    names = [name for name in listed.decode().split("\0") if name and (ROOT / name).is_file()]
    packed = io.BytesIO()
    with tarfile.open(fileobj=packed, mode="w") as archive:
        for name in names:
            archive.add(ROOT / name, arcname=name)
    packed.seek(0)
    with tarfile.open(fileobj=packed) as archive:
        archive.extractall(target, filter="tar")


def add_entry(tree):
    path = tree / "cells" / "library.yaml"
    text = path.read_text()
    assert "\nhand:\n" in text
    marker = text.index("# cells that are not generated")
    path.write_text(text[:marker] + ENTRY + text[marker:])


def name_in_signoff(tree):
    path = tree / "signoff" / "voles.toml"
    text = path.read_text()
    assert '"hv_dfrbp_1"]' in text
    path.write_text(text.replace('"hv_dfrbp_1"]', '"hv_dfrbp_1", "hv_nor2_1"]', 1))


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    assert (VENV / ".installed").exists(), "make setup has not been run"
    tree = tmp_path_factory.mktemp("new_cell")
    scratch_copy(tree)
    return tree


def test_new_cell_by_the_readme_steps(tree):
    make = ["make", f"VENV={VENV}"]
    liberty = {path.name: path.read_bytes() for path in (tree / "lib").glob("*.lib")}

    # the steps of the README's "Adding a cell"
    add_entry(tree)
    run(make + ["order", "CELL=hv_nor2_1"], tree)
    assert "    stack: {n: [], p: [[" in (tree / "cells" / "library.yaml").read_text()
    name_in_signoff(tree)
    run(make, tree)
    assert (tree / "build" / "extracted" / "hv_nor2_1.spice").exists()
    run([str(VENV / "bin" / "python"), "-m", "voles.cli", "install", "cdl", "macros", "lef"], tree)
    for view in ("cdl/hv_nor2_1.cdl", "macros/hv_nor2_1.rb", "lef/hv_nor2_1.lef"):
        assert (tree / view).exists(), view
    printed = run(["signoff", "run", "signoff/voles.toml", "--only", "drc,lvs,abutment,lef"], tree)

    # no Liberty was needed or written
    assert {path.name: path.read_bytes() for path in (tree / "lib").glob("*.lib")} == liberty
    report = json.loads((tree / "build" / "signoff" / "voles" / "report.json").read_text())
    assert report["verdict"] == "PARTIAL", printed[-2000:]
    for check in ("drc", "lvs", "abutment", "lef"):
        assert report["checks"][check]["status"] == "pass", (check, printed[-2000:])
    judged = {(check, item["name"]): item["status"] for check in ("drc", "lvs", "lef")
              for item in report["checks"][check]["items"] if item["name"].startswith("hv_nor2_1")}
    assert ("drc", "hv_nor2_1") in judged and ("lvs", "hv_nor2_1") in judged
    assert any(check == "lef" for check, _ in judged)
    assert set(judged.values()) == {"pass"}
