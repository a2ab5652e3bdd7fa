Design notes
============

Each entry is a failure met while designing inswing, with its cause and the fix.
Figures name the run that gave them. Those from before the core was drawn come
from the schematic; from the note "Whole-chain runs five times slower with the
extracted core" on, the core in every run is Magic's extraction (its fingers
merged) and the other blocks are schematic, unless the note says otherwise.

Driver delay line too slow to switch
------------------------------------

The first driver loaded its narrowing delay line with a 50 fF MIM capacitor.
The delayed carrier rose too slowly to reach the rail inside a half period, so
the three-input gate never opened and the switch stayed off (scratch run of
driver, clamp, core and network at tt). We removed the capacitor and let the
inverter sizes set the delay. The on-time at the switch gate was then 40.5 %
with a 50 % carrier at the driver input.

Switch wider than one model bin
-------------------------------

A 1.2 mm switch written as one nfet_g5v0d10v5 instance stopped ngspice with
"could not find a valid modelname": the kit's binned models for this device
end at a width of 1.01 mm. The switch in the core is now 1 mm, written as two
0.5 mm halves (W=500 nf=50 m=2), which the layout draws as fingers anyway.

Output power short at 4 pF
--------------------------

With 4 pF of total shunt capacitance and a 1 mm switch the scratch run of
driver, core and network gave 14.9 dBm at tt, which leaves too little for the
13 dBm row at ss_hot (1.6 V drain supply, about 1.5 dB below tt). Output power
scales with the shunt capacitance at a fixed design set, so we moved to 5 pF
and a 1.2 mm switch, and synthesised the ladder again for the lower load
(27.9 ohm and 16.1 ohm of reactance). The same run then gave 15.5 dBm.

The core now has a 1 mm switch (R_on about 2.2 ohm at tt) with the 5 pF
total, but the committed ladder is still the one synthesised for the 1.2 mm
switch's 1.85 ohm. ``python sizing/operating_point.py --capacitance 5e-12
--ron 1.85`` gives the committed network exactly. The same run with 2.2 ohm
moves no element by more than 0.7 %, so the ladder was kept. The note on the
drawn drain wiring below moves both to 6 pF.

Poly resistor sized for the wrong sheet
---------------------------------------

The fail-safe pull-ups were first drawn 68 um long for 200 kohm, which assumes
about 2 kohm a square. res_high_po is 325 ohm a square in the kit's nominal
parameters, so the resistors were a sixth of their value. They are now
0.35 um by 215 um (200 kohm) and 0.35 um by 108 um (100 kohm). This was found
by reading the model parameters before any run used the resistors.

Receiver supply bounced with the switch ground
----------------------------------------------

With the vdd decoupling (11 pF) placed from vdd to vss, the whole chain broke
down at ss_hot: the switch was on for 82 % of the period, the drain supply
drew 107 mA and output power fell to 12 dBm (``pa`` at ss_hot). The switch
current bounces vss by about 0.2 V through its 0.25 nH down-bonds, and the
decoupling carried that bounce onto vdd, which swung from 1.15 V to 2.07 V
against the receiver's own quiet ground. The receiver then dropped pulses,
the switch stayed on, and the larger current made the bounce worse. The
decoupling now returns to vss_rx and is 22 pF. At ss_hot vdd then stays within
1.61 to 1.63 V and the stage delivers 15.4 dBm.

Driver too weak for the shifter's slow edges
--------------------------------------------

The driver's first inverter (7.5 um and 2.5 um) followed the level shifter's
450 ps falling edge at ss_hot so slowly that its output never reached the rail
inside a half period. The first two stages are now 12/4 um and 36/12 um, and
the three-input gate of the first carrier gate became a two-input gate, with
the enable moved into the delay path (a three-high stack was too slow at
ss_hot).

Narrowing by a delay does not hold over corners
-----------------------------------------------

The driver narrows the on-phase with a copy of the carrier delayed by two
gates. Across corners that delay, and the chain's own duty error, moved the
on-time at the switch's 1.0 V turn-on level from 37.2 % (ff_hot) to 60.6 %
(ss_hot) while tt gave 41.0 % (whole ``signoff run``). The level shifter alone
widens the pulse from 51 % to 59 % at ss_hot when it is fed by the receiver
rather than by a kit inverter. The on-time row stays open; a loop that
measures the duty at the switch gate and trims the delay is the fix we
expect.

Pulse-width limit that closed every window
------------------------------------------

A limit on the on-phase was tried as the carrier AND NOT (carrier delayed by
0.8 ns). Because the delay was longer than half a period, the delayed copy was
still high from the previous pulse when each new pulse began, and no pulse
passed (``carrier_loss`` scratch run at ss_cold). The change was taken out. A
limit of this kind needs a one-shot started by the rising edge.

Stretched last pulse when the carrier stops
-------------------------------------------

When the carrier stops, the receiver's last output pulse lasts 1.52 ns at
ss_cold (1.37 ns at ss_hot) against 0.53 ns for a normal pulse, because its
input settles back to the trip point and the rest offset takes time to pull
the output low (pulse widths read from the first cut's ``carrier_loss``
waveforms). The switch is then held on, the feed current at opening is
144 mA against 52 mA, and the drain rings to 6.00 V at ss_cold and 5.63 V at
ss_hot at 2.0 V (``carrier_loss`` in the first cut's whole ``signoff run``).

Receiver duty drifted with temperature
--------------------------------------

The first receiver's duty moved from about 47.8 % to 52.4 % between the cold
and hot corners, because the self-biased inverter's trip point moved from
0.44 to 0.50 of vdd and the bias loop halves that error only. The inverter is
now an nfet_01v8 with a pfet_01v8_lvt of equal size at L 0.35 um, whose trip
point stays between 0.49 and 0.52 of vdd (``receiver_duty`` at each corner).

Receiver carrier gate cut pulses short
--------------------------------------

With one latch and an AND, an enable that arrived late in the carrier's low
phase rose after the carrier did, and the first pulse was 250 to 490 ps long
instead of 547 ps. A front latch, open while the carrier is high, now feeds a
gate latch that is open while it is low, so the enable moves just after a
falling edge and has half a period to settle. Its output stage was then made
stronger, because the first pulse was still 400 ps at ss_cold.

Receiver rest offset too small at ss_cold
-----------------------------------------

With no carrier the squaring inverters rested only 25 mV from their trip point
at ss_cold, too little to hold out low against noise. An lvt pull-up in the
first squaring inverter gives 70 to 110 mV at every corner.

Loop bench read a false gain at 125 C
-------------------------------------

The receiver's loop-gain bench took the feedback resistance from the
instance's resistance parameter, which leaves out the temperature
coefficients, and read a 66 dB loop gain at ss_hot. The bench now measures the
resistance in a DC run with 10 uA forced through it.

Plain cross-coupled shifter skewed by 230 ps
--------------------------------------------

A latch node of the plain cross-coupled shifter rises only after the other side
has fallen, through a weak thick-oxide pfet, so rise and fall delays differed
by about 230 ps. Both output edges are now started by in through a separate
output branch, and limiter pfets in the loads weaken the fight.

Multi-finger devices picked the wrong model bin
-----------------------------------------------

An nfet_01v8 between 5 and 7 um wide with nf=2 stopped at ff with a negative
mobility, and a pfet_g5v0d10v5 jumped 16 ps in delay between W=6 and 6.1 um
with nf=2. ngspice appears to pick the bin by total width and evaluate it per
finger. The level shifter uses one finger everywhere and keeps nfet_01v8 out
of 5 to 7 um. The other blocks still use nf on thick-oxide devices and have
not been checked for this.

Level shifter leaked in power-down
----------------------------------

An input inverter's pfet_01v8 at L 0.15 um, off in power-down, leaked
0.47 uA at ff_hot. It is now a pfet_01v8_hvt, which leaks 1.8 nA.

Wide vss buses too close to the switch's end strips
---------------------------------------------------

The first drawn core failed DRC in both decks, with 484 met2 spacing errors
from Magic and 4 from KLayout (``signoff run signoff/inswing_core.toml --only
drc``). The side vss buses are wider than 3 um, and met2 that wide needs
0.28 um to any met2 that it does not touch. They stood 0.23 um from the met2
of the first and last source strips, which are on vss too but meet the buses
only above and below the rows, so the rule still applies. The buses now stop
0.33 um short of the strips.

Core wiring larger than its estimate
------------------------------------

Extracted, the drawn core has about 350 fF of wiring on the switch gate (139 fF
to vss, 114 fF to vdrv, 55 fF to drain and 39 fF to in) against the 60 fF
estimate, and 431 fF from drain to vss against 150 fF (``signoff extract
signoff/inswing_core.toml inswing_core``). Most of the gate's share comes from
the met3 plane that collects the last stage's drains over its source straps,
and from the side-by-side strips of every finger. The plane first also covered
the empty ground beside the last stage's nfet, and was cut back to the devices,
which took gate to vss from 148 fF to 139 fF. In the ``core`` bench at tt the
extracted core gives 15.01 dBm, gate edges of 180 ps and 163 ps and 27.6 mW
from vdrv, where the schematic with the old estimates gave 15.10 dBm, 164 ps,
142 ps and 24.2 mW (``signoff sim signoff/inswing_core.toml core --corner tt``,
with and without ``--schematic``). The edges are now over their 150 ps budget
at tt in this bench.

With the extracted core in the whole amplifier at tt (a scratch configuration
that includes ``signoff/inswing.toml`` and gives the core its layout, ``pa``),
output power is 15.46 dBm against 15.53 dBm, drain efficiency 62.3 % against
64.3 %, supply power 125.3 mW against 119.7 mW and the peak drain voltage at
2.0 V 3.81 V against 3.90 V in the first cut's whole run on the schematic.

Output power at ss_hot close to its row at a 40 % on-time
---------------------------------------------------------

With its input pulse set for a 39.5 % on-time at tt, the extracted core gives
13.06 dBm at ss_hot (39.9 % on-time), only 0.06 dB above the 13 dBm row
(whole ``signoff run signoff/inswing_core.toml``). Output power at ss_hot rises
with on-time, to 13.67 dBm at 44.3 % and 14.15 dBm at 48.3 % (scratch runs of
``core`` with a longer input pulse). The first cut's ``pa`` ran at a 60.6 %
on-time at ss_hot. Once the on-time loop holds 40 % at every corner, the
``output_power`` row at ss_hot is likely to have as little in hand. The core's
sizes were left as they are, so this stays open for the loop and the driver.

Level shifter latch too slow for 915 MHz
----------------------------------------

In the first cut latch_a got back to only 37 % of vdrv at tt and 17 % at
ss_hot within a half period, so Mout_up never turned off and the output low
level was the result of a fight (0.23 V at ss_hot, whole ``signoff run``).
Wider cascodes, loads and output devices did not cure it in scratch runs of
the shifter alone: every pull-down still fought a pull-up, latch_a reached at
most 1.2 V at ss_hot, the rise edge stayed near 300 ps there, and the skew
moved from 0 ps at tt to -67 ps at ss_hot. A thick pfet gives only about
90 uA per um at ss_hot, so any node that must first be wrested from one is
slow. The shifter now drives each output edge with its own pulse. A cascoded
stack pulls a gate node low, one output device switches, and the new output
level ends the pulse, so nothing fights. The ``level_shifter`` bench gives
edges of 135 ps (rise) and 83 ps (fall) at tt and 194 ps and 116 ps at
ss_hot, and a skew of -13.2 to +10.3 ps over the five corners.

Level shifter output held high as vdd sagged
--------------------------------------------

Below about 1.45 V of vdd, with vdrv still up, the first cut's cascodes (gates
at vdd) stopped pulling and its cross-coupled loads kept whatever state they
had, so the output could stay high. The new shifter has a small state latch
whose latch_a is pulled to vdrv by a 90 kohm res_high_po once neither side can
pull, and latch_a then holds out low through Mhold_down. In the
``level_shifter`` bench the output is below 0.1 mV 19 ns after vdd is lost at
every corner. With vdd ramped to zero under a running clock, the output last
rises at vdd 1.08 V at tt (0.99 V to 1.26 V over the corners) and ends low.

Level shifter widened the receiver's pulses
-------------------------------------------

Fed by the receiver, the first cut widened the pulse by about 90 ps at ss_hot
(whole ``signoff run``) and by 66 ps in a scratch run at ss_hot that fed one
shifter from the receiver and one from kit inverters. Its rise was started by
pull_a, gated directly by in, which responds near the nfet threshold, while its
fall was started by an inverter that switches near vdd/2. Its delay therefore
depended on the input slope. The bench's inv_2 behind 500 ohm gave a 263 ps
rising edge against 111 ps falling at ss_hot, and the skew had been balanced
on that input. The receiver's faster rising edge took 41 ps off the rise
delay. Both edges of the new shifter start from one input inverter, and the
bench drives it with inv_4, which is close to the receiver's output stage.
Through the receiver the shifter now moves the duty by 1.5 points at tt and by
0.2 to 2.1 points at the other corners (``shifted_duty_pct`` against
``duty_pct`` in ``receiver_duty``).

Pulse node shared its charge with the stack
-------------------------------------------

In the first arrangement of the pulsed shifter, the switch that ends each
pulse sat at the top of its stack, next to rise_b. When it closed again, half
a period later, rise_b shared its charge with the stack that the pulse had
discharged and fell to between 1.8 V and 2.5 V, so Mout_up stayed partly on
and the output low level rose to 0.32 V (scratch run at ff_hot). The switch
is now at the foot of the stack. The stack then recharges while the reset
pfet is holding rise_b, and only the foot node is discharged when the switch
closes.

Pulsed shifter output floated past the rails
--------------------------------------------

With 1 um keepers the output sat about 0.14 V above vdrv and 0.1 V below
ground between pulses at tt (``level_shifter`` bench, means over the middle of
each half period). Once a pulse ends, rise_b or fall returns through the
gate-drain capacitance of Mout_up or Mout_down and pushes the output past the
rail. The keepers are now 2 um, and the bench reports the lowest value of the
high half and the highest value of the low half, 3.333 V and -0.015 V at tt.

Level shifter leaked through an input pfet
------------------------------------------

The 12.5 um pfet_01v8 of the second input inverter, off in power-down, leaked
2.8 uA at ff_hot (scratch run of the shifter held in power-down). Both input
pfets are now pfet_01v8_hvt, and the shifter's leakage at ff_hot is 0.010 uA.
The first inverter's pfet is only hvt so that each edge path holds one hvt
rising edge and the skew tracks over the corners.

Receiver's last pulse set by where its input froze
--------------------------------------------------

When the carrier stops, sense keeps the level it had under the carrier and
relaxes to the trip point with the loop's time constant, about 0.4 ns. Under
the carrier that level sat 14 mV to 56 mV below the trip point (tt to ss_cold,
scratch runs of the receiver alone), because amp rises more slowly than it
falls. The first cut's squarer tripped 60 mV to 80 mV above the bias point, so
amp stayed above it until sense had crept to within a few millivolts of the
trip point. The last pulse lasted about 0.7 ns at tt and 1.5 ns to 1.9 ns at
ss_cold in those runs. A pull-up on sense that lifted its level under the
carrier above the trip point helped only at about +75 mV, which cost 6 points
of duty. We turned the offset round instead. The squarer now trips 90 mV to
160 mV below the bias point and one more inverter keeps out low at rest, so a
sense that freezes below the trip point leaves out low, and the last pulse is
the last ordinary half cycle. The bias nfet went from 16 um to 8 um, which puts
the trip point above vdd/2 and keeps sense 29 mV to 45 mV below it under the
carrier at every corner. ``carrier_loss`` at ss_cold and 2.0 V now gives a
last pulse of 0.573 ns against 0.573 ns before it and a peak drain voltage of
3.77 V (5.94 V in the first cut).

Driver narrowing left a runt at ss_hot
--------------------------------------

With the new receiver and shifter the driver's input carries a duty of about
52 % at ss_hot, where the first cut delivered about 59 %. The driver's first
carrier gate narrows the pulse by a fixed delay, about 300 ps at ss_hot
(in_late behind in_sharp), so the two overlap for only about 200 ps, gated_b
falls to 0.38 V instead of ground, and no pulse reaches the switch. ``pa``
gives an on-time of 0 % and -53.7 dBm at ss_hot, against 38.3 % to 44.8 %
and 14.5 dBm to 17.6 dBm at the other four corners (schematic). The fixed
narrowing was set against the first cut's widened pulses. It went with the
on-time loop: the driver now ends each on-phase with a timer whose current the
loop sets, so no fixed delay has to fit the input's duty.

Whole-chain runs five times slower with the extracted core
-----------------------------------------------------------

Magic extracts each finger of the core as its own transistor: 100 switch
fingers and 66 in the last stage, against two instances with ``nf`` and ``m``
in the schematic. With them and the on-time loop, one ``pa`` run took about
300 s at ss_hot (``signoff sim signoff/inswing.toml pa --corner ss_hot``),
against about 40 s for the first cut, and the CI run that first simulated the
extracted core took 54 minutes. Fingers with the same model, sizes, gate,
bulk and channel nets are one device with ``m`` fingers, and with no
resistance extracted they are exactly in parallel. ``layout/merge_parallel.py``
writes Magic's extraction (``signoff extract``) with each such group merged
into one instance, 166 transistors into 6, and the MIM and the wiring
capacitors unchanged; ``signoff/inswing.toml`` simulates that netlist through
``extracted``, and ``signoff/inswing_core.toml`` keeps Magic's own. A ``pa``
run at tt then took 150 s. The explicit 20 ps step limit of ``pa``, ``band``,
``core`` and ``on_time_mismatch`` (the others had one already) took it to
145 s under load; the figures moved by at most 0.003 dB, 0.01 point of
efficiency, 0.06 point of on-time and 2 mV of peak (``doc/recorded_runs.rst``).

On-time loop railed at ss_hot in its own bench
----------------------------------------------

``on_time_loop`` first drove the driver from an ideal carrier of 50 % duty
with 150 ps edges. At ss_hot the chain from the driver's input to the switch
gate shortens a pulse by about 70 ps, where at tt it lengthens one by about
80 ps, so even with the timer at its longest the on-time stayed at 33 %, the
windup guard held the integrator down, and the printed phase margin (161
degrees) described a loop that was not regulating (scratch runs at tt and
ss_hot with the loop's nodes saved). Through the receiver and shifter the
driver's input carries about 52 % at ss_hot, and ``pa`` holds 39.2 % there
with the timer ending each pulse. The bench now drives the whole chain from
the 0 dBm carrier, as ``pa`` does, and steps the loop's reference from there.

Output power at ss_hot under the on-time loop
---------------------------------------------

With the loop holding 40.0 % at tt, ``pa`` at ss_hot holds 39.2 % and gives
12.78 dBm, 0.22 dB under the 13 dBm row (merged extracted core, schematic
blocks, ``signoff sim signoff/inswing.toml pa --corner ss_hot``); drain
efficiency is 54 % and the switch closes at 1.20 VDD. The core alone gave
13.06 dBm at 39.9 % and 13.67 dBm at 44.3 % (an earlier note), so output power
at ss_hot rises about 0.14 dB for each point of on-time, and the 1.0 V gate
spends 283 ps above 2 V at ss_hot against 345 ps at tt (gate rise 200 ps
against 169 ps, 10 to 90 %). Three attempts, each a scratch run of ``pa`` at
the named corners with the same core:

1. Stretch the driver's carrier by two inverters and a nand so that the timer,
   not the carrier, ends each on-phase. A 400 ps stretch left the ramp no low
   phase to clear in, and the switch stopped at tt (0 % on-time). At about
   170 ps (tt) and 230 ps (ss_hot), with a longer floor (XMDF 8 um), a faster
   ramp clear and a buffered timer output, ss_hot gave 13.00 dBm at 39.7 %,
   but the buffered timer re-armed after the carrier's rising edge at tt, so
   the loop railed there at 57.5 %. A re-arm pfet on the timer output in
   place of the buffers stopped the switch at ss_hot (the limit's node stayed
   low) and left tt at 58.3 %. Undone.
2. A faster slicer in the loop (both inverters three times wider, the second
   one balanced) to cut its pull-up delay at ss_hot: the on-time fell to
   29.6 % (ss_hot) to 35.0 % (ff_cold), and the spread between corners grew
   from 0.8 to 5.4 points. Undone.
3. A stronger taper into the core (the last two driver stages 1.5 times
   wider) for sharper gate edges: 12.79 dBm at 38.8 % at ss_hot, tt 15.18 dBm
   at 40.0 %, and 6 mW more driver power at tt. Undone.

Raising the loop's target instead would need about 41 % at ss_hot for 13.1
dBm, which with the loop's spread puts tt and ff_hot at or over the 42 % of
``on_time``. The fix was in the power stage: the note below on the drawn drain
wiring raises the total shunt capacitance to 6 pF with a new ladder, and
``pa`` at ss_hot then gave 13.17 dBm at 38.9 % (tt 15.62 dBm, 61.8 %, 39.9 %,
switch closing at 1.13 VDD with a slope of -0.012; scratch runs of ``pa`` on
the merged extracted core).

Network set for the estimated drain wiring
------------------------------------------

The 5 pF total assumed 150 fF of drain wiring. The drawn core has 431 fF from
drain to vss and 55 fF from drain to gate, so the drain carried about 5.34 pF
against a ladder synthesised for 5 pF, which is one reason the switch closed
at 1.19 VDD at tt against the design set's 1.16. Since output power at a fixed
design set scales with the total shunt capacitance, and ss_hot had 0.22 dB
too little, the total was raised to 6 pF: the MIM is now 50.4 um square
(5.1 pF) and the ladder comes from ``python sizing/operating_point.py
--capacitance 6e-12 --ron 1.85`` (23.4 ohm and 13.5 ohm of reactance, 18.1 dBm
predicted at 1.8 V against 17.5 dBm, peak 2.14 VDD against 2.17 VDD).
Magic then gives 459 fF from drain to vss.

On-time limit close to the longest normal pulses at ff_cold
-----------------------------------------------------------

``band`` now prints the highest voltage of the limit's output over the last 20
cycles. With the discharge device at 1.1 um it reached 1.99 V of 3.6 V at
860 MHz at ff_cold (``signoff sim signoff/inswing.toml band --corner
ff_cold``): the one-shot was close to ending the longest normal pulses, where
it must stay idle. At 0.9 um it reaches 1.26 V, output power at 860 MHz moved
from 17.438 to 17.445 dBm, and the carrier-loss, vdd-ramp and reset peaks at
ff_hot and ff_cold stayed within 2 mV. The timer that the loop sets ends a
stuck carrier's pulse at every corner (``limit_time`` in the recorded runs),
so the one-shot stands behind it, and its own set time was not measured.

CI over 30 minutes with the loop and the extracted core
-------------------------------------------------------

The first fresh-clone CI run with the merged extraction, the whole-chain
``on_time_loop`` and the split wake-up took 33.5 minutes on 8 cores (237
minutes of CPU): the rows 29.5 minutes, the planted fault 2.4 minutes, then
the core's configuration. The mismatch run (30 samples of ``on_time_mismatch``
at a 4 ps step) took 38 minutes of CPU, and the two wake-up benches 65. The
mismatch run now takes its on-time from crossings with a 20 ps step limit,
``wakeup`` has a seven-clock packet, ``wakeup_peak`` ends 70 ns after the
withdrawal, the project's rows are ordered with the longest runs first, and
``make signoff`` runs the two configurations side by side: the next run took
33.3 minutes (251 minutes of CPU). A second round cut ``on_time_mismatch`` to
100 ns, ``reset_in_packet`` to 290 ns, ``sequencer_timing`` to 0.8 us and
``wakeup_peak`` to 45 ns after the withdrawal; shortening ``vdd_loss`` moved
its gate figure and was undone. Each change was shown to give the same judged
figure (``doc/recorded_runs.rst``); the README gives the time of the run
after them.

That run took 34.5 minutes (257 minutes of CPU), and the next, on the same
benches with only descriptions changed, 27.7 minutes (206 minutes of CPU): the
time on this machine moves by several minutes with its load, so the margin
under 30 minutes is small. What would widen it is less simulation: fewer
devices in the whole-chain benches (the on-time loop and the receiver hold
105 of the 216 transistors), or the wake-up, wake-up-peak and reset runs,
which all spend their first 190 ns bringing the amplifier up through the
sequencer, sharing one run.

CI at 47 minutes with the model and the sequencer's flow
--------------------------------------------------------

The first fresh-clone CI run with the ``model`` bench (a whole chain a corner)
and the sequencer's three benches took 47.3 minutes on 8 cores (319 minutes
of CPU). The new benches account for about 20 minutes of that CPU. The rest
is the machine's speed, which moved: benches that did not change took 1.3 to
2 times as long a run as in a whole ``signoff run`` made here two hours
earlier on the same circuits (``vdd_loss`` 326 s against 202 s,
``on_time_loop`` 360 s against 274 s, ``on_time_mismatch`` 57 s against 27 s
a sample), and ``pa`` took 222 s a run against 110 s alone. Some of the work
could be cut, though. Any XSPICE A-device in a
deck makes ngspice tighten trtol from its default of 7 to 1, so the three
benches with the sequencer in Icarus (``wakeup``, ``wakeup_peak``,
``reset_in_packet``) took twice the time points of ``pa`` for the same
circuit: a scratch copy of ``wakeup`` with plain sources for the enables took
73 s where the cosimulation took 150 s, and the plain one with a single idle
adc_bridge added took 183 s. Those decks now set ``xtrtol=7`` under ``pa``'s
20 ps step limit, and their figures moved by at most 6 mV of peak and
0.004 dB of power, with the settling times unchanged (``doc/recorded_runs.rst``).
In ``sequencer_timing`` the same change saved only 8 % of the time points
and moved its edges by up to 40 ps, so it was undone. ``receiver_start``
now ends as the shifter turns off, which halves it with the same figures.
The next fresh-clone run, with both changes, took 45.1 minutes (310 minutes
of CPU) and gave the same figures to every printed digit, and the one after
it, with only documents and the datasheet table's script changed, 38.0 minutes (269 minutes of CPU). CI stays
over its 30-minute aim, listed as ``ci_time`` in ``signoff/pending``.

Model high by half a decibel with a linear switch and a trapezoid gate
-----------------------------------------------------------------------

The first model took the switch as a conductance that followed the gate, from
its on-resistance at 0.1 V against gate voltage, and the gate as a trapezoid
with the measured 10 to 90 % edges. It gave 16.09 dBm at tt against 15.62 dBm
from the whole chain (0.48 dB) and 13.68 dBm against 13.17 dBm at ss_hot
(0.51 dB), with drain supply power 9 % high (first cut of ``signoff sim
signoff/inswing.toml model`` at each corner). Over one period the model's
drain fell faster than the transistors' at closing, where the switch meets
about 2 V with its gate only part way up and is in saturation, not in triode.
The model now takes the switch as its measured drain current against gate and
drain voltage (a dc sweep of both) and solves the period by Newton's method on
the drain waveform. With the trapezoid that gave 15.32 dBm at tt, 0.30 dB low.
Fed with the whole chain's own gate waveform it gave 15.54 dBm, so the rest
came from the trapezoid: the real gate rises fast to about 2.5 V and slowly
after it. The model now uses the gate's measured waveform over one period.

Gate block run with the loop free did not settle at ss_hot
----------------------------------------------------------

The first gate block run drove the driver, clamp and core from a square
carrier for 30 cycles with the on-time loop free, and brought the measured
on-time to the loop's balance by the slicer's error. At tt the loop had nearly
settled and this gave 40.4 % against 40.0 % in ``pa``. At ss_hot the on-time
still swung from 14 % to 51 % between cycles, and with the last cycles'
waveform the model gave 12.12 dBm against 13.17 dBm (1.05 dB, over the
0.8 dB of ``model_agreement``). The run now holds the loop's control node with
a source instead: a coarse run steps it over five levels and interpolates the
level at which the slicer's average meets the reference, and a final run holds
that level until the vdrv rail's ring on its bond wire and decoupling has died
away. The model then gave 15.54 dBm at tt and 13.29 dBm at ss_hot (0.08 dB and
0.12 dB from the chain).

At ss_cold the balance lay below those first levels (0.25 to 0.45 of vdrv):
the on-time there stays long until the control falls towards 0.5 V, and a
straight line through the two lowest levels put the on-time at 38.6 % against
39.7 % in ``pa``, 0.28 dB of error (``make model-sweep``, first run). With the
levels widened to 0.1 to 0.5 of vdrv and one repeat of the final run, ss_hot
moved the other way: the coarse levels, held two cycles each, had not settled,
the final run stood at a 56 % on-time with 17 points of error, and the
first-order correction gave 41.0 % against 39.2 % (0.26 dB). The final runs
now go on by the secant through the last two, up to four runs of ten cycles,
until the loop's error is under half a point of vdrv, and only then is the
small rest corrected. The five corners then agree within 0.07 dB (README).

On-time loop short and under-damped at ss_hot with low passives
---------------------------------------------------------------

At the crossing ss_hot with low resistors and capacitors the loop held 37.6 %
with 56.7 degrees of phase margin (``signoff sim records/crossings.toml
on_time_loop --corner ss_hot_low_passives``, the driver as it was then). Two
things went wrong there. The windup guard's gate (``quiet_cut``) is pulled
down by each cut and recovers through a res_high_po and a MIM. With both low it
recovers fast enough to rest near 1 V between the 60 to 70 ps cuts, where the
guard nfet is half on and bleeds the integrator, so the loop settled 39 mV
under its reference. With ``quiet_cut`` held at 0 V in a scratch run the
on-time came back to 39.7 %. Second, the integrator's zero sits on the
average's pole, and both move together with the passives, so the loop is an
integrator whose crossover follows the 20 kohm degeneration and the integrator
MIM. From high to low passives that is 1.7 times higher (19 to 33 MHz), where
the control node's pole and the sampling take about 31 degrees. A scratch run
with 143 fF added on the average and 203 fF on the integrator, which puts both
time constants back at their ss_hot values, gave 80.8 degrees.

The same runs showed that at ss_cold the loop did not regulate: the control
sat near 0.4 V, where the mirror's output nfet (W=4 L=2.5) leaves saturation,
the loop gain was flat at 1.7 dB, and the 130.9 degrees printed there came
from an unsettled loop. Three attempts, each run with ``signoff sim`` on the
merged extracted core:

1. The guard's gate through a two-inverter buffer with its threshold near
   vdrv/2, on the loop's switched supply, and the integrator MIM 1.5 times
   larger with the zero resistor cut to keep the zero in place. The crossing
   gave 65.0 degrees and 39.8 %, ss_hot 73.8 degrees and tt 85.2, but ss_cold
   printed -31.4 degrees: from the 32 % start tap, far above its balance, the
   slower integrator was still creeping down when the bench recorded.
   Undone.
2. As 1, with the start tap moved from 32 % to 12 % of vdrv (under the
   balance at every corner, as the tap was meant to be) and the mirror at
   W=6 L=1.5, which keeps it saturated with the control near 0.3 V. The
   crossing gave 65.2 degrees and 39.5 %, and every corner 80.9 to 108.8
   degrees, but the hot and fast corners now rise from the tap and were still
   12 to 25 mV from their reference when the bench started recording at
   110 ns, so those margins were read from a moving loop.
3. As 2, with the bench's step moved from 115 ns to 165 ns, and the driver's
   cut timed from the nand3's own carrier (next note). This is the design
   now: the crossing gives 62.6 degrees and 39.2 %, and tt, ss_hot, ss_cold,
   ff_hot and ff_cold 85.0, 66.9, 87.0, 80.1 and 83.8 degrees. The bench now
   prints the average's drift over the 20 ns before the step.

``wakeup`` with attempt 2 settled in 153.0 ns at tt (was 138.8), 157.4 ns at
ss_hot (was 163.9) and 169.4 ns at ff_cold (was 154.1), because the loop now
starts short; the first pulses are shorter too, and ``wakeup_peak`` at 2.0 V
fell to 3.68 V at ss_cold (was 3.95) and 4.05 V at ff_cold (was 4.08).

On-phase held short at 960 MHz at ss_hot
----------------------------------------

``band`` at ss_hot gave 11.18 dBm at 960 MHz, 2 dB under 915 MHz, with the
switch on for 30.3 % (recorded runs). A scratch copy of ``pa`` at 960 MHz
with the driver's nodes saved showed the windup guard at work. The cut
detector took the carrier from ``in_b``, which at ss_hot falls about 150 ps
before ``in_sharp``, the nand3's own input. An on-phase that the timer ended
in the carrier's last 150 ps therefore raised only a runt on ``cut`` (1.42 V),
``quiet_cut`` sat at 1.49 V, and the guard held the control at 0.82 V, so the
timer ran out 260 ps before the carrier fell. Its output stage (a 2 um pfet
into about 25 um of gate) then took some 400 ps to end the on-phase, the
nand3's output only fell to 0.43 V, and the switch gate peaked at 2.28 V of
3.0 V. Three attempts, each a scratch run of ``pa`` at 960 MHz at ss_hot
(``pa`` with its frequency parameter changed) and of ``pa`` at tt:

1. A two-inverter buffer on the timer's output, for a sharp end of the
   on-phase. It adds about 280 ps at ss_hot, so even with the control at
   0 V the shortest on-phase was too long: 62.7 % at 960 MHz at ss_hot
   (15.50 dBm at 43.5 %) and 49.4 % at tt, with 146.9 mW of supply at tt.
   Undone.
2. The cut detector's carrier taken from ``in_sharp`` through one more
   inverter, so that the cut follows the carrier that the nand3 sees. 960 MHz
   at ss_hot gave 13.04 dBm at 39.2 %, with ``cut`` reaching 3.11 V and the
   gate 2.73 V, and tt was unchanged (15.62 dBm at 40.0 %). But with the guard
   no longer half on, the loop at ss_hot had 51.2 degrees of phase margin
   (``on_time_loop``), against 62.9 before. Not kept alone.
3. Attempt 2 with less loop gain. Two variants on the old loop were tried:
   the integrator's resistor at 0.7 times with its MIM doubled (13.01 dBm at
   960 MHz, 73.3 degrees at ss_hot but unsettled at the step), and the
   transconductor's tail halved with its degeneration doubled (13.02 dBm,
   63.6 degrees at ss_hot, but -25.7 degrees at ss_cold, where the loop was
   47 mV from its reference at the step). Neither was kept. Attempt 2 with
   the on-time loop of the note above, whose integrator is 1.5 times slower,
   whose guard acts fully or not at all and whose start tap sits under every
   balance, is the design now: ``band`` at ss_hot gives 13.34, 13.14 and
   13.02 dBm at 860, 915 and 960 MHz (``signoff sim signoff/inswing.toml band
   --corner ss_hot``), and the loop has 66.9 degrees at ss_hot.

CI at 32 minutes with a looser Newton tolerance
-----------------------------------------------

An accounting run of ``pa`` showed where the time of a whole-chain run goes:
three quarters in the device loads, at 3.6 Newton iterations a time point and
122 time points a carrier cycle. The kit's thick-oxide devices carry five
internal nodes each, so the chain solves 1,353 equations. KLU in place of
Sparse gave nothing, and a looser step limit gave nothing either, because
the trapezoidal error control, not the limit, sets the step. reltol 2e-3
took a third of the iterations away. The whole-chain benches and
``powerdown`` now set it, and at tt their figures moved by at most 0.01 dB,
0.01 point of on-time and 3 mV, and the power-down current by 0.4 % (recorded
runs). ``on_time_loop`` keeps
ngspice's default, because there the phase margin moved by 1 to 2 degrees.
``core`` got the 20 ps step limit that had been undone while it measured the
on-time by a time average, and ``make signoff`` runs ten jobs, so each
planted fault reruns its five corners in one wave.

The fresh-clone run with these changes and the new on-time loop took 32.3
minutes (212 minutes of CPU), against 38.0 and 45.1 minutes (269 and 310)
before. The loop now starts from a lower tap, and ``on_time_loop`` steps at
165 ns instead of 115 ns to let it settle, which costs a fifth more in that
bench. The wake-up benches then had their reset released ahead of the first
clock edge, which takes 31.25 ns of idle chain off each run with the same
figures at tt, and a 1 ns step limit in ``powerdown`` was tried and undone
(recorded runs). The next fresh-clone run took 34.4 minutes (242 minutes of
CPU), with two scratch simulations of the 960 MHz attempts beside it for
its first quarter of an hour, and the run after it, on a quiet machine with
only documents and the model sweep's outputs changed, 31.6 minutes (232
minutes of CPU) with the same figures. What is left to cut without moving a judged
figure (a looser step in ``level_shifter``, xtrtol in ``sequencer_timing``)
is a few percent of the CPU, under the machine's own spread from run to run.
CI stayed over its 30-minute aim, listed as ``ci_time`` in
``signoff/pending``. The fresh-clone run after that, on the same circuits and
benches on another 8-core machine with nothing else running, took 25.9
minutes (195.6 minutes of CPU) with the same figures, and the one after it
22.8 minutes (172.2), so ``ci_time`` was removed. A full machine makes every
run slower than alone (a whole-chain run took up to twice its own CPU time
with eight copies side by side), so the CPU minutes of CI move with the
machine as much as with the benches; the README gives them bench by bench.

Loop's phase margin moved with the carrier's shape at ss_hot
-------------------------------------------------------------

To take CPU out of CI, the loop's phase margin was tried on the driver, clamp
and core alone, fed from a vdrv-level pulse, which runs more than twice as
fast as the whole chain. At ss_hot it gave 60.9 degrees against the whole
chain's 66.9, and a pulse high for 54.7 % of the period, as the chain's
carrier is at half of vdrv there, gave 51.2 degrees
(``doc/recorded_runs.rst``). The loop's balance (its control settles at
0.99 V in the chain and 0.89 V from the 50 % pulse) and with it the loop's
gain depend on the carrier's shape at the driver's input, so the margin at
ss_hot rests on the edges and duty that the receiver and level shifter
deliver. ``on_time_loop`` keeps the whole chain.
No run yet covers the margin with the receiver's duty moved by mismatch at
ss_hot, so the work that removes the loop's error at ss_hot must show the
margin over the carrier shapes that the receiver and shifter can give.


Driver supply over its 45 mW budget
-----------------------------------

The driver supply was 63.9 mW at tt against 36.3 mW of output (``pa``,
extracted core), and the plan budgets at most 45 mW. The split by stage
(``driver_split``, schematic core, 58.9 mW) puts 26.4 mW in the core's last
stage, of which about 18 mW charge the switch gate, 16.1 mW in the driver's
output stage, which charges the last stage's 734 um of gate, and 6.2 mW in the
stage before. With no overlap current at all, the switch gate, its drawn
wiring, the last stage's own input and junctions and the carrier logic still
come to about 51 mW, so the budget needs a smaller last stage as well as less
overlap current, and a smaller last stage means slower gate edges, which cost
0.003 to 0.004 dB a picosecond at ss_hot, where ``output_power`` had 0.14 dB
in hand.

The core now takes its pfets' and nfets' inputs apart (``in_p``, ``in_n``) so
that a driver can turn one side off before the other turns on. Eleven cuts
were run on the schematic (``signoff sim signoff/inswing.toml pa --corner tt
--schematic``, and the same at ss_hot; attempts 2 to 6 through a scratch copy
of ``pa`` that also prints the gate edges). The baseline is the single output
stage, 58.9 mW, 15.83 dBm at tt and 13.49 dBm at ss_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - Cut
     - Last stage (XMP/XMN um)
     - Drive of in_p and in_n
     - Driver mW, tt
     - dBm, tt
     - dBm, ss_hot
     - PAE %, tt
   * - 1
     - 440/160
     - each output stage gated by the other's output
     - no gate pulses
     -
     -
     -
   * - 2
     - 440/160
     - two skewed chains, small
     - 48.6
     - 15.66
     - 11.87
     - 33.1
   * - 3
     - 440/160
     - two skewed chains
     - 54.4
     - 15.72
     - 13.28
     - 31.7
   * - 4
     - 480/176
     - two skewed chains
     - 53.1
     - 15.78
     - 13.07
     - 32.4
   * - 5
     - 550/184
     - two skewed chains
     - 58.8
     - 15.82
     - 13.41
     - 31.0
   * - 6
     - 500/168
     - as 5, smaller output stages
     - 41.2 at ss_hot
     -
     - 13.33
     -
   * - 7
     - 550/184
     - as 5, stronger pull-up chain
     - 60.6
     - 15.84
     - 13.44
     - 30.6
   * - 8
     - 550/184
     - skewed by weak output devices
     - 31.6
     - 10.64
     -
     - 17.4
   * - 9
     - 550/184
     - skewed in the first inverter of each chain
     - 53.4
     - 15.76
     - 11.90
     - 32.3
   * - 10
     - 550/184
     - one shared inverter into two output stages, no skew
     - 61.4
     - 15.80
     - 13.43
     - 30.3
   * - 11
     - 550/184
     - as 10, the pfets turned on slowly and the nfets off fast
     - 56.9
     - 15.70
     - 13.26
     - 31.1

Every cut that turned a side on late, to stop the overlap current, also
shortened or slowed the pull-up at ss_hot, where the on-phase at the last
carrier gate (350 to 400 ps) is barely longer than the chain's own edges: the
gate topped out at 1.8 to 2.5 V in cut 2, and cut 9 lost 1.6 dB there with its
driver supply at ss_hot down to 33.8 mW, which points the same way. A slow turn-on edge costs
output power too (cut 11), because the class-E_VV switch closes at about
1.2 VDD, not at zero. In cuts 5 and 7 in_p still crossed vdrv less 1 V before
in_n was under 0.8 V, so those cuts did not break before making at all, and
splitting the output stage with no skew (cut 10) cost 2.5 mW more than the
single stage. The two inputs then move at slightly different times, which we
take to be the cause; it was not looked into further.

The driver keeps its single output stage, which drives both of the core's
inputs, and the core keeps its split inputs for a later driver. With the
redrawn core (less gate wiring, see below) ``pa`` gives 63.5 mW at tt and
13.16 dBm at ss_hot (the fresh-clone CI run named in the README). ``driver_supply`` (at most 45 mW at tt) is an own row and
stays in ``signoff/pending`` with these attempts, until a re-centred network
leaves room at ss_hot for slower gate edges.

On-time limit set by one device against a MIM
---------------------------------------------

The one-shot that ends a stuck pulse was a 0.9 um nfet discharging a 4x4 um
MIM while the carrier was high, so its set time followed the process and vdrv.
In a copy with the timer's output held high it ended stuck pulses at 592, 798
and 927 ps (ff_cold, tt, ss_cold), and the drain reached 5.55 V at ss_cold.

The limit is now its own cell, ``inswing_limit``: a copy of the timer's ramp,
charged from the loop's ``control`` (through a pfet half the size of the
timer's XMDC) and ``floor`` (as the timer's XMDF) into a 4.2x4.2 um MIM from
each rising edge of the driver's carrier, with the timer's own threshold
inverter. Its set time follows the on-phase that the loop asks for. Its
carrier inverter has a high threshold, because the driver's carrier takes
about 300 ps to fall, and with a mid-level threshold the ramp went on charging
and tripped after every normal pulse.

The plan chose a set time of 1.25 to 1.35 on-phases from estimated crossings
(the stuck-pulse length at which the drain reaches 5.0 V at 2.0 V). Measured
on the real driver, clamp, extracted core and network, the crossings are much
later and move with the process (``doc/recorded_runs.rst``, crossings of a
stuck pulse): 821 ps at ff_cold to 1484 ps at ss_hot. The limit's ramp also
starts about 290 ps after the timer's, at the carrier rather than the
carrier gate's input, and the pass stage adds about 100 ps, so to stay off
after normal pulses at 860 MHz at ff_cold its set time must be at least about
1.55 on-phases there. It comes to 1.5 to 2.8 on-phases (``limit``), 0.76 to
0.84 of the crossing at each corner (the limit timed at 860 MHz against the
crossings at 915 MHz), and every stuck pulse that it ends stays under 5.0 V. The control share is half the timer's so that control near vdrv
lengthens the limit less than the on-phase.

Found and not mended: with the loop's control forced to vdrv at ss_cold and
860 MHz (a scratch run that holds control by a source, made with the first
drawn core), the timer's own pulses reach 802 ps and the drain 5.00 V, and a
stuck pulse that the limit ends reaches 5.78 V. The loop's windup guard keeps control off that rail in every
bench, but no row covers a control node held there.

Drawn core's vss path under its current density
------------------------------------------------

In the first drawn core all the switch's and the last stage's source current
left through one side, about 9 um of met2 and 3 um of met1, against 33 mA
average at tt and 41 mA at ff_cold, which is at or over the kit's average
limit at 90 C before any derating to 125 C. The redrawn core takes vss up
from both buses through via2 and via3 arrays to a met4 plane over the switch,
which is its vss pin, widens each source strap past the diffusion, bridges
the two rows' drain planes across the channel near the drain bar where their
current has gathered, and sizes the last stage's strips, spines and the gate
trunk for the current each carries one way. ``layout/current_density.rst``
gives the budget section by section against the kit's limits scaled to 125 C.

The redraw also takes the last stage's drains up to a met4 spine across each
device only where the spine crosses them, in place of a met3 plane over the
devices and met2 along every drain strip. The gate's extracted wiring went
from 347 fF to 288 fF (``signoff extract signoff/inswing_core.toml
inswing_core``); most of what is left is the side-by-side strips of the last
stage and the switch's poly beside its source and drain strips, which scale
with the devices' width. The met4 vss plane over the drain planes adds drain
capacitance: Magic gives 577 fF from drain to vss against 459 fF, and the
model's block run 6.22 pF of drain capacitance at tt against 6.09 pF. In the
fresh-clone CI run the driver supply at tt was 63.5 mW against 63.9 mW, and
output power at ss_hot 13.16 dBm against 13.14 dBm (``pa``).

Shunt fault's top plate stopped at the drain bar
------------------------------------------------

The planted shunt fault doubles the MIM, and the layout script drew the MIM's
met4 top plate up to the drain bar only, so in the fault's copy about 355
via3 cuts on the larger capacitor had no met4 above them. The fault's run
judges only its row, so this DRC error in the copy was never seen. The top
plate is now drawn from the capacitor's own extent and joined to the drain
bar, and the patched copy was run once through DRC and LVS, clean
(``doc/recorded_runs.rst``).

Core bench driven through a fixed resistance
--------------------------------------------

The core's own bench drove its input through 65 ohm, commented as a 105/35 um
stage, while the driver's output stage is 240/80 um, and with the same
resistance at every corner. It now drives the core's two inputs together from
a copy of the driver's output stage with its wire load, fed by an ideal
vdrv-level pulse, so the drive follows the corner as in the whole amplifier.
