#!/usr/bin/env python3
import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

TONE = 27e9
BAND = (24e9, 30e9)
HV_RATING = 3.63
SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


class ReadError(Exception):
    pass


# READERS
def run_folder(benches, corner):
    for bench in benches:
        folder = Path(bench) / corner
        if folder.is_dir():
            return folder
    raise ReadError(f"no run folder {corner} under {', '.join(str(b) for b in benches)}")


# Titles say what the run simulated, from the cell netlist that signoff wrote
def netlist(folders):
    kinds = set()
    for folder in folders:
        text = read_text(Path(folder) / "cells.spice")
        drawn = all(f"* {cell}, extracted" in text for cell in ("rx_cell", "tx_cell"))
        kinds.add("extracted core" if drawn else "schematic")
    return " and ".join(sorted(kinds))


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error.strerror}")
    if not text.endswith("\n"):
        raise ReadError(f"{path} does not end with a line end (truncated)")
    return text


def figures(path):
    values = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ReadError(f"{path}: {match.group(1)} is not finite")
            values[match.group(1)] = value
    return values


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise ReadError(f"{path} has no '{name} = ...' line")
    return values[name]


# The sweep that a deck asked for, so that a file cut at a row boundary fails
def sweep(deck):
    match = re.search(r"^\s*sp\s+lin\s+(\d+)\s+(\S+)\s+(\S+)", read_text(deck), re.M)
    if not match:
        raise ReadError(f"{deck} has no 'sp lin' analysis")
    return int(match.group(1)), float(match.group(2)), float(match.group(3))


def read_s2p(path, deck):
    points, start, stop = sweep(deck)
    scales = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    option = None
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise ReadError(f"{path} line {number}: second option line")
            tokens = line[1:].lower().split()
            option = {"scale": 1e9, "format": "ma", "z0": 50.0}
            for i, token in enumerate(tokens):
                if token in scales:
                    option["scale"] = scales[token]
                elif token in ("ri", "ma", "db"):
                    option["format"] = token
                elif token == "r":
                    option["z0"] = float(tokens[i + 1])
            continue
        if option is None:
            raise ReadError(f"{path} line {number}: data before the option line")
        fields = line.split()
        if len(fields) != 9:
            raise ReadError(f"{path} line {number}: {len(fields)} fields, a 2-port row has 9")
        rows.append([float(field) for field in fields])
    if option is None or len(rows) < 2:
        raise ReadError(f"{path}: no option line or fewer than two rows")
    data = np.array(rows)
    freq = data[:, 0] * option["scale"]
    if len(freq) != points or not np.allclose(freq[[0, -1]], [start, stop], rtol=1e-6):
        raise ReadError(f"{path} holds {len(freq)} points from {freq[0]:.6g} to {freq[-1]:.6g} Hz, "
                        f"{deck} asked for {points} from {start:.6g} to {stop:.6g} Hz")
    a, b = data[:, 1::2], data[:, 2::2]
    if option["format"] == "ri":
        s = a + 1j * b
    else:
        magnitude = 10 ** (a / 20) if option["format"] == "db" else a
        s = magnitude * np.exp(1j * np.radians(b))
    return freq, {"S11": s[:, 0], "S21": s[:, 1], "S12": s[:, 2], "S22": s[:, 3]}


def loss_db(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise ReadError(f"{what} is exactly zero somewhere")
    return -20 * np.log10(magnitude)


# ngspice wrdata, a time column before every vector
def read_wrdata(path, count, stop):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ReadError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 * count:
        raise ReadError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    time = data[:, 0]
    if np.any(np.abs(data[:, 0::2] - time[:, None]) > 1e-18 + 1e-9 * np.abs(time[:, None])):
        raise ReadError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise ReadError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-9):
        raise ReadError(f"{path} ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def tone(times, values, t0, t1, samples_per_period=64):
    periods = round((t1 - t0) * TONE)
    grid = np.linspace(t0, t1, periods * samples_per_period, endpoint=False)
    wave = np.interp(grid, times, values)
    phasor = 2 * np.mean(wave * np.exp(-2j * np.pi * TONE * grid))
    return abs(phasor)


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 2 / 50 / 1e-3)


def read_vcd(path, names):
    text = read_text(path)
    header, _, body = text.partition("$enddefinitions")
    if not body:
        raise ReadError(f"{path} has no $enddefinitions")
    timescale = re.search(r"\$timescale\s+(\S+)\s*\$end", header)
    if not timescale or timescale.group(1) != "1ps":
        raise ReadError(f"{path}: timescale is not 1ps")
    scope = []
    codes = {}
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, fields = token.group(1), token.group(2).split()
        if kind == "scope":
            scope.append(fields[1])
        elif kind == "upscope":
            scope.pop()
        else:
            full = ".".join(scope + [fields[3]])
            if full in names:
                codes[fields[2]] = full
    missing = set(names) - set(codes.values())
    if missing:
        raise ReadError(f"{path} has no signal {', '.join(sorted(missing))}")
    changes = {name: [] for name in names}
    time = None
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            time = int(line[1:])
            continue
        if line[0] in "bB":
            value, code = line[1:].split()
        else:
            value, code = line[0], line[1:]
        if code in codes:
            if time is None:
                raise ReadError(f"{path}: a value change before the first time stamp")
            number = int(value, 2) if re.fullmatch(r"[01]+", value) else None
            changes[codes[code]].append((time * 1e-12, number))
    return changes, time * 1e-12


def steps(changes, end):
    times = [t for t, _ in changes] + [end]
    values = [v for _, v in changes]
    return np.array(times), values


# PLOTS
def save(figure_handle, out, name):
    path = Path(out) / name
    figure_handle.tight_layout()
    buffer = io.BytesIO()
    figure_handle.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure_handle)

    # A 128-colour palette keeps each committed plot under about 20 kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_receive_codes(benches, corner):
    folder = run_folder(benches, corner)
    code_cal = int(figure(folder / "command.log", "code_cal"))
    figure_handle, (wide_axis, near_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI,
                                                         gridspec_kw={"width_ratios": [3, 2]})

    wide_files = sorted(folder.glob("wide[0-7]"))
    if not wide_files:
        raise ReadError(f"{folder} has no wide sweep (wide0 to wide7)")
    for path in wide_files:
        freq, s = read_s2p(path, folder / "wide.sp")
        wide_axis.plot(freq / 1e9, loss_db(s["S21"], path), label=f"code {path.name[4:]}")
    freq, s = read_s2p(folder / "final_rx.s2p", folder / "final_rx.sp")
    wide_axis.plot(freq / 1e9, loss_db(s["S21"], "final_rx S21"), "k.", ms=3,
                   label=f"final, code {code_cal}")
    wide_axis.axvspan(*(f / 1e9 for f in BAND), color="0.92", zorder=0)
    wide_axis.set_ylim(0, 20)
    wide_axis.set_xlabel("frequency (GHz)")
    wide_axis.set_ylabel("receive loss, ant to rx (dB)")
    wide_axis.legend(fontsize=7)

    for code in range(8):
        freq, s = read_s2p(folder / f"near{code}", folder / "sweep.sp")
        near_axis.plot(freq / 1e9, loss_db(s["S21"], f"near{code} S21"), "o-", ms=3,
                       lw=2 if code == code_cal else 1, label=str(code))
    near_axis.set_xlabel("frequency (GHz)")
    near_axis.legend(title="code", fontsize=7, title_fontsize=7, ncol=2)
    figure_handle.suptitle(f"Receive loss per code, {corner}, {netlist([folder])}", fontsize=10)
    return figure_handle, "receive_loss_codes.png"


def plot_isolation(benches, corners):
    figure_handle, (iso_axis, rl_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    folders = [run_folder(benches, corner) for corner in corners]
    for corner, folder in zip(corners, folders):
        code_cal = int(figure(folder / "command.log", "code_cal"))
        colour = COLOURS.get(corner)
        freq, s = read_s2p(folder / "final_iso.s2p", folder / "final_iso.sp")
        iso_axis.plot(freq / 1e9, loss_db(s["S21"], f"{corner} final_iso S21"), color=colour,
                      label=f"{corner}, code {code_cal}")
        freq, s = read_s2p(folder / "final_rx.s2p", folder / "final_rx.sp")
        rl_axis.plot(freq / 1e9, loss_db(s["S11"], f"{corner} final_rx S11"), color=colour,
                     label=f"{corner} receive")
        freq, s = read_s2p(folder / "final_tx.s2p", folder / "final_tx.sp")
        rl_axis.plot(freq / 1e9, loss_db(s["S11"], f"{corner} final_tx S11"), "--", color=colour,
                     label=f"{corner} transmit")
    iso_axis.axhline(20, color="k", lw=0.8, ls=":")
    iso_axis.set_ylabel("isolation ant to rx, transmit state (dB)")
    rl_axis.axhline(10, color="k", lw=0.8, ls=":")
    rl_axis.set_ylabel("antenna return loss (dB)")
    for axis in (iso_axis, rl_axis):
        axis.set_xlabel("frequency (GHz)")
        axis.legend(fontsize=6)
    figure_handle.suptitle(f"Isolation and antenna return loss at the calibrated code, "
                           f"{', '.join(corners)}, {netlist(folders)}", fontsize=9)
    return figure_handle, "isolation_return_loss.png"


def transmit_sweep(folder):
    step = 2e-9
    levels = list(range(0, 30, 2))
    stop = step * len(levels)
    times, (amp, ant) = read_wrdata(folder / "p1db_ports.dat", 2, stop)
    names = ["t1", "t1.g1", "t1.mid", "t1.g2", "acgt1", "t2", "t2.g1", "t2.mid", "t2.g2", "acgt2",
             "t1.x0", "t1.x1", "t1.x2", "t2.x0", "t2.x1", "t2.x2", "tb0", "tb1", "tb2"]
    stress_times, columns = read_wrdata(folder / "p1db_stress.dat", len(names), stop)
    node = dict(zip(names, columns))
    node["vss"] = np.zeros_like(stress_times)

    # drain, gate, source of every hv device, as in bench/p1db_post.tcl
    devices = []
    for cell in ("t1", "t2"):
        devices.append((cell, f"{cell}.g1", f"{cell}.mid"))
        devices.append((f"{cell}.mid", f"{cell}.g2", f"acg{cell}"))
        for bit in range(3):
            devices.append((f"{cell}.x{bit}", f"tb{bit}", "vss"))

    pin, pout, stress = [], [], []
    for index in range(len(levels)):
        t1 = (index + 1) * step
        t0 = t1 - 27 / TONE
        pin.append(dbm(np.interp((t0 + t1) / 2, times, amp) / 2))
        pout.append(dbm(tone(times, ant, t0, t1)))
        inside = (stress_times >= t1 - 1e-9) & (stress_times <= t1)
        worst = 0.0
        for drain, gate, source in devices:
            for a, b in ((gate, source), (gate, drain), (drain, source)):
                worst = max(worst, float(np.max(np.abs(node[a][inside] - node[b][inside]))))
        stress.append(worst)
    return np.array(pin), np.array(pout), np.array(stress)


def plot_transmit(benches, corners):
    figure_handle, power_axis = plt.subplots(figsize=SIZE, dpi=DPI)
    stress_axis = power_axis.twinx()
    folders = [run_folder(benches, corner) for corner in corners]
    for corner, folder in zip(corners, folders):
        rating = figure(folder / "post.log", "tx_power_rating_dbm")
        pin, pout, stress = transmit_sweep(folder)
        colour = COLOURS.get(corner)
        power_axis.plot(pin, pout, "o-", ms=3, color=colour, label=f"{corner} output")
        power_axis.plot(pin, pin + (pout[:3] - pin[:3]).mean(), ":", color=colour, lw=0.8)
        stress_axis.plot(pin, stress, "s--", ms=3, color=colour,
                         label=f"{corner} hv stress, rating {rating:.1f} dBm")
    stress_axis.axhline(HV_RATING, color="k", lw=0.8, ls=":")
    power_axis.set_xlabel("available input power at tx, 27 GHz (dBm)")
    power_axis.set_ylabel("output power at ant (dBm)")
    stress_axis.set_ylabel("peak hv stress, gs, gd or ds (V)")
    lines = power_axis.get_legend_handles_labels()
    more = stress_axis.get_legend_handles_labels()
    power_axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="upper left")
    power_axis.set_title(f"Transmit state, code 4, {', '.join(corners)}, {netlist(folders)}\n"
                         "dotted: small-signal gain, 3.63 V rating", fontsize=9)
    return figure_handle, "transmit_power_stress.png"


def envelope(times, values, start, stop):
    periods = int((stop - start) * TONE)
    centres, amplitudes = [], []
    for k in range(periods):
        t0 = start + k / TONE
        centres.append(t0 + 0.5 / TONE)
        amplitudes.append(tone(times, values, t0, t0 + 1 / TONE, 32))
    return np.array(centres), np.array(amplitudes)


def slowest(benches):
    settle = {}
    for bench in benches:
        if not Path(bench).is_dir():
            raise ReadError(f"no settle bench folder {bench}")
        for folder in sorted(Path(bench).iterdir()):
            if folder.is_dir() and folder.name not in settle:
                settle[folder.name] = figure(folder / "post.log", "settle_ns")
    if not settle:
        raise ReadError(f"no settle run folders under {', '.join(str(b) for b in benches)}")
    return max(settle, key=settle.get)


def plot_settle(benches, corners):
    final_windows = 40
    figure_handle, (tx_axis, rx_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    folders = [run_folder(benches, corner) for corner in corners]
    for corner, folder in zip(corners, folders):
        logged = figures(folder / "post.log")
        for name in ("settle_tx_ns", "settle_rx_ns"):
            if name not in logged:
                raise ReadError(f"{folder / 'post.log'} has no '{name} = ...' line")
        times, (control, rx, tx) = read_wrdata(folder / "settle.dat", 3, 160e-9)
        level = control.max() / 2
        above = control > level
        rise = times[np.argmax(above)]
        fall = times[np.argmax(~above & (times > rise))]
        if not rise or fall <= rise:
            raise ReadError(f"{folder / 'settle.dat'}: tx_en has no rising and falling edge")
        colour = COLOURS.get(corner)
        for axis, values, edge, stop, name, path in (
                (tx_axis, tx, rise, fall, "settle_tx_ns", "tx"),
                (rx_axis, rx, fall, times[-1], "settle_rx_ns", "rx")):
            centres, amplitudes = envelope(times, values, edge, stop)
            final = amplitudes[-final_windows:].mean()
            axis.plot((centres - edge) * 1e9, 20 * np.log10(amplitudes / final), color=colour,
                      label=f"{corner}, {logged[name]:.1f} ns")
    for axis, title in ((tx_axis, "ant to tx after tx_en rises"), (rx_axis, "ant to rx after tx_en falls")):
        axis.axhspan(-0.5, 0.5, color="0.9", zorder=0)
        axis.axvline(50, color="k", lw=0.8, ls=":")
        axis.set_ylim(-6, 2)
        axis.set_xlabel("time after the edge (ns)")
        axis.set_title(title, fontsize=8)
        axis.legend(fontsize=7, loc="lower right")
    tx_axis.set_ylabel("envelope against its final value (dB)")
    figure_handle.suptitle(f"Settling, {', '.join(corners)}, {netlist(folders)}", fontsize=10)
    return figure_handle, "settle_envelope.png"


def plot_calibration(benches, corner):
    folder = run_folder(benches, corner)
    top = "zaptrel_cal_cosim.dut."
    names = [top + name for name in ("thr", "code_rx", "busy", "done", "err")]
    changes, end = read_vcd(folder / "calibration.vcd", names)
    for name in names:
        if not changes[name] or any(value is None for _, value in changes[name][1:]):
            raise ReadError(f"{folder / 'calibration.vcd'}: {name} has no value or stays unknown")

    def edges(name, value):
        return [t for t, v in changes[top + name] if v == value]

    busy_rise, done_rise = edges("busy", 1), edges("done", 1)
    if not busy_rise or not done_rise:
        raise ReadError(f"{folder / 'calibration.vcd'}: busy or done never rises")
    err = changes[top + "err"][-1][1]

    figure_handle, thr_axis = plt.subplots(figsize=SIZE, dpi=DPI)
    code_axis = thr_axis.twinx()
    for axis, name, colour, label in ((thr_axis, "thr", "tab:blue", "thr"),
                                      (code_axis, "code_rx", "tab:orange", "code_rx")):
        times, values = steps([c for c in changes[top + name] if c[1] is not None], end)
        axis.stairs(values, times * 1e9, baseline=None, color=colour, label=label)
    thr_axis.axvspan(busy_rise[0] * 1e9, done_rise[0] * 1e9, color="0.93", zorder=0)
    thr_axis.axvline(done_rise[0] * 1e9, color="k", lw=0.8, ls="--")
    thr_axis.text(done_rise[0] * 1e9, 2, f" done, err={err}", fontsize=8)
    thr_axis.set_xlim(0, end * 1e9)
    thr_axis.set_ylim(0, 127)
    code_axis.set_ylim(-0.5, 7.5)
    thr_axis.set_xlabel("time (ns), busy shaded")
    thr_axis.set_ylabel("thr (tap)", color="tab:blue")
    code_axis.set_ylabel("code_rx", color="tab:orange")
    thr_axis.set_title(f"Calibration, {corner}, {netlist([folder])}, zaptrel_cal in co-simulation", fontsize=10)
    return figure_handle, "calibration_trace.png"


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders")
    parser.add_argument("--spec", default="build/signoff/zaptrel/spec",
                        help="folder holding calibrate/, p1db/ and settle/")
    parser.add_argument("--calibrate", action="append", help="calibrate bench folder (repeatable)")
    parser.add_argument("--p1db", action="append", help="p1db bench folder (repeatable)")
    parser.add_argument("--settle", action="append", help="settle bench folder (repeatable)")
    parser.add_argument("--corner", default="tt", help="corner of the code and calibration plots")
    parser.add_argument("--iso-corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--tx-corners", default="ss_hot,ff_cold")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()

    spec = Path(args.spec)
    calibrate = args.calibrate or [spec / "calibrate"]
    p1db = args.p1db or [spec / "p1db"]
    settle = args.settle or [spec / "settle"]
    Path(args.out).mkdir(parents=True, exist_ok=True)

    # Every plot is drawn before any is written, so that a failing read
    # leaves the previous set in place.
    try:
        corners = [args.corner]
        worst = slowest(settle)
        if worst != args.corner:
            corners.append(worst)
        plots = [
            plot_receive_codes(calibrate, args.corner),
            plot_isolation(calibrate, args.iso_corners.split(",")),
            plot_transmit(p1db, args.tx_corners.split(",")),
            plot_settle(settle, corners),
            plot_calibration(calibrate, args.corner),
        ]
    except (ReadError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for figure_handle, name in plots:
        save(figure_handle, args.out, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
