# inswing

inswing is an 860 to 960 MHz class-E_VV power amplifier hard macro on SKY130 for the sub-GHz transmitter of industrial and automotive sensor nodes. A 0 dBm carrier is squared by a self-biased receiver, lifted from the 1.8 V core supply to the 3.3 V driver supply by a pulsed level shifter, and drives a 1 mm thick-oxide switch with a 5.1 pF MIM shunt. The driver ends each on-phase with a timer whose current an on-time loop sets, so the switch is on for 40 % of the period at every corner, and a one-shot ends any pulse that runs long, whatever the supplies, hold or the clamp do. The drain leaves the die through a bond wire into a dc-feed inductor and a two-section LC ladder that holds the fundamental load flat across the band. A sequencer clocked at 32 MHz brings the blocks out of power-down one clock apart, so the wake-up time is set to the nanosecond, and takes them back in reverse order. A Python model, fed by block runs at each corner, gives output power and drain efficiency against frequency, drain supply and temperature, and the datasheet is `doc/datasheet.rst`.

```
        core vdd 1.8 V                          driver vdrv 3.3 V                                       board
rf_in --| |--[receiver]--[level shifter]--[driver: gate 1, timer, gate 2 + limit, taper]--[core: last stage, switch, shunt]--drain--L_feed--vdrain
                |   (own ground vss_rx)            |      ^ control          |  hold                  | gate                 '--L1--+--L2--+--C_block--50 ohm
                |                                  |   [on-time loop]<-------+--------------------------+                              C1     C2
                |                                  |                         '----------[clamp]---------'
clk, enable, rst_n --[sequencer]-- receiver_on, shifter_on, driver_on, clamp_off, ready
```

## Results

The figures are from the last fresh-clone runs of `.ci/run` (empty HOME, 8 cores; see CI time below), which agree to the digits printed here, and in each of which `signoff run` judged both configurations, `signoff/inswing.toml` for the whole amplifier and `signoff/inswing_core.toml` for the drawn core. The core is drawn: every bench of the whole amplifier simulates Magic's extraction of it, with its parallel fingers merged into one instance each (`layout/merge_parallel.py`; the design notes say why), and the receiver, level shifter, driver with its on-time loop, and clamp are simulated from their schematics. `signoff` reports the rows as "met on the schematic" because those blocks are not drawn. The model's rows compare the Python model, fed by block runs at the same corner, with the whole chain, and the sequencer's rows come from Icarus and from the OpenROAD flow. "Worst" is the worst of the corners tt, ss and ff at -40 C and 125 C; rows marked "own row" are the project's, from the design review.

| row | limit | worst | where | margin | typical (tt) |
|---|---|---|---|---|---|
| output power, 915 MHz | at least 13 dBm | 13.14 dBm | ss_hot | 0.14 dB | 15.60 dBm |
| drain efficiency, 915 MHz | at least 40 % | 53.6 % | ss_hot | 13.6 points | 61.8 % |
| output power spread, 860 to 960 MHz | at most 1.0 dB | 0.21 dB | tt only | 0.79 dB | 0.21 dB |
| peak drain voltage at 2.0 V | at most 5.0 V | 4.08 V | ff_cold | 0.92 V | 3.76 V |
| power-down current, all supplies | at most 5 uA | 0.62 uA | ff_hot | 4.38 uA | 0.23 uA |
| wake-up to within 0.5 dB | at most 200 ns | 172.7 ns | ss_hot | 27.3 ns | 151.9 ns |
| total supply power | at most 140 mW | 123.6 mW | tt only | 16.4 mW | 123.6 mW |
| PAE (stretch row) | at least 35 % | 28.5 % (missed) | tt only | 6.5 points short | 28.5 % |
| whole circuit with sequencer, typical | at least 13 dBm | 15.58 dBm | tt only | 2.58 dB | 15.58 dBm |
| whole circuit with sequencer, output power | at least 13 dBm | 13.14 dBm | ss_hot | 0.14 dB | 15.58 dBm |
| model against transistors, output power at 915 MHz | at most 0.8 dB | 0.059 dB | ss_hot | 0.74 dB | 0.018 dB |
| drain efficiency at 10 dB back-off, model (stretch row) | at least 30 % | 55.4 % | ss_hot | 25.4 points | 63.0 % |
| receiver loop phase margin | at least 60 deg | 86.0 deg | ss_cold | 26.0 deg | 88.0 deg |
| receiver start-up | at most 60 ns | 26.2 ns | ss_hot | 33.8 ns | 18.6 ns |
| receiver duty, 30 mismatch samples | 47 to 53 % | 50.11 to 50.91 % | tt, 30 samples | 2.09 points |  |
| core alone, output power (inswing_core) | at least 13 dBm | 13.45 dBm | ss_hot | 0.45 dB | 15.50 dBm |
| switch on-time at 1.0 V (own row) | 38 to 42 % | 39.07 to 40.39 % | ss_hot, ff_hot | 1.07 points | 39.87 % |
| on-time loop phase margin (own row) | at least 60 deg | 66.9 deg | ss_hot | 6.9 deg | 85.0 deg |
| switch on-time, 30 mismatch samples (own row) | 38 to 42 % | 39.01 to 40.27 % | tt, 30 samples | 1.01 points |  |
| peak drain voltage over wake-up and shut-down at 2.0 V (own row) | at most 5.0 V | 4.05 V | ff_cold | 0.95 V | 3.75 V |
| peak drain voltage when the carrier stops, 2.0 V (own row) | at most 5.0 V | 4.08 V | ff_cold | 0.92 V | 3.76 V |
| switch gate after the carrier stops, 2.0 V (own row) | within 0.5 V | 1.1 uV | ff_hot | over five decades | 0.9 uV |
| drain current after the carrier stops, 2.0 V (own row) | within 1 mA | 0.21 uA | ff_hot | over three decades | 0.002 uA |
| switch gate with vdd absent, state preset on (own row) | within 0.5 V | 0.14 uV | ff_hot | over five decades | 0.05 uV |
| switch gate after vdd ramps to zero (own row) | within 0.5 V | 0.23 uV | ff_hot | over five decades | 0.06 uV |
| peak drain voltage while vdd ramps to zero (own row) | at most 5.0 V | 4.20 V | ff_cold | 0.80 V | 3.58 V |
| peak drain voltage on a reset in a packet, 2.0 V (own row) | at most 5.0 V | 3.99 V | ff_cold | 1.01 V | 3.73 V |
| level shifter skew (own row) | within 20 ps | -13.2 ps | ff_cold | 6.8 ps | -2.4 ps |
| sequencer outputs off their clock edges (own row) | 0 | 0 | tt |  | 0 |
| sequencer testbench failures | 0 | 0 | RTL, run once |  |  |
| sequencer outputs unknown after reset | 0 | 0 | RTL, run once |  |  |
| sequencer setup slack, routed, 5 % derate | at least 0 ns | 5.57 ns | flow's slow corner | 5.57 ns |  |
| sequencer hold slack, routed, 5 % derate | at least 0 ns | 0.100 ns | flow's fast corner | 0.100 ns |  |
| sequencer detailed-route violations | 0 | 0 | run once |  |  |

On-time limit: `pa` prints the highest voltage of the limit's output over its last 20 cycles, 0.14 V (tt), 0.07 V (ss_hot), 0.09 V (ss_cold), 0.30 V (ff_hot) and 0.87 V (ff_cold) of vdrv, and `band` at tt 0.18, 0.14 and 0.12 V at 860, 915 and 960 MHz: far from vdrv on every normal pulse, so the loop's on-phase stays under the limit. At ff_cold and 860 MHz it reaches 1.26 V of 3.6 V, so there the limit sits close above the longest normal pulses (`doc/recorded_runs.rst`).

Both configurations end in `SIGNOFF PASS`. The PAE row is a stretch row and is missed; the back-off stretch row is met on the model. The datasheet (`doc/datasheet.rst`) gives every row at every corner. `signoff/pending`, which CI prints, is empty: every row is met and every part of the specification is built. Output power over the band at ss_hot (13.34, 13.14 and 13.02 dBm at 860, 915 and 960 MHz) and the on-time loop at the six crossings of the ranges are recorded runs (`doc/recorded_runs.rst`); both were short before the on-time loop and the driver's cut timing changed (`doc/design_notes.rst`).

### The drawn core

`signoff run signoff/inswing_core.toml` ends in SIGNOFF PASS: DRC (KLayout deck and Magic), LVS (netgen), extraction, `core_output_power` at every corner and the planted layout fault, which LVS catches. The core is 6834.9 um² with 943.6 fF of extracted wiring capacitance (`inswing_core.wiring_fF`), 459 fF of it from drain to vss. Its own bench drives the core's input from a vdrv-level pulse with 120 ps edges through 65 ohm into the board network:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `core_output_power` (at least 13 dBm) | 15.50 | 13.45 | 14.15 | 16.58 | 17.09 |

![core layout](doc/inswing_core_layout.png)

`make layout-png` writes the picture from the GDS (`layout/layout_png.py`).

### Change from the schematic core

The same rows with every block as its schematic (`signoff sim signoff/inswing.toml pa band --schematic`, the core with no wiring loads), against the core extracted in the fresh-clone CI run made before the on-time loop, the driver's cut timing and the benches' Newton tolerance last changed. Both columns are from before those changes, so they compare like with like; the figures above moved by at most 0.06 dB (ss_cold) and 0.06 point of efficiency since.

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

`pa` gives the driver supply as a whole (63.9 mW at tt with the extracted core). Device currents are read by instance name, which only the schematic netlist keeps, so the split by stage is the recorded run `driver_split` (`make records`, schematic core, 58.9 mW in all at tt): the core's last stage 26.4 mW, the driver's output stage 16.1 mW and the stage before it 6.2 mW, the last carrier gate 2.7 mW, the carrier inverter 1.5 mW, and the input inverters, timer, on-time loop, latches and limit 6.0 mW. No sizing change was made against it yet, and PAE stays under its stretch row.

### CI time

The last fresh-clone run of `.ci/run` (empty HOME), made with `make ci-cpu` on an 8-core AMD EPYC virtual machine with 24 GB and nothing else running, on the circuits and benches committed now (commit c4f9477; the commits after it change documents only), was green with both configurations in `SIGNOFF PASS` and took 22.8 minutes, with 172.2 minutes of CPU. The run before it on the same machine, on the same circuits and benches (commit fb782ee), took 25.9 minutes and 195.6 minutes of CPU, so the machine itself moves by about a tenth from run to run. Both gave every figure of the runs before them to the digits printed here: the datasheet's results table made from each is the committed file, unchanged. The same circuits and benches took 31.6 minutes (232 minutes of CPU) in a fresh-clone run made in an earlier session on another 8-core machine, and 22.2 minutes in the project's own CI.

CPU by bench in the last run, as `make ci-cpu` printed it (pidstat beside `.ci/run`, tallied by `doc/cpu_table.py`):

| bench or step | runs | CPU minutes | share |
|---|---|---|---|
| on_time_loop | 5 | 22.8 | 13 % |
| vdd_loss | 5 | 14.3 | 8 % |
| wakeup | 5 | 13.9 | 8 % |
| wakeup_peak | 5 | 13.6 | 8 % |
| reset_in_packet | 5 | 13.4 | 8 % |
| on_time_mismatch | 30 | 12.9 | 8 % |
| pa | 10 | 11.6 | 7 % |
| powerdown | 5 | 8.1 | 5 % |
| carrier_loss | 5 | 7.9 | 5 % |
| model |  | 7.6 | 5 % |
| receiver_start | 5 | 6.8 | 4 % |
| receiver_duty | 30 | 6.1 | 4 % |
| sequencer_timing | 5 | 5.9 | 3 % |
| fault clamp_bleed_to_vdrv | 5 | 5.9 | 3 % |
| vdd_absent | 5 | 5.1 | 3 % |
| level_shifter | 5 | 3.7 | 2 % |
| band | 1 | 2.9 | 2 % |
| fault shunt_mim_density | 5 | 1.9 | 1 % |
| sequencer flow (OpenROAD, Yosys, KLayout) |  | 1.8 | 1 % |
| core | 5 | 1.8 | 1 % |
| signoff itself |  | 0.5 | 0 % |
| set-up, build and pytest |  | 0.5 | 0 % |
| core DRC, LVS and extraction |  | 0.4 | 0 % |
| fault switch_gate_bar_short |  | 0.1 | 0 % |
| other |  | 0.1 | 0 % |
| receiver_loop | 5 | 0.1 | 0 % |
| fault sequencer_drain_direction |  | 0.0 | 0 % |
| sequencer_bench | 1 | 0.0 | 0 % |
| sequencer bench and reset test (Icarus) |  | 0.0 | 0 % |
| all | | 169.6 | |

The table sums pidstat's one-second samples of each process by the run folder on its command line, so it misses each process's last second and anything shorter, and holds 169.6 of the 172.2 minutes that `time` gave the whole run. With ten jobs a configuration and both configurations side by side the machine is full, and every run is slower than alone: a 40 ns whole-chain run took 13.2 s of CPU alone and 18 to 27 s each with eight copies side by side. The CPU minutes of a full 8-core machine therefore count the same work one and a half to two times over; on a 2-core machine the same benches would take roughly an hour, an estimate from that ratio that was not run.

Three changes cut the CPU by a fifth before these runs. The whole-chain benches (`pa`, `band`, `wakeup`, `wakeup_peak`, `reset_in_packet`, `vdd_loss`, `carrier_loss`, `on_time_mismatch`) and `powerdown` run at twice ngspice's default reltol: an accounting run showed three quarters of the time in device loads at 3.6 Newton iterations a time point, and reltol 2e-3 takes a third of the iterations away while moving no judged figure at tt by more than 0.01 dB, 0.01 point of on-time or 3 mV, and the power-down current by 0.4 %. `core` runs under a 20 ps step limit instead of its 4 ps print step, now that it takes the on-time from crossings. `make signoff` gives `signoff run` ten jobs, so that each planted fault reruns its five corners in one wave instead of four and then one. The reset in `wakeup`, `wakeup_peak` and `reset_in_packet` is released ahead of the first clock edge, which takes 31.25 ns of idle chain off each of their runs. Tried and undone: device bypass (figures moved by 0.02 dB with no clear gain), reltol 2e-3 in `on_time_loop` (its phase margin moved by 1 to 2 degrees), a 100 ps step limit in `vdd_absent` (no gain) and a 1 ns step limit in `powerdown` (its current moved by 1.7 % for a tenth of the time). `on_time_loop` on the driver, clamp and core alone, fed from a vdrv-level pulse, runs more than twice as fast but gives 60.9 degrees of phase margin at ss_hot against the whole chain's 66.9, so it keeps the whole chain. `doc/recorded_runs.rst` gives each before and after.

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
| drain capacitance (pF) | 6.09 | 6.73 | 6.72 | 5.50 | 5.49 |
| gate rise / fall (ps) | 179 / 171 | 213 / 236 | 179 / 161 | 187 / 200 | 138 / 134 |
| on-time, model / transistors (%) | 40.06 / 39.87 | 40.16 / 39.06 | 40.00 / 39.35 | 40.51 / 40.39 | 40.28 / 39.98 |
| output power, model / transistors (dBm) | 15.58 / 15.60 | 13.20 / 13.14 | 14.50 / 14.49 | 16.34 / 16.33 | 17.27 / 17.28 |
| `model_agreement` (at most 0.8 dB) | 0.02 | 0.06 | 0.003 | 0.01 | 0.01 |
| drain efficiency, model / transistors (%) | 62.4 / 61.8 | 54.3 / 53.6 | 60.9 / 60.5 | 61.8 / 61.0 | 67.6 / 67.0 |
| `backoff_efficiency` (stretch, at least 30 %) | 63.0 | 55.4 | 61.3 | 62.9 | 68.1 |
| drain supply at back-off (V) | 0.54 | 0.46 | 0.48 | 0.59 | 0.61 |
| CPU: block runs / model / whole chain (s) | 13.8 / 6.1 / 73.1 | 13.9 / 5.9 / 64.8 | 13.8 / 4.5 / 69.5 | 12.1 / 6.4 / 68.4 | 17.8 / 5.8 / 89.9 |

The CPU times are from that run, with ten jobs on eight cores; `make model-sweep`, which runs the corners one at a time, took 14 to 23 s of block runs and 62 to 106 s of whole chain a corner in its last run, and 7 to 9 s and 42 to 57 s in an earlier one: the machine's speed moves that much. Back-off efficiency stays near the full-power figure because the network is linear and the switch works deep in triode, so the waveforms scale nearly with the supply, save the drain junction's capacitance, which grows as the swing falls.

Output power moves most with the on-time, then R_on and C (`model/sensitivity.py` on the block figures of `make model-sweep`, each moved alone, run after the last circuit change; `records/model_sensitivity.txt` holds every corner):

| parameter moved | tt (dB per unit) | ss_hot (dB per unit) |
|---|---|---|
| on-time, per point | +0.155 | +0.159 |
| switch R_on, per % | -0.017 | -0.025 |
| drain capacitance, per % | -0.013 | -0.013 |
| bond wires (drain and vss), per % | -0.009 | -0.006 |
| gate fall time, per ps | -0.003 | -0.004 |
| gate rise time, per ps | -0.003 | -0.003 |

The on-time is where the model's error comes from. At ss_hot the gate run balances the loop at 40.16 % where the whole chain holds 39.06 %, which alone puts the model about 0.17 dB high, and the rest of the model sits about 0.1 dB low, so the two partly cancel. In the model's own tests a factor of 2 in R_on or C moves output power by 0.4 dB or more. `make model-sweep` writes the datasheet's curves (`doc/model_curves.png`, `doc/model_waveforms.png`), `records/model_sweep.csv` and the sensitivities, here from a run on the committed circuits. Between the cold and hot corner runs of one process the sweep takes every block figure (the switch's current surface, the drain's charge curve and the gate waveform) as linear in temperature: each moves smoothly with temperature over -40 to 125 C, and a block run at each temperature would cost a corner each. tt is run at 27 C only, so its temperature curve is not drawn.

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
| `layout/` | the core's layout script (gdstk), the merge of its extracted fingers, the picture of the layout, and their make rules |
| `rtl/` | the sequencer in SystemVerilog, and its build rules |
| `tb/` | the sequencer's self-checking testbench and reset test (Icarus), and their make rules |
| `flow/` | the sequencer's OpenROAD flow script, its config.mk and SDC |
| `model/` | the Python model, its command bench `model` and the datasheet sweep (`make model-sweep`) |
| `benches/` | plain ngspice decks, their shared set-up includes, and the envelope post script of `wakeup` |
| `sizing/` | the class-E_VV design-set solver, the ladder synthesis and the device sweeps (`make sizing`) |
| `signoff/` | the two configurations, the copies of the locked limits and the pending list |
| `records/` | the configuration of the crossings of the ranges (`make crossings`), and the model sweep's figures and sensitivities (`make model-sweep`) |
| `tests/` | pytest of the solver, the model, the post script, the finger merge, the flow's figures, the datasheet table and the CPU table, and the planted faults |
| `doc/` | the datasheet, design review, design notes, recorded runs, the curves and the layout picture, and the scripts of the results and CPU tables |

## Tests

`make test` runs pytest on the sizing code, the model, the wakeup post script, the finger merge, the flow script's reading of its figures, the datasheet's table and the CPU table, builds the sequencer and the core's layout from source, and runs `signoff run` whole on each configuration in `signoff/`. Four planted faults are patches that `signoff` applies to a copy, and each must turn a passing row into a miss:

| fault | slip | caught by |
|---|---|---|
| `tests/faults/clamp_bleed_to_vdrv.patch` | the clamp's bleed resistor returned to vdrv | `powerdown_current` |
| `tests/faults/shunt_mim_density.patch` | the shunt MIM sized from half the kit's capacitance density, in schematic and layout alike, which doubles it and moves the model's drain capacitance from 6.1 to 11.4 pF | `core_output_power` |
| `tests/faults/switch_gate_bar_short.patch` | the switch's gate bar drawn one finger short | `lvs` |
| `tests/faults/sequencer_drain_direction.patch` | the sequencer's register drained from the receiver end | `sequencer_bench` |

`make records` runs the recorded runs that no row uses (the carrier lost and restored in a packet, and the driver supply split by stage), `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make model-sweep` writes the datasheet's curves; all are recorded in `doc/recorded_runs.rst`, and none is part of CI. `make ci-cpu` runs `.ci/run` with pidstat beside it and prints its CPU by bench; it needs pidstat from Debian's sysstat, which CI does not install.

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
