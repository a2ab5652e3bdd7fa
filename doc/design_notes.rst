Design notes
============

Each entry is a failure met while designing inswing, with its cause and the fix.
Figures name the run that gave them, and all come from the schematic, because
no block is drawn yet.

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
moves no element by more than 0.7 %, so the ladder was kept.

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
