Design notes
============

Failures met while building the column, with their cause and fix.

Input pair gm
-------------

With M1 and M2 at 20/2 um (ng 4) the pair ran at gm/Id near 6.5 and gm1 came to
0.26 mS at 40 uA, half of what the speed and trim budgets assume. The GBW fell to
15 MHz and the gain-of-4 loop to a 48 ns time constant, which leaves no room in the
500 ns settling limit. We widened the pair to 80/1 um (ng 8), which gives 0.60 mS
and a 34 MHz GBW at tt (schematic; an OTA-alone deck with bench bias, run while
designing and not kept). The gate load grows
from 114 fF to about 180 fF, and Vgs1 drops from 1.02 V to 0.80 V, so vcm_in and
vrefn follow the new replica.

boost_p output floor
--------------------

The boost_p output floor came out at yl - 0.89 V rather than the yl - 1.15 V of the
headroom table. M5 and M6 were made wide and short, each on its own n-well tied to
its source, so that gp sits at yl - 0.71 V with margin above the floor (schematic;
a booster-alone deck run while designing, not kept).

Latch hysteresis
----------------

A NAND latch driven directly by the StrongARM outputs loaded them unequally
depending on its state, and 1 mV inputs failed in one direction. Inverters between
the StrongARM and the SR latch removed the state-dependent load, and 1 mV now
resolves in both directions at tt, ss_cold and ff_hot (schematic; a latch-alone
deck run while designing, not kept).

Bleed paths and the operating point
-----------------------------------

With the planned 1 POhm bleed paths no operating point of the whole column was
found: every node came out NaN. The kit's junction models leak about 15 fA at
inp and inn and 12 fA at cmfb (schematic: read from 1 Ohm forcing sources on those
nodes in a copy of the gain bench's deck at tt, run by hand and not kept), and 15 fA
through 1 POhm is 15 V, so the
bleed could not hold the nodes that it is there to define. The bleed paths are now
1 GOhm (15 uV of error), noiseless, and open above 640 Hz with Cf and 1.6 kHz with
Cc; closed-loop figures are read at 100 kHz. Newton from zero still failed through
the two loops that the bleed paths close, and a failed direct attempt left gmin
stepping a state it could not recover from. The benches now skip the direct attempt
(noopiter) and start from a guess on the loop nodes (tb/opguess.sp: outputs at
vocm, inputs near vcm_in, cmfb near vbcm, cascode sources, booster outputs and
tail); the solution is then found freely. The transient benches driven by the logic
start from the same point and open the bleed paths at 20 ns.

Decision polarity
-----------------

The first calibrations at tt ended on code -32 or +31 for every seed, 13 to 16 mV
from zero (schematic; signoff sim of cal at tt, 8 seeds): every decision went the
same wrong way.
The latch had been wired to read outn against outp on the reasoning that current
steered into xl pulls outn down. It pulls outn up: the steered current is taken
from the cascode M3, and the load current left over lifts outn, so a larger code
lowers outp - outn (signoff sim of trim at tt reads -0.41 mV a code). The latch now
reads outp against outn.

Readout gain of 2.8
-------------------

The first whole-column readout at tt read a gain of 2.80 (schematic; signoff sim
of readout at tt), where the settling bench, driven by sources, read 4.0 for the same
steps. The bench moved the lines at 20.15 us, 100 ns after col_rst fell, but the
logic opens S1 and S3 only on the next rising clock edge, at 20.2 us: a quarter of
the line step arrived while the stage was still sampling, and was sampled away.
The bench now moves the lines 50 ns after that edge. The stage and the logic were
right; the bench's timing was not.

Loop-gain sign
--------------

The first loop-gain run read phase margins above 240 degrees at tt, with the loop
phase rising through the crossing (schematic; signoff sim of stab at tt). The current-injection
ratio had the wrong sign: ngspice's i(V) runs from the load node through the
breaking source into the driver node, so the driver takes 1 + i(V) of the
injected current and the load gives back -i(V). With the ratio taken that way the
combined loop gain falls with one pole at the booster output, which the voltage
ratio alone misses because the load is a gate. A test now reads a two-pole loop
broken between 100 kOhm and 1 pF from synthetic injection ratios.

Half-step unit
--------------

After calibration the offsets at tt lay between -0.02 and +0.30 mV over 8 seeds
(schematic; signoff run of the whole configuration, make test in the working
tree), a window one step wide and shifted positive, where the
nearest-code search should leave them within half a step of zero. The half-step
unit had been sized at half the unit current (1/40 um). But each bit steers its
current from one side to the other, so a code step moves 2 Iu of differential
current, and Iu/2 on one side shifted the comparisons by a quarter step only. The
half-step unit is now a full unit (1/20 um) steered into xr during the search.
Over 40 samples the worst offset fell from 0.326 to 0.228 mV (schematic; signoff sim
of cal at every corner, then the CI run of d63d6c0).

Start-up measure
----------------

The start-up row asks for every bias, boost and common-mode node within 10 mV of
its operating point, but meas/startup.py timed only the lock-up bands (output
common mode within 100 mV of vocm, cascode sources within 50 mV of vrefn and
vrefp), which is weaker than the row. The script now times the last moment that
any of nineteen watched nodes is more than 10 mV from its average over the last
200 ns, and keeps the lock-up bands as a check that the run ended started. At tt
the output common mode is the slowest, 7.1 us (schematic; signoff sim of startup
at tt).

Time points of the logic-driven benches
---------------------------------------

A cal run cost 5.5 CPU minutes at tt, most of it in the 10 ns after each clock
edge, where the median step was 20 ps. ngspice lowers trtol from 7 to 1 when
XSPICE devices are present (it says "Reducing trtol to 1 for xspice 'A' devices"),
and `.option trtol` does not undo it. The cal, cal_step and readout decks now set
`xtrtol=7` in their control section, which restores the default, take reltol at
its default of 1e-3 in place of the project's 1e-4, and limit the step to 25 ns
in place of 5 ns between edges. The other benches keep reltol at 1e-4.

We ran the decks that `signoff sim signoff/reeva.toml cal --corner tt --samples 2
--seed 6` wrote (mismatch samples 60001 and 60002) by hand with each change
added in turn (schematic, 2026-12-25, beside other simulations):

.. list-table::
   :header-rows: 1

   * - settings
     - accepted time points
     - CPU seconds (sample 60001)
     - offset after calibration, 60001 / 60002
   * - before (trtol 1, reltol 1e-4, 5 ns)
     - not counted
     - 414 (mean of the two)
     - 0.1437 / 0.1724 mV
   * - xtrtol 7
     - 23,690
     - 230
     - 0.1436 / 0.1725 mV
   * - and reltol 1e-3
     - 11,334
     - 137
     - 0.1432 / 0.1728 mV
   * - and 25 ns step limit
     - 9,405
     - 101
     - 0.1434 / 0.1725 mV

Every run ended on the same codes (1 and -2) with t_cal at 11.552 us, and the
offsets moved by 0.4 uV at most, against a limit of 0.5 mV and a code step of
0.41 mV. We also tried releasing rst_n six clocks earlier. The output common mode
was then still 190 mV below vocm at the release, after the read at vcm_in, and the
offsets moved by 1.4 uV, so the reset keeps its eight clocks.
