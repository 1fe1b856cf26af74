* Venquad trim and enable pins behind 1 kohm, included by every bench
* A pin's source is its rail share of v(vdd) plus its held level. Rail 1 or 0 follows
* the supply, as a pin strapped on the chip does, and falls with it in a brown-out.
* Rail 0 with a held level in volts drives the pin from a source of its own, which a
* control block can also move with alter. The deck sets code before this include and
* may set a pin's rail or held level after it.

.param trim3_rail={floor(code/8)}
.param trim2_rail={floor(code/4) - 2*floor(code/8)}
.param trim1_rail={floor(code/2) - 2*floor(code/4)}
.param trim0_rail={code - 2*floor(code/2)}
.param trim3_held=0 trim2_held=0 trim1_held=0 trim0_held=0
.csparam trim3_rail={trim3_rail}
.csparam trim2_rail={trim2_rail}
.csparam trim1_rail={trim1_rail}
.csparam trim0_rail={trim0_rail}

Etrim3 trim3_follow vss vdd vss {trim3_rail}
Etrim2 trim2_follow vss vdd vss {trim2_rail}
Etrim1 trim1_follow vss vdd vss {trim1_rail}
Etrim0 trim0_follow vss vdd vss {trim0_rail}
Vtrim3 trim3_source trim3_follow {trim3_held}
Vtrim2 trim2_source trim2_follow {trim2_held}
Vtrim1 trim1_source trim1_follow {trim1_held}
Vtrim0 trim0_source trim0_follow {trim0_held}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* en is high unless a deck sets en_rail=0. Its own source then sits at en_held and,
* from en_at on, steps by en_step for en_width every en_period with en_edge edges.
.param en_rail=1 en_held=0 en_step=0 en_at=1 en_edge=1u en_width=1 en_period=2
.csparam en_rail={en_rail}
Een en_follow vss vdd vss {en_rail}
Ven en_source en_follow dc {en_held}
+ pulse({en_held} {en_held+en_step} {en_at} {en_edge} {en_edge} {en_width} {en_period})
Ren en_source en 1k
