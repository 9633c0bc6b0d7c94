"""Loop bring-up at tt: the blocks named on the command line as transistors, the rest behavioural."""

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
BLOCKS = ["bias", "ldo", "vco", "phbuf", "div", "tadet", "cp", "lpf"]


def main(real):
    unknown = sorted(set(real) - set(BLOCKS))
    if unknown:
        sys.exit(f"unknown blocks: {' '.join(unknown)}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    workdir = tempfile.mkdtemp(prefix="pll_swap_", dir=os.path.join(ROOT, "build"))

    # typical corner
    header = os.path.join(workdir, "header.spice")
    with open(header, "w") as handle:
        handle.write(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")

    # one netlist of real and behavioural cells
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            folder = os.path.join(ROOT, "spice") if block in real else HERE
            with open(os.path.join(folder, f"pll_{block}.spice")) as cell:
                text = cell.read()

            # the behavioural pump carries the detector gain only while the detector is behavioural
            if block == "cp" and "tadet" in real and block not in real:
                text = text.replace(".param gain=6", ".param gain=1")
            handle.write(text + "\n")

    # one closed run of the mixed loop, not the two-run form
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=workdir,
               SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_1v80_27C", LOOP_FULL="1")
    print(f"transistors: {' '.join(real) or 'none'}; run folder {workdir}", file=sys.stderr)
    return subprocess.call([sys.executable, os.path.join(ROOT, "benches", "loop.py")], cwd=ROOT, env=env)


if __name__ == "__main__":
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    sys.exit(main(sys.argv[1:]))
