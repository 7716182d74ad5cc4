#!/bin/sh
# Usage: [BAND=16] [TRIM=32] run_loop.sh RUN_DIR CORNER [BLOCK ...]
# Runs loop_tb.sp in RUN_DIR at CORNER (tt_27C, ss_125C, ff_m40C) with each named BLOCK taken
# from circuits/ instead of its stand-in, then prints the period error of every reference period.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
run_dir=$1
corner=$2
shift 2

mkdir -p "$run_dir"
deck="$run_dir/loop_tb.sp"
sed "s#build/corners/tt_27C.spice#$root/build/corners/$corner.spice#" "$here/loop_tb.sp" > "$deck"

band=${BAND:-16}
trim=${TRIM:-32}
for bit in 0 1 2 3 4 5; do
    if [ "$bit" -lt 5 ]; then
        level=0; [ $(( (band >> bit) & 1 )) -eq 1 ] && level='{vdd}'
        sed -i "s#^Vband$bit band$bit 0 .*#Vband$bit band$bit 0 $level#" "$deck"
    fi
    level=0; [ $(( (trim >> bit) & 1 )) -eq 1 ] && level='{vdd}'
    sed -i "s#^Vtrim$bit trim$bit 0 .*#Vtrim$bit trim$bit 0 $level#" "$deck"
done

for block in "$@"; do
    if [ ! -f "$root/circuits/$block.sp" ]; then
        echo "no circuits/$block.sp" >&2
        exit 1
    fi
    sed -i "s#^\.include benches/behavioural/$block\.sp#.include circuits/$block.sp#" "$deck"
done

# kit cells used by any swapped block, loaded once
for block in "$@"; do
    if grep -q "sg13g2_[a-z0-9]*_[0-9]" "$root/circuits/$block.sp"; then
        sed -i "s#^\* BLOCKS#* BLOCKS\n.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice#" "$deck"
        break
    fi
done

cd "$run_dir"
SPICE_USERINIT_DIR="$root/build/spice" /usr/bin/time -f "cpu_s = %U" -o cpu.txt ngspice -b loop_tb.sp > loop_tb.log 2>&1 || true
echo "corner = $corner"
echo "swapped = ${*:-none}"
echo "band = $band trim = $trim"
cat cpu.txt
grep -E "^Total analysis time" loop_tb.log || true
python3 "$here/period_error.py" loop_waves.txt
