#!/usr/bin/env python3
"""Renews the device cases of this folder.

Run from the project's root after `build/idle-nadir report-fits`:
    python3 tests/cases/device/make_cases.py [STORE_FILE] [--store-only]
It cuts the 25 C sweep and the off points of nfet_01v8 at tt out of the device store, renders a small
session of pfet_01v8_hvt with `idle-nadir deck --flavour`, and runs it in ngspice. The hand values in
hand_check.toml are worked from the CSV files and are not written here. README.md says what each file is.
"""
import csv
import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

here = pathlib.Path(__file__).resolve().parent
root = here.parents[2]
paths = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
store = pathlib.Path(paths[0]) if paths else root / "build/store/devices/nfet_01v8/tt.json"


def cut_store():
    document = json.loads(store.read_text())
    with open(here / "nfet_01v8_tt_sweep_25C.csv", "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["temperature", "drain_voltage", "gate_drive", "drain", "gate", "source", "bulk"])
        for point in document["sweep"]:
            if point["temperature"] == 25:
                current = point["current"]
                writer.writerow([point["temperature"], point["drain_voltage"], point["gate_drive"], current["drain"],
                                 current["gate"], current["source"], current["bulk"]])
    with open(here / "nfet_01v8_tt_off.csv", "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["temperature", "voltage", "drain", "gate", "source", "bulk", "id", "igidl", "igisl", "ibd",
                         "ibs", "isub"])
        for point in document["off"]:
            current = point["current"]
            parts = point["parts"]
            writer.writerow([point["temperature"], point["voltage"], current["drain"], current["gate"],
                             current["source"], current["bulk"], parts["id"], parts["igidl"], parts["igisl"],
                             parts["ibd"], parts["ibs"], parts["isub"]])


def small_session():
    deck = subprocess.run([str(root / "build/idle-nadir"), "deck", "--flavour", "pfet_01v8_hvt", "--process", "tt",
                           "--temperature", "25", "50", "--voltage", "1.6", "1.8", "--drive", "0", "0.3", "0.6"],
                          cwd=root, check=True, capture_output=True, text=True).stdout
    (here / "session_pfet_01v8_hvt_tt.sp").write_text(deck)
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit",
                    pathlib.Path(folder) / ".spiceinit")
        (pathlib.Path(folder) / "deck.sp").write_text(deck)
        run = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, check=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    (here / "session_pfet_01v8_hvt_tt.out").write_text(run.stdout)


cut_store()
if "--store-only" not in sys.argv:
    small_session()
