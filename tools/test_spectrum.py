#!/usr/bin/env python3
"""Tests of the spectrum tool: python3 tools/test_spectrum.py (exit status 1 if any fails)."""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spectrum  # noqa: E402

CASES = os.path.join(HERE, "..", "tests", "cases", "spectrum")
TOOL = os.path.join(HERE, "spectrum.py")
POINTS = 65536
n = np.arange(POINTS)

# 20 Hz-10 kHz at 39.0625 Hz a bin is bins 1..256; bins 1..7 (dc) and 46..60 (bin 53) are not counted
BAND_BINS = 256
COUNTED_BINS = 234

passed = 0
failed = 0


def check(name, ok, detail=""):
    global passed, failed
    if ok:
        passed += 1
        print(f"PASS {name}")
    else:
        failed += 1
        print(f"FAIL {name}: {detail}")


def tone(amplitude, k, phase=0.0):
    return amplitude * np.sin(2 * np.pi * k * n / POINTS + phase)


def db(power_ratio):
    return 10 * math.log10(power_ratio)


# noise of known density: tones 15 bins apart, so that their windowed lobes never overlap
NOISE_BINS = [15, 30] + list(range(75, 241, 15))
NOISE_AMPLITUDE = 1.3e-4


def comb():
    rng = np.random.default_rng(11)
    return sum(tone(NOISE_AMPLITUDE, k, rng.uniform(0, 2 * np.pi)) for k in NOISE_BINS)


def comb_sndr(amplitude):
    noise = len(NOISE_BINS) * NOISE_AMPLITUDE ** 2 / 2 * BAND_BINS / COUNTED_BINS
    return db(amplitude ** 2 / 2 / noise)


def ideal_loop(u):
    x1 = x2 = 0.0
    v = np.empty(len(u))
    for i, un in enumerate(u):
        v[i] = 1.0 if x2 >= 0 else -1.0
        x1, x2 = x1 + 0.4 * (un - v[i]), x2 + 0.8 * x1 - 0.64 * v[i]
    return v


def rectangular(points):
    return np.ones(points)


def unsigned_window(points):
    return spectrum.blackman_harris(points, [abs(a) for a in spectrum.BLACKMAN_HARRIS_7])


# known SNDR; a factor of 2 in the amplitude moves it by 6.02 dB
noise = comb()
fig = spectrum.analyse(tone(0.5, 53) + noise)
known = comb_sndr(0.5)
check("sndr/known", abs(fig["sndr_db"] - known) < 0.1, f"{fig['sndr_db']:.3f} dB, known {known:.3f}")
check("sndr/bins", fig["band_bins"] == (1, BAND_BINS) and fig["counted_bins"] == COUNTED_BINS and fig["signal_bin"] == 53,
      f"band {fig['band_bins']}, counted {fig['counted_bins']}, signal bin {fig['signal_bin']}")
check("sndr/signal_dbfs", abs(fig["signal_dbfs"] - db(0.25)) < 0.01, f"{fig['signal_dbfs']:.4f} dBFS for 0.5 FS")
wrong = spectrum.analyse(tone(1.0, 53) + noise)
check("sndr/amplitude_x2_caught", abs(wrong["sndr_db"] - known) > 1 and abs(wrong["sndr_db"] - known - db(4)) < 0.1,
      f"twice the amplitude gave {wrong['sndr_db']:.3f} dB against {known:.3f}")
check("sndr/amplitude_x2_dbfs", abs(wrong["signal_dbfs"]) < 0.01, f"{wrong['signal_dbfs']:.4f} dBFS for 1 FS")

# a tone between bins: within 0.1 dB with the window, far off without it or with its signs lost
x = tone(0.5, 53.3) + noise
fig = spectrum.analyse(x)
check("window/off_bin", abs(fig["sndr_db"] - known) < 0.1 and fig["signal_bin"] == 53, f"{fig['sndr_db']:.3f} dB, known {known:.3f}")
wrong = spectrum.analyse(x, window=rectangular)
check("window/left_out_caught", abs(wrong["sndr_db"] - known) > 1, f"no window gave {wrong['sndr_db']:.3f} dB")
wrong = spectrum.analyse(x, window=unsigned_window)
check("window/sign_caught", abs(wrong["sndr_db"] - known) > 1, f"unsigned terms gave {wrong['sndr_db']:.3f} dB")

# white gaussian noise: 234 counted bins scatter about 0.5 dB rms, so 1.5 dB here
sigma = 2e-3
rng = np.random.default_rng(5)
fig = spectrum.analyse(tone(0.5, 53) + rng.normal(0.0, sigma, POINTS))
expect = db(0.125 / (sigma ** 2 * BAND_BINS / (POINTS / 2)))
check("sndr/gaussian", abs(fig["sndr_db"] - expect) < 1.5, f"{fig['sndr_db']:.2f} dB, expected {expect:.2f}")

# known harmonics, the larger one in both orders
for second, third in ((-60.0, -70.0), (-70.0, -60.0)):
    a2, a3 = 0.5 * 10 ** (second / 20), 0.5 * 10 ** (third / 20)
    fig = spectrum.analyse(tone(0.5, 53) + tone(a2, 106, 0.3) + tone(a3, 159, 1.1))
    thd = db(10 ** (second / 10) + 10 ** (third / 10))
    worst = 106 if second > third else 159
    name = f"thd/{int(-second)}_{int(-third)}"
    check(name, abs(fig["thd_db"] - thd) < 0.01, f"{fig['thd_db']:.4f} dB, known {thd:.4f}")
    check(name + "_sfdr", abs(fig["sfdr_db"] - 60.0) < 0.01 and fig["sfdr_bin"] == worst,
          f"{fig['sfdr_db']:.4f} dB at bin {fig['sfdr_bin']}, known 60 at {worst}")
    check(name + "_bins", fig["harmonic_bins"] == [106, 159, 212], f"{fig['harmonic_bins']}")
fig = spectrum.analyse(tone(0.5, 53) + tone(1e-3, 106) + tone(0.5e-4, 159))
thd = db(((1e-3) ** 2 + (0.5e-4) ** 2) / 0.25)
check("thd/harmonic_x2_caught", abs(fig["thd_db"] - thd) < 0.01 and abs(thd - db(1e-6 + 1e-8)) > 1,
      f"{fig['thd_db']:.3f} dB against {db(1e-6 + 1e-8):.3f} for the harmonic at half its size")

# the sign of a bitstream: mean +0.25 and -0.25, in both orders
bits = np.where(np.arange(POINTS) % 8 < 5, 1.0, -1.0)
check("mean/positive", abs(spectrum.analyse(bits + tone(0.5, 53))["mean_fs"] - 0.25) < 1e-9, "")
check("mean/negative", abs(spectrum.analyse(-bits + tone(0.5, 53))["mean_fs"] + 0.25) < 1e-9, "")

# the ideal loop at -6 dBFS, bin 53, after 256 cycles: its in-band noise is v[n] - u[n-2] (STF z^-2)
u = 0.5 * np.sin(2 * np.pi * 53 * np.arange(-256, POINTS) / POINTS)
v = ideal_loop(u)[256:]
w = spectrum.blackman_harris(POINTS)
residue = np.abs(np.fft.rfft((v - u[254:-2]) * w)) ** 2
true_sqnr = db(0.125 / (2 * residue[1:BAND_BINS + 1].sum() / (POINTS * np.sum(w * w))))
fig = spectrum.analyse(v)
check("ideal/sqnr", abs(fig["sndr_db"] - true_sqnr) < 0.2 and fig["signal_bin"] == 53,
      f"{fig['sndr_db']:.2f} dB at bin {fig['signal_bin']}, from the loop's own noise {true_sqnr:.2f}")
ideal = fig["sndr_db"]


def run_tool(path):
    return subprocess.run([sys.executable, TOOL, path], capture_output=True, text=True)


# files: a good one, then missing, empty, short, long and garbled ones
with tempfile.TemporaryDirectory() as tmp:
    good = os.path.join(tmp, "ideal.txt")
    lines = ["1" if b > 0 else "0" for b in v]
    with open(good, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    out = run_tool(good)
    figs = dict(line.split(" = ", 1) for line in out.stdout.splitlines() if " = " in line)
    ok = out.returncode == 0 and all(k in figs for k in ("sndr_db", "sfdr_db", "thd_db", "signal_bin", "harmonic_bins"))
    check("file/good", ok and abs(float(figs["sndr_db"]) - ideal) < 0.01, out.stdout + out.stderr)

    long_file = os.path.join(tmp, "long.txt")
    with open(long_file, "w") as fh:
        fh.write("\n".join(lines + ["1"]) + "\n")
    garbled = os.path.join(tmp, "garbled.txt")
    with open(garbled, "w") as fh:
        fh.write("\n".join(lines[:39999] + ["l"] + lines[40000:]) + "\n")

    # the file's polarity: 1 is +FS, in both orders
    for sign in (1.0, -1.0):
        dc = os.path.join(tmp, "dc.txt")
        with open(dc, "w") as fh:
            bits = ideal_loop(sign * (0.25 + tone(0.25, 53)))
            fh.write("\n".join("1" if b > 0 else "0" for b in bits) + "\n")
        out = run_tool(dc)
        figs = dict(line.split(" = ", 1) for line in out.stdout.splitlines() if " = " in line)
        mean = float(figs.get("mean_fs", "nan"))
        check(f"file/polarity_{'positive' if sign > 0 else 'negative'}", abs(mean - 0.25 * sign) < 0.002,
              f"mean_fs {mean} for an input of mean {0.25 * sign}")

    stuck = os.path.join(tmp, "stuck.txt")
    with open(stuck, "w") as fh:
        fh.write("1\n" * POINTS)

    for name, path, message in (
            ("missing", os.path.join(tmp, "none.txt"), "no bitstream file"),
            ("empty", os.path.join(CASES, "empty.txt"), "is empty"),
            ("short", os.path.join(CASES, "short.txt"), "holds 100 bits, not 65536"),
            ("long", long_file, "holds 65537 bits, not 65536"),
            ("stuck", stuck, "no tone in the band"),
            ("garbled_digit", os.path.join(CASES, "garbled_digit.txt"), "line 3: '2' is not 0 or 1"),
            ("garbled_blank", os.path.join(CASES, "garbled_blank.txt"), "line 3: '' is not 0 or 1"),
            ("garbled_fraction", os.path.join(CASES, "garbled_fraction.txt"), "line 3: '0.5' is not 0 or 1"),
            ("garbled_sign", os.path.join(CASES, "garbled_sign.txt"), "line 3: '+1' is not 0 or 1"),
            ("garbled_long", garbled, "line 40000: 'l' is not 0 or 1")):
        out = run_tool(path)
        check(f"file/{name}", out.returncode == 1 and message in out.stderr and "sndr_db" not in out.stdout,
              f"exit {out.returncode}, stderr '{out.stderr.strip()}'")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
