* Bench-side parts shared by the Abesin decks (not part of the macro).
* abesin_drive: a digital level reaches a pin through a pair of kit inverters,
* so the macro sees the edges and drive of a real gate.
.subckt abesin_drive VDD VSS A Y
X1 A VSS VSS VDD VDD M sky130_fd_sc_hd__inv_2
X2 M VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_2
.ends abesin_drive
