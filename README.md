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

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the project's benches at the specification's corners, holds each figure to the locked
rows (`signoff/gemboost.limits.toml`, an equal copy of the locked file), and ends with one verdict
line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which `make test` prints.

## Two commands on a fresh machine

    make main     # the whole circuit on transistors at typical, 100 nA load, printing its figures
    make test     # the project's own tests, signoff run on each configuration, the pending list

`.ci/run` installs what is missing and calls `make test`.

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
| `docs/` | design notes (failures met, attempts at missed limits) and the design-review table |

The top level is hand-written SPICE for now: it is nine instances and the wire-load estimates,
and an xschem sheet of it comes with the drawn blocks.
