# tubsteerdac

tubsteerdac is an 8-bit, 100 MS/s differential current-steering DAC, hard IP on SKY130, that drives the transmit pre-driver of an ultrasonic flow meter. It delivers about 1 mA full scale per side into a 400 ohm res_high_po network to VDDA on each output, about 0.8 V peak-to-peak differential, with a 1 pF next-stage load on each output.

The DAC is a low-superposition binary-weighted design after Halbert and Shill ("An 18-Bit D/A Converter for High-Performance Digital Audio Applications", section III.a). Bits 1 to 3 come from seven equal 125 uA unit cells wired 4-2-1, with no thermometer decoder. Bits 4 to 8 come from five more unit cells that feed one R-2R ladder on each output. A reference servo holds every unit at 125 uA from a bench reference current, and per-cell latches and switch drivers are clocked from CLK. The IP has no trim, so every linearity figure is untrimmed.

Every analog block is hand-written SPICE at transistor level, and the 12-cell source-and-switch array (`dac_array`) is drawn in Magic from the kit's device generators. The front end is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow, and the IP level (`spice/tubsteerdac.spice`) simulates its routed netlist with each kit cell extracted. A real-number SystemVerilog model of the IP takes its parameters from transistor runs of the core. The user guide is [doc/datasheet.rst](doc/datasheet.rst).

```
 D[7:0] --> dac_frontend --> 12 x dac_latch --> 12 x dac_driver --> dac_array (12 cells) --> OUTP, OUTN
 RST_N ---> (rising CLK)      (falling CLK)      (switch gates)        |  cells 0-6: OUTP / OUTN
 CLK -----> dac_clkbuf ----------^                                     |  cells 7-11: ladder nodes
 IREF ----> dac_bias (diode, R1 copy, replica + R2, VCAS) --> dac_ota --> VG    2 x dac_ladder: 400 ohm per side
```

Each unit cell steers its current to one of the two outputs. OUTN receives the currents of the ones and OUTP those of the zeros, so V(OUTP) - V(OUTN) rises with the code.

## Results

Every figure below comes from `signoff run signoff/tubsteerdac.toml` as run by `bash .ci/run` on a fresh clone of commit 452e2ba, unless a row says otherwise. The commit after it changed only documents, plots and the open-items file. The transistor benches simulate the extraction of the drawn array (Magic, capacitance only) with every other analog block as its schematic with estimated wire loads. The settling, power, convert and fullscale benches drive the whole IP, with the front end's routed netlist and its extracted kit cells. Each row gives the worst value over the four corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high) and ff_cold (1.98 V, -40 C, passives low). VDDD equals VDDA at each corner. The rows with samples take 10 fixed-seed mismatch samples at tt (linearity), 3 at tt (model agreement) or 10 at each corner (model SFDR).

| Row | Limit | Worst | Where | Range | Source | Bench |
|---|---|---|---|---|---|---|
| superposition_lsb | at most 0.25 LSB | 0.056 LSB | ss_hot | from 0.029 | extracted array | superposition |
| array_superposition_lsb | at most 0.25 LSB | 0.056 LSB | ss_hot | from 0.029 | extracted array | array_superposition, in `signoff/dac_array.toml` |
| dnl_lsb | at most 0.6 LSB | 0.44 LSB | tt, sample 9 | from 0.10 | extracted array | linearity |
| inl_lsb | at most 1 LSB | 0.28 LSB | tt, sample 9 | from 0.087 | extracted array | linearity |
| settling_fullscale_ns | at most 5 ns | 4.33 ns | ss_hot | from 2.40 | extracted array, IP | settling |
| settling_carry_ns | at most 5 ns | 0.71 ns | ss_cold | from 0.33 | extracted array, IP | settling |
| servo_phase_margin_deg | at least 55 deg | 64.2 deg | ff_cold | up to 74.1 | extracted array | servo_loop |
| startup_us | at most 5 us | 0.110 us | ss_hot | from 0.052 | extracted array | startup |
| power_mw | at most 10 mW | 3.51 mW | tt | | extracted array, IP | power |
| sfdr_db | at least 50 dB | 62.8 dB | ff_cold, sample 9 | up to 65.7 (40 runs) | model | model_sfdr |
| model_inl_agreement_lsb | at most 0.2 LSB | 0.015 LSB | tt, sample 1 | from 0.012 | model against extracted array | model_inl |
| function_typ_lsb | at most 1 LSB | 0.015 LSB | tt | | extracted array, IP | convert |
| function_swing_vppd | 0.60 to 1.00 V | 0.651 V | ff_cold | up to 0.915 | extracted array, IP | fullscale |
| logic_failures | 0 | 0 | Icarus | | RTL and model | logic |
| flow_setup_slack_ns | at least 0 ns | 0.869 ns | slow Liberty | | routed front end | flow |
| flow_hold_slack_ns | at least 0 ns | 0.099 ns | fast Liberty | | routed front end | flow |
| flow_violations | 0 | 0 | | | routed front end | flow |
| glitch_pvs (stretch) | at most 10 pV·s | 0.53 pV·s | ss_cold | from 0.21 | extracted array, IP | settling |
| sfdr_stretch_db (stretch) | at least 60 dB | 62.8 dB | ff_cold, sample 9 | up to 65.7 | model | model_sfdr |
| supply_offset_v (own) | -0.02 to 0.02 V | 0.0018 V | tt | from 0.0017 | extracted array | servo_loop |
| settling_vddd_high_ns (own) | at most 5 ns | 4.25 ns | ss_hot, VDDD 1.77 V | | extracted array, IP | settling |
| switch_margin_vddd_high_v (own) | at least 0 V | 0.081 V | ss_hot, VDDD 1.77 V | | extracted array, IP | settling |
| superposition_vddd_high_lsb (own) | at most 0.25 LSB | 0.052 LSB | ss_hot, VDDD 1.77 V | | extracted array | superposition |
| switch_margin_ff_hot_v (own) | at least 0 V | 0.144 V | ff, 125 C, VDDA 1.62 V, VDDD 1.67 V, passives low | | extracted array, IP | settling |
| toggle_error_lsb (own) | at most 0.5 LSB | 0.0076 LSB | ss_hot | from 0.0046 | extracted array, IP | fullscale |
| reset_error_lsb (own) | at most 0.5 LSB | 0.00006 LSB | ss_cold | | extracted array, IP | fullscale |
| clock_window_end_ns (own) | at most 0.16 ns | 0.153 ns | ff_cold | | extracted array | clock_window |
| sfdr_typ_db (own) | at least 50 dB | 65.5 dB | tt, no mismatch | | model | model_sfdr |

`signoff run signoff/dac_array.toml` in the same CI run ended SIGNOFF PASS: no DRC error in KLayout or Magic, an LVS match in Netgen and array_superposition_lsb met at every corner, on a drawn area of 9430 um2 (440.9 um by 21.4 um). Every planted fault was caught:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/layout_open_source_finger.patch` | one source finger of the array left open in the layout | LVS of `signoff/dac_array.toml` |
| `tests/faults/ota_miller_cap_to_ground.patch` | the servo's Miller capacitor on VSS | servo_phase_margin_deg (5.1 to 12.6 deg over the four corners) |
| `tests/faults/ladder_series_arm_doubled.patch` | the ladder's series arm from the output to L4 drawn two units long | the model's SFDR, row sfdr_typ_db (39.6 dB at tt) |
| `tests/faults/frontend_park_code_127.patch` | the front end parks at code 127 in reset | the logic testbench, row logic_failures (11 failures) |

The convert bench also prints the transistors' SFDR of its 128-sample sine, 57.4 dB at tt. That equals the SFDR of the quantized codes alone, so the figure is limited by the test signal and not by the circuit. The model run on the same 128-sample sine at tt gives 57.4 dB (model_sfdr, `convert_sine_sfdr_db`).

![Layout of the array](doc/layout_array.png)

The layout picture is made by `make layout` from the GDS that `layout/dac_array.tcl` writes. The datasheet's plots (DNL and INL, the settling steps at ss_hot and the model's spectrum) are made by `make datasheet` from the folder of the last `make check`.

![Converted ramp and sine at tt](doc/convert.png)

The plot was made from the convert bench at tt in the CI run above, and `make` makes it again (`signoff sim signoff/tubsteerdac.toml convert --corner tt`).

## Using it

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Magic, Netgen, KLayout (with its Python module for the layout picture), Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Tcl 8.6 with tcllib, gnuplot and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages and checks that the others are present.

| Command | What it does |
|---|---|
| `make` | Writes the bench stimulus, runs the convert bench at tt and plots `doc/convert.png` |
| `make layout` | Draws the array into `build/layout/dac_array.gds` and plots `doc/layout_array.png` |
| `make frontend` | Runs the front end through the OpenROAD flow into `build/frontend` and writes its SPICE netlist with extracted kit cells |
| `make check` | Runs the extractor tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make datasheet` | Plots the datasheet's curves from `build/signoff/tubsteerdac` |
| `make crossings` | Runs the benches at the corner crossings of `crossings/tubsteerdac_crossings.toml` (not part of CI) |
| `make mismatch` | Runs the mismatch runs beyond CI (linearity at ss_cold and ss_hot, fullscale at tt, 10 fixed seeds each) |

`make check` is the test command. Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V. Array, ladders, servo and bias. |
| VDDD | supply | 1.62 to 1.98 V, at most 0.05 V above VDDA. Front end, clock buffer, latches and drivers. |
| VSS | ground | Common ground. |
| CLK | input | 100 MHz sample clock. D is registered on its rising edge and the output updates on its falling edge. |
| D[7:0] | input | Offset-binary code, D[7] is bit 1 (MSB). |
| RST_N | input | Asserted low, asynchronously, with a synchronised release. Parks the front end's register at code 128 at once. The analog latches follow only at the next falling edge of CLK. |
| IREF | input | 25 uA sourced into the pin. Sets the unit current (IREF x R1 / R2). |
| OUTP, OUTN | output | Differential output, 400 ohm to VDDA on each side. |

Both supply pins are meant for the same supply voltage, and VDDD must not exceed VDDA by more than 0.05 V. The on switch's gate sits at VDDD, so VDDD above VDDA lifts the tail under each switch pair while the output stays put. At ff, 125 C with passives high and VDDA at 1.62 V the switch keeps 85 mV of V_DS - V_dsat with equal supplies, 44 mV with VDDD 0.05 V above VDDA and -28 mV with VDDD 0.15 V above VDDA (settling bench of the corner crossings). VDDD below VDDA has not been run.

The analog latches have no reset. With CLK stopped the output keeps the code that the latches hold, whatever RST_N does, so after power-up CLK must run for one falling edge with RST_N low before the output is at code 128.

The core (`spice/dac_core.spice`) has two more pins, VGO and VG, the two ends of the servo loop, which the IP level joins. They are separate only so that the loop-gain testbench can open the loop.

## Operation

D is registered on the rising edge of CLK. The bench changes it 1 ns after each rising edge, and the front end was timed with D arriving 0.9 to 1.2 ns after that edge. The analog latches take the registered code on the next falling edge, so the output follows D by 1.5 periods. After RST_N rises, the third rising edge takes the first code.

Both stages of the analog latches are open for about 0.07 to 0.09 ns after the CLK pin rises, until 0.15 ns (ff_cold) to 0.20 ns (tt) after the pin. The front end's flow holds every change of its outputs to at least 0.26 ns after the pin, and at ff_cold the earliest change came 0.38 ns after it.

The unit current follows IREF and the load follows res_high_po, so the full-scale swing follows the resistor corner and temperature (0.651 V at ff_cold to 0.915 V at ss_hot in the CI run). The bench's 1 Mohm on IREF takes about 0.7 uA, so full scale at tt is 0.772 V and code 128 sits at +0.5 LSB.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, `dac_core.spice`, which wires them, and `tubsteerdac.spice`, the IP with the front end ahead of the core |
| `rtl/` | The front end (`dac_frontend.sv`) |
| `flow/` | The front end's OpenROAD flow settings, constraints and run script |
| `model/` | The real-number model of the IP, its testbench for ramps and tones, and the logic testbench |
| `benches/` | One ngspice deck per bench, the shared bench conditions (`bench.spice`) and the data stimulus |
| `scripts/` | The Tcl extractors, the model's command benches, the flow report, the front end's netlist writer, the code sequences, the stimulus writer, the area estimate and the plots |
| `tests/` | tcltest tests of the extractors, with the inputs they read in `tests/cases/` |
| `layout/` | The Magic Tcl script that draws the array, and the script that plots it |
| `tests/faults/` | The planted faults, each a patch that sign-off applies to a copy |
| `signoff/` | The sign-off configurations (`tubsteerdac.toml` for the whole DAC, `dac_array.toml` for the drawn array), the locked limits and the open items |
| `crossings/` | The configurations of the corner crossings and of the mismatch runs, run outside CI |
| `doc/` | The datasheet, the design review table, the notes of each block, the crossings and the mismatch runs |

`benches/stimulus/*.spice` are written by `scripts/stimulus.tcl`, `tests/cases/*` by `tests/make_cases.tcl`, `doc/layout_array.png` by `layout/plot_layout.py`, `doc/convert.png` by `scripts/plot_convert.tcl` and `doc/datasheet_*.png` by `scripts/plot_datasheet.tcl`. Each is committed with its generator.

## Run times

The CI run above took 5851 s (98 minutes) for the whole `make check` on an 8-core machine, about 527 CPU-minutes in all, against the 30 minutes that the plan aimed at. The tests, the array's layout and the front end's flow take about 4 minutes, the array's own configuration 2 minutes, the whole DAC's rows 92 minutes and its faults 2 minutes.

| Run | Time in the CI run |
|---|---|
| one model_sfdr run (36 periods of the core in ngspice, then two Icarus runs of the model) | 103 to 136 s (81 to 103 s of ngspice, 22 to 33 s of Icarus) |
| one model_inl run (292 periods of the core) | 12 to 12.5 minutes |
| one linearity ramp (256 codes on the core) | about 11 minutes |
| one start-up corner (1 us reference and two 15.5 us supply ramps) | about 28.5 minutes |
| one settling run on the IP | 16.5 to 18 minutes |
| the convert bench on the IP at tt | 44 minutes |
| the power bench on the IP at tt | 6.5 minutes |
| the front end's flow | about 2 minutes |

The run is long for three reasons. The extraction splits every finger, so the drawn array holds 224 transistors where its schematic had 56. The front end's flip-flops and clock tree add 454 transistors to the 513 of the core and switch on every rising edge, so the IP benches take about 2.5 times as long as the core alone. Sign-off starts the runs in the order of the locked rows, so the convert bench, the longest single run, starts only after the 40 model_sfdr runs and ends the measurement alone. The faults are aimed at short rows (the servo's phase margin, one model_sfdr run at tt and the Icarus testbench).

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason. It is empty: every row of the specification is built and met in CI, and both configurations end SIGNOFF PASS.

CI draws mismatch on the linearity bench (10 fixed seeds at tt), the model's agreement (3 seeds at tt) and the model's SFDR (10 seeds at each corner). The same seeds were run once at ss_cold and ss_hot on the linearity bench and at tt on the fullscale bench, on the core before the front end was added, and every figure held (see `doc/mismatch.rst`). Fourteen corner crossings outside the four locked corners were run once on the superposition, settling, servo_loop and fullscale benches, and start-up at four of them, also before the front end was added (see `doc/crossings.rst`). Every row held there except the on switch's margin with VDDD 0.15 V above VDDA, which set the pin rule at 0.05 V. Linearity, power and convert were not run at the crossings, and VDDD below VDDA has not been run. Noise was not estimated. Only the array is drawn, and the area of the other blocks in the datasheet is an estimate. CI takes 98 minutes, not the 30 minutes aimed at (see Run times).
