# The model on long multitone records

Written by `model/long_record.py` (`make model-record`); do not edit by hand. Every figure here is from the **model** (model/nf_filter.sv) in the simulator named, or, in the last table, from its fitted sections evaluated as continuous-time biquads; none is from a transistor run.

- Run: 2026-12-23 17:18 UTC on vm (8 cores), Icarus Verilog and Verilator as installed.
- Parameters: `build/signoff/newel_follower.sim.model/spec/model/tt/nf_filter_params.svh`, from corner tt (1.2 V, 27 C), trim code 7 searched at 1.2 V / 27 C and held; transistors' .ac, nf_bq3 extracted, the other blocks schematic; step 1 ns.
- The model bench of that run: the bench FAILED and printed no fc_err_pct: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in dB/dec, -40 +- 2 wanted): nf_bq1 BW20=0 -3.9, nf_bq2 BW20=0 +8.5, nf_bq3 BW20=0 -59.4, nf_bq1 BW20=1 +10.5, nf_bq2 BW20=1 +3.6, nf_bq3 BW20=1 -32.2; icarus, 10 MHz mode: the model would read fc 10.4259 MHz, +4.669 % (no figure: a cell is not all-pole); icarus, 20 MHz mode: the model would read fc 21.4997 MHz, +8.169 % (no figure: a cell is not all-pole); verilator, 10 MHz mode: the model would read fc 10.4259 MHz, +4.669 % (no figure: a cell is not all-pole); verilator, 20 MHz mode: the model would read fc 21.4997 MHz, +8.169 % (no figure: a cell is not all-pole).
- Records: an 802.11ax-like comb every 78.125 kHz, 122 tones to 9.53 MHz (10 MHz mode) or 244 to 19.06 MHz (20 MHz mode), 2 mV each, plus a 100 mV blocker at twice the nominal cut-off (20 or 40 MHz); 10 us to settle, then 20 comb periods (256 us) in the window. Tone gains from the window's DFT (nf/multitone.py).
- Ripple: peak to peak of the comb's tone gains (every tone lies below 0.96 of the nominal cut-off). Attenuation: the lowest comb tone's gain minus the blocker's.

| mode | simulator | samples | build (s) | run (s) | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|---|---|---|---|
| 10 MHz | icarus | 266000 | 0.02 | 3.08 | 4.618 | 44.71 |
| 20 MHz | icarus | 266000 | 0.02 | 4.87 | 7.210 | 42.14 |
| 10 MHz | verilator | 266000 | 0.13 | 0.49 | 4.618 | 44.71 |
| 20 MHz | verilator | 266000 | 0.13 | 0.44 | 7.210 | 42.14 |

Largest difference between the two simulators' output records: 10 MHz mode 0 V, 20 MHz mode 0 V.

The fitted sections' product, evaluated at the same tones (what the discrete model should give):

| mode | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|
| 10 MHz | 4.619 | 44.65 |
| 20 MHz | 7.215 | 41.90 |

The **transistors** in the same bench run (its .ac of the whole filter, `model_ac0_h.txt` and `model_ac1_h.txt` beside the parameter file, interpolated at the same tones; the model's parameters were fitted to this run):

| mode | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|
| 10 MHz | 2.495 | 54.08 |
| 20 MHz | 2.043 | 47.97 |
