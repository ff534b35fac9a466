* vco: four stages, the last cross-wired to the first, the bias chain, and the buffer on stage {{ buffer_stage }}
* The other stages carry a latch as a dummy, so that every stage sees the same load.
.subckt vco {{ ports | join(" ") }}
xbias vc vbp vbn vdd vss vco_bias
{% for index, name in stages %}
{% if index == 1 %}
x1 b{{ stages | length }} a{{ stages | length }} a1 b1 vbp vbn vf vdd vss {{ name }}
{% else %}
x{{ index }} a{{ index - 1 }} b{{ index - 1 }} a{{ index }} b{{ index }} vbp vbn vf vdd vss {{ name }}
{% endif %}
{% endfor %}
xbuffer a{{ buffer_stage }} b{{ buffer_stage }} out vdd vss vco_buffer
{% for index, name in stages if index != buffer_stage %}
xdummy{{ index }} a{{ index }} b{{ index }} dummyq{{ index }} dummyqb{{ index }} vdd vss vco_latch
{% endfor %}
.ends
