# Output-to-column coupling in the array's bottom-plate routing

The bottom plates first all ran north to buses above the array, on metal3 tracks that step outward row by row in each column channel. In the channel beside column 1 this put the Cf1a track (fa, the plate that follows outp at gain 4) 0.4 µm from the track of the Cin unit in row 0 (ia, the column line) for about 55 µm. Magic extracted 5.9 fF between them. The output moves four times as far as the column and in the opposite direction, so this small capacitor loads the column line, whose settling is the tail of the gain-4 step.

We measured it with the settle bench at tt on a working copy of the column configuration that takes the drawn array in place of its schematic (`signoff sim` with that copy, `settle --corner tt`). The drawn array gave 202.93 ns, and the same netlist with the fa-to-ia and fb-to-ib capacitors deleted gave 201.84 ns.

The Cf1a bottom plate now leaves south on its own metal2 track, which crosses only the stub of the Cin unit below it, and the outermost track of every channel keeps 0.7 µm from its neighbour. The extraction gives 0.9 fF from fa to ia, and fa carries about 8 fF of wiring in all. With both drawn cells in the column the settle bench reads 202.27 ns at tt, against 203.18 ns before this change and 197.56 ns for the schematic, which no longer has wire-load estimates for these two cells.
