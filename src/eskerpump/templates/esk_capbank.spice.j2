{% import "macros.spice.j2" as spice %}
{{ spice.header("esk_capbank", source) }}
.subckt esk_capbank TOP BOT
{{ spice.cmim("XC1", "TOP", "BOT", flying) }}
.ends
