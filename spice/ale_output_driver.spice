* ale_output_driver: rail-to-rail class-ab output driver
.subckt ale_output_driver INP INN OUT TPIN IBIAS PD TEST LP VDD VSS VDDO VSSO
xbias IBIAS PD PDB LP LPB VBN VBP VBPT VCN VCP GN VLIM VDD VSS aod_bias
xin INP INN DNP DNM DPP DPM PDB VBPT VDD VSS aod_inpair
xsum DNP DNM DPP DPM GP GN VABP VABN VBP VCP VCN VDD VSS aod_summing
xab GP GN VABP VABN PD PDB LPB VBP VDD VSS aod_classab
xout GP GN OUT NREP PD PDB LP LPB VLIM VDDO VSSO aod_output
xtest TEST NREP TPIN VDD VSS aod_test
.ends ale_output_driver
