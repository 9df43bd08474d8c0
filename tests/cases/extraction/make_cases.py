#!/usr/bin/env python3
"""Renews the extraction cases of this folder.

Run from the project's root: python3 tests/cases/extraction/make_cases.py
It runs `idle-nadir extract` on a2111oi_1 and o32ai_4, keeps what templates/extract.tcl and our
post-processing wrote under build/extracted, and derives the edited copies from them. README.md
says what each file is.
"""
import pathlib
import random
import subprocess

here = pathlib.Path(__file__).resolve().parent
root = here.parents[2]
tool = root / "build" / "idle-nadir"
cells = ["sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__o32ai_4"]

subprocess.run([str(tool), "extract", *(word for cell in cells for word in ("--cell", cell))], cwd=root, check=True)


def extracted(cell):
    lines = (root / "build/extracted" / f"{cell}.spice").read_text().splitlines()
    return lines[1:]


def save(name, first_line, lines):
    (here / name).write_text("\n".join([f"* {first_line}", *lines]) + "\n")


def edited(lines, device, old, new):
    """lines with one word of one device replaced; the word must be there once."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0] == device:
            assert words.count(old) == 1, (device, old)
            line = " ".join(new if word == old else word for word in words)
        out.append(line)
    return out


def reordered(lines, order, ports):
    head, devices = lines[0].split(), [line for line in lines if line.startswith("X")]
    rest = [line for line in lines[1:] if not line.startswith("X")]
    return [" ".join(head[:2] + ports(head[2:])), *order(devices), *rest]


for cell in cells:
    short = cell.removeprefix("sky130_fd_sc_hd__")
    save(f"{cell}.spice", f"Written by templates/extract.tcl in idle-nadir extract; renew with "
         f"python3 tests/cases/extraction/make_cases.py, which copies build/extracted/{cell}.spice", extracted(cell))

a2111oi = extracted(cells[0])
o32ai = extracted(cells[1])

save("a2111oi_1_width.spice", "a2111oi_1 as extracted, with w of X6 (nfet, gate B1) at 0.42 um; from make_cases.py",
     edited(a2111oi, "X6", "w=0.65", "w=0.42"))
save("a2111oi_1_flavour.spice", "a2111oi_1 as extracted, with X4 (gate A1) a pfet_01v8; from make_cases.py",
     edited(a2111oi, "X4", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"))
save("a2111oi_1_net.spice", "a2111oi_1 as extracted, with the gate of X9 moved from A1 to A2; from make_cases.py",
     edited(a2111oi, "X9", "A1", "A2"))
save("o32ai_4_length.spice", "o32ai_4 as extracted, with l of X13 (nfet, gate B1) doubled to 0.3 um; "
     "from make_cases.py", edited(o32ai, "X13", "l=0.15", "l=0.3"))
save("o32ai_4_missing.spice", "o32ai_4 as extracted, without X13 (nfet, gate B1); from make_cases.py",
     [line for line in o32ai if not line.startswith("X13 ")])
x13 = next(line for line in o32ai if line.startswith("X13 "))
last = max(index for index, line in enumerate(o32ai) if line.startswith("X"))
save("o32ai_4_extra.spice", "o32ai_4 as extracted, with X40, a second copy of X13 (nfet, gate B1); from make_cases.py",
     o32ai[:last + 1] + ["X40" + x13[3:]] + o32ai[last + 1:])
save("o32ai_4_reversed.spice", "o32ai_4 as extracted, its devices and ports in reverse order; from make_cases.py",
     reordered(o32ai, lambda devices: devices[::-1], lambda ports: ports[::-1]))
shuffle = random.Random(130)
save("a2111oi_1_shuffled.spice", "a2111oi_1 as extracted, its devices and ports shuffled; from make_cases.py",
     reordered(a2111oi, lambda devices: shuffle.sample(devices, len(devices)),
               lambda ports: shuffle.sample(ports, len(ports))))
