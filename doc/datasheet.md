# nikgic datasheet

nikgic is a programmable switched-capacitor biquad for a wearable chip that records heart and lung sounds, in SKY130 at 1.62 to 1.98 V and 0 to 70 C. It is Antoniou's generalized immittance converter with two weak-inversion Miller OTAs, in which every resistor is a bilinear switched capacitor clocked at 32 kHz. Two 4-bit banks set f0 = fs / (16 code) from 2 kHz down to 133 Hz, a 3-bit Q element sets Q = 8 / (code + 1) from 8 down to 1, and transmission-gate routing selects lowpass, highpass, bandpass or notch. A scan register sets the filter, and a sequencer releases a step for a production tester, who records it on an analog test bus. Every f0 is taken against the bilinear-warped design value, 1993.6 Hz at code 1.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | analog input | signal about vdd/2, 500 mVpp at most at Q = 1 (see Largest input) |
| vout | analog output | vA in lowpass, vB otherwise, drives 2 pF |
| testbus | analog output | node chosen by the scan word, through 200 kohm onto a 10 pF pad |
| clk | input | 32 kHz filter clock |
| rst_n | input | asynchronous reset, active low |
| scan_clk, scan_in | input | scan_in shifts in on the rising edge of scan_clk while scan_load is low |
| scan_load | input | rising with scan_clk low loads the word, rising with scan_clk high starts a read-back |
| scan_out | output | read-back of the status bit and the shadow register |
| start | input | rising edge starts eight clk periods of reset, then releases the input step |

## Scan word

The word is 14 bits, shifted in most significant bit first. The shadow register loads on a rising scan_load while scan_clk is low. A rising scan_load while scan_clk is high loads nothing, and the next rising edge of scan_clk captures the status bit and the shadow register for read-back, status first on scan_out. scan_load must then fall while scan_clk is still high, since a fall with scan_clk low races the load gate. A read-back never changes the loaded word. A load while the filter runs returns it to reset two to three clk periods later, where it stays until the next start.

| Bits | Field | Values |
|---|---|---|
| 1:0 | topology | 00 notch, 01 highpass, 10 bandpass, 11 lowpass |
| 5:2 | f0 code | 1 to 15; code 0 selects code 1 and sets status |
| 8:6 | Q code | Q = 8 / (code + 1) |
| 11:9 | test-bus select | 1 vout, 2 vA, 3 vB, 4 vcm, 5 bias monitor, others nothing |
| 12 | test mode | enables the test bus |
| 13 | status | f0 code 0 was loaded (read-back only) |

After rst_n the shadow register holds bandpass, f0 code 1, Q code 1, with the test bus off.

## Timing

| Item | Value |
|---|---|
| clk | 32 kHz, 31.25 us |
| scan_clk | 1 MHz at most, as constrained in the logic flow |
| scan_in to scan_clk | input delay of up to 50 ns after the falling edge of scan_clk |
| start | any pulse length, since its edge sets a flop. A second start before the fourth rising clk edge after the first is merged with it |
| reset after start | eight clk periods from the third clk edge after start, then run |
| latch recovery | vA and vB at opposite rails for more than 32 times the f0 code clk periods start the same reset sequence |

The sequencer holds the filter in reset with a and the input at vcm, vA shorted to b and vB to c, so that each OTA is a follower and every capacitor is discharged. At release the input switch connects vin, so a step of vin minus vcm reaches the filter.

## Results

The figures come from the CI run of commit ba5c869 on 2026-12-24 (`signoff run` on signoff/nikgic.toml and signoff/f0bank.toml in `.ci/run`, a fresh clone with an empty HOME). Both f0 banks are simulated from Magic's extraction of the drawn bank, every other block from its schematic, and the logic as the kit's cell transistors. f0 and Q come from the core with the control levels held at trap, reltol 1e-4, a setting shown to agree with reltol 1e-5 (design notes, Solver convergence), and the power from the whole circuit. The document "nikgic results by row" gives every row with its limit, its figure at each corner, its margin, its bench and whether it comes from the model, the schematic or the extracted layout.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| f0 error, code 1, bandpass, Q = 4 | 2 % at tt, 3 % | 0.24 % | 0.90 % | 0.92 % | transistors, core record, extracted bank |
| f0 error with three sigma of mismatch | 3 % | 1.06 % | | | model spread on the corner figure |
| Q error at Q = 4 | 15 % | 2.07 % | 1.18 % | 1.42 % | transistors, core record, extracted bank |
| OTA phase margin, worst of 40 cases | 55 deg | 67.5 deg | 68.4 deg | 63.0 deg | transistors, extracted bank |
| total power | 20 uW at tt, 10 uW stretch | 9.68 uW | | | transistors, whole circuit |
| input noise, 100 Hz to 2 kHz, lowpass, Q = 1 | 150 uVrms | 71.8 uV | 63.9 uV | 82.3 uV | model estimate |
| THD at 500 mVpp, lowpass, Q = 1 | -60 dB stretch | -106 dB | -102 dB | -109 dB | model, OTAs only |
| model against transistors, code-1 f0 | 1 % | 0.24 % | 0.08 % | 0.15 % | model and transistors |
| f0 spread, one sigma, 20 seeds | 1 % | 0.045 % | | | model with seeded capacitors and offsets |
| recovery from the latched state, bandpass | 1375 us | 1341 us | 1340 us | no latch | transistors, whole circuit with the controller's RTL |
| controller release, load reset, trip and read-back against the RTL | 0 | 0 | 0 | 0 | transistors, buffers and controller |
| logic bench failures and reset unknowns | 0 | 0 and 0 | | | RTL, netlist and routed netlist in Icarus |
| logic routing violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 3.90 ns, 0.153 ns | | | routed layout, slow and fast Liberty, 5 % derate |

Rows not met are the node stray on a (89 fF against 15 fF), the notch depth (28.3 dB against 30 dB) and frequency (7.3 % against 2 %), and the latched-state recovery at ff_hot, where no latch holds. Each stands in signoff/pending with its figure.

## Test procedure

The tester holds vin above vcm by a step that falls with Q (200 mV for Q up to 2, 100 mV above), loads a code, pulses start and digitises the test bus. The extractor (nikgic/extractor.py) takes one value late in each half clock period. Above Q = 2 it fits a damped sine with a level, a drift and, where it improves the fit, a settling tail to the whole record after the step. Up to Q = 2 it fits a second-order step response over the first two periods. A record shorter than four periods of f0 is refused. The extractor reports the uncertainty of each fit.

The procedure was run on the model at tt at every topology, f0 code and Q code, and on transistors at code 1 in the filter, topologies and agreement benches. The table of every code is in the document "nikgic tester procedure on the model", generated by `make datasheet-plots`.

The table comes from the model bench at tt in the CI run of commit ba5c869, with every block simulation at the converged setting. On the model the f0 error stays within 0.22 % at code 1 and rises with the code, to 1.9 % in bandpass and highpass and 2.3 to 2.4 % in lowpass and notch at code 15, because the stray on a that centres code 1 grows far more slowly than the bank (design notes, Model). The worst is 3.1 % in notch at f0 code 5 and Q code 7. 131 of the 480 settings miss 2 % in f0, all in lowpass and notch at f0 codes 5 to 15, and the notch fit refuses 24 records at Q codes 3 to 7. No setting misses 15 % in Q. The worst Q error is -11.5 % in lowpass at Q code 1, and at Q code 0 the other topologies read 6.8 to 7.7 % high. These misses are listed, not dropped.

## Plots

Each plot is made by `make datasheet-plots`, which runs the model bench at tt and the agreement bench at every corner with `signoff sim` and then scripts/datasheet_plots.py. The plots here were drawn by the same script from the model and agreement folders of the CI run of commit ba5c869, which gave the same table and plots, pixel for pixel, as the CI run of commit 82ad7a2. The bank layout is made by `make layout-png`.

| Plot | Contents | From |
|---|---|---|
| magnitude.png | the four responses at f0 code 1 and Q code 1, with the transistors' bandpass f0 at tt marked | model at tt, one transistor point |
| step.png | the bandpass step at f0 code 1 and Q code 1 on the test bus at tt, ss_cold and ff_hot | transistors, core with the control levels held |
| codes.png | f0 and Q error against f0 code in every topology at Q codes 1 and 7 | tester procedure on the model at tt |
| noise.png | input-referred noise density in lowpass at f0 code 1 and Q code 7 | model estimate at tt |
| largest_input.png | largest input that keeps every node in range, against Q | model at tt |
| f0bank_layout.png | the drawn f0 bank | layout |

![magnitude](magnitude.png)
![step](step.png)
![codes](codes.png)
![noise](noise.png)
![largest input](largest_input.png)
![bank](f0bank_layout.png)

## Largest input

Inside the filter vA peaks near f0 in highpass and vB in lowpass, so the largest input falls as Q rises. The plot takes each OTA output within the swing where its gain stays within 6 dB of its mid-swing value (655 mV from vdd/2 at tt) and a, b and c within 0.35 V of vdd/2, from the model's response of every node. Bandpass and notch take about 650 to 700 mVpp at every Q. Lowpass and highpass take about 580 mVpp at Q = 1, falling to about 175 mVpp at Q = 4 and 80 to 90 mVpp at Q = 8.

## Noise and distortion

Noise is an estimate from the model bench, since ngspice has no periodic noise analysis and its devices are silent in transient. Each switched element is taken as the thermal noise of the resistor it stands for, which is its sampled kT/C noise below the clock rate, and the OTA and vcm buffer densities come from .noise with their bias. The OTA's white density is folded into the band by the sampling at every phase, by the ratio of the loop's noise bandwidth to fs (about 28 at tt). The bias resistors' own noise is read in the same .noise run and is not zero. Distortion comes from the model with each OTA's large-signal transfer from a dc sweep and every other element linear, so the switches' and the junctions' nonlinearity is not in it.

## What the figures leave out

The f0 banks are simulated from Magic's extraction of the drawn bank with capacitance only. Every other block is simulated from its schematic with junction areas and estimated wire loads, except the logic, whose kit cell netlists carry no junction areas. The model takes the bilinear elements' plate parasitics from an ac run, because the switched element bench moves more charge than the elements do in the filter. Its averaging window holds 13 phase edges where 12.8 are due, which reads every switched element 1.56 % high and is not yet corrected (design notes, Open design issues). Every transient figure of f0, Q, level and depth comes from a setting shown to agree with reltol 1e-5 (design notes, Solver convergence). The whole circuit with its logic runs at the default tolerance, where the solver can flip a flop of the logic, so it gives the release, the read-back, the ringing and the power, and f0 and Q come from the core with the control levels held.
