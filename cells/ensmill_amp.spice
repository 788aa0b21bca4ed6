* ensmill_amp: the buffer with its loop open (inn is a pin), for the loop
* benches: bias, range logic with its pull-down on heavy, and the core.
* The decks .include the leaf cells (ensmill_core, ensmill_bias and the
* generated ensmill_range) before this file.
.subckt ensmill_amp vdd vss inp inn out heavy
XBIAS vdd vss nbias pbias ensmill_bias
XRNG  vdd vss heavy sel_light sel_light_b ensmill_range
* vx and the compensation string's end vxc are one net here
XCORE vdd vss inp inn out nbias pbias sel_light sel_light_b vx vx ensmill_core
.ends ensmill_amp
