# krater-optic

krater-optic is the transimpedance front end for the receiver of an optical fibre-sensing chip
in IHP SG13G2 at 1.2 V. It turns the photocurrent of a 3 pF photodiode (0.44 A/W) into a
differential voltage for the next stage, with at least 66 dBΩ and 150 MHz in its linear region,
and a three-region automatic gain control (AGC) keeps it out of saturation from 10 nA to 2 mA.
It uses only sg13_lv MOS, rppd and cap_cmim, in hand-written SPICE, and has no logic.

The core is a three-stage push-pull inverter cascade with an nMOS (M10) as its feedback
resistor. The AGC lowers the core's gain together with M10's resistance, so the loop crossover
stays in place while it compresses (gain tracking). Its peak path drives M10's gate `vg`; its
mean path drives `vsh`, which turns on the shunt nMOS M11 behind an rppd divider. A
single-to-differential stage with a high-pass below 1 MHz and a two-stage differential buffer
follow.

## Block diagram

```
            photodiode: 0.44 A/W, 3 pF
                 | in
     +-----------v-----------+   out    +-------+  s2dp, s2dn  +--------+  outp, outn
     | tia_core              |--------->|  s2d  |------------->| outbuf |-----> next stage
     | 3 push-pull inverters |<--+ fb   +---^---+              +---^----+      (200 fF each)
     | M10 feedback (gate vg)|   |          | ib_s2d                | ib_buf
     | M11 shunt, R1/R2      |   |      +---+---------------------+---+
     +----^-----------^------+   |      |            bias             |
          | vg        | vsh      |      +---------------+-------------+
          |           |          |                      | ib_agc
     +----+-----------+----------+----------------------v----+
     | agc: peak path (attack, hold, regulation) -> vg       |
     |      mean path (integrator, boost) -> vsh             |
     |      feeds the core's replica of M10 (rest of vg)     |
     +--------------------------------------------------------+
       senses in and out
```

One file a block under `design/`: `tia_core.sp`, `s2d.sp`, `outbuf.sp`, `bias.sp`, the agc's
four leaves `agc_ref.sp` (references and servos), `agc_peak.sp` (peak path), `agc_mean.sp`
(mean path) and `agc_gate.sp` (parallel-device gate), `agc.sp` that joins them, and the top
`tia.sp` that joins the blocks with the estimated wire loads between them. The core
also holds M10's replica on a low-passed copy of `out` (`rep`) and a parallel feedback device
on its own gate line `vgp`, which rests just short of its threshold (0.12 V above `out` at tt).

## Results

Every row of the specification and of the project, with its worst figure over the five corners
with the core extracted from its layout (the other blocks as schematics), or over the 20
fixed-seed mismatch samples at tt for a mismatch row. The model column gives the Verilog-A
model's figure where a row reads the model; the model describes only the core's transimpedance
against DC light, so the other rows have none. Status is the sign-off's verdict: met at every
corner, or pending with the reason in `signoff/pending`. The datasheet, `doc/datasheet.rst`,
gives every row at each corner, the curves and the model's parameters.

The figures come from `.ci/run` on a clean clone of commit ba25eb5, 2026-12-24
(`signoff run signoff/tia.toml`, SIGNOFF OPEN, 25 of 27 spec items, with both planted faults
caught; the whole `.ci/run` took 2086 s of wall time). The stretch goal for the bandwidth (250 MHz) is missed
at slow_hot and slow_cold.

Settling is worst at fast_cold. There the shunt has not engaged when the settle bench's run ends
2 µs after the step, and the transimpedance still stands more than 1 dB below its steady state
at 1 mA, so the bench's figure at fast_cold is withdrawn. The recovery row reads met in the
sign-off, but its bench takes its final value while the tone is still settling; judged against
the transimpedance at 10 µA before the bright phase, recovery is longer than 1 µs at slow_hot
and fast_hot, so the row is missed there. Both come from the settle and recovery decks of the
CI run of edb26c0, run for longer (Design review table, review after the model and the split
AGC, E1). The start-up row, too, reads its final values from the end of its own run (pending
`startup_reference`).

| Row | Limit | Worst, core extracted (where) | Model (where) | Status |
|---|---|---|---|---|
| transimpedance | ≥ 66 dBOhm | 68.1 dBOhm (fast_hot) |  | met |
| transimpedance_mismatch | ≥ 66 dBOhm | 69.5 dBOhm (tt sample 2) |  | met |
| bandwidth | ≥ 150 MHz | 227 MHz (slow_hot) |  | met |
| phase_margin_inactive | ≥ 50 deg | 66.6 deg (slow_cold) |  | met |
| phase_margin_one_active | ≥ 50 deg | 63.1 deg (slow_cold) |  | met |
| phase_margin_both_active | ≥ 50 deg | 73.2 deg (tt) |  | met |
| phase_margin_inactive_mismatch | ≥ 50 deg | 76.1 deg (tt sample 2) |  | met |
| phase_margin_one_active_mismatch | ≥ 50 deg | 66.7 deg (tt sample 2) |  | met |
| phase_margin_both_active_mismatch | ≥ 50 deg | 71.5 deg (tt sample 19) |  | met |
| noise | ≤ 100 nA | 91.8 nA (fast_hot) |  | met |
| pulse_width | ≤ 15 % | 6.97 % (slow_cold) |  | met |
| pulse_width_mismatch | ≤ 15 % | 3.18 % (tt sample 13) |  | met |
| buffer_clipping | ≤ 1 dB | 0.51 dB (slow_hot) |  | met |
| settling | ≤ 300 ns | 520 ns (slow_hot); fast_cold worse, figure withdrawn |  | pending |
| power | ≤ 14 mW | 10.7 mW (tt) |  | met |
| function_typical | ≤ 1 dB | 0.264 dB (tt) |  | met |
| function | ≤ 1 dB | 0.914 dB (slow_hot) |  | met |
| startup | ≤ 20 us | 12.1 us (slow_hot) |  | met |
| model_agreement | ≤ 1.5 dB |  | 0.766 dB (fast_cold) | met |
| lower_corner | ≤ 1 MHz | 0.982 MHz (fast_hot) |  | met |
| agc_drop | ≤ 150 mV | 94.9 mV (slow_hot) |  | met |
| inactive_top | ≥ 5 uA | 5.62 uA (tt) |  | met |
| recovery | ≤ 1000 ns | 1000 ns (slow_cold) as read; over 1 us at slow_hot and fast_hot |  | met in the sign-off, missed |
| input_excursion | ≤ 0.2 V | 0.198 V (slow_cold) |  | met |
| pulse_sweep | ≤ 15 % | 6.91 % (slow_cold) |  | met |
| model_linear_top | ≥ 5 uA |  | 7.2 uA (slow_cold) | met |
| saturation_margin | ≥ 50 mV | -68.9 mV (slow_hot) |  | pending |

The drawn core alone (`signoff run signoff/tia_core.toml` in the same CI run, SIGNOFF PASS) has
zero DRC errors, an LVS match, and a core-loop phase margin of at least 71.6° against its
limit of 50°.

The Verilog-A model (`model/tia_agc.va`) gives the core's transimpedance at 10 MHz against DC
photocurrent across the three regions, from M10's resting resistance and the cascade's gain,
the peak path's regulation of M10's drop, and the shunt's share. Its parameters come from a
block run of the core and one of the agc at the same corner, and the model bench holds it to
the whole circuit's transistors from 10 nA to 2 mA. The planted fault
`regulation_threshold_slip` (a decimal slip in the agc's threshold resistor) moves the model's
linear range to 0.49 to 1.44 µA over the corners (CI run of ba25eb5) and is caught by
model_linear_top.

The AGC is reworked: a current that rises with absolute temperature biases its amplifiers, a
servo holds one finger of M10 at the resistance of an rppd and gives the core's replica its
current, the attack acts in proportion to the excess of the drop above its threshold, a pMOS
drives the shunt's divider, and the parallel feedback device is driven in proportion to how far
M10 has run out of drop and to `in`'s edge, so single pulses from 50 µA to 2 mA keep their
width. The peak path's thresholds are a copy of the rest servo's test current. A skip carries
the peak path through M15's dead zone after a step, and the mean path's boost is gated on
`vsh`. A gated release lifts the mean path's integrator while the driver is on and the drop is
low, so the shunt lets go after the light falls and the integrator comes back after a boost that
went too far. The class-AB transconductor meant to replace the boost and release did not land
(design notes), so settling stays open. The saturation row stays unmet at 2 mA,
where `vg` stands within 0.08 V of vdd by design (analysis and three attempts in the notes).
`doc/design_notes.rst` says what each attempt on the rows still open gave. The crossings of
the specification's ranges are recorded in `doc/crossings.rst`.

## Layout of the core

Only the core is drawn. `layout/tia_core.py` places the kit's PCells one by one and wires them
with plain shapes: the three stages in a row, with their pMOS above the nMOS and each gain-control
device beside its load; below them M11 beside `in`, M10P, and M10's four fingers with the
replica's one finger between them and a dummy at each end. R1 and R2 are 2 µm rppd strips
(R1 in the middle, five units of R2 on each side, a dummy at each end), the low-pass resistor is
folded into two 48 µm strips, and the capacitors take most of the area.

![Layout of tia_core](doc/tia_core_layout.png)

Each unit of R2 brings its own two contact heads, so the drawn R2 is about 11.7 kΩ where one
20 µm strip would be 10.4 kΩ. The divider's ratio is that of the units (1 to 10).

`signoff/tia_core.toml` signs off the drawn core alone: DRC, LVS, and the phase margin of its own
loop (bench `core_loop`) at four points of the AGC, each found by bisection at every corner:

| Point | Photocurrent | vg | vsh |
|---|---|---|---|
| rest | 10 nA | where the replica carries its 6 µA | 0 |
| mid | where M10 drops 20 mV | halfway from rest to vdd − 50 mV | 0 |
| full | 250 µA | vdd − 50 mV | 0 |
| shunt | 2 mA | vdd − 50 mV | where M11 sinks 1.7 mA |

## Tools

The project needs:

- `signoff`, the machine's sign-off command. It judges what the project has built; only a last
  line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the
  pending list `signoff/pending`.
- ngspice with the OSDI models of the kit, and the IHP SG13G2 kit under `$PDK_ROOT`
  (`/opt/pdk` by default).
- KLayout, which runs the kit's PCells to draw the core.
- OpenVAF (`openvaf`), which compiles the Verilog-A model for ngspice inside the model bench.
- python3 with venv, make and patch (`.ci/run` installs them). numpy, scipy, pytest and
  matplotlib go into a virtual environment under `build/venv`, which `make test`,
  `make typical` and `.ci/run` set up and put first on the PATH, since a system Python may
  refuse pip installs.

## Commands

On a fresh machine:

    make typical    # main job: the function and ac benches at tt, then their tables
    make test       # tests of the measurement scripts (pytest)
    make layout     # the core's GDS in build/layout (make typical builds it first)

`.ci/run` is the whole CI: it installs what it uses, runs `make test` and `make layout`, then
`signoff run` on each configuration, and prints the pending list and its wall time. `make poles`
prints each core stage's pole at tt and slow_cold, and `make layout-png` redraws the picture of
the layout.

The datasheet's curves and records are make targets outside CI, each run at tt unless named:

    make curves          # transimpedance and loop gain at a point of each region, input noise
    make pulse-plot      # the 2 mA pulse train, input and output overlaid
    make sensitivity     # output noise and PRBS-7 eye at 155.52 Mb/s, sensitivity for 1e-12
    make model-records   # the model bench at every corner, then the model to 15 mA

## Where things are

- `design/`: one SPICE subcircuit a block, with the reason for each size beside the device.
- `layout/`: the core's layout script and the script that draws its picture.
- `model/`: the Verilog-A model `tia_agc.va`, the model bench (`bench.py`, with the block runs'
  and sweeps' deck bodies), the fit and comparison code `fit.py`, and `records.py` for the
  records past CI's range.
- `benches/`: one ngspice deck a bench (ac, loop, noise, pulse, pulse_sweep, settle, recovery,
  power, function, startup, saturation, poles, curves, sensitivity, and core_loop for the drawn
  core) and the Python measurements run after pulse, pulse_sweep, settle, recovery, function and
  sensitivity.
- `crossings/`: the configuration of the crossings of the specification's ranges and the script
  that tabulates them (`make crossings`, outside CI); `doc/crossings.rst` records the last run.
- `tests/`: pytest tests of the measurements and of the model's fit, their input cases, and the
  planted faults.
- `doc/datasheet.rst`: the datasheet, with its plots and the tables that `doc/datasheet_table.py`
  and `model/records.py` generate; the plot scripts are under `doc/plots/`.
- `signoff/`: the configurations `tia.toml` and `tia_core.toml`, the copies of the locked limits,
  and the pending list.
- `doc/design_review.rst`: the project's review table, one line for each finding of the
  design review, of the second review of the plan, of the review of the first circuit and its
  revision, of the review after the corners and the drawn core, and of the findings of the
  review after the model and the split AGC taken up so far.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
