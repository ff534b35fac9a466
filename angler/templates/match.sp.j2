* Pseudo-differential pair match at equal gate and drain voltages
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* A one-finger kit device at its share of the design current sets the common gate
* voltage, and both drains are held at vdd/2 through 0 V sources that read the currents.

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
{% for cell in cells %}
{% set n = loop.index %}
{% set kit = "sky130_fd_pr__" ~ cell.device %}
{% set sources = "0" if cell.polarity == "n" else "vdd" %}

* {{ cell.name }}, {{ cell.current_ua }} uA a side
{% if cell.polarity == "n" %}
iref{{ n }} vdd gate{{ n }} {{ "%g" | format(cell.current_ua / cell.fingers) }}u
{% else %}
iref{{ n }} gate{{ n }} 0 {{ "%g" | format(cell.current_ua / cell.fingers) }}u
{% endif %}
xref{{ n }} gate{{ n }} gate{{ n }} {{ sources }} {{ sources }} {{ kit }} w={{ cell.finger_w }} l={{ cell.l }}
x{{ n }} gate{{ n }} gate{{ n }} da{{ n }} db{{ n }} {{ ([sources] if cell.joined else [sources, sources]) | join(" ") }} {{ sources }} {{ cell.name }}
vda{{ n }} mid da{{ n }} 0
vdb{{ n }} mid db{{ n }} 0
{% endfor %}

.control
op
{% for cell in cells %}
{% set n = loop.index %}
{% set sign = "" if cell.polarity == "n" else "-" %}
let ida{{ n }} = {{ sign }}i(vda{{ n }})
let idb{{ n }} = {{ sign }}i(vdb{{ n }})
let vg{{ n }} = v(gate{{ n }})
let vd{{ n }} = v(mid)
echo match_result {{ cell.name }} $&ida{{ n }} $&idb{{ n }} $&vg{{ n }} $&vd{{ n }}
{% endfor %}
.endc
.end
