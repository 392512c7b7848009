"""cfoa schematic writer"""

# The X idle current is set by the follower fingers against fixed level
# shifters, about 24.5 uA a finger at tt, so --fingers is the knob that moves it.
# The replica stays at half the followers and its dummy mirror inputs at the
# replica's density.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import COLUMNS, PITCH_Y, Leaf, cmim_side_um, rppd_length_um  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PORTS = ["VDD", "VSS", "IB", "Y", "X", "Z", "O", "VNR", "VCP", "VCN", "VBN"]

# input stage at 0.6 um, finger widths of MXN, MXP, MLSP and MLSN
LENGTH_X = 0.6
FINGER_N = 8.0
FINGER_P = 6.67
FINGER_SHIFT_P = 6.0
FINGER_SHIFT_N = 5.33

# copies of the offset loop's 8/1 um diodes that steer each level shifter
STEERING_COPIES = 10


class Cell(Leaf):
    def section(self, title):
        if self.slot % COLUMNS:
            self.slot += COLUMNS - self.slot % COLUMNS
        y = PITCH_Y * (self.slot // COLUMNS)
        self.lines.append(f"T {{{title}}} -300 {y - 60} 0 0 0.4 0.4 {{}}")

    def res(self, name, plus, minus, ohm, note="", length=None, width=0.5):
        self.rppd(name, plus, minus, width, length or round(rppd_length_um(ohm, width), 2), note)

    def cap(self, name, plus, minus, farad, note="", side=None):
        self.cmim(name, plus, minus, side or round(cmim_side_um(farad), 2), note)


def um(value):
    return f"{value:g}u"


def draw(fingers):
    cell = Cell("CFOA, class-AB translinear buffer, push-pull Z mirrors, class-AB output", PORTS,
                generator="design/cfoa_schematic.py")
    replica = fingers // 2
    lx = um(LENGTH_X)

    # bias
    cell.section("Bias")
    cell.mos("MPD", "pmos", "IB", "IB", "VDD", "VDD", "8u", "1u", 1, "reference diode, 20 uA")
    cell.res("RFP", "IB", "VBP", 100e3, "100 kohm, keeps reference noise off the sources", length=190)
    cell.cap("CFP", "VBP", "VDD", 1e-12, "1 pF, 1.6 MHz with RFP", side=26)
    cell.mos("MPN", "pmos", "VBN", "IB", "VDD", "VDD", "8u", "1u", 1, "20 uA into the NMOS reference")
    cell.mos("MND", "nmos", "VBN", "VBN", "VSS", "VSS", "8u", "1u", 2,
             "NMOS reference, 8/1 so that its sinks keep a low Vdsat")
    cell.res("RFN", "VBN", "VBNF", 100e3, "100 kohm", length=190)
    cell.cap("CFN", "VBNF", "VSS", 1e-12, "1 pF, 1.6 MHz with RFN", side=26)
    cell.res("RFPO", "IB", "VBPO", 100e3, "100 kohm, own reference of MCSPO, keeps APO off VBP", length=190)
    cell.cap("CFPO", "VBPO", "VDD", 1e-12, "1 pF", side=26)
    cell.res("RFNO", "VBN", "VBNO", 100e3, "100 kohm, own reference of MCSNO, keeps ANO off VBNF", length=190)
    cell.cap("CFNO", "VBNO", "VSS", 1e-12, "1 pF", side=26)

    # steering from the offset loop
    cell.section("Steering")
    cell.res("RCP", "VCP", "VCPF", 50e3, "50 kohm", length=94)
    cell.cap("CCP", "VCPF", "VDD", 0.2e-12, "0.2 pF, 16 MHz, filters the offset loop noise", side=11.5)
    cell.mos("MSP", "pmos", "AP", "VCPF", "VDD", "VDD", um(8 * STEERING_COPIES), "1u", STEERING_COPIES,
             f"Icp steering, {STEERING_COPIES} copies of the VCP diode, 0 to {40 * STEERING_COPIES} uA, "
             "covers the fs and sf skew")
    cell.res("RCN", "VCN", "VCNF", 50e3, "50 kohm", length=94)
    cell.cap("CCN", "VCNF", "VSS", 0.2e-12, "0.2 pF", side=11.5)
    cell.mos("MSN", "nmos", "AN", "VCNF", "VSS", "VSS", um(8 * STEERING_COPIES), "1u", STEERING_COPIES,
             f"Icn steering, {STEERING_COPIES} copies of the VCN diode, 0 to {40 * STEERING_COPIES} uA")

    # translinear input stage and replica
    cell.section("Input buffer")
    cell.mos("MCSP", "pmos", "AP", "VBP", "VDD", "VDD", "64u", "1u", 8, "Icp base, 160 uA")
    cell.mos("MLSP", "pmos", "VSS", "Y", "AP", "AP", um(12 * FINGER_SHIFT_P), lx, 12,
             "own well, Vsg near Vgs of MXN, its fingers centre the steering at tt, drain to VSS")
    cell.mos("MCSN", "nmos", "AN", "VBNF", "VSS", "VSS", "32u", "1u", 8, "Icn base, 80 uA")
    cell.mos("MLSN", "nmos", "VDD", "Y", "AN", "VSS", um(4 * FINGER_SHIFT_N), lx, 4,
             "Vgs near Vsg of MXP, drain to VDD")
    cell.mos("MXN", "nmos", "DN", "AP", "X", "VSS", um(round(fingers * FINGER_N, 2)), lx, fingers,
             "X follower, its fingers set the idle current, 0.6 um for its match to MRN")
    cell.mos("MXP", "pmos", "DP", "AN", "X", "X", um(round(fingers * FINGER_P, 2)), lx, fingers,
             "X follower, own well, 0.6 um as MXN")
    cell.mos("MRN", "nmos", "DNR", "AP", "VNR", "VSS", um(round(replica * FINGER_N, 2)), lx, replica,
             "replica, half of MXN at its density, drain on its dummy mirror input")
    cell.mos("MRP", "pmos", "DPR", "AN", "VNR", "VNR", um(round(replica * FINGER_P, 2)), lx, replica,
             "replica, half of MXP, drain on its dummy mirror input")

    # gate current of the followers back to Z
    cell.section("Gate current return")
    cell.cap("CGR", "VNR", "NZ", 270e-15,
             "270 fF from VNR into NZ, returns the followers' gate current to Z (U1 Iz/Ix)")

    # Z mirrors with shifted gates and tracking cascode gates
    cell.section("Z mirrors")
    cell.mos("MPI", "pmos", "DN", "GP", "VDD", "VDD", "24u", "0.45u", 4, "PMOS mirror input, high density for speed")
    cell.res("RSP", "DN", "GP", 35e3, "35 kohm shift, DN sits 0.35 V above the diode", length=65)
    cell.cap("CSP", "DN", "GP", 1e-12, "1 pF, holds the shift at signal frequencies", side=26)
    cell.res("RGP", "GP", "GPC", 77e3, "cascode gate drop, PZ at the drain voltage of MPI over the class-AB swing")
    cell.cap("CGP", "GP", "GPC", 0.5e-12, "0.5 pF, the cascode gate follows GP at 70 MHz")
    cell.mos("MIST", "nmos", "GPC", "VBNF", "VSS", "VSS", "4u", "1u", 1, "10 uA through RSP and the cascode gate drop")
    cell.mos("MPO", "pmos", "PZ", "GP", "VDD", "VDD", "24u", "0.45u", 4, "PMOS mirror output, k_z = 1")
    cell.mos("MPC", "pmos", "Z", "GPC", "PZ", "PZ", "24u", "0.45u", 4, "Z-side cascode, density of MPI so PZ tracks DN")
    cell.mos("MNI", "nmos", "DP", "GN", "VSS", "VSS", "24u", "0.9u", 4, "NMOS mirror input, 0.9 um for its match (offset)")
    cell.res("RSN", "GN", "DP", 35e3, "35 kohm shift, DP sits 0.35 V below the diode", length=65)
    cell.cap("CSN", "GN", "DP", 1e-12, "1 pF", side=26)
    cell.res("RGN", "GNC", "GN", 87e3, "cascode gate drop, NZ at the drain voltage of MNI over the class-AB swing")
    cell.cap("CGN", "GNC", "GN", 0.5e-12, "0.5 pF")
    cell.mos("MISB", "pmos", "GNC", "VBP", "VDD", "VDD", "4u", "1u", 1, "10 uA through RSN and the cascode gate drop")
    cell.mos("MNO", "nmos", "NZ", "GN", "VSS", "VSS", "24u", "0.9u", 4, "NMOS mirror output, k_z = 1, 0.9 um as MNI")
    cell.mos("MNC", "nmos", "Z", "GNC", "NZ", "VSS", "12u", "0.45u", 2, "Z-side cascode")

    # dummy mirror inputs under the replica drains, tied to the rails
    cell.section("Replica mirror dummies")
    cell.mos("MPIR", "pmos", "DNR", "GPR", "VDD", "VDD", "12u", "0.45u", 2,
             "MPI at the replica's density, DNR at DN with the replica current off Z")
    cell.res("RSPR", "DNR", "GPR", 35e3, "as RSP", length=65)
    cell.mos("MISTR", "nmos", "GPR", "VBNF", "VSS", "VSS", "4u", "1u", 1, "as MIST")
    cell.mos("MNIR", "nmos", "DPR", "GNR", "VSS", "VSS", "12u", "0.9u", 2,
             "MNI at the replica's density, DPR at DP with the replica current off Z")
    cell.res("RSNR", "GNR", "DPR", 35e3, "as RSN", length=65)
    cell.mos("MISBR", "pmos", "GNR", "VBP", "VDD", "VDD", "4u", "1u", 1, "as MISB")

    # class-AB output follower
    cell.section("Output stage")
    cell.mos("MCSPO", "pmos", "APO", "VBPO", "VDD", "VDD", "128u", "1u", 16,
             "320 uA, 1/gm of MLSPO against the wiring on APO")
    cell.mos("MLSPO", "pmos", "VSS", "Z", "APO", "APO", "96u", "0.45u", 16, "own well, wide for gm (eo)")
    cell.mos("MCSNO", "nmos", "ANO", "VBNO", "VSS", "VSS", "80u", "1u", 20,
             "200 uA, 1/gm of MLSNO against the wiring on ANO")
    cell.mos("MLSNO", "nmos", "VDD", "Z", "ANO", "VSS", "16u", "0.45u", 4, "Vgs near Vsg of MOP at 200 uA")
    cell.mos("MON", "nmos", "VDD", "APO", "O", "VSS", "80u", "0.45u", 10, "output follower")
    cell.mos("MOP", "pmos", "VSS", "ANO", "O", "O", "96u", "0.45u", 16, "output follower, own well")
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fingers", type=int, default=14,
                        help="fingers of each X follower, even; 14 gives 0.35 mA at tt")
    parser.add_argument("--out", type=Path, default=ROOT / "xschem" / "cfoa.sch")
    args = parser.parse_args()
    if args.fingers < 2 or args.fingers % 2:
        parser.error("--fingers must be even, so that the replica is half the followers")

    # write the leaf
    print(f"cfoa_schematic: {args.fingers} follower fingers, {args.fingers // 2} replica fingers", flush=True)
    draw(args.fingers).write(args.out)
    print(f"cfoa_schematic: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
