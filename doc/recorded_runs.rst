Recorded runs
=============

Runs that no row judges, each made once with ``signoff sim`` and recorded here
with the command that made it. Every figure below comes from the schematic of
the receiver, level shifter, driver, on-time loop and clamp, with the core
extracted (Magic's netlist with its parallel fingers merged, see the design
notes), unless the entry says otherwise. The runs of the design review that
became rows (``vdd_absent``, ``vdd_loss``, ``reset_in_packet``) run at every
corner in CI, and their figures are in the README.

Carrier lost and restored in a packet
-------------------------------------

``make records`` runs ``carrier_gap`` at tt: the whole chain from the 0 dBm
carrier, which stops at cycle 100 (109.3 ns) and comes back at cycle 146
(159.6 ns), with the loop settled before the gap. The loop freezes once its
carrier detector sees no pulse, so its control holds through the gap.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - loop control over the 20 cycles before the gap
     - 1.036 V
   * - loop control 1 ns before the carrier returns
     - 1.022 V (14 mV lower)
   * - switch on-time before the gap (20 cycles)
     - 39.8 %
   * - switch on-time over the first 10 cycles after the gap
     - 36.5 %
   * - switch on-time over the last 20 cycles (from 208 ns)
     - 39.7 %
   * - switch gate from 20 ns into the gap
     - 0.3 mV at most
   * - peak drain voltage over the run (1.8 V drain supply)
     - 3.50 V

The first cycles after the gap are shorter because the receiver restarts from
its quiet bias; the loop itself did not wind during the gap. This run was made
at tt only.

Driver supply by stage
----------------------

``make records`` runs ``driver_split`` at tt with ``--schematic``, because the
device currents are read by instance name, which only the schematic netlist
keeps; so the core here is its schematic with no wiring loads, and the total
is 5 mW under the 63.9 mW that ``pa`` gives with the extracted core. Each
figure is the pfet's average drain current over the last 20 cycles times vdrv.

.. list-table::
   :header-rows: 1

   * - Stage
     - mW at tt
   * - whole driver supply
     - 58.9
   * - core's last stage (charges the 1 mm switch's gate)
     - 26.4
   * - driver output stage into the core's input (XMFP)
     - 16.1
   * - the stage before it (XMEP1)
     - 6.2
   * - last carrier gate (XMG1P, XMG2P)
     - 2.7
   * - carrier inverter after the first gate (XMBP)
     - 1.5
   * - the rest: input inverters, timer, on-time loop, latches, limit
     - 6.0

No sizing change was made against this split in this round; the taper and the
core's last stage take 48.7 of the 58.9 mW.

Shortened and re-stepped transients
-----------------------------------

To keep CI under 30 minutes, some transients were shortened or given an
explicit 20 ps step limit. Each was run once in both forms at tt on the same
circuit (``signoff sim`` of the committed deck and of the one before it, as
scratch benches); ``pa`` on the circuit before the shunt moved to 6 pF, the
others on the committed one:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - ``pa``
     - 20 ps step limit (was the 4 ps print step)
     - 15.124 dBm, 62.06 %, on-time 40.01 %, peak 3.385 V
     - 15.121 dBm, 62.07 %, on-time 40.07 %, peak 3.383 V
   * - ``powerdown``
     - 0.7 us, averaged from 0.45 us (was 1 us from 0.5 us)
     - 0.2327 uA, gate 1.2 uV
     - 0.2317 uA, gate 1.2 uV
   * - ``wakeup``
     - ends 3 ns after the enable is withdrawn (was 102.5 ns later); the
       peak over shut-down moved to ``wakeup_peak``
     - 15.62 dBm, settled in 138.8 ns
     - 15.62 dBm, settled in 138.8 ns
   * - ``receiver_duty``
     - 10 ps step limit (was 2 ps)
     - 50.483 %, after the shifter 52.011 %
     - 50.459 %, after the shifter 51.974 %
   * - ``receiver_start``
     - 20 ps step limit, tried and undone
     - settled in 18.6 ns
     - settled in 33.9 ns: not the same figure, so the deck keeps its 5 ps
       step

RESULTS_B

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench once at six corners that
the specification's ranges allow but its five corners do not hold
(``records/crossings.toml``): slow and cold at high supply, fast and hot at
low supply, and passives against transistors (resistors and capacitors high
with ff, low with ss).

CROSSINGS
