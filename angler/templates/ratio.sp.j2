* Mirror ratio at equal drain voltage
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each output drain is held at its reference drain voltage by a unity VCVS, and
* the current into the output is read through a 0 V source.

vsupply vdd 0 {vdd}
{% for cell in cells %}

* {{ cell.name }}, {{ cell.current_ua }} uA reference
{% if cell.polarity == "n" %}
iref{{ loop.index }} vdd ref{{ loop.index }} {{ cell.current_ua }}u
x{{ loop.index }} ref{{ loop.index }} out{{ loop.index }} 0 {{ cell.name }}
{% else %}
iref{{ loop.index }} ref{{ loop.index }} 0 {{ cell.current_ua }}u
x{{ loop.index }} ref{{ loop.index }} out{{ loop.index }} vdd {{ cell.name }}
{% endif %}
ehold{{ loop.index }} hold{{ loop.index }} 0 ref{{ loop.index }} 0 1
vsense{{ loop.index }} hold{{ loop.index }} out{{ loop.index }} 0
{% endfor %}

.control
op
{% for cell in cells %}
let output{{ loop.index }} = {{ "" if cell.polarity == "n" else "-" }}i(vsense{{ loop.index }})
echo mirror_result {{ cell.name }} {{ cell.ratio }} {{ cell.current_ua }}e-6 $&output{{ loop.index }}
{% endfor %}
.endc
.end
