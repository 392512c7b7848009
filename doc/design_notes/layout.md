# Drawn core

`layout/cfoa_core.tcl` draws cfoa_core with Magic and the kit's device generators. It reads the device sizes and the connections from the schematic netlists (`build/xschem/cfoa.spice`, `build/xschem/offset_comp.spice`, `spice/cfoa_core.spice`), so the script itself holds only the floorplan. `make layout` runs it and `layout/fix_gds.py` then adds EXTBlock over every rppd body, which Magic leaves out of its GDS.

## Floorplan

Every transistor is drawn as single-finger units of its finger width, each in its own guard ring, and the units sit in rows from the bottom up:

| Row | Contents |
|---|---|
| 1 | NMOS Z mirror, input and output units alternating, with dummies at both ends; NMOS cascodes, steering and level-shifter sinks |
| 2 | NMOS X followers with their replica units spread evenly among them, dummies at both ends; NMOS output follower |
| 3 | PMOS X followers and replica, the same way; PMOS output follower |
| 4 | PMOS Z mirror alternating, with dummies; PMOS cascodes, steering and level-shifter sources, bias diodes |
| 5 | offset_comp's error quad in common centroid (MEA1A, MEA2A, MEA2B, MEA1B) between dummies, its tails, and the subtractor pair split in two units each and interleaved between dummies |
| 6 | offset_comp's NMOS load, split and interleaved, and its diodes |
| 7, 8 | rppd resistors, long ones in series segments of 40 um or less, the averaging resistors interleaved |
| 9, 10 | cap_cmim capacitors, the loop capacitor in two parallel pieces |

Each terminal rises to metal3 over its unit. Drains, sources and gates go up to the channel above the row, guard rings and the lower end of a resistor go down to the channel below it. Each channel holds one metal4 track for each net, and nets on several tracks, and every port, get a metal5 trunk right of the rows. Ports are labelled on their trunks. No router is used.

## Results

`signoff run signoff/cfoa_core.toml` (2026-12-23): DRC clean, LVS match, area 109 390 um². The extracted wiring puts about 280 fF on Z, 440 fF on X, 360 fF on O and 540 fF on each Z-mirror input (summed coupling capacitance in the extracted netlist of the core_offset run). The schematic had estimated 20 to 30 fF on each. The rows are up to 330 um long, and the tracks run the whole row to the trunks, which is where most of it comes from. The floorplan must be compacted (shorter rows, trunks beside the rows that use them) and the top re-solved on the extracted core.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Every generated cell came out empty, and the log repeated "wrong # args". | A procedure of the script was named `units`, which replaced Magic's own command that the generators call. | Every procedure got a name of its own (place_unit, draw_wire and so on). |
| LVS found every cap_cmim top plate open. | A TopVia1 drawn on a 0.42 um square gives no cut: Magic's output rule keeps a 0.1 um border. | The via5 area is 0.62 um square. |
| V1.c and M1.d errors at every gate. | With viagate 0 the gate contacts' metal1 is thinner than a via1 needs and the lower contact is under the minimum area. | Metal1 patches of 0.43 by 0.21 um on both contacts. |
| M1.b and M2.b errors at the body taps. | A tap square on the ring's lower bar next to the lower gate contact. | The tap widens the bar outward only, and the gate's metal2 grows upward only. |
| M2.d errors on narrow transistors. | A 0.6 um wide unit has source and drain metal2 stripes under 0.144 um². | A 0.4 by 0.38 um metal2 patch at each via2. |
