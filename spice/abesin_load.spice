* abesin_load: the next stage's input as the benches see it (not part of the macro).
* Two res_high_po from OUTP and OUTN to VDD (Abesin architecture, block abesin_load).
* R_L = 500 kOhm: w = 0.69 um keeps the pair's 3 sigma mismatch near 0.55%;
* l = 1061 um gives 500 kOhm at tt and 27 C (325 Ohm/sq body plus heads, from an .op run).
* The kit's model carries the poly-to-substrate capacitance on the third terminal (VSS).
* It has no noise (isnoisy = 0): the noise bench adds 4kT/R_L for each load and says so.
.subckt abesin_load VDD VSS OUTP OUTN
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=1061
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=1061
.ends abesin_load
