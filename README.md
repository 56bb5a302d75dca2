# NOWEL

NOWEL is an overcurrent detector hard macro for the 1.8 V PMOS low-dropout
regulators of a SKY130 power-management chip. It flags a 5 mA load to within
+-35 % untrimmed over corners, mismatch and -40 to 125 C, draws about 15 uA
while on and only leakage in power-down, and is blanked after wake-up by a
small SystemVerilog sequencer.

It uses the resistor-less sense-FET technique. The pass device is 1000 equal
`pfet_01v8` units (W 16 L 1). One more unit, the sense unit, shares their
source (PVIN) and gate (CTRL), and a 5 uA reference I_REF is sunk from its
drain (SNS). Below 1000 x I_REF the sense unit needs more drain-source voltage
than the pass units to carry I_REF, so SNS sits below OUT. Above it SNS rises
past OUT and the comparator trips. The threshold depends on geometry and I_REF
alone.

I_REF comes from a V/I converter and a 1:5 cascoded NMOS mirror with
thirteen equal output fingers. While FLAG is high one finger is off, so FLAG
releases 1/13 below the trip current. The converter's OTA holds a 678 kohm
poly ladder about 152 mV above VREF at tt, through a deliberate offset from
an unequal load on its input pair. The offset rises with temperature, as the
ladder does, so the ladder current and the trip stay within 2 % from -40 to
125 C. The ladder's value puts the typical trip at 4.88 mA, below 5 mA
because the resistor corners spread the trip further up than down.

```
 PVIN ──┬───────────────┬──────────────────────────────────── detector supply
        │ 992 + 8 units │ sense unit
 CTRL ──┤   (pass)      ├── SNS ──┬──► comparator + ─► FLAG_RAW ─► AND ─┬─► FLAG
        │               │         │    OUT ──► comparator -            │
 OUT  ──┘               │         │                  FLAG_VALID ──►────┘
                        │         ├── 200k to OUT, SNS floor
                        │         └── 13 fingers of 5/13 uA, one off while FLAG
                        │   cascoded NMOS mirror 1:5 ◄─ 0.96 uA ◄─ V/I ◄─ VREF
 IBIAS ─► bias ─► OTA tail, comparator tail and sink, cascode gates
 PD ────► power-down clamps          CLK, RST_N, PD ─► sequencer ─► FLAG_VALID
```

The sensing core (`nowel_core`: the sense slice, the mirror and the
comparator) is drawn by a gdstk script from device cells of the kit's Magic
generator, and every row below simulates its extracted netlist. The V/I
converter, the master bias, the power-down switches and the rest of the pass
array stay schematic, with estimated wiring between the blocks.

![nowel_core layout](doc/nowel_core_layout.png)

The core measures 104.3 x 142.5 um (14,857 um2 by the sign-off's area
figure), most of it the mirror's 7 x 19 array of W 2 L 8 units with a ring of
dummies, in which every finger's five units and the input's thirteen have
their centroid on the array's centre. The slice (D P P P P S P P P P D in one
well) sits top left, and the comparator to its right, so that SNS and OUT
cross to the input pair side by side. The plot is made by
`python3 tools/layout_png.py build/gds/nowel_core.gds doc/nowel_core_layout.png`.

## Pins and host conditions

| Pin | Direction | Use |
|---|---|---|
| PVIN | supply | 1.62 to 1.98 V; pass and sense sources, detector supply |
| VSS | ground | every detector current returns here |
| CTRL | input | pass gate, driven by the host LDO's error amplifier |
| OUT | output | regulator output, PVIN - 0.2 V to PVIN - 0.6 V |
| VREF | input | 0.5 V from the chip reference, no DC load |
| IBIAS | input | 0.25 uA master bias, sunk. The trip moves about 0.08 %, and the release at ss_hot about 0.02 points of its %, for each % of IBIAS error (see Behaviour notes) |
| PD | input | power-down, active high |
| FLAG_VALID | input | from the sequencer (`rtl/nowel_seq.sv`), 16 clocks of 2 MHz after the synchronised release of PD. The sequencer's clock must run: without it FLAG_VALID never rises and FLAG stays masked |
| FLAG | output | overload: FLAG_RAW and FLAG_VALID. Every figure holds with 10 fF on FLAG. FLAG also switches finger 13 of the mirror, so it must drive one gate placed beside the macro. A heavier load, such as a long route, made FLAG toggle after the release at ff_cold. |

The figures below hold for this host. The benches model it in `bench/env.inc`.

| Host condition | Value |
|---|---|
| Error amplifier drive into CTRL | at least 25 uA, rail to rail. The short row from no load waits for the host to pull CTRL down: 0.80 us at 25 uA and 1.00 us at 20 uA at ss_cold (limit 1 us) |
| Output capacitor | 1 nF with 100 ohm in series; the host loop keeps 66 degrees or more at 0.5, 5 and 7.5 mA |
| VREF source resistance | 1 kohm |
| Clock | 2 MHz, and above 1.8 MHz, because FLAG_VALID can take 18 clock periods after PD falls and the wake-up limit is 10 us. Edges of 2 ns |
| FLAG load | 10 fF, one gate beside the macro |

## Results

Every row of the specification and of the project's own configuration, from
the CI run of commit `4a9b1f6` on a clean clone (`.ci/run` with an empty HOME
and `shared/` beside it, 2026-12-24: 22 min on 8 cores, 120.5 core-minutes
summed over the 615 simulator and tool runs of the three configurations, the
planted faults included). The CI run of commit `95cd260`, whose circuits are
the same and whose crossing row also runs ff_rc_high_cold, gave the same
figure in every row of `signoff/nowel.toml` (16 min on 8 cores, 93.5
core-minutes over 675 runs, with no other run of the project beside it). `nowel_core` was extracted by Magic in all 422
bench runs of `signoff/nowel.toml` that simulate cells (the three sequencer
runs simulate none) and the other blocks were schematic. The model columns
come from the `model` bench of the same run (Trip-current model). "Worst" is
the worst figure over the five corners (tt, ss_hot, ss_cold, ff_cold,
ff_hot) and both dropouts, with 30 mismatch samples where the row asks for
them. Where a row has two dropouts the tt column gives the worse of the two,
and for the mismatch rows it gives mean - 3 sigma to mean + 3 sigma; the
model gives its trip with the 3 sigma that it predicts from the terms'
spreads. The schematic of the core was last simulated row by row on commit
`75336a9`, before the temperature term and the lower bias, and is not
repeated here.

| Row | Limit | tt | Worst | Model, tt | Model, worst | Status |
|---|---|---|---|---|---|---|
| trip_tt: trip current at tt | 3.25 to 6.75 mA | 4.88 mA | (tt only) | 4.88 mA | (tt only) | met |
| trip: trip current, every corner and dropout | 3.25 to 6.75 mA | 4.88 mA | 4.38 (ss_hot) to 5.51 mA (ff_hot) | 4.88 mA | 4.37 (ss_hot) to 5.50 mA (ff_hot) | met |
| trip_mismatch: mean and 3 sigma of 30 samples | 3.25 to 6.75 mA | 4.50 to 5.20 mA | 3.97 (ss_cold) to 5.88 mA (ff_cold) | 4.48 to 5.27 mA | 3.95 (ss_cold) to 5.98 mA (ff_cold) | met |
| release: release below the trip | 3 to 12 % | 10.2 % | 11.1 % (ss_hot, 0.6 V) | | | met |
| release_fine (project): the same, both edges at a 0.2 ns step | 3 to 12 % | 10.2 % | 11.2 % (ss_hot, 0.6 V) | | | met |
| release_falls (project): FLAG falls at the release, 0.2 ns step | at most 1 | 1 | 1 | | | met |
| stability: V/I loop phase margin | at least 55 deg | | 82 deg (ff_hot) | | | met |
| quiet: supply current, load at 95 % of the trip | at most 20 uA | 14.7 uA | (tt only) | | | met |
| powerdown: current in power-down | at most 1 uA | 0.0075 uA | 0.024 uA (ff_hot) | | | met |
| startup: I_REF settled to 1 % after 100 us of power-down | at most 7 us | 2.97 us | 3.07 us (ss_cold) | | | met |
| startup_pulse (project): the same after a 30 ns power-down pulse | at most 7 us | 2.95 us | 3.37 us (ss_hot) | | | met |
| wake_time: FLAG_VALID after PD release | at most 10 us | 8.77 us | 8.78 us (ss_hot) | | | met |
| wake_correct: wrong FLAG samples while valid (load 0.5, 0.96, 1.5 of trip) | 0 | 0 | 0 | | | met |
| short: FLAG after a 1 ohm short, from no load and 2.5 mA | at most 1 us | 0.22 us | 0.22 us (ss_cold, no load) | | | met |
| short_host (project): the same with 25 uA of host drive | at most 1 us | 0.34 us | 0.79 us (ss_cold, no load) | | | met |
| trip_drift (project): trip at tt from -40 to 125 C against 27 C | -2 to 2 % | | -1.23 % (125 C) to 0.00 % | | | met |
| trip_mismatch_crossing (project): 30 samples at ss_rc_low_cold and ff_rc_high_hot, and since commit `bbf959f` at ff_rc_high_cold | 3.25 to 6.75 mA | | 3.87 (ff_rc_high_hot) to 6.26 mA (ss_rc_low_cold); ff_rc_high_cold, added after this run: 3.73 mA in the CI run of `95cd260` | | | met |
| core_ratio (core configuration): OUT current at the trip over the mirror input | 4750 to 5250 | 5070 | 5067 (ff_cold) to 5081 (ss_hot) | | | met |
| model_agreement: model against the extracted core | at most 3 % | | | 0.14 % | 0.37 % (ss_cold) | met |
| seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_routing: the sequencer | | | | | | met, see [Wake-up sequencer](#wake-up-sequencer) |
| trip_spread (stretch): within +-20 % with 3 sigma | 4.0 to 6.0 mA | 4.50 to 5.20 mA | 3.97 (ss_cold) to 5.88 mA (ff_cold) | 4.48 to 5.27 mA | 3.95 (ss_cold) to 5.98 mA (ff_cold) | missed, stretch |
| ripple (stretch): trip shift under 100 mV pk-pk, 100 kHz on PV_IN, worst of four phases | at most 4 % | 0.21 % | 0.54 % (ff_hot) | | | met, stretch |

The core's own configuration (`signoff/nowel_core.toml`) passes DRC in both
decks and LVS in the same run. The loop bench gives the ladder's offset above
VREF as 125 mV (ss_cold), 126 mV (ff_cold), 152 mV (tt), 180 mV (ss_hot) and
182 mV (ff_hot), and the host loop's phase margin as 66 degrees or more at
every corner. The core_ratio band takes the core's own error terms at their
nominal values (sense-to-pass error, mirror ratio, comparator offset and the
trip lag on the 1 mA/us ramp), with room for the layout's parasitics.

Outside CI, `make mc` runs the trip bench with 200 mismatch samples at the
two binding corners on the extracted core. On commit `4a9b1f6` (`make mc
JOBS=8`, 12 min, 98 core-minutes) it gave:

| Corner | Trip sigma | Samples, both dropouts | Mean and 3 sigma | Release over the samples |
|---|---|---|---|---|
| ff_cold | 0.17 mA (3.1 %) | 5.04 to 5.86 mA | 4.95 to 5.97 mA | 9.1 to 10.0 % |
| ss_cold | 0.145 mA (3.3 %) | 4.01 to 4.75 mA | 3.94 to 4.83 mA | 9.8 to 11.6 % |

Both ends stay inside 3.25 to 6.75 mA. The stretch band of 4.0 to 6.0 mA is
met at ff_cold and missed at ss_cold, and the two ends are 1.516 apart
against the band's 1.5 (Design failures, Trip spread within +-20 % (stretch)
out of reach).

### Supply current by block

The `budget` bench repeats the quiet bench's hold (load at 95 % of the trip,
tt) with a 0 V source in each block's PVIN and OUT connections and in IBIAS,
and checks that the blocks add up to the VSS current. From `signoff sim
signoff/nowel.toml quiet budget --corner tt` on commit `acb874b`:

| Block | Current | Of which |
|---|---|---|
| nowel_core (sense slice, mirror, comparator) | 10.91 uA | comparator tail 4.01 uA, common-source sink 2.09 uA, I_REF and the rest 4.81 uA |
| nowel_vi (V/I converter) | 2.39 uA | ladder 0.96 uA, fold copy 0.96 uA, OTA tail 0.47 uA |
| nowel_bias (bias lines) | 1.11 uA | BP leg 0.5 uA, NCAS leg 0.47 uA, PCAS leg 0.12 uA |
| IBIAS (master bias) | 0.25 uA | |
| nowel_pd (power-down switches) | 0.01 uA | |
| Sum | 14.66 uA | VSS current 14.66 uA |

The split inside nowel_vi and nowel_bias is by design (their legs are not
measured one by one); the core's tail and sink are read by the bench.
The project aims at about 14 uA. The comparator's current binds, because its
lag sets the release at ss_hot (Design failures, Supply current toward
14 uA), so the aim stays in `signoff/pending`.

Pending rows and parts, with their reasons, are listed in `signoff/pending`,
which CI prints after every run.

## Behaviour notes

- A load step that overshoots the pass current past the trip can leave FLAG
  set while the load then sits inside the hysteresis band, because FLAG
  releases only 1/13 below the trip. A step from 0 to 4.0 mA in 10 ns at
  ss_hot and 0.2 V dropout held FLAG until the load was removed.
- FLAG is FLAG_RAW gated by FLAG_VALID inside the core, and finger 13 follows
  FLAG, so during the wake-up blank all thirteen fingers stay on and the
  detector wakes up judging the load against the trip point.
- The short to ground is seen through the pass current, so its delay from no
  load depends on how fast the host pulls CTRL down (host conditions above).
- The integrator must keep the sequencer's 2 MHz clock running while the
  detector is in use. FLAG_VALID rises only on clock edges, so with the clock
  stopped it stays low after PD is released, FLAG stays masked and an
  overload is never flagged. PD and RST_N still clear FLAG_VALID without a
  clock. The sequencer's testbench stops the clock before and after
  FLAG_VALID rises and checks this.
- The trip rests on the sense unit and the pass units seeing the same PVIN.
  Metal between their sources moves it by about -1.25 %/mV of drop at tt and
  -1.7 %/mV at ff_cold (the `pvin_drop` bench, see the datasheet), so the
  drawn pass array must tie the sense unit's source among the pass units.
- The trip and the release follow the master bias, because the V/I
  converter's offset follows its tail current and the comparator's bias lines
  recover more slowly at lower current. +10 % of IBIAS raised the ladder
  current 0.59 to 0.89 % (schematic operating points at ss_cold, tt and
  ff_hot), and 0.9 times IBIAS took the release at ss_hot and 0.6 V dropout
  from 11.27 to 11.48 % (trip bench on 713b462, outside sign-off). No row
  holds an IBIAS tolerance yet (`signoff/pending`).
- A power-down pulse as short as 30 ns is a full power-down: the wake-up kick
  lines reset within it. Start-up after such a pulse took 1.61 to 3.37 us
  over the corners, against 2.53 to 3.07 us after a long power-down
  (`startup_pulse` and `startup` in the CI run of `4a9b1f6`).
- Outside the dropout range the trip moves. With OUT 10 mV below PVIN it was
  5.68 mA at tt, 17 % above the figure at 0.2 V.

## Wake-up sequencer

The sequencer (`rtl/nowel_seq.sv`) holds FLAG_VALID low while the analog part
settles after power-down. PD high or RST_N low clears every flop at once, so
FLAG_VALID falls without a clock. The release of the clear passes a two-flop
synchroniser, and FLAG_VALID rises on the 16th clock edge after the
synchronised release. Counted from the release of the clear, that is the 18th
rising edge, 8.5 to 9.0 us after PD falls at 2 MHz.

| Port | Direction | Use |
|---|---|---|
| clk | input | 2 MHz clock |
| rst_n | input | chip reset, active low, asynchronous |
| pd | input | power-down, active high, asynchronous |
| flag_valid | output | to the core's FLAG_VALID input |

### Verification

The testbench (`bench/seq/nowel_seq_tb.sv`) runs 6000 random steps from a
fixed seed in Icarus. A step releases the clear, pulses pd or rst_n for 0.1 ns
to four clocks, or asserts them, with holds of up to 60 clocks, so that the
blank is cut short at every count and also runs well past its end. Every
change falls either anywhere in the cycle or 0.1 to 3 ns from a rising clock
edge. The reference model is an edge counter written from the rule above
rather than from the RTL, and the testbench compares flag_valid with it after
every clock edge and every input change. The `failures` figure is the number
of mismatches plus the number of coverage bins that the run never reached
(valid rises, clears while counting, clears while valid, clears after 16 or
more valid clocks, pulses shorter than 50 ns, changes near an edge, and five
bins of the stopped clock: stops while counting and while valid, releases and
clears while stopped, and stops of 18 clocks or more after a release).

The reset test (`bench/seq/nowel_seq_reset_tb.sv`) starts nine copies of the
sequencer with every input and flop unknown. Each copy is reset by rst_n
alone, by pd alone or by both, with the clock running, stopped low or stopped
high, and then released. Its outputs are sampled every 125 ns over four clocks
in reset and twenty after the release, past the rise of flag_valid, and
`unknown_outputs` counts the copies whose output was ever X or Z. The test
connects the sequencer by `.*`, so an output added later without a net here
stops the compile. It gives no figure when the outputs are already known
before the reset, since it would then not start from X, or when a copy with
the clock running still holds flag_valid at 0 at the end, since it would then
have seen only the reset value.

The flow script (`tools/seq_flow.py`) runs the stock OpenROAD flow for
sky130hd on `flow/nowel_seq/config.mk` in `build/seq_flow` (under sign-off, in
the bench's own run folder). It then loads the final database, SDC and SPEF
in OpenROAD and takes the worst setup and hold slack of the slow corner
(ss, 100 C, 1.60 V) and the fast one (ff, -40 C, 1.95 V). The SDC derates
every delay by 0.95 early and 1.05 late, and gives the host a fifth of the
period on pd and rst_n and the core a fifth on flag_valid. The `violations`
figure is the detailed router's DRC count plus the nets with antenna
violations. The script fails, and prints no figure, when the flow stops or a
report, corner or line is missing or unreadable.

The port budgets count from the mean clock arrival at the registers once the
tree is built. The flow therefore skips its own timing repair after clock-tree
synthesis, and `post_cts.tcl` reads the SDC again and repairs. Budgets
counted from the ideal clock would ask for the tree's latency again as hold
delay on the reset inputs. Two delay cells still sit on pd and on the
internal clear. They come from the 0.1 ns hold margin, because the removal
slack of the counter's reset pins was 0.095 ns before the repair.

| Row | Limit | Figure | Status |
|---|---|---|---|
| seq_bench: testbench failures | 0 | 0 in 49,676 checks | met |
| seq_reset: unknown outputs after reset | 0 | 0 in 9 cases | met |
| seq_setup_slack: worst setup slack, 5 % derate | at least 0 ns | 396.94 ns | met |
| seq_hold_slack: worst hold slack, 5 % derate | at least 0 ns | 0.145 ns | met |
| seq_routing: DRC and antenna violations after routing | 0 | 0 | met |

The figures come from the CI run of commit `4a9b1f6` (Results). On commit
`5e5022d` the slack of the slow corner bound the setup (fast 398.77 ns) and
the fast corner the hold (slow 0.600 ns), with the same worst figures.

The planted fault `tests/faults/seq_blank_one_clock_short.patch` makes the
counter stop one count early, so the blank is one clock short. The CI run of
commit `4a9b1f6` caught it through seq_bench with 632 failures in 49,676
checks, with the clean copy passing.

## Use

| Command | What it does |
|---|---|
| `make trip` | trip bench at tt, both dropouts; prints the trip current |
| `make python-packages` | installs the Python packages of `requirements.txt`, which the layout, the tests and the plots need; the targets that need them run it first |
| `make test` | pytest on the project's Python, then `signoff run` on each configuration in `signoff/`, the extracted-core check, and the pending list |
| `make gds` | the core's layout, `build/gds/nowel_core.gds` |
| `make mc` | trip bench with 200 mismatch samples at ff_cold and ss_cold, outside CI |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (`doc/crossings.rst`) |
| `make plots` | the datasheet's plot runs and `tools/datasheet_plots.py`, outside CI; `MC=folder` names a finished `make mc` |
| `make gmid` | gm/ID tables of every device type at the five corners, in `build/gmid/` |
| `make seq-bench` | sequencer testbench in Icarus; prints `failures` |
| `make seq-reset` | sequencer reset test in Icarus; prints `unknown_outputs` |
| `make seq-lint` | Verilator lint of the sequencer |
| `make seq-flow` | stock OpenROAD flow of the sequencer, in `build/seq_flow`; prints slack and violations |
| `make delay` | delay tables of the L 0.5 inverter and the comparator's stages at the five corners, in `build/delay/` |
| `signoff sim signoff/nowel.toml budget --corner tt` | supply current by block at the quiet bench's hold |
| `signoff sim signoff/nowel.toml pvin_drop --corner tt --at r_pvin=0.1` | trip shift with a resistance in the pass array's source |
| `signoff sim signoff/nowel.toml drift --corner tt --at temp=-40,125` | trip against its 27 C value at other temperatures |

`make test` is the test command that CI runs (`.ci/run`).

The project needs `signoff`, the sign-off tool installed on the machine.
It runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
Kind `models` does not check which blocks were simulated extracted, so
`tools/check_extracted.py` reads every bench run after the sign-off and fails
if one that simulates cells took `nowel_core` from its schematic (the
sequencer's benches run in Icarus and OpenROAD and simulate no cells). The sign-off table marks every
row "met on the schematic" while any block is schematic; that is listed in
`signoff/pending`. A whole `.ci/run` of commit `4a9b1f6` on a clean clone,
with an empty HOME and `shared/` beside it, took 22 min on 8 cores, with the
model, the sequencer's flow and four planted faults in the run, and gave
SIGNOFF PASS for every configuration. `make test` ends with
`tools/run_time.py`, which sums each run's time from its log in the run
folders: 120.5 core-minutes there, so a 2-core machine needs about an hour.
The CI run of `95cd260` took 16 min and 93.5 core-minutes over 675 runs.

## Files

| Path | Holds |
|---|---|
| `cir/` | one hand-written SPICE subcircuit per block; `nowel.spice` is the top level |
| `layout/` | gdstk scripts: `kit.py` draws device cells with the kit's Magic generator, one script per block of the core, and `nowel_core.py` places and joins them |
| `bench/` | plain ngspice testbenches, one per bench that the rows name; `crossings/` holds the crossing configuration, `plots/` the waveform benches of the datasheet, and `seq/` the sequencer's testbench and reset test |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `flow/` | the sequencer's OpenROAD flow configuration, SDC and slack query |
| `model/` | the trip-current model of errors and noise, run as the `model` bench |
| `tools/` | gm/ID and delay sweeps, the supply-current budget, the PVIN drop bench, the extracted-core check, the run-time sum, the layout plot, the datasheet plots, and the sequencer's Icarus and flow scripts |
| `signoff/` | the locked limits, the three configurations and the pending list |
| `tests/` | pytest for the tools, the model and the bench measurements (stand-in macros in `tests/cases/`), and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plots, the design review, the design failures met so far, the crossing runs and the trip-current model |
