# Empty-node states of the photodiode model

The photodiode node between lines sits in one of two states, and the first dark line after any lit line changes it.

- Before the first lit line the node idles at 0.3 to 0.6 V, above the well's knee. The rising edge of tx lifts it through the transfer gate's source overlap (about 0.2 fF against cempty of 0.1 fF) past the channel, the 1.5 V clamp pulls it back to 1.378 V at every corner, and the transfer gate never conducts.
- After a lit line the falling edge of tx pushes the node about 1 V down into the knee (0.22 to 0.35 V), where it holds charge. The next rising edge does not lift it past the channel, so the transfer gate conducts, and each dark line hands floating diffusion part of that charge (4.0, 1.3 and 0.75 mV at floating diffusion on the first three dark lines at tt).

The lag bench compares a dark line in the second state with one in the first. Which state the node lands in depends on a race between the transfer and the tx rising edge, so small changes move the figure by a lot in either direction.

Runs: the lag bench at tt (`signoff sim signoff/dartcol.toml lag --corner tt`, traces of the photodiode node, floating diffusion and the transfer-gate line) and a scratch transient of the pixel alone at the four corners, described in the note on lag after an overexposed line.

## Fix

The photodiode model must leave the empty node in the same state after every line. Two things in the present model stand in the way. The clamp puts electrons into the node whenever the tx edge lifts it above 1.5 V, which a real pinned diode never does, and a 0.1 fF node beside 0.2 fF of gate overlap moves by most of the tx swing. A depleted pinned diode keeps its potential at the pinning level when empty, so the next model should pin the empty node without a source of charge, for example with a depletion capacitance that the transfer gate can't empty, and must be checked first for the lag bench's dark-after-dark line starting from either state. Only then does a lower transfer-gate high level or full well become worth weighing.

