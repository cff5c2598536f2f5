# Reset test passed a register left out of reset

The first reset test let the clock run for one edge while rst_n was still unknown, and asserted
rst_n at 12 ns. A scratch copy of the sequencer with idle_step left out of the reset then gave
unknown_outputs = 0. In simulation, `if (!rst_n)` with rst_n unknown takes the else branch, and
there the unknown running_next chose the branch that clears idle_step. The register came out of
that first edge known, which a real power-up does not promise.

The reset test now asserts rst_n at 2 ns, before the first rising clock edge, with every other
input still unknown. The same copy then gives unknown_outputs = 52754, and the sequencer as
committed still gives 0. The runs were `sh tb/run_seq_tb.sh` in a scratch copy under build/ and
`signoff sim signoff/dartcol.toml seq_tb --corner tt`.
