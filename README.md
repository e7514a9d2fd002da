# sharp-tracker

sharp-tracker is a third-order Chebyshev tracking low-pass filter for the RF front end of a
terrestrial DTV tuner, in SKY130 at 1.8 V. It sits between the LNA and a harmonic-rejection
mixer, and a 6-bit code moves its -3 dB cutoff from 50 to 150 MHz with the LO, so that RF at
5·LO and 7·LO is rejected before down-conversion. It follows the published hybrid
architecture, a passive RC pole followed by a Gm-C biquad of four identical multiple gated
transistor (MGTR) transconductors (mgtr_gm), carried from 90 nm to SKY130 with a fully
differential output, a bias and overdrive reset for 1.8 V devices, and capacitors rescaled
around SKY130 parasitics.

Each mgtr_gm sums a degenerated lvt main pair, which carries nearly all of the Gm, with a
small regular-threshold secondary pair biased near threshold, whose positive g3 cancels part
of the main pair's negative g3. The secondary gates sit about 0.3 V below the inputs. Two
servos fed from bias_mirror set the main pair's triode tail and the secondary pair's gate
shift, so the cell has no self-biased branch and no zero-current state. Each filter node has
one common-mode loop, made of the differential-difference amplifiers (cmfb_dda) of its two
cells, one integrator that the two share on vint, and capacitors from the node to its load
gates.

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
signoff/mgtr_gm.toml with ngspice 45. Both configurations ended SIGNOFF PASS. Every filter row
simulates the extracted mgtr_gm core in all four cell places, with the other blocks as
schematics. The five locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, low), ss_hot (ss, 1.62 V, 85 C,
high) and ss_cold_rlow (ss, 1.62 V, -20 C, low). The worst corner is given with its name. No
schematic run of the present cell is kept, so the table has no schematic column.

| row | what | limit | worst, extracted core | status |
|---|---|---|---|---|
| function_tt | 10 MHz over 500 MHz at the output, tt | ≥ 30 dB | 42.7 dB | met |
| function | the same at every corner | ≥ 30 dB | 41.5 dB (ss_cold) | met |
| reject_500 | rejection at 500 MHz, 100 MHz code | ≥ 30 dB | 41.4 dB (ss_cold) | met |
| reject_700 | rejection at 700 MHz, 100 MHz code | ≥ 40 dB | 50.2 dB (ss_cold) | met |
| im3 | two -12 dBm tones at 45 and 50 MHz, 100 MHz code | ≤ -34 dBc | -37.9 dBc (ss_cold_rlow), -45.4 at tt | met |
| im3_mismatch | the same under mismatch, 8 samples at tt | ≤ -34 dBc | -40.7 dBc (sample 1), no sample voided | met |
| technique | IM3 penalty with the secondary pair held off, tt | ≥ 4 dB | 4.77 dB | met |
| technique_recode | recoded cutoff against the 100 MHz cutoff, tt | ≤ 6 % | 0.97 % | met |
| noise | input-referred noise at 10 MHz | ≤ 8 nV/rtHz | 7.31 (ss_hot) | met |
| track_50 | nearest code against 50 MHz | ≤ 6 % | 1.03 % (ss_cold) | met |
| track_100 | nearest code against 100 MHz | ≤ 6 % | 2.33 % (ss_hot) | met |
| track_150 | nearest code against 150 MHz | ≤ 6 % | 2.15 % (ss_cold_rlow) | met |
| cmfb_pm_code0 | common-mode loop phase margin, code 0 | ≥ 50 deg | 69.0 deg (ff_hot) | met |
| cmfb_pm_code63 | common-mode loop phase margin, code 63 | ≥ 50 deg | 65.2 deg (ff_hot) | met |
| startup | settling to within 10 mV after the supply passes 1.62 V | ≤ 2 us | 1.61 us (ff_hot) | met |
| power | supply power at 1.8 V, tt | ≤ 22 mW | 21.70 mW | met |
| model_im3 | behavioural model against the transistors' two-tone IM3, at the twotone bench's code | ≤ 3 dB | 1.95 dB (ss_cold), 0.49 at tt | met |
| im3_typical (stretch) | IM3 at tt | ≤ -40 dBc | -45.4 dBc | met |
| ripple (stretch) | passband ripple, 100 MHz code | ≤ 0.5 dB | 1.54 dB (ss_cold), 1.24 at ff_hot | missed |
| offset (reported) | transconductor output offset, 30 samples at tt, untrimmed | none | -8.1 to 8.2 mV (3 sigma) | reported |

The drawn core alone is judged by signoff/mgtr_gm.toml in the same `make signoff`. Magic DRC
and the kit's KLayout deck found it clean, netgen LVS matched 71 devices and 12 ports, and
Magic extracted 1610 fF of wiring from its 11328 µm². Its own start-up row, one extracted
cell with a schematic bias_mirror, gives 0 / 0.74 / 1.46 / 0.04 / 0.08 us at tt / ss_cold /
ff_hot / ss_hot / ss_cold_rlow against 2 us, where zero means settled before the supply
reached 1.62 V. Its untrimmed offset is -5.5 to 7.1 mV (3 sigma, 30 samples at tt).

The model row compares the behavioural model (Behavioural model, in doc/) with the
transistors' own two-tone at each corner, both at the twotone bench's code, where the model's
cutoff is within 0.05 % of the ac bench's. The three planted faults were each caught by the item
they aim at in the same run. The fault servo_mirror_swapped (the shift servo's mirror output
drawn with drain and gate swapped) left the drawn cell's startup row without a figure at every
corner, load_source_on_lp (a load source drawn on the wrong net) failed its LVS, and
st_gate_on_input (the secondary gates on the inputs instead of the shifted nodes) took the
filter's technique row to 2.73 dB (Design notes, Results of the present design).

The corner crossings that are not locked corners (ss at 1.98 V and -20 C, ff at 1.62 V and
-20 C, ff at 1.98 V and 85 C with resistors and capacitors high, ff at 1.62 V and 85 C) were run
once with `make crossings` on the extracted core and ended SIGNOFF PASS. Their worst figures
are IM3 -44.2 dBc, noise 7.23 nV/rtHz, 150 MHz tracking 3.65 %, CMFB margin 69.2 deg and
start-up 1.56 us, and the ripple (stretch) is missed there too, 1.34 to 1.56 dB (Datasheet,
Corner crossings). The cell's own budget on its DC sweep (`make cell-sweep`, extracted core) is
missed. Its static IM3 is -42.6 / -36.8 dBc at 0.22 / 0.27 V per tone at tt and -37.0 /
-31.4 dBc at ss_cold_rlow against -44 / -40 dBc, and its g3_ratio is 0.80 at ff_hot and 0.51
at ss_hot against 0.5. The transconductor's g1 and g3 curves (doc/mgtr_gm_curves.png, `make
mgtr-curves`, extracted core at tt) show the secondary pair's g3 positive only within 0.24 V of
zero input.
`make mismatch-scan` ran the operating point over 60 fixed mismatch seeds at tt with no sample
voided and every node within 15.3 mV of vcm, and the start-up over 8 samples (Design notes,
Common-mode amplifier and one integrator a node). Under mismatch at ss_cold_rlow, which the
im3_mismatch row does not judge, one of 8 samples gives -32.65 dBc against -34 dBc (Design
notes, IM3 under mismatch at ss_cold_rlow); it stays on the pending list.

The Design notes keep each failure with its cause and fix, and the Design review keeps the
review findings with the runs that cover them (both in doc/). The layout is described in
Transconductor layout (doc/), and the Datasheet (doc/) is the reference manual for a user of
the filter.

![mgtr_gm layout](doc/mgtr_gm_layout.png)

## Blocks

| cell | file | ports |
|---|---|---|
| tracker (top) | design/tracker.spice | inp inn outp outn code0 … code5 ibias vcm vdd vss |
| rcpole | design/rcpole.spice | inp inn rcp rcn code0 … code5 vss |
| mgtr_gm (drawn) | design/mgtr_gm.spice, layout/mgtr_gm.py | inp inn outp outn vctl vfb vint vbn vbp vcm vdd vss |
| cmfb_dda (drawn inside mgtr_gm) | design/cmfb_dda.spice | outp outn vcm vfb vint vbn vdd vss |
| capbank6 | design/capbank6.spice | p n code0 … code5 vss |
| bias_mirror | design/bias_mirror.spice | ibias vbn vbp vcas vcm vdd vss |

The bench takes IBIAS = 50 µA into ibias. vcm is brought out as the common-mode reference of
the driving stage. In mgtr_gm, vfb is the DDA output and vctl the load gates. The top joins
the two cells' vfb and vctl on each node over one route, and holds the capacitors from each
node to its load gates. The inner nets that the benches read (vtg, vls, vct, sp, sn, smr,
tail) are labelled in the drawn core, as Transconductor layout (doc/) lists them.

## Use

The project needs the sign-off command `signoff`, ngspice 45, Magic, Netgen, KLayout's Python
module (klayout.db under $PYTHON_EXE) and the SKY130 kit under $PDK_ROOT, all installed on the
machine. Only a last line SIGNOFF PASS from `signoff` is a sign-off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| command | does |
|---|---|
| `make setup filter` | installs the Python packages, then runs the whole filter at typical (function and ac benches) |
| `make setup test` | installs the Python packages, then `signoff run` on each configuration in signoff/ and the pytest suite |
| `make bench BENCH=twotone CORNER=ss_cold` | one bench at one corner while designing |
| `make blocks` | the block characterisation decks at typical |
| `make bank-im3` | node A's bank alone at node A's two-tone swing, at tt and ff_hot |
| `make crossings` | the corner crossings that are not locked corners, once outside CI (crossings/tracker_crossings.toml) |
| `make mismatch-scan` | the filter's operating point over 60 fixed mismatch seeds (op_scan) and its start-up over 8, at tt on the extracted core |
| `make mgtr-curves` | the transconductor's g1 and g3 against differential input at tt, of the cell, the main pair and the secondary pair (doc/mgtr_gm_curves.png) |
| `make cell-sweep` | the transconductor's DC sweep at the five locked corners, which gives on the extracted core a Gm of 4.98 to 6.53 mS at vcm, a g3 of +0.30 or more for the secondary pair alone and a g3_ratio of 0.80 at worst (ff_hot) |
| `make attempt ATTEMPT=doc/attempts/tail_on_servo.patch BENCH=technique CORNERS=tt` | copies the tracked files to build/attempt, applies a design attempt's patch there (the attempts of the Design notes), redraws and extracts the core, and runs one bench at CORNERS |
| `make gds extracted plot` | draws the core into build/gds, extracts it with its fingers merged, and renders doc/mgtr_gm_layout.png |
| `make response` | the response bench at the codes nearest 50, 100 and 150 MHz at tt, ss_cold and ff_hot, once outside CI (doc/tools/curves.toml), drawn into doc/response.png |
| `make datasheet` | regenerates the tables of the Datasheet (doc/) from the run folders of the last `make signoff` |
| `make im3-levels iip3` | the twotone bench at tt at six tone levels, then the model's IM3 against tone level with those points (doc/model_im3.png) |
| `make cutoff-curve noise-curve` | the model's cutoff against code and noise against frequency at tt, ss_cold and ff_hot (doc/model_cutoff.png, doc/model_noise.png) |

The bench, filter, cell-sweep and bank-im3 targets draw and extract the core first. CI
(.ci/run) runs the main job `make setup filter` and then the test command `make setup test`.

## Benches

| bench | does | prints |
|---|---|---|
| function | whole filter from its operating point, 10 and 500 MHz at -12 dBm each | sel_db |
| ac | finds the 100 MHz code by successive approximation on the -3 dB point, then the response | rej500_db rej700_db ripple_db fc_mhz gain10_db code |
| twotone | 45 and 50 MHz at -12 dBm each, coherent 400 ns window | im3_dbc |
| noise | .noise at the 100 MHz code, source resistors noiseless | vn10_nv |
| tracking | -3 dB cutoff of all 64 codes | err50_pct err100_pct err150_pct |
| cmfb | each node's loop opened at its vfb-to-vctl route, double injection, codes 0 and 63 | pm_code0_deg pm_code63_deg |
| startup | 10 µs supply ramp, codes 0 and 63, the time after the supply passes 1.62 V at which the output common mode and every vls are last more than 10 mV from their final values, with the run voided unless both nodes end within 50 mV of vcm, vcm and every vls within 10 mV of the operating point, and the supply current within 2 % of the operating point's | settle_us p_mw |
| cell_startup (signoff/mgtr_gm.toml) | one drawn cell as the damping cell with a schematic bias_mirror, 10 µs supply ramp, the time after the supply passes 1.62 V at which its output common mode and vls are last more than 10 mV from their final values | settle_us |
| offset | one mgtr_gm in unity feedback, 30 mismatch samples | vos_mv |
| node_caps (no row) | capacitance per side of the pole node, node A and the output at codes 0 and 63, the mean of both sides, from the operating point | n0_pole n0_nodea n0_output, with c0_ and unit_ figures in fF |
| capbank6_im3 (no row) | node A's bank alone, fed from 200 ohm per side, 45 and 50 MHz at 0.27 V per tone | im3_dbc msb_plate_min_v msb_plate_max_v |
| mgtr_gm_dc (no row) | one cell's DC transfer at its input common mode of vcm and vcm ± 30 mV, outputs held at vcm (which leaves the cell's loop open and its loads nearly off, and changes no differential current), then again with vct held at vss (main pair alone) and with vtg held at vss (secondary pair alone) | Gm and static two-tone IM3 at 0.22 and 0.27 V per tone, g1 and g3 of the cell, of the main pair alone and of the secondary pair alone, and g3_ratio, from measure.sweep |
| technique (command) | a netlist copy with vct tied to vss, recoded to the original's cutoff, two-tone on both | im3_gain_db recode_err_pct |
| model (command) | the behavioural model's block benches (mgtr_gm_dc, mgtr_gm_ac, node_caps, cm_impedance, mgtr_gm_noise, rcpole_noise), its prediction at the twotone bench's code, the twotone bench, and the ac bench at that code for the cutoff | im3_err_db model_fc_err_pct, with the model's and the transistors' IM3 and cutoff |
| op_scan (no row) | the filter's operating point, each node's common mode against a 30 mV window and each node's integrator (vint) against the rails | cm_a_mv cm_b_mv vint_a vint_b |
| response (no row, doc/tools/curves.toml) | every code's -3 dB point, then the response of the codes nearest 50, 100 and 150 MHz into code*.dat | code50 code100 code150 |

Sources are 50 ohm per side with the common mode copied from vcm, code pins are driven
through 1 kohm, and each output is loaded with 1 pF. Every bench from an operating point
includes benches/common/bias_check.sp and bias_check_secondary.sp. They print the supply
current, the four tail-servo gates (vtg), both node common modes, each main pair's mean
source against its replica's, the four shift-servo gates (vls) and the four control gates
(vct). The run is voided when a vtg or vls is below 0.3 V or within 20 mV of the supply, a vct
is more than 120 mV below the supply, a node's common mode is more than 50 mV from vcm, or a
main pair's sources are more than 30 mV from its replica's. The technique copy includes only
bias_check.sp, because its vct is tied to vss.

The Python in measure/ (coherent DFT, IM3, selectivity, static IM3 and g1 and g3 from a DC
sweep, the netlist copy with the secondary pair held off) needs numpy. The behavioural model
in model/ (Behavioural model, in doc/) needs numpy and scipy, its curves and the datasheet's
plots matplotlib, and the tests pytest.
