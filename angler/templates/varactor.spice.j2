* {{ cell.name }}: cap_var_lvt varactor pair, {{ cell.devices }} per half, {{ cell.dummies }} dummies per end
* The third pin is the substrate, where Magic's extraction puts it.
.subckt {{ cell.name }} vf a b {{ cell.rail }}
{% for kind, gate, well in cell.varactors() %}
X{{ "D" if kind == "dummy" else "C" }}{{ loop.index }} {{ gate }} {{ well }} {{ cell.rail }} {{ kit }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends
