tubsteerdac datasheet
=====================

tubsteerdac is an 8-bit, 100 MS/s differential current-steering DAC for SKY130, delivered as
hard IP. It drives the transmit pre-driver of an ultrasonic flow meter with about 1 mA full
scale per side into a 400 ohm res_high_po network to VDDA on each output, which is about
0.8 V peak-to-peak differential with a 1 pF load on each output. The IP has no trim, so every
linearity figure below is untrimmed.

Functions
---------

The DAC is a low-superposition binary-weighted design after Halbert and Shill ("An 18-Bit
D/A Converter for High-Performance Digital Audio Applications", section III.a). Bits 1 to 3
come from seven equal 125 uA unit cells wired 4-2-1 with no thermometer decoder, and bits 4
to 8 come from five more unit cells that feed one R-2R ladder on each output. Each unit cell
is an nfet_01v8 source under a cascode with a switch pair above it.

.. code-block:: text

    D[7:0] --> dac_frontend --> 12 x dac_latch --> 12 x dac_driver --> dac_array --> OUTP, OUTN
    RST_N ---> (rising CLK)     (falling CLK)      (switch gates)        |  2 x dac_ladder
    CLK -----> dac_clkbuf ---------^                                     |  400 ohm per side
    IREF ----> dac_bias --> dac_ota --> VG (gate line of the twelve sources)

You supply the code D in offset binary. The front end registers it on the rising edge of CLK,
the twelve analog latches take it on the next falling edge, half a period later, and the output
follows. OUTN receives the currents of the ones and OUTP those of the zeros, so
V(OUTP) - V(OUTN) rises with the code, from about -0.40 V at code 0 to +0.40 V at code 255 at
tt (0.793 V full scale in the fullscale bench of the CI run named under Results). One LSB is
about 3.1 mV differential, and code 128 sits half an LSB above zero.

A reference servo holds every unit current at IREF x R1 / R2. It is a two-stage Miller OTA
compensated by a cap_mim_m3_1 capacitor, the only feedback loop in the IP. The unit current
follows IREF and the output network follows res_high_po, so the full-scale swing follows the
resistor corner and the temperature.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - 1.62 to 1.98 V. Array, ladders, servo, bias and the pull-ups of the switch drivers.
   * - VDDD
     - supply
     - 1.62 to 1.98 V and at most 0.05 V above VDDA. Front end, clock buffer, latches and
       the pull-downs of the switch drivers.
   * - VSS
     - ground
     - Common ground.
   * - CLK
     - input
     - 100 MHz sample clock. The front end registers D on its rising edge and the output
       updates on the next falling edge.
   * - D[7:0]
     - input
     - Offset-binary code, D[7] is bit 1 (MSB).
   * - RST_N
     - input
     - Asserted low, asynchronously. The front end's register parks at code 128 at once, and
       the analog latches follow only at the next falling edge of CLK. Release is synchronised
       by two flops, so the third rising edge after RST_N rises takes the first code.
   * - IREF
     - input
     - 25 uA sourced into the pin, which sits near 0.7 V. Sets the unit current.
   * - OUTP, OUTN
     - output
     - Differential current output into the internal 400 ohm network to VDDA on each side.

The switch drivers pull the switch gates up to VDDA, so the on switch keeps its margin when
VDDD is above VDDA. Both supplies are meant to come from one source. VDDD below VDDA by up to
0.36 V was run at the corner crossings and is allowed.

Note that the analog latches have no reset. With CLK stopped, the output keeps whatever code
the latches hold, whatever the level of RST_N. After power-up you must run CLK for at least one
falling edge with RST_N low before the output is at code 128.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Condition
   * - Sample rate
     - 100 MS/s
     - CLK at 100 MHz, 50 % duty cycle
   * - Latency, D to output update
     - 0.5 period
     - from the rising edge that registers D to the next falling edge
   * - D setup to the CLK pin's rising edge
     - 0.26 ns
     - flow's slow corner (ss, 100 C, 1.60 V) with the 5 % derate
   * - D hold after the CLK pin's rising edge
     - 0.11 ns
     - flow's slow corner with the 5 % derate (0.05 ns at the fast corner)
   * - RST_N release, setup (recovery) to the CLK pin's rising edge
     - -0.14 ns
     - flow's fast corner (ff, -40 C, 1.95 V), so a release up to 0.14 ns after the edge is
       still taken by it
   * - RST_N release, hold (removal) after the CLK pin's rising edge
     - 0.76 ns
     - flow's slow corner, so a release 0.76 ns or more after the edge is taken by the next one
   * - Output settling to 0.5 LSB
     - see the results table
     - from the falling edge of CLK, full-scale step and major carry
   * - Front end output, earliest change
     - 0.26 ns after the CLK pin rises, or later
     - minimum output delay of the flow, the latches' open window plus 0.1 ns

Operating conditions
--------------------

Every figure is judged at five corners. VDDD equals VDDA at each of them.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 18 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - res_high_po and MIM
     - Role
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
     - typical figures, power, mismatch runs
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - headroom of the cells and the OTA
   * - ss_hot
     - ss
     - 1.62 V
     - 125 C
     - high
     - slowest output pole, settling
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - smallest load, fastest edges and front end
   * - ff_hot
     - ff
     - 1.62 V
     - 125 C
     - high
     - least V_DS - V_dsat of the on switch, which has its lowest threshold while the high
       resistors pull the output lowest

The bench around the IP is the same at every corner. Each supply comes through 1 ohm. CLK is
a 100 MHz square wave with 100 ps edges through 200 ohm, and each data input and RST_N has
150 ps edges through 500 ohm, changing 1 ns after a rising edge. The IREF source gives
25.7 uA with 1 Mohm and 1 pF to VSS, so that 25 uA reaches the pin at its operating voltage
(the own row iref_pin_ua under Results). Each output carries a 1 pF cap_mim_m3_1 to VSS.

Area
----

Every analog block is drawn. The table gives each block's drawn area from its own sign-off
configuration (``signoff run signoff/BLOCK.toml``, LVS figure ``BLOCK.area_um2``) in the CI run
named under Results, and the front end's die from its flow. The blocks are not yet placed
together, so the total is the sum of their areas before the macro's placement and supply
straps.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - Block
     - Copies
     - Area
     - Size of one copy
   * - Unit cell array (``dac_array``)
     - 1
     - 9430 um2
     - 440.9 um by 21.4 um with its dummies
   * - Output ladder (``dac_ladder``)
     - 2
     - 1966 um2
     - 68.25 um by 14.40 um
   * - Bias (``dac_bias``)
     - 1
     - 3261 um2
     - 66.90 um by 48.74 um, with the 1 pF VCAS capacitor over its resistors
   * - Servo OTA (``dac_ota``)
     - 1
     - 2440 um2
     - 76.49 um by 31.91 um, with the 2 pF Miller capacitor
   * - Latch (``dac_latch``)
     - 12
     - 2107 um2
     - 31.46 um by 5.58 um, one array column wide
   * - Switch driver (``dac_driver``)
     - 12
     - 2227 um2
     - 31.46 um by 5.90 um, one array column wide
   * - Clock buffer (``dac_clkbuf``)
     - 1
     - 56 um2
     - 5.80 um by 9.73 um
   * - Front end (``dac_frontend``)
     - 1
     - 2500 um2
     - placed and routed, 50 um by 50 um die with 33 cells of 480.5 um2
   * - Total
     -
     - about 23990 um2
     - before the blocks are placed together

Results
-------

Every figure below was made by one ``bash .ci/run`` on a clean clone of commit cc1ed50, which
ran ``signoff run`` on ``signoff/tubsteerdac.toml`` and on each block's own configuration, and
every configuration ended SIGNOFF PASS. The commit after it changed only documents and the
titles of the plots. Each row gives the worst value over the five corners and the samples. The
rows with samples take 10 fixed-seed mismatch samples at tt (linearity), 3 at tt (model
agreement) or 10 at each corner (model SFDR). The source column says what was simulated:

* extracted core: ngspice on ``dac_core`` with every analog block from its Magic extraction
  (capacitance only) and the routes between blocks as estimated loads;
* IP: the extracted core with the front end's routed netlist ahead of it, its kit cells from
  ``signoff extract`` and a kit capacitor for each net's wire load;
* model: the real-number model in Icarus, with parameters from the extracted core at the same
  corner and sample;
* RTL, routed front end: Icarus on the RTL, and OpenSTA and the flow's checks on the routed
  database.

Rows marked own are this project's additions to the specification's rows, and rows marked
stretch gate nothing.

Note that the kit's res_high_po model has its voltage-coefficient terms commented out, so no
simulation of this IP shows the voltage coefficient of the output networks or the ladders. The
linearity (dnl_lsb, inl_lsb, function_typ_lsb) and SFDR (sfdr_db, sfdr_stretch_db,
sfdr_typ_db) figures below therefore leave out the distortion that the poly resistors' voltage
coefficient adds to an R-loaded output.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 17 12 16 10

   * - Row
     - Limit
     - Worst
     - Where
     - Range
     - Source
     - Bench
   * - superposition_lsb
     - at most 0.25 LSB
     - 0.101 LSB
     - ff_hot
     - from 0.052
     - extracted core
     - superposition
   * - dnl_lsb
     - at most 0.6 LSB
     - 0.38 LSB
     - tt, sample 3
     - from 0.11
     - extracted core
     - linearity
   * - inl_lsb
     - at most 1 LSB
     - 0.28 LSB
     - tt, sample 5
     - from 0.088
     - extracted core
     - linearity
   * - settling_fullscale_ns
     - at most 5 ns
     - 4.54 ns
     - ss_hot
     - from 2.53
     - extracted core
     - settling
   * - settling_carry_ns
     - at most 5 ns
     - 1.27 ns
     - ss_hot
     - from 0.62
     - extracted core
     - settling
   * - servo_phase_margin_deg
     - at least 55 deg
     - 65.1 deg
     - ff_cold
     - up to 74.8
     - extracted core
     - servo_loop
   * - startup_us
     - at most 5 us
     - 0.119 us
     - ss_hot
     - from 0.058
     - extracted core
     - startup
   * - power_mw
     - at most 10 mW
     - 3.67 mW
     - tt
     - 
     - IP
     - power
   * - sfdr_db
     - at least 50 dB
     - 60.9 dB
     - ss_hot, sample 8
     - up to 65.9 (50 runs)
     - model
     - model_sfdr
   * - model_inl_agreement_lsb
     - at most 0.2 LSB
     - 0.023 LSB
     - tt, sample 1
     - from 0.020
     - model against extracted core
     - model_inl
   * - function_typ_lsb
     - at most 1 LSB
     - 0.024 LSB
     - tt
     - 
     - IP
     - convert
   * - function_swing_vppd
     - 0.60 to 1.00 V
     - 0.955 V
     - ff_hot
     - from 0.665 (ff_cold)
     - IP
     - fullscale
   * - logic_failures
     - 0
     - 0
     - Icarus
     - 
     - RTL and model
     - logic
   * - flow_setup_slack_ns
     - at least 0 ns
     - 0.869 ns
     - slow Liberty
     - 
     - routed front end
     - flow
   * - flow_hold_slack_ns
     - at least 0 ns
     - 0.099 ns
     - fast Liberty
     - 
     - routed front end
     - flow
   * - flow_violations
     - 0
     - 0
     - 
     - 
     - routed front end
     - flow
   * - glitch_pvs (stretch)
     - at most 10 pV·s
     - 2.28 pV·s
     - ss_hot
     - from 0.81
     - extracted core
     - settling
   * - sfdr_stretch_db (stretch)
     - at least 60 dB
     - 60.9 dB
     - ss_hot, sample 8
     - up to 65.9
     - model
     - model_sfdr
   * - supply_offset_v (own)
     - -0.02 to 0.02 V
     - 0.0020 V
     - ss_cold
     - from 0.0016
     - extracted core
     - servo_loop
   * - iref_pin_ua (own)
     - 24.9 to 25.1 uA
     - 25.05 uA
     - ff_hot
     - from 24.95 (ss_cold)
     - extracted core
     - servo_loop
   * - settling_vddd_high_ns (own)
     - at most 5 ns
     - 4.43 ns
     - ss_hot, VDDD 1.77 V
     - 
     - extracted core
     - settling
   * - switch_margin_vddd_high_v (own)
     - at least 0 V
     - 0.196 V
     - ss_hot, VDDD 1.77 V
     - 
     - extracted core
     - settling
   * - superposition_vddd_high_lsb (own)
     - at most 0.25 LSB
     - 0.065 LSB
     - ss_hot, VDDD 1.77 V
     - 
     - extracted core
     - superposition
   * - switch_margin_ff_hot_v (own)
     - at least 0.05 V
     - 0.076 V
     - ff_hot, VDDD 1.67 V
     - 
     - extracted core
     - settling
   * - saturation_margin_v (own)
     - at least 0.05 V
     - 0.076 V
     - ff_hot
     - up to 0.118
     - extracted core
     - settling
   * - toggle_error_lsb (own)
     - at most 0.5 LSB
     - 0.022 LSB
     - ss_cold
     - from 0.017
     - IP
     - fullscale
   * - reset_error_lsb (own)
     - at most 0.5 LSB
     - 0.00036 LSB
     - ss_hot
     - from 0.00005
     - IP
     - fullscale
   * - clock_window_end_ns (own)
     - at most 0.16 ns
     - 0.133 ns
     - ff_cold
     - 
     - extracted core
     - clock_window
   * - sfdr_typ_db (own)
     - at least 50 dB
     - 63.9 dB
     - tt, no mismatch
     - 
     - model
     - model_sfdr

The major carry (127 to 128) overshoots by about one LSB before it decays, so its settling
time is set by the decay of that overshoot and not by the edge (see the plot of the steps
below).

Each block's own configuration judges the block alone on its extraction, at the same five
corners, in a bench of its own. The ladder and the latch are extracted with wire resistance,
every other block with capacitance only. Every block passed DRC in KLayout and Magic and LVS in
Netgen.

.. list-table::
   :header-rows: 1
   :widths: 26 14 11 11 14 24

   * - Row (own)
     - Limit
     - Worst
     - Where
     - Range
     - Configuration
   * - array_superposition_lsb
     - at most 0.25 LSB
     - 0.104 LSB
     - ff_hot
     - from 0.053
     - ``signoff/dac_array.toml``
   * - ladder_weight_error_lsb
     - at most 0.05 LSB
     - 0.0040 LSB
     - ff_cold
     - from 0.0028
     - ``signoff/dac_ladder.toml``
   * - bias_r1_copy_error_pct
     - -2 to 2 %
     - -1.33 %
     - ss_cold
     - up to -0.03
     - ``signoff/dac_bias.toml``
   * - ota_phase_margin_deg
     - at least 70 deg
     - 78.8 deg
     - ff_cold
     - up to 81.8
     - ``signoff/dac_ota.toml``
   * - latch_clock_to_output_ns
     - at most 0.9 ns
     - 0.781 ns
     - ss_cold
     - from 0.387
     - ``signoff/dac_latch.toml``
   * - driver_crossing_fraction
     - at least 0.8
     - 0.933
     - ff_hot
     - up to 0.973
     - ``signoff/dac_driver.toml``
   * - clkbuf_fall_delay_ns
     - at most 0.36 ns
     - 0.356 ns
     - ss_cold
     - from 0.188
     - ``signoff/dac_clkbuf.toml``

Every planted fault was caught in the same run. The servo's Miller capacitor on VSS took the
phase margin to 10.2 to 15.6 deg, two ladder nodes swapped took the model's SFDR at tt to
40.2 dB, the front end parked at code 127 gave 11 failures in the logic testbench, an open
source finger in the array failed LVS, and neighbouring ladder heads joined on li1 took the
ladder's weight error to 0.067 to 0.094 LSB.

Power
~~~~~

At tt with a full-scale 10.06 MHz sine at 100 MS/s the IP takes 3.67 mW: 3.36 mW from VDDA
(array, replica, bias, OTA and the pull-ups of the switch drivers) and 0.31 mW from VDDD (front
end, clock buffer, latches and the pull-downs of the switch drivers), averaged over 1 us of the
power bench. Power was run at tt only.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The convert bench runs a 128-sample full-scale sine of 13 cycles through the transistors of
the IP at tt, and its SFDR is 57.4 dB. The model, with its parameters from the same corner,
gives 57.4 dB on the same 128 samples, sampled at the same instant. Both equal the SFDR of the
quantized codes alone (57.4 dB, from ``sfdr::measure`` of ``scripts/sfdr.tcl`` on the ideal
codes of ``scripts/sequences.tcl``, as are the 65.8 dB below), so at this length neither shows
the circuit. On the 1024-sample
tone of the sfdr_db row the model gives 63.9 dB at tt without mismatch, where the quantized
codes alone give 65.8 dB, and 60.9 to 65.9 dB over the 50 corner and sample runs. The model's
INL agrees with the transistor ramp within 0.023 LSB on the three agreement samples. The
fitted timing of bit 1 at tt is 572 ps of delay and a 442 ps time constant turning on, and
538 ps and 454 ps turning off.

The other figures printed by the settling bench in the same run: the clock path from the CLK
pin to the crossing of the switch gates took 0.40 ns (ff_cold) to 0.86 ns (ss_cold), the gates
crossed at 94 % to 98 % of VDDA, and the tail under a switch pair fell by at most 0.06 V during
a step.

Plots
-----

The plots are drawn by ``make datasheet`` from the folder of the last ``make check``
(``build/signoff/tubsteerdac``), and the layout by ``make layout``. The ones shown here come
from the CI run named under Results.

.. figure:: datasheet_linearity.png

   DNL and INL against code of the linearity sample with the largest DNL (extracted core, tt,
   end-point fit).

.. figure:: datasheet_steps.png

   Full-scale step and major carry at ss_hot against each step's static final value, from the
   falling edge of CLK (extracted core).

.. figure:: datasheet_spectrum.png

   The model's spectrum at the corner and mismatch sample with the lowest SFDR.

.. figure:: layout_array.png

   Layout of the unit cell array, 440.9 um by 21.4 um.

What was run and what was not
-----------------------------

Every row of both results tables was run by the one ``bash .ci/run`` named under Results, with
every analog block drawn and simulated from its extraction. Beyond CI, the following were run
once and are recorded in the design notes:

* fourteen corner crossings outside the five corners, on the superposition, settling, servo_loop
  and fullscale benches, and start-up at five of them, one of them with VDDD at 1.62 V and VDDA
  at 1.98 V (``make crossings``, in the notes on corner crossings);
* the linearity bench at ss_cold and ss_hot and the fullscale bench at tt over 10 fixed seeds
  (``make mismatch``, in the notes on mismatch);
* the paired runs that judged every change of a bench's tolerance, step, window or netlist form
  (in the testbench notes).

The crossings and the mismatch runs were made with the array drawn and every other block as its
schematic, before the other blocks were drawn. The following were not run:

* linearity, power and convert at the corner crossings, and the crossings and mismatch runs with
  every block drawn;
* mismatch on any bench but linearity, model_sfdr and model_inl in CI, and the runs above;
* VDDD below VDDA except at the one crossing above;
* noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so
  the noise of this clocked circuit could only be estimated from ``.noise`` at a static code,
  and that has not been done;
* the macro. The blocks are drawn and extracted one by one, and the routes between them are
  estimated loads in ``dac_core``. With wire resistance the clock buffer's window end at ff_cold
  moved by about 30 ps in its own bench, which would bring the DAC's window near its 0.16 ns;
* a gate-level simulation of the front end in Icarus. The routed netlist is simulated at
  transistor level in the IP benches, and the RTL in the logic testbench.
