#!/usr/bin/env bash
# Build build/cosim/arnica_cosim.so: rtl/arnica_cosim.sv (around rtl/arnica_ctrl.sv) compiled by
# Verilator for ngspice's d_cosim code model, with ngspice's own vlnggen script.
#
# The output vector of arnica_cosim is 63 bits wide. The shim that vlnggen compiles in builds
# its bit masks as (1 << i), an int, which reads and writes wrong bits from bit 31 up; this
# script compiles a copy of ngspice's shim with 64-bit masks (1ULL << i) instead, and fails if
# that copy cannot be made as expected.
#
# Usage: tools/build_cosim.sh        (from anywhere; works with an empty HOME)
# Needs: ngspice (with share/ngspice/scripts/vlnggen and its src/), verilator, g++, make.
set -euo pipefail

die() { echo "build_cosim: ERROR: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out="$root/build/cosim"

command -v ngspice >/dev/null || die "ngspice not found"
command -v verilator >/dev/null || die "verilator not found"
command -v g++ >/dev/null || die "g++ not found"

ng_bin=$(readlink -f "$(command -v ngspice)")
ng_scripts="$(dirname "$ng_bin")/../share/ngspice/scripts"
[ -f "$ng_scripts/vlnggen" ] || ng_scripts=/usr/local/share/ngspice/scripts
[ -f "$ng_scripts/vlnggen" ] || die "vlnggen not found beside ngspice"
[ -f "$ng_scripts/src/verilator_shim.cpp" ] || die "ngspice's verilator_shim.cpp not found"

for f in rtl/arnica_ctrl.sv rtl/arnica_cosim.sv; do
  [ -s "$root/$f" ] || die "$f missing or empty"
done

# Plain, portable code: no flags from the environment, and no host-specific CPU tuning (gcc 12
# miscompiles under the option that tunes for the build host).
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS MAKEFLAGS OPT OPT_FAST OPT_SLOW OPT_GLOBAL

rm -rf "$out"
mkdir -p "$out/shim"
cp -r "$ng_scripts/src/ngspice" "$out/shim/"
cp "$ng_scripts/src/verilator_main.cpp" "$out/shim/"

# The shim with 64-bit masks. The installed one has six int masks; anything else is a shim
# this script has not been checked against.
n_masks=$(grep -c '(1 << ' "$ng_scripts/src/verilator_shim.cpp" || true)
[ "$n_masks" = 6 ] || die "ngspice's verilator_shim.cpp has $n_masks '(1 << ' masks, expected 6"
sed 's/(1 << /(1ULL << /g' "$ng_scripts/src/verilator_shim.cpp" > "$out/shim/verilator_shim.cpp"
[ "$(grep -c '(1ULL << ' "$out/shim/verilator_shim.cpp")" = 6 ] || die "shim patch failed"

# vlnggen finds the shim through ngspice's sourcepath; ngspice reads .spiceinit from the
# working directory first, so this one points it at the patched copy alone. setcs, not set: set
# lower-cases its value, which breaks a path with capitals (a clone in a mktemp folder, say).
echo "setcs sourcepath = ( $out/shim )" > "$out/.spiceinit"

cd "$out"
# vlnggen names its output after the first *.v argument: the wrapper goes in under that name.
ln -s "$root/rtl/arnica_cosim.sv" arnica_cosim.v
ngspice "$ng_scripts/vlnggen" -- --top-module arnica_cosim -Wall -j 2 \
  "$root/rtl/arnica_ctrl.sv" arnica_cosim.v > vlnggen.log 2>&1 \
  || { cat vlnggen.log; die "ngspice vlnggen exited non-zero"; }

# vlnggen stops with exit status 0 on most errors: check what it made.
[ -f arnica_cosim.so ] || { cat vlnggen.log; die "vlnggen made no arnica_cosim.so"; }
objdir=arnica_cosim_obj_dir
[ -d "$objdir" ] || die "no $objdir"
grep -qx 'VL_DATA(16,in,9,0)' "$objdir/inputs.h" \
  || die "unexpected input ports: $(tr '\n' ' ' < "$objdir/inputs.h")"
grep -qx 'VL_DATA(64,out,62,0)' "$objdir/outputs.h" \
  || die "unexpected output ports: $(tr '\n' ' ' < "$objdir/outputs.h")"
[ "$(grep -c VL_DATA "$objdir/inputs.h")" = 1 ] || die "more than one input vector"
[ "$(grep -c VL_DATA "$objdir/outputs.h")" = 1 ] || die "more than one output vector"
[ "$(grep -c VL_DATA "$objdir/inouts.h" || true)" = 0 ] || die "unexpected inout ports"
# The patched shim, not the installed one, must be what was compiled.
grep -q -F "$out/shim/verilator_shim.cpp" "$objdir/verilator_shim.d" \
  || die "vlnggen did not use the patched shim"
# the host-tuning option, written in two pieces so that this script itself never holds it
host_tuning="-march""=native"
if grep -q -F -- "$host_tuning" vlnggen.log "$objdir"/*.mk; then
  die "host-specific CPU tuning found in the build"
fi

syms=$(nm -D --defined-only arnica_cosim.so) || die "nm failed on arnica_cosim.so"
grep -q ' Cosim_setup$' <<< "$syms" || die "arnica_cosim.so has no Cosim_setup"
echo "build_cosim: built $out/arnica_cosim.so"
