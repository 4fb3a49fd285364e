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
     - Logic testbench (handover preset, gear order and signs). ``make settle`` (behavioural DCO and divider) runs acquisition, the handover and gears A, B and C into tracking at typical, and shows that gear A's residual can exceed what gears B and C hold (M2, M3). The ``loop`` bench and ``make loop`` settle in gear B. Capture from the 16-zero bound at every corner needs the model, which is not built.
   * - R2
     - A CMOS output chain and a CMOS reference buffer turn supply ripple into 5.5 ps and 2.4 ps of jitter at slow.
     - high
     - Output path CML from the tank to ``clk_out`` (``cml_buf``, ``out_drv``), reference path CML up to one CMOS stage at the sampler clock (``ref_buf``).
     - ``make out-path`` and ``make ref-path`` (delay per millivolt). The model that adds them into ``supply_jitter`` is not built.
   * - R3
     - Bank controls at a logic level carry vdd ripple into the tank, 70 to 105 MHz/V of pushing.
     - high
     - Static bank controls are driven by inverters inside the bank cells, supplied from ``vctl``, a filtered rail made in ``bias``.
     - ``make pushing`` (DCO pushing with vdd on the core and on the bank drivers' inputs).
   * - R4
     - Re-centring in lock by stepping the acquisition word alone slips tens of cycles.
     - high
     - Not built. The second review found that the one-cycle swap planned in its place also drops lock (case S1).
     - Nothing yet.
   * - R5
     - A lock flag that watches only a TDC window rises while the loop slips.
     - high
     - ``lock`` needs the TDC code held for 128 cycles and no run of equal decisions over 32. Loss of lock is not built.
     - Logic testbench (runs of 30 lock, runs of 34 do not).
   * - R6
     - With beta = 8 the acquisition bandwidth reaches 12.5 MHz at fast, and alpha of 1 or more leaves under 45 degrees.
     - medium
     - alpha = 1/8 and beta = 4, programmable as shifts.
     - Logic testbench (exact acquisition words). The ``tdc`` bench gives the step at typical. The phase-margin and bandwidth rows need the model, which is not built.
   * - R7
     - Band search fails on a good DCO because one count is 25 MHz.
     - high
     - Not built (band search is later work).
     - Nothing yet.
   * - R8
     - A lost reference freezes ``lock`` high, a dead DCO hangs band search, CTRL writes wait for an absent clock.
     - medium
     - Not built (reference watchdog, APB and crossings are later work).
     - Nothing yet.
   * - R9
     - A transistor settling run from a 1 ns error takes millions of time points.
     - medium
     - The loop starts in the bang-bang loop from preset codes with at least 20 ps of phase error. Where the whole transistor loop takes over 30 minutes a corner, the ``loop`` bench is the settling run with the behavioural DCO and divider and ``cycles`` the transistor part.
     - ``make loop`` at each corner (39.6 minutes of wall time at typical with the logic released at 80 ns) and the CPU and wall time of CI in the README.
   * - R10
     - Budget figures (bang-bang term, fine range, output driver power, process spread, sampler AC coupling) were low.
     - medium
     - Budgets recomputed in the plan. Block benches replace the estimates as they are built.
     - Block benches (figures in the datasheet).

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
     - Not built. The rule for it: ramp the changing acquisition LSB slowly (about 200 us) so that H1 follows it in closed loop, and bound the phase excursion in a model case that re-centres in lock.
     - Nothing yet.
   * - S2
     - The reference buffer needs the bias, and the sequencer that starts the bias runs on the reference, so the IP never starts.
     - high
     - Not built. The rule for it: ``bias`` enable comes from the ``pclk`` domain, and the bias and ``ref_buf`` stay on while the loop is disabled for configuration. In the model, ``ref_clk`` runs only once the bias is ready.
     - Nothing yet. The transistor benches start with the bias enabled.
   * - S3
     - A locked divider edge within a few picoseconds of a TDC threshold toggles the code under supply ripple, so ``lock`` never rises.
     - medium
     - ``lock`` accepts a code that stays within two adjacent values for 128 cycles.
     - Logic testbench (a code toggling between adjacent values locks, one toggling by two steps does not). The model case with ripple is not built.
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
     - Not built. The switching drivers move to a regulated rail ``vdrv``.
     - Nothing yet.
   * - L2
     - The reference path's class-A CMOS stage moves the sampling instant by 0.195 ps/mV at typical and 0.425 ps/mV at slow.
     - high
     - Not built. An AC-coupled self-biased inverter and tapered inverters on a filtered rail.
     - ``make ref-path`` shows the miss.
   * - L3
     - The reference-path bench steps vdd at DC against a fixed threshold and misses the sampler's own reset devices.
     - medium
     - Not built. Measure the decision instant under a 10 MHz ripple by the sampler bench's bisection.
     - Nothing yet.
   * - L4
     - Gear B's integral winds up over the equal decisions of the slew, about 1 MHz against a 0.5 MHz proportional step, so the phase runs through the decision point.
     - high
     - Every gear and tracking hold the integral until the first change of decision, and again after a gear change.
     - Logic testbench (hold in gears A, B, C and tracking, and on a gear change). The ``loop`` bench and ``make loop`` settle from about 30 ps at every corner.
   * - L5
     - Tracking in the noiseless settling run runs in a limit cycle with runs of up to 45 equal decisions, so ``lock`` never rises.
     - medium
     - The hold of L4 applies to tracking. The model with its noise sources is not built.
     - Nothing yet.
   * - L6
     - The DCO bench runs with an ideal tail reference, an ideal ``vctl`` and 20 fF loads, about 20 MHz above the loop at the same code.
     - medium
     - Not built.
     - Nothing yet. The loop benches find their own presets in the loop.
   * - L7
     - The DAC bench loads ``vfine`` with 49 fF instead of the fine bank.
     - low
     - Not built.
     - Nothing yet.
   * - L8
     - The transistor loop costs 6.3 s of CPU a simulated nanosecond, so one corner took about 35 minutes and CI about 45.
     - medium
     - XSPICE had dropped the truncation tolerance to 1 for the whole circuit; ``xtrtol=3`` restores it, which gives 3.4 s a nanosecond.
     - CI wall and CPU time in the README.
   * - L9
     - The coil's two halves are uncoupled, so the centre tap's common-mode inductance is too high.
     - low
     - Not built. A coupled pi model.
     - Nothing yet.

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
     - Not built (with L1).
     - Nothing yet.
   * - M2
     - Gear A's largest step (10.8 MHz) is below the 15.8 MHz handover bound at slow.
     - high
     - Not built. Gear A's step programmable to 5 LSB.
     - Nothing yet.
   * - M3
     - A count of decision reversals advances a gear while the loop slips.
     - medium
     - Not built. Reversals count only while the TDC code holds, with a time-out back to gear A.
     - Nothing yet.
   * - M4
     - ``cycles`` started in tracking cannot show a correction against the run's own 0.9 MHz offset.
     - high
     - ``cycles`` starts in gear B, about 1.5 ps a cycle for each run, with the two runs 30 ps either side of the decision point, so the difference of the two runs is the correction and the common offset cancels.
     - ``cycles_correction`` at every corner. The ``agree`` bench is not built.
   * - M5
     - Re-centring by a one-cycle swap drops lock.
     - high
     - Not built. Re-centring ramps the acquisition LSB in sub-LSB steps.
     - Nothing yet.
