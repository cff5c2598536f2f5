# OTA layout

The OTA is drawn by `layout/ota.tcl`, which places every device with the kit's own Magic generators and wires them with plain boxes. `make layout` runs it in `build/layout` and writes `ota.gds`. The device sizes sit at the top of the script as total width, length and finger count per device group, and equal the schematic's. The cell is 80.7 µm wide and 53.0 µm tall, and signoff gives its area as 4270 µm².

## Floorplan

The devices sit in six rows, stacked from vdd at the top to vss at the bottom. Each row is one generator call with its own guard ring, so every row has its own well or substrate tap.

| Row | Devices | Gate | Well or substrate | Fingers (with dummies) | Diffusion |
|---|---|---|---|---|---|
| 1 | M4, M1, M5 (PMOS sources and tail), 5/1 fingers | vbp | n-well on vdd | 32 | shared, vdd between every pair of fingers |
| 2 | M6, M7 (PMOS cascodes), 5/0.5 fingers | vbpc | n-well on vdd | 18 | one island per finger |
| 3 | M2, M3 (lvt input pair), 10/0.35 fingers | inp, inn | n-well on tail | 34 | shared, tail between every pair of fingers |
| 4 | M8, M9 (NMOS cascodes), 5/1 fingers | vbnc | substrate, vss | 34 | one island per finger |
| 5 | M10, M12 (sinks on vbn), 5.09/1 fingers | vbn | substrate, vss | 32 | one island per finger |
| 6 | M11, M13 (sinks on vcmfb), 2.5/1 fingers | vcmfb | substrate, vss | 32 | one island per finger |

The input pair has an n-well of its own, tapped by its ring on the tail net, and 1.5 µm of space separates it from the vdd well of the row above. Rows 1 and 3 share diffusion because their two devices have a common source. The cascodes and sinks share no source net between the two sides (or have an odd finger count), so each of their fingers has its own diffusion island.

Every source and drain contact column carries metal1 from the generator. Each net of a row then gets a horizontal metal2 bus across the diffusion, with a via on every contact column of that net. The buses run out to vertical metal3 trunks on both sides of the cell. The p-side nets (foldp, outp, srcp), tail, inp, vbp, vbn and vss go to the left, and the n-side nets (foldn, outn, srcn), inn, vbpc, vbnc, vcmfb and vdd go to the right. The buses of the two sides of a differential pair are never neighbours. A ring is tied to its rail where the rail's bus crosses the ring's metal1 side. The gates are joined by metal2 bars over the poly contacts, along the top of each row, and inn uses the bottom contacts of row 3. Each port is labelled on its metal3 trunk.

## Matching

| Group | Pattern |
|---|---|
| input pair M2, M3 | two-finger units around a shared drain, A B B A four times, one dummy at each end |
| PMOS sources M4, M5 | A B A B on the left of the tail and B A B A on its right, so both sit about the centre of the tail M1, one dummy at each end |
| PMOS cascodes M6, M7 | single fingers, A B B A four times, one dummy at each end |
| NMOS cascodes M8, M9 | single fingers, A B B A eight times, one dummy at each end |
| sinks M10, M12 and M11, M13 | single fingers, A B B A seven times and then A B, one dummy at each end |

With fifteen fingers each, the sink pairs can't be exactly common-centroid in one row. The pattern above leaves their centres 0.07 of a finger pitch apart (0.12 µm). Every dummy has its gate, source and drain on the row's rail (vdd, tail or vss), so LVS drops it. The gate of each dummy is tied through its top contact to the outer contact column.

## Extracted netlist

The layout passes both DRC decks and matches the schematic in netgen. The extraction adds 544 fF of wiring capacitance (`ota.wiring_fF`), which replaces the estimated wire loads the schematic used to carry. The largest loads on the signal nodes are about 113 fF on foldp, 106 fF on foldn and 55 fF on each output, counting every capacitor that touches the node. The extraction also puts 19.9 fF between foldp and foldn and 17.7 fF between outp and outn, because the long cascode and sink rows run their buses side by side over a longer distance.

The `ota_block` bench measures the open-loop gain of the extracted OTA at 10 Hz. Its bias lines are made from bench currents into diode-connected kit devices at the bias cell's current densities (cascoded where the bias cell cascodes them), and the outputs are held at vocm (448/983 of VDD, the divider's ratio) through 1 GH inductors. It gives no value when an output hold carries more than 0.8 µA (2% of a cascode branch).

The bench diodes are written as repeated single-finger devices, because that is how the extraction gives the OTA's own devices. The kit's corner shift of the threshold depends on the width of the whole instance, so one device of 15 fingers (nf = 15) and fifteen single fingers of the same size carry different currents at ss and ff. With diodes written as one multi-finger device, the extracted OTA read −0.94 µA of hold current at ff_cold and gave no value. With single-finger diodes the schematic OTA, whose devices are multi-finger, is off balance at the extremes instead, so the bench gives no value on the schematic at ss_cold and ff_cold.

The figures below come from `signoff run signoff/ota.toml` (extracted, SIGNOFF PASS) and `signoff sim signoff/ota.toml ota_block --corner tt --schematic`.

| Corner | Extracted gain | Extracted hold current | Schematic gain |
|---|---|---|---|
| tt (1.8 V, 27 °C) | 62.77 dB | 0.01 µA | 62.76 dB |
| ss_cold (1.7 V, −20 °C) | 64.97 dB | −0.63 µA | no value (hold current −2.15 µA) |
| ff_cold (1.9 V, −20 °C) | 62.03 dB | 0.28 µA | no value (hold current 1.39 µA) |

The extraction took about 2 s (`signoff extract signoff/ota.toml ota`), and the whole `signoff run signoff/ota.toml` about 6 s.
