Mismatch beyond CI
==================

CI draws mismatch on the linearity bench only, with 10 fixed seeds at tt. The runs below take
the same seeds to the two slow corners, where the sources' overdrive and the ladder resistors
move most, and to the fullscale bench at tt, where the servo's offset becomes a gain error.
Every run simulates the extraction of the drawn array and the other blocks as schematics.
They were run once and are not part of CI. You repeat them with ``make mismatch``, which runs
``signoff run crossings/tubsteerdac_mismatch.toml``.

Results
-------

The linearity figures come from
``signoff sim signoff/tubsteerdac.toml linearity --corner ss_cold,ss_hot --samples 10``, and
the swing from ``signoff sim crossings/tubsteerdac_mismatch.toml fullscale`` (10 samples at
tt). Both were run with the array as drawn in this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Corner
     - Worst of 10 samples
     - Range over the samples
   * - dnl_lsb
     - at most 0.6 LSB
     - ss_cold
     - 0.496 LSB (sample 9)
     - 0.110 to 0.496 LSB
   * - dnl_lsb
     - at most 0.6 LSB
     - ss_hot
     - 0.373 LSB (sample 9)
     - 0.098 to 0.373 LSB
   * - inl_lsb
     - at most 1 LSB
     - ss_cold
     - 0.317 LSB (sample 9)
     - 0.102 to 0.317 LSB
   * - inl_lsb
     - at most 1 LSB
     - ss_hot
     - 0.251 LSB (sample 9)
     - 0.077 to 0.251 LSB
   * - swing_vppd
     - 0.60 to 1.00 V
     - tt
     - 0.748 V (sample 2)
     - 0.748 to 0.790 V

Every figure is within its limit. The largest DNL is at ss_cold, where the LSB is smallest
(3.21 to 3.39 mV against 3.49 to 3.66 mV at ss_hot), so a given unit error is a larger part of
it. The swing spreads by 13 mV (1.7 %, one sigma) around its mean of 0.771 V at tt, which is
the servo's offset and the replica's mismatch acting on every unit at once.

Each linearity ramp took 11.4 CPU-minutes on average (227 CPU-minutes for the 20 ramps, four
at a time on a loaded machine). The drawn array is extracted finger by finger, so it holds 224
transistors where the schematic had 56, which is most of the increase over the schematic's
6.5 minutes.

Not run
-------

Mismatch at ff_cold and at the corner crossings, mismatch on the settling, superposition and
servo benches, and noise were not run.
