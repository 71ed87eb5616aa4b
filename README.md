# Reeva column amplifier

Reeva is a column amplifier for a CMOS image sensor on IHP SG13G2, built from
sg13_hv devices at 3.3 V. A pixel source follower drives a fully differential
switched-capacitor stage with a gain of 4, built around a gain-boosted telescopic
OTA. At start-up the column calibrates its own offset: the OTA integrates its
offset open loop with its inputs shorted, a StrongARM latch reads the sign, and a
6-bit successive-approximation search sets a current-trim DAC at the cascode
source nodes. The search logic is SystemVerilog, run under Verilator through
ngspice's d_cosim.

```
 pix ──Cs 4Cu──┬── S1 ── vcm_in
               ├── Cf Cu ──────────┬── outn ──┬── 2 pF
               └── S2 across Cf ───┤          ├── S3 (outp to outn)
           inp ┌───────────────┐   │          └── latch ── dec ──► logic
           ────┤ ota           ├───┘
           inn │ four boosters ├── outp (mirror image)
 ref ──Cs 4Cu─ └──┬─────────┬──┘
        trim_dac ─┘ xl, xr  └── cmfb (switched capacitor) ◄── clkgen
 logic ──► 13 level shifters ──► S1 S2 S3, latch clock, cmsel, code, half step
 bias ◄── iref 10 uA
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit
caa309b with an empty HOME, 2026-12-26, which ended green in 25 minutes. All three
configurations ended SIGNOFF PASS: signoff/ota.toml (the OTA's gain on the
extractions of the ota, cmfb, bias and trim_dac cells), signoff/capbank.toml (the
capacitor array's ratio on its extraction) and signoff/reeva.toml (every row of
the specification and the project's own rows). In signoff/reeva.toml every bench
that holds the stage simulates the extractions of the ota, the cmfb and the
capacitor array (capacitance only, `signoff extract`), bias and trim_dac from
their schematics (design notes, "Drawn bias and trim DAC in the column benches"),
the other cells from their schematics, and the logic built from rtl/reeva_ctrl.sv
by Verilator where the bench runs it. signoff words such a row "met on the
schematic", because some cells of each bench have no layout; the source column
below says what ran. The model row compares the model with the extracted
transistors of the same run. Worst is over every corner that the row names, and
over the mismatch samples of a corner where the row has samples; the margin is
the distance to the limit. Reported rows give their spread. The table was printed
by `python3 doc/datasheet_rows.py --markdown build/signoff` from that run's folders.

| row | limit | tt | worst | margin | where | source |
|---|---|---|---|---|---|---|
| offset_cal | at most 0.5 mV | 0.1421 | 0.25 mV | 0.25 mV | ss_cold sample 5 | transistors, core extracted |
| cal_time | at most 12 us | 11.552 | 11.552 us | 0.448 us | ss_cold sample 2 | transistors, core extracted |
| trim_range | at least 10 mV | 12.701 | 11.677 mV | 1.68 mV | ff_cold | transistors, core extracted |
| trim_step | at most 0.6 mV | 0.4112 | 0.4467 mV | 0.153 mV | ss_hot | transistors, core extracted |
| gain_dc | at least 80 dB | 106.61 | 103.21 dB | 23.2 dB | ss_hot | transistors, core extracted |
| pm_loop | at least 60 deg | 100.25 | 98.82 deg | 38.8 deg | ff_hot | transistors, core extracted |
| doublet | at most 0.01 % | 8.709e-05 | 0.0001141 % | 0.00989 % | ff_hot | transistors, core extracted |
| settle | at most 500 ns | 327.61 | 377.05 ns | 123 ns | ss_hot | transistors, core extracted |
| noise | at most 250 uV rms | 125.26 | 144.57 uV rms | 105 uV rms | ff_hot | transistors, core extracted |
| power | at most 0.7 mW | 0.44439 | 0.44439 mW | 0.256 mW | tt | transistors, core extracted |
| gain_dc_stretch (stretch) | at least 95 dB | 106.61 | 103.21 dB | 8.21 dB | ss_hot | transistors, core extracted |
| offset_cal_stretch (stretch) | at most 0.2 mV | 0.1421 | 0.25 mV | -0.05 mV | ss_cold sample 5 | transistors, core extracted |
| offset_pre_sigma | reported (sigma) | 0.79113 | 0.78447 to 0.79631 mV |  | 5 corners | transistors, core extracted |
| offset_post_sigma | reported (sigma) | 0.091279 | 0.081226 to 0.11122 mV |  | 5 corners | transistors, core extracted |
| func_typ | at least 3.96, at most 4.04 | 4.0097 | 4.0097 | 0.0303 | tt | transistors, core extracted |
| func_corners | at least 3.96, at most 4.04 | 4.0097 | 4.0107 | 0.0293 | ff_cold | transistors, core extracted |
| cm_loop | at least 45 deg | 87.74 | 87.21 deg | 42.2 deg | ss_cold | transistors, core extracted |
| boost_loops | at least 45 deg | 62.14 | 58.88 deg | 13.9 deg | ff_cold | transistors, core extracted |
| startup | at most 10 us | 6.911 | 8.114 us | 1.89 us | ss_cold | transistors, core extracted |
| model_gain | at most 0.05 % | 0.0013872 | 0.0020135 % | 0.048 % | ss_hot | model against the extracted transistors |
| logic_bench | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| logic_reset | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus |
| logic_setup | at least 0 ns | 78.792 | 78.792 ns | 78.8 ns | tt | routed logic, stock flow |
| logic_hold | at least 0 ns | 0.1238 | 0.1238 ns | 0.124 ns | tt | routed logic, stock flow |
| logic_route | at most 0 | 0 | 0 | 0 | tt | routed logic, stock flow |
| offset_cal_line_steps | at most 0.5 mV | 0.1421 | 0.1421 mV | 0.358 mV | tt sample 1 | transistors, core extracted |
| gain_dc_low_cm | at least 80 dB | 107.48 | 104.81 dB | 24.8 dB | ss_hot | transistors, core extracted |
| gain_dc_swing_high | at least 80 dB | 109.2 | 103.5 dB | 23.5 dB | ff_hot | transistors, core extracted |
| gain_dc_swing_low | at least 80 dB | 109.21 | 103.5 dB | 23.5 dB | ff_hot | transistors, core extracted |
| readout_inl | at most 0.1 % | 0.0001404 | 0.0002732 % | 0.0997 % | ff_hot | transistors, core extracted |
| trim_step_mismatch | at most 0.6 mV |  | 0.4462 mV | 0.154 mV | ss_hot sample 2 | transistors, core extracted |
| trim_range_mismatch | at least 10 mV |  | 11.299 mV | 1.3 mV | ff_cold sample 1 | transistors, core extracted |
| latchup_tie | at most 20 um | 16.071 | 16.071 um | 3.93 um | tt | drawn layouts |
| wide_metal_space | at least 0 um | 0.06 | 0.06 um | 0.06 um | tt | drawn layouts |
| ota_gain_dc | at least 80 dB | 106.61 | 103.23 dB | 23.2 dB | ss_hot | transistors, all four cells extracted |
| capbank_ratio | at most 0.1 % | 0.00010771 | 0.00011954 % | 0.0999 % | ff_cold | extracted array |

All 40 calibrations, both line-step runs and every other run ran through. The
stretch row of the offset (0.2 mV) is missed in 2 of 40 runs (0.25 mV at ss_cold
sample 5 and 0.2243 mV at ss_hot sample 5); the rounding residual alone is half a
trim step, 0.19 to 0.22 mV. The noise row is an estimate from .noise plus kT/C, as
the specification asks. The dark level after calibration and the column gain over
mismatch come from the campaigns below, not from CI (section "Robustness").
The start-up time moved from 7.914 to 8.114 us at ss_cold with the
new clkgen and latch (design notes, "Tolerances after the clock-path fix"). The
four planted faults were each caught: the undersized trim MSB by trim_step (a
reversed step of -6.67 mV), the wire load tied to outn by model_gain (0.9994 to
1.0014 %), the dropped half step by logic_bench (315 failures) and the layout short
of xl to the tail by LVS of the ota.

The drawn cells, each with zero DRC errors and an LVS match in the same run
(signoff/ota.toml for the first four, signoff/capbank.toml for the capacitor
array), are:

| cell | script | area | LVS | plot |
|---|---|---|---|---|
| ota | layout/ota.tcl | 11,794 um2 | 49 devices, 14 ports | doc/ota_layout.png |
| cmfb | layout/cmfb.tcl | 670 um2 | 20 devices, 11 ports | doc/cmfb_layout.png |
| bias | layout/bias.tcl | 28,257 um2 | 80 devices, 12 ports | doc/bias_layout.png |
| trim_dac | layout/trim_dac.tcl | 12,051 um2 | 24 devices, 19 ports | doc/trim_dac_layout.png |
| capbank | layout/capbank.tcl | 14,678 um2 | 28 devices (18 of them dummies), 7 ports | doc/capbank_layout.png |

The capacitor array's Cs/Cf is 3.999996 on each side at tt (Cs 1002.72 fF, Cf
250.69 fF). Its extraction puts 1.3 aF from inp to ref and from inn to pix, and none
from inp to outp or inn to outn. Its substrate is tied to vssa by a p+ ring (design
notes, "Cross terms of the capacitor array"). Its Metal5 plates keep 0.1 um more
than the wide-metal rule's 0.6 um from the vssa sheet. With the drawn array the
settling time at tt moved from 315.6 to 327.4 ns (core extracted; signoff sim of
settle at tt on ec07458 with and without the array's layout entry), because the array's wiring adds about 64 fF to each input node and
lowers the feedback factor.

The datasheet (doc/datasheet.rst) gives the same rows with their curves, drawn by
the committed scripts in doc/ from the run folders of the CI run of a3171ac, whose
decks are those of caa309b with a readout after the cal decks' final read: the readout
(doc/readout.png), the settling at ss_hot (doc/settle.png), the loop gains at
ff_cold (doc/loop_gain.png), one calibration at tt (doc/cal_transistors.png), the
readout transfer and its INL at tt and ff_hot (doc/transfer.png), and the layouts.
The modelled yield (doc/cal_yield.png) comes from the model runs of the yield table
below.

The output follows vod = Gd (pix - ref) + Gcm (pix + ref) / 2. The readout moves
the pixel line 0.5 V and the reference line 0.25 V, so its gain is Gd + 1.5 Gcm,
while the model bench's pixel step reads Gd + 0.5 Gcm. Gcm comes from the 2.4 fF by
which the extracted core's input nodes differ in common-mode capacitance (design
notes, "Readout gain and the lines' common mode"). At tt the model bench gave
Gd = 3.999774 and Gcm = 0.006633 on the transistors (model 3.999819 and 0.006668),
so the readout-type gain is 4.009738 and the pixel step's 4.003097 (`signoff sim
signoff/reeva.toml model --corner tt -j 1` on c7bd6df, core extracted). The model
bench prints both gains and the readout's dark and full-scale levels beside the
model's.

### Logic

The logic rows come from the CI run of caa309b above (the same figures as the CI
run of 72b141c and as `signoff sim signoff/reeva.toml logic reset flow --corner tt`
on commit 7cd435d, one bench at a time on one core). None of them depends on an analog corner. The flow times both of the standard cells' corners with a 5 % derate
on the parasitics that it extracts from its own routing.

| row | figure | value | limit | CPU |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 of 28,583 checks | at most 0 | 2 s |
| logic_reset | reset.unknown_outputs | 0 | at most 0 | 5 s |
| logic_setup | flow.setup_slack_ns | 78.79 ns | at least 0 | 60 s for the whole flow |
| logic_hold | flow.hold_slack_ns | 0.124 ns | at least 0 | |
| logic_route | flow.route_violations | 0 | at most 0 | |

The logic bench (tb/logic_tb.sv) runs 792 calibrations around a behavioural column
with a step of 420 uV, an integration gain of 340 and a latch offset of 37.4 mV,
which is 110 uV at the input, so every code boundary falls on a whole microvolt. It
runs each code centre, 0.4 and 0.9 of a step above it, and each boundary and 1 uV on
either side, over the whole range and beyond both ends, once with the latch offset
and once without. It also checks the 57 clocks from reset release to cal_done, the
7.5 clocks of integration before each strobe, the read, sample and amplify modes
under reset and after calibration, and that S2 never closes with S1 or S3, nor
within half a clock of either opening, nor they within half a clock of S2 opening.
The reset test (tb/reset_tb.sv) drives rst_n low from time zero with the clock
stopped high or low and read_req high or low, again after a calibration, and with
the clock running. The worst hold path runs between the two stages of the reset
synchroniser at the fast corner. The planted fault
tests/faults/half_step_dropped.patch gave 315 failures of the logic bench (signoff
sim on a patched copy of 7cd435d, and the faults check of the CI run of 72b141c).

### Robustness

The logic-driven and start-up decks used to lose about one run in thirty to
"timestep too small" with every node NaN. The cause is found: at a clock edge
Newton failed inside one step, the retry started from the failed iterate, and
PSP103, which the kit compiles without voltage limiting, ran away through nodes
that sat between two series devices that were both off. clkgen's gates, the latch's
SR pair and the stage's run gate now leave no such node, and their inner nodes carry
their estimated wire (design notes, "Newton runaway in the clock path", which shows
each kept failing deck stopping before the fix and running through after it, with
the counts of the newton-check diagnostic).

These campaigns ran outside CI on commit 236bfbb, 2026-12-26, transistors with the
core extracted, every run through. Its calibration decks had a dark and a
full-scale readout after the final read, which gave the dark level and the column
gain of each calibrated column. The decks of the CI run above are the same up to the
end of the final read, and their readout was taken out for CPU (section "CPU").


| command | runs | offset after calibration | pre-trim sigma | post-trim sigma | dark level at the pixel | gain | CPU |
|---|---|---|---|---|---|---|---|
| `make mc` (cal, 30 seeds at tt) | 30 of 30 | at most 0.2663 mV (sample 9), mean -0.012 mV, 2 over 0.2 mV | 1.109 mV | 0.117 mV | -0.347 to +0.427 mV, sigma 0.188 mV | 4.0036 to 4.0163 | 88.5 min |
| `signoff sim signoff/reeva.toml cal --corner ss_hot --samples 30` | 30 of 30 | at most 0.2993 mV (sample 24), mean -0.027 mV, 4 over 0.2 mV | 1.108 mV | 0.120 mV | -0.391 to +0.492 mV, sigma 0.200 mV | 4.0027 to 4.0152 | 87.0 min |
| `signoff sim signoff/reeva.toml readout --corner tt --samples 8 --seed 3` | 8 of 8 and the run without mismatch | | | | output -0.76 to +1.07 mV | 4.0033 to 4.0130 | 26.4 min |

Every calibration was done 11.552 us after reset release. The CPU column is user
time of the whole command, three runs at a time for each campaign. The same seeds at
reltol 1e-3 lost ss_hot sample 14 and readout sample 30005 (design notes,
"Tolerances after the clock-path fix"), so the calibration and readout decks stay at
reltol 5e-4.

### Model

model/reeva.py is a NumPy model of the stage and its calibration, and model/bench.py
is its bench (`model` in signoff/reeva.toml). The bench simulates the stage at the
corner through signoff's header and cells, reads the capacitors of capbank and the
core from the cells' netlist, and compares the model's closed-loop gain with the
transistors'.

- Gain. The charge balance at inp and inn is solved with the capacitance matrix of
  pix, ref, inp, inn, outp, outn and ground from the netlist (kit capacitors valued
  by a probe of one unit at the corner, floating nodes eliminated), and the 2x2
  capacitance of the rest of the input nodes (OTA, switches, wiring) from a probe
  run with S3 closed. The OTA enters through its chord gain between the readout's
  two levels, from DC operating points of the stage at those levels, and through
  the output common mode's share of that move.
- Transistors. One amplify phase of the stage (reference step, then pixel step)
  whose gain is the difference of the two settled outputs, each read 2.05 us after
  its step, over the pixel line's settled step.
- Calibration. The trim at all 64 codes and the half step come from a read-mode
  transient of the stage, 100 ns a code. Each decision integrates for eight clocks
  with the gain gm1 N Tclk / Cout, limited by A0, with gm1/Cout from the OTA's
  gain at 100 kHz. The decision noise is the corner's .noise density averaged over
  the integration. The search follows rtl/reeva_ctrl.sv step for step, half step
  included.

The gain row at each corner, from the CI run of 72b141c (capbank, ota and cmfb
extracted, capacitance only), 2026-12-25; the CPU column is from `signoff sim
signoff/reeva.toml model --corner CORNER -j 1` on commit 8510c85, the same bench
on the array before its substrate tie:

| corner | gain error | model | transistors | first order | A chord | integration gain | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.0014 % | 4.003152 | 4.003097 | 3.999851 | 111.3 dB | 376 | 39.0 s |
| ss_cold | 0.0014 % | 4.002915 | 4.002858 | 3.999852 | 110.5 dB | 396 | 38.8 s |
| ss_hot | 0.0020 % | 4.002825 | 4.002745 | 3.999822 | 107.3 dB | 326 | 37.1 s |
| ff_cold | 0.0015 % | 4.003472 | 4.003411 | 3.999830 | 110.2 dB | 423 | 40.8 s |
| ff_hot | 0.0015 % | 4.003374 | 4.003313 | 3.999819 | 108.9 dB | 346 | 38.6 s |

The first-order column is (Cs - C(inp,ref)) / (Cf - C(inp,outp)) with the loop-gain
term and no common-mode term. It misses the transistors by 0.08 %, because the
extracted core's input nodes are unequal (design notes, "Common mode in the model's
gain"). The CPU column is user time of one run, one ngspice thread.

The modelled calibrations, from `make cal-yield CORNER=<corner>` (seed 1, 2000
calibrations each) on a fresh clone of 72b141c after its CI run, 2026-12-25, where
`make model` printed the tt figures above beside the transistors' in 37 CPU
seconds:

| corner | within 0.5 mV | worst | sigma | trim step | decision noise |
|---|---|---|---|---|---|
| tt | 100 % | 0.2807 mV | 0.1227 mV | 0.4097 mV | 8.05 uV |
| ss_cold | 100 % | 0.2865 mV | 0.1305 mV | 0.4378 mV | 7.42 uV |
| ss_hot | 100 % | 0.3167 mV | 0.1328 mV | 0.4451 mV | 9.32 uV |
| ff_cold | 100 % | 0.2469 mV | 0.1106 mV | 0.3767 mV | 7.06 uV |
| ff_hot | 100 % | 0.2744 mV | 0.1142 mV | 0.3816 mV | 9.02 uV |

Each calibration draws the OTA's offset (1.1 mV, from the pre-trim reads of the
mismatch run above), every trim unit (0.4 %, the kit's HV PMOS mismatch at 1/20 um
and 0.5 V overdrive), the latch offset (10 mV, twice the input pair's 5.2 mV from
the kit's HV NMOS mismatch, since its other pairs are not simulated) and the
decision noise of each decision. The worst is about half a step plus the DAC's
error, near the 0.2503 mV worst of the transistors' 40 calibrations in the CI run
above. doc/cal_yield.png shows the five
histograms and doc/cal_search.png the first modelled search at tt, both drawn by
doc/plot_yield.py from the make cal-yield runs.

The planted fault tests/faults/stage_wire_load_on_outn.patch ties the 5 fF wire
load of inp to outn. On a patched copy of the same commit the transistors' gain fell
to 3.963408 at tt while the model's stayed at 4.003062, and model_gain missed with
1.0005 % (signoff sim at tt, 37.6 CPU seconds). In the CI run of 72b141c the faults
check caught it at every corner, 0.9994 to 1.0014 %.

### CPU

The CI run of caa309b above took 25 minutes on 8 cores, and `make test` took 176.1
CPU minutes (10,519 s user and 50 s system) as `.ci/run` prints it, about 88
minutes on a 2-core machine. That is within the budget of 200 CPU minutes but not
within the target of 150 that the next pieces of work (the second gain and the
sixteen columns) need. The CI runs of the decks before the clock-path fix took 176.7
to 190.9 CPU minutes (72b141c, 1451757, 9619091).

Two CI runs on clean clones of a3171ac and 148a22e, whose calibration decks carried
a dark and a full-scale readout after the final read, took 186.6 and 208.6 CPU
minutes on identical decks (the 40 calibrations 124.5 and 141.6 minutes), so that
readout was taken out of the decks again and its figures come from the campaigns
(section "Robustness"). A last CI run on a clean clone of 0f01ba2, which changed
only schematic text, a test-case generator and documents after caa309b, was green
with all three configurations at SIGNOFF PASS and the same rows, in 26 minutes and
189.1 CPU minutes (11,290 s user and 53 s system). Identical runs on this machine
spread by about 12 %.

Against the run of 72b141c the trim bench saves 7.7 minutes, the start-up bench 4.2
and the settling bench 1.2, from the looser tolerances that the fix allows (design
notes, "Tolerances after the clock-path fix"). The calibration and readout decks
keep reltol 5e-4 with a 5 ns step: at reltol 1e-3, which cut the work of a
calibration by 19 %, one of 30 mismatch samples at ss_hot and one of 8 readouts still
stopped, from the trim DAC's drain nodes, which its schematic models without their
wire. The readout bench moved from reltol 1e-3 to 5e-4 for that reason. The table
gives the wall minutes of each bench's runs in the caa309b run, each one ngspice thread
(the flow one OpenROAD thread), summed from the run folders by `python3
doc/run_times.py build/signoff`; it includes the planted faults' runs.

| configuration | bench | runs | minutes |
|---|---|---|---|
| capbank | capbank | 5 | 0.0 |
| ota | ota_gain | 5 | 0.5 |
| reeva | cal | 40 | 114.5 |
| reeva | cal_step | 2 | 5.8 |
| reeva | flow | 1 | 1.2 |
| reeva | gain | 5 | 1.2 |
| reeva | gain_swing | 5 | 1.7 |
| reeva | logic | 2 | 0.0 |
| reeva | model | 10 | 6.2 |
| reeva | noise | 5 | 2.2 |
| reeva | power | 1 | 0.8 |
| reeva | readout | 5 | 15.9 |
| reeva | reset | 1 | 0.0 |
| reeva | rules | 1 | 0.1 |
| reeva | settle | 5 | 3.4 |
| reeva | stab | 5 | 2.6 |
| reeva | startup | 5 | 9.8 |
| reeva | transfer | 2 | 0.4 |
| reeva | trim | 14 | 8.8 |
| all | | 119 | 175.1 |

On the clean clone of a3171ac after its CI run, `make layout` reported zero DRC
errors and an LVS match for all five drawn cells (ota 49 devices, cmfb 20, bias 80,
trim_dac 24, capbank 28) in build/layout-check, and `make pex CORNER=tt` extracted
them and reran gain, settle, trim, noise and stab at tt in 2.5 CPU minutes in
build/pex, with every row that those benches feed met and the same figures as the
CI run. Neither touched the CI run's folders in build/signoff.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole column at tt: power-up with reset held (from the bleed-path operating point; the supply ramp itself is the startup bench), calibration through the logic, a read-mode episode, a dark and a full-scale readout; prints `readout.gain` |
| `make test` | the measurement-script tests, then `signoff run` on signoff/ota.toml, signoff/capbank.toml and signoff/reeva.toml |
| `make cal CORNER=ss TEMP=-20 SEED=7` | calibrations with mismatch drawn from SEED and the offset read at the final code; signoff sim runs such samples two or more at a time, so two run |
| `make corners`, `make mc` | every bench at every corner; the cal bench at 30 fixed seeds at tt |
| `make layout` | DRC and LVS of the drawn cells (layout/ota.tcl, cmfb.tcl, bias.tcl, trim_dac.tcl, capbank.tcl) through `signoff run --only drc,lvs` on signoff/ota.toml and signoff/capbank.toml, then the DRC count and the LVS results; its run folders are build/layout-check/ota and build/layout-check/capbank |
| `make pex CORNER=tt` | extracts the drawn cells (capacitance only) and reruns gain, settle, trim, noise and stab at CORNER without mismatch, on the extractions of the ota, the cmfb and the capacitor array; its run folders are under build/pex, so neither target touches the run folders of `make test` in build/signoff |
| `make logic`, `make reset-test` | the logic bench and the reset test in Icarus; print `failures` and `unknown_outputs` |
| `make flow` | the stock ORFS flow on the logic in build/flow at the kit's slow and fast corners (flow/run.sh, about one CPU minute); prints the worst setup and hold slack and the routing violations |
| `make model CORNER=ss_hot` | the model bench at CORNER (TEMP as for make cal), then the model's figures beside the transistors' |
| `make cal-yield CORNER=tt SEED=1` | the same bench, then the 2000 modelled calibrations drawn from SEED: share within 0.5 mV, worst, sigma |

Corners are tt, ss_cold, ss_hot, ff_cold and ff_hot (3.0 to 3.6 V, -20 to 85 C).
CORNER also takes a process (tt, ss or ff), which runs at that process's supply
and passives (ss at 3.0 V, ff at 3.6 V) and at TEMP, 27 C unless given.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its
last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means
that every failing item is listed in signoff/pending. It also needs ngspice 45,
xschem, Verilator, Icarus Verilog 13, Magic, Netgen, KLayout's Python module, the
IHP SG13G2 kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with its
Yosys and OpenROAD, Python 3 and pytest, and NumPy for the model. The plot scripts
in doc/ also import matplotlib, which CI does not run.
`.ci/run` installs the system and Python packages and runs `make test` from a
clean build.

## Interface

| port | level | use |
|---|---|---|
| pix, ref | analog, 3.3 V | pixel and reference column lines |
| outp, outn | analog | differential output, 2 Vpp full scale, 2 pF load per side |
| iref | 10 uA into the column | bias reference |
| clk | 1.2 V, 5 MHz | column and logic clock |
| rst_n | 1.2 V | calibration starts at its release |
| col_rst | 1.2 V | high: reset and sample; low: amplify |
| read_req | 1.2 V | unity-feedback read of the offset, honoured under reset and after calibration |
| cal_done | 1.2 V | high when the trim code is final |

The pixel and reference lines must stay static from the release of rst_n until
cal_done rises. The sensor's row and reference timing waits for cal_done, because
a line step during an integration adds to the offset that the latch reads.

## Layout of the repository

| folder | content |
|---|---|
| design/ | xschem leaf cells and symbols |
| spice/ | the switched-capacitor stage and the column, hand-written |
| rtl/ | sequencer and SAR, and its d_cosim wrapper |
| layout/ | the drawn cells (ota, cmfb, bias, trim_dac, capbank) as Magic Tcl scripts with their shared drawing primitives (common/shapes.tcl), and the script that prints their DRC and LVS results |
| tb/ | ngspice benches and the pixel model, and the logic's Icarus benches |
| model/ | the Python model of the stage and its calibration (reeva.py), its bench (bench.py) and the report that make model and make cal-yield print |
| flow/ | the logic's ORFS configuration, SDC and run script |
| meas/ | measurement scripts read by the benches |
| tests/ | tests of the measurement scripts and the model, with their cases, and the planted faults |
| signoff/ | configurations (the column, the drawn core with the cells of its gain deck, and the capacitor array), the locked limits and the open items (empty at present) |
| doc/ | datasheet, design review, design notes, the crossings record, the plots and their scripts |
