# ============================================================================
# runs.py - run folders and data files that signoff sim leaves
# ============================================================================

import re
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class RunError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {shown(path)}: {error.strerror or error}") from None


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def table(path, width):
    """Rows of a numeric text file of the given width, every value finite."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"cannot read {shown(path)}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != width or not numpy.all(numpy.isfinite(data)):
        raise RunError(f"{shown(path)} holds {data.shape} values, not {width} finite columns")
    return data


def wrdata(path, count):
    """Scale and vectors of an ngspice wrdata file, which writes the scale
    before every vector."""
    data = table(path, 2 * count)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

class Run:
    """One run folder of signoff sim: its conditions and the figures its bench printed."""

    def __init__(self, folder):
        self.folder = Path(folder)
        header = read_text(self.folder / "header.spice")
        process = re.search(r"cornerMOSlv\.lib mos_(\w+)", header)
        temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
        params = dict(re.findall(r"(?m)^\.param\s+(\w+)=(\S+)", header))
        if not header.startswith("* ") or process is None or temp is None or "vdd" not in params:
            raise RunError(f"{shown(folder)}/header.spice does not give the corner, process, temperature and supply")
        self.corner = header.split()[1]
        self.process = process[1]
        try:
            self.temp = float(temp[1])
            self.params = {name: float(value) for name, value in params.items()}
        except ValueError:
            raise RunError(f"{shown(folder)}/header.spice holds a condition that is not a number") from None
        self.vdd = self.params["vdd"]

        # A finished bench prints figures only, and a stopped one ends with its error
        self.figures = {}
        lines = [line.strip() for line in read_text(self.folder / "command.log").splitlines() if line.strip()]
        for line in lines:
            match = FIGURE_LINE.match(line)
            try:
                value = float(match[2]) if match else None
            except ValueError:
                value = None
            if value is None or not numpy.isfinite(value):
                raise RunError(f"{shown(folder)} did not finish: {lines[-1]}")
            self.figures.setdefault(match[1], []).append(value)
        if not self.figures:
            raise RunError(f"{shown(folder)} did not finish: its bench printed nothing")

        netlist = read_text(self.folder / "cells.spice")
        self.extracted = re.search(r"(?m)^\* section, extracted", netlist) is not None

    def figure(self, name):
        values = self.figures.get(name, [])
        if len(values) != 1:
            found = "no value" if not values else f"{len(values)} values"
            raise RunError(f"{shown(self.folder)} printed {found} for {name}")
        return values[0]

    def where(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


def sweep(folder, bench):
    """Every run of one bench under an --out folder of signoff sim."""
    runs_folder = Path(folder) / "spec" / bench
    if not runs_folder.is_dir():
        raise RunError(f"{shown(runs_folder)} is missing")
    runs = [Run(path) for path in sorted(runs_folder.iterdir()) if path.is_dir()]
    if not runs:
        raise RunError(f"{shown(runs_folder)} holds no runs")
    return runs
