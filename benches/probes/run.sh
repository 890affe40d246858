#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  run one probe deck in ngspice at one corner
# ----------------------------------------------------------------------
set -euo pipefail

usage="usage: benches/probes/run.sh DECK [tt|ss]"
deck=${1:?$usage}
corner=${2:-tt}
: "${PDK_ROOT:?PDK_ROOT must point at the PDK installation}"

repo=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
probes=$repo/benches/probes
spiceinit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# corner table
case $corner in
    tt) section=mos_tt  supply=1.2   temperature=25  ;;
    ss) section=mos_ss  supply=1.08  temperature=125 ;;
    *)  echo "unknown corner '$corner'; $usage" >&2; exit 2 ;;
esac

[ -f "$deck" ] || { echo "deck '$deck' not found" >&2; exit 2; }
[ -f "$spiceinit" ] || { echo "no ngspice init file under \$PDK_ROOT" >&2; exit 2; }
name=$(basename "$deck" .sp)
deck=$(cd "$(dirname "$deck")" && pwd)/$(basename "$deck")

# run folder
run=$repo/build/probes/$name/$corner
rm -rf "$run"
mkdir -p "$run"
cp "$spiceinit" "$run/.spiceinit"
{
    echo 'set num_threads=1'
    echo "setcs sourcepath = ( \$sourcepath $repo/cells/oxa_fa18a_1 $repo/cells/oxa_xor2_1 $probes )"
} >> "$run/.spiceinit"
cat > "$run/corner.inc" <<EOF
* corner $corner
.lib cornerMOSlv.lib $section
.param vdd=$supply
.temp $temperature
EOF
cp "$deck" "$run/"

# simulation
export PDK=ihp-sg13g2
cd "$run"
ngspice -b -D corner="$corner" "$name.sp" > "$name.log" 2>&1 || {
    status=$?
    tail -n 20 "$name.log" >&2
    exit $status
}

# results
if grep -qiE '^(error|fatal)|simulation interrupted|timestep too small' "$name.log"; then
    grep -iE '^(error|fatal)|simulation interrupted|timestep too small' "$name.log" >&2
    exit 1
fi
grep -E '^[a-z_0-9]+ = ' "$name.log" || { echo "no results in $run/$name.log" >&2; exit 1; }
