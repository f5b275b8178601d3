"""Simulation of a cell's Verilog model under Icarus, one printed line per input row."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

LEVELS = ("0", "1", "x", "z")
BENCH = "voles_bench"
INSTANCE = "voles_cell"


class SimulationError(RuntimeError):
    pass


class SequenceError(ValueError):
    pass


def bench(cell, inputs, outputs, rows, label="row"):
    """A testbench that applies each row in turn and prints `LABEL INDEX OUTPUT...` after a 1 ns settle."""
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
        lines.append(f'    #1 $display("{label} {index} {formats}", {", ".join(outputs)});')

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


def parse(printed, outputs, count, label="row"):
    """[{output: level}] for each row, in order; any other line is an error."""
    lines = printed.splitlines()
    if len(lines) != count:
        raise SimulationError(f"expected {count} printed {label}s but found {len(lines)}:\n{printed}")

    found = []
    for index, line in enumerate(lines):
        words = line.split(" ")
        if (len(words) != 2 + len(outputs) or words[:2] != [label, str(index)]
                or any(level not in LEVELS for level in words[2:])):
            raise SimulationError(f"expected {label} {index} with {len(outputs)} of 0, 1, x or z but found {line!r}")
        found.append(dict(zip(outputs, words[2:])))
    return found


def run_bench(sources, outputs, count, folder, label="row", flags=()):
    """[{output: level}] of the `LABEL INDEX OUTPUT...` lines that the module BENCH of sources prints."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")

    _run(["iverilog", *flags, "-s", BENCH, "-o", "bench.vvp", *(str(Path(source).resolve()) for source in sources)], folder)
    printed = _run(["vvp", "-n", "bench.vvp"], folder)
    return parse(printed, list(outputs), count, label)


def simulate(source, cell, inputs, outputs, rows, folder, label="row"):
    """Icarus's output levels ('0', '1', 'x' or 'z') of the module cell in source, for each row."""
    folder = Path(folder)
    (folder / "tb.v").write_text(bench(cell, list(inputs), list(outputs), rows, label))
    return run_bench([folder / "tb.v", source], outputs, len(rows), folder, label)


def simulate_sequence(source, cell, sequence, outputs, folder):
    """Icarus's output levels after each step of sequence, every step starting from the state the last one left."""
    return simulate(source, cell, sequence.inputs, outputs, [step.vector for step in sequence.steps], folder, "step")


@dataclass
class Step:
    vector: dict
    expected: str | None
    name: str
    line: int


@dataclass
class Sequence:
    inputs: list
    output: str
    steps: list

    @property
    def judged(self):
        return [index for index, step in enumerate(self.steps) if step.expected is not None]


def read_sequence(path):
    """Steps of a sequence file: a header `INPUT... OUTPUT step`, then `LEVEL... EXPECTED NAME` for each step.

    EXPECTED is 0, 1 or -, which marks a step before the first judged one as not judged.
    """
    path = Path(path)
    numbered = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not numbered:
        raise SequenceError(f"{path}: no header")
    number, header = numbered[0]
    if len(header) < 3 or header[-1] != "step" or len(set(header)) != len(header):
        raise SequenceError(f"{path}: line {number}: header {' '.join(header)!r} is not INPUT... OUTPUT step")
    inputs, output = header[:-2], header[-2]

    steps = []
    for number, words in numbered[1:]:
        where = f"{path}: line {number}"
        if len(words) < len(inputs) + 2:
            raise SequenceError(f"{where}: expected {len(inputs)} levels, the expected {output} and a step name")
        levels, expected = words[:len(inputs)], words[len(inputs)]
        if any(level not in ("0", "1") for level in levels):
            raise SequenceError(f"{where}: input levels {' '.join(levels)} are not all 0 or 1")
        if expected not in ("0", "1", "-"):
            raise SequenceError(f"{where}: expected {output} {expected!r} is not 0, 1 or -")
        if expected == "-" and any(step.expected is not None for step in steps):
            raise SequenceError(f"{where}: only steps before the first judged one can be left unjudged")
        steps.append(Step(dict(zip(inputs, levels)), None if expected == "-" else expected,
                          " ".join(words[len(inputs) + 1:]), number))
    if not steps:
        raise SequenceError(f"{path}: no steps")
    if all(step.expected is None for step in steps):
        raise SequenceError(f"{path}: no step is judged")
    return Sequence(inputs, output, steps)
