* NOWEL overcurrent detector, top level
.subckt nowel PVIN VSS CTRL OUT VREF IBIAS PD FLAG_VALID FLAG
XPD PVIN VSS PD IBIAS ibi bn bp ncas pcas fgate fold iref csout nowel_pd
XBIAS PVIN VSS ibi bn bp ncas pcas nowel_bias
XVI PVIN VSS VREF bp pcas iref fgate fold nowel_vi
XCORE PVIN VSS PD CTRL OUT iref bn ncas csout FLAG_VALID FLAG nowel_core
XPASS PVIN CTRL OUT nowel_pass
.ends
