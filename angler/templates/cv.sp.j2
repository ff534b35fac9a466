* Varactor pair capacitance at vf - node = 0.9 V
* Written by "python -m angler bench" from the design files; edit those, not this deck.
* Each well is held at vdd/2, the mean level of a ring node, by its own source, and the
* gate line vf sits 0.9 V above that with a 1 V AC signal on it. The capacitance of a
* half is Im(I)/(2 pi f) of the AC current into its well.

vgate vf 0 dc {vdd / 2 + 0.9} ac 1
{% for cell in cells %}

* {{ cell.name }}
x{{ loop.index }} vf a{{ loop.index }} b{{ loop.index }} 0 {{ cell.name }}
vwella{{ loop.index }} a{{ loop.index }} 0 {vdd / 2}
vwellb{{ loop.index }} b{{ loop.index }} 0 {vdd / 2}
{% endfor %}

.control
ac lin 1 {{ frequency }} {{ frequency }}
{% for cell in cells %}
let capa{{ loop.index }} = imag(i(vwella{{ loop.index }})) / (2 * pi * {{ frequency }})
let capb{{ loop.index }} = imag(i(vwellb{{ loop.index }})) / (2 * pi * {{ frequency }})
echo cv_result {{ cell.name }} $&capa{{ loop.index }} $&capb{{ loop.index }}
{% endfor %}
.endc
.end
