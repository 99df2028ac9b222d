# clampreceiver

clampreceiver is the receive channel of one element of a 2D CMUT array, a hard macro on SKY130. During
transmit a 5 V NMOS switch isolates the element pad and a clamp holds the amplifier input at its bias.
During receive the switch connects the pad to a non-inverting two-stage amplifier with a resistor-loaded
pfet_01v8 input pair, which drives the echo into a 10 pF load with 20 dB of gain at 3.5 MHz. Every block
but the gate driver is drawn in Magic from a script of its own, and every figure of the channel is
simulated on the extracted netlists of the drawn blocks, with the gate driver from its schematic. A 5-bit
current-steering DAC, a StrongARM comparator and a successive-approximation search null the amplifier's
offset once, at production test, and trim_sar loads the stored code at every power-up. The channel
protects its input in every sequence (receive left on through a pulse, either supply absent), and a
standby input turns every current off between pulses. The search logic trim_sar is hardened with the stock OpenROAD flow on
sky130hd, and a real-number model of the channel carries the echo records that are too long for
transistors. doc/datasheet.rst is the channel's datasheet.

```
          rx_en, stby
               |
          +---------+  gate5 (0 V, or vlim near 2.3 V), clamp
          | gatedrv |<-- pad (detector) ------+
          +---------+                         |
               | gate5, clamp                 |
 pad ------------------------[ trsw: series nfet_g5v0d10v5, clamp to vin_ref ]--- lna_in
                                                                                     |
 iref, stby ----> [ biasgen: replica loop, reference string ] -> vbp, vin_ref,       |
                                                                 out_ref, vcas       v
 trim[4:0], trimh -> [ trimdac ] -> trim_a, trim_b -> [ lna: lna_core, Rf, Rg, Rb ] -> out (10 pF)
                                                                                     |
 cmp_clk ----------------------------> [ comparator: out against out_ref ] -------> cmp_out
```

| block | file | content |
|---|---|---|
| trsw | cells/trsw.sch, layout/trsw.tcl | series nfet_g5v0d10v5 (60/0.5, six fingers), minimum clamp with a dummy, input protection by off devices |
| gatedrv | cells/gatedrv.sch | level shifter, make-before-break clamp and gate5, gate5 driven to vlim (near 2.3 V, two wide g5v0d10v5 diodes) through receive, vdd5-domain pad detector that opens the switch while the pad is high, gate5 pull-down while vdd is absent, standby; slowed edges and MOS capacitors keep every device inside its rating |
| lna_core | cells/lna_core.sch, layout/lna_core.tcl | pfet_01v8 pair in four halves of 40/0.5 drawn as a cross-coupled quad, res_high_po loads between dummies, nfet_01v8_lvt second stage with a cascoded pfet_01v8_lvt mirror at L = 2, 0.6 pF Miller capacitor with its bottom plate on out |
| lna_feedback | cells/lna_feedback.sch, layout/lna_feedback.tcl | Rf/Rg of 10 from 22 units of res_high_po_2p85 (about 16 kOhm in all), interdigitated with Rg at the centre and dummies at both ends |
| lna_bias | cells/lna_bias.sch, layout/lna_bias.tcl | Rb of about 2 MOhm, a column of 20 res_high_po_0p35 units |
| lna | spice/lna.spice | lna_core, lna_feedback and lna_bias |
| trimdac | cells/trimdac.sch, layout/trimdac.tcl | 31 pfet_01v8_lvt units of 4.5/5.1 and a half unit biased from vbp, binary groups about a common centre, steered to trim_a or trim_b; trimh moves the half unit, half a step |
| comparator | cells/comparator.sch, layout/comparator.tcl | StrongARM with a 40/1 pfet_01v8_lvt pair and a NAND latch |
| biasgen | cells/biasgen.sch, layout/biasgen.tcl | iref mirrors, replica loop that sets the tail (with the trim DAC's share of the load), reference string for vin_ref and out_ref, cascode bias vcas, out_ref held by MIM over the devices and a pfet in accumulation; in standby iref to vss, vbp to vdd, vcas to vss |
| clampreceiver | spice/clampreceiver.spice | the channel |
| trim_sar | rtl/trim_sar.sv, flow/ | 5-bit search with the half step trimh after it, comparator strobe, done, load of a stored code; laid out by the stock OpenROAD flow on sky130hd |
| clampreceiver_model | model/clampreceiver.sv | real-number model: switch into the input capacitance, closed loop from the open loop's gain, two poles and the feedback ratio, output limits, seeded input noise, offset |

## Ports

| port | direction | function |
|---|---|---|
| pad | inout | element pad, 0 to 8 V, at vin_ref (about 45 mV) in receive |
| out | output | 0.5 V common mode, into 10 pF |
| rx_en | input | high is receive |
| stby | input | high is standby: switch off, clamp on, every current off |
| trim4 to trim0 | input | DAC code, 16 is the centre |
| trimh | input | high moves the DAC's half unit to trim_a, half a code step |
| cmp_clk | input | comparator strobe, low in receive |
| cmp_out | output | high when out is above out_ref |
| iref | input | 10 uA into the pin |
| vdd, vdd5, vss | supply | 1.62 to 1.98 V, 4.5 to 5.5 V, 0 V |

Power up with rx_en low, awake or in standby. Receive must not be entered sooner than 2 us after the
supplies and iref are up, while the gate5 on-level charges, nor sooner than 500 ns after stby falls. A
receive entered straight from power-up brings the pad to vin_ref only through Rb, and out then takes
15.0 us to settle (a copy of the start-up bench with rx_en high from the ramp, tt, run alone with signoff
sim on commit 13b4131, gate driver schematic, the other blocks extracted). After power-up trim_sar
loads the code stored at production test (load, load_code, load_half). Woken 300 ns before a transmit
pulse, the channel meets the recovery and echo rows, and the datasheet gives the sequences.

## Results

Every block but the gate driver is drawn, and the channel simulates the extracted netlists (capacitance
only) of lna_core, lna_feedback, lna_bias, trsw, trimdac, comparator and biasgen, with gatedrv from its
schematic with junction areas; signoff labels such runs "on the schematic", because one block is not
extracted. The wire loads between the blocks stay estimated, because the channel is not yet placed and
wired. All figures below come from `make test` on a clean clone of commit eb67fab (the channel's rows and
every block's configuration, run with six simulations at a time while other runs shared the machine); the
later commits change no simulated circuit of the channel. The worst is taken over the five corners tt,
ss_cold, ss_hot, ff_hot and ff_cold, with every condition of the rows that name one (vdd5, receive delay,
lead of rx_en, absent supply, standby at power-up) and every mismatch sample of the sampled rows. Rows
marked own are the project's, the others are locked; rows marked open stand in signoff/pending with their
reasons and attempts.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| echo_typical | 19.5 to 20.5 dB | 19.94 | tt only | channel |
| echo | 19 to 21 dB | 19.94 | 19.48 (ss_hot) | channel |
| noise | 12 or less nV/rtHz | 6.84 | 7.646 (ss_hot) | noise |
| bandwidth | 7 or more MHz | 20.06 | 15.87 (ss_hot) | ac |
| phase_margin | 55 or more deg | 79.63 | 77.16 (ff_cold) | loop |
| psrr | 26 or more dB | 44.42 | 42.43 (ss_cold) | psrr |
| offset_trimmed | 2.0 or less mV | 1.155 | 1.367 (ss_cold sample 10) | trim |
| pulse_input_low | -0.3 or more V | -0.04813 | -0.06925 (ss_hot rx_delay_ns=100 vdd5=5.5) | pulse |
| pulse_input_high | 1.5 or less V | 0.1349 | 0.1488 (ff_cold rx_delay_ns=100 vdd5=5.5) | pulse |
| recovery | 10 or less mV | 1.124 | 3.397 (ff_hot rx_delay_ns=300 vdd5=4.5) | pulse |
| power | 2.2 or less mW | 1.896 | tt only | channel |
| comparator_offset | 5 or less mV | 2.979 | 3.671 (ff_hot, sigma of 20 samples) | comparator |
| bias_stability | 45 or more deg | 67.4 | 62.74 (ff_cold) | biasgen |
| startup | 5 or less us | 2.068 | 2.094 (ss_hot) | startup |
| model_gain | 0.5 or less dB | 0.002703 | 0.02315 (ss_cold) | model |
| logic_bench | 0 or less | 0 | tt only | logic |
| logic_reset | 0 or less | 0 | tt only | logic |
| flow_violations | 0 or less | 0 | tt only | flow |
| flow_slack | 0 or more ns | 0.1957 | tt only | flow |
| noise_stretch (stretch) | 8 or less nV/rtHz | 6.84 | 7.646 (ss_hot) | noise |
| hd3 (stretch) | -40 or less dBc | -60.79 | -49.75 (ss_hot) | hd3 |
| gate_hold (own) | 50 or less mV | 0.006185 | 0.012 (ff_hot) | gatehold |
| systematic_offset (own) | 3.5 or less mV | 0.4467 | 0.8117 (ss_hot) | ac |
| early_receive_input (own) | 1.5 or less V | 0.1309 | 0.1458 (ff_cold rx_delay_ns=100 vdd5=5.5) | pulse |
| model_gain_level (own) | 19 to 21 dB | 19.93 | 19.47 (ss_hot) | model |
| standby_power_typical (own) | 10 or less uW | 3.091 | tt only | standby |
| standby_power (own) | 50 or less uW | 3.091 | 6.635 (ff_hot) | standby |
| standby_input_low (own) | -0.3 or more V | -0.01276 | -0.01917 (ss_hot) | standby |
| standby_input_high (own) | 1.5 or less V | 0.0904 | 0.1037 (ff_cold) | standby |
| wake_recovery (own) | 10 or less mV | 0.9886 | 3.302 (ff_hot rx_delay_ns=300 vdd5=4.5) | wake |
| wake_echo_typical (own) | 19.5 to 20.5 dB | 19.94 | 19.94 (tt rx_delay_ns=100 vdd5=4.5) | wake |
| wake_echo (own) | 19 to 21 dB | 19.94 | 19.47 (ss_hot rx_delay_ns=300 vdd5=4.5) | wake |
| wake_input_low (own) | -0.3 or more V | -0.05049 | -0.07002 (ss_hot rx_delay_ns=100 vdd5=5.5) | wake |
| wake_input_high (own) | 1.5 or less V | 0.1351 | 0.1469 (ff_cold rx_delay_ns=100 vdd5=5.5) | wake |
| startup_standby (own) | 5 or less us | 2.062 | 2.092 (ss_hot standby=1) | startup |
| interlock_input_low (own) | -0.3 or more V | -0.04803 | -0.06926 (ss_hot lead_us=5 vdd5=4.5) | interlock |
| interlock_input_high (own) | 1.5 or less V | 1.36 | 1.394 (ss_cold lead_us=5 vdd5=5.5) | interlock |
| interlock_recovery (own) | 10 or less mV | 1.007 | 3.087 (ff_hot lead_us=5 vdd5=4.5) | interlock |
| supply_loss_input_low (own) | -0.3 or more V | -0.07578 | -0.09717 (ff_hot vdd_absent=1) | supplyloss |
| supply_loss_input_high (own) | 1.5 or less V | 0.2462 | 0.2594 (ff_hot vdd_absent=1) | supplyloss |
| supply_loss_current (own), open | 10 or less uA | 12.11 | 12.52 (ff_cold vdd_absent=1) | supplyloss |
| pulse_rating_thin (own), open | 2.0 or less V | 1.848 | 2.021 (ff_hot rx_delay_ns=100 vdd5=4.5) | pulse |
| pulse_rating_gate (own) | 5.55 or less V | 5.54 | 5.545 (ss_cold rx_delay_ns=100 vdd5=5.5) | pulse |
| pulse_rating_drain (own) | 10.5 or less V | 7.954 | 7.963 (ss_cold rx_delay_ns=100 vdd5=4.5) | pulse |
| interlock_rating_thin (own), open | 2.0 or less V | 1.848 | 2.021 (ff_hot lead_us=0.5 vdd5=4.5) | interlock |
| interlock_rating_gate (own), open | 5.55 or less V | 5.546 | 5.551 (ss_cold lead_us=5 vdd5=5.5) | interlock |
| interlock_rating_drain (own) | 10.5 or less V | 7.954 | 7.963 (ss_cold lead_us=0.5 vdd5=4.5) | interlock |
| standby_rating_thin (own) | 2.0 or less V | 1.813 | 1.999 (ff_hot) | standby |
| standby_rating_gate (own) | 5.55 or less V | 5.038 | 5.542 (ff_hot) | standby |
| standby_rating_drain (own) | 10.5 or less V | 5.022 | 5.521 (ff_cold) | standby |
| wake_rating_thin (own), open | 2.0 or less V | 1.851 | 2.022 (ff_hot rx_delay_ns=100 vdd5=4.5) | wake |
| wake_rating_gate (own) | 5.55 or less V | 5.54 | 5.545 (ss_cold rx_delay_ns=100 vdd5=5.5) | wake |
| wake_rating_drain (own) | 10.5 or less V | 7.957 | 7.962 (ss_cold rx_delay_ns=100 vdd5=5.5) | wake |
| supplyloss_rating_thin (own), open | 2.0 or less V | 1.868 | 2.036 (ff_hot vdd_absent=0) | supplyloss |
| supplyloss_rating_gate (own) | 5.55 or less V | 5.039 | 5.538 (ff_cold vdd_absent=1) | supplyloss |
| supplyloss_rating_drain (own) | 10.5 or less V | 7.959 | 7.977 (ss_cold vdd_absent=0) | supplyloss |

model_gain and model_gain_level are figures of the real-number model, whose parameters the model bench
takes at each corner from the same blocks; model_gain compares the model with the channel's transistors in
the same bench. The logic rows come from trim_sar's RTL in Icarus, and the flow rows from its routed
layout, extracted and timed at the slow and fast corners.

The rating rows hold every MOS device of the simulated netlist, extracted blocks included, to its rating on
every edge of the five transient benches: at most 2.0 V between any two terminals of a 1.8 V device, and
for a g5v0d10v5 device 5.55 V from gate to channel and 10.5 V from drain to source (the 1.98 V and 5.5 V
ratings with 1% for ringing). Each run names its worst device. The input protection MPP and the clamp MC
still see 2.02 to 2.04 V for about 0.3 ns at the pad's falling edge at ff_hot and ff_cold, and MLP2 in the
gate driver 5.5505 V in one interlock case at ss_cold; both are open with their attempts.

Drawn blocks
------------

| block | area | budget | own row, worst of the five corners | configuration |
|---|---|---|---|---|
| lna_core | 5,800.7 um2 | 6,000 um2 | core_bandwidth 15.9 MHz (at least 7), with biasgen, trimdac and comparator drawn | signoff/lna_core.toml |
| biasgen | 5,833.5 um2 | 6,000 um2 | tail_current 409.9 to 583.7 uA (350 to 680) | signoff/biasgen.toml |
| trimdac | 2,312.7 um2 | 2,500 um2 | trimdac_reach 27.9 uA (at least 21.5) | signoff/trimdac.toml |
| lna_feedback | 826.9 um2 | 830 um2 | feedback_ratio 10.0 (9.9 to 10.1) | signoff/lna_feedback.toml |
| lna_bias | 1,485.2 um2 | 1,670 um2 | bias_resistance 1.506 to 2.152 MOhm | signoff/lna_bias.toml |
| comparator | 494.6 um2 | 500 um2 | comparator_decision 18.8 ns (at most 20) at each corner's out_ref | signoff/comparator.toml |
| trsw | 476.9 um2 | 500 um2 | switch_on_resistance 41.6 to 62.1 Ohm (35 to 70) | signoff/trsw.toml |
| gatedrv | 18,410 um2, open | 3,000 um2 | gate5_fall 56.9 ns at the slow corners as extracted (at most 50), open | signoff/gatedrv.toml |

Each drawn block is clean in the kit's KLayout deck and Magic's full DRC and matches its schematic in LVS;
each configuration holds its own row and its area at the five corners of the specification
(signoff/include/corners.toml, equal to the channel's). Without the gate driver the leaves take
17,230 um2 of the 21,000 um2 budgeted for them; the gate driver's first drawing alone is 18,410 um2, because
its 127 devices in their rings and its MIM take 3,859 um2 before any wiring, and it stays open.
doc/layout.png shows every block side by side.

The planted faults are caught: Rf and Rg exchanged in the schematic and the drawing fails echo_typical, Rg
of one unit where two belong fails model_gain_level, the last decision of trim_sar kept whatever cmp_out says
fails logic_bench, the receive gate's third input on the wrong net fails interlock_recovery, biasgen's
standby pull-down on vbp in place of its amplifier's tail (schematic and drawing) fails standby_power_typical,
one diagonal of the input quad strapped to the wrong drain fails lna_core's LVS, and the outer strip of the
5 V switch strapped to lna_in fails trsw's LVS.

signoff/pending holds what is open: the gate driver's area, its fall time as extracted and its place in the
channel, its res_xhigh_po delay resistors, the supply-loss current of the drawn switch (12.5 uA against
10 uA), the rating rows above, the standby nodes held only by leakage (the core's tail and cascode nodes and
the trim DAC's steering nodes), and the crossing and mismatch runs, which were not repeated on the drawn
blocks: doc/crossings.rst and doc/mismatch.rst are still the runs of commit 392cd16, with only lna_core
drawn.

The same run printed a channel power of 1.90 mW at tt, an offset before trim and a trimmed offset within
1.37 mV at worst (ss_cold), a comparator offset sigma of 2.75 to 3.67 mV over the corners with the pfet
input pair, and a gate5 droop of at most 0.012 mV over 5 ms. With standby the channel averages 0.38 mW at
tt when awake for 40 us of every 200 us (a 5 kHz pulse rate), computed from the 1.90 mW awake and 3.09 uW in
standby of the same run; the datasheet gives the standby, wake and power-up sequences.

doc/datasheet.rst is the datasheet. Its table of characteristics is generated from this run by
`make datasheet`, which also draws the gain, noise, echo and trim plots in doc/ from its own `signoff sim`
runs (each plot names its run). `make model-records` ran the long records on the model at tt (doc/model.rst,
which names its run).

Before the blocks were drawn, and not repeated since (signoff/pending), `make crossings` ran every bench with a corner at the six crossings of process, supply,
temperature and poly that the five corners leave out, besides those five, and sampled the comparator at
each crossing (doc/crossings.rst, run on a clean clone of commit 392cd16, signoff sim exit status 0 for both
runs). Every binding row is met there. The least margins are interlock_input_high at 1.37 V (fs, vdd5
5.5 V, rx_en high 5 us before the pulse), the stretch noise row at 7.96 nV/rtHz (slow, 1.62 V, 85 C, high
poly), supply_loss_current at 7.88 uA (the same crossing, vdd absent) and the echo at 19.54 dB (ss_hot);
offset_trimmed_crossings is 0.69 mV at worst.

`make mismatch` on the same commit, also before the blocks were drawn (doc/mismatch.rst, exit status 0 for every run) ran the trim bench with
50 samples at tt, 20 at ss_cold and 10 each at ff_hot and ff_cold, and the comparator with 100 samples at
tt. The trimmed offset is at most 0.98 mV at tt, 1.18 mV at ss_cold, 0.84 mV at ff_hot and 0.69 mV at
ff_cold, the offset before trim spans -6.2 to 3.7 mV, the trim DAC reaches at least 11.6 mV each way from
code 16 (ff_cold), and the comparator's offset has a sigma of 1.20 mV. With an input offset injected at the
pad and swept from 0 to 1.05 mV in steps of 0.15 mV (row offset_trimmed_swept, no mismatch), the trimmed
offset is at most 0.82 mV at tt, 0.93 mV at ss_cold, 0.74 mV at ff_hot and 0.60 mV at ff_cold.

## Use

    make demo        # the channel at tt with the element model: figures, and the echo drawn to build/echo.png
    make test        # what CI runs: every netlist, the layout, signoff run on every configuration, the open items, the measurement tests
    make sim BENCH=pulse CORNER=ss_hot
    make layout      # every block drawn into build/layout/ (.mag and GDS) from its script under layout/
    make crossings   # signoff sim of every bench at the crossings that CI leaves out, table in doc/crossings.rst
    make mismatch    # trim and comparator with more samples than CI and the swept-offset bound, table in doc/mismatch.rst
    make logic       # trim_sar's testbench and reset test in Icarus
    make flow        # trim_sar through the stock OpenROAD flow into build/flow, timed at slow and fast
    make model-records CORNER=tt   # long records on the real-number model, written to doc/model.rst
    make datasheet   # the datasheet's plots from their own runs, its tables from the last make test

`make` alone netlists every schematic into build/. CI runs `.ci/run`, which installs what is missing and
then runs `make test`. `make crossings` and `make mismatch` run `signoff sim` on benches/crossings.toml and
benches/mismatch.toml, which include the channel's configuration and add the crossings as corners and the
swept-offset and reach rows; they are kept out of signoff/ because CI runs every configuration there whole.
They run two simulations at a time, or JOBS of them, copy signoff's own table of each run into doc/, and
end with a failure when signoff sim reports a missed row or a failed run.

No whole CI run on the drawn blocks was timed on 8 cores alone in this release. The clean-clone `make
test` of commit eb67fab ran the blocks' configurations in about 12 minutes and the channel's rows in 67
minutes of wall time, while other runs shared the machine; a `.ci/run` on a clean clone of commit 13f5bba
was stopped after 22 minutes, because one gate_level run of the gatedrv configuration crawled on the false
operating point of res_xhigh_po (that bench is now limited to 5 minutes a run). On the drawn blocks the
trim bench takes about 200 core seconds a sample (40 samples), the comparator bench about 80 core seconds
a sample (100 samples) and each gate_level run about 100 s, so CI is expected to take longer than its
30 minute aim; this is not yet measured. Before the blocks were drawn, a whole CI run took 23 min 40 s on
8 cores alone (clean clone of commit 392cd16). These are records of runs, not timed tests.

## Tools

- signoff, the sign-off command of this machine: only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list. It runs Magic, Netgen and KLayout for the drawn
  core's DRC, LVS and extraction.
- ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Magic 8.3, KLayout (the layout picture and the flow's
  DRC), the sky130A kit under PDK_ROOT
- OpenROAD flow scripts under FLOW_HOME (/opt/orfs/flow) with OpenROAD and Yosys, for trim_sar
- tclsh 8.6 with tcltest and tcllib, GNU make, gnuplot for the pictures, rsync for the copy of the locked limits
- python3 (3.11 or later), whose own toml reader the datasheet generator uses to read the configuration

## Files

cells/ holds the leaf schematics and symbols, spice/ the levels above them, layout/ one Magic script a
block, the drawing procedures they share (draw.tcl) and the picture's generator, benches/ the decks, the
element and pulser models and the measurement code (measure.tcl, ratings.tcl, trim.tcl, crossings.tcl,
model.tcl, logic.tcl), the model bench's decks
(model_loop.sp, model_channel.sp, model_element.sp), the crossing and mismatch configurations and
trim_sar's testbenches (benches/logic/), rtl/ the search logic, flow/ its OpenROAD configuration, constraints and script, model/
the real-number model and its driver, signoff/ the channel's configuration and one for each
drawn block, the five corners that the blocks' configurations include (signoff/include/corners.toml), the
copies of the locked limits and the pending list, doc/ the datasheet and its generator, the design review, the design notes, the model
records, the crossing and mismatch tables and the pictures, and tests/ the measurement tests, their cases
and the planted faults.

The element model is the Mason model of a 25-cell element from I. Çiçek, "A Front-End Integrated Circuit
for 3D Acoustic Imaging Using 2D Capacitive Micromachined Ultrasonic Transducer Arrays", M.Sc. thesis,
Sabancı University, 2004, section 1.5, with a partial reflector in place of the thesis' open line end.
