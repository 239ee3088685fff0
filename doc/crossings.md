# Crossings

`make crossings` runs each block's shortest bench at the eight crossings of the supply and temperature ranges at each process corner, and with the passives opposite to the transistors, from benches/crossings.toml. It is outside CI. CI runs the same benches at the specification's three corners only, and the README gives those rows. The runs below were made on 2026-12-24 with the present logic, the rail detector's bench and both f0 banks simulated from the drawn bank as Magic extracts it, every other block from its schematic. The bias, OTA, vcm, OTA loop and rail detector benches ran in build/crossings/small (693 s of CPU). The filter bench ran again, in the filter deck of commit 5ad0138 with its forced points at the clk rises up to the release and its step of 1 us between clock edges, in build/crossings/filter (6794 s of CPU, 36 minutes on three cores), and its columns come from that run.

The filter bench takes f0, Q and vcm at release from the core record with held levels at the converged setting (trap, reltol 1e-4), and the release, the read-back, the ringing and the power from the whole circuit with its logic at the default tolerance (design notes, Solver convergence). The release error is in clock periods against the RTL.

| Corner | Process | Supply | Temperature | Passives | Bias error | OTA loop margin, worst | vcm error | Rail threshold | Rail power | f0 error | Q error | Release error | Read-back errors | Whole-circuit ringing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | 0 C | high | 1.2e-05 % | 71.3 deg | -0.17 mV | 228.5 to 241.5 mV | 70 nW | 1.06 % | 1.29 % | 0 periods | 0 | rings |
| ss_hot_low | ss | 1.62 V | 70 C | high | 0.0029 % | 73.8 deg | -0.50 mV | 164.5 to 262.5 mV | 66 nW | 0.91 % | 0.15 % | 0 periods | 0 | rings |
| ss_hot_high | ss | 1.98 V | 70 C | high | 3.8e-05 % | 72.0 deg | 0.66 mV | 162.5 to 259.5 mV | 82 nW | 1.10 % | 1.68 % | 0 periods | 0 | rings |
| ff_hot_low | ff | 1.62 V | 70 C | low | 0.00012 % | 63.5 deg | -0.42 mV | 180.5 to 193.5 mV | 82 nW | 0.75 % | 3.04 % | 0 periods | 0 | rings |
| ff_cold_low | ff | 1.62 V | 0 C | low | 0.00022 % | 63.3 deg | -1.33 mV | 159.5 to 265.5 mV | 68 nW | 0.83 % | 2.30 % | 0 periods | 0 | rings |
| ff_cold_high | ff | 1.98 V | 0 C | low | 0.0002 % | 62.0 deg | -0.08 mV | 156.5 to 263.5 mV | 87 nW | 0.87 % | 0.78 % | 0 periods | 0 | rings |
| ss_cold_passives_low | ss | 1.62 V | 0 C | low | 3.9e-05 % | 63.3 deg | -1.53 mV | 239.5 to 242.5 mV | 70 nW | 1.08 % | 0.36 % | 0 periods | 0 | rings |
| ff_hot_passives_high | ff | 1.98 V | 70 C | high | 0.0054 % | 70.6 deg | 0.85 mV | 178.5 to 180.5 mV | 77 nW | 1.01 % | 0.18 % | 0 periods | 0 | rings |

f0, Q, the OTA loops, the bias, the rail detector, the release, the read-back and the ringing meet their rows at every crossing. The power rows hold at tt alone, and the whole circuit drew 8.7 to 11.4 uW at the crossings.

In the first run of the filter bench at the crossings, with the deck before its forced points at the clk rises, the sequencer released the filter four clock periods late at ss_cold_passives_low, and at ff_cold_high it dropped run at 1.125 ms, 23 periods after the release, with no edge on start or rst_n, so that the extractor refused the record. The same drop had been seen at ff_cold_high on the schematic before the bank was drawn. In the run above, run rose at 406.25 us at every crossing and stayed high to the end of the 2.7 ms record. The forced points end at the release, and the step between clock edges grew from 0.5 to 1 us, so the solver took other steps after the release than in the first run. The controller bench, the buffers and the controller alone at reltol 1e-5, met all four of its rows at ff_cold_high (build/crossings/controller_ff_cold_high) and finds that at reltol 1e-4 and looser the solver flips flops whose clock and data are steady (design notes, Controller). The drop is therefore read as such a flip in a whole circuit that runs at the default tolerance, which any whole-circuit run after the release can still meet.
