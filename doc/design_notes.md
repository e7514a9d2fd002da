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
