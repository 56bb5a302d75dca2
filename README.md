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

I_REF comes from a V/I converter (VREF across a 500 kohm poly ladder) and a
1:5 cascoded NMOS mirror with thirteen equal output fingers. While FLAG is
high one finger is off, so FLAG releases 1/13 below the trip current.

```
 PVIN ──┬───────────────┬──────────────────────────────────── detector supply
        │ 992 + 8 units │ sense unit
 CTRL ──┤   (pass)      ├── SNS ──┬──► comparator + ─► FLAG_RAW ─► AND ─┬─► FLAG
        │               │         │    OUT ──► comparator -            │
 OUT  ──┘               │         │                  FLAG_VALID ──►────┘
                        │         ├── 200k to OUT, SNS floor
                        │         └── 13 fingers of 5/13 uA, one off while FLAG
                        │   cascoded NMOS mirror 1:5 ◄─ 1 uA ◄─ V/I ◄─ VREF
 IBIAS ─► bias ─► OTA tail, comparator tail and sink, cascode gates
 PD ────► power-down clamps          CLK, RST_N, PD ─► sequencer ─► FLAG_VALID
```

## Results

Every row of the specification, from one whole sign-off run on schematic
transistors (`signoff run signoff/nowel.toml` on commit `3cf26d3`,
2026-12-23). "Worst" is the worst figure over the five corners (tt, ss_hot,
ss_cold, ff_cold, ff_hot) and both dropouts, with mismatch where the row
asks for it. No figure here comes from an extracted layout or from the model.
The same run gives the ladder voltage against VREF (loop bench) as -0.03 to
+0.66 mV, and the host loop's phase margin at 0.5, 5 and 7.5 mA as 66 degrees
or more at every corner.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| trip_tt: trip current at tt | 3.25 to 6.75 mA | 5.08 mA | (tt only) | met |
| trip: trip current, every corner and dropout | 3.25 to 6.75 mA | 5.08 mA | 4.35 (ss_hot) to 5.92 mA (ff_cold) | met |
| trip_mismatch: mean and 3 sigma of 30 samples | 3.25 to 6.75 mA | 4.73 to 5.46 mA | 4.08 (ss_hot) to 6.42 mA (ff_cold) | met |
| release: release below the trip | 3 to 12 % | 9.8 % | 10.6 % (ss_hot, 0.6 V) | met |
| stability: V/I loop phase margin | at least 55 deg | 78 deg | 76 deg (ff_hot) | met |
| quiet: supply current, load at 95 % of the trip | at most 20 uA | 15.0 uA | (tt only) | met |
| powerdown: current in power-down | at most 1 uA | 0.006 uA | 0.023 uA (ff_hot) | met |
| startup: I_REF settled to 1 % | at most 7 us | 2.4 us | 2.8 us (ss_hot) | met |
| wake_time: FLAG_VALID after PD release | at most 10 us | 8.59 us | 8.93 us (ss_cold) | met |
| wake_correct: wrong FLAG samples while valid (load 0.5, 0.96, 1.5 of trip) | 0 | 0 | 0 | met |
| short: FLAG after a 1 ohm short | at most 1 us | 0.22 us | 0.22 us (tt, from no load) | met |
| model_agreement: model against transistors | at most 3 % | | | pending: model not built |
| seq_bench: sequencer bench failures | 0 | | | pending: bench not built |
| seq_reset: unknown outputs after reset | 0 | | | pending: test not built |
| seq_setup_slack, seq_hold_slack: slack at slow and fast corners | at least 0 ns | | | pending: flow not built |
| seq_routing: routing and DRC violations | 0 | | | pending: flow not built |
| trip_spread (stretch): within +-20 % with 3 sigma | 4.0 to 6.0 mA | 4.73 to 5.46 mA | 4.08 to 6.42 mA (ff_cold) | missed, stretch |
| ripple (stretch): trip shift under 100 mV pk-pk, 100 kHz on PV_IN | at most 4 % | 0.49 % | 0.53 % (ss_cold) | met, stretch |

Pending rows and parts, with their reasons, are listed in `signoff/pending`,
which CI prints after every run.

## Use

| Command | What it does |
|---|---|
| `make trip` | trip bench at tt, both dropouts; prints the trip current |
| `make test` | pytest on the project's Python, then `signoff run signoff/nowel.toml` whole, then the pending list |
| `make gmid` | gm/ID tables of every device type at the five corners, in `build/gmid/` |

`make test` is the test command that CI runs (`.ci/run`).

The project needs `signoff`, the sign-off tool installed on the machine.
It runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
A whole `.ci/run` of commit `674fc4b` on a clean clone, with an empty HOME,
took 2 min 29 s on 8 cores, of which `make test` took 148 s.

## Files

| Path | Holds |
|---|---|
| `cir/` | one hand-written SPICE subcircuit per block; `nowel.spice` is the top level. The regular finger list of `nowel_mirror` was typed out once by a short script and has been edited by hand since |
| `bench/` | plain ngspice testbenches, one per bench that the specification's rows name |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `tools/gmid.py` | gm/ID, current density, ft and output conductance sweeps |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review table and the design failures met so far |
