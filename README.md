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
 ibias ─► bias_mirror ─► vbn, vbp, vcas, vcm ─► four mgtr_gm, each with its cmfb_dda
 code<5:0> ─► the three banks
```

## Results

Schematic figures from `signoff run signoff/tracker.toml` (ngspice 45, SKY130 tt, ss_cold at
1.62 V and -20 C, ff_hot at 1.98 V and 85 C); worst over the corners unless a corner is
named. No layout is drawn yet, so no figure comes from an extracted netlist.

| row | limit | result | status |
|---|---|---|---|
| function (10 MHz over 500 MHz at the output) | ≥ 30 dB | 40.1 dB (ss_cold), 43.2 dB at tt | met |
| rejection at 500 MHz, 100 MHz code | ≥ 30 dB | 37.7 dB (ss_cold) | met |
| rejection at 700 MHz, 100 MHz code | ≥ 40 dB | 46.4 dB (ss_cold) | met |
| IM3, two -12 dBm tones at 45 and 50 MHz | ≤ -34 dBc | -26.5 dBc (ss_cold), -28.4 dBc at tt | missed |
| IM3 under mismatch, 8 samples at tt | ≤ -34 dBc | -27.0 dBc | missed |
| technique: IM3 penalty with the secondary pair held off, tt | ≥ 4 dB | 5.1 dB (-23.3 against -28.4 dBc) | met |
| technique: recoded cutoff against the 100 MHz cutoff, tt | ≤ 6 % | 0.95 % (codes 8 and 12) | met |
| input-referred noise at 10 MHz | ≤ 8 nV/rtHz | 8.46 (ff_hot), 7.40 at tt | missed at ff_hot |
| tracking error, 50 / 100 / 150 MHz | ≤ 6 % | 1.5 / 1.2 / 9.7 % (150 MHz at ss_cold) | missed at 150 MHz |
| CMFB phase margin, code 0 | ≥ 50 deg | 18.8 deg (ff_hot) | missed |
| CMFB phase margin, code 63 | ≥ 50 deg | 61.8 deg (ss_cold) | met |
| start-up settling after the supply passes 1.62 V | ≤ 2 us | 0.93 us at tt, no figure at ss_cold | open |
| power at 1.8 V, tt | ≤ 22 mW | 18.2 mW | met |
| passband ripple (stretch) | ≤ 0.5 dB | 1.33 dB (ss_cold), 0.99 dB at tt | missed |
| transconductor output offset, 30 samples (reported) | none | 15.1 mV (3 sigma about the mean) | reported |

What is still open, and why, stands on the pending list that `signoff run` prints. The Design
notes keep each failure with its cause and fix, and the Design review keeps the review
findings with the runs that cover them (both in doc/).

## Blocks

| cell | file | ports |
|---|---|---|
| tracker (top) | design/tracker.spice | inp inn outp outn code0 … code5 ibias vcm vdd vss |
| rcpole | design/rcpole.spice | inp inn rcp rcn code0 … code5 vss |
| mgtr_gm | design/mgtr_gm.spice | inp inn outp outn vctl vfb vbn vbp vcas vcm vdd vss |
| cmfb_dda | design/cmfb_dda.spice | outp outn vcm vfb vbn vcas vdd vss |
| capbank6 | design/capbank6.spice | p n code0 … code5 vss |
| bias_mirror | design/bias_mirror.spice | ibias vbn vbp vcas vcm vdd vss |

The bench takes IBIAS = 50 µA into ibias. vcm is brought out as the common-mode reference of
the driving stage. In mgtr_gm, vfb is the DDA output and vctl the load gates; the top joins
the two cells' vfb and vctl on each node over one route.

## Use

The project needs the sign-off command `signoff`, ngspice 45 and the SKY130 kit under
$PDK_ROOT, all installed on the machine. Only a last line SIGNOFF PASS from `signoff` is a
sign-off; SIGNOFF OPEN means that everything that failed is on the pending list.

| command | does |
|---|---|
| `make setup filter` | installs the Python packages, then runs the whole filter at typical (function and ac benches) |
| `make setup test` | installs the Python packages, then `signoff run` on each configuration in signoff/ and the pytest suite |
| `make bench BENCH=twotone CORNER=ss_cold` | one bench at one corner while designing |
| `make blocks` | the block characterisation decks at typical |
| `make bank-im3` | node A's bank alone at node A's two-tone swing, at tt and ff_hot |
| `make crossings` | the corner crossings, once outside CI (crossings/tracker_crossings.toml) |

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
| technique (command) | a netlist copy with vct tied to vss, recoded to the original's cutoff, two-tone on both | im3_gain_db recode_err_pct |

Sources are 50 ohm per side with the common mode copied from vcm, code pins are driven
through 1 kohm, and each output is loaded with 1 pF. Every bench from an operating point
prints the supply current, the four vct, both node common modes and the four main-pair tails,
and voids its run if a self-biased branch sits at zero current, a node's common mode is more
than 50 mV from vcm, or a tail's drain is below that of the bias mirror's reference device.
The Python in measure/ (coherent DFT, IM3, selectivity, the netlist copy with the secondary
pair held off) needs numpy; its tests need pytest.
