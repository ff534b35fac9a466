* {{ cell.name }}: res_xhigh_po string of {{ cell.units }} units, {{ cell.dummies }} dummies per end
* The third pin is the substrate, where Magic's extraction puts it.
.subckt {{ cell.name }} {{ cell.ports | join(" ") }} {{ cell.rail }}
{% for kind, first, second in cell.resistors() %}
X{{ "D" if kind == "dummy" else "R" }}{{ loop.index }} {{ first }} {{ second }} {{ cell.rail }} {{ cell.kit }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends
