* written by hand: a Magic extraction of a shielded route, values in two units
C0 avss route 16.4231f
C1 route sub 1093.06a
C2 avss sub 8.17915f
