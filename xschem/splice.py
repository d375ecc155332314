#!/usr/bin/env python3
# ============================================================================
# splice.py  writes a typed-out array between two marker texts
# ============================================================================
import argparse
import sys
from pathlib import Path


def splice(path, lines, begin, end, what):
    """Replaces the lines between the marker texts begin and end; the rest of the drawing is kept."""
    text = path.read_text().splitlines()
    begins = [index for index, line in enumerate(text) if line.startswith(begin)]
    ends = [index for index, line in enumerate(text) if line.startswith(end)]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        sys.exit(f"{path}: needs one '{begin.strip()}' text and one '{end.strip()}' text after it")
    names = {line.split("name=")[1].split()[0] for line in lines if line.startswith("C ") and "name=" in line}
    for line in text[:begins[0]] + text[ends[0]:]:
        if line.startswith("C ") and "name=" in line and line.split("name=")[1].split()[0] in names:
            sys.exit(f"{path}: {what} stands outside the markers: {line}")
    path.write_text("\n".join(text[:begins[0] + 1] + lines + text[ends[0]:]) + "\n")


def main(build, default, begin, end, what):
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic", type=Path, nargs="?", default=default)
    arguments = parser.parse_args()
    splice(arguments.schematic, build(), begin, end, what)
