{% import "macros.spice.j2" as spice %}
{{ spice.header("esk_sw", source) }}
.subckt esk_sw D G S VSS
{{ spice.hv_nmos("XM1", "D", "G", "S", "VSS", switches.s1) }}
.ends
