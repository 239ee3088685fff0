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

Figures from `signoff run signoff/nikgic.toml` in `.ci/run` on 2026-12-23 in a fresh clone, simulated on the schematic (junction areas and estimated wire loads, no layout extracted) with the synthesised logic as kit transistors. The filter row is the whole circuit at f0 code 1, bandpass, Q code 1, with a 0.1 V step released by the sequencer and recorded on the test bus.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| f0 error, code 1, bandpass, Q = 4 | 2 % at tt, 3 % at corners | 0.59 % | 0.51 % | 0.59 % | met on the schematic |
| Q error at Q = 4 | 15 % | 9.9 % | 8.7 % | 11.7 % | met on the schematic |
| OTA phase margin, 40 cases a corner | 55 deg | 67.9 deg | 70.0 deg | 63.3 deg | met |
| bias error 300 us into a 100 us ramp | 5 % | 0.0001 % | 0.00001 % | 0.0003 % | met |
| total power, clock running | 20 uW at tt | 10.0 uW | 7.5 uW | 15.0 uW | met |
| total power, stretch | 10 uW at tt | 10.007 uW | | | missed |
| f0 error, lowpass, highpass, notch, bandpass at Q code 7 | 2 % at tt | 3.28 % (lowpass) | | | open |
| Q error in the same four settings | 15 % at tt | 10.4 % | | | met |
| settled level in the same four settings | 5 % at tt | 1.7 % | | | met |

At tt the filter bench also gives f0 = 1981.8 Hz against 1993.6 Hz, Q = 3.60 against 4, vcm 0.47 mV below vdd/2 at release and 0.43 mV of half-rate content on vB, and it reads the loaded scan word back through scan_out with no bit wrong at all three corners. Power at ss_cold and ff_hot is given for reference only, since the limit holds at tt. The f0 and Q rows must hold again once the f0 banks are drawn and extracted. The model, agreement, mismatch and logic rows have no bench yet.

Each block's shortest bench was also run at eight crossings of process, supply, temperature and passives by `make crossings`, and the filter bench at half its solver step by `make filter-step`. Their results are in doc/crossings.md. The filter missed at one crossing (ff, 1.98 V, 0 C), where the sequencer dropped run during the record.

Rows not met and parts not built yet are listed, each with its figure or reason, in signoff/pending.

## Running it

Two commands set up and run the project on a fresh machine with the kit under PDK_ROOT:

```
make filter    # installs the Python packages, synthesises the logic and runs the filter bench at tt; prints f0_hz and q
make test      # installs the Python packages, synthesises the logic and runs the unit tests
```

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, Yosys (with read_slang built in) and the SKY130 kit. Only its last line SIGNOFF PASS is signed off. `.ci/run` installs the packages, builds from source, runs `make test` and then `signoff run` on every configuration in signoff/, and prints signoff/pending. The last CI run, on a fresh clone beside ../shared with an empty HOME on an 8-core machine, took 8 min 44 s and ended SIGNOFF OPEN. The filter bench takes about 6 minutes a corner, and the three corners run side by side.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | analog input | signal about vcm |
| vout | analog output | filter output, drives 2 pF |
| testbus | analog output | node chosen by the scan word, through 200 kohm onto a 10 pF pad |
| clk | input | 32 kHz filter clock |
| rst_n | input | asynchronous reset, active low |
| scan_clk, scan_in, scan_load | input | shift on the rising edge of scan_clk, copy to the shadow register on the rising edge of scan_load |
| scan_out | output | read-back: with scan_load high, a scan_clk edge captures the shadow register and status |
| start | input | starts eight clock periods of reset, then releases the input step |

Every digital input passes through a two-inverter buffer before it reaches the logic and the clock generator.

## Scan word

The word is shifted in most significant bit first. Bit 13 is the status slot, which the read-back fills and a load ignores.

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
| scripts | synthesis script and the netlister that writes build/controller.spice |
| benches | ngspice decks for the filter, the OTA loops, the bias start-up, the OTA and vcm |
| nikgic | the f0 and Q extractor and the filter bench's post script |
| tests | unit tests of the extractor, with records written by tests/cases/generate.py |
| signoff | the locked limits, the configuration and the pending list |
| doc | design review table, design notes and the crossing runs |
