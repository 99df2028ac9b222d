Design review
=============

The plan of the channel was reviewed before any circuit existed, by working concrete cases through it by hand.
Each finding below held for the plan as first written. The table gives the failing case, its severity, the fix
taken into the design, and the row, bench or run that covers it. Rows are those of ``signoff/clampreceiver.toml``
and the limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With 100 uA in the output branch and 5 kOhm of feedback resistors on out, gm2 is near 1 mS and the
       10 pF node dominates. Gain at 3.5 MHz falls to 14 to 16.5 dB and the -3 dB frequency to 6.5 MHz
       (5.4 MHz at ss_hot).
     - serious
     - Output branch near 300 uA through a 1:3 mirror, Cc near 0.6 pF, Rf/Rg near 12.8 with Rf parallel Rg
       near 450 Ohm. The loop is budgeted with both poles.
     - rows bandwidth, phase_margin, echo_typical, echo; ac and loop benches run at ss_hot and ss_cold
   * - 2
     - The pfet_01v8 pair needs a V_SG of 1.2 to 1.4 V. With its gates at 0.52 V the stack needs 1.84 V at
       ss_cold against a 1.62 V supply, so the tail leaves saturation and the replica loop rails.
     - serious
     - The input sits at vin_ref (near 36 mV) and Rg returns to vss, so out is set by the feedback ratio.
       The pair uses its shortest matching length. The mirror carries the feedback current.
     - every row at ss_cold; trim bench prints offset_untrimmed_mv
   * - 3
     - The element with a full reflector returns about 85 mV at the pad, so out would need 0.8 V of swing
       and the echo clips.
     - serious
     - The line ends in a partial reflector (reflection coefficient 0.15), about 13 mV at the pad. This is a
       stated departure from the thesis model.
     - channel bench prints echo_pad_mv and echo_out_mv; rows echo_typical and echo
   * - 4
     - A StrongARM with a pfet pair discharges both outputs in reset, so a NAND latch reads 1 whenever the
       strobe is low and the SAR runs to a rail.
     - serious
     - nfet_01v8_lvt input pair, which precharges high, with a NAND latch that holds. cmp_out is sampled one
       edge after the strobe.
     - trim bench (row offset_trimmed); comparator bench; logic bench (row logic_bench), with a decision
       that flips on a repeated strobe near the threshold
   * - 5
     - An RC filter on vdd5 shares charge with gate5 when it rises and then pushes about 85 fC into lna_in
       after the clamp opens. out is 13 to 29 mV from baseline 1.5 us after the pulse.
     - serious
     - The gate5 pull-up is released once the gate is up, so vdd5 has no path to lna_in and nothing has to
       recover.
     - rows psrr (vdd5 is one rail) and recovery at both rx_en delays
   * - 6
     - A pulser behind 50 Ohm holds the pad at 0 V in receive, pins out low and shunts the echo.
     - moderate
     - The bench pulser is a push-pull of kit 20 V devices that is off after the pulse.
     - channel bench prints pad_dc_v
   * - 7
     - With the element at the pad, a 200 kOhm Rb gives about 10 nV/rtHz at the pad, which a 200 Ohm source
       hides.
     - moderate
     - Rb of 2 MOhm or more. A minimum clamp with a half-size dummy keeps its charge step small.
     - noise bench prints element_nv; row recovery
   * - 8
     - rx_en had no bound after the pulse, and 50 ns early it lets the switch follow the 8 V pad to 3.3 to
       4.3 V at lna_in.
     - moderate
     - rx_en rises 100 to 300 ns after the pulse. gate5 is limited to about 2.5 V, so an early receive keeps
       lna_in below 1.5 V.
     - rows pulse_input_low, pulse_input_high, recovery at rx_delay_ns 100 and 300; pulse bench prints
       early_input_max_v
   * - 9
     - No corner paired vdd 1.62 V with vdd5 5.5 V, where the level shifter pull-downs are weakest.
     - moderate
     - The pulse rows run at vdd5 4.5 and 5.5 V at every corner.
     - rows pulse_input_low, pulse_input_high, recovery
   * - 10
     - At ss_hot the tail drops to about 420 uA and the poly rises 17%, so the noise sum is near
       8.4 nV/rtHz rather than 7.4.
     - moderate
     - Noise is budgeted at ss_hot with that corner's tail and resistors.
     - rows noise and noise_stretch at ss_hot
   * - 11
     - Code 16 leaves a residual of one unit, and a sign-only SAR can leave a full step. The comparator term
       must be taken at 3 sigma.
     - minor
     - A fixed half unit on trim_b, and vbp_dac from the tail mirror so the trim scale tracks gm1. The
       half unit was later found unable to centre a sign-only search (design notes), and it is now steered
       to trim_a by trimh once the search ends, so the residual is within half a step each way (row 26).
     - row offset_trimmed; logic bench (row logic_bench) with thresholds exactly between two codes
   * - 12
     - The replica loop in biasgen is a feedback loop with no stability row, and one injection at out
       misreads the amplifier loop because its output resistance is comparable to the feedback load.
     - minor
     - Row bias_stability. The loop bench uses two injections (Tian).
     - rows bias_stability and phase_margin
   * - 13
     - gate5 is held only by its charge. With rx_en high at 85 C, leakage of 100 pA on 0.2 pF removes 0.5 V
       a millisecond, so the switch opens within a few milliseconds. A DC operating point leaves gate5
       undefined.
     - serious
     - A weak keeper resistor from the limited on-level holds gate5, filtered far below 3.5 MHz so that
       vdd5 ripple still cannot reach lna_in. Every receive bench uses this real state.
     - row gate_hold (own row); rows psrr and noise
   * - 14
     - The tap ratio and the mirror both corrected for the feedback current. With out_ref at vin_ref times
       the closed-loop DC gain, out settles near 0.62 V, about 11 mV at the input before mismatch.
     - serious
     - out_ref/vin_ref equals 1 + Rf/Rg, with the mirror carrying the feedback current. The closed-loop DC
       gain is used only to refer offsets to the input.
     - row systematic_offset (own row); trim bench prints offset_untrimmed_mv

Review of the first landing
---------------------------

The channel as first built was read at a design review, and single benches were re-run at the crossings
that the ranges allow. The locked corners changed with it: both slow corners now have low-resistance poly,
ff_cold (fast, 1.98 V, 0 C, high-resistance poly) was added, and the trimmed offset is re-measured at the
pairs of supply and temperature ends. The design notes give each fix with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - Slow, 1.62 V, 0 C with low-resistance poly: the replica loop raises the tail to 656 uA, which sits
       85 mV into triode, the mirror's cascode is barely saturated, and psrr is 25.84 dB against 26.
     - serious
     - Pair halves W = 40, so V_SG falls by about 90 mV, and the tail and its replica at half their former
       density. The tail keeps 115 mV above V_DSAT at ss_cold.
     - row psrr at ss_cold; ``make crossings``
   * - 16
     - Slow, 1.62 V, 85 C with low poly: echo gain 19.01 dB and recovery 9.5 mV, with 8.6 to 15 dB of loop
       gain; fast and cold with high poly reaches 20.59 dB.
     - serious
     - Rf + Rg of 22 units of about 730 Ohm, mirror at L = 2 and the wider pair raise the loop gain to 17 to
       23 dB; Rf/Rg of 10; out kept near 0.5 V by the string current.
     - rows echo_typical, echo and recovery at ss_hot and ff_cold; ``make crossings``
   * - 17
     - The trim bench re-measures supply and temperature one at a time, and the supply drift is about
       -1 mV from 1.8 to 1.62 V, twice its budget.
     - serious
     - Re-measure at the four pairs of ends. The tail is saturated at every corner and the mirror at L = 2
       halves the systematic drift.
     - row offset_trimmed; ``make mismatch``
   * - 18
     - trim_sar's reset never acts in the trim bench, because d_cosim starts its inputs at 0 and the reset
       is held low from time zero.
     - moderate
     - Reset driven high, then low, released between clock edges; the bench fails unless the outputs read
       their reset values before start.
     - trim bench
   * - 19
     - A missing or wrong .vvp only prints a line, and ngspice exits 0 or waits for ever.
     - moderate
     - The trim bench fails at either line of d_cosim and stops that ngspice.
     - unit tests in tests/trim.test
   * - 20
     - gate_hold's droop of about 0.01 mV is read by signoff as a figure without its unit prefix, and the
       row fails at ff_cold.
     - minor
     - The bench declares the figure as printed in mV.
     - row gate_hold at every corner
   * - 21
     - The early-receive case reaches 1.517 V at lna_in at fs with vdd5 of 5.5 V, because the pad's edge
       pushes gate5 above its on-level.
     - moderate
     - The diodes that set vlim are four times wider, so vlim holds near 2.3 V; vlim's source is twice as
       strong, so it recovers before the clamp opens.
     - row early_receive_input (own row) at every corner and vdd5; ``make crossings``
   * - 22
     - biasgen's amplifier tail is in triode at every corner; the noise bench reads the switch's
       on-resistance low; the Miller and vbp capacitors' bottom plates sit on trim_b and vbp.
     - minor
     - Bias mirrors 12/2 and amplifier pair 12/1; ron taken at 1 kHz, where the source current is the
       switch current; bottom plates on out and vdd.
     - biasgen bench (row bias_stability); noise bench; lna_core's layout and LVS
   * - 23
     - The comparator bench drives its reference through 2 kOhm at 0.5 V, while out_ref comes from the
       string at 0.39 to 0.57 V; at ss_cold one sample of 20 then fails to decide within the strobe.
     - minor
     - out_ref from biasgen in the bench; comparator pair 40/1 and clocked tail 8/0.15.
     - row comparator_offset at every corner

Review of the drawn core, the model, the logic and the datasheet
----------------------------------------------------------------

The channel with its core drawn and extracted, the model, the trim logic through the stock flow and the
datasheet was read as a designer reads it at a design review: the netlists, the benches, the layout
script and the waveforms of single benches, re-run for the sequences that the benches had left out (receive
left on through a pulse, one supply absent, a power cycle after production test). The fixes below are in
the design, and each row names what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 24
     - rx_en held high while the 8 V pulse fires: gate5, held by its 2 MOhm keeper alone about 390 ns after
       rx_en rose, is lifted with the pad, lna_in reaches 2.10 to 2.37 V, and out is still 259 mV from its
       baseline 1.5 us after the pulse (tt, rx_en high 0.5 us before it). More than 1.98 V stands across the
       clamp and the input protection.
     - serious
     - gate5 is driven to vlim by a 20/0.5 pull-up through all of receive, and a pad detector in the vdd5
       domain pulls gate5 down, closes the clamp and holds receive off while the pad is above about 0.9 V,
       then runs the normal receive entry once the pad falls.
     - rows interlock_input_low, interlock_input_high and interlock_recovery (own rows) at every corner,
       vdd5 at both ends, rx_en high 0.5 and 5 us before the pulse; fault receive_gate_input_on_awake
   * - 25
     - vdd at 0 V with vdd5 up: the keeper ties gate5 to vlim and the only pull-down is driven from vdd
       logic, so the switch is on, lna_in reaches 1.94 V on a pulse and 0.20 mA flows into the absent rail.
     - serious
     - A 16/0.5 pull-down in the vdd5 domain holds gate5 low unless vdd is present. With vdd5 absent receive
       is held off and the clamp is on.
     - rows supply_loss_input_low, supply_loss_input_high and supply_loss_current (own rows, peak current
       either way into the absent rail) at every corner, either supply absent
   * - 26
     - The DAC step is now 0.73 to 1.1 mV at the input, and the sign-only search leaves up to one full step
       on one side, a trimmed budget of 2.1 to 2.2 mV against 2.0 mV. Ten seeds a corner do not bound it,
       and 50 seeds at tt already reach 1.54 mV.
     - serious
     - trimh steers the DAC's half unit to trim_a, half a code step, and trim_sar raises it with done, so
       the residual lies within half a step each way. The budget is 0.55 + 0.6 + 0.5 = 1.65 mV.
     - row offset_trimmed; logic bench (the residual within half a step at every code); the swept-offset
       row offset_trimmed_swept of ``make mismatch`` at each trim corner
   * - 27
     - The trim is lost at every power-up, because trim_sar resets its code to 10000 and has no input for a
       stored one; the offset before trim spans -2.9 to 3.2 mV.
     - serious
     - trim_sar takes a stored code on load, load_code and load_half while idle, and the datasheet gives
       the power-up sequence.
     - row logic_bench (every stored code, a load during a search, start and load together, a reset after
       a load); row logic_reset; rows flow_violations and flow_slack on the new logic
   * - 28
     - lna_core's core_bandwidth row was listed as a fault of signoff, while signoff holds a row of kind
       analog open by design while its bench uses undrawn blocks.
     - moderate
     - The pending row is a project item, open until biasgen, trimdac and the comparator are drawn.
     - signoff/pending
   * - 29
     - The start-up figure of 2.09 us was the bench's own 2 us receive delay plus about 90 ns, and said
       nothing of the bias. Nothing held the start-up from standby.
     - moderate
     - The start-up bench prints bias_settle_us from a run without receive, and runs powered up awake and
       in standby.
     - rows startup and startup_standby (own row); figure startup.bias_settle_us
   * - 30
     - In the drawn core the second stage's MND and MNO sat side by side, and the mirror's MPD and MPO
       kept one order in both rows, so gradients were not cancelled.
     - minor
     - The second stage is drawn as MNO, MND, MNO, and each mirror row has its diode in the middle, the
       second row mirrored so both rows share one centroid.
     - lna_core's DRC and LVS; row core_bandwidth on the extraction
   * - 31
     - The README said every figure was simulated on an extracted netlist, the design notes gave 2.17 mW and
       a cascode 65 mV above V_DSAT at ss_cold, and the datasheet said gate5 stops near 2.3 V in any receive.
     - minor
     - Each corrected from a run: only lna_core is extracted, the channel draws 2.04 mW at tt, the cascode
       keeps 4 mV at ss_cold, and gate5's level in every sequence is given with its row.
     - channel bench (row power); a scratch operating-point deck at ss_cold; the interlock rows
   * - 32
     - The crossing and mismatch runner (1,200 lines of Tcl) parsed the configuration by hand, judged rows
       and checked signoff's values against its own.
     - moderate
     - ``make crossings`` and ``make mismatch`` run ``signoff sim`` on configurations of their own
       (benches/crossings.toml, benches/mismatch.toml), kept out of signoff/ so that CI does not run
       these longer sweeps, and the tables are signoff's own. The datasheet reads the configuration with
       python's toml reader.
     - ``make crossings``; ``make mismatch``; tests/crossings.test
   * - 33
     - The model bench wrote its three simulations as Tcl strings inside its driver.
     - minor
     - They are plain decks under benches/ (model_loop, model_channel, model_element), which the driver
       includes after the corner's header and netlist.
     - row model_gain; tests/model.test
   * - 34
     - A wake 300 ns before the pulse left vin_ref 1.1 mV low when the clamp opened at ff_cold (the string's
       time constant was near 280 ns), and out was 11 mV from its settled level in the recovery window.
     - serious
     - The string carries twice the current on segments of half the resistance, so its time constant
       halves.
     - rows wake_recovery, wake_echo_typical and wake_echo (own rows) at every corner, vdd5 and receive
       delay
   * - 35
     - gate_hold could not fail: its bench fed vin_ref from an ideal source, and a resistor keeper cannot
       droop.
     - moderate
     - The bench takes vin_ref from biasgen and the junction leakage of the switch, the driver and the pad
       at the corner's temperature, and measures gate5 below vlim, so a released or floating gate5 fails.
     - row gate_hold at every corner
   * - 36
     - With gate5 driven from vlim through receive, vdd5 ripple reaches the switch's gate: psrr to vdd5 fell
       from 60.3 to 41.9 dB at tt, because vlim's bias pfet works in triode and its current follows vdd5.
     - moderate
     - The bias pfet's gate is filtered (about 0.5 MOhm to vss, 1 pF to vdd5), so vlim follows vdd5 at
       -30 dB.
     - row psrr (both rails)
   * - 37
     - In standby vlim's bias would draw 1.4 uA from vdd5 (6.8 uW), more than half the standby budget, but
       cut altogether it could not recharge in the 300 ns of a wake.
     - moderate
     - The bias is cut in standby and a trickle of three 0.42/20 pfets in series (about 0.5 uA) holds vlim
       near 1.77 V, from which it is back at its level about 280 ns after stby falls.
     - rows standby_power_typical, standby_power, wake_recovery (own rows)

Review of the safe sequences, standby and the drawn blocks
----------------------------------------------------------

The channel with its safe sequences and standby was read again with every device node saved, each device's
terminal voltages held to its rating, and then with every block but the gate driver drawn and extracted.
The fixes below are in the design, and each row names what covers it; what is still open stands in
signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 38
     - 1.8 V devices beyond 1.98 V on every transmit entry: the clamp's 0.2 ns edge kicked the output of the
       0.42/2 delay inverter to 2.356 V at ff_cold, and lna_in dipped to -0.127 V as gate5 fell in 0.6 ns,
       so the clamp and the input protection saw 2.11 V.
     - moderate
     - The clamp's edge is slowed to about 2 ns by an RC, the delay chain uses short devices with MOS
       capacitors, and gate5 falls over 8 to 15 ns through a weak pull-down while the clamp is on.
     - rows pulse_rating_thin, interlock_rating_thin, standby_rating_thin, wake_rating_thin,
       supplyloss_rating_thin (own rows, every corner and vdd5 end); gatedrv's row gate5_fall
   * - 39
     - g5v0d10v5 gates beyond 5.5 V: the level shifters' released side undershot vss as the other side
       switched (MLP1 5.975 V on every receive entry, MSP1 5.74 V at standby), pad_low overshot vdd5 at the
       pad's edge, and MSE saw 5.56 V with the pad at -60 mV after the switch opened.
     - moderate
     - A delayed second pull-down holds each level shifter's low side through the edge, thick MOS capacitors
       load pad_low and pull_gate, and gate5's slower fall leaves the pad near vin_ref.
     - rows pulse_rating_gate, interlock_rating_gate, standby_rating_gate, wake_rating_gate,
       supplyloss_rating_gate (own rows)
   * - 40
     - In standby the trim DAC's steering nodes (steer0 to steer4, steerh) sit at 0.25 to 0.33 V, held only
       by leakage, and the open item named only the core's two nodes.
     - minor
     - Not tied yet: the open item standby_floating_nodes names them with the core's nodes.
     - signoff/pending
   * - 41
     - The design notes said the standby trickle holds vlim within millivolts, while vlim falls 0.5 V within
       3.5 us of standby; the datasheet's weak vlim source and 14 us for a receive from power-up came from
       the earlier gate driver.
     - minor
     - Corrected from runs on the repaired gate driver: vlim holds near 1.77 V in standby, is within 1% 1.0 us
       after the power-up ramp, and a receive from power-up settles in 15.0 us.
     - standby bench and copies of the start-up bench (tt)
   * - 42
     - Drawn, the switch's six fingers are six devices with names of the extraction's choosing, so the noise
       and model benches lost the switch's own noise term, which they read by the schematic's name.
     - moderate
     - The benches write the noise plot and the switch's term is summed over every g5v0d10v5 device of trsw.
     - rows noise and model_gain; tests/measure.test
   * - 43
     - Drawn, trsw ran lna_in's trunk beside clamp_b's, and recovery rose from 4.2 to 9.7 mV at ff_hot; its
       adjacent pad and lna_in strips couple 6.4 fF, and with vdd absent that edge drives 12.5 uA into the
       absent rail.
     - moderate
     - lna_in's trunk moved away from the clamp's nets (recovery 3.4 mV at ff_hot); the supply-loss current
       stays open with its attempts.
     - rows recovery and supply_loss_current; signoff/pending
   * - 44
     - Drawn, the nfet-input comparator at ss_cold's out_ref of 0.40 V worked in weak inversion and left
       2 of 20 samples undecided within the 100 ns strobe.
     - serious
     - A pfet_01v8_lvt input pair, drawn with balanced clock and row tracks, decides in 7.2 to 18.8 ns.
     - comparator's row comparator_decision at each corner's out_ref; row comparator_offset
   * - 45
     - biasgen's three decouplers took 13,800 um2 of a 6,000 um2 budget; without the vbp decoupler the bias
       loop oscillated in the gate-hold bench, which left vbp unloaded.
     - moderate
     - vbp and vin_ref need no decoupler with a stiffer string; out_ref holds about 8 pF of MIM over the
       devices and a pfet in accumulation; the gate-hold bench carries the amplifier and the DAC on vbp.
     - biasgen's rows tail_current and biasgen_area; rows psrr, gate_hold, comparator_offset
   * - 46
     - The core's load row asked for dummies with a generator key that this kit ignores, so the loads had
       no dummies.
     - minor
     - The row is drawn six bodies wide with the outer two on vss.
     - lna_core's LVS and row core_bandwidth
