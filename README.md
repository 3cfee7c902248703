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

Every figure below is from a schematic simulation: `signoff run signoff/orrbq.toml` of the first-cut commit, on this machine, at the three corners of the locked limits (tt at 1.8 V and 27 C, ss_cold at 1.62 V and 0 C with resistors and capacitors high, ff_hot at 1.98 V and 70 C with them low). Nothing is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| Row (bench) | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Cutoff after calibration (cal) | 237.5 to 262.5 Hz | 248.6 Hz, code 13 | 243.6 Hz, code 15 | 247.6 Hz, code 11 | met on the schematic |
| 10 Hz gain less 1 kHz gain (cal) | at least 44 dB | 51.4 dB | 51.8 dB | 51.5 dB | met on the schematic |
| DONE after reset release (cal) | at most 15 ms | 13.05 ms | 13.05 ms | 13.05 ms | met |
| Power after calibration (cal) | at most 40 nW at tt | 23.2 nW | | | met |
| Branch settled after the hand-over (cal) | at most 9.5 ms | 6.1 ms | 7.8 ms | 5.4 ms | met |
| THD, 175 mVpp at 50 Hz (thd) | at most -40 dB | -23.2 dB | -22.3 dB | -24.3 dB | pending |
| Noise, 0.5 to 200 Hz (noise) | at most 60 uV | 46.3 uV | 43.6 uV | 54.5 uV | met on the schematic, stretch of 40 uV missed |
| Tracking, 30 samples (track) | within 2.5 % | | 10 samples stall, others -10.5 to +59.8 % | | pending |
| Start-up after the supply ramp (startup) | at most 9.5 ms | 5.8 ms | 10.8 ms | 7.4 ms | pending at ss_cold |
| Phase margin of the VT loop (loop) | at least 60 deg | 89.0 deg | 91.9 deg | 88.7 deg | met |
| Least window of the stack (dc) | at least 3 UT | 5.2 UT | 4.6 UT | 3.03 UT | met |
| VT headroom below VDDA (dc) | at least 10 mV | 356 mV | 60 mV | 730 mV | met |
| DAC span, I(0)/I(13) and I(31)/I(13) (dac_sweep) | at most 0.70, at least 1.40 | 0.683, 1.439 | 0.684, 1.439 | 0.682, 1.439 | met |

The cal bench simulates the whole IP from the supply ramp through DONE and 13 ms beyond it, then runs .ac at the code found. It took 15.7 CPU minutes at tt, 13.3 at ss_cold and 14.5 at ff_hot (its `cpu_minutes` figure), against a budget of 10 minutes a corner. The whole `signoff run` took 24 minutes 48 seconds of wall time and 144 CPU minutes on this machine's 8 cores; `.ci/run` prints its own wall time at the end.

A static sweep of f_OSC per code at tt (`make osc-sweep`) predicts code 13. The calibration at tt found 13, and with EN raised 20 ms before reset release (`make early-en`) it found 12, with DONE 13.04 ms after the release, the hand-over settled in 7.7 ms and the cutoff at 242.5 Hz. f_OSC at code 13 lies 0.03 counts under the decision threshold, where an asynchronous window reads 126 or 127, so both results lie within one count of the prediction. The early-EN run took 17.8 CPU minutes.

Tracking at the ends of the code range (`make track-ends`, no mismatch) gave -10.9 % at code 0 and -3.7 % at code 31 at tt, -5.9 % and -11.9 % at ss_cold, and -3.1 % and -4.3 % at ff_hot, against a systematic error of 1 %.

## Use

`make` netlists the schematics, builds the logic and runs the whole-IP calibration at typical (`signoff sim signoff/orrbq.toml cal --corner tt`). `make test` runs the Python and logic tests with pytest, then `signoff run signoff/orrbq.toml`.

The project needs `signoff`, the sign-off command installed on the design machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists every figure not yet met and every part not yet built.

Other tools are used where the machine has them: ngspice 45 with d_cosim, Icarus Verilog, Yosys, xschem and the sky130A PDK under `$PDK_ROOT`. The measurements need Python 3.11 with numpy and scipy, and the tests need pytest. `.ci/run` installs the Python packages and runs `make test`.

| Target | What it runs |
|---|---|
| `make` | whole-IP calibration at tt |
| `make test` | pytest, then `signoff run` |
| `make sections` | SSF and FVF alone at tt, ω0 and Q beside the formula |
| `make osc-sweep` | f_OSC at every code at tt and the code that the search should find |
| `make early-en` | calibration at tt with EN raised 20 ms before reset release |
| `make track-ends` | tracking at codes 0 and 31 at the three corners, without mismatch |
| `make layout` | draws orrbq_ssf, orrbq_fvf and orrbq_branch in Magic into `build/layout` |
| `make picture` | the drawn cells rendered into `doc/layout.png` |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, the sources of the leaf cells |
| `layout/` | Magic script that draws the core's three cells, and the picture script (`doc/layout.md`) |
| `spice/` | upper levels: `orrbq_core`, `orrbq_analog`, `orrbq`, and the d_cosim wrapper of the logic |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks and the command benches in Python |
| `orrbq_meas/` | measurements: rawfile reader, cutoff, THD, noise, count-to-code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, review results, design failures |
