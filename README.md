# tubsteerdac

tubsteerdac is an 8-bit, 100 MS/s differential current-steering DAC, hard IP on SKY130, that drives the transmit pre-driver of an ultrasonic flow meter. It delivers about 1 mA full scale per side into a 400 ohm res_high_po network to VDDA on each output, about 0.8 V peak-to-peak differential, with a 1 pF next-stage load on each output.

The DAC is a low-superposition binary-weighted design after Halbert and Shill ("An 18-Bit D/A Converter for High-Performance Digital Audio Applications", section III.a). Bits 1 to 3 come from seven equal 125 uA unit cells wired 4-2-1, with no thermometer decoder. Bits 4 to 8 come from five more unit cells that feed one R-2R ladder on each output. A reference servo holds every unit at 125 uA from a bench reference current, and per-cell latches and switch drivers are clocked from CLK. The IP has no trim, so every linearity figure is untrimmed.

Every analog block is hand-written SPICE at transistor level and is drawn in Magic from the kit's device generators, one Tcl script a block in `layout/`. The front end is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow, and the IP level (`spice/tubsteerdac.spice`) simulates its routed netlist with each kit cell extracted. A real-number SystemVerilog model of the IP takes its parameters from transistor runs of the core. The user guide is [doc/datasheet.rst](doc/datasheet.rst).

```
 D[7:0] --> dac_frontend --> 12 x dac_latch --> 12 x dac_driver --> dac_array (12 cells) --> OUTP, OUTN
 RST_N ---> (rising CLK)      (falling CLK)      (switch gates)        |  cells 0-6: OUTP / OUTN
 CLK -----> dac_clkbuf ----------^                                     |  cells 7-11: ladder nodes
 IREF ----> dac_bias (diode, R1 copy, replica + R2, VCAS) --> dac_ota --> VG    2 x dac_ladder: 400 ohm per side
```

Each unit cell steers its current to one of the two outputs. OUTN receives the currents of the ones and OUTP those of the zeros, so V(OUTP) - V(OUTN) rises with the code.

## Results

Every row of the specification is met at all five corners in one `bash .ci/run` on a clean clone of commit cc1ed50, in which every configuration in `signoff/` ended SIGNOFF PASS and every planted fault was caught. The commit after it changed only documents and the titles of the plots. The results tables of the datasheet give each row's worst figure from that run, with its corner, what was simulated and the bench, and its section "What was run and what was not" lists what lies outside CI.

## Using it

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Magic, Netgen, KLayout (with its Python module for the layout pictures), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Tcl 8.6 with tcllib, gnuplot and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages and checks that the others are present.

| Command | What it does |
|---|---|
| `make` | Writes the bench stimulus, draws and extracts the blocks, converts a 64-sample full-scale sine on the transistor core at tt and plots `doc/sine.png` (about 1.5 minutes) |
| `make layout` | Draws every block into `build/layout/` and plots `doc/layout_*.png` |
| `make frontend` | Runs the front end through the OpenROAD flow into `build/frontend` and writes its SPICE netlist with extracted kit cells |
| `make check` | Runs the tests, then `signoff run` on every configuration in `signoff/` at once, then prints `signoff/pending` |
| `make datasheet` | Plots the datasheet's curves from `build/signoff/tubsteerdac` |
| `make crossings` | Runs the benches at the corner crossings of `crossings/tubsteerdac_crossings.toml` (not part of CI) |
| `make mismatch` | Runs the mismatch runs beyond CI (linearity at ss_cold and ss_hot, fullscale at tt, 10 fixed seeds each) |

`make check` is the test command. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off. `make check` prefixes each line with the configuration that printed it.

![Full-scale sine at tt](doc/sine.png)

The plot is made by `make` from the sine_short bench (`signoff sim signoff/tubsteerdac.toml sine_short --corner tt`), on the core with every drawn block extracted. Its SFDR equals that of the 64 quantized codes alone, so it shows the test signal and not the circuit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V. Array, ladders, servo, bias and the pull-ups of the switch drivers. |
| VDDD | supply | 1.62 to 1.98 V, at most 0.05 V above VDDA. Front end, clock buffer, latches and the pull-downs of the switch drivers. |
| VSS | ground | Common ground. |
| CLK | input | 100 MHz sample clock. D is registered on its rising edge and the output updates on the next falling edge. |
| D[7:0] | input | Offset-binary code, D[7] is bit 1 (MSB). |
| RST_N | input | Asserted low, asynchronously, with a synchronised release. Parks the front end's register at code 128 at once. The analog latches follow only at the next falling edge of CLK. |
| IREF | input | 25 uA sourced into the pin, which sits near 0.7 V. Sets the unit current (IREF x R1 / R2). |
| OUTP, OUTN | output | Differential output, 400 ohm to VDDA on each side. |

Both supply pins are meant for the same supply voltage, and VDDD must not exceed VDDA by more than 0.05 V. The switch drivers pull the switch gates up to VDDA, so VDDD above VDDA no longer lifts the tail under a switch pair. VDDD 0.36 V below VDDA (1.62 V against 1.98 V) was run at one corner crossing and held every row there.

The analog latches have no reset. With CLK stopped the output keeps the code that the latches hold, whatever RST_N does, so after power-up CLK must run for one falling edge with RST_N low before the output is at code 128.

The core (`spice/dac_core.spice`) has two more pins, VGO and VG, the two ends of the servo loop, which the IP level joins. They are separate only so that the loop-gain testbench can open the loop.

## Operation

D is registered on the rising edge of CLK and must be set up 0.26 ns before it and held 0.11 ns after it (the routed front end at the flow's slow corner with the 5 % derate). The analog latches take the registered code on the next falling edge, half a period after the rising edge that registers D. A release of RST_N up to 0.14 ns after a rising edge is taken by that edge, and one 0.76 ns or more after it by the next, and the third rising edge after the release takes the first code.

Both stages of the analog latches are open for a short time after the CLK pin rises (the own row clock_window_end_ns holds its end to 0.16 ns at ff_cold). The front end's flow holds every change of its outputs to at least 0.26 ns after the pin.

The unit current follows IREF and the load follows res_high_po, so the full-scale swing follows the resistor corner and temperature. The kit's res_high_po model has no voltage coefficient, so no figure here shows the distortion it adds to the resistor-loaded output.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, `dac_core.spice`, which wires them and carries the estimated loads of the routes between them, and `tubsteerdac.spice`, the IP with the front end ahead of the core |
| `layout/` | One Magic Tcl script per drawn block, and the scripts that plot them |
| `rtl/` | The front end (`dac_frontend.sv`) |
| `flow/` | The front end's OpenROAD flow settings, constraints and run script |
| `model/` | The real-number model of the IP, its testbench for ramps and tones, and the logic testbench |
| `benches/` | One ngspice deck per bench, the shared bench conditions (`bench.spice`) and the data stimulus |
| `scripts/` | The Tcl extractors, the model's command benches, the flow report, the front end's netlist writer, the finger merge, the code sequences, the stimulus writer, the area estimate and the plots |
| `tests/` | tcltest tests of the extractors, the finger merge and the resistor widths, with the inputs they read in `tests/cases/` |
| `tests/faults/` | The planted faults, each a patch that sign-off applies to a copy |
| `signoff/` | The sign-off configurations (`tubsteerdac.toml` for the whole DAC, one for each drawn block), the locked limits and the open items |
| `crossings/` | The configurations of the corner crossings and of the mismatch runs, run outside CI |
| `doc/` | The datasheet, the design review table, the notes of each block and its layout, the crossings and the mismatch runs |

`benches/stimulus/*.spice` are written by `scripts/stimulus.tcl`, `tests/cases/*` by `tests/make_cases.tcl`, `doc/layout_array.png` by `layout/plot_layout.py`, the other `doc/layout_*.png` by `layout/plot_block.py`, `doc/sine.png` by `scripts/plot_sine.tcl` and `doc/datasheet_*.png` by `scripts/plot_datasheet.tcl`. Each is committed with its generator.

## Run times

The CI run above took 2603 s (43 minutes) for the whole `make check` on an 8-core machine, about 297 CPU-minutes in all, against the 30 minutes aimed at. The tests, the drawing and extraction of the blocks, the front end's flow and the seven block configurations took the first 4 minutes, side by side. The whole DAC's configuration then took 40 minutes, 38 for its rows and 2 for its faults.

| Run | Wall time in the CI run, beside the other runs |
|---|---|
| one start-up corner (a 1 us run and two 10 us supply ramps, extracted core) | 18 to 21 minutes |
| the convert bench (IP, tt) | 19 minutes |
| the power bench (IP, tt) | 5.6 minutes |
| one settling run (extracted core) | 3.9 to 5.6 minutes |
| one model_inl run (292 periods of the extracted core, then the model) | 5.1 to 5.5 minutes |
| one linearity ramp (256 codes on the extracted core) | 4.3 to 5.0 minutes |
| one fullscale run (IP) | 2.0 to 2.6 minutes |
| one model_sfdr run (36 periods of the extracted core, then two Icarus runs of the model) | 44 to 53 s |
| the front end's flow | 3 minutes |
| one block configuration (DRC, LVS, extraction and its own bench at five corners) | 1 to 4 minutes |

The five start-up corners and the convert bench are the longest single runs.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason. It is empty: every row of the specification is built and met in CI, and every configuration ends SIGNOFF PASS.

The blocks are drawn and judged one by one, and the macro that places them together, with its LEF, is not built yet. Until it is, the routes between blocks are estimated loads in `dac_core`, and wire resistance is extracted only in the ladder's and the latch's own configurations. The corner crossings and the mismatch runs beyond CI were made before every block was drawn, and noise was not estimated. CI takes 43 minutes, not the 30 minutes aimed at (see Run times).
