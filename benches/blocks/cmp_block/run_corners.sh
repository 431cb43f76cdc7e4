#!/bin/sh
# usage: run_corners.sh SECTION VDD TEMP SEED [OUTDIR], e.g. run_corners.sh tt_mm 1.8 27 3
set -e
sec=$1; vdd=$2; temp=$3; seed=$4
here=$(cd "$(dirname "$0")" && pwd)
out=${5:-$(mktemp -d)}
mkdir -p "$out"
deck=$out/cmp_${sec}_${vdd}_${temp}_${seed}.sp
sed -e "s#^\.lib \(.*sky130.lib.spice\) tt\$#.lib \1 $sec#" \
    -e "s#^\.param vdd=.*#.param vdd=$vdd#" \
    -e "s#^\.temp .*#.temp $temp#" \
    -e "s#^\.option seed=.*#.option seed=$seed#" \
    -e "s#\.\./\.\./build/xschem/#$here/../../../build/xschem/#" \
    "$here/../cmp_block.sp" > "$deck"
log=${deck%.sp}.log
ngspice -b "$deck" > "$log" 2>&1
val() { sed -n "/^RESULT/,\$p" "$log" | awk -v k="$1" '$1==k {print $3; exit}'; }
echo "$sec $vdd $temp $seed os_mv=$(val os_mv) hyst_mv=$(val hyst_mv) idle_ua=$(val idle_ua)"
