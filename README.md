# gemboost

gemboost is a self-powered supply macro for a SKY130 image sensor. Pixel photodiodes in
photovoltaic mode give 0.38 to 0.50 V; a wake-up detector, a current-starved two-phase oscillator
run from that input, a four-stage cross-coupled weak-inversion charge pump, a diode-PMOS divider
and a calibrated StrongARM comparator with pulse skipping make a regulated 0.90 V always-on rail.
The comparator calibrates itself at the first trip: the pump clock is held, both comparator
inputs are shorted to the reference, and a successive-approximation search (`rtl/gb_ctrl.sv`, run
from the rail on the comparator clock) sets a 5-bit current trim before regulation resumes.

```
          +---------+ WAKE                      +----------------------------+
 VIN --+--| gb_wake |-----+-------------------->| gb_por: RAILOK, OVP, RSTV  |<-- VOUT
       |  +---------+     |                     +----------------------------+
       |                  v                       RSTV   |  OVP, RAILOK
       |  +---------------------------+                  |
       +->| gb_osc: starved ring,     |<-----------------+
       |  | soft start, 2-phase       |  P1,P2 (VIN swing)   +------------------------+
       |  | toggler, VIN-domain SKIP  |--------------------->| gb_pump: 4 x gb_stage  |-+-> VOUT
       |  | latch, gated drivers      |                      +------------------------+ |  0.90 V
       |  +---------------------------+                                                 |
       |     ^ SKIP          | CK            RSTV                                       |
       |     |               v                v                                         |
       |     |          +--------+      +----------+ RSTN                               |
       +--------------->| gb_lvl |      | gb_rstup |------------+                         |
             |          +--------+      +----------+            |                         |
             |               | CKR (rail swing)                 v                         |
       +--------------------------+  CMP   +----------+   +-------------------------+    |
       | gb_logic (gb_ctrl: first |<-------| gb_comp  |<--| gb_div: 3 diode PMOS,   |<---+
       | trip, SAR, skip register)|--TRIM->| StrongARM|   | each with an equal MIM  |
       +--------------------------+--CAL-->| + CAL mux|   | across it; TAP = 2/3    |
                 rail domain               +----------+   +-------------------------+
                                                ^ VREF 0.60 V (pin)
```

Macro ports (`cells/gb_top.spice`): `VIN VOUT VREF VSS`. A 64 pF MIM reservoir from VIN to VSS
holds the input through the pump's edges, which a photodiode of a few microamperes cannot.

## Start-up

From dark, VIN rises with the light, and gb_wake raises WAKE between 0.22 and 0.37 V. gb_osc then
starts and the pump runs freely, since gb_osc ignores SKIP while RAILOK is low. gb_por drives
RAILOK and OVP from the rail itself, so an empty or low rail reads as neither ready nor over
voltage, and an input-side clamp holds its sense nodes low until VOUT nears VIN. Once VOUT passes
RAILOK's rise (0.71-0.87 V over the corners), RSTV releases the logic's reset through gb_rstup,
the first trip starts calibration, and pulse skipping then holds VOUT in its window. OVP holds
the pump whenever VOUT is above about 1.0 V.

From an empty rail at typical the macro is calibrated and inside its window 2.03 ms after the
light starts to ramp with no load, and 2.16 ms with 100 nA (the recorded row startup_empty_rail,
`make startup`, schematic with gb_comp extracted; `runs/startup`, recorded at 519e149, before
gb_stage's PMOS gate nodes, and not run since). About a millisecond of that
is lost: after a long dark TAP sits near VREF, since gb_comp's CAL mux passes VREF to it while
the rail is below VREF, and gb_div keeps that charge as the rail rises, so the loop first
regulates VOUT low and recalibrates twice. At slow_cold, where gb_div's diodes take seconds, this
would hold VOUT under its window; slow_cold and fast_hot were not run. `doc/design-notes.md`
(gb_por) has the cause and the four fixes tried.

## Results

Every figure below comes from the `signoff run` of `.ci/run` on clean clones of commits 788e550
and 8863841 (2026-12-26; the second changes only documents and the pending list, and gave the
same figures), on the **schematic** with **gb_comp extracted** from its layout (every bench that
includes gb_comp: `top`, `offset`, `noise`, `comp`, `timing`), unless the row names another run
(900514b, 2026-12-25; 51bb455, 2026-12-27). RTL and flow rows say so. Corners are typical /
slow_cold / fast_hot; a dash means the row is not held there. A pending row stands in
`signoff/pending` with its reason.

| Row | Figure | Limit | typical / slow_cold / fast_hot | Status |
|---|---|---|---|---|
| R1 vout_window | top.vout_dev_mv, 0 and 100 nA | <= 45 mV | 12.3 and 30.4 / not decided with no load (no CK), **failing** with 100 nA (the pump is too weak; below) / **54.6** and **79.8** | pending |
| R2 startup_model | model.t_window_ms | <= 3 ms | the model's command bench is not built; on transistors, 2.03 and 2.16 ms at typical with 0 and 100 nA (Start-up, above) | pending |
| R3 offset_calibrated | offset.offset_mv, 20 samples, extracted | <= 3 mV | 2.27 / **14.39** / 2.89 | pending |
| R4 wake_threshold | wake.vwake, 20 samples and nominal | 0.22-0.37 V | 0.265-0.275 / 0.283-0.294 / 0.300-0.311 | met |
| R5 sleep_current | sleep.iin_na at 0.20 V | <= 50 nA | - / - / 28.6 | met |
| R6 quiescent_current | top.iin_ua, no load | <= 0.6 uA | **0.771** / - / - | pending |
| R7 efficiency_typical | top.eff_pct, 0.45 V, 100 nA | >= 8 % | 14.1 / - / - | met |
| R7 efficiency | top.eff_pct, 0.45 V, 100 nA | >= 8 % | - / **not decided** (CAL still high when `top` stopped, after 156 CK periods, CI of 51bb455; below) / 9.0 | pending |
| stretch efficiency | top.eff_pct | >= 18 % | 14.1 at typical | open (stretch) |
| main_typical | top.cycles_to_window, 100 nA | <= 150 | 60 / - / - | met |
| main_corners | top.cycles_to_window, 0 and 100 nA | <= 150 | 33 and 60 / not decided with no load (no CK), **failing** with 100 nA (the pump is too weak; below) / 39 and 91 | pending |
| oscillator_startup | osc.t_start_us | <= 300 us | 22.8 / 169.5 / 6.70 | met |
| model_agreement, model_calibration | model.* | <= 20 %, <= 3 mV | not built | pending |
| logic_bench, logic_reset | logic.* (RTL) | 0, 0 | 0, 0 | met |
| flow_setup, flow_hold, flow_routed | flow.* (stock OpenROAD flow) | >= 0 ns, >= 0 ns, 0 | 27.97 ns, 0.083 ns, 0 | met |
| logic_path_margin | logic_path.margin | >= 5 | not in the configuration yet | pending |
| offset_sigma_raw | offset.vos_raw_mv, 20 samples, extracted | reported | sigma 5.25 at typical; 4.92 / 5.31 and means 1.46 / 1.19 / 1.66 mV from 900514b | reported |
| divider_error | divider.tap_err_mv, 20 samples | reported | -1.35 to +1.19 at typical | reported |
| comparator_noise | noise.vn_uv (.noise estimate) | reported | 500 uV rms | reported |

At slow_cold (ss, 0.38 V, 0 C) with 100 nA, R1 and main_corners are failing: gb_pump there delivers
less current than the load and the rail's own blocks draw together (`doc/design-notes.md`, "The
pump's current at slow_cold"), so VOUT cannot stay in its window however long a run lasts. With no
load they are not decided. Both whole-circuit runs at 0.38 V end at the bench's 300 us with no WAKE,
so with no CK, and give no value: gb_osc starts there (169.5 us on its own bench), but gb_wake takes
455-813 us to raise WAKE at 0.38 V, 0 C. At 0.45 V the slow_cold run calibrates late: in the CI run
of 788e550 calibration ended at 728 us and VOUT was in the window after 215 CK periods (25.3 mV).
`top` now stops once 149 periods have passed with CAL still high, since the window check's 41
periods no longer fit under its limit of 190 (150 for the main rows and 40 for the check); in the CI
run of 51bb455 that run stopped after 156 periods (the checks come every 20 us), so R7 at slow_cold
is not decided. `top` takes efficiency
and input current over whole pulse-skip periods in steady regulation (from the second SKIP rise
after calibration and window entry, at least six whole periods, load power only); at fast_hot,
0.45 V, 100 nA that is 9.0 % and 2.29 uA since gb_stage's PMOS gates sit on coupled nodes of their own
(6.5 % and 3.21 uA before, on the waveforms of the CI run of 19abab5). At fast_hot VOUT leaves the
window by 54.6 mV with no load (calibration ended at trim 00000) and 79.8 mV with 100 nA (not
traced). At ss, 0.50 V, 0 C (the rows `*_ss_high_vin`) gb_osc starts at 40.9 us on its own bench at
498 kHz, and the whole circuit with 100 nA calibrates and is in the window after 68 CK periods,
within 23.1 mV; the first CK pulse there is 0.347 T (pending). The crossings beyond the three
corners were run once outside CI (the stage rows again with the new gb_stage) and are in
`runs/crossings/README.md`.

Rows of the project's own, from the same run:

| Row | Limit | typical / slow_cold / fast_hot | Status |
|---|---|---|---|
| divider_settle (DR-1) | <= 1 mV | 0.38 / 0.34 / 0.28 | met |
| timing_phase, timing_overlap, timing_cycles (DR-2) | >= 0.4 T, 0 ns, 0 | - / 0.435 T, **21.2 ns**, 0 / 0.429 T, 0 ns, 0 | pending (overlap) |
| pump_hold_droop (DR-3) | reported | -0.2 / -1.9 / 0.6 mV over 100 held periods | reported |
| rstup_fall, rstup_release (DR-4) | <= 10 us, released | 2.21 / 5.61 / 2.76 us, released at each | met |
| railok_rise, ovp_rise (DR-5) | 0.70-0.88 V, 0.98-1.10 V | 0.810 / 0.866 / 0.713 V and 1.077 / 1.056 / 1.035 V | met |
| ovp_rise_start (DR-5), from an empty rail | 0.98-1.10 V | 1.065 / 1.003 / 1.035 V | met |
| ovp_low_start, railok_low_start, rstv_low_start (DR-5) | <= 10 % of VIN | 0.60 / 5.64 / 0.065, 0.52 / 4.58 / 0.060, 0.0003 / 0.001 / 0.009 | met |
| railok_hysteresis (R2-1) | >= 60 mV | 74.6 / 86.4 / 77.0 | met |
| railok_droop, railok_fall_delay (DR-15) | >= 0.60 V, <= 10 us | 0.743 / 0.786 / 0.647 V, 4.70 / 4.78 / 7.20 us | met |
| por_current | <= 10 nA | 3.25 / 2.06 / 9.60 | met |
| photodiode_voc, photodiode_isc (DR-8) | <= 1 mV, <= 2 % | 0.0002 mV and 0.004 % at worst | met |
| stage_ron_c (DR-9) | <= 10 % of T | 0.57 / 9.04 / 0.99 | met |
| stage_reverse_charge (DR-9) | reported | -0.03 / -2.9 / 0.56 fC a period | reported |
| logic_recovery (DR-13) | 0 | 0 (gate-level) | met |
| seq_mismatches (DR-13) | 0 | 0 / 0 / 0 | met |
| osc_ck_min_pulse, osc_start_step (DR-14) | >= 0.4 T, <= 10 % | **0.380 T**, **61.9 %** / **0.395 T**, 0.54 % / **0.297 T**, **11.1 %** | pending |
| osc_frequency (DR-16) | 300-1500 kHz | 546 / 327 / 628 | met |
| osc_awake_current (DR-16) | <= 50 nA typical, <= 300 nA fast_hot | **170.5** / 75.2 (reported) / **341.0** | pending |
| osc_phase_edge | <= 5 % of T at slow_cold | **8.47** (1.46 and 2.58 at typical and fast_hot, not held there) | pending |
| lvl_delay, lvl_edge, lvl_rail_charge (DR-17) | <= 330 ns, <= 5 ns, <= 30 fC | 9.8 / 63.2 / 3.3 ns, 0.80 / 2.85 / 0.44 ns, 16.8 / 15.4 / 28.5 fC | met |
| comp_lsb, comp_dnl, comp_range (DR-12, DR-18), extracted | 2.7-3.6 mV, <= 0.25 LSB, >= 40 mV | 2.70-3.08 / 2.83-3.36 / 2.98-3.52 mV; 0.049 / 0.114 / 0.145 LSB; 42.5 / **35.9** / 43.1 mV | pending (range) |
| comp_decision, extracted | <= 660 ns at slow_cold | 624 ns (279 ns at typical in the run of 900514b) | met |
| comp_energy, extracted | reported | 92.4 fJ a decision at typical | reported |
| tap_at_trip (DR-18) | <= 5 mV | 2.30 / no CK / **9.12** (100 nA) | pending |
| vin_dip (DR-19) | <= 30 mV | 19.2 / no CK / **30.3** (100 nA) | pending |
| wake_hysteresis | >= 40 mV | 68.4 / 151.3 / 62.2 | met |
| wake_delay | <= 20 us | 13.5 / **647** / 2.9 nominal; 11.7-15.2 / **455-813** / 2.7-3.0 over 20 samples (`signoff sim` of 4d4fdda) | pending |

### Run cost

| Run | CPU s a CK period, 788e550 | CPU s a CK period, 51bb455 | Note |
|---|---|---|---|
| top, typical, 0 nA | 12.8 | 23.8 | 92 periods |
| top, typical, 100 nA | 12.4 | 22.9 | 114 periods |
| top, fast_hot, 0 nA | 9.6 | 18.0 | 117 periods |
| top, fast_hot, 100 nA | 9.4 | 18.5 | 143 periods |
| top, fast_hot, 100 nA, 0.45 V | 8.7 | 15.9 | 108 periods |
| top, slow_cold, 100 nA, 0.45 V | 14.5 | no value | 258 periods (the limit then), 3,730 CPU s; then 156 periods with CAL still high |
| top, slow_cold, 100 nA, 0.50 V | 14.0 | 21.5 | 132 periods |
| top, slow_cold, 0 and 100 nA | no value | no value | no CK by the bench's 300 us (DR-11); then 162 and 135 s of analysis with no WAKE, against about 2,300 each |

Both columns come from CI runs, with the other benches of the run sharing the 8 cores, so they are
above the 4 CPU s a period that DR-20 asks for on an idle core. The CI run of 788e550 was on a
faster machine, where `.ci/run` on 8863841 took about 100 minutes (`make test` 5,872 s). That of
51bb455 was on a 2 GHz EPYC with 8 cores, where `make test` took 6,990 s; on a6e91eb the same
machine took 2 h 38 min, with the `timing` run at slow_cold and the slow_cold `top` run at 0.45 V
stopped at their 30 and 90 minutes (`signoff/gemboost.toml` has tripled every time-out since,
`patience = 3`). Since 61136f8 `top` looks for WAKE first in steps of up to 50 ns and ends a run with
no WAKE by 300 us, and stops once 149 CK periods have passed with CAL still high. The slow_cold run
at 0.45 V is still the longest, and `signoff` starts it only after the 60 offset samples: in the CI
run of 51bb455 it started 50 minutes in and ended 66 minutes later.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the project's benches at the specification's corners, holds each figure to the locked
rows (`signoff/gemboost.limits.toml`, an equal copy of the locked file), and ends with one verdict
line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which `make test` prints.

## Two commands on a fresh machine

    make main     # the whole circuit on transistors at typical, 100 nA load, printing its figures
    make test     # the project's own tests, signoff run on each configuration, the pending list

`.ci/run` installs what is missing and calls `make test`. The main job prints the whole
circuit's figures at typical with 100 nA; it takes about half an hour of one core. `make startup`
runs the whole circuit from an empty rail at typical with 0 and 100 nA, the recorded row
startup_empty_rail of `benches/recorded.toml` (about three CPU hours a run, two runs at once),
and writes its log to `runs/startup/`; `make startup STARTUP_CORNERS="slow_cold fast_hot"` runs the other corners.

## The drawn comparator

gb_comp is drawn by `layout/gb_comp.tcl` in Magic: rows of single kit devices, a hand-drawn core
for the StrongARM, its pass gates, holds and steering switches mirrored about the centre line, the
input pair as ABBA fingers with dummies, and the trim units in a common-centroid array. Every
bench that includes gb_comp (`top`, `offset`, `noise`, `comp`, `timing`) simulates its extracted
netlist. `signoff run signoff/gb_comp.toml` checks DRC, LVS and the extraction, times the
extracted decision at slow_cold, and applies the layout fault.

![gb_comp layout](doc/gb_comp_layout.png)

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one leaf cell a file, hand-written SPICE with the reason for each size beside the device; `gb_pump.spice` and `gb_top.spice` are the levels above (included by the benches); `gb_logic.spice` is generated |
| `rtl/gb_ctrl.sv` | the calibration and pulse-skip logic |
| `scripts/synth.ys`, `scripts/v2spice.py` | synthesis to sky130_fd_sc_hd, and the script that types the netlist out as the SPICE cell `gb_logic` (`make logic`) |
| `model/gb_model.sv` | real-number model of the analog blocks around the logic |
| `benches/` | ngspice decks and the command benches; `topmeas.py` measures the whole-circuit runs |
| `flow/` | gb_ctrl through the kit's stock OpenROAD flow |
| `layout/gb_comp.tcl` | the Magic script that draws gb_comp (`make layout`; `make layout-png` redraws `doc/gb_comp_layout.png`) |
| `signoff/` | the sign-off configurations (`gemboost.toml` for the circuit, `gb_comp.toml` for the drawn comparator), the locked rows' copy, the pending list |
| `tests/` | tests of the project's own measurements (`tests/cases/` holds their inputs) and planted faults (`tests/faults/`) |
| `doc/` | design notes (failures met, attempts at missed limits) and the design-review table |

The top level (`cells/gb_top.spice`) is hand-written SPICE for now. It is nine instances, the
64 pF input reservoir and the wire-load estimates, and its ports and nets change with each block
repair, so the xschem sheet follows once the blocks are settled.
