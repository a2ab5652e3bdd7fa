# inswing

inswing is an 860 to 960 MHz class-E_VV power amplifier hard macro on SKY130 for the sub-GHz transmitter of industrial and automotive sensor nodes. A 0 dBm carrier is squared by a self-biased receiver, lifted from the 1.8 V core supply to the 3.3 V driver supply by a pulsed level shifter, and drives a 1 mm thick-oxide switch with a 5.1 pF MIM shunt. The driver ends each on-phase with a timer whose current an on-time loop sets, so the switch is on for 40 % of the period at every corner, and a one-shot whose set time follows the on-phase ends any pulse that runs long, whatever the supplies, hold or the clamp do. The drain leaves the die through a bond wire into a dc-feed inductor and a two-section LC ladder that holds the fundamental load flat across the band. A sequencer clocked at 32 MHz brings the blocks out of power-down one clock apart, so the wake-up time is set to the nanosecond, and takes them back in reverse order. A Python model, fed by block runs at each corner, gives output power and drain efficiency against frequency, drain supply and temperature, and the datasheet is `doc/datasheet.rst`.

```
        core vdd 1.8 V                          driver vdrv 3.3 V                                       board
rf_in --| |--[receiver]--[level shifter]--[driver: gate 1, timer, gate 2 + limit, taper]--[core: last stage, switch, shunt]--drain--L_feed--vdrain
                |   (own ground vss_rx)            |      ^ control          |  hold                  | gate                 '--L1--+--L2--+--C_block--50 ohm
                |                                  |   [on-time loop]<-------+--------------------------+                              C1     C2
                |                                  |                         '----------[clamp]---------'
clk, enable, rst_n --[sequencer]-- receiver_on, shifter_on, driver_on, clamp_off, ready
```

## Results

The figures are from the last fresh-clone run of `.ci/run` (empty HOME, 8 cores, commit 9beea5e; see CI time below), in which `signoff run` judged both configurations, `signoff/inswing.toml` for the whole amplifier and `signoff/inswing_core.toml` for the drawn core. The core is drawn: every bench of the whole amplifier simulates Magic's extraction of it, with its parallel fingers merged into one instance each (`layout/merge_parallel.py`; the design notes say why), and the receiver, level shifter, driver with its on-time loop, and clamp are simulated from their schematics. `signoff` reports the rows as "met on the schematic" because those blocks are not drawn. The model's rows compare the Python model, fed by block runs at the same corner, with the whole chain, and the sequencer's rows come from Icarus and from the OpenROAD flow. "Worst" is the worst of the corners tt, ss and ff at -40 C and 125 C; rows marked "own row" are the project's, from the design review.

| row | limit | worst | where | margin | typical (tt) |
|---|---|---|---|---|---|
| output power, 915 MHz | at least 13 dBm | 13.16 dBm | ss_hot | 0.16 dB | 15.60 dBm |
| drain efficiency, 915 MHz | at least 40 % | 53.3 % | ss_hot | 13.3 points | 61.4 % |
| output power spread, 860 to 960 MHz | at most 1.0 dB | 0.20 dB | tt only | 0.80 dB | 0.20 dB |
| peak drain voltage at 2.0 V | at most 5.0 V | 4.05 V | ff_cold | 0.95 V | 3.74 V |
| power-down current, all supplies | at most 5 uA | 0.63 uA | ff_hot | 4.37 uA | 0.23 uA |
| wake-up to within 0.5 dB | at most 200 ns | 173.8 ns | ss_hot | 26.2 ns | 149.7 ns |
| total supply power | at most 140 mW | 123.6 mW | tt only | 16.4 mW | 123.6 mW |
| PAE (stretch row) | at least 35 % | 28.6 % (missed) | tt only | 6.4 points short | 28.6 % |
| whole circuit with sequencer, typical | at least 13 dBm | 15.59 dBm | tt only | 2.59 dB | 15.59 dBm |
| whole circuit with sequencer, output power | at least 13 dBm | 13.16 dBm | ss_hot | 0.16 dB | 15.59 dBm |
| model against transistors, output power at 915 MHz | at most 0.8 dB | 0.043 dB | ss_hot | 0.76 dB | 0.041 dB |
| drain efficiency at 10 dB back-off, model (stretch row) | at least 30 % | 55.0 % | ss_hot | 25.0 points | 62.5 % |
| receiver loop phase margin | at least 60 deg | 86.0 deg | ss_cold | 26.0 deg | 88.0 deg |
| receiver start-up | at most 60 ns | 26.2 ns | ss_hot | 33.8 ns | 18.6 ns |
| receiver duty, 30 mismatch samples | 47 to 53 % | 50.11 to 50.91 % | tt, 30 samples | 2.09 points |  |
| core alone, output power (inswing_core) | at least 13 dBm | 13.30 dBm | ss_hot | 0.30 dB | 15.67 dBm |
| driver supply (own row, open) | at most 45 mW | 63.5 mW (missed) | tt only | 18.5 mW over | 63.5 mW |
| switch on-time at 1.0 V (own row) | 38 to 42 % | 39.09 to 40.36 % | ss_hot, ff_hot | 1.09 points | 39.90 % |
| on-time loop phase margin (own row) | at least 60 deg | 66.6 deg | ss_hot | 6.6 deg | 83.6 deg |
| switch on-time, 30 mismatch samples (own row) | 38 to 42 % | 39.20 to 40.16 % | tt, 30 samples | 1.20 points |  |
| peak drain voltage after a stuck pulse that the on-time limit ends, 860 MHz, 2.0 V (own row) | at most 5.0 V | 4.67 V | ff_hot | 0.33 V | 4.59 V |
| on-time limit's stuck pulse less the normal on-phase, 860 MHz, 2.0 V (own row) | at least 100 ps | 238 ps | ff_cold | 138 ps | 427 ps |
| on-time limit's output on normal pulses, 860 MHz, 2.0 V (own row) | at most 0.5 V | 0.22 V | ff_cold | 0.28 V | 0.09 V |
| peak drain voltage over wake-up and shut-down at 2.0 V (own row) | at most 5.0 V | 4.02 V | ff_cold | 0.98 V | 3.73 V |
| peak drain voltage when the carrier stops, 2.0 V (own row) | at most 5.0 V | 4.05 V | ff_cold | 0.95 V | 3.74 V |
| switch gate after the carrier stops, 2.0 V (own row) | within 0.5 V | 1.6 uV | ff_hot | over five decades | 0.9 uV |
| drain current after the carrier stops, 2.0 V (own row) | within 1 mA | 0.21 uA | ff_hot | over three decades | 0.002 uA |
| switch gate with vdd absent, state preset on (own row) | within 0.5 V | 0.14 uV | ff_hot | over five decades | 0.05 uV |
| switch gate after vdd ramps to zero (own row) | within 0.5 V | 35.6 uV | ff_hot | over four decades | 4.0 uV |
| peak drain voltage while vdd ramps to zero (own row) | at most 5.0 V | 4.16 V | ff_cold | 0.84 V | 3.55 V |
| peak drain voltage on a reset in a packet, 2.0 V (own row) | at most 5.0 V | 3.96 V | ff_cold | 1.04 V | 3.72 V |
| level shifter skew (own row) | within 20 ps | -13.2 ps | ff_cold | 6.8 ps | -2.4 ps |
| sequencer outputs off their clock edges, RTL and gates (own row) | 0 | 0 | every corner |  | 0 |
| sequencer testbench failures | 0 | 0 | RTL, run once |  |  |
| sequencer outputs unknown after reset | 0 | 0 | RTL, run once |  |  |
| sequencer setup slack, routed, 5 % derate | at least 0 ns | 5.57 ns | flow's slow corner | 5.57 ns |  |
| sequencer hold slack, routed, 5 % derate | at least 0 ns | 0.100 ns | flow's fast corner | 0.100 ns |  |
| sequencer detailed-route violations | 0 | 0 | run once |  |  |

On-time limit: `pa` prints the highest voltage of the limit's output over its last 20 cycles, 0.10 V (tt), 0.07 V (ss_hot), 0.08 V (ss_cold), 0.11 V (ff_hot) and 0.16 V (ff_cold) of vdrv, so it never acts on a normal pulse at 915 MHz. The `limit` bench (860 MHz, 2.0 V) holds the timer's output high from just before the carrier sticks, so the limit alone ends that pulse:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| normal on-phase at the gate's 1.0 V (ps) | 457 | 452 | 449 | 469 | 453 |
| stuck pulse that the limit ends (ps) | 883 | 1245 | 963 | 864 | 691 |
| ratio | 1.93 | 2.75 | 2.15 | 1.84 | 1.53 |
| drain's peak after it (V) | 4.59 | 4.50 | 4.52 | 4.67 | 4.66 |
| crossing less the stuck pulse, extrapolated, reads low (ps) | 231 | 378 | 289 | 178 | 152 |
| limit's output on the 20 normal pulses before (V) | 0.09 | 0.08 | 0.09 | 0.10 | 0.22 |

The set time is longer than the 1.25 to 1.35 on-phases that the plan chose, because the crossings where a stuck pulse takes the drain to 5.0 V were measured at 821 ps (ff_cold) to 1484 ps (ss_hot), far later than estimated (`doc/recorded_runs.rst`, design notes). With the timer's output tied high in a copy (`make timer-held-high`, a deliberate test bug) the drain stays at or under 3.95 V at every corner.

`inswing` ends in `SIGNOFF OPEN`, because its own row `driver_supply` is missed and listed in `signoff/pending`, and `inswing_core` ends in `SIGNOFF PASS`. The PAE row is a stretch row and is missed; the back-off stretch row is met on the model. The datasheet (`doc/datasheet.rst`) gives every row at every corner. `signoff/pending`, which CI prints, holds the driver supply (63.5 mW against 45 mW, with eleven recorded sizing attempts) and two findings that no row covers: a stuck pulse reaches 5.78 V with the loop's control forced to vdrv at ss_cold, and the sequencer's Icarus model starts with an unknown register in three benches. Output power over the band at ss_hot (13.34, 13.14 and 13.02 dBm at 860, 915 and 960 MHz) and the on-time loop at the six crossings of the ranges are recorded runs (`doc/recorded_runs.rst`) from before the core was redrawn.

### The drawn core

`signoff run signoff/inswing_core.toml` ends in SIGNOFF PASS: DRC (KLayout deck and Magic), LVS (netgen), extraction, `core_output_power` at every corner and both planted faults, the layout's (which LVS catches) and the shunt's (which `core_output_power` catches). The core is 7207.7 um² with 1012 fF of extracted wiring capacitance (`inswing_core.wiring_fF`): 577 fF from drain to vss, most of it under the met4 vss plane, and 288 fF on the switch gate, against 347 fF before the redraw. The last stage takes its pfets' and nfets' inputs apart, for a break-before-make drive that no sizing attempt has yet made pay (see Driver supply). Its straps are sized against the kit's current-density limits scaled to 125 C, path by path (`layout/current_density.rst`). Its own bench drives both inputs from a copy of the driver's output stage, fed by a vdrv-level pulse, into the board network:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `core_output_power` (at least 13 dBm) | 15.67 | 13.30 | 14.53 | 16.47 | 17.23 |

![core layout](doc/inswing_core_layout.png)

`make layout-png` writes the picture from the GDS (`layout/layout_png.py`).

### Change from the schematic core

The same rows with every block as its schematic (`signoff sim signoff/inswing.toml pa band --schematic`, the core with no wiring loads), against the first drawn core extracted, in the fresh-clone CI run made before the on-time loop, the driver's cut timing and the benches' Newton tolerance last changed. Both columns are from before those changes and before the core was redrawn, so they compare like with like; the redrawn core was not compared with its schematic this way, and the figures above are within 0.05 dB and 0.5 point of efficiency of the extracted column.

| row | netlist | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| output power (dBm) | schematic core | 15.87 | 13.50 | 14.82 | 16.59 | 17.51 |
| | extracted core | 15.62 | 13.17 | 14.55 | 16.35 | 17.30 |
| | change | -0.25 | -0.33 | -0.27 | -0.24 | -0.21 |
| drain efficiency (%) | schematic core | 64.0 | 56.2 | 63.0 | 62.6 | 68.6 |
| | extracted core | 61.8 | 53.6 | 60.5 | 61.0 | 66.9 |
| | change | -2.2 | -2.6 | -2.5 | -1.6 | -1.7 |
| output power spread (dB, tt only) | schematic core | 0.18 | | | | |
| | extracted core | 0.21 | | | | |
| | change | +0.03 | | | | |

The schematic-core run was made with the on-time limit's discharge device at 1.1 um, before it became 0.9 um; the limit is idle in these runs except at ff_cold, where the change moved output power by 0.007 dB in `band`.

### Driver supply

`pa` gives the driver supply as a whole: 63.5 mW at tt with the extracted core, against the project's own row of 45 mW, which stays open in `signoff/pending`. The split by stage is the recorded run `driver_split` (`make records`, schematic core, because device currents are read by instance name; 59.0 mW in all at tt): the core's last stage 26.4 mW, the driver's output stage 16.1 mW and the stage before it 6.2 mW, the last carrier gate 2.7 mW, the carrier inverter 1.5 mW, and the input inverters, timer, on-time loop, latches and limit 6.1 mW. Eleven sizing attempts, with split inputs and break-before-make drives, smaller last stages and smaller carrier gates, are in the design notes: those that saved supply lost 0.15 to 1.6 dB of output power at ss_hot, where the row has 0.16 dB in hand, and the others saved nothing, so the driver keeps one output stage into both inputs. At 10 dB back-off (`pa` at 0.54 V drain supply, tt) the driver still takes 62.2 mW, and PAE is 4.2 %.

### CI time

The last fresh-clone run of `.ci/run` (a clone of main beside a copy of `../shared`, empty HOME), made with `make ci-cpu` on an 8-core AMD EPYC virtual machine with 24 GB and nothing else running, on commit 9beea5e (the commits after it change documents only), was green and took 22.7 minutes, with 169.9 minutes of CPU (user and system time of the whole run). `inswing` ended in `SIGNOFF OPEN` with only the listed driver supply row missed, and `inswing_core` in `SIGNOFF PASS`. The run before it on the same machine, on commit 67d5bac (the same circuits, with the driver benches' hook-up not yet shared), took 21.4 minutes and 160.0 minutes of CPU, and the two before those, before the benches below were cut and the core redrawn, 22.8 and 25.9 minutes (172.2 and 195.6 minutes of CPU), so the machine itself moves by about a tenth from run to run. The benches of those two earlier runs took 31.6 minutes (232 minutes of CPU) in a fresh-clone run made in an earlier session on another 8-core machine, and 13.0 minutes (93 minutes of CPU) on a third, so CPU minutes on one machine are no measure of another's: the budget of 200 CPU minutes and 30 minutes holds on this machine, and on the slowest one seen it would need the cut to go on.

CPU by bench in the last run, as `make ci-cpu` printed it (pidstat beside `.ci/run`, tallied by `doc/cpu_table.py`):

| bench or step | runs | CPU minutes | share |
|---|---|---|---|
| on_time_loop | 5 | 22.2 | 13 % |
| on_time_mismatch | 30 | 15.4 | 9 % |
| wakeup | 5 | 13.6 | 8 % |
| pa | 10 | 12.7 | 8 % |
| wakeup_peak | 5 | 12.3 | 7 % |
| reset_in_packet | 5 | 11.0 | 7 % |
| vdd_loss | 5 | 9.6 | 6 % |
| carrier_loss | 5 | 8.1 | 5 % |
| model |  | 8.0 | 5 % |
| receiver_start | 5 | 7.9 | 5 % |
| powerdown | 5 | 7.5 | 4 % |
| receiver_duty | 30 | 7.0 | 4 % |
| fault clamp_bleed_to_vdrv | 5 | 6.2 | 4 % |
| vdd_absent | 5 | 6.0 | 4 % |
| level_shifter | 5 | 4.3 | 3 % |
| band | 1 | 2.9 | 2 % |
| core | 5 | 2.4 | 1 % |
| limit | 5 | 2.3 | 1 % |
| sequencer_timing | 5 | 2.3 | 1 % |
| fault shunt_mim_density | 5 | 2.1 | 1 % |
| sequencer flow (OpenROAD, Yosys, KLayout) |  | 1.8 | 1 % |
| signoff itself |  | 0.5 | 0 % |
| set-up, build and pytest |  | 0.5 | 0 % |
| core DRC, LVS and extraction |  | 0.4 | 0 % |
| fault switch_gate_bar_short |  | 0.1 | 0 % |
| receiver_loop | 5 | 0.1 | 0 % |
| other |  | 0.0 | 0 % |
| fault sequencer_drain_direction |  | 0.0 | 0 % |
| sequencer_bench | 1 | 0.0 | 0 % |
| sequencer bench and reset test (Icarus) |  | 0.0 | 0 % |
| all | | 167.3 | |

The table sums pidstat's one-second samples of each process by the run folder on its command line, so it misses each process's last second and anything shorter, and holds 167.3 of the 169.9 minutes that `time` gave the whole run. With ten jobs a configuration and both configurations side by side the machine is full, and every run is slower than alone: a 40 ns whole-chain run took 13.2 s of CPU alone and 18 to 27 s each with eight copies side by side. The CPU minutes of a full 8-core machine therefore count the same work one and a half to two times over; on a 2-core machine the same benches would take roughly an hour, an estimate from that ratio that was not run.

`sequencer_timing`, `vdd_loss` and `reset_in_packet` were cut to the time their figures need before this run (earlier enable edges and a 400 ps step limit in the first, 150 ns and 30 ns less of quiet run in the others), each shown at every corner to give the same judged figures (`doc/recorded_runs.rst`): from 5.9, 14.3 and 13.4 CPU minutes in the run of 172.2 minutes to 2.3, 9.6 and 11.0 here. No shorter `on_time_loop` gave the same phase margin: shorter records, an earlier step, looser time-step control and device bypass each moved it by 0.65 to 4.4 degrees at some corner, and on the driver, clamp and core alone, fed from a vdrv-level pulse, it gives 60.9 degrees at ss_hot against the whole chain's 66.9.

Earlier cuts, each shown before and after in `doc/recorded_runs.rst`: the whole-chain benches (`pa`, `band`, `wakeup`, `wakeup_peak`, `reset_in_packet`, `vdd_loss`, `carrier_loss`, `on_time_mismatch`) and `powerdown` run at twice ngspice's default reltol, which takes a third of the Newton iterations away while moving no judged figure at tt by more than 0.01 dB, 0.01 point of on-time or 3 mV; `core` runs under a 20 ps step limit; `make signoff` gives `signoff run` ten jobs, so that each planted fault reruns its five corners in one wave; and the reset in `wakeup`, `wakeup_peak` and `reset_in_packet` is released ahead of the first clock edge.

`.ci/run` installs what it uses (make, patch, gawk, python3-venv from apt where missing; NumPy, SciPy, matplotlib, pytest and gdstk into `build/venv`), checks that ngspice, Icarus, Yosys, OpenROAD with its flow, signoff and the PDK are there, needs nothing in HOME, and exits non-zero if a check fails or cannot run.

## Model

`model/` gives output power and drain efficiency of the power stage from block runs at one corner, so the curves against frequency, drain supply and temperature need no whole-chain run each. It solves the periodic steady state over one period of the switch, the drain's shunt capacitance, the drain and vss bond wires (in series, because the switch current returns through the down-bonds), the dc feed and the two-section ladder with its Q-40 losses into 50 ohms. The board's values are read by element name from `circuits/inswing_network.spice`. The switch is its measured drain current against gate and drain voltage, the drain capacitance is the charge at the peak swing over the peak, and the gate is its measured waveform over one period with the on-time at which the on-time loop balances. Because the switch current depends on the drain voltage, the period is solved by Newton's method on the whole drain waveform, each pass exact over 512 steps (`scipy.linalg.expm`). The class-E_VV design set in `sizing/` uses the same periodic solver, and the ladder synthesis uses SciPy's Nelder-Mead.

The command bench `model` runs at each corner on the extracted core, with the other blocks as their schematics:

| part | run | gives |
|---|---|---|
| switch | `.dc` of the core's switch, drain -0.5 V to 3 VDD, gate 0 to 1.1 vdrv, in 50 mV steps | drain current surface, R_on |
| drain | 2 ns ramp of the drain to 3 VDD with the switch off | charge against voltage, C |
| gate | driver, clamp and core on the board from a vdrv-level carrier high for 55 % of the period, the loop's control node held by a source: five levels of two cycles, then runs of ten cycles by the secant until the slicer's average meets its reference | gate waveform, 10 to 90 % edges, on-time at 1.0 V |
| model | the steady state at 915 MHz and the corner's drain supply, and the drain supply 10 dB down in output power (`scipy.optimize.brentq`) | `pout_model_dbm`, `backoff_de_pct` |
| whole chain | `benches/pa.sp` with its includes, at the same corner | `pout_chain_dbm`, `pout_error_db` |

From the `model` bench in the fresh-clone CI run above (model against extracted core and schematic blocks):

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| R_on at the gate's top (ohm) | 2.17 | 3.46 | 1.93 | 2.66 | 1.61 |
| drain capacitance (pF) | 6.22 | 6.86 | 6.84 | 5.62 | 5.61 |
| gate rise / fall (ps) | 178 / 167 | 210 / 230 | 178 / 157 | 185 / 196 | 137 / 132 |
| on-time, model / transistors (%) | 40.04 / 39.90 | 40.17 / 39.09 | 40.04 / 39.42 | 40.47 / 40.36 | 40.33 / 39.99 |
| output power, model / transistors (dBm) | 15.56 / 15.60 | 13.20 / 13.16 | 14.50 / 14.50 | 16.31 / 16.33 | 17.25 / 17.27 |
| `model_agreement` (at most 0.8 dB) | 0.04 | 0.04 | 0.009 | 0.02 | 0.02 |
| drain efficiency, model / transistors (%) | 61.9 / 61.4 | 54.0 / 53.3 | 60.4 / 60.0 | 61.5 / 60.8 | 67.2 / 66.6 |
| `backoff_efficiency` (stretch, at least 30 %) | 62.5 | 55.0 | 60.7 | 62.5 | 67.6 |
| drain supply at back-off (V) | 0.54 | 0.46 | 0.48 | 0.59 | 0.61 |
| CPU: block runs / model / whole chain (s) | 13.2 / 5.3 / 78.9 | 16.7 / 4.8 / 66.4 | 17.4 / 4.7 / 77.8 | 16.1 / 6.4 / 80.3 | 20.5 / 6.3 / 95.4 |

The CPU times are from that run, with ten jobs on eight cores; `make model-sweep`, which runs the corners one at a time, took 8 to 12 s of block runs and 32 to 46 s of whole chain a corner in its last run, and 14 to 23 s and 62 to 106 s in the one before: the machine's speed and load move that much. Back-off efficiency stays near the full-power figure because the network is linear and the switch works deep in triode, so the waveforms scale nearly with the supply, save the drain junction's capacitance, which grows as the swing falls.

Output power moves most with the on-time, then R_on and C (`model/sensitivity.py` on the block figures of `make model-sweep`, each moved alone, run after the last circuit change; `records/model_sensitivity.txt` holds every corner):

| parameter moved | tt (dB per unit) | ss_hot (dB per unit) |
|---|---|---|
| on-time, per point | +0.155 | +0.158 |
| switch R_on, per % | -0.017 | -0.025 |
| drain capacitance, per % | -0.013 | -0.013 |
| bond wires (drain and vss), per % | -0.009 | -0.006 |
| gate fall time, per ps | -0.003 | -0.004 |
| gate rise time, per ps | -0.003 | -0.003 |

The on-time is where the model's error comes from. At ss_hot the gate run balances the loop at 40.17 % where the whole chain holds 39.09 %, which alone puts the model about 0.17 dB high, and the rest of the model sits about 0.1 dB low, so the two partly cancel. In the model's own tests a factor of 2 in R_on or C moves output power by 0.4 dB or more. `make model-sweep` writes the datasheet's curves (`doc/model_curves.png`, `doc/model_waveforms.png`), `records/model_sweep.csv` and the sensitivities, here from a run on the committed circuits. Between the cold and hot corner runs of one process the sweep takes every block figure (the switch's current surface, the drain's charge curve and the gate waveform) as linear in temperature: each moves smoothly with temperature over -40 to 125 C, and a block run at each temperature would cost a corner each. tt is run at 27 C only, so its temperature curve is not drawn.

![model curves](doc/model_curves.png)

![model waveforms](doc/model_waveforms.png)

## Getting started

The project needs the tools of this machine's kind: ngspice 45 with d_cosim, Icarus Verilog, Yosys with `read_slang`, Magic and netgen (through `signoff`), the sky130A PDK under `$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` and KLayout (for the sequencer's flow), Python 3 with NumPy, SciPy, matplotlib, pytest and gdstk (installed into `build/venv` by the first command), and `signoff`, the sign-off command. `signoff` judges every row of the specification, and the drawn core's DRC, LVS and extraction. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the main bench at typical (builds the sequencer, the core's layout and its extraction, and a Python environment in `build/` first):

```
make pa
```

Run the tests, which is what CI runs (`.ci/run` installs what is missing and then calls it):

```
make test
```

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one hand-written subcircuit a block, the analog top and the board network |
| `layout/` | the core's layout script (gdstk), its current-density budget, the merge of its extracted fingers, the picture of the layout, and their make rules |
| `rtl/` | the sequencer in SystemVerilog, and its build rules |
| `tb/` | the sequencer's self-checking testbench and reset test (Icarus), and their make rules |
| `flow/` | the sequencer's OpenROAD flow script, its config.mk and SDC |
| `model/` | the Python model, its command bench `model` and the datasheet sweep (`make model-sweep`) |
| `benches/` | plain ngspice decks, their shared set-up includes, and the envelope post script of `wakeup` |
| `sizing/` | the class-E_VV design-set solver, the ladder synthesis and the device sweeps (`make sizing`) |
| `signoff/` | the two configurations, the copies of the locked limits and the pending list |
| `records/` | the configuration of the crossings of the ranges (`make crossings`), and the model sweep's figures and sensitivities (`make model-sweep`) |
| `tests/` | pytest of the solver, the model, the post script, the finger merge, the flow's figures, the datasheet table and the CPU table, the planted faults, and the patch of the timer-held-high run (`tests/cases/`) |
| `doc/` | the datasheet, design review, design notes, recorded runs, the curves and the layout picture, and the scripts of the results and CPU tables |

## Tests

`make test` runs pytest on the sizing code, the model, the wakeup post script, the finger merge, the flow script's reading of its figures, the datasheet's table and the CPU table, builds the sequencer and the core's layout from source, and runs `signoff run` whole on each configuration in `signoff/`. Four planted faults are patches that `signoff` applies to a copy, and each must turn a passing row into a miss:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/clamp_bleed_to_vdrv.patch` | the clamp's bleed resistor returned to vdrv | `powerdown_current` |
| `tests/faults/shunt_mim_density.patch` | the shunt MIM sized from half the kit's capacitance density, in schematic and layout alike, which doubles it and moves the model's drain capacitance from 6.1 to 11.4 pF | `core_output_power` |
| `tests/faults/switch_gate_bar_short.patch` | the switch's gate bar drawn one finger short | `lvs` |
| `tests/faults/sequencer_drain_direction.patch` | the sequencer's register drained from the receiver end | `sequencer_bench` |

`make records` runs the recorded runs that no row uses (the carrier lost and restored in a packet, a stuck carrier, the driver supply split by stage, `pa` at 10 dB back-off, and the core's currents for its current-density budget), `make timer-held-high` runs a stuck carrier at every corner in a copy whose on-phase timer is tied high (`tests/cases/timer_held_high.patch`, a deliberate test bug), `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make model-sweep` writes the datasheet's curves; all are recorded in `doc/recorded_runs.rst`, and none is part of CI. `make ci-cpu` runs `.ci/run` with pidstat beside it and prints its CPU by bench; it needs pidstat from Debian's sysstat, which CI does not install.

## Sequencer verification

The sequencer's logic has three benches of its own in `signoff/inswing.toml`. Each is a command run once (logic has no analog corner) and each is also a make target. The figures below are from the runs made here with `signoff sim signoff/inswing.toml BENCH --corner tt` on the RTL as committed.

| bench | make target | figure | run here |
|---|---|---|---|
| sequencer_bench | `make sequencer-bench` | failures | 0 |
| sequencer_reset | `make sequencer-reset` | unknown_outputs | 0 |
| sequencer_flow | `make sequencer-flow` | setup_slack_ns, hold_slack_ns, route_violations | 5.57 ns, 0.100 ns, 0 |

### Testbench

`tb/sequencer_tb.sv` runs the RTL in Icarus with the kit's functional model of the clock gate, beside a behavioural model that counts the stages that are on and the clocks since reset release. Every output is compared with the model in the middle of every clock and just after each reset assertion, and every mismatch is printed with its time. The bench also checks that the outputs always form a thermometer code, move by at most one stage a clock in the direction that enable asks for, and change only at a clock edge or a reset assertion, never twice in one time step.

Enable is launched 1 ns after a clock edge, as from a register on the same clock, and rst_n moves at a random point of the cycle. Directed cases come first: enable pulses of 1 to 16, 64 and 200 clocks, reversals at one, two and three stages in both directions, reset at each of the five register values with enable high and with enable low, reset again before the first and before the second clock after release, and enable high at release or launched on each of the first four clocks after it. About 19,000 clocks of random traffic from seed 1 follow. A case that the run did not reach counts as a failure. The whole run is 19,904 clocks and takes about a second.

The bench prints what happens when enable comes within two clocks of reset release. The datasheet asks for enable to be launched on the third clock after release or later.

| enable | first sampled high on clock | receiver_on on clock |
|---|---|---|
| high at release | 1 | 3 |
| launched on the first clock after release | 2 | 3 (one clock late) |
| launched on the second clock | 3 | 3 |
| launched on the third clock | 4 | 4 |

An enable pulse of one clock sampled on clock 1 or 2 is lost, because the synchroniser still holds the register clear. No stage glitches or is skipped in any of these cases.

### Reset test

`tb/sequencer_reset_tb.sv` starts with the register, the synchroniser, the clock gate's latch, rst_n and enable all unknown. It asserts reset with enable still unknown, holds it for four clocks, brings enable low half a clock before release and then sends an eight-clock pulse. The same is repeated in the middle of a wake-up. Each output is sampled in the middle of each of the 32 clocks that follow each assertion (64 clocks in all), and every X or Z counts in unknown_outputs. In a scratch copy whose register had no reset the count was 6.

### Flow

`flow/run_flow.py` takes the RTL through the stock OpenROAD flow for sky130hd in `$FLOW_HOME` (synthesis through Yosys' slang frontend) with `flow/config.mk` and `flow/inswing_sequencer.sdc`, and writes everything under `build/flow/`. The SDC gives the 32 MHz clock 0.25 ns of setup and 0.1 ns of hold uncertainty. The inputs enable and rst_n arrive 0.2 ns (least) to 6.25 ns (a fifth of the period) after the clock, as from a register on the same clock. The outputs get a quarter period to settle, and every delay is derated by 5 % early and late. The flow repairs at two corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), the kit's Liberty files nearest the specification's ss and ff corners, with 0.1 ns of setup and hold margin and two threads. The script then times `6_final.odb` in one session a corner, with its parasitics extracted again by OpenRCX, and prints the worst slack of the two.

| corner | setup slack | hold slack |
|---|---|---|
| slow | 5.57 ns | 0.56 ns |
| fast | 6.90 ns | 0.100 ns |

The worst setup path is the clock to driver_on against the output budget, and the worst hold path is the synchroniser's first flop into its second. The routed block has 28 cells besides taps and fill, among them 7 port buffers and 4 hold delay gates (two on rst_n, one on enable, one on the synchroniser's output into the register's reset). Detailed routing ends with no violations. The `signoff sim` run took 129 s of wall time and 149 s of CPU on this machine.
