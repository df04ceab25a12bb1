Mismatch beyond CI
==================

CI draws mismatch on the linearity bench with 10 fixed seeds at tt, on the model's agreement
(3 seeds at tt) and on the model's SFDR (10 seeds at each corner). The runs below take the
linearity bench's seeds to the two slow corners, where the sources' overdrive and the ladder
resistors move most, and the fullscale bench's to tt, where the servo's offset becomes a gain
error. You repeat them with ``make mismatch``, which runs
``signoff run crossings/tubsteerdac_mismatch.toml``.

Every figure below comes from one ``make mismatch MISMATCH_FLAGS="-j 3"`` on commit 52c3db1's
design (the VCAS stack, the switch gates on VDDA, 25 uA at IREF), with the array simulated from
its merged extraction and every other block as its schematic. It ended SIGNOFF PASS. ngspice
draws mismatch in the order of the netlist, so a sample here is not the sample of the same
number in an earlier or later netlist: merging the array's fingers, moving the route loads into
the core and extracting more blocks each draw every device anew.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Corner
     - Worst of 10 samples
     - Mean, standard deviation
   * - dnl_lsb
     - at most 0.6 LSB
     - ss_cold
     - 0.582 LSB (sample 6, code 127)
     - 0.236, 0.138 LSB
   * - dnl_lsb
     - at most 0.6 LSB
     - ss_hot
     - 0.466 LSB (sample 6)
     - 0.186, 0.112 LSB
   * - inl_lsb
     - at most 1 LSB
     - ss_cold
     - 0.333 LSB (sample 6)
     - 0.169, 0.079 LSB
   * - inl_lsb
     - at most 1 LSB
     - ss_hot
     - 0.278 LSB (sample 6)
     - 0.140, 0.060 LSB
   * - function_swing_vppd
     - 0.60 to 1.00 V
     - tt
     - 0.766 to 0.803 V
     - 0.789, 0.011 V

Every figure is within its limit, but the major carry binds. Sample 6 at ss_cold comes within
0.018 LSB of the DNL limit, where the LSB is smallest (3.30 to 3.39 mV) and a unit error is the
largest part of it. Over these 20 ramps the DNL's spread (0.11 to 0.14 LSB of standard deviation
over samples whose worst is mostly the carry) is in line with the plan's 0.20 LSB for the carry
alone, so one sample in ten that lands near 0.6 LSB is expected now and then, and no margin is
left for a larger resistor spread. The swing spreads by 11 mV (1.4 %) around 0.789 V at tt, the
servo's offset and the replica's mismatch acting on every unit at once.

Not run: mismatch at ff_cold and ff_hot, at the corner crossings, on the settling, superposition
and servo benches, and noise.
