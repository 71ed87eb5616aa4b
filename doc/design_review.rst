Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing
case, and the plan was changed before the first circuit was drawn. No limit was
eased. Figures in the failing cases of findings 1 to 8 are the review's estimates
from the plan's budgets, not simulations; figures in the fix and coverage columns
name their runs. A later reading of the plan added case A, and two later reviews
added findings 9 to 25 (below).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Offset after calibration at ss_hot and ff_hot, 8 seeds. A search that
       compares at the held trim levels truncates, so the residual spans a whole
       step (0.49 mV and more) and the budget reached 0.63 mV.
     - high
     - A half-step unit of the trim DAC offsets every comparison by half a step
       during the integrations, so the search ends on the nearest code. A fixed
       unit on xr makes code 0 an exact zero. The search still takes 57 clocks.
     - ``cal`` bench at every corner with 8 seeds (``cal.vos_abs_mv``); the
       0.9-step case of the logic bench is not built yet and is listed in
       signoff/pending.
   * - 2
     - Small-signal benches at every corner. A cmfb voltage copied from a
       transient cannot hold the output common mode (sensitivity near 10^4), and
       the amplify-mode inputs have no DC path, so the operating point rails.
     - high
     - Bench-only bleed paths in series with the switched steady-state voltage
       across each Cc and each Cf. Every small-signal bench prints its operating
       point. Built, the planned 1 POhm lost against 15 fA of junction leakage;
       the paths are 1 GOhm, noiseless, with a starting guess on the loop nodes
       (design notes, "Bleed paths and the operating point").
     - ``out_cm_v`` and ``out_diff_mv`` printed by ``gain``, ``noise``,
       ``stab`` and ``trim``
   * - 3
     - Settling at ss_hot with the pixel falling 0.5 V. A 4 uA column source
       slews the line at 2 V/us, and the line and follower pole were left out
       of the budget.
     - high
     - Settling counts from the pixel step in its falling direction. The pixel
       model has a 10 uA column source, the load budget is 2.6 pF and the tail
       carries 80 uA.
     - ``settle`` bench at every corner (``settle.t_settle_ns``,
       ``settle.tail_pct``)
   * - 4
     - Start-up with reset held, and the first decisions. S3 to vocm loaded the
       divider with the OTA's common-mode current, nothing refreshed the CMFB
       under reset, and a read episode left the common mode near vcm_in.
     - high
     - S3 shorts outp to outn only. clkgen toggles the phases every clock while
       S2 or S3 is closed, independent of rst_n. vocm and vcm_in are decoupled.
     - ``startup`` bench at every corner; ``readout`` bench with a read-mode
       episode before its readouts
   * - 5
     - Pre-trim offset. No state gave a read at code 0, so ``cal.vos_pre_mv``
       had no value.
     - medium
     - read_req is honoured with rst_n low, at code 0.
     - ``cal`` bench (pre-trim read); the reset test is not built yet
   * - 6
     - Full-scale readout at ss_cold. The input common mode falls 0.29 V with
       the lines, which took M1 or M0 out of saturation (gain near 72 dB).
     - medium
     - The headroom table carries the input window: vcm_in near 1.5 V from a
       replica, vrefn near 0.8 V, vocm at 0.57 vdda.
     - ``readout`` and ``settle`` at every corner; ``gain`` prints
       ``a0_low_db``, the OTA gain with the input common mode 0.26 V low, at
       every corner
   * - 7
     - Trim step at ss_hot. With Iu fixed by iref the step reached 0.50 to
       0.58 mV against 0.6 mV.
     - medium
     - Iu comes from a replica of M1 unbalanced by a resistor-defined voltage,
       so Iu/gm1 and the step hold over corners.
     - ``trim`` bench at every corner
   * - 8
     - CI time over five corners came to 35 to 40 minutes, and the per-run time
       was a target rather than a measurement.
     - medium
     - Transient benches start from the bleed-path operating point. A cal run
       lasts 17.4 us of circuit time. One was timed at ss_cold, -20 C, seed 7,
       before the bench set was fixed: 5 min 20 s on one core (``make cal
       CORNER=ss_cold TEMP=-20 SEED=7 JOBS=1``, two samples in 10 min 40 s,
       beside six other ngspice runs).
     - CI wall time in the README

Case added while building
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - A pixel or reference step during calibration, and no bench that moves
       either line then. S1 ties both inputs to vcm_in through its
       on-resistance, so a line step gives a differential input for a few ns
       that the OTA integrates with the offset, and can move a decision.
     - medium
     - Interface rule: pix and ref stay static from reset release until
       cal_done, and the sensor's row and reference timing waits for cal_done.
       The ``cal_step`` bench breaks the rule on purpose: the pixel line falls
       0.5 V during the bit-4 trial and the reference line 0.25 V during the
       bit-2 trial. At tt, on offset_cal's 8 seeds, seven ended on the same
       code as with static lines; seed 6, which lies on the rounding boundary,
       ended on code 4 in place of 3 (-0.226 mV in place of +0.228 mV). Every
       offset stayed within 0.23 mV (schematic, signoff sim of cal and
       cal_step after the half-step fix).
     - ``cal_step`` bench, the project's row ``offset_cal_line_steps``
       (``cal_step.vos_abs_mv`` at most 0.5 mV, 8 seeds at tt); ``cal`` and
       ``readout`` hold both lines static as the rule requires
