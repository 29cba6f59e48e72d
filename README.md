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

Macro ports (`cells/gb_top.spice`): `VIN VOUT VREF VSS`.

## Results

Figures from the `signoff run` of CI on this landing (`.ci/run` in a clean clone), every one on
the **schematic** (no block is drawn yet) unless it says RTL, flow or model. Worst over the runs named;
"pending" rows stand in `signoff/pending` with their reason.

| Row | Figure | Limit | Corners | Result | Status |
|---|---|---|---|---|---|
| R1 vout_window | top.vout_dev_mv | <= 45 mV | all, 0 and 100 nA | typical: not calibrated; slow_cold: no clock; fast_hot: 206 (100 nA), 249 (0 nA), trim 00000 | pending |
| R2 startup_model | model.t_window_ms | <= 3 ms | all | the model's command bench is not built (model/gb_model.sv runs in the logic bench) | pending |
| R3 offset_calibrated | offset.offset_mv, 20 samples | <= 3 mV | all | 1.52 / 1.61 / 1.26 mV (typical / slow_cold / fast_hot) | met |
| R4 wake_threshold | wake.vwake, 20 samples | 0.22-0.37 V | all | 0.273-0.304 / 0.307-0.329 / 0.307-0.337 V | met |
| R5 sleep_current | sleep.iin_na | <= 50 nA | fast_hot, 0.20 V | 9.61 nA | met |
| R6 quiescent_current | top.iin_ua | <= 0.6 uA | typical, 0 nA | not calibrated, not measured | pending |
| R7 efficiency | top.eff_pct | >= 8 % | all, 0.45 V, 100 nA | typical: not calibrated; slow_cold at 0.45 V: not calibrated in 29 periods; fast_hot at 0.45 V: no pump cycle to measure over after calibration (at 0.50 V: 0.87 %) | pending |
| stretch efficiency | top.eff_pct | >= 18 % | typical | not calibrated | stretch |
| main_typical | top.cycles_to_window | <= 150 | typical, 100 nA | not calibrated after 123 periods (400 us, where the run met its 30-minute limit) | pending |
| main_corners | top.cycles_to_window | <= 150 | all, 0 and 100 nA | as above; fast_hot 114 and 148 with a wrong trim | pending |
| oscillator_startup | osc.t_start_us | <= 300 us | all | 62.9 / no clock / 3.43 us | pending |
| model_agreement, model_calibration | model.* | <= 20 %, <= 3 mV | all | not built | pending |
| logic_bench | logic.failures | 0 | RTL | 0 failures in 62 runs (31 offsets, with and without noise) | met |
| logic_reset | logic.reset_unknown | 0 | RTL and synthesised netlist | 0 | met |
| flow_setup, flow_hold, flow_routed | flow.* | >= 0 ns, >= 0 ns, 0 | flow (slow and fast libraries, 5 % derate) | setup 27.98 ns, hold 0.134 ns, 0 violations | met |
| logic_path_margin | logic_path.margin | >= 5 | slow_cold, 0.85 V | not in the configuration yet (waits for gb_osc at slow_cold) | pending |
| offset_sigma_raw | offset.vos_raw_mv, 20 samples | reported | | sigma 5.47 / 5.61 / 5.35 mV (mean 2.4 mV) | reported |
| divider_error | divider.tap_err_mv, 20 samples | reported | | -2.14 to +2.41 mV at typical | reported |
| comparator_noise | noise.vn_uv | reported | typical | 727 uV rms, an estimate from .noise (ngspice has no periodic noise analysis) | reported |

Rows of the project's own (design-review tests, `signoff/gemboost.toml`):

| Row | Limit | typical / slow_cold / fast_hot | Status |
|---|---|---|---|
| divider_settle (DR-1) | <= 1 mV | 0.42 / 0.37 / 0.31 mV (a `signoff sim` run of each corner) | met |
| rstup_fall, rstup_release (DR-4) | <= 10 us, released | 2.21 / 5.61 / 2.76 us, released at each | met |
| stage_ron_c (DR-9) | <= 10 % of T | 0.58 / 9.12 / 0.72 % | met |
| stage_reverse_charge (DR-9) | reported | 7.1 / -0.2 / 14.4 fC a period | reported |
| pump_hold_droop (DR-3) | reported | 4.9 / -0.6 / 11.5 mV over 100 held periods | reported |
| railok_rise, ovp_rise (DR-5) | 0.70-0.88 V, 0.98-1.10 V | RAILOK 0.808 / 0.850 / 0.749 V, OVP 1.036 / 1.067 / 1.009 V | met |
| railok_hysteresis (second review, case 1) | >= 60 mV | 76.9 / 111.5 / 79.6 mV | met |
| wake_hysteresis | >= 40 mV | 46.7 mV least over the 60 wake runs | met |
| lvl_delay | <= 330 ns | 172 / no output / 85 ns | pending |
| osc_frequency | 300-1500 kHz | 335 / no clock / 1727 kHz | pending |

The comparator's trim, from the offset bench's first sample: LSB 3.05 / 3.18 / 2.92 mV at codes
15-16, range -43.6 to +53.9 mV at typical (-45.3 to +56.0 at slow_cold, -42.0 to +50.3 at fast_hot).

Run time (DR-11): one `top` run at typical simulates about 2.2 s of CPU for each microsecond (30 us
in 69 s on one ngspice thread, the deck alone), so a typical run of 250 CK periods at 335 kHz is
about 28 CPU minutes, over the 10-minute budget. In CI, under the load of the other benches, the
typical runs reached 118-123 CK periods (380-400 us) when they met the bench's 30-minute limit;
the slow_cold runs reached the deck's 1 ms limit in about 25 minutes (no clock runs there), and the
fast_hot runs stopped 80 periods after calibration within minutes. The whole of `.ci/run` took
about 55 minutes on 8 cores (the clean-clone run of this landing, before the pending list was
brought up to its results).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the project's benches at the specification's corners, holds each figure to the locked
rows (`signoff/gemboost.limits.toml`, an equal copy of the locked file), and ends with one verdict
line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which `make test` prints.

## Two commands on a fresh machine

    make main     # the whole circuit on transistors at typical, 100 nA load, printing its figures
    make test     # the project's own tests, signoff run on each configuration, the pending list

`.ci/run` installs what is missing and calls `make test`. At this landing the main job does not
yet calibrate at typical (see the results table and `doc/design-notes.md`); it prints the run's
figures or the reason it has none, and takes about half an hour of one core. `make startup` runs
the recorded start-up from zero (DR-5, DR-8; `benches/recorded.toml`), which has not been recorded
yet.

## Layout of the repository

| where | what |
|---|---|
| `cells/` | one leaf cell a file, hand-written SPICE with the reason for each size beside the device; `gb_pump.spice` and `gb_top.spice` are the levels above (included by the benches); `gb_logic.spice` is generated |
| `rtl/gb_ctrl.sv` | the calibration and pulse-skip logic |
| `scripts/synth.ys`, `scripts/v2spice.py` | synthesis to sky130_fd_sc_hd, and the script that types the netlist out as the SPICE cell `gb_logic` (`make logic`) |
| `model/gb_model.sv` | real-number model of the analog blocks around the logic |
| `benches/` | ngspice decks and the command benches; `topmeas.py` measures the whole-circuit runs |
| `flow/` | gb_ctrl through the kit's stock OpenROAD flow |
| `signoff/` | the sign-off configuration, the locked rows' copy, the pending list |
| `tests/` | tests of the project's own measurements (`tests/cases/` holds their inputs) and planted faults (`tests/faults/`) |
| `doc/` | design notes (failures met, attempts at missed limits) and the design-review table |

The top level is hand-written SPICE for now: it is nine instances and the wire-load estimates,
and an xschem sheet of it comes with the drawn blocks.
