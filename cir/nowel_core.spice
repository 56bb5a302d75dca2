* NOWEL sensing core: sense slice, reference mirror and comparator
.include nowel_slice.spice
.include nowel_mirror.spice
.include nowel_comp.spice

.subckt nowel_core PVIN VSS PD CTRL OUT IIN BN NCAS CSOUT FLAG_VALID FLAG
XSLICE PVIN CTRL OUT SNS nowel_slice
XMIRROR PVIN VSS IIN NCAS SNS FLAG FLAGB nowel_mirror
XCOMP PVIN VSS PD SNS OUT BN CSOUT FLAG_VALID FLAG FLAGB nowel_comp
.ends
