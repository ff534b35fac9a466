* VCO {{ bench }} bench, {{ label }} at {{ corner }}
* Written at run time by python -m angler.measure.vco_bench.
.include {{ header }}
.include {{ netlist }}
* Gear and more Newton steps a time point keep cap_var_lvt's cosh in range near code 0
* at ff; a run that still overflows is made again on a shorter step. The shunt is 1 TOhm
* from every node to ground: 10 GOhm took 0.9 % off each varactor's capacitance under the
* ring's swing and lowered K_F on the top step of the fine range by a fifth.
* KLU solves the R+C network's matrix in half the CPU time of ngspice's default sparse
* solver and gave the same reach readings to 0.001 MHz at tt.
.options klu num_threads=1 method=gear itl4=100 rshunt=1e12

vsupply vdd 0 {{ supply }}
vcode vc 0 {{ vc }}
vfine vf 0 {{ vf }}
xdut vdd 0 vc vf out vco
cload out 0 {{ load }}
{% if state %}

* start from a set state of the ring nodes
.ic {% for node, level in state %}v(xdut.{{ node }})={{ level }} {% endfor %}
{% endif %}

.control
tran {{ step }} {{ stop }}{{ " uic" if uic else "" }}
wrdata out.txt {{ probes | join(" ") }}
{% for line in measures %}
{{ line }}
{% endfor %}
.endc
.end
