Design review
=============

The plan was reviewed before any circuit was designed, and a second set of
cases was read against it later, and a third came from the first cut's own
waveforms. Each finding below names the failing case,
how serious it was, what was changed, and the bench or run that covers it.
The last column says what that run gives today; it is filled from the runs
named in the README's table of results.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Today
   * - R1
     - At a 50 % on-time the best alpha still leaves about 2.4 VDD, so the
       fast corners reach 5.0 to 5.1 V at 2.0 V.
     - serious
     - On-time about 40 % at the switch's turn-on level, alpha between 1
       and 1.5 (the design set uses 1.25 and predicts 2.17 VDD).
     - ``peak_drain_voltage``, ``on_time``
     - both met: 4.05 V worst (ff_cold); on-time 39.1 to 40.4 %
   * - R2
     - The chain had no duty budget, and 55 to 60 % on-time gives 5.2 to
       5.55 V.
     - serious
     - One block (the driver) narrows the pulse, and each block has a duty
       budget (see S3 below).
     - ``receiver_duty_mismatch``, ``on_time``, ``level_shifter_skew``
     - all three met at every corner
   * - R3
     - The starting set was not a class-E_VV point, and 1 to 1.5 pF gives
       too little power.
     - serious
     - ``sizing/classe_vv.py`` solves the design set and ``sizing/ladder.py``
       synthesises the ladder for the complex load, with the bond wire.
     - ``tests/test_sizing.py`` (textbook class-E and finite-feed class-E
       constants), ``output_power``, ``power_flatness``
     - tests pass; both rows met
   * - R4
     - The first off-time after start-up into a network at rest rang the
       drain to 7.9 V at a 50 % on-time.
     - serious
     - The 40 % operating point, and a whole first pulse.
     - ``wakeup_peak_drain_voltage`` at 2.0 V, every corner
     - met: 4.02 V worst (ff_cold)
   * - R5
     - A pulse cut short at turn-off rang the drain to 5.3 V.
     - serious
     - Every carrier gate is a latch and an AND, so the carrier starts and
       stops on whole pulses, and clamp_off falls first.
     - ``wakeup_peak_drain_voltage`` (includes shut-down),
       ``reset_in_packet_peak_drain_voltage``
     - both met: 4.02 V and 3.96 V worst (ff_cold)
   * - R6
     - A static level at the switch gate turns the switch on and draws
       0.34 to 0.51 A.
     - serious
     - The receiver rests with its output low (a deliberate offset in the
       squaring inverters), the carrier gates are whole-pulse and the enables
       in the vdrv domain are fail-safe.
     - ``carrier_loss_gate``, ``carrier_loss_current``,
       ``carrier_loss_peak_drain_voltage``, ``vdd_loss_peak_drain_voltage``,
       ``reset_in_packet_peak_drain_voltage``
     - all met at every corner
   * - R7
     - A free-running register clock costs 4.7 to 6 uA at ff in power-down.
     - serious
     - All six flops sit behind the kit's clock gate; only its latch sees the
       free-running clock.
     - ``powerdown_current`` with the sequencer as kit cells
     - met: 0.62 uA worst (ff_hot)
   * - R8
     - The receiver's start-up budget equalled its 60 ns row.
     - serious
     - 40 ns budget at tt.
     - ``receiver_startup`` at every corner
     - met: 26.2 ns worst (ss_hot)
   * - R9
     - A taper of 3.5 cannot give 120 ps edges on the switch gate.
     - serious
     - The core's last stage drives the switch at a fan-out of about 1.5,
       and the driver tapers by about 3 a stage.
     - ``on_time``, ``peak_drain_voltage``, ``supply_power``
     - all three met
   * - R10
     - At alpha 2 and 50 % the total supply power reaches 146 to 160 mW.
     - serious
     - The 40 % point.
     - ``supply_power``
     - met: 123.8 mW
   * - R11
     - A high-Vt header wide enough for 3 mA leaks about 1.4 uA at 125 C.
     - minor
     - The receiver's header is a pfet_g5v0d10v5.
     - ``powerdown_current``
     - met
   * - R12
     - 50 pF on vdrv droops about 0.3 V a cycle and resonates with the bond
       wire near the band.
     - minor
     - 151 pF of MIM on vdrv.
     - ``pa`` prints ``vdrv_ripple_mv``
     - 61 mV at tt
   * - R13
     - An enable at the clock edge can be sampled a clock early, and an
       asynchronous one can release the clamp with driver_on low.
     - minor
     - The benches launch enable from a kit flip-flop; setup, hold and two
       clocks after reset release are datasheet requirements.
     - ``wakeup_time``, ``sequencer_timing``, ``sequencer_bench`` (with
       reversals at every stage and enable within two clocks of reset
       release), ``sequencer_setup_slack``, ``sequencer_hold_slack``
     - all met: 0 failures, 5.57 ns setup and 0.100 ns hold slack
   * - R14
     - A 10 % change of load reactance moves output power by 0.5 dB.
     - minor
     - The ladder holds the drain impedance within 0.7 % of its 915 MHz
       value over the band.
     - ``power_flatness``
     - met: 0.21 dB (judged at tt only; see the recorded runs for ss_hot)
   * - R15
     - The core budget was below the receiver's own current.
     - minor
     - 6 mW budget; the receiver draws about 0.5 mA at tt.
     - ``supply_power``
     - met: core 1.0 mW
   * - R16
     - The switch's own drain capacitance is only a third of the shunt
       capacitance.
     - minor
     - A MIM carries most of the shunt: now 5.1 pF of 6 pF (design notes).
     - ``output_power``, ``peak_drain_voltage``
     - met

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Today
   * - S1
     - With vdd lost in a packet, or vdrv powered first, the shifter and the
       vdrv-side latches can hold the carrier high, and the last stage then
       holds the switch on against the small clamp.
     - serious
     - The driver's last carrier gate is cleared by a copy of hold delayed
       through an RC of 5 ns, whatever the carrier does. Its latch reloads
       only once hold and the delayed copy are both low, so the clear never
       fights it.
     - ``vdd_absent_gate``, ``vdd_loss_gate``,
       ``vdd_loss_peak_drain_voltage``
     - all three met at every corner
   * - S2
     - The receiver and the switch shared one vss behind 0.25 nH, so about
       65 mV of bounce at the carrier frequency reached the receiver's input
       once the carrier stopped, and the chain could keep oscillating.
     - serious
     - The receiver has its own ground pad and bond (vss_rx), returned with
       the RF input. The carrier-loss run starts from full output.
     - ``carrier_loss_gate``, ``carrier_loss_current``
     - met at every corner
   * - S3
     - No block produced the 40 % on-time, and the block budgets summed to
       5.7 % against 2 %.
     - serious
     - The driver ends each on-phase with a timer whose current the
       on-time loop sets (N1), so the chain's own error no longer adds up.
       The budget below is kept for the blocks before the driver.
     - ``on_time``, ``level_shifter_skew``, ``receiver_duty_mismatch``
     - all met; on-time 39.1 to 40.4 %

Findings from the first cut's waveforms
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Today
   * - N1
     - The on-time loop of the plan rested at the long end, so every packet
       would start there, and a loop that integrates while no pulse reaches
       its sense point winds to a rail.
     - serious
     - The loop's integrator is held at a start tap below its settled value,
       so the first pulses are on the short side, until a latch sees the
       carrier after the floor bias has settled. It freezes (transconductor
       tail off, average tied to the reference) while hold is asserted, the
       last carrier gate is shut or its carrier detector sees no pulse.
     - ``wakeup_peak_drain_voltage`` at 2.0 V at every corner;
       ``on_time_stability``; ``carrier_gap`` (recorded run)
     - ``wakeup_peak_drain_voltage`` met, 4.02 V worst (ff_cold);
       ``on_time_stability`` met, 66.6 deg worst (ss_hot), and 62.6 deg at
       the crossing ss_hot with low passives (recorded run); in
       ``carrier_gap`` the control moved 14 mV over a 50 ns gap (before the
       loop's last change, not run again)
   * - N2
     - No valid setting was found for a fixed on-time limit, and one long
       last pulse at 2.0 V reaches 5.0 V at about 690 ps at ff_cold.
     - serious
     - A one-shot in the driver's last carrier gate: a node discharged while
       the carrier is high and restored as soon as it falls; once it trips,
       the gate shuts, whatever vdd, hold or the clamp do. The timer that the
       loop sets ends normal on-phases well before it.
     - ``carrier_loss_peak_drain_voltage``,
       ``vdd_loss_peak_drain_voltage``; ``band`` prints the limit's output at
       860, 915 and 960 MHz and ``pa`` at 915 MHz
     - both peaks met: 4.05 V and 4.16 V worst; the one-shot is now the
       cell of T2 below, timed on its own by ``limit``; its output stays at
       0.07 to 0.16 V in ``pa`` at 915 MHz and at most 0.22 V on normal pulses
       at 860 MHz (ff_cold)
   * - N3
     - The clamp cannot hold the switch gate against the last stage, so a
       stuck carrier in a vdd ramp or a reset rang the drain to 11.0 V.
     - serious
     - The on-time limit of N2.
     - ``vdd_loss_peak_drain_voltage`` at every corner;
       ``reset_in_packet_peak_drain_voltage`` at 2.0 V at every corner
     - both met: 4.16 V worst (ff_cold) in the vdd ramp, 3.96 V
       worst (ff_cold) for the reset
   * - N4
     - The level shifter's latch did not complete within a half period, its
       edges were 322 to 339 ps at ss_hot, and its output stopped falling
       once vdd sagged below about 1.45 V.
     - serious
     - A pulsed level shifter with a fail-low state latch (see the design
       notes).
     - ``level_shifter_skew``; ``level_shifter`` prints its swing, edges and
       output as vdd sags at every corner
     - skew met at every corner and crossing (-13.2 to 10.3 ps); edges
       at most 194 ps at the five corners and the crossings, against a quarter
       period of 273 ps; the output ends within 0.1 mV of ground as vdd sags
   * - N5
     - The receiver's last pulse lasted 1.52 ns at ss_cold against 0.53 ns
       when the carrier stopped.
     - serious
     - The receiver rests on the side its input freezes to, and an extra
       inverter makes the last pulse a normal one; the on-time limit stands
       behind it.
     - ``carrier_loss_peak_drain_voltage``; ``carrier_loss`` prints the last
       and the normal pulse width
     - met: 4.05 V worst (ff_cold); last pulse 0.542 to 0.573 ns
       against normal pulses of 0.541 to 0.573 ns, at most 1.1 ps longer
       (ff_hot)
   * - N6
     - The driver supply took 63 mW at tt, 19.1 mW of it for the switch
       gate's own charge; PAE 29.0 % against the 35 % stretch row.
     - minor
     - Sharper shifter edges (N4), and the split by stage recorded.
     - ``supply_power``, ``power_added_efficiency`` (stretch);
       ``driver_split`` (recorded run)
     - taken further as T3 below
   * - N7
     - CI took 25 minutes in a fresh clone, and the extracted core and new
       rows add to it.
     - minor
     - Magic's extraction with its parallel fingers merged for the whole
       amplifier's benches; ``wakeup`` split from ``wakeup_peak``; shorter
       ``powerdown`` and ``reset_in_packet``; explicit step limits; the
       carrier-loss rows judged at 2.0 V only. Each change shown once to give
       the same figure (``doc/recorded_runs.rst``).
     - the README's CI time
     - taken further as P5 below

Review after the drawn core
---------------------------

With every row met, the design was reviewed again against its worst corner,
its driver's waste, the limit's reliance on the timer, the drawn core and the
CPU of CI. These eight findings are closed or listed here; the others of that
review (the output margin at ss_hot across the band and over mismatch, the
on-time spread at ss_hot, the model's loop and curves, the flow's parasitics,
the harmonics, load mismatch and mode-change runs and the datasheet's
integrator items) are not taken yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Today
   * - T2
     - With the timer's output held high in a copy, the on-time limit ended
       stuck pulses at 592, 798 and 927 ps (ff_cold, tt, ss_cold) and the
       drain reached 4.57, 5.005 and 5.55 V at 2.0 V. Every peak row rested
       on the timer.
     - serious
     - The limit is its own cell, ``inswing_limit``: a copy of the timer's
       ramp from the loop's control and floor, so its set time follows the
       on-phase.
     - ``limit_peak_drain_voltage``, ``limit_idle_margin`` and
       ``limit_idle`` at 2.0 V at every corner; ``make timer-held-high``
       (recorded)
     - the three rows met at every corner: peak 4.67 V worst (ff_hot),
       the stuck pulse at least 238 ps past the normal on-phase (ff_cold),
       the output on normal pulses at most 0.22 V (ff_cold); with the timer
       tied high, 3.95 V worst (ss_hot)
   * - T3
     - Driver supply 63.9 mW at tt against 36.3 mW of output (PAE 28.5 %),
       and 62.8 mW at 10 dB back-off (PAE 4.1 %).
     - serious
     - Separate pfet and nfet inputs for the core's last stage and a gate
       collection with less wiring (347 to 288 fF). Eleven sizing attempts of
       the driver were run (design notes); none saved supply without losing
       more output power at ss_hot than the row leaves, so the driver keeps one
       output stage into both inputs.
     - ``driver_supply`` (own row, in ``signoff/pending``),
       ``power_added_efficiency``; ``driver_split`` and ``pa`` at 0.54 V
       (recorded)
     - 63.5 mW at tt, open in ``signoff/pending``; PAE 28.6 % (stretch,
       missed); at 10 dB back-off 62.2 mW and PAE 4.2 %
   * - T7
     - The drawn core's vss left through about 9 um of met2 and 3 um of met1
       for 33 mA (tt) to 41 mA (ff_cold) average, at or over the kit's limit
       at 90 C.
     - serious
     - vss taken up through via2 and via3 arrays to a met4 plane over the
       switch, wider source straps, drain planes bridged near the bar, and
       every section sized from a budget against the kit's limits scaled to
       125 C.
     - ``layout/current_density.rst`` from ``core_currents`` (recorded);
       drc and lvs of ``signoff/inswing_core.toml``
     - every section within its limit at the ff_cold currents, the tightest at
       93 %; DRC and LVS clean
   * - T8
     - The shunt fault's patch kept the met4 top plate at the drain bar, so
       the doubled MIM had about 355 via3 cuts without met4, unseen because
       the fault's run judges only its row.
     - minor
     - The top plate is drawn from the capacitor's own extent.
     - DRC and LVS of the patched copy, once (recorded)
     - clean; LVS matches as the fault intends, and ``core_output_power``
       catches it (12.26 dBm at ss_hot)
   * - T9
     - The core's bench drove it through a fixed 65 ohm, commented as a stage
       smaller than the driver's, the same at every corner.
     - minor
     - A copy of the driver's output stage drives the core.
     - ``core_output_power``
     - met at every corner, 13.30 dBm worst (ss_hot)
   * - P1
     - A set time that follows the process moves about 1.57 times from
       ff_cold to ss_cold, while the 5.0 V crossing was estimated to move
       about 1.1 times.
     - serious
     - The set time follows the loop's on-phase. The crossings, measured at
       every corner, are 821 ps (ff_cold) to 1484 ps (ss_hot), later than
       estimated, and the set time is 1.5 to 2.8 on-phases, 0.76 to 0.84 of
       the crossing.
     - ``limit`` at every corner; the crossings and ``make timer-held-high``
       (recorded)
     - as T2; with the loop's control forced to vdrv at ss_cold a stuck pulse
       reaches 5.78 V, listed in ``signoff/pending``
   * - P3
     - A 45 mW driver gives 33.7 % PAE at today's output, and the switched
       capacitance alone comes to about 47 mW before any overlap current.
     - serious
     - As T3; the core's layout, LVS, layout fault, row and current budget
       were made again for the split inputs.
     - ``power_added_efficiency``, ``driver_supply``, ``signoff run
       signoff/inswing_core.toml``
     - PAE 28.6 % (stretch, missed) and ``driver_supply`` open; the core's
       configuration ends in ``SIGNOFF PASS`` with both faults caught
   * - P5
     - The CPU of CI had no budget, and a slower or smaller machine would
       pass CI's limits.
     - serious
     - At most 200 CPU minutes and 30 minutes on 8 cores. ``sequencer_timing``,
       ``vdd_loss`` and ``reset_in_packet`` were cut to the time their figures
       need, each shown before and after; no shorter ``on_time_loop`` gave the
       same margin.
     - the README's CI time, with CPU minutes by bench
     - 22.7 minutes and 169.9 minutes of CPU in the last fresh-clone run
       on this machine's 8 cores; the README gives the CPU of each bench

On-time budget
--------------

The driver is the one block that narrows the pulse. Each interface has a
design duty and a share of the error, in percent of the period at 915 MHz
(1 % is 11 ps):

.. list-table::
   :header-rows: 1

   * - Interface
     - Design duty
     - Error share
     - Covered by
   * - receiver out
     - 50 %
     - 2 % (mismatch and corners)
     - ``receiver_duty_mismatch``
   * - level shifter out
     - 50 %
     - 1.8 % (20 ps)
     - ``level_shifter_skew``
   * - driver out, including the narrowing
     - about 35 % at the logic threshold
     - 1.8 % (20 ps)
     - not measured on its own yet
   * - switch gate at 1.0 V
     - 40 %
     - 2 % in all, as the on-time row
     - ``on_time``

The shares do not add up to the row as root-sum-square either, so the open-loop
chain could only meet the row with a trim or a loop. The first cut showed why:
in a scratch run of the whole chain at ss_hot (with an earlier, longer
narrowing delay) the receiver gave 51.2 %, the level shifter 59.4 % and the
switch gate 66.7 %, while tt stayed near 41 %. The driver now closes the loop
on the switch gate itself: ``pa`` holds 39.1 % (ss_hot) to 40.4 % (ff_hot),
and 30 mismatch samples at tt give 39.2 to 40.2 % (``on_time_mismatch``). The
driver's own row of the table is no longer an open-loop share; what it must
do is give the loop room, a carrier-high phase longer than the on-phase that
the loop asks for, which at ss_hot it has by little (design notes).
