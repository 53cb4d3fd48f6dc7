* macro, extracted, with a transistor parameter that is unreadable
.subckt macro vss tail
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=two l=0.5
.ends macro
