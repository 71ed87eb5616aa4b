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
nodes in a copy of the gain bench's deck at tt, run directly in ngspice outside CI and not kept), and 15 fA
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
`xtrtol=7` in their control section, which restores the default, and take reltol
at 5e-4 in place of the project's 1e-4, with the 5 ns step limit kept. The power bench takes reltol at its
default of 1e-3 and a 25 ns step limit between edges. The start-up bench keeps
reltol at 1e-4, because at 1e-3 its supply ramp stopped at tt with a time step too
small at iref, and a step limit alone saved nothing there (177 against 178 CPU
seconds).

We ran the decks that `signoff sim signoff/reeva.toml cal --corner tt --samples 2
--seed 6` wrote (mismatch samples 60001 and 60002) directly in ngspice, with each change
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
0.41 mV. Thirty mismatch samples at reltol 1e-3 with the 25 ns limit (`make mc`,
extracted core) then lost sample 5 to a time step too small at 15.804 us, 4 ns
after a clock edge of the final read. That deck ran through at 5e-4 and at 3e-4
with the same code and offset (0.0716 mV). A second `make mc` at 5e-4 with the
25 ns limit lost samples 25 and 28, again at clock edges (15.305 us, and 10.8 us
with "trouble with node iref"). Both decks ran through at 5e-4 with the step
limit back at 5 ns. With `rshunt=1e12` added and the 25 ns limit kept, sample 25
ran through and sample 28 stopped as before. The decks therefore keep the 5 ns
limit. At 5e-4 and 5 ns the 48 cal-type runs of
CI all ran through (CI run of efac9fa). We then tried reltol 1e-3 with the 5 ns
limit, which cut a run from about 160 to 130 CPU seconds, but a third `make mc`
so lost samples 8 and 13 to a time step too small at 5.904 and 9.706 us, a few ns
after falling clock edges. The decks keep 5e-4 and 5 ns, and the own rows'
sample counts were cut instead (case A of the design review runs on two seeds).
We also tried releasing rst_n six clocks earlier. The output common mode
was then still 190 mV below vocm at the release, after the read at vcm_in, and the
offsets moved by 1.4 uV. The common mode is back within 0.5 mV of vocm 1.35 us
after the read, so the reset now lasts six clocks and the first integration
starts 1.7 us after the read. The readout bench takes reltol 1e-3, which its five
runs of CI ran through, and the start-up bench 3e-4.

The logic-driven decks are not yet robust at these tolerances. The final `make mc`
at reltol 5e-4 and 5 ns (30 samples at tt, extracted core) lost sample 13 to a
time step too small at 8.905 us, 5 ns after a falling clock edge, where the
integrations start. Every failure seen so far sits 4 to 6 ns after a clock edge
and names no node, or names iref. The 48 cal-type decks of CI, with their fixed
seeds, run through. Finding the node that stops Newton there is open, and so is
a robust setting that fits the CPU budget.

We reran the deck of sample 13 directly in ngspice with every node saved. It
stopped at the same point, 5.2 ns after the clock fell, while the clock generator's
delay chain (slow1, del1) was turning ph1 off. The step fell from 0.43 ns to 6e-21 s
in cuts of eight, so Newton failed at every step size, which points to a failed
convergence rather than to a truncation error. Further runs of the same deck:

- itl4 raised to 100: the same failure at the same time.
- gmin at 1e-11: the same failure, now naming node iref.
- reltol 1e-4: ran through.
- RB0 (the 199 Ohm rppd between iref and vbtail, which carries no DC current)
  replaced by an ideal resistor: ran through.
- MB0's drain moved from iref to vbtail, so that RB0 carries the 10 uA: ran
  through.

The last two pointed at RB0, but they did not hold up. With MB0's drain moved,
ten mismatch samples at reltol 1e-3 lost samples 5 and 8 (16.804 and 9.306 us,
naming no node), and the start-up bench at reltol 1e-3 still stopped at
3.404 us naming iref. An ideal RB0 let sample 8 run through but moved sample 5's
failure to 3.404 us, naming iref. That is 4.1 ns after a rising clock edge, where
the start-up bench fails too, although it runs no logic. The failures therefore
come from the analog column at the clock generator's phase edges and not from the
logic's bridges, and node iref is only the first node that ngspice names. MB0's
drain is back on iref (schematic; decks of the `make mc` run of 33030fc and of
ten samples at tt, run directly in ngspice and with `signoff sim`, 2026-12-25).

With `set ngdebug` the failing decks report every step attempt past the last good
point with node iref at NaN, and `show all` then gives NaN for every device, down
to the smallest step. We read this as a Newton iterate that ran into a NaN, which
the retries at smaller steps keep, so that no step size recovers. The device that
first returns NaN is not found. Tolerances only move the failures about:

- The CI run of ce6f187 (the cmfb extracted) lost ff_cold sample 3 at 2.2004 us,
  0.4 ns into a rising clock edge. That deck ran through with reltol 1e-4, with
  trtol back at 1, with method=trap, with vntol at 1e-5, or with the cmfb's
  schematic, and failed earlier (1.104 us) with abstol at 1e-10.
- vntol at 1e-5 also saved sample 13 above and the start-up bench at reltol 1e-3,
  and changed no offset by more than 0.1 uV (three CI decks). But thirty samples
  at tt with it lost sample 21 at reltol 1e-3 (3.204 us) and sample 2 at 5e-4
  (3.105 us), so the decks keep reltol 5e-4 without it.

The failure rate is about one run in thirty at every setting that fits the CPU
budget. A lost run leaves its row unmeasured. With the decks of the CI runs of
ce6f187 and c96dba7, offset_cal and cal_time stood in signoff/pending. Any change
to the column moves the stop to another seed or removes it, and the decks of the
drawn capacitor array ran through in all 40 calibrations and both line-step runs
of the CI run of d547b91, so the rows are no longer listed. The cause is still not
found, and a change to the column can bring a lost run back, which CI then reports
as a failure of the row.

The cause is now found and fixed in the cells (below, "Newton runaway in the clock
path"). The tolerances named in this section are those of that time; the present
ones are in "Tolerances after the clock-path fix".

Newton runaway in the clock path
--------------------------------

We ran the diagnostic preload library newton-check (a wrapper of the kit's OSDI
models that counts the model evaluations at Newton iterates beyond 10, 100 and
1000 V and logs each one in a time window) on the decks that had stopped.
Every stop follows the same three steps.

1. A clock edge (or the latch strobe's edge from the logic) is a linear ramp, which
   has no truncation error, so the time step grows to about 0.4 ns just as the ramp
   crosses the level shifter's threshold. The level shifter's cross-coupled pair,
   clkgen's NAND, its inverter and a NOR then switch inside one step, and Newton
   does not converge there (readout sample 30008 at 5.4009 us, a 0.436 ns step;
   the start-up deck at 4.8009 us, 0.417 ns).
2. ngspice retries at an eighth of the step from the last iterate of the failed
   attempt, with clkh already 0.6 to 3.9 V beyond the rail. PSP103 as compiled
   into OSDI has no voltage limiting, so the retry's linearised steps are not held
   back.
3. A node between two series devices that are both off (setmid1 and setmid2 in
   clkgen's NORs, gatemid in its NAND) carries only junction capacitance, so the
   current of the gate that the previous iterate overdrove moves it by tens of
   volts in one iterate (setmid2 at 40 V, start-up deck at 0.909 us). The long
   delay stages amplify it (set2 42 V, del2 1.1 kV, slow2 8 kV two iterates later,
   readout sample 30008), PSP103's internal bulk nodes follow to 1e5 to 1e10 V and
   it returns NaN, from which no smaller step recovers. Node iref is only the node
   that ngspice names.

The fix removes the floating nodes and gives the clock path's inner nodes their
wire:

- clkgen's NOR pull-ups take their source from the other phase's inverter (ph2b,
  ph1b) in place of a series PMOS, and its NAND's pull-down returns to runb (a new
  inverter of run) in place of a series NMOS. The stage's run gate returns to s3
  in place of a series NMOS, and the latch's SR pair pulls up from buffered
  complements of reset and set (rstbuf, setbuf). Each gate keeps its logic, and no
  node is left between two devices that are both off.
- 2 fF of estimated wire on each inner node of clkgen, on lvlshift's inb and on the
  latch's SR pair and its buffers (set, reset, q, qb, setbuf, rstbuf), as the drawn
  cells will have (the phase nodes, x, xb, setb, resetb and the outputs had theirs).

The non-overlap of ph1 and ph2 grew from 2.98 to 3.59 ns and the phases moved 0.5
to 1.2 ns later (clkgen of 6a86508 against that of 8cefcdf, each alone at tt with
30 fF on each phase, a deck run directly in ngspice and not kept, schematic,
2026-12-26). Of CI's rows only the start-up time moved visibly, by 0.2 us at
ss_cold (CI run of caa309b against that of 72b141c).

Each kept deck stopped before the fix and ran through after it at the same
tolerances. "After" is the same deck with the cells of commit af3db83 in place of
its clkgen, lvlshift and latch and with the stage's new run gate (newton-check,
ngspice 45, one thread, 2026-12-26). The last two rows are decks that stopped at
reltol 1e-3 with the first version of the fix (commit 8cefcdf, whose latch had no
wire on its SR pair):

.. list-table::
   :header-rows: 1

   * - deck
     - before
     - evaluations beyond 10 / 100 / 1000 V, largest
     - after
     - evaluations beyond 10 / 100 / 1000 V, largest
   * - start-up bench of 36164ae, tt, reltol 1e-3
     - stopped at 3.4041 us
     - 4,213 / 2,209 / 1,354, 3.9e8 V
     - ran through
     - 171 / 1 / 0, 142 V
   * - readout of 6a86508, tt, sample 30001 (seed 3)
     - stopped at 12.304 us
     - 1,957 / 1,039 / 653, 2.9e8 V
     - ran through
     - 134 / 0 / 0, 34 V
   * - readout of 6a86508, tt, sample 30008 (seed 3)
     - stopped at 5.4005 us
     - 3,511 / 2,751 / 2,178, 3.9e10 V
     - ran through
     - 8 / 0 / 0, 13 V
   * - cal of 6a86508, tt, sample 10001, 17 us
     - ran through
     - 325 / 42 / 2, 1.9 kV
     - ran through
     - 0 / 0 / 0, 7.6 V
   * - sixteen columns of that cal deck (array-probe, KLU, first 1 us)
     - stopped at 0.3052 us
     - 8,302 / 4,921 / 3,071, 5.1e8 V
     - ran through
     - 0 / 0 / 0, 5.9 V
   * - readout of 8cefcdf, tt, no mismatch, reltol 1e-3
     - stopped at 3.4056 us
     - 2,671 / 1,277 / 574, 7.2e10 V
     - ran through
     - 38 / 0 / 0, 15 V
   * - cal of 330586a, ss_hot, sample 14, reltol 1e-3
     - stopped at 11.007 us
     - 4,987 / 1,930 / 1,167, 2.5e9 V
     - ran through
     - 138 / 1 / 0, 103 V

The decks are written by these commands, from a clean checkout of the commit named:

- start-up: `signoff sim signoff/reeva.toml startup --corner tt` on 36164ae, then
  `option reltol=3e-4` changed to 1e-3 in the run folder's run.sp.
- readout: `signoff sim signoff/reeva.toml readout --corner tt --samples 8 --seed 3`
  on 6a86508 (samples 30001 and 30008).
- cal and sixteen columns: `make cal SEED=1` on 6a86508, then the array-probe tool on
  sample 10001 with 16 columns, klu and 1u.

The start-up deck's 142 V came while vdda ramped through 1.9 V, from the clock's
level shifter again. The sixteen-column deck's largest excursions came in its first
1.4 ns, when the sixteen latches leave the metastable state of an operating point
without a nodeset (the tool drops the deck's nodesets, because with one for each
column ngspice 45 crashed in gmin stepping). With the new SR pair but no wire on it
that step reached 3.0 kV (64 evaluations beyond 100 V), with the old SR pair 71 V,
and with the SR pair and its buffers carrying their wire 5.9 V.

The two stops at reltol 1e-3 came from the latch's SR pair (set at 19.8 V and
setbuf at -96 V in the readout deck) and from the trim DAC's drain nodes, each
between a saturated current source and two steering switches (-5 to -22 V in the
ss_hot deck, while xl, xr and vbdac moved by 0.2 to 0.5 V between iterates). Both
ran through once the SR pair and its buffers carried their wire. The trim DAC runs
from its schematic in the column benches, which has lost its wire loads to the
layout, so its drain nodes keep only their junctions. The eight cal decks at tt of commit 8cefcdf (samples 10001 to
10008, reltol 5e-4, 5 ns) had no evaluation beyond 100 V, and seven of them none
beyond 10 V (largest 10.5 V). Samples 1 to 8 of `make mc` on commit 236bfbb, the
final cells at reltol 5e-4 and 5 ns (the decks of CI's offset_cal at tt, then with a
readout after the final read), had no evaluation beyond 100 V either, and 0 to 14
beyond 10 V (largest 11.7 V).

Tried and not kept:

- Capacitance alone: 2 fF on the three stack nodes took the start-up deck through
  and made readout sample 30008 stop at 0.506 us. 2 fF on every inner node moved the
  start-up deck's stop to 4.605 us. 5, 10 and 20 fF ran the decks through with 105
  to 195 V, always at a NOR stack node.
- A 5 kOhm, 50 fF clock edge in the bench, and a 10 kOhm rppd in series with each
  level shifter's input: no fewer excursions than the fix alone, and with the input
  resistor the cal decks at reltol 1e-3 and a 25 ns step still reached 3.7 kV.

Read length of the calibration decks
------------------------------------

To save time points the pre-trim and final reads of the cal decks were cut from
ten and nine clocks to six each. CI then failed offset_cal at ff_hot, with 3 of 8
seeds over 0.5 mV and the worst at 0.84 mV (extracted core, CI run of efac9fa).
The final read starts from the output that the last open-loop integration left,
170 mV off at ff_hot, and the differential recovers with the common-mode loop, at
about 290 ns a decade there against 200 ns at tt. In its sixth clock it still
moved by 0.4 mV, so the offset was read before it had settled. The final read
is back at nine clocks, as in the first build, whose 40 samples stayed within
0.228 mV. A pre-trim read cut to eight clocks (CI run of 63d9b7f, 175 CPU
minutes in all) lost ff_cold sample 4 to a time step too small at 2.504 us, in
the reset after the read, so the pre-trim read stays at ten clocks.

Settling reference
------------------

The first settling bench took the final value 5 us after the pixel step, at the
end of its own 1 to 5 us tail window, so a tail far slower than the window moved
the reference with it. A synthetic tail of 0.2 % with tau = 200 us passed both
settling rows, although its error at 500 ns is 0.2 %. The record now runs 25 us
past the step and the final value is read there. A tail of share A and time
constant tau then reads A (exp(-1 us/tau) - exp(-25 us/tau)) in settle.tail_pct:

- A 0.2 % tail is seen above the 0.01 % limit for tau from 0.33 us to 470 us. The
  test cases read 0.133 % at tau = 20 us and 0.0225 % at tau = 200 us.
- Below 0.33 us the same tail is under 0.045 % at 500 ns, which the settling row
  already allows.
- Above 470 us it is not seen. In general a tail of A percent is hidden once tau
  exceeds about A times 2.4 ms.

A record this long at the first bench's 0.5 ns step would cost minutes (a 60 us
record took 13.9 CPU minutes). Three quarters of the time points came from the
clock edges, which in amplify reach the outputs only through the CMFB phase gating,
so the clock now stops after seven cycles, at 1.3 us. With and without the clock
the output at 8.2 us differed by 2.2 uV and the settling time by 0.15 ns (tt,
schematic, two copies of the deck at a 5 ns step run directly in ngspice outside CI and not kept). At a
5 ns maximum step the 28.3 us record takes 40 CPU seconds at tt, against 158 s for
the first bench's 8.3 us. At tt the settling time moved from 315.65 ns to
314.69 ns and the tail from 4.9e-6 % to 1.1e-5 % of the step (schematic; signoff
sim of settle at tt, before and after).

Noise estimate
--------------

The first noise bench used fixed capacitors at every corner, left out the output's
reset sample and started its band at 1 kHz without a reason. noise.vn_in_uv is now
the quadrature sum of four input-referred parts, each divided by the pixel-to-output
gain at 100 kHz:

- the OTA's noise from .noise, 10 kHz to 1 GHz
- its flicker noise from 1 Hz to 10 kHz, taken as K/f with K = S(10 kHz) x 10 kHz
- the input sample, kT C_node / Cs^2 for each side, where C_node is the input node's
  whole capacitance (Cs, Cf, the OTA's gate and the wiring) read as its susceptance
  at 100 kHz with S1 open and S3 closed, and Cs is the sum of the corner's four
  cap_cmim instances
- the output sample, kT over the capacitance between outp and outn read the same
  way with S3 open and S1 closed, which Cf carries into the amplify phase

The band starts at 10 kHz because .noise is valid only where the bleed paths are
open, and 10 kHz is 16 times above the Cf bleed pole. The stage does not cancel the
OTA's low-frequency noise: at reset its inputs are held by S1 and its outputs shorted
by S3, so none of it is stored, and a read sees all of it. We stop at 1 Hz, because
slower noise moves a column's level over many frames rather than between frames. The
K/f term counts the white floor at 10 kHz as flicker as well, so it overstates, and
each further decade adds 8.4 uV rms in quadrature, 0.3 uV on the total. The band
ends at 1 GHz, where the output density is 0.35 nV/rtHz against 58 nV/rtHz of white
floor at 1 MHz, well past the 8 MHz loop crossing.

At tt the parts are 46.4 uV (OTA), 16.8 uV (flicker below 10 kHz), 110.5 uV (input
sample) and 13.9 uV (output sample), 121.8 uV rms in all against 118.6 uV before.
The capacitances read there are Cs = 999.0 fF, Cf = 249.7 fF, an input node of
1470.7 fF (the first bench assumed 1.43 pF) and 1343.8 fF between the outputs
(schematic; signoff sim of noise at tt, and a copy of its deck with a spectrum
printed from 1 Hz, run directly in ngspice outside CI and not kept).

Trim steps
----------

The first trim bench took the size of each step, so a reversed step passed, and it
ran at nominal devices only. Steps are now signed in the trim's own direction (a
larger code lowers outp - outn), and trim.step_max_mv is the largest step while
every step is positive, and otherwise the largest step's size with a minus sign,
which fails its upper limit. Two own rows hold the range and the step over three
mismatch seeds at ss_hot and ff_cold, where the step is largest (0.445 mV) and
smallest (0.378 mV) without mismatch.

A .dc sweep of the code word fell back to gmin stepping at every code that flipped a
bit and cost 2.6 s a code. The bench now counts the word up in a transient, one code
every 200 ns, and reads each code at the end of its slot. At tt these readings agreed
with the .dc sweep within 0.04 uV, and the run takes 55 CPU seconds against 190 s
for the 64 operating points of the first bench (schematic; signoff sim of trim at
tt). A code that still moves by more than 5 uV over the last quarter of its slot
fails the run.

Trim DAC layout
---------------

The trim DAC is drawn in layout/trim_dac.tcl: 65 units and 40 dummy units, one
finger of 1/20 um each, in one n-well with the 15 switches above them. Four
failures came up on the way to a clean DRC and LVS:

- The kit's p+ ring procedure, drawn round the n+ ring after it, took the top
  cell's n-well out of the ring's inside. Only the generators' own wells were
  left, with PWell gaps between them (NW.b1), and LVS found bodies on a well that
  no metal reached. We now draw the p+ ring first.
- With the n+ ring as the only well tie, the middle units lay up to 74 um from a
  tie (LU.a allows 20 um). An n+ tap now runs under every row and above the last
  one, so every unit sees the same ties, and the sources and dummies drop onto
  them on Metal1.
- The vdda label sat on the n+ ring's centre line, 0.01 um off its Metal1, which
  is only 0.16 um wide, so the port named no net. It is now on a tap's Metal1.
- A Via3 that only lengthened the vssa trunk left a Metal3 pad under the minimum
  area (M3.d). The trunk is now lengthened without it.

On the extraction, the trim bench at tt reads the same range (12.668 mV) and
largest and smallest steps (0.4102 and 0.4069 mV) as on the schematic, and the
wiring adds 3.4 fF on xl and 4.4 fF on xr, where the schematic's wire loads had
3 fF on each (signoff sim of trim at tt with no mismatch, before and after the
layout).

Loop breaks
-----------

The boost loops were broken at the booster instances, which a flat extraction of
the ota does not have. The loop-gain script now moves the gate terminals of every
MOS device on gnl, gnr, gpl and gpr to a load-side node and injects between the two,
so the booster output, its compensation and its wiring stay on the driver side. At
tt the boost margins moved from 71.53, 71.49, 68.20 and 68.20 degrees to 71.19,
71.15, 68.19 and 68.19 degrees. With the lines now driven through the pixel model
the gain-of-4 loop's margin rose from 88.0 to 101.8 degrees and its crossing from
6.36 to 8.00 MHz, since Cs now works into the line's impedance and not into an
ideal source (schematic; signoff sim of stab at tt, before and after). On the flat
extraction of the drawn core the same script reads 101.4 degrees for the gain-of-4
loop and 87.8 for the CM loop at tt, and the boost loops' smallest margin is
62.2 degrees at tt and 58.9 degrees at ff_cold, the worst of the five corners
(extracted core; signoff sim of stab at every corner).

Operating point at the swing ends
---------------------------------

The gain at the swing ends is read from an operating point in which the Cf bleed
paths hold outp at vocm + 0.5 V and outn at vocm - 0.5 V, then the reverse. At
ss_cold on the extracted core, Newton, gmin stepping and source stepping all
fail there, and the transient fallback, which the bench rejects, failed as well
for the low end (CI run of efac9fa). The balanced point and the low end of the
input window converge at every corner. We tried three ways, each on the CI deck
of ss_cold run directly in ngspice:

- stepping the bleed voltages by 0.1 V with `alter` and an `op` at each step, so
  that each point might start from the last one: every step fell back to the
  transient as before, because the options of the configuration skip the first
  Newton pass;
- a starting guess that follows the swing on outp and outn: the high end
  converged only through the transient fallback (106.7 dB) and the low end not at
  all;
- itl1 and itl6 at 1000, set in the control section: the balanced point then
  failed too.

The swing ends became a bench of their own (gain_swing), so that the balanced
gain and the low end stay measured at ss_cold, and the two swing rows at ss_cold
stood in signoff/pending. With the drawn capacitor array the same operating point
failed at tt as well (CI run of d547b91).

The model bench then showed that 1 MOhm Cf paths find the swing points at every
corner where 1 GOhm paths do not ("Operating points at the readout's levels"
below). Since no current flows in them at the operating point, the point does not
depend on their resistance, but at 1 Hz 1 MOhm would load the outputs and the gain
would read low. The swing bench therefore sets its Cf paths to 1 MOhm in series with
1 TH, a short at DC and 6 TOhm at 1 Hz. Both swing ends now converge at every corner
in about 19 CPU seconds a run, against over three minutes for the failed fallback,
and read 103.5 dB at worst (ss_hot and ff_hot) and 109.2 dB at tt (extracted core;
signoff sim of gain_swing at each corner on the tree of 9e38c87, and the CI run of
72b141c). These figures are higher than the balanced gain of the
gain bench (106.6 dB at tt), whose 1 GOhm paths still load the outputs at 1 Hz, so
the balanced figure is the conservative one. The gain bench keeps its paths
unchanged, with a 1 pH inductor in each that has no effect.

Bias cell layout
----------------

The first DRC run of the drawn bias cell (layout/bias.tcl) failed M3.d, the Metal3
minimum area of 0.144 um2, at the one place where a drain leaves its row on Metal4
(MP2's drain, vbbn). A Via2 and a Via3 stacked on one point leave only their own
small Metal3 pads there. A 0.4 um square of Metal3 now sits under the stack, and
the second run passed (signoff run of ota.toml, DRC and LVS only).

Magic's rppd generator writes no EXTBlock (111/0). We saw it in a single generated
segment written to GDS before drawing the cell. Without EXTBlock the kit's deck
would fail Rppd.d, and Magic's GDS reader, whose rppd rule needs EXTBlock, would
not see the segments as resistors. The cell therefore sets EXTBlock as a mask hint
(the MASKHINTS_EXTBLOCK property) over the whole resistor block. Given as one
quoted string, the property came out wrong in a test (a 46.6 um square at the
origin); given as separate numbers in microns, it is written exactly as drawn.

Layout of the cmfb
------------------

The first runs of DRC and LVS on the drawn cmfb failed three times on the kit's own
procedures:

- The kit's guard-ring procedure paints pwell over the whole box of a p ring. Drawn
  after the n ring that it encloses, it removed the n-well, so DRC reported NW.d1,
  NW.b1 and LU.a, and LVS found the PMOS bodies on two floating device wells. The p
  ring is now drawn first.
- Magic moved the 0.2 um labels of vdda and vssa off the rings' 0.16 um Metal1, so LVS
  found both ports without the bodies. The labels are 0.1 um now.
- The kit's TopVia1 procedure draws its own TopMetal1 pad, which stuck out of our
  strap to CSp by a sliver (TM1.a). The strap now reaches 1 um beyond the via.

The first draft then passed DRC and LVS, but on its extraction the start-up bench at
tt ended with the output common mode at 1.9065 V, 21 mV above vocm, against 1.8845 V
on the schematic with its wire loads (signoff sim of startup at tt, before and
after). botp floats between ph1 and ph2, so each clock cycle it carries a charge of
3.3 V times (C(ph1) - C(ph1b)) - (C(ph2) - C(ph2b)) into cmfb, and the loop settles
with that over Cs as an error. NB's ph1 strap ran on its pads, 1.1 um from botp's
line, and gave 0.26 fF against 0.02 fF to ph1b, which predicts 16 mV. Swapping the
straps only moved the error to ph2 (1.8660 V). We now strap every row alike (inner
gates 0.6 um beyond the pads, outer gates 1.2 um), take botp out on Metal5 and leave
0.014 fF of that sum in the extraction, about 1 mV.

In the same draft the Metal4 cmfb spine passed over NA's ph1 pads, so cmfb took
0.43 fF from ph1 and 0.09 fF from ph1b. Each edge stepped cmfb, the output common mode
rippled by 10.9 mV peak to peak in reset against 8.1 mV on the schematic, and the
start-up time grew from 7.11 to 7.51 us. The spine is now on Metal5 and the cmfb
joiner runs just below PB, where ph1 and ph1b couple 0.151 and 0.154 fF. On the final
extraction the start-up bench at tt ends at 1.8856 V with 5.3 mV of ripple and reads
6.71 us.

Drawn bias and trim DAC in the column benches
---------------------------------------------

With the drawn bias and trim DAC extracted beside the ota, one calibration at tt
without mismatch took 215 CPU seconds against 152 s with the ota alone extracted,
and 190 s and 200 s with only the bias or only the trim DAC added (signoff sim of
cal at tt, four runs beside each other, 2026-12-25). The time points stayed at
15,588 within five, so the cost is in the devices. Extraction turns each finger into
its own device, which gives 120 devices for the trim DAC (40 of them dummies) in
place of 24, and 87 for the bias cell, 44 of them resistor segments. Every run gave
the same code (0), t_cal (11.552 us) and offset (0.0006 mV). The 48 cal-type runs
of CI would grow by about 45 CPU minutes, which is beyond the budget of 200.

The column benches therefore keep bias and trim_dac on their schematics, which have
lost their wire loads to the layout. At tt their extractions moved no figure that
a row reads: the trim range and steps stayed at 12.668, 0.4102 and 0.4069 mV, the
OTA's gain moved from 106.597 to 106.611 dB and the supply current from 133.85 to
134.21 uA (signoff sim of trim, gain and power at tt, before each cell was drawn
and on its extraction). signoff/ota.toml judges the OTA's gain on all four extractions. The
cmfb costs little and showed its clock coupling on the extraction (above), so the
column benches simulate its extraction.

Cross terms of the capacitor array
----------------------------------

The first extraction of the drawn array read 30.7 aF from inp to ref and from inn
to pix (signoff extract of the first draft). We split the nets into labelled pieces
in a copy of the flattened layout and extracted that with Magic outside CI (not
kept), which showed two causes. Each unit's exits sat 3 um off its centre, so a
bottom plate's Metal4 exit came 7.9 um from the next unit's top plate, inside the
8 um halo in which Magic couples an edge, and every pair of neighbours in a row
took 4.7 aF. Magic also couples a TopVia2 to Metal3 and Metal4 straight through
the vssa Metal5 sheet (a lone TopVia2 5 um beside a Metal3 line under a sheet gave
6 aF), so each TopVia2 of the jumpers took 21 aF from the bus below it.

The exits now leave 1.5 um from each unit's centre, and the bottom plates' buses
run under the dummy rows, more than 8 um from every TopVia2. The extraction now
reads 1.3 aF from inp to ref and from inn to pix and none from inp to outp or inn
to outn, and each side's Cs/Cf is within 1.2e-4 % of 4 at every corner (signoff run
signoff/capbank.toml). The same extraction puts 18.9 fF from each input to the
substrate through the sheet. The first drawn array had no substrate tie of its own,
so its extraction left the substrate as a floating node (untied_substrate) in every
bench, which coupled inp to ref by 2.03 fF and inp to outp by 0.36 fF in series
through it. A p+ ring inside the sheet's edge, taken up to the sheet at each corner,
now ties it to vssa, and the extraction has no floating node left (DRC clean, LVS
match, the ratio row within 1.2e-4 % at every corner).

Benches that named the stage's capacitors
-----------------------------------------

Two benches broke when Cs and Cf moved into the capacitor array and its extraction
(CI run of d547b91). The noise bench read Cu as the capacitance of the kit's
instances inside the stage (xcsp1 and the others), which the extracted array
renumbers, so ngspice stopped with "no such device". It now reads Cu from one unit
of the same size with both plates grounded, which gives the kit's value at the
corner (125.26 uV at tt, extracted core, signoff sim of noise). The stab bench lists
its cells itself and lacked capbank, so its deck had no capacitor array and every
corner failed. capbank is now in its list (pm_loop 100.25 deg at tt, extracted
core, signoff sim of stab), and both benches passed at every corner in the CI run of
72b141c.

Switch outputs under reset
--------------------------

The reset test (tb/reset_tb.sv, Icarus) on the sequencer of commit 930ea7b counted
50,216 unknown output samples. s1, s2, s3 and cmsel stayed X from rst_n low until
the clock's first rising and falling edges, in each of the four cases of stopped
clock level and read_req level. The switch flops had no reset, because a reset held
by rst_n would also have kept them from following read_req under reset. The falling
edge of rst_n now sets open_all, which forces every switch flop open until the first
rising clock edge clears it, and the reset or read mode then closes its switches one
clock later, as at any mode change. Opening at once is always safe, so break-before-
make holds at reset entry too.

The first version of this fix gave open_seen no reset. It passed the RTL reset test
only because Icarus takes the else branch of `if (open_seen)` when open_seen is X.
The flow's final netlist, simulated in Icarus with the kit's Verilog cell models and
no timing (run directly, not kept), failed 8,739 checks of the logic bench and kept
the switch outputs unknown past the first reset release: open_all and open_seen fed
each other X. In silicon a state left from power-up with rst_n high could likewise
have held every switch open. open_seen is now held low while rst_n is high, so it is
known at every falling edge of rst_n, and open_all forces the switches only while
rst_n is low. On the final netlist of commit 7cd435d the logic bench then passed,
and the reset test found unknown switch outputs only in its first reset, where rst_n
is low from time zero until its release. No edge occurs there, so the cell models
cannot resolve the state, and in silicon it is random until the clock has run for
two cycles under reset. The RTL resolves it, and so does every later falling edge of
rst_n in both views.

The d_cosim outputs are unchanged. A logic-only ngspice deck with the control
sequence of the cal bench gave the same 13 output waveforms with the Verilator
builds of 930ea7b and 7cd435d (run directly, not kept), and the cal bench at tt with
the first version of the fix (signoff sim, 8 seeds, 21 CPU minutes) gave 11.552 us
and at most 0.1421 mV in every run.

Common mode in the model's gain
-------------------------------

The model's first gain, (Cs - C(inp,ref)) / (Cf - C(inp,outp)) with the loop-gain
term, came to 3.99986 at tt where the transistors read 4.00327, an error of 0.085 %
against the 0.05 % of the model_gain row (model bench at tt, schematic capacitor
array). The loop gain could not explain it, since the OTA's chord gain of 111 dB
makes that term 0.002 %. The cause is the extracted core's input nodes. Their wiring
differs: inp has 10.8 fF to vssa and 7.2 fF to the tail, inn 13.5 fF and 3.7 fF.
A pixel step alone moves the input common mode by 0.18 V, the tail follows it, and
the two nodes take different charges from that move, which the feedback turns into
a differential output of about 1.7 mV. The model now takes the whole 2x2
capacitance of the rest of the input nodes from two probe runs (a current into inp,
then into inn, with S3 closed and the lines still) and solves the charge balance
with it, together with the OTA's output common-mode move between the two levels.
The error was then 0.0017 to 0.0023 % at every corner, on the first drawn array,
whose substrate floated. The reader eliminates any floating node of the array, as
the benches simulate it; with the array's substrate tie there is none left.

Operating points at the readout's levels
----------------------------------------

The model's chord gain needs the stage's DC operating points at the readout's two
levels, outp and outn 0.5 V either side of vocm and the input common mode 0.09 and
0.27 V below vcm_in. With the gain bench's 1 GOhm Cf bleed paths, gmin stepping and
source stepping both failed at tt, as at the swing ends of the gain_swing bench at
ss_cold, and a .dc sweep along the path failed at its first point, even from the
balanced point, where an op with the same starting guess converged. Bleed paths written as B sources failed even at the balanced
point. The level points now use E and V sources and 1 MOhm Cf bleed paths. No
current flows through them at DC but the inputs' leakage, so the point is the same,
and both levels converge by dynamic gmin stepping at all five corners (model bench,
commit 8510c85). The 1 GOhm CMFB bleed paths stay as they are, because the
transient readout has the same ones.

Trim slots in the model bench
-----------------------------

The model's trim table first came from a read-mode transient with 50 ns a code.
After the word 31 to 32, where every bit switches, the output was still 5 uV from
its settled value at the end of the slot, and the half step read 209 uV against
205 uV settled. Bit changes ring for about 100 ns in read mode (the trim bench's
200 ns slots show the same). The slots are now 100 ns, which leaves every code
within 0.3 uV of the trim bench's reading at tt.

Readout transfer
----------------

The transfer bench (tb/transfer.sp) runs the stage alone, with its switches driven
at vdda levels and the trim at code 0, as in the model bench's readout. After the
reset the reference line steps once, which sets the dark level near +1 V, and the
pixel line then falls in eight equal steps at the floating diffusion, 0.75 us
apart, so the output walks down to about -1 V in one amplify phase. Both lines go
through the pixel model's source follower with 10 ns edges. meas/transfer.py
averages each of the nine levels over the 0.1 us before the next step and takes
the INL against the end-point line through the dark and the last level, as a
percentage of the 2 V full scale. The input of each level is the measured pix -
ref at the stage, so the follower's own non-linearity does not enter.

We checked that the levels are settled and held:

- Settling. Each level is read a second time 0.25 us earlier, and the script
  refuses a record in which a level moved by more than 200 uV, a tenth of the
  0.1 % limit. The largest move was 48 uV, at ss_hot. Averaged over successive
  0.1 us windows, the remaining error there falls about eightfold from one window
  to the next, so the read lies within about 0.3 uV of its final value.
- Drift. The floating input nodes hold the charge through the amplify phase. With
  the last level held 5 us longer (copies of the ss_hot and ff_hot decks run in
  ngspice outside CI), the output moved 0.09 uV a microsecond at ff_hot and less
  at ss_hot, about 0.5 uV over the whole walk. A drift linear in time is also
  linear in the level here, so the end-point line takes it up.
- Tolerance. At ff_hot with reltol 1e-5 in place of 1e-4 the INL read
  2.724e-4 % against 2.731e-4 %.

Two things failed on the way:

- With the settle bench's steps (0.294 V and 0.588 V at the floating diffusions)
  the output reached only +0.973 V and -0.980 V at ss_hot, where the follower's
  gain is 0.83, so the walk missed the ends of the output. The steps are now 3 %
  larger, and the ends lie between 1.002 and 1.038 V at the five corners.
- The first read windows ended on the next step. In a generated test record the
  next level began at that very time point, so the average took part of the step
  and the settling check refused the record. The windows now end 10 ns before each
  step. The simulated records were not affected, because the follower and the line
  delay the step at the stage.

The INL is 1.4e-4 to 2.7e-4 % at the five corners, largest at ff_hot, and falls
mostly below the line in the lower half of the output (signoff sim of transfer at
each corner, commit ecd4430, transistors with the core extracted).

Readout gain and the lines' common mode
---------------------------------------

The readout bench read a gain of 4.00968 at tt, while the model bench's transient
read 4.00310 from a pixel step (transistors, core extracted). The two benches move
the lines differently. The readout's full-scale step takes the pixel line down
0.5 V and the reference line 0.25 V, so pix - ref moves by 0.25 V and the lines'
common mode by 0.375 V. The model bench's pixel step moves pix - ref by 0.5 V and
the common mode by 0.25 V. With a common-mode-to-differential gain Gcm beside the
differential gain Gd, the output is vod = Gd (pix - ref) + Gcm (pix + ref)/2, so
the readout reads Gd + 1.5 Gcm and the pixel step Gd + 0.5 Gcm.

We separated the two terms by runs at tt:

- The readout deck that `signoff sim signoff/reeva.toml readout --corner tt -j 1`
  wrote on 6a86508, rerun directly in ngspice with only the pixel line stepping
  (fd to 2.306 V, so pix - ref moves by 0.25 V as in the readout, over the same
  output range of 0 to -1 V), read 4.00305 against 4.00968 with both lines moving.
  So the output range, the logic and the level-shifted switch drive play no part.
- The model bench's stage transient (commit c7bd6df) now also returns both lines
  to the reset level, the readout's full-scale step reversed, and then steps both
  down 0.25 V together. It reads Gd = 3.99977 and Gcm = 0.00663, a readout gain of
  4.00974 and a pixel-step gain of 4.00310.

The term comes from the extracted core's unequal input nodes, as in "Common mode in
the model's gain". The core's extraction puts 13.55 fF from inn to vssa and 10.85 fF
from inp, and the rest of the input nodes (devices, switches and wiring, from the
probe runs) gives inp 0.30 fF more, so inn carries 2.39 fF more of common-mode
capacitance (1437.2 against 1434.8 fF). A common-mode move of the lines moves both
input nodes by about 0.7 of it, and the two nodes take charges that differ by
2.39 fF times that move, which Cf turns into 6.7 mV of differential output per volt
of line common mode. The model has held this term since that note. It predicts a
readout gain of 4.00984, Gd = 3.99982 and Gcm = 0.00667 at tt, and 4.00887, 3.99979
and 0.00607 at ss_hot, where the transistors read 4.00876, 3.99972 and 0.00604
(model bench at tt and ss_hot, commit c7bd6df). Gcm is 55.6 dB below Gd. Balancing
the core's input wiring to vssa would remove most of it.

The offset reaches the output through the noise gain, 6.33 at tt and 6.17 at ss_hot
in the model, which includes about 69 fF between inp and inn through the input pair.
Referred to the pixel that is 1.58 times the OTA's offset at tt.

Dark level and gain over mismatch
---------------------------------

The cal and cal_step decks end with one readout after the final read. read_req
falls and col_rst rises at 17.05 us, S1 and S3 close for five clocks, the dark level
is averaged 0.4 to 0.6 us after they open, and the lines step as in the readout
bench at 18.85 us, with the full-scale level averaged 0.6 to 0.8 us later.
meas/offset.py prints the dark level at the output (cal.dark_mv), referred to
pix - ref through the gain (cal.dark_in_mv), and the gain from the dark to the
full-scale level over the lines' step (cal.gain). Reported rows give them over the
8 seeds of offset_cal at every corner.

The interface asks for eight clocks of reset after a read, and five leave the output
common mode 80 to 90 mV below vocm at tt from S3's opening to the dark read (38 to
42 mV at ss_hot). We reran tt sample 10001 directly with eight clocks (28 mV below
vocm at the opening), reading each level at the same time after its event. The
dark level moved from 0.4825 to 0.4835 mV at the output and the gain from 4.01674
to 4.01668, so the deck keeps five. The full-scale level had settled to 1 uV by
0.6 us after the step at tt and still moved by 3 uV in the last 0.1 us at ss_hot,
and one tt sample's dark level still moved by 6 to 7 uV in each 0.1 us of its read,
under 2 uV at the pixel.

The figures before 17.05 us are unchanged. tt sample 10001 of the committed deck
against the deck of 6a86508 gave the same code (-3), t_cal (11.552 us), pre-trim read
(-1.1568 mV) and offset after calibration (0.0976 mV, equal to 1e-10 mV). The
readout adds 2.65 us to the 17 us of a calibration and 15.4 % to its time points
(15,318 to 17,671). Run side by side on this machine, the old deck took 154 CPU
seconds and the new one 174.

Runs at tt and ss_hot (`signoff sim signoff/reeva.toml cal --corner CORNER --samples
2 --seed 1`, commit c7bd6df, transistors, core extracted):

.. list-table::
   :header-rows: 1

   * - run
     - code
     - offset after calibration
     - dark level at the output
     - dark level at the pixel
     - gain
   * - tt, sample 10001
     - -3
     - 0.0976 mV
     - 0.4825 mV
     - 0.1201 mV
     - 4.01674
   * - tt, sample 10002
     - 6
     - 0.0641 mV
     - 0.4833 mV
     - 0.1206 mV
     - 4.00705
   * - ss_hot, sample 10001
     - -3
     - 0.1774 mV
     - 1.1050 mV
     - 0.2752 mV
     - 4.01575
   * - ss_hot, sample 10002
     - 6
     - -0.1561 mV
     - -0.9898 mV
     - -0.2471 mV
     - 4.00596

Most of the dark level is the offset that the calibration leaves, times the noise
gain. The calibration ends within half a trim step, 0.2 mV at the OTA's input, so
this part stays within about 0.32 mV at the pixel at tt. What the calibration never
sees is the rest: the switches' charge injection when S1 and S3 open, with its
mismatch, and the change of the offset between the read mode and the amplify mode.
Taking the noise gain times the offset after calibration away from each dark level
leaves -0.135 and +0.078 mV at the output at tt (-0.034 and +0.019 mV at the pixel)
and +0.011 and -0.027 mV at ss_hot (+0.003 and -0.007 mV at the pixel). The readout
bench without mismatch, whose offset at its code is below 1 uV, read a dark level of
-0.059 mV at the output (-0.015 mV at the pixel). So in these runs the part that the
calibration cannot remove was at most 0.034 mV at the pixel, about a tenth of the
part it leaves. Four runs make no statistic. The 30 seeds of `make mc` at tt and
30 seeds at ss_hot on commit 236bfbb gave the spread (README, "Robustness"). The
readout then left the calibration decks again, because it added about 15 % to
each of CI's 40 calibrations, and CI took 208.6 CPU minutes in one of two identical
runs.

The gain's spread over seeds, 4.0070 to 4.0167 at tt, follows the seed and hardly
the corner (4.0060 to 4.0158 at ss_hot), as a mismatch of Cs against Cf would.
cal_step at tt (`signoff sim signoff/reeva.toml cal_step --corner tt --samples 2`,
commit c7bd6df) kept its offsets after calibration of 0.1423 and 0.0741 mV and read
gains of 4.0038 and 4.0120.

A first version of cal_step stepped its lines back up to the reset level during the
readout's amplify phase, since its lines were still down from the calibration. The
two samples read gains of 3.937 and 4.074, with the full-scale level still drifting
by 0.1 mV in each 0.1 us. The rising lines lift the input nodes 0.22 V above vcm_in,
and the input pair's drain-source voltage falls from 0.28 to 0.10 V (the model
bench's stage at tt without mismatch, run directly with the same step, which still
read 4.0092), so with mismatch the pair can leave saturation. The lines now return
to the reset level at 17.35 us, with S1 closed, and step down as in the cal bench.

Tolerances after the clock-path fix
-----------------------------------

Once clkgen's gates and the stage's run gate had no node left between two off
devices, and clkgen's and lvlshift's inner nodes had their wire loads, we looked
again at the tolerances of the benches other than the calibration decks. Each
setting was run with `signoff sim signoff/reeva.toml BENCH --corner CORNER -j 1` on
commit 8cefcdf with only the deck's control section changed (ota, cmfb and capacitor
array extracted, the other cells from their schematics, 2026-12-26). CPU is the user
time of that command on one ngspice thread. Identical runs give identical figures,
so a setting was taken only if every printed figure stayed within these bounds:

- trim: every code's read-mode offset within 0.1 uV, so every step within 0.2 uV
- startup: t_us within 10 ns and cm_end_v within 1 mV
- readout: gain within 1e-5, the dark level within 10 uV, the same code and t_cal
- settle: t_settle_ns within 1 ns and tail_pct within 1e-5 %

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
     - CPU seconds at tt, before / after
     - largest change
   * - trim
     - reltol 1e-4, 10 ns
     - reltol 1e-3, 10 ns
     - 68.3 / 43.2
     - 0.008 uV on a code (ff_cold), no figure moved in its fourth decimal
   * - startup
     - reltol 3e-4, 5 ns
     - reltol 1e-3, 5 ns
     - 179.6 / 114.9
     - t_us unchanged (6.911 us at tt, 8.113 us at ss_cold), cm_end_v 0.44 mV
   * - readout
     - reltol 1e-3, 5 ns
     - reltol 5e-4, 5 ns (see below)
     - 41.0 (stopped) / 185.8
     - the reference for 25 ns, which moved the gain by 2.4e-6 and the dark level
       by 0.4 uV in 172.5 s
   * - settle
     - reltol 1e-4, 5 ns
     - reltol 5e-4, 5 ns
     - 71.4 / 50.2
     - t_settle 0.30 ns (376.75 to 377.05 ns at ss_hot), tail 2e-6 %

The worst corners were compared as well: trim at ss_hot and ff_cold, startup at
ss_cold, readout at ff_cold and settle at ss_hot. At the chosen settings every
corner ran through, trim with its two mismatch samples at each. The trim rows'
worst figures are those of the CI run of 72b141c (trim_step 0.4467 mV at ss_hot,
trim_range 11.677 mV at ff_cold, 0.4462 and 11.299 mV with mismatch), and so is the
readout gain at ff_cold (4.0107). The settling time at ss_hot is 377.05 ns against
376.75 ns. The start-up time reads 6.911 us at tt and 8.113 us at ss_cold under
both settings, against 6.712 and 7.914 us in that CI run, so the cell change moved
it by 0.2 us and the tolerances did not. The five
runs of each bench then took 585 s for the 14 trim runs of CI (from 41.8 s a run),
620 s for startup, 878 s for readout and 217 s for settle. Against the CI run of
72b141c that is 6.7, 3.7 and 1.0 minutes less for trim, startup and settle, and 2.2
minutes more for readout, whose old setting no longer runs through.

The runaway of Newton is not gone at reltol 1e-3. Three decks stopped with a time
step too small, and the newton-check diagnostic (a preload library that watches
the OSDI models' inputs, run outside CI) named the first node beyond 10 V in each:

- readout at tt with its old setting (reltol 1e-3, 5 ns) stopped at 3.4056 us, 5.6
  ns after a rising clock edge. The first iterate put the latch's set node at 19.8 V
  and setbuf at -96 V (XM26, XM21, XM19 and XM20), and later ones reached 7e10 V.
- startup at ss_cold with reltol 1e-3 and a 25 ns limit stopped at 0.641 us in the
  supply ramp, naming iref. The output of u5's level shifter went to -11 V on the
  gate of the trim DAC's XMSR5, and then to 3e7 V.
- trim at ss_hot with reltol 1e-3 and a 25 ns limit stopped at 9.8 us, on the code
  edge from 48 to 49. Although the clock is held low in that deck, the drain of
  clkgen's XMNR1A went to -9.2 V, then the run gate's XMRN1 gate to -24 V and the
  cmref switches to kilovolts.

Each of these decks ran through with a 10 ns or 5 ns limit, so the chosen settings
sit next to settings that stop. The model bench was left as it is, because reltol
1e-3 in its two transients saved 3.5 of 46 s at tt. The power bench already runs
at reltol 1e-3 with a 25 ns limit, and stab, noise, gain and gain_swing are
operating-point and small-signal benches, which were not tried.

The settling time depends on the step limit more than on reltol. At tt it read
327.39 ns at 5 ns, 328.35 ns at 2 ns, 323.42 ns at 10 ns and 306.88 ns at 25 ns,
and 272.30 ns with reltol 1e-3 at 25 ns, so the settle deck keeps its 5 ns limit.
The 0.1 % band is crossed at a shallow angle there, and a small change of the
waveform moves the crossing by tens of nanoseconds.

Solver for the array
--------------------

We timed one, four and sixteen columns of the cal deck with mismatch under both
solvers, on the decks that the array-probe tool writes from sample 1 of `make mc`
(commit 330586a, tt, reltol 1e-3 with a 5 ns step, the first 1 us, one ngspice
thread each, with up to thirteen runs sharing the eight cores, 2026-12-26). CPU is
user time:

.. list-table::
   :header-rows: 1

   * - columns
     - default sparse solver
     - KLU with rshunt=1e12
     - Newton iterations (sparse / KLU)
   * - 1
     - 17.3 s
     - 16.9 s
     - 4,928 / 4,956
   * - 4
     - 111.9 s (6.5 times)
     - 83.0 s (4.9 times)
     - 5,268 / 5,293
   * - 16
     - 725.5 s (42 times)
     - 381.4 s (22.6 times)
     - 5,524 / 5,414

Every run went through its microsecond, the sixteen columns with mismatch under KLU
too, which had stopped at 0.305 us before the fix. The iterations hardly grow with
the columns, so the columns do not disturb each other's steps, and the default
solver's factor and solve grow faster than linearly (the design review's finding
36 measured 17.2, 112 and 754 s). The array's budget should be set from the KLU
column, about 24 s of CPU a column and microsecond at sixteen columns.

KLU still needs the shunt. Without it the deck's operating point fails: gmin
stepping reports a singular matrix at an inner source node of a dummy device in
the extracted core and at the inner nodes of the bias cell's resistor chains, and
source stepping and the transient operating point end with NaN. rshunt=1e12 puts
1 pS from every node to ground. The highest DC impedance in the deck is the OTA's
output, about 3e8 Ohm, so the shunt lowers the gain by 0.03 %, and the floating
input nodes of the amplify phase (about 1.4 pF) drift by less than 1 uV in a
microsecond. On the whole cal deck of the same sample it moved no figure beyond
1 uV: code -1 under both, offset after calibration -0.1422 against -0.1421 mV,
pre-trim offset -0.5161 against -0.5153 mV, the dark level at the pixel -0.2111 mV
under both and the gain 4.003874 against 4.003875. The column benches keep the
default solver, since KLU saves 2 % on one column and breaks .noise.

Calibration and readout decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic-driven decks were tried on the eight cal decks at tt that `signoff sim
signoff/reeva.toml cal --corner tt --samples 8 --seed 1` writes on commit 8cefcdf
(samples 10001 to 10008), run directly in ngspice under newton-check, 2026-12-26.
The work is the count of model evaluations, which follows the CPU time on a
loaded machine better than the CPU time does:

.. list-table::
   :header-rows: 1

   * - setting
     - runs
     - stopped
     - evaluations beyond 100 V, largest
     - work against reltol 5e-4 and 5 ns
   * - reltol 5e-4, 5 ns
     - 8
     - 0
     - none, 10.5 V
     - 1
   * - reltol 1e-3, 25 ns
     - 8
     - 1 (sample 10004 at 9.104 us)
     - 0 to 1,444 in the others, up to 7.6e6 V
     - 0.75
   * - reltol 1e-3, 5 ns
     - 4
     - 0
     - 0 or 1, 106 V
     - 0.81
   * - reltol 5e-4, 25 ns
     - 1
     - 0
     - 63, 1.45 kV
     - 0.94

Every run that went through ended on the same code as at reltol 5e-4, with offsets
within 0.3 uV. At reltol 1e-3 and 5 ns the 30 mismatch samples of `make mc` at tt
then ran through, but sample 14 of 30 at ss_hot stopped at 11.007 us (commit
330586a). With the latch's SR pair given its wire (commit af3db83) that deck ran
through, and so did the readout deck that had stopped at tt, but the readout with 8
mismatch samples at tt (seed 3) lost sample 30005 at 5.2056 us, again from the trim
DAC's drain nodes. The calibration, line-step and readout decks therefore keep
reltol 5e-4 and the 5 ns step limit, and the CPU target of 150 minutes is missed
for it (README, "CPU").
