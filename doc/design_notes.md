# Design notes

Each entry is a failure met while building the filter, with its cause and the fix that is now in the design or the bench. Every figure here comes from a simulation at the corner named, either a project bench run with `signoff sim` while designing or a scratch deck of the same blocks that is not kept in the project. Figures before the section Drawn f0 bank are from the schematic. From there on the two f0 banks are simulated from the drawn bank, extracted by Magic with capacitance only, and every other block from its schematic.

## Bias

The regular pfet_01v8 has a threshold near 1 V at the slow corner, so a plain cascode on the mirror left no headroom at 1.62 V. The mirror now uses regular pfets with lvt self-cascodes on the same gate line, because the lvt device's threshold is about 0.5 V lower and it holds every mirror drain without a cascode bias branch.

A start-up detector that relied on leakage to pull its node up did not start the reference reliably at the cold corner. The pull-up is now a long pfet whose gate-source voltage is pgate minus ngate, which is above threshold only while no current flows and sinks a few pA once the reference runs.

The bias start-up bench first took the final current from the end of the same ramp run, so a reference stuck in its zero-current state would have passed. The final current now comes from a separate operating point in the live state, checked against a 140 to 280 nA window around the 200 nA design current, and the settling error is taken against it.

The operating point with the supply still a PWL source gave a wrong final current. The bench now alters the supply to a constant at full voltage before the operating point.

The start-up transient rang with trapezoidal integration while a node was still moving, which showed as a false error in the sensed current. The bench uses gear integration.

## vcm

A divider of pfets in weak inversion moved by tens of millivolts over the corners. The divider is now two equal stacks of lvt pfet diodes in strong inversion, each in its own n-well with the body on its source, so it sits at vdd/2.

The follower first showed a systematic offset of -2.2 mV. The load pfets were widened so that the load diode sits near vdd/2, which brings the offset under 1.5 mV at the three corners.

## Filter core and whole-circuit run

The operating point of the whole filter failed with a singular matrix at the series nodes of the Q halves, which connect only to capacitors. The benches set rshunt to 1e12 ohm, which gives those nodes a DC path with a time constant of tens of milliseconds, far longer than a half clock period.

The first whole-circuit transient of 3 ms did not finish in 15 minutes with the sparse solver. The synthesised logic took about 85 % of the CPU time (a run without it was six times faster). KLU halves the time. A dot .tran with a run command in the .control block ran the analysis twice in batch mode, so the analysis is now a tran command inside .control. The record was cut to 2.7 ms, which still holds more than four periods of f0 after the release. The run now takes about 5 minutes at tt.

With bypass=1 the run was twice as fast again, but one shadow flop of the scan register captured a 1 where the scan word held a 0, so the filter ran at f0 code 3 (667 Hz). The same logic simulated alone, and the whole run without bypass, loaded the word correctly. Bypass is therefore left off.

An ngspice .meas with a param expression on vdd failed in the compatibility mode that the runs use. Power is computed in the .control block from the measured average supply current and voltage.

The first whole run at ss_cold and ff_hot loaded a wrong scan word, so the test bus stayed off. Every digital input went from its 1 kohm pin and 2 pF pad straight to the clock pins of up to fourteen flops, with an edge of about 4 ns. Which bit went wrong changed with the solver's settings, and with a 10 ohm source the same logic loaded the word correctly. Each digital input now passes through a two-inverter buffer (inputbuffer) before the logic and the clock generator, and the word then loaded at all three corners at the bench's step. The load still depended on the step (see Scan register in the solver), so the slow edge is not known to be the whole cause. The kit's standard-cell netlists carry no junction areas, so the logic is simulated without them.

The first measure of the half-rate content of vB, a second difference of the held values, read 0.48 mV on a clean 2 kHz sine of 50 mV, so it measured the signal's own curvature. It now multiplies the held values by (-1)^n and averages over 32 holds, which reads nearly zero on that sine.

## Dummy load on c

The first dummy input device had its source and drain on vcm. It loaded c with its whole gate capacitance, about 28 fF, where an input device of the pair loads its node little because its tail follows the gate, and Q fell by 5.5 %.

The second had its source and body on c and its drain on vcm. When c rose above vcm, vcm became its source and the channel conducted (6 nA at 0.2 V, more than a G element carries), so in lowpass and notch f0 rose by 14 % and 8 %.

The third had source and drain on vdd with the body on vss. The depletion capacitance under its gate, about 20 fF, lowered Q by 11.5 %.

The dummy now has source and body on c and its drain on vdd, so its gate and source never differ. It is a regular-threshold device, because the lvt device's off-current at ff_hot (93 pA) would set an offset of several millivolts on c, against 16 pA for the regular one.

## Static switches at the slow corner

Both OTAs had a negative phase margin at ss_cold at f0 code 1 (-23.6 deg at worst), and the whole filter oscillated there. A minimum regular transmission gate is about 660 kohm at mid-rail at 1.62 V, ss and 0 C, against 26 kohm at tt, and the static bank selectors and bank-2 routing switches behind the code-1 bank put up to 80 deg of lag into each OTA's feedback. A larger Miller capacitor alone reached 46 deg with the unity-gain frequency at 133 kHz. A lead zero near 400 kHz with more first-stage current reached 63.7 deg at every corner, but the filter bench then rang at its 0.5 us step and q_error at tt rose to 16.2 %, so that OTA was not taken. Wider clocked gates made the margin worse, because they speed the positive path through Y1.

The selector and the static switch now use nfet_01v8_lvt (0.42/0.15) and pfet_01v8_lvt (0.84/0.35, its shortest length) at the same widths, which are about 31 kohm at mid-rail at ss_cold. The clocked gates of the bilinear elements stay regular. In `signoff sim signoff/nikgic.toml ota_loop` on the schematic the worst margin is then 67.9 deg at tt, 70.0 at ss_cold and 63.3 at ff_hot, and `signoff sim signoff/nikgic.toml filter` rings at all three corners (f0 error 0.51 to 0.59 %, Q error 8.7 to 11.7 %).

## Reset follower with the test bus off

The ota_loop bench put the test bus on the output of the OTA under test in every case and ran the reset state in bandpass alone, so no case had the bus off and the lowpass reset, where OTA A drives vout, never ran. With the bus off, the state after rst_n and in normal use, the reset follower drives only the vout selector, vout's 2 pF and the core's switched load. The 200 kohm bus branch had lowered its crossover and damped its output pole, and without it the output pole sat too close to the crossover. The bench now runs every case with the bus off, on the OTA's own output and on vout, and the reset state in all four topologies at f0 codes 1 and 15. With the 120 kohm nulling resistor it gives 51.6 deg at ff_hot (OTA A, lowpass reset, f0 code 15, bus off), 57.2 deg at tt, 65.3 deg at ss_cold and 50.8 deg at ff, 1.98 V and 0 C, against 55 deg (`signoff sim` on 2026-12-25, schematic with the extracted bank).

The nulling resistor is now 180 kohm, which puts the left-half-plane zero near 1.4 MHz, at the reset follower's crossover into 2 pF at ff, and leaves the OTA's gain-bandwidth as it was. The same bench gives 61.4 deg at ff_hot, 68.0 deg at tt and 73.6 deg at ss_cold. The first attempt, a Miller capacitor of 22 um square (0.97 pF), gave 61.0 deg at ff_hot and 60.0 deg at ff, 1.98 V and 0 C, but it lowered the gain-bandwidth by a quarter, and the notch bench at tt then read 26.4 dB against 28.3 dB. With 200 kohm and the old capacitor the notch read 28.4 dB, so the depth follows the OTA's gain at f0. Scratch runs at the default tolerance put 240 kohm beyond reach, since at ss_cold the loop then crossed unity again near 8 MHz with 53 deg, where the gain above the zero meets the pole of the resistor and the output stage's gate. 180 kohm lies a third below that, and with ten times the estimated 5 fF of wire on the first stage's output the worst margin at ff, 1.98 V and 0 C fell from 60.9 to 57.4 deg. The non-overlap gap, with both phases low, read within 0.1 deg of the two phases at ff_hot in a scratch run of the reset cases, so the bench holds the two phases alone.

## Scan register in the solver

The scan word loaded right or wrong with the solver's step (0.5 us trap right, 0.25 us and gear wrong), and a read-back of the word through scan_out went wrong even where the load was right. A scratch deck of the input buffers and the controller alone, not kept in the project, showed the cause. Across a buffered clock edge the solver took steps of 1 to 3 ns, and within one step a flop of the shift chain passed a bit through two stages, or a flop changed state while its clock and data stayed steady (on the falling edge of scan_load). A maximum step of 20 ns over the whole run did not help. Forced time points every 25 ps through 12 ns around every digital edge gave the right word at both steps but made the deck 18 times slower.

The filter bench then forced a time point every 50 ps from 3 to 6 ns after each rising edge of scan_clk and each edge of scan_load, where the buffered edge reaches the flops. In the scratch deck this loaded and read back the right word at steps of 0.5 and 0.25 us, and 100 ps points did not. The bench reads the loaded word back through scan_out and fails the run when any bit differs. A pulse source with zero width sets only its first breakpoint in ngspice, so the sources that force the points have equal rise, width and fall.

The forced points held two thirds of the whole circuit's time points at tt (22,832 of 33,511, in the 56 us of the scan), because the solver cuts its step to a tenth of the gap after each breakpoint and takes about four steps to the next. In plain ngspice runs of the whole-circuit deck on 2026-12-24 (one thread, schematic with the extracted bank), points every 100 ps and every 200 ps over the same 3 to 11 ns loaded and read back the word at tt, ss_cold and ff_hot. The power at tt moved by less than 0.001 %, and the release fell on the same edge as with 50 ps points at each corner, four periods late at ss_cold. At 200 ps the run at tt took 68,596 Newton iterations against 102,031 at 50 ps. The earlier failure at 100 ps came from the 3 to 6 ns window, which missed the load clock. The filter bench now forces a point every 200 ps.

With the same points after each clk rise up to the release (fourteen rises from 0 to 406.25 us), the whole circuit released on time at ss_cold (406.256 us against 531.254 us without them) as well as at tt and ff_hot, read back the word at all three and rang within its bounds (f0 +0.007, +0.887 and -0.963 %, Q +0.54, +1.19 and -5.56 % at its own setting). The runs took 74,783, 81,356 and 74,436 iterations (926, 1012 and 913 CPU seconds) at tt, ss_cold and ff_hot. After the release the clk rises carry no points, and a flop that the solver flips there drops run and shows as a refused record in filter_ringing.

## Solver convergence

At ngspice's default reltol of 1e-3 the core record wandered with the step and the method. The convergence bench (nikgic/convergence.py, `make convergence`) runs the core record of the agreement bench (bandpass, f0 code 1, Q code 1, held levels, extracted bank, 2.7 ms) at eighteen settings and takes each against trap at 0.05 us, reltol 1e-5 and vntol 1e-7. vntol is 1e-7 at reltol 1e-5 and 1e-6 elsewhere. The table comes from `make convergence` on 2026-12-24, and each entry is the run of its setting in build/convergence/CORNER/spec/convergence/CORNER/, a folder named by the method, step, reltol and vntol.

| Method | Step (us) | reltol | f0 error at tt (%) | Q at tt | CPU at tt (s) | f0 error at ss_cold (%) | Q at ss_cold | CPU at ss_cold (s) |
|---|---|---|---|---|---|---|---|---|
| trap | 0.05 | 1e-05 | +0.245 | 3.9188 | 362 | +0.902 | 4.0455 | 536 |
| gear | 0.05 | 1e-05 | +0.243 | 3.9188 | 401 | +0.902 | 4.0457 | 608 |
| trap | 0.1 | 1e-05 | +0.244 | 3.9186 | 262 | +0.903 | 4.0458 | 319 |
| gear | 0.1 | 1e-05 | +0.242 | 3.9191 | 360 | +0.903 | 4.0456 | 368 |
| trap | 0.5 | 1e-05 | +0.248 | 3.9181 | 259 | +0.902 | 4.0459 | 234 |
| gear | 0.5 | 1e-05 | +0.237 | 3.9196 | 373 | +0.896 | 4.0432 | 360 |
| trap | 0.05 | 0.0001 | +0.244 | 3.9192 | 312 | +0.899 | 4.0458 | 327 |
| gear | 0.05 | 0.0001 | +0.241 | 3.9172 | 331 | +0.899 | 4.0461 | 391 |
| trap | 0.1 | 0.0001 | +0.244 | 3.9177 | 227 | +0.900 | 4.0461 | 254 |
| gear | 0.1 | 0.0001 | +0.243 | 3.9172 | 220 | +0.899 | 4.0460 | 272 |
| trap | 0.5 | 0.0001 | +0.240 | 3.9174 | 139 | +0.900 | 4.0470 | 154 |
| gear | 0.5 | 0.0001 | +0.242 | 3.9165 | 165 | +0.905 | 4.0470 | 161 |
| trap | 0.05 | 0.001 | -0.140 | 3.9202 | 265 | +0.897 | 4.0468 | 240 |
| gear | 0.05 | 0.001 | +0.373 | 3.9947 | 222 | +0.899 | 4.0456 | 180 |
| trap | 0.1 | 0.001 | +0.173 | 4.2227 | 139 | +0.886 | 4.0481 | 113 |
| gear | 0.1 | 0.001 | +0.534 | 3.9848 | 135 | +0.898 | 4.0478 | 115 |
| trap | 0.5 | 0.001 | +0.039 | 4.0429 | 55 | +0.887 | 4.0481 | 44 |
| gear | 0.5 | 0.001 | +0.031 | 3.9806 | 77 | +0.900 | 4.0460 | 67 |

At tt the default tolerance moved f0 over 0.67 % and Q over 7.7 %. Every setting at reltol 1e-4 or tighter lies within 0.01 % of the reference in f0 and 0.06 % in Q at both corners. At ss_cold even the default lay within 0.02 % and 0.07 %, which is why the corner figures looked settled. Trap at 0.5 us, reltol 1e-4 and vntol 1e-6 is the converged setting of every bench whose figure is a frequency, a Q, a level or a depth (nikgic/solver.py). It lies 0.005 % in f0 and 0.037 % in Q from the reference at tt and 0.002 % and 0.037 % at ss_cold (rows solver_f0_difference and solver_q_difference), at 2.5 times the CPU of the default.

The decks that take their figures from a transient carry reltol as a parameter, so that `--at reltol=1e-5` gives the tighter check run. At tt, with the runs in build/check:

| Bench | reltol 1e-4 | reltol 1e-5 | CPU (s) at 1e-4 and 1e-5 |
|---|---|---|---|
| topologies, f0 error, worst | 0.548 % (lowpass) | 0.555 % | 589, 915 |
| topologies, Q error, worst | 1.71 % (highpass) | 1.69 % | |
| topologies, level error, worst | 1.27 % (notch) | 1.27 % | |
| notch, deepest point | 28.28 dB at 2139.0 Hz | 28.18 dB at 2139.2 Hz | 181, 341 |
| elements, effective Cr | 206.42 fF | 206.34 fF | 55, 71 |
| elements, Q half at Q code 1 | +6.24 % | +6.02 % | |

Every topology agrees within 0.007 % in f0, 0.06 % in Q and 0.004 % in level. At the default tolerance the same benches had given a notch 30.4 dB deep at 2132 Hz, a worst topology Q error of 3.6 % and a Q half 2.48 % above its design value at Q code 1, so those were the solver's figures. The notch now misses its 30 dB depth row.

The whole circuit with its logic cannot afford the converged setting. Without the forced time points at the scan edges its word did not load at reltol 1e-3 (seven of fourteen bits wrong in the read-back, test bus off), and at reltol 1e-4 six bits still read back wrong after 2182 s of CPU at tt, against about 13 minutes at the default with the points. The points therefore stay, the whole circuit runs at the default tolerance, and it gives the release, the read-back, the ringing and the power. The filter bench takes f0, Q, vcm at release and the half-rate content of vB from the core record at the converged setting, run beside it.

At reltol 1e-5 some steps near a clock edge are shorter than 10 ps, the resolution of wrdata's default nine digits at 2 ms, and a record then had times that did not rise. The decks that write records for the extractor set numdgt to 12.

## Q element

Q was 9 to 12 % low at the three corners. The elements bench (benches/elements.sp) holds a bilinear element and a Q half between two DC sources at vcm plus and minus 20 mV, with the clock running, and takes the effective switched capacitance from the difference of the two average currents, so that charge injection cancels. At tt it gave 205.8 fF for Cr and 28.9 fF for a Q half at Q code 1, against 25.7 fF for one eighth of that Cr. The Q of the filter follows from these two alone (2 x 28.9 / 205.8 gives Q = 3.56, and the filter bench gave 3.60). Each active element of the Q half adds 1.0 to 1.6 fF, the junctions and gate overlap of the four clocked gates on its two switched plates, which move charge with the plates. The same share on Cr is under 3 %.

One set of clocked gates shared by the bits, with static low-threshold selectors between the bits and the shared plates, was tried in a scratch copy of the Q half. Each selected bit then put a whole selector, two low-threshold gates, on a switched plate, and the excess rose to 2.3 fF a bit, so that structure was not taken. The fixed part is now five unit cells in series in place of four, which takes back the parasitic share of two active elements at Q code 1. The elements bench then gives a Q-half error of +2.5 % at Q code 1, -7.0 % at Q code 0 (Q = 8) and +3.8 % at worst among the other codes, and the filter bench at tt gave Q = 3.94 (1.5 % low). Those figures were taken at the default tolerance. At reltol 1e-4 the elements bench gives +6.2 % at Q code 1 and +6.7 % at worst, and the core record Q = 3.917 (2.1 % low), see Solver convergence. The fixed part is to be checked again once the extracted bank puts its strays on a, b and c.

## Drawn f0 bank

The bank is drawn by scripts/f0bank_layout.tcl as 17 columns of unit cells, each active column one f0unit between two end dummies, with bit 0 in the centre column and every bit's centroid on the array's centre. With the first drawing, of 40 cells and a remainder cell a column, the extracted bank was 2.156 pF at code 1 against 2.037 pF on the schematic. Magic counts about 2.9 fF a cell between the m4 over each top plate and the m3 bottom plate. That term is the same in every cell, so the bank's own ratio error stayed at 0.023 %, but the filter bench at tt gave f0 = 1862.1 Hz, 6.6 % low, since Cr is not drawn and carries no such term. Whether the term is physical, with the MIM top plate lying between the two metals, is not settled here. The bank is signed off on this extraction, so f0unit is now 38 unit cells with no remainder cell, sized against the simulated Cr (elements bench) and this extraction. If the term is not physical, silicon f0 would sit about 5.5 % high, and Cr drawn from the same cell would carry the same term and cancel it.

The extracted bank puts about 46 fF of top-plate stray on its common top net at code 1 (14 fF of it switch junctions), rising to about 175 fF at code 15. In bandpass that lands on b from bank 1 and on a from bank 2. With 38 cells the filter bench at tt gave f0 within 0.05 % but Q 5.9 % high, since b then carried about 18 fF more than c (strays bench). A dummy of that wire, now 22 fF, joins c in every topology but lowpass, where bank 2's own top plate is on c.

In lowpass the stray on b raises f0 with nothing to cancel it. With the extracted bank and no trim, lowpass f0 in the topologies bench sat about 4.5 % above bandpass. Four unit cells now join bank 1 from b to vA in lowpass alone, through a low-threshold selector that shorts them on vA in the other topologies. Lowpass f0 then moved to within 0.6 % at tt.

With the extracted bank's stray on b the five-cell fixed part of the Q half was kept, because the dummy on c balances b and c again. The filter bench then gave f0 errors of 0.02, 0.89 and 0.67 % and Q errors of 0.5, 1.1 and 1.8 % at tt, ss_cold and ff_hot, and the topologies bench at tt 0.56 % in f0 and 3.6 % in Q at worst.

## Mismatch bench

With the drawn bank in the filter the mismatch bench refused every sample, because it counted each column's two end dummies as cells of that column's bit (40 a column against 38). A dummy has both plates on one net and holds no charge, so the bench now leaves out every cell whose plates share a net, and still refuses a bank whose bits do not hold 38, 76, 152 and 304 cells.

## Model

The model (nikgic/model.py) takes the charge balance of every clock phase over the core's capacitors and the one-period map that follows, with each parameter from a block simulation of the model bench at the same corner (nikgic/blocks.py). The first cut took each bilinear element's plate parasitics from the switched run of the elements bench, which moves 205.5 fF a phase at tt against 200 fF of cells, so 22 fF of plate parasitics. The agreement bench at tt then gave a model f0 of 2027.1 Hz against 1994.4 Hz on transistors, 1.64 % apart, with the limit at 1 %.

Scratch runs of the same core record at tt located it. With ideal switches in place of the transmission gates in the four bilinear elements, the transistors gave 1975.3 Hz and the model without plate parasitics 1975.9 Hz. With ideal switches and 11 fF on each plate the transistors gave 2020.7 Hz and the model 2024.7 Hz. The model's charge balance therefore holds, and the real gates act in the filter like about 9 fF of plate parasitics in all, not 22 fF. A relaxation run of one element into a floating 2 pF node moved about as much as the switched run, so the floating node alone does not explain the difference. Most of it is the switched run's averaging window (see Open design issues). The model now takes the plates' capacitance from an ac run with the clock held between its phases (8.0 fF at tt), and the agreement bench gives 0.04, 0.09 and 0.27 % at tt, ss_cold and ff_hot.

The core record also depends on the solver's step. At 0.05 us in place of 0.5 us the same run gave f0 within 0.04 % and Q 5.6 % lower (3.84 against 4.06). That was at the default tolerance, where the record wanders with the step (see Solver convergence). Every core record now runs at reltol 1e-4.

The tester procedure on the model at tt finds f0 about 1 % high at code 2, rising to about 1.9 % in bandpass and 2.3 % in lowpass at code 15. The f0unit cell count was sized to centre code 1 on transistors, where about 89 fF of stray on a lowers f0 by about 2 %. That stray grows far more slowly than the bank, so its share falls at the higher codes and f0 moves towards the ratio of the effective elements to the bank. The codes whose f0 misses 2 % are listed in the datasheet.

## Controller

The load-while-running flag holds D at 1, so synthesis placed a tie cell whose unused output the netlister refused. The netlister now gives an unused tie output a net of its own.

Synthesis first built the new load clock with and2_0, which drove 14 clock pins with a slow edge, the case that the input buffers exist to prevent. The synthesis script now sizes that gate to and2_4 and fails when it does not find it.

The controller grew from 86 to 139 cells (48 flops and one latch), and the filter bench at tt from 9.6 to 13.1 minutes in a side-by-side run. The flops are 1374 of its 2002 transistors, so synthesis options cannot shrink it much.

A cut-down deck of the input buffers and the controller loaded the word only with the forced time points at every scan edge. The buffered scan_load edge reaches the flops about 7.5 ns after its source and the load clock about 7.7 ns, while the filter bench forced points only from 3 to 6 ns. The forced points now run from 3 to 11 ns after each edge.

Both whole-circuit benches released the filter four clock periods late at ss_cold (531.255 us against 406.255 us), and the notch latched run at tt was reset four periods late. The controller bench (benches/controller.sp), the input buffers and the controller alone on transistors, found the cause in the solver. At reltol 1e-4 and looser ngspice accepted time points in which a flop changed state while its clock and data were steady, in the first nanoseconds of a pad edge before the buffered edge arrived. With trap a bit of the reset count flipped, and with gear bits of the scan chain, and which flop moved with the method, the step and the corner. A late release of four periods fits one flip of count bit 2. Nothing in the logic, the netlister or the buffers was at fault, since the pin order of every cell matches the kit's netlist, the buffered clock switches cleanly in about 0.3 ns at ss_cold, and at reltol 1e-5 every flop switches about 0.5 ns after its buffered edge. The controller bench therefore runs trap at reltol 1e-5, whose edges agree with reltol 1e-6 within 1 ps at ss_cold. The whole circuit cannot afford that setting (see Solver convergence), so its release is a row of its own (filter_release), kept on time by forced points at the clk rises up to the release (see Scan register in the solver), and the controller bench holds the logic's timing at every corner.

The logic bench's reference model restarted the reset sequence for a second start that came after the third clk edge of the first, while the RTL merges every second start until the fourth edge, because the start flop is held clear from the second edge to the fourth. New cases with second starts at 2.5, 3.5 and 4.5 periods failed 13 checks on the RTL against that model. The model now holds a start or a load for four clk edges, fires on the third and ignores a second one within them, and the RTL is unchanged.

OpenROAD resynthesises the netlist that it places and times, so its slack belongs to the routed netlist (6_final.v), not to the Yosys netlist of the whole-circuit runs. The logic bench now simulates both, and make logic builds the routed one.

## Latched bench

The latched bench applied its upset at a fixed 0.5 ms, which at ss_cold came before the late release, and it counted a latch the moment vA and vB reached the rails. At ff_hot the filter then rang back by itself. There the off lvt pfets of b's reset switch and of the lowpass trim selector leak about 0.53 uA from vA into b (0.27 and 0.26 uA at the operating point) against the few nA that Y4 draws back, so a latch with b at vss does not hold. With b at vdd the filter stays with vA at vss, but the same reset switch leaks from vB into c, OTA B stays linear with b and c near 1.7 V, and vB holds 1.83 V in mid half period, 0.15 V below vdd and outside the 0.1 V of the row. No latch holds at ff_hot with either polarity, so latched_recovery and latched_check stay open there.

The upset now pulls b to vdd for four clock periods from two periods after run rises, timed by an integrator of run so that it follows a late release. A latch counts only if vA and vB still sit at opposite rails in both halves of the clock period that starts two periods after the upset ends, sampled in mid half period because each phase edge kicks vA by up to 0.12 V for a few ns. A run with no latch fails. Bandpass starts from the power-on word with no scan, and the other topologies load their word without read-back and check all 19 decoder outputs against it.

Without forced points at clk the whole circuit left its RTL in the solver, as the controller bench found. At the default tolerance it reset a held latch two periods late at tt (1403 us against 1375 us) and released four periods late at ss_cold. At reltol 1e-4 it released three periods early at tt and never reset the latch. The bench therefore forces a time point every 50 ps from 3 to 11 ns after every clk rise, at the default tolerance, and every event then falls on the RTL's clock edge at tt, ss_cold and ff_hot. A run then takes 1580 to 1730 CPU seconds against 390 to 480 without the points. The filter bench now carries the same points, at 200 ps, up to the release only (see Scan register in the solver).

The six latched runs with those points took 1905 to 2170 s each in CI, about half of CI's job time. The latched bench now runs the controller's RTL in Icarus through ngspice's d_cosim (benches/controller_cosim.spice and benches/logic/controller_cosim.sv) with the rest of the whole circuit on transistors (nikgic_analog, the top level without its controller). Its events then fall on the RTL's clock edges by construction, and the controller bench holds the synthesised controller to the same timing at every corner. The Icarus shim sets the inputs to 0 before the RTL's processes start, so a rst_n low from time 0 reset nothing and every decoder output stayed at 0 V. The wrapper sees rst_n 1 ns late, so that it falls from unknown to 0 as at power-on. With `signoff sim signoff/nikgic.toml latched` on 2026-12-24 at trap and reltol 1e-4, on the schematic with the extracted bank, recovery took 1340.6 us at tt (268 CPU seconds), 1339.8 us at ss_cold (360 s) and 1338.4 to 1340.7 us in the other topologies at tt, and at ff_hot no latch held, as before. The same deck at tt at reltol 1e-5 gave 1340.62 us against 1340.60 us (585 CPU seconds).

The recovery is a count of whole clock periods from the moment vA and vB reach the rails, so it needs no more than a clean crossing from the solver. At ngspice's default reltol the four runs at tt (`signoff sim signoff/nikgic.toml latched --corner tt` on 2026-12-24, side by side) gave 1340.67 us in bandpass and 1340.4, 1340.8 and 1338.5 us in notch, highpass and lowpass, within 0.15 us of reltol 1e-4, with every check met. The bandpass run took 20,615 time points and 167 s against 41,289 points and 268 s at reltol 1e-4, and the bench now runs at the default tolerance. In the CI run of commit ba5c869 it gave 1340.7 us at tt, 1340.0 us at ss_cold and 1338.5 to 1340.8 us in the other topologies at tt, in 119 to 185 s a run, and no latch at ff_hot.

## Logic flow

With the load-enable latch, OpenSTA reports exactly zero setup slack at the latch's D, since the latch borrows time, and the flow's own worst setup reads 0.00 for that reason. The figure script leaves out a latch end only when its slack is exactly zero, because the path from the latch's output carries the borrowed time.

The tree builder first padded the latch's branch of scan_load with 26 clkbuf_16 cells to match the gated branch, and with another offset of scan_load it added 7684 delay buffers and detailed placement failed (DPL-0036). -no_insertion_delay removed the padding, at the cost of the clock-gating hold margin, which fell from 0.43 ns to 0.15 ns and is still met.

At 30 % core utilisation the final controller routed with six met3 spacing violations, where the f0[1] and f0[2] pins sat against the VDD net at the right edge, and the detailed router spent 18 minutes in stubborn-tile iterations without clearing them. At 20 % the flow routes clean in about 80 s.

## Extractor

The crossing rule of the first extractor spread f0 by 0.10 % with 0.3 mV of tester noise on a 100 mV step (3 of 50 seeds beyond 0.2 %), and biased Q by 2.4 % with a 2 mV settling tail and by 2.5 % with a 1 mV/ms drift. The extractor now fits the whole held record above Q = 2 with scipy's least_squares, a damped sine with a level, a drift and, where the information criterion asks for it, a settling tail. Each term is also taken times the phase sign, because the two phases of a clock period hold different mixes of the same modes, and without it the model's own notch and highpass records at Q above 2 were refused or off by up to 1.6 % in f0 and 24 % in Q. The fit reports its own uncertainty.

## CI time

scripts/ci_estimate.py took each job's time from the first to the last file in its run folder, and followed links. The latched bench's folder links to build/controller_cosim.vvp, which is written at the start of CI, so each latched run read 700 to 1200 s longer than it was. The script now reads the link itself.

In the CI run of commit 82ad7a2 the 70 jobs took 12,814 s. The filter runs (1062 to 1119 s) and the controller runs (995 to 1058 s) hold half of it. signoff judges the planted faults after the rows, so their runs (about 440 s, most of it the model bench under bilinear_cell_half_side) follow the rows' runs, and the run took 2366 s on 8 cores against an estimate of 1742 s. The controller bench took 24,830 time points and 119,512 Newton iterations at tt in a plain ngspice run, 37 % of the points in the 58 us of the scan and its read-back. At trtol 30 it took 15,360 points, but one bit read back wrong at tt, so reltol 1e-5 at the default trtol stays.

About 80 of the 123 time points at each clk edge of the controller bench fall in the 1.1 ns where the input buffer and the 45 flops switch, in steps of about 10 ps. The same deck at gear and reltol 1e-5 met every row at tt in a plain ngspice run on 2026-12-24 but took 1332 CPU seconds, twice the time of trap, so trap stays. A maximum step of 10 us in place of 2 us met every row and saved 3 % of the points (24,045 against 24,824), which was not worth a change.

The following changes were made for the CI run after commit 82ad7a2, each from a run at tt on 2026-12-24.

- The whole-circuit record of the filter bench lets the step grow to 1 us between clock edges, in place of 0.5 us. It took 17,702 time points against 20,091 and about 800 CPU seconds, with the same power (9.683 uW), release and read-back, and rang at f0 -0.118 % and Q -0.03 % at its own setting. At 2 us it took 16,519 points, 5 % fewer again, and Q moved to +1.37 %, so 1 us was taken.
- The latched bench runs at the default tolerance (see Latched bench), 167 s against 268 s a run.
- The agreement bench simulates the Q half at its own Q code alone and runs its block simulations beside its core record. Each Q code is a transient of its own in the elements deck, so a deck of one code prints the same figures as the loop of all eight (2.6913e-14 F for the Q half at code 1 in both).
- The model bench runs the elements deck as four decks of two Q codes side by side, and the tester procedure in one process a topology. Every figure that it printed and every row of its tester table equalled those of the CI run of commit 82ad7a2 at tt, in 87 s of wall time against 120 s.
- The topologies rows follow the controller rows, since the topologies record (665 s in CI) started after every latched run and ended the rows' runs.
- scripts/ci_estimate.py counted a bench that runs decks side by side by its span, which on two cores it cannot keep. For the two-core estimate it now takes the CPU seconds that the filter, model and agreement benches print, and for a fault the spans of its own bench runs added up. For the CI run of commit 82ad7a2 that gives 6880 s on two cores, not the 6542 s given before.

The CI run of commit ba5c869, with these changes, took 1462 s on 8 cores. Its 70 jobs took 9252 s, or 10,011 s with the CPU seconds of the benches that run decks side by side, which give 1224 s on 8 cores and 5073 s on two. The filter runs took 869 to 947 s and the latched runs 119 to 185 s. The controller runs (904 to 977 s) and the topologies run (511 s), whose decks did not change, took 8 % and 23 % less than in the run of commit 82ad7a2, so part of the saving is the load that the other jobs put on the machine, not the benches. The planted faults, judged after the rows, took 127 s of the 238 s by which the run exceeded its estimate.

## Open design issues

The elements decks (benches/elements.sp and the model's deck in nikgic/blocks.py) average each terminal current from 100 to 300 us. That is 6.4 clock periods, which hold 13 phase edges where 12.8 are due, so every switched element reads 1.56 % high. A scratch run of the model's deck at tt on 2026-12-24 over six whole periods (101.5625 to 289.0625 us) gave Cr 203.12 fF against 206.23 fF and the Q half at Q code 1 26.54 fF against 26.91 fF. Cr then lies about 3 fF above its 200 fF of cells, near what the ac run gives for the plates, so the window accounts for the charge that the switched run moved beyond the filter's (see Model). The window is not changed yet, because the model's f0 and Q at every code, the agreement and the tester table follow from it and have to be retaken together.

In the first run of `make crossings` at ff, 1.98 V and 0 C the filter rang for about 1.1 ms after release, and then the sequencer dropped run with no edge on start or rst_n, so the filter went back to reset and gave no f0 or Q. The rerun of the filter bench at the crossings in the deck of commit 5ad0138 kept run high to the end of the record there, and the controller bench at reltol 1e-5 met its rows at that crossing, so the drop is read as a flop flipped by the solver. The whole circuit after the release still runs at the default tolerance with no forced points at the clock edges that the sequencer counts, so such a flip can come back in any whole-circuit run. In the first crossings run the dropped run failed the filter_ringing row, since the extractor refused the record.

The notch bench at tt, with the extracted bank, finds the deepest point 30.4 dB down at 2132 Hz, 6.9 % above f0, and only 6 dB of attenuation at f0 itself. In this element assignment the stray capacitance on node a moves the zero away from f0, and the strays bench finds 89 fF there at code 1 against the 15 fF that the budget allows, about half of it bank 2's drawn top plate. A small bilinear conductance from c to vcm in notch, which would put the pole pair back on the zero, is not built.

The strays bench first held vcm with the other nodes, which dropped about 10 fF that a and b couple to nets at vcm on the drawn bank, and read Cb - Cc as 18 fF. With vcm held still it read 5.5 fF with a 17 fF dummy on c, and the dummy was raised to 22 fF.

## OTA loop bench

In ngspice control lines `>` and `<` are read as output and input redirection, so a comparison of the f0 code gave the same case twice. The bench uses gt, lt, le and ne.

With the holding inductors across the OTAs every case needed gmin stepping for its operating point. A .nodeset of the signal nodes at vdd/2 removed it and cut the run from 41 s to 16 s.

At ss_cold every case of the larger bench took gmin stepping for its operating point, about 1.2 s each, because the direct iteration did not settle the bias reference. A nodeset of its two gate lines near their levels removed it, and the run at ss_cold fell from 356 s to 98 s. The operating point at the default reltol left the first stage's output of OTA B 1.5 mV from its converged level at ff_hot, which moved margins by up to 0.45 deg. The bench now runs at reltol 1e-4, within 0.04 deg of reltol 1e-6 in every case at the three corners. Its sweep takes 20 points a decade, within 0.12 deg of 40 in every case at the three corners, which cut a run at tt from 80 s to 55 s. With the OTA's inputs swapped the bench at ss_cold used to find no unity crossing and stop on an error, so that planted fault went uncaught. With the nodeset and reltol 1e-4 it finds negative margins at every corner, and the fault check catches it.

