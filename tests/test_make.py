import subprocess

from voles.template import ROOT


def planned(target):
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_extraction_needs_no_verilog():
    # a new cell has no Liberty yet, so the step that reads the Liberty must not stand before characterisation
    commands = planned("lib")
    assert "signoff extract" in commands and "voles.characterize" in commands
    assert "voles.cli verilog" not in commands


def test_views_install_the_liberty_before_the_verilog():
    commands = planned("views")
    assert commands.index("voles.cli install lib") < commands.index("voles.cli verilog") < commands.index("voles.cli install verilog")
