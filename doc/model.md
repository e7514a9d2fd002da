# Behavioural model

The behavioural model (model/, Python with numpy and scipy) predicts the filter's two-tone IM3
against tone level, the cutoff of every code and the input-referred noise against frequency in
about a second. It takes every parameter from block benches that run through signoff at the
corner being judged, on the same netlists as the filter's rows (the extracted mgtr_gm core,
the other blocks as schematics). The model bench compares it with the transistors' own
two-tone at each corner, and the row model_im3 holds the difference to 3 dB.

## Equations

The filter is three differential nodes: the pole node after R1, node A and the output. Each
node has a per-side capacitance that follows the bank law C(k) = c0 + k·Cu and a per-side
conductance g. With the differential current I = i(outp) − i(outn) that a cell delivers, the
node equations are

| node | equation |
|---|---|
| pole | (s·C1(k) + G1)·v1 = G1·vs |
| A | (s·CA(k) + gA)·vA = Gm1(v1) + Gfb(−vout) |
| output | (s·CB(k) + gB)·vout = Gm2(vA) + [Gd(−vout) + gm·vout] |

where vs is the source's open-circuit differential voltage and G1 = 1/(Rs + R1). gB holds the
damping cell's own transconductance, as the node_caps bench reads it, so only Gd's nonlinear
part appears in the last line. The linear part is the matrix M(s) of model.filter.Filter, and
H(s) = vout/vs = G1·[M⁻¹]out,pole. The cutoff of a code is the last falling crossing of
|H(f)| with 3 dB below |H(10 MHz)|, as in the tracking bench.

Each transconductor is the polynomial i = g0 + g1·v + g2·v² + g3·v³, fitted by least squares
to the cell's DC sweep over the span that its own input covers, the two-tone peak |V1| + |V2|
from the linear solution. The fitted g3 depends on the span, so each cell gets its own. The
model bench prints the widest span and the rms residual of its fit (±0.48 V and 2.74 µA at tt
on the present cell).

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

at each cell. On the previous cell, whose g1 moved by 5.6 mS/V with its input common mode at
tt, this term was larger than the cells' own g3, and leaving it out made the model 6 to 7 dB
optimistic at every corner. Most of it came from the beat at f2 − f1, where the common-mode
loops still leave a few hundred ohms. In the present cell both servos follow the input common
mode (the shift servo through the common mode of the secondary gates), and on the DC sweeps,
where they settle, g1 moves by only 0.27 to 0.68 mS/V over the corners. The term then changes the model's IM3 by less than 0.1 dB (table below).

## Parameters

| parameter | bench (run by the model bench) | what is taken |
|---|---|---|
| g1, g2, g3 | benches/blocks/mgtr_gm_dc.sp, one cell with its own bias_mirror, outputs held at vcm, sweep ±1.2 V differential at vcm | least-squares cubic over each cell's span; small-signal g1 over ±50 mV |
| h2 | the same sweep's common-mode output current | least-squares quadratic over each cell's span |
| dg1/dvcm | the same deck's sweeps at vcm ± 30 mV | small-signal g1 at each, over 60 mV |
| c0, Cu, g of each node | benches/node_caps.sp, the whole filter with each node driven differentially at 10 MHz and codes 0 and 63 | imaginary and real part of the node admittance; g is the mean of the two codes |
| common-mode impedances | benches/cm_impedance.sp, the whole filter at the model's own 100 MHz code, common-mode current into each side of node A and of the output, 1 MHz to 1 GHz | common-mode voltage of both nodes per ampere |
| cell noise | benches/blocks/mgtr_gm_noise.sp, one cell with its inputs at vcm, outputs into 10 Ω noiseless | differential output current density, 1 MHz to 1 GHz |
| R1 noise | benches/blocks/rcpole_noise.sp, rcpole with 50 Ω noiseless source resistors, output shorted | differential short-circuit current density |

The pole node's conductance gives R1 back (198 Ω for Rs + R1 at tt). Noise is summed as
uncorrelated currents: R1 at the pole node, two cells at node A and two at the output, each
cell with its own bias_mirror. The model bench writes every parameter into
model_parameters.json in its run folder, which the curve targets read. Nothing is taken from
the transistors' two-tone run, which the bench makes only to compare.

## Agreement with the transistors

From `make signoff` (`signoff run signoff/tracker.toml`, row model_im3), extracted core. The
model picks its own 100 MHz code from its cutoffs, and the twotone bench picks its code by the
AC search. The row is met at every corner.

| corner | model code | twotone code | model IM3 | without the common-mode path | transistors | im3_err_db | model noise at 10 MHz | noise row |
|---|---|---|---|---|---|---|---|---|
| tt | 17 | 16 | -45.04 dBc | -45.07 dBc | -45.36 dBc | 0.32 | 5.00 nV/rtHz | 6.21 |
| ss_cold | 12 | 11 | -48.24 dBc | -48.31 dBc | -46.48 dBc | 1.77 | 5.37 nV/rtHz | 5.96 |
| ff_hot | 22 | 21 | -42.18 dBc | -42.18 dBc | -42.79 dBc | 0.61 | 4.42 nV/rtHz | 6.54 |
| ss_hot | 10 | 9 | -47.43 dBc | -47.48 dBc | -45.31 dBc | 2.12 | 6.06 nV/rtHz | 7.31 |
| ss_cold_rlow | 24 | 23 | -39.55 dBc | -39.61 dBc | -38.51 dBc | 1.04 | 4.74 nV/rtHz | 5.30 |

The model's cutoff runs about 3 % above the transistors' (98.6 MHz from the model against
95.6 MHz on the tracking bench at code 17, tt), so it takes the next code at every corner. Its
noise is 10 to 32 % low, most at ff_hot. The cell noise bench gives each cell its own
bias_mirror, while the filter shares one among four cells, and the node-to-gate capacitors of
the top level are not in the cell bench. The noise row is judged on the transistors alone.

## Curves

The curve targets read the parameters of the last `make signoff` (build/signoff/tracker/spec/model).
The tables below were printed by those targets after the last `make signoff` (extracted core).

`make im3-levels` reruns the twotone bench at tt at −24, −18, −15, −12, −9 and −6 dBm per tone
(`python3 -m model.levels`), and `make iip3` draws doc/model_im3.png from the model at tt with
those points on it:

| dBm per tone | −24 | −18 | −15 | −12 | −9 | −6 |
|---|---|---|---|---|---|---|
| model IM3 (dBc) | −77.6 | −62.8 | −54.3 | −45.0 | −35.8 | −29.5 |
| model IIP3 (dBm) | 14.8 | 13.4 | 12.1 | 10.5 | 8.9 | 8.8 |
| transistors IM3 (dBc) | −73.9 | −60.9 | −53.7 | −45.4 | −35.3 | −25.6 |

`make cutoff-curve` draws doc/model_cutoff.png from the three corners:

| corner | code 0 (MHz) | code 63 (MHz) | codes for 50 / 100 / 150 MHz | worst error of those codes |
|---|---|---|---|---|
| tt | 252.7 | 38.0 | 45 / 17 / 7 | 2.38 % |
| ss_cold | 212.4 | 31.8 | 35 / 12 / 4 | 2.76 % |
| ff_hot | 298.2 | 45.5 | 56 / 22 / 11 | 0.52 % |

`make noise-curve` draws doc/model_noise.png, the output and input-referred noise from 1 to
300 MHz:

| corner | code | output noise at 10 MHz | input-referred at 10 MHz | share of R1 |
|---|---|---|---|---|
| tt | 17 | 4.57 nV/rtHz | 5.00 nV/rtHz | 19 % |
| ss_cold | 12 | 4.90 nV/rtHz | 5.37 nV/rtHz | 16 % |
| ff_hot | 22 | 4.00 nV/rtHz | 4.42 nV/rtHz | 26 % |

No curve target failed in this run.

## Limits

The Volterra series stops at third order. A time-domain run of the same network with cubic
cells (tests/test_model.py) agrees within 0.07 dB at −66 dBc, and reads 0.7 dB higher than the
series at −46 dBc, where fifth-order regrowth through the loop begins to count. Mismatch
between the four cells and the banks' own nonlinearity (Design review, R19, 48 dB below the
row) are not modelled, and the cells' g1 is taken at DC, so the cell's own phase at f0 shows
only through the cutoff error above. dg1/dvcm is taken from DC sweeps, in which both servos of the cell
settle. At the beat the main tail's gate is held by its 200 kΩ filter (about 0.5 MHz), so the
slope that the cells see there is not the one that the model carries.
