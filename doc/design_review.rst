Design review
=============

Before design work, concrete cases were worked through the plan by hand to show its faults. A second round of
cases on the plan and the specification followed. Each finding below has a failing case, a severity, the fix
taken (or the reason for none) and the test or run that covers it, or the part it waits for. Keys under which
an open item is listed in ``signoff/pending`` are given in brackets.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Counting the 125 MHz core clock for a 0.1 % lock window needs 4-8 us windows, so start-up overran 20 us;
       with 1 us windows a ring 0.5 % off could be called locked.
     - blocks lock time
     - Count ``clk_byte`` (250 MHz) in 1 us windows, thresholds in whole counts (1 count = 0.4 %); REF lock
       after two windows, data lock 0.5 us after handover over two windows with signal present.
     - ``logic`` bench: ``ring_held_plus_0p5pct`` and ``ring_held_minus_0p5pct`` (never locked, ``cal_fail``),
       ``plus_300ppm_prbs7`` and ``minus_300ppm_prbs31`` (data lock within 20 us), ``power_on_tt``, ``_ss``
       and ``_ff``; ``model`` bench: ``lock_time_us`` with the RTL on each corner's own model. The planted
       fault ``lock_single_window`` (lock judged on one window) is caught by the first two.
   * - R2
     - The binary band search always finishes, REF had no time-out and the control clock came from the
       reference, so a dead ring or a missing reference ended in REF forever without a status.
     - blocks logic rows
     - A check window after the search, an 8 us REF time-out with one re-search, then ``cal_fail``; control on
       the free-running core clock with a reference-activity detector.
     - ``logic`` bench: ``dead_ring``, ``bands_too_slow`` (the top band 15 % slow), ``ring_held_plus_0p5pct``
       (REF never locks: one re-search, then ``cal_fail``), ``no_reference``; each checks its status within a
       stated time and no handover.
   * - R3
     - At the slow corner's eye floor an isolated 1 never crosses through a replica stage, so D2 loses the bit
       while D1 keeps it and the PFD pumps DN for about 2 ns.
     - blocks PRBS rows
     - A limiter (gain 8 to 1.5 GHz) ahead of the replica stages; the falling edge ending a one-bit run is
       masked at both PFD inputs; the PFD is cleared once a UI in DATA mode.
     - The limiter, mask and clear are in the lane that carries PRBS-7 at tt (``lane`` bench). The delay
       bench's count of D2 edges at ss waits (``lane:spec:input_delay``).
   * - R4
     - The lock point dropped the converter delay and the sampler aperture, and D1's bus was slower than D2's
       single driver: the samplers sat about 140 ps late.
     - blocks PRBS at ss
     - The window clocks pass through a delay t_wd built from copies of the limiter, converter and sampler
       loads; D2's driver copy carries D1's bus load.
     - The lane prints ``sampling_offset_ps`` at each corner and the ``model`` bench, in the same sign-off run,
       the model's lock point from the ``delay`` and PFD block runs (``lock_point_ps``): -67 against -60 ps at tt
       (schematic and model, clean-clone run at f985321). The ``pdcurve`` zero checks the prediction: -105 ps
       against the model's -108 ps at ff; at ss the model predicts +41 ps while the lane's detector pumps UP at
       every phase, because the D2 edges that escape the mask in the lane are absent from the short PFD run
       (``lane:spec:pd_zero``, R27).
   * - R5
     - Extra clock users hung on C1, C3, C5 and a 17th converter loaded node 0: about 26 ps of systematic
       spacing error before mismatch.
     - blocks spacing error
     - Each C(i) drives its sampler, its window gates and one ``clkbuf``; every other clock user hangs off the
       buffers; sixteen converters, one on each ring node.
     - The ring bench with every real clock load (``lane:spec:spacing_error``).
   * - R6
     - With a constant-gm tail the ring frequency rises 19-52 % from 27 to 87 C at a fixed band, beyond the
       control range, so lock was lost as the die warmed.
     - blocks operation over temperature
     - Tail current and swing reference from one rppd-defined current; a frequency runaway with signal present
       goes back to REF and re-searches.
     - The model's ring run at -40, 27 and 125 C and its temperature ramp (``model`` bench, clean-clone run at
       63a843b: vctrl within 0.49-0.66 V, no re-search, at tt, ss and ff); the re-search path on a ring that
       drifts 30 % over the ramp (the constant-gm ring of this finding): ``temperature_ramp_research`` in the
       ``logic`` bench.
   * - R7
     - The worst sampler at the eye floor tolerates only 10-16 mV of offset, and the model took phase offsets
       only, so it would report a BER the lane does not have.
     - blocks BER row
     - The model takes each sampler's phase and voltage offset from the worst mismatch sample; CTLE eye target
       0.7 UI and 150 mVppd at ss, sampler offset 12 mV at 3 sigma.
     - ``model`` bench, clean-clone run at 63a843b: every sampler gets the offset of the offset bench's worst seed (-10.7 / -12.8 /
       -9.7 mV at tt / ss / ff) with the costlier sign, and its phase from the clock spacing of the ring's
       worst seed (up to 25-28 ps). The estimated BER at +-300 ppm is below 1e-30 at every corner and the
       margin at 1e-12 is 0.25 / 0.24 / 0.14 UI (row ``ber_300ppm`` met; the 0.3 UI stretch row is not).
   * - R8
     - At 1 % pushing a 60 mV supply step gives a 0.28-0.43 UI phase error peak with a 3 MHz loop.
     - erodes margin
     - Pushing target 0.3 % per 60 mV, bias lines decoupled to their own rails, loop values set by the model.
     - Push bench (``ring_pushing``, met at 0.82 / 0.51 / 0.95 % on the extracted stage; 1.93 % at ss with -40 C in ``make corners-extra``). The model (clean-clone run at 63a843b) set R 24 kohm, C1 1 pF, C2 0.1 pF: a 60 mV
       step moves the phase 0.13 / 0.12 / 0.11 UI at tt / ss / ff (``model`` bench, ``supply_step_ui``);
       pattern jitter 3.6 / 8.3 / 2.7 ps rms against 3 ps (open, ``review-loop-jitter``). No transistor run of a
       step was made; ``make ripple`` spot-checks sinusoidal ripple instead, where the transistor lane moved
       4.8 to 6.1 times as far as the model at tt (``doc/ripple.rst``, open, ``ripple-model-gap``).
   * - R9
     - ``rxbyte`` changed on the edge that also clocked the logic, and ``clk_word`` came from an analog divider.
     - erodes margin
     - ``clk_byte`` is C7 buffered, half a byte period after the byte changes; ``clk_word`` is generated in
       the RTL.
     - The retimer in the lane (``lane`` bench); ``clk_word`` is generated in ``rtl/gearbox.sv``, and the
       ``logic`` bench changes ``rxbyte`` half a byte period before ``clk_byte`` rises, as the retimer does. The ``flow``
       bench times the routed logic with ``rxbyte`` input delays from the retimer's clock-to-q at tt, ss and ff
       (``flow/constraint.sdc``, ``make flow-inputs``). The ``lane`` bench replays the transistor lane's
       ``clk_byte`` and ``rxbyte`` into ``rx_logic`` at every corner, where its PRBS-7 checker must count no
       error once in sync (row ``lane_logic_prbs``), and prints rxbyte's least setup and hold at ``clk_byte``.
   * - R10
     - A lane run of 47 CPU-minutes or more overran the run limit, and the whole CI was 380-730 CPU-minutes.
     - erodes CI
     - The lane starts from its lock state, at most 600 bits, ``minutes = 45``; the band comes from short ring
       runs.
     - CPU table in the README, from the CI log.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Two 100 nF coupling capacitors charged in common mode through the termination's 2.1 kohm keep the CTLE
       input pair off for about 0.4 ms after power-on, twenty times the lock budget, while a lane started from
       its settled state hides it.
     - blocks lock time
     - The bench channel is DC coupled and the transmitter's common mode is 0.80 V, the receiver's centre-tap
       voltage. No capacitor of 100 nF can settle within the budget through 50 ohm.
     - The channel model and its tests; ``power_on_tt`` and ``slow_common_mode`` in the ``logic`` bench, where
       the signal detect sees the line 1 us and 12 us after power-on and the handover waits for it.
   * - R12
     - A single 0 after a run of 1s (1101) is shortened in each replica stage and can vanish in the third,
       while D1 keeps its falling edge, so DN pumps until the clear.
     - blocks PRBS rows
     - Confirmed on the schematic: 1101 lost all eight edges at tt and ss, PRBS-7 kept 12 of 33. A one-shot
       ahead of the replica stages gives them no pulse shorter than 1.5 UI, and every edge after a run of two
       or more 1s now reaches D2 (16 of 16 in PRBS-7 at tt, ss and ff). The stages' delay still depends on
       the pattern by about 190 ps, which the lane showed as D2 jitter, until the settling stage of R17 took
       the spread to 19-43 ps.
     - The ``delay`` bench counts D2's falling edges against the CTLE output's at tt, ss and ff (none lost).
   * - R13
     - Alternating data (1010...) has only masked edges, so the data loop gets no phase information while the
       frequency counter still reports lock.
     - blocks operation on such data
     - Unmask one-bit-run edges when no qualified edge has arrived for 32 bits; a sustained 1010 case at
       +-300 ppm in the model and logic bench.
     - ``model`` bench, clean-clone run at 63a843b: after lock at +300 ppm, sustained 1010 with the pump held off uses up the 1e-12 margin
       in 0.76 / 0.30 / 0.56 us at tt / ss / ff (``hold_1010_us``). The logic holds the pump off after 128
       bits without a qualified edge and raises ``no_edge`` (``alternating_*`` cases of the ``logic`` bench);
       the unmasking of one-bit runs was not built, since the one-shot removes those edges before the PFD.
   * - R14
     - After a band is picked cold, warming to 125 C needs about 10 % of control range while the plan gave +-8 %
       and the lowest Kvco only +-6 %.
     - blocks operation over temperature
     - Ring target Kvco of at least 80 MHz/V in every band (151 MHz/V at tt band 17, about 92 MHz/V at ss band 31
       on the ring calibration deck, schematic), and a model temperature ramp from both ends with a half-step band error.
     - ``model`` bench, clean-clone run at 63a843b: a ramp from -40 to 125 C and back, and from 125 C, with the band half a step off on
       the side the ramp eats, keeps vctrl within 0.56-0.64 / 0.49-0.65 / 0.60-0.66 V at tt / ss / ff and needs
       no re-search (``ramp_vctrl_min_v``, ``ramp_vctrl_max_v``, ``ramp_researches``). The re-search when the
       range does run out: ``temperature_ramp_research`` in the ``logic`` bench.
   * - R15
     - The per-UI clear came from undelayed odd-node clocks, about 150 ps early against D1's windows, and the
       plan both made odd-node converters dummies and hung the clear on them.
     - blocks PRBS rows
     - Odd-node converters are live; the clear pulses start at each odd-node clock through the same t_wd and
       the same gate and driver delay as D1.
     - The re-serialiser bench and the lane at tt (``lane`` bench).

Review of the first lane
------------------------

The first transistor lane held no phase at tt and ff. Its phase detector nets were probed in a lane run at tt, and
the limiter, the replica chain and the PFD were run alone; a further round of hand-worked cases then followed on
the changed plan. Findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - In DATA mode the PFD hardly pumped. The per-UI clear was high half of every UI and the PFD took about
       220 ps from an input edge to UP, so the clear cut most pairs. In 124 ns of the probed lane UP was on for
       0.65 ns and DN never rose above 0.1 V, and the sampling phase walked 230 ps and slipped.
     - blocks every PRBS row
     - A faster PFD (edge to UP or DN within 70 ps at ss, internal reset about 100 ps) and a clear at most
       80 ps wide at the PFD, midway between edge slots, that only bounds an orphan edge. The PFD as built sets
       each latch node in one stage; the nine-NAND circuit could not be made fast enough (``pfd-nine-nand``).
       A probed lane run then showed two more faults that pumped DN: the one-bit-run mask ended before D1's
       edge reached the PFD, and the clear reached only 0.88 V and left an orphan's latch set. The mask now
       spans D1's edge at the PFD, and pdmux lifts the clear with two PMOS in series instead of three.
     - ``pfd`` bench at tt, ss and ff (rows ``pfd_edge_to_pump``, ``pfd_clear_width``, ``pfd_orphan``; masked
       pairs with D2 on D1's slot and 0.35 UI early and late); the lane prints UP and DN pulses per qualified
       edge and the counts of qualified D1 and D2 edges.
   * - R17
     - The replica chain remembered the previous falling edge: 587 ps through the three stages after a 3 UI gap
       against 758 ps after 7 UI or more, so D2 spread by 213 ps over PRBS-7 and the lock point followed the
       pattern.
     - blocks input delay, erodes margin
     - A ring stage that settles soon after its crossing (a diode load beside the biased one), shared by the
       ring and the replicas, on a ring bias current that no longer rises with temperature (it falls with the
       loads' threshold since R58), so the swing keeps its headroom. The fallback qualification was not needed.
     - ``delay`` bench, delay per gap class at tt, ss and ff (row ``input_delay``); the planted fault
       ``filter_cap_side`` is caught by it.
   * - R18
     - Nothing in the lane's output showed whether the phase detector worked, and about 0.95 ns of D2's path
       was not a ring stage and was matched by nothing that a bench checked over corners.
     - blocks diagnosis
     - The lock point is measured on the whole lane with the loop opened.
     - ``pdcurve`` bench at tt, ss and ff (rows ``pd_zero``, ``pd_wrong_sign``).
   * - R19
     - Alternating data gives D2 no falling edge at all once the one-shot has shaped it, so unmasking one-bit
       runs after 32 bits gives the loop nothing while the frequency counter still reads lock.
     - blocks operation on such data
     - With no qualified edge for a set number of bits the logic holds the pump off and raises a status bit;
       the datasheet states the pattern rule.
     - The model's hold run as under R13 (``model`` bench); ``alternating_from_handover_plus300ppm`` and
       ``alternating_after_lock_plus300ppm`` in the ``logic`` bench (``no_edge`` raised, pump held, data lock
       never up while bits are lost).
   * - R20
     - D1 reaches the PFD about 1.05 ns after its ring clock, so a clear with a path of its own drifts against
       D1's slot by up to 180 ps over corners and cuts pairs at ss.
     - blocks PRBS at the corners
     - The clear takes D1's own path: the same clock, delay copy, window gate and driver copy. It was built
       with the clock, delay copy and a window gate but no driver copy; the clock-timed clear has since left
       ``reser`` and ``pdmux`` (R25, R45), and ``review-clear-driver-copy`` left ``signoff/pending`` with it.
     - ``pfd`` bench with the re-serialiser's own clear; the lane prints the smallest time from a PFD input
       edge to the next clear.
   * - R21
     - With a slow clear release a D2 edge 0.35 UI early was swallowed and D1 alone pumped DN: a wrong-sign
       region inside 0.35 UI.
     - erodes margin
     - Clear release within 35 ps, or the clear placed 20-40 ps ahead of midway. The clear as built released
       in 18-26 ps at tt, ss and ff but sat 32-55 ps after midway; it has left with the clock-timed clear
       (R25), and the orphan limit inside the PFD ends a lone output instead.
     - ``pfd`` bench, D2 swept over +-0.45 UI (rows ``pfd_sign_range``, ``pfd_monotonic_range``).
   * - R22
     - Gap classes anywhere in 700-800 ps with 50 ps of spread still allowed a 34 ps lock-point error, and four
       uncopied elements of D2's path could stack to 60 ps over corners.
     - erodes margin, can block the BER row
     - Every gap class within 725-775 ps; the uncopied elements and the copies' residual within 20 ps together.
     - ``delay`` bench per class; ``pdcurve`` zero; the lane's sampling offset.
   * - R23
     - The CPU table did not add up once ``pfd`` and ``pdcurve`` were added, and a long ``pdcurve`` run was
       twice the lane's length.
     - erodes CI
     - A short ``pdcurve`` run; benches share no results.
     - CPU table in the README from the clean-clone run.
   * - R24
     - The fallback qualification cuts qualified edges from 0.115 to 0.086 a bit, so the loop's damping drops
       unless the pump current rises, and 011011... has no qualified edge at all.
     - erodes margin
     - If the fallback is taken, the model sets the loop at that density and DATA mode's pump current rises.
     - Not taken: the ring stage alone meets the gap-class targets (``delay`` bench). The case 011011...
       stays with R19.

Review of the closed lane and its model
---------------------------------------

The lane's detector nets were read from a clean-clone sign-off run and from the ``pdcurve`` runs, the ``delay``
bench was run at ff with 1.14 V and 125 C, a 108-UI lane deck was timed under several ngspice settings, and the
model and the lane were run at tt on a second channel of the same loss. A round of hand-worked cases on the
changed plan followed. Findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - In the lane the per-UI clear ends every pair, not the PFD's own reset. At ss it rises 57-116 ps after an
       armed D1 reaches the PFD, which itself needs 96 ps to answer, so late pairs are cut while both set
       stacks still pull. DN is then left near mid-rail, the internal reset never fires and UP stays on until
       the next clear (UP pulses of 380-450 ps at ss); vctrl walks from 0.60 to 0.80 V. The ``pfd`` bench
       showed no fault because its bits change 200 ps after clean clocks, so its D1 does not fall where the
       lane's does.
     - blocks ``prbs_corners``, ``pd_zero``
     - Nothing may cut a pair. UP or DN alone for longer than about 0.4 UI, timed by a ring-biased delay,
       resets the PFD in DATA mode, so a pair further apart than that pumps equal and opposite charge and the
       curve has no wrong sign. A clock-timed clear may stay only if it follows D1's whole path and comes at
       least 0.35 UI plus the PFD's latency after D1 at every corner.
     - Taken as R45 and R50 refined it: the clock-timed clear left ``reser`` and ``pdmux``; the orphan limit
       sits in the PFD (design notes, One decision for both detector inputs). The ``pfd`` bench takes its bits
       at the lane's measured q delay and its clocks with the lane's pair delay (``pfd_limit``,
       ``pfd_orphan_charge``, ``pfd_latency_match``, ``pfd_counts`` at every corner); the ``lane`` and
       ``pdcurve`` benches print the longest UP and DN pulse. ``pfd_clear_width`` left with the clear it
       measured. Rows still missed stand in ``signoff/pending``.
   * - R26
     - The whole CI took 327 CPU-minutes (62 min on 8 cores) before the logic, layout and flow benches, and a
       lane run took 36-40 minutes against its 45-minute time-out; with other simulations beside it the lane
       at ff ran out of time. A machine with fewer cores could not land it.
     - blocks landing
     - 240 CPU-minutes for the whole CI and no run over 30 minutes. The savings come from simulated time, the
       number of runs and the transistors in a deck, never from accuracy, a corner, a sample or a gate: the
       lane starts from the ring calibration's lock snapshot with the model's eye centre on its sampling instants
       (no phase run, only the block runs it uses, 24 settling bits), ``pdcurve`` is shorter (R33), the ring
       calibration starts at the corner's band and measures over one period, the spacing and pushing runs
       measure one period, and the offset bisection takes 5 ps steps.
     - CPU table in the README from the clean-clone run; design notes list each bench's figures before and
       after.
   * - R27
     - The model estimates a BER below 1e-30 at +-300 ppm at ss and ff, where the transistor lane slips 19-24
       UI. Its detector curve comes from the short PFD block run with the bench's D1 timing and no one-bit-run
       edges, and its D2 delays from gap classes of 3 UI and more, so neither the cut pairs of R25 nor the
       escapes of R29 are in it.
     - misleads sign-off
     - The model's detector takes D1's measured offset from its clock at the corner and every falling edge of
       the pattern as the transistor D2 path delivers it, with the mask as built; a row of the project's own
       holds the model's lock point within 50 ps of the ``pdcurve`` zero.
     - D1 from a block run on the ring's clocks, the PFD curve to 0.7 UI with a lone D1 edge, the arm window;
       row ``model_lock_point``. Per-edge D2 delays wait (``review-model-detector``).
   * - R28
     - Clock spacing 38.4 / 46.4 / 36.9 ps at tt / ss / ff against 35 ps: each converter's 1u/0.13u input pair
       spreads 8-9.5 ps sigma at the ring's slope. Pushing 1.009 % at ff: the ring current moves 1.3 % per
       60 mV.
     - blocks ``spacing_error``, ``ring_pushing``
     - Converter pairs of about four times the area with the ring's node capacitors cut by their added gate
       capacitance; more output resistance in the ring's tail and bias.
     - Waits for the open rows (``lane:spec:spacing_error``, ``lane:spec:ring_pushing``).
   * - R29
     - D2 edges that end a one-bit run pass the one-shot at times and reach the PFD armed after a masked D1;
       the replica stages, not settled 2 UI after the previous pulse, move them with the gap, so no mask built
       from D1's clocks holds them at every corner. ``pdcurve`` counted 27 D2 against 20 D1 edges at ss.
     - blocks ``prbs_corners``, ``pd_zero``
     - Qualify D2 at its source: the one-shot fires only on a falling edge after at least 1.5 UI of high input,
       timed by a ring-biased current on a MIM, so no one-bit-run edge enters the replica stages. The mask then
       serves D1 alone.
     - Taken as R36 replaced it: the one-shot is armed by q(i-2), not timed, so there is no run-length timer.
       The ``delay`` bench's one-bit-run class gives no D2 edge at any corner (``one_bit_edges``); qualified
       counts within 1 in ``pfd``, ``lane`` and ``pdcurve`` (``pfd_counts``, ``lane_counts``,
       ``pdcurve_counts``).
   * - R30
     - The plan's Kvco of 60-100 MHz/V would put the loop at 6-8 MHz with 0.27-0.35 UI for a supply step.
     - plan figure wrong
     - None in the circuit: the model's block runs measure 193 / 148 / 247 MHz/V, which give the 11.7-14.0 MHz
       and damping 0.88-1.06 that the model uses.
     - The ``model`` bench prints ``kvco_mhz_per_v``, ``edge_density``, ``loop_natural_mhz`` and
       ``loop_damping`` at every corner.
   * - R31
     - Two 1 us windows each within one count accept a ring 0.5 % off, and in DATA 300 ppm is 0.075 count, so
       with sustained 1010 from the handover data lock rises while the bits are already lost.
     - blocks ``logic_failures``
     - Lock on the sum of two windows, 500 +- 1 counts; data lock also needs qualified edges in every window
       and drops with the no-edge flag.
     - ``logic`` bench: ``ring_held_plus_0p5pct``, ``ring_held_minus_0p5pct``,
       ``alternating_from_handover_plus300ppm``.
   * - R32
     - At the specification's 0.6 UI eye a single 1 can be 1.4 UI high and a 11 only 1.6 UI, so a 1.5 UI
       one-shot threshold with +-11 % spread can pass one at D2 while D1's mask decides the other way.
     - erodes margin at the eye floor
     - Measure the threshold's spread; if less than +-0.2 UI is left between the classes, latch D2's verdict
       into D1's mask for the same edge.
     - Gone with the run-length timer (R36): the one-shot fires on the bit q(i-2), which D1's mask takes too,
       so the two inputs cannot decide apart at the eye floor; ``review-oneshot-threshold`` left the pending
       list with the timer.
   * - R33
     - A 200-UI ``pdcurve`` sweep costs at least 10.6 CPU-minutes by the lane's own cost a UI.
     - erodes CI
     - ``pdcurve`` starts from the ring calibration's lock snapshot, reads from the first edge after the pump
       starts and holds the ring 1.25 % fast, so 108 UI sweep 1.35 UI; the bench states the bias this leaves.
     - ``pdcurve`` at tt, ss and ff; CPU table in the README.
   * - R34
     - Loss of signal entered REF with the phase error anywhere, and signal back returned to DATA with no REF
       lock, so a 100 ns dropout could hand DATA a ring several % off.
     - erodes availability
     - On loss of signal hold DATA with the pump off; REF only when the loss outlasts the hold; DATA again only
       after REF lock.
     - ``logic`` bench: ``dropout_100ns_plus300ppm`` (HOLD and back, no REF, band kept) and
       ``dropout_2us_plus300ppm`` (REF with the band kept, DATA again after REF lock).
   * - R35
     - At ff with 1.14 V and 125 C no qualified edge reached D2: stage 3 swings only -0.28 / +0.54 V there and
       D2's converter falls on 6 of its 45 falls.
     - blocks operation at ff, 1.14 V, 125 C
     - Probe the replica bias, the one-shot's pulse and the converter's inner nodes at that corner and mend
       the element that fails.
     - Waits for the open item ``corners-extra`` (``delay`` bench at that corner in ``make corners-extra``).

The detector rebuilt
--------------------

The findings of the next review round (R36-R50) and the runs that now cover them. Figures of the circuit as
built are from the clean-clone run at 8085f4a (2026-12-22; ring stage extracted where the bench holds it, other
blocks schematic), which gave the same figures as the ``signoff sim`` runs of the working tree before it; those
of the variants tried are from working-tree runs (design notes). Rows still missed stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 10 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R36
     - The two detector inputs decided apart which edges count: D2's one-bit-run edges passed the one-shot or
       not by its analog width, D1's mask decided from the bits (at ss 10 D2 edges pumped alone, at ff 20).
     - blocks ``prbs_corners``, ``pd_zero``
     - One decision: ``reser_arm`` arms the one-shot with q(i-2) in a window that brackets the edge; D1's
       one-bit-run mask takes the same bit in a window on D1's edge alone; D2 is not masked; no run-length
       timer.
     - ``delay`` bench at every corner: ``one_bit_edges`` (0 of 23 fired), ``gap_classes``; ``pfd_counts``,
       ``lane_counts`` and ``pdcurve_counts`` (each within 1); ``prbs_corners`` (0 errors in 304 / 280 / 296 bits at tt / ss / ff, qualified D1 / D2 edges 40 / 40, 38 / 37 and 39 / 39).
   * - R37
     - REF-mode signal qualification needs 64 hits in a row; the plant scores a hit on every strobe.
     - blocks ``lock_time`` in the field
     - ``present`` on 16 hits in 64; plant hits by phase.
     - ``logic`` crossing cases; ``sigdet_crossing``; eight-phase ``lock_time``.
   * - R38
     - The lane started on the model's eye centre, so 0 errors showed no pull-in.
     - misleads ``prbs_tt``
     - The transmitter starts 0.25 UI off the model's eye centre (late at tt and ff, early at ss); the phase is
       printed at every byte; compared bits start once the phase is within 0.1 UI; ``make lane-open`` runs the
       lane once with ``cp_en`` low.
     - ``lane`` at every corner (``lane_phase``, ``bits_compared``); the open-loop run in the design notes.
   * - R39, R40
     - The ring's wiring is an estimate and the stage's pair is not drawn common-centroid.
     - blocks ``spacing_error`` on an extracted ring
     - Not in this round.
     - Waits, with the drawn ring (``ring-core-drawn`` in ``signoff/pending``).
   * - R41
     - A HOLD that ended on the edge that closed a 1 us window let REF take that window's count, made in DATA
       and HOLD, as REF lock.
     - breaks R34
     - A window whose end arrives with a restart is dropped (``counted`` in ``rtl/lane_control.sv``), so SEARCH,
       REF and DATA judge only windows that started in their own state.
     - ``logic`` bench case ``dropout_hold_ends_at_window_phases``: seven dropouts, each started from the
       counter's phase so that HOLD ends on the window's last cycle, on the two cycles either side of it and
       mid-window; REF must count two windows before the handover.
   * - R42
     - With ``clk_byte`` stopped, the recovered side's status flops froze and read signal present and PRBS in
       sync.
     - misleads status
     - ``clk_core`` watches a divided ``clk_byte`` (``rtl/clock_activity.sv``); while it is stopped LOS reads
       set, ``no_edge`` set, PRBS sync clear, data lock drops and STATUS bit 15 is set.
     - ``logic`` bench case ``ring_stops_in_data`` (STATUS read through the register port 1 us after the stop,
       ``cal_fail`` within 18 us).
   * - R43
     - The band override acted only at the end of BIAS, and written later it turned a REF time-out into FAIL.
     - surprises a user
     - Setting the override, or changing its band while it is set, enters REF at the written band from any
       state after BIAS, FAIL included; the register table says so.
     - ``logic`` bench cases ``band_override_while_locked`` and ``band_override_out_of_reach_then_back``.
   * - R44
     - An arm window from the full window clocks left only 0.15-0.25 UI before the edge at ss.
     - blocks ``prbs_corners`` at ss
     - The window [T(i-1), T(i)) from converter copies (``reser_ccopy``) and gates that stand for the limiter
       and the aperture; the one-shot latches the arm at the edge.
     - ``arm_margin`` (``delay`` bench, ≥ 0.3 UI a side: 0.383 / 0.305 / 0.395 UI at tt / ss / ff); the
       ``lane`` and ``pdcurve`` benches print the smallest arm-to-edge times.
   * - R45
     - A limit that only resets still delivers Icp L an orphan.
     - blocks R34's recovery
     - The limit turns an orphan into a doublet (the lone output off at the ramp's trip, the other on for
       about L, then reset).
     - ``pfd_orphan_charge`` (missed: 7.3 / 16.3 / 10.3 % at tt / ss / ff, set by the pump's switching; design notes); the model cases
       wait for the model work.
   * - R46
     - The speed row was set for the clear that went.
     - other
     - ``pfd_latency_match`` (UP and DN latency within 5 ps) added; ``pfd_edge_to_pump`` stands.
     - ``pfd`` bench at every corner (UP and DN latency within 1.74 / 0.50 / 0.13 ps); the nine-NAND attempt's figures in the design notes.
   * - R47
     - CPU share of a drawn-ring configuration.
     - erodes CI
     - Not in this round.
     - Waits, with the drawn ring.
   * - R48
     - ``pdcurve`` counted edges over its whole sweep.
     - misleads a row
     - ``pdcurve`` counts qualified edges only where its sweep is within 0.3 UI of its zero.
     - ``pdcurve_counts`` at every corner.
   * - R49
     - ``lock_time`` at ss met through retries.
     - blocks ``lock_time`` at ss
     - The model's detector as built (R27).
     - ``model`` bench: eight handover phases at every corner, returns to REF printed.
   * - R50
     - With L near 0.4 UI, phase errors between L and 0.5 UI gave no charge.
     - blocks acquisition at 0 ppm
     - L near 0.6 UI. As built, the ramp's trip is the decision and comes before L: pairs apart by more than
       the trip time turn into doublets and net about zero. A pair near the trip ran both the reset and the
       doublet and pumped the wrong way as hard as a pair; the doublet's set now takes the partner's
       complement. A late doublet after such a pair, and the direct cut that does not wait for the partner,
       are still open (design notes).
     - ``pfd_limit`` (missed at ss: 0.658 / 0.770 / 0.586 UI), ``pfd_sign_range`` and ``pfd_monotonic_range`` (sign range 0.405 / 0.354 / 0.498 UI and monotonic range 0.348 / 0.304 / 0.351 UI, met); the lane's
       pull-in (``lane_phase``).
   * - R51
     - The loop rang on transistors (damping near 0.2) while the continuous model claimed 0.88-1.06.
     - erodes margin, blocks ``lane_phase``
     - The model's loop sampled once a qualified edge with the D2 path's delay and the ring's control response
       fitted from the Kvco run; a replica bias that settles within 2 ns; loop values for 60 degrees.
     - ``bias_settle``, ``bias_ringing``, ``loop_phase_margin``, ``model_phase_agreement``, ``lane_phase_swing``,
       ``lane_arm_margin``; ``make ref-lock``'s phase extremes.
   * - R52
     - The signal detect strobes on Co3 and counts on gate delay to reach an eye centre; at ff, where the lock
       point sits early, it missed 8 of 40 strobes in the lane (clean-clone run at 057dd5f).
     - erodes margin
     - Not in this round: strobe from a sampling clock's ``clkbuf``, so the decision has the samplers' aperture.
     - The lane prints ``sigdet_misses`` at every corner; a row waits (``review-sigdet-strobe`` in
       ``signoff/pending``).
   * - R53
     - C1/C2 = 10 caps the filter's lead at 56.4 degrees before any delay.
     - erodes margin
     - C1/C2 = 40 (Icp 15 uA, R 20 kohm, C1 3 pF, C2 75 fF), set by the scan on the sampled model.
     - ``loop_phase_margin`` and ``loop_phase_margin_dense``; ``ring_pushing`` (0.28 / 0.09 / 0.15 % in the push
       bench with the ring core and the fast bias).
   * - R54
     - A row on the excursion alone passes a loop of any damping.
     - other
     - The model's phase at every byte against the lane's, rms difference from the pump's start.
     - ``model_phase_agreement``.
   * - R55
     - The step and the static lines leave little of the arm's window at ss.
     - erodes margin
     - The model's step case reads the phase at every qualified edge against the delay run's arm margins; the
       lane's smallest arm-to-edge time is a row.
     - ``supply_step_arm_margin_ui`` in the ``model`` bench; ``lane_arm_margin``.
   * - R56
     - Values that reach 60 degrees at PRBS-7's density fall to 36-49 degrees on denser patterns.
     - erodes margin
     - The margin at one qualified edge in 3 UI is a row of 45 degrees.
     - ``loop_phase_margin_dense``.
   * - R57
     - A separate block run for the control response costs CPU in two benches.
     - erodes CI
     - The training's Kvco run steps vctrl between its two points and gives the response; no new run.
     - CPU table from the clean clone.
   * - R58
     - Fast transistors at 125 C, at both ends of the supply: the diode loads take 72-78 % of the tail and the
       replica stages' pulse dies before D2.
     - blocks PRBS rows
     - ib_rb falls with the loads' threshold (main core subtracted), so the swing does: diode loads 39-45 % at
       every corner, every D2 edge through, input delay 722-733 ps there; the lane still slips.
     - The ``lane_hot`` rows; ``prbs`` open [``lane_hot:spec:prbs``].
