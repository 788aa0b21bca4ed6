* placeholder
.subckt ensmill_bias vdd vss nbias pbias
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1
R1 vdd nbias 200k
R2 pbias vss 200k
.ends
