# Summing-node wiring of the capacitor array

The first routing of the array took every top-plate track of side a west to a pair of risers outside the dummy ring (and side b east). The tracks were 1.2 µm wide with 0.5 µm between them, and in each channel the sa track ran beside an sb or ga track for 35 to 50 µm. The extracted netlist (`signoff extract signoff/caparray.toml caparray`) put about 41 fF of wiring on each summing node, against the 5 fF that the schematic had estimated: 9.4 fF from sa to sb, 8.5 fF to ga, 11.6 fF to the substrate, 8.9 fF to the dummies and 2.3 fF to gb. Coupling between the two summing nodes counts twice in the differential feedback factor, and ga and gb sit at vocm at gain 4, so all of it loads the OTA inputs and slows settling.

The routing was redrawn so that the summing-node tracks join on a metal3 spine in the middle channel, which no bottom-plate track uses, instead of running to the edges. The three Cf3 units of each side now share the free channel between the middle rows, so ga and gb need no riser at all. Tracks are 0.6 µm wide and 1.6 µm apart, with a 1.2 µm landing pad only where a metal5 stub comes down. That gave 20.7 fF on sa, 5.3 fF of it to sb. In the top and bottom channels the middle-column units then take the near track and the corner units the far one, whose track reaches past the other net's shorter track, so no stub of one summing node crosses a track of the other. The same extraction now gives 16.9 fF on sa (8.6 fF to the substrate, 3.7 fF to sb, 1.7 fF to the dummies and about 3 fF to the other plates), and 16.6 fF on sb.

The spine passes 1.2 µm from the bottom plate of Cf1a (and the image spine from Cf1b), which adds 0.3 to 0.4 fF across Cf1. That is most of the gain-4 ratio error the ratio bench reports, 3.9946 on side a and 3.9932 on side b at tt, so 0.17 % at worst (`signoff sim signoff/caparray.toml ratio --corner tt`). Moving the spines apart to cut it would bring sa and sb closer, which costs more settling than the ratio error is worth.
