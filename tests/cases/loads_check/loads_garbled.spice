* int1 loads with a capacitor line cut short
.subckt int1_loads_phase1 OUTP OUTN VCM
XCfeedforward_p OUTP VCM cap_cmim w=4u l=4u m=6
XCfeedforward_n OUTN VCM cap_cmim w=4u
.ends int1_loads_phase1
