* vco_latch: set while a is high and b low, reset while b is high and a low, holds while they are equal
.subckt vco_latch a b q qb vdd vss
{% set buffer = design["buffer"] %}
* complements of the inputs
xinvertpa an a vdd vdd {{ kit.p }} w={{ buffer.latch_inverter.wp }} l={{ buffer.latch_inverter.l }}
xinvertna an a vss vss {{ kit.n }} w={{ buffer.latch_inverter.wn }} l={{ buffer.latch_inverter.l }}
xinvertpb bn b vdd vdd {{ kit.p }} w={{ buffer.latch_inverter.wp }} l={{ buffer.latch_inverter.l }}
xinvertnb bn b vss vss {{ kit.n }} w={{ buffer.latch_inverter.wn }} l={{ buffer.latch_inverter.l }}
* set and reset stacks
xseta qb a setmid vss {{ kit.n }} w={{ buffer.latch.w }} l={{ buffer.latch.l }}
xsetb setmid bn vss vss {{ kit.n }} w={{ buffer.latch.w }} l={{ buffer.latch.l }}
xresetb q b resetmid vss {{ kit.n }} w={{ buffer.latch.w }} l={{ buffer.latch.l }}
xreseta resetmid an vss vss {{ kit.n }} w={{ buffer.latch.w }} l={{ buffer.latch.l }}
* pull-up stacks, so that both edges of q and qb are driven and none waits for the keeper
xpulla q an pullmid vdd {{ kit.p }} w={{ buffer.latch_p.w }} l={{ buffer.latch_p.l }}
xpullb pullmid b vdd vdd {{ kit.p }} w={{ buffer.latch_p.w }} l={{ buffer.latch_p.l }}
xpullbb qb bn pullbmid vdd {{ kit.p }} w={{ buffer.latch_p.w }} l={{ buffer.latch_p.l }}
xpullba pullbmid a vdd vdd {{ kit.p }} w={{ buffer.latch_p.w }} l={{ buffer.latch_p.l }}
* keeper
xkeeppq q qb vdd vdd {{ kit.p }} w={{ buffer.keeper.wp }} l={{ buffer.keeper.l }}
xkeepnq q qb vss vss {{ kit.n }} w={{ buffer.keeper.wn }} l={{ buffer.keeper.l }}
xkeeppqb qb q vdd vdd {{ kit.p }} w={{ buffer.keeper.wp }} l={{ buffer.keeper.l }}
xkeepnqb qb q vss vss {{ kit.n }} w={{ buffer.keeper.wn }} l={{ buffer.keeper.l }}
.ends
