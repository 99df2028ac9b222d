Design notes
============

Each entry is a design failure met while building the channel, with its cause and the fix, in the order
they were met, so a later entry can replace a size that an earlier one gives. Every figure is
from the schematics, with lna_core from its extraction once it was drawn (entries from "Drawing the core"
on), and none from the model unless it says so. The run behind it is named in parentheses: a bench run alone with ``signoff sim``, the
CI run (``.ci/run`` on a clean clone), or a scratch deck outside the project, which is described.


Second stage ran 20% above its current
--------------------------------------

The replica nfet_01v8_lvt in biasgen is 1.4 um wide, while the second stage of lna_core was drawn with
7 um fingers. The narrow replica has the higher threshold, so the load drop it asks for turned the
second stage on harder: 121 uA in the mirror diode and 456 uA in the output branch at tt, against 100 and
375 uA, and the channel drew 2.1 mW from vdd alone (scratch deck of lna_core and biasgen driven from an
ideal source at vin_ref). The second-stage pair was narrowed, first to 12 and
36 um, and later to 11.4 and 34.2 um when the whole channel measured 2.21 mW against the 2.2 mW limit
(channel bench, tt). The CI run of commit 9d0c3c9 gave 2.17 mW, and later changes brought the channel to
2.00 mW at tt (CI run of commit 380bd02).

Gain fell to 19.1 dB at ff_hot
------------------------------

With Rf/Rg at 11.5 and the second stage at its design current, the gain at 3.5 MHz was 19.78 dB at tt and
19.06 dB at ff_hot (the same scratch deck), where low-resistance poly lowers both stages' gain and so the loop gain. Rf/Rg was
raised to 12, and the reference string to 48 segments above vin_ref to keep out_ref/vin_ref at 1 + Rf/Rg.
In the CI run the ac bench gives 20.12 dB at tt, 19.87 at ss_hot, 20.35 at ss_cold and 19.33 at ff_hot, with a
-3 dB frequency of 14.3, 11.6, 14.5 and 12.8 MHz, and the loop bench gives a phase margin of 100 degrees at
tt, 101 at ss_hot, 98 at ss_cold and 107 at ff_hot, with 12.5, 12.1, 14.5 and 9.2 dB of loop gain.

Start-up in receive waits for Rb
--------------------------------

Powered up with rx_en high, the clamp never closes, so the pad and lna_in reach vin_ref only through Rb
(2 MOhm on about 2.5 pF), and out took 13.9 us to come within 10 mV of its final value (start-up bench,
tt). The start-up
bench was changed to power up in transmit, where the clamp sets lna_in, and to enter receive 0.5 us after
the ramp. That met the 5 us limit at tt and ff_hot but took 9.1 us at ss_cold and 8.3 us at ss_hot (start-up
bench at each corner), for two reasons. The bias generator's amplifier slewed vbp at 1 V/us from its 5 uA tail, so at ss_cold the
amplifier turned on after the clamp had opened, and its pair's gate charge moved lna_in by 5 mV. Its tail
is now 10 uA. And vlim, the gate5 on-level, was still charging from its weak source at ss_hot, so gate5
rose 120 mV after the clamp opened and coupled 4 mV into lna_in (the start-up deck of the ss_hot run with
more nodes saved). The bench now enters receive 2 us after the ramp, and out settles 2.1 to 2.13 us after
the ramp at every corner (CI run). Receive must not be entered sooner than
2 us after power-up, and a receive entered straight from power-up takes the Rb time constant, as the
README states.

Offset moved with the supply
----------------------------

The diode side of the second stage had its nfet drain at vdd less the V_SG of a pfet_01v8 diode, 0.36 V
at 1.62 V and 0.71 V at 1.98 V, while the output device's drain sits at out. The diode-side current rose
7.5% across the supply range, and with it the mirror's output, so the input offset moved by -1.2 and
+0.9 mV from its value at 1.8 V (lna_core and biasgen with the input held at vin_ref, tt). A longer
channel alone did not help. Now an nfet_01v8_lvt cascode holds the diode-side drain at out_ref, its
gate vcas one V_GS above out_ref from a matched diode on top of the reference string in biasgen, and
the mirror is pfet_01v8_lvt at L = 1 to leave the cascode its headroom. The offset now moves by -0.42
and +0.28 mV at worst over ss and ff at 0 and 85 C (the same scratch deck). lna_core and biasgen gained the port vcas.

Comparator kickback on out_ref
------------------------------

The first trim bench run ended 5 to 6 codes low on every sample, a trimmed offset of 5.0 to 6.5 mV (trim
bench, tt, 10 samples).
The StrongARM kicks back onto both inputs at the strobe, and out carries 10 pF while out_ref had only its
wiring, so out_ref fell about 66 mV just as the comparator decided. biasgen now decouples out_ref with
10 pF of cap_mim_m3_1, and the CI run trims to 1.64 mV at worst over tt, ss_cold and ff_hot.

A kit diode on the 2 MOhm node
------------------------------

The first trsw protected lna_in with diode_pw2nd_05v5 and diode_pd2nw_05v5. The kit's diode carries a
600 pOhm series resistor, and the one whose anode sits on lna_in put a conductance of about 1e9 S next to
the 2 MOhm of Rb. The operating point then carried an error current of about 1.3 nA into lna_in, 2.6 mV
at ss_cold, and the result changed with the solver (the ac bench's deck at ss_cold, run by hand with
devices removed one at a time). Both diodes were replaced by the drain junctions of an
nfet_01v8 with its gate at vss and a pfet_01v8 with its gate at vdd.

Gate driver timing
------------------

The gate5 pull-up was first released before vlim had recovered from sharing its charge with gate5, and the
keeper then pulled gate5 up about 110 mV after the clamp opened, which put about 3 mV onto lna_in
(scratch sequence deck of gatedrv and trsw with an 8 V pulse through 50 Ohm, kit process corners only). vlim's
bias current was doubled, the release moved to about 390 ns after rx_en rises and the clamp opening to
about 650 ns. The gate5 pull-down was first one gate behind the clamp, a make-before-break margin of 1 ns.
Three long-channel inverters in the pull-down path give 3.9 to 8.4 ns (the same deck). A stack of three diode-connected
nfet_g5v0d10v5 limited gate5 at 3.3 V, so the stack has two.

Trim DAC units and the half unit
--------------------------------

The DAC units were first pfet_01v8 at L = 2, sized for a pfet_01v8 reference, while vbp is the gate of the
pfet_01v8_lvt tail. They are now pfet_01v8_lvt at W = 1 and L = 5.1, 0.458 uA each at tt (0.430 to 0.492
uA over the corners, 0.60 to 0.69 mV a step at the input; scratch deck of trimdac biased by a tail-density
pfet_01v8_lvt diode, the step taken with gm1 of 1.43 mS). The fixed half unit shifts the transfer by a
quarter step during the search and after it alike, so it cannot centre a sign-only search, and the residual
stays one-sided, up to one step (0.64 mV) rather than the half step of the budget. The trimmed budget is
then 0.64 + 0.6 + 0.5 = 1.74 mV against 2.0 mV.

Bench pulser
------------

The kit's pfet_20v0 gives a false current of about 4 uA per volt at the pad when off and stops the
transient at turn-on (scratch deck of the pulser alone, tt), so the pull-up is two pfet_g5v0d10v5 in series, the lower one a cascode with its
gate 5 V below the rail; one device alone leaks about 9 nA of gate-induced drain current with 8 V from
drain to gate. The kit's nfet_20v0 stopped the transient with a time step too small as it turned off
(channel bench, ss_hot), so the pull-down is an nfet_g5v0d10v5 as well. The device models scale sizes by 1e-6, so
widths are written in um without a suffix.
The midpoint of the pull-up was first left floating. It stayed near 8 V after the pulse and discharged
into the pad through the cascode, and out was still 10 to 11.5 mV from its baseline 1.5 us after the pulse
at vdd5 = 4.5 V (pulse bench, tt). A 100 kOhm bleed to the cascode gate brings the worst case to 2.9 mV at
tt and 7.1 mV over all corners (CI run).

Gate-hold bench with the element
--------------------------------

With the element model at the pad, the 5 ms gate-hold transient took sub-nanosecond steps throughout, 41 s
for the first 50 us, and a tt run had not finished after 15 minutes (gate-hold bench, tt). The element has
no DC path, so the bench puts its 1.3 pF port capacitance at the pad instead and steps at most 1 us.


Tail in triode at slow and cold
-------------------------------

With low-resistance poly at ss_cold the replica loop raises the tail to 656 uA, because the load resistors
are 15% low while the second stage's V_GS is at its highest. The pair halves (W = 20, gm/Id near 5.6) then
needed a V_SG of 1.37 V, which left the 200/1 tail a V_SD of 0.216 V against a V_DSAT of 0.301 V, and the
mirror's cascode 21 mV above its V_DSAT. psrr was 25.84 dB against 26 (a scratch operating-point deck of the
channel in receive, outside the project, and the psrr bench, ss_cold, each run alone with ``signoff sim``). The pair halves are now W = 40
(gm/Id near 8.5 at tt), which lowers V_SG by about 90 mV, and the tail is 400/1, with its replica MRT at
20/1 and MRP at 8/0.5. At ss_cold the tail now has 115 mV above V_DSAT, and psrr is
43.7 dB (psrr bench at the five corners, run alone). The cascode MNC keeps only 4 mV above its
V_DSAT at ss_cold (0.169 V against 0.165 V, with 121 mV on the tail, in a scratch operating-point deck of
the channel in receive run with ``signoff sim --schematic``), not the 65 mV once written here, so its
output resistance at that corner is not relied on. psrr, which it serves, is 42.3 dB at worst (ss_cold, CI run
of commit 380bd02). The first stage gains about 14 dB rather than 10 dB,
and the input noise fell to 7.5 nV/rtHz at worst, inside the stretch row.

Gain followed the open loop
---------------------------

The loop gain was 8.6 to 15 dB over the corners, so the gain at 3.5 MHz followed it, from 19.02 dB at
ss_hot to 20.58 dB at ff_cold (ac and loop benches, run alone at the five corners). Rf + Rg of 13 units
of 485 Ohm was the main load on out. It is now 22 units of about 730 Ohm (Rf/Rg of 10), which, with the
wider pair and the mirror at L = 2, raises the loop gain to 16.9 to 23.1 dB. The feedback current fell
from 75 to 25 uA, so the mirror ratio is 4:13. The reference string keeps out_ref/vin_ref at 1 + Rf/Rg
with 40 segments above vin_ref and 4 below. The gain at 3.5 MHz is now 19.52 to 20.17 dB at the five
corners and 19.55 to 20.15 dB at the crossings (ac bench run alone, with the crossing corners added to a
scratch copy of the configuration).

Offset followed the supply through the mirror
---------------------------------------------

MPO's V_SD follows vdd while MPD's is its own V_SG, so with the mirror at L = 1 the balance of the second
stage moved by 0.22 to 0.30 mV at the input from 1.8 to 1.62 V, and by 0.4 to 0.5 mV from 1.8 V and 27 C
to 1.98 V and 85 C (a scratch copy of the ac bench that prints out - out_ref with its sign, swept over supply and temperature).
MPD and MPO are now at L = 2, which halves that drift. The tail, now in saturation at every corner, no
longer moves the first stage with the supply either.

Trim DAC span and its share of the load
---------------------------------------

The wider pair and the tail at half its former current density cut the trim span to +/-3.2 mV at ff_cold,
because the units mirror vbp and the step is a unit's current over gm1 (DAC deck of the channel: out -
out_ref at codes 0, 16 and 31 referred to the input, scratch copy with the crossing corners). The units were
first made 4.1/5.1, which left 10.2 mV at the high end at ff_cold, and are now 4.5/5.1, which gives at least
11.0 mV each way at every corner and crossing (ff_cold is the narrowest) with a step of 0.73 to 1.1 mV.
Their 55 uA would raise the load drop by about 10% and the second stage's current by about 30%, so the
replica load in biasgen also carries a tenth of half the DAC current (MRD, 1.575 units), and the loop sets
the tail so that the whole drop equals V_GS.

Output common mode fell with the ratio
--------------------------------------

With Rf/Rg lowered, out settled near 0.41 V, the output device left saturation at the bottom of a
400 mVpp swing, and hd3 rose to -37.7 dBc at ss_hot (hd3 bench run alone). The string current is now
23.75 uA (MP2 of 19 units), which puts vin_ref at 45 mV and out near 0.5 V, and hd3 is -47.5 dBc at worst.

Recovery at ss_hot after the gate-driver release
------------------------------------------------

With the new front end, out was still 10.05 mV from its baseline 1.5 us after the pulse at ss_hot, vdd5 of
4.5 V and receive 300 ns after the pulse (pulse bench, ss_hot). gate5 was still rising about 10 mV after
the clamp opened, because vlim shares its charge with gate5 when the switch turns on and its weak source
MB takes microseconds to recharge it. The keeper then carried that rise onto gate5, and the switch's gate
capacitance coupled about a tenth of it into lna_in, where Rb removes it only with a 3 to 4 us time
constant (waveforms of the same deck with more nodes saved). MB is now twice as wide, and recovery is at
most 4.8 mV at the five corners.

Early receive above 1.5 V at fs
-------------------------------

A receive enabled while the pad was still at 8 V reached 1.517 V at lna_in at fs with vdd5 of 5.5 V, because
lna_in, following the pad, pushed gate5 and vlim above the on-level through the switch's gate capacitance,
and the two narrow diodes that set vlim gave way. The diodes are now 6 um wide, so vlim sits near 2.3 V and
holds under that coupling, and the early case reaches at most 1.35 V at fs with vdd5 of 5.5 V (pulse bench
at the fs crossing) and 1.33 V at the five corners. The lower gate drive raised the switch's on-resistance
by about 11%, which adds about 0.1 nV/rtHz. The case is now the project's own row early_receive_input.

Bias amplifier tail in triode
-----------------------------

The bias amplifier's tail MN2 sat 50 to 80 mV below its V_DSAT at every corner, so it ran on 7.6 to 7.9 uA
rather than 10 (the same scratch operating-point deck, at every corner). MN0, MN1 and MN2 are now 12/2 and the amplifier pair 12/1, which
puts MN2 46 to 52 mV into saturation at 9.3 uA.

Capacitor bottom plates
-----------------------

The Miller capacitor's bottom plate (metal3) sat on trim_b and the vbp decoupler's on vbp, so each carried
its plate's capacitance to the substrate onto a sensitive node. The Miller capacitor now has its bottom
plate on out and the decoupler on vdd.

Trimmed offset at the combined ends
-----------------------------------

The trim bench re-measured the found code at 1.62 and 1.98 V at 27 C and at 0 and 85 C at 1.8 V, never at
the combined ends of supply and temperature. It now re-measures at the four pairs (1.62 or 1.98 V with 0 or
85 C), with vdd5 at the corner's value, and prints the trim DAC's reach at codes 0 and 31 against code 16,
referred to the input. On 3 samples each the trimmed offset is 0.26 to 0.93 mV at tt and 0.71 to 1.23 mV at
ss_cold, and the DAC reaches at least 13.8 mV down and 13.0 mV up from code 16 at tt (trim bench, 3 samples at
each corner, on a scratch copy of the project, extracted core).

Reset of the search never acted
-------------------------------

d_cosim starts every input of trim_sar at 0, so a reset held low from time zero gave the logic no falling
edge, and the outputs read trim 00000 until start, where the search began only because the state fell to
its default branch (search table of the trim bench, tt). The reset now starts high, falls at 20 ns and is
released at 75 ns, between clock edges, and the bench fails unless trim reads 10000 with cmp_clk and done
low before start.

A .vvp that does not load
-------------------------

A missing or mismatched .vvp only makes ngspice print 'Unable to open input file' or 'mismatched
XSPICE/co-simulator input counts', and a failed load usually leaves ngspice waiting for ever inside the
co-simulation shim (5 of 6 tries with a missing file). The trim bench reads ngspice's output as it comes and
stops the run with a failure at either line (unit tests with a missing and with a mismatched .vvp).

Gate-hold figure refused
------------------------

The keeper holds gate5 to within 2 to 10 uV over 5 ms, and signoff took 0.011 mV against the 50 mV limit for
a figure without its unit prefix. The bench now declares gate5_droop_mv as printed in mV, which is the form
signoff asks for. The row is met at every corner (gate-hold bench).

Switch on-resistance read low
-----------------------------

The noise bench took ron from the source current at 3.5 MHz, where the pad's capacitance takes about half
of it, and the current at the switch's lna_in terminal reads high instead, because gate5, held by its
keeper alone, follows the signal through the gate capacitance. ron is now taken at 1 kHz, where Rb carries
the current and the source current equals the switch current to within 1e-5: 51.2 Ohm at tt against 46.8
Ohm from 1/gds, the rest being the kit's source and drain resistance (noise bench and a scratch copy with a
probe in series with the switch, tt).

Comparator reference and its speed
----------------------------------

The comparator bench drove its reference through 2 kOhm at 0.5 V. It now takes out_ref from biasgen, with
its string resistance and decoupling, and prints the kickback on it (2.2 to 3.5 mV). At ss_cold out_ref is
0.39 to 0.43 V, where the 20/1 lvt pair is weakly on, and one sample of 20 did not decide within the 100 ns
strobe (comparator bench, ss_cold, 20 samples). The pair is now 40/1 and the clocked tail 8/0.15, so every
sample decides in 26 to 70 ns at 1 mV of overdrive, and the sigma at ss_cold is 1.23 mV (the same bench).

Drawing the core
----------------

layout/lna_core.tcl draws lna_core on the kit's generators, and five faults were met on the way, each found
by ``signoff run signoff/lna_core.toml``. Magic's ``load`` read back the cell of the previous run, so every
run painted over the last one, and straps that the script no longer drew gave met1.2 errors; the script now
deletes its own .mag files first. Full-length ring metal on two rows stacked by abutment put the corner
contacts of both rings too close (mcon.2, met1.2), so the ring ties use 80% of the side. Rows stacked by
abutment must split their devices alike, because swapping MPD and MPO in the second mirror row misaligned
the shared ring's contacts (114 licon.2 errors in both decks). When the tail was folded into two rows, the
second row's vbp track ended short of the first, which left its gates floating (LVS: 4 lvt devices against
3), so every net that spans rows now has a metal3 trunk. And a netlist newer than its schematic but built
before a change of the Miller capacitor's terminals kept make from rebuilding it, so LVS asked for the old
plate order until the netlist was made again.

The drawn core is 5660 um2 with 536 fF of wiring capacitance, the largest being vdd to vss (150 fF), the
mirror gate to vdd (57 fF) and vbp to vdd (46 fF). On its extraction the gain at 3.5 MHz is 19.98 dB at tt
against 19.97 dB on the schematic, and the core bench's bandwidth is 17.75 MHz at worst (ss_hot)
(``signoff run signoff/lna_core.toml`` and the ac bench run alone at tt).

The real-number model and its bench
------------------------------------

The model bench first took the echo shape from the element and pulser models alone. Without the receiver
the element's discharge after the pulse left a slow 10 mV tail under the echo, and holding the pad with a
bench switch in place of trsw would have put an ideal switch where the IP's own switch belongs. The shape
is now the pad of the whole channel on transistors with the element and pulser, driven as the channel bench
drives it, so the echo at the pad is the one the receiver sees (model bench, tt: 12.2 mV peak, 1.35 mV at
3.5 MHz over the echo window, an echo SNR of 45.9 dB).

A save list placed ahead of ``.noise`` in the bench's control block left the analysis with nothing to
store ("no data saved for Noise analysis; analysis not run"), so the bench runs ``.noise`` before it saves
anything.

The model's planted fault was first meant to be the Miller capacitor at twice its size. With the model's
parameters at tt and p1 halved, the gain at 3.5 MHz moves only from 19.98 to 19.53 dB, inside the echo
limits of 19 to 21 dB, because the loop has margin (an estimate from the model's transfer function, not a
simulation). The planted slip is instead Rg of one poly unit where two belong, which halves the feedback
ratio that the model reads from the blocks; the model's gain at 3.5 MHz is then 24.76 dB at tt (model bench
on a patched copy) and the row model_gain_level fails.

trim_sar's inputs
-----------------

The reset test leaves start and cmp_out unknown after reset and counts unknown outputs, and the RTL passes
it. On the flow's final netlist with the kit's functional cell models (a one-off gate-level run of the same
test, not part of CI) an unknown start makes the one-hot state registers unknown, because the RTL reads
``if (start)`` with an unknown start as false while the gates propagate it. start must therefore be driven
to a known level whenever rst_n is high, as the trim bench and a production tester drive it. start has no
synchroniser, so it must also come from the same 10 MHz clock; the self-checking testbench passes on the
same final netlist (failures = 0 in that run).

Loop bench lost its ports
-------------------------

When stby and trimh were added to the channel, the loop bench's instance of clampreceiver_open, split over
two lines, kept its old port list, and ngspice stopped with "Too few parameters for subcircuit type
clampreceiver_open", so phase_margin had no value (loop bench, tt, run alone). Every bench is now run once
at tt after a change of the channel's ports, and the loop bench gives 80.1 degrees there.

Receive left on through a pulse
-------------------------------

With rx_en high when the pulse fired, gate5 was held by its keeper alone and rose about 0.6 V for each volt
of the pad's edge. lna_in followed the pad to 2.18 V and out was 259 mV off its baseline in the recovery
window (interlock bench, tt, vdd5 of 5 V, rx_en high 0.5 us before the pulse). Keeping the 2/0.5 pull-up
on through receive still let lna_in reach 1.59 V, because the edge rises at about 2.5 V/ns, and after the
pulse the switch left lna_in at the pad's 0 V, which Rb alone returns, so out was 212 mV off (the same
bench). The pull-up is now 20/0.5 and stays on through receive, and the release logic and the keeper are
gone. A pad detector in the vdd5 domain pulls gate5 down and holds receive off while the pad is high, so
the normal receive entry runs after the pulse. The pad reaches the detector through a g5v0d10v5 nfet whose
gate is on vdd5, so no gate oxide sees the 8 V.

The detector's first inverter, 0.5/1 over 2/0.5, tripped near 2 V on the pad, and lna_in reached 1.407 V at
ss_cold with vdd5 of 5.5 V (interlock bench). With a 6/0.5 nfet under a 0.42/2 pfet it trips at 0.86 to
0.99 V. When the pull-up's gate was then driven to vdd5 together with the gate5 pull-down, the 5 V step
coupled through MPU and lifted gate5 by 0.13 V before it fell, and lna_in reached 1.427 V (the same case).
MPU is now turned off one gate after the pull-down, which takes that charge, and the case gives 1.345 V.

vlim carried vdd5 ripple to the switch
--------------------------------------

With gate5 tied to vlim through the pull-up, psrr to vdd5 fell from 60.3 to 41.9 dB at tt (psrr bench, tt).
vlim's bias pfet works in triode (a V_SD of 2.7 V against about 4 V of overdrive), so its current follows
vdd5, and vlim moved at -21.5 dB from vdd5 at 3.5 MHz (a scratch ac deck of gatedrv alone). The bias
pfet's gate now goes to vss through about 0.5 MOhm and to vdd5 through about 1 pF. vlim is then at -30 dB,
and psrr to vdd5 is 44.9 dB at tt (psrr bench, tt).

Charge into an absent vdd
-------------------------

With vdd at 0 V the detector's level shifter back to vdd pushed a 25.8 uA peak into the rail (supply-loss
bench, tt). A 5 V edge on the gate of its pfet couples through the gate capacitance into its vdd well. That
gate is now driven by a slow, small inverter loaded by a 5 by 5 um MIM, which gave 9.4 uA. The rest came
from lna_in, lifted by gate5 through the unpowered amplifier's input (4.3 uA of a 7.1 uA peak, the same
bench with probes in a scratch copy of the channel). The vdd-absent pull-down on gate5 is now 16/0.5, and
vlim's bias stays on while vdd is absent. The peak is 5.4 uA at tt and 6.2 uA at worst (ff_cold). Holding
the vdd-domain gates of the driver low while vdd is absent raised the peak at ff_hot to 8.7 to 10 uA, so it
was not kept.

Standby trickle for vlim
------------------------

Cut altogether in standby, vlim could not recharge in the 300 ns of a wake, and a single 0.42/20 pfet
with its gate on vlim drew 1.36 uA in standby (6.8 uW at tt). The model has no bin beyond L = 20, so the
trickle is three such devices in series, which draw 0.49 uA for 2.46 uW. This note first said that the
trickle keeps vlim within 2.4 to 7.2 mV of its level; it does not hold vlim there. vlim falls from 2.269 V
to 1.77 V within about 3.5 us of entering standby and stays there, and is back at 2.269 V about 280 ns
after stby falls (standby bench at tt, vlim read from its saved nodes, commit 13b4131 with the gate
driver's ratings repair), so the wake rows still hold.

Reference string too slow for a wake
------------------------------------

Powered down in standby, the reference string restarted from vss. Its 23.75 uA into 44 segments and the
10 pF on out_ref gave vin_ref a time constant of about 220 ns (280 ns at ff_cold). At ff_cold with receive
100 ns after the pulse, vin_ref was still 1.13 mV low when the clamp opened 1.19 us after stby fell, Rb
carried that error into the recovery window, and out was 11.0 mV from its settled level (wake bench on a
scratch copy of the netlists, ff_cold). The string now carries 47.5 uA on res_high_po_5p73 segments of half
the resistance, so its time constant halves and out_ref stays near 0.5 V, and MNCR is 5.7 um wide to keep
its current density. Recovery after a wake is 1.6 to 4.9 mV over every corner, vdd5 and receive delay
(wake bench run alone at the five corners), and the channel draws 2.04 mW at tt (channel bench, tt).

The first wake bench took its baseline from out 3.9 to 4.9 us after the pulse, where out was still 1 to
2 mV below its settled level, because the clamp's release error decays through Rb over microseconds. That
baseline read 4.48 mV at tt, while out's settled receive level gave 7.31 mV (the same deck with both
baselines, tt, before the string change). The wake bench now takes its baseline from a second run of the
same deck, awake in receive from the operating point, as the pulse bench does.

Trim residual left on one side
------------------------------

The search clears a bit whenever out is above out_ref, so it ends with out up to one step below out_ref,
and the fixed half unit on trim_b shifts the search and its result alike, so it cannot centre that. With
the step now 0.73 to 1.1 mV the budget was 1.1 + 0.6 + 0.5 = 2.2 mV against 2.0 mV (the residual, the
comparator at 3 sigma referred to the input, and drift). trimdac now steers the half unit to trim_a while
trimh is high, which moves the differential current by one unit, half a code step, and trim_sar raises
trimh with done. The residual then lies within half a step each way, and the budget is
0.55 + 0.6 + 0.5 = 1.65 mV. With an input offset injected at the pad and swept from 0 to 1.05 mV, the
trimmed offset was at most 0.82 mV at tt and 0.93 mV at ss_cold (trim bench with the sweep, 8 points at each
corner, run alone), and on 8 seeded samples at most 0.47 mV (trim bench at tt, ss_cold, ff_hot and ff_cold,
2 samples each, run alone).

Trim lost at power-up
---------------------

trim_sar reset its code to 10000 and had no input for a stored code, so the trim found at production test
was lost at every power cycle. It now has the inputs load, load_code[4:0] and load_half. In the idle state
load copies them to the code and trimh and raises done. start takes priority over load, and load is
ignored during a search. Like start, load must be driven whenever rst_n is high, because an unknown input
makes the one-hot state registers unknown in the gate netlist. The flow routes the new design with no
violation and a worst slack of 0.196 ns, a hold path at the fast corner (flow run alone).

Matching in the drawn core
--------------------------

The second stage was drawn as MND beside MNO, and each mirror row as MPD beside MPO in the same order, so
a gradient along the rows set a systematic offset. The second stage is now MNO, MND, MNO (3, 2 and 3
fingers), and each mirror row has its diode in the middle. The 13 output fingers of a row do not split
evenly, so the rows hold 6, 4, 7 and 7, 4, 6, and the two rows share one centroid. Their rings then break at
different places, which Magic refused where the rows abutted, so the rows stand 0.6 um apart in one n-well.
The core is now 5800.7 um2, clean in Magic's and KLayout's DRC, matches in LVS, and gives 17.64 MHz at
worst on core_bandwidth (lna_core configuration, run alone with ``signoff run``).

Unknown clock edges in the trim bench
-------------------------------------

One sample of ten at ff_cold ended its search with four comparator strobes, not five, and the trim bench
stopped (CI-style ``signoff run`` of the channel, ff_cold sample 4). A copy of trim_sar that printed its
inputs showed clk going from 0 through x to 1 at one edge: the bridge from the analog clock gave an unknown
wherever a time point fell inside the 1 ns edge, between its 0.6 V and 1.2 V thresholds, and 0 to x to 1
is two rising edges in Verilog, so the search stepped twice and lost a strobe. The bridges into trim_sar
now have one threshold at 0.9 V and no unknown band, and the same sample searches with five strobes (the
same run repeated with the deck's own ngspice start-up file). The rule holds for any logic driven from an
analog edge in d_cosim.

Supply-loss bench and the corner's vdd
--------------------------------------

The supply-loss deck set its sources from vdd and vdd5 inside expressions only, and signoff refused its
three rows because the deck never used {vdd} as such. The deck now reads the corner's supplies into
parameters of its own (corner_vdd, corner_vdd5) and sets the absent rail from those.

Device ratings on the transient benches
---------------------------------------

With every node saved and each device's terminals held to its rating, the pulse bench at ff_cold with vdd5 at
5.5 V found 1.8 V devices at up to 2.356 V and a g5v0d10v5 gate at 5.996 V on every pulse (pulse bench run
alone with ``signoff sim``, gate driver and switch on their schematics). The measurement reads the devices
from the run's own deck and cells, so an extracted block is checked as drawn. Its first version took the
``params:`` word of a subcircuit call as the model's name and skipped every device below that call, and
passed over kit transistors it has no rating for; both now stop the measurement (tests/ratings.test, cases
instance-params-keyword and unknown-mos-model).

Resistor heads in the feedback network
--------------------------------------

lna_feedback first failed LVS with three resistors against two and two unmatched nets at the ends of the
Rf halves. A via1 drawn over the middle of a generated resistor head did not connect to the head in the
extraction. The vias now sit at the heads' upper edge, off the head contacts, and the cell matches
(lna_feedback configuration, ``signoff run``).

Resistor area
-------------

At the generator's 0.83 um pitch, each cell in its own generated ring, lna_feedback and lna_bias took 826.9
and 1,726.5 um2, 2,553 um2 against the 2,500 um2 that the two may take. Contacts on one side only gained
nothing, and the generator's meander (1,653 um2) extracts as one bent body, which LVS cannot compare unit
by unit. The Rb units now stand at 0.7 um inside a ring that the script draws, 1,485.2 um2 (lna_bias
configuration, ``signoff run``).

Dummy strips of the clamp
-------------------------

trsw first failed LVS on a net with two unmatched nfet_01v8 source and drain terminals: the two strips of
the clamp's dummy MD were not joined. A metal1 bar under the diffusion now joins them, and the cell matches
(trsw configuration, ``signoff run``).

Trim DAC reach bench
--------------------

With vbp held 0.674 V below vdd, the DAC's reach ran from 7.55 uA at ss_cold to 74.0 uA at ff_hot and the row
failed at ss_cold: a fixed gate voltage moves the unit current tenfold over the corners, while biasgen in the
channel sets the unit current. vbp now comes from a diode-connected unit fed the typical unit current
(0.937 uA) through 10 kOhm, and the reach is 27.9 to 28.5 uA against 21.5 uA, the specification's 10 mV at
0.465 mV/uA (trimdac configuration, ``signoff run``).

Comparator tail pitch and area
------------------------------

At L = 0.15 and 8 fingers the generator staggers the gate pads and sets the fingers 0.48 um apart, not
l + 0.29, so the straps' via1s missed the strips and Magic reported 10 met1.2 errors; the script now takes
the generator's pitch. The first cut was 538.7 um2 against 500, because every channel kept 0.45 um clear of
the rings; a metal2 track needs clearance only from other nets' metal1, so the channels now run up to the
strip ends and gate pads, and the comparator is 438.1 um2 (comparator configuration, ``signoff run``).

Comparator offset as drawn
--------------------------

Bisection on the extracted comparator at tt with no mismatch gave an offset of -0.73 mV, against 0.001 mV on
the schematic. The tail's clock loop at one end and unequal risers coupled clk 0.81 fF onto op against
0.43 fF onto on, and the tail 4.0 fF onto dp against 3.6 fF onto dn. The tail now has loops at both ends
with clk taken from its centre, the two latch halves have mirrored risers and tracks, and the pair's tracks
run dp, tail, dn: -0.07 mV (a scratch bisection deck on signoff's extracted netlist, tt).

Clamp edges on the drawn switch
-------------------------------

With trsw drawn, recovery rose from 4.2 to 9.7 mV at ff_hot (pulse bench, every other block as before). The
metal3 trunks of lna_in and clamp_b ran side by side and coupled 0.82 fF, so clamp_b's rise as the clamp
opens put about 1.5 fC more into lna_in than the dummy is sized for. lna_in's trunk now stands on the far
side from clamp and clamp_b (0.14 fF), and recovery is 3.4 mV at ff_hot (pulse bench run alone with
``signoff sim``).

Load dummies of the core
------------------------

The core's load row asked the generator for dummy bodies with its ``dummy`` key, which this kit's
generator ignores, so the four load bodies had no dummies at their ends. The row is now six bodies wide
with the outer two tied to vss; the core keeps its 5800.7 um2 and its LVS match (lna_core configuration,
DRC and LVS).

Bias generator within its area
------------------------------

biasgen's three MIM decouplers took 13,800 um2 against a budget of 6,000 um2 for the whole block. vbp needs
no capacitor of its own, because the tail and the trim units already tie it to vdd, and vin_ref now comes
from a string of 11 res_high_po_1p41 units with a source resistance of 0.87 kOhm, which settles the pad's
charge within nanoseconds, long before the clamp opens. With out_ref on 4 pF of MIM in place of 9.8 pF,
the comparator's kickback on out_ref rose from 5.7 to 6.7 mV to 12 to 14 mV, the mean offset went to
-6 mV and 5 of 20 samples gave no decision at 1 mV (comparator bench, tt, schematic), so out_ref is back
to about 8 pF: two 30x30 um MIM over the rows and a pfet_01v8 80/8 in accumulation. That pfet first sat in
inversion with its well on vdd, and carried vdd ripple through vcas into the core: psrr fell from 49.96 to
43.77 dB at tt and to 39.46 dB at ss_cold. With its well, source and drain on vss it gives 42.28 dB at
worst (psrr bench). The kit's varactor was tried first and fails Magic's full rules inside its own cell
(licon.16, varac.5). Four attempts gave 6,116.7, 6,210.1, 6,309.5 and 5,833.5 um2; the last passes with the
trunk pitch cut to 0.8 um and the nmos mirror at 6 um a finger (biasgen configuration, ``signoff run``).

vcas and vgs at a wake
----------------------

At a wake pmirror falls while vcas and vgs float, and the gate-drain charge of MP2 and MP1 pulled them to
-0.27 and -0.18 V, so MP2 saw 2.07 V at tt and MA2 2.16 V at ff_cold (wake bench, device ratings). A 30x30
um MIM on each node, over the devices, holds vcas at -7 mV at ff_cold and vgs above vss.

Crossing tracks in the bias generator
-------------------------------------

Two nets' metal2 tracks that meet in biasgen's trunk channel short without any DRC error, and LVS only
reports merged nets. The layout script prints each such meeting, and the trunk order and a 0.85 um offset
of the right column were chosen so that none remains.

Gate-hold bench without the bias load
-------------------------------------

With biasgen's vbp decoupler gone, the gate-hold bench, which fed biasgen's vin_ref to the switch but
left vbp unloaded, let the replica loop oscillate between 0.75 and 0.88 V at ss_cold, and its 5 ms record
ran past half an hour (a 40 us scratch copy of the bench's deck). In the channel vbp carries the amplifier's
tail and the trim DAC, so the bench now includes both, and vbp holds at 0.801 V.

Comparator at the slow corner's out_ref
---------------------------------------

out_ref is only about 0.40 V at ss_cold, where the drawn comparator's nfet_01v8_lvt pair worked in weak
inversion, with about 0.5 uA a side for some 20 fF on each output: the decision at 1 mV took 87.6 ns
against 20 ns, and 2 of 20 samples of the channel's comparator bench at ss_cold never decided within the
100 ns strobe (comparator configuration with the common mode at each corner's out_ref; channel
configuration, comparator bench). A shorter pair does not help there, because the kit's lvt threshold rises
as L shrinks in weak inversion (5/0.5 carries 48 nA against 65 nA for 5/1 at 0.40 V, ss, 0 C). The input
pair is now pfet_01v8_lvt 40/1 with a 1/1 tail and a 1/0.15 latch; on the schematic it decides in 3 to 15 ns
at every corner. Drawn, it first had 7.5 mV of systematic offset, because clkb's track lay next to op's
alone in both gate channels (2.27 against 0.69 fF), and then -1.5 mV, because dp's track crossed more of
the pair's strips than dn's (14.61 against 14.02 fF). The gate channels now take a fixed order with the
clocks next to the gate pads, and the two row tracks run the same length. As drawn (494.6 um2) it decides
in 7.2 to 18.8 ns, and the channel's offset sigma is 3.0 mV at ss_cold and tt over 20 samples. Its kickback
on out_ref is 7.6 to 11.6 mV against 2 to 3.5 mV with the nmos pair (comparator bench).

Gate driver inside its ratings
------------------------------

The clamp's 0.2 ns edge pushed the outputs of the 0.42/2 delay inverters to 2.356 V at ff_cold through
their gate-drain capacitance, and gate5 falling in 0.6 ns dumped the switch's gate charge into lna_in
(-0.127 V, so the clamp and MPP saw 2.11 V) and into the floating pad (-60 mV, so MSE's channel saw 5.56 V).
An RC after the clamp's gate slows its edge to about 2 ns, the delay chain now uses short devices loaded
with MOS capacitors many times their gate-drain capacitance, and the gate5 pull-down MPD is 1/1 with an RC
on its gate, so gate5 falls over 8 to 15 ns with the clamp already on and is down 24.6 to 42.8 ns after
rx_en falls (gatedrv configuration, row gate5_fall, schematic). The level shifters' released side undershot
vss through the other side's gate-drain capacitance (MLP1 5.97 V, MSP1 5.74 V); a second pull-down on an
RC-delayed copy of each input holds it through the edge, and pull_gate carries an 18x5 thick MOS capacitor
against MPU's coupling when MDG pulls gate5 down. Each item took two to six attempts, each run at ff_cold
and at the corner it moved to (pulse, interlock, wake and standby benches with their device ratings). The
delay resistors moved to res_xhigh_po to save area, which the kit's model can take to a false operating
point; that is still to be undone.

Drawing the gate driver
-----------------------

The first drawing had four shorts and resistor lengths that failed LVS, because Tcl divided the integer
lengths of the netlist as integers (73/6 gave 12) and a one-body resistor put both ends' stubs on one
column; the lengths are now divided in floating point and every resistor has two bodies at least. 5 V
devices side by side failed hvntm.2 and nwell.8, because the implants and wells grow back about 0.5 um past
each cell's box in the GDS that signoff judges; they now stand 3.2 um (pfet) or 0.8 um (nfet) apart, with
3.6 um between 5 V rows. The drawing is clean in both DRC decks and matches in LVS, but at 18,410 um2 it is
six times its budget and its 1.49 pF of wiring slows gate5's fall to 56 ns at the slow corners against
41.6 ns on the schematic (gatedrv configuration, ``signoff run``); both stay open.

Switch noise once drawn
-----------------------

With trsw extracted, the noise and model benches stopped with "no such vector": they read the switch's own
noise term by its schematic name, and the drawing extracts the switch as six fingers named by the
extraction. The benches now write the noise plot and the measurement sums the terms of every g5v0d10v5
device of trsw (clean-clone run of commit eb67fab, rows noise and model_gain; tests/measure.test).

Supply-loss current on the drawn switch
---------------------------------------

With trsw drawn, the current into the absent vdd rail rose from 6.2 to 14.3 uA at ff_cold (supplyloss
bench). The switch's adjacent pad and lna_in strips couple about 7 fF, and with vdd absent lna_in's own
capacitance goes mostly to the vdd rail, so the pad's edges drive their current there. Narrowing the pad
fingers to the via column brought the coupling to 6.4 fF and the current to 12.5 uA, still over the 10 uA
row, which stays open.
