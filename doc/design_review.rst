Design review
=============

The plan was reviewed twice before and during the first cut. Each case below held for the plan as it then stood. The table gives the failing case, its severity, the change made or the reason for none, and the run that covers it. Results of those runs are in ``doc/review.md``.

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
     - pending until the core is drawn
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
     - Icarus case after DONE; logic bench of the third cut
