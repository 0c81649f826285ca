#!/usr/bin/env python3
# reads cells/ilde_fa_1/ilde_fa_1_l015.mag (all gates 0.15 um) and writes cells/ilde_fa_1/ilde_fa_1.mag
# (or OUT/ilde_fa_1.mag when OUT is set) with every pfet at 0.18 um; the intermediate layout and
# magic's log go to build/draw_fa_1/ (or OUT/work/).
# run from the project root with PDK_ROOT set: python3 cells/ilde_fa_1/draw_fa_1.py
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = ROOT / "cells/ilde_fa_1/ilde_fa_1_l015.mag"
if os.environ.get("OUT"):
    TARGET = Path(os.environ["OUT"]).resolve() / "ilde_fa_1.mag"
    WORK = TARGET.parent / "work"
else:
    TARGET = ROOT / "cells/ilde_fa_1/ilde_fa_1.mag"
    WORK = ROOT / "build/draw_fa_1"

# magic internal units of 0.005 um throughout

# Left edge of each gate column, old and new. Where a licon lies between two p gates
# of 0.18 um they now stand 0.45 um apart, because licon.11a allows 0.05 um from
# licon to gate inside areaid.standardc.
GATES = {86: 84, 184: 174, 270: 264, 356: 354, 442: 444, 528: 534, 614: 624, 712: 714}

# left edge of each diffusion contact column, old and new
CONTACTS = {41: 37, 139: 127, 225: 217, 311: 307, 397: 397, 483: 487, 569: 577, 655: 667, 753: 757}

# The contacts at 139 exist in the outer rows only. Between those rows the same
# x belongs to the CIN wire, which moves on its own.
OUTER_CONTACT = 139
OUTER_BELOW, OUTER_ABOVE = 240, 840
CIN_X = 137, 173
CIN_Y = 446, 692
CIN_SHIFT = -6

GATE = 30
WIDEN = 3
WELL_EDGE = 476
LICON = 34
DIFF_ENCLOSURE = 8
MCON_PAD = 12
POLYCONT_LI = 16
POLY_PAD = 12

GATE_LAYERS = {"scnmos", "scpmos", "poly", "polycont"}
DIFF_LAYERS = {"ndiff", "pdiff"}
DIFF_CONTACTS = {"ndiffc", "pdiffc"}
WIRE_LAYERS = {"locali", "viali", "metal1"}
WELLS = {"nwell", "pwell"}
RAILS = (-66, 66), (954, 1086)


class DrawError(Exception):
    pass


def parse(lines):
    header, body = [], []
    layer = None
    for line in lines:
        heading = re.fullmatch(r"<< (\w+) >>", line)
        if heading:
            layer = heading.group(1)
            body.append(("line", layer, line))
        elif layer is None:
            header.append(line)
        elif line.startswith("rect "):
            body.append(("rect", layer, [int(value) for value in line.split()[1:5]]))
        else:
            body.append(("line", layer, line))
    return header, body


def in_rail(layer, y1, y2):
    return layer in WIRE_LAYERS and any(low <= y1 and y2 <= high for low, high in RAILS)


def gate_at(x, reach=POLY_PAD):
    found = [old for old in GATES if old - reach <= x <= old + GATE + reach]
    if len(found) != 1:
        raise DrawError(f"no single gate column at x {x}")
    return found[0]


def gate_shift(old):
    return GATES[old] - old


def contact_shift(old):
    return CONTACTS[old] - old


def contacts(y1, y2):
    outer = y2 <= OUTER_BELOW or y1 >= OUTER_ABOVE
    return [old for old in CONTACTS if old != OUTER_CONTACT or outer]


# each edge moves with the gate or contact column that it belongs to, and a shape
# between two columns stretches or shrinks
class Columns:
    def __init__(self, body):
        rects = [(layer, list(box)) for kind, layer, box in body if kind == "rect"]
        self.polyconts = [box for layer, box in rects if layer == "polycont"]
        contact_edges = {edge for old in CONTACTS for edge in (old, old + LICON)}
        self.gate_vias = [box for layer, box in rects
                          if layer == "viali" and not in_rail(layer, box[1], box[3])
                          and box[0] not in contact_edges]

    def shift(self, layer, x, y1, y2):
        if layer in GATE_LAYERS:
            return gate_shift(gate_at(x))

        if layer in DIFF_LAYERS:
            for old in GATES:
                if x in (old, old + GATE):
                    return gate_shift(old)
            for old in contacts(y1, y2):
                if old - DIFF_ENCLOSURE <= x <= old + LICON + DIFF_ENCLOSURE:
                    return contact_shift(old)

        elif layer in DIFF_CONTACTS:
            for old in contacts(y1, y2):
                if old <= x <= old + LICON:
                    return contact_shift(old)

        else:
            shift = self.wire_shift(layer, x, y1, y2)
            if shift is not None:
                return shift
        raise DrawError(f"no column holds the {layer} edge at x {x}, y {y1} to {y2}")

    def wire_shift(self, layer, x, y1, y2):
        if layer == "locali" and CIN_X[0] <= x <= CIN_X[1] and CIN_Y[0] <= y1 and y2 <= CIN_Y[1]:
            return CIN_SHIFT

        pad = MCON_PAD if layer == "metal1" else 0
        for old in contacts(y1, y2):
            if x in (old, old + LICON, old - pad, old + LICON + pad):
                return contact_shift(old)

        # mcons that sit on a gate column rather than on a contact
        for via in self.gate_vias:
            if x in (via[0], via[2], via[0] - pad, via[2] + pad):
                return gate_shift(gate_at((via[0] + via[2]) // 2, 0))

        if layer == "locali":
            for cont in self.polyconts:
                if cont[0] - POLYCONT_LI <= x <= cont[2] + POLYCONT_LI and y1 < cont[3] and cont[1] < y2:
                    return gate_shift(gate_at(cont[0]))

        found = [old for old in contacts(y1, y2) if old - MCON_PAD <= x <= old + LICON + MCON_PAD]
        if len(found) == 1:
            return contact_shift(found[0])
        return None


# pin labels stay put, because each one marks its pin's access point
def move(body):
    columns = Columns(body)
    for kind, layer, box in body:
        if kind != "rect" or layer in WELLS or in_rail(layer, box[1], box[3]):
            continue
        x1, y1, x2, y2 = box
        box[0] = x1 + columns.shift(layer, x1, y1, y2)
        box[2] = x2 + columns.shift(layer, x2, y1, y2)
        if box[0] >= box[2]:
            raise DrawError(f"the {layer} rectangle at {x1} {y1} {x2} {y2} has no width after the move")


# Every gate column is 0.18 um wide inside the n-well, so the p gates and their
# endcaps grow while the n gates stay at 0.15 um. Poly pads are wider already.
def widen(body):
    columns = set(GATES.values())
    p_gates = set()
    added = []
    for kind, layer, box in body:
        if kind != "rect" or box[0] not in columns or box[2] != box[0] + GATE:
            continue
        if layer == "scpmos":
            p_gates.add((box[0], box[1], box[3]))
            box[0] -= WIDEN
            box[2] += WIDEN
        elif layer == "poly" and box[3] > WELL_EDGE:
            if box[1] < WELL_EDGE:
                added.append(("rect", "poly", [box[0] - WIDEN, WELL_EDGE, box[2] + WIDEN, box[3]]))
                box[3] = WELL_EDGE
            else:
                box[0] -= WIDEN
                box[2] += WIDEN

    for kind, layer, box in body:
        if kind != "rect" or layer != "pdiff":
            continue
        for left, bottom, top in p_gates:
            if bottom <= box[1] and box[3] <= top:
                if box[2] == left:
                    box[2] -= WIDEN
                if box[0] == left + GATE:
                    box[0] += WIDEN
        if box[0] >= box[2]:
            raise DrawError(f"a pdiff rectangle at {box} has no width beside a widened gate")

    last = max(index for index, (kind, layer, _) in enumerate(body) if (kind, layer) == ("rect", "poly"))
    body[last + 1:last + 1] = added


def write_mag(path, header, body):
    lines = list(header)
    for kind, _, item in body:
        lines.append("rect " + " ".join(map(str, item)) if kind == "rect" else item)
    path.write_text("\n".join(lines) + "\n")


MAGIC_SCRIPT = """\
if {[catch {
    load %(layout)s -fail
    if {[cellname list window] ne "ilde_fa_1"} { error "magic loaded [cellname list window]" }
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count eq ""} { set count 0 }
    puts "drc: $count"
    foreach {why boxes} [drc listall why] {
        foreach box $boxes { puts "drc: $why at $box" }
    }
    if {$count != 0} { error "magic finds drc errors, the layout is not saved" }
    save %(target)s
} message]} {
    puts stderr "draw: $message"
    exit 1
}
quit -noprompt
"""


def run_magic(layout, target):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrawError("PDK_ROOT is not set")
    script = WORK / "draw.tcl"
    script.write_text(MAGIC_SCRIPT % {"layout": layout, "target": target.with_suffix("")})
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    log = WORK / "magic.log"
    with open(log, "w") as output:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                cwd=WORK).returncode
    for line in log.read_text().splitlines():
        if line.startswith(("drc: ", "draw: ")):
            print(line)
    if status != 0:
        raise DrawError(f"magic failed, see {log}")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    header, body = parse(SOURCE.read_text().splitlines())
    move(body)
    widen(body)
    layout = WORK / "ilde_fa_1.mag"
    write_mag(layout, header, body)
    run_magic(layout, TARGET)

    # magic stamps the time of the save, so the source's stamp is put back to keep reruns identical
    stamp = next(line for line in header if line.startswith("timestamp "))
    TARGET.write_text(re.sub(r"^timestamp \d+$", stamp, TARGET.read_text(), count=1, flags=re.M))
    print(f"draw: wrote {TARGET}")


if __name__ == "__main__":
    try:
        main()
    except DrawError as error:
        print(f"draw: {error}", file=sys.stderr)
        sys.exit(1)
