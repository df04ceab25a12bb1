Corner crossings
================

CI judges the DAC at its five locked corners. The crossings below pair the process corners with
the other ends of supply, temperature and passives, and one of them sets VDDD 0.36 V below VDDA.
Each runs the shortest bench of each block against the specification's limits and the
project's own saturation row: superposition (array and ladders), settling (clock path, array
dynamics and every source, cascode and on switch's V_DS - V_dsat at full scale), servo_loop (OTA
and bias), fullscale (the whole IP with its front end) and, at five crossings, startup. You run
them with ``make crossings`` (``signoff run crossings/tubsteerdac_crossings.toml``), and one bench
at one crossing with ``signoff sim crossings/tubsteerdac_crossings.toml settling --corner
ss_hot_rlow``.

Every figure below comes from one ``make crossings CROSSINGS_FLAGS="-j 6"`` on commit 52c3db1's
design (the VCAS stack, the switch gates on VDDA and 25 uA at the IREF pin), with the array
simulated from its merged extraction and every other block as its schematic with estimated wire
loads. It ended SIGNOFF PASS, every row met at every crossing, and it took 2410 s beside other
runs. Margins are the smallest V_DS - V_dsat of the 36 array devices at full scale.

.. list-table::
   :header-rows: 1
   :widths: 16 6 10 8 8 8 9 8 8 8 8 7

   * - Crossing
     - Process
     - VDDA, VDDD (V)
     - Temp. (C)
     - Passives
     - Superposition (LSB)
     - Full scale, carry (ns)
     - Margin (mV)
     - Phase margin (deg)
     - Swing (V)
     - Start-up (us)
     - Glitch (pV·s)
   * - ss_cold_high
     - ss
     - 1.98, 1.98
     - -40
     - high
     - 0.050
     - 3.90, 0.47
     - 132
     - 68.9
     - 0.866
     - 
     - 0.41
   * - ff_hot_low
     - ff
     - 1.62, 1.62
     - 125
     - low
     - 0.073
     - 2.68, 0.45
     - 102
     - 72.2
     - 0.722
     - 0.111
     - 0.33
   * - sf_cold_low
     - sf
     - 1.62, 1.62
     - -40
     - typical
     - 0.082
     - 3.30, 0.59
     - 84
     - 66.9
     - 0.777
     - 0.052
     - 0.38
   * - sf_cold_high
     - sf
     - 1.98, 1.98
     - -40
     - typical
     - 0.067
     - 3.11, 0.40
     - 103
     - 67.6
     - 0.779
     - 
     - 0.36
   * - sf_hot_low
     - sf
     - 1.62, 1.62
     - 125
     - typical
     - 0.067
     - 3.45, 0.54
     - 107
     - 73.9
     - 0.842
     - 
     - 0.47
   * - sf_hot_high
     - sf
     - 1.98, 1.98
     - 125
     - typical
     - 0.049
     - 3.32, 0.41
     - 133
     - 73.9
     - 0.844
     - 
     - 0.39
   * - fs_cold_low
     - fs
     - 1.62, 1.62
     - -40
     - typical
     - 0.069
     - 3.26, 0.53
     - 108
     - 63.8
     - 0.761
     - 0.053
     - 0.45
   * - fs_cold_high
     - fs
     - 1.98, 1.98
     - -40
     - typical
     - 0.056
     - 3.10, 0.39
     - 128
     - 64.0
     - 0.763
     - 
     - 0.31
   * - fs_hot_low
     - fs
     - 1.62, 1.62
     - 125
     - typical
     - 0.066
     - 3.47, 0.55
     - 107
     - 71.8
     - 0.827
     - 
     - 0.44
   * - fs_hot_high
     - fs
     - 1.98, 1.98
     - 125
     - typical
     - 0.039
     - 3.33, 0.42
     - 158
     - 72.0
     - 0.832
     - 
     - 0.40
   * - ss_cold_rlow
     - ss
     - 1.62, 1.62
     - -40
     - low
     - 0.047
     - 2.70, 0.62
     - 111
     - 65.8
     - 0.652
     - 
     - 0.35
   * - ss_hot_rlow
     - ss
     - 1.62, 1.62
     - 125
     - low
     - 0.047
     - 2.82, 0.60
     - 94
     - 73.0
     - 0.709
     - 0.112
     - 0.30
   * - ff_cold_rhigh
     - ff
     - 1.98, 1.98
     - -40
     - high
     - 0.101
     - 3.82, 0.36
     - 101
     - 66.7
     - 0.884
     - 
     - 0.43
   * - ss_hot_vddd_low
     - ss
     - 1.98, 1.62
     - 125
     - high
     - 0.036
     - 4.32, 0.67
     - 165
     - 74.2
     - 0.944
     - 0.112
     - 0.58

With VDDD at 1.67 V over VDDA at 1.62 V at ff_hot_low the worst on switch keeps
180 mV (row switch_margin_vddd_high_v, at least 50 mV), because the drivers pull the switch
gates up to VDDA.

What binds
----------

The saturation margin binds at the cold, low-supply crossings with the slow nfet, where the array
source keeps the least room: 84 mV at sf_cold_low and 94 mV at ss_hot_rlow, against the 50 mV
that covers the lvt switch's 3 sigma threshold mismatch. With passives low at ss and 125 C the
margin no longer falls, because the VCAS stack follows the transistors. Full-scale settling binds
slow and hot with high resistors, and the crossing with VDDD at 1.62 V and VDDA at 1.98 V is the
slowest of all (4.32 ns), where the clock path runs from the low VDDD into the slowest output
pole. The swing spans 0.652 V (ss_cold_rlow) to 0.944 V (ss_hot_vddd_low), within 0.60 to 1.00 V.
Not run at the crossings: linearity, power, convert, the model and mismatch, and any drawn block
but the array.
