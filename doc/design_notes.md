# Design notes

Each design failure met while building the filter, with its cause and fix. Figures are from
the schematic unless a note says otherwise; the command that made each one is given.

## The transconductor alone

`make blocks` runs `benches/blocks/mgtr_gm_char.sp` at tt, 27 C, 1.8 V: one mgtr_gm with its
own bias_mirror, outputs held at vcm through noiseless 100 ohm resistors, differential drive
around vcm. It printed:

| quantity | value |
|---|---|
| Gm at zero input, Δ(I_outp − I_outn)/Δ(V_inp − V_inn) | 4.76 mS |
| Gm at 0.3 V differential (±0.15 V per side) | 3.98 mS |
| differential output current at 0.54 V differential | 2.06 mA (2.57 mA if linear) |
| input-referred noise at 10 MHz, one cell | 4.87 nV/rtHz |
| supply current, cell and bias_mirror | 2.62 mA (cell about 2.42 mA) |
| vct | 1.59 V |

The sweep covers ±0.6 V differential, that is ±0.3 V per side. Applying two equal tones to
that static curve gives IM3 of -35.2, -31.8 and -27.1 dBc at 0.19, 0.22 and 0.27 V per tone.

## Regenerative common mode between the two nodes

The first filter operating point at tt had node A at 0.41 V and the output at 1.29 V, with a
gain of -49 dB at 10 MHz. The secondary pairs are pseudo-differential, so they pass common
mode, and Gm2 and Gfb each invert it. Node A low turns Gm2 off, the output rises, Gfb then
sinks more from node A. The loads had a fixed part on vbp and only a fifth of their current
under common-mode control, which was not enough range to pull node A back.
Fix: every load device is now on vctl, so each loop controls all of its node's load current.

## DDA tails crushed at vcm

With nfet_01v8 sense pairs (W/L = 2/0.5) the pair sources sat at 0.08 V, and the cascoded tail
collapsed. Node A then settled at 0.36 V with the DDA inputs off, a second stable state that
the loop could not see. Fix: lvt sense pairs of 4/0.5, whose sources sit near 0.45 V.

## Zero-current state in bias_mirror

The start-up bench first ended with vcm at 0.13 V. The pmos reference branch had a cascode
whose gate was vcas, and vcas came from vbp, so the pair vbp and vcas could both stay off.
Fix: the branch that makes vbp has no cascode now; vbn alone starts it.

## Common-mode loop phase margin at code 0 (row cmfb_pm_code0, open)

| attempt | change | node A at code 0, tt |
|---|---|---|
| 1 | DDA pairs undegenerated | 16.8 deg at 173 MHz |
| 2 | 6 kohm of res_high_po between each pair's sources | 20.8 deg at 69 MHz |

Lowering the unity-gain frequency did not restore the margin, so the vctl pole (about 2 pF of
load gates against two diode-connected pfets) is not the only cause. The loop through node B,
which is regenerative, takes node A's low-frequency loop gain down to 8.5 dB and adds phase
there. The corner run gives 18.8 deg at ff_hot and 38.6 deg at best. Not yet fixed.

## Node A common mode and ss_cold

With 176 um loads node A sat 130 mV under vcm at tt, because node A's loop has little gain.
Widening the loads to 200 um (1:12.5 against the DDA diode) brought it to 40 mV at tt and
ff_hot. At ss_cold node A still ends 0.35 V under vcm, and the start-up bench prints no
settling figure there (row startup, open).

## IM3 (rows im3, im3_mismatch, open)

| attempt | design | IM3 at tt, twotone bench |
|---|---|---|
| 1 | MT 12/0.25 lvt on 1.2 mA, ST 6/0.3 lvt, loads 176 um | -27.1 dBc |
| 2 | loads 200 um, node A common mode corrected | -28.4 dBc |

The cell must carry 2.7 mA of differential current at node A's 0.54 V peak, more than the
1.2 mA tail. The secondary pair at its present bias adds gain but not enough expansion at the
peaks, and the sweep over sizes (MT 4 to 20 um, ST 2 to 48 um, vct 0.6 to 1.8 V, 0.8 to
1.6 mA tails) found nothing better than -28.5 dBc on the static curve at 0.27 V per tone
within 2.5 mA. Not yet fixed.

## Operating-point check

Every bench that starts from an operating point includes benches/common/bias_check.sp. Beside
the supply current and the four vct it prints the common mode of node A and of the output
against vcm, and the drain voltage of each main-pair tail against the drain of xmn1 in
bias_mirror. Each tail shares its gate, length and current density with xmn1, and the
low-voltage cascode holds xmn1's drain 35 to 43 mV above the model's Vdsat at the three
corners, so a tail whose drain sits lower no longer copies the reference current. A node more
than 50 mV from vcm, or a tail below the reference, echoes a line that starts with "Error:",
which voids the run. The check reads node voltages only, on the top level's nets, the
schematic bias_mirror and the nets that the drawn core labels (tail, vct and the ports), so it
works on the extracted core too, where @m parameters are not available.

The first cut fails it at every corner. Values in volts from the run log of
`signoff sim signoff/tracker.toml cmfb --corner CORNER` (schematic):

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current (mA) | 10.11 | 9.27 | 9.72 |
| vcm | 1.080 | 1.118 | 1.031 |
| node A common mode | 1.039 | 0.772 | 1.041 |
| output common mode | 1.067 | 1.167 | 1.035 |
| mirror reference, xmn1 drain | 0.236 | 0.210 | 0.261 |
| tail of Gm1 | 0.188 | 0.176 | 0.190 |
| tail of Gfb | 0.180 | 0.210 | 0.193 |
| tail of Gm2 | 0.163 | 0.026 | 0.196 |
| tail of Gd | 0.180 | 0.220 | 0.193 |

The model's own Vdsat of the tails is 0.195, 0.170 and 0.225 V at tt, ss_cold and ff_hot
(from @m with `--schematic`), so the tails are below it at tt and ff_hot as well, by up to
32 mV (Gm2 at tt). The 24 units at l = 0.5 um run too dense for the 0.12 V tail of the
headroom budget, and every row from an operating point stays voided until the redesigned
transconductor lands.

## Fixed part of the banks

Each bank follows C(k) = Cu·(N0 + k) per side, where N0 counts the fixed MIM, the residue
of the off units and the node's parasitics in the bank's own unit. One unit of nfix adds
1.027 units of N0, because the step per code is a unit MIM less its 2.6 % off-state residue.
The node figures below come from benches/node_caps.sp
(`signoff sim signoff/tracker.toml node_caps --corner CORNER`, schematic), which drives each
node of the whole filter differentially through 1 mF at its operating point, holds the other
nodes at AC ground and reads the capacitance per side at 10 MHz at codes 0 and 63. The
parasitics were read the same way on a copy of the netlist without its three banks. The
banks alone come from benches/blocks/capbank6_char.sp at tt (the output's bank, which that
deck does not hold, from the same deck at nfix 4.80). Like every run from an operating point
these runs are voided by the check above, so the figures are read from their logs, and the
ss_cold ones sit on the first cut's wrong operating point.

| node | unit | nfix | N0 of the bank alone | parasitics per side | N0 at tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| input pole (rcp) | 0.42 pF | 7.89 | 9.79 | 57 fF | 9.90 | 9.81 | 9.97 |
| node A | 0.235 pF | 6.48 | 8.32 | 0.36 pF | 9.86 | 9.64 | 10.11 |
| output | 0.42 pF | 4.80 | 6.61 | 1.38 pF with the 1 pF load | 9.90 | 9.48 | 10.33 |

The first cut's nfix of 9.69, 8 and 7 gave N0 of 11.75, 11.42 and 12.16 at tt, and code 0
reached only 135.4 MHz at ss_cold. The tracking bench with the new values
(`signoff sim signoff/tracker.toml tracking --corner CORNER`, schematic) gives:

| corner | code 0 | code 63 | error at 50 / 100 / 150 MHz |
|---|---|---|---|
| tt | 245.0 MHz | 33.4 MHz | 0.72 / 0.27 / 0.43 % |
| ss_cold | 158.5 MHz | 22.6 MHz | 0.35 / 3.10 / 4.78 % |
| ff_hot | 269.0 MHz | 36.9 MHz | 0.50 / 1.37 / 1.75 % |

Code 0 scales as 1/N0. A straight line through 1/fc against the code over codes 0 to 15 gives
an effective N0 of 11.37 before and 9.72 after, a ratio of 1.170, and code 0 at ss_cold moved
by 1.171. To reset the banks for another transconductor, read the cutoff of code 0 at the
slowest corner (ss_cold, or a slow crossing if lower) from the tracking bench, take
N0 = 9.7 × fc(0) / 158 MHz, and add (N0 − 9.7)/1.027 to each of the three nfix. The output
node runs 0.24 units under the effective N0 at ss_cold, so every node keeps at least 8.5 only
while fc(0) at the slowest corner is at least 142 MHz with the present nfix. Code 63 at the
fastest corner, times (9.7 + 63)/(N0 + 63), must stay under 53 MHz so that 50 MHz is still
reached. The tracking bench at every corner then confirms both ends.

The lighter code 0 costs phase margin in the common-mode loops at code 0 (cmfb bench,
schematic, first-cut transconductor); code 63 moved by less than 0.5 deg.

| loop at code 0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| node A, before / after | 21.7 / 15.9 deg | 38.6 / 34.1 deg | 18.8 / 13.4 deg |
| output, before / after | 63.8 / 43.1 deg | 52.9 / 46.9 deg | 59.2 / 38.4 deg |

The 100 MHz code moved from 12 to 14 at tt, 15 to 17 at ff_hot and 4 to 5 at ss_cold. At
ss_cold code 5 lands at 103.3 MHz, and the rejection there reads 36.2 and 44.9 dB at 500 and
700 MHz (37.7 and 46.4 dB before).

## Off bottom plates of the banks

An off bit's bottom plate rests at vss through its switch's drain junction and follows the
top plate, so it swings below vss. `make bank-im3` runs benches/blocks/capbank6_im3.sp, which
feeds node A's bank alone at code 14 from 200 ohm per side (1/Gm, node A's own impedance)
with 45 and 50 MHz at 0.27 V per tone differential. Its figure is the IM3 of the bank's own
voltage, which is what node A would show with the bank as its only nonlinearity, so it
compares directly with a cell's IM3 at the same swing (schematic):

| case | IM3 | off MSB's bottom plate |
|---|---|---|
| tt | -88.7 dBc | -0.26 to +0.26 V |
| ff_hot | -81.8 dBc | -0.26 to +0.26 V |
| ff_hot, the deck at code 17 (the 100 MHz code there) | -82.9 dBc | -0.26 to +0.26 V |
| ff_hot, the deck's sources 17 % higher | -72.8 dBc | -0.30 to +0.31 V |

Halving the sources lowers the IM3 by 14 dB at tt and 20 dB at ff_hot, so the term grows faster
than a cubic as the off switch and its junction start to conduct. It stays 28 dB or more
below -44 dBc, the level 10 dB under the specification's -34 dBc, so the bottom plates need
no pull-up. The same bench with linear capacitors reads -188 dBc. Over microseconds the off
plates charge up by rectification (3.5 mV/us at ff_hot), which lowers the term further, so
the 600 ns bench sees the worst state.

## Block decks and crossings

The block decks under benches/blocks/ take their supply from {vdd} and leave models and
temperature to signoff, which lets the crossing configuration run them; `make blocks` puts
the typical models, 27 C and 1.8 V after the title line. capbank6_char reports N0 and the
steps in the corner's own unit. crossings/tracker_crossings.toml holds the six crossings,
the ac, twotone and startup benches with the specification's limits for their figures, and
the block decks with reported rows; `make crossings` runs it once outside CI. Only one run
of it has been made so far, mgtr_gm_char at ss_hot_lv (ss, 1.62 V, 85 C, schematic): Gm
3.97 mS, 5.84 nV/rtHz at 10 MHz, 2.34 mA with its bias mirror.
