# Sequencer flow

The sequencer (`rtl/eisfir_seq.sv`) is taken through the stock OpenROAD flow of the PDK's ihp-sg13g2 platform, from Yosys to a routed and filled layout, by `flow/run.py`. The script then times the routed design at the slow and fast corners with a 5% derate, checks its routing rules, and checks that every control output comes straight from a flip-flop.

## Running

```
python3 flow/run.py --out build/flow
```

`--rtl` names another folder holding `eisfir_seq.sv` and `eisfir_window.svh`, and `--cores` is 1 or 2 (2 by default). The flow's work, logs, reports and results go under the `--out` folder, and the script's own reports under its `report/` folder. `make flow` runs the same with `mk/flow.mk`. A run takes about 7 minutes with two cores and 10 with one, most of it in detailed routing.

The script needs `make`, `yosys`, `openroad`, `sta` and `klayout` on the PATH, the flow under `FLOW_HOME`, and the `signoff` command, whose `sdc.tcl` the constraints source. A missing tool, a failed step or a report that can't be read stops it with a non-zero exit and no figure.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| violations | DRC markers from the detailed router's checker on the final layout, nets that break the antenna rule, and slew, capacitance or fanout violators (Liberty's fanout limit of 8 binds clock nets too) | 0 |
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners | 0 min |
| hold_slack_ns | worst hold or removal slack over the slow and fast corners | 0 min |
| unregistered_outputs | control bits not driven by a flip-flop's Q, counted once over both netlists below | 0 |
| flow_wall_s, flow_cpu_s | the run's wall time and the CPU time of its tools | |

Timing is read from the routed database with the flow's own RC extraction (`6_final.spef`) at both corners, the constraints read again with the tree built, and `set_timing_derate -early 0.95 -late 1.05`. The extraction uses the platform's one set of RC rules at both corners, so the wire corners that sign-off would take are not modelled beyond the derate. Recovery and removal checks on the reset count as setup and hold.

## Constraints

The clock is 5 MHz (200 ns). Inputs and outputs have a budget of 20% of the period, counted from the mean clock arrival at the registers once the tree is built. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold, every input is driven by an `sg13g2_buf_4`, and every output carries 10 fF.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | timing repair at both corners |
| DIE_AREA, CORE_AREA | 190 x 190 um, core 150 x 150 um | about 47% utilisation, room for the platform's power ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | Liberty's fanout limit of 8 binds the clock tree, root included |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | routing time |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `post_cts.tcl` | the port budgets need the built tree before repair |
| FILL_CELLS | fill cells only | decap cells break rule M1.b |
| DFF_MAP_FILE | `dff_map.v` | a register that resets to 1 keeps its output on a Q |

The kit has no flip-flop with an asynchronous set alone, and the flow's own mapping turns `pd`, which resets to 1, into a reset flip-flop followed by an inverter. `dff_map.v` maps such registers onto `sg13g2_sdfbbp_1` with its scan input off and its preset driven by the reset, so `pd` comes from a Q.

## Control outputs

`flow/control_outputs.tcl`, run by OpenSTA (`sta`) on a gate netlist and the kit's Liberty, traces each bit of the control outputs (sample, sample_id, awake, code_a, code_b, int_a, int_b, rd_a, rd_b, rst_a, rst_b, orst and pd, 34 bits) to its driver. A bit passes when its driver is a register output that OpenSTA finds (`all_registers -output_pins`) and the pin is the flip-flop's true output Q, not Q_N. In the synthesised netlist (`1_2_yosys.v`) nothing may stand between the Q and the port. In the routed netlist (`6_final.v`) the flow puts a port buffer on every output, and hold repair can add a delay cell ahead of it, so there a chain of cells that Liberty marks as buffers may stand between the Q and the port. Such a chain can't glitch, because each of its cells follows one input. The script lists every bit that passes more than one cell, and fails on a netlist that OpenSTA can't read or a cell that no Liberty file holds. It takes its inputs from the environment:

```
CHECK_NETLIST=NETLIST CHECK_LIBERTY=LIBERTY CHECK_TOP=eisfir_seq CHECK_PORTS="sample pd" CHECK_BUFFERS=0 \
  sta -no_init -exit flow/control_outputs.tcl
```
