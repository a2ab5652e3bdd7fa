inswing datasheet
=================

inswing is a class-E_VV power amplifier hard macro for the 860 to 960 MHz band
on SKY130. It takes a 0 dBm carrier, squares it, and drives a 1 mm
thick-oxide switch whose drain leaves the die through a bond wire into an
off-chip dc-feed inductor and a two-section LC ladder into 50 ohms. The switch
is on for 40 % of each period and closes when its drain has fallen to about
1.13 times the drain supply with a slope near zero, so the drain peaks near
1.9 times the drain supply rather than the 3.56 times of ideal class-E
(``pa`` at tt). An on-time loop holds the 40 % at every corner, and a small
sequencer on the chip's 32 MHz clock brings the amplifier out of power-down
in four steps one clock apart, so the wake-up time is set to the nanosecond.

Block diagram
-------------

.. code-block:: text

          core vdd 1.8 V                        driver vdrv 3.3 V                                   board
  rf_in --| |--[receiver]--[level shifter]--[driver, on-time loop, limit]--[core: last stage, switch, shunt]--drain--L_feed--vdrain
                                                     |  hold                    | gate               '--L1--+--L2--+--C_block--50 ohm
                                                     '----------[clamp]---------'                             C1     C2
  clk, enable, rst_n --[sequencer]-- receiver_on, shifter_on, driver_on, clamp_off (inside the macro), ready

The receiver is an AC-coupled inverter biased at its trip point through a
feedback resistor, followed by two squaring inverters. A pulsed level shifter
lifts the carrier from vdd to vdrv. The driver gates the carrier on whole
pulses, ends each on-phase with a timer whose current the on-time loop sets,
ends any pulse that runs long with a one-shot that follows the on-phase, and
tapers up to the core. The core is the drawn part: the last driver stage with
separate pfet and nfet inputs, the switch and a 5.1 pF MIM shunt. The clamp holds the switch gate low whenever the amplifier is not
running, also with vdd missing.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 30

   * - Pin
     - Type
     - Function
     - Connection
   * - rf_in
     - input
     - carrier, 0 dBm from 50 ohm, AC-coupled on chip
     - bond wire to the carrier source
   * - drain
     - output
     - switch drain
     - bond wire to the dc feed and the ladder
   * - clk
     - input
     - 32 MHz clock from the chip's own domain
     - core logic
   * - enable
     - input
     - raises the amplifier while high, synchronous to clk
     - core logic, launched from a flip-flop on clk
   * - rst_n
     - input
     - asynchronous reset of the sequencer, low active
     - core logic
   * - ready
     - output
     - high once the clamp has let go and the carrier reaches the switch
     - core logic
   * - vdd
     - supply
     - 1.8 V core supply (receiver, level shifter, sequencer)
     - bond wire, decoupled on chip by 22 pF to vss_rx
   * - vdrv
     - supply
     - 3.3 V driver supply (level shifter output, driver, clamp, core)
     - bond wire, decoupled on chip by 151 pF
   * - vss
     - ground
     - switch, driver and logic ground
     - four down-bonds
   * - vss_rx
     - ground
     - receiver ground, kept apart from the switch current
     - its own bond wire, returned with the carrier

The drain supply vdrain is off chip and reaches the switch only through the
dc-feed inductor.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - carrier frequency
     - 860 MHz
     - 915 MHz
     - 960 MHz
   * - carrier power from 50 ohm
     -
     - 0 dBm
     -
   * - core supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - driver supply vdrv
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - drain supply vdrain
     - 1.6 V
     - 1.8 V
     - 2.0 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - clk frequency
     -
     - 32 MHz
     -

The corners of sign-off pair the low supplies with the slow process, high
resistors and capacitors, and the high supplies with the fast process, low
resistors and capacitors, each at -40 C and 125 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vdrv
     - vdrain
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 3.3 V
     - 1.8 V
     - 27 C
   * - ss_hot
     - slow
     - 1.62 V
     - 3.0 V
     - 1.6 V
     - 125 C
   * - ss_cold
     - slow
     - 1.62 V
     - 3.0 V
     - 1.6 V
     - -40 C
   * - ff_hot
     - fast
     - 1.98 V
     - 3.6 V
     - 2.0 V
     - 125 C
   * - ff_cold
     - fast
     - 1.98 V
     - 3.6 V
     - 2.0 V
     - -40 C

Board network
-------------

Every figure below is taken with this network, with the inductors' loss as a
series resistance for a Q of 40 at 915 MHz. It was synthesised by
``sizing/operating_point.py --capacitance 6e-12 --ron 1.85`` so that the load
at the drain stays within 0.8 % of its 915 MHz value across the band.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Between
   * - bond wires
     - 1 nH each (0.25 nH for the four on vss)
     - each pad and the board
   * - dc feed L_feed
     - 13.01 nH
     - drain pad and vdrain
   * - L1
     - 4.553 nH
     - drain pad and the first shunt
   * - C1
     - 7.764 pF
     - to ground
   * - L2
     - 7.640 nH
     - first and second shunt
   * - C2
     - 3.483 pF
     - to ground
   * - C_block
     - 100 pF
     - second shunt and the 50 ohm load

Wake-up and power-down
----------------------

The amplifier is raised and lowered by the sequencer, one block a clock.
``enable`` must come from a flip-flop on the rising edge of ``clk`` in the
chip's own 32 MHz domain. The sequencer samples it on the next rising edge,
and each of its outputs then moves one clock after the one before.

.. list-table::
   :header-rows: 1

   * - Time after the edge that launches enable high
     - Event
   * - 31.25 ns
     - receiver_on: the receiver settles its bias
   * - 62.5 ns
     - shifter_on: the carrier reaches the level shifter
   * - 93.75 ns
     - driver_on: the carrier runs through the driver up to its last gate
   * - 125 ns
     - clamp_off and ready: the clamp lets go, and the carrier reaches the
       switch gate on a whole pulse
   * - 151.9 ns (tt), 172.7 ns (worst, ss_hot)
     - output within 0.5 dB of its final power (``wakeup_time``, at most 200 ns)

Power-down runs the same steps in reverse. On the first rising edge that
samples enable low, clamp_off and ready fall and the clamp takes the switch
gate, and driver_on, shifter_on and receiver_on follow one clock apart, so
the receiver, the last block, is off three clocks (93.75 ns) after that edge. The driver's carrier
gates start and stop the switch on whole pulses only, so neither edge of a
packet truncates a pulse, and the drain stays below its steady-state peak
(``wakeup_peak_drain_voltage``). An enable that falls part-way through a
wake-up walks back from the stage it has reached.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Value
     - Source
   * - enable and rst_n arrival after the rising clk edge
     - 0.2 ns to 6.25 ns
     - the flow's constraints, as from a kit flip-flop on clk
   * - setup slack of the routed sequencer, slow corner, 5 % derate
     - 5.57 ns
     - ``sequencer_flow``
   * - hold slack of the routed sequencer, fast corner, 5 % derate
     - 0.100 ns
     - ``sequencer_flow``
   * - clocks between the release of rst_n and enable launched high
     - at least 2 (launch on the third rising edge after release or later)
     - synchroniser, ``sequencer_bench``
   * - clk while powered down
     - may run; the sequencer gates its own register clock
     - ``powerdown``

rst_n clears the sequencer at once, with the clamp taking the switch gate
(``reset_in_packet_peak_drain_voltage``), and its release passes through two
flip-flops. An enable launched sooner than two clocks after release is not
lost if it stays high, but the sequence may start a clock late, and a
one-clock enable pulse on the first or second clock after release is ignored.
No output glitches or skips a stage in any of these cases (``sequencer_bench``).

Performance
-----------

Every figure in the table comes from the last CI run named in the README
(``signoff run`` of ``signoff/inswing.toml`` and ``signoff/inswing_core.toml``
in a fresh clone). The bench column names the run that made the figure, and
the netlist column says what it simulates. The core is the only drawn block.
Whole-chain benches simulate Magic's extraction of the core (capacitance
only, parallel fingers merged) with every other block as its schematic,
carrying junction areas and estimated wire loads. ``model`` rows come from
the Python model fed by block runs at the same corner, and the model's
agreement row compares it with the whole chain. Rows judged at 2.0 V of drain
supply were run there at every corner. Mismatch rows give the range over
their 30 samples at tt. A blank cell is a corner where the row is not judged.

.. include:: datasheet_results.rst

The headline figures at 915 MHz and 0 dBm of carrier are the following.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Worst corner
     - Typical (tt)
     - Source
   * - output power into 50 ohm
     - 13.16 dBm (ss_hot)
     - 15.60 dBm
     - ``pa``, extracted core
   * - drain efficiency
     - 53.3 % (ss_hot)
     - 61.4 %
     - ``pa``, extracted core
   * - total supply power (drain, driver, core)
     - (judged at tt)
     - 123.6 mW
     - ``pa``, extracted core
   * - power-down current, all supplies, clk running
     - 0.63 uA (ff_hot)
     - 0.23 uA
     - ``powerdown``
   * - enable edge to output within 0.5 dB
     - 173.8 ns (ss_hot)
     - 149.7 ns
     - ``wakeup``, sequencer RTL in the loop
   * - peak drain voltage at 2.0 V drain supply
     - 4.05 V (ff_cold)
     - 3.74 V
     - ``pa`` at vdrain 2.0 V

Curves
------

The curves are the model's, from ``make model-sweep`` (recorded in
``doc/recorded_runs.rst``), with transistor points from the same run on
them: each corner's whole chain at 915 MHz, and ``band`` at tt, made on the
committed circuits. Each corner's curve uses that corner's own block runs. Between the cold and hot corners of
one process the model takes every block figure as linear in temperature, so
the temperature curves are exact at their ends only, and tt has a point, not
a curve.

.. figure:: model_curves.png

   Output power and drain efficiency against frequency, drain supply and
   temperature (model lines, transistor points, extracted core).

The model's drain and gate waveforms over one period at tt lie on those of
the whole chain:

.. figure:: model_waveforms.png

   Drain and gate voltage over one period at tt, 915 MHz, 1.8 V (model and
   whole chain with the extracted core).

Output power falls by 10 dB when the drain supply is lowered to about 0.5 V,
and the model puts the drain efficiency there about a point above its
full-power value (``backoff_efficiency``), because the switch works deep in
triode and the network is linear.

The drawn core (last driver stage with separate pfet and nfet inputs, switch
in two rows of fingers under a met4 vss plane, MIM shunt below) is 7207.7 um²,
with its straps sized against the kit's current-density limits scaled to 125 C
(``layout/current_density.rst``):

.. figure:: inswing_core_layout.png

   Layout of ``inswing_core`` (``make layout-png``).

What was not run or not met
---------------------------

- The stretch row for power-added efficiency is missed at tt, and the
  project's row for the driver supply (at most 45 mW at tt) is open with
  63.3 mW: the driver takes about half of the supply, and eleven sizing
  attempts saved none of it without losing output power at ss_hot (design
  notes).
- Output power off 915 MHz is judged at tt only. ss_hot was run once over
  the band, giving 13.34, 13.14 and 13.02 dBm at 860, 915 and 960 MHz; the
  other corners were last run over the band before the on-time loop changed.
- The on-time loop at the six crossings of the ranges is a recorded run, not
  CI. It meets 60 degrees and 38 % at each, with 62.6 degrees at ss_hot with
  low resistors and capacitors; at the three high-passives crossings its
  average was still drifting by 9 to 17 mV when the step came.
- Harmonics and spurious output were not measured, and no row judges them.
  The ladder is synthesised to load the second harmonic capacitively.
- Only the core is drawn. The other blocks are schematics with estimated
  wire loads, and their layout, the pads and the ESD are not part of the
  macro as built.
- Mismatch was run only for the receiver's duty and the switch on-time, with
  30 samples each at tt.
- The on-time limit is timed on its own by the ``limit`` bench at 860 MHz
  and 2.0 V at every corner, with the timer's output held high from just
  before the carrier sticks. With the loop's control forced to vdrv (no bench
  holds it there) a stuck pulse at ss_cold rings the drain to 5.78 V.
- The sequencer's flow times the kit's nearest Liberty corners (ss at 100 C
  and 1.60 V, ff at -40 C and 1.95 V), since the kit has none at 125 C and
  1.98 V.
- The model leaves out the return of the driver's current through the vdrv
  decoupling, and takes the drain capacitance as its charge at the peak
  swing over the peak.
