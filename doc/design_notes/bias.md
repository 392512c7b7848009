# Bias and common-mode reference

## Bias mirrors

The bias cell turns the 20 uA that the bench sources into IREF into one sink current for each CFOA core. IREF enters a stack of two diode-connected sg13_hv_nmos devices. The lower diode (MI, W/L = 4/2 um) is the mirror reference, and the upper diode (MCI, 4/1 um) sets the gate of the output cascodes. Each output (IB1, IB2) is a copy of the lower device (MO1, MO2) under a cascode (MC1, MC2) of the upper device's size, so that the mirror devices see the same drain voltage as the reference. A cap_cmim of 10 by 10 um (0.15 pF) on the mirror gate filters coupled noise.

The cell holds no self-biased loop, so it needs no start-up circuit. Its current flows as soon as the bench's reference does.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | |
| IREF | input | 20 uA sourced by the bench, pin at two gate-source voltages above VSS |
| IB1, IB2 | output | 20 uA each, sunk from the PMOS diode inside each cfoa_core |

The output stays within 0.1% of 20 uA from 1.3 V to 2.5 V at tt, and at 0.5 V it still sinks 19.4 uA. IREF sits at 2.22 V at tt and 2.36 V at ss_cold. These figures come from an operating point and a DC sweep of the bias cell alone in a scratch ngspice deck (2026-12-23, tt at 27 C and 3.3 V, ss_cold at -20 C and 3.0 V, outputs held at VDD - 1.1 V and swept from 0.5 to 2.5 V).

## Common-mode reference

vcm_gen divides the supply with 20 equal rppd units (w = 1 um, about 1.8 kohm each), 11 above VCM and 9 below, so VCM is 0.45 VDD by ratio alone and tracks the supply. A cap_cmim of about 3 pF decouples VCM to VSS. The Thevenin resistance is 8.9 kohm, which sets a time constant near 27 ns.

| Figure | tt, 27 C, 3.3 V | ss_cold, -20 C, 3.0 V | ff_hot, 85 C, 3.6 V |
|---|---|---|---|
| VCM / VDD | 0.45000 | 0.45000 | 0.45000 |
| Divider current | 92 uA | 76 uA | 110 uA |
| Within 1 mV of final, from the start of a 0.2 us supply ramp | 0.34 us | 0.37 us | 0.32 us |

These come from a scratch ngspice deck (2026-12-23) that holds vcm_gen alone, with an operating point at each corner and a transient of a supply ramped from 0 to VDD in 0.2 us (1 ns steps, 1 us long).

VCM feeds only the Y2 gate of the second CFOA, so it carries no signal current.
