Design review
=============

Findings of the plan's review and of a second review of the plan, with the state of the
design that answers each. Severity is the reviewers'. A run named here is a row of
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
     - A self-biased branch stuck at zero current passes every bench, and ngspice's
       transient fallback for the operating point hides it.
     - serious
     - Start-up path in each cell's self-bias; every bench from an operating point prints
       the supply current, the four vct and the four tail gates and voids the run below
       0.3 V; the fallback is turned off in the configuration's spice init.
     - startup bench (row startup) and the drawn cell's startup row; the planted fault
       startup_path_removed (signoff/mgtr_gm.toml) fails that row at tt and ss_cold.
   * - R5
     - Noise closed only at typical; at ff_hot it reaches 8.2 nV/rtHz.
     - serious
     - Budget taken at ff_hot; loads degenerated (R10).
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
     - ac bench (stretch row ripple: 0.37 to 1.41 dB over the corners, missed at tt and ss_cold).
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
       vcm, and vcm and every vct within 10 mV of the operating point. The regeneration is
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
       was taken there. The pseudo-differential ST passes common mode, so node A, Gm2, node B
       and Gfb form a positive common-mode loop.
     - serious
     - Every bench from an operating point voids its run when a node is more than 50 mV from
       vcm or a main pair is off its replica's current (the tail is in triode by design).
       Each node's loop: a DDA with an integrating second stage, capacitors from the node to
       its load gates, and a cross-node canceller against the cell that couples the nodes.
       The regenerative loop, +23.8 dB with the load gates held, is -63 dB at DC with the
       loops closed, against -4.9 dB (positive) in the first cut, both at ss_cold.
     - benches/common/bias_check.sp in every bench; node common modes within 8.5 mV of vcm
       at every corner in the signoff run; the crossing runs. Loop gains in the design notes.
       Under mismatch one of eight samples exceeds 50 mV (row im3_mismatch, open).
   * - R9
     - The cell ran out of current at node A's peak and its ST did not linearise; static IM3
       -31.8 and -27.1 dBc at 0.22 and 0.27 V per tone.
     - serious
     - Main pair on 324 ohm degeneration into a shared triode tail, its gate servoed by a
       replica on the cell's input common mode. Static IM3 -43.6 / -39.6 dBc at ss_cold
       (budget missed by 0.4 dB there), -44.8 / -40.7 dBc at tt and ff_hot. The ST as biased
       compresses like the MT, so the technique row is missed (2.1 dB).
     - ``make cell-sweep``; twotone bench (row im3 met, -38.5 dBc worst on the extracted
       core; row im3_mismatch open, one sample voided); technique bench (row technique, open).
   * - R10
     - The pfet loads gave 44 % of the output noise at ff_hot; the noise row read 8.46.
     - serious
     - 34 ohm of res_high_po degeneration per load, the most the ss_cold headroom and the
       sinks on the load gates allow.
     - noise bench (row noise, 7.94 nV/rtHz at ff_hot on the extracted core).
   * - R11
     - The common-mode loop at code 0 had 18.8 deg at ff_hot, with the load-gate pole near
       its crossing and the coupling of R8 in its plant.
     - serious
     - Capacitors from each node to its load gates give the fast path; the DDA's first stage
       carries the mid band and its integrator the DC gain. The cmfb bench breaks the route
       at the DDA output, with the capacitors counted as part of the load, and a common-mode
       kick test at three codes shows the closed loops settle.
     - cmfb bench (rows cmfb_pm_code0 and cmfb_pm_code63, 75.1 and 58.7 deg worst on the
       extracted core).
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
     - R8; the DDA's integrator no longer winds up on the ramp (design notes, common-mode
       loops).
     - startup bench (row startup, 1.91 us at ss_cold on the extracted core).
   * - R14
     - The per-cell IM3 budget was too loose for the corners.
     - serious
     - Cell designed to -44 / -40 dBc at 0.22 / 0.27 V per tone; met at tt and ff_hot,
       missed by 0.4 dB at ss_cold, where the filter keeps 4.9 dB to its row.
     - ``make cell-sweep``; twotone bench at every corner.
   * - R15
     - A near-threshold ST follows its gate's common mode exponentially.
     - serious
     - The ST is not near threshold; its self-bias and the main-pair servo both take their
       gates from the cell's own input common mode.
     - ``make cell-sweep`` at vcm and vcm ± 30 mV.
   * - R16
     - The load-noise repair did not fit the ss_cold headroom.
     - serious
     - Degeneration limited to 34 ohm; 51 ohm drops the load gates below the sinks' range
       at ss_cold.
     - noise bench and cmfb bench at every corner.
   * - R17
     - The ss_cold stack had no room for the common-mode window.
     - serious
     - MT overdrive reduced and vcm from the main-pair replica (0.974 V at ss_cold); node
       common modes within 7.4 mV of vcm at ss_cold.
     - bias_check in every bench; twotone row at ss_cold (-41.2 dBc).
   * - R18
     - Stale step size and power sum.
     - minor
     - N0 of at least 8.5 with the residue included (10.1 to 10.5); the power row at tt.
     - tracking rows; power row (21.71 mW at tt).
   * - R19
     - Off bits' bottom plates swing below vss at ff_hot.
     - minor
     - None needed: the bank's own IM3 at node A's swing is -81.8 dBc at ff_hot, 48 dB under
       the row.
     - ``make bank-im3`` (benches/blocks/capbank6_im3.sp at tt and ff_hot).
