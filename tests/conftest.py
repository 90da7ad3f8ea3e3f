import contextlib
import importlib
import io
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

FIGURE = re.compile(r"([A-Za-z][A-Za-z0-9_]*) = (\S+)$")


@dataclass
class Outcome:
    returncode: int
    stdout: str
    stderr: str
    figures: dict = field(default_factory=dict)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line is not 'name = number': {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def uneven_time(stop, points, seed, spread):
    # uneven steps, as ngspice writes them, from 0 to stop
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(1 - spread, 1 + spread, points))))
    return time * stop / time[-1]


@pytest.fixture
def cases():
    return CASES


# TABLES

def table_text(names, columns):
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .12e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_table(tmp_path):
    def write(filename, names, columns):
        path = tmp_path / filename
        path.write_text(table_text(names, columns))
        return path
    return write


@pytest.fixture
def broken_table(tmp_path):
    # a healthy table, four periods of a sine per column by default, then spoiled one way
    def make(kind, names, scale_start=0.0, scale_stop=1.0, rows=50, signal=None):
        path = tmp_path / f"{kind}.txt"
        scale = np.linspace(scale_start, scale_stop, rows)
        if signal is None:
            def signal(scale, index):
                return 1e-3 * (index + 1) * (1 + np.sin(8 * np.pi * scale / scale_stop))
        columns = [scale] + [signal(scale, index) for index in range(len(names) - 1)]
        text = table_text(names, columns)
        lines = text.splitlines()
        if kind == "missing":
            return tmp_path / "absent.txt"
        if kind == "healthy":
            pass
        elif kind == "empty":
            text = ""
        elif kind == "text":
            lines[20] = lines[20].replace(lines[20].split()[1], "abc", 1)
            text = "\n".join(lines)
        elif kind == "nan":
            lines[20] = lines[20].replace(lines[20].split()[1], "nan", 1)
            text = "\n".join(lines)
        elif kind == "short":
            text = "\n".join(lines[:2])
        elif kind == "ragged":
            lines[30] = lines[30].rsplit(" ", 1)[0]
            text = "\n".join(lines)
        elif kind == "headerless":
            text = "\n".join(lines[1:])
        elif kind == "renamed":
            text = text.replace(names[-1], "v(elsewhere)", 1)
        else:
            raise ValueError(kind)
        path.write_text(text)
        return path
    return make


BROKEN = ["missing", "empty", "text", "nan", "short", "ragged", "headerless", "renamed"]


# COMMAND LINE

@pytest.fixture
def cli():
    # runs a module's command line in this process, exit status as the shell would see it
    def run(module, *args):
        main = importlib.import_module(module).main
        waveform = importlib.import_module("waveform")
        stdout, stderr = io.StringIO(), io.StringIO()
        code = 0
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                waveform.run(main, [str(arg) for arg in args])
            except SystemExit as error:
                if isinstance(error.code, str):
                    print(error.code, file=sys.stderr)
                    code = 1
                else:
                    code = error.code or 0
        outcome = Outcome(code, stdout.getvalue(), stderr.getvalue())
        if code == 0:
            outcome.figures = parse_figures(outcome.stdout)
        return outcome
    return run


@pytest.fixture
def shell():
    def run(module, *args):
        process = subprocess.run([sys.executable, str(ROOT / "python" / f"{module}.py"), *map(str, args)],
                                 cwd=ROOT, capture_output=True, text=True, timeout=60)
        outcome = Outcome(process.returncode, process.stdout, process.stderr)
        if process.returncode == 0:
            outcome.figures = parse_figures(process.stdout)
        return outcome
    return run
