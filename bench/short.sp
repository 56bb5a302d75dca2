* NOWEL short bench: OUT shorted to ground through 1 ohm at 3 us, host drive 100 uA
.param host_ua=100
.include short.inc
