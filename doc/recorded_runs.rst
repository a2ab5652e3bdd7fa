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
(159.6 ns), with the loop settled before the gap; it was made with the on-time
limit's discharge device at 1.1 um, before it became 0.9 um (the limit is idle
at tt). The loop freezes once its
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
is about 4 mW under the 63.3 mW that ``pa`` gives with the extracted core.
Each figure is the pfet's average drain current over the last 20 cycles times
vdrv. The run before the on-time limit became its own cell gave the same split
to 0.1 mW (58.9 mW in all, with the limit in the rest).

.. list-table::
   :header-rows: 1

   * - Stage
     - mW at tt
   * - whole driver supply
     - 59.0
   * - core's last stage (charges the 1 mm switch's gate)
     - 26.4
   * - driver output stage into the core's inputs (XMFP)
     - 16.1
   * - the stage before it (XMEP1)
     - 6.2
   * - last carrier gate (XMG1P, XMG2P)
     - 2.7
   * - carrier inverter after the first gate (XMBP)
     - 1.5
   * - the rest: input inverters, timer, on-time loop, latches, limit
     - 6.1

The sizing attempts against this split are in the design notes (driver supply
over its 45 mW budget).

``make records`` also runs ``pa`` at tt with the drain supply at 0.54 V, 10 dB
of output power down (``signoff sim signoff/inswing.toml pa --corner tt --at
vdrain=0.54``, extracted core): 5.89 dBm, drain efficiency 62.8 %, PAE 4.2 %,
driver supply 62.2 mW, drain supply 6.2 mW. Before the core was redrawn it gave
62.8 mW, PAE 4.1 % and drain efficiency 63.2 %. The driver's supply does not
follow the output down, because it switches the same gate charge at any drain
supply.

Output power over the band and the on-time limit at every corner
-----------------------------------------------------------------

``band`` runs only at tt in CI, where ``power_flatness`` is judged. It was run
once at the other four corners (``signoff sim signoff/inswing.toml band
--corner ss_hot,ss_cold,ff_hot,ff_cold``). ``band`` and ``pa`` print the
highest voltage of the on-time limit's output (``expired``) over the last 20
cycles; a pulse that the limit ends takes it to vdrv.

.. list-table::
   :header-rows: 1

   * - Corner
     - 860 MHz
     - 915 MHz
     - 960 MHz
     - spread
     - limit output at 860 / 915 / 960 MHz
   * - tt (CI)
     - 15.77 dBm
     - 15.62 dBm
     - 15.55 dBm
     - 0.21 dB
     - 0.19 / 0.14 / 0.12 V
   * - ss_hot
     - 13.36 dBm
     - 13.17 dBm
     - **11.18 dBm**
     - 2.18 dB
     - 0.09 / 0.08 / 0.07 V
   * - ss_cold
     - 14.71 dBm
     - 14.55 dBm
     - 14.46 dBm
     - 0.25 dB
     - 0.12 / 0.10 / 0.09 V
   * - ff_hot
     - 16.47 dBm
     - 16.35 dBm
     - 16.28 dBm
     - 0.19 dB
     - 0.37 / 0.31 / 0.27 V
   * - ff_cold
     - 17.45 dBm
     - 17.30 dBm
     - 17.25 dBm
     - 0.19 dB
     - 1.26 / 0.90 / 0.64 V

The tt row is from the fresh-clone CI run that the README names. ss_hot and ss_cold were run with
the limit's discharge device at 1.1 um; ff_hot and ff_cold with the committed
0.9 um, after the 1.1 um device took the limit's output to 1.99 V at 860 MHz
at ff_cold (17.438 dBm against 17.445 dBm now). At ff_cold the output still
rises to 1.26 V at the end of the longest normal pulses, so the limit sits
close above them there. At ss_hot, 960 MHz gave 11.18 dBm, 2 dB under 915
MHz; no row judges output power off 915 MHz or flatness off tt.

To find where the power goes, ``pa`` was run twice at ss_hot in a scratch
copy with its frequency parameter set to 960 MHz, saving the loop's control,
the driver's ``cut`` and the switch gate. It gave 11.20 dBm (the same as
``band``), 47.3 % drain efficiency and a switch on-time of 30.3 % against
39.2 % at 915 MHz, with the limit idle (0.06 V). The loop's control settled at
0.81 V by 60 ns and stayed there, far from either rail. Over the last 19
cycles the switch gate peaked at 2.31 to 2.34 V of the 3.0 V vdrv, and
``cut`` (high when the timer, not the carrier, ends an on-phase) rose only to
1.36 V. This was read then as no on-phase ended by the timer: at ss_hot the
chain shortens the carrier's high phase by about 70 ps, and at 960 MHz what is
left seemed to end each on-phase before the timer and to be too short for the
taper to charge the switch gate fully.

Later runs with the driver's nodes saved put the cause in the windup guard:
the cut detector took an earlier copy of the carrier than the nand3 does, so
at 960 MHz the timer's own ends of an on-phase raised only runts, the guard
held the timer short, and its slow output edge left the switch gate low
(design notes, "On-phase held short at 960 MHz at ss_hot"). With the cut timed from the nand3's carrier and the new on-time
loop, ``signoff sim signoff/inswing.toml band --corner ss_hot`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - 860 MHz
     - 915 MHz
     - 960 MHz
     - spread
     - limit output at 860 / 915 / 960 MHz
   * - ss_hot
     - 13.34 dBm
     - 13.14 dBm
     - 13.02 dBm
     - 0.32 dB
     - 0.07 / 0.07 / 0.07 V

The other three corners were not run again with the change.

A stuck carrier
---------------

``make records`` runs ``limit_time``: the driver, clamp and core from an ideal
carrier that stays high from cycle 61 on, at 2.0 V of drain supply at every
corner. In every corner the stuck pulse ends with the on-phase timer, as long
as the normal pulse before it, and the switch then stays off. These figures
are from the run before the on-time limit became its own cell: tt 434 ps
against 436 ps, ss_cold 438 against 440, ff_hot 440 against 443, ff_cold 440
against 440 (at ss_hot, where this ideal carrier leaves the timer no room, 313
against 205 ps), with the drain at 3.76 V (tt), 3.50 V (ss_hot), 3.72 V
(ss_cold), 3.87 V (ff_hot) and 4.08 V (ff_cold).

Crossings of a stuck pulse
--------------------------

The length of a stuck on-pulse, at the switch gate's 1.0 V level, at which the
drain's peak after the switch opens reaches 5.0 V at 2.0 V drain supply and
915 MHz. A scratch deck (the driver, clamp, extracted core and board network as
in ``limit_time``) let the loop settle over 60 cycles, stuck the carrier high,
held the timer's output at vdrv through 20 ohm from 0.1 cycle before the stuck
edge, held the limit's output low and then drove it high at a set time. The
end time was swept, and the crossing interpolated linearly between the two
runs around 5.0 V. It was made with the first drawn core and the limit's
first cell; the limit was held off in every run, so only its load on the
carrier differs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing
     - Runs around it (length, peak)
     - Normal pulse
   * - ff_cold
     - 821 ps
     - 756 ps, 4.87 V; 906 ps, 5.17 V
     - 428 ps
   * - tt
     - 1144 ps
     - 1081 ps, 4.91 V; 1282 ps, 5.19 V
     - 431 ps
   * - ss_cold
     - 1262 ps
     - 1256 ps, 4.99 V; 1408 ps, 5.33 V
     - 422 ps
   * - ff_hot
     - about 1086 ps
     - 841 ps, 4.73 V; 1143 ps, 5.06 V (the 1300 ps run stopped on a time step too small)
     - 443 ps
   * - ss_hot
     - 1484 ps
     - 1326 ps, 4.65 V; 1528 ps, 5.10 V
     - 412 ps

These are much later than the plan's estimates (about 690 to 725 ps at
ff_cold, 800 ps at tt, 780 ps at ss_cold), and they move about 1.8 times from
ff_cold to ss_hot. The limit's set time was chosen from them (design notes).

The on-time limit alone
-----------------------

``limit`` (a row bench, at 2.0 V at every corner) lets the loop settle for 60
cycles at 860 MHz, sticks the carrier high and holds the timer's output at
vdrv through 20 ohm from 0.1 cycle before the stuck edge, so the limit alone
ends that pulse. It prints the normal on-phase, the stuck pulse, their ratio,
the drain's peak after the stuck pulse and the limit's highest output over the
20 normal cycles before. The README gives the figures of the last CI run.

``make timer-held-high`` copies the tree to ``build/records``, applies
``tests/cases/timer_held_high.patch`` (a deliberate test bug that ties the
timer's output high) and runs ``limit_time`` at every corner at 2.0 V, so the
limit ends every pulse from the start, not only the stuck one. In this copy
the loop winds its control down, and the limit, which follows control,
shortens the pulses itself. On the committed design:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stuck pulse
     - Normal pulse before it
     - Highest drain voltage over the run
   * - tt
     - 422 ps
     - 292 ps
     - 3.61 V
   * - ss_hot
     - 674 ps
     - 813 ps
     - 3.95 V
   * - ss_cold
     - 562 ps
     - 354 ps
     - 3.76 V
   * - ff_hot
     - 150 ps
     - 150 ps
     - 2.71 V
   * - ff_cold
     - 358 ps
     - 361 ps
     - 3.83 V

The drain stays under 5.0 V at every corner. At ff_hot both measures found
the same 150 ps pulse, and at ss_hot the pulse before the stuck one is the
longer; neither was looked into further, and the peak is taken over the whole
run in each case.

Currents of the drawn core
--------------------------

``make records`` runs ``core_currents`` at ff_cold with ``--schematic``: the
core driven as in ``core``, with zero-volt sources in its drain, vdrv and vss
ports and its devices' currents read by name. Its figures and the budget that
the layout is drawn to are in ``layout/current_density.rst``.

The planted layout faults through DRC
-------------------------------------

A ``[[fault]]`` run judges only the row that it names, so the patched copies
of the two layout faults were run once through DRC and LVS outside CI: each patch
applied to a copy of the tracked files, the GDS built by
``layout/inswing_core.py`` and ``signoff run signoff/inswing_core.toml --only
drc,lvs`` in the copy. ``shunt_mim_density``: DRC clean (KLayout deck and
Magic) and LVS matched, as the fault intends, since the schematic is patched
too. ``switch_gate_bar_short``: DRC clean and LVS failed on the two switch
fingers whose gates float. Before the shunt's top plate followed the
capacitor's extent, the shunt fault's copy had about 355 via3 cuts with no
met4 above them. The same copy's ``core`` bench gave 12.26 dBm at ss_hot
(``core_output_power`` missed, as it must), against 13.31 dBm for the design.

Shortened and re-stepped transients
-----------------------------------

To cut the time of CI, some transients were shortened or given an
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
   * - ``wakeup``, at tt and ss_hot
     - a seven-clock packet (was eight), so the run ends 31.25 ns earlier
     - 15.620 dBm and 138.8 ns (tt); 13.165 dBm and 163.9 ns (ss_hot)
     - 15.616 dBm and 138.8 ns (tt); 13.162 dBm and 163.9 ns (ss_hot)
   * - ``powerdown``
     - 0.5 us, averaged from 0.3 us, tried and undone
     - 0.2317 uA (0.7 us)
     - 0.2575 uA: the average has not settled, so the deck keeps 0.7 us
   * - ``on_time_mismatch`` (no mismatch)
     - 20 ps step limit, with the on-time from crossings in both
     - 39.99 %
     - 40.01 %
   * - ``on_time_mismatch`` (no mismatch)
     - 100 ns, on-time over 19 cycles from 78 ns (was 120 ns and 98 ns)
     - 39.993 %
     - 39.977 %
   * - ``sequencer_timing``
     - 0.8 us, idle current over the last 200 ns (was 1.1 us and 500 ns)
     - 0 errors in RTL and gates, every edge time the same; idle current
       0.220 uA
     - 0 errors in RTL and gates, every edge time the same; idle current
       0.206 uA (printed only, no row)
   * - ``wakeup``, at tt and ss_hot
     - ngspice's trtol kept at 7 (``set xtrtol=7``) under a 20 ps step limit,
       where the sequencer's A-devices had set it to 1 under 40 ps; 20,910
       time points at tt against 39,222
     - 15.616 dBm and 138.80 ns (tt); 13.163 dBm and 163.93 ns (ss_hot)
     - 15.619 dBm and 138.80 ns (tt); 13.160 dBm and 163.93 ns (ss_hot)
   * - ``receiver_start``, at tt and ss_hot
     - ends at 131 ns, as the shifter turns off (was 250 ns); the receivers'
       power-down current, which it also printed and no row judged, is
       counted by ``powerdown``
     - settled in 18.579 ns (tt) and 26.230 ns (ss_hot)
     - settled in 18.579 ns (tt) and 26.230 ns (ss_hot), the quiet
       receiver's output the same to five digits

At 2.0 V of drain supply (``--at vdrain=2.0``), for the rows that are judged
there:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - ``wakeup_peak``
     - a five-clock packet, then shut-down to 102.5 ns after the withdrawal,
       against ``wakeup`` before with its eight-clock packet
     - 3.851 V at 208.7 ns
     - 3.851 V at 208.7 ns
   * - ``wakeup_peak``, at tt and ff_cold
     - shut-down to 70 ns after the withdrawal (was 102.5 ns)
     - 3.851 V (tt), 4.078 V (ff_cold)
     - 3.851 V (tt), 4.078 V (ff_cold)
   * - ``wakeup_peak``, at ff_cold
     - shut-down to 45 ns after the withdrawal (was 70 ns)
     - 4.078 V (the CI run the README names before this change)
     - 4.078 V
   * - ``reset_in_packet``, at ff_cold
     - judged from 260 to 290 ns, the run ending at 290 ns (was 290 to 340 ns)
     - peak 4.053 V; after the reset, gate 21 uV and drain current 0.03 uA
     - peak 4.053 V; after the reset, gate 173 uV and drain current -1.3 uA
       (printed only; the row is the peak)
   * - ``vdd_loss``, at tt and ff_hot
     - 300 ns, judged from 250 ns (was 400 ns from 300 ns), tried and undone
     - peak 3.589 V and 4.216 V; gate 0.06 uV and 0.19 uV afterwards
     - peaks the same; gate 0.48 uV and 3.7 uV: the gate row's figure moves,
       so the deck keeps 400 ns
   * - ``reset_in_packet``
     - reset at 233.1 ns (was 295.6 ns), judged from 290 to 340 ns (was 350
       to 400 ns)
     - peak 3.851 V; gate 25 uV and drain current -0.011 uA after the reset
     - peak 3.851 V; gate 20 uV and drain current -0.032 uA after the reset
   * - ``wakeup_peak``, every corner
     - trtol kept at 7 (``set xtrtol=7``) under a 20 ps step limit (was 1
       under 40 ps); before from a whole ``signoff run`` on the same
       circuits, after from the fresh-clone CI run that the README names
     - 3.853, 3.546, 3.949, 3.930 and 4.078 V (tt, ss_hot, ss_cold, ff_hot,
       ff_cold)
     - 3.846, 3.543, 3.948, 3.928 and 4.078 V
   * - ``reset_in_packet``, every corner
     - trtol kept at 7 (was 1), the same two runs
     - 3.852, 3.546, 3.949, 3.930 and 4.053 V
     - 3.846, 3.542, 3.948, 3.928 and 4.053 V

Two step limits were tried and undone, because the on-time moved:

.. list-table::
   :header-rows: 1

   * - Bench
     - 4 ps print step alone
     - 20 ps step limit
   * - ``core``
     - 15.513 dBm, 61.65 %, on-time 39.90 %
     - 15.505 dBm, 61.63 %, on-time 40.38 %
   * - ``on_time_mismatch`` (no mismatch)
     - on-time 40.29 %
     - on-time 39.98 %

Both measured the on-time then as the time average of vgs above 1.0 V, which
moves by up to half a step at each edge. ``pa``, ``core`` and
``on_time_mismatch`` now take it from the interpolated crossings of 1.0 V over
19 whole cycles. ``pa`` with the 20 ps limit and the crossings gave 15.618 dBm,
61.79 %, on-time 40.02 % and 3.401 V at tt, against 15.621 dBm, 61.82 %,
40.03 % and 3.403 V from the deck before both changes, on the committed
circuit. With the crossings, ``on_time_mismatch`` gave the same on-time with the 20 ps
limit (table above) and keeps it; ``core`` kept the 4 ps step then.

Shorter safety and sequencer benches
------------------------------------

Three benches were cut to the time their figures need. Each was run before
and after at every corner with ``/usr/bin/time -v signoff sim
signoff/inswing.toml BENCH --corner C`` (``reset_in_packet`` with ``--at
vdrain=2.0``, and at the corner's own drain supply through a scratch
configuration), on the design before the core was redrawn. CPU seconds on
this shared machine move by a third from run to run (one ``vdd_loss`` deck
took 142.9 s and 190.1 s), so the time points of a side-by-side run at tt are
given too: ``sequencer_timing`` 9,152 to 3,074 (55.0 to 28.9 s), ``vdd_loss``
21,515 to 14,014 (122.9 to 95.0 s), ``reset_in_packet`` at 2.0 V 14,736 to
13,224 (104.7 to 98.0 s).

``sequencer_timing`` launches enable on clock edges 2 and 9 (was 5 and 12),
ends at 706.25 ns (was 800 ns) with its 200 ns idle-current window at the same
clock phase, and runs under a 400 ps step limit (was 100 ps); the switching
edges are still cut finer by the truncation error. Its figure
``sequence_errors`` counted only the RTL's outputs, though the row says RTL
and gates; it now counts both, and prints each apart. Launching on edge 1 gave
five errors in each, because the reset synchroniser holds the register clear
through edge 2, and an idle window of four whole clocks read 0.220 uA against
0.206 uA, because the figure depends on the clock phase of the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors (RTL and gates), before and after
     - Idle uA, before and after
     - Largest move of an edge
     - CPU s, before and after
   * - tt
     - 0 and 0
     - 0.2059, 0.2058
     - 17 ps
     - 58.9, 39.7
   * - ss_hot
     - 0 and 0
     - 0.1889, 0.1893
     - 28 ps
     - 82.7, 30.6
   * - ss_cold
     - 0 and 0
     - 0.1751, 0.1743
     - 19 ps
     - 66.1, 37.9
   * - ff_hot
     - 0 and 0
     - 0.2892, 0.2897
     - 10 ps
     - 61.3, 39.7
   * - ff_cold
     - 0 and 0
     - 0.2290, 0.2293
     - 6 ps
     - 65.9, 50.5

``vdd_loss`` ends at 250 ns and judges the gate from 220 to 250 ns (was 400 ns,
judged from 300 ns). The core supply still ramps down from 100 to 200 ns, and
the drain peaks between 122 and 154 ns. After the ramp the gate only decays,
so the earlier window reads higher and is the stricter test. The drain and
driver currents, which no row reads, rise from nA to under a uA (tt drain
current 0.68 nA to 12 nA). A 50 ps step limit over the whole 400 ns was tried
and moved the tt peak by 17.8 mV, so the step was kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak V, before and after
     - Gate, before and after
     - CPU s, before and after
   * - tt
     - 3.5832, 3.5832
     - 0.057 uV, 4.33 uV
     - 190.1, 95.5
   * - ss_hot
     - 2.9485, 2.9485
     - 0.112 uV, 1.72 uV
     - 135.9, 68.0
   * - ss_cold
     - 3.0394, 3.0394
     - 0.020 uV, 0.76 uV
     - 118.1, 78.0
   * - ff_hot
     - 4.1991, 4.1991
     - 0.235 uV, 37.4 uV
     - 107.9, 92.6
   * - ff_cold
     - 4.2019, 4.2019
     - 0.020 uV, 3.20 uV
     - 176.3, 87.2

``reset_in_packet`` ends at 228.75 ns (was 258.75 ns), with the reset still at
201.9 ns and the printed gate and drain current over the last 15 ns. The drain
peaks between 180 and 205 ns and is within 0.1 V of its supply by 210 ns at
every corner. The printed drain current, which no row reads, is now the
supply settling after the reset (about -21 to -32 uA against -0.3 to -1.2 uA).
A 50 ps step limit moved the tt peak by 2.2 mV and was not kept. The peak is
the same to the last digit at every corner, at 2.0 V and at the corner's own
drain supply:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak at 2.0 V
     - Peak at own supply
     - Gate at 2.0 V, mV before and after
     - CPU s at 2.0 V, before and after
   * - tt
     - 3.7291
     - 3.3688
     - 0.19, 0.57
     - 129.4, 89.9
   * - ss_hot
     - 3.4589
     - 2.8072
     - 0.19, 0.71
     - 133.2, 97.2
   * - ss_cold
     - 3.6446
     - 2.9338
     - 0.12, 0.44
     - 115.1, 128.2 (machine load; its time points fell as at the others)
   * - ff_hot
     - 3.9224
     - 3.9224
     - 0.27, 1.38
     - 106.2, 93.6
   * - ff_cold
     - 3.9894
     - 3.9894
     - 0.18, 0.90
     - 155.1, 87.6

``on_time_loop`` was not shortened. Before (the committed deck): phase margin
85.01 deg at tt, 66.91 at ss_hot, 86.96 at ss_cold, 80.11 at ff_hot and 83.83
at ff_cold, in 182 to 299 s. Each cut moved the margin at some corner by more
than half a degree:

.. list-table::
   :header-rows: 1

   * - Cut
     - Margin moved
   * - record ending at 305 ns, not 315 ns (from the saved waveforms)
     - ff_cold +0.75 deg
   * - record ending at 300 ns
     - ff_cold +0.89 deg
   * - reference step 20 ns earlier, at 145 ns
     - ss_hot +0.65 deg, ff_cold +4.4 deg
   * - trtol 10
     - ss_hot -0.88 deg, for 6 % less CPU
   * - device bypass
     - ss_hot +1.35 deg
   * - reltol 2e-3 (an earlier run)
     - ss_hot -1.06 deg, tt -2.1 deg

The loop still drifts by 0.01 to 3.1 mV over the 20 ns before the step, and a
change of the solver's settings moves the margin by about a degree, so the
figure carries about a degree of settling and numerical uncertainty. A stand-in
for the receiver and shifter (their output recorded per corner) was not built:
it would go out of date with every change to them or to the driver that loads
the shifter, and the row measures the loop in the whole chain.

Newton tolerance of the whole-chain benches
-------------------------------------------

An accounting run (``rusage all``) of ``pa`` at tt over its first 30 ns
spent three quarters of its time loading the devices, at 3.6 Newton
iterations for each time point and 122 time points a carrier cycle, a quarter
of them rejected. The kit's thick-oxide devices carry five internal nodes
each, so the chain solves 1,353 equations. A tighter step limit does not set
the step there: the trapezoidal error control does. Scratch runs of that
deck with one option changed (raw ngspice on the run folder's deck, four at
a time) gave:

.. list-table::
   :header-rows: 1

   * - Option
     - Iterations
     - Time points (rejected)
   * - as committed (reltol 1e-3)
     - 12,188
     - 3,366 (877)
   * - ``reltol=2e-3``
     - 8,449
     - 2,225 (392)
   * - ``trtol=10``
     - 10,347
     - 2,774 (632)
   * - 40 ps step limit
     - 12,307
     - 3,366 (1,047)
   * - ``method=gear``
     - 16,066
     - 4,616 (1,333)
   * - ``bypass=1``
     - 12,215
     - 3,380 (886), with 21 % less load time
   * - ``klu`` (whole 120 ns run)
     - the same
     - 101.6 s against 103.6 s

``pa``, ``band``, ``wakeup``, ``wakeup_peak``, ``reset_in_packet``,
``vdd_loss``, ``carrier_loss``, ``on_time_mismatch`` and ``powerdown`` now set
``reltol=2e-3``. Before is the fresh-clone CI run that the README named before
this change; after is ``signoff sim`` of the committed deck at tt on the same
circuits. ``pa`` at ss_hot is a raw ngspice run of its run folder's deck in
both forms.

.. list-table::
   :header-rows: 1

   * - Bench
     - reltol 1e-3
     - reltol 2e-3
   * - ``pa``, tt
     - 15.6195 dBm, 61.816 %, on-time 40.023 %
     - 15.621 dBm, 61.825 %, on-time 40.028 %
   * - ``pa``, tt at 2.0 V
     - peak 3.7640 V
     - peak 3.7660 V
   * - ``pa``, ss_hot (raw ngspice)
     - 13.168 dBm, 53.62 %, on-time 39.22 %
     - 13.159 dBm, 53.60 %, on-time 39.18 %
   * - ``band``, tt
     - 15.768, 15.620 and 15.555 dBm, spread 0.2135 dB
     - 15.777, 15.621 and 15.559 dBm, spread 0.2176 dB
   * - ``wakeup``, tt
     - 15.6186 dBm, settled in 138.798 ns
     - 15.6184 dBm, settled in 138.798 ns
   * - ``wakeup_peak``, tt at 2.0 V
     - 3.8462 V
     - 3.8488 V
   * - ``reset_in_packet``, tt at 2.0 V
     - 3.8462 V
     - 3.8488 V
   * - ``carrier_loss``, tt at 2.0 V
     - peak 3.8779 V, gate 0.89 uV, drain 1.93 nA
     - peak 3.8776 V, gate 0.81 uV, drain 1.94 nA
   * - ``vdd_loss``, tt
     - peak 3.5893 V, gate 0.058 uV
     - peak 3.5912 V, gate 0.057 uV
   * - ``powerdown``, tt
     - 0.2317 uA
     - 0.2327 uA (raw runs: 22,141 against 17,531 iterations)

Tried and undone: ``on_time_loop`` with ``reltol=2e-3`` gave 61.71 degrees
of phase margin at ss_hot against 62.94, a move of 1.2 degrees on the row
with the least margin, so it keeps ngspice's default. With the on-time loop
as it is now, the same setting gave 65.85 against 66.91 degrees at ss_hot and
82.91 against 85.01 at tt, and was undone again. A 100 ps step limit in
``vdd_absent`` (was 20 ps) gave a run of 45 s beside three others, no faster
than before, and its gate figure moved from 0.05 to 0.15 uV at tt, so it was
undone. ``bypass=1`` on top of
``reltol=2e-3`` gave ``pa`` 15.598 dBm and 39.89 % at tt (0.02 dB and
0.13 point of on-time from the committed deck) and no clear gain in time in
``signoff sim`` runs, so it was left out.

``core`` now has the 20 ps step limit that was undone above, because it takes
its on-time from the crossings: 15.505 dBm, 61.63 %, on-time 39.64 % and
peak 3.382 V at tt, against 15.513 dBm, 61.65 %, 39.65 % and 3.387 V with
the 4 ps step (the same CI run). The run took 22 s beside three other
``signoff sim`` runs, against 156 s in that CI run.

Wake-up benches one clock shorter
---------------------------------

``wakeup``, ``wakeup_peak`` and ``reset_in_packet`` spent their first 67.5 ns
with the amplifier off, waiting for the enable two clocks after a reset
released at 20 ns. The reset is now released at 2 ns, ahead of the first
clock edge at 5 ns, so the enable launches at 36.25 ns and each run is
31.25 ns shorter. At tt (``signoff sim``, against the 32.3-minute CI run)
``wakeup`` gave 15.581 dBm settled in 151.913 ns (the same to every printed
digit), ``wakeup_peak`` 3.7523 V against 3.7526 V, and ``reset_in_packet``
3.7291 V of peak and 191 uV of gate after the reset, against 3.7291 V and
190 uV. The next fresh-clone CI run gave the same figures at every other
corner within 0.005 dB and 3.4 mV, but ``wakeup`` at ss_cold settled in
143.2 ns against 139.9 ns; the cause was not looked into. The worst
corner (ss_hot, 172.7 ns) did not move.

A 1 ns step limit in ``powerdown`` (was 200 ps) gave 0.2367 uA against
0.2327 uA at tt in a run only a tenth shorter, so it was undone.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench once at six corners that
the specification's ranges allow but its five corners do not hold
(``records/crossings.toml``): slow and cold at high supply, fast and hot at
low supply, and passives against transistors (resistors and capacitors high
with ff, low with ss).

The run below is that command with ``-j 2``, on the committed circuit except
that ``core`` then had a 20 ps step limit (since undone, see above) and the
on-time limit's discharge device was 1.1 um (now 0.9 um). The
receiver and level shifter figures match the run of the same command made
before the driver and core changed, to the printed digits for the loop and the
shifter.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss_cold high supply
     - ff_hot low supply
     - ff_hot high passives
     - ff_cold high passives
     - ss_hot low passives
     - ss_cold low passives
   * - ``receiver_loop``, phase margin (at least 60 deg)
     - 88.2
     - 90.3
     - 92.4
     - 90.6
     - 86.1
     - 84.9
   * - ``receiver_duty``, duty without mismatch (47 to 53 %)
     - 51.8
     - 49.3
     - 49.5
     - 49.9
     - 51.7
     - 52.5
   * - ``level_shifter``, skew (within 20 ps)
     - -1.8
     - -5.3
     - -12.4
     - -13.2
     - 9.5
     - 10.3
   * - ``level_shifter``, rise delay (ps)
     - 238
     - 329
     - 250
     - 191
     - 413
     - 358
   * - ``on_time_loop``, phase margin (at least 60 deg)
     - 84.3
     - 70.3
     - 86.1
     - 85.2
     - **58.3 (missed)**
     - 75.8
   * - ``on_time_loop``, switch on-time (38 to 42 % in ``on_time``)
     - 40.5
     - 38.3
     - 40.9
     - 40.0
     - **37.3 (missed)**
     - 39.4
   * - ``core``, output power (at least 13 dBm)
     - 16.62
     - 14.14
     - 16.34
     - 16.85
     - 13.65
     - 14.36
   * - ``vdd_absent``, switch gate (within 0.5 V)
     - 17 nV
     - 132 nV
     - 131 nV
     - 19 nV
     - 108 nV
     - 15 nV
   * - ``sequencer_timing``, errors (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

One case missed: at ss_hot with low resistors and capacitors the on-time loop
held only 37.3 % and its phase margin was 58.3 degrees (unity gain at 32 MHz
against 8 to 16 MHz elsewhere). Its on-time there is measured as the share of
time the gate spends above 1.0 V on a 20 ps step, which may read a few tenths
of a point low. The core's on-time in ``core`` (no loop, a fixed input
pulse) runs from 38.5 % to 42.1 % over the crossings; no row judges it there.

The loop was then changed (design notes, "On-time loop short and
under-damped at ss_hot with low passives") together with the driver's cut
timing, and ``on_time_loop`` alone was run again at the six crossings
(``signoff sim records/crossings.toml on_time_loop --corner ... --samples 0``,
the bench stepping at 165 ns):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Phase margin (deg)
     - On-time (%)
     - Drift of the average over the 20 ns before the step (mV)
   * - ss_cold high supply
     - 88.3
     - 40.2
     - 10.7
   * - ff_hot low supply
     - 75.9
     - 38.4
     - -0.2
   * - ff_hot high passives
     - 86.2
     - 40.4
     - 8.7
   * - ff_cold high passives
     - 88.9
     - 39.8
     - 16.8
   * - ss_hot low passives
     - 62.6
     - 39.2
     - -0.3
   * - ss_cold low passives
     - 80.7
     - 39.7
     - -0.1

Every crossing now meets 60 degrees and 38 %. With high passives the
integrator is slowest, and the average was still drifting by 9 to 17 mV over
the last 20 ns before the step, so the margins printed there are read from a
loop that has not quite settled. The other benches of the table above were not
run again with this change.

Settling of the loop from its lower start tap
---------------------------------------------

Since the loop starts from 12 % of vdrv, it approaches its balance from below
for longer. Scratch copies of ``pa`` ending at 180 ns (figures over the last
20 cycles, from 158 ns) gave 15.606 dBm, 61.80 % and 39.93 % at tt and
13.142 dBm and 39.07 % at ss_hot, against 15.596 dBm, 61.77 % and 39.87 %,
and 13.141 dBm and 39.07 %, from the committed deck ending at 120 ns (the CI
run that the README names). ``on_time_mismatch`` without mismatch
(``--samples 0``) gave 39.758 % from its committed 100 ns and 39.891 % from a
copy ending at 180 ns, so its samples read about 0.13 point low; with the
row's margins of 1.0 and 1.7 points the bench was left at 100 ns.

Phase margin from the driver alone
----------------------------------

``on_time_loop`` runs the whole chain from the 0 dBm carrier and takes the
largest share of CI's CPU (the README's table). A scratch copy of it fed the
driver, clamp and core on the board from a vdrv-level pulse through 300 ohm
with 150 ps edges (the set-up of ``limit_time``), in place of the receiver and
level shifter, with the same reference step, record and transforms
(``signoff sim`` of the copy at each corner). At tt it took 73 s of CPU
against 160 s for the committed deck, the two run side by side (64 s alone).
Over their first 40 ns both need about 17,000 Newton iterations, but the
receiver and shifter triple the device-load time (``rusage all``: 17.3 s
against 5.8 s). Its phase margin is not the same figure, so the bench keeps
the whole chain:

.. list-table::
   :header-rows: 1

   * - Corner
     - whole chain (the CI run that the README names)
     - pulse high for 50 % of the period
   * - tt
     - 85.0 degrees, unity at 8.29 MHz
     - 83.5 degrees, 8.25 MHz
   * - ss_hot
     - 66.9 degrees, 18.0 MHz
     - 60.9 degrees, 18.5 MHz
   * - ss_cold
     - 87.0 degrees, 6.12 MHz
     - 90.1 degrees, 6.96 MHz
   * - ff_hot
     - 80.1 degrees, 10.4 MHz
     - 81.6 degrees, 9.50 MHz
   * - ff_cold
     - 83.8 degrees, 8.48 MHz
     - 85.0 degrees, 9.56 MHz

A scratch run of the whole chain to 160 ns found the carrier at the driver's
input high for 49.5 % of the period at tt and 54.7 % at ss_hot (at half of
vdrv, over the last 20 cycles), with the loop's control at 1.12 V and 0.99 V;
the 50 % pulse gave 49.8 % and 49.4 % there, with the control at 1.15 V and
0.89 V. The pulse's high time moves the margin at ss_hot a long way, but not
towards the chain's figure: high for 45 % of the period it gave 68.7 degrees
(unity at 14.6 MHz), and for 54.7 % only 51.2 degrees (24.4 MHz). So the
loop's gain at ss_hot follows the shape of the carrier that the level shifter
delivers, not only its duty, and the loop's margin there rests on the
receiver and shifter that feed it.

Model sweep
-----------

``make model-sweep`` runs the ``model`` bench at each corner one after
another (its block runs, the model and the whole chain), ``band`` at tt, then
``model/sweep.py``, which sweeps the model over 860 to 960 MHz, over the drain
supply from the back-off supply to 2.0 V, and over -40 to 125 C, and
``model/sensitivity.py`` at each corner. It writes ``doc/model_curves.png``,
``doc/model_waveforms.png``, ``records/model_sweep.csv`` and
``records/model_sensitivity.txt``. It was last run on the committed circuits
after the core was redrawn and the on-time limit became its own cell, at
ngspice's default reltol in the block runs and 2e-3 in the whole chain; its
bench figures at each corner are those of the CI run in the README's model
table, to the last digit.
Transistor points on the curves are the bench's own whole chain at 915 MHz
(every corner) and ``band`` at tt (15.74, 15.60 and 15.54 dBm at 860, 915
and 960 MHz).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - output power at 860 / 960 MHz (dBm)
     - 15.73 / 15.48
     - 13.39 / 13.10
     - 14.68 / 14.41
     - 16.46 / 16.23
     - 17.41 / 17.19
   * - drain efficiency at 860 / 960 MHz (%)
     - 63.3 / 60.8
     - 55.5 / 52.7
     - 62.3 / 58.9
     - 62.2 / 60.6
     - 68.1 / 66.2

At ss_hot the model gave 13.13 dBm at 960 MHz, where ``band`` then gave
11.18 dBm (recorded runs above). The model holds the
on-time at the loop's balance found at 915 MHz and takes the gate waveform of
915 MHz, so the 2 dB drop was not in the switch and network. This agreed
with the scratch runs of ``pa`` at 960 MHz above, which found the chain's
on-time at 30.3 % there. With the driver's cut and the loop changed, ``band``
at ss_hot gave 13.02 dBm at 960 MHz (before the core was redrawn), and the
model of the last sweep gives 13.10 dBm.
The temperature curves take each block figure linear in temperature between
the cold and hot runs of one process, so they are exact at the corners alone.

The planted shunt fault seen by the model
-----------------------------------------

The planted fault ``shunt_mim_density`` (``signoff/inswing_core.toml``) sizes
the shunt MIM from half the kit's capacitance density, in the schematic and
the layout alike. To show what it does to the model, the patch was applied to
a scratch clone of the project, ``make layout`` drew and extracted the core
with it, and ``signoff sim signoff/inswing.toml model --corner tt`` ran there
once. The core is extracted; the other blocks are schematic.

.. list-table::
   :header-rows: 1

   * - Figure of ``model`` at tt
     - as committed
     - with the fault
   * - drain capacitance from the block runs
     - 6.09 pF
     - 11.44 pF
   * - output power, model
     - 15.60 dBm
     - 14.66 dBm
   * - drain efficiency, model
     - 62.4 %
     - 38.6 %
   * - drain efficiency at 10 dB back-off, model
     - 63.0 %
     - 38.7 %
   * - output power, whole chain
     - 15.62 dBm
     - 14.79 dBm
   * - ``pout_error_db``
     - 0.02 dB
     - 0.13 dB

The model follows the fault, so ``model_agreement`` does not catch it; the
row that the fault's entry names, ``core_output_power``, gives 12.39 dBm at
ss_hot with it (``signoff sim signoff/inswing_core.toml core --corner ss_hot``
in a scratch copy with the patch applied), and ``signoff run`` of the core's
configuration reports it caught.
