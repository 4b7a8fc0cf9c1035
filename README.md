# Flaro

Flaro is a crystal-less 32.768 kHz clock for the always-on domain of a SKY130 microcontroller. It is a reference-free capacitive-discharging relaxation oscillator. Two arms take turns: one arm shares the charge of a capacitor pair to set Vref = a·VDD, while the other lets a 2 pF MIM capacitor decay through a poly resistor from VDD. A comparator detects the crossing and the arms swap roles, so the period is T = 2·τ·ln(1/a) + 2·td + 2·tx. VDD cancels from the first term and the comparator offset cancels to first order. A delay stage adds tx, which falls with temperature, to each half period and takes back the rise of the poly resistors. The clock runs from one 1.62 to 1.98 V supply and a 100 nA bias current drawn by the host, and draws about 1.8 uW at 1.8 V (osc bench, extracted core).

```
ibias ─► bias ─pbias─┬──────────────────┬──────────────┬───────────┬────────────┐
                     ▼                  ▼              ▼           ▼            ▼
   ┌──────── core (drawn) ─────────┐  comparator ─► Schmitt ─► delay ─► toggle ──► clk
   │ arm A ─voa────────────────────┼─► inp                      ▲        ▲  │
   │ arm B ─vob────────────────────┼─► inn           trim[3:0] ─┘  stall ┘  │
   │ leakage amplifier ─vlk─► T-switch middle nodes                         │
   │ trim[3:0] ─► bottom-plate charge-sharing banks                         │
   └───────────────────────────────┘◄── ph1 ph2 pre1 pre2 ──────────────────┘
                                          por ◄── power-on clear
```

The circuit is transistor level on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po (its 0.35 um device res_high_po_0p35) and res_generic_po. Leaf cells are xschem schematics in `xschem/`, drawn and edited in xschem. The arm, the core and the top level are hand-written SPICE in `spice/`. The core, both arms with their switches and the leakage amplifier, is drawn by the Magic Tcl script `layout/flaro_core.tcl` (picture in `doc/flaro_core.png`) and is simulated from its extraction in every whole-circuit bench. The testbenches are ngspice decks in `benches/`, and `doc/` holds the design notes and the design review.

## Results

The table is written by `tools/results.py` from the `signoff run` of each configuration that `.ci/run` makes on a clean clone. The Netlist column says what each row was simulated on: "extracted core" means the drawn core extracted with capacitance only and every other block from its schematic, and "schematic" means schematics alone. Two values in one cell are the figures at -40 and 85 C, or, for reference_start, after a 10 us and a 1 ms supply ramp, where 0 means settled before the ramp ended. Mismatch is sigma/mean of ten fixed-seed samples at tt.

<!-- results: written by tools/results.py from build/signoff/flaro -->
| Row | Limit | Unit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| frequency | ≥ 31.1296 and ≤ 34.4064 | kHz | 33.02 |  |  | pass |
| function_typical | ≥ 45 and ≤ 55 | % | 49.56 |  |  | pass |
| function | ≥ 45 and ≤ 55 | % | 49.56 | 49.67 | 49.51 | pass |
| drift | ≥ -2 and ≤ 2 | % | -0.8441 / -1.245 | -1.114 / -1.209 | -0.5697 / -1.531 | pass |
| drift_tight | ≥ -1 and ≤ 1 | % | -0.8441 / -1.245 | -1.114 / -1.209 | -0.5697 / -1.531 | fail (stretch) |
| supply | ≤ 1 | % | 0.07597 | 0.3686 | 0.1145 | pass |
| mismatch | ≤ 0.0016667 |  | 0.001861 |  |  | fail (pending) |
| power | ≤ 3 | uW | 1.409 |  |  | pass |
| startup | ≤ 91.55 | us | 74.41 | 80.49 | 66.07 | pass |
| stability | ≥ 45 | deg | 86.28 | 86.76 | 85.3 | pass |
| trim_low | ≤ -8 | % | -8.872 | -8.751 | -9.007 | pass |
| trim_high | ≥ 8 | % | 8.445 | 8.261 | 8.816 | pass |
| trim_step | ≤ 1.2 | % |  |  |  | fail (pending) |
| model | ≥ -1 and ≤ 1 | % |  |  |  | fail (pending) |
| jitter | ≤ 0.05 | % |  |  |  | not run (stretch) |
| trim_law_step | ≤ 1.3 | % | 1.236 | 1.203 | 1.262 | pass |
| trim_law_order | ≥ 0.5 | % | 1.173 | 1.15 | 1.177 | pass |
| reference_start | ≤ 150 | us | 72.32 / 0 | 67.22 / 70.85 | 73.45 / 0 | pass |
| delay_supply | ≤ 3 | % | 1.2 | 0.3608 | 2.74 | pass |
<!-- end of results -->

The rows marked pending are listed, with the reason, in `signoff/pending`, which also lists the parts not built yet: the real-number model with its bench and planted fault, the jitter estimate and the datasheet.

## Running it

On a fresh machine of the project's kind, from the project's root:

```
bash .ci/setup
make check
```

The first command installs what the project uses and checks that the kit and the tools are in place. The second builds the netlists from the schematics, runs the tests of the measurement scripts, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `.ci/run` does both. While designing, `make sim BENCH=osc CORNER=tt` runs one bench at one corner, `make stall` repeats the stall-recovery runs of the design notes, `make crossings` runs the benches at the crossings of the specification's ranges (configurations in `crossings/`, which CI does not run), `make layout` draws the core and `make picture` renders its picture.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice, xschem, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, which is where the design stands.
