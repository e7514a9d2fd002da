# Design notes

Each design failure met while building the filter is kept here with its cause and its fix.
Every figure names the command that made it and whether it comes from the schematic or from the
extracted core.

## The present cell

The transconductor is a main pair that carries the Gm and a small secondary pair near its
threshold whose positive g3 cancels the main pair's negative one and takes the peaks beyond
it (design/mgtr_gm.spice).

| part | devices | operating point at tt |
|---|---|---|
| main pair | 2 × 22 × 5.18/0.31 µm lvt, 95 Ω of res_high_po per side into a shared triode tail | 1.3 mA per side |
| main-pair servo | 1/32 replica of one half on the cell's input common mode, fed from vbp, closed through the replica's tail (vtg) | vtg about 0.9 V |
| main tail's gate | vtg through 200 kΩ, about 0.5 MHz with the tail's gate capacitance | |
| secondary pair | 6/0.15 µm regular-threshold nfets, each on a 4/0.15 µm control transistor with its gate (vct) at vdd | about 7 µA per side |
| gate shift | 5.1 kΩ from each input to its gate, bypassed by 0.2 pF, pulled down by a sink on vls; 150 kΩ legs give the gates' common mode (gcm) | gates about 0.3 V below the input |
| shift servo | full-size replica of one secondary half on gcm, its current mirrored onto vls against a 5 µA sink | |
| loads | 48 × 4.94/0.5 µm pfets on vctl, 51 Ω per side | |
| common-mode amplifier | cmfb_dda: two 2/0.5 µm lvt sense pairs, outp and outn each against vcm, on split tails with 39 µm of res_high_po between the sources; mirrors of 4/2 µm fingers; one integrator a node on vint | nodes within 30 mV of vcm over 60 mismatch seeds |

The cell's DC sweep (`make cell-sweep`, benches/blocks/mgtr_gm_dc.sp on the extracted core)
gives, at the common mode of the three (vcm and vcm ± 30 mV) where |g3_cell|/|g3_mt| is
largest, g1 in mS and g3 in mS/V², with the static IM3 at 0.22 and 0.27 V per tone (worst
common mode):

| corner | Gm | g3 cell / MT alone / ST alone | g3_ratio | static IM3 0.22 / 0.27 V (dBc) |
|---|---|---|---|---|
| tt | 5.80 | -0.48 / -1.30 / +0.82 | 0.37 | -42.6 / -36.8 |
| ss_cold | 5.53 | +0.15 / -1.12 / +1.24 | 0.14 | -44.5 / -37.4 |
| ff_hot | 6.07 | -1.21 / -1.52 / +0.30 | 0.80 | -39.9 / -35.2 |
| ss_hot | 4.98 | -0.48 / -0.94 / +0.47 | 0.51 | -44.4 / -39.1 |
| ss_cold_rlow | 6.53 | -1.03 / -2.28 / +1.25 | 0.45 | -37.0 / -31.4 |

The secondary pair's g3 is positive at every corner and common mode. It is weakest hot, where
its exponential turn-on is softest, so the cancellation misses the target of half the main
pair's g3 at ff_hot and ss_hot. The static IM3 misses the architecture's per-cell budget of
-44 and -40 dBc. The main pair was degenerated less than that budget asks because the noise
row at ss_hot needed the Gm per milliampere (below). The filter's im3 row holds with 3.9 dB to
spare at every corner, so the cell's static IM3 proved a poor guide to the filter, as it was
for the previous cell. The targets stay on the pending list as cell_budget.

### A near-threshold pair cannot sit on the input's common mode

A secondary pair whose gate is the input and whose control transistor is servoed to a fixed
current density must drop, in that control transistor, the difference between vcm (0.93 V at
tt) and the pair's gate-source voltage near threshold (0.6 to 0.7 V). A triode device that
drops 0.2 to 0.3 V at a few microamps is a degeneration of several kilohms, and it turns the
pair's g3 negative. Source degeneration keeps the secondary pair's g3 positive only while its
drop is a small fraction of n·kT/q. Attempts, each `make attempt ATTEMPT=... BENCH=mgtr_gm_dc
CORNERS=tt,ss_cold,ff_hot,ss_hot,ss_cold_rlow` on the extracted core:

| attempt | change from the present cell | g3_st | g3_ratio | static IM3 at tt |
|---|---|---|---|---|
| tests/faults/st_gate_on_input.patch | secondary gates on the inputs, no shift | -0.46 to -1.00 at every corner | 1.32 to 1.71 | -38.8 / -34.2 dBc |
| doc/attempts/ct_degenerated.patch | control transistors at l = 0.5 µm (about 500 Ω) | +0.50 at tt and vcm, against +0.82 | 0.60 at tt and vcm | -40.8 / -35.5 dBc |
| present | gate shifted, 150 Ω control transistors | +0.30 to +1.25 | 0.14 to 0.80 | -42.6 / -36.8 dBc |

The fix shifts the gate instead: the secondary gates sit about 0.3 V below the input over
5.1 kΩ, whose sinks a servo sets so that a full-size replica on the gates' own common mode
carries 5 µA. The control transistors keep their gates at vdd and drop a few millivolts.
The shift passes the differential signal at DC exactly, so the DC sweep sees the pair, and
the 0.2 pF bypass keeps it flat to the tones. A separate servo replaces the old self-bias
branch, so the cell has no zero-current state: both servos are fed from the bias mirror.

### The sweep bench loaded vcm

The gate-shift sinks draw from each input the current of about 0.3 V across its 5.1 kΩ shift
resistor, about 60 µA at tt. On the cell's DC sweep the drive sources hung from vcm through a
0 V source, so that current came out of the bias mirror's vcm and pulled it down, with every
figure of the sweep taken at a wrong common mode (a scratch run, not committed). The bench now
drives the inputs from a copy of vcm (benches/blocks/mgtr_gm_dc.sp). In the filter the current
comes from the driving node's loads and the common-mode loops take it up.

### Technique row and the two-tone beat

With the new cell and the main tail's gate on vtg, the copy with the secondary pair held off
was only 1.5 dB worse than the filter (`make attempt ATTEMPT=doc/attempts/tail_on_servo.patch
BENCH=technique`, extracted core, tt: -44.1 against -42.5 dBc). The upper product fell by
about 9 dB when the secondary pair was on, the lower one by about 2 dB. Scratch runs with an
ideal common-mode clamp on each node (not committed) traced the lower product to the output
node's common mode at the 5 MHz beat: a main-pair servo fast enough to follow the input's
common mode at 5 MHz keeps Gd and Gfb from damping the output's common mode, and that common
mode modulates their Gm. The fix lets the servo reach the main tail only below about 0.5 MHz.
Loads at l = 0.5 µm put a quarter of the old gate capacitance on vctl and strengthen the
loops at the beat. Attempts (`make attempt ATTEMPT=... BENCH=technique`, extracted, tt):

| attempt | IM3 on / off (dBc) | technique |
|---|---|---|
| doc/attempts/tail_on_servo.patch | -44.1 / -42.5 | 1.5 dB |
| doc/attempts/tail_behind_pfet.patch (tail gate through a long pfet) | -45.7 / -41.0 | 4.6 dB |
| doc/attempts/loads_long.patch (loads at l = 1 µm, 96 fingers) | -43.5 / -38.7 | 4.8 dB |
| present, `make signoff` | -45.4 / -40.7 | 4.77 dB |

The pfet and the long loads give more technique gain but were not taken. The pfet starts
wrong (next), and the long loads cost 2 dB of IM3 at tt and twice the load area.

### A start-up that passed with the tails off

With the main tail's gate behind a long pfet held on by its grounded gate, the startup bench
passed: both nodes ended at vcm and every servo at its operating point. The supply current at
the end of the ramp was 1.0 mA against 11.9 mA at the operating point. The pfet, with vtg near
0.9 V, is almost off, so the tails never charged, and the common-mode loops held the nodes at
vcm with the main pairs off. The startup bench now also requires the final supply current to
be within 2 % of the operating point's (`make attempt
ATTEMPT=doc/attempts/tail_behind_pfet.patch BENCH=startup CORNERS=tt,ss_cold` now fails at both
corners). The tail's gate is reached through 200 kΩ of res_high_po instead.

### Start-up at ss_cold

With the resistor, loads of 32 fingers and the old 13.8 µm integrator capacitor, the output's
common mode overshot at the end of the ramp at ss_cold and settled after the 2 µs of the row
(startup bench on the extracted core, a state that was not committed). The load gates sat at
the bottom of their range through the ramp and the DDA's integrator wound up. Loads of 48
fingers lift the load gates at ss_cold, and a 9.8 µm integrator capacitor recovers twice as
fast. The
integrator alone at 13.8 µm still gives 2.07 µs (`make attempt
ATTEMPT=doc/attempts/integrator_large.patch BENCH=startup CORNERS=ss_cold`, on the amplifier
before its rebuild). The rebuilt amplifier, with four times the integrator's current on a
19.6 µm capacitor, gives 1.06 µs there and 1.61 µs worst, at ff_hot, where the ramp sets it
(`make signoff`).

### Noise at ss_hot

The noise row is tightest at ss_hot. Lighter main-pair degeneration raises the cell's Gm per
milliampere, and the loads now carry only the main pair's current, because the secondary pair
idles at a few microamps. The noise bench gives 7.31 nV/rtHz at ss_hot on the extracted core
(`make signoff`). The cross-node canceller of the previous cell (0.67 mA) is removed, because
the two nodes' common-mode loops hold without it at every locked corner. That pays for the main
pair's current. The filter draws 21.70 mW at tt, of which the rebuilt amplifiers' doubled
sense current takes about 0.3 mW.

### Layout limits

Magic reads a res_high_po body shorter than 0.51 µm as too narrow, so the main-pair
degeneration is four strips of 2.85/2.08 µm rather than two short ones. The drawn cell is
11328 µm² (Transconductor layout).

### Common-mode amplifier and one integrator a node

cmfb_dda is a differential-difference amplifier again. Each output is compared with vcm by its
own pair, and the two pairs sum at their drains, so nothing but two gates sits on a filter
node. Each pair's tails are split with the degeneration between the sources, because a
resistor in series with each source would drop 0.1 V of the low-supply headroom. The
integrator's capacitor node is the cell's port vint, which the top level joins for the node's
two cells as it joins vfb and vctl. Both amplifiers of a node then feed one state, and the
cmfb bench still opens the whole loop at the vfb route.

A mirror error of the amplifier returns at its input multiplied by the pairs' linear range,
which the degeneration makes several times that of the old single pair. The first cut, with the
old mirrors of 1/1 µm units and the integrator on one unit a side, left 17 of 60 mismatch
samples with a node more than 30 mV from vcm (`make attempt
ATTEMPT=doc/attempts/dda_unit_mirrors.patch BENCH=op_scan SAMPLES=60`, extracted core, tt).
The mirrors are now 4/2 µm fingers, 16 to one side's current, and the integrator takes two
fingers a side. Its current is four times the old one, so the capacitor is four times larger
(19.6 µm). With the old 9.8 µm capacitor the loop kept only 53.0 and 51.1 degrees at codes 0
and 63 at tt (`make attempt ATTEMPT=doc/attempts/dda_integrator_small.patch BENCH=cmfb`).

The sense gates sit on the filter nodes, and their capacitance changes as a pair steers.
The present 4/1 µm pairs over 26 µm of res_high_po give -45.2 dBc at ss_cold (`make bench
BENCH=twotone CORNER=ss_cold`, extracted core), against -46.5 dBc with the amplifier before its
rebuild (`signoff sim signoff/tracker.toml twotone --corner ss_cold --samples 0` on commit
eba1077). Larger gates are worse: 8/1 µm pairs gave -44.7 dBc (`make attempt
ATTEMPT=doc/attempts/dda_sense_8x1.patch BENCH=twotone CORNERS=ss_cold`). Smaller and more
degenerated pairs, 2/0.5 µm over 39 µm, gave -45.9 dBc, but the start-up at ff_hot took 2.06 µs
against the row's 2 µs (doc/attempts/dda_sense_small.patch, BENCH=twotone CORNERS=ss_cold and
BENCH=startup CORNERS=ff_hot). The gate-shift servos of Gfb and Gd, which follow the output
node's common mode, settled last, 0.24 µs after the end of the ramp, as the node's common mode
crept with the supply. The likely cause is the wider range, which multiplies the mirrors'
error, and that error changes with the supply.

`make mismatch-scan` runs the operating point over 60 fixed mismatch seeds and the startup
bench over 8, both at tt on the extracted core. The op_scan bench voids a sample with a node
more than 30 mV from vcm or an integrator within 0.1 V of a rail. No sample was voided. Node A
sat -15.3 to +13.5 mV from vcm (7.7 mV sigma) and the output -11.3 to +14.8 mV (6.4 mV
sigma), with vint at 0.48 to 0.59 V at node A and 0.50 to 0.57 V at the output. The eight
start-ups settled in 0.61 to 0.65 µs.

### Cell decks with their outputs held

The cell's ac, noise and characterisation decks held both outputs at vcm. The cell's own loop
then saw no error and had nothing to act on, and vfb settled wherever the output resistances
of its stages balanced: vctl sat at 1.01 V at tt on the schematic against 0.46 V in the
filter, with the loads nearly off and the main pair's current drawn from the holding sources.
The loads' conductance and noise were missing from those decks. They now short the outputs
differentially through a floating node, so the loop sets the outputs' common mode through the
loads, which carry the main pair's current as they do in the filter. At tt on the schematic
the cell's output conductance went from 107 to 186 µS per side and its output noise current
at 10 MHz from 17.4 to 22.4 pA/rtHz (benches/blocks/mgtr_gm_ac.sp and mgtr_gm_noise.sp before
and after the change). The DC sweep (benches/blocks/mgtr_gm_dc.sp) still holds the outputs,
because it reads the cell's common-mode output current, and its differential current does not
depend on the loads while both drains sit at the same voltage.

### Results of the present design

`make signoff` on the committed project, every filter row on the extracted core with the other
blocks as schematics, printed SIGNOFF PASS for both configurations:

| row | worst | where |
|---|---|---|
| function (10 MHz over 500 MHz) | 41.5 dB | ss_cold |
| reject_500 / reject_700 | 41.4 / 50.2 dB | ss_cold |
| im3 | -37.9 dBc | ss_cold_rlow (-45.4 at tt) |
| im3_mismatch (8 samples at tt) | -40.7 dBc | sample 1 |
| technique / recode | 4.77 dB / 0.97 % | tt |
| noise | 7.31 nV/rtHz | ss_hot |
| tracking 50 / 100 / 150 MHz | 1.03 / 2.33 / 2.15 % | ss_cold / ss_hot / ss_cold_rlow |
| cmfb margin code 0 / 63 | 69.0 / 65.2 deg | ff_hot |
| startup | 1.61 µs | ff_hot |
| power | 21.70 mW | tt |
| model_im3 | 1.95 dB | ss_cold (0.49 at tt) |
| offset (reported) | -8.1 to 8.2 mV, 3 sigma | tt |
| ripple (stretch) | 1.54 dB, missed | ss_cold |

The planted faults were caught in the same run: servo_mirror_swapped fails the drawn cell's
startup row, load_source_on_lp its LVS, and st_gate_on_input the filter's technique row (2.73 dB against 4).

### Corner crossings

crossings/tracker_crossings.toml holds the crossings that are not locked corners: ss at 1.98 V
and -20 C, ff at 1.62 V and -20 C, ff at 1.98 V and 85 C with resistors and capacitors high,
and ff at 1.62 V and 85 C. It runs the ac, twotone, noise, tracking, cmfb and startup benches
with the specification's limits, and the cell's and the banks' block decks with reported rows,
all on the extracted core. `make crossings` on the present design ended SIGNOFF PASS:

| crossing | code | node A - vcm (mV) | IM3 (dBc) | noise (nV/rtHz) | cmfb code 0 / 63 (deg) | startup (us) | tracking 50 / 100 / 150 MHz (%) | ripple (dB) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -20 C | 17 | -2.7 | -44.9 | 5.57 | 71.5 / 69.7 | 1.33 | 0.32 / 0.21 / 2.65 | 1.34 |
| ff, 1.62 V, -20 C | 17 | +9.1 | -44.3 | 5.89 | 72.1 / 70.4 | 0.51 | 0.67 / 0.69 / 1.41 | 1.56 |
| ff, 1.98 V, 85 C, R and C high | 10 | -11.5 | -48.1 | 7.23 | 71.6 / 70.0 | 1.56 | 0.47 / 1.39 / 3.65 | 1.50 |
| ff, 1.62 V, 85 C | 15 | -1.2 | -44.2 | 6.97 | 70.8 / 69.2 | 0 | 0.05 / 1.71 / 0.58 | 1.37 |

The start-up at ss, 1.98 V, -20 C was 2.006 µs on the previous cell (Block decks and crossings,
below) and is 1.33 µs now. The ripple is the stretch row and is missed at every crossing as at every locked
corner. The cell's static IM3 on its DC sweep misses its own budget at three crossings
(Datasheet, Corner crossings).

### IM3 under mismatch at ss_cold_rlow

The im3_mismatch row judges its 8 samples at tt. Run at ss_cold_rlow, one sample misses the
specification's -34 dBc: sample 1 gives -32.65 dBc, and the 8 samples lie between -38.15 and
-32.65 dBc (`make bench BENCH=twotone CORNER=ss_cold_rlow`, extracted core). Both nodes of that
sample sit within 9 mV of vcm, so the common-mode loops are not the cause. The design before the
amplifier's rebuild gave -32.99 dBc at the same sample (the same command on commit eba1077).
The nominal figure there is -37.9 dBc, so mismatch costs up to 5 dB at the corner where the
main pair's degeneration is weakest against the transistors. This stays on the pending list.

## The previous cell

Figures of this section come from the commands named with them, run at commit 0b9dfe6 on the
previous cell. "The signoff run" is `signoff run signoff/tracker.toml` with the core's layout
key unset, so that every cell is its schematic, and `make signoff` runs the same rows on the
extracted core.

### The cell and its DC sweep

The first cut ran out of current at node A's peak. Its main pair (MT) sat on a saturated tail
that was exhausted before the peak differential current, and its secondary pair (ST) sat far
over threshold, where it added gain but took no part in the peak. The previous cell was built
around a main pair that carries the peak:

| part | devices per side | bias |
|---|---|---|
| MT | 6 × 5.18/0.31 lvt, 324 Ω of res_high_po from each source to one shared tail | tail of 64 × 5/0.5 in triode, so the pair carries the peak beyond its idle current instead of steering |
| tail servo | a 1/16 replica of one MT half on the cell's own input common mode (icm) | fed from bias_mirror and closed through its own tail onto vtg, so the MT current follows the mirror at every corner |
| ST | 4 × 4.3/0.45 lvt through its control transistors (CT, 16 × 4.3/0.15) | CT in deep triode, vct from a self-bias branch on icm |
| loads | 84 × 4.94/1 pfet on 34 Ω of degeneration | gates on vctl, driven by the common-mode loop |

`make cell-sweep` runs benches/blocks/mgtr_gm_dc.sp through `signoff sim signoff/tracker.toml
mgtr_gm_dc` at tt, ss_cold and ff_hot, and `python3 -m measure.sweep` turns each sweep into Gm
at zero input and the static two-tone IM3 at 0.22 and 0.27 V per tone. The cell has its own
bias_mirror, its outputs are held at vcm, and the worst of the input common modes vcm and
vcm ± 30 mV is quoted. The per-cell budget is -44 dBc at 0.22 V and -40 dBc at 0.27 V. On the
extracted core the sweep gives:

| corner | Gm (mS) | IM3 at 0.22 / 0.27 V (dBc) |
|---|---|---|
| tt | 4.99 | -44.8 / -40.7 |
| ss_cold | 5.31 | -43.6 / -39.6 |
| ff_hot | 4.64 | -44.8 / -40.7 |

The cell missed the budget by 0.4 dB at ss_cold, with its input 30 mV below vcm. The filter's
im3 row held there with margin (see The extracted core and finger merging), so the miss was
left. The first cut and the intermediate versions were swept through a script that was not
committed, so their figures are not kept.

### Regenerative common mode between the two nodes

The first filter operating point had node A far below vcm and the output far above it. The
secondary pairs are pseudo-differential, so they pass common mode, and Gm2 and Gfb each invert
it. Node A low turns Gm2 off, the output rises, and Gfb then sinks more from node A. The first
fix put every load device on vctl, which gives the common-mode loop the range to pull a node
out of a low state. The triode tail passes common mode as well, so the cells of the previous
design passed common mode with nearly their full Gm. Loop-gain runs broken at Gm2's gates
(plain ngspice, not committed) found the loop through Gm2 and Gfb strongly regenerative with
the load gates held, and more so than in the first cut. The common-mode loops had to bring it
below unity at every frequency.

### Common-mode loops

Each node has one loop with two DDAs (one in each of its cells) on one vctl route:

| part | where | does |
|---|---|---|
| DDA | cmfb_dda | resistive midpoint of the outputs against vcm, a first stage onto vfb and an integrating second stage (w) for DC gain |
| node-to-gate capacitors | tracker | the fast, proportional part, 1.25 pF per side at node A and 1.7 pF at node B |
| cross-node canceller | tracker | each node's common mode, through 0.17 pF per side into a cascoded pfet diode, mirrored 8:1 onto the other node's load gates against the cell that couples them |

A first version used low-threshold pfets in the DDA mirrors and the cancellers, which the
specification's device list does not allow. With pfet_01v8 one for one every node sat several
hundred millivolts high, because the DDA's pfet diodes crushed its sense pair at ss_cold and
the cancellers' cascode bias fell to zero. The loops were rebuilt in the steps below, each
checked with the cmfb and startup benches on an experiment copy of the configuration that was
not committed.

| step | change | failure it removed |
|---|---|---|
| 1 | integrating second stage in the DDA, canceller diodes cascoded with their cascode gates at vss | node common modes far from vcm |
| 2 | second stage of 16 units, its fixed sink halved | right-half-plane pole in node A's opened loop at code 63 |
| 3 | canceller capacitors of 9.2 µm, the one size swept that passed every corner | the same pole, left at ff_hot |
| 4 | node-to-gate capacitors drawn as part of the load, the cmfb bench broken at the DDA's output | node A at code 0 unstable with its whole loop opened, once the banks were reset |
| 5 | canceller diode current taken from vnc, the sinks' own gate | no start-up at ss_cold |
| 6 | first stage doubled, fixed sink halved again, w capacitor to vdd | margin lost with a smaller w capacitor |
| 7 | second stage degenerated by 35 kΩ, w capacitor of 0.38 pF | w slow to come back after power-up |

The instability of step 4 was a fault of the measurement point. With the DDA and the
node-to-gate capacitors opened together, nothing holds node A's common mode against the
regenerative loop, and the plant itself oscillates. The capacitors act on the load gates like
the loads' own gate-drain capacitance, so they belong to the load. A common-mode kick on both
nodes at ff_hot died out well within the run (a scratch deck, not committed).

Start-up was slow because, on the ramp, the canceller mirrors came on before their sinks and
pulled the load gates up, and the loads cannot source the cells' current at ss_cold until the
supply is near its end value. Both wound w up to the supply, and w came back slowly. After
steps 5 to 7 the diode current and the sink share one gate, the first stage alone outranges the
fixed sink, and the degenerated second stage gives the same loop gain with a small w capacitor.
At ff_hot the figure is set by the startup bench's ramp, which passes 1.62 V at 8.2 µs at
1.98 V and rises until 10 µs. The signoff run gives:

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| node A common mode - vcm (mV) | -1.1 | +7.4 | -8.5 |
| output common mode - vcm (mV) | -1.1 | +7.2 | -8.5 |
| cmfb margin, code 0 / code 63 (deg) | 79.1 / 65.5 | 78.2 / 62.4 | 78.4 / 62.0 |
| startup settle_us | 1.06 | 1.55 | 1.64 |

### DDA tails crushed at vcm

With nfet_01v8 sense pairs the pair sources sat so low that the cascoded tail collapsed. Node A
then settled far below vcm with the DDA inputs off, a second stable state that the loop could
not see. The fix is an lvt sense pair (4/1). A regular-threshold pair tried again with the
pfet_01v8 mirrors gave worse IM3 at ff_hot on an experiment copy, so the lvt pair stayed.

### Zero-current state in bias_mirror

The start-up bench first ended with vcm far below its operating point. The pmos reference
branch had a cascode whose gate was vcas, and vcas came from vbp, so vbp and vcas could both
stay off. The branch that makes vbp now has no cascode, and vbn alone starts it.

### Noise of the loads

Noise by device at ff_hot (runs not committed) put the loads first, ahead of the ST, the MT and
the CT. A lower load current would have needed a smaller ST current, which costs noise
elsewhere (see The technique row), so the loads were degenerated within their headroom. On
experiment copies each added strip lowered the noise and cost IM3 at ss_cold. At two strips
(51 Ω) the load gates sat too low at ss_cold and the cmfb bench found a right-half-plane pole,
and at one strip (102 Ω) the operating point was lost. The cell kept three strips (34 Ω). The
signoff run gives 7.03, 6.29 and 7.96 nV/rtHz at tt, ss_cold and ff_hot against 8 nV/rtHz.

### The technique row

The technique bench compares the filter's IM3 with a copy whose ST is held off and whose banks
are recoded to the same cutoff. The row asks for 4 dB at tt and stayed open:

| run | IM3 with / without the ST (dBc) | gain (dB) | recode (%) |
|---|---|---|---|
| the signoff run, schematic | -40.2 / -38.1 | 2.1 | 1.5 |
| `make signoff`, extracted core | -39.84 / -38.14 | 1.70 | 1.4 |

With the first cut's banks the recoded copy could not reach 100 MHz at code 0, so the gain was
taken at a lower cutoff and meant nothing. That set the upper bound on the banks' fixed part.

The strong-inversion ST did not linearise the cell. Sweeps with the CT gates at vss, through
the script that was not committed, showed that at this bias the ST compresses about as the MT
does, so it added Gm and g3 in about the MT's ratio. The cell was linear because of the
degenerated MT on its triode tail. In experiments that were not committed, an ST near threshold
with its CT starved cancelled the MT's g3 and gave the filter well over 4 dB at tt. Its window
was narrow, because the ST had to idle within a small range of current at every corner, and the
self-bias branch as built always settled with the CT fully on. In that window the ST added
little Gm, so the MT had to carry nearly all of it, which took the filter over its 22 mW power
row or left Gm low. The starved CT also acted as a current source whose noise broke the noise
row.

### Common mode in the filter's IM3

The first behavioural model took each cell as a purely differential cubic fitted from its DC
sweep, and it was several decibels optimistic at every corner. The cause is the common mode.
The ST pairs are pseudo-differential, so each cell's common-mode output current grows as
-0.70 mA/V² times the square of its differential input (mgtr_gm_dc at tt, extracted core). That
current at f1 - f2 and at 2f1 meets about 220 Ω per side at node A at 5 MHz and 300 Ω near
95 MHz (benches/cm_impedance.sp through the model bench, code 14, tt, extracted core). The
cell's Gm moves by 5.6 mS/V with its input common mode (mgtr_gm_dc at vcm ± 30 mV, tt), so node
A's common mode modulates Gm2, and the output's modulates Gfb and Gd. Model runs with parts of
the common-mode impedance removed (not committed) showed this product larger than the cells'
own g3, and most of it at the 5 MHz beat, which the common-mode loops do not hold well enough.
The model now carries that path (Behavioural model, The common-mode path) and meets the model
row within 0.003 to 1.26 dB at the three corners (`make signoff`, extracted core).

The filter's IM3 is therefore set as much by the common mode at the beat as by the cells' g3,
which may be why holding the ST off changes IM3 by only 1.70 dB. More common-mode loop gain at
5 MHz, a smaller h2, or a Gm that depends less on its input common mode would each lower IM3.

### A stronger loop at the beat (not taken)

An experiment copy, with the core redrawn and extracted and run through `make signoff`, had
each DDA's tail doubled, its first stage at three quarters of the pair current, its fixed sinks
halved and its w capacitor made smaller. The canceller's current was halved to pay for the
tails, and the output's sense capacitors and bank were adjusted to keep node A's margin and the
cutoff. Every row but one improved. The technique row met its limit, through the common mode
rather than through the cell's g3, im3_mismatch held in all eight samples, and the crossing at
ss_cold with low resistors and capacitors improved. The model row, met on the previous cell,
was missed at ss_cold, where the model was pessimistic. The copy was not committed.

Scratch decks at ss_cold on the extracted core (not committed) checked the model's parts one at
a time against the transistors. The tones, the common modes at the beat, each cell's
third-order and common-mode currents and Gm against input common mode each agreed within a few
percent, but the sum did not. The four cells' third-order currents nearly cancel at the output,
so a few percent or degrees in any term moves the total by decibels, and the common-mode terms
add to that remainder in different phases at the two products. The model's cutoff also sat
above the transistors', so it picked the code above theirs. A model that holds the row on this
design has to carry each cell's terms to within a few percent and degrees, so the change was
not taken.

### im3_mismatch and the canceller's mirror error

Under mismatch at tt, seven of the eight samples give -36.2 to -41.8 dBc, and sample 6 is
voided by the operating-point check with node A 51.2 mV from vcm (`make signoff`, extracted
core). Operating-point decks with the same seeds (scratch scripts, not committed) reproduced
sample 6. The error of the canceller's 5.6/0.35 µm pfet mirror (xpob against eight times its
diode xpdb) on node A's load gates exceeded what the second stages of the node's two DDAs (xm3
on its 35 kΩ resistor) can take up, so both integrators sat at the bottom of their range and
the node walked off. The canceller's error followed the area of its devices.

Attempts on copies (not committed) did not close the row. A larger canceller at the same ratio
lost the operating point in some samples, a doubled DDA tail left the same spread, and longer
integrator legs added a systematic offset against the 1/1 µm mirror units. A degenerated
canceller had less error but either pushed its mirror into triode at ss_cold, cost IM3, or put
node A far from vcm at ss_cold. The stronger loop at the beat met all eight samples, and so did
that loop with its canceller degenerated, its cascodes doubled and integrator legs of four
units, at some cost in IM3. Neither was taken, because of the model row.

Some seeds also failed to converge. Source stepping stalls in a latched state, one node high
and the other low, with the two integrators of a node at opposite ends of w. Two integrating
DDAs on one node fight over their offsets, and the configuration runs without ngspice's
transient fallback on purpose, so such a run fails. Integrator legs of four 1/1 µm units with
the w capacitor scaled by four narrowed the spread of w between the two DDAs, and with the
canceller degenerated as well no seed of the scan failed (scans on the stronger loop, not
committed). The legs alone left a node far from vcm. That pair of changes was the fix for this
row once the stronger loop could be taken.

### Fixed part of the banks

Each bank follows C(k) = Cu·(N0 + k) per side, where N0 counts the fixed MIM, the residue of
the off units and the node's parasitics in the bank's own unit. With the ST off the cutoff at a
given code falls well below half, so the recoded copy reaches 100 MHz only if code 0 sits far
enough above it, which caps N0. Node B is the tightest, because the 1 pF mixer load, the cells
and the 1.7 pF node-to-gate capacitors leave its bank almost no fixed MIM. R12 and R18 set the
lower bound, since they need code 0 at 154.5 MHz or more at ss_cold, which takes an N0 of at
least 8.5. benches/node_caps.sp reads each node's capacitance per side at codes 0 and 63 in the
whole filter (`signoff sim signoff/tracker.toml node_caps --corner tt`, schematic):

| node | unit | nfix | N0 at tt |
|---|---|---|---|
| input pole (rcp) | 0.42 pF | 8.34 | 10.51 |
| node A | 0.235 pF | 0.10 | 10.10 |
| output | 0.42 pF | 0.30 | 10.19 |

The tracking bench in the signoff run gives:

| corner | code 0 (MHz) | code 63 (MHz) | error at 50 / 100 / 150 MHz (%) |
|---|---|---|---|
| tt | 248.8 | 34.9 | 0.81 / 0.89 / 2.43 |
| ss_cold | 219.7 | 31.4 | 1.11 / 1.41 / 2.84 |
| ff_hot | 273.0 | 38.4 | 0.07 / 1.41 / 1.15 |

The 100 MHz code is 15 at tt, 12 at ss_cold and 18 at ff_hot. Near 150 MHz one code step is
several percent, which sets the tracking error there.

### Off bottom plates of the banks

An off bit's bottom plate rests at vss through its switch's drain junction and follows the top
plate, so it swings below vss. `make bank-im3` runs benches/blocks/capbank6_im3.sp, which feeds
node A's bank alone at code 14 from 200 Ω per side (1/Gm) with 45 and 50 MHz at 0.27 V per
tone. Its figure is the IM3 of the bank's own voltage, which compares directly with a cell's
IM3 at the same swing. The deck holds the first cut's fixed part with the previous cell's
switched part. On the schematic it gives -88.7 dBc at tt and -81.8 dBc at ff_hot, with the off
MSB's bottom plate swinging from -0.26 to +0.26 V. Edited copies of the deck (not committed)
showed the term growing faster than a cubic as the off switch and its junction start to
conduct, while staying far below -44 dBc, 10 dB under the specification's -34 dBc. The bottom
plates need no pull-up. Over microseconds the off plates charge up by rectification, which
lowers the term further, so the 600 ns bench sees the worst state.

### Operating-point check

Every bench that starts from an operating point includes benches/common/bias_check.sp. It
prints the supply current, the four vct and the four tail gates (vtg), the common mode of node
A and of the output against vcm, and each main pair's mean source voltage against its replica's
(smr). Any of these conditions echoes a line that starts with "Error:", which voids the run:

- a vct or vtg below 0.3 V (a self-biased branch at zero current) or within 20 mV of vdd (a
  servo that has lost control)
- a node more than 50 mV from vcm
- a main pair whose mean source is more than 30 mV from its replica's

The tail runs in triode by design, so its saturation says nothing. A pair that carries its
replica's current density has its sources at the replica's source voltage, and a pair pushed
off it by a wrong node voltage or a starved tail does not. The check reads node voltages only
(all labelled in the drawn core), so it works on the extracted core, where @m parameters are
not available. The first cut failed it at every corner, with node A far below vcm and Gm2's
tail nearly off at ss_cold. At ss_cold, the worst corner for headroom, the twotone deck of the
signoff run prints:

| quantity | Gm1 | Gfb | Gm2 | Gd |
|---|---|---|---|---|
| vct (V) | 1.459 | 1.463 | 1.463 | 1.463 |
| main-pair source - replica (mV) | +9.2 | +9.9 | +9.9 | +9.9 |

with vcm at 0.974 V, node A at +7.4 mV and the output at +7.2 mV from it, vtg at 1.28 V (Gm1)
and 1.21 V (Gm2), and 12.39 mA of supply.

### The extracted core and finger merging

Every tracker row simulates the drawn mgtr_gm (see Transconductor layout) in all four places.
Magic writes each finger as its own transistor, 522 of them, which made a two-tone run far too
slow. layout/merge_fingers.py (`make extracted`) merges the fingers that share their model,
size and nets into 40 instances with m and mult and keeps the extracted capacitors, and the
rows run on the merged netlist. An unmerged run at tt (not committed) gave the same IM3 within
a few hundredths of a decibel. `make signoff` with the extracted core gives:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| im3 (dBc), 100 MHz code | -39.8 (code 14) | -41.0 (code 11) | -38.5 (code 17) |
| noise (nV/rtHz) | 7.02 | 6.28 | 7.94 |
| cmfb margin, code 0 / 63 (deg) | 76.5 / 62.7 | 75.1 / 59.2 | 75.5 / 58.7 |
| startup (us) | 1.49 | 1.91 | 1.64 |
| tracking error 50 / 100 / 150 MHz (%) | 0.25 / 0.90 / 1.11 | 0.42 / 1.44 / 0.00 | 0.62 / 0.41 / 2.57 |
| code 0 / code 63 (MHz) | 233.9 / 34.6 | 210.4 / 31.2 | 253.7 / 38.1 |
| rejection 500 / 700 MHz (dB) | 43.2 / 52.0 | 42.1 / 50.8 | 43.8 / 52.5 |
| node A, output - vcm (mV) | -0.1, -0.1 | +8.5, +8.2 | -7.4, -7.4 |

Power is 21.76 mW at tt, against 21.71 mW in the signoff run. The drawn cell alone
(signoff/mgtr_gm.toml) starts in 1.27, 1.84 and 1.84 us.

### Block decks and crossings

The block decks under benches/blocks/ take their supply from {vdd} and leave models and
temperature to signoff, which lets the crossing configuration run them. `make blocks` puts the
typical models, 27 C and 1.8 V after the title line. crossings/tracker_crossings.toml holds the
six crossings, the ac, twotone, startup and tracking benches with the specification's limits,
and the block decks with reported rows. `make crossings` runs it once, outside CI, on the
schematic cells. It ended SIGNOFF FAIL on two rows, each within 0.25 dB or 6 ns of its limit:

| crossing | IM3 (dBc) | 100 MHz code | node A - vcm (mV) | reject 500 / 700 MHz (dB) | ripple (dB) | startup (us) | tracking 50 / 100 / 150 MHz (%) | code 0 / 63 (MHz) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -20 C | -39.1 | 16 | -2.5 | 43.0 / 51.7 | 1.12 | **2.006** | 0.20 / 1.53 / 2.36 | 261.8 / 37.3 |
| ss, 1.62 V, 85 C | -40.0 | 12 | +1.8 | 43.7 / 52.4 | 0.56 | 0.08 | 0.22 / 2.12 / 1.23 | 212.4 / 30.5 |
| ff, 1.62 V, 85 C | -42.4 | 13 | +0.3 | 43.2 / 52.0 | 0.73 | 0.02 | 0.77 / 0.40 / 1.47 | 232.2 / 32.1 |
| ff, 1.62 V, -20 C | -40.0 | 17 | +4.8 | 42.7 / 51.5 | 1.35 | 1.14 | 0.86 / 0.89 / 0.14 | 275.1 / 38.3 |
| ss_cold, res and cap low | **-33.8** | 21 | +7.4 | 44.0 / 52.7 | 0.64 | 1.25 | 0.23 / 1.28 / 0.14 | 291.9 / 43.1 |
| ff_hot, res and cap high | -47.0 | 10 | -6.9 | 42.7 / 51.4 | 1.08 | 1.73 | 1.07 / 0.60 / 3.48 | 208.3 / 28.3 |

At ss_cold with low resistors the main pair's 324 Ω degeneration falls with the resistor corner
while the transistors stay slow. The cell's block deck there gives a static IM3 of
-40.6 / -36.7 dBc at 0.22 / 0.27 V, against -43.0 to -48.7 dBc at 0.22 V at the other crossings,
and the filter reaches -33.8 dBc. Holding it would take a degeneration that tracks the
transistors, or more margin at the nominal corners.

At ss with 1.98 V and -20 C the start-up figure is set by the ramp, as at ff_hot. A rerun of
that case alone (`signoff sim crossings/tracker_crossings.toml startup --corner ss_cold_hv
--samples 0`, schematic) puts the output common mode within 10 mV of its end value at 8.84 us,
0.62 us after the supply passes 1.62 V, and the control gates of Gm1, Gfb and Gd at 9.62 to
9.82 us. Each vct follows the supply through its self-bias mirror until the ramp stops at
10 us, and Gm2's, whose cell sits on node A, then takes 0.19 us to come within 10 mV. No block
stopped working at any crossing, every node held its common mode within 7.4 mV of vcm, and the
100 MHz code stayed within 2.2 %.

### Planted faults

Three slips that a designer could make are planted by the [[fault]] entries of
signoff/mgtr_gm.toml and signoff/tracker.toml. Each is a patch under tests/faults/ that signoff
applies to a copy of the project before the entry's build, and each must turn an item that
passes on the clean design into a failing one. Figures are tt / ss_cold / ff_hot on the
extracted core, from `signoff run signoff/mgtr_gm.toml --only faults` and `signoff run
signoff/tracker.toml --only faults`, which caught all three:

| fault | slip | build | fails | with the fault | clean |
|---|---|---|---|---|---|
| startup_path_removed | start-up devices xsup, xsus and xsu left out of the schematic and of the layout script, so LVS still matches | make gds extracted | mgtr_gm spec:startup | no figure / no figure / 1.84 us | 1.27 / 1.84 / 1.84 us |
| ct_gate_on_vbn | gates of the control transistors xct1 and xct2 on vbn in place of vct, in the schematic and the layout script | make gds extracted | tracker spec:im3 | -36.1 / -32.4 / -36.8 dBc | -39.8 / -41.0 / -38.5 dBc |
| load_source_on_lp | source of the load xml2 drawn on lp in place of ln, in the layout script only | make gds | mgtr_gm lvs | unmatched nets lp and ln | match |

The clean spec check in the tracker run passed 15 of 17 items and left open only the
two pending rows technique and im3_mismatch. The faults were caught again in `make signoff`.

Without its start-up path the self-bias loop ends the run at tt and ss_cold with vct far below
its operating point (0.38 and 0.33 V against 1.55 and 1.46 V), so the bench prints no figure.
The bench's line for a wrong end state does not start with "Error:", because signoff takes such
a line as a broken simulation and voids the run, and a voided run is no catch.

With the CT gates on vbn the secondary pair is starved. The cell's DC sweep with the fault's
patch applied (`signoff sim signoff/tracker.toml mgtr_gm_dc --corner tt,ss_cold,ff_hot
--samples 0`, extracted core) gives a Gm of 4.06 / 3.99 / 3.94 mS and a static IM3 of
-39.3 / -35.0 / -41.5 dBc at 0.22 V per tone, against the clean cell's figures in The cell and its
DC sweep. Other slips were screened on copies that were not committed. An ST at the CT's length
made the cell worse and the filter better, so the cell's static IM3 is a poor guide to the
filter's, and a slip aimed at the im3 row has to be confirmed on the twotone bench.

Not run with any fault: DRC of the faulted layouts, the other rows of either configuration,
mismatch samples and the crossings.
