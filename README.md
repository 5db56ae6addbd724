# fosse-octet

The receive end of a 2 Gb/s NRZ port for a switch ASIC, in IHP SG13G2 1.2 V CMOS. The lane takes the pads
and delivers a 16-bit word at 125 MHz through its logic's gearbox. Recovery is an
eighth-rate ring-oscillator CDR: eight StrongARM samplers sit on alternate nodes of an eight-stage
differential ring running at 250 MHz, so recovery and 1:8 demultiplexing are one step. The decided bits are
re-serialised and compared, falling edge against falling edge, with the input delayed by three replica ring
stages; every timing reference is a ring stage on one control voltage. Two signal-detect samplers with a
built-in 60 mV threshold on the CTLE output tell the logic whether data is there. The circuits are hand-written
SPICE subcircuits on the kit's devices, one block a file under `analog/`. The logic (`rtl/`, SystemVerilog)
searches the band, locks the ring to the reference, hands over to the data loop when the signal detect
qualifies, and falls back on loss of signal; it also holds the gearbox, a PRBS checker and the registers.

```
 bench TX -50R- channel/ -- rx_pad -- rx_term -- ctle --+-- sampler x8 -- retimer -- rx[7:0], clk_byte
 (PRBS-7, 800 mVppd, 60 ps)                              |
                                                         +-- sigdet (2 threshold samplers, strobed by Co3's clkbuf) -- hit_p, hit_n
                                                         +-- limiter -- clkconv -- oneshot -- 3 x ring_stage* -- clkconv -- D2
 ring (8 x ring_stage*, 16 nodes) -- clkconv x16 -- C0..C7, Co0..Co7 -- clkbuf x8 (C0..C7), x1 (Co3)                    |
  ^ vbn, vbp                           reser (windows, tri-states, keeper, mask, clear) -- D1 -- pdmux -- pfd -- cpump -- lpf -- vctrl
  +-- replica_bias (V-to-I + 5-bit band DAC) <-- vctrl                                  REF (250 MHz) --+

 * drawn: layout/ring_stage.py; every bench simulates its extracted netlist
```

## Results

Every figure here comes from one clean-clone `.ci/run` on this machine (2026-12-21, commit 47ca3b7, a clone
in /tmp/x with nothing beside it, empty HOME), bench by bench, the run of the CPU table below. The exceptions are
the channel's loss (its unit test) and the CTLE's peaking (an earlier run of `benches/ctle_ac.sp`; the CTLE has
not changed since). Rows marked (model) come from the model that the `model` bench builds at each corner from
that corner's own block runs, with the logic in Icarus where a row says so; the `logic` bench runs the RTL around
the model with figures typed in from the three corners (its band tables from ring runs on the extracted stage).
Every other figure is from ngspice with the kit's models, on the ring stage extracted from its layout (rows marked
"extracted stage": the benches `lane`, `model`, `pdcurve`, `ring`, `push` and `delay`, which hold it) and on the
schematics of every other block; `pfd`, `offset` and `sigdet` hold no ring stage and are schematic throughout.

| figure | tt | ss | ff | specification | bench |
|---|---|---|---|---|---|
| band and boost codes found by the logic on the model, used by the lane | 18, 2 | 27, 2 | 11, 2 | | `model`, `lane` (extracted stage) |
| bits compared, PRBS-7 through pads and channel | 272 of 286 | 280 of 286 | 280 of 286 | at least 254 | `lane` (extracted stage) |
| bit errors among them | 0 | 107 | 118 | 0 (not met at ss, ff) | `lane` (extracted stage) |
| sampling phase against the eye centre, start to end of the compared bits (largest distance) | -0.068 to -0.082 UI (0.29 UI) | -0.083 to -15.0 UI | -0.067 to -12.4 UI | within 0.15 UI (not met) | `lane` (extracted stage) |
| qualified D1 / D2 edges at the PFD | 33 / 33 | 39 / 46 | 33 / 48 | | `lane` (extracted stage) |
| UP / DN pulses per qualified edge at the PFD | 1.00 / 1.00 | 1.08 / 1.08 | 1.33 / 1.00 | | `lane` (extracted stage) |
| eye at the CTLE output with 30 mVpp 40 MHz ripple | 0.91 UI, 322 mVppd | 0.92 UI, 385 mVppd | 0.88 UI, 272 mVppd | 0.6 UI, 100 mVppd at ss | `lane` (extracted stage) |
| eye width, model against transistors, the lane's own PRBS-7 and ripple, no random terms | 0.94 / 0.91 UI, 3.3 % | 0.94 / 0.92 UI, 2.0 % | 0.92 / 0.88 UI, 5.0 % | agreement within 20 % | `lane` (extracted stage) |
| signal detect in the lane, strobes with no hit | 0 of 30 | 2 of 32, while the phase runs away | 4 of 32, while the phase runs away | | `lane` (extracted stage) |
| statistical eye at the CTLE output at 1e-12, boost code 2 (model) | 0.85 UI, 381 mV | 0.85 UI, 431 mV | 0.83 UI, 320 mV | | `model` (extracted stage) |
| estimated BER at +-300 ppm, log10 (model) | below -30 | below -30 | below -30 | at most -12 | `model` (extracted stage) |
| margin at 1e-12, worst sampler at +-300 ppm (model) | 0.22 UI | 0.27 UI | 0.12 UI | stretch 0.3 UI (not met) | `model` (extracted stage) |
| random jitter and noise assumed, from `.noise` runs at the corner (model) | 3.6 ps, 0.39 mV rms | 3.6 ps, 0.45 mV rms | 3.4 ps, 0.34 mV rms | | `model` (extracted stage) |
| power-on to data lock, the logic in Icarus on the corner's model (`lock_time`) | 12.4 us | 16.0 us | 12.4 us | at most 20 us | `model` (extracted stage) |
| handover to DATA after power-on; sampling phase at the end against the model's lock point (model) | 9.9 us; -0.119 / -0.124 UI | 9.9 us; +0.084 / +0.072 UI | 9.9 us; -0.213 / -0.217 UI | | `model` (extracted stage) |
| lock point predicted from the block delays (model), against the lane's measured offset and the `pdcurve` zero | -62 ps; -71 ps, -83 ps | +36 ps; runs away, no zero | -109 ps; runs away, -106 ps | | `model`, `lane`, `pdcurve` (extracted stage) |
| phase peak for a 60 mV supply step (model) | 0.13 UI | 0.11 UI | 0.10 UI | own target 0.15 UI | `model` (extracted stage) |
| loop natural frequency and damping, R 24 kohm, C1 1 pF, C2 0.1 pF (model) | 11.6 MHz, 0.88 | 11.5 MHz, 0.87 | 13.8 MHz, 1.04 | | `model` (extracted stage) |
| sustained 1010 after lock at +300 ppm, pump held: time to use the 1e-12 margin (model) | 0.82 us | 0.40 us | 0.51 us | | `model` (extracted stage) |
| vctrl over a -40 to 125 C ramp, band half a step off (model) | 0.57-0.63 V | 0.50-0.64 V | 0.60-0.66 V | 0.35-0.85 V, no re-search | `model` (extracted stage) |
| half the eye's height at 1e-12 above the signal detect's threshold (model) | 131 mV | 157 mV | 99 mV | | `model` (extracted stage) |
| energy per bit, analog lane with ring and loops | 4.78 pJ/bit (9.57 mW) | 4.43 pJ/bit | 5.85 pJ/bit | at most 10 at tt (stretch 7) | `lane` (extracted stage) |
| replica delay, one-shot output to stage 3, gap class farthest from 750 ps | 741 ps | 733 ps | 742 ps | 700-800 ps | `delay` (extracted stage) |
| D2 spread over the gap classes | 22 ps | 43 ps | 21 ps | | `delay` (extracted stage) |
| clock spacing error, worst of eight, worst of 10 mismatch samples | 38.1 ps | 40.8 ps | 39.6 ps | at most 35 ps (not met) | `ring` (extracted stage) |
| ring frequency shift for a 60 mV supply step | 0.82 % | 0.51 % | 0.95 % | at most 1 % | `push` (extracted stage) |
| drawn ring stage: DRC errors (kit's KLayout deck), LVS (Magic and netgen) | 0, match: 41 devices (9 with fingers merged), 8 ports | | | 0 errors, a match | `signoff/ring_stage.toml` |
| drawn ring stage: area, extracted wiring capacitance | 283.8 um2, 25.1 fF | | | | `signoff/ring_stage.toml` |
| stage delay, eight drawn stages closed as the ring with converter loads, at the replica's bias for the lane's band (extracted stage) | 252.0 ps | 250.6 ps | 247.1 ps | own row 237.5-262.5 ps | `stage` (`signoff/ring_stage.toml`) |
| PFD input edge to UP or DN | 67 ps | 96 ps | 67 ps | own target 70 ps | `pfd` |
| per-UI clear at the PFD, width | 88 ps | 122 ps | 68 ps | own target 80 ps | `pfd` |
| PFD charge-curve zero / gain | -6.2 ps / 31.2 uA | +6.9 ps / 36.1 uA | -14.3 ps / 30.4 uA | own target 10 ps | `pfd` |
| correct-sign / monotonic range of D2 against D1 | 0.45 / 0.35 UI | 0.40 / 0.35 UI | 0.35 / 0.30 UI | own target 0.35 / 0.25 UI | `pfd` |
| worst orphan edge's charge | 0.39 UI | 0.32 UI | 0.39 UI | own target 0.5 UI | `pfd` |
| worst masked pair's charge, D2 on D1's slot and 0.35 UI early and late | 0.001 UI | 0.003 UI | 0.002 UI | | `pfd` |
| lock point (pdcurve zero) against the eye centre / gain | -82.7 ps / 11.4 fC/UI | no zero (UP over the 1.30 UI swept) | -106.4 ps / 14.8 fC/UI | own target 50 ps | `pdcurve` (extracted stage) |
| wrong-sign width of the lane's detector curve | 0 | not measured (no zero) | 0.117 UI | own target 0 | `pdcurve` (extracted stage) |
| sampler offset, worst of 30 mismatch samples | 10.7 mV | | | at most 30 mV | `offset` |
| logic bench: cases run, cases failed (RTL in Icarus around the model) | 19, 0 | | | at least 6, none failed | `logic` |
| reset test: output bits X or Z after reset, inputs unknown or toggling | 0 | | | 0 | `logic` |
| signal-detect threshold, hit_p / hit_n | +59.2 / -59.2 mV | +58.5 / -58.5 mV | +61.1 / -61.1 mV | own target 40-80 mV | `sigdet` |
| signal-detect threshold over 10 mismatch samples, hit_p / hit_n | 54.3-68.1 / -55.0 to -77.6 mV | | | | `sigdet` |
| hits in 1000 quiet decisions with 30 mVpp ripple, worst of 10 mismatch samples | 0 | | | own target 0 | `sigdet` |
| strobes with no hit on the bench channel's PRBS-7, of 40 | 0 | 0 | 0 | own target 0 at ss | `sigdet` |
| channel loss at 1 GHz, pad to pad | 9.97 dB (ngspice ladder), 9.99 dB (scikit-rf) | | | 10.0 +- 0.3 dB (bench channel) | `tests/test_channel.py` |
| CTLE peaking at 1 GHz, codes 00-11 | 2.9 / 4.8 / 6.9 / 9.2 dB | | | | `benches/ctle_ac.sp` |

The lane starts from its lock state. The logic is first run in Icarus on the corner's model, its ring
frequencies measured on the ring calibration deck as the search asks for them, from power-on to the handover;
the lane takes the band and boost codes it found and the model's vctrl there. The ring starts from the lock
snapshot of a ring run at that band and vctrl (the state in the last period where every node pair is farthest
from its crossing), the deck's operating point is solved first without that state as a starting guess, and the
transmitter is placed so that the model's eye centre falls on the sampling instants. It runs 286 bits of
PRBS-7 at each corner, compares the bits after 24 bits (the pump starts after 16) and reads the eye from bit 40;
a short run proves no low error rate. Rates from the model are estimates: they assume Gaussian random jitter and
noise sized from `.noise` runs at the corner (the CTLE's output noise at balance, 1 MHz to 20 GHz, and one ring
stage's output noise at its crossing over the ring's slope, 16 crossings a period, tracked by a loop of the
model's natural frequency), PRBS-7's own ISI, every sampler at the worst mismatch sample's offset with the
costlier sign, and the clock spacing of the ring's worst mismatch sample; they leave out sampler noise, supply
ripple and D2 jitter beyond the gap classes. The model's loop values (R 24 kohm, C1 1 pF, C2 0.1 pF, pump 25 uA)
are set by its supply-step run, and `analog/lpf.spice` follows them. The signal detect's threshold runs among the
model's block runs; its rows are judged on its own bench, whose clock stands where a locked lane puts Co3.

Rows not met, and every part not built yet, are listed in `signoff/pending` with their
best figures and the attempts made (`doc/design_notes.rst`).

![eye at the CTLE output, tt](doc/plots/eye_ctle_tt.png)

![statistical eye, model at tt](doc/plots/model_eye_tt.png) ![bathtub, model at tt](doc/plots/bathtub_tt.png)

![training trace, the logic on the model at tt](doc/plots/training_tt.png)

## Layout

One block is drawn: `ring_stage`, the cell that the ring's eight stages and the three replica stages (with their
load stage) share. `layout/ring_stage.py` draws it with gdstk from the kit's layout rules: the tail (9 fingers of
1/1 um) at the bottom, the pair (3 fingers of 2/0.13 um a side) above it, the biased and diode PMOS loads in one
NWell with its n+ tie, the two 4.35 um MIM node capacitors on Metal5 (bottom plate, vdd) and TopMetal1 over the
PMOS row, and a p+ guard ring (vss) all round. The cell is mirrored about its centre, so op and on, ip and in,
see the same wiring; the inputs enter on Metal3 through the bottom edge and the outputs leave through the top,
so stages stack in a column with the crossing of each link between them.

`signoff/ring_stage.toml` (kind analog) judges the drawn stage: zero errors in the kit's KLayout DRC deck, an LVS
match by Magic and netgen (41 devices, 9 once parallel fingers merge, and 8 ports), 283.8 um2 and 25.1 fF of
extracted wiring capacitance, the planted fault `layout_top_plate_open` (the op capacitor's TopVia1 left out)
caught by LVS, and one row on the stage alone, `stage_delay`. `make layout` extracts it and merges the fingers
of each device into one `m = N` instance (`layout/merge_fingers.py`); `signoff/lane.toml` gives `ring_stage` its
`layout` key and that netlist, so every bench that holds the stage (`lane`, `model`, `pdcurve`, `ring`, `push`,
`delay`) simulates it extracted. The parent's wiring between stages and to the converters (`analog/ring.spice`,
`analog/replica_delay.spice`) stays an estimate, 6.4 fF a node, computed from the drawn pitch in the comment
there.

![the drawn ring stage](doc/plots/ring_stage_layout.png)

## Logic

`rtl/rx_logic.sv` holds the lane's logic, one module a file. The core side runs on `clk_core`, the switch
core's free-running 125 MHz clock, so a dead ring or a missing reference ends in a status, never a hang. The
recovered side runs on `clk_byte` (C7 through its clkbuf) and on `clk_word`, generated in the RTL as `clk_byte`
divided by two. Every crossing is a two-flop synchroniser, a Gray-coded counter or a toggle handshake.

Frequency is judged by counting `clk_byte` in 1 us windows of `clk_core` (250 counts at 250 MHz). Lock, in
REF and in DATA, needs the sum of two windows within 500 +- 1 counts (+-0.2 %), so a ring 0.5 % off never
locks. Data lock also needs the signal present and a qualified falling edge (110 in the recovered bits) within
every 128 bits over both windows.

| state | band | vctrl | PFD inputs | leaves when |
|---|---|---|---|---|
| BIAS | 16 | held at VDD/2 (`preset`) | none | 1 us after reset |
| SEARCH | five binary steps, then a check window | held at VDD/2 | none | the nearest band is within 4 counts (1.6 %) of 250, else FAIL |
| REF | kept | loop | reference, C0 copy | REF lock and signal qualified: HANDOVER; 8 us without lock: SEARCH once more, then FAIL |
| HANDOVER | kept | loop, `pfd_rst` for 4 cycles | D2, D1 | after 0.5 us |
| DATA | kept | loop; pump off while no qualified edge for 128 bits (`no_edge`) | D2, D1 | line quiet for 8 strobes: HOLD; a window 2 % off with signal present: REF |
| HOLD | kept | held on C1, pump off | D2, D1 | hits again: DATA; quiet for 256 ns: REF with the band kept |
| FAIL | parked at the nearest band | held at VDD/2 | none | reset |

| port | direction | clock | function |
|---|---|---|---|
| `clk_core` | in | | 125 MHz core clock, free-running |
| `rst_n` | in | async | reset, active low; released in each domain through two flops |
| `reg_addr[1:0]`, `reg_write`, `reg_wdata[15:0]` | in | `clk_core` | register write port |
| `reg_rdata[15:0]` | out | `clk_core` | the addressed register, one cycle after the address |
| `lock`, `cal_fail`, `los` | out | `clk_core` | data lock, calibration failed, loss of signal |
| `refclk` | in | | the 250 MHz reference |
| `clk_byte` | in | | the ring's C7 through its clkbuf |
| `rxbyte[7:0]` | in | `clk_byte` | the retimer's rx0-rx7, bit 0 first |
| `hit_p`, `hit_n` | in | `clk_byte` | the signal detect's decisions, once a ring period |
| `clk_word` | out | | `clk_byte` / 2 |
| `rx_data[15:0]` | out | `clk_word` | received word, bit 0 first |
| `band[4:0]`, `boost[1:0]` | out | `clk_core` | ring band and CTLE boost codes |
| `sel`, `pfd_rst`, `cp_en`, `preset` | out | `clk_core` | PFD input select (1 = data), PFD clear, pump enable, vctrl held at VDD/2 |

| address | register | bits |
|---|---|---|
| 0 | CONTROL (read, write) | [4:0] band override value, [5] band override, [7:6] boost (reset 2), [8] PRBS-31 (0: PRBS-7), [9] clear the error count (self-clearing), [10] slip the word by one byte (self-clearing) |
| 1 | STATUS (read) | [2:0] state (0 BIAS, 1 SEARCH, 2 REF, 3 HANDOVER, 4 DATA, 5 HOLD, 6 FAIL), [3] data lock, [4] REF lock, [5] cal_fail, [6] LOS, [7] ref_lost, [8] no_edge, [9] PRBS sync, [14:10] band |
| 2 | ERRORS (read) | PRBS bit errors since sync or clear, saturating at 65535 |
| 3 | FREQUENCY (read) | [10:0] the last two-window count of `clk_byte` (500 at 250 MHz) |

The boost code is the register's reset value; no boost training is built. The PRBS checker seeds itself
from four error-free words and then counts each bit error once. The data loop needs qualified edges: alternating
data (1010...) or 011011... gives it none, so `no_edge` rises, the pump is held and data lock drops, and the
bits are lost after the held frequency drifts (0.30-0.76 us at +300 ppm on the model).

## Set-up

Two commands, from a clone on a machine with the tools below:

    make lane     # the main job: the whole transistor lane at the typical corner, through signoff sim
    make test     # unit tests, then signoff run on every configuration in signoff/, then the open items

`make logic` runs the logic bench alone. `make model` runs the model alone at one corner (`CORNER=ss`, for example): its block runs, the statistical eye
and the loop studies. `make corners-extra` runs the short block benches once at the crossed corners of the specification's ranges
(outside CI) and writes `doc/corners_extra.rst`.

`make` builds a Python environment in `build/venv` from `requirements.txt` (NumPy, SciPy, scikit-rf,
Matplotlib, pytest, cocotb, gdstk) and regenerates the channel model from `channel/gen_channel.py`. `make layout`
draws the ring stage into `build/gds/`, extracts it (`signoff extract`, Magic and netgen) into `build/magic/`
and merges its parallel fingers into `build/extracted/ring_stage.merged.spice`, the netlist every bench simulates;
`make doc/plots/ring_stage_layout.png` redraws the committed plot. `.ci/run` installs what
it needs and calls `make test`.

The project needs the `signoff` command (which runs KLayout, Magic and netgen for the drawn stage), ngspice (45)
with the kit's OSDI models, Icarus Verilog (13), and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off: only its last line, SIGNOFF PASS, is signed off. Until then
its verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block; `ring`, `replica_delay` and `lane` only wire leaves |
| `layout/` | `ring_stage.py`, the drawn ring stage (gdstk; `make layout` writes `build/gds/ring_stage.gds`), and `merge_fingers.py`, which merges the parallel fingers of its extraction |
| `rtl/` | the logic, SystemVerilog, one module a file; `rx_logic.sv` is the top |
| `benches/` | ngspice decks of the blocks; `lane.py` (the `model`, `lane` and `pdcurve` benches), `ring_bench.py` (`ring`, `push`), `delay.py`, `pfd.py`, `sigdet.py`, `logic.py` with `logic_tb.py` (cocotb) and `logic_reset.sv`, `band_table.py`, `corners_extra.py` |
| `channel/` | the bench channel's generator and the SPICE model it writes |
| `octet/` | Python: PRBS, transmitter, waveform and lane measurements, loop and phase-detector measurements, replica-delay classes, ring calibration, signal-detect decks and counts |
| `model/` | the lane's model: channel, CTLE pulse responses, samplers, ring, phase-domain loop, statistical eye, `lane.py`, which builds them from the block runs (`octet/blocks.py`) at one corner, `plant.py`, the lane as the logic sees it, and `band_table.py`, the ring's band tables (generated) |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, `ring_stage.toml` (the drawn stage: DRC, LVS, extraction, its delay row and layout fault), `pending`, and `extra/corners.toml` for the crossed corners |
| `tests/` | unit tests of the measurement code; `faults/` holds the planted faults |
| `doc/` | design review, design notes, the crossed-corner table and plots |

## CPU per bench

Measured in one run of `.ci/run` from a clean clone on this machine (8 cores, empty HOME, a clone in /tmp/x), at
commit 47ca3b7, the run of Results, from the first and last file times of each run's folder; the total is the run's
own user time (`/usr/bin/time`). signoff runs the benches, corners and mismatch samples side by side, one ngspice
thread a run, so a run's wall time is close to its CPU time while no more than eight run at once. The machine's
speed varies between runs: before the stage was drawn the same benches took 147.3, 184.4 and 198.4 CPU-minutes in
three clean-clone runs (at ffefe06, f4b1f7d and 2dd334f); with the drawn stage, the clean-clone run at e0bb503
took 197.1 with every figure equal to this one, and the first, at ec79eb7, 220.6, with `pdcurve` at 41.4 while its
operating points at tt and ff failed after 15 minutes each (design notes).

| bench | runs | wall time a run | CPU-minutes |
|---|---|---|---|
| `lane` (the logic on the model, ring run, pulse run, operating point, 147 ns main run) | 3 corners | 17.6-20.2 min | 57.2 |
| `model` (the logic's training 57-84 s, block runs: ring 74-86 s, pulses 33-47 s, sampler and sigdet 10-15 s, delay 39-53 s, PFD 70-101 s; power-on with the logic) | 3 corners, and 3 more for the planted fault | 5.5-6.3 min | 35.6 |
| `ring` (band search, spacing with every clock load) | 10 mismatch samples at 3 corners | 0.8-1.6 min | 33.9 |
| `pdcurve` (the logic on the model, ring run, operating point, 70 ns with vctrl held) | 3 corners | 9.6-10.5 min | 30.2 |
| `sigdet` (thresholds; PRBS-7 at a corner, 500 quiet strobes in a sample) | 3 corners, 10 mismatch samples at tt | 0.6-1.7 min | 17.4 |
| `delay` | 3 corners, and 3 more for the planted fault | 1.8-2.4 min | 12.9 |
| `pfd` | 3 corners | 3.0-3.7 min | 9.8 |
| `push` | 3 corners | 1.3-1.6 min | 4.2 |
| `offset` | 30 mismatch samples at tt | 5-8 s | 3.1 |
| `logic` (19 cases in Icarus with cocotb, the reset test) | 1, and 1 more for the planted fault | 1.1-1.2 min | 2.2 |
| `ring_stage`: `make layout` (draw, extract, merge), DRC, LVS and extraction, the `stage` bench, the layout fault (LVS) | 3 corners for `stage` | 22-26 s | 1.5 |
| unit tests (pytest, 323) | 1 | 21 s | 0.4 |
| whole `.ci/run` | 1 | 39.4 min | 207.2 (user time) |

The longest run, a `lane` run, takes 45 % of its 45-minute time-out and stays under the 30 minutes that the
architecture allows a run; the `model` run takes 42 % of its 15 and the `pdcurve` run 35 % of its 30. The whole CI
sits within the 240 CPU-minutes, with room for the flow bench still to come.
