#------------------------------------------------------------------------------
# wire_cap.py   capacitance per um of shielded routes, by Magic
#------------------------------------------------------------------------------
# Run from the project root with $PYTHON_EXE. Each layer gets a straight
# 100 um route between two avss lines at the route spacing, over bare
# substrate, and Magic extracts it with the kit's rules. The substrate is
# avss in the stage, so every capacitor on the route counts.
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "wire_cap")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")

LENGTH = 100.0                          # um
WIDTH = 0.5                             # route and shield width, um
SPACE = 0.5                             # route to shield, um

#  layer     gds
LAYERS = {
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
}
TEXT = 25


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (number, datatype) in LAYERS.items():
        cell = layout.create_cell(f"wire_{name.lower()}")
        metal = layout.layer(number, datatype)
        text = layout.layer(number, TEXT)
        pitch = WIDTH + SPACE
        end = LENGTH + SPACE + WIDTH
        cell.shapes(metal).insert(db.DBox(0, -WIDTH / 2, LENGTH, WIDTH / 2))
        cell.shapes(text).insert(db.DText("route", db.DTrans(LENGTH / 2, 0)))
        for y in (-pitch, pitch):
            cell.shapes(metal).insert(db.DBox(0, y - WIDTH / 2, end, y + WIDTH / 2))
            cell.shapes(text).insert(db.DText("avss", db.DTrans(LENGTH / 2, y)))
        # the two shields are one net, joined beyond the end of the route
        cell.shapes(metal).insert(db.DBox(end - WIDTH, -pitch, end, pitch))
    layout.write(path)


def extract(gds):
    script = os.path.join(WORK, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(f"gds read {gds}\n")
        for name in LAYERS:
            cell = f"wire_{name.lower()}"
            handle.write(f"load {cell}\nselect top cell\nextract all\n"
                         f"ext2spice cthresh 0\next2spice -o {cell}.spice\n")
        handle.write("quit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                         cwd=WORK, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        sys.exit(f"wire_cap: magic failed\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")


def route_farads(path):
    """Every capacitor with one end on the route, in F."""
    total, found = 0.0, 0
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and "route" in words[1:3]:
            match = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)F?", words[3])
            if not match:
                sys.exit(f"wire_cap: unread capacitor line in {path}: {line.strip()}")
            scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}[match.group(2)]
            total += float(match.group(1)) * scale
            found += 1
    if found == 0:
        sys.exit(f"wire_cap: no capacitor on the route in {path}")
    return total


def main():
    os.makedirs(WORK, exist_ok=True)
    gds = os.path.join(WORK, "wires.gds")
    draw(gds)
    extract(gds)
    print(f"{LENGTH:g} um routes, {WIDTH:g} um wide, {SPACE:g} um from avss lines on both sides")
    for name in LAYERS:
        farads = route_farads(os.path.join(WORK, f"wire_{name.lower()}.spice"))
        print(f"{name}: {farads * 1e15:.2f} fF, {farads * 1e18 / LENGTH:.1f} aF/um")


if __name__ == "__main__":
    main()
