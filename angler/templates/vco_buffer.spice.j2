* vco_buffer: the latch, then inverters to out
.subckt vco_buffer a b out vdd vss
{% set inverters = design["buffer"]["inverters"] %}
xlatch a b q qb vdd vss vco_latch
{% for inverter in inverters %}
{% set input = "q" if loop.first else "drive" ~ (loop.index - 1) %}
{% set output = "out" if loop.last else "drive" ~ loop.index %}
xinverterp{{ loop.index }} {{ output }} {{ input }} vdd vdd {{ kit.p }} w={{ inverter.wp }} l={{ inverter.l }}
xinvertern{{ loop.index }} {{ output }} {{ input }} vss vss {{ kit.n }} w={{ inverter.wn }} l={{ inverter.l }}
{% endfor %}
.ends
