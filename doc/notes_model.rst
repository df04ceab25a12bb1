Real-number model notes
=======================

Design
------

``model/tubsteerdac_model.sv`` models the whole IP from D to OUTP and OUTN. It contains the
front end's RTL (``rtl/dac_frontend.sv``), so its output updates on the falling edge after the
rising edge that registers D, as the IP's does, and it writes both outputs as real numbers.

On each falling edge of CLK the model latches the front end's code, exactly as the twelve
analog latches do. Each unit cell k then steers a share x_k of its current to OUTN. After the
cell's switching delay the share moves to its new value along an exponential, with one time
constant for turning on (to OUTN) and another for turning off. Every 50 ps the model solves
both output networks:

.. code-block:: text

   V(OUTN) = VDDA - R * I_N / (1 + R * g * n_N)      I_N = sum of w_k * x_k
   V(OUTP) = VDDA - R * I_P / (1 + R * g * n_P)      I_P = sum of w_k * (1 - x_k)

where w_k is the cell's weight (its unit current as it reaches the output, so the ladder cells
carry 1/2 to 1/32 of a unit), g is the output conductance of one unit, and n_N and n_P count
the seven direct units on each side.

At each falling edge the model also closes the period that has just ended. It integrates every
share over that period in closed form (a held start value, then the exponential towards its
target, split where a delayed move starts) and solves the same networks once for the period
averages, which it gives as ``average_p`` and ``average_n``. The networks are nonlinear in the
shares only through the conductance term, which is below 0.5 %, so this differs from the
average of the solved outputs only in the second order. The step of the continuous outputs
(``+step_ps``, 50 ps unless set) does not touch the averages. R is the network's design value of 400 ohm. The weights
carry the corner's resistor spread, so the product R * w_k is what the static codes measure.
The ladder cells' own conductance reaches the output at half a unit or less and is left out.

Parameters
----------

The parameters come from a transistor run of ``dac_core`` with the extracted array, at the
same corner and mismatch sample as the figure that uses them. The command benches write that
deck themselves from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and order it as the static
benches are ordered (cells, core, bench conditions, data, core instance), so that mismatch is
drawn alike. The characterisation sequence holds code 0, then each bit alone between holds of
code 0, then code 255, each for two periods (36 periods in all).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Taken from
   * - ``weight0`` to ``weight11``
     - The static drop of each bit alone on OUTN (against code 0) and on OUTP (against code
       255), corrected for the conductance and averaged over both sides. The average is exact
       for the differential output to first order, because a difference between the two
       ladders only adds a term that is linear in the code.
   * - ``conductance``
     - The sum of the single-bit drops against the drop at full scale, on each side, which
       differ only through the direct units' loading.
   * - ``delay_on``, ``tau_on``, ``delay_off``, ``tau_off``
     - The differential step of each bit turning on and off, normalised to its two static
       levels. The area above the normalised step is the delay plus the time constant, and
       its half-way point is the delay plus ln 2 time constants.
   * - ``vdda``
     - The output level with no current on that side.

Only bits can be set through D, so the cells of one bit share its weight and timing equally.
This is exact for every code, because the cells of a bit always switch together.

Benches
-------

``model_sfdr`` runs a 1024-sample full-scale sine of 103 cycles (10.06 MHz at 100 MS/s)
through the model in Icarus and records the model's average of the differential output over
each period, which keeps the area of every transition in the record. That run solves the
continuous outputs only once a period (``+step_ps=10000``), because it reads only the averages.
The earlier bench summed 200 points of the 50 ps output in every period, which took 22 to 33 s
a run and read up to 0.5 mV off the exact average during a full-scale step. At ff_cold without
mismatch the SFDR moved from 65.583 to 65.593 dB with both changes and the merged fingers of the
next section's run (``signoff sim`` of model_sfdr in a scratch configuration, before and after). ``scripts/sfdr.tcl`` then takes the spectrum with
tcllib's ``math::fourier`` and prints ``sfdr_db``. ``model_inl`` simulates the 256-code
transistor ramp and the characterisation in one run of one sample, runs the same ramp through
the model, sampled 9.5 ns after each update as the linearity bench samples, and prints the
largest difference between the two end-point INLs (``difference_lsb``).

The logic testbench (``model/logic_bench.sv``) drives 600 random codes and both ends through
the model with its nominal parameters. It checks the front end's register 100 ps after every
rising edge and after every assertion of RST_N, and the output 9.5 ns after every falling edge
against the code that the latches took, within 0.5 LSB. RST_N is asserted at power-up,
released between two edges and asserted again 1 ns after a rising edge with D at 255. Any
unknown register bit or output counts as a failure.

Results
-------

The runs of this table were made before the VCAS stack, the switch gates on VDDA, the full
25 uA at IREF and the closed-form averages, except the last row. The CI run's figures are in
the README.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - Figure
     - Notes
   * - ``signoff sim signoff/tubsteerdac.toml model_sfdr --corner tt --samples 0``
     - 65.5 dB
     - No mismatch. The largest spur is the quantization of the tone's codes (65.8 dB for
       ideal codes). Bit 1 turns on after 415 ps with 450 ps and off after 414 ps with 455 ps.
   * - ``signoff sim signoff/tubsteerdac.toml model_sfdr --corner ss_hot --samples 0``
     - 65.2 dB
     - Bit 1 turns on after 620 ps with 591 ps and off after 620 ps with 597 ps.
   * - ``signoff sim ... model_inl --corner tt --samples 0``
     - 0.014 LSB
     - Transistor INL 0.015 LSB, model INL 0.009 LSB. The run took 9.5 minutes.
   * - ``signoff sim signoff/tubsteerdac.toml model_inl --corner tt`` (3 samples)
     - 0.012 to 0.015 LSB
     - The transistor INL of samples 1 to 3 (0.118, 0.164 and 0.096 LSB) equals the linearity
       bench's INL of the same samples in the previous release's CI run to four digits, so the
       command bench draws mismatch in the same order. Each run took 12 minutes.
   * - ``signoff sim signoff/tubsteerdac.toml model_sfdr --corner ss_cold`` (10 samples)
     - 63.3 to 65.4 dB
     - The worst sample is 9. The model's run on the convert bench's 128-sample sine gave
       56.4 to 57.9 dB.
   * - model_sfdr at tt under the ladder fault (``tests/faults/ladder_series_arm_doubled.patch``
       applied to a copy)
     - 39.6 dB
     - The fault's target row is sfdr_typ_db (at least 50 dB).
   * - the same, with the repairs and the closed-form averages (``signoff sim
       signoff/tubsteerdac.toml model_sfdr --corner tt --samples 0`` in a patched copy)
     - 39.5 dB
     - Still caught.

Failures
--------

Unaligned clock in the model's testbench
   The first tone through the nominal model gave 19.5 dB. The testbench's clock rose at odd
   multiples of 5 ns, so the data changed 4 ns before a rising edge instead of 1 ns after it,
   and one cell's bit was mapped to the wrong data bit. The clock now rises on multiples of
   10 ns as in the transistor benches, every cell's bit was checked against ``dac_core``, and
   the nominal model gives 65.3 dB.

Register unknown after power-up
   The first logic run counted one unknown output at 14.5 ns. RST_N started low with no edge,
   so the front end's flops, which reset on the falling edge of RST_N, stayed unknown until
   the first rising edge of CLK. The testbench now drives RST_N from unknown to low at time 0,
   as a supply ramp would, and the register is 128 from then on.

A ladder fault that moved the model too little
   The first circuit fault for the model doubled the series arm between L5 and L6. The model
   caught the changed weights but gave 52.7 dB, above the 50 dB row. The fault now doubles
   the arm between the output and L4, which moves bits 4 to 8 and gives 39.6 dB.

Characterisation time
   The first characterisation held each code three periods with a 0.1 ns print step and took
   2.5 minutes at tt. Two-period holds and a 0.5 ns print step (ngspice still refines each
   edge) moved the weight ratios by less than 1e-4 LSB and the fitted delays by less than 10 ps,
   and cut the run to about 70 seconds.
