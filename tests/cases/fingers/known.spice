* macro, extracted: three fingers of one tail, two of a pair device written
* drain-first and source-first, a lone finger of another length, a MIM and caps
.subckt macro vdd vss inp outn tail
X0 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 vss vbn tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X2 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X4 tail inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X5 tail vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X6 outn vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 tail vbp vss vss sky130_fd_pr__nfet_01v8 ad=4.1895k pd=1 as=1 ps=1 w=2 l=0.5
Cw0 inp outn 1.5e-16
Cw1 tail vss 2e-15
.ends macro
