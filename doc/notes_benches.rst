Testbench notes
===============

Every bench includes ``benches/bench.spice``, which holds the bench conditions (supplies through
1 ohm, CLK with 100 ps edges through 200 ohm, data with 150 ps edges through 500 ohm, IREF with
1 Mohm and 1 pF, a 1 pF cap_mim_m3_1 on each output) and the schedule that the extractors read.
The IREF source gives 25.7 uA, so that 25 uA reaches the pin at its operating voltage of about
0.7 V. The servo_loop bench prints the pin current (``iref_pin_ua``), which the own row of that
name holds between 24.9 and 25.1 uA at every corner.
The data sources come from ``benches/stimulus/``, written by ``scripts/stimulus.tcl`` from the
sequences in ``scripts/sequences.tcl``. Before the first code the data sit at code 128, and CLK
runs for four periods, so every latch is written before the first measured code.

The power, convert and fullscale benches drive the whole IP (``tubsteerdac``), with the front
end ahead of the analog core. The superposition, linearity, settling, servo_loop, start-up and
clock_window benches drive ``dac_core`` alone, and so does ``sine_short``, the short sine that
``make`` runs. The bench's latency, counted from the rising edge before the data change, follows
the device:

.. list-table::
   :header-rows: 1

   * - Device
     - Bench latency
     - Path from a data change to the output
   * - ``tubsteerdac``
     - 1.5 periods
     - D changes 1 ns after a rising edge, the front end registers it on the next rising edge,
       and the latches take it on the following falling edge
   * - ``dac_core``
     - 0.5 period
     - the latches take D on the falling edge after it changes

The first code's update is at ``tedge + latency * tclk``, and each bench writes that time, the
period and the sample delay (9.5 ns) into ``schedule.txt`` beside its raw file. ``latency`` is
defined once, in the stimulus file, and ``bench.spice`` does not define it. ngspice 45 lets the
last ``.param`` of a name win everywhere, even in expressions written before it, so a default in
``bench.spice`` would be overridden silently in either direction depending on the order of the
includes.

RST_N is held low from the start and released 1 ns after the first rising edge. The front end's
flops start from that reset, so they need no ``.ic`` lines. The parameter ``reassert`` asserts
RST_N a second time, with the same 150 ps edge through 500 ohm. Every stimulus file except the
fullscale bench's sets it to 1 s, beyond the end of every run.

Every bench starts from a real logic state. The stimulus files hold ``.ic`` lines that put each
latch's master and slave in the state of code 128, which a transient keeps while it finds its
starting point, and ``.nodeset`` lines for the same nodes. In the IP benches these nodes are one
level down (``xdut.xcore.xlatch0.m``, ``xdut.xcore.q0``).
The servo_loop bench finds its operating point by ngspice's transient op alone and gives no loop
figures if any latch is left unresolved (``latch_split_fraction`` below 0.9). The start-up bench
has no latch lines, because its supplies start at zero.

The settling bench holds each code for 6 periods. A step is measured against the static value
of its final code, read in the last period of the hold, and the extractor fails when two holds
of one code (code 0 and code 127 each come twice) end more than 0.1 LSB apart. The first hold
(code 0) also gives the bias nodes 110 ns after the start before the first measured step.

The settling bench also gives the saturation margin (V_DS - V_dsat) of every array source,
cascode and switch to OUTN at the end of the full-scale hold, where OUTN is lowest. Sign-off
renumbers the devices of the extracted array, so no operating point is read inside it. Each
device has a probe copy in the stimulus file, outside the core, whose drain, gate and source
follow the core's labelled nets (``xdut.xarray.mid0``, ``xdut.xarray.tail0``, ``xdut.vcas``,
``xdut.sn0``) through unity-gain voltage copies, so the probe has the device's V_dsat and loads
no net. The deck prints the worst of each kind and ``saturation_margin_v``, the worst of all
36, which the own row of that name holds to at least 50 mV at every corner.

The fullscale bench runs this sequence, each hold 3 periods long:

.. list-table::
   :header-rows: 1

   * - Positions
     - Data
     - Figure
   * - 0 to 2
     - code 0
     - static value of code 0 (last sample)
   * - 3 to 5
     - code 255
     - static value of code 255 (last sample), ``swing_vppd``
   * - 6 to 21
     - 0, 255, 0, 255 ... (16 codes)
     - ``toggle_error_lsb``
   * - 22 to 24
     - code 128
     - reference level of the reset case (last sample)
   * - 25 to 30
     - code 255, RST_N asserted at the update of position 29
     - ``reset_error_lsb`` from position 28

``toggle_error_lsb`` is the largest distance of a toggle's sample from the static value of its
code, and ``reset_error_lsb`` the distance of the first sample after the first falling edge
after RST_N is asserted from the hold of code 128, both in LSB of the swing (swing / 255). The
toggles change every bit on every cycle. A front end whose outputs change inside the latches'
transparent window at the rising edge would put the next code on the output half a period early,
and the sample 9.5 ns after the update, taken after the next rising edge, would then read the
other code. Reset reaches the output at the first falling edge after it is asserted, half a
period later, so the parked code shows one position ahead of a data change made at the same
instant.

Every measure in the IP benches starts from 1e30, and the deck quits with status 1 when a value
is still 1e30 after its measure, because a failed ngspice ``.meas`` keeps its old value and
would otherwise print a stale number.

Run-time levers
---------------

Each change of a bench's tolerance, step, window, level of hierarchy or netlist form was judged
by a paired run at the corner that binds its row, and was kept only where the figure moved by
less than 2 % of its margin (the limit less the row's worst figure of the last CI run). Each pair
ran as ``signoff sim`` of the bench in a scratch configuration that held the decks and the model
scripts before and after the change, on the repaired design and without mismatch, with up to
eight runs side by side on an 8-core machine, as in CI. The scratch configuration was not kept.
Times are wall-clock seconds of the one run, which depend on how many runs shared the machine,
so the convert bench's rows also give ngspice's count of time points.

The changes are these. The array is simulated from the project's own extraction
(``build/extracted/dac_array.merged.spice``, written by ``scripts/merge_fingers.tcl`` from
Magic's), where the 224 fingers become 51 instances with ``m`` and ``mult`` set to their count,
so each keeps its whole device's mismatch. The decks run at ngspice's default tolerance in place
of ``reltol=1e-4``. The settling bench drives ``dac_core``. The linearity and convert ramps take
a 1 ns largest step, since they read settled samples. The start-up runs end 1 us after the ramp
and are run again to 5.5 us only where the current is still more than 1 % away. The model takes
its period averages in closed form.

.. list-table::
   :header-rows: 1
   :widths: 14 9 27 24 14 12

   * - Bench
     - Corner
     - Change
     - Figure before, after
     - Time before, after
     - 2 % of margin
   * - superposition
     - ss_hot
     - merged fingers, default tolerance
     - 0.066519, 0.066634 LSB
     - 50, 17 s
     - 0.0037 LSB
   * - linearity
     - tt
     - merged fingers, default tolerance
     - DNL 0.010819, 0.010841 LSB; INL 0.021654, 0.021678 LSB
     - 643, 205 s
     - 0.0032 LSB (DNL)
   * - linearity
     - tt
     - 1 ns largest step, after the row above
     - DNL 0.010841, 0.010823 LSB; INL 0.021678, 0.021688 LSB
     - 205, 184 s
     - 0.0032 LSB (DNL)
   * - settling
     - ss_hot
     - ``dac_core`` in place of the IP, merged fingers, default tolerance
     - full scale 4.3415, 4.3401 ns; glitch 0.485, 0.562 pV·s
     - 1067, 297 s
     - 13 ps; 0.19 pV·s
   * - settling
     - ss_cold
     - as above
     - carry 0.71378, 0.69314 ns; glitch 0.552, 0.588 pV·s
     - 1109, 283 s
     - 86 ps; 0.19 pV·s
   * - settling
     - ss_hot
     - holds of 6 periods in place of 10, every block extracted but the clock buffer
     - full scale 4.4997, 4.4993 ns; carry 1.2668, 1.2668 ns; glitch 2.4047, 2.4047 pV·s
     - 414, 281 s
     - 10 ps; 0.15 pV·s
   * - settling
     - ss_cold
     - as above
     - carry 1.2304, 1.2302 ns; glitch 1.8707, 1.8697 pV·s
     - 401, 293 s
     - 75 ps; 0.16 pV·s
   * - startup
     - ss_hot
     - merged fingers, 1 us window after the ramp
     - 0.10855, 0.10855 us (ramped IREF 0.09284 both)
     - 1708, 648 s
     - 0.098 us
   * - model_inl
     - tt
     - merged fingers, default tolerance
     - 0.018627, 0.018726 LSB
     - 734, 238 s
     - 0.0036 LSB
   * - model_sfdr
     - ff_cold
     - merged fingers, default tolerance, closed-form averages
     - 65.583, 65.593 dB
     - 108, 33 s
     - 0.31 dB
   * - servo_loop
     - ff_cold
     - merged fingers
     - 63.969, 63.959 deg
     - 49, 21 s
     - 0.18 deg
   * - fullscale
     - ff_cold
     - merged fingers
     - swing 0.66779, 0.66779 V; toggle 0.018902, 0.018902 LSB
     - 181, 153 s
     - 0.0013 V
   * - power
     - tt
     - merged fingers
     - 3.5964, 3.5964 mW
     - 382, 337 s
     - 0.13 mW
   * - clock_window
     - ff_cold
     - merged fingers
     - 0.15335, 0.15335 ns
     - 163, 103 s
     - 0.13 ps
   * - convert
     - tt
     - merged fingers, default tolerance
     - 0.023516, 0.023568 LSB
     - 2765, 1057 s (63017, 29780 time points)
     - 0.02 LSB
   * - convert
     - tt
     - 1 ns largest step, after the row above
     - 0.023568, 0.023573 LSB
     - 1057, 1317 s (29780, 27759 time points; the second ran beside eleven other runs on 8 cores)
     - 0.02 LSB
   * - convert
     - tt
     - ``reltol=2e-3``, every block extracted
     - 0.023686, 0.023908 LSB
     - 964, 869 s (25709, 22436 time points)
     - 0.02 LSB

The rows below marked dropped kept their figure but gained too little time to be worth a change
(startup, model_sfdr, fullscale), or moved their figure too far (driver_crossing). The drawn
blocks' own benches were judged the same way as the whole DAC's, each at the corner that binds
its row:

.. list-table::
   :header-rows: 1
   :widths: 14 9 27 24 14 12

   * - Bench
     - Corner
     - Change
     - Figure before, after
     - Time before, after
     - 2 % of margin
   * - bias_copy (``signoff/dac_bias.toml``)
     - ss_cold
     - gate sweep in 5 mV steps in place of 1 mV
     - -1.3256, -1.3256 %
     - 57, 12 s
     - 0.013 %
   * - latch_delay (``signoff/dac_latch.toml``)
     - ss_cold
     - 20 ps largest step in place of 5 ps
     - 0.7815, 0.7810 ns
     - 125, 46 s
     - 2.4 ps
   * - startup, dropped
     - ss_hot
     - ``reltol=3e-3``, every block extracted
     - 0.11901, 0.11879 us
     - 736, 704 s
     - 0.098 us
   * - model_sfdr, dropped
     - ff_cold
     - 1 ns largest step in the characterisation, every block extracted
     - 65.549, 65.548 dB
     - 29, 28 s of ngspice
     - 0.31 dB
   * - fullscale, dropped
     - ff_cold
     - 1 ns largest step, every block extracted
     - toggle 0.020775, 0.020775 LSB; reset 0.00031, 0.00048 LSB
     - 131, 123 s
     - 0.0096 LSB
   * - driver_crossing (``signoff/dac_driver.toml``), dropped
     - ff_hot
     - 20 ps largest step in place of 5 ps
     - 0.9333, 0.9288 of VDDA
     - 44, 15 s
     - 0.0027

Three more levers were tried and dropped. Holding each code of the model's characterisation for
one period in place of two took a model_sfdr run at ff_cold from 44 to 33 s and moved the SFDR
from 65.549 to 65.626 dB, within its 0.31 dB, but the fitted output conductance went from 0.108
to 0.258 uS, because a single period's sample is not yet static enough for the small
differences that the conductance is solved from, and the model's agreement on samples 1 and 2
at tt went from 0.021 and 0.023 LSB to 0.039 and 0.042 LSB, against 0.0036 LSB. On the settling bench, a 50 ps largest step in
place of 20 ps took the run at ss_hot to 140 s, with full-scale settling at 4.3375 ns, but the carry's
glitch moved from 0.562 to 0.849 pV·s, more than its 0.19 pV·s. A 20 ps step only around the
four measured steps, forced by the corners of a 1 mV PWL source into 1 Mohm, with 0.5 ns
elsewhere, moved the carry at ss_cold from 0.693 to 0.971 ns and the glitch to 0.93 pV·s,
because ngspice restarts the integration at first order at every breakpoint.

Failures met
------------

Time step tied to the print step
   The static benches first ran ``tran 20p``. ngspice takes the print step as the largest time
   step when none is given, so every period took about 500 points and the superposition bench
   ran for 73 s. With ``tran 0.5n`` it took about 100 points a period and 21 s, and the
   superposition error moved by less than 0.001 LSB. The settling bench keeps a 20 ps largest
   step, because its extractor reads the edges themselves.

Start-up cases compared as strings
   The first start-up deck chose its IREF case with ``if $case eq 'steady'``. ngspice evaluates
   an ``if`` as a vector expression, so the word was read as a missing vector, the deck failed,
   and both runs had taken the same IREF waveform. The loop now runs over the numbers 1 and 0,
   which go straight into ``alterparam referencestart``.

Start-up reference taken from the operating point
   The start-up figure compares the unit current with its DC operating point at the same corner
   and IREF. A run with placeholder latches (XSPICE flip-flops, used only while the clock path
   was being designed and never committed) ended 1.9 % away from its operating point, because
   those latches started unresolved at the operating point. With the transistor latches the
   run ended within 0.001 % of it at tt, so the operating point is a valid reference there, and a
   run that ends more than 1 % away reports the whole 10 us window.

Extractor inputs read as a value
   When the four extractors were given one shared reader, ``dict with`` was handed the reader's
   result instead of a variable, so every extractor failed on its first real record (the settling
   run at ss_hot with VDDD at 1.98 V). The extractor tests stalled on it instead of failing,
   because the long error message filled a pipe that the test helper read only after the
   extractor had ended. The result is now stored in a variable first, the test helper collects
   the error output in a file, and that settling record was extracted again by hand.

Corner VDDD overridden by the bench
   ``bench.spice`` gave ``vddd`` a default of 1.8 V with ``.param``. Sign-off writes the corner's
   parameters at the top of the deck, and the later ``.param`` won, so every run at ss_cold,
   ss_hot and ff_cold had VDDD at 1.8 V (an ``at`` value, written at the end, still took
   effect). It showed as ``v(vddd)`` = 1.80 V in an operating point at sf, -40 C, 1.62 V. The
   default is gone, so VDDD now always comes from the corner or its ``at`` value, and the
   figures of the earlier CI run at those three corners were taken with the wrong VDDD.

Operating point with metastable latches
   With CLK low at the operating point every master holds, and ngspice left each one at its
   metastable point with both slave outputs near 0.7 V. Both switches of every cell were then
   half on, and when the clock resolved the latches VCAS moved by several millivolts and took
   tens of nanoseconds to recover. ``.nodeset`` lines alone did not help, because ngspice fell
   back to gmin stepping, which dropped them (seen at ss_cold and at sf, -40 C, 1.62 V). The
   transient benches now start from ``.ic`` lines, and the servo_loop bench uses the transient
   op with its latch check. Without the check the loop gain had been taken around the
   metastable state at ss_cold.

Transient op too short for the servo
   The servo_loop bench first ran the transient op for 100 ns. The latches resolved, but the
   servo had not settled, and the loop gain read -65 dB at DC with no unity crossing. The
   transient op now runs for 10 us in 10 ns steps.

Slow tails hidden by a short hold
   The first settling bench held each code for three periods and took the final value at the
   end of the hold. A synthetic full-scale step with a slow 3 LSB tail still read as settled.
   The holds became 10 periods (6 since the run-time levers), the final value is the static
   value at the end of the hold,
   and repeated holds of one code must agree. The tcltest cases ``settling-tail`` and
   ``settling-drift`` cover both.

Start-up reference from the operating point
   The start-up bench took its reference current from the operating point, which has unresolved
   latches and no running clock. It now takes the reference from a 1 us run with the supplies up
   and the clock running, read in its last period.

Power average beyond the record
   The power deck was first checked with its transient cut to 3 ns, and it printed
   ``supply_mw = 0`` without an error. ngspice's ``meas ... avg`` over a window that lies beyond
   the record returns 0 instead of failing, so the sentinel check alone does not catch it. The
   deck now quits with status 1 when the record ends before the averaging window does.

Convert bench past the time-out
   With the front end in the deck, ``signoff sim signoff/tubsteerdac.toml convert --corner tt``
   stopped at the default limit of 30 minutes without a figure. The same assembled deck, run by
   ngspice alone, took 43 minutes (63045 points, against 50120 and about 15 minutes with
   ``dac_core`` alone), and the extractor then gave the same figures as before to 0.0001 LSB. The
   front end's cells add as many transistors as the core holds, and its rising-edge activity adds
   time points in every period. The convert bench needs ``minutes = 60`` in its ``[[bench]]``
   entry. One settling run at tt took 16 minutes, against 7 to 9 minutes before.
