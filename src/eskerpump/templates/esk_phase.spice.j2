{% import "macros.spice.j2" as spice %}
{{ spice.header("esk_phase", source) }}
.subckt esk_phase VIN VOUT VSS CT CB G1 G2 G3 G4
{{ spice.hv_nmos("XS1", "VIN", "G1", "CT", "VSS", switches.s1) }}
{{ spice.hv_nmos("XS2", "CT", "G2", "VOUT", "VSS", switches.s2) }}
{{ spice.hv_nmos("XS3", "CB", "G3", "VOUT", "VSS", switches.s3) }}
{{ spice.hv_nmos("XS4", "CB", "G4", "VSS", "VSS", switches.s4) }}
{{ spice.cmim("XCF", "CT", "CB", flying) }}
.ends
