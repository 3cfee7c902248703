# orrbq

orrbq is a self-tuning fourth-order 250 Hz low-pass filter for the ECG front end of a wearable patch SoC on SKY130. It draws tens of nanowatts from a 1.62 to 1.98 V supply at 0 to 70 C. A super-source-follower (SSF) biquad and a flipped-voltage-follower (FVF) biquad are stacked in one replica-biased DC branch, so one DAC leg's current flows through the FVF and then the SSF. At power-up the same leg runs a relaxation oscillator whose frequency tracks the followers' gm/C. Logic counts its periods against the 32.768 kHz clock and sets a 5-bit bias DAC by successive approximation until the oscillator sits at 64 kHz, then hands the leg back to the filter.

```
              IREF   CLK  RSTN  EN
                |     |    |    |
           +----v-+   |  +-v----v--------+
           | DAC  |<--+--| orrbq_cal     |--> DONE, CODE[4:0]
           | 5 b  |<=====| (SystemVerilog|<-- OSC
           +--+---+ CODE +---------------+
              | I_F: oscillator while OSC_EN is high, branch after
     +--------v---+    +----------------------------+
     | branch,    |    | relaxation oscillator      |--> OSC
     | replica,   |    | chopped PMOS gm, C_OSC,    |
     | VT loop    |    | comparator, res_high_po    |
     +--+------+--+    +----------------------------+
        |VM    |VT
 VIN ---+->[SSF biquad, NMOS]-->[FVF biquad, PMOS]--> VOUT (2 pF)
 VCM <--- copy of the SSF input level
```

## Results

Unless a line says otherwise, every figure below comes from `signoff run signoff/orrbq.toml -v` of commit 5850947 on this machine, whose circuit is that of 9de5ab3, at the three corners of the locked limits (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with resistors and capacitors high, ff_hot at 1.98 V and 70 C with them low). orrbq_ssf, orrbq_fvf and orrbq_branch run from their extracted layouts (capacitance only), and the DAC, the oscillator and the logic from their schematics, so every figure is from the extracted core with the rest on the schematic, except the model rows, which come from the Verilog-A model fitted to those simulations, and the logic and flow rows, which come from the RTL and the routed logic. The run ended SIGNOFF PASS. On commit c0dd806, with the tracking row judged from a settled oscillator (see below), the same configuration ends SIGNOFF OPEN, its only open row being tracking, and signoff/orrbq_core.toml ends SIGNOFF PASS (`.ci/run` on a clean clone). The worst-case figure of every other row in that run (its report.json) equals the table's.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cutoff after calibration (cal) | 237.5 to 262.5 Hz | 249.42 Hz, code 15 | 252.13 Hz, code 19 | 248.03 Hz, code 13 | met |
| 10 Hz gain less 1 kHz gain (cal) | at least 44 dB | 51.3 dB | 50.1 dB | 51.9 dB | met |
| DONE after reset release (cal) | at most 15 ms | 13.05 ms | 13.05 ms | 13.05 ms | met |
| Power after calibration (cal) | at most 40 nW at tt | 25.1 nW | 22.8 nW | 27.7 nW | met |
| Branch settled after the hand-over (cal) | at most 9.5 ms | 7.09 ms | 7.43 ms | 6.26 ms | met |
| THD, 175 mVpp at 50 Hz (thd) | at most -40 dB | -42.8 dB | -41.7 dB | -46.6 dB | met |
| HD2, HD3 (thd) | | -45.1, -46.5 dB | -44.9, -44.7 dB | -48.2, -51.7 dB | printed |
| Noise, 0.5 to 200 Hz (noise) | at most 60 uV | 45.1 uV | 49.6 uV | 49.8 uV | met, stretch of 40 uV missed |
| Tracking, 30 samples at ss_cold (track, settled start) | within 2.5 % | | +1.87 to +5.76 % | | missed, pending |
| Start-up after the supply ramp (startup) | at most 9.5 ms | 5.05 ms | 8.39 ms | 5.23 ms | met |
| Phase margin of the VT loop (loop) | at least 60 deg | 83.6 deg | 91.3 deg | 82.3 deg | met |
| Least window of the stack (dc) | at least 3 UT | 4.61 UT | 4.33 UT | 3.27 UT | met |
| Least window, 30 samples (dc) | at least 3 UT | | 3.13 UT or more over ss_cold and ff_hot | | met |
| VT headroom below VDDA (dc) | at least 10 mV | 333 mV | 24.3 mV | 708 mV | met |
| VT headroom, 30 samples (dc) | at least 10 mV | | 11.2 mV or more | | met |
| DAC span, I(0)/I(13) and I(31)/I(13) (dac_sweep) | at most 0.70, at least 1.40 | 0.649, 1.486 | 0.649, 1.486 | 0.648, 1.486 | met |
| VT and VM drift over 100 ms (hold) | at most 10 mV | under 0.5 uV | under 0.5 uV | under 0.5 uV | met |
| Tracking at codes 0 and 31 without mismatch (`make track-ends`, settled start, working tree of commit a6fbd1d) | within 1 % | -3.38, +4.23 % | -2.14, -7.12 % | -4.70, +4.53 % | missed, pending |
| VCM (dc) | 0.55 to 0.80 V | 0.808 V | 0.924 V | 0.646 V | missed, pending |
| Model cutoff against the transistors, worst of codes 0, 16 and 31 (model) | within 3 % | -0.11 % | +0.06 % | -0.21 % | met |
| Model cutoff after the model's search (model) | 237.5 to 262.5 Hz | 255.30 Hz, code 16 | 249.90 Hz, code 19 | 253.60 Hz, code 14 | met |
| Logic bench around the model, failed checks (logic) | none | 0 | | | met |
| Reset test, unknown output bits (logic) | none | 0 | | | met |
| Violations after detailed routing (flow) | none | 0 | | | met |
| Setup and hold slack, slow corner, 5 % derate (flow) | at least 0 | 4997.07 ns, 0.393 ns | | | met |
| Setup and hold slack, fast corner, 5 % derate (flow) | at least 0 | 4999.13 ns, 0.176 ns | | | met |
| Cal bench CPU (cal) | at most 10 minutes | 21.0 | 21.0 | 22.5 | missed, pending |

The filter's own five-step search (thd and noise benches) ends at code 15 at tt, 18 at ss_cold and 13 at ff_hot, with 249.4, 247.2 and 248.0 Hz. The first form of the extracted core ended at code 31 at ss_cold, where VT's headroom collapsed above about code 20; the undegenerated VT amplifier halved VT's rise above its reference with the code, and the search's code 24 now gives 270.4 Hz at ss_cold.

The tracking row is judged from a settled oscillator. The track bench solves the filter's operating point with OSC_EN low, raises OSC_EN at 10 us, as the calibration does, and measures f_OSC over 1.0 to 2.0 ms after the edge with a 20 ns step. Over the 30 mismatch samples at ss_cold and code 16 (`signoff sim signoff/orrbq.toml track --corner ss_cold` on the working tree of commit dc661bc, extracted core, DAC and oscillator on their schematics), f_OSC spans 57.1 to 59.9 kHz (sigma 576 Hz) and the filter's cutoff 233.1 to 239.7 Hz (sigma 1.67 Hz), and their ratio lies from +1.87 to +5.76 % of 1/256 (sigma 0.79 %), so 15 samples miss. Every sample's f_OSC was within 0.17 % of its final value 0.3 ms after the edge. The earlier track bench solved its operating point with OSC_EN high and read f_OSC at 2.5 to 3.0 ms while it was still falling, which gave 59.3 to 61.9 kHz and a ratio of -1.47 to +1.83 % in the run of commit 5850947. The systematic part belongs to the third cut's oscillator, whose replacement is pending. A 300-sample run of the filter alone at ss_cold on the schematic (`signoff sim signoff/orrbq.toml filter_ac --corner ss_cold --samples 300`, before the layout keys were added) gave a cutoff sigma of 1.73 %, of which a regression puts 0.14 % on the I1:I2 split and the rest on the DAC leg, which the oscillator shares.

The cal bench simulates the whole IP from the supply ramp through DONE and 20 ms beyond it, then runs .ac at the code found. It took 21.0, 21.0 and 22.5 CPU minutes at tt, ss_cold and ff_hot in this run (its `cpu_minutes` figure) and 17.4, 19.1 and 19.0 in the run of commit 9de5ab3, against a budget of 10, which stands in the pending list. The whole sign-off run of commit 5850947 took about 28 minutes on 8 cores and that of 9de5ab3 20.1 minutes, and `.ci/run` on a clean clone of commit 37ab2a4, with both configurations, took 1361 s. With the track bench's settled start, whose 20 ns step costs about 2.5 CPU minutes a run, `.ci/run` on a clean clone of commit c0dd806 took 1897 s on 8 cores, with up to three other simulations running beside it, against the 30 minutes that CI is given. The signoff run of signoff/orrbq.toml took 1353 s of it for the rows and 306 s for the faults, and it ended SIGNOFF OPEN with the tracking row on the pending list.

### Cutoff yield through the model

`make yield` runs the model bench over 200 mismatch samples at ss_cold with fixed seeds (`benches/yield.toml`): each sample's block simulations (extracted core, DAC and oscillator on their schematics) give that sample's model, and the model's search carries it to a code and a cutoff. The record below is that of the tree of commit ff1b2f9, whose circuit is that of 9de5ab3. Its model bench wrote the oscillator's testbench out in full, where commit 5850947 takes it from the track bench.

| 200 samples at ss_cold | Before trim (code 13) | After the model's search |
|---|---|---|
| mean cutoff | 220.35 Hz | 252.41 Hz |
| sigma | 0.72 % | 1.62 % |
| range | 216.21 to 225.29 Hz | 242.85 to 263.51 Hz |
| within 237.5 to 262.5 Hz | 0 | 196, yield 98 % against the stretch goal of 95 % |

The four misses are samples 44, 70, 141 and 160, which end at code 21 or 22 with 262.86, 263.51, 262.68 and 262.61 Hz. `doc/datasheet.md` gives the spread at the corners and the histogram.

### Calibration logic

The logic bench runs `rtl/orrbq_cal.sv` through d_cosim around the model's oscillator with five frequency sets, a reset in mid-search and EN low and high again after DONE. Every search ends at the 428th clock edge (13.049 ms) with a code that the model's frequencies predict. The OpenROAD flow (`make flow`, `flow/run.sh`, sky130_fd_sc_hd) places and routes it in 200 cells with 2,210 um2 of cell area, and Yosys maps it to 41 flip-flops.

### Supply current by block

From the supply bench (`make supply`, commit 9de5ab3), a transient from the supply ramp at code 13 with the oscillator off, averaged over its last 5 ms.

| Supply (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC, with every current it sources into the branch, replica, amplifier, VCM generator and start-up | 11.56 | 11.30 | 11.79 |
| core's own supply (VT amplifier's reference input and mirrors, start-up inverter) | 2.04 | 1.99 | 2.08 |
| oscillator, powered down | 0.051 | 0.039 | 0.122 |
| total I(VDDA) | 13.65 | 13.33 | 13.99 |

The first cut drew 76.1 nA at ff_hot, 63.8 nA of it into the powered-down oscillator, whose L 0.15 logic leaked.

### Crossed corners

Each block's shortest bench ran once on the extracted core at five crossed corners (`make crossings` of commit 9de5ab3, `benches/crossings.toml`): ss at 1.62 V and 0 C with the passives low (ss_plow), ff at 1.62 V and 70 C with them low (ff_lowv), ff at 1.98 V and 70 C with them high (ff_phigh), sf at 1.62 V and 0 C with them low (sf_cold) and fs at 1.62 V and 70 C with them high (fs_hot). Two more corners, ss at 1.62 V and 70 C with the passives high (ss_hot) and ff at 1.98 V and 0 C with them low (ff_cold), ran through the same benches on the working tree of commit 28f146d, whose circuit is that of 9de5ab3 (`signoff sim benches/crossings.toml dc loop dac_sweep startup track noise --corner ss_hot,ff_cold --samples 0`).

| Figure (bench) | ss_plow | ff_lowv | ff_phigh | sf_cold | fs_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| least window (dc) | 4.33 UT | 3.24 UT | 3.27 UT | 0.51 UT | 0.84 UT | 3.09 UT | 4.68 UT |
| VT headroom (dc) | 24.3 mV | 349 mV | 708 mV | -23.7 mV | 411 mV | 283 mV | 426 mV |
| phase margin (loop) | 90.6 deg | 82.5 deg | 84.4 deg | no crossing found | 87.0 deg | 84.8 deg | 82.0 deg |
| I(0)/I(13), I(31)/I(13) (dac_sweep) | 0.649, 1.486 | 0.648, 1.486 | 0.648, 1.486 | 0.652, 1.486 | 0.645, 1.486 | 0.649, 1.486 | 0.648, 1.486 |
| start-up (startup) | 7.06 ms | 5.04 ms | 6.58 ms | 25.0 ms | 6.80 ms | 8.62 ms | 4.06 ms |
| tracking at code 16 (track, settled start) | +6.83 % | +1.36 % | -3.38 % | -94.0 % | -7.22 % | -4.95 % | +7.87 % |
| code and cutoff of the filter's search (noise) | 9, 246.9 Hz | 14, 249.1 Hz | 23, 249.4 Hz | 31, 16.6 Hz | 25, 247.4 Hz | 24, 245.2 Hz | 8, 249.8 Hz |
| noise (noise) | 45.3 uV | 50.1 uV | 50.5 uV | 1862 uV | 52.3 uV | 52.6 uV | 40.7 uV |
| cutoff after calibration (cal) | not run | not run | not run | not run | not run | 240.3 Hz, code 23 | 265.3 Hz, code 10 |

The branch stops working at sf_cold, where VT reaches VDDA and the FVF follower M3 loses its window, and at fs_hot the FVF shunt M4 and the source P1 lose theirs. Start-up stays within 8.7 ms wherever the branch works. Tracking at code 16 misses 2.5 % at ss_plow, ff_phigh and fs_hot, where the MIM corner moves the cutoff more than f_OSC, and at ss_hot and ff_cold, where the PMOS replica drifts against the filter with temperature. The cal bench at those two corners (`signoff sim benches/crossings.toml cal --corner ss_hot,ff_cold --samples 0`, same tree) ends at 240.3 Hz at ss_hot, where the search reaches code 23, and at 265.3 Hz at ff_cold, above the 262.5 Hz limit. The calibration also ends above that limit at ff, 1.62 V and 0 C with the passives low, a corner outside the crossed set, because there too the oscillator runs slow against the filter's gm/C. doc/failures.md gives the cause and three changes that were tried. These cases stand in the pending list.

The tracking row of the table comes from the track bench with its settled start (`make crossings` on the working tree of commit a6fbd1d, same circuit), and the other rows of that run repeat the figures above. The earlier bench, which read f_OSC before it settled, gave +4.6, -0.6, -6.0, -94, -9.7, -7.4 and +6.9 %. At tt the settled ratio error at code 16 is +3.94 % at 0 C, +1.80 % at 27 C and -2.43 % at 70 C (`signoff sim signoff/orrbq.toml track --corner tt --samples 0` with the temperature set, same tree), so the third cut's oscillator drifts by about 6.4 % against the filter over the temperature range.

### Filter weights

The cutoff follows the gm of four devices, the SSF follower M1 and shunt M2 (NMOS) and the FVF follower M3 and shunt M4 (PMOS). Each device's weight is the cutoff's sensitivity to its gm (d ln fc over d ln gm) at code 16, and w_N and w_P are the sums over the NMOS and the PMOS devices. The weights bench steps one capacitor at a time by 2 %, which acts on its section as the same step of that device's gm, and takes the step from the section's ω0 as measured. The figures below come from the extracted core, with the DAC and the oscillator on their schematics, at tt (`signoff sim signoff/orrbq.toml weights --corner tt` on the working tree of commit dc661bc, whose circuit is that of 9de5ab3). The same bench on the schematic (`--schematic`) gives w_N 0.524 and w_P 0.475.

| Device | Type | Weight |
|---|---|---|
| M1, SSF follower | NMOS | 0.477 |
| M2, SSF shunt | NMOS | 0.045 |
| M3, FVF follower | PMOS | 0.452 |
| M4, FVF shunt | PMOS | 0.020 |
| w_N, M1 and M2 | NMOS | 0.522 |
| w_P, M3 and M4 | PMOS | 0.473 |

The cutoff at code 16 is 255.58 Hz in this run. f_OSC can follow the cutoff across the sf and fs skews and over temperature only if the oscillator's gm moves with these two weights, so the two-type replica of the fourth cut's oscillator must copy w_N and w_P.

### Drawn core

The core's three cells are drawn by one Magic script, `layout/orrbq_core.tcl` (`make layout`, described in `doc/layout.md`), and judged in signoff/orrbq_core.toml: DRC in KLayout's deck and Magic, LVS in netgen and extraction with capacitance only, all clean (`signoff run signoff/orrbq_core.toml -v` of commit 5850947, SIGNOFF PASS). Their areas are 125,770 um2 for orrbq_ssf, 158,970 um2 for orrbq_fvf and 245,290 um2 for orrbq_branch, 0.53 mm2 in all, most of it the MIM arrays. The noise of the extracted core at the code that the filter's own search finds (bench core_noise of the same run) is 45.1, 49.6 and 49.8 uV at tt, ss_cold and ff_hot, against 60 uV.

![The three drawn cells](doc/layout.png)

Magic's extraction adds about 5 % to every MIM capacitor, so the extracted cutoff at a given code is about 5 % lower than the schematic's, and C_OSC was set on the extracted core.

### MIM units in the extraction

The extraction that signoff uses (Magic with the kit's sky130A rules) counts the metal4 cover over the metal3 plate of every MIM unit as a parasitic capacitor between the two plates, beside the device, although the capm plate lies between them and shields it. `make mim-unit` draws single units of cap_mim_m3_1 with `layout/mim_unit.tcl`, once as the kit's generator leaves them and once with the straps and gap tracks of the filter's arrays, and extracts them in the same way. The device figure is the kit model's nominal value, 2 fF/um2 over the drawn sides plus 0.15 um. The figures below come from the extracted layouts of those units (`make mim-unit` on the working tree of commit dc661bc).

| Unit | Device | Device and parasitic | Increase |
|---|---|---|---|
| generator's unit, 30 um, nothing added | 1818.04 fF | 1897.03 fF | 4.345 % |
| 30 um, drawn as in the arrays | 1818.04 fF | 1900.23 fF | 4.521 % |
| 22 um, drawn as in the arrays | 981.24 fF | 1026.86 fF | 4.649 % |
| two 30 um units in series, drawn as in the arrays | 909.02 fF | 950.28 fF | 4.539 % |

The untrimmed cutoff and the noise figures of the extracted core carry this count, about +4.3 to +4.6 % of every capacitor. The calibrated cutoff does not carry it once the oscillator's capacitor is drawn like the filter's, because C_OSC then gains the same share and f_OSC falls with the cutoff.

## Use

`make` netlists the schematics, builds the logic and the model, draws the core and runs the whole-IP calibration at typical (`signoff sim signoff/orrbq.toml cal --corner tt`). `make test` runs the Python and logic tests with pytest, then `signoff run` on signoff/orrbq.toml and on signoff/orrbq_core.toml.

The project needs `signoff`, the sign-off command installed on the design machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists every figure not yet met and every part not yet built.

Other tools are used where the machine has them: ngspice 45 with d_cosim and OSDI, OpenVAF, Icarus Verilog, Yosys, xschem, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. The measurements need Python 3.11 with numpy and scipy, and the tests need pytest. `make plots` also needs matplotlib, which CI does not use. `.ci/run` installs the Python packages and runs `make test`.

| Target | What it runs |
|---|---|
| `make` | whole-IP calibration at tt |
| `make test` | pytest, then `signoff run` on both configurations |
| `make crossings` | each block's shortest bench at the crossed corners of `benches/crossings.toml` |
| `make supply` | supply current by block at the three corners |
| `make sections` | SSF and FVF alone at tt, ω0 and Q beside the formula |
| `make osc-sweep` | f_OSC at every code at tt and the code that the search should find |
| `make early-en` | calibration at tt with EN raised 20 ms before reset release |
| `make track-ends` | tracking at codes 0 and 31 at the three corners, without mismatch |
| `make model` | compiles `model/orrbq.va` into `build/model/orrbq.osdi` |
| `make yield` | the model bench over 200 mismatch samples at ss_cold, then the cutoff yield and spread (`build/yield/summary.txt`) |
| `make flow` | the OpenROAD flow of the calibration logic into `build/flow` |
| `make plots` | the datasheet's plots from the noise, thd and model benches and the yield record |
| `make layout` | draws orrbq_ssf, orrbq_fvf and orrbq_branch in Magic into `build/layout` |
| `make picture` | the drawn cells rendered into `doc/layout.png` |
| `make mim-unit` | single MIM units drawn and extracted in Magic into `build/mim_unit`, device and parasitic capacitance |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, the sources of the leaf cells |
| `layout/` | Magic scripts that draw the core's three cells and the single MIM units, and the picture script (`doc/layout.md`) |
| `spice/` | upper levels: `orrbq_core`, `orrbq_analog`, `orrbq`, and the d_cosim wrapper of the logic |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks and the command benches in Python, and the configurations of the crossed corners and the yield record |
| `model/` | Verilog-A model of orrbq_analog, compiled by OpenVAF |
| `flow/` | OpenROAD flow of the calibration logic: script, configuration and constraints |
| `orrbq_meas/` | measurements: rawfile reader, cutoff, section fit, THD, noise, count-to-code, flow reports |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet and its plots (`doc/plots.py`), design review, review results, design failures, layout |
