Design review
=============

The plan was reviewed by reading before any circuit was designed, and again later by a second reading of the plan and the specification. Each row below is a failing case that the reviews showed, the fix that the design carries, and the test or run that covers it today. Where nothing covers a case yet, the row says so, and the item is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 16-zero handover leaves up to 10 MHz (typical) and 15 MHz (slow) of frequency error, and a bang-bang step of 80 kHz captures nothing above about 0.5 MHz.
     - high
     - Gears: gear A steps the held acquisition word, gears B and C enable 1 MHz and 250 kHz varactors driven by the latch, then tracking. Each gear's integral step is about 1/16 of its proportional step, and the integrator starts from H2's fractional bits.
     - Logic testbench (handover preset, gear order and signs). ``make settle`` (behavioural DCO and divider) runs acquisition, the handover and gears A, B and C into tracking at typical, and shows that gear A's residual can exceed what gears B and C hold (M2, M3). The ``loop`` bench and ``make loop`` settle in gear B. The model's capture case from the 16-zero bound fails at typical and slow (listed).
   * - R2
     - A CMOS output chain and a CMOS reference buffer turn supply ripple into 5.5 ps and 2.4 ps of jitter at slow.
     - high
     - Output path CML from the tank to ``clk_out`` (``cml_buf``, ``out_drv``), reference path CML up to one CMOS stage at the sampler clock (``ref_buf``).
     - ``make out-path`` and ``make ref-path`` (delay per millivolt). The ``model`` bench adds them into ``supply_jitter``, but gives no figure yet (listed).
   * - R3
     - Bank controls at a logic level carry vdd ripple into the tank, 70 to 105 MHz/V of pushing.
     - high
     - Static bank controls are driven by inverters inside the bank cells, supplied from ``vctl``, a filtered rail made in ``bias``.
     - ``make pushing`` (DCO pushing with vdd on the core and on the bank drivers' inputs).
   * - R4
     - Re-centring in lock by stepping the acquisition word alone slips tens of cycles.
     - high
     - Re-centring moves the acquisition LSB through sixteen trim units, 64 reference cycles apart, while H1 follows (see S1 and M5).
     - Logic testbench; the model's re-centring case. The analog trim bank is not in the schematics yet.
   * - R5
     - A lock flag that watches only a TDC window rises while the loop slips.
     - high
     - ``lock`` needs the TDC code held within two adjacent values for 128 cycles and no run of equal decisions over 32. It falls on a run over 64, a code two steps from its value at lock, 256 cycles at a rail, or a lost reference, without waiting for a reference edge.
     - Logic testbench (lock and each loss-of-lock cause); the ``logic`` bench; the model's assertion that the phase error is bounded whenever ``lock`` is high.
   * - R6
     - With beta = 8 the acquisition bandwidth reaches 12.5 MHz at fast, and alpha of 1 or more leaves under 45 degrees.
     - medium
     - alpha = 1/8 and beta = 4, programmable as shifts.
     - The ``model`` bench: 64.8, 60.3 and 65.0 degrees and 2.52, 1.62 and 4.49 MHz at typical, slow and fast, from the corner's TDC step and acquisition gain.
   * - R7
     - Band search fails on a good DCO because one count is 25 MHz.
     - high
     - Binary search over the coarse bank, counting divided edges and the Johnson state over 64, then 128 reference cycles, with the neighbour compared and the closer band kept; a failure only at a range end with the error on the same side, or beyond the acquisition reach.
     - Logic testbench (success, closer neighbour, tie, both range ends, beyond reach); the ``logic`` bench's failing band search; the model's lock time, band search included.
   * - R8
     - A lost reference freezes ``lock`` high, a dead DCO hangs band search, CTRL writes wait for an absent clock.
     - medium
     - A watchdog on the divided clock sets ``ref_lost`` after eight cycles without a reference edge and drops ``lock`` at once. A DCO-dead watchdog ends a search or a lock. APB writes are posted, cross by a toggle handshake with a pending bit, and CODES reads time out.
     - ``logic`` bench cases for a reference lost in lock, a dead DCO and a CTRL write without a reference, and the C driver's lost-reference path. The case of a reference that returns to a DCO still at frequency first stalled acquisition, which now sweeps the word.
   * - R9
     - A transistor settling run from a 1 ns error takes millions of time points.
     - medium
     - The loop starts in the bang-bang loop from preset codes with at least 20 ps of phase error. Where the whole transistor loop takes over 30 minutes a corner, the ``loop`` bench is the settling run with the behavioural DCO and divider and ``cycles`` the transistor part.
     - ``make loop`` (69.6 minutes of wall time at typical with CI running beside it, the logic released at 80 ns) and the CPU and wall time of CI in the README.
   * - R10
     - Budget figures (bang-bang term, fine range, output driver power, process spread, sampler AC coupling) were low.
     - medium
     - Budgets recomputed in the plan. Block benches replace the estimates as they are built.
     - Block benches (figures in the datasheet). The noise budget in the ``model`` bench recomputes the bang-bang term from the shipped tracking step (``trisco.noise``, its known-answer tests, and ``make noise``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A one-cycle re-centring swap leaves 4 MHz uncancelled for the DAC filter's 53 ns, about 66 ps at the output, and the loop then runs over 64 equal decisions, which reads as lost lock.
     - high
     - Re-centring ramps the acquisition LSB through sixteen trim units while H1 follows (M5).
     - The model's re-centring case, with the DAC pole and a 10 % ratio error, held lock at typical with a peak error of 3.9 ps (hand-written parameters).
   * - S2
     - The reference buffer needs the bias, and the sequencer that starts the bias runs on the reference, so the IP never starts.
     - high
     - The bias enable is CTRL.BIAS_EN in the ``pclk`` domain, and the bias and ``ref_buf`` stay on while the loop is disabled. The core waits 16 reference cycles after the bias comes on.
     - ``logic`` bench cases ``warm_up_after_bias`` and ``bias_off_in_lock``; the C driver's power-up.
   * - S3
     - A locked divider edge within a few picoseconds of a TDC threshold toggles the code under supply ripple, so ``lock`` never rises.
     - medium
     - ``lock`` accepts a code that stays within two adjacent values for 128 cycles.
     - Logic testbench (a code toggling between adjacent values locks, one toggling by two steps does not); the model's threshold case with ripple.
   * - S4
     - The lock rows pass on a frozen loop, because the peak-to-peak phase of the last 16 cycles is small before any settling.
     - high
     - The ``loop`` bench reports ``phase_pp_ps`` only when the run began at least 20 ps from the sampler's decision point and the mean phase of the last 16 cycles ends within 5 ps of it; otherwise it fails.
     - Measurement tests (a frozen loop 20 ps off and a run that starts 5 ps away both fail).

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ``vctl`` (about 58 kOhm) also feeds the latch-driven gear and tracking drivers, and alternating decisions pull it from 0.943 V to 0.808 V within 0.6 us.
     - high
     - Every driver that switches in operation (acquisition bank, gear and tracking drivers, and the gear C and tracking divider biases) runs from ``vdrv``, a PMOS follower in ``bias`` referred to ``vctl``. ``vctl`` keeps the coarse bank and the vfine bias only.
     - ``make rail`` (schematic): with every gear switching, ``vdrv`` moves 0.47 mV (typical) and 0.67 mV (slow) and recovers in 7 and 11 ns, and passes 1/49, 1/37 and 1/65 of a 10 MHz vdd ripple. The review case on the former circuits took ``vctl`` from 0.942 V to 0.809 V in 0.63 us; with ``vdrv`` ``vctl`` moves 0.009 mV. The switching run stops at fast (listed).
   * - L2
     - The reference path's class-A CMOS stage moves the sampling instant by 0.195 ps/mV at typical and 0.425 ps/mV at slow.
     - high
     - ``ref_buf`` is a CML stage on a filtered rail, then an AC-coupled self-biased inverter and four tapered inverters on a second filtered rail, with a 15 to 25 ps edge into the sampler.
     - ``make ref-path`` (schematic): 0.0018, 0.0048 and 0.0042 ps/mV at typical, slow and fast; the former buffer gave 0.227 and 0.694 on the same bench.
   * - L3
     - The reference-path bench steps vdd at DC against a fixed threshold and misses the sampler's own reset devices.
     - medium
     - The bench bisects the sampler's decision instant at ten phases of a 10 mV, 10 MHz ripple on the supply of ``ref_buf`` and the sampler, with a second pass of opposite ripple sign.
     - ``make ref-path`` and its measurement tests.
   * - L4
     - Gear B's integral winds up over the equal decisions of the slew, about 1 MHz against a 0.5 MHz proportional step, so the phase runs through the decision point.
     - high
     - Every gear and tracking hold the integral until the first change of decision, and again after a gear change.
     - Logic testbench (hold in gears A, B, C and tracking, and on a gear change). The ``loop`` bench settles from 33 to 44 ps at every corner, and ``make loop`` from 21 ps at typical on the present circuits (30 ps at every corner on the former ones).
   * - L5
     - Tracking in the noiseless settling run runs in a limit cycle with runs of up to 45 equal decisions, so ``lock`` never rises.
     - medium
     - The hold of L4 applies to tracking. The model runs with an estimated sampler noise of 0.3 ps.
     - The model's ``lock_time`` case locks from reset at every corner (``model`` bench). The noiseless settling run from a normal start still does not reach tracking (listed).
   * - L6
     - The DCO bench runs with an ideal tail reference, an ideal ``vctl`` and 20 fF loads, about 20 MHz above the loop at the same code.
     - medium
     - The DCO bench runs with the real bias, ``vctl`` and ``vdrv``, and carries the sampler, ``cml2cmos`` with both TSPC stages and the output path on its tank. The sampler bench drives the sampler with the swing of a loaded DCO run with the real bias at its own corner.
     - ``dco`` and ``sampler`` benches at every corner; the ``model`` bench takes its DCO figures from the same operating point.
   * - L7
     - The DAC bench loads ``vfine`` with 49 fF instead of the fine bank.
     - low
     - The DAC bench is loaded with the real fine bank.
     - ``make dac-bench``: the filter pole falls from 2.94 MHz (49 fF) to 2.67 MHz at typical.
   * - L8
     - The transistor loop costs 6.3 s of CPU a simulated nanosecond, so one corner took about 35 minutes and CI about 45.
     - medium
     - XSPICE had dropped the truncation tolerance to 1 for the whole circuit; ``xtrtol=3`` restores it, which gives 3.4 s a nanosecond.
     - CI wall and CPU time in the README.
   * - L9
     - The coil's two halves are uncoupled, so the centre tap's common-mode inductance is too high.
     - low
     - The coil's halves are coupled by k = 0.6 at 1.5 nH differential, which gives 0.094 nH common mode at the centre tap (0.15 nH would need k of about 0.43 at 1.5 nH). The coupled coil raised the pushing to 21 to 25 MHz/V, so the core's centre-tap capacitor grew to 9.6 pF.
     - ``make pushing`` before and after at every corner: -12.3, -12.0 and -13.9 MHz/V (uncoupled), -4.6, -5.7 and -4.5 MHz/V now (all capacitance out, typical, slow, fast).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The acquisition bank still switches from ``vctl``, and gear A sags it by 41 to 122 mV.
     - high
     - With L1, the acquisition drivers run from ``vdrv``.
     - ``make rail``, whose pattern steps the word between 30 and 31 to 34 every cycle as gear A and H2 do.
   * - M2
     - Gear A's largest step (10.8 MHz) is below the 15.8 MHz handover bound at slow.
     - high
     - Gear A's step is programmable from 1 to 5 LSB (``step_a``).
     - Logic testbench (step of 5, and the carry of whole words out of the H1 integrator in gear A). With the carry the model locks from reset at every corner, 12.0 us at slow where it had given no figure. The capture case from the 16-zero bound still slips by more than half a cycle at typical and slow (listed).
   * - M3
     - A count of decision reversals advances a gear while the loop slips.
     - medium
     - Reversals count only while the TDC code holds within two adjacent values and no run exceeds the gear's bound; the dwell is a time-out back to gear A, with its cause in STATUS.
     - Logic testbench and the ``logic`` bench's time-out case; the model's time-out case at every corner.
   * - M4
     - ``cycles`` started in tracking cannot show a correction against the run's own 0.9 MHz offset.
     - high
     - ``cycles`` and ``agree`` start in gear B with the integral preset to cancel the run's own offset, and take the response as a stepped run minus an unstepped one.
     - ``cycles_correction`` at every corner, the first closed cycle included once the gear enables followed the next state (they had lagged one reference edge); ``agree`` at every corner, and a test in which a model at half the loop gain fails it. ``agree`` misses at slow, where the loop deck's 8 ps step limit shrinks gear B's step by a quarter (listed).
   * - M5
     - Re-centring by a one-cycle swap drops lock.
     - high
     - Re-centring moves the acquisition LSB through sixteen trim units, 64 reference cycles apart, while H1 follows.
     - Logic testbench (sixteen steps and the carry); the model's re-centring case with a 10 % ratio error holds lock with a peak error of 3.9 ps at typical. The analog trim bank is not drawn in the schematics yet (listed).

Review of the second landing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The lock detector and the gears take a TDC code of zero as a held phase, but the TDC also reads zero with the divided edge far out of its range. A relock 13 MHz off makes runs of about 4, counts its reversals on the out-of-range zeros and raises ``lock``.
     - high
     - Lock and each gear's count need the divided edge in range (a code of 1 or 2 either way, or a zero entered through 1 or with the Johnson state next to the divided edge). Lock qualifies over 336 cycles, the gears over 12 runs at their bound with the Johnson state within two adjacent values. The window also restarts when H2 moves the acquisition word. Tracking returns to gear A when lock has not come within twice the window.
     - Core testbench: tracking 13 MHz off with runs of 4 and 2 MHz off with the slow TDC step, in which ``lock`` stays low and no gear advances, and an edge held 4 ns out. The model's ``relock`` case at every corner, which fails once at slow (listed).
   * - N2
     - Each gear varactor steps one way only, so a gear's mean frequency sits half its step from the gear-off frequency, and every gear change leaves a frequency error (0.48 MHz from gear B to gear C at typical).
     - high
     - Each gear varactor and tracking unit is two halves, one held on from ``vdrv`` while the gear is off, both following the latch in gear. The DCO model steps about the measured gear-off frequency plus a measured centre.
     - ``make gear-steps`` at typical: the mean sits +0.12 %, +1.5 % and +4.6 % of the step from the gear-off frequency for gear B, gear C and eight tracking units, against -50.7 %, -53.3 % and -51.5 % before. The model's ``gear_step`` case at every corner. ``make settle`` still does not reach tracking (listed).
   * - N3
     - The agreement compares the transistors with a separate Python replay of gear B, not with the SystemVerilog model whose figures are signed off.
     - high
     - ``cycles`` compares its pair of runs with the SystemVerilog loop model.
     - Not covered yet. The ``agree`` bench is no longer run, and ``model_agreement`` is listed until ``cycles`` prints it.
   * - N4
     - The transistor loop decks run at 39 steps a DCO cycle, and the integration error of the tank frequency is larger than gear B's step.
     - high
     - Every deck that measures a loop figure or a gain runs at 50 steps a DCO cycle or more, with a recorded run at half the step.
     - Not covered yet (listed).
   * - N5
     - The bang-bang bandwidth rests on a typed-in sampler noise and the model has no DCO noise.
     - high
     - The model bench measures the sampler's, the reference buffer's and the DCO's noise, and the DCO model accumulates its noise.
     - The noise budget's runs in the ``model`` bench (``trisco.noise``, at typical) estimate the sampler's input noise, the reference buffer's jitter and the DCO's phase noise from ``.noise`` and 20 charge kicks, with known-answer tests. The SystemVerilog model does not read them yet, so the bandwidth still uses the typed-in figure (listed).
   * - N6
     - The code-window spread is taken in 3 bits, so a window of -1 to 0 followed by +3 wraps and reads as held.
     - medium
     - The spread is taken in 4 bits in the lock detector and the sequencer.
     - Core testbench case from -1 and 0 to +3.
   * - N7
     - At the end of band search the coarse bank returns to ``band_cfg`` for one cycle.
     - medium
     - The bank is driven from the search result through the cycle in which the search ends.
     - Core testbench check that the band output changes once.
   * - N8
     - The band-search cause and the timed-out gear cross to ``pclk`` bit by bit, and ``PENDING`` clears before the core has acted, so a retry reads the old failure.
     - medium
     - Failures, causes and time-outs cross to ``pclk`` as one word through a handshake, and ``PENDING`` stays set until the core has acted on the last word.
     - C-driver case through Verilator DPI: a band search fails, the driver retries with a fixed band and locks. Logic testbench retry that reads STATUS back to back.
   * - N9
     - The DCO bench drives ``vfine`` from an ideal source and the bank codes from zero-impedance sources.
     - medium
     - The DCO bench drives ``vfine`` from ``dac4`` at codes 0 and 15.
     - Not covered yet (listed).
   * - N10
     - The sampler bench uses an ideal bias source, and the model bench runs the sampler at a typed-in swing.
     - medium
     - The real bias block feeds the sampler, and the model bench passes the corner's settled swing.
     - Not covered yet (listed).
   * - N11
     - No test pins the supply-jitter or lock-time code.
     - medium
     - Known-answer tests for each model figure that a row reads.
     - Not covered yet (listed).
   * - N12
     - The behavioural DCO of the settling run leaves ``vfine``, ``vctl`` and ``vdrv`` nearly unloaded.
     - medium
     - The behavioural DCO carries the fine bank's loads.
     - Not covered yet (listed).

Review of the second amendment
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 128-cycle window with the Johnson check misses a 2 MHz slip at slow, whose runs are about 25 long.
     - high
     - Lock qualifies over 336 cycles, in which two TDC steps at slow are crossed by every slip whose runs stay within 32. A reversal count written under 8 is stored as 8.
     - Core testbench: tracking 2 MHz off with the slow TDC step, and the register clamp. The model's lock time stays within 15 us at every corner (``model`` bench).
   * - P2
     - A held loop can sit with its reference edge on a Johnson state change, so a check on one reading never settles.
     - high
     - Lock takes the first way of the review and reads no Johnson state. The gears accept two adjacent Johnson states.
     - The model's ``edge`` case at every corner, in gear A and in tracking under the 10 mV ripple. It never locks at slow on the hand-written parameters (listed).
   * - P3
     - At 6.25 ps with a half-step comparison inside CI, ``cycles`` and ``agree`` alone would exceed CI's processor time.
     - high
     - One pair of transistor runs serves the ten cycles and the agreement, and the half-step run is a recorded make target.
     - The ``agree`` bench is no longer run. The rest is not covered yet (listed).
   * - P4
     - A stepped and an unstepped run decide apart on different cycles, so one misplaced decision is 23 % of the step.
     - high
     - Two runs 15 ps either side of the decision point, with half their difference as the response.
     - Not covered yet (listed under ``model_agreement``).
   * - P5
     - Moving the H1 integral at a gear entry reaches the DCO only through the DAC's pole.
     - medium
     - The half-capacitance rest for every gear and tracking unit, and no integral move to make up the one-sided step. The entry of gear C and of tracking does load the integral with the midpoint of the previous gear's last whole run, which removes only that gear's own ripple (about 72 kHz for gear B's runs of three at typical), so that gear C does not inherit more than its step (see the note on gear C's inherited ripple).
     - ``make gear-steps`` at typical and the model's ``gear_step`` case, as for N2. Core testbench: gear B's runs of three hand gear C the triangle's midpoint.
   * - P6
     - Pushing at 10 MHz is 23.4, 16.8 and 29.2 MHz/V against the 15 MHz/V budget.
     - medium
     - Split the pushing by path at fast and bring it under 15 MHz/V.
     - Not covered yet (listed).

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The logic took the divided edge at ``state3``, one Johnson state before the retimed ``div`` of the circuit, so a relock with the reference 0 to about 250 ps after the divided edge never counted a zero code as in range and timed out of the gears.
     - high
     - The in-range rule reads Johnson states 4 and 5 on either side of the retimed edge, and the divider model and every testbench raise ``div`` one divide-by-4 period after ``state3``.
     - Core testbench: four relocks with the edge 0.1 and 0.2 ns either side of the reference, which failed before the repair on the two sides before it. Logic bench case ``relock_next_to_edge``. The model's ``divided_edge`` case at every corner; at fast the 0.32 ns TDC step reads the 0.2 ns runs as a code of one, so they do not test the zero-code rule and count as failures (listed).
   * - Q2
     - Lock time was counted from the core's own reset with the bias, the reference buffer and the DCO already running.
     - high
     - Lock time runs through ``trisco_logic`` from the release of ``presetn``, with the C driver's writes through DPI at a 100 MHz ``pclk``, and the DCO and reference held off for the bias start-up that the ``model`` bench measures at its corner.
     - ``model`` bench ``lock_time``, the worst of eight starts with its per-state split.
   * - Q3
     - Gear A's balance window of 64 decisions admitted a residual above gear B's half step at slow, and gear B then timed out.
     - high
     - Gear A's balance window is 160 decisions, at least 6s/k_B at every corner with the shipped step of 5.
     - Core testbench balance cases. The model's ``gear_b_residual`` case, gear B handed the largest residual that the rule admits at every corner.
   * - Q4
     - The model signed off lock time and capture with a gear A step chosen per corner, which the product cannot know.
     - medium
     - One source of shipped settings (``sw/trisco_defaults.toml``) from which ``trisco/defaults.py`` generates the register reset values and the C driver's defaults. The model, the loop decks and the cosimulation wrapper take the same values.
     - ``python3 -m trisco.defaults --check`` in the unit tests. The logic testbench checks every reset value against the generated words, the driver test checks the driver's defaults against them, and the model refuses a start whose core settings differ from them. The ``model`` bench prints the settings it runs.
   * - Q5
     - The tank wiring outside the two drawn cells carried no load.
     - medium
     - Estimated loads for the coil leads, the route between core and bank, the taps to the undrawn banks and to the next stages, and the centre tap, in one subcircuit (``spice/dco_wiring.sp``) that the DCO level and the model's DCO deck both use.
     - ``dco`` bench of both configurations and ``make -j3 presets``.
   * - Q6
     - The transistor DAC's mean under dither is not its static transfer.
     - high
     - Not built yet. The DAC under dither is later work.
     - Not covered yet (listed as ``dac_dither_mean``).
   * - Q7
     - The model's failing cases and the pending list disagreed, and the re-centring case ran on a shipped setting whose trim bank is not built.
     - medium
     - Re-centring is off in the shipped settings. Its model case enables it on purpose and says so. The pending list names each failing case at each corner from the last whole CI run.
     - The ``model`` bench's case lines against ``signoff/pending``.
   * - Q8
     - The ``dco`` bench stopped with "timestep too small" at the fast-transistor, slow-passive crossing, and the crossing table predates the drawn cells.
     - medium
     - The stop came from the bench's ideal 33 ps ``early`` edge, which switched the tracking varactors faster than the trapezoidal rule follows their channel charge. The ``dco`` bench now drives ``early`` through the sampler's output gate and its wire, as in the loop (see the note on the DCO bench at fast). The crossing table is not yet run again on the drawn cells.
     - ``dco`` bench of both configurations at every corner, and by hand at the four crossings on the drawn cells (every range met). ``make crossings`` on the drawn cells is not run yet (listed).
   * - Q9
     - Gear A's step reaches the DCO two reference cycles after its decision, which makes a limit cycle that slips a DCO cycle at slow from any residual above the bound.
     - high
     - Not built yet. Gear A's step within the cycle of its decision is later work.
     - The model's ``capture`` case at every corner, which fails (listed).
   * - Q10
     - The lock-time budget did not follow the measured split, and band search took 5.4 us of the worst start.
     - high
     - Band search counts over 32 reference cycles with the Johnson state, gear A's integral shift is 2 at its step of 5, and gear B's integral starts from the mean of gear A's last whole run.
     - ``model`` bench ``lock_time`` with its per-state split at every corner. Core testbench cases for the count's resolution and for gear B's start.
   * - Q11
     - The DAC bound of Q6 was on the wrong quantity, because the offset under dither also depends on the modulator's state.
     - medium
     - Not built yet.
     - Not covered yet (listed as ``dac_dither_mean``).
   * - Q12
     - Gear A's carries move the word over most of the acquisition bank, so the fine bank's 50 MHz reach does not guard gear A against a neighbouring harmonic.
     - low
     - In gear A the guard is H2's rule of acting again on a code of two or more.
     - The model's ``harmonic`` case, started 100 MHz either side, which must never raise ``lock`` at the neighbouring harmonic.

Conditions of use
-----------------

The case below was found after the reviews, in the connection of the IP's blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - No document said what drives ``rstb`` and ``en``, or what ``ref_in`` must not carry.
     - medium
     - The datasheet's Ports section states both connections, the divider's reset and the reference bound.
     - Nothing: no netlist joins them yet (listed as ``ip_top``).
