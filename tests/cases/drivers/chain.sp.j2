* {{ title }}
{% for line in header %}
{{ line }}
{% endfor %}
VLOW low 0 {{ low }}
VSUPPLY supply low {{ supply }}
VINPUT input low PULSE(0 {{ supply }} {{ delay }}n {{ edge }}n {{ edge }}n {{ width }}n {{ period }}n)
{% for stage in stages %}
{% set node_in = "input" if loop.first else "n" ~ loop.index0 %}
{% set node_out = "out" if loop.last else "n" ~ loop.index %}
XN{{ loop.index }} {{ node_out }} {{ node_in }} low 0 sg13_{{ family }}_nmos w={{ stage.nmos_width_um }}u l={{ stage.length_um }}u ng={{ stage.nmos_fingers }}
XP{{ loop.index }} {{ node_out }} {{ node_in }} supply supply sg13_{{ family }}_pmos w={{ stage.pmos_width_um }}u l={{ stage.length_um }}u ng={{ stage.pmos_fingers }}
{% endfor %}
VGATE out gate 0
XS low gate low 0 sg13_hv_nmos w={{ switch_width }}u l=0.45u ng={{ switch_fingers }}
.control
set num_threads=1
option numdgt=9
tran 2p {{ 2 * period }}n
let vg = v(gate) - v(low)
let vi = v(input) - v(low)
meas tran qsupply integ i(vsupply) from={{ period + delay }}n to={{ 2 * period + delay }}n
meas tran qgate integ i(vgate) from={{ period + delay }}n to={{ period + delay + width }}n
meas tran qinput integ i(vinput) from={{ period + delay }}n to={{ period + delay + width }}n
meas tran on_delay trig vi val={{ supply / 2 }} rise=2 targ vg val={{ supply / 2 }} rise=2
meas tran off_delay trig vi val={{ supply / 2 }} fall=2 targ vg val={{ supply / 2 }} fall=2
meas tran rise trig vg val={{ 0.1 * supply }} rise=2 targ vg val={{ 0.9 * supply }} rise=2
meas tran fall trig vg val={{ 0.9 * supply }} fall=2 targ vg val={{ 0.1 * supply }} fall=2
meas tran peak max vg from={{ period + delay }}n to={{ period + delay + width }}n
.endc
.end
