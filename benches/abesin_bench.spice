* Abesin bench parts

* digital pin driver, two kit inverters for real edges
.subckt abesin_drive VDD VSS A Y
X1 A VSS VSS VDD VDD M sky130_fd_sc_hd__inv_2
X2 M VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_2
.ends abesin_drive
