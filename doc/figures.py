# Datasheet figures and tables
#
# Usage: python doc/figures.py RUN RECORDS OUT
# RUN is the folder of a whole signoff run of signoff/leoc.toml
# (build/signoff/leoc), RECORDS the folder that make records fills
# (build/records), OUT the folder for the plots and tables.

import csv
import math
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}


def fail(message):
    sys.exit(f"figures: {message}")


def columns(path, count=None):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                fail(f"{path}: cannot read '{line.strip()}'")
    if not rows or (count and len(rows[0]) < count):
        fail(f"{path} has too few columns or rows")
    return list(zip(*rows))


def values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def printed(folder, bench, corner):
    # Read the bench's printed figures from its command log
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 3 and fields[1] == "=":
                try:
                    figures[fields[0]] = float(fields[2])
                except ValueError:
                    fail(f"{path}: cannot read '{line.strip()}'")
    return figures


def save(figure, out, name):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"figures: wrote {path}, {os.path.getsize(path) // 1024} kB")


def butterworth_db(frequency, cutoff=100e3):
    return -10 * math.log10(1 + (frequency / cutoff) ** 4)


# Plot the response at the three corners
def response(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, gain = columns(os.path.join(run, "spec", "response", corner, "response.txt"), 2)[:2]
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    ideal = [10 ** (3 + index / 20) for index in range(81)]
    axes.semilogx(ideal, [butterworth_db(f) for f in ideal], "k--", linewidth=0.8, label="ideal, 100 kHz")
    axes.set_xlim(1e3, 2e7)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Response at the best code, input conveyor extracted", fontsize=9)
    figure.tight_layout()
    save(figure, out, "response.png")


# Plot the input-referred noise density
def noise(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        frequency, density = columns(os.path.join(run, "spec", "noise", corner, "noise.txt"), 2)[:2]
        axes.loglog(frequency, [1e9 * value for value in density], color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input-referred noise at the best code", fontsize=9)
    figure.tight_layout()
    save(figure, out, "noise.png")


# Plot the wake-up at tt
def wakeup(run, out):
    data = columns(os.path.join(run, "spec", "wakeup", "tt", "wakeup.txt"), 16)
    time = [1e6 * value for value in data[0]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[2, 1])
    top.plot(time, data[1], color=COLOURS["tt"], label="out")
    top.plot(time, data[15], color="0.5", linewidth=0.8, label="vcm")
    top.legend(fontsize=8, loc="lower right")
    top.set_ylabel("out, vcm (V)")
    top.grid(True, linewidth=0.3)
    top.set_title("Wake-up at tt with a 100 mV input step, pd falls at 2 us", fontsize=9)
    bottom.plot(time, data[5], color="0.4", label="pd")
    bottom.plot(time, data[3], color="#c0392b", label="ready")
    bottom.set_ylabel("Logic (V)")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    save(figure, out, "wakeup.png")


# Plot THD against the output amplitude
def distortion(records, out):
    figures = printed(os.path.join(records, "amplitude_tt"), "amplitude", "tt")
    levels = sorted(int(name.split("_")[-1]) for name in figures if name.startswith("thd_dbc_"))
    if not levels:
        fail("the amplitude record printed no THD")
    amplitude = [figures[f"out_mvpp_{level}"] for level in levels]
    thd = [figures[f"thd_dbc_{level}"] for level in levels]
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(amplitude, thd, "o-", color=COLOURS["tt"])
    axes.plot([200], [-40], "kx")
    axes.annotate("limit, -40 dBc at 200 mVpp", (200, -40), textcoords="offset points", xytext=(6, 4), fontsize=8)
    axes.set_xlabel("Output amplitude (mVpp)")
    axes.set_ylabel("THD at 10 kHz (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.set_title("Distortion against amplitude at tt, best code", fontsize=9)
    figure.tight_layout()
    save(figure, out, "thd.png")


# Write the tuning table
def tuning(run, records, out):
    table = {}
    best = {}
    for corner in CORNERS:
        table[corner] = printed(os.path.join(records, f"codes_{corner}"), "codes", corner)
        best[corner] = int(printed(run, "cutoff", corner)["code"])
    lines = ["| Code | " + " | ".join(f"fc at {corner} (kHz)" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for code in range(32):
        cells = []
        for corner in CORNERS:
            value = table[corner].get(f"fc_{code}_khz")
            text = "none" if value is None else f"{value:.1f}"
            cells.append(f"**{text}**" if code == best[corner] else text)
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    path = os.path.join(out, "tuning_table.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"figures: wrote {path}")


# Write a table of printed figures at the three corners
def figure_table(run, out, name, entries):
    lines = []
    for label, bench, figure, digits in entries:
        cells = []
        for corner in CORNERS:
            figures = printed(run, bench, corner)
            if figure not in figures:
                fail(f"the {bench} bench printed no {figure} at {corner}")
            cells.append(f"{figures[figure]:.{digits}f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    path = os.path.join(out, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"figures: wrote {path}")


def tables(run, out):
    figure_table(run, out, "wakeup_table.md", [
        ("Ready after pd falls (us)", "wakeup", "ready_us", 2),
        ("Out's error at ready, 100 mV step (%)", "wakeup", "settling_error_pct", 3),
        ("Out's glitch before ready (mV)", "wakeup", "glitch_mv", 0),
        ("Bias within 5% after pd falls or a supply ramp (us)", "startup", "settling_us", 2),
    ])
    figure_table(run, out, "range_table.md", [
        ("Y/X range, bottom (V)", "conveyor", "range_low_v", 2),
        ("Y/X range, top (V)", "conveyor", "range_high_v", 2),
        ("Top of the range below vdd (V)", "conveyor", "range_top_margin_v", 2),
        ("vcm's share of in at 400 kHz (dB)", "response", "vcm_400k_db", 1),
        ("Gain at 400 kHz (dB)", "response", "gain_400k_db", 1),
        ("Gain at 1 MHz (dB)", "response", "gain_1000k_db", 1),
    ])
    figure_table(run, out, "model_table.md", [
        ("Best code", "model", "code", 0),
        ("Cutoff, model (kHz)", "model", "fc_khz", 2),
        ("Cutoff, transistors (kHz)", "model", "transistor_fc_khz", 2),
        ("model.cutoff_error_pct (limit -3 to 3)", "model", "cutoff_error_pct", 2),
        ("Error with the phase sections off (%)", "model", "cutoff_error_without_phase_pct", 2),
        ("Q, model", "model", "q", 3),
        ("Q, transistors", "model", "transistor_q", 3),
        ("DC gain, model (dB)", "model", "dc_gain_db", 3),
        ("Input noise 1 to 100 kHz, model (uVrms)", "model", "input_uvrms", 1),
        ("Power-down current of the core, model (uA)", "model", "powerdown_ua", 3),
    ])


# Name the netlist behind a bench's figures
def netlist(bench):
    names = {
        "model": "model against transistors",
        "sequencer": "RTL in Icarus",
        "sequencer_flow": "routed sequencer",
        "offset": "conveyor schematic",
    }
    return names.get(bench, "transistors, CC1 extracted")


# Write the table of rows
def rows(run, out):
    specs = []
    for path in ["signoff/leoc.limits.toml", "signoff/leoc.toml"]:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    found = {}
    for row in values(run):
        corner = row["where"].split(",")[0].split(" sample")[0]
        found.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Margin | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        if "min" in spec and "max" in spec:
            limit = f"{spec['min']} to {spec['max']}"
        elif "min" in spec:
            limit = f"{spec['min']} or more"
        else:
            limit = f"{spec['max']} or less"
        cells, margins = [], []
        for corner in CORNERS:
            taken = found.get(name, {}).get(corner, [])
            if not taken:
                cells.append("")
                continue
            low, high = min(taken), max(taken)
            cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
            if "min" in spec:
                margins.append(low - spec["min"])
            if "max" in spec:
                margins.append(spec["max"] - high)
        if not margins:
            fail(f"the run has no figure for row {name}")
        lines.append(f"| {name} | {limit} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {min(margins):.3g} | {netlist(spec['figure'].split('.')[0])} |")
    path = os.path.join(out, "rows_table.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"figures: wrote {path}")


def main():
    if len(sys.argv) != 4:
        fail("usage: python doc/figures.py RUN RECORDS OUT")
    run, records, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    response(run, out)
    noise(run, out)
    wakeup(run, out)
    distortion(records, out)
    tuning(run, records, out)
    tables(run, out)
    rows(run, out)


main()
