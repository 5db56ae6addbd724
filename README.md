# fosse-octet

The receive end of a 2 Gb/s NRZ port for a switch ASIC, in IHP SG13G2 1.2 V CMOS. The lane takes the pads
and delivers bytes at 250 MHz (a 16-bit word at 125 MHz once the logic's gearbox is built). Recovery is an
eighth-rate ring-oscillator CDR: eight StrongARM samplers sit on alternate nodes of an eight-stage
differential ring running at 250 MHz, so recovery and 1:8 demultiplexing are one step. The decided bits are
re-serialised and compared, falling edge against falling edge, with the input delayed by three replica ring
stages; every timing reference is a ring stage on one control voltage. The circuits are hand-written SPICE
subcircuits on the kit's devices, one block a file under `analog/`.

```
 bench TX -50R- channel/ -- rx_pad -- rx_term -- ctle --+-- sampler x8 -- retimer -- rx[7:0], clk_byte
 (PRBS-7, 800 mVppd, 60 ps)                              |
                                                         +-- limiter -- clkconv -- oneshot -- 3 x ring_stage -- clkconv -- D2
 ring (8 x ring_stage, 16 nodes) -- clkconv x16 -- C0..C7, Co0..Co7 -- clkbuf x8                                       |
  ^ vbn, vbp                           reser (windows, tri-states, keeper, mask, clear) -- D1 -- pdmux -- pfd -- cpump -- lpf -- vctrl
  +-- replica_bias (V-to-I + 5-bit band DAC) <-- vctrl                                  REF (250 MHz) --+
```

## Results

Every figure here is from the schematic (no block is drawn yet) in ngspice with the kit's models; nothing
comes from the model, which is not built yet. The lane figures come from the `lane` bench in a whole `signoff run` of
`signoff/lane.toml` from a clean clone (`.ci/run` on this machine, 2026-12-20); block figures from the block
benches named.

| figure | value | specification | run |
|---|---|---|---|
| bits compared at tt, PRBS-7 through pads and channel | 312 of 360 simulated | at least 254 | `lane` bench, tt, schematic |
| bit errors at tt | 46 (0 of 304 at ss, 21 of 296 at ff); not met, see `signoff/pending` | 0 | `lane` bench, tt, schematic |
| eye at the CTLE output, tt, with 30 mVpp 40 MHz ripple | 0.91 UI, 354 mVppd (ss: 0.93 UI, 404 mVppd) | 0.6 UI, 100 mVppd at ss | `lane` bench, tt, schematic |
| mean sampling instant against the eye centre, tt | -15 ps, spread 499 ps: the phase slips (ss: +19 ps, spread 137 ps) | | `lane` bench, tt, schematic |
| energy per bit at tt, analog lane with ring and loops | 4.48 pJ/bit (8.95 mW) | at most 10 (stretch 7) | `lane` bench, tt, schematic |
| sampler offset, worst of 30 mismatch samples | 10.7 mV | at most 30 mV | `offset` bench, tt, schematic |
| channel loss at 1 GHz, pad to pad | 9.97 dB (ngspice ladder), 9.99 dB (scikit-rf) | 10.0 +- 0.3 dB (bench channel) | `tests/test_channel.py` |
| ring calibration at tt | band 17, vctrl 0.604 V, 250.0 MHz | | `octet/ring.py` calibration, schematic |
| ring pushing, 60 mV supply step, tt | -0.16 % / +0.17 % | at most 1 % (the row's own bench is pending) | ring deck of `octet/ring.py`, schematic |
| CTLE peaking at 1 GHz, codes 00-11, tt | 2.9 / 4.8 / 6.9 / 9.2 dB | | `benches/ctle_ac.sp`, schematic |

Open items are listed in `signoff/pending`: the PRBS rows (the data loop does not hold the phase yet; see
`doc/design_notes.rst`), the block benches not yet in the sign-off configuration, the model, the logic and its
flow, signal detect, the layout, the ripple sweep, the datasheet and the planted faults.

![eye at the CTLE output, tt](doc/plots/eye_ctle_tt.png)


## Set-up

Two commands, from a clone on a machine with the tools below:

    make lane     # the main job: the whole transistor lane at the typical corner, through signoff sim
    make test     # unit tests, then signoff run on every configuration in signoff/, then the open items

`make` builds a Python environment in `build/venv` from `requirements.txt` (NumPy, SciPy, scikit-rf,
Matplotlib, pytest) and regenerates the channel model from `channel/gen_channel.py`. `.ci/run` installs what
it needs and calls `make test`.

The project needs the `signoff` command, ngspice (45) with the kit's OSDI models, and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff` is the project's sign-off: only its last line, SIGNOFF PASS, is signed off. Until then
its verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `analog/` | one subcircuit a block; `ring`, `replica_delay` and `lane` only wire leaves |
| `benches/` | ngspice decks of the blocks and `lane.py`, the lane bench |
| `channel/` | the bench channel's generator and the SPICE model it writes |
| `octet/` | Python: PRBS, transmitter, waveform and lane measurements, ring calibration |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, and `pending` |
| `doc/` | design review, design notes and plots |

## CPU per bench

Measured in one run of `.ci/run` from a clean clone on this machine (8 cores), not taken from the CI
service's log. signoff runs the corners and mismatch samples in parallel.

| bench | runs | wall time a run | CPU-minutes |
|---|---|---|---|
| `lane` (ring calibration, 30 ns phase run, 184 ns main run) | 3 corners | 23-27 min | about 74 |
| `offset` | 30 mismatch samples at tt | about 20 s | about 10 |
| unit tests (pytest) | 1 | 32 s | 0.5 |
| whole `.ci/run` | 1 | 29 min | 83 |
