# nikgic

nikgic is a programmable switched-capacitor biquad for a wearable chip that records heart and lung sounds. It is Antoniou's generalized immittance converter (GIC) with two weak-inversion Miller OTAs, every resistor a bilinear switched capacitor clocked at 32 kHz, two 4-bit banks that set f0 from 2 kHz down to 133 Hz, a 3-bit Q element (Q from 8 down to 1), and transmission-gate routing for lowpass, highpass, bandpass and notch. It runs from 1.8 V in SKY130. A scan register sets the filter, and a sequencer lets a production tester record a step response on an analog test bus. Circuits are hand-written SPICE on the kit's devices, the logic is SystemVerilog synthesised onto sky130_fd_sc_hd, and the f0 and Q extractor is Python.

```
                +------------------------------------------------------------+
 vin ---------->| input selector                                             |
                |      |                                                     |
                |      v        GIC core                                     |
                |   a --Y1-- vA --Y3 (bank 1)-- b --Y4-- vB --Y2-- c         |
                |   bank 2, G3, G4, Q halves, Cn, dummy load on c            |
                |   OTA A (a+, b-) drives vA, OTA B (b+, c-) drives vB       |
                |      |                                                     |
                |      +--> vout selector (vA in lowpass, else vB) ---------------> vout
                |                                                            |
 clk -------buf-+--> clockgen --> p1 p1b p2 p2b to every switch              |
 rst_n, start,  |                                                            |
 scan_clk,  buf-+--> controller: scan register, decoder, sequencer ---------------> scan_out
 scan_in,       |      switch levels, run and reset to the core              |
 scan_load      |                                                            |
                |   bias (beta multiplier) --> OTA A, OTA B, vcm buffer      |
                |   vcm (vdd/2, 20 pF)                                       |
                |   test bus: vout, vA, vB, vcm, monitor --> 200 kohm ------------> testbus
                +------------------------------------------------------------+
```

## Results

Figures from the CI run of commit ba5c869 (`signoff run` on signoff/nikgic.toml and signoff/f0bank.toml in `.ci/run`, 2026-12-24), with both f0 banks simulated from the drawn bank as Magic extracts it (capacitance only), every other block from its schematic (junction areas and estimated wire loads), and the synthesised logic as kit transistors. The kit's standard-cell netlists carry no junction areas, so the logic is simulated without them. The filter bench runs two records side by side. f0, Q, vcm at release and the half-rate content come from the core with the control levels held at the converged setting (trap, reltol 1e-4), since at the default tolerance f0 moved by 0.67 % and Q by 7.7 % with the solver's step and method (design notes, Solver convergence). The release, the scan read-back, the ringing and the power come from the whole circuit with its logic at the default tolerance, with forced time points at the scan edges and at the clk rises up to the release, with a 0.1 V step released by the sequencer at f0 code 1, bandpass, Q code 1. The datasheet (doc/datasheet.md) gives every row at every corner with its margin and source.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 error, code 1, bandpass, Q = 4 | 2 % at tt, 3 % at corners | 0.24 % | 0.90 % | 0.92 % | met, core record, extracted bank |
| Q error at Q = 4 | 15 % | 2.07 % | 1.18 % | 1.42 % | met, core record, extracted bank |
| release against the RTL, whole circuit | 0 periods | 0 | 0 | 0 | met, whole circuit |
| whole circuit rings at f0 and Q | 0 refused | 0 | 0 | 0 | met, whole circuit |
| OTA phase margin, 40 cases a corner | 55 deg | 67.5 deg | 68.4 deg | 63.0 deg | met, extracted bank |
| vcm follower margin, 20 cases a corner | 55 deg | 88.5 deg | 88.7 deg | 88.3 deg | met, extracted bank |
| bias error 300 us into a 100 us ramp | 5 % | 0.0004 % | 0.0001 % | 0.0001 % | met |
| total power, clock running | 20 uW at tt | 9.68 uW | | | met, whole circuit |
| total power, stretch | 10 uW at tt | 9.68 uW | | | met, whole circuit |
| input noise, 100 Hz to 2 kHz, lowpass, Q = 1 | 150 uVrms | 71.8 uV | 63.9 uV | 82.3 uV | met, model estimate |
| THD at 500 mVpp, lowpass, stretch | -60 dB | -106 dB | -102 dB | -109 dB | met, model of the OTAs only |
| model against transistors, code-1 f0 | 1 % | 0.24 % | 0.08 % | 0.15 % | met, model and core record |
| f0 spread, one sigma, 20 seeds | 1 % | 0.045 % | | | met, model |
| f0 error with three sigma of mismatch | 3 % | 1.06 % | | | met |
| f0 error, lowpass, highpass, notch, bandpass at Q code 7 | 2 % at tt | 0.55 % | | | met, extracted bank |
| Q error in the same four settings | 15 % at tt | 1.71 % | | | met, extracted bank |
| settled level in the same four settings | 5 % at tt | 1.27 % | | | met, extracted bank |
| vcm at release | 3 mV | -0.44 mV | -1.63 mV | 0.85 mV | met, core record |
| half-rate content of vB | 2 mV | 0.36 mV | 0.37 mV | 0.35 mV | met, core record |
| stray on a, code 1 | 15 fF at tt | 89.1 fF | | | missed, extracted bank |
| stray on b less stray on c, code 1 | 5 fF at tt | 0.5 fF | | | met, extracted bank |
| notch depth, deepest point | 30 dB at tt | 28.3 dB | | | missed, extracted bank |
| notch frequency against f0 | 2 % at tt | 7.3 % | | | missed, extracted bank |
| rail detector threshold from its rail | 100 to 350 mV | | | | met, 180 to 244 mV over the corners |
| rail detector power | 100 nW at tt | 74 nW | | | met |
| recovery from the latched state, bandpass | 1375 us | 1341 us | 1340 us | no latch | missed at ff_hot, whole circuit with RTL controller |
| recovery in notch, highpass, lowpass | 1375 us at tt | 1341 us | | | met, whole circuit with RTL controller |
| controller on transistors, release, load reset, trip, read-back | 0 periods, 0 bits | 0 | 0 | 0 | met, reltol 1e-5 |
| logic bench failures, reset unknowns | 0 | 0, 0 | | | met, RTL, netlist and routed netlist |
| logic flow violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 3.90 ns, 0.153 ns | | | met, routed layout |
| bank ratio error, codes 2 to 15 against code 1 | 0.2 % | 0.03 % | | | met, extracted bank alone |

The filter bench also reads the loaded scan word back through scan_out at every corner and fails on any wrong bit, and the controller bench reads it back at every corner at reltol 1e-5. Without forced time points at the clk rises the whole circuit released four clock periods late at ss_cold, because the solver flipped a flop of the sequencer at the default tolerance. The filter bench now forces points after each clk rise up to the release, and the controller bench, which runs the same logic at reltol 1e-5, put every edge on the RTL's clock edge at every corner (design notes, Scan register in the solver and Controller). The latched bench runs the controller's RTL in d_cosim, driving the switch gates through ideal bridges with 1 ns edges, with the rest of the whole circuit on transistors at the default tolerance, where its recovery lay within 0.15 us of reltol 1e-4 and 1e-5 at tt. In the CI run it gave 1340.7 us at tt, 1340.0 us at ss_cold and 1338.5 to 1340.8 us in the other topologies at tt (design notes, Latched bench). At ff_hot no latch holds, since off pfets leak about 0.5 uA into b. The power at ss_cold and ff_hot is for reference only, since the limit holds at tt. The mismatch row runs at tt, where signoff seeds its samples. The bank row comes from signoff/f0bank.toml, which also passes the kit's DRC in KLayout and Magic's full rules, LVS and extraction of the drawn bank. The f0unit cell count is sized on Magic's extraction, which gives each unit cell about 2.9 fF more than its MIM model (doc/design_notes.md, Drawn f0 bank).

The model (nikgic/model.py) is the charge balance of every clock phase over the core's capacitors, with its one-period map. Every parameter comes from block simulations that the model bench makes at the same corner at the converged setting, and its noise figure is an estimate from kT/C and the OTA and vcm densities of .noise. The model's tester table in the datasheet comes from the model bench at tt in the CI run of commit ba5c869.

Each block's shortest bench, the rail detector and the filter bench were also run at eight crossings of process, supply, temperature and passives on 2026-12-24 with the present logic (doc/crossings.md, `make crossings`). f0 and Q met their rows at every crossing (1.10 % and 3.0 % at worst), and the worst OTA margin was 62.0 deg. The filter bench ran again at the crossings in the deck of commit 5ad0138, and the whole circuit released on time, read its word back and rang at every crossing. In the first run, before the forced points at the clk rises, it had released four periods late at ss_cold_passives_low and dropped run 23 periods after the release at ff_cold_high, which doc/crossings.md reads as flops flipped by the solver at the default tolerance.

Rows not met and parts not built yet are listed, each with its figure or reason, in signoff/pending.

## Running it

Two commands set up and run the project on a fresh machine with the kit under PDK_ROOT:

```
make filter    # installs the Python packages, synthesises and routes the logic, draws the f0 bank and runs the filter bench at tt; prints f0_hz and q
make test      # installs the Python packages, synthesises and routes the logic and runs the unit tests
```

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys (with read_slang built in), Icarus Verilog for the logic bench and, through ngspice's d_cosim (ivlng), for the latched bench's controller, OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME for the logic flow, Magic for the bank's drawing, KLayout for its picture, and the SKY130 kit. Only its last line SIGNOFF PASS is signed off. `.ci/run` installs the packages, builds from source, runs `make test`, draws the bank, runs `signoff run` on every configuration in signoff/ side by side, and prints signoff/pending. `make logic` synthesises the controller and runs it through the stock flow into build/flow, whose routed netlist the logic bench also simulates. `make convergence` runs the solver ladder of the design notes, `make crossings` the crossing runs of doc/crossings.md, and `make datasheet-plots` remakes the datasheet's plots and code table from the model bench at tt and the agreement bench at every corner.

The CI run of commit ba5c869 on 2026-12-24 in a fresh clone beside ../shared with an empty HOME on an 8-core machine, took 24 min 22 s (1462 s), within the aim of 30 minutes, with exit code 0. It ended SIGNOFF PASS for the bank and SIGNOFF OPEN for the filter, with every failing item on the pending list, and three of the four planted faults of the filter configuration caught (the fourth is listed). scripts/ci_estimate.py reads the run folders of that run. Its 70 jobs took 9252 s, or 10,011 s counting the CPU seconds of the benches that run decks side by side. The three filter runs took 869 to 947 s (933 to 993 CPU seconds), the three controller runs 904 to 977 s, the topologies run 511 s and the six latched runs 119 to 185 s each. Scheduled longest first after 67 s of build and tests, they give 1224 s on 8 cores and 5073 s (85 minutes) on two, within the aim of 90 minutes. The run took longer than its 8-core estimate, 127 s of it in the planted faults, which signoff judges after the rows.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | analog input | signal about vcm |
| vout | analog output | filter output, drives 2 pF |
| testbus | analog output | node chosen by the scan word, through 200 kohm onto a 10 pF pad |
| clk | input | 32 kHz filter clock |
| rst_n | input | asynchronous reset, active low |
| scan_clk, scan_in | input | scan_in shifts in on the rising edge of scan_clk while scan_load is low |
| scan_load | input | a rising edge while scan_clk is low copies the shift register to the shadow register and puts the filter in reset two to three clk periods later, until the next start. A rising edge while scan_clk is high starts a read-back and loads nothing |
| scan_out | output | read-back: a rising edge of scan_clk while scan_load is high captures the status bit and the shadow register, status first on scan_out |
| start | input | a rising edge starts eight clk periods of reset from the third clk edge after it, then releases the input step. The edge sets a flop, so a pulse shorter than a clk period is caught. A second start before the fourth rising clk edge after the first is merged with it (see Scan word) |

Every digital input passes through a two-inverter buffer before it reaches the logic and the clock generator. Inside the IP a rail detector on vA and vB drives four more inputs of the controller (va_high, va_low, vb_high, vb_low). While the filter runs, vA at one rail and vB at the other for more than 32 times the f0 code clk periods (two periods of f0) without a break start the reset sequence as a start does.

## Scan word

The word is shifted in most significant bit first. Bit 13 is the status slot, which the read-back fills and a load ignores. The level of scan_clk when scan_load rises tells a load from a read-back.

| Operation | Pins |
|---|---|
| shift | fourteen rising edges of scan_clk with scan_load low, bit 13 first |
| load | scan_load rises while scan_clk is low, then falls |
| read-back | scan_load rises while scan_clk is high, the next rising edge of scan_clk captures, scan_load falls while scan_clk is still high, and thirteen more edges shift bits 12 to 0 out on scan_out |
| load and read-back | scan_load rises while scan_clk is low, and the next rising edge of scan_clk captures the word just loaded |

A read-back never changes the loaded word. scan_load must fall while scan_clk is high after the capturing edge. If it falls before that edge nothing is captured, and scan_out shifts out the last word shifted in. If it falls while scan_clk is low, the latch that chose the read-back reopens onto an enabled load gate, a race that can load the shift register and return the filter to reset. The rule is read from the RTL, and Icarus does not show the race.

A second start is merged with the first if it rises before the fourth rising clk edge after the first start, because the start flop stays set until the second edge and is held clear from the second edge to the fourth. A start from the fourth edge on restarts the reset sequence from the third edge after itself. The window is therefore three to four clk periods long, with the first start's phase against clk. A second load merges in the same way.

The logic_bench bench checks every field, the read-back, the sequencer, second starts at 2.5, 3.5 and 4.5 periods and the latch trip at f0 codes 1, 8 and 15 against a reference model, on the RTL, on the synthesised netlist and on the flow's routed netlist.

| Bits | Field | Values |
|---|---|---|
| 1:0 | topology | 00 notch, 01 highpass, 10 bandpass, 11 lowpass |
| 5:2 | f0 code | 1 to 15, f0 = 32 kHz / (16 code); code 0 selects code 1 and sets status |
| 8:6 | Q code | Q = 8 / (code + 1) |
| 11:9 | test-bus select | 1 vout, 2 vA, 3 vB, 4 vcm, 5 bias monitor, others nothing |
| 12 | test mode | enables the test bus |
| 13 | status | f0 code 0 was loaded |

After rst_n the shadow register holds bandpass, f0 code 1, Q code 1, with the test bus off.

## Files

| Folder | Contents |
|---|---|
| circuits | one block a file, SPICE subcircuits on the kit's devices |
| rtl | scan register, decoder, sequencer and the controller top |
| scripts | synthesis script, the netlister that writes build/controller.spice, the logic flow script with its configuration and constraints, the f0 bank's drawing script with its picture, the datasheet's plot and table generators, and the estimate of CI time from a run's job times |
| benches | ngspice decks for the filter, the latched state, the topologies, the OTA loops, the vcm loop, the node strays, the notch, the element values, the bank, the bias start-up, the rail detector, the OTA and vcm, and the Icarus logic bench with its reference model |
| nikgic | the charge-balance model, the block simulations that feed it, the model, agreement, mismatch and logic bench commands, the f0 and Q extractor and the post scripts |
| tests | unit tests of the extractor, the model and the mismatch bench, records written by tests/cases/generate.py, and the planted faults |
| signoff | the locked limits, the filter and bank configurations and the pending list |
| doc | datasheet with its plots and tables, design review table, design notes, the crossing runs and the bank's layout |

## Planted faults

Each is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| the OTA's input pair takes its gates from the wrong inputs | tests/faults/ota_inputs_swapped.patch | ota_phase_margin, negative margins at every corner |
| the OTA's Miller capacitor drawn 6 um square in place of 19 um | tests/faults/miller_cap_small.patch | ota_phase_margin |
| the end dummy above the bit-0 column is wired as a unit of bit 0 | tests/faults/dummy_plate_on_top.patch | LVS of the drawn bank |
| each unit cell of a bilinear element drawn at half the side, a quarter of Cr | tests/faults/bilinear_cell_half_side.patch | noise on the model bench, FAULT_NOISE |
| the latch count compares with 16 times the f0 code in place of 32 | tests/faults/latch_count_halved.patch | logic_failures on the logic bench, 516 failures |
