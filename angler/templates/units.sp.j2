* Resistor string unit resistance
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each string carries vdd from its top port to its bottom port, which returns to ground
* through a 0 V source that reads the string current. A unit's resistance is the drop
* between its two ports over that current.
{% for cell in cells %}
{% set n = loop.index %}

* {{ cell.name }}
vtop{{ n }} s{{ n }}_{{ cell.units }} 0 {vdd}
vbottom{{ n }} s{{ n }}_0 0 0
x{{ n }} {% for index in range(cell.units + 1) %}s{{ n }}_{{ index }} {% endfor %}0 {{ cell.name }}
{% endfor %}

.control
op
{% for cell in cells %}
{% set n = loop.index %}
{% for index in range(cell.units) %}
let r{{ n }}_{{ index }} = (v(s{{ n }}_{{ index + 1 }}) - v(s{{ n }}_{{ index }})) / i(vbottom{{ n }})
{% endfor %}
echo units_result {{ cell.name }}{% for index in range(cell.units) %} $&r{{ n }}_{{ index }}{% endfor %}

{% endfor %}
.endc
.end
