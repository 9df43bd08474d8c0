#!/usr/bin/env python3
"""Renews the canned session outputs of this folder.

Run from the project's root after a build: python3 tests/cases/ngspice/make_cases.py
It renders two decks with `idle-nadir deck`, runs them in ngspice, and derives the
faulty outputs from the tt one. README.md says what each file is.
"""
import os
import pathlib
import shutil
import subprocess
import tempfile

here = pathlib.Path(__file__).resolve().parent
root = here.parents[2]
tool = root / "build" / "idle-nadir"
cell = "sky130_fd_sc_hd__a2111oi_1"


def session(process, name=None, states=("0", "1", "2"), temperature="125", voltage="1.6", extra=()):
    deck = subprocess.run([str(tool), "deck", "--cell", cell, "--process", process, "--state", *states,
                           "--temperature", temperature, "--voltage", voltage, *extra],
                          cwd=root, check=True, capture_output=True, text=True).stdout
    (here / f"{name or 'session_' + process}.sp").write_text(deck)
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


tt = session("tt")
(here / "session_tt.out").write_text(tt)
lines = tt.split("\n")
row1 = next(line for line in lines if line.startswith("@@row 1 "))
value = row1.split()[5]

save("garbled_value.out", [line.replace(value, value[:-1] + "l") if line == row1 else line for line in lines])
save("missing_row.out", [line for line in lines if line != row1])
save("extra_row.out", [x for line in lines for x in ([line, line] if line == row1 else [line])])
save("untied_message.out", [x for line in lines
                            for x in (["Warning: source stepping failed", line] if line == "@@start 0" else [line])])
save("unknown_message.out", [x for line in lines
                             for x in ([line, "Error: unknown parameter (fake)"] if line == "@@start 2" else [line])])
(here / "truncated.out").write_text(tt[:tt.index("@@start 2")])

# an op that finds no operating point, as the session prints it with true gmin stepping, source stepping and the
# transient fallback turned off, followed by the lines of the script's probe for the missing vectors
failed_op = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed

Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!


DC solution failed -

Last Node Voltages
------------------

Node                                   Last Voltage        Previous Iter
----                                   ------------        -------------
y                                               1.6                  1.6

doAnalyses: Too many iterations without convergence

op simulation(s) aborted
Warning from checkvalid: vector vvpwr#branch is not available or has zero length.
Error: RHS "length(i(vvpwr))" invalid""".split("\n")

# the banner of reset before a retry
reset = ["Reset re-loads circuit * idle-nadir leakage session: sky130_fd_sc_hd__a2111oi_1, plain netlist, tt, gmin 1e-18",
         "", "Circuit: * idle-nadir leakage session: sky130_fd_sc_hd__a2111oi_1, plain netlist, tt, gmin 1e-18", ""] + \
        ["option SCALE: Scale is set to 1e-06 for instance and model parameters"] * 4


def retry(attempt):
    return [f"@@retry 1 {attempt}"] + reset


start, end = lines.index("@@start 1"), lines.index("@@end 1")
solved = lines[start + 1:end]

# point 1 fails once and is solved at its second attempt
save("convergence_in_point.out", lines[:start + 1] + failed_op + retry(1) + solved + lines[end:])

# point 1 fails at every attempt
save("failed_every_attempt.out", lines[:start + 1] + failed_op + retry(1) + failed_op + retry(2) + failed_op +
     retry(3) + failed_op + lines[end:])

# faults of the retry markers
save("retry_out_of_order.out", lines[:start + 1] + failed_op + [f"@@retry 1 2"] + reset + solved + lines[end:])
save("missing_retry.out", lines[:start + 1] + failed_op + lines[end:])
save("retry_after_rows.out", lines[:end] + retry(1) + solved + lines[end:])

# the fallback printed a solution that breaks KCL by nanoamperes
fields = row1.split()
fields[6] = "2.70863E-08"
save("transient_op.out", [x for line in lines for x in (
    ["@@start 1", "Note: Transient op started", "Note: Transient op finished successfully"] if line == "@@start 1"
    else [" ".join(fields)] if line == row1 else [line])])

# dynamic gmin stepping failed and true gmin stepping then solved the point, as extracted cells print it at -40 C
save("true_gmin_completed.out", [x for line in lines for x in (
    ["@@start 1", "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
     "Note: Starting true gmin stepping", "Note: True gmin stepping completed"] if line == "@@start 1" else [line])])

# BSIM4's parameter check, in the form it prints it; the kit's spinit turns that check off
ff = session("ff").split("\n")
first = ff.index("@@start 0")
save("eta0_ff.out", ff[:first] + ["Warning: Eta0 = -0.0328 is negative."] * 6 + ff[first:])

# the breakdown of every input high and every input low at tt, 25 C and 1.80 V, and its faults
breakdown = session("tt", "breakdown_tt", ("31", "0"), "25", "1.8", ("--breakdown",))
(here / "breakdown_tt.out").write_text(breakdown)
lines = breakdown.split("\n")
tight0 = lines[lines.index("@@tight 0") + 1]
first0 = lines[lines.index("@@parts 0") + 1]
values = tight0.split()
save("breakdown_missing_row.out", [line for line in lines if line != tight0])
save("breakdown_missing_first_row.out", [line for line in lines if line != first0 and line != "@@parts 0"])
save("breakdown_garbled_row.out", [line.replace(values[5], values[5][:-1] + "l") if line == tight0 else line
                                   for line in lines])
save("breakdown_short_row.out", [" ".join(values[:-2] + [values[-1]]) if line == tight0 else line for line in lines])
solve, solved = lines.index("@@solve 0"), lines.index("@@solved 0")
save("breakdown_left_out.out", lines[:solve] + lines[solved + 1:])
save("breakdown_failed_op.out", lines[:solve + 1] + [line.replace("125.000000", "25.000000") for line in failed_op] +
     lines[solved:])
