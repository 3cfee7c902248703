# Design failures

Each entry gives what failed, the run that showed it, the cause and the fix. Figures come from schematic simulations through `signoff sim signoff/orrbq.toml BENCH --corner CORNER`.

## FVF quality factor 0.70 instead of 1.31

The first .ac of the core at tt gave Q = 0.70 for the FVF section against sqrt(C2/C1) = 1.31. The follower M3 was W/L 1/4 with L = 20 um and needed VSG = 0.90 V, which left the shunt M4 only 42 mV of VSD, so M4 sat in its triode region and loaded the output. M3 was widened and shortened until the dc bench showed at least 3 UT on both sides of the FVF window at every corner (M3 W/L 0.67, M4 W/L 1000).

## Sink left with 20 mV of VDS

The replica device PR2 was sized at 45 times the density of the SSF sources to give the sink 0.13 V of VDS, but at W 0.42 um and L 1 um its short and narrow channel cut that to 20 mV (dc bench, tt). PR2 is now W 0.42 um, L 16 um, which gives 3.3 to 5.3 UT over the three corners.

## VT loop with a second stable state at ss_cold

At ss_cold, 1.62 V and 0 C, the dc bench found VT 66 mV above its reference and a loop gain of 6 dB. The VT input MA2 had its drain on a PMOS diode of W/L 0.5, whose VSG of 0.79 V left MA2 in its triode region once VT was high, so a high VT starved the sink and held itself. Two degeneration diodes per side had also pulled the tail below saturation. The input pair is now W/L 0.5 so its sources sit lower, the output mirror is W/L 20 so AO sits higher, and one diode per side remains. VT now lands within 6 mV of its reference at every corner.

## DAC non-monotonic at the major carries

The dac_sweep bench at tt gave 0.21 nA for bit 0 and 0.035 nA for the step from code 1 to code 2, with steps down at codes 4, 8, 12, 16, 20, 24 and 28. The unit legs, the diode and the fixed leg had different widths, and the kit's models are binned by width, so devices meant to match fell in different bins with thresholds tens of millivolts apart. Every device of the mirror is now built from 2 um fingers, after which the steps agree within 5 % at tt and 16 % at ff_hot, and the span is 0.682 to 1.439 of code 13 at all three corners (dac_sweep bench).

## VCM filter held by leakage

A pseudo-resistor of two diode-connected PMOS and a 20 pF capacitor was put between the VCM generator and the VCM pin to filter its noise below 0.1 Hz. At ss_cold the pseudo-resistor conducted 1e-19 A at 0.38 V, so VCM settled where junction leakage and the simulator's gmin put it (0.40 V against 0.77 V). A resistance that leakage does not dominate cannot be made with the kit's devices at this corner, so the filter was removed. The VCM generator now runs at 2 nA with larger devices, which took the integrated noise from 63 uV to 47 uV at tt.

## Start-up of 22 ms

The startup bench gave 22 ms for both supply ramps and 21 ms after the hand-over, against 9.5 ms. At 3 nA the SSF capacitors charge for about 10 ms, and VM stays low until VT reaches its reference because the VT amplifier holds the sink off. Two start-up injectors now work from the DAC's gate line: one feeds VT while the amplifier's output current is below 0.2 nA, and one feeds X_S while a copy of M2 carries less than about 80 % of its current. Both are off once the branch has settled.

## THD of -23 dB

The thd bench gives -23.2 dB at tt, -22.3 dB at ss_cold and -24.3 dB at ff_hot, against -40 dB (signoff run of the first cut). The second harmonic comes from the SSF (4.5 mV of 65 mV at O_S, ff_hot). In both sections the follower carries its bias less the current of C1, and for a weak-inversion follower that current is a fraction m = (v/UT)(f/f0)/Q of its bias, 0.9 for the SSF with Q = 0.54 at 50 Hz and 175 mVpp. The follower's VGS then moves as ln(1 + m sin), which puts the second harmonic near m/4 of the VGS swing. This is not fixed in this cut. A lower gm/I in the followers (degeneration or moderate inversion) lowers m in proportion, and the row stays pending.

## Gate line parked at VDDA after the supply ramp

With the injectors in place the startup bench still gave 13.9 ms at tt. The DAC's gate line couples to VDDA through about 15 pF of gate capacitance, so it rose with the supply and left every leg off, and the 2 nA of IREF took 1.5 to 2 ms to pull it down far enough for any leg to conduct. A 20 pF capacitor from the gate line to VSSA now holds it low during the ramp, so the diode settles it from below, where it is fast. A 40 pF capacitor gave 9.4 ms at ss_cold but slowed the gate line's final settling to about 4 ms after the kick, longer than the 80 cycles that the logic waits before bit 4, so 20 pF was kept (startup bench: 5.6 ms at tt, 10.7 ms at ss_cold, 7.0 ms at ff_hot, before the final run).

## No valid model for the start-up sense device at ss

The startup bench aborted at ss_cold at its first time point. The kit's ss model bin for nfet W 0.42 um, L 20 um has a negative Pclm, which ngspice treats as fatal. The sense device is now four nfet of W 1 um and L 19 um in series, the size of M2, which the dc bench had already run at every corner.

## Logic never reset in the whole-IP bench

The first cal run at tt left every logic output low and DONE never rose. RSTN rose with the supply before the first clock edge, and in the simulation the asynchronous reset acts only on an edge of RSTN or of the clock, so no flip-flop was ever reset. The bench now holds RSTN low until the supply has reached its level and starts the clock 1 us into the ramp, as the SoC's clock and power-on reset would.

## Whole-IP calibration at 14 CPU minutes

The cal bench at tt took 14.5 CPU minutes (ngspice, this machine), against a budget of 10. The oscillator alone costs about 36 s a simulated millisecond, because its comparator needs steps of 200 ns or less and a tight truncation error (trtol 1) to switch once per crossing, and the rest of the IP about doubles that. The oscillator's comparator has five gain stages and a Schmitt trigger, and each adds fast nodes. The budget is missed in this cut and stays recorded in the README.

## Oscillator stalls under mismatch

The track bench with 30 mismatch samples at ss_cold (signoff run of the first cut) gave no oscillation after 2.5 ms in 10 samples, and ratio errors from -10.5 % to +59.8 % in the other 20, against 2.5 %. At the corners without mismatch the same oscillator runs within 5 % of its design frequency, and the whole-IP calibration at tt, ss_cold and ff_hot ends within 2.5 % of 250 Hz. The comparator is a chain of five diode-loaded stages with a Schmitt trigger and a start-up latch, and offsets along the chain can hold it on one side. This is not fixed in this cut, and the tracking row stays pending.

## Two windows short at ff_hot after the sink resizing

Moving the sink to six 1 um fingers raised its VDS, and with it X_F, so the dc bench gave 2.8 UT across the FVF follower M3 and 2.97 UT across the SSF source P1 at ff_hot. M3 is now W/L 0.4 and the SSF sources W/L 18, which gives at least 3.03 UT on every window at the three corners.

## Noise of 68 to 89 uV after the realignment

With the sections realigned and CT at 11 units, the noise bench gave 68 to 89 uV (schematic, ff_hot and ss_cold), and 150 uV with CT halved. Ranking the device contributions of .noise put the VT amplifier's devices (PA1, PA2, MT, MTD, MD) first. The sink's current noise charges VT, and VT reaches VOUT through the FVF's C2, a path the new alignment strengthens. CT is now 22 units (40 pF), which gives 51.1, 53.7 and 56.6 uV at tt, ss_cold and ff_hot.

## THD of -40 dB at code 13 and -35 dB at code 11

After the realignment the thd bench gave -40.0 dB at tt and -35.2 dB at code 11. X_S swings 16 mV with the signal, and the X_S start-up injector compared the sense current with a 0.82 nA reference that lay inside the sense current's swing, so the injector switched on at the signal troughs, most at low codes. The reference PSR is now 3 units (0.35 nA), which gives -43.2 dB at code 11 and -43.3 dB at the found code at tt.

## M2 window of 2.87 UT at ff_hot after M1 moved

M1 at W 0.5 L 20 raised its VGS, which lowered O_S and left M2 2.87 UT at ff_hot (dc bench). MC2 of the VCM generator is now W 36, which raises VCM and O_S and gives 3.28 UT.

## Follower gm/ID lowered by 16.5 % only

The kit's nfet bins stop at L 20.2 um, and W 0.42 at L 20 has no valid ss model, so one device cannot take M1 below gm/ID 22.7 /V at 2.25 nA (16.5 % under the first cut). The kit's pfet stays near 17 /V over W 0.42 to 6 um and L 15 to 20 um, so M3 was not changed. THD still meets -40 dB at every corner through the HD2 balance. A further cut needs series followers.

## Oscillator comparator with an NMOS input

The first rebuild had an NMOS input pair whose tail sat at 60 mV, so at start-up it tripped only at 1.3 V. The input is now a PMOS pair, at L 0.15 so that its VSG (0.69 V at ss_cold) leaves the tail headroom.

## Oscillator threshold dragged by kick-back

The comparator's input capacitance pulled TH and the pair's gates along with the ramp through the high-impedance ladder taps, which gave delays of 400 to 800 ns. VH and VL now have 0.8 pF of MIM each.

## Oscillator replica kicking C_OSC

The replica pair at W 3 L 15 moved C_OSC by about 11 mV at every swap through its drain charge. It is now W 1.5 L 7.5 at the same I/(W/L), and the kick is about 4 mV.

## Oscillator double switching

A plain inverter after the comparator toggled twice when the swap's charge kicked TH, which gave a 6 % spread of f_OSC over 30 samples at tt (track bench). A Schmitt trigger and 200 fF on TH removed it.

## Oscillator spread from its bias mirrors

With the bias diode at W 0.5 L 1, V_D ranged from 53 to 115 mV over mismatch and f_OSC spread by 10 % at ss_cold. The mirrors are now L 8 and L 4, and the spread of f_OSC at a fixed current is -2.6 to +0.2 %.

## Oscillator leaking 64 nA at ff_hot

The supply bench gave 63.8 nA into the powered-down first-cut oscillator at ff_hot against 0.87 nA at tt, nearly all of the 76 nA that the cal bench measured after DONE. Its logic used L 0.15 devices, one of which alone leaked 47 nA at ff_hot. The rebuilt oscillator uses L 0.5 logic and leaks 114 pA at ff_hot.

## C_OSC sized for the first cut's branch current

The rebuilt oscillator was sized for I_F of 3 nA, and the realigned filter runs at 4.6 nA, so the cal bench found code 1 and 170.5 Hz at tt. The oscillator's tail is I_F, so it ran 45 % fast. C_OSC is now nine units of 3.2 um, set with the track bench on the extracted core at tt. About 84 fF of the node's capacitance does not scale with the unit count, so the count alone could not be scaled with the current.

## MIM spacing and a floating substrate in the first layout

The first DRC of orrbq_ssf found metal3 tracks 1.2 um from the MIM plates against 1.34 um (capm.11), and a body line 0.14 um from a via2 pad (met2.2). The row gaps are now 4 um and the body line moved. The first extraction of orrbq_fvf put its parasitics on a floating substrate node, since a cell of PMOS devices had no substrate tie, so every drawn cell now has a VSSA tie.

## Start-up of 12.75 ms at ss_cold on the extracted core

On the extracted core the startup bench gave 12.75 ms at ss_cold after the 10 us ramp and 11.62 ms after the 5 ms ramp, and the cal bench 11.40 ms after the hand-over, against 9.5 ms. During the ramp the DAC's gate line starts low, so its legs pour current into VT before the sink conducts, and C2 and C1 carry O_F and X_F up with VT to within 60 mV of VDDA. The shunt M4 is then off, and X_F came down only through the sink near its bias, about 80 mV/ms onto 70 pF. The VT loop's own settling was slow as well: the degenerated pair gave about 4 nS, 32 nS through the 8:1 sink mirror, onto the 170 pF that VT and X_F carry together, a time constant near 5 ms. Three changes were simulated on copies of the signoff decks with the extracted netlist edited:

- A detector from VT (a copy of M4 at W/L 120 with 50 pA from a mirror, an inverter and a 50 nA pull-down on X_F) gave 8.14 and 10.0 ms, and drew its 50 pA from VT past both biquads, 1 % of I_F.
- The same detector with the degeneration diodes removed gave 8.88 and 8.00 ms, and removing the diodes alone gave 14.1 ms.
- The detector's copy of M4 moved to the replica top IREP, with its inverter also on IREP, oscillated after the 5 ms ramp: the inverter's crowbar current loaded IREP's 1 nA, which lowered the reference and fired the detector again.

The design keeps the third form with the inverter on VT, whose level FD reaches, and the copy at W 240 so that it still holds FD high at code 31 at ss_cold, where VT sits 70 mV above IREP. The degeneration diodes are gone, which also halves VT's offset above IREP at high codes (VT headroom at ss_cold from 14.5 to 44.5 mV). Without them VT sat 14 mV lower at ff_hot and M4's window fell to 3.00 UT, so the replica PR1 went from six 20 um fingers to four, which leaves 3.51 UT for M4 at ff_hot and 24.3 mV of VT headroom at ss_cold. The startup row then gave 5.05, 8.39 and 5.23 ms at tt, ss_cold and ff_hot, and the hand-over 7.09, 7.43 and 6.26 ms (signoff run of commit 9de5ab3).

## Tracking under mismatch after the start-up changes

With the start-up changes, VT's headroom at ss_cold rose from 14.5 to 44.5 mV, and the DAC leg no longer left saturation at high codes: the filter's own search at ss_cold ended at code 18 instead of 31, and over the 30 samples of the tracking row the cutoff's sigma fell from 2.06 % to 0.70 %. The filter now ran about 2 % faster at a given code against the oscillator, so the calibration ended at 254 to 257 Hz at the three corners (signoff run of the working tree before the C_OSC change). C_OSC went from units of 3.2 um to 3.15 um, after which the 30 samples at ss_cold gave a mean error of -0.31 % and a sigma of 1.73 %, two samples outside 2.5 % (-2.74 % and +7.11 %), and f_OSC's sigma 1.75 %. Sample 1 alone ran 8.3 % slow. The chopper leaves about 0.6 %/mV of the replica pair's offset in f_OSC (the first cut's chopper check), and the pair was W 1.5 L 7.5 um. Rerunning sample 1's deck with the pair at W 3 L 15 um moved its error from -8.3 % to -3.2 % of the nominal f_OSC, and the larger drain and swap charge slowed the nominal by 15 %, which seven units of 3.12 um in C_OSC take back (track decks without mismatch at the three corners). The tracking row then gave -1.47 to +1.83 % over the 30 samples, sigma 0.69 %, with f_OSC's sigma at 0.90 % (signoff run of commit 9de5ab3).

## Calibration bench CPU with a paced time step

The cal bench holds the 50 ns step for the whole 33.6 ms, though the oscillator runs only from about 2.6 ms to DONE at 13.05 ms. ngspice cannot change the step limit during a transient, so a paced node was tried in place of it: a 1 nF capacitor on a 2 MHz sine gated by OSC_EN, whose truncation error holds the step near 30 ns while the oscillator runs and releases it after DONE. At 1.3 MHz the oscillator ran 0.95 % fast, since its own edges then took steps up to 102 ns; at 2 MHz it ran 0.11 % fast. The whole cal bench at ss_cold took 16.2 CPU minutes against 16.8 with the fixed step, because the oscillator's 10.5 ms then cost more than the 20 ms after DONE saved. It was not kept, and the row stays open.

## Tracking at the passive corners

Tracking at code 16 missed 2.5 % at ss_plow (+4.6 %) and ff_phigh (-6.0 %) in `make crossings`. The track bench at ss, 1.62 V and 0 C with the resistors and capacitors set apart gave -0.82 % with the resistors low and the capacitors high, and +5.05 % with the resistors high and the capacitors low, so the capacitor corner does it. Between the two the cutoff rose 24.6 % and f_OSC only 17.6 % (72,007 Hz against 61,221 Hz). The oscillator's period is not all C_OSC over gm. The mirror MLA and MLB (W 2 L 8 um) must move its gate each time the chopper swaps the pair's currents, and that lag scales with gate capacitance and not with the MIM corner. Removing it (the first change below) raised f_OSC by 28 to 34 %, so it is about a quarter of the period.

Three changes were simulated on copies of the track bench's decks (`signoff sim` of commit 28f146d with `--samples 0`, extracted core, oscillator on its schematic with the devices edited in the deck):

- The mirror at W 1 L 1 um made f_OSC follow 95 % of the cutoff's move between the two capacitor corners. Its gain error would enter f_OSC to first order, so it was not run under mismatch.
- The same mirror chopped with the pair by Q (four W 0.42 L 0.15 um switches) and C_OSC of ten units gave +0.15 % and -0.50 % at the two capacitor corners, but -2.12 % at tt, +0.20 % at ss_cold and -7.57 % at ff_hot.
- The chopped mirror with 200 fF of MIM on DA, so that its lag follows the MIM corner too, left 0.05 % between the capacitor corners, and ff_hot 6.7 % under ss_cold.

The mirror's lag is what balanced tt, ss_cold and ff_hot. It follows the NMOS gm of the mirror, while the ramp follows the PMOS pair, and the cutoff follows the geometric mean of the NMOS and PMOS followers. Without the lag the PMOS replica alone drifts against the filter over process and temperature. The same drift shows in the unchanged design at ss and 70 C (-7.4 %) and ff and 0 C (+6.9 %), against +1.9 % and -4.5 % at tt and 0 C and 70 C, and the cal bench at ff and 0 C ends at 265.3 Hz, above the 262.5 Hz limit (240.3 Hz at ss and 70 C, where the search reaches code 23). A replica that copies both follower types is a change of the oscillator's structure and is left for the next cut. The crossings stay listed.

## Tracking at codes 0 and 31

Without mismatch the track bench at ss_cold gives -4.32, -1.35 and -10.34 % at codes 0, 16 and 31. Over the codes f_OSC rises 2.07 times (as I^0.88) and the cutoff 1.94 times (as I^0.8), because the replica pair (W 3 L 15 um, 11.5 nA a square) sits deeper in weak inversion than the SSF follower. Three replicas were simulated on copies of the track bench's decks, as for the passive corners:

- Pair W 1.5 L 20 um: -6.26, -1.94 and -7.67 % at codes 0, 16 and 31, with -3.17 % at tt and -0.68 % at ff_hot. The span from code 0 to 31 fell from 6.0 % to 1.4 %, and both ends still lie 4 to 6 % under code 16. At code 16 it gave +1.24 % at ff_cold against +6.89 % for the design, but -7.81 % at ss_hot, so the drift of ss over temperature stays.
- Pair W 1 L 20 um: -11.29, -7.39 and -12.80 %. f_OSC rose 6 % against W 1.5 L 20 um, where a denser pair should lower it, so the period depends on more than the pair's gm.
- Pair W 1.5 L 20 um with the chopped W 1 L 1 um mirror and ten units of C_OSC: -4.47, -0.85 and -7.35 %, but -7.23 % at ff_hot.

The ends fall under the middle because the comparator's delay, whose bias does not follow the code, is a smaller part of the period at code 0, and because the replica's inversion level departs from the follower's at code 31. Neither change met 1 %, and each needs the 30-sample run again, so the design keeps the pair at W 3 L 15 um and the row stays open.

## Calibration bench CPU, step count

The track deck at tt (3 ms at the 50 ns step, schematic oscillator) accepts 67,863 time points, 60,000 of which the step limit sets, and spends 93 of its 128 s evaluating devices (`rusage all`). The cost is the whole IP evaluated at each step, not the oscillator's own edges. Two further attempts were measured on that deck:

- Tolerances: reltol 1e-2 took the analysis time from 113 to 89 s and moved f_OSC by +0.38 %. A 100 ns step took 77 s and moved it by +1.17 %. Trapezoidal integration took 127 s (-0.12 %), and a 100 ns step with trtol 0.3 took 147 s (-0.43 %).
- A lighter oscillator: the replica pair at W 1.5 L 20 or W 1 L 20 um took 130 and 131 s of CPU against 132 s, and the chopped mirror 171 s.

No setting saves 40 % while holding f_OSC within 0.1 %, and the oscillator's size does not set the step count. The row stays open with 17.4 to 19.1 CPU minutes a corner. CI's whole run stays near 22 minutes on 8 cores.

## VCM above the preamplifier's range

The dc bench gives VCM 0.808, 0.924 and 0.646 V at tt, ss_cold and ff_hot (extracted core), a span of 0.278 V against the 0.25 V from 0.55 to 0.80 V. VCM is the VGS of the follower's copy MC1 on the VGS of MC2, so it moves with two NMOS thresholds. MC2 at twice its width gave 0.777, 0.896 and 0.611 V and took M2's window at ff_hot from 3.27 to 2.30 UT. A shift cannot close both ends, since the window at ff_hot has 0.27 UT to spare and ss_cold needs 124 mV less. MC2 as one W 1 L 20 um device, nearer moderate inversion where VGS falls less with temperature, narrowed the span to 0.222 V (1.169, 1.073 and 0.946 V at ss_cold, tt and ff_hot), but lifted O_S with it and left M1's window at -2.7 UT at ss_cold. With M2 held at 3 UT, VCM can fall to about 0.75 V at ss_cold and no lower than 0.646 V at ff_hot, and if the follower's own VGS takes about half of today's span (an estimate, not a run), O_S has only about 15 mV to move between the two corners. O_S then needs a reference near 0.23 V that holds within about 8 mV over process and temperature, a new block in the drawn branch, and the item stays listed.

## Model sections simulated alone

The first model took each section's natural frequency and Q from orrbq_ssf and orrbq_fvf alone, biased by ideal sources at the currents and levels of the whole IP's operating point. Its cutoff came out 2.56, 2.28 and 2.70 % above the transistors at codes 0, 16 and 31 at tt (model bench on the extracted core). The cascade of the two sections with the same ideal sources gave 261.2 Hz at code 16, as the model did, against 255.4 Hz for orrbq_analog, and a 100 kOhm source changed nothing. The difference is the stacked branch. The FVF shunt's signal current flows into VT, which has only 40 pF against the FVF's 65 pF capacitors, and the sink carries the current on to the SSF's sources. Each section's response is now taken in place, as V(O_S)/V(VIN) and V(VOUT)/V(O_S) in orrbq_analog, and the model agrees within 0.12 % at tt.

With natural frequency and Q drawn as one log-quadratic curve through codes 0, 16 and 31, codes 8 and 24 were off by +2.71 and -1.89 % at ss_cold, because the cutoff saturates above code 24 there (270.6 Hz at 24, 282.3 Hz at 31). The sections are now simulated at codes 0, 8, 16, 24 and 31, with straight segments in the logarithms between them, and codes 4, 12, 20 and 28 are compared as a check of the segments.

## Oscillator drift from an enabled operating point

A transient whose operating point is solved with OSC_EN already high (the track bench's) starts the oscillator near 185 kHz at tt, and f_OSC at code 16 is still falling through 66.3, 65.5 and 65.1 kHz at 2.25, 2.5 and 2.75 ms. From the filter's operating point with OSC_EN raised at 10 us, f_OSC settles within 0.15 ms to 64.4 to 64.5 kHz and holds there. The track bench measured over 2.5 to 3.0 ms, so its f_OSC read about 1.3 % high at tt and its ratio error about 1.3 % low. The calibration's own start drifts the same way: orrbq_analog at code 16 from a 10 us supply ramp, with OSC_EN and KICK as the logic drives them, overshoots to 160 kHz during the kick and averages about 65.0 kHz over the first counting window (2.56 to 4.51 ms, 126 edges), 0.8 % above the settled value, and reaches it only after about 4 ms (a copy of the track deck at tt, schematic oscillator, extracted core). The model bench uses the second start. The track bench now takes the second start as well and measures f_OSC over 1.0 to 2.0 ms after OSC_EN rises, with a 20 ns step. At tt and 27 C it reads 64,217 Hz there, and the same deck with the 50 ns step of the other oscillator runs reads 64,452 Hz, 0.37 % higher (`signoff sim signoff/orrbq.toml track --corner tt --samples 0 --at temp=27` on the working tree of commit dc661bc, extracted core, oscillator on its schematic).

## Current-reuse replica chopped at its gates

The first form of the fourth cut's oscillator stacked a PMOS pair (W 3 L 15 um each, body at the common source, the density of M3) on an NMOS pair (W 0.5 L 20 um each, body at VSSA, the density of M1) with I_F through both. The drains carried one MIM unit of 22 um each to VSSA, a common-mode loop set the NMOS gates' level, and V_D and the threshold came from one res_high_po ladder driven by a PTAT current (a weak-inversion pair at a density ratio of 8 across fourteen units of the ladder's resistor, so x = V_D / (2 n UT) stays near 0.3 at every temperature). The ramp was reversed by swapping both pairs' gates between the ladder's taps, so that the pairs' offsets cancel to first order, and a four-input comparator with its threshold taps swapped by the same phase cancelled its own.

It oscillated from OSC_EN at 38.9 kHz with 4.6 nA and drew 5.8 uA, but a candidate netlist simulated alone at tt with C_OSC doubled gave a period share of 13.4 % that does not scale with C_OSC, against 0.5 % (15.8 % at 4.7 uA with a slower two-stage comparator). The differential ramp jumps 1.8 mV of its 20 mV span onto the side it was heading at every swap, and adding MOS dummies of the opposite phase on the drains moved that to only 1.5 mV. The jump is the charge stored in the long channels: each replica device carries about 2.3 nA with a transit time of a few hundred nanoseconds, and a swap moves its current by about 30 %, so each drain gets about 1 fC against about 17 fC of ramp charge per half period. The jump does not scale with C_OSC, and the transit time does not follow gm/C over temperature. The comparator's own delay was about 200 ns on top of it.

Swapping at the gates therefore cannot meet the period budget at these currents and channel lengths. The replica's devices must keep their currents through the swap, with the ramp reversed at the drains, and the pair offsets, which then enter f_OSC to first order (about 1 mV of offset against about 20 mV of V_D), must be cancelled by a slower swap that a whole number of periods in every counting window averages. The comparator needs about ten times its speed at the same current. The oscillator of the third cut stays in the design until that form meets osc_scale, and the candidate was not committed.

## Current-reuse replica chopped at its drains

The second form kept the same stacked pairs with static gates and reversed the ramp at the drains. NMOS switches of W 0.84 L 0.15 um with half-size dummies connected the two drains to two MIM units of 22 um (CA and CB, each to VSSA), and the phase swapped them. One PMOS pair compared CA with a threshold switched between two taps of the ladder (11.1 mV apart), so the comparator's offset moves both trip points alike. The PTAT current was cut to 143 nA by a 36-unit resistor, and the common-mode loop drove the NMOS gates through a mirror that takes about 85 % of the ladder's current at balance, so that the rest sets the NMOS gates near their own level. At OSC_EN, CA and CB were held at the lower tap for about 5 us while the ladder and the common-mode loop settled, and the first half period then started at the threshold.

A candidate netlist simulated alone at tt with 4.7 nA into IOSC (not committed, threshold not yet scaled for 64 kHz) ran at 38.6 kHz and was within 0.01 % of its final frequency 0.3 ms after OSC_EN rose, which the gate-chopped form never reached. It drew 5.8 uA. With C_OSC doubled, 2.9 % of the period did not scale, and 2.4 % with every comparator tail doubled. CA overshot each trip point by about 0.14 mV at 0.874 mV/us, so the comparator's five gain stages take about 155 ns to resolve a crossing, and four crossings a period cost 2.4 %. The chopper moved CA by 0.005 to 0.07 mV at each edge. With the comparator replaced by an ideal one (a behavioural source without delay, same netlist otherwise), f_OSC rose by 3.0 % to 39.8 kHz and CA turned within 0.012 mV of each trip point, but the chopper still moved CA by -0.083 mV at the top and +0.020 mV at the bottom, which shortens the period by about 0.47 %. At ss_cold the output toggled twice at some crossings and read as 49.4 kHz with a 79 % share. Each edge of Q kicked TA by 50 to 60 mV for about 2 ns through the threshold switches, and the comparator followed the kick. A 50 fF MIM capacitor on TA removes it without loading CA.

The cause is the comparator. 0.5 % of a 15.6 us period leaves about 20 ns for each crossing, and a continuous-time comparator at about 1.3 uA resolves a ramp of under 1 mV/us in about eight times that. Current alone does not close the gap within the 5 uA budget. The next form keeps the comparator's delay out of the period: a slow loop holds the ramp's measured amplitude to the ladder's step and moves the trip points, so that the delay only shifts where the comparator trips. The chopper's kicks at the two edges must also be brought to the same sign and size, so that they cancel over a period. The third cut's oscillator stays in the design.

## Faster comparator for the drain-chopped replica

The third attempt at the period budget kept the drain-chopped stack and rebuilt its comparator: four gain stages of diode and cross-coupled loads (gain 3 to 6 each) with near-minimum devices at L 0.2 to 0.25 um, the larger tails on the last stage, the three-mirror output, 50 fF on TA, and the PB reference cut to about 150 nA. A candidate netlist simulated alone (not committed, threshold still set for about 38 kHz) gave the following, with the comparator's fixed delay taken from ramps at two slopes on its own testbench.

| Corner | Period share not scaling with C_OSC | Comparator current | Oscillator current |
|---|---|---|---|
| tt | 1.07 % | 2.25 uA | 3.05 uA |
| ss_cold | 1.06 % | 1.9 uA | 2.62 uA |
| ff_hot | 1.26 % | 2.72 uA | 3.68 uA |

The comparator now takes about 32 ns a crossing at tt, against 154 ns before. With the chopper's dummies kept the share is 1.37, 1.34 and 1.59 %. An ideal comparator in the same netlist leaves 0.43, 0.49 and 0.37 %, and 0.32 % at tt without the dummies, so the chopper and the common-mode loop use most of the 0.5 % before the comparator adds anything. Across the chain sizes, latch stages and mirror ratios that were tried, the delay times the comparator's current stayed near 75 ns uA (21 ns at 3.9 uA, 38 ns at 1.9 uA), because the stages slew and their saturated nodes recover. At 64 kHz the share would be about 1.65 times larger, near 1.8 %.

The same candidate was run alone at eleven corners, fed by an ideal current source with the DAC's current at code 16 of each corner (dac_sweep bench), and set against the filter's cutoff at code 16 from the track bench at that corner (extracted core, working tree of commit a6fbd1d). Against tt, its cutoff over f_OSC moves by -0.01 % at 0 C and +0.14 % at 70 C, and by +0.22, +0.01, -0.16, -0.50 and -0.71 % at ss_cold, ff_hot, ss_hot, ff_cold and ff_lowv. The third cut's oscillator moves by +2.1 and -4.2 % with temperature and spans -8.9 to +6.0 % over the same corners. Three corners stay outside ±0.7 %: ff_phigh (+1.05 %) and ss_plow (-2.47 %), where the passives are set against the transistors, and fs_hot (-3.59 %), where the branch itself leaves its windows. Between ss_plow and ss_cold, which differ only in the passives, f_OSC moves by 28.0 % with its schematic MIM units (one 22 um unit alone moves by 27.5 %), while the filter's cutoff on the extracted core moves by 24.6 %. The extraction adds capacitance beside the filter's arrays (the metal4 cover counted over every unit, and wire) that does not follow the MIM corner. C_OSC drawn and extracted in the arrays' style carries the same share, so the passive corners are expected to close once the oscillator is drawn, which has not been run.

A first run of these corners fed IOSC through a PMOS mirror from VDDA instead of an ideal source and gave +1.88 and -2.06 % at 0 and 70 C, with a V_DN sweep that seemed to reduce it. The mirror's output moves with the level at IOSC and with temperature, so the current into IOSC must be delivered at the branch's VT level in the design, or the DAC leg's drain conductance enters the ratio. The figures above supersede that run.

The budget of 0.5 % needs about 10 ns a crossing and a chopper share under 0.2 %, which a continuous-time comparator cannot give within 5 uA. After three attempts osc_scale stays open with 1.06 % as its best figure. The next form has to remove the comparator's delay from the period rather than shorten it, for example by holding the ramp's sampled amplitude to the ladder's step with a slow loop.

## Drain-chopped stack in the whole IP, drawn and over mismatch

The candidate of the third attempt was carried toward the design as the fourth attempt, without replacing the oscillator in it: its threshold step cut from six ladder units to four, so that it runs near 65 kHz at code 16 with one 22 um unit on each ramp node, a hand-drawn schematic (netgen found it equal to the candidate netlist, 163 devices), and a Magic script that drew it at 409 by 177 um (DRC-clean in Magic and KLayout, LVS-clean in netgen and through signoff's drawn group). The whole-IP runs below used `signoff sim` with the candidate's netlist in place of the oscillator (extracted core, DAC on its schematic) or, for the drawn block, a configuration like signoff/orrbq_osc.toml. The other runs fed the oscillator alone from an ideal current source. None of the candidate's files were committed.

Without mismatch, the schematic candidate in the whole IP was within the tracking limits. Its ratio error at code 16 was +0.25 % at tt, +1.58 % at ss_cold and -0.38 % at ff_hot (track bench), +0.64 and -0.46 % at tt at 0 and 70 C, and codes 0 and 31 were within 0.75 % of code 16 at tt and within 0.9 % at ff_hot. At ss_cold code 31 gave -10.88 % against +1.94 % at code 0. From code 16 to 31 f_OSC rose by 1.357 times, as the leg's current ratio predicts, while the filter's cutoff rose by 1.19 times, because the branch's DAC leg runs out of headroom above about code 20 there. The oscillator's tail also sits 28 mV below VT at code 16 (20 mV above it at tt and 94 mV above at ff_hot), so at ss_cold the leg gives the oscillator 0.85 % more current than it gives the branch. f_OSC was within 0.14 % of its final value 0.3 ms after OSC_EN at tt and ss_cold, but 0.22 % at ff_hot and at tt at 70 C. The cal bench at tt found code 15 and 249.42 Hz, as the third cut's oscillator does, in 26.8 CPU minutes. Run alone from an ideal current source, the oscillator drew 3.03 uA at tt and 4.30 uA at ff_hot, averaged over a period. Run alone with C_OSC doubled, 1.33, 1.53 and 1.59 % of its period at ss_cold, tt and ff_hot did not scale.

Drawn and extracted, it ran at 52.0 kHz at tt instead of 65.2 kHz (osc_track 25.7 %). CA and CB carried 118 and 106 fF of extracted capacitance beside their 981 fF units, of which 46 fF is the unit's own fringe that the filter's units carry too, and the rest wire, mostly the array's gap tracks crossing a row of dummies. Run alone from an ideal source, the extracted netlist gave 51.9 kHz, 62.1 kHz with the extracted capacitance on CA and CB removed, and only 0.7 % more with that on the comparator's nodes, X, Y, TA and the phase nodes removed instead. A ramp of about 7 mV on 1 pF moves only about 7 fC a half period, so CA and CB can carry almost no wire and must not couple to the comparator's first stage (2.4 fF to D0A) or to each other (8.9 fF).

Over mismatch the candidate fails outright. Of the 30 samples at ss_cold (track bench, schematic candidate), 15 stalled, with fewer than 10 edges from 0.3 to 0.6 ms after OSC_EN, and the rest gave ratio errors from -8.1 to +62.9 %. Run alone with an ideal current source and six seeds at ss_cold, the candidate stalls in one and spans 41.4 to 62.3 kHz in the others, against about 60 kHz without mismatch. With an ideal comparator in its place it never stalls but still spans 56.1 to 67.0 kHz, so both the comparator and the rest of the loop fail. The comparator's stages gain through cross-coupled loads at 0.84 to 0.875 of their diodes on devices of W 0.42 L 0.2 um, which mismatch can push past one, so that a stage latches, and its input pair of W 1 L 0.5 um has an estimated offset near 7.5 mV (1 sigma) against a ramp span of 7 mV. Which of the two stops a sample was not separated. The replica's own offsets are not cancelled either. Chopping at the drains with static gates swaps which capacitor a drain charges but not the sign of the drive, so an input offset changes both ramps alike, to first order. With the gate drive reversed in one run and not in another (the drain switches swapped with it, ideal comparator), the mean of the two frequencies for each seed still spans 56.9 to 62.4 kHz, and 57.3 to 62.0 kHz with the common-mode pair at W 2 L 4 um instead of W 0.5 L 1 um. That rest was not split among its sources; the ratio of the ladder's steps and the mirrors that feed the two ladders enter the period to first order, and their units are small for a tracking limit that needs a sigma near 0.6 %.

Two changes were tried alone on the same harness. A comparator with its input pair at W 2 L 1 um and every stage's cross-coupled loads at half the width of its diodes, all at L 0.5 um, never stalled over twelve seeds (55.1 to 66.7 kHz, the replica's offsets remaining), and left 2.31 % of the period not scaling with C_OSC at tt. Reversing the replica's gate drive every second period, with the drain switches following and a behavioural divider, kicked CA past its trip point at each reversal, so the comparator toggled twice, as in the gate-chopped form. In the drawn block, taking each unit's plate straight down through the dummy ring and placing the devices that touch CA and CB under the array cut their wire to 11.0 and 9.8 fF (1037.9 and 1036.7 fF in all) with 0.01 fF between them, at 405 by 165 um.

A fifth form was then tried, first alone on the same harness, with a behavioural divider and gates (ngspice digital models) where logic is needed. The replica's gate drive is reversed every eighth rising edge of Q, with the drain switches following so that the ramp keeps its direction. For 3 us after each reversal both drains are parked on GP2 and Q is held, because without the hold the comparator toggled again within a few microseconds of each reversal (the gates' charge is drawn from the ladder's taps, which also give the trip points). It uses the comparator above, ladder units of W 1 L 34.3 um (the same resistance as W 0.35 L 12 um) and the ladder's mirrors at W 40 L 16 um. Its frequency is taken over whole reversal cycles of 16 periods, which hold as many periods of each sign. Without mismatch it ran at 58.7 kHz at ss_cold and 63.0 kHz at tt. Over eight seeds at ss_cold it spanned 57.8 to 59.4 kHz (-1.5 to +1.3 %), against 56.4 to 59.8 kHz with the small ladder units and mirrors and 55.1 to 66.7 kHz over twelve seeds without the reversal. With C_OSC doubled, 4.5 % of its period at tt did not scale. At ss_cold each reversal lengthened its period by 1.2 to 2.3 us. In the whole IP (track bench, extracted core, the candidate's netlist with its behavioural logic driving the switches at 1.62 V at every corner, f_OSC taken over 64 periods, or 48 at ss_cold, of the 1.0 to 2.0 ms window) its ratio error was +0.25 % at tt, +4.39 % at ss_cold and -5.68 % at ff_hot without mismatch, against +0.25, +1.58 and -0.38 % for the fourth form. The share of its period that does not scale was measured at tt only, so which part moves with the corner is not known. Over the 30 mismatch samples at ss_cold in the whole IP, taken the same way, one sample ran at 85.0 kHz (-27.9 %) and the other 29 lay from +0.5 to +11.4 % (sigma 2.1 %), so the harness's eight seeds understated its spread. It was not run at other corners or drawn.

The design keeps the third cut's oscillator. The next form needs a comparator without near-unity positive feedback on minimum devices, with its offset at 4 sigma inside the ramp span, a replica whose drive sign is reversed slowly enough that the gates' channel charge (time constant near 1 us at L 15 to 20 um and a few nA) costs little, for example once in each half of the counting window, and CA and CB drawn with only a few femtofarads of wire.
