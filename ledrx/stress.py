import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .envelope import time_mean

HOLD = 1e-9
LIMIT_V = 1.35
GROUND = ("0", "gnd")
RESOLUTION_V = 1e-7

# En drops
DROPS = 39
JUDGE_AFTER = 100e-9
SETTLED_WINDOW = 10e-9
MIN_ASSERTING = 3

# Electrical terminals of the kit's compiled models, counted from the first node. The kit's MOS
# and rppd subcircuits pass their own terminals straight to these elements. r3_cmc ends with a
# thermal node, which holds a temperature rather than a voltage.
TERMINALS = {"psp103va": 4, "pspnqs103va": 4, "r3_cmc": 3}

CARD = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")


def read_listing(path, instance):
    """Nodes and devices inside one instance, from the flat deck of ngspice's `listing expand`.

    A device is a compiled kit element (MOS or rppd) or a capacitor with a model (the MIM core
    of cap_cmim). Plain R, C and L elements count as wiring. Their nodes are watched, but they
    are not judged as devices.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist listing at {path}")
    cards = []
    for line in path.read_text(errors="replace").splitlines():
        match = CARD.match(line)
        if match:
            cards.append(match.group(1).lower().split())
    models = {card[1]: card[2] for card in cards if card[0] == ".model" and len(card) > 2}

    nodes, devices = set(), {}
    for card in cards:
        name = card[0]
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != instance:
            continue
        kind = name[0]
        if kind in "rcl":
            if len(card) < 4:
                raise ValueError(f"{path} is garbled at {name}")
            terminals = card[1:3]
            if card[3] in models:
                devices[name] = terminals
        elif kind == "n":
            found = [index for index, word in enumerate(card) if word in models]
            if not found:
                raise ValueError(f"{name} has no model in {path}")
            model_type = models[card[found[0]]]
            if model_type not in TERMINALS:
                raise ValueError(f"{name} is a {model_type} element, whose terminals are not known")
            count = TERMINALS[model_type]
            if found[0] < 1 + count:
                raise ValueError(f"{name} has fewer than {count} nodes in {path}")
            terminals = card[1:1 + count]
            devices[name] = terminals
        else:
            raise ValueError(f"{name} is an element kind that the stress check cannot judge")
        nodes.update(terminals)

    if not devices:
        raise ValueError(f"{path} lists no device inside {instance}")
    return nodes, devices


def read_raw(path):
    """An ngspice binary raw file of one real analysis: its time scale and node voltages."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file at {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is garbled: no binary section")

    fields, names, listing_names = {}, [], False
    for line in blob[:marker].decode("ascii", errors="replace").splitlines():
        words = line.split()
        if listing_names and len(words) >= 3 and words[0].isdigit():
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        listing_names = key.strip() == "Variables"
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as failure:
        raise ValueError(f"{path} is garbled: no count of {failure}") from failure
    if "complex" in fields.get("Flags", "complex"):
        raise ValueError(f"{path} is not a real transient record")
    if len(names) != count or not names or names[0] != "time":
        raise ValueError(f"{path} names {len(names)} variables, not {count} starting with time")

    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path} holds {len(body)} bytes, not {points} points of {count} values")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds non-finite values")
    time = data[:, 0]
    if points < 2 or np.any(np.diff(time) < 0):
        raise ValueError(f"{path} has too few points or time running backwards")
    voltages = {name[2:-1]: data[:, index] for index, name in enumerate(names)
                if name.startswith("v(") and name.endswith(")")}
    return time, voltages


def stretches(time, value, level):
    """Start and end of every stretch where value exceeds level, with interpolated crossings."""
    above = value > level
    change = np.diff(above.astype(np.int8))
    rise = np.nonzero(change == 1)[0]
    fall = np.nonzero(change == -1)[0]

    def crossing(index):
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    starts, ends = crossing(rise), crossing(fall)
    if above[0]:
        starts = np.concatenate(([time[0]], starts))
    if above[-1]:
        ends = np.concatenate((ends, [time[-1]]))
    return starts, ends


def longest(time, value, level):
    """Length and start of the longest stretch above level (0 and nan when there is none)."""
    starts, ends = stretches(time, value, level)
    if len(starts) == 0:
        return 0.0, float("nan")
    best = int(np.argmax(ends - starts))
    return float(ends[best] - starts[best]), float(starts[best])


def held_level(time, value, hold=HOLD):
    """The largest level that value stays above without a break for at least hold."""
    if time[-1] - time[0] < hold:
        raise ValueError("the record is shorter than the hold time")
    low, high = float(value.min()) - 1.0, float(value.max())
    while high - low > RESOLUTION_V:
        middle = 0.5 * (low + high)
        if longest(time, value, middle)[0] >= hold:
            low = middle
        else:
            high = middle
    return low


def excursion(time, voltages, nodes, vdd, vss):
    """Worst level held beyond a rail for HOLD: (volts, node, side, start)."""
    worst = (-np.inf, None, None, float("nan"))
    for node in sorted(nodes):
        above, below = voltages[node] - vdd, vss - voltages[node]
        for side, beyond in (("above vdd", above), ("below vss", below)):
            if beyond.max() <= worst[0]:
                continue
            level = held_level(time, beyond)
            if level > worst[0]:
                worst = (level, node, side, longest(time, beyond, level)[1])
    return worst


def overvoltage(time, voltages, devices, limit=LIMIT_V):
    """Longest stretch any device spends with more than limit across two terminals:
    (seconds, device, start, peak volts)."""
    worst = (0.0, None, float("nan"), 0.0)
    for device in sorted(devices):
        terminals = np.array([voltages[node] for node in devices[device]])
        spread = terminals.max(axis=0) - terminals.min(axis=0)
        duration, start = longest(time, spread, limit)
        if duration > worst[0]:
            worst = (duration, device, start, float(spread.max()))
    return worst


def low_stretches(time, enable):
    """Falling and rising crossings of en around its midpoint, one pair for each low stretch
    that has both edges in the record."""
    middle = 0.5 * (enable.min() + enable.max())
    if enable.max() - enable.min() <= 0:
        raise ValueError("en never switches")
    falls, rises = stretches(time, -enable, -middle)
    whole = (falls > time[0]) & (rises < time[-1])
    return falls[whole], rises[whole]


def first_rise(time, value, level, start, end):
    """First crossing of level upwards between start and end, or nan."""
    starts, _ = stretches(time, value, level)
    inside = starts[(starts > start) & (starts < end)]
    return float(inside[0]) if len(inside) else float("nan")


def filter_delay(time, enable, pd, vdd):
    """Delay from en's first falling edge to pd's rising edge, within that power-down."""
    falls, rises = low_stretches(time, enable)
    if len(falls) == 0:
        raise ValueError("en never falls and rises again")
    level = 0.5 * float(np.interp(falls[0], time, vdd))
    delay = first_rise(time, pd, level, falls[0], rises[0]) - falls[0]
    if not np.isfinite(delay):
        raise ValueError(f"pd does not assert while en is low from {falls[0] * 1e9:.2f} ns")
    return delay


def drops(time, enable, count, after=JUDGE_AFTER):
    """Falls and rises of the en drops, with room to judge each one."""
    falls, rises = low_stretches(time, enable)
    if len(falls) != count:
        raise ValueError(f"{len(falls)} en drops, not {count}")
    judged = rises + after
    if judged[-1] > time[-1]:
        raise ValueError(f"the record ends {(judged[-1] - time[-1]) * 1e9:.1f} ns before "
                         f"the last drop is judged")
    if np.any(judged[:-1] >= falls[1:]):
        raise ValueError(f"en falls again within {after * 1e9:.0f} ns of a rising edge")
    return falls, rises


def glitch_errors(time, enable, nodes, falls, rises, after=JUDGE_AFTER, window=SETTLED_WINDOW):
    """Each node's error after each drop against its mean over the window before the first drop.

    Returns a map of node to errors in volts, one a drop, signed.
    """
    start = falls[0] - window
    if start < time[0]:
        raise ValueError("the record starts too late for the settled window")
    middle = 0.5 * (enable.min() + enable.max())
    held = (time >= start) & (time <= falls[0])
    if np.any(enable[held] < middle) or np.interp(start, time, enable) < middle:
        raise ValueError("en is not high over the settled window")
    errors = {}
    for node, value in nodes.items():
        settled = time_mean(time, value, start, falls[0])
        errors[node] = np.interp(rises + after, time, value) - settled
    return errors


def asserting(time, pd, vdd, falls, rises):
    """Lengths of the drops in which pd crosses half of vdd before the next drop."""
    ends = np.concatenate((falls[1:], [time[-1]]))
    lows = []
    for fall, rise, end in zip(falls, rises, ends):
        level = 0.5 * float(np.interp(fall, time, vdd))
        if np.isfinite(first_rise(time, pd, level, fall, end)):
            lows.append(rise - fall)
    return np.array(lows)


def instance_name(element):
    """The kit cell instance of an expanded element (n.xic.x1.xm1.nmos is xic.x1.xm1)."""
    return ".".join(element.split(".")[1:-1])


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser = argparse.ArgumentParser(
        description="Excursions beyond the rails and device overvoltage inside one instance, "
                    "and the error of chosen nodes after short drops of en.")
    parser.add_argument("--raw", default=str(folder / "stress.raw"))
    parser.add_argument("--listing", default=str(folder / "stress_netlist.txt"))
    parser.add_argument("--instance", default="xic")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default="0")
    # en is driven from the logic supply, which the ss corners hold 0.24 V above vdd.
    parser.add_argument("--skip", nargs="*", default=["en"], help="nodes left out of the excursion")
    parser.add_argument("--enable", default="en")
    parser.add_argument("--pd", default="xic.pd")
    parser.add_argument("--judged", nargs="+", default=["xic.g", "xic.vcas"],
                        help="nodes whose error is judged after each en drop")
    parser.add_argument("--drops-raw", default=str(folder / "drops.raw"))
    parser.add_argument("--drops", type=int, default=DROPS)
    parser.add_argument("--min-asserting", type=int, default=MIN_ASSERTING,
                        help="drops in which pd must assert, so that the rearm is exercised")
    args = parser.parse_args(argv)

    try:
        nodes, devices = read_listing(args.listing, args.instance)
        time, voltages = read_raw(args.raw)
        for ground in GROUND:
            voltages[ground] = np.zeros_like(time)
        for device, terminals in sorted(devices.items()):
            for node in terminals:
                if node not in voltages:
                    raise ValueError(f"terminal {node} of {device} has no saved voltage")
        missing = sorted(nodes - voltages.keys())
        if missing:
            raise ValueError(f"{len(missing)} nodes have no saved voltage, first {missing[0]}")
        for rail in (args.vdd, args.vss):
            if rail not in voltages:
                raise ValueError(f"the rail {rail} has no saved voltage")

        watched = nodes - set(args.skip)
        if not watched:
            raise ValueError("no node is left to watch")
        level, node, side, since = excursion(time, voltages, watched,
                                             voltages[args.vdd], voltages[args.vss])
        duration, device, start, peak = overvoltage(time, voltages, devices)

        for name in (args.enable, args.pd):
            if name not in voltages:
                raise ValueError(f"{name} has no saved voltage")
        filter_time = filter_delay(time, voltages[args.enable], voltages[args.pd],
                                   voltages[args.vdd])

        drop_time, drop_voltages = read_raw(args.drops_raw)
        for name in [args.enable, args.pd, args.vdd] + args.judged:
            if name not in drop_voltages:
                raise ValueError(f"{name} has no saved voltage in {args.drops_raw}")
        enable = drop_voltages[args.enable]
        falls, rises = drops(drop_time, enable, args.drops)
        errors = glitch_errors(drop_time, enable,
                               {name: drop_voltages[name] for name in args.judged}, falls, rises)
        lows = asserting(drop_time, drop_voltages[args.pd], drop_voltages[args.vdd], falls, rises)
        if len(lows) < args.min_asserting:
            raise ValueError(f"pd asserts in {len(lows)} of the {len(falls)} drops, fewer than "
                             f"{args.min_asserting}, so the rearm after a power-down is not exercised")
    except (FileNotFoundError, ValueError) as failure:
        print(f"stress: {failure}", file=sys.stderr)
        return 1

    table = np.abs(np.array([errors[node] for node in args.judged]))
    worst_node, worst_drop = np.unravel_index(int(np.argmax(table)), table.shape)
    worst_name = args.judged[worst_node]
    worst_low = rises[worst_drop] - falls[worst_drop]

    print(f"stress_excursion_v = {max(level, 0.0):.4f}")
    print(f"stress_overvoltage_ns = {duration * 1e9:.2f}")
    print(f"filter_ns = {filter_time * 1e9:.3f}")
    print(f"glitch_error_mv = {table.max() * 1e3:.2f}")
    print(f"glitch_worst_low_ns = {worst_low * 1e9:.2f}")
    print(f"stress: worst node {node}, {level:.4f} V {side} for 1 ns from {since * 1e9:.2f} ns",
          file=sys.stderr)
    if device is None:
        print(f"stress: no device holds more than {LIMIT_V} V", file=sys.stderr)
    else:
        print(f"stress: worst device {instance_name(device)}, over {LIMIT_V} V for "
              f"{duration * 1e9:.2f} ns from {start * 1e9:.2f} ns, peak {peak:.4f} V",
              file=sys.stderr)
    print(f"stress: worst glitch on {worst_name}, {errors[worst_name][worst_drop] * 1e3:+.2f} mV "
          f"{JUDGE_AFTER * 1e9:.0f} ns after a {worst_low * 1e9:.2f} ns drop of en at "
          f"{falls[worst_drop] * 1e9:.2f} ns, against its mean over the "
          f"{SETTLED_WINDOW * 1e9:.0f} ns before the first drop", file=sys.stderr)
    print(f"glitch_asserting_drops = {len(lows)}")
    print(f"glitch_shortest_asserting_ns = {lows.min() * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
