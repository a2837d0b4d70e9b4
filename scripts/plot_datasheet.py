#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   datasheet plots from sign-off and model runs
# ----------------------------------------------------------------------------
"""Draws the datasheet's PNG plots.

    plot_datasheet.py [--run SPEC_DIR] [--model-codes FILE] [--out DIR] [PLOT ...]

PLOT is transfer, offset or spectrum, all three by default. Every input of
the chosen plots is read before anything is drawn, and a missing or garbled
input ends the script with no picture written.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import linearity  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("tt", "slow", "fast")
PLOTS = ("transfer", "offset", "spectrum")
DEFAULT_RUN = os.path.join("build", "signoff", "adc", "spec")
DEFAULT_MODEL_CODES = os.path.join("build", "model", "sine_codes.txt")
LIMITS = os.path.join(ROOT, "signoff", "adc.limits.toml")
SAMPLE_RATE = 1e6
OFFSET_LINE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")

STYLE = {
    "tt":   {"color": "#202020", "marker": "o"},
    "slow": {"color": "#2050c0", "marker": "s"},
    "fast": {"color": "#c03020", "marker": "^"},
}


class PlotError(ValueError):
    pass


# ============================================================================
# Sign-off run folder
# ============================================================================

def read_values(spec_dir):
    """Figures of values.csv, keyed by (row, corner), in file order."""
    path = os.path.join(spec_dir, "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"no {path}, so the run did not finish")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0][:4]] != ["row", "where", "value", "unit"]:
        raise PlotError(f"{path}: the header is not 'row,where,value,unit,...'")

    values = {}
    for number, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) < 4:
            raise PlotError(f"{path} line {number}: {len(fields)} fields, at least 4 expected")
        try:
            value = float(fields[2])
        except ValueError:
            raise PlotError(f"{path} line {number}: not a number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: not finite: {fields[2]!r}")
        corner = fields[1].split(",", 1)[0].strip()
        values.setdefault((fields[0].strip(), corner), []).append(value)
    return values


def need_figure(values, row, corner, spec_dir):
    if (row, corner) not in values:
        raise PlotError(f"{spec_dir}: values.csv has no {row} figure at {corner}, "
                        f"so that run gave no value")
    return values[(row, corner)]


def read_transfer(spec_dir, values):
    """The converter's (volts, code) points at each corner."""
    points = {}
    for corner in CORNERS:
        need_figure(values, "converter_inl", corner, spec_dir)
        path = os.path.join(spec_dir, "converter", corner, "codes.txt")
        if not os.path.isfile(path):
            raise PlotError(f"no {path}")
        with open(path) as handle:
            try:
                points[corner] = linearity.read_points(handle.read())
            except linearity.LinearityError as error:
                raise PlotError(f"{path}: {error}") from None
    return points


def read_offset_log(path):
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = OFFSET_LINE.match(line.strip())
            if match:
                found.append(match.group(1))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} 'offset_mv = X' lines, exactly 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: not a number: offset_mv = {found[0]}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: not finite: offset_mv = {found[0]}")
    return value


def read_offsets(spec_dir, values):
    """Offset samples in mV and the run's 3-sigma band at each corner."""
    bench = os.path.join(spec_dir, "comparator_offset")
    if not os.path.isdir(bench):
        raise PlotError(f"no {bench}")
    numbers = {corner: [] for corner in CORNERS}
    for name in os.listdir(bench):
        match = SAMPLE_FOLDER.match(name)
        if match and match.group(1) in numbers:
            numbers[match.group(1)].append(int(match.group(2)))

    offsets = {}
    for corner in CORNERS:
        band = need_figure(values, "comparator_offset", corner, spec_dir)
        if len(band) != 2:
            raise PlotError(f"{spec_dir}: values.csv has {len(band)} comparator_offset "
                            f"figures at {corner}, 2 (the 3-sigma band) expected")
        found = sorted(numbers[corner])
        if not found:
            raise PlotError(f"{bench}: no {corner}_sample_N folder")
        if found != list(range(1, len(found) + 1)):
            raise PlotError(f"{bench}: {corner} samples are numbered {found}, not 1 to {len(found)}")
        samples = [read_offset_log(os.path.join(bench, f"{corner}_sample_{n}", "command.log"))
                   for n in found]
        offsets[corner] = (samples, (min(band), max(band)))
    return offsets


def offset_limits():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for row in limits.get("spec", []):
        if row.get("name") == "comparator_offset":
            return row["min"], row["max"]
    raise PlotError(f"{LIMITS} has no comparator_offset row")


# ============================================================================
# Model record
# ============================================================================

def read_model_codes(path):
    """Codes of the model's sine record and their spectrum."""
    if not os.path.isfile(path):
        raise PlotError(f"no model sine record {path} "
                        f"(model/run_model.py sine --params FILE --seed N --out {path})")
    with open(path) as handle:
        try:
            codes = spectrum.read_codes(handle.read())
            return codes, spectrum.power_spectrum(codes), spectrum.analyse(codes)
        except spectrum.SpectrumError as error:
            raise PlotError(f"{path}: {error}") from None


# ============================================================================
# Drawing
# ============================================================================

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "#d8d8d8",
                         "grid.linewidth": 0.5, "lines.linewidth": 0.8})
    return plt


def save(figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "scripts/plot_datasheet.py",
                                            "Source": source})


def draw_transfer(plt, points, path, source):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    span = [-0.8, 0.8]
    upper.plot(span, [linearity.CODE_CENTRE + v / linearity.LSB_VOLTS for v in span],
               color="#909090", linestyle="--", label="ideal")
    width = 0.012
    for index, corner in enumerate(CORNERS):
        volts = [v for v, _ in points[corner]]
        codes = [c for _, c in points[corner]]
        intercept, slope = linearity.best_fit(points[corner])
        errors = [c - (intercept + slope * v) for v, c in points[corner]]
        upper.plot(volts, codes, linestyle="none", markersize=4, markerfacecolor="none",
                   label=corner, **STYLE[corner])
        shift = (index - 1) * width
        lower.bar([v + shift for v in volts], errors, width=width,
                  color=STYLE[corner]["color"], label=corner)
    upper.set_ylabel("code")
    upper.set_ylim(0, 1023)
    upper.legend(loc="upper left", frameon=False)
    lower.axhline(0.0, color="#606060", linewidth=0.6)
    lower.set_xlabel("differential input (V)")
    lower.set_ylabel("error from best-fit line (LSB)")
    limit = max(1.0, max(abs(lower.get_ylim()[0]), abs(lower.get_ylim()[1])))
    lower.set_ylim(-limit, limit)
    lower.legend(loc="upper left", frameon=False, ncol=3)
    save(figure, path, source)
    plt.close(figure)


def draw_offset(plt, offsets, limits, path, source):
    figure, axes = plt.subplots(figsize=(5.0, 3.2))
    for index, corner in enumerate(CORNERS):
        samples, (low, high) = offsets[corner]
        count = len(samples)
        spread = [index + 0.3 * (n / max(count - 1, 1) - 0.5) for n in range(count)]
        axes.plot(spread, samples, linestyle="none", markersize=3.5, **STYLE[corner])
        axes.plot([index - 0.2, index + 0.2], [low, low], color=STYLE[corner]["color"], linewidth=1.4)
        axes.plot([index - 0.2, index + 0.2], [high, high], color=STYLE[corner]["color"], linewidth=1.4)
    for limit in limits:
        axes.axhline(limit, color="#909090", linestyle="--")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels([f"{corner}\n{len(offsets[corner][0])} samples" for corner in CORNERS])
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylabel("comparator offset (mV)")
    axes.set_title("samples (dots), mean and 3 sigma (bars), limit (dashed)", fontsize=8)
    save(figure, path, source)
    plt.close(figure)


def draw_spectrum(plt, codes, powers, result, path, source):
    count = len(codes)
    full_scale = 20.0 * math.log10(spectrum.FULL_SCALE)
    floor = 1e-30
    bins = range(1, len(powers))
    frequencies = [SAMPLE_RATE * k / count / 1e3 for k in bins]
    levels = [10.0 * math.log10(max(2.0 * powers[k], floor)) - full_scale for k in bins]

    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    axes.plot(frequencies, levels, color="#202020", linewidth=0.5)
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(max(min(levels), -160.0) - 5.0, 5.0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{count} samples, SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=8)
    save(figure, path, source)
    plt.close(figure)


# ============================================================================
# Command line
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's PNG plots.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help="transfer, offset or spectrum (default all)")
    parser.add_argument("--run", default=DEFAULT_RUN, help="sign-off run folder (spec)")
    parser.add_argument("--model-codes", default=DEFAULT_MODEL_CODES,
                        help="the model's sine record, one code a line")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv[1:])
    unknown = [plot for plot in args.plots if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}, choose from {', '.join(PLOTS)}")
    chosen = [plot for plot in PLOTS if plot in args.plots] or list(PLOTS)

    try:
        if {"transfer", "offset"} & set(chosen):
            if not os.path.isdir(args.run):
                raise PlotError(f"no sign-off run folder {args.run}")
            values = read_values(args.run)
        inputs = {}
        if "transfer" in chosen:
            inputs["transfer"] = read_transfer(args.run, values)
        if "offset" in chosen:
            inputs["offset"] = (read_offsets(args.run, values), offset_limits())
        if "spectrum" in chosen:
            inputs["spectrum"] = read_model_codes(args.model_codes)

        plt = pyplot()
        os.makedirs(args.out, exist_ok=True)
        written = []
        for plot in chosen:
            if plot == "transfer":
                path = os.path.join(args.out, "converter_transfer.png")
                draw_transfer(plt, inputs["transfer"], path, args.run)
            elif plot == "offset":
                path = os.path.join(args.out, "comparator_offset.png")
                draw_offset(plt, *inputs["offset"], path, args.run)
            else:
                path = os.path.join(args.out, "model_spectrum.png")
                draw_spectrum(plt, *inputs["spectrum"], path, args.model_codes)
            written.append(path)
    except (OSError, KeyError, tomllib.TOMLDecodeError, PlotError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plot_datasheet: wrote {path} ({os.path.getsize(path)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
