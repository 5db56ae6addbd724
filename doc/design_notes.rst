Design notes
============

Every design failure met while building the lane, with its cause and its fix. Figures are from runs at the
corner named, on the schematics unless a note names the extracted ring stage (drawn since commit ec79eb7); run
folders were outside the repository and are not kept.

Lane
----

The lane was assembled directly from the transistor blocks, each first run on its own bench; no behavioural
stand-in was built, so none is left in the lane or the benches.

- **Replica stages lose isolated bits.** A 500 ps pulse did not survive the three replica ring stages: pattern
  1101 lost all of its falling edges at tt and ss, and PRBS-7 kept only 12 of 33 D2 falling edges. In the first
  integrated lane run (60 ns, tt) the orphan D1 edges pumped DN, vctrl fell from 0.60 V to 0.52 V and the
  bits slipped. Cause: each stage is RC-like (triode loads, about 360 ps time constant for a 250 ps delay), so
  a pulse of two stage delays shrinks stage by stage, which is case R12 of the review in practice. Fix: a
  one-shot (``oneshot``) between the limiter and the replica stages. Its output falls with every falling
  data edge and rises a ring-tracking 1.5 UI later, so the stages see no pulse shorter than 1.5 UI and every
  falling edge that ends a run of two or more 1s reaches D2 (16 of 16 in PRBS-7 at tt). Edges that end a
  one-bit run may be swallowed, and those are masked at the PFD anyway.
- **Converter delay far above the plan.** ``clkconv`` takes 338 ps (rising) at tt against the 80-110 ps the
  plan assumed, and the one-shot adds about 460 ps, so the window delay t_wd that puts the lock point at the
  eye centre came to about 1 ns. Fix: the re-serialiser's windows, mask and clear take their clocks 1.5 UI
  later in the lane wiring (Co(k+1) on port c(k), C(k+2) on port co(k)); its own delay chain covers the rest.
  The lane prints the resulting ``sampling_offset_ps``.
- **The data loop did not hold the phase (open).** In the first complete lane run at tt (360 bits, 304
  compared) 37 bits were wrong. The ring ran at 249.4 MHz, 0.25 % below the calibration bench's 250.0 MHz,
  because the lane's own bias current and loads differ from the bench's, and vctrl drifted from 0.604 V to
  0.597 V, so the sampling instant walked from the eye centre to +240 ps and slipped one UI. A 40 ns run of
  the same lane with the phase detector probed showed why: paired D1 and D2 falling edges lay from -283 ps to
  +169 ps apart (mean -90 ps, D1 early), and a third of the D1 edges had no D2 partner inside the clear
  window, so the detector pumped mostly DN. Cause: the three replica stages' delay depends on the pattern
  (560-670 ps on 110 and 1100 against 745 ps from rest), which spreads D2 by about 200 ps; the one-shot cannot
  remove that. Steps taken: the main run now starts at a vctrl corrected by one Kvco step from the lane's own
  ring frequency (measured in the phase run), and the re-serialiser's t_wd trim was lengthened (L = 0.9 um)
  to move D1 about 90 ps later. The whole sign-off run after these steps gave 46 errors in 312 compared bits
  at tt, 21 in 296 at ff and none in 304 at ss (sampling offset +19 ps, spread 137 ps there); at tt and ff the
  sampling instant still walks through the UI. The pattern dependence of the replica stages is not fixed.
- **The first diagnosis of the lost phase was wrong.** The note above blamed the replica stages' pattern delay.
  Probing the phase detector's nets in a lane run at tt showed that the detector hardly pumped at all: the
  per-UI clear was high for half of every UI and the PFD took about 220 ps from an input edge to UP, so most
  pairs were cut before their outputs rose (design review R16). The ``pdcurve`` bench, run at tt on that
  detector (lane with vctrl held 1 % fast, 220 bits, 40 qualified edges, schematic), measured 0.075 UP pulses
  and no DN pulse per qualified edge, a gain of 0.18 fC/UI against the 12.5 fC/UI of a linear detector at
  25 uA, a zero at -95 ps and 0.23 UI of wrong sign within 0.35 UI of it. The loop was open, and the phase
  followed the ring's residual frequency error. The pattern delay is real too (R17, below).
- **The PFD woke with UP latched.** The lane at tt with the pumping PFD and the settling ring still slipped (108
  errors in 312 bits, sampling phase from -0.73 to -4.69 UI over the run). Probing vctrl, up, dn, pa, pb and the
  clear over the first 12 ns showed UP high from t = 0 for 2.5 ns with no clear yet running: vctrl rose from 0.629
  to 0.682 V and settled near 0.655 V, 1 % fast, more than the phase detector (+-0.35 UI of range) pulls in
  within the run. Fix: the bench holds pfd_rst for the first 10 ns, as the logic's handover does.
- **Lock point.** The ``pdcurve`` bench at tt (settling ring, pumping PFD, schematic) put the zero of the
  detector's curve at -150 ps: the samplers would lock 0.3 UI early. Removing the 0.9 um t_wd trim stage and its
  follower moved D1 by -212 / -331 / -147 ps (tt / ss / ff, ``pfd`` bench) and put the zero at +206 ps at ss:
  that long-L stage tracks the slow gate delays of D2's limiter, converters and one-shot over corners, and the
  D1 path without it does not. It also broke the ``pfd`` bench at ss (a D1 orphan pumped for 2 UI). Fix: the
  re-serialiser's clocks are taken 1 UI late instead of 1.5 UI (250 ps earlier) and the trim stage is 1.4 um
  long (about 100 ps more at tt). In the clean-clone sign-off run the zero is at +14 ps at ss and -102 ps at ff
  (open); at tt the bench's transient operating point failed (timestep too small, also with gmin raised to
  1e-11, which had cured the same failure at ff in a run before), so tt had no figure. With the detector of the
  next notes the same bench converged at tt in the clean-clone run at commit 1474085: zero at -46.7 ps, no wrong
  sign.
- **The data loop runs away at tt and ss.** In the same run the lane gave 106 errors in 296 bits at tt and
  123 in 296 at ss, and 0 in 304 at ff, where it held 0.10-0.25 UI early. At tt the lane bench counted 74
  qualified D1 edges at the PFD against 46 D2 edges, DN on every qualified edge and UP on 0.64 of them; vctrl fell
  from 0.602 to 0.553 V and the sampling phase walked from +0.38 to +8.39 UI. At ss the ``pfd`` bench shows a
  masked pair pumping 1.7 UI (the mask windows start before the t_wd trim stage and run ahead of D1's slot) and
  orphans pumping 0.64-0.99 UI at every corner, because the clear at the PFD does not end them. D1 edges whose D2
  partner is missing or masked therefore pump DN for most of a UI, which outweighs the pairs. Not yet measured:
  why 28 D2 edges a run are missing at the PFD in the lane while the ``delay`` bench loses none at D2.
- **The mask ended before D1 reached the PFD, and the clear did not end orphans.** A 200-bit lane run at tt
  (schematic, the design above) with pa, pb, pmaskb, pclr, up, dn, d1, d2 and the replica chain probed showed
  no D2 edge lost in the replica chain. Instead, at each edge that ends a one-bit run pmaskb was low from
  414 ps before D1 fell on the bus to 23 ps after, while D1 took another 120 ps through pdmux: D2 (100 ps
  ahead of D1 at the eye centre) was masked and D1 was not, so D1 set DN alone. The clear at the PFD peaked at
  0.88 V, pulled DN's latch node from 1.30 V only to 0.73 V, above its inverter's trip point, and the keeper
  restored it: DN stayed on for 700 ps, through one clear, and the next clear ended it. Both faults pump DN,
  and together they outweighed the pairs. The ``pfd`` bench had not shown the mask fault because its masked
  pair had D2 on D1's slot, where a pair that leaks through the mask pumps no net charge. Fixes: the mask
  window now starts at cd(i+1) and ends at NOT cd(i+2) (the mask logic itself takes about 500 ps at tt), and
  the ``pfd`` bench runs masked pairs with D2 0.35 UI early and late as well; pdmux drives the clear with two
  PMOS in series instead of three (about 1.07 V) and the PFD's clear NMOS are 3 um. Attempts on the way,
  each run on the ``pfd`` bench at tt, ss and ff unless named: a mask from cs(i+1) to NOT cs(i+2) (pmaskb low
  across the next pair's edge: no pumping at all), a mask ending at odb(i+1) (ss and ff only: 760 ps windows at
  ss that masked the next pair's early D2), a clear cut by one NOR stage (a race that gave runts at ss), a
  clear cut by three stages of a NAND3 (tt only, 145 ps wide), a clr gate of three stages (clr itself a runt), five short stages (runts at tt and
  ff), and 2 um clear NMOS (sign range 0.30 UI and a masked pair pumping 0.65 UI at ss). With the final
  detector the ``pfd`` bench gives orphans of 0.39 / 0.32 / 0.39 UI and masked pairs under 0.01 UI at tt / ss /
  ff, zero -6 / +7 / -15 ps, sign range 0.45 / 0.40 / 0.35 UI; the clear is 88 / 123 / 68 ps wide and the
  slowest edge to UP 67 / 96 / 69 ps, so the width misses at tt and ss and the speed at ss (see
  ``signoff/pending``).
- **The lock point moves half a UI over corners (open).** With that detector the lane holds its phase at tt. In
  200-bit lane runs (schematic, 144 bits compared at tt and ss, 152 at ff, inner nets probed) with the 1.4 um
  t_wd trim the sampling phase stayed at -0.25 to +0.04 UI at tt and -0.14 to +0.05 UI at ss with no bit error
  and equal counts of qualified D1 and D2 edges at tt, but settled near -0.5 UI at ff, with 35 errors and 28 D2
  edges against 18 D1 edges (the tt and ff runs had an earlier clr gate with two long stages, the ss run the
  final one). A 1.2 um trim (D1 58 ps earlier at tt in the ``pfd`` bench) held tt at -0.07 to +0.04 UI and ff at -0.48 to +0.07 UI
  with no error, but ran away at ss (33 errors, phase to -2.1 UI, 24 D2 edges against 18 D1);
  1.0 um gave +0.1 UI at tt, -0.3 UI at ff and the same runaway at ss. So D2's path against D1's changes by
  about 0.5 UI from ss to ff: D2's limiter, two converters and one-shot are not copied in the window clocks'
  path (design review R4, R22). The mask, which starts before the trim stage, also stays on D1's edge only
  with the 1.4 um trim: with 1.2 um the ``pfd`` bench at ff left D2 0.35 UI early unmasked (0.64 UI of pumping).
  Two masks built from trimmed clocks (odb and os, then os and the trim stage's own output) kept the window on
  D1's edge at all corners but 550-600 ps wide, across the next pair's early D2, and loading the odd trim
  stages moved the clear by 100 ps. The lane keeps the 1.4 um trim; copies of D2's converters and one-shot in
  the window path are the next step.
- **The lane holds at tt; at ss and ff masked D2 edges leak (open).** The clean-clone sign-off run at commit
  1474085 (schematic, 360 bits) gave 0 errors in 304 compared bits at tt, with 40 qualified D1 and 40 D2 edges
  at the PFD, one UP and one DN pulse per edge and the sampling phase between -0.07 and -0.18 UI. At ss (56
  errors) and ff (69 errors) 54 and 57 D2 edges met 40 D1 edges, UP outweighed DN and the phase walked to -3.1
  and -2.7 UI. In the 200-bit probed runs the D2 edges that end a one-bit run, which the one-shot mostly
  swallows, fell at the mask's late end at ss and up to 300 ps before the mask at ff: the mask, built from
  clocks before the trim stage, drifts against D1's edge over corners. A mask a whole UI wide that also needs
  bit i to be 0 (``Co(i)d AND NOT Co(i+2)d AND NOT q(i-2) AND q(i-1) AND NOT q(i)``; with bit i in the condition
  the nearest other falling edges are 2 UI away) was built and run: ``pfd`` bench sign range 0.447 / 0.448 /
  0.449 UI, monotonic 0.41 / 0.35 / 0.41 UI, orphans 0.43 / 0.39 / 0.41 UI and no wrong sign at tt / ss / ff,
  but edge to UP 92 / 125 / 60 ps (the extra inverters on the odd clocks move the clear later); 200-bit lane
  runs held tt at -0.21 to +0.04 UI and ss at -0.04 to +0.08 UI with equal D1 and D2 counts and no error, and
  at ff the lane's transient operating point failed (timestep too small). It is not in the lane yet: the ff
  operating point and the detector's speed come first.
- **A later one-shot broke the lane's operating point.** A revision that drives the latch's reset straight
  from the timing node (better W tracking at ss) made dynamic gmin stepping, true gmin stepping and source
  stepping all fail for the whole lane, where the earlier version with trip inverters converged. Fix: the
  lane keeps the earlier one-shot (W 750 ps at tt); the revision's ss tracking remains to be had in a form
  that converges.
- **Interpolated output was garbage.** With ``.options interp`` the written waveforms jumped to tens of volts
  within the first nanosecond while the same deck without it was clean. Fix: no interpolation; the
  measurement code interpolates the accepted time points itself.
- **Operating point of the whole lane.** Dynamic and true gmin stepping and source stepping failed, and the
  transient operating point either stalled for more than ten minutes or stopped on a too-small time step.
  Cause: the loop filter and the pump output have no DC path. Fix: ``.options rshunt=1e12`` (1.2 pA at
  1.2 V, 0.15 mV/us on the 8 pF filter); the operating point then converges in dynamic gmin stepping.
- **Simulation time.** The first whole-lane deck ran 5 ns in 96 s with the time step held at 5 ps (about
  1,700 transistors, most of the time in device evaluation). Fix: a 20 ps maximum step, which cut it to
  about 5-7 s per simulated ns, and a run of 360 bits (184 ns).
- **A forced start state did not converge.** Starting the phase run from ring nodes set alternately to the
  two swing levels made every operating-point method fail, and the transient operating point stalled.
  Fix: the lane starts from the node voltages that the ring calibration's last run ends on, a state the
  ring really passes through.

Channel
-------

- A phase wrap in the fit target put the ladder 2.5 dB off at 2.6 GHz. Fix: unwrap the phase on the fine grid.
- A bulk delay fixed at the 20 GHz phase delay left 0.3 dB of error at 1 GHz, because the R-L branches saturate
  near their top corner. Fix: fit a delay with the branches and move it into the T lines.
- Splitting skin and dielectric loss with a line of a different delay gave the dielectric target a reactance
  no branch can give. Fix: the loss-free reference line keeps the same bulk delay.
- R' = R_DC + R_s (1 + j) sqrt(f) gave 0.2 dB too much loss below 10 MHz. Fix: R' = R_DC sqrt(1 + j f / f_0).
- Eight cells a side left 0.46 dB of error at 5 GHz. Fix: twelve cells a side (0.24 dB).
- The regeneration test compared with an absolute tolerance that let a wrong delay through. Fix: relative
  tolerance only.

Front end
---------

- Boost steps were uneven: code 10 to 11 added under 1 dB because the peaking saturates as the zero moves down.
  Fix: a third capacitor pair switched in only at code 11 (now 2.9 / 4.8 / 6.9 / 9.2 dB at 1 GHz, tt).
- The input pair's own drain capacitance with the 70 fF load pulled the CTLE output pole to 2.6 GHz. Fix: an
  80 um pair at 1.1 mA a side with more degeneration.
- The limiter reaches 16.9 dB at 1.5 GHz at tt against 18 dB (open). The 0.4 V output swing limits the second
  stage to a gain of about 2, and two plain stages gave 13 dB. Cascodes and a weak cross-coupled pair in each
  stage brought it to 16.9 dB.
- At ss the CTLE output common mode falls to 0.72 V and the limiter's low level to VDD - 0.49 V (open), because
  both are a current times an rppd and the reference current runs 14 % high there.

Oscillator
----------

- **The clock converters carried most of the spacing error under mismatch.** Each C(i) was timed against its
  ring-node pair's differential crossing in the ``ring`` bench at tt (ten samples, schematic): the ring nodes' own
  gaps were off by 8.2 ps rms and the converters' delays spread by 10.3 ps sigma, adding 13.4 ps rms to each gap.
  Switching off mismatch in single device groups put 10.5 ps of that spread on the 1u/0.13u PMOS mirrors and
  7.3 ps on the 1u/0.13u input pairs. Fix: 2u/0.3u mirrors, tails at about 25 uA so the delay stays near 285 ps
  (88-93 uW a converter at tt, against 65 uW). On the settling ring the worst sample is 38.4 / 46.4 / 36.9 ps at
  tt / ss / ff against 47.6 ps at tt for the old converter on the same decks (open, see ``signoff/pending``).
  The input pairs now set the floor (10.8 mV a device at the ring's 1.9 mV/ps, about 8 ps); wider or longer pairs
  load the ring nodes (2u/0.26u slowed the ring from 250 to 188 MHz, 1.4u/0.19u gave no reliable gain), and a
  stronger cross-coupled pair gave nothing. Sharing one amplifier pair between converters k and k+8, which
  contain identical amplifiers, would halve the input devices a node and is the next step.
- **Spacing error under mismatch (open).** The ``ring`` bench with ten fixed-seed mismatch samples (schematic,
  ring stage of commit 7602f06, real ``ibias``, samplers and window-delay inputs as clock loads) gave 40-97 ps at
  tt, 35-95 ps at ss and 41-123 ps at ff, every sample over the specification's 35 ps, against 1.1 ps without
  mismatch. Measured split: the delay from a ring-node crossing to C(i) is 317-359 ps at tt and varies across the
  eight converters of one sample with a sigma of 13-31 ps (up to 129 ps end to end at ff), and the ring-node gaps
  alone deviate by up to 63 ps (tt) and 78 ps (ff). The band found also spreads from 10 to 27 at tt over the
  samples, so the ring's bias current itself moves with mismatch. Both the converter and the stage need work.
- **Pushing at ss on the first ring.** The ``push`` bench at ss gave +0.63 / -1.69 %. At 1.08 V vbp falls from 0.14 V to
  0.09 V: the swing amplifier is at its rail, the swing opens to 0.46 V instead of 0.4 V and the ring current
  falls 3.1 % (1342 to 1300 uA). tt 0.02 %, ff 0.51 %. The settling stage below replaced that ring.
- **Replica chain memory.** The ``delay`` bench (schematic, the first ring) gave gap classes 3 / 4 / 5 / 6 / 7+ UI
  of 558 / 651 / 692 / 715 / 730 ps at tt, 509 / 639 / 689 / 716 / 733 ps at ss and 580 / 664 / 704 / 726 /
  741 ps at ff, one-shot output to stage 3; D2 spread by 205 ps at tt, and at ss one qualified edge after
  011010110 was lost at D2's converter. At stage 1 the node falling towards VDD - 0.4 V still drifted 2.5 ns
  after its edge (0.86 V, then 0.82 V), because the PMOS load sat at the edge of saturation there. A symmetric
  load (diode-connected PMOS beside the biased one) settles, but its swing is the ring current times an rppd,
  and the constant-gm core's current is PTAT (``ib`` 15.6 / 19.9 / 27.7 uA at -40 / 27 / 125 C, tt): with a
  0.6 V swing the swing amplifier railed at 125 C and the ring ran 57 % fast; it also pushed +2.0 / -1.9 % per
  60 mV. Other loads tried: vbp from a PMOS mirror (44 ps of memory, -15 / +28 % over temperature), an rppd
  beside each load (135 ps), a longer load (157 ps). Fix: the ring's bias output of ``ibias`` is 0.425 of the
  core's current plus 1.25 of a Vgs/rppd loop's, 19.8-20.0 uA from -40 to 125 C at tt (18.8-18.9 at ss,
  20.9-21.4 at ff); the stage has a biased load 8 x 0.7/0.13 um beside a diode load 4 x 1/0.13 um at a 0.6 V
  swing, and MIM 4.35 um so band 31 stays at 393 MHz at ff. The frequency at a fixed code moves +0.25 / -1.96 %
  at -40 / 125 C (band 16, tt). Gap classes now 743 / 753 / 753 / 753 / 753 ps at tt, 735 / 761 / 762 / 763 /
  762 ps at ss, 746 / 749 / 751 / 750 / 750 ps at ff, D2 spread 23 / 43 / 19 ps, no edge lost (``delay``
  bench, schematic, commit a267aac).
- **The one-shot's width set the rest of the memory.** At W = 750 ps a gap-3 edge met stages whose rise had not
  finished (721 against 761 ps, D2 spread 56 ps at tt). W also moved with the corner more than the ring did (612 /
  783 / 515 ps with one timing cap): about 400 ps of it was gate delay. At ff the 515 ps pulse shrank to 204 ps by
  stage 3 and no edge reached D2. Fix: the ramp starts from the latch node (two gates fewer), a 1 um trip
  inverter and a 2.7 um timing MIM: W is 605 / 685 / 570 ps (tt / ss / ff).
- **The input filter ran slow at ss.** The replica chain's input filter (rppd and MIM) is about 20 % slow at ss
  against the locked ring, which put every gap class at 776-777 ps there. Fix: 1.5 kohm instead of 2 kohm.
- **The replica chain lost its pulse with fast transistors at 125 C.** The ``delay`` bench at ff and
  125 C (``signoff/lane_hot.toml``, extracted stage) loses 22 of 28 qualified edges at 1.26 V and 28 of 28 at
  1.14 V, and its 3 UI gap class comes at 647.7 and 694.3 ps. Measured in a deck of the replica bias alone at
  the lock band: the four diode fingers carry 78 % (1.26 V) and 72 % (1.14 V) of the tail at the low level,
  against 39 % at ff and -40 C, because their Vth falls with temperature; vbp rises to 0.892 V and the biased
  load, which alone charges the top of a rise, carries 8.6 uA of the replica's 38.8 uA. Probed in the delay
  deck with three diode fingers, stage 3's pulse reached -0.12 V at 1.26 V and 125 C, where D2's converter
  needs about -0.15 V to fall, and with the longer pulse of the last attempt below a stage 1 node was still
  32 mV below VDD at the next 3 UI edge. The memory at tt and ss is the other node's: after a pulse the node
  falling back lands slowly (47 mV above its low level at ss in that attempt), and the diode is what lands it, so the diode's size trades the 3 UI class at ss against the pulse at 125 C. Attempts,
  each on the delay bench at the five corners (working tree of 2026-12-23, none kept):

  - two diode fingers: every edge reached D2 at 125 C (stage 3 at -0.18 V), but the 3 UI class fell to 710 /
    692 ps at tt / ss; with shorter pulses (timing cap 2.5 and 2.3 um) D2 edges were lost at tt, ff and 125 C;
  - three diode fingers, the one-shot unchanged: the gap classes held (3 UI at 730-740 ps at tt / ss / ff, 728
    and 735 ps at 125 C), but every edge was lost at 125 C; with a 2.9 um timing cap alone the edges came
    through and the 3 UI class at ss fell to 717 ps, because W grows at ss with the one-shot's gate delays (667
    ps at ss against 550 at ff, of which the ramp is about 345 ps at every corner);
  - slower leading edges on the one-shot's outputs (W shorter at ss): 741 ps at ss, but the long gaps at ss went
    to 775.5 ps and 28 edges were lost at 1.14 V and 125 C; a faster trailing edge traded less than the timing
    cap; D2's converter without its cross-coupled pair lost more edges, not fewer;
  - part of the timing current from a PMOS at vbp, so that W would stretch where the biased load is weak: the 3
    UI class at ss fell to 713-719 ps and every D2 edge was lost at ff and -40 C;
  - three diode fingers, a wide reset path in the one-shot (XBP1 3 um, a's stack 4 um, rn's driver 2 / 1.5 um,
    W 694 ps at ss against 601 at ff), a 2.95 um timing cap and a 1.8 kohm input filter: every edge reached D2
    on the delay bench at the five corners, with the gap classes at 730-771 ps at tt / ss / ff and stage 3 at
    -0.19 V at 125 C. In the transistor lane, with the bench's 30 mVpp of 40 MHz ripple, that gave no error at
    1.14 V and 125 C (336 bits, but the phase swung 0.65 UI) and ran away at 1.26 V and 125 C (94 errors in 304,
    9.3 UI); a variant with a 1.7 kohm filter and a 2.9 um cap passed 1.26 V (0 in 320, swing 0.51 UI), and at
    1.14 V passed 14 D2 edges to the PFD where 1.26 V passed 44, and ran off 3.4 UI in 180 ns. At ss the wide latch also delayed D2 by 40 ps (the set path's a and b carry the
    wider devices), so the lane's qualified counts came 5-6 apart and its arm margin fell to 0.04-0.05 UI; the
    three-finger stage with the old one-shot kept them (1 apart, 0.104 UI at ss).

  The margins on the delay bench were 4-5 ps on the gap classes at ss and 0.04 V on the pulse at 125 C. Those
  attempts worked on the pulse or on the diode's size, while the cause was the swing: ib_rb, flat over
  temperature, through the rppd put the low level 0.6 V below VDD against load thresholds that fall about 0.1 V
  from -40 to 125 C and again from ss to ff. Two attempts on the swing, on the delay, push and lane benches at the
  five corners (working tree of 2026-12-26, extracted stage, other blocks schematic), came first:

  - the swing reference as VDD less the Vsg of a PMOS diode (0.8/0.13 um, the load's device) on the same 10 uA,
    with the tail's VDD term (150 kohm from the sum node) and the 200 fF on vlow removed, which the diode's flat
    VDD ratio made wrong: the diode loads carried 35-46 % of the tail at seven corners, every D2 edge came
    through at the five corners, pushing 0.097 / 0.643 / 0.073 %; but the swing no longer came from the tail's
    own current, and the ring at a fixed code ran 234.8 / 250.1 / 278.2 MHz at -40 / 27 / 125 C at tt and 21.6 %
    faster at 125 than at -40 C at ff (within 3 % on the flat ib_rb: design review R6, R14); the model bench's
    drift run at ss found no whole period at -40 C, the lock band at ss and -40 C went to the top one, 31, and
    pushing there to 2.32 %; in the lane model_lock_point and pdcurve_counts missed at ss, and the held-vctrl
    sweep's deck at tt found no operating point from its node set (every stepping failed; from its .ic alone it
    converged through dynamic gmin stepping, rerun by hand with a 20 ps stop). Not kept.
  - ib_rb falling with temperature, the swing still ib_rb through the rppd: the Vgs loop's share raised 1.24
    times and both cores' cut to two thirds (21.0 / 20.0 / 18.2 uA at -40 / 27 / 125 C at tt, 21.5 / 18.4 uA at
    ff): the diode loads at 34-51 %, every D2 edge through on the delay bench, pushing 0.153 / 0.459 / 0.086 %,
    the ring at a fixed code -3.4 / +4.6 % at tt and +12.6 % from -40 to 125 C at ff; but at ff and -40 C the
    loads carried 50 % (43 % before), and in the lane three D2 edges after 3 UI gaps were lost at ff (qualified
    counts 41 and 38) and two at ss. Not kept.

  Fix (kept): ib_rb is 8.5 uA of the ring core and 14.6 uA of the Vgs loop less 3.1 uA of the main core, taken by
  an NMOS sink on XN1 (``analog/ibias.spice``): 21.0 / 20.0 / 18.2 uA at -40 / 27 / 125 C at tt, 20.9 / 17.7 uA at
  ff and 21.2 / 18.7 uA at ss (-40 / 125 C). The main core rises most at ff, so taking it away lowers ib_rb
  there, and its DIBL (+3 % for +60 mV) cancels the VDD slope of the other two. Nothing else changes: the ring
  stage, the replica bias, the one-shot and the filter are as they were. In the deck of the bias and one stage
  at rest the diode loads carry 41 / 39 / 44 % of the tail at tt / ss / ff, 45 / 44 % at ff and 125 C with
  1.26 / 1.14 V, and 39-43 % at ss and -40 C and at tt and 125 C (78 / 72 % at ff and 125 C before), on swings
  of 0.605 / 0.630 / 0.565 V and 0.47 V at ff and 125 C. Delay bench: every qualified edge reaches D2 at the five
  corners; the gap classes lie at 746.6-756.4 / 738.6-766.4 / 743.4-751.9 ps at tt / ss / ff and 721.9-733.2 /
  722.6-732.7 ps at ff and 125 C with 1.26 / 1.14 V (647.4 / 694.4 ps and 22 / 28 lost edges before); arm
  margins and one-bit runs as before. Push bench: 0.355 / 0.676 / 0.504 % at tt / ss / ff (+0.355 / -0.26,
  +0.351 / -0.676, +0.504 / -0.449 % for +-60 mV), within the specification's 1 % but above the flat
  ib_rb's 0.27 %. The ring at the lock band and vctrl, run at -40 / 27 / 125 C, gives 241.0 / 250.0 / 261.6 MHz at
  tt, 236.0 / 243.1 / 250.0 MHz at ss and 249.8 / 261.8 / 281.9 MHz at ff: -3.6 / +4.6 % at tt and +12.9 % from
  -40 to 125 C at ff, against about 3 % on the flat ib_rb. Part of it is vr, the V-to-I's reference, which is
  ib_rb through an rppd too: in a DC deck of the bias at ff, band 8 and vctrl 0.649 V held, vr falls from 0.544
  to 0.469 V from -40 to 125 C, the V-to-I's net current rises from 4.0 to 6.0 uA while the fixed DAC part falls
  14.5 % with the swing, so the sum node loses 6-7 % where the swing loses about 15 %. On the model a temperature
  ramp from either end keeps vctrl within 0.45-0.79 V at the three corners, inside the 0.35-0.85 V control range,
  with no re-search (``model`` bench, clean-clone run at 1e55193).
  With ib_rb's VDD slope gone, vlow follows VDD by 0.95-0.97 at DC (0.85-0.91 on the flat ib_rb) but still by
  0.83-0.87 above a few MHz, where the 200 fF on vlow was sized to match the old DC ratio (AC deck of the bias
  alone); the lanes below carry the bench's 40 MHz ripple with phase swings like those before.
  Lane bench (working tree of 2026-12-26, extracted stage, other blocks schematic): no bit error at tt, ss and
  ff (304 / 320 / 304 bits), qualified D1 and D2 edges 41 / 41, 42 / 43 and 40 / 40, energy 4.86 pJ/bit at tt; the
  rows that were met stay met, and the open ones keep their size (arm margin 0.238 / 0.049 / 0.157 UI, phase
  swing 0.273 / 0.391 / 0.223 UI, held-vctrl sweep zero off by 71.3 ps at ff and 60.9 ps at ss, a wrong sign over
  0.082 UI at tt and 0.080 UI at ss).
- **The lane at 125 C still slips with the chain repaired (open).** With every D2 edge through, the transistor
  lane at ff and 125 C compares 296 bits at 1.26 V and 312 at 1.14 V but makes 81 and 2 errors (lane bench,
  working tree of 2026-12-26). At 1.14 V the phase at every byte rings about the eye centre, 0.85 UI peak to
  peak, and the arm's least margin is 0.009 UI; at 1.26 V the swings grow from the pump's release until the
  phase runs off to +3.3 UI. Measured on the lane bench's own block runs: the ring's answer to a vctrl step has a
  natural frequency of 454 / 422 MHz, damping 1.10 and a lag of 1.21 / 1.30 ns there, against 865 MHz, 0.66 and
  0.53 ns at ff and -40 C, and vbn settles in 3.1 / 3.4 ns against 1.0 ns, so the model's sampled loop has 24.3 /
  21.2 degrees of phase margin against 45.9 at ff. The flat ib_rb gave 546 MHz, 1.06 and 0.99 ns at ff and 125 C
  (lane bench calibration at 0869951), so the slow response is the bias's at that corner, not this change's. In
  an AC deck of the bias with eight ring tails on vbn, vbn follows vctrl to 152 / 142 MHz at -3 dB at ff and
  125 C against 1.82 GHz at ff and -40 C (186 / 173 MHz on the flat ib_rb): the tail needs 0.174 / 0.171 V on
  vbn a volt of vctrl there against 0.11-0.12 at tt, ss and ff. At 1.5 GHz, past the current loop, vbn moves
  0.076 / 0.071 V a volt there, 0.44 / 0.42 of its DC answer, against 0.70 / 0.53 / 0.76 of it at tt / ss / ff, so
  more than half of each step at ff and 125 C waits for the current loop, and that loop's gain is lower there:
  the replica tail's gm is 188 uS against 336 uS at ff and -40 C (281 at tt; the same deck). Not yet repaired; a
  feedforward onto vbn that scales with the tail's gm is the next step.
- **Pushing after the new stage.** The ``push`` bench gives 0.83 / 0.50 / 0.96 % per 60 mV at tt / ss / ff
  (commit a267aac): within the specification's 1 % but far from the plan's 0.3 %, and thin at ff. The supply
  moves the ring's bias current by about 1.3 % per 60 mV.
- **A ring started cold misreads its frequency.** The start-up kick moves vbp, which creeps back over tens of ns
  (period 3.857 to 3.885 ns over 40 ns at band 17, tt). Fix: every bench run starts from the node voltages the
  previous run ended on, the first from a 4 ns run.
- **A band switched inside one run does not settle.** After a switch from band 16 to 24 the gaps swung between
  443 and 520 ps for more than 16 ns (the replica-bias loop). Fix: each search point is a run of its own.
- **Sampler clock load read twice too high.** A scratch deck with the clock on the sampler's data pin gave 39 fF.
  Fix: load cells are wired by port name and unknown ports are refused; the sampler's clock pin takes 21.6 fF at
  tt (``ring_bench.py loads``).
- **Bench cost.** A binary band search with 22 ns runs at 10 ps steps cost about 7 CPU-minutes a bench run. Fix:
  the next band is guessed on the line through the two nearest, warm starts, a 20 ps maximum step.
- Supply pushing was 2 % per 60 mV in the first cut. Cause: drains that followed VDD in the bias mirrors and the
  ring tails. Fix: the sum node held at the swing reference by an amplifier, vbn set through a current replica
  at the ring's tail voltage, cascoded sinks. Now -0.16 % / +0.17 % at lock (tt).
- The first cascode bias latched at zero current, and a start-up circuit then left it half on. Fix: a separate
  two-diode bias branch with no loop.
- Cascodes at L = 0.5 um were leaky and one lost saturation. Fix: L = 2 um and a 0.70 V gate.
- The swing came out 0.45 V, then 0.35 V. Cause: the resistor's head resistance and the sink's drain voltage.
  Fix: the swing resistor's length set from simulation.
- The converters drew 115 uW each. Fix: weaker tails, 80 uW at tt (135 uW at ff, still over the 90 uW budget).
- Three replica stages driven by data edges gave 623 ps where three phase delays of the running ring give
  750 ps. Fix: ring-node loads on every replica node and a fourth stage as the third stage's load.
- The KLU solver failed the ring deck's operating point, so the default solver is used.

Sampler and retimer
-------------------

- A NAND latch straight on the StrongARM nodes resolved +5 mV the wrong way and took 520 ps, because its
  state-dependent load biased the decision. Fix: two inverters on each StrongARM output.
- A plain NAND latch behind the inverters took 400-500 ps as q and qb switched one after the other. Fix: a
  direct pull-down on each output from the other side, so q and qb switch together.
- A latch pull-up gated straight from the StrongARM node gave 225 ps but shifted the threshold by the stored
  state (+-2.3 mV). Fix: back to the inverters, +-0.04 mV left, 25 ps slower.
- Offset is 5.5 mV rms over ten seeds against a 12 mV 3-sigma target (open); larger latch and pair devices did
  not lower it. The specification's 30 mV worst of 30 samples is met (10.7 mV, ``offset`` bench).

Signal detect
-------------

The signal detect is two StrongARMs with a second input pair of the same size, gated by two references, so each
decides whether the CTLE output's difference exceeds the references' difference. Figures below are from
``signoff sim`` runs of the ``sigdet`` and ``lane`` benches and one-off decks beside them on the working tree
between commits 707bee5 and f11d928 (schematic), unless a clean-clone run is named.

- **A reference divider off VDD moved the threshold with the corner.** The threshold moved 0.7 %/mV with the
  reference pair's common mode against the input's (28 to 135 mV over +-100 mV at tt), and the CTLE output sits
  at 0.71 / 0.86 / 0.96 V at ss / tt / ff. Fix: the rppd ladder hangs on the input's common mode through
  24.5 kohm a side, so its difference is a fixed share of VDD: 58.9 / 60.1 / 62.5 mV at ss / tt / ff. The taps
  cost the CTLE about 1.3 % of its gain.
- **Both tails on a clkbuf gave a 280 ps clock edge** at ss and decisions 235 ps after C4. Fix: a skewed local
  clock stage, 9.7 fF on the clkbuf. Its slow precharge first left the latch nodes 5-17 mV apart at the next
  strobe, 11 mV of hysteresis at ss (52.8 mV after a hit, 64.3 mV after none); 1 um precharge PMOS and a 4 um
  pull-down in the second clock stage brought it to 0.5 mV or less at every corner.
- **Strobed from C4's clkbuf the signal detect decided 0.4 UI after the eye centre at ss**, and 8 of 40 PRBS-7
  strobes missed there (none at tt or ff); sizing inside the block moved the decision by 5 ps or less. Putting it
  on C4 itself would load one sampling clock and break the equal clock loads. Fix: the strobe is Co3, half a UI
  ahead of C4, through a clkbuf of its own. In the first lane run with it (tt, schematic) the signal detect then
  missed 9 of 30 strobes: probed, its tails' clock rose 116 ps ahead of the eye centre at tt (67 ps at ss, 147 ps
  at ff) in the bench, and the lane locks another 68 ps early. An rppd (3.6 kohm) into the second clock stage
  moved the decision about 100 ps later and the lane at tt then missed no strobe, but with it the threshold's
  spread over the ten mismatch samples widened to 30-96 mV (the edge on the tails was not probed) (one sample moved from -72
  to -96 mV with it; the bisection gave the same value from three different ranges, so it was no hysteresis).
  Fix: two inverters between the local clock's stages instead: the tails' clock rises 14 ps ahead of the centre
  at tt, 72 ps after it at ss and 71 ps ahead at ff in the bench, and the ten samples' thresholds stay within
  54-68 mV (hit_p) and 55-78 mV (hit_n), 5.3 and 7.4 mV sigma; the lane at tt misses no strobe of 30.
- **The quiet run's trapezoidal steps collapsed at a clock edge** (timestep too small at 550 ns, at any step
  limit) in 2 of 10 mismatch samples with the rppd in the clock. The quiet run integrates by gear since, which
  gave no hit in 500 strobes there as well.
- A trtol of 25 for the long quiet run moved the threshold from 60 to 15 mV, so every deck keeps the default
  tolerances.
- 60 mV lies above half the specification's 100 mVppd eye floor, so at that floor the signal detect sees only the
  outer traces of an eye.
- The signal detect with its clkbuf draws 157-172 uW on the quiet input at tt (the ten mismatch samples), above
  the 120 uW the plan gave it; what takes the difference was not measured.
- The decision's delay after the clock had been inferred from lane runs. The ``sigdet`` bench now measures it: a
  run whose strobe slips a 64th of a UI a period meets the data at every phase, and the delay at which the CTLE
  output's level against the thresholds explains the most decisions is 174 / 250 / 124 ps after the clkbuf's
  output at tt / ss / ff (2 / 0 / 0 of 70 decisions unexplained). At the locked lane's phase the decision then
  stands -0.006 / +0.198 / -0.135 UI from the eye centre (clean-clone run at c0ba944, schematic).
- **The aperture under the converters' edges.** The lane, the model, the ``delay`` bench and the signal detect's
  strobe placed each data decision at C(i)'s crossing plus an aperture measured on the sampler alone, its clock
  an ideal 50 ps edge through two inverters (``benches/sampler_timing.sp``): 32.5 / 45.6 / 23.5 ps at tt / ss /
  ff, 23.4 / 27.2 ps at the two hot corners. In the lane C(i) comes from its converter, loaded by its sampler and
  the re-serialiser. ``make aperture`` (``benches/aperture.py``, 2026-12-24, ring stage extracted, other blocks
  schematic) runs the ring at the corner's band and 250 MHz from a lock snapshot with those loads. It gives each
  sampler its own step of +-25 mV a side through 1 ohm at an offset from its own clock's crossing, and bisects the
  offset at which the decision turns. The clock rises in 137 / 182 / 103 ps (10-90 %) there, and the samplers
  decide 39.2 / 57.5 / 25.5 ps after it (22.7 / 31.1 ps at the hot corners), the eight within 1.0 ps of each
  other and each bracket within 1.2 ps. The typed ``APERTURE`` (``octet/lanetiming.py``) now holds those figures.
  The circuit is unchanged, but every sampling phase the benches print moves by the difference, and so do the
  lane's transmitter start and the model's detector terms.
- **The lane at ss with the transmitter started on the new aperture** (``signoff sim`` at ss, 2026-12-24, ring
  stage extracted, other blocks schematic). Its deck changed only in the transmitter's start, which the aperture
  places 0.25 UI early of the eye centre. The lane then carried 0 errors in 320 bits, as before. Its phase at
  every byte swung 0.449 UI peak to peak against 0.291, the arm's least margin fell to 0.025 UI against 0.118, and
  the sampling offset read +80.7 ps against +60.9 (+72.8 expected from the aperture alone). The held-vctrl
  sweep's zero moved from +25.7 to +37.6 ps, as the aperture's 11.9 ps predicts, and the model's lock point
  stayed 39.7 ps from it (40.0 before). So the loop at ss lands on a path that depends on the phase of the start,
  with the lock point near one edge of the arm's window (``lane_arm_margin``, ``lane_phase_swing``). Not probed
  further here.

Phase detector and pump
-----------------------

- **D1 never fell at ss.** Each D1 window opened on the delayed clock's far tap and closed on the next chain's
  near tap, so it lasted 500 ps less the delay of the t_wd trim stage and its two followers: 394 ps at ss, which
  left windows of about 106 ps whose NOR gates peaked at 0.53-0.55 V. The ``pfd`` bench's calibration run at ss
  found no D1 edge. Fix: each window closes on a new tap one stage before the next window opens, so a window is
  500 ps less one stage at every corner. D1 now falls 612 / 886 / 440 ps after its port clock (tt / ss / ff).
- **The PFD took about 220 ps from an input edge to UP** (three gate stages and a transmission gate, a reset
  that fanned out to four gates). A one-stage set PFD, each latch node set through a two-PMOS stack, brought it to
  62.8 / 82.8 / 46.0 ps (tt / ss / ff, ``pfd`` bench at commit e499d76), but it is not the nine-NAND PFD that the
  specification names; see the next note for the nine-NAND circuit.
- **The nine-NAND PFD could not be made fast enough here (open).** A nine-NAND falling-edge PFD with the mask and
  clear folded into its latch gates was built and benched (commit 4b2ebe8). With UP and DN behind an inverter it
  took 84-130 ps from an input edge at tt (three gate stages of 26-33 ps, scratch deck). With UP and DN one NOR
  gate from the edge, the ``pfd`` bench gave 60 ps (DN) at tt but 116 ps at ss. Its clear, taken through an
  inverter into a NAND input, reached only 0.33 V at ss; made active low and cut by three inverters it cleared the
  latch but was 113-122 ps wide at tt, and it cut pairs: the gain fell from 31.7 to 15-16 uA at tt and at ss a
  whole pair was swallowed (sign range 0.04 UI). A one-inverter cut gave 8-18 ps runts that clear nothing. The
  reset from NAND(up, dn) lasted 164 ps at tt. The re-serialiser's clear rises over 100-150 ps at tt, so a short
  cut taken from it is a runt. The lane runs the one-stage set PFD of commit e499d76 (restored in dc76055), which
  is not the nine-NAND circuit that the specification names; the item stays open in ``signoff/pending``.
- **The mask made an edge of its own.** With the PFD input formed as D2 OR mask, the mask's fall while D2 was
  low gave a falling edge. Fix: the mask disarms the PFD (``maskb``) instead of touching the data; a masked pair
  then pumps 0.001 UI at tt.
- **Clear circuits that failed** (``pfd`` bench, tt and ss): a tri-state bus copy driven in short windows (the
  bus's 100 ps edges ate 60-100 ps pulses, and at ss a 2.4 um PMOS left the bus at 0.41-0.58 V); the clear taken
  from D1's own window clocks (on the slot instead of midway, and D1 moved by +51 ps from the extra load); a NOR
  open for three stages (never rose at tt, its series PMOS slower than three inverters); two opposite-data buses
  into a NOR (0.57-0.73 V peaks); an OR tree of active-low gates (width varied 9-42 ps with phase). Kept: NOR
  gates on each odd t_wd copy open for five stages, an OR tree with a rising output, and the pulse cut in
  ``pdmux`` by one gate. The clear has D1's clock, t_wd copy and a window gate but no driver copy.
- **Bench plan errors.** An orphan-D2 group after a quiet group carried an extra D1 edge, and the REF deck's first
  cycle had no REF edge, so the PFD wrapped a cycle. Fix: group order orphan D1, orphan D2, masked, quiet; a REF
  edge in every cycle.
- A reset chain of three minimum inverters into a weak NOR made a 310 ps both-on pulse. Fix: a wider NOR.
- A static phase offset of 45 ps came from single-type switches turning on at different points of the edges.
  Fix: transmission gates for all four steering switches.
- A 150 ps reset gave runt pump pulses, with DN delivering a third of UP's charge. Fix: a three-inverter reset
  chain (232 ps at tt).
- A 4/3 um PMOS source gave -16 % UP/DN mismatch at ss and 0.85 V. Fix: 8/2 um, now -6.9 % there (open
  against 5 %).

One decision for both detector inputs, and the orphan limit
-----------------------------------------------------------

Figures below are from ``signoff sim`` runs of the ``delay``, ``pfd``, ``lane`` and ``pdcurve`` benches on the
working tree of 2026-12-22 (ring stage extracted where the bench holds it, other blocks schematic), and from
scratch decks cut from the ``pfd`` bench's sweep (its orphan groups only, the PFD's inner nodes saved). Run
folders were outside the repository and are not kept.

- **Two inputs decided apart which edges count** (design review R36). The one-shot fired on every falling edge
  and the replica stages swallowed one-bit-run pulses only in part, while D1's mask decided from the bits. Fix:
  one decision, q(i-2). ``reser_arm`` holds q(n) in the window [T(n+1), T(n+2)), T(k) being C(k) delayed by
  copies of the input converter (one ``reser_ccopy`` a clock) and the gates that stand for the limiter and the
  sampler's aperture; the one-shot latches that arm at the edge (``armn``) and fires only when it is high. D1's
  one-bit-run mask is a tri-state bus on the odd t_wd chains, driven by not q(i-2) in a window on D1's edge
  alone; D2 is not masked, and there is no run-length timer. The ``delay`` bench drives the arm from the port
  clocks and bits at the lane's timing: the smallest arm-to-edge margins before / after the edge at the
  one-shot are 0.383 / 0.448 UI at tt, 0.305 / 0.472 UI at ss and 0.473 / 0.395 UI at ff; of 23 one-bit-run
  edges none fires at any corner; 28 of 28 qualified edges reach D2; the gap classes from 3 UI lie within
  743.8-749.9 / 741.7-760.9 / 743.9-747.8 ps. Attempts before it: the window from the even clocks through an
  inverter (170 ps too long at tt, 11 of 23 one-bit-run edges fired); from the odd clocks through the copy and
  two inverters (0.22 UI late at ss and 0.24 UI early at ff, its disarming edge 80-150 ps after its arming edge
  at ss, 10 of 23 fired); the one-shot's latch clocked on x (reopened after a one-bit low at ss, 10 of 23
  fired) and with 0.6u / 0.4u input stacks (1 of 28 edges lost at ss). Each is in the comments of
  ``analog/reser.spice`` and ``analog/oneshot.spice``.
- **The clock-timed clear left** ``reser`` **and** ``pdmux``; ``pdmux`` passes ``pfd_rst`` alone to the PFD's
  clear. Its rows ``pfd_clear_width`` and ``pfd_orphan`` went with it (``pfd_orphan_charge`` and ``pfd_limit``
  judge the limit that replaces it).
- **The orphan limit: L too long and spread over the corners.** Built first as one ramp (four ring tail units
  on vbn into a MIM) switched by a complex gate of up, dn, sel and the doublet state, with NAND4 doublet sets:
  ``pfd`` bench L 0.822 / 1.029 / 0.694 UI (tt / ss / ff), orphan net charge 22.7 / 16.6 / 37.5 % of Icp L,
  zero 14.2 / 31.1 / -4.8 ps, sign range 0.495 / 0.040 / 0.498 UI. The scratch decks showed why: the enable
  gate took 158 ps at ss against 84 ps at ff to start the ramp, the trip to the lone output's fall 186 against
  113 ps, the ramp itself 162 against 152 ps. (Before that, with the enable devices in the ramp's own stack, the
  five-high stack starved the ramp at ss, L 0.82 UI, while its junctions set it at ff, 0.46 UI.)
- **Two ramps, each started by its own output, cut the decision short.** A ramp a side (ca_u while up is high
  and dn low, ca_d the other way) with NAND2 doublet sets and the doublet's force stacks driven by inverters of
  their own brought L to 0.576 / 0.728 / 0.481 UI, but the sign range fell to 0.247 / 0.040 / 0.203 UI: the
  ramp's trip, two gates ahead of the lone output's fall, is the detector's decision (a partner that comes
  after it finds the doublet latched), and it sat at 0.33 UI at tt, so pairs 0.22 UI apart pumped the wrong way.
- **The lone output now falls at the trip itself** (Xfta, Xftb), the ramp's restore is weak so the trip stays
  high until the latch has set, and larger MIMs (3 um) put the trip later. With 8u force stacks: L 0.646 /
  0.763 / 0.577 UI, sign range 0.405 / 0.040 / 0.401 UI, orphan net charge 31.9 / 36.8 / 28.0 %, zero 18.4 /
  49.9 / 8.7 ps. With 4u force stacks, driven by their own inverters (the circuit as it stands): L 0.641 /
  0.752 / 0.572 UI, sign range 0.405 / 0.040 / 0.401 UI, monotonic range 0.353 / 0.354 / 0.351 UI, orphan net
  charge 4.7 / 15.6 / 11.8 %, zero 15.6 / 42.0 / -12.9 ps, edge to pump 66.8 / 94.2 / 48.7 ps, UP and DN
  latency within 1.73 / 0.83 / 0.08 ps, qualified counts within 1 (``pfd`` bench). The decision (the partner
  that no longer resets the pair) now comes about 0.4 UI after the lead, so a pair 0.4-0.5 UI apart turns
  into an orphan and nets about zero: the detector's dead zone that L > 0.5 UI was to remove is back between
  the trip and half a UI (design review R50). An orphan's net charge at each corner has the sign of the zero's
  offset (+1.2 and +1.7 fC at ss, -0.4 and -0.8 fC at ff), so what is left of it is the pump's offset, not the
  limit. Four attempts at L in all (the two above these and these two); L misses at ss. Why, probed in the ``pfd`` bench's sweep deck (orphan D1 group, in the variant with the 3u restore and 2.8u MIMs; not re-probed with the 3u MIMs as built): ca_d falls at the same 2.7 mV/ps at ss and ff, but from 1.18 V against 1.31 V, and the skewed trip inverter trips at 0.34 V against 0.52 V, so the ramp to the trip takes 311 against 239 ps and the trip to the output's fall 72 against 59 ps; the spread of L is the trip level's and the supply's, not the ramp current's
  (a later probe, working tree of 2026-12-22).
- **An orphan's net charge is set by the pump, not by the widths (open).** In the scratch decks at tt a
  doublet within 4 % of L still leaves +2.4 fC after a lone DN and -1.7 fC after a lone UP (20-30 % of Icp L):
  a lone DN from rest ramps from -12 to -28 uA over 300 ps, and the doublet's UP starts about 100 ps after up
  and then overshoots to 36-45 uA. Probed there: the pump's UP source node idles at 0.71 V and its DN sink node
  at 0.535 V against dump and vctrl at 0.60 V, upb follows up 60-90 ps late, and while up rises and upb has not
  yet fallen both steering switches of the source are partly off, so its node charges to 0.79 V and empties
  into vctrl when the switch opens. Forcing the doublet's output through a 4u stack from qbd (behind the latch's
  NAND) took 100 ps to rise and made it worse; an inverter of its own and an 8u stack made the rise as fast as a
  set. A larger upb/dnb inverter (3u/6u) made a lone DN's net +4.0 fC (worse) and a lone UP's -1.2 fC. 200 fF on
  the pump's bias lines changed nothing (-4.34 against -4.38 fC). A shorter doublet balances one side only,
  since a lone DN leaves charge of one sign and a lone UP of the other. The cure looked to be in the pump's
  switching (its switched nodes' idle levels and the steering edges); the attempt is below.
- **A pair near the trip ran both the reset and the doublet** (working tree of 2026-12-22, second day). With the
  4u stacks the ``pfd`` bench's charge jumped to the wrong sign, about as large as a pair's, beyond 0.4 UI at every
  corner (+3.8 fC at +0.40 UI at tt, +6.6 fC at ss, +2.4 fC at ff; -5.5 and -4.4 fC at -0.46 UI at tt and ff).
  Probed in the bench's sweep deck at ss, group at +0.40 UI: dn rose at 53.876 ns, up at 54.078 ns, the internal
  reset (rsi) only 114 ps after up, while ca_d's trip came at 54.162 ns, 286 ps after dn. Both ran: the pair's
  reset took up and dn down, and the doublet latch, set from the trip alone, then drove up for another 319 ps,
  so the pair pumped UP. Fix: the doublet's set takes the partner's complement, sd = NAND3(tra_d, qbu, upb) and
  su = NAND3(tra_u, qbd, dnb): a trip with the partner already up starts no doublet. Measured with that alone:
  zero 5.4 / 12.7 / -5.1 ps, sign range 0.405 / 0.354 / 0.498 UI, monotonic range 0.348 / 0.304 / 0.351 UI,
  L 0.658 / 0.770 / 0.586 UI, orphan net charge 7.3 / 16.3 / 10.3 % (tt / ss / ff), but a wrong sign still at
  +0.40 UI at tt and from +0.35 UI at ss. Probed again at ss: upb fell 102 ps after up, and ca_d, restored
  through the 1u PMOS only while upb was low, reached 0.62 V by the reset's end, so tra_d stayed high until
  52.624 ns; upb rose again at 52.291 ns and the late doublet ran anyway. Tried next, a restore of ca and a clear
  of the trip from the internal reset (rn, rsi): the extra gates on rn lengthened the reset from 131 to 167 ps at
  tt, and every pair carried about +1.9 fC more UP (zero 61.8 / 45.0 / -11.3 ps, sign range 0.043 / 0.040 /
  0.456 UI, orphans 27.7 / 23.5 / 13.3 %); dropped. Then the restore devices Xtup2 and Xtdp2 at 3u, with the
  MIMs at 2.8u to keep the ramp's capacitance: zero -16.3 / 0.8 / -7.6 ps, sign range 0.495 / 0.398 / 0.498 UI,
  monotonic range 0.348 / 0.247 / 0.351 UI, L 0.652 / 0.766 / 0.583 UI, orphan net charge 5.2 / 16.3 / 11.9 %,
  edge to pump 66.9 / 93.7 / 48.7 ps. In the lane: 0 errors in 272 / 272 / 264 bits at tt / ss / ff, excursion
  0.301 / 0.258 / 0.235 UI, sampling offset -61.9 / +58.1 / -79.0 ps, qualified edges 33 / 33, 34 / 32, 32 / 32;
  ``pdcurve`` zero -64.8 / +69.2 / -65.2 ps, wrong sign 0 / 0.159 / 0.035 UI. Probed in its sweep at ss (group
  at -0.40 UI): up rose at 13.680 ns, dn 196 ps later, and ca_u's trip (251 ps after up) cut up through Xfta
  117 ps after dn rose, before the internal reset, which needs both outputs high, had fired; dn then ran on
  alone for 650 ps to its own trip and doublet, and the pair netted about zero (-0.35 fC). The same at -0.50 UI,
  where a 55 ps reset pulse did not flip dn's latch. It lost ``pfd_monotonic_range`` at ss (met before) and
  ``lane_counts`` at ss, so the doublet gates stand alone (1u restore, 3u MIMs): in the lane 0 errors in 304 /
  280 / 296 bits at tt / ss / ff, excursion 0.313 / 0.237 / 0.266 UI, sampling offset -68.4 / +34.9 /
  -84.7 ps, qualified edges 40 / 40, 38 / 37, 39 / 39; ``pdcurve`` zero -65.4 / +46.2 / -100.2 ps, wrong
  sign 0 / 0.178 / 0 UI, qualified edges near the zero within 0 / 2 / 0. The direct cut must also wait for the
  partner's absence (a stack gated from dnb and upb, whose lag behind dn and up, about 100 ps at ss, then has to
  shrink with it), and the late doublet must go. Tried once: the direct cut through a second 4u NMOS gated from
  dnb (upb on the dn side): zero -26.9 / -26.5 / -14.8 ps, sign range 0.047 / 0.047 / 0.351 UI, monotonic range
  0.201 / 0.153 / 0.305 UI, L 0.681 / 0.786 / 0.612 UI, orphans 16.0 / 22.9 / 10.3 % (``pfd`` bench, working tree
  of 2026-12-22): the 4u gate on upb and dnb, which also switch the pump, moved every pair's charge; dropped. The
  cut must take a copy of the partner's state that the pump does not see.
- **The pump's switching, rebuilt and not kept.** Probed in scratch decks (the PFD and the pump driven by ideal
  edges, and the ``pfd`` bench's deck with the pump's nets saved): the steering gates sat on up, a latch node that
  rises to 1.02-1.1 V only over about 80 ps, and on upb, 60-90 ps later, so both transmission gates of a side
  were nearly off for that long; ps and nd (33 fF each, 4.2 and 2.2 kohm through a gate, 140 and 75 ps) jumped
  50-140 mV at each switching and never settled inside a pulse; the one-stage dump follower sat +2 / -2 / +6 mV
  off vctrl at VDD/2 (tt / ss / ff) and +36 to -65 mV over 0.3-0.9 V, each mV worth about 2.6 ps of zero. Tried
  in scratch decks and dropped: buffered true and complement, a TG against an inverter (zero -19 to -56 ps); cross-
  coupled inverters on the two gates (60-80 ps edges, zero -29 ps at ss); a one-stage skew either way (-22 ps at
  ss, +18 ps at ff); wider UP switches (no change); a longer-channel follower; a two-stage follower at twice the
  tail's current density (-6 / -12 / -4 mV), which rang uncompensated. Built: each side's gates from a chain of its
  own, tapped one stage apart, a NOR (source) or NAND (sink) of the taps widening one gate of the pair around the
  other (make before break through the node's strong device), a two-stage dump buffer ratioed to the mirror
  (within 0.3 mV at VDD/2, 3.3 mV over 0.3-0.9 V) with 0.5 pF Miller compensation, the chains fed from upb and
  dnb, and the PFD's upb and dnb inverters at 2u N / 1.5u P. On the PFD before the doublet gates (4u stacks) the
  ``pfd`` bench gave zero 0.09 / 0.64 / -1.46 ps, sign range 0.453 / 0.497 / 0.451 UI, monotonic range 0.399 /
  0.452 / 0.399 UI, L 0.632 / 0.735 / 0.565 UI, edge to pump 63.5 / 89.4 / 46.1 ps, latency match 1.29 / 0.50 /
  0.25 ps, orphans 16.4 / 17.6 / 18.3 % (an orphan now nets Icp times the doublet's shortfall: at 50 % the doublet
  is 10-36 ps shorter than the lone pulse and rises in about 80 ps at ss against 48 ps for a set), while the
  pump's switching came 130-270 ps (tt) after the PFD's edge. But the charge still turned to a pair's wrong sign
  beyond 0.45 UI at every corner (the race above), and in the lane's ``pdcurve`` the zero sat at -66.9 / +69.4 /
  -119.2 ps with wrong sign over 0 / 0.259 / 0.129 UI, against -64.8 / +69.2 / -65.2 ps and 0 / 0.159 / 0.035
  UI with the old pump and the doublet gates. With the doublet gates added to it, the new pump's zero went to
  +81.0 ps at tt (NAND3 alone: orphans 44.3 / 33.6 / 20.4 %) and +86.2 ps (NAND3 and the 3u restore: orphans
  44.5 / 34.1 %, ff not run): its chains take upb and dnb, which the doublet gates now load. The old pump stays;
  the rebuilt one is a starting point for the pump's own work, with the gates' load on upb and dnb in its bench.
- **8u force stacks in the lane.** With the 8u stacks (before the race was found) the lane held 0 errors in 280
  bits at ss, but its phase swung between -0.34 and +0.40 UI at about 11 MHz (excursion 0.40 UI); at tt 0 errors
  in 264 (excursion 0.236 UI, sampling offset -70 ps); at ff the main run's operating point failed and its
  transient operating point had not finished when the bench's 45-minute limit ended it, and at tt the first
  operating-point arrangement failed after 13 minutes. The 4u stacks stay.
- **The lane's operating point failed at ss and ff.** With the PFD's limit latches, ``PFD_CLEARED`` named up and
  dn as nodes inside the PFD, where they are ports, so ngspice ignored them; the lane's and ``pdcurve``'s plain
  operating points failed every gmin and source step at ss and ff (18 minutes each, 2026-12-22). With the lane's
  up, dn, upb and dnb nets and every latch and timer node of the PFD set, the same decks converged in 44 s (ss)
  and 35 s (ff) without stepping.

Pull-in
-------

The ``lane`` bench starts the transmitter 0.25 UI off the model's eye centre (late at tt and ff, early at ss)
and prints the sampling phase against the CTLE eye's centre at every byte (4 ns). Closed loop, the working-tree
runs of 2026-12-22 with the doublet gates (extracted ring stage, other blocks schematic), every fourth byte:

======  ========================================================================  =========
corner  phase at bytes 0, 4, 8, ... 44 (UI)                                       pull-in
======  ========================================================================  =========
tt      -0.350 -0.288 -0.146 +0.079 -0.219 -0.305 -0.152 +0.014 -0.137 -0.207     27.3 ns
        -0.200 -0.064
ss      +0.153 +0.201 +0.130 +0.070 -0.014 +0.072 +0.233 +0.177 +0.076 +0.012     36.3 ns
        -0.078 +0.085
ff      -0.345 -0.285 -0.191 -0.060 -0.175 -0.258 -0.170 -0.124 -0.199 -0.179     29.7 ns
        -0.189 -0.199
======  ========================================================================  =========

The pull-in is the time from the pump's start (10 ns) to the first sampling instant within 0.1 UI of the eye
centre. At tt the loop overshoots once (+0.08 UI at byte 12) and then rings about its lock point (-68 ps,
-0.14 UI) with the pattern; at ff it settles about -0.17 UI, at ss about +0.07 UI. The lock points' offsets
are ``pd_zero``'s (Open rows).

Open loop: ``make lane-open`` runs the same lane at tt with ``cp_en`` low (a run of the working tree of
2026-12-22 with the 4u force stacks, before the doublet gates; the pump is off, so the PFD only loads its nets).
The phase runs from -0.35 UI to +1.82 UI over 41 bytes, the ring at 248.25 MHz as vctrl leaks from 0.6117 to
0.5904 V, and 50 of 312 bits are wrong: without the pump the phase drifts 2.2 UI in 164 ns, while closed it
holds within 0.32 UI of the eye centre over the compared bits at every corner.

Model
-----

The model is built at each corner from that corner's own block runs inside the ``model`` bench (and again in the
``lane`` bench). The figures below are from scratch runs of those block runs on the working tree before the
model was committed (schematic, no mismatch unless named); the clean-clone figures are in the README.

- **The pattern's midpoint came out 5.6 mV off.** The first model took the midpoint of a balanced pattern as the
  all-zeros level plus the sum of the pulse's cursors. With the record cut 10 ns after the peak, the
  skin-effect tail still carried 0.4 mV a UI, so the sum fell short: -1.4 mV with a 20 ns record and -5.6 mV with
  15 ns (tt, code 2), on a circuit that is symmetric. Fix: the midpoint comes from an operating point with the
  transmitter at all ones (+287.1 mV at every code at tt, the all-zeros level's mirror), and the tail is
  continued UI by UI at its own decay so that the ISI it holds stays in the eye.
- **The short PFD run without its calibration left one side of the curve out.** Run at the pfd bench's first
  guess of D1's slot, D2 landed on one side of D1 for every offset at ss and beyond half a UI at ff, so the
  charge curve had no zero. Fix: three pairs first, as the pfd bench calibrates, then the seven offsets.
- **PRBS-7 has no qualified edge in gap class 6.** The delay bench's class table raised for the empty class.
  Fix: the model's delay run keeps the classes that PRBS-7 has (3, 4, 5 and 7 and longer).
- **A 60 mV supply step slipped the loop at ss.** With the first loop values (R 12 kohm, C1 8 pF, C2 0.8 pF,
  natural frequency 4.1-5.0 MHz) the model's step run moved the phase 0.35 UI at tt and 0.38 UI at ff, and at ss
  the downward step carried it past +0.45 UI, where the measured curve turns UP, and the loop slipped. Pushing is
  -20 to -41 MHz/V (0.5-1.0 % a 60 mV step). A scan of C1 1-2 pF, C2 10-35 % of C1 and R 16-32 kohm found no
  value with both a step of at most 0.15 UI and pattern jitter of at most 3 ps rms. Fix: R 24 kohm, C1 1 pF,
  C2 0.1 pF (natural frequency 11.7-14.0 MHz, damping 0.88-1.06): step 0.132 / 0.116 / 0.114 UI at tt / ss / ff.
  The pattern jitter is 3.6 / 8.3 / 2.7 ps rms (open against the 3 ps design target at tt and ss; the D2 path's
  gap classes spread 14 ps at tt and 33 ps at ss in the same block runs; which term sets the jitter was not
  separated). ``analog/lpf.spice`` follows
  these values, and a unit test holds its geometry to them.
- **A held loop keeps its bits for under a microsecond.** With the pump held off (the logic's hold for data with
  no qualified edge), the pump's off-state leakage of 0.65 pA at tt and 461 pA at ss (125 C) drifts vctrl on
  1.1 pF. After lock at +300 ppm, sustained 1010 used up the 1e-12 margin in 0.76 / 0.30 / 0.56 us at tt / ss
  / ff. The smaller C1 trades this for the supply step.
- **Faults that did not move the BER.** For the planted circuit fault, candidates were run through the model at
  tt, ss and ff: the CTLE's b1 boost capacitors at a tenth of their area (margin 0.19 / 0.18 / 0.087 UI), one
  CTLE load resistor 20 % long (0.25 / 0.24 / 0.15 UI), and D2's wire load in the re-serialiser at ten times
  (lock point +170 ps at tt and +217 ps at ff) left the estimated BER below 1e-30. The t_wd trim at L = 4.1 um
  stopped D1 in the short PFD run, a crash rather than a catch, and with D2's load at ten times the ss curve
  came out with its sign swapped. The BER at +-300 ppm is set by where the samplers sit against an eye that is
  wide at 1e-12 (0.82-0.84 UI), so only a fault that moves a sampler past the eye's edge or its threshold past
  the eye's height fails it. The fault kept is the sampler's input pair with one side at a tenth of its width:
  the model's sampler run reads -367 mV at tt and -337 mV at ff.
- **The lane with the model's loop values.** In the clean-clone run at commit 63a843b the lane at tt still
  compared 304 bits with no error, its phase at -0.23 to -0.22 UI (-0.07 to -0.18 UI with the 4 MHz loop) and
  its sampling offset at -70 ps against the model's -60 ps. At ss and ff the loop still runs away on the surplus
  D2 edges (``prbs_corners``), now to -19.5 and -23.7 UI over the run instead of -3.1 and -2.7 UI, with vctrl
  ending at 0.80 and 0.75 V from 0.59 and 0.64 V; the errors rose from 56 and 69 to 134 and 135 of 328. How the
  faster loop shortens the runaway was not probed.
- **The model bench is over its CPU budget (open).** Its block runs take 7.4-7.9 min a corner in the clean-clone
  CI (ring 170-190 s, PFD 99-104 s, delay 72-75 s) against the 6 CPU-minutes planned; the ring's band search and
  the PFD's two runs are most of it.

Logic
-----

The logic was written against the ``logic`` bench: ``rx_logic`` in Icarus, driven by cocotb, with the ring,
pump, filter, reference PFD, data detector, recovered bits and signal detect of ``model/plant.py`` stepped one
ring sample at a time. Each fault below was found by a case of that bench and is fixed in the RTL.

- **Lock dropped every 4.1 us.** ``power_on_ff`` ended unlocked and the trace showed data lock falling for one
  1 us window in every four, at every corner. Cause: the two-window sum cast the counter difference to 11 bits
  before subtracting, so whenever the 10-bit Gray counter wrapped inside a window (every 1024 counts, 4.1 us)
  the sum read 1024 too high. Fix: the difference is taken at the counters' own width, then widened.
- **REF lock without a reference.** In ``no_reference`` the lane handed over to DATA at 9.9 us and locked. Cause:
  REF lock compares ``clk_byte`` with ``clk_core``, and the free-running ring at the band found already read
  500 +- 1 counts with the pump idle. Fix: REF lock needs ``ref_lost`` low as well, and the pump is off in REF
  while the reference is missing.
- **A 100 ns dropout went to REF.** The signal detect's qualification took 64 strobes (256 ns) to return after
  the dropout (with the fix, ``los`` cleared 284 ns after the line came back at 16.1 us), so loss of signal
  outlasted the 256 ns hold and the lane fell back to REF although the line was back after 100 ns. Fix: a separate ``quiet`` flag (8 strobes without a hit, cleared by two hits) drives HOLD;
  the 64-strobe qualification only gates the handover and data lock.
- **A line seen after REF lock at 0 ppm was never qualified.** The plant's signal detect had scored a hit on
  every strobe whatever its phase; it now decides on the level of the pulse response at the strobe's phase
  against the thresholds (``model.plant.SignalDetect``; the logic bench types a single-pole front end whose miss
  fraction against phase matches the tt pulse's within 0.024, 3 strobes of 127, at every phase in 1/32 UI steps). With the line seen from 12 us and the bits' centres
  half a UI off the reference's grid, REF held the strobe on the data's crossings: at 0 ppm the lane stayed in REF
  to the end of the 26 us run, and at +10 ppm it handed over 3.8 us after the signal (working-tree runs of
  2026-12-24; the -10 ppm case came with the fix). On transistors (``sigdet`` bench, decisions placed on the crossings with the delay that its sweep
  run measures) 31 of 70 strobes miss at tt, ss and ff and the longest run of hits is 5, while ``present`` asked
  64 in a row. With the line seen from power-on the model had not shown it: ``present`` rose during the band
  search, and the handover came at 9.92 us at all eight strobe phases. Fix: ``present`` on 16 hits within a window
  of 64 strobes; the fewest hits in any 64 on the crossings is 34. The three cases now lock 2.6 us after the
  signal, and the planted fault ``present_on_a_run`` (a miss restarts the count) fails them.
- **Power-on at eight strobe phases: two leave the model unlocked.** ``lock_time`` is now the worst of eight
  power-on runs whose bits sit an eighth of a UI apart against the reference's grid, so that REF hands over at
  eight sampling phases. In the clean-clone run at c0ba944 all eight lock in 12.4 us at tt. At ss the handover
  3/8 UI before the eye centre, and at ff 5/8 UI before it, left the phase there to the end of the run (read from
  the runs' 32 ns records): 0.571 / 0.543 UI from the model's lock point (+0.196 / -0.168 UI), where the model's
  detector gives no charge, since it holds the charge at zero past half a UI of offset for a per-UI clear that the
  rebuilt PFD no longer has; no bit was lost and the logic called data lock on its counts. At ss the handover
  1/8 UI before the centre ran the loop away (vctrl to 0.98 V, the ring to 286 MHz) and the lane locked at 19.5
  us after two returns to REF, as design review R49 records. Fix, with the model's detector as built (R27, next
  note): the PFD block run now adds pairs at 0.6 and 0.7 UI on either side and a lone D1 edge, the model holds
  its curve to a UI, and an edge outside the one-shot's arm window gives the lone D1 edge's charge. All eight
  phases then lock in 12.416 us at tt, ss and ff, with no return to REF (``model`` bench, clean-clone run at
  a36be7c, ring stage extracted, other blocks schematic). The measured curve turns past 0.6 UI on both sides at
  every corner, and at ss already past +0.35 UI (+3.97 fC at +202 ps, +4.38 fC at +302 ps, +10.31 fC at +351 ps,
  -4.82 fC at -348 ps): at +351 ps D1's DN pulse ends at the orphan limit and D2's UP pulse then runs alone
  (records of a scratch block run on the lane's ss band and vctrl). A lone D1 edge nets +0.59 / +1.13 / -0.16 fC
  at tt / ss / ff.
- **The model's lock point sat 72 ps from the lane's at ss (R27).** Its lock point was +97.9 ps at ss against the
  ``pdcurve`` zero of +25.7 ps (-28.1 against -58.5 ps at tt, -84.3 against -84.5 ps at ff; clean-clone run at
  eeff625). Read from that run's lane records, edge by edge: D2 - D1 at the PFD's inputs plus the sampling phase
  is 72-85 ps at ss for gap classes 3-5 where the model's class terms are 93-109 ps, and 19 ps below them at tt.
  From its window clock (the lane's C(n+2) at VDD/2) D1 reaches the PFD 1235.1 ps later at ss; less the pdmux's
  172.3 ps, D1 falls 1062.8 ps after the clock (718.0 / 506.1 ps at tt / ff) against 1027.2 ps in the PFD
  block run (691.9 / 490.9 ps), whose clocks are ideal edges through an inverter pair while the lane's converters
  rise in 114 / 172 / 82 ps. D2 came 7 / 14.5 / 14.5 ps later in the lane than the delay and PFD runs give.
  Fix: a D1 block run on the ring's own clocks (the ring deck with its samplers and the whole re-serialiser on the
  clocks, its bits held) gives 715.7 / 1060.0 / 504.4 ps, and the model's class terms take the difference from the
  PFD run's. The model's lock point is then -51.8 / +65.7 / -97.8 ps against the zero's -58.5 / +25.7 / -84.5
  ps, 6.7 / 40.0 / 13.3 ps apart (``pdcurve`` bench, which now builds the model's detector at its own band and
  vctrl, clean-clone run at a36be7c, ring stage extracted, other blocks schematic; row ``model_lock_point``, at
  most 50 ps). The model's phase at every byte now follows the lane's within 0.052 / 0.072 / 0.061 UI rms
  (0.072 / 0.100 / 0.047 before; ``model_phase_agreement``, open). The D2 side's 7-15 ps is not in the model.
- **The count left no setup slack.** Routed with the counters fed straight from ``hit_p`` and ``hit_n``, which the
  constraints bring 1.78 ns into the 2.5 ns byte clock, the worst path at the slow library met with 0.000 ns
  (``flow`` bench, working tree of 2026-12-24). Fix: one flop takes the strobe's hit before the counters, a byte
  clock of latency; the slack is 0.237 ns (0.190 ns before the count).
- **Data lock on alternating data.** With 1010 from the handover at +300 ppm, data lock rose at 14.43 us. The
  bench's trace (32 ns records) showed ``no_edge`` high through the window until 14.34 us; at 14.37 us the held
  phase passed 0.4 UI, the edge of the eye the plant takes, the plant returned random bits (61 lost in the
  record), ``no_edge`` fell, and the window ending at 14.43 us passed the lock test with edges seen. Fix: a 128-bit
  stretch without a qualified edge anywhere in either window bars data lock, not only at the window's end.
- **Bench: a run that never ended.** Two runs sat at full CPU for ten minutes. Cause: the harness compared the
  run's end in float seconds with simulation time in whole picoseconds, and when the two rounded apart it
  asked for a zero-length wait forever. Fix: the end is compared in whole picoseconds.

- **The lane's operating point failed.** Once the lane took its band from the logic, the clean-clone run at
  56267ae found the ff lane's operating point failing gmin and source stepping and then ngspice's transient
  operating point (the run passed 37 CPU-minutes against its usual 13), and the ff ``pdcurve`` run ended with
  "timestep too small" at the pad's ESD diode. Its ring snapshot now came from one run after the ring's start-up
  run instead of after the calibration's search, so the snapshot was made to follow runs at VDD/2 and
  VDD/2 + 0.1 V first, as before. In the next clean-clone run (f235c17) the ff lane failed the same way after
  13 minutes and the tt ``pdcurve`` run's operating point failed both gmin steppings: the snapshot's history was
  not the cause, and 4 of the two runs' 12 lane and ``pdcurve`` runs had failed. The failing decks' operating
  points were then run alone (tstop 2.3 ns). A deck without its ``.ic`` converged in 28 s. With a ``.nodeset``
  of every node that the ``.ic`` leaves free, taken from that plain operating point, the three decks tried (the
  second run's ff lane and tt ``pdcurve``, and an ff lane deck rebuilt from a snapshot one run after start-up,
  whose operating point had failed alone as well) converged in the first gmin stepping; gmin raised from 1e-11
  to 1e-10 had rescued three of four decks but not the rebuilt one. Fix: the lane and ``pdcurve`` benches
  run the deck's plain operating point first (about 30 s) and start the real run from it, and the snapshot run
  follows the start-up run directly again. In the clean-clone run at 2dd334f all six runs converged in the first
  gmin stepping. Why the snapshot's state upsets the front end's Newton steps was not separated.

Three faults were found by reading the RTL against the design review's sequences (R41-R43) and each now has a
case. Each case was also run on a copy of the RTL without its fix, where it failed as shown (working-tree runs
of 2026-12-24).

- **REF took a window of DATA and HOLD as its own lock (R41).** A window whose end fell on the edge where HOLD
  entered REF raised ``done`` in the cycle that carried the restart, and REF judged it. The case
  ``dropout_hold_ends_at_window_phases`` reads the frequency counter's phase, measures on its first dropout the
  cycles from the dropout to REF, and starts six more so that HOLD ends on the window's last cycle, one and two
  cycles either side of it, and mid-window. Without the fix REF at 19.356 us, on the window's last cycle, handed
  over after 376 ns. Fix: a ``done`` that arrives with the restart is dropped. SEARCH had the same shape after
  its settling time (read in the RTL, no case aims at it).
- **A stopped ring read as a live lane (R42).** With ``clk_byte`` stopped at 16 us in DATA, STATUS read 1 us
  later showed LOS clear and PRBS sync set, since those flops run on the stopped clock. Fix: ``clk_core`` watches a
  divided ``clk_byte`` (``rtl/clock_activity.sv``, which also watches the reference) and qualifies the recovered
  side's status, with STATUS bit 15 for the stopped clock (case ``ring_stops_in_data``).
- **The band override did nothing while running (R43).** Written at 16 us while locked, the lane stayed in DATA at
  its own band; it only turned a later REF time-out into FAIL. Fix: setting the override, or changing its band
  while set, enters REF at the written band from any state after BIAS, FAIL included (cases
  ``band_override_while_locked``, ``band_override_out_of_reach_then_back``).

The transistor lane's own bytes now drive the logic as well (design review R9). The ``lane`` bench takes
``clk_byte`` and rx0-rx7 at their VDD/2 crossings and replays them into ``rx_logic`` in Icarus after its reset.
On a working-tree lane run at tt the PRBS-7 checker came into sync at word 7 of 22 and counted no error after it,
and rxbyte changed at least 1.778 ns before and 2.101 ns after each ``clk_byte`` rise (1.838 and 2.079 ns at ff,
whose waves were replayed offline). The replay checks the word path and the checker on transistor bytes; the
setup and hold of the routed logic stay the ``flow`` bench's.

The ring held 0.5 % off (``ring_held_plus_0p5pct``, ``ring_held_minus_0p5pct``) never locks, as design review
R31 requires: each window reads 251 or 252 (or 248 or 249), so the two-window sum is at least two counts off.
The planted fault ``lock_single_window`` judges lock on one window within a count, and both cases then lock.

Layout
------

``ring_stage`` is drawn by ``layout/ring_stage.py`` (gdstk, devices from the kit's rules, no PCell) and judged
by ``signoff/ring_stage.toml``: the kit's KLayout DRC deck, Magic's extraction and netgen's match. Figures below
are from runs of that configuration while drawing (2026-12-21, on the tree of commit ec79eb7 before it was committed).

- **DRC, first run: four rules.** pSD.b: the two diode loads' pSD, each 0.18 um round its Activ, left a 0.14 um
  notch between them at the cell's centre; one pSD now covers both. CntB.a1 and CntB.b2: the guard ring's four
  sides each had a full row of contacts, which overlapped at the corners into contact bars too short and too near
  the next contact; the sides' contacts now stop 0.2 um inside the rows'. M2.c1: the tail's last drain via sat
  0.045 um outside the t plate's Metal2; the plate now runs 0.1 um past the tail's Activ. The second run had none.
- **LVS** matched on the first run: 41 devices (9 after parallel fingers merge) and 8 ports.
- **Extraction cost.** Magic writes every gate finger as its own instance: 39 MOS instances a stage where the
  schematic has 7 with ``m``. A ring deck (ring, replica bias, converters, buffers, 5.5 ns at band 17, tt) took
  8.95 s of user time on the schematic and 11.29 s on the extracted stage, 26 % more, and the lane carries eleven
  stages and a load stage. Fix: ``layout/merge_fingers.py`` writes each device's fingers back as one ``m = N``
  instance with the per-finger mean of the junctions on each net, and the configurations sign off on that
  netlist (``extracted``); the kit's model scales current, charge and mismatch with ``m``. ``signoff extract``
  with the ``extracted`` key set writes the project's netlist, not Magic's, so ``make layout`` runs it with
  ``-D merged=`` into ``build/magic``.
- **The extracted stage is slower.** On the ring deck at vctrl = VDD/2 the extracted stage (all fingers) ran
  247.39 / 249.54 / 245.02 MHz at bands 17 / 26 / 9 (tt / ss / ff) against 249.56 / 251.46 / 246.75 MHz on the
  schematic, 0.7-0.9 % slower. The extracted netlist adds about 6 fF of wiring to each output node, and its
  shared diffusions carry less junction area than the kit computes for separate devices; how much each of the
  two moves the frequency was not separated. With the parent's wire estimate from the drawn
  pitch (5 fF to 6.4 fF a node, ``analog/ring.spice``) and the merged netlist the ring runs 242.26 / 244.46 /
  246.33 MHz at bands 17 / 26 / 10, 2.9 % slower at tt, and the logic now finds bands 18 / 27 / 11 (model bench,
  one run a corner). The MIM stays at 4.35 um: band 31 still reaches past 250 MHz at ss.
- **The pdcurve bench's operating point failed on the extracted stage.** In the clean-clone run at ec79eb7 the
  ``pdcurve`` deck's plain operating point (the deck without its ``.ic``, vctrl held at 0.628 V at tt) failed
  dynamic gmin, true gmin and source stepping and then the transient operating point at tt and ff, after 15
  minutes each, so the bench gave no curve at any corner (ss had no zero, as before). The ``lane`` decks of the
  same run, the same circuit with the loop closed instead of vctrl held, converged at all three corners. Fix:
  the plain operating point leaves the hold out (it is the lane's own) and the node set leaves vctrl out; the
  real run with the hold, the ring's ``.ic`` and that node set converged in the first dynamic gmin stepping at tt
  and ff (``signoff sim`` runs on the tree after ec79eb7, and the clean-clone runs at e0bb503 and 47ca3b7: -82.7 ps at tt,
  -106.4 ps at ff, 9.5-11.0 minutes a run). Why the held vctrl stops the stepping was not
  separated.
- **Rows on the extracted stage** (clean-clone runs at ec79eb7, e0bb503 and 47ca3b7, equal figures, other blocks schematic): pushing 0.82 / 0.51 /
  0.95 % at tt / ss / ff, now within the specification's 1 % at every corner (schematic 0.87 / 0.56 / 1.02 %,
  run at f985321; the extracted stage also moved the ``push`` bench's band to 18 / 27 / 10, and which of the
  two lowered the figure was not separated); worst spacing error of ten mismatch samples 38.1 / 40.8 / 39.6 ps (schematic 38.6 /
  46.5 / 38.7 ps, still over 35 ps); input delay 741 / 733 / 742 ps; the lane at tt 0 errors in 272 bits, at
  ss 107 in 280 and at ff 118 in 280 (schematic 62 and 113), with the phase running away as before.

Logic flow
----------

The logic runs through the kit's stock OpenROAD flow (``flow/``, ``benches/flow.py``) with the slow and fast
libraries in one session, as the flow repairs, and is then timed one library a session. Figures are from flow runs
in /tmp on the working tree at 5762588 (2026-12-21, one thread), unless the ``flow`` bench is named.

- **The clock buffer could not be kept.** With ``set_dont_touch`` on the buffer that carries ``clk_word``,
  timing-driven global placement stopped (RSZ-3006), because the divider register also drove the 24 byte-pairing
  enables and the buffer's input could not be buffered past. Without the dont_touch the same step crashed in
  OpenSTA (an assertion in RequiredCmp); that crash was not traced. Fix: the divider drives the buffer alone,
  and the buffer keeps its dont_touch.
- **PRBS error count late.** At the floorplan (slow library, ideal clocks) the path from the mode synchroniser
  through the prediction, the mismatch count and the saturating sum to ``errors`` took 5.29 ns against 5 ns
  (-0.53 ns). Fix: predicted and received mismatches are formed apart and chosen by sync afterwards, and each
  word's count is registered and added one word later, so the count trails the data by a word. The logic bench
  still passes (19 cases).
- **Hold and removal from clk_byte to clk_word that the flow could not repair.** After the tree the flow left
  -0.36 ns of hold from the byte pairing (on clk_byte) to rx_data and -0.61 ns of removal at clk_word's reset
  synchroniser (RSZ-0064). Cause: clk_word's edges trail clk_byte's by the divider and its buffer, and in the
  two-library session the fast corner's checks took the slow library's delays up to the divider (1.20 ns at the
  buffer's output, against 0.42 ns with the fast library alone). Timed one library a session, that layout met
  every check (hold 0.099 ns at fast). Fix: every gearbox register runs on clk_word (the pair on its falling
  edge), so only the input ports and the reset cross; clk_word's reset synchroniser has a 2.5 ns bound and no
  hold check, since its second stage times the release. The tree's repair then ended clean in its own view.
- **Clock root over Liberty's fanout.** At 100 um between tree buffers the root buffer of clk_byte (in another
  run, clk_word) drove 16 buffers against a limit of 8. Fix: 50 um; no slew, capacitance or fanout violation is
  left at either library.
- **Routing took most of the CPU.** Detailed routing took 671 s of a 901 s flow: 664 violations after its first
  pass, mostly Metal2 spacing and shorts beside the pins. Utilisation 35 % with Metal2's capacity cut by 45 %
  gave 617 violations and 602 s. Fix: one site of padding each side of every cell (the tree's buffer distance
  changed in the same run): pin access 35 s instead of 91, 571 violations after the first pass, detailed
  routing 388 s, the whole flow 557 s. The ``flow`` bench with two threads took 9.6-10.7 CPU-minutes in three
  ``signoff sim`` runs on the working tree.
- The flow's parasitics come from the platform's one RCX rule set, so the slow library is not timed with
  maximum RC nor the fast one with minimum RC.

Supply ripple
-------------

``make ripple`` (``benches/ripple.py``, ``doc/ripple.rst``) sweeps supply ripple on the model at each corner and
runs the transistor lane at tt with 30 mVpp at 10 MHz, at 100 MHz and with none (runs of 2026-12-21 at
53fd1cc, extracted ring stage, other blocks schematic).

- **The model underestimates the lane's response to supply ripple (open).** With 30 mVpp at tt the transistor
  lane's phase change due to the ripple (the run with ripple less the run without, instant by instant) spans
  199 ps at 10 MHz and 72 ps at 100 MHz; the model, run over the same 147 ns, gives 41 ps and 12 ps. Split into
  the ripple's sine and cosine terms: at 100 MHz the ring-pushing (cosine) term agrees (-2.8 against -3.7 ps),
  and the excess is a -16.4 ps sine term, about -1.1 ps/mV, a delay between the ring and the sampling clocks
  that follows the supply and that the model leaves out (the converters and clock buffers were not measured
  apart). At 10 MHz both terms are 3 to 17 times larger, and the loop filter's ripple-driven swing is about
  +-35 mV against about +-3 mV in the model (read once from the run's waves); that cause is not found. Not done:
  block runs of the clock path's delay, and of the pump, filter and D2 path, against the supply, fed into the
  model. Until then the model's margins under ripple are optimistic.
- **The lane's pattern wander is not ripple.** Without ripple the tt lane's sampling phase still swings from
  -136 to 0 ps with the PRBS-7 period (63.5 ns), 0.273 UI from the eye centre at its farthest, so
  ``lane_phase`` (0.29 UI at 40 MHz) fails without ripple too. The model's settled pattern wobble at tt is about
  13 ps peak to peak.
- **A short window missed the worst excursion.** A window of 8 PRBS-7 periods read a 47 MHz peak of 19 ps where
  128 periods read 27 ps, on a test detector. The sweep reads at least 128 periods and 3 ripple periods after
  4000 UI of settling.

Reference loop
--------------

``make ref-lock`` (``benches/ref_lock.py``, ``doc/ref_lock.rst``) runs the reference loop alone on transistors at
tt beside the model's REF loop (run of 2026-12-21 at 53fd1cc, extracted ring stage, other blocks schematic).

- **The reference loop rings (open).** From vctrl 0.5 % slow and the C0 copy 108 ps late the phase swings +132,
  -73, +49, -28, +20 and -11 ps, about 36 ns apart, and the loop locks (phase within 200 ps, frequency over four
  periods within 0.1 %) in 185 ns; the model's REF loop locks in 45 ns from the same start. The PFD and pump
  pulse once an edge each, and UP's width less DN's follows the phase within 1.5 ps. The ring's frequency fits
  best to vctrl one reference period earlier (125 against 187 MHz/V static). In a ring run with vctrl stepped
  6.5 mV, vbn peaked 8 ns after the step and rang at 83 MHz. Probable cause: replica_bias's lag from vctrl to vbn
  and vbp inside the loop, which the model's ring does not carry; a pure 7 ns delay in a phase-domain sketch
  matched the extremes' sizes but not their spacing, so a delay alone is not the whole answer. Fix: not made
  (a faster vbn loop in replica_bias, and the measured lag in the model's ring). The data loop shares the path,
  so the model's data-loop figures are probably optimistic too.
- **Bench: the first reference-loop run was too short.** 200 ns, with the lock asked by 120 ns, ended while the
  transistor loop still rang. Fix: 360 ns, from the first run's trajectory.
- **Bench: a single-period 0.1 % bound met the ring's own spread.** Settled, single periods spread 0.038 % rms
  (0.084 % peak) at tt, so the single-period lock time read 241 ns where the ringing had passed 0.1 % by about
  185 ns. Fix: the lock reads the frequency over four periods and prints the single-period figure beside it. The
  cause of the spread was not measured.

Loop damping
------------

The lane's sampling phase rang at 64-72 ns on transistors while the continuous model claimed a damping of
0.88-1.06. We measured the ring's control response, put it and the D2 path's delay into the model's loop,
rebuilt the replica bias so that it stops being the largest delay, cut the ring's supply pushing, and set the
loop values on the sampled model. Figures here are from working-tree runs (extracted ring stage, other blocks
schematic); the clean-clone figures are in the README and the datasheet.

The model's loop is now updated once a qualified edge (``model/loop.py``). A charge lands the D2 path's delay
(CTLE crossing to the PFD, less the half UI to the sampling instant, 1.26-1.87 ns) plus the ring's response
delay after its edge, and the ring's frequency follows vctrl through two fitted poles. The phase margin is
computed on the same sampled loop with periodic edges at PRBS-7's density (0.126 a UI) and at one edge in 3 UI.
The ring's response comes from the training's Kvco run, which now steps vctrl from VDD/2 to VDD/2 + 0.1 V at 6 ns
and runs to 24 ns (``octet/control.py`` fits a delay and two poles to the clock edges' phase and reads vbn's and
vbp's settling averaged over one node interval).

- **The ring answered vctrl about 3 ns late and rang.** With the three-OTA replica bias (model bench, working
  tree at 2cd3cbd, 2026-12-22), the fit gave a delay of 3.00 / 2.21 / 2.97 ns and poles at 75.8 / 37.3 / 112 MHz
  with damping 0.18 / 0.05 / 0.13 at tt / ss / ff (residual 2.9 / 0.5 / 6.2 ps rms). vbn overshot its change
  by 166 / 16 / 34 % and had not settled 18 ns after the step. The frequency at tt rose from 247.8 MHz to a
  264.3 MHz peak 10 ns after the step and fell back to 256.3 MHz at 15 ns. On the sampled model with the loop
  values of the time (25 uA, 24 kohm, 1 pF, 0.1 pF) the phase margin was 27.6 / 31.3 / 30.9 degrees at PRBS-7's
  density and -22.7 / -171 / -3.3 degrees at one edge in 3 UI, where the continuous model's filter alone gave
  53.8-56.4 degrees. A margin near 30 degrees is a damping near 0.25, which is what ``make ref-lock`` and the
  lane had shown. The model's 60 mV supply step then slipped at tt and ss. Cause: the replica bias set vbn and
  vbp through three cascaded OTAs, each on 0.6-1.35 pF of decoupling. Fix: the fast replica bias below.
- **The stepped Kvco run read half the Kvco on the slow bias.** The run's last period came 18 ns after the step,
  before the ring had settled, so the training read 92.9 MHz/V at tt against 187.7 MHz/V static. The logic's
  plant then left vctrl at 0.6236 V, where the ring ran at 252.14 MHz, and the lane at tt did not pull in: its
  phase ran to -13.2 UI in 180 ns (model -3.4 UI). Fix: the fast replica bias settles within 1.5 ns, so the last
  period is the settled frequency; the ``bias_settle`` row guards it.
- **The fast replica bias.** A folded reference, a current-replica loop of gain 8 closing near 130 / 205 / 260
  MHz at ss / tt / ff, and a feed-forward copy of the V-to-I follower that puts the step's charge onto vbn ahead
  of the loop replace the three OTAs. With it (model bench, working tree of 2026-12-23, the 25 uA pump) the fit
  gives a delay of 0.27 / 0.48 / 0.25 ns and poles at 1050 / 791 / 1573 MHz with damping 0.81 / 1.00 / 0.99
  (tt / ss / ff), a lag of 0.52 / 0.88 / 0.45 ns; vbn and vbp settle within 0.84 / 1.52 / 1.14 ns with at most
  0.14 % overshoot; Kvco 170 / 128 / 220 MHz/V. The phase margin with the old loop values rose to 44.0 / 39.8 /
  46.3 degrees (dense 18.7 / 14.3 / 27.0). The lane at tt on it, with the old loop values, carried 312 bits with
  no error, pulled in within 26.1 ns, and its phase at every byte stayed within -0.13 to -0.02 UI after the
  pull-in, with the model's trace 0.054 UI rms from it; the swing over the compared bits was 0.248 UI (0.39 UI
  before) and the arm margin 0.272 UI (0.149 UI before).
- **The first fast bias pushed 1.03 % at ss.** The push bench at ss (band 28) gave +0.65 / -1.03 %, over the
  specification's 1 %. Cause (probed in the push decks): at ss and 125 C the ring's tail node averages 0.385 V
  while the current replica's tail sat 51-58 mV higher, since its input was held at VDD; at 1.08 V the ring's
  tail leaves saturation and its current falls while the replica's stays. Fix: the replica's drain held 15-40 mV
  below the swing reference, where the ring's conducting drain sits, and a 150 kohm rppd from the sum node that
  lets the tail rise with VDD as the swing reference does: 0.276 / 0.088 / 0.148 % at tt / ss / ff.
- **Pushing from the reference current.** The ring's reference ib_rb rose 1.5 % for +60 mV at tt (the
  constant-gm core's K device has its drain on VDD, l = 1 um), the swing reference and the band DAC followed it
  while the V-to-I's reference rose 2.7 times as much, so the tail rose 0.9 % against the swing's 1.2 % and the
  frequency fell: 0.83 / 0.51 / 0.95 % at tt / ss / ff. Three attempts failed: a cascode on the main core's K
  device moved the core's current 16-26 % (its Vds fell), which the CTLE, limiter and pump share; a separate ring
  core with a long cascode diode ran out of headroom at ss (-2.3 %); a stacked cascode with the diode narrower
  than the cascode put the cascode out of saturation at ss and 1.08 V (-4.9 to -6.3 %). Fix: a half-scale ring
  core with its K device cascoded from a diode four times wider than the cascode, 3.3 uA of the main core kept in
  ib_rb, and the Vgs loop's share as before (ib_rb 19.84-19.98 uA from -40 to 125 C at tt; the other outputs
  unchanged): 0.48 / 0.34 / 0.58 % on the old replica bias.
- **Loop values for 60 degrees failed in the lane (not kept).** ``benches/loop_values.py`` scans Icp, R, C1 and
  C1/C2 on the sampled model from the model bench's logs at the three corners (``doc/loop_values.rst``). On the
  first fast bias's logs no value with C1/C2 of 10 or 20 reached 60 degrees at every corner; Icp 15 uA, R 20 kohm,
  C1 3 pF and C2 75 fF (C1/C2 = 40) were built. In the clean-clone run at 63811fc the model gave 62.5 / 60.9 / 60.7
  degrees at PRBS-7's density and 58.2 / 42.7 / 62.3 at one edge in 3 UI, a 60 mV step of 0.124 / 0.041 / 0.060
  UI. On transistors the lane at ss made 10 errors in 368 bits: its lock point sat +103 ps from the eye centre
  (``pdcurve`` zero +67 ps), the arm's window kept only 0.007 UI before an edge and the qualified counts parted by
  6; and the PFD bench at ff lost its sign range (0.049 UI against 0.498) with orphans at 37.8 %, the smaller pump
  current against the same doublet timing. The lane keeps 25 uA, 24 kohm, 1 pF and 0.1 pF; the slower loop needs
  the lock point centred first (``pd_zero``), and the PFD's limit re-timed for the pump it drives.
- **The lane bench counted bits sent before the data arrived.** The clean-clone CI run at fd8f514 failed
  ``prbs_corners`` at ss with 5 errors in 360 bits (a working-tree lane run at ss gave the same). Read from that
  run's retimer outputs: all five were received bits 16-20, while the data's first bit came out at bit 21 (the lag
  found). At ss the phase at the pump's release was within 0.1 UI of the eye centre, so the compared bits began at
  the second clk_byte edge, before the first sent bit could reach the retimer, and ``compare_bits`` read PRBS-7
  cyclically there, against bits never sent. Fix: the lane compares no bit that came out before the data's
  arrival (``compare_bits(..., arrival=True)``, with a unit test of pre-arrival bits and of an error on the
  arrival's first bit); the same run then reads 0 errors in 355 bits. The first fast-bias runs at tt and ff, and
  every run before, began comparing after the pull-in, later than the arrival.
- **The delay bench gave no figure under the planted fault.** In the same CI run the fault ``filter_cap_side``
  (the replica chain's input filter at four times its capacitance) was not caught: at ss 8 of 28 qualified edges
  no longer reached D2, and the bench stopped on that before signoff could read ``input_delay`` (924.7 ps on the
  fault, against 725-775 ps). A missing D2 edge is a fault of the lane, not of the measurement, so it is now a
  row of its own (``d2_edges``, at most 0, 0 at every corner on the design) and the bench prints every figure.
- **The fast bias let supply ripple through.** In that run the phase at every byte swung from -0.08 to +0.32 UI
  at ss with the 25 ns period of the bench's 30 mVpp, 40 MHz supply ripple, the qualified counts parted by 4 and
  the arm margin fell to 0.070 UI. Measured on the held ring at ss (band 26, vctrl 0.5835 V, the ring deck's
  clock loads, the same ripple, ad-hoc decks of 2026-12-23): the c0 edge moved 43.9 ps in amplitude at 40 MHz on
  the fast bias against 16.8 ps on the three-OTA bias, vbn carrying 2.48 mVpp against 0.86. With vbn and vbp from
  ideal sources the ring's edge moves 7.2 ps per mV on vbn, 11.7 ps per mV of vbp against VDD, and 1.2 ps per mV
  of VDD with vbp following VDD and vbn still. In an AC deck of the bias alone (0.8 pF on vbn, 0.3 pF from vbp to
  VDD) vbp followed VDD by 1.041 at 0.1 MHz but by 0.917 - 0.060j at 40 MHz, vbn by -0.027 and -0.033 + 0.040j.
  Cause: the bias cancels the ring's static pushing through nodes that are slow to follow VDD. vlow moves 0.85 of
  VDD at DC (ib rises with VDD), but XCVL's gate cap pinned it to 0.99 of VDD above a few MHz; pb, which the trim
  holds at 0.90 of VDD, was pinned to VDD by a 4.6 pF gate cap (20u x 20u, measured at pb's 0.62 V at tt).
  Attempts, each with 200 fF from vlow to ground, which brings vlow's AC ratio to its DC one (lane runs of the
  working tree at ss / tt / ff; their error counts are the old comparison's, which counted the pre-arrival bits
  at ss only):

  - 450 fF from pb to ground beside the 4.6 pF gate cap (pb's ratio matched too): 35.3 ps at ss, settling as
    before (1.03 / 1.58 ns for vbn / vbp at ss); lanes: 6 / 0 / 0 errors (0 at ss with the arrival left out), phase
    swing 0.323 / 0.282 / 0.234 UI, arm margin 0.087 / 0.226 / 0.147 UI.
  - no cap on pb (a trim about ten times faster, which follows the ripple): 24.0 ps at ss and 14.3 ps at tt
    (21.8 ps before); lanes: 0 errors in 304 bits at each corner, swing 0.320 / 0.235 / 0.161 UI, arm margin
    0.117 / 0.277 / 0.181 UI, counts 2 / 0 / 0 apart; ``pdcurve`` zero +178 ps at ss with counts 3 apart. The vctrl
    step then moved pb by 0.69 mV (through XPV's Cgd and through XPS as y moved) and the trim took 10-15 ns to
    restore it: vbn carried a 5.7 % tail at tt, and vbn and vbp settled in 2.56 / 2.88 ns at tt and 3.69 /
    4.07 ns at ss, against 2 ns. A 10-14 fF cap from vbp (which falls as vbn rises) onto pb cut the kick to
    0.18-0.39 mV but left a 5.9-6.2 % tail at ss; what else drives pb after the step (y moved 0.78 mV at tt) was not
    separated.
  - kept: a 7u x 7u gate cap (0.56 pF) from pb to VDD and 40 fF to ground, split near the ratio at which pb
    follows VDD at DC: 30.4 ps at ss; vbn and vbp settle within 0.84 / 1.78 / 1.34 ns (model bench, tt / ss / ff);
    lanes: 0 errors in 304 / 320 / 304 bits, swing 0.268 / 0.291 / 0.209 UI, arm margin 0.235 / 0.118 /
    0.157 UI, counts 0 / 1 / 0 apart, sampling offset -43.8 / +60.9 / -72.9 ps; ``pdcurve`` zero -58.5 /
    +25.7 / -84.5 ps, wrong sign 0 / 0.111 / 0 UI, counts 0 / 1 / 1. The caps leave the operating point; the
    push bench's figures on them are the final run's (README). The rest of the ring's 40 MHz answer at ss is the ring's own
    (about 18 ps with ideal bias lines) and vbp's residual tracking error; the swing rows stay open.
- **The bias is slower with the lane's loads (open).** The ``bias_settle`` row reads the Kvco run's ring deck; with
  the replica delay's and the PFD's loads on vbn and vbp added to that deck, vbn settles in 2.2 / 3.8 / 1.8 ns and
  vbp in 2.6 / 4.4 / 2.2 ns (tt / ss / ff, ring decks of 2026-12-23), since the feed-forward is sized for the ring
  deck alone. The lock bands moved to 17 / 26 / 8, so ``FIRST_BAND`` and ``model/band_table.py`` want regenerating.
- **Kvco typed for the band search.** ``octet/ring.py`` still types 189.5 / 145.8 / 242.5 MHz/V, the medians of
  the ring bench's samples on the old bias; the fast bias gives about 9 % less. The search interpolates vctrl on it
  from a band within one step of 250 MHz, so the lock vctrl is off by about 2 mV (0.35 MHz); the lane takes its
  vctrl from the training's own Kvco run instead.

Reach
-----

``make reach`` (``benches/reach.py``, ``doc/reach.rst``) scales the bench channel's board to a loss and runs the
model at tt and ss through each channel, and one transistor lane at tt at the largest loss held. Figures below
are from its runs of 2026-12-21 (commit def4545 and the working tree before it, ring stage extracted, other
blocks schematic).

- **Longer boards drifted from scikit-rf at 5 GHz.** At 72 cm (16 dB) the bench's 12 cells a side were 0.87 dB
  off against the 0.3 dB check; cells of the bench channel's length (20) gave 0.30 dB, 32 cells 0.12 dB. Cause:
  the error grows with the cells' count and each cell's loss. Fix: the cells grow with the board's length to the
  power 1.5 (26 at 72 cm, 0.21 dB), no faster, because of the next note but one.
- **The pulse record was sized for the bench channel.** The first model run stopped at 15 dB at both corners
  with "the pulse's tail does not decay": the peak arrives 1.6 ns later and sat about 10 UI before the record's
  end. Fix: the record is lengthened by the channel's extra latency in whole UI.
- **The lane's pulse latency check held every channel to the bench channel's.** At 16 dB the lane bench stopped
  on "pulse peak 5.520 ns after launch, expected 3.352 to 4.102 ns"; it would have for any loss from about
  12 dB. Fix: the lane's model pulse reads the board's length from the channel netlist's header, and the
  latency check and the record's length follow it.
- **A 32-cell ladder broke the lane's operating point.** With 32 cells a side at 16 dB every gmin and source step
  failed, with the trouble at the pad's ESD diode, after 14 minutes; the same operating-point deck converged in
  40-45 s with 12, 22 and 26 cells at 16 dB. The cause was not measured; the cell rule above keeps to 26.
- **The transistor lane does not hold the model's reach (open).** The model's margin at 1e-12 at boost 2 stays
  above zero to 17.6 dB (tt, interpolated; 18.5 dB at ss), and code 3 would carry it further (+0.087 UI at
  20 dB, tt). The transistor lane at tt through the 17 dB channel gave 90 errors in 280 bits, its phase running
  to -8.3 UI, with the eye at the CTLE output 0.51 UI and 84 mVppd against the model's 0.61 UI (20.1 % apart);
  in a one-off run through a 16 dB channel (26 cells, a scratch copy with the latency fix) it gave 7 errors in
  272 bits and a 1.18 UI excursion. At 17 dB the lane counted 40 qualified D2 edges against 32 D1 edges at the
  PFD and 1.22 UP pulses a D1 edge, and vctrl ended at 0.72 V (ring at 257.8 MHz): the surplus D2 edges that run
  the bench channel's lane away at ss and ff (``prbs_corners``), here at tt on a closing eye.

Run time
--------

The whole CI took 327 CPU-minutes (62 min on 8 cores) at commit 63a843b, and a lane run 36-40 minutes against its
45-minute time-out. A lane deck's cost is time points times Newton iterations times transistors, and its 20 ps
step limit cannot be relaxed, so the savings come from simulated time, the number of runs and the block runs a
bench repeats. The lane, ``pdcurve`` and ``model`` changes were first run on their benches at tt (the model also at
ss and ff), the spacing and offset changes on single decks at tt; all of them then ran in the clean-clone runs
named below.

- **The lane starts from the lock snapshot.** It no longer repeats the model's block runs: it calibrates the ring,
  runs the pulse at its boost code for the model's eye, and starts the ring from the calibration run's state. The
  30 ns phase run that placed the transmitter is gone: the model's eye centre on the lane's pattern and the
  calibration run's clock edges place it instead (tt: sampling offset -70.4 ps against -70 ps with the phase run).
  The main run has 24 settling bits instead of 60 and 286 bits instead of 360. The lane no longer prints the
  model's lock point; the ``model`` bench prints it in the same sign-off run.
- **The eye is read from bit 40.** Read from bit 24, the lane's eye at tt came out 0.898 UI against the model's
  0.939 (4.5 %): the crossings in the first 10 ns after the data reached the CTLE spread from 328 to 387 ps of
  the UI against 337-374 ps later, the channel's memory of the time before the first bit, which the model's
  pattern does not have. From bit 40 the lane reads 0.920 UI.
- **The snapshot is taken midway between two pair crossings.** The first ``pdcurve`` run from the calibration's
  end state failed its operating point (every gmin and source stepping failed, then a transient operating point
  ran 12 minutes). One node pair there was 25 mV apart, which leaves its converter near its threshold; what
  failed inside the operating point was not probed. The snapshot is now the sample of the run's last period
  where the closest pair is farthest apart (0.22 V in a tt calibration run), and every lane and ``pdcurve``
  operating point since has converged.
- **The calibration starts at the corner's band.** A first attempt merged the short start-up run into the first
  search run and measured that run: the ring started from a guessed state kicks vbp, which then creeps back for
  25-30 ns (251.5 MHz falling to 249.9 MHz at band 17, vctrl 0.6 V, tt), so band 17 read above 250 MHz and the
  search chose band 16 (vctrl 0.632 V). The start-up run stays separate: a run that starts from a running ring's
  nodes finds vbp at its operating point (band 17 at 0.6 V read 249.51 MHz that way against 251.40 MHz from the
  guessed state). The search now starts at the band
  found at the corner (17 / 25 / 9), measures over one period (5.5 ns runs instead of 7.5 ns) and runs again
  longer only when a slow band leaves no whole period. The ten mismatch samples span bands 14-20 at tt, 22-28 at
  ss and 6-12 at ff around those bands.
- **The model bench failed at ff with the shorter runs** ("ring nodes n0 and n8 cross fewer than twice"): the
  ring node slope was read from 2 ns into the run at vctrl, which left one pair crossing in a 5.5 ns run. Fix: it
  is read from the runs' 0.5 ns settle, as the frequency is.
- **Spacing and pushing over one period.** The spacing gaps move by about 1 ps from period to period with the
  samplers' data, so three periods averaged nothing that the mismatch sets: the worst sample at tt read 38.48 ps
  over three periods and 38.87 ps over the first (one seed, same run).
- **``pdcurve`` from the lock snapshot.** It reads the curve from the first qualified edge after the pump starts,
  with the ring held 1.25 % fast, so 108 UI sweep 1.35 UI (14-15 qualified edges) in 132 bits instead of 220.
  The bench's docstring states the two biases this leaves (about -9 ps from the replica stages running as fast
  as the ring, and 6 ps for each UI by which the detector's latency differs from the 4 UI assumed). At ss every
  edge now pumps UP over the whole UI swept, so that corner has no zero and the bench fails there (the 220-bit
  sweep gave -205 ps); at tt the zero moved from -46.7 ps to -105.3 ps and the gain from 15.4 to 7.4 fC/UI,
  while the closed lane's sampling offset stayed at -70 ps. Which of the fewer points, the shorter window of
  the PRBS-7 period or the faster sweep moves the zero was not separated.
- **The offset bisection takes 5 ps steps.** The bench's deck ran at the 2 ps default; 5 ps gives the same offset
  (seed 22 at tt: -10.693 mV both ways) in 40 % of the time, 10 ps moved it 0.2 mV.

Figures at tt before (clean-clone run at 63a843b) and after the savings (clean-clone sign-off run at 707bee5,
before the signal detect), all schematic:

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
   * - ``lane``
     - 0 errors in 304; eye 0.92 UI, 341 mVppd; agreement 2.3 %; 4.68 pJ/bit; sampling offset -70 ps;
       40 / 40 qualified edges, 1.00 / 1.00 pulses an edge
     - 0 errors in 272; eye 0.920 UI, 337 mVppd; agreement 2.23 %; 4.66 pJ/bit; sampling offset -70.4 ps;
       33 / 33 qualified edges, 1.00 / 1.00 pulses an edge
   * - ``model``
     - BER below 1e-30; margin 0.247 UI; RJ 3.7 ps; lock point -60 ps
     - BER below 1e-30; margin 0.248 UI; RJ 3.69 ps; lock point -59.5 ps
   * - ``pdcurve``
     - zero -46.7 ps, gain 15.4 fC/UI, no wrong sign
     - zero -105.3 ps, gain 7.4 fC/UI, no wrong sign (changed, see above)
   * - ``ring``
     - worst of 10: 38.4 ps
     - worst of 10: 38.6 ps
   * - ``push``
     - 0.86 % (1.009 % at ff)
     - 0.872 % (1.016 % at ff)
   * - ``delay``
     - 743 ps
     - 743.5 ps
   * - ``offset``
     - 10.7 mV
     - 10.693 mV
   * - ``pfd``
     - not changed by the savings
     - not changed by the savings

That sign-off run took 155.6 CPU-minutes of user time and 29 minutes on 8 cores. The signal detect then added its
bench (about 13 CPU-minutes), loaded the CTLE (at tt the lane's eye went from 0.920 UI and 337 mVppd to 0.908 UI
and 317 mVppd, 4.66 to 4.74 pJ/bit, agreement 2.23 to 3.39 %; at ss from 0.927 UI and 404 mVppd to 0.912 UI and
376 mVppd) and loaded Co3 with its clkbuf. The worst spacing sample at ff read 38.73 ps against 36.95 ps in the
run before; between the two runs the ring bench gained that clkbuf and began its mismatch samples' searches at
other bands, and the two were not separated. The README's CPU table is from the final clean-clone run.

**Second round (after the clean-clone run at 05819c7, 281.0 CPU-minutes against 240).** Each change below was
measured on the decks named; the figures after them come from the final clean-clone run (README). Every
run here holds the ring stage extracted from its layout and the other blocks as schematics.

- **The main run's operating point took 2.5 minutes at tt.** ngspice's own accounting of the lane deck at tt
  (ripple_lane0's deck of make ripple, cut to 6 ns, ``rusage all``): 3716 of its 5218 Newton iterations and about
  150 of its 196 CPU-s went to the operating point, where dynamic and true gmin stepping failed and source
  stepping completed. The ``.nodeset`` from the plain operating point holds the ring at rest between its levels,
  so every converter, buffer and the replica bias start mid-rail against the ring held in its snapshot. With
  the exact solution as the node set the point took 5 iterations; with the exact values for the ring, replica
  bias, converters and buffers alone and the plain operating point elsewhere, 69, with no stepping. Fix: the ring
  deck's operating point with the sixteen ring nodes held by sources at the start state (``ring.held_operating_point``,
  about 5 CPU-s) gives those nodes their node set (``lane_clock_nodes`` maps the names). On the lane and
  ``pdcurve`` decks of the three corners (commit 7a8255d; counts with the first 0.1 ns of transient, about 40 of them): 80-108 iterations and 14-15 CPU-s at tt and ss against
  43-150 CPU-s before; at ff 1014-1153 iterations, 49-56 CPU-s, about as before (the retimer's 67 and the
  re-serialiser's 105 latch nodes there sit more than 0.1 V from the node set). The node set alone, without the
  plain operating point, took 945-1187 iterations at all three corners, so the plain point stays.
- **No priming run at the three corners.** Every band search began with a 4 ns run from a guessed state so that
  vbp started from a running ring. Fix: the lane's lock snapshots at tt, ss and ff, typed into ``octet/ring.py``
  (``RUNNING``), start the first search run at those corners; a crossed corner of ``make corners-extra`` still
  primes. The lane's calibration run and the model's ring block runs start from the state the logic's training
  left (its last ring run, at the band found), so they run no priming run either.
- **The model at the logic's boost code.** The model bench ran the pulse at all four boost codes and used one;
  it now runs the code the logic chose (the four codes' pulses are ``make reach``'s).
- **A ``.save`` of the written vectors** in the lane and ``pdcurve`` decks: the same output to the last digit on
  the 20 ns tt deck, 2 % less CPU there.
- **Tried and not used: KLU, and source stepping alone.** ``.options klu`` ran the 20 ns tt lane deck 20 % faster
  with the same clock edges (within 0.07 ps), but its operating point put the retimer's latches and four samplers
  the other way, and on the ``pdcurve`` deck at ff every gmin and source stepping failed. On the ring bench at ss it
  gave the same ten samples' figures in 16 % less CPU, at tt in 12 % more; the ``pfd`` bench at ss took 4 % less
  and ``delay`` at ff 9 % more. ``gminsteps=0`` (source stepping alone) failed the operating point of the lane and
  ``pdcurve`` decks at every corner.
- **The machine's speed moves by about 15 % within minutes.** The same 2 ns lane deck took 21.6 CPU-s alone,
  18.6-22.3 CPU-s with seven copies beside it and 16.7-17.3 CPU-s with three, one run after another; the ring
  bench's same ten samples at tt took 876 and 980 CPU-s in two runs side by side. A CPU table is one run's
  reading.
- **The clean-clone run at 1baff6a took 242.0 CPU-minutes** (44.4 min on 8 cores), 2 over the budget: lane
  62.2, pdcurve 34.9, ring 34.3, sigdet 24.7, model 20.8 and its planted fault about 21, delay 7.3 and its fault
  about 7, pfd 11.1. Two more cuts followed, each run on its bench at one corner (``signoff sim``):
- **Kvco typed at the three corners.** The ring, push and delay benches' band searches ran one run more at VDD/2
  + 0.1 V for the slope that interpolates vctrl to 250 MHz. The ten samples' slopes spread +-7 % about their
  median at each corner, and the band found sits at most one band step (about 4 MHz) below 250 MHz at VDD/2, so
  the median slope (``ring.KVCO``, from the run at 1baff6a) misses by about 0.3 MHz at most, as the secant's own
  curvature did. Ring bench at ff: 249.80-250.26 MHz reached in the ten samples (249.66-250.17 MHz at ss
  before); worst spacing 38.6 ps (39.6); delay at ss 733.3 ps (733.7) at 249.65 MHz; push at tt 0.826 %
  (0.815 %). A crossed corner still measures the slope.
- **Spacing runs end at 5.2 ns** (5.5 ns): the first whole period after the 0.5 ns settle ends by 5.0 ns at 250
  MHz, so the figures stay those of the same period.
- **The clean-clone run at 6b2a92a took 232.6 CPU-minutes** (43.6 min on 8 cores): lane 60.9, model 22.1 and its
  planted fault 19.5, pdcurve 33.3, ring 28.5, sigdet 21.5, flow 12.2, pfd 11.6, delay 6.6 and its fault 6.8
  (README, CPU per bench). Its figures: the lane at tt 0 errors in 264, at ss 83 in 272 and at ff 116 in 280
  (107 and 118 in 280 before), the phase walking 9.9 and 12.2 UI; ``pdcurve`` zero -87.6 / none / -107.3 ps
  (-82.7 / none / -106.4); worst spacing 38.2 / 40.7 / 38.6 ps (38.1 / 40.8 / 39.6); the pfd, offset, sigdet,
  logic and flow figures as before. The lane at ss and ff starts from another state (the calibration's and the
  operating point's changes); which of them moved its errors was not separated. No row changed its verdict.
- Figures the changes moved, each bench alone at one corner (``signoff sim``, before the final run): the lane at
  tt 0 errors in 264 bits (272 before: the calibration run's new start left the ring's snapshot at another phase of its period, so the byte clock's strobes came 0.49 ns later and the last one fell past the run's end, 36 strobes against 37), excursion 0.262 UI
  (0.285), sampling offset -72.2 ps (-71.0), 4.78 pJ/bit; ``pdcurve`` at ff zero -107.3 ps (-106.4), wrong sign
  0.048 UI (0.117); the model at ss margin 0.271 UI and lock time 15.97 us, as before.

- **The operating point with the PFD's limit latches (2026-12-22).** The cleared PFD's .ic named up and dn inside
  the PFD, where they are ports, so the plain operating point was guided by its latches alone; it then failed
  every gmin and source step in the lane and ``pdcurve`` decks at ss and ff, and after the fix of the names in
  the lane deck at tt and the ``pdcurve`` decks at tt and ss (each failure 8-18 minutes of stepping and a
  transient operating point that also failed). Copies of those decks gave: with vctrl free (lane), the PFD's
  nodes as a node set and vctrl held by an .ic converged at tt, ss and ff in 33-44 s, while the PFD held by an
  .ic failed at tt with and without vctrl held; with vctrl held by the deck (``pdcurve``), the PFD held by an .ic
  converged at tt, ss and ff in 37-43 s, while the node set failed at tt and ss. ``guessed`` takes the
  arrangement that converged for its kind of deck first and the other when it fails.
- **368 bits in the lane.** With the pull-in from 0.25 UI off, the phase first came within 0.1 UI of the eye
  centre after 30 ns at ff, which left 248 bits to compare of the 320 run, against the 254 the row needs; 336
  bits then held at tt and ff. With the PFD's doublet gates (above) the ss lane's lock point sat at +59 ps and the
  phase first came within 0.1 UI after 43 ns, leaving 240 bits of 336, so the lane runs 368.
- **A transient operating point first.** With the PFD's doublet gates the plain operating point's Newton failed
  from both guides in the ``pdcurve`` deck at tt, and gmin stepping converged after about 10 minutes; at ss both
  arrangements failed every step and the transient operating point (ngspice's default 10 us at 100 ns) after 21
  minutes in all. Copies of the tt deck: Newton alone (gmin and source stepping off, 400 iterations) failed from
  both guides, and so did it with the doublet gates' stack nodes added to the guide; the PFD of the commit before
  failed there too, so the deck, not the new gates alone, had drifted off Newton's reach. ``optran 0 0 0 10p 3n
  0`` (no Newton from the guide, no stepping, 3 ns of transient, the last state kept) converged in 19 s. The plain
  operating point now tries that in both arrangements before ngspice's default order; in the next ``pdcurve``
  runs at tt and ss and the ``lane`` run at ss it converged in 20-23 s, and the main runs' own operating points,
  from its node set, converged through gmin stepping within a minute.

- **The held-vctrl sweep inside the lane bench (2026-12-24).** The ``pdcurve`` bench ran its own training, ring
  calibration and delay, PFD and D1 block runs. The ``lane`` bench ran the same ones at the same band and vctrl
  (band 17, vctrl 0.6039 V at tt in both). The sweep now runs in a thread beside the lane's block runs and main
  run, from the lane's calibration, and the model's detector built for the lane's trace gives the lock point
  against its zero. Its figures print after the lane's, named ``pdcurve_*``. Measured at tt with ``signoff sim``,
  one corner, the two earlier benches running side by side with the ``model`` bench: the lane took 1116 CPU-s
  (18.6 min) and ``pdcurve`` 591 CPU-s (9.9 min). The lane with the sweep beside it took 1538 CPU-s (20.1 min)
  and printed the same figures to the last digit (sweep zero -58.5 ps, model lock point 6.7 ps from it, sampling
  offset -43.76 ps, 0 errors in 304). The sweep no longer repeats 266 CPU-s of calibration and block runs, but
  the saving at tt was 169 CPU-s. Both ngspice runs went slower side by side; that part was not separated.
- **The D1 run over 10 ns** (16 ns). In the 16 ns run at tt, D1's first fall, 3.4 ns after the start, came 2.5 ps
  late and the six after it within 0.25 ps of each other. The run now reads the three falls after 4 ns: 715.72 ps
  against 715.70 ps over the six.
- **The model bench passed its 15-minute time-out (2026-12-24).** The sign-off run of commit a15650b, on this
  machine with nothing beside it, ended with all three ``model`` runs past 15 minutes, so ``ber_300ppm`` and the
  lock time had no figure and the planted fault ``sampler_pair_width`` had nothing to move. Alone on the machine
  afterwards (``signoff sim``, tt) the bench took 10.7 minutes (635 CPU-s) and printed its wall times: the
  logic's training 90 s, the ring's runs 66 s, D1 37 s, the front end's 26 s, delay 118 s, PFD 170 s and the
  eight power-on phases 13 s each, one after another. Every block run after the training needs only the band and
  vctrl it found, or the ring's state at them, and the phases need only the model. Fix: the bench runs them side
  by side in three threads, one ngspice (or Icarus) run and one folder each (``side_by_side``): the PFD's, the
  delay's, the ring's lock run with the runs from its state and D1, and the front end's; then the eight phases
  four at a time, each seeded with the training's ring runs (none of the eight asked for another). At tt it took
  5.4 minutes (660 CPU-s, with a ``lane`` run beside it) and printed the same figures to the last digit; the PFD
  run (166 s) now sets its length. In the ``lane`` bench the model's delay, PFD, D1 and push runs go in a thread
  beside the transistor lane's main run, which needs none of them, and their lines print after it: at tt the
  main run started 5 minutes earlier, and the bench printed the figures of the run at c6c1e09 to the last digit
  (24.2 minutes, with two ``model`` runs beside it for its first 13). The lane's
  main run took 21 minutes, its last 11 with no other run beside it.
- **Up to 17 processes on 8 cores with a third thread in the lane.** The clean-clone run at 3dcf338 (``.ci/run``, empty HOME, this
  machine otherwise idle) exited 0 with every failing row in ``signoff/pending`` and the four planted faults
  caught, but while the lanes, models, ``delay``, ``logic`` and ``flow`` overlapped it ran up to 17 processes on
  8 cores (load average 17.1). The ``ring`` bench before that window took 30-52 s a sample, 20.2 minutes summed
  (19.0 CPU-minutes at 057dd5f). In the window the lanes took 31.0 / 33.0 / 34.4 minutes (ss / tt / ff) against
  their 45-minute time-out (18.7-20.3 at 057dd5f), the lane's main run at ss 28.5 minutes; ``model`` 9.3-10.2 of 15, ``pfd`` 7.8-8.0 of 10, ``logic`` 7.5 of 10,
  ``flow`` 13.9 of 20 and ``sigdet`` up to 5.3 of 8. In the planted faults' stage after it, with at most six runs
  at once, the patched ``model`` took 3.9-5.9 minutes. What the third thread itself cost was not separated (the
  run below, without it, still had lanes of 36.5-40.4 minutes). Done: the lane's model runs go before its main run
  again (b700f15), so that the lane adds no process beyond the sweep, the model bench keeps its three threads, and each short bench's time-out is at least 1.5 times its
  longest run in that loaded run: ``model`` 20, ``pfd`` 15, ``logic`` 15, ``sigdet`` 12, ``flow`` 25 minutes.
  The lane keeps 45.
- **The clean-clone run at 26579fc** (the lane's model runs before its main run again, the model bench side by
  side, the new time-outs) exited 0 with the same lane and model figures, but took 376.2 CPU-minutes and 86.9
  minutes: the lanes 36.5-40.4 minutes (main run 23.3-23.5) and ``lane_hot``'s 27.2-28.0, where the run at
  057dd5f took 18.7-20.3 and 12.5-12.7 on the same decks; ``model`` 8.7-8.9 of 20, ``pfd`` 7.3-7.5 of 15,
  ``logic`` 7.2 of 15, ``flow`` 13.6 of 25. The ring bench's small decks took 0.6-1.0 minutes a sample against
  0.5-0.9 then, so the lane decks' doubling is not the machine's speed as that bench reads it; it was not
  separated. The main deck of that run at tt, rerun alone afterwards on the idle machine (``ngspice -b``,
  2026-12-25), took 22.0 minutes (1318 CPU-s), so the lane deck's length is not the sign-off run's load; whether
  the machine or something in the deck's solution path changed since 057dd5f was not probed. The budget is open again
  (``ci-run-time`` in ``signoff/pending``). The lane's time-out is 60 minutes since (in ``lane_hot`` too): its
  runs of 36.5-40.4 minutes came to 90 % of 45, and a slower day's run would fail on time alone; at 61-67 % of 60
  they still break the two-thirds rule and the 30 minutes a run, as that row says.
- **The clean-clone run at 1e55193 (2026-12-26)**, the first on the ring bias current that falls with
  temperature, exited 0 in 48.1 minutes and 192.5 CPU-minutes of user time, within the budget; the lanes took
  18.9-22.1 minutes (main runs 12.0-14.3, the held-vctrl sweep 7.4-7.7), ``lane_hot``'s 15.9-16.7 with the model
  built there now, ``model`` 3.9-4.3 of 20 and ``pfd`` 3.5-4.2 of 15. The lane decks hold the same devices and
  time points as at 26579fc, whose main runs took 23.3-23.5 minutes, and the ``ring`` bench's samples took
  0.3-0.6 minutes against 0.6-1.0 then, so most of the difference is the machine's speed on the day; what else
  made the run at 26579fc slower was not separated. ``ci-run-time`` left ``signoff/pending``; the lane's time-out
  stays at 60 minutes, so that a day as slow as 2026-12-25 fails on its rows and not on time alone.

Open rows
---------

Each row that ``signoff/pending`` still holds, with the attempts recorded above and what the figures say about
it. An attempt here is a change built and run on a bench for that row (or for the fault behind it), with its
figure recorded; where fewer than three were made, the count says so.

- **lane_hot: prbs.** With ib_rb falling with the loads' threshold (Oscillator) every qualified edge reaches D2
  at ff and 125 C and the input delay lies within 700-800 ps there, so ``d2_edges``, ``input_delay`` and
  ``bits_compared`` are met; the lane makes 81 errors in 296 bits at 1.26 V and 2 in 312 at 1.14 V, its phase
  ringing (the ring's control response about half as fast there, 24.3 / 21.2 degrees of phase margin on the
  model). Eight attempts are recorded under Oscillator, six on the pulse and two on the swing before the kept
  one; the next is a feedforward onto vbn that scales with the tail's gm.
- **prbs_corners and lane_counts** (met). With one decision for both detector inputs, the orphan limit and the
  doublet gates, the lane carries PRBS-7 with no error after pulling in from 0.25 UI off at tt, ss and ff (0 in
  304 / 280 / 296 bits in the working-tree runs of 2026-12-22; the clean-clone run's figures are in the README),
  with qualified D1 and D2 edges within 1. Before, it ran away at ss and ff (107 and 118 errors in 280).
- **lane_phase.** Best: the phase leaves the eye centre by 0.313 / 0.237 / 0.266 UI at tt / ss / ff. Attempts of
  the rebuilt detector: (1) 4u force stacks (tt 0.284 UI, ss ran away to -5.4 UI, ff 0.272 UI); (2) 8u stacks
  (tt 0.236 UI, ss 0.402 UI with the phase swinging +-0.4 UI at about 11 MHz, ff's operating point unfinished);
  (3) the doublet gates with a 3u restore (0.301 / 0.258 / 0.235 UI); (4) the doublet gates alone (the figures
  above, no runaway at any corner). Analysis: the lock point itself sits off the eye centre (sampling offset
  -68.4 / +34.9 / -84.7 ps), which is most of the excursion; around it the phase wanders about 0.1 UI with the
  pattern. The row waits for the lock point (pd_zero).
- **spacing_error**. Best: 38.1 / 40.8 / 39.6 ps (extracted stage, worst of ten samples). Attempts: (1) converter
  mirrors and tails re-sized (47.6 to 38.4 ps at tt); (2) larger or longer converter input pairs (the ring slowed
  to 188-240 MHz, no reliable gain); (3) a stronger cross-coupled pair in the converter (no gain). Analysis: the
  converters' input pairs (1u/0.13u) spread their delays by 8-9.5 ps sigma at the ring's 1.9 mV/ps slope and the
  ring's own gaps by 8.5-10.5 ps rms, while without mismatch the error is 1.0 ps (ss): the spread, not a
  systematic term, sets the row. Larger pairs must come with less node capacitance elsewhere (the ring's MIM cut by the pairs' added gate
  capacitance) so that the frequency stays; that and a stage pair drawn common-centroid are the next steps.
- **pd_zero, pd_wrong_sign and pdcurve_counts** (the lane's detector curve). Best: zero -65.4 / +46.2 / -100.2
  ps at tt / ss / ff; wrong sign 0 / 0.178 / 0 UI; edges near the zero within 0 / 2 / 0. Attempts of the rebuilt
  detector, each a whole-lane ``pdcurve`` run at three corners: (1) 4u stacks (-72.0 / +12.1 / -101.1 ps; 0 /
  0.064 / 0.053 UI; counts within 0 / 1 / 0); (2) 8u stacks (-84.5 / +5.9 / -101.8 ps); (3) the doublet gates
  with a 3u restore (-64.8 / +69.2 / -65.2 ps; 0 / 0.159 / 0.035 UI; 0 / 1 / 0); (4) the doublet gates alone
  (the figures above); and the rebuilt pump (-66.9 / +69.4 / -119.2 ps; 0 / 0.259 / 0.129 UI), not kept.
  Analysis: the PFD's own zero is within 13 ps at every corner, so the lock point's spread is in the paths: it
  moves 146 ps from ff to ss, more than the row's 100 ps window, so no uniform shift of the window clocks can
  meet it. Measured in the clean-clone run at 8085f4a: D2's path from the CTLE output to the PFD (``delay``
  bench: limiter 136 / 145 / 131 ps, input converter 257 / 396 / 185 ps, one-shot 255 / 362 / 185 ps at tt /
  ss / ff) less D1's from its window clock (``pfd`` bench) is 960.1 / 992.6 / 960.7 ps, so 32 ps of the move to
  ss lies there; the rest, about 80 ps, is not attributed yet (the sampling clocks' converters and buffers and
  the samplers' aperture are outside that difference). The next attempt measures those in the lane and then
  copies the element that moves: the arm's window already uses a copy of the input converter
  (``reser_ccopy``). The wrong-sign width at ss and the count there are probably the late doublet's (One
  decision for both detector inputs); the ``pdcurve`` deck was not probed for it.
- **pfd_edge_to_pump, pfd_zero, pfd_limit, pfd_orphan_charge** (the PFD's own rows). Best: edge to UP 93.8 ps at
  ss (89.4 ps with the rebuilt pump, not kept); zero +12.7 ps at ss (met at every corner with the rebuilt pump
  on the PFD without the doublet gates); L 0.770 UI at ss; an orphan's net charge 16.3 % at ss and 10.3 % at ff.
  Each has the attempts listed under One decision for both detector inputs: five at L, six at the zero and the
  orphan charge, four at the speed. Analysis: L spreads 0.59-0.77 UI because the ramp's trip level and start
  move with the corner while its slope does not (probed in the ``pfd`` bench's sweep deck (orphan D1 group, in the variant with the 3u restore and 2.8u MIMs; not re-probed with the 3u MIMs as built): ca_d falls at the same 2.7 mV/ps at ss and ff, but from 1.18 V against 1.31 V, and the skewed trip inverter trips at 0.34 V against 0.52 V, so the ramp to the trip takes 311 against 239 ps and the trip to the output's fall 72 against 59 ps; the spread of L is the trip level's and the supply's, not the ramp current's); a trip against a level that follows the
  corner is the next attempt; an orphan nets what the doublet falls short of the lone pulse as the pump
  sees it (measured with the rebuilt pump: 10-36 ps at 50 %, and a slower rise); the pump's switching and the doublet gates both load upb and
  dnb, so the pump and the PFD must be designed together: the rebuilt pump met the zero, sign and monotonic rows
  on the PFD without the gates and lost the zero (+81 ps at tt) with them.
- **pfd-nine-nand**. First attempt (commit 4b2ebe8): 116 ps from an edge to DN at ss, the gain halved at tt, the
  ``pfd`` bench failed at ss. An earlier second attempt, four variants in scratch folders, made the bench fail at
  every corner run and gave no figure. The third (working tree of 2026-12-22, ``pfd`` bench, schematic): one gate
  after the input takes 50-60 ps at ss and a NAND2, NAND3 and inverter in a row took 171 ps (scratch deck), so
  the outputs stay one stage from the edge (an 8u set stack onto up and dn) and the nine NANDs hold the arm and
  the reset around it (a1 = NAND(a, upb), a2 = NAND(a1, a3), a3 = NAND(a2, rn, ...); rn = NAND4(up, dn, qbu,
  qbd)), with the limit timers, doublet latches, force drivers and doublet timer unchanged. Variant 1, every
  kill through a3 and b3: the bench failed at tt (the doublet cannot raise the output of a side that is already
  done; edge to pump 73.9 ps, latency mismatch 24.6 ps). Variant 2, the force and end stacks back on the
  outputs: edge to pump 135.6 / 205.7 / 37.5 ps (tt / ss / ff), zero -15.0 / 13.8 / -30.1 ps, L 0.766 / 0.894 /
  0.715 UI, orphans 27.8 / 46.8 / 14.8 %. Variant 3, a stronger reset: edge to pump 52.7 / 156.5 / 37.9 ps (76-82
  ps typical at ss), zero -12.5 / 12.1 / -25.2 ps, sign range 0.399 / 0.497 / 0.049 UI, monotonic range 0.247 /
  0.247 / 0.350 UI, L 0.696 / 0.840 / 0.617 UI, orphans 26.4 / 45.1 / 10.8 %, latency 2.27 / 5.12 / 1.59 ps.
  Probed (its sweep deck with a3, b3 and rn saved): the reset takes 184 / 253 / 139 ps against 132 ps for the
  one-stage PFD at tt, because a3's pull-down switches on before the set stack's arm PMOS switches off and the
  two fight; an edge after a failed pair or a doublet finds its side still re-arming (142-213 ps, or missed),
  which sets the worst edge-to-pump figures at ss. The lane keeps the one-stage set PFD; a set window that
  closes the stack before the reset pulls the output down, as the one-shot's arm does, is the next attempt.
  The fourth (working tree of 2026-12-24, ``pfd`` bench, schematic; kept as ``analog/pfd_nine_nand.spice``, which
  no bench loads): a1 = NAND(aa, upb), a2 = NAND(a1, a3), a3 = NAND(a2, rn, clrb), the output latch as the fourth
  gate, rn the ninth; the set stack's arm is a window, wa = NAND3(aa, a2, maskb), shut three stages after the
  edge, before a3 can pull the output down; done (a2 low) holds the output down until the input rises, restores
  its ramp and blocks the partner's doublet; rn takes each trip beside its output. Seven variants (the third not
  run at ff). The first (a3 on rn at 2u, a1 on a) reset in 166 / 229 / 124 ps, and at ss a pair 0.45 UI apart
  left the a2/a3 latch at 0.55 V and up at 0.67 V for about 750 ps (+19.9 fC; sweep deck probed): dn's trip had
  cut rn to a runt. With the trips in rn the -0.40 UI pair at ss resets (rn falls 38 ps before the trip; it was a
  71 ps runt) and the charge keeps its sign to 0.5 UI at every corner. The best (ramp MIMs 2.9u, doublet MIM
  1.9u): edge to pump 69.4 / 98.0 / 50.3 ps (tt / ss / ff), zero 2.1 / 14.5 / 8.7 ps, sign range 0.495 / 0.497 /
  0.498 UI, monotonic range 0.399 / 0.403 / 0.399 UI, L 0.648 / 0.764 / 0.561 UI, orphans 8.5 / 14.6 / 15.5 %,
  latency 1.85 / 0.39 / 0.34 ps, counts within 1, reset 139 / 196 / 101 ps (the one-stage PFD the same day: 131
  / 182 / 98 ps, zero 5.5 / 12.8 / 5.7 ps, monotonic 0.299 / 0.247 / 0.350 UI, orphans 7.8 / 16.6 / 9.9 %). Every
  row met at tt; at ss edge to pump, zero, L and orphans miss, at ff the orphans: a lone output sits at 1.13 V
  against 1.06 V (sweep deck, tt; -6.66 against -5.32 fC for a lone DN, its doublet +5.40 against +5.39 fC), so it
  outweighs its doublet. The lane and model benches were then run with it (working tree at 2a9983a, the same
  day). The lane carried PRBS-7 with no error at tt, ss and ff (312 / 320 / 304 bits) and the held-vctrl sweep's
  zero came to -46.9 / +35.6 / -73.2 ps (-51.7 / +37.6 / -82.5 with the one-stage PFD), but at ss 41 qualified D1
  edges met 39 D2 edges (``lane_counts``, met with the one-stage PFD, missed), the arm's least margin fell to
  0.057 UI, the phase swung 0.361 / 0.369 / 0.240 UI, and on the model one of the eight power-on phases at ss
  returned to REF once and locked at 15.97 us (none with the one-stage PFD). So the lane keeps the one-stage PFD;
  the lane's surplus D1 edges at ss and the model's return to REF were not probed.
- **review-loop-jitter**. One scan of R, C1 and C2 (R 16-32 kohm, C1 1-2 pF, C2 10-35 % of C1) found no value
  with both a supply step of at most 0.15 UI and pattern jitter of at most 3 ps rms. Analysis: the jitter is
  measured on a detector that the lane does not yet match at ss (the surplus D2 edges), so the scan is repeated
  once the detector is rebuilt.
- **ripple-model-gap** and **ref-loop-ringing** (found by ``make ripple`` and ``make ref-lock``, under Supply
  ripple and Reference loop above). No attempt yet: the first is a gap in the model (a supply-following clock
  delay and a slow loop response it does not carry), the second probably the replica bias's lag from vctrl to
  vbn and vbp, which the ringing's spacing does not fully explain.
- **ci-cpu-budget** (met at 057dd5f; open as ``ci-run-time`` after the run at 26579fc; met again at 1e55193, Run time). The clean-clone run at 05819c7 took 281.0 CPU-minutes against 240; after the two rounds of Run time above the run at 1baff6a took 242.0 and the run at 6b2a92a 232.6 (43.6 min on 8 cores), with every corner, sample, planted fault and gate of the run before. The run at 8085f4a took 138.5 CPU-minutes (26.5 min) and the final one at df4bd5c 124.8 (24.3 min), with the lane at 368 bits and the longer ``delay`` bench; the machine was faster on that day (the unchanged ``ring`` bench took 16.9 and 12.7 CPU-minutes against 28.5 at 6b2a92a), so at the earlier speed the run would take about 280: the budget holds on this machine's present speed only, and the next round has to win back the lane's and the ``delay`` bench's growth. The run at a637ed2, with the hot-corner configuration added, took 240.2 CPU-minutes (61.0 min); the run at c0ba944, which adds the eight-phase power-on and the signal detect's sweep and crossing runs, took 210.9 (51.2 min), the ``ring`` bench 12.3 CPU-minutes against 16.1 at a637ed2. The run at eeff625 took 191.8. The runs at a36be7c and 76dfe62 (the same code), which build the model's detector in ``pdcurve`` and add the D1 block run and the PFD run's pairs past half a UI, took 257.4 and 265.1 CPU-minutes (60.8 and 58.1 min): their unchanged benches took 27 % and 19 % longer than at eeff625 the same day, and by the changed benches' spans against that the change added about 15-35. The attempt on that growth (Run time, the held-vctrl sweep inside the lane bench and the D1 run over 10 ns): the clean-clone run at 057dd5f took 197.7 CPU-minutes (48.5 min on 8 cores), with the unchanged ``ring`` bench at 19.0 CPU-minutes against 17.1 at 76dfe62, so the row left ``signoff/pending``. The budget still holds on one run's reading of a machine whose speed moves by 20-30 % from day to day.
- **corners-extra**, **reach-lane** and **review-model-detector** are recorded findings of the design review and
  of the studies outside CI, each with its figure in ``signoff/pending``. None has had three attempts yet, and the
  reach was not rerun with the rebuilt detector. The crossed corners' ``delay`` and ``pfd`` runs take the
  sampler's aperture and decision delay typed by corner name (``octet/lanetiming.py``), and three of the four
  crossed corners had none, while the corner at ff, 1.14 V and 125 C was named as ``lane_hot``'s 1.26 V corner.
  Fix: the aperture bench also measures the decision delay (a 400 mV step 300 ps ahead of the clock edge one
  period after the probed one, each way); it gave 170.9 / 242.4 / 124.0 ps at tt / ss / ff against the lane
  runs' 170 / 242 / 125 ps, so its figures are typed at the crossed corners, and the crossed corner is named
  ff_hot_low. A first try stepped the inputs ahead of the probed edge itself and failed at every corner but tt:
  where a clock's first edge after 2.5 ns was also its first edge of the run, its sampler had not yet decided the
  old value. ``corners_extra.py`` read the figures from ``signoff sim``'s summary line, which is shortened past a
  length, so the PFD's edge-to-pump and latency figures read "not printed"; it now reads the bench's own lines.
  ``make corners-extra`` at ff60b3c then ran all 20 runs (figures in ``signoff/pending``; in its first pass the
  ``pfd`` bench's REF deck at ss with -40 C failed its operating point and in the second it ran, not probed).
  **review-clear-driver-copy** and **review-oneshot-threshold** left the list with the clock-timed clear and the
  run-length timer they were about. **review-sampler-aperture** left it with the aperture measured under the
  converters' edges (Signal detect, above).
