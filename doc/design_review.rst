Design review
=============

The plan of the channel was reviewed before any design work, and the cases below were found by working
concrete examples through it. Each row gives the failing case, its severity, the fix (or the reason for
none) and the testbench run that covers it. Rows 1 to 8 come from the first review of the plan, rows 9
to 11 from a second reading of the plan and the specification, rows 12 to 14 from a review of the built
channel, row 15 from the review of the plan's drawn core, row 16 from the channel's start-up over
mismatch, rows 17 to 19 from the second review round of the plan's model, rows 20 to 22 from the
datasheet's runs and the noise stretch attempts, row 23 from a CI run, rows 24 to 28 from the third review
round of the plan's servo loop, rows 29 to 33 from the servo's runs, and rows 34 to 38 from the fourth review
round, on real electrodes (findings 19, 20, 22, 23 and 24 of the plan's review), rows 39 to 41 from the
servo runs at ss_cold that followed it, rows 42 to 44 from the 10 mVpp signal range (finding 16 of the
third round and finding 21 of the fourth), and row 45 from runs of the channel under its documented use.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VCM at VDD/2, the PMOS input pair and the PMOS CMFB sense pair need about 1.05 V of source-gate
       voltage at ss and 0 C, but only 0.81 V is left, so the tail collapses and gm falls 20 to 30 times.
     - high
     - VCM is a fixed 0.7 V at every corner, and every PMOS whose gate or source sits at VCM has L of at
       most 0.25 um.
     - The loop testbench prints the tail's source-drain voltage (``tail_vsd_mv``) and current
       (``tail_ua``) at every corner. The tone and noise testbenches run at ss_cold.
   * - 2
     - With each Cfb returning an output to the input that its own Cin drives, the channel inverts, and
       the tone testbench gives no gain.
     - high
     - Cfb and Rf run from ON to GP and from OP to GN, with both choppers straight in phase 1, so the gain
       is +100.
     - The tone testbench at tt (row ``function_tt``). Its post script gives no value for an inverted
       output, which ``tests/test_tone_post.py`` checks.
   * - 3
     - A pseudo-resistor with its n-well at VDD needs VPR below VSS for 60 pA, so Rb rises to tens of
       Gohm and start-up takes seconds.
     - medium
     - Each pseudo-resistor's n-well is tied to its own source terminal, L is 0.18 um with 1.08 um\ :sup:`2`
       of gate, and the replica in ``pemca_bias`` has the same geometry at VCM.
     - The start-up testbench prints VPR at its operating point (``vpr_op``) at every corner.
   * - 4
     - From below VCM a pseudo-resistor passes at most I0, so recovery from 120 mV below VCM takes about
       43 ms and from 200 mV below 68 ms, against 50 ms.
     - medium
     - The replica current I0 was raised from 60 to 98 pA, after three recorded attempts, so a start
       100 mV below VCM at ss_cold was 5.0 mV from the operating point at 50 ms. Since Cin was doubled
       for the noise stretch goal, the same start is about 21 mV from it at 50 ms and about 3.6 mV at
       80 ms, and the testbench gives no value because it is still moving. A larger I0 was tried and
       not kept, because it costs gain at large inputs (``doc/design_notes.md``). The servo's FAST pin was
       first built to raise I0 of Rb and Rf 30 times for this case, but it took the fine loop's control of
       the output at +300 mV (row 30), so FAST acts on R_int alone and this case stays open. Tried again
       with Rb and Rf blanked (row 34), FAST on them kept the gain at +300 mV (39.79 dB at tt, 10 kohm)
       but left 35.1 uV of output DC after its release, against 17.8 uV with FAST on R_int alone, and the
       start below VCM with it was stopped unfinished (``doc/design_notes.md``, "FAST on Rb and Rf, with
       the blanking"). The supply
       ramp, which the specification's row judges, leaves 1.9 to 3.7 mV, and an enable toggle 2.0 mV.
     - The start-up testbench at every corner (row ``startup_cm``), and ``make startup-cases``, which
       records the start below VCM and the enable toggle in ``doc/records/``.
   * - 5
     - With equal long L in both devices of the delay chain, the slow PMOS pull-up sets the dead time,
       which spreads to 11.1 ns at ss_cold.
     - medium
     - The delay stages lengthen only the NMOS (0.42/5 um) and keep the PMOS at 0.15 um. The alpha-power
       fit predicts tt, ss_cold and ff_hot.
     - The deadtime testbench at every corner, beside the prediction of ``scripts/alpha_fit.py`` in
       ``doc/clock_generator.md``.
   * - 6
     - An input pair sized for flicker has 5 to 9 pF of gate capacitance, which raises the noise factor and
       leaves a margin of 12 to 17 % at ff_hot.
     - medium
     - Cp is counted in the feedback factor and the noise factor, the pair carries 17 uA a device, and Rb
       rises to about 450 Mohm.
     - The noise testbench at every corner, ff_hot and ss_hot among them.
   * - 7
     - Start-up runs of 150 ms at five corners would take most of CI's time.
     - medium
     - Start-up runs 70 ms (the common mode then moves 0.37 to 0.76 mV in its last 10 ms, read from the
       80 ms records of the spec check of d685295), every deck sets its step limit, and the first whole
       CI run records each testbench's CPU time.
     - ``doc/ci_times.md``, from the first whole CI run.
   * - 8
     - The budget understated the filter's loss at 100 Hz (1.3 to 2.2 % with 2 Mohm sections and the OTA's
       output resistance) and the settling error.
     - low
     - The filter is 1 Mohm and 40 pF a section, and the unit count of Cin centres the systematic loss.
     - The tone testbench at every corner (row ``gain_100hz``).
   * - 9
     - The gain, offset and dead-time rows are bound to the extracted core, but with the core not yet drawn
       every testbench simulates the schematic, so parasitics of a drawn chopper could move the offset
       unseen.
     - high
     - The clock generator and the quads are drawn (``make layout``), and their ``layout`` keys in
       ``signoff/pemca.toml`` make every testbench of the channel simulate their extracted netlists. With
       the drawing removed, ``signoff sim signoff/pemca.toml deadtime --corner tt`` gives no value for
       either dead-time row, naming the missing layout.
     - ``signoff run signoff/pemca.toml`` (gain, offset and dead-time rows, whose run folders hold the
       extracted ``pemca_clkgen`` and ``pemca_chop``), and ``signoff run signoff/pemca_core.toml``.
   * - 10
     - A start-up error measured from the mean at the end of the same run passes any steady wrong level,
       for example GP and GN held 100 mV below VCM by too small an I0.
     - medium
     - The reference is the input common mode of a separate operating point at the same corner, with
       final VDD and the clock held in phase 1. The drift check stays.
     - The start-up testbench (``startup_op.txt``) and ``tests/test_startup_post.py``.
   * - 11
     - A model that takes only gain, bandwidth and output resistance shows a silent channel with no
       offset, so its one gain row passes while long records are wrong.
     - medium
     - The model is not built yet. It must take the same corner's ``vn_in_nv`` and signed offset
       (``vos_signed_uv``) from the CI runs as required parameters, add both to its output, and fail when
       either is missing.
     - ``signoff/pending`` (``model``).
   * - 12
     - On a fresh machine, a clean clone and the README's test command stopped with "No module named
       pytest".
     - medium
     - ``make test`` makes its own virtual environment under ``build/venv`` with pytest and NumPy on
       first use, and ``.ci/run`` calls the same command with an empty home.
     - ``.ci/run`` on a clean clone.
   * - 13
     - The tone record's supply current rings from one time point to the next between 48.8 and 96.1 uA at
       tt, which the trapezoidal integration makes of the current in the 1 ohm supply resistor.
     - low
     - The tone testbench reports the mean over whole chopper periods (72.48 uA). A run of the same deck
       with gear integration holds 72.47 uA between edges, with the same mean and a gain of 39.962 dB
       against 39.962 dB, so the figure is taken from the mean.
     - The tone testbench at tt (row ``supply_current``), and the gear run recorded in
       ``doc/design_notes.md``.
   * - 14
     - The differential loop crosses over at 0.41 MHz at tt, where the electrodes' 10 kohm in series with
       Cin add phase lead, so a margin of 126 degrees may hide a low one with shorted electrodes or the
       leads off.
     - medium
     - None needed with one unit of Cfb: with 1 mohm electrodes the differential margin was 107.5 degrees
       at ss_hot and 114.1 at ff_cold, and with 1 Gohm (leads off) 76.4 and 81.2 degrees (extracted
       core). After Cin and Cfb were doubled (row 22) it is 101.0 to 103.8 degrees with 1 mohm and 65.0 to
       69.1 with 1 Gohm over the five corners.
     - The loop testbench at every corner with both electrode values (row ``pm_diff_electrodes``), and
       ``make loop-cases``, which records ss_hot and ff_cold in ``doc/records/``.
   * - 15
     - Once the core is drawn, a planted fault that patches only a schematic of a drawn block, or a layout
       script without redrawing, leaves the extracted netlist as it was, so no row fails. The clock-route
       estimates inside ``pemca_clkgen`` would also vanish from every testbench with its extraction (about
       0.05 ns of dead time).
     - high
     - Every fault that touches a drawn block has ``build = "make layout"``, the layout script writes only
       relative paths, and the short dead-time fault patches the chain length in both the schematic and
       the layout script. The 40 fF route estimates on P1, P1B, P2 and P2B sit in ``pemca_channel`` and in
       the deadtime and loop testbenches.
     - The faults check of ``signoff/pemca.toml`` (``short_dead_time``) and of ``signoff/pemca_core.toml``
       (``quad_gate_on_wrong_phase``) in CI.
   * - 16
     - After the supply ramp, the OTA outputs swing up to 400 mV apart while the loops settle, and the
       exponential conduction of an Rf string can pump its inner nodes to near 0 V, where every device
       of the string is off. One of ten mismatch samples at ss_cold latched so, with the input common
       mode 12.97 mV from its operating point against 10 mV.
     - medium
     - None yet. A power-on preset that pulls VPR low for the first milliseconds would reset the
       strings, but it is a new block. FAST does not reach Rb and Rf (row 30), so it does not mend this
       case; with Rb and Rf blanked, FAST on them cost output DC after its release (row 4). With the OTA output common mode centred (folding sinks made of the IBIAS diode's fingers),
       the ten samples ended 2.39 to 2.48 mV from their operating points, and with the design of the
       noise stretch goal 1.83 to 3.39 mV. The mismatch record was not rerun with the servo in place.
     - ``make mismatch-records`` (``doc/records/mismatch/startup_mm_ss_cold.txt``), and the start-up
       testbench at every corner in CI (row ``startup_cm``).
   * - 17
     - A command testbench gets in ``$SIGNOFF_NETLIST`` only the cells that its ``cell`` key names. With
       only the OTA named, the transistor tone of the model testbench stops on the missing blocks, Cin and
       Cfb cannot be read, and ``model_gain`` has no figure at any corner. Including the leaf files by hand
       would compare the model with the schematic core instead of the extracted one.
     - high
     - The model testbench lists all six leaf cells in ``cell`` and includes only the header, the netlist
       and the top ``pemca_channel.spice``. It reads Cin, Cfb, Rb, Rf, the input switch and the low-pass
       sections from held-node AC runs of the netlist's own blocks.
     - The model testbench at every corner (rows ``model_gain`` and ``model_gain_own``), and the
       ``feedback_cap`` fault of CI, whose doubled Cfb halves the capacitor ratio that the model reads from
       the same held-node deck (row ``model_ratio``, 50.7 at ss_cold under the fault, ``signoff sim`` in a
       patched copy). The row on the model's own gain followed the fault to 33.9 dB in earlier CI runs; it
       moved to the ratio so that the faults check no longer reruns the whole model testbench.
   * - 18
     - The closed loop settles with 0.2 to 0.4 us after each chopper edge and the electrodes into Cin
       with about 0.4 us. An explicit model update at 1 us diverges within half a period, and an exact
       update at 1 us settles in one step and loses the settling that costs the channel part of its gain.
     - medium
     - Every pole of the model is advanced by the exact zero-order-hold solution, with a step of at most
       40 ns (20 ns by default), and a larger step is a fatal error.
     - ``tests/test_model.py``: step responses against their analytic answers, the gain at 10 and 40 ns
       steps, and the refusal of an 80 ns step.
   * - 19
     - A model that only subtracts losses from the ideal ratio cannot reach the transistor gain, which
       stood 0.08 dB above the ideal ratio at ff_cold, because the Rf string's distributed gate capacitance
       lowers the feedback transcapacitance at 5 kHz.
     - medium
     - The model testbench reads the real ratio from held-node runs: Cfb at 5 kHz and its odd harmonics,
       weighted by 1/n\ :sup:`2` as the output chopper weights them, and the OTA input capacitance with the OTA
       biased. The ratio reads 102.1 to 102.7 for 202/2 units.
     - The model testbench at every corner (row ``model_gain``: 0.019 to 0.078 dB).
   * - 20
     - The channel passes DC. An electrode offset of 2 mV at tt or 1 mV at ss_cold already swings each OTA
       output by about 100 mV at the chopper frequency, the Rf strings rectify, and the gain falls out of
       39.5 to 40.5 dB. Electrodes on skin can differ by hundreds of millivolts.
     - high
     - None in this channel. The specification leaves a DC servo loop for the electrode offset to later
       work, and the datasheet states the largest offset that keeps the gain.
     - ``make datasheet-records`` (tone with a DC electrode offset at tt and ss_cold, records in
       ``doc/records/datasheet/``).
   * - 21
     - A 5 mVpp tone at ss_cold swings each OTA output by about 125 mV at the chopper frequency and
       loses 0.5 dB of gain (39.44 dB).
     - low
     - None. The input range is stated in the datasheet at 5 and 10 mVpp at tt and ss_cold. ECG signals at
       the electrodes stay near 1 mVpp.
     - ``make datasheet-records`` (tone at 1, 5 and 10 mVpp at tt and ss_cold).
   * - 22
     - Doubling Cin and Cfb for the noise stretch goal moves the electrodes' pole into Cin to 380 kHz, below
       the differential crossover. With the leads off (1 Gohm) the feedback factor rises to about 1/18 and
       the differential margin fell to 56.9 degrees at ss_cold.
     - high
     - 1.06 pF instead of 0.5 pF on each OTA output. The leads-off margin is 65.0 to 69.1 degrees over the
       corners.
     - The loop testbench at every corner with electrodes of 1 mohm and 1 Gohm (row
       ``pm_diff_electrodes``), and ``make loop-cases``.
   * - 23
     - In an environment without PDK_ROOT, ``make layout`` stopped: the kit's ``sky130A.magicrc`` reads
       PDK_ROOT from the environment and looked for the technology file under the empty home instead.
     - medium
     - The Makefile exports PDK_ROOT (``/opt/pdk`` unless set), so Magic sees the same kit as the rest
       of the build.
     - ``.ci/run`` on a clean clone with an environment of PATH and an empty home alone.
   * - 24
     - A Gm-C fine loop cannot hold its own output: every chopper edge draws Cdsl times the integrator
       output from it, 4 nA at 1 V, while a 38 pS transconductor gives a few pA, so C_int discharges in
       2.4 ms once FAST is released (third review round, finding 12).
     - high
     - ``pemca_dsl`` is an active-RC integrator whose two-stage amplifier drives the third quad. 9 pF on
       each output keeps the charge shared on each edge from saturating the pair. At a held 1 V the output
       drifts 0.13 to 0.37 mV over 1.8 ms with the quad switching and FAST high, and the summing nodes
       sit 53 to 82 uV off, under 1 uV at the channel input.
     - ``signoff sim benches/records.toml dsl`` at every corner, and the rows ``servo_gain`` and
       ``servo_output_dc`` at every corner and both offsets.
   * - 25
     - An unchopped pA current divider in the signal path acts as an input offset of the integrator, 25 to
       31 uV at the channel input for the worst of ten samples (finding 13).
     - high
     - No current divider carries the signal. The plan's chopper at the amplifier's summing nodes was
       measured and not built: its charge injection gave -44 to +40 fA over 10 samples at tt, up to 1.1 mV
       of output DC through R_int. The amplifier's NMOS pair of 768 um2 a side keeps its offset at most
       0.73 mV over 10 samples at tt, ss_cold and ff_hot, which reaches the channel input divided by 100.
     - The row ``offset`` (10 samples at every corner) with the servo in place and the code at zero.
   * - 26
     - With the clock held, Rf and not Cfb closes the OTA at baseband, so Tian's method finds no crossover
       of the fine loop (finding 14).
     - medium
     - The margin and the high-pass corner come from the block figures that the model testbench measures
       at each corner: Cdsl, the chopped Cfb with the droop of Rf, R_int with FAST low and high, C_int, the
       integrator amplifier's gain and bandwidth, and the filter.
     - The rows ``servo_margin``, ``servo_margin_fast`` and ``servo_corner``, and ``tests/test_model_bench.py``.
   * - 27
     - The noise estimate folds the output density at 5 kHz and its odd harmonics, and misses the fine
       loop's own noise, which sits at baseband (finding 17).
     - high
     - The noise testbench runs a second ``.noise`` of the integrator alone at 0.5 to 150 Hz, refers it
       through Cdsl/Cin measured by a held-node AC run, and adds it as power. The budget gets a servo group.
     - The row ``noise``, and the datasheet's noise budget.
   * - 28
     - The integrator has no DC path, so an operating point leaves it at a rail, and a railed integrator
       gives the offset, loop and noise figures of the wrong circuit (finding 18).
     - medium
     - Every ``.op``, ``.ac`` and ``.noise`` holds each C_int with a 1 Tohm bench resistor (1 Gohm for the
       FAST-high block run). The channel's transients hold each C_int with a 10 Mohm bench resistor and each
       integrator output with 1 Mohm to the bench's 0.7 V source; each run stops at 1 us, alters these
       resistors to 1e30 ohm and resumes. A behavioural conductance in their
       place left one offset sample at ss_cold without an operating point, and nodesets or a start from the
       unpowered channel left 38.2 and 28.1 uV in one sample each (``doc/design_notes.md``). Every channel testbench prints the integrator's
       output, differential and common mode (``servo_vd_mv``, ``servo_cm_mv``).
     - The printed integrator output of every testbench in the whole sign-off.
   * - 29
     - DAC units whose far plates jump at once put up to 12.5 pC on GP and GN on each edge, while the same
       charge from the electrodes still flows through 10 kohm into Cin. The OTA output saturated on every
       edge, and at +300 mV the gain fell to 27.9 dB.
     - high
     - Each far-plate group and the fine units reach their units through res_high_po with R C = 460 ns,
       the electrodes' time constant into Cin. Electrode impedances far from 10 kohm bring part of the
       spike back.
     - The row ``servo_gain`` at every corner and both offsets.
   * - 30
     - FAST that also raised the current of Rb and Rf 30 times made the feedback high-pass droop within each
       half period, and at +300 mV the fine loop lost control of the output (35.4 dB, output DC 290 mV).
     - high
     - FAST acts on R_int alone. Rows 4 and 16 stay open. With Rb and Rf blanked (row 34) the collapse
       is gone, but the output's DC after the release doubled at tt, so FAST still acts on R_int alone.
     - The rows ``servo_gain`` and ``fast_settle``.
   * - 31
     - Integrator outputs that start low drag both summing nodes down through C_int and turn the NMOS pair
       off, and the integrator stays latched, with the fine loop dead.
     - high
     - A weak detector on the sensed output common mode pulls both driver gates down below about 0.5 V.
       Outputs released from 0.7 V recover in 0.3 ms, and a supply ramp with FAST low does not latch.
     - The start-up testbench at every corner, which ramps the supply with FAST low and prints the
       integrator's common mode (``servo_cm_mv``).
   * - 32
     - At +/-300 mV the output moved by about 130 mV when FAST was released, 1.3 mV at the input against
       20 uV, with the integrator's output still. The FAST fingers drew about 290 nA from VCM, which comes
       through 10 kohm, and the coarse DAC's charge follows VCM.
     - high
     - The fingers stay on and are steered into four dummy units from VCM while FAST is low, so VCM carries
       the same current in both states, and FAST stays high for 6 ms in the servo testbench. The output's
       DC then meets 20 uV at tt, ff_cold and ff_hot; ss_cold and ss_hot still miss (up to 208 uV in the CI
       run of commit c76f428, with the OTA inputs' common mode pumped to 766 mV at ss_hot), and the rows
       stand in ``signoff/pending``. With Rb and Rf blanked (row 34) and the servo testbench started near
       its settled state with FAST held 7 ms, the pumping is gone, and the output's DC meets 20 uV in 14 of
       20 runs over both electrode models; the misses stand in ``signoff/pending``.
     - The rows ``servo_output_dc`` and ``servo_gain`` at every corner and both offsets.
   * - 33
     - An operating point that fails in every stepping method still leaves node voltages, and ngspice runs
       the .noise or .ac that follows on them without an error. A short of half of each R_int string, an
       NMOS with FAST on its gate, did this in the noise testbench at ss_cold with FAST low: VCM at 0.45 V
       and 39.9 nV/rtHz, just under the 40 nV/rtHz row.
     - high
     - The short was removed (the PMOS that converged did not shorten the settling). The noise testbench's
       post script now gives no figure when the integrator's common mode at the operating point lies
       outside 550 to 850 mV (it read 1453 mV in that run, 686 to 702 mV in the noise testbench of this
       design at the five corners).
     - The row ``noise`` at every corner; ``tests/test_noise_post.py`` (both sides of the window, and an
       unconverged point that fails).
   * - 34
     - With 51 kohm in parallel with 47 nF on each electrode, +300 mV and code 29, the servo testbench at tt
       gave 19.5 dB, -286 mV of output DC and the integrator at its rail, and with 10 kohm the OTA inputs'
       common mode climbed 0.6 mV/ms. The electrode sets when the edge charge arrives, no DAC timing
       matches both electrodes, and Rf and Rb rectify the steps that remain (plan, fourth round, finding
       19).
     - high
     - ``pemca_blank`` opens Rf at the OTA outputs and Rb at VCM for 6.1 to 6.8 us after each clock edge,
       4 to 10 ns before the entering phase connects. The DAC keeps its far-plate resistors, which the
       rows chose over none (``doc/design_notes.md``, "DAC timing").
     - The rows ``servo_gain``, ``servo_output_dc`` and ``servo_cm_shift`` at every corner, +300 and
       -300 mV, with 10 kohm and with 51 kohm in parallel with 47 nF; the rows ``blank_window_rise``,
       ``blank_window_fall``, ``blank_lead_rise`` and ``blank_lead_fall``, and the fault
       ``blank_ramp_swapped``.
   * - 35
     - The electrode current, 2 f Cin Ve, drops 6.4 mV across each 51 kohm, so a code picked from the applied
       offset leaves -13.3 mV, beyond the fine range, and the drop builds with 2.3 ms, part of it after FAST
       is released (plan, fourth round, finding 20).
     - high
     - The servo testbench picks the code from Ve Zin/(Zin + Rp + Rn), with Zin from the corner's MIM
       capacitance, and starts the electrode capacitors at their drop, the VCM filter at its drop and the
       integrator at its estimated settled output. It prints each electrode's mean current and gives no gain
       or DC while the integrator is above 90 % of its range. The current itself stays until the input
       impedance boost that the plan's section "Real electrodes" describes is built.
     - The servo rows with 51 kohm in parallel with 47 nF; the printed ``ielp_na`` and ``ieln_na``;
       ``tests/test_servo_range.py``.
   * - 36
     - A pseudo-resistor whose gate is held to its source still rectifies, and the shared well of a
       back-to-back pair is a peak detector, so no pseudo-resistor form can take the edge steps (plan,
       fourth round, finding 22).
     - high
     - No pseudo-resistor sees the steps: Rf and Rb are blanked (row 34). Rb keeps its form, on which the
       start-up row relies. The open ends carry the switches' charge, 24 to 60 mV on a few fF
       (``doc/design_notes.md``, "What the open ends carry").
     - The rows ``servo_cm_shift`` and ``startup_cm`` at every corner.
   * - 37
     - A common-mode shift read over a short window passes a state that is still moving: with a time
       constant of 25 ms, a 9 to 19 ms window reads 43 % of the final shift (plan, fourth round, finding 23).
     - medium
     - The shift compares the mean over the last five chopper periods with the same channel at code zero
       and no offset, and gives no value when either run moves more than 1 mV between the first and last
       five periods of its window. Gains and DC come from a fit with a DC and a slope.
     - The row ``servo_cm_shift``; ``tests/test_servo_range.py``; the 100 ms record at ss_hot of ``make
       datasheet-records`` beside the short run.
   * - 38
     - Twenty servo runs for the rows and ten more for the DAC fault put CI near 38 minutes (plan, fourth
       round, finding 24).
     - medium
     - Servo runs start near their settled state and last 17 ms with a 3 ms run at code zero. The DAC fault
       fails a short testbench of the DAC alone (one step and its sign, row ``dac_step``) and the
       feedback-capacitor fault the capacitor ratio of the held-node deck (row ``model_ratio``), so the
       faults check no longer reruns the servo or the model testbench. The blanking itself made every
       channel transient slower; the whole CI took 100 minutes in the CI run of 60536b3, still over its aim.
     - ``doc/ci_times.md``, from the CI runs of d685295 and 60536b3.
   * - 39
     - With +/-300 mV at the pins and 10 kohm electrodes at ss_cold, the chopped output jumped by about
       150 mV for whole clock periods, so the servo rows missed there, and the settle testbench jumped the
       same way. The jumps came from ngspice's trapezoidal rule ringing on the edge steps: a tighter
       tolerance, Gear's method and a damped trapezoidal rule each removed them.
     - high
     - The tone, offset, start-up, servo and settle testbenches integrate with ``method=gear trtol=14``,
       at about the trapezoidal rule's cost; the tone's gain at ss_cold moved by 0.001 dB.
     - Servo and settle testbenches at every corner (``signoff sim``), the tone and model testbenches at
       ss_cold (design notes, "Jumps at ss_cold" and "Integration method").
   * - 40
     - The blanking cell's AOI gate and the switch of each ramp's sink left nodes that nothing drove
       between edges; in ngspice they rose to 23 V and 10.6 V.
     - medium
     - A multiplexer of two transmission gates passes the squared ramp of the current phase, and each sink
       runs all the time under its precharge device. The window is now 7.78 to 8.35 us and the cell takes
       13 % fewer iterations.
     - Blanking testbench at every corner (rows ``blank_window_rise`` and ``blank_window_fall``), the
       planted fault ``blank_ramp_swapped`` rewritten for the multiplexer.
   * - 41
     - The model's gain at ss_cold is 0.2995 dB below the transistors', 0.0005 dB inside ``model_gain``.
       The model loses 0.35 dB to the OTA's finite gain and bandwidth, the electrodes and the filter; the
       transistors lose less to the same causes.
     - medium
     - None yet. A likely part is the Rf string's value at 5 kHz, which the gate capacitance to VPR raises
       above the DC value that the model reads: a copy with bootstrapped gates read 0.148 dB at ss_cold
       (design notes, Signal range). The row holds, and any change of the channel or its testbenches at
       ss_cold is checked against it.
     - Model testbench at every corner (``signoff sim`` at ss_cold and ss_hot for this change; the CI run
       at every corner).
   * - 42
     - Third round, finding 16: a 10 mVpp tone swings each OTA output 250 mV each way, but the NMOS
       cascodes leave an output only 0.23 V of downward room at ff_hot and 0.26 V at ss_hot (Vds less
       vdsat at the operating point, loop testbench).
     - high
     - None in the blocks yet. 4/20 um folding sinks biased from VBP fingers and a lower folding node
       gave at least 305.6 mV over 10 mismatch samples in a copy of the OTA, but the copy of the channel
       that carried an earlier cut of it did not settle in the start-up testbench at ss_cold (design
       notes, Signal range).
     - The datasheet's range table. The room rows come with the fix.
   * - 43
     - Fourth round, finding 21: the CMFB sense pairs are linear over about +/-70 mV of each output, so
       at 10 mVpp the common-mode loop is blind and the lower output falls to 0.31 V at tt. With the
       sense idealised by hand and the bootstrapped Rf of row 44, the 10 mVpp gain at ss_cold rose from
       38.92 to 39.70 dB.
     - high
     - None in the blocks yet. A min/max sense (a PMOS pair following the lower output and an NMOS pair
       the higher, averaged by equal resistors) kept 99.2 to 100 % of its transconductance to +/-0.6 V
       in a copy of the OTA, with the start-up result of row 42.
     - The datasheet's range table. The CMFB range row comes with the fix.
   * - 44
     - With its gates at VPR, Rf conducts 325 times more at +250 mV than at -250 mV (tt), so the chopped
       swing of a 10 mVpp tone pumps the OTA inputs up by 62 mV and the gain falls to 37.63 dB.
     - high
     - None in the blocks yet. Gates that follow each pair's shared node through a capacitor and are
       held at VPR at DC made the string symmetric and gave 39.59 dB at tt, but cost 0.14 to 0.21 dB of
       droop in the tone testbench and 0.15 dB in the servo gain at ss_hot with 51 kohm in parallel with
       47 nF (39.47 dB, below ``servo_gain``). These runs had no gate reset; the reset by FAST added
       later was run in the model testbench at ss_cold only.
     - The datasheet's range table. The range rows come with the fix.
   * - 45
     - Documents claimed too much. VCM rising with VDD fails start-up, the code search misreads
       +300 mV, 7 ms of FAST fail from contact, a VDD-tied source gives under 1 uA at ss_cold.
     - medium
     - Datasheet and README state them.
     - No testbench.
