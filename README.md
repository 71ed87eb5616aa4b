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
c96dba7 with an empty HOME, 2026-12-25. The OTA core and the cmfb, bias and trim
DAC cells are drawn (layout/). signoff/ota.toml ended SIGNOFF PASS: its one row,
the OTA's gain, ran on the extractions of all four cells. In signoff/reeva.toml
every bench simulates the extractions of the ota and the cmfb (capacitance only,
`signoff extract`), bias and trim_dac from their schematics (design notes, "Drawn
bias and trim DAC in the column benches"), the other cells from their schematics,
and the logic built from rtl/reeva_ctrl.sv by Verilator where the bench runs it.
signoff words such a row "met on the schematic", because some cells of each bench
have no layout. No figure of that run comes from the model, which did not exist yet
(its own runs are under Model below). Worst is
over every corner that the row names, and over the mismatch samples of a corner
where the row has samples.

In that run the calibration of ff_cold sample 3 stopped with a time step too small
at 2.2004 us (design notes, "Time points of the logic-driven benches"), so signoff
measured offset_cal, cal_time and the sigma rows nowhere, and signoff/reeva.toml
ended SIGNOFF OPEN with the two rows in signoff/pending. Their figures below are
taken from the other 39 run folders (cal.dat through meas/offset.py, and the deck's
printed t_cal_us). The run of ce6f187, with the same decks, gave the same table.

| row | figure | worst | limit | where |
|---|---|---|---|---|
| func_typ | readout.gain | 4.0102 | 3.96 to 4.04 | tt |
| func_corners | readout.gain | 4.0113 | 3.96 to 4.04 | ff_cold |
| offset_cal | cal.vos_abs_mv | 0.2638 mV | at most 0.5 | ff_hot sample 2; 39 of 40 runs, open in signoff/pending |
| cal_time | cal.t_cal_us | 11.552 us | at most 12 | ss_hot sample 3; 39 of 40 runs, open in signoff/pending |
| trim_range | trim.range_mv | 11.677 mV | at least 10 | ff_cold |
| trim_step | trim.step_max_mv | 0.4467 mV | at most 0.6 | ss_hot |
| gain_dc | gain.a0_db | 103.21 dB | at least 80 | ss_hot |
| pm_loop | stab.pm_deg | 99.90 deg | at least 60 | ff_hot |
| doublet | settle.tail_pct | 1.0e-4 % | at most 0.01 | ff_hot |
| settle | settle.t_settle_ns | 364.4 ns | at most 500 | ss_hot |
| noise | noise.vn_in_uv | 140.9 uV rms | at most 250 | ff_hot (.noise plus kT/C estimate) |
| power | power.p_mw | 0.444 mW | at most 0.7 | tt |
| cm_loop | stab.pm_cm_deg | 87.3 deg | at least 45 | ss_cold |
| boost_loops | stab.pm_boost_deg | 58.9 deg | at least 45 | ff_cold |
| startup | startup.t_us | 7.914 us | at most 10 | ss_cold |
| offset_cal_line_steps (own) | cal_step.vos_abs_mv | 0.1421 mV | at most 0.5 | tt sample 1 (2 seeds) |
| gain_dc_low_cm (own) | gain.a0_low_db | 104.81 dB | at least 80 | ss_hot |
| gain_dc_swing_high (own) | gain_swing.a0_swing_high_db | not measured at ss_cold | at least 80 | open in signoff/pending |
| gain_dc_swing_low (own) | gain_swing.a0_swing_low_db | not measured at ss_cold | at least 80 | open in signoff/pending |
| trim_step_mismatch (own) | trim.step_max_mv | 0.4462 mV | at most 0.6 | ss_hot sample 2 |
| trim_range_mismatch (own) | trim.range_mv | 11.299 mV | at least 10 | ff_cold sample 1 |
| latchup_tie (own) | rules.lub_max_um | 16.071 um | at most 20 | ota layout, worst of the four drawn cells |
| wide_metal_space (own) | rules.wide_space_margin_um | 0.060 um | at least 0 | bias layout, worst of the four drawn cells |
| ota_gain_dc (signoff/ota.toml) | ota_gain.a0_db | 103.23 dB | at least 80 | ss_hot, all four cells extracted |
| gain_dc_stretch | gain.a0_db | 103.21 dB | at least 95 | ss_hot |
| offset_cal_stretch | cal.vos_abs_mv | 0.2638 mV, missed | at most 0.2 | ff_hot sample 2, 4 of 39 runs over |
| offset_pre_sigma | cal.vos_pre_mv | 0.80 mV | reported | ff_cold (7 runs; each corner 0.79 to 0.80) |
| offset_post_sigma | cal.vos_mv | 0.14 mV | reported | ff_cold (7 runs; the other corners 0.08 to 0.12) |
| model_gain | model.gain_err_pct | 0.0023 % | at most 0.05 | ss_hot; not in that run, see Model below |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | see Logic below | | |

The sigma rows are sample standard deviations over each corner's runs, computed
from the run folders because signoff measured them nowhere in that run.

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

The capacitor array was drawn after the CI run above. `signoff run
signoff/capbank.toml` on commit ec07458 ended SIGNOFF PASS in 12.8 CPU seconds.
Its one row reads the transfer capacitances of the extracted array:

| row | figure | worst | limit | where |
|---|---|---|---|---|
| capbank_ratio (signoff/capbank.toml) | capbank.ratio_err_pct | 1.2e-4 % | at most 0.1 | ff_cold and ff_hot, both sides alike |

Cs/Cf is 3.999996 on each side at tt (Cs 1002.72 fF, Cf 250.68 fF), and the
extraction puts 1.3 aF from inp to ref and from inn to pix, and none from inp to
outp or inn to outn. Its Metal5 plates keep 0.1 um more than the wide-metal
rule's 0.6 um from the vssa sheet (meas/rules.py on the same layout). The column
benches now simulate this extraction. Of the rows above only gain and settle were
rerun with it, at tt (signoff sim on commit ec07458). Against the schematic array
(gain from the same bench on d34d637, settle from this commit with the array's
layout entry taken out) closed_gain moved from 3.99956 to 3.99951,
settle.t_settle_ns from 315.6 to 327.4 ns and settle.tail_pct from 1.6e-5 to
1.1e-5 %. The slower settling goes with the array's wiring on inp and inn, about
64 fF each to vssa and the substrate, which lowers the feedback factor.

The settling waveform at ss_hot, the slowest corner, is doc/settle.png, drawn by
doc/plot_settle.py from the settle bench of the same run.

The readout gain is 4.010 on the extracted core, against 3.9999 on the schematic
in the first build. The difference came with the extraction and is within the
limits; it has not been traced to particular capacitances yet.

### Logic

The logic rows come from `signoff sim signoff/reeva.toml logic reset flow --corner
tt` on commit 7cd435d, one bench at a time on one core. None of them depends on an
analog corner. The flow times both of the standard cells' corners with a 5 % derate
on the parasitics that it extracts from its own routing.

| row | figure | value | limit | CPU |
|---|---|---|---|---|
| logic_bench | logic.failures | 0 of 28,583 checks | at most 0 | 2 s |
| logic_reset | reset.unknown_outputs | 0 | at most 0 | 5 s |
| logic_setup | flow.setup_slack_ns | 78.79 ns | at least 0 | 69 s for the whole flow |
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
sim on a patched copy of 7cd435d).

### Mismatch run

`make mc` (the cal bench at 30 fixed seeds at tt, extracted core, commit 33030fc,
whose pre-trim read was two clocks shorter than now, 2026-12-25, 85 CPU minutes
on 8 cores) gave 29 values and lost sample 13 to a time
step too small in ngspice (design notes, "Time points of the logic-driven
benches"), so the run ends unmeasured and stands in signoff/pending. Over the 29
samples the offset after calibration was at most 0.237 mV in magnitude (sample 7,
limit 0.5), with a mean of 0.002 mV and a sigma of 0.134 mV; 4 of 29 were over the
0.2 mV stretch. The pre-trim offset had a sigma of 1.12 mV, and every calibration
was done 11.552 us after reset release.

On the present decks (ota and cmfb extracted, commit ce6f187) we ran the same 30
seeds at tt with vntol at 1e-5 added to the calibration deck, a side setting that
is not committed (2026-12-25, 73 CPU minutes). It lost sample 2 to a time step too
small. Over the other 29 samples the offset after calibration was at most 0.187 mV
in magnitude (sample 15), with a mean of -0.042 mV and a sigma of 0.101 mV, and
none was over the stretch. The pre-trim offset had a sigma of 1.09 mV, and every
calibration was done 11.552 us after reset release.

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

The gain row at each corner, from `signoff sim signoff/reeva.toml model --corner
CORNER -j 1` on commit 8510c85 (capbank and ota extracted, capacitance only),
2026-12-25:

| corner | gain error | model | transistors | first order | A chord | integration gain | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.0017 % | 4.003166 | 4.003097 | 3.999851 | 111.3 dB | 376 | 39.0 s |
| ss_cold | 0.0017 % | 4.002926 | 4.002858 | 3.999853 | 110.5 dB | 396 | 38.8 s |
| ss_hot | 0.0023 % | 4.002837 | 4.002745 | 3.999822 | 107.3 dB | 326 | 37.1 s |
| ff_cold | 0.0019 % | 4.003489 | 4.003411 | 3.999830 | 110.2 dB | 423 | 40.8 s |
| ff_hot | 0.0019 % | 4.003390 | 4.003313 | 3.999819 | 108.9 dB | 346 | 38.6 s |

The first-order column is (Cs - C(inp,ref)) / (Cf - C(inp,outp)) with the loop-gain
term and no common-mode term. It misses the transistors by 0.08 %, because the
extracted core's input nodes are unequal (design notes, "Common mode in the model's
gain"). The CPU column is user time of one run, one ngspice thread.

The modelled calibrations, from `make cal-yield CORNER=<corner>` (seed 1, 2000
calibrations each) on the same commit, 2026-12-25:

| corner | within 0.5 mV | worst | sigma | trim step | decision noise |
|---|---|---|---|---|---|
| tt | 100 % | 0.2807 mV | 0.1227 mV | 0.4097 mV | 8.06 uV |
| ss_cold | 100 % | 0.2865 mV | 0.1305 mV | 0.4378 mV | 7.43 uV |
| ss_hot | 100 % | 0.3167 mV | 0.1327 mV | 0.4451 mV | 9.33 uV |
| ff_cold | 100 % | 0.2469 mV | 0.1106 mV | 0.3767 mV | 7.07 uV |
| ff_hot | 100 % | 0.2744 mV | 0.1142 mV | 0.3816 mV | 9.03 uV |

Each calibration draws the OTA's offset (1.1 mV, from the pre-trim reads of the
mismatch run above), every trim unit (0.4 %, the kit's HV PMOS mismatch at 1/20 um
and 0.5 V overdrive), the latch offset (10 mV, twice the input pair's 5.2 mV from
the kit's HV NMOS mismatch, since its other pairs are not simulated) and the
decision noise of each decision. The worst is about half a step plus the DAC's
error, near the 0.2638 mV worst of the transistors' 39 calibrations in the CI run
above. doc/cal_yield.png shows the five
histograms and doc/cal_search.png the first modelled search at tt, both drawn by
doc/plot_yield.py from the make cal-yield runs.

The planted fault tests/faults/stage_wire_load_on_outn.patch ties the 5 fF wire
load of inp to outn. On a patched copy of the same commit the transistors' gain fell
to 3.963408 at tt while the model's stayed at 4.003062, and model_gain missed with
1.0005 % (signoff sim at tt, 37.6 CPU seconds).

### CPU

The CI run of c96dba7 above took 25.9 minutes on 8 cores, and `make test` took
176.3 CPU minutes (10,558 s user and 21 s system) as `.ci/run` prints it, about 88
minutes on a 2-core machine. The runs of ce6f187, 0fcf42b and 30edccf took 169.1,
171.0 and 191.7 CPU minutes on the same decks, each with the same table of rows
(30edccf in 27.6 minutes, 11,476 s user and 23 s system, about 96 minutes on a
2-core machine). Identical runs on this machine thus spread by 13 %, and the
margin to the budget of 200 is thin. The cmfb's extraction costs little there, while the
extractions of bias and trim_dac would have added about 45 minutes, which is why
the column benches keep those two on their schematics. The table gives the wall
minutes of each bench's runs in the c96dba7 run, each one ngspice thread, summed
from the run folders by `python3 doc/run_times.py build/signoff`.

| configuration | bench | runs | minutes |
|---|---|---|---|
| ota | ota_gain | 5 | 0.7 |
| reeva | cal | 40 | 115.0 |
| reeva | cal_step | 2 | 5.1 |
| reeva | gain | 5 | 1.2 |
| reeva | gain_swing | 5 | 6.3 |
| reeva | noise | 5 | 2.2 |
| reeva | power | 1 | 0.7 |
| reeva | readout | 5 | 11.6 |
| reeva | rules | 1 | 0.1 |
| reeva | settle | 5 | 4.2 |
| reeva | stab | 5 | 2.9 |
| reeva | startup | 5 | 13.2 |
| reeva | trim | 14 | 15.9 |
| all | | 98 | 179.1 |

On a clean clone of c96dba7, `make layout` reported zero DRC errors and an LVS
match for all four drawn cells, and `make pex CORNER=tt` extracted them and reran
gain, settle, trim, noise and stab at tt in 3.4 CPU minutes, with every row that
those benches feed met.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole column at tt: power-up with reset held (from the bleed-path operating point; the supply ramp itself is the startup bench), calibration through the logic, a read-mode episode, a dark and a full-scale readout; prints `readout.gain` |
| `make test` | the measurement-script tests, then `signoff run` on signoff/ota.toml, signoff/capbank.toml and signoff/reeva.toml |
| `make cal CORNER=ss TEMP=-20 SEED=7` | calibrations with mismatch drawn from SEED and the offset read at the final code; signoff sim runs such samples two or more at a time, so two run |
| `make corners`, `make mc` | every bench at every corner; the cal bench at 30 fixed seeds at tt |
| `make layout` | DRC and LVS of the drawn cells (layout/ota.tcl, cmfb.tcl, bias.tcl, trim_dac.tcl, capbank.tcl) through `signoff run --only drc,lvs` on signoff/ota.toml and signoff/capbank.toml, then the DRC count and the LVS results |
| `make pex CORNER=tt` | extracts the drawn cells (capacitance only) and reruns gain, settle, trim, noise and stab at CORNER without mismatch, on the extractions of the ota, the cmfb and the capacitor array |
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
Yosys and OpenROAD, Python 3 and pytest.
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
| tests/ | tests of the measurement scripts, with their generated cases, and the planted faults |
| signoff/ | configurations (the column, the drawn core with the cells of its gain deck, and the capacitor array), the locked limits and the open items |
| doc/ | design review, design notes, the crossings record, the plots and their scripts |
