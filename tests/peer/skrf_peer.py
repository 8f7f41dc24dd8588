#!/usr/bin/env python3
"""Compare the Tcl Touchstone figures with the same figures from scikit-rf."""

import argparse
import math
import re
import sys

import numpy as np
import skrf

NAMES = ("worst_loss", "loss_at_freq", "return_loss_in", "return_loss_out")


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise ValueError(f"{path} line {number}: not a 'name = number' line: {line!r}")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def loss_db(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0.0):
        raise ValueError(f"{what} is exactly zero somewhere, its loss is unbounded")
    return -20.0 * np.log10(magnitude)


def peer_figures(path, port_in, port_out, band, freq):
    network = skrf.Network(path)
    if network.nports != 2:
        raise ValueError(f"{path} has {network.nports} ports, expected 2")
    f = network.f
    start, stop = band
    tolerance = 1e-9 * max(abs(start), abs(stop))
    if start < f[0] - tolerance or stop > f[-1] + tolerance:
        raise ValueError(f"band {start} to {stop} Hz is not within the sweep {f[0]} to {f[-1]} Hz")
    if freq < f[0] - tolerance or freq > f[-1] + tolerance:
        raise ValueError(f"{freq} Hz is outside the sweep {f[0]} to {f[-1]} Hz")
    inside = (f >= start - tolerance) & (f <= stop + tolerance)
    if not inside.any():
        raise ValueError(f"no grid point within the band {start} to {stop} Hz")

    s = network.s
    a, b = port_in - 1, port_out - 1
    through = loss_db(s[:, b, a], f"S{port_out}{port_in}")
    return {
        "worst_loss": float(through[inside].max()),
        "loss_at_freq": float(np.interp(freq, f, through)),
        "return_loss_in": float(loss_db(s[:, a, a], f"S{port_in}{port_in}")[inside].min()),
        "return_loss_out": float(loss_db(s[:, b, b], f"S{port_out}{port_out}")[inside].min()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("touchstone", help="2-port Touchstone file")
    parser.add_argument("figures", help="file of 'name = number' lines from meas/s2p_figures.tcl")
    parser.add_argument("--in", dest="port_in", type=int, choices=(1, 2), default=1)
    parser.add_argument("--out", dest="port_out", type=int, choices=(1, 2), default=2)
    parser.add_argument("--band", type=float, nargs=2, default=(24e9, 30e9), metavar=("START", "STOP"))
    parser.add_argument("--freq", type=float, default=27e9)
    parser.add_argument("--tol", type=float, default=0.01, help="allowed difference in dB")
    args = parser.parse_args()
    if args.port_in == args.port_out:
        parser.error("--in and --out must differ")

    try:
        tcl = read_figures(args.figures)
        peer = peer_figures(args.touchstone, args.port_in, args.port_out, args.band, args.freq)
    except (OSError, ValueError) as error:
        print(f"peer check cannot run: {error}", file=sys.stderr)
        return 1

    failures = 0
    for name in NAMES:
        if name not in tcl:
            print(f"{name}: missing from {args.figures}")
            failures += 1
            continue
        difference = tcl[name] - peer[name]
        verdict = "ok" if abs(difference) <= args.tol else "MISMATCH"
        if verdict != "ok":
            failures += 1
        print(f"{name}: tcl {tcl[name]:.6f} skrf {peer[name]:.6f} diff {difference:+.6f} {verdict}")
    print(f"peer: {len(NAMES) - failures} agree, {failures} disagree")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
