# ============================================================================
# plots.py - generates the datasheet's PNG plots and layout view
# ============================================================================

import io
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")

import matplotlib.image as image
import matplotlib.pyplot as plt
import matplotlib.ticker as ticker
import numpy as np

from retlag.runs import RunError, shown, sweep, table, wrdata

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LAYOUT = ROOT / "build" / "layout" / "section.gds"
LAYERS = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

PROCESSES     = ("tt", "ss", "ff", "sf", "fs")
TRIM_VDD      = 1.2
TRIM_TEMP     = 27.0
TARGET_MHZ    = 5.0
DRIFT_PCT     = 6.0
THD_LIMIT_DBC = -40.0
NOMINAL_PEAK  = 0.05
THD_RUNS      = (("tt", 1.2, 27.0), ("sf", 1.08, -20.0))
NOISE_BAND    = (0.5e6, 10e6)
FCODE_TOP     = 31
RCODE_TOP     = 15

DPI          = 100
LAYOUT_WIDTH = 600
COLOURS      = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}

class PlotError(Exception):
    pass


# ============================================================================
# Runs
# ============================================================================

def only(runs, what, **conditions):
    found = [run for run in runs if all(np.isclose(getattr(run, name), value) if isinstance(value, float)
                                        else getattr(run, name) == value for name, value in conditions.items())]
    if len(found) != 1:
        raise PlotError(f"{len(found)} runs match {what}, not one")
    return found[0]


def sections(runs):
    kinds = {run.extracted for run in runs}
    if kinds == {True}:
        return "both sections extracted by Magic"
    if kinds == {False}:
        return "sections on their schematics"
    raise PlotError("the runs mix extracted and schematic sections")


def caption(figure, text, fit=True):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")
    if fit:
        figure.tight_layout(rect=(0, 0.03, 1, 1))


def dress(axes, xlabel, ylabel, title, place="best", grid="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which=grid, linewidth=0.3)
    axes.legend(fontsize=8, loc=place)
    axes.set_title(title)


def plain(axis):
    # Decimal labels on a log axis (0.1, 1, 10) in place of powers of ten
    axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(ticker.NullFormatter())


# ============================================================================
# Tap response after trim
# ============================================================================

def lag_deg(response):
    # Phase lag from the flat band, whose sign each section inverts
    phase = np.degrees(np.unwrap(np.angle(response)))
    return 180 * np.round(phase[0] / 180) - phase


def read_response(folder):
    runs = sweep(folder / "ac", "ac")
    run = only(runs, "tt at 1.2 V and 27 C", corner="tt", vdd=TRIM_VDD, temp=TRIM_TEMP)
    frequency, vectors = wrdata(run.folder / "ac.dat", 8)
    first, second, tap = (vectors[index] + 1j * vectors[index + 1] for index in (0, 2, 4))
    return {"run": run, "frequency": frequency, "responses": (("tap", tap), ("section 1", first), ("section 2", second)),
            "sections": sections([run])}


def draw_response(data):
    run = data["run"]
    mhz = data["frequency"] / 1e6
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    styles = {"tap": {"color": "black", "linewidth": 1.8},
              "section 1": {"color": "tab:blue", "linewidth": 1.0},
              "section 2": {"color": "tab:orange", "linewidth": 1.0, "linestyle": "--"}}
    for label, response in data["responses"]:
        magnitude.semilogx(mhz, 20 * np.log10(np.abs(response)), label=label, **styles[label])
        phase.semilogx(mhz, lag_deg(response), label=label, **styles[label])

    for axes in (magnitude, phase):
        axes.axvline(TARGET_MHZ, color="gray", linewidth=0.8, linestyle=":")
        axes.grid(True, which="both", linewidth=0.3)
    for level in (90, 180):
        phase.axhline(level, color="gray", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.legend(fontsize=8, loc="center left")
    phase.set_ylabel("phase lag (deg)")
    phase.set_yticks(range(0, 361, 90))
    phase.set_xlabel("frequency (MHz)")
    plain(phase.xaxis)
    magnitude.set_title(f"Tap response after trim (FCODE {run.figure('fcode'):.0f}, RCODE {run.figure('rcode'):.0f})")
    caption(figure, f"ac bench at {run.where()}, {data['sections']} ({shown(run.folder)})")
    return figure


# ============================================================================
# Section 90-degree frequency against temperature
# ============================================================================

def read_drift(folder):
    runs = sweep(folder / "ac", "ac")
    supplies = {run.vdd for run in runs}
    if len(supplies) != 1:
        raise PlotError(f"the ac runs hold {len(supplies)} supplies, not one")

    curves, temperatures = {}, None
    for process in PROCESSES:
        own = sorted((run for run in runs if run.process == process), key=lambda run: run.temp)
        found = [run.temp for run in own]
        if temperatures is None:
            temperatures = found
        if len(found) < 2 or found != temperatures:
            raise PlotError(f"the ac runs of {process} are at {found} C, not at the {temperatures} C of tt")
        codes = {(run.figure("fcode"), run.figure("rcode")) for run in own}
        if len(codes) != 1:
            raise PlotError(f"the ac runs of {process} trimmed to {len(codes)} different code pairs")
        curves[process] = [[run.figure(f"f90_section{index}_mhz") for run in own] for index in (1, 2)]
    return {"temperatures": temperatures, "curves": curves, "vdd": supplies.pop(), "sections": sections(runs),
            "folder": folder / "ac"}


def draw_drift(data):
    figure, panels = plt.subplots(1, 2, sharey=True, figsize=(7.2, 4.0))
    for index, axes in enumerate(panels):
        for process, curve in data["curves"].items():
            axes.plot(data["temperatures"], curve[index], marker="o", markersize=3, color=COLOURS[process], label=process)
        for sign in (-1, 1):
            axes.axhline(TARGET_MHZ * (1 + sign * DRIFT_PCT / 100), color="gray", linewidth=0.8, linestyle="--")
        axes.axhline(TARGET_MHZ, color="gray", linewidth=0.8, linestyle=":")
        axes.set_title(f"section {index + 1}", fontsize=10)
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(data["temperatures"])
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("90-degree frequency (MHz)")
    panels[1].legend(fontsize=8, loc="best")
    figure.suptitle(f"Section 90-degree frequency, codes held, {data['vdd']:g} V (limit {TARGET_MHZ:g} MHz ± {DRIFT_PCT:g} %)",
                    fontsize=11)
    caption(figure, f"ac bench at every process, trimmed at {TRIM_VDD:g} V and {TRIM_TEMP:g} C, "
                    f"{data['sections']} ({shown(data['folder'])})")
    return figure


# ============================================================================
# Input-referred noise density
# ============================================================================

def read_noise(folder):
    runs_folder = folder / "noise"
    run = only(sweep(runs_folder, "noise"), "tt at 1.2 V and 27 C", corner="tt", vdd=TRIM_VDD, temp=TRIM_TEMP)
    frequency, (density,) = wrdata(run.folder / "noise.dat", 1)
    model = only(sweep(runs_folder, "model"), "model at tt", corner="tt", vdd=TRIM_VDD, temp=TRIM_TEMP)
    return {"run": run, "frequency": frequency, "density": density, "sections": sections([run, model]),
            "model": {"run": model, "table": table(model.folder / "noise_density.dat", 3)}, "folder": runs_folder}


def draw_noise(data):
    run = data["run"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.axvspan(NOISE_BAND[0] / 1e6, NOISE_BAND[1] / 1e6, color="0.93",
                 label=f"{NOISE_BAND[0] / 1e6:g} to {NOISE_BAND[1] / 1e6:g} MHz, integrated")
    axes.loglog(data["frequency"] / 1e6, data["density"] * 1e9, color="black", linewidth=1.6,
                label=f"tap, trimmed, {run.figure('vin_uvrms'):.0f} uVrms")
    model, density = data["model"]["run"], data["model"]["table"]
    axes.loglog(density[:, 0] / 1e6, density[:, 2] * 1e9, color="tab:blue", linewidth=1.0, linestyle=":",
                label=f"tap, reset codes, {model.figure('noise_transistors_uvrms'):.0f} uVrms")
    axes.loglog(density[:, 0] / 1e6, density[:, 1] * 1e9, color="tab:red", linewidth=1.0, linestyle="--",
                label=f"section model, reset codes, {model.figure('noise_model_uvrms'):.0f} uVrms")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    plain(axes.xaxis)
    plain(axes.yaxis)
    dress(axes, "frequency (MHz)", "input-referred noise (nV/rtHz)", "Input-referred noise density", grid="both")
    caption(figure, f"noise and model benches at {run.where()}, {data['sections']} ({shown(data['folder'])})")
    return figure


# ============================================================================
# THD against input amplitude
# ============================================================================

def read_distortion(folder):
    runs = sweep(folder / "thd", "thd")
    curves, amplitudes = [], None
    for corner, vdd, temp in THD_RUNS:
        own = sorted((run for run in runs if run.corner == corner and np.isclose(run.vdd, vdd)
                      and np.isclose(run.temp, temp)), key=lambda run: run.figure("amplitude_v"))
        found = [run.figure("amplitude_v") for run in own]
        for run in own:
            if not np.isclose(run.params.get("amplitude", np.nan), run.figure("amplitude_v")):
                raise PlotError(f"{shown(run.folder)} ran at another amplitude than its parameter")
        if amplitudes is None:
            amplitudes = found
        if len(found) < 2 or found != amplitudes:
            raise PlotError(f"the thd runs at {corner}, {vdd:g} V, {temp:g} C are at {found} V, not at {amplitudes} V")
        curves.append((own[0].where(), corner, [run.figure("thd_dbc") for run in own]))
    return {"amplitudes": np.array(amplitudes), "curves": curves, "sections": sections(runs), "folder": folder / "thd"}


def draw_distortion(data):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    millivolts = data["amplitudes"] * 1e3
    for label, corner, thd in data["curves"]:
        axes.semilogx(millivolts, thd, marker="o", markersize=4, color=COLOURS[corner], label=label)
    axes.axhline(THD_LIMIT_DBC, color="gray", linewidth=0.8, linestyle="--", label=f"limit {THD_LIMIT_DBC:g} dBc")
    axes.axvline(NOMINAL_PEAK * 1e3, color="gray", linewidth=0.8, linestyle=":", label="nominal input, 100 mVpp")
    axes.set_xticks(millivolts)
    axes.set_xticklabels([f"{value:g}" for value in millivolts])
    axes.minorticks_off()
    dress(axes, "input amplitude (mV differential peak)", "THD (dBc)", "THD at 2 MHz, codes held")
    caption(figure, f"thd bench, {data['sections']} ({shown(data['folder'])})")
    return figure


# ============================================================================
# Trim codes at each corner
# ============================================================================

def read_codes(folder):
    runs = sweep(folder / "ac", "ac")
    chosen = [only(runs, f"{process} at {TRIM_VDD:g} V and {TRIM_TEMP:g} C", process=process, vdd=TRIM_VDD, temp=TRIM_TEMP)
              for process in PROCESSES]
    return {"codes": [(run.process, run.figure("fcode"), run.figure("rcode")) for run in chosen],
            "sections": sections(chosen), "folder": folder / "ac"}


def draw_codes(data):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    position = np.arange(len(data["codes"]))
    width = 0.38
    for offset, index, label, colour in ((-width / 2, 1, f"FCODE (0 to {FCODE_TOP})", "tab:blue"),
                                         (width / 2, 2, f"RCODE (0 to {RCODE_TOP})", "tab:orange")):
        values = [row[index] for row in data["codes"]]
        bars = axes.bar(position + offset, values, width, color=colour, label=label)
        axes.bar_label(bars, labels=[f"{value:.0f}" for value in values], fontsize=8, padding=2)
    axes.set_xticks(position)
    axes.set_xticklabels([row[0] for row in data["codes"]])
    axes.set_xlabel("process")
    axes.set_ylabel("code")
    axes.set_ylim(0, FCODE_TOP + 3)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(f"Trim codes at {TRIM_VDD:g} V and {TRIM_TEMP:g} C")
    caption(figure, f"ac bench at every process, {data['sections']} ({shown(data['folder'])})")
    return figure


# ============================================================================
# Section layout
# ============================================================================

def read_layout(folder):
    if not LAYOUT.is_file():
        raise PlotError(f"{shown(LAYOUT)} is missing; run make layout first")
    if "PDK_ROOT" not in os.environ:
        raise PlotError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    layers = Path(os.environ["PDK_ROOT"]) / LAYERS
    if not layers.is_file():
        raise PlotError(f"{layers} is missing")

    try:
        layout = db.Layout()
        layout.read(str(LAYOUT))
    except RuntimeError as error:
        raise PlotError(f"cannot read {shown(LAYOUT)}: {error}") from None
    drawn = layout.top_cell().dbbox()
    frame = drawn.enlarged(0.02 * drawn.width(), 0.02 * drawn.width())

    # Device labels of the kit's cells would cover the devices, so texts are hidden
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT))
    view.load_layer_props(str(layers))
    view.set_config("text-visible", "false")
    view.max_hier()
    pixels = view.get_pixels_with_options(LAYOUT_WIDTH, round(LAYOUT_WIDTH * frame.height() / frame.width()), 0, 0, 0, frame)
    return {"pixels": image.imread(io.BytesIO(pixels.to_png_data()), format="png"),
            "width": drawn.width(), "height": drawn.height()}


def draw_layout(data):
    # One pixel of the render is one pixel of the PNG, to keep the drawing sharp
    height, width = data["pixels"].shape[:2]
    title, footer = 40, 24
    total = height + title + footer
    figure = plt.figure(figsize=(width / DPI, total / DPI))
    axes = figure.add_axes((0, footer / total, 1, height / total))
    axes.imshow(data["pixels"], interpolation="nearest")
    axes.set_axis_off()
    figure.suptitle(f"Drawn section with its common-mode loop, {data['width']:.1f} x {data['height']:.1f} um",
                    y=1 - 8 / total, va="top", fontsize=11)
    caption(figure, f"layout/section.py, every level shown ({shown(LAYOUT)})", fit=False)
    return figure


# ============================================================================
# Main
# ============================================================================

PLOTS = [
    ("tap_response.png", read_response, draw_response),
    ("f90_temperature.png", read_drift, draw_drift),
    ("noise_density.png", read_noise, draw_noise),
    ("thd_amplitude.png", read_distortion, draw_distortion),
    ("trim_codes.png", read_codes, draw_codes),
    ("section_layout.png", read_layout, draw_layout),
]


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: plots.py [DATASHEET_RUNS]")
    folder = Path(sys.argv[1]) if len(sys.argv) == 2 else ROOT / "build" / "datasheet"

    # Every run is read before any PNG is written, to avoid a mixed set
    try:
        found = [(name, draw, read(folder)) for name, read, draw in PLOTS]
    except (PlotError, RunError) as error:
        sys.exit(f"plots.py: {error}")

    for name, draw, data in found:
        figure = draw(data)
        figure.savefig(DOC / name, dpi=DPI)
        plt.close(figure)
        print(f"wrote {shown(DOC / name)} ({(DOC / name).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
