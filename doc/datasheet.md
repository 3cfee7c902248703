# orrbq datasheet

orrbq is a fourth-order 250 Hz low-pass filter for the ECG front end of a wearable patch SoC on SKY130, with its own cutoff calibration. A super-source-follower (SSF) biquad and a flipped-voltage-follower (FVF) biquad are stacked in one replica-biased DC branch, so one current from a 5-bit bias DAC flows through both. At power-up the same DAC leg runs a relaxation oscillator whose frequency follows the followers' gm/C, and the calibration logic sets the code by successive approximation until the oscillator sits at 64 kHz, 256 times the cutoff. The oscillator is then powered down and its current is handed to the filter, which holds its cutoff on about 25 nW. The code is found once, at power-up, so the cutoff is trimmed at the temperature and supply of the search and follows them afterwards with the code held. A reset or a new rise of EN runs the search again.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | logic supply, at VDDA's level |
| VIN | input | preamplifier output through its source impedance (100 kOhm on the testbenches), at the DC level of VCM |
| VCM | output | DC level for the preamplifier, a copy of the SSF input level, gate loads only |
| VOUT | output | filter output into a 2 pF ADC input |
| IREF | input | 2 nA reference current drawn out of the pin |
| CLK | input | 32.768 kHz clock at VDDD levels |
| RSTN | input | active-low reset, asynchronous assertion, release synchronised to CLK |
| EN | input | enable. Low turns the bias DAC off at once, so the filter and the oscillator are powered down and pass no signal. The logic samples EN on CLK, and low also stops a calibration and holds code 13 |
| DONE | output | high once the code is found and held |
| CODE[4:0] | output | trim code in use |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDDA and VDDD | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Reference current | 2 nA, source of 10 GOhm and 1 pF on the testbenches |
| Clock | 32.768 kHz, 10 ns edges through 1 kOhm on the testbenches |
| Load at VOUT | 2 pF |
| Signal at VIN | up to 175 mVpp about VCM for the THD figure below |

## Performance

Every figure in this table comes from `signoff run signoff/orrbq.toml -v` of commit 5850947, whose circuit is that of 9de5ab3, at the three corners of the limits: tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with resistors and capacitors high, and ff_hot at 1.98 V and 70 C with them low. The source column says what was simulated. Extracted core means orrbq_ssf, orrbq_fvf and orrbq_branch from their layouts with capacitance extracted, and the DAC, the oscillator and the logic from their schematics and RTL.

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| cutoff after calibration, code found (cal) | 237.5 to 262.5 Hz | 249.42 Hz, 15 | 252.13 Hz, 19 | 248.03 Hz, 13 | extracted core |
| 10 Hz gain less 1 kHz gain (cal) | at least 44 dB | 51.3 dB | 50.1 dB | 51.9 dB | extracted core |
| DONE after reset release (cal) | at most 15 ms | 13.05 ms | 13.05 ms | 13.05 ms | extracted core |
| power after calibration (cal) | at most 40 nW at tt | 25.1 nW | 22.8 nW | 27.7 nW | extracted core |
| branch settled after the hand-over (cal) | at most 9.5 ms | 7.09 ms | 7.43 ms | 6.26 ms | extracted core |
| start-up after the supply ramp (startup) | at most 9.5 ms | 5.05 ms | 8.39 ms | 5.23 ms | extracted core |
| THD, 175 mVpp at 50 Hz (thd) | at most -40 dB | -42.8 dB | -41.7 dB | -46.6 dB | extracted core |
| input-referred noise, 0.5 to 200 Hz (noise) | at most 60 uV, stretch 40 uV | 45.1 uV | 49.6 uV | 49.8 uV | extracted core |
| cutoff over f_OSC at code 16, error from 1/256, 30 samples (track, settled start) | within 2.5 % | | +1.87 to +5.76 %, missed | | extracted core, track bench alone on the working tree of commit dc661bc |
| phase margin of the VT loop (loop) | at least 60 deg | 83.6 deg | 91.3 deg | 82.3 deg | extracted core |
| least window of the stack (dc) | at least 3 UT | 4.61 UT | 4.33 UT | 3.27 UT | extracted core |
| least window, 30 samples at ss_cold and ff_hot (dc) | at least 3 UT | | 3.13 UT | | extracted core |
| VT headroom below VDDA (dc) | at least 10 mV | 333 mV | 24.3 mV | 708 mV | extracted core |
| VT headroom, 30 samples (dc) | at least 10 mV | | 11.2 mV | | extracted core |
| VCM (dc) | 0.55 to 0.80 V | 0.808 V | 0.924 V | 0.646 V | extracted core, missed |
| I(0)/I(13), I(31)/I(13) (dac_sweep) | at most 0.70, at least 1.40 | 0.649, 1.486 | 0.649, 1.486 | 0.648, 1.486 | schematic |
| VT and VM drift over 100 ms (hold) | at most 10 mV | under 0.5 uV | under 0.5 uV | under 0.5 uV | extracted core |
| model cutoff error, worst of codes 0, 16 and 31 (model) | within 3 % | -0.11 % | +0.06 % | -0.21 % | model against extracted core |
| model cutoff after the model's search, code found (model) | 237.5 to 262.5 Hz | 255.30 Hz, 16 | 249.90 Hz, 19 | 253.60 Hz, 14 | model |
| failed checks of the logic bench (logic) | none | 0 | | | RTL with the model |
| unknown output bits after reset (logic) | none | 0 | | | RTL |
| violations after detailed routing (flow) | none | 0 | | | routed logic |
| setup and hold slack, slow corner with 5 % derate (flow) | at least 0 | 4997.07 ns, 0.393 ns | | | routed logic |
| setup and hold slack, fast corner with 5 % derate (flow) | at least 0 | 4999.13 ns, 0.176 ns | | | routed logic |

The logic and flow rows run once, since no analog corner bears on them. The flow times the routed logic at ss_100C_1v60 as its slow corner and ff_n40C_1v95 as its fast one. The IP holds its cutoff at the three corners but not at every crossed corner, and VCM leaves its range (see Open items).

## Cutoff spread before and after trim

The yield record (`make yield`, run on the tree of commit ff1b2f9, whose circuit is that of 9de5ab3) runs the model bench over 200 mismatch samples at ss_cold with fixed seeds. Each sample's block benches (extracted core, DAC and oscillator on their schematics) give that sample's model parameters, and the model's search then carries the sample to a code and the model's cutoff at that code. Before trim is the cutoff at code 13 with the filter biased, the state held in reset with EN high.

| Cutoff over 200 samples at ss_cold | Before trim (code 13) | After the model's search |
|---|---|---|
| mean | 220.35 Hz | 252.41 Hz |
| sigma | 0.72 % | 1.62 % |
| range | 216.21 to 225.29 Hz | 242.85 to 263.51 Hz |
| within 237.5 to 262.5 Hz | 0 of 200 | 196 of 200, 98 % |

The specification's stretch yield of 95 % is met. The four samples outside the limits end at code 21 or 22 with 262.61 to 263.51 Hz. Mismatch alone spreads the untrimmed cutoff by 0.72 %, but the corners move it much further. Without mismatch the model bench of the sign-off run gives 236.70, 220.39 and 247.24 Hz at code 13 at tt, ss_cold and ff_hot. After trim the spread is wider than mismatch alone, because each sample lands anywhere within half a code step (about 1.3 % in cutoff) of 64 kHz and the oscillator's own mismatch against the filter (0.69 % sigma at code 16, tracking row) adds to it. The cutoffs after the transistor-level calibration at the three corners are in the performance table.

![Cutoff before and after trim over the yield record's mismatch samples](cutoff_histogram.png)

## Frequency response

![Magnitude response at the three corners](magnitude.png)

The response at the code that each corner's calibration of the filter alone finds (noise bench of `make plots`, extracted core) has 1.8 dB of loss at 10 Hz, a peak 1.3 dB above that near 140 Hz, and falls 51 dB or more from 10 Hz to 1 kHz. The three corners lie within 2.2 Hz of one another in cutoff.

## Noise

![Input-referred noise density at the three corners](noise.png)

The input-referred density from .noise on the extracted core (noise bench of `make plots`) is about 10 uV/sqrt(Hz) at 1 Hz and 4.2 to 4.4 uV/sqrt(Hz) at 10 Hz, and reaches its floor of 2.7 to 3.0 uV/sqrt(Hz) near 180 Hz. Over 0.5 to 200 Hz it integrates to 45.1, 49.6 and 49.8 uV rms at tt, ss_cold and ff_hot. VCM's noise enters the input and is included, since the testbench's preamplifier follows VCM. The calibration runs only at power-up, so the clocked oscillator adds no noise while the filter is in use.

## Distortion

![Output spectrum of the 175 mVpp tone at tt](thd_spectrum.png)

At 175 mVpp and 50 Hz the transistor-level THD is -42.8 dB at tt (HD2 -45.1 dB, HD3 -46.5 dB), from the thd bench on the extracted core. HD2 of the NMOS and PMOS followers cancel partly, because the sections' Q are set apart (SSF about 0.97, FVF about 0.78 in place), and HD3 is held down by followers at a lower gm/ID.

![THD against amplitude from the behavioural model](thd_amplitude.png)

THD against amplitude comes from the behavioural model at tt, whose second and third-order coefficients are fitted to the transistors' HD2 and HD3 at 175 mVpp. Away from that point the curve is an extrapolation of a static polynomial. The model crosses -40 dB near 215 mVpp.

## Supply current by block

From the supply bench (`make supply`, commit 9de5ab3, whose circuit is unchanged), a transient from the supply ramp at code 13 with the oscillator off, averaged over its last 5 ms. The core runs from its extracted layout.

| Supply (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC, with the currents it sources into the branch, replica, amplifier, VCM generator and start-up | 11.56 | 11.30 | 11.79 |
| core's own supply (VT amplifier's reference input and mirrors, start-up inverter) | 2.04 | 1.99 | 2.08 |
| oscillator, powered down | 0.051 | 0.039 | 0.122 |
| total I(VDDA) | 13.65 | 13.33 | 13.99 |

## Calibration

The search starts when RSTN and EN are both high, two CLK cycles after the later of them. The oscillator runs only during the search. Each bit is decided on a count of oscillator periods over 64 CLK cycles. A count above 126 clears the trial bit, so the search ends within half a code step of 64 kHz.

| Step | CLK cycles |
|---|---|
| Release synchronised, OSC_EN high, DAC gate line kicked for 8 cycles and settled | 2 + 80 |
| For each bit from CODE[4]: trial bit set, 2 cycles of settling, a 64-cycle counting window, the stop handshake with the oscillator's domain, decision | 5 x 69 |
| Code held, OSC_EN low, the leg handed to the branch, DONE high | 1 |
| Total | 428, 13.06 ms |

The period counter runs on the oscillator's clock and saturates at 255. A stalled or very slow oscillator reads as count 0 and keeps every bit. RSTN low, or EN low one CLK edge after it is sampled, powers the oscillator down, holds code 13 and clears DONE. A later rise of EN with RSTN high runs the whole search again.

The calibration logic is checked by a self-checking testbench around the behavioural model (logic bench, `benches/logic.py`). rtl/orrbq_cal.sv runs in Icarus through d_cosim, and the model's oscillator, driven by the logic's OSC_EN and CODE, gives OSC. The bench first simulates the model's frequency at all 32 codes and predicts the codes that the search may end at. It then runs five frequency sets: one near the transistors' (48, 64 and 82 kHz at codes 0, 16 and 31), one fast and one slow enough that the search ends near either end of the code range, a stalled oscillator and one at 20 kHz at every code. In each set RSTN falls before the first clock edge, a search is stopped halfway by RSTN, a whole search runs, EN falls after DONE and rises again, and the search runs once more. The bench checks idle outputs (code 13, DONE, OSC_EN and the kick low) while RSTN or EN is low, OSC_EN high throughout each search, DONE at the 428th clock edge within one edge, the code found against the prediction, and the same code after the second search.

A separate reset test (`tests/rtl/tb_orrbq_reset.sv` in Icarus) drives the 27 combinations of unknown, low and high levels on CLK, EN and OSC and reports every unknown output bit after RSTN falls, while it is held, after its release and at the first clock edge.

| Result (logic bench, `signoff run signoff/orrbq.toml -v` of commit 5850947) | Value |
|---|---|
| failed checks | 0 |
| unknown output bits after reset | 0 |
| DONE after the start | 428 clock edges, 13.049 ms |
| code found, near the transistors (64 kHz at code 16) | 16, with 16 or 17 accepted |
| code found, fast oscillator (62 kHz at code 0) | 2, with 1 or 2 accepted |
| code found, slow oscillator (70 kHz at code 31) | 26, with 25 or 26 accepted |
| code found, stalled oscillator and 20 kHz at every code | 31 |

Both benches are functional and run at one analog corner. The logic's timing at the slow and fast corners comes from the flow below.

## Behavioural model

model/orrbq.va (module orrbq_va) is a Verilog-A model of orrbq_analog with the same ports, compiled by OpenVAF (`make model`) and loaded into ngspice through OSDI. It is continuous-time only, since OpenVAF compiles event functions but evaluates them wrongly. It reads no equation from IREF, EN or KICK, so unlike the IP it still passes signal with EN low.

| Part | Equation |
|---|---|
| SSF and FVF sections | two second-order low-pass state-space sections in cascade, with f0 and Q per code on straight lines in log f0 against log(24 + code) between codes 0, 8, 16, 24 and 31, since the DAC leg is 24 fixed units plus the code |
| passband | gain, VCM and output levels, output resistance |
| noise | white density and flicker density at 1 Hz at the input, from a noise source on an internal node |
| distortion | static second and third-order terms of the input's deviation from VCM |
| oscillator | a continuous phase whose rate is f_OSC at the code, on straight lines in log between codes 0, 16 and 31, with the output low at phase 0 and while OSC_EN is low |

Every parameter comes from block simulations at the same corner, run by the model bench (`benches/model.py`) through the sign-off command's header and netlists. The .ac sweep of orrbq_analog at codes 0, 4, 8 and on to 31 fits each section in place from its input and output nodes, the .noise run fits the density, a 175 mVpp, 50 Hz transient at code 16 gives HD2 and HD3, and the oscillator runs from the filter's operating point with OSC_EN raised at 10 us, at codes 16, 0 and 31. The bench then runs the model at every code and compares its cutoff with the transistors' at codes 0, 16 and 31 (row model_fc) and at codes 4, 12, 20 and 28 between them.

| Model against transistors (model bench, same run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst cutoff error at codes 0, 16 and 31 | -0.11 % | +0.06 % | -0.21 % |
| worst cutoff error at codes 4, 12, 20 and 28 | -0.15 % | -1.09 % (code 20) | -0.29 % |
| code found by the model's search | 16 | 19 | 14 |
| model's cutoff at that code | 255.30 Hz | 249.90 Hz | 253.60 Hz |
| f_OSC at codes 0, 16 and 31 | 41.1, 64.5, 86.0 kHz | 38.1, 60.2, 79.4 kHz | 43.8, 67.8, 89.5 kHz |

A section simulated alone with ideal bias read 2.3 to 2.7 % higher in cutoff than in place, because the FVF shunt's signal current reaches VT's 40 pF, so the sections are fitted in place. The model's search uses the settled f_OSC. The transistor-level calibration counts its first window while f_OSC is still settling from the kick, about 0.8 % above its settled value at tt, so the two can end one code apart.

## Layout and area

The core's three cells, orrbq_ssf, orrbq_fvf and orrbq_branch, are drawn by one Magic script (`layout/orrbq_core.tcl`, described in `doc/layout.md`). They are DRC and LVS clean in `signoff run signoff/orrbq_core.toml -v` of commit 5850947, and every figure above marked as extracted comes from their layouts with capacitance extracted. The DAC, the oscillator and the logic are not drawn yet.

| Cell | Area |
|---|---|
| orrbq_ssf | 125,770 um2 |
| orrbq_fvf | 158,970 um2 |
| orrbq_branch | 245,290 um2 |
| core in all | 0.53 mm2, most of it MIM capacitor arrays |
| calibration logic (flow of the sign-off run, sky130_fd_sc_hd) | 200 cells, 2,210 um2 of cell area |

![The three drawn cells](layout.png)

## Open items

These figures are not met and stand in `signoff/pending`, with the changes tried in `doc/failures.md`.

| Item | Figure | Goal |
|---|---|---|
| tracking at codes 0 and 31 without mismatch (`make track-ends` on the working tree of commit a6fbd1d, settled start) | -3.38 and +4.23 % at tt, -2.14 and -7.12 % at ss_cold, -4.70 and +4.53 % at ff_hot | within 1 % |
| VCM (dc bench) | 0.808, 0.924 and 0.646 V at tt, ss_cold and ff_hot | 0.55 to 0.80 V |
| crossed corners (`make crossings`, commit 9de5ab3) | the branch is dead at sf (1.62 V, 0 C, passives low), the FVF shunt and the SSF source leave their windows at fs (1.62 V, 70 C, passives high), tracking at code 16 misses 2.5 % at five crossed corners, and calibration ends above 262.5 Hz at ff and 0 C at both ends of the supply range (265.3 Hz at 1.98 V) | every corner as the three above |
| CPU time of the cal bench | 17.4 to 19.1 minutes a corner (commit 9de5ab3), 21.0 to 22.5 in the sign-off run of commit 5850947 | at most 10 minutes |
| tracking over 30 samples at ss_cold, from a settled oscillator (track bench on the working tree of commit dc661bc) | +1.87 to +5.76 % (sigma 0.79 %), 15 samples outside | within 2.5 % |

The oscillator needs a replica that follows both follower types over temperature and a mirror whose lag does not set its period, and VCM needs a level source of its own. The DAC, the oscillator and the logic are not drawn, so their figures come from the schematic and the RTL.
