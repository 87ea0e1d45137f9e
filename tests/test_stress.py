import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from ledrx import stress

VDD = 1.2
STEP = 10e-12
TIME = np.arange(0, 20e-9 + STEP / 2, STEP)

# The drop record: en low to 20 ns, then from 400 ns one drop of each low time every 125 ns
LOWS = (2e-9, 10e-9, 5e-9)
FIRST = 400e-9
PERIOD = 125e-9
DROP_TIME = np.arange(0, FIRST + len(LOWS) * PERIOD + 50e-12, 100e-12)
SETTLED = {"xic.g": 0.65, "xic.vcas": VDD}


def pulse(start, width, height, edge=100e-12):
    """A trapezoid of the given height whose half-height points are width apart."""
    rise = np.clip((TIME - start + edge / 2) / edge, 0, 1)
    fall = np.clip((start + width + edge / 2 - TIME) / edge, 0, 1)
    return height * np.minimum(rise, fall)


def write_raw(path, voltages, time=TIME, declared=None):
    names = ["time"] + [f"v({node})" for node in voltages]
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {declared or len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([time] + list(voltages.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
    return path


def write_listing(path, devices, wires=()):
    """A flat listing with one PSP model: devices map a name to its d g s b, wires name nodes."""
    cards = ["test", ".model xic.m:nmos psp103va type=+1 level=103.60"]
    cards += [f"n.xic.{name}.nsg13_lv_nmos {' '.join(nodes)} xic.m:nmos w=1e-06"
              for name, nodes in devices.items()]
    cards += [f"c.xic.cwire_{index} {node} 0 10f" for index, node in enumerate(wires)]
    cards.append(".end")
    numbered = "".join(f"{index + 1:6d} : {card}\n" for index, card in enumerate(cards))
    path.write_text("\ttest\n\n" + numbered)
    return path


def edges(time, toggles, first, second, width=100e-12):
    """A level that starts at first and toggles at each time, edges centred on the times."""
    corners, levels = [0.0], [first]
    for index, at in enumerate(toggles):
        before, after = (first, second) if index % 2 == 0 else (second, first)
        corners += [at - width / 2, at + width / 2]
        levels += [before, after]
    return np.interp(time, corners + [time[-1]], levels + [levels[-1]])


def drop_times(lows=LOWS):
    falls = FIRST + PERIOD * np.arange(len(lows))
    return falls, falls + np.array(lows)


def enable(time, toggles, high, pd_delay, swallowed=()):
    """en and pd from toggles that start with a rising edge, pd following en inverted after
    pd_delay except in the lows numbered in swallowed."""
    kept = [at for index, at in enumerate(toggles) if (index - 1) // 2 not in swallowed]
    return {"en": edges(time, toggles, 0.0, high),
            "xic.pd": edges(time, [at + pd_delay for at in kept], VDD, 0.0)}


def error_after(rise, error, flat=90e-9, back=110e-9):
    """A node's error from the rising edge rise: error until rise + flat, then a ramp to none at
    rise + back, so it is error / 2 at rise + 100 ns."""
    return np.interp(DROP_TIME, [rise, rise + flat, rise + back], [error, error, 0.0],
                     left=0, right=0)


def run(tmp_path, voltages, devices, capsys, options=(), dropped=None, end=None, high=VDD,
        pd_delay=0.4e-9, swallowed=()):
    """Runs the post step on a stress record over TIME (en falls at 14 ns and rises at 18 ns)
    and a drop record over DROP_TIME whose nodes dropped overrides."""
    voltages = {"vdd": np.full_like(TIME, VDD),
                **enable(TIME, [1e-9, 14e-9, 18e-9], high, pd_delay), **voltages}
    raw = write_raw(tmp_path / "stress.raw", voltages)
    listing = write_listing(tmp_path / "stress_netlist.txt", devices, wires=list(voltages))

    falls, rises = drop_times()
    toggles = [20e-9] + sorted(np.concatenate((falls, rises)))
    drop_voltages = {"vdd": np.full_like(DROP_TIME, VDD),
                     **enable(DROP_TIME, toggles, high, pd_delay, swallowed),
                     **{node: np.full_like(DROP_TIME, level) for node, level in SETTLED.items()},
                     **(dropped or {})}
    keep = DROP_TIME <= (end or DROP_TIME[-1])
    drops = write_raw(tmp_path / "drops.raw",
                      {name: value[keep] for name, value in drop_voltages.items()},
                      time=DROP_TIME[keep])

    code = stress.main(["--raw", str(raw), "--listing", str(listing), "--drops-raw", str(drops),
                        "--drops", str(len(LOWS)), *options])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}, captured.err


IDLE = {"mdummy": ["vdd", "vdd", "0", "0"]}


# EXCURSION BEYOND THE RAILS

def test_held_excursion_ignores_a_short_spike(tmp_path, capsys):
    node = VDD + pulse(4e-9, 2e-9, 0.3) + pulse(10e-9, 0.5e-9, 0.8)
    code, figures, err = run(tmp_path, {"xic.a": node}, IDLE, capsys)
    assert code == 0
    assert figures["stress_excursion_v"] == pytest.approx(0.3, abs=1e-3)
    assert "xic.a" in err and "above vdd" in err


def test_spike_on_a_plateau_leaves_the_plateau(tmp_path, capsys):
    node = VDD + pulse(4e-9, 2e-9, 0.3) + pulse(5e-9, 0.5e-9, 0.5)
    code, figures, _ = run(tmp_path, {"xic.a": node}, IDLE, capsys)
    assert figures["stress_excursion_v"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("above, below", [(0.2, 0.3), (0.3, 0.2)])
def test_below_vss_counts_as_above_vdd(tmp_path, capsys, above, below):
    high = VDD + pulse(4e-9, 2e-9, above)
    low = -pulse(12e-9, 2e-9, below)
    code, figures, err = run(tmp_path, {"xic.high": high, "xic.low": low}, IDLE, capsys)
    assert figures["stress_excursion_v"] == pytest.approx(0.3, abs=1e-3)
    assert ("xic.low" in err and "below vss" in err) == (below > above)


def test_held_level_on_uneven_steps():
    time = np.array([0, 1, 1.1, 3.4, 3.5, 9]) * 1e-9
    value = np.array([0, 0, 0.4, 0.4, 0, 0])
    assert stress.held_level(time, value) == pytest.approx(0.4, abs=1e-6)
    assert stress.held_level(time, value, hold=2.4e-9) == pytest.approx(0.2, abs=1e-6)


def test_nodes_inside_the_rails_give_zero(tmp_path, capsys):
    code, figures, _ = run(tmp_path, {"xic.a": np.full_like(TIME, 0.6)}, IDLE, capsys)
    assert figures["stress_excursion_v"] == 0.0


def test_enable_from_the_logic_supply_is_left_out(tmp_path, capsys):
    voltages = {"xic.a": VDD + pulse(4e-9, 2e-9, 0.1)}
    code, figures, _ = run(tmp_path, voltages, {"ma": ["xic.a", "en", "0", "0"]}, capsys,
                           high=VDD + 0.24)
    assert figures["stress_excursion_v"] == pytest.approx(0.1, abs=1e-3)


# DEVICE OVERVOLTAGE

@pytest.mark.parametrize("long_first", [True, False])
def test_longest_overvoltage_wins_in_either_order(tmp_path, capsys, long_first):
    early, late = (5e-9, 2e-9) if long_first else (2e-9, 5e-9)
    voltages = {"xic.d1": VDD + pulse(2e-9, early, 0.3), "xic.d2": VDD + pulse(10e-9, late, 0.3)}
    devices = {"ma": ["xic.d1", "vdd", "0", "0"], "mb": ["xic.d2", "vdd", "0", "0"]}
    code, figures, err = run(tmp_path, voltages, devices, capsys)
    assert code == 0
    assert figures["stress_overvoltage_ns"] == pytest.approx(5.0, abs=0.01)
    assert ("xic.ma" in err) == long_first


def test_separate_stretches_do_not_add_up(tmp_path, capsys):
    voltages = {"xic.d": VDD + pulse(2e-9, 3e-9, 0.3) + pulse(10e-9, 3e-9, 0.3)}
    code, figures, _ = run(tmp_path, voltages, {"ma": ["xic.d", "vdd", "0", "0"]}, capsys)
    assert figures["stress_overvoltage_ns"] == pytest.approx(3.0, abs=0.01)


def test_gate_to_bulk_counts(tmp_path, capsys):
    voltages = {"xic.g": VDD + pulse(2e-9, 3e-9, 0.3), "xic.mid": np.full_like(TIME, 0.7)}
    devices = {"ma": ["xic.mid", "xic.g", "xic.mid", "0"]}
    code, figures, _ = run(tmp_path, voltages, devices, capsys)
    assert figures["stress_overvoltage_ns"] == pytest.approx(3.0, abs=0.01)


def test_exactly_1v30_is_not_overvoltage(tmp_path, capsys):
    voltages = {"xic.d": np.full_like(TIME, 1.30)}
    devices = {"ma": ["xic.d", "0", "0", "0"]}
    code, figures, err = run(tmp_path, voltages, devices, capsys)
    assert code == 0
    assert figures["stress_overvoltage_ns"] == 0.0
    assert "no device" in err


# NETLIST LISTING

def test_listing_takes_devices_inside_the_cell():
    nodes, devices = stress.read_listing(CASES / "stress_listing.txt", "xic")
    assert devices["n.xic.xbias.xr1.nr1"] == ["xic.xbias.nr", "0", "xic.xbias.foot"]
    assert devices["n.xic.xcore.xm2_01.nsg13_lv_nmos"] == ["rfout", "xic.vcas", "xic.x", "0"]
    assert devices["c.xic.xcore.xcd.c1"] == ["xic.xcore.xcd.1", "vdd"]
    assert len(devices) == 4
    assert "xic.xbias.xr1.dt" not in nodes and "xdriver.xbuf.net1" not in nodes
    assert {"rfout", "xic.xbias.headr", "xic.pd"} <= nodes
    assert stress.instance_name("n.xic.xcore.xm2_01.nsg13_lv_nmos") == "xic.xcore.xm2_01"


def test_unknown_element_in_the_cell_fails(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text("     1 : test\n     2 : v.xic.vprobe xic.a 0 dc 0\n")
    with pytest.raises(ValueError):
        stress.read_listing(listing, "xic")
    listing.write_text("     1 : .model xic.q:hbt vbic13 level=9\n"
                       "     2 : n.xic.xq.nq c b e s xic.q:hbt\n")
    with pytest.raises(ValueError):
        stress.read_listing(listing, "xic")


# EN DROPS

def test_filter_time_is_en_fall_to_pd_rise(tmp_path, capsys):
    code, figures, err = run(tmp_path, {}, IDLE, capsys, pd_delay=0.4e-9)
    assert code == 0
    assert figures["filter_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["glitch_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["glitch_asserting_drops"] == 3
    assert figures["glitch_shortest_asserting_ns"] == pytest.approx(2.0, abs=0.01)


def test_drops_that_pd_ignores(tmp_path, capsys):
    code, figures, err = run(tmp_path, {}, IDLE, capsys, options=("--min-asserting", "2"),
                             pd_delay=1.5e-9, swallowed=(0,))
    assert code == 0
    assert figures["filter_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["glitch_asserting_drops"] == 2
    assert figures["glitch_shortest_asserting_ns"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("swallowed", [(0, 1), (0, 1, 2)])
def test_too_few_asserting_drops_fail(tmp_path, capsys, swallowed):
    code, figures, err = run(tmp_path, {}, IDLE, capsys, swallowed=swallowed)
    assert code == 1
    assert f"pd asserts in {3 - len(swallowed)} of the 3 drops" in err


def test_error_is_judged_100ns_after_the_rising_edge(tmp_path, capsys):
    falls, rises = drop_times()
    gate = SETTLED["xic.g"] - error_after(rises[1], 30e-3)
    code, figures, err = run(tmp_path, {}, IDLE, capsys, dropped={"xic.g": gate})
    assert code == 0
    assert figures["glitch_error_mv"] == pytest.approx(15.0, abs=0.1)
    assert figures["glitch_worst_low_ns"] == pytest.approx(10.0, abs=0.01)
    assert "xic.g, -15.00 mV" in err


@pytest.mark.parametrize("gate_mv, vcas_mv", [(20, 35), (35, 20)])
def test_worst_drop_and_node_in_either_order(tmp_path, capsys, gate_mv, vcas_mv):
    falls, rises = drop_times()
    dropped = {"xic.g": SETTLED["xic.g"] + error_after(rises[0], 2 * gate_mv * 1e-3),
               "xic.vcas": SETTLED["xic.vcas"] - error_after(rises[2], 2 * vcas_mv * 1e-3)}
    code, figures, err = run(tmp_path, {}, IDLE, capsys, dropped=dropped)
    assert figures["glitch_error_mv"] == pytest.approx(35.0, abs=0.1)
    assert figures["glitch_worst_low_ns"] == pytest.approx(2.0 if gate_mv > vcas_mv else 5.0, abs=0.01)
    assert ("xic.g, +35.00 mV" in err) == (gate_mv > vcas_mv)
    assert ("xic.vcas, -35.00 mV" in err) == (vcas_mv > gate_mv)


def test_settled_level_comes_from_before_the_first_drop(tmp_path, capsys):
    gate = np.where(DROP_TIME < FIRST - 20e-9, 0.5, SETTLED["xic.g"])
    code, figures, _ = run(tmp_path, {}, IDLE, capsys, dropped={"xic.g": gate})
    assert figures["glitch_error_mv"] == pytest.approx(0.0, abs=1e-6)
    gate = gate + 4e-3 * (DROP_TIME > FIRST + 1e-9)
    code, figures, _ = run(tmp_path, {}, IDLE, capsys, dropped={"xic.g": gate})
    assert figures["glitch_error_mv"] == pytest.approx(4.0, abs=0.01)


def test_drop_check_fails_without_its_nodes_or_its_record(tmp_path, capsys):
    falls, rises = drop_times()
    code, figures, err = run(tmp_path, {}, IDLE, capsys, options=["--judged", "xic.g", "xic.gone"])
    assert code == 1 and figures == {} and "xic.gone" in err
    code, figures, err = run(tmp_path, {}, IDLE, capsys, end=rises[-1] + 99e-9)
    assert code == 1 and figures == {} and "before the last drop is judged" in err
    code, figures, err = run(tmp_path, {}, IDLE, capsys, options=["--drops", "4"])
    assert code == 1 and figures == {}
    code, figures, err = run(tmp_path, {}, IDLE, capsys, options=["--pd", "xic.pdb"])
    assert code == 1 and figures == {}
    code, figures, err = run(tmp_path, {}, IDLE, capsys,
                             options=["--drops-raw", str(tmp_path / "absent.raw")])
    assert code == 1 and figures == {} and "absent.raw" in err


def test_pd_that_never_asserts_fails(tmp_path, capsys):
    code, figures, err = run(tmp_path, {"xic.pd": np.zeros_like(TIME)}, IDLE, capsys)
    assert code == 1 and figures == {} and "pd does not assert" in err


def test_deck_makes_the_drops_the_post_step_expects():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "stress.sp").read_text()
    count = re.search(r"^while drop < (\d+)$", deck, re.M)
    assert count and int(count.group(1)) == stress.DROPS
    assert f"vector(6 + 8 * {stress.DROPS})" in deck
    assert "let rise = fall + 0.5n + 0.25n * drop" in deck
    period = re.search(r"^\s*let fall = 400n \+ (\d+)n \* drop$", deck, re.M)
    longest = 0.5e-9 + 0.25e-9 * (stress.DROPS - 1)
    assert longest == pytest.approx(10e-9)
    assert period and int(period.group(1)) * 1e-9 - longest > stress.JUDGE_AFTER


def test_drop_too_close_to_the_next_fails():
    time = np.arange(0, 1.3e-6, 100e-12)
    toggles = [20e-9, 1e-6, 1.002e-6, 1.05e-6, 1.052e-6]
    low = edges(time, toggles, 0.0, VDD)
    with pytest.raises(ValueError):
        stress.drops(time, low, 2)
    assert len(stress.drops(time, low, 2, after=40e-9)[0]) == 2


# MISSING AND GARBLED INPUTS

def test_missing_inputs_fail(tmp_path, capsys):
    listing = write_listing(tmp_path / "stress_netlist.txt", IDLE)
    raw = write_raw(tmp_path / "stress.raw", {"vdd": np.full_like(TIME, VDD)})
    assert stress.main(["--raw", str(tmp_path / "absent.raw"), "--listing", str(listing)]) == 1
    assert stress.main(["--raw", str(raw), "--listing", str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_terminal_without_a_voltage_fails(tmp_path, capsys):
    voltages = {"xic.d": np.full_like(TIME, 0.5)}
    code, figures, err = run(tmp_path, voltages, {"ma": ["xic.d", "xic.unsaved", "0", "0"]}, capsys)
    assert code == 1 and figures == {}
    assert "xic.unsaved" in err


def test_garbled_raw_files_fail(tmp_path):
    good = {"vdd": np.full_like(TIME, VDD)}
    path = write_raw(tmp_path / "short.raw", good)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        stress.read_raw(path)
    with pytest.raises(ValueError):
        stress.read_raw(write_raw(tmp_path / "count.raw", good, declared=3))
    with pytest.raises(ValueError):
        stress.read_raw(write_raw(tmp_path / "nan.raw", {"vdd": np.full_like(TIME, np.nan)}))
    with pytest.raises(ValueError):
        stress.read_raw(write_raw(tmp_path / "back.raw", good, time=TIME[::-1].copy()))
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(ValueError):
        stress.read_raw(text)
    with pytest.raises(FileNotFoundError):
        stress.read_raw(tmp_path / "absent.raw")
