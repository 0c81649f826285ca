#!/usr/bin/env -S openroad -no_splash -no_init -exit -python
import argparse
import json
import os
import re
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import odb

ROOT = Path(__file__).resolve().parent.parent
PDK = "sky130A"
TECH_LEF = Path("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")

# template, in database units of 0.001 um
DBU_PER_UM = 1000
RAIL_HALF_WIDTH = 330
STRIP_HALF_WIDTH = 85
RAIL_MCON_FIRST = 145
RAIL_MCON_PITCH = 460
MCON_SIZE = 170
WELL_EDGE = 2380
WELL_OVERHANG = 190
IMPLANT_OVERHANG = 190
ISLAND_INSET = 190
ACCESS_Y_FIRST = 170
ACCESS_Y_PITCH = 340
MET1_SPACING = 140
FAR = 10_000_000

BOUNDARY = (235, 4)
NWELL = (64, 20)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# half of each layer's spacing rule
SETBACKS = [
    ("diffusion", (65, 20), 135),
    ("tap", (65, 44), 135),
    ("poly", (66, 20), 105),
    ("licon", (66, 44), 85),
    ("li1", LI1, 85),
    ("mcon", MCON, 95),
    ("met1", MET1, 70),
    ("NPC", (95, 20), 135),
    ("HVTP", (78, 44), 190),
]

ROUTING = [
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
    ("via4", (71, 44)),
    ("met5", (72, 20)),
]

SUPPLY_USES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
BODY_LAYERS = {"VPB": "nwell", "VNB": "pwell"}
TAP_SUPPLIES = ("VPWR", "VGND")
SIGNAL_USES = ("SIGNAL", "CLOCK")
PAD_VIAS = ("L1M1_PR", "L1M1_PR_R")


class InputError(Exception):
    pass


def um(value):
    return f"{value / DBU_PER_UM:.3f}"


def place(region):
    boxes = sorted((polygon.bbox() for polygon in region.each()),
                   key=lambda box: (box.bottom, box.left))
    first = boxes[0]
    text = f"at ({um(first.left)}, {um(first.bottom)}) to ({um(first.right)}, {um(first.top)})"
    if len(boxes) > 1:
        text += f" and {len(boxes) - 1} more"
    return text


# lef reading

# magic still writes NOWIREEXTENSIONATPIN, which the parser calls obsolete
HARMLESS = ("LEFPARS-2008",)


class Macro:
    def __init__(self, data):
        self.name = data["name"]
        self.cls = data["class"]
        self.site = data["site"]
        self.size = tuple(data["size"])
        self.origin = tuple(data["origin"])
        self.pins = {name: Pin(name, pin) for name, pin in data["pins"].items()}


class Pin:
    def __init__(self, name, data):
        self.name = name
        self.use = data["use"]
        self.direction = data["direction"]
        self.shapes = [(layer, db.Box(*box)) for layer, box in data["shapes"]]


# odb stops the whole process on a parser error and its logger writes to stdout,
# so every read runs in a forked child whose output goes to a log
def odb_child(work, *args):
    sys.stdout.flush()
    sys.stderr.flush()
    log = tempfile.TemporaryFile()
    reader, writer = os.pipe()
    pid = os.fork()
    if pid == 0:
        status = 1
        try:
            os.close(reader)
            os.dup2(log.fileno(), 1)
            os.dup2(log.fileno(), 2)
            result = work(*args)
            with os.fdopen(writer, "w") as stream:
                json.dump(result, stream)
            status = 0
        except BaseException as error:
            os.write(2, f"[ERROR] {type(error).__name__}: {error}\n".encode())
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os._exit(status)
    os.close(writer)
    with os.fdopen(reader) as stream:
        data = stream.read()
    _, status = os.waitpid(pid, 0)
    log.seek(0)
    messages = log.read().decode(errors="replace").splitlines()
    log.close()
    code = os.waitstatus_to_exitcode(status)
    if code == 0 and data:
        return json.loads(data), messages
    if code < 0:
        messages.append(f"[ERROR] odb stopped by signal {-code}")
    else:
        messages.append(f"[ERROR] odb exited with status {code}")
    return None, messages


def problems(messages, unknown_sites=None):
    found = []
    for line in messages:
        match = re.match(r"\[(WARNING|ERROR|CRITICAL)[^]]*\] *(.*)", line)
        if not match or any(code in line for code in HARMLESS):
            continue
        site = re.match(r"macro (\S+) references unknown site (\S+)", match.group(2))
        if site and unknown_sites is not None:
            unknown_sites[site.group(1)] = site.group(2)
        else:
            found.append(match.group(2).strip())
    return found


def summary(found):
    text = found[0]
    if len(found) > 1:
        text += f" (and {len(found) - 1} more messages)"
    return text


def read_library(tech, site_lef):
    database = odb.dbDatabase.create()
    odb.read_lef(database, str(tech))
    library = odb.read_lef(database, str(site_lef))
    sites = {site.getName(): [site.getWidth(), site.getHeight()]
             for site in (library.getSites() if library else [])}
    pads = {}
    for name in PAD_VIAS:
        via = database.getTech().findVia(name)
        boxes = [box for box in (via.getBoxes() if via else [])
                 if box.getTechLayer().getName() == "met1"]
        if len(boxes) == 1:
            pads[name] = [boxes[0].xMin(), boxes[0].yMin(), boxes[0].xMax(), boxes[0].yMax()]
    return {"dbu": database.getTech().getDbUnitsPerMicron(), "sites": sites, "pads": pads}


def read_cell(tech, site_lef, path):
    database = odb.dbDatabase.create()
    # the technology and site were read cleanly at start-up, so only the cell's messages are kept
    quiet = os.open(os.devnull, os.O_WRONLY)
    saved = os.dup(1), os.dup(2)
    os.dup2(quiet, 1)
    os.dup2(quiet, 2)
    odb.read_lef(database, str(tech))
    odb.read_lef(database, str(site_lef))
    os.dup2(saved[0], 1)
    os.dup2(saved[1], 2)
    library = odb.read_lef(database, str(path))
    macros = {}
    for master in (library.getMasters() if library else []):
        pins = {}
        for term in master.getMTerms():
            shapes = []
            for pin in term.getMPins():
                for box in pin.getGeometry():
                    if box.isVia():
                        x, y = box.getViaXY()
                        for part in box.getTechVia().getBoxes():
                            shapes.append([part.getTechLayer().getName(),
                                           [part.xMin() + x, part.yMin() + y,
                                            part.xMax() + x, part.yMax() + y]])
                    else:
                        shapes.append([box.getTechLayer().getName(),
                                       [box.xMin(), box.yMin(), box.xMax(), box.yMax()]])
            pins[term.getName()] = {"use": term.getSigType(), "direction": term.getIoType(),
                                    "shapes": shapes}
        site = master.getSite()
        macros[master.getName()] = {
            "name": master.getName(),
            "class": master.getType(),
            "site": site.getName() if site else None,
            "size": [master.getWidth(), master.getHeight()],
            "origin": list(master.getOrigin()),
            "pins": pins,
        }
    return {"macros": macros}


def load_library(tech, site_lef):
    for path in (tech, site_lef):
        if not path.is_file():
            raise InputError(f"{path}: no such file")
    library, messages = odb_child(read_library, tech, site_lef)
    found = problems(messages)
    if found:
        raise InputError(f"reading {tech} and {site_lef}: {summary(found)}")
    if library["dbu"] != DBU_PER_UM:
        raise InputError(f"{tech}: {library['dbu']} database units per um, the check needs 1000")
    if not library["sites"]:
        raise InputError(f"{site_lef}: no SITE defined")
    missing = [name for name in PAD_VIAS if name not in library["pads"]]
    if missing:
        raise InputError(f"{tech}: no via {' or '.join(missing)} with one met1 box")
    sites = {name: tuple(size) for name, size in library["sites"].items()}
    pads = {name: db.Box(*box) for name, box in library["pads"].items()}
    return sites, pads


def read_lef(path, tech, site_lef):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    content = path.read_bytes().decode("utf-8", errors="replace")
    if not content.strip():
        raise InputError(f"{path}: empty file")
    lef, messages = odb_child(read_cell, tech, site_lef, path)
    unknown_sites = {}
    found = problems(messages, unknown_sites)
    if found:
        text = summary(found)
        raise InputError(text if str(path) in text else f"{path}: {text}")
    # odb accepts a file without END LIBRARY, so a file cut off after a macro would pass
    words = re.sub(r"#[^\n]*", "", content).split()
    if words[-2:] != ["END", "LIBRARY"]:
        raise InputError(f"{path}: no END LIBRARY, the file is truncated")
    # odb rounds coordinates to its database unit without a word
    for line in content.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields[:1] not in (["RECT"], ["POLYGON"], ["SIZE"], ["ORIGIN"]):
            continue
        for field in fields[1:]:
            if re.fullmatch(r"-?\d*\.\d*", field) and Decimal(field) * DBU_PER_UM % 1:
                raise InputError(f"{path}: {field} in '{line.strip()}' is off the 0.001 um grid")
    macros = {name: Macro(data) for name, data in lef["macros"].items()}
    for name, site in unknown_sites.items():
        if name in macros:
            macros[name].site = site
    return macros


# gds reading

def read_gds(path, cell):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise InputError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({error})")
    if round(layout.dbu * 1e6) != 1000:
        raise InputError(f"{path}: database unit {layout.dbu} um, the template needs 0.001 um")
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"{path}: no cell named {cell}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


# rules

class Report:
    def __init__(self, cell):
        self.cell = cell
        self.faults = []

    def fault(self, rule, message, region=None):
        if region is not None:
            message = f"{message} {place(region)}"
        self.faults.append(f"{self.cell}: {rule}: {message}")


def box_region(left, bottom, right, top):
    return db.Region(db.Box(left, bottom, right, top))


def bands(box, half_width):
    return (box_region(0, -half_width, box.width(), half_width)
            + box_region(0, box.height() - half_width, box.width(), box.height() + half_width))


def check_outline(report, layout, top, macro, sites):
    boundary = shapes(layout, top, BOUNDARY)
    if boundary.is_empty():
        report.fault("boundary", "no boundary on 235/4 in the GDS")
        return None
    if boundary.count() != 1 or not boundary.is_box():
        report.fault("boundary", "the 235/4 boundary is not a single rectangle", boundary)
        return None
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        report.fault("origin", "the cell origin is not at the lower-left corner of its boundary",
                     boundary)
        return None
    width, height = box.width(), box.height()

    # odb leaves the size at zero when SIZE is missing
    if macro.size == (0, 0):
        report.fault("lef", f"MACRO {macro.name} has no SIZE")
    elif macro.size != (width, height):
        report.fault("lef", f"SIZE {um(macro.size[0])} BY {um(macro.size[1])} differs from "
                            f"the GDS boundary {um(width)} by {um(height)}")
    if macro.origin != (0, 0):
        report.fault("lef", f"ORIGIN {um(macro.origin[0])} {um(macro.origin[1])} is not 0 0")

    if macro.site is None:
        report.fault("site", f"MACRO {macro.name} names no SITE")
        return box
    if macro.site not in sites:
        report.fault("site", f"SITE {macro.site} is not defined in the site LEF")
        return box
    site_width, site_height = sites[macro.site]
    if height != site_height:
        report.fault("height", f"height {um(height)}, the {macro.site} row is {um(site_height)}",
                     boundary)
    if width <= 0 or width % site_width:
        report.fault("width", f"width {um(width)} is not a whole number of "
                              f"{um(site_width)} um sites", boundary)
    return box


def check_rails(report, layout, top, box):
    width, height = box.width(), box.height()
    cell = db.Region(box)
    met1 = shapes(layout, top, MET1)
    li1 = shapes(layout, top, LI1)
    mcons = shapes(layout, top, MCON)
    columns = range(RAIL_MCON_FIRST, width - MCON_SIZE + 1, RAIL_MCON_PITCH)

    for name, centre in (("VGND", 0), ("VPWR", height)):
        rail = box_region(0, centre - RAIL_HALF_WIDTH, width, centre + RAIL_HALF_WIDTH)
        if centre:
            outward = box_region(-FAR, centre, FAR, FAR)
        else:
            outward = box_region(-FAR, -FAR, FAR, 0)

        for layer, region, half_width, part in (("met1", met1, RAIL_HALF_WIDTH, "rail"),
                                                ("li1", li1, STRIP_HALF_WIDTH, "strip")):
            wanted = box_region(0, centre - half_width, width, centre + half_width)
            missing = wanted - region
            if not missing.is_empty():
                report.fault(f"{name} rail", f"{layer} missing from the {um(2 * half_width)} um "
                                             f"{part} on y = {um(centre)}", missing)
            beyond = (region & outward) - cell - wanted
            if not beyond.is_empty():
                report.fault(f"{name} rail", f"{layer} outside the cell beyond the "
                                             f"{um(2 * half_width)} um {part}", beyond)

        # rail mcons of abutting cells stay 0.29 apart only on these places
        places = {db.Box(x, centre - MCON_SIZE // 2, x + MCON_SIZE, centre + MCON_SIZE // 2)
                  for x in columns}
        for polygon in mcons.interacting(rail).each():
            if not (polygon.is_box() and polygon.bbox() in places):
                report.fault(f"{name} rail",
                             f"mcon in the rail off x = {um(RAIL_MCON_FIRST)} + {um(RAIL_MCON_PITCH)} i, "
                             f"{um(MCON_SIZE)} square on y = {um(centre)}", db.Region(polygon))


def check_side_edges(report, layout, top, box):
    width, height = box.width(), box.height()
    rails = bands(box, RAIL_HALF_WIDTH)
    exempt = {MET1: rails, LI1: bands(box, STRIP_HALF_WIDTH)}

    for name, layer, setback in SETBACKS:
        region = shapes(layout, top, layer)
        if layer in exempt:
            region = region - exempt[layer]
        if layer == MCON:
            region = region.not_interacting(rails)

        # rows that share a rail are mirrored, so the same setbacks hold at the top and bottom
        edges = (
            ("side edge", "left", box_region(-FAR, -FAR, setback, FAR), lambda near: near.left),
            ("side edge", "right", box_region(width - setback, -FAR, FAR, FAR),
             lambda near: width - near.right),
            ("row edge", "bottom", box_region(-FAR, -FAR, FAR, setback), lambda near: near.bottom),
            ("row edge", "top", box_region(-FAR, height - setback, FAR, FAR),
             lambda near: height - near.top),
        )
        for rule, edge, window, distance in edges:
            near = region & window
            if not near.is_empty():
                report.fault(rule, f"{name} {um(distance(near.bbox()))} from the {edge} edge, "
                                   f"the template's setback is {um(setback)}", near)


def check_routing(report, layout, top):
    for name, layer in ROUTING:
        region = shapes(layout, top, layer)
        if not region.is_empty():
            report.fault("routing", f"{name} in the cell, met2 and above are left to the router",
                         region)


def check_well(report, layout, top, box):
    width, height = box.width(), box.height()
    nwell = shapes(layout, top, NWELL)
    wanted = box_region(-WELL_OVERHANG, WELL_EDGE, width + WELL_OVERHANG, height + WELL_OVERHANG)
    extent = (f"x {um(-WELL_OVERHANG)} to {um(width + WELL_OVERHANG)}, "
              f"y {um(WELL_EDGE)} to {um(height + WELL_OVERHANG)}")
    if nwell.is_empty():
        report.fault("n-well", "no nwell in the GDS")
        return
    missing = wanted - nwell
    if not missing.is_empty():
        report.fault("n-well", f"nwell missing from {extent}", missing)
    extra = nwell - wanted
    if not extra.is_empty():
        report.fault("n-well", f"nwell outside {extent}", extra)


def check_implants(report, layout, top, box, welltap):
    width, height = box.width(), box.height()
    nsdm = shapes(layout, top, NSDM)
    psdm = shapes(layout, top, PSDM)
    if nsdm.is_empty() or psdm.is_empty():
        report.fault("implant", "NSDM or PSDM is absent from the GDS")
        return

    # implants run 0.19 past the rails into the mirrored row, never past the side edges
    reach = box_region(0, -IMPLANT_OVERHANG, width, height + IMPLANT_OVERHANG)
    extent = f"x 0 to {um(width)}, y {um(-IMPLANT_OVERHANG)} to {um(height + IMPLANT_OVERHANG)}"
    outside = (nsdm + psdm) - reach
    if not outside.is_empty():
        report.fault("implant", f"implant outside {extent}", outside)
    bare = reach - nsdm - psdm
    if not bare.is_empty():
        report.fault("implant", f"no implant over part of {extent}", bare)
    overlap = nsdm & psdm
    if not overlap.is_empty():
        report.fault("implant", "NSDM and PSDM overlap", overlap)

    edge = f"y = {um(WELL_EDGE)}"
    below = box_region(0, WELL_EDGE - 1, width, WELL_EDGE) - nsdm
    if not below.is_empty():
        report.fault("implant edge", f"NSDM does not reach up to {edge}", below)
    above = box_region(0, WELL_EDGE, width, WELL_EDGE + 1) - psdm
    if not above.is_empty():
        report.fault("implant edge", f"PSDM does not reach down to {edge}", above)

    # a tap cell's own islands sit 0.19 inside its edges, so taps facing across a rail are 0.38 apart
    stray_psdm = psdm & box_region(-FAR, -FAR, FAR, WELL_EDGE)
    stray_nsdm = nsdm & box_region(-FAR, WELL_EDGE, FAR, FAR)
    if welltap:
        stray_psdm -= box_region(0, ISLAND_INSET, width, WELL_EDGE)
        stray_nsdm -= box_region(0, WELL_EDGE, width, height - ISLAND_INSET)
    if not stray_psdm.is_empty():
        report.fault("implant edge", f"PSDM below {edge}", stray_psdm)
    if not stray_nsdm.is_empty():
        report.fault("implant edge", f"NSDM above {edge}", stray_nsdm)


def pad_fits(point, pads, foreign):
    x, y = point
    near = foreign & box_region(x - 1000, y - 1000, x + 1000, y + 1000)
    for pad in pads.values():
        region = db.Region(pad.moved(x, y))
        if (region & near).is_empty() and region.separation_check(near, MET1_SPACING).is_empty():
            return True
    return False


def check_pins(report, layout, top, box, macro, site_width, pads):
    width, height = box.width(), box.height()
    li1 = shapes(layout, top, LI1)
    met1 = shapes(layout, top, MET1)
    labels = texts(layout, top, LI1_LABEL)
    rails = bands(box, RAIL_HALF_WIDTH)

    gds_pins = {}
    for polygon in shapes(layout, top, LI1_PIN).each():
        names = {label.string for label in labels
                 if polygon.inside(db.Point(label.x, label.y))}
        single = db.Region(polygon)
        if not names:
            report.fault("pin", "li1 pin shape without a label on 67/5", single)
        elif len(names) > 1:
            report.fault("pin", f"li1 pin shape carries several labels ({', '.join(sorted(names))})",
                         single)
        else:
            gds_pins.setdefault(names.pop(), []).append(polygon)

    # rows next to the rails drop out through the pad clearance, leaving 0.85 to 4.25
    grid = [(x, y) for x in range(site_width // 2, width + 1, site_width)
            for y in range(ACCESS_Y_FIRST, height + 1, ACCESS_Y_PITCH)]

    for name, pin in macro.pins.items():
        if name in SUPPLY_USES:
            continue
        if pin.use not in SIGNAL_USES:
            report.fault("pin", f"{name} is USE {pin.use}, a signal pin is USE SIGNAL or CLOCK")
        lef_shapes = db.Region()
        own_met1 = db.Region()
        others = db.Region()
        for layer, rect in pin.shapes:
            lef_shapes.insert(rect)
            if layer == "met1":
                own_met1.insert(rect)
            elif layer != "li1":
                others.insert(rect)
        # met1 that joins a pin's li1 pieces is written into its port by magic
        layers = sorted({layer for layer, _ in pin.shapes} - {"li1", "met1"})
        if layers:
            report.fault("pin", f"{name} has LEF ports on {', '.join(layers)}, signal pins go on li1",
                         others)
        polygons = gds_pins.get(name)
        if not polygons:
            report.fault("pin", f"{name} has no li1 pin shape (67/16 with a 67/5 label) in the GDS",
                         lef_shapes if not lef_shapes.is_empty() else None)
            continue
        region = db.Region()
        for polygon in polygons:
            region.insert(polygon)
        off = region - li1
        if not off.is_empty():
            report.fault("pin", f"{name} pin shape is not covered by li1", off)

        covered = [point for point in grid
                   if any(polygon.inside(db.Point(*point)) for polygon in polygons)]
        foreign = (met1 + rails) - own_met1
        free = [point for point in covered if pad_fits(point, pads, foreign)]
        if not free:
            report.fault("pin", f"{name} has no access point: no grid point x = "
                                f"{um(site_width // 2)} + {um(site_width)} i, y = "
                                f"{um(ACCESS_Y_FIRST)} + {um(ACCESS_Y_PITCH)} j on its pin shape "
                                f"takes an {' or '.join(pads)} pad {um(MET1_SPACING)} clear of "
                                f"other met1", region)
            continue

        # the router lands on the LEF port, which can differ from the layout's pin shape
        port = [rect for layer, rect in pin.shapes if layer == "li1"]
        if not any(rect.contains(db.Point(*point)) for point in free for rect in port):
            points = ", ".join(f"({um(x)}, {um(y)})" for x, y in free)
            report.fault("pin", f"{name} has no access point on its LEF port: the li1 of its "
                                f"PORT covers none of the access points of its pin shape, {points}",
                         lef_shapes if not lef_shapes.is_empty() else None)

    for name in sorted(set(gds_pins) - set(macro.pins)):
        report.fault("pin", f"{name} has a li1 pin shape in the GDS but no PIN in the LEF")


def check_supplies(report, macro, welltap):
    wanted = TAP_SUPPLIES if welltap else tuple(SUPPLY_USES)
    for name in wanted:
        pin = macro.pins.get(name)
        if pin is None:
            report.fault("supply", f"no {name} pin in the LEF")
            continue
        if pin.use != SUPPLY_USES[name]:
            report.fault("supply", f"{name} is USE {pin.use}, it must be USE {SUPPLY_USES[name]}")
        if name in BODY_LAYERS:
            layers = sorted({layer for layer, _ in pin.shapes})
            if layers != [BODY_LAYERS[name]]:
                report.fault("supply", f"{name} has ports on {', '.join(layers) or 'no layer'}, "
                                       f"it must be on {BODY_LAYERS[name]} alone")
    if welltap:
        extra = sorted(set(macro.pins) - set(TAP_SUPPLIES))
        if extra:
            report.fault("supply", f"a CORE WELLTAP cell has exactly the pins VPWR and VGND, "
                                   f"this one also has {', '.join(extra)}")


def check_cell(cell, gds_dir, lef_dir, tech, site_lef, sites, pads):
    report = Report(cell)
    macro = layout = None
    try:
        macro = read_lef(lef_dir / f"{cell}.lef", tech, site_lef).get(cell)
        if macro is None:
            report.fault("input", f"{lef_dir / f'{cell}.lef'}: no MACRO {cell}")
    except InputError as error:
        report.fault("input", str(error))
    try:
        layout, top = read_gds(gds_dir / f"{cell}.gds", cell)
    except InputError as error:
        report.fault("input", str(error))
    if macro is None or layout is None:
        return report.faults

    box = check_outline(report, layout, top, macro, sites)
    if box is None:
        return report.faults
    site_width = sites[macro.site][0] if macro.site in sites else None
    welltap = macro.cls == "CORE_WELLTAP"

    check_rails(report, layout, top, box)
    check_side_edges(report, layout, top, box)
    check_routing(report, layout, top)
    check_well(report, layout, top, box)
    check_implants(report, layout, top, box, welltap)
    check_supplies(report, macro, welltap)
    if site_width:
        check_pins(report, layout, top, box, macro, site_width, pads)
    return report.faults


def main():
    parser = argparse.ArgumentParser(description="Check cells against the ILDE row template.")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds",
                        help="folder holding CELL.gds (default build/gds)")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef",
                        help="folder holding CELL.lef (default build/lef)")
    parser.add_argument("--site", type=Path, default=ROOT / "lef" / "ilde_15t.lef",
                        help="LEF defining the row site (default lef/ilde_15t.lef)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("template: PDK_ROOT is not set, the technology LEF is read from the PDK")
        return 2
    tech = Path(pdk_root) / PDK / TECH_LEF
    try:
        sites, pads = load_library(tech, args.site)
    except InputError as error:
        print(f"template: {error}")
        return 2

    failed = 0
    for cell in args.cells:
        try:
            faults = check_cell(cell, args.gds, args.lef, tech, args.site, sites, pads)
        except Exception as error:
            faults = [f"{cell}: check crashed: {type(error).__name__}: {error}"]
        for line in faults:
            print(line)
        if faults:
            failed += 1
            print(f"{cell}: {len(faults)} faults")
        else:
            print(f"{cell}: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
