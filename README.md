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

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 6c2c56e
(2026-12-25, 5,473 s), on the **schematic**: no block is drawn yet, so none is extracted. RTL
and flow rows say so. Corners are typical / slow_cold / fast_hot; a dash means the row is not
held there. A pending row stands in `signoff/pending` with its reason.

| Row | Figure | Limit | typical / slow_cold / fast_hot | Status |
|---|---|---|---|---|
| R1 vout_window | top.vout_dev_mv, 0 and 100 nA | <= 45 mV | 12.97 and 29.35 / no CK / no value at 0 nA (the run met its 60-minute limit with VOUT at 0.81-0.83 V), 57.3 at 100 nA | pending |
| R2 startup_model | model.t_window_ms | <= 3 ms | the model's command bench is not built | pending |
| R3 offset_calibrated | offset.offset_mv, 20 samples | <= 3 mV | 1.78 / 1.91 / 1.20 | met |
| R4 wake_threshold | wake.vwake, 20 samples and nominal | 0.22-0.37 V | 0.273-0.304 / 0.307-0.329 / 0.307-0.337 | met |
| R5 sleep_current | sleep.iin_na at 0.20 V | <= 50 nA | - / - / 29.5 | met |
| R6 quiescent_current | top.iin_ua, no load | <= 0.6 uA | 0.785 / - / - | pending |
| R7 efficiency_typical | top.eff_pct, 0.45 V, 100 nA | >= 8 % | 17.2 / - / - | met |
| R7 efficiency | top.eff_pct, 0.45 V, 100 nA | >= 8 % | - / no CK / 5.10 | pending |
| stretch efficiency | top.eff_pct | >= 18 % | 17.2 | missed (stretch) |
| main_typical | top.cycles_to_window, 100 nA | <= 150 | 65 / - / - | met |
| main_corners | top.cycles_to_window, 0 and 100 nA | <= 150 | 34 and 65 / no CK / no value at 0 nA, 86 at 100 nA | pending |
| oscillator_startup | osc.t_start_us | <= 300 us | 53.2 / no CK / 11.5 | pending |
| model_agreement, model_calibration | model.* | <= 20 %, <= 3 mV | not built | pending |
| logic_bench, logic_reset | logic.* (RTL) | 0, 0 | 0, 0 | met |
| flow_setup, flow_hold, flow_routed | flow.* (stock OpenROAD flow) | >= 0 ns, >= 0 ns, 0 | 27.97 ns, 0.083 ns, 0 | met |
| logic_path_margin | logic_path.margin | >= 5 | not in the configuration (waits for a clock at slow_cold) | pending |
| offset_sigma_raw | offset.vos_raw_mv, 20 samples | reported | sigma 5.89 / 5.80 / 5.81, mean 2.19 / 2.01 / 2.49 | reported |
| divider_error | divider.tap_err_mv, 20 samples | reported | -2.14 to +2.41 at typical | reported |
| comparator_noise | noise.vn_uv (.noise estimate) | reported | 500 uV rms | reported |

Rows of the project's own, from the same run:

| Row | Limit | typical / slow_cold / fast_hot | Status |
|---|---|---|---|
| divider_settle (DR-1) | <= 1 mV | 0.42 / 0.37 / 0.31 | met |
| timing_phase, timing_overlap, timing_cycles (DR-2) | >= 0.4 T, 0 ns, 0 | - / no CK / 0.410 T, 0 ns, 0 | pending |
| pump_hold_droop (DR-3) | reported | 4.9 / -0.6 / 11.5 mV over 100 held periods | reported |
| rstup_fall, rstup_release (DR-4) | <= 10 us, released | 2.21 / 5.61 / 2.76 us, released at each | met |
| railok_rise, ovp_rise (DR-5) | 0.70-0.88 V, 0.98-1.10 V | 0.811 / 0.867 / 0.713 V and 1.063 / 1.048 / 1.017 V | met |
| railok_hysteresis (R2-1) | >= 60 mV | 76.4 / 86.8 / 77.4 | met |
| railok_droop, railok_fall_delay (DR-15) | >= 0.60 V, <= 10 us | 0.743 / 0.787 / 0.643 V, 5.67 / 4.66 / 5.04 us | met |
| por_current | <= 10 nA | 3.26 / 2.07 / 9.41 | met |
| photodiode_voc, photodiode_isc (DR-8) | <= 1 mV, <= 2 % | 0.0002 mV and 0.004 % at worst | met |
| stage_ron_c (DR-9) | <= 10 % of T | 0.58 / 9.12 / 0.72 | met |
| stage_reverse_charge (DR-9) | reported | 7.1 / -0.2 / 14.4 fC a period | reported |
| logic_recovery (DR-13) | 0 | 0 (gate-level) | met |
| seq_mismatches (DR-13) | 0 | 0 / no CK / 0 | pending |
| osc_ck_min_pulse, osc_start_step (DR-14) | >= 0.4 T, <= 10 % | 0.446 T, 0.67 % / no CK / 0.423 T, 35.0 % | pending |
| osc_frequency (DR-16) | 300-1500 kHz | 558 / no CK / 608 | pending |
| osc_awake_current (DR-16) | <= 50 nA typical, <= 300 nA fast_hot | 123.9 / 3.2 (not started) / 296.9 | pending |
| osc_phase_edge | <= 5 % of T at slow_cold | no CK (3.98 and 4.10 % at typical and fast_hot, not held there) | pending |
| lvl_delay, lvl_edge, lvl_rail_charge (DR-17) | <= 330 ns, <= 5 ns, <= 30 fC | 8.6 / 54.9 / 2.9 ns, 0.84 / 3.65 / 0.75 ns, 13.7 / 12.5 / 20.4 fC | met |
| comp_lsb, comp_dnl, comp_range (DR-12, DR-18) | 2.7-3.6 mV, <= 0.25 LSB, >= 40 mV | 2.77-3.17 / 2.77-3.17 / 3.08-3.55 mV; 0.052 / 0.128 / 0.098 LSB; 41.2 / 40.7 / 41.7 mV | met |
| comp_decision | <= 660 ns at slow_cold | 599 ns (290 ns at typical) | met |
| comp_energy | reported | 75.2 fJ a decision at typical | reported |
| tap_at_trip (DR-18) | <= 5 mV | 1.21 / no CK / 1.07 (0.50 V), 1.85 (0.45 V) | pending |
| vin_dip (DR-19) | <= 30 mV | 19.0 / no CK / 28.3 (0.50 V), 21.1 (0.45 V) | pending |
| wake_hysteresis | >= 40 mV | 60.9 / 118.6 / 46.7 least over 21 runs each | met |

The slow_cold whole-circuit, timing and sequence runs have no CK because gb_osc does not start at
ss, 0 C, 0.38 V (`doc/design-notes.md`, gb_osc). At fast_hot the whole circuit calibrates four
times in a 100 nA run and settles 57-60 mV under 0.90 V, and the no-load run had not settled when
it met its 60-minute limit. The crossings beyond the three corners were run once outside CI and
are in `runs/crossings/README.md`.

### Run cost

| Run | CPU s a CK period | Note |
|---|---|---|
| top, typical, 0 nA | 27.4 | 80 periods |
| top, typical, 100 nA | 25.1 | 114 periods |
| top, fast_hot, 100 nA, 0.50 V | 19.8 | 135 periods |
| top, fast_hot, 100 nA, 0.45 V | 13.2 | 183 periods |
| top, fast_hot, 0 nA | no value | stopped by the bench's 60-minute limit after 184 periods |
| top, slow_cold (three runs) | no value | no CK; each ran to the deck's 1 ms end in about 2,080 s (DR-11) |

These were measured with other simulations sharing the 8 cores, so they are above the 4 CPU s a
period that DR-20 asks for on an idle core. The whole of `.ci/run` took 5,473 s, three times the
30-minute aim; the slow_cold runs that wait out 1 ms with no clock, and the fast_hot runs that
recalibrate, take most of it.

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
runs the start-up from zero at each corner (DR-5, DR-8; `benches/recorded.toml`) and writes its
log under `runs/`.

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
