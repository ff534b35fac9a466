* {{ name }}: two current-starved sides{{ ", with the start-up pair on outa and its off dummy on outb" if startup else "" }}{{ "; varactor and MIM load left out for the sizing runs" if not loads else "" }}
.subckt {{ name }} ina inb outa outb vbp vbn vf vdd vss
{% set stage = design["stage"] %}
xsource vbp vbp pa pb vdd vdd {{ design.source_pair.name }}
xswitchp ina inb outa outb pa pb vdd {{ design.switch_p.name }}
xswitchn ina inb outa outb na nb vss {{ design.switch_n.name }}
xsink vbn vbn na nb vss vss {{ design.sink_pair.name }}
{% if loads %}
xvaractor vf outa outb vss {{ design.varactor.name }}
{% if design.mim %}
xload outa outb vss {{ design.mim.name }}
{% endif %}
{% endif %}
* weak cross-coupled inverters
xcrosspa outb outa vdd vdd {{ kit.p }} w={{ stage.cross_p.w }} l={{ stage.cross_p.l }}
xcrossna outb outa vss vss {{ kit.n }} w={{ stage.cross_n.w }} l={{ stage.cross_n.l }}
xcrosspb outa outb vdd vdd {{ kit.p }} w={{ stage.cross_p.w }} l={{ stage.cross_p.l }}
xcrossnb outa outb vss vss {{ kit.n }} w={{ stage.cross_n.w }} l={{ stage.cross_n.l }}
{% if startup %}
* start-up pair, on only while both outputs are high, and its off dummy
xstarta outa outa startmid vss {{ kit.n }} w={{ stage.startup.w }} l={{ stage.startup.l }}
xstartb startmid outb vss vss {{ kit.n }} w={{ stage.startup.w }} l={{ stage.startup.l }}
xdummya outb vss dummymid vss {{ kit.n }} w={{ stage.startup.w }} l={{ stage.startup.l }}
xdummyb dummymid vss vss vss {{ kit.n }} w={{ stage.startup.w }} l={{ stage.startup.l }}
{% endif %}
.ends
