# Behavioural model

The behavioural model (model/, Python with numpy and scipy) predicts the filter's two-tone IM3
against tone level, the cutoff of every code and the input-referred noise against frequency in
about a second. It takes every parameter from block benches that run through signoff at the
corner being judged, on the same netlists as the filter's rows (the extracted mgtr_gm core,
the other blocks as schematics). The model bench compares it with the transistors' own
two-tone at the same code at each corner, and the row model_im3 holds the difference to 3 dB.

## Equations

The filter is three differential nodes: the pole node after R1, node A and the output. The
linear part is the node matrix M(f) of model.filter.Filter, in per-side admittances, with
M·v = i for differential node voltages v and differential currents i (p minus n) into the
nodes. It is the sum of two parts:

| part | what it holds | taken from |
|---|---|---|
| node law, diagonal | g + s·c0 + k·Cu·s/(1 + s·τ): the bank, the wires, the cross capacitors to vctl, the mixer load, R1 with Rs at the pole node | node_caps, less the four cells' part of each node at 10 MHz |
| cell two-ports | gm(f), yin(f), yout(f) and yrev(f) of each of the four cells, stamped at its input and output nodes | the cell's ac bench |

k is the code and τ the time constant of a bank switch with its unit, so a unit that is
switched in adds the loss ω²·τ·Cu as well as its capacitance. τ is 27 ps on every bank at tt
(from g63 − g0 of node_caps, see Parameters). The loss lowers the biquad's Q and with it the
cutoff, and it is the largest of the terms that a flat g1 leaves out. A cell with input
node a (input sign σ, −1 where the inputs are crossed, as on Gfb and Gd) and output node b
adds

| matrix entry | added |
|---|---|
| M[a, a] | yin |
| M[a, b] | σ·yrev |
| M[b, a] | −σ·gm |
| M[b, b] | yout |

so the damping cell Gd, whose input and output are both on the output node, adds
yout + yin − yrev + gm there. gm is the differential current that a cell delivers into held
outputs per volt at its input, yin the current that it draws from its inputs, yout the
current into its outputs per volt across them, and yrev the current drawn from held inputs
per volt at the outputs (the input-to-output overlap capacitances of the main pair, about
35 fF per side). At a negative frequency (the beat f1 − f2) the cell's values are
conjugated.

The node_caps bench drives each node with the others held, so its reading holds every cell
on that node, Gd's gm at the output included. The model takes from each node's law, at
10 MHz, the real and imaginary part of the cells' diagonal entries above, as a conductance
and a capacitance, and adds the cells back through their own two-ports at every frequency.
Nothing is counted twice, and at 10 MHz the matrix equals the reading. The off-diagonal
entries (gm and yrev) are not in any node_caps figure.

H(f) = vout/vs = G1·[M⁻¹]out,pole, where vs is the source's open-circuit differential voltage
and G1 = 1/(Rs + R1) is the pole node's law without Gm1's input (200.0 Ω for Rs + R1 at tt).
The cutoff of a code is the last falling crossing of |H(f)| with 3 dB below |H(10 MHz)|
below 2 GHz, as the ac and tracking benches measure it.

Each transconductor is the polynomial i = g0 + g1·v + g2·v² + g3·v³, fitted by least squares
to the cell's DC sweep over the span that its own input covers, the two-tone peak |V1| + |V2|
from the linear solution. The fitted g3 depends on the span, so each cell gets its own. Only
g2 and g3 of the fit are used, because the linear part is the cell's two-port. The model
bench prints the widest span and the rms residual of its fit (±0.46 V and 2.39 µA at tt on
the present cell, at code 16).

IM3 is the third-order Volterra term. Each cell's input phasors V1, V2 at f1 and f2 give a
current (3/4)·g3·V1²·V2* at 2f1 − f2, which reaches the output through [M⁻¹]out,node of the node
that the cell drives, with its phase. The second-order terms of g2 are carried the same way
(zero to within the fit for the symmetric cell). The tones carry their own third-order
compression, (3/4)·g3·(|V1|² + 2|V2|²)·V1. The figure is the worse of the lower product against
f1 and the upper product against f2, as the twotone bench reads it.

## The common-mode path

The secondary pairs are pseudo-differential and the main pair's tail runs in triode, so a
cell puts out a common-mode current h2·v² per side as well as its differential current, and
its g1 follows its input common mode with a slope dg1/dvcm. The common-mode current at 2f1 and
at f1 − f2 raises a common-mode voltage at node A and at the output, through the common-mode
impedances of the filter with every common-mode loop closed. That voltage moves the g1 of the cells whose inputs sit on the
node (Gm2 on node A, Gfb and Gd on the output), which mixes with the tones into

    I(2f1 − f2) = (1/2)·(dg1/dvcm)·[Vcm(2f1)·V2* + Vcm(f1 − f2)·V1]

at each cell, with dg1/dvcm taken at 2f1 for the first part and at f1 − f2 (the
conjugate of its value at the beat) for the second.

In the present cell both servos follow the input common mode, the main pair's through the
tail's gate and the shift servo through the common mode of the secondary gates. On the DC
sweeps, where they settle, g1 moves by only 0.27 to 0.68 mS/V over the corners. The main
tail's gate is reached through 200 kΩ and its own capacitance (about 0.5 MHz), so at the beat
and at 2f1 the servo no longer holds g1 against its input common mode. The cell's ac bench therefore measures dg1/dvcm against frequency: both
inputs are driven together at a DC differential offset of +50 mV and −50 mV, and the
difference of the two differential output currents, over 100 mV, is the slope. At ss_cold it is
3.5 mS/V at 5 MHz and 6.0 mS/V at 90 MHz, nine and fifteen times the DC figure, and the term raises the
model's IM3 by 0.8 to 3.0 dB over the corners (table below). With the DC slope in its place,
the same bench read im3_err_db of 4.25 dB at ss_cold and 2.94 dB at ss_hot.

## Parameters

| parameter | bench (run by the model bench) | what is taken |
|---|---|---|
| g1, g2, g3 | benches/blocks/mgtr_gm_dc.sp, one cell with its own bias_mirror, outputs held at vcm, sweep ±1.2 V differential at vcm | least-squares cubic over each cell's span; small-signal g1 over ±50 mV |
| h2 | the same sweep's common-mode output current | least-squares quadratic over each cell's span |
| dg1/dvcm at DC | the same deck's sweeps at vcm ± 30 mV | small-signal g1 at each, over 60 mV (printed only) |
| dg1/dvcm against frequency | benches/blocks/mgtr_gm_ac.sp, both inputs driven in common mode at a differential offset of ±50 mV (common_offset_v), outputs held differentially about a floating node | difference of the two differential currents over twice the offset |
| c0, Cu, g, τ of each node | benches/node_caps.sp, the whole filter with each node driven differentially at 10 MHz and codes 0 and 63, read by the deck as the mean of the node's two sides | imaginary and real part of the node admittance at code 0 and its growth to code 63; τ = (g63 − g0)/(ω²·63·Cu) |
| gm, yin, yout, yrev | benches/blocks/mgtr_gm_ac.sp, one cell with its own bias_mirror, outputs held differentially about a floating node, so that the cell's loop sets their common mode, 1 MHz to 2 GHz at 100 points a decade | the differential two-port, forward (inputs driven) and reverse (outputs driven) |
| common-mode impedances | benches/cm_impedance.sp, the whole filter at the twotone bench's code, common-mode current into each side of node A and of the output, 1 MHz to 1 GHz | common-mode voltage of both nodes per ampere |
| cell noise | benches/blocks/mgtr_gm_noise.sp, one cell with its inputs at vcm, outputs into 10 Ω noiseless each to a floating node | differential output current density, 1 MHz to 1 GHz |
| R1 noise | benches/blocks/rcpole_noise.sp, rcpole with 50 Ω noiseless source resistors, output shorted | differential short-circuit current density |

The node_caps bench reads each node as (p − n)/2 of the currents into its two sides, the
differential part. The extracted cell's parasitics are not symmetric between its p and n
pins, and the p side alone gives the output node a c0 about 0.4 pF above the mean. The model
carries only differential quantities, so it depends on the sum of each node's two sides and not on how they are split. The conversion of
the differential signal into common mode by that imbalance is not modelled.

Noise is summed as uncorrelated currents: R1 at the pole node, two cells at node A and two at
the output, each cell with its own bias_mirror. The model bench writes every parameter into
model_parameters.json in its run folder, which the curve targets read. From the transistors'
two-tone run only its code is taken, so that the model and the transistors are compared at
one code.

## Agreement with the transistors

The model bench takes the code that the twotone bench's own search picked, runs the ac bench
at that code (its search replaced by the code pins) for the transistors' cutoff, and
evaluates the model at the same code. It prints model_fc_err_pct, the size of the cutoff
error in percent, beside im3_err_db of the row model_im3. `python3 -m model.cutoffs --run
FOLDER` then runs the ac bench at every code from the header and cells that a model bench
run left in FOLDER (build/signoff/tracker.sim.model/spec/model/CORNER after `make bench
BENCH=model CORNER=CORNER`) and prints the model's cutoff error at each code, at the codes
whose transistor cutoffs lie nearest 50, 100 and 150 MHz, and the worst.

The tables below come from the model bench of `make signoff`, at each locked corner, on the
extracted mgtr_gm core with the other blocks as schematics. `python3 -m model.cutoffs` was not
rerun on the present design, so the cutoff of every code was last checked on the amplifier
before its rebuild (0.19 % or better at every code).

| corner | twotone code | model code | ac cutoff | model cutoff | error |
|---|---|---|---|---|---|
| tt | 16 | 16 | 100.09 MHz | 100.11 MHz | 0.013 % |
| ss_cold | 11 | 11 | 101.55 MHz | 101.53 MHz | 0.027 % |
| ff_hot | 21 | 21 | 101.25 MHz | 101.38 MHz | 0.125 % |
| ss_hot | 10 | 10 | 97.90 MHz | 97.95 MHz | 0.048 % |
| ss_cold_rlow | 23 | 23 | 101.15 MHz | 101.13 MHz | 0.018 % |

| corner | dg1/dvcm at DC / 5 MHz / 90 MHz | model IM3 | without the common-mode path | transistors | im3_err_db | model_im3 (at most 3 dB) | model noise at 10 MHz |
|---|---|---|---|---|---|---|---|
| tt | 0.30 / 3.63 / 1.95 mS/V | −44.95 dBc | −46.37 dBc | −45.44 dBc | 0.49 | met | 6.02 nV/rtHz |
| ss_cold | 0.39 / 3.45 / 2.99 mS/V | −47.13 dBc | −49.77 dBc | −45.18 dBc | 1.95 | met | 5.73 nV/rtHz |
| ff_hot | 0.27 / 4.18 / 1.35 mS/V | −42.60 dBc | −43.30 dBc | −42.47 dBc | 0.13 | met | 6.44 nV/rtHz |
| ss_hot | 0.30 / 3.04 / 1.80 mS/V | −46.93 dBc | −48.10 dBc | −45.01 dBc | 1.92 | met | 7.15 nV/rtHz |
| ss_cold_rlow | 0.68 / 5.69 / 3.16 mS/V | −39.28 dBc | −40.75 dBc | −37.88 dBc | 1.40 | met | 5.13 nV/rtHz |

The slopes are the bench's gm_cm_slope_ms_per_v, gm_cm_pull_beat_ms_per_v and
gm_cm_pull_2f1_ms_per_v. The model's cutoff lies within 0.13 % of the ac bench's at the
twotone code, and its IM3 within 2.0 dB of the transistors' at every locked corner. It is lower
than the transistors' at four corners and 0.5 dB higher at tt (see Limits). Its noise lies 2 to
4 % below the noise row's (6.20, 5.95, 6.53, 7.31 and 5.29 nV/rtHz), because the cell noise
bench gives each cell its own bias_mirror, while the filter shares one among four cells. The
noise row is judged on the transistors alone.

The cell's ac and noise decks short its outputs differentially through a floating node, so that
the cell's own loop holds the outputs' common mode through the loads, as each node's loop does
in the filter. With both outputs held at vcm instead, the loop had nothing to act on, the loads
ran nearly off, and the model's noise read 10 to 32 % low and its pull at 90 MHz two to four
times high (Design notes, Cell decks with their outputs held).

## Curves

The curve targets read the parameters of the last `make signoff` (build/signoff/tracker/spec/model,
extracted core), and the tables below are what they printed after the present `make signoff`.

`make im3-levels` reruns the twotone bench at tt at −24, −18, −15, −12, −9 and −6 dBm per tone
(`python3 -m model.levels`), and `make iip3` draws doc/model_im3.png from the model at tt with
those points on it:

| dBm per tone | −24 | −18 | −15 | −12 | −9 | −6 |
|---|---|---|---|---|---|---|
| model IM3 (dBc) | −74.1 | −60.8 | −53.3 | −45.0 | −36.1 | −29.4 |
| model IIP3 (dBm) | 13.0 | 12.4 | 11.6 | 10.5 | 9.1 | 8.7 |
| transistors IM3 (dBc) | −74.6 | −61.4 | −54.0 | −45.4 | −35.2 | −25.7 |

`make cutoff-curve` draws doc/model_cutoff.png from the three corners:

| corner | code 0 (MHz) | code 63 (MHz) | codes for 50 / 100 / 150 MHz | worst error of those codes |
|---|---|---|---|---|
| tt | 252.0 | 37.7 | 44 / 16 / 7 | 0.19 % |
| ss_cold | 209.9 | 31.7 | 34 / 11 / 4 | 1.53 % |
| ff_hot | 297.9 | 45.0 | 55 / 21 / 10 | 2.29 % |

`make noise-curve` draws doc/model_noise.png, the output and input-referred noise from 1 to
300 MHz:

| corner | code | output noise at 10 MHz | input-referred at 10 MHz | share of R1 |
|---|---|---|---|---|
| tt | 16 | 5.48 nV/rtHz | 6.02 nV/rtHz | 14 % |
| ss_cold | 11 | 5.20 nV/rtHz | 5.73 nV/rtHz | 14 % |
| ff_hot | 21 | 5.76 nV/rtHz | 6.44 nV/rtHz | 13 % |

No curve target failed in this run.

## Limits

The Volterra series stops at third order. A time-domain run of the same network with cubic
cells (tests/test_model.py) agrees within 0.07 dB at −66 dBc, and reads 0.7 dB higher than the
series at −46 dBc, where fifth-order regrowth through the loop begins to count. Mismatch
between the four cells and the banks' own nonlinearity (Design review, R19, 48 dB below the
row) are not modelled.

The cell's DC sweep holds the outputs at vcm with ideal sources, so the cell's common-mode
amplifier has no loop to close there and the loads run nearly off. The input-side polynomial
does not depend on the loads while both outputs are held at the same voltage, but a sweep of
the outputs on that bench would measure the loads far from their operating point in the
filter. The model therefore carries no output-voltage term in the cell's polynomial. It also
takes the common mode of the nodes from the cells' square-law currents alone, while the output
swing moves a node's common mode as well, through the sensing pairs of cmfb_dda and the loads.
Both are left in the differences of the table above.

The cell's two-ports come from one cell with its own bias_mirror and its own vctl, while in
the filter two cells share a node's vctl and the four share one bias_mirror, so the cells'
operating points in the filter differ slightly from the bench's.
