* {{ cell.name }}: {{ cell.device }} current mirror, 1:{{ cell.ratio }}, {{ cell.dummies }} dummies per end
.subckt {{ cell.name }} ref out {{ cell.rail }}
{% for kind, drain, gate, source in cell.fets() %}
X{{ "D" if kind == "dummy" else "M" }}{{ loop.index }} {{ drain }} {{ gate }} {{ source }} {{ cell.rail }} {{ kit }} w={{ cell.finger_w }} l={{ cell.l }}
{% endfor %}
.ends
