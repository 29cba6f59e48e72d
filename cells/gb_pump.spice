* gb_pump: four gb_stage in series

* Phases swap from stage to stage, so each flying node hands its charge to the next stage's node
* of the same name; at rest (P1 high, P2 low) every stage holds one flying node at OUT.
.subckt gb_pump VIN VOUT P1 P2 VSS
X1 VIN N1 P1 P2 VSS gb_stage
X2 N1 N2 P2 P1 VSS gb_stage
X3 N2 N3 P1 P2 VSS gb_stage
X4 N3 VOUT P2 P1 VSS gb_stage
.ends gb_pump
