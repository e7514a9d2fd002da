# Transconductor layout

One mgtr_gm is drawn flat with its cmfb_dda and the servos of both pairs, from SKY130 layers,
by `layout/mgtr_gm.py` (klayout.db). `make gds` writes `build/gds/mgtr_gm.gds`, which is never
committed, and `make plot` renders the picture below from it. The cell is 62.7 um wide and
180.6 um tall (11328 um², as `signoff run signoff/mgtr_gm.toml` records it).

![mgtr_gm layout](mgtr_gm_layout.png)

## Floorplan

The devices stand in sixteen rows, each of one kind, centred on one vertical axis, with the MIM
capacitors in a row of their own above them. Rows are listed from the bottom up.

| row | kind | devices | arrangement |
|---|---|---|---|
| 1 | nfet | DDA mirror nfets xnr, xnro and xns (lvt, 4/2 um fingers), the four DDA tails xt1p, xt2p, xt2n and xt1n | xnr xnro xns, the tails, then xns xnro xnr |
| 2 | nfet | DDA mirror nfets xnrx, xnr, xnro, xns, xnsw and xnsx | xnrx, xnr xnro xns mirrored about xnsw, then xnsx |
| 3 | nfet | DDA sense pairs xm1p, xm2p, xm1n and xm2n (lvt), xnref, sinks xskp and xskn, servo replicas xcr and xsr, secondary pair xst1 and xst2 with the control transistors xct1 and xct2 | xm1p xm2p xm1n xm2n between two dummies, xskp and xskn share vss, and xst1 xct1 xct2 xst2 stand on one diffusion between two dummies with xcr xsr beside them |
| 4 | res | DDA degeneration xrdgp and xrdgn, input common-mode resistors xri1 and xri2, main-pair degeneration xrdp and xrdn, xrr, DDA xr3 | xrdp and xrdn as ABBA between two dummies, then xri1 and xri2, then the DDA's xrdgp and xrdgn on either side, xrr and xr3 at the right end |
| 5 | nfet | main pair xmt1 and xmt2 (lvt), a quarter of the tail xmtail on each side, main-pair replica xtr and xmr at the right end | ABBA between dummies, 6 fingers to a unit |
| 6 | nfet | main pair, a quarter of the tail on each side | BAAB between dummies, 5 fingers to a unit |
| 7 | res | level-shift resistors xrsp and xrsn, gate common-mode resistors xrgp and xrgn | xrsp and xrsn side by side, then xrgp and xrgn side by side with their gcm ends together |
| 8 to 11 | pfet | loads xml1 and xml2 | ABBA and BAAB in turn, 6 fingers to a unit, dummies at the row ends |
| 12 | pfet | xpct, servo mirror xpd and xpm, xpmr, DDA second-stage pfet xm3 | xpd and xpm share vdd |
| 13 to 15 | pfet | DDA mirror pfets xp1, xp2, xp2n, xp1n, xp1o and xp2w (4/2 um fingers) | xp1 and xp2 side by side in every row with the same finger count, each row mirrored about its middle |
| 16 | res | load degeneration xrlp and xrln, main tail's gate resistor xrtg | xrlp and xrln as ABBA, xrtg at the right end |
| 17 | MIM | bypass capacitors xcsp and xcsn, vls capacitor xcls, DDA integrating capacitor xcw | |

Every finger has the width and length that the schematic gives, and the finger count is the
schematic's m. Each half of the main pair has 12 fingers in row 5 and 10 in row 6, so both
halves have their centroid in the middle of the two rows.

The secondary pair, its control transistors and their replicas have one finger each. xst1,
xct1, xct2 and xst2 share one diffusion (outn, sst1, vss, sst2, outp), so xst1 and xst2 stand
symmetrically about its middle, as do xct1 and xct2. This is the common centroid that single
fingers allow. The replica stack xcr and xsr has its own diffusion next to the dummy of xst1,
with xsr nearest the pair, because the servo sets the pair's current through this match.

The DDA sense transistors have one finger each. The two pairs stand side by side, each pair's
two devices next to each other, and a pair's tails stand next to each other in row 1, because
a tail mismatch appears across the pair's degeneration. A transistor dummy has the net beside it on its source, drain and
gate (the gate is tied to the outer diffusion in li), so it is off and LVS drops it as a
shorted device. The two resistor dummies have both ends on tail.

## Wiring

Every source and drain has a metal 1 column over its contacts, and every gate a metal 1 strap
from its contact up. Each net of a row has one horizontal metal 2 track, with a via from each
of its columns or straps. Source and drain tracks run over the diffusion from its top down and
continue below the row when the diffusion is not tall enough for all of them. Gate tracks run
above the gate contacts. The resistor rows carry their tracks over the 2.16 um contact heads
in the same way.

A net with tracks in more than one row, and every port and probe, has a metal 3 trunk that
runs vertically over the rows, near the middle of the net's tracks, and joins them. vdd and
vss have 1 um tracks, and tail, sp, sn, lp, ln, outp and outn 0.6 um tracks. Each transistor
row has a body tap strip under its diffusion, strapped at both ends, and the pfet rows share
one n-well.

The capacitor row holds the units of every cap_mim_m3_1 side by side, 2 um apart. Each has a
metal 3 bottom plate 0.2 um around its capm and a via3 array on a 1 um pitch to a metal 4 top
plate. A channel under the row holds one metal 2 track for each of their nets (inp, inn, g1,
g2, vls, vss, vdd and w), which the trunks reach. The bottom plate comes down to its track as a
metal 3 tab, and the top plate as a metal 4 strip onto a metal 3 landing. Every other piece
of metal 3 is kept 1.4 um from capm, because Magic asks 1.34 um between capm and unrelated
metal 3, and nothing is drawn under the capacitors.

The labels are text on metal 3 (70/5), on the trunks.

| label | net |
|---|---|
| inp, inn, outp, outn, vctl, vfb, vbn, vbp, vcm, vdd, vss | the ports of mgtr_gm |
| vct | gates of the control transistors xct1 and xct2 and of xcr, held at vdd by xpct (the technique copy ties it to vss) |
| vtg | output of the main-pair servo, on the gate of its replica tail xtr |
| tgm | gate of the main tail xmtail, vtg behind xrtg |
| tail | common end of the main pair's degeneration resistors |
| sp, sn | sources of the main pair |
| smr | source of the servo replica xmr |
| g1, g2 | gates of the secondary pair |
| gcm | common mode of g1 and g2, on the gate of the replica xsr |
| vls | gate of the sinks xskp and xskn, set by the secondary-pair servo |

The filter's operating-point checks read vtg, vls, vct, sp, sn and smr of the extracted core,
the start-up benches follow vls, and the cell's DC bench reads tail and holds vct and vtg at vss
for its runs of each pair alone, so these labels must stay. tgm, g1, g2 and gcm are labelled
for probing.

## Redrawing after a change

The script reads every device from `design/mgtr_gm.spice` and `design/cmfb_dda.spice`
through `layout/netlist.py`, so a change of size, finger count or net is made in the
schematic alone. The instance xcmfb is flattened through its ports, and the devices and inner
nets of the DDA carry the prefix `xcmfb.` (xcmfb.xm1, xcmfb.d1).

| model | nodes in order | drawn as |
|---|---|---|
| nfet_01v8, nfet_01v8_lvt, pfet_01v8 | drain, gate, source, body | m fingers of w by l |
| res_high_po | first end, second end, body | m strips in parallel |
| cap_mim_m3_1 | top plate, bottom plate | m units of w by l |

Where mult is given it must equal m, and ad, as, pd and ps are not read. A transistor's body
must be the net of its row's taps (vss for an nfet, vdd for a pfet), and a resistor's body
vss. The reader stops the script, naming the file and line, at a missing file, at any
statement in a cell other than an instance, at a model that is neither one of these nor a cell
of the two files, and at a device without w or l.

`ROWS` lists the units of each row from left to right. A device's fingers are shared out over
its units in order, as evenly as they go, the first units taking one more where the count does
not divide. A row whose names read the same both ways is drawn as two mirrored halves, and an
odd unit is turned so that it shares a diffusion with its neighbour. A resistor has its first
node at the lower end, unless its units are written `-name` (xrdp, xrdn, xrlp, xrln and
xrgn), which puts the second node there. `ROWS` changes only when a device is added, removed or
moved, or when the loads need another number of rows (a load row holds about 44 fingers at the
present width, and four rows give every unit of the loads 6). The capacitors need no entry in
`ROWS`.

A resistor longer than 5 um is folded into equal strips in series, joined in li at alternate
ends (xri1 and xri2 are four strips of 5 um, xr3 seven of 4.855 um, the DDA's xrdgp and xrdgn six
of 4.333 um, xrgp and xrgn thirty of 5 um, xrtg forty-four of 4.91 um). Magic needs a res_high_po
body of at least 0.35 um between the contact regions, which is 0.51 um of drawn length, so a
shorter resistor is drawn at 0.51 um and the script prints its name. LVS compares resistor lengths within 1 %, so the
schematic must give such a resistor l = 0.51 um.

The script stops when a device of the schematic is missing from `ROWS`, when `ROWS` names a
device that the schematic does not hold or puts it in a row of another kind, when a body is
not on its row's net, when a device has fewer fingers than units, when a dummy does not stand
against its own device, or when a capacitor finds no room for its metal 3 columns over the
channel. It prints the cell's size.

## Checks

`signoff run signoff/mgtr_gm.toml` judges the cell (kind analog). DRC runs Magic's full rules
and the kit's KLayout deck, netgen matches the extracted netlist to `design/mgtr_gm.spice` and
`design/cmfb_dda.spice`, and Magic extracts wiring capacitance only. cmfb_dda is listed with an
empty layout, because the LVS of mgtr_gm takes its subcircuit from that schematic.

In the last `make signoff` DRC was clean, LVS matched 71 devices and 12 ports, and 1610 fF of wiring were extracted.

The start-up bench (`benches/cell_startup.sp`) ramps the supply from zero to its corner value in
10 us with one drawn cell, connected as the damping cell and loaded with 1 pF per side, and a
schematic bias_mirror. It prints `settle_us`, the time after the supply passes 1.62 V at which
the output common mode and vls are within 10 mV of their final values, and zero when they have
settled by then. It prints no figure when the run ends with the output common mode more than
50 mV from vcm, vls below 0.3 V, or vcm or vls more than 10 mV from the operating point at full
supply. The row's wording names vct, but the present cell holds vct at the supply through
xpct, so the bench follows vls, the output of the secondary-pair servo, in its place. The
offset bench is the one that the filter's configuration also runs. The last `make signoff`
gives:

| row, extracted core | tt | ss_cold | ff_hot | ss_hot | ss_cold_rlow |
|---|---|---|---|---|---|
| startup, settle_us (at most 2 us) | 0 | 0.94 | 1.50 | 0.05 | 0.40 |
| offset, 3 sigma about the mean over 30 samples (reported) | -6.58 to 6.81 mV | | | | |
