#!/usr/bin/env python3
import argparse
import io
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402  the model's record checks
import records as record_rules  # noqa: E402  the step's timing and return rule, and the ECG reference

GAIN = 50.0
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_NAMES = {
    "tt": "tt, 1.8 V, 27 C",
    "ss_cold": "ss_cold, 1.62 V, -20 C",
    "ff_hot": "ff_hot, 1.98 V, 85 C",
}
COLOURS = {"tt": "#2b2b2b", "ss_cold": "#1f63c6", "ff_hot": "#d1442c"}
IDEAL_COLOUR = "#c4c4c4"
LIMIT_COLOUR = "#2e9d4a"

# LIMITS
GAIN_AT_HZ = 200.0
GAIN_BAND_DB = (33.5, 34.3)
PSRR_AT_HZ, PSRR_MIN_DB = 1e3, 60.0
CMRR_AT_HZ, CMRR_MIN_DB = 50.0, 55.0
HIGHPASS_MAX_HZ = 1.0
STEP_AT_S = record_rules.STEP_AT_S
STEP_SHOWN_S = (-2e-3, 30e-3)
RETURN_BAND_V = record_rules.RETURN_BAND * record_rules.FULL_SCALE_V

# RUNS
CORNER_RUN = "make datasheet: signoff sim signoff/kurvefront.toml ac noise model --corner tt,ss_cold,ff_hot"
REJECT_RUN = "make datasheet: signoff sim signoff/kurvefront.toml reject --corner tt"
RECORD_RUN = ("make records: signoff sim long/kurvefront.toml ecg subhertz offset_step ecg_short "
              "--corner tt,ss_cold,ff_hot")

# FIGURES
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
TALL_IN = 5.2
FOOTER_IN = 0.46
DPI = 100
METADATA = {"Software": None}
PALETTE = 256

RECORD_COLUMNS = ("time", "vod", "voc")
INPUT_COLUMNS = ("time_s", "ecg_v")

plt.rcParams.update({
    "font.size": 8.5,
    "axes.titlesize": 9.5,
    "legend.fontsize": 7.5,
    "axes.grid": True,
    "axes.grid.which": "both",
    "grid.color": "#e4e4e4",
    "grid.linewidth": 0.6,
    "lines.linewidth": 1.2,
    "legend.framealpha": 0.9,
})


class PlotError(Exception):
    pass


# READING

class Table(dict):
    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def read_table(path, columns, positive=False):
    delimiter = "," if path.suffix == ".csv" else None
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: missing") from None
    except IsADirectoryError:
        raise PlotError(f"{path}: is a folder, not a file") from None
    except OSError as error:
        raise PlotError(f"{path}: cannot read it ({error.strerror})") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not text") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    names = [name.strip() for name in lines[0][1].split(delimiter)]
    missing = [name for name in columns if name not in names]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header '{lines[0][1].strip()}'")

    rows = []
    for number, line in lines[1:]:
        fields = line.split(delimiter)
        if len(fields) != len(names):
            raise PlotError(f"{path}: line {number} does not have the header's {len(names)} fields "
                            f"({len(fields)} found)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} holds a field that is not a number") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows of numbers under the header, at least 2 needed")

    values = np.array(rows)
    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number = lines[1 + np.argmin(finite)][0]
        raise PlotError(f"{path}: line {number} holds a value that is not finite")
    axis = values[:, names.index(columns[0])]
    if np.any(np.diff(axis) <= 0):
        number = lines[2 + np.argmax(np.diff(axis) <= 0)][0]
        raise PlotError(f"{path}: {columns[0]} does not increase at line {number}")
    if positive and axis[0] <= 0:
        raise PlotError(f"{path}: {columns[0]} starts at {axis[0]:g}, a log axis needs it above 0")
    return Table(path, {name: values[:, names.index(name)] for name in columns})


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.read = []

    def table(self, *parts, columns, positive=False):
        path = self.folder.joinpath("spec", *parts)
        table = read_table(path, columns, positive)
        self.read.append(path)
        return table

    def figures(self, *parts):
        """The "name = value" lines that a command bench printed into its command.log."""
        path = self.folder.joinpath("spec", *parts, "command.log")
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise PlotError(f"{path}: {error.strerror}") from None
        values = {}
        for line in lines:
            match = re.fullmatch(r"\s*([a-z0-9_]+) = (\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise PlotError(f"{path}: unreadable value in '{line.strip()}'") from None
        self.read.append(path)
        return values

    def sample_numbers(self):
        folder = self.folder / "spec" / "reject"
        numbers = []
        for path in folder.glob("tt_sample_*"):
            if not path.is_dir():
                continue
            match = re.fullmatch(r"tt_sample_([0-9]+)", path.name)
            if not match:
                raise PlotError(f"{path}: a sample folder is named tt_sample_N with N a number")
            numbers.append(int(match.group(1)))
        if not numbers:
            raise PlotError(f"{folder}: no tt_sample_N folders")
        return sorted(numbers)

    def stamp(self):
        values = self.folder / "spec" / "values.csv"
        if values.is_file():
            return f"{utc(values.stat().st_mtime)} (time of spec/values.csv)"
        newest = max(path.stat().st_mtime for path in self.read)
        return f"{utc(newest)} (newest input; spec/values.csv is missing)"


def utc(seconds):
    return datetime.fromtimestamp(seconds, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def value_at(table, column, hertz):
    frequency = table["frequency"]
    if not frequency[0] <= hertz <= frequency[-1]:
        raise PlotError(f"{table.path}: the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz "
                        f"does not reach {hertz:g} Hz")
    return float(np.interp(np.log(hertz), np.log(frequency), table[column]))


# LOADING

def load(arguments):
    corners = Run(arguments.corners)
    reject = Run(arguments.reject)
    records = Run(arguments.records)
    sweep = ("frequency", "gain")
    density = ("frequency", "density")

    data = {
        "gain": {corner: corners.table("ac", corner, "ac_gain.txt", columns=sweep, positive=True)
                 for corner in CORNERS},
        "noise": {corner: (corners.table("noise", corner, "noise_density.txt", columns=density, positive=True),
                           corners.table("model", corner, "model_noise.txt", columns=density, positive=True))
                  for corner in CORNERS},
        "reject": [(number, reject.table("reject", f"tt_sample_{number}", "reject_curves.txt",
                                         columns=("frequency", "psrr_curve", "cmrr_curve"), positive=True))
                   for number in reject.sample_numbers()],
        "ecg": {corner: (records.table("ecg", corner, "record.txt", columns=RECORD_COLUMNS),
                         records.table("ecg", corner, "ecg_input.csv", columns=INPUT_COLUMNS),
                         records.figures("ecg", corner))
                for corner in CORNERS},
        "subhertz": {corner: records.table("subhertz", corner, "subhertz.txt",
                                           columns=("frequency", "gain", "phase"), positive=True)
                     for corner in CORNERS},
        "step": {corner: {direction: records.table("offset_step", corner, f"step_{direction}.txt",
                                                   columns=RECORD_COLUMNS)
                          for direction in ("up", "down")}
                 for corner in CORNERS},
        "short": tuple(records.table("ecg_short", "tt", name, columns=columns)
                       for name, columns in (("record_model.txt", RECORD_COLUMNS),
                                             ("record_channel.txt", RECORD_COLUMNS),
                                             ("ecg_input.csv", INPUT_COLUMNS))),
    }
    return data, {"corners": corners, "reject": reject, "records": records}


# FIGURE FRAME

def new_figure(rows=1, height=HEIGHT_IN):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), sharex=True, layout="constrained",
                                squeeze=False)
    figure.get_layout_engine().set(rect=(0, FOOTER_IN / height, 1, 1 - FOOTER_IN / height))
    return figure, list(axes[:, 0])


def footer(figure, command, source, run):
    text = f"{command}\n{source}\n{run.folder}, run of {run.stamp()}"
    figure.text(0.008, 0.008, text, fontsize=6.3, color="#606060", ha="left", va="bottom", linespacing=1.35)


def corner_handles():
    return [Line2D([], [], color=COLOURS[corner], label=CORNER_NAMES[corner]) for corner in CORNERS]


def hertz_text(hertz):
    for least, scale, prefix in ((1e3, 1e3, "k"), (0.1, 1.0, ""), (1e-4, 1e-3, "m")):
        if hertz >= least:
            return f"{hertz / scale:.3g} {prefix}Hz"
    return f"{hertz * 1e6:.3g} µHz"


def seconds_text(seconds):
    if seconds < 1:
        return f"{1e3 * seconds:.3g} ms"
    return f"{seconds:.0f} s" if seconds >= 1000 else f"{seconds:.3g} s"


# GAIN

def plot_gain(gain, run):
    figure, (axes,) = new_figure()
    inset = axes.inset_axes([0.36, 0.08, 0.36, 0.42])
    for target in (axes, inset):
        target.axhspan(*GAIN_BAND_DB, color=LIMIT_COLOUR, alpha=0.15, lw=0)

    for corner in CORNERS:
        table = gain[corner]
        at_200 = value_at(table, "gain", GAIN_AT_HZ)
        for target in (axes, inset):
            target.semilogx(table["frequency"], table["gain"], color=COLOURS[corner],
                            label=f"{CORNER_NAMES[corner]}: {at_200:.3f} dB at 200 Hz")
            target.plot(GAIN_AT_HZ, at_200, "o", color=COLOURS[corner], ms=4, zorder=3)

    axes.set_xlim(1e-4, 1e7)
    axes.set_ylim(-50, 54)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Channel gain, extracted core, 5 pF on each output")
    handles, _ = axes.get_legend_handles_labels()
    handles.append(plt.Rectangle((0, 0), 1, 1, color=LIMIT_COLOUR, alpha=0.15, lw=0,
                                 label="limit at 200 Hz, 33.5 to 34.3 dB"))
    axes.legend(handles=handles, loc="upper center", ncol=2)

    inset.set_xlim(1, 1e4)
    inset.set_ylim(33.4, 34.4)
    inset.tick_params(labelsize=6.5)
    inset.set_title("passband", fontsize=7, pad=2)
    inset.grid(True, which="both")

    footer(figure, CORNER_RUN, "ac bench on the extracted core", run)
    return figure


# NOISE

def plot_noise(noise, run):
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        schematic, model = noise[corner]
        axes.loglog(schematic["frequency"], 1e9 * schematic["density"], color=COLOURS[corner])
        axes.loglog(model["frequency"], 1e9 * model["density"], color=COLOURS[corner], ls="--")

    axes.set_xlim(min(noise[corner][0]["frequency"][0] for corner in CORNERS),
                  max(noise[corner][0]["frequency"][-1] for corner in CORNERS))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise density")
    handles = corner_handles() + [
        Line2D([], [], color="#808080", label=".noise, schematic OTA, pseudo-resistors noiseless"),
        Line2D([], [], color="#808080", ls="--", label="Verilog-A model, pseudo-resistor shot noise included"),
    ]
    axes.legend(handles=handles, loc="upper right")
    footer(figure, CORNER_RUN, "noise bench on the schematic OTA and model bench on the Verilog-A model", run)
    return figure


# REJECTION

def plot_rejection(samples, run):
    figure, (psrr_axes, cmrr_axes) = new_figure(2, TALL_IN)
    panels = ((psrr_axes, "psrr_curve", "PSRR", PSRR_AT_HZ, PSRR_MIN_DB, ""),
              (cmrr_axes, "cmrr_curve", "CMRR", CMRR_AT_HZ, CMRR_MIN_DB, " (stretch)"))

    for axes, column, name, hertz, limit, stretch in panels:
        worst = None
        for number, table in samples:
            axes.semilogx(table["frequency"], table[column], color=COLOURS["tt"], lw=0.6, alpha=0.55)
            at_limit = value_at(table, column, hertz)
            if worst is None or at_limit < worst[1]:
                worst = (number, at_limit)
        axes.plot(hertz, limit, "^", color=LIMIT_COLOUR, ms=8, zorder=4,
                  label=f"limit: at least {limit:g} dB at {hertz_text(hertz)}{stretch}")
        axes.plot(hertz, worst[1], "o", mfc="none", mec=COLOURS["ff_hot"], ms=6, zorder=4,
                  label=f"worst sample at {hertz_text(hertz)}: {worst[1]:.1f} dB (sample {worst[0]})")
        axes.set_ylabel(f"input-referred {name} (dB)")
        bottom, top = axes.get_ylim()
        axes.set_ylim(min(bottom, limit) - 28, top)
        traces = Line2D([], [], color=COLOURS["tt"], lw=0.6, label=f"{len(samples)} mismatch samples at tt")
        axes.legend(handles=[traces] + axes.get_legend_handles_labels()[0], loc="lower center", ncol=2)

    psrr_axes.set_title("Supply and common-mode rejection under mismatch, extracted core")
    cmrr_axes.set_xlabel("frequency (Hz)")
    command = f"{REJECT_RUN} ({len(samples)} fixed-seed mismatch samples)"
    footer(figure, command, "reject bench on the extracted core", run)
    return figure


# ECG RECORD

def ideal_output(record, source):
    return GAIN * np.interp(record["time"], source["time_s"], source["ecg_v"])


def reference_output(record, source, figures):
    # the input through the model's own gain and high-pass corner, as the ecg bench takes it
    for name in ("gain_db", "fhp_hz"):
        if name not in figures:
            raise PlotError(f"the ecg bench printed no {name}")
    grid, signal = source["time_s"], source["ecg_v"]
    joined = np.union1d(grid, record["time"])
    through = fit.highpass(joined, np.interp(joined, grid, signal), figures["fhp_hz"])
    return 10 ** (figures["gain_db"] / 20) * np.interp(record["time"], joined, through)


def plot_ecg(records, run):
    figure, (output_axes, error_axes) = new_figure(2, TALL_IN)
    for corner in CORNERS:
        record, source, figures = records[corner]
        reference = reference_output(record, source, figures)
        output_axes.plot(record["time"], 1e3 * reference, color=IDEAL_COLOUR, lw=3.0, zorder=1.5)
        output_axes.plot(record["time"], 1e3 * record["vod"], color=COLOURS[corner], lw=0.8)
        error_axes.plot(record["time"], 1e6 * (record["vod"] - reference), color=COLOURS[corner], lw=0.8)

    output_axes.set_ylim(-25, 80)
    output_axes.set_ylabel("differential output (mV)")
    output_axes.set_title("10 s ECG record on the Verilog-A model")
    output_axes.legend(handles=corner_handles() + [Line2D([], [], color=IDEAL_COLOUR, lw=3.0,
                                                          label="input through the model's gain and corner")],
                       loc="upper left", ncol=2)
    error_axes.set_ylabel("output − reference (µV)")
    error_axes.set_xlabel("time (s)")
    error_axes.set_xlim(0, max(records[corner][0]["time"][-1] for corner in CORNERS))
    footer(figure, RECORD_RUN, "ecg bench on the Verilog-A model, fitted at each corner", run)
    return figure


# SUB-HERTZ RESPONSE

def highpass_corner(table):
    # The sweep stops at 100 Hz, so its top point stands in for the gain at 200 Hz as the
    # passband reference; the two differ by hundredths of a dB.
    frequency, gain = table["frequency"], table["gain"]
    level = gain[-1] - 3.0
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        return None
    index = below[-1]
    fraction = (level - gain[index]) / (gain[index + 1] - gain[index])
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + fraction * (high - low))), level


# tt's label goes below its corner, clear of ss_cold's to its left
LABEL_PLACES = {"tt": ((6, -13), "left"), "ss_cold": ((-4, 7), "right"), "ff_hot": ((-4, 7), "right")}


def plot_subhertz(sweeps, run):
    figure, (axes,) = new_figure()
    axes.axvline(HIGHPASS_MAX_HZ, color=LIMIT_COLOUR, lw=1.4, ls="--",
                 label="high-pass limit, at most 1 Hz (stretch)")
    for corner in CORNERS:
        table = sweeps[corner]
        axes.semilogx(table["frequency"], table["gain"], color=COLOURS[corner], label=CORNER_NAMES[corner])
        found = highpass_corner(table)
        if found is None:
            axes.annotate(f"{corner}: no -3 dB point above {hertz_text(table['frequency'][0])}",
                          (table["frequency"][0], table["gain"][0]), xytext=(6, 6), textcoords="offset points",
                          color=COLOURS[corner], fontsize=7.5)
            continue
        hertz, level = found
        axes.plot(hertz, level, "o", color=COLOURS[corner], ms=4.5, zorder=3)
        offset, align = LABEL_PLACES[corner]
        axes.annotate(f"-3 dB at {hertz_text(hertz)}", (hertz, level), xytext=offset, textcoords="offset points",
                      ha=align, color=COLOURS[corner], fontsize=7.5)

    axes.set_xlim(1e-6, 1e2)
    axes.set_ylim(top=46)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Sub-hertz response of the Verilog-A model (-3 dB from the gain at 100 Hz)")
    axes.legend(loc="lower right")
    footer(figure, RECORD_RUN, "subhertz bench on the Verilog-A model, fitted at each corner", run)
    return figure


# OFFSET STEP

def return_time(record):
    try:
        return record_rules.time_to_return(record)
    except fit.FitError as error:
        raise PlotError(f"{record.path}: {error}") from None


def plot_offset_step(steps, run):
    figure, (axes,) = new_figure()
    restore_start = record_rules.RESTORE_DELAY_S
    axes.axvspan(1e3 * restore_start, 1e3 * (restore_start + record_rules.RESTORE_S), color="#ececec", zorder=0)
    for level in (-RETURN_BAND_V, RETURN_BAND_V):
        axes.axhline(1e3 * level, color=LIMIT_COLOUR, lw=1.4, ls="-.")
    handles = []
    for corner in CORNERS:
        returns = []
        for direction, style in (("up", "-"), ("down", "--")):
            record = steps[corner][direction]
            after = record["time"] - STEP_AT_S
            shown = (after >= STEP_SHOWN_S[0]) & (after <= STEP_SHOWN_S[1])
            axes.plot(1e3 * after[shown], 1e3 * record["vod"][shown], color=COLOURS[corner], ls=style, lw=1.0)
            back = return_time(record)
            if back is None:
                returns.append(f"{direction} not back")
                continue
            returns.append(f"{direction} {seconds_text(back)}")
        handles.append(Line2D([], [], color=COLOURS[corner], label=f"{corner}: back {', '.join(returns)}"))

    handles += [
        Line2D([], [], color="#808080", label="+0.3 V step"),
        Line2D([], [], color="#808080", ls="--", label="-0.3 V step"),
        Line2D([], [], color=LIMIT_COLOUR, lw=1.4, ls="-.", label="return band, ±5 mV (1 % of 0.5 V)"),
        Line2D([], [], color="#ececec", lw=6, label="restore held high"),
    ]
    axes.set_yscale("symlog", linthresh=10.0)
    axes.set_xlim(1e3 * STEP_SHOWN_S[0], 1e3 * STEP_SHOWN_S[1])
    axes.set_ylim(-3e3, 3e3)
    axes.set_xlabel("time after the step (ms)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Return after a ±0.3 V step of one electrode's offset, Verilog-A model")
    axes.legend(handles=handles, loc="lower right", fontsize=7)
    footer(figure, RECORD_RUN, "offset_step bench on the Verilog-A model with the restore sequence, fitted at each "
           "corner", run)
    return figure


# ONE BEAT, MODEL AGAINST TRANSISTORS

def plot_ecg_short(short, run):
    model, channel, source = short
    figure, (output_axes, difference_axes) = new_figure(2, TALL_IN)
    colour = COLOURS["tt"]
    output_axes.plot(1e3 * channel["time"], 1e3 * ideal_output(channel, source), color=IDEAL_COLOUR, lw=4.0,
                     label="50 × ECG input")
    output_axes.plot(1e3 * channel["time"], 1e3 * channel["vod"], color=colour, lw=2.2, alpha=0.45,
                     label="transistor channel, extracted core")
    output_axes.plot(1e3 * model["time"], 1e3 * model["vod"], color=colour, lw=0.9, ls="--",
                     label="Verilog-A model")
    output_axes.set_ylabel("differential output (mV)")
    output_axes.set_title("One beat at 120 bpm, tt: Verilog-A model against the transistors")
    output_axes.legend(loc="upper left")

    difference = np.interp(channel["time"], model["time"], model["vod"]) - channel["vod"]
    difference_axes.plot(1e3 * channel["time"], 1e6 * difference, color=colour, lw=0.9)
    difference_axes.set_ylabel("model − transistors (µV)")
    difference_axes.set_xlabel("time (ms)")
    difference_axes.set_xlim(0, 1e3 * channel["time"][-1])
    footer(figure, RECORD_RUN, "ecg_short bench, Verilog-A model and transistor channel with the extracted core",
           run)
    return figure


# WRITING

def save(figure, path):
    # Re-encode as a palette PNG: the antialiased traces of the long records come out near
    # 130 kB in full colour and look the same in 256 colours. Pillow writes no text chunks,
    # so reruns of the same data give the same bytes.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata=METADATA)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(PALETTE, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from existing signoff runs.")
    parser.add_argument("--corners", required=True, help="run of ac, noise and model at the three corners")
    parser.add_argument("--reject", required=True, help="run of reject with its mismatch samples")
    parser.add_argument("--records", required=True, help="run of the long records on the model")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        data, runs = load(arguments)
        plots = [
            ("gain.png", plot_gain, data["gain"], runs["corners"]),
            ("noise.png", plot_noise, data["noise"], runs["corners"]),
            ("rejection.png", plot_rejection, data["reject"], runs["reject"]),
            ("ecg.png", plot_ecg, data["ecg"], runs["records"]),
            ("subhertz.png", plot_subhertz, data["subhertz"], runs["records"]),
            ("offset_step.png", plot_offset_step, data["step"], runs["records"]),
            ("ecg_short.png", plot_ecg_short, data["short"], runs["records"]),
        ]
        figures = [(name, draw(inputs, run)) for name, draw, inputs, run in plots]
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, figure in figures:
            save(figure, out / name)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"plots.py: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
