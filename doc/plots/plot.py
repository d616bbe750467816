#!/usr/bin/env python3
import os
import shutil
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

SIZE = (8.0, 5.0)
DPI = 100
LAYOUT_LIMIT_BYTES = 150_000
LAYOUT_WIDTH = 800

plt.rcParams.update({
    "font.size": 9,
    "axes.titlesize": 9,
    "figure.titlesize": 10,
    "legend.fontsize": 8,
    "lines.linewidth": 0.8,
})


def fail(message):
    sys.exit(f"plot.py: {message}")


# plotdata.tcl output: "# name = value" lines, a line of column names, then one row a line
def read_table(path):
    header = {}
    rows = []
    columns = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                name, equals, value = line[1:].partition("=")
                if not equals:
                    fail(f"line {number} of {path} is not '# name = value'")
                header[name.strip()] = value.strip()
            elif columns is None:
                columns = line.split()
            else:
                fields = line.split()
                if len(fields) != len(columns):
                    fail(f"line {number} of {path} has {len(fields)} fields, expected {len(columns)}")
                rows.append(fields)
    if columns is None or not rows:
        fail(f"no data rows in {path}")
    return header, columns, rows


def field(header, name, path):
    if name not in header:
        fail(f"no '# {name} = ' line in {path}")
    try:
        return float(header[name])
    except ValueError:
        fail(f"{name} in {path} is not a number")


def numeric(path, columns, rows, names):
    table = {}
    for name in names:
        if name not in columns:
            fail(f"no column {name} in {path}")
        index = columns.index(name)
        try:
            table[name] = np.array([float(row[index]) for row in rows])
        except ValueError:
            fail(f"column {name} of {path} is not numeric")
    return table


def save(figure, path):
    # no Software entry, so the file depends on the data alone
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def frequency_label(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:g} MHz"
    if hertz >= 1e3:
        return f"{hertz / 1e3:g} kHz"
    return f"{hertz:g} Hz"


def spectrum(fast_path, slow_path, out):
    figure, axes = plt.subplots(2, 1, figsize=SIZE)
    for axis, path, mode in zip(axes, (fast_path, slow_path), ("fast-scan", "slow-scan")):
        header, columns, rows = read_table(path)
        data = numeric(path, columns, rows, ("frequency_hz", "power_dbfs"))
        band = field(header, "band", path)
        fs = field(header, "fs", path)
        clocks = int(field(header, "clocks", path))
        axis.semilogx(data["frequency_hz"], data["power_dbfs"], color="C0",
                      label=f"{mode}, {frequency_label(fs)}, 2^{clocks.bit_length() - 1} clocks, "
                            f"SNDR {field(header, 'sndr_db', path):.2f} dB from 1 Hz to {frequency_label(band)}")
        axis.axvline(band, color="k", linestyle="--", label=f"band edge {frequency_label(band)}")
        bottom = 20 * np.floor(data["power_dbfs"].min() / 20)
        axis.set_xlim(data["frequency_hz"][0], fs / 2)
        # headroom above full scale keeps the legend clear of the tone
        axis.set_ylim(bottom, 50)
        axis.set_yticks(np.arange(0, bottom - 1, -40))
        axis.set_ylabel("power per bin (dBFS)")
        axis.grid(True, which="major", linewidth=0.3)
        axis.legend(loc="upper left")
    axes[-1].set_xlabel("frequency (Hz)")
    figure.suptitle("Model output spectrum at tt, -6 dBFS tone, Blackman-Harris window")
    figure.tight_layout()
    save(figure, out)


def sinc2(fast_path, slow_path, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, path, mode in zip(axes, (fast_path, slow_path), ("fast-scan", "slow-scan")):
        header, columns, rows = read_table(path)
        data = numeric(path, columns, rows, ("input_fs", "clocks_after_change", "error_pct"))
        clock = float(f"{1 / field(header, 'period', path):.4g}")
        for name, color in (("pos", "C0"), ("neg", "C1")):
            level = field(header, f"input_{name}", path)
            chosen = data["input_fs"] == level
            positions = int(field(header, f"positions_{name}", path))
            if chosen.sum() != positions:
                fail(f"{path} holds {chosen.sum()} windows at {level:+g} FS, its header says {positions}")
            worst = field(header, f"worst_{name}_pct", path)
            axis.plot(data["clocks_after_change"][chosen], data["error_pct"][chosen], marker=".", markersize=3,
                      color=color, label=f"{level:+g} FS, {positions} windows, worst {worst:.3f} % FS")
        axis.axhline(1.0, color="r", linestyle="--", label="specification limit, 1 % FS")
        axis.axhline(-1.0, color="r", linestyle="--")
        axis.set_ylim(-1.25, 1.25)
        axis.set_title(f"{mode}, {frequency_label(clock)} clock")
        axis.set_xlabel("window start (clocks after the input change)")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="lower left")
    axes[0].set_ylabel("sinc2 output error (% FS)")
    figure.suptitle("Error of every judged sinc2 window, transistor-level modulator at tt, drawn cells extracted")
    figure.tight_layout()
    save(figure, out)


def inversion(path, out):
    _, columns, rows = read_table(path)
    otas = sorted({name.split("_")[0] for name in columns[2:]})
    data = numeric(path, columns, rows, [f"{ota}_{mode}" for ota in otas for mode in ("fast", "slow")])
    devices = [f"{row[0]} ({row[1][0]})" for row in rows]
    positions = np.arange(len(devices))
    width = 0.4

    everything = np.concatenate([data[name] for name in data])
    bottom = 10 ** np.floor(np.log10(everything.min()))
    # room above the largest bar for the legend
    top = 30 * everything.max()

    figure, axes = plt.subplots(len(otas), 1, figsize=SIZE, sharex=True, squeeze=False)
    for axis, ota in zip(axes[:, 0], otas):
        for offset, mode, color in ((-width / 2, "fast", "C0"), (width / 2, "slow", "C1")):
            values = data[f"{ota}_{mode}"]
            axis.bar(positions + offset, values, width, color=color,
                     label=f"{mode}-scan, IC {values.min():.3g} to {values.max():.3g}")
        axis.axhline(0.1, color="k", linestyle=":", linewidth=0.6, label="IC 0.1 and 10")
        axis.axhline(10.0, color="k", linestyle=":", linewidth=0.6)
        axis.set_yscale("log")
        axis.set_ylim(bottom, top)
        axis.set_ylabel(f"{ota.upper()} IC")
        axis.grid(True, axis="y", which="major", linewidth=0.3)
        axis.legend(loc="upper left", ncol=3)
    axis = axes[-1, 0]
    axis.set_xticks(positions, devices, rotation=90)
    axis.set_xlim(-0.6, len(devices) - 0.4)
    axis.set_xlabel("OTA device, n or p channel")
    figure.suptitle("Inversion coefficient ID / (Ispec W/L) of every OTA device at tt, schematic")
    figure.tight_layout()
    save(figure, out)


def layout(source, out):
    if not os.path.isfile(source):
        fail(f"no layout picture {source}")
    if os.path.getsize(source) <= LAYOUT_LIMIT_BYTES:
        shutil.copyfile(source, out)
        return
    with Image.open(source) as picture:
        height = round(picture.height * LAYOUT_WIDTH / picture.width)
        small = picture.convert("RGB").resize((LAYOUT_WIDTH, height), Image.LANCZOS)
    small.quantize(colors=64).save(out, optimize=True)


KINDS = {
    "spectrum": (spectrum, "FAST SLOW OUT"),
    "sinc2": (sinc2, "FAST SLOW OUT"),
    "ic": (inversion, "TABLE OUT"),
    "layout": (layout, "PICTURE OUT"),
}


def main(arguments):
    if not arguments or arguments[0] not in KINDS:
        fail("usage: plot.py " + " | ".join(f"{kind} {files}" for kind, (_, files) in KINDS.items()))
    function, files = KINDS[arguments[0]]
    if len(arguments) - 1 != len(files.split()):
        fail(f"usage: plot.py {arguments[0]} {files}")
    for path in arguments[1:-1]:
        if not os.path.isfile(path):
            fail(f"cannot read {path}")
    function(*arguments[1:])


if __name__ == "__main__":
    main(sys.argv[1:])
