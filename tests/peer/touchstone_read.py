#!/usr/bin/env python3
"""Read every Touchstone file of a folder with scikit-rf and compare its figures with the Tcl reader's."""

import argparse
import sys
from pathlib import Path

from skrf_peer import NAMES, peer_figures, read_figures


def check(path, tolerance):
    figures_path = path.with_suffix(".figures")
    tcl = read_figures(figures_path)
    peer = peer_figures(str(path), 1, 2, (24e9, 30e9), 27e9)
    problems = []
    for name in NAMES:
        if name not in tcl:
            problems.append(f"{name} missing from {figures_path}")
        elif abs(tcl[name] - peer[name]) > tolerance:
            problems.append(f"{name}: tcl {tcl[name]:.6f} skrf {peer[name]:.6f}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of .s2p files, each with a .figures file from meas/s2p_figures.tcl")
    parser.add_argument("--tol", type=float, default=0.01, help="allowed difference in dB")
    args = parser.parse_args()

    files = sorted(Path(args.folder).glob("*.s2p"))
    if not files:
        print(f"touchstone: no .s2p file in {args.folder}", file=sys.stderr)
        return 1

    failed = 0
    for path in files:
        try:
            problems = check(path, args.tol)
        except Exception as error:
            problems = [f"cannot read: {error}"]
        for problem in problems:
            print(f"{path.name}: {problem}")
        failed += bool(problems)
    print(f"touchstone: {len(files) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
