Design review
=============

Findings of the reviews of the plan, of the first cut and of the closed corners, with the
state of the design that answers each. Severity is the reviewers'. A run named here is a row of
``signoff run signoff/tracker.toml`` unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two DDAs on one filter node form two loops; breaking one while its twin stays
       closed reads a false margin, and the DDAs' offsets move load current between cells.
     - serious
     - The two cells on a node share one vctl, so each node has one loop with two DDAs.
     - cmfb bench, rows cmfb_pm_code0 and cmfb_pm_code63 (both met at every corner).
   * - R2
     - Node A swings 0.27 V per tone, 0.54 V peak; the stack did not close at ss_cold and
       the MT pair steers fully below that peak.
     - serious
     - Main pair degenerated into a shared triode tail, which carries the peak instead of
       steering; vcm from a replica of the main pair. See R9.
     - ``make cell-sweep`` at three corners; twotone bench (rows im3, im3_mismatch).
   * - R3
     - Per-cell g3/g1 of 0.2 V^-2 sums to -39.5 dBc, short of the typical target.
     - minor
     - Per-cell budget tightened by R14; the present cell has 0.12 V^-2 at tt.
     - twotone bench (rows im3, stretch row im3_typical, met at tt on the schematic).
   * - R4
     - A self-biased branch stuck at zero current passed every bench, and ngspice's
       transient fallback for the operating point hid it.
     - serious
     - The cell's two servos are fed from the bias mirror and have no zero-current state.
       Every bench from an operating point prints the supply current, the four tail-servo
       gates (vtg), the four gate-shift servos (vls) and the control gates (vct), and voids
       the run when a servo sits at zero or at the supply; the fallback is turned off in the
       configuration's spice init. The startup bench also requires the supply current at
       the end of the ramp to be within 2 % of the operating point's, which a tail left
       off fails.
     - startup bench (row startup) and the drawn cell's startup row; the planted fault
       servo_mirror_swapped (signoff/mgtr_gm.toml) fails that row.
   * - R5
     - Noise closed only at typical; at ff_hot it reaches 8.2 nV/rtHz.
     - serious
     - Budget taken at ss_hot, the worst locked corner for noise (R10, R25).
     - noise bench (row noise, met at every corner).
   * - R6
     - The start-up reference time was undefined at ss_cold.
     - serious
     - t0 = 10 us x min(1.62, vdd)/vdd from the ramp definition.
     - startup bench at every corner.
   * - R7
     - The RC pole and the biquad do not track over corners, so ripple grows at the corners.
     - minor
     - None in the architecture; the mirror fed by a bench current is the specification's.
     - ac bench (stretch row ripple: 1.24 to 1.54 dB over the locked corners, missed).
   * - S1
     - With the DDA output and the load gates on one net inside the cell, the common-mode
       loop cannot be broken at top level.
     - serious
     - mgtr_gm brings out the DDA output (vfb) apart from the load gates (vctl); the top
       joins them over one route per node, which the cmfb bench opens and probes by double
       injection (voltage and current).
     - cmfb bench.
   * - S2
     - Start-up passes when the common mode settles at a wrong stable level, because the
       loop from node A to B and back is regenerative for common mode.
     - serious
     - The startup bench prints no settling figure unless both nodes end within 50 mV of
       vcm, vcm and every gate-shift servo (vls) within 10 mV of the operating point, and
       the supply current within 2 %. The regeneration is
       held by the common-mode loops of R8.
     - startup bench (row startup, met at every corner).
   * - S3
     - Signed errors would pass the model agreement and recoding rows.
     - serious
     - recode_err_pct is printed as an absolute value and im3_gain_db as the copy's IM3
       less the original's, each tested with errors of either sign. The model bench prints
       im3_err_db as the absolute difference of the model's and the transistors' IM3.
     - tests/test_technique.py and tests/test_model.py (an error of either sign); row
       model_im3.
   * - R8
     - At ss_cold node A sat 0.35 V under vcm and Gm2's tail at 26 mV, and every ss_cold row
       was taken there. A pseudo-differential pair passes common mode, so node A, Gm2, node B
       and Gfb form a positive common-mode loop.
     - serious
     - Every bench from an operating point voids its run when a node is more than 50 mV from
       vcm or a main pair is off its replica's current. Each node's loop is a DDA with an
       integrating second stage and capacitors from the node to its load gates. The
       cross-node canceller of the previous cell is removed: with the near-threshold
       secondary pair the loops hold both nodes without it.
     - benches/common/bias_check.sp in every bench; row im3_mismatch (all 8 samples met,
       -40.7 dBc worst, no sample voided) in ``make signoff``.
   * - R9
     - The cell ran out of current at node A's peak and its ST did not linearise; static IM3
       -31.8 and -27.1 dBc at 0.22 and 0.27 V per tone.
     - serious
     - Main pair on 95 ohm degeneration into a shared triode tail, servoed by a replica on
       the cell's input common mode; a near-threshold secondary pair on a shifted gate
       takes the peaks (R20).
     - ``make cell-sweep``; twotone bench (row im3, -37.9 dBc worst) and technique bench
       (row technique, 4.77 dB) in ``make signoff``.
   * - R10
     - The pfet loads gave 44 % of the output noise at ff_hot; the noise row read 8.46.
     - serious
     - The loads carry only the main pair's current (the secondary pair idles at a few
       microamps) and are degenerated by 51 ohm; the main pair's lighter degeneration
       raises the cell's Gm per milliampere.
     - noise bench (row noise, 7.31 nV/rtHz worst, at ss_hot).
   * - R11
     - The common-mode loop at code 0 had 18.8 deg at ff_hot, with the load-gate pole near
       its crossing and the coupling of R8 in its plant.
     - serious
     - Capacitors from each node to its load gates give the fast path; the DDA's first stage
       carries the mid band and its integrator the DC gain. Loads at l = 0.5 um put a
       quarter of the gate capacitance on vctl. The cmfb bench breaks the route at the DDA
       output.
     - cmfb bench (rows cmfb_pm_code0 and cmfb_pm_code63, 69.0 and 65.2 deg worst).
   * - R12
     - Code 0 gave 136 MHz at ss_cold.
     - serious
     - Fixed parts reset (nfix 8.34, 0.10, 0.30): N0 of 10.1 to 10.5 at tt, which the
       recoded copy of the technique row also needs.
     - tracking bench (rows track_50, track_100, track_150; code 0 at 219.7 MHz at ss_cold);
       the crossing runs.
   * - R13
     - The startup row had no figure at ss_cold.
     - serious
     - R8; the DDA's integrator capacitor at 9.8 um square recovers from the ramp in time.
     - startup bench (row startup, 1.61 us worst, at ff_hot, where the ramp sets it).
   * - R14
     - The per-cell IM3 budget was too loose for the corners.
     - serious
     - The filter's row is met with 4.5 dB to spare at every corner, but the cell's own
       budget is missed on its DC sweep (-42.6 / -36.8 dBc at tt, -37.0 / -31.4 at
       ss_cold_rlow): the main pair's degeneration was lowered for noise, and the cell's
       static IM3 proved a poor guide to the filter's. Listed as cell_budget.
     - ``make cell-sweep``; twotone bench at every corner.
   * - R15
     - A near-threshold ST follows its gate's common mode exponentially.
     - serious
     - The secondary gates' common mode is held by the gate-shift servo, whose full-size
       replica sits on that common mode, so the pair idles at the replica's current at
       every corner and input common mode (within the servo's bandwidth).
     - ``make cell-sweep`` at vcm and vcm ± 30 mV (g3_st positive at all three, every corner).
   * - R16
     - The load-noise repair did not fit the ss_cold headroom.
     - serious
     - The load current fell instead (R10); 51 ohm of degeneration at 48 fingers of
       4.94/0.5 um keeps the load gates inside the DDA's range at ss_cold.
     - noise bench and cmfb bench at every corner.
   * - R17
     - The ss_cold stack had no room for the common-mode window.
     - serious
     - vcm from the main-pair replica; the main pair's sources sit 0.2 V up, and node common
       modes stay within 10 mV of vcm at every locked corner.
     - bias_check in every bench; twotone row at ss_cold (-46.5 dBc) and ss_cold_rlow.
   * - R18
     - Stale step size and power sum.
     - minor
     - N0 of at least 8.5 with the residue included; the power row at tt.
     - tracking rows (2.3 % worst); power row (21.70 mW at tt).
   * - R19
     - Off bits' bottom plates swing below vss at ff_hot.
     - minor
     - None needed: the bank's own IM3 at node A's swing is -81.8 dBc at ff_hot, 48 dB under
       the row.
     - ``make bank-im3`` (benches/blocks/capbank6_im3.sp at tt and ff_hot).
   * - R20
     - The secondary pair was the cell's main transconductor, biased 0.4 V over threshold
       with its control transistors fully on; its g3 had the main pair's sign and the
       technique row read 1.70 dB.
     - serious
     - The secondary pair is a 6/0.15 um regular-threshold pair at about 7 uA, its gates
       shifted about 0.3 V below the input by 5.1 kohm and servoed sinks, the shift
       bypassed by 0.2 pF. Its control transistors are triode degeneration of about
       150 ohm with their gates at vdd; more degeneration turns its g3 negative. The main
       pair carries 5.7 of the cell's 5.8 mS.
     - ``make cell-sweep`` (g3_st 0.30 to 1.25 mS/V^2, positive at every corner and common
       mode); technique bench (4.77 dB at tt on the extracted core).
   * - R21
     - Two integrating DDAs on one node fought over their offsets; sample 6 was voided and
       seed 29 of 60 latched.
     - serious
     - One integrator a node: the integrating capacitor's node is the cell's port vint,
       joined at the top for the node's two cells as vfb and vctl are. The mirrors and the
       integrator's inputs are 4/2 um fingers, because the amplifier's mirror error returns
       multiplied by the degenerated pairs' linear range.
     - ``make mismatch-scan`` (op_scan over 60 seeds: none voided, every node within
       15.3 mV of vcm; startup over 8 samples: 0.61 to 0.65 us); row im3_mismatch (8 of 8 met,
       -40.7 dBc worst).
   * - R22
     - The cross-node canceller's mirror error outranged the CMFB.
     - serious
     - Canceller removed (0.67 mA), which the near-threshold secondary pair allows.
     - row im3_mismatch (8 of 8 met); ``make mismatch-scan``; cmfb and startup rows at
       every locked corner.
   * - R23
     - cmfb_dda was no longer a differential-difference amplifier.
     - serious
     - Two 4/1 um lvt sense pairs compare outp and outn each with vcm and sum at their
       drains, with split tails and 26 um of res_high_po between each pair's sources; no
       resistor loads the node. Smaller, more degenerated pairs were tried and not taken
       (doc/attempts/dda_sense_small.patch: start-up 2.06 us at ff_hot).
     - rows cmfb (65.2 deg worst, ff_hot) and startup (1.61 us worst, ff_hot); LVS of the drawn core against
       design/cmfb_dda.spice.
   * - R24
     - IM3 at the low-resistor crossing rode on the degeneration resistor (-33.8 dBc).
     - serious
     - Linearity from the secondary pair's g3; that crossing is now the locked corner
       ss_cold_rlow.
     - twotone bench (row im3, -37.9 dBc at ss_cold_rlow on the extracted core).
   * - R25
     - Noise and power without margin, and noise not run at the slow-hot crossing.
     - moderate
     - ss_hot is a locked corner; the loads carry less current and the cell more Gm per
       milliampere.
     - noise row (7.31 nV/rtHz at ss_hot); power row (21.70 mW at tt).
   * - R26
     - The README's main job failed on a fresh clone.
     - serious
     - The bench, filter, cell-sweep and bank-im3 targets build the extracted core first,
       and the GDS depends on the schematics; .ci/run runs ``make setup filter`` as well
       as ``make setup test``.
     - CI on a clean clone.
   * - R27
     - Design-note figures that could not be rerun, and a technique copy without the
       operating-point check.
     - minor
     - The notes keep only figures from committed commands; design attempts are patches
       under doc/attempts run by ``make attempt``. The copy with the secondary pair held
       off runs every part of the check but the secondary pair's.
     - reading the notes against the tree; tests/test_technique.py.
   * - R28
     - The layout script repeated the netlist.
     - minor
     - layout/netlist.py reads every device from the schematics; the script holds placement
       and matching only.
     - LVS; the planted fault load_source_on_lp; tests/test_layout_netlist.py.
