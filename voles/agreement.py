"""Simulation of a cell's Verilog model under Icarus, one printed line per input row."""

import shutil
import subprocess
from pathlib import Path

LEVELS = ("0", "1", "x", "z")
BENCH = "voles_bench"
INSTANCE = "voles_cell"


class SimulationError(RuntimeError):
    pass


def bench(cell, inputs, outputs, rows):
    """A testbench that applies each row and prints `row INDEX OUTPUT...` after a 1 ns settle."""
    lines = [f"module {BENCH};"]
    if inputs:
        lines.append(f"  reg {', '.join(inputs)};")
    lines.append(f"  wire {', '.join(outputs)};")
    connections = ", ".join(f".{port}({port})" for port in [*inputs, *outputs])
    lines.append(f"  {cell} {INSTANCE} ({connections});")
    lines.append("  initial begin")

    formats = " ".join(["%b"] * len(outputs))
    for index, row in enumerate(rows):
        settings = " ".join(f"{name} = 1'b{int(row[name])};" for name in inputs)
        if settings:
            lines.append(f"    {settings}")
        lines.append(f'    #1 $display("row {index} {formats}", {", ".join(outputs)});')

    lines += ["  end", "endmodule"]
    return "\n".join(lines) + "\n"


def _run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{command[0]} took longer than {error.timeout} s") from error
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def parse(printed, outputs, count):
    """[{output: level}] for each row, in order; any other line is an error."""
    lines = printed.splitlines()
    if len(lines) != count:
        raise SimulationError(f"expected {count} printed rows but found {len(lines)}:\n{printed}")

    found = []
    for index, line in enumerate(lines):
        words = line.split(" ")
        if (len(words) != 2 + len(outputs) or words[:2] != ["row", str(index)]
                or any(level not in LEVELS for level in words[2:])):
            raise SimulationError(f"expected row {index} with {len(outputs)} of 0, 1, x or z but found {line!r}")
        found.append(dict(zip(outputs, words[2:])))
    return found


def simulate(source, cell, inputs, outputs, rows, folder):
    """Icarus's output levels ('0', '1', 'x' or 'z') of the module cell in source, for each row."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")

    folder = Path(folder)
    (folder / "tb.v").write_text(bench(cell, list(inputs), list(outputs), rows))
    _run(["iverilog", "-s", BENCH, "-o", "bench.vvp", "tb.v", str(Path(source).resolve())], folder)
    printed = _run(["vvp", "-n", "bench.vvp"], folder)
    return parse(printed, list(outputs), len(rows))
