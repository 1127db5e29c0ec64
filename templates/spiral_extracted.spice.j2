* spiral: own extraction of the drawn spiral
* Rendered by fouvo netlists from templates/spiral_extracted.spice.j2; do not edit.
* Magic counts the spiral's metal as wiring, so its plate capacitance to the
* shield stands here, half at each port, and the inductor2 view leaves it out.
.subckt spiral LA LB VSS
L1  LA  LB  VSS  inductor2  w={{ w }}u s={{ s }}u d={{ d_inner }}u nr_r={{ turns }}
C1  LA  VSS  {{ plate_half }}
C2  LB  VSS  {{ plate_half }}
.ends spiral
