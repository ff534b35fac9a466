* MIM array capacitance of each top-plate group
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* The bottom plate b of every array carries a 1 V AC signal, and each top-plate group
* is held at vdd/2 by its own source. Every group is then at AC ground, so the current
* into a group's source reads only the capacitance between that group and b, as
* Im(I)/(2 pi f).

vplate b 0 dc 0 ac 1
{% for cell in cells %}
{% set array = loop.index %}

* {{ cell.name }}
x{{ array }} {% for top in cell.tops() %}t{{ array }}_{{ loop.index0 }} {% endfor %}b {{ cell.name }}
{% for top in cell.tops() %}
vtop{{ array }}_{{ loop.index0 }} t{{ array }}_{{ loop.index0 }} 0 {vdd / 2}
{% endfor %}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for cell in cells %}
{% set array = loop.index %}
{% for top in cell.tops() %}
let cap{{ array }}_{{ loop.index0 }} = imag(i(vtop{{ array }}_{{ loop.index0 }})) / (2 * pi * {{ frequency }})
{% endfor %}
echo caps_result {{ cell.name }}{% for top in cell.tops() %} $&cap{{ array }}_{{ loop.index0 }}{% endfor %}

{% endfor %}
.endc
.end
