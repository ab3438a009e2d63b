* esk_phase of the first hand-set design point, as committed before the wide segments (netlist/esk_phase.spice at 21c03a5), for the test that an unsegmented point renders it unchanged
.subckt esk_phase VIN VOUT VSS CT CB G1 G2 G3 G4
XS1 VIN G1 CT VSS sg13_hv_nmos w=120u l=0.45u ng=6 m=1
XS2 CT G2 VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=6 m=1
XS3 CB G3 VOUT VSS sg13_hv_nmos w=120u l=0.45u ng=6 m=1
XS4 CB G4 VSS VSS sg13_hv_nmos w=120u l=0.45u ng=6 m=1
XCF CT CB cap_cmim w=65.83u l=65.83u m=2
.ends
