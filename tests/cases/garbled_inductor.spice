* -----------------------------------------------------------------------------
* garbled_inductor.spice   Series R-L with a garbled inductor value
* -----------------------------------------------------------------------------

* L1 reads 4.3x4e-08; ngspice would take it as 4.3 H
.subckt garbled P1 P2 REF
L1  P1  n1  4.3x4e-08
R1  n1  P2  5  tc1=0.00353
.ends garbled
