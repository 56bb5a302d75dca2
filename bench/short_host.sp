* NOWEL short bench at the least host gate drive that the row holds for
.include short.inc
