.subckt abesin VDD VSS VDNW IB IIN OUTP OUTN SCALE3 SCALE2 SCALE1 SCALE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ COPY_TRIM4 COPY_TRIM3 COPY_TRIM2 COPY_TRIM1 COPY_TRIM0 COPY_PARK CLK CMP_EN CMP
XBIAS VDD VSS IB PB PC PL VS0 VG BR IIN RF DACB NT abesin_bias
XCORE VDD VSS VDNW PB PC PL IB NT VS0 VG BR B1 B2 D5 D6 G3 G4 S N1 N2 abesin_core
XWELL VDNW VSS B1 B2 BR abesin_wells
XTRIM VDD VSS IIN RF DACB PB PC D5 D6 N1 N2 SCALE3 SCALE2 SCALE1 SCALE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP_EN
+ COPY_TRIM4 COPY_TRIM3 COPY_TRIM2 COPY_TRIM1 COPY_TRIM0 COPY_PARK abesin_trim
XOUT VDD VSS PB PC N1 N2 OUTP OUTN abesin_outstage
XCMP VDD VSS OUTP OUTN CLK CMP_EN CMP abesin_cmp
XCLAMP VDD VSS NT VS0 S B1 B2 BR abesin_clamp
.ends abesin
