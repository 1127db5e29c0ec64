* spiral: schematic of the drawn spiral
* Rendered by fouvo netlists from templates/spiral.spice.j2; do not edit.
* The kit's deck reads d as the inner diameter and nr_r as the turn count.
.subckt spiral LA LB VSS
L1  LA  LB  VSS  inductor2  w={{ w }}u s={{ s }}u d={{ d_inner }}u nr_r={{ turns }}
.ends spiral
