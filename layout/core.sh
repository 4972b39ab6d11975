#!/usr/bin/env bash
# integ1 layout build and checks
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/core
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
magic_batch() {
    magic -dnull -noconsole -rcfile "$magicrc" "$@"
}

# start from an empty folder
rm -rf "$out"
mkdir -p "$out"
cd "$out"

echo "core: drawing integ1"
magic_batch "$root/layout/integ1.tcl" > draw.log 2>&1 || { tail -20 draw.log; exit 1; }
grep "^integ1:" draw.log
test -s integ1.gds

echo "core: Magic DRC"
magic_batch "$root/layout/drc.tcl" > magic_drc.log 2>&1
magic_errors=$(sed -n 's/^magic drc errors: //p' magic_drc.log)
echo "core: Magic DRC errors: ${magic_errors:-none reported}"
if [ "${magic_errors:-x}" != "0" ]; then
    grep -A20 "^magic drc errors" magic_drc.log
    exit 1
fi

# run KLayout on one thread, as other runs share the machine
echo "core: KLayout DRC"
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input=integ1.gds -rd top_cell=integ1 -rd report=klayout_drc.xml \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 > klayout_drc.log 2>&1
klayout_errors=$(grep -c "<item>" klayout_drc.xml || true)
echo "core: KLayout DRC errors: $klayout_errors"
[ "$klayout_errors" = "0" ] || exit 1

# Extraction runs in its own Magic session, because after the full DRC style the
# high-resistance poly was extracted as no device at all.
echo "core: extraction"
magic_batch "$root/layout/extract.tcl" > extract.log 2>&1
test -s integ1_lvs.spice
test -s integ1_pex.spice

# Each bank sits in a ring of 29 shorted dummy units on its bottom plate, which the schematic
# does not list, so the schematic for netgen gets them added. Netgen flattens cap_bank with its
# default unit and drops the unit that integ1 passes, so that unit is made the default here.
echo "core: netgen LVS"
size=$(sed -n 's/^XCP .* cap_bank unit=\([0-9.]*\).*$/\1/p' "$root/ip/integ1.spice")
test -n "$size"
dummies=$(for side in P N; do
    for unit in $(seq 29); do
        echo "XD${side}$unit OUT$side OUT$side sky130_fd_pr__cap_mim_m3_1 w=$size l=$size"
    done
done)
cat "$root/ip/ota.spice" "$root/ip/cap_bank.spice" "$root/ip/integ1.spice" \
    | awk -v extra="$dummies" -v size="$size" '
        /^\.subckt cap_bank / { sub(/unit=[0-9.]+/, "unit=" size) }
        /^\.ends integ1/ { print extra }
        { print }' > integ1_schematic.spice
netgen -batch lvs "integ1_lvs.spice integ1" "integ1_schematic.spice integ1" \
    "$root/layout/lvs_setup.tcl" lvs.out > netgen.log 2>&1
if ! grep -q "Circuits match uniquely" lvs.out || grep -q "Property errors" lvs.out; then
    grep -A3 "Final result" lvs.out || true
    exit 1
fi
echo "core: LVS circuits match uniquely"

# Magic gives a node's whole junction area to one device and keeps it when it merges that
# device's fingers into M, so divide the areas and perimeters by M. Drop its FLOATING marks,
# which ngspice would read as values.
echo "core: merged netlist for simulation"
test -s integ1_merged.spice
awk '{
    count = 1
    for (i = 1; i <= NF; i++) if ($i ~ /^M=/) count = substr($i, 3)
    if (count > 1) for (i = 1; i <= NF; i++) if ($i ~ /^(ad|as|pd|ps)=/) {
        split($i, pair, "="); $i = pair[1] "=" pair[2] / count
    }
    sub(/ \*\*FLOATING$/, "")
    print
}' integ1_merged.spice > integ1_merged_fixed.spice

# Magic names and orders the coupling capacitors differently on each run, swaps their two nodes
# and changes the last digit of a few values, and each of these moves the whole driver's
# round-off. Write every capacitor with its nodes in order and its value in fF, fixed point to
# 0.1 aF, sort them, and number them afresh. Magic writes values above 100 fF in pF, so convert
# by the unit.
{
    grep -v -e "^C" -e "^\.ends" integ1_merged_fixed.spice
    grep "^C" integ1_merged_fixed.spice \
        | awk 'BEGIN { scale["a"] = 1e-3; scale["f"] = 1; scale["p"] = 1e3; scale["n"] = 1e6 }
               { a = $2; b = $3; if (a > b) { t = a; a = b; b = t }
                 v = $4; unit = substr(v, length(v)); factor = 1e15
                 if (unit in scale) { factor = scale[unit]; v = substr(v, 1, length(v) - 1) }
                 printf "%s %s %.4ff\n", a, b, v * factor }' \
        | LC_ALL=C sort | awk '{ print "C" NR - 1, $0 }'
    echo ".ends"
} > integ1_sim.spice
grep -q "^\.subckt integ1 " integ1_sim.spice
echo "core: $(grep -c ' M=' integ1_sim.spice) merged devices in build/core/integ1_sim.spice"

echo "core: done, layout in build/core/integ1.gds, parasitics in build/core/integ1_pex.spice and integ1_sim.spice"
