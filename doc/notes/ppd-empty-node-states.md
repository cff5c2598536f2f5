# Empty-node states of the photodiode model

The photodiode node between lines sits in one of two states, and the first dark line after any lit line changes it.

- Before the first lit line the node idles at 0.3 to 0.6 V, above the well's knee. The rising edge of tx lifts it through the transfer gate's source overlap (about 0.2 fF against cempty of 0.1 fF) past the channel, the 1.5 V clamp pulls it back to 1.378 V at every corner, and the transfer gate never conducts.
- After a lit line the falling edge of tx pushes the node about 1 V down into the knee (0.22 to 0.35 V), where it holds charge. The next rising edge does not lift it past the channel, so the transfer gate conducts, and each dark line hands floating diffusion part of that charge (4.0, 1.3 and 0.75 mV at floating diffusion on the first three dark lines at tt).

The lag bench compares a dark line in the second state with one in the first. Which state the node lands in depends on a race between the transfer and the tx rising edge, so small changes move the figure by a lot in either direction.

Runs: the lag bench at tt (`signoff sim signoff/dartcol.toml lag --corner tt`, traces of the photodiode node, floating diffusion and the transfer-gate line) and a scratch transient of the pixel alone at the four corners, described in the note on lag after an overexposed line.

## Fix

The model now keeps the well as a stored charge behind a one-way barrier to pd, and pd is the
transfer gate's source junction as drawn (see the note on the photodiode model with a stored
well). The clamp and cempty are gone, the tx edges move pd by about +0.62 and -0.66 V, and no
electron goes from pd back into the well.

The empty node still has two states, now of the transfer gate's source. Started at 1.0 V, pd is
lifted by the rising tx edge to 1.66 V, above the channel, and no dark line transfers. After any
lit line pd rests at 0.44 to 0.60 V between lines at tt and ends every transfer in the transfer
gate's subthreshold tail, where its level depends on the photocurrent at the end of the pulse
and on how many dark lines came before. A dark line after dark therefore reads -0.78 mV at the
gain-4 output from the first state and 6.1, 3.0, 1.9 and 1.3 mV on lines 1 to 4 from a start at
0.1 V (scratch column transient at tt, dark lines at gain 4). The lag and repeatability benches
read the same effect, and the fix lies in the pixel, not in the model.
