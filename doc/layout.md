# Transconductor layout

One mgtr_gm is drawn flat with its cmfb_dda and its self-bias branch, from SKY130 layers, by
`layout/mgtr_gm.py` (klayout.db). `make gds` writes `build/gds/mgtr_gm.gds`, which is never
committed, and `make plot` renders the picture below from it. The cell is 57.7 um wide and
102.3 um tall (5898 um²).

![mgtr_gm layout](mgtr_gm_layout.png)

## Floorplan

The devices stand in twelve rows, each of one kind, centred on one vertical axis. Rows are
listed from the bottom up.

| row | kind | devices | arrangement |
|---|---|---|---|
| 1 | nfet | DDA sense pairs xm1 to xm4 (lvt) and their tails xmt1 to xmt4, replicas xmr, xsr and xcr | sense pairs interdigitated as xm1 xm3 xm4 xm2 between dummies, the tails of each pair on opposite sides |
| 2 | res | DDA degeneration xrdega and xrdegb, input common-mode resistors xri1 and xri2, main-pair degeneration xrdp and xrdn, xrr | xrdp and xrdn side by side between two dummies, xri1 and xri2 on either side of them |
| 3 | nfet | main pair xmt1 and xmt2 (lvt), half of the tail xmtail | ABBA between dummies, a quarter of the tail on each side |
| 4 | nfet | secondary pair xst1 and xst2 (lvt) with the control transistors xct1 and xct2, the other half of the tail, tail replica xtr | the halves (xst1 with xct1, xst2 with xct2) as A B B A, a quarter of the tail and one xtr finger on each side |
| 5 to 9 | pfet | loads xml1 and xml2 | ABBA and BAAB in turn, dummies at the row ends |
| 10 | pfet | xpmr, xpsr, xpfv, DDA output diode xmd, xpiv | |
| 11, 12 | res | load degeneration xrlp and xrln, DDA diode degeneration xrld | xrlp xrln xrln xrlp on each side of xrld |

Every finger has the width and length that the schematic gives, and the finger count is the
schematic's m. A transistor dummy has the net beside it on its source, drain and gate (the gate
is tied to the outer diffusion in li), so it is off and LVS drops it as a shorted device. The
two resistor dummies have both ends on tail.

## Wiring

Every source and drain has a metal 1 column over its contacts, and every gate a metal 1 strap
from its contact up. Each net of a row has one horizontal metal 2 track, with a via from each
of its columns or straps. Source and drain tracks run over the diffusion from its top down and
continue below the row when the diffusion is not tall enough for all of them. Gate tracks run
above the gate contacts. The resistor rows carry their tracks over the 2.16 um contact heads
in the same way.

A net with tracks in more than one row, and every port, has a metal 3 trunk that runs
vertically over the rows, near the middle of the net's tracks, and joins them. vdd and vss
have 1 um tracks, and tail, sp, sn, lp, ln, outp and outn 0.6 um tracks. Each transistor row
has a body tap strip under its diffusion, strapped at both ends, and the pfet rows share one
n-well.

The labels are text on metal 3 (70/5), on the trunks.

| label | net |
|---|---|
| inp, inn, outp, outn, vctl, vfb, vbn, vbp, vcm, vdd, vss | the ports of mgtr_gm |
| vct | control gate of the secondary pair |
| tail | common end of the main pair's degeneration resistors |

## Redrawing after a change

`DEVICES` holds every transistor of the two schematics with its finger width and length, its
finger count and its drain, gate and source. `RESISTORS` holds every res_high_po with w, l,
the count in parallel and its two ends. A change of size or finger count is made in these two
tables alone.

`ROWS` lists the units of each row from left to right. A device's fingers are shared out over
its units in order, as evenly as they go, the first units taking one more where the count does
not divide. A row whose names read the same both ways is drawn as two mirrored halves, and an
odd unit is turned so that it shares a diffusion with its neighbour. An odd finger count on a
mirrored pair (now xst1 and xst2, five fingers each, drawn as three and two) leaves the two
halves a fraction of a finger pitch off a common centroid. `ROWS` changes only when a device
is added, removed or moved, or when the loads need another number of rows (a load row holds
about 40 fingers at the present width).

A resistor longer than 5 um is folded into equal strips in series, joined in li at
alternate ends (xri1 and xri2 are four strips of 5 um). Magic needs a res_high_po body of at
least 0.35 um between the contact regions, which is 0.51 um of drawn length, so a shorter
resistor is drawn at 0.51 um and the script prints its name. LVS compares resistor lengths
within 1 %, so the schematic must give such a resistor l = 0.51 um.

The script stops when a device of the tables is missing from `ROWS`, when `ROWS` names a
device that the tables do not hold, when a device has fewer fingers than units, or when a
dummy does not stand against its own device. It prints the cell's size.

## Checks

`signoff run signoff/mgtr_gm.toml` judges the cell (kind analog). DRC runs Magic's full rules
and the kit's KLayout deck, netgen matches the extracted netlist to `design/mgtr_gm.spice` and
`design/cmfb_dda.spice`, and Magic extracts wiring capacitance only. cmfb_dda is listed with an
empty layout, because the LVS of mgtr_gm takes its subcircuit from that schematic. The
schematics' wire-load estimates (the cwire capacitors) fail LVS as ideal elements and must
leave once the cell is drawn.

The start-up bench (`benches/cell_startup.sp`) ramps the supply from zero to its corner value in
10 us with one drawn cell, connected as the damping cell and loaded with 1 pF per side, and a
schematic bias_mirror. It prints `settle_us`, the time after the supply passes 1.62 V at which
the output common mode and vct are within 10 mV of their final values, and zero when they have
settled by then. It prints no figure when the run ends with the output common mode more than
50 mV from vcm, vct below 0.3 V, or vcm or vct more than 10 mV from the operating point at full
supply. The offset bench is the one that the filter's configuration also runs.

The layout was checked against the schematics less their cwire capacitors and with xrlp, xrln
and xrld at l = 0.51 um. DRC was clean, LVS matched 36 devices and 11 ports, and 1144 fF of
wiring were extracted.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup, settle_us (at most 2 us) | 0.89 | 0 | 1.68 |
| offset, 3 sigma about the mean over 30 samples (reported) | -6.95 to 7.15 mV | | |
