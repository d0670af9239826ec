* ---------------------------------------------------------------------------
* core.spice  The drawn unit: csa and stage3
* ---------------------------------------------------------------------------

.subckt core in csaout rg0 rg1 rg2 vbp rst slp vdd vss
Xcsa in x2 csaout vbp rst slp vdd vss csa
Xs3  x2 csaout rg0 rg1 rg2 slp vdd vss stage3
.ends core
