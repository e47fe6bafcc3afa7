* righolt
.subckt righolt INP INN OUTP OUTN VCM IBIAS CLK FAST PD HOLD READY VDD VSS
Xanalog INP INN OUTP OUTN VCM IBIAS CLK FAST PD FGRST OUTSEL INSEL HOLD CLKQ VDD VSS righolt_analog
Xseq CLKQ PD FAST FGRST OUTSEL INSEL READY VDD VSS righolt_seq
.ends righolt

.subckt righolt_analog INP INN OUTP OUTN VCM IBIAS CLK FAST PD FGRST OUTSEL INSEL HOLD CLKQ VDD VSS
Xbias IBIAS FAST PD FGRST VBN VFG VDD VSS righolt_bias
Xfgate INP INN OUTP OUTN VCM VFG FGRST OUTSEL INSEL FG1P FG1N FG2P FG2N FGCM FGREF VDD VSS righolt_fgate
Xstage1 FG1P FG1N FG2P FG2N VBN FAST A B Y VDD VSS righolt_stage1
Xstage2 A B Y PHI PHINO INSEL OUTSEL CMC VBN FAST OUTP OUTN VDD VSS righolt_stage2
Xcmfb FGCM FGREF VBN FAST OUTSEL PHI OUTP OUTN A B CMC VDD VSS righolt_cmfb
Xclkgen CLK PD PHI PHIB PHINO PHINOB HOLD CLKQ VDD VSS righolt_clkgen

* estimated wiring between blocks
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_a A VSS 10f
Cw_b B VSS 10f
Cw_phi PHI VSS 10f
Cw_phino PHINO VSS 10f
Cw_vfg VFG VSS 30f
Cw_cmc CMC VSS 10f
.ends righolt_analog
