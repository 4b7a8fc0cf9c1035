# Drawn core

`flaro_core.tcl` draws the core, both arms with their switches and the leakage amplifier, in Magic from the kit's device generators. `make layout` runs it in batch and writes `build/layout/flaro_core.gds`, with `flaro_leakamp.gds`, `flaro_tsw_n.gds` and `flaro_tsw_p.gds` for the cells that the buffer bench uses on their own. `make picture` renders `doc/flaro_core.png`.

## Floorplan

From the bottom up the core holds the switch rows of the arms, the two trim blocks, the charge-sharing array, the discharge capacitors and the discharge resistors. The leakage amplifier sits on the vertical axis, and arm b is drawn as the mirror image of arm a.

| Part | Contents | Arrangement |
|---|---|---|
| Discharge resistors | eight res_high_po segments of sixteen 0.35 um strips per arm, one res_generic_po section | two rows, ABBA below and BAAB above, one dummy segment at each row end |
| Discharge capacitors | four MIM units of 15.69 um per arm | two rows, ABBA and BAAB, ring of 2 um dummies |
| Charge-sharing array | Cc1 and Cc2 fixed parts in 1.83 um MIM units | rows of 16 units per arm, ABBA and BAAB, ring of dummies |
| Trim blocks | one slice for every trim unit: the MIM unit, its two NMOS and one PMOS steering switch, and the bit inverters | one block per arm |
| Switch rows | release, precharge and share switches, T-switches, leakage amplifier and its input select | two rows around a channel |

Every device is a subcell. Nets run on metal3 tracks in the channel between two rows, with metal2 stubs from the row above and metal4 stubs from the row below, and on metal2 trunks at both sides of the core between the channels and the arrays. The MIM units of an array share one metal3 bottom plate on vss, and each row carries a metal4 bus for each arm on a track of its own.

A trim unit has its own switches because any wiring on a trim node adds to the weight of its group. With one slice per unit, that wiring grows with the unit count and the binary weights hold. The extracted wiring is about 9.5 fF per trim unit, about the capacitance of the unit itself.

## Parameters

The unit counts of the fixed groups and of each trim group, the steering switch widths, the row patterns of the arrays, the Cd unit size and the resistor segments are set at the top of the script. A steering switch is split into one device per unit, so each width must be at least 0.42 um times the group's unit count.

## Checks

`signoff/core.toml` holds the core's Magic and KLayout DRC, its netgen LVS against `build/layout/flaro_core.spice`, the capacitance-only extraction and the core bench. In `signoff/flaro.toml` the extracted core replaces the arm and core netlists in every bench.

The resistor segments extract as sky130_fd_pr__res_high_po_0p35, the kit's device for the 0.35 um width, so the schematic uses the same device. In the combined models that signoff uses, its resistance equals that of res_high_po at W = 0.35 um.
