* ensmill_amp: the buffer with its loop open (inn is a pin), for the loop
* benches: bias, range logic with its pull-downs on heavy and bare, and the
* core. The decks .include the leaf cells (ensmill_core, ensmill_bias and
* the generated ensmill_range) before this file.
.subckt ensmill_amp vdd vss inp inn out heavy bare
XBIAS vdd vss nbias pbias ensmill_bias
XRNG  vdd vss heavy bare sel_light sel_light_b sel_bare ensmill_range
* vx and the compensation string's end vxc are one net here
XCORE vdd vss inp inn out nbias pbias sel_light sel_light_b sel_bare vx vx ensmill_core
.ends ensmill_amp
