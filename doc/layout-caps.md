# Layout of the capacitor array and the CMFB

Both cells are drawn by short Magic scripts (`layout/caparray.tcl`, `layout/cmfb.tcl`) that place the kit's own device generators and wire them with plain rectangles. `make layout` runs them and writes build/layout/CELL.gds. Each cell has a configuration of kind analog (`signoff/caparray.toml`, `signoff/cmfb.toml`) that checks DRC, LVS against the xschem netlist, extraction, and one row on the extracted cell at tt, ss_cold and ff_cold. The pictures below come from `$PYTHON_EXE layout/snapshot.py build/layout/CELL.gds doc/layout-CELL.png`.

## Capacitor array

![capacitor array](layout-caparray.png)

The 16 units of cap_mim_m3_1 (10 × 10 µm) sit in a 4 × 4 core inside a ring of 20 dummy units, on a grid of 16.8 µm between capacitor centres. Every dummy has its top plate tied to its own bottom plate, and the ring is joined on metal4 along the rows and metal3 up the columns to the vss port. LVS drops the dummies as shorted devices. The schematic keeps vss as a port with no device on it, and LVS matches the 16 units and all 11 ports that way.

The core is placed as below (row 3 at the top, a for the pixel side and b for the reference side).

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | Cin a | Cin b | Cin b | Cin a |
| 2 | Cf3 a | Cf3 b | Cf1 b | Cf3 a |
| 1 | Cf3 b | Cf1 a | Cf3 a | Cf3 b |
| 0 | Cin b | Cin a | Cin a | Cin b |

Each side's Cin and each side's gain-1 feedback (Cf1 with its three Cf3 units) has its centroid exactly on the centre of the array, so a linear gradient cancels from the gain-1 ratio. Cf1 is a single unit and can't be centred, so the two Cf1 units take diagonally opposite places next to the centre, 0.7 of a pitch from it. A gradient then moves the gain-4 ratio of the two sides by equal and opposite amounts. The generator puts the bottom-plate contact on one side of the unit, so every unit left of the centre is turned by 180 degrees. The whole array, routing of the top plates included, is then its own image under a half turn about the centre, with side a mapping onto side b. Cap centres stay on a uniform grid, so every unit sees the same spacing to its neighbours.

The top plates (sa, ga and their images) leave each unit on metal4 into the channel beside its row, stepping over other tracks on metal5 where needed. The sa tracks of the three channels that carry them join on a metal3 spine in the middle column channel, and sb has the image spine. The Cf3 units of both sides share the channel between rows 1 and 2. The bottom plates run on metal3 tracks in the column channels, stepping outward row by row so that none cross, up to five metal4 buses above the dummy ring. The Cf1a plate (fa) is the exception and leaves south on metal2, because beside the ia track it would couple the gain-4 output onto the column line (see the note on output-to-column coupling in the array). The routing of the bottom plates is not symmetric between the sides, which the extraction shows as 0.04 % of ratio difference.

| Port | Layer | Place |
|---|---|---|
| sa, sb | metal3 | the two spines in the middle column channel |
| ga, gb | metal4 | tracks between rows 1 and 2, west end |
| ia, ib, fb, ha, hb | metal4 | buses above the dummy ring, west end |
| fa | metal2 | south end of its track, below the dummy ring |
| vss | metal4 | dummy row at the top, middle |

The cell is 97.3 µm by 103.2 µm (10043 µm²). Magic extracts 429.0 fF of wiring capacitance. About 9.8 fF of it sits across each unit, as metal4-to-metal3 overlap that Magic counts through the MIM layer, so it scales every ratio equally and adds about 4.7 % to the array's capacitance. Each summing node carries about 17 fF more, of which 8.6 fF goes to the substrate and 3.7 fF to the other summing node (see the note on the array's summing-node wiring).

## CMFB

![CMFB](layout-cmfb.png)

The cell is a mirror image of itself about its vertical centre line, with the outp side (Ccp, Csp, M1 to M4) on the left and the outn side on the right. The capacitors sit in a row at the top: Csp and Csn either side of the centre, Ccp and Ccn outside them, all with their bottom-plate contacts facing outward. Each pair therefore has identical surroundings. Below them are a row of eight PMOS switches in one n-well and a row of eight NMOS switches, each with the generator's guard ring. From the centre outward on each side the transmission gates are the Cs-to-vcmfb switch, the Cs-to-vbcm switch, the Cs-to-vocm switch and the Cs-to-output switch.

The NMOS gate contacts face down and the PMOS ones up, so the source and drain strips of both rows meet in the channel between the rows. There each gate's two terminals cross six metal2 tracks (vcmfb, vbcm, vocm, Cs top, Cs bottom, output). The phase lines run on metal2 below the NMOS row (cm1, cm2) and above the PMOS row (cm1b, cm2b), next to the vss and vdd rails on metal1 that tie the guard rings. Metal3 risers take the Cs and output nets up to the capacitors, and vcmfb rises in the centre, between the Cs pair, to a metal4 line over the top that reaches both Cc top plates.

| Port | Layer | Place |
|---|---|---|
| vdd | metal1 | rail above the PMOS row |
| vss | metal1 | rail below the NMOS row |
| cm1, cm2 | metal2 | below the NMOS row |
| cm1b, cm2b | metal2 | above the PMOS row |
| vcmfb, vbcm, vocm | metal2 | channel between the rows, left half |
| outp, outn | metal2 | channel between the rows, left and right ends |

The cell is 39.5 µm by 28.6 µm (1130 µm²) with 104.5 fF of extracted wiring, and the extracted capacitances of the two sides are equal to the last digit Magic prints. Cs was first drawn at 4 × 4 µm in a 33.5 µm cell. It is now 7 × 7 µm like Cc, because the OTA's wider vcmfb sinks load vcmfb with about 0.6 pF of gate and the smaller Cs left the first line after power-up 12.5 mV off at ss, 1.7 V, 85 C.

## Results

Every figure below is from the extracted layout, from `signoff run signoff/caparray.toml` and `signoff run signoff/cmfb.toml`, both of which end SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_cold |
|---|---|---|---|---|
| array_gain_error (ratio bench) | at most 0.3 % | 0.169 % | 0.150 % | 0.193 % |
| cmfb_sense_gain (sense bench) | at least 0.845 | 0.909 | 0.934 | 0.898 |

The ratio bench (`benches/caparray_ratio.sp`) drives one plate net of each of eight copies of the array and reads the current into a summing node, so each ratio comes from the extracted capacitance matrix. At tt it gives a gain-4 ratio of 3.9946 on side a and 3.9932 on side b, and a gain-1 ratio of 1.0004 and 1.0000. The 0.3 % limit is what is left of the CDS rows' 1 % window after the OTA's finite gain (about 0.55 % at 60 dB and a feedback factor near 0.18) and 0.1 % of settling.

The sense bench (`benches/cmfb_sense.sp`) drives the outputs in common mode and reads vcmfb, once with Cs across vcmfb and the outputs (cm2) and once with Cs on refresh (cm1), and gives the lower of the two. The limit is what the schematic gave with its wire estimates at its worst corner (0.847 at ff_cold), since the CMFB margin and first-line rows were met with those estimates. The same bench driven differentially leaves less than 0.001 % at vcmfb, which is the mirror symmetry of the layout.

The planted layout fault (`tests/faults/caparray_swapped_unit.patch`) moves the bottom plate of one pixel-side Cin unit onto the reference side's input bus. `signoff run signoff/caparray.toml` catches it in LVS.
