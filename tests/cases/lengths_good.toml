# lengths written for a test
ln = 0.14
lp = 0.35
