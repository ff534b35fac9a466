* VCO {{ bench }} bench, {{ label }} at {{ corner }}
* Written at run time by python -m angler.measure.vco_bench; vc and vf step inside one transient.
.include {{ header }}
.include {{ netlist }}
* Gear, more Newton steps a time point and 10 GOhm from every node to ground: without
* them, near code 0 at ff, cap_var_lvt's cosh overflowed and the inner node of the
* degeneration resistor stopped the transient. The shunt draws under 0.2 nA a node.
.options num_threads=1 method=gear itl4=100 rshunt=1e10

vsupply vdd 0 {vdd}
vcode vc 0 pwl({{ vc }})
vfine vf 0 pwl({{ vf }})
xdut vdd 0 vc vf out vco
cload out 0 {{ load }}

* start from a set differential state
.ic {% for node, high in state %}v(xdut.{{ node }})={{ "{vdd}" if high else "0" }} {% endfor %}

.control
tran {{ step }} {{ stop }}
wrdata out.txt v(out)
.endc
.end
