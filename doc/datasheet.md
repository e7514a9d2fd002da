# sharp-tracker datasheet

sharp-tracker is a third-order Chebyshev low-pass filter whose -3 dB cutoff tracks the LO of a
terrestrial DTV tuner. It is placed between the LNA and a harmonic-rejection mixer and rejects
RF at 5·LO and 7·LO before down-conversion. A 6-bit code sets the cutoff, and the codes cover
50 to 150 MHz at every corner. The filter is built in SKY130 at 1.8 V from 1.8 V devices only
(nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1).

A passive RC pole is followed by a Gm-C biquad of four identical MGTR transconductors (mgtr_gm).
Each transconductor sums a degenerated, fully differential main pair (MT), which carries
nearly all of its Gm, with a small pseudo-differential secondary pair (ST) biased near
threshold, whose positive g3 cancels part of the main pair's negative g3. A control transistor
(CT) in triode lightly degenerates each ST device. Two servos inside the cell, both fed from
bias_mirror, set the main pair's tail and the gate shift of the ST. Gm1 and the feedback cell
Gfb drive node A, and Gm2 and the damping cell Gd drive the output. The same code switches the
three binary MIM banks, so one code keeps the prototype's shape at every cutoff.

```
 source 100 ohm diff            node A                       node B = out
 inp ──R1──┬──────► Gm1 ──────────●──────────► Gm2 ──────────●──────────► outp/outn
 inn ──R1──┤                      ▲                          │  ▲          (mixer: 1 pF/side)
           C1 bank                └──────── Gfb ◄────────────┤  └── Gd ◄──┘
                                  C_A bank                    C_B bank
 ibias ─► bias_mirror ─► vbn, vbp, vcm ─► four mgtr_gm, each with its cmfb_dda
 code<5:0> ─► the three banks
```

R1 is 150 Ω per side. The bank units are 0.42 pF (C1), 0.235 pF (C_A) and 0.42 pF (C_B) per
side, and each bank follows C(k) = Cu·(N0 + k), where N0 of 10.7 to 11.7 units at tt holds the
fixed MIM, the residue of the off bits and the parasitics of the node. Both filter nodes are
differential, and each has one common-mode loop made of the two DDAs of its cells on one route
to the load gates (vctl) and capacitors from the node to its load gates.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| inp, inn | analog input | DC at vcm, signal up to two tones of -12 dBm each available from 100 Ω differential | filter input from the LNA, which is characterised as a 100 Ω differential source (50 Ω per side) |
| outp, outn | analog output | common mode within 14.1 mV of vcm at the locked corners without mismatch (see Operating point), and -11.3 to +14.8 mV from it over 60 mismatch seeds at tt (Design notes, Common-mode amplifier and one integrator a node), passband gain about -0.9 dB from the source's open-circuit voltage | filter output to the mixer, characterised with 1 pF per side |
| code0 … code5 | digital input | 0 or vdd, static | cutoff code, code0 the LSB; code 0 gives the highest cutoff |
| ibias | current input | 50 µA into the pin, from a source referred to vdd | reference current of bias_mirror |
| vcm | analog output | 0.89 to 0.97 V over the corners | common-mode reference for the driving stage's own common-mode loop |
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | ground | 0 V | ground, bank switch sources and substrate |

The inputs are DC coupled. The driving stage must hold its output common mode at vcm, because
the first transconductor takes its input common mode from the pole's output, and every
operating-point check is made with the source's common mode copied from vcm. It must also
supply the DC current that the gate-shift sinks of Gm1 draw through R1: the current of about
0.3 V across each 5.1 kΩ shift resistor, about 60 µA per side at tt (Design notes, The sweep
bench loaded vcm). A driving stage sized for less pulls Gm1's input common mode and its gate
shift away from their design points. vcm comes from a replica of the main pair in
bias_mirror and is decoupled on chip by 0.2 pF only. It must drive a high-impedance input,
since every testbench copies it through an ideal voltage-controlled source and none loads it.

The code pins go to the gates of the bank switches alone and draw no static current. The
testbenches drive them through 1 kΩ. No testbench changes the code while the filter runs, so
the settling after a code step is not characterised.

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V (1.8 V typical) |
| temperature | -20 to 85 C |
| ibias | 50 µA |
| source | 100 Ω differential, common mode at vcm |
| load | 1 pF per side to ground |
| corners run | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold_rlow (ss, 1.62 V, -20 C, resistors and capacitors low) |

Every figure below that names a corner comes from these five corners, and each generated table
gives all five. The other crossings of process, supply and temperature are in Corner
crossings.

## Operating point

<!-- begin operating -->
Generated by `python3 doc/tools/tables.py operating` from the ac bench logs of `signoff run signoff/tracker.toml` (extracted mgtr_gm; schematic bias_mirror, capbank6, cmfb_dda, rcpole).

| quantity | tt | ss_cold | ff_hot | ss_hot | ss_cold_rlow |
|---|---|---|---|---|---|
| supply current at the operating point (mA) | 12.05 | 11.21 | 12.71 | 11.44 | 11.20 |
| vcm (V) | 0.935 | 0.974 | 0.886 | 0.966 | 0.922 |
| node A common mode against vcm (mV) | -1.6 | +14.2 | -12.2 | +1.8 | +7.6 |
| output common mode against vcm (mV) | -1.6 | +14.1 | -12.3 | +1.7 | +7.6 |
| code nearest 100 MHz | 16 | 11 | 21 | 10 | 23 |
| its -3 dB cutoff (MHz) | 100.1 | 101.6 | 101.3 | 97.9 | 101.1 |
| gain at 10 MHz from the source's open-circuit voltage (dB) | -0.82 | -0.85 | -0.96 | -0.99 | -0.80 |
<!-- end operating -->

## Cutoff code

The cutoff falls as the code rises. One step moves the cutoff by about 1/(N0 + k), which is
largest at code 0 and smallest at code 63. The code for a given cutoff moves by several steps
over the corners, and the filter has no on-chip calibration, so the tuner must find the code
for each part, and again once the temperature or the supply has moved, because the cutoff of a
held code moves with both. At ff and 1.62 V, for example, the code nearest 100 MHz is 17 at
-20 C and 15 at 85 C (Corner crossings). The tracking rows judge the code found at each corner
itself, not a code held from another temperature or supply. The tables below come from the
tracking bench, which measures the -3 dB point of every code against the gain at 10 MHz. The
second table gives, over every target from 50 to 150 MHz, the largest step and the worst error
of the nearest code.

<!-- begin codes -->
Generated by `python3 doc/tools/tables.py codes` from the tracking bench logs of `signoff run signoff/tracker.toml` (extracted mgtr_gm; schematic bias_mirror, capbank6, cmfb_dda, rcpole). The code nearest to 50, 100 and 150 MHz at each corner is in bold.

| target | tt code | error | ss_cold code | error | ff_hot code | error | ss_hot code | error | ss_cold_rlow code | error |
|---|---|---|---|---|---|---|---|---|---|---|
| 50 MHz | 44 | 0.14 % | 34 | 1.03 % | 55 | 0.44 % | 31 | 0.83 % | 60 | 0.08 % |
| 100 MHz | 16 | 0.09 % | 11 | 1.41 % | 21 | 1.15 % | 10 | 2.33 % | 23 | 1.05 % |
| 150 MHz | 7 | 0.50 % | 4 | 0.47 % | 10 | 1.78 % | 3 | 1.23 % | 12 | 2.15 % |

| over targets from 50 to 150 MHz | tt | ss_cold | ff_hot | ss_hot | ss_cold_rlow |
|---|---|---|---|---|---|
| largest step between neighbouring codes | 6.52 % | 7.84 % | 4.67 % | 8.62 % | 4.52 % |
| worst error of the nearest code | 2.81 % | 3.29 % | 2.28 % | 3.58 % | 2.21 % |

| code | tt (MHz) | ss_cold (MHz) | ff_hot (MHz) | ss_hot (MHz) | ss_cold_rlow (MHz) |
|---|---|---|---|---|---|
| 0 | 252.0 | 209.1 | 296.3 | 193.7 | 304.1 |
| 1 | 228.4 | 189.7 | 270.0 | 175.9 | 279.1 |
| 2 | 209.1 | 174.2 | 249.0 | 160.9 | 257.1 |
| 3 | 193.6 | 161.0 | 230.1 | **148.2** | 238.3 |
| 4 | 180.5 | **149.3** | 214.1 | 137.9 | 223.6 |
| 5 | 168.3 | 140.1 | 201.2 | 128.9 | 208.8 |
| 6 | 159.0 | 131.2 | 188.5 | 120.9 | 197.4 |
| 7 | **149.2** | 124.1 | 178.7 | 114.2 | 186.1 |
| 8 | 142.0 | 117.2 | 168.6 | 107.9 | 177.3 |
| 9 | 134.2 | 111.7 | 160.7 | 102.6 | 167.9 |
| 10 | 128.1 | 105.9 | **152.7** | **97.7** | 160.7 |
| 11 | 122.1 | **101.4** | 145.8 | 93.1 | 153.3 |
| 12 | 116.8 | 96.8 | 139.9 | 89.4 | **146.8** |
| 13 | 112.5 | 92.8 | 133.7 | 85.4 | 141.5 |
| 14 | 107.5 | 89.5 | 128.7 | 82.0 | 135.4 |
| 15 | 103.4 | 85.7 | 123.9 | 79.2 | 130.4 |
| 16 | **100.1** | 82.6 | 119.1 | 75.9 | 126.3 |
| 17 | 96.1 | 80.0 | 115.1 | 73.3 | 121.4 |
| 18 | 92.8 | 77.1 | 111.4 | 71.1 | 117.3 |
| 19 | 90.1 | 74.5 | 107.4 | 68.5 | 113.9 |
| 20 | 87.1 | 72.3 | 104.0 | 66.3 | 110.3 |
| 21 | 84.3 | 70.2 | **101.1** | 64.4 | 106.7 |
| 22 | 81.9 | 67.9 | 98.0 | 62.6 | 103.7 |
| 23 | 79.8 | 65.9 | 95.0 | 60.6 | **101.0** |
| 24 | 77.3 | 64.2 | 92.4 | 58.9 | 98.1 |
| 25 | 75.1 | 62.6 | 90.2 | 57.5 | 95.3 |
| 26 | 73.2 | 60.8 | 87.7 | 56.1 | 92.9 |
| 27 | 71.5 | 59.2 | 85.3 | 54.5 | 90.7 |
| 28 | 69.6 | 57.8 | 83.1 | 53.1 | 88.6 |
| 29 | 67.8 | 56.6 | 81.3 | 51.8 | 86.2 |
| 30 | 66.2 | 55.1 | 79.6 | 50.7 | 84.1 |
| 31 | 64.7 | 53.8 | 77.5 | **49.6** | 82.3 |
| 32 | 63.5 | 52.6 | 75.6 | 48.3 | 80.6 |
| 33 | 61.9 | 51.5 | 74.0 | 47.2 | 78.9 |
| 34 | 60.5 | **50.5** | 72.5 | 46.3 | 77.0 |
| 35 | 59.2 | 49.4 | 71.1 | 45.4 | 75.3 |
| 36 | 58.0 | 48.3 | 69.5 | 44.5 | 73.8 |
| 37 | 57.0 | 47.3 | 68.0 | 43.5 | 72.4 |
| 38 | 55.9 | 46.4 | 66.6 | 42.6 | 71.2 |
| 39 | 54.7 | 45.6 | 65.4 | 41.8 | 69.7 |
| 40 | 53.6 | 44.9 | 64.2 | 41.1 | 68.3 |
| 41 | 52.6 | 44.0 | 63.2 | 40.4 | 67.0 |
| 42 | 51.7 | 43.1 | 61.9 | 39.7 | 65.8 |
| 43 | 50.9 | 42.3 | 60.7 | 39.0 | 64.7 |
| 44 | **50.1** | 41.6 | 59.6 | 38.2 | 63.7 |
| 45 | 49.1 | 40.9 | 58.6 | 37.6 | 62.6 |
| 46 | 48.2 | 40.3 | 57.6 | 37.0 | 61.4 |
| 47 | 47.4 | 39.7 | 56.8 | 36.4 | 60.3 |
| 48 | 46.6 | 39.0 | 55.9 | 35.9 | 59.3 |
| 49 | 45.9 | 38.3 | 54.9 | 35.3 | 58.4 |
| 50 | 45.3 | 37.7 | 53.9 | 34.7 | 57.6 |
| 51 | 44.7 | 37.2 | 53.1 | 34.2 | 56.8 |
| 52 | 43.9 | 36.6 | 52.3 | 33.6 | 56.0 |
| 53 | 43.1 | 36.2 | 51.5 | 33.1 | 55.0 |
| 54 | 42.5 | 35.7 | 50.9 | 32.7 | 54.1 |
| 55 | 41.9 | 35.2 | **50.2** | 32.3 | 53.3 |
| 56 | 41.3 | 34.6 | 49.4 | 31.9 | 52.6 |
| 57 | 40.8 | 34.1 | 48.6 | 31.4 | 51.9 |
| 58 | 40.3 | 33.6 | 47.9 | 31.0 | 51.2 |
| 59 | 39.8 | 33.2 | 47.2 | 30.5 | 50.6 |
| 60 | 39.2 | 32.8 | 46.6 | 30.1 | **50.0** |
| 61 | 38.6 | 32.4 | 46.0 | 29.7 | 49.2 |
| 62 | 38.1 | 32.0 | 45.5 | 29.3 | 48.5 |
| 63 | 37.6 | 31.7 | 45.0 | 29.0 | 47.8 |
<!-- end codes -->

## Electrical characteristics

The table holds every row of the specification, each with its limit and its figure at each
corner. In the netlist column, "extracted mgtr_gm" means that the figure was simulated with
the drawn transconductor core, extracted with its wiring capacitance, in all four places, and
with the other blocks as schematics with estimated wire loads. cmfb_dda is drawn inside
mgtr_gm, so its schematic is handed to the benches but not used by the extracted core. "model
against" marks the one row that compares the behavioural model (Behavioural model, in doc/)
with the transistors. "n/a" marks a corner at which the specification does not judge the row,
and "missing" a corner at which the run gave no figure. Stretch rows and reported rows gate
nothing.

The filter's startup row follows the output common mode and the four shift servos (vls). Its
figure is the time after the supply passes 1.62 V at which the output common mode and every
vls are last more than 10 mV from their final values; a tighter band gives a longer time. The
bench voids the run unless both nodes end within 50 mV of vcm, vcm and every vls within
10 mV of the operating point, and the supply current within 2 % of it.

The drawn core alone is judged by its own configuration. `signoff run signoff/mgtr_gm.toml`
finds it clean in Magic DRC and in the kit's KLayout deck and matching its schematic in netgen
LVS. Its start-up bench adds a schematic bias_mirror to the drawn cell and follows the output
common mode and vls, because vct is held at the supply, and takes the same 10 mV band. A
figure of zero means that the cell had settled before the supply reached 1.62 V.

<!-- begin electrical -->
Generated by `python3 doc/tools/tables.py electrical` from report.json and spec/ of each run folder under build/signoff.

From `signoff run signoff/tracker.toml` (signoff 1.6c, verdict PASS). The benches were given these netlists: extracted mgtr_gm; schematic bias_mirror, capbank6, cmfb_dda, rcpole.

| row | about | limit | tt | ss_cold | ff_hot | ss_hot | ss_cold_rlow | netlist | bench | status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | Whole circuit, transient: 10 MHz tone over 500 MHz tone at the output | ≥ 30 dB | 42.71 | n/a | n/a | n/a | n/a | extracted mgtr_gm | function | met |
| function | Whole circuit, transient, every corner: 10 MHz tone over 500 MHz tone | ≥ 30 dB | 42.71 | 41.46 | 42.49 | 42.35 | 42.97 | extracted mgtr_gm | function | met |
| reject_500 | Rejection at 500 MHz (5th LO harmonic), 100 MHz code | ≥ 30 dB | 42.54 | 41.42 | 42.22 | 42.19 | 42.65 | extracted mgtr_gm | ac | met |
| reject_700 | Rejection at 700 MHz (7th LO harmonic), 100 MHz code | ≥ 40 dB | 51.32 | 50.19 | 50.98 | 50.86 | 51.43 | extracted mgtr_gm | ac | met |
| im3 | IM3, two -12 dBm tones at 45 and 50 MHz, 100 MHz code | ≤ -34 dBc | -45.44 | -45.18 | -42.47 | -45.01 | -37.88 | extracted mgtr_gm | twotone | met |
| im3_mismatch | IM3 under mismatch, fixed seeds, typical corner, 8 samples | ≤ -34 dBc | -45.64 to -40.67 | n/a | n/a | n/a | n/a | extracted mgtr_gm | twotone | met |
| technique | IM3 penalty with the secondary pair held off | ≥ 4 dB | 4.770 | n/a | n/a | n/a | n/a | extracted mgtr_gm | technique | met |
| technique_recode | Cutoff of the recoded copy against the 100 MHz cutoff | ≤ 6 % | 0.9691 | n/a | n/a | n/a | n/a | extracted mgtr_gm | technique | met |
| noise | Input-referred noise at 10 MHz, source excluded, 100 MHz code | ≤ 8 nV/rtHz | 6.198 | 5.954 | 6.531 | 7.311 | 5.293 | extracted mgtr_gm | noise | met |
| track_50 | Best code's -3 dB cutoff against 50 MHz | ≤ 6 % | 0.1435 | 1.027 | 0.4357 | 0.8324 | 0.07972 | extracted mgtr_gm | tracking | met |
| track_100 | Best code's -3 dB cutoff against 100 MHz | ≤ 6 % | 0.08800 | 1.405 | 1.148 | 2.334 | 1.050 | extracted mgtr_gm | tracking | met |
| track_150 | Best code's -3 dB cutoff against 150 MHz | ≤ 6 % | 0.5031 | 0.4692 | 1.776 | 1.227 | 2.152 | extracted mgtr_gm | tracking | met |
| cmfb_pm_code0 | CMFB loop phase margin, code 0, worst of the two node loops | ≥ 50 deg | 71.13 | 71.53 | 69.01 | 71.35 | 70.75 | extracted mgtr_gm | cmfb | met |
| cmfb_pm_code63 | CMFB loop phase margin, code 63, worst of the two node loops | ≥ 50 deg | 69.44 | 69.96 | 65.19 | 69.67 | 67.41 | extracted mgtr_gm | cmfb | met |
| startup | Output common mode and self-bias settled after the supply passes 1.62 V, 10 us ramp | ≤ 2 us | 0.6317 | 1.058 | 1.613 | 0.3449 | 0.1783 | extracted mgtr_gm | startup | met |
| power | Supply power at 1.8 V, from a transient after start-up | ≤ 22 mW | 21.70 | n/a | n/a | n/a | n/a | extracted mgtr_gm | startup | met |
| model_im3 | Model against transistors, two-tone IM3 point | ≤ 3 dB | 0.4901 | 1.951 | 0.1341 | 1.924 | 1.403 | model against extracted mgtr_gm | model | met |
| offset | Transconductor output offset in unity feedback (its damping connection), untrimmed, mean and 3 sigma, 30 samples (3sigma) | reported | -8.089 to 8.249 | n/a | n/a | n/a | n/a | extracted mgtr_gm | offset | reported |
| im3_typical | IM3 at the typical corner, stretch | ≤ -40 dBc | -45.44 | n/a | n/a | n/a | n/a | extracted mgtr_gm | twotone | met (stretch) |
| ripple | Passband ripple, 100 MHz code, stretch | ≤ 0.5 dB | 1.308 | 1.541 | 1.239 | 1.396 | 1.283 | extracted mgtr_gm | ac | missed (stretch) |

From `signoff run signoff/mgtr_gm.toml` (signoff 1.6c, verdict PASS). The benches were given these netlists: extracted mgtr_gm.

| row | about | limit | tt | ss_cold | ff_hot | ss_hot | ss_cold_rlow | netlist | bench | status |
|---|---|---|---|---|---|---|---|---|---|---|
| startup | Drawn mgtr_gm alone: output common mode and vct settled after the supply passes 1.62 V on a 10 us ramp | ≤ 2 us | 0.000 | 0.7370 | 1.459 | 0.03968 | 0.08064 | extracted mgtr_gm | startup | met |
| offset | Drawn mgtr_gm in unity feedback (its damping connection), untrimmed output offset, 3 sigma about the mean, 30 samples (3sigma) | reported | -5.520 to 7.071 | n/a | n/a | n/a | n/a | extracted mgtr_gm | offset | reported |
<!-- end electrical -->

`make datasheet` regenerates this table, the operating point and the code tables from the run
folders that the last `make signoff` left under build/signoff.

## Corner crossings

The crossings of process, supply, temperature and passives that are not locked corners were
run once outside CI with `make crossings` (`signoff run crossings/tracker_crossings.toml`), on the
extracted mgtr_gm core with the other blocks as schematics, and the run ended SIGNOFF PASS.
Every binding figure below meets the specification's limit, and the ripple, a stretch row, is
missed at each crossing as it is at every locked corner.

| figure | limit | ss, 1.98 V, -20 C | ff, 1.62 V, -20 C | ff, 1.98 V, 85 C, R and C high | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| code nearest 100 MHz (cutoff) | | 17 (99.8 MHz) | 17 (100.8 MHz) | 10 (101.5 MHz) | 15 (98.5 MHz) |
| node A common mode against vcm (mV) | | -2.7 | +9.1 | -11.5 | -1.2 |
| rejection at 500 / 700 MHz (dB) | ≥ 30 / ≥ 40 | 42.9 / 51.7 | 42.0 / 50.9 | 41.1 / 49.9 | 42.2 / 50.9 |
| IM3 (dBc) | ≤ -34 | -44.9 | -44.3 | -48.1 | -44.2 |
| noise at 10 MHz (nV/rtHz) | ≤ 8 | 5.57 | 5.89 | 7.23 | 6.97 |
| tracking error at 50 / 100 / 150 MHz (%) | ≤ 6 | 0.32 / 0.21 / 2.65 | 0.67 / 0.69 / 1.41 | 0.47 / 1.39 / 3.65 | 0.05 / 1.71 / 0.58 |
| CMFB phase margin, code 0 / 63 (deg) | ≥ 50 | 71.5 / 69.7 | 72.1 / 70.4 | 71.6 / 70.0 | 70.8 / 69.2 |
| start-up (us) | ≤ 2 | 1.33 | 0.51 | 1.56 | 0 |
| supply power (mW) | | 23.9 | 19.3 | 25.3 | 19.6 |
| ripple (dB), stretch | ≤ 0.5 | 1.34 | 1.56 | 1.50 | 1.37 |
| cell Gm (mS) | | 6.03 | 6.22 | 5.15 | 5.55 |
| cell static IM3 at 0.22 / 0.27 V per tone (dBc) | | -43.5 / -36.7 | -42.5 / -35.5 | -45.5 / -40.4 | -41.8 / -36.9 |
| g3 of the secondary pair (mS/V²), g3_ratio | | +1.24, 0.12 | +1.49, 0.12 | +0.30, 0.63 | +0.38, 0.68 |

A start-up of 0 means that the filter had settled before the supply reached 1.62 V, which at
1.62 V is the end of the ramp. The power is taken at each crossing's own supply, and the
specification judges it only at 1.8 V and tt. The ripple is a droop towards the passband edge,
with the lowest gain near 70 MHz, as at every locked corner. The cell's figures come from its
DC sweep (mgtr_gm_dc), with the static IM3 worst at the input common mode 30 mV above vcm at
every crossing. They miss the cell's own budget at three crossings, and its g3_ratio exceeds
0.5 at both hot ones, where the secondary pair's g3 is weakest.

## Curves

The curves below come from `make response`, from `make mgtr-curves` and from `make im3-levels
iip3 cutoff-curve noise-curve` after the last `make signoff`, all on the extracted core. Each
PNG is generated by its command and committed.

![response](response.png)

The response at the codes nearest 50, 100 and 150 MHz at tt, ss_cold and ff_hot, simulated with
the extracted mgtr_gm core and the other blocks as schematics. The response bench
(benches/response.sp) scans every code as the tracking bench does, picks the nearest code to
each target, and writes its response from 1 MHz to 2 GHz. `make response` runs it at each corner
through `signoff sim` on a configuration outside CI (doc/tools/curves.toml) and draws the
figure with `python3 doc/tools/response.py`. The gain is taken from the source's open-circuit
voltage. The figure shows codes 44, 16 and 7 at tt, 34, 11 and 4 at ss_cold, and 55, 21 and 10
at ff_hot.

![transconductor g1 and g3](mgtr_gm_curves.png)

g1 (dI/dV) and g3 (d³I/dV³ divided by 6, the coefficient of v³) of one transconductor, of its
main pair alone and of its secondary pair alone, against the differential input at tt with the
input common mode at vcm. The figure corresponds to the gm and g''m curves of the published
cell ("Highly linear low-pass Gm-C filter with self-biasing transconductor for digital TV
tuner", Section 4.1), whose g''m is 6·g3. It is generated by `make mgtr-curves`, which runs the
cell's DC sweep (benches/blocks/mgtr_gm_dc.sp) on the extracted core through `signoff sim
signoff/tracker.toml mgtr_gm_dc --corner tt` and draws it with `python3
doc/tools/mgtr_curves.py`. Each derivative comes from a local fifth-order fit over 80 mV of the
2 mV sweep. Each pair alone is swept with the other held off at its servo net (vct or vtg tied
to vss). The dotted lines mark node A's two-tone peak of 0.54 V.

At zero input the main pair's g3 is -1.25 mS/V² and the secondary pair's +0.90 mS/V², which
leaves -0.35 mS/V² for the cell with 5.80 mS of g1. The secondary pair's g3 turns negative
beyond 0.24 V, so at larger inputs the main pair's degeneration and tail set the curve, and the
cell's g1 falls to 4.31 mS at 0.54 V. The bench's own g3 figures are fitted over ±0.3 V and
differ from these point values by a few hundredths of a mS/V².

![model IM3](model_im3.png)

IM3 against tone level at tt from the behavioural model, with the twotone bench's points
(`make im3-levels iip3`, extracted core). The model's IIP3 is 10.5 dBm at -12 dBm per tone,
where it gives -45.0 dBc against the transistors' -45.4 dBc, and the transistors reach the
-34 dBc limit between -9 and -6 dBm per tone (-35.2 dBc at -9 dBm).

![model cutoff](model_cutoff.png)

The cutoff of every code from the behavioural model at tt, ss_cold and ff_hot (`make
cutoff-curve`). The model takes each cell's complex Gm and admittances from its ac bench and
the banks' switch loss, and its codes nearest 50, 100 and 150 MHz are the tracking bench's at
all three corners (44 / 16 / 7 at tt, 34 / 11 / 4 at ss_cold, 55 / 21 / 10 at ff_hot).

![model noise](model_noise.png)

The output noise and the input-referred noise against frequency at the 100 MHz code from the
behavioural model (`make noise-curve`). The input-referred noise rises above the cutoff because
the filter's gain falls faster than its output noise. The model gives 6.02, 5.73 and
6.44 nV/rtHz input-referred at 10 MHz at tt, ss_cold and ff_hot, against the noise row's 6.20,
5.95 and 6.53 nV/rtHz on the transistors.

## Layout

![mgtr_gm layout](mgtr_gm_layout.png)

One transconductor core is drawn, with its cmfb_dda, the servos of both pairs, the gate-shift
resistors and sinks, and their 0.2 pF bypass capacitors, in 10808 µm² (`signoff run
signoff/mgtr_gm.toml`). The cell holds no self-bias branch and no start-up path, because both
servos are fed from bias_mirror and have no zero-current state. Transconductor layout describes
the floorplan.

## Changes from the published circuit

The filter follows the hybrid tracking low-pass filter of "Highly linear low-pass Gm-C filter
with self-biasing transconductor for digital TV tuner" (International Journal of Electronics),
Section 4, with its RC pole, its Gm-C biquad and its MGTR transconductor of Section 4.1. That
circuit was simulated in a 90 nm process at 1.2 V, with 16 mS in every transconductor and
18 mA of supply current (Sections 4 and 5, Tables 2 and 3). The table lists every change made
to carry it to SKY130 at 1.8 V, and the subsections below give the cases behind the larger ones.

| part | published circuit | here | reason |
|---|---|---|---|
| process and supply | 90 nm, 1.2 V | SKY130 1.8 V devices only, 1.62 to 1.98 V, -20 to 85 C | the specification's process and ranges; the stack of tail, main pair, node swing and loads must close at 1.62 V and -20 C, where the lvt threshold with body effect is near 0.53 V |
| output | single-ended (Section 5, Table 4) | both filter nodes and the output differential | rejection of noise from the neighbouring digital supply, which arrives as common mode |
| Gm and capacitors | 16 mS, 19 and 36 pF on the integrators at 100 MHz (Table 2) | 5.8 mS at tt, 6.3 and 11.6 pF per side at the 100 MHz code | four cells within the 22 mW power row; the capacitors scale with Gm |
| tuning | a capacitor set per cutoff, 50 to 200 MHz (Tables 2 and 3) | three 6-bit binary MIM banks with nfet_01v8 switches on one code, 50 to 150 MHz | the specification's code pin and range; one code on all three banks keeps the prototype's shape |
| main pair (MT) | 115/0.18 µm, undegenerated | 22 × 5.18/0.31 µm lvt per side, 95 Ω of res_high_po per side into a shared triode tail | the secondary pair cancels the pair's g3 only near zero input (see the transconductor curves), and the degeneration keeps the pair flat out to node A's 0.54 V peak; it is lighter than the cell's own IM3 budget asks, because the noise row at ss_hot needs the Gm per milliampere; the triode tail lets the pair carry the peaks beyond its idle current |
| main-pair bias | self-biased, no external bias circuitry | a 1/32 replica servo on the cell's own input common mode, fed from bias_mirror, reaching the tail's gate through 200 kΩ (about 0.5 MHz) | the pair's current follows the mirror at every corner and input common mode; the low-pass keeps the servo from following the 5 MHz two-tone beat |
| secondary pair (ST) | 13/0.11 µm, gates on the inputs | 6/0.15 µm nfet_01v8 near threshold (about 7 µA per side at tt), gates shifted about 0.3 V below the inputs; a full-size replica servo sets the shift | near threshold its g3 is positive; a gate on the input's common mode would put 0.2 to 0.3 V across the control transistor and turn that g3 negative |
| control transistor (CT) | 200/0.09 µm, its gate set by the self-biasing loop | 4/0.15 µm held on (gate at vdd through a weak pfet), a light triode degeneration of about 150 Ω | the ST's current is set by its servo, so no loop needs the CT, and the cell has no zero-current state and needs no start-up path; a CT left fully on by a self-bias loop made an earlier ST a strong-inversion pair that compressed with the MT, and a starved CT is a noisy current source |
| loads | 200/0.18 µm load transistors | 48 × 4.94/0.5 µm pfet_01v8 per side on 51 Ω, every gate on the port vctl, the node's two cells joined on one vctl route, with node-to-gate capacitors | one common-mode loop per node with the range to pull a node out of a low state; the short length keeps vctl's capacitance low enough for the loop to hold the output's common mode at the beat |
| common-mode amplifier | not described | a differential-difference amplifier (cmfb_dda) in each cell: two 4/1 µm lvt sense pairs, each comparing one output with vcm on split tails with 26 µm of res_high_po between the sources, summed at their drains, mirrors of 4/2 µm fingers, and one integrator for each node whose state (port vint) the node's two cells share | the specification asks for a DDA, which loads neither node; the degeneration keeps the pairs linear beyond node A's peak, whose steering would otherwise modulate the sense gates' capacitance on the node; two integrators on one node fight over their offsets, and the mirrors' error returns multiplied by the pairs' range |
| cross-node canceller | none | none (an earlier version of this filter had one) | removed, see below |
| bias | none external | bias_mirror from a 50 µA bench current, vcm from a replica of the main pair | the specification's block list; vcm follows the lvt threshold for headroom at ss_cold |

### Fully differential output

A differential node needs a common-mode loop. Above the bandwidth of the main-pair servo the
triode tail passes common mode, and each cell inverts it, so node A, Gm2, the output and Gfb
form a regenerative common-mode loop (Design notes, Regenerative common mode between the two
nodes). The two cells on a node share one vctl route, so each node has a single loop with two
DDAs. The fast part of that loop is the capacitors from the node to its load gates (1.25 pF per
side at node A, 1.7 pF at the output). The supply rejection itself has no row in the
specification and was not simulated.

Each DDA senses each output with its own pair against vcm, so it puts no resistive midpoint on
the node. The integrator that gives the loop its DC gain is brought out of the cell and joined
at the top like vfb, so a node has one integrator fed by both of its amplifiers. With an
integrator in each amplifier, the offset between the two drove one of them to a rail, which
latched some mismatch samples with one node high and the other low.

An earlier version of this filter also mirrored each node's common mode onto the other node's
load gates through a cross-node canceller. It was removed, because with the near-threshold
secondary pair the two loops hold both nodes without it at every locked corner, and its
0.67 mA went to the main pairs (Design notes, Noise at ss_hot). Its mirror error had also
pushed node A out of the 50 mV window in a mismatch sample (Design notes, im3_mismatch and the
canceller's mirror error).

### Bias and overdrive reset for 1.8 V devices

The main pair's overdrive was reduced, and vcm is taken from a replica of the main pair in
bias_mirror, so the common mode follows the lvt threshold (see Operating point). The tail runs
in triode, so that the pair carries the peaks beyond its idle current instead of steering. Each
cell gives 5.80 mS at tt and 4.98 to 6.53 mS over the five corners on its DC sweep (`make
cell-sweep`, extracted core). The degeneration is lighter than the cell's own IM3 budget asks,
because the noise row at ss_hot needs the Gm per milliampere (Design notes, The present cell).
bias_mirror has no cascode on its pmos reference branch, because the start-up bench found it
resting at zero current with one.

### Main-pair servo below the two-tone beat

The servo's output (vtg) reaches the main tail's gate (tgm) through 200 kΩ, which with the
tail's gate capacitance places a pole near 0.5 MHz, a decade below the 5 MHz beat of the
specification's two tones. A servo that follows the input's common mode at the beat keeps Gd
and Gfb from damping the output's common mode, and that common mode then modulates their Gm.
With the tail's gate on vtg directly, holding the secondary pair off raised IM3 by only 1.5 dB
at tt, against the 4 dB of the technique row (Design notes, Technique row and the two-tone
beat).

### Secondary pair on a shifted gate

In the cell of Section 4.1 the secondary transistors take their gates from the inputs, and a
self-biasing branch sets the control transistors. Here the ST runs near threshold, where its g3
is positive. With its gate on the input's 0.93 V common mode, the CT would have to drop 0.2 to
0.3 V, the difference between that common mode and the pair's gate-source voltage near
threshold. A triode device that drops this much at a few microamps degenerates the pair until
its g3 turns negative (Design notes, A near-threshold pair cannot sit on the input's common
mode).

The ST gates (g1, g2) are therefore shifted below the inputs over 5.1 kΩ by sinks, and 0.2 pF
across each resistor keeps the shift flat to the tones. A second servo sets the sinks' gate
(vls). It holds a full-size replica of one ST half on the gates' common mode (gcm) against a
5 µA reference through a pfet mirror, so the pair's idle current follows the replica's at every
corner and input common mode. Near threshold that current changes e-fold for every 28 to 40 mV
of gate voltage, so a replica on vcm rather than on the gates' own common mode would not hold
it. On the cell's DC sweep (`make cell-sweep`, extracted core) the ST alone has a g3 of +0.30 to
+1.25 mS/V², positive at every corner and common mode, and the cell's g3 is 0.14 to 0.80 of the
main pair's.

### Capacitors rescaled around SKY130 parasitics

The 100 MHz code at tt (code 16) gives about 6.3 pF at node A and 11.6 pF at the output per
side, the latter including the 1 pF mixer load, and 11.2 pF per side at the pole behind 150 Ω.
These follow from Cu·(N0 + k) with the N0 that the node_caps bench reads at the operating point
(the model bench of `make signoff`, extracted core), and the fixed part of each bank was set
from the same bench (Design notes, Fixed part of the banks). At the output, the mixer load, the
cells and the node-to-gate capacitors already give most of the 4.9 pF fixed part per side, so
that bank holds only 0.3 units of fixed MIM. N0 of at least 8.5 keeps the nearest code within
6 % of any target, and code 0 must stay above 154.5 MHz at ss_cold. The present N0 gives code 0
at 208.7 MHz at ss_cold.

## Not yet met

Every locked row is met at each corner that judges it, both configurations end SIGNOFF PASS,
and the corner crossings meet every binding row (Corner crossings). Two items stay open, and
the design notes keep their causes and the attempts made.

- The cell's own budget on its DC sweep is missed (`make cell-sweep`, extracted core). Its
  static IM3 is -42.6 / -36.8 dBc at 0.22 / 0.27 V per tone at tt and -37.0 / -31.4 dBc at
  ss_cold_rlow against -44 / -40 dBc, and the ratio of its g3 to the main pair's is 0.80 at
  ff_hot and 0.51 at ss_hot against 0.5. It is missed at three of the four crossings as well.
  The filter's im3 row holds with 3.9 dB to spare at every corner and with 10 dB at every
  crossing.
- Under mismatch at ss_cold_rlow, which the im3_mismatch row does not judge, one of 8 samples
  gives -32.65 dBc against -34 dBc (`make bench BENCH=twotone CORNER=ss_cold_rlow`, extracted
  core). The row's own 8 samples at tt give -40.7 dBc at worst.

Of the stretch rows, which gate nothing, IM3 at tt is met and the passband ripple is missed at
every corner and crossing. The ac bench finds the gain highest at 1 MHz and lowest near 70 MHz
in every case, tt included (1.31 dB), so the droop lies in the nominal response as well as in
the RC pole and the biquad not tracking over the corners.

The capacitor banks, the RC pole and bias_mirror are not drawn, so their figures come from
schematics with estimated wire loads. No testbench measures supply rejection or the response
to a code step.
