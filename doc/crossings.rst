Corner crossings
================

CI judges the DAC at its four locked corners: tt, ss_cold, ss_hot and ff_cold. Each of them
ties one process corner to one end of supply, temperature and passives. The corner crossings
pair the process corners with the other ends, and hold every figure to the specification's
limit. They run outside CI, because the whole set takes close to two hours on three cores.

The array is simulated as the extraction of its drawn layout (Magic, capacitance only), and
every other block as its schematic with estimated wire loads. Each crossing runs the shortest
bench of each block:

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks it exercises
     - Rows
   * - superposition
     - array, ladders
     - superposition_lsb
   * - settling
     - clock buffer, latches, drivers, array dynamics
     - settling_fullscale_ns, settling_carry_ns, switch_margin_v, switch_margin_vddd_high_v,
       glitch_pvs (stretch)
   * - servo_loop
     - OTA, bias
     - servo_phase_margin_deg
   * - fullscale
     - the whole function
     - function_swing_vppd
   * - startup
     - bias, OTA, supply ramp
     - startup_us, at four crossings only

Running them
------------

You run every crossing with ``make crossings``, which calls
``signoff run crossings/tubsteerdac_crossings.toml`` once the stimulus and the array's GDS are
built. Pass ``CROSSINGS_FLAGS="-j 3"`` to set the number of cores. While you design, run one
bench at one crossing with ``signoff sim crossings/tubsteerdac_crossings.toml settling --corner
ss_hot_rlow``, which prints every figure the deck writes, and add ``--at vddd=1.67`` to move
VDDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA (V)
     - VDDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_high
     - ss
     - 1.98
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 1.62
     - 125
     - low
   * - ff_hot_low_rhigh
     - ff
     - 1.62
     - 1.62
     - 125
     - high
   * - sf_cold_low, sf_cold_high
     - sf
     - 1.62, 1.98
     - as VDDA
     - -40
     - typical
   * - sf_hot_low, sf_hot_high
     - sf
     - 1.62, 1.98
     - as VDDA
     - 125
     - typical
   * - fs_cold_low, fs_cold_high
     - fs
     - 1.62, 1.98
     - as VDDA
     - -40
     - typical
   * - fs_hot_low, fs_hot_high
     - fs
     - 1.62, 1.98
     - as VDDA
     - 125
     - typical
   * - ss_cold_rlow
     - ss
     - 1.62
     - 1.62
     - -40
     - low
   * - ss_hot_rlow
     - ss
     - 1.62
     - 1.62
     - 125
     - low
   * - ff_cold_rhigh
     - ff
     - 1.98
     - 1.98
     - -40
     - high

Results
-------

The figures below come from one ``make crossings CROSSINGS_FLAGS="-j 3"`` (that is,
``signoff run crossings/tubsteerdac_crossings.toml -j 3``) on an 8-core machine shared with
other runs. That run was stopped during its last start-up run (fs_cold_low), so it gave no
verdict. The start-up figures of fs_cold_low come from ``signoff sim
crossings/tubsteerdac_crossings.toml startup --corner fs_cold_low``, and a separate ``signoff
sim crossings/tubsteerdac_crossings.toml fullscale`` at all fourteen crossings gave the same
swings as the run. The rows at VDDD above
VDDA come from the runs named in their own table. One superposition run took 53 to 73 s, one
settling run 8 to 10 minutes, one servo_loop run 31 to 55 s, one fullscale run 20 to 38 s and
one start-up run (both IREF cases) about 30 minutes.

Every measure in every log found its event. No log holds a failed measure, and the gates of
each measured step cross 0.33 to 0.60 ns after its clock edge.

Static rows and swing
~~~~~~~~~~~~~~~~~~~~~

The OUTP column is one output alone, printed as a diagnostic. The differential row cancels most
of it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - superposition_lsb
     - OUTP alone (LSB)
     - function_swing_vppd (V)
   * - ss_cold_high
     - 0.020
     - 0.044
     - 0.846
   * - ff_hot_low
     - 0.113
     - 0.274
     - 0.700
   * - ff_hot_low_rhigh
     - 0.074
     - 0.177
     - 0.933
   * - sf_cold_low
     - 0.036
     - 0.078
     - 0.759
   * - sf_cold_high
     - 0.029
     - 0.060
     - 0.761
   * - sf_hot_low
     - 0.067
     - 0.161
     - 0.818
   * - sf_hot_high
     - 0.048
     - 0.112
     - 0.820
   * - fs_cold_low
     - 0.040
     - 0.086
     - 0.741
   * - fs_cold_high
     - 0.030
     - 0.064
     - 0.744
   * - fs_hot_low
     - 0.068
     - 0.171
     - 0.803
   * - fs_hot_high
     - 0.044
     - 0.103
     - 0.808
   * - ss_cold_rlow
     - 0.037
     - 0.079
     - 0.633
   * - ss_hot_rlow
     - 0.074
     - 0.185
     - 0.686
   * - ff_cold_rhigh
     - 0.036
     - 0.079
     - 0.866

The smallest swing is 0.633 V at ss_cold_rlow, where the network is smallest (res low, cold).
It is the row with the least room at any crossing, 33 mV above the specification's 0.60 V.

Settling and switch headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch margin is the on switch's V_DS - V_dsat at full scale, with VDDD at the crossing's
own value. The tail column gives the lowest tail of the twelve cells during any measured step,
and in parentheses the lowest settled tail before a step.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settling_fullscale_ns
     - settling_carry_ns
     - glitch_pvs
     - switch_margin_v (mV)
     - lowest tail, settled (V)
     - gate crossing (% of VDDD)
     - CLK to gates (ns)
   * - ss_cold_high
     - 3.86
     - 0.47
     - 0.44
     - 403
     - 0.974 (1.031)
     - 93.7 to 93.8
     - 0.43
   * - ff_hot_low
     - 2.68
     - 0.45
     - 0.31
     - 187
     - 0.823 (0.871)
     - 92.1 to 92.5
     - 0.42
   * - ff_hot_low_rhigh
     - 4.19
     - 0.50
     - 0.59
     - 85
     - 0.811 (0.856)
     - 91.0 to 91.1
     - 0.46
   * - sf_cold_low
     - 3.28
     - 0.59
     - 0.33
     - 316
     - 0.752 (0.803)
     - 93.4 to 93.6
     - 0.56
   * - sf_cold_high
     - 3.09
     - 0.40
     - 0.35
     - 332
     - 1.057 (1.146)
     - 90.8 to 90.8
     - 0.37
   * - sf_hot_low
     - 3.44
     - 0.54
     - 0.46
     - 143
     - 0.798 (0.850)
     - 92.1 to 92.2
     - 0.51
   * - sf_hot_high
     - 3.31
     - 0.41
     - 0.40
     - 158
     - 1.102 (1.193)
     - 89.6 to 89.6
     - 0.38
   * - fs_cold_low
     - 3.24
     - 0.54
     - 0.43
     - 438
     - 0.664 (0.694)
     - 95.3 to 95.6
     - 0.51
   * - fs_cold_high
     - 3.08
     - 0.38
     - 0.32
     - 455
     - 0.984 (1.035)
     - 93.8 to 93.8
     - 0.35
   * - fs_hot_low
     - 3.46
     - 0.55
     - 0.42
     - 264
     - 0.716 (0.747)
     - 94.4 to 94.5
     - 0.52
   * - fs_hot_high
     - 3.32
     - 0.42
     - 0.38
     - 279
     - 1.030 (1.087)
     - 92.1 to 92.3
     - 0.38
   * - ss_cold_rlow
     - 2.69
     - 0.62
     - 0.41
     - 484
     - 0.670 (0.698)
     - 96.5 to 96.6
     - 0.60
   * - ss_hot_rlow
     - 2.81
     - 0.60
     - 0.32
     - 318
     - 0.711 (0.744)
     - 95.0 to 95.1
     - 0.57
   * - ff_cold_rhigh
     - 3.79
     - 0.36
     - 0.40
     - 280
     - 1.067 (1.149)
     - 89.5 to 89.6
     - 0.33

The tails dip by 27 to 107 mV during a step, most at the high supply, and the gates cross at
89.5 to 96.6 % of VDDD, so the drivers cross high at every crossing. The lowest tail is 0.664 V
at fs_cold_low, close to that of the locked ss_cold corner.

Servo
~~~~~

The latch split is the smallest difference between the two nodes of any of the twelve latches,
as a fraction of VDDD, at the operating point that the loop is judged around.

.. list-table::
   :header-rows: 1

   * - Crossing
     - servo_phase_margin_deg
     - unity gain (MHz)
     - OTA pair margin (mV)
     - OTA mirror margin (mV)
     - latch split
   * - ss_cold_high
     - 69.3
     - 4.60
     - 243
     - 631
     - 1.0000
   * - ff_hot_low
     - 72.1
     - 2.10
     - 387
     - 176
     - 0.9997
   * - ff_hot_low_rhigh
     - 73.1
     - 2.36
     - 450
     - 176
     - 1.0000
   * - sf_cold_low
     - 67.4
     - 4.50
     - 78
     - 700
     - 1.0000
   * - sf_cold_high
     - 68.0
     - 4.68
     - 128
     - 675
     - 1.0000
   * - sf_hot_low
     - 73.7
     - 2.29
     - 183
     - 407
     - 1.0000
   * - sf_hot_high
     - 73.8
     - 2.35
     - 261
     - 406
     - 1.0000
   * - fs_cold_low
     - 64.3
     - 4.32
     - 383
     - 396
     - 0.9995
   * - fs_cold_high
     - 64.3
     - 4.43
     - 433
     - 369
     - 1.0000
   * - fs_hot_low
     - 71.8
     - 2.17
     - 487
     - 114
     - 0.9999
   * - fs_hot_high
     - 72.0
     - 2.21
     - 563
     - 106
     - 1.0000
   * - ss_cold_rlow
     - 66.0
     - 4.15
     - 135
     - 656
     - 1.0000
   * - ss_hot_rlow
     - 73.2
     - 2.00
     - 218
     - 350
     - 0.9999
   * - ff_cold_rhigh
     - 67.1
     - 4.75
     - 372
     - 415
     - 1.0000

The OTA's input pair has its smallest margin at sf_cold_low (78 mV), and its mirror at
fs_hot_low and fs_hot_high (106 to 114 mV). Both stay in saturation at every crossing.

Start-up
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - startup_us, IREF steady
     - startup_us, IREF ramped
     - final error, steady (%)
     - final error, ramped (%)
   * - ff_hot_low
     - 0.116
     - 0.102
     - 0.0010
     - 0.0010
   * - sf_cold_low
     - 0.050
     - 0.045
     - 0.0007
     - 0.0007
   * - fs_cold_low
     - 0.052
     - 0.047
     - 0.0010
     - 0.0010
   * - ss_hot_rlow
     - 0.125
     - 0.111
     - 0.0003
     - 0.0003

VDDD above VDDA
---------------

The on switch's gate sits at VDDD, so VDDD above VDDA lifts the tail under each switch pair
while the output stays where the load puts it. The switch's V_DS - V_dsat at full scale is
about V(OUTN) - VDDD + V_th. It is smallest where the nfet_01v8_lvt threshold is lowest (fast
and hot) and OUTN falls furthest (passives high), which is ff_hot_low_rhigh. The settling bench
was run there with VDDA at 1.62 V and three values of VDDD:

.. list-table::
   :header-rows: 1

   * - VDDD (V)
     - VDDD - VDDA (V)
     - switch_margin_v (mV)
     - settling_fullscale_ns
     - Run
   * - 1.62
     - 0
     - 85
     - 4.19
     - the crossings run above
   * - 1.67
     - 0.05
     - 44
     - 4.18
     - ``signoff sim crossings/tubsteerdac_crossings.toml settling --corner ff_hot_low_rhigh --at vddd=1.67``
   * - 1.77
     - 0.15
     - -28
     - 4.18
     - the crossings run above, and ``signoff sim`` as above with ``--at vddd=1.77``

The margin falls by 0.73 to 0.82 V for each volt of VDDD and reaches zero near 0.11 V of
difference. The pin table first allowed 0.15 V, so row switch_margin_vddd_high_v missed at
VDDD 1.77 V. The switch's own width does not move the margin, its flavour is set by the
headroom at ss_cold, and the driver has no VDDA to which its high level could be clamped, so
the rule was changed rather than the circuit. VDDD may now be at most 0.05 V above VDDA, which
keeps 44 mV at the binding crossing, and the row runs at VDDD 1.67 V. With passives low
(ff_hot_low) the switch keeps 187 mV with equal supplies, 61 mV with VDDD at 1.77 V (the
crossings run) and 144 mV with VDDD at 1.67 V (``signoff sim
crossings/tubsteerdac_crossings.toml settling --corner ff_hot_low --at vddd=1.67``, full-scale
settling 2.66 ns).

Bias margins at ss_hot_rlow
---------------------------

VCAS is a cascode's V_GS lifted by a copy of IREF through about 15 kohm of res_high_po, so the
lift follows the resistor corner. The kit's res_high_po sheet runs from 277 to 370 ohm per
square over its corners, which moves the lift by about 0.1 V at one temperature, while the
array source's V_dsat does not follow the resistor. A scratch testbench of the core held at
code 255 for 2 us, with the array as its schematic so that its devices keep their names, gave
these margins (V_DS - V_dsat, in mV). It was a design aid and is not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Corner
     - Array source
     - Array cascode
     - On switch
     - VCAS (V)
   * - tt
     - 138
     - 421
     - 313
     - 1.231
   * - ss_cold
     - 200
     - 188
     - 378
     - 1.294
   * - ss_hot
     - 127
     - 106
     - 204
     - 1.291
   * - ff_cold
     - 134
     - 723
     - 381
     - 1.172
   * - ss_cold_rlow
     - 109
     - 287
     - 478
     - 1.185
   * - ss_hot_rlow
     - 27
     - 215
     - 313
     - 1.172
   * - ff_hot_low_rhigh
     - 143
     - 215
     - 86
     - 1.266

The replica source in dac_bias agrees with the array's within 1 mV at every corner. At
ss_hot_rlow the source keeps only 27 mV. Its output resistance falls there, and the
superposition error (0.074 LSB) is as high as at the hot fast crossings. Every row
still holds at ss_hot_rlow with wide margin (superposition 0.074 of 0.25 LSB, full-scale
settling 2.81 of 5 ns), so the bias was left as it is. A larger lift resistor would trade this
margin against the cascode's at ss_hot, where it is 106 mV, and by these figures would leave
about 60 mV at each. A lift that does not follow the resistor corner is the lasting fix.

Failures and fixes
------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Row and figure
     - Cause
     - Fix
   * - ff_hot_low_rhigh with VDDD at 1.77 V (0.15 V above VDDA)
     - switch_margin_vddd_high_v, -28 mV (at least 0)
     - VDDD lifts the tail while OUTN stays low, and the lvt switch's threshold is lowest there
     - Pin rule tightened to VDDD at most 0.05 V above VDDA (44 mV at VDDD 1.67 V), and the row
       now runs at 1.67 V
   * - ss_hot_rlow
     - no row missed, array source 27 mV above V_dsat
     - The VCAS lift follows the resistor corner
     - None, because every row holds with margin

What was not run
----------------

The linearity, power and convert benches were not run at the crossings, and no crossing was
run with mismatch. Start-up ran at four crossings only. VDDD above VDDA ran only at ff, 125 C
and 1.62 V (both passive corners), and VDDD below VDDA was not run.
