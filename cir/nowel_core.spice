* NOWEL sensing core: sense slice, reference mirror and comparator
.include nowel_slice.spice
.include nowel_mirror.spice
.include nowel_comp.spice

.subckt nowel_core PVIN VSS PD CTRL OUT IIN BN NCAS CSOUT FLAG_VALID FLAG
XSLICE PVIN CTRL OUT SNS nowel_slice
XMIRROR PVIN VSS IIN NCAS SNS FLAG FLAGB nowel_mirror
* RSW is brought up to the core so that the power-down bench reads the
* switch current across the SNS resistor under one name, drawn or not
XCOMP PVIN VSS PD SNS OUT BN CSOUT FLAG_VALID FLAG FLAGB RSW nowel_comp
.ends
