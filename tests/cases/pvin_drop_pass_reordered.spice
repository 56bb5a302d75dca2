* Stand-in pass array whose source port comes last
.subckt nowel_pass CTRL OUT PVIN
Bpass PVIN OUT I = 0
.ends
