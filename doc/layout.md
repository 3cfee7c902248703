# Drawn core

The core's three leaf cells, orrbq_ssf, orrbq_fvf and orrbq_branch, are drawn by one Magic script, `layout/orrbq_core.tcl`, from the kit's device generators. `make layout` runs it in batch Magic and writes `build/layout/CELL.gds` (and the .mag views), which are never committed. The upper levels stay netlists in `spice/`.

![The three cells, from make picture](layout.png)

## Floorplan

Each cell has one row of transistors at the bottom, a channel of metal3 tracks above it with one track for each net, and its MIM array above the channel. Every source, drain, gate and body terminal rises on its own metal2 line to the track of its net. The array's buses come down on metal4 into the same channel. Port labels sit on metal3 at the left end of each port's track.

Every transistor is generated with its guard ring. The fingers of a multi-finger device are strapped by a metal1 bar over their gate contacts, which the generator leaves apart. Each PMOS has its own n-well, tied by its ring to its body net, so M3's well is on O_F and M4's on VT as in the schematic. Each cell also has a substrate tie to VSSA, which in the FVF is the only one.

## Sizes

The script takes every size from two tables at its top, one line a device: transistor W, L and nf with the nets (drain, source, gate, body), and capacitor unit counts with the nets (top, bottom). A resize is a change of that line, and the array dimensions follow from the counts. The schematic's nf sets the fingers, and W/nf the finger width. A device split for matching is drawn as two instances whose widths add up to the schematic's W, which LVS merges.

## Matching

| Devices | Arrangement |
|---|---|
| P1, P2 | ABBA, each half 8 fingers of 8 um |
| MA1, MA2 | ABBA, each half one finger of 1 um |
| PA1, PA2 | ABBA, each half 2 fingers of 10 um |
| MS, MD | MD between the two halves of MS, each of 3 fingers of 1 um |
| PR1 and M4 | in different cells, so both have 20 um fingers at L 0.5, gate contacts on top and their own ring and n-well |
| MC1 and M1 | in different cells, so both are single fingers with the same orientation and ring (the schematic sizes them 8/6 and 10/10) |

## Capacitor arrays

Every capacitor is built from 30 x 30 um units of cap_mim_m3_1. The two capacitors of a section are interleaved in one array, and a ring of dummy units surrounds it. Units left over in the core are dummies too, at the ends of its first and last rows. A dummy's top plate is strapped to its bottom plate, and every dummy is tied to VSSA through a metal5 ring over the outer units.

The gaps between unit rows carry one metal4 track for a top plate and one metal3 track for a bottom plate, and their nets alternate from gap to gap between the two capacitors. Each unit reaches the gap above or below that carries its own nets. The first capacitor's tracks leave the array on the left and the second's on the right. The gaps are 4 um wide because the kit keeps unrelated metal3 1.34 um from a MIM plate (capm.11).

| Cell | Capacitor | Units | Top | Bottom | Array with its ring |
|---|---|---|---|---|---|
| orrbq_ssf | C1 | 33 | X_S | O_S | 9 x 9 |
| orrbq_ssf | C2 | 14 | O_S | VSSA | |
| orrbq_fvf | C1 | 14 | X_F | O_F | 10 x 9 |
| orrbq_fvf | C2 | 41 | O_F | VT | |
| orrbq_branch | CT | 11 | VT | VSSA | 6 x 5 |

## Results

The figures below are from `signoff run signoff/orrbq_core.toml` (DRC in KLayout's deck and Magic, LVS in netgen, extraction with `parasitics = "c"`), with P1 and P2 at W 128 L 8.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| orrbq_ssf | 105,585 um2 | 4,942 fF | clean | 4 devices, 4 ports match |
| orrbq_fvf | 120,809 um2 | 6,248 fF | clean | 4 devices, 5 ports match |
| orrbq_branch | 158,301 um2 | 2,336 fF | clean | 28 devices, 14 ports match |

The core_noise bench finds the code with the filter's own five-step search on the extracted core, with the DAC and the oscillator from their schematic netlists, and integrates the input-referred noise from 0.5 to 200 Hz. The schematic column is `signoff sim signoff/orrbq_core.toml core_noise --corner CORNER --schematic` with the same sizes.

| Corner | Code, extracted | Cutoff, extracted | Noise, extracted | Code, schematic | Noise, schematic |
|---|---|---|---|---|---|
| tt | 16 | 247.4 Hz | 46.2 uV | 13 | 48.0 uV |
| ss_cold | 31 | 215.2 Hz | 90.1 uV | 31 | 84.0 uV |
| ff_hot | 15 | 249.3 Hz | 52.5 uV | 12 | 54.5 uV |

The noise row (at most 60 uV) is missed at ss_cold. There the search ends at code 31 below the target cutoff, on the schematic too (229.7 Hz). With P1 and P2 at their former W 18 L 1, the same schematic run finds code 16 and 43.6 uV, so the miss comes with the new P1 and P2 and not with the layout.

Beside each MIM device, Magic reports about 0.087 pF per unit between the nets of its two plates (3.56 pF between O_F and VT for the 41 units of the FVF's C2). This adds about 5 % to each capacitor, so the extracted cutoff at a given code is lower and the search ends about three codes higher than on the schematic.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the three cells into `build/layout` |
| `make picture` | draws them and renders `doc/layout.png` with KLayout |
| `signoff extract signoff/orrbq_core.toml CELL` | extracts one cell and matches it in seconds |
| `signoff run signoff/orrbq_core.toml --only drc,lvs,pex` | DRC, LVS and extraction of the three cells |
| `signoff sim signoff/orrbq_core.toml core_noise --corner tt` | the noise row on the extracted core at one corner |

The planted fault `tests/faults/body_tie_contact.patch` removes the contact of every body tie, and LVS must fail on it.
