Design review
=============

The plan was reviewed before any circuit was designed, and the cases below were found by
working concrete examples through it. Each row gives the failing case, its severity, what the
design does about it and the run of this project that covers it. The runs are benches of the
sign-off configuration ``signoff/tubsteerdac.toml`` unless another file is named. Rows 12 and 13
come from a second reading of the plan against the specification. Rows 14 to 20 come from a
reading of the first cut and of the plan for the drawn array, each shown by a simulation or a
synthetic record. Rows 21 to 24 come from the second reading of the plan for the model and
the front end.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Drivers that cross low turn both NMOS switches off. At ss_cold the on switch holds the
       tail near 0.7 V, so a crossing below about 80 % of VDDD drops the tail and cascode out of
       saturation, about 50 fC returns from the output and VG is kicked.
     - high
     - The drivers cross high (fast rise, slow fall), so both switches conduct at the crossing.
       The switches are nfet_01v8_lvt. VCAS follows the cascode's V_GS, so the cascode's source
       stays inside its window at every corner.
     - settling bench at every corner: ``tail_min_v_N`` against ``tail_static_v_N`` for each
       measured step, ``crossing_fraction_N``, ``switch_saturation_margin_v``
   * - 2
     - res_high_po rises with temperature, so the slowest output pole is slow and hot (476 ohm at
       ss_hot), and the clock path had no budget backed by a run.
     - high
     - The ss_hot corner is locked. The latch, driver and two-stage clock buffer are custom, with
       1.0 ns allowed from the CLK pin to the switch gates at ss_hot and ss_cold.
     - settling bench: ``fullscale_ns`` and ``carry_ns`` at ss_hot, ``clock_to_switch_ns_N`` at
       every corner
   * - 3
     - A swing window of 0.68 to 0.92 V cannot hold, because the unit current follows IREF while
       the load follows res_high_po (333 to 479 ohm over the corners).
     - high
     - The swing row spans 0.60 to 1.00 V. The swing following res_high_po is stated in the
       README.
     - fullscale bench at every corner (``swing_vppd``)
   * - 4
     - An NMOS input pair at VDDA - 0.25 V into a pfet_01v8 mirror leaves the pair in triode at
       ss_cold.
     - high
     - The mirror is pfet_01v8_lvt.
     - servo_loop bench at every corner: ``pair_margin_v`` and ``mirror_margin_v`` beside
       ``phase_margin_deg``
   * - 5
     - Ladder units 1.41 um wide match to only 2.2 %, which raises sigma(DNL) at the major carry
       to 0.32 LSB.
     - medium
     - Every ladder unit is its own res_high_po instance, 2.85 um wide. Interleaving the two
       ladders belongs to the drawn array.
     - linearity bench over the 10 fixed seeds (``dnl_lsb``, ``inl_lsb``)
   * - 6
     - One delay and one time constant for the whole output is a linear filter, so the model's
       SFDR could not see settling.
     - medium
     - The model carries each cell's switching delay and its own on and off time constants,
       fitted at each corner and sample from a toggle of each bit alone in the transistor
       core. Its tone record is the average of each period, which keeps the area of every
       transition. The model also runs the convert bench's 128-sample sine, which the datasheet
       compares with the transistors' SFDR of that bench at tt.
     - model_sfdr at every corner and sample (``sfdr_db``, ``convert_sine_sfdr_db``, the fitted
       ``msb_delay_on_ps`` to ``msb_tau_off_ps``), convert bench at tt (``sfdr_db``)
   * - 7
     - The front end moves every code by one period and its reset holds code 128 for two more
       edges, so a ramp read on the old schedule loses code 255.
     - medium
     - One bench include holds the sources, the reset preamble and the latency, and writes the
       schedule that every extractor reads. Each extractor checks that its record is aligned and
       fails otherwise.
     - tcltest cases in ``tests/``: misaligned ramp, swapped bit order, inverted polarity
   * - 8
     - With IREF ramping alongside the supplies the current tracks it, and a figure taken only
       from the current's own later value cannot go wrong in the visible way.
     - medium
     - The start-up figure is the worse of two runs, IREF steady and IREF ramping, with the clock
       running from the start. See also row 13.
     - startup bench at every corner (``settle_us``)
   * - 9
     - The CI estimate left out the model's transistor ramps, the convert bench and the faults.
     - medium
     - The front end stays out of the static benches and the convert sine has 128 samples. The
       README records the time of one linearity ramp and of a whole CI run.
     - README, section on run times
   * - 10
     - One output alone shows up to 0.43 LSB of superposition error, which only the difference
       cancels.
     - low
     - Both superposition figures read the differential output with both ladders attached, and
       one side is printed as a diagnostic.
     - superposition bench (``error_lsb``, ``error_outp_lsb``)
   * - 11
     - The bench's 1 Mohm on IREF takes about 0.7 uA, so full scale is about 0.776 V, and code 128
       sits at +0.5 LSB.
     - low
     - Stated in the README.
     - fullscale bench (``swing_vppd``)
   * - 12
     - VDDD may exceed VDDA. With VDDA at 1.62 V and VDDD at 1.98 V at ss_hot, the on switch's
       gate lifts the tail above the point where the switch stays saturated at full scale.
     - medium
     - The case held: at ss_hot with VDDD at 1.98 V and VDDA at 1.62 V the on switch sat 96 mV
       inside triode at full scale. The pin table first allowed 0.15 V, where ss_hot keeps
       81 mV, but at ff, 125 C and passives high the switch sat 28 mV inside triode with VDDD
       0.15 V above VDDA. The pin table now allows at most 0.05 V, where that crossing keeps
       44 mV.
     - rows settling_vddd_high_ns, switch_margin_vddd_high_v and superposition_vddd_high_lsb of
       ``signoff/tubsteerdac.toml`` (settling and superposition at ss_hot with VDDD at 1.77 V),
       row switch_margin_ff_hot_v (ff_cold moved to 125 C and 1.62 V, VDDD at 1.67 V), and row
       switch_margin_vddd_high_v of the corner crossings (ff, 125 C, passives high, VDDD at
       1.67 V), which no locked corner can express because a corner keeps its passives
   * - 13
     - The start-up figure compared the current only with its own later value, so a servo that
       rests at a wrong current, or at none, read as a perfect start.
     - medium
     - The case held for the plan's definition. The startup bench now takes the final current
       from the DC operating point at the same corner and IREF, and a run that ends more than
       1 % away from it reports the whole 10 us window, which fails the row.
     - startup bench at every corner (``settle_us``, ``final_error_pct_iref_steady``,
       ``final_error_pct_iref_ramped``)
   * - 14
     - The operating point is not a logic state. With CLK low every master holds, ngspice leaves
       it metastable and both slave outputs low, so both switch gates of every cell sit near
       1 V and starve the cells. When the latches resolve, VCAS jumps and recovers with a time
       constant near 30 ns, which moved the first code-0 hold of the settling bench by
       0.94 LSB at sf, -40 C, 1.62 V, and took the start-up reference 2 % low.
     - high
     - Transient benches start from ``.ic`` lines that set every latch to code 128. The
       servo_loop bench finds its operating point by ngspice's transient op and withholds its
       figures if a latch is unresolved. The start-up reference comes from a settled 1 us run.
       The settling bench holds each code for 10 periods and its extractor fails when two holds
       of one code end more than 0.1 LSB apart.
     - servo_loop bench at every corner (``latch_split_fraction``), settling bench at every
       corner, tcltest case ``settling-drift``
   * - 15
     - A step's final value was read at the end of its three-period hold, so a tail slower than
       about 30 ns was invisible. A synthetic full-scale step with a slow 3 LSB tail read as
       settled in 3.98 ns.
     - medium
     - Each step is measured against the static value of its final code, read at the end of a
       10-period hold, and repeated holds must agree (row 14).
     - tcltest cases ``settling-tail`` (the tail is measured, 48 ns) and ``settling-drift``
   * - 16
     - The settling bench read the array switch's V_dsat through the array's device names, which
       sign-off renumbers in an extraction, so every settling row would have been void once the
       array was drawn.
     - high
     - V_dsat comes from the replica's on switch in dac_bias, which carries the unit current at
       the same gate voltage. tail0 to tail11 are labelled in the array's top cell.
     - settling bench on the extracted array at every corner (``switch_saturation_margin_v``,
       ``tail_min_v_N``)
   * - 17
     - The bench include gave VDDD a default with ``.param``, which came after the corner's own
       value and overrode it, so every earlier run at ss_cold, ss_hot and ff_cold had VDDD at
       1.8 V.
     - high
     - The default is removed. The servo_loop bench prints VDDD minus VDDA at its operating
       point.
     - row supply_offset_v at every corner (within 20 mV)
   * - 18
     - VCAS is lifted by IREF through res_high_po, so at ss, 125 C, 1.62 V with passives low the
       array source keeps only 27 mV of V_DS - V_dsat at full scale (127 mV at ss_hot), and the
       cell's output resistance falls.
     - low
     - No row is lost there (superposition 0.074 LSB, full-scale settling 2.81 ns, swing
       0.686 V), so the lift is unchanged. A longer lift resistor would move the same margin
       from the cascode at ss_hot. The notes on the servo keep the case.
     - crossing ss_hot_rlow of ``crossings/tubsteerdac_crossings.toml`` (superposition,
       settling, fullscale, startup)
   * - 19
     - CI could not come near 30 minutes with the extracted array, the start-up bench's two
       20 us runs, the model's 40 transistor characterisations, the front end in the IP benches
       and the faults, which rerun their rows at every corner.
     - high
     - The start-up bench stays on dac_core and runs the ramp plus 5.5 us in both IREF cases.
       Each model_sfdr run is one deck of 36 periods on dac_core and one Icarus run. The
       circuit fault of the servo is aimed at the phase margin, the model's circuit fault at
       a model SFDR row at tt alone without mismatch, the layout fault at LVS and the logic
       fault at the Icarus testbench. The remaining cost is recorded, not removed: the
       extraction splits every finger (224 transistors in the array), and the front end's
       kit cells make the IP benches about 2.5 times slower than the core alone.
     - README, section on run times (the whole CI run, one model_sfdr run, one linearity ramp)
   * - 20
     - Corners beyond the four locked ones had never run: sf and fs, fast and hot at low
       supply, slow at high supply, and passives against transistors.
     - medium
     - Fourteen crossings ran once outside CI on the superposition, settling, servo_loop and
       fullscale benches, and start-up at four of them. Every row held but the VDDD case of
       row 12.
     - ``make crossings`` (``crossings/tubsteerdac_crossings.toml``), figures in the notes on
       corner crossings
   * - 21
     - A circuit fault aimed at the model's agreement with the transistors cannot be caught,
       because the model takes its parameters from the same faulted netlist. A source drawn
       19 % small moves both INLs alike.
     - medium
     - The model's circuit fault is aimed at a row of the model's own SFDR (sfdr_typ_db, at
       least 50 dB at tt without mismatch). The slip doubles the ladder's series arm between
       the output and L4, and the model then reads 39.6 dB.
     - fault ``tests/faults/ladder_series_arm_doubled.patch`` (fails ``spec:sfdr_typ_db``)
   * - 22
     - The front end would have been simulated without junction areas (the kit's cell netlists
       give only w and l) and without the flow's buffers, and an unconstrained flip-flop at the
       fast corner clears the latches' open window at the rising edge by only 30 to 80 ps.
     - medium
     - The IP benches simulate the flow's final netlist with every kit cell taken from
       ``signoff extract`` and a kit capacitor for each net's wire load. The flow sets a
       minimum output delay of -0.26 ns, the window end at ff_cold (0.153 ns) plus at least
       0.10 ns, and the row clock_window_end_ns holds the window to 0.16 ns. The fullscale
       bench alternates 0 and 255 on every cycle at every corner, ff_cold included.
     - flow bench (``hold_slack_ns``), row clock_window_end_ns at ff_cold, row
       toggle_error_lsb of the fullscale bench on the IP at every corner
   * - 23
     - The analog latches have no reset, so with CLK stopped RST_N does not park the output.
       After power-up it can hold any code from 0 to 255.
     - low
     - The pin table and the datasheet state that the output follows RST_N only at the next
       falling edge of CLK. The fullscale bench asserts RST_N with D at 255 and checks code 128
       after the first falling edge.
     - row reset_error_lsb of the fullscale bench on the IP at every corner, and the logic
       testbench (``logic_failures``), which checks the register at once and the model's
       output after that edge
   * - 24
     - Putting the front end ahead of the latches moves every code by one period, and its
       synchroniser holds 128 for two more edges.
     - medium
     - The dynamic and function benches drive the IP with a latency of 1.5 periods set in
       their stimulus, and the reset preamble leaves three rising edges before the first code.
       The static benches and the model's characterisation drive dac_core at 0.5 period.
     - every extractor's alignment check on the IP benches (settling, convert) and the tcltest
       cases of a misaligned record

