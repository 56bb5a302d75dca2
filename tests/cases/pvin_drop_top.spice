* Stand-in top level for the PVIN drop bench: a sense unit in the core and the pass array apart
.subckt nowel PVIN VSS CTRL OUT VREF IBIAS PD FLAG_VALID FLAG
XCORE PVIN VSS CTRL FLAG_VALID FLAG pvin_core_stub
XPASS PVIN CTRL OUT nowel_pass
CWFLAG FLAG VSS 5f
.ends
