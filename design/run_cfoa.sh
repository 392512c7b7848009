#!/bin/sh
# CFOA design benches at one corner: tt, ss_cold, ff_hot, tt_hot or ff_hot_3v0
# TEMP_OVERRIDE and VDD_OVERRIDE move the conditions, DECKS picks the decks,
# IB_OVERRIDE replaces the ideal 20 uA bias of every core (for example the servo's current)
set -e
corner=${1:-tt}
view=${2:-schematic}
root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$kit/libs.tech/ngspice/models
case $view in
schematic) work=$root/build/design/$corner${TEMP_OVERRIDE:+_t$TEMP_OVERRIDE}${VDD_OVERRIDE:+_v$VDD_OVERRIDE}${IB_OVERRIDE:+_ib$IB_OVERRIDE} ;;
extracted) work=$root/build/design/$corner${TEMP_OVERRIDE:+_t$TEMP_OVERRIDE}${VDD_OVERRIDE:+_v$VDD_OVERRIDE}${IB_OVERRIDE:+_ib$IB_OVERRIDE}-extracted ;;
*) echo "run_cfoa: unknown view $view, expected schematic or extracted" >&2; exit 2 ;;
esac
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
INC
# pick the view of the core
if [ "$view" = extracted ]; then
    netlist=$root/build/extracted/cfoa_core.spice
    if [ ! -s "$netlist" ]; then
        echo "run_cfoa: $netlist is missing, run signoff extract signoff/cfoa_core.toml cfoa_core" >&2
        exit 1
    fi
    echo ".include $netlist" > "$work/cells.inc"
else
    cat > "$work/cells.inc" <<INC
.include $root/build/xschem/cfoa.spice
.include $root/build/xschem/offset_comp.spice
.include $root/spice/cfoa_core.spice
INC
fi

# device margins for the headroom bench, the least over the fingers of each device
python3 "$root/design/core_view.py" margins "$view" > "$work/margins.inc"

# run every deck
for deck in ${DECKS:-cfoa_ac cfoa_noise cfoa_im3 cfoa_headroom cfoa_startup}; do
    python3 "$root/design/core_view.py" rewrite "$view" "$root/design/$deck.sp" |
        sed -e "/^\* device margins/r $work/margins.inc" \
            -e "${IB_OVERRIDE:+s/^\(ib[0-9]* ib[0-9]* 0\) 20u\$/\1 ${IB_OVERRIDE}u/}" > "$work/$deck.sp"
    echo "run_cfoa: $deck at $corner ($vdd V, $temp C), $view view"
    (cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || { echo "run_cfoa: $deck failed, see $work/$deck.log" >&2; exit 1; }
    # gmin and source stepping may give way to the transient operating point outside the window
    if grep -iE '^error|failed' "$work/$deck.log" | grep -qv 'stepping failed'; then
        echo "run_cfoa: $deck reported an error, see $work/$deck.log" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = |^margin ' "$work/$deck.log"
done
