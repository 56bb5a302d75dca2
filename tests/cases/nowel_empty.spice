* nowel left out
