* vco_bias: coarse PMOS on vc with source degeneration, floor resistor, mirrors to vbn and vbp
* Both halves of the p mirror are diodes on vbp, so the stage sources see a diode of twice the width.
.subckt vco_bias vc vbp vbn vdd vss
{% set bias = design["bias"] %}
{% set degeneration = design.degeneration %}
{% set floor = design.floor %}
xdegeneration {% for index in range(degeneration.units + 1) %}{{ "vdd" if index == 0 else ("coarse" if index == degeneration.units else "degeneration" ~ index) }} {% endfor %}vss {{ degeneration.name }}
xcoarse vbn vc coarse coarse {{ kit.p }} w={{ bias.coarse.w }} l={{ bias.coarse.l }}
xfloor {% for index in range(floor.units + 1) %}{{ "vdd" if index == 0 else ("vbn" if index == floor.units else "floor" ~ index) }} {% endfor %}vss {{ floor.name }}
xmirrorn vbn vbp vss {{ design.mirror_n.name }}
xmirrorp vbp vbp vdd {{ design.mirror_p.name }}
.ends
