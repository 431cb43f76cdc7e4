.subckt abesin_wells VDNW VSS B1 B2 BR

* The MOS models carry no well junctions, and the kit's pw2dn and ps2dn diodes make the
* operating point singular on a current-fed well (their series resistance is about 1 nOhm).
* Each junction is the drain junction of a kit nfet held off, ad scaled by 0.36 to give
* the pw2dn capacitance at 1.3 V of reverse bias.
XJW1 VDNW VDNW VDNW B1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=150 as=0 pd=84 ps=0   $ p-well B1, 416 um2
XJW2 VDNW VDNW VDNW B2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=150 as=0 pd=84 ps=0   $ p-well B2, 416 um2
XJWR VDNW VDNW VDNW BR sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=43 as=0 pd=44 ps=0    $ replica well BR, 120 um2
XJDN VDNW VDNW VDNW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=576 as=0 pd=160 ps=0 $ deep n-well with its ring, 40 um x 40 um
.ends abesin_wells
