#!/usr/bin/env python3
"""Loop bench with behavioural stand-ins"""

import argparse
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CELLS = ["bias", "refbuf", "pfd", "prop", "tdcring", "tdcsample", "saff", "tspc_dff", "dac", "ico",
         "restore", "divider", "outbuf"]
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0, 1.0),
    "ss": ("SS", 0.665, 125, 1.2, 1.2),
    "ff": ("FF", 0.735, -40, 0.8, 0.8),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--standin", nargs="*", default=[], help="cells replaced by sim/behavioural")
    parser.add_argument("--tag", default="standins")
    parser.add_argument("--cycles", type=int, default=44)
    args = parser.parse_args()

    folder = os.path.join(ROOT, "build", "sim", f"{args.tag}_{args.corner}")
    os.makedirs(folder, exist_ok=True)
    process, vdd, temp, rscale, cscale = CORNERS[args.corner]

    # write header and netlist as signoff would
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{process}.pm\n"
                     f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param rscale={rscale}\n.param cscale={cscale}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            if cell in args.standin:
                path = os.path.join(ROOT, "sim", "behavioural", f"{cell}.sp")
            else:
                path = os.path.join(ROOT, "circuits", f"{cell}.sp")
            if not os.path.exists(path):
                if cell in ("saff", "tspc_dff"):
                    continue
                sys.exit(f"run_standins: {path} is missing")
            with open(path) as source:
                handle.write(source.read() + "\n")
    print(f"stand-ins: {' '.join(args.standin) or 'none'}", flush=True)

    # run the loop bench
    environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=args.corner, LOOP_MAX_CYCLES=str(args.cycles))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop.py")], env=environment, cwd=ROOT)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
