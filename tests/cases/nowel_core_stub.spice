* Behavioral stand-in for the sensing core, set by the stub_* parameters of the deck
.subckt nowel_core PVIN VSS PD CTRL OUT IIN BN NCAS CSOUT FLAG_VALID FLAG

* mirror input, sinking the bench's 1 uA near 0.5 V
Rin IIN VSS 500k

* FLAG rises at stub_trip_us
Bflag FLAG VSS V = V(PVIN, VSS) * (time > {stub_trip_us * 1u} ? 1 : 0)
.ends
