#!/bin/sh
# Bias servo decks at one corner
# TEMP_OVERRIDE and VDD_OVERRIDE move the conditions
set -e
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$kit/libs.tech/ngspice/models
work=$root/build/design/bias_$corner${TEMP_OVERRIDE:+_t$TEMP_OVERRIDE}${VDD_OVERRIDE:+_v$VDD_OVERRIDE}
mkdir -p "$work"

# pick the corner
case $corner in
tt) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=27 ;;
ss_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=3.0; temp=-20 ;;
ff_hot) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=3.6; temp=85 ;;
tt_cold) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=-20 ;;
tt_hot) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=3.3; temp=85 ;;
ff_hot_3v0) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=3.0; temp=85 ;;
sf_rcbcs) mos=mos_sf; res=res_bcs; cap=cap_bcs; vdd=3.3; temp=27 ;;
fs_rcwcs) mos=mos_fs; res=res_wcs; cap=cap_wcs; vdd=3.3; temp=27 ;;
*) echo "run_bias: unknown corner $corner" >&2; exit 2 ;;
esac
temp=${TEMP_OVERRIDE:-$temp}
vdd=${VDD_OVERRIDE:-$vdd}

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
.include $root/build/xschem/bias.spice
INC

# run each deck with the header after its title line
for deck in benches/gm_servo.sp design/bias_servo.sp; do
    name=$(basename "$deck" .sp)
    { head -1 "$root/$deck"; echo ".include $work/corner.inc"; tail -n +2 "$root/$deck"; } > "$work/$name.sp"
    echo "run_bias: $name at $corner ($vdd V, $temp C)"
    (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "run_bias: $name failed, see $work/$name.log" >&2; exit 1; }
    if grep -qiE '^error|failed' "$work/$name.log"; then
        echo "run_bias: $name reported an error, see $work/$name.log" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = ' "$work/$name.log"
done
