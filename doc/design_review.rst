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
     - The bench's 1 Mohm on IREF takes about 0.7 uA, so every figure ran at 97.2 % of the 25 uA
       that the pin table promises, full scale was about 0.776 V and code 128 sat at +0.5 LSB.
     - low
     - The bench's source gives 25.7 uA, so 25 uA reaches the pin at its operating voltage
       (24.96 to 25.05 uA over the five corners).
     - row iref_pin_ua of the servo_loop bench at every corner (24.9 to 25.1 uA), fullscale
       bench (``swing_vppd``)
   * - 12
     - VDDD may exceed VDDA. With the switch gates on VDDD, VDDD above VDDA lifts the tail under
       each switch pair while the output stays put, and at ff, 125 C with passives high the on
       switch sat 28 mV inside triode with VDDD 0.15 V above VDDA.
     - medium
     - The pin table allows at most 0.05 V. The drivers now pull the switch gates up to VDDA
       (row 25), so the margin no longer depends on VDDD. The rows at VDDD 1.77 V stay as a
       check that a VDDD above the rule does no harm.
     - rows settling_vddd_high_ns, switch_margin_vddd_high_v and superposition_vddd_high_lsb of
       ``signoff/tubsteerdac.toml`` (settling and superposition at ss_hot with VDDD at 1.77 V),
       row switch_margin_ff_hot_v (ff_hot with VDDD at 1.67 V), and row switch_margin_vddd_high_v
       of the corner crossings (ff_hot_low with VDDD at 1.67 V)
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
       The settling bench holds each code for 6 periods and its extractor fails when two holds
       of one code end more than 0.1 LSB apart.
     - servo_loop bench at every corner (``latch_split_fraction``), settling bench at every
       corner, tcltest case ``settling-drift``
   * - 15
     - A step's final value was read at the end of its three-period hold, so a tail slower than
       about 30 ns was invisible. A synthetic full-scale step with a slow 3 LSB tail read as
       settled in 3.98 ns.
     - medium
     - Each step is measured against the static value of its final code, read at the end of a
       6-period hold, and repeated holds must agree (row 14).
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
     - VCAS was lifted by IREF through res_high_po, so the lift fell about 15 % at the low
       resistor corner. At ss, 125 C, 1.62 V with passives low the array source kept 29.5 mV of
       V_DS - V_dsat at full scale, and at ff, 125 C, 1.62 V with passives low 39 mV.
     - medium
     - The lift now follows the transistors. VCAS is the V_GS of a cascode replica at about four
       times the cascode's density, stacked on a copy of the array source (same length, gate on
       VG) that carries IREF in triode at a fixed fraction of the source's overdrive. Every
       source, cascode and on switch keeps at least 50 mV at every locked corner and crossing.
     - row saturation_margin_v of the settling bench (at least 50 mV at every corner), and the
       same row at every crossing of ``crossings/tubsteerdac_crossings.toml``, ss_hot_rlow
       among them
   * - 19
     - CI could not come near 30 minutes with the extracted array, the start-up bench's long
       runs, the model's 40 transistor characterisations, the front end in the IP benches and
       the faults, which rerun their rows at every corner. A whole run took 98 minutes.
     - high
     - See row 30 for the levers. The faults are aimed at short rows: the servo's phase margin,
       one model_sfdr run at tt without mismatch, LVS and the Icarus testbench.
     - README, section on run times (the whole CI run and its longest run)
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
     - The benches on the IP (power, convert, fullscale) set the first update 1.5 periods after
       the rising edge before the data change, and the reset preamble leaves three rising edges
       before the first code. The benches on dac_core and the model's characterisation set it
       0.5 period after that edge.
     - the extractors' alignment checks (settling, convert) and the tcltest cases of a
       misaligned record
   * - 25
     - The own row on the on switch's margin moved ff_cold to 125 C with passives low, but the
       binding case has passives high: 41 mV with VDDD 0.05 V above VDDA, and 28 to 31 mV once
       IREF delivers its full current. The lvt switch's 3 sigma threshold mismatch is about
       21 mV.
     - high
     - A fifth locked corner, ff_hot (ff, 1.62 V, 125 C, passives high). The drivers' pull-ups
       and the replica switch's gate are on VDDA, so the gate no longer follows VDDD. The row
       moved to ff_hot with VDDD at 1.67 V and its limit to 50 mV.
     - row switch_margin_ff_hot_v (at least 50 mV at ff_hot, VDDD 1.67 V), row
       saturation_margin_v at every corner, crossing ss_hot_vddd_low (VDDA 1.98 V, VDDD 1.62 V)
   * - 26
     - The kit's res_high_po model has its voltage-coefficient terms commented out, so no
       simulation shows the voltage coefficient of the load or the ladder, which an
       R-loaded DAC turns into distortion.
     - medium
     - Stated in the datasheet beside the linearity and SFDR figures.
     - datasheet, results section
   * - 27
     - The VCAS lift, IREF filter and nulling resistors were 1 um wide, which is no res_high_po
       width of the kit (0.35, 0.69, 1.41, 2.85, 5.73 um), so they could not be drawn.
     - low
     - The lift resistor is gone (row 18). The IREF filter (w=1.41 l=42.8, about 10 kohm) and
       the nulling resistor (w=1.41 l=11.7, about 2.97 kohm) take a kit width at their former
       values.
     - tcltest case ``widths-blocks`` (every res_high_po in ``spice/`` has a kit width) with
       ``widths-caught``, and LVS once the blocks are drawn
   * - 28
     - The datasheet gave the data input as a window 0.9 to 1.2 ns after the rising edge, which
       is the flow's input constraint and no setup or hold time that a user can integrate
       against.
     - low
     - The flow bench times D and RST_N with zero input delay at the flow's slow and fast
       corners with the 5 % derate, and prints setup and hold against the CLK pin (recovery and
       removal for the release of RST_N). The datasheet's timing table gives them.
     - flow bench (``d_setup_ns``, ``d_hold_ns``, ``rst_n_setup_ns``, ``rst_n_hold_ns``)
   * - 29
     - Drawing dac_bias and dac_ota would void the settling and servo_loop runs, which read the
       replica switch's V_dsat and the OTA pair's and mirror's margins with ``@m``, and sign-off
       renumbers extracted devices. The Miller-capacitor fault would then end in a crash.
     - high
     - No bench reads ``@m`` inside the core. The settling bench reads every array source's,
       cascode's and switch's V_dsat, and the servo_loop bench the OTA pair's and mirror's, from
       probe copies outside the core whose terminals follow labelled nets through unity-gain
       copies. The Miller fault is drawn in the schematic and the layout alike, so LVS matches
       and the phase margin fails.
     - settling and servo_loop benches at every corner on the extracted blocks
       (``saturation_margin_v``, ``pair_margin_v``, ``mirror_margin_v``), fault
       ``tests/faults/ota_miller_cap_to_ground.patch`` (fails servo_phase_margin_deg)
   * - 30
     - CI could not meet its budget from its own figures: five corners make about 600 CPU-minutes
       with the forms of the earlier run, which passes the 120-minute limit.
     - high
     - Each lever was judged by a paired run at the corner that binds its row and kept only
       where the figure moved by less than 2 % of its margin: the array's parallel fingers
       merged with ``m`` and ``mult``, ngspice's default tolerance, the settling bench on
       ``dac_core`` with holds of 6 periods, a 1 ns largest step on the linearity and convert
       ramps, a start-up window
       that ends 1 us after the ramp unless the current has not settled, the model's period
       averages in closed form, and the two configurations run side by side.
     - table of paired runs in the testbench notes, README section on run times
   * - 31
     - A leaf's estimated wire loads include routes between leaves (the clock spine, the driver to
       switch and latch output routes, the ladder to array wires), which would vanish with the
       leaf's schematic and judge the clock window and settling on a lighter path than the one
       that will be built.
     - medium
     - The loads of routes between leaves are in ``dac_core`` until the macro is drawn. The clock
       spine is drawn inside the latches, which abut into one row, so the core keeps only the
       route from the buffer to that row. With the drawn spine (about 64 fF on CKN) the clock
       window ended at 0.176 ns at ff_cold, and the clock buffer's path to CKN's fall was
       resized (row 32).
     - row clock_window_end_ns and the settling rows with every leaf extracted
   * - 32
     - The drawn latch row puts about twice the estimated wiring on the clock phases, and with every
       leaf extracted the latches' open window at the rising edge ended 0.176 ns after the pin at
       ff_cold, over the 0.16 ns that the front end's minimum output delay was set from.
     - high
     - The path that ends the window (clk_inv falling, clk_buf rising, CKN falling) was made
       stronger: the input inverter's nfet 1.5 to 2.25 um, the first stage's pfet 2 to 3 um and
       CKN's nfet 4 to 6 um. The front end's constraint is unchanged.
     - row clock_window_end_ns at ff_cold, own row clkbuf_fall_delay_ns of
       ``signoff/dac_clkbuf.toml``
   * - 33
     - The ladder's own row could not fail on capacitance-only extraction, because its units are
       identical, and a wiring slip that LVS passes (five squares of li1 in an arm) moves the
       major carry by about 1.6 LSB.
     - medium
     - Identical heads and straps on every unit, arms equal within 1 ohm by hand calculation, and
       the ladder's own configuration extracts wire resistance. The planted layout slip joins
       neighbouring heads on li1.
     - row ladder_weight_error_lsb of ``signoff/dac_ladder.toml`` with its fault
       ``tests/faults/dac_ladder_joins_on_li.patch``
   * - 34
     - The user guide counted latency from the edge before the data change and kept an earlier
       netlist's results.
     - medium
     - Latency counted from the registering edge (0.5 period), results from the current CI run.
     - the datasheet
