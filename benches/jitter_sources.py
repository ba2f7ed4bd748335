#!/usr/bin/env python3
"""Period jitter split by noise source"""

import math
import os
import re
import struct
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHARGE_E = 1.602176634e-19
LOW_HZ = 10.0
SUM_TOLERANCE = 0.01

GROUPS = {
    "pair": ("conveyor pair", "XMR XM1 XM2"),
    "loads": ("loads", "XM3 XM4 XRS3 XRS4 XR1 XR2"),
    "second": ("second stage", "XM9 XM10 XMT1 XMT2 XRT XM7 XM8 XM11 XRS11 XM12"),
    "outputs": ("output mirrors and replicas",
                "XM14 XM16 XM18 XCC XRZ XM21 XM23 XM24 XM25 XM26 XRB XM27 XM28 XM29 XM30 XSRC XRC XM15 XM19 XM19S"),
    "rx": ("RX", ""),
    "bias": ("bias block and divider tap Y", ""),
    "aid": ("start-up aid, clamps, chopper switches, dummies, wells and bench",
            "XMRS XIBSC XDETP XDETN XAIDP1 XAIDP2 XAIDN1 XAIDN2 XAIDBP1 XAIDBP2 XAIDBN1 XAIDBN2 XAIDNP1 "
            "XAIDNP2 XAIDNN1 XAIDNN2 XAIDPP XAIDPN XAIS XRAI XANS XRAN XAGS XRAG XAXS XRAX "
            "XS1 XS2 XS3 XS4 XS5 XS6 XS7 XDMR1 XDM11 XDM21 XDM22 XCKBP XCKBN XCKAP XCKAN "
            "XSG9A XSG9AP XSG9B XSG9BP XSG10A XSG10AP XSG10B XSG10BP XSQ9A XSQ9AP XSQ9B XSQ9BP XSQ10A XSQ10AP XSQ10B XSQ10BP XSQ7A XSQ7AP XSQ7B XSQ7BP XSQ8A XSQ8AP XSQ8B XSQ8BP"),
    "taps": ("divider taps VL and VH", ""),
    "comparators": ("comparators", ""),
}

# The chopper swaps the second stage between its gates and NL and X3. The pair, the loads, M11 and
# M12 stay outside it.
CHOPPED = set("XM9 XM10 XMT1 XMT2 XRT XM7 XM8".split())

CONVEYOR_CELLS = {"xrx": "rx", "xbias": "bias", "xdivider": "bias", "xwells": "aid",
                  "xcomplo": "comparators", "xcomphi": "comparators"}
RAMP_RUNS = ("zp", "zn", "sum")
TRIP_RUNS = ("lo", "hi")


class BadRun(ValueError):
    """A run folder that lacks a file or a figure, or holds one that cannot be read."""


# Raw files

def read_raw(path):
    """(names, {name: column}) of an ngspice raw file with one real plot, binary or ascii."""
    data = Path(path).read_bytes()
    for marker in (b"Binary:\n", b"Values:\n"):
        start = data.find(marker)
        if start >= 0:
            break
    else:
        raise BadRun(f"{path} has no Binary: or Values: section")
    lines = data[:start].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise BadRun(f"{path} has a garbled header") from None
    if any("complex" in line for line in lines if line.startswith("Flags:")):
        raise BadRun(f"{path} holds complex data, not noise densities")
    body = data[start + len(marker):]
    if marker == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise BadRun(f"{path} is cut short")
        values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    else:
        tokens = body.split()
        if len(tokens) != (count + 1) * points:
            raise BadRun(f"{path} holds {len(tokens)} tokens, not {(count + 1) * points}")
        values = []
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            try:
                if int(row[0]) != point:
                    raise ValueError
                values += [float(token) for token in row[1:]]
            except ValueError:
                raise BadRun(f"{path} point {point} is garbled: {row[0]!r} ...") from None
    columns = {name: list(values[k::count]) for k, name in enumerate(names)}
    if any(not math.isfinite(value) for value in values):
        raise BadRun(f"{path} holds a value that is not finite")
    return names, columns


def frequencies_of(columns, path):
    """The rising frequency column of a noise plot."""
    frequency = columns.get("frequency")
    if not frequency or len(frequency) < 20:
        raise BadRun(f"{path} has no frequency sweep of at least 20 points")
    if any(low <= 0 or high <= low for low, high in zip(frequency, frequency[1:])):
        raise BadRun(f"{path} has frequencies that do not rise")
    return frequency


def generators(names, columns, path):
    """{(device, generator): density column} of a noise plot, checked against its total."""
    present = set(names)
    found = {}
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        for separator in ".", "_":
            device, _, generator = name.rpartition(separator)
            if device in present and device != "onoise":
                found[(device, generator)] = columns[name]
                break
    if not found or "onoise_spectrum" not in columns:
        raise BadRun(f"{path} holds no noise generators; the .noise run needs a summary count")
    total = columns["onoise_spectrum"]
    for point, density in enumerate(total):
        summed = math.sqrt(sum(column[point] ** 2 for column in found.values()))
        if abs(summed - density) > SUM_TOLERANCE * density:
            raise BadRun(f"{path}: the generators add up to {summed:.4g}, not the total {density:.4g}")
    return found


def device_path(vector):
    """Hierarchical path of the device behind a noise or current vector, without its model leaf."""
    name = re.sub(r"^(onoise[._]|i\(@)", "", vector)
    name = re.sub(r"\[\w+\]\)$", "", name)
    name = re.sub(r"^[a-z]\.", "", name)
    return name


def instance_of(path):
    """The cell instance and its element (xccii.xm1), or a top-level element (rib)."""
    parts = path.split(".")
    return ".".join(parts[:2]) if parts[0].startswith("x") and len(parts) > 1 else parts[0]


# Netlists

def elements(text, cell):
    """[(instance, kind, {terminal: net}, model)] of one subcircuit; kind m, r, c or d."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0].lower() != "x":
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model = nets.pop() if nets else ""
        if "fet" in model and len(nets) == 4:
            found.append((words[0].lower(), "m", dict(zip("dgsb", nets)), model))
        elif "__res_" in model and len(nets) >= 2:
            found.append((words[0].lower(), "r", {"a": nets[0], "b": nets[1]}, "res"))
        elif "cap" in model:
            found.append((words[0].lower(), "c", {}, model))
        elif "diode" in model:
            found.append((words[0].lower(), "d", dict(zip("ac", nets)), model))
        else:
            raise BadRun(f"{words[0]} in {cell} is of no kind that the split knows: {model}")
    if not found:
        raise BadRun(f"subcircuit {cell} is missing or empty")
    return found


def mos_key(element):
    _, _, nets, model = element
    return model, nets["g"], nets["b"], frozenset((nets["d"], nets["s"]))


def resistor_chains(devices, named):
    """{segment: (end, end)} after joining resistor segments through nets that only they touch."""
    touches = {}
    for name, kind, nets, _ in devices:
        if kind == "c":
            continue
        for terminal, net in nets.items():
            touches.setdefault(net, []).append((name, kind))
    inner = {net for net, users in touches.items()
             if net not in named and len(users) == 2 and all(kind == "r" for _, kind in users)}
    resistors = {name: (nets["a"], nets["b"]) for name, kind, nets, _ in devices if kind == "r"}
    chains = {}
    for start in resistors:
        if start in chains:
            continue
        members, ends, queue = {start}, [], [start]
        while queue:
            segment = queue.pop()
            for net in resistors[segment]:
                if net not in inner:
                    ends.append(net)
                    continue
                for other, _ in touches[net]:
                    if other not in members:
                        members.add(other)
                        queue.append(other)
        for segment in members:
            chains[segment] = tuple(sorted(ends))
    return chains


def match_devices(schematic, netlist):
    """{netlist instance: [schematic instances]} of one cell by the nets of each device, [] for a shorted resistor."""
    named = {net for _, _, nets, _ in schematic for net in nets.values()}
    by_key = {}
    for element in schematic:
        name, kind, nets, _ = element
        if kind == "m":
            by_key.setdefault(("m", mos_key(element)), []).append(name)
        elif kind in "rd":
            by_key.setdefault((kind, tuple(sorted(nets.values()))), []).append(name)
    chains = resistor_chains(netlist, named)
    found = {}
    for element in netlist:
        name, kind, nets, _ = element
        if kind == "c":
            continue
        if kind == "r" and len(set(chains[name])) == 1:
            found[name] = []
            continue
        if kind == "m":
            key = ("m", mos_key(element))
        elif kind == "r":
            key = ("r", chains[name])
        else:
            key = ("d", tuple(sorted(nets.values())))
        if key not in by_key:
            raise BadRun(f"{name} ({kind} on {', '.join(sorted(set(nets.values())))}) matches no device of the schematic")
        found[name] = by_key[key]
    return found


def group_of_cell(instance, groups):
    """(group, chopped) of a schematic instance of the conveyor."""
    upper = instance.upper()
    for group, (_, members) in groups.items():
        if upper in members.split():
            return group, upper in CHOPPED
    raise BadRun(f"{upper} of the conveyor belongs to no source group")


# Weights

def hat_weights(frequencies, first, kernel, cycle_s):
    """Integrals of kernel(f) times each point's hat function, the density linear in f between points."""
    weights = [0.0] * len(frequencies)
    for k in range(first, len(frequencies) - 1):
        low, high = frequencies[k], frequencies[k + 1]
        steps = max(8, math.ceil((high - low) * cycle_s * 24))
        width = (high - low) / steps
        for step in range(steps):
            share = (step + 0.5) / steps
            value = kernel(low + share * (high - low)) * width
            weights[k] += value * (1 - share)
            weights[k + 1] += value * share
    return weights


def ramp_weights(frequencies, ramp_s, low_hz):
    """Window weights of one ramp (a), of two adjacent ramps' cross term (b), and the quadrature bound (c)."""
    first = next((k for k, f in enumerate(frequencies) if f >= low_hz * (1 - 1e-9)), None)
    if first is None or first > len(frequencies) - 10:
        raise BadRun(f"the noise sweep has too few points above {low_hz} Hz")

    def window(f):
        return (math.sin(math.pi * f * ramp_s) / (math.pi * f)) ** 2

    a = hat_weights(frequencies, first, window, ramp_s)
    b = hat_weights(frequencies, first, lambda f: window(f) * math.cos(2 * math.pi * f * ramp_s), ramp_s)
    c = hat_weights(frequencies, first, lambda f: window(f) * abs(math.sin(2 * math.pi * f * ramp_s)), ramp_s)
    return a, b, c


def trip_weights(frequencies, period_s, low_hz):
    """Weights of one trip (d) and of the same trip one period later (e)."""
    first = next((k for k, f in enumerate(frequencies) if f >= low_hz * (1 - 1e-9)), None)
    if first is None or first > len(frequencies) - 10:
        raise BadRun(f"the noise sweep has too few points above {low_hz} Hz")
    d = hat_weights(frequencies, first, lambda f: 1.0, period_s)
    e = hat_weights(frequencies, first, lambda f: math.cos(2 * math.pi * f * period_s), period_s)
    return d, e


def ramp_variances(charging, discharging, summed, weights):
    """(unchopped, chopped, bound) charge variance in C2 of one source from its three current densities in A2/Hz.

    The sum holds the noise of both ramp currents, taken as magnitudes, so half of what it holds
    beyond the two alone is their in-phase cross density. The chopper turns the sign of that term.
    """
    a, b, c = weights
    alone = cross = bound = 0.0
    for k, (p, n, s) in enumerate(zip(charging, discharging, summed)):
        real = (s - p - n) / 2
        alone += a[k] * (p + n)
        cross += 2 * b[k] * real
        bound += 2 * c[k] * math.sqrt(max(p * n - real * real, 0.0))
    return alone + cross, alone - cross, bound


def trip_variance(density, weights, upper):
    """Variance in V2 of the window error that one comparator's input-referred density (V2/Hz) adds to a period.

    A trip moves the turning point of the ramp as well as the edge. The lower trip turns both
    ramps of a period, so it counts twice; the upper trip bounds the period at both ends.
    """
    d, e = weights
    if upper:
        return sum((2 * dk + 2 * ek) * value for dk, ek, value in zip(d, e, density))
    return sum(4 * dk * value for dk, value in zip(d, density))


# Run folder

def figure(text, name):
    """The one positive value printed as 'name = number'."""
    try:
        return measure.figure(text, name)
    except measure.BadLog as error:
        raise BadRun(str(error)) from None


def device_map(folder, schematic_text, groups):
    """{noise device instance: (group, chopped, schematic name)} for the conveyor's devices."""
    schematic = elements(schematic_text, "ccii")
    for name, _, _, _ in schematic:
        group_of_cell(name, groups)
    netlist = elements((folder / "cells.spice").read_text(), "ccii")
    mapping = {}
    for name, candidates in match_devices(schematic, netlist).items():
        if not candidates:
            mapping[f"xccii.{name}"] = ("aid", False, f"xccii.{name} (shorted)")
            continue
        places = {group_of_cell(candidate, groups) for candidate in candidates}
        if len(places) > 1:
            raise BadRun(f"{name} matches {', '.join(candidates)}, which are split differently")
        mapping[f"xccii.{name}"] = (*places.pop(), f"xccii.{candidates[0]}")
    return mapping


def split(folder, schematic_text=None, groups=None, low_hz=LOW_HZ):
    """Per-group and per-device variances of the period, unchopped and chopped."""
    folder = Path(folder)
    groups = groups or GROUPS
    text = (folder / "run.log").read_text()
    current = figure(text, "sources_current_ua") * 1e-6
    window = figure(text, "sources_window_v")
    load = figure(text, "sources_load_ohm")
    sense = figure(text, "sources_sense_pf") * 1e-12
    charge = sense * window
    ramp_s = charge / current
    slope = current / sense
    if schematic_text is None:
        schematic_text = (ROOT / "cells" / "ccii.spice").read_text()
    mapping = device_map(folder, schematic_text, groups)

    runs = {}
    for run in RAMP_RUNS + TRIP_RUNS:
        path = folder / f"noise_{run}.raw"
        names, columns = read_raw(path)
        runs[run] = (frequencies_of(columns, path), generators(names, columns, path), columns)
    frequencies = runs["zp"][0]
    if any(runs[run][0] != frequencies for run in runs):
        raise BadRun("the noise runs have different frequencies")

    def place(device, trips):
        instance = instance_of(device_path(device))
        if trips:
            return ("taps" if instance.startswith("xdivider.") else "comparators"), False, instance
        if instance in mapping:
            return mapping[instance]
        if instance.startswith("xccii."):
            raise BadRun(f"{instance} is in the noise runs but not in the conveyor netlist")
        return CONVEYOR_CELLS.get(instance.split(".")[0], "aid"), False, instance

    totals = {}

    def add(group, instance, flicker, values):
        for key in (("group", group), ("device", instance)):
            entry = totals.setdefault(key, {"unchopped": 0.0, "chopped": 0.0, "flicker": 0.0, "bound": 0.0})
            entry["unchopped"] += values[0]
            entry["chopped"] += values[1]
            entry["bound"] += values[2]
            if flicker:
                entry["flicker"] += values[0]
            if key[0] == "device":
                entry["group"] = group

    weights = ramp_weights(frequencies, ramp_s, low_hz)
    scale = 1 / load ** 2
    to_period = 1 / (2 * charge) ** 2
    charging, discharging, summed = (runs[run][1] for run in RAMP_RUNS)
    for generator in charging.keys() | discharging.keys() | summed.keys():
        densities = [[scale * v * v for v in table.get(generator, [0.0] * len(frequencies))]
                     for table in (charging, discharging, summed)]
        unchopped, chopped, bound = ramp_variances(*densities, weights)
        group, is_chopped, instance = place(generator[0], trips=False)
        add(group, instance, generator[1] == "1overf",
            (unchopped * to_period, (chopped if is_chopped else unchopped) * to_period, bound * to_period))

    trip = trip_weights(frequencies, 2 * ramp_s, low_hz)
    trip_rms, trip_bandwidth = {}, {}
    for run in TRIP_RUNS:
        _, found, columns = runs[run]
        if not columns["inoise_spectrum"][0] > 0:
            raise BadRun(f"comparator {run} has no input-referred noise at {frequencies[0]:g} Hz")
        gain = columns["onoise_spectrum"][0] / columns["inoise_spectrum"][0]
        if not gain > 10:
            raise BadRun(f"comparator {run} has a gain of {gain:.3g} at its decision node, so it is not at its trip")
        total = 0.0
        for generator, column in found.items():
            density = [(value / gain) ** 2 for value in column]
            total += sum(d * value for d, value in zip(trip[0], density))
            variance = trip_variance(density, trip, upper=run == "hi") / (slope * 2 * ramp_s) ** 2
            group, _, instance = place(generator[0], trips=True)
            add(group, f"{instance} ({run})", generator[1] == "1overf", (variance, variance, 0.0))
        trip_rms[run] = math.sqrt(total)
        response = [(out / inp / gain) ** 2 if inp > 0 else 0.0
                    for out, inp in zip(columns["onoise_spectrum"], columns["inoise_spectrum"])]
        trip_bandwidth[run] = sum(d * value for d, value in zip(trip[0], response))

    return {"totals": totals, "ramp_s": ramp_s, "charge_c": charge, "current_a": current, "trip_rms_v": trip_rms,
            "trip_bandwidth_hz": trip_bandwidth,
            "currents": device_currents(folder, mapping), "groups": groups}


def device_currents(folder, mapping):
    """{group: summed drain current of its transistors in A} from the operating point, RX by its own current."""
    path = folder / "op.raw"
    names, columns = read_raw(path)
    currents = {}
    for name in names:
        drain = name.endswith("[id])") and name.startswith("i(@m.")
        body = name.endswith(".rbody[i])") and name.startswith("i(@r.xrx.")
        if not (drain or body):
            continue
        instance = instance_of(device_path(name))
        group = mapping.get(instance, (None,))[0] if instance.startswith("xccii.") else None
        if body:
            currents["rx"] = max(currents.get("rx", 0.0), abs(columns[name][0]))
        elif group:
            currents[group] = currents.get(group, 0.0) + abs(columns[name][0])
        elif instance.startswith("xbias."):
            currents["bias"] = currents.get("bias", 0.0) + abs(columns[name][0])
    if "rx" not in currents or "pair" not in currents:
        raise BadRun(f"{path} holds no device currents; the deck needs .option savecurrents")
    return currents


# Figures and tables

def ppm(variance):
    return 1e6 * math.sqrt(max(variance, 0.0))


def shot_floor_ppm(result, current):
    """Jitter of full shot noise of a current on each ramp, one for one."""
    return 1e6 * math.sqrt(2 * CHARGE_E * current * result["ramp_s"]) / (2 * result["charge_c"])


def summary(result):
    """{figure: value} of the split."""
    totals = result["totals"]
    groups = {key[1]: value for key, value in totals.items() if key[0] == "group"}
    out = {}
    for column in ("unchopped", "chopped", "flicker"):
        for group in result["groups"]:
            out[f"{group}_{column}_ppm"] = ppm(groups[group][column]) if group in groups else 0.0
        out[f"total_{column}_ppm"] = ppm(sum(value[column] for value in groups.values()))
    bound = sum(value["bound"] for value in groups.values())
    least = min(sum(value[column] for value in groups.values()) for column in ("unchopped", "chopped"))
    out["quadrature_pct"] = 100 * (math.sqrt(1 + bound / least) - 1)
    out["floor_ppm"] = shot_floor_ppm(result, result["current_a"])
    out["ramp_us"] = result["ramp_s"] * 1e6
    for run, value in result["trip_rms_v"].items():
        out[f"trip_{run}_uv"] = value * 1e6
        out[f"trip_{run}_bandwidth_mhz"] = result["trip_bandwidth_hz"][run] * 1e-6
    return out


def largest(figures, column="chopped"):
    """The group with the largest figure in a column."""
    names = [key[: -len(f"_{column}_ppm")] for key in figures
             if key.endswith(f"_{column}_ppm") and not key.startswith("total_")]
    if not names:
        raise BadRun(f"no group figures in the {column} column")
    return max(names, key=lambda name: figures[f"{name}_{column}_ppm"])


def table(result, devices=12):
    """Markdown tables of the split by group and of the largest devices."""
    figures = summary(result)
    lines = ["| Source group | Unchopped (ppm) | Chopped (ppm) | 1/f part, unchopped (ppm) | White part, unchopped (ppm) "
             "| Transistor current (uA) | Full shot noise of that current (ppm) |",
             "|---|---|---|---|---|---|---|"]
    rows = [(title, group, result["currents"].get(group)) for group, (title, _) in result["groups"].items()]
    rows.append(("total", "total", result["current_a"]))
    for title, group, current in rows:
        unchopped, chopped, flicker = (figures[f"{group}_{column}_ppm"] for column in ("unchopped", "chopped", "flicker"))
        white = math.sqrt(max(unchopped ** 2 - flicker ** 2, 0.0))
        current_text = f"{current * 1e6:.2f}" if current else ""
        shot = f"{shot_floor_ppm(result, current):.0f}" if current else ""
        lines.append(f"| {title} | {unchopped:.0f} | {chopped:.0f} | {flicker:.0f} | {white:.0f} | {current_text} | {shot} |")
    lines += ["", "| Device | Group | Unchopped (ppm) | Chopped (ppm) | 1/f part, unchopped (ppm) |",
              "|---|---|---|---|---|"]
    ranked = sorted(((key[1], value) for key, value in result["totals"].items() if key[0] == "device"),
                    key=lambda item: -item[1]["unchopped"])
    for name, value in ranked[:devices]:
        lines.append(f"| {name} | {value['group']} | {ppm(value['unchopped']):.0f} | {ppm(value['chopped']):.0f} "
                     f"| {ppm(value['flicker']):.0f} |")
    lines += ["", f"Ramp {figures['ramp_us']:.3f} us, noise from {LOW_HZ:g} Hz, comparator noise at the trips "
              f"{figures['trip_lo_uv']:.0f} uV (lower) and {figures['trip_hi_uv']:.0f} uV (upper) rms "
              f"in noise bandwidths of {figures['trip_lo_bandwidth_mhz']:.2f} and {figures['trip_hi_bandwidth_mhz']:.2f} MHz, "
              f"largest chopped group {largest(figures)}, cross terms' quadrature part at most "
              f"{figures['quadrature_pct']:.1f}% of a total."]
    return "\n".join(lines)


def main(argv):
    arguments = argv[1:]
    show_table = "--table" in arguments
    arguments = [a for a in arguments if a != "--table"]
    if len(arguments) > 1:
        print(f"usage: {argv[0]} [--table] [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"jitter sources: reading {folder}", file=sys.stderr)
    try:
        result = split(folder)
    except (OSError, BadRun) as error:
        print(f"error: jitter sources from {folder}: {error}", file=sys.stderr)
        return 1
    if show_table:
        print(table(result))
        return 0
    for name, value in summary(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
