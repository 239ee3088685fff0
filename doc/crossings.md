# Crossings

Each block's shortest bench was run outside CI at the crossings of the supply and temperature ranges at each process corner, and with the passives opposite to the transistors, from benches/crossings.toml on 2026-12-23, with both f0 banks simulated from the drawn bank as Magic extracts it and every other block from its schematic. The bias, OTA loop and vcm benches ran as `signoff sim benches/crossings.toml BENCH`, and the filter bench at the eight crossings as `signoff sim benches/crossings.toml filter --corner NAME`, one run a corner side by side. The rows for tt, ss_cold and ff_hot are the CI run's for the filter and the same runs' for the other benches. `make crossings` runs the same benches at every corner one bench after another.

| Corner | Process | Supply | Temperature | Passives | Bias error | OTA loop margin, worst | vcm error | Filter f0 error | Filter Q error | Scan read-back errors |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical | 0.0004 % | 67.5 deg | -0.37 mV | 0.02 % | 0.5 % | 0 |
| ss_cold | ss | 1.62 V | 0 C | high | 0.0001 % | 68.4 deg | -1.41 mV | 0.89 % | 1.1 % | 0 |
| ff_hot | ff | 1.98 V | 70 C | low | 0.0001 % | 63.0 deg | 0.74 mV | 0.67 % | 1.8 % | 0 |
| ss_cold_high | ss | 1.98 V | 0 C | high | 0.00001 % | 71.3 deg | -0.17 mV | 0.80 % | 5.5 % | 0 |
| ss_hot_low | ss | 1.62 V | 70 C | high | 0.003 % | 73.8 deg | -0.50 mV | 0.82 % | 0.8 % | 0 |
| ss_hot_high | ss | 1.98 V | 70 C | high | 0.00004 % | 72.0 deg | 0.66 mV | 0.83 % | 0.1 % | 0 |
| ff_hot_low | ff | 1.62 V | 70 C | low | 0.0001 % | 63.5 deg | -0.42 mV | 1.14 % | 3.4 % | 0 |
| ff_cold_low | ff | 1.62 V | 0 C | low | 0.0002 % | 63.4 deg | -1.33 mV | 1.15 % | 0.1 % | 0 |
| ff_cold_high | ff | 1.98 V | 0 C | low | 0.0002 % | 62.0 deg | -0.08 mV | 1.14 % | 0.5 % | 0 |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low | 0.00004 % | 63.3 deg | -1.53 mV | 1.09 % | 0.2 % | 0 |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high | 0.005 % | 70.6 deg | 0.8 mV | 1.07 % | 0.8 % | 0 |

Every filter run rang and was measured, and every figure meets the rows of the specification. The vcm error is the vcm bench's, taken apart from the filter.

Before the bank was drawn, the same crossings on the schematic met every row but one. At ff_cold_high the filter then rang for about 1.1 ms after release, and the sequencer dropped run with no start or rst_n edge, so the filter went back to reset and gave no f0 or Q. With the drawn bank the same crossing rang to the end of the record. The cause of the earlier drop is not found, so it stays listed as crossing_ff_cold_high in signoff/pending.

`make filter-step` runs the filter bench at tt with half the solver step (0.25 us). On 2026-12-23, before the bank was drawn, it read the word back with no error and gave an f0 error of 0.64 % and a Q error of 9.2 %, against 0.59 % and 9.9 % at the 0.5 us step. It was not rerun with the drawn bank.
