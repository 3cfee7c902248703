Design review
=============

The plan was reviewed twice before and during the first cut, and the first cut and the revised plan were reviewed again before the second. The third cut and the plan for the operating range were reviewed before the fourth (S1 to S8, W1 to W5). Each case below held for the plan as it then stood. The table gives the failing case, its severity, the change made or the reason for none, and the run that covers it. Results of those runs are in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, L1
     - The stack's levels did not fit: a long PMOS shunt needs 1.27 V and VT passed VDDA, and the SSF window was short at ff_hot.
     - high
     - Long NMOS shunt, wide weak-inversion FVF shunt in its own n-well, levels set from kit figures with ss_cold at 1.62 V as the binding case.
     - dc bench at every corner, goals of 3 UT on every window and 10 mV of VT headroom
   * - O-extra
     - A fixed VIN cannot centre the SSF, whose output moves with VGS(M1) by 0.14 V over the corners.
     - high
     - VCM output from a copy of the input follower, followed by the preamplifier.
     - every analog bench drives VIN from VCM through 100 kOhm
   * - O2, L2
     - Three current-setting devices in series drove VM or VT to a rail on a 2 % mismatch.
     - high
     - The DAC leg alone sets the current, the amplifier holds VT through the sink's gate, the SSF sources are a common-gate pair.
     - dc bench, hold bench (VT and VM over 100 ms), mismatch runs of the second cut
   * - O3
     - Body effect left out of H(s) put the cutoff near 300 Hz.
     - medium
     - H(s) with n, capacitor ratios taken from transistor .ac runs.
     - sections bench at tt, ω0 and Q beside the formula
   * - B3
     - Start-up charged about 150 pF through 3 nA, 10 to 40 ms against 9.5 ms.
     - high
     - Injection into VT and X_S until the amplifier and a copy of M2 see the branch current.
     - startup bench, 10 us and 5 ms ramps, every corner
   * - O5, L3, B4
     - The search started before the DAC gate line settled and kept the MSB.
     - high
     - Drain-switched legs, a gate-line kick, 80 cycles of settling, the oscillator on the branch's own leg.
     - cal bench from supply, EN and RSTN together; cal_early_en record with EN 20 ms early; osc_sweep record
   * - L3
     - The three-cycle stop wait broke for an oscillator below 33 kHz.
     - medium
     - Handshake with an acknowledge, a stalled oscillator read as count 0.
     - Icarus cases at 20 kHz, stopped low and stopped high
   * - O4, L5, B1
     - The tracking budget did not close for every one of 30 samples.
     - high
     - Systematic plus 3.2 sigma budget, ω0-setting devices in weak inversion, oscillator on the branch's own leg.
     - tracking row (30 samples at ss_cold), track_ends record at codes 0 and 31
   * - L4, B2
     - A span of 2:1 around code 13 did not cover the untrimmed spread.
     - medium
     - 28 fixed units and 5 binary bits, 0.68 to 1.44 of nominal.
     - dac_sweep bench, goals on I(0)/I(13) and I(31)/I(13)
   * - B5
     - The whole-IP calibration might not fit CI.
     - high
     - Cal bench timed at tt and ss_cold, faults aimed at short benches.
     - CPU times and CI wall time in the README
   * - B-extra
     - A drawn core needs locked limits of kind analog.
     - medium
     - Locked file written before the layout lands.
     - signoff/orrbq_core.toml, of kind analog, with DRC, LVS, extraction and the core_noise row
   * - R2-1
     - An oscillator with one NMOS ramp and one PMOS ramp sees each pair's offset to first order, 4.5 % at 3.2 sigma.
     - high
     - One PMOS pair serves both ramps with V_D reversed between them by a chopper, so its offset and its mirror's mismatch cancel to first order.
     - tracking row, 30 samples at ss_cold
   * - R2-2
     - No row tested the hand-over after calibration, where the branch restarts from discharged nodes.
     - high
     - Level-sensitive start-up injectors, armed again whenever the branch is starved.
     - cal bench settling time from DONE, goal of 9.5 ms
   * - R2-3
     - The SSF sources needed a gate below VSSA at ss_cold.
     - high
     - Gates at VSSA with W/L 20, so VM sits 3 UT or more above X_S at ff_hot, and the FVF shunt widened to W/L 1000 for headroom.
     - dc bench at every corner
   * - R2-4
     - Raising EN again without a reset could leave the filter at code 13.
     - medium
     - EN low clears DONE, and a synchronised rise of EN with RSTN high runs the whole step table again.
     - Icarus case after DONE; logic bench with EN low and high again after DONE
   * - R1
     - THD of -22 dB at 175 mVpp and 50 Hz, set by the Butterworth alignment: the low-Q section's follower swings by (1 - H) of the input.
     - high
     - Sections realigned so that the NMOS and PMOS second harmonics cancel (SSF Q 1.02, FVF Q 0.78, equal f0), SSF follower at W 0.5 L 20 for a lower gm/ID, X_S injector reference below the signal swing.
     - thd bench at every corner, THD, HD2 and HD3 printed apart
   * - R2, V3
     - The SSF's I1:I2 split (P1 and P2 of 18 um2) alone gives 4.4 % of cutoff at 3.2 sigma.
     - high
     - P1 and P2 of 1024 um2 each, drawn ABBA.
     - filter_ac bench, 300 samples at ss_cold; tracking row
   * - R3
     - The oscillator stalls in 10 of 30 samples, its five-stage comparator's offset reaching the ramp span.
     - high
     - Oscillator rebuilt: chopped PMOS replica pair on I_F, one continuous-time comparator of two stages with a Schmitt trigger and no latch, ramp span and V_D from one ladder. The chopper leaves about 0.6 %/mV of the pair's offset in f_OSC, so the pair has 45 um2 a device (W 3 L 15 um).
     - tracking row, 30 samples at ss_cold
   * - R4
     - Tracking drifts to -12 % at code 31 at ss_cold, the replica pair in deep weak inversion.
     - medium
     - Replica pair at the FVF follower's I/(W/L), body at its tail. Open: three replica sizes, one with a chopped fast mirror, left codes 0 and 31 3.6 to 6.5 % under code 16 at ss_cold, and without the mirror's lag the PMOS replica drifts against the filter over process and temperature (doc/failures.md).
     - track_ends record at codes 0 and 31; crossings record
   * - R5
     - Start-up takes 10.8 ms at ss_cold.
     - high
     - The supply ramp leaves X_F near VT with the shunt M4 off. A copy of M4 from the replica top (PFD) against 50 pA detects it, and MFS with MFK then pull about 50 nA from X_F. The VT amplifier lost its degeneration diodes, which took the VT loop's time constant from about 5 ms to about 1 ms (doc/failures.md).
     - startup row at every corner
   * - R6
     - Supply current after DONE is 76 nA at ff_hot against 12.9 nA at tt.
     - medium
     - The powered-down oscillator leaked 64 nA through L 0.15 logic. The rebuilt oscillator uses L 0.5 logic.
     - supply bench by block at the three corners
   * - R7
     - The xschem schematics were written by a program.
     - medium
     - Generator and its sources removed, the .sch files are the sources.
     - read at review
   * - R8
     - The cal bench takes 13 to 16 CPU minutes a corner against 10.
     - medium
     - Open. The 50 ns step limit sets nine tenths of the time points and the cost is the whole IP evaluated at each. A paced step saved 4 %, looser tolerances at most 21 % within 0.4 % of f_OSC, and lighter oscillators nothing (doc/failures.md).
     - cal bench's cpu_minutes in the README
   * - R9
     - Noise margin at ff_hot is 10 %.
     - low
     - CT doubled to 40 pF after the realignment raised the VT amplifier's contribution.
     - noise row at every corner
   * - V1
     - Equal sections leave a quarter of the NMOS second harmonic.
     - high
     - a_P / a_N set from transistor runs, as R1.
     - thd bench at every corner
   * - V2
     - At Q 0.8 the stopband has no margin at the trim edge.
     - medium
     - Alignment of R1. Of the first cut's 3.1 dB over the ideal 48.3 dB, about 1.3 dB came from VT, which returns the FVF's C2 and was held by only 20 pF. The rest was not traced.
     - stopband row at every corner; crossings record
   * - V4
     - A 28-unit fixed leg spans only 0.72 to 1.34 of cutoff with moderate-inversion followers.
     - medium
     - Fixed leg of 24 units, I_LSB = I_F / 37.
     - dac_sweep rows trim_low and trim_high; crossings record
   * - V5
     - A moderate-inversion M3 empties M4's window at ff_hot.
     - medium
     - M3 was not moved (see R1), so M4 kept its size.
     - dc bench at every corner and over 30 mismatch samples at ss_cold and ff_hot
   * - S1
     - The extraction counts the metal4 cover over the metal3 plate of every MIM unit as a parasitic beside the device (one 30 um unit: 79 fF beside 1.82 pF), and C_OSC, a schematic capacitor, was centred against the filter's extracted capacitors, so the calibrated cutoff on silicon would sit about 4.3 % high.
     - high
     - Shown with one unit extracted alone (make mim-unit). C_OSC drawn from 22 um units in the filter arrays' style is part of the new oscillator, which is not in the design yet.
     - make mim-unit; the track bench on the drawn oscillator
   * - S2
     - The oscillator does not follow the filter between the corners (+6.9 % at ff, 1.98 V, 0 C, -9.7 % at fs, 1.62 V, 70 C).
     - high
     - Open. A two-type current-reuse replica with V_D from a PTAT ladder was tried three times, chopped at its gates, at its drains, and at its drains with a faster comparator, and none meets the period budget (doc/failures.md). The last, set to 65 kHz, drawn and run in the whole IP, tracks the filter without mismatch but stalls in half the mismatch samples at ss_cold, and its drain chopping leaves the replica's offsets in to first order. The third cut's oscillator stays.
     - track bench at the ten corners, osc_scale, cal bench at ss_hot and ff_cold
   * - S3
     - The branch is dead at sf, 1.62 V, 0 C and short at fs, 1.62 V, 70 C.
     - high
     - Open, for the fifth cut.
     - dc, startup and noise benches at sf_cold and fs_hot
   * - S4
     - VCM spans 0.278 V over the three corners against 0.55 to 0.80 V.
     - medium
     - Open, for the fifth cut.
     - dc bench at the ten corners
   * - S5
     - The tracking row reads the oscillator before it settles.
     - medium
     - The track bench starts from the filter's operating point, raises OSC_EN at 10 us and measures f_OSC over 1.0 to 2.0 ms after it, with a 20 ns step.
     - tracking row; osc_settle_pct printed by the track bench
   * - S6
     - The cal bench takes 21 to 22.5 CPU minutes a corner against 10.
     - medium
     - Open, for the fifth cut.
     - cal bench's cpu_minutes, CI's wall time
   * - S7
     - The trimmed cutoff is centred 1 % high.
     - low
     - Open. The centring waits for the new oscillator, whose C_OSC sets it.
     - make yield
   * - S8
     - The sign-off table says "met on the schematic" for rows run on the extracted core.
     - low
     - Checked: the run folder's netlists are the extracted ones, so the label is the command's. Kept as a 'tool:' row in signoff/pending.
     - none
   * - W1
     - Small MIM units do not follow the filter's capacitor corner (a 3.12 um unit moves about ±19 % against ±12 %).
     - high
     - Both candidate oscillators use units of 22 um with static replica gates. Not in the design yet.
     - track bench at ss_plow and ff_phigh, osc_scale
   * - W2
     - The measured temperature drift is the pair's compression, x / tanh x with x near 0.77.
     - high
     - V_D from a PTAT current through the ladder keeps x near 0.3 in both candidates. Not in the design yet.
     - track bench at tt at 0 and 70 C, at ss_hot and ff_cold
   * - W3
     - Alternating N and P ramps would need I_F folded through an NMOS mirror, whose gain error enters the ratio.
     - high
     - Both candidates are current-reuse stacks.
     - tracking row
   * - W4
     - The background mode as written neither cancels the leg mismatch nor fits the budget.
     - high
     - Open, for the mode's own cut.
     - the mode's model run over a temperature ramp
   * - W5
     - The budgets did not add up (non-gm/C share, n_N's fourth root, the cal bench's step).
     - medium
     - Tracking is budgeted as ±0.7 % systematic and 0.4 % random (1 sigma). The non-gm/C share is measured by doubling C_OSC: 13.4 % at tt for the gate-chopped candidate, 2.9 % for the drain-chopped one and 1.06 to 1.26 % for it with a faster comparator, against 0.5 %.
     - osc_scale, tracking row, cal bench's cpu_minutes
