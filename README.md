# tubsteerdac

tubsteerdac is an 8-bit, 100 MS/s differential current-steering DAC, hard IP on SKY130, that drives the transmit pre-driver of an ultrasonic flow meter. It delivers about 1 mA full scale per side into a 400 ohm res_high_po network to VDDA on each output, about 0.8 V peak-to-peak differential, with a 1 pF next-stage load on each output.

The DAC is a low-superposition binary-weighted design after Halbert and Shill ("An 18-Bit D/A Converter for High-Performance Digital Audio Applications", section III.a). Bits 1 to 3 come from seven equal 125 uA unit cells wired 4-2-1, with no thermometer decoder. Bits 4 to 8 come from five more unit cells that feed one R-2R ladder on each output. A reference servo holds every unit at 125 uA from a bench reference current, and per-cell latches and switch drivers are clocked from CLK. The IP has no trim, so every linearity figure is untrimmed.

Every analog block is hand-written SPICE at transistor level, and the 12-cell source-and-switch array (`dac_array`) is drawn in Magic from the kit's device generators. Every bench simulates the extracted array with the other blocks as schematics. The front end and the real-number model are not built yet (see [Open items](#open-items)).

```
 D[7:0] ----------------------> 12 x dac_latch --> 12 x dac_driver --> dac_array (12 cells) --> OUTP, OUTN
                                 (falling CLK)      (switch gates)        |  cells 0-6: OUTP / OUTN
 CLK -----> dac_clkbuf ------------^                                      |  cells 7-11: ladder nodes
 IREF ----> dac_bias (diode, R1 copy, replica + R2, VCAS) --> dac_ota --> VG    2 x dac_ladder: 400 ohm per side
```

Each unit cell steers its current to one of the two outputs. OUTN receives the currents of the ones and OUTP those of the zeros, so V(OUTP) - V(OUTN) rises with the code.

## Results

Every figure below simulates the extraction of the drawn array (Magic, capacitance only) with every other block as its schematic with estimated wire loads. It comes from `signoff run signoff/tubsteerdac.toml` as run by `bash .ci/run` on a fresh clone of this release, unless a row says otherwise, and gives the worst value over the four corners: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, passives high), ss_hot (1.62 V, 125 C, passives high) and ff_cold (1.98 V, -40 C, passives low). VDDD equals VDDA at each corner. The linearity rows are the worst of 10 fixed-seed mismatch samples at tt.

| Row | Limit | Worst | Where | Other corners or samples | Bench |
|---|---|---|---|---|---|
| superposition_lsb | at most 0.25 LSB | 0.056 LSB | ss_hot | from 0.029 | superposition |
| array_superposition_lsb | at most 0.25 LSB | 0.056 LSB | ss_hot | from 0.029 | array_superposition, in `signoff/dac_array.toml` |
| dnl_lsb | at most 0.6 LSB | 0.44 LSB | tt, sample 9 | from 0.10 | linearity |
| inl_lsb | at most 1 LSB | 0.28 LSB | tt, sample 9 | from 0.087 | linearity |
| settling_fullscale_ns | at most 5 ns | 4.32 ns | ss_hot | from 2.40 | settling |
| settling_carry_ns | at most 5 ns | 0.70 ns | ss_cold | from 0.33 | settling |
| servo_phase_margin_deg | at least 55 deg | 64.2 deg | ff_cold | up to 74.1 | servo_loop |
| startup_us | at most 5 us | 0.110 us | ss_hot | from 0.052 | startup |
| power_mw | at most 10 mW | 3.38 mW | tt | | power |
| function_typ_lsb | at most 1 LSB | 0.015 LSB | tt | | convert |
| function_swing_vppd | 0.60 to 1.00 V | 0.651 V | ff_cold | up to 0.915 | fullscale |
| glitch_pvs (stretch) | at most 10 pV·s | 0.68 pV·s | ss_cold | from 0.18 | settling |
| supply_offset_v (own) | -0.02 to 0.02 V | 0.0018 V | tt | from 0.0017 | servo_loop |
| settling_vddd_high_ns (own) | at most 5 ns | 4.25 ns | ss_hot, VDDD 1.77 V | | settling |
| switch_margin_vddd_high_v (own) | at least 0 V | 0.081 V | ss_hot, VDDD 1.77 V | | settling |
| superposition_vddd_high_lsb (own) | at most 0.25 LSB | 0.052 LSB | ss_hot, VDDD 1.77 V | | superposition |
| switch_margin_ff_hot_v (own) | at least 0 V | 0.144 V | ff, 125 C, VDDA 1.62 V, VDDD 1.67 V, passives low | | settling |
| sfdr_db, model_inl_agreement_lsb, sfdr_stretch_db | | not built yet | | | the model |
| logic_failures, flow rows | | not built yet | | | the front end |

`signoff run signoff/dac_array.toml` in the same CI run ended SIGNOFF PASS: no DRC error in KLayout or Magic, an LVS match in Netgen and array_superposition_lsb met at every corner, on a drawn area of 9430 um2 (440.9 um by 21.4 um). Both planted faults were caught. The layout fault (an open source finger) failed LVS, and the circuit fault (the servo's Miller capacitor on VSS) took the phase margin down to 5.1 to 12.6 deg.

The convert bench also prints the transistors' SFDR of its 128-sample sine, 57.4 dB at tt. That equals the SFDR of the quantized codes alone, so the figure is limited by the test signal and not by the circuit.

The settling bench also prints the tail's lowest point during each measured step against its settled value, the crossing level of the switch gates and the delay from the CLK pin to the switch gates. In the same run the tail fell by at most 0.09 V during a step (ff_cold), the gates crossed at 91 % to 96 % of VDDD, and the clock path took 0.30 ns (ff_cold) to 0.67 ns (ss_cold).

![Layout of the array](doc/layout_array.png)

The layout picture is made by `make layout` from the GDS that `layout/dac_array.tcl` writes.

![Converted ramp and sine at tt](doc/convert.png)

The plot was made from the convert bench at tt (`signoff sim signoff/tubsteerdac.toml convert --corner tt`), and `make` makes it again.

## Using it

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45, Magic, Netgen, KLayout (with its Python module for the layout picture), Tcl 8.6 with tcllib, gnuplot and `signoff`, the project's sign-off tool. `.ci/run` installs the Debian packages and checks that the others are present.

| Command | What it does |
|---|---|
| `make` | Writes the bench stimulus, runs the convert bench at tt and plots `doc/convert.png` |
| `make layout` | Draws the array into `build/layout/dac_array.gds` and plots `doc/layout_array.png` |
| `make check` | Runs the extractor tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make crossings` | Runs the benches at the corner crossings of `crossings/tubsteerdac_crossings.toml` (not part of CI) |
| `make mismatch` | Runs the mismatch runs beyond CI (linearity at ss_cold and ss_hot, fullscale at tt, 10 fixed seeds each) |

Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off. While items stand in `signoff/pending` the run ends `SIGNOFF OPEN`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | 1.62 to 1.98 V. Array, ladders, servo and bias. |
| VDDD | supply | 1.62 to 1.98 V, at most 0.05 V above VDDA. Clock buffer, latches and drivers. |
| VSS | ground | Common ground. |
| CLK | input | 100 MHz sample clock. The output updates on its falling edge. |
| D[7:0] | input | Offset-binary code, D[7] is bit 1 (MSB). |
| IREF | input | 25 uA sourced into the pin. Sets the unit current (IREF x R1 / R2). |
| OUTP, OUTN | output | Differential output, 400 ohm to VDDA on each side. |

Both supply pins are meant for the same supply voltage, and VDDD must not exceed VDDA by more than 0.05 V. The on switch's gate sits at VDDD, so VDDD above VDDA lifts the tail under each switch pair while the output stays put. The switch's margin (V_DS - V_dsat at full scale) is smallest where its threshold is lowest and the output falls furthest, which is ff at 125 C with passives high. There, with VDDA at 1.62 V, it is 85 mV with equal supplies, 44 mV with VDDD 0.05 V above VDDA and -28 mV with VDDD 0.15 V above VDDA, so the switch leaves saturation at about 0.11 V of difference (settling bench of the corner crossings). At ss_hot the same switch keeps 81 mV with VDDD 0.15 V above VDDA (row switch_margin_vddd_high_v in the CI run). VDDD below VDDA has not been run.

The core (`spice/dac_core.spice`) has two more pins, VGO and VG, the two ends of the servo loop. You must join them. They are separate only so that the loop-gain testbench can open the loop.

## Operation

D must be stable from 1 ns after the rising edge of CLK until the falling edge, when the latches take it and the output updates. Without the front end, the output follows D by half a period. D must not change within about 0.13 ns after the rising edge, because both latch stages are open briefly there.

The unit current follows IREF and the load follows res_high_po, so the full-scale swing follows the resistor corner and temperature (0.65 V at ff_cold to 0.91 V at ss_hot in the CI run). The bench's 1 Mohm on IREF takes about 0.7 uA, so full scale at tt is 0.772 V and code 128 sits at +0.5 LSB.

## Files

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and `dac_core.spice`, which wires them |
| `benches/` | One ngspice deck per bench, the shared bench conditions (`bench.spice`) and the data stimulus |
| `scripts/` | The Tcl extractors, the code sequences, the stimulus writer and the plot |
| `tests/` | tcltest tests of the extractors, with the inputs they read in `tests/cases/` |
| `layout/` | The Magic Tcl script that draws the array, and the script that plots it |
| `tests/faults/` | The planted faults, each a patch that sign-off applies to a copy |
| `signoff/` | The sign-off configurations (`tubsteerdac.toml` for the whole DAC, `dac_array.toml` for the drawn array), the locked limits and the open items |
| `crossings/` | The configuration of the corner crossings, run outside CI |
| `doc/` | The design review table, the notes of each block, the crossings and the mismatch runs |

`benches/stimulus/*.spice` are written by `scripts/stimulus.tcl`, `tests/cases/*` by `tests/make_cases.tcl` and `doc/layout_array.png` by `layout/plot_layout.py`. Each is committed with its generator.

## Run times

The CI run above took 3375 s (56 minutes) for the whole `make check` on an 8-core machine, 313 CPU-minutes in all. The extraction splits every finger, so the drawn array holds 224 transistors where its schematic had 56, and one linearity ramp (256 codes at 100 MS/s, one ngspice thread) took 696 to 815 s there, with ten seeds and the other benches sharing the eight cores. The start-up bench is the longest, at 27 to 31 minutes for each corner, because the clock runs through a 1 us reference run and both 15.5 us supply-ramp runs. One settling run took 7 to 9 minutes, the convert bench 15 minutes, and the array's own configuration 2 minutes with its DRC, LVS and fault.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason. The front end with its flow, the real-number model, their rows, the two planted faults that go with them and the datasheet are not built yet.

CI draws mismatch on the linearity bench only (10 fixed seeds at tt). The same seeds were run once at ss_cold and ss_hot on the linearity bench and at tt on the fullscale bench, and every figure held (see `doc/mismatch.rst`). Fourteen corner crossings outside the four locked corners were run once on the superposition, settling, servo_loop and fullscale benches, and start-up at four of them (see `doc/crossings.rst`). Every row held there except the on switch's margin with VDDD 0.15 V above VDDA, which set the pin rule at 0.05 V. Linearity, power and convert were not run at the crossings, and VDDD below VDDA has not been run. Noise was not estimated.
