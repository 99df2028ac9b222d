# clampreceiver

clampreceiver is the receive channel of one element of a 2D CMUT array, a hard macro on SKY130. During
transmit a 5 V NMOS switch isolates the element pad and a clamp holds the amplifier input at its bias.
During receive the switch connects the pad to a non-inverting two-stage amplifier with a resistor-loaded
pfet_01v8 input pair, which drives the echo into a 10 pF load with 20 dB of gain at 3.5 MHz. The amplifier
core is drawn in Magic, and every figure of the channel is simulated with the core's extracted netlist,
while the other blocks are still simulated from their schematics. A 5-bit
current-steering DAC, a StrongARM comparator and a successive-approximation search null the amplifier's
offset once, at production test. The search logic trim_sar is hardened with the stock OpenROAD flow on
sky130hd, and a real-number model of the channel carries the echo records that are too long for
transistors. doc/datasheet.rst is the channel's datasheet.

```
             rx_en
               |
          +---------+  gate5 (0 V, or vlim near 2.3 V held by a keeper)
          | gatedrv |------------------+        clamp
          +---------+                  |          |
 pad ------------------------[ trsw: series nfet_g5v0d10v5, clamp to vin_ref ]--- lna_in
                                                                                     |
 iref --> [ biasgen: replica loop, reference string ] -- vbp, vin_ref, out_ref, vcas  |
                                                                                     v
 trim[4:0] --> [ trimdac ] -- trim_a, trim_b -->  [ lna: lna_core, Rf, Rg, Rb ] ----> out (10 pF)
                                                                                     |
 cmp_clk -----------------------------> [ comparator: out against out_ref ] --> cmp_out
```

| block | file | content |
|---|---|---|
| trsw | cells/trsw.sch | series nfet_g5v0d10v5 (60/0.5), minimum clamp with a dummy, input protection by off devices |
| gatedrv | cells/gatedrv.sch | level shifter, make-before-break clamp and gate5, gate5 on-level vlim near 2.3 V from two wide g5v0d10v5 diodes, keeper of about 2 MOhm |
| lna_core | cells/lna_core.sch, layout/lna_core.tcl | pfet_01v8 pair in four halves of 40/0.5 drawn as a cross-coupled quad, res_high_po loads, nfet_01v8_lvt second stage with a cascoded pfet_01v8_lvt mirror at L = 2, 0.6 pF Miller capacitor with its bottom plate on out |
| lna | spice/lna.spice | lna_core, Rf/Rg of 10 from 22 units of one poly unit (about 16 kOhm in all), Rb of about 2 MOhm |
| trimdac | cells/trimdac.sch | 31 pfet_01v8_lvt units of 4.5/5.1 and a half unit biased from vbp, steered to trim_a or trim_b |
| comparator | cells/comparator.sch | StrongARM with a 40/1 nfet_01v8_lvt pair and a NAND latch |
| biasgen | cells/biasgen.sch | iref mirrors, replica loop that sets the tail (with the trim DAC's share of the load), reference string for vin_ref and out_ref, cascode bias vcas |
| clampreceiver | spice/clampreceiver.spice | the channel |
| trim_sar | rtl/trim_sar.sv, flow/ | 5-bit search, comparator strobe, done; laid out by the stock OpenROAD flow on sky130hd |
| clampreceiver_model | model/clampreceiver.sv | real-number model: switch into the input capacitance, closed loop from the open loop's gain, two poles and the feedback ratio, output limits, seeded input noise, offset |

## Ports

| port | direction | function |
|---|---|---|
| pad | inout | element pad, 0 to 8 V, at vin_ref (about 45 mV) in receive |
| out | output | 0.5 V common mode, into 10 pF |
| rx_en | input | high is receive |
| trim4 to trim0 | input | DAC code, 16 is the centre |
| cmp_clk | input | comparator strobe, low in receive |
| cmp_out | output | high when out is above out_ref |
| iref | input | 10 uA into the pin |
| vdd, vdd5, vss | supply | 1.62 to 1.98 V, 4.5 to 5.5 V, 0 V |

Power up with rx_en low. Receive must not be entered sooner than 2 us after the supplies and iref are up,
while the gate5 on-level charges. A receive entered straight from power-up brings the pad to vin_ref only
through Rb, and out then takes about 14 us to settle (start-up bench with rx_en high from power-up, tt,
schematic, run alone with signoff sim before the bench was given its present sequence).

## Results

The amplifier core lna_core is simulated from its extracted layout (capacitance only); the switch, gate
driver, trim DAC, comparator and bias generator are simulated from their schematics, with junction areas and
estimated wire loads. signoff labels such runs "on the schematic", because not every block is drawn. All
figures below come from one `signoff run` of each configuration in the CI check (`.ci/run` with an empty
HOME on a clean clone of commit 380bd02), whose own tables are build/signoff/NAME/spec/table.md. The worst
is taken over the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold, with every vdd5 and rx_en delay of
the pulse rows and every mismatch sample of the sampled rows.

| row | limit | tt | worst | bench |
|---|---|---|---|---|
| echo_typical | 19.5 to 20.5 dB | 19.99 dB | tt only | channel |
| echo | 19 to 21 dB | 19.99 dB | 19.54 dB (ss_hot), 20.19 dB (ff_cold) | channel |
| noise | 12 nV/rtHz or less | 6.72 | 7.46 (ff_hot) | noise |
| bandwidth | 7 MHz or more | 22.0 MHz | 17.6 MHz (ss_hot) | ac |
| phase_margin | 55 degrees or more | 80 | 78 (ff_cold) | loop |
| psrr | 26 dB or more | 47.9 dB | 42.3 dB (ss_cold) | psrr |
| offset_trimmed | 2.0 mV or less | 1.33 mV | 1.40 mV (ss_cold) | trim, 10 samples at tt, ss_cold, ff_hot, ff_cold |
| pulse_input_low | -0.3 V or more | -0.117 V | -0.123 V (ff_cold) | pulse |
| pulse_input_high | 1.5 V or less | 0.113 V | 0.118 V (ff_cold) | pulse |
| recovery | 10 mV or less | 4.05 mV | 4.76 mV (ss_cold) | pulse |
| power | 2.2 mW or less | 2.00 mW | tt only | channel |
| comparator_offset | sigma 5 mV or less | 1.31 mV | 1.33 mV (ff_hot) | comparator, 20 samples |
| bias_stability | 45 degrees or more | 81 | 79 (ff_cold) | biasgen |
| startup | 5 us or less | 2.09 us | 2.10 us (ss_hot) | startup |
| gate_hold (own) | 50 mV or less | 0.008 mV | 0.010 mV (ss_cold) | gatehold |
| systematic_offset (own) | 3.5 mV or less | 0.10 mV | 0.37 mV (ss_hot) | ac |
| early_receive_input (own) | 1.5 V or less | 1.28 V | 1.33 V (ss_cold, vdd5 5.5 V) | pulse |
| noise_stretch (stretch) | 8 nV/rtHz or less | 6.72 | 7.46 (ff_hot) | noise |
| hd3 (stretch) | -40 dBc or less | -59.2 dBc | -47.9 dBc (ss_hot) | hd3 |
| model_gain | 0.5 dB or less | 0.00002 dB | 0.017 dB (ss_cold) | model |
| model_gain_level (own) | 19 to 21 dB | 19.98 dB | 19.54 dB (ss_hot), 20.17 dB (ff_cold) | model |
| logic_bench | 0 failures | 0 | no corner | logic |
| logic_reset | 0 unknown outputs | 0 | no corner | logic |
| flow_violations | 0 | 0 | no corner | flow |
| flow_slack | 0 ns or more | 0.177 ns | hold at the fast corner | flow |

model_gain and model_gain_level are figures of the real-number model, whose parameters the model bench
takes at each corner from the extracted core and the other blocks' schematics; model_gain compares the
model with the channel's transistors in the same bench. The logic rows come from trim_sar's RTL in Icarus,
and the flow rows from its routed layout, extracted and timed at the slow and fast corners.

The drawn core (layout/lna_core.tcl, doc/lna_core.png) is 5660 um2 and passes the kit's KLayout deck and
Magic's full DRC with no error, matches its schematic in LVS, and its own bench gives a -3 dB frequency of
17.65 MHz at worst (ss_hot) against 7 MHz. That row stays open in signoff/pending with a reason that begins
'tool:', because signoff holds a row of kind analog unmet while its bench uses an undrawn cell, and the
row's biases come from biasgen's schematic. The planted faults are caught: Rf and Rg exchanged fails
echo_typical, Rg of one unit where two belong fails model_gain_level, the last decision of trim_sar kept
whatever cmp_out says fails logic_bench, and one diagonal of the input quad strapped to the wrong drain
fails LVS. The same run ends SIGNOFF PASS for clampreceiver and SIGNOFF OPEN for lna_core.

The same run printed an offset before trim of -2.1 to 3.2 mV over the samples, a reach of the trim DAC from
code 16 of at least -12.2 and +11.5 mV at every sampled corner (ff_cold is the narrowest), an input noise of
8.57 nV/rtHz with the element at the pad in place of the 200 Ohm source (tt), and an echo of 21.1 mV peak
to peak at the pad and 210 mV at out (tt). The model bench takes the model's parameters from block
simulations at each corner and prints an echo SNR of 44.9 dB at worst (ss_hot) over a train of ten echoes
in 1 ms, the 3.5 MHz component of each echo against that of the model's input noise in quiet windows.
trim_sar passes its own testbench (every code, thresholds between codes, a decision that flips near the
threshold, the handshake, a reset mid-search) and its reset test in Icarus, and the flow routes it with no
routing, antenna or KLayout DRC violation; its worst slack is 0.177 ns, a hold path at the fast corner, with
95 ns of setup slack at the slow one.

doc/datasheet.rst is the datasheet. Its table of characteristics is generated from this run by
`make datasheet`, which also draws the gain, noise, echo and trim plots in doc/ from its own `signoff sim`
runs at commit c58a816 (each plot names its run). `make model-records` ran the long records on the model
at tt (doc/model.rst, commit 7a8c54c): the model's gain is exactly its closed-loop figure within its
output limits, the transistors' dc sweep lies within 1.1 mV of a straight line for out from 0.3 to 0.7 V,
and a noise record of 2^20 steps is within 0.15 dB of the .noise density it was drawn from.

Outside CI, `make crossings` ran every bench once at six crossings of process, supply, temperature and poly
that the five corners leave out, with vdd5 at both ends (doc/crossings.rst, commit 795fb1e). Every row is met
there. The least margins are the echo at 19.58 dB (fast, 1.62 V, 85 C, low poly), the early-receive case at
1.35 V (fs, vdd5 5.5 V) and the stretch noise row at 7.96 nV/rtHz (slow, 1.62 V, 85 C, high poly), which is
the only line under 10% of its limit. `make mismatch` ran the trim bench with 50 samples at tt, 20 at
ss_cold and 10 at ff_cold, and the comparator with 100 samples at tt (doc/mismatch.rst, commit 03671dc).
The trimmed offset is at most 1.54 mV at tt, 1.40 mV at ss_cold and 1.11 mV at ff_cold, the offset before
trim spans -2.9 to 3.2 mV, the trim DAC reaches at least 11.5 mV each way from code 16 (ff_cold), and the
comparator's offset has a sigma of 1.15 mV about a mean of -1.28 mV.

## Use

    make demo        # the channel at tt with the element model: figures, and the echo drawn to build/echo.png
    make test        # what CI runs: every netlist, the layout, signoff run on both configurations, the open items, the measurement tests
    make sim BENCH=pulse CORNER=ss_hot
    make layout      # lna_core drawn into build/layout/ (.mag and GDS)
    make crossings   # every bench once at the crossings that CI leaves out, table in doc/crossings.rst
    make mismatch    # trim and comparator with more samples than CI, table in doc/mismatch.rst
    make logic       # trim_sar's testbench and reset test in Icarus
    make flow        # trim_sar through the stock OpenROAD flow into build/flow, timed at slow and fast
    make model-records CORNER=tt   # long records on the real-number model, written to doc/model.rst
    make datasheet   # the datasheet's plots from their own runs, its tables from the last make test

`make` alone netlists every schematic into build/. CI runs `.ci/run`, which installs what is missing and
then runs `make test`. `make crossings` and `make mismatch` run two simulations at a time, or JOBS of them,
and end with a failure when a row is missed at a crossing or a sample fails, after writing their table.

A whole CI run took 19 min 57 s of wall time on 8 cores alone (clean clone of commit 3383042, whose
figures equal those of 380bd02 value for value). The longest
bench is trim, about 85 core seconds for each of its 40 samples; the model bench takes about 1 to 1.5
minutes a corner and the flow about 75 s on two cores. These are records of one run, not timed tests.

## Tools

- signoff, the sign-off command of this machine: only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list. It runs Magic, Netgen and KLayout for the drawn
  core's DRC, LVS and extraction.
- ngspice 45 with d_cosim, Icarus Verilog 13, xschem, Magic 8.3, KLayout (the layout picture and the flow's
  DRC), the sky130A kit under PDK_ROOT
- OpenROAD flow scripts under FLOW_HOME (/opt/orfs/flow) with OpenROAD and Yosys, for trim_sar
- tclsh 8.6 with tcltest and tcllib, GNU make, gnuplot for the pictures, rsync for the copy of the locked limits

## Files

cells/ holds the leaf schematics and symbols, spice/ the levels above them, layout/ the Magic script of
lna_core and its picture's generator, benches/ the decks, the element and pulser models and the
measurement code (measure.tcl, trim.tcl, crossings.tcl, model.tcl, logic.tcl) and trim_sar's testbenches
(benches/logic/), rtl/ the search logic, flow/ its OpenROAD configuration, constraints and script, model/
the real-number model and its driver, signoff/ the two configurations, the copies of the locked limits and
the pending list, doc/ the datasheet and its generator, the design review, the design notes, the model
records, the crossing and mismatch tables and the pictures, and tests/ the measurement tests, their cases
and the planted faults.

The element model is the Mason model of a 25-cell element from I. Çiçek, "A Front-End Integrated Circuit
for 3D Acoustic Imaging Using 2D Capacitive Micromachined Ultrasonic Transducer Arrays", M.Sc. thesis,
Sabancı University, 2004, section 1.5, with a partial reflector in place of the thesis' open line end.
