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
the twelve analog latches take it on the falling edge, and the output follows. OUTN receives
the currents of the ones and OUTP those of the zeros, so V(OUTP) - V(OUTN) rises with the code,
from about -0.39 V at code 0 to +0.39 V at code 255. One LSB is about 3.0 mV differential, and
code 128 sits half an LSB above zero.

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
       updates on its falling edge.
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
     - 1.5 periods
     - from the rising edge that registers D to the falling edge after the next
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
(24.96 to 25.05 uA over the five corners). Each output carries a 1 pF cap_mim_m3_1 to VSS.

Area
----

Every analog block is drawn. The table gives each block's drawn area from its own sign-off
configuration (``signoff run signoff/BLOCK.toml``, LVS figure ``BLOCK.area_um2``), and the
front end's die from its flow. The blocks are not yet placed together, so the total is the sum
of their areas before the macro's placement and supply straps.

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

Every figure below was made by ``bash .ci/run`` on a clean clone of commit 452e2ba, which runs
``signoff run`` on ``signoff/tubsteerdac.toml`` and ``signoff/dac_array.toml``, and gives the
worst value over the four corners and the samples. The source column says what was simulated:

* extracted array: ngspice with the Magic extraction of the drawn array and every other analog
  block as its schematic with estimated wire loads;
* IP: the bench drives the whole IP, with the front end's routed netlist, its kit cells from
  ``signoff extract`` and a kit capacitor for each net's wire load;
* model: the real-number model in Icarus, with parameters from the extracted array at the same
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
     - 0.056 LSB
     - ss_hot
     - from 0.029
     - extracted array
     - superposition
   * - array_superposition_lsb
     - at most 0.25 LSB
     - 0.056 LSB
     - ss_hot
     - from 0.029
     - extracted array
     - array_superposition, in ``signoff/dac_array.toml``
   * - dnl_lsb
     - at most 0.6 LSB
     - 0.44 LSB
     - tt, sample 9
     - from 0.10
     - extracted array
     - linearity
   * - inl_lsb
     - at most 1 LSB
     - 0.28 LSB
     - tt, sample 9
     - from 0.087
     - extracted array
     - linearity
   * - settling_fullscale_ns
     - at most 5 ns
     - 4.33 ns
     - ss_hot
     - from 2.40
     - extracted array, IP
     - settling
   * - settling_carry_ns
     - at most 5 ns
     - 0.71 ns
     - ss_cold
     - from 0.33
     - extracted array, IP
     - settling
   * - servo_phase_margin_deg
     - at least 55 deg
     - 64.2 deg
     - ff_cold
     - up to 74.1
     - extracted array
     - servo_loop
   * - startup_us
     - at most 5 us
     - 0.110 us
     - ss_hot
     - from 0.052
     - extracted array
     - startup
   * - power_mw
     - at most 10 mW
     - 3.51 mW
     - tt
     - 
     - extracted array, IP
     - power
   * - sfdr_db
     - at least 50 dB
     - 62.8 dB
     - ff_cold, sample 9
     - up to 65.7 (40 runs)
     - model
     - model_sfdr
   * - model_inl_agreement_lsb
     - at most 0.2 LSB
     - 0.015 LSB
     - tt, sample 1
     - from 0.012
     - model against extracted array
     - model_inl
   * - function_typ_lsb
     - at most 1 LSB
     - 0.015 LSB
     - tt
     - 
     - extracted array, IP
     - convert
   * - function_swing_vppd
     - 0.60 to 1.00 V
     - 0.651 V
     - ff_cold
     - up to 0.915
     - extracted array, IP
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
     - 0.53 pV·s
     - ss_cold
     - from 0.21
     - extracted array, IP
     - settling
   * - sfdr_stretch_db (stretch)
     - at least 60 dB
     - 62.8 dB
     - ff_cold, sample 9
     - up to 65.7
     - model
     - model_sfdr
   * - supply_offset_v (own)
     - -0.02 to 0.02 V
     - 0.0018 V
     - tt
     - from 0.0017
     - extracted array
     - servo_loop
   * - settling_vddd_high_ns (own)
     - at most 5 ns
     - 4.25 ns
     - ss_hot, VDDD 1.77 V
     - 
     - extracted array, IP
     - settling
   * - switch_margin_vddd_high_v (own)
     - at least 0 V
     - 0.081 V
     - ss_hot, VDDD 1.77 V
     - 
     - extracted array, IP
     - settling
   * - superposition_vddd_high_lsb (own)
     - at most 0.25 LSB
     - 0.052 LSB
     - ss_hot, VDDD 1.77 V
     - 
     - extracted array
     - superposition
   * - switch_margin_ff_hot_v (own)
     - at least 0 V
     - 0.144 V
     - ff, 125 C, VDDA 1.62 V, VDDD 1.67 V, passives low
     - 
     - extracted array, IP
     - settling
   * - toggle_error_lsb (own)
     - at most 0.5 LSB
     - 0.0076 LSB
     - ss_hot
     - from 0.0046
     - extracted array, IP
     - fullscale
   * - reset_error_lsb (own)
     - at most 0.5 LSB
     - 0.00006 LSB
     - ss_cold
     - 
     - extracted array, IP
     - fullscale
   * - clock_window_end_ns (own)
     - at most 0.16 ns
     - 0.153 ns
     - ff_cold
     - 
     - extracted array
     - clock_window
   * - sfdr_typ_db (own)
     - at least 50 dB
     - 65.5 dB
     - tt, no mismatch
     - 
     - model
     - model_sfdr

Every planted fault was caught in the same run. The servo's Miller capacitor on VSS took the
phase margin to 5.1 to 12.6 deg, the ladder's series arm drawn two units long took the model's
SFDR at tt to 39.6 dB, the front end parked at code 127 gave 11 failures in the logic
testbench, and an open source finger in the array failed LVS.

Power
~~~~~

At tt with a full-scale 10.06 MHz sine at 100 MS/s the IP takes 3.51 mW: 3.24 mW from VDDA
(array, replica, bias and OTA) and 0.26 mW from VDDD (front end, clock buffer, latches and
drivers), averaged over 1 us of the power bench. Power was run at tt only.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The convert bench runs a 128-sample full-scale sine of 13 cycles through the transistors of
the IP at tt, and its SFDR is 57.4 dB. The model, with its parameters from the same corner,
gives 57.4 dB on the same 128 samples, sampled at the same instant. Both equal the SFDR of the
quantized codes alone (57.4 dB), so at this length neither shows the circuit. On the 1024-sample
tone of the sfdr_db row the model gives 65.5 dB at tt without mismatch, where the quantized
codes alone give 65.8 dB, and 62.8 to 65.7 dB over the 40 corner and sample runs. The model's
INL agrees with the transistor ramp within 0.015 LSB on the three agreement samples. The
fitted timing is nearly symmetric (bit 1 at tt turns on after 415 ps with a 450 ps time
constant and off after 414 ps with 455 ps), so the model's spurs come from the static weights.

The other figures printed by the benches in the same run: the settling bench's clock path from
the CLK pin to the switch gates took 0.30 ns (ff_cold) to 0.67 ns (ss_cold), the gates crossed
at 91 % to 96 % of VDDD, and the tail under a switch pair fell by at most 0.09 V during a step.

Plots
-----

The plots are drawn by ``make datasheet`` from the folder of the last ``make check``
(``build/signoff/tubsteerdac``), and the layout by ``make layout``. The ones shown here come
from the CI run named under Results.

.. figure:: datasheet_linearity.png

   DNL and INL against code of the linearity sample with the largest DNL (extracted array,
   tt, end-point fit).

.. figure:: datasheet_steps.png

   Full-scale step and major carry at ss_hot against each step's static final value, from the
   falling edge of CLK (extracted array, front end from its routed netlist).

.. figure:: datasheet_spectrum.png

   The model's spectrum at the corner and mismatch sample with the lowest SFDR.

.. figure:: layout_array.png

   Layout of the unit cell array, 440.9 um by 21.4 um.

What was run and what was not
-----------------------------

Every row of the results table was run by ``bash .ci/run`` in a clean clone, as the results
table says. Beyond CI, the following were run once and are recorded in the design notes:

* the linearity bench at ss_cold and ss_hot and the fullscale bench at tt over the same 10
  fixed seeds, on the core before the front end was added (``make mismatch``);
* fourteen corner crossings outside the four corners, on the superposition, settling,
  servo_loop and fullscale benches, and start-up at four of them (``make crossings``), also on
  the core before the front end was added;
* the model's parameters and SFDR at tt and ss_hot without mismatch and at ss_cold over 10
  samples, and the model's agreement at tt over 3 samples, before the CI run.

The following were not run:

* linearity, power and convert at the corner crossings, and the crossings with the front end;
* mismatch on any bench but linearity, model_sfdr and model_inl in CI, and the runs above;
* VDDD below VDDA;
* noise. ngspice has no periodic noise analysis and its devices are silent in a transient, so
  the noise of this clocked circuit could only be estimated from ``.noise`` at a static code,
  and that has not been done;
* the layout of every block but the array. Its area above is an estimate, and every other
  block is simulated as its schematic with estimated wire loads;
* a gate-level simulation of the front end in Icarus. The routed netlist is simulated at
  transistor level in the IP benches, and the RTL in the logic testbench.
