#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import chain

LIMIT = 0.10


class CompareError(Exception):
    pass


def read_sta(text, source="STA report"):
    """Paths of a report of block/sta.tcl, as {(kind, start, edge): (end, seconds)}
    where edge is the edge at the start."""
    paths = {}
    for line in text.splitlines():
        if not line.startswith("path: "):
            continue
        found = re.fullmatch(r"path: (worst|chain) (\S+) (rise|fall) (\S+) (rise|fall) (\S+) ns", line.strip())
        if not found:
            raise CompareError(f"{source}: cannot read {line.strip()!r}")
        kind, start, edge, end, _, delay = found.groups()
        try:
            seconds = float(delay) * 1e-9
        except ValueError:
            raise CompareError(f"{source}: {delay!r} is not a delay")
        if seconds <= 0:
            raise CompareError(f"{source}: the delay {delay} ns is not positive")
        paths[(kind, start, edge)] = (end, seconds)
    if not any(kind == "chain" for kind, _, _ in paths):
        raise CompareError(f"{source} holds no carry-chain path")
    return paths


def relative(sta, spice):
    if spice <= 0:
        raise CompareError(f"the ngspice delay {spice:g} s is not positive")
    return (sta - spice) / spice


def rows(slowest, reports, target=chain.CHAIN_TO):
    """One row for each edge: (edge, start, case, ngspice, sta, difference).
    reports maps (start, case text) to the paths of the STA run with that case."""
    found = []
    for edge in ("rise", "fall"):
        if edge not in slowest:
            raise CompareError(f"the ngspice results have no {edge} delay")
        start, case, spice = slowest[edge]
        key = (start, chain.case_text(case))
        if key not in reports:
            raise CompareError(f"no STA run with {start} switching and {key[1]}")
        path = reports[key].get(("chain", start, edge))
        if path is None:
            raise CompareError(f"STA found no {edge} path from {start} with {key[1]}")
        end, sta = path
        if end != target:
            raise CompareError(f"STA's {edge} path from {start} ends at {end}, not {target}")
        found.append((edge, start, case, spice, sta, relative(sta, spice)))
    return found


def worst(found):
    if not found:
        raise CompareError("nothing to compare")
    return max(found, key=lambda row: abs(row[5]))


def table(found, limit):
    lines = [f"{'edge':<6}{'from':<8}{'ngspice ns':>12}{'sta ns':>12}{'difference':>12}"]
    for edge, start, case, spice, sta, difference in found:
        lines.append(f"{edge:<6}{start:<8}{spice * 1e9:>12.4f}{sta * 1e9:>12.4f}{difference * 100:>+11.2f}%")
    edge, start, _, _, _, difference = worst(found)
    # a difference of exactly the limit passes. Two decimal delays can land a
    # few parts in 1e16 past it in floating point, far below the 1 fs of the
    # reports, so the difference is rounded to 1e-12 before the comparison.
    verdict = "pass" if round(abs(difference), 12) <= limit else "fail"
    lines.append(f"worst: {edge} {difference * 100:+.4f}% against a limit of {limit * 100:g}%, {verdict}")
    for edge, start, case, *_ in found:
        lines.append(f"case {edge}: {start} switching, {chain.case_text(case)}")
    return "\n".join(lines) + "\n", verdict == "pass"


def run_sta(start, case, corner, liberty, report, sta, design):
    """design gives the block's top, netlist, spef, sdc and the chain's end."""
    environment = dict(os.environ, CORNER=corner, LIBERTY=str(liberty), STA_REPORT=str(report),
                       STA_CASE=chain.case_text(case), STA_CHAIN_FROM=start, STA_CHAIN_TO=design["end"],
                       DESIGN_NAME=design["top"], BLOCK_NETLIST=str(design["netlist"]),
                       BLOCK_SPEF=str(design["spef"]), SDC_FILE=str(design["sdc"]))
    try:
        result = subprocess.run([sta, "-no_splash", "-exit", "block/sta.tcl"], env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        raise CompareError(f"cannot start {sta}: {error}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CompareError(f"STA failed with {start} switching and {chain.case_text(case)}:\n{tail}")
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise CompareError(f"STA wrote no report: {error}")
    return read_sta(text, str(report))


def main():
    parser = argparse.ArgumentParser(description="the carry chain's delay in STA against ngspice")
    parser.add_argument("corner", help="corner name, such as tt_025C_1v80")
    parser.add_argument("--liberty", help="default lib/ilde__CORNER.lib")
    parser.add_argument("--top", required=True, help="the block's module")
    parser.add_argument("--to", dest="end", required=True, help="the chain's end, the top bit of P")
    parser.add_argument("--netlist", required=True, help="routed netlist")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--sdc", required=True, help="the block's constraints")
    parser.add_argument("--work", required=True, help="the folder of the ngspice results")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest relative difference (default 0.10)")
    parser.add_argument("--sta", default="sta")
    arguments = parser.parse_args()

    work = Path(arguments.work)
    results = work / f"chain_{arguments.corner}.txt"
    # the table is kept only when the delays agree, so make never takes a failed comparison as done
    kept = work / f"compare_{arguments.corner}.txt"
    kept.unlink(missing_ok=True)
    liberty = Path(arguments.liberty or f"lib/ilde__{arguments.corner}.lib")
    try:
        chain.corner(arguments.corner)
        if not liberty.is_file():
            raise CompareError(f"no Liberty file {liberty}")
        try:
            text = results.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CompareError(f"cannot read the ngspice results {results}: {error}")
        slowest = chain.slowest(chain.read_results(text, str(results)))
        design = {"top": arguments.top, "end": arguments.end, "netlist": arguments.netlist,
                  "spef": arguments.spef, "sdc": arguments.sdc}

        # one STA run for each state that ngspice found slowest
        reports = {}
        for edge, (start, case, _) in slowest.items():
            key = (start, chain.case_text(case))
            if key not in reports:
                report = work / f"sta_{arguments.corner}_{edge}.txt"
                reports[key] = run_sta(start, case, arguments.corner, liberty, report, arguments.sta, design)

        found = rows(slowest, reports, arguments.end)
        text, passed = table(found, arguments.limit)
    except (CompareError, chain.ChainError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    header = f"compare: {arguments.top} carry chain at {arguments.corner}, {liberty} against {results}\n"
    print(header + text, end="")
    if not passed:
        return 1
    chain.write(kept, header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
