.subckt abesin_quad VDD VSS VDNW IB IIN_I IIN_Q OUTP_I OUTN_I OUTP_Q OUTN_Q SCALE3 SCALE2 SCALE1 SCALE0
+ TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0 TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0
+ COPY_TRIM_I4 COPY_TRIM_I3 COPY_TRIM_I2 COPY_TRIM_I1 COPY_TRIM_I0 COPY_PARK_I
+ COPY_TRIM_Q4 COPY_TRIM_Q3 COPY_TRIM_Q2 COPY_TRIM_Q1 COPY_TRIM_Q0 COPY_PARK_Q
+ CLK CMP_EN_I CMP_EN_Q CMP_I CMP_Q

* SHARED BIAS AND MIRROR LINES
XBIAS VDD VSS IB PB PC PL VS0_I VG_I BR_I IIN_I RF_I DACB_I NT abesin_bias
XFEED VDD VSS IB PB PC VS0_Q VG_Q BR_Q IIN_Q RF_Q DACB_Q abesin_feed

* CHANNEL I
XCORE_I VDD VSS VDNW PB PC PL IB NT VS0_I VG_I BR_I B1_I B2_I D5_I D6_I G3_I G4_I S_I N1_I N2_I abesin_core
XWELL_I VDNW VSS B1_I B2_I BR_I abesin_wells
XTRIM_I VDD VSS IIN_I RF_I DACB_I PB PC D5_I D6_I N1_I N2_I SCALE3 SCALE2 SCALE1 SCALE0
+ TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0 CMP_EN_I
+ COPY_TRIM_I4 COPY_TRIM_I3 COPY_TRIM_I2 COPY_TRIM_I1 COPY_TRIM_I0 COPY_PARK_I abesin_trim
XOUT_I VDD VSS PB PC N1_I N2_I OUTP_I OUTN_I abesin_outstage
XCMP_I VDD VSS OUTP_I OUTN_I CLK CMP_EN_I CMP_I abesin_cmp

* CHANNEL Q
XCORE_Q VDD VSS VDNW PB PC PL IB NT VS0_Q VG_Q BR_Q B1_Q B2_Q D5_Q D6_Q G3_Q G4_Q S_Q N1_Q N2_Q abesin_core
XWELL_Q VDNW VSS B1_Q B2_Q BR_Q abesin_wells
XTRIM_Q VDD VSS IIN_Q RF_Q DACB_Q PB PC D5_Q D6_Q N1_Q N2_Q SCALE3 SCALE2 SCALE1 SCALE0
+ TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 CMP_EN_Q
+ COPY_TRIM_Q4 COPY_TRIM_Q3 COPY_TRIM_Q2 COPY_TRIM_Q1 COPY_TRIM_Q0 COPY_PARK_Q abesin_trim
XOUT_Q VDD VSS PB PC N1_Q N2_Q OUTP_Q OUTN_Q abesin_outstage
XCMP_Q VDD VSS OUTP_Q OUTN_Q CLK CMP_EN_Q CMP_Q abesin_cmp

* START-UP CLAMPS
XCLAMP_I VDD VSS NT VS0_I S_I B1_I B2_I BR_I abesin_clamp
XCLAMP_Q VDD VSS NT VS0_Q S_Q B1_Q B2_Q BR_Q abesin_clamp
.ends abesin_quad
