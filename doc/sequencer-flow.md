# Sequencer implementation flow

The sequencer (`rtl/sequencer.sv`) is taken from RTL to a routed block on sky130_fd_sc_hd by the
kit's stock OpenROAD flow (ORFS, platform sky130hd) at a 100 MHz clock. One script,
`flow/seq_flow.sh`, runs the flow and then times the routed design with OpenSTA, one corner
loaded at a time, with the routed parasitics and a 5% derate. It prints five figures, which the
`seq_flow` bench in `signoff/dartcol.toml` hands to the rows seq_route, seq_setup_slow,
seq_hold_slow, seq_setup_fast and seq_hold_fast.

```
signoff sim signoff/dartcol.toml seq_flow --corner tt    # as CI runs it
make flow                                                # the same script, while working
```

Every file of a run goes to `build/flow/` (ORFS's WORK_HOME), which the script empties first, so
nothing is written into the flow's installation or the source tree. The flow's tools keep
settings under HOME, so the script points HOME at `build/flow/home` and runs with HOME empty or
unset. A run takes about 75 s of wall time on two threads.

## Flow settings

The design configuration is `flow/config.mk` and the constraints are `flow/sequencer.sdc`.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORNERS | slow fast | the stock flow repairs only one corner otherwise |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | slow corner of sign-off |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | fast corner of sign-off, where hold is tightest |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | the flow repairs against estimated wires, so we leave room for the routed parasitics |
| CORE_UTILIZATION | 40 % | small die that still routes clean |
| CORE_ASPECT_RATIO, CORE_MARGIN | 1, 2 um | |
| NUM_CORES | 2 | CI budget |

We do not use SKIP_CTS_REPAIR_TIMING with a POST_CTS_TCL that sources the SDC again. That is
needed when port delays count from the clock tree's mean arrival, and our SDC counts them from
the clock at the clk port.

## Constraints

| Item | Value |
|---|---|
| clk | 10 ns period, propagated after the tree is built |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Inputs rst_n, row_start, gain4 | 0.5 ns min, 3.0 ns max after clk, driven by sky130_fd_sc_hd__buf_2 |
| Outputs phase[8:0] | 0 ns min, 2.0 ns max before the next clk, 20 fF load each |
| Derate | 0.95 early, 1.05 late, on cell and net delays |

The inputs come from the array's timing logic on the same clock. rst_n is released by that
logic's reset synchronizer, so it is timed like the other inputs and its release gets recovery
and removal checks at every flip-flop. The phases drive the column phase drivers, a few
inverter inputs and their wire, hence the modest load.

## Sign-off timing

After the flow, `flow/seq_sta.tcl` runs in a fresh OpenROAD session for each corner. It reads
that corner's Liberty alone, the final database (`6_final.odb`), the SDC and the routed SPEF
written by the flow's extraction (`6_final.spef`). The script fails, and prints no figure, when
the flow or either session fails, a net with loads has no parasitics, `check_setup` reports
anything (unclocked or unconstrained pins, loops), a slew, capacitance or fanout limit is broken,
a slack is unbounded, or the database holds no result of the detailed router's DRC.
route_violations is the number of DRC markers that the detailed router left in the final
database, and the script also fails if the router's own report lists violations while that
number is zero.

## Results

From `signoff sim signoff/dartcol.toml seq_flow --corner tt` on the committed flow files. The
flow is deterministic, and `make flow` with HOME empty gave the same figures.

| Row | Figure | Limit |
|---|---|---|
| seq_route | 0 violations | 0 |
| seq_setup_slow | 3.468 ns | at least 0 |
| seq_hold_slow | 0.403 ns | at least 0 |
| seq_setup_fast | 5.834 ns | at least 0 |
| seq_hold_fast | 0.244 ns | at least 0 |

The worst setup path at the slow corner runs from the line counter into the warm-up refresh
counter (refreshes[3]). The worst hold paths end at gain1_line and refreshes[5]. The removal
check of rst_n is next (0.52 ns at both corners), because the slow Liberty's removal time is
0.78 ns, and the flow met it with one delay gate on rst_n.

## Size

| Cells | Count | Area (um²) |
|---|---|---|
| Flip-flops | 26 | 656 |
| Combinational | 99 | 688 |
| Port, placement and hold buffers | 15 | 135 |
| Clock tree (buffers and a dummy load) | 4 | 71 |
| Tap cells | 46 | 58 |
| Total without fill | 190 | 1608 |

The die is 62.2 × 62.2 um with a core of 57.5 × 57.1 um (3284 um², 49 % used by cells, the rest
filled). Note that the flow's port buffering chose sky130_fd_sc_hd__clkdlybuf4s15_1 for gain4,
row_start and the nine phases. Its extra delay costs nothing at 100 MHz and helps the inputs'
hold.
