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
| wake | vwake (V) | **0.490** | 0.356 rising, no fall | 0.270 | 0.314 | - | - | 0.22-0.37 |
| wake | hyst_mv | 134.9 | no value | **24.2** | **31.2** | - | - | >= 40 |
| wake | wake_lo_mv at 0.20 V | 0.04 | no value | 22.9 | **137.2** | - | - | near 0 |
| lvl | delay_ns | 88.5 | 4.9 | 15.7 | 3.5 | 55.5 | 3.0 | <= 330 |
| lvl | edge_ns | **7.86** | 0.90 | 4.76 | 0.79 | 3.63 | 0.78 | <= 5 |
| lvl | qrail_fc | 12.1 | 14.7 | 12.9 | 24.5 | 12.6 | 20.7 | <= 30 |
| rstup | t_fall_us | 5.65 | 3.12 | 6.40 | 8.36 | 6.53 | 2.24 | <= 10 |
| rstup | released | yes | yes | yes | yes | yes | yes | yes |
| divider | tap_err_mv | 0.000 | 0.000 | 0.000 | 0.000 | - | - | +-3 |
| divider | idiv_na | 0.003 | 0.37 | 2.98 | **41.2** | - | - | budget <= 30 |
| por | railok rise / fall (V) | - | - | - | - | 0.867 / 0.780 | 0.713 / 0.636 | rise 0.70-0.88 |
| por | ovp rise / fall (V) | - | - | - | - | 1.047 / **0.799** | 1.017 / 0.996 | rise 0.98-1.10 |
| por | railok_fall_delay_us | - | - | - | - | 4.38 | 5.61 | <= 10 |
| stage | ron_c_pct | - | - | - | - | 1.02 | 1.78 | <= 10 |
| stage | qrev_fc | - | - | - | - | -0.9 | 29.9 | reported |

Bold marks a miss. gb_osc's crossings are in `doc/design-notes.md` (gb_osc section).

What the misses mean:
- gb_wake at sf, 0 C wakes only at 0.49 V, above the 0.38 V input, so the macro would never
  wake there. An open-loop DC sweep of the comparator (its output held at VIN/2) shows why:
  the mirror (pfet_01v8_lvt 2/8) is too weak at sf to keep the gate-T2 stack M1 in saturation,
  its drain sits 1-5 mV above ground, and the trip then compares a PMOS current with an NMOS one
  instead of two NMOS currents. A mirror 16/1 puts the trip at 0.25 V at sf, 0 C but below 0.2 V
  at tt and fs, so the unit ratio must grow with it.
- gb_wake at sf, 70 C does not fall asleep on the falling ramp, and at fs its hysteresis is under
  40 mV and, at 70 C, WAKE sits at 137 mV while asleep at 0.20 V.
- gb_lvl's output edge at sf, 0 C is 7.9 ns against 5 ns.
- gb_div draws 41 nA at fs, 70 C, over its 30 nA budget (no row holds it).
- gb_por's OVP falls only at 0.80 V at ss, 0.50 V, 0 C, so a trip would hold the pump until VOUT
  is under the window.
