#!/bin/sh
# Build gurnard_cosim.so for ngspice's d_cosim (usage: build_cosim.sh [output folder])
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:-$root/build/cosim}"
out=$(cd "${1:-$root/build/cosim}" && pwd)
cd "$out"
rm -rf gurnard_cosim_obj_dir gurnard_cosim.so inputs.h outputs.h inouts.h

# vlnggen names the library after the first argument ending in .v, so the wrapper goes in
# under that name through a link.
ln -sf "$root/rtl/gurnard_cosim.sv" gurnard_cosim.v

sources=""
for file in "$root"/rtl/*.sv; do
    [ "$file" = "$root/rtl/gurnard_cosim.sv" ] || sources="$sources $file"
done

ngspice vlnggen -- --top-module gurnard_cosim -j 1 $sources gurnard_cosim.v

# vlnggen stops quietly on a failed step, so the library itself is the check.
if [ ! -f gurnard_cosim.so ]; then
    echo "Error: vlnggen did not produce $out/gurnard_cosim.so" >&2
    exit 1
fi

# The decks list the bus ahead of din, which is the order of the ports in Verilator's header.
ports=$(sed -n 's/^ *VL_\(IN\|OUT\)[0-9]*(&\([a-z_]*\),.*/\2/p' gurnard_cosim_obj_dir/Vlng.h | tr '\n' ' ')
if [ "$ports" != "bus din dout " ]; then
    echo "Error: the library takes its ports as '$ports', not 'bus din dout'" >&2
    rm -f gurnard_cosim.so
    exit 1
fi
echo "built $out/gurnard_cosim.so"
