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
     - 1.62 to 1.98 V. Array, ladders, servo and bias.
   * - VDDD
     - supply
     - 1.62 to 1.98 V and at most 0.05 V above VDDA. Front end, clock buffer, latches and
       drivers.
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
     - 25 uA sourced into the pin. Sets the unit current.
   * - OUTP, OUTN
     - output
     - Differential current output into the internal 400 ohm network to VDDA on each side.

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
   * - D valid window
     - 0.9 ns after the rising edge to the next rising edge
     - input delay that the front end's flow was timed with, 5 % derate
   * - Output settling to 0.5 LSB
     - see the results table
     - from the falling edge of CLK, full-scale step and major carry
   * - Front end output, earliest change
     - 0.26 ns after the CLK pin rises, or later
     - minimum output delay of the flow, the latches' open window plus 0.1 ns

Results
-------

RESULTS_TABLE

Plots
-----

PLOTS

What was run and what was not
-----------------------------

RUN_AND_NOT_RUN
