# ==============================================================================
# plots.py                  datasheet curves from the sign-off run folders
# ==============================================================================

# Reads the run folders that `signoff run signoff/cyclic_adc.toml` leaves in
# build/signoff/cyclic_adc/spec and writes the datasheet's PNG curves into
# doc/ (run by `make plots`):
#   python3 doc/plots.py build/signoff/cyclic_adc/spec doc

import os
import struct
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
LSB = 1.6 / 1024
BAND = 0.8e-3


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, binary or ASCII."""
    with open(path, "rb") as handle:
        data = handle.read()
    names, count, points, offset, binary = [], 0, 0, 0, True
    position = 0
    while True:
        end = data.index(b"\n", position)
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for _ in range(count):
                end = data.index(b"\n", position)
                names.append(data[position:end].decode("latin-1").split()[1])
                position = end + 1
        elif line in ("Binary:", "Values:"):
            binary = line == "Binary:"
            offset = position
            break
    if binary:
        values = struct.unpack_from("<%dd" % (count * points), data, offset)
        table = np.array(values).reshape(points, count)
    else:
        numbers = [float(field.split()[-1]) for field in
                   data[offset:].decode("latin-1").split("\n") if field.strip()]
        table = np.array(numbers[:count * points]).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_codes(path):
    with open(path) as handle:
        return np.array([int(line) for line in handle if line.strip()])


def run_folder(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if not os.path.isdir(folder):
        sys.exit("plots: no run folder %s" % folder)
    return folder


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def settling(spec, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec, "settle", corner)
        vectors = read_raw(os.path.join(folder, "settle.raw"))
        with open(os.path.join(folder, "settle.t0")) as handle:
            start = float(handle.read().split()[-1])
        time = vectors["time"] - start
        output = vectors["v(outp)"] - vectors["v(outn)"]
        keep = time >= -0.05e-6
        error = np.abs(output - output[-1])
        upper.plot(time[keep] * 1e6, output[keep], label=corner)
        lower.semilogy(time[keep] * 1e6, np.maximum(error[keep], 1e-6) * 1e3, label=corner)
    lower.axhline(BAND * 1e3, color="black", linestyle="--", linewidth=0.8)
    upper.set_ylabel("differential output (V)")
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time from the start of phase A (us)")
    lower.set_ylim(1e-3, 1e3)
    upper.legend()
    upper.grid(True)
    lower.grid(True)
    save(figure, out, "settling.png")


def loop_gain(spec, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(run_folder(spec, "loop", corner), "loop_gain.txt"))
        frequency, gain, phase = table[:, 0], table[:, 1], table[:, 3]
        # taken into -180 to 180 degrees, as the loop bench takes its margin
        phase = phase - 360.0 * np.floor((phase + 180.0) / 360.0)
        upper.semilogx(frequency, gain, label=corner)
        lower.semilogx(frequency, phase, label=corner)
    upper.axhline(0, color="black", linewidth=0.8)
    upper.set_ylabel("differential loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend()
    upper.grid(True)
    lower.grid(True)
    save(figure, out, "loop_gain.png")


def linearity(spec, out):
    codes = read_codes(os.path.join(run_folder(spec, "model", "tt"), "ramp.codes"))
    hits = np.bincount(codes, minlength=1024)[1:1023].astype(float)
    dnl = hits / hits.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(np.arange(1, 1023), dnl, linewidth=0.6)
    lower.plot(np.arange(1, 1023), inl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.grid(True)
    lower.grid(True)
    save(figure, out, "linearity.png")


def spectrum(spec, out):
    codes = read_codes(os.path.join(run_folder(spec, "model", "tt"), "sine.codes")).astype(float)
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) / (12 * 3333.333e-9) / count
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency[1:] / 1e3, 10 * np.log10(np.maximum(power[1:], 1e-15)), linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power relative to the signal (dB)")
    axis.set_ylim(-130, 5)
    axis.grid(True)
    save(figure, out, "spectrum.png")


def wake(spec, out):
    vectors = read_raw(os.path.join(run_folder(spec, "wake", "tt"), "wake.raw"))
    time = vectors["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time, vectors["v(xcore.ibota)"], label="IBOTA")
    upper.plot(time, vectors["v(xcore.outp)"], label="OUTP", linewidth=0.5)
    upper.plot(time, vectors["v(xcore.outn)"], label="OUTN", linewidth=0.5)
    lower.plot(time, vectors["v(trka)"], label="TRKA")
    lower.plot(time, vectors["v(valid)"] + 2.0, label="VALID (offset 2 V)")
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    upper.legend(loc="upper right", fontsize=7)
    lower.legend(loc="upper right", fontsize=7)
    upper.grid(True)
    lower.grid(True)
    save(figure, out, "wake.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py SPEC_FOLDER OUT_FOLDER")
    spec, out = sys.argv[1], sys.argv[2]
    for draw in (settling, loop_gain, linearity, spectrum, wake):
        draw(spec, out)


if __name__ == "__main__":
    main()
