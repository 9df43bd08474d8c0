#!/usr/bin/env python3
"""Renews the well diode cases of this folder.

Run from the project's root after a build:
    python3 tests/cases/audit/well_make_cases.py [EXTRACTED]
EXTRACTED is the folder of Magic's runs that `idle-nadir extract` leaves, build/extracted/magic by default.
The two real .ext files are copied from there when it holds them, and the edited ones are derived from the
committed a2111oi_1 copy. The deck well_diode_tt.sp is run in ngspice as it is committed; the test
WellDiodeOutput.RenderedDeckIsTheCannedOne fails when it no longer matches the template. README.md says
what each file is.
"""
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

here = pathlib.Path(__file__).resolve().parent
root = here.parents[2]
extracted = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/extracted/magic"
cells = ["sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__o32ai_4"]


def save(name, lines):
    (here / name).write_text("\n".join(lines))


# real extractions
for cell in cells:
    source = extracted / cell / f"{cell}.ext"
    if source.exists():
        shutil.copy(source, here / f"well_{cell}.ext")

# edited extractions of a2111oi_1
ext = (here / f"well_{cells[0]}.ext").read_text().split("\n")
vpb = next(line for line in ext if line.startswith('node "VPB" '))
fields = vpb.split()
assert fields[11:13] == ["260652", "2266"], "the nwell class of VPB is not the one README.md describes"


def with_vpb(edit):
    return [" ".join(edit(list(fields))) if line == vpb else line for line in ext]


def nwell(area, perimeter):
    def edit(words):
        words[11], words[12] = area, perimeter
        return words
    return edit


save("well_no_vpb.ext", [line for line in ext if line != vpb])
save("well_garbled_area.ext", with_vpb(nwell("2606S2", "2266")))
save("well_least_area.ext", with_vpb(nwell("1", "4")))
save("well_short_node.ext", with_vpb(lambda words: words[:-2]))
save("well_no_scale.ext", [line for line in ext if not line.startswith("scale ")])
save("well_garbled_scale.ext", ["scale 1000 1 5OOOOO" if line.startswith("scale ") else line for line in ext])
save("well_si_style.ext", ["style ngspice(si)" if line.startswith("style ") else
                           "scale 1000 1 0.5" if line.startswith("scale ") else line for line in ext])

# real output of the canned deck
with tempfile.TemporaryDirectory() as folder:
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit",
                pathlib.Path(folder) / ".spiceinit")
    shutil.copy(here / "well_diode_tt.sp", pathlib.Path(folder) / "well_diode_tt.sp")
    run = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "well_diode_tt.sp"], cwd=folder, check=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
tt = run.stdout
(here / "well_diode_tt.out").write_text(tt)
lines = tt.split("\n")

# edited outputs
rows = [line for line in lines if line.startswith("@@well ")]
assert len(rows) == 6, "the canned deck prints two cells at three corners"
second = rows[3]            # o32ai_4 at the second corner
value = second.split()[5]

save("well_missing_row.out", [line for line in lines if line != second])
save("well_garbled_value.out", [line.replace(value, value[:-1] + "l") if line == second else line
                                for line in lines])
save("well_unknown_line.out", [x for line in lines for x in (
    [line, "Error: unknown parameter (fake)"] if line == rows[2] else [line])])
save("well_swapped_rows.out", [rows[3] if line == rows[2] else rows[2] if line == rows[3] else line
                               for line in lines])
save("well_extra_row.out", [x for line in lines for x in ([line, line] if line == rows[1] else [line])])
(here / "well_truncated.out").write_text(tt[:tt.index(second)])

# the substrate current off by one in its fifth digit
words = second.split()
mantissa, exponent = words[6].split("E")
digits = list(mantissa)
digits[5] = "7" if digits[5] != "7" else "3"
words[6] = "".join(digits) + "E" + exponent
save("well_substrate.out", [" ".join(words) if line == second else line for line in lines])

# an op that finds no operating point, in the form the leakage sessions print it, and the deck's probe
failed_op = """Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!

DC solution failed -

op simulation(s) aborted
Warning from checkvalid: vector vwell0#branch is not available or has zero length.
Error: RHS "length(i(vwell0))" invalid""".split("\n")
corner = lines.index(next(line for line in lines if line.startswith("@@corner 1 ")))
save("well_unsolved.out", lines[:corner + 1] + failed_op + ["@@unsolved 1"] +
     [line for line in lines[corner + 1:] if line not in rows[2:4]])
