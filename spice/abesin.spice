* abesin: the Abesin macro, hand-written top (Abesin architecture, section "Pins").
* It wires the five blocks; it holds no device of its own.
* Pins: VDD VSS VDNW; IB (2 uA in); IIN (+-Ib/2 in); OUTP OUTN (sink Idc +- Iout);
* SCALE3..0 (input-scale code); TRIM5..0 (offset code); CLK CMP_EN (comparator
* clock and enable); CMP (comparator decision).
.subckt abesin VDD VSS VDNW IB IIN OUTP OUTN SCALE3 SCALE2 SCALE1 SCALE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK CMP_EN CMP
XMIR VDD VSS IB PB PC VS0 VG BR G3 G4 D5 D6 N1 N2 S IIN RF DACB abesin_mirrors
XCORE VDD VSS VDNW VS0 VG BR B1 B2 D5 D6 G3 G4 S N1 N2 IB abesin_core
XTRIM VDD VSS IIN RF DACB PB PC D5 D6 N1 N2 SCALE3 SCALE2 SCALE1 SCALE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP_EN abesin_trim
XOUT VDD VSS PB PC N1 N2 OUTP OUTN abesin_outstage
XCMP VDD VSS OUTP OUTN CLK CMP_EN CMP abesin_cmp
.ends abesin
