# Design review results

Each finding of the design review (`doc/design_review.rst`) with the test or run that covers it and its result. The rows down to R2-4 give the first cut's results, from schematic simulations in `signoff run signoff/orrbq.toml` of that commit. The rows from R1 to V5 give the second cut's, from `signoff run signoff/orrbq.toml -v` of commit 9de5ab3, with orrbq_ssf, orrbq_fvf and orrbq_branch from their extracted layouts and the rest on the schematic, unless the row says otherwise. The rows from S1 on give the fourth cut's state, each with the run it names.

| Finding | Test or run | Result in this cut |
|---|---|---|
| O1, L1 stack levels | dc bench at every corner, rows window_* (3 UT) and vt_headroom (10 mV) | met: least window 3.03 UT (M2 at ff_hot), VT headroom 60 mV at ss_cold |
| O-extra input level | VIN driven from VCM through 100 kOhm in the dc, cal, thd, noise, startup and track benches | done in every bench; VCM is 0.64 V at tt, 0.76 V at ss_cold and 0.46 V at ff_hot (dc bench) |
| O2, L2 one current-setting device | dc bench at tt (VT within 21 to 25 mV of its reference at the three corners), hold bench over 100 ms at code 13 once settled | met: VT and VM drift below 1 uV over 100 ms at the three corners. The hold bench starts from a supply ramp at code 13, not from a calibration |
| O3 body effect | sections bench (`make sections`), SSF and FVF alone at tt | run: SSF 252.3 Hz and Q 0.557 against 256.3 Hz and 0.560 from the formula with n, gain 0.803 against 1/n = 0.806; FVF 260.1 Hz and Q 1.314 against 265.8 Hz and 1.338. Run before the final resizing of M3, not run again |
| B3 start-up | startup bench with 10 us and 5 ms ramps at every corner | unmet at ss_cold: 10.8 ms; 5.8 ms at tt and 7.4 ms at ff_hot |
| O5, L3, B4 DAC gate line | cal bench from supply, EN and RSTN together at every corner; static f_OSC sweep at tt (`make osc-sweep`) | the cal bench ends within 2.6 % of 250 Hz at every corner and finds code 13 at tt, which the static sweep predicts. With EN raised 20 ms early it finds 12 at tt (242.5 Hz), one count from the prediction, where f_OSC at code 13 is 0.03 counts under the threshold |
| L3 counter stop | Icarus cases at 20 kHz, stopped low and stopped high (tests/test_rtl.py) | met: code 31 in each case with no unknown output |
| O4, L5, B1 tracking | track bench, 30 samples at ss_cold | unmet: 10 of 30 samples stall, the others lie between -10.5 % and +59.8 %. Without mismatch, codes 0 and 31 give -10.9 % and -3.7 % at tt, -5.9 % and -11.9 % at ss_cold, and -3.1 % and -4.3 % at ff_hot, against 1 % |
| L4, B2 trim range | dac_sweep bench at every corner, rows trim_low and trim_high | met: 0.682 to 0.684 and 1.439 |
| B5 CI time | cal bench CPU time and the signoff run's wall time, in the README | measured: 13.3 to 15.7 CPU minutes a corner against 10, signoff run 24.8 minutes on 8 cores |
| R2-1 oscillator offset | chopper in the oscillator; benches/osc/run_osc.py with 1 mV in series with one input | +1 mV moves f by +0.27 % and -1 mV by -0.98 % at tt, so about 0.6 %/mV stays first order |
| R2-2 hand-over | cal bench, row handover | met: 6.1, 7.8 and 5.4 ms at tt, ss_cold and ff_hot |
| R2-3 SSF source gate | dc bench at every corner | met with the gates at VSSA: window_p1 at least 3.09 UT |
| R2-4 EN re-rise | Icarus case with EN low and high again after DONE, logic bench around the model | met: in the Icarus case, and in the logic bench of `signoff run signoff/orrbq.toml -v` of commit 5850947, where the search after EN rises again ends at the 428th clock edge with the code of the first search in all five frequency sets |
| R1, V1 THD | thd bench at every corner, HD2 and HD3 printed | met: -42.8, -41.7 and -46.6 dB at tt, ss_cold and ff_hot; HD2 -45.1, -44.9 and -48.2 dB, HD3 -46.5, -44.7 and -51.7 dB |
| R2, V3 split | filter_ac bench, 300 samples at ss_cold (schematic, before the layout keys) | cutoff sigma 1.73 %, 0.14 % of it from the I1:I2 split, the rest from the DAC leg |
| R3 oscillator under mismatch | tracking row, 30 samples at ss_cold | met with the unsettled read of that cut (see S5): no sample stalls, the ratio lies from -1.47 % to +1.83 % (sigma 0.69 %), f_OSC sigma 0.90 % with the replica pair at 45 um2 a device |
| R4 tracking over codes | track_ends record (`make track-ends`) | unmet: codes 0 and 31 give -4.67 % and +2.54 % at tt, -4.32 % and -10.35 % at ss_cold, -5.60 % and +3.12 % at ff_hot. Three replica changes failed (doc/failures.md). Pending |
| R5 start-up | startup row at every corner | met: 5.05, 8.39 and 5.23 ms at tt, ss_cold and ff_hot, with the X_F pull-down and the undegenerated VT amplifier |
| R6 supply at ff_hot | supply bench by block | met: 13.97 nA at ff_hot against 13.61 nA at tt, the powered-down oscillator 0.12 nA |
| R7 schematic writer | read at review | the generator, its sources and its test are removed |
| R8 cal CPU | cal bench's cpu_minutes | unmet: 17.4, 19.1 and 19.0 at tt, ss_cold and ff_hot against 10. A paced step, looser tolerances and lighter oscillators failed (doc/failures.md). Pending |
| R9 noise | noise row at every corner | met: 45.1, 49.6 and 49.8 uV; stretch 40 uV missed |
| V2 stopband | stopband row at every corner | met: 51.3, 50.1 and 51.9 dB at the calibrated codes |
| V4 trim range | dac_sweep rows, crossings record | met: 0.648 to 0.649 and 1.486. The filter's search at ss_cold ends at code 18, and code 24 gives 270.4 Hz there |
| V5 FVF window | dc bench at every corner and over 30 samples | met: least window 3.27 UT nominal and 3.13 UT over the samples at ff_hot. VT's headroom at ss_cold is 24.3 mV nominal and 11.2 mV at least over 30 samples |
| S1 MIM double count | `make mim-unit`, one unit extracted alone | shown: 79.0 fF beside 1818.04 fF (4.35 %) for the generator's 30 um unit, 4.52 % and 4.65 % for 30 and 22 um units drawn as in the arrays. C_OSC drawn in that style waits for the new oscillator. Pending |
| S2 oscillator between the corners | candidates simulated alone with C_OSC doubled (doc/failures.md) | unmet: the gate-chopped stack leaves 13.4 % of the period unscaled and the drain-chopped stack 2.9 % at tt, 1.06 to 1.26 % at ss_cold, tt and ff_hot with a faster comparator, against 0.5 %. That candidate at 65 kHz in the whole IP (schematic, track bench): +0.25, +1.58 and -0.38 % at tt, ss_cold and ff_hot, +0.64 and -0.46 % at 0 and 70 C, and over 30 samples at ss_cold 15 stalled and the rest lay from -8.1 to +62.9 %. Drawn and extracted it ran at 52.0 kHz instead of 65.2 kHz at tt. The third cut's oscillator stays. Pending |
| S3 stack at the skew corners | dc, startup and noise benches at sf_cold and fs_hot | open for the fifth cut |
| S4 VCM | dc bench | open for the fifth cut: 0.808, 0.924 and 0.646 V |
| S5 settled tracking start | track bench from the filter's operating point, OSC_EN at 10 us, f_OSC over 1.0 to 2.0 ms (`signoff sim signoff/orrbq.toml track` on the working tree of commit dc661bc) | done: f_OSC within 0.17 % of its final value 0.3 ms after the edge in every run. Without mismatch the ratio error is +1.80 % at tt and +1.39 % at ff_hot. The 30 samples at ss_cold now lie from +1.87 to +5.76 % (sigma 0.79 %), 15 outside 2.5 %, so the tracking row is unmet and pending |
| S6 cal CPU | cal bench's cpu_minutes | open for the fifth cut |
| S7 centring | make yield | open until the new oscillator sets C_OSC |
| S8 table label | run folder's cells.spice against the label | the command's label, kept as a 'tool:' row in signoff/pending |
| W1 small MIM units | units of 22 um in both candidates | not in the design yet |
| W2 compression | PTAT ladder in both candidates, x near 0.3 | not in the design yet |
| W3 NMOS tail | current-reuse stack in both candidates | not in the design yet |
| W4 background mode | the mode's model run | open for the mode's cut |
| W5 budgets | osc_scale by doubling C_OSC | 1.06 % at best against 0.5 %, after three attempts. Pending |
