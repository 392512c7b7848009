#!/bin/sh
# CFOA design benches at one corner: tt, ss_cold, ff_hot, tt_hot or ff_hot_3v0
set -e
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$kit/libs.tech/ngspice/models
work=$root/build/design/$corner
mkdir -p "$work"

# pick the corner
case $corner in
tt) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=27 ;;
ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=3.0; temp=-20 ;;
ff_hot) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=3.6; temp=85 ;;
ff_hot_3v0) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=3.0; temp=85 ;;
tt_hot) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=85 ;;
*) echo "run_cfoa: unknown corner $corner" >&2; exit 2 ;;
esac
temp=${TEMP_OVERRIDE:-$temp}

# write the kit start-up file and the corner header
cat > "$work/.spiceinit" <<INIT
set num_threads=1
osdi $kit/libs.tech/ngspice/osdi/psp103.osdi
osdi $kit/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $kit/libs.tech/ngspice/osdi/r3_cmc.osdi
INIT
cat > "$work/corner.inc" <<INC
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.param vdd=$vdd
.temp $temp
.option reltol=1e-4 method=gear
INC
cat > "$work/cells.inc" <<INC
.include $root/build/xschem/cfoa.spice
.include $root/build/xschem/offset_comp.spice
.include $root/spice/cfoa_core.spice
INC
# device list for the headroom bench
awk '/^X/ && /sg13_hv_/ { print $1 }' "$root/build/xschem/cfoa.spice" > "$work/devices_cfoa.txt"
awk '/^X/ && /sg13_hv_/ { print $1 }' "$root/build/xschem/offset_comp.spice" > "$work/devices_comp.txt"
{
    while read -r d; do
        model=$(awk -v d="$d" '$1 == d { for (i = 1; i <= NF; i++) if ($i ~ /^sg13_hv_/) print $i }' "$root/build/xschem/cfoa.spice")
        echo "let m_$d = abs(@n.xu.xamp.$(echo "$d" | tr 'A-Z' 'a-z').n$model[vds]) - @n.xu.xamp.$(echo "$d" | tr 'A-Z' 'a-z').n$model[vdss]"
        echo "echo margin cfoa.$d \$&m_$d"
    done < "$work/devices_cfoa.txt"
    while read -r d; do
        model=$(awk -v d="$d" '$1 == d { for (i = 1; i <= NF; i++) if ($i ~ /^sg13_hv_/) print $i }' "$root/build/xschem/offset_comp.spice")
        echo "let c_$d = abs(@n.xu.xcomp.$(echo "$d" | tr 'A-Z' 'a-z').n$model[vds]) - @n.xu.xcomp.$(echo "$d" | tr 'A-Z' 'a-z').n$model[vdss]"
        echo "echo margin offset_comp.$d \$&c_$d"
    done < "$work/devices_comp.txt"
} > "$work/margins.inc"

# run every deck
for deck in cfoa_ac cfoa_noise cfoa_headroom cfoa_startup; do
    sed -e "/^\* device margins/r $work/margins.inc" "$root/design/$deck.sp" > "$work/$deck.sp"
    echo "run_cfoa: $deck at $corner ($vdd V, $temp C)"
    (cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || { echo "run_cfoa: $deck failed, see $work/$deck.log" >&2; exit 1; }
    # gmin and source stepping may give way to the transient operating point outside the window
    if grep -iE '^error|failed' "$work/$deck.log" | grep -qv 'stepping failed'; then
        echo "run_cfoa: $deck reported an error, see $work/$deck.log" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = |^margin ' "$work/$deck.log"
done
