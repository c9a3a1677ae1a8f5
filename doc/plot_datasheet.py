#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the spec folder of a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import revtap_model

DOC = ROOT / "doc"
DEFAULT_SPEC = ROOT / "build" / "signoff" / "revtap" / "spec"
FULL_SCALE_CODES = revtap_model.CODES / 2
SAMPLE_RATE = 1 / revtap_model.FRAME_TIME
SIZE = (9, 5)
DPI = 100

# without a Software entry the PNGs are byte-identical between runs of the same data
PNG_METADATA = {"Software": None}


class PlotError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise PlotError(f"no file at {path}")
    return path.read_text(errors="replace")


def read_table(path, columns):
    text = read_text(path)
    if not text.strip():
        raise PlotError(f"{path} is empty")
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise PlotError(f"{path} does not hold {columns} finite columns")
    return text.splitlines()[0], table


def run_name(folder):
    corner, _, sample = folder.name.partition("_sample_")
    return f"{corner}, sample {sample}" if sample else corner


def model_runs(spec):
    folder = spec / "model"
    if not folder.is_dir():
        raise PlotError(f"no model runs in {folder}")
    names = ["dnl_lsb", "inl_lsb", "sndr_db", "sfdr_db", "enob"]
    runs = []
    for run in sorted(folder.iterdir()):
        if run.is_dir():
            found = measure.figures(read_text(run / "command.log"))
            runs.append((run, dict(zip(names, measure.pick(found, names)))))
    if not runs:
        raise PlotError(f"{folder} holds no run")
    return runs


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata=PNG_METADATA)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def largest_dnl(runs):
    run, printed = max(runs, key=lambda item: item[1]["dnl_lsb"])
    _, table = read_table(run / "linearity.csv", 3)
    return run, printed, table.T


def plot_dnl_inl(run, printed, columns):
    codes, dnl, inl = columns
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(codes, dnl, lw=0.6, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, lw=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, revtap_model.CODES - 1)
    for axes in (top, bottom):
        axes.axhline(0, color="0.5", lw=0.5)
        axes.grid(alpha=0.3)
    top.set_title(f"Error model, {run_name(run)} (largest |DNL| of the runs): "
                  f"|DNL| {printed['dnl_lsb']:.3f} LSB, |INL| {printed['inl_lsb']:.3f} LSB")
    figure.tight_layout()
    save(figure, "datasheet_dnl_inl.png")


def lowest_sndr(runs):
    run, printed = min(runs, key=lambda item: item[1]["sndr_db"])
    path = run / "sine_codes.csv"
    header, table = read_table(path, 1)
    codes = table[:, 0]
    try:
        frequency = float(header.split()[2])
    except (IndexError, ValueError):
        raise PlotError(f"{path} names no signal frequency in its first line") from None
    signal_bin = round(frequency * len(codes) / SAMPLE_RATE)

    # the printed figures must come from this record
    sndr, sfdr, _ = revtap_model.spectrum_figures(codes, signal_bin)
    if abs(sndr - printed["sndr_db"]) > 0.01 or abs(sfdr - printed["sfdr_db"]) > 0.01:
        raise PlotError(f"{path} gives SNDR {sndr:.2f} dB and SFDR {sfdr:.2f} dB, "
                        f"not the {printed['sndr_db']:.2f} and {printed['sfdr_db']:.2f} dB of its log")
    return run, printed, codes, frequency


def plot_spectrum(run, printed, codes, frequency):
    samples = len(codes)
    magnitude = np.abs(np.fft.rfft(codes - codes.mean())) / (FULL_SCALE_CODES * samples / 2)
    level = 20 * np.log10(np.maximum(magnitude, 1e-12))
    kilohertz = np.arange(len(level)) * SAMPLE_RATE / samples / 1e3

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(kilohertz[1:], level[1:], lw=0.5, color="tab:blue")
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.grid(alpha=0.3)
    axes.set_title(f"Error model, {run_name(run)} (lowest SNDR of the runs), {samples} samples, "
                   f"{frequency / 1e3:.2f} kHz at -1 dBFS\n"
                   f"SNDR {printed['sndr_db']:.2f} dB, SFDR {printed['sfdr_db']:.2f} dB, "
                   f"ENOB {printed['enob']:.2f} bits")
    figure.tight_layout()
    save(figure, "datasheet_spectrum.png")


def typical_dc_codes(spec):
    log = spec / "linearity" / "typical" / "run.log"
    return measure.codes_of(measure.figures(read_text(log)), [f"code{k}" for k in range(measure.FRAMES)])


def plot_dc_codes(codes):
    inputs = measure.linearity_inputs()
    result = measure.linearity(codes, inputs)
    offset, slope = measure.line_fit(inputs, codes)
    line = [offset + slope * x for x in inputs]
    error = [code - fitted for code, fitted in zip(codes, line)]
    span = max(1.0, 1.2 * max(abs(value) for value in error))

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(inputs, line, color="0.5", lw=0.8, label="fitted line")
    left.plot(inputs, codes, "o", color="tab:blue", label="code")
    left.set_xlabel("differential input (V)")
    left.set_ylabel("code")
    left.legend(loc="upper left")
    right.axhline(0, color="0.5", lw=0.5)
    right.plot(inputs, error, "o-", color="tab:red", lw=0.8)
    right.set_ylim(-span, span)
    right.set_xlabel("differential input (V)")
    right.set_ylabel("code less fitted line (LSB)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Linearity bench, typical, transistors with the extracted core, no mismatch\n"
                    f"gain {slope:.1f} codes/V, offset {result['offset_lsb']:+.2f} LSB, "
                    f"largest fit error {result['fit_error_lsb']:.2f} LSB")
    figure.tight_layout()
    save(figure, "datasheet_dc_codes.png")


LOOP_CASES = (("0db", "0 dB"), ("6db", "6 dB"), ("12db", "12 dB"), ("common", "common mode"))


def pga_loop_gain(spec):
    folder = spec / "pga_loop" / "typical"
    margins = measure.figures(read_text(folder / "run.log"))
    curves = []
    for case, label in LOOP_CASES:
        path = folder / f"loop_{case}_track.data"
        lines = read_text(path).split("\n")
        try:
            table = np.loadtxt(lines[1:], ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path} is not a table of numbers: {error}") from None
        if table.shape[0] < 10 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
            raise PlotError(f"{path} does not hold frequency, gain and phase")
        (margin,) = measure.pick(margins, [f"margin_{case}_track_deg"])
        curves.append((label, margin, table.T))
    return curves


def plot_pga_loop(curves):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, margin, (frequency, gain_db, phase) in curves:
        top.semilogx(frequency, gain_db, lw=0.9, label=f"{label}, margin {margin:.1f} deg")
        bottom.semilogx(frequency, phase, lw=0.9)
    top.axhline(0, color="0.5", lw=0.5)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left", fontsize="small")
    bottom.axhline(-180, color="0.5", lw=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
    top.set_title("PGA loop gain by double injection, typical, extracted PGA, sampler and arrays in track")
    figure.tight_layout()
    save(figure, "datasheet_pga_loop.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", type=Path, default=DEFAULT_SPEC,
                        help="spec folder with a folder a bench (default build/signoff/revtap/spec)")
    parser.add_argument("--linearity-spec", type=Path,
                        help="spec folder that holds the linearity bench, if not the first")
    parser.add_argument("--pga-spec", type=Path,
                        help="spec folder that holds the pga_loop bench, if not the first")
    options = parser.parse_args(arguments)
    try:
        if not options.spec.is_dir():
            raise PlotError(f"no spec folder at {options.spec}")

        # every input is read before the first plot is written
        runs = model_runs(options.spec)
        dnl_run = largest_dnl(runs)
        sndr_run = lowest_sndr(runs)
        dc_codes = typical_dc_codes(options.linearity_spec or options.spec)
        loop_curves = pga_loop_gain(options.pga_spec or options.spec)

        plot_dnl_inl(*dnl_run)
        plot_spectrum(*sndr_run)
        plot_dc_codes(dc_codes)
        plot_pga_loop(loop_curves)
    except (PlotError, measure.MeasureError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
