{% import "macros.spice.j2" as spice %}
{% set domains = {
    "s1": ("CT", "BS1"),
    "s2": ("VOUT", rails["s2"]),
    "s3": ("CB", "BS3"),
    "s4": ("VSS", rails["s4"]),
} %}
{% set names = ["s1", "s2", "s3", "s4"] %}
{{ spice.header("esk_gdrv", source) }}
.subckt esk_gdrv VIN VOUT VSS VDRV VQ CT CB BS1 BS3 IN1 IN2 IN3 IN4{% for name in names if name ~ "w" in drivers %} IN{{ name[1] }}W{% endfor %} R1 R3 G1 G2 G3 G4{% for name in names if name ~ "w" in drivers %} G{{ name[1] }}W{% endfor +%}
{% for key, chain in drivers.items() %}
{% set low, high = domains[chain.domain] %}
{% set label = key[1:] | upper %}
{% set family = "hv" if chain.hv else "lv" %}
{% for stage in chain.stages %}
{% set input = "IN" ~ label if loop.first else "N" ~ label ~ "_" ~ loop.index0 %}
{% set output = "G" ~ label if loop.last else "N" ~ label ~ "_" ~ loop.index %}
{{ spice.inverter("XD" ~ label ~ "_" ~ loop.index, family, input, output, low, high, stage) }}
{% endfor %}
{% endfor %}
{% for key, rail in (("s1", "VQ"), ("s3", "VIN")) %}
{% set low, high = domains[key] %}
{% set refill = refills[key] %}
{% set label = key[1:] %}
{{ spice.inverter("XR" ~ label ~ "I", "hv", "R" ~ label, "RG" ~ label, low, high, refill.inverter) }}
{{ spice.mos("XR" ~ label, "sg13_hv_pmos", rail, "RG" ~ label, high, high, refill.switch.width_um, refill.switch.fingers, refill.switch.length_um) }}
XB{{ label }} {{ high }} {{ low }} {{ high }} {{ high }} sg13_hv_pmos w={{ unit[0] | um }} l={{ unit[2] | um }} ng={{ unit[1] }} m={{ units[key] }}
{% endfor %}
.ends
