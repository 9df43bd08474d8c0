#!/usr/bin/env python3
"""Renews the canned capacitance session of this folder.

Run from the project's root after a build:
    ctest --test-dir build -R Capacitance.RenderedDeckIsTheCannedOne
    python3 tests/cases/capacitance/make_cases.py
The test writes the deck of its canned plan into its run folder. This script takes that
deck, runs it in ngspice, and derives the faulty outputs from the real one. README.md says
what each file is.
"""
import os
import pathlib
import shutil
import subprocess
import tempfile

here = pathlib.Path(__file__).resolve().parent
root = here.parents[2]
rendered = root / "build/test-runs/Capacitance/RenderedDeckIsTheCannedOne/session_tt.sp"


def session(deck):
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit",
                    pathlib.Path(folder) / ".spiceinit")
        (pathlib.Path(folder) / "deck.sp").write_text(deck)
        run = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, check=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    return run.stdout


def save(name, lines):
    (here / name).write_text("\n".join(lines))


def row(lines, point):
    return next(line for line in lines if line.startswith(f"@@row {point} "))


def with_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


deck = rendered.read_text()
(here / "session_tt.sp").write_text(deck)
tt = session(deck)
(here / "session_tt.out").write_text(tt)
lines = tt.split("\n")

# fields of a row: @@row point pin side T V q_rise q_fall i_high i_low leakage_low leakage_high
row1 = row(lines, 1)
garbled = with_field(row1, 6, row1.split()[6][:-1] + "l")
save("garbled_value.out", [garbled if line == row1 else line for line in lines])
save("missing_row.out", [line for line in lines if line != row1])

save("unknown_message.out", [x for line in lines
                             for x in ([line, "Error: unknown parameter (fake)"] if line == "@@start 2" else [line])])
save("stray_message.out", [x for line in lines
                           for x in (["Error: unknown parameter (fake)", line] if line == "@@start 0" else [line])])

row5 = row(lines, 5)
flipped = with_field(row5, 7, row5.split()[7].lstrip("-") if row5.split()[7].startswith("-") else "-" + row5.split()[7])
save("non_positive_charge.out", [flipped if line == row5 else line for line in lines])

# point 3's transient stops as a real failing transient of ngspice-45 reports it
aborted = ['doAnalyses: TRAN:  Timestep too small; time = 2.26453e-09, timestep = 1.25e-23: '
           'trouble with node "xdut.a_568_47#"', "", "", "tran simulation(s) aborted"]
start3 = lines.index("@@start 3")
tran3 = next(i for i in range(start3, len(lines)) if lines[i].startswith("No. of Data Rows") and lines[i] != "No. of Data Rows : 1")
save("timestep_too_small.out", lines[:tran3 + 1] + aborted + lines[tran3 + 1:])

(here / "truncated.out").write_text(tt[:tt.index("@@start 4")])
