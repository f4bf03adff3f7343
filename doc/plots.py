#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gwarm.limits.toml"
PLOTS = ("read", "snm", "write")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

WIDTH_IN = 6.0
DPI = 100
READ_WINDOW_NS = (-0.5, 4.0)
WAVE_COLUMNS = ["time", "v(CLK)", "v(WL15)", "v(SAE)", "v(BL15)", "v(BLB15)", "v(Q15)"]
BUTTERFLY_SAMPLES = 8


class InputError(Exception):
    pass


# ------------------------------------------------------------------ inputs
def read_text(path):
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path.read_text()


def figure(path, name, text=None):
    """The one value that a run printed as 'name = value'."""
    if text is None:
        text = read_text(path)
    lines = [line for line in text.splitlines()
             if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise InputError(f"{path}: no line '{name} = ...'")
    if len(lines) > 1:
        raise InputError(f"{path}: {len(lines)} lines '{name} = ...', one expected")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise InputError(f"{path}: garbled line '{lines[0].strip()}'")
    return float(match.group(1))


def corner_text(run_folder):
    """Process, supply and temperature from the header of the run's deck."""
    path = run_folder / "run.sp"
    first = read_text(path).splitlines()[:1]
    match = re.fullmatch(r"\* run at (\w+, [\d.]+ V, -?[\d.]+ C)\b.*", first[0] if first else "")
    if not match:
        raise InputError(f"{path}: first line does not name the corner")
    return re.sub(r"(-?\d+)\.0+ C", r"\1 C", match.group(1))


def supply(run_folder):
    path = run_folder / "run.sp"
    match = re.search(rf"^\.param vdd=({NUMBER})\s*$", read_text(path), re.M)
    if not match:
        raise InputError(f"{path}: no '.param vdd=' line")
    return float(match.group(1))


def netlist(run_folder):
    """Which blocks of the run were extracted, from its cells.spice."""
    path = run_folder / "cells.spice"
    blocks = re.findall(r"^\* (gwarm_\w+)(, extracted by Magic)?\s*$", read_text(path), re.M)
    if not blocks:
        raise InputError(f"{path}: names no gwarm block")
    extracted = [name for name, mark in blocks if mark]
    if not extracted:
        return "schematic"
    if len(extracted) == len(blocks):
        return "extracted (C only)"
    return ", ".join(extracted) + " extracted (C only), other blocks schematic"


def values(build, row):
    """The rows of spec/values.csv for one limit row, as (where, value)."""
    path = build / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path}: unexpected header {reader.fieldnames}")
        found = []
        for number, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            if not re.fullmatch(NUMBER, record["value"] or ""):
                raise InputError(f"{path} line {number}: garbled value '{record['value']}'")
            found.append((record["where"], float(record["value"])))
    if not found:
        raise InputError(f"{path}: no figure of row {row}")
    return found


def limit(row, key):
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == row and key in spec:
            return spec[key]
    raise InputError(f"{LIMITS}: row {row} has no {key}")


def samples(folder, prefix, count):
    """Run folders PREFIX_sample_1 to _COUNT, and no others."""
    paths = [folder / f"{prefix}_sample_{index}" for index in range(1, count + 1)]
    missing = [path.name for path in paths if not path.is_dir()]
    if missing:
        raise InputError(f"{folder}: {len(missing)} of {count} sample folders missing ({missing[0]} first)")
    extra = len(list(folder.glob(f"{prefix}_sample_*"))) - count
    if extra:
        raise InputError(f"{folder}: {extra} sample folders beyond the {count} of the run")
    return paths


def sample_count(where, path):
    match = re.search(r"of (\d+) samples", where)
    if not match:
        raise InputError(f"{path}: '{where}' gives no sample count")
    return int(match.group(1))


def table(path, columns, minimum_rows, header=None):
    """Whitespace columns of numbers, with an optional header line."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if header is not None and number == 1:
            if fields != header:
                raise InputError(f"{path}: header {fields}, expected {header}")
            continue
        if len(fields) != columns or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise InputError(f"{path} line {number}: garbled")
        rows.append([float(field) for field in fields])
    if len(rows) < minimum_rows:
        raise InputError(f"{path}: {len(rows)} rows, at least {minimum_rows} expected")
    for number in range(1, len(rows)):
        if rows[number][0] <= rows[number - 1][0]:
            raise InputError(f"{path}: first column does not increase at row {number + 1}")
    return rows


# ------------------------------------------------------------------ read
def load_read(build):
    folder = build / "spec" / "read"
    runs = [path for path in folder.glob("ss_temp_125*") if re.fullmatch(r"ss_temp_125(\.0+)?", path.name)]
    if len(runs) != 1:
        raise InputError(f"{folder}: expected one run at ss, 125 C, found {len(runs)}")
    run = runs[0]
    log = run / "run.log"
    text = read_text(log)

    data = {
        "corner": corner_text(run),
        "netlist": netlist(run),
        "vdd": supply(run),
        "waves": table(run / "read_waves.dat", len(WAVE_COLUMNS), 100, WAVE_COLUMNS),
    }
    for name in ("tc1", "tc0", "ts1", "ts0", "dv1", "dvr0",
                 "t_access_rise_ns", "t_access_fall_ns", "t_access_ns", "dv_bl_mv"):
        data[name] = figure(log, name, text)

    end = data["waves"][-1][0]
    if end < data["tc0"] + READ_WINDOW_NS[1] * 1e-9:
        raise InputError(f"{run / 'read_waves.dat'}: ends at {end * 1e9:.2f} ns, before the read of 0 does")
    return data


def draw_read(data, run, png):
    import matplotlib.pyplot as plt

    waves = data["waves"]
    time = [row[0] for row in waves]
    fig, axes = plt.subplots(3, 2, figsize=(WIDTH_IN, 4.6), sharex=True, sharey="row")
    reads = (("read of 1", data["tc1"], data["ts1"], data["dv1"], data["t_access_rise_ns"]),
             ("read of 0", data["tc0"], data["ts0"], data["dvr0"], data["t_access_fall_ns"]))

    for column, (label, clock, sense, differential, access) in enumerate(reads):
        shown = [index for index, value in enumerate(time)
                 if READ_WINDOW_NS[0] <= (value - clock) * 1e9 <= READ_WINDOW_NS[1]]
        x = [(time[index] - clock) * 1e9 for index in shown]

        def trace(axis, column_index, name, style):
            axis.plot(x, [waves[index][column_index] for index in shown], style, lw=1, label=name)

        top, middle, bottom = axes[0][column], axes[1][column], axes[2][column]
        trace(top, 1, "CLK", "k-")
        trace(top, 2, "WL15", "C0-")
        trace(top, 3, "SAE", "C3-")
        trace(middle, 4, "BL15", "C0-")
        trace(middle, 5, "BLB15", "C1-")
        trace(bottom, 6, "Q15", "C2-")

        sense_ns = (sense - clock) * 1e9
        middle.axvline(sense_ns, color="C3", lw=0.6, ls=":")
        middle.annotate(f"{abs(differential) * 1e3:.1f} mV at SAE", (sense_ns, 0.1 * data["vdd"]),
                        xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=7)
        bottom.axvline(access, color="C2", lw=0.6, ls=":")
        bottom.annotate(f"{access:.3f} ns", (access, 0.5 * data["vdd"]),
                        xytext=(4, 0), textcoords="offset points", fontsize=7)
        top.set_title(label, fontsize=8)
        bottom.set_xlabel("time after CLK (ns)", fontsize=8)

    for axis, name in zip(axes[:, 0], ("control (V)", "bit lines (V)", "output (V)")):
        axis.set_ylabel(name, fontsize=8)
    for axis in axes.flat:
        axis.tick_params(labelsize=7)
        axis.set_ylim(-0.1 * data["vdd"], 1.15 * data["vdd"])
        axis.grid(lw=0.3)
    for row, place in zip(axes, ("center right", "center right", "lower left")):
        row[1].legend(fontsize=6, loc=place)

    fig.suptitle(f"Read of word 15 at {data['corner']}, trim code 0\n"
                 f"{run}\n{data['netlist']}", fontsize=8)
    save(fig, png, run)


# ------------------------------------------------------------------ snm
def load_snm(build):
    rows = values(build, "read_snm")
    values_path = build / "spec" / "values.csv"
    corners = {}
    for where, value in rows:
        condition = where.split(",")[0]
        corners.setdefault(condition, {"where": where, "bounds": []})["bounds"].append(value)

    expected = limit("read_snm", "corners")
    found = [condition.split()[0] for condition in corners]
    if sorted(found) != sorted(expected):
        raise InputError(f"{values_path}: read_snm at {', '.join(found)}, expected {', '.join(expected)}")

    data = {"corners": [], "limit": float(limit("read_snm", "min"))}
    for condition, entry in corners.items():
        if len(entry["bounds"]) != 2:
            raise InputError(f"{values_path}: read_snm at {condition} has {len(entry['bounds'])} values, two expected")
        count = sample_count(entry["where"], values_path)
        prefix = condition.replace(" ", "_").replace("=", "_")
        folders = samples(build / "spec" / "snm", prefix, count)
        margins = [figure(folder / "post.log", "rsnm_mv") for folder in folders]

        # values.csv gives mean less and plus three sigma
        low, high = min(entry["bounds"]), max(entry["bounds"])
        data["corners"].append({
            "name": condition.split()[0], "condition": condition, "folders": folders,
            "margins": margins, "mean": (low + high) / 2, "low": low, "count": count,
        })

    worst = min(data["corners"], key=lambda corner: corner["low"])
    folders = worst["folders"]
    least = min(range(len(folders)), key=lambda index: worst["margins"][index])
    chosen = list(range(min(BUTTERFLY_SAMPLES, len(folders))))
    if least not in chosen:
        chosen.append(least)

    curves = []
    for index in chosen:
        left = table(folders[index] / "snm_left.dat", 3, 10)
        right = table(folders[index] / "snm_right.dat", 3, 10)
        curves.append({"sample": index + 1, "margin": worst["margins"][index], "least": index == least,
                       "left": ([row[1] for row in left], [row[2] for row in left]),
                       "right": ([row[2] for row in right], [row[1] for row in right])})
    data.update(worst=worst, curves=curves,
                corner=corner_text(folders[0]), netlist=netlist(folders[0]))
    return data


def draw_snm(data, run, png):
    import matplotlib.pyplot as plt

    fig, (butterfly, spread) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.3),
                                            gridspec_kw={"width_ratios": [1, 1.25]})

    for curve in sorted(data["curves"], key=lambda item: item["least"]):
        style = {"color": "C3", "lw": 1.0} if curve["least"] else {"color": "0.6", "lw": 0.6}
        butterfly.plot(*curve["left"], **style)
        butterfly.plot(*curve["right"], **style)
    least = next(curve for curve in data["curves"] if curve["least"])
    butterfly.plot([], [], color="0.6", lw=0.6, label=f"samples 1 to {BUTTERFLY_SAMPLES}")
    butterfly.plot([], [], color="C3", lw=1.0, label=f"sample {least['sample']}, {least['margin']:.1f} mV")
    butterfly.set_aspect("equal")
    butterfly.set_xlabel("QB (V)", fontsize=8)
    butterfly.set_ylabel("Q (V)", fontsize=8)
    butterfly.set_title(f"butterfly, {data['worst']['name']}", fontsize=8)
    butterfly.legend(fontsize=6, loc="lower left")

    for position, corner in enumerate(data["corners"]):
        count = len(corner["margins"])
        offsets = [position + 0.25 * ((index * 0.618) % 1 - 0.5) for index in range(count)]
        spread.plot(offsets, corner["margins"], ".", color="0.65", ms=2)
        spread.plot([position - 0.2, position + 0.2], [corner["mean"]] * 2, "k-", lw=1)
        spread.plot([position - 0.2, position + 0.2], [corner["low"]] * 2, "C3-", lw=1.5)
        spread.annotate(f"{corner['low']:.1f}", (position, corner["low"]), xytext=(0, -9),
                        textcoords="offset points", ha="center", fontsize=6, color="C3")
    spread.axhline(data["limit"], color="C3", lw=0.8, ls="--")
    spread.plot([], [], "k-", lw=1, label="mean")
    spread.plot([], [], "C3-", lw=1.5, label="mean less 3 sigma")
    spread.plot([], [], "C3--", lw=0.8, label=f"limit {data['limit']:g} mV")
    spread.set_xticks(range(len(data["corners"])), [corner["name"] for corner in data["corners"]])
    spread.set_ylabel("read SNM (mV)", fontsize=8)
    spread.set_title(f"{data['worst']['count']} samples a corner, 1.08 V, 125 C", fontsize=8)
    spread.legend(fontsize=6, loc="upper right")

    for axis in (butterfly, spread):
        axis.tick_params(labelsize=7)
        axis.grid(lw=0.3)
    fig.suptitle(f"Read SNM, worst corner {data['corner']}\n{run}, bitcell {data['netlist']}", fontsize=8)
    save(fig, png, run)


# ------------------------------------------------------------------ write
def load_write(build):
    where, mean = values(build, "write_margin_mc_mean")[0]
    sigma = values(build, "write_margin_mc_sigma")[0][1]
    values_path = build / "spec" / "values.csv"
    condition = where.split(",")[0]
    folders = samples(build / "spec" / "write", condition, sample_count(where, values_path))

    margins = []
    for folder in folders:
        log = folder / "run.log"
        text = read_text(log)
        if figure(log, "flipped", text) != 1:
            raise InputError(f"{log}: the cell did not flip")
        margins.append(figure(log, "wm_ps", text))

    mpv = build / "spec" / "write_mpv" / condition
    command_log = mpv / "command.log"
    command_text = read_text(command_log)
    nominal = re.search(rf"^nominal\s+wm\s+({NUMBER}) ps\s+flipped 1\b", read_text(mpv / "mpv.log"), re.M)
    if not nominal:
        raise InputError(f"{mpv / 'mpv.log'}: no nominal write that flipped")

    return {
        "margins": margins, "mean": mean, "sigma": sigma,
        "nominal": float(nominal.group(1)),
        "mpv4": figure(command_log, "wm_mpv4_ps", command_text),
        "mpv45": figure(command_log, "wm_mpv45_ps", command_text),
        "limit": float(limit("write_margin_mpv", "min")),
        "corner": corner_text(folders[0]),
        "netlist": netlist(folders[0]),
        "mpv_netlist": netlist(mpv),
    }


def draw_write(data, run, png):
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(WIDTH_IN, 3.2))
    low = min(data["limit"], min(data["margins"])) - 10
    high = max(data["nominal"], max(data["margins"])) + 10
    width = 5.0
    edges = [low + width * index for index in range(int((high - low) / width) + 2)]
    axis.hist(data["margins"], bins=edges, color="0.75", edgecolor="0.4", lw=0.5,
              label=f"Monte Carlo, {len(data['margins'])} samples "
                    f"(mean {data['mean']:.1f} ps, sigma {data['sigma']:.1f} ps)")

    marks = ((data["limit"], "C3", "--", f"limit {data['limit']:g} ps"),
             (data["mpv45"], "C1", "-", f"MPV 4.5 sigma {data['mpv45']:.1f} ps"),
             (data["mpv4"], "C0", "-", f"MPV 4 sigma {data['mpv4']:.1f} ps"),
             (data["nominal"], "k", ":", f"nominal {data['nominal']:.1f} ps"))
    for value, colour, style, label in marks:
        axis.axvline(value, color=colour, ls=style, lw=1.2, label=label)

    axis.set_xlim(low, high)
    axis.set_xlabel("dynamic write margin (ps)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(lw=0.3)
    axis.legend(fontsize=6, loc="upper left")
    label = data["netlist"]
    if data["mpv_netlist"] != label:
        label = f"Monte Carlo {label}, MPV {data['mpv_netlist']}"
    fig.suptitle(f"Write margin of xcell_15_15 at {data['corner']}, trim code 0\n{run}\n{label}",
                 fontsize=8)
    save(fig, png, run)


# ------------------------------------------------------------------ output
def save(fig, png, run):
    import matplotlib.pyplot as plt

    fig.tight_layout()
    metadata = {"Software": None,
                "Description": f"Made by doc/plots.py from the {run}"}
    fig.savefig(png, dpi=DPI, metadata=metadata, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"plots: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off build folder.")
    parser.add_argument("build", nargs="?", default="build/signoff/gwarm",
                        help="sign-off build folder (default build/signoff/gwarm)")
    parser.add_argument("--run", help="name of the run, printed in each title (default: the folder)")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, of read,snm,write")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    arguments = parser.parse_args()

    try:
        import matplotlib
    except ImportError:
        sys.exit("plots: error: matplotlib is not installed for this Python; set PLOT_PYTHON")
    matplotlib.use("Agg")

    only = arguments.only.split(",")
    unknown = [name for name in only if name not in PLOTS]
    if unknown:
        sys.exit(f"plots: error: unknown plot {unknown[0]}; choose from {','.join(PLOTS)}")
    build = Path(arguments.build)
    run = arguments.run or f"run in {build}"
    output = Path(arguments.out)
    if not build.is_dir():
        sys.exit(f"plots: error: build folder {build} does not exist")
    if not output.is_dir():
        sys.exit(f"plots: error: output folder {output} does not exist")

    # every input is read before any plot is drawn
    plots = {"read": (load_read, draw_read, "read_ss.png"),
             "snm": (load_snm, draw_snm, "snm_butterfly.png"),
             "write": (load_write, draw_write, "write_margin.png")}
    try:
        loaded = [(plots[name], plots[name][0](build)) for name in PLOTS if name in only]
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots: error: {error}")

    for (_, draw, name), data in loaded:
        draw(data, run, output / name)


if __name__ == "__main__":
    main()
