# Drawn core

`layout/cfoa_core.tcl` draws cfoa_core with Magic and the kit's device generators. It reads the device sizes and the connections from the schematic netlists (`build/xschem/cfoa.spice`, `build/xschem/offset_comp.spice`, `spice/cfoa_core.spice`), so the script itself holds only the floorplan. `make layout` runs it and `layout/fix_gds.py` then adds EXTBlock over every rppd body, which Magic leaves out of its GDS.

## Floorplan

Every transistor is drawn as single-finger units, each in its own guard ring. Most have one unit a finger, and the X followers, their replica, the output followers, both output level shifters and their sources, and the PMOS Z mirror and its cascode have one unit for two fingers. The units sit in rows from the bottom up:

| Row | Contents |
|---|---|
| 1 | NMOS Z mirror, input and output units alternating, with dummies at both ends; the PMOS mirror's shift source MIST beside it, then the NMOS cascode, steering and bias diodes |
| 2 | NMOS X followers with their replica units spread evenly among them, dummies at both ends; NMOS level shifter and its source; output level shifter, its source and the NMOS output follower |
| 3 | PMOS X followers and replica, the same way; PMOS level shifter and its source; the PMOS output follower, then the output level shifter and its source |
| 4 | PMOS Z mirror alternating, with dummies; the NMOS mirror's shift source MISB beside it, then the PMOS cascodes, steering and bias devices |
| 5 | the mirrors' gate shift: CSP, RSP, RSN and CSN |
| 6 | offset_comp's error quad in common centroid (MEA1A, MEA2A, MEA2B, MEA1B) between dummies, its tails, and the subtractor pair split in two units each and interleaved between dummies |
| 7 | offset_comp's NMOS load, split and interleaved, and its diodes |
| 8, 9 | rppd resistors, long ones in series segments of 40 um or less, the averaging resistors interleaved |
| 10, 11 | cap_cmim capacitors, the loop capacitor in two parallel pieces |

The gate-shift parts sit in their own row above the PMOS mirror, so the trunks of GP, GN, DN and DP end there and never cross the resistor rows, whose series nodes fill the left of the core with trunks of their own. The followers sit between the two Z mirrors, so DP (PMOS followers to the NMOS mirror), X and DN (NMOS followers to the PMOS mirror) each span two neighbouring rows. Each terminal rises to metal3 over its unit. Drains, sources and gates go up to the channel above the row, guard rings and the lower end of a resistor go down to the channel below it. Each channel holds one metal4 track for each net, as long as the net's stubs in it. A net on several tracks, and every port, gets a metal5 trunk at the median of its stubs, moved sideways only as far as it must to clear the other trunks and the capacitors' metal5. Ports are labelled on their trunks. No router is used.

## Results

`signoff run signoff/cfoa_core.toml --only drc,lvs` (2026-12-23, with the gate-shift row and the doubled output level shifters): DRC clean, LVS match, area 87 272 um².

The offset loop's VINT and VCTL are ports of the core and are tied in the filter top, so that comp_loop can break the loop on the extracted netlist.

## Wiring load and lag

The first floorplan ran every metal4 track to metal5 trunks right of the longest row, so the signal nets carried 0.3 to 0.5 pF of wiring. The table gives the summed coupling capacitance of each net in the extracted netlist (`signoff extract signoff/cfoa_core.toml cfoa_core`) and the summed in-loop lag at 70 MHz from `design/cfoa_ac.sp` run on that netlist at tt. The schematic gives -10.4 deg, and the extracted netlist with all its wiring capacitance removed gives -8.3 deg.

| Floorplan | X | O | Z | DN | DP | APO | Lag sum | Area |
|---|---|---|---|---|---|---|---|---|
| trunks right of every row | 439 fF | 361 fF | 279 fF | 543 fF | 535 fF | | | 109 390 um² |
| trunks beside their stubs, clear of the capacitors | 131 fF | 131 fF | 99 fF | 151 fF | 150 fF | | | 66 260 um² |
| output stage beside its level shifters | 131 fF | 134 fF | 103 fF | 149 fF | 148 fF | 133 fF | -25.3 deg | 79 789 um² |
| the same with 1.0 um between tracks | 104 fF | 160 fF | 115 fF | 147 fF | | 163 fF | not run | 111 390 um² |
| large signal devices in half as many units | 86 fF | 97 fF | 118 fF | 115 fF | 145 fF | 104 fF | -22.4 deg | 66 631 um² |
| the same in a quarter as many units | 70 fF | 80 fF | 128 fF | 126 fF | 160 fF | 75 fF | -22.9 deg | 74 093 um² |
| gate-shift row above the PMOS mirror, output stage at twice the current, units of two fingers (drawn) | 87 fF | 142 fF | 150 fF | 113 fF | 152 fF | 179 fF | -18.9 deg | 87 272 um² |

Most of what remains is per unit rather than per track. A single-finger unit with its metal3 stubs couples its own gate, source and drain by about 1.5 fF each, and the generator's cell adds about 1 fF between source and drain and 1.4 fF from each to the guard ring. Wider tracks spacing made the channels taller and the stubs longer, and so added more than it saved. Fewer, wider units help the nodes with many units (X, O, APO) but make the rows taller, which loads DP and AP more, so the half-size units are drawn. The layout adds about 9.5 deg of lag to the two CFOAs of the loop, mostly in U1's Vx/Vy (3.2 to 3.4 deg), U2's Iz/Ix (2.9 to 3.2 deg) and both output stages (1.8 to 2.2 deg each). The CFOA is sized against the extracted view for that reason (doc/design_notes/cfoa.md).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Every generated cell came out empty, and the log repeated "wrong # args". | A procedure of the script was named `units`, which replaced Magic's own command that the generators call. | Every procedure got a name of its own (place_unit, draw_wire and so on). |
| LVS found every cap_cmim top plate open. | A TopVia1 drawn on a 0.42 um square gives no cut: Magic's output rule keeps a 0.1 um border. | The via5 area is 0.62 um square. |
| V1.c and M1.d errors at every gate. | With viagate 0 the gate contacts' metal1 is thinner than a via1 needs and the lower contact is under the minimum area. | Metal1 patches of 0.43 by 0.21 um on both contacts. |
| M1.b and M2.b errors at the body taps. | A tap square on the ring's lower bar next to the lower gate contact. | The tap widens the bar outward only, and the gate's metal2 grows upward only. |
| M2.d errors on narrow transistors. | A 0.6 um wide unit has source and drain metal2 stripes under 0.144 um². | A 0.4 by 0.38 um metal2 patch at each via2. |
