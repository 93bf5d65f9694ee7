* Coast-Shaper capacitor core

* The drawn core: both CDAC sides, the four integration pieces, their switches and the gate bypass capacitors.
.subckt cap_core TOPP TOPN GATEP GATEN
+ DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ INT STACK GRST EQ VREF VDDA VSS
xdac DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TOPP TOPN VREF VDDA VSS cdac
xnet TOPP TOPN INT STACK GRST EQ GATEP GATEN VDDA VSS integration_network
.ends cap_core
