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
| MS, MD | MD between the two halves of MS, each of 4 fingers of 1 um |
| PR1 and M4 | in different cells, so both have 20 um fingers at L 0.5, gate contacts on top and their own ring and n-well |
| MC1 and M1 | in different cells, so both are one finger of W 0.5 L 20 with the same orientation and ring |

## Capacitor arrays

Every capacitor is built from 30 x 30 um units of cap_mim_m3_1. The two capacitors of a section are interleaved in one array, and a ring of dummy units surrounds it. Units left over in the core are dummies too, at the ends of its first and last rows. A dummy's top plate is strapped to its bottom plate, and every dummy is tied to VSSA through a metal5 ring over the outer units.

The gaps between unit rows carry one metal4 track for a top plate and one metal3 track for a bottom plate, and their nets alternate from gap to gap between the two capacitors. Each unit reaches the gap above or below that carries its own nets. The first capacitor's tracks leave the array on the left and the second's on the right. The gaps are 4 um wide because the kit keeps unrelated metal3 1.34 um from a MIM plate (capm.11).

| Cell | Capacitor | Units | Top | Bottom |
|---|---|---|---|---|
| orrbq_ssf | C1 | 22 | X_S | O_S |
| orrbq_ssf | C2 | 38 | O_S | VSSA |
| orrbq_fvf | C1 | 36 | X_F | O_F |
| orrbq_fvf | C2 | 37 | O_F | VT |
| orrbq_branch | CT | 22 | VT | VSSA |

## Results

`signoff run signoff/orrbq_core.toml --only drc,lvs,pex` of this commit finds no DRC error in KLayout's deck or in Magic, and LVS matches in netgen for all three cells. Their areas are 125,770 um2 (orrbq_ssf), 158,970 um2 (orrbq_fvf) and 223,990 um2 (orrbq_branch).

The core_noise bench finds the code with the filter's own five-step search on the extracted core, with the DAC and the oscillator from their schematic netlists, and integrates the input-referred noise from 0.5 to 200 Hz (`signoff sim signoff/orrbq_core.toml core_noise`).

| Corner | Code | Cutoff | Noise |
|---|---|---|---|
| tt | 15 | 246.9 Hz | 50.5 uV |
| ss_cold | 31 | 245.4 Hz | 50.1 uV |
| ff_hot | 13 | 245.1 Hz | 55.8 uV |

Beside each MIM device, Magic reports about 0.087 pF per unit between the nets of its two plates. This adds about 5 % to each capacitor, so the extracted cutoff at a given code is lower than on the schematic, and at ss_cold the search reaches code 31.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the three cells into `build/layout` |
| `make picture` | draws them and renders `doc/layout.png` with KLayout |
| `signoff extract signoff/orrbq_core.toml CELL` | extracts one cell and matches it in seconds |
| `signoff run signoff/orrbq_core.toml --only drc,lvs,pex` | DRC, LVS and extraction of the three cells |
| `signoff sim signoff/orrbq_core.toml core_noise --corner tt` | the noise row on the extracted core at one corner |

The planted fault `tests/faults/body_tie_contact.patch` removes the contact of every body tie, and LVS must fail on it.
