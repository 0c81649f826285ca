#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import spef

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RESERVED = {"vdd", "0", "gnd"}
# input transition and output load, a grid point of the Liberty tables as in block/sta.tcl
TRANSITION = 53.1329e-12
LOAD = 3.3953e-15
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# the deck serves a ripple-carry adder P = A + B, whose chain runs from
# A[0] and B[0] to the top bit of P
CHAIN_FROM = ["A[0]", "B[0]"]
CHAIN_TO = "P[4]"
BITS = 4
# the first edge, the time each edge is held, and the largest internal step.
# Delays at a 5 ps step agree within 0.5 ps with runs at 2 ps (tt_025C_1v80).
START = 0.2e-9
HALF = 4e-9
STEP = 5e-12
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


class ChainError(Exception):
    pass


# corners

def corner(name):
    # the kit writes n40C below zero and 025C above it
    found = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n\d{2}|\d{3})C_(\d)v(\d{2})", name)
    if not found:
        raise ChainError(f"{name} is not a corner name such as tt_025C_1v80")
    process, degrees, volts, hundredths = found.groups()
    temperature = -int(degrees[1:]) if degrees.startswith("n") else int(degrees)
    return {"name": name, "process": process, "temp": temperature, "vdd": int(volts) + int(hundredths) / 100}


# routed netlist

def bits(names, width):
    if width is None:
        return names
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for name in names for index in range(high, low + step, step)]


def read_netlist(text, source="netlist", top=None):
    """Ports, as {bit: direction}, and instances, as [(cell, name, {pin: net})],
    of the one module of a structural netlist such as OpenROAD writes."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise ChainError(f"{source} holds {len(modules)} modules where one is expected")
    name, _, body = modules[0]
    ports, wires, instances = {}, set(), []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declared = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement)
        if declared:
            kind, high, low, names = declared.groups()
            width = (int(high), int(low)) if high is not None else None
            for bit in bits([part.strip() for part in names.split(",")], width):
                if kind == "wire":
                    wires.add(bit)
                else:
                    ports[bit] = kind
            continue
        instance = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
        if not instance:
            raise ChainError(f"{source}: cannot read the statement {statement!r}")
        cell, instance_name, connections = instance.groups()
        pins = {}
        for part in re.split(r"\s*,\s*", connections.strip()):
            connection = re.fullmatch(r"\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]+)\s*\)", part)
            if not connection:
                raise ChainError(f"{source}: cannot read the connection {part!r} of {instance_name}")
            pins[connection[1]] = connection[2].lstrip("\\")
        instances.append((cell, instance_name.lstrip("\\"), pins))
    if top is not None and name != top:
        raise ChainError(f"{source} holds the module {name}, not {top}")
    if not instances:
        raise ChainError(f"{source}: {name} has no instance")
    for cell, instance_name, pins in instances:
        for pin, net in pins.items():
            if net not in ports and net not in wires:
                raise ChainError(f"{source}: {instance_name}.{pin} is joined to {net}, which is not declared")
    return ports, instances


def subckt_ports(text, cell, source):
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise ChainError(f"{source} holds no subcircuit {cell}")
    return found[1].split()


# deck

def chain_part(netlist, ends):
    """The instances that nets join to the ports in ends, in netlist order, the
    nets they reach and the other instances, which play no part in a run."""
    _, instances = netlist
    reached, joined = set(ends), set()
    grew = True
    while grew:
        grew = False
        for index, (_, _, pins) in enumerate(instances):
            if index not in joined and reached & set(pins.values()):
                joined.add(index)
                reached |= set(pins.values())
                grew = True
    kept = [instance for index, instance in enumerate(instances) if index in joined]
    left = [instance for index, instance in enumerate(instances) if index not in joined]
    return kept, reached, left


def node(name):
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")


def vectors(starts=CHAIN_FROM, bits=BITS):
    """Every input state that makes a change of A[0] or B[0] ripple to P[4]:
    the other operand of bit 0 is 1 and every higher bit propagates, with
    either its A or its B high."""
    found = []
    for start in starts:
        if start not in ("A[0]", "B[0]"):
            raise ChainError(f"the chain starts at {start}, where a ripple-carry adder's starts are A[0] and B[0]")
        held = {("B[0]" if start == "A[0]" else "A[0]"): 1}
        for highs in itertools.product("AB", repeat=bits - 1):
            case = dict(held)
            for bit, high in enumerate(highs, 1):
                case[f"A[{bit}]"] = int(high == "A")
                case[f"B[{bit}]"] = int(high == "B")
            found.append((start, case))
    return found


def left_text(left):
    return ", ".join(f"{instance} ({cell})" for cell, instance, _ in left)


def case_text(case):
    return " ".join(f"{port}={value}" for port, value in case.items())


def expected(start, case, value):
    levels = dict(case, **{start: value})
    bits = 1 + max(int(found[1]) for found in map(re.compile(r"[AB]\[(\d+)\]").fullmatch, levels) if found)
    a = sum(levels[f"A[{bit}]"] << bit for bit in range(bits))
    b = sum(levels[f"B[{bit}]"] << bit for bit in range(bits))
    return a + b


def ramp():
    return TRANSITION / (SLEW_HIGH - SLEW_LOW)


def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for point in points for value in point) + " ]"


def deck(conditions, netlist, parasitics, subcircuits, models, includes, chosen, target=CHAIN_TO, top="block"):
    ports, instances = netlist
    vdd = conditions["vdd"]
    nodes = {}

    def place(name):
        spice = node(name)
        if spice.lower() in RESERVED or not spice:
            raise ChainError(f"the node {name} would be named {spice!r} in the deck")
        for other, taken in nodes.items():
            if taken.lower() == spice.lower() and other != name:
                raise ChainError(f"the nodes {other} and {name} would both be {spice} in the deck")
        nodes[name] = spice
        return spice

    # netlist and SPEF agree, on every net of the block
    terminals = {}
    for cell, instance, pins in instances:
        if parasitics.cells.get(instance, cell) != cell:
            raise ChainError(f"{instance} is a {cell} in the netlist and a {parasitics.cells[instance]} in the SPEF")
        for pin, net in pins.items():
            terminals.setdefault(net, set()).add(f"{instance}:{pin}")
    for port in ports:
        if port not in SUPPLIES:
            terminals.setdefault(port, set()).add(port)
    for net, found in terminals.items():
        if len(found) < 2:
            continue
        if net not in parasitics.nets:
            raise ChainError(f"the SPEF has no parasitics of the net {net}")
        wired = set(parasitics.nets[net].ports) | {pin for pin, _ in parasitics.nets[net].pins}
        if wired != found:
            raise ChainError(f"the net {net} joins {', '.join(sorted(found))} in the netlist "
                             f"and {', '.join(sorted(wired))} in the SPEF")
    for net in parasitics.nets:
        if net not in terminals:
            raise ChainError(f"the SPEF holds the net {net}, which the netlist lacks")

    # Instances that no net joins to the chain are left out with their nets.
    # Their inputs would be held in every run, so their nets are quiet and a
    # coupling capacitor to one of them goes from the chain's node to ground.
    kept, joined, left = chain_part(netlist, [target] + [start for start, _ in chosen])
    for cell, instance, _ in kept:
        if cell not in subcircuits:
            raise ChainError(f"{instance} is a {cell}, which has no extracted netlist here")

    lines = [f"* {top} carry chain at {conditions['name']}, written by block/chain/chain.py"]
    if left:
        lines.append(f"* left out, joined to no net of the chain: {left_text(left)}")
    lines += [f".lib {models} {conditions['process']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".temp {conditions['temp']}", ".option reltol=1e-4 method=gear", "",
              f"v_vdd vdd 0 {vdd}"]

    # cells
    lines.append("")
    for cell, instance, pins in kept:
        connections = []
        for port in subcircuits[cell]:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif port in pins:
                connections.append(place(f"{instance}:{port}"))
            else:
                raise ChainError(f"{instance} leaves the port {port} of {cell} open")
        for pin in pins:
            if pin not in subcircuits[cell]:
                raise ChainError(f"{instance} joins {pin}, which {cell} lacks")
        lines.append(f"x_{node(instance)} {' '.join(connections)} {cell}")

    # wires
    for net in parasitics.nets.values():
        if net.name not in joined:
            continue
        lines += ["", f"* {net.name}"]
        for index, (first, second, ohms) in enumerate(net.resistors):
            # a merged segment can be written with no resistance
            lines.append(f"r_{node(net.name)}_{index} {place(first)} {place(second)} {max(ohms, 1e-3):.6g}")
        for index, (where, farads) in enumerate(net.ground):
            if farads > 0:
                lines.append(f"c_{node(net.name)}_{index} {place(where)} 0 {farads:.6g}")
    lines += ["", "* coupling"]
    owner = parasitics.owners()
    couplings = [(pair, farads) for pair, farads in sorted(parasitics.couplings().items()) if farads > 0]
    coupled = grounded = 0
    for (first, second), farads in couplings:
        inside = [point for point in (first, second) if owner[point] in joined]
        if len(inside) == 2:
            lines.append(f"cc_{coupled} {place(first)} {place(second)} {farads:.6g}")
            coupled += 1
        elif inside:
            lines.append(f"cg_{grounded} {place(inside[0])} 0 {farads:.6g}")
            grounded += 1

    # ports
    lines.append("")
    for port, direction in ports.items():
        if port in SUPPLIES or port not in joined:
            continue
        if port not in nodes:
            raise ChainError(f"the port {port} reaches no cell pin in the SPEF")
        if direction == "input":
            lines.append(f"v_{nodes[port]} {nodes[port]} 0 pwl(0 0 1 0)")
        elif direction == "output":
            lines.append(f"c_load_{nodes[port]} {nodes[port]} 0 {LOAD:.6g}")

    # runs
    if ports.get(target) != "output":
        raise ChainError(f"the chain ends at {target}, which is no output port")
    for start, _ in chosen:
        if ports.get(start) != "input":
            raise ChainError(f"the chain starts at {start}, which is no input port")
    half = vdd / 2
    stop = START + 2 * HALF
    lines += ["", ".control"]
    for index, (start, case) in enumerate(chosen):
        lines.append(f"* {index}: {start} with {case_text(case)}")
        for port, direction in ports.items():
            if direction != "input" or port in SUPPLIES or port not in joined:
                continue
            if port == start:
                fall = START + HALF
                points = [(0, 0), (START, 0), (START + ramp(), vdd), (fall, vdd), (fall + ramp(), 0)]
            elif port in case:
                points = [(0, case[port] * vdd), (1, case[port] * vdd)]
            else:
                raise ChainError(f"the input {port} is neither switched nor held")
            lines.append(f"alter @v_{nodes[port]}[pwl] = {pwl(points)}")
        lines.append(f"tran {STEP / 2:.6g} {stop:.6g} 0 {STEP:.6g}")
        source = nodes[start]
        for edge in ("rise", "fall"):
            lines.append(f"meas tran delay_{edge} trig v({source}) val={half:g} {edge}=1 "
                         f"targ v({nodes[target]}) val={half:g} {edge}=1")
        lines.append(f"echo \"result {index} rise $&delay_rise fall $&delay_fall\"")
        for port, direction in ports.items():
            if direction != "output" or port not in joined:
                continue
            risen, fallen = f"risen_{nodes[port]}", f"fallen_{nodes[port]}"
            lines.append(f"meas tran {risen} find v({nodes[port]}) at={START + HALF - STEP:.6g}")
            lines.append(f"meas tran {fallen} find v({nodes[port]}) at={stop - STEP:.6g}")
            lines.append(f"echo \"level {index} {port} $&{risen} $&{fallen}\"")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ngspice output

def read_output(text, chosen, outputs, vdd, source="ngspice output"):
    """Delays of each run, as [(start, case, rise, fall)], after checking that
    every output settled at the sum's level after each edge."""
    results, levels = {}, {}
    for line in text.splitlines():
        found = re.fullmatch(r"result (\d+) rise\s*(\S*)\s+fall\s*(\S*)", line.strip())
        if found:
            results[int(found[1])] = (found[2], found[3])
        found = re.fullmatch(r"level (\d+) (\S+)\s*(\S*)\s+(\S*)", line.strip())
        if found:
            levels[(int(found[1]), found[2])] = (found[3], found[4])

    delays = []
    for index, (start, case) in enumerate(chosen):
        if index not in results:
            raise ChainError(f"{source} holds no result of run {index} ({start} with {case_text(case)})")
        try:
            rise, fall = (float(value) for value in results[index])
        except ValueError:
            raise ChainError(f"{source}: run {index} measured no delay: {' '.join(results[index])}")
        if not (0 < rise < HALF and 0 < fall < HALF):
            raise ChainError(f"{source}: run {index} gave delays of {rise:g} and {fall:g} s")
        for edge, value in (("rise", 1), ("fall", 0)):
            total = expected(start, case, value)
            for output in outputs:
                bit = re.fullmatch(r"P\[(\d+)\]", output)
                if not bit:
                    raise ChainError(f"the output {output} is no bit of the sum P")
                bit = int(bit[1])
                key = (index, output)
                if key not in levels:
                    raise ChainError(f"{source} holds no level of {output} in run {index}")
                try:
                    level = float(levels[key][0 if edge == "rise" else 1])
                except ValueError:
                    raise ChainError(f"{source}: no level of {output} in run {index}")
                want = (total >> bit) & 1
                if abs(level - want * vdd) > 0.1 * vdd:
                    raise ChainError(f"{source}: after the {edge} of {start} in run {index}, {output} is "
                                     f"{level:.3f} V where the sum {total} wants {want * vdd:g} V")
        delays.append((start, case, rise, fall))
    return delays


def slowest(delays):
    """The slowest run of each edge, as {edge: (start, case, delay)}."""
    if not delays:
        raise ChainError("no run to choose from")
    worst = {}
    for start, case, rise, fall in delays:
        for edge, delay in (("rise", rise), ("fall", fall)):
            if edge not in worst or delay > worst[edge][2]:
                worst[edge] = (start, case, delay)
    return worst


def results_text(conditions, delays, log, left=(), top="block"):
    lines = [f"chain: {top} at {conditions['name']}, written by block/chain/chain.py from {log}",
             f"input ramp: {TRANSITION * 1e12:.2f} ps from 20% to 80%, load {LOAD * 1e15:.4f} fF on every output"]
    if left:
        lines.append(f"left out: {left_text(left)}, joined to no net of the chain")
    for start, case, rise, fall in delays:
        lines.append(f"vector: {start} rise {rise * 1e9:.6f} fall {fall * 1e9:.6f} ns case {case_text(case)}")
    for edge, (start, case, delay) in slowest(delays).items():
        lines.append(f"slowest: {edge} {start} {delay * 1e9:.6f} ns case {case_text(case)}")
    return "\n".join(lines) + "\n"


def read_results(text, source="chain results"):
    """The vectors of a results file, as [(start, case, rise, fall)] in seconds."""
    delays = []
    for line in text.splitlines():
        if not line.startswith("vector: "):
            continue
        found = re.fullmatch(r"vector: (\S+) rise (\S+) fall (\S+) ns case (.*)", line.strip())
        if not found:
            raise ChainError(f"{source}: cannot read {line!r}")
        case = {}
        for pair in found[4].split():
            held = re.fullmatch(r"([^=\s]+)=([01])", pair)
            if not held:
                raise ChainError(f"{source}: cannot read the case {pair!r} in {line!r}")
            if held[1] in case:
                raise ChainError(f"{source}: {held[1]} is held twice in {line!r}")
            case[held[1]] = int(held[2])
        try:
            rise, fall = float(found[2]) * 1e-9, float(found[3]) * 1e-9
        except ValueError:
            raise ChainError(f"{source}: cannot read the delays in {line!r}")
        if found[1] in case:
            raise ChainError(f"{source}: {found[1]} both switches and is held in {line!r}")
        delays.append((found[1], case, rise, fall))
    if not delays:
        raise ChainError(f"{source} holds no vector")
    return delays


# run

def write(path, text):
    partial = Path(f"{path}.partial")
    partial.write_text(text)
    partial.replace(path)


def main():
    parser = argparse.ArgumentParser(description="ngspice run of the routed block's carry chain")
    parser.add_argument("corner", help="corner name, such as tt_025C_1v80")
    parser.add_argument("--top", required=True, help="the block's module")
    parser.add_argument("--from", dest="starts", required=True, help="the chain's starts, such as 'A[0] B[0]'")
    parser.add_argument("--to", dest="end", required=True, help="the chain's end, the top bit of P")
    parser.add_argument("--netlist", required=True, help="routed netlist")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", required=True, help="the folder of the run and its results")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args()

    try:
        conditions = corner(arguments.corner)
        pdk = os.environ.get("PDK_ROOT", "")
        if not pdk:
            raise ChainError("PDK_ROOT is not set")
        models = Path(pdk) / MODELS
        if not models.is_file():
            raise ChainError(f"cannot find the kit's models at {models}")
        netlist_path = Path(arguments.netlist)
        if not netlist_path.is_file():
            raise ChainError(f"no routed netlist {netlist_path}")
        netlist = read_netlist(netlist_path.read_text(), str(netlist_path), arguments.top)
        parasitics = spef.read(arguments.spef)
        if parasitics.design != arguments.top:
            raise ChainError(f"{arguments.spef} describes {parasitics.design}, not {arguments.top}")
        end = re.fullmatch(r"P\[(\d+)\]", arguments.end)
        if not end or int(end[1]) < 1:
            raise ChainError(f"the chain ends at {arguments.end}, where a ripple-carry adder's chain ends at P[N]")
        chosen = vectors(arguments.starts.split(), int(end[1]))
        kept, joined, left = chain_part(netlist, [arguments.end] + [start for start, _ in chosen])
        subcircuits, includes = {}, []
        for cell in sorted({cell for cell, _, _ in kept}):
            path = Path(arguments.extracted) / f"{cell}.spice"
            if not path.is_file():
                raise ChainError(f"no extracted netlist {path}")
            subcircuits[cell] = subckt_ports(path.read_text(), cell, str(path))
            includes.append(path.resolve())

        work = Path(arguments.work) / conditions["name"]
        work.mkdir(parents=True, exist_ok=True)
        for stale in ("chain.cir", "chain.log"):
            (work / stale).unlink(missing_ok=True)
        write(work / "chain.cir", deck(conditions, netlist, parasitics, subcircuits, models, includes, chosen,
                                        target=arguments.end, top=arguments.top))
        write(work / ".spiceinit", "* written by block/chain/chain.py, so that nothing depends on HOME\n"
              "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n")

        try:
            run = subprocess.run([arguments.ngspice, "-b", "chain.cir"], cwd=work, capture_output=True, text=True)
        except OSError as error:
            raise ChainError(f"cannot start {arguments.ngspice}: {error}")
        log = work / "chain.log"
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ChainError(f"ngspice stopped with status {run.returncode}, see {log}")
        outputs = [port for port, direction in netlist[0].items() if direction == "output" and port in joined]
        delays = read_output(run.stdout, chosen, outputs, conditions["vdd"], str(log))
        text = results_text(conditions, delays, log, left, arguments.top)
        write(Path(arguments.work) / f"chain_{conditions['name']}.txt", text)
    except (ChainError, spef.SpefError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
