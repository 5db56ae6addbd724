fosse-octet: 2 Gb/s NRZ receive lane, IHP SG13G2
=================================================

fosse-octet is the receive end of a 2 Gb/s NRZ port for a network switch ASIC in IHP SG13G2 1.2 V CMOS. It
takes a differential line from the pads, equalises it in one CTLE stage and recovers clock and data with an
eighth-rate ring-oscillator CDR: eight StrongARM samplers on alternate nodes of an eight-stage differential ring
at 250 MHz recover the data and demultiplex it 1:8 in one step. The decided bits are re-serialised and compared,
falling edge against falling edge, with the input delayed by three replica ring stages, so every timing reference
of the phase detector is a ring stage on one control voltage. A reference loop holds the ring on a 250 MHz
reference while no data is present. The lane's logic (SystemVerilog) searches the ring's band, locks it to the
reference, hands over to the data loop when the signal detect qualifies the line, falls back on loss of signal,
and delivers a 16-bit word at 125 MHz through a 1:2 gearbox with a PRBS-7/31 checker and a register block.

The figures in this datasheet come from simulation only: ngspice with the kit's models on hand-written
schematics, the ring stage extracted from its drawn layout, a statistical-eye model built from block runs at each
corner, and the logic in Icarus and through OpenROAD. No silicon exists. Each figure names its run and whether it
is the model's, the schematic's or the extracted layout's.

Block diagram
-------------

::

   bench TX -50R- channel -- rx_pad -- rx_term -- ctle --+-- sampler x8 -- retimer -- rx[7:0], clk_byte --> logic
   (PRBS, 800 mVppd, 60 ps)                              +-- sigdet x2 (Co3 strobe) -- hit_p, hit_n --------> logic
                                                         +-- limiter -- clkconv -- oneshot -- 3 x ring_stage* -- clkconv -- D2
   ring (8 x ring_stage*, 16 nodes) -- clkconv x16 -- C0..C7, Co0..Co7 -- clkbuf x8, x1                            |
    ^ vbn, vbp                        reser (windows, tri-states, keeper, mask) -- D1 -- pdmux -- pfd -- cpump -- lpf -- vctrl
    +-- replica_bias (V-to-I + 5-bit band DAC) <-- vctrl                        REF (250 MHz) --+   (sel: REF | data)

   * drawn (layout/ring_stage.py); every bench simulates its extracted netlist

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - data rate
     - 2 Gb/s NRZ (UI 500 ps)
   * - supply
     - 1.2 V +-5 % (1.14-1.26 V), one rail; 30 mVpp of supply ripple on the lane bench (40 MHz)
   * - junction temperature
     - -40 to 125 C; with fast transistors at 125 C the lane loses the data at both ends of the supply range
       (see Crossed corners)
   * - corners simulated
     - tt (1.20 V, 27 C); ss (1.14 V, 125 C, slow passives); ff (1.26 V, -40 C, fast passives); ff at 125 C
       with 1.26 V and with 1.14 V (fast passives) in ``signoff/lane_hot.toml``; crossed corners in
       ``make corners-extra``
   * - input
     - bench transmitter of 800 mVppd with 60 ps edges behind 50 ohm a side, DC-coupled at 0.80 V common mode
   * - channel (the project's own model)
     - 45 cm FR-4 stripline, package escape and one connector, 10.0 dB at 1 GHz pad to pad, 200 fF of pad and
       ESD capacitance a pin at each end
   * - reference clock
     - 250 MHz, CMOS levels through 50 ohm
   * - core clock
     - 125 MHz, free-running, independent of the reference
   * - recovered clocks
     - ``clk_byte`` 250 MHz (C7 through its clock buffer), ``clk_word`` 125 MHz (``clk_byte`` / 2 in the logic)

Pins
----

The analog lane (``analog/lane.spice``, subcircuit ``lane``):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``padp``, ``padn``
     - in
     - line input, 100 ohm differential termination to an on-chip centre tap
   * - ``refclk``
     - in
     - 250 MHz reference
   * - ``band4`` ... ``band0``
     - in
     - ring band code from the logic
   * - ``b1``, ``b0``
     - in
     - CTLE boost code
   * - ``sel``, ``pfd_rst``, ``cp_en``, ``preset``
     - in
     - PFD input select (1 = data), PFD clear, pump enable, vctrl held at VDD/2
   * - ``vctrl``
     - inout
     - loop filter node (for test only)
   * - ``rx0`` ... ``rx7``, ``clk_byte``
     - out
     - recovered byte, bit 0 first, and its clock
   * - ``hit_p``, ``hit_n``
     - out
     - signal-detect decisions, once a ring period
   * - ``vdd_fe``, ``vdd_lim``, ``vdd_ring``, ``vdd_clk``, ``vdd_smp``, ``vdd_pd``, ``vss``
     - supply
     - supply groups (one rail, split for the power breakdown), ground

The logic (``rtl/rx_logic.sv``, top ``rx_logic``):

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - clock
     - function
   * - ``clk_core``
     - in
     -
     - 125 MHz core clock, free-running
   * - ``rst_n``
     - in
     - async
     - reset, active low; released in each domain through two flops
   * - ``reg_addr[1:0]``, ``reg_write``, ``reg_wdata[15:0]``
     - in
     - ``clk_core``
     - register write port
   * - ``reg_rdata[15:0]``
     - out
     - ``clk_core``
     - the addressed register, one cycle after the address
   * - ``lock``, ``cal_fail``, ``los``
     - out
     - ``clk_core``
     - data lock, calibration failed, loss of signal
   * - ``refclk``
     - in
     -
     - the 250 MHz reference
   * - ``clk_byte``
     - in
     -
     - the ring's C7 through its clock buffer
   * - ``rxbyte[7:0]``
     - in
     - ``clk_byte``
     - the retimer's ``rx0``-``rx7``, bit 0 first
   * - ``hit_p``, ``hit_n``
     - in
     - ``clk_byte``
     - signal-detect decisions
   * - ``clk_word``
     - out
     -
     - ``clk_byte`` / 2
   * - ``rx_data[15:0]``
     - out
     - ``clk_word``
     - received word, bit 0 first
   * - ``band[4:0]``, ``boost[1:0]``
     - out
     - ``clk_core``
     - ring band and CTLE boost codes
   * - ``sel``, ``pfd_rst``, ``cp_en``, ``preset``
     - out
     - ``clk_core``
     - to the analog lane's pins of the same names

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0
     - CONTROL (read, write)
     - [4:0] band override value, [5] band override, [7:6] boost (reset 2), [8] PRBS-31 (0: PRBS-7), [9] clear
       the error count (self-clearing), [10] slip the word by one byte (self-clearing)
   * - 1
     - STATUS (read)
     - [2:0] state (0 BIAS, 1 SEARCH, 2 REF, 3 HANDOVER, 4 DATA, 5 HOLD, 6 FAIL), [3] data lock, [4] REF lock,
       [5] cal_fail, [6] LOS, [7] ref_lost, [8] no_edge, [9] PRBS sync, [14:10] band, [15] ``clk_byte``
       stopped
   * - 2
     - ERRORS (read)
     - PRBS bit errors since sync or clear, saturating at 65535
   * - 3
     - FREQUENCY (read)
     - [10:0] the last two-window count of ``clk_byte`` (500 at 250 MHz)

The band override acts when it is set, or when its band is changed while it is set. Set during BIAS, it is taken
at BIAS's end: the lane skips the search and enters REF at the written band. Written later, in any state and in
FAIL too, it takes the lane to REF at once at the written band, with data lock and ``cal_fail`` cleared. With the
override set a REF time-out ends in FAIL with ``cal_fail``, not in a new search. A write that keeps the override
and its band (to change the boost or the PRBS mode) leaves the lane where it is, and a reset clears the override.
The boost code is the register's reset value (2); no boost training is built.

The recovered side's status runs on ``clk_byte``. The core watches a divided copy of it, and after 256 ns without
a toggle STATUS bit 15 is set, LOS and ``no_edge`` read set, PRBS sync reads clear and data lock drops, so a
stopped ring never reads as a locked lane; the error count keeps its last value. The lane then leaves DATA at the
next 1 us window and ends in FAIL through REF's time-out and a new search.

Start-up
--------

After reset the logic holds vctrl at VDD/2 and searches the ring's 32 bands in five binary steps against
``clk_core`` (1 us windows, 250 counts at 250 MHz), checks the nearest band, and enters REF, where the
reference loop pulls the ring onto the reference. REF lock needs two consecutive windows to sum to 500 +- 1
counts (+-0.2 %). Once the signal detect has qualified the line the logic hands over to the data loop, clearing
the PFD, and raises data lock when a two-window sum reads 500 +- 1 again with qualified edges throughout. A
search that cannot come within half a band step ends in FAIL with ``cal_fail``; 8 us in REF without lock starts
one more search, then FAIL.

The line is qualified on a count: 16 strobes with a hit within one window of 64 (256 ns). In REF the strobe stands
wherever the reference loop holds it against the data, and on the data's crossings about half of PRBS-7's strobes
miss (31 of 70, at most 5 hits in a row, at least 34 hits in any 64; ``sigdet`` bench, schematic, at tt, ss and ff,
clean-clone run at c0ba944), so a run of hits can wait without bound at 0 ppm, while the count qualifies the line
within two windows of its arrival at any strobe phase and offset. On the model, a line first seen after REF lock
with the strobe on its crossings locks 2.6-2.7 us after it arrives at 0 and +-10 ppm (``logic`` bench, clean-clone
run at c0ba944). From power-on the model locks in 12.4 us at every one of eight strobe phases at tt, ss and ff,
with no return to REF (``model`` bench, clean-clone run at a36be7c). Loss of signal is judged apart, on 8 strobes in a row
without a hit; on PRBS-7 a strobe on the crossings meets at most 7 transitions in a row (every eighth bit of its
127, counted at each of the eight offsets). A pattern whose period divides 8 UI (1100, 11110000) can put every
strobe on one of its transitions at 0 ppm; the lane then waits in REF, as for a quiet line.

.. image:: plots/training_tt.png

Training trace: the logic in Icarus on the model at tt, from power-on to data lock (``model`` bench).

Phase detector: pattern and run-length assumptions
--------------------------------------------------

The data loop compares only falling edges that end a run of two or more 1s (the pattern 110): one decision,
the bit two before the edge as the samplers decided it, masks D1's edge and leaves D2's one-shot unarmed for an
edge after a one-bit run. On PRBS-7 that is 0.126 qualified edges a bit (16
in 127). Qualified edges are at least 3 UI apart, so the three replica stages settle between them; their delay
is held per gap class (3 UI to long) by the ``delay`` bench.

- Sustained 1010 has no qualified edge, and 011011... has one every 3 UI.
- After 128 bits without a qualified edge the logic holds the pump off, raises ``no_edge`` and drops data lock;
  the ring then holds its frequency on the loop filter's C1. The time for which the held frequency keeps the
  bits at +300 ppm is in the results table (``hold_1010_us``, model).
- A line must therefore carry a 110 pattern within every 128 bits to stay tracked. PRBS-7 carries one at
  least every 15 bits (3 to 15 UI apart). Any string of bits with no two 1s in a row has no 110, so a user's
  line code must bound such stretches; PRBS-31's longest one was not computed.
- A qualified edge whose partner does not come (a D2 edge lost to noise, a D1 bit decided wrong) ends at the
  orphan limit L, about 0.6 UI on the ring's bias: the PFD's lone output falls and the other output rises for
  about as long, so an orphan pumps little net charge (``pfd_limit`` and ``pfd_orphan_charge`` in the results;
  both are missed at ss). In REF mode the limit is off.
- The model's loop takes the qualified edges of the data's own pattern; its BER estimate assumes PRBS-7.

How the figures are made
------------------------

The lane bench starts from the lock state. The logic is first run in Icarus on the corner's model, its ring
frequencies measured on the ring calibration deck as the search asks for them, from power-on to the handover;
the lane takes the band and boost codes it found and the model's vctrl there. The ring starts from the lock
snapshot of a ring run at that band and vctrl, and the transmitter is placed 0.25 UI off the model's eye centre
(late at tt and ff, early at ss), so the loop pulls in. It runs 368 bits of PRBS-7 at each corner, compares the
bits from the first byte whose sampling phase is within 0.1 UI of the eye centre (at least 254 must be left)
and reads the eye from bit 40. A short run proves no low error rate: the transistor figures count the bits
simulated, and error rates come from the model alone.

Rates from the model are estimates. They assume Gaussian random jitter and noise sized from ``.noise`` runs at
the corner (the CTLE's output noise at balance, 1 MHz to 20 GHz, and one ring stage's output noise at its
crossing over the ring's slope), PRBS-7's own ISI, every sampler at the worst mismatch sample's offset with the
costlier sign, and the clock spacing of the ring's worst mismatch sample. They leave out sampler noise, supply
ripple (swept separately below) and D2 jitter beyond the gap classes. The loop values (pump 25 uA, R 24 kohm,
C1 1 pF, C2 0.1 pF) are set by the model's supply-step run.

The model's phase detector comes from three block runs at the lock band and vctrl: the PFD's net charge against
D2 - D1 from -0.7 to +0.7 UI and for a lone D1 edge (PFD run, bits at the lane's timing), D1's fall after its
window clock on the ring's own clocks (D1 run: the ring, its samplers and the whole re-serialiser), and the D2
path's delay for each gap class with the one-shot's arm margins (delay run). An edge that the sampling phase puts
outside its arm window reaches no D2, and the pump takes the lone D1 edge's charge. The ``lane`` bench builds that
detector for its model trace and, beside the lane, runs the whole lane with vctrl held 1.25 % fast from the same
calibration (the figures ``pdcurve_*``), so the distance of the model's lock point from that sweep's zero
(``model_lock_point``) comes from one band, vctrl and set of block runs. The spread of the D2 path within a gap class is left out.

The channel's loss at 1 GHz, 9.97 dB on the ngspice ladder and 9.99 dB in scikit-rf, comes from its unit test
(``tests/test_channel.py``), and the CTLE's peaking at 1 GHz, 2.9 / 4.8 / 6.9 / 9.2 dB for codes 00 to 11 at
tt, from an earlier run of ``benches/ctle_ac.sp`` (schematic; the CTLE has not changed since), with 70 fF a side
on its outputs; the lane's samplers, signal detect and limiter load it more, so its peaking in the lane is lower.

Results
-------

.. include:: datasheet_results.rst

Plots
-----

.. image:: plots/channel_loss.png

Channel loss of the bench channel, ngspice ladder against scikit-rf (``channel/gen_channel.py``).

.. image:: plots/eye_ctle_tt.png

Eye at the CTLE output, transistor lane at tt with 30 mVpp 40 MHz ripple (``lane`` bench, extracted stage).

.. image:: plots/model_eye_tt.png

.. image:: plots/bathtub_tt.png

Statistical eye and bathtub at 1e-12, model at tt (``model`` bench).

.. image:: plots/ring_stage_layout.png

The drawn ring stage (``layout/ring_stage.py``).

.. image:: plots/logic_layout.png

The routed logic (``flow`` bench, OpenROAD, metal and vias only).

Supply ripple
-------------

From ``make ripple`` (``doc/ripple.rst``, runs of 2026-12-21 at commit 53fd1cc): the model at each corner from
that corner's own block runs (ring stage extracted), with 10-60 mVpp of ripple at 1-200 MHz on the ring's
supply, and three transistor lane runs at tt. Ripple costs most near the loop's natural frequency (11-18 MHz).
The least margin at 1e-12 (worst sampler, +-300 ppm) is 0.135 UI at tt, 0.200 UI at ss and 0.039 UI at ff, all
at 60 mVpp, and no point of the grid falls below zero on the model. The model assumes that the ripple reaches the
ring alone. The transistor lane at tt with 30 mVpp moved its phase 4.8 times (10 MHz) and 6.1 times (100 MHz) as
far as the model over the same run, with no bit error in 272 bits compared in either run, so the model's margins
under ripple are optimistic (``signoff/pending``: ``ripple-model-gap``).

.. image:: plots/ripple_sweep.png

Reference loop
--------------

From ``make ref-lock`` (``doc/ref_lock.rst``, tt, ring stage extracted, other blocks schematic, run of 2026-12-21
at commit 53fd1cc): the reference loop alone, started with vctrl 0.5 % slow by Kvco 187 MHz/V and the C0 copy
108 ps late at the PFD, locks (phase within 200 ps, frequency over four reference periods within 0.1 %) in
185 ns, and its phase settles within 5 ps in 237 ns, at +1.0 ps (C0 copy late), vctrl 0.612 V, 250.004 MHz. It
rings at about 14 MHz on the way, with a largest phase of 132 ps. The model's REF loop locks in 45 ns from the
same start (``signoff/pending``: ``ref-loop-ringing``). Both lock times are far inside the logic's 2 us
two-window REF lock check and its 8 us time-out.

.. image:: plots/ref_lock_tt.png

Crossed corners
---------------

``make corners-extra`` (``doc/corners_extra.rst``, commit 0991212, ring stage extracted in ``ring``, ``push``
and ``delay``, other blocks schematic, no mismatch) runs the short block benches at four corners inside the
specification's ranges that the three sign-off corners do not reach, with the sampler's aperture and decision
delay measured at each (``make aperture``). Clock spacing without mismatch and the sampler offset hold at all
four, and every qualified edge reaches D2. Pushing reaches 2.44 % at ss with fast passives against the
specification's 1 % (1.06 % on the earlier flat ring bias current); at ss with -40 C it is 0.43 % (1.38 % before).
The replica delay's gap class farthest from 750 ps is 789.1 ps at ss with -40 C and 722.6 ps at ff with 1.14 V
and 125 C, inside the specification's 700-800 ps but outside the project's 725-775 ps window for a gap class, and
the arm's least margin at ss with fast passives is 0.281 UI against 0.3. At ss with fast passives the PFD's
charge curve keeps its sign over only 0.04 UI with its zero at +51.1 ps, and orphans net 19.6-41.2 % of Icp L at
ss with -40 C, at ss with fast passives and at ff with slow passives, against 10 %.

With fast transistors at 125 C the lane loses the data at both ends of the supply range. ``signoff/lane_hot.toml``
runs the ``delay`` bench and the transistor lane there on every landing (ff with fast passives, 1.26 V and
1.14 V; clean-clone run at 1e55193, ring stage extracted, other blocks schematic). The ring's bias current falls with the load
transistors' threshold, so the swing does too and the diode loads carry 44-45 % of the tail there, about as at
the three sign-off corners (39-44 %; a DC deck of the bias and one stage, schematic); every qualified edge reaches D2, and the gap classes lie at 721.8-733.2 and
722.6-732.7 ps, within 700-800 ps. The lane compares 296 and 312 bits but makes 81 errors at 1.26 V and 2 at
1.14 V: its phase rings about the eye centre after the pump's release, and at 1.26 V the swings grow until it runs
off. There the ring's answer to a vctrl step lags 1.21 and 1.30 ns against 0.53 ns at ff and -40 C, because past the
bias's current loop vbn moves only 0.44 / 0.42 of its DC answer to the step, against 0.53-0.76 at tt, ss and ff
(an AC deck of the bias, schematic), and the model's sampled loop has 24.3 and 21.2 degrees of phase margin.
The analysis is in the design notes (Oscillator).

Channel reach
-------------

From ``make reach`` (``doc/reach.rst``, runs of 2026-12-21 at commit def4545): the bench channel's board is
scaled so that its loss at 1 GHz pad to pad runs from 6 to 20 dB, and the model is built through each channel
at tt and ss (ring stage extracted, other blocks schematic). At boost code 2, the logic's code, the margin at
1e-12 (worst sampler, +-300 ppm) is 0.247 / 0.294 UI at 6 dB, 0.225 / 0.273 UI at 10 dB and 0.072 / 0.125 UI
at 16 dB (tt / ss), and it reaches zero at 17.6 dB at tt and 18.5 dB at ss (interpolated between grid points).
Code 3 would hold 0.087 UI at 20 dB at tt, but no boost training is built. These are estimates from the
model. The transistor lane at tt through the 17 dB channel had 90 errors in 280 bits compared, its loop
running away as it does at ss and ff on the bench channel, so the transistors do not carry the model's reach
(``signoff/pending``: ``reach-lane``).

.. image:: plots/reach.png

Release status
--------------

The lane is not released. ``signoff run signoff/lane.toml --release``, run once at commit e239873 in a clone
beside the locked limits (2026-12-21), ends ``SIGNOFF FAIL lane (not signed off)``: the lock check passes, the three
planted faults are caught, and 25 of its 34 spec items pass. The nine that fail, and every other open item, are listed
with their best figures, attempts and reasons at the end of the results above; ``doc/design_notes.rst`` (Open
rows) gives the analysis of each.
