Design review findings
======================

The plan of the filter was reviewed twice by reading, before and after the first
circuit work. Each finding below holds a failing case that was worked by hand or
with a small transfer-function model, and the fix that the design took. The
"Covered by" column names the bench or design run that shows the case, and the
status column says where it stands in this revision. The figures in the status
column come from ``signoff run signoff/wimtrimfilter.toml`` on the schematic
(2026-12-23), and those of the design benches from the runs named in
doc/design_notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - U2's X resistance Rn2 is in series with the shunt bank and drifts with
       temperature. At 42 to 60 ohm, code 0 misses -20% and f0 moves 3.3% at
       85 C.
     - serious
     - X stage with local feedback, Rn of 15 ohm or less. Rn1 and Rn2 are part
       of the trim law and of the model.
     - trim_range and trim at three corners, trim at -20 and 85 C,
       design/run_cfoa.sh (Rn, Ro) at five corners
     - open: Rn is 0.5 to 4 ohm real but 28 to
       40 ohm inductive at 70 MHz, and f0 after
       trim drifts to 9.9% (f0_after_trim)
   * - F2
     - A series rppd bank at 1.14 kohm has a 33 ohm LSB, so its switches
       would need 2 to 3 ohm and add pF of code-dependent capacitance.
     - serious
     - Superseded by R4 below. Each series segment is bypassed by an rppd in
       series with a transmission gate, so the gate is a small part of the
       bypass resistance. The shunt bank's gates sit at the X2 end.
     - trim_range at three corners with switch
       junctions and wire loads
     - open: range met at tt and ss_cold, steps
       3.4 to 3.9% (trim_step), trim_high
       19.3% at ff_hot
   * - F3
     - With a plain follower X stage the Z-mirror current noise and Rn are
       tied, and the noise reaches 39 to 41 nV/rtHz. Referring to the source
       reads 2 dB high.
     - serious
     - Local-feedback X stage. The noise bench refers onoise to the input pin
       with a noiseless 200 ohm source.
     - noise at -20 and 85 C at three corners,
       cfoa_noise design bench
     - open: en 16 to 19 nV/rtHz, noise 147 to
       208 nV/rtHz
   * - F4
     - U1's output resistance carries Rq's quadrature current and damps the
       resonator, so gain and f0 fall.
     - serious
     - Ro1 of 20 ohm or less, counted in Rq's fixed part and in the model.
     - cfoa_ac design bench (Ro at 70 MHz),
       peak_gain at -20 and 85 C
     - open: Ro is 39 to 49 ohm inductive, peak
       gain -4.7 to +33 dB
   * - F5
     - NMOS followers carry about 0.36 V of body effect, and cascodes in the X
       stacks left no headroom at 3.0 V, ss, -20 C.
     - serious
     - Device-by-device headroom count, VCM near 0.45 VDD, no cascodes in the
       X-path stacks.
     - cfoa_headroom design bench at ss_cold,
       im3 at ss_cold
     - open: X - Y holds within -1.3 to +8.3 mV,
       but the level-shifter sources leave
       saturation at Y = VCM + 0.3 V
   * - F6
     - The phase budget counted one integrator. One degree on each moves the
       peak gain beyond 1.5 dB.
     - serious
     - The sum of both integrators' phase errors at 70 MHz within 0.6 deg,
       Rz of 300 kohm or more.
     - cfoa_ac design bench (integrator phases),
       peak_gain
     - open: per-integrator leads in the top,
       but the phase sum still spreads by more
       than 10 deg over corners
   * - F7
     - An offset loop at 0.5 MHz and 45 deg cannot settle in 2 us from a
       discharged capacitor.
     - moderate
     - Unity gain of 1 MHz or more at ss_cold with 60 deg, loop capacitor
       starting near mid-range, 0.2 us supply ramp.
     - comp_loop at three corners, startup at
       three corners
     - held at tt and ss_cold: margin 57 to 74
       deg, unity gain 1.1 to 1.9 MHz, settled
       in 0.61 to 0.83 us; startup at ff_hot
       does not settle (peak_gain)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - R1 ends at X1, which follows Y1, so the 200 ohm source is part of the
       resonator. Measured against the pin, f0 hides a 3.8% shift that the
       receiver sees.
     - serious
     - f0 is the peak of OUT against the source EMF behind 200 ohm in every
       bench, the procedure and the datasheet. R1 is solved with the source
       inside. Gain and noise stay at the pin.
     - trim, trim_range
     - fixed
   * - R2
     - The X stage's local loop has no stability check. A small margin at ff
       with the trim gates on X2 passes every row.
     - serious
     - A margin of 45 deg or more for the X-stage loop of U1 and U2 with their
       real X loads.
     - the local loops and their row are gone: the class-AB cfoa has no
       local loop in the signal path (doc/design_notes/cfoa.md), so there is
       no such loop to check
     - closed by the redesign
   * - R3
     - The extracted core is never simulated in the filter, so 0.25 pF of
       layout capacitance at Z would pass unseen.
     - serious
     - The analog configuration of the drawn core puts the extracted
       cfoa_core in the filter and runs trim, peak gain and noise there.
     - every row of signoff/wimtrimfilter.toml, with cfoa_core a leaf
       with its layout
     - built: the filter rows run on the extracted core
   * - R4
     - The specification asks for a trim bank of binary rppd segments
       switched by transmission gates over 20% each way. The shunt bank alone
       covers -11.8% to +9.3%, and switched MIM capacitors are not allowed.
     - serious
     - The MIM bank is dropped. R1 and Rq get matched series rppd banks,
       each segment bypassed by an rppd and a transmission gate, and Rb keeps
       the shunt bank.
     - trim_range at three corners
     - fixed in the circuit, trim_step and
       trim_high still open
   * - R5
     - Noise and IM3 at code 8 miss the state that a skewed part uses after
       trim, where Rb is smaller and X2 carries more current.
     - moderate
     - The noise and im3 benches trim each process corner at 27 C and 3.3 V
       with the procedure and measure at the trimmed code and f0.
     - noise, im3
     - fixed
   * - R6
     - A signed f0 error passes a row with a lone maximum however low f0 is.
     - serious
     - f0_err_pct is an absolute value, and its tests include a negative
       error larger than the limit.
     - trim measurement tests
     - fixed

Review of the second revision
-----------------------------

The second revision of the plan (class-AB CFOA, resonator at G of about 2
with out_buf, trim by one ratio, lead across Rb) was reviewed by reading.
Its four findings are listed here with the runs that cover them. The
figures are from the runs named in doc/design_notes (2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F8
     - The noise budget used Q/G at the pin and a Z-mirror noise that a
       mirror ratio below 1 was said to lower; at 0.5 mA and 0.3 V the
       mirrors give 13 to 15 pA/rtHz and the noise reaches 34 to 40 nV/rtHz.
     - serious
     - Budget at f0 with the real pin gain, X followers near 0.15 mA,
       k_z = 1, degenerated mirrors.
     - noise at every corner; design/run_cfoa.sh (en, eo, iz)
     - open: iz is 10.3 to 11.8 pA/rtHz and en 4.7 to 5.6 nV/rtHz, so the
       noise row is listed
   * - F9
     - At 3.0 V and -20 C the X stage of U1 has about 0.33 V of window for
       0.64 V of two-tone swing.
     - serious
     - Mirror inputs folded to the rails; each half counted at ss_cold with
       Y at VCM plus and minus 0.4 V.
     - design/cfoa_headroom.sp at ss_cold; im3 at every corner
     - open: the window is VCM - 0.15 V to VCM + 0.21 V at ss_cold, limited
       by the translinear stack; im3 is listed
   * - F10
     - Untracked Rn and Ro of about 160 ohm move f0 by 2.5 to 4% over
       temperature, and Ro1 damps the loop.
     - serious
     - A gm servo in the bias block; Rn and Ro are parts of R1, Rq and Rb.
     - gm_servo (rows gm_servo_margin and gm_servo_start);
       design/run_bias.sh (Rn against rppd); trim at -20 and 85 C
     - servo built: Rn moves -0.3 to +1.7% against rppd from 27 C (bias
       note); f0_after_trim still listed
   * - F11
     - A fixed rppd lead cannot hold Q over the RC corners.
     - serious
     - The lead is a cap_cmim across the trimmed Rb.
     - trim (peak_gain) at every corner and temperature end
     - superseded by D5: with the drawn core's lag the lead had to be about
       40 deg, and a fixed lead across Rb could not follow it over the codes

Cases found in the runs of the drawn core
-----------------------------------------

These cases came out of the runs after the core was drawn and extracted, not
out of a review. They are kept here beside the review findings because each
changed the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The drawn core's wiring loads the signal nodes with 80 to 150 fF
       (0.3 to 0.5 pF in the first floorplan), which adds about 14 deg to the
       loop's lag at 70 MHz. With the lead solved on the schematic (0.8 pF)
       the filter oscillates at tt and at 9 of 10 crossings.
     - serious
     - Floorplan compacted (trunks beside their stubs, fewer units on the
       large devices, the mirror leads in a row of their own); output
       level shifters at twice the current; C1, C2 and the lead re-solved
       on the extracted core.
     - startup and trim_range at every corner; make crossings;
       design/run_cfoa.sh CORNER extracted
     - open: the extracted lag is -18.9 deg at tt (-24.4 before the
       output-stage change, -9.5 on the schematic); the filter is stable,
       but peak_gain is still listed
   * - D2
     - An AC sweep of an unstable loop still shows a finite peak, whose Q
       first rises as the lead grows, so the bank solver's Newton steps took
       the lead toward zero.
     - serious
     - The solver starts from a lead on the stable side, and stability is
       judged by the startup transient, not by the AC peak.
     - startup at every corner
     - fixed in design/bank_solver.py
   * - D3
     - comp_loop broke the offset loop inside cfoa_core, which has no such
       node once the core is drawn and extracted.
     - moderate
     - VINT and VCTL are ports of cfoa_core, tied in the top; comp_loop runs
       a probed copy of the top written by the same generator.
     - comp_loop at every corner
     - fixed: 58 to 73 deg on the extracted core
   * - D4
     - When U2's unity-gain measure failed, comp_loop printed U1's margin a
       second time, because a failed measure keeps its old value.
     - moderate
     - The deck clears its figures before U2's.
     - comp_loop at the crossings
     - fixed
   * - D5
     - A lead of about 40 deg across the trimmed Rb (Cc 4.2 pF) is the same
       at every code, while the drawn core's lag grows with frequency, so Q
       ran from 2.3 at code 0 to 18 at code 15 at tt, and the peak gain
       after trim from -6 to +22 dB. F11's case assumed a lead near 6 deg.
     - serious
     - The lead is an rppd in series with C1 at its VSS end, which grows
       with frequency like the lag and moves with the RC corner in the
       direction of the MOS corner. This reverses F11's fix for a lead of
       this size.
     - trim and trim_range at every corner; bank_solver.py --check
     - open: peak gain after trim -3.3 to +6.2 dB, high at ss_cold
       (peak_gain)
   * - D6
     - After trim at 27 C and 3.3 V, f0 fell 8 % at 85 C and 3.0 V and rose
       4.5 % at -20 C and 3.6 V on the extracted core. VCM at 0.45 VDD moved
       the cores' level-shifter sinks and steering with the supply, and a
       bias that followed the gm servo only by half let the Z mirror gains
       fall with temperature.
     - serious
     - vcm_gen tied to VSS (20 uA from IREF into 67 kohm), every core bias
       servo-scaled in full, and the trim aimed at 71.0 MHz because the
       drift that is left is one-sided.
     - trim at every corner (f0_after_trim); design/drift_scan.py
     - fixed: at most 4.92 % (ss_cold, 85 C, 3.0 V); the peak gain moved
       to -3.3 dB at 85 C and 3.0 V
   * - D7
     - With vcm_gen fed from IREF alone into 64 kohm, VCM followed the rppd
       corner down to 1.14 V at ff_hot, where the level-shifter sinks leave
       saturation, and the trim range's high end fell to 19.2 %.
     - moderate
     - VCM set 4 % higher (67 kohm). A servo-fed half of IB4 held VCM over
       the rppd corners but raised it at 85 C and broke ss_cold.
     - trim_range at every corner
     - fixed: trim_high 20.56 % at ff_hot

Review of the third revision
----------------------------

The third revision (dynamic range, offset null, trim law, C10 to C18) was
reviewed by reading. Its findings are listed with the runs that cover them,
on 2026-12-24 and 2026-12-25 and named in doc/design_notes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F12
     - The IM3 budget added the stages' products as powers, and held the X
       peak to 2 Iq at tt only.
     - serious
     - Sum by amplitude; each core at -48.5 dBc; X peak within 1.7 Iq at the
       least-current corner.
     - design/dynamic_range.py (dynamic_range.md); design/cfoa_im3.sp
       (cfoa.md); im3 at every corner
     - open: IM3 of Iz is -46 dBc at a 0.71 mA peak, but the loop carries
       each core's products about 20 log Q higher, so the model's best
       point that meets noise gives -33 to -38 dBc; im3 is listed
   * - F13
     - The trim range, step and span contradicted each other.
     - serious
     - Series and shunt laws whose log-slopes cancel.
     - design/ideal_banks.py (1.036 to 1.040 of the geometric step);
       trim_range at the three corners (trim.md)
     - open: range -20.26/+22.02 %, step 3.13 to 3.22 %; trim_step is
       listed
   * - F14
     - The f0 budget left out the sinks' headroom at 85 C and 3.0 V.
     - serious
     - Aim at the centre of the measured drift; VCM held over the RC
       corners.
     - design/drift_scan.py on the extracted core (filter.md); trim at
       every corner; design/cfoa_headroom.sp at 85 C and 3.0 V (cfoa.md)
     - met: f0_after_trim 4.40 % at ff_hot, 85 C, 3.0 V with the aim at
       71.2 MHz; the sinks keep 0.06 to 0.13 V, so the aim stays off 70 MHz
   * - F15
     - The peak-gain budget held only temperature and supply, understated
       C11's lag and left the lead untrimmed.
     - serious
     - Gate-current return capacitor; lead on the trimmed code; separate
       budget lines.
     - design/cfoa_ac.sp (U1 Iz/Ix -1.7 deg with CGR, cfoa.md); the lead on
       trimmed banks, tried twice (trim.md); trim gain_db at every corner
     - open: peak gain -1.81 to +4.15 dB; the trimmed lead ran Q
       from 2.5 to 45 over the codes and was not kept; peak_gain is listed
   * - F16
     - Replica drains on the rails break the 1 mV residual.
     - serious
     - Replica drains on scaled dummy mirror inputs.
     - offset_mean at the three corners (project rows) and at the ten
       crossings, extracted core (crossings.md)
     - met: -0.04 to +0.21 mV at the three corners, -0.29 to +0.94 mV at
       the crossings
   * - F17
     - Topology B was offered for the windows without counting U2's Y.
     - moderate
     - B only at G of 1.5 or less or with a wider window.
     - design/dynamic_range.py (Y and Z columns); design/cfoa_headroom.sp
       at ss_cold with Y at VCM plus and minus 0.25 V
     - topology A chosen; the low side of the Y window is still about
       0.15 V short at ss_cold (cfoa.md)
   * - F18
     - The noise and IM3 lines assumed different R1 and Iq1.
     - moderate
     - Both budgeted at one R1 and Iq.
     - design/dynamic_range.py at R1 = 700 ohm and 0.35 mA; noise at every
       corner
     - met: noise 26.1 nV/rtHz at ff_hot, 85 C
   * - F19
     - The settling budget used a VCM settling of 0.5 us.
     - moderate
     - Budget from the measured VCM settling.
     - startup at the three corners; startup at fs and fs_cold on the
       schematic (cfoa.md)
     - met: offset_settle 1.60 us at ss_cold; 1.15 to 1.19 us at fs and
       fs_cold before CIN; ss_cold_3v6 waits for make crossings
   * - F20
     - IN's DC level set U1's common mode, untested when coupled.
     - serious
     - CIN on chip; VCM from a servo-fed diode.
     - trim_coupled at the three corners (filter.md)
     - met: 4.40 % at ff_hot, 85 C, 3.0 V
   * - F21
     - Peak gain at ff_hot, 85 C, 3.6 V fell to -1.50 dB with CIN.
     - moderate
     - out_buf divider top 296 ohm, 0.05 dB louder outside the loop.
     - trim at the three corners and crossings (row peak_gain_ff_hot,
       filter.md)
     - met: -1.45 dB; ff_hot -1.45 to +1.45 dB
