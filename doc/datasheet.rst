clampreceiver datasheet
=======================

clampreceiver is the receive channel of one element of a 2D CMUT array, placed as a hard macro on the
probe die in SKY130. During transmit a 5 V NMOS switch isolates the element pad and a clamp holds the
amplifier input at its bias, so the amplifier never leaves its linear range. During receive the switch
connects the pad to a non-inverting two-stage amplifier with 20 dB of closed-loop gain at 3.5 MHz, which
drives the echo into a 10 pF routing load. The first stage is a pfet_01v8 pair with res_high_po loads,
whose drop sets the gate bias of an nfet_01v8_lvt common-source second stage. A 5-bit current-steering
DAC, a StrongARM comparator and the successive-approximation logic trim_sar null the amplifier's offset
once, at production test, and trim_sar loads the stored code at every power-up. Between pulses the channel
can be put into standby, in which it draws a few microwatts.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - block
     - function
   * - trsw
     - Series nfet_g5v0d10v5 from pad to lna_in, a minimum nfet_01v8 clamp from lna_in to vin_ref with a
       dummy, and input protection by the drain junctions of off devices.
   * - gatedrv
     - Level shifter to vdd5 with make-before-break outputs clamp and gate5, a pad detector, a pull-down
       that holds gate5 low while vdd is absent, and the standby input. gate5 is driven to vlim, set near
       2.3 V by two wide g5v0d10v5 diodes, throughout receive.
   * - lna
     - lna_core (input pair as a cross-coupled quad of four 40/0.5 halves) with lna_feedback, Rf and Rg of
       one poly unit (Rf/Rg of 10), and lna_bias, Rb of about 2 MOhm from lna_in to vin_ref, each a leaf
       cell drawn in Magic. The Miller capacitor is
       cap_mim_m3_1 with its bottom plate on out.
   * - trimdac
     - 31 pfet_01v8_lvt unit sources and a half unit, biased from vbp and steered to trim_a or trim_b. The
       half unit sits on trim_b while trimh is low and on trim_a while it is high, half a code step.
   * - comparator
     - StrongARM with a pfet_01v8_lvt input pair, which decides within the strobe at out_ref of 0.40 V,
       and a NAND latch that holds through the precharge.
   * - biasgen
     - Mirrors of iref, a replica loop that sets the tail current so that the load drop equals the second
       stage's V_GS, the reference string for vin_ref and out_ref, and the cascode bias vcas. In standby it
       sinks iref to vss and holds vbp at vdd and vcas at vss, so every current of the channel stops.
   * - trim_sar
     - 5-bit successive-approximation search with the comparator strobe, the half-step output trimh and
       done, and a load of a stored code. It is hardened apart from the channel and drives trim[4:0], trimh
       and cmp_clk.

The input sits at vin_ref, near vss, because the pfet_01v8 pair needs a V_SG of 1.2 to 1.35 V. Rg returns
to vss, so out settles at vin_ref times the closed-loop DC gain. The pad sits at 45 mV in receive and out
at 0.497 V (channel and pulse benches, tt, lna_core extracted and the other blocks schematic, in the CI
run on a clean clone of commit 392cd16). out_ref, the
comparator's reference, is a tap of the same string and tracks it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - pad
     - inout
     - Element pad, 0 to 8 V. It sits at vin_ref in receive.
   * - out
     - output
     - Amplifier output, 0.5 V common mode, 400 mVpp linear, into 10 pF.
   * - rx_en
     - input
     - High is receive (switch on, clamp off), low is transmit (switch off, clamp on).
   * - stby
     - input
     - High is standby (switch off, clamp on, every current off), whatever rx_en does.
   * - trim4 to trim0
     - input
     - Trim DAC code. Code 16 steers one unit to trim_a, which the half unit on trim_b centres.
   * - trimh
     - input
     - High steers the half unit to trim_a, half a code step up. Low with code 16 is the DAC's centre.
   * - cmp_clk
     - input
     - Comparator strobe, held low in receive.
   * - cmp_out
     - output
     - High when out is above out_ref.
   * - iref
     - input
     - Reference current, 10 uA into the pin.
   * - vdd
     - supply
     - 1.8 V core supply.
   * - vdd5
     - supply
     - 5.0 V supply of the switch and its gate driver.
   * - vss
     - supply
     - Ground.

All logic inputs are 1.8 V levels.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - condition
     - min
     - typ
     - max
     - unit
   * - vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - vdd5
     - 4.5
     - 5.0
     - 5.5
     - V
   * - junction temperature
     - 0
     - 27
     - 85
     - C
   * - iref into the pin
     -
     - 10
     -
     - uA
   * - load on out
     -
     - 10
     -
     - pF
   * - pad during transmit
     - 0
     -
     - 8
     - V
   * - trim_sar clock
     -
     - 10
     -
     - MHz

The corners used for every figure of this datasheet are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, 0 C,
low-resistance poly), ss_hot (slow, 1.62 V, 85 C, low-resistance poly), ff_hot (fast, 1.98 V, 85 C,
low-resistance poly) and ff_cold (fast, 1.98 V, 0 C, high-resistance poly). vdd5 is 4.5 V at the slow
corners and 5.5 V at the fast ones, and the transmit rows run at both values.

Operation
---------

Power-up
~~~~~~~~

The channel must be powered up with rx_en low, so the clamp holds lna_in at vin_ref while the bias
generator starts. Receive must not be entered sooner than 2 us after vdd, vdd5 and iref are up, while the
gate5 on-level vlim charges: it is within 1% of its level 1.0 us after the ramp at tt and 0.8 us at ss_hot.
A receive entered straight from power-up brings the pad to vin_ref only through Rb, and out then takes
15.0 us to settle instead of the start-up figure in the table. Both figures come from copies of the
start-up bench run alone with ``signoff sim`` on commit 13b4131 (gate driver schematic, the other blocks
extracted), one with rx_en high from the ramp and one with vlim saved. The channel
may also be powered up in standby, as the next sections describe.

Transmit and receive
~~~~~~~~~~~~~~~~~~~~

rx_en must fall at least 200 ns before the transmit pulse. The clamp turns on first and gate5 falls after
it, so the amplifier input is never left floating. The pad may then swing from 0 to 8 V.

rx_en rises 100 to 300 ns after the pulse ends. gate5 rises first, so the pad, left near 0 V by the pulser,
is pulled to vin_ref through the switch and the clamp together, and the clamp opens about 560 ns after
rx_en rises (a scratch deck of gatedrv and trsw on their schematics, tt, outside the project). gate5 is driven to vlim through all of receive 2.27 V at tt and 2.13 to 2.34 V over the corners, gatehold bench in the CI run on a clean clone of
commit 392cd16. cmp_clk must stay low and the trim
code must stay at its trimmed value during receive.

The channel protects its input whatever rx_en does. Whenever the pad rises above about 0.9 V (0.86 to 0.99 V
over the corners, interlock bench run alone, schematic), a detector in the vdd5 domain pulls gate5 down
within about a nanosecond, closes the clamp and holds receive off, and the
normal receive entry runs once the pad falls below that level. The pulser must therefore return the pad
below 0.9 V after each pulse, because the switch stays open while the pad is held above it. A pulse fired
with rx_en high is covered by the rows interlock_input_low, interlock_input_high and interlock_recovery, and
a receive enabled 50 ns before the pulse ends by early_receive_input.

With vdd absent and vdd5 up, a pull-down in the vdd5 domain holds gate5 low, and with vdd5 absent receive
is held off with the clamp on, so the switch stays open with either supply absent. An 8 V pulse then keeps
lna_in within -0.10 to 0.26 V and drives up to 12.5 uA into the absent rail, against 10 uA, an open item
(rows supply_loss_input_low, supply_loss_input_high and supply_loss_current; supplyloss bench in make test
on a clean clone of commit eb67fab, every block but gatedrv extracted).

Standby and wake
~~~~~~~~~~~~~~~~

While stby is high the switch is off and the clamp holds lna_in at vin_ref, whatever rx_en does. The bias
generator sinks iref to vss (the pin then sits near 10 mV), holds vbp at vdd and vcas at vss, and so turns
off the amplifier, the trim DAC and its own loop. vin_ref, out_ref and out fall to vss through their
resistors. The comparator draws nothing while cmp_clk is low. The trim code is kept, because trim_sar
stays powered. The nodes sit as follows in standby (standby bench at tt, 3 us into standby, on a scratch
copy that saved every node).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - node
     - level in standby
   * - vbp, vbp_dac
     - vdd, through a switch in biasgen
   * - vcas, the bias amplifier's tail
     - vss, through switches in biasgen
   * - iref
     - about 10 mV, sunk to vss through a switch
   * - vin_ref, out_ref, out, inn, trim_a, trim_b
     - vss, through their resistors
   * - lna_in
     - vin_ref, through the clamp
   * - pad
     - not driven by the channel, as in transmit (about -66 mV in the bench)
   * - gate5
     - vss; the clamp's gate at vdd
   * - diode-connected nodes of the mirrors
     - within a threshold of their rail, through the diode
   * - the core's tail and the second stage's cascode node
     - set only by leakage between off devices: about 0.55 V, and -0.11 to +0.02 V over the corners

The last two nodes are held by no driven device, and they are an open item.

stby may fall at the start of transmit, with rx_en low, at least 300 ns before the pulse. Receive then
follows 100 to 300 ns after the pulse as usual, and the recovery and echo figures after a wake are rows of
their own in the table (wake_recovery, wake_echo_typical, wake_echo, wake_input_low, wake_input_high). The
bias settles within 0.9 us of stby falling (startup.bias_settle_us, powered up in standby, CI run on a
clean clone of commit 392cd16, lna_core extracted, the other blocks schematic). The channel may
also be powered up in standby, and receive must then not be entered sooner than 2 us after the supplies
and iref are up, nor sooner than 500 ns after stby falls (row startup_standby).

In standby the channel draws 3.091 uW from vdd and vdd5 at tt and 6.635 uW at worst (ff_hot), and awake
it draws 1.896 mW at tt (standby and channel benches in make test on a clean clone of commit eb67fab, every
block but gatedrv extracted; the standby figure leaves out iref, which the bias generator sinks to vss, so
the chip's reference must be gated as well to save it). A channel awake for 40 us of every 200 us (a 5 kHz
pulse rate) and in standby for the rest then averages 0.2 x 1.896 mW + 0.8 x 3.091 uW = 0.38 mW at tt, a
figure computed from those two measurements and not simulated as a whole, so a thousand channels need
0.38 W instead of 1.90 W.

Trim
~~~~

The offset is trimmed once, at production test, with the following sequence.

1. rx_en is held low, so lna_in is clamped to vin_ref and the input is quiet.
2. trim_sar is reset (rst_n low), which sets the code to 16 (10000) with trimh low, and start is raised.
   It runs from a 10 MHz clock. start and load have no synchroniser, so they must be driven from that
   clock's domain, and they must never be left unknown while rst_n is high.
3. For each bit from trim4 down, trim_sar sets the trial bit, waits eight clock cycles for the amplifier
   and the DAC to settle, and pulses cmp_clk for one cycle.
4. cmp_out is sampled one clock edge after cmp_clk falls, so the comparator's latch must hold its
   decision through the precharge. The bit is cleared when out is above out_ref and kept otherwise.
5. After the fifth bit trimh and done rise together and the code is held. The search leaves out up to one
   step below out_ref, and trimh moves the DAC's half unit to trim_a, half a step up, so the residual lies
   within half a step (0.37 to 0.55 mV at the input) each way. Each bit takes ten clock cycles, so the
   search takes about 5 us.
6. trim4 to trim0 and trimh are read once done is high and stored in the chip's own storage.

At every power-up the stored code is loaded, with no search:

1. The supplies and iref are brought up with rx_en low.
2. rst_n is released between clock edges, with start and load low.
3. The stored code is presented on load_code[4:0] and load_half, and load is held high over at least one
   rising clock edge. trim4 to trim0 and trimh take the code at that edge, and done rises.
4. load is lowered. The code is held through every later receive, until trim_sar is reset or started
   again.

A load is ignored while a search runs, and start wins when start and load are high together.

The offset is measured as out less out_ref over the closed-loop DC gain. The trim bench checks the
search in the ngspice transient with trim_sar co-simulated through d_cosim, then re-measures the found
code at each pair of 1.62 or 1.98 V and 0 or 85 C on every mismatch sample.

Electrical characteristics
--------------------------

Every figure comes from a simulation, never from silicon. Rows of the analog blocks are simulated on the
extracted netlists (capacitance only) of every block but gatedrv, which stays on its schematic with junction
areas, with estimated wire loads between the blocks. signoff labels such runs "on the schematic" because
not every block is drawn, and the source column says which cells were extracted. Input noise is a
``.noise`` estimate. The model's rows come from the real-number model.

.. include:: characteristics.rst

Typical characteristics
-----------------------

The plots are drawn by ``make datasheet`` (doc/datasheet.tcl with the gnuplot scripts in doc/). The gain,
noise and echo plots come from simulations that it runs itself with ``signoff sim``, and the trim plot from
the trim bench's values of a signoff run. Each title names the bench, the corners, whether lna_core was
extracted, and the run with its commit.

.. figure:: gain.png

   Gain from pad to out at tt, ss_hot and ff_cold (ac bench, 200 Ohm source, 10 pF load, lna_core
   extracted, the other blocks schematic).

.. figure:: noise.png

   Input noise density at the pad from a 200 Ohm source whose own noise is excluded, switch on (tt,
   noise_density bench, a ``.noise`` estimate, lna_core extracted, the other blocks schematic). The kit
   gives the on switch a noise term that can be negative, so, as in the noise bench, the switch's term is
   never taken below the thermal noise of its on-resistance, measured at 1 kHz in the same run.

.. figure:: echo.png

   Echo at the pad and at out, each less its mean over the window, after an 8 V 100 ns pulse with the
   element model at the pad (channel bench, tt, lna_core extracted, the other blocks schematic).

.. figure:: trim.png

   Offset at the input of each mismatch sample before trim (code 16) and after trim (the largest
   magnitude over the four pairs of supply and temperature ends), from the trim bench's values of the run
   named in the title (lna_core extracted, the other blocks schematic).

The element model at the pad is the Mason model of a 25-cell element from I. Çiçek, "A Front-End
Integrated Circuit for 3D Acoustic Imaging Using 2D Capacitive Micromachined Ultrasonic Transducer
Arrays", M.Sc. thesis, Sabancı University, 2004, section 1.5, with a partial reflector in place of the
thesis' open line end, so the echo arrives 5.7 us after the pulse.

Layout
------

.. figure:: layout.png

   Every block as drawn by its script under layout/ on the kit's device generators, side by side: lna_core,
   biasgen, comparator, gatedrv, lna_bias, lna_feedback, trimdac and trsw.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - block
     - area
     - budget
     - drawn as
   * - lna_core
     - 5,800.7 um2
     - 6,000 um2
     - input pair as a cross-coupled quad, loads between dummies, second stage MNO, MND, MNO, mirror rows
       centred on their diodes
   * - biasgen
     - 5,833.5 um2
     - 6,000 um2
     - iref mirrors interdigitated with dummies, replica devices as the units they copy, out_ref's MIM over
       the devices
   * - trimdac
     - 2,312.7 um2
     - 2,500 um2
     - units in one array with dummies, binary groups about a common centre, switches beside their groups
   * - lna_feedback
     - 826.9 um2
     - 830 um2
     - 22 units interdigitated, Rg at the centre, dummies at both ends
   * - lna_bias
     - 1,485.2 um2
     - 1,670 um2
     - a column of 20 units
   * - comparator
     - 494.6 um2
     - 500 um2
     - interdigitated input pair with dummies, latch mirrored about the tail, clocks balanced on both outputs
   * - trsw
     - 476.9 um2
     - 500 um2
     - switch in six fingers with lna_in on the inner strips, clamp and dummy as a pair
   * - gatedrv
     - 18,410 um2
     - 3,000 um2
     - first drawing, rows of one kind with metal3 channels; over its budget and not yet in the channel

Each block has no error in the kit's KLayout deck or Magic's full DRC and matches its schematic in LVS
(``signoff run`` of its own configuration, clean clone of commit eb67fab, and of commit 13f5bba for
gatedrv). Every figure of the channel in the table above is simulated on the extractions of every block but
gatedrv, which is simulated from its schematic; the wire loads between the blocks are estimated, because
the channel is not yet placed.

Real-number model
-----------------

model/clampreceiver.sv holds clampreceiver_model, a real-number SystemVerilog model of the receive path
that carries the echo records too long for the transistor benches. It steps at 2 ns. The switch's
on-resistance into the capacitance at lna_in is one first-order section, and the amplifier's closed loop,
an open loop of a DC gain and two poles around the feedback ratio, is one second-order section. Both are
bilinear transforms warped to be exact at 3.5 MHz. White input noise is drawn from a fixed seed, the input
offset is added at the amplifier input, and out is limited to its output range. The twelve parameters
(open-loop gain, the two poles, feedback ratio, on-resistance, input capacitance, noise density, offset,
vin_ref, out_ref and the two output limits) are read at time zero from the file named by +parameters, and
a missing, unknown or out-of-range parameter stops the simulation. The model describes the channel awake
and trimmed. Standby, the wake from it, the start-up of the bias and the protection of the input in
transmit are outside its scope, and are judged on transistors by their own benches.

model/model_bench.sv drives the model with a tone, a ramp, a repeated echo shape or its own noise alone
(+mode) and records pad, out and the input noise. The row model_gain holds the model to the transistors on
gain at 3.5 MHz, and its figure is in the table above.

The model bench drives the model with a train of ten echoes, one every 100 us, whose shape is the pad of
the channel on transistors with the element model at the same corner. The SNR of each echo is the 3.5 MHz
component of out over its 2 us window against that of the noise alone in 100 quiet windows of the same
length, and the worst of the ten is printed.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - echo SNR (dB)
     - 45.4
     - 46.4
     - 44.5
     - 44.5
     - 45.8

These figures come from the model, with parameters from the extracted lna_core and the other blocks'
schematics, in the CI run on a clean clone of commit 392cd16. The longer records (linearity over the
output range and a long noise spectrum, at tt) are in the model records that ``make model-records``
writes.

trim_sar layout
---------------

flow/trim_sar.tcl takes trim_sar through the stock OpenROAD flow on sky130hd with the configuration in
flow/config.mk, from synthesis to routing, the final layout and KLayout's DRC, on a die of 60 um by 60 um.
The constraints in flow/trim_sar.sdc give a 10 MHz clock, a 5% derate and input and output delays taken
from the clock's mean arrival at the registers. The routed design is then extracted and timed again at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The count of routing, antenna and
DRC violations and the worst setup and hold slack are the rows flow_violations and flow_slack, whose
figures are in the table above.

Open items
----------

The items below stand on the project's pending list. No release is cut while one of them does.

.. include:: open_items.rst
