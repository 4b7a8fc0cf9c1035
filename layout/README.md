# Drawn core

`flaro_core.tcl` draws the core, both arms with their switches and the leakage amplifier, in Magic from the kit's device generators. `make layout` runs it in batch and writes `build/layout/flaro_core.gds`, with `flaro_leakamp.gds`, `flaro_tsw_n.gds` and `flaro_tsw_p.gds` for the cells that the buffer bench uses on their own. `make picture` renders `doc/flaro_core.png`.

## Floorplan

From the bottom up the core holds the switch rows of the arms, the two trim blocks, the charge-sharing array, the discharge capacitors and the discharge resistors. The leakage amplifier sits on the vertical axis, and arm b is drawn as the mirror image of arm a.

| Part | Contents | Arrangement |
|---|---|---|
| Discharge resistors | 28 res_high_po segments of eight 0.35 um strips per arm (13 fixed segments of 35.97 um strips and 15 coarse ones of 33.4 um strips, so that the fixed part is as long as 14 coarse segments), one res_generic_po section, four bypass switches per arm | four rows of 14 segments in two pairs, ABBA below and BAAB above in each pair, one dummy segment at each row end; the fixed part in the upper pair, the coarse parts and their switches in the lower |
| Discharge capacitors | four MIM units of 15.69 um per arm | two rows, ABBA and BAAB, ring of 2 um dummies |
| Charge-sharing array | Cc1 and Cc2 fixed parts in 1.83 um MIM units | rows of 16 units per arm, ABBA and BAAB, 2.2 um apart, ring of dummies |
| Trim blocks | the four trim groups of 1, 2, 4 and 8 units of 1.83 um, each group on one bottom plate, and the bottom-plate NOR of each group | one block per arm, side by side, arm a's mirrored |
| Switch rows | release, precharge and share switches, T-switches, leakage amplifier and its input select | two rows around a channel |

Every device is a subcell. Nets run on metal3 tracks in the channel between two rows, with metal2 stubs from the row above and metal4 stubs from the row below, and on metal2 trunks at both sides of the core between the channels and the arrays. The MIM units of an array share one metal3 bottom plate on vss. In the discharge-capacitor array each row carries a metal4 bus for each arm over the row. In the charge-sharing array the buses run in the gaps between the rows instead, each 0.5 um clear of the plates: arm a's above the even rows and below the odd ones, arm b's the other way round, so that a gap holds the buses of one arm only and no bus passes over the other arm's units. Each unit reaches its bus through a metal4 stub, and the bottom plate is slotted under the gaps, so that the buses carry little wiring to vss. The gaps next to the dummy ring are 3 um wider, because their bus has no partner.

The reference arm's share node floats for a whole phase while the other arm precharges its own pair and while rb and cd of the reference arm rise to vdd. Any capacitance between the share node and those nets shifts the reference by a code-dependent amount, which the share bench does not see, because nothing of the other arm moves in it. The script therefore keeps them apart: a vss shield runs between the rb and shr trunks and is tied to the vss trunk between the two arrays, and the channels never place a track of the share node, the outputs or the leakage amplifier's input next to a track of cd, rb, n8 to n1 or a phase. On the extracted core the share nodes of the two arms couple by 9.3 fF (shr) and 23.5 fF (top2), against 27.6 and 74.9 fF with the buses over the rows, and shr couples to rb by 1.4 fF, against 12.2 fF without the shield.

The trim units' top plates sit on shr, and the bottom plates of each group form one node that its NOR drives, so wiring on a bottom plate does not move the ratio. Only capacitance between a bottom plate and shr adds to a group's weight. The groups' top contacts therefore run on one metal4 strip through all four groups to a single pin beyond the 8-unit end, and no shr track runs in the block's channel beside the plates. The pin stands 6 um off the 8-unit group, and the 1-unit group's plate reaches 0.5 um further under the strip, so that each group's wiring is in proportion to its units: on the extracted core the bottom-plate-to-shr wiring is 0.43, 0.86, 1.63 and 3.18 fF for the groups of 1, 2, 4 and 8 units. With the pin at the group, the 8-unit group carried 3.84 fF and the step from code 0111 to 1000 was 7 % larger than its neighbours. The trim units stay out of the charge-sharing array, because the array's units share one metal3 bottom plate on vss; four separately driven bottom plates would need islands in that plate and a metal2 route out of every unit through the 0.84 um gaps.

Each arm's discharge resistor is one chain through the four resistor rows. The fixed part starts at cd, at the arm's own end of the upper pair, and takes one segment in each column up to the far end, where the fine section stands beyond the dummies. The first segment of the 8-unit part fills the last column of the upper pair, and the chain passes to the lower pair on two metal2 hops at the array's edge, n8 and the node after that segment. It then runs back through the rest of the 8-unit part and the parts of 4, 2 and 1 segments to rb at the arm's own end, so that the coarse parts lie on the release switch's side and each step of the chain joins neighbouring columns. Arm b is the mirror image of arm a, so each coarse part of arm b lies opposite its partner. The bypass switches of the 8 and 4-unit parts stand in the middle of the lower pair's upper row, each arm's 8-unit switch on the side of its part; those of the 2 and 1-unit parts stand at the ends of the lowest row, beside rb. All four gates of both arms join at the ctrim pins.

The reference arm's resistor charges up while the other arm decays, and any capacitance between the two arms' resistor nodes slows the decaying arm. The channels therefore never place a track of one arm's resistor next to one of the other's, and the upper pair has no middle gap, so that the step in which both arms cross the axis is as short as the others. Each node of the fixed part carries about 2.3 fF of wiring, n8 25 fF and the node after it 17 fF with the hops; the two arms' resistor nodes couple by 29 fF in all, 3.8 fF of which is between the cd nodes, and the wiring of each internal node matches its partner's within 0.5 fF (core configuration, `signoff run signoff/core.toml`).

Each group of the charge-sharing array starts a row of its own, so that every group leaves the array on its own arm's side. A net and its other-arm partner take the same trunk distance on opposite sides, and a net of both arms takes the same distance on both sides. The nets of one arm take the innermost trunks and the phases the outermost, with the quiet nets between them; since channel tracks are taken from the outside in, no arm's net runs next to a phase in a channel.

## Parameters

The unit counts of the fixed groups and of each trim group, the NOR device sizes, the row patterns and spacings of the arrays, the Cd unit size, the resistor segments and each segment's place in arm a's chain are set at the top of the script. The fixed counts (57 units of Cc1 and 137 of Cc2) are those of `xschem/flaro_share.sch`. They are set from the trim and share benches on the extracted core, in which the wiring and the loads on top1 and top2 add about 11 and 13 units' worth at slow_cold.

## Area

The core measures 66,825 um2 (core configuration, `signoff run signoff/core.toml`). The discharge resistors take about a third of it (four rows of 35 and 33 um strips, 165 um of the height, 135 um wide and 155 um with the switches at the ends of the lowest row), and the switch rows with the leakage amplifier about a fifth; the leakage amplifier's 8/8 um mirror sets the height of its row, while the T-switches beside it are 12 um tall. The charge-sharing array takes about 9 %, since its rows stand 2.2 um apart for the buses, the trim row about 6 % and the discharge capacitors about 4 %, and the rest is trunks at both sides and space beside the arrays, whose width the switch rows set.

## Checks

`signoff/core.toml` holds the core's Magic and KLayout DRC, its netgen LVS against `build/layout/flaro_core.spice`, the capacitance-only extraction and the core bench, with two planted faults: one Cd unit of arm a drawn as arm b's, which LVS catches, and arm b's coarse bits 2 and 3 crossed in the netlist and the layout alike, which the core bench's asymmetry row catches. The extracted generator strip is 0.41 um shorter than the length given to the generator, so the script gives 36.38 and 33.81 um. In `signoff/flaro.toml` the extracted core replaces the arm and core netlists in every bench.

The resistor strips are drawn 36.01 um long, so that each segment of eight extracts at the schematic's 284.8 um. The segments extract as sky130_fd_pr__res_high_po_0p35, the kit's device for the 0.35 um width, so the schematic uses the same device. In the combined models that signoff uses, its resistance equals that of res_high_po at W = 0.35 um.
