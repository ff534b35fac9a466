* {{ cell.name }}: {{ cell.device }} pseudo-differential pair, {{ cell.fingers }} fingers a side, {{ cell.dummies }} dummies per end
.subckt {{ cell.name }} {{ cell.ports | join(" ") }}
{% for kind, drain, gate, source in cell.fets() %}
X{{ "D" if kind == "dummy" else "M" }}{{ loop.index }} {{ drain }} {{ gate }} {{ source }} {{ cell.rail }} {{ kit }} w={{ cell.finger_w }} l={{ cell.l }}
{% endfor %}
.ends
