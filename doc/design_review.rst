Design review
=============

The plan was reviewed before design work started, by reading it against the specification and
working concrete cases by hand from the kit's model bins. A second reading of the plan added three
cases (R12 to R14), and a review of the first transistor-level column, which reran its settling
bench with inner nodes saved and took it through the crossings of the specification's ranges, added
R15 to R22, and the work on the model, the slice and CI time added R23 to R25. The review of the
landings that put the OTA, CMFB and capacitor array into every column bench added R26 to R31, and
the stretch rows and the photodiode model added R32 to R34, the idle between frames added R35, and a reading of the start-up text added R36. The statuses of R1 to R14 give the run of 8c8da1f, from before the pixel, the OTA and
the core changed; the README's results table gives every row's figure from the latest run. Each finding below is kept with the test or run in this repository that covers
it, and its status in the first transistor-level cut. "Open" means the case is not yet shown to
pass, and the row that shows it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Soft reset of FD through an lvt RST at ss_cold leaves the column reset level at 0.12 to
       0.40 V, and full swing ends near 0 V.
     - high
     - Bootstrapped reset driver (rstdrv) lifts the RST gate above VDD. The SF is 12/0.35 (three
       fingers) for gm of at least 350 uS at 20 uA. RS is lvt, and colload runs at VDSAT near
       0.1 V. The oxide rule counts ``max(|Vgs|, |Vgd|)``, because the boosted RST channel is
       inverted
       and shields the body.
     - ``headroom`` bench at every corner (column reset level, colload margin, largest oxide
       voltage), ``cds_g1`` and ``cds_g4`` at every corner. Met in the full run of 8c8da1f: column
       reset level 0.887 V at ss_cold to 1.117 V at ff_cold, colload margin 0.540 V at worst
       (ss_hot), largest oxide voltage 1.937 V (ff_cold), and 16 of 16 levels at both gains and
       every corner. The oxide row failed on the way and was fixed, see the notes on the reset
       device's gate oxide and on the diffusion lifted between lines.
   * - R2
     - Mid-rail transmission gates barely conduct at ss_cold (0.1 to 1 MOhm at 0.85 V).
     - high
     - Every mid-rail switch is an lvt transmission gate (scswitch). Reset-loop margin has its own
       row, loop_pm_reset.
     - ``switches`` bench at every corner (row switch_ron, 4 kOhm), ``loop_ac`` pm_reset_deg, and
       the dark line straight after full scale in ``cds_g1`` and ``cds_g4``. Met in the full run
       of 8c8da1f: switch_ron 2.834 kOhm at worst (ss_cold), loop_pm_reset 84.93 deg at worst
       (ss_hot), and the dark line after full scale read as one of the 16 levels at every corner.
   * - R3
     - An lvt NMOS input pair has no tail headroom when reset ties inputs to outputs at ss_cold.
     - high
     - pfet_01v8_lvt input pair with its n-well on the tail node, vocm at 4/9 of VDD.
     - ``headroom`` bench (tail margin), ``ota_ac`` and ``cds_g4`` at ss_cold. Met in the full run
       of 8c8da1f: tail margin 0.348 V at ss_cold, ota_gain 62.17 dB at worst (ss_hot), cds_g4 16
       of 16 at ss_cold.
   * - R4
     - Shorting Cf in reset leaves the whole OTA offset on the output, 2 to 3 mV referred to the
       input at gain 1.
     - high
     - Offset-compensated reset: while shr ties each input to its output, cfr holds every Cf
       output plate at vocm, and moves it to the output one count after shr opens.
     - ``offset`` bench at both gains, 30 seeded samples. Met in the full run of 8c8da1f at tt,
       the one corner the offset rows run at: sigma 0.214 mV at gain 1 and 0.126 mV at gain 4.
   * - R5
     - A start-up bench passes a generator that never starts, because zero current is "within
       2 %" of itself.
     - high
     - t_start counts only once the currents match the operating point solved with .nodeset at
       the intended state, with the start-up branch below 1 % of the reference.
     - ``startup`` bench at every corner, and the planted fault ``startup_off.patch`` (start-up
       device gate on vss), which must fail spec:startup. Met in the full run of 8c8da1f: start-up
       within 1.053 us of the end of the ramp at worst (ss_cold), and with the planted fault
       applied to a copy spec:startup fails (check faults passed).
       In the clean-clone CI run of fe401bc, with the bench's copies of the OTA brought up to
       the present OTA: 1.305 us at ss_cold, and the fault still caught. The slice's shared bias
       (startup_slice) starts within 4.499 us.
   * - R6
     - AC benches have no DC path for the output common mode.
     - medium
     - 1 GH inductors hold outputs at vocm, vcmfb at vbcm and summing nodes at their outputs. The
       benches print the inductor currents and give no value above 0.8 uA.
     - ``ota_ac``, ``loop_ac`` and ``cmfb_ac`` at every corner. Held in the full run of 8c8da1f:
       every AC bench gave its figures at every corner, the largest hold current being 0.512 uA
       (ss_cold), under the 0.8 uA bar.
   * - R7
     - The settle bench took its final value in the next line and had a loose band, so a column
       whose tx never transfers read 0 ns.
     - medium
     - Final value from the OTA outputs over counts 85 to 98 with a 0.2 mV drift check, step held
       to 800 mV within 1 % by a light servo in the testbench, band 0.1 % of the step, no value when
       the trace never leaves or never enters the band.
     - ``settle`` bench at every corner and the tests of the settling measurement (tau of 10 ns
       gives 69 ns, flat trace and wrong-sign step fail, a late 2 mV kick moves the figure).
       Open. In the full run of 8c8da1f settle is 199.45 ns at tt and 164.48 ns at ff_cold, and
       gives no value at ss_hot and ss_cold, where the output is still outside the band when shs
       opens. The row stands in ``signoff/pending``. The tests of the settling measurement pass.
   * - R8
     - The CMFB's common mode is not right by the first measured line (0.19 V off after two lines
       at ss_cold).
     - medium
     - The sequencer idles with shr and cfr high and cm1 and cm2 alternating, and Cs is at least
       Cc/7 (Cc 103 fF, Cs 38 fF).
     - ``powerup_low`` and ``powerup_high`` benches (vcmfb forced to 0 V and to VDD), rows
       first_line_cm_low and first_line_cm_high, 10 mV. Met in the full run of 8c8da1f: 1.928 mV
       (vcmfb from 0 V) and 5.314 mV (from VDD) at worst, both at ss_hot.
   * - R9
     - The settling budget left out the transfer pulse, the tx kick and the column's own time
       constant.
     - high
     - tx is three counts, SF gm at least 350 uS, OTA current raised, budget held at ss_cold.
     - ``settle`` bench at every corner, which prints the tx kick on FD. Open with R7. In the full
       run of 8c8da1f the tx kick on FD is -25.6 mV at ss_cold to -29.9 mV at ff_cold, and the
       slow corners miss the settling row.
   * - R10
     - Two bench definitions used the wrong sign of delta-vcol.
     - medium
     - delta-vcol is the reset level minus the signal level everywhere.
     - Tests of the CDS and offset measurements: delta-vcol 100 mV with a 402 mV sample at gain 4
       gives 0.5 mV of offset and a read level, a flipped sign reads nothing, a missing row fails.
       Passing.
   * - R11
     - The OTA's signal-phase noise used too small a noise factor.
     - low
     - Budget rebuilt near 195 uV, reference source printed apart.
     - ``noise`` bench at tt, printing every term. Met in the full run of 8c8da1f: 265.18 uV at
       tt; the stretch bar of 200 uV is missed.
   * - R12
     - A settling time taken as the last exit from the band passes an output that is still
       outside the band when shs opens (3 mV high at 220 ns, returning with 60 ns).
     - high
     - t_settle is the last instant at which the ADC-capacitor voltage is outside the band, and
       there is no value if it is outside when shs opens.
     - Test of the settling measurement with exactly that trace. Passing.
   * - R13
     - A single CMFB margin taken in reset flatters the loop. At gain 4 with shs open the output
       load is a seventh of the reset load, so the margin can drop below 45 degrees.
     - medium
     - pm_deg is the lowest margin over reset, gain 1 and gain 4, each with shs closed and open.
     - ``cmfb_ac`` prints all eight cases and their minimum. Met in the full run of 8c8da1f: the
       lowest of the eight cases is 85.93 deg at worst (tt).
   * - R14
     - A row start on the clock after rst_n runs a line with an unsettled CMFB (0.21 V of
       common-mode error at the sample), which the warm-up lines of the CDS benches hide.
     - medium
     - The sequencer ignores row_start until 40 idle CMFB refreshes have run after rst_n
       (1.6 us at 100 MHz).
     - ``powerup_low`` and ``powerup_high`` send a row start on the clock after rst_n and every
       microsecond after, and judge the first line that runs. Met in the full run of 8c8da1f: the
       first accepted line is judged in both power-up benches at every corner (the rows of R8).
       The sequencer's own bench (``seq_tb``) checks the wait in RTL, 0 failures in the
       clean-clone CI run of fe401bc.

   * - R15
     - The settling tail is the column line, not the amplifier. Floating diffusion follows the
       column through the follower's gate-source capacitance (k near 0.7), so the column settles
       with a time constant of about 23 ns at tt and 30 ns at ss_cold. The 12/0.35 follower and
       8/0.15 row select were several times wider than a 4.9 um pixel, and the unselected rows'
       row-select drains put 1.9 pF on the line.
     - high
     - Pixel sized for its 4.9 um pitch (follower and row select 1.5/0.15 lvt, transfer gate
       0.8/0.5, an FD capacitor, about 24 um2 a cell), k near 0.08, array load from the new row
       select (2.3 pF on the column), column load 48/2 at 30 uA, and a 1.2 pF vbcol filter
       capacitor against the load's gate kick at ff_cold. See the notes on the pixel pitch and on
       the vbcol filter.
     - ``settle`` at every corner, which now also prints the column's own settling time
       (col_settle_ns) and the FD follow ratio (fd_follow). Met in the clean-clone CI run of fe401bc: 110.83, 133.85, 127.04 and 94.87 ns at tt, ss_hot, ss_cold and ff_cold on the
       extracted core (col_settle_ns 75.6 to 104.1 ns, fd_follow 0.076 to 0.082), under the 170 ns
       target on the schematic first (109.27, 129.27 and 124.88 ns at tt, ss_hot and ss_cold before
       the core was extracted).
   * - R16
     - The bias drew 80.4 uA of the column's 256 uA at tt against 25 uA in the plan, with its
       lines mirrored at 1:2 to 1:2.5.
     - medium
     - The vbn line is mirrored at 1:5. The vbp and vbcm lines stay at 20 and 10 uA, because
       their single-finger copies moved the OTA's current balance past the AC benches' 0.8 uA
       hold rule at ss and ff (six variants in the note on the bias line ratios). The vocm buffer
       moved into its own cell. The power bench prints the split by block.
     - ``power`` at tt, printing p_bias_uw, p_load_uw, p_drivers_uw and p_ota_cmfb_uw. In the clean-clone CI run of fe401bc: 460.8 uW at tt, of which 126.8 uW in the bias
       and vocm buffer, 54.7 uW in the column load, 4.3 uW in the drivers and 274.9 uW in the OTA and
       CMFB.
       Partly fixed: the bias is still near 70 uA, above the plan's 25 uA.
   * - R17
     - The OTA runs out of output swing at ff, 1.7 V, 85 C: cds_g4 read 14 of 16 levels with
       1.01 % INL and ota_ac 59.77 dB, with the outn cascode in triode at the top levels.
     - high
     - Sinks three times wider, NMOS cascodes 80/1, folding node and PMOS sources moved by their
       replicas, vocm at 0.456 of VDD (see the note on the OTA swing at that crossing). The bias
       diodes that set the OTA's current balance are placed finger by finger, because the kit's
       corner shift depends on the instance's width and the drawn OTA extracts as one instance a
       finger.
     - Rows of our own function_g4_ff_hot_low and inl_g4_ff_hot_low (cds_g4 at ff, 1.7 V,
       85 C). Met in the clean-clone CI run of fe401bc: 16 levels and 0.129 % INL at that crossing; ota_gain 62.27 dB at worst over the
       CI corners, and 60.31 dB at ff, 1.7 V, 85 C in the crossings run (doc/crossings/). The bias
       fingers were found when the AC benches gave no value with the drawn OTA (see the note on
       corner shift by instance width).
   * - R18
     - Settle at ss, 1.9 V, 85 C gave no value: the final value drifted 0.211 mV as floating
       diffusion crept down.
     - medium
     - The creep was ngspice's gmin (1e-12 S) across the junctions on floating diffusion, 3 pA at
       tt and about 500 times the kit's own leakage. The column benches run with gmin at
       1e-15 S, which leaves the junction model's leakage in charge, and the FD capacitor keeps
       that leakage from moving the output (see the note on floating diffusion creep).
     - ``settle`` at the crossing ss_hot_high, run by ``make crossings`` (doc/crossings/).
       In the crossings run on aaf62d6 settle gives a value at all four crossings (92.6 to
       131.7 ns), and in that on cd941ba 78.0 to 112.9 ns.
   * - R19
     - Lag after an overexposed line: the first dark line read 1.1 % (gain 1) and 1.6 % (gain 4)
       of full scale at tt.
     - medium
     - Not fixed. Six attempts on the photodiode model and the transfer-gate level are recorded
       in the note on lag after overexposure. The cause is the bench model's empty photodiode
       node, which the transfer gate's overlap leaves in one of two states between lines, so the
       fix is a new photodiode model.
     - ``lag`` bench at every corner, row lag (0.1 %). In the clean-clone CI run of fe401bc: 1.563 to 1.861 % of full scale at the four corners. A seventh attempt is recorded. The new photodiode model is R34. Open, in ``signoff/pending``.
   * - R20
     - A supply step reached the sample through row select: a 50 mV step gave 23.6 mV at the
       column on a dark line at tt, because the dark column sat at the row-select ceiling.
     - medium
     - Bootstrapped row-select driver (rsdrv), row line about 0.43 V above VDD, so the follower
       sets the dark column at every corner.
     - ``supply`` bench at every corner, row supply_step (0.2 V/V). Met in the clean-clone CI run of fe401bc: 0.098 to 0.130 V/V (the sample moved 23.4 mV for a 50 mV step at tt in the
       first run of the bench, against 94 mV before).
   * - R21
     - One cell held three blocks (bias, vocm divider, vocm buffer), and the OTA and CMFB were
       typed out by a generator with size sweeps.
     - low
     - vocmbuf is its own cell. The OTA and CMFB are ordinary schematics, and the generator
       types out only the capacitor array. All three are drawn in Magic.
     - LVS of the drawn OTA, CMFB and capacitor array against those schematics in
       ``signoff/ota.toml``, ``signoff/cmfb.toml`` and ``signoff/caparray.toml``. All three end SIGNOFF PASS in the clean-clone CI run of fe401bc.
   * - R22
     - The offset samples have a mean of about -0.45 mV at both gains, which the sigma rows do not
       show.
     - low
     - The mean is given beside the sigma in the results. Its systematic part (-0.34 mV at gain 1
       and -0.36 mV at gain 4 without mismatch) is the reset switches' charge splitting unequally
       between a summing node that looks into the column (2.8 pF) and one that looks into the
       testbench's 1 kOhm reference, which carries no capacitance. With 2.8 pF on vref the offset
       moved to +0.1 mV (see the note on the offset mean). The testbench keeps the plan's plain
       reference.
     - ``offset`` at tt, 30 samples. In the clean-clone CI run of fe401bc: sigma 0.182 and 0.118 mV, mean -0.353 and -0.353 mV at gains 1 and 4 (two dark lines after one starting line at a 1 ns maximum step, R24).

   * - R23
     - The column carries a spike of up to 0.65 mV within a nanosecond of the shr edge (0.15 to
       0.19 mV at shs), from the phase drivers' edges through the summing nodes and Cin. A level
       read at the crossing lands partly on it, by an amount that depends on ngspice's time
       points. The first model comparison missed by 2.09 mV from it.
     - medium
     - The model bench reads both column levels 5 ns ahead of each edge, in the fit and in the
       comparison. The CDS, offset and lag benches still read at the crossings, as their
       definition in the plan says, so part of the offset mean (R22) and the scatter of about
       1.5 mV in the gain-4 samples against 4 delta-vcol came from the spike, which shrank once
       the clock moved to the digital side (R24). Not changed in those benches (see the note on
       the column's edge spike).
     - ``model`` at every corner, row model_agree (2 mV). In the clean-clone CI run of fe401bc:
       0.085 to 0.180 mV.
   * - R24
     - The CI run would pass 30 minutes once the model, the slice and the flow joined it. The
       column benches were held to short time steps by the analog clock's four breakpoints a
       period (cds_g4 at tt took 364, 316 and 304 s with a maximum step of 0.2, 0.5 and 1 ns).
     - medium
     - The clock drives only the sequencer in Icarus, so it is made on the digital side by a
       d_osc, with its edges where the analog clock's reached the sequencer. The phases still
       enter the column through the bridges, 0.3 ns edges and 1.5 kOhm (see the note on the
       digital clock).
       A clean-clone CI run of aee3c18 with the clock moved still took 35.5 minutes, because
       the slice's crosstalk run (about 10 minutes) started last. The offset bench now reads its
       two dark lines after one line that takes the photodiode model's starting charge, instead
       of after a settling line at each gain, and runs at a 1 ns maximum step, and the slice's
       rows stand first among the rows of our own, which signoff starts in that order.
     - The offset bench at tt without mismatch: 117.9 s before the clock moved, 72.6 s after,
       and 44.3 s with three lines at a 1 ns step, offsets moving by at most 0.05 mV. The CI
       run of dd704df took 29 minutes and that of fe401bc 24 minutes.
   * - R25
     - The reset gate dipped 51 mV below vss at the start of its rising edge at ss, 1.9 V, 85 C,
       which put 1.951 V across the reset device's oxide.
     - medium
     - The reset driver's pull-down takes its gate from two inverters behind inb, so it holds
       the reset line until the pass device's overlap has pulled on it (see the note on the
       reset-gate undershoot).
     - ``headroom`` at the four crossings of ``sweeps/crossings.toml``: 1.9285 V at worst, at
       ss, 1.9 V, 85 C (1.9281 V in the crossings run on cd941ba). Row gate_oxide at every CI
       corner: 1.924 V at ff_cold in the clean-clone CI runs of fe401bc and efa4c7f, 26 mV
       inside the limit.
   * - R26
     - The vocm buffer's loop (the loop amplifier holding the replica follower on the divider
       tap) had no stability figure, though the specification's check asks that each feedback
       amplifier's stability be shown.
     - medium
     - The loop amplifier's output and the battery's centre are two pins of vocmbuf, tied by
       the parent, and the ``vocm_loop`` bench opens the loop there with Tian's probes and the
       replica follower's load, at the vocm loads of the reset and amplify phases. The main
       follower is outside the loop, so its recovery after a plate lands is printed beside the
       margin.
     - Row vocm_loop_pm (60 deg, of our own) at every corner: 89.99 to 90.63 deg in the
       clean-clone CI run of efa4c7f, 89.89 to 91.21 deg at the four crossings (cd941ba).
       Recovery to 1 mV after a plate from 0.4 or 1.2 V lands: 26.6 to 50.6 ns, the slowest at
       ss_cold, just over the 50 ns that the vocm buffer's note gives. Met.
   * - R27
     - cds_g1, cds_g4 and headroom converged their operating point only through ngspice's
       transient fallback, which can leave a latch or a floating node in an arbitrary state.
     - medium
     - headroom: the tail copies are clamped to the rails, and the light servo's held values
       start where its init switches put them. cds_g1 and cds_g4 still fell back at ss_cold in
       the clean-clone CI run of 7150b8b: the servo's sense followed the outputs in the operating
       point, and gmin and source stepping failed. It now follows them only while take is above
       0.3 V, below its switch's off level.
     - The clean-clone CI run of efa4c7f notes no transient fallback in any bench. cds_g1 at
       ss_cold moved from 0.0171 % INL and 322.87 mV swing (7150b8b) to 0.0208 % and
       321.83 mV. Met.
   * - R28
     - The model was compared with the transistors at gain 4 only.
     - low
     - The model bench compares the whole column at gain 1 too (``benches/model/compare_g1.sp``),
       and agree_mv is the larger of the two.
     - Row model_agree at every corner, clean-clone CI run of efa4c7f: 0.088 to 0.163 mV at
       gain 4 and 0.018 to 0.047 mV at gain 1. Met.
   * - R29
     - CI took 28.7 of its 30 minutes (clean clone of 55cc90e), nearly all in the long column
       transients.
     - medium
     - The column benches whose figures are levels run at a 1 ns maximum step (note on CI time
       and the column benches' maximum step); settle, headroom and crosstalk keep 0.2 ns where
       they read an edge. No measurement or corner was dropped.
     - The clean-clone CI run of efa4c7f took 16 min 20 s on 8 cores (16 min 45 s for
       7150b8b). Two clean-clone runs of 2dd2f8c, with the same figures, took 31 min 0 s and
       26 min 54 s: every bench ran about twice as long (user time 179 and 165 minutes against
       102), so the machine's speed varies, and on its slow turns the run passes 25 minutes and
       can pass 30. Met on the fast run only; open.
   * - R30
     - The first line after an unpowered start read 12 to 13 % low at tt: the reset driver's
       boot capacitor had never been charged, and the power-up benches started from an idle
       state with it charged.
     - high
     - The sequencer drops rst for four counts in the start-up wait, so the boot capacitor is
       charged before the first line. The power-up benches start unpowered, with rst_n held low
       for 5 us after the supply, the time the specification's start-up row gives the bias. The
       bias cell shorts the column load's gate filter while rst_n is low (M54), so the filter
       starts from its diode's level; without it vbcol was 37 mV short of its diode on the
       third line. The benches' light starts one line time before the first transfer ends,
       and the photodiode model's transfer-gate source at its resting level at tt (note on the
       first line after an unpowered start).
     - powerup_low and powerup_high at every corner, clean-clone CI run of efa4c7f. Row
       first_line_readout (0.1 %, the first line's sample against the third's, each scaled by
       floating diffusion's swing): 0.018 to 0.044 %, met; the planted fault that leaves M54
       open fails it. Rows first_line_cm_low and first_line_cm_high: at most 5.97 mV against
       10 mV, met. Row first_line_sample: 0.021 % at tt, 1.00 to 1.53 % at the other corners,
       because the transfer-gate source rests at 0.431 to 0.530 V over the corners and the
       bench starts it at tt's level. Open, in ``signoff/pending``, with three attempts.
   * - R31
     - Equal light did not give equal samples: 32 shuffled lines at gain 4, tt, spread by up to
       14.8 mV at the output, from the old photodiode model's empty node.
     - high
     - The stored-well photodiode model (R34) and the ``repeat`` bench: equal light after dark
       and after bright lines, dark and at 0.25 and 0.75 of full scale, row repeatability
       (0.5 mV at the output, of our own).
     - Clean-clone CI run of efa4c7f: 16.39 to 20.08 mV at the four corners. A lit line after
       a bright one reads high, because the bright line's photocurrent, still flowing when tx
       closes, leaves the transfer gate's source low. Open, in ``signoff/pending``.
   * - R32
     - settle_stretch: 133.85 ns at ss_hot against 120 ns. Fitted as two time constants, the
       column had about 15 ns and the gain-4 loop about 14.6 ns.
     - medium
     - The bias lines are mirrored at 1:7.5 to 1:15 from diodes built of their users' own
       single-finger instances, which freed the current for the OTA (a fifth more) and the
       column load (45 uA, 60 um); tx is high for two counts instead of three, since the
       photodiode model's transfer time is derived from diffusion (about 0.5 ns). The settle
       bench prints the loop's time constant beside the column's own settling time.
     - settle at every corner, clean-clone CI run of efa4c7f: 80.15 to 116.07 ns (116.07 at
       ss_hot, 3.9 ns to spare), loop time constant 7.4 to 11.9 ns. At the four crossings
       (``make crossings`` on cd941ba): 78.0 to 112.9 ns. Met. The cost is visible elsewhere:
       power 491.6 uW at tt against 500 uW, and lag and repeatability about doubled by the
       shorter pulse (note on the transfer pulse of two counts).
   * - R33
     - read_noise_stretch: 267.8 uV at tt against 200 uV. The largest term is the OTA's noise
       frozen on each summing node when shr opens, which falls only with the OTA's noise factor
       or a larger Cu.
     - medium
     - Not met. Three recorded attempts and a fourth (note on the read-noise stretch row): a
       folding branch 25 % lower, and Cu at 1.44, 1.96 and 2.25 times its area. 200 uV needs
       Cu at about 2.25 times, which adds some 33 ns to settling at ss_hot, and settle, the
       headline, comes first.
     - noise at tt, clean-clone CI run of efa4c7f: 271.6 uV (reset term 208.9 uV), printed as a
       missed stretch row with its best figure. Missed.
   * - R34
     - The photodiode bench model's empty node (0.1 fF beside 0.2 fF of transfer-gate overlap)
       was swung by tx's edges, so its state between lines depended on the line before: lag
       1.56 to 1.86 % and the spread of R31.
     - high
     - A new model (``benches/lib/ppd.spice``): the well is a stored charge behind a one-way
       barrier whose current falls to zero with the charge, so a transfer empties it; the
       barrier feeds the transfer gate's source junction as drawn in pixel4t, with no
       capacitance added; the transfer time comes from diffusion across the diode.
     - lag at every corner, clean-clone CI run of efa4c7f: 3.38 to 3.60 % against 0.1 % (1.69
       to 2.09 % with tx high for three counts). The charge left is on the transfer gate's n+
       source, which ends each transfer in the gate's subthreshold tail; about 0.1 % would need
       that node near 0.05 fF. Ten attempts are recorded (note on lag after an overexposed
       line). Open, in ``signoff/pending``.
   * - R35
     - After a second's idle at ss_hot the first line read 2.1 % low: the held drivers' boost
       leaked below VDD.
     - high
     - Sequencer refreshes both drivers every 100 idle counts.
     - ``idle`` bench: 0.00003 and 0.00007 % (CI run 67b9956), met.
   * - R36
     - The datasheet and column netlist said rst_n leaves the load current settled; the
       column's lift after the release kicks the gate filter, which drifts for tens of us.
     - low
     - Both now say so.
     - Documents; scratch run in the commit message.
