* macro, extracted, with no transistor at all
.subckt macro vss tail
Cw1 tail vss 2e-15
.ends macro
