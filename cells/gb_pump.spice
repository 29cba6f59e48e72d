* gb_pump: four repeated gb_stage in series, hand-written (a level above the leaf cells; decks
* .include this file and gb_stage comes from the cell list).
* Ports: VIN (photodiode input, first stage's IN), VOUT (the rail, last stage's OUT), P1, P2
* (the two phases from gb_osc, 0..VIN), VSS.
* The phases alternate from stage to stage, so that each flying node hands its charge to the
* next stage's node of the same name, which is on the opposite phase: the chains A1-A2-A3-A4
* and B1-B2-B3-B4 are then two Dickson-like ladders in antiphase. The stage is symmetric in A
* and B, so this is the same circuit as equal phases with its nodes renamed; it keeps the
* instances' node names in step with the charge flow.
* At rest (P1 high, P2 low) every stage holds one flying node at its OUT and the other at its IN.
.subckt gb_pump VIN VOUT P1 P2 VSS
X1 VIN N1 P1 P2 VSS gb_stage
X2 N1 N2 P2 P1 VSS gb_stage
X3 N2 N3 P1 P2 VSS gb_stage
X4 N3 VOUT P2 P1 VSS gb_stage
.ends gb_pump
