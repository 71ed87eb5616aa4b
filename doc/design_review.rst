Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a concrete failing
case, and the plan was changed before the first circuit was drawn. No limit was
eased. Figures in the failing cases of findings 1 to 8 are the review's estimates
from the plan's budgets, not simulations; figures in the fix and coverage columns
name their runs. A later reading of the plan added case A, and later reviews added
findings 9 to 31, 34 and 36 (below). Findings 32, 33 and 35 belong to the sixteen
columns and the second gain setting, which are not built yet.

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
       0.9-step case of the logic bench, which must end on the nearer code, and
       the model's SAR test of the same case (tests/test_model.py).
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
     - ``cal`` bench (pre-trim read); the reset test and the logic bench read
       under reset at code 0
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

Second round
------------

A later review read the specification and the changed plan (the drawn core, the
capacitor array, the model, the logic sign-off and the CPU budget) and worked
cases through it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The model took Cs, Cf and a lumped Cp, so a cross coupling of 0.125 fF
       from inp to outp moves the transient's gain by 0.05 % and the model's by
       10^-6.
     - high
     - The model solves the two-sided charge balance with the full extracted
       capacitance matrix, and vssa shields separate the inp and inn routes.
     - The drawn array's shields are built: its extraction holds 1.3 aF from
       inp to ref and from inn to pix and none from inp to outp or inn to outn
       (signoff run signoff/capbank.toml on ec07458). The model bench
       (``model.gain_err_pct``, row ``model_gain``) at every corner on the
       extracted array and core, in the CI run of d547b91. tests/test_model.py
       reads a synthetic extracted netlist with known cross terms written in both
       node orders, and checks the gain equation tightly enough to catch a factor
       of 2 or swapped capacitors.
   * - 10
     - The model took A0 at the balanced point, while the readout puts each
       output at vocm ± 0.5 V with the input common mode 0.29 V low.
     - high
     - The model uses the chord gain over the readout's levels from a .dc
       transfer, and the gain bench gets own rows at the swing ends.
     - The model takes its chord gain from operating points of the stage at the
       readout's two levels, and the transistors' gain as the difference of two
       settled levels in one amplify phase, each read 2.05 us after its step
       (model bench at every corner, CI run of d547b91). The gain bench's own
       rows (below, finding 22) cover the swing ends.
   * - 11
     - CI took 392 CPU minutes on the first build, 196 minutes on a 2-core
       machine against CI's 120.
     - high
     - A budget of 200 CPU minutes for the whole CI, with the cal run timed on
       the extraction first.
     - One cal run on the extracted core at tt took 2.95 CPU minutes (signoff
       sim of cal at tt, no mismatch, reltol 5e-4) after the logic-driven decks
       got back trtol 7 (design notes, "Time points of the logic-driven
       benches"). The CI run of 72b141c, with every part built, took 176.7 CPU
       minutes in 25 minutes on 8 cores; its table of minutes per bench is in
       the README. Identical runs spread by about 13 %, and the column benches
       keep bias and trim_dac on their schematics for the budget.
   * - 12
     - The capacitor array sits in no analog configuration, so its Metal5
       plates at minimum pitch would pass CI unseen.
     - high
     - signoff/capbank.toml of kind analog, and the wide-metal script on its
       layout.
     - signoff/capbank.toml passes DRC, LVS and its ratio row, within 1.2e-4 %
       of 4 at every corner (signoff run on ec07458). The rules bench runs
       meas/rules.py on the array too, which finds its ten plates wide and
       0.1 um clear of the rule's 0.6 um.
   * - 13
     - A latch offset in the behavioural column makes correct RTL fail a
       nearest-code check.
     - medium
     - The logic bench expects round(x + latch offset / integration gain) and
       also runs with the latch offset at zero.
     - Logic bench tb/logic_tb.sv (``logic.failures``, row ``logic_bench``),
       which runs every code boundary and the 0.9-step case with the latch offset
       and without it (CI run of d547b91).
   * - 14
     - ABBA for the PMOS cascode halves maps A onto A under the core's mirror,
       so yl runs about twice as long as yr.
     - medium
     - The four halves of M5 and M6 form a cross-quad, each half in its own
       n-well.
     - layout/ota.tcl; LVS of the drawn core in signoff/ota.toml (49 devices
       and 14 ports match). Every device layer of the GDS is an exact mirror
       image about the core's axis; the buses that cross the axis on Metal3
       and Metal4 are images in length only.
   * - 15
     - The ota configuration's gain deck held cmfb on a fixed voltage, which
       rails the outputs, or on an ideal servo.
     - medium
     - tb/ota_gain.sp closes the common mode through the real cmfb, bias and
       trim_dac with the gain bench's bleed paths, and prints no gain when the
       operating point fell back to a transient one or sits off centre.
     - Row ``ota_gain_dc`` of signoff/ota.toml: 103.23 dB worst at ss_hot,
       with the ota, cmfb, bias and trim_dac all drawn and simulated from
       their extractions (CI run of c96dba7, SIGNOFF PASS).
   * - 16
     - Once the ota loses its wire loads, a schematic noise figure has none.
     - low
     - The noise bench runs on the extraction.
     - The ota has its layout key in signoff/reeva.toml, so the noise bench
       simulates the extracted core at every corner.
   * - 17
     - End dummies that share diffusion with xl or xr are not dropped by LVS.
     - low
     - Dummies are in the schematic as drawn.
     - design/ota.sch, boost_n.sch and boost_p.sch hold the dummies; LVS
       matches in signoff/ota.toml.

Review of the first build
-------------------------

The benches, measurement scripts and logic of the first build were read against
the plan, and a few cases were run outside CI. These are faults of the
verification, not of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The settle bench took its final value 5 us after the step, inside its
       own record, so a 0.2 % tail with tau = 200 us passed both rows.
     - high
     - The record runs to 25 us after the step and the final value is read
       there, outside the 1 to 5 us tail window (design notes, "Settling
       reference").
     - ``settle`` bench at every corner on the extracted core; measurement
       tests with 0.2 % tails of tau = 20 us and 200 us, which fail the
       doublet limit (0.133 % and 0.0225 %), and the step of known tau, which
       passes within 2 %.
   * - 19
     - trim.step_max_mv took abs() of each step, so a reversed step passed,
       and the trim bench had no mismatch.
     - high
     - Signed steps, each above zero and at most 0.6 mV, and own rows with
       mismatch samples.
     - ``trim`` bench; tests with a reversed and a dead step, which fail; own
       rows ``trim_step_mismatch`` and ``trim_range_mismatch`` (2 seeds at
       ss_hot and ff_cold, the corners of the largest and smallest step); the
       planted fault ``trim_msb_undersized``.
   * - 20
     - The stab bench drove pix and ref from ideal sources.
     - medium
     - pix and ref come through the pixel model.
     - ``stab`` bench at every corner.
   * - 21
     - The noise estimate used fixed capacitor values, had no term for the
       output reset sample, and gave no reason for its band.
     - medium
     - Capacitances come from the corner's netlist, the output sample adds
       its kT/C, and the band is argued in the design notes ("Noise
       estimate").
     - ``noise`` bench at every corner on the extracted core.
   * - 22
     - gain.a0_low_db was printed but judged by no row, and the swing ends
       were not measured.
     - medium
     - Own rows at the low end of the input window and at both swing ends.
     - Rows ``gain_dc_low_cm``, ``gain_dc_swing_high`` and
       ``gain_dc_swing_low``, at least 80 dB at every corner.
   * - 23
     - The switch flops have no reset, so s1, s2, s3 and cmsel are unknown
       from rst_n low until clock edges arrive.
     - high
     - Every output known from rst_n low before any clock edge.
     - Reset test tb/reset_tb.sv (``reset.unknown_outputs``, row
       ``logic_reset``) with the clock stopped high and low and read_req high and
       low, and the logic bench's read modes under reset (CI run of d547b91). The
       falling edge of rst_n opens every switch at once; a power-up with rst_n low
       from time zero is resolved only in the RTL (design notes, "Switch outputs
       under reset").
   * - 24
     - The leaf schematics were typed out by scripts that are not in the
       project.
     - low
     - design/README.md states how each schematic was made and that the
       files are the source.
     - design/README.md
   * - 25
     - meas/stab.py broke the boost loops by booster instance, which the flat
       extraction does not have.
     - high
     - The gates of every device on gnl, gnr, gpl and gpr move to a load-side
       node, with the injection sources between (design notes, "Loop
       breaks").
     - ``stab`` bench at every corner on the extracted core; tests on a flat
       and a hierarchical netlist.
   * - 26
     - The readout with mismatch (8 seeds at tt) lost 2 of 8 runs to "timestep
       too small", and any change to a deck could move such a loss into CI.
     - high
     - The cause is found: at a clock edge Newton failed inside one step, the
       retry started from the failed iterate, and PSP103, which has no voltage
       limiting, ran away through the nodes between two series devices that
       were both off. clkgen, the latch's SR pair and the stage's run gate now
       have no such node, and clkgen's and lvlshift's inner nodes carry their
       estimated wire (design notes, "Newton runaway in the clock path").
     - The kept decks (start-up of 36164ae at reltol 1e-3, readout samples
       30001 and 30008 of 6a86508, the sixteen-column cal deck) stop before the
       fix and run through after it, with newton-check's counts; ``make mc``,
       30 seeds of cal at ss_hot and the readout with 8 seeds at tt (README,
       "Robustness")
   * - 27
     - CI took 177 to 191 of its 200 CPU minutes on identical decks.
     - high
     - After the fix the decks take the loosest tolerances under which their
       figures hold (design notes, "Tolerances after the clock-path fix").
     - CI's CPU time and its per-bench table in the README
   * - 28
     - The readout's gain (4.0097 at tt) and the model bench's (4.0031) differ
       by eight times the model's agreement.
     - medium
     - Traced to the lines' common mode: the readout reads Gd + 1.5 Gcm and
       the model bench's pixel step Gd + 0.5 Gcm, where Gcm comes from 2.4 fF
       of unequal common-mode capacitance on the extracted core's input nodes
       (design notes, "Readout gain and the lines' common mode").
     - ``model`` bench, which prints Gd, Gcm, the readout's gain and its dark
       and full-scale levels beside the model's; the datasheet gives Gd and
       Gcm apart
   * - 29
     - The readout transfer had two points over half the output, and its
       linearity was not measured.
     - medium
     - A stage-only transient with nine levels from +1 V to -1 V in one
       amplify phase, and its end-point INL.
     - ``transfer`` bench and the row ``readout_inl`` (at most 0.1 % of full
       scale at tt and ff_hot); the datasheet's transfer curve
   * - 30
     - The dark level after calibration, as the sensor sees it, was no figure.
     - medium
     - A dark and a full-scale level read after the final read of the cal
       deck give each calibrated column's pixel-referred dark level and gain
       (design notes, "Dark level and gain over mismatch"). That readout took
       CI past its CPU budget, so it runs only in the recorded campaigns.
     - ``make mc`` and 30 seeds at ss_hot on commit 236bfbb (README,
       "Robustness"); not yet CI rows, listed in signoff/pending
   * - 31
     - The missed offset stretch row stood only in the README and datasheet.
     - low
     - signoff/pending lists it under a key with no colon, with its best
       figure and reason, and lists the second gain setting and the sixteen
       columns as unbuilt parts.
     - The pending list that CI prints
   * - 34
     - At one lost run in thirty, a run count cannot show a fix, and a
       sixteen-column run would stop 42 % of the time.
     - medium
     - The fix is the named cause of finding 26, shown on kept decks that stop
       before it and run through after it at the same tolerances.
     - The kept decks of finding 26 and their counts
   * - 36
     - Sixteen columns cost 44 times one column under the default solver, and
       KLU failed its operating point without a shunt.
     - high
     - After the fix, one, four and sixteen columns with mismatch timed under
       both solvers, and the shunt that KLU needs given its reason (design
       notes, "Solver for the array").
     - The timed runs in the design notes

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
       (``cal_step.vos_abs_mv`` at most 0.5 mV at tt, now on the first 2 of
       offset_cal's seeds, cut from 8 to keep CI within its CPU budget, so
       seed 6 above is no longer run); ``cal`` and ``readout`` hold both
       lines static as the rule requires
