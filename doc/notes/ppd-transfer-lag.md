# Transfer lag in the photodiode model

A first model put the photodiode charge on a B source with ddt() of a nonlinear charge. The transient stopped at the first row-select edge with a timestep too small. A capacitor with a q = expression gives the same charge and runs.

With 0.2 fF left on the empty node, the transfer gate's channel charge drove the node to 3.1 V on the rising edge of tx, and two full-scale lines read 4 % apart. With 2 fF, the node crept up by 55 mV in every dark line and the charge for that came from FD. With the knee of the well at 0.4 V and 0.05 fF, the spill back at the falling edge of tx landed in the knee and left 0.06 fC (1.6 % of full scale) that depended on the line before. The transfer gate also lost its source junction (as = ps = 0), since the pinned diode's own n region is its source.

The model now has 40 fF below 0.2 V and 0.5 fF above it. At ss, 1.7 V, -20 C a dark line after full scale reads the same as a dark line after dark (0.05 mV). At tt, ss, 1.7 V, 85 C and ff, 1.9 V, -20 C it still reads 5.6 to 6.3 mV high (1 to 1.8 % of full scale). After a full-scale line the node ends near 0.65 V, against 0.78 V after a dark line, because FD drops to within about 0.1 V of the transfer-gate channel at full scale. A 10 ns falling edge on tx did not change it at tt. The likely fixes are a smaller FD swing at full scale at the fast corners or a larger margin between FD and the channel.

This note describes the earlier model. The present one keeps the well behind a one-way barrier
and gives the transfer gate's source its drawn junction again (see the note on the photodiode
model with a stored well).
