import argparse
import csv
import math
import os
import re
import sys

PLOTS = ("response", "edge_temperature", "hd3_amplitude", "startup", "supply_rejection")
CORNERS = ("tt", "ss_cold", "ff_hot")
SPANS = {"hi": "4 MHz", "lo": "2 MHz", "vlo": "1 MHz"}
SAMPLES = 8
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
           1.62: "tab:blue", 1.8: "black", 1.98: "tab:red"}
SOURCE = "schematic, drawn core extracted"


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: non-numeric value '{text}'") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: non-numeric value '{text}'")
    return value


def need(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing file")
    return path


# ngspice wrdata with a header row of vector names
def read_table(path, columns, least=2):
    with open(need(path)) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if len(lines) < least + 1:
        raise InputError(f"{path}: fewer than {least} data rows")
    names = lines[0]
    if any(re.fullmatch(r"[-+.\d][-+.\deE]*", name) for name in names):
        raise InputError(f"{path}: no header row of vector names")
    for column in columns:
        if column not in names:
            raise InputError(f"{path}: no column {column} (has {' '.join(names)})")
    table = {name: [] for name in names}
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise InputError(f"{path}: line {count} has {len(fields)} fields, the header {len(names)}")
        for name, field in zip(names, fields):
            table[name].append(number(field, f"{path}: line {count}"))
    return names, table


def increasing(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise InputError(f"{what} is not increasing")


def read_csv(path, header):
    with open(need(path), newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or rows[0] != header:
        raise InputError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 2:
        raise InputError(f"{path}: no data rows")
    for count, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise InputError(f"{path}: line {count} has {len(row)} fields, the header {len(header)}")
    return rows[1:]


# the run's command and commit, written by make datasheet beside its outputs
def run_name(folder):
    with open(need(os.path.join(folder, "run.txt"))) as stream:
        text = stream.read().strip()
    if not text:
        raise InputError(f"{folder}/run.txt: empty")
    return text


# values.csv of signoff: row, where, value, unit, netlist
def figures(folder, row):
    found = {}
    for name, where, value, _unit, _netlist in read_csv(os.path.join(folder, "values.csv"),
                                                       ["row", "where", "value", "unit", "netlist"]):
        if name == row:
            found[where] = number(value, f"{folder}/values.csv: {row} at {where}")
    if not found:
        raise InputError(f"{folder}/values.csv: no row {row}")
    return found


def response_data(runs):
    folder = os.path.join(runs, "ac_corners")
    data = {"run": run_name(folder), "curves": {}}
    edges = {span: figures(folder, f"edge_{span}") for span in SPANS}
    for corner in CORNERS:
        for span in SPANS:
            path = os.path.join(folder, "ac", corner, f"ac_{span}.txt")
            _, table = read_table(path, ("frequency", "gdb"))
            increasing(table["frequency"], f"{path}: frequency")
            if corner not in edges[span]:
                raise InputError(f"{folder}/values.csv: no edge_{span} at {corner}")
            data["curves"][corner, span] = (table["frequency"], table["gdb"], edges[span][corner])
    return data


def condition(where):
    words = where.split()
    if len(words) < 2 or any(word.startswith("sample") for word in words):
        return None
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if set(values) != {"temp", "vdd"}:
        return None
    return words[0], number(values["vdd"], where), number(values["temp"], where)


# edges at every supply and temperature of one corner, and the drift from 1.8 V, 27 C
def edge_temperature_data(runs):
    folder = os.path.join(runs, "ac_temp")
    data = {"run": run_name(folder), "spans": {}}
    for span in SPANS:
        points = {}
        for where, value in figures(folder, f"edge_{span}").items():
            found = condition(where)
            if found is None:
                raise InputError(f"{folder}/values.csv: edge_{span} at '{where}' is not a supply and temperature point")
            _, vdd, temp = found
            points.setdefault(vdd, []).append((temp, value))
        nominal = [value for vdd, line in points.items() for temp, value in line if vdd == 1.8 and temp == 27]
        if len(nominal) != 1:
            raise InputError(f"{folder}/values.csv: edge_{span} has no single point at 1.8 V, 27 C")
        for vdd, line in points.items():
            temps = sorted(temp for temp, _ in line)
            if len(temps) < 3 or temps[0] > -40 or temps[-1] < 85:
                raise InputError(f"{folder}/values.csv: edge_{span} at {vdd} V does not span -40 to 85 C in 3 points or more")
            line.sort()
        if sorted(points) != [1.62, 1.8, 1.98]:
            raise InputError(f"{folder}/values.csv: edge_{span} supplies are {sorted(points)}, not 1.62, 1.8 and 1.98 V")
        data["spans"][span] = {"lines": points, "nominal": nominal[0],
                               "drift": {(vdd, temp): 100.0 * (value - nominal[0]) / nominal[0]
                                         for vdd, line in points.items() for temp, value in line}}
    return data


def hd3_data(model):
    path = os.path.join(model, "hd3_amplitude.csv")
    rows = read_csv(path, ["amplitude_mvpp", "hd3_dbc"])
    amplitude = [number(a, f"{path}: amplitude_mvpp") for a, _ in rows]
    hd3 = [number(h, f"{path}: hd3_dbc") for _, h in rows]
    increasing(amplitude, f"{path}: amplitude_mvpp")
    if not amplitude[0] <= 200 <= amplitude[-1]:
        raise InputError(f"{path}: amplitude does not reach 200 mVpp")
    k = min(max(i for i, a in enumerate(amplitude) if a <= 200), len(amplitude) - 2)
    a0, a1, h0, h1 = amplitude[k], amplitude[k + 1], hd3[k], hd3[k + 1]
    at200 = h0 + (h1 - h0) * (200 - a0) / (a1 - a0)
    return {"run": path,
            "amplitude": amplitude, "hd3": hd3, "at200": at200}


def startup_data(runs, ready):
    folder = os.path.join(runs, "startup")
    path = os.path.join(folder, "startup", "tt", "startup.txt")
    names, table = read_table(path, ("vddi", "idd", "ready") if ready else ("vddi", "idd"))
    time = table[names[0]]
    increasing(time, f"{path}: time")
    return {"run": run_name(folder), "time": time, "vddi": table["vddi"], "idd": table["idd"],
            "ready": table["ready"] if ready else None}


# the rejection of the rail and of the differential output at each corner:
# the nominal run and the worst of the mismatch samples at each frequency
def supply_rejection_data(runs):
    folder = os.path.join(runs, "psrr_corners")
    data = {"run": run_name(folder), "corners": {}}
    for corner in CORNERS:
        curves = []
        for where in [corner] + [f"{corner}_sample_{k}" for k in range(1, SAMPLES + 1)]:
            path = os.path.join(folder, "psrr", where, "psrr_curves.txt")
            _, table = read_table(path, ("frequency", "out_db", "vddi_db"))
            increasing(table["frequency"], f"{path}: frequency")
            if curves and table["frequency"] != curves[0]["frequency"]:
                raise InputError(f"{path}: frequencies differ from {corner}'s nominal run")
            curves.append(table)
        worst = [max(values) for values in zip(*(curve["out_db"] for curve in curves[1:]))]
        data["corners"][corner] = {"frequency": curves[0]["frequency"], "vddi": curves[0]["vddi_db"],
                                   "out": curves[0]["out_db"], "out_worst": worst}
    return data


def summary(name, data):
    if name == "response":
        for (corner, span), (frequency, gain, edge) in data["curves"].items():
            print(f"response {corner} {span}: {len(frequency)} points, gain at {frequency[0]:g} Hz {gain[0]:.3f} dB, edge {edge:.4g} MHz")
    elif name == "edge_temperature":
        for span, one in sorted(data["spans"].items()):
            for (vdd, temp), drift in sorted(one["drift"].items()):
                print(f"edge_temperature {span} {vdd:g} V {temp:g} C: drift {drift:+.2f}%")
    elif name == "hd3_amplitude":
        print(f"hd3_amplitude: {len(data['amplitude'])} points, {data['at200']:.2f} dBc at 200 mVpp")
    elif name == "supply_rejection":
        for corner, one in data["corners"].items():
            print(f"supply_rejection {corner}: {len(one['frequency'])} points, vddi at most {max(one['vddi']):.2f} dB, "
                  f"output at most {max(one['out']):.2f} dB nominal, {max(one['out_worst']):.2f} dB in {SAMPLES} samples")
    elif name == "startup":
        ready = "no ready" if data["ready"] is None else f"ready {data['ready'][-1]:.3g} V at the end"
        print(f"startup: {len(data['time'])} points to {1e6 * data['time'][-1]:.3g} us, vddi {data['vddi'][-1]:.4g} V, "
              f"idd {1e3 * data['idd'][-1]:.4g} mA, {ready}")


# the caption's lines fit the figure's width, and the plots sit above them
def caption(figure, text):
    import textwrap
    width, height = figure.get_size_inches()
    lines = textwrap.wrap(text, int(width * 19))
    figure.tight_layout(rect=(0, (len(lines) * 0.12 + 0.1) / height, 1, 1))
    figure.text(0.01, 0.02 / height, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom")


def draw_response(data, plt):
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(9, 4.2))
    for (corner, span), (frequency, gain, edge) in data["curves"].items():
        style = {"hi": "-", "lo": "--", "vlo": ":"}[span]
        label = f"{corner}, {SPANS[span]} range, edge {edge:.3f} MHz"
        whole.semilogx(frequency, gain, style, color=COLOURS[corner], lw=1, label=label)
        relative = [g - gain[0] for g in gain]
        passband.semilogx(frequency, relative, style, color=COLOURS[corner], lw=1)
    whole.set(xlabel="frequency (Hz)", ylabel="gain, outp - outn over source (dB)", ylim=(-90, 0), xlim=(1e4, 1e8))
    passband.set(xlabel="frequency (Hz)", ylabel="gain against 10 kHz (dB)", ylim=(-3, 0.5), xlim=(3e4, 8e6))
    passband.axhline(-1.0, color="0.5", lw=0.6, ls=":")
    for axes in (whole, passband):
        axes.grid(True, which="both", lw=0.3, color="0.85")
    whole.legend(fontsize=6.5, loc="lower left")
    whole.set_title("Response, three ranges, three corners", fontsize=9)
    passband.set_title("Passband (ripple limit 1.0 dB dotted)", fontsize=9)
    return figure


def draw_edge_temperature(data, plt):
    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2))
    for panel, span in zip(axes, SPANS):
        one = data["spans"][span]
        for vdd, line in sorted(one["lines"].items()):
            panel.plot([t for t, _ in line], [v for _, v in line], "o-", ms=3, lw=1, color=COLOURS[vdd], label=f"VDD {vdd:g} V")
        for bound in (0.9, 1.1):
            panel.axhline(bound * one["nominal"], color="0.5", lw=0.6, ls=":")
        panel.set(xlabel="temperature (C)", ylabel="passband edge (MHz)")
        panel.set_title(f"{SPANS[span]} range at tt (drift limit +-10% dotted)", fontsize=9)
        panel.grid(True, lw=0.3, color="0.85")
        panel.legend(fontsize=7)
    return figure


def draw_hd3(data, plt):
    figure, axes = plt.subplots(figsize=(6, 4.2))
    axes.plot(data["amplitude"], data["hd3"], "o-", ms=3, lw=1, color="black")
    axes.axhline(-40, color="0.5", lw=0.6, ls=":")
    axes.axvline(200, color="0.5", lw=0.6, ls=":")
    axes.set(xlabel="input amplitude, differential (mVpp)", ylabel="HD3 (dBc)")
    axes.set_title(f"HD3 at 1 MHz, 4 MHz range: {data['at200']:.1f} dBc at 200 mVpp (limit -40 dBc dotted)", fontsize=9)
    axes.grid(True, lw=0.3, color="0.85")
    return figure


def draw_startup(data, plt):
    rows = 2 if data["ready"] is None else 3
    figure, axes = plt.subplots(rows, 1, figsize=(7, 1.7 * rows + 1.2), sharex=True)
    time = [1e6 * t for t in data["time"]]
    axes[0].plot(time, data["vddi"], color="black", lw=1)
    axes[0].set(ylabel="VDDI (V)")
    axes[1].plot(time, [1e3 * i for i in data["idd"]], color="black", lw=1)
    axes[1].set(ylabel="supply current (mA)")
    if data["ready"] is not None:
        axes[2].plot(time, data["ready"], color="black", lw=1)
        axes[2].set(ylabel="ready (V)")
    axes[-1].set(xlabel="time (us); the supply ramps from 0 V at 1 us to full at 11 us")
    for panel in axes:
        panel.grid(True, lw=0.3, color="0.85")
    axes[0].set_title("Start-up at tt", fontsize=9)
    return figure


def draw_supply_rejection(data, plt):
    figure, (rail, output) = plt.subplots(1, 2, figsize=(9, 4.2))
    for corner, one in data["corners"].items():
        rail.semilogx(one["frequency"], one["vddi"], color=COLOURS[corner], lw=1, label=corner)
        output.semilogx(one["frequency"], one["out"], ":", color=COLOURS[corner], lw=1, label=f"{corner}, nominal")
        output.semilogx(one["frequency"], one["out_worst"], "-", color=COLOURS[corner], lw=1,
                        label=f"{corner}, worst of {SAMPLES} samples")
    rail.axhline(-20, color="0.5", lw=0.6, ls=":")
    output.axhline(-40, color="0.5", lw=0.6, ls=":")
    rail.set(xlabel="frequency (Hz)", ylabel="VDDI over vdd (dB)", xlim=(1e4, 1e7))
    output.set(xlabel="frequency (Hz)", ylabel="outp - outn over vdd (dB)", xlim=(1e4, 1e7))
    rail.set_title("Rail, nominal (aim -20 dB dotted)", fontsize=9)
    output.set_title("Differential output (limit -40 dB dotted)", fontsize=9)
    for axes in (rail, output):
        axes.grid(True, which="both", lw=0.3, color="0.85")
        axes.legend(fontsize=6.5)
    return figure


# a 64-colour palette keeps the line plots small without visible loss
def save(figure, path, comment):
    import io
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "scripts/plots.py")
    info.add_text("Comment", comment)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)


def main():
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"one of {', '.join(PLOTS)}; default: every plot")
    parser.add_argument("--runs", default="build/datasheet/runs")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--check", action="store_true", help="read and summarise the inputs, draw nothing")
    parser.add_argument("--no-ready", action="store_true", help="draw start-up without the ready column")
    args = parser.parse_args()
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)} (known: {', '.join(PLOTS)})")

    readers = {
        "response": lambda: response_data(args.runs),
        "edge_temperature": lambda: edge_temperature_data(args.runs),
        "hd3_amplitude": lambda: hd3_data(args.model),
        "startup": lambda: startup_data(args.runs, not args.no_ready),
        "supply_rejection": lambda: supply_rejection_data(args.runs),
    }
    drawers = {"response": draw_response, "edge_temperature": draw_edge_temperature,
               "hd3_amplitude": draw_hd3, "startup": draw_startup,
               "supply_rejection": draw_supply_rejection}
    failed = []
    plt = None
    for name in args.plots or PLOTS:
        try:
            data = readers[name]()
        except (InputError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        summary(name, data)
        if args.check:
            continue
        if plt is None:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
        figure = drawers[name](data, plt)
        source = "the behavioural model" if name == "hd3_amplitude" else SOURCE
        if name == "startup" and data["ready"] is None:
            source += "; ready not drawn, the run has no ready column"
        caption(figure, f"Generated by scripts/plots.py from {data['run']}; {source}.")
        path = os.path.join(args.out, f"{name}.png")
        save(figure, path, f"generated by scripts/plots.py from {data['run']}")
        plt.close(figure)
        print(f"plots.py: wrote {path}")
    if failed:
        print(f"plots.py: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
