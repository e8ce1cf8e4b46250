#!/usr/bin/env python3
# ============================================================================
# model_at.py  -  model parameters at another temperature and VIN
# ============================================================================

import argparse
import os
import re
import sys

import model
from wrdata import MeasureError

HEADER = "header.spice"
NETLIST = "cells.spice"

# ngspice reads .spiceinit from the folder it runs in; the settings are those
# that signoff sim gives its runs, so the figures print with the same digits
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
OSDI_DIR = "ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
VREF_LINE = re.compile(r"^\.param\s+vref\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def header_at(text, temp, vin):
    """Header of a corner with its temperature and VIN replaced, process kept."""
    header_conditions(text)
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    text = VDD_LINE.sub(f".param vdd={vin:g}", text)
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise model.ModelError("the header has no title line")
    lines[0] = f"{lines[0]} at {temp:g} C, VIN {vin:g} V"
    return "\n".join(lines)


def spiceinit(pdk_root):
    lines = list(SPICEINIT)
    for name in OSDI:
        path = os.path.join(pdk_root, OSDI_DIR, name + ".osdi")
        if not os.path.isfile(path):
            raise model.ModelError(f"no file at {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise model.ModelError(f"the header holds {len(found)} {what} lines, expected one")
    return found[0]


def header_conditions(text):
    """Temperature and VIN that a corner's header sets."""
    return (model._number(_one(TEMP_LINE, text, ".temp"), ".temp"),
            model._number(_one(VDD_LINE, text, ".param vdd"), ".param vdd"))


def header_vref(text):
    return model._number(_one(VREF_LINE, text, ".param vref"), ".param vref")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs of the model bench at another temperature and VIN")
    parser.add_argument("--corner-run", required=True,
                        help="run folder of the model bench at the corner whose process is kept")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--vin", type=float, required=True, help="VIN in V")
    parser.add_argument("--out", required=True, help="run folder for the block runs")
    parser.add_argument("--load", type=float, default=5e-3, help="load current in A")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        root = os.getcwd()
        source = os.path.abspath(args.corner_run)
        run_dir = os.path.abspath(args.out)
        for name in (HEADER, NETLIST):
            if not os.path.isfile(os.path.join(source, name)):
                raise model.ModelError(f"no {name} in {source}")
        if not 1.0 < args.vin < 1.5 or not -60 <= args.temp <= 150:
            raise model.ModelError(f"VIN {args.vin:g} V at {args.temp:g} C is outside the kit's range")
        pdk_root = model._environment("PDK_ROOT")
        stdcell = os.path.join(pdk_root, model.STDCELL)
        if not os.path.isfile(stdcell):
            raise model.ModelError(f"no file at {stdcell}")

        with open(os.path.join(source, HEADER)) as handle:
            text = handle.read()
        vref = header_vref(text)
        os.makedirs(run_dir, exist_ok=True)
        header = os.path.join(run_dir, HEADER)
        with open(header, "w") as handle:
            handle.write(header_at(text, args.temp, args.vin))
        with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
            handle.write(spiceinit(pdk_root))

        setup = {"root": root, "header": header, "netlist": os.path.join(source, NETLIST), "run_dir": run_dir}
        values = model.extract_blocks(setup, args.vin, vref, args.load, stdcell, args.ngspice)
        arguments = model.model_arguments(values, vref, args.load)
    except (model.ModelError, MeasureError, OSError) as error:
        print(f"model_at: {error}", file=sys.stderr)
        return 1

    # model.args is read by the sweeps, so it is written only once every block run is through
    with open(os.path.join(run_dir, "model.args"), "w") as handle:
        handle.write("\n".join(arguments) + "\n")
    print(f"block runs of {os.path.basename(source)} at {args.temp:g} C, VIN {args.vin:g} V")
    for name in model.MODEL_ARGS + model.LIMIT_ARGS:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
