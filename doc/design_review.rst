Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the
plan. Each finding below has a failing case, the fix now carried by the design, and the test or run
that covers it. Where no test exists yet, the reason is given and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - CMOS clock stages on the shared 1.2 V supply move 0.3 to 0.5 ps/mV at slow, so 10 mV of
       ripple on an unfiltered output path alone gives about 7 ps peak-to-peak, over the 6 ps limit.
     - Every edge-setting CMOS stage runs from ``vdd_clk`` of ``clock_regulator``. ``div5`` is
       retimed by a CML flip-flop. Oscillator pushing is held to 5 MHz/V. The budget is taken at
       Kvco of 0.6 times nominal.
     - ``regulator`` bench (rejection at the ripple trough, reference-path sensitivity),
       ``div5`` bench (output-path sensitivity), ``vco`` bench (pushing). The model's supply
       jitter figure is not built yet.
   * - DR2
     - high
     - A detector that gates a 0.8 ns ``ref_x4`` pulse into a DTC needing about 1.4 ns aborts the
       ramp and reads the pulse width instead of the period, so DPA learns nothing.
     - The selected edge sets a latch whose level drives the detector DTC, and only the edge that
       ends the period clocks the sampler.
     - ``detector`` bench: code sweep around each period's reading (``flip_width_steps``).
   * - DR3
     - high
     - Defaults set for typical give B minus A of 1.97 ns at slow. At 55 % duty the shortest
       ``ref_x2`` interval falls below the fixed delay, ``ref_x4`` loses an edge and DPA runs
       into ``range_exhausted``.
     - Centred defaults (B minus A of 1.42 ns at typical), a fixed delay of 0.55 ns, ramps that
       discharge when the input returns, and the rule that fixed delay plus reset is shorter than
       the shortest ``ref_x2`` interval before DPA.
     - ``quadrupler`` bench from the defaults at slow, fast and slow-cold, both duties
       (``edges_per_period``, ``shortest_interval_ps``).
   * - DR4
     - high
     - A whole-transistor settling run takes about 2.3 hours a corner, far over the CI budget.
     - Two runs at each corner: a settling run with behavioural oscillator and dividers fitted
       at that corner, and ten reference cycles of the whole transistor deck started in lock.
     - ``loop`` and ``cycles`` benches print ``cpu_minutes`` and ``mosfets``: 540 MOSFETs and
       32.9 to 51.3 CPU-minutes for the settling run with its preset state and model step, 684
       MOSFETs and 22.4 to 33.0 CPU-minutes for the ten cycles, over the corners of the last whole
       run. The whole-deck settling
       run is the make target ``settle-transistors``, not run yet, and stands in
       ``signoff/pending``.
   * - DR5
     - high
     - A divide-by-5 of kit flip-flops needs about 500 ps against a 320 ps input period.
     - Dynamic CMOS divide-by-5, retimed by a CML flip-flop, required to toggle at 1.15 times
       3.125 GHz at slow and slow-cold.
     - ``div5`` bench, driven by the real ``div2_cml``, printing the highest dividing frequency
       at both ends of the temperature range.
   * - DR6
     - medium
     - A PFD of kit flip-flops overlaps up and down for 0.4 to 0.55 ns, so 3 % pump mismatch and
       a slew difference at the inputs reach the 20 ps static phase error limit.
     - Custom PFD with a 150 to 250 ps reset pulse, identical input buffers, and a pump whose
       amplifier holds a replica branch at ``vtune``.
     - ``pfd_cp`` bench: reset pulse, mismatch at 0.35, 0.60 and 0.85 V, static phase error.
   * - DR7
     - medium
     - No single DTC step of 1.0 to 1.5 ps exists over an R times C spread of 1.54, and a binary
       bank of minimum MIM units has too much DNL at its top carry.
     - Step at most 1.0 ps at slow, full scale at least 2.5 ns at fast, unary cells above eight
       binary bits.
     - ``dtc`` bench: step, full scale and largest local step at each corner. The five-seed
       mismatch run is not built yet.
   * - DR8
     - medium
     - Band search could leave too little tuning range for temperature drift, so vtune reaches a
       rail after locking cold and heating.
     - Neighbour comparison after the binary search, drift at most 25 MHz, fine range at least
       three band steps.
     - ``vco`` bench: drift at fixed band and vtune, and the range left after half a band step
       (``drift_margin_mhz``). The band search and the model's temperature ramp are not built
       yet.
   * - DR9
     - medium
     - When ``ref`` stops, ``clk_logic`` stops with it and ``locked`` stays high while vtune runs
       to a rail.
     - A watchdog in the ``clk_count`` domain clears ``locked`` and raises ``alarm``, the pump is
       held, and the sequencer relocks when ``ref`` returns.
     - Not built yet: the watchdog and sequencer belong to the rest of the logic.
   * - DR10
     - low
     - With worst-case passives and Kvco at 1.6 times nominal the first filter had 42 degrees of
       phase margin.
     - Poles at 5 and 15 times crossover (C2 3.2 pF, R3 2.6 kohm, C3 1.6 pF).
     - The model's phase margin is not built yet. The ``loop`` bench shows the settling of a
       100 ps step at each corner.

Second review of the revised plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR11
     - high
     - A detector latch cleared at the ``clk_logic`` edge while the detector DTC still ramps back
       reads one start edge as long every cycle, so DPA shrinks that period below the fixed delay.
     - The latch is armed about 1 ns after the ``clk_logic`` edge and clears itself 0.2 ns after
       sampling. The detector DTC returns with code 0.
     - ``detector`` bench: start edges placed 0 to 2 ns after the ``clk_logic`` edge
       (``start_edge_cases``) and the code sweep around each reading.
   * - DR12
     - high
     - Stages on the regulated rail at 0.99 V move 0.6 to 1.0 ps/mV, and at the ripple trough the
       pass device has less headroom than its saturation voltage at 125 C.
     - Regulator rejection of 26 dB at the trough is binding, with 0.83 times vdd and 30 dB as the
       fallback. Reference and divider paths are matched. The pump's up gate and compensation are
       referred to vdd.
     - ``regulator`` bench at slow (``rejection_db``, ``headroom_mv``). ``pfd_cp`` with ripple.
   * - DR13
     - high
     - With ``ref`` stopped the PFD holds down on and vtune falls past 0.2 V within 17 ns, long
       before the watchdog acts.
     - A missing-edge guard beside the PFD tristates the pump when up or down stays high for
       2.4 ns.
     - ``pfd_cp`` bench with ``ref_x4`` stopped (``guard_tristate_ns``, ``guard_vtune_mv``).
   * - DR14
     - medium
     - With one detector default the target code differs by 862 steps between corners, and edge
       codes drift together by twice the detector's travel until a code reaches an end.
     - The DPA starts by reading the four periods and setting the detector code to their mean.
       Each update moves the other three accumulators a third of the step the other way.
     - ``dpa`` self-checking bench from reset on slow-like and fast-like models, both duties.
   * - DR15
     - medium
     - The detector bench simulated 1.23 us of quadrupler and detector, about 64 minutes a run.
     - The quadrupler runs four periods at each code set. The detector alone is then driven by
       its measured edges while the DPA's read runs in ``d_cosim``.
     - ``detector`` bench prints ``cpu_minutes`` and ``mosfets``: 158 MOSFETs and 22.9 to 29.3
       CPU-minutes a run over the corners of the last whole run, against the 6 budgeted.

Later review of the plan
------------------------

A further reading of the plan and the specification found the cases below. The design had moved
on since, so each was checked against the blocks as built where a block exists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR16
     - high
     - A count window of 128 logic cycles resolves only 24 MHz at the oscillator, so with a dead
       pump the lock detector asserts ``locked`` while the phase slips, and a loop pulled to the
       end of its fine range never drops it.
     - After loop release the count error is accumulated across windows without restarting.
       ``locked`` rises only while the total stays within 1 over four windows and falls when it
       later moves by more than 2.
     - ``logic`` bench (``tb/logic_tb.sv`` around the real-number model): pump-dead cases at
       slow and typical and in the unit bench, where ``locked`` must never rise. The typical case
       is a listed miss, because its band lies exactly on 6.25 GHz at mid-window and the count
       error stays 0. vtune held at each end of the tuning window from lock at typical and fast,
       where ``locked`` falls within the windows that the rule gives and never rises again, and
       the part ends in the lock alarm with clk_out low. The planted fault
       ``lock_detector_window`` must fail this bench.
   * - DR17
     - high
     - With the reference lost, the watchdog clears ``locked`` after 0.41 us. If ``locked`` also
       disarms the PFD's guard, the pump then runs vtune to a rail in about 0.2 us.
     - ``locked`` only arms the guard. Once tripped, the guard holds the pump off, whatever its
       arm input does, until ``guard_clear`` is pulsed.
     - ``pfd_cp`` bench: the guard trips, stays tripped when ``guard_arm`` falls, and releases on
       ``guard_clear``. The bench fails otherwise. ``logic`` bench: the reference stopped for
       5 us in lock, where alarm must rise, vtune hold and the loop relock when it returns.
   * - DR18
     - medium
     - The quadrupler bench corrects the codes from its own exact period measurement, but the DPA
       equalises the detector's readings. A reading error of 3 ps per period at slow would leave
       6 ps of spread that no row sees.
     - The bench's correction takes a per-period reading error of the detector at that corner,
       and the spread is reported over the DPA's remaining code dither.
     - Partly built: the quadrupler bench takes the error vector and reports the dither spread,
       but the vector is zero until the detector run supplies it at each corner. Listed in
       ``signoff/pending``.
   * - DR19
     - medium
     - The duty monitor has no circuit that senses ``clk_out``, and sampling it with
       ``clk_logic`` reads a constant, since 781.25 MHz is ten times 78.125 MHz.
     - A transistor duty sensor, an RC average of ``clk_out`` compared with two fractions of
       ``vdd_clk``, feeds ``duty_monitor``.
     - Not built yet: the monitors are later work. Listed in ``signoff/pending``.
   * - DR20
     - medium
     - A relock after a lost reference repeats the binary band search from mid-code while
       ``clk_out`` drives the fabric, which then sees up to 820 MHz.
     - The sequencer relocks first in the stored band. Before any band search it stops
       ``clk_out`` through its retimed enable, and restores it after lock.
     - ``logic`` bench on a part whose band lies nine steps from mid-code: a relock in the
       stored band with no period of ``clk_out`` under 1.2 ns, and a stored band made to fail,
       which must search with ``clk_out`` stopped.
   * - DR21
     - medium
     - At 0.6 times nominal Kvco and half a band step of error after band search, heating from
       -40 to 125 C can move vtune outside the window where the pump is specified, and no bench
       measures drift on one part.
     - The oscillator bench sweeps -40 to 125 C at fixed band and vctrl at each process and
       compares the range left on each side, after half a band step, with the drift.
     - ``vco`` bench (``drift_mhz``, ``drift_margin_mhz``), bound by the project's rows
       ``oscillator_drift`` and ``oscillator_drift_margin``.

Review of the first transistor loop
-----------------------------------

The first loop was read from its netlists, benches, notes and results. These findings were measured
on it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR22
     - high
     - The DPA kept the mean of the four codes at the register defaults, and no default serves
       both the slow and the fast DTC, so at slow the DPA ran into ``range_exhausted``.
     - The start read moves each default code by minus the running sum of the period errors
       before it, then shifts the four codes to a mean code of r times the mean reading plus K,
       both in registers, because the measured DTC offsets (0.91 ns at slow, 0.36 ns at fast)
       leave no single ratio. The register defaults are lowered to 220 and 1640.
     - ``dpa`` logic bench start cases on the slow, typical and fast fits, and the
       ``quadrupler`` bench at every corner.
   * - DR23
     - high
     - With the detector code 450 steps off the mean, every decision agreed, the gears rose, and
       the periods spread to 1.0 to 2.0 ns within 260 ns of the settling run.
     - Decisions common to a whole rotation of the four selects move the detector code at every
       gear and raise no gear.
     - ``dpa`` logic bench cases started in tracking with the detector 300 steps above and below
       the mean at slow and fast.
   * - DR24
     - high
     - The settling run started with the detector at a fixed 1600 and the first fb edge 550 ps
       from its ``ref_x4`` edge, so it measured its own start-up.
     - The ``loop`` and ``cycles`` benches start from the DPA's converged state at that corner,
       with the detector at the transistor detector's mean reading, and place fb on its
       ``ref_x4`` edge by a short alignment run.
     - ``loop`` bench prints the preset codes, the readings, ``start_offset_ps`` and
       ``release_ns``, at every corner.
   * - DR25
     - high
     - In the ten-cycle run the guard's trip latch came up tripped from the operating point and
       was never cleared, so the pump was off for the whole run.
     - The benches set the latch at the start and clear it at one chosen ``ref_x4`` edge, as the
       sequencer does at loop release, and print ``guard_tripped``.
     - ``cycles`` and ``loop`` benches at every corner, both duties. The sequencer clears the
       guard at each loop release, which the ``logic`` bench's guard-trip case checks.
   * - DR26
     - high
     - The oscillator pushed 26 MHz/V at slow and 23 MHz/V at fast against 5, and drifted 33 MHz
       at slow.
     - An amplitude loop whose swing reference follows neither vdd nor temperature, and a
       varactor bias centred on the window.
     - ``vco`` bench at every corner, with pushing at DC and with 10 mV of ripple at 1, 5 and
       20 MHz. An amplitude loop was tried and not taken in, because it did not start at fast and
       the ripple reaches the varactor through the tank's common mode (note Oscillator amplitude
       loop). ``oscillator_pushing``, ``oscillator_drift`` and ``oscillator_gain_low`` stand in
       ``signoff/pending``.
   * - DR27
     - high
     - The measured run costs raise CI's CPU time past what 120 minutes on 8 cores allow once the
       model, the faults, the drawn doubler and the flow are added.
     - Cut each run's cost rather than a row. The ten-cycle run starts its full run from the
       alignment run's solution and needs one alignment run. The settling run's preset reads T0
       alone on the transistor detector. A deck that recurs in several benches at one corner and
       duty (the quadrupler's code sweep and converged runs, the oscillator, pump and filter fits)
       runs once a checkout. The regulator fault reruns the regulator bench, not the model. A
       higher trtol for the settling run was tried and stops on a time step at some corners (note
       Settling run: trtol above 1 stops on a time step).
     - Every transistor run prints ``cpu_minutes``. The README records the measured costs and the
       wall time of the last whole run, 74 minutes on 8 cores.
   * - DR28
     - high
     - A guard armed from loop release trips on a legitimate long acquisition pulse, most often
       at fast, and then holds the pump off while a cumulative lock detector can report lock.
     - The guard is armed when ``locked`` first rises and stays latched until the next loop
       release, with its timer between 1.26 and 2.4 ns at every corner.
     - ``pfd_cp`` bench at every corner: time to tristate, bound on both sides by the rows
       ``guard_time`` and ``guard_time_short``, and a release whose first pulse lasts 1.5 ns,
       which must pass whole with the guard unarmed. ``logic`` bench: a trip during lock wait
       keeps ``locked`` low.
   * - DR29
     - high
     - With the latch cleared at 0.5 ns, fb ran from 2.8 ns and ``ref_x4`` only from 5.9 ns, so
       the start-up charge set the correction ratio and a reversed pump could pass.
     - The pump stays off until both run and is released at one chosen ``ref_x4`` edge. vtune is
       read at the same phase of two ``ref_x4`` cycles.
     - ``cycles`` bench at every corner, both duties. The planted reversed-pump slip is not
       written yet; the planted pump fault ``pump_down_source_wide`` is aimed at the ``pfd_cp``
       bench's mismatch row.
   * - DR30
     - high
     - The start read set B minus A from the mean reading and then applied the read differences
       too, so the B fall code clipped at fast and ``range_exhausted`` rose at every start.
     - Each default code moves by minus the running sum of the errors before it, then all four
       shift together to the mean code. The window of r measured on transistors was empty, so K
       was added (DR22).
     - ``dpa`` logic bench start cases at dtc offsets of 0.36 and 0.76 ns and duties of 44 to
       56 %.
   * - DR31
     - medium
     - A second regulator takes its reference from a filtered fraction of vdd, so it barely
       lowers pushing and leaves the drift untouched.
     - An amplitude loop with a reference that follows neither vdd nor temperature.
     - ``vco`` bench, as for DR26.

Review of the calibrated loop
-----------------------------

The loop that locks at typical was read from its netlists, benches, notes and results, with short
runs where reading could not decide. DR31's amplitude loop was tried three times and did not start
at fast, so DR32 replaces it. DR40 to DR44 came from a second reader of the revised plan. Items
marked as open belong to the constant-slope dtc and its code latches, which are not built yet, and
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR32
     - high
     - With the oscillator's centre tap on vdd, the tank's common mode reaches the varactor's
       channel through its coupling capacitors, so 10 mV of ripple pushed 32 to 200 MHz/V from 1
       to 20 MHz and the model's supply jitter at slow was 8.6 ps.
     - The core, the centre tap, the bias and the band-bit drivers run from ``vdd_vco`` of
       ``vco_regulator``, whose reference follows neither vdd nor temperature. The varactor's
       channel sits one NMOS threshold below that reference, and the bank unit is smaller.
     - ``vco`` bench at every corner with the regulator in the deck: pushing against vdd at DC and
       at 1, 5 and 20 MHz, drift, drift margin and the Kvco ratio. ``model`` bench supply jitter
       at slow.
   * - DR33
     - high
     - The pump steered its idle current into the replica node, which nothing held, so the node
       swung each cycle and the break-before-make gap threw ``source_up`` by 250 mV. The loop
       bench's fb came from a shaped source while ``ref_x4`` came from a transistor XOR.
     - The idle current flows into its own node, held at vtune by a follower buffer with 2 pF.
       The replica branch carries DC only. The pfd's output drivers make before they break. fb
       reaches the pfd with the edge rate and source resistance of the div5 retimer, measured at
       the corner, and div5's fb output ends in inverters matched to the xor_gate's output.
     - ``loop`` bench at every corner: ``idle_offset_mv``, the mean PFD error over the last 64
       cycles and lock. ``pfd_cp`` bench: ``idle_steering_offset_mv``. Note Loop settling run:
       the held error split between pump charge and input-path skew.
   * - DR34
     - high
     - The dtc is variable-slope, so its step falls from 0.84 to 0.76 ps over the range and the
       period monitor misreads by 9 to 17 ps before DPA.
     - Open. The code is to set the ramp's starting voltage with the whole bank on the ramp.
     - Open, listed as ``period_monitor`` in ``signoff/pending``.
   * - DR35
     - high
     - The detector bench fits the detector step to the bench's own true periods.
     - The step is the slope of the detector dtc's own start-to-output delays at codes three
       steps on each side of every reading, from a short deck of the period detector's netlist
       in the same command at that corner. The readings' differences are scaled by it alone.
     - ``detector`` bench at every corner and both duties prints the measured step and the
       reading errors made with it.
   * - DR36
     - high
     - The detector's arm and select lines race a ``ref_x4`` edge at 55 % duty.
     - The select lines change on the falling edge of ``clk_logic``. The arm opens about 1 ns
       after the rising edge and reaches the latch through a device gated by ``ref_x4``, and the
       sampler holds its select while armed.
     - ``detector`` bench at every corner and both duties, with nine cases placing the start
       edge 0 to 2 ns after ``clk_logic``. ``make logic-bench``.
   * - DR37
     - high
     - No transistor latch stands between the logic and the dtc banks, so code updates are not
       shown glitch-free.
     - Open. A transistor latch on each code line, transparent only while its ramp is idle.
     - Open, listed in ``signoff/pending``.
   * - DR38
     - medium
     - The model took the DC pushing at every ripple frequency, the vco bench's ripple fit held
       the oscillator's start-up, and the model read supply jitter by removing a straight line,
       with its grid missing the worst frequency near 1.5 MHz.
     - Pushing is each ripple run less a quiet run, taken by the model at each frequency with its
       phase. Supply jitter is read by fitting a line and a sine at the ripple frequency on a
       grid of 0.25 MHz from 1 to 3 MHz and 4, 5, 7, 10, 15 and 20 MHz.
     - Tests of both readings with a known sine on a ramp. ``model`` bench at slow.
   * - DR39
     - medium
     - The quadrupler bench corrects with a zero table of detector reading errors.
     - Open. The bench is to read the periods with the transistor detector.
     - Open, listed as ``quadrupler_reading_error`` in ``signoff/pending``.
   * - DR40
     - high
     - A constant-slope bank crosses at the slow end's slope at every code, which adds about
       0.6 ns at code 0 through a loaded threshold inverter.
     - Open, with DR34. The threshold inverter is to drive one small inverter, with the delay at
       code 0 at most 0.75 ns at slow and the mean code set as r times the mean reading plus K.
     - Open, listed in ``signoff/pending``.
   * - DR41
     - high
     - A starting level switched onto the cells at the edge sags with the code.
     - Open, with DR34. The level is to be charged onto the cells while the ramp is idle.
     - Open, listed in ``signoff/pending``.
   * - DR42
     - high
     - Level switches and code latches on every cell would take the whole deck past 1,000
       MOSFETs.
     - Open, with DR34. doubler_fixed is to take a short bank and the detector's return edge a
       fixed capacitor.
     - ``cycles`` bench prints the MOSFET count (``deck_size`` row).
   * - DR43
     - high
     - One clock regulator on the core needs its 1 nF and 2 ohm zero to be stable, and at 1.0 V
       out the pass device keeps only 0.13 V at the trough at slow.
     - ``vdd_vco`` sits at 0.93 to 0.95 V with about 2 nF of gate-oxide decoupling behind a
       1.2 ohm zero, and the core is shown at 0.90 V.
     - ``regulator`` bench at every corner for ``vco_regulator``: level, rejection at DC and at
       1, 5 and 20 MHz at slow, start-up and the oscillator's current step.
   * - DR44
     - medium
     - The pump's idle node moves 0.1 mV per ps of up and down difference, up to 160 mV a cycle
       in acquisition, beyond a buffer with 3 uA tails.
     - Two follower amplifiers with 250 and 125 uA tails and a slow trim hold the node.
     - ``loop`` bench ``idle_offset_mv`` at every corner. The buffer's drive with the node 150 mV
       off is under 250 uA at some corners, listed as ``pump_idle_drive``.
   * - DR45
     - high
     - Band search ran with the loop closed on the chip, so the cold start locked at the pump's
       range edge.
     - The top level takes ``vtune_hold`` and ``pump_enable`` from the logic.
     - ``model`` bench, ``cold_start_*`` rows.
   * - DR46
     - medium
     - The pump bench gives both pfd inputs like ideal edges, hiding the drivers' offset.
     - No circuit change. The drivers leave the error within 13.7 ps.
     - ``pfd_drivers`` bench, two ``static_phase_error_drivers`` rows, one at fast, 1.14 V, 125 C.
