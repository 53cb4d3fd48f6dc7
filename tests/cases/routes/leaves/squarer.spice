* squarer, extracted
.subckt squarer inp inn vbn_sq vss
Cw0 inp vss 1e-15
Cw1 inn vss 1e-15
Cw2 vbn_sq vss 1e-15
.ends squarer
