#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

NAME = re.compile(r"[a-z][a-z0-9_]*")


class ListError(Exception):
    pass


def library_cells(config):
    try:
        with open(config, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise ListError(f"cannot read {config}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ListError(f"{config} is not valid TOML: {error}")

    library = data.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells:
        raise ListError(f"{config} has no [library] cells list")
    for cell in cells:
        if not isinstance(cell, str) or not NAME.fullmatch(cell):
            raise ListError(f"{config} lists {cell!r}, which is not a cell name")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise ListError(f"{config} lists {', '.join(repeated)} more than once")
    return cells


def drawn_cells():
    folder = Path("cells")
    if not folder.is_dir():
        return set()
    return {path.name for path in folder.iterdir() if (path / f"{path.name}.mag").is_file()}


# the site file lef/ilde_15t.lef does not match this pattern
def lef_cells():
    return {path.name.removesuffix(".lef") for path in Path("lef").glob("ilde_*_[0-9].lef")}


def compare(config, listed):
    places = {config: set(listed), "cells/": drawn_cells(), "lef/": lef_cells()}
    problems = []
    for cell in sorted(set().union(*places.values())):
        missing = [place for place, cells in places.items() if cell not in cells]
        if missing:
            problems.append(f"cells: {cell} is missing from {' and '.join(missing)}")
    return problems


def main():
    parser = argparse.ArgumentParser(
        description="Print the library's cells from a sign-off configuration, "
                    "or compare them with cells/ and lef/.")
    parser.add_argument("config", nargs="?", default="signoff/ilde.toml")
    parser.add_argument("--check", action="store_true",
                        help="compare the list with cells/*/CELL.mag and lef/ilde_*_[0-9].lef")
    arguments = parser.parse_args()

    try:
        cells = library_cells(arguments.config)
    except ListError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1

    if not arguments.check:
        print(" ".join(cells))
        return 0

    problems = compare(arguments.config, cells)
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
