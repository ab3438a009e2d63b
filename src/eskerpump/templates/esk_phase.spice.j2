{% import "macros.spice.j2" as spice %}
{% set row = [
    ("XS1", "s1", "VIN", "G1", "CT"),
    ("XS2", "s2", "CT", "G2", "VOUT"),
    ("XS3", "s3", "CB", "G3", "VOUT"),
    ("XS4", "s4", "CB", "G4", "VSS"),
] %}
{{ spice.header("esk_phase", source) }}
.subckt esk_phase VIN VOUT VSS CT CB G1 G2 G3 G4{% for _, key, _, gate, _ in row if switches[key].segmented %} {{ gate }}W{% endfor +%}
{% for name, key, drain_node, gate, source_node in row %}
{{ spice.hv_nmos(name, drain_node, gate, source_node, "VSS", switches[key]) }}
{% if switches[key].segmented %}
{{ spice.hv_nmos(name ~ "W", drain_node, gate ~ "W", source_node, "VSS", switches[key].wide_segment) }}
{% endif %}
{% endfor %}
{{ spice.cmim("XCF", "CT", "CB", flying) }}
.ends
