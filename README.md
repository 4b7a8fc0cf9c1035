# Flaro

Flaro is a crystal-less 32.768 kHz clock for the always-on domain of a SKY130 microcontroller. It is a reference-free capacitive-discharging relaxation oscillator. Two arms take turns: one arm shares the charge of a capacitor pair to set Vref = a·VDD, while the other lets a 2 pF MIM capacitor decay through a poly resistor from VDD. A comparator detects the crossing and the arms swap roles, so the period is T = 2·τ·ln(1/a) + 2·td + 2·tx. VDD cancels from the first term and the comparator offset cancels to first order. A delay stage adds tx, which falls with temperature, to each half period and takes back the rise of the poly resistors. A 4-bit fine trim moves capacitance within the charge-sharing pairs, and a 4-bit coarse trim bypasses parts of the discharge resistors and of the delay stage's reference resistor in the same proportion, so that τ and tx scale together; both codes default to 1000 and are found in production test by a successive-approximation search. The clock runs from one 1.62 to 1.98 V supply and a 100 nA bias current drawn by the host, and draws about 2.0 uW at 1.8 V (osc bench, extracted core).

```
ibias ─► bias ─pbias─┬──────────────────┬──────────────┬───────────┬────────────┐
                     ▼                  ▼              ▼           ▼            ▼
   ┌──────── core (drawn) ─────────┐  comparator ─► Schmitt ─► delay ─► toggle ──► clk
   │ arm A ─voa────────────────────┼─► inp                      ▲        ▲  │
   │ arm B ─vob────────────────────┼─► inn    trim, ctrim[3:0] ─┘  stall ┘  │
   │ leakage amplifier ─vlk─► T-switch middle nodes                         │
   │ trim[3:0] ─► bottom-plate charge-sharing banks                         │
   │ ctrim[3:0] ─► coarse sections of Rd                                    │
   └───────────────────────────────┘◄── ph1 ph2 pre1 pre2 ──────────────────┘
                                          por ◄── power-on clear
```

The circuit is transistor level on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po (its 0.35 um device res_high_po_0p35) and res_generic_po. Leaf cells are xschem schematics in `xschem/`, drawn and edited in xschem. The arm, the core and the top level are hand-written SPICE in `spice/`. The core, both arms with their switches and the leakage amplifier, is drawn by the Magic Tcl script `layout/flaro_core.tcl` (picture in `doc/flaro_core.png`) and is simulated from its extraction in every whole-circuit bench. The testbenches are ngspice decks in `benches/`, and `doc/` holds the design notes and the design review.

## Results

The table is written by `tools/results.py` from the `signoff run` of each configuration that `.ci/run` makes on a clean clone. The column Signoff netlist is signoff's own label. In the core configuration, layout means the extracted core alone. In the flaro configuration signoff labels every row schematic, because the blocks other than the core are simulated from their schematics, while every bench that holds the core (osc, startup, drift, supply, trim, ramp, phases, share) and the buffer bench's amplifier and T-switches run on their extracted layouts, with capacitance only. Two values in one cell are the figures at -40 and 85 C, or, for reference_start, after a 10 us and a 1 ms supply ramp, where 0 means settled before the ramp ended. Mismatch is sigma/mean of ten fixed-seed samples at tt. The logic rows, which signoff labels configured, run once with no corner: logic_bench and logic_reset come from the logic's bench around the real-number model at the three corners' parameter files and from the Icarus reset test, and the slack and violation rows from the stock OpenROAD flow on the routed logic with its slow and fast cells. clock_1k_ramp is read from the ramp deck at code 1000, which holds the dividers by d_cosim of their RTL.

<!-- results: written by tools/results.py from build/signoff/flaro and build/signoff/core -->
| Configuration | Row | Limit | Unit | tt | slow_cold | fast_hot | Signoff netlist | Status |
|---|---|---|---|---|---|---|---|---|
| flaro | frequency | ≥ 31.1296 and ≤ 34.4064 | kHz | 32.57 |  |  | schematic | pass |
| flaro | function_typical | ≥ 45 and ≤ 55 | % | 50 |  |  | schematic | pass |
| flaro | function | ≥ 45 and ≤ 55 | % | 50 | 49.92 | 50.05 | schematic | pass |
| flaro | drift | ≥ -2 and ≤ 2 | % | 0.06069 / -1.425 | -0.5004 / -1.067 | 0.5374 / -1.723 | schematic | pass |
| flaro | drift_tight | ≥ -1 and ≤ 1 | % | 0.06069 / -1.425 | -0.5004 / -1.067 | 0.5374 / -1.723 | schematic | fail (stretch) |
| flaro | supply | ≤ 1 | % | 0.4221 | 0.7704 | 0.2172 | schematic | pass |
| flaro | mismatch | ≤ 0.0016667 |  | 0.001394 |  |  | schematic | pass |
| flaro | power | ≤ 3 | uW | 2.045 |  |  | schematic | pass |
| flaro | startup | ≤ 91.55 | us | 72.21 | 56.15 | 56.85 | schematic | pass |
| flaro | stability | ≥ 45 | deg | 70.12 | 72.77 | 68.49 | schematic | pass |
| flaro | trim_low | ≤ -8 | % | -8.83 | -8.896 | -8.539 | schematic | pass |
| flaro | trim_high | ≥ 8 | % | 8.278 | 8.112 | 8.124 | schematic | pass |
| flaro | trim_step | ≤ 1.2 | % | 1.167 | 1.19 | 1.141 | schematic | pass |
| flaro | model | ≥ -1 and ≤ 1 | % | 0.05061 | 0.003577 | 0.1921 | schematic | pass |
| flaro | jitter | ≤ 0.05 | % | 0.02333 | 0.02146 | 0.01887 | schematic | pass (stretch) |
| flaro | coarse_low | ≤ -26.5 | % | -27.35 | -27.31 | -27.32 | schematic | pass |
| flaro | coarse_high | ≥ 35 | % | 53.62 | 54.27 | 53.03 | schematic | pass |
| flaro | coarse_step | ≤ 8 | % | 7.308 | 7.312 | 7.284 | schematic | pass |
| flaro | trim_law_step | ≤ 1.2 | % | 1.219 | 1.242 | 1.189 | schematic | fail (pending) |
| flaro | trim_law_order | ≥ 0.5 | % | 1.178 | 1.192 | 1.143 | schematic | pass |
| flaro | clock_ramp | ≥ 40 | % | 49.93 / 49.94 / 49.83 | 49.89 / 49.85 / 49.95 | 49.83 / 49.78 / 49.77 | schematic | pass |
| flaro | clock_1k_ramp | ≥ 40 | % | 46.87 | 50 | 46.89 | schematic | pass |
| flaro | share_gap | ≥ 3 | ns | 7.316 | 10.48 | 5.812 | schematic | pass |
| flaro | reference_start | ≤ 150 | us | 36.54 / 0 | 41.35 / 0 | 31.84 / 0 | schematic | pass |
| flaro | delay_supply | ≤ 3 | % | 0.2182 | 2.122 | 2.543 | schematic | pass |
| flaro | logic_bench | ≤ 0 |  | 0 |  |  | configured | pass |
| flaro | logic_reset | ≤ 0 |  | 0 |  |  | configured | pass |
| flaro | logic_slack_slow | ≥ 0 | ns | 36.32 |  |  | configured | pass |
| flaro | logic_slack_fast | ≥ 0 | ns | 48.59 |  |  | configured | pass |
| flaro | logic_hold | ≥ 0 | ns | 0.1439 |  |  | configured | pass |
| flaro | logic_violations | ≤ 0 |  | 0 |  |  | configured | pass |
| core | asymmetry | ≤ 0.2 | % | 0.1359 | 0.1017 | 0.1571 | layout | pass |
<!-- end of results -->

The trimmed error comes from signoff/trim.toml, which runs the whole circuit once at the codes that `make search` recorded for each production-test corner (27 C and 1.8 V with typical transistors and typical, low and high passives) in `benches/trim_codes.txt`.

<!-- trimmed: written by tools/results.py from build/signoff/trim and benches/trim_codes.txt -->
| Configuration | Row | Limit | Unit | tt | tt_passive_low | tt_passive_high | Signoff netlist | Status |
|---|---|---|---|---|---|---|---|---|
| trim | trimmed_error | ≥ -0.75 and ≤ 0.75 | % | 0.5306 | 0.3643 | 0.3255 | schematic | pass |
<!-- end of trimmed -->

The model and trim_step rows come from the real-number model in `model/`, run under Verilator by the model bench (`benches/model.py`), which takes its parameters from block simulations of the same corner with the extracted core. The jitter row is an estimate from .noise. The rows marked pending are listed, with the reason, in `signoff/pending`, with the plan's budgets that the design misses. The datasheet, `doc/datasheet.rst`, takes its electrical characteristics and its trim table from the same run as this table.

## Running it

On a fresh machine of the project's kind, from the project's root:

```
bash .ci/setup
make check
```

The first command installs what the project uses and checks that the kit and the tools are in place. The second builds the netlists from the schematics and the real-number model with Verilator (`make model`), runs the tests of the measurement scripts and the model's self-checking bench, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `.ci/run` does both. While designing, `make sim BENCH=osc CORNER=tt` runs one bench at one corner, `make stall` repeats the stall-recovery runs of the design notes, `make crossings` runs the benches at the crossings of the specification's ranges (configurations in `crossings/`, which CI does not run), the trim search and the drift at the found codes with slow and fast transistors at either end of the passives, and the supply bench at coarse codes 0000 and 1111 at slow_cold, `make search` runs the production trim search on the transistors and rewrites `benches/trim_codes.txt`, `make layout` draws the core and `make picture` renders its picture. The datasheet's sweeps are `make temperature`, `make supply_sweep`, `make trim_sweep`, `make bias_sweep` and `make passives`, each of which records its figures in `doc/datasheet/`, and `make plots` draws the datasheet's plots from those files and from a sign-off run; it needs matplotlib, which `python3 -m pip install matplotlib` installs from PyPI and CI does not use.

The logic (the trim search and the dividers with the stop of run) is synthesisable SystemVerilog in `rtl/`, described in `rtl/README.md`. Its bench runs it around the real-number model at each corner's parameter file with an Icarus reset test (`make logic`), `make flow` runs the kit's stock OpenROAD flow on it, and the ramp deck holds the dividers through d_cosim of their RTL (`make cosim`).

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is where the design stands.
