# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the supply and temperature ranges at each process corner and with the passives opposite to the transistors, by `make crossings` (benches/crossings.toml) on 2026-12-23. Every figure is from the schematic, with junction areas and estimated wire loads. The corners named ss_cold, ff_hot and tt are the specification's own.

| Corner | Process | Supply | Temperature | Passives | Bias error | OTA loop margin, worst | vcm error | Filter f0 error | Filter Q error | Scan read-back errors |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical | 0.0001 % | 67.9 deg | -0.29 mV | 0.59 % | 9.9 % | 0 |
| ss_cold | ss | 1.62 V | 0 C | high | 0.00001 % | 70.0 deg | -1.32 mV | 0.51 % | 8.7 % | 0 |
| ff_hot | ff | 1.98 V | 70 C | low | 0.0003 % | 63.3 deg | 0.80 mV | 0.59 % | 11.7 % | 0 |
| ss_cold_high | ss | 1.98 V | 0 C | high | 0.00001 % | 71.7 deg | -0.08 mV | 0.59 % | 9.1 % | 0 |
| ss_hot_low | ss | 1.62 V | 70 C | high | 0.003 % | 74.3 deg | -0.41 mV | 0.62 % | 9.1 % | 0 |
| ss_hot_high | ss | 1.98 V | 70 C | high | 0.00004 % | 72.3 deg | 0.75 mV | 0.60 % | 9.2 % | 0 |
| ff_hot_low | ff | 1.62 V | 70 C | low | 0.0001 % | 63.8 deg | -0.35 mV | 0.40 % | 12.7 % | 0 |
| ff_cold_low | ff | 1.62 V | 0 C | low | 0.0003 % | 63.7 deg | -1.27 mV | 0.80 % | 12.4 % | 0 |
| ff_cold_high | ff | 1.98 V | 0 C | low | 0.0002 % | 62.4 deg | -0.02 mV | not measured | not measured | 0 |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low | 0.00004 % | 64.9 deg | -1.44 mV | 0.62 % | 11.4 % | 0 |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high | 0.005 % | 71.0 deg | 0.92 mV | 0.53 % | 8.7 % | 0 |

The OTA bench met its own figures at every crossing (DC gain 73.4 dB and unity-gain frequency 1.0 MHz at worst). At ff_cold_high the filter rang for about 1.1 ms after release, and then the sequencer dropped run with no start or rst_n edge, so the filter went back to reset and the extractor found too few lobes. The cause is not found, and the case is listed as crossing_ff_cold_high in signoff/pending.

`make filter-step` runs the filter bench at tt with half the solver step (0.25 us). On 2026-12-23 it read the word back with no error and gave an f0 error of 0.64 % and a Q error of 9.2 %, against 0.59 % and 9.9 % at the 0.5 us step.
