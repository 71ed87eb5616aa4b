Crossings
=========

The locked corners pair slow transistors with the low supply and slow passives,
and fast transistors with the high supply and fast passives. The specification
asks that each block's shortest bench also be run once, outside CI, at the
crossings that its ranges allow: slow and cold at high supply, fast and hot at
low supply, and passives against transistors. We ran them on commit 40ef403 on
2026-12-25, on the schematics. The ota core is drawn, but every run here used
``--schematic``, so no figure below comes from its extraction. Since the core was
drawn the ota schematic carries no wire loads of its own.

Corners
-------

The supply crossings are the locked ss_cold and ff_hot corners with vdd moved by
``--at``. The passive crossings are corners of their own in tb/crossings.toml, which
includes signoff/reeva.toml and adds four corners. It validates with
``signoff validate`` and is not in signoff/, so CI never runs it. The column has no
HBT, so hbt just follows the transistors there.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - vdda
     - vddd
     - temperature
     - res, cap
     - options
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - 1.08 V
     - -20 C
     - wcs
     - ``signoff/reeva.toml --corner ss_cold --at vdd=3.6``
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs
     - ``signoff/reeva.toml --corner ff_hot --at vdd=3.0``
   * - ss_bcs_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - bcs
     - ``tb/crossings.toml --corner ss_bcs_cold``
   * - ss_bcs_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - bcs
     - ``tb/crossings.toml --corner ss_bcs_hot``
   * - ff_wcs_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -20 C
     - wcs
     - ``tb/crossings.toml --corner ff_wcs_cold``
   * - ff_wcs_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - wcs
     - ``tb/crossings.toml --corner ff_wcs_hot``

``--at vdd`` moves vdda only and leaves vddd at the corner's own value, which the
decks of the runs confirm (``.param vdd=3.6`` beside ``.param vddd=1.08``). We kept it
so. The logic supply is separate from vdda, and the level shifters are the only
blocks that see both. Their hardest case is slow devices with the lowest vddd
driving the 10/0.45 um pull-downs against cross-coupled PMOS loads on the highest
vdda, which is the ss_cold_3v6 crossing with vddd at 1.08 V. Letting vddd follow to 1.32 V
there would have eased that case. At ff_hot_3v0 fast devices and a 3.0 V vdda make
the shifters easier than at any ss corner, whatever vddd.

Every run had this form, timed with ``/usr/bin/time -v``::

   signoff sim CONFIG BENCH --corner CORNER [--at vdd=V] --schematic --samples 0 -j 1 \
       --out build/exp/crossings-BENCH-CROSSING

Benches
-------

Each block was run through its shortest bench. The ota, its four boosters and the
cmfb went through gain and stab, the trim DAC through trim and the bias through
startup. The latch, the level shifters, the switches and the logic went through
cal, without mismatch (``--samples 0``). Cal ran at the two supply crossings and at
one passive crossing of each process: ss_bcs_cold, where the latch and the shifters
are slowest, and ff_wcs_hot, which has the largest trim step and so the largest
rounding residual. No more than two simulations ran at once.

Results
-------

Every figure is from the schematic, at the run named by its crossing and bench above.
The cal deck of that commit read the offset over six clocks with a 25 ns step
limit. Both were changed afterwards (design notes, "Read length of the calibration
decks"), and the cal runs here, without mismatch, show the sequence and its time
rather than an offset.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain a0 (dB)
     - stab loop / cm / boost PM (deg)
     - trim range / largest step (mV)
     - startup (us)
     - cal time (us), code, offset (mV)
   * - ss_cold_3v6
     - 107.43
     - 88.04 / 86.94 / 65.84
     - 13.94 / 0.452
     - 8.51
     - 11.55, 0, 0.0001
   * - ff_hot_3v0
     - 104.97
     - 87.86 / 87.38 / 64.02
     - 11.51 / 0.372
     - 6.25
     - 11.55, 0, 0.0000
   * - ss_bcs_cold
     - 106.56
     - 87.92 / 87.06 / 62.67
     - 11.28 / 0.365
     - 6.31
     - 11.55, 0, 0.0003
   * - ss_bcs_hot
     - 104.44
     - 87.96 / 87.07 / 64.38
     - 11.41 / 0.369
     - 6.66
     - not run
   * - ff_wcs_cold
     - 107.81
     - 87.92 / 87.18 / 65.35
     - 14.07 / 0.457
     - 8.51
     - not run
   * - ff_wcs_hot
     - 106.19
     - 88.03 / 87.18 / 67.00
     - 14.16 / 0.459
     - 7.51
     - 11.55, 0, 0.0002
   * - limit
     - at least 80
     - at least 60 / 45 / 45
     - at least 10 / at most 0.6
     - at most 10
     - at most 12, none, at most 0.5

Every row that these benches print is met at every crossing: gain_dc, pm_loop,
cm_loop, boost_loops, trim_range, trim_step, startup and cal_time. The cal offset
is one sample without mismatch, so it shows that the search ends on code 0 when
there is no offset to trim. It does not judge offset_cal, whose 8 seeds were not
run here. The gain_dc and pm_loop rows ask for the extracted core, which was not
simulated at the crossings. The settle, noise, readout and power benches were not
run, because none of them is a block's shortest bench.

For comparison we ran the same benches at the locked corners that were worst in
the last CI results, on the same commit and schematics:

.. list-table::
   :header-rows: 1

   * - figure
     - worst crossing
     - locked corner
   * - trim range
     - 11.28 mV at ss_bcs_cold
     - 11.68 mV at ff_cold
   * - largest trim step
     - 0.459 mV at ff_wcs_hot
     - 0.444 mV at ss_hot
   * - start-up time
     - 8.51 us at ss_cold_3v6
     - 8.11 us at ss_cold
   * - boost loop phase margin
     - 62.7 deg at ss_bcs_cold
     - 61.9 deg at ff_cold (ss_cold 66.1 deg)

The crossings set a new worst for the trim range, the trim step and the start-up
time, each still inside its limit.

Observations
------------

- The trim step follows the resistor corner, and the supply and the transistors
  move it little. It is 0.365 to 0.378 mV with bcs resistors and 0.444 to 0.459 mV
  with wcs ones. The unit current comes from a replica of M1 unbalanced by a
  mirrored bench current across an rppd resistor, and the 10 uA reference does not
  track rppd, so the step scales with its sheet resistance (234 Ohm at bcs and
  286 Ohm at wcs, a ratio of 1.22 against 1.20 in the steps). The range is about
  31 steps, and its worst case (ss_bcs_cold, 11.28 mV) leaves 1.28 mV above the
  limit.
- With wcs resistors half a step is 0.23 mV, so rounding alone can exceed the 0.2 mV
  stretch offset at those corners. This is the stretch miss already listed as open.
- Start-up is set by vocm, which comes from an rppd divider decoupled by cap_cmim,
  and by the output common mode that follows it. With wcs passives the output
  common mode is the last node, at 7.51 to 8.51 us (8.11 us at the locked ss_cold),
  and 3.6 V adds about 0.4 us to ss_cold. With bcs passives every node has settled
  by 6.2 to 6.7 us, the last being vbdac or the output common mode.
- The boost_p loops lose 3.4 degrees at ss_bcs_cold against ss_cold (62.7 against
  66.1 degrees), and their crossover moves from 32.8 to 37.8 MHz. Their compensation
  capacitors at gpl and gpr are cap_cmim, which the bcs corner makes 10 % smaller.
- At the 3.0 V crossings the tail source sits at 0.32 to 0.33 V at the lowest input
  common mode of the gain bench, and the gain there is still 106.0 to 107.6 dB.
- Cal took 11.55 us at every crossing: 57 clocks from the first clock edge after
  the release of reset. At ss_cold_3v6, with vddd at 1.08 V, the sequence ran to its
  end through the level shifters and the latch.

CPU time
--------

CPU seconds (user plus system) of each run on one ngspice thread:

.. list-table::
   :header-rows: 1

   * - crossing
     - gain
     - stab
     - trim
     - startup
     - cal
   * - ss_cold_3v6
     - 16
     - 32
     - 215
     - 183
     - 98
   * - ff_hot_3v0
     - 14
     - 24
     - 165
     - 171
     - 97
   * - ss_bcs_cold
     - 16
     - 33
     - 186
     - 174
     - 95
   * - ss_bcs_hot
     - 14
     - 28
     - 159
     - 168
     - not run
   * - ff_wcs_cold
     - 17
     - 29
     - 191
     - 193
     - not run
   * - ff_wcs_hot
     - 13
     - 26
     - 187
     - 190
     - 104

The 28 runs took 47.3 CPU minutes. A cal run took 1.6 to 1.7 CPU minutes, with the
tolerances of the logic-driven decks described in the design notes ("Time points of
the logic-driven benches"). The five comparison runs at the locked corners took
another 10.8 CPU minutes.
