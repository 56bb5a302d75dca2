# NOWEL

NOWEL is an overcurrent detector hard macro for the 1.8 V PMOS low-dropout
regulators of a SKY130 power-management chip. It flags a 5 mA load to within
+-35 % untrimmed over corners, mismatch and -40 to 125 C, draws about 14 uA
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
transistors (`signoff run signoff/nowel.toml` on commit `RUNCOMMIT`,
2026-12-23). "Worst" is the worst figure over the five corners (tt, ss_hot,
ss_cold, ff_cold, ff_hot) and both dropouts, with mismatch where the row
asks for it. No figure here comes from an extracted layout or from the model.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
RESULTS_TABLE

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
A whole run took CITIME in CI on 8 cores.

## Files

| Path | Holds |
|---|---|
| `cir/` | one hand-written SPICE subcircuit per block; `nowel.spice` is the top level |
| `bench/` | plain ngspice testbenches, one per bench that the specification's rows name |
| `rtl/` | the wake-up sequencer and its co-simulation wrapper |
| `tools/gmid.py` | gm/ID, current density, ft and output conductance sweeps |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review table and the design failures met so far |
