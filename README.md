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
ab61e6f with an empty HOME, 2026-12-25, whose `signoff run` ended SIGNOFF OPEN
(CI wall time 49 min on 8 cores). The run before it, of d63d6c0, took 39 min and
gave the same figures to the digits shown. Source "schematic" means ngspice on the xschem
netlists of the transistor schematics, with the logic built from
rtl/reeva_ctrl.sv by Verilator where the bench runs it; no figure here comes from
an extracted layout or from the model, neither of which exists yet. Worst is over
every corner that the row names, and over 8 mismatch seeds a corner where it has
samples.

| row | figure | worst | limit | where | source |
|---|---|---|---|---|---|
| func_typ | readout.gain | 3.9999 | 3.96 to 4.04 | tt | schematic and logic |
| func_corners | readout.gain | 3.9999 | 3.96 to 4.04 | ss_hot (all five 3.9999) | schematic and logic |
| offset_cal | cal.vos_abs_mv | 0.228 mV | at most 0.5 | tt seed 6 | schematic and logic |
| cal_time | cal.t_cal_us | 11.55 us | at most 12 | every corner | schematic and logic |
| trim_range | trim.range_mv | 11.68 mV | at least 10 | ff_cold | schematic |
| trim_step | trim.step_max_mv | 0.444 mV | at most 0.6 | ss_hot | schematic |
| gain_dc | gain.a0_db | 103.3 dB | at least 80 | ss_hot | schematic (row asks for the extracted core, not drawn yet) |
| pm_loop | stab.pm_deg | 87.8 deg | at least 60 | ff_cold | schematic (row asks for the extracted core) |
| doublet | settle.tail_pct | 4.9e-6 % | at most 0.01 | tt | schematic (row asks for the extracted core) |
| settle | settle.t_settle_ns | 364.6 ns | at most 500 | ss_hot | schematic (row asks for the extracted core) |
| noise | noise.vn_in_uv | 130.4 uV rms | at most 250 | ff_hot | schematic, .noise plus a kT/C estimate |
| power | power.p_mw | 0.442 mW | at most 0.7 | tt | schematic |
| cm_loop | stab.pm_cm_deg | 86.6 deg | at least 45 | ss_cold | schematic |
| boost_loops | stab.pm_boost_deg | 65.0 deg | at least 45 | ff_cold | schematic |
| startup | startup.t_us | 8.11 us | at most 10 | ss_cold | schematic |
| offset_cal_line_steps (own) | cal_step.vos_abs_mv | 0.226 mV | at most 0.5 | tt seed 6 | schematic and logic |
| gain_dc_stretch | gain.a0_db | 103.3 dB | at least 95 | ss_hot | schematic |
| offset_cal_stretch | cal.vos_abs_mv | 0.228 mV, missed | at most 0.2 | tt seed 6, 4 of 40 over | schematic and logic |
| offset_pre_sigma | cal.vos_pre_mv | 1.73 mV | reported | tt | schematic |
| offset_post_sigma | cal.vos_mv | 0.136 mV | reported | tt | schematic and logic |
| model_gain, logic_bench, logic_reset, logic_setup, logic_hold, logic_route | | not built | | | open in signoff/pending |

One cal run at ss_cold, -20 C, seed 7, took 5 min 20 s on one core
(`make cal CORNER=ss_cold TEMP=-20 SEED=7 JOBS=1`, two samples in 10 min 40 s
beside six other ngspice runs), timed before the bench set was fixed.

## Commands

| command | what it does |
|---|---|
| `make typ` | the whole column at tt: power-up with reset held (from the bleed-path operating point; the supply ramp itself is the startup bench), calibration through the logic, a read-mode episode, a dark and a full-scale readout; prints `readout.gain` |
| `make test` | the measurement-script tests, then `signoff run signoff/ota.toml` and `signoff run signoff/reeva.toml` |
| `make cal CORNER=ss TEMP=-20 SEED=7` | calibrations with mismatch drawn from SEED and the offset read at the final code; signoff sim runs such samples two or more at a time, so two run |
| `make corners`, `make mc` | every bench at every corner; the cal bench at 30 fixed seeds at tt |
| `make layout` | DRC and LVS of the drawn OTA core (layout/ota.tcl) through `signoff run signoff/ota.toml --only drc,lvs`, then the DRC count and the LVS result |
| `make pex CORNER=tt` | extracts the drawn core (capacitance only) and reruns gain, settle, trim, noise and stab on the extraction at CORNER, without mismatch |
| `make model`, `make cal-yield` | not built yet; each exits with an error saying so |

Corners are tt, ss_cold, ss_hot, ff_cold and ff_hot (3.0 to 3.6 V, -20 to 85 C).
CORNER also takes a process (tt, ss or ff), which runs at that process's supply
and passives (ss at 3.0 V, ff at 3.6 V) and at TEMP, 27 C unless given.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its
last line decides: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means
that every failing item is listed in signoff/pending. It also needs ngspice 45,
xschem, Verilator, Magic, Netgen, KLayout's Python module, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 and pytest.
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
| layout/ | the drawn OTA core as a Magic Tcl script, and the script that prints its DRC and LVS results |
| tb/ | ngspice benches and the pixel model |
| meas/ | measurement scripts read by the benches |
| tests/ | tests of the measurement scripts, with their generated cases, and the planted faults |
| signoff/ | configurations (the column, and the drawn core alone), the locked limits and the open items |
| doc/ | design review, design notes, the crossings and the plots |
