Design review
=============

This page is the project's record of what the reviews of the plan found. The first
review is "Design review of the first plan", with findings R1 to R12. The second review
found cases S1 and S2 by reading the plan and simulated nothing. The third is "Review of
the second plan", with findings T1 to T5. The fourth, "Review of the model's output
solution", looked at a change to the converter model before it was built, with findings
M1 to M6. The fifth is "Review of the third plan", with findings H1 to H3 from sizings
that the project had not seen and a second bench, and V1 to V4. V5 is a later finding on the
pages. For each finding you get the case that fails, its severity and the fix that the plan or
the model now carries. The last column names the test or run that covers the finding in this
release, or else the step of the plan (section "Order of work") that will cover it.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Ripple, regulation and efficiency in the fast limit
     - A fast-limit sizing with 250 um switches, Cf 160 pF, Cout 330 pF and t_ON 2 ns
       spread R_eff,full from 117 ohm at ss_cold, VIN 2.2 V to 17.9 ohm at ff_cold,
       VIN 2.6 V, which left about 89 mV of ripple at ff_cold and 1.5 mA and only 0.886 V
       at ss_cold, while a wider S1 reached 0.971 V at ss_cold at the price of 112 mV of
       ripple and 45.8 % efficiency at tt, 1 mA.
     - high
     - Size for the slow-switching limit with Cf near a tenth of Cout, which makes the
       ripple independent of the switch corner and ties R_eff,full to the rppd resistor
       that times t_ON.
     - Partly, by the stretch rows phase_reff_dead, phase_reff, phase_vout and
       phase_ripple of the open-loop bench ``benches/phase.sp`` in the sign-off
       configuration, run at every corner and both VIN with the plan's drive, and by
       its record over three drive choices on the page "Open-loop phase bench". The
       model of the page "Converter model" predicts ripple and R_eff,full at every corner
       from ngspice device tables, and ``make check-model`` holds it to ngspice on a
       fast-limit sizing, a slow-limit sizing and the design point, where the ripple at
       ff_cold, VIN 2.6 V and 1.5 mA agrees within 1.7 %. Steps 6 and 7 bring the binding
       rows.
   * - R2 MIM area cap of the kit
     - The kit's deck with its recommended rules flagged MIM.gR on 36 units of 75 x 75 um
       (202,500 um2) and passed 30 units (168,750 um2), while the plan's Cout of 250 to
       330 pF and Cf of 80 to 160 pF needed at least 247,000 um2.
     - high
     - Hold all ``cap_cmim`` of a layout to the rule's 174,800 um2 as a hard limit in
       the sizing and the area model, and make bootstrap and rail decoupling capacitors
       from hv MOS.
     - The sign-off's DRC of ``esk_capbank`` and ``esk_phase`` with the kit's deck,
       MIM.gR included, in ``signoff run``, and the tests in ``tests/test_design.py``,
       ``tests/test_netlist.py`` and ``tests/test_layout.py`` that refuse a design point
       just over the limit and accept one just under. DRC of ``esk_conv`` comes with
       step 6.
   * - R3 S1 bootstrap too low
     - At VIN 2.2 V and ss_cold, a bootstrap of VIN - VOUT with S1's source at VIN above
       its bulk gave about 37 kohm um against 4.8 kohm um without body bias, so with a
       bootstrap of 10 times the gate charge VOUT at 1.5 mA stayed between 0.919 and
       0.929 V for switches of 600 to 1,500 um.
     - high
     - Charge S1's bootstrap from the pumped rail VP while CT = VOUT so that V_B1
       reaches about VIN + 0.2 V, give every bootstrap at least 30 times its gate
       charge, and let the model read on-resistance at the voltage left after charge
       sharing.
     - Partly, by the open-loop bench, which drives S1 at the old and at the new
       bootstrap voltage and now also runs the plan's whole drive, S2 from VP and S3 from
       a bootstrap of VIN. With that drive the extracted stage at VIN 2.2 V stays within
       3.9 % of the slow-switching value at every corner, 75.4 ohm and 0.987 V at the
       worst, ss_hot (page "Open-loop phase bench"). The gate-drive bench for this case
       comes with step 4, and vout_heavy with steps 6 and 7. The model reads S1's
       on-resistance at the ideal bootstrap voltage until the bootstraps are sized, which
       the pending row release:model:devices holds open.
   * - R4 VDRV from an NMOS follower
     - A follower with its gate on VIN = 2.2 V at ss, -40 C and 1 mA gave only 1.05 V
       (100 um) or 1.18 V (500 um) instead of 1.2 V, and S3's resistance rose about 2.5
       times at that drive.
     - high
     - Make VDRV with an hv PMOS pass regulator referenced to VREF, and let the model
       take VDRV as a function of VIN and corner.
     - Not covered yet. The model takes VDRV as 1.2 V at every corner and VIN, which the
       pending row release:model:devices holds open. Step 4 brings the VDRV regulator
       bench over corners.
   * - R5 Device voltages in the S1 domain
     - At VIN 2.6 V the S1 domain reaches 4.2 V above VSS in steady state and 5.2 V during
       start-up, so one hv NMOS pulling down into it from VSS takes the whole span, and
       ``signoff`` does not judge device voltages.
     - high
     - Reach the domain in two steps or through cascoded pull-downs, clamp each
       bootstrap during start-up, and add the project's own stress check against the
       3.3 V hv and 1.5 V lv ratings.
     - Not covered yet. Step 6 brings the project's stress check, held open by the
       pending row release:check:stress.
   * - R6 Load step with the OTA alone
     - At 0.2 mA a period lasts about 230 to 315 ns while the extra 0.8 mA drains the
       40.5 pC that 150 mV holds on 270 pF in about 91 ns, so a step just after a pulse
       droops about 200 to 290 mV and even a continuous loop crossing over at 3 MHz leaves
       about 157 mV.
     - high
     - Add a droop comparator that ends t_OFF as soon as VOUT falls 30 mV below VREF,
       so that the next pulse follows within 20 ns, and report the worst of several
       step starting points in one period.
     - Not covered yet. Step 5 brings the droop comparator delay bench, and steps 6
       and 7 the step rows.
   * - R7 VCO range
     - Full power puts t_OFF at t_DEAD, about 70 to 200 MHz, so a VCO capped at 50 MHz
       leaves 0.636 V at ss_cold, VIN 2.2 V, 1.5 mA, and at ff_cold, VIN 2.6 V and 0.1 mA
       a t_OFF ceiling of 165 ns leaves 1.203 V where about 500 ns is needed.
     - high
     - Let the VCO's t_OFF span from t_DEAD up to the ceiling that light load needs,
       derived from the sizing.
     - Not covered yet. Step 5 brings the VCO range bench, and the vout rows follow.
   * - R8 Quarter Cf
     - In the fast-limit sizing, cutting Cf from 120 to 30 pF moved VOUT at ss_cold,
       VIN 2.2 V only from 0.927 to 0.922 V, which vout_heavy catches only where its
       margin is under 20 mV, while the switching rate at 1 mA rose about 70 %, enough to
       fail the efficiency row.
     - medium
     - Register the fault on spec:efficiency once the model has predicted the faulted
       design, where the slow limit roughly quadruples the rate, and add an entry on
       spec:vout_heavy only if the model predicts a failure there.
     - Not covered yet. Step 7 plants the fault quarter_cfly on spec:efficiency, held
       open by the pending row release:fault:quarter_cfly.
   * - R9 No dead time
     - The dead time acts only as the floor of t_OFF, and at 1 mA t_OFF/t_ON stays at 1.8
       or more even at ss_cold, so removing the floor leaves efficiency as it was and
       start-up still following the soft start.
     - medium
     - Register the fault on spec:vout_heavy at VIN 2.2 V on the slow corners,
       where the loop runs at the floor, add the gate-timing bench as a command entry,
       and keep the fault as a listed miss if nothing catches it.
     - Not covered yet. Step 7 brings the fault no_dead_time on spec:vout_heavy and the
       gate-timing bench as a command fault, held open by the pending rows
       release:fault:no_dead_time and release:check:timing.
   * - R10 Swap of slow- and fast-limit terms
     - Both limits scale with t_ON + t_OFF, so a symmetric combination such as the root of
       the sum of squares is blind to a swap, and the exact settling form moves by only
       about 4 % (60.3 against 62.2 ohm for terms of 60 and 20 ohm).
     - medium
     - Compare each limit on its own in ``make check-model``, against a run with
       negligible switch resistance for the slow limit and one with a very large Cf for
       the fast limit, on a slow-limit and a fast-limit sizing.
     - ``make check-model``, which compares each limit term alone on the slow, fast,
       design-point and unsolvable sizings (runs with wider switches or larger Cf, on ten
       times Cout), and the fault
       swap_ssl_fsl in the sign-off configuration, which the sign-off's faults check
       catches on those comparisons (page "Converter model", section "Agreement with
       ngspice").
   * - R11 Pattern row never at the lowest output
     - At tt, VIN 2.2 V and 1.5 mA the loop holds VOUT near 1.0 V, so the pattern Monte
       Carlo never runs the macro close to the 0.95 V floor.
     - medium
     - Set VREF at the floor so that the mean VOUT sits there with the converter's own
       ripple, and print vout_v beside pass.
     - Not covered yet. Step 8 brings the pattern bench with VREF at the floor printing
       vout_v, held open by the pending row eskerpump:spec:sram_pattern.
   * - R12 CI time
     - A probe cost 178 s per simulated microsecond with 64 idle 6T cells beside an
       8-switch stage, which puts 40 pattern samples of 1.5 us at about 156 core-minutes
       and the whole of CI with fault rebuilds at 380 to 500 core-minutes, or 48 to 62
       minutes on 8 cores and 3 to 4 hours on 2 against a limit of 60 minutes.
     - high
     - Shorten the bench windows, pick fault targets with short rows, count the fault
       builds, and measure the cost per microsecond as each netlist is first built,
       keeping a 2-core machine as a recorded risk.
     - Partly. The cost per simulated microsecond of the extracted two-phase stage is
       measured and recorded on the page "Open-loop phase bench", 210 core-seconds before
       and 34 after the switches got 20 um fingers and the benches left the step to
       ngspice. CI's wall time on 8 and on 2 cores is recorded there too. The cost of the
       converter with the macro comes with step 8.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 Decoder that ignores two address bits
     - If a wiring error leaves A1 and A2 unused in the 3-to-8 decoder, word lines 0, 2, 4
       and 6 rise as one and 1, 3, 5 and 7 as another, so the macro stores only two words
       while a checkerboard and its inverse still read back, and LVS of a later layout
       would agree with the faulty schematic.
     - high
     - Keep the checkerboard runs and add one typical run on an ideal supply in which
       the pattern bench writes a different byte to each word and reads them all back.
     - Not built yet. Step 8 brings the macro and the pattern bench, and the rule
       stands in the pending rows release:cell:esk_sram8x8 and
       eskerpump:spec:sram_pattern.
   * - S2 Ripple that trips the droop comparator
     - At VIN 2.6 V, 1.5 mA, Cf 25 pF, Cout 210 pF and t_ON 3 ns the plan's ripple
       relation gives about 55 mV, which with the allowed 20 mV static error puts the mean
       at 0.98 V and the trough near 0.953 V, under the 0.97 V threshold, so a comparator
       with 6 ns of delay adds a pulse right after the regular one and lifts VOUT to about
       1.04 V and the ripple to about 90 mV against the 60 mV row.
     - high
     - Put the droop threshold below the worst ripple trough with both offsets included
       while still meeting the undershoot row, ignore comparator decisions older than
       the latest pulse, and check ripple at that input with mismatch.
     - Not built yet. Step 5 (control) and steps 6 and 7 (the ripple row) will cover
       it, and the rule stands in the pending row eskerpump:spec:ripple. An open-loop
       run of the extracted stage at tt with the mean set to 0.98 V shows 58.6 mV of
       ripple and a trough of 0.946 V, so the case holds (page "Open-loop phase bench",
       section "Ripple trough at a regulated mean").

.. list-table:: Findings of the review of the second plan
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 Gate loss has a floor that width does not remove
     - At 1 mA and VIN 2.4 V a narrower switch makes the loop switch faster, from 49 MHz
       at 120 um and tt to 107 MHz at 25 um and ss, 125 C, so the gate loss of all eight
       switches stays between 0.30 and 0.35 mW at VIN per coulomb, and at 25 um only
       0.11 mW of the 55 % allowance is left for buffers, level shifters and the pump.
     - high
     - Count gate loss at every corner from the rate that the sizing sets and from each
       rail's input cost per coulomb, and search Cf, t_ON, each switch's drive rail and
       the pump's input ratio. Segments serve vout_heavy only.
     - Not covered yet. Step 3 (sizing study and optimiser) brings the study over
       corners, held open by the pending rows release:tool:optimiser and
       eskerpump:spec:efficiency.
   * - T2 S2 and S3 domains past the hv rating
     - At VIN 2.6 V, VP reaches 3.8 V, so an NMOS pulling the S2 domain down from VSS
       holds 3.8 V when off, the S3 domain tops out near 3.5 V, and during start-up and
       after EN falls S2's gate sees VP against a VOUT near 0 V.
     - high
     - Reach both domains in two steps or through cascoded pull-downs, hold the pump off
       with VP tied to VIN while EN is low and until VOUT passes about 0.6 V, add an
       EN-falling stress bench, and specify the floating shifters for a 2.6 V step.
     - Not built yet. The rule stands in the pending row release:check:stress. The
       open-loop bench now drives S2 from VP and S3 from a bootstrap of VIN and prints
       how far CT and CB swing (page "Open-loop phase bench", section "Node
       excursions"), which the stress check must also cover.
   * - T3 Ideal gate sources hide the drive loss
     - At 50 um, tt, 1 mA and 55.6 MHz the net energy of ideal floating gate sources
       gives 0.102 mW and 74.7 % efficiency, while the charge pushed times the drive
       gives 0.317 mW, and the drive through VDRV and a VIN + VDRV pump about 0.38 mW and
       62 %.
     - high
     - Switch each gate between its domain's low side and a DC rail at its planned drive,
       weight each rail's energy by its input cost per coulomb, and check the model's
       gate term once against the rail's delivered charge.
     - ``make check-model``. Its bench switches each gate between its low side and a DC
       rail, with S1 and S3 on bootstraps topped up from VP and VIN, weights each rail's
       charge by its cost, and compares the model's gate charge of each switch with the
       rail's at the design point. The open-loop bench prints no efficiency, so its ideal
       sources mislead no loss figure.
   * - T4 CI time on the serial path and on 2 cores
     - 335 core-minutes end in 42 minutes on 8 cores only if everything runs at once.
       The serial path of install, build, pytest, DRC, LVS and extraction before the
       extracted benches gives about 64 minutes, several required runs were not counted,
       and 2 cores need 168 minutes.
     - high on 2 cores
     - Budget about 110 core-minutes with the serial path counted, set windows in
       switching periods, start from the analytic steady state, and record CI's wall time
       on a clean clone with 8 cores and with 2 for every issue that adds a bench.
     - Partly. The switches now have 20 um fingers and every bench leaves the time
       step to ngspice, which cut the extracted stage from 210 to 34 core-seconds per
       simulated microsecond. The page "Open-loop phase bench" (section "Simulation
       cost") records CI's wall time before and after on 8 and on 2 cores. The whole
       converter's cost comes with step 6.
   * - T5 R_eff,full margin and definition
     - The loop's floor is t_DEAD, so VOUT = 1.1 V - 1.5 mA x 80 ohm x (1 + t_DEAD/t_ON)
       gives 0.962 V at 3 and 0.45 ns (12 mV of margin, not 20) and 0.951 V at 2.5 and
       0.6 ns, and the plan used R_eff,full both at t_OFF = 0 and at t_DEAD.
     - medium
     - Constrain R_eff at t_OFF = t_DEAD to at most 86.7 ohm at ss_cold and ss_hot, VIN
       2.2 V and 1.5 mA, and keep R_eff,full for the reference's value at t_OFF = 0.
     - Partly. The open-loop bench's figure at the floor is now reff_dead_ohm, its row
       phase_reff_dead, and the hand calculation holds it to (t_ON + t_DEAD) / (2 Cf) in
       ``tests/test_phase_bench.py``. The sizing constraint comes with step 3, held open by
       release:tool:optimiser.

.. list-table:: Findings of the review of the model's output solution
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1 The t_DEAD floor keeps the old relation
     - At ss_hot, VIN 2.2 V and 1.5 mA, on the floor, the off-time relation gave 76.9 ohm
       and 0.985 V, the steady state with S2's return 68.6 ohm and 0.997 V, so VOUT read
       12 mV low on vout_heavy and jumped where the loop met the floor.
     - high
     - Find VOUT on the floor with the same steady state.
     - The model solves the floor and a fixed t_OFF with the steady state, and
       ``tests/test_model.py`` holds the loop 1 ps either side of t_DEAD to a second
       calculation of it.
   * - M2 S1's bootstrap charge also ends in VOUT
     - The plan tops S1's bootstrap up from VP while CT = VOUT, so that charge reaches
       VOUT through S2. With both returns the steady state gave 114.9 ohm for the slow
       sizing, 21 % below the proposal's 139.5 ohm, and the efficiency missed about
       71 uW of credit at the design point.
     - medium
     - Give each drive the part of its charge that ends in VOUT and feed it to both the
       stage current and the efficiency.
     - Each drive carries that part, all of it for S1 and S2. The agreement bench runs
       S1 and S3 on bootstraps topped up through ideal diodes, and the slow sizing then
       agrees within 1.6 %.
   * - M3 The measured droop includes switch charge
     - With the design point's switches four times wider the run at the real Cout read
       226.8 ohm, and the steady state explains 12 of the 29 ohm. VOUT stepped down 19 mV
       at turn-off, and the gap grew with width.
     - medium
     - Add the turn-off charge of S2 and S3 as a step at the start of t_OFF, or compare
       the wide run at the real Cout.
     - Partly, by the fix of H2 below. The bench's edges showed that at the plan's drive
       the turn-off charges of S2 and S3 into VOUT nearly cancel and fall after the
       ripple's peak, and that the step that matters comes at turn-on. The per-limit runs
       still use ten times Cout, since their gates are held against ground.
   * - M4 The swap fault tests only a printout
     - With the steady state R_eff, t_OFF and efficiency no longer used the two terms, so
       the fault would be caught while the solver went untested.
     - medium
     - Derive the solver's Cf and R_A + R_B from the two terms.
     - The model takes Cf as t_ON / (4 R_SSL,full) and R_A + R_B as 4 R_FSL,full.
   * - M5 The loop holds the mean, the comparator sees the low point
     - The ff_cold, 2.6 V, 1.5 mA run has its low point 35.8 mV below its mean, and at
       0.1 mA there a t_OFF of 168 ns droops 76 mV, so the droop comparator would end
       every t_OFF.
     - medium
     - Report VOUT's low point and let the comparator set t_OFF where it trips.
     - Partly. The model prints vout_low_v. The comparator's part of the loop comes with
       step 5 (control).
   * - M6 The runs of ten times Cout start from the old relation
     - A cached run of ten times Cout drifted 0.43 mV between its half windows, about
       1.7 mV of remaining bias, and the drift limit admits about 4 %.
     - low
     - Start each run from the solver's state.
     - Every run starts from the model's steady state, with the returned charge where
       the run's gates return it.

.. list-table:: Findings of the review of the third plan
   :header-rows: 1
   :widths: 14 30 8 24 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1 The model's VOUT search fails on a valid sizing
     - 200 um switches at L 0.6 um, Cf 10 pF, Cout 150 pF, t_ON 2 ns, at ss_cold, VIN
       2.2 V, 1.5 mA and t_OFF 0.8 ns. ``make check-model`` ended in "no root between 1.08
       and 1.1", while a second bench settled the stage at 1.050 V.
     - high
     - Solve every sizing that the design point's reader accepts, or refuse it with its
       cause named.
     - The failing run was the sizing's slow-limit run, three times wider, whose gate
       charge returned into VOUT (2.0 mA, the model at that run by hand) exceeded the load, so VOUT lay above VIN/2
       where the search did not look. The search now climbs above VIN/2 and refuses only
       with the cause named (returned charge past the load up to VIN, or a stage below
       where the tables hold S1's and S2's drive), and the check evaluates the runs with
       held rails with nothing returned, as the bench runs them. The sizing is
       ``tests/cases/sizings/unsolvable.toml``, the point "unsolvable" of
       ``make check-model``. ``tests/test_model.py`` solves it at both widths, solves a
       case above VIN/2 against a second calculation and checks both refusals.
   * - H2 Ripple read low at hot and fast corners
     - Unequal switch widths at ff_cold, VIN 2.2 V, 1.5 mA and t_OFF 1.5 ns gave 10.3 mV
       in the model against 12.5 mV in the project's bench, and the open-loop record
       missed by 15 % to 16 % at hot corners in the same sense.
     - high
     - Find the cause, build it into the model, compare ripple at every corner, and hold
       the sizing's ripple to 45 mV until the model agrees within 5 %.
     - The packets now follow from charge balance, with S2's gate charge, which its
       driver lets into VOUT after the peak, kept out of them, on a step of half S2's gate
       charge at turn-on. ``make check-model`` compares ripple at the design point's five
       corners at VIN 2.6 V and 1.5 mA and on ``tests/cases/sizings/unequal.toml``, all
       within 1 %, and the plan's drive in the open-loop record agrees within 4.4 %
       (CI's run of 14f44c4).
       ``tests/test_model.py`` holds the step to the oxide by hand. The 45 mV guard is the
       sizing's, step 3.
   * - H3 Bootstraps not settled when VOUT is
     - A narrow sizing at ss_hot read S3's charge per turn-on 0.335 pC after 30 settling
       periods and 0.272 pC after 100 while VOUT had settled, and most of a +25.5 % and a
       -27.3 % miss was the bench's.
     - medium
     - Count a run as settled only when VOUT and each rail's charge per period agree
       between the window's halves, and start the bootstraps from their own steady state.
     - Each run also compares every rail's charge between the halves within 1 %, and
       refuses a run whose bootstraps store more than 1 % of their rail's charge over the
       window. An unsettled run starts again from its end state, at most three times.
       The narrow sizing ``tests/cases/sizings/narrow.toml`` (two fingers per switch) has
       its gate charges compared in ``make check-model`` and in
       ``tests/test_agreement.py``.
   * - V1 VQ's return counted as returned into VOUT
     - A model copy with VQ priced VQ right but let the stage carry the load less the
       charge that VQ's bottom plate had taken from VOUT. With no return VOUT at ss_hot,
       VIN 2.2 V and 1.5 mA fell 19 to 21 mV, which the 15 % comparisons could not see.
     - high
     - Return gate charge by the rail's reference, and compare VOUT at the t_DEAD floor
       within 5 mV.
     - The model's drives take their return from the rail's reference, none from VQ,
       and ``tests/test_model.py`` checks a drive on VQ. ``make check-model`` compares
       VOUT at ss_hot, VIN 2.2 V, 1.5 mA and t_DEAD within 5 mV on the design point and on
       the narrow sizing. The narrow sizing misses by 6.1 mV (CI's run of 14f44c4), a
       listed miss on the pending list. The rail VQ itself comes with step 3.
   * - V2 A real pump costs 1.6 to 3.6 VIN-coulombs per coulomb
     - At 1 mA, ss_hot and 63 MHz VQ delivers 1.42 pC per period, and a pump with MOS
       capacitors and four switches costs 0.13 to 0.56 mW on top of the gates.
     - high
     - Count the pump in the model, and take VQ from the other phase's S3 bootstrap
       first.
     - The model prices VP at two coulombs from VIN plus its pump's well charge over a
       swing of VIN and the gate charge of four switches that settle the pump capacitor in
       t_ON + t_DEAD, and lowers VP by the pump's droop (``p_pump_uw``). VQ is the other
       phase's S3 bootstrap, which the model loads with this phase's S2 gate and S1 refill
       and lowers by that droop. ``tests/test_model.py`` counts both rails' coulombs by
       hand with VP and VQ in both orders. The optimiser chose VIN for S2 and VQ for S1's
       refill, and the study on ``doc/sizing.rst`` gives every pair of rails with its
       margins. The agreement bench holds VP and VQ as ideal sources, so the pump's own
       cost and both droops are the model's alone.
   * - V3 Bootstrap plate charge
     - At 30 times the gate charge the bootstraps cost 0.40 mW at ss_hot with hv NMOS
       capacitors and 0.12 mW with hv PMOS ones, against 22 uW counted for all junctions.
     - high
     - hv PMOS bootstraps with the well on the upper plate, their plate charge in the
       junction term.
     - The device tables hold the kit's hv PMOS capacitor and its well's diode at every
       corner, held to a transient at tt (``tests/test_devices.py``), and the model puts
       each bootstrap's well charge over CT's and CB's swing in ``p_bootstrap_plate_uw``.
       The fraction is 4.1 % to 4.8 % for a 1 V swing at 2.4 V, not 7.5 %. The sizing
       sizes each bootstrap as a ratio to the gate charge it supplies, and the agreement
       bench puts the kit's diode on every bootstrap's top. The bootstraps themselves are
       step 4.
   * - V4 Gate-to-bulk voltage unchecked
     - At VIN 2.6 V S2's gate sits 3.6 V above its bulk in every state B, S1's about
       5.2 V.
     - medium
     - Check all six terminal pairs, VGB only while the device is off.
     - ``eskerpump stress`` (``src/eskerpump/stress.py``) reads an ngspice raw file and the
       deck that made it, and gives every MOS device's largest VGS, VGD, VDS, VGB, VDB and
       VSB with their times, beside the kit's model-card SOA values. It judges VGS, VGD and VDS
       always and VGB while the channel is off, against 3.3 V hv and 1.5 V lv, and calls a
       device off below its highest threshold over the five corners, lengths and body biases.
       ``tests/test_stress.py`` holds it to hand-built cases just past and just inside each
       rating, a bootstrapped switch over the rating only while it conducts (passes) and
       while off (fails), two devices in both orders, broken or missing files and an unknown
       device. It runs as the gate-drive bench's post script at every corner on the extracted
       netlist (stretch row ``gdrv_stress``). There S1 and its chain's output NMOS fail at
       VIN 2.6 V, VGB while off near 3.9 V: as an NMOS whose source sits on CT = VIN turns
       off, its gate passes VIN plus its threshold while the channel still forms. The page
       "Gate drive" gives the figures. release:check:stress holds the benches that do not
       exist yet and this miss.
   * - V5 Pages overstated the drive
     - With drawn drivers, VOUT misses at ss_hot on the floor at VIN 2.2 V and 1.5 mA, the
       segment rule fails at ss_hot, and S1 overlaps S4 when hot.
     - medium
     - State them as misses.
     - Pending rows and pages.
