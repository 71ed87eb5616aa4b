Reeva column amplifier
======================

Reeva reads one column of a CMOS image sensor on IHP SG13G2 with sg13_hv devices
at 3.3 V. The pixel and reference lines drive a fully differential
switched-capacitor stage with a gain of 4 (Cs = 4 Cu and Cf = Cu per side,
Cu = 250 fF), built around a gain-boosted telescopic cascode OTA. At start-up the
column calibrates its own offset. With its inputs shorted to common mode the OTA
integrates its offset open loop for eight clocks, a StrongARM latch reads the sign,
and a 6-bit successive-approximation search sets a current-trim DAC at the cascode
source nodes. The search logic runs at 1.2 V and reaches the switches through
level shifters. Calibration ends 57 clocks after reset release, 11.4 us at 5 MHz.

Every figure here names the run that made it and says whether it comes from the
transistors, the model or a drawn layout. "Transistors, core extracted" means
that the OTA core, the CMFB and the capacitor array ran as extracted layouts
(capacitance only) and the other cells from their schematics, with the logic
built from rtl/reeva_ctrl.sv by Verilator where the bench runs it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - port
     - level
     - function
   * - pix, ref
     - analog, 3.3 V domain
     - pixel and reference column lines, driven by source followers
   * - outp, outn
     - analog
     - differential output, 2 Vpp full scale, for 2 pF per side
   * - iref
     - 10 uA into the column
     - bias reference
   * - clk
     - 1.2 V, 5 MHz
     - column and logic clock
   * - rst_n
     - 1.2 V
     - low: reset and sample; calibration starts at its release
   * - col_rst
     - 1.2 V
     - high: reset and sample; low: amplify
   * - read_req
     - 1.2 V
     - unity-feedback read of the offset, under reset (code 0) and after
       calibration (final code)
   * - cal_done
     - 1.2 V
     - high once the trim code is final
   * - vdda, vddd, vssa
     - 3.3 V, 1.2 V, ground
     - analog supply, logic supply, ground

The pixel and reference lines must stay static from the release of rst_n until
cal_done rises, because a line step during an integration adds to the offset that
the latch reads.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - condition
     - minimum
     - maximum
     - corners
   * - vdda
     - 3.0 V
     - 3.6 V
     - ss at 3.0 V, tt at 3.3 V, ff at 3.6 V
   * - vddd
     - 1.08 V
     - 1.32 V
     - with vdda, 0.9 to 1.1 times 1.2 V
   * - temperature
     - -20 C
     - 85 C
     - cold -20 C, hot 85 C, tt at 27 C
   * - load per side
     - 2 pF
     - 2 pF
     -
   * - clock
     - 5 MHz
     - 5 MHz
     -

The five corners are tt, ss_cold, ss_hot, ff_cold and ff_hot. The slow corners take
the kit's worst-case resistors and capacitors, the fast ones its best case.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 13 20

   * - mode
     - S1
     - S3
     - S2
     - CMFB target
     - CMFB phases
   * - reset and sample (col_rst high or rst_n low)
     - closed
     - closed
     - open
     - vocm
     - every clock
   * - amplify (col_rst low)
     - open
     - open
     - open
     - vocm
     - held
   * - calibration, short
     - closed
     - closed
     - open
     - vocm
     - every clock
   * - calibration, integrate
     - closed
     - open
     - open
     - vocm
     - held
   * - read (read_req high)
     - open
     - open
     - closed
     - vcm_in
     - every clock

S1 ties the inputs to vcm_in, S3 shorts outp to outn, and S2 shorts Cf, which puts
the OTA in unity feedback. A read takes ten clocks for the common mode to move to
vcm_in, and eight clocks of reset must follow it before a readout.

Characteristics
---------------

The table holds every row of the specification and the project's own rows, from
`.ci/run` on a clean clone of commit caa309b, 2026-12-26, in which signoff/reeva.toml,
signoff/ota.toml and signoff/capbank.toml all ended SIGNOFF PASS. It was printed
by doc/datasheet_rows.py from that run's folders. The tt column gives the typical
corner (for rows with mismatch samples, the worst tt sample), the worst column the
value nearest the limit over the row's corners and samples, and the margin its
distance to the limit. A negative margin marks a missed stretch row, which gates
nothing. Reported rows give their spread over every corner and sample in place of a
worst value, and their tt spread over the tt samples.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 12 14 18

   * - row
     - limit
     - tt
     - worst
     - margin
     - where
     - source
   * - offset_cal
     - at most 0.5 mV
     - 0.1421
     - 0.25 mV
     - 0.25 mV
     - ss_cold sample 5
     - transistors, core extracted
   * - cal_time
     - at most 12 us
     - 11.552
     - 11.552 us
     - 0.448 us
     - ss_cold sample 2
     - transistors, core extracted
   * - trim_range
     - at least 10 mV
     - 12.701
     - 11.677 mV
     - 1.68 mV
     - ff_cold
     - transistors, core extracted
   * - trim_step
     - at most 0.6 mV
     - 0.4112
     - 0.4467 mV
     - 0.153 mV
     - ss_hot
     - transistors, core extracted
   * - gain_dc
     - at least 80 dB
     - 106.61
     - 103.21 dB
     - 23.2 dB
     - ss_hot
     - transistors, core extracted
   * - pm_loop
     - at least 60 deg
     - 100.25
     - 98.82 deg
     - 38.8 deg
     - ff_hot
     - transistors, core extracted
   * - doublet
     - at most 0.01 %
     - 8.709e-05
     - 0.0001141 %
     - 0.00989 %
     - ff_hot
     - transistors, core extracted
   * - settle
     - at most 500 ns
     - 327.61
     - 377.05 ns
     - 123 ns
     - ss_hot
     - transistors, core extracted
   * - noise
     - at most 250 uV rms
     - 125.26
     - 144.57 uV rms
     - 105 uV rms
     - ff_hot
     - transistors, core extracted
   * - power
     - at most 0.7 mW
     - 0.44439
     - 0.44439 mW
     - 0.256 mW
     - tt
     - transistors, core extracted
   * - gain_dc_stretch (stretch)
     - at least 95 dB
     - 106.61
     - 103.21 dB
     - 8.21 dB
     - ss_hot
     - transistors, core extracted
   * - offset_cal_stretch (stretch)
     - at most 0.2 mV
     - 0.1421
     - 0.25 mV
     - -0.05 mV
     - ss_cold sample 5
     - transistors, core extracted
   * - offset_pre_sigma
     - reported (sigma)
     - 0.79113
     - 0.78447 to 0.79631 mV
     - 
     - 5 corners
     - transistors, core extracted
   * - offset_post_sigma
     - reported (sigma)
     - 0.091279
     - 0.081226 to 0.11122 mV
     - 
     - 5 corners
     - transistors, core extracted
   * - func_typ
     - at least 3.96, at most 4.04
     - 4.0097
     - 4.0097
     - 0.0303
     - tt
     - transistors, core extracted
   * - func_corners
     - at least 3.96, at most 4.04
     - 4.0097
     - 4.0107
     - 0.0293
     - ff_cold
     - transistors, core extracted
   * - cm_loop
     - at least 45 deg
     - 87.74
     - 87.21 deg
     - 42.2 deg
     - ss_cold
     - transistors, core extracted
   * - boost_loops
     - at least 45 deg
     - 62.14
     - 58.88 deg
     - 13.9 deg
     - ff_cold
     - transistors, core extracted
   * - startup
     - at most 10 us
     - 6.911
     - 8.114 us
     - 1.89 us
     - ss_cold
     - transistors, core extracted
   * - model_gain
     - at most 0.05 %
     - 0.0013872
     - 0.0020135 %
     - 0.048 %
     - ss_hot
     - model against the extracted transistors
   * - logic_bench
     - at most 0
     - 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_reset
     - at most 0
     - 0
     - 0
     - 0
     - tt
     - RTL in Icarus
   * - logic_setup
     - at least 0 ns
     - 78.792
     - 78.792 ns
     - 78.8 ns
     - tt
     - routed logic, stock flow
   * - logic_hold
     - at least 0 ns
     - 0.1238
     - 0.1238 ns
     - 0.124 ns
     - tt
     - routed logic, stock flow
   * - logic_route
     - at most 0
     - 0
     - 0
     - 0
     - tt
     - routed logic, stock flow
   * - offset_cal_line_steps
     - at most 0.5 mV
     - 0.1421
     - 0.1421 mV
     - 0.358 mV
     - tt sample 1
     - transistors, core extracted
   * - gain_dc_low_cm
     - at least 80 dB
     - 107.48
     - 104.81 dB
     - 24.8 dB
     - ss_hot
     - transistors, core extracted
   * - gain_dc_swing_high
     - at least 80 dB
     - 109.2
     - 103.5 dB
     - 23.5 dB
     - ff_hot
     - transistors, core extracted
   * - gain_dc_swing_low
     - at least 80 dB
     - 109.21
     - 103.5 dB
     - 23.5 dB
     - ff_hot
     - transistors, core extracted
   * - readout_inl
     - at most 0.1 %
     - 0.0001404
     - 0.0002732 %
     - 0.0997 %
     - ff_hot
     - transistors, core extracted
   * - trim_step_mismatch
     - at most 0.6 mV
     - 
     - 0.4462 mV
     - 0.154 mV
     - ss_hot sample 2
     - transistors, core extracted
   * - trim_range_mismatch
     - at least 10 mV
     - 
     - 11.299 mV
     - 1.3 mV
     - ff_cold sample 1
     - transistors, core extracted
   * - latchup_tie
     - at most 20 um
     - 16.071
     - 16.071 um
     - 3.93 um
     - tt
     - drawn layouts
   * - wide_metal_space
     - at least 0 um
     - 0.06
     - 0.06 um
     - 0.06 um
     - tt
     - drawn layouts
   * - ota_gain_dc
     - at least 80 dB
     - 106.61
     - 103.23 dB
     - 23.2 dB
     - ss_hot
     - transistors, all four cells extracted
   * - capbank_ratio
     - at most 0.1 %
     - 0.00010771
     - 0.00011954 %
     - 0.0999 %
     - ff_cold
     - extracted array

Notes on the table:

- offset_cal and cal_time run 8 mismatch seeds at each corner. offset_cal_line_steps
  adds a 0.5 V pixel-line and a 0.25 V reference-line step during the search.
- readout_inl comes from the stage alone (section "Readout transfer").
- The dark level after calibration and the column gain over mismatch are no rows of
  CI. They come from the campaigns in section "Gain and dark level".
- noise is an estimate from .noise plus kT/C, referred to the input, 1 kHz to 1 GHz.
- gain_dc reads the OTA at the balanced point with its outputs loaded by the bench's
  1 GOhm bleed paths, so it is lower than the unloaded figures at the swing ends.
- model_gain compares the model's closed-loop gain with the transistors' in the same
  bench and corner.


Readout transfer
----------------

The readout transfer was taken at nine levels over the whole output in one
amplify phase of the stage alone (tb/transfer.sp, trim at code 0, switches driven
at vdda levels). The reference line steps first and sets the dark level near
+1 V, and the pixel line then falls in eight equal steps to about -1 V, both
through the pixel model's source follower. Each level is averaged over the 0.1 us
that ends 10 ns before the next step. The INL is the largest distance of a level
from the end-point line through the dark and the last level, in percent of the
2 V full scale. The project's own row readout_inl holds it to at most 0.1 % at tt
and at ff_hot, the corner of the largest INL.

The figures come from `signoff sim signoff/reeva.toml transfer --corner <corner>
-j 1` at commit ecd4430, 2026-12-26, one run at each corner, transistors with the
core extracted. The CPU time is that of the whole command, user plus system. On a
copy of the tt deck ngspice alone took 11.1 s.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - corner
     - INL
     - gain
     - dark level
     - full scale
     - largest move in the last 0.25 us
     - CPU time
   * - tt
     - 1.40e-4 %
     - 4.0031
     - 1.0252 V
     - -1.0261 V
     - 9.8 uV
     - 13.1 s
   * - ss_cold
     - 1.54e-4 %
     - 4.0029
     - 1.0144 V
     - -1.0199 V
     - 6.7 uV
     - 13.6 s
   * - ss_hot
     - 1.54e-4 %
     - 4.0027
     - 1.0024 V
     - -1.0090 V
     - 47.8 uV
     - 12.7 s
   * - ff_cold
     - 2.37e-4 %
     - 4.0034
     - 1.0382 V
     - -1.0382 V
     - 2.0 uV
     - 13.5 s
   * - ff_hot
     - 2.73e-4 %
     - 4.0033
     - 1.0306 V
     - -1.0302 V
     - 18.0 uV
     - 13.6 s

The gain is the slope of the end-point line, settled output over pix - ref at the
stage. The levels at tt and ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - level
     - pix - ref, tt
     - output, tt
     - INL, tt
     - pix - ref, ff_hot
     - output, ff_hot
     - INL, ff_hot
   * - 0
     - 0.25653 V
     - 1.02520 V
     - 0 ppm
     - 0.25790 V
     - 1.03062 V
     - 0 ppm
   * - 1
     - 0.19240 V
     - 0.76851 V
     - -0.28 ppm
     - 0.19337 V
     - 0.77228 V
     - 0.82 ppm
   * - 2
     - 0.12826 V
     - 0.51173 V
     - -0.69 ppm
     - 0.12887 V
     - 0.51405 V
     - 0.25 ppm
   * - 3
     - 0.06412 V
     - 0.25496 V
     - -1.07 ppm
     - 0.06441 V
     - 0.25599 V
     - -0.72 ppm
   * - 4
     - 0 V
     - -0.00171 V
     - -1.32 ppm
     - 0 V
     - -0.00186 V
     - -1.69 ppm
   * - 5
     - -0.06408 V
     - -0.25821 V
     - -1.40 ppm
     - -0.06434 V
     - -0.25944 V
     - -2.42 ppm
   * - 6
     - -0.12809 V
     - -0.51448 V
     - -1.27 ppm
     - -0.12861 V
     - -0.51672 V
     - -2.73 ppm
   * - 7
     - -0.19204 V
     - -0.77047 V
     - -0.86 ppm
     - -0.19279 V
     - -0.77365 V
     - -2.21 ppm
   * - 8
     - -0.25591 V
     - -1.02611 V
     - 0 ppm
     - -0.25687 V
     - -1.03016 V
     - 0 ppm

The INL is given here in ppm of the full scale (1 ppm is 1e-4 %). At level 4 the
reference and pixel lines stand at the same level, so pix - ref is zero and the
output holds the stage's offset and charge injection. The movement column gives
the largest change of a level between a read 0.25 us earlier and its read, and
meas/transfer.py refuses a record in which it exceeds 200 uV. Design notes,
"Readout transfer", gives the settling, drift and tolerance checks.

.. figure:: transfer.png

   Readout transfer at tt and ff_hot with the end-point lines, and the INL of each
   level, from the CI run of a3171ac (INL 1.40e-4 and 2.73e-4 %, the same as the
   runs of ecd4430 in the table above; doc/plot_transfer.py).

Gain and dark level
-------------------

The output follows vod = Gd (pix - ref) + Gcm (pix + ref) / 2. Gd is the gain to
the difference of the lines, and Gcm turns the lines' common mode into a
differential output, because the extracted core's input nodes differ by 2.4 fF of
common-mode capacitance (design notes, "Readout gain and the lines' common mode").
A readout whose pixel line falls 0.5 V and whose reference line falls 0.25 V reads
Gd + 1.5 Gcm, which is the readout.gain of the table above.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - figure
     - tt
     - ss_hot
     - source
   * - differential gain Gd, to pix - ref
     - 3.99977
     - 3.99972
     - transistors, core extracted
   * - common-mode-to-differential gain Gcm
     - 0.00663
     - 0.00604
     - transistors, core extracted
   * - readout gain, pix -0.5 V and ref -0.25 V
     - 4.00974
     - 4.00876
     - transistors, core extracted
   * - the same three from the model
     - 3.99982, 0.00667, 4.00984
     - 3.99979, 0.00607, 4.00887
     - model

These come from the model bench (`signoff sim signoff/reeva.toml model --corner
CORNER -j 1`, commit c7bd6df, 2026-12-26), whose stage transient steps the pixel
line, then both lines back to the reset level, then both lines together. The
readout bench read 4.0097 at tt in the CI run of 72b141c, and 4.00968 on 6a86508
(`signoff sim signoff/reeva.toml readout --corner tt -j 1`).

The dark level is the output after calibration with the lines still, and most of it
is the offset that the calibration leaves, times the noise gain of 6.33 at tt.
Referred to pix - ref it is 1.58 times the OTA's offset after calibration, so within
about 0.32 mV for the half step of 0.2 mV. The switches' charge injection and the
change of offset between the read and amplify modes, which the calibration does not
see, added at most 0.034 mV at the pixel in the runs below (design notes, "Dark
level and gain over mismatch"). A readout after the final read of the cal deck gave both figures for each
calibrated column. On the 30 seeds of `make mc` at tt and 30 seeds at ss_hot
(commit 236bfbb, 2026-12-26, transistors, core extracted) the dark level at the
pixel spread from -0.347 to +0.427 mV (sigma 0.188 mV) at tt and from -0.391 to
+0.492 mV (sigma 0.200 mV) at ss_hot, and the gain from 4.0036 to 4.0163 and from
4.0027 to 4.0152 (sigma 0.0034 at both). That readout added about 15 % to each
calibration and took CI past its CPU budget, so CI's calibration decks end at the
final read and the two figures are no rows of CI (signoff/pending). Two seeds at
two corners (`signoff sim signoff/reeva.toml cal --corner CORNER --samples 2 --seed
1`, commit c7bd6df, 2026-12-26, transistors, core extracted):

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - run
     - dark level at the pixel
     - dark level at the output
     - gain
   * - tt, sample 10001
     - 0.1201 mV
     - 0.4825 mV
     - 4.01674
   * - tt, sample 10002
     - 0.1206 mV
     - 0.4833 mV
     - 4.00705
   * - ss_hot, sample 10001
     - 0.2752 mV
     - 1.1050 mV
     - 4.01575
   * - ss_hot, sample 10002
     - -0.2471 mV
     - -0.9898 mV
     - 4.00596

The gain over seeds spreads by about 0.01, much more than Gcm moves it, and follows
the seed rather than the corner.

Calibration yield
-----------------

The calibration yield comes from the model (model/reeva.py), which takes its trim
table, integration gain, A0 and noise density from the transistor runs of the model
bench at each corner. Each corner ran 2000 calibrations with seed 1 (`make
cal-yield CORNER=<corner>` on a fresh clone of 72b141c). Each calibration draws the
OTA offset (sigma 1.1 mV), every trim unit (0.4 %), the latch offset (10 mV) and the
decision noise of each decision.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - within 0.5 mV
     - worst
     - sigma
     - trim step
   * - tt
     - 100 %
     - 0.2807 mV
     - 0.1227 mV
     - 0.4097 mV
   * - ss_cold
     - 100 %
     - 0.2865 mV
     - 0.1305 mV
     - 0.4378 mV
   * - ss_hot
     - 100 %
     - 0.3167 mV
     - 0.1328 mV
     - 0.4451 mV
   * - ff_cold
     - 100 %
     - 0.2469 mV
     - 0.1106 mV
     - 0.3767 mV
   * - ff_hot
     - 100 %
     - 0.2744 mV
     - 0.1142 mV
     - 0.3816 mV

The transistors' 40 calibrations of the same CI run stayed within 0.2503 mV, inside
the model's spread.

Logic
-----

The sequencer and SAR (rtl/reeva_ctrl.sv) were judged in the same CI run:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - result
     - limit
   * - logic bench in Icarus, 792 calibrations around a behavioural column
     - 0 failures of 28,583 checks
     - 0
   * - reset test in Icarus, clock stopped high and low, read_req high and low
     - 0 unknown outputs
     - 0
   * - stock ORFS flow, slow and fast corners, 5 % derate, setup slack at 5 MHz
     - 78.79 ns
     - at least 0
   * - the same, hold slack
     - 0.124 ns
     - at least 0
   * - the same, routing violations
     - 0
     - 0

A falling edge of rst_n opens every switch at once, before any clock edge, and the
reset or read mode closes its switches one clock later. At a power-up with rst_n
low from time zero and the clock stopped, the switch state is resolved in the RTL
but not in the gate-level netlist, and it is known after two clocks under reset
(design notes, "Switch outputs under reset").

Curves
------

Each curve is drawn by a committed script in doc/ from the run folders of the CI
run of a3171ac (the decks of the table's run, whose cal decks then also read a dark
and a full-scale level after the final read; the calibration plot ends at the final
read), from the transistors with the core extracted, except the yield and
the modelled search, which come from the model runs of the yield table (commit
72b141c). The readout transfer with its INL is in section "Readout transfer".

.. figure:: readout.png

   Readout at tt: the dark and full-scale amplify phases and the settled transfer
   (doc/plot_readout.py).

.. figure:: settle.png

   Full-scale settling at ss_hot, the slowest corner, with the 0.1 % band
   (doc/plot_settle.py).

.. figure:: loop_gain.png

   Loop gains of the gain-of-4 loop, the common-mode loop and the four boost loops
   at ff_cold, the corner of the lowest boost-loop margin (doc/plot_loop.py).

.. figure:: cal_transistors.png

   One calibration at tt, sample 1: the pre-trim read at code 0, the six
   integrations and the read at the final code (doc/plot_cal.py).

.. figure:: cal_search.png

   One modelled calibration search at tt (model, doc/plot_yield.py).

.. figure:: cal_yield.png

   Offsets after 2000 modelled calibrations at each corner (model,
   doc/plot_yield.py).

Layout
------

The analog core is drawn in Magic Tcl from the kit's device generators. Each cell
had zero DRC errors and an LVS match in the CI run of caa309b, and the column
benches simulate the extractions of the ota, the cmfb and the capacitor array.

.. list-table::
   :header-rows: 1
   :widths: 20 25 20 35

   * - cell
     - script
     - area
     - arrangement
   * - ota
     - layout/ota.tcl
     - 11,794 um2
     - pair and cascodes common-centroid with dummies, boosters mirrored
   * - cmfb
     - layout/cmfb.tcl
     - 670 um2
     - mirror-symmetric
   * - bias
     - layout/bias.tcl
     - 28,257 um2
     - interdigitated mirror banks, common-centroid pairs, 28 rppd segments
   * - trim_dac
     - layout/trim_dac.tcl
     - 12,051 um2
     - common-centroid units in a ring of dummies
   * - capbank
     - layout/capbank.tcl
     - 14,678 um2
     - ten units common-centroid in a ring of 18 dummies, vssa shields

.. figure:: ota_layout.png

   OTA core with its four boosters.

.. figure:: capbank_layout.png

   Capacitor array.

The cmfb, bias and trim DAC layouts are doc/cmfb_layout.png, doc/bias_layout.png
and doc/trim_dac_layout.png.

Open items
----------

signoff/pending lists what is not met or not built, and CI prints it:

- The stretch row of the offset (0.2 mV) is missed in 2 of 40 calibrations of the CI
  run of caa309b, worst 0.25 mV at ss_cold. Half a trim step alone is 0.19 to
  0.22 mV.
- The second gain setting and the sixteen columns on one bias line, the
  specification's later work, are not built yet.

Two limits of the verification stand beside them:

- The column benches simulate bias and trim_dac from their schematics, because
  their extractions made a calibration run 41 % slower with the same figures at tt
  (design notes, "Drawn bias and trim DAC in the column benches").
  signoff/ota.toml judges the OTA's gain on all four extractions. The trim DAC's
  schematic has lost its wire loads to the layout, and its drain nodes are where a
  calibration or readout deck at reltol 1e-3 still stopped, so those decks run at
  5e-4 (design notes, "Tolerances after the clock-path fix").
- The cause of the earlier "timestep too small" stops is found and fixed in the
  cells (design notes, "Newton runaway in the clock path"). Every run of CI and of
  the campaigns in the README ran through.
