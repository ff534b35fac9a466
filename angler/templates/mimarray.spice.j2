* {{ cell.name }}: cap_mim_m3_1 array, {{ cell.rows }} rows by {{ cell.columns }} columns{{ ", with a ring of dummies" if cell.dummies else "" }}
* The top plate comes first. A dummy has both plates on b.
.subckt {{ cell.name }} {{ cell.ports() | join(" ") }}
{% for column, row, kind, top in cell.units() %}
X{{ "D" if kind == "dummy" else "C" }}{{ loop.index }} {{ top }} b {{ kit }} w={{ cell.w }} l={{ cell.l }}
{% endfor %}
.ends
