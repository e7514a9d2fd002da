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
     - cmfb bench, rows cmfb_pm_code0 (open) and cmfb_pm_code63 (met at every corner).
   * - R2
     - Node A swings 0.27 V per tone, 0.54 V peak; the stack did not close at ss_cold and
       the MT pair steers fully below that peak.
     - serious
     - Cells sized for node A; vcm from a replica of the main pair. The cell still
       compresses at node A's peak (Gm down 20 % at 0.54 V).
     - ``make blocks`` at tt; twotone bench (rows im3 and im3_mismatch, open). The DC
       sweep at every corner is not run yet.
   * - R3
     - Per-cell g3/g1 of 0.2 V^-2 sums to -39.5 dBc, short of the typical target.
     - minor
     - Per-cell target of 0.12 V^-2 kept; not reached yet.
     - twotone bench (rows im3, im3_typical); the model row is pending.
   * - R4
     - A self-biased branch stuck at zero current passes every bench, and ngspice's
       transient fallback for the operating point hides it.
     - serious
     - Start-up path in each cell's self-bias; every bench from an operating point prints
       the supply current and the four vct and voids the run below 0.3 V; the fallback is
       turned off in the configuration's spice init.
     - startup bench (row startup, open at ss_cold); the planted fault that removes the
       start-up path is pending.
   * - R5
     - Noise closed only at typical; at ff_hot it reaches 8.2 nV/rtHz.
     - serious
     - Budget taken at ff_hot. Not met: 8.46 nV/rtHz at ff_hot.
     - noise bench (row noise, open).
   * - R6
     - The start-up reference time was undefined at ss_cold.
     - serious
     - t0 = 10 us x min(1.62, vdd)/vdd from the ramp definition.
     - startup bench at every corner.
   * - R7
     - The RC pole and the biquad do not track over corners, so ripple grows at the corners.
     - minor
     - None in the architecture; the mirror fed by a bench current is the specification's.
     - ac bench (stretch row ripple: 0.40 to 1.33 dB over the corners).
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
       vcm, and vcm and every vct within 10 mV of the operating point. The state was met
       in design (node A at 0.41 V) and fixed; at ss_cold node A still ends low.
     - startup bench (row startup, open at ss_cold).
   * - S3
     - Signed errors would pass the model agreement and recoding rows.
     - serious
     - recode_err_pct is printed as an absolute value and im3_gain_db as the copy's IM3
       less the original's, each tested with errors of either sign. The model bench will
       print im3_err_db as an absolute value.
     - tests/test_technique.py; model bench pending.
