# Drawn core

`layout/cfoa_core.tcl` draws cfoa_core with Magic and the kit's device generators. It reads the device sizes and the connections from the schematic netlists (`build/xschem/cfoa.spice`, `build/xschem/offset_comp.spice`, `spice/cfoa_core.spice`), so the script itself holds only the floorplan. `make layout` runs it and `layout/fix_gds.py` then adds EXTBlock over every rppd body, which Magic leaves out of its GDS.

## Floorplan

Every transistor is drawn in units, each in its own guard ring. A unit is either one finger or several fingers on one diffusion, and the number of fingers for each device is set in `finger_units`. The X followers are drawn in units of two fingers, so that every finger is as wide as a finger of their replica, whose seven fingers stay single. The level shifters, their sources and the output stage take four to ten fingers a unit, so that one ring and one well serve several fingers. Source and drain stripes are metal1 only, and each stripe is lifted to metal3 at the end that faces its channel.

The units sit in rows from the bottom up:

| Row | Contents |
|---|---|
| 0 | NMOS mirror's gate shift: CSN, RSN, RGN, CGN, the replica's RSNR, and CGR |
| 1 | NMOS Z mirror, input and output units in ABBA order, between the two units of the dummy mirror input MNIR and then dummies; the cascode MNC and the bias diode MND |
| 2 | PMOS cascode sources MISB and MISBR; PMOS X followers and replica interleaved between dummies; the PMOS level shifter and its sources; the PMOS output follower, then the output level shifter and its source |
| 3 (flipped) | NMOS cascode sources MIST and MISTR; NMOS X followers and replica the same way; the NMOS level shifter and its sources; from 168 um, the NMOS output level shifter, its source and the NMOS output follower |
| 4 | PMOS Z mirror in ABBA order, the dummy mirror input MPIR, dummies; the cascode MPC and the bias devices MPD and MPN |
| 5 | PMOS mirror's gate shift: CSP, RSP, RGP, CGP and the replica's RSPR |
| 6 | offset_comp's error quad in common centroid (MEA1A, MEA2A, MEA2B, MEA1B) between dummies, its tails, and the subtractor pair split in two units each and interleaved between dummies |
| 7 | offset_comp's NMOS load, split and interleaved, and its diodes |
| 8, 9 | rppd resistors, long ones in series segments of 40 um or less, the averaging resistors interleaved |
| 10, 11 | cap_cmim capacitors, the loop capacitor in two parallel pieces |

The PMOS followers sit right above the NMOS mirror and the NMOS followers right below the PMOS mirror, so DP (PMOS followers to the NMOS mirror) and DN (NMOS followers to the PMOS mirror) each span two neighbouring rows, and each mirror's gate shift lies on its far side. The followers and the replica alternate with at most two like units side by side. Seven units of each can't share a centroid exactly in one row, and this order leaves their centroids 0.9 um apart. The output stage in row 3 starts at 168 um, so that its units lie under the PMOS devices that share their nets.

Drains, sources and gates go up to the channel above their row, and guard rings and the lower end of a resistor go down to the channel below it. Row 3 is flipped: its transistors face the channel below, which they share with row 2, so X, AP, AN, O, APO and ANO each need one track there. The gate-shift resistors RSN, RSNR, RGN and RGP are drawn from their second node, so that the node that belongs to the mirror row sits at the end that faces it. Each channel holds one metal4 track for each net, as long as the net's stubs in it. A net on several tracks, and every port, gets a metal5 trunk at the median of its stubs, moved sideways only as far as it must to clear the other trunks and the capacitors' metal5. Ports are labelled on their trunks. No router is used.

Set `LAYOUT_DEBUG=1` for `make layout` to log the x position of every unit, from which the `{at X}` entries of the floorplan are set.

## Results

`signoff run signoff/cfoa_core.toml -j 2` (2026-12-24, 08:46 UTC) gave:

| Check | Result |
|---|---|
| DRC | clean |
| LVS | match |
| pex | passed, 2 771 fF of wiring in all |
| core_offset | 1.36 mV sigma over 30 samples at tt (limit 3 mV), mean 0.50 mV |
| fault gate_via_missing | caught by LVS |
| area | 277.3 um by 438.5 um, 121 576 um² |

The cell of the fault z_mirror_width (MNO 36 um wide) also draws, and is DRC-clean and matches LVS (`make netlists build/cfoa_core.spice layout` and `signoff run signoff/cfoa_core.toml --only drc,lvs` on a patched copy of the project).

The filter's offset_mean rows, run on the drawn core with `signoff sim signoff/wimtrimfilter.toml offset_mean --corner C` (2026-12-24, the other blocks on their schematics), give these residuals without mismatch (limit ±1 mV):

| Corner | U1 | U2 |
|---|---|---|
| tt | 0.41 mV | 0.45 mV |
| ss_cold | 0.41 mV | 0.55 mV |
| ff_hot | -0.50 mV | -0.67 mV |

The other rows of the filter have not been run on this core.

The offset loop's VINT and VCTL are ports of the core and are tied in the filter top, so that comp_loop can break the loop on the extracted netlist.

## Wiring load and lag

The tables give the summed coupling capacitance of each net in the extracted netlist (`signoff extract signoff/cfoa_core.toml cfoa_core`) and the summed in-loop lag at 70 MHz from `design/cfoa_ac.sp` run on that netlist at tt (`DECKS=cfoa_ac sh design/run_cfoa.sh tt extracted`).

For the third revision's cell, the schematic gives -15.0 deg, and the drawn extracted netlist with all its wiring capacitance removed gives -10.5 deg. The drawn core adds 6.5 deg to the schematic (2026-12-24).

| Floorplan, third revision's cell | X | O | Z | DN | DP | AP | AN | APO | ANO | Lag sum | Area |
|---|---|---|---|---|---|---|---|---|---|---|---|
| second revision's floorplan, rows updated, wide single fingers | 182 fF | 144 fF | 149 fF | 99 fF | 113 fF | 226 fF | 170 fF | 192 fF | 122 fF | not run | |
| NMOS follower row flipped, stubs from the stripe ends, units pushed against their channel | 174 fF | 115 fF | 123 fF | 100 fF | 105 fF | 206 fF | 132 fF | 152 fF | 92 fF | -26.5 deg | about 147 000 um² |
| source and drain stripes without metal2, gate-shift resistors turned | 151 fF | 93 fF | 117 fF | 84 fF | 84 fF | 180 fF | 117 fF | 126 fF | 82 fF | -24.8 deg | 146 887 um² |
| the same with the followers in single fingers (not kept) | 221 fF | 92 fF | 127 fF | 118 fF | 107 fF | 213 fF | 149 fF | 129 fF | 85 fF | -26.5 deg | |
| the followers in units of two fingers | 163 fF | 92 fF | 118 fF | 75 fF | 77 fF | 187 fF | 124 fF | 126 fF | 82 fF | -23.6 deg | |
| every large device in units of two fingers | 159 fF | 96 fF | 127 fF | 76 fF | 77 fF | 173 fF | 115 fF | 117 fF | 82 fF | -22.0 deg | |
| level shifters, their sources and the output stage in units of four to ten fingers (drawn) | 158 fF | 70 fF | 85 fF | 76 fF | 77 fF | 157 fF | 116 fF | 90 fF | 62 fF | -21.6 deg | 121 576 um² |

Removing the wiring capacitance of one net at a time from the drawn core's netlist shows where the rest of the lag lies: AP 2.6 deg, DN 2.4 deg, GP 1.6 deg, APO 1.1 deg, PZ 1.0 deg, DP and AN 0.8 deg each, X 0.6 deg and O 0.4 deg (the figures are for the floorplan one row up, which differs only in the output stage). Most of what remains on X, AP, DN and AN is inside the units: the followers' source and drain stripes run 8 um side by side, and the PMOS followers (body X), the PMOS level shifter (body AP) and the PMOS output devices (bodies APO and O) each carry their own well. X, AP and AN are higher than on the second revision's core because the followers, the level-shifter sinks and their sources are 2.3 to 6.7 times wider. Per micron of gate width on the node, X fell from 0.99 to 0.77 fF/um and AP from 0.82 to 0.41 fF/um.

Without mismatch, the core_offset deck gives 0.35 mV on the schematic. With the followers drawn as single fingers of 16 um (two schematic fingers merged) it gave 2.21 mV, and with the followers in two-finger units it gives 0.35 mV again.

For the second revision's cell, the schematic gave -10.4 deg, and the extracted netlist with all its wiring capacitance removed gave -8.3 deg.

| Floorplan, second revision's cell | X | O | Z | DN | DP | APO | Lag sum | Area |
|---|---|---|---|---|---|---|---|---|
| trunks right of every row | 439 fF | 361 fF | 279 fF | 543 fF | 535 fF | | | 109 390 um² |
| trunks beside their stubs, clear of the capacitors | 131 fF | 131 fF | 99 fF | 151 fF | 150 fF | | | 66 260 um² |
| output stage beside its level shifters | 131 fF | 134 fF | 103 fF | 149 fF | 148 fF | 133 fF | -25.3 deg | 79 789 um² |
| the same with 1.0 um between tracks | 104 fF | 160 fF | 115 fF | 147 fF | | 163 fF | not run | 111 390 um² |
| large signal devices in half as many units | 86 fF | 97 fF | 118 fF | 115 fF | 145 fF | 104 fF | -22.4 deg | 66 631 um² |
| the same in a quarter as many units | 70 fF | 80 fF | 128 fF | 126 fF | 160 fF | 75 fF | -22.9 deg | 74 093 um² |
| gate-shift row above the PMOS mirror, output stage at twice the current, units of two fingers | 87 fF | 142 fF | 150 fF | 113 fF | 152 fF | 179 fF | -18.9 deg | 87 272 um² |

On that core AP carried 124 fF, AN 86 fF and ANO 113 fF. Wider track spacing made the channels taller and the stubs longer, and so added more than it saved.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Every generated cell came out empty, and the log repeated "wrong # args". | A procedure of the script was named `units`, which replaced Magic's own command that the generators call. | Every procedure got a name of its own (place_unit, draw_wire and so on). |
| LVS found every cap_cmim top plate open. | A TopVia1 drawn on a 0.42 um square gives no cut: Magic's output rule keeps a 0.1 um border. | The via5 area is 0.62 um square. |
| V1.c and M1.d errors at every gate. | With viagate 0 the gate contacts' metal1 is thinner than a via1 needs and the lower contact is under the minimum area. | Metal1 patches of 0.43 by 0.21 um on both contacts. |
| M1.b and M2.b errors at the body taps. | A tap square on the ring's lower bar next to the lower gate contact. | The tap widens the bar outward only, and the gate's metal2 grows upward only. |
| M2.d errors on narrow transistors. | A 0.6 um wide unit has source and drain metal2 stripes under 0.144 um². | A 0.4 by 0.38 um metal2 patch at each via2. |
| `make layout` stopped on the third revision's cell: xamp_XMRN has 7 fingers, which can't be drawn in units of 2. | The replica has half the followers' 14 fingers, and the script merged both in pairs. | The replica stays in single fingers, and the followers are drawn as two fingers on one diffusion. |
| The drawn core had 2.2 mV of offset without mismatch, against 0.35 mV on the schematic. | The followers were single 16 um fingers and the replica 8 um ones, and the narrower finger has a different threshold. The offset loop nulls Y against the replica, so the difference stays in the offset. | Two-finger follower units, each finger 8 um like the replica's. |
| An M2.b notch at one rppd's lower contact. | On some segment lengths the contact's metal2 sits half a grid step off its label, and the thinner strap to the via2 left a 0.025 um notch. | The strap is as tall as the contact's metal2 (0.37 um). |
| V1.a and V1.b errors at every dummy. | The dummies kept the generator's source and drain via1 columns, and the script's own via1 overlapped them. | The dummies are drawn without the generator's vias, like every other unit. |
| LU.d and LU.d1 errors when the guard rings' side contacts were left out to cut coupling. | The rings' tie diffusion then reaches more than 6 um beyond a contact. | Full contacts kept, and the side contacts gave no saving in the extraction. |
