# eisfir

eisfir is a hard macro on IHP SG13G2 that samples a divided supply rail at 100 kS/s for a power-management chip's rail telemetry. Two time-interleaved filtering-by-aliasing paths each integrate the rail through an 8-bit R-2R conductance that steps every 5 MHz clock through a 100-entry window, so converter ripple from 100 kHz to 4.5 MHz lands at least 40 dB down and nothing aliases into the DC to 10 kHz band. The two 20 us windows overlap by half, giving a sample every 10 us. The macro runs at tens of microwatts, powers down to nanoamps and wakes on a fixed schedule.

The ladder's legs steer to the integrator's virtual ground (vg) or to a dump node at the same common mode, so the input resistance stays at 100 kohm at every code and the integrator current is code/256 of the ladder current. Each path integrates on one of two 21 pF cap_cmim banks while the other is read passively into the ADC's 1 pF and reset. The technique follows S. Hameed and S. Pamarti, "Design and Analysis of a Programmable Receiver Front End with Time-Interleaved Baseband Analog-FIR Filtering", Sections II and III, with constant-resistance steering in place of its time-varying resistors.

## Block diagram

```
                 vcm (0.6 V)                              vddd
                  |                                        |
 vin --100k--+----+--------------------+          +------------------+
  (divider)  |    |                    |          |  eisfir_seq (SV) |<-- clk 5 MHz, rst_n, en, cont
             | +--+----------+  +------+-------+  |  window table    |--> sample, sample_id[1:0], awake
             | |eisfir_ladder|  |eisfir_ladder |  |  frame counter   |
             +-| A    dump---+  | B    dump    |  |  wake schedule   |
               |      vg     |  |      vg      |  +--------+---------+
               +------+------+  +------+-------+           | registered control bus (31 bits)
                      |                |                   v
                 eisfir_ota A     eisfir_ota B  <--- ib_a, ib_b --- eisfir_bias (beta multiplier, start-up, pd)
                      |                |
                 eisfir_bank A    eisfir_bank B   (two 21 pF cap_cmim each, bootstrapped read and reset)
                      +-------+--------+
                              +--> out (1 pF ADC load), reset to vcm before every read
```

## Results

The figures below are from the clean-clone CI run of commit c9df7f9 on this machine (`signoff run signoff/eisfir.toml` and `signoff run signoff/ladder.toml`, their `spec/table.md`), which ended in SIGNOFF PASS for the macro and for the ladder. In every whole-macro bench the ladder is the extracted netlist of its drawn layout and the other blocks are the schematic with estimated wire loads. The model rows come from the real-number model, whose parameters its bench takes from block runs of the same netlists at the same corner and seed. The datasheet in `doc/datasheet.rst` has the wake schedule, integration notes, every corner's figure, DC accuracy, the noise estimate, the supply current of the wake schedule, the model, the block figures, the sequencer's logic and flow, the ladder's layout, the crossed corners, mismatch, the recorded runs, the convergence run and the simulation cost. Figures that are not met, and parts of the design review that are open, are listed in `signoff/pending`, which CI prints.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, function: SNDR of 10 kHz at 80% of full scale, whole macro with the sequencer live | 40 dB min | 57.60 dB | typical | met at every corner (58.54 dB at slow_cold, 58.59 dB at fast_hot); 72.85 to 76.51 dB from the third sample on |
| stopband: 100 kHz, 300 kHz and 1.5 MHz below 10 kHz | 35 dB min | 48.77 dB | fast_hot | met at every corner, extracted ladder |
| wakeup at +80% and -80% of full scale | 40 us max | 31.75 us | every corner | met with its first wake at +80%; a first wake at -80% at fast_hot meets it with en after vcm has settled, not with the benches' power-up timing (datasheet, Integration notes) |
| agreement: model less transistors at 100 kHz | 3 dB max | 0.04 dB | typical | met (model 49.25 dB, transistors 49.21 dB) |
| image: interleaving image over 6 mismatch samples | 35 dB min | 59.81 dB | typical, sample 1 | met in every sample |
| active_power | 40 uW max | 23.60 uW | typical | met |
| powerdown at 85 C | 200 nA max | 70.0 nA | typical | met |
| stopband_model: model with mismatch, 100 kHz to 4.5 MHz | 40 dB min | 44.67 dB | fast_hot, sample 4 | met in all 48 samples |
| stopband_model_stretch | 45 dB (stretch) | 44.67 dB | fast_hot, sample 4 | missed at slow_cold and fast_hot, printed (pending) |
| model_nominal (the project's own row): the model without mismatch | 40 dB min | 44.70 dB | fast_hot | met at every corner |
| stability, startup, their mismatch rows | 60 deg min, 5 us max | 60.2 deg, 1.38 us | slow_cold | met |
| linearity of the drawn ladder, and over mismatch | 0.5 LSB max | 0.173 LSB, 0.300 LSB | slow_cold, sample 1 | met, extracted; DRC clean, LVS match |
| logic_bench, logic_checks: self-checking sequencer bench around the model | 0 failures max, 50 checks min | 0 failures, 3,627 checks | no corner | met; the planted path B offset is caught |
| logic_reset: outputs unknown after reset in Icarus | 0 max | 0 | no corner | met |
| flow_violations, flow_setup, flow_hold: sequencer through the stock OpenROAD flow, slow and fast with a 5% derate | 0 max, 0 ns min, 0 ns min | 0, 158.84 ns, 0.056 ns | slow (setup), fast (hold) | met |
| flow_unregistered_outputs (the project's own row): control bits not straight from a flip-flop | 0 max | 0 | no corner | met |

Each bank's output at zero input sits 23.9 mV (slow_cold) to 46.3 mV (fast_hot) above vcm, the charge of the ladder's steering gates, which is the macro's main untrimmed DC error. The noise estimate from .noise gives 119 uV rms of source EMF from 1 Hz to 10 kHz at typical (57.4 dB against a full-scale sine), mostly the amplifier's 1/f noise. With cont = 0 the wake schedule draws 3.64 uA on average at typical, computed from the active power and the power-down current. CI took 3,622 s (60 minutes) of wall time and 27,167 s of CPU alone on eight cores (the clean-clone run of commit 859e537, which changed documents only, gave the same figures and time points in 2,233 s and 16,586 s of CPU on a faster day), within the 90 minutes that it is held to here but over the specification's aim of 30 minutes, which is listed in `signoff/pending`. A machine of fewer than eight cores cannot run it within CI's 120 minutes.

## Running

Two commands do all the set-up on a fresh machine with the tools below. The first installs the Python packages, builds the sequencer and its recorded vectors from source, and runs the typical whole-macro simulation with the sequencer live, printing its figures. The second passes the tests.

```
make sim
make test
```

`make sim` runs the function deck at typical, 224 us of the whole macro, and took 33 minutes of wall time and 1,972 s of CPU on one core of this machine with other work beside it, in a run of the function deck of commit 5ca5b6b (57.60 dB, the CI figure).

`make signoff` runs the whole sign-off, every bench at every corner and the ladder's DRC, LVS and extracted linearity, as CI does (`.ci/run`, which runs the ladder's configuration beside the macro's). `make layout` draws the ladder into `build/layout/`, and `make layout-picture` renders `doc/ladder_layout.png` from it. `make logic` runs the sequencer's logic and reset benches in Icarus (seconds), and `make flow` takes the sequencer through the stock OpenROAD flow (about 7 minutes on two cores). Runs outside CI, whose results are written in the datasheet and the design notes: `make crossings` (the blocks at the crossed corners), `make recorded` (overload, control skew, low vddd and a hot slow function run) `make probes` (virtual ground, stopband and first-window probes) `make convergence` (the function and stopband decks at reltol 1e-5 against 1e-4), `make noise` (the noise estimate at the three corners), and `make sheet-plots` and `make accuracy` (the datasheet's plots and DC accuracy tables from a sign-off run's folder, `SHEET_RUN`).

The project needs `signoff`, the sign-off command of this workplace, which runs the benches through ngspice at the corners of the specification and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), KLayout 0.30 for the ladder's layout script, Magic and Netgen for signoff's extraction and LVS, OpenROAD, Yosys and the stock OpenROAD flow under `FLOW_HOME` for the sequencer's flow, and Python 3.11.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: eisfir_bias, eisfir_ladder, eisfir_ota and eisfir_bootsw (leaf cells), eisfir_bank, eisfir_path and eisfir_core (composition) |
| `rtl/` | the sequencer `eisfir_seq.sv`, its generated window table and the recorder testbench |
| `model/` | the real-number model of the core `eisfir_model.sv` and its stopband testbench around the sequencer |
| `benches/` | plain ngspice decks, one a row, block characterisation decks, the command benches of the model (`model.py`), the agreement (`agreement.py`) and the logic (`logic.py`, `reset.py` with their testbenches), and the noise deck; `benches/crossings/` and `benches/probes/` hold the configurations and decks of runs outside CI, `benches/recorded.toml` the recorded runs and `benches/convergence.toml` the convergence runs |
| `eisfir/` | the window generator, the vector recorder, the model's characterisation and sweep, and the measurements (Python) |
| `flow/` | the sequencer's flow script, its flow settings and constraints, and the control-output check |
| `layout/` | the klayout.db script that draws one path's ladder, and the script that renders its picture |
| `signoff/` | the sign-off configurations of the macro and of the drawn ladder, the locked limits and the pending list |
| `mk/` | the Makefile's parts: sequencer, layout, recorded runs, probes, convergence, logic, flow, noise and plots |
| `doc/` | the datasheet, the design review table, design notes (ladder layout, crossed corners and mismatch, virtual ground and stopband) and notes on design failures |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
