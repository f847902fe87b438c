# The model on long multitone records

Written by `model/long_record.py` (`make model-record`); do not edit by hand. Every figure here is from the **model** (model/nf_filter.sv) in the simulator named, or, in the last table, from its fitted sections evaluated as continuous-time biquads; none is from a transistor run.

- Run: 2026-12-23 19:50 UTC on vm (8 cores), Icarus Verilog and Verilator as installed.
- Parameters: `build/signoff/newel_follower.sim.model/spec/model/tt/nf_filter_params.svh`, from corner tt (1.2 V, 27 C), trim code 6 searched at 1.2 V / 27 C and held; transistors' .ac, nf_bq3 extracted, the other blocks schematic; step 1 ns.
- The model bench of that run: the bench FAILED and printed no fc_err_pct: bench model failed: not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in dB/dec, -40 +- 2 wanted): nf_bq1 BW20=0 -31.6, nf_bq2 BW20=0 -31.0, nf_bq3 BW20=0 -57.5, nf_bq1 BW20=1 -27.0, nf_bq2 BW20=1 -16.3, nf_bq3 BW20=1 -31.3; icarus, 10 MHz mode: the model would read fc 10.0444 MHz, +0.968 % (no figure: a cell is not all-pole); icarus, 20 MHz mode: the model would read fc 20.0459 MHz, +1.329 % (no figure: a cell is not all-pole); verilator, 10 MHz mode: the model would read fc 10.0444 MHz, +0.968 % (no figure: a cell is not all-pole); verilator, 20 MHz mode: the model would read fc 20.0459 MHz, +1.329 % (no figure: a cell is not all-pole).
- Records: an 802.11ax-like comb every 78.125 kHz, 122 tones to 9.53 MHz (10 MHz mode) or 244 to 19.06 MHz (20 MHz mode), 2 mV each, plus a 100 mV blocker at twice the nominal cut-off (20 or 40 MHz); 10 us to settle, then 20 comb periods (256 us) in the window. Tone gains from the window's DFT (nf/multitone.py).
- Ripple: peak to peak of the comb's tone gains (every tone lies below 0.96 of the nominal cut-off). Attenuation: the lowest comb tone's gain minus the blocker's.

| mode | simulator | samples | build (s) | run (s) | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|---|---|---|---|
| 10 MHz | icarus | 266000 | 0.02 | 3.90 | 0.514 | 55.47 |
| 20 MHz | icarus | 266000 | 0.02 | 5.00 | 0.572 | 55.74 |
| 10 MHz | verilator | 266000 | 11.84 | 0.76 | 0.514 | 55.47 |
| 20 MHz | verilator | 266000 | 11.84 | 0.48 | 0.572 | 55.74 |

Largest difference between the two simulators' output records: 10 MHz mode 0 V, 20 MHz mode 0 V.

The fitted sections' product, evaluated at the same tones (what the discrete model should give):

| mode | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|
| 10 MHz | 0.511 | 55.40 |
| 20 MHz | 0.547 | 55.47 |

The **transistors** in the same bench run (its .ac of the whole filter, `model_ac0_h.txt` and `model_ac1_h.txt` beside the parameter file, interpolated at the same tones; the model's parameters were fitted to this run):

| mode | ripple (dB) | attenuation at 2 fc (dB) |
|---|---|---|
| 10 MHz | 1.186 | 56.00 |
| 20 MHz | 1.590 | 56.38 |
