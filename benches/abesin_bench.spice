* Abesin bench parts

* digital pin driver, two kit inverters for real edges
.subckt abesin_drive VDD VSS A Y
X1 A VSS VSS VDD VDD M sky130_fd_sc_hd__inv_2
X2 M VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_2
.ends abesin_drive

* copy trim held at 10000b and the copies in use, for benches without the search
.subckt abesin_copy_mid VDD VSS C4 C3 C2 C1 C0 PARK
X4 VSS VSS VSS VDD VDD C4 sky130_fd_sc_hd__inv_2
X3 VDD VSS VSS VDD VDD C3 sky130_fd_sc_hd__inv_2
X2 VDD VSS VSS VDD VDD C2 sky130_fd_sc_hd__inv_2
X1 VDD VSS VSS VDD VDD C1 sky130_fd_sc_hd__inv_2
X0 VDD VSS VSS VDD VDD C0 sky130_fd_sc_hd__inv_2
XP VDD VSS VSS VDD VDD PARK sky130_fd_sc_hd__inv_2
.ends abesin_copy_mid
