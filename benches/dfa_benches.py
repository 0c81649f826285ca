"""The discharge and keeper benches of ilde_dfa_1: their decks and the figures read from a run.

    python3 benches/dfa_benches.py decks              writes benches/dfa_discharge.sp and benches/dfa_keeper.sp
    python3 benches/dfa_benches.py discharge [LOG]    figures of a dfa_discharge run
    python3 benches/dfa_benches.py keeper [LOG]       figures of a dfa_keeper run
    python3 benches/dfa_benches.py plain BENCH NETLIST PROCESS TEMP
                                                      the bench on any netlist outside signoff, in build/dfa_plain/

LOG is the ngspice output, by default $SIGNOFF_DIR/run.log as signoff's post leaves it.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "ilde_dfa_1"
RAILS = ["a", "a_n", "b", "b_n", "cin", "cin_n"]
NODES = ["sum_node", "sum_n_node", "cout_node", "cout_n_node"]
FIGURES = {"sum_node": "sum", "sum_n_node": "sum_n", "cout_node": "cout", "cout_n_node": "cout_n"}
LOAD = "3.4f"
VDD = 1.8

# 53.1 ps from 20% to 80%, the kit's quoting point for its adders
EDGE = 88.5e-12

# discharge bench: one evaluation a period, CLK high in its second half
PERIOD = 3e-9
RAIL_RISE = PERIOD / 2 + EDGE
RAIL_FALL = 2.6e-9
RAIL_SAMPLE = 2.2e-9

# keeper bench: a slot of precharge and hold for each vector
HOLD = 100e-6
PRECHARGE = 2e-9
KEEPER_RAIL_RISE = 0.6e-9
KEEPER_RAIL_FALL = 0.3e-9
SETTLE = 1e-9
KEEPER_STEP = 100e-9


class BenchError(Exception):
    pass


# logic

def bits(code):
    return (code >> 2) & 1, (code >> 1) & 1, code & 1


def name(code):
    return "".join(map(str, bits(code)))


def rails(code):
    a, b, c = bits(code)
    return dict(zip(RAILS, (a, 1 - a, b, 1 - b, c, 1 - c)))


def falls(code):
    """The nodes that the vector's trees pull down."""
    a, b, c = bits(code)
    sum_ = a ^ b ^ c
    carry = (a & b) | (a & c) | (b & c)
    return {"sum_node": sum_, "sum_n_node": 1 - sum_, "cout_node": carry, "cout_n_node": 1 - carry}


def pair_order(count=8):
    """A de Bruijn sequence of order 2, closed on its first vector, so that consecutive vectors form every ordered pair once."""
    word = [0, 0, 0]
    found = []

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, count):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return found + found[:1]


# decks

def seconds(value):
    return f"{value * 1e9:.10g}n"


def pwl(points):
    words = [f"{seconds(time)} {'{vdd}' if level else 0}" for time, level in points]
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return lines + [line.rstrip() + ")"]


def pulse_points(points, start, end):
    return points + [(start, 0), (start + EDGE, 1), (end, 1), (end + EDGE, 0)]


def probe_lines():
    lines = [
        "* switching points: a second instance with its four dynamic nodes forced from one swept source. A node's",
        "* switching point is the input at which its output inverter's output equals the input, in 5 mV steps.",
        "* CLK and every rail of the instance are high, so that no inner node floats.",
        f"xprobe vdd vdd vdd vdd vdd vdd vdd 0 0 vdd vdd probe_cout probe_cout_n probe_sum probe_sum_n {CELL}",
        "vsweep sweep 0 0",
    ]
    lines += [f"vforce_{node} sweep xprobe.{node} 0" for node in NODES]
    return lines


def probe_control():
    outputs = dict(zip(NODES, ["probe_sum", "probe_sum_n", "probe_cout", "probe_cout_n"]))
    lines = ["set num_threads=1", "op", "let supply = v(vdd)", "dc vsweep 0 $&supply 5m"]
    lines += [f"meas dc {node}_switch when v({outputs[node]})=v(sweep) cross=1" for node in NODES]
    return lines


def cell_lines():
    return [
        "vvdd vdd 0 {vdd}",
        f"xdut a a_n b b_n cin cin_n clk 0 0 vdd vdd cout cout_n sum sum_n {CELL}",
        *(f"c{output} {output} 0 {LOAD}" for output in ("sum", "sum_n", "cout", "cout_n")),
    ]


def discharge_deck():
    order = pair_order()
    stop = (len(order) + 0.5) * PERIOD
    sources = {rail: [(0, 0)] for rail in RAILS}
    for k, code in enumerate(order):
        start = k * PERIOD
        for rail, level in rails(code).items():
            if level:
                sources[rail] = pulse_points(sources[rail], start + RAIL_RISE, start + RAIL_FALL)
    lines = [f"* {CELL} discharge and hold over every ordered pair of input vectors, written by benches/dfa_benches.py",
             "* vectors (A B CIN), one an evaluation: " + " ".join(name(code) for code in order),
             ".option reltol=1e-4 method=gear", "", *cell_lines(), ""]
    lines += ["* CLK low for the first half of each period"]
    lines += [f"vclk clk 0 pulse(0 {{vdd}} {seconds(PERIOD / 2)} {seconds(EDGE)} {seconds(EDGE)} "
              f"{seconds(PERIOD / 2 - EDGE)} {seconds(PERIOD)})"]
    lines += ["", "* rails low while CLK is low, rising as CLK reaches the supply and falling before CLK falls"]
    for rail in RAILS:
        first, *rest = pwl(sources[rail])
        lines += [f"v{rail} {rail} 0 {first}", *rest]
    # A largest step of 1 or 2 ps lands one rounding error short of an edge, where ngspice stops with 'Timestep too
    # small'. 5 ps agrees with 3.3 ps within 0.1 mV on the hold margin.
    lines += ["", *probe_lines(), "", ".control", *probe_control(), "", f"tran 1p {seconds(stop)} 0 5p"]
    lines += ["meas tran supply find v(vdd) at=1n"]
    for k in range(len(order)):
        rise = k * PERIOD + PERIOD / 2 + EDGE / 2
        lines.append(f"* evaluation {k}")
        lines += [f"meas tran {rail}_level_{k} find v({rail}) at={seconds(k * PERIOD + RAIL_SAMPLE)}" for rail in RAILS]
        lines += [f"meas tran {node}_low_{k} min v(xdut.{node}) from={seconds(rise)} to={seconds(rise + PERIOD / 2)}"
                  for node in NODES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def keeper_deck():
    slot = PRECHARGE + EDGE + HOLD
    clock = [(0, 0)]
    sources = {rail: [(0, 0)] for rail in RAILS}
    windows = []
    for code in range(8):
        start = code * slot
        rise = start + PRECHARGE
        clock = pulse_points(clock, rise, rise + EDGE + HOLD)
        windows.append((rise + EDGE + SETTLE, rise + EDGE + HOLD))
        for rail, level in rails(code).items():
            if level:
                sources[rail] = pulse_points(sources[rail], start + KEEPER_RAIL_RISE, start + slot + KEEPER_RAIL_FALL)
    stop = 8 * slot + PRECHARGE
    lines = [f"* {CELL} held with CLK high for 100 us on each of the 8 vectors, written by benches/dfa_benches.py",
             ".option reltol=1e-4 method=gear", "", *cell_lines(), ""]
    lines += ["* vectors 000 to 111, each set in precharge and held for the whole slot"]
    first, *rest = pwl(clock)
    lines += [f"vclk clk 0 {first}", *rest]
    for rail in RAILS:
        first, *rest = pwl(sources[rail])
        lines += [f"v{rail} {rail} 0 {first}", *rest]
    lines += ["", *probe_lines(), "", ".control", *probe_control(), "",
              f"tran 10p {seconds(stop)} 0 {seconds(KEEPER_STEP)}", "meas tran supply find v(vdd) at=1n"]
    for code, (begin, end) in enumerate(windows):
        lines.append(f"* vector {name(code)}, from 1 ns after CLK rises to the end of the hold")
        for node in NODES:
            lines.append(f"meas tran {node}_low_{code} min v(xdut.{node}) from={seconds(begin)} to={seconds(end)}")
            lines.append(f"meas tran {node}_end_{code} find v(xdut.{node}) at={seconds(end)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"dfa_discharge.sp": discharge_deck, "dfa_keeper.sp": keeper_deck}


# reading a run

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_measures(path):
    """{name: value} of every measure that the run printed. A measure that failed, or printed twice, is an error."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the simulator output {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        failed = re.match(r"\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", line, re.I)
        if failed:
            raise BenchError(f"{path}:{number}: the measure {failed[1] or failed[2]} failed")
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not found or not re.fullmatch(r"\w+_(switch|level_\d+|low_\d+|end_\d+)|supply", found[1].lower()):
            continue
        key = found[1].lower()
        if not re.fullmatch(NUMBER, found[2]) or not math.isfinite(float(found[2])):
            raise BenchError(f"{path}:{number}: {key} is not a number: {line.strip()}")
        if key in values:
            raise BenchError(f"{path}:{number}: {key} is printed twice")
        values[key] = float(found[2])
    return values


def take(values, key, path):
    if key not in values:
        raise BenchError(f"{path}: no value of {key}; the run stopped early or the output is not a bench's")
    return values[key]


def switching_points(values, path):
    supply = take(values, "supply", path)
    points = {}
    for node in NODES:
        level = take(values, f"{node}_switch", path)
        if not 0 < level < supply:
            raise BenchError(f"{path}: the switching point of {node}, {level:.4g} V, lies outside the supply of {supply:.4g} V")
        points[node] = level
    return supply, points


def vector_of(values, k, supply, path):
    """The vector that the rails carried in evaluation k, from their levels in the run."""
    levels = {}
    for rail in RAILS:
        volts = take(values, f"{rail}_level_{k}", path)
        if volts < 0.1 * supply:
            levels[rail] = 0
        elif volts > 0.9 * supply:
            levels[rail] = 1
        else:
            raise BenchError(f"{path}: rail {rail} is at {volts:.4g} V in evaluation {k}, neither low nor high")
    code = 4 * levels["a"] + 2 * levels["b"] + levels["cin"]
    if levels != rails(code):
        raise BenchError(f"{path}: the rails of evaluation {k} are not one-hot in each pair: "
                         + " ".join(f"{rail}={level}" for rail, level in levels.items()))
    return code


def evaluations(values, path):
    """[(code, {node: lowest volts})] in order. The count is that of the rail samples the run printed."""
    supply, _ = switching_points(values, path)
    count = len([key for key in values if key.startswith("a_level_")])
    if count == 0:
        raise BenchError(f"{path}: no evaluation was measured")
    found = []
    for k in range(count):
        code = vector_of(values, k, supply, path)
        found.append((code, {node: take(values, f"{node}_low_{k}", path) for node in NODES}))
    return found


def discharge_figures(values, path):
    """Discharge counts over the 8 second vectors, and each node's lowest held level less its switching point over the 64 ordered
    pairs as {node: (margin, first, second)}.

    The first evaluation starts from the operating point, not from an evaluation, so it is the first vector of a pair only."""
    _, points = switching_points(values, path)
    runs = evaluations(values, path)
    pairs = {}
    for (first, _), (second, lows) in zip(runs, runs[1:]):
        if (first, second) in pairs:
            raise BenchError(f"{path}: the pair {name(first)} then {name(second)} is run twice")
        pairs[first, second] = lows
    if absent := [(first, second) for first in range(8) for second in range(8) if (first, second) not in pairs]:
        raise BenchError(f"{path}: {len(absent)} ordered pairs were not run, the first {name(absent[0][0])} then {name(absent[0][1])}")

    counts, lowest = {}, {}
    for node in NODES:
        counts[node] = 0
        for second in range(8):
            discharged = {first: pairs[first, second][node] < points[node] for first in range(8)}
            if all(discharged.values()):
                counts[node] += 1
            elif any(discharged.values()):
                held = [first for first, low in discharged.items() if not low]
                odd, verb = (held, "holds") if len(held) <= 4 else ([first for first in range(8) if discharged[first]], "discharges")
                raise BenchError(f"{path}: {node} on {name(second)} is neither a discharge nor a hold: it {verb} only after "
                                 + ", ".join(name(first) for first in odd) + " (pair "
                                 + ", ".join(f"{name(first)} then {name(second)}" for first in odd) + ")")
            if not falls(second)[node]:
                for first in range(8):
                    margin = pairs[first, second][node] - points[node]
                    if node not in lowest or margin < lowest[node][0]:
                        lowest[node] = (margin, first, second)
    return counts, lowest, points


def keeper_figures(values, path):
    """Each node's lowest held level less its switching point as {node: (margin, vector)}. A node that its tree should pull
    down and that ends the hold above its switching point is an error."""
    _, points = switching_points(values, path)
    lowest = {}
    for code in range(8):
        for node in NODES:
            low = take(values, f"{node}_low_{code}", path)
            end = take(values, f"{node}_end_{code}", path)
            if falls(code)[node]:
                if end >= points[node]:
                    raise BenchError(f"{path}: {node} ends the hold at {end:.4g} V in vector {name(code)}, where its tree pulls it down")
                continue
            margin = low - points[node]
            if node not in lowest or margin < lowest[node][0]:
                lowest[node] = (margin, code)
    return lowest, points


def least(lowest):
    node = min(lowest, key=lambda key: lowest[key][0])
    return node, lowest[node]


def log_path(arguments):
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("give the ngspice output, or run as signoff's post, which sets SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]) / "run.log"


def plain_deck(bench, netlist, process, temp):
    models = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not models.is_file():
        raise BenchError(f"no kit models at {models}: set PDK_ROOT")
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    deck = (ROOT / "benches" / f"dfa_{bench}.sp").read_text().split("\n", 1)[1]
    head = [f"* dfa_{bench} on {netlist} at {process}, {temp} C, written by benches/dfa_benches.py plain",
            f".lib {models} {process}", f".temp {temp}", f".param vdd={VDD}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head) + "\n" + deck


def plain(bench, netlist, process, temp):
    """Run a bench deck by plain ngspice, one thread, in a folder of its own, and return the output's path."""
    folder = ROOT / "build" / "dfa_plain" / f"{bench}_{process}_{temp}C_{Path(netlist).name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(plain_deck(bench, netlist, process, temp))
    output = folder / "run.out"
    with open(output, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    trouble = [line for line in output.read_text(errors="replace").splitlines()
               if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode or trouble:
        raise BenchError(f"ngspice failed in {folder}: " + (trouble[0].strip() if trouble else f"exit code {done.returncode}"))
    return output


def report(command, path):
    values = read_measures(path)
    if command == "discharge":
        counts, lowest, points = discharge_figures(values, path)
        for node, count in counts.items():
            print(f"{FIGURES[node]}_discharges = {count}")
        print(f"hold_margin_v = {least(lowest)[1][0]:.6g}")
        for node, (margin, first, second) in lowest.items():
            print(f"{node}: switching point {points[node]:.6g} V, lowest held {margin + points[node]:.6g} V "
                  f"on {name(second)} after {name(first)}")
    else:
        lowest, points = keeper_figures(values, path)
        print(f"margin_v = {least(lowest)[1][0]:.6g}")
        for node, (margin, code) in lowest.items():
            print(f"{node}: switching point {points[node]:.6g} V, lowest held {margin + points[node]:.6g} V on {name(code)}")
    print("set by", least(lowest)[0])


def main(arguments):
    usage = "usage: dfa_benches.py decks | discharge [LOG] | keeper [LOG] | plain discharge|keeper NETLIST PROCESS TEMP"
    command, rest = (arguments[0], arguments[1:]) if arguments else ("", [])
    if command == "decks" and not rest:
        for file, write in DECKS.items():
            (ROOT / "benches" / file).write_text(write())
    elif command in ("discharge", "keeper") and len(rest) <= 1:
        report(command, log_path(rest))
    elif command == "plain" and len(rest) == 4 and rest[0] in ("discharge", "keeper"):
        report(rest[0], plain(*rest))
    else:
        raise BenchError(usage)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"dfa_benches.py: {error}", file=sys.stderr)
        sys.exit(1)
