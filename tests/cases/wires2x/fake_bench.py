#!/usr/bin/env python3
"""Stand-in bench for the wires2x runner's tests: prints its corner, temperature and wire scale, and
the figures in FAKE_BENCH_FIGURES (name=value,...), each 10 % lower for every added wire load."""
import os
import sys

if os.environ.get("FAKE_BENCH_FAIL"):
    print("fmax_ghz = 5.0")
    print("fake bench failed: as asked", file=sys.stderr)
    sys.exit(1)
scale = float(os.environ["WIRE_SCALE"])
print(f"# folder {os.environ['SIGNOFF_DIR']}")
print(f"temp_c = {float(os.environ['SIGNOFF_TEMP']):g}")
print(f"scale = {scale:g}")
print(f"corner_is_ss = {int(os.environ['SIGNOFF_CORNER'] == 'ss')}")
print(f"header_set = {int('SIGNOFF_HEADER' in os.environ)}")
for pair in filter(None, os.environ.get("FAKE_BENCH_FIGURES", "").split(",")):
    name, value = pair.split("=")
    print(f"{name} = {float(value) * (1 - 0.1 * (scale - 1)):g}")
