# sharp-tracker

sharp-tracker is a third-order Chebyshev tracking low-pass filter for the RF front end of a
terrestrial DTV tuner, in SKY130 at 1.8 V. It sits between the LNA and a harmonic-rejection
mixer, and a 6-bit code moves its -3 dB cutoff from 50 to 150 MHz with the LO, so that RF at
5·LO and 7·LO is rejected before down-conversion. It is the published hybrid architecture, a
passive RC pole followed by a Gm-C biquad whose transconductors are linearized by self-biased
multiple gated transistors (MGTR), carried from 90 nm to SKY130 with a fully differential
output, a bias and overdrive reset for 1.8 V devices, and capacitors rescaled around SKY130
parasitics.

```
 source 100 ohm diff            node A                       node B = out
 inp ──R1──┬──────► Gm1 ──────────●──────────► Gm2 ──────────●──────────► outp/outn
 inn ──R1──┤                      ▲                          │  ▲          (mixer: 1 pF/side)
           C1 bank                └──────── Gfb ◄────────────┤  └── Gd ◄──┘
                                  C_A bank                    C_B bank
 ibias ─► bias_mirror ─► vbn, vbp, vcm ─► four mgtr_gm, each with its cmfb_dda
 code<5:0> ─► the three banks
```

## Results

Figures from `make signoff`, that is `signoff run` on signoff/tracker.toml and
signoff/mgtr_gm.toml (ngspice 45, SKY130 tt, ss_cold at 1.62 V and -20 C, ff_hot at 1.98 V and
85 C). Every filter row simulates the extracted mgtr_gm core in all four cell places, with
the other blocks as schematics. The worst corner is given unless a corner is named. The
schematic column is the same run before the core's layout key was set.

| row | limit | extracted core | schematic | status |
|---|---|---|---|---|
| function (10 MHz over 500 MHz at the output) | ≥ 30 dB | 42.4 dB (ss_cold) | 42.9 dB | met |
| rejection at 500 MHz, 100 MHz code | ≥ 30 dB | 42.1 dB (ss_cold) | 42.6 dB | met |
| rejection at 700 MHz, 100 MHz code | ≥ 40 dB | 50.8 dB (ss_cold) | 51.4 dB | met |
| IM3, two -12 dBm tones at 45 and 50 MHz | ≤ -34 dBc | -38.5 dBc (ff_hot), -39.8 at tt | -38.9 dBc | met |
| IM3 under mismatch, 8 samples at tt | ≤ -34 dBc | -36.2 dBc over 7 samples, sample 6 voided | -38.7 dBc | open |
| technique: IM3 penalty with the secondary pair held off, tt | ≥ 4 dB | 1.70 dB | 2.13 dB | open |
| technique: recoded cutoff against the 100 MHz cutoff, tt | ≤ 6 % | 1.40 % | 1.51 % | met |
| input-referred noise at 10 MHz | ≤ 8 nV/rtHz | 7.94 (ff_hot), 7.02 at tt | 7.96 | met |
| tracking error, 50 / 100 / 150 MHz | ≤ 6 % | 0.62 / 1.44 / 2.57 % | 1.11 / 1.41 / 2.84 % | met |
| CMFB phase margin, code 0 | ≥ 50 deg | 75.1 deg (ss_cold) | 78.2 deg | met |
| CMFB phase margin, code 63 | ≥ 50 deg | 58.7 deg (ff_hot) | 62.0 deg | met |
| start-up settling after the supply passes 1.62 V | ≤ 2 us | 1.91 us (ss_cold) | 1.64 us | met |
| power at 1.8 V, tt | ≤ 22 mW | 21.76 mW | 21.71 mW | met |
| model against transistors, two-tone IM3 | ≤ 3 dB | 1.26 dB (ss_cold), 0.85 at tt | | met |
| IM3 at tt (stretch) | ≤ -40 dBc | -39.8 dBc | -40.2 dBc | missed |
| passband ripple (stretch) | ≤ 0.5 dB | 1.36 dB (ss_cold) | 1.41 dB | missed |
| transconductor output offset, 30 samples (reported) | none | 7.8 mV (3 sigma) | | reported |

The drawn core alone (signoff/mgtr_gm.toml): Magic DRC and the kit's KLayout deck clean,
netgen LVS match, capacitance extracted, 8699 µm², start-up 1.27 / 1.84 / 1.84 us at
tt / ss_cold / ff_hot against 2 us, untrimmed offset -8.6 to 6.9 mV (3 sigma). The crossings
(`make crossings`, schematic) miss IM3 by 0.2 dB at ss_cold with low resistors and capacitors
and start-up by 6 ns at ss, 1.98 V, -20 C.

The model row compares the behavioural model (Behavioural model, in doc/) with the
transistors' own two-tone at each corner. The three planted faults of the two configurations
(the start-up path removed, the control gates wired to vbn, a load source drawn on the wrong
net) were each caught by the item they aim at in the same run (Design notes, Planted faults).

What is still open, and why, stands on the pending list that `signoff run` prints. The Design
notes keep each failure with its cause and fix, and the Design review keeps the review
findings with the runs that cover them (both in doc/). The layout is described in
Transconductor layout (doc/), and the Datasheet (doc/) is the reference manual for a user of the
filter.

![mgtr_gm layout](doc/mgtr_gm_layout.png)

## Blocks

| cell | file | ports |
|---|---|---|
| tracker (top) | design/tracker.spice | inp inn outp outn code0 … code5 ibias vcm vdd vss |
| rcpole | design/rcpole.spice | inp inn rcp rcn code0 … code5 vss |
| mgtr_gm (drawn) | design/mgtr_gm.spice, layout/mgtr_gm.py | inp inn outp outn vctl vfb vbn vbp vcm vdd vss |
| cmfb_dda (drawn inside mgtr_gm) | design/cmfb_dda.spice | outp outn vcm vfb vbn vdd vss |
| capbank6 | design/capbank6.spice | p n code0 … code5 vss |
| bias_mirror | design/bias_mirror.spice | ibias vbn vbp vcas vcm vdd vss |

The bench takes IBIAS = 50 µA into ibias. vcm is brought out as the common-mode reference of
the driving stage. In mgtr_gm, vfb is the DDA output and vctl the load gates. The top joins
the two cells' vfb and vctl on each node over one route, and holds the capacitors from each
node to its load gates and the cross-node cancellers of the common-mode loops.

## Use

The project needs the sign-off command `signoff`, ngspice 45, Magic, Netgen, KLayout's Python
module (klayout.db under $PYTHON_EXE) and the SKY130 kit under $PDK_ROOT, all installed on the
machine. Only a last line SIGNOFF PASS from `signoff` is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | does |
|---|---|
| `make setup filter` | installs the Python packages, then runs the whole filter at typical (function and ac benches) |
| `make setup test` | installs the Python packages, then `signoff run` on each configuration in signoff/ and the pytest suite |
| `make bench BENCH=twotone CORNER=ss_cold` | one bench at one corner while designing |
| `make blocks` | the block characterisation decks at typical |
| `make bank-im3` | node A's bank alone at node A's two-tone swing, at tt and ff_hot |
| `make crossings` | the corner crossings, once outside CI (crossings/tracker_crossings.toml) |
| `make cell-sweep` | the transconductor's DC sweep and static IM3 at the three corners |
| `make gds extracted plot` | draws the core into build/gds, extracts it with its fingers merged, and renders doc/mgtr_gm_layout.png |
| `make response` | the response bench at the codes nearest 50, 100 and 150 MHz at the three corners, once outside CI (doc/tools/curves.toml), drawn into doc/response.png |
| `make datasheet` | regenerates the tables of the Datasheet (doc/) from the run folders of the last `make signoff` |
| `make im3-levels iip3` | the twotone bench at tt at six tone levels, then the model's IM3 against tone level with those points (doc/model_im3.png) |
| `make cutoff-curve noise-curve` | the model's cutoff against code and noise against frequency at the three corners (doc/model_cutoff.png, doc/model_noise.png) |

`make setup test` is the test command that CI runs.

## Benches

| bench | does | prints |
|---|---|---|
| function | whole filter from its operating point, 10 and 500 MHz at -12 dBm each | sel_db |
| ac | finds the 100 MHz code by successive approximation on the -3 dB point, then the response | rej500_db rej700_db ripple_db fc_mhz gain10_db code |
| twotone | 45 and 50 MHz at -12 dBm each, coherent 400 ns window | im3_dbc |
| noise | .noise at the 100 MHz code, source resistors noiseless | vn10_nv |
| tracking | -3 dB cutoff of all 64 codes | err50_pct err100_pct err150_pct |
| cmfb | each node's loop opened at its vfb-to-vctl route, double injection, codes 0 and 63 | pm_code0_deg pm_code63_deg |
| startup | 10 µs supply ramp, codes 0 and 63 | settle_us p_mw |
| offset | one mgtr_gm in unity feedback, 30 mismatch samples | vos_mv |
| node_caps (no row) | capacitance per side of the pole node, node A and the output at codes 0 and 63, from the operating point | n0_pole n0_nodea n0_output, with c0_ and unit_ figures in fF |
| capbank6_im3 (no row) | node A's bank alone, fed from 200 ohm per side, 45 and 50 MHz at 0.27 V per tone | im3_dbc msb_plate_min_v msb_plate_max_v |
| mgtr_gm_dc (no row) | one cell's DC transfer at its input common mode of vcm and vcm ± 30 mV, outputs held at vcm | gm and static two-tone IM3 at 0.22 and 0.27 V per tone, from measure.sweep |
| technique (command) | a netlist copy with vct tied to vss, recoded to the original's cutoff, two-tone on both | im3_gain_db recode_err_pct |
| model (command) | the behavioural model's block benches (mgtr_gm_dc, node_caps, cm_impedance, mgtr_gm_noise, rcpole_noise), its prediction, and the twotone bench for comparison | im3_err_db, with the model's and the transistors' IM3 |
| response (no row, doc/tools/curves.toml) | every code's -3 dB point, then the response of the codes nearest 50, 100 and 150 MHz into code*.dat | code50 code100 code150 |

Sources are 50 ohm per side with the common mode copied from vcm, code pins are driven
through 1 kohm, and each output is loaded with 1 pF. Every bench from an operating point
prints the supply current, the four vct and tail gates, both node common modes and each main
pair's sources against its replica's, and voids its run if a self-biased branch sits at zero
current or a servo at the supply, a node's common mode is more than 50 mV from vcm, or a main
pair's sources are more than 30 mV from its replica's.
The Python in measure/ (coherent DFT, IM3, selectivity, static IM3 from a DC sweep, the netlist copy with the secondary
pair held off) needs numpy. The behavioural model in model/ (Behavioural model, in doc/) needs
numpy and scipy, its curves and the datasheet's plots matplotlib, and the tests pytest.
