* Dartcol column: bias, pixel with its drivers, column load and column amplifier
* rst_n is the sequencer's reset input: while it is low the bias cell shorts the column load's
* gate filter, so the filter starts from the load's diode level. After power-up the row
* drivers' refresh just after the release lifts the column from the level it holds with the
* drivers unboosted and kicks the filter, so the load current and the column drift for some
* tens of microseconds after it.
.subckt dartcol vdd vss pd vref rs rst tx shr cfr gsel shs cm1 cm2 outp outn col rst_n

xbias vdd vss vbp vbpc vbn vbnc vbcm vbcol vtap pb nb rst_n bias
xvocmbuf vdd vss vtap pb nb vocm vocm_loop vocm_loop vocmbuf

* row lines
xrsdrv vdd vss rs rs_line rsdrv
xtxdrv vdd vss tx tx_line tx_lineb phasedrv
xrstdrv vdd vss rst rst_line rstdrv

xpixel vdd vss pd tx_line rst_line rs_line col fd pixel4t
xload col vbcol vss colload

xamp vdd vss col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2 colamp
.ends dartcol

* Column without its bias, for a slice that shares one bias and one vocm buffer. Its lines
* repeat dartcol's below the bias, so a change to one belongs in both.
.subckt column vdd vss pd vref rs rst tx shr cfr gsel shs cm1 cm2 outp outn col
+ vbp vbpc vbn vbnc vbcm vbcol vocm

* row lines
xrsdrv vdd vss rs rs_line rsdrv
xtxdrv vdd vss tx tx_line tx_lineb phasedrv
xrstdrv vdd vss rst rst_line rstdrv

xpixel vdd vss pd tx_line rst_line rs_line col fd pixel4t
xload col vbcol vss colload

xamp vdd vss col vref outp outn vocm vbcm vbp vbpc vbn vbnc shr cfr gsel shs cm1 cm2 colamp
.ends column
