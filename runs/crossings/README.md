# Crossings of the first-landing blocks

Each block's shortest bench, run once outside CI on the schematic with nominal devices
(`--samples 0`), at the crossings that the specification's ranges allow beyond the three locked
corners. The mixed process corners are defined in `benches/crossings.toml` (sf and fs, each at
0.38 V and 0 C and at 0.50 V and 70 C); ss at 0.50 V and 0 C and ff at 0.38 V and 70 C are the
locked slow_cold and fast_hot corners with `--at vdd=...`. The wake, divider and comparator
benches ramp or set their own supply, so their voltage crossings are their locked corners and
were not run again. The logs are the `*.txt` files beside this one, one a run:

    signoff sim -j 1 benches/crossings.toml BENCH --corner CORNER --samples 0 [--at vdd=V]

| Bench | Figure | sf 0.38 V 0 C | sf 0.50 V 70 C | fs 0.38 V 0 C | fs 0.50 V 70 C | ss 0.50 V 0 C | ff 0.38 V 70 C | Limit |
|---|---|---|---|---|---|---|---|---|
| wake | vwake (V) | 0.247 | 0.313 | 0.263 | 0.310 | - | - | 0.22-0.37 |
| wake | hyst_mv | 68.7 | 65.4 | 132.2 | 68.7 | - | - | >= 40 |
| wake | wake_lo_mv at 0.20 V | 1.0 | 3.3 | 2.2 | 3.8 | - | - | near 0 |
| wake | t_wake_us | **563** | 7.3 | **124** | 5.0 | - | - | <= 20 |
| lvl | delay_ns | 105.9 | 5.7 | 16.7 | 3.4 | 63.9 | 3.3 | <= 330 |
| lvl | edge_ns | **5.13** | 0.77 | 1.90 | 0.71 | 2.84 | 0.73 | <= 5 |
| lvl | qrail_fc | 14.9 | 17.9 | 15.8 | 29.8 | 15.5 | 29.0 | <= 30 |
| rstup | t_fall_us | 5.65 | 3.12 | 6.40 | 8.36 | 6.53 | 2.24 | <= 10 |
| rstup | released | yes | yes | yes | yes | yes | yes | yes |
| divider | tap_err_mv | 0.000 | 0.000 | 0.000 | 0.000 | - | - | +-3 |
| divider | idiv_na | 0.002 | 0.24 | 1.88 | 23.9 | - | - | budget <= 30 |
| por | railok rise / fall (V) | 0.846 / 0.764 | no value | 0.851 / 0.776 | **0.696** / 0.612 | 0.866 / 0.779 | 0.713 / 0.636 | rise 0.70-0.88 |
| por | ovp rise / fall (V) | **1.15** / 1.128 | **none** | 0.980 / 0.846 | **0.909** / 0.881 | 1.056 / 0.967 | 1.035 / 1.026 | rise 0.98-1.10 |
| por | railok_fall_delay_us | 7.61 | no value | 1.59 | 7.95 | 5.01 | 7.03 | <= 10 |
| por | iq_na | 0.48 | no value | 4.23 | **14.3** | 2.06 | 9.55 | <= 10 |
| por_start | ovp / railok / rstv low (% of VIN) | 2.15 / 1.68 / 0.0001 | no value | 3.04 / 2.30 / 0.28 | 0.55 / 0.46 / 0.10 | 4.28 / 3.48 / 0.0000 | 0.085 / 0.080 / 0.083 | <= 10 |
| por_start | ovp rise from an empty rail (V) | **1.102** | **none** | **0.969** | **0.903** | 1.003 | 1.035 | 0.98-1.10 |
| stage | ron_c_pct | - | - | - | - | 1.00 | 1.43 | <= 10 |
| stage | qrev_fc | - | - | - | - | -3.2 | 5.4 | reported |
| osc | t_start_us | **none** | 16.4 | **none** | 9.14 | 40.9 | 12.7 | <= 300 |
| osc | f_khz | **190** (CK under 0.1 mV) | 607 | **none** | 780 | 498 | 723 | 300-1500 |
| osc | ck_min_pulse (T) | **none** | **0.332** | **none** | 0.418 | **0.347** | 0.424 | >= 0.4 |
| osc | iawake_na | 46.5 | 237.5 | 5.2 | 512.4 | 163.8 | 267.4 | reported |

Bold marks a miss. The osc rows are from the gb_osc that releases on its kick node
(`doc/design-notes.md`, "The release at ss, 0.50 V, 0 C"): at sf and fs, 0.38 V, 0 C it gives no
usable clock (at sf the first P1 edge comes at 175 us and CK does not swing; at fs the first CK
edge comes at 189 us and CK reaches 0.03 V), the same failure as the cell before it, which also
gave no CK at sf, 0.50 V, 70 C and at ss, 0.50 V, 0 C. The osc bench holds EN high from 1 us, so
these rows say nothing of the asleep state.

The wake, lvl and divider rows are from the cells of commits 4d4fdda (gb_wake), f3c0eb5 (gb_lvl)
and ee3ed4b (gb_div), the por and por_start rows from the gb_por that reads a dead rail as low,
the osc rows from the gb_osc that releases on its kick node;
the stage rows from the gb_stage with its PMOS gates on coupled nodes of their own (1.02 / 1.78 %
and -0.9 / 29.9 fC before), and the rstup rows are the first run's, since that cell has not changed.
`benches/crossings.toml` judges the wake threshold, hysteresis and delay after light and the
divider's current at the mixed corners as rows of its own.
The wake bench sets the light step to the corner's own input voltage, so t_wake_us at sf and fs,
0.38 V, 0 C is a step to 0.38 V; at ss, 0.50 V, 0 C and ff, 0.38 V, 70 C it was not run.

What the first run found, and what was done:
- gb_wake woke only at 0.49 V at sf, 0 C, kept 24 and 31 mV of hysteresis at fs and sat at 137 mV
  while asleep at fs, 70 C. Its PMOS mirror could not serve both ends of the lvt PMOS spread, so
  the comparator is now NMOS only, and its output stage two pairs of one device type each
  (doc/design-notes.md, gb_wake).
- gb_lvl's output edge at sf, 0 C was 7.86 ns. Wider pull-ups bring it to 5.13 ns, still over 5
  ns after three attempts, because the rail-charge row at fs and ff, 70 C pays for every um of
  pull-up in leakage.
- gb_wake, with its comparator's pull-down gate on VIN since the light-step delay was added,
  meets its threshold and hysteresis rows at sf and fs but takes 563 and 124 us after light at sf
  and fs, 0.38 V, 0 C (and 647 us at slow_cold) against 20 us: its comparator runs on picoamps
  at 0 C (doc/design-notes.md, gb_wake).
- gb_div drew 41.2 nA at fs, 70 C. Each diode is now two devices in series: 23.9 nA.
- gb_por's OVP fell only at 0.80 V at ss, 0.50 V, 0 C. A stronger OVP sense makes it fall at
  0.936 V, inside the regulation window.
- gb_por was run at sf and fs here for the first time. Its OVP sense sets an hvt PMOS against an
  nfet, so its threshold spreads across the mixed corners: OVP rises at 0.909 V at fs, 0.50 V,
  70 C, at the ramp's top (1.15 V) at sf, 0.38 V, 0 C and not at all at sf, 0.50 V, 70 C (both
  runs there are void, since their measures need an OVP rise), and at fs, 70 C RAILOK rises at
  0.696 V and the block takes 14.3 nA. The cell before the dead-rail change gave the same at
  fs, 70 C (0.908 V, 0.696 V, 14.3 nA) and 1.128 V at sf, 0 C. Not mended yet. From an empty
  rail, OVP, RAILOK and RSTV stay under 5 % of VIN at every crossing run; at sf, 0.50 V, 70 C
  this was read from a hand run of the same deck, RAILOK at most 0.1 % of VIN below 0.70 V of
  VOUT.
