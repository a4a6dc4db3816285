#!/usr/bin/env python3
"""SNDR, SFDR and THD of a modulator bitstream in the audio band.

usage: python3 tools/spectrum.py BITSTREAM [--points N] [--bin K]

BITSTREAM holds one bit a line, 0 or 1 (1 for +FS). Prints name = value lines; a missing, empty,
short or garbled file stops with an error and exit status 1. THD counts the noise in its
harmonics' bins, so it is an upper bound.
"""
import argparse
import math
import os
import sys

import numpy as np

CLOCK_HZ = 2.56e6
POINTS = 65536
BAND_HZ = (20.0, 10.0e3)

# 7-term blackman-harris, sidelobes below -180 dB
BLACKMAN_HARRIS_7 = (0.27105140069342, -0.43329793923448, 0.21812299954311, -0.06592544638803,
                     0.01081174209837, -0.00077658482522, 0.00001388721735)

# a coherent tone fills 13 bins under this window; 15 keep a tone half a bin off within -158 dB
LOBE = 7


class SpectrumError(Exception):
    pass


def blackman_harris(points, terms=BLACKMAN_HARRIS_7):
    n = np.arange(points)
    return sum(a * np.cos(2.0 * np.pi * m * n / points) for m, a in enumerate(terms))


def read_bitstream(path, points=POINTS):
    if not os.path.isfile(path):
        raise SpectrumError(f"no bitstream file {path}")
    bits = []
    with open(path) as fh:
        for number, line in enumerate(fh, 1):
            word = line.strip()
            if word not in ("0", "1"):
                raise SpectrumError(f"{path} line {number}: '{word}' is not 0 or 1")
            bits.append(word == "1")
    if not bits:
        raise SpectrumError(f"{path} is empty")
    if len(bits) != points:
        raise SpectrumError(f"{path} holds {len(bits)} bits, not {points}")
    return np.where(np.array(bits), 1.0, -1.0)


def lobe(center):
    return np.arange(center - LOBE, center + LOBE + 1)


def analyse(x, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, signal_bin=None, window=blackman_harris):
    """Figures of a real record x in FS (+-1 for a bitstream)."""
    points = len(x)
    w = window(points)
    power = np.abs(np.fft.rfft(x * w)) ** 2
    bin_hz = clock_hz / points
    low = max(1, math.ceil(band_hz[0] / bin_hz))
    high = math.floor(band_hz[1] / bin_hz)
    band = np.arange(low, high + 1)

    if signal_bin is None:
        candidates = band[band > 2 * LOBE]
        signal_bin = int(candidates[np.argmax(power[candidates])])
    if signal_bin <= 2 * LOBE or signal_bin > high:
        raise SpectrumError(f"signal bin {signal_bin} is outside bins {2 * LOBE + 1}..{high}")
    harmonic_bins = [h * signal_bin for h in range(2, high // signal_bin + 1)]
    if not harmonic_bins:
        raise SpectrumError(f"signal bin {signal_bin} leaves no harmonic below bin {high}")

    excluded = set(range(0, LOBE + 1)) | set(lobe(signal_bin))
    counted = np.array([k for k in band if k not in excluded])
    signal = power[lobe(signal_bin)].sum()
    if signal <= 1e-20 * power.sum():
        raise SpectrumError("no tone in the band (a stuck bitstream?)")

    # excluded band bins are taken at the counted bins' mean density
    noise = power[counted].sum() * len(band) / len(counted)
    harmonics = sum(power[lobe(k)].sum() for k in harmonic_bins)
    spur_bin = int(counted[np.argmax(power[counted])])

    return {
        "points": points,
        "band_bins": (low, high),
        "counted_bins": len(counted),
        "signal_bin": signal_bin,
        "signal_hz": signal_bin * bin_hz,
        "signal_dbfs": 10 * math.log10(2 * signal / (points * np.sum(w * w)) / 0.5),
        "harmonic_bins": harmonic_bins,
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(power[signal_bin] / power[spur_bin]),
        "sfdr_bin": spur_bin,
        "thd_db": 10 * math.log10(harmonics / signal),
        "mean_fs": float(np.mean(x)),
    }


def report(fig):
    low, high = fig["band_bins"]
    k = fig["signal_bin"]
    return "\n".join([
        f"points = {fig['points']}",
        f"band_bins = {low}..{high} ({fig['counted_bins']} counted, outside bins 0..{LOBE} and {k - LOBE}..{k + LOBE})",
        f"signal_bin = {k}",
        f"signal_hz = {fig['signal_hz']:.4f}",
        f"signal_dbfs = {fig['signal_dbfs']:.3f}",
        f"harmonic_bins = {' '.join(str(b) for b in fig['harmonic_bins'])}",
        f"sndr_db = {fig['sndr_db']:.2f}",
        f"sfdr_db = {fig['sfdr_db']:.2f}",
        f"sfdr_bin = {fig['sfdr_bin']}",
        f"thd_db = {fig['thd_db']:.2f}",
        f"mean_fs = {fig['mean_fs']:.6f}",
    ])


def main(argv):
    parser = argparse.ArgumentParser(prog="spectrum.py", description="SNDR, SFDR and THD of a bitstream")
    parser.add_argument("bitstream")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--bin", type=int, default=None, help="signal bin (default: the largest in band)")
    args = parser.parse_args(argv)
    try:
        fig = analyse(read_bitstream(args.bitstream, args.points), signal_bin=args.bin)
    except SpectrumError as err:
        print(f"spectrum: {err}", file=sys.stderr)
        return 1
    print(report(fig))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
