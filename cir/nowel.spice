* NOWEL overcurrent detector, top level
.subckt nowel PVIN VSS CTRL OUT VREF IBIAS PD FLAG_VALID FLAG
XPD PVIN VSS PD IBIAS ibi bn bp ncas pcas fgate fold iref csout nowel_pd
XBIAS PVIN VSS ibi bn bp ncas pcas nowel_bias
XVI PVIN VSS VREF bp pcas iref fgate fold nowel_vi
XCORE PVIN VSS PD CTRL OUT iref bn ncas csout FLAG_VALID FLAG nowel_core
XPASS PVIN CTRL OUT nowel_pass

* Estimated wiring between the blocks, about 0.15 fF/um of met2 over the
* lengths of the macro floorplan; the drawn core carries its own extracted wiring
CWBN bn VSS 15f
CWNCAS ncas VSS 15f
CWIREF iref VSS 15f
CWCSOUT csout VSS 10f
CWPCAS pcas VSS 10f
CWBP bp VSS 10f
CWFGATE fgate VSS 10f
CWFOLD fold VSS 10f
CWIBI ibi VSS 5f
CWFLAG FLAG VSS 5f
.ends
